overload_step: tone steps from -50 to 0 dBm and back, loop and overload state closed

* maxstep 40 ps (29 points an rf period), reltol 1e-4 (project options)
.include cells/coil.sp
.include cells/lna_path.sp
.include cells/lna_top.sp

* supply and bias from the operating point, where with no tone the loop rests low
vsupply supply 0 {vdd}
rsupply supply vdd 1
ibias ibias 0 50u

* 860 MHz source, power in dBm on node power
vpower power 0 pwl(0 -50 0.15u -50 0.151u 0 0.55u 0 0.551u -50)
bsource src 0 v = sqrt(0.4 * pow(10, v(power) / 10)) * sin(2 * pi * 860e6 * time)
rsource src rfin 50
rload rfout 0 50
xtop rfin rfout vdd 0 ibias hi ovl 0 0 lna_top

* The decoder's hold and schmitt trigger and the two comparators give the operating point more than one
* solution, so the rest state is set on each of their outputs. The 10 Gohm shunts on every node let the
* operating point converge at every corner, where without them it failed at ff_cold or at 85 C.
.nodeset v(xtop.hib)={vdd} v(hi)=0 v(xtop.up)=0 v(xtop.over)=0 v(ovl)=0 v(xtop.ovlb)={vdd}
.options method=gear rshunt=1e10
.control
save v(src) v(rfout) v(hi) v(ovl) v(vdd) l.xtop.xpath.xle.l1#branch
save v(xtop.xpath.e) v(xtop.xpath.c) v(xtop.xpath.xcore.cascode) v(xtop.xpath.xcore.x)
save v(xtop.xpath.xdet.rail) v(xtop.xpath.xdet.emitter_det) v(xtop.xpath.xdet.emitter_ref) v(xtop.xpath.xdet.diode)
save v(xtop.xind.rail) v(xtop.xind.emitter_det) v(xtop.xind.emitter_ref) v(xtop.xind.diode)
tran 40p 0.95u 0 40p
let icore = l.xtop.xpath.xle.l1#branch
set wr_singlescale
set wr_vecnames
wrdata step.txt v(src) v(rfout) v(hi) v(ovl) v(vdd) icore

* largest vce of every npn13G2, at any instant and settled in the overload state
let vce_q1 = v(xtop.xpath.xcore.cascode) - v(xtop.xpath.e)
let vce_q2 = v(xtop.xpath.c) - v(xtop.xpath.xcore.cascode)
let vce_qref = v(xtop.xpath.xcore.x)
let vce_rail = v(vdd) - v(xtop.xpath.xdet.rail)
let vce_det = v(xtop.xpath.xdet.rail) - v(xtop.xpath.xdet.emitter_det)
let vce_replica = v(xtop.xpath.xdet.rail) - v(xtop.xpath.xdet.emitter_ref)
let vce_diode = v(xtop.xpath.xdet.diode)
let vce_input_rail = v(vdd) - v(xtop.xind.rail)
let vce_input_det = v(xtop.xind.rail) - v(xtop.xind.emitter_det)
let vce_input_replica = v(xtop.xind.rail) - v(xtop.xind.emitter_ref)
let vce_input_diode = v(xtop.xind.diode)
let vce_core = max(max(vce_q1, vce_q2), vce_qref)
let vce_detectors = max(max(max(vce_rail, vce_det), max(vce_replica, vce_diode)), max(max(vce_input_rail, vce_input_det), max(vce_input_replica, vce_input_diode)))
let vce_all = max(vce_core, vce_detectors)
meas tran vce_peak_v max vce_all
meas tran vce_settled_v max vce_all from=0.45u to=0.55u
meas tran vce_q1_settled_v max vce_q1 from=0.45u to=0.55u
meas tran vce_q2_settled_v max vce_q2 from=0.45u to=0.55u
meas tran vce_q1_peak_v max vce_q1
meas tran vce_q2_peak_v max vce_q2
echo "vce_peak_v = $&vce_peak_v"
echo "vce_settled_v = $&vce_settled_v"
echo "vce_q1_settled_v = $&vce_q1_settled_v"
echo "vce_q2_settled_v = $&vce_q2_settled_v"
echo "vce_q1_peak_v = $&vce_q1_peak_v"
echo "vce_q2_peak_v = $&vce_q2_peak_v"
.endc
.end
