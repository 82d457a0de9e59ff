* msense_integrator1, extracted by Magic
.subckt msense_integrator1 inp inn outp outn vdd vss
X0 tail xp midp tail sg13_hv_pmos w=10u l=1u
X1 midn xn tail tail sg13_hv_pmos w=10u l=1u
X2 tail xp midp tail sg13_hv_pmos w=10u l=1u
X3 midn xn tail tail sg13_hv_pmos w=10u l=1u
X4 xp sel xfree vss sg13_hv_nmos w=5u l=0.45u
X5 xp vdd tail vdd sg13_hv_pmos w=1u l=1u
X6 mid xp vss vss sg13_hv_nmos w=1u l=1u
X7 xp outn cap_cmim l=24u w=24u
Cw0 xp vss 1e-15
.ends
