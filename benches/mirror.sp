mirror: current ratio, headroom and step response of the switched bias mirror

* maxstep 0.5 ns, reltol 1e-4 (project options)
.include cells/coil.sp

* supply and bias from the operating point
vsupply supply 0 {vdd}
rsupply supply vdd 1
ibias ibias 0 50u

* core with its coils and the source seen through the input match
xcore b e c vdd 0 ibias hib pb lna_core
xle e 0 coil l=1n
xload vdd c coil l=16n
xgate b gate_feed coil l=16n
cblock gate_feed source 10p
rsource source 0 50

* switch control as the comparator's inverter would drive it
vcontrol control 0 pwl(0 {vdd} 0.2u {vdd} 0.201u 0 1.2u 0 1.201u {vdd})
rcontrol control hib 1k

.options method=gear
.control
save v(vdd) v(ibias) v(xcore.leg) l.xle.l1#branch
tran 0.5n 2.2u 0 0.5n
let icore = l.xle.l1#branch

* currents in both states
meas tran current_low avg icore from=0 to=0.2u
meas tran current_high avg icore from=1u to=1.2u
meas tran current_peak max icore from=0.2u to=1.2u
meas tran current_dip min icore from=1.2u to=2.2u
let current_low_ma = 1e3 * current_low
let current_high_ma = 1e3 * current_high
let ratio = current_high / current_low
let overshoot_pct = 100 * (current_peak - current_high) / current_high
let undershoot_pct = 100 * (current_low - current_dip) / current_low
echo "current_low_ma = $&current_low_ma"
echo "current_high_ma = $&current_high_ma"
echo "ratio = $&ratio"
echo "overshoot_pct = $&overshoot_pct"
echo "undershoot_pct = $&undershoot_pct"

* time to enter the 1 percent band after the step up; it is the settling
* time only while overshoot_pct stays below 1
let band = 0.01 * current_high
let upper = current_high + band
let lower = current_high - band
meas tran enter when icore=lower rise=1 from=0.2u
let settle_up_ns = 1e9 * (enter - 0.2u)
echo "settle_up_ns = $&settle_up_ns"

* headroom of the bias pin and the switched leg
let leg_vsd = v(vdd) - v(xcore.leg)
meas tran pin_v avg v(ibias) from=1u to=1.2u
meas tran leg_average avg leg_vsd from=1u to=1.2u
echo "ibias_pin_v = $&pin_v"
echo "leg_vsd_v = $&leg_average"
.endc
.end
