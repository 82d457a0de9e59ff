msense boot_ac: edge at code 8 in both ranges and the gate lines' transfer, run by benches/boot_ac.tcl
.include $ROOT/benches/fixture.sp
.param code=8
* held=1 when the netlist's gateboot cells have their inputs held
.param held=0
.csparam heldrun={held}

vvdd vdd 0 dc {vdd}
vrail rail 0 dc {vrail}
iload inn 0 dc 0 ac 1

.control
set num_threads=1
save inp inn outp outn xdut.vc xdut.v1p xdut.v1n xdut.v2p xdut.v2n
save xdut.vcip xdut.vcin xdut.vc1p xdut.vc1n xdut.vc2p xdut.vc2n xdut.vc3p xdut.vc3n

* operating point, which the held run must share
op
let op_vc = v(xdut.vc)
let op_vcip = v(xdut.vcip)
let op_vcin = v(xdut.vcin)
let op_vc1p = v(xdut.vc1p)
let op_vc1n = v(xdut.vc1n)
let op_vc2p = v(xdut.vc2p)
let op_vc2n = v(xdut.vc2n)
let op_vc3p = v(xdut.vc3p)
let op_vc3n = v(xdut.vc3n)
print op_vc op_vcip op_vcin op_vc1p op_vc1n op_vc2p op_vc2n op_vc3p op_vc3n

* 1 MHz range
* 200 points a decade keep the interpolation of the edge well under the 0.05% split. The sweep
* runs to 1 GHz for the lines' -3 dB points.
ac dec 200 10k 1G
let gdb = db(v(outp,outn)/v(inp,inn))
meas ac g100a find gdb at=100k
let rel = gdb - g100a
meas ac f3a when rel=-3 fall=1
let edge_1m_hz = f3a

* gate lines against their inputs
let linein = db((v(xdut.vcip) - v(xdut.vcin))/(v(inp) - v(inn)))
let line1 = db((v(xdut.vc1p) - v(xdut.vc1n))/(v(xdut.v1p) - v(xdut.v1n)))
let line2 = db((v(xdut.vc2p) - v(xdut.vc2n))/(v(xdut.v2p) - v(xdut.v2n)))
let line3 = db((v(xdut.vc3p) - v(xdut.vc3n))/(v(outp) - v(outn)))
meas ac linein100k find linein at=100k
meas ac line1100k find line1 at=100k
meas ac line2100k find line2 at=100k
meas ac line3100k find line3 at=100k
let line_gain_in = 10^(linein100k/20)
let line_gain_1 = 10^(line1100k/20)
let line_gain_2 = 10^(line2100k/20)
let line_gain_3 = 10^(line3100k/20)
print edge_1m_hz line_gain_in line_gain_1 line_gain_2 line_gain_3

* Each line's pole comes from its phase lag at 1 MHz against 10 kHz, as a one-pole fit
* (fp = 1 MHz / tan(lag)). The level is no guide, because each transfer levels off where the
* units' gate capacitance couples the driving node in directly. A lag under 1 mrad puts the pole
* above 1 GHz, which is then reported as the bound. The held run has no pole to find.
if heldrun = 0
  let phin = cph((v(xdut.vcip) - v(xdut.vcin))/(v(inp) - v(inn)))
  let ph1 = cph((v(xdut.vc1p) - v(xdut.vc1n))/(v(xdut.v1p) - v(xdut.v1n)))
  let ph2 = cph((v(xdut.vc2p) - v(xdut.vc2n))/(v(xdut.v2p) - v(xdut.v2n)))
  let ph3 = cph((v(xdut.vc3p) - v(xdut.vc3n))/(v(outp) - v(outn)))
  meas ac phin_low find phin at=10k
  meas ac phin_edge find phin at=1Meg
  meas ac ph1_low find ph1 at=10k
  meas ac ph1_edge find ph1 at=1Meg
  meas ac ph2_low find ph2 at=10k
  meas ac ph2_edge find ph2 at=1Meg
  meas ac ph3_low find ph3 at=10k
  meas ac ph3_edge find ph3 at=1Meg
  let lag_in = phin_low - phin_edge
  let lag_1 = ph1_low - ph1_edge
  let lag_2 = ph2_low - ph2_edge
  let lag_3 = ph3_low - ph3_edge
  let line_pole_in_mhz = 1000
  let line_pole_1_mhz = 1000
  let line_pole_2_mhz = 1000
  let line_pole_3_mhz = 1000
  if lag_in > 1e-3
    let line_pole_in_mhz = 1/tan(lag_in)
  else
    echo "line in: lag under 1 mrad at 1 MHz, pole above 1 GHz"
  end
  if lag_1 > 1e-3
    let line_pole_1_mhz = 1/tan(lag_1)
  else
    echo "line 1: lag under 1 mrad at 1 MHz, pole above 1 GHz"
  end
  if lag_2 > 1e-3
    let line_pole_2_mhz = 1/tan(lag_2)
  else
    echo "line 2: lag under 1 mrad at 1 MHz, pole above 1 GHz"
  end
  if lag_3 > 1e-3
    let line_pole_3_mhz = 1/tan(lag_3)
  else
    echo "line 3: lag under 1 mrad at 1 MHz, pole above 1 GHz"
  end
  print line_pole_in_mhz line_pole_1_mhz line_pole_2_mhz line_pole_3_mhz
end

* 500 kHz range
alterparam sel=1
reset
ac dec 200 10k 10Meg
let gdb = db(v(outp,outn)/v(inp,inn))
meas ac g100b find gdb at=100k
let rel = gdb - g100b
meas ac f3b when rel=-3 fall=1
let edge_500k_hz = f3b
print edge_500k_hz
.endc
.end
