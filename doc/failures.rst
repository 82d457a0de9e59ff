Design failures
===============

Each entry is a failure met while designing: what failed, its cause and its fix, or the attempts
made where no fix was found yet. Figures name the run that made them.

Unit resistor third harmonic at fast
------------------------------------

What failed
   THD at the fast corner. With ideal stand-ins for the amplifiers and the servo (vc = vcm + 1.046 V,
   the gate drive that the servo needs at ff, 0 C and code 2), the ladder gave -45.3 dBc in the
   1 MHz range and -43.9 dBc in the 500 kHz range. The same stand-ins gave -53.8 dBc at typical and
   -68.9 dBc at ss, 110 C. These were plain ngspice runs of benches/thd.sp outside signoff, with
   stand-in subcircuits that are not part of the project.

Cause
   The unit's own third-order term. A DC sweep of one unit with one end on vcm and the other
   swinging 0.25 V gives an odd-part HD3 of -54.6 dB at typical, -44.3 dB at ff 0 C and -63.0 dB at
   ss 110 C. The balanced halves cancel only even orders. At fast the overdrive is near 0.5 V, so
   the 0.25 V crest comes close to pinch-off (Vov/n near 0.38 V).

Attempts
   1. Halving the V1 node (twice the integrator1 capacitor, two units wherever V1 is read). THD
      moved by 0.2 dB only, because the units driven by V3 dominate. Not kept.

THD at the trimmed code
-----------------------

What failed
   THD at fast at the code that the trim search picks there. `signoff sim signoff/msense.toml trim
   --corner fast` picks code 2. `signoff sim signoff/msense.toml thd --corner fast --samples 0
   --at code=2` then gives -45.1 dBc in the 1 MHz range and -43.6 dBc in the 500 kHz range
   (schematic), and code 3 gives -45.4 and -44.0 dBc. The thd bench at its fixed code 8 reads
   about 2 dB better, so it flatters every trimmed part at fast.

Cause
   A lower code means less servo current, so more replica resistance and less gate overdrive. The
   units' third-order term grows as the overdrive falls (see the entry above).

Fix
   Not made yet. The corner THD rows must run at the searched code, and the gate bootstrap of the
   next revision is the planned cure for the third-order term. Listed in signoff/pending.

Amplifier common-mode loop could not be broken at the pins
-----------------------------------------------------------

What failed
   An equal-sign injection at the amplifier's output pins gave a loop gain near -116 dB, because the
   CMFB senses the outputs inside the cell, ahead of any break at the pins.

Fix
   The amplifier is now a wrapper around msense_amp_core, whose sense inputs are ports of their
   own, so a loop bench can break the CMFB loop in place. The amp_loop bench itself is not written
   yet (see signoff/pending).

Amplifier output common-mode offset
-----------------------------------

What failed
   Early versions of msense_amp held the output common mode 3 to 7 mV off vcm (plain ngspice in a
   fixture with ideal resistors, no mismatch).

Cause
   The CMFB tail, the tail mirror and the load mirrors ran at drain voltages different from their
   reference diodes, so their current ratios were off.

Fix
   A longer CMFB tail, a Vds-matching rhigh in series with the NMOS reference diode and a degenerated
   replica for the loads. The systematic offset is now -0.8 mV at typical and -2.7 mV at fast in the
   same fixture. Mismatch has not been run on it.

Amplifier load flicker noise
----------------------------

What failed
   With plain 2 um NMOS first-stage loads the amplifier's 1/f corner was near 130 kHz.

Fix
   Fixed-bias, 8 um long, degenerated loads, and the CMFB moved onto the tail current so that its
   noise is common mode only. The corner is now near 19 kHz (fixture, typical).

Gate buffer loop crossed unity twice
------------------------------------

What failed
   With the servo loop closed, the gate buffer's measured loop gain crossed 1 twice.

Cause
   The outer servo loop cancels the buffer's loop gain at low frequency.

Fix
   servo_loop holds vg with a 1 F bench capacitor to vcm during the buffer and local-loop runs only.

vcm buffer margin with the units on vcm
---------------------------------------

What failed
   The vcm buffer first showed 44 degrees at 5.8 MHz in the loop bench.

Cause
   The bench tied the gate-line units' ends to vcm, which put 6.3 pF of channel capacitance on vcm,
   a load that the channel does not have.

Fix
   The units' ends sit on a quiet node at the rail level in servo_loop, as their low-impedance
   integrator nodes do in the channel.

Gate buffer compensation
------------------------

What failed
   The first Miller compensation of msense_vcbuf (1.35 pF, 1.4 kohm) gave 47 degrees.

Cause
   The buffer's DC gain is only about 28 dB, so pole splitting is weak.

Fix
   1.84 pF with 5.2 kohm, which gives 65 to 78 degrees over the corners (plain ngspice runs of the
   servo_loop deck outside signoff).

Operating point at the fast corner
----------------------------------

What failed
   At ff, 3.6 V (0 C and 27 C) in the 1 MHz range the channel's DC operating point does not
   converge. Dynamic gmin stepping, true gmin stepping and source stepping all fail, and ngspice
   falls back to a transient operating point. With the PWL supplies of the channel bench that
   fallback solves the unpowered circuit, so vc came out at 1.6 mV and no settling or gain figure
   was printed. The channel bench now withholds every figure when vdd is not at its DC value in the
   reference operating point.

