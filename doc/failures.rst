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
