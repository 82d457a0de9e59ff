Crossing runs
=============

The locked corners tie slow transistors to slow passives, low supply and one temperature end, and
fast transistors to fast passives, high supply and cold. A real part can sit at the other crossings
too, so we run the short benches of every block there once, outside CI. The six crossings live in
`crossings/msense_crossings.toml`, which includes `signoff/msense.toml` and adds only corners, so
every row and limit is the same as in CI.

.. code-block:: sh

   make crossings

That runs `signoff sim crossings/msense_crossings.toml ac amp_loop servo_loop channel --corner ...
--samples 0` and leaves its log in `build/crossings.log`. The figures below come from that run on
the schematic of the design with the passive vcm, the cascoded replica follower and the gate
bootstrap of every unit, at code 8. The run predates the resized cross capacitors, the drawn
integrator1 in the channel, the MOS cross capacitors and the amplifier's common-mode cascodes, and
``make crossings`` was not run again after those changes.

.. list-table::
   :header-rows: 1

   * - crossing
     - process, supply, temperature, passives
     - edge 1 MHz / 500 kHz
     - PM differential / common mode
     - PM servo / buffer / local
     - settling
     - gain error
   * - fast_hot_low
     - ff, 3.0 V, 110 C, bcs
     - +10.5% / +10.2%
     - 60.2 / 52.5 deg
     - 87.1 / 65.9 / 67.8 deg
     - 6.9 us
     - -0.92%
   * - slow_cold_high
     - ss, 3.6 V, 0 C, wcs
     - -9.7% / -9.8%
     - 73.9 / 70.7 deg
     - 86.1 / 81.4 / 74.4 deg
     - 9.3 us
     - -0.22%
   * - slow_fastpassives_cold
     - ss, 3.3 V, 0 C, bcs
     - +9.6% / +9.4%
     - 64.7 / 59.5 deg
     - 85.6 / 70.6 / 71.1 deg
     - 7.6 us
     - +0.11%
   * - slow_fastpassives_hot
     - ss, 3.3 V, 110 C, bcs
     - +10.0% / +9.7%
     - 61.5 / 53.2 deg
     - 87.7 / 67.3 / 70.2 deg
     - 7.6 us
     - -0.31%
   * - fast_slowpassives_cold
     - ff, 3.3 V, 0 C, wcs
     - -9.2% / -9.3%
     - 70.9 / 70.3 deg
     - 85.5 / 80.1 / 73.6 deg
     - 8.9 us
     - -0.67%
   * - fast_slowpassives_hot
     - ff, 3.3 V, 110 C, wcs
     - -9.1% / -9.3%
     - 66.6 / 63.8 deg
     - 87.4 / 75.9 / 72.0 deg
     - 7.8 us
     - -1.61%

Every locked row that these benches print is met at every crossing. The supply current is 1.59 to
1.62 mA, the sense pin current with vdd at 0 V stays under 8 nA, and vcm tracks the input common
mode within 0.14% at 100 kHz and 6.5% at 5 MHz.

One row of the project's own misses. vc tracks the input common mode within 0.25% at 100 kHz at
fast_slowpassives_hot against the 0.2% that `vc_tracking_100k` holds at the locked corners (0.04 to
0.21% at the other crossings). It is listed in signoff/pending. The attempts at it, none of
which holds 0.2% there and at the four locked corners, are in Design failures, section vc tracking
at the crossings.

The 100 kHz point of that row sits near a null. An AC sweep of the input common mode on copies of
the ac run folders' decks (plain ngspice, schematic with integrator1 extracted) puts vc's
error at 0.40, 0.12 and 0.50% at 25, 100 and 150 kHz at typical, and at 0.38, 0.25 and 1.10% at
50, 100 and 150 kHz at fast_slowpassives_hot. The servo's vg lags vcm by 1.1 to 1.4% at 100 kHz,
and the gate buffer's own error partly cancels it there. By the estimate of the first HD2 finding
(HD2 near n e v/(4 Vov), -53.6 dBc for e = 3%) even 1.1% of error adds HD2 near -62 dBc, and the
THD rows themselves are run at 100 kHz only. THD, noise and the trim search were
not run at the crossings, because their benches are the long ones. The servo_loop figures above
come from the bench as it was before its gate line carried the four bootstrap cells; at the locked
corners that change raised the buffer's margin from 69.0 to 83.8 degrees at worst and left the
servo's and the local loops' margins within 0.1 degree.
