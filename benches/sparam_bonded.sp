sparam_bonded two-port of lna_path in both bias states, every supply and ground pin bonded

* small signal only, reltol 1e-4 from the configuration
.include cells/coil.sp
.include cells/lna_path.sp

* The board's supply and ground are the ideal source and node 0. VDD, VSS and the input detector's
* ground GIN reach them through a bond each. The degeneration coil returns to the board's ground and
* takes in the bond of its own pin, and the load coil runs between two pins of the IP.
vsupply supply 0 {vdd}

* low bias copy, ports 1 and 2
lbond_vdd_low supply bond_vdd_low 1n
rbond_vdd_low bond_vdd_low vdd_low 0.1
lbond_vss_low vss_low bond_vss_low 1n
rbond_vss_low bond_vss_low 0 0.1
lbond_gin_low gin_low bond_gin_low 1n
rbond_gin_low bond_gin_low 0 0.1
ibias_low ibias_low 0 50u
vswitch_low switch_low vss_low {vdd}
rswitch_low switch_low hib_low 1k
vport1 rfin_low 0 dc 0 ac 1 portnum 1 z0 50
vport2 rfout_low 0 dc 0 ac 0 portnum 2 z0 50
xlow rfin_low rfout_low vdd_low vss_low ibias_low hib_low vss_low vdd_low det_low ref_low pb_low 0 lna_path
xinput_low rfin_low idet_low iref_low vdd_low gin_low pb_low lna_ind

* high bias copy, ports 3 and 4
lbond_vdd_high supply bond_vdd_high 1n
rbond_vdd_high bond_vdd_high vdd_high 0.1
lbond_vss_high vss_high bond_vss_high 1n
rbond_vss_high bond_vss_high 0 0.1
lbond_gin_high gin_high bond_gin_high 1n
rbond_gin_high bond_gin_high 0 0.1
ibias_high ibias_high 0 50u
vswitch_high switch_high vss_high 0
rswitch_high switch_high hib_high 1k
vport3 rfin_high 0 dc 0 ac 0 portnum 3 z0 50
vport4 rfout_high 0 dc 0 ac 0 portnum 4 z0 50
xhigh rfin_high rfout_high vdd_high vss_high ibias_high hib_high vss_high vdd_high det_high ref_high pb_high 0 lna_path
xinput_high rfin_high idet_high iref_high vdd_high gin_high pb_high lna_ind

* comparator input load
cdet_low det_low vss_low 20f
cref_low ref_low vss_low 20f
cdet_high det_high vss_high 20f
cref_high ref_high vss_high 20f

.control
op

* figures at 860 MHz
sp lin 1 860meg 860meg
let s21_low_db = db(S_2_1)
let s11_low_db = db(S_1_1)
let s22_low_db = db(S_2_2)
let s21_high_db = db(S_4_3)
let s11_high_db = db(S_3_3)
let s22_high_db = db(S_4_4)
echo "s21_low_db = $&s21_low_db"
echo "s11_low_db = $&s11_low_db"
echo "s11_high_db = $&s11_high_db"
echo "s21_high_db = $&s21_high_db"
echo "s22_low_db = $&s22_low_db"
echo "s22_high_db = $&s22_high_db"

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
let s22_min_low_mhz = 1e-6*vecmax(hertz*(s22_low eq vecmin(s22_low)))
let s22_min_high_mhz = 1e-6*vecmax(hertz*(s22_high eq vecmin(s22_high)))
echo "s22_min_low_mhz = $&s22_min_low_mhz"
echo "s22_min_high_mhz = $&s22_min_high_mhz"
.endc

.end
