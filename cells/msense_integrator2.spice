* msense_integrator2: inductor integrator, V2 = IL/2 on a 2L capacitor

.subckt msense_integrator2_network v1p v1n v3p v3n outp outn vc vc1p vc1n vc3p vc3n vcm sel_500k vdd vss xp xn

* V1 in, one unit direct, gates on the V1 lines
xv1p v1p xp vc1p vcm msense_runit
xv1n v1n xn vc1n vcm msense_runit
* gate-oxide capacitor from the opposite line, half a unit's gate area
xv1cp xp vc1n xp vcm sg13_hv_nmos w=5u l=5u
xv1cn xn vc1p xn vcm sg13_hv_nmos w=5u l=5u

* V3 in, one unit crossed, gates on the V3 lines
xv3p v3p xn vc3p vcm msense_runit
xv3n v3n xp vc3n vcm msense_runit
* one unit's worth from the opposite line, half its gate area
xv3cp xn vc3n xn vcm sg13_hv_nmos w=5u l=5u
xv3cn xp vc3p xp vcm sg13_hv_nmos w=5u l=5u

* 2L feedback, fixed half: 95.235 um square is 13.62 pF
xcfp xp outn cap_cmim w=95.235u l=95.235u
xcfn xn outp cap_cmim w=95.235u l=95.235u

* 2L feedback, switched half
xcfp2 freep outn cap_cmim w=95.235u l=95.235u
xcfn2 freen outp cap_cmim w=95.235u l=95.235u
* 60/0.45 keeps the series switch near 70 ohm at ss 110 C for the larger half
xserp freep sel_500k xp vcm sg13_hv_nmos w=60u l=0.45u ng=12
xsern freen sel_500k xn vcm sg13_hv_nmos w=60u l=0.45u ng=12
xtiep freep sel_1m outn vcm sg13_hv_nmos w=1u l=0.45u
xtien freen sel_1m outp vcm sg13_hv_nmos w=1u l=0.45u

* range inverter, minimum size, static
xselp sel_1m sel_500k vdd vdd sg13_hv_pmos w=1u l=0.45u
xseln sel_1m sel_500k vss vss sg13_hv_nmos w=0.5u l=0.45u

* isolation box around four units and the switches
xiso vcm vdd vss isolbox l=25u w=20u

* estimated wiring
xwxp xp vss cparasitic c=80f
xwxn xn vss cparasitic c=80f
xwop outp vss cparasitic c=150f
xwon outn vss cparasitic c=150f
xwvc vc vss cparasitic c=100f
.ends msense_integrator2_network

.subckt msense_integrator2 v1p v1n v3p v3n outp outn vc vc1p vc1n vc3p vc3n vcm ibias sel_500k vdd vss
xnetwork v1p v1n v3p v3n outp outn vc vc1p vc1n vc3p vc3n vcm sel_500k vdd vss xp xn msense_integrator2_network
xamp xp xn outp outn vcm ibias sel_500k vdd vss msense_amp
.ends msense_integrator2
