twotone: intermodulation of the amplifier at high bias, tones at 840 and 880 MHz

* fixed 5 ps step and reltol 1e-6, so the integration error stays far below the -60 dBc products
.include cells/coil.sp
.include cells/lna_path.sp

vsupply vdd_in 0 {vdd}
rsupply vdd_in vdd 1
ibias ibias 0 50u
vcontrol hib_in 0 0
rcontrol hib_in hib 1k

* per-tone source amplitude on node amplitude, set per run below
vamplitude amplitude 0 0.01
bsource src 0 v = v(amplitude) * (sin(2 * pi * 840e6 * time) + sin(2 * pi * 880e6 * time))
rsource src rfin 50
rload rfout 0 50
xpath rfin rfout vdd 0 ibias hib 0 vdd det ref pb 0 lna_path

.options reltol=1e-6 vntol=1e-9 abstol=1e-14
.control
save v(src) v(rfout)
set wr_singlescale
set wr_vecnames

* -35 dBm per tone
alter vamplitude dc = 0.011247
tran 5p 150n 0 5p
linearize v(src) v(rfout)
wrdata tone_35.txt v(src) v(rfout)

* -30 dBm per tone
reset
alter vamplitude dc = 0.020
tran 5p 150n 0 5p
linearize v(src) v(rfout)
wrdata tone_30.txt v(src) v(rfout)
.endc
.end
