msense channel: power-on of vc and the gate lines in both supply orders, unpowered sense pin current, idle current, 100 kHz gain, range switch
.include $ROOT/benches/fixture.sp

* 1 Tohm from every node to ground, 1 pA at the rail, so that gmin stepping completes the reference
* operating point. Without it Newton, gmin and source stepping all failed at slow_cold with the rail
* at 1.14 V, and at fast 1.14 V the transient fallback left the gate lines 4.4 mV off the true point.
.option rshunt=1e12

* supply order: railfirst=1 brings the rail up at 1 us and vdd at 5 us, railfirst=0 the other way
* powered=1 holds both supplies at their levels from time zero, for the reference operating point
.param railfirst=1 powered=1
.param trail={railfirst ? 1u : 5u} tvdd={railfirst ? 5u : 1u}
.param vddstart={powered ? vdd : 0} railstart={powered ? vrail : 0}
vvdd vdd 0 dc {vdd} pwl(0 {vddstart} {tvdd} {vddstart} {tvdd+1u} {vdd})
vrail rail 0 dc {vrail} pwl(0 {railstart} {trail} {railstart} {trail+1u} {vrail})
* 50 mV peak drop from 40 us on, or a DC drop from 39 us for the range switch
.param tone=5 drop=0
iload inn 0 dc 0 sin(0 {tone} 100k 40u)
idrop inn 0 dc 0 pwl(0 0 39u 0 40u {drop})
.csparam vddnom={vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let vdd90 = 0.9*vddnom
set vdd90 = "$&vdd90"

* reference: vc and the eight gate lines at the powered operating point, this corner and code
* The supplies are held at their levels for this op, so that ngspice's transient fallback, where
* Newton fails, also solves the powered circuit. Every figure below is still withheld unless vdd
* sits at its DC value there.
op
let vddop = v(vdd)
let vcop = v(xdut.vc)
if abs(vddop - vddnom) > 1e-3
  echo "reference operating point is unpowered (vdd at $&vddop V, not $&vddnom V), so no figure is printed"
else
  set opplot = "$curplot"
  foreach line vc vcip vcin vc1p vc1n vc2p vc2n vc3p vc3n
    let op_$line = v(xdut.$line)
  end
  print vcop

  * rail first; vc follows vcm by design and the lines follow the tone, so settling is judged
  * before the tone
  alterparam powered=0
  reset
  tran 2n 60u 0 20n
  let vsup = v(vdd)
  let vin = v(inp) - v(inn)
  let vout = v(outp) - v(outn)
  meas tran tvdd90a when vsup=$vdd90 rise=1
  let powerup_vdd = v(vdd)
  let powerup_vc = v(xdut.vc)
  let powerup_vcm = v(xdut.vcm)
  wrdata powerup.dat powerup_vdd powerup_vc powerup_vcm

  * Each measure has its own name, because a failed one keeps an old value.
  let tlasta = 0
  let errenda = 0
  set slowa = none
  foreach line vc vcip vcin vc1p vc1n vc2p vc2n vc3p vc3n
    let err = abs(v(xdut.$line) - {$opplot}.op_$line)*(time lt 39u)
    meas tran tlasta_$line when err=0.002 cross=last
    meas tran errenda_$line find err at=38.9u
    if tlasta_$line > tlasta
      let tlasta = tlasta_$line
      set slowa = $line
    end
    if errenda_$line > errenda
      let errenda = errenda_$line
    end
  end
  echo "last to settle, rail first: $slowa"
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

  * vdd first, then the range switch
  * The switch runs at a full-scale DC drop (125 mV) in place of the tone, so the output is a
  * level that the capacitor halves switched in must charge to, and the disturbance is the largest
  * the pins allow. 1% of that level is 1% of full scale at the ADC behind the channel.
  set tto500k = 45e-6
  set tto1m = 57e-6
  set tend = 63e-6
  alterparam railfirst=0
  alterparam tone=0
  alterparam drop=12.5
  alterparam tselon=$tto500k
  alterparam tseloff=$tto1m
  reset
  tran 2n $tend 0 20n
  let vsup = v(vdd)
  meas tran tvdd90b when vsup=$vdd90 rise=1
  let tlastb = 0
  let errendb = 0
  set slowb = none
  foreach line vc vcip vcin vc1p vc1n vc2p vc2n vc3p vc3n
    let err = abs(v(xdut.$line) - {$opplot}.op_$line)*(time lt 39u)
    meas tran tlastb_$line when err=0.002 cross=last
    meas tran errendb_$line find err at=38.9u
    if tlastb_$line > tlastb
      let tlastb = tlastb_$line
      set slowb = $line
    end
    if errendb_$line > errendb
      let errendb = errendb_$line
    end
  end
  echo "last to settle, vdd first: $slowb"
  let settleb = (tlastb - tvdd90b)*1e6

  * vc and every line must end inside the 2 mV band in both orders, or no figure is printed
  if $errenda < 0.002 & errendb < 0.002
    let settle_us = settleb
    if $settlea > settleb
      let settle_us = $settlea
    end
    print settle_us
  else
    echo "vc or a gate line never settles to its operating point: $errenda V rail first"
    print errendb
  end

  * range switch: pin edges, then each range's settled level over the last microsecond before
  * the next switch
  let vout = v(outp) - v(outn)
  let vpin = v(sel_500k)
  let vddhalf = vddnom/2
  set vddhalf = "$&vddhalf"
  let tpin500k = -1
  let tpin1m = -1
  meas tran tpin500k when vpin=$vddhalf rise=1
  meas tran tpin1m when vpin=$vddhalf fall=1
  let level1m = 0
  let level500k = 0
  let levelend = 0
  let drift1m = -1
  let drift500k = -1
  let driftend = -1
  meas tran level1m avg vout from=44e-6 to=44.95e-6
  meas tran drift1m pp vout from=44e-6 to=44.95e-6
  meas tran level500k avg vout from=56e-6 to=56.95e-6
  meas tran drift500k pp vout from=56e-6 to=56.95e-6
  meas tran levelend avg vout from=62e-6 to=$tend
  meas tran driftend pp vout from=62e-6 to=$tend

  * No range-switch figure unless the servo had settled, both pin edges came, and each range was
  * still before the next switch.
  let switched = (tpin500k gt $tto500k) & (tpin500k lt $tto500k + 1e-6)
  let switched = switched & (tpin1m gt $tto1m) & (tpin1m lt $tto1m + 1e-6)
  let flat = (drift1m ge 0) & (drift1m lt 1e-3*abs(level1m))
  let flat = flat & (drift500k ge 0) & (drift500k lt 1e-3*abs(level500k))
  let flat = flat & (driftend ge 0) & (driftend lt 1e-3*abs(levelend))
  let flat = flat & (abs(level1m) gt 0.1) & (abs(level500k) gt 0.1) & (abs(levelend) gt 0.1)
  if switched & flat & (errendb lt 0.002)
    let out500k = abs(vout - level500k) gt 0.01*abs(level500k)
    let out1m = abs(vout - levelend) gt 0.01*abs(levelend)
    let last500k = vecmax(time*out500k*(time gt tpin500k)*(time lt tpin1m))
    let last1m = vecmax(time*out1m*(time gt tpin1m))
    let range_switch_to500k_us = 0
    let range_switch_to1m_us = 0
    if last500k > 0
      let range_switch_to500k_us = (last500k - tpin500k)*1e6
    end
    if last1m > 0
      let range_switch_to1m_us = (last1m - tpin1m)*1e6
    end
    let range_switch_us = range_switch_to500k_us
    if range_switch_to1m_us > range_switch_to500k_us
      let range_switch_us = range_switch_to1m_us
    end
    print level1m level500k levelend
    print range_switch_to500k_us range_switch_to1m_us range_switch_us
  else
    echo "range switch not judged: the servo, a pin edge or a range had not settled"
    print tpin500k tpin1m level1m level500k levelend drift1m drift500k driftend
  end
end
.endc
.end
