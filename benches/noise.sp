msense noise: differential output noise, 1 MHz range, code 8
.include $ROOT/benches/fixture.sp
.param code=8
* steady load current in A through the 10 mohm sense resistor (12.5 A is a 125 mV drop)
.param idrop=0

vvdd vdd 0 dc {vdd}
vrail rail 0 dc {vrail}
iload inn 0 dc {idrop} ac 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
noise v(outp,outn) iload dec 20 10 1Meg
setplot noise1
wrdata noise.dat onoise_spectrum inoise_spectrum
.endc
.end
