device_heat: one npn13G2 unit at q1's bias in each state, self-heating on

.include @HEADER@

vbase_low base_low 0 @VBE_LOW@
vcollector_low collector_low 0 @VCE_LOW@
xunit_low collector_low base_low 0 0 npn13G2 Nx=1

vbase_high base_high 0 @VBE_HIGH@
vcollector_high collector_high 0 @VCE_HIGH@
xunit_high collector_high base_high 0 0 npn13G2 Nx=1

.control
op
let ic_low = @q.xunit_low.qnpn13g2[ic]
let ib_low = @q.xunit_low.qnpn13g2[ib]
let rise_low = v(xunit_low.t)
let ic_high = @q.xunit_high.qnpn13g2[ic]
let ib_high = @q.xunit_high.qnpn13g2[ib]
let rise_high = v(xunit_high.t)
echo "ic_low = $&ic_low"
echo "ib_low = $&ib_low"
echo "rise_low = $&rise_low"
echo "ic_high = $&ic_high"
echo "ib_high = $&ib_high"
echo "rise_high = $&rise_high"
.endc
.end
