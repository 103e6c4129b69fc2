startup_high: comparator preset in the high state with no tone, the loop must fall back low

* maxstep 2 ns, reltol 1e-4 (project options)
.include cells/coil.sp
.include cells/lna_path.sp
.include cells/lna_top.sp

vsupply supply 0 {vdd}
rsupply supply vdd 1
ibias ibias 0 50u
rsource rfin 0 50
rload rfout 0 50
xtop rfin rfout vdd 0 ibias hi ovl 0 0 lna_top

* latch and inverters held in the high state for the operating point, then released
.ic v(xtop.xcmp.latch_p)=0.9 v(xtop.xcmp.latch_n)=0.3 v(xtop.xcmp.decision)={vdd}
+ v(xtop.xcmp.decision_bar)=0 v(hi)={vdd} v(xtop.hib)=0

* 10 Gohm shunts on every node, with which the operating point of two mismatch samples converged
.options method=gear rshunt=1e10
.control
save v(vdd) v(hi) l.xtop.xpath.xle.l1#branch
tran 1n 2u 0 2n
let icore = l.xtop.xpath.xle.l1#branch
meas tran hi_start find v(hi) at=1n
meas tran current_start find icore at=1n
meas tran hi_max max v(hi) from=1.5u to=2u
meas tran vdd_level avg v(vdd) from=1.5u to=2u
let preset_high = hi_start gt 0.9 * vdd_level
let low_state = hi_max lt 0.1 * vdd_level
let current_start_ma = 1e3 * current_start
echo "preset_high = $&preset_high"
echo "current_start_ma = $&current_start_ma"
echo "low_state = $&low_state"
.endc
.end
