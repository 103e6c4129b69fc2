overload: state-3 up-trip and down-trip source power from the input detector and its comparator

* small signal on the path in states 2 and 3, then the detector and comparator alone, reltol 1e-4 (project options)
.include cells/coil.sp
.include cells/lna_path.sp

.param paths=1 sweep=1 tone=0 first=-38 dwell=32n
.csparam first={first} dwell={dwell}

vsupply supply 0 {vdd}

* input detector and its comparator, supply and pb diode of their own
rsupply supply vdd 1
ibias pb 0 50u
xreference pb pb vdd vdd sg13_hv_pmos w=64u l=1u ng=16 as=19.2p ad=19.2p ps=128.6u pd=128.6u

* 860 MHz tone at rfin in 4 dB steps from first, amplitude in dB re 1 V on node level
vlevel level 0 pwl(0 {first} {dwell} {first} {dwell+0.1n} {first+4} {2*dwell} {first+4}
+ {2*dwell+0.1n} {first+8} {3*dwell} {first+8} {3*dwell+0.1n} {first+12} {4*dwell} {first+12}
+ {4*dwell+0.1n} {first+16} {5*dwell} {first+16} {5*dwell+0.1n} {first+20} {6*dwell} {first+20})
btone rfin 0 v = {tone} * pow(10, v(level) / 20) * sin(2 * pi * 860e6 * time)
xind rfin det ref vdd 0 pb lna_ind

* trtol 1, as in the window bench, because at the default a comparator flip on the slow sweep stalled the
* input detector's npn13G2 model (timestep too small) in a sample at ff_cold
.options method=gear trtol=1

* differential shift between the detector and the comparator, swept with no tone
vshift_p inp det pwl(0 {-1m*sweep} 1u {-1m*sweep} 21u {19m*sweep} 41u {-1m*sweep})
vshift_n inn ref pwl(0 {1m*sweep} 1u {1m*sweep} 21u {-19m*sweep} 41u {1m*sweep})
xcomparator inp inn over over_bar vdd 0 pb lna_cmp
xload_over over 0 cparasitic c=20f

* The paths would be carried through both transients at every time point, so they are left out of the
* deck after the small-signal run.
.if (paths == 1)

* state 2 copy, board supply and ground through a bond on each pin
lbond_vdd_two supply bond_vdd_two 1n
rbond_vdd_two bond_vdd_two vdd_two 0.1
lbond_vss_two vss_two bond_vss_two 1n
rbond_vss_two bond_vss_two 0 0.1
lbond_gin_two gin_two bond_gin_two 1n
rbond_gin_two bond_gin_two 0 0.1
ibias_two ibias_two 0 50u
vswitch_two switch_two vss_two 0
rswitch_two switch_two hib_two 1k
vsource_two source_two 0 dc 0 ac 1
rsource_two source_two rfin_two 50
rload_two rfout_two 0 50
xtwo rfin_two rfout_two vdd_two vss_two ibias_two hib_two vss_two vdd_two det_two ref_two pb_two 0 lna_path
xinput_two rfin_two idet_two iref_two vdd_two gin_two pb_two lna_ind

* state 3 copy, overload switches closed
lbond_vdd_three supply bond_vdd_three 1n
rbond_vdd_three bond_vdd_three vdd_three 0.1
lbond_vss_three vss_three bond_vss_three 1n
rbond_vss_three bond_vss_three 0 0.1
lbond_gin_three gin_three bond_gin_three 1n
rbond_gin_three bond_gin_three 0 0.1
ibias_three ibias_three 0 50u
vswitch_three switch_three vss_three 0
rswitch_three switch_three hib_three 1k
vsource_three source_three 0 dc 0 ac 1
rsource_three source_three rfin_three 50
rload_three rfout_three 0 50
xthree rfin_three rfout_three vdd_three vss_three ibias_three hib_three vdd_three vss_three det_three ref_three pb_three 0 lna_path
xinput_three rfin_three idet_three iref_three vdd_three gin_three pb_three lna_ind

