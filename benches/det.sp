lna_det detector bench

* maxstep 25 ps (46 points a period), reltol 1e-4
.options method=gear reltol=1e-4

* supply
vsupply supply 0 pwl(0 0 1u {vdd})
rsupply supply vdd 1

* bias reference as in the core
* the sink ramps in behind the supply so that PB never falls below ground
ibias pb 0 pwl(0 0 0.7u 0 1u 50u)
xmp_bias pb pb vdd vdd sg13_hv_pmos w=64u l=1u ng=16 as=19.2p ad=19.2p ps=128.6u pd=128.6u

* collector drive
vstep step 0 pwl(0 0 1.5u 0 1.51u 0.1 1.71u 0.1 1.72u 0)
venvelope envelope 0 pwl(0 0 1.9u 0 1.905u 16.5m 2.05u 16.5m 2.055u 33m 2.2u 33m 2.205u 66m 2.35u 66m 2.352u 0)
bdrive drive 0 v = v(vdd) - 0.04 - v(step) + v(envelope)*sin(2*3.14159265358979*860e6*time)
rdrive drive c 40

xdut c det ref vdd 0 pb lna_det

* comparator input pair as load
xmp_tail tail pb vdd vdd sg13_hv_pmos w=4u l=1u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
xmp_inp outn det tail vdd sg13_hv_pmos w=8u l=1u ng=2 as=2.4p ad=2.4p ps=16.6u pd=16.6u
xmp_inn outp ref tail vdd sg13_hv_pmos w=8u l=1u ng=2 as=2.4p ad=2.4p ps=16.6u pd=16.6u
xr_loadn outn 0 0 rppd w=0.5u l=38u b=0
xr_loadp outp 0 0 rppd w=0.5u l=38u b=0
cdet det 0 20f
cref ref 0 20f

.control
save det ref c vdd xdut.base_det xdut.base_ref xdut.rail xdut.emitter_det xdut.emitter_ref xdut.diode xdut.bias
tran 25p 2.5u 0 25p

* rest
meas tran det_rest avg v(det) from=1.45u to=1.5u
meas tran ref_rest avg v(ref) from=1.45u to=1.5u
let offset = det_rest - ref_rest

* bias step on the collector
let difference = v(det) - v(ref)
meas tran kick_high max difference from=1.5u to=1.9u
meas tran kick_low min difference from=1.5u to=1.9u
let kick = max(abs(kick_high - offset), abs(kick_low - offset))

* tone levels, averaged over 20 periods
meas tran det_16mv avg v(det) from=2.0267u to=2.05u
meas tran det_33mv avg v(det) from=2.1767u to=2.2u
meas tran det_66mv avg v(det) from=2.3267u to=2.35u
meas tran ref_16mv avg v(ref) from=2.0267u to=2.05u
meas tran ref_33mv avg v(ref) from=2.1767u to=2.2u
meas tran ref_66mv avg v(ref) from=2.3267u to=2.35u
meas tran c_amplitude pp v(c) from=2.1767u to=2.2u
meas tran base_amplitude pp v(xdut.base_det) from=2.1767u to=2.2u
meas tran replica_amplitude pp v(xdut.base_ref) from=2.1767u to=2.2u
let replica_loss = 20*log10(replica_amplitude/base_amplitude)
let rise_16 = det_16mv - det_rest
let rise_33 = det_33mv - det_rest
let rise_66 = det_66mv - det_rest

* collector amplitude for +2.5 mV, log-log between the bracketing levels
let margin = 2.5m - offset
let net_16 = det_16mv - ref_16mv - offset
let net_33 = det_33mv - ref_33mv - offset
let net_66 = det_66mv - ref_66mv - offset
let low_amplitude = 16.5m
let low_net = net_16
let high_amplitude = 33m
let high_net = net_33
if net_33 < margin
  let low_amplitude = 33m
  let low_net = net_33
  let high_amplitude = 66m
  let high_net = net_66
end
let slope = ln(high_net/low_net)/ln(high_amplitude/low_amplitude)
let trip = low_amplitude*exp(ln(margin/low_net)/slope)*c_amplitude/(2*33m)

* discharge after the tone
meas tran peak_time max_at v(det) from=2.35u to=2.5u
let settled = det_rest + 1m
meas tran back_time when v(det)=$&settled fall=1 from=2.35u
let fall = back_time - peak_time

* largest follower and diode vce
let vce_rail = v(vdd) - v(xdut.rail)
let vce_det = v(xdut.rail) - v(xdut.emitter_det)
let vce_ref = v(xdut.rail) - v(xdut.emitter_ref)
meas tran vce_rail_max max vce_rail from=1.2u to=2.5u
meas tran vce_det_max max vce_det from=1.2u to=2.5u
meas tran vce_ref_max max vce_ref from=1.2u to=2.5u
meas tran vce_diode_max max v(xdut.diode) from=1.2u to=2.5u
let vce_max = max(max(vce_rail_max, vce_det_max), max(vce_ref_max, vce_diode_max))

meas tran rail_rest avg v(xdut.rail) from=1.45u to=1.5u
meas tran bias_rest avg v(xdut.bias) from=1.45u to=1.5u
meas tran diode_rest avg v(xdut.diode) from=1.45u to=1.5u
meas tran emitter_rest avg v(xdut.emitter_det) from=1.45u to=1.5u

echo "det_rest_v = $&det_rest"
echo "ref_rest_v = $&ref_rest"
let offset_mv = 1e3*offset
echo "offset_mv = $&offset_mv"
let rise_16mv_mv = 1e3*rise_16
let rise_33mv_mv = 1e3*rise_33
let rise_66mv_mv = 1e3*rise_66
echo "rise_16mv_mv = $&rise_16mv_mv"
echo "rise_33mv_mv = $&rise_33mv_mv"
echo "rise_66mv_mv = $&rise_66mv_mv"
let kick_mv = 1e3*kick
echo "kick_mv = $&kick_mv"
let fall_ns = 1e9*fall
echo "fall_ns = $&fall_ns"
echo "vce_max_v = $&vce_max"
echo "replica_loss_db = $&replica_loss"
let trip_amplitude_mv = 1e3*trip
echo "trip_amplitude_mv = $&trip_amplitude_mv"
.endc

.end
