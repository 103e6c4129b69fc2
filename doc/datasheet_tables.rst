.. This file is written by datasheet/build.py on efce309-dirty, from its own runs of
   datasheet/lna.toml and the whole run in /work/ci_run2/build/signoff.
   The labels of the Vce rows of the overload table and of both step-down gain-error rows,
   and the worst-corner cells of those two rows, were then set by hand to the text that
   datasheet/build.py now writes, with the figures of that run unchanged.

.. list-table:: Small-signal figures at 860 MHz, extracted core (``small_signal``)
   :header-rows: 1

   * - Figure
     - State
     - tt
     - Worst corner
     - Worst of 30 samples
   * - S21 (dB)
     - low
     - 12.69
     - 11.01 (ss_hot)
     - 10.62 (ss_hot)
   * - S21 (dB)
     - high
     - 15.80
     - 14.98 (ss_hot)
     - 14.62 (ss_hot)
   * - S11 (dB)
     - low
     - -14.27
     - -11.22 (ss_hot)
     - -10.73 (ss_hot)
   * - S11 (dB)
     - high
     - -14.82
     - -9.94 (ff_cold)
     - -9.62 (ff_cold)
   * - S22 (dB)
     - low
     - -21.77
     - -15.68 (ss_hot)
     - -15.42 (ss_hot)
   * - S22 (dB)
     - high
     - -14.84
     - -11.23 (ff_cold)
     - -11.19 (ff_cold)
   * - NF (dB)
     - low
     - 2.41
     - 3.30 (ss_hot)
     - 3.40 (ss_hot)
   * - NF (dB)
     - high
     - 2.17
     - 3.01 (ss_hot)
     - 3.06 (ss_hot)
   * - Q1 emitter current (mA)
     - low
     - 1.95
     - 1.90 to 1.96
     - 1.78 to 2.22
   * - Q1 emitter current (mA)
     - high
     - 9.90
     - 9.38 to 9.90
     - 9.07 to 10.42
   * - supply current of lna_path (mA)
     - low
     - 3.45
     - 3.38 to 3.45
     - 3.28 to 3.71
   * - supply current of lna_path (mA)
     - high
     - 14.80
     - 14.10 to 14.88
     - 13.98 to 15.47

.. list-table:: Largest input tone with every npn13G2 at or under 1.25 V, extracted core (``stress``)
   :header-rows: 1

   * - Corner
     - Low bias (dBm)
     - High bias (dBm)
   * - tt
     - -8
     - -2
   * - ff, 1.98 V, 85 C
     - -18
     - -10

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
     - 1.11
     - not run
     - transistors, extracted core (``twotone``)
   * - IM3 slope, -35 to -30 dBm per tone
     - 3.18
     - not run
     - transistors, extracted core (``twotone``)
   * - model less transistors, high bias (dB)
     - 0.25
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
     - -30.12
     - -32.3 to -28.2 (every corner)
     - -30.7 to -29.3 (20 samples at tt)
     - ``loop_ramp``
   * - switch-down (dBm)
     - -36.01
     - -36.3 to -35.1 (every corner)
     - -37.6 to -35.4 (20 samples at tt)
     - ``loop_ramp``
   * - hysteresis (dB)
     - 5.90
     - 3.93 (ff_cold)
     - 5.3 to 6.8 (20 samples at tt)
     - ``loop_ramp``
   * - static switch-up (dBm)
     - -31.1 to -29.1 (samples)
     - -33.1 to -27.1 (every corner)
     - 120 samples
     - ``window``
   * - static hysteresis (dB)
     - 5.1 to 6.5 (samples)
     - 3.3 to 10.1 (every corner)
     - 120 samples
     - ``window``
   * - gain step, high less low bias (dB)
     - 3.11
     - 2.1 to 4.0 (every corner)
     - not run
     - ``sparam``
   * - gain error 300 ns after the step up (dB)
     - 0.054
     - 0.084 (ss_hot)
     - not run
     - ``loop_step``
   * - gain error 300 ns after the step down, against the gain 0.5 us after it (dB)
     - 0.169
     - not claimed, read before the gain settles
     - not run
     - ``loop_step``
   * - largest npn13G2 Vce under a -20 dBm tone (V)
     - 0.983
     - 1.106 (ff_cold)
     - not run
     - ``loop_step``
   * - least mu, 50 MHz to 20 GHz, both states
     - 1.0006
     - 1.0005 (ff_cold)
     - not run
     - ``sparam``
   * - supply power, low bias, no tone (mW)
     - 6.98
     - not judged
     - not run
     - ``startup``

.. list-table:: Overload state, transistors with the extracted core
   :header-rows: 1

   * - Figure
     - tt
     - Worst corner or range
     - Bench
   * - overload up-trip, 30 samples a corner (dBm)
     - -16.3 to -14.1
     - -18.8 to -12.2 (every corner)
     - ``overload``
   * - overload hysteresis, 30 samples a corner (dB)
     - 4.8 to 11.1
     - 3.1 to 11.6 (every corner)
     - ``overload``
   * - largest Vce, state 2 held at -11 dBm, supply through 1 ohm, grounds tied (V)
     - 1.142
     - 1.196 (ff_cold)
     - ``headroom``
   * - largest Vce, state 3 held at 0 dBm, supply through 1 ohm, grounds tied (V)
     - 0.930
     - 1.109 (ff_cold)
     - ``headroom``
   * - input where the clamp compresses state 2 by 1 dB (dBm)
     - -15.869
     - -15.980 (ss_hot)
     - ``headroom``
   * - largest Vce at any instant of a step from -50 to 0 dBm and back, supply through 1 ohm, grounds tied (V)
     - 1.464
     - 1.571 (ff_cold)
     - ``overload_step``
   * - gain error 300 ns after the step to 0 dBm (dB)
     - 0.010
     - 0.005 (ff_cold)
     - ``overload_step``
   * - gain error 300 ns after the step back to -50 dBm, against the gain 0.4 us after it (dB)
     - 0.136
     - 0.129 at ff_cold, not claimed as a worst
     - ``overload_step``
   * - S21, state 3 (dB)
     - -6.10
     - not run
     - ``sparam``
   * - S11, state 3 (dB)
     - -4.09
     - not run
     - ``sparam``
   * - decoded states over a ramp from -50 to 0 to -50 dBm
     - 12321
     - not run
     - ``overload_ramp``

The drawn lna_core covers 73,305 um2 (``signoff run signoff/lna_core.toml``). The leaves not drawn yet are estimated by the ``area`` bench at 98,111 um2 (lna_rf 53,294, lna_det 22,685, lna_cmp 4,759 for each of two, lna_ind 10,264, lna_ctl 2,351), from their devices' outlines times 2.5 for wiring. The IP holds 41,448 um2 of MIM.
