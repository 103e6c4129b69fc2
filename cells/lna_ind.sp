* lna_ind input detector and replica

.subckt lna_ind RFIN DET REF VDD GIN PB

* base bias
xmp_bias bias PB VDD VDD sg13_hv_pmos w=44.8u l=1u ng=11 as=13.4p ad=13.4p ps=91u pd=91u ; 35 uA, 0.7 of the pb diode
xr_bias bias diode GIN rppd w=1u l=32.8u b=0 ; 8.6 kohm, 0.3 V at 35 uA
xq_diode_1 diode diode GIN GIN npn13G2 Nx=1 ; eight units, same density as the followers
xq_diode_2 diode diode GIN GIN npn13G2 Nx=1 ; eight units, same density as the followers
xq_diode_3 diode diode GIN GIN npn13G2 Nx=1 ; eight units, same density as the followers
xq_diode_4 diode diode GIN GIN npn13G2 Nx=1 ; eight units, same density as the followers
xq_diode_5 diode diode GIN GIN npn13G2 Nx=1 ; eight units, same density as the followers
xq_diode_6 diode diode GIN GIN npn13G2 Nx=1 ; eight units, same density as the followers
xq_diode_7 diode diode GIN GIN npn13G2 Nx=1 ; eight units, same density as the followers
xq_diode_8 diode diode GIN GIN npn13G2 Nx=1 ; eight units, same density as the followers
xc_bias bias GIN cap_cmim w=44.7u l=44.7u ; 3 pf, ac ground for both base resistors

* follower collector rail
xq_rail VDD VDD rail GIN npn13G2 Nx=1 ; one vbe below the supply
xc_rail rail GIN cap_cmim w=36.5u l=36.5u ; 2 pf, holds the rail under the tone

* threshold current
* the feed resistors see the diode's vbe less the 0.3 V bias drop, so the threshold falls steeply at hot
xr_feed_det diode emitter_det GIN rppd w=0.5u l=84.3u b=0 ; 44 kohm, about 9 uA, matches the replica
xr_feed_ref diode threshold GIN rppd w=0.5u l=84.3u b=0 ; 44 kohm, about 9 uA through the drop
xr_threshold threshold emitter_ref GIN rppd w=2u l=14.4u b=0 ; 1.9 kohm, 12 mV at ss_hot, three sigma of offset below the comparator window with no tone

* detector coupling
xc_couple_det RFIN base_det cap_cmim w=14.1u l=14.1u ; 300 ff, large against the eight bases
xr_base_det base_det bias GIN rppd w=0.5u l=6.2u b=0 ; 3.3 kohm, 1 ns with the coupling, so a bias step passes quickly

* replica coupling
xc_couple_ref GIN base_ref cap_cmim w=14.1u l=14.1u ; same as the detector, to ground
xr_base_ref base_ref bias GIN rppd w=0.5u l=6.2u b=0 ; same as the detector

* detector follower and filter
* eight units a side, because one unit's area mismatch alone gives 2.6 mV of vbe
xq_det_1 rail base_det emitter_det GIN npn13G2 Nx=1 ; rectifier, eight units share the bleed current
xq_det_2 rail base_det emitter_det GIN npn13G2 Nx=1 ; rectifier, eight units share the bleed current
xq_det_3 rail base_det emitter_det GIN npn13G2 Nx=1 ; rectifier, eight units share the bleed current
xq_det_4 rail base_det emitter_det GIN npn13G2 Nx=1 ; rectifier, eight units share the bleed current
xq_det_5 rail base_det emitter_det GIN npn13G2 Nx=1 ; rectifier, eight units share the bleed current
xq_det_6 rail base_det emitter_det GIN npn13G2 Nx=1 ; rectifier, eight units share the bleed current
xq_det_7 rail base_det emitter_det GIN npn13G2 Nx=1 ; rectifier, eight units share the bleed current
xq_det_8 rail base_det emitter_det GIN npn13G2 Nx=1 ; rectifier, eight units share the bleed current
xc_hold_det emitter_det GIN cap_cmim w=25.8u l=25.8u ; 1 pf hold
xr_bleed_det emitter_det GIN GIN rppd w=1u l=45.9u b=0 ; 12 kohm, 25 uA less the 9 uA feed
xr_filter_det emitter_det DET GIN rppd w=0.5u l=15.1u b=0 ; 8 kohm, 8 ns filter for a quicker fall
xc_filter_det DET GIN cap_cmim w=25.8u l=25.8u ; 1 pf, 8 ns filter

* replica follower and filter
xq_ref_1 rail base_ref emitter_ref GIN npn13G2 Nx=1 ; same as the detector
xq_ref_2 rail base_ref emitter_ref GIN npn13G2 Nx=1 ; same as the detector
xq_ref_3 rail base_ref emitter_ref GIN npn13G2 Nx=1 ; same as the detector
xq_ref_4 rail base_ref emitter_ref GIN npn13G2 Nx=1 ; same as the detector
xq_ref_5 rail base_ref emitter_ref GIN npn13G2 Nx=1 ; same as the detector
xq_ref_6 rail base_ref emitter_ref GIN npn13G2 Nx=1 ; same as the detector
xq_ref_7 rail base_ref emitter_ref GIN npn13G2 Nx=1 ; same as the detector
xq_ref_8 rail base_ref emitter_ref GIN npn13G2 Nx=1 ; same as the detector
xc_hold_ref emitter_ref GIN cap_cmim w=25.8u l=25.8u ; same as the detector
xr_bleed_ref emitter_ref GIN GIN rppd w=1u l=45.9u b=0 ; same as the detector
xr_filter_ref threshold REF GIN rppd w=0.5u l=15.1u b=0 ; same as the detector
xc_filter_ref REF GIN cap_cmim w=25.8u l=25.8u ; same as the detector

* wire loads
xcw_rfin RFIN GIN cparasitic c=10f
xcw_base_det base_det GIN cparasitic c=5f
xcw_base_ref base_ref GIN cparasitic c=5f
xcw_emitter_det emitter_det GIN cparasitic c=5f
xcw_emitter_ref emitter_ref GIN cparasitic c=5f
xcw_det DET GIN cparasitic c=15f
xcw_ref REF GIN cparasitic c=15f
xcw_rail rail GIN cparasitic c=10f
xcw_bias bias GIN cparasitic c=10f
xcw_diode diode GIN cparasitic c=5f

.ends lna_ind
