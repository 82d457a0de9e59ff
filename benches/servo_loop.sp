* servo_loop: loop gains of the tuning servo, the gate-voltage buffer, the servo's own amplifiers and the gate bootstrap cells' common-mode loops
.include $ROOT/cells/msense_runit.spice
.include $ROOT/cells/msense_bias.spice
.include $ROOT/cells/msense_trimdac.spice
.include $ROOT/cells/msense_servo.spice
.include $ROOT/cells/msense_vcbuf.spice
.include $ROOT/cells/msense_gateboot.spice

* supplies and sources
vdd vdd 0 {vdd}
vss vss 0 0
vrail rail 0 {vrail}
* vcm is the midpoint of inp and inn, so they keep the channel's milliohm source
rrail rail inp 1m
rsense inp inn 10m
iref vdd irefpin 10u
rirefsource irefpin 0 100Meg
vref vrefsource 0 0.3
rref vrefsource vref 10k

* code 8
xbias irefpin ibias1 ibias2 ibias3 ibias4 ibias5 ibias6 ibias7 ibias8 vdd vss msense_bias
xtrim ibias6 vdd vss vss vss iservo vdd vss msense_trimdac

* The cores are the cells' own netlists with each feedback path brought out, so every loop is
* broken in place with all of its loads.
xservo inp inn vref iservo vc vgservo vcm ladder ladderfb rephigh rephighfb ibias4 vdd vss
+ msense_servo_core
xbuffer inp inn vgbuffer vc vcfb ibias5 vdd vss msense_vcbuf_core

* loop breaks, return side first
vbreakservo vgservo vgbuffer dc 0 ac 0
ibreakservo vss vgbuffer dc 0 ac 0
vbreakbuffer vc vcfb dc 0 ac 0
ibreakbuffer vss vcfb dc 0 ac 0
vbreakladder ladder ladderfb dc 0 ac 0
ibreakladder vss ladderfb dc 0 ac 0
vbreakreplica rephigh rephighfb dc 0 ac 0
ibreakreplica vss rephighfb dc 0 ac 0

* Holds vg still at AC while the inner loops are measured, so the servo does not take part in
* them. It is switched in only for those runs and never touches the operating point.
choldvg vgbuffer vcm 1e-18

* integrator amplifiers' bias diodes
xampbias1 ibias1 ibias1 vdd vdd sg13_hv_pmos w=10u l=2u ng=2
xampbias2 ibias2 ibias2 vdd vdd sg13_hv_pmos w=10u l=2u ng=2
xampbias3 ibias3 ibias3 vdd vdd sg13_hv_pmos w=10u l=2u ng=2

