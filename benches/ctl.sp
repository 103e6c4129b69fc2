decoder: follow, overload priority, hold after overload, edges into the switch gates

* maxstep 0.5 ns, reltol 1e-4 (project options)
.options method=gear

* supply
vsupply supply 0 pwl(0 0 10n {vdd})
rsupply supply vdd 1

* comparator outputs, 1 ns edges
* UP falls at 170 ns while OVER is high, so the hold after 200 ns runs with UP low.
vup up 0 pwl(0 0 40n 0 41n {vdd} 80n {vdd} 81n 0 120n 0 121n {vdd} 170n {vdd} 171n 0)
vover over 0 pwl(0 0 140n 0 141n {vdd} 200n {vdd} 201n 0 320n 0 321n {vdd} 360n {vdd} 361n 0)

xdecoder up over hi hib ovl ovlb vdd 0 lna_ctl

* hib load: core step switch, collector shunt switch and their wires, as in the cmp bench
xswitch vdd hib vdd vdd sg13_hv_pmos w=400u l=0.45u ng=80 as=120p ad=120p ps=800.6u pd=800.6u
xshunt vdd hib vdd vdd sg13_hv_pmos w=200u l=0.45u ng=40 as=60p ad=60p ps=400.6u pd=400.6u
xwire_switch hib 0 cparasitic c=20f
xwire_shunt hib 0 cparasitic c=20f

* ovl load: attenuator gate, about 0.35 pf, and the flag pin and wire to make 0.6 pf
xattenuator 0 ovl 0 0 sg13_hv_nmos w=200u l=0.45u ng=40 as=60p ad=60p ps=400.6u pd=400.6u
xload_ovl ovl 0 cparasitic c=250f

* ovlb load: load switch gate, about 1.7 pf with its channel on vdd, and 0.8 pf more to make 2.5 pf
xload_switch vdd ovlb vdd vdd sg13_hv_pmos w=1000u l=0.45u ng=200 as=300p ad=300p ps=2000.6u pd=2000.6u
xwire_ovlb ovlb 0 cparasitic c=800f

* hi load: flag pin
xload_hi hi 0 cparasitic c=50f

.control
save v(vdd) v(up) v(over) v(hi) v(hib) v(ovl) v(ovlb)
tran 0.1n 480n 0 0.5n
meas tran supply find v(vdd) at=30n
let half = supply/2
let low_edge = 0.1*supply
let high_edge = 0.9*supply
let top = 0.95*supply
let bottom = 0.05*supply

* levels in each state
meas tran hi_rest find v(hi) at=35n
meas tran hib_rest find v(hib) at=35n
meas tran ovl_rest find v(ovl) at=35n
meas tran ovlb_rest find v(ovlb) at=35n
meas tran hi_up find v(hi) at=70n
meas tran hib_up find v(hib) at=70n
meas tran ovl_up find v(ovl) at=70n
meas tran ovlb_up find v(ovlb) at=70n
meas tran hi_back find v(hi) at=110n
meas tran hib_back find v(hib) at=110n
meas tran ovl_back find v(ovl) at=110n
meas tran ovlb_back find v(ovlb) at=110n
meas tran hi_end find v(hi) at=475n
meas tran hib_end find v(hib) at=475n
meas tran ovl_end find v(ovl) at=475n
meas tran ovlb_end find v(ovlb) at=475n
meas tran hi_both find v(hi) at=165n
meas tran hib_both find v(hib) at=165n
meas tran ovl_both find v(ovl) at=165n
meas tran ovlb_both find v(ovlb) at=165n
meas tran hi_over find v(hi) at=195n
meas tran hib_over find v(hib) at=195n
meas tran ovl_over find v(ovl) at=195n
meas tran ovlb_over find v(ovlb) at=195n
meas tran hi_alone find v(hi) at=350n
meas tran hib_alone find v(hib) at=350n
meas tran ovl_alone find v(ovl) at=350n
meas tran ovlb_alone find v(ovlb) at=350n
let state_one = (hi_rest lt bottom) * (hib_rest gt top) * (ovl_rest lt bottom) * (ovlb_rest gt top)
let state_two = (hi_up gt top) * (hib_up lt bottom) * (ovl_up lt bottom) * (ovlb_up gt top)
let state_back = (hi_back lt bottom) * (hib_back gt top) * (ovl_back lt bottom) * (ovlb_back gt top)
let state_end = (hi_end lt bottom) * (hib_end gt top) * (ovl_end lt bottom) * (ovlb_end gt top)
let follow = state_one * state_two * state_back * state_end
let three_both = (hi_both gt top) * (hib_both lt bottom) * (ovl_both gt top) * (ovlb_both lt bottom)
let three_over = (hi_over gt top) * (hib_over lt bottom) * (ovl_over gt top) * (ovlb_over lt bottom)
let three_alone = (hi_alone gt top) * (hib_alone lt bottom) * (ovl_alone gt top) * (ovlb_alone lt bottom)
let priority = three_both * three_over * three_alone
echo "follow = $&follow"
echo "priority = $&priority"

