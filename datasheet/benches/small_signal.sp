small_signal: S-parameters and noise figure of lna_path against frequency, both bias states

* small signal only, reltol 1e-4 from the configuration
.include cells/coil.sp
.include cells/lna_path.sp

* two-port copies, low bias on ports 1 and 2, high bias on ports 3 and 4
ibias_low ibias_low 0 50u
vsupply_low supply_low 0 {vdd}
rsupply_low supply_low vdd_low 1
vswitch_low switch_low 0 {vdd}
rswitch_low switch_low hib_low 1k
vport1 rfin_low 0 dc 0 ac 1 portnum 1 z0 50
vport2 rfout_low 0 dc 0 ac 0 portnum 2 z0 50
xlow rfin_low rfout_low vdd_low 0 ibias_low hib_low 0 vdd_low det_low ref_low pb_low 0 lna_path
xinput_low rfin_low idet_low iref_low vdd_low 0 pb_low lna_ind

ibias_high ibias_high 0 50u
vsupply_high supply_high 0 {vdd}
rsupply_high supply_high vdd_high 1
vswitch_high switch_high 0 0
rswitch_high switch_high hib_high 1k
vport3 rfin_high 0 dc 0 ac 0 portnum 3 z0 50
vport4 rfout_high 0 dc 0 ac 0 portnum 4 z0 50
xhigh rfin_high rfout_high vdd_high 0 ibias_high hib_high 0 vdd_high det_high ref_high pb_high 0 lna_path
xinput_high rfin_high idet_high iref_high vdd_high 0 pb_high lna_ind

* noise copies with a plain 50 ohm source
ibias_nlow ibias_nlow 0 50u
vsupply_nlow supply_nlow 0 {vdd}
rsupply_nlow supply_nlow vdd_nlow 1
vswitch_nlow switch_nlow 0 {vdd}
rswitch_nlow switch_nlow hib_nlow 1k
vsource_low source_low 0 dc 0 ac 1
rsource_low source_low rfin_nlow 50
rload_low rfout_nlow 0 50
xnlow rfin_nlow rfout_nlow vdd_nlow 0 ibias_nlow hib_nlow 0 vdd_nlow det_nlow ref_nlow pb_nlow 0 lna_path
xinput_nlow rfin_nlow idet_nlow iref_nlow vdd_nlow 0 pb_nlow lna_ind

ibias_nhigh ibias_nhigh 0 50u
vsupply_nhigh supply_nhigh 0 {vdd}
rsupply_nhigh supply_nhigh vdd_nhigh 1
vswitch_nhigh switch_nhigh 0 0
rswitch_nhigh switch_nhigh hib_nhigh 1k
vsource_high source_high 0 dc 0 ac 1
rsource_high source_high rfin_nhigh 50
rload_high rfout_nhigh 0 50
xnhigh rfin_nhigh rfout_nhigh vdd_nhigh 0 ibias_nhigh hib_nhigh 0 vdd_nhigh det_nhigh ref_nhigh pb_nhigh 0 lna_path
xinput_nhigh rfin_nhigh idet_nhigh iref_nhigh vdd_nhigh 0 pb_nhigh lna_ind

* comparator input load
cdet_low det_low 0 20f
cref_low ref_low 0 20f
cdet_high det_high 0 20f
cref_high ref_high 0 20f
cdet_nlow det_nlow 0 20f
cref_nlow ref_nlow 0 20f
cdet_nhigh det_nhigh 0 20f
cref_nhigh ref_nhigh 0 20f

.control
op
let supply_low_ma = -1e3*i(vsupply_low)
let supply_high_ma = -1e3*i(vsupply_high)
let icore_low_ma = 1e3*l.xlow.xle.l1#branch
let icore_high_ma = 1e3*l.xhigh.xle.l1#branch
echo "core_low_ma = $&icore_low_ma"
echo "core_high_ma = $&icore_high_ma"
echo "supply_low_ma = $&supply_low_ma"
echo "supply_high_ma = $&supply_high_ma"
set wr_singlescale
set wr_vecnames

* figures at 860 MHz
sp lin 1 860meg 860meg
let s21_low_db = db(S_2_1)
let s11_low_db = db(S_1_1)
let s22_low_db = db(S_2_2)
let s12_low_db = db(S_1_2)
let s21_high_db = db(S_4_3)
let s11_high_db = db(S_3_3)
let s22_high_db = db(S_4_4)
let s12_high_db = db(S_3_4)
echo "s21_low_db = $&s21_low_db"
echo "s11_low_db = $&s11_low_db"
echo "s22_low_db = $&s22_low_db"
echo "s12_low_db = $&s12_low_db"
echo "s21_high_db = $&s21_high_db"
echo "s11_high_db = $&s11_high_db"
echo "s22_high_db = $&s22_high_db"
echo "s12_high_db = $&s12_high_db"

* curves
sp lin 281 200meg 3g
let s21_low = db(S_2_1)
let s11_low = db(S_1_1)
let s22_low = db(S_2_2)
let s21_high = db(S_4_3)
let s11_high = db(S_3_3)
let s22_high = db(S_4_4)
wrdata sparam.txt s21_low s11_low s22_low s21_high s11_high s22_high

* noise figure, the source resistor rescaled to 290 K
noise v(rfout_nlow) vsource_low lin 1 860meg 860meg 1
let nf_low_db = 10*log10((onoise_spectrum^2 - onoise_rsource_low^2 + 4*1.380649e-23*290*50*(onoise_spectrum/inoise_spectrum)^2)/(4*1.380649e-23*290*50*(onoise_spectrum/inoise_spectrum)^2))
echo "nf_low_db = $&nf_low_db"
noise v(rfout_nhigh) vsource_high lin 1 860meg 860meg 1
let nf_high_db = 10*log10((onoise_spectrum^2 - onoise_rsource_high^2 + 4*1.380649e-23*290*50*(onoise_spectrum/inoise_spectrum)^2)/(4*1.380649e-23*290*50*(onoise_spectrum/inoise_spectrum)^2))
echo "nf_high_db = $&nf_high_db"

* a swept run leaves its integrated plot current, so the spectrum is named
noise v(rfout_nlow) vsource_low lin 141 400meg 1.8g 1
setplot noise4
let nf_low = 10*log10((onoise_spectrum^2 - onoise_rsource_low^2 + 4*1.380649e-23*290*50*(onoise_spectrum/inoise_spectrum)^2)/(4*1.380649e-23*290*50*(onoise_spectrum/inoise_spectrum)^2))
wrdata noise_low.txt nf_low
noise v(rfout_nhigh) vsource_high lin 141 400meg 1.8g 1
setplot noise6
let nf_high = 10*log10((onoise_spectrum^2 - onoise_rsource_high^2 + 4*1.380649e-23*290*50*(onoise_spectrum/inoise_spectrum)^2)/(4*1.380649e-23*290*50*(onoise_spectrum/inoise_spectrum)^2))
wrdata noise_high.txt nf_high
.endc

.end
