msense channel: power-on in both supply orders, unpowered sense pin current, idle current, 100 kHz gain
.include $ROOT/benches/fixture.sp

* supply order: railfirst=1 brings the rail up at 1 us and vdd at 5 us, railfirst=0 the other way
* powered=1 holds both supplies at their levels from time zero, for the reference operating point
.param railfirst=1 powered=1
.param trail={railfirst ? 1u : 5u} tvdd={railfirst ? 5u : 1u}
.param vddstart={powered ? vdd : 0} railstart={powered ? vrail : 0}
vvdd vdd 0 dc {vdd} pwl(0 {vddstart} {tvdd} {vddstart} {tvdd+1u} {vdd})
vrail rail 0 dc {vrail} pwl(0 {railstart} {trail} {railstart} {trail+1u} {vrail})
* 50 mV peak drop from 40 us on
iload inn 0 dc 0 sin(0 5 100k 40u)
.csparam vddnom={vdd}

.control
set num_threads=1
let vdd90 = 0.9*vddnom
set vdd90 = "$&vdd90"

* reference: vc of the powered operating point at this corner and code
* The supplies are held at their levels for this op, so that ngspice's transient fallback, where
* Newton fails, also solves the powered circuit. Every figure below is still withheld unless vdd
* sits at its DC value there.
op
let vddop = v(vdd)
let vcop = v(xdut.vc)
if abs(vddop - vddnom) > 1e-3
  echo "reference operating point is unpowered (vdd at $&vddop V, not $&vddnom V), so no figure is printed"
else
  set vcref = "$&vcop"
  print vcop

  * rail first; vc follows vcm by design, so settling is judged before the tone
  alterparam powered=0
  reset
  tran 2n 60u 0 20n
  let vcerr = abs(v(xdut.vc) - $vcref)*(time lt 39u)
  let vsup = v(vdd)
  let vin = v(inp) - v(inn)
  let vout = v(outp) - v(outn)
  meas tran tvdd90a when vsup=$vdd90 rise=1
  meas tran tlasta when vcerr=0.002 cross=last
  meas tran errenda find vcerr at=38.9u
  meas tran idda avg i(vvdd) from=30u to=39u
  meas tran vinpp pp vin from=50u to=60u
  meas tran voutpp pp vout from=50u to=60u
  meas tran vcfinal find v(xdut.vc) at=38.9u

  * sense pin current with the rail up and vdd still at 0 V
  * Taken from 3 us, after the rail's ramp, so the charging of the pins' capacitance is left out.
  let isense = abs(i(vpininp)) + abs(i(vpininn))
  meas tran isensemax max isense from=3u to=5u
  let sense_current_ua = isensemax*1e6
  print sense_current_ua

  let settlea = (tlasta - tvdd90a)*1e6
  let idd_ma = -idda*1e3
  let gain_error_pct = (voutpp/vinpp/4 - 1)*100
  set settlea = "$&settlea"
  set errenda = "$&errenda"
  print idd_ma gain_error_pct vcfinal

  * vdd first
  alterparam railfirst=0
  reset
  tran 2n 39u 0 20n
  let vcerr = abs(v(xdut.vc) - $vcref)
  let vsup = v(vdd)
  meas tran tvdd90b when vsup=$vdd90 rise=1
  meas tran tlastb when vcerr=0.002 cross=last
  meas tran errendb find vcerr at=38.9u
  let settleb = (tlastb - tvdd90b)*1e6

  * vc must end inside the 2 mV band in both orders, or no figure is printed
  if $errenda < 0.002 & errendb < 0.002
    let settle_us = settleb
    if $settlea > settleb
      let settle_us = $settlea
    end
    print settle_us
  else
    echo "vc never settles to its operating point: $errenda V rail first"
    print errendb
  end
end
.endc
.end
