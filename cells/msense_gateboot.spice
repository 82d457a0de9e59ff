* msense_gateboot: bootstrapped gate lines gp, gn = vc +- k (vp - vn)/4 for the units on one node pair
.subckt msense_gateboot vp vn vc gp gn ibias vdd vss

* bias
* 2.5 uA, half of a msense_bias sink that two cells share
xbiasdiode ibias ibias vdd vdd sg13_hv_pmos w=5u l=2u
xbiascopy nbias ibias vdd vdd sg13_hv_pmos w=2u l=2u
xnbias nbias nbias vss vss sg13_hv_nmos w=1.6u l=2u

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
xtailp sp nbias vss vss sg13_hv_nmos w=19.2u l=2u ng=2
xtailn sn nbias vss vss sg13_hv_nmos w=19.2u l=2u ng=2
* crossed, so that gp rises with vp
xpairp gn fp sp vss sg13_hv_nmos w=10u l=1u
xpairn gp fn sn vss sg13_hv_nmos w=10u l=1u
* about 40 kohm with the pair's 2/gm sets k near 1.15 at half bias against the lines' 20 kohm
xdegen sp sn vss rppd w=1u l=155u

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
* already carry vc's own movement. A diode load keeps its gain near 7, which the operating point
* solves reliably, where a mirror load with a high-gain output stalled gmin and source stepping.
* 300 kohm each, a tenth of the lines' load
xsensep gp cms vss rhigh w=1u l=219u
xsensen gn cms vss rhigh w=1u l=219u
xcmtail cmtail nbias vss vss sg13_hv_nmos w=3.2u l=2u
* 200 um2 a side for a small input offset
xcmsense vdd cms cmtail vss sg13_hv_nmos w=20u l=10u
xcmref pgdiode vc cmtail vss sg13_hv_nmos w=20u l=10u
* half the loop tail at balance, one twelfth of a source
xpgdiode pgdiode pgdiode vdd vdd sg13_hv_pmos w=4u l=2u
* 500 kohm and 2 pF put the loop's dominant pole near 160 kHz, well under the lines' pole
xpgfilter pgdiode pg vss rhigh w=1u l=365u
xcmcomp pg vdd cap_cmim w=36u l=36u

* headroom
* vsh sits a PMOS diode and 0.11 V below vdd. As vc comes within about 0.25 V of vdd the shunt
* turns on across the lines and lowers k, so a line never passes vdd - 0.1 V at slow.
xshcopy vsh nbias vss vss sg13_hv_nmos w=1.6u l=2u
xshres vdd shtop vss rhigh w=1u l=40u
xshdiode vsh vsh shtop shtop sg13_hv_pmos w=2u l=2u
* symmetric drive about vc, so its triode current stays linear
xshunt gp vsh gn vdd sg13_hv_pmos w=10u l=2u
.ends msense_gateboot
