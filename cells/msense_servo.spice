* msense_servo: common-mode sense, replica servo and its ladder
.subckt msense_servo inp inn vref iservo vc vg vcm ibias vdd vss
xcore inp inn vref iservo vc vg vcm vcm ladder ladder rephigh rephigh ibias vdd vss msense_servo_core
.ends msense_servo

* The three local feedback paths come out as port pairs (vcm/vcmfb, ladder/ladderfb,
* rephigh/rephighfb) so that the loop bench can break them in place.
.subckt msense_servo_core inp inn vref iservo vc vg vcm vcmfb ladder ladderfb rephigh rephighfb
+ ibias vdd vss

* bias
xbiasdiode ibias ibias vdd vdd sg13_hv_pmos w=10u l=2u ng=2

* common-mode sense
* rhigh keeps 100 kohm at bcs in 85 um of length, with little capacitance on the inputs
xsensep inp sense vss rhigh w=1u l=85u
xsensen inn sense vss rhigh w=1u l=85u

* vcm buffer
* single stage, so the 2 to 3 pF of wells on vcm is its dominant pole; 50 uA buys 0.35 mS for 20 MHz
xcmtail cmtail ibias vdd vdd sg13_hv_pmos w=50u l=2u ng=10
xcmin1 cmdiode sense cmtail vdd sg13_hv_pmos w=40u l=1u ng=4
xcmin2 vcm vcmfb cmtail vdd sg13_hv_pmos w=40u l=1u ng=4
* W/L 1 puts the mirror near 1.1 V, close to vcm, which keeps the systematic offset low
xcmload1 cmdiode cmdiode vss vss sg13_hv_nmos w=3u l=3u
xcmload2 vcm cmdiode vss vss sg13_hv_nmos w=3u l=3u

* ladder V-to-I, vref/Ra = 5 uA
xvitail vitail ibias vdd vdd sg13_hv_pmos w=5u l=2u
xviin1 vidiode vref vitail vdd sg13_hv_pmos w=10u l=2u
xviin2 viout ladderfb vitail vdd sg13_hv_pmos w=10u l=2u
xviload1 vidiode vidiode vss vss sg13_hv_nmos w=2u l=4u
xviload2 viout vidiode vss vss sg13_hv_nmos w=2u l=4u
xvicomp viout vss cap_cmim w=10u l=10u
xvifollow ladderpin viout ladder vss sg13_hv_nmos w=20u l=2u
* Ra is four 15 kohm segments, the same segment as the ladder halves, so the drop tracks vref
xra1 ladder ra1 vss rppd w=1u l=58u
xra2 ra1 ra2 vss rppd w=1u l=58u
xra3 ra2 ra3 vss rppd w=1u l=58u
xra4 ra3 vss vss rppd w=1u l=58u

* ladder mirrors
* Each mirror takes its cascode gate 0.25 V past the diode gate, so every copy runs at the
* reference's drain voltage. W/L 0.5 at 5 uA and 32 um2 for 0.1% matching.
xlpres lpgate ladderpin vss rhigh w=1u l=34u
xlpref lpcas lpgate vdd vdd sg13_hv_pmos w=4u l=8u
xlprefcas lpgate ladderpin lpcas vdd sg13_hv_pmos w=8u l=1u
xltop ltcas lpgate vdd vdd sg13_hv_pmos w=4u l=8u
xltopcas top ladderpin ltcas vdd sg13_hv_pmos w=8u l=1u
xlcopy lccas lpgate vdd vdd sg13_hv_pmos w=4u l=8u
xlcopycas lnpin ladderpin lccas vdd sg13_hv_pmos w=8u l=1u
xlnres lnpin lngate vss rhigh w=1u l=34u
xlnref lncas lngate vss vss sg13_hv_nmos w=4u l=8u
xlnrefcas lngate lnpin lncas vss sg13_hv_nmos w=8u l=1u
xlbot lbcas lngate vss vss sg13_hv_nmos w=4u l=8u
xlbotcas bottom lnpin lbcas vss sg13_hv_nmos w=8u l=1u

* ladder halves, vcm +- vref/2
xrl1 top rl1 vss rppd w=1u l=58u
xrl2 rl1 vcm vss rppd w=1u l=58u
xrl3 vcm rl3 vss rppd w=1u l=58u
xrl4 rl3 bottom vss rppd w=1u l=58u

* replica
xreplica rephigh iservo vc vcm msense_runit
xrepbox vcm vdd vss isolbox w=12u l=16u

* replica top follower
* holds rephigh at the ladder top while it sources iservo into the replica
xrttail rttail ibias vdd vdd sg13_hv_pmos w=5u l=2u
xrtin1 rtd1 top rttail vdd sg13_hv_pmos w=10u l=2u
xrtin2 rtd2 rephighfb rttail vdd sg13_hv_pmos w=10u l=2u
xrtload1 rtd1 rtd1 vss vss sg13_hv_nmos w=2u l=2u
xrtload2 rtd2 rtd2 vss vss sg13_hv_nmos w=2u l=2u
xrtdown rtgate rtd1 vss vss sg13_hv_nmos w=2u l=2u
xrtcopy rtp rtd2 vss vss sg13_hv_nmos w=2u l=2u
xrtpdiode rtp rtp vdd vdd sg13_hv_pmos w=4u l=2u
xrtup rtgate rtp vdd vdd sg13_hv_pmos w=4u l=2u
* dominant pole of the follower loop, about 15 MHz
xrtcomp rtgate vss cap_cmim w=18u l=18u
xrtfollow vdd rtgate rephigh vss sg13_hv_nmos w=20u l=1u

* error amplifier
* compares the replica low end with the ladder bottom and integrates onto vg; gm near 40 uS into 4 pF puts the
* servo crossover near 1 MHz. The output devices reach vdd - 0.1 V at 2 uA.
xeatail eatail ibias vdd vdd sg13_hv_pmos w=4u l=2u
xeain1 ead1 bottom eatail vdd sg13_hv_pmos w=10u l=2u
xeain2 ead2 iservo eatail vdd sg13_hv_pmos w=10u l=2u
xeaload1 ead1 ead1 vss vss sg13_hv_nmos w=2u l=4u
xeaload2 ead2 ead2 vss vss sg13_hv_nmos w=2u l=4u
xeadown vg ead1 vss vss sg13_hv_nmos w=2u l=4u
xeacopy eap ead2 vss vss sg13_hv_nmos w=2u l=4u
xeapdiode eap eap vdd vdd sg13_hv_pmos w=16u l=4u
xeaup vg eap vdd vdd sg13_hv_pmos w=16u l=4u
* hangs from vcm, so vg = vcm + control
xcint vg vcm cap_cmim w=52u l=52u

.ends msense_servo_core
