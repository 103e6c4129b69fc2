* lna_path rf path around the core

.subckt lna_path RFIN RFOUT VDD VSS IBIAS HIB DET REF PB

* input match
xc_block1 RFIN gate_feed cap_cmim w=57.7u l=57.7u ; 5 pf, half of cblk
xc_block2 RFIN gate_feed cap_cmim w=57.7u l=57.7u ; 5 pf, half of cblk
xl_gate gate_feed B coil l=16n ; resonates cblk in series with cin
xle E VSS coil l=1n ; sets gm le / cin between the states

* output match
xl_load VDD C coil l=20n ; shunt arm of the l-match, resonates the collector near 860 MHz
xc_out C RFOUT cap_cmim w=44.7u l=44.7u ; 3 pf, series arm of the l-match
xr_collector VDD C VSS rppd w=4u l=2.05u b=0 ; 150 ohm, holds the swing under a strong tone to keep q2 below 1.25 V

* supply decoupling
xc_supply1 VDD VSS cap_cmim w=73u l=73u ; 8 pf
xc_supply2 VDD VSS cap_cmim w=73u l=73u ; 8 pf
xc_supply3 VDD VSS cap_cmim w=73u l=73u ; 8 pf

xcore B E C VDD VSS IBIAS HIB PB lna_core
xdet C DET REF VDD VSS PB lna_det

* wire loads
xcw_rfin RFIN VSS cparasitic c=30f
xcw_gate_feed gate_feed VSS cparasitic c=10f
xcw_rfout RFOUT VSS cparasitic c=30f
xcw_c C VSS cparasitic c=20f

.ends lna_path
