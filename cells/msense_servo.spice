* msense_servo: common-mode average, replica servo and its ladder
.subckt msense_servo inp inn vref iservo vc vg vcm ibias vdd vss
xcore inp inn vref iservo vc vg vcm ladder ladder rephigh rephigh ibias vdd vss msense_servo_core
.ends msense_servo

* The two local feedback paths come out as port pairs (ladder/ladderfb, rephigh/rephighfb) so that
* the loop bench can break them in place.
.subckt msense_servo_core inp inn vref iservo vc vg vcm ladder ladderfb rephigh rephighfb
+ ibias vdd vss

* bias
xbiasdiode ibias ibias vdd vdd sg13_hv_pmos w=10u l=2u ng=2

* common-mode average
* vcm is the plain midpoint of inp and inn, which sit on a milliohm node of the rail. Near 3.3 pF
* of wells, wire and gates hang on vcm, so the path is held to 1.1 kohm a side (1.3 kohm at slow)
* to keep the 5 MHz tracking error under 10%. Each half is 144 um2 for matching, because a mismatch
* between them puts a quarter of it times the input drop onto vcm.
xavgp inp avgp vss rppd w=6u l=24u
xavgn inn avgn vss rppd w=6u l=24u
* The switches open with vdd off. Otherwise, with the rail up first, the resistors would
* forward-bias every isolation box's p-well into its deep n-well (vdd) and draw up to 0.7 mA from
* the sense pins. They sit on the vcm side so that both run at the same Vgs. W/L 89 is 110 ohm
* at slow, a tenth of the path.
xavgswp avgp vdd vcm vss sg13_hv_nmos w=40u l=0.45u ng=8
xavgswn avgn vdd vcm vss sg13_hv_nmos w=40u l=0.45u ng=8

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
* 1% longer than Ra's segments, so the replica drops 1% more than vref and every unit sits 1%
* high. That puts the typical edge 1% low, in the middle of the untrimmed corner spread
* (-10.3% at slow_cold to +12.4% at fast before the shift).
xrl1 top rl1 vss rppd w=1u l=58.6u
xrl2 rl1 vcm vss rppd w=1u l=58.6u
xrl3 vcm rl3 vss rppd w=1u l=58.6u
xrl4 rl3 bottom vss rppd w=1u l=58.6u

* replica
xreplica rephigh iservo vc vcm msense_runit
xrepbox vcm vdd vss isolbox w=12u l=16u

* replica top follower
* Holds rephigh at the ladder top while it sources iservo into the replica. rephigh must ride on
* vcm as closely as top does, because the servo answers any difference with about twice that error
* on vc (the replica drops 0.3 V at 0.6 V of overdrive). So rtgate hangs from vcm, its drivers are
* cascoded, and the follower sits in its own well on its source.
xrttail rttail ibias vdd vdd sg13_hv_pmos w=5u l=2u
xrtin1 rtd1 top rttail vdd sg13_hv_pmos w=10u l=2u
xrtin2 rtd2 rephighfb rttail vdd sg13_hv_pmos w=10u l=2u
xrtload1 rtd1 rtd1 vss vss sg13_hv_nmos w=2u l=2u
xrtload2 rtd2 rtd2 vss vss sg13_hv_nmos w=2u l=2u
* Both mirror paths are cascoded alike from the ladder mirrors' bias, so that every copy runs at
* its reference's Vds and the follower keeps its offset under 0.1 mV.
xrtdown rtdowncas rtd1 vss vss sg13_hv_nmos w=2u l=2u
xrtdowncas rtgate lnpin rtdowncas vss sg13_hv_nmos w=4u l=1u
xrtcopy rtcopycas rtd2 vss vss sg13_hv_nmos w=2u l=2u
xrtcopycas rtp lnpin rtcopycas vss sg13_hv_nmos w=4u l=1u
xrtpdiode rtpdiodecas rtp vdd vdd sg13_hv_pmos w=4u l=2u
xrtpdiodecas rtp ladderpin rtpdiodecas vdd sg13_hv_pmos w=8u l=1u
xrtup rtupcas rtp vdd vdd sg13_hv_pmos w=4u l=2u
xrtupcas rtgate ladderpin rtupcas vdd sg13_hv_pmos w=8u l=1u
* dominant pole of the follower loop, about 15 MHz
xrtcomp rtgate vcm cap_cmim w=18u l=18u
xrtfollow vdd rtgate rephigh rephigh sg13_hv_nmos w=20u l=1u
* just around the 20u follower, its p-well on rephigh
xrtbox rephigh vdd vss isolbox w=24u l=6u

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
