msense amp_loop: loop gain of each integrator amplifier in place, differential and common mode, both ranges
.include $ROOT/cells/msense_amp.spice
.include $ROOT/cells/msense_servo.spice
.include $ROOT/cells/msense_integrator1.spice
.include $ROOT/cells/msense_integrator2.spice
.include $ROOT/cells/msense_integrator3.spice
.include $ROOT/benches/sources.sp

vvdd vdd 0 dc {vdd}
vrail rail 0 dc {vrail}
iload inn 0 dc 0

* The channel is wired here as in msense_channel, with every amplifier's inputs (in1p ...) and
* common-mode sense inputs (sense1p ...) brought out through a loop break, so each loop is
* measured with every real load and the rest of the ladder around it.
xbias iref ibias1 ibias2 ibias3 ibias4 ibias5 ibias6 ibias7 ibias8 vdd 0 msense_bias
xtrim ibias6 trim3 trim2 trim1 trim0 iservo vdd 0 msense_trimdac
xservo inp inn vref iservo vc vg vcm ibias4 vdd 0 msense_servo
xvcbuf inp inn vg vc ibias5 vdd 0 msense_vcbuf
xboot1 v1p v1n vc vc1p vc1n ibias7 vdd 0 msense_gateboot
xbootin inp inn vc vcip vcin ibias7 vdd 0 msense_gateboot
xboot3 outp outn vc vc3p vc3n ibias8 vdd 0 msense_gateboot
xboot2 v2p v2n vc vc2p vc2n ibias8 vdd 0 msense_gateboot

xnetwork1 inp inn v2p v2n outp outn v1p v1n vc vcip vcin vc1p vc1n vc2p vc2n vcm sel_500k vdd 0 x1p x1n msense_integrator1_network
xamp1 in1p in1n v1p v1n sense1p sense1n vcm ibias1 sel_500k vdd 0 msense_amp_core
xnetwork2 v1p v1n outp outn v2p v2n vc vc1p vc1n vc3p vc3n vcm sel_500k vdd 0 x2p x2n msense_integrator2_network
xamp2 in2p in2n v2p v2n sense2p sense2n vcm ibias2 sel_500k vdd 0 msense_amp_core
xnetwork3 v2p v2n v1p v1n outp outn vc vc2p vc2n vc3p vc3n vcm sel_500k vdd 0 x3p x3n msense_integrator3_network
xamp3 in3p in3n outp outn sense3p sense3n vcm ibias3 sel_500k vdd 0 msense_amp_core

xwvc vc 0 cparasitic c=300f
xwvcm vcm 0 cparasitic c=300f
coutp outp 0 2p
coutn outn 0 2p

* differential breaks at the amplifier inputs, the n side injected in antiphase
vd1p x1p in1p dc 0 ac 0
vd1n x1n in1n dc 0 ac 0 180
id1p 0 in1p dc 0 ac 0
id1n 0 in1n dc 0 ac 0 180
vd2p x2p in2p dc 0 ac 0
vd2n x2n in2n dc 0 ac 0 180
id2p 0 in2p dc 0 ac 0
id2n 0 in2n dc 0 ac 0 180
vd3p x3p in3p dc 0 ac 0
vd3n x3n in3n dc 0 ac 0 180
id3p 0 in3p dc 0 ac 0
id3n 0 in3n dc 0 ac 0 180

* common-mode breaks at the CMFB sense inputs, both sides in phase
vc1p v1p sense1p dc 0 ac 0
vc1n v1n sense1n dc 0 ac 0
ic1p 0 sense1p dc 0 ac 0
ic1n 0 sense1n dc 0 ac 0
vc2p v2p sense2p dc 0 ac 0
vc2n v2n sense2n dc 0 ac 0
ic2p 0 sense2p dc 0 ac 0
ic2n 0 sense2n dc 0 ac 0
vc3p outp sense3p dc 0 ac 0
vc3n outn sense3n dc 0 ac 0
ic3p 0 sense3p dc 0 ac 0
ic3n 0 sense3n dc 0 ac 0

.control
set num_threads=1
set worstdiff = 999
set worstcm = 999

* Middlebrook double injection, T = (Tv Ti - 1)/(Tv + Ti + 2), on the difference (differential loop)
* or the sum (common-mode loop) of the two sides of a break. The return side sits one injected
* volt a side above the amplifier side, so Tv = -(v + 2)/v. The margin counts only where |T|
* crosses 1 exactly once.
foreach range 0 1
  alterparam sel=$range
  reset
  foreach k 1 2 3
    foreach mode 0 1

      * voltage injection
      if $mode = 0
        alter @vd{$k}p[acmag] = 1
        alter @vd{$k}n[acmag] = 1
      else
        alter @vc{$k}p[acmag] = 1
        alter @vc{$k}n[acmag] = 1
      end
      ac dec 40 10 1e9
      if $mode = 0
        let vload = v(in{$k}p) - v(in{$k}n)
      else
        let vload = v(sense{$k}p) + v(sense{$k}n)
      end
      let tv = -(vload + 2)/vload
      set vplot = $curplot
      alter @vd{$k}p[acmag] = 0
      alter @vd{$k}n[acmag] = 0
      alter @vc{$k}p[acmag] = 0
      alter @vc{$k}n[acmag] = 0

      * current injection
      if $mode = 0
        alter @id{$k}p[acmag] = 1
        alter @id{$k}n[acmag] = 1
      else
        alter @ic{$k}p[acmag] = 1
        alter @ic{$k}n[acmag] = 1
      end
      ac dec 40 10 1e9
      if $mode = 0
        let ireturn = (i(vd{$k}p) - i(vd{$k}n))/2
      else
        let ireturn = (i(vc{$k}p) + i(vc{$k}n))/2
      end
      let ti = -ireturn/(ireturn + 1)
      alter @id{$k}p[acmag] = 0
      alter @id{$k}n[acmag] = 0
      alter @ic{$k}p[acmag] = 0
      alter @ic{$k}n[acmag] = 0

      * margin
      let t = ({$vplot}.tv*ti - 1)/({$vplot}.tv + ti + 2)
      let tdb = db(t)
      let tph = 180/pi*cph(t)
      let above = tdb gt 0
      let points = length(above)
      let crossings = mean(abs(above[1,points-1] - above[0,points-2]))*(points-1)
      if crossings = 1
        meas ac fcross when tdb=0
        meas ac phcross find tph at=fcross
        let pm = 180 + phcross
        let fc_mhz = fcross/1e6
      else
        echo "error: amplifier $k loop gain (mode $mode, sel $range) crosses 1 $&crossings times"
        let pm = -999
        let fc_mhz = 0
      end
      echo "amplifier $k mode $mode sel $range: pm $&pm deg at $&fc_mhz MHz"
      if $mode = 0
        if pm < $worstdiff
          set worstdiff = "$&pm"
        end
      else
        if pm < $worstcm
          set worstcm = "$&pm"
        end
      end
    end
  end
end

* figures, worst amplifier and range
echo "pm_diff_deg = $worstdiff"
echo "pm_cm_deg = $worstcm"
.endc
.end
