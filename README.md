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
```

## Results

Figures from the schematic (transistors, no layout yet), at code 8, from `signoff sim signoff/msense.toml ac --corner typical --samples 16` and the default typical run of the same bench, and for the last row from `signoff sim signoff/msense.toml channel --corner typical`. The whole-run figures of every row at every corner are in `build/signoff/msense/` after `make test`, and every row not yet met is listed with its figure in `signoff/pending`.

| row | limit | figure | run |
|---|---|---|---|
| edge before trim, 1 MHz range | within 12% | +0.01% | ac, typical, schematic |
| edge before trim, 500 kHz range | within 12% | -0.04% | ac, typical, schematic |
| edge before trim, 1 MHz range, 16 mismatch samples | within 12% | -4.1% to +5.1% | ac, typical samples, schematic |
| stopband 2 to 5 MHz at code 8, 16 samples | 28 dB or more | 31.9 dB or more | ac, typical samples, schematic |
| stopband 1 to 2.5 MHz at code 8, 16 samples | 28 dB or more | 31.9 dB or more | ac, typical samples, schematic |
| supply rejection at 100 kHz (stretch) | 40 dB or more | 88.7 dB or more | ac, typical samples, schematic |
| vcm against the input common mode at 100 kHz (own row) | 0.3% or less | 0.11% | ac, typical, schematic |
| vcm against the input common mode at 5 MHz (own row) | 10% or less | 6.0% | ac, typical, schematic |
| sense pin current, rail up and vdd at 0 V (own row) | 3 uA or less | 59 pA | channel, typical, schematic |

## Tools

The project needs these on the machine: ngspice (45), tclsh 8.6 with tcllib, GNU make, the
ihp-sg13g2 PDK under `$PDK_ROOT`, and `signoff`, the sign-off command that judges every row of the
specification over the corners and mismatch. The last line of `signoff run` is its verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in
`signoff/pending`.

| command | what it does |
|---|---|
| `make sim` | runs every bench of the whole channel at the typical corner, without mismatch samples, and prints its figures; it fails at the end and names the benches with a missed row |
| `make test` | runs the Tcl tests, then `signoff run` on every configuration in `signoff/` |

`.ci/run` installs what it needs and calls `make test`.

## Design

The filter follows the ladder of the plan: Ru = 30 kohm units (sg13_hv NMOS, W/L 4u/10u, gate on vc, p-well on vcm, a 31 fF cap_cmim across each for the channel's Cgc/6 lag), Rin of eight units for the gain of 4, the inductor node scaled to half, and capacitor halves switched at the virtual ground by `sel_500k`.

| cell | function |
|---|---|
| msense_runit | unit MOS resistor and its compensating capacitor |
| msense_amp | two-stage fully balanced Miller amplifier, CMFB to vcm, Miller capacitor doubled by sel_500k |
| msense_integrator1, 2, 3 | the three ladder integrators |
| msense_servo | passive common-mode average with its supply switches, 0.3 V ladder on vcm, replica unit and error amplifier |
| msense_vcbuf | gate-line buffer from vg to vc |
| msense_gateboot | bootstrapped gate lines vc +- k (vp - vn)/4 for the units driven from one node pair |
| msense_trimdac | iservo = iref (1 + (code - 8) 0.018), sunk from the servo |
| msense_bias | six 10 uA sinks and two 5 uA sinks from iref, each 5 uA sink shared by two msense_gateboot cells |
| msense_channel | top level |

vcm is the midpoint of inp and inn through two 1.1 kohm rppd halves, with no buffer after it. The sense pins are a milliohm node of the rail, so the halves can be small, and against the 3.3 pF on vcm they give 0.1% of tracking error at 100 kHz and 5 to 8% at 5 MHz. Each half has an NMOS switch in series, gated from vdd. With the rail up and vdd at 0 V the halves would otherwise forward-bias every isolation box's p-well into its deep n-well and draw about 0.7 mA from the sense pins. The switches hold it to 3 nA or less, the most at 110 C.

Three splits differ from the plan's block table, each so that a loop bench can break a loop in place with every real load. Each integrator file holds `msense_integratorN_network` (its units, capacitors, switches and isolation box) beside `msense_integratorN`, which adds the amplifier. The amplifier, the servo and the gate buffer are each a thin wrapper around a `_core` subcircuit whose feedback inputs are ports of their own. The ports of the blocks are those of the plan. The trim DAC sinks iservo from the servo's iservo pin.

### Gate bootstrap

Every unit takes its gate from msense_gateboot rather than from vc. There are four instances, one
for each node pair that drives units: the sense pins inp and inn (lines vcip, vcin for the input
units), V1 (vc1p, vc1n for integrator1's damping and integrator2's V1 input), V2 (vc2p, vc2n for the
IL/2 units of integrators 1 and 3) and V3 (vc3p, vc3n for integrator3's damping and integrator2's V3
input). Each instance follows its node pair through PMOS followers into an NMOS pair degenerated by
41 kohm, and the pair's currents flow through two 20 kohm rppd resistors from vc, so the lines sit at
vc +- k (vp - vn)/4. A slow common-mode loop trims the PMOS sources so that the lines' mean stays on
vc. A PMOS shunt across the lines turns on when vc comes within about 0.25 V of vdd, which lowers k
at the slow corner, where the units need no correction. Each bootstrapped unit has about Cgc/2 of
cap_cmim from the opposite line to its own virtual ground, so the charge that the moving gate
injects there is common mode.

No unit may stay on vc. A unit with a fixed gate injects an even-order common-mode current into its
virtual ground, and the amplifiers do not hold their inputs' common mode, so the virtual grounds
swing by several millivolts at 2f. A bootstrapped gate mixes that swing with the signal into HD3.
With only the V1 and V3 units bootstrapped, HD3 was 5 dB worse than with no bootstrap at all
(Design failures, HD3 from the virtual grounds' common mode).

Two cells share each 5 uA sink, so each runs with 12 uA in each tail. Each cell also carries a
360 kohm rhigh from vc to vss, which keeps the gate buffer sourcing while gmin stepping starves the
cells' tails. Without it the four cells push more current into vc than the buffer can sink and the
operating point fails.

| figure, thd bench, schematic | typical | fast, code 2 | slow, code 14 | slow_cold, code 14 |
|---|---|---|---|---|
| line offset from vc | 0.60 mV | 0.48 mV | 0.12 mV | 0.52 mV |
| least margin from a line's peak to vdd | 0.68 V | 1.14 V | 0.12 V | 0.29 V |

In eight typical mismatch samples the worst line sits 2.7 to 9.0 mV off vc, against the 2 mV of
gate_line_offset_mismatch, which is still open.

### Benches

| bench | what it runs |
|---|---|
| ac | AC at code 8 in both ranges, edge and stopband against the 100 kHz gain, supply rejection, tracking of the input common mode by vcm and vc |
| trim | Tcl command: the code search at 27 C and 3.3 V, then AC at the corner |
| thd | Tcl command: the trim search at 27 C and 3.3 V, then a transient with a 250 mVpp one-sided drop at 100 kHz at the chosen code, both ranges; mismatch samples run at code 8. THD, HD2 and HD3 in Tcl (`benches/thd_post.tcl`) |
| thd | transient, 250 mVpp one-sided drop at 100 kHz, both ranges, THD in Tcl (`benches/thd_post.tcl`); also the gate lines' offset from vc and their least margin to vdd |
| noise | .noise, 10 Hz to 1 MHz, integrated in Tcl (`benches/noise_post.tcl`) |
| amp_loop | loop gain of each integrator's amplifier in place in the whole channel, differential (broken at its inputs) and common mode (broken at its CMFB sense inputs), both ranges |
| servo_loop | loop gain in place of the servo, the gate buffer and the servo's local amplifiers |
| channel | power-on in both supply orders, sense pin current with the rail up and vdd off, idle current, 100 kHz gain, vc |
| ringing | DC shift from a full-scale one-sided 5 MHz tone (the project's own row) |

Every deck of the whole channel includes `benches/sources.sp` (through `benches/fixture.sp`, except amp_loop, which wires the blocks itself so that it can break each amplifier's loops). It drives the channel as it is used: the rail through 1 mohm, a 10 mohm sense resistor with inp on the rail side, iref through 100 Mohm, vref through 10 kohm, and 2 pF on each output. Zero-volt sources in series with inp and inn measure the channel's own pin currents.
