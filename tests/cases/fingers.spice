* lna_core, extracted by Magic
.subckt lna_core B E C VDD VSS IBIAS HIB PB
X0 VDD step_gate leg VDD sg13_hv_pmos ad=0.76p pd=4.38u as=1.36p ps=8.68u w=4u l=1u pre_layout=0
X1 leg step_gate VDD VDD sg13_hv_pmos ad=0.5p pd=3u as=0.76p ps=4.38u w=4u l=1u pre_layout=0
X2 VDD step_gate leg VDD sg13_hv_pmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=1u pre_layout=0
X3 VDD VDD VDD VDD sg13_hv_pmos ad=0.76p pd=4.38u as=3.06084n ps=0.01784 w=4u l=1u pre_layout=0
X4 x HIB leg VDD sg13_hv_pmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.45u pre_layout=0
X5 step_gate step_gate VDD VDD sg13_hv_pmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=1u pre_layout=0
X6 VSS feed feed VSS sg13_hv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=1u pre_layout=0
X7 cascode B E VSS npn13g2 nx=1
X8 VSS VSS VSS VSS npn13g2 nx=1
X9 B E cap_cmim l=27.08u w=27.08u
X10 VSS VSS VSS rppd l=7.47u w=2u b=0
X11 PB VDD PB VDD sg13_hv_pmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=1u pre_layout=0
Cw0 B E 1.16228e-14
Rfloat0 net_111_4 0 1e15
.ends lna_core
