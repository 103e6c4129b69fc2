va_step: behavioural model with its loop closed, tone steps from -50 to -20 dBm and back

.include lna_model.inc

vsupply vdd 0 1.8
ibias ibias 0 50u

vpower power 0 pwl(0 -50 1u -50 1.001u -20 2u -20 2.001u -50)
bsource src 0 v = sqrt(0.4 * pow(10, v(power) / 10)) * sin(2 * pi * 860e6 * time)
rsource src rfin 50
rload rfout 0 50
nlna rfin rfout vdd 0 ibias hi lna_model

.control
save v(src) v(rfout) v(hi) v(vdd) vsupply#branch
tran 40p 3u 0 40p
let icore = -vsupply#branch
set wr_singlescale
set wr_vecnames
wrdata step.txt v(src) v(rfout) v(hi) v(vdd) icore
.endc
.end
