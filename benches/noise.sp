msense noise: differential output noise at DC drops of 0, +-62.5 and +-125 mV, 1 MHz range, code 8
.include $ROOT/benches/fixture.sp
.param code=8

vvdd vdd 0 dc {vdd}
vrail rail 0 dc {vrail}
* steady load current through the 10 mohm sense resistor, 12.5 A for a 125 mV drop
iload inn 0 dc 0 ac 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* response for the part's own edge
ac dec 50 10k 10Meg
let gdb = db(v(outp,outn)/v(inp,inn))
meas ac g100 find gdb at=100k
let response_db = gdb - g100
wrdata response.dat response_db

* one run a drop; the spectra land in plots noise1, noise3, ...
noise v(outp,outn) iload dec 20 10 3Meg
setplot noise1
wrdata noise_0.dat onoise_spectrum inoise_spectrum
alter iload dc=6.25
noise v(outp,outn) iload dec 20 10 3Meg
setplot noise3
wrdata noise_p62.dat onoise_spectrum inoise_spectrum
alter iload dc=12.5
noise v(outp,outn) iload dec 20 10 3Meg
setplot noise5
wrdata noise_p125.dat onoise_spectrum inoise_spectrum
alter iload dc=-6.25
noise v(outp,outn) iload dec 20 10 3Meg
setplot noise7
wrdata noise_m62.dat onoise_spectrum inoise_spectrum
alter iload dc=-12.5
noise v(outp,outn) iload dec 20 10 3Meg
setplot noise9
wrdata noise_m125.dat onoise_spectrum inoise_spectrum
.endc
.end
