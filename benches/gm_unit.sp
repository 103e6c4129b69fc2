gm_unit terminal gm of one npn13G2 unit

* small signal only, reltol 1e-4 from the configuration

* 0.2 mA unit
vcollector_low supply_low 0 0.8
vsense_low supply_low collector_low 0
xq_low collector_low base_low 0 0 npn13G2 Nx=1
bservo_low servo_low 0 v = 0.8 + 1e5*(0.2m - i(vsense_low))
rhold_low servo_low hold_low 1k
chold_low hold_low 0 1
vdrive_low base_low hold_low dc 0 ac 1

* 1 mA unit
vcollector_high supply_high 0 0.8
vsense_high supply_high collector_high 0
xq_high collector_high base_high 0 0 npn13G2 Nx=1
bservo_high servo_high 0 v = 0.8 + 1e5*(1m - i(vsense_high))
rhold_high servo_high hold_high 1k
chold_high hold_high 0 1
vdrive_high base_high hold_high dc 0 ac 1

.control
op
let ic_low_ma = 1e3*i(vsense_low)
let ic_high_ma = 1e3*i(vsense_high)
let vbe_low_v = v(base_low)
let vbe_high_v = v(base_high)
echo "ic_low_ma = $&ic_low_ma"
echo "ic_high_ma = $&ic_high_ma"
echo "vbe_low_v = $&vbe_low_v"
echo "vbe_high_v = $&vbe_high_v"

* the servo holds the bias, and its 1 F hold capacitor shorts it at 860 MHz
ac lin 1 860meg 860meg
let gm_0p2ma_ms = 1e3*real(i(vsense_low))
let gm_1ma_ms = 1e3*real(i(vsense_high))
echo "gm_0p2ma_ms = $&gm_0p2ma_ms"
echo "gm_1ma_ms = $&gm_1ma_ms"
.endc

.end
