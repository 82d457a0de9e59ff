* msense_vcbuf: unity-gain buffer from vg onto the gate line
.subckt msense_vcbuf inp inn vg vc ibias vdd vss
xcore inp inn vg vc vc ibias vdd vss msense_vcbuf_core
.ends msense_vcbuf

* The feedback input is a port of its own so that the loop bench can break it in place.
.subckt msense_vcbuf_core inp inn vg vc vcfb ibias vdd vss

* bias
xbiasdiode ibias ibias vdd vdd sg13_hv_pmos w=10u l=2u ng=2
xbiascopy nbias ibias vdd vdd sg13_hv_pmos w=5u l=2u
xnbias nbias nbias vss vss sg13_hv_nmos w=4u l=2u

* input stage
* NMOS pair because vg runs up to vdd - 0.1 V; wide loads keep the mirror Vsg low so the pair
* still has 0.2 V of Vds at the top of the range
xtail tail nbias vss vss sg13_hv_nmos w=8u l=2u ng=2
xin1 diode vcfb tail vss sg13_hv_nmos w=20u l=1u ng=2
xin2 stage1 vg tail vss sg13_hv_nmos w=20u l=1u ng=2
xload1 diode diode vdd vdd sg13_hv_pmos w=20u l=1u ng=2
xload2 stage1 diode vdd vdd sg13_hv_pmos w=20u l=1u ng=2

* output stage
* 70 uA at 14 times the load's current density; W/L 280 pulls vc to vdd - 0.1 V
xout vc stage1 vdd vdd sg13_hv_pmos w=280u l=1u ng=28
xsink vc nbias vss vss sg13_hv_nmos w=56u l=2u ng=14

* Miller compensation with its zero resistor
xzero stage1 zero vss rppd w=2u l=40u
xmiller zero vc cap_cmim w=35u l=35u

* common-mode feedforward
* On its own this buffer leaves vc behind vg by f/fc (fc is 6 to 10 MHz), about 10% at 1 MHz.
* Half the Miller capacitance from each sense pin into the mirror diode takes the current out of
* stage1 that the input common mode's motion needs through xmiller, so vc follows that motion
* without waiting for the loop. The two halves cancel the differential signal.
xffp inp diode cap_cmim w=24.75u l=24.75u
xffn inn diode cap_cmim w=24.75u l=24.75u
.ends msense_vcbuf_core
