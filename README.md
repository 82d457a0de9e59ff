# msense

msense is the current-sense anti-alias channel of an accelerator die's power telemetry, on IHP SG13G2.
It takes the differential drop across an on-die sense resistor in the 1.2 V rail, amplifies it by 4
and removes everything above the band with a fully balanced MOSFET-C third-order elliptic lowpass.
The -3 dB edge is 1 MHz, or 500 kHz with `sel_500k` high. Every resistor of the filter is an
sg13_hv NMOS in an isolation box whose well and gate ride on a wideband copy of the input common mode.
A replica-resistor servo holds their resistance against a reference current over process and
temperature, and a 4-bit trim DAC on static pins corrects the spread of the cap_cmim capacitors. The
channel runs from 3.0 to 3.6 V and from 0 to 110 C.

## Block diagram

```
                 vc = vcm + servo control (one gate line to every unit)
      +---------------------------------------------------------------+
      |                                                               |
 inp -+-[8 Ru]-> integrator1 --V1--> integrator2 --IL/2--> integrator3 +--> outp
 inn -+-[8 Ru]->  (C1+C2)  <-[2 Ru]--   (2 L)    --[2 Ru]-> (C3+C2)    +--> outn
      |           ^ C2 from V3        <--V3--              C2 from V1 ^ |
      |                                                               |
 iref -> bias --> trimdac --iservo--> servo (replica at 0.3 V) --vg--> vcbuf --> vc
 vref ---------------------------------^      ^
 inp, inn --> passive average ----------> vcm (wideband): CMFB references, unit wells, gate line
 inp/inn, V1, V2, V3 --> four msense_gateboot cells --> a bootstrapped gate line pair for every unit
```

## Results

The last whole `.ci/run`, on a clean clone of af0a905 on 2026-12-24 (18:01 to 19:04, 3770 s, with
nothing beside it), ended msense in SIGNOFF OPEN: everything that failed is under `msense:spec:` in
`signoff/pending`. msense_integrator1, the drawn integrator1, ended in SIGNOFF PASS. Later commits
change only documents and plots.

Every figure below is the worst over the four corners (typical; slow at 3.0 V and 110 C; slow_cold
at 3.0 V and 0 C; fast at 3.6 V and 0 C), over the rail's ends where the row runs there, or over the
mismatch samples named, each corner at the code that its own trim search picks. Noise is
integrated from 10 Hz to the part's own edge at code 8, not at the trimmed code. Every channel
bench, the command benches (trim, thd, boot_ac, model) among them, simulates integrator1's
extracted netlist (Magic, capacitance only) with every other block from its schematic, which the
source column calls "channel, integrator1 extracted". amp_loop wires integrator1's schematic with
estimated wiring, because the drawn cell cannot be broken at the schematic's ports, and
integrator1_loop breaks the extracted one. doc/datasheet.rst has every row at every corner.

