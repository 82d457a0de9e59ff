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
 inp, inn --> common-mode sense ---------> vcm (wideband): CMFB references, unit wells, gate line
```

## Results

RESULTS_TABLE

## Tools

The project needs these on the machine: ngspice (45), tclsh 8.6 with tcllib, GNU make, the
ihp-sg13g2 PDK under `$PDK_ROOT`, and `signoff`, the sign-off command that judges every row of the
specification over the corners and mismatch. The last line of `signoff run` is its verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in
`signoff/pending`.

| command | what it does |
|---|---|
| `make sim` | runs every bench of the whole channel at the typical corner and prints its figures |
| `make test` | runs the Tcl tests, then `signoff run` on every configuration in `signoff/` |

`.ci/run` installs what it needs and calls `make test`.

DESIGN_SECTION
