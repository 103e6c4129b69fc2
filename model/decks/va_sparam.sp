va_sparam: s21 and input impedance of the behavioural model at 860 MHz, bias state held

.include lna_model.inc

vsupply vdd 0 1.8
ibias ibias 0 50u
vsource src 0 dc 0 ac 1
rsource src rfin 50
rload rfout 0 50
nlna rfin rfout vdd 0 ibias hi lna_model

.control
ac lin 1 860e6 860e6
let gain = db(2 * v(rfout))
let zin = 50 * v(rfin) / (v(src) - v(rfin))
let rin = real(zin)
let xin = imag(zin)
echo "s21_db = $&gain"
echo "rin_ohm = $&rin"
echo "xin_ohm = $&xin"
.endc
.end