| row | limit | worst figure | where | bench | source |
|---|---|---|---|---|---|
| edge before trim, 1 MHz / 500 kHz range | within 12% | -10.86% / -10.94% | slow | ac | channel, integrator1 extracted |
| edge before trim, mismatch, 1 MHz / 500 kHz | within 12% | -2.43% / -2.51% (sigma 1.20% / 1.20%, 0.7% goal) | typical, 16 samples | ac | channel, integrator1 extracted |
| edge after trim, 1 MHz / 500 kHz | within 2% | +1.01% / +0.92% | typical | trim | channel, integrator1 extracted |
| edge after trim, 8 samples at slow, 1 MHz / 500 kHz | within 2% | -1.93% / -2.09%, missed at sample 8 | slow | trim | channel, integrator1 extracted |
| edge after trim, 8 samples at fast, 1 MHz / 500 kHz | within 2% | +1.30% / +1.20% | fast | trim | channel, integrator1 extracted |
| edge after trim at 1.14 and 1.26 V, 1 MHz / 500 kHz | within 2% | -0.16% / -0.39% | slow, 1.26 V | trim | channel, integrator1 extracted |
| stopband after trim, 1 MHz / 500 kHz | 28 dB or more | 32.0 / 32.0 dB | fast | trim | channel, integrator1 extracted |
| stopband at code 8, mismatch, 1 MHz / 500 kHz | 28 dB or more | 31.9 / 32.0 dB | typical, 16 samples | ac | channel, integrator1 extracted |
| THD at the trimmed code, 1 MHz / 500 kHz | -50 dBc or less | -59.81 / -58.30 dBc | fast | thd | channel, integrator1 extracted |
| THD, 8 samples at typical / at slow, 500 kHz | -50 dBc or less | -60.29 / -63.87 dBc | typical / slow | thd | channel, integrator1 extracted |
| THD at 1.14 and 1.26 V, 1 MHz / 500 kHz | -50 dBc or less | -60.75 / -61.14 dBc | slow, 1.26 V | thd | channel, integrator1 extracted |
| gate line margin to vdd, at 1.2 V / at the rail's ends | 0.1 V or more | 0.230 / 0.184 V | slow / slow, 1.26 V | thd | channel, integrator1 extracted |
| gate line offset from vc, nominal / 8 typical samples | within 2 mV | 0.63 mV / 6.17 mV, missed in samples | fast / typical | thd | channel, integrator1 extracted |
| output noise from 10 Hz to the part's own edge at code 8, worst of 0, +-62.5 and +-125 mV | 150 uVrms or less (120 goal) | 144.3 uVrms (no drop: 92.6 at slow) | fast | noise | channel, integrator1 extracted |
| dynamic range at the worst drop, from the model | 67 dB or more (70 dB stretch) | 67.6 dB | fast | model | model |
| model edge against the transistors, 1 MHz / 500 kHz | within 2% | -0.97% / -0.99% | fast | model | model against channel, integrator1 extracted |
| amplifier phase margin, differential / common mode | 55 / 50 degrees or more | 64.4 / 60.0 degrees | fast | amp_loop | schematic, integrator1 with estimated wiring |
| integrator1's amplifier in place, differential / common mode | 55 / 50 degrees or more | 68.5 / 60.8 degrees | fast | integrator1_loop | integrator1 extracted |
| servo, gate buffer, servo's local loops | 50 degrees or more | 68.9, 66.1, 60.9 degrees | fast | servo_loop | schematic |
| gate bootstrap common-mode loops | 50 degrees or more | 139.5 degrees | slow_cold | servo_loop | schematic |
| servo settling from power-on, vc and the eight gate lines, rail's ends included | 20 us or less | 15.2 us | slow_cold, 1.14 V | channel | channel, integrator1 extracted |
| range switch, back within 1% | 10 us or less | 4.55 us | slow | channel | channel, integrator1 extracted |
| supply current | 2 mA or less | 1.644 mA | typical | channel | channel, integrator1 extracted |
| gain against 4 at 100 kHz, 1 MHz range, rail's ends included / 500 kHz range | within 3% | -0.72% / -1.54% | slow | channel / ac | channel, integrator1 extracted |
| sense pin current with vdd off | 3 uA or less | 0.087 uA | slow | channel | channel, integrator1 extracted |
| supply rejection at 100 kHz (stretch) | 40 dB or more | 77.7 dB | typical, 16 samples | ac | channel, integrator1 extracted |
| vcm tracking, 10 kHz to the edge / at 5 MHz | 0.3% / 10% or less | 0.251% / 1.33% | slow | ac | channel, integrator1 extracted |
| vc tracking, 10 kHz to the edge | 0.2% or less | 4.68%, missed | slow | ac | channel, integrator1 extracted |
| DC shift from 5 MHz ringing | -28 dB or less | -34.9 dB | fast | ringing | channel, integrator1 extracted |
| edge split, bootstrap working against held, 1 MHz / 500 kHz | within 0.05% | -0.030% / -0.030% | fast | boot_ac | channel, integrator1 extracted |
| gate line pole, every line, phase fit | 10 MHz or more | 4.72 MHz (input lines), missed | slow_cold | boot_ac | channel, integrator1 extracted |

