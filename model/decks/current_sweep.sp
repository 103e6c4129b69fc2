current_sweep: one npn13G2 unit with self-heating, swept in vbe at a fixed vce

.include @HEADER@

vbase base 0 @START@
vcollector collector 0 @VCE@
xunit collector base 0 0 npn13G2 Nx=1

.control
save @q.xunit.qnpn13g2[ic] xunit.t
dc vbase @START@ @STOP@ @STEP@
set wr_singlescale
set wr_vecnames
wrdata @SWEEP@ @q.xunit.qnpn13g2[ic] v(xunit.t)
.endc
.end
