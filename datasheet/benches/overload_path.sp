overload_path: the path's input detector under a stepped tone, state 2 or state 3 held

* maxstep 40 ps (29 points an rf period), reltol 1e-4 (project options)
.include cells/coil.sp
.include cells/lna_path.sp

.param overload=0 first=-18

* board supply and ground through a bond on each pin, as in the overload bench
vsupply supply 0 {vdd}
lbond_vdd supply bond_vdd 1n
rbond_vdd bond_vdd vdd 0.1
lbond_vss vss bond_vss 1n
rbond_vss bond_vss 0 0.1
lbond_gin gin bond_gin 1n
rbond_gin bond_gin 0 0.1
ibias ibias 0 50u

* high bias in both states, overload switches as the decoder would drive them
vswitch switch vss 0
rswitch switch hib 1k
vovl ovl vss {overload*vdd}
vovlb ovlb vss {(1-overload)*vdd}

* no tone for 40 ns, then 860 MHz in four 2 dB steps from first, power in dBm on node power
vpower power 0 pwl(0 -80 40n -80 40.1n {first} 80n {first} 80.1n {first+2} 120n {first+2}
+ 120.1n {first+4} 160n {first+4} 160.1n {first+6} 200n {first+6})
bsource src 0 v = sqrt(0.4 * pow(10, v(power) / 10)) * sin(2 * pi * 860e6 * time)
rsource src rfin 50
rload rfout 0 50
xpath rfin rfout vdd vss ibias hib ovl ovlb det ref pb 0 lna_path
xinput rfin idet iref vdd gin pb lna_ind

* comparator input load
* The comparators are left out: with both latches in the deck the operating point failed at tt.
cdet det vss 20f
cref ref vss 20f
cidet idet vss 20f
ciref iref vss 20f

.options method=trap
.control
tran 40p 200n 0 40p
let difference = v(idet) - v(iref)
meas tran rest avg difference from=28.37n to=40n
meas tran level_0 avg difference from=68.37n to=80n
meas tran level_1 avg difference from=108.37n to=120n
meas tran level_2 avg difference from=148.37n to=160n
meas tran level_3 avg difference from=188.37n to=200n
let rise_0_mv = 1e3 * (level_0 - rest)
let rise_1_mv = 1e3 * (level_1 - rest)
let rise_2_mv = 1e3 * (level_2 - rest)
let rise_3_mv = 1e3 * (level_3 - rest)
let rest_mv = 1e3 * rest
echo "rest_mv = $&rest_mv"
echo "rise_0_mv = $&rise_0_mv"
echo "rise_1_mv = $&rise_1_mv"
echo "rise_2_mv = $&rise_2_mv"
echo "rise_3_mv = $&rise_3_mv"
.endc
.end
