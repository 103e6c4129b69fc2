loop_ramp: tone ramped up through switch-up, then down through switch-down

* maxstep 20 ns on the trip sweep and 40 ps on the ramp (29 points an rf period), reltol 1e-4 (project options)
.include cells/coil.sp
.include cells/lna_path.sp

.param sweep=1 tone=0

* supply and bias from the operating point, where with no tone the loop rests low
vsupply supply 0 {vdd}
rsupply supply vdd 1
ibias ibias 0 50u

* 860 MHz source, power in dBm on node power
* The tone moves at 6 dB/us from -35.2 to -26.4 dBm and from -34.5 to -39.6 dBm, where the loop switches up
* and down. Between them it turns and moves 40 dB/us, and before them it starts at -37.7 dBm from the
* operating point. The post script fails a reading where the tone moved faster
* than 7 dB/us over the 100 ns either side, so an edge outside the slow stretches, or within about 6 ns of
* their ends, fails. Each stretch holds at least 0.25 us of slow ramp either side of the edges of the corners
* and the 20 samples at tt (up -32.1 to -27.9 dBm, down -35.4 to -37.8 dBm at HI's edge, ss_hot the
* highest switch-up).
vpower power 0 pwl(0 -37.7 0.05u -35.2 1.5167u -26.4 1.7192u -34.5 2.5692u -39.6)
bsource src 0 v = {tone} * sqrt(0.4 * pow(10, v(power) / 10)) * sin(2 * pi * 860e6 * time)
rsource src rfin 50
rload rfout 0 50

* the loop of lna_top, with a differential shift between the detector and the comparator for the trip sweep
* The ramp stays more than 10 dB below the overload trip, so the overload switches are held open and the
* input comparator and the decoder, which add a few ns to HI's edges, are left out to save run time.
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
* On a 3.4 us ramp, trapezoidal integration took about 100 s a run against 135 s with gear. Over the four
* corners the switch points of the two differed by at most 0.17 dB, less than the 0.23 dB that gear moved
* from 40 to 60 ps.
alterparam sweep = 0
alterparam tone = 1
reset
option method=trap trtol=7
tran 40p 2.5692u 0 40p
let difference = v(inp) - v(inn)
wrdata ramp.txt v(src) v(hi) v(vdd) difference
.endc
.end
