* leaves for the area tests, one drawn in the extracted style
.subckt leaf_a A B VSS
xc1 A B cap_cmim w=10u l=20u ; 200 um2
XC2 A VSS CAP_CMIM W=5U
+ L=5u
xr1 A B VSS rppd w=1u l=10u b=0
.ends leaf_a

.subckt leaf_b IN OUT VDD VSS
xq1 OUT IN VSS VSS npn13G2 Nx=1
xm1 OUT IN VSS VSS sg13_hv_nmos w=10u l=1u ng=2 as=3p ad=3p ps=16.6u pd=16.6u
xm2 OUT IN VDD VDD sg13_hv_pmos w=10e-6 l=1e-6
xcw OUT VSS cparasitic c=5f
.ends leaf_b

.subckt leaf_drawn A B VSS
X21 A B cap_cmim l=4e-05
+ w=0.00002
Cw0 A B 1.2e-15
Rfloat0 net_1 0 1e15
.ends leaf_drawn
