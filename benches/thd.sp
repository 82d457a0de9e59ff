msense thd: 250 mVpp one-sided drop at 100 kHz, both ranges, at the code that benches/thd.tcl sets
.include $ROOT/benches/fixture.sp
.param code=8

vvdd vdd 0 dc {vdd}
vrail rail 0 dc {vrail}
* 12.5 A peak through 10 mohm is 125 mV peak, symmetric about zero current
iload inn 0 dc 0 sin(0 12.5 100k)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* the ladder settles in a few microseconds, so two periods from 20 us are clean
tran 5n 40u 20u 5n
linearize v(outp) v(outn)
let vout = v(outp) - v(outn)
wrdata thd_1m.dat vout

alterparam sel=1
reset
tran 5n 40u 20u 5n
linearize v(outp) v(outn)
let vout = v(outp) - v(outn)
wrdata thd_500k.dat vout
.endc
.end
