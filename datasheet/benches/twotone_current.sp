twotone_current: two-tone intermodulation of the high-bias path with its current scaled by IBIAS

* the twotone bench's deck, with the reference current stepped in place of the fixed 50 uA. HIB stays low, so
* the high state's network (collector shunt switched in) is held while Q1's current scales with IBIAS.
* fixed 5 ps step and reltol 1e-6, as the twotone bench, so the integration error stays far below the products
.include cells/coil.sp
.include cells/lna_path.sp

vsupply vdd_in 0 {vdd}
rsupply vdd_in vdd 1
* IBIAS in uA; alterparam holds through each reset, which re-reads the deck and drops an alter
.param ibias_ua = 50
ibias ibias 0 {ibias_ua * 1e-6}
vcontrol hib_in 0 0
rcontrol hib_in hib 1k

* per-tone source amplitude on node amplitude, set per run below
vamplitude amplitude 0 0.01
bsource src 0 v = v(amplitude) * (sin(2 * pi * 840e6 * time) + sin(2 * pi * 880e6 * time))
rsource src rfin 50
rload rfout 0 50
xpath rfin rfout vdd 0 ibias hib 0 vdd det ref pb 0 lna_path

.options reltol=1e-6 vntol=1e-9 abstol=1e-14
.control
save v(src) v(rfout) v(xpath.e)
set wr_singlescale
set wr_vecnames

* IBIAS in uA: 10 uA gives about 2 mA, 50 uA the high state's 10 mA
foreach ib 10 12 15 18 20 25 30 40 50
  alterparam ibias_ua = $ib
  reset

  * Q1's emitter current from the DC drop on Le's series resistance (2 pi 860 MHz 1 nH / 10, cells/coil.sp)
  op
  let emitter_ma = 1e3 * v(xpath.e) / (2 * pi * 860e6 * 1e-9 / 10)
  echo "emitter_ma_$ib = $&emitter_ma"

  * -35 dBm per tone
  reset
  alter vamplitude dc = 0.011247
  tran 5p 150n 0 5p
  meas tran emitter_drop avg v(xpath.e) from=100n to=150n
  let emitter_tran_ma = 1e3 * emitter_drop / (2 * pi * 860e6 * 1e-9 / 10)
  echo "emitter_tran_ma_35_$ib = $&emitter_tran_ma"
  linearize v(src) v(rfout)
  wrdata tone_35_{$ib}.txt v(src) v(rfout)

  * -30 dBm per tone
  reset
  alter vamplitude dc = 0.020
  tran 5p 150n 0 5p
  meas tran emitter_drop avg v(xpath.e) from=100n to=150n
  let emitter_tran_ma = 1e3 * emitter_drop / (2 * pi * 860e6 * 1e-9 / 10)
  echo "emitter_tran_ma_30_$ib = $&emitter_tran_ma"
  linearize v(src) v(rfout)
  wrdata tone_30_{$ib}.txt v(src) v(rfout)
end
.endc
.end
