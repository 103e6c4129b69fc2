window: no-tone margin, switch-up and switch-down power of the detector and comparator in the path

* maxstep 20 ns on the offset sweep and 40 ps on the tone steps, reltol 1e-4 (project options)
.include cells/coil.sp
.include cells/lna_path.sp

.param sweep=1 tone=0 low_bias=1 first=-36

vsupply supply 0 {vdd}
rsupply supply vdd 1
ibias ibias 0 50u

* bias state held, switch control as the comparator's inverter would drive it
vcontrol control 0 {low_bias*vdd}
rcontrol control hib 1k

* 860 MHz tone stepped in 4 dB steps of 55 ns from first, power in dBm on node power
* Against steps of 70 ns the shorter steps read switch-up about 0.1 dB later, toward its upper limit, and the
* hysteresis up to 0.03 dB smaller.
vpower power 0 pwl(0 {first} 55n {first} 55.1n {first+4} 110n {first+4} 110.1n {first+8} 165n {first+8}
+ 165.1n {first+12} 220n {first+12})
bsource src 0 v = {tone} * sqrt(0.4 * pow(10, v(power) / 10)) * sin(2 * pi * 860e6 * time)
rsource src rfin 50
rload rfout 0 50
xpath rfin rfout vdd 0 ibias hib 0 vdd det ref pb 0 lna_path

* differential shift between the detector and the comparator, swept with no tone
vshift_p inp det pwl(0 {-1m*sweep} 1u {-1m*sweep} 25u {14m*sweep} 49u {-1m*sweep})
vshift_n inn ref pwl(0 {1m*sweep} 1u {1m*sweep} 25u {-14m*sweep} 49u {1m*sweep})
xcomparator inp inn hi hi_bar vdd 0 pb lna_cmp

* hi_bar load as in the cmp bench: core switch, collector shunt switch and their wires
xswitch vdd hi_bar vdd vdd sg13_hv_pmos w=400u l=0.45u ng=80 as=120p ad=120p ps=800.6u pd=800.6u
xshunt vdd hi_bar vdd vdd sg13_hv_pmos w=200u l=0.45u ng=40 as=60p ad=60p ps=400.6u pd=400.6u
xwire_switch hi_bar 0 cparasitic c=20f
xwire_shunt hi_bar 0 cparasitic c=20f
xload_hi hi 0 cparasitic c=50f

* trtol 1, because at the default a comparator flip on the slow sweep stalled the core's npn13G2 model (timestep too small) in some samples
.options method=gear trtol=1
.control
save v(det) v(ref) v(inp) v(inn) v(hi) v(vdd)

* shift swept up and down with no tone
tran 20n 49u 0 20n
let shift = v(inp) - v(inn) - v(det) + v(ref)
let resting = v(det) - v(ref)
meas tran supply avg v(vdd) from=0.5u to=1u
let half = supply / 2
meas tran rest avg resting from=0.5u to=1u
meas tran time_up when v(hi)=$&half rise=1 td=1u
meas tran time_down when v(hi)=$&half fall=1 td=$&time_up
meas tran shift_up find shift at=$&time_up
meas tran shift_down find shift at=$&time_down
set rest_value = $&rest
set up_value = $&shift_up
set down_value = $&shift_down

* tone steps, shift at zero
* The -24 dBm step brackets switch-up only when the rise at -28 dBm is still below the up-trip shift, so the
* steps are run to -28 dBm first and again to -24 dBm only in that case.
* The tone steps run with trapezoidal integration, which reaches the steps' levels in fewer points than
* gear: against gear at 20 ps, trapezoidal at 40 ps moves the levels by less than gear at 40 ps does.
alterparam sweep = 0
alterparam tone = 1
reset
option method=trap
tran 40p 165n 0 40p
let difference = v(det) - v(ref)
meas tran probe_28 avg difference from=141.74n to=165n
let probe_rise = probe_28 - $rest_value
set full = 0
if probe_rise lt $up_value
  set full = 1
  reset
  option method=trap
  tran 40p 220n 0 40p
