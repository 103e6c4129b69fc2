Crossings
=========

Each block's short benches were run once, without mismatch, at the
crossings that the specification's ranges allow, by ``make crossings``
on 6768900, with only documents changed in the work tree. Every bench that holds lna_core simulates its extracted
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
     - 4.92671 met
     - 4.99162 met
     - 4.89768 met
     - 5.03138 met
     - 5.05642 met
     - 5.1856 met
   * - row ``mirror_overshoot`` (at most 10)
     - 0 % met
     - 0 % met
     - 0 % met
     - 0 % met
     - 0 % met
     - 0 % met
   * - current_low
     - 0.0019039
     - 0.0019531
     - 0.0019029
     - 0.0019442
     - 0.0019543
     - 0.0020035
   * - current_high
     - 0.00938
     - 0.0097491
     - 0.0093198
     - 0.0097822
     - 0.0098817
     - 0.01039
   * - current_peak
     - 0.00938
     - 0.0097491
     - 0.0093198
     - 0.0097822
     - 0.0098817
     - 0.01039
   * - current_dip
     - 0.0019039
     - 0.0019531
     - 0.0019029
     - 0.0019442
     - 0.0019543
     - 0.0020035
   * - current_low_ma
     - 1.9039
     - 1.9531
     - 1.9029
     - 1.9442
     - 1.9543
     - 2.0035
   * - current_high_ma
     - 9.38
     - 9.7491
     - 9.3198
     - 9.7822
     - 9.8817
     - 10.389
   * - ratio
     - 4.9267
     - 4.9916
     - 4.8977
     - 5.0314
     - 5.0564
     - 5.1856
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
     - 2.1075e-06
     - 2.0776e-06
     - 2.0787e-06
     - 2.0656e-06
     - 2.1095e-06
     - 2.0986e-06
   * - settle_up_ns
     - 107.5
     - 77.588
     - 78.66
     - 65.6
     - 109.54
     - 98.639
   * - pin_v
     - 0.64963
     - 0.85603
     - 0.64969
     - 0.74279
     - 1.1243
     - 1.2152
   * - leg_average
     - 0.28517
     - 0.40618
     - 0.28584
     - 0.30054
     - 0.65474
     - 0.67003
   * - ibias_pin_v
     - 0.64963
     - 0.85603
     - 0.64969
     - 0.74279
     - 1.1243
     - 1.2152
   * - leg_vsd_v
     - 0.28517
     - 0.40618
     - 0.28584
     - 0.30054
     - 0.65475
     - 0.67003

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
     - 13.8532 dB met
     - 12.9731 dB met
     - 14.2993 dB met
     - 12.3393 dB met
     - 14.7475 dB met
     - 12.6048 dB met
   * - row ``s11_low`` (at most -8)
     - -15.8808 dB met
     - -12.2161 dB met
     - -14.2596 dB met
     - -12.0674 dB met
     - -18.7864 dB met
     - -12.9353 dB met
   * - row ``s11_high`` (at most -6)
     - -16.7191 dB met
     - -10.8011 dB met
     - -11.812 dB met
     - -12.9808 dB met
     - -11.587 dB met
     - -14.1242 dB met
   * - row ``stability_low`` (at least 1)
     - 1.00126 met
     - 1.00084 met
     - 1.00084 met
     - 1.00084 met
     - 1.00126 met
     - 1.00126 met
   * - row ``stability_high`` (at least 1)
     - 1.00123 met
     - 1.00082 met
     - 1.00082 met
     - 1.00082 met
     - 1.00123 met
     - 1.00124 met
   * - supply_ma
     - 17.334
     - 17.954
     - 17.257
     - 17.822
     - 18.217
     - 18.812
   * - s21_low_db
     - 13.853
     - 12.973
     - 14.299
     - 12.339
     - 14.748
     - 12.605
   * - s11_low_db
     - -15.881
     - -12.216
     - -14.26
     - -12.067
     - -18.786
     - -12.935
   * - s11_high_db
     - -16.719
     - -10.801
     - -11.812
     - -12.981
     - -11.587
     - -14.124
   * - s21_high_db
     - 17.016
     - 17.349
     - 16.907
     - 16.278
     - 18.299
     - 17.572
   * - s22_low_db
     - -11.149
     - -17.388
     - -17.18
     - -16.976
     - -11.241
     - -11.129
   * - s22_high_db
     - -17.864
     - -17.328
     - -17.063
     - -17.476
     - -18.556
     - -18.123
   * - re_zin_low_ohm
     - 36.213
     - 36.625
     - 42.501
     - 35.431
     - 39.703
     - 31.628
   * - re_zin_high_ohm
     - 67.082
     - 85.208
     - 78.653
     - 74.317
     - 85.64
     - 74.476
   * - im_zin_low_ohm
     - 1.3682
     - -16.998
     - -16.581
     - -16.035
     - 0.62296
     - 1.2196
   * - im_zin_high_ohm
     - -0.018057
     - -17.494
     - -16.986
     - -14.022
     - -2.6313
     - -0.61476
   * - mu_low_min
     - 1.0013
     - 1.0008
     - 1.0008
     - 1.0008
     - 1.0013
     - 1.0013
   * - mu_high_min
     - 1.0012
     - 1.0008
     - 1.0008
     - 1.0008
     - 1.0012
     - 1.0012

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
     - 2.04077 dB met
     - 2.4899 dB met
     - 1.85457 dB met
     - 2.82863 dB met
     - 1.70006 dB met
     - 2.69016 dB met
   * - row ``nf_low_stretch`` (at most 3)
     - 2.04077 dB met
     - 2.4899 dB met
     - 1.85457 dB met
     - 2.82863 dB met
     - 1.70006 dB met
     - 2.69016 dB met
   * - nf_low_db
     - 2.0408
     - 2.4899
     - 1.8546
     - 2.8286
     - 1.7001
     - 2.6902
   * - share_source_pct
     - 57.27
     - 61.469
     - 60.147
     - 57.36
     - 62.658
     - 59.01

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
     - 0.32153
     - 0.27307
     - 0.25856
     - 0.27131
     - 0.32469
     - 0.33691
   * - ref_rest
     - 0.33733
     - 0.28432
     - 0.27598
     - 0.28312
     - 0.34006
     - 0.34632
   * - kick_high
     - -0.013987
     - -0.010065
     - -0.016275
     - -0.010635
     - -0.013563
     - -0.0076222
   * - kick_low
     - -0.017473
     - -0.012347
     - -0.018441
     - -0.012904
     - -0.017031
     - -0.011068
   * - det_16mv
     - 0.3235
     - 0.27426
     - 0.26028
     - 0.27241
     - 0.3268
     - 0.33827
   * - det_33mv
     - 0.32884
     - 0.27767
     - 0.26503
     - 0.27558
     - 0.33249
     - 0.34211
   * - det_66mv
     - 0.34572
     - 0.28979
     - 0.28029
     - 0.2869
     - 0.3503
     - 0.35561
   * - ref_16mv
     - 0.3374
     - 0.28437
     - 0.27608
     - 0.28318
     - 0.34013
     - 0.34637
   * - ref_33mv
     - 0.33754
     - 0.28453
     - 0.27636
     - 0.28332
     - 0.34028
     - 0.34647
   * - ref_66mv
     - 0.33806
     - 0.28512
     - 0.27731
     - 0.28386
     - 0.34082
     - 0.34686
   * - c_amplitude
     - 0.064667
     - 0.06442
     - 0.06444
     - 0.064455
     - 0.064636
     - 0.064651
   * - base_amplitude
     - 0.055864
     - 0.055475
     - 0.053776
     - 0.053931
     - 0.057371
     - 0.057483
   * - replica_amplitude
     - 0.0042286
     - 0.0061407
     - 0.0059546
     - 0.0058918
     - 0.0044156
     - 0.0043714
   * - peak_time
     - 1.05e-06
     - 1.0507e-06
     - 1.0506e-06
     - 1.0507e-06
     - 1.05e-06
     - 1.0507e-06
   * - back_time
     - 1.1023e-06
     - 1.0865e-06
     - 1.0918e-06
     - 1.0852e-06
     - 1.1042e-06
     - 1.0993e-06
   * - vce_rail_max
     - 0.84009
     - 0.69344
     - 0.83387
     - 0.70951
     - 0.82972
     - 0.69856
   * - vce_det_max
     - 0.48565
     - 0.67726
     - 0.55195
     - 0.66275
     - 0.85316
     - 0.97112
   * - vce_ref_max
     - 0.48573
     - 0.67805
     - 0.55313
     - 0.66362
     - 0.85317
     - 0.971
   * - vce_diode_max
     - 0.77865
     - 0.60401
     - 0.76843
     - 0.61928
     - 0.7688
     - 0.61142
   * - rail_rest
     - 0.78617
     - 0.93217
     - 0.79247
     - 0.91602
     - 1.1568
     - 1.287
   * - bias_rest
     - 1.0977
     - 0.87145
     - 1.0285
     - 0.88559
     - 1.0906
     - 0.94041
   * - diode_rest
     - 0.77661
     - 0.60115
     - 0.7649
     - 0.61632
     - 0.76684
     - 0.60936
   * - emitter_rest
     - 0.32153
     - 0.27307
     - 0.25856
     - 0.27131
     - 0.32469
     - 0.33691
   * - det_rest_v
     - 0.32153
     - 0.27307
     - 0.25856
     - 0.27131
     - 0.32469
     - 0.33692
   * - ref_rest_v
     - 0.33733
     - 0.28432
     - 0.27598
     - 0.28313
     - 0.34006
     - 0.34632
   * - offset_mv
     - -15.802
     - -11.245
     - -17.42
     - -11.81
     - -15.365
     - -9.4024
   * - rise_16mv_mv
     - 1.9685
     - 1.1849
     - 1.7184
     - 1.0959
     - 2.1076
     - 1.358
   * - rise_33mv_mv
     - 7.3125
     - 4.6029
     - 6.4678
     - 4.2645
     - 7.8045
     - 5.1952
   * - rise_66mv_mv
     - 24.192
     - 16.722
     - 21.73
     - 15.581
     - 25.606
     - 18.695
   * - kick_mv
     - 1.8146 and 4 more
     - 1.1805 and 4 more
     - 1.1444 and 4 more
     - 1.1755 and 4 more
     - 1.8023 and 4 more
     - 1.7802 and 4 more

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
     - 0.748573 mV met
     - 0.759258 mV met
     - 0.668269 mV met
     - 0.691342 mV met
     - 0.859094 mV met
     - 0.870633 mV met
   * - rest
     - -0.015802
     - -0.011246
     - -0.01742
     - -0.011811
     - -0.015366
     - -0.0094028
   * - high_rest
     - -0.015805
     - -0.011247
     - -0.017421
     - -0.011812
     - -0.015367
     - -0.0094042
   * - up_kick
     - 0.00064367
     - 0.00056307
     - 0.00059022
     - 0.00057199
     - 0.00070398
     - 0.00063955
   * - down_kick
     - 0.00074857
     - 0.00075926
     - 0.00066827
     - 0.00069134
     - 0.00085909
     - 0.00087063
   * - current_low
     - 0.0019039
     - 0.0019531
     - 0.0019029
     - 0.0019442
     - 0.0019543
     - 0.0020035
   * - current_high
     - 0.0093798
     - 0.009749
     - 0.0093197
     - 0.009782
     - 0.0098815
     - 0.010389
   * - current_peak
     - 0.0093798
     - 0.009749
     - 0.0093197
     - 0.009782
     - 0.0098815
     - 0.010389
   * - kick_mv
     - 0.74857
     - 0.75926
     - 0.66827
     - 0.69134
     - 0.85909
     - 0.87063
   * - offset_low_mv
     - -15.802
     - -11.246
     - -17.42
     - -11.811
     - -15.366
     - -9.4028
   * - current_low_ma
     - 1.9039
     - 1.9531
     - 1.9029
     - 1.9442
     - 1.9543
     - 2.0035
   * - current_high_ma
     - 9.3798
     - 9.749
     - 9.3197
     - 9.782
     - 9.8815
     - 10.389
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
     - 5.98423 mV met
     - 7.65481 mV met
     - 6.60998 mV met
     - 8.80121 mV met
     - 5.52201 mV met
     - 8.12814 mV met
   * - row ``cmp_low_level`` (at most 0.1)
     - 1.63872e-12 met
     - 3.87351e-08 met
     - 1.9432e-12 met
     - 4.88096e-09 met
     - 2.05228e-11 met
     - 2.68396e-08 met
   * - row ``cmp_high_level`` (at least 0.9)
     - 0.99999 met
     - 0.999992 met
     - 0.999991 met
     - 0.999992 met
     - 0.999991 met
     - 0.999992 met
   * - row ``cmp_delay_up`` (at most 30)
     - 22.73 ns met
     - 25.104 ns met
     - 21.405 ns met
     - 26.262 ns met
     - 21.458 ns met
     - 25.627 ns met
   * - row ``cmp_delay_down`` (at most 30)
     - 22.545 ns met
     - 25.032 ns met
     - 21.265 ns met
     - 26.104 ns met
     - 21.47 ns met
     - 25.592 ns met
   * - supply
     - 1.6197
     - 1.6197
     - 1.6197
     - 1.6197
     - 1.9797
     - 1.9797
   * - time_up
     - 1.4934e-05
     - 1.5808e-05
     - 1.5258e-05
     - 1.6374e-05
     - 1.4708e-05
     - 1.6004e-05
   * - time_down
     - 3.4934e-05
     - 3.5807e-05
     - 3.5257e-05
     - 3.6374e-05
     - 3.4708e-05
     - 3.6004e-05
   * - trip_up
     - 0.0029926
     - 0.0038269
     - 0.0033062
     - 0.0044023
     - 0.0027564
     - 0.0040618
   * - trip_down
     - -0.0029917
     - -0.0038279
     - -0.0033038
     - -0.0043989
     - -0.0027656
     - -0.0040663
   * - low_before
     - 2.6543e-12
     - 6.274e-08
     - 3.1475e-12
     - 7.9059e-09
     - 4.063e-11
     - 5.3135e-08
   * - low_after
     - 2.3533e-12
     - 6.2738e-08
     - 2.3294e-12
     - 7.9029e-09
     - 3.9933e-11
     - 5.3135e-08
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
     - 0.0002309
     - 0.00023231
     - 0.00023194
     - 0.0002303
     - 0.00023672
     - 0.00023454
   * - trip_up_mv
     - 2.9926
     - 3.8269
     - 3.3062
     - 4.4023
     - 2.7564
     - 4.0618
   * - trip_down_mv
     - -2.9917
     - -3.8279
     - -3.3038
     - -4.3989
     - -2.7656
     - -4.0663
   * - hysteresis_mv
     - 5.9842
     - 7.6548
     - 6.61
     - 8.8012
     - 5.522
     - 8.1281
   * - hi_low_frac
     - 1.6387e-12
     - 3.8735e-08
     - 1.9432e-12
     - 4.881e-09
     - 2.0523e-11
     - 2.684e-08
   * - hi_high_frac
     - 0.99999
     - 0.99999
     - 0.99999
     - 0.99999
     - 0.99999
     - 0.99999
   * - idd_ua
     - 230.9
     - 232.31
     - 231.94
     - 230.3
     - 236.72
     - 234.54
   * - cross_up
     - 4.0165e-06
     - 4.0149e-06
     - 4.0147e-06
     - 4.0152e-06
     - 4.0165e-06
     - 4.0175e-06
   * - switch_up
     - 4.0392e-06
     - 4.04e-06
     - 4.0361e-06
     - 4.0415e-06
     - 4.038e-06
     - 4.0431e-06
   * - cross_down
     - 5.0165e-06
     - 5.0149e-06
     - 5.0147e-06
     - 5.0152e-06
     - 5.0165e-06
     - 5.0175e-06
   * - switch_down
     - 5.039e-06
     - 5.04e-06
     - 5.0359e-06
     - 5.0413e-06
     - 5.038e-06
     - 5.0431e-06
   * - delay_up_ns
     - 22.73
     - 25.104
     - 21.405
     - 26.262
     - 21.458
     - 25.627
   * - delay_down_ns
     - 22.545
     - 25.032
     - 21.265
     - 26.104
     - 21.47
     - 25.592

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
     - -0.015802
     - -0.011246
     - -0.01742
     - -0.011811
     - -0.015366
     - -0.0094028
   * - time_up
     - 2.5518e-05
     - 2.2578e-05
     - 2.7072e-05
     - 2.3483e-05
     - 2.4988e-05
     - 2.1256e-05
   * - time_down
     - 4.5033e-05
     - 4.9384e-05
     - 4.3998e-05
     - 4.9385e-05
     - 4.5202e-05
     - 5.1011e-05
   * - shift_up
     - 0.018648
     - 0.014973
     - 0.02059
     - 0.016104
     - 0.017985
     - 0.013319
   * - shift_down
     - 0.012959
     - 0.0075196
     - 0.014252
     - 0.0075181
     - 0.012748
     - 0.0054868
   * - level_36
     - -0.007371
     - -0.0054983
     - -0.0072059
     - -0.0071783
     - -0.0046201
     - -0.0047553
   * - level_32
     - 0.0028816
     - 0.0022174
     - 0.0045375
     - -0.00086716
     - 0.0078735
     - 0.0017599
   * - level_28
     - 0.021126
     - 0.017857
     - 0.025
     - 0.012051
     - 0.029914
     - 0.015191
   * - level_24
     - 0.051025
     - 0.046782
     - 0.058252
     - 0.035901
     - 0.066465
     - 0.040607
   * - offset_mv
     - -15.803
     - -11.246
     - -17.42
     - -11.811
     - -15.366
     - -9.4028
   * - margin_mv
     - 12.959
     - 7.5196
     - 14.252
     - 7.5181
     - 12.748
     - 5.4867
   * - rise_mv
     - 18.648
     - 14.973
     - 20.59
     - 16.104
     - 17.985
     - 13.319
   * - hysteresis_mv
     - 5.6884
     - 7.4531
     - 6.337
     - 8.586
     - 5.2368
     - 7.8327
   * - up_dbm
     - -32.01
     - -31.449
     - -32.336
     - -30.018
     - -33.329
     - -31.105
   * - slope_mv_db
     - 3.7094
     - 2.8855
     - 3.9395
     - 3.1385
     - 3.4681
     - 2.6303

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
     - 5.69656 mW met
     - 5.81022 mW met
     - 5.68482 mW met
     - 5.77278 mW met
     - 7.12362 mW met
     - 7.24122 mW met
   * - hi_max
     - 1.7829e-12
     - 6.2868e-08
     - 1.7841e-12
     - 7.9209e-09
     - 3.8984e-11
     - 5.3191e-08
   * - vdd_level
     - 1.6165
     - 1.6164
     - 1.6165
     - 1.6164
     - 1.9764
     - 1.9763
   * - supply_current
     - -0.0035241
     - -0.0035945
     - -0.0035168
     - -0.0035713
     - -0.0036043
     - -0.003664
   * - low_state
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
   * - power_low_mw
     - 5.6966
     - 5.8102
     - 5.6848
     - 5.7728
     - 7.1236
     - 7.2412
   * - hi_settled_v
     - 1.7829e-12
     - 6.2868e-08
     - 1.7841e-12
     - 7.9209e-09
     - 3.8984e-11
     - 5.3191e-08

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
     - 1.6058
     - 1.6052
     - 1.6058
     - 1.6053
     - 1.9649
     - 1.9644
   * - current_start
     - 0.0093792
     - 0.0097485
     - 0.0093191
     - 0.0097815
     - 0.0098809
     - 0.010389
   * - hi_max
     - 1.7909e-12
     - 6.2868e-08
     - 1.7906e-12
     - 7.9209e-09
     - 3.8978e-11
     - 5.3191e-08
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
     - 9.3792
     - 9.7485
     - 9.3191
     - 9.7815
     - 9.8809
     - 10.389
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
- ``signoff sim crossings/lna.toml sparam --corner ss_cold --samples 0`` (exit 0)
- ``signoff sim crossings/lna.toml sparam --corner ff_cold --samples 0 --at temp=85 --at vdd=1.62`` (exit 0)
- ``signoff sim crossings/lna.toml sparam --corner ss_bcs_cold --samples 0`` (exit 0)
- ``signoff sim crossings/lna.toml sparam --corner ss_bcs_hot --samples 0`` (exit 0)
- ``signoff sim crossings/lna.toml sparam --corner ff_wcs_cold --samples 0`` (exit 0)
- ``signoff sim crossings/lna.toml sparam --corner ff_wcs_hot --samples 0`` (exit 0)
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
