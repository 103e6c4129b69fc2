.. This file is written by datasheet/build.py on 0328aed-dirty, from its own runs of
   datasheet/lna.toml and the whole run in /work/cc_run/build/signoff.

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
     - 11.90 (ss_hot)
     - 11.44 (ss_hot)
   * - S21 (dB)
     - high
     - 16.49
     - 15.59 (ss_hot)
     - 15.30 (ss_hot)
   * - S11 (dB)
     - low
     - -14.93
     - -12.08 (ss_hot)
     - -11.41 (ss_hot)
   * - S11 (dB)
     - high
     - -13.12
     - -8.97 (ff_cold)
     - -8.74 (ff_cold)
   * - S22 (dB)
     - low
     - -19.53
     - -14.41 (ss_hot)
     - -14.22 (ss_hot)
   * - S22 (dB)
     - high
     - -15.48
     - -11.82 (ff_cold)
     - -11.79 (ff_cold)
   * - NF (dB)
     - low
     - 2.22
     - 3.02 (ss_hot)
     - 3.14 (ss_hot)
   * - NF (dB)
     - high
     - 2.04
     - 2.85 (ss_hot)
     - 2.90 (ss_hot)
   * - Q1 emitter current (mA)
     - low
     - 1.95
     - 1.90 to 1.96
     - 1.76 to 2.25
   * - Q1 emitter current (mA)
     - high
     - 9.90
     - 9.38 to 9.90
     - 8.92 to 10.76
   * - supply current of lna_path (mA)
     - low
     - 3.37
     - 3.31 to 3.38
     - 3.18 to 3.70
   * - supply current of lna_path (mA)
     - high
     - 14.73
     - 14.03 to 14.81
     - 13.81 to 15.76

.. list-table:: Largest input tone with every npn13G2 at or under 1.25 V, extracted core (``stress``)
   :header-rows: 1

   * - Corner
     - Low bias (dBm)
     - High bias (dBm)
   * - tt
     - -14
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
     - -8.23 (ff_cold)
     - model, parameters from the extracted core (``model``)
   * - IIP3, high bias (dBm)
     - 1.35
     - 0.26 (ff_cold)
     - model, parameters from the extracted core (``model``)
   * - IIP3, high bias, two-tone transient (dBm)
     - 0.76
     - not run
     - transistors, extracted core (``twotone``)
   * - IM3 slope, -35 to -30 dBm per tone
     - 2.91
     - not run
     - transistors, extracted core (``twotone``)
   * - model less transistors, high bias (dB)
     - 0.60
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
     - -30.92
     - -33.1 to -29.3 (every corner)
     - -32.7 to -30.0 (20 samples at tt)
     - ``loop_ramp``
   * - switch-down (dBm)
     - -37.20
     - -37.6 to -36.3 (every corner)
     - -38.9 to -35.8 (20 samples at tt)
     - ``loop_ramp``
   * - hysteresis (dB)
     - 6.28
     - 4.41 (ff_cold)
     - 5.6 to 7.0 (20 samples at tt)
     - ``loop_ramp``
   * - static switch-up (dBm)
     - -32.9 to -30.2 (samples)
     - -34.5 to -28.3 (every corner)
     - 120 samples
     - ``window``
   * - gain error 300 ns after the step up (dB)
     - 0.010
     - 0.044 (ss_cold)
     - not run
     - ``loop_step``
   * - gain error 300 ns after the step down (dB)
     - 0.012
     - 0.028 (ss_cold)
     - not run
     - ``loop_step``
   * - largest npn13G2 Vce under a -20 dBm tone (V)
     - 1.163
     - 1.236 (ff_cold)
     - not run
     - ``loop_step``
   * - least mu, 50 MHz to 20 GHz, both states
     - 1.0007
     - 1.0006 (ff_cold)
     - not run
     - ``sparam``
   * - supply power, low bias, no tone (mW)
     - 6.45
     - not judged
     - not run
     - ``startup``

The drawn lna_core covers 73,305 um2 (``signoff run signoff/lna_core.toml``).