end
let rest = $rest_value
let shift_up = $up_value
let shift_down = $down_value
let difference = v(det) - v(ref)
meas tran level_36 avg difference from=31.74n to=55n
meas tran level_32 avg difference from=86.74n to=110n
meas tran level_28 avg difference from=141.74n to=165n

* power at which the rise reaches the up-trip shift, log-linear between the bracketing steps
let power = vector(4)
let rise = vector(4)
let power[0] = -36
let power[1] = -32
let power[2] = -28
let power[3] = -24
let rise[0] = level_36 - rest
let rise[1] = level_32 - rest
let rise[2] = level_28 - rest
if $full
  meas tran level_24 avg difference from=196.74n to=220n
  let rise[3] = level_24 - rest
end
let upper = 1
while upper lt 3
  if rise[upper] ge shift_up
    break
  end
  let upper = upper + 1
end
let lower = upper - 1
let low_rise = rise[lower]
let high_rise = rise[upper]
let low_power = power[lower]
let high_power = power[upper]
let exponent = ln(high_rise / low_rise) / (high_power - low_power)
let up_dbm = low_power + ln(shift_up / low_rise) / exponent
let slope_mv_db = 1e3 * shift_up * exponent

let offset_mv = 1e3 * rest
let margin_mv = 1e3 * shift_down
let rise_mv = 1e3 * shift_up
let hysteresis_mv = 1e3 * (shift_up - shift_down)
echo "offset_mv = $&offset_mv"
echo "margin_mv = $&margin_mv"
echo "rise_mv = $&rise_mv"
echo "hysteresis_mv = $&hysteresis_mv"
echo "up_dbm = $&up_dbm"
echo "slope_mv_db = $&slope_mv_db"

* high bias held, tone steps around switch-down, shift at zero
* In the loop HI falls where DET - REF at high bias comes down to the comparator's down-trip, which the sweep
* found at the low-bias rest plus the down-trip shift, so the rise here is taken from the low-bias rest.
* Steps at -40, -36 and -32 dBm bracket every switch-down of 30 samples at each corner and at the crossing
* (-38.6 to -34.7 dBm), and a switch-down outside them, or a rise at or below zero, gives no figure.
set up_result = $&up_dbm
alterparam low_bias = 0
alterparam first = -40
reset
option method=trap
tran 40p 165n 0 40p
let rest = $rest_value
let shift_down = $down_value
let difference = v(det) - v(ref)
meas tran level_high_40 avg difference from=31.74n to=55n
meas tran level_high_36 avg difference from=86.74n to=110n
meas tran level_high_32 avg difference from=141.74n to=165n

* power at which the rise comes down to the down-trip shift, log-linear between the bracketing steps
let rise_high = vector(3)
let rise_high[0] = level_high_40 - rest
let rise_high[1] = level_high_36 - rest
let rise_high[2] = level_high_32 - rest
let rise_high_40_mv = 1e3 * rise_high[0]
let rise_high_36_mv = 1e3 * rise_high[1]
let rise_high_32_mv = 1e3 * rise_high[2]
echo "rise_high_40_mv = $&rise_high_40_mv"
echo "rise_high_36_mv = $&rise_high_36_mv"
echo "rise_high_32_mv = $&rise_high_32_mv"
if rise_high[0] lt shift_down
  if rise_high[2] ge shift_down
    let upper = 1
    if rise_high[1] lt shift_down
      let upper = 2
    end
    let lower = upper - 1
    let low_rise = rise_high[lower]
    let high_rise = rise_high[upper]
    let low_power = -40 + 4 * lower
    if low_rise gt 0
      let exponent = ln(high_rise / low_rise) / 4
      let down_dbm = low_power + ln(shift_down / low_rise) / exponent
      let hysteresis_db = $up_result - down_dbm
      echo "down_dbm = $&down_dbm"
      echo "hysteresis_db = $&hysteresis_db"
    end
  end
end
.endc
.end
