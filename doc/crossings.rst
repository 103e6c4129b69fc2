Crossings
=========

Each block's short benches were run once, without mismatch, at the
crossings that the specification's ranges allow, by ``make crossings``
on 8096334-dirty. Every bench that holds lna_core simulates its extracted
netlist, and ``signoff sim`` names the blocks that stay schematic.
This file is written by ``crossings/run.py``. The corners of passives
against transistors are in ``crossings/lna.toml``. A row's verdict is
the one that ``signoff sim`` printed, and a row missed here is either
kept as a row of ``signoff/lna.toml`` or listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Corner
     - Process, supply and temperature
   * - slow and cold
     - ``ss_cold``
     - as the corner
   * - fast and hot at low supply
     - ``ff_cold``
     - temp=85, vdd=1.62
   * - slow transistors, bcs passives, cold
     - ``ss_bcs_cold``
     - as the corner
   * - slow transistors, bcs passives, hot
     - ``ss_bcs_hot``
     - as the corner
   * - fast transistors, wcs passives, cold
     - ``ff_wcs_cold``
     - as the corner
   * - fast transistors, wcs passives, hot
     - ``ff_wcs_hot``
     - as the corner

``mirror`` (lna_core)
---------------------

``signoff sim`` printed: Configured netlists.

.. list-table::
   :header-rows: 1

   * - Figure
     - slow and cold
     - fast and hot at low supply
     - slow transistors, bcs passives, cold
     - slow transistors, bcs passives, hot
     - fast transistors, wcs passives, cold
     - fast transistors, wcs passives, hot
   * - row ``mirror_ratio`` (at least 4.5, at most 5.5)
     - 4.9268 met
     - 4.991 met
     - 4.89542 met
     - 5.03057 met
     - 5.05652 met
     - 5.18722 met
   * - row ``mirror_overshoot`` (at most 10)
     - 0 % met
     - 0 % met
     - 0 % met
     - 0 % met
     - 0 % met
     - 0 % met
   * - current_low
     - 0.0019039
     - 0.001953
     - 0.0019023
     - 0.001944
     - 0.0019543
     - 0.0020038
   * - current_high
     - 0.0093802
     - 0.0097474
     - 0.0093127
     - 0.0097793
     - 0.0098819
     - 0.010394
   * - current_peak
     - 0.0093802
     - 0.0097474
     - 0.0093127
     - 0.0097793
     - 0.0098819
     - 0.010394
   * - current_dip
     - 0.0019039
     - 0.001953
     - 0.0019023
     - 0.001944
     - 0.0019543
     - 0.0020038
   * - current_low_ma
     - 1.9039
     - 1.953
     - 1.9023
     - 1.944
     - 1.9543
     - 2.0038
   * - current_high_ma
     - 9.3802
     - 9.7474
     - 9.3127
     - 9.7793
     - 9.8819
     - 10.394
   * - ratio
     - 4.9268
     - 4.991
     - 4.8954
     - 5.0306
     - 5.0565
     - 5.1872
   * - overshoot_pct
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - undershoot_pct
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - enter
     - 3.0759e-07
     - 2.7754e-07
     - 2.7834e-07
     - 2.6555e-07
     - 3.0962e-07
     - 2.9905e-07
   * - settle_up_ns
     - 107.59
     - 77.545
     - 78.337
     - 65.55
     - 109.62
     - 99.047
   * - pin_v
     - 0.64963
     - 0.85603
     - 0.6497
     - 0.74279
     - 1.1243
     - 1.2152
   * - leg_average
     - 0.28517
     - 0.40619
     - 0.28586
     - 0.30056
     - 0.65474
     - 0.67002
   * - ibias_pin_v
     - 0.64963
     - 0.85603
     - 0.6497
     - 0.74279
     - 1.1243
     - 1.2152
   * - leg_vsd_v
     - 0.28517
     - 0.40619
     - 0.28586
     - 0.30056
     - 0.65474
     - 0.67002

``sparam`` (lna_core)
---------------------

``signoff sim`` printed: Schematic of lna_det.

