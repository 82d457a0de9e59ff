* msense_channel as used, with its surroundings and a 2 pF load on each output

.include $ROOT/cells/msense_servo.spice
.include $ROOT/cells/msense_integrator1.spice
.include $ROOT/cells/msense_integrator2.spice
.include $ROOT/cells/msense_integrator3.spice
.include $ROOT/cells/msense_channel.spice
.include $ROOT/benches/sources.sp

* ammeters on the sense pins
vpininp inp pininp 0
vpininn inn pininn 0
xdut pininp pininn outp outn iref vref trim3 trim2 trim1 trim0 sel_500k vdd 0 msense_channel
coutp outp 0 2p
coutn outn 0 2p
