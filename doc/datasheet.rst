msense datasheet
================

msense is a current-sense anti-alias channel for an accelerator die's power telemetry, on IHP
SG13G2. It amplifies the differential drop across an on-die sense resistor in a 1.2 V rail by 4 and
removes everything above the band with a fully balanced third-order elliptic lowpass. The -3 dB
edge is 1 MHz, or 500 kHz with ``sel_500k`` high. Every resistor of the filter is an sg13_hv NMOS
whose resistance a replica servo holds against a reference current, and a 4-bit trim code on static
pins corrects the spread of the capacitors. The channel has no clock and no logic.

Block diagram
-------------

::

                    vc = vcm + servo control, bootstrapped per node pair
         +---------------------------------------------------------------+
         |                                                               |
    inp -+-[8 Ru]-> integrator1 --V1--> integrator2 --IL/2--> integrator3 +--> outp
    inn -+-[8 Ru]->  (C1+C2)  <-[2 Ru]--   (2 L)    --[2 Ru]-> (C3+C2)    +--> outn
         |           ^ C2 from V3        <--V3--              C2 from V1 ^ |
         |                                                               |
    iref -> bias --> trimdac --iservo--> servo (replica at 0.3 V) --vg--> vcbuf --> vc
    vref ---------------------------------^
    inp, inn --> passive average --> vcm: CMFB references, unit wells, gate lines

Pins
----

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - description
   * - inp, inn
     - analog in
     - sense resistor ends, inp on the rail side; common mode at the rail (1.14 to 1.26 V); drop
       inp - inn from -125 to +125 mV
   * - outp, outn
     - analog out
     - differential output, 4 times the drop; common mode equal to the input's (the rail less
       half the drop); up to 2 pF a side, no resistive load
   * - iref
     - current in
     - 10 uA reference current into the pin. The pin sits about 0.25 V above the reference
       diode's gate (the drop across rcas), well above 1.05 V, and the iref source must comply
       with that
   * - vref
     - analog in
     - 0.3 V reference of the servo; a MOS gate, so a source impedance of 10 kohm is fine
   * - trim3 .. trim0
     - static logic
     - trim code, binary, trim3 the MSB; code 8 is nominal; CMOS levels of vdd
   * - sel_500k
     - logic
     - low for the 1 MHz edge, high for 500 kHz; CMOS levels of vdd; can change while the channel
       runs (see Range switching)
   * - vdd, vss
     - supply
     - 3.0 to 3.6 V

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - quantity
     - range
   * - supply vdd
     - 3.0 to 3.6 V
   * - temperature
     - 0 to 110 C
   * - rail (input common mode)
     - 1.14 to 1.26 V (1.2 V nominal)
   * - DC drop inp - inn
     - -125 to +125 mV, either polarity (a 0.5 V differential output at full scale)
   * - differential input signal
     - 250 mVpp for a 1 Vpp differential output (THD row)
   * - iref, vref
     - 10 uA, 0.3 V
   * - load
     - 2 pF a side

The static pins trim3..trim0 and sel_500k drive switch gates and inverters on vdd, so they need
CMOS levels of vdd (the benches drive 0 V and vdd). A 1.2 V high lies below those inverters'
threshold and reads as low, which would leave the 500 kHz range off, so a core at 1.2 V drives the
pins through the kit's level shifter sg13g2_LevelUp (ports vdd, iovdd, vss, i, o). No bench has
run the pins at levels other than 0 V and vdd.

Using the channel
-----------------

