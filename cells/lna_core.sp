* lna_core cascode core with switched bias mirror

.subckt lna_core B E C VDD VSS IBIAS HIB PB

* input device
xq1_1 cascode B E VSS npn13G2 Nx=1 ; one of ten, 0.2 or 1 mA each
xq1_2 cascode B E VSS npn13G2 Nx=1 ; one of ten, 0.2 or 1 mA each
xq1_3 cascode B E VSS npn13G2 Nx=1 ; one of ten, 0.2 or 1 mA each
xq1_4 cascode B E VSS npn13G2 Nx=1 ; one of ten, 0.2 or 1 mA each
xq1_5 cascode B E VSS npn13G2 Nx=1 ; one of ten, 0.2 or 1 mA each
xq1_6 cascode B E VSS npn13G2 Nx=1 ; one of ten, 0.2 or 1 mA each
xq1_7 cascode B E VSS npn13G2 Nx=1 ; one of ten, 0.2 or 1 mA each
xq1_8 cascode B E VSS npn13G2 Nx=1 ; one of ten, 0.2 or 1 mA each
xq1_9 cascode B E VSS npn13G2 Nx=1 ; one of ten, 0.2 or 1 mA each
xq1_10 cascode B E VSS npn13G2 Nx=1 ; one of ten, 0.2 or 1 mA each
xc_be1 B E cap_cmim w=27.08u l=27.08u ; 1.1 pf, half of the input capacitor
xc_be2 B E cap_cmim w=27.08u l=27.08u ; 1.1 pf, half of the input capacitor

* cascode device
xq2_1 C cascode_base cascode VSS npn13G2 Nx=1 ; same density as q1
xq2_2 C cascode_base cascode VSS npn13G2 Nx=1 ; same density as q1
xq2_3 C cascode_base cascode VSS npn13G2 Nx=1 ; same density as q1
xq2_4 C cascode_base cascode VSS npn13G2 Nx=1 ; same density as q1
xq2_5 C cascode_base cascode VSS npn13G2 Nx=1 ; same density as q1
xq2_6 C cascode_base cascode VSS npn13G2 Nx=1 ; same density as q1
xq2_7 C cascode_base cascode VSS npn13G2 Nx=1 ; same density as q1
xq2_8 C cascode_base cascode VSS npn13G2 Nx=1 ; same density as q1
xq2_9 C cascode_base cascode VSS npn13G2 Nx=1 ; same density as q1
xq2_10 C cascode_base cascode VSS npn13G2 Nx=1 ; same density as q1

* cascode base
* The base sits one resistor drop below the supply, which keeps q1 under 1.25 V of vce at 1.98 V and 85 C.
xr_cascode VDD cascode_base VSS rppd w=1u l=4.37u b=0 ; 1.2 kohm, 70 mV with the sink and base current
xc_cascode1 cascode_base VSS cap_cmim w=57.7u l=57.7u ; 5 pf, ac ground for q2
xc_cascode2 cascode_base VSS cap_cmim w=57.7u l=57.7u ; 5 pf, ac ground for q2
xmp_sink_feed sink_gate PB VDD VDD sg13_hv_pmos w=64u l=1u ng=16 as=19.2p ad=19.2p ps=128.6u pd=128.6u ; 50 uA, equal to the diode
xmn_sink_diode sink_gate sink_gate VSS VSS sg13_hv_nmos w=8u l=1u ng=2 as=2.4p ad=2.4p ps=16.6u pd=16.6u ; 50 uA at moderate overdrive
xmn_sink cascode_base sink_gate VSS VSS sg13_hv_nmos w=8u l=1u ng=2 as=2.4p ad=2.4p ps=16.6u pd=16.6u ; 50 uA, equal to its diode

* bias reference
* The diode's gate is the pin itself, and the copies take it through a resistor, so the diode loop stays a single node.
xmp_diode IBIAS IBIAS VDD VDD sg13_hv_pmos w=64u l=1u ng=16 as=19.2p ad=19.2p ps=128.6u pd=128.6u ; 50 uA, pin near 0.6 V at ss_cold
xr_gate IBIAS PB VSS rppd w=1u l=3.6u b=0 ; 1 kohm gate line, few ns with the copies
xmp_base X PB VDD VDD sg13_hv_pmos w=1024u l=1u ng=256 as=307.2p ad=307.2p ps=2048.6u pd=2048.6u ; 800 uA, sixteen diodes

* step gate line
* The step copy's channel charge kicks its gate by about 50 mV when the switch closes. A 200 uA diode
* holds that line, so it recovers in a few ns and the 50 uA pin diode never sees the kick.
xmp_feed feed PB VDD VDD sg13_hv_pmos w=256u l=1u ng=64 as=76.8p ad=76.8p ps=512.6u pd=512.6u ; 200 uA, four diodes
xmn_feed feed feed VSS VSS sg13_hv_nmos w=80u l=1u ng=20 as=24p ad=24p ps=160.6u pd=160.6u ; 200 uA at moderate overdrive
xmn_line step_gate feed VSS VSS sg13_hv_nmos w=80u l=1u ng=20 as=24p ad=24p ps=160.6u pd=160.6u ; 200 uA, equal to its diode
xmp_line step_gate step_gate VDD VDD sg13_hv_pmos w=240u l=1u ng=60 as=72p ad=72p ps=480.6u pd=480.6u ; 200 uA, fifteen units against the step copy's 256
xmp_step leg step_gate VDD VDD sg13_hv_pmos w=4096u l=1u ng=1024 as=1228.8p ad=1228.8p ps=8192.6u pd=8192.6u ; 3.4 mA, 17.1 line diodes, so the ratio centres near 5 against its 0.3 V of vsd at ss_cold
xmp_switch X HIB leg VDD sg13_hv_pmos w=400u l=0.45u ng=80 as=120p ad=120p ps=800.6u pd=800.6u ; about 0.35 V at 3.2 mA when on, which leaves the step copy 0.3 V at ss_cold

* mirror
* Qref is four units, because a single unit's 10 % area sigma gave the core current a 7 % sigma.
xq_ref1 X ref_base VSS VSS npn13G2 Nx=1 ; four tenths of q1
xq_ref2 X ref_base VSS VSS npn13G2 Nx=1 ; four tenths of q1
xq_ref3 X ref_base VSS VSS npn13G2 Nx=1 ; four tenths of q1
xq_ref4 X ref_base VSS VSS npn13G2 Nx=1 ; four tenths of q1
xr_ref X ref_base VSS rppd w=2u l=5.805u b=4 ; 5 kohm, five 1 kohm unit lengths bent into one resistor, so no node lies between units
xc_bypass X ref_base cap_cmim w=51.6u l=51.6u ; 4 pf, far above the qref base capacitance
xc_reference X VSS cap_cmim w=73u l=73u ; 8 pf, holds x against the switch step, scaled with qref
xr_base X B VSS rppd w=2u l=6.43u b=1 ; 2 kohm, two 1 kohm unit lengths bent into one resistor, as rref

.ends lna_core
