.subckt lna_ctl UP OVER HI HIB OVL OVLB VDD VSS

* overload input
xover_bar_n over_bar OVER VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.3p ad=0.3p ps=2.6u pd=2.6u ; small gate on the comparator output
xover_bar_p over_bar OVER VDD VDD sg13_hv_pmos w=2u l=0.45u as=0.6p ad=0.6p ps=4.6u pd=4.6u ; small gate on the comparator output
xover_true_n over_true over_bar VSS VSS sg13_hv_nmos w=4u l=0.45u as=1.2p ad=1.2p ps=8.6u pd=8.6u ; request gate, hold switches and the overload predriver
xover_true_p over_true over_bar VDD VDD sg13_hv_pmos w=8u l=0.45u ng=2 as=2.4p ad=2.4p ps=16.6u pd=16.6u ; request gate, hold switches and the overload predriver

* overload drivers
xover_mid_n over_mid over_true VSS VSS sg13_hv_nmos w=8u l=0.45u ng=2 as=2.4p ad=2.4p ps=16.6u pd=16.6u ; ovl driver and ovlb predriver, about 200 ff
xover_mid_p over_mid over_true VDD VDD sg13_hv_pmos w=16u l=0.45u ng=4 as=4.8p ad=4.8p ps=32.6u pd=32.6u ; ovl driver and ovlb predriver, about 200 ff
xoverload_n OVL over_mid VSS VSS sg13_hv_nmos w=16u l=0.45u ng=4 as=4.8p ad=4.8p ps=32.6u pd=32.6u ; attenuator gate, flag and wire, about 0.6 pf
xoverload_p OVL over_mid VDD VDD sg13_hv_pmos w=32u l=0.45u ng=8 as=9.6p ad=9.6p ps=64.6u pd=64.6u ; attenuator gate, flag and wire, about 0.6 pf
xover_buffer_n over_buffer over_mid VSS VSS sg13_hv_nmos w=16u l=0.45u ng=4 as=4.8p ad=4.8p ps=32.6u pd=32.6u ; ovlb driver's gates, about 0.4 pf
xover_buffer_p over_buffer over_mid VDD VDD sg13_hv_pmos w=32u l=0.45u ng=8 as=9.6p ad=9.6p ps=64.6u pd=64.6u ; ovlb driver's gates, about 0.4 pf
xoverload_bar_n OVLB over_buffer VSS VSS sg13_hv_nmos w=60u l=0.45u ng=12 as=18p ad=18p ps=120.6u pd=120.6u ; load switch gate and wire, about 2.5 pf
xoverload_bar_p OVLB over_buffer VDD VDD sg13_hv_pmos w=120u l=0.45u ng=24 as=36p ad=36p ps=240.6u pd=240.6u ; load switch gate and wire, about 2.5 pf

* hold after overload
* The capacitor is a pmos with its channel on vdd, so it stays inverted while the ramp climbs from ground
* to the threshold; an nmos to ground would be depleted below its threshold, at the start of the ramp.
xhold_discharge delay over_true VSS VSS sg13_hv_nmos w=4u l=0.45u as=1.2p ad=1.2p ps=8.6u pd=8.6u ; empties the capacitor in about 1 ns
xhold_charge charge over_true VDD VDD sg13_hv_pmos w=2u l=0.45u as=0.6p ad=0.6p ps=4.6u pd=4.6u ; a few kohm, small beside the resistor
xhold_resistor charge delay VSS rppd w=0.5u l=190u b=0 ; 100 kohm, about 50 ns with the capacitor
xhold_capacitor VDD delay VDD VDD sg13_hv_pmos w=28u l=4u ng=4 as=8.4p ad=8.4p ps=56.6u pd=56.6u ; 0.5 pf, no mim

* schmitt trigger on the ramp
* The ramp crosses the threshold at a few mV/ns, so the hysteresis keeps ground bounce from the hib edge
* from turning it back.
xschmitt_n_low schmitt_n delay VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.3p ad=0.3p ps=2.6u pd=2.6u ; light load on the ramp
xschmitt_n_high held delay schmitt_n VSS sg13_hv_nmos w=1u l=0.45u as=0.3p ad=0.3p ps=2.6u pd=2.6u ; light load on the ramp
xschmitt_n_feedback VDD held schmitt_n VSS sg13_hv_nmos w=1u l=0.8u as=0.3p ad=0.3p ps=2.6u pd=2.6u ; upper threshold near 0.6 of the supply
xschmitt_p_high schmitt_p delay VDD VDD sg13_hv_pmos w=2u l=0.45u as=0.6p ad=0.6p ps=4.6u pd=4.6u ; light load on the ramp
xschmitt_p_low held delay schmitt_p VDD sg13_hv_pmos w=2u l=0.45u as=0.6p ad=0.6p ps=4.6u pd=4.6u ; light load on the ramp
xschmitt_p_feedback VSS held schmitt_p VDD sg13_hv_pmos w=1u l=0.45u as=0.3p ad=0.3p ps=2.6u pd=2.6u ; lower threshold near 0.37 of the supply

* request
xrequest_n_up request_bar UP VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.3p ad=0.3p ps=2.6u pd=2.6u ; small gate on the comparator output
xrequest_n_over request_bar over_true VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.3p ad=0.3p ps=2.6u pd=2.6u ; same as the up input
xrequest_n_held request_bar held VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.3p ad=0.3p ps=2.6u pd=2.6u ; same as the up input
xrequest_p_up request_up UP VDD VDD sg13_hv_pmos w=4u l=0.45u as=1.2p ad=1.2p ps=8.6u pd=8.6u ; three in series, rise near the fall
xrequest_p_over request_over over_true request_up VDD sg13_hv_pmos w=4u l=0.45u as=1.2p ad=1.2p ps=8.6u pd=8.6u ; three in series, rise near the fall
xrequest_p_held request_bar held request_over VDD sg13_hv_pmos w=4u l=0.45u as=1.2p ad=1.2p ps=8.6u pd=8.6u ; three in series, rise near the fall

* bias flag and step drive
xhigh_n HI request_bar VSS VSS sg13_hv_nmos w=4u l=0.45u as=1.2p ad=1.2p ps=8.6u pd=8.6u ; 50 ff load and the hib stage's gates, about 170 ff
xhigh_p HI request_bar VDD VDD sg13_hv_pmos w=8u l=0.45u ng=2 as=2.4p ad=2.4p ps=16.6u pd=16.6u ; 50 ff load and the hib stage's gates, about 170 ff
xhigh_bar_n HIB HI VSS VSS sg13_hv_nmos w=24u l=0.45u ng=6 as=7.2p ad=7.2p ps=48.6u pd=48.6u ; both switch gates and wire, about 1 pf
xhigh_bar_p HIB HI VDD VDD sg13_hv_pmos w=48u l=0.45u ng=12 as=14.4p ad=14.4p ps=96.6u pd=96.6u ; both switch gates and wire, about 1 pf

* wire loads
xwire_over_bar over_bar VSS cparasitic c=5f
xwire_over_true over_true VSS cparasitic c=10f
xwire_over_mid over_mid VSS cparasitic c=10f
xwire_over_buffer over_buffer VSS cparasitic c=10f
xwire_delay delay VSS cparasitic c=5f
xwire_held held VSS cparasitic c=3f
xwire_request_bar request_bar VSS cparasitic c=5f
.ends lna_ctl
