* lna_path rf path around the core

.subckt lna_path RFIN RFOUT VDD VSS IBIAS HIB DET REF PB

* input match
xc_block1 RFIN gate_feed cap_cmim w=57.7u l=57.7u ; 5 pf, half of cblk
xc_block2 RFIN gate_feed cap_cmim w=57.7u l=57.7u ; 5 pf, half of cblk
xl_gate gate_feed B coil l=16n ; resonates cblk in series with cin
xle E VSS coil l=1n ; sets gm le / cin between the states

* output match
xl_load VDD C coil l=16n ; shunt arm of the l-match, centres s22 on 860 MHz with cout
xc_out C RFOUT cap_cmim w=43.2u l=43.2u ; 2.8 pf, series arm of the l-match
xr_collector VDD C VSS rppd w=4u l=3.5u b=0 ; 250 ohm, sets the low-bias gain

* high-bias collector shunt
* In the high state a second shunt brings the collector down to about 120 ohm, so the swing under a
* strong tone keeps q2 below 1.25 V. The switch sits on the supply side, behind the resistor, so its
* capacitance barely loads the collector in the low state. The capacitor across the resistor loads
* the collector in the high state only and brings that state's output match down to the low state's
* centre, which the lower resistance alone would move about 60 MHz up.
xr_shunt C shunt VSS rppd w=4u l=3.6u b=0 ; 250 ohm, with the switch about 290 ohm
xc_shunt C shunt cap_cmim w=21.6u l=21.6u ; 0.7 pf, s22 of both states within 20 MHz
xmp_shunt shunt HIB VDD VDD sg13_hv_pmos w=200u l=0.45u ng=40 as=60p ad=60p ps=400.6u pd=400.6u ; about 40 ohm on

* supply decoupling
xc_supply1 VDD VSS cap_cmim w=73u l=73u ; 8 pf
xc_supply2 VDD VSS cap_cmim w=73u l=73u ; 8 pf
xc_supply3 VDD VSS cap_cmim w=73u l=73u ; 8 pf

* damped supply decoupling
* A bonded supply's wire resonates with the decoupling. Twelve more units, each behind its own
* resistor, put that resonance near 460 MHz for 1 nH and hold its q near one, so the load's return
* stays below a few ohms across the band.
xc_damped1 VDD damp1 cap_cmim w=73u l=73u ; 8 pf
xr_damped1 damp1 VSS VSS rppd w=10u l=0.88u b=0 ; 30 ohm, twelve make 2.5 ohm near sqrt(1 nH / 120 pF)
xc_damped2 VDD damp2 cap_cmim w=73u l=73u ; 8 pf
xr_damped2 damp2 VSS VSS rppd w=10u l=0.88u b=0 ; 30 ohm, twelve make 2.5 ohm near sqrt(1 nH / 120 pF)
xc_damped3 VDD damp3 cap_cmim w=73u l=73u ; 8 pf
xr_damped3 damp3 VSS VSS rppd w=10u l=0.88u b=0 ; 30 ohm, twelve make 2.5 ohm near sqrt(1 nH / 120 pF)
xc_damped4 VDD damp4 cap_cmim w=73u l=73u ; 8 pf
xr_damped4 damp4 VSS VSS rppd w=10u l=0.88u b=0 ; 30 ohm, twelve make 2.5 ohm near sqrt(1 nH / 120 pF)
xc_damped5 VDD damp5 cap_cmim w=73u l=73u ; 8 pf
xr_damped5 damp5 VSS VSS rppd w=10u l=0.88u b=0 ; 30 ohm, twelve make 2.5 ohm near sqrt(1 nH / 120 pF)
xc_damped6 VDD damp6 cap_cmim w=73u l=73u ; 8 pf
xr_damped6 damp6 VSS VSS rppd w=10u l=0.88u b=0 ; 30 ohm, twelve make 2.5 ohm near sqrt(1 nH / 120 pF)
xc_damped7 VDD damp7 cap_cmim w=73u l=73u ; 8 pf
xr_damped7 damp7 VSS VSS rppd w=10u l=0.88u b=0 ; 30 ohm, twelve make 2.5 ohm near sqrt(1 nH / 120 pF)
xc_damped8 VDD damp8 cap_cmim w=73u l=73u ; 8 pf
xr_damped8 damp8 VSS VSS rppd w=10u l=0.88u b=0 ; 30 ohm, twelve make 2.5 ohm near sqrt(1 nH / 120 pF)
xc_damped9 VDD damp9 cap_cmim w=73u l=73u ; 8 pf
xr_damped9 damp9 VSS VSS rppd w=10u l=0.88u b=0 ; 30 ohm, twelve make 2.5 ohm near sqrt(1 nH / 120 pF)
xc_damped10 VDD damp10 cap_cmim w=73u l=73u ; 8 pf
xr_damped10 damp10 VSS VSS rppd w=10u l=0.88u b=0 ; 30 ohm, twelve make 2.5 ohm near sqrt(1 nH / 120 pF)
xc_damped11 VDD damp11 cap_cmim w=73u l=73u ; 8 pf
xr_damped11 damp11 VSS VSS rppd w=10u l=0.88u b=0 ; 30 ohm, twelve make 2.5 ohm near sqrt(1 nH / 120 pF)
xc_damped12 VDD damp12 cap_cmim w=73u l=73u ; 8 pf
xr_damped12 damp12 VSS VSS rppd w=10u l=0.88u b=0 ; 30 ohm, twelve make 2.5 ohm near sqrt(1 nH / 120 pF)

xcore B E C VDD VSS IBIAS HIB PB lna_core
xdet C DET REF VDD VSS PB lna_det

* wire loads
xcw_rfin RFIN VSS cparasitic c=30f
xcw_gate_feed gate_feed VSS cparasitic c=10f
xcw_rfout RFOUT VSS cparasitic c=30f
xcw_c C VSS cparasitic c=20f
xcw_shunt shunt VSS cparasitic c=10f

.ends lna_path