* comparator input load
cdet_two det_two vss_two 20f
cref_two ref_two vss_two 20f
cidet_two idet_two vss_two 20f
ciref_two iref_two vss_two 20f
cdet_three det_three vss_three 20f
cref_three ref_three vss_three 20f
cidet_three idet_three vss_three 20f
ciref_three iref_three vss_three 20f
.endif

.control

* gain from the source's emf to rfin less gin
op
ac lin 1 860meg 860meg
let gain_state2_db = db(v(rfin_two) - v(gin_two))
let gain_state3_db = db(v(rfin_three) - v(gin_three))
echo "gain_state2_db = $&gain_state2_db"
echo "gain_state3_db = $&gain_state3_db"
set gain_two = $&gain_state2_db
set gain_three = $&gain_state3_db

* shift swept up and down with no tone
alterparam paths = 0
reset
tran 40n 41u 0 40n
let shift = v(inp) - v(inn) - v(det) + v(ref)
let resting = v(det) - v(ref)
meas tran supply avg v(vdd) from=0.5u to=1u
let half = supply / 2
meas tran rest avg resting from=0.5u to=1u
meas tran time_up when v(over)=$&half rise=1 td=1u
meas tran time_down when v(over)=$&half fall=1 td=$&time_up
meas tran shift_up find shift at=$&time_up
meas tran shift_down find shift at=$&time_down
set rest_value = $&rest
set up_value = $&shift_up
set down_value = $&shift_down

* tone steps, shift at zero
alterparam sweep = 0
alterparam tone = 1
reset
option method=trap
let stop = 6 * dwell
tran 40p $&stop 0 40p
let rest = $rest_value
let shift_up = $up_value
let shift_down = $down_value
let difference = v(det) - v(ref)
let rise = vector(6)
let step_index = 0
while step_index lt 6
  let window_end = (step_index + 1) * dwell
  let window_start = window_end - 10 / 860e6
  meas tran level avg difference from=$&window_start to=$&window_end
  let rise[step_index] = level - rest
  let step_index = step_index + 1
end

* rfin amplitude where the rise reaches each trip shift, log-linear between the bracketing steps
let trips = vector(2)
let trips[0] = shift_up
let trips[1] = shift_down
let amplitude_db = vector(2)
let found = vector(2)
let trip_index = 0
while trip_index lt 2
  let target = trips[trip_index]
  let upper = 0
  while upper lt 6
    if rise[upper] ge target
      break
    end
    let upper = upper + 1
  end
  if upper gt 0
    if upper lt 6
      let lower = upper - 1
      let low_rise = rise[lower]
      let high_rise = rise[upper]
      if low_rise gt 0
        let amplitude_db[trip_index] = first + 4 * lower + 4 * ln(target / low_rise) / ln(high_rise / low_rise)
        let found[trip_index] = 1
      end
    end
  end
  let trip_index = trip_index + 1
end

let offset_mv = 1e3 * rest
let margin_mv = 1e3 * shift_down
let up_mv = 1e3 * shift_up
echo "offset_mv = $&offset_mv"
echo "margin_mv = $&margin_mv"
echo "up_mv = $&up_mv"
let gain_state2_db = $gain_two
let gain_state3_db = $gain_three
if found[0]
  let up_rfin_db = amplitude_db[0]
  let up_dbm = up_rfin_db - gain_state2_db - 10 * log10(0.4)
  echo "up_rfin_db = $&up_rfin_db"
  echo "up_dbm = $&up_dbm"
end
if found[1]
  let down_rfin_db = amplitude_db[1]
  let down_dbm = down_rfin_db - gain_state3_db - 10 * log10(0.4)
  echo "down_rfin_db = $&down_rfin_db"
  echo "down_dbm = $&down_dbm"
  if found[0]
    let hysteresis_db = up_dbm - down_dbm
    echo "hysteresis_db = $&hysteresis_db"
  end
end
.endc
.end