.. list-table::
   :header-rows: 1

   * - Figure
     - slow and cold
     - fast and hot at low supply
     - slow transistors, bcs passives, cold
     - slow transistors, bcs passives, hot
     - fast transistors, wcs passives, cold
     - fast transistors, wcs passives, hot
   * - row ``s21_low`` (at least 10)
     - 13.9122 dB met
     - 12.8881 dB met
     - 14.2209 dB met
     - 12.2729 dB met
     - 14.7893 dB met
     - 12.6575 dB met
   * - row ``s11_low`` (at most -8)
     - -15.8706 dB met
     - -12.2213 dB met
     - -14.2723 dB met
     - -12.071 dB met
     - -18.7726 dB met
     - -12.9275 dB met
   * - row ``s11_high`` (at most -6)
     - -16.7201 dB met
     - -10.7986 dB met
     - -11.809 dB met
     - -12.9757 dB met
     - -11.5865 dB met
     - -14.1199 dB met
   * - row ``stability_low`` (at least 1)
     - 1.0009 met
     - 1.0006 met
     - 1.0006 met
     - 1.0006 met
     - 1.0009 met
     - 1.0009 met
   * - row ``stability_high`` (at least 1)
     - 1.00088 met
     - 1.00059 met
     - 1.00059 met
     - 1.00059 met
     - 1.00088 met
     - 1.00088 met
   * - row ``s22_centre_low`` (at least 820, at most 900)
     - 805 MHz missed
     - 897 MHz met
     - 895 MHz met
     - 892 MHz met
     - 808 MHz missed
     - 806 MHz missed
   * - row ``s22_centre_high`` (at least 820, at most 900)
     - 811 MHz missed
     - 940 MHz missed
     - 941 MHz missed
     - 940 MHz missed
     - 802 MHz missed
     - 804 MHz missed
   * - row ``stability_low_in_band`` (at least 1)
     - 1.39407 met
     - 1.25119 met
     - 1.25253 met
     - 1.25288 met
     - 1.39093 met
     - 1.39115 met
   * - row ``stability_high_in_band`` (at least 1)
     - 1.49796 met
     - 1.29317 met
     - 1.29246 met
     - 1.29098 met
     - 1.50945 met
     - 1.50529 met
   * - row ``stability_low_out_of_band`` (at least 1)
     - 1.0009 met
     - 1.0006 met
     - 1.0006 met
     - 1.0006 met
     - 1.0009 met
     - 1.0009 met
   * - row ``stability_high_out_of_band`` (at least 1)
     - 1.00088 met
     - 1.00059 met
     - 1.00059 met
     - 1.00059 met
     - 1.00088 met
     - 1.00088 met
   * - supply_ma
     - 17.334
     - 17.952
     - 17.25
     - 17.819
     - 18.217
     - 18.817
   * - s21_low_db
     - 13.912
     - 12.888
     - 14.221
     - 12.273
     - 14.789
     - 12.658
   * - s11_low_db
     - -15.871
     - -12.221
     - -14.272
     - -12.071
     - -18.773
     - -12.928
   * - s11_high_db
     - -16.72
     - -10.799
     - -11.809
     - -12.976
     - -11.586
     - -14.12
   * - s21_high_db
     - 16.226
     - 16.508
     - 16.078
     - 15.481
     - 17.481
     - 16.761
   * - s22_low_db
     - -14.569
     - -23.056
     - -23.73
     - -24.079
     - -14.541
     - -14.37
   * - s22_high_db
     - -17.737
     - -12.456
     - -12.417
     - -12.859
     - -16.308
     - -16.978
   * - re_zin_low_ohm
     - 36.201
     - 36.607
     - 42.482
     - 35.412
     - 39.69
     - 31.615
   * - re_zin_high_ohm
     - 67.079
     - 85.191
     - 78.639
     - 74.298
     - 85.639
     - 74.49
   * - im_zin_low_ohm
     - 1.3905
     - -16.96
     - -16.538
     - -15.997
     - 0.64416
     - 1.2414
   * - im_zin_high_ohm
     - -0.059542
     - -17.547
     - -17.029
     - -14.081
     - -2.6745
     - -0.66217
   * - mu_low_min
     - 1.0009
     - 1.0006
     - 1.0006
     - 1.0006
     - 1.0009
     - 1.0009
   * - mu_high_min
     - 1.0009
     - 1.0006
     - 1.0006
     - 1.0006
     - 1.0009
     - 1.0009
   * - mu_low_in_band
     - 1.3941
     - 1.2512
     - 1.2525
     - 1.2529
     - 1.3909
     - 1.3912
   * - mu_high_in_band
     - 1.498
     - 1.2932
     - 1.2925
     - 1.291
     - 1.5094
     - 1.5053
   * - mu_low_out_of_band
     - 1.0009
     - 1.0006
     - 1.0006
     - 1.0006
     - 1.0009
     - 1.0009
   * - mu_high_out_of_band
     - 1.0009
     - 1.0006
     - 1.0006
     - 1.0006
     - 1.0009
     - 1.0009
   * - s22_min_low_mhz
     - 805
     - 897
     - 895
     - 892
     - 808
     - 806
   * - s22_min_high_mhz
     - 811
     - 940
     - 941
     - 940
     - 802
     - 804
   * - s21_peak_low_mhz
     - 757
     - 840
     - 830
     - 839
     - 754
     - 764
   * - s21_peak_high_mhz
     - 698
     - 761
     - 768
     - 775
     - 679
     - 690
   * - s22_min_low_db
     - -15.787
     - -29.226
     - -30.905
     - -30.445
     - -15.586
     - -15.46
   * - s22_min_high_db
     - -19.079
     - -13.246
     - -13.219
     - -13.766
     - -17.714
     - -18.497

