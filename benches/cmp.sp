comparator trip points, hysteresis and delay
* maxstep 10 ns on the sweep and 0.5 ns on the steps, reltol 1e-4
.options method=gear reltol=1e-4

.param common=0.3 ramp=20u dwell=1u step_low=-12.5m step_high=12.5m
.param start=2u peak={start+0.1u+ramp} valley={peak+ramp}
.param low_edge={valley+dwell/2} high_edge={low_edge+dwell} back_edge={high_edge+dwell} finish={back_edge+dwell}

* supply and reference
vsupply supply 0 pwl(0 0 1u {vdd})
rsupply supply vdd 1
vsense vdd vdd_cmp 0
ibias pb 0 50u
xreference pb pb vdd vdd sg13_hv_pmos w=64u l=1u ng=16 as=19.2p ad=19.2p ps=128.6u pd=128.6u

* differential input through the detector filter
vdiff diff_source 0 pwl(0 -7m {start} -7m {start+0.1u} -10m {peak} 10m {valley} -10m {low_edge} -10m {low_edge+1n} {step_low}
+ {high_edge} {step_low} {high_edge+1n} {step_high} {back_edge} {step_high} {back_edge+1n} {step_low} {finish} {step_low})
bplus source_p 0 v={common}+v(diff_source)/2
bminus source_n 0 v={common}-v(diff_source)/2
rplus source_p inp 10k
rminus source_n inn 10k
xfilter_p inp 0 cap_cmim w=25.82u l=25.82u
xfilter_n inn 0 cap_cmim w=25.82u l=25.82u
bdiff diff 0 v=v(inp)-v(inn)

xcomparator inp inn hi hib vdd_cmp 0 pb lna_cmp

* hib load: core switch, collector shunt switch and their wires
* Both switches have source and drain on vdd, which gives the IP's gate capacitance in both states, as the core
* switch's leg rests at vdd when it is off. In the IP the leg falls with the gate, so the bench asks a little more charge.
xswitch vdd hib vdd vdd sg13_hv_pmos w=400u l=0.45u ng=80 as=120p ad=120p ps=800.6u pd=800.6u
xshunt vdd hib vdd vdd sg13_hv_pmos w=200u l=0.45u ng=40 as=60p ad=60p ps=400.6u pd=400.6u
xwire_switch hib 0 cparasitic c=20f
xwire_shunt hib 0 cparasitic c=20f

* hi load
xload_hi hi 0 cparasitic c=50f

.control
save v(vdd) v(diff) v(hi) v(hib) i(vsense)

* slow triangle, starting from power-up with no signal
tran 1n 42.4u 0 10n
meas tran supply find v(vdd) at=1.9u
let half = supply/2
let settle = 1.5u
let start = 2u
let sweep_end = 42.1u
meas tran time_up when v(hib)=$&half fall=1 td=$&start
meas tran time_down when v(hib)=$&half rise=1 td=$&time_up
meas tran trip_up find v(diff) at=$&time_up
meas tran trip_down find v(diff) at=$&time_down
let before_up = time_up - 0.2u
let after_up = time_up + 0.2u
let before_down = time_down - 0.2u
let after_down = time_down + 0.2u
meas tran low_before max v(hi) from=$&settle to=$&before_up
meas tran low_after max v(hi) from=$&after_down to=$&sweep_end
meas tran high_least min v(hi) from=$&after_up to=$&before_down
meas tran idd_low avg i(vsense) from=$&settle to=$&start
meas tran idd_high avg i(vsense) from=21.6u to=22.1u

let trip_up_mv = 1000*trip_up
let trip_down_mv = 1000*trip_down
let hysteresis_mv = trip_up_mv - trip_down_mv
let hi_low_frac = max(low_before, low_after)/supply
let hi_high_frac = high_least/supply
let idd_ua = 1e6*max(idd_low, idd_high)
echo "trip_up_mv = $&trip_up_mv"
echo "trip_down_mv = $&trip_down_mv"
echo "hysteresis_mv = $&hysteresis_mv"
echo "hi_low_frac = $&hi_low_frac"
echo "hi_high_frac = $&hi_high_frac"
echo "idd_ua = $&idd_ua"

* steps of 10 mV overdrive past the measured trip points
set level_up = $&trip_up
set level_down = $&trip_down
set level_half = $&half
let high_level = trip_up + 10m
let low_level = trip_down - 10m
alterparam step_high = $&high_level
alterparam step_low = $&low_level
alterparam ramp = 0.2u
alterparam start = 1.2u
alterparam dwell = 0.4u
reset
tran 0.2n 3.1u 0 0.5n
meas tran cross_up when v(diff)=$level_up rise=1 td=2.3u
meas tran switch_up when v(hib)=$level_half fall=1 td=2.3u
meas tran cross_down when v(diff)=$level_down fall=1 td=2.7u
meas tran switch_down when v(hib)=$level_half rise=1 td=2.7u
let delay_up_ns = 1e9*(switch_up - cross_up)
let delay_down_ns = 1e9*(switch_down - cross_down)
echo "delay_up_ns = $&delay_up_ns"
echo "delay_down_ns = $&delay_down_ns"
.endc
.end
