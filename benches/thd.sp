msense thd: 250 mVpp one-sided drop at 100 kHz, both ranges, at the code that benches/thd.tcl sets
.include $ROOT/benches/fixture.sp
.param code=8

vvdd vdd 0 dc {vdd}
vrail rail 0 dc {vrail}
* 12.5 A peak through 10 mohm is 125 mV peak, symmetric about zero current
.param itone=12.5
iload inn 0 dc 0 sin(0 {itone} 100k)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* gate lines against vc at the operating point
op
let offsetip = abs(v(xdut.vcip) - v(xdut.vc))
let offsetin = abs(v(xdut.vcin) - v(xdut.vc))
let offset1p = abs(v(xdut.vc1p) - v(xdut.vc))
let offset1n = abs(v(xdut.vc1n) - v(xdut.vc))
let offset2p = abs(v(xdut.vc2p) - v(xdut.vc))
let offset2n = abs(v(xdut.vc2n) - v(xdut.vc))
let offset3p = abs(v(xdut.vc3p) - v(xdut.vc))
let offset3n = abs(v(xdut.vc3n) - v(xdut.vc))
compose offsets values $&offsetip $&offsetin $&offset1p $&offset1n $&offset2p $&offset2n $&offset3p $&offset3n
let line_offset_mv = 1000*vecmax(offsets)
print line_offset_mv

* the ladder settles in a few microseconds, so two periods from 20 us are clean
tran 5n 40u 20u 5n
meas tran peakip max v(xdut.vcip)
meas tran peakin max v(xdut.vcin)
meas tran peak1p max v(xdut.vc1p)
meas tran peak1n max v(xdut.vc1n)
meas tran peak2p max v(xdut.vc2p)
meas tran peak2n max v(xdut.vc2n)
meas tran peak3p max v(xdut.vc3p)
meas tran peak3n max v(xdut.vc3n)
meas tran supply min v(vdd)
compose peaks values $&peakip $&peakin $&peak1p $&peak1n $&peak2p $&peak2n $&peak3p $&peak3n
let line_margin_1m_v = supply - vecmax(peaks)
set margin1m = "$&line_margin_1m_v"
linearize v(outp) v(outn)
let vout = v(outp) - v(outn)
wrdata thd_1m.dat vout

alterparam sel=1
reset
tran 5n 40u 20u 5n
meas tran peakip max v(xdut.vcip)
meas tran peakin max v(xdut.vcin)
meas tran peak1p max v(xdut.vc1p)
meas tran peak1n max v(xdut.vc1n)
meas tran peak2p max v(xdut.vc2p)
meas tran peak2n max v(xdut.vc2n)
meas tran peak3p max v(xdut.vc3p)
meas tran peak3n max v(xdut.vc3n)
meas tran supply min v(vdd)
compose peaks values $&peakip $&peakin $&peak1p $&peak1n $&peak2p $&peak2n $&peak3p $&peak3n
let line_margin_500k_v = supply - vecmax(peaks)
let line_margin_1m_v = $margin1m
let line_margin_v = line_margin_500k_v
if $margin1m < line_margin_500k_v
  let line_margin_v = $margin1m
end
print line_margin_1m_v line_margin_500k_v line_margin_v
linearize v(outp) v(outn)
let vout = v(outp) - v(outn)
wrdata thd_500k.dat vout
.endc
.end
