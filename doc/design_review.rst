Design review
=============

Cases DR1 to DR9 were found when the plan was reviewed before design
started, and the plan was corrected for each. Cases R1 to R3 were found
later by reading the plan and the specification, and no simulation was
made to find them. Cases F1 to F5 were found by reading the first
transistor-level cut, and each was reproduced with ``signoff sim`` on the
schematic before it was fixed. The last column names the row or run that
now holds each case. Rows are in ``signoff/lna.toml`` or, for the specification's
own limits, in ``signoff/lna.limits.toml``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR1
     - The match was centred on gm = Ic/V_T. With 28.5 ohm of emitter
       resistance and a 2.25 mA high-injection knee per unit, Q1's
       terminal gm is 59 mS at 2 mA and 159 mS at 10 mA, and S11 at low
       bias reached -6.9 dB at ss_hot.
     - high
     - Match centred on terminal gm, with Le of 0.8 to 1.0 nH, Cblk near
       10 pF and Lg near 16 nH, so Rin is near 34 and 74 ohm.
     - ``sparam`` prints Re Zin in both states; rows ``gm_unit_low`` and
       ``gm_unit_high`` hold the one-unit gm at 0.2 and 1 mA.
   * - DR2
     - The replica was coupled to VDD, so 30 to 40 mV of a bias step's
       collector shift reached DET against a 23 mV threshold, and the
       loop chattered with a period near 150 ns.
     - high
     - Replica coupled from the collector through a low-pass of 2 ns or
       less, detector coupling 3 ns or less, so the step is common to
       DET and REF.
     - Row ``kick`` (``kick`` bench, switch toggled with no tone); HI
       edge counts in ``loop_step`` and ``loop_ramp``; row
       ``startup_high`` (comparator preset high at power-up).
   * - DR3
     - The Volterra model used the exponential law without the emitter
       resistance or the base termination at 40 MHz, and read about
       10 dB below the transistors.
     - high
     - Power-series coefficients fitted at the bias point with the
       junction temperature held, emitter impedance re + Le, base source
       impedance at every mixing frequency.
     - Not built yet (``signoff/pending``). The own ``twotone`` row
       measures the transistors' IIP3 meanwhile.
   * - DR4
     - Under a -20 dBm tone at high bias Q2 reached 1.27 to 1.67 V and the
       detector followers up to 1.68 V; Q1 had 23 mV of margin at 1.98 V
       and 85 C.
     - high
     - An rppd across the collector caps the swing near 0.3 V, the
       cascode base sits about 70 mV below VDD, and the followers'
       collectors take a rail one Vbe below VDD.
     - Rows ``stress`` (largest npn13G2 Vce in ``loop_step`` at every
       corner) and ``stress_hot`` (the same at 1.98 V and 85 C).
   * - DR5
     - The hysteretic stage's decision nodes sit near 0.6 V, below the
       inverter's switching point, so HI never reached full swing.
     - medium
     - A differential-to-single-ended stage with a PMOS mirror load
       drives the inverters.
     - ``cmp`` bench with the switch gate as load: rows ``cmp_low_level``,
       ``cmp_high_level``, ``cmp_hysteresis``, ``cmp_delay_up`` and
       ``cmp_delay_down``. Mismatch rows are not built yet.
   * - DR6
     - A bleed-ratio threshold is proportional to absolute temperature,
       and with the gain's drift switch-up reached -38.2 dBm at ff_cold
       with mismatch.
     - medium
     - A threshold set by an rppd drop whose current falls with
       temperature.
     - Locked rows ``switch_up`` and ``switch_up_mismatch``; the ``det``
       bench runs at every corner. The detector runs at -40, 27 and 85 C
       outside CI are not made yet.
   * - DR7
     - After the step back to -50 dBm, DET had to fall 0.4 V at
       3.3 mV/ns, and settle_down reached 345 ns.
     - medium
     - Bleed about 15 uA on 1 pF, with the lower peak from the swing cap.
     - Locked row ``settle_down``; ``loop_step`` prints DET's peak and
       HI's fall time.
   * - DR8
     - With Cblk near 100 pF the base took about 700 ns to follow a bias
       change.
     - high
     - Cblk near 10 pF, bias settling budgeted as 3.1 time constants.
     - Locked rows ``settle_up`` and ``settle_down``; ``loop_step`` and
       ``mirror`` print the core current's settling.
   * - DR9
     - The whole-loop ramp had no measured CPU time, and the estimate
       per time point gave 100 to 200 s per ramp.
     - medium
     - Measure the CPU time per RF period of ``lna_top`` first, ramp only
       across the window, and state maxstep and reltol in every deck.
     - CPU time of each bench at tt in the README.
   * - R1
     - A tone held near switch-up: the bias step's kick opposes the
       decision and can exceed the hysteresis, so the loop chatters at a
       steady input, while the step rows count edges only for 30 dB
       steps.
     - high
     - The comparator's hysteresis is held above the largest kick, and
       the ramp counts HI's edges.
     - Rows ``kick`` and ``cmp_hysteresis`` at every corner;
       row ``ramp_edges`` (exactly one rise up and one fall down).
       In ``signoff run signoff/lna.toml`` (schematic, four corners), the
       largest kick was 1.41 mV and the least hysteresis 4.48 mV, both
       at ff_cold.
   * - R2
     - Rows that the specification takes from the extracted core would be
       judged on the schematic core.
     - high
     - lna_core is drawn, and every bench that holds it simulates its
       extracted netlist (capacitance only, gate fingers merged).
     - ``signoff/lna_core.toml`` (DRC, LVS, extraction); rows
       ``s21_low``, ``nf_low``, ``s11_low`` and ``s11_high`` in
       ``signoff run signoff/lna.toml`` on the extracted core.
   * - R3
     - The 1.25 V stress row ran at 1.98 V only at -40 C, where Q1 sees
       about 0.2 V less than at 85 C.
     - medium
     - An own stress run at 1.98 V and 85 C with fast devices.
     - Row ``stress_hot`` (``loop_step`` at ff_cold, 85 C). In
       ``signoff run signoff/lna.toml`` (schematic), Q1 reached 1.228 V
       there, against 1.109 V at ff_cold's own -40 C.
   * - F1
     - At ss_hot the resting DET - REF sat 3.2 mV below the comparator's
       down-trip point, against a combined offset sigma near 2.1 mV, and
       one of 30 ``startup_high`` samples stayed high.
     - high
     - Comparator offset halved (hysteretic stage at four times the
       current, preamp pair doubled), threshold drop raised from 960 ohm
       to 1.58 kohm.
     - Rows ``no_tone_margin`` (every sample), ``no_tone_margin_3sigma``
       and ``no_tone_margin_crossing`` (``window`` bench), ``det_offset``,
       ``cmp_trip_down``, ``startup_mismatch`` and
       ``startup_high_mismatch``, 30 samples at every corner. In the
       clean-clone ``.ci/run`` of this cut the least margin was 2.85 mV
       and the margin less three sigma 0.81 mV, both at ss_hot, and every
       start-up sample settled low.
   * - F2
     - The hysteresis fell to 3.10 mV at ff, 1.62 V and 85 C, and to
       2.0 mV in a 30-sample run at ff_cold.
     - medium
     - Latch loads at four times the current, input pair lengthened to
       0.7 um so the window tracks temperature.
     - Rows ``cmp_hysteresis_mismatch`` and ``kick_mismatch`` (30 samples
       at every corner) and ``cmp_hysteresis_crossing`` and
       ``kick_crossing`` at the crossing. In the same run the least
       hysteresis was 4.68 mV (ff_cold) and the largest kick 0.84 mV.
   * - F3
     - Qref was one npn13G2, so the core current had a 7 % sigma, and S21
       at ss_hot ran down to 9.64 dB over 30 samples.
     - high
     - Qref as four units with the reference scaled, the step copy on its
       own gate line, a 250 ohm collector shunt with a second shunt
       switched in at high bias, drawn and extracted core.
     - Rows ``s21_low_mismatch`` (30 samples at ss_hot, extracted core)
       and ``mirror_ratio_mismatch`` (30 samples at ss_cold and ff_cold).
       In the same run S21 was at least 11.24 dB and the ratio 4.71 to
       5.18.
   * - F4
     - Three sigma of combined offset moved switch-up by about 3 dB, and
       the extreme corners with mismatch were unjudged.
     - medium
     - The offset reductions of F1 and F2, and a short ``window`` bench
       that finds switch-up from the detector's rise in the path against
       the comparator's up-trip.
     - Row ``switch_up_window`` (30 samples at every corner), with
       ``det_slope`` and ``cmp_trip_up``. In the same run the static
       switch-up ran from -34.44 to -28.41 dBm.
   * - F5
     - ``settle_down`` passed in the sample where the loop never switched
       down.
     - medium
     - The settling figures are given only when HI made the edge they
       time, so a stuck loop leaves the row without a value, and it fails.
     - ``tests/test_measure.py`` (a step that never switches down and one
       that never switches up).
