* msense_amp: two-stage fully balanced Miller amplifier with tail-current CMFB
.subckt msense_amp inp inn outp outn vcm ibias sel_500k vdd vss
xcore inp inn outp outn outp outn vcm ibias sel_500k vdd vss msense_amp_core
.ends msense_amp

* The common-mode sense inputs are ports of their own so that the loop bench can break the
* CMFB loop in place.
.subckt msense_amp_core inp inn outp outn sensep sensen vcm ibias sel_500k vdd vss

* bias references
* 5u fingers so the output current sources mirror it in whole fingers
xbias ibias ibias vdd vdd sg13_hv_pmos w=10u l=2u ng=2
* 20 uA each for the CMFB tail and the load references. At 5 uA the conductance that gmin
* stepping puts on every node starved both near 6 uS, and the operating point at fast folded
* there (Design failures, Operating point at the fast corner).
xnref nbias ibias vdd vdd sg13_hv_pmos w=20u l=2u ng=4
xlref loadbias ibias vdd vdd sg13_hv_pmos w=20u l=2u ng=4
* long L keeps the CMFB tail ratio steady against its low drain voltage
xnbias ndrain nbias vss vss sg13_hv_nmos w=40u l=4u ng=4
* A copy of one CMFB input at the same current and gate, so the diode's drain sits on cmtail at
* every corner. The 0.3 V that a fixed drop leaves between the two drains puts 3.7 mV on the
* output common mode. The layout draws it as two 10 um fingers, as the CMFB inputs are drawn.
xnmatch nbias vcm ndrain vss sg13_hv_nmos w=20u l=2u
* four tenths of a first-stage load, with 2.5 times its degeneration
xlbias loadbias loadbias lsource vss sg13_hv_nmos w=32u l=8u ng=8
* Five of the loads' 9.5 um segments against their two, so the end resistance scales with the
* ratio. One 47.5 um piece against 19 um leaves the loads 0.9% short.
xlres1 lsource lres1 vss rppd w=1u l=9.5u
xlres2 lres1 lres2 vss rppd w=1u l=9.5u
xlres3 lres2 lres3 vss rppd w=1u l=9.5u
xlres4 lres3 lres4 vss rppd w=1u l=9.5u
xlres5 lres4 vss vss rppd w=1u l=9.5u

* input pair
* the common-mode loop sets the tail at five times the CMFB diode; short L keeps its gate node fast
xtail tailmid cmgate vdd vdd sg13_hv_pmos w=28u l=0.7u ng=5
* The cascode holds the tail's Vsd on the diode's. Without it the short tail follows vdd and
* temperature, and the output common mode moves from -1.9 mV (fast) to +3.1 mV (slow_cold).
xtailcascode tail cascodebias tailmid vdd sg13_hv_pmos w=56u l=0.7u ng=10
* 320 um2 a side keeps the 1/f corner near 20 kHz; 0.66 mS gives 7 nV/rtHz differential
xinp midp inp tail tail sg13_hv_pmos w=320u l=1u ng=32
xinn midn inn tail tail sg13_hv_pmos w=320u l=1u ng=32

* first-stage loads
* fixed bias, 8 um long and degenerated, so their 1/f noise stays under a quarter of the pair's
xloadp midp loadbias sourcep vss sg13_hv_nmos w=80u l=8u ng=20
xloadn midn loadbias sourcen vss sg13_hv_nmos w=80u l=8u ng=20
* 5 kohm drops 0.25 V and still leaves the loads saturated at 0.7 V
xdegp1 sourcep degp vss rppd w=1u l=9.5u
xdegp2 degp vss vss rppd w=1u l=9.5u
xdegn1 sourcen degn vss rppd w=1u l=9.5u
xdegn2 degn vss vss rppd w=1u l=9.5u

* output stage
* wide and short for 1.7 mS at 115 uA, which keeps the output pole above the loop crossover
xdrivep outp midp vss vss sg13_hv_nmos w=100u l=0.5u ng=10
xdriven outn midn vss vss sg13_hv_nmos w=100u l=0.5u ng=10
* 115 uA a side, 23 fingers of the bias diode
xsourcep outp ibias vdd vdd sg13_hv_pmos w=115u l=2u ng=23
xsourcen outn ibias vdd vdd sg13_hv_pmos w=115u l=2u ng=23

