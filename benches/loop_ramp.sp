loop_ramp: tone ramped up through switch-up, then down through switch-down

* maxstep 40 ps (29 points an rf period), reltol 1e-4 (project options)
.include cells/coil.sp
.include cells/lna_path.sp
.include cells/lna_top.sp

* supply and bias from the operating point, where with no tone the loop rests low
vsupply supply 0 {vdd}
rsupply supply vdd 1
ibias ibias 0 50u

* 860 MHz source, power in dBm on node power
* The tone moves at 6 dB/us from -37.2 to -26.4 dBm and from -34 to -41.44 dBm, where the loop switches up
* and down, which keeps the readout lag near 0.3 dB. Between them it moves about 40 dB/us. The post script
* fails an edge where the tone moved faster than 7 dB/us over the 100 ns either side, so an edge outside the
* slow stretches, or within about 6 ns of their ends, fails.
vpower power 0 pwl(0 -45 0.2u -37.2 2u -26.4 2.1u -23 2.4u -34 3.64u -41.44)
bsource src 0 v = sqrt(0.4 * pow(10, v(power) / 10)) * sin(2 * pi * 860e6 * time)
rsource src rfin 50
rload rfout 0 50
xtop rfin rfout vdd 0 ibias hi vdd 0 lna_top

* On a 3.4 us ramp, trapezoidal integration took about 100 s a run against 135 s with gear. Over the four
* corners the switch points of the two differed by at most 0.17 dB, less than the 0.23 dB that gear moved
* from 40 to 60 ps.
.options method=trap
.control
save v(src) v(hi) v(vdd)
tran 40p 3.64u 0 40p
set wr_singlescale
set wr_vecnames
wrdata ramp.txt v(src) v(hi) v(vdd)
.endc
.end