* gate lines, the four bootstrap cells and their 32 units
* The units' ends and the cells' inputs sit on the integrators' low-impedance nodes, which a quiet
* source at the input common mode stands for, so the channel charge loads the lines and not vcm.
* Each line carries the units and Cgc/2 capacitors that it carries in the channel.
xbootin unitends unitends vc vcip vcin cmsbootin cmsbootinfb ibias7 vdd vss msense_gateboot_inner
xboot1 unitends unitends vc vc1p vc1n cmsboot1 cmsboot1fb ibias7 vdd vss msense_gateboot_inner
xboot2 unitends unitends vc vc2p vc2n cmsboot2 cmsboot2fb ibias8 vdd vss msense_gateboot_inner
xboot3 unitends unitends vc vc3p vc3n cmsboot3 cmsboot3fb ibias8 vdd vss msense_gateboot_inner
* loop breaks at the cells' sense nodes
vbreakbootin cmsbootin cmsbootinfb dc 0 ac 0
ibreakbootin vss cmsbootinfb dc 0 ac 0
vbreakboot1 cmsboot1 cmsboot1fb dc 0 ac 0
ibreakboot1 vss cmsboot1fb dc 0 ac 0
vbreakboot2 cmsboot2 cmsboot2fb dc 0 ac 0
ibreakboot2 vss cmsboot2fb dc 0 ac 0
vbreakboot3 cmsboot3 cmsboot3fb dc 0 ac 0
ibreakboot3 vss cmsboot3fb dc 0 ac 0
xunit0 unitends unitends vcip vcm msense_runit
xunit1 unitends unitends vcip vcm msense_runit
xunit2 unitends unitends vcip vcm msense_runit
xunit3 unitends unitends vcip vcm msense_runit
xunit4 unitends unitends vcip vcm msense_runit
xunit5 unitends unitends vcip vcm msense_runit
xunit6 unitends unitends vcip vcm msense_runit
xunit7 unitends unitends vcip vcm msense_runit
xunit8 unitends unitends vcin vcm msense_runit
xunit9 unitends unitends vcin vcm msense_runit
xunit10 unitends unitends vcin vcm msense_runit
xunit11 unitends unitends vcin vcm msense_runit
xunit12 unitends unitends vcin vcm msense_runit
xunit13 unitends unitends vcin vcm msense_runit
xunit14 unitends unitends vcin vcm msense_runit
xunit15 unitends unitends vcin vcm msense_runit
xunit16 unitends unitends vc1p vcm msense_runit
xunit17 unitends unitends vc1p vcm msense_runit
xunit18 unitends unitends vc1n vcm msense_runit
xunit19 unitends unitends vc1n vcm msense_runit
xunit20 unitends unitends vc2p vcm msense_runit
xunit21 unitends unitends vc2p vcm msense_runit
xunit22 unitends unitends vc2p vcm msense_runit
xunit23 unitends unitends vc2p vcm msense_runit
xunit24 unitends unitends vc2n vcm msense_runit
xunit25 unitends unitends vc2n vcm msense_runit
xunit26 unitends unitends vc2n vcm msense_runit
xunit27 unitends unitends vc2n vcm msense_runit
xunit28 unitends unitends vc3p vcm msense_runit
xunit29 unitends unitends vc3p vcm msense_runit
xunit30 unitends unitends vc3n vcm msense_runit
xunit31 unitends unitends vc3n vcm msense_runit
xcgcvcip0 vcip unitends cap_cmim w=22.06u l=22.06u
xcgcvcin0 vcin unitends cap_cmim w=22.06u l=22.06u
xcgcvc1p0 vc1p unitends cap_cmim w=7.8u l=7.8u
xcgcvc1p1 vc1p unitends cap_cmim w=7.8u l=7.8u
xcgcvc1n0 vc1n unitends cap_cmim w=7.8u l=7.8u
xcgcvc1n1 vc1n unitends cap_cmim w=7.8u l=7.8u
xcgcvc2p0 vc2p unitends cap_cmim w=11.03u l=11.03u
xcgcvc2p1 vc2p unitends cap_cmim w=11.03u l=11.03u
xcgcvc2n0 vc2n unitends cap_cmim w=11.03u l=11.03u
xcgcvc2n1 vc2n unitends cap_cmim w=11.03u l=11.03u
xcgcvc3p0 vc3p unitends cap_cmim w=7.8u l=7.8u
xcgcvc3p1 vc3p unitends cap_cmim w=7.8u l=7.8u
xcgcvc3n0 vc3n unitends cap_cmim w=7.8u l=7.8u
xcgcvc3n1 vc3n unitends cap_cmim w=7.8u l=7.8u
vunitends unitends 0 {vrail}
xgatewire vc vss cap_cmim w=18.3u l=18.3u

* vcm line, the integrators' isolation boxes, CMFB reference gates and 0.3 pF of wire
xwell1 vcm vdd vss isolbox w=60u l=40u
xwell2 vcm vdd vss isolbox w=25u l=20u
xwell3 vcm vdd vss isolbox w=25u l=20u
xcmfb0 vss vcm vss vss sg13_hv_nmos w=10u l=1u
xcmfb1 vss vcm vss vss sg13_hv_nmos w=10u l=1u
xcmfb2 vss vcm vss vss sg13_hv_nmos w=10u l=1u
xcmfb3 vss vcm vss vss sg13_hv_nmos w=10u l=1u
xcmfb4 vss vcm vss vss sg13_hv_nmos w=10u l=1u
xcmfb5 vss vcm vss vss sg13_hv_nmos w=10u l=1u
xvcmwire vcm vss cap_cmim w=14.1u l=14.1u

