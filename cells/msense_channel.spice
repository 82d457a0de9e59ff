* msense_channel: current-sense anti-alias channel, gain 4, 1 MHz or 500 kHz

.subckt msense_channel inp inn outp outn iref vref trim3 trim2 trim1 trim0 sel_500k vdd vss

* bias and tuning
xbias iref ibias1 ibias2 ibias3 ibias4 ibias5 ibias6 ibias7 ibias8 vdd vss msense_bias
xtrim ibias6 trim3 trim2 trim1 trim0 iservo vdd vss msense_trimdac
xservo inp inn vref iservo vc vg vcm ibias4 vdd vss msense_servo
xvcbuf inp inn vg vc ibias5 vdd vss msense_vcbuf

* bootstrapped gate lines, one pair for each node that drives units
* Two cells share each 5 uA sink, so each runs at half the bias of a cell alone.
* Every unit needs its gate on a line. A unit left on vc injects an even-order common-mode current
* into its virtual ground, and that 2f swing mixes with the bootstrapped gates into HD3.
xboot1 v1p v1n vc vc1p vc1n ibias7 vdd vss msense_gateboot
* The input lines' pole sits near 5 to 7 MHz. Faster input lines let a one-sided 5 MHz ringing
* of the rail reach the input units' gates, and ringing_dc_shift then misses by 1.5 dB.
xbootin inp inn vc vcip vcin ibias7 vdd vss msense_gateboot
xboot3 outp outn vc vc3p vc3n ibias8 vdd vss msense_gateboot
xboot2 v2p v2n vc vc2p vc2n ibias8 vdd vss msense_gateboot

* ladder: V1, IL/2 and V3 = output
xint1 inp inn v2p v2n outp outn v1p v1n vcip vcin vc1p vc1n vc2p vc2n vcm ibias1 sel_500k vdd vss msense_integrator1
* Magic extracts no junction of integrator1's isolation box, so the box stands here beside the
* drawn cell, with the estimated wiring from integrator1 to the other blocks.
xiso1 vcm vdd vss isolbox l=60u w=40u
xwop1 v1p vss cparasitic c=150f
xwon1 v1n vss cparasitic c=150f
xwvc1 vc vss cparasitic c=200f
xint2 v1p v1n outp outn v2p v2n vc vc1p vc1n vc3p vc3n vcm ibias2 sel_500k vdd vss msense_integrator2
xint3 v2p v2n v1p v1n outp outn vc vc2p vc2n vc3p vc3n vcm ibias3 sel_500k vdd vss msense_integrator3

* gate line and vcm run across all three integrators
xwvc vc vss cparasitic c=300f
xwvcm vcm vss cparasitic c=300f
.ends msense_channel
