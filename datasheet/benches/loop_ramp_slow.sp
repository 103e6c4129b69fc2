loop_ramp_slow: loop_ramp at a quarter of its rate near the trips

* maxstep 20 ns on the trip sweep and 40 ps on the ramp (29 points an rf period), reltol 1e-4 (project options)
.include cells/coil.sp
.include cells/lna_path.sp

.param sweep=1 tone=0

* supply and bias from the operating point, where with no tone the loop rests low
vsupply supply 0 {vdd}
rsupply supply vdd 1
ibias ibias 0 50u

* 860 MHz source, power in dBm on node power
* The same stretches as loop_ramp (-37.2 to -26.4 dBm up, -34 to -41.44 dBm down) at 1.5 dB/us, a quarter of
* its 6 dB/us, with the same fast moves between them. The post script fails a reading where the tone moved
* faster than 2 dB/us over the 100 ns either side.
vpower power 0 pwl(0 -45 0.2u -37.2 7.4u -26.4 7.5u -23 7.8u -34 12.76u -41.44)
bsource src 0 v = {tone} * sqrt(0.4 * pow(10, v(power) / 10)) * sin(2 * pi * 860e6 * time)
rsource src rfin 50
rload rfout 0 50

* the loop of lna_top, with a differential shift between the detector and the comparator for the trip sweep
xpath rfin rfout vdd 0 ibias hib 0 vdd det ref pb 0 lna_path
vshift_p inp det pwl(0 0 1u 0 25u {15m*sweep} 49u 0)
vshift_n inn ref pwl(0 0 1u 0 25u {-15m*sweep} 49u 0)
xcomparator inp inn hi hib vdd 0 pb lna_cmp

* trtol 1 on the sweep, as in the window bench, where a comparator flip at 20 ns steps stalled the core's
* npn13G2 model at the default
.options method=gear trtol=1
.control
save v(src) v(hi) v(vdd) v(inp) v(inn)

* shift swept up and down with no tone, loop closed
* The post script reads the comparator's trips from this sweep, in DET - REF, and reads each switch point
* where DET - REF last passed its trip before HI's edge. HI lags that point by 35 to 45 ns, mostly the
* comparator's slow passage near its trip, which at 6 dB/us widened the hysteresis by about 0.4 dB.
tran 20n 49u 0 20n
let difference = v(inp) - v(inn)
set wr_singlescale
set wr_vecnames
wrdata sweep.txt difference v(hi) v(vdd)

* ramp, shift at zero
alterparam sweep = 0
alterparam tone = 1
reset
option method=trap trtol=7
tran 40p 12.76u 0 40p
let difference = v(inp) - v(inn)
wrdata ramp.txt v(src) v(hi) v(vdd) difference
.endc
.end