* Miller compensation
* 2.3 kohm puts the zero near the output pole of the heaviest integrator
xzerop midp zerop vss rppd w=2u l=18u
xzeron midn zeron vss rppd w=2u l=18u
* 1.35 pF a side sets a 50 to 100 MHz loop crossover in the 1 MHz range
xmillerp zerop outp cap_cmim w=30u l=30u
xmillern zeron outn cap_cmim w=30u l=30u

* second Miller half for the 500 kHz range
* Vgs near 2.2 V keeps the switch near 150 ohm, small against the zero resistor
xswitchp zerop sel_500k freep vss sg13_hv_nmos w=20u l=0.45u ng=4
xswitchn zeron sel_500k freen vss sg13_hv_nmos w=20u l=0.45u ng=4
xhalfp freep outp cap_cmim w=30u l=30u
xhalfn freen outn cap_cmim w=30u l=30u
* ties the parked plate to the output, so the half holds no charge
xparkp freep sel_1m outp vss sg13_hv_nmos w=2u l=0.45u
xparkn freen sel_1m outn vss sg13_hv_nmos w=2u l=0.45u

* range inverter, static
xinvp sel_1m sel_500k vdd vdd sg13_hv_pmos w=2u l=0.45u
xinvn sel_1m sel_500k vss vss sg13_hv_nmos w=1u l=0.45u

* common-mode sense
* 100 kohm a side loads the 7.5 kohm outputs by under 4%. 5u wide for a fifth of the 1u
* mismatch, because a split between the halves turns the differential swing into common mode
* at the signal frequency, which moves the units' overdrive and makes HD2.
* each drawn as five 73u segments in series, folded side by side, to keep the cell short
xsensep1 sensep sensep1 vss rhigh w=5u l=73u
xsensep2 sensep1 sensep2 vss rhigh w=5u l=73u
xsensep3 sensep2 sensep3 vss rhigh w=5u l=73u
xsensep4 sensep3 sensep4 vss rhigh w=5u l=73u
xsensep5 sensep4 sense vss rhigh w=5u l=73u
xsensen1 sensen sensen1 vss rhigh w=5u l=73u
xsensen2 sensen1 sensen2 vss rhigh w=5u l=73u
xsensen3 sensen2 sensen3 vss rhigh w=5u l=73u
xsensen4 sensen3 sensen4 vss rhigh w=5u l=73u
xsensen5 sensen4 sense vss rhigh w=5u l=73u
* 0.25 pF bypass keeps the sense flat past the CM crossover
xsenseccp sensep sense cap_cmim w=12.9u l=12.9u
xsenseccn sensen sense cap_cmim w=12.9u l=12.9u

* common-mode error amplifier
* 40 uA, twice the reference
xcmtail cmtail nbias vss vss sg13_hv_nmos w=80u l=4u ng=8
* 40 um2 for about 1 mV of CM offset per sigma
xcmsense cmgate sense cmtail vss sg13_hv_nmos w=20u l=2u
xcmref cmdump vcm cmtail vss sg13_hv_nmos w=20u l=2u
* one fifth of the tail, cascoded like it
xcmdiode cmmid cmgate vdd vdd sg13_hv_pmos w=5.6u l=0.7u
xcmcascode cmgate cascodebias cmmid vdd sg13_hv_pmos w=11.2u l=0.7u ng=2
xcmdump cmdump cmdump vdd vdd sg13_hv_pmos w=5.6u l=0.7u

* cascode bias
* 10 uA into a W/L 0.5 diode puts both cascodes' sources 0.6 to 0.8 V below vdd, which still
* leaves the tail cascode 0.33 V at slow. The same density at 5 uA and at 20 uA each sent one
* slow_cold deck's operating point to ngspice's transient fallback (boot_ac, and thd at code 14).
xcascodesink cascodebias nbias vss vss sg13_hv_nmos w=20u l=4u ng=2
xcascodediode cascodebias cascodebias vdd vdd sg13_hv_pmos w=2u l=4u
.ends msense_amp_core
