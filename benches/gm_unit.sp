gm_unit terminal gm of one npn13G2 unit

* small signal only, reltol 1e-4 from the configuration
* the collector sits 1 V below the supply, as Q1's does under the cascode
* (one cascode Vbe and the 70 mV base drop below VDD): 0.8 V at 1.8 V.
* The base voltage is found by a fixed count of Newton steps on the
* exponential law, Vbe += Vt ln(Ic_target / Ic), and the run fails if the
* current is not within 0.1 % of its target after them.

* 0.2 mA unit
vcollector_low supply_low 0 {vdd-1.0}
vsense_low supply_low collector_low 0
xq_low collector_low base_low 0 0 npn13G2 Nx=1
vbase_low base_low 0 dc 0.85 ac 1

* 1 mA unit
vcollector_high supply_high 0 {vdd-1.0}
vsense_high supply_high collector_high 0
xq_high collector_high base_high 0 0 npn13G2 Nx=1
vbase_high base_high 0 dc 0.85 ac 1

.control
* 26 mV for every corner: the step is under- or over-relaxed away from 27 C,
* by at most a factor of 1.3, and still converges within the count
let vt = 0.026
let vb_low = 0.85
let vb_high = 0.85
let step = 0
while step < 40
  op
  let ic_l = i(vsense_low)
  let ic_h = i(vsense_high)
  if ic_l < 1e-9
    let ic_l = 1e-9
  end
  if ic_h < 1e-9
    let ic_h = 1e-9
  end
  let vb_low = vb_low + vt*ln(0.2m/ic_l)
  let vb_high = vb_high + vt*ln(1m/ic_h)
  alter vbase_low dc = $&vb_low
  alter vbase_high dc = $&vb_high
  let step = step + 1
end
op
let ic_low_ma = 1e3*i(vsense_low)
let ic_high_ma = 1e3*i(vsense_high)
let vbe_low_v = v(base_low)
let vbe_high_v = v(base_high)
echo "ic_low_ma = $&ic_low_ma"
echo "ic_high_ma = $&ic_high_ma"
echo "vbe_low_v = $&vbe_low_v"
echo "vbe_high_v = $&vbe_high_v"
let err_low = abs(ic_low_ma/0.2 - 1)
let err_high = abs(ic_high_ma/1 - 1)
if err_low > 1e-3
  echo "ERROR gm_unit: 0.2 mA bias not reached"
  quit 1
end
if err_high > 1e-3
  echo "ERROR gm_unit: 1 mA bias not reached"
  quit 1
end

ac lin 1 860meg 860meg
let gm_0p2ma_ms = 1e3*real(i(vsense_low))
let gm_1ma_ms = 1e3*real(i(vsense_high))
echo "gm_0p2ma_ms = $&gm_0p2ma_ms"
echo "gm_1ma_ms = $&gm_1ma_ms"
.endc

.end
