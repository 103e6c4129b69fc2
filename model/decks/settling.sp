settling: q1's current through a step of the switch control up and back

* maxstep 0.5 ns
.options method=gear

.include @HEADER@
.include @NETLIST@
.include @ROOT@/cells/coil.sp
.include @ROOT@/cells/lna_path.sp

vsupply supply 0 {vdd}
rsupply supply vdd 1
ibias ibias 0 50u
vcontrol control 0 pwl(0 {vdd} @UP@ {vdd} {@UP@+1n} 0 @DOWN@ 0 {@DOWN@+1n} {vdd})
rcontrol control hib 1k
rsource rfin 0 50
rload rfout 0 50
xpath rfin rfout vdd 0 ibias hib 0 vdd det ref pb 0 lna_path
cdet det 0 20f
cref ref 0 20f

.control
save l.xpath.xle.l1#branch
tran 0.5n @STOP@ 0 0.5n
set wr_singlescale
set wr_vecnames
wrdata settling.txt l.xpath.xle.l1#branch
.endc
.end
