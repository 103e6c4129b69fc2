.. This file is written by datasheet/build.py on 62fb8d7-dirty, from its own runs of
   datasheet/lna.toml and the whole run in /tmp/ci3/build/signoff.

.. list-table:: Small-signal figures at 860 MHz, extracted core (``small_signal``)
   :header-rows: 1

   * - Figure
     - State
     - tt
     - Worst corner
     - Worst of 30 samples
   * - S21 (dB)
     - low
     - 13.46
     - 11.83 (ss_hot)
     - 11.24 (ss_hot)
   * - S21 (dB)
     - high
     - 17.31
     - 16.36 (ss_hot)
     - 16.10 (ss_hot)
   * - S11 (dB)
     - low
     - -14.93
     - -12.09 (ss_hot)
     - -11.21 (ss_hot)
   * - S11 (dB)
     - high
     - -13.12
     - -8.97 (ff_cold)
     - -8.68 (ff_cold)
   * - S22 (dB)
     - low
     - -13.70
     - -11.05 (ss_hot)
     - -10.94 (ss_hot)
   * - S22 (dB)
     - high
     - -20.79
     - -16.73 (ff_cold)
     - -16.71 (ff_cold)
   * - NF (dB)
     - low
     - 2.27
     - 3.10 (ss_hot)
     - 3.19 (ss_hot)
   * - NF (dB)
     - high
     - 2.01
     - 2.82 (ss_hot)
     - 2.87 (ss_hot)
   * - Q1 emitter current (mA)
     - low
     - 1.95
     - 1.90 to 1.96
     - 1.69 to 2.16
   * - Q1 emitter current (mA)
     - high
     - 9.90
     - 9.38 to 9.90
     - 9.00 to 10.56
   * - supply current of lna_path (mA)
     - low
     - 3.37
     - 3.31 to 3.38
     - 3.11 to 3.57
   * - supply current of lna_path (mA)
     - high
     - 14.73
     - 14.02 to 14.81
     - 13.87 to 15.52

.. list-table:: Largest input tone with every npn13G2 at or under 1.25 V, extracted core (``stress``)
   :header-rows: 1

   * - Corner
     - Low bias (dBm)
     - High bias (dBm)
   * - tt
     - -12
     - -18
   * - ff, 1.98 V, 85 C
     - -18
     - -18

The tone is stepped by 2 dB every 80 ns from -36 dBm with the bias state held.

.. list-table:: Linearity, tones at 840 and 880 MHz
   :header-rows: 1

   * - Figure
     - tt
     - Worst corner
     - Source
   * - IIP3, low bias (dBm)
     - -7.47
     - -8.24 (ff_cold)
     - model, parameters from the extracted core (``model``)
   * - IIP3, high bias (dBm)
     - 1.35
     - 0.26 (ff_cold)
     - model, parameters from the extracted core (``model``)
   * - IIP3, high bias, two-tone transient (dBm)
     - 0.71
     - not run
     - transistors, extracted core (``twotone``)
   * - IM3 slope, -35 to -30 dBm per tone
     - 2.90
     - not run
     - transistors, extracted core (``twotone``)
   * - model less transistors, high bias (dB)
     - 0.43
     - not run
     - ``agreement``

.. list-table:: Bias loop, whole IP on transistors, extracted core
   :header-rows: 1

   * - Figure
     - tt
     - Worst corner or range
     - Spread with mismatch
     - Bench
   * - switch-up (dBm)
     - -31.16
     - -33.4 to -29.2 (every corner)
     - -31.9 to -30.0 (20 samples at tt)
     - ``loop_ramp``
   * - switch-down (dBm)
     - -38.71
     - -39.1 to -37.6 (every corner)
     - -40.1 to -37.4 (20 samples at tt)
     - ``loop_ramp``
   * - hysteresis (dB)
     - 7.55
     - 5.54 (ff_cold)
     - 6.7 to 8.2 (20 samples at tt)
     - ``loop_ramp``
   * - static switch-up (dBm)
     - -32.4 to -30.4 (samples)
     - -34.4 to -28.4 (every corner)
     - 120 samples
     - ``window``
   * - gain error 300 ns after the step up (dB)
     - 0.024
     - 0.049 (ss_cold)
     - not run
     - ``loop_step``
   * - gain error 300 ns after the step down (dB)
     - 0.020
     - 0.038 (ss_cold)
     - not run
     - ``loop_step``
   * - largest npn13G2 Vce under a -20 dBm tone (V)
     - 1.158
     - 1.236 (ff_cold)
     - not run
     - ``loop_step``
   * - least mu, 50 MHz to 20 GHz, both states
     - 1.0010
     - 1.0008 (ff_cold)
     - not run
     - ``sparam``
   * - supply power, low bias, no tone (mW)
     - 6.45
     - not judged
     - not run
     - ``startup``

The drawn lna_core covers 73,305 um2 (``signoff run signoff/lna_core.toml``).
