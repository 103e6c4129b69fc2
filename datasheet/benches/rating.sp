rating: largest vce of every npn13G2 in the overload state, held, from 0 to +12 dBm

* maxstep 40 ps (29 points an rf period), reltol 1e-4 (project options)
.include cells/coil.sp
.include cells/lna_path.sp

vsupply supply 0 {vdd}
rsupply supply vdd 1
ibias ibias 0 50u

* overload state held through the path's control pins
vcontrol hib 0 0
vovl ovl 0 {vdd}
vovlb ovlb 0 0

* 860 MHz tone in 3 dB steps, power in dBm on node power
vpower power 0 pwl(0 0 100n 0 100.1n 3 160n 3 160.1n 6 220n 6 220.1n 9 280n 9 280.1n 12 340n 12)
bsource src 0 v = sqrt(0.4 * pow(10, v(power) / 10)) * sin(2 * pi * 860e6 * time)
rsource src rfin 50
rload rfout 0 50
xpath rfin rfout vdd 0 ibias hib ovl ovlb det ref pb 0 lna_path
xinput rfin idet iref vdd 0 pb lna_ind

.options method=gear
.control
save v(vdd) v(xpath.e) v(xpath.c) v(xpath.xcore.cascode) v(xpath.xcore.x)
save v(xpath.xdet.rail) v(xpath.xdet.emitter_det) v(xpath.xdet.emitter_ref) v(xpath.xdet.diode)
save v(xinput.rail) v(xinput.emitter_det) v(xinput.emitter_ref) v(xinput.diode)
tran 40p 340n 0 40p
let vce_core = max(max(v(xpath.xcore.cascode) - v(xpath.e), v(xpath.c) - v(xpath.xcore.cascode)), v(xpath.xcore.x))
let vce_collector = max(max(v(vdd) - v(xpath.xdet.rail), v(xpath.xdet.rail) - v(xpath.xdet.emitter_det)), max(v(xpath.xdet.rail) - v(xpath.xdet.emitter_ref), v(xpath.xdet.diode)))
let vce_input = max(max(v(vdd) - v(xinput.rail), v(xinput.rail) - v(xinput.emitter_det)), max(v(xinput.rail) - v(xinput.emitter_ref), v(xinput.diode)))
let vce_all = max(vce_core, max(vce_collector, vce_input))

* largest vce over the last 30 ns of each step
meas tran vce_0dbm_v max vce_all from=70n to=100n
meas tran vce_3dbm_v max vce_all from=130n to=160n
meas tran vce_6dbm_v max vce_all from=190n to=220n
meas tran vce_9dbm_v max vce_all from=250n to=280n
meas tran vce_12dbm_v max vce_all from=310n to=340n
echo "vce_0dbm_v = $&vce_0dbm_v"
echo "vce_3dbm_v = $&vce_3dbm_v"
echo "vce_6dbm_v = $&vce_6dbm_v"
echo "vce_9dbm_v = $&vce_9dbm_v"
echo "vce_12dbm_v = $&vce_12dbm_v"
.endc
.end
