msense ringing: DC shift from a full-scale one-sided 5 MHz tone, 1 MHz range, code 8
.include $ROOT/benches/fixture.sp

vvdd vdd 0 dc {vdd}
vrail rail 0 dc {vrail}
* 125 mV peak drop at 5 MHz from 10 us on, symmetric about zero current
iload inn 0 dc 0 sin(0 12.5 5Meg 10u)

.control
set num_threads=1
tran 1n 20u 0 1n
let vout = v(outp) - v(outn)
meas tran offset avg vout from=6u to=10u
meas tran loaded avg vout from=16u to=20u
* against the 0.5 V peak output of a passband tone of the same size
let dc_shift_db = db(abs(loaded - offset)/0.5)
print dc_shift_db
.endc
.end
