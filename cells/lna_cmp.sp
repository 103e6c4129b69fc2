.subckt lna_cmp INP INN HI HIB VDD VSS PB

* preamp
xpreamp_tail preamp_source PB VDD VDD sg13_hv_pmos w=25.6u l=1u ng=6 as=7.7p ad=7.7p ps=52u pd=52u ; 20 uA, 0.4 of the pb diode
xpreamp_input_p preamp_n INP preamp_source preamp_source sg13_hv_pmos w=160u l=1u ng=16 as=48p ad=48p ps=320.6u pd=320.6u ; weak inversion for a gain near 6, area for offset
xpreamp_input_n preamp_p INN preamp_source preamp_source sg13_hv_pmos w=160u l=1u ng=16 as=48p ad=48p ps=320.6u pd=320.6u ; weak inversion for a gain near 6, area for offset
xpreamp_load_p preamp_p VSS VSS rppd w=1u l=127u b=0 ; 33 k, output rests near 0.3 v
xpreamp_load_n preamp_n VSS VSS rppd w=1u l=127u b=0 ; 33 k, output rests near 0.3 v

* hysteretic stage
xlatch_tail_p latch_source_p PB VDD VDD sg13_hv_pmos w=128u l=1u ng=32 as=38.4p ad=38.4p ps=256.6u pd=256.6u ; 100 uA, twice the pb diode
xlatch_tail_n latch_source_n PB VDD VDD sg13_hv_pmos w=128u l=1u ng=32 as=38.4p ad=38.4p ps=256.6u pd=256.6u ; 100 uA, twice the pb diode
xlatch_degeneration latch_source_p latch_source_n VSS rppd w=1u l=2.85u b=0 ; 750 ohm, part of the window from a resistor
xlatch_input_p latch_p preamp_n latch_source_p latch_source_p sg13_hv_pmos w=45u l=0.7u ng=2 as=13.5p ad=13.5p ps=90.6u pd=90.6u ; 0.7 um holds the window at hot, light load on the preamp
xlatch_input_n latch_n preamp_p latch_source_n latch_source_n sg13_hv_pmos w=45u l=0.7u ng=2 as=13.5p ad=13.5p ps=90.6u pd=90.6u ; 0.7 um holds the window at hot, light load on the preamp
xlatch_diode_p latch_p latch_p VSS VSS sg13_hv_nmos w=16u l=1u ng=4 as=4.8p ad=4.8p ps=32.6u pd=32.6u ; four times the current at the same density halves the offset
xlatch_diode_n latch_n latch_n VSS VSS sg13_hv_nmos w=16u l=1u ng=4 as=4.8p ad=4.8p ps=32.6u pd=32.6u ; four times the current at the same density halves the offset
xlatch_cross_p latch_p latch_n VSS VSS sg13_hv_nmos w=18.9u l=1u ng=4 as=5.67p ad=5.67p ps=38.4u pd=38.4u ; 1.18 times the diode sets the window
xlatch_cross_n latch_n latch_p VSS VSS sg13_hv_nmos w=18.9u l=1u ng=4 as=5.67p ad=5.67p ps=38.4u pd=38.4u ; 1.18 times the diode sets the window

* differential to single ended
xconvert_sense_p mirror latch_p VSS VSS sg13_hv_nmos w=2u l=0.5u as=0.6p ad=0.6p ps=4.6u pd=4.6u ; 0.5 um doubles the current on half the latch load
xconvert_sense_n decision latch_n VSS VSS sg13_hv_nmos w=2u l=0.5u as=0.6p ad=0.6p ps=4.6u pd=4.6u ; 0.5 um doubles the current on half the latch load
xconvert_diode mirror mirror VDD VDD sg13_hv_pmos w=4u l=0.5u as=1.2p ad=1.2p ps=8.6u pd=8.6u ; near 30 uA with hi high, none with hi low
xconvert_output decision mirror VDD VDD sg13_hv_pmos w=4u l=0.5u as=1.2p ad=1.2p ps=8.6u pd=8.6u ; near 30 uA with hi high, none with hi low

* output inverters
xdecision_bar_n decision_bar decision VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.3p ad=0.3p ps=2.6u pd=2.6u ; small gate on the mirror output
xdecision_bar_p decision_bar decision VDD VDD sg13_hv_pmos w=2u l=0.45u as=0.6p ad=0.6p ps=4.6u pd=4.6u ; small gate on the mirror output
xhigh_n HI decision_bar VSS VSS sg13_hv_nmos w=4u l=0.45u as=1.2p ad=1.2p ps=8.6u pd=8.6u ; 50 ff load and the hib stage's gates, about 170 ff
xhigh_p HI decision_bar VDD VDD sg13_hv_pmos w=8u l=0.45u ng=2 as=2.4p ad=2.4p ps=16.6u pd=16.6u ; 50 ff load and the hib stage's gates, about 170 ff
xhigh_bar_n HIB HI VSS VSS sg13_hv_nmos w=24u l=0.45u ng=6 as=7.2p ad=7.2p ps=48.6u pd=48.6u ; both switch gates and wire, about 1 pf
xhigh_bar_p HIB HI VDD VDD sg13_hv_pmos w=48u l=0.45u ng=12 as=14.4p ad=14.4p ps=96.6u pd=96.6u ; both switch gates and wire, about 1 pf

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
