* levels above the leaves for the area tests
.subckt mid A B VDD VSS
xa1 A B VSS leaf_a
xa2 B A VSS leaf_a
xb A B VDD VSS leaf_b
xl A B coil l=1n
.ends mid

.subckt top A B VDD VSS
xmid A B VDD VSS mid
xdrawn A B VSS leaf_drawn
xwire A VSS cparasitic c=10f
.ends top
