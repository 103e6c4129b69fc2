.subckt lna_cmp INP INN HI HIB VDD VSS PB

* preamp
xpreamp_tail preamp_source PB VDD VDD sg13_hv_pmos w=25.6u l=1u ng=6 as=7.7p ad=7.7p ps=52u pd=52u $ 20 uA, 0.4 of the pb diode
xpreamp_input_p preamp_n INP preamp_source preamp_source sg13_hv_pmos w=80u l=1u ng=8 as=24p ad=24p ps=160.6u pd=160.6u $ low density for gm/id, area for offset
xpreamp_input_n preamp_p INN preamp_source preamp_source sg13_hv_pmos w=80u l=1u ng=8 as=24p ad=24p ps=160.6u pd=160.6u $ low density for gm/id, area for offset
xpreamp_load_p preamp_p VSS VSS rppd w=1u l=127u b=0 $ 33 k, output rests near 0.3 v
xpreamp_load_n preamp_n VSS VSS rppd w=1u l=127u b=0 $ 33 k, output rests near 0.3 v

* hysteretic stage
xlatch_tail_p latch_source_p PB VDD VDD sg13_hv_pmos w=32u l=1u ng=8 as=9.6p ad=9.6p ps=65u pd=65u $ 25 uA, half the pb diode
xlatch_tail_n latch_source_n PB VDD VDD sg13_hv_pmos w=32u l=1u ng=8 as=9.6p ad=9.6p ps=65u pd=65u $ 25 uA, half the pb diode
xlatch_degeneration latch_source_p latch_source_n VSS rppd w=1u l=11.4u b=0 $ 3 k, part of the window from a resistor
xlatch_input_p latch_p preamp_n latch_source_p latch_source_p sg13_hv_pmos w=8u l=0.5u ng=2 as=2.4p ad=2.4p ps=16.6u pd=16.6u $ short, light load on the preamp
xlatch_input_n latch_n preamp_p latch_source_n latch_source_n sg13_hv_pmos w=8u l=0.5u ng=2 as=2.4p ad=2.4p ps=16.6u pd=16.6u $ short, light load on the preamp
xlatch_diode_p latch_p latch_p VSS VSS sg13_hv_nmos w=4u l=1u as=1.2p ad=1.2p ps=8.6u pd=8.6u $ unit load
xlatch_diode_n latch_n latch_n VSS VSS sg13_hv_nmos w=4u l=1u as=1.2p ad=1.2p ps=8.6u pd=8.6u $ unit load
xlatch_cross_p latch_p latch_n VSS VSS sg13_hv_nmos w=4.65u l=1u as=1.4p ad=1.4p ps=9.9u pd=9.9u $ 1.16 times the diode sets the window
xlatch_cross_n latch_n latch_p VSS VSS sg13_hv_nmos w=4.65u l=1u as=1.4p ad=1.4p ps=9.9u pd=9.9u $ 1.16 times the diode sets the window

* differential to single ended
xconvert_sense_p mirror latch_p VSS VSS sg13_hv_nmos w=2u l=1u as=0.6p ad=0.6p ps=4.6u pd=4.6u $ half the latch diode
xconvert_sense_n decision latch_n VSS VSS sg13_hv_nmos w=2u l=1u as=0.6p ad=0.6p ps=4.6u pd=4.6u $ half the latch diode
xconvert_diode mirror mirror VDD VDD sg13_hv_pmos w=4u l=1u as=1.2p ad=1.2p ps=8.6u pd=8.6u $ 12 uA at low overdrive
xconvert_output decision mirror VDD VDD sg13_hv_pmos w=4u l=1u as=1.2p ad=1.2p ps=8.6u pd=8.6u $ 12 uA at low overdrive

* output inverters
xdecision_bar_n decision_bar decision VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.3p ad=0.3p ps=2.6u pd=2.6u $ small gate on the mirror output
xdecision_bar_p decision_bar decision VDD VDD sg13_hv_pmos w=2u l=0.45u as=0.6p ad=0.6p ps=4.6u pd=4.6u $ small gate on the mirror output
xhigh_n HI decision_bar VSS VSS sg13_hv_nmos w=2u l=0.45u as=0.6p ad=0.6p ps=4.6u pd=4.6u $ 50 ff load plus the next gate
xhigh_p HI decision_bar VDD VDD sg13_hv_pmos w=4u l=0.45u as=1.2p ad=1.2p ps=8.6u pd=8.6u $ 50 ff load plus the next gate
xhigh_bar_n HIB HI VSS VSS sg13_hv_nmos w=4u l=0.45u as=1.2p ad=1.2p ps=8.6u pd=8.6u $ switch gate and wire, about 100 ff
xhigh_bar_p HIB HI VDD VDD sg13_hv_pmos w=8u l=0.45u ng=2 as=2.4p ad=2.4p ps=16.6u pd=16.6u $ switch gate and wire, about 100 ff

* wire loads
xwire_preamp_p preamp_p VSS cparasitic c=10f
xwire_preamp_n preamp_n VSS cparasitic c=10f
xwire_latch_p latch_p VSS cparasitic c=5f
xwire_latch_n latch_n VSS cparasitic c=5f
xwire_mirror mirror VSS cparasitic c=3f
xwire_decision decision VSS cparasitic c=5f
xwire_decision_bar decision_bar VSS cparasitic c=5f
xwire_pb PB VSS cparasitic c=10f
.ends lna_cmp
