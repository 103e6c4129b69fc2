va_trip: comparator trips of the behavioural model under a slow 860 MHz ramp, bias held low

.include lna_model.inc

vsupply vdd 0 1.8
ibias ibias 0 50u

* power in dBm on node power, up across the window and back
vpower power 0 pwl(0 -34 3u -25 6u -34)
bsource src 0 v = sqrt(0.4 * pow(10, v(power) / 10)) * sin(2 * pi * 860e6 * time)
rsource src rfin 50
rload rfout 0 50
nlna rfin rfout vdd 0 ibias hi lna_model

.control
save v(hi) v(vdd) v(nlna#filter) v(power)
tran 40p 6u 0 40p
set wr_singlescale
set wr_vecnames
wrdata trip.txt v(hi) v(vdd) v(nlna#filter) v(power)
.endc
.end
