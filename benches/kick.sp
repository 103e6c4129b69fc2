kick: bias state toggled with no tone, differential step at the detector

* maxstep 0.5 ns, reltol 1e-4 (project options)
.include cells/coil.sp
.include cells/lna_path.sp

* supply and bias from the operating point
vsupply supply 0 {vdd}
rsupply supply vdd 1
ibias ibias 0 50u
rsource rfin 0 50
rload rfout 0 50

* switch control as the comparator's inverter would drive it
vcontrol control 0 pwl(0 {vdd} 0.2u {vdd} 0.201u 0 1.2u 0 1.201u {vdd})
rcontrol control hib 1k
xpath rfin rfout vdd 0 ibias hib 0 vdd det ref pb 0 lna_path

.options method=gear
.control
save v(det) v(ref) l.xpath.xle.l1#branch
tran 0.5n 1.7u 0 0.5n
let difference = v(det) - v(ref)
let icore = l.xpath.xle.l1#branch
meas tran rest avg difference from=0 to=0.2u
meas tran high_rest avg difference from=1u to=1.2u
let up_change = abs(difference - rest)
let down_change = abs(difference - high_rest)
meas tran up_kick max up_change from=0.2u to=0.7u
meas tran down_kick max down_change from=1.2u to=1.7u
meas tran current_low avg icore from=0 to=0.2u
meas tran current_high avg icore from=1u to=1.2u
meas tran current_peak max icore from=0.2u to=1.2u
let kick = 1e3 * (up_kick + down_kick + abs(up_kick - down_kick)) / 2
let offset = 1e3 * rest
let low_ma = 1e3 * current_low
let high_ma = 1e3 * current_high
let overshoot = 100 * (current_peak - current_high) / current_high
echo "kick_mv = $&kick"
echo "offset_low_mv = $&offset"
echo "current_low_ma = $&low_ma"
echo "current_high_ma = $&high_ma"
echo "current_overshoot_pct = $&overshoot"
.endc
.end
