overload_ramp: tone ramped from -50 to 0 dBm and back, loop and overload state closed

* maxstep 40 ps (29 points an rf period), reltol 1e-4 (project options)
.include cells/coil.sp
.include cells/lna_path.sp
.include cells/lna_top.sp

vsupply supply 0 {vdd}
rsupply supply vdd 1
ibias ibias 0 50u

* 860 MHz source, power in dBm on node power
* At 100 dB/us the switch-up, the overload trip and their ways back lie 80 to 170 ns apart, against
* about 20 ns for each decision and the decoder's 50 ns hold.
vpower power 0 pwl(0 -50 0.1u -50 0.6u 0 0.7u 0 1.2u -50 1.5u -50)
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
save v(hi) v(ovl) v(vdd)
tran 40p 1.5u 0 40p
set wr_singlescale
set wr_vecnames
wrdata states.txt v(hi) v(ovl) v(vdd)
.endc
.end
