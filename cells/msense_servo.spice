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
* of wells, wire and gates hang on vcm, so each half is held near 200 ohm with its switch (about
* 0.6 square of rppd) to keep vcm within 0.3% of the input common mode up to 1 MHz. That draws
* about 0.3 mA through the halves at a 125 mV drop, which bypasses the 10 mohm sense resistor by
* about 25 ppm. A mismatch between the halves puts a quarter of it times the drop onto vcm, so each
* is 960 um2.
xavgp inp avgp vss rppd w=40u l=24u
xavgn inn avgn vss rppd w=40u l=24u
* The switches open with vdd off. Otherwise, with the rail up first, the resistors would
* forward-bias every isolation box's p-well into its deep n-well (vdd) and draw up to 0.7 mA from
* the sense pins. They sit on the vcm side so that both run at the same Vgs. W/L 444 is about
* 22 ohm at slow, a tenth of the path.
xavgswp avgp vdd vcm vss sg13_hv_nmos w=200u l=0.45u ng=40
xavgswn avgn vdd vcm vss sg13_hv_nmos w=200u l=0.45u ng=40

* ladder V-to-I, vref/Ra = 5 uA
* Any offset of this amplifier, the replica follower or the error amplifier lands on the replica's
* 0.3 V drop and moves the edge by its share of 0.3 V. So this amplifier and the follower have a
* 320 um2 input pair and long NMOS loads, whose gm is small against the pair's, with compensation
* sized for the poles of those loads. They give about 0.2% and 0.3% sigma of edge.
xvitail vitail ibias vdd vdd sg13_hv_pmos w=5u l=2u
xviin1 vidiode vref vitail vdd sg13_hv_pmos w=80u l=4u ng=8
xviin2 viout ladderfb vitail vdd sg13_hv_pmos w=80u l=4u ng=8
xviload1 vidiode vidiode vss vss sg13_hv_nmos w=2u l=16u
xviload2 viout vidiode vss vss sg13_hv_nmos w=2u l=16u
xvicomp viout vss cap_cmim w=30u l=30u
xvifollow ladderpin viout ladder vss sg13_hv_nmos w=20u l=2u
* Ra is four 15 kohm segments, the same segment as the ladder halves, so the drop tracks vref.
* 2 um wide for matching against the halves.
xra1 ladder ra1 vss rppd w=2u l=116u
xra2 ra1 ra2 vss rppd w=2u l=116u
xra3 ra2 ra3 vss rppd w=2u l=116u
xra4 ra3 vss vss rppd w=2u l=116u

* ladder mirrors
* Each mirror takes its cascode gate 0.25 V past the diode gate, so every copy runs at the
* reference's drain voltage. W/L 0.5 at 5 uA and 512 um2, because each copy's mismatch moves half
* of the ladder's drop.
xlpres lpgate ladderpin vss rhigh w=1u l=34u
xlpref lpcas lpgate vdd vdd sg13_hv_pmos w=16u l=32u ng=2
xlprefcas lpgate ladderpin lpcas vdd sg13_hv_pmos w=8u l=1u
xltop ltcas lpgate vdd vdd sg13_hv_pmos w=16u l=32u ng=2
xltopcas top ladderpin ltcas vdd sg13_hv_pmos w=8u l=1u
xlcopy lccas lpgate vdd vdd sg13_hv_pmos w=16u l=32u ng=2
xlcopycas lnpin ladderpin lccas vdd sg13_hv_pmos w=8u l=1u
xlnres lnpin lngate vss rhigh w=1u l=34u
xlnref lncas lngate vss vss sg13_hv_nmos w=16u l=32u ng=2
xlnrefcas lngate lnpin lncas vss sg13_hv_nmos w=8u l=1u
xlbot lbcas lngate vss vss sg13_hv_nmos w=16u l=32u ng=2
xlbotcas bottom lnpin lbcas vss sg13_hv_nmos w=8u l=1u

* ladder halves, vcm +- vref/2
* 1% longer than Ra's segments, so the replica drops 1% more than vref and every unit sits 1%
* high. That puts the typical edge 1% low, in the middle of the untrimmed corner spread
* (-10.3% at slow_cold to +12.4% at fast before the shift).
xrl1 top rl1 vss rppd w=2u l=117.2u
xrl2 rl1 vcm vss rppd w=2u l=117.2u
xrl3 vcm rl3 vss rppd w=2u l=117.2u
xrl4 rl3 bottom vss rppd w=2u l=117.2u

