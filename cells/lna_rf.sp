* lna_rf on-chip rf parts around the core

.subckt lna_rf RFIN FEED C RFOUT VDD VSS HIB

* input dc block
xc_block1 RFIN FEED cap_cmim w=57.7u l=57.7u ; 5 pf, half of cblk
xc_block2 RFIN FEED cap_cmim w=57.7u l=57.7u ; 5 pf, half of cblk

* output match series arm
xc_out C RFOUT cap_cmim w=43.2u l=43.2u ; 2.8 pf, with lload centres s22 on 860 MHz

* collector shunt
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

* No supply decoupling is placed. The load coil and Le return on the board, so only the collector
* shunts' current reaches the bonds of VDD and VSS. The bonded rows, the kick and a bonded loop step
* read the same with 24 pF of MIM, with 96 pF of damped gate capacitance, or with none.

* wire loads
xcw_shunt shunt VSS cparasitic c=10f

.ends lna_rf
