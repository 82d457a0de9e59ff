* msense_gateboot: bootstrapped gate lines gp, gn = vc +- k (vp - vn)/4 for the units on one node pair
.subckt msense_gateboot vp vn vc gp gn ibias vdd vss
xinner vp vn vc gp gn cms cms ibias vdd vss msense_gateboot_inner
.ends msense_gateboot

* The common-mode sense node and the loop amplifier's input are ports of their own, so that the
* loop bench can break the common-mode loop in place.
.subckt msense_gateboot_inner vp vn vc gp gn cms cmsfb ibias vdd vss

* bias
* 2.5 uA, half of a msense_bias sink that two cells share
xbiasdiode ibias ibias vdd vdd sg13_hv_pmos w=5u l=2u
xbiascopy nbias ibias vdd vdd sg13_hv_pmos w=2u l=2u
xnbias nbias nbias nbiasdeg vss sg13_hv_nmos w=1.6u l=2u
xnbiasdeg nbiasdeg vss vss rhigh w=1u l=147.6u

* bias filter
* The tails and the loop tail take nbias through 1.4 Mohm and 1.25 pF. Below the pole near 90 kHz
* the loop tail carries the bias chain's noise into the sources as well, so the lines do not move,
* and above it the pole removes it. A larger capacitor slows power-on settling past 20 us, because
* nbias charges it from 1 uA.
xbiasfilter nbias nbiasf vss rhigh w=1u l=1000u
xbiascap vss nbiasf vss vss sg13_hv_nmos w=16.5u l=20u ng=3

* input followers
* The pair cannot take vp and vn at 1.2 V directly, because its tails would leave saturation on the
* negative crest. Each follower sits in its own n-well, so its Vsg does not move with the signal.
xfolsrcp fp ibias vdd vdd sg13_hv_pmos w=2u l=2u
xfolsrcn fn ibias vdd vdd sg13_hv_pmos w=2u l=2u
xfolp vss vp fp fp sg13_hv_pmos w=10u l=1u
xfoln vss vn fn fn sg13_hv_pmos w=10u l=1u

* degenerated pair
* 12 uA a side at the shared sink's half bias. The 8.5 uA crest of a full-scale V1 or V3 gives the
* V1 and V3 lines about -45 dB of HD3 of their own at typical, which the channel tolerates.
* Every NMOS sink drops 0.2 V on rhigh, which cuts its noise by about three. The lengths hold the
* current ratios with the resistors' ends counted (147.6u of rhigh is twelve times 12.2u).
xtailp sp nbiasf taildegp vss sg13_hv_nmos w=19.2u l=2u ng=2
xtailn sn nbiasf taildegn vss sg13_hv_nmos w=19.2u l=2u ng=2
xtaildegp taildegp vss vss rhigh w=1u l=12.2u
xtaildegn taildegn vss vss rhigh w=1u l=12.2u
* crossed, so that gp rises with vp
xpairp gn fp sp vss sg13_hv_nmos w=10u l=1u
xpairn gp fn sn vss sg13_hv_nmos w=10u l=1u
* about 30 kohm with the pair's 2/gm sets k near 1.45 at half bias against the lines' 20 kohm. The
* units' lower overdrive at W/L 0.5 needs this much correction for HD3 at fast.
xdegen sp sn vss rppd w=1u l=115u

* line loads
* 20 kohm of rppd, the same material as the degeneration, so k holds over temperature. A line with
* two units (V1, V3) keeps its pole near 15 MHz at slow_cold. The V2 lines carry four units and the
* input lines eight, so their poles sit near 9 and 5 MHz.
xlinep vc gp vss rppd w=1u l=76u
xlinen vc gn vss rppd w=1u l=76u
* Four cells can push more current into vc than the gate buffer sinks while gmin stepping
* starves their tails, and the operating point then fails. 360 kohm to vss from each cell keeps the
* buffer sourcing (25 uA for four cells at fast).
xvcload vc vss vss rhigh w=1u l=263u
* wide for a low Vsd at saturation, so a line can still reach vdd - 0.1 V
xsrcp gp pg vdd vdd sg13_hv_pmos w=48u l=2u ng=4
xsrcn gn pg vdd vdd sg13_hv_pmos w=48u l=2u ng=4

* common-mode loop
* Holds the lines' mean on vc by trimming the sources, so their mismatch against the tails does
* not land on the gates as a DC offset. The loop only corrects DC, because the line resistors
* already carry vc's own movement. The diode load keeps its gain near 1 (servo_loop breaks it in
* place), which the operating point solves reliably, where a mirror load with a high-gain output
* stalled gmin and source stepping.
* 300 kohm each, a tenth of the lines' load
xsensep gp cms vss rhigh w=1u l=219u
xsensen gn cms vss rhigh w=1u l=219u
* one finger of a tail
xcmtail cmtail nbiasf cmtaildeg vss sg13_hv_nmos w=9.6u l=2u
xcmtaildeg cmtaildeg vss vss rhigh w=1u l=24.5u
* 200 um2 a side for a small input offset
xcmsense vdd cmsfb cmtail vss sg13_hv_nmos w=20u l=10u
xcmref pgdiode vc cmtail vss sg13_hv_nmos w=20u l=10u
* half the loop tail at balance, one finger of a source
xpgdiode pgdiode pgdiode vdd vdd sg13_hv_pmos w=12u l=2u
* 62 kohm and 16 pF put the loop's pole near 160 kHz, well under the lines' pole. A source turns
* noise on pg into about three times as much on its line, so the capacitor is large and the
* resistor small.
xpgfilter pgdiode pg vss rhigh w=1u l=45u
xcmcomp vdd pg vdd vdd sg13_hv_pmos w=220u l=20u ng=11

* headroom
* vsh sits a PMOS diode and 0.11 V below vdd. As vc comes within about 0.25 V of vdd the shunt
* turns on across the lines and lowers k, so a line never passes vdd - 0.1 V at slow.
xshcopy vsh nbiasf shcopydeg vss sg13_hv_nmos w=1.6u l=2u
xshcopydeg shcopydeg vss vss rhigh w=1u l=147.6u
xshres vdd shtop vss rhigh w=1u l=40u
xshdiode vsh vsh shtop shtop sg13_hv_pmos w=2u l=2u
* symmetric drive about vc, so its triode current stays linear
xshunt gp vsh gn vdd sg13_hv_pmos w=10u l=2u
.ends msense_gateboot_inner