The drawn integrator1, 354.2 by 428.4 um, has no DRC errors in the kit's KLayout deck and matches its schematic in LVS (125 devices, 19 ports), and LVS catches the planted layout fault unit_on_wrong_ground. `make layout` followed by `signoff run signoff/msense_integrator1.toml` gives SIGNOFF PASS for it. The six MOS cross capacitors sit in the isolation box at the right end of the two unit rows. Runs at crossings of the ranges outside the four corners are in doc/crossings.rst.

## Tools

The project needs these on the machine: ngspice (45), tclsh 8.6 with tcllib, GNU make, Magic and
KLayout (with its Python module) for the drawn integrator1, Icarus Verilog 13 (`iverilog -g2012`
and `vvp`) for the real-number model, gnuplot (Debian's gnuplot-nox) for the datasheet's plots,
the ihp-sg13g2 PDK under `$PDK_ROOT`, and `signoff`, the sign-off command that judges every row of the specification over the corners and
mismatch. The last line of `signoff run` is its verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in
`signoff/pending`. The two KLayout steps of the layout (the resistor layers that Magic leaves out
of its GDS, and the PNG) are Python, because KLayout scripts in Python or Ruby; every other script is Tcl.

| command | what it does |
|---|---|
| `make sim` | draws integrator1 (`make layout`), then runs every bench of the whole channel at the typical corner, without mismatch samples, and prints its figures; it fails at the end and names the benches with a missed row. One after another the benches take about half an hour at typical on one core, the model bench about 9 minutes of it (single runs while working) |
| `make layout` | draws integrator1 with Magic from `layout/msense_integrator1.tcl` into `build/layout/msense_integrator1.gds` |
| `make layout-png` | draws the layout again and renders `doc/msense_integrator1.png` with KLayout |
| `make unit` | runs the Tcl tests of the measurement and bench scripts (`tests/run.tcl`), the model (`tests/model.tcl`) and the plot script (`tests/plots.tcl`) |
| `make model-records` | runs the model bench at the four corners and at 0, 55, 85 and 110 C (typical process, 3.3 V), then the model for THD against level and frequency and for the trim code held from 27 C; results in `build/model`, tables in `doc/model_records.rst` |
| `make datasheet-table RUN="..."` | writes `doc/datasheet_rows.rst`, the datasheet's row table, from the last `signoff run` of both configurations, naming that run |
| `make plots` | draws the datasheet plots into `doc/plots/` from the last `signoff run` (`build/signoff/msense/spec`) and the model's `build/model/thd_level.txt`, installing gnuplot-nox if gnuplot is missing |
| `make plots-test` | runs the plot script's tests, `tclsh tests/plots.tcl` |
| `make crossings` | runs the channel's short benches at the six crossings of the ranges that the locked corners leave out, and integrator1_loop on the drawn integrator1 at those and at the two other hot corners of fast passives (`crossings/`), outside CI; doc/crossings.rst records what they printed |
| `make test` | runs `make unit`, then draws the layout and runs `signoff run` on every configuration in `signoff/` |

`.ci/run` installs what it needs and calls `make test`.

## Design

The filter is a doubly terminated third-order elliptic ladder (C1 = C3 = 1.0933, C2 = 0.1345, L = 1.0199, 0.18 dB ripple, transmission zero at 2.70 times the ripple edge) turned into three balanced integrators by signal-flow-graph synthesis. Its -3 dB point, 1.2594 times the ripple edge, is scaled onto the channel's edge, so the ripple edge sits at 794 kHz in the 1 MHz range. Every resistor is one or more units of Ru = 30 kohm, an sg13_hv NMOS of W/L 5u/10u with its gate on vc, its isolated p-well on vcm and a 39 fF cap_cmim across it that cancels the channel's distributed lag (about Cgc/6). Eight units in parallel make the input resistor, which sets the gain of 4. C2 becomes two transcapacitors, one from V3 into integrator1's virtual ground and one from V1 into integrator3's, cross-coupled for sign. The inductor node would peak at 1.72 times the output near the edge, so it is scaled to half: integrator2's capacitor is 2L and its current is read through two units in parallel.

| element (per side) | 1 MHz range | 500 kHz range | made of |
|---|---|---|---|
| damping, V1 and V3 into integrator2 | 30 kohm | same | one unit |
| IL/2 into integrators 1 and 3 | 15 kohm | same | two units in parallel |
| input resistor | 3.75 kohm | same | eight units in parallel |
| integrator1 and integrator3 feedback | 8.20 pF | 16.40 pF | cap_cmim, two halves |
| integrator2 feedback, 2L | 13.62 pF | 27.24 pF | cap_cmim, two halves |
| transcapacitors C2 | 0.898 pF | 1.796 pF | cap_cmim, two halves |

In the 1 MHz range the second half of every capacitor is cut off at the virtual-ground end by an NMOS series switch, and a small tie switch joins its free plate to its other plate, so the parked half holds no charge and loads nothing. The series switches are sized for under 130 ohm at the slow corner, so their zeros sit far above the band. The Miller capacitor of every amplifier doubles with `sel_500k` too, so the amplifiers' bandwidth scales with the edge and both ranges droop alike.

The units' resistance is held by a servo. One replica unit in the servo sits between vcm + vref/2 and vcm - vref/2, and an error amplifier integrates the difference between its current and iservo onto vg. The integrating capacitor hangs from vcm, so vg = vcm + control, and msense_vcbuf copies vg onto vc, the gate line of every unit. The buffer also takes a feedforward from the sense pins, equal to its Miller capacitance, so vc follows the input common mode without the buffer's lag. Each unit's overdrive then follows neither the rail's level nor the drop. iservo comes from the trim DAC, so the code moves every unit's resistance at once; one code step is 2.0% of iref.

| cell | function |
|---|---|
| msense_runit | unit MOS resistor and its compensating capacitor |
| msense_amp | two-stage fully balanced Miller amplifier, CMFB to vcm, Miller capacitor doubled by sel_500k |
| msense_integrator1, 2, 3 | the three ladder integrators |
| msense_servo | passive common-mode average with its supply switches, 0.3 V ladder on vcm, replica unit and error amplifier |
| msense_vcbuf | gate-line buffer from vg to vc, with a common-mode feedforward from inp and inn |
| msense_gateboot | bootstrapped gate lines vc +- k (vp - vn)/4 for the units driven from one node pair |
| msense_trimdac | iservo = iref (0.838 + 0.0201 code), sunk from the servo |
| msense_bias | six 10 uA sinks and two 5 uA sinks from iref, each 5 uA sink shared by two msense_gateboot cells |
| msense_channel | top level |

vcm is the midpoint of inp and inn through two rppd halves of about 200 ohm with their switches, with no buffer after it. The sense pins are a milliohm node of the rail, so the halves can be small, and against the 3.3 pF on vcm they keep vcm within 0.3% of the input common mode up to 1 MHz and within 1.7% at 5 MHz. They set most of the channel's 324 ohm differential input impedance. Each half has an NMOS switch in series, gated from vdd. With the rail up and vdd at 0 V the halves would otherwise forward-bias every isolation box's p-well into its deep n-well and draw about 0.7 mA from the sense pins. The switches hold it to 3 nA or less, the most at 110 C.

Three splits let a loop bench break a loop in place with every real load. Each integrator file holds `msense_integratorN_network` (its units, capacitors, switches and isolation box) beside `msense_integratorN`, which adds the amplifier. Integrator1 is drawn, so its file splits once more: `msense_integrator1_units` holds what the layout draws apart from the amplifier, `msense_integrator1` is the drawn cell (units and amplifier), and `msense_integrator1_network` adds the isolation box and estimated wiring for amp_loop. In the channel, integrator1 is the netlist that Magic extracts from the layout, and its isolation box, whose junctions Magic does not extract, stands beside it in msense_channel with the estimated wiring to the other blocks. The amplifier, the servo and the gate buffer are each a thin wrapper around a `_core` subcircuit whose feedback inputs are ports of their own. The trim DAC sinks iservo from the servo's iservo pin.

### Gate bootstrap

Every unit takes its gate from msense_gateboot rather than from vc. There are four instances, one
for each node pair that drives units: the sense pins inp and inn (lines vcip, vcin for the input
units), V1 (vc1p, vc1n for integrator1's damping and integrator2's V1 input), V2 (vc2p, vc2n for the
IL/2 units of integrators 1 and 3) and V3 (vc3p, vc3n for integrator3's damping and integrator2's V3
input). Each instance follows its node pair through PMOS followers into an NMOS pair degenerated by
an rppd resistor, and the pair's currents flow through two rppd line resistors from vc, so the lines
sit at vc +- k (vp - vn)/4, with k near 1.45 set by the ratio of the two. A slow common-mode loop
trims the PMOS sources so that the lines' mean stays on vc. A PMOS shunt across the lines turns on
when vc comes within about 0.25 V of vdd, which lowers k at the slow corner, where the units need
no correction. Each bootstrapped unit has a gate-oxide capacitor from the opposite line to its own
virtual ground, so the charge that the moving gate injects there is common mode. It is an
sg13_hv_nmos of half a unit's gate area (W 5 um, L 5 um) with source and drain on the virtual
ground and the body on vcm, so it follows the units' gate capacitance over the corners, which a
cap_cmim does not.

Every cell drives its lines through 20 kohm from vc, so a line's pole falls with the units on it.
By boot_ac's phase fit in the run of the results table, the V1 and V3 lines (two units each) sit
at 14.8 MHz or more at every corner, the V2 lines (four units) at 8.4 to 10.0 MHz and the input
lines (eight units) at 4.7 to 5.5 MHz, with integrator1 extracted.
line_pole asks for 10 MHz on every line and stays open. The input lines are left slow on purpose,
because they keep a one-sided 5 MHz ringing of the rail off the input units' gates. With 6.8 kohm
input lines ringing_dc_shift missed by 1.5 dB. Shorter V2 line resistors (11.4 kohm) brought the V2
lines above 10 MHz, but brought ngspice's transient operating point back in a whole run, so they
were set back (Design failures, Gate line pole).

No unit may stay on vc. A unit with a fixed gate injects an even-order common-mode current into its
virtual ground, and the amplifiers do not hold their inputs' common mode, so the virtual grounds
swing by several millivolts at 2f. A bootstrapped gate mixes that swing with the signal into HD3.
With only the V1 and V3 units bootstrapped, HD3 was 5 dB worse than with no bootstrap at all
(Design failures, HD3 from the virtual grounds' common mode).

A line's noise moves its units' resistance, and under a DC drop the units carry current, so the
lines' noise reaches the output in proportion to the drop. Noise that every line carries alike
moves every unit together and leaves the gain, a ratio of units, nearly unchanged, so what matters
is the noise that each cell makes on its own. Most of it came from the cells' bias chain mirrored
into the tails. The tails now take their bias through a 1.4 Mohm and 1.25 pF filter, every NMOS
sink drops 0.2 V on rhigh, and the common-mode loop's pole sits on pg behind 62 kohm and 16 pF.
At a 125 mV drop the output noise at typical fell from 236 to 135.0 uVrms, against 82.3 uVrms
with no drop (noise bench, the run of the results table, integrator1 extracted).

Two cells share each 5 uA sink, so each runs with 12 uA in each tail. Each cell also carries a
360 kohm rhigh from vc to vss, which keeps the gate buffer sourcing while gmin stepping starves the
cells' tails. Without it the four cells push more current into vc than the buffer can sink and the
operating point fails.

| figure, thd bench | typical, code 9 | fast, code 3 | slow, code 14 | slow_cold, code 14 |
|---|---|---|---|---|
| line offset from vc | 0.33 mV | 0.63 mV | 0.05 mV | 0.33 mV |
| least margin from a line's peak to vdd | 0.76 V | 1.20 V | 0.23 V | 0.37 V |

These come from the run of the results table, each corner at the code that its own trim search
picks (channel, integrator1 extracted).

In eight typical mismatch samples the worst line sits 3.1 to 6.2 mV off vc, against the 2 mV of
gate_line_offset_mismatch, which is still open.

The boot_ac bench runs the channel's AC at code 8 twice, once as built and once with every cell's
inputs held (a bench-side wrapper feeds vp and vn through 1 Gohm and 1 F, so the operating point
stays and the lines stop following). It prints the edge split, 100 (f3 working / f3 held - 1), in
both ranges, and the lowest -3 dB frequency of a line pair's transfer (gp - gn) / (vp - vn) in
place. The figures below come from the run of the results table (channel, integrator1 extracted).
Without the cross capacitors the split is about -1.0% at typical in the 1 MHz range. The MOS cross
capacitors track the units' gate capacitance, and the amplifiers hold their output common mode
within 1.7 mV of vcm, so integrator1's units carry little DC for the moving gate to act on (Design
failures, Edge split from the gate bootstrap).

| figure, boot_ac bench | typical | fast | slow | slow_cold |
|---|---|---|---|---|
| edge split, 1 MHz range | -0.024% | -0.030% | -0.024% | -0.025% |
| edge split, 500 kHz range | -0.026% | -0.030% | -0.024% | -0.026% |
| input lines' -3 dB point | 5.13 MHz | 5.54 MHz | 4.87 MHz | 4.72 MHz |
| V2 lines' -3 dB point | 9.12 MHz | 9.97 MHz | 8.53 MHz | 8.41 MHz |
| V1 lines' -3 dB point | 16.2 MHz | 17.7 MHz | 14.8 MHz | 15.0 MHz |
| V3 lines' -3 dB point | 18.4 MHz | 20.2 MHz | 17.0 MHz | 17.2 MHz |

The layout adds about 0.24 pF of wiring to each input line, which lowers the input lines' pole
against the schematic's 5.4 to 6.5 MHz (Design failures, Gate line pole).

### Supply current

The channel draws 1.644 mA at typical against the 2 mA limit (`signoff sim signoff/msense.toml
channel --corner typical` on 8525066, schematic with integrator1 extracted). The split below comes
from the operating point of a copy of that run's deck with a zero-volt source in each block's vdd
pin (plain ngspice, the same design). The bias mirrors draw nothing from vdd themselves, because
their sinks are fed by the blocks they bias.

| block | current |
|---|---|
| three integrators (amplifiers) | 431 uA each, 1294 uA |
| gate buffer (msense_vcbuf) | 123 uA |
| four msense_gateboot cells | 37 uA each, 150 uA |
| servo | 58 uA |
| trim DAC | 20 uA |
| total | 1644 uA |

The gate buffer and the bootstrap cells take 273 uA, where the first budget gave 150 uA to the
buffer and two cells. Four cells are needed, because every unit is bootstrapped, and the buffer
also sources the 26 uA that the cells' 360 kohm loads draw from vc. The servo, bias and trim DAC take
78 uA of their 300 uA, so the total stays under the first budget's 1.65 mA.

### Benches

| bench | what it runs |
|---|---|
| ac | AC at code 8 in both ranges: edge and stopband against the 100 kHz gain, the 100 kHz gain, supply rejection at no drop and at the full 125 mV drop, and the worst tracking of the input common mode by vcm and vc from 10 kHz to the edge |
| trim | Tcl command: the code search at 27 C, 3.3 V and a 1.2 V rail on as few codes as it needs (code 8, then the code that the DAC's step predicts and its neighbours), then the edge deck at the corner's own supply, temperature and rail |
| thd | Tcl command: the trim search at 27 C and 3.3 V, then a transient with a 250 mVpp one-sided drop at 100 kHz at the chosen code, both ranges; mismatch samples run at code 8. THD, HD2 and HD3 in Tcl (`benches/thd_post.tcl`), the gate lines' offset from vc and their least margin to vdd |
| noise | .noise at DC drops of 0, +-62.5 and +-125 mV, each integrated in Tcl from 10 Hz to the part's own -3 dB edge (`benches/noise_post.tcl`); noise_uvrms is the worst drop, noise_no_drop_uvrms the no-drop figure |
| amp_loop | loop gain of each integrator's amplifier in place in the whole channel, differential (broken at its inputs) and common mode (broken at its CMFB sense inputs), both ranges. It simulates integrator1's schematic with estimated wiring, because the drawn cell cannot be broken at the schematic's ports; integrator1_loop takes the extracted one |
| servo_loop | loop gain in place of the servo, the gate buffer, the servo's local amplifiers and each msense_gateboot cell's common-mode loop |
| channel | power-on in both supply orders, settling of vc and the eight gate lines to their own powered operating points, sense pin current with the rail up and vdd off, idle current, 100 kHz gain, vc |
| ringing | DC shift from a full-scale one-sided 5 MHz tone (the project's own row) |
| boot_ac | Tcl command: AC at code 8 in both ranges with the gate bootstrap working and with the four cells' inputs held, edge split and each gate line's pole from its phase lag at 1 MHz (the project's own rows) |
| model | Tcl command: block runs at the corner (the trim DAC's servo current at codes 0, 1, 2, 4 and 8, each integrator alone with its amplifier and next stage's load in both ranges, a bootstrapped pair of units, two probe units), the channel's .noise and ac at code 8, then the real-number model in Icarus: its -3 dB edge in both ranges against the transistors', and its dynamic range from its own noise |
| integrator1_loop | Tcl command of `signoff/msense_integrator1.toml`: amp_loop's deck with integrator1's extracted netlist opened at its input pair's gates (every PMOS gate on a virtual ground moves to a port of its own) and at its CMFB sense resistors and bypass capacitors, differential and common-mode loops of integrator1's amplifier in place, both ranges |

Every deck of the whole channel includes `benches/sources.sp` (through `benches/fixture.sp`, except amp_loop and integrator1_loop, which wire the blocks themselves so that they can break each amplifier's loops). It drives the channel as it is used: the rail through 1 mohm, a 10 mohm sense resistor with inp on the rail side, iref through 100 Mohm, vref through 10 kohm, and 2 pF on each output. Zero-volt sources in series with inp and inn measure the channel's own pin currents.

### Model

`model/msense_channel.sv` is a real-number SystemVerilog model of msense_channel for chip simulation, with the transistor cell's ports (real values on the analog pins, logic on trim3..trim0 and sel_500k). It integrates the ladder's state equations with the exact step update of the linear ladder, each integrator's time constant scaled by the trim code, the range, vref and iref, and each amplifier's finite bandwidth as a first-order lag on its integrator's output. The units' residual cubic term, their overdrive's modulation by the gate line's tracking error, a seeded white input noise and the supply current are parameters too. Every parameter must be given, and a missing or unphysical one stops the simulation at time zero naming it. `model/msense_channel_tb.sv` is its testbench, `scripts/model.tcl` reads a parameter file, compiles and runs it, and `benches/model.tcl` makes the parameters from block runs at each corner (see doc/datasheet.rst, Model).

The model has no mismatch, so it reproduces the edge and the noise but not the THD that mismatch and the amplifiers' common mode add on transistors. Records too long for CI (THD against level and frequency, and the trim code against temperature) come from the model through `make model-records`, and doc/datasheet.rst keeps them with the run that made them.

### No logic bench, reset test or flow

The channel has no logic. trim3..trim0 and sel_500k are static pins that switch capacitor halves and current sources directly, with one minimum-size inverter per integrator and amplifier for the complement, and nothing is clocked or holds state. There is therefore no logic bench, no reset test in Icarus and no run of the kit's digital flow, and the Liberty checks of `signoff run` say N/A with that reason. The model's testbench checks that an unknown level on those pins is reported.
