msense model blocks: trim DAC, each integrator's time constant and amplifier lag, unit linearity
.include $ROOT/cells/msense_servo.spice
.include $ROOT/cells/msense_integrator1.spice
.include $ROOT/cells/msense_integrator2.spice
.include $ROOT/cells/msense_integrator3.spice
.include $ROOT/benches/sources.sp
.param code=8
.param pairu=0.1

vvdd vdd 0 dc {vdd}
vrail rail 0 dc {vrail}
iload inn 0 dc 0

* tuning, as in msense_channel, with an ammeter on the servo current
xbias iref ibias1 ibias2 ibias3 ibias4 ibias5 ibias6 ibias7 ibias8 vdd 0 msense_bias
xtrim ibias6 trim3 trim2 trim1 trim0 iservodac vdd 0 msense_trimdac
vservo iservo iservodac dc 0
xservo inp inn vref iservo vc vg vcm ibias4 vdd 0 msense_servo
xvcbuf inp inn vg vc ibias5 vdd 0 msense_vcbuf
xwvc vc 0 cparasitic c=300f
xwvcm vcm 0 cparasitic c=300f

* Each integrator is driven differentially about vcm at its signal input, with every gate line on
* vc. Its other signal inputs sit on vcm, except integrator2's V3 input, which takes integrator2's
* own output so that the block has a DC path (tau2 dv2/dt = v1 - v2).
vd1p d1p vcm dc 0 ac 0.5
vd1n d1n vcm dc 0 ac 0.5 180
xint1 d1p d1n vcm vcm vcm vcm o1p o1n vc vc vc vc vc vc vcm ibias1 sel_500k vdd 0 msense_integrator1
xiso1 vcm vdd 0 isolbox l=60u w=40u
xwop1 o1p 0 cparasitic c=150f
xwon1 o1n 0 cparasitic c=150f

vd2p d2p vcm dc 0 ac 0.5
vd2n d2n vcm dc 0 ac 0.5 180
xint2 d2p d2n o2p o2n o2p o2n vc vc vc vc vc vcm ibias2 sel_500k vdd 0 msense_integrator2

vd3p d3p vcm dc 0 ac 0.5
vd3n d3n vcm dc 0 ac 0.5 180
xint3 d3p d3n vcm vcm o3p o3n vc vc vc vc vc vcm ibias3 sel_500k vdd 0 msense_integrator3

* next stages: V1 into integrator2 (one unit) and integrator3's C2, IL/2 into integrators 1 and 3
* (four units), V3 into integrator2 and integrator1's C2, and the 2 pF output load
xload1p o1p vcm vc vcm msense_runit
xload1n o1n vcm vc vcm msense_runit
xload1cp o1p vcm cap_cmim w=24.415u l=24.415u
xload1cn o1n vcm cap_cmim w=24.415u l=24.415u
xload2p1 o2p vcm vc vcm msense_runit
xload2p2 o2p vcm vc vcm msense_runit
xload2p3 o2p vcm vc vcm msense_runit
xload2p4 o2p vcm vc vcm msense_runit
xload2n1 o2n vcm vc vcm msense_runit
xload2n2 o2n vcm vc vcm msense_runit
xload2n3 o2n vcm vc vcm msense_runit
xload2n4 o2n vcm vc vcm msense_runit
xload3p o3p vcm vc vcm msense_runit
xload3n o3n vcm vc vcm msense_runit
xload3cp o3p vcm cap_cmim w=24.415u l=24.415u
xload3cn o3n vcm cap_cmim w=24.415u l=24.415u
cload3p o3p 0 2p
cload3n o3n 0 2p

* bootstrapped pair of units on a gate-line cell, ends at vcm +- pairu/2, ammeters to vcm; a second
* cell shares each bias sink, as in the channel
vpairp pairp vcm dc {pairu/2}
vpairn pairn vcm dc {-pairu/2}
xpairboot pairp pairn vc pairgp pairgn ibias7 vdd 0 msense_gateboot
xpairidle1 vcm vcm vc idle1p idle1n ibias7 vdd 0 msense_gateboot
xpairidle2 vcm vcm vc idle2p idle2n ibias8 vdd 0 msense_gateboot
xpairidle3 vcm vcm vc idle3p idle3n ibias8 vdd 0 msense_gateboot
xpaira pairp pairap pairgp vcm msense_runit
xpairb pairn pairbn pairgn vcm msense_runit
vpaira pairap vcm dc 0
vpairb pairbn vcm dc 0