``noise`` (lna_core)
--------------------

``signoff sim`` printed: Schematic of lna_det.

.. list-table::
   :header-rows: 1

   * - Figure
     - slow and cold
     - fast and hot at low supply
     - slow transistors, bcs passives, cold
     - slow transistors, bcs passives, hot
     - fast transistors, wcs passives, cold
     - fast transistors, wcs passives, hot
   * - row ``nf_low`` (at most 4)
     - 2.00047 dB met
     - 2.44318 dB met
     - 1.82955 dB met
     - 2.77699 dB met
     - 1.66504 dB met
     - 2.6177 dB met
   * - row ``nf_low_stretch`` (at most 3)
     - 2.00047 dB met
     - 2.44318 dB met
     - 1.82955 dB met
     - 2.77699 dB met
     - 1.66504 dB met
     - 2.6177 dB met
   * - nf_low_db
     - 2.0005
     - 2.4432
     - 1.8296
     - 2.777
     - 1.665
     - 2.6177
   * - share_source_pct
     - 57.88
     - 62.055
     - 60.546
     - 57.971
     - 63.244
     - 59.889

``det`` (lna_det)
-----------------

``signoff sim`` printed: Schematic of lna_det.

.. list-table::
   :header-rows: 1

   * - Figure
     - slow and cold
     - fast and hot at low supply
     - slow transistors, bcs passives, cold
     - slow transistors, bcs passives, hot
     - fast transistors, wcs passives, cold
     - fast transistors, wcs passives, hot
   * - det_rest
     - 0.3216
     - 0.27315
     - 0.25872
     - 0.2714
     - 0.32476
     - 0.33696
   * - ref_rest
     - 0.34037
     - 0.2865
     - 0.2794
     - 0.28543
     - 0.34301
     - 0.34813
   * - kick_high
     - -0.016852
     - -0.012083
     - -0.019445
     - -0.012761
     - -0.016346
     - -0.0092954
   * - kick_low
     - -0.020529
     - -0.014539
     - -0.021774
     - -0.015201
     - -0.020006
     - -0.012927
   * - det_16mv
     - 0.3237
     - 0.27436
     - 0.26048
     - 0.27252
     - 0.32699
     - 0.33846
   * - det_33mv
     - 0.32892
     - 0.27775
     - 0.26519
     - 0.27566
     - 0.33257
     - 0.34216
   * - det_66mv
     - 0.34579
     - 0.28987
     - 0.28045
     - 0.28698
     - 0.35036
     - 0.35565
   * - ref_16mv
     - 0.34058
     - 0.28659
     - 0.27954
     - 0.28551
     - 0.34322
     - 0.34834
   * - ref_33mv
     - 0.34059
     - 0.28672
     - 0.27978
     - 0.28562
     - 0.34324
     - 0.34829
   * - ref_66mv
     - 0.3411
     - 0.28731
     - 0.28072
     - 0.28616
     - 0.34378
     - 0.34867
   * - c_amplitude
     - 0.064667
     - 0.06442
     - 0.06444
     - 0.064455
     - 0.064636
     - 0.064651
   * - base_amplitude
     - 0.055865
     - 0.055475
     - 0.053776
     - 0.053931
     - 0.057372
     - 0.057485
   * - replica_amplitude
     - 0.0042267
     - 0.0061405
     - 0.0059541
     - 0.0058915
     - 0.0044142
     - 0.0043703
   * - peak_time
     - 8e-07
     - 8.0066e-07
     - 8.0061e-07
     - 8.0066e-07
     - 8e-07
     - 8.0066e-07
   * - back_time
     - 8.5212e-07
     - 8.3642e-07
     - 8.4158e-07
     - 8.3508e-07
     - 8.5401e-07
     - 8.4919e-07
   * - vce_rail_max
     - 0.84014
     - 0.69349
     - 0.83395
     - 0.70956
     - 0.82976
     - 0.69859
   * - vce_det_max
     - 0.48551
     - 0.67711
     - 0.55166
     - 0.66258
     - 0.85302
     - 0.97102
   * - vce_ref_max
     - 0.48572
     - 0.67803
     - 0.55304
     - 0.66359
     - 0.85316
     - 0.97101
   * - vce_diode_max
     - 0.77872
     - 0.60408
     - 0.76859
     - 0.61937
     - 0.76887
     - 0.61146
   * - rail_rest
     - 0.78612
     - 0.93211
     - 0.79238
     - 0.91596
     - 1.1567
     - 1.2869
   * - bias_rest
     - 1.0978
     - 0.87154
     - 1.0287
     - 0.88569
     - 1.0907
     - 0.94046
   * - diode_rest
     - 0.77669
     - 0.60124
     - 0.76509
     - 0.61642
     - 0.76691
     - 0.60941
   * - emitter_rest
     - 0.3216
     - 0.27315
     - 0.25872
     - 0.2714
     - 0.32476
     - 0.33696
   * - det_rest_v
     - 0.3216
     - 0.27315
     - 0.25872
     - 0.2714
     - 0.32476
     - 0.33696
   * - ref_rest_v
     - 0.34037
     - 0.2865
     - 0.2794
     - 0.28542
     - 0.34301
     - 0.34813
   * - offset_mv
     - -18.768
     - -13.355
     - -20.678
     - -14.026
     - -18.249
     - -11.172
   * - rise_16mv_mv
     - 2.0993
     - 1.2101
     - 1.7528
     - 1.1229
     - 2.2354
     - 1.5025
   * - rise_33mv_mv
     - 7.3166
     - 4.603
     - 6.4668
     - 4.2646
     - 7.8085
     - 5.2006
   * - rise_66mv_mv
     - 24.191
     - 16.722
     - 21.725
     - 15.58
     - 25.605
     - 18.695
   * - kick_mv
     - 1.9154 and 4 more
     - 1.2716 and 4 more
     - 1.2327 and 4 more
     - 1.2653 and 4 more
     - 1.9035 and 4 more
     - 1.877 and 4 more