* replica
xreplica rephigh iservo vc vcm msense_runit
xrepbox vcm vdd vss isolbox w=12u l=16u
* The replica's channel reaches the input common mode through vcm, the ladder and the follower, and
* lags it by about 0.3% at 100 kHz, which the servo would copy onto vc. A small lag on the low end
* turns into a lead of the servo's answer that cancels most of it.
xreplag iservo vss cap_cmim w=7u l=7u

* replica top follower
* Holds rephigh at the ladder top while it sources iservo into the replica. rephigh must ride on
* vcm as closely as top does, because the servo answers any difference with about twice that error
* on vc (the replica drops 0.3 V at 0.6 V of overdrive). So rtgate hangs from vcm, its drivers are
* cascoded, and the follower sits in its own well on its source.
xrttail rttail ibias vdd vdd sg13_hv_pmos w=5u l=2u
* The pair's well sits on its tail. On vdd, its gate-to-well capacitance loaded top and put vc
* 0.5% off the input common mode at 100 kHz.
xrtin1 rtd1 top rttail rttail sg13_hv_pmos w=80u l=4u ng=8
xrtin2 rtd2 rephighfb rttail rttail sg13_hv_pmos w=80u l=4u ng=8
xrtload1 rtd1 rtd1 vss vss sg13_hv_nmos w=2u l=12u
xrtload2 rtd2 rtd2 vss vss sg13_hv_nmos w=2u l=12u
* Both mirror paths are cascoded alike from the ladder mirrors' bias, so that every copy runs at
* its reference's Vds and the follower keeps its offset under 0.1 mV.
xrtdown rtdowncas rtd1 vss vss sg13_hv_nmos w=2u l=12u
xrtdowncas rtgate lnpin rtdowncas vss sg13_hv_nmos w=4u l=1u
xrtcopy rtcopycas rtd2 vss vss sg13_hv_nmos w=2u l=12u
xrtcopycas rtp lnpin rtcopycas vss sg13_hv_nmos w=4u l=1u
xrtpdiode rtpdiodecas rtp vdd vdd sg13_hv_pmos w=4u l=8u
xrtpdiodecas rtp ladderpin rtpdiodecas vdd sg13_hv_pmos w=8u l=1u
xrtup rtupcas rtp vdd vdd sg13_hv_pmos w=4u l=8u
xrtupcas rtgate ladderpin rtupcas vdd sg13_hv_pmos w=8u l=1u
* dominant pole of the follower loop, which crosses over at 0.8 to 1.5 MHz, below the poles of
* the long mirror loads
xrtcomp rtgate vcm cap_cmim w=56u l=56u
xrtfollow vdd rtgate rephigh rephigh sg13_hv_nmos w=20u l=1u
* just around the 20u follower, its p-well on rephigh
xrtbox rephigh vdd vss isolbox w=24u l=6u

* error amplifier
* compares the replica low end with the ladder bottom and integrates onto vg; the servo crosses over
* at 0.15 to 0.4 MHz, below the follower loop. The output devices reach vdd - 0.1 V at 2 uA.
xeatail eatail ibias vdd vdd sg13_hv_pmos w=4u l=2u
* Sized for matching, because its offset lands on the replica's drop like the others'. The NMOS
* loads and mirror are long, so their gm is small against the pair's and vg rides on vcm through
* cint with little lead of its own. The gate buffer's feedforward now keeps vc on the input common
* mode, which the short loads' output conductance used to do near 100 kHz alone. The pair's well
* sits on its tail, as in the follower.
xeain1 ead1 bottom eatail eatail sg13_hv_pmos w=40u l=8u ng=4
xeain2 ead2 iservo eatail eatail sg13_hv_pmos w=40u l=8u ng=4
xeaload1 ead1 ead1 vss vss sg13_hv_nmos w=2u l=24u
xeaload2 ead2 ead2 vss vss sg13_hv_nmos w=2u l=24u
xeadown vg ead1 vss vss sg13_hv_nmos w=2u l=24u
xeacopy eap ead2 vss vss sg13_hv_nmos w=2u l=24u
* The PMOS mirror stays short. At 64u/16u, with vg 0.2 V under vdd at slow and code 14, THD in the
* 500 kHz range was 0.4 dB worse.
xeapdiode eap eap vdd vdd sg13_hv_pmos w=16u l=4u
xeaup vg eap vdd vdd sg13_hv_pmos w=16u l=4u
* hangs from vcm, so vg = vcm + control
xcint vg vcm cap_cmim w=52u l=52u

.ends msense_servo_core
