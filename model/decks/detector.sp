detector: rise of DET - REF at a few collector amplitudes, from rest

* maxstep 25 ps, 46 points a period
.options method=gear

.include @HEADER@
.include @NETLIST@

* supply and bias reference as in the core
vsupply supply 0 {vdd}
rsupply supply vdd 1
ibias pb 0 50u
xmp_bias pb pb vdd vdd sg13_hv_pmos w=64u l=1u ng=16 as=19.2p ad=19.2p ps=128.6u pd=128.6u

* collector drive, at the collector's rest level through about the collector's resistance
venvelope envelope 0 pwl(@ENVELOPE@)
bdrive drive 0 v = v(vdd) + v(envelope)*sin(2*3.14159265358979*860e6*time)
rdrive drive c 40

xdut c det ref vdd 0 pb lna_det

* comparator preamp as load
xmp_tail tail pb vdd vdd sg13_hv_pmos w=25.6u l=1u ng=6 as=7.7p ad=7.7p ps=52u pd=52u
xmp_inp outn det tail tail sg13_hv_pmos w=160u l=1u ng=16 as=48p ad=48p ps=320.6u pd=320.6u
xmp_inn outp ref tail tail sg13_hv_pmos w=160u l=1u ng=16 as=48p ad=48p ps=320.6u pd=320.6u
xr_loadn outn 0 0 rppd w=1u l=127u b=0
xr_loadp outp 0 0 rppd w=1u l=127u b=0

.control
save det ref
tran 25p @STOP@ 0 25p
let difference = v(det) - v(ref)
meas tran average_rest avg difference from=0.12u to=0.15u
echo "level_rest = $&average_rest"
@MEASURES@
.endc
.end
