loop_ramp: tone ramped up through switch-up, then down through switch-down

* maxstep 40 ps (29 points an rf period), reltol 1e-4 (project options)
.include cells/coil.sp
.include cells/lna_path.sp
.include cells/lna_top.sp

vsupply supply 0 pwl(0 0 1u {vdd})
rsupply supply vdd 1
ibias ibias 0 pwl(0 0 1u 50u)

* 860 MHz source, power in dBm on node power
* 6 dB/us keeps the readout lag near 0.3 dB
vpower power 0 pwl(0 -41 1.5u -41 4.5u -23 8.5u -47)
bsource src 0 v = sqrt(0.4 * pow(10, v(power) / 10)) * sin(2 * pi * 860e6 * time)
rsource src rfin 50
rload rfout 0 50
xtop rfin rfout vdd 0 ibias hi lna_top

.options method=gear
.control
save v(src) v(hi) v(vdd)
tran 40p 8.5u 1.5u 40p
set wr_singlescale
set wr_vecnames
wrdata ramp.txt v(src) v(hi) v(vdd)
.endc
.end
