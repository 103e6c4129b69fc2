stress: largest npn13G2 vce against a stepped input tone, both bias states held

* maxstep 40 ps (29 points an rf period), reltol 1e-4 (project options)
.include cells/coil.sp
.include cells/lna_path.sp

* 860 MHz tone stepped by 2 dB every 80 ns from -36 dBm, power in dBm on node power
vpower power 0 pwl(0 -36
+ 80n -36 80.1n -34 160n -34 160.1n -32 240n -32 240.1n -30 320n -30 320.1n -28
+ 400n -28 400.1n -26 480n -26 480.1n -24 560n -24 560.1n -22 640n -22 640.1n -20
+ 720n -20 720.1n -18 800n -18 800.1n -16 880n -16 880.1n -14 960n -14 960.1n -12
+ 1040n -12 1040.1n -10 1120n -10 1120.1n -8 1200n -8 1200.1n -6 1280n -6 1280.1n -4
+ 1360n -4 1360.1n -2 1440n -2 1440.1n 0 1520n 0)
bsource src 0 v = sqrt(0.4 * pow(10, v(power) / 10)) * sin(2 * pi * 860e6 * time)

vsupply_low supply_low 0 {vdd}
rsupply_low supply_low vdd_low 1
ibias_low ibias_low 0 50u
vswitch_low switch_low 0 {vdd}
rswitch_low switch_low hib_low 1k
rsource_low src rfin_low 50
rload_low rfout_low 0 50
xlow rfin_low rfout_low vdd_low 0 ibias_low hib_low 0 vdd_low det_low ref_low pb_low 0 lna_path

vsupply_high supply_high 0 {vdd}
rsupply_high supply_high vdd_high 1
ibias_high ibias_high 0 50u
vswitch_high switch_high 0 0
rswitch_high switch_high hib_high 1k
rsource_high src rfin_high 50
rload_high rfout_high 0 50
xhigh rfin_high rfout_high vdd_high 0 ibias_high hib_high 0 vdd_high det_high ref_high pb_high 0 lna_path

cdet_low det_low 0 20f
cref_low ref_low 0 20f
cdet_high det_high 0 20f
cref_high ref_high 0 20f

.options method=gear
.control
save v(power)
save v(vdd_low) v(xlow.e) v(xlow.c) v(xlow.xcore.cascode) v(xlow.xcore.x)
save v(xlow.xdet.rail) v(xlow.xdet.emitter_det) v(xlow.xdet.emitter_ref) v(xlow.xdet.diode)
save v(vdd_high) v(xhigh.e) v(xhigh.c) v(xhigh.xcore.cascode) v(xhigh.xcore.x)
save v(xhigh.xdet.rail) v(xhigh.xdet.emitter_det) v(xhigh.xdet.emitter_ref) v(xhigh.xdet.diode)
tran 40p 1520n 0 40p

* largest vce of every npn13G2, units in parallel share their nodes
foreach state low high
  let vce_q1_{$state} = v(x{$state}.xcore.cascode) - v(x{$state}.e)
  let vce_q2_{$state} = v(x{$state}.c) - v(x{$state}.xcore.cascode)
  let vce_qref_{$state} = v(x{$state}.xcore.x)
  let vce_rail_{$state} = v(vdd_{$state}) - v(x{$state}.xdet.rail)
  let vce_det_{$state} = v(x{$state}.xdet.rail) - v(x{$state}.xdet.emitter_det)
  let vce_replica_{$state} = v(x{$state}.xdet.rail) - v(x{$state}.xdet.emitter_ref)
  let vce_diode_{$state} = v(x{$state}.xdet.diode)
end

* each step judged over its last 40 ns, once the bias has followed the tone
let step = 0
let largest_low_dbm = -99
let largest_high_dbm = -99
let holds_low = 1
let holds_high = 1
while step < 19
  let power_dbm = -36 + 2*step
  let start = step*80e-9 + 40e-9
  let stop = step*80e-9 + 79e-9
  let worst_low = 0
  let worst_high = 0
  foreach device q1 q2 qref rail det replica diode
    meas tran peak_low max vce_{$device}_low from=$&start to=$&stop
    meas tran peak_high max vce_{$device}_high from=$&start to=$&stop
    if peak_low > worst_low
      let worst_low = peak_low
    end
    if peak_high > worst_high
      let worst_high = peak_high
    end
  end
  echo "vce_low_step$&step = $&worst_low"
  echo "vce_high_step$&step = $&worst_high"
  if worst_low > 1.25
    let holds_low = 0
  end
  if holds_low > 0
    let largest_low_dbm = power_dbm
  end
  if worst_high > 1.25
    let holds_high = 0
  end
  if holds_high > 0
    let largest_high_dbm = power_dbm
  end
  let step = step + 1
end
echo "largest_tone_low_dbm = $&largest_low_dbm"
echo "largest_tone_high_dbm = $&largest_high_dbm"
.endc
.end
