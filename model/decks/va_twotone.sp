va_twotone: two tones at 840 and 880 MHz into the behavioural model, one power per run

* the same step, window and tolerances as the transistor two-tone bench
.include lna_model.inc
.include stimulus.inc

vsupply vdd 0 1.8
ibias ibias 0 50u
bsource src 0 v = {amplitude} * (sin(2 * pi * 840e6 * time) + sin(2 * pi * 880e6 * time))
rsource src rfin 50
rload rfout 0 50
nlna rfin rfout vdd 0 ibias hi lna_model

.options reltol=1e-6 vntol=1e-9 abstol=1e-14
.control
save v(src) v(rfout)
tran 5p 150n 0 5p
linearize v(src) v(rfout)
set wr_singlescale
set wr_vecnames
wrdata tone.txt v(src) v(rfout)
.endc
.end