.control
set num_threads=1
op
let vc_op = v(vc)
print vc_op

* Middlebrook double injection at each break, T = (Tv Ti - 1)/(Tv + Ti + 2)
* PM is taken where |T| crosses 1, and only if it crosses exactly once.
* servo loop
alter @vbreakservo[acmag] = 1
ac dec 40 10 1e9
let tv = -v(vgservo)/v(vgbuffer)
set vplot = $curplot
alter @vbreakservo[acmag] = 0
alter @ibreakservo[acmag] = 1
ac dec 40 10 1e9
alter @ibreakservo[acmag] = 0
let ti = -i(vbreakservo)/(i(vbreakservo) + 1)
let t = ({$vplot}.tv*ti - 1)/({$vplot}.tv + ti + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)
let above = tdb gt 0
let points = length(above)
let crossings = mean(abs(above[1,points-1] - above[0,points-2]))*(points-1)
if crossings = 1
  meas ac f_servo when tdb=0
  meas ac ph_servo find tph at=f_servo
  let pm_servo = 180 + ph_servo
  let fc_servo_mhz = f_servo/1e6
  print pm_servo fc_servo_mhz
  set pm_servo = $&pm_servo
else
  echo "error: servo loop gain crosses 1 $&crossings times, no phase margin"
  set pm_servo = -999
end

* buffer loop, servo held
alter choldvg = 1
alter @vbreakbuffer[acmag] = 1
ac dec 40 10 1e9
let tv = -v(vc)/v(vcfb)
set vplot = $curplot
alter @vbreakbuffer[acmag] = 0
alter @ibreakbuffer[acmag] = 1
ac dec 40 10 1e9
alter @ibreakbuffer[acmag] = 0
let ti = -i(vbreakbuffer)/(i(vbreakbuffer) + 1)
let t = ({$vplot}.tv*ti - 1)/({$vplot}.tv + ti + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)
let above = tdb gt 0
let points = length(above)
let crossings = mean(abs(above[1,points-1] - above[0,points-2]))*(points-1)
if crossings = 1
  meas ac f_buffer when tdb=0
  meas ac ph_buffer find tph at=f_buffer
  let pm_buffer = 180 + ph_buffer
  let fc_buffer_mhz = f_buffer/1e6
  print pm_buffer fc_buffer_mhz
  set pm_buffer = $&pm_buffer
else
  echo "error: buffer loop gain crosses 1 $&crossings times, no phase margin"
  set pm_buffer = -999
end

* ladder loop, servo held
alter choldvg = 1
alter @vbreakladder[acmag] = 1
ac dec 40 10 1e9
let tv = -v(ladder)/v(ladderfb)
set vplot = $curplot
alter @vbreakladder[acmag] = 0
alter @ibreakladder[acmag] = 1
ac dec 40 10 1e9
alter @ibreakladder[acmag] = 0
let ti = -i(vbreakladder)/(i(vbreakladder) + 1)
let t = ({$vplot}.tv*ti - 1)/({$vplot}.tv + ti + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)
let above = tdb gt 0
let points = length(above)
let crossings = mean(abs(above[1,points-1] - above[0,points-2]))*(points-1)
if crossings = 1
  meas ac f_ladder when tdb=0
  meas ac ph_ladder find tph at=f_ladder
  let pm_ladder = 180 + ph_ladder
  let fc_ladder_mhz = f_ladder/1e6
  print pm_ladder fc_ladder_mhz
  set pm_ladder = $&pm_ladder
else
  echo "error: ladder loop gain crosses 1 $&crossings times, no phase margin"
  set pm_ladder = -999
end

* replica loop, servo held
alter choldvg = 1
alter @vbreakreplica[acmag] = 1
ac dec 40 10 1e9
let tv = -v(rephigh)/v(rephighfb)
set vplot = $curplot
alter @vbreakreplica[acmag] = 0
alter @ibreakreplica[acmag] = 1
ac dec 40 10 1e9
alter @ibreakreplica[acmag] = 0
let ti = -i(vbreakreplica)/(i(vbreakreplica) + 1)
let t = ({$vplot}.tv*ti - 1)/({$vplot}.tv + ti + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)
let above = tdb gt 0
let points = length(above)
let crossings = mean(abs(above[1,points-1] - above[0,points-2]))*(points-1)
if crossings = 1
  meas ac f_replica when tdb=0
  meas ac ph_replica find tph at=f_replica
  let pm_replica = 180 + ph_replica
  let fc_replica_mhz = f_replica/1e6
  print pm_replica fc_replica_mhz
  set pm_replica = $&pm_replica
