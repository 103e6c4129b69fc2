path: operating point and small signal of lna_path in both bias states

.include @HEADER@
.include @NETLIST@
.include @ROOT@/cells/coil.sp
.include @ROOT@/cells/lna_path.sp

* supply and bias
vsupply supply 0 {vdd}
ibias_low ibias_low 0 50u
ibias_high ibias_high 0 50u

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

* comparator input load
cdet_low det_low 0 20f
cref_low ref_low 0 20f
cdet_high det_high 0 20f
cref_high ref_high 0 20f

* test currents into node x and into q1's collector, off until their own ac run
ix_low 0 xlow.xcore.x dc 0 ac 0
ix_high 0 xhigh.xcore.x dc 0 ac 0
icollector_low 0 xlow.xcore.cascode dc 0 ac 0
icollector_high 0 xhigh.xcore.cascode dc 0 ac 0

.control
op
let vbe_low = v(xlow.b) - v(xlow.e)
let vbe_high = v(xhigh.b) - v(xhigh.e)
let vce_low = v(xlow.xcore.cascode) - v(xlow.e)
let vce_high = v(xhigh.xcore.cascode) - v(xhigh.e)
let ie_low = l.xlow.xle.l1#branch
let ie_high = l.xhigh.xle.l1#branch
let vx_low = v(xlow.xcore.x)
let vx_high = v(xhigh.xcore.x)
let vb_low = v(xlow.b)
let vb_high = v(xhigh.b)
let detector_low = v(det_low) - v(ref_low)
let common_low = v(ref_low)
echo "vbe_low = $&vbe_low"
echo "vbe_high = $&vbe_high"
echo "vce_low = $&vce_low"
echo "vce_high = $&vce_high"
echo "ie_low = $&ie_low"
echo "ie_high = $&ie_high"
echo "vx_low = $&vx_low"
echo "vx_high = $&vx_high"
echo "vb_low = $&vb_low"
echo "vb_high = $&vb_high"
echo "detector_low = $&detector_low"
echo "common_low = $&common_low"

* two-port at 860 MHz
sp lin 1 860meg 860meg
let s21_low_re = real(S_2_1)
let s21_low_im = imag(S_2_1)
let s11_low_re = real(S_1_1)
let s11_low_im = imag(S_1_1)
let s22_low_re = real(S_2_2)
let s22_low_im = imag(S_2_2)
let s21_high_re = real(S_4_3)
let s21_high_im = imag(S_4_3)
let s11_high_re = real(S_3_3)
let s11_high_im = imag(S_3_3)
let s22_high_re = real(S_4_4)
let s22_high_im = imag(S_4_4)
echo "s21_low_re = $&s21_low_re"
echo "s21_low_im = $&s21_low_im"
echo "s11_low_re = $&s11_low_re"
echo "s11_low_im = $&s11_low_im"
echo "s22_low_re = $&s22_low_re"
echo "s22_low_im = $&s22_low_im"
echo "s21_high_re = $&s21_high_re"
echo "s21_high_im = $&s21_high_im"
echo "s11_high_re = $&s11_high_re"
echo "s11_high_im = $&s11_high_im"
echo "s22_high_re = $&s22_high_re"
echo "s22_high_im = $&s22_high_im"

* impedance of node x at the difference frequency and the tones
alter vport1 acmag = 0
alter ix_low acmag = 1
alter ix_high acmag = 1
ac lin 1 40meg 40meg
let zx_low_40_re = real(v(xlow.xcore.x))
echo "zx_low_40_re = $&zx_low_40_re"
let zx_low_40_im = imag(v(xlow.xcore.x))
echo "zx_low_40_im = $&zx_low_40_im"
let zx_high_40_re = real(v(xhigh.xcore.x))
echo "zx_high_40_re = $&zx_high_40_re"
let zx_high_40_im = imag(v(xhigh.xcore.x))
echo "zx_high_40_im = $&zx_high_40_im"
ac lin 1 860meg 860meg
let zx_low_860_re = real(v(xlow.xcore.x))
echo "zx_low_860_re = $&zx_low_860_re"
let zx_low_860_im = imag(v(xlow.xcore.x))
echo "zx_low_860_im = $&zx_low_860_im"
let zx_high_860_re = real(v(xhigh.xcore.x))
echo "zx_high_860_re = $&zx_high_860_re"
let zx_high_860_im = imag(v(xhigh.xcore.x))
echo "zx_high_860_im = $&zx_high_860_im"

* output network, rfout over q1's collector current; the test current is minus that current
alter ix_low acmag = 0
alter ix_high acmag = 0
alter icollector_low acmag = 1
alter icollector_high acmag = 1
ac lin 5 800meg 880meg
let zt_low_800_re = -real(v(rfout_low)[0])
let zt_low_800_im = -imag(v(rfout_low)[0])
let zt_low_840_re = -real(v(rfout_low)[2])
let zt_low_840_im = -imag(v(rfout_low)[2])
let zt_low_860_re = -real(v(rfout_low)[3])
let zt_low_860_im = -imag(v(rfout_low)[3])
let zt_low_880_re = -real(v(rfout_low)[4])
let zt_low_880_im = -imag(v(rfout_low)[4])
let zt_high_800_re = -real(v(rfout_high)[0])
let zt_high_800_im = -imag(v(rfout_high)[0])
let zt_high_840_re = -real(v(rfout_high)[2])
let zt_high_840_im = -imag(v(rfout_high)[2])
let zt_high_860_re = -real(v(rfout_high)[3])
let zt_high_860_im = -imag(v(rfout_high)[3])
let zt_high_880_re = -real(v(rfout_high)[4])
let zt_high_880_im = -imag(v(rfout_high)[4])
echo "zt_low_800_re = $&zt_low_800_re"
echo "zt_low_800_im = $&zt_low_800_im"
echo "zt_low_840_re = $&zt_low_840_re"
echo "zt_low_840_im = $&zt_low_840_im"
echo "zt_low_860_re = $&zt_low_860_re"
echo "zt_low_860_im = $&zt_low_860_im"
echo "zt_low_880_re = $&zt_low_880_re"
echo "zt_low_880_im = $&zt_low_880_im"
echo "zt_high_800_re = $&zt_high_800_re"
echo "zt_high_800_im = $&zt_high_800_im"
echo "zt_high_840_re = $&zt_high_840_re"
echo "zt_high_840_im = $&zt_high_840_im"
echo "zt_high_860_re = $&zt_high_860_re"
echo "zt_high_860_im = $&zt_high_860_im"
echo "zt_high_880_re = $&zt_high_880_re"
echo "zt_high_880_im = $&zt_high_880_im"
.endc
.end