``kick`` (lna_det)
------------------

``signoff sim`` printed: Schematic of lna_det.

.. list-table::
   :header-rows: 1

   * - Figure
     - slow and cold
     - fast and hot at low supply
     - slow transistors, bcs passives, cold
     - slow transistors, bcs passives, hot
     - fast transistors, wcs passives, cold
     - fast transistors, wcs passives, hot
   * - row ``kick`` (at most 3)
     - 0.656577 mV met
     - 0.659824 mV met
     - 0.580598 mV met
     - 0.602214 mV met
     - 0.748834 mV met
     - 0.760245 mV met
   * - rest
     - -0.018769
     - -0.013355
     - -0.020678
     - -0.014026
     - -0.01825
     - -0.011173
   * - high_rest
     - -0.018771
     - -0.013357
     - -0.02068
     - -0.014028
     - -0.018251
     - -0.011174
   * - up_kick
     - 0.00057759
     - 0.00050931
     - 0.00053035
     - 0.00053043
     - 0.00063814
     - 0.00057949
   * - down_kick
     - 0.00065658
     - 0.00065982
     - 0.0005806
     - 0.00060221
     - 0.00074883
     - 0.00076025
   * - current_low
     - 0.0019039
     - 0.001953
     - 0.0019023
     - 0.001944
     - 0.0019543
     - 0.0020038
   * - current_high
     - 0.0093801
     - 0.0097473
     - 0.0093126
     - 0.0097791
     - 0.0098818
     - 0.010394
   * - current_peak
     - 0.0093801
     - 0.0097473
     - 0.0093126
     - 0.0097791
     - 0.0098818
     - 0.010394
   * - kick_mv
     - 0.65658
     - 0.65982
     - 0.5806
     - 0.60221
     - 0.74883
     - 0.76024
   * - offset_low_mv
     - -18.768
     - -13.355
     - -20.678
     - -14.027
     - -18.25
     - -11.173
   * - current_low_ma
     - 1.9039
     - 1.953
     - 1.9023
     - 1.944
     - 1.9543
     - 2.0038
   * - current_high_ma
     - 9.3801
     - 9.7473
     - 9.3126
     - 9.7791
     - 9.8818
     - 10.394
   * - current_overshoot_pct
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0

