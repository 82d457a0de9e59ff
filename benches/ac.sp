msense ac: edge, stopband, gain and supply rejection at code 8 in both ranges, common-mode tracking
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

* supply rejection at 100 kHz, input-referred, both ranges, with no drop and at the full 125 mV
alterparam acload=0
alterparam acsupply=1
reset
ac lin 1 100k 100k
let psrr = db($gainref5/mag(v(outp,outn)))
set psrrb = "$&psrr"
alterparam sel=0
reset
ac lin 1 100k 100k
let psrr = db($gainref1/mag(v(outp,outn)))
set psrra = "$&psrr"
alter iload dc=12.5
ac lin 1 100k 100k
let psrr = db($gainref1/mag(v(outp,outn)))
set psrrc = "$&psrr"
alterparam sel=1
reset
alter iload dc=12.5
ac lin 1 100k 100k
let psrr = db($gainref5/mag(v(outp,outn)))
set psrrd = "$&psrr"
alter iload dc=0
alterparam sel=0
reset
let psrr_1m_db = $psrra
let psrr_500k_db = $psrrb
let psrr_1m_drop_db = $psrrc
let psrr_500k_drop_db = $psrrd
let psrr_db = psrr_1m_db
if psrr_500k_db < psrr_db
  let psrr_db = psrr_500k_db
end
if psrr_1m_drop_db < psrr_db
  let psrr_db = psrr_1m_drop_db
end
if psrr_500k_drop_db < psrr_db
  let psrr_db = psrr_500k_drop_db
end
print psrr_1m_db psrr_500k_db psrr_1m_drop_db psrr_500k_drop_db psrr_db

* tracking of the input common mode by vcm and vc, 1 MHz range
alterparam acsupply=0
alterparam acrail=1
reset
ac dec 20 10k 10Meg
let vincm = (v(inp) + v(inn))/2
let vcmerr = 100*mag(1 - v(xdut.vcm)/vincm)
let vcerr = 100*mag(1 - v(xdut.vc)/vincm)
meas ac cm_vcm_err_100k_pct find vcmerr at=100k
meas ac cm_vcm_err_5m_pct find vcmerr at=5Meg
meas ac cm_vc_err_100k_pct find vcerr at=100k
meas ac cm_vc_err_5m_pct find vcerr at=5Meg
* worst over the passband, because the error has a null near 100 kHz
meas ac cm_vcm_err_pct max vcmerr from=10k to=$edge1
meas ac cm_vc_err_pct max vcerr from=10k to=$edge1
.endc
.end
