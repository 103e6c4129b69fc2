* lna_core, cut down to the input network for the extraction tests
.subckt lna_core B E C VDD VSS IBIAS HIB PB
X15 net_114 net_120 VSS rppd l=7.47u w=2u b=0
X97 net_117 x VSS rppd l=7.47u w=2u
+ b=0
X180 net_114 x VSS rppd l=7.47u w=2u b=0
X275 x VSS cap_cmim l=72.99999u w=72.99999u
X568 ref_base net_120 VSS rppd l=7.47u w=2u b=0
X643 B net_117 VSS rppd l=7.47u w=2u b=0
X1137 B E cap_cmim l=27.08u w=27.08u
X1455 x ref_base cap_cmim l=51.6u w=51.6u
X1692 E B cap_cmim l=27.08u w=27.08u
X1787 cascode B E VSS npn13g2 nx=1
Cw0 B E 1.16228e-14
Cw4 B VSS 2.22491e-14
Cw22 E B 2.5f
.ends lna_core
.subckt lna_det C DET REF VDD VSS PB
X1 B E cap_cmim l=99u w=99u
.ends lna_det
