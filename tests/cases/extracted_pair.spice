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
X8 outp sensetop1 vss rhigh l=73u w=5u
X9 sensetop1 xamp_xcore_sense vss rhigh l=73u w=5u
X10 sensetop2 outn vss rhigh l=73u w=5u
X11 sensetop2 xamp_xcore_sense vss rhigh l=73u w=5u
X12 outp xamp_xcore_sense cap_cmim l=12.9u w=12.9u
X13 outn xamp_xcore_sense cap_cmim l=12.9u w=12.9u
X14 outp xamp_xcore_freep cap_cmim l=30u w=30u
Cw0 xp vss 1e-15
Cw1 outp xamp_xcore_sense 2e-14
.ends