else
  echo "error: replica loop gain crosses 1 $&crossings times, no phase margin"
  set pm_replica = -999
end

* gate bootstrap common-mode loops, servo held, one cell at a time
* Each loop is broken where its sense resistors meet the loop amplifier's gate. A loop whose gain
* stays below 0 dB at every frequency has no crossover and prints -999, because a dead loop must not
* pass as a stable one. boot_cm_gain_db is the lowest of the four loops' peak gains, because a
* margin near a gain of 1 says little about how much the loop corrects.
alter choldvg = 1
alter @vbreakbootin[acmag] = 1
ac dec 40 10 1e9
let tv = -v(cmsbootin)/v(cmsbootinfb)
set vplot = $curplot
alter @vbreakbootin[acmag] = 0
alter @ibreakbootin[acmag] = 1
ac dec 40 10 1e9
alter @ibreakbootin[acmag] = 0
let ti = -i(vbreakbootin)/(i(vbreakbootin) + 1)
let t = ({$vplot}.tv*ti - 1)/({$vplot}.tv + ti + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)
let above = tdb gt 0
let points = length(above)
let crossings = mean(abs(above[1,points-1] - above[0,points-2]))*(points-1)
let peak_bootin_db = vecmax(tdb)
set peak_bootin = $&peak_bootin_db
if crossings = 1
  meas ac f_bootin when tdb=0
  meas ac ph_bootin find tph at=f_bootin
  let pm_bootin = 180 + ph_bootin
  let fc_bootin_mhz = f_bootin/1e6
  print pm_bootin fc_bootin_mhz peak_bootin_db
  set pm_bootin = $&pm_bootin
else
  if crossings = 0
    if peak_bootin_db lt 0
      echo "error: bootin common-mode loop gain stays below 0 dB (peak $&peak_bootin_db dB), no crossover"
      set pm_bootin = -999
    else
      echo "error: bootin common-mode loop gain stays above 0 dB up to 1 GHz, no phase margin"
      set pm_bootin = -999
    end
  else
    echo "error: bootin common-mode loop gain crosses 1 $&crossings times, no phase margin"
    set pm_bootin = -999
  end
end

alter @vbreakboot1[acmag] = 1
ac dec 40 10 1e9
let tv = -v(cmsboot1)/v(cmsboot1fb)
set vplot = $curplot
alter @vbreakboot1[acmag] = 0
alter @ibreakboot1[acmag] = 1
ac dec 40 10 1e9
alter @ibreakboot1[acmag] = 0
let ti = -i(vbreakboot1)/(i(vbreakboot1) + 1)
let t = ({$vplot}.tv*ti - 1)/({$vplot}.tv + ti + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)
let above = tdb gt 0
let points = length(above)
let crossings = mean(abs(above[1,points-1] - above[0,points-2]))*(points-1)
let peak_boot1_db = vecmax(tdb)
set peak_boot1 = $&peak_boot1_db
if crossings = 1
  meas ac f_boot1 when tdb=0
  meas ac ph_boot1 find tph at=f_boot1
  let pm_boot1 = 180 + ph_boot1
  let fc_boot1_mhz = f_boot1/1e6
  print pm_boot1 fc_boot1_mhz peak_boot1_db
  set pm_boot1 = $&pm_boot1
else
  if crossings = 0
    if peak_boot1_db lt 0
      echo "error: boot1 common-mode loop gain stays below 0 dB (peak $&peak_boot1_db dB), no crossover"
      set pm_boot1 = -999
    else
      echo "error: boot1 common-mode loop gain stays above 0 dB up to 1 GHz, no phase margin"
      set pm_boot1 = -999
    end
  else
    echo "error: boot1 common-mode loop gain crosses 1 $&crossings times, no phase margin"
    set pm_boot1 = -999
  end
