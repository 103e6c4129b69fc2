loop_step: tone steps from -50 to -20 dBm and back, loop closed

* maxstep 40 ps (29 points an rf period), reltol 1e-4 (project options)
.include cells/coil.sp
.include cells/lna_path.sp
.include cells/lna_top.sp

* supply and bias from the operating point, where with no tone the loop rests low
vsupply supply 0 {vdd}
rsupply supply vdd 1
ibias ibias 0 50u

* 860 MHz source, power in dBm on node power
vpower power 0 pwl(0 -50 0.25u -50 0.251u -20 0.95u -20 0.951u -50)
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
save v(src) v(rfout) v(hi) v(ovl) v(vdd) v(xtop.det) l.xtop.xpath.xle.l1#branch
save v(xtop.xpath.e) v(xtop.xpath.c) v(xtop.xpath.xcore.cascode) v(xtop.xpath.xcore.x)
save v(xtop.xpath.xdet.rail) v(xtop.xpath.xdet.emitter_det) v(xtop.xpath.xdet.emitter_ref) v(xtop.xpath.xdet.diode)
save v(xtop.xind.rail) v(xtop.xind.emitter_det) v(xtop.xind.emitter_ref) v(xtop.xind.diode)
tran 40p 1.45u 0 40p
let icore = l.xtop.xpath.xle.l1#branch
set wr_singlescale
set wr_vecnames
wrdata step.txt v(src) v(rfout) v(hi) v(ovl) v(vdd) icore

* detector peak under the strong tone
meas tran det_peak_v max v(xtop.det) from=0.25u to=0.95u
echo "det_peak_v = $&det_peak_v"

* largest vce of every npn13G2, units in parallel share their nodes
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
meas tran q1_max max vce_q1
meas tran q2_max max vce_q2
meas tran qref_max max vce_qref
meas tran rail_max max vce_rail
meas tran det_max max vce_det
meas tran replica_max max vce_replica
meas tran diode_max max vce_diode
meas tran input_rail_max max vce_input_rail
meas tran input_det_max max vce_input_det
meas tran input_replica_max max vce_input_replica
meas tran input_diode_max max vce_input_diode
let vce_input_max = max(max(input_rail_max, input_det_max), max(input_replica_max, input_diode_max))
let vce_max_v = max(max(max(max(q1_max, q2_max), max(qref_max, rail_max)), max(max(det_max, replica_max), diode_max)), vce_input_max)
echo "vce_q1_max_v = $&q1_max"
echo "vce_q2_max_v = $&q2_max"
echo "vce_max_v = $&vce_max_v"
.endc
.end
