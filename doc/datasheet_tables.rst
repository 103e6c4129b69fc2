.. This file is written by datasheet/build.py on 105a0c9-dirty, from its own runs of
   datasheet/lna.toml and the whole run in /work/ci_run/build/signoff.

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
     - 11.39 (ss_hot)
   * - S21 (dB)
     - high
     - 16.51
     - 15.60 (ss_hot)
     - 15.33 (ss_hot)
   * - S11 (dB)
     - low
     - -14.93
     - -12.08 (ss_hot)
     - -11.31 (ss_hot)
   * - S11 (dB)
     - high
     - -13.12
     - -8.97 (ff_cold)
     - -8.47 (ff_cold)
   * - S22 (dB)
     - low
     - -19.64
     - -14.44 (ss_hot)
     - -14.25 (ss_hot)
   * - S22 (dB)
     - high
     - -15.48
     - -11.86 (ff_cold)
     - -11.85 (ff_cold)
   * - NF (dB)
     - low
     - 2.22
     - 3.02 (ss_hot)
     - 3.10 (ss_hot)
   * - NF (dB)
     - high
     - 2.04
     - 2.85 (ss_hot)
     - 2.90 (ss_hot)
   * - Q1 emitter current (mA)
     - low
     - 1.95
     - 1.90 to 1.96
     - 1.73 to 2.21
   * - Q1 emitter current (mA)
     - high
     - 9.90
     - 9.38 to 9.90
     - 9.08 to 11.04
   * - supply current of lna_path (mA)
     - low
     - 3.37
     - 3.31 to 3.38
     - 3.15 to 3.64
   * - supply current of lna_path (mA)
     - high
     - 14.73
     - 14.03 to 14.81
     - 13.95 to 16.03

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
     - 0.73
     - not run
     - transistors, extracted core (``twotone``)
   * - IM3 slope, -35 to -30 dBm per tone
     - 2.90
     - not run
     - transistors, extracted core (``twotone``)
   * - model less transistors, high bias (dB)
     - 0.58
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
     - -31.23
     - -33.3 to -29.4 (every corner)
     - -31.8 to -30.4 (20 samples at tt)
     - ``loop_ramp``
   * - switch-down (dBm)
     - -37.06
     - -37.3 to -36.1 (every corner)
     - -37.8 to -36.1 (20 samples at tt)
     - ``loop_ramp``
   * - hysteresis (dB)
     - 5.83
     - 4.02 (ff_cold)
     - 5.2 to 6.5 (20 samples at tt)
     - ``loop_ramp``
   * - static switch-up (dBm)
     - -31.8 to -30.3 (samples)
     - -33.8 to -28.3 (every corner)
     - 120 samples
     - ``window``
   * - static hysteresis (dB)
     - 5.0 to 6.2 (samples)
     - 3.4 to 8.7 (every corner)
     - 120 samples
     - ``window``
   * - gain step, high less low bias (dB)
     - 3.05
     - 2.1 to 3.7 (every corner)
     - not run
     - ``sparam``
   * - gain error 300 ns after the step up (dB)
     - 0.020
     - 0.043 (ss_hot)
     - not run
     - ``loop_step``
   * - gain error 300 ns after the step down (dB)
     - 0.012
     - 0.027 (ss_cold)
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

The drawn lna_core covers 73,305 um2 (``signoff run signoff/lna_core.toml``). The leaves not drawn yet are estimated by the ``area`` bench at 51,665 um2 (lna_rf 24,221, lna_det 22,685, lna_cmp 4,759), from their devices' outlines times 2.5 for wiring. The IP holds 31,911 um2 of MIM.