``cmp`` (lna_cmp)
-----------------

``signoff sim`` printed: Schematic of lna_cmp.

.. list-table::
   :header-rows: 1

   * - Figure
     - slow and cold
     - fast and hot at low supply
     - slow transistors, bcs passives, cold
     - slow transistors, bcs passives, hot
     - fast transistors, wcs passives, cold
     - fast transistors, wcs passives, hot
   * - row ``cmp_hysteresis`` (at least 4)
     - 5.92381 mV met
     - 7.61261 mV met
     - 6.56374 mV met
     - 8.77288 mV met
     - 5.42919 mV met
     - 8.05505 mV met
   * - row ``cmp_low_level`` (at most 0.1)
     - 1.82765e-12 met
     - 3.79029e-08 met
     - 1.31507e-12 met
     - 4.79003e-09 met
     - 2.07447e-11 met
     - 2.62146e-08 met
   * - row ``cmp_high_level`` (at least 0.9)
     - 0.999975 met
     - 0.99998 met
     - 0.999975 met
     - 0.999983 met
     - 0.999972 met
     - 0.999982 met
   * - row ``cmp_delay_up`` (at most 30)
     - 21.746 ns met
     - 24.024 ns met
     - 20.513 ns met
     - 25.352 ns met
     - 20.309 ns met
     - 24.357 ns met
   * - row ``cmp_delay_down`` (at most 30)
     - 21.961 ns met
     - 24.19 ns met
     - 20.734 ns met
     - 25.535 ns met
     - 20.469 ns met
     - 24.546 ns met
   * - supply
     - 1.6197
     - 1.6197
     - 1.6197
     - 1.6197
     - 1.9797
     - 1.9797
   * - time_up
     - 1.493e-05
     - 1.5802e-05
     - 1.5254e-05
     - 1.6369e-05
     - 1.4704e-05
     - 1.5999e-05
   * - time_down
     - 3.493e-05
     - 3.5802e-05
     - 3.5253e-05
     - 3.6369e-05
     - 3.4704e-05
     - 3.5999e-05
   * - trip_up
     - 0.0029607
     - 0.0038055
     - 0.0032813
     - 0.0043858
     - 0.0027114
     - 0.0040232
   * - trip_down
     - -0.0029631
     - -0.0038072
     - -0.0032824
     - -0.0043871
     - -0.0027178
     - -0.0040319
   * - low_before
     - 2.9603e-12
     - 6.1393e-08
     - 2.1301e-12
     - 7.7586e-09
     - 4.1069e-11
     - 5.1898e-08
   * - low_after
     - 1.8131e-12
     - 6.1384e-08
     - 1.8034e-12
     - 7.7472e-09
     - 3.8993e-11
     - 5.1897e-08
   * - high_least
     - 1.6197
     - 1.6197
     - 1.6197
     - 1.6197
     - 1.9797
     - 1.9797
   * - idd_low
     - 0.00021536
     - 0.00021885
     - 0.00021674
     - 0.00021737
     - 0.00021959
     - 0.00022011
   * - idd_high
     - 0.0002559
     - 0.00025163
     - 0.00025653
     - 0.00024437
     - 0.00027526
     - 0.00025607
   * - trip_up_mv
     - 2.9607
     - 3.8055
     - 3.2813
     - 4.3858
     - 2.7114
     - 4.0232
   * - trip_down_mv
     - -2.9631
     - -3.8072
     - -3.2824
     - -4.3871
     - -2.7178
     - -4.0319
   * - hysteresis_mv
     - 5.9238
     - 7.6126
     - 6.5637
     - 8.7729
     - 5.4292
     - 8.055
   * - hi_low_frac
     - 1.8277e-12
     - 3.7903e-08
     - 1.3151e-12
     - 4.79e-09
     - 2.0745e-11
     - 2.6215e-08
   * - hi_high_frac
     - 0.99997
     - 0.99998
     - 0.99997
     - 0.99998
     - 0.99997
     - 0.99998
   * - idd_ua
     - 255.9
     - 251.63
     - 256.53
     - 244.37
     - 275.26
     - 256.07
   * - cross_up
     - 2.3164e-06
     - 2.3149e-06
     - 2.3146e-06
     - 2.3152e-06
     - 2.3165e-06
     - 2.3174e-06
   * - switch_up
     - 2.3382e-06
     - 2.3389e-06
     - 2.3351e-06
     - 2.3405e-06
     - 2.3368e-06
     - 2.3418e-06
   * - cross_down
     - 2.7164e-06
     - 2.7149e-06
     - 2.7146e-06
     - 2.7152e-06
     - 2.7165e-06
     - 2.7174e-06
   * - switch_down
     - 2.7384e-06
     - 2.7391e-06
     - 2.7354e-06
     - 2.7407e-06
     - 2.7369e-06
     - 2.742e-06
   * - delay_up_ns
     - 21.746
     - 24.024
     - 20.513
     - 25.352
     - 20.309
     - 24.357
   * - delay_down_ns
     - 21.961
     - 24.19
     - 20.734
     - 25.535
     - 20.469
     - 24.546

