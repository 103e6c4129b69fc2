noise figure of lna_path at low bias

* small signal only, reltol 1e-4 from the configuration
.include cells/coil.sp
.include cells/lna_path.sp

vsupply supply 0 {vdd}
rsupply supply vdd 1
ibias ibias 0 50u
vswitch switch 0 {vdd}
rswitch switch hib 1k

vsource source 0 dc 0 ac 1
rsource source rfin 50
rload rfout 0 50
xpath rfin rfout vdd 0 ibias hib 0 vdd det ref pb 0 lna_path
xinput rfin idet iref vdd 0 pb lna_ind
cdet det 0 20f
cref ref 0 20f

.control
noise v(rfout) vsource lin 1 860meg 860meg 1
setplot noise1

* the source resistor sits at the corner temperature, so its share is rescaled to 290 K
let gain_squared = (onoise_spectrum/inoise_spectrum)^2
let source_290 = 4*1.380649e-23*290*50*gain_squared
let total = onoise_spectrum^2 - onoise_rsource^2 + source_290
let nf_low_db = 10*log10(total/source_290)
echo "nf_low_db = $&nf_low_db"

* largest contributors
let share_rsource = 100*onoise_rsource^2/onoise_spectrum^2
echo "share_source_pct = $&share_rsource"
.endc

.end
