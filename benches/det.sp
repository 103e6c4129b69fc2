lna_det detector bench

* maxstep 40 ps (29 points a period), reltol 1e-4
.options method=gear reltol=1e-4

* supply and bias reference as in the core, from the operating point
vsupply supply 0 {vdd}
rsupply supply vdd 1
ibias pb 0 50u
xmp_bias pb pb vdd vdd sg13_hv_pmos w=64u l=1u ng=16 as=19.2p ad=19.2p ps=128.6u pd=128.6u

* collector drive
vstep step 0 pwl(0 0 0.05u 0 0.06u 0.1 0.26u 0.1 0.27u 0)
venvelope envelope 0 pwl(0 0 0.35u 0 0.355u 16.5m 0.5u 16.5m 0.505u 33m 0.65u 33m 0.655u 66m 0.8u 66m 0.802u 0)
bdrive drive 0 v = v(vdd) - 0.04 - v(step) + v(envelope)*sin(2*3.14159265358979*860e6*time)
rdrive drive c 40

xdut c det ref vdd 0 pb lna_det

* comparator preamp as load
xmp_tail tail pb vdd vdd sg13_hv_pmos w=25.6u l=1u ng=6 as=7.7p ad=7.7p ps=52u pd=52u
xmp_inp outn det tail tail sg13_hv_pmos w=160u l=1u ng=16 as=48p ad=48p ps=320.6u pd=320.6u
xmp_inn outp ref tail tail sg13_hv_pmos w=160u l=1u ng=16 as=48p ad=48p ps=320.6u pd=320.6u
xr_loadn outn 0 0 rppd w=1u l=127u b=0
xr_loadp outp 0 0 rppd w=1u l=127u b=0
cdet det 0 20f
cref ref 0 20f

.control
save det ref c vdd xdut.base_det xdut.base_ref xdut.rail xdut.emitter_det xdut.emitter_ref xdut.diode xdut.bias
tran 40p 0.95u 0 40p

* rest
meas tran det_rest avg v(det) from=0 to=0.05u
meas tran ref_rest avg v(ref) from=0 to=0.05u
let offset = det_rest - ref_rest

* bias step on the collector
let difference = v(det) - v(ref)
meas tran kick_high max difference from=0.05u to=0.35u
meas tran kick_low min difference from=0.05u to=0.35u
let kick = max(abs(kick_high - offset), abs(kick_low - offset))

* tone levels, averaged over 20 periods
meas tran det_16mv avg v(det) from=0.4767u to=0.5u
meas tran det_33mv avg v(det) from=0.6267u to=0.65u
meas tran det_66mv avg v(det) from=0.7767u to=0.8u
meas tran ref_16mv avg v(ref) from=0.4767u to=0.5u
meas tran ref_33mv avg v(ref) from=0.6267u to=0.65u
meas tran ref_66mv avg v(ref) from=0.7767u to=0.8u
meas tran c_amplitude pp v(c) from=0.6267u to=0.65u
meas tran base_amplitude pp v(xdut.base_det) from=0.6267u to=0.65u
meas tran replica_amplitude pp v(xdut.base_ref) from=0.6267u to=0.65u
let replica_loss = 20*log10(replica_amplitude/base_amplitude)
let rise_16 = det_16mv - det_rest
let rise_33 = det_33mv - det_rest
let rise_66 = det_66mv - det_rest

* slope of DET - REF at the 66 mV envelope, where the rise is near the up-trip, from the log-log exponent down to 33 mV
let net_33 = det_33mv - ref_33mv - offset
let net_66 = det_66mv - ref_66mv - offset
let exponent = ln(net_66/net_33)/(20*log10(2))
let slope = net_66*exponent

* discharge after the tone
meas tran peak_time max_at v(det) from=0.8u to=0.95u
let settled = det_rest + 1m
meas tran back_time when v(det)=$&settled fall=1 from=0.8u
let fall = back_time - peak_time

* largest follower and diode vce
let vce_rail = v(vdd) - v(xdut.rail)
let vce_det = v(xdut.rail) - v(xdut.emitter_det)
let vce_ref = v(xdut.rail) - v(xdut.emitter_ref)
meas tran vce_rail_max max vce_rail from=0 to=0.95u
meas tran vce_det_max max vce_det from=0 to=0.95u
meas tran vce_ref_max max vce_ref from=0 to=0.95u
meas tran vce_diode_max max v(xdut.diode) from=0 to=0.95u
let vce_max = max(max(vce_rail_max, vce_det_max), max(vce_ref_max, vce_diode_max))

meas tran rail_rest avg v(xdut.rail) from=0 to=0.05u
meas tran bias_rest avg v(xdut.bias) from=0 to=0.05u
meas tran diode_rest avg v(xdut.diode) from=0 to=0.05u
meas tran emitter_rest avg v(xdut.emitter_det) from=0 to=0.05u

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
let slope_mv_db = 1e3*slope
echo "slope_mv_db = $&slope_mv_db"
.endc

.end
