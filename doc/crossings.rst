Crossing runs
=============

The locked corners tie slow transistors to slow passives, low supply and one temperature end, and
fast transistors to fast passives, high supply and cold. A real part can sit at the other crossings
too, so we run the short benches of every block there once, outside CI. The six crossings live in
`crossings/corners.toml`. `crossings/msense_crossings.toml` includes it and `signoff/msense.toml`,
and `crossings/msense_integrator1_crossings.toml` includes it and
`signoff/msense_integrator1.toml` and adds two corners of its own, so every row and limit is the
same as in CI.

.. code-block:: sh

   make crossings

That runs `signoff sim crossings/msense_crossings.toml ac amp_loop servo_loop channel --corner ...
--samples 0` and leaves its log in `build/crossings.log`, then integrator1_loop on the drawn
integrator1 with its log in `build/crossings_integrator1.log`. The channel bench also runs each
crossing at the rail's ends (1.14 and 1.26 V), because its rail rows carry their own `at`.

The figures below come from `make crossings` on c508952, started on 2026-12-24 at 17:16 and ended
at 17:48 with no other run on the machine. Everything is the schematic with integrator1 extracted
(amp_loop: integrator1's schematic with estimated wiring; servo_loop: schematic), at code 8. THD, noise and the trim search were not run at the crossings, because
their benches are the long ones.

.. list-table::
   :header-rows: 1

   * - crossing
     - process, supply, temperature, passives
     - edge 1 MHz / 500 kHz
     - stopband 1 MHz / 500 kHz
     - PM differential / common mode
     - PM servo / buffer / local
     - PM gate bootstrap CM
     - settling, rail's ends included
     - gain 1 MHz / 500 kHz
     - vc / vcm tracking to the edge
   * - fast_hot_low
     - ff, 3.0 V, 110 C, bcs
     - +10.2% / +9.9%
     - 32.2 / 29.6 dB
     - 59.7 / 50.8 deg
     - 76.1 / 62.8 / 64.2 deg
     - no crossover (peak -0.62 dB)
     - 8.7 us
     - -0.93% / -1.51%
     - 4.48% / 0.234%
   * - slow_cold_high
     - ss, 3.6 V, 0 C, wcs
     - -10.0% / -10.0%
     - 32.1 / 32.1 dB
     - 73.8 / 72.9 deg
     - 73.7 / 71.5 / 65.5 deg
     - 139.0 deg
     - 15.2 us
     - -0.63% / -1.40%
     - 3.11% / 0.222%
   * - slow_fastpassives_cold
     - ss, 3.3 V, 0 C, bcs
     - +10.2% / +10.0%
     - 32.1 / 29.5 dB
     - 64.6 / 60.2 deg, with 1 Tohm shunts
     - 71.3 / 65.8 / 62.5 deg
     - 164.1 deg
     - 10.0 us
     - -0.52% / -1.07%
     - 3.19% / 0.210%
   * - slow_fastpassives_hot
     - ss, 3.3 V, 110 C, bcs
     - +10.0% / +9.7%
     - 32.2 / 29.7 dB
     - 61.2 / 52.4 deg
     - 78.0 / 62.7 / 65.4 deg
     - no crossover (peak -1.11 dB)
     - 8.7 us
     - -0.57% / -1.16%
     - 4.60% / 0.224%
   * - fast_slowpassives_cold
     - ff, 3.3 V, 0 C, wcs
     - -10.0% / -10.0%
     - 32.1 / 32.1 dB
     - 72.2 / 72.7 deg
     - 71.6 / 71.9 / 64.1 deg
     - 134.8 deg
     - 15.7 us
     - -0.66% / -1.43%
     - 2.93% / 0.231%
   * - fast_slowpassives_hot
     - ff, 3.3 V, 110 C, wcs
     - -9.9% / -10.0%
     - 32.2 / 32.3 dB
     - 66.0 / 63.5 deg
     - 78.0 / 67.5 / 66.9 deg
     - 149.4 deg
     - 13.1 us
     - -1.51% / -2.28%
     - 4.44% / 0.245%

Settling and the 1 MHz gain are the worst of 1.14, 1.2 and 1.26 V; the rail's ends moved settling
by 0.07 us or less and the gain by 0.04% or less. Over all crossings and rail levels the supply
current is 1.637 to 1.663 mA, the sense pin current with vdd at 0 V stays under 0.121 uA, and the
range switch takes 3.65 to 4.51 us. vcm tracks the input common mode within 0.245% to the edge and
1.28% at 5 MHz.

Every locked row and own row that these benches print is met at every crossing, with three
exceptions, each in signoff/pending:

- vc_tracking: vc follows the input common mode within 2.93 to 4.60% up to the edge, against
  0.2%, as at the locked corners (3.04 to 4.68% in the CI run of af0a905). At 100 kHz it is
  0.088 to 0.249%, the worst at fast_slowpassives_hot.
- At fast_hot_low and slow_fastpassives_hot, the two hot crossings with bcs passives, the gate
  bootstrap cells' common-mode loop gain peaks at -0.62 and -1.11 dB, so the loop never crosses
  0 dB. servo_loop treats a loop with no crossover as an error, so signoff gives that run no figure
  at all; the servo, buffer and local margins in the table are read from its log. The diode load
  holds this loop's gain near 1 by design, and at the locked corners it peaks just above 0 dB. A
  peak just under it is stable and still removes about half of a line's offset, but
  pm_gateboot_cm has no figure at these two crossings.
- amp_loop at slow_fastpassives_cold: Newton, gmin and source stepping failed on its operating
  point, and the transient fallback stopped on 'timestep too small' after about 24 minutes, so
  signoff had no figure. A copy of its deck with ``.option rshunt=1e12``, the 1 Tohm shunts that
  the channel bench now carries for the same failure at the rail's low end (Design failures,
  Reference operating point at the rail's low end), reached the point by dynamic gmin stepping
  and gave 64.6 / 60.2 degrees (plain ngspice on the deck of an earlier run of the same
  schematic, the table's figure). amp_loop does not carry the shunts yet.

The drawn integrator1
---------------------

integrator1_loop opens the extracted integrator1 in the channel (Magic, capacitance only) and
gives its amplifier's margins in the worse range. It runs at the six crossings and at two more hot
corners with bcs passives, fast_hot_high (ff, 3.6 V, 110 C) and slow_fastpassives_hot_low (ss,
3.0 V, 110 C), because the common-mode margin is least hot with fast passives. The figures come from
the integrator1 part of the same `make crossings`.

.. list-table::
   :header-rows: 1

   * - crossing
     - PM differential
     - PM common mode
   * - fast_hot_low
     - 67.6 deg
     - 51.3 deg
   * - fast_hot_high
     - 67.6 deg
     - 51.3 deg
   * - slow_fastpassives_hot_low
     - 68.5 deg
     - 52.1 deg
   * - slow_fastpassives_hot
     - 68.5 deg
     - 52.1 deg
   * - slow_fastpassives_cold
     - 68.8 deg
     - 60.5 deg
   * - fast_slowpassives_hot
     - 73.3 deg
     - 64.0 deg
   * - slow_cold_high
     - 75.9 deg
     - 73.4 deg
   * - fast_slowpassives_cold
     - 75.3 deg
     - 73.8 deg

Both margins are met at every crossing, the common-mode one by 1.3 degrees at the worst. The
common-mode margin falls by about 9 degrees from cold to hot at fast, and wiring on the CMFB
amplifier's output, cmgate, adds a pole to that loop, so the layout keeps cmgate's wiring near
59 fF (its spine sits beside the amplifier rows and its tracks on their channels' edges).
