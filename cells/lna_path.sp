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
xr_collector VDD C VSS rppd w=4u l=3.5u b=0 ; 250 ohm, sets the low-bias gain

* high-bias collector shunt
* In the high state a second shunt brings the collector down to about 150 ohm, so the swing under a
* strong tone keeps q2 below 1.25 V. The switch sits on the supply side, behind the resistor, so its
* capacitance barely loads the collector in the low state.
xr_shunt C shunt VSS rppd w=4u l=5.3u b=0 ; 360 ohm, with the switch about 400 ohm
xmp_shunt shunt HIB VDD VDD sg13_hv_pmos w=200u l=0.45u ng=40 as=60p ad=60p ps=400.6u pd=400.6u ; about 40 ohm on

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
xcw_shunt shunt VSS cparasitic c=10f

.ends lna_path
