msense edge: -3 dB edge and stopband at code 8, both ranges, the trim search's deck
.include $ROOT/benches/fixture.sp
.param code=8
.param acload=1 acsupply=0 acrail=0

vvdd vdd 0 dc {vdd} ac {acsupply}
vrail rail 0 dc {vrail} ac {acrail}
* 1 A of load current is 10 mV across the sense resistor
iload inn 0 dc 0 ac {acload}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let fedge1 = 1e6
let fedge5 = 5e5

* 1 MHz range
ac dec 50 10k 10Meg
let gain = v(outp,outn)/v(inp,inn)
let gdb = db(gain)
meas ac g100a find gdb at=100k
let rel = gdb - g100a
let response_1m_db = rel
wrdata response_1m.dat response_1m_db
meas ac f3a when rel=-3 fall=1
meas ac worst1 max rel from=2e6 to=5e6
let edge_dev_1m_pct = (f3a/fedge1 - 1)*100
let stopband_1m_db = -worst1
let gain_1m_100k = 10^(g100a/20)
let gain_error_1m_pct = (gain_1m_100k/4 - 1)*100
set gainref1 = "$&gain_1m_100k"
set edge1 = "$&f3a"
print edge_dev_1m_pct stopband_1m_db gain_1m_100k gain_error_1m_pct

* 500 kHz range
alterparam sel=1
reset
ac dec 50 10k 10Meg
let gain = v(outp,outn)/v(inp,inn)
let gdb = db(gain)
meas ac g100b find gdb at=100k
let rel = gdb - g100b
let response_500k_db = rel
wrdata response_500k.dat response_500k_db
meas ac f3b when rel=-3 fall=1
meas ac worst5 max rel from=1e6 to=2.5e6
let edge_dev_500k_pct = (f3b/fedge5 - 1)*100
let stopband_500k_db = -worst5
let gain_500k_100k = 10^(g100b/20)
let gain_error_500k_pct = (gain_500k_100k/4 - 1)*100
set gainref5 = "$&gain_500k_100k"
print edge_dev_500k_pct stopband_500k_db gain_500k_100k gain_error_500k_pct
.endc
.end
