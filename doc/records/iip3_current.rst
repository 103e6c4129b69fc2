IIP3 against collector current
==============================

This file is written by ``model/records/iip3_current.py`` from ``make record-iip3-current``,
run on 62fb8d7 with local changes. The model bench was run at tt on the extracted core, and its
high-state network and Q1's collector-emitter voltage (0.822 V) are held while Q1's current is stepped.
At each current one npn13G2 unit is swept with self-heating to find its outer vbe and
junction rise, then swept again with the junction held at that rise, and the power series
is fitted as in the model bench. The IIP3 is the Volterra routine's, tones at 840 and
880 MHz, model figures only.

At the high state's own current (9.88 mA) the model bench gave
1.35 dBm.

.. list-table::
   :header-rows: 1

   * - Current (mA)
     - Vbe (V)
     - Rise (K)
     - g1 (mS)
     - g3 (A/V^3)
     - beta
     - IIP3 (dBm)
     - Status
   * - 1
     - 0.7902
     - 0.93
     - 36.3
     - 6.95
     - 805
     - -13.74
     - ok
   * - 2
     - 0.8116
     - 1.87
     - 70.1
     - 11.15
     - 769
     - -7.14
     - ok
   * - 3
     - 0.8253
     - 2.80
     - 101.8
     - 13.84
     - 729
     - -1.97
     - ok
   * - 4
     - 0.8360
     - 3.74
     - 131.8
     - 15.68
     - 691
     - -1.85
     - ok
   * - 5
     - 0.8449
     - 4.67
     - 160.4
     - 17.03
     - 655
     - -1.76
     - ok
   * - 6
     - 0.8527
     - 5.61
     - 187.7
     - 18.11
     - 622
     - -1.30
     - ok
   * - 7
     - 0.8598
     - 6.54
     - 213.9
     - 19.03
     - 592
     - -0.67
     - ok
   * - 8
     - 0.8663
     - 7.48
     - 239.2
     - 19.86
     - 564
     - 0.02
     - ok
   * - 9
     - 0.8724
     - 8.41
     - 263.6
     - 20.64
     - 538
     - 0.73
     - ok
   * - 10
     - 0.8781
     - 9.35
     - 287.4
     - 21.39
     - 514
     - 1.43
     - ok
   * - 11
     - 0.8835
     - 10.28
     - 310.4
     - 22.12
     - 492
     - 2.11
     - ok
   * - 12
     - 0.8888
     - 11.22
     - 332.9
     - 22.85
     - 472
     - 2.76
     - ok