Choosing the trim code
   The code sets the servo current to iref (0.838 + 0.0201 code), and the edge follows the servo
   current. Code N gives the code-8 edge times (0.838 + 0.0201 N) / (0.838 + 0.0201 × 8), so a step
   is 2.0% of the part's own code-8 edge, about 1.8% of the nominal for a part 10% low. Codes 0 to
   15 span -16.1% to +14.1% of code 8. The code is chosen once, at 27 C and 3.3 V, and held over
   supply and temperature. Measure the edge at code 8 in both ranges, and take the code whose
   larger error of the two ranges is closest to zero by that ratio, or measure that code and its
   neighbours and take the best. For example, an edge 5.8% low at code 8 in both ranges comes to
   -2.0% at code 10, -0.1% at code 11 and +1.8% at code 12, so code 11 is taken.

   A slow part must not be rounded down. In the trim bench of the clean-clone CI run of af0a905
   (schematic with integrator1 extracted), the slow corner (ss, wcs passives) reads -10.19% in
   both ranges at code 8, 27 C and 3.3 V. By the ratio that is -1.15% at code 13 and +0.65% at
   code 14, and the bench measured -1.19 / -1.26% and +0.64 / +0.58% there (1 MHz / 500 kHz), so
   code 14 is taken, as the bench's own search does. Dividing 10.19% by a 2.0% step counts 5.1
   steps and takes code 13. Held at 3.0 V and 110 C, code 14 falls by 0.74 / 0.90% in that run, and
   the same drift takes code 13 to about -1.9 / -2.2%, outside the 2% row in the 500 kHz range.

   Both ranges share the code, because their capacitors are switched halves of the same arrays
   and move together. The table under Model records shows how far the edge moves from 27 C with
   the code held.

Edge against iref and vref
   The servo holds each unit at vref / iservo (with a fixed ratio of 1.01 from its ladder), so the
   edge is proportional to iref / vref. An iref 1% high raises the edge by 1%, and a vref 1% high
   lowers it by 1%. Both references must therefore be as stable as the edge is meant to be, and
   the trim code absorbs their error at the time of trimming.

Input impedance and source impedance
   The differential input impedance is 324 ohm at 100 kHz at the typical corner (an AC run in
   plain ngspice of the typical deck that ``signoff sim signoff/msense.toml ac --corner typical``
   wrote for the commit that brought these halves, schematic with integrator1 extracted;
   1.71 kohm with the earlier 1.1 kohm halves). It is the input units (3.75 kohm a side to integrator1's virtual
   ground) in parallel with the two halves of the passive common-mode average, about 200 ohm each
   with their switches. A source impedance Rs in series with the pins lowers the gain by about
   Rs / Zin, so 0.32 ohm costs 0.1% and 3.2 ohm 1%. The sense resistor and the rail are
   milliohms, so the channel is meant to sit directly on them, with short wide wires to the
   sense resistor's own terminals.

Range switching
   sel_500k doubles every integrating capacitor and every amplifier's Miller capacitor through
   switches, so both ranges have the same gain, the same shape and the same trim code. Parked
   capacitor halves are tied across themselves, so they hold no charge, and the pin can be changed
   while the channel runs. A change to the 500 kHz range connects the empty halves across the
   charged ones, so the output first falls toward half its level and then comes back with the
   filter's own settling. A change back to the 1 MHz range only cuts the halves off, and the
   output is disturbed for well under a microsecond. The output should not be used until the time
   below has passed.

   The table gives the time from the pin's edge until the output stays within 1% of its settled
   level. We take it at a full-scale DC drop (125 mV, a 0.5 V output), where the halves switched in
   take the most charge, with the pin driven through 2 kohm with edges of about 5 ns and the
   servo settled. The figures come from the schematic with integrator1 extracted, in
   ``signoff sim signoff/msense.toml channel --corner CORNER --samples 0`` of commit be916cc (at
   slow with ``--at vrail=1.2,1.14`` and ``--at vrail=1.26`` added). These runs also cover the
   rail's ends, 1.14 and 1.26 V, which move the times by 0.03 us or less.

   .. list-table::
      :header-rows: 1

      * - corner
        - 1 MHz to 500 kHz
        - 500 kHz to 1 MHz
      * - typical
        - 4.02 us
        - 0.01 us
      * - slow
        - 4.53 us
        - 0.005 us
      * - slow_cold
        - 4.43 us
        - 0.27 us
      * - fast
        - 3.58 us
        - 0.01 us