``window`` (lna_det and lna_cmp)
--------------------------------

``signoff sim`` printed: Schematic of lna_cmp, lna_det.

.. list-table::
   :header-rows: 1

   * - Figure
     - slow and cold
     - fast and hot at low supply
     - slow transistors, bcs passives, cold
     - slow transistors, bcs passives, hot
     - fast transistors, wcs passives, cold
     - fast transistors, wcs passives, hot
   * - supply
     - 1.6165
     - 1.6164
     - 1.6165
     - 1.6164
     - 1.9764
     - 1.9763
   * - rest
     - -0.018769
     - -0.013355
     - -0.020678
     - -0.014027
     - -0.01825
     - -0.011173
   * - time_up
     - 1.9889e-05
     - 1.6263e-05
     - 2.1676e-05
     - 1.7254e-05
     - 1.9292e-05
     - 1.4669e-05
   * - time_down
     - 3.4658e-05
     - 3.9694e-05
     - 3.3389e-05
     - 3.9611e-05
     - 3.4892e-05
     - 4.1592e-05
   * - shift_up
     - 0.021611
     - 0.017079
     - 0.023845
     - 0.018317
     - 0.020865
     - 0.015086
   * - shift_down
     - 0.015928
     - 0.0096324
     - 0.017513
     - 0.0097369
     - 0.015634
     - 0.0072599
   * - probe_28
     - 0.021171
     - 0.017944
     - 0.024723
     - 0.011725
     - 0.030571
     - 0.015664
   * - level_36
     - -0.0095064
     - -0.0071375
     - -0.0096688
     - -0.0089911
     - -0.0065162
     - -0.0060418
   * - level_32
     - 0.0015897
     - 0.0011673
     - 0.0028026
     - -0.0021701
     - 0.0069727
     - 0.0010992
   * - level_28
     - 0.021171
     - 0.017944
     - 0.024723
     - 0.011725
     - 0.030571
     - 0.015664
   * - offset_mv
     - -18.769
     - -13.355
     - -20.678
     - -14.027
     - -18.25
     - -11.173
   * - margin_mv
     - 15.928
     - 9.6324
     - 17.513
     - 9.7369
     - 15.634
     - 7.2599
   * - rise_mv
     - 21.611
     - 17.079
     - 23.845
     - 18.317
     - 20.865
     - 15.086
   * - hysteresis_mv
     - 5.6831
     - 7.4464
     - 6.3316
     - 8.58
     - 5.2306
     - 7.8262
   * - up_dbm
     - -31.646
     - -31.155
     - -31.907
     - -29.757
     - -32.991
     - -30.945
   * - slope_mv_db
     - 3.6408
     - 3.2786
     - 3.9305
     - 3.5517
     - 3.9919
     - 2.9511

``startup`` (loop)
------------------

``signoff sim`` printed: Schematic of lna_cmp, lna_det.

