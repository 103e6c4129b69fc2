device_law: one npn13G2 unit with its junction held at the operating temperature, and a fine sweep of vbe

* with selft=0 the kit sets rth to zero, and dtemp adds the rise found with self-heating on
.include @HEADER@

vbase base 0 @VBE@
vcollector collector 0 @VCE@
xunit collector base 0 0 npn13G2 Nx=1 selft=0 dtemp=@RISE@

.control
showmod q.xunit.qnpn13g2 : rbx xrb tnom

op
let ic = @q.xunit.qnpn13g2[ic]
let ib = @q.xunit.qnpn13g2[ib]
let vbe_intrinsic = @q.xunit.qnpn13g2[vbe]
let gm = @q.xunit.qnpn13g2[gm]
let gpi = @q.xunit.qnpn13g2[gpi]
let gx = @q.xunit.qnpn13g2[gx]
let cbe = @q.xunit.qnpn13g2[cbe]
let cbc = @q.xunit.qnpn13g2[cbc]
let cbep = @q.xunit.qnpn13g2[cbep]
echo "ic = $&ic"
echo "ib = $&ib"
echo "vbe_intrinsic = $&vbe_intrinsic"
echo "gm = $&gm"
echo "gpi = $&gpi"
echo "gx = $&gx"
echo "cbe = $&cbe"
echo "cbc = $&cbc"
echo "cbep = $&cbep"

save @q.xunit.qnpn13g2[vbe] @q.xunit.qnpn13g2[ic] @q.xunit.qnpn13g2[ib]
dc vbase @START@ @STOP@ @STEP@
set wr_singlescale
set wr_vecnames
wrdata @SWEEP@ @q.xunit.qnpn13g2[vbe] @q.xunit.qnpn13g2[ic] @q.xunit.qnpn13g2[ib]
.endc
.end
