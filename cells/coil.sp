* lumped coil, q of 10 at 860 MHz

.subckt coil A B l=10n
L1 A mid {l}
R1 mid B {2*3.14159265*860e6*l/10}
.ends coil
