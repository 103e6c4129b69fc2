* lna_det envelope detector and replica

.subckt lna_det C DET REF VDD VSS PB

* base bias
xmp_bias bias PB VDD VDD sg13_hv_pmos w=44.8u l=1u ng=11 as=13.4p ad=13.4p ps=91u pd=91u ; 35 uA, 0.7 of the pb diode
xr_bias bias diode VSS rppd w=1u l=32.8u b=0 ; 8.6 kohm, 0.3 V at 35 uA
xq_diode_1 diode diode VSS VSS npn13G2 Nx=1 ; eight units, same density as the followers
xq_diode_2 diode diode VSS VSS npn13G2 Nx=1 ; eight units, same density as the followers
xq_diode_3 diode diode VSS VSS npn13G2 Nx=1 ; eight units, same density as the followers
xq_diode_4 diode diode VSS VSS npn13G2 Nx=1 ; eight units, same density as the followers
xq_diode_5 diode diode VSS VSS npn13G2 Nx=1 ; eight units, same density as the followers
xq_diode_6 diode diode VSS VSS npn13G2 Nx=1 ; eight units, same density as the followers
xq_diode_7 diode diode VSS VSS npn13G2 Nx=1 ; eight units, same density as the followers
xq_diode_8 diode diode VSS VSS npn13G2 Nx=1 ; eight units, same density as the followers
xc_bias bias VSS cap_cmim w=44.7u l=44.7u ; 3 pf, ac ground for both base resistors

* follower collector rail
xq_rail VDD VDD rail VSS npn13G2 Nx=1 ; one vbe below the supply
xc_rail rail VSS cap_cmim w=36.5u l=36.5u ; 2 pf, holds the rail under the tone

* threshold current
* the feed resistors see the diode's vbe less the 0.3 V bias drop, so the threshold falls steeply at hot
xr_feed_det diode emitter_det VSS rppd w=0.5u l=84.3u b=0 ; 44 kohm, about 9 uA, matches the replica
xr_feed_ref diode threshold VSS rppd w=0.5u l=84.3u b=0 ; 44 kohm, about 9 uA through the drop
xr_threshold threshold emitter_ref VSS rppd w=2u l=14.4u b=0 ; 1.9 kohm, 12 mV at ss_hot, three sigma of offset below the comparator window with no tone

* detector coupling
xc_couple_det C base_det cap_cmim w=14.1u l=14.1u ; 300 ff, large against the eight bases
xr_base_det base_det bias VSS rppd w=0.5u l=6.2u b=0 ; 3.3 kohm, 1 ns with the coupling, so a bias step passes quickly

* replica coupling through the low-pass
xr_lowpass C lowpass VSS rppd w=0.5u l=5.5u b=0 ; 3 kohm, light load on the collector
xc_lowpass lowpass VSS cap_cmim w=20.3u l=20.3u ; 620 ff, 1.86 ns
xc_couple_ref lowpass base_ref cap_cmim w=14.1u l=14.1u ; same as the detector
xr_base_ref base_ref bias VSS rppd w=0.5u l=6.2u b=0 ; same as the detector

* detector follower and filter
* eight units a side, because one unit's area mismatch alone gives 2.6 mV of vbe
xq_det_1 rail base_det emitter_det VSS npn13G2 Nx=1 ; rectifier, eight units share the bleed current
xq_det_2 rail base_det emitter_det VSS npn13G2 Nx=1 ; rectifier, eight units share the bleed current
xq_det_3 rail base_det emitter_det VSS npn13G2 Nx=1 ; rectifier, eight units share the bleed current
xq_det_4 rail base_det emitter_det VSS npn13G2 Nx=1 ; rectifier, eight units share the bleed current
xq_det_5 rail base_det emitter_det VSS npn13G2 Nx=1 ; rectifier, eight units share the bleed current
xq_det_6 rail base_det emitter_det VSS npn13G2 Nx=1 ; rectifier, eight units share the bleed current
xq_det_7 rail base_det emitter_det VSS npn13G2 Nx=1 ; rectifier, eight units share the bleed current
xq_det_8 rail base_det emitter_det VSS npn13G2 Nx=1 ; rectifier, eight units share the bleed current
xc_hold_det emitter_det VSS cap_cmim w=25.8u l=25.8u ; 1 pf hold
xr_bleed_det emitter_det VSS VSS rppd w=1u l=45.9u b=0 ; 12 kohm, 25 uA less the 9 uA feed
xr_filter_det emitter_det DET VSS rppd w=0.5u l=15.1u b=0 ; 8 kohm, 8 ns filter for a quicker fall
xc_filter_det DET VSS cap_cmim w=25.8u l=25.8u ; 1 pf, 8 ns filter

* replica follower and filter
xq_ref_1 rail base_ref emitter_ref VSS npn13G2 Nx=1 ; same as the detector
xq_ref_2 rail base_ref emitter_ref VSS npn13G2 Nx=1 ; same as the detector
xq_ref_3 rail base_ref emitter_ref VSS npn13G2 Nx=1 ; same as the detector
xq_ref_4 rail base_ref emitter_ref VSS npn13G2 Nx=1 ; same as the detector
xq_ref_5 rail base_ref emitter_ref VSS npn13G2 Nx=1 ; same as the detector
xq_ref_6 rail base_ref emitter_ref VSS npn13G2 Nx=1 ; same as the detector
xq_ref_7 rail base_ref emitter_ref VSS npn13G2 Nx=1 ; same as the detector
xq_ref_8 rail base_ref emitter_ref VSS npn13G2 Nx=1 ; same as the detector
xc_hold_ref emitter_ref VSS cap_cmim w=25.8u l=25.8u ; same as the detector
xr_bleed_ref emitter_ref VSS VSS rppd w=1u l=45.9u b=0 ; same as the detector
xr_filter_ref threshold REF VSS rppd w=0.5u l=15.1u b=0 ; same as the detector
xc_filter_ref REF VSS cap_cmim w=25.8u l=25.8u ; same as the detector

* wire loads
xcw_c C VSS cparasitic c=10f
xcw_base_det base_det VSS cparasitic c=5f
xcw_base_ref base_ref VSS cparasitic c=5f
xcw_emitter_det emitter_det VSS cparasitic c=5f
xcw_emitter_ref emitter_ref VSS cparasitic c=5f
xcw_det DET VSS cparasitic c=15f
xcw_ref REF VSS cparasitic c=15f
xcw_rail rail VSS cparasitic c=10f
xcw_bias bias VSS cparasitic c=10f
xcw_diode diode VSS cparasitic c=5f

.ends lna_det