Power-up
   The servo starts by itself when vdd comes up, in either order against the rail, and needs no
   reset or enable pin. The figures below hold for supplies that ramp in 1 us, with iref (10 uA)
   and vref (0.3 V) present from the start, the trim and range pins static at their levels and the load
   current's tone off until 40 us. Settling is the time from vdd crossing 90% of its level until
   vc and all eight gate lines stay within 2 mV of their powered operating point, the worse of
   the two supply orders.

   .. list-table::
      :header-rows: 1

      * - corner
        - settling
      * - typical
        - 12.28 us
      * - slow
        - 12.77 us
      * - slow_cold
        - 15.26 us
      * - fast
        - 10.34 us

   The figures come from ``signoff sim signoff/msense.toml channel --corner CORNER --samples 0``
   (schematic with integrator1 extracted) of commit be916cc, at slow with ``--at vrail=1.2,1.14``
   and ``--at vrail=1.26``. The rail's ends move them by 0.04 us or less. The output is valid once the lines have settled and the filter has followed, so we
   give 20 us from vdd crossing 90% (the servo settling row's limit) as the time after which the
   output may be used. The filter's own settling to 1% after a step is under 5 us (Range
   switching).

   With the rail up and vdd at 0 V the sense pins draw at most 3.4 nA (at slow, channel bench of
   be916cc).

Characteristics
---------------

Every row of the specification and the project's own rows, with the figure at every corner and the
worst mismatch sample. The corners are typical (tt, 3.3 V, 27 C), slow (ss, 3.0 V, 110 C, wcs
passives), slow_cold (ss, 3.0 V, 0 C, wcs) and fast (ff, 3.6 V, 0 C, bcs). The source says what
was simulated: "schematic, integrator1 extracted" is the whole channel with integrator1's layout
extracted by Magic (capacitance only) and every other block from its schematic with estimated
wiring, "schematic" is a loop bench wired from schematics, "extracted" is the drawn integrator1
alone, and "model" is the real-number model with parameters from block runs at the same corner.
Noise comes from .noise, because ngspice devices are silent in transient, and is integrated from
10 Hz to the part's own -3 dB edge at code 8 in the 1 MHz range, not at the trimmed code. A row
listed in signoff/pending is unmet in that run, and the README says which.

.. include:: datasheet_rows.rst

Curves
------

The curves are drawn by ``make plots`` (``scripts/plots.tcl``) from the records of the run of the
row table, and THD against level from the model records below, which come from an earlier design.

.. figure:: plots/response.png

   Response against the 100 kHz gain in both ranges at typical, slow_cold and fast, at code 8
   (ac bench, schematic with integrator1 extracted).

.. figure:: plots/thd_level.png

   THD against input level at 100 kHz, both ranges, typical corner, code 8 (model).

THD against level on transistors, at 100 kHz and each corner's trimmed code (typical code 9,
slow code 14), 1 MHz / 500 kHz range, in dBc (thd bench, schematic with integrator1 extracted).
The 62.5 and 125 mVpp columns come from ``signoff sim signoff/msense.toml thd --corner
typical,slow --samples 0 --at itone=3.125,6.25`` and the 250 mVpp column from the same command
without ``--at itone``, both on commit 8525066. Only these levels and the two corners were run.

.. list-table::
   :header-rows: 1

   * - corner, rail
     - 62.5 mVpp
     - 125 mVpp
     - 250 mVpp
   * - typical, 1.2 V
     - -87.0 / -89.3
     - -77.9 / -78.2
     - -64.0 / -63.0
   * - typical, 1.14 V
     - -86.1 / -88.2
     - -77.0 / -77.3
     - -63.3 / -62.3
   * - typical, 1.26 V
     - -87.1 / -88.8
     - -78.1 / -78.2
     - -64.2 / -63.2
   * - slow, 1.2 V
     - -92.4 / -84.7
     - -85.4 / -78.8
     - -68.5 / -67.1
   * - slow, 1.14 V
     - -88.1 / -83.3
     - -81.2 / -77.0
     - -68.0 / -65.8
   * - slow, 1.26 V
     - -92.5 / -84.1
     - -83.0 / -78.3
     - -60.8 / -61.1

