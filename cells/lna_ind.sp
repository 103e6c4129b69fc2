* lna_ind input detector and replica

.subckt lna_ind RFIN DET REF VDD GIN PB

* base bias
xmp_bias bias PB VDD VDD sg13_hv_pmos w=28.2u l=1u ng=7 as=8.5p ad=8.5p ps=57.0u pd=57.0u ; 22 uA, 0.44 of the pb diode
xr_bias bias diode GIN rppd w=1u l=51.9u b=0 ; 13.6 kohm, 0.3 V at 22 uA puts the emitters near 0.3 V
xq_diode_1 diode diode GIN GIN npn13G2 Nx=1 ; three units, near the followers' density, four a side left for them
xq_diode_2 diode diode GIN GIN npn13G2 Nx=1 ; three units
xq_diode_3 diode diode GIN GIN npn13G2 Nx=1 ; three units
xc_bias bias GIN cap_cmim w=25.8u l=25.8u ; 1 pf, ac ground for both 10 kohm base resistors

* follower collector rail
xq_rail VDD VDD rail GIN npn13G2 Nx=1 ; one vbe below the supply
xc_rail rail GIN cap_cmim w=25.8u l=25.8u ; 1 pf, holds the rail under the tone

* threshold
* The replica runs at about 1/1.4 of the detector's current, a drop that grows with temperature, and the
* threshold resistor adds a flat one. The comparator's window is widest at ss_hot and narrowest cold,
* where the hysteresis is shortest, so the drop rises with temperature rather than falling like lna_det's.
xmp_feed_det emitter_det PB VDD VDD sg13_hv_pmos w=6.4u l=1u as=1.92p ad=1.92p ps=13.4u pd=13.4u ; 5 uA, 0.1 of the pb diode, matches the replica
xmp_feed_ref threshold PB VDD VDD sg13_hv_pmos w=6.4u l=1u as=1.92p ad=1.92p ps=13.4u pd=13.4u ; 5 uA through the threshold resistor
xr_threshold threshold emitter_ref GIN rppd w=2u l=6.9u b=0 ; 900 ohm, 4.5 mV flat part before the divider

* detector coupling
xc_couple_det RFIN base_det cap_cmim w=13.2u l=13.2u ; 260 ff, sets the trip with the divider
xr_base_det base_det bias GIN rppd w=0.5u l=19.1u b=0 ; 10 kohm, small real load on rfin for the noise figure

* replica coupling
xc_couple_ref GIN base_ref cap_cmim w=13.2u l=13.2u ; same as the detector, to ground
xr_base_ref base_ref bias GIN rppd w=0.5u l=19.1u b=0 ; same as the detector

* detector follower and filter
* The hold is small for the followers' current, so the emitters follow part of the tone. The followers' gm
* is highest cold, where they follow most, and this takes about 1 dB off the trip's spread over the corners.
xq_det_1 rail base_det emitter_det GIN npn13G2 Nx=1 ; rectifier, four units share 25 uA
xq_det_2 rail base_det emitter_det GIN npn13G2 Nx=1 ; rectifier, four units
xq_det_3 rail base_det emitter_det GIN npn13G2 Nx=1 ; rectifier, four units
xq_det_4 rail base_det emitter_det GIN npn13G2 Nx=1 ; rectifier, four units
xc_hold_det emitter_det GIN cap_cmim w=14.1u l=14.1u ; 0.3 pf hold
xr_bleed_det emitter_det GIN GIN rppd w=1u l=38.2u b=0 ; 10 kohm, 30 uA less the 5 uA feed
xr_filter_det emitter_det DET GIN rppd w=0.5u l=15.3u b=0 ; 8 kohm, one arm of the divider
xc_filter_det DET GIN cap_cmim w=18.3u l=18.3u ; 0.5 pf, a few ns with the divider

* replica follower and filter
xq_ref_1 rail base_ref emitter_ref GIN npn13G2 Nx=1 ; same as the detector
xq_ref_2 rail base_ref emitter_ref GIN npn13G2 Nx=1 ; same as the detector
xq_ref_3 rail base_ref emitter_ref GIN npn13G2 Nx=1 ; same as the detector
xq_ref_4 rail base_ref emitter_ref GIN npn13G2 Nx=1 ; same as the detector
xc_hold_ref emitter_ref GIN cap_cmim w=14.1u l=14.1u ; same as the detector
xr_bleed_ref emitter_ref GIN GIN rppd w=1u l=49.6u b=0 ; 13 kohm, 23 uA less the feed, the replica's lower current
xr_filter_ref threshold REF GIN rppd w=0.5u l=15.3u b=0 ; same as the detector
xc_filter_ref REF GIN cap_cmim w=18.3u l=18.3u ; same as the detector

* divider
* DET - REF is 0.6 of the followers' difference, so less of their vbe offset reaches the comparator's
* fixed window, and the followers work at a larger rise, where the law is less steep.
xr_divider DET REF GIN rppd w=0.5u l=45.8u b=0 ; 24 kohm across the two 8 kohm filter resistors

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
