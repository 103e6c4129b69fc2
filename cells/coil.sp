* lumped coil, q of 10 at 860 MHz

.subckt coil A B l=10n
L1 A mid {l}
R1 mid B {2*3.14159265*860e6*l/10}
.ends coil

* board capacitor with the resistance of its pads and vias, its inductance taken in by the coil in series
.subckt board_capacitor A B c=1n
C1 A esr {c}
R1 esr B 0.2
.ends board_capacitor