end

alter @vbreakboot2[acmag] = 1
ac dec 40 10 1e9
let tv = -v(cmsboot2)/v(cmsboot2fb)
set vplot = $curplot
alter @vbreakboot2[acmag] = 0
alter @ibreakboot2[acmag] = 1
ac dec 40 10 1e9
alter @ibreakboot2[acmag] = 0
let ti = -i(vbreakboot2)/(i(vbreakboot2) + 1)
let t = ({$vplot}.tv*ti - 1)/({$vplot}.tv + ti + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)
let above = tdb gt 0
let points = length(above)
let crossings = mean(abs(above[1,points-1] - above[0,points-2]))*(points-1)
let peak_boot2_db = vecmax(tdb)
set peak_boot2 = $&peak_boot2_db
if crossings = 1
  meas ac f_boot2 when tdb=0
  meas ac ph_boot2 find tph at=f_boot2
  let pm_boot2 = 180 + ph_boot2
  let fc_boot2_mhz = f_boot2/1e6
  print pm_boot2 fc_boot2_mhz peak_boot2_db
  set pm_boot2 = $&pm_boot2
else
  if crossings = 0
    if peak_boot2_db lt 0
      echo "error: boot2 common-mode loop gain stays below 0 dB (peak $&peak_boot2_db dB), no crossover"
      set pm_boot2 = -999
    else
      echo "error: boot2 common-mode loop gain stays above 0 dB up to 1 GHz, no phase margin"
      set pm_boot2 = -999
    end
  else
    echo "error: boot2 common-mode loop gain crosses 1 $&crossings times, no phase margin"
    set pm_boot2 = -999
  end
end

alter @vbreakboot3[acmag] = 1
ac dec 40 10 1e9
let tv = -v(cmsboot3)/v(cmsboot3fb)
set vplot = $curplot
alter @vbreakboot3[acmag] = 0
alter @ibreakboot3[acmag] = 1
ac dec 40 10 1e9
alter @ibreakboot3[acmag] = 0
let ti = -i(vbreakboot3)/(i(vbreakboot3) + 1)
let t = ({$vplot}.tv*ti - 1)/({$vplot}.tv + ti + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)
let above = tdb gt 0
let points = length(above)
let crossings = mean(abs(above[1,points-1] - above[0,points-2]))*(points-1)
let peak_boot3_db = vecmax(tdb)
set peak_boot3 = $&peak_boot3_db
if crossings = 1
  meas ac f_boot3 when tdb=0
  meas ac ph_boot3 find tph at=f_boot3
  let pm_boot3 = 180 + ph_boot3
  let fc_boot3_mhz = f_boot3/1e6
  print pm_boot3 fc_boot3_mhz peak_boot3_db
  set pm_boot3 = $&pm_boot3
else
  if crossings = 0
    if peak_boot3_db lt 0
      echo "error: boot3 common-mode loop gain stays below 0 dB (peak $&peak_boot3_db dB), no crossover"
      set pm_boot3 = -999
    else
      echo "error: boot3 common-mode loop gain stays above 0 dB up to 1 GHz, no phase margin"
      set pm_boot3 = -999
    end
  else
    echo "error: boot3 common-mode loop gain crosses 1 $&crossings times, no phase margin"
    set pm_boot3 = -999
  end
end

alter choldvg = 1e-18

* figures
compose localmargins values $pm_ladder $pm_replica
let pm_local = vecmin(localmargins)
echo "pm_servo_deg = $pm_servo"
echo "pm_buffer_deg = $pm_buffer"
echo "pm_ladder_deg = $pm_ladder"
echo "pm_replica_deg = $pm_replica"
echo "pm_local_deg = $&pm_local"
compose bootmargins values $pm_bootin $pm_boot1 $pm_boot2 $pm_boot3
let pm_boot_cm = vecmin(bootmargins)
compose bootpeaks values $peak_bootin $peak_boot1 $peak_boot2 $peak_boot3
let boot_cm_peak = vecmin(bootpeaks)
echo "pm_boot_cm_deg = $&pm_boot_cm"
echo "boot_cm_gain_db = $&boot_cm_peak"
.endc
.end