.. list-table::
   :header-rows: 1

   * - Figure
     - slow and cold
     - fast and hot at low supply
     - slow transistors, bcs passives, cold
     - slow transistors, bcs passives, hot
     - fast transistors, wcs passives, cold
     - fast transistors, wcs passives, hot
   * - row ``startup`` (at least 1)
     - 1 met
     - 1 met
     - 1 met
     - 1 met
     - 1 met
     - 1 met
   * - row ``power_low`` (at most 10)
     - 5.69672 mW met
     - 5.81015 mW met
     - 5.68407 mW met
     - 5.77243 mW met
     - 7.12377 mW met
     - 7.24188 mW met
   * - hi_max
     - 9.5505e-13
     - 6.1512e-08
     - 9.5552e-13
     - 7.7643e-09
     - 3.7813e-11
     - 5.1952e-08
   * - vdd_level
     - 1.6165
     - 1.6164
     - 1.6165
     - 1.6164
     - 1.9764
     - 1.9763
   * - supply_current
     - -0.0035242
     - -0.0035945
     - -0.0035163
     - -0.0035711
     - -0.0036044
     - -0.0036643
   * - low_state
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
   * - power_low_mw
     - 5.6967
     - 5.8102
     - 5.6841
     - 5.7724
     - 7.1238
     - 7.2419
   * - hi_settled_v
     - 9.5505e-13
     - 6.1512e-08
     - 9.5552e-13
     - 7.7643e-09
     - 3.7813e-11
     - 5.1952e-08

``startup_high`` (loop)
-----------------------

``signoff sim`` printed: Schematic of lna_cmp, lna_det.

.. list-table::
   :header-rows: 1

   * - Figure
     - slow and cold
     - fast and hot at low supply
     - slow transistors, bcs passives, cold
     - slow transistors, bcs passives, hot
     - fast transistors, wcs passives, cold
     - fast transistors, wcs passives, hot
   * - row ``startup_high`` (at least 1)
     - 1 met
     - 1 met
     - 1 met
     - 1 met
     - 1 met
     - 1 met
   * - hi_start
     - 1.6057
     - 1.6049
     - 1.6058
     - 1.6052
     - 1.9649
     - 1.9642
   * - current_start
     - 0.0093795
     - 0.0097468
     - 0.0093119
     - 0.0097786
     - 0.0098812
     - 0.010394
   * - hi_max
     - 9.4115e-13
     - 6.1512e-08
     - 9.4311e-13
     - 7.7642e-09
     - 3.7802e-11
     - 5.1952e-08
   * - vdd_level
     - 1.6165
     - 1.6164
     - 1.6165
     - 1.6164
     - 1.9764
     - 1.9763
   * - preset_high
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
   * - current_start_ma
     - 9.3795
     - 9.7468
     - 9.3119
     - 9.7786
     - 9.8811
     - 10.394
   * - low_state
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1

Commands
--------

