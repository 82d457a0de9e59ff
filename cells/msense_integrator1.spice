* msense_integrator1: input integrator, V1 = C1 + C2 node of the ladder

.subckt msense_integrator1_units inp inn ilp iln v3p v3n outp outn vcip vcin vc1p vc1n vc2p vc2n vcm sel_500k vdd vss xp xn

* input, eight units a side for Rin = Ru/8 and a gain of 4, gates on the input lines
xinp1 inp xp vcip vcm msense_runit
xinp2 inp xp vcip vcm msense_runit
xinp3 inp xp vcip vcm msense_runit
xinp4 inp xp vcip vcm msense_runit
xinp5 inp xp vcip vcm msense_runit
xinp6 inp xp vcip vcm msense_runit
xinp7 inp xp vcip vcm msense_runit
xinp8 inp xp vcip vcm msense_runit
xinn1 inn xn vcin vcm msense_runit
xinn2 inn xn vcin vcm msense_runit
xinn3 inn xn vcin vcm msense_runit
xinn4 inn xn vcin vcm msense_runit
xinn5 inn xn vcin vcm msense_runit
xinn6 inn xn vcin vcm msense_runit
xinn7 inn xn vcin vcm msense_runit
xinn8 inn xn vcin vcm msense_runit
* Gate-oxide capacitors on the opposite lines, half a unit's gate area for each unit, so that they
* follow the units' gate-to-end capacitance over the corners, which cap_cmim does not. Source and
* drain sit on the virtual ground and the body on vcm, like the units' own channels.
xincp xp vcin xp vcm sg13_hv_nmos w=40u l=5u ng=8
xincn xn vcip xn vcm sg13_hv_nmos w=40u l=5u ng=8

* source termination, one unit across the feedback, gates on the V1 lines
xdampp outp xn vc1p vcm msense_runit
xdampn outn xp vc1n vcm msense_runit
* one unit's worth from the opposite line, so the gates' injected current is common mode at xp and xn
xdampcp xn vc1n xn vcm sg13_hv_nmos w=5u l=5u
xdampcn xp vc1p xp vcm sg13_hv_nmos w=5u l=5u

* IL/2 from integrator2, two units crossed, gates on the V2 lines
xilp1 ilp xn vc2p vcm msense_runit
xilp2 ilp xn vc2p vcm msense_runit
xiln1 iln xp vc2n vcm msense_runit
xiln2 iln xp vc2n vcm msense_runit
* two units' worth from the opposite lines, half their gate area
xilcp xn vc2n xn vcm sg13_hv_nmos w=10u l=5u ng=2
xilcn xp vc2p xp vcm sg13_hv_nmos w=10u l=5u ng=2

* C1 + C2 feedback, fixed half: 73.885 um square is 8.20 pF
xcfp xp outn cap_cmim w=73.885u l=73.885u
xcfn xn outp cap_cmim w=73.885u l=73.885u

* C1 + C2 feedback, switched half
xcfp2 freep outn cap_cmim w=73.885u l=73.885u
xcfn2 freen outp cap_cmim w=73.885u l=73.885u
* 40/0.45 keeps the series switch under 100 ohm at ss 110 C, so its zero stays above 150 MHz
xserp freep sel_500k xp vcm sg13_hv_nmos w=40u l=0.45u ng=8
xsern freen sel_500k xn vcm sg13_hv_nmos w=40u l=0.45u ng=8
* tie switch only holds the parked plate, so it is small
xtiep freep sel_1m outn vcm sg13_hv_nmos w=1u l=0.45u
xtien freen sel_1m outp vcm sg13_hv_nmos w=1u l=0.45u

* C2 from V3, fixed half: 24.415 um square is 0.898 pF
xc2p xp v3p cap_cmim w=24.415u l=24.415u
xc2n xn v3n cap_cmim w=24.415u l=24.415u

* C2 from V3, switched half
xc2p2 free2p v3p cap_cmim w=24.415u l=24.415u
xc2n2 free2n v3n cap_cmim w=24.415u l=24.415u
* small cap, so a 10/0.45 series switch keeps its zero far above the band
xser2p free2p sel_500k xp vcm sg13_hv_nmos w=10u l=0.45u ng=2
xser2n free2n sel_500k xn vcm sg13_hv_nmos w=10u l=0.45u ng=2
xtie2p free2p sel_1m v3p vcm sg13_hv_nmos w=1u l=0.45u
xtie2n free2n sel_1m v3n vcm sg13_hv_nmos w=1u l=0.45u

* range inverter, minimum size, static
xselp sel_1m sel_500k vdd vdd sg13_hv_pmos w=1u l=0.45u
xseln sel_1m sel_500k vss vss sg13_hv_nmos w=0.5u l=0.45u

.ends msense_integrator1_units

.subckt msense_integrator1 inp inn ilp iln v3p v3n outp outn vcip vcin vc1p vc1n vc2p vc2n vcm ibias sel_500k vdd vss
xunits inp inn ilp iln v3p v3n outp outn vcip vcin vc1p vc1n vc2p vc2n vcm sel_500k vdd vss xp xn msense_integrator1_units
xamp xp xn outp outn vcm ibias sel_500k vdd vss msense_amp
.ends msense_integrator1

* The drawn cell above holds only what Magic extracts. The isolation box and the estimated wiring
* stand beside it in msense_channel, and here for the amp_loop bench, which wires the network alone.
.subckt msense_integrator1_network inp inn ilp iln v3p v3n outp outn vc vcip vcin vc1p vc1n vc2p vc2n vcm sel_500k vdd vss xp xn
xunits inp inn ilp iln v3p v3n outp outn vcip vcin vc1p vc1n vc2p vc2n vcm sel_500k vdd vss xp xn msense_integrator1_units
* isolation box around the 22 units and the switches: p-well on vcm, deep n-well on vdd
xiso vcm vdd vss isolbox l=60u w=40u

* estimated wiring on the virtual grounds and outputs
xwxp xp vss cparasitic c=100f
xwxn xn vss cparasitic c=100f
xwop outp vss cparasitic c=150f
xwon outn vss cparasitic c=150f
xwvc vc vss cparasitic c=200f
.ends msense_integrator1_network
