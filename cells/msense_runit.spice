* msense_runit: unit MOS resistor, 30 kohm at the servo's gate drive
.subckt msense_runit a b vc vcm
* W/L 0.5 puts vc near 2.59 V at ss 110 C, code 14 and a 1.26 V rail, so the servo's error
* amplifier and the gate lines keep their headroom. W/L 0.4 needed 2.78 V there. The lower
* overdrive raises the noise under a DC drop, which sets the upper end of W/L.
* 50 um2 of gate keeps the halves matched to about 1% for HD2
xchannel a vc b vcm sg13_hv_nmos w=5u l=10u
* Cgc/6 shunt cancels the channel's distributed phase lag (Cgc = 50 um2 x 4.65 fF/um2 = 233 fF)
xcomp a b cap_cmim w=5.03u l=5.03u
.ends msense_runit
