* msense_integrator3: output integrator, V3 = C3 + C2 node of the ladder

.subckt msense_integrator3_network ilp iln v1p v1n outp outn vc vc2p vc2n vc3p vc3n vcm sel_500k vdd vss xp xn

* IL/2 from integrator2, two units direct, gates on the V2 lines
xilp1 ilp xp vc2p vcm msense_runit
xilp2 ilp xp vc2p vcm msense_runit
xiln1 iln xn vc2n vcm msense_runit
xiln2 iln xn vc2n vcm msense_runit
* gate-oxide capacitors from the opposite lines, half a unit's gate area for each unit
xilcp xp vc2n xp vcm sg13_hv_nmos w=10u l=5u ng=2
xilcn xn vc2p xn vcm sg13_hv_nmos w=10u l=5u ng=2

* load termination, one unit across the feedback, gates on the V3 lines
xdampp outp xn vc3p vcm msense_runit
xdampn outn xp vc3n vcm msense_runit
* one unit's worth from the opposite line, half its gate area
xdampcp xn vc3n xn vcm sg13_hv_nmos w=5u l=5u
xdampcn xp vc3p xp vcm sg13_hv_nmos w=5u l=5u

* C3 + C2 feedback, fixed half: 73.885 um square is 8.20 pF
xcfp xp outn cap_cmim w=73.885u l=73.885u
xcfn xn outp cap_cmim w=73.885u l=73.885u

* C3 + C2 feedback, switched half
xcfp2 freep outn cap_cmim w=73.885u l=73.885u
xcfn2 freen outp cap_cmim w=73.885u l=73.885u
* 40/0.45 keeps the series switch under 100 ohm at ss 110 C
xserp freep sel_500k xp vcm sg13_hv_nmos w=40u l=0.45u ng=8
xsern freen sel_500k xn vcm sg13_hv_nmos w=40u l=0.45u ng=8
xtiep freep sel_1m outn vcm sg13_hv_nmos w=1u l=0.45u
xtien freen sel_1m outp vcm sg13_hv_nmos w=1u l=0.45u

* C2 from V1, fixed half: 0.898 pF
xc2p xp v1p cap_cmim w=24.415u l=24.415u
xc2n xn v1n cap_cmim w=24.415u l=24.415u

* C2 from V1, switched half
xc2p2 free2p v1p cap_cmim w=24.415u l=24.415u
xc2n2 free2n v1n cap_cmim w=24.415u l=24.415u
xser2p free2p sel_500k xp vcm sg13_hv_nmos w=10u l=0.45u ng=2
xser2n free2n sel_500k xn vcm sg13_hv_nmos w=10u l=0.45u ng=2
xtie2p free2p sel_1m v1p vcm sg13_hv_nmos w=1u l=0.45u
xtie2n free2n sel_1m v1n vcm sg13_hv_nmos w=1u l=0.45u

* range inverter, minimum size, static
xselp sel_1m sel_500k vdd vdd sg13_hv_pmos w=1u l=0.45u
xseln sel_1m sel_500k vss vss sg13_hv_nmos w=0.5u l=0.45u

* isolation box around six units and the switches
xiso vcm vdd vss isolbox l=25u w=20u

* estimated wiring
xwxp xp vss cparasitic c=80f
xwxn xn vss cparasitic c=80f
xwop outp vss cparasitic c=150f
xwon outn vss cparasitic c=150f
xwvc vc vss cparasitic c=100f
.ends msense_integrator3_network

.subckt msense_integrator3 ilp iln v1p v1n outp outn vc vc2p vc2n vc3p vc3n vcm ibias sel_500k vdd vss
xnetwork ilp iln v1p v1n outp outn vc vc2p vc2n vc3p vc3n vcm sel_500k vdd vss xp xn msense_integrator3_network
xamp xp xn outp outn vcm ibias sel_500k vdd vss msense_amp
.ends msense_integrator3
