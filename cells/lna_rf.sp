* lna_rf on-chip rf parts around the core

.subckt lna_rf RFIN FEED B E C RFOUT LF VDD VSS HIB OVL OVLB

* input dc block
xc_block1 RFIN FEED cap_cmim w=57.7u l=57.7u ; 5 pf, half of cblk
xc_block2 RFIN FEED cap_cmim w=57.7u l=57.7u ; 5 pf, half of cblk

* output match series arm
xc_out C RFOUT cap_cmim w=44.7u l=44.7u ; 3 pf, with lload centres s22 on 860 MHz

* load feed
* The load coil is fed from LF, one drop below the supply, so q2's collector rests 0.25 V lower in the
* high state and its swing has that much more room before 1.25 V. LF is bypassed on the board, where the
* load coil returns, so the load's rf current never flows through the bond of VDD or VSS.
xr_drop VDD LF VSS rppd w=40u l=3.6u b=0 ; 25 ohm, 0.25 V at 10 mA and 50 mV at 2 mA

* collector shunt
xr_collector LF C VSS rppd w=4u l=3.5u b=0 ; 250 ohm, sets the low-bias gain

* high-bias collector shunt
* In the high state a second shunt brings the collector down to about 120 ohm. The switch sits on the
* feed side, behind the resistor, so its capacitance barely loads the collector in the low state. The
* capacitor across the resistor loads the collector in the high state only and brings that state's
* output match down to the low state's centre, which the lower resistance alone would move about 60 MHz up.
xr_shunt C shunt VSS rppd w=4u l=2.9u b=0 ; 205 ohm, with the switch about 245 ohm, centres the gain step between 2 dB at ff_cold and 4 dB at ss_hot
xc_shunt C shunt cap_cmim w=21.6u l=21.6u ; 0.7 pf, s22 of both states within 20 MHz
xmp_shunt shunt HIB LF VDD sg13_hv_pmos w=200u l=0.45u ng=40 as=60p ad=60p ps=400.6u pd=400.6u ; about 40 ohm on

* collector and emitter clamps
* A strong input drives q2's collector above its room and q1's emitter below ground. Both clamps act
* within the rf period, before any detector, and stay off under the -20 dBm tone.
xd_collector C LF VSS schottky_nbl1 l=1u w=0.3u Nx=20 Ny=20 ; 3.4 ohm, holds q2 under 1.25 V at -11 dBm in state 2 and under 1.6 V at a step to 0 dBm, against the feed bond
xd_emitter VSS E VSS schottky_nbl1 l=1u w=0.3u Nx=10 Ny=10 ; 14 ohm, holds q1 under 1.6 V at 0 dBm before the overload switches close

* overload switches
xmp_load C OVLB LF VDD sg13_hv_pmos w=1000u l=0.45u ng=200 as=300p ad=300p ps=2000.6u pd=2000.6u ; 12 ohm at tt, 19 ohm at ss_hot
xc_attenuator1 B attenuator cap_cmim w=57.7u l=57.7u ; 5 pf, half of 10 pf, 18 ohm at 860 MHz against the 50 ohm of cin
xc_attenuator2 B attenuator cap_cmim w=57.7u l=57.7u ; 5 pf, half of 10 pf
xmn_attenuator attenuator OVL E VSS sg13_hv_nmos w=200u l=0.45u ng=40 as=60p ad=60p ps=400.6u pd=400.6u ; 12 ohm at tt, takes the input's match away enough for 3 dB of overload hysteresis at ff_cold
xr_attenuator attenuator E VSS rppd w=0.5u l=40u b=0 ; 20 kohm, holds the switch's drain at the emitter when open

* wire loads
xcw_shunt shunt VSS cparasitic c=10f
xcw_attenuator attenuator VSS cparasitic c=10f
xcw_lf LF VSS cparasitic c=20f

.ends lna_rf