- ``signoff sim crossings/lna.toml mirror --corner ss_cold --samples 0`` (exit 0)
- ``signoff sim crossings/lna.toml mirror --corner ff_cold --samples 0 --at temp=85 --at vdd=1.62`` (exit 0)
- ``signoff sim crossings/lna.toml mirror --corner ss_bcs_cold --samples 0`` (exit 0)
- ``signoff sim crossings/lna.toml mirror --corner ss_bcs_hot --samples 0`` (exit 0)
- ``signoff sim crossings/lna.toml mirror --corner ff_wcs_cold --samples 0`` (exit 0)
- ``signoff sim crossings/lna.toml mirror --corner ff_wcs_hot --samples 0`` (exit 0)
- ``signoff sim crossings/lna.toml sparam --corner ss_cold --samples 0`` (exit 1)
- ``signoff sim crossings/lna.toml sparam --corner ff_cold --samples 0 --at temp=85 --at vdd=1.62`` (exit 1)
- ``signoff sim crossings/lna.toml sparam --corner ss_bcs_cold --samples 0`` (exit 1)
- ``signoff sim crossings/lna.toml sparam --corner ss_bcs_hot --samples 0`` (exit 1)
- ``signoff sim crossings/lna.toml sparam --corner ff_wcs_cold --samples 0`` (exit 1)
- ``signoff sim crossings/lna.toml sparam --corner ff_wcs_hot --samples 0`` (exit 1)
- ``signoff sim crossings/lna.toml noise --corner ss_cold --samples 0`` (exit 0)
- ``signoff sim crossings/lna.toml noise --corner ff_cold --samples 0 --at temp=85 --at vdd=1.62`` (exit 0)
- ``signoff sim crossings/lna.toml noise --corner ss_bcs_cold --samples 0`` (exit 0)
- ``signoff sim crossings/lna.toml noise --corner ss_bcs_hot --samples 0`` (exit 0)
- ``signoff sim crossings/lna.toml noise --corner ff_wcs_cold --samples 0`` (exit 0)
- ``signoff sim crossings/lna.toml noise --corner ff_wcs_hot --samples 0`` (exit 0)
- ``signoff sim crossings/lna.toml det --corner ss_cold --samples 0`` (exit 0)
- ``signoff sim crossings/lna.toml det --corner ff_cold --samples 0 --at temp=85 --at vdd=1.62`` (exit 0)
- ``signoff sim crossings/lna.toml det --corner ss_bcs_cold --samples 0`` (exit 0)
- ``signoff sim crossings/lna.toml det --corner ss_bcs_hot --samples 0`` (exit 0)
- ``signoff sim crossings/lna.toml det --corner ff_wcs_cold --samples 0`` (exit 0)
- ``signoff sim crossings/lna.toml det --corner ff_wcs_hot --samples 0`` (exit 0)
- ``signoff sim crossings/lna.toml kick --corner ss_cold --samples 0`` (exit 0)
- ``signoff sim crossings/lna.toml kick --corner ff_cold --samples 0 --at temp=85 --at vdd=1.62`` (exit 0)
- ``signoff sim crossings/lna.toml kick --corner ss_bcs_cold --samples 0`` (exit 0)
- ``signoff sim crossings/lna.toml kick --corner ss_bcs_hot --samples 0`` (exit 0)
- ``signoff sim crossings/lna.toml kick --corner ff_wcs_cold --samples 0`` (exit 0)
- ``signoff sim crossings/lna.toml kick --corner ff_wcs_hot --samples 0`` (exit 0)
- ``signoff sim crossings/lna.toml cmp --corner ss_cold --samples 0`` (exit 0)
- ``signoff sim crossings/lna.toml cmp --corner ff_cold --samples 0 --at temp=85 --at vdd=1.62`` (exit 0)
- ``signoff sim crossings/lna.toml cmp --corner ss_bcs_cold --samples 0`` (exit 0)
- ``signoff sim crossings/lna.toml cmp --corner ss_bcs_hot --samples 0`` (exit 0)
- ``signoff sim crossings/lna.toml cmp --corner ff_wcs_cold --samples 0`` (exit 0)
- ``signoff sim crossings/lna.toml cmp --corner ff_wcs_hot --samples 0`` (exit 0)
- ``signoff sim crossings/lna.toml window --corner ss_cold --samples 0`` (exit 0)
- ``signoff sim crossings/lna.toml window --corner ff_cold --samples 0 --at temp=85 --at vdd=1.62`` (exit 0)
- ``signoff sim crossings/lna.toml window --corner ss_bcs_cold --samples 0`` (exit 0)
- ``signoff sim crossings/lna.toml window --corner ss_bcs_hot --samples 0`` (exit 0)
- ``signoff sim crossings/lna.toml window --corner ff_wcs_cold --samples 0`` (exit 0)
- ``signoff sim crossings/lna.toml window --corner ff_wcs_hot --samples 0`` (exit 0)
- ``signoff sim crossings/lna.toml startup --corner ss_cold --samples 0`` (exit 0)
- ``signoff sim crossings/lna.toml startup --corner ff_cold --samples 0 --at temp=85 --at vdd=1.62`` (exit 0)
- ``signoff sim crossings/lna.toml startup --corner ss_bcs_cold --samples 0`` (exit 0)
- ``signoff sim crossings/lna.toml startup --corner ss_bcs_hot --samples 0`` (exit 0)
- ``signoff sim crossings/lna.toml startup --corner ff_wcs_cold --samples 0`` (exit 0)
- ``signoff sim crossings/lna.toml startup --corner ff_wcs_hot --samples 0`` (exit 0)
- ``signoff sim crossings/lna.toml startup_high --corner ss_cold --samples 0`` (exit 0)
- ``signoff sim crossings/lna.toml startup_high --corner ff_cold --samples 0 --at temp=85 --at vdd=1.62`` (exit 0)
- ``signoff sim crossings/lna.toml startup_high --corner ss_bcs_cold --samples 0`` (exit 0)
- ``signoff sim crossings/lna.toml startup_high --corner ss_bcs_hot --samples 0`` (exit 0)
- ``signoff sim crossings/lna.toml startup_high --corner ff_wcs_cold --samples 0`` (exit 0)
- ``signoff sim crossings/lna.toml startup_high --corner ff_wcs_hot --samples 0`` (exit 0)
