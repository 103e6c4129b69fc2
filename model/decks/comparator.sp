comparator: trip points and delay of lna_cmp, input-referred on DET - REF

* maxstep 2 ns on the sweep and 0.5 ns on the steps
.options method=gear

.include @HEADER@
.include @NETLIST@

.param common=@COMMON@ ramp=4u step_low=-12.5m step_high=12.5m
.param start=1.5u peak={start+0.1u+ramp} valley={peak+ramp}
.param low_edge={valley+0.5u} high_edge={low_edge+1u} back_edge={high_edge+1u} finish={back_edge+1u}

* supply and reference
vsupply supply 0 pwl(0 0 1u {vdd})
rsupply supply vdd 1
ibias pb 0 50u
xreference pb pb vdd vdd sg13_hv_pmos w=64u l=1u ng=16 as=19.2p ad=19.2p ps=128.6u pd=128.6u

* differential input through the detector's filter resistance and capacitance
vdiff diff_source 0 pwl(0 -10m {start} -10m {peak} 10m {valley} -10m {low_edge} -10m {low_edge+1n} {step_low}
+ {high_edge} {step_low} {high_edge+1n} {step_high} {back_edge} {step_high} {back_edge+1n} {step_low} {finish} {step_low})
bplus source_p 0 v={common}+v(diff_source)/2
bminus source_n 0 v={common}-v(diff_source)/2
rplus source_p inp 8k
rminus source_n inn 8k
xfilter_p inp 0 cap_cmim w=25.8u l=25.8u
xfilter_n inn 0 cap_cmim w=25.8u l=25.8u
bdiff diff 0 v=v(inp)-v(inn)

xcomparator inp inn hi hib vdd 0 pb lna_cmp

* loads: the core switch and the collector shunt switch on hib, 50 ff on hi
xswitch vdd hib vdd vdd sg13_hv_pmos w=400u l=0.45u ng=80 as=120p ad=120p ps=800.6u pd=800.6u
xshunt vdd hib vdd vdd sg13_hv_pmos w=200u l=0.45u ng=40 as=60p ad=60p ps=400.6u pd=400.6u
xwire_hib hib 0 cparasitic c=20f
xload_hi hi 0 cparasitic c=50f

.control
save v(vdd) v(diff) v(hib)

* slow triangle from power-up with no signal
tran 1n 10.1u 0 2n
meas tran supply find v(vdd) at=1.4u
let half = supply/2
meas tran time_up when v(hib)=$&half fall=1 td=1.5u
meas tran time_down when v(hib)=$&half rise=1 td=$&time_up
meas tran level_at_up find v(diff) at=$&time_up
meas tran level_at_down find v(diff) at=$&time_down
echo "trip_up = $&level_at_up"
echo "trip_down = $&level_at_down"

* steps of 10 mV past the trip points
set level_up = $&level_at_up
set level_down = $&level_at_down
set level_half = $&half
let high_level = level_at_up + 10m
let low_level = level_at_down - 10m
alterparam step_high = $&high_level
alterparam step_low = $&low_level
alterparam ramp = 0.2u
reset
tran 0.2n 5.5u 0 0.5n
meas tran cross_up when v(diff)=$level_up rise=1 td=3.5u
meas tran switch_up when v(hib)=$level_half fall=1 td=3.5u
meas tran cross_down when v(diff)=$level_down fall=1 td=4.5u
meas tran switch_down when v(hib)=$level_half rise=1 td=4.5u
let delay_up = switch_up - cross_up
let delay_down = switch_down - cross_down
echo "delay_up = $&delay_up"
echo "delay_down = $&delay_down"
.endc
.end