On transistors HD3 falls faster than the cube law below 250 mVpp (at typical, 1 MHz range: -64.4,
-80.9 and -100.9 dBc at 250, 125 and 62.5 mVpp), because the gate bootstrap cancels most of the
units' third order and what is left is of higher order. The model's curve above comes from an
earlier design (the model records below name their run) and holds only a cubic term: it reads
-68.0 dBc at typical and 250 mVpp where the transistors give -64.0 dBc, and at slow it reads
better than the transistors by 19 dB (the Model section), so the curve shows a trend and not
a figure to design against.

.. figure:: plots/noise.png

   Output noise density at every corner with no DC drop, 1 MHz range, code 8 (noise bench, .noise,
   schematic with integrator1 extracted).

.. figure:: plots/powerup.png

   Power-up with the rail first at typical: vdd, vc and vcm (channel bench, schematic with
   integrator1 extracted).

.. figure:: msense_integrator1.png

   integrator1 as drawn, 354.2 by 428.4 um: the amplifier, 22 units with dummies and the six MOS
   cross capacitors in one isolation box, and the capacitor arrays with their switches.

Model
-----

``model/msense_channel.sv`` is a real-number SystemVerilog model of the channel for chip
simulation, with the ports of the transistor cell (real values on the analog pins, logic on the
trim and range pins). It integrates the ladder's state equations in fixed steps, with each
integrator's time constant, its amplifier's lag, the trim DAC's weights, the units' residual cubic
term, the gate line's tracking of the input common mode, an input-referred noise density and the
supply current as parameters. Every parameter must be set, and a missing or unphysical one stops
the simulation at time zero with a message that names it. An unknown level on a trim or range pin,
or a non-positive iref or vref, is reported as an error and the outputs hold until it clears.

The model bench (``benches/model.tcl``) takes the parameters from block runs at each corner and
writes them to ``parameters.txt`` in its run folder. Each integrator is run alone with its
amplifier and its next stage's load, and its time constant and lag come from its response at the
range's nominal edge. The trim DAC's weights come from the servo current at codes 0, 1, 2, 4 and 8,
the cubic term from a bootstrapped pair of units at 0.1 and 0.5 V, the noise density from the
channel's .noise (a white density with the same power from 10 Hz to 1 MHz), and the gate line's
tracking from the channel's AC. The bench then holds the model's -3 dB edge against the
transistors' at code 8 in both ranges, and takes the dynamic range from a 1 Vpp differential
output against the model's own output noise.

The model's -3 dB edge sits 0.54% to 0.82% below the transistors' at the four corners (the row
table). Its noise is white at the input, with the power of the channel's own noise from 10 Hz to
1 MHz, so it leaves out the shape of the amplifiers' 1/f noise. The model has no mismatch, and its
THD holds only the units' third order and the second order of the common-mode tracking. At
250 mVpp and 100 kHz in the 1 MHz range it gives -68.0 dBc at typical and -87.7 dBc at slow
(model records of 0b58c21), where the transistors give -64.0 and -68.5 dBc at their trimmed codes
(thd bench on 8525066, the table under Curves). The model's THD therefore shows trends with level
and frequency, and is not a figure to design against.

Model records
-------------

Records too long for CI come from the model. ``make model-records`` runs the model bench at the
four corners and at 0, 55, 85 and 110 C (typical process, 3.3 V), then the model for THD against
level and frequency, and for the edge over temperature with the code chosen at 27 C held. The
tables below were made by its script, ``scripts/model_records.tcl``, from the model bench runs of
the make test run of 0b58c21 and from ``signoff sim signoff/msense.toml model --corner typical
--at temp=0,55,85,110 --samples 0`` on the same design. That design predates the gate-line noise,
servo, trim DAC and headroom changes, and the records were not made again for the design of the
row table: a ``make model-records`` started beside its CI run hit the model bench's time-out.

In the model HD3 grows by 12 dB for each doubling of the level, as a cubic term must, and THD in
the 1 MHz range rises by 4 dB (typical, slow_cold and fast) to 9 dB (slow) from 100 to 300 kHz.
The code that the model picks at 27 C, code 9, is also the best code from 0 to 110 C, and the edge
stays 0.08% to 0.54% high over that range in both ranges. The transistors' own search picks code 8
at typical, one step lower, because the model's edge sits 0.66% below theirs there.

.. include:: model_records.rst
