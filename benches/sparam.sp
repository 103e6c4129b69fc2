sparam two-port of lna_path in both bias states and in the overload state

* small signal only, reltol 1e-4 from the configuration
.include cells/coil.sp
.include cells/lna_path.sp

* supply and bias
vsupply supply 0 {vdd}
ibias_low ibias_low 0 50u
ibias_high ibias_high 0 50u
ibias_overload ibias_overload 0 50u

* low bias copy, ports 1 and 2
rsupply_low supply vdd_low 1
vswitch_low switch_low 0 {vdd}
rswitch_low switch_low hib_low 1k
vport1 rfin_low 0 dc 0 ac 1 portnum 1 z0 50
vport2 rfout_low 0 dc 0 ac 0 portnum 2 z0 50
xlow rfin_low rfout_low vdd_low 0 ibias_low hib_low 0 vdd_low det_low ref_low pb_low 0 lna_path
xinput_low rfin_low idet_low iref_low vdd_low 0 pb_low lna_ind

* high bias copy, ports 3 and 4
rsupply_high supply vdd_high 1
vswitch_high switch_high 0 0
rswitch_high switch_high hib_high 1k
vport3 rfin_high 0 dc 0 ac 0 portnum 3 z0 50
vport4 rfout_high 0 dc 0 ac 0 portnum 4 z0 50
xhigh rfin_high rfout_high vdd_high 0 ibias_high hib_high 0 vdd_high det_high ref_high pb_high 0 lna_path
xinput_high rfin_high idet_high iref_high vdd_high 0 pb_high lna_ind

* overload copy, ports 5 and 6
vsupply_overload supply_overload 0 {vdd}
rsupply_overload supply_overload vdd_overload 1
vswitch_overload switch_overload 0 0
rswitch_overload switch_overload hib_overload 1k
vovl_overload ovl_overload 0 {vdd}
vovlb_overload ovlb_overload 0 0
vport5 rfin_overload 0 dc 0 ac 0 portnum 5 z0 50
vport6 rfout_overload 0 dc 0 ac 0 portnum 6 z0 50
xoverload rfin_overload rfout_overload vdd_overload 0 ibias_overload hib_overload ovl_overload ovlb_overload det_overload ref_overload pb_overload 0 lna_path
xinput_overload rfin_overload idet_overload iref_overload vdd_overload 0 pb_overload lna_ind

* comparator input load
cdet_low det_low 0 20f
cref_low ref_low 0 20f
cdet_high det_high 0 20f
cref_high ref_high 0 20f
cdet_overload det_overload 0 20f
cref_overload ref_overload 0 20f

.control
op
let ic_low_ma = -1e3*i(vsupply)
echo "supply_ma = $&ic_low_ma"

* figures at 860 MHz
sp lin 1 860meg 860meg
let s21_low_db = db(S_2_1)
let s11_low_db = db(S_1_1)
let s22_low_db = db(S_2_2)
let s21_high_db = db(S_4_3)
let s11_high_db = db(S_3_3)
let s22_high_db = db(S_4_4)
let re_zin_low_ohm = real(50*(1 + S_1_1)/(1 - S_1_1))
let re_zin_high_ohm = real(50*(1 + S_3_3)/(1 - S_3_3))
let im_zin_low_ohm = imag(50*(1 + S_1_1)/(1 - S_1_1))
let im_zin_high_ohm = imag(50*(1 + S_3_3)/(1 - S_3_3))
echo "s21_low_db = $&s21_low_db"
echo "s11_low_db = $&s11_low_db"
echo "s11_high_db = $&s11_high_db"
echo "s21_high_db = $&s21_high_db"
echo "s22_low_db = $&s22_low_db"
echo "s22_high_db = $&s22_high_db"
let s21_overload_db = db(S_6_5)
let s11_overload_db = db(S_5_5)
echo "s21_overload_db = $&s21_overload_db"
echo "s11_overload_db = $&s11_overload_db"
let gain_step_db = s21_high_db - s21_low_db
echo "gain_step_db = $&gain_step_db"
echo "re_zin_low_ohm = $&re_zin_low_ohm"
echo "re_zin_high_ohm = $&re_zin_high_ohm"
echo "im_zin_low_ohm = $&im_zin_low_ohm"
echo "im_zin_high_ohm = $&im_zin_high_ohm"

* edwards-sinsky mu over the band
sp dec 40 50meg 20g
let delta_low = S_1_1*S_2_2 - S_1_2*S_2_1
let conj_low = real(S_1_1) - j(imag(S_1_1))
let mu_low = (1 - mag(S_1_1)^2)/(mag(S_2_2 - delta_low*conj_low) + mag(S_1_2*S_2_1))
let delta_high = S_3_3*S_4_4 - S_3_4*S_4_3
let conj_high = real(S_3_3) - j(imag(S_3_3))
let mu_high = (1 - mag(S_3_3)^2)/(mag(S_4_4 - delta_high*conj_high) + mag(S_3_4*S_4_3))
let mu_low_min = vecmin(mu_low)
let mu_high_min = vecmin(mu_high)
echo "mu_low_min = $&mu_low_min"
echo "mu_high_min = $&mu_high_min"

* mu in band and out of band apart
let hertz = real(frequency)
let out_of_band = (hertz lt 0.5e9) or (hertz gt 2e9)
let mu_low_in_band = vecmin(mu_low + 1e6*out_of_band)
let mu_high_in_band = vecmin(mu_high + 1e6*out_of_band)
let mu_low_out_of_band = vecmin(mu_low + 1e6*(1 - out_of_band))
let mu_high_out_of_band = vecmin(mu_high + 1e6*(1 - out_of_band))
echo "mu_low_in_band = $&mu_low_in_band"
echo "mu_high_in_band = $&mu_high_in_band"
echo "mu_low_out_of_band = $&mu_low_out_of_band"
echo "mu_high_out_of_band = $&mu_high_out_of_band"
wrdata mu_trace mu_low mu_high mag(S_1_1) mag(S_2_2) mag(S_2_1) mag(S_1_2)

* centre of the output match
sp lin 501 600meg 1.1g
let hertz = real(frequency)
let s22_low = mag(S_2_2)
let s22_high = mag(S_4_4)
let s21_low = mag(S_2_1)
let s21_high = mag(S_4_3)
let s22_min_low_mhz = 1e-6*vecmax(hertz*(s22_low eq vecmin(s22_low)))
let s22_min_high_mhz = 1e-6*vecmax(hertz*(s22_high eq vecmin(s22_high)))
let s21_peak_low_mhz = 1e-6*vecmax(hertz*(s21_low eq vecmax(s21_low)))
let s21_peak_high_mhz = 1e-6*vecmax(hertz*(s21_high eq vecmax(s21_high)))
let s22_min_low_db = db(vecmin(s22_low))
let s22_min_high_db = db(vecmin(s22_high))
echo "s22_min_low_mhz = $&s22_min_low_mhz"
echo "s22_min_high_mhz = $&s22_min_high_mhz"
echo "s21_peak_low_mhz = $&s21_peak_low_mhz"
echo "s21_peak_high_mhz = $&s21_peak_high_mhz"
echo "s22_min_low_db = $&s22_min_low_db"
echo "s22_min_high_db = $&s22_min_high_db"
.endc

.end
