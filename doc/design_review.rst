Design review
=============

The plan was read by reviewers who had only the specification and the plan, and again later by a
second reading of the plan. Each finding below is a failing case that they worked through by hand or
with small numeric models. The table gives the fix that the design carries and the bench or run that
covers it. Rows 13 to 22 come from a reading of the first whole-channel netlists, benches and run
records, and from a review of the revised design (passive vcm and gate bootstrap) by reading and
arithmetic. The figures that these benches print are in the README's results table. Rows 23 to 31 come from runs of the channel at the edges of
its use (a DC drop, the rail's ends, mismatch at slow) and a reading of the cells, benches and
documents, rows 32 to 36 from a reading of the eight-lane plan by arithmetic, and row 37 from
a crossing run of the drawn integrator1.

.. list-table::
   :header-rows: 1
   :widths: 4 36 12 28 20

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - A 250 mVpp drop with one end on the rail moves the input common mode by 62.5 mV peak. Units in
       the substrate then carry a term in the common mode and give about -21 dBc of HD2 (-18 dBc at
       fast).
     - blocks the THD rows
     - Every unit, the replica too, sits in an isolation box with its p-well on vcm. vcm is a
       wideband copy of the input common mode, the servo's integrating capacitor hangs from it and
       the gate buffer copies vg onto vc, so each unit's overdrive ignores the common mode. The thd
       bench drives the one-sided drop.
     - thd at every corner and under mismatch
   * - 2
     - In the 1 MHz range a parked capacitor half hung from the amplifier output to vcm, adding 12 to
       14 pF to V1 and V3, so 55 degrees would have cost 3.4 to 4.1 mA of output stages.
     - blocks the phase margin or the supply current
     - A second switch ties the parked half's free plate to its other plate, so it holds no charge
       and loads nothing.
     - amp_loop in both ranges, channel (idd_ma)
   * - 3
     - Substrate units need Vt near 0.97 V at slow, which leaves Vov0 = 0.385 V at vc = 2.9 V,
       while the 0.25 V crest at fast needs 0.40 V or more. Two units in series form one longer
       channel and do not help.
     - blocks the trimmed edge at slow or THD at fast
     - Isolated units drop Vt to about 0.69 V at slow, which allows Vov0 near 0.54 V. CMFB offsets
       stay under 3 mV so that each output keeps its share of the pinch-off margin.
     - thd at fast, trim at slow, vc printed by channel
   * - 4
     - Half an LSB at codes 2 and 3, a 0.5% droop difference between the ranges and a 300 ohm range
       switch add up to 2.15 to 2.25% against the 2% trimmed edge.
     - can block the trimmed edge rows
     - The Miller capacitor doubles with sel_500k, so both ranges droop alike. Each series switch
       stays under 130 ohm at slow. Drift from 27 C and 3.3 V is budgeted at 0.7%.
     - trim at every corner
   * - 5
     - The inductor node peaks at 1.72 times the output near the edge and reaches pinch-off at fast
       in the 500 kHz THD run.
     - no margin on THD in the 500 kHz range
     - The inductor node is scaled to half (2L, read through two units in parallel). V1 keeps its
       1.46 times peak near the edge, which no row drives at full scale.
     - thd (500 kHz range) at fast, noise
   * - 6
     - With vcm filtered below 1 kHz, vc follows vcm with a time constant of 160 us or more, so a
       rail that comes up with or after vdd takes about 1 ms to settle. A DC rail in the bench hides
       it.
     - blocks the settling row in that supply order
     - vcm is wideband, so no slow node stays in the vc path. The channel bench powers up in both
       orders and reports the worse.
     - channel (settle_us)
   * - 7
     - The stopband was taken at code 8 against the measured edge. With bcs capacitors the untrimmed
       edge is 11% high and the prototype alone gives 28.1 dB at 2 MHz.
     - blocks the stopband rows over the nominal band
     - The corner rows take the stopband after trim over 2 to 5 times the nominal edge. The mismatch
       rows take it at code 8 at the typical corner over the same band.
     - trim (corners), ac (mismatch samples)
   * - 8
     - With the one-sided swing on a 1.26 V rail, vc at slow would need 3.0 V or more.
     - no gate drive left at slow
     - The corners hold the rail at 1.2 V, and the rail-end rows run thd, the gate line margin,
       trim and channel at 1.14 and 1.26 V at the corners where each is tightest (slow, and
       slow_cold for settling and gain). Units of W/L 0.5 gave 0.19 V of margin and -60.9 dBc at
       slow and 1.26 V, but are kept off the design until every bench has run on them (Design
       failures, Gate headroom over the rail's range).
     - thd_1m_rail, thd_500k_rail, gate_line_margin_rail, edge_trimmed_1m_rail,
       edge_trimmed_500k_rail, servo_settling_rail, gain_rail
   * - 9
     - The CI estimate left out the second range of thd and the trim searches.
     - cosmetic
     - Recounted. CI prints its own run time.
     - .ci/run
   * - 10
     - A servo that powers up saturated and stays there keeps vc constant, so a settling time taken
       against the transient's own last value passes, and the 100 kHz gain still reads 4 because
       every unit shares one gate line.
     - would hide a dead servo
     - Settling is measured against vc of the powered operating point at the same corner and code,
       and no figure is printed when vc ends outside the 2 mV band.
     - channel (settle_us)
   * - 11
     - With 5 MHz common-mode and gate-line bandwidth, one-sided 5 MHz ringing of full scale is
       rectified by the units' square-law term into a DC shift about 24 dB below a passband tone,
       which the filter cannot remove.
     - passband error from load-step ringing
     - The project's own row ringing_dc_shift holds the DC shift from a full-scale one-sided
       5 MHz tone below -28 dB. vcm is now the passive average of inp and inn, within 8% of the
       input common mode at 5 MHz. With the gate bootstrap the row's worst corner moved to fast
       (-29.3 dB in the results run of the README). vc still follows through the gate buffer's 6
       to 10 MHz.
     - ringing (dc_shift_db), ac (cm_vcm_err_5m_pct)
   * - 12
     - The THD rows ran at code 8, while the corners are trimmed to codes near 2 (fast, least gate
       drive) and 14 (slow, vc nearest the supply), where linearity is worst.
     - THD could pass in the bench and fail in every trimmed part
     - The thd bench runs its own trim search and takes the corner rows at the code it picks,
       while the typical mismatch samples stay at code 8 and the slow samples take their own code.
       Fast now takes code 3. The case held: before the gate bootstrap the search picked code 2 at
       fast, where THD was -45.1 dBc (1 MHz range) and -43.6 dBc
       (500 kHz range), about 2 dB worse than at code 8.
     - thd (code printed beside THD, HD2 and HD3)
   * - 13
     - The trim bench listed only msense_amp among its cells, so its search deck stopped on an
       unknown msense_bias at every corner and no trimmed row was measured.
     - blocked the trimmed edge and stopband rows
     - The command benches list every leaf cell.
     - trim at every corner
   * - 14
     - At fast no operating point converged without ngspice's transient fallback, and in the
       channel bench that fallback solved the unpowered circuit, so vc read 1.6 mV and settling and
       gain had no figure.
     - hid the servo's state at fast
     - The amplifiers' bias references run at 20 uA, which takes gmin stepping past the fold that
       their 5 uA references made. The channel bench holds its supplies for the reference
       operating point and withholds every figure if vdd is not at its level there. A DC iteration
       limit of 1000 (the [spice] options of both configurations) lets the first operating point of
       integrator1_loop converge by gmin stepping with the extracted integrator1. One whole run did
       note the fallback: in the fault run of input_pair_tenth_area, when it was judged on the
       model's dynamic range, the model's block deck at slow_cold used the transient operating
       point. No product run's log holds it.
     - every bench; signoff's notes on the run
   * - 15
     - HD2 near -53.6 dBc with no mismatch, because vcm followed the input common mode through a
       6 to 10 MHz buffer.
     - blocked the THD rows with mismatch
     - vcm is the passive average of inp and inn (1.1 kohm halves), and the replica follower and its
       compensation now ride on vcm, so vcm and vc follow the input common mode within 0.2% at
       100 kHz. The CMFB sense resistors were enlarged, because their mismatch turned differential
       swing into common mode.
     - ac (vcm_tracking_100k, vc_tracking_100k), thd (hd2)
   * - 16
     - HD3 of -48.2 dBc at fast from the units' mobility against the channel's mean potential.
     - blocked thd at fast and slow_cold
     - Every unit takes its gate from a bootstrapped line (four msense_gateboot cells). Bootstrapping
       only the V1 and V3 units made HD3 worse, because a unit with a fixed gate injects an
       even-order common-mode current into its virtual ground and the bootstrapped gates mix that
       2f swing into HD3.
     - thd (hd3) at every corner at its trimmed code
   * - 17
     - A bootstrapped line at vc + 0.125 k would pass vdd - 0.1 V at slow at code 14 and clip.
     - could fail thd at slow
     - A PMOS shunt lowers k as vc nears vdd. The thd bench prints each line's least margin to
       vdd, held by the project's own row gate_line_margin.
     - thd (line_margin_v)
   * - 18
     - Bootstrapping only the V3 units leaves the V1 units' third-order currents.
     - blocked the THD mismatch rows
     - Superseded by finding 16: every unit is bootstrapped.
     - thd and its mismatch samples
   * - 19
     - A moving gate injects current through Cgc/2 into its unit's virtual ground and moves the
       edge by up to 0.45%.
     - could split the ranges' trimmed edges
     - Each bootstrapped unit has a MOS cross capacitor from the opposite line to the same
       virtual ground, which tracks the units' gate capacitance over the corners where cap_cmim did
       not, and the amplifiers hold their output common mode near vcm. The boot_ac bench compares
       the edge with the bootstrap working and with its inputs held. Without the cross capacitors
       the edge moves by -1.0% at typical in the 1 MHz range. With them the split is -0.014 to
       -0.021% over the corners, within the rows' 0.05%.
     - boot_ac (boot_edge_split_1m, boot_edge_split_500k, line_pole)
   * - 20
     - With the rail up and vdd off, the passive average forward-biases every isolation box's
       p-well into its deep n-well and drives 0.2 to 0.7 mA from the sense pins into vdd.
     - back-drove an unpowered vdd net
     - An NMOS switch gated from vdd in series with each averaging resistor. The channel bench
       prints the pin current in the rail-first interval, held by the project's own row
       sense_current_unpowered, and the planted fault vcm_switches_left_out removes the switches.
     - channel (sense_current_ua)
   * - 21
     - vcm carries more than the 2.4 pF first estimated, so 1.5 kohm averaging resistors miss
       the 10% tracking at 5 MHz.
     - missed the ringing row's tracking
     - vcm carries about 3.3 pF. The halves were 1.1 kohm, within 8% at 5 MHz at every corner,
       and are now about 200 ohm with their switches, within 0.3% up to 1 MHz and 1.7% at 5 MHz.
     - ac (vcm_tracking_5m), ringing
   * - 22
     - `make sim` named an amp_loop bench that did not exist and stopped at the failing trim bench.
     - the README's first command failed
     - amp_loop exists, and `make sim` runs every bench and names the missed ones at the end.
     - make sim
   * - 23
     - A DC drop turns the gate lines' noise into output noise, because each line moves its units'
       resistance and the units carry the drop's current. The noise bench held the drop at zero,
       and at 125 mV the output carried 236 to 238 uVrms at typical and fast. Four fifths came from
       the four msense_gateboot cells, most of it from their bias chain mirrored into the tails.
     - failed the noise row over half the input range
     - The cells' bias reaches the tails through an RC filter, every current sink is degenerated,
       the loop devices are larger and the loop filter sits on a quiet node. The noise bench takes
       the worst of 0, +-62.5 and +-125 mV to the part's own edge, and the model carries a gain
       noise term fitted from two drops, with dr_db at the worst drop.
     - noise (noise_uvrms, noise_no_drop_uvrms), model (dr_db)
   * - 24
     - The untrimmed edge had about 2% sigma in mismatch. A slow part takes code 14 of 15, so a
       slow sample more than about 2.5% low could not be trimmed into 2%. The servo's small
       follower and error amplifier mirrors and the gate line offsets set the spread.
     - fails the trimmed edge in a share of slow parts
     - Larger follower, V-to-I and ladder devices, and a DAC of 0.852 of iref plus 0.019 a code,
       which spans -15% to +13.3% of code 8. The error amplifier still leaves 1.5% sigma (Design
       failures, Edge spread in mismatch and the trim span).
     - trim at slow and fast with eight samples each (edge_trimmed rows with slow and fast
       mismatch), ac with sixteen typical samples
   * - 25
     - The common-mode phase margin was taken on integrator1's schematic only.
     - a specification row not shown extracted
     - integrator1_loop opens the extracted cell at its CMFB sense resistors and bypass capacitors
       as well as at its input pair.
     - integrator1_loop (pm_common_mode_extracted)
   * - 26
     - The rail was simulated at 1.2 V only. At slow, code 14, THD fell from -56.4 / -55.7 dBc at
       1.14 V to -51.2 / -46.7 dBc at 1.26 V, with the lines 0.107 V under vdd.
     - fails THD at slow with the rail 5% high
     - Rail-end rows at the tightest corners (row 8). The cause is headroom at the top of the supply
       (servo output, line sources, the shunt). Units of W/L 0.5 remove it on a branch that has not
       yet run with the rest of the design.
     - the rail-end rows of row 8
   * - 27
     - vc tracking was taken at 100 kHz, where its error has a null. Over the band it reaches
       0.40 to 0.50% at 25 and 150 kHz.
     - an own row passed by its frequency
     - vcm and vc tracking are the worst from 10 kHz to the 1 MHz range's edge.
     - ac (vcm_tracking, vc_tracking)
   * - 28
     - Gain and supply rejection were taken in the 1 MHz range only and rejection at no drop only.
       Noise was integrated to a fixed 1 MHz while the fast part's edge sits at 1.11 MHz.
     - rows that missed a range or a band
     - ac prints the gain and the rejection in both ranges and the rejection at no drop and at the
       full drop. The 500 kHz gain has its own row. Noise is integrated to the part's own edge.
     - ac (gain_500k, psrr_stretch), noise
   * - 29
     - The lines' pole read 1 GHz where a transfer levelled off above -3 dB, the bootstrap's
       common-mode loop was never broken, and no bench switched the range while running.
     - a wrong figure, a loop and a mode change unshown
     - boot_ac takes each pole from its phase lag at 1 MHz as a one-pole fit. servo_loop breaks each
       msense_gateboot loop in place. The channel bench switches sel_500k to the 500 kHz range
       and back at a full-scale DC drop and prints the time until the output is within 1% again.
     - boot_ac (line_pole), servo_loop (pm_gateboot_cm), channel (range_switch)
   * - 30
     - The datasheet gave no level for the static pins, no drop or rail range, no output common
       mode, no sensitivity to iref and vref, one corner's current and only the model's THD curve.
     - the part could not be used from the datasheet
     - The datasheet's operating conditions give these (Datasheet, Pins and Operating conditions).
     - the datasheet
   * - 31
     - `make sim` gave no figure for ac, trim, thd or noise on a fresh clone, because it did not
       draw integrator1 first.
     - the README's first command failed
     - `make sim` depends on `make layout`.
     - make sim on a fresh clone
   * - 32
     - In the eight-lane plan each lane's gate buffer sat outside every loop, so its offset went
       straight onto the lane's gate line.
     - uses a lane's whole share of the edge spread
     - The lane translator compares vc_k - vcm_k, taken after the lane's buffer, with the servo's
       own vcs - vcms.
     - msense8, not built yet
   * - 33
     - The translator's two input pairs both carry the lanes' common-mode difference, up to 0.21 V,
       and a 2% transconductance mismatch leaves 4.3 mV that no shared code removes.
     - fails the lanes' trimmed edge at mixed common modes
     - Pairs of one type, degenerated with matched rppd, the vcm pair level-shifted by matched
       followers, mismatch under 0.4%.
     - msense8, not built yet
   * - 34
     - Half a 4-bit LSB, 0.2% between ranges and 0.7% of drift leave nothing for eight lanes that
       share one code.
     - fails msense8's trimmed edge
     - A fifth trim bit in msense8, and a lane's own share of the spread under 0.25% sigma.
     - msense8, not built yet
   * - 35
     - A translator that corrects DC only needs about 1 ms to settle from power-on.
     - fails msense8's settling
     - A crossover near 100 kHz and at least 0.3 V/us of slew.
     - msense8, not built yet
   * - 36
     - Eight lanes cost eight single runs at every step, so four eight-lane transients at four
       corners would take CI far past its time.
     - CI time
     - In CI msense8 runs only an eight-lane AC trim search and one power-up transient a corner.
     - msense8, not built yet
   * - 37
     - cmgate's 101 fF of wiring left 48.5 degrees of common-mode margin at fast and 110 C.
     - fails a crossing
     - cmgate's spine beside the amplifier rows, its tracks on channel edges, 59 fF.
     - integrator1_loop at the crossings
