IIP3 against collector current
==============================

This file is written by ``model/records/iip3_current.py`` from ``make record-iip3-current``,
run on efce309. The model bench was run at tt on the extracted core, and its
high-state network and Q1's collector-emitter voltage (0.820 V) are held while Q1's current is stepped.
At each current one npn13G2 unit is swept with self-heating to find its outer vbe and
junction rise, then swept again with the junction held at that rise, and the power series
is fitted as in the model bench. The IIP3 is the Volterra routine's, tones at 840 and
880 MHz, model figures only. The last two figures keep one third-order term of the routine
and drop the other: g3 alone (g2 set to zero), and g2 alone, mixing the fundamental with the
second-order response at the 40 MHz difference and the sum frequencies (g3 set to zero).
Where the two give nearly the same figure their currents are of one size, and the whole
IIP3 then shows whether they add or cancel.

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
     - g3 alone (dBm)
     - g2 alone (dBm)
     - Status
   * - 1.0
     - 0.7902
     - 0.93
     - 36.3
     - 6.95
     - 805
     - -13.74
     - -15.86
     - -11.85
     - ok
   * - 1.5
     - 0.8024
     - 1.40
     - 53.5
     - 9.30
     - 788
     - -10.43
     - -13.88
     - -11.45
     - ok
   * - 2.0
     - 0.8116
     - 1.86
     - 70.1
     - 11.15
     - 769
     - -7.14
     - -12.15
     - -10.80
     - ok
   * - 2.5
     - 0.8190
     - 2.33
     - 86.2
     - 12.63
     - 749
     - -3.98
     - -10.61
     - -10.06
     - ok
   * - 3.0
     - 0.8253
     - 2.80
     - 101.8
     - 13.84
     - 729
     - -1.97
     - -9.22
     - -9.31
     - ok
   * - 3.5
     - 0.8309
     - 3.26
     - 117.0
     - 14.84
     - 710
     - -1.70
     - -7.97
     - -8.56
     - ok
   * - 4.0
     - 0.8360
     - 3.73
     - 131.8
     - 15.68
     - 691
     - -1.85
     - -6.82
     - -7.85
     - ok
   * - 4.5
     - 0.8406
     - 4.20
     - 146.3
     - 16.40
     - 673
     - -1.88
     - -5.77
     - -7.16
     - ok
   * - 5.0
     - 0.8449
     - 4.66
     - 160.4
     - 17.03
     - 655
     - -1.76
     - -4.81
     - -6.50
     - ok
   * - 5.5
     - 0.8489
     - 5.13
     - 174.2
     - 17.60
     - 639
     - -1.55
     - -3.91
     - -5.87
     - ok
   * - 6.0
     - 0.8527
     - 5.60
     - 187.7
     - 18.11
     - 622
     - -1.30
     - -3.08
     - -5.27
     - ok
   * - 6.5
     - 0.8563
     - 6.06
     - 200.9
     - 18.59
     - 607
     - -1.00
     - -2.31
     - -4.69
     - ok
   * - 7.0
     - 0.8598
     - 6.53
     - 213.9
     - 19.03
     - 592
     - -0.67
     - -1.59
     - -4.15
     - ok
   * - 7.5
     - 0.8631
     - 6.99
     - 226.7
     - 19.46
     - 578
     - -0.33
     - -0.91
     - -3.62
     - ok
   * - 8.0
     - 0.8663
     - 7.46
     - 239.2
     - 19.86
     - 564
     - 0.02
     - -0.27
     - -3.12
     - ok
   * - 8.5
     - 0.8694
     - 7.93
     - 251.5
     - 20.26
     - 551
     - 0.38
     - 0.33
     - -2.64
     - ok
   * - 9.0
     - 0.8724
     - 8.39
     - 263.7
     - 20.64
     - 538
     - 0.73
     - 0.90
     - -2.18
     - ok
   * - 9.5
     - 0.8753
     - 8.86
     - 275.6
     - 21.02
     - 526
     - 1.09
     - 1.44
     - -1.74
     - ok
   * - 10.0
     - 0.8781
     - 9.33
     - 287.4
     - 21.39
     - 514
     - 1.43
     - 1.95
     - -1.32
     - ok
   * - 10.5
     - 0.8809
     - 9.79
     - 299.0
     - 21.76
     - 503
     - 1.78
     - 2.44
     - -0.91
     - ok
   * - 11.0
     - 0.8836
     - 10.26
     - 310.5
     - 22.13
     - 492
     - 2.11
     - 2.90
     - -0.52
     - ok
   * - 11.5
     - 0.8862
     - 10.73
     - 321.8
     - 22.49
     - 482
     - 2.44
     - 3.34
     - -0.14
     - ok
   * - 12.0
     - 0.8888
     - 11.20
     - 333.0
     - 22.85
     - 472
     - 2.76
     - 3.77
     - 0.23
     - ok

Transistors
-----------

The datasheet's ``twotone_current`` bench (``datasheet/lna.toml``, tt, extracted core) holds HIB low,
so the high state's network stays, and steps IBIAS so that Q1's current scales with it. At each step
it runs the twotone bench's transient at -35 and -30 dBm per tone, and the IIP3 is read at -35 dBm as
the twotone bench reads it. Q1's current is taken from the DC drop on Le's series resistance, at the
operating point and averaged over the -35 dBm transient's measuring window.

.. list-table::
   :header-rows: 1

   * - IBIAS (uA)
     - Current, DC (mA)
     - Current, two tones (mA)
     - IIP3 (dBm)
     - IM3 slope
     - Status
   * - 10
     - 2.16
     - 2.21
     - -5.61
     - 2.96
     - ok
   * - 12
     - 2.57
     - 2.62
     - -2.52
     - 3.03
     - ok
   * - 15
     - 3.17
     - 3.22
     - 0.42
     - 2.92
     - ok
   * - 18
     - 3.77
     - 3.81
     - -0.63
     - 2.87
     - ok
   * - 20
     - 4.16
     - 4.20
     - -1.23
     - 2.92
     - ok
   * - 25
     - 5.14
     - 5.17
     - -1.59
     - 3.01
     - ok
   * - 30
     - 6.10
     - 6.12
     - -1.31
     - 3.06
     - ok
   * - 40
     - 8.01
     - 8.02
     - -0.16
     - 3.15
     - ok
   * - 50
     - 9.90
     - 9.91
     - 1.11
     - 3.18
     - ok
