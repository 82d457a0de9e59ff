* msense_runit: unit MOS resistor, 30 kohm at the servo's gate drive
.subckt msense_runit a b vc vcm
* W/L 0.4 gives 30 kohm near 0.65 V overdrive at tt, and needs vc 2.75 V at ss 110 C code 14;
* 40 um2 of gate keeps the halves matched to about 1% for HD2
xchannel a vc b vcm sg13_hv_nmos w=4u l=10u
* Cgc/6 shunt cancels the channel's distributed phase lag (Cgc = 40 um2 x 4.65 fF/um2 = 186 fF)
xcomp a b cap_cmim w=4.5u l=4.5u
.ends msense_runit