* two probe units with 10 mV across, the second with its gate 10 mV above vc
vprobe probe vcm dc 0.01
xprobe1 probe probe1 vc vcm msense_runit
vprobe1 probe1 vcm dc 0
vprobegate probegate vc dc 0.01
xprobe2 probe probe2 probegate vcm msense_runit
vprobe2 probe2 vcm dc 0

.control
set num_threads=1
* Figures are echoed at the end, because the simulator's warnings from later analyses can
* split a line printed earlier. Echo keeps six digits, enough for every fit below.

* trim DAC, servo current at codes 0, 1, 2, 4 and 8
foreach dac 0 1 2 4 8
  alterparam code=$dac
  reset
  op
  let value = i(vservo)
  set iservo_$dac = "$&value"
end

* at code 8: supply current, unit linearity and the units' gate sensitivity
alterparam code=8
reset
op
let value = -i(vvdd)
set idd = "$&value"
let value = i(vprobe1)
set probe1 = "$&value"
let value = i(vprobe2)
set probe2 = "$&value"
let value = i(vpaira) - i(vpairb)
set pair_low = "$&value"
alterparam pairu=0.5
reset
op
let value = i(vpaira) - i(vpairb)
set pair_high = "$&value"

* integrators at the nominal edge of each range
alterparam pairu=0.1
reset
ac lin 1 1Meg 1Meg
let h1 = v(o1p,o1n)/v(d1p,d1n)
let h2 = v(o2p,o2n)/v(d2p,d2n)
let h3 = v(o3p,o3n)/v(d3p,d3n)
let value = real(h1)
set h1_re_1m = "$&value"
let value = imag(h1)
set h1_im_1m = "$&value"
let value = real(h2)
set h2_re_1m = "$&value"
let value = imag(h2)
set h2_im_1m = "$&value"
let value = real(h3)
set h3_re_1m = "$&value"
let value = imag(h3)
set h3_im_1m = "$&value"

alterparam sel=1
reset
ac lin 1 500k 500k
let h1 = v(o1p,o1n)/v(d1p,d1n)
let h2 = v(o2p,o2n)/v(d2p,d2n)
let h3 = v(o3p,o3n)/v(d3p,d3n)
let value = real(h1)
set h1_re_500k = "$&value"
let value = imag(h1)
set h1_im_500k = "$&value"
let value = real(h2)
set h2_re_500k = "$&value"
let value = imag(h2)
set h2_im_500k = "$&value"
let value = real(h3)
set h3_re_500k = "$&value"
let value = imag(h3)
set h3_im_500k = "$&value"

echo "iservo_0 = $iservo_0"
echo "iservo_1 = $iservo_1"
echo "iservo_2 = $iservo_2"
echo "iservo_4 = $iservo_4"
echo "iservo_8 = $iservo_8"
echo "idd = $idd"
echo "probe1 = $probe1"
echo "probe2 = $probe2"
echo "pair_low = $pair_low"
echo "pair_high = $pair_high"
echo "h1_re_1m = $h1_re_1m"
echo "h1_im_1m = $h1_im_1m"
echo "h2_re_1m = $h2_re_1m"
echo "h2_im_1m = $h2_im_1m"
echo "h3_re_1m = $h3_re_1m"
echo "h3_im_1m = $h3_im_1m"
echo "h1_re_500k = $h1_re_500k"
echo "h1_im_500k = $h1_im_500k"
echo "h2_re_500k = $h2_re_500k"
echo "h2_im_500k = $h2_im_500k"
echo "h3_re_500k = $h3_re_500k"
echo "h3_im_500k = $h3_im_500k"
.endc
.end
