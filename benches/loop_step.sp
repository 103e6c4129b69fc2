loop_step: tone steps from -50 to -20 dBm and back, loop closed

* maxstep 40 ps (29 points an rf period), reltol 1e-4 (project options)
.include cells/coil.sp
.include cells/lna_path.sp
.include cells/lna_top.sp

vsupply supply 0 pwl(0 0 1u {vdd})
rsupply supply vdd 1
ibias ibias 0 pwl(0 0 1u 50u)

* 860 MHz source, power in dBm on node power
vpower power 0 pwl(0 -50 2u -50 2.001u -20 3u -20 3.001u -50)
bsource src 0 v = sqrt(0.4 * pow(10, v(power) / 10)) * sin(2 * pi * 860e6 * time)
rsource src rfin 50
rload rfout 0 50
xtop rfin rfout vdd 0 ibias hi lna_top

.options method=gear
.control
save v(src) v(rfout) v(hi) v(vdd) v(xtop.det) v(xtop.ref) l.xtop.xpath.xle.l1#branch
tran 40p 4u 1.8u 40p
let icore = l.xtop.xpath.xle.l1#branch
set wr_singlescale
set wr_vecnames
wrdata step.txt v(src) v(rfout) v(hi) v(vdd) icore
meas tran det_peak_v max v(xtop.det) from=2u to=3u
meas tran kick_peak_mv max v(xtop.det, xtop.ref) from=1.8u to=2u
.endc
.end
