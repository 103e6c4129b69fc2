Design review
=============

Cases DR1 to DR9 were found when the plan was reviewed before design
started, and the plan was corrected for each. Cases R1 to R3 were found
later by reading the plan and the specification, and no simulation was
made to find them. Cases F1 to F5 were found by reading the first
transistor-level cut, and each was reproduced with ``signoff sim`` on the
schematic before it was fixed. Cases M1 to M7 were met while the model
was built, each in a ``signoff sim`` run or a unit test. Cases F6 to F10
were found by a review of the drawn core, and each was reproduced on the
extracted lna_core with ``signoff sim``. Cases N1 to N6 were found by a
review, by hand calculation, of the plan for strong signals; no
simulation was made to find them. N1, N2, N4, N5 and F10 are held by
the overload state, which is built in schematic (lna_ind, lna_ctl and
the overload parts of lna_rf) around the extracted core. Cases G1 to G5 were found by a
review of the repaired core and the shortened benches, each reproduced
with ``signoff sim`` on the extracted core. Cases P1 to P4 were found by a
review of the plan for the package network and the overload state, by
hand calculation with a few short runs on scratch copies. The last column names the row or run that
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
     - ``tests/test_volterra.py`` (sqrt(8) V_T with the exponential law,
       the closed form of resistive degeneration, r_bb' and r_e with a
       finite beta, a harmonic-balance check); locked rows ``iip3_high``
       (``model`` bench, every corner) and ``iip3_agreement``
       (``agreement`` bench, tt) with the own row
       ``agreement_im3_slope``. In ``signoff sim`` at tt the model read
       1.14 dBm against 0.71 dBm from the transistors (extracted core),
       with an IM3 slope of 2.90.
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
       ``cmp_delay_down``, and the mismatch rows of F2.
   * - DR6
     - A bleed-ratio threshold is proportional to absolute temperature,
       and with the gain's drift switch-up reached -38.2 dBm at ff_cold
       with mismatch.
     - medium
     - A threshold set by an rppd drop whose current falls with
       temperature.
     - Locked rows ``switch_up`` and ``switch_up_mismatch``; the ``det``
       bench runs at every corner, and ``doc/crossings.rst`` records it at
       the specification's crossings.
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
   * - M1
     - The power series was fitted over plus and minus two thermal
       voltages, which reach deep into high injection, and g3 of the high
       state at ss_cold moved by 98.6 % with the window.
     - high
     - A window of one thermal voltage with degree 7, compared in every
       run with four other windows and degrees, and the bench stops when
       g1 to g3 move by more than 5 %.
     - ``model`` bench at every corner (locked row ``iip3_high``);
       ``tests/test_extract.py`` (an exponential and a polynomial with
       known coefficients).
   * - M2
     - At ff_cold the unit held at the junction's rise (``selft=0``,
       ``dtemp``) carried 1.09 % less current than the self-heated unit
       at the same Vbe.
     - medium
     - The fit is centred where the held sweep carries the self-heated
       current, and the bench stops when the two differ by more than 3 %.
     - ``model`` bench at every corner.
   * - M3
     - At ss_hot the device sweep started too close to the bias point to
       cover the widest check window.
     - medium
     - The sweep starts 150 mV below the bias, and a sweep that does not
       cover a window stops the bench.
     - ``model`` bench at ss_hot; ``tests/test_extract.py``.
   * - M4
     - The behavioural model's bias state, written as tau(z) ddt(s) + s =
       target, stalled ngspice once the loop had switched high.
     - medium
     - ddt on the state node alone, ddt(s) = (target - s) / tau(z).
     - ``tests/test_va.py`` (slow ramp through both trips) and the
       ``make records`` ramp and step.
   * - M5
     - The charge nodes of the model's series capacitors had no DC path,
       and the operating point fell back to a transient one.
     - low
     - A 1 nS leak on each charge node, far below its 5 mS at 860 MHz.
     - ``tests/test_va.py`` (S21 and Zin of each held state against the
       parameters).
   * - M6
     - At -35 dBm per tone the two-tone products lie near -90 dBm, and
       the model's IIP3 scattered by about 0.2 dB from step to step of
       the tone power, the numerical floor of the 5 ps transient.
     - low
     - None. The scatter stays well inside the 2 dB agreement limit, and
       the IM3 slope is checked on the transistors.
     - ``agreement`` bench at tt (locked row ``iip3_agreement``, own row
       ``agreement_im3_slope``).
   * - M7
     - The model's IIP3 against Q1's current, in 1 mA steps, rose by
       5.2 dB from 2 to 3 mA and by 0.1 dB from 3 to 4 mA, which could
       have been a fit failing at one current.
     - low
     - None in the circuit. The record now steps by 0.5 mA and gives each
       third-order term alone: the g3 and g2 terms cancel near 3 mA. The
       transistors' two-tone transient with IBIAS stepped shows the same
       peak (-0.69 dBm at 3.17 mA) and dip.
     - ``make record-iip3-current`` (model and ``twotone_current`` bench
       at tt, outside CI), recorded in ``doc/records/iip3_current.rst``.
   * - F6
     - Extraction keeps capacitance only, so no run saw the resistance of
       Q1's emitter bus (Metal4 fed from one end, about 5.3 ohm end to
       end) or of Qref's return through Metal1 tie strips. Added by hand,
       it cut Q1's high-bias current by up to 10 % and S21 at ss_hot by
       0.8 dB.
     - high
     - Q1's emitters on a Metal4 and Metal5 bus fed at the row's centre,
       Qref's on a bus of its own scaled to 10/4 of Q1's resistance,
       meeting VSS beside E. The layout script writes both resistances
       from the drawn geometry and the kit's sheet resistances.
     - Rows ``emitter_bus_ratio`` and ``emitter_bus_change``
       (``emitter`` bench, every corner), which add the resistances to
       the extracted core and run the mirror. ``sparam`` and ``noise``
       at ss_hot with the resistances added are recorded in
       ``doc/design_notes.rst``.
   * - F7
     - The load coil, the collector shunt and the decoupling returned
       through 24 pF on chip. With VDD fed through 1 nH and 0.1 ohm, S22
       at low bias went from -13.70 to -9.05 dB at tt.
     - medium
     - First twelve more 8 pF units from VDD to VSS, each behind its
       own 30 ohm. Since the repair of G1 the load coil returns to the
       board's supply through pin C, so its current no longer crosses
       the VDD bond, and the decoupling was removed (G3). The datasheet
       states the package network that the rows assume.
     - ``sparam_bonded`` bench (VDD through 1 nH and 0.1 ohm) at every
       corner: rows ``s11_low_bonded``, ``s11_high_bonded``,
       ``s21_low_bonded``, ``s21_high_bonded``, ``s22_low_bonded``,
       ``s22_high_bonded``, the least mu in both states over the whole
       sweep, in band and out of band, and ``s21_low_bonded_mismatch``
       (30 samples at ss_hot). Since G1 the bench bonds VSS too.
   * - F8
     - The output L-match was centred low: S22's minimum lay at 730 MHz
       at tt, and S21 peaked at 745 MHz.
     - low
     - Lload 16 nH and Cout 2.8 pF. The high-bias shunt is 250 ohm with
       0.7 pF across it, which loads the collector in the high state
       only and keeps that state's S22 minimum within 20 MHz of the low
       state's.
     - ``sparam`` prints the frequencies of S22's minimum and S21's peak
       in both states. Rows ``s22_centre_low`` and ``s22_centre_high``
       hold S22's minimum within 820 to 900 MHz at tt.
   * - F9
     - The least mu always fell at the 50 MHz edge of the sweep, where
       mu is about 1/abs(S22), so the figure said nothing about the
       margin in band.
     - low
     - None in the circuit. ``sparam`` and ``sparam_bonded`` print the
       least mu from 0.5 to 2 GHz and outside that band apart, in both
       states.
     - Rows ``stability_low_in_band``, ``stability_high_in_band``,
       ``stability_low_out_of_band``, ``stability_high_out_of_band`` and
       their ``_bonded`` twins, each at least 1 at every corner.
   * - F10
     - The state-2 gain is 3.85 dB above state 1, and Q2 passes 1.25 V
       above -18 dBm in state 2 (1.305 V at -16 dBm and 1.669 V at
       -10 dBm at tt) and reaches 1.75 V at 0 dBm in state 1. State 2
       covers only the 13 dB above switch-up before Q2 is stressed, and
       no input rating is given.
     - high
     - The overload state of the plan for strong signals (N1 to N6): a
       DC drop in the load feed, an input detector and comparator, load
       and drive switches with a fast protection.
     - Rows ``state2_headroom`` (``headroom``, state 2 held, -11 dBm,
       every corner), ``overload_stress`` and ``overload_stress_hot``
       (``headroom``, state 3 held, 0 dBm, every corner and ff_cold at
       85 C). ``make rating`` (outside CI) gives the input rating.
   * - N1
     - A step from -50 to 0 dBm reaches full collector swing in a few RF
       periods, while the input detector, comparator, decoder and switch
       take about 60 ns, so Q2 sits near 1.75 V for about 55 ns, above
       the kit model's vce_max of 1.6 V. EN rising with a strong input
       present is the same case.
     - high
     - A protection that needs no filtered detector (a clamp on the
       collector, or a fast path from RFIN to the load switch), and the
       overload switches closed at EN's rise until the input comparator
       has settled.
     - Collector clamp (Schottky, C to LF) and, because the step drove
       Q1's emitter to -1.1 V, an emitter clamp (Schottky, VSS to E).
       Row ``overload_step_stress`` (``overload_step``, whole loop, tt
       and ff_cold, at most 1.6 V). EN does not exist yet, so its case
       is not built.
   * - N2
     - At ff, 1.98 V and 85 C Q1's DC Vce is about 1.17 V, and it already
       reached 1.228 V under -20 dBm (R3). Its excursion comes from the
       drive and Le, so a load switch does not help it at 0 dBm, and a
       lower state-3 bias would raise its DC Vce further.
     - high
     - Q1's drive attenuated in state 3 by a shunt at B or across its
       input, and the state-3 bias kept at state 2's.
     - A 10 pF, 12 ohm shunt from B to E in state 3, the state-3 bias
       equal to state 2's. Row ``overload_stress_hot`` (``headroom``,
       ff_cold at 85 C and 1.98 V) and ``overload_stress`` at every
       corner.
   * - N3
     - With state 2's gain held within 1 dB of state 1, the loop's
       hysteresis would have to come from the comparator window alone,
       which gives about 2.3 dB at ss_cold against the specification's
       3 dB once the three-sigma no-tone margin is kept.
     - high
     - The gain step of 2 to 4 dB between states 1 and 2 stays as the
       source of the loop's hysteresis.
     - Locked rows ``switch_hysteresis`` and
       ``switch_hysteresis_mismatch``, and the ``no_tone_margin`` rows,
       unchanged, and the own row ``gain_step`` (``sparam``, 2 to 4 dB
       at every corner).
   * - N4
     - A state-3 up-trip window of -24 to -17 dBm holds the locked
       -20 dBm step, which would end in state 3. Above it state 2 leaves
       a 3 dB slot before Q2 passes 1.25 V, and a tap at RFIN with a
       state-3 bias below state 2's lowers the sensed level by more than
       the comparator's hysteresis, so the IP would cycle between states
       2 and 3.
     - high
     - An RF-bypassed DC drop in the load feed for state-2 headroom to
       -11 dBm, the state-3 up-trip inside -19 to -12 dBm, the tap at
       RFIN, and the state-3 bias equal to state 2's.
     - Rows ``overload_up``, ``overload_hysteresis`` and
       ``overload_margin`` (``overload``, 30 samples at every corner),
       ``step_stays_out_of_overload`` (``loop_step``, no OVL edge at
       every corner) and ``state2_headroom``.
   * - N5
     - On leaving state 3 the collector comparator is low, so the IP
       would fall to state 1 for about 115 ns with the blocker present,
       and on a ramp from -50 to 0 to -50 dBm the collector comparator
       would switch three times each way.
     - medium
     - The decoder holds the state-2 request while OVL is high and for
       about 50 ns after it falls.
     - Row ``overload_ramp_states`` (``overload_ramp``, tt) and the
       decoder's rows ``ctl_hold`` (30 to 100 ns) and ``ctl_edges``
       (``ctl``, every corner).
   * - N6
     - The locked ``loop_ramp`` and the own ``window`` rows alone took
       about 217 of the 304 CPU-minutes of the clean-clone CI run, so
       the whole CI did not fit a 2-core machine's 120 minutes.
     - medium
     - The benches were shortened, with rows, samples and corners
       unchanged, and every new row with samples uses a short block
       bench.
     - CPU time of each bench in the clean-clone run, in the README,
       with the overload state's benches.
   * - G1
     - ``sparam_bonded`` bonded VDD but tied VSS to ideal ground, and Le
       returned to that VSS. With VSS bonded too (1 nH and 0.1 ohm), the
       least mu fell to 0.994 at tt and 0.927 at ff_cold near 420 MHz
       (high bias).
     - high
     - Q1's emitter has a pin of its own, E, and Le returns from it to
       the board's ground. Lload returns to the board's supply through
       C (since the overload state, to the board's bypass of the feed pin LF). The on-chip parts around the core moved into the leaf
       ``lna_rf``, and ``lna_path`` holds only the board coils and the
       wiring. The datasheet's pin table and application circuit give
       the package network.
     - ``sparam_bonded``, with VDD and VSS each through 1 nH and
       0.1 ohm and the coils returned on the board, at every corner:
       the least mu in both states over the whole sweep, in band and
       out of band, and the S11, S21 and S22 rows of F7.
   * - G2
     - ``measure/loop.py`` read the switch points at HI's edge with no
       correction for the loop's lag, so the 6 dB/us ramp widened the
       hysteresis by about 0.4 dB at ff_cold. The locked mismatch rows
       run at tt only and ``window`` judged switch-up only, so the corner
       with the least hysteresis was never judged with mismatch.
     - medium
     - ``loop_ramp`` sweeps the comparator's trips first and reads each
       switch point where DET - REF passed its trip. At tt and ff_cold
       it agrees with a ramp at a quarter of the rate within 0.05 dB at
       each switch point. ``window`` adds a high-bias tone-step part
       that gives switch-down. Every sample held 3 dB, so the gain step
       and the comparator are unchanged.
     - Locked ``loop_ramp`` rows; own rows ``switch_hysteresis_window``
       (30 samples at every corner) and ``gain_step`` (2 to 4 dB at
       every corner); ``make ramp-reference`` and the pairs in
       ``doc/design_notes.rst``, "Switch points of the ramp and
       hysteresis with mismatch".
   * - G3
     - The IP held 111,846 um2 of MIM, 79,935 um2 of it supply
       decoupling, 64 % of the kit's recommended MIM area for a whole
       chip (rule MIM.gR). Only lna_core's area was reported.
     - medium
     - With the coils returned on the board the bonded rows, the kick
       and a bonded loop step read the same with 24 pF of MIM, 96 pF of
       MOS capacitance or no decoupling, so the decoupling was removed.
       The IP holds 31,911 um2 of MIM.
     - Row ``mim_area`` (``area`` bench, at most 60,000 um2), which also
       prints the area estimate of every leaf not drawn yet. The
       datasheet and the README give lna_core's drawn area beside that
       estimate. Runs in ``doc/design_notes.rst``, "Supply decoupling
       after the ground split".
   * - G4
     - The emitter resistance started its via stack at Metal2, but the
       kit's npn13G2 cell brings the emitter up through eight Via1 cuts.
       Counted, ``emitter_bus_change`` at ff_cold read 1.004 % against
       its 1 % row.
     - low
     - Every cut is counted from the kit cell's Metal1 up, at every unit
       of both groups, and a level with no cut fails the layout script.
       Qref's bus was widened from 1.0 to 1.5 um, which brings the
       change to between -0.16 and +0.17 % over the corners.
     - Rows ``emitter_bus_ratio`` and ``emitter_bus_change``
       (``emitter`` bench, every corner); ``tests/test_emitter_stack.py``.
   * - G5
     - ``startup_high`` printed ``preset_high``, but no row read it.
       With the deck's ``.ic`` lines removed the core started at 1.95 mA
       and the ``startup_high`` row was still met.
     - low
     - Rows on the preset beside ``startup_high`` and its mismatch row.
     - Rows ``startup_high_preset`` (every corner) and
       ``startup_high_preset_mismatch`` (30 samples at every corner). A
       run with the ``.ic`` lines removed, in which both were missed, is
       recorded in ``doc/design_notes.rst``.
   * - P1
     - The landed MIM was 111,846 um2, 31,911 um2 of it signal
       capacitors. The overload state's load-feed bypass needs about
       40 pF and its input detector about 3,500 um2 of MIM, so the MIM
       would pass 60,000 um2 even with no supply decoupling.
     - high
     - The supply decoupling was removed once the coils returned on the
       board (G3). Bypasses of the overload state go in sg13_hv NMOS
       capacitance, MIM stays in the signal path. In the kit's model an
       sg13_hv NMOS capacitor carries a fixed 35 ohm gate resistance per
       instance, so its Q at 860 MHz is far below the plan's estimate
       and a bypass needs several instances in parallel (design notes,
       "Gate resistance of the sg13_hv MOS capacitor").
     - Row ``mim_area`` (``area`` bench); the bonded rows of
       ``sparam_bonded``. The load feed's bypass was first built on chip
       in NMOS capacitance and then moved to the board (design notes,
       "Load feed bypass on the board"), so it takes neither MIM nor
       MOS area.
   * - P2
     - At -11 dBm in state 2, Q2's collector swings 0.67 V each way at
       tt, so no DC drop alone holds 1.25 V there.
     - high
     - A collector clamp that conducts only above the swing of the
       locked -20 dBm step, with the DC drop placing the level.
     - Row ``state2_headroom`` (``headroom``, every corner); the
       locked rows of ``loop_step``; ``overload_step_stress``. The
       headroom bench prints where the clamp compresses state 2
       (``compression_dbm``).
   * - P3
     - With VDD and VSS bonded and Le on the board's ground, on-chip
       VSS carries 0.14 to 0.30 of RFIN's amplitude, so an input
       detector held on VSS reads high and shifts between states 2
       and 3.
     - medium
     - The input detector and its replica on a ground pin of their own.
     - ``lna_ind`` holds to its own pin GIN. Rows ``overload_up`` and
       ``overload_hysteresis`` (``overload``, 30 samples at every
       corner, the package network of ``sparam_bonded`` on both copies
       of the path).
   * - P4
     - Separate whole-loop runs for every overload figure, with sampled
       input-trip rows on a window-class bench, would take the CI past
       180 CPU-minutes.
     - medium
     - One whole-loop staircase run a corner for the overload figures,
       sampled rows on block benches.
     - The CI's CPU-minutes in the README. The whole-loop figures come
       from ``overload_step`` at tt and ff_cold and ``overload_ramp`` at
       tt; the held-state stresses from the short ``headroom`` path
       bench at every corner.
   * - D1
     - Bonded, the 0 dBm step and +6 dBm held ratings fail at ff_cold;
       step-down gain errors are read before Q1 settles.
     - medium
     - Documents narrowed; circuits unchanged.
     - None in CI; found in runs outside the project.

The review of the plan for strong signals found the overload switches'
off capacitance sound at about 0.2 dB of state 1's gain. As built, with
the attenuator enlarged for the overload hysteresis, the switches cost
0.54 dB at tt and 0.62 dB at ss_hot, against the plan's 0.3 dB (design
notes, "Off capacitance of the overload switches"). No row judges it.

The review of the repaired core also found that 23 of 927 runs of a CI run warned of a
singular matrix at lna_det's threshold and lowpass nodes and at PB. The
warning marks a failed first Newton solve of the operating point at
nodes that rppd devices alone hold, after which gmin stepping converges
as in every other run, and the figures of each such run agree with a
rerun without the warning. The cells are unchanged, and the runs are
recorded in ``doc/design_notes.rst``, "Singular-matrix warnings at the
detector's nodes".
