headroom: largest vce of every npn13G2 and the gain in state 2 from -30 to -11 dBm, then in the overload state at 0 dBm, each held

* maxstep 40 ps (29 points an rf period), reltol 1e-4 (project options)
.include cells/coil.sp
.include cells/lna_path.sp

vsupply supply 0 {vdd}
rsupply supply vdd 1
ibias ibias 0 50u

* state 2 held through the path's control pins, then the overload state from 140 ns
vcontrol hib 0 0
vovl ovl 0 pwl(0 0 140n 0 141n {vdd})
vovlb ovlb 0 pwl(0 {vdd} 140n {vdd} 141n 0)

* 860 MHz tone in steps, power in dBm on node power
vpower power 0 pwl(0 -30 40n -30 40.1n -20 65n -20 65.1n -17 90n -17 90.1n -14 115n -14 115.1n -11 141n -11 141.1n 0)
bsource src 0 v = sqrt(0.4 * pow(10, v(power) / 10)) * sin(2 * pi * 860e6 * time)
rsource src rfin 50
rload rfout 0 50
xpath rfin rfout vdd 0 ibias hib ovl ovlb det ref pb 0 lna_path
xinput rfin idet iref vdd 0 pb lna_ind

.options method=gear
.control
save v(rfout) v(vdd) v(xpath.e) v(xpath.c) v(xpath.xcore.cascode) v(xpath.xcore.x)
save v(xpath.xdet.rail) v(xpath.xdet.emitter_det) v(xpath.xdet.emitter_ref) v(xpath.xdet.diode)
save v(xinput.rail) v(xinput.emitter_det) v(xinput.emitter_ref) v(xinput.diode)
tran 40p 300n 0 40p

* gain of each step over its last eight periods, from the source's open-circuit amplitude
let period = 1/860e6
let sine = sin(2 * pi * 860e6 * time)
let cosine = cos(2 * pi * 860e6 * time)
let in_phase = v(rfout) * sine
let quadrature = v(rfout) * cosine
let powers = vector(5)
let powers[0] = -30
let powers[1] = -20
let powers[2] = -17
let powers[3] = -14
let powers[4] = -11
let ends = vector(5)
let ends[0] = 40n
let ends[1] = 65n
let ends[2] = 90n
let ends[3] = 115n
let ends[4] = 140n
let gains = vector(5)
let index = 0
while index < 5
  let stop = ends[index]
  let start = stop - 8 * period
  meas tran part_in integ in_phase from=$&start to=$&stop
  meas tran part_quadrature integ quadrature from=$&start to=$&stop
  let amplitude = 2 * sqrt(part_in^2 + part_quadrature^2) / (8 * period)
  let source_amplitude = sqrt(0.4 * 10^(powers[index] / 10))
  let gains[index] = 20 * log10(2 * amplitude / source_amplitude)
  let index = index + 1
end
let gain_30_db = gains[0]
let gain_20_db = gains[1]
let gain_11_db = gains[4]
let compression_11_db = gains[0] - gains[4]
echo "gain_30_db = $&gain_30_db"
echo "gain_20_db = $&gain_20_db"
echo "gain_11_db = $&gain_11_db"
echo "compression_11_db = $&compression_11_db"

* input where the gain falls 1 dB below its value at -30 dBm, interpolated between the steps
let compression_dbm = 0
let index = 1
while index < 5
  let drop = gains[0] - gains[index]
  let before = gains[0] - gains[index - 1]
  if drop ge 1
    if compression_dbm eq 0
      let compression_dbm = powers[index - 1] + (1 - before) / (drop - before) * (powers[index] - powers[index - 1])
    end
  end
  let index = index + 1
end
if compression_dbm eq 0
  let compression_dbm = -11
  echo "the gain falls less than 1 dB up to -11 dBm"
end
echo "compression_dbm = $&compression_dbm"

* largest vce of every npn13G2 over the -20 dBm step and over the -11 dBm step
let vce_q1 = v(xpath.xcore.cascode) - v(xpath.e)
let vce_q2 = v(xpath.c) - v(xpath.xcore.cascode)
let vce_qref = v(xpath.xcore.x)
let vce_rail = v(vdd) - v(xpath.xdet.rail)
let vce_det = v(xpath.xdet.rail) - v(xpath.xdet.emitter_det)
let vce_replica = v(xpath.xdet.rail) - v(xpath.xdet.emitter_ref)
let vce_diode = v(xpath.xdet.diode)
let vce_input_rail = v(vdd) - v(xinput.rail)
let vce_input_det = v(xinput.rail) - v(xinput.emitter_det)
let vce_input_replica = v(xinput.rail) - v(xinput.emitter_ref)
let vce_input_diode = v(xinput.diode)
meas tran q2_20 max vce_q2 from=45n to=65n
echo "vce_q2_20_v = $&q2_20"
meas tran q1_max max vce_q1 from=115.1n to=140n
meas tran q2_max max vce_q2 from=115.1n to=140n
meas tran qref_max max vce_qref from=115.1n to=140n
meas tran rail_max max vce_rail from=115.1n to=140n
meas tran det_max max vce_det from=115.1n to=140n
meas tran replica_max max vce_replica from=115.1n to=140n
meas tran diode_max max vce_diode from=115.1n to=140n
meas tran input_rail_max max vce_input_rail from=115.1n to=140n
meas tran input_det_max max vce_input_det from=115.1n to=140n
meas tran input_replica_max max vce_input_replica from=115.1n to=140n
meas tran input_diode_max max vce_input_diode from=115.1n to=140n
let vce_detectors = max(max(max(rail_max, det_max), max(replica_max, diode_max)), max(max(input_rail_max, input_det_max), max(input_replica_max, input_diode_max)))
let vce_max_v = max(max(max(q1_max, q2_max), qref_max), vce_detectors)
echo "vce_q1_max_v = $&q1_max"
echo "vce_q2_max_v = $&q2_max"
echo "vce_max_v = $&vce_max_v"

* largest vce of every npn13G2 over the last 100 ns at 0 dBm in the overload state
let vce_core = max(max(vce_q1, vce_q2), vce_qref)
let vce_all = max(vce_core, max(max(max(vce_rail, vce_det), max(vce_replica, vce_diode)), max(max(vce_input_rail, vce_input_det), max(vce_input_replica, vce_input_diode))))
meas tran vce_overload_v max vce_all from=200n to=300n
meas tran vce_q1_overload_v max vce_q1 from=200n to=300n
meas tran vce_q2_overload_v max vce_q2 from=200n to=300n
echo "vce_overload_v = $&vce_overload_v"
echo "vce_q1_overload_v = $&vce_q1_overload_v"
echo "vce_q2_overload_v = $&vce_q2_overload_v"
.endc
.end