* hold after each fall of over, up low
meas tran over_fall_first when v(over)=$&half fall=1 td=190n
meas tran hib_rise_first when v(hib)=$&half rise=1 td=190n
meas tran over_fall_second when v(over)=$&half fall=1 td=350n
meas tran hib_rise_second when v(hib)=$&half rise=1 td=350n
let hold_first = 1e9*(hib_rise_first - over_fall_first)
let hold_second = 1e9*(hib_rise_second - over_fall_second)
echo "hold_ns = $&hold_first"
echo "hold_ns = $&hold_second"

* request delay: up both ways, over rising alone
meas tran up_rise when v(up)=$&half rise=1 td=30n
meas tran hib_fall_up when v(hib)=$&half fall=1 td=30n
meas tran up_fall when v(up)=$&half fall=1 td=70n
meas tran hib_rise_up when v(hib)=$&half rise=1 td=70n
meas tran over_rise when v(over)=$&half rise=1 td=310n
meas tran hib_fall_over when v(hib)=$&half fall=1 td=310n
let request_delay = 1e9*max(max(hib_fall_up - up_rise, hib_rise_up - up_fall), hib_fall_over - over_rise)
echo "request_delay_ns = $&request_delay"

* overload outputs after over, both ways
meas tran over_rise_first when v(over)=$&half rise=1 td=130n
meas tran ovl_rise when v(ovl)=$&half rise=1 td=130n
meas tran ovlb_fall when v(ovlb)=$&half fall=1 td=130n
meas tran ovl_fall when v(ovl)=$&half fall=1 td=190n
meas tran ovlb_rise when v(ovlb)=$&half rise=1 td=190n
let overload_rise = max(ovl_rise, ovlb_fall) - over_rise_first
let overload_fall = max(ovl_fall, ovlb_rise) - over_fall_first
let overload_delay = 1e9*max(overload_rise, overload_fall)
echo "overload_delay_ns = $&overload_delay"

* 10 to 90 % edges into the loads
meas tran hib_fall_time trig v(hib) val=$&high_edge fall=1 td=30n targ v(hib) val=$&low_edge fall=1 td=30n
meas tran hib_rise_time trig v(hib) val=$&low_edge rise=1 td=190n targ v(hib) val=$&high_edge rise=1 td=190n
meas tran hi_rise_time trig v(hi) val=$&low_edge rise=1 td=30n targ v(hi) val=$&high_edge rise=1 td=30n
meas tran hi_fall_time trig v(hi) val=$&high_edge fall=1 td=190n targ v(hi) val=$&low_edge fall=1 td=190n
meas tran ovl_rise_time trig v(ovl) val=$&low_edge rise=1 td=130n targ v(ovl) val=$&high_edge rise=1 td=130n
meas tran ovl_fall_time trig v(ovl) val=$&high_edge fall=1 td=190n targ v(ovl) val=$&low_edge fall=1 td=190n
meas tran ovlb_fall_time trig v(ovlb) val=$&high_edge fall=1 td=130n targ v(ovlb) val=$&low_edge fall=1 td=130n
meas tran ovlb_rise_time trig v(ovlb) val=$&low_edge rise=1 td=190n targ v(ovlb) val=$&high_edge rise=1 td=190n
let hib_edge = max(hib_fall_time, hib_rise_time)
let hi_edge = max(hi_rise_time, hi_fall_time)
let overload_edge = max(max(ovl_rise_time, ovl_fall_time), max(ovlb_fall_time, ovlb_rise_time))
let edge = 1e9*max(max(hib_edge, hi_edge), overload_edge)
echo "edge_ns = $&edge"

* largest departure of hib from its rail where it should hold still
meas tran hib_low_up max v(hib) from=50n to=80n
meas tran hib_low_handover max v(hib) from=130n to=225n
meas tran hib_low_alone max v(hib) from=330n to=385n
meas tran hib_high_rest min v(hib) from=30n to=40n
meas tran hib_high_back min v(hib) from=90n to=120n
meas tran hib_high_gap min v(hib) from=305n to=320n
meas tran hib_high_end min v(hib) from=470n to=480n
let hib_rise_most = max(max(hib_low_up, hib_low_handover), hib_low_alone)
let hib_fall_most = supply - min(min(hib_high_rest, hib_high_back), min(hib_high_gap, hib_high_end))
let glitch = max(hib_rise_most, hib_fall_most)/supply
echo "glitch_frac = $&glitch"

* crossings of half the supply after power-up: six on hib, four on ovlb
let hib_level = v(hib) gt half
let ovlb_level = v(ovlb) gt half
let points = length(hib_level)
let start = 0
while time[start] lt 30n
  let start = start + 1
end
let hib_steps = abs(hib_level[start+1,points-1] - hib_level[start,points-2])
let ovlb_steps = abs(ovlb_level[start+1,points-1] - ovlb_level[start,points-2])
let edges = floor(mean(hib_steps)*length(hib_steps) + 0.5)
let overload_edges = floor(mean(ovlb_steps)*length(ovlb_steps) + 0.5)
echo "edges = $&edges"
echo "overload_edges = $&overload_edges"
.endc
.end
