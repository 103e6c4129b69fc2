va_ramp: behavioural model with its loop closed, 860 MHz tone ramped up across the window and down

.include lna_model.inc

vsupply vdd 0 1.8
ibias ibias 0 50u

* 3 dB/us, half the transistor ramp's rate, for a smaller readout lag
vpower power 0 pwl(0 -45 10u -15 20u -45)
bsource src 0 v = sqrt(0.4 * pow(10, v(power) / 10)) * sin(2 * pi * 860e6 * time)
rsource src rfin 50
rload rfout 0 50
nlna rfin rfout vdd 0 ibias hi lna_model

.control
save v(src) v(rfout) v(hi) v(vdd)
tran 40p 20u 0 40p
set wr_singlescale
set wr_vecnames
wrdata ramp.txt v(src) v(rfout) v(hi) v(vdd)
.endc
.end