Cause
   Not fixed yet. What we know comes from plain ngspice op runs of the fast channel deck with DC
   supplies.

   - Plain Newton from zero fails at every corner, typical included, so every operating point of
     this channel rests on gmin stepping. At fast the dynamic step sizes stop finding a way past.
   - Sweeping an explicit conductance from every node to ground from 1e-2 S to 1e-13 S (a B source
     per node) shows a fold near 6e-6 S at ff 3.6 V, and the same fold at ff 3.45 V and at tt
     3.3 V. Under that load the CMFB diode and the load references of each amplifier are fed by
     the conductance, the tails stay on, and the three integrators' outputs sit near 0 V. The
     outputs of integrators 2 and 3 then jump together from below 0.1 V to 0.85 V, because each
     feeds the other's virtual ground and, with its input pair in triode, each inverts common mode.
   - A slow supply ramp (all sources scaled together, as source stepping does) has a real second
     state between 1.07 V and 1.68 V of vdd at fast. Integrators 2 and 3 hold each other's
     virtual grounds above the PMOS pair's input range and their outputs sit at vdd. A ramp up
     leaves it at 1.7 V and a ramp down enters it at 1.5 V, so source stepping cannot pass.
   - At 3.6 V there is one state. A transient started with integrators 2 and 3 at the rail returns
     to vc 2.2947 V, vcm 1.2001 V and outputs at 1.1974 V within 3 us.

Attempts
   1. Tie and park switches replaced by 5 kohm resistors, the tie switches 4 um wide, their gates
      on vdd, their wells on vss. No change, the fallback still runs.
   2. Nodesets of 1.9 V on the three amplifier tails. Fast at 0 C then converges, at 27 C it still
      falls back, so this is not kept.

Gate bootstrap did not lower THD
--------------------------------

What failed
   With msense_gateboot driving the V1 and V3 units (k near 1.27), THD got worse at typical and
   barely moved at fast. All figures are from the schematic.

   ======================================================== =================== ===================
   run                                                      before              with the bootstrap
   ======================================================== =================== ===================
   ``signoff sim signoff/msense.toml thd --corner typical   -51.05 / -49.57 dBc -48.28 / -48.30 dBc
   --samples 0``, 1 MHz / 500 kHz range
   ``... thd --corner fast --samples 0 --at code=2``        -45.06 / -43.60 dBc -44.42 / -44.60 dBc
   ``... thd --corner slow_cold --samples 0``               -47.87 / -46.09 dBc -46.78 / -46.48 dBc
   ======================================================== =================== ===================

   Split into harmonics (a DFT of the thd records), the typical 1 MHz run went from HD2 -53.6 and
   HD3 -54.6 dBc to HD2 -54.7 and HD3 -49.4 dBc. At fast, code 2, HD3 went from -45.8 to -44.9 dBc.

Cause
   Not found yet. The cell itself does what it should. In the typical thd run the lines follow
   k = 1.27 with a cubic term under -60 dB of their own swing. Ideal behavioural lines in its place
   (vc1p = vc + k (v1p - v1n)/4 and so on, a stand-in that is not part of the design, plain ngspice
   runs of the typical thd deck, 1 MHz range) give the same result, with HD3 of -54.6 dBc at k = 0,
   -49.3 dBc at k = 0.65, -49.5 dBc at k = 1.27 and -45.4 dBc at k = -1.27. So in this channel the
   V1 and V3 units' third-order currents partly cancel another source of HD3, and removing them
   uncovers it. The IL/2 units, whose far end carries V2, are the next suspects.

Attempts
   1. A common-mode loop with a mirror-loaded amplifier held the lines within 0.2 mV of vc alone,
      but the whole channel's operating point then failed at typical, fast and slow_cold (gmin and
      source stepping and the transient fallback all stopped). A diode-loaded amplifier with a
      500 kohm, 2 pF filter on the sources' gates converges, at a loop gain near 7.

Gate line offset with a low-gain loop
-------------------------------------

What failed
   The diode-loaded common-mode loop of msense_gateboot corrects only about seven eighths of the
   mismatch between its PMOS sources and its pair's tails. Changing the diode from 3.6 um to 4.4 um
   moved the lines from +13 mV to -12.6 mV off vc in a cell-alone deck at typical.

Attempts
   1. The diode is 4 um wide, which puts the lines within 0.2 mV of vc at every corner in the
   cell-alone deck and 0.16 mV (typical) and 0.03 mV (fast, code 2) in the thd bench. In the eight
   typical mismatch samples (``signoff sim signoff/msense.toml thd --corner typical --samples 8``)
   the worst line sits 4.1 to 6.6 mV off vc, against 2 mV. At slow, code 14
   (``signoff sim signoff/msense.toml thd --corner slow --samples 0 --at code=14``) the sources run
   close to triode and the lines sit 3.2 mV off, with 0.156 V of margin left to vdd. That needs a loop gain near 50, which
   the diode load cannot give, so the row stays open.
