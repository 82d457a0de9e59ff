Design review
=============

The plan was read by reviewers who had only the specification and the plan, and again later by a
second reading of the plan. Each finding below is a failing case that they worked through by hand or
with small numeric models. The table gives the fix that the design carries and the bench or run that
covers it. Rows 13 to 22 come from a reading of the first whole-channel netlists, benches and run
records, and from a review of the revised design (passive vcm and gate bootstrap) by reading and
arithmetic. The figures that these benches print are in the README's results table.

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
     - The rail is 1.2 V at every corner, as the specification states. Other rail levels are
       crossing runs outside CI.
     - corners of the limits file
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
       input common mode at 5 MHz, and the row reads -30.5 dB at slow_cold, its worst corner. vc
       still follows through the gate buffer's 6 to 10 MHz.
     - ringing (dc_shift_db), ac (cm_vcm_err_5m_pct)
   * - 12
     - The THD rows ran at code 8, while the corners are trimmed to codes near 2 (fast, least gate
       drive) and 14 (slow, vc nearest the supply), where linearity is worst.
     - THD could pass in the bench and fail in every trimmed part
     - The thd bench runs its own trim search and takes the corner rows at the code it picks,
       while the mismatch samples stay at code 8. The case held: before the gate bootstrap the
       search picked code 2 at fast, where THD was -45.1 dBc (1 MHz range) and -43.6 dBc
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
       integrator1_loop converge by gmin stepping with the extracted integrator1. No run log of a
       whole `make test` run holds ngspice's "Transient op" note.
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
     - Each bootstrapped unit has 81 fF of cap_cmim from the opposite line to the same virtual
       ground, the unit's gate-to-end capacitance at typical. The boot_ac bench compares the edge
       with the bootstrap working and with its inputs held. Without the cross capacitors the
       edge moves by -1.0% at typical in the 1 MHz range, more than the review's estimate. With
       them the split is under 0.01% at typical
       but reaches -0.18% at fast and +0.20% at slow_cold, because cap_cmim and the gate oxide
       move apart over the corners, so the rows stay open.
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
     - vcm carries about 3.3 pF, and the halves are 1.1 kohm, within 8% at 5 MHz at every corner.
     - ac (vcm_tracking_5m), ringing
   * - 22
     - `make sim` named an amp_loop bench that did not exist and stopped at the failing trim bench.
     - the README's first command failed
     - amp_loop exists, and `make sim` runs every bench and names the missed ones at the end.
     - make sim
