* leaf cells as signoff writes them, cut down to what the hold touches
.subckt msense_runit a b vc vcm
xchannel a vc b vcm sg13_hv_nmos w=4u l=10u
.ends msense_runit

.subckt msense_gateboot vp vn vc gp gn ibias vdd vss
xfolp vss vp fp fp sg13_hv_pmos w=10u l=1u
xfoln vss vn fn fn sg13_hv_pmos w=10u l=1u
xlinep vc gp vss rppd w=1u l=76u
xlinen vc gn vss rppd w=1u l=76u
.ends msense_gateboot

.subckt msense_bias iref ibias1 vdd vss
xmirror ibias1 iref vss vss sg13_hv_nmos w=2u l=2u
.ends msense_bias
