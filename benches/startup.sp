startup: supply ramp with no tone, the loop must settle low

* maxstep 2 ns, reltol 1e-4 (project options)
.include cells/coil.sp
.include cells/lna_path.sp
.include cells/lna_top.sp

vsupply supply 0 pwl(0 0 1u {vdd})
rsupply supply vdd 1
ibias ibias 0 pwl(0 0 1u 50u)
rsource rfin 0 50
rload rfout 0 50
xtop rfin rfout vdd 0 ibias hi ovl 0 0 lna_top

.options method=gear
.control
save v(vdd) v(hi) vsupply#branch
tran 1n 3u 0 2n
meas tran hi_max max v(hi) from=2u to=3u
meas tran vdd_level avg v(vdd) from=2u to=3u
meas tran supply_current avg i(vsupply) from=2.5u to=3u
let low_state = hi_max lt 0.1 * vdd_level
let power_low_mw = -supply_current * vdd_level * 1e3
echo "low_state = $&low_state"
echo "power_low_mw = $&power_low_mw"
echo "hi_settled_v = $&hi_max"
.endc
.end
