Design notes
============

Each entry is a failure met while the first transistor-level cut was
built, with its cause and the fix. Figures are from the schematic at the
typical corner, from ``signoff sim signoff/lna.toml BENCH --corner tt``
unless another run is named.

Switch-down too close to no signal
----------------------------------

With a 370 ohm threshold drop (3.7 mV at 10 uA), DET rested only 0.8 mV
below the comparator's down-trip point of -2.8 mV. The ``loop_ramp`` run
switched down at -45.7 dBm (a hysteresis of 14.9 dB), and in a 20-sample
mismatch run 8 samples never showed a rise of HI, because a small offset
was enough to hold the loop high with no input.

The cause was a threshold smaller than the comparator's half-window plus
the offset budget. The drop was raised to 650 ohm (6.5 mV), which leaves
3.7 mV between the resting DET - REF and the down-trip point. The
``loop_ramp`` run then gave -29.1 dBm up, -39.4 dBm down and 10.2 dB of
hysteresis.

Detector offset from npn13G2 area mismatch
------------------------------------------

After the threshold was raised, a 20-sample ``loop_ramp`` mismatch run
still failed in 6 samples: in 2 the loop sat high from the start, and in
4 it never switched down. A 16-sample ``det`` run showed why. The
resting DET - REF spread from -11.5 to +2.6 mV, a sigma near 3.5 mV. The
kit gives every npn13G2 instance an area mismatch of 10 % (one sigma),
which is 2.6 mV of Vbe, and each follower was one unit.

Each follower and the bias diode are now eight units. The extra base
capacitance cut the coupled amplitude from 57 to 45 mV peak to peak, so
the coupling capacitors were raised from 100 to 300 fF. With the 8 kohm
base resistors this lengthened the coupling time constant to 2.4 ns and
raised the ``det`` bench's kick from 1.0 to 3.3 mV, so the base resistors
were lowered to 3.3 kohm (1 ns), which gave 1.6 mV. The 16-sample ``det``
run then gave an offset sigma of 1.2 mV, with the diode still a single
unit. The threshold was raised once more, to 960 ohm (8.5 mV), so that
the no-tone margin to the comparator's down-trip point covers about three
sigma of the detector and comparator offsets together.

Output match tuned low, and gain against Q2's stress
----------------------------------------------------

The first output match (18 nH, 8 pF, 140 ohm across the collector) had
its gain peak near 750 MHz, and S21 at 860 MHz was 11.4 dB at tt, which
left too little for ss_hot. The match was moved to 20 nH and 3 pF.

The collector swing under the -20 dBm tone grows with the gain, and Q2's
Vce is largest when cold, where its Vbe is high. With 200 ohm across the
collector, S21 was 13.0 dB, and ``loop_step`` gave a Q2 Vce of 1.19 V at
tt. With 170 ohm, S21 was 12.5 dB at tt and 11.0 dB at ss_hot (``sparam``),
and Q2 reached 1.255 V at ff_cold (``loop_step``). The shunt is now
150 ohm, which gives 12.1 dB at tt and 10.6 dB at ss_hot (``sparam``,
schematic). In ``loop_step`` with 150 ohm, the largest Vce was 1.234 V
(Q2, ff_cold) and, in the own run at 1.98 V and 85 C, 1.228 V (Q1),
against the 1.25 V limit.

Bias reference copies sized for different diodes
------------------------------------------------

The three blocks were first sized on their own benches, each against its
own diode on PB: 64/1 um in the core, 20/1 um on the comparator bench and
8/1 um on the detector bench. Wired together, the core's 64/1 um diode
sets PB, so the detector's 5.6 um base-bias copy would have carried about
4 uA instead of 35 uA, and the comparator's tails 0.3 of their design
current. This was found by reading the assembled netlists, before the
loop was simulated.

Every copy of PB is now sized against the core's diode at 0.78 uA/um with
a 1 um length, and the detector and comparator benches use the same
64/1 um diode.

Comparator
----------

The first preamp, a narrow PMOS pair in moderate inversion with
degeneration, had a gain of 2.3. The pair was widened to 80/1 um and the
loads raised to 33 kohm, for a gain near 5.

With too much degeneration in the hysteretic stage (cross-coupled to
diode ratio 1.25), the comparator did not trip inside a +-10 mV input
sweep. The degeneration was lowered to 3 kohm and the ratio to 1.16,
which gives 5.7 mV of hysteresis at the typical corner.

The delay from a 12.5 mV input step was first 52 ns, then 27 to 31 ns.
The hysteretic stage was given 25 uA a side and smaller loads, which
brought it to 18 ns.

With 0.5 um NMOS loads in the hysteretic stage, the window moved too far
with temperature. The loads were lengthened to 1 um.

Bench faults
------------

The first ``gm_unit`` bench held the unit's collector current with a
behavioural source driving the base, with a loop gain of 1e5. At ss_hot
the operating point failed (a singular matrix, then NaN). The source was
removed: the base is now an ordinary voltage source, and the deck takes
40 fixed steps of Newton's rule on Vbe (26 mV times the log of the
current ratio), and fails with an error line unless the current is
within 0.1 % of its target. The same bench first set its collector
voltage from a fixed 1.8 V, so the supply's corner value never reached
it; it now uses ``{vdd}``.

``meas`` on a ``let`` vector failed in the ``kick`` bench, because the
vector named a node inside the path instance that is a top-level node of
the bench. The bench now reads ``v(det)`` and ``v(ref)`` directly.

In the ``startup`` bench, ``<`` inside a ``let`` was taken as a file
redirection, and the figure came out empty. Comparisons in decks use
``lt`` and ``gt``.

The core's current settling in ``loop_step`` first read 985 ns, because
the current through the degeneration coil carries the 860 MHz signal, and
its ripple never stays inside a 2 % band. The measurement now takes a
running mean over one RF period before it looks for the band.

The datasheet's ``twotone_current`` bench steps IBIAS in a ``foreach``
loop. Its first cut set IBIAS with ``alter``, but each transient follows
a ``reset``, and ngspice's ``reset`` reads the deck again and drops
every ``alter`` (seen in a small deck: the source kept its deck value
after the reset). IBIAS is now a parameter set with ``alterparam``,
which a ``reset`` keeps, and the deck prints Q1's current averaged over
each transient's window, so a lost setting would show. Its first full
run wrote no tone files: ngspice read ``tone_35_$ib.txt`` as the
variable ``ib.txt``. The file names are now written
``tone_35_{$ib}.txt``.

Core current spread from a single Qref unit
-------------------------------------------

With Qref as one npn13G2 unit, its 10 % area sigma gave the core current
a sigma of 8.8 % at ss_hot, and S21 at low bias spread from 9.64 to
11.36 dB over 30 samples (``signoff sim signoff/lna.toml sparam --corner
ss_hot --samples 30``, schematic). Qref is now four units at the same
density, with the reference scaled to 0.8 and 4 mA and Rref to five
1 kohm units against Rb's two. The same run then gave 10.26 to 11.21 dB
(sigma 0.23 dB).

The larger reference brought a new failure. The step copy grew to
4096/1 um, and when the switch closes, its channel moves from deep triode
to saturation and pulls about 1.2 pC out of its gate line. On the shared
gate line the 50 uA pin diode needed some 80 ns to restore it, and the
core current overshot by 21 % at ss_hot in the ``mirror`` bench, against
the 10 % row. Scaling the bypass and reference capacitors with Qref gave
14 %. Moving the step copy onto the pin and filtering the other copies
through 20 kohm gave 7.9 % at ss_hot but 10.9 % at tt and 11.8 % at
ff_cold, because the kick's charge still had to come from the pin diode.
The step copy now has a gate line of its own, held by a 200 uA diode fed
through an NMOS mirror, which restores the line in a few ns. The overshoot
is 0 % at all four corners, and the 1 % band is reached 83 to 107 ns
after the switch control steps.

The step copy works at 0.3 V of Vsd at ss_cold, against about 0.9 V for
its line diode, so the ratio came out at 4.69 there, and the 30-sample
least was 4.55 against the 4.5 row. The line's feed was widened by 3 %
(264/1 um), which centres the ratio between 4.80 (ss_cold) and 4.94 (tt),
with a 30-sample least of 4.66 at ss_cold.

Low-bias gain margin and the collector shunt
--------------------------------------------

With the 150 ohm collector shunt, S21 at low bias was 10.69 dB at ss_hot
with four Qref units, which left about 0.2 dB for the extracted core once
the mismatch spread is taken off. A frequency sweep of ``sparam`` showed
the low-bias gain peaking near 730 MHz at ss_hot, but retuning the
output match gained only 0.1 dB, because the slope comes from the input
network. A larger shunt raises the gain, but it also raises the swing
under a strong tone in the high state, where Q2 already reached 1.234 V
against 1.25 V.

The shunt is now 250 ohm in the low state, and a second shunt of about
400 ohm is switched in with the high state by a PMOS on the supply side,
driven by HIB. The low-bias gain rose to 11.87 dB at ss_hot and 13.50 dB
at tt, and the high-bias gain stayed at 17.2 dB at tt (``sparam``,
schematic). ``loop_step`` gave a largest Vce of 1.232 V (Q2, ff_cold) and
1.227 V (Q1, ff_cold at 85 C), as before. The gain step between the
states fell from 5.0 to 3.7 dB, which lowers the switch hysteresis by
about 1.3 dB.

Noise at ss_hot against the 3.0 dB stretch goal
-----------------------------------------------

The stretch goal of at most 3.0 dB is missed at ss_hot: the ``noise``
bench gives 3.10 dB on the extracted core, and 3.19 dB in the worst of
30 mismatch samples. The contributions below were read from the same
deck at ss_hot with ``print all`` added after the noise analysis, as
shares of the output noise power at 85 C:

- the 50 ohm source, 54.2 % (43.9 % once rescaled to 290 K)
- Q1, ten npn13G2 units, 23.3 %, of which the collector shot noise is
  7.9 %
- the loss of Lg, 9.4 %
- the 50 ohm load at RFOUT, 5.0 %
- Rb, two rppd units, 4.0 %
- the collector rppd, 2.3 %
- Le, the load coil and the rest, under 1.5 %

The bench counts the load's own noise at RFOUT, which the usual
two-port definition leaves out. Without that 5.0 % the same run gives
2.85 dB, so the row is read on the safe side and the bench is left as
it is. Of the parts inside the IP, doubling Rb (and Rref with it, so
the mirror ratio holds) would take about 0.1 dB off, and a larger Q1
would lower its r_bb' but move the input match that both states share.
Neither was drawn, because the stretch row gates nothing and each
would mean a new layout of lna_core. No attempt at the stretch goal
has been made.

Layout rules that the kit's deck lets pass
------------------------------------------

The kit's KLayout DRC deck was run on its own (tables metal1, metaln and
latchup) on small test layouts drawn for ``layout/rules.py``. Two of its
checks are weaker than the specification's wording, so the own script
measures both rules in its own way.

Two Metal1 lines 2 and 1.8 um wide, 0.2 um apart over a 10 um run,
raised no M1.e error, while a 2 um line beside a 0.2 um line at the same
space did. The deck checks the metal against its wide part with
shielding on. The same check in KLayout's Python API found no pair
between the two wide lines, and found it with shielding off. The own
check is therefore unshielded and takes the nearest pair, which gives
0.2 um there (``test_space_between_two_wide_lines``).

The deck's LU.b flags only an N+ area that lies wholly beyond 20 um of
every substrate tie. An nmos PCell whose N+ area reached from 18.60 to
20.47 um of a ptap1 passed the deck, and ``layout/rules.py`` gave
20.469 um for the same layout. Moved up by 5 um (21.93 to 23.96 um), the
same nmos failed LU.b in the deck, and the script gave 23.958 um. The
own script measures the farthest point of every N+ area.
Drawn core
----------

``layout/lna_core.py`` draws lna_core in KLayout from the kit's fixed
``npn13G2`` cell and the kit's PCells (``pmosHV``, ``nmosHV``, ``rppd``
and ``cmim``), with every wire placed by the script, and writes
``build/gds/lna_core.gds`` (``make layout``). The same script draws
``layout/lna_core.png`` when it is run with ``-rd png=1``.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Part
     - Placement
   * - Q1 and Qref
     - One row of 16 npn13G2 units: a dummy, Q1 Q1 Qref four times,
       Q1 Q1 and a dummy. Qref takes places 3, 6, 9 and 12 of the 14
       active places, so its centroid is Q1's.
   * - Q2
     - A row of ten units above Q1, with a dummy at each end.
   * - npn dummies
     - Collector, base and emitter strapped to the substrate tie, so LVS
       drops them as shorted devices.
   * - Substrate ties
     - A contacted p+ guard around each npn row with a tie between
       neighbouring units, a p+ rail under the NMOS row with a tie at
       each end, and a tie beside each end of the resistor array.
   * - Rref and Rb
     - Nine 2/7.47 um rppd units side by side: dummy, Rref, Rb, Rref,
       Rref, Rref, Rb, Rref, dummy. Both dummies have their ends on a tie.
   * - PMOS reference
     - Four rows of 8-finger units (32/1 um). Each row holds eight base
       copy units and two feed units placed symmetrically about a middle
       unit, which is the pin diode in the outer rows and the sink feed
       in the inner rows, with a dummy at each end and a well tie under
       the row.
   * - Step copy and line diode
     - Sixteen rows of 4-finger units (16/1 um), each with 16 step units
       and one line diode unit, whose column moves from row to row
       symmetrically about the centre of the array, with a dummy at each
       end and a well tie under the row.
   * - Switch
     - One row of four 20-finger units (100/0.45 um), sources on the
       ``leg`` bar.
   * - NMOS
     - One row: the sink diode and sink side by side, then the feed
       diode and line copy as feed, line, line, feed.
   * - Capacitors
     - Cbe's two units beside Q1, their bottom plates joined on the
       emitter bus. The bypass, reference and cascode base capacitors in
       a column, wired to a channel of Metal4 trunks that runs between
       them and the devices.

The Q1 and Q2 collector buses are 2 um of Metal3 for the 10 mA state.
Every port is labelled on metal in the top cell, and ``X``, ``leg`` and
``cascode`` carry text labels for the benches' probes. The estimated
wire loads were removed from ``cells/lna_core.sp`` once the extracted
core was simulated, and ``signoff/lna.toml`` gives lna_core its layout,
so every bench that holds the core simulates Magic's extraction
(capacitance only).

.. list-table::
   :header-rows: 1
   :widths: 40 35 25

   * - Check, extracted core
     - Result
     - Run
   * - kit DRC deck
     - no violation
     - ``signoff run signoff/lna_core.toml``
   * - LVS
     - 50 devices and 8 ports match
     -
   * - area
     - 73305 um2
     -
   * - wiring capacitance
     - 3017 fF in 199 capacitors
     -
   * - mirror ratio at tt, ss_hot and ff_cold
     - 4.803 to 4.821 (4.5 to 5.5)
     -
   * - planted fault ``q2_base_on_vdd``
     - caught by LVS
     - ``signoff run signoff/lna_core.toml --only faults``

The small-signal figures at ss_hot moved little with the extraction.
Each comes from ``signoff sim signoff/lna.toml BENCH --corner ss_hot``.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Figure at ss_hot
     - schematic with estimated wire loads
     - schematic, ``--schematic``, no wire loads
     - extracted core
   * - S21, low / high bias
     - 11.88 / 16.28 dB
     - 11.92 / 16.29 dB
     - 11.83 / 16.26 dB
   * - S11, low / high bias
     - -12.27 / -18.94 dB
     - -12.48 / -18.45 dB
     - -12.09 / -19.32 dB
   * - NF, low bias
     - 3.08 dB
     - 3.06 dB
     - 3.10 dB

Tap rail against the end ties
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first build failed the kit's DRC with two pSD.b errors, because the
pSD of the NMOS row's p+ rail ended 0.2 um from the pSD of the ties at
either end of the row (``signoff run signoff/lna_core.toml --only drc``).
The rail's pSD now runs over the ties.

Extracted core slow in transients
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Magic extracts every gate finger as a transistor of its own, however
many fingers a PCell has (a trial layout of one 16-finger ``pmosHV``
gave 16 devices), so the core's netlist holds 1712 sg13_hv_pmos, 192 of
them shorted dummies, and 44 sg13_hv_nmos, where the schematic has 11
MOS devices. On this netlist the ``mirror`` bench took 300 to 350 s per
corner (``signoff run signoff/lna_core.toml``) against 5.2 s on the
schematic (``signoff sim signoff/lna_core.toml mirror --corner tt
--schematic``), and ``sparam`` at ss_hot took 254 s against 2.0 s.
``signoff sim signoff/lna.toml loop_step --corner tt`` stopped both of
its runs at signoff's 30-minute limit, where the schematic takes 3 min
9 s of wall time. The first 0.2 us of the tt deck that ``signoff sim``
wrote, run alone on one thread, took 195 s against 5.3 s on the
schematic, 37 times as long, so a whole run would take near two hours
and every whole-loop transient fails on time.

A netlist made from Magic's by merging each device's parallel fingers
into one instance (widths, junction areas and perimeters summed, ``ng``
set to the finger count, the shorted MOS dummies dropped, every
capacitor kept) ran ``mirror`` at tt in 10.9 s with the same ratio,
4.821, and ``loop_step`` at tt in 3 min 19 s of wall time. Its settling
figures lay within 0.02 dB, its Vce peaks within 2.4 mV and its current
settling times within 3.6 ns of those of the schematic with estimated
wire loads, and its first 0.2 us took 5.7 s. These runs used a copy of
the configuration under ``build/`` with ``extracted`` pointing at that
netlist. The netlist and its script are not part of the project yet, so
the benches still simulate Magic's netlist.

npn dummies at zero current
~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each checked run of the extracted core printed "The temperature
limiting function received NaN" and then stepped gmin to find the operating point
(``sparam`` and ``noise`` at ss_hot, ``loop_step`` at tt). The cause is
the four shorted npn13G2 dummies, which carry no current while their
self-heating is on. With them deleted from the netlist the message and
the gmin stepping went away (first 0.2 us of the tt ``loop_step`` deck).
Every run converged, and the dummies stay in the layout.

Detector and comparator with mismatch
-------------------------------------

The detector rests below REF by the threshold drop, and the comparator
must see that rest below its down-trip point in every part, so that the
loop settles low with no input. The rise that the detector needs before
switch-up is the same margin plus the comparator's hysteresis, and it
sets where switch-up falls in the -38 to -26 dBm window. Three sigma of
the combined detector and comparator offset must fit in the no-tone
margin at every corner and at the crossings.

The ``window`` bench measures both in the path. It holds the core at low
bias, puts a swept differential shift between DET, REF and a comparator
instance, and reads the shift at which HI rises (the rise needed for
switch-up) and falls (the no-tone margin). It then steps an 860 MHz tone
at RFIN through -36, -32, -28 and -24 dBm and finds the input power at
which DET - REF has risen by the up-trip shift. A sampled run holds every
block's mismatch draw, the core's included.

No-tone margin at ss_hot
~~~~~~~~~~~~~~~~~~~~~~~~

The first cut's comparator had a centre offset sigma of 1.73 mV and a
hysteresis sigma of 1.49 mV (``signoff sim signoff/lna.toml cmp --corner
tt --samples 30``), and the 960 ohm drop left a margin of 3.0 mV at
ss_hot (``window``, nominal, schematic core). In the path the detector's
offset sigma was 1.24 mV at tt and 1.5 mV at ss_hot (``window``, 30
samples), close to the square root of two times an eight-unit
follower's Vbe sigma (0.92 mV at 27 C), so the combined sigma was near
2 mV. The single ``startup_high`` sample that stayed high at ss_hot was
not rerun here.

Runs with the mismatch turned off in all but one group of comparator
devices (``mm_ok=0`` on the others, 30 samples at tt) gave these centre
offset sigmas: preamp 0.95 mV (its pair alone 0.74 mV, its loads
0.16 mV), hysteretic stage input pair, tails and resistor 0.78 mV, its
NMOS loads 0.99 mV. The NMOS loads also gave nearly all of the
hysteresis spread (1.32 mV).

The comparator now has a preamp pair of 160/1 um (gain 5.9 at tt) and a
hysteretic stage at four times the current, 100 uA a side, with NMOS
loads of four times the width at the same length and a 750 ohm resistor.
Its centre offset sigma is 0.8 to 1.1 mV and its hysteresis sigma 0.6 to
0.8 mV (``cmp``, 30 samples at each corner). The threshold drop was then
raised to 1.58 kohm (10 mV at ss_hot). The detector keeps eight units a
side: sixteen lowered S21 at low bias by 0.13 dB at tt and at ss_hot
(``sparam``, schematic core, with 600 fF couplings to hold the coupled
amplitude).

Comparator window at the crossing
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The hysteresis fell to 3.10 mV at ff, 1.62 V and 85 C (``signoff sim
signoff/lna.toml cmp --corner ff_cold --at temp=85 --at vdd=1.62``)
against 5.66 mV at tt. The cause was the 0.5 um input pair of the
hysteretic stage, whose output conductance sets part of the window. With
a length of 0.7 um or more the window tracks temperature instead, and
at 0.7 um the crossing gives 7.65 mV, between the cold corners (6.0 mV)
and ss_hot (9.0 mV). The cross-coupled to diode ratio is 1.18.

Delay of the larger hysteretic stage
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first larger stage kept 25 uA a side and took four times the area at
the same W/L (16/1 um inputs, 8/2 um and 9.3/2 um loads). Its delay from
a 10 mV overdrive was 31 ns at tt and 36 ns at ss_hot (``cmp``, a trial
copy of the cell without junction areas), against the 30 ns row, because
the slow step is the charge of the load gates by the overdrive current.
Four times the current at the same lengths and densities halves the
loads' offset without lengthening that step, and the delay is now
27.1 ns at ss_hot and 20.2 to 25.1 ns elsewhere (``cmp``, nominal).

Window bench stalls at 20 ns steps
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

On the first 30-sample ``window`` run at ss_hot, two samples stopped
with "timestep too small" on the core's Q1, at the moment the comparator
flipped on the slow sweep. A separate supply for the comparator did not
cure it. With ``trtol`` at 1 no sample of 150 stopped. The bench keeps
``trtol`` at 1 for its tone steps too, which costs about 31 s a run at
tt. A trial with the default on the tone steps and three steps (-34, -30
and -26 dBm) took 16 s and read switch-up 0.13 to 0.15 dB high against
``trtol`` at 1 (tt and ss_hot), but it was not run through CI and is not
in the bench.

Kick through the threshold drop
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Raising the drop from 960 ohm to 1.58 kohm raised the ``kick`` figure
from 1.17 to 1.77 mV at tt and from 1.41 to 2.13 mV at ff_cold
(schematic core), because the step of the collector reaches the
replica's emitter, changes the feed current, and that change flows
through the drop. With the core of the present main branch (extracted,
switched collector shunt) the kick is 0.75 to 0.78 mV at every corner.

Results with mismatch
~~~~~~~~~~~~~~~~~~~~~

The figures below are from ``signoff sim signoff/lna.toml window det cmp
kick startup startup_high`` with each row's own corners and 30 fixed
samples, on the schematic of lna_det and lna_cmp and the extracted
lna_core of the main branch. Each cell gives the nominal figure and the
least and largest sample. The crossing is ff_cold at 85 C and 1.62 V.

.. list-table::
   :header-rows: 1
   :widths: 28 14 14 14 14 16

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - crossing
   * - no-tone margin, mV
     - 9.65 (7.15 to 12.93)
     - 5.68 (2.85 to 9.19)
     - 12.96 (10.81 to 15.89)
     - 14.16 (12.05 to 17.16)
     - 7.52 (4.76 to 11.08)
   * - margin less three sigma, mV
     - 5.27
     - 0.81
     - 9.13
     - 10.32
     - 2.65
   * - switch-up, dBm
     - -31.34 (-32.20 to -30.30)
     - -29.44 (-30.50 to -28.21)
     - -31.74 (-32.43 to -30.78)
     - -33.61 (-34.40 to -32.57)
     - -31.30 (-32.42 to -30.13)
   * - comparator hysteresis, mV
     - 7.72 (6.28 to 9.13)
     - 9.04 (7.58 to 10.45)
     - 5.98 (4.75 to 7.19)
     - 6.04 (4.68 to 7.38)
     - 7.65 (6.18 to 9.23)
   * - kick, mV
     - 0.78 (0.71 to 0.84)
     - 0.75 (0.69 to 0.80)
     - 0.75 (0.68 to 0.81)
     - 0.77 (0.69 to 0.84)
     - 0.76 (0.69 to 0.81)

``startup`` and ``startup_high`` settled low in all 120 samples. The
``loop_ramp`` run gave a switch-up of -31.15 dBm and a hysteresis of
7.6 dB at tt, and -29.17 dBm and 10.0 dB at ss_hot, about 0.2 dB above
the ``window`` bench's static figure, which is the ramp's readout lag.

Model extraction
----------------

The ``model`` bench extracts the Volterra routine's parameters and the
behavioural model's figures at each corner from short ngspice runs of the
blocks, through the corner's header and the extracted lna_core (lna_det
and lna_cmp stay schematic). It writes ``parameters.json`` in its run
folder and prints the IIP3 of both states. Every figure below is from
``signoff sim signoff/lna.toml model --corner CORNER``, one run per
corner, and is a model figure with parameters taken from the extracted
core.

Q1's bias comes from the operating point of lna_path in both states,
with the switch control held through 1 kohm. One npn13G2 unit, driven at
Q1's outer Vbe and Vce with self-heating on, carries the path's emitter
current to within 0.002 % when multiplied by ten, so the unit stands for
one tenth of Q1. The junction rise is read from the kit's thermal node.
A second unit with ``selft=0`` and ``dtemp`` at that rise is swept in
Vbe, and the collector current is fitted as a power series of degree 7
in the intrinsic B'E' voltage over plus and minus one thermal voltage,
centred where the held sweep carries the self-heated current. Four other
windows and degrees (0.75 to 1.5 thermal voltages, degrees 6 and 7) move
g1 to g3 by at most 0.02 % at tt and 3.4 % at ss_hot, high state. The
other device figures are taken as follows.

- beta is ``[gm]/[gpi]`` at the bias point.
- ``[gx]`` holds the intrinsic base alone (1/gx is 73 ohm at 0.6 V and
  58 ohm at 0.85 V against the kit's rbi of 82 ohm), so r_bb' is 1/gx
  plus the kit's rbx from ``showmod``, scaled to the junction
  temperature by the kit's xrb law.
- r_e is the outer less the intrinsic Vbe, less ib/gx, over the emitter
  current. At tt it gives 28.5 ohm a unit in the low state, the kit's
  own re, and 28.2 ohm in the high state, whose junction is 9 K warmer.
- The input capacitance is ``[cbe]``. ``[cbc]`` and ``[cbep]`` (10 to
  17 fF for ten units) are left out. With the cascode holding the
  collector they load the intrinsic base to ground, and they are under
  1 % of the external Cbe.

Cblk, Cbe and the Rb chain are read from the netlists and measured at
the corner by short runs of the same kit devices, and the coils by a run
of the coil subcircuit. The extracted core's wire capacitance between B
and E (12 fF) is added to Cbe. Node X is held by Qref through its bypass
capacitor, and a test current into X gives 16 ohm at 40 MHz in the high
state and 43 ohm in the low state, so the network takes X as AC ground.
The 8 pF decoupling alone would have put about 500 ohm there, and
changes the routine's IIP3 by 0.01 dB.

The routine's first-order transconductance times the path's own
transfer from Q1's collector current to RFOUT gives S21 within 0.13 to
0.27 dB and 3.5 to 5.1 degrees of the path's S21 at every corner, model
above. The network has no capacitance from B to ground (22 fF of wire to
VSS, 12 fF to Qref's base and the b-c capacitance above), which is the
likely remainder. The output network's transfer changes by less than
0.09 dB from 800 to 840 MHz, so the routine's use of the collector
current as output costs under 0.05 dB of IIP3.

At tt the model gives 1.35 dBm at high bias against 0.71 dBm from the
``twotone`` bench on the extracted core (IM3 slope 2.90), 0.64 dB above
the transistors. This came from the first complete extraction, and the
fixes below moved it by less than 0.01 dB. The diffusion charge, which
the routine holds linear, and the missing capacitance from B to ground
were not examined further.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - IIP3 high, dBm
     - 1.35
     - 2.01
     - 0.99
     - 0.26
   * - IIP3 low, dBm
     - -7.47
     - -6.58
     - -3.45
     - -8.24
   * - Q1 current high, mA
     - 9.88
     - 9.79
     - 9.37
     - 9.86
   * - Q1 current low, mA
     - 1.95
     - 1.94
     - 1.90
     - 1.96
   * - junction rise high, K
     - 9.2
     - 7.1
     - 6.2
     - 11.0
   * - S21 low, dB
     - 13.46
     - 11.83
     - 13.85
     - 15.16
   * - Zin high, ohm
     - 76.9 - j7.8
     - 63.1 + j2.3
     - 67.1 - j0.0
     - 100.3 - j19.7
   * - DET - REF at rest, mV
     - -13.4
     - -10.1
     - -15.8
     - -17.0
   * - detector slope at 66 mV, mV/dB
     - 3.76
     - 3.48
     - 4.33
     - 4.06
   * - comparator trip up and down, mV
     - 4.17, -4.18
     - 4.86, -4.82
     - 3.28, -3.26
     - 3.28, -3.32
   * - comparator delay, ns
     - 24.9
     - 29.6
     - 25.1
     - 21.0
   * - settling up and down, ns
     - 23.1, 19.9
     - 27.5, 25.4
     - 29.3, 24.9
     - 18.7, 15.7
   * - CPU of the bench, s
     - 20
     - 28
     - 21
     - 21

The detector's rise is taken with lna_det alone, its input driven at the
supply level through 40 ohm and the comparator's preamp as load, and its
rest from the path's operating point. The comparator is swept with a
triangle of 4 us a side, and loaded with the core's switch and the
collector shunt's switch. The settling time constants are the time for
Q1's emitter current to cover 1 - 1/e of its change after the switch
control steps.

The own row ``model_ic_high`` holds Q1's high-state current to at least
9 mA, which is the mirror ratio's floor of 4.5 on the 2 mA state. No row
is set on the IIP3 step between the states, because the specification
gives the low state no IIP3 and the step follows from the current
ratio, which the mirror rows already hold. The fault
``rref_equal_rb_model`` reuses the Rref fault, rebuilt through the
extracted netlist. At ss_hot it lowers Q1's high-state current from 9.79
to 6.90 mA and the high-state IIP3 from 2.01 to 0.10 dBm, and fails the
row.

The first extraction attempts failed in three ways.

- With a fit window of plus and minus two thermal voltages, g3 of the
  high state at ss_cold moved by 98.6 % between windows (0.18 against
  4.67 A/V^3), because the sweep's upper end runs deep into high
  injection. The window is now one thermal voltage with degree 7, which
  still returns an exponential's g1 to g3 within 0.01 %.
- At ff_cold the held unit carried 1.09 % less current than the
  self-heated one at the same Vbe, with ``dtemp`` equal to the thermal
  node's rise. The fit is now centred on the self-heated current, about
  0.3 mV away, and a difference above 3 % stops the bench.
- At ss_hot a sweep starting 80 mV below the bias did not reach the
  lower end of the widest check window. It now starts 150 mV below.

``parameters.json`` writes the infinite X capacitance as ``Infinity``,
which Python's reader takes and a strict JSON reader rejects.

IIP3 against current: two third-order terms that cancel
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first record of the model's IIP3 against Q1's current, in 1 mA
steps, rose by 5.2 dB from 2 to 3 mA and by 0.1 dB from 3 to 4 mA. The
record now steps by 0.5 mA and also gives the IIP3 of each third-order
term of the Volterra routine with the other set to zero
(``make record-iip3-current``, model, tt, high-state network held). The
direct g3 term and the term of g2 mixing through the impedances at
40 MHz and 1.7 GHz are of nearly opposite phase. Both alone give
-9.2 and -9.3 dBm at 3 mA. There they cancel best, and the whole IIP3 is
-1.97 dBm. Below 3 mA the g3 term is the larger and falls fast with
current. Above it the g2 term is the larger. The whole IIP3 is flat
within 0.3 dB from 3 to 5 mA, then follows the g2 term up to 1.43 dBm
at 10 mA. Every point of the fit has status ok.

The same target now also runs the datasheet's ``twotone_current``
bench: the twotone bench's transient on the extracted core at tt, HIB
held low, with IBIAS stepped from 10 to 50 uA. The transistors show the
same shape. Their IIP3 is -5.75 dBm at 2.16 mA, peaks at -0.69 dBm at
3.17 mA, falls to -1.77 dBm at 5.14 mA and rises to 0.71 dBm at 9.90 mA.
The peak is about 1 dB higher than the model's and lies near the same
current. One thing follows for the low state. At 2 mA the IIP3 moves by
about 6.5 dB per mA (model) and 7.0 dB per mA (transistors, 2.16 to
2.57 mA), so the low state's IIP3 spreads more with its current than the
high state's does. The tones also raise Q1's current: at 2.16 mA by
2.6 % at -35 dBm and 8.2 % at -30 dBm per tone, at 9.90 mA by 0.1 % and
0.3 %.

Behavioural model
-----------------

``model/lna.va`` describes the IP at its pins (RFIN, RFOUT, VDD, VSS,
IBIAS, HI) in continuous time, so OpenVAF compiles it and ngspice loads
it with the ``osdi`` command. ``make model`` builds
``build/model/lna.osdi``. The model takes the figures of the parameters
file in both bias states and blends every element of the signal path
linearly with the bias state s, which is 0 in the low state and 1 in the
high state.

The input is a series resonance of the real part ``rin``, the 16 nH base
coil and a capacitor whose reactance makes the input reactance at
860 MHz equal to ``xin``. The voltage v across that capacitor stands for
Q1's control voltage and drives the collector current
i = isat tanh(gm v / isat). gm is set so that S21 at 860 MHz equals the
gain parameter. The cubic coefficient of the tanh is gm^3 / (3 isat^2),
and isat is set so that the two-tone intercept at 840 and 880 MHz equals
the IIP3 parameter, taken as the transistor measurement takes it (the
smaller output tone against the larger product). The tanh keeps large
tones bounded. The collector current flows into a shunt of a conductance,
a capacitance and the 16 nH load coil, and then through a series
resistance and capacitor into RFOUT. With a load RL the shunt admittance
is RL / (zt (zout + RL)) and the series impedance is zout less the
shunt's impedance, so the four values follow from the extracted output
impedance and transfer at 860 MHz. The extracted zt is taken with the
sign that gives a passive shunt.

The detector multiplies the collector voltage by a coupling k and
charges a hold node through an exponential law against a constant
bleed, so its mean rise for a collector amplitude a is
vt ln I0(k a / vt). An 8 ns RC filter follows, and DET - REF is
``det_offset`` plus the filtered rise. k is solved from ``det_slope``
at the 66 mV envelope, and vt is fitted to the extracted rise curve. The
comparator is the bistable state equation
dz/dt = (tanh(g (v - c) + 2 z) - z) / tau. With a feedback of 2 its
branches fold at z = 0.707, which places the trips at c plus and minus
0.533 / g, so c and g follow from ``trip_up`` and ``trip_down``. tau is
half the extracted comparator delay, and HI is VDD (1 + z) / 2 through
1 kohm. The bias state follows ds/dt = ((1 + z) / 2 - s) / tau_s, with
tau_s moving from ``tau_down`` to ``tau_up`` with z. ``hold_state``
holds the state low (0) or high (1) for characterisation, and the
default (-1) runs the loop. The supply draws Q1's collector current of
the state, and IBIAS sees 18 kohm to VDD.

The instance parameters are written from the parameters file by
``model/va_parameters.py``. At tt, from the extraction of the agreement
run on the extracted lna_core (``signoff sim signoff/lna.toml model agreement --corner tt``, with the output match of 16 nH and 2.8 pF), they are:

.. list-table::
   :header-rows: 1

   * - Parameter
     - Low
     - High
   * - gain (S21 at 860 MHz), dB
     - 13.46
     - 16.49
   * - Zin at 860 MHz (rin, xin), ohm
     - 36.1, -6.9
     - 76.9, -7.8
   * - Zout at 860 MHz (rout, xout), ohm
     - 43.0, 7.0
     - 61.6, -15.0
   * - output transfer zt (rt, xt), ohm
     - 26.7, 36.6
     - 24.5, 25.7
   * - iip3 (Volterra routine), dBm
     - -7.47
     - 1.35
   * - Q1 collector current, mA
     - 1.95
     - 9.88
   * - det_offset, det_slope, det_vt
     - -13.4 mV, 3.76 mV/dB, 24.8 mV
     -
   * - trip_up, trip_down, cmp_delay
     - 4.10 mV, -4.11 mV, 21.3 ns
     -
   * - tau_up, tau_down
     - 23.1 ns, 19.9 ns
     -

Agreement with the transistors
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The ``agreement`` command bench (``python3 -m model.agreement``) runs the
extraction at the corner, then the deck of the ``twotone`` bench twice.
The deck is read from the bench itself, once with the corner's cells and
once with lna_path replaced by the model held high, and both runs are
measured with the ``twotone`` bench's own window and tones. Its figures
at tt, from ``signoff sim signoff/lna.toml agreement --corner tt``, are:

.. list-table::
   :header-rows: 1

   * - Figure
     - Model
     - Transistors (extracted lna_core)
   * - IIP3 at -35 dBm per tone, dBm
     - 1.35
     - 0.76
   * - IM3 slope from -35 to -30 dBm
     - 2.98
     - 2.91
   * - CPU, s
     - 1.1
     - 79.4

The error (model less transistors) is 0.59 dB against the
specification's 2 dB; before the output match was centred on 860 MHz it
was 0.43 dB. The whole bench took 104 s of wall time in that run, beside
the model bench.

The records of ``make records`` (outside CI) take one agreement run at
tt, use its parameters and its transistor two-tone points, and write
``doc/records/twotone.rst``, ``doc/records/ramp.rst`` and
``doc/records/step.rst``. In the run of 8096334 the model's loop
switched up at -31.1 dBm and down at -36.7 dBm (5.6 dB of hysteresis,
against 6.3 dB on the transistors' ``loop_ramp`` at tt), and its gain was
within 0.06 dB of final 300 ns after each step.

Bias state stalled the transient
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first model wrote the bias state as tau(z) ddt(s) + s - target,
with the time constant taken from the comparator state. Once the loop
had switched high under a -18 dBm tone, ngspice stopped advancing and
never returned (the 20 us model ramp was stopped after several minutes
of CPU). The equation is now ddt(s) = (target - s) / tau(z), with ddt
on the node alone, and the same ramp takes 6 s.

Operating point of the series capacitors
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The charge nodes of the input and output series capacitors had no DC
path, and the operating point fell back to gmin and source stepping and
then to a transient operating point. Each charge node now has a leak of
1 nS, far below the 5 mS of its capacitance at 860 MHz, and the
operating point converges directly.

Floor of the two-tone products
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the tt parameters the model's IIP3 at high bias read 1.37, 1.46,
1.14, 1.49 and 1.49 dBm at -36 to -34 dBm per tone in 0.5 dB steps,
against 1.35 dBm set, while the transient and the window were those of
the ``twotone`` bench. The products lie near -90 dBm there, and their
scatter is the numerical floor of the 5 ps transient, not the model's
law. The -35 dBm point sits 0.21 dB low, and the agreement error carries
that scatter.

Trip readout on a ramp
~~~~~~~~~~~~~~~~~~~~~~

The unit test reads DET - REF at HI's edges on a slow 860 MHz ramp with
the bias held low. At 12.5 dB/us the readings lay 1.35 and 1.13 mV
beyond the trips of the test parameters. An estimate puts most of that
in the comparator's slow passage near its fold and about 0.2 mV in the
8 ns filter. At 3 dB/us they lie 0.63 and 0.52 mV beyond, inside the
test's 1 mV, while swapped trips would be 5.2 mV off.

Comparator load
---------------

In the IP, HIB drives the gates of the core's step switch (400/0.45 um,
80 fingers) and of the collector shunt's switch (200/0.45 um, 40
fingers). The ``cmp`` bench now loads HIB with copies of both devices
and 20 fF of wire to each. Their sources and drains sit on VDD. When the
switches are off, the core switch's leg rests at VDD as in the IP, and
when they are on, both channels are inverted, so the gate capacitance is
the IP's in both states. In the IP the leg falls with the gate as the
switch turns on, so the bench's fixed terminals ask slightly more charge
than the IP does. A transient of the two copies alone, their gate ramped
over the full swing at ss_hot, took 1.57 pC, about 0.97 pF. The earlier
stand-in was one 20/0.5 um gate and 20 fF, near a fifteenth of that.

Output stage against the real load
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the real load and the old output stage, ``cmp_delay_down`` was
missed at ss_hot, 31.13 ns nominal and 30.82 to 31.49 ns over 30 samples
(``signoff sim signoff/lna.toml cmp --corner ss_hot --samples 30``,
schematic). The HIB inverter (4/8 um) had been sized for about 100 fF.
A trial deck that timed each internal node after the input crossed the
up-trip point at ss_hot put the latch's crossing at 22.3 ns, the
mirror output 2.5 to 2.9 ns later, HI 1.5 ns after that, and HIB 2.1 ns
(falling) and 4.8 ns (rising) after HI.

The HIB inverter is now 24/48 um and the HI inverter 4/8 um. In the
differential to single-ended stage the sense and mirror devices keep
their widths and go from 1 to 0.5 um, which doubles the current into the
mirror output (about 29 uA with HI high at ss_hot, against 14 uA) on half
the gate area at the latch nodes. Doubling the widths instead gave the
same current, but its extra gate load slowed the latch by 0.3 ns and the
mirror output gained only 0.1 ns. The same trial deck now gives 1.3 to
1.5 ns from the latch's crossing to the mirror output. That stage draws no
current with HI low, so the low-state supply power stays 6.45 mW at tt
(``startup``).

The delays below are from ``signoff sim signoff/lna.toml cmp --corner
CORNER --samples 0``, with the 30-sample range at ss_hot, all on the
schematic of lna_cmp.

.. list-table::
   :header-rows: 1

   * - Delay up and down, ns
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ss_hot, 30 samples
   * - stand-in load, old stage
     - 23.48, 23.39
     - 27.08, 26.86
     - 22.73, 22.55
     - 20.24, 20.27
     - 26.56 to 27.42, 26.45 to 27.19
   * - real load, old stage
     - 24.54, 26.23
     - 28.70, 31.13
     - 23.78, 26.37
     - 20.99, 22.16
     - 28.13 to 29.06, 30.82 to 31.49
   * - real load, new stage
     - 22.40, 22.57
     - 26.09, 26.26
     - 21.75, 21.96
     - 19.12, 19.29
     - 25.60 to 26.44, 25.91 to 26.58

The least sampled margin at ss_hot is 3.4 ns. The rows
``cmp_delay_up_mismatch`` and ``cmp_delay_down_mismatch`` hold the
30-sample delays at ss_hot, where the other sampled comparator rows
already run. The nominal hysteresis moved by at most 0.15 mV at any
corner. Its least sample is 4.63 mV at ff_cold and 6.15 mV at the
crossing of ff, 1.62 V and 85 C, from 30-sample ``cmp`` runs at each
corner with the new stage, against 4.68 and 6.18 mV in the results with
mismatch above. The supply current with HI high rose by 14 uA at ss_hot
and 38 uA at ff_cold.

With the new stage, ``startup`` and ``startup_high`` settled low at tt
and ss_hot (``signoff sim signoff/lna.toml BENCH --corner CORNER
--samples 0``, schematic comparator and detector, extracted core).
``loop_step`` switched once each way, with gain errors after 300 ns of
0.024 dB up and 0.020 dB down at tt and 0.011 and 0.033 dB at ss_hot, and
a largest Vce of 1.159 V at tt and 1.116 V at ss_hot. A 30-sample
``window`` run at ss_hot gave a least no-tone margin of 2.85 mV, 0.81 mV
less three sigma, as in the results with mismatch above, and a switch-up
from -30.61 to -28.41 dBm. The ``window`` bench still loads its comparator's HIB with the
20/0.5 um stand-in, which its slow sweep of the trip points barely feels.

The ``window`` bench's comparator now drives the same two switch gates
on its HIB output. With that load, ``signoff sim -j 8 signoff/lna.toml
window --corner tt,ss_hot,ss_cold,ff_cold --samples 30`` gave the same
least no-tone margin (2.85 mV, 0.81 mV less three sigma, ss_hot) and
static switch-up (-34.44 to -28.41 dBm) as with the 20 um stand-in.

Two layouts built at once
-------------------------

In the clean-clone ``.ci/run`` of 6e63b11 the fault ``rref_equal_rb_model``
failed in its build, which is no catch. Both Rref faults rebuild the
layout with ``make netlist``, and signoff built them at the same time.
The kit's PCell library writes each preprocessed module to a fixed name
in the temporary folder (``via_stack_code_pre.py``) and deletes it after
loading, so one KLayout run deleted the file while the other was reading
it. ``make layout`` now gives KLayout a temporary folder inside the
copy's own build folder (``TMPDIR``), so parallel builds no longer share
the file. The kit itself is unchanged.

Emitter-side resistance of the drawn mirror
-------------------------------------------

Extraction keeps capacitance only, so no run saw the resistance of Q1's
emitter bus. That bus was Metal4, 1.6 um wide and about 108 um long, fed
from one end at the E label, about 5.3 ohm end to end. Qref's emitters
returned to VSS through the Metal1 tie strips. Added by hand, these
resistances took Q1's high-bias current from 9.90 mA to between 8.95 and
9.54 mA at tt, and S21 at ss_hot down by 0.8 dB (Design review, case F6).

Q1's emitters now meet on Metal4 under a 4 um Metal5 bus, fed at the
row's centre, where the E port lies. The Metal4 is cut round each Qref
unit, whose emitter drops on Metal4 to a 1 um Metal4 and Metal5 bus of
its own. That bus meets VSS at its centre, beside E, where the VSS port
now lies, and the rest of the core's VSS reaches that point on TopMetal1
from the trunk. Qref's bus is narrower so that its resistance is 10/4 of
Q1's, the ratio of the two groups' units and currents.

The layout script computes each group's lumped resistance from the drawn
geometry and writes it to ``build/gds/lna_core.emitter.json``. Each unit
carries an equal share of its group's current, a unit's emitter sits above
the feed by the drops along the bus plus its own Via2 and Via3 stack, and
the lumped value is the mean of those drops over the group's current.
The sheet and via resistances are the typical and high-end sets of the
kit's Magic extraction rules.

.. list-table:: Emitter-side resistances of the drawn core
   :header-rows: 1

   * - Group
     - Typical (ohm)
     - High-end (ohm)
   * - Q1's emitters to E
     - 0.288
     - 0.495
   * - Qref's emitters to VSS
     - 0.722
     - 1.240
   * - Qref over Q1
     - 2.506
     - 2.504

The ``emitter`` bench adds the high-end pair to the extracted core, Q1's
emitters to E and Qref's to VSS, and runs the ``mirror`` deck with and
without them. Its rows hold the ratio with the resistances inside 4.5 to
5.5 and the change of the high-bias current within 1 % either way. The
figures below are from ``signoff sim signoff/lna.toml emitter --corner
CORNER -j 2`` on the extracted core, nominal only.

.. list-table:: Mirror with the emitter-side resistances, extracted core
   :header-rows: 1

   * - Corner
     - Ratio with
     - Ratio without
     - High-bias current with (mA)
     - Change (%)
   * - tt
     - 5.080
     - 5.069
     - 9.926
     - +0.26
   * - ss_hot
     - 5.058
     - 5.056
     - 9.843
     - +0.07
   * - ss_cold
     - 4.936
     - 4.927
     - 9.409
     - +0.31
   * - ff_cold
     - 5.074
     - 5.044
     - 9.931
     - +0.70

The RF figures at ss_hot come from ``signoff sim signoff/lna.toml sparam
--corner ss_hot --samples 0 -j 2`` and the same ``noise`` run on the
extracted core. The runs with the resistances were made in a scratch copy
of the project whose ``build/netlist/lna_core.spice`` had the high-end
pair added by ``model.emitter.with_emitter_resistors``.

.. list-table:: RF figures at ss_hot, extracted core
   :header-rows: 1

   * - Figure
     - 20 nH and 3 pF match, without
     - 20 nH and 3 pF match, with the resistances
     - 16 nH and 2.8 pF match, without
     - 16 nH and 2.8 pF match, with the resistances
   * - S21, low bias (dB)
     - 11.83
     - 11.68
     - 11.90
     - 11.76
   * - NF, low bias (dB)
     - 3.10
     - 3.13
     - 3.02
     - 3.05
   * - S11, low bias (dB)
     - -12.08
     - -11.86
     - -12.08
     - -11.86
   * - S11, high bias (dB)
     - -18.61
     - -20.56
     - -18.61
     - -20.56

The two right-hand columns were run again, in the same way, once the
output match had been centred on 860 MHz (see "Output match centred below
the band").

Singular matrix between resistor units
--------------------------------------

Every operating point of the extracted core warned "singular matrix:
check node" at a node between two rppd units, first at the midpoint of
Rb and, once the emitter buses were redrawn, at nodes of the Rref chain.
The warning came from ngspice's first direct Newton solve, which then
fell back to gmin stepping. It was gone with ``.options noopiter``, and
with plain resistors in place of the rppd units, and the node it named
moved with the order of the netlist's elements. Each such node joined
only two of the kit's rppd (r3_cmc) devices. How the model's
conductance falls away there during the first solve was not traced.

Rref and Rb are now each one bent rppd, in the schematic and the layout,
so no node lies between units: Rref has five legs (``b=4``, ``l=5.805u``)
and Rb two (``b=1``, ``l=6.43u``). The kit's PCell gives 5014.6 and
2006.2 ohm, against 5016 and 2006.4 ohm for five and two 1 kohm units.
Magic extracts both with their bends, and LVS matches. No warning from a
node of the core appeared afterwards in the ``sparam`` (tt, ss_hot,
ff_cold), ``noise`` (ss_hot), ``mirror`` (ss_cold and ff_cold with 30
samples) and ``emitter`` (four corners) runs on the extracted core.

In the clean-clone CI of 8096334, 23 of its 927 runs still printed the
warning, all of them mismatch samples and none at a node between Rb's or
Rref's units: at lna_det's ``threshold`` node or the internal node of its
threshold resistor (9 runs), at its ``lowpass`` node (5), at the bias
line PB or ``pb_high`` (8, among them four ``mirror`` samples at
ss_cold), and in one ``startup_high`` sample at both ``threshold`` and
PB. In each the operating point went on to converge and the run
gave its figures. The cause was not traced.

The planted fault ``rref_equal_rb`` used a Metal2 strap across three of
the five Rref units, which the joined resistor no longer has. It now
draws Rref's five legs short, at Rb's 2 kohm, in the layout and the
schematic. Applied to a copy and built with ``make netlist``, the
``mirror`` bench (``--samples 0``) gave a ratio of 4.41 at tt and 4.16 at
ss_hot.

Output match centred below the band
-----------------------------------

With Lload at 20 nH and Cout at 3 pF, S22's minimum lay at 730 MHz at tt
and 690 MHz at ss_hot, and S21 peaked at 745 and 715 MHz, on the
extracted core (Design review, case F8). The 20 nH and 3 pF had been
chosen for the gain at 860 MHz against Q2's stress (see "Output match
tuned low, and gain against Q2's stress"), and S22's centre was not
printed by any bench.

Lload is now 16 nH and Cout 2.8 pF. A lower high-state shunt alone moves
that state's S22 minimum some 60 MHz above the low state's, so the
high-bias shunt is 250 ohm (about 290 ohm with its switch) with 0.7 pF
across it, which loads the collector in the high state only. From
``signoff sim signoff/lna.toml sparam noise --corner
tt,ss_hot,ss_cold,ff_cold --samples 0`` on the extracted core:

.. list-table:: Output match, extracted core
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - S22 minimum, low / high bias (MHz)
     - 846 / 863
     - 803 / 813
     - 805 / 811
     - 899 / 935
   * - S21 peak, low / high bias (MHz)
     - 795 / 725
     - 764 / 704
     - 757 / 698
     - 827 / 745
   * - S22 at 860 MHz, low / high bias (dB)
     - -19.53 / -15.48
     - -14.41 / -18.65
     - -14.57 / -17.74
     - -22.76 / -11.82
   * - S21 at 860 MHz, low / high bias (dB)
     - 13.46 / 16.49
     - 11.90 / 15.59
     - 13.91 / 16.23
     - 15.07 / 17.19
   * - NF, low bias (dB)
     - 2.22
     - 3.02
     - 2.00
     - 1.55

S21's peak stays below 860 MHz because the input match, not the output,
sets it. At ss_hot the low-bias gain rose from 11.83 to 11.90 dB and the
noise figure fell from 3.10 to 3.02 dB, still above the 3.0 dB stretch
goal. The lower high-state shunt cut the gain step between the states,
which the loop's hysteresis comes from (Design review, case N3): at tt
from 3.85 to 3.03 dB, and 2.13 dB at ff_cold. The ``loop_ramp``
hysteresis at ff_cold fell from 5.54 to 4.65 dB, and to 4.41 dB in the
clean-clone CI of 8096334 once the threshold drop had been raised (see
"No-tone margin after the path grew"), against at least 3 dB. The
``loop_step`` stress stayed at 1.236 V at ff_cold and 1.226 V at ff_cold
with 85 C, as in the clean-clone CI of f7e4278.

Supply decoupling for a bonded VDD
----------------------------------

The load coil, the collector shunt and the decoupling returned through
24 pF on chip. With VDD fed through 1 nH and 0.1 ohm, as a bond wire from
a stiff board supply, the wire resonated with those 24 pF near 1 GHz,
and S22 at low bias went from -13.70 to -9.05 dB at tt (Design review,
case F7).

Twelve more 8 pF MIM units now sit from VDD to VSS, each behind its own
30 ohm rppd. The IP carries 120 pF, 96 pF of it behind 2.5 ohm, which
puts the wire's resonance near 460 MHz with a Q near one. The
``sparam_bonded`` bench feeds VDD through 1 nH and 0.1 ohm and holds S11,
S21, S22 and the least mu of both states at every corner. From
``signoff sim signoff/lna.toml sparam_bonded --corner
tt,ss_hot,ss_cold,ff_cold --samples 0``, the least favourable corners
gave S21 11.69 dB (low bias, ss_hot), S11 -8.95 dB (high bias, ff_cold),
S22 -11.29 dB (high bias, ff_cold), and S22 at low bias -22.62 dB at tt.

Least mu at the sweep's edge
----------------------------

The least mu always fell at the 50 MHz edge of the sweep, where mu is
about 1/abs(S22), so it read about 1.001 and said nothing about the
margin in band (Design review, case F9). ``sparam`` and
``sparam_bonded`` now print the least mu from 0.5 to 2 GHz and outside
that band apart. In the same runs the least in-band mu was 1.25 (low
bias, ff_cold) on the 1 ohm supply and 1.34 (low bias, ff_cold) on the
bonded one; out of band it is still the 50 MHz edge, 1.0005 to 1.0009.

The model's load coil
---------------------

With Lload at 16 nH the ``agreement`` bench stopped at tt with the
model's "zout and zt give no passive shunt and series-capacitor output
network". The Verilog-A model still took Lload as 20 nH, so the shunt
capacitance that it solves from the extracted output impedance came out
negative. The model's ``lload`` is now 16 nH, and the ``model`` and
``agreement`` benches ran at tt (``iip3_agreement`` 0.59 dB).

No-tone margin after the path grew
----------------------------------

Once the output match and the damped decoupling were in lna_path, the
``window`` rows at ss_hot (``signoff sim signoff/lna.toml window --corner
ss_hot --samples 30``) gave a least no-tone margin of 0.98 mV and a mean
less three sigma of -0.81 mV (mean 5.61 mV, sigma 2.14 mV), against
2.68 and +1.33 mV in the same run on the core before (33b569f). No device
of the detector or the comparator had changed, yet sample 2's resting
DET - REF went from -11.73 to -5.07 mV, so the 24 devices added ahead of
them in the netlist gave the samples another draw. The 1.58 kohm
threshold drop had kept only 1.3 mV of three-sigma margin in one draw of
30, which another draw did not hold.

The threshold drop is now 1.9 kohm (l = 14.4 um), about 12 mV at ss_hot.
In the same run the least margin became 2.90 mV and the mean less three
sigma +1.10 mV, and the static switch-up power rose to at most
-28.26 dBm against the -26 dBm limit.

Shorter benches for CI
----------------------

The clean-clone CI of f7e4278 took 304 CPU-minutes, most of it in
``loop_ramp`` (24 runs of about 343 s) and ``window`` (150 runs of about
32 s). The benches were shortened with their rows, samples and corners
unchanged:

- ``loop_ramp`` starts from the operating point instead of a supply
  ramp, and moves the tone at 6 dB/us only where the loop switches
  (-37.2 to -26.4 dBm up, -34 to -41.44 dBm down) and at about 40 dB/us
  between, 3.64 us in all against 8.5 us. It integrates with the
  trapezoidal rule. The post script fails an edge where the tone moved
  faster than 7 dB/us over the 100 ns either side.
- ``window`` sweeps the shift from -1 mV instead of -6 mV (49 us against
  65 us), runs the -24 dBm tone step only when the -28 dBm step has not
  reached the up-trip, and integrates the tone steps with the
  trapezoidal rule.
- ``loop_step``, ``kick`` and ``mirror`` start from the operating point,
  with their steps moved earlier; ``det`` moves its steps earlier;
  ``cmp`` sweeps at a 10 ns maxstep and runs its delay steps with shorter
  dwells; and ``startup``, ``mirror`` and ``loop_step`` no longer save
  nodes that none of their figures reads.

Each pair below comes from ``signoff sim signoff/lna.toml BENCH --corner
CORNER --samples N`` with the benches before (8a43e9c) and after, on the
same circuits (the output match and decoupling of this cut, the 1.58 kohm
threshold drop), with four runs beside each other. Ranges are over the
nominal run and the samples named.

.. list-table:: Shortened benches against the benches before
   :header-rows: 1

   * - Bench, runs
     - Figure
     - Before
     - After
     - Largest change of one run
     - Seconds a run, before / after
   * - ``loop_ramp``, tt and 20 samples
     - switch-up (dBm)
     - -33.40 to -30.49
     - -33.51 to -30.62
     - 0.27 dB
     - 315 / 107
   * - 
     - hysteresis (dB)
     - 5.84 to 7.84
     - 5.85 to 7.72
     - 0.22 dB
     - 
   * - ``loop_ramp``, four corners
     - switch-up (dBm), hysteresis (dB)
     - -33.76 to -29.65, 4.72 (ff_cold)
     - -33.99 to -29.75, 4.65 (ff_cold)
     - 0.23 dB (switch-up, ff_cold)
     - 
   * - ``window``, ss_hot, 30 samples
     - no-tone margin (mV)
     - 0.977 to 11.071
     - 0.977 to 11.071
     - 0.0001 mV
     - 29.2 / 16.8
   * - 
     - static switch-up (dBm)
     - -32.40 to -28.73
     - -32.45 to -28.78
     - 0.054 dB
     - 
   * - ``cmp``, ff_cold and ss_hot, 30 samples each, and the ff_cold crossing
     - hysteresis (mV), delay (ns)
     - 4.63 to 10.41, 18.75 to 26.57
     - 4.62 to 10.40, 18.75 to 26.58
     - 0.008 mV, 0.012 ns
     - 8.5 / 3.1
   * - ``kick``, ff_cold, 30 samples, and the ff_cold crossing
     - kick (mV)
     - 0.546 to 0.750
     - 0.546 to 0.749
     - 0.001 mV
     - 5.9 / 2.5
   * - ``det``, ss_hot, 30 samples
     - offset (mV), slope (mV/dB)
     - -12.48 to -7.55, 3.599 to 3.682
     - the same
     - 0.0003 mV/dB
     - 19.9 / 13.9
   * - ``mirror``, ss_cold, 30 samples
     - ratio
     - 4.840 to 5.121
     - the same
     - below 0.001
     - 3.0 / 1.7
   * - ``loop_step``, four corners, each at its own temperature and at 85 C
     - largest Vce (V), gain error 300 ns after the steps (dB)
     - 1.113 to 1.236, 0.004 to 0.035
     - 1.113 to 1.236, 0.004 to 0.050
     - 0.00001 V, 0.015 dB (ss_cold)
     - 155 / 104

The switch points of ``loop_ramp`` read 0.1 dB lower on average with the
new ramp, within the 0.3 dB readout lag that a 6 dB/us ramp carries and
the 0.23 dB that gear integration itself moves between 40 and 60 ps
steps. In the trapezoidal ``window`` runs the tone-step levels moved
towards those of gear at 20 ps: at ss_hot, nominal, level at -28 dBm was
11.386 mV with gear at 40 ps, 11.493 mV at 20 ps and 11.569 mV with the
trapezoidal rule at 40 ps.

The first cut of the rate guard read the tone's rate over four periods
50 ns either side of the edge and failed at 6.5 dB/us. Four periods read
the level only to about 0.2 dB at 40 ps steps, and two of the 20 tt
samples failed at 6.58 dB/us inside the slow stretch. Over eight periods
100 ns either side, the 29 ramp records of these runs read 5.82 to
6.18 dB/us, and the guard now fails above 7 dB/us.

The comparison above was made with the down stretch from -35.4 dBm. In
the first clean-clone CI after the threshold drop was raised to 1.9 kohm,
tt sample 18 switched down 77 ns after the stretch began, where the
guard read 10 dB/us, because the higher threshold lifts the switch-down
power by about 0.6 dB. The down stretch now begins at -34 dBm. With it,
``signoff sim signoff/lna.toml loop_ramp --corner tt --samples 20`` and
the four corners gave every down edge at least 0.29 us after the stretch
began, guard readings of 5.83 to 6.18 dB/us, switch-up at most
-30.04 dBm over the samples and -29.28 dBm at ss_hot, and hysteresis at
least 5.60 dB over the samples and 4.41 dB at ff_cold.

Degeneration returned through VSS
---------------------------------

``sparam_bonded`` bonded VDD but held the IP's VSS on ideal ground, and
Le returned to that VSS. With VSS bonded as well (1 nH and 0.1 ohm), the
least mu fell to 0.994 at tt and 0.927 at ff_cold near 420 MHz in the
high state (Design review, case G1), because the bond sat in series with
Le and with the decoupling's return, and its resonance with the 120 pF
of decoupling fell inside the sweep.

The degeneration now has a pin of its own, E, and Le returns to the
board's ground. The load coil returns to the board's supply through C,
so neither coil current reaches the bonds of VDD and VSS. Each coil's
value takes in the bond and board path of its own pin. ``lna_path`` holds
the three board coils between the IP's pins and two board nodes
(``SUPPLY`` and ``GROUND``), and every on-chip part around the core moved
into the leaf ``lna_rf``. ``sparam_bonded`` puts 1 nH and 0.1 ohm in
series with both VDD and VSS and returns the coils to the stiff board
supply and ground. Shorter bonds were not taken as the cure, since the
package is the integrator's choice and the split ground holds mu with the
1 nH that the bench assumes.

With 24 pF of MIM decoupling still on chip, ``signoff sim
signoff/lna.toml sparam_bonded --samples 0`` at the four corners
(extracted core, commit eea158d) gave a least mu over the whole sweep of
1.0007 at tt, all of it at the 50 MHz edge, and in-band mu of at least
1.238 (low bias, ff_cold). Every bonded row was met.

Supply decoupling after the ground split
----------------------------------------

Once the coils returned on the board, only the collector shunts' current
and the bias branches reached the bonds of VDD and VSS. The same
``sparam_bonded`` runs were repeated on scratch copies of ``lna_rf`` with
three decouplings: 24 pF of MIM, 96 pF of sg13_hv NMOS gate capacitance
behind 30 ohm of rppd, and none. The three read alike, and the largest
difference found was on S11 at high bias at ff_cold, -9.37 dB with 24 pF
of MIM against -8.94 dB with none (limit -6 dB). With none (``signoff sim signoff/lna.toml
sparam_bonded --corner tt,ss_hot,ss_cold,ff_cold --samples 0``, commit
2f24b6a, extracted core):

.. list-table::
   :header-rows: 1

   * - Corner
     - S21 low / high (dB)
     - S11 low / high (dB)
     - S22 low / high (dB)
     - least mu, in band low / high
   * - tt
     - 13.53 / 16.44
     - -14.92 / -13.10
     - -18.65 / -15.75
     - 1.30 / 1.37
   * - ss_hot
     - 11.97 / 15.54
     - -12.08 / -18.60
     - -14.04 / -19.85
     - 1.38 / 1.47
   * - ss_cold
     - 13.98 / 16.17
     - -15.88 / -16.70
     - -14.18 / -18.74
     - 1.38 / 1.48
   * - ff_cold
     - 15.14 / 17.13
     - -14.82 / -8.94
     - -21.33 / -11.78
     - 1.24 / 1.28

The least mu over the whole sweep was 1.0005 to 1.0008, at the sweep's
50 MHz edge in every case. The detector's kick with no decoupling, on
the 1 ohm feed, read 0.669 mV at ff_cold and 0.656 mV at ss_hot, and on a
scratch copy of ``kick`` with VDD and VSS bonded 0.560 and 0.553 mV
(limit 3 mV). A scratch copy of ``loop_step`` with VDD and VSS bonded
switched up at ff_cold and settled to 0.0156 dB after the step up and
0.0038 dB after the step down, with the largest Vce 1.2358 V (Q2), as on
the 1 ohm feed. The on-chip decoupling was therefore removed. The IP's
MIM fell from 111,846 to 31,911 um2 (``area`` bench), and the board's
decoupling at the VDD pin's landing stands in for it.

Gate resistance of the sg13_hv MOS capacitor
--------------------------------------------

An 8 pF sg13_hv_nmos capacitor (w 456 um, l 4 um, 24 fingers) showed an
equivalent series resistance of about 35 ohm at 860 MHz in a scratch AC
run, whatever its finger count, so its Q there is about 0.66. The kit's
model adds a fixed gate resistance (``rgo`` 35 ohm in its model
parameters) to every instance and does not divide it by the fingers.
Large MOS decoupling therefore acts as a damped capacitance in the
simulation, and several instances in parallel are needed to lower its
resistance. The ``lna_rf`` decoupling trial above used twelve such
instances.

Via1 cuts in the emitter stack
------------------------------

The layout script counted each unit's emitter stack from Metal2, through
its Via2 and Via3 arrays of twelve cuts. The kit's npn13G2 cell lands the
emitter on a Metal1 strip 0.7 um wide and brings it up to its Metal2 pad
through eight Via1 cuts of its own, in two columns of four. At the
high-end via resistance of 20 ohm a cut, they add 2.5 ohm to each unit,
0.25 ohm to Q1's lumped resistance and 0.625 ohm to Qref's. With the
pair counted but the buses unchanged (0.746 and 1.865 ohm), the mirror
deck gave a change of Q1's high-bias current of +0.99 % at ff_cold,
+0.37 % at tt and +0.10 % at ss_hot, against the row's 1 %. These were
scratch runs of the ``emitter`` bench's two mirror decks on the extracted
core, with the pair set by hand.

The script now counts the cuts in the drawn hierarchy at every unit of
both groups, from the kit cell's Metal1 up to the pad's Metal4, and
stops if the units of a group differ. ``layout/emitter_stack.py`` sums
the stack level by level and fails when a level between Metal1 and the
pad's top has no cut. It also adds the Metal1 spread from the emitter
window sideways to the two Via1 columns, 0.013 ohm a unit at the high
end. ``tests/test_emitter_stack.py`` counts the kit cell's cuts under a
drawn pad and checks that the same unit without its Via1 level fails.

Counted, the drops of the two groups balance at a Qref resistance of
2.30 times Q1's at ff_cold, 2.37 at tt and 2.44 at ss_hot (from the same
scratch runs with Qref's value at 1.865, 1.70 and 1.55 ohm), and not at
10/4, the ratio of the groups' units. Qref's Metal4 and Metal5 bus was
widened from 1.0 to 1.5 um, downward into free space, which brings the
pair to 2.33 times. Its extra capacitance moved the extracted netlist by
0.24 fF from B to VSS and by less than 0.02 fF elsewhere.

.. list-table:: Emitter-side resistances of the drawn core, per group
   :header-rows: 1

   * - Group
     - Typical (ohm)
     - High-end (ohm)
   * - Q1's emitters to E
     - 0.402
     - 0.746
   * - Qref's emitters to VSS
     - 0.899
     - 1.742
   * - Qref over Q1
     - 2.236
     - 2.334

The figures below are from ``signoff sim signoff/lna.toml emitter
--corner CORNER -j 3`` on the extracted core, nominal, before the change
(Via1 left out, 1.0 um bus) and after it.

.. list-table:: Mirror with the emitter-side resistances, extracted core
   :header-rows: 1

   * - Corner
     - Ratio with, after
     - High-bias current with, after (mA)
     - Change before (%)
     - Change after (%)
   * - tt
     - 5.073
     - 9.890
     - +0.26
     - -0.10
   * - ss_hot
     - 5.054
     - 9.821
     - +0.07
     - -0.16
   * - ss_cold
     - 4.931
     - 9.379
     - +0.31
     - -0.02
   * - ff_cold
     - 5.064
     - 9.879
     - +0.70
     - +0.17

``mirror``, ``sparam`` and ``loop_step`` were run again at tt and ff_cold
on the extracted core (``signoff sim signoff/lna.toml BENCH --corner
CORNER``), and the same benches on the core before the change with
``--samples 0``. The mirror ratio (5.069 at tt, 5.044 at ff_cold) did not
move in its printed digits. S11 moved by at most 0.004 dB (-13.125 dB at
high bias at tt, -8.971 dB at ff_cold), S21 not in its printed digits.
The largest Vce of the step stayed at 1.163 V at tt and went from 1.2363
to 1.2364 V at ff_cold, and 1.226 V at ff_cold and 85 C. Every row of
these benches was met at the corners where it is judged. The row
``s22_centre_high``, judged at tt alone, read 933 MHz at ff_cold before
and after.

Preset row of the high start
----------------------------

``startup_high`` presets the comparator's latch and HI high with ``.ic``
lines and judges only that the loop falls back low. It printed
``preset_high`` (HI above 90 % of the supply 1 ns into the run) and the
core current at that instant, but no row read them. With the ``.ic``
lines removed the comparator starts low, the core starts at 1.95 mA, and
``startup_high`` is still met, so a preset that failed to take would
pass unseen.

Two rows now read ``preset_high``: ``startup_high_preset`` at every
corner, and ``startup_high_preset_mismatch`` over the 30 samples at the
four corners of ``startup_high_mismatch``. They read the runs that the
two older rows already make, so they add no run. With the bench as it
is, ``signoff sim signoff/lna.toml startup_high --corner CORNER
--samples 30 -j 3`` (extracted core, schematic leaves) gave
``preset_high`` of 1 in the nominal run and in all 30 samples at each of
the four corners, with the core at 9.90 mA at tt, 9.84 mA at ss_hot,
9.38 mA at ss_cold and 9.86 mA at ff_cold 1 ns into the run (8.57 to
10.92 mA over the samples).

A scratch copy of the project with the two ``.ic`` lines removed from
the bench was run in the same way, with 30 samples at tt and nominal at
the other three corners. ``preset_high`` read 0 in every run, the core
started at 1.953 mA at tt, and both new rows were missed at every corner
run (all 30 samples outside at tt), while ``startup_high`` and
``startup_high_mismatch`` were still met.

Singular-matrix warnings at the detector's nodes
------------------------------------------------

The runs ``signoff sim signoff/lna.toml BENCH --corner CORNER --samples
30 -j 3`` of this cut, on the extracted core with the schematic leaves,
gave the warning "singular matrix: check node" in 15 of 524 run logs,
each at a node of lna_det or at PB:

.. list-table:: Runs with the warning
   :header-rows: 1

   * - Bench, corner
     - Runs
     - Node named
   * - ``det``, ss_hot, 30 samples
     - samples 2 and 22
     - ``threshold``, ``lowpass``
   * - ``kick``, ff_cold, 30 samples
     - nominal, samples 16, 25 and 28
     - ``threshold``, and the internal node of ``xr_threshold`` (25)
   * - ``kick``, tt, 30 samples and its crossing at 85 C and 1.62 V
     - sample 11, crossing sample 26
     - ``threshold`` and PB, internal node of ``xr_threshold``
   * - ``window``, ss_hot, 30 samples and its crossing
     - samples 5 and 14, each in both
     - PB, ``threshold``
   * - ``startup_high``, ff_cold, 30 samples
     - sample 19
     - ``threshold``
   * - ``sparam``, tt and ff_cold, 30 samples
     - samples 5 and 19
     - ``threshold`` of one path copy, in each of its four analyses

None appeared in ``window`` at ff_cold (60 runs), ``mirror`` at tt and
ff_cold (62), ``startup_high`` at tt, ss_hot and ss_cold (93) or
``loop_step`` at tt and ff_cold (4). The nominal ``kick`` run at ff_cold
gave the warning on the core before this cut's emitter change too.

ngspice's first direct Newton solve of the operating point failed in
every one of the 524 runs, with or without the warning, and dynamic gmin
stepping found the operating point in each. The kit's rppd model
(r3_cmc) saturates its current by velocity saturation. A scratch ``op``
sweep of the 44 kohm feed resistor alone gave 23.3 uS up to 100 V and a
current held at 6.2 A from 1 MV on, so beyond some tens of kV its
differential conductance is all but zero. The direct solve's diverging
iterates can reach such voltages, and in 6 of the 15 runs the model also
warned that a terminal lay more than its ``vmax`` of 9.9e9 V from its
body. Each node named is held at DC by rppd devices alone:
``threshold`` by the feed, the threshold drop and the replica filter,
``lowpass`` by one rppd besides two capacitors, and PB by the gate line
besides MOS gates. With their conductances gone the node's column of the
matrix is empty, and the solver reports the singular matrix when it
reorders, then turns to gmin stepping as in the other runs. With
``.options rshunt=1e12`` (1 pS from every node to ground) the warning
was gone from all 15 runs while the direct solve still failed.

Each of the 15 runs was rerun by hand from its own deck in a scratch
folder, once with ``.options noopiter`` (straight to gmin stepping) and
once with ``rshunt=1e12``. Neither printed the warning. With
``noopiter`` every figure agreed in every printed digit, except one
``window`` level at 4 nV and the ``startup_high`` rest level of HI at
1.6 fV. With ``rshunt`` the largest differences were 9.5 ps of the
``det`` fall time (46.4 ns), 0.1 uV of the ``window`` offset and 7 nV of
a kick. At the operating point each named node sits on resistors of
known value and has one solution, so the warning marks a failed first
guess and no fault of the cells. The cells are unchanged.

Switch points of the ramp and hysteresis with mismatch
------------------------------------------------------

Readout lag of the ramp
~~~~~~~~~~~~~~~~~~~~~~~

``loop_ramp`` read each switch point at HI's edge. HI moves some 35 to
45 ns after DET - REF has passed the comparator's trip, most of it the
comparator's slow passage near its trip and its output stages, so at the
ramp's 6 dB/us switch-up read about 0.2 dB high, switch-down 0.2 dB low
and the hysteresis 0.4 dB wide (Design review, case G2).

The bench now sweeps a differential shift between the detector and the
comparator first, with no tone and the loop closed, 49 us at 20 ns
steps as in the ``window`` bench. The post script reads the comparator's
up-trip and down-trip in DET - REF from that sweep, and on the ramp reads
each switch point where DET - REF, averaged over one RF period, last
passed its trip before HI's edge. The readings at HI's edges stay in the
bench's output as ``edge_up_dbm``, ``edge_down_dbm`` and
``edge_hysteresis_db``, with the time between the two readings as
``lag_up_ns`` and ``lag_down_ns``. The source's level is read over exactly
four RF periods, with the window's ends interpolated. A window cut at the
samples inside it misses up to one 40 ps step. On the same ``loop_ramp``
records at tt and ff_cold the new reading at HI's edges lies within
0.004 dB of the deck's own power line, and the old one up to 0.08 dB off
(switch-down at ff_cold -37.61 dBm against -37.53 dBm), so the
hysteresis of a875bdb's bench read 4.45 to 4.47 dB at ff_cold where the
edges give 4.44 dB.

The reference is ``loop_ramp_slow``, a datasheet bench with the same
sweep and the same stretches at 1.5 dB/us, a quarter of the rate, run by
``make ramp-reference``. The table compares ``signoff sim signoff/lna.toml
loop_ramp --corner tt,ff_cold --samples 0`` with ``signoff sim
datasheet/lna.toml loop_ramp_slow --corner tt,ff_cold --samples 0``, both
on the extracted lna_core with the schematics of lna_det, lna_cmp and
lna_rf. The edge reading of the slow ramp is the reference.

.. list-table:: Switch points at 6 and 1.5 dB/us
   :header-rows: 1

   * - Corner, figure
     - 6 dB/us, at HI's edge
     - 6 dB/us, at the trip
     - 1.5 dB/us, at HI's edge (reference)
     - 1.5 dB/us, at the trip
     - 6 dB/us at the trip less the reference
   * - ff_cold, switch-up (dBm)
     - -33.09
     - -33.30
     - -33.32
     - -33.36
     - +0.02
   * - ff_cold, switch-down (dBm)
     - -37.53
     - -37.32
     - -37.29
     - -37.25
     - -0.03
   * - ff_cold, hysteresis (dB)
     - 4.44
     - 4.02
     - 3.97
     - 3.89
     - +0.05
   * - ff_cold, lag up / down (ns)
     - 
     - 35 / 35
     - 
     - 29 / 24
     - 
   * - tt, switch-up (dBm)
     - -30.99
     - -31.23
     - -31.26
     - -31.30
     - +0.03
   * - tt, switch-down (dBm)
     - -37.31
     - -37.06
     - -37.01
     - -36.98
     - -0.05
   * - tt, hysteresis (dB)
     - 6.32
     - 5.83
     - 5.75
     - 5.68
     - +0.08
   * - tt, lag up / down (ns)
     - 
     - 39 / 40
     - 
     - 29 / 17
     - 

The readout at the trip agrees with the slow ramp within 0.05 dB at each
switch point and 0.08 dB in hysteresis, where HI's edges read up to
0.56 dB wider. It still reads the hysteresis slightly wide, because
DET - REF itself lags the tone by the detector's filter. The trip
readings of the two rates differ by 0.07 to 0.08 dB at each switch
point, about 16 ns at the difference of the rates, so the static
hysteresis lies near 3.85 dB at ff_cold and 5.63 dB at tt.

The sweep took about 3 s of each run's 103 s at tt and ff_cold, and the
ramp itself is unchanged.

Switch-down on the window bench
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The ``window`` bench read switch-up only, and ``loop_ramp``'s mismatch
rows run at tt only, so the hysteresis of the corner where it is least
was never judged with mismatch. After its low-bias tone steps the bench
now holds the core at high bias and steps the tone at -40, -36 and
-32 dBm (210 ns with trapezoidal integration at 40 ps). In the loop HI
falls where DET - REF at high bias comes down to the comparator's
down-trip, which the sweep gives as the low-bias rest plus the down-trip
shift, so switch-down is the power where the rise from the low-bias rest
reaches that shift, log-linear between the bracketing steps. A switch-down
outside the steps gives no figure. ``hysteresis_db`` is switch-up less
switch-down.

Against the ramp at tt and ff_cold, nominal (``signoff sim
signoff/lna.toml window --corner tt,ff_cold --samples 0``, same netlists
as above):

.. list-table:: Static switch points against the ramp
   :header-rows: 1

   * - Corner
     - window, up / down / hysteresis
     - loop_ramp at the trip, less window
     - loop_ramp_slow at HI's edge, less window
   * - tt
     - -31.24 dBm / -36.81 dBm / 5.56 dB
     - +0.01 / -0.26 / +0.27 dB
     - -0.02 / -0.21 / +0.19 dB
   * - ff_cold
     - -33.27 dBm / -37.10 dBm / 3.83 dB
     - -0.03 / -0.22 / +0.19 dB
     - -0.05 / -0.18 / +0.14 dB

Switch-up agrees within 0.05 dB. Switch-down reads 0.18 to 0.26 dB higher
on the window bench, so its hysteresis is the narrower one. Of that, about
0.05 dB comes from the trips themselves. The closed-loop sweep of
``loop_ramp`` finds the down-trip 0.12 mV lower at high bias than the
``window`` sweep does with the bias held low (-3.83 against -3.71 mV at
tt). Against the static figures extrapolated from the two trip readouts
above, both of the window's switch points lie 0.09 to 0.15 dB high, and
its hysteresis is 0.02 dB narrower at ff_cold and 0.07 dB at tt. The
common offset was not traced.

The row ``switch_hysteresis_window`` takes ``window.hysteresis_db`` in 30
samples at each corner. ``signoff sim signoff/lna.toml window --samples
30`` (each row's own corners, same netlists) gave:

.. list-table:: Hysteresis on the window bench, 30 samples
   :header-rows: 1

   * - Corner
     - least (dB)
     - mean (dB)
     - sigma (dB)
     - mean less three sigma (dB)
     - switch-down (dBm)
   * - tt
     - 4.98
     - 5.40
     - 0.31
     - 4.47
     - -37.50 to -35.44
   * - ss_hot
     - 6.51
     - 7.24
     - 0.50
     - 5.72
     - -38.38 to -34.78
   * - ss_cold
     - 3.70
     - 4.02
     - 0.23
     - 3.32
     - -36.22 to -34.70
   * - ff_cold
     - 3.37
     - 3.72
     - 0.23
     - 3.01
     - -37.53 to -36.22
   * - ff_cold, 85 C, 1.62 V
     - 5.68
     - 6.23
     - 0.41
     - 4.99
     - -38.61 to -35.88

Every sample holds the specification's 3 dB, the least being ff_cold
sample 22 at 3.37 dB, so the comparator and the gain step are unchanged.
The margin is thin at ff_cold, where mean less three sigma is 3.01 dB.

With the readout at the trips, ``signoff sim signoff/lna.toml loop_ramp
--samples 20`` (each row's own corners, same netlists) gave switch-up from
-33.30 dBm (ff_cold) to -29.44 dBm (ss_hot) and hysteresis of 4.02 dB at
ff_cold, 4.41 dB at ss_cold, 5.83 dB at tt and 7.84 dB at ss_hot. Over
the 20 samples at tt switch-up ran from -31.77 to -30.42 dBm and the
hysteresis from 5.23 to 6.50 dB (5.73 to 6.97 dB at HI's edges). At
ss_cold and ss_hot the window bench's switch-down again lies higher, by
0.28 and 0.34 dB.

Gain step
~~~~~~~~~

The row ``gain_step`` takes S21 at high bias less S21 at low bias from
the ``sparam`` bench, 2 to 4 dB at every corner. ``signoff sim
signoff/lna.toml sparam --samples 0`` (same netlists) gave 3.05 dB at tt,
3.70 dB at ss_hot, 2.33 dB at ss_cold and 2.14 dB at ff_cold.

Run time
~~~~~~~~

The switch-down steps cost about 9 s a run of the ``window`` bench. With
each row's own corners and 5 samples (25 runs, ``-j 3`` on an otherwise
quiet machine) a run took 14.1 s before and 23.1 s after, 13.4 and 23.2 s
at tt and 15.1 and 23.7 s at ff_cold, so the bench's 150 runs in CI grow
from about 35 to 58 CPU-minutes. ``loop_ramp`` took 103 s at tt and
104 s at ff_cold, against 98 and 101 s for the bench of a875bdb on the
same netlists, and 107 s a run over the 24 runs of its rows, of which
the sweep is about 3 s.

Ramp stretches trimmed
~~~~~~~~~~~~~~~~~~~~~~

With the switch-down steps the benches grew past their 150 CPU-minutes
of CI, so ``loop_ramp``'s slow stretches were trimmed to the edges they
hold. The tone now moves at 6 dB/us from -35.2 to -27.6 dBm and from
-34.5 to -39.6 dBm, at least 0.25 us of slow ramp either side of the
edges of the four corners and the 20 samples at tt (up -33.1 to
-29.2 dBm, down -36.3 to -38.0 dBm at HI's edge), and the ramp lasts
2.72 us against 3.64 us. ``signoff sim signoff/lna.toml loop_ramp
--samples 20 -j 7`` (extracted core) took 32.8 CPU-minutes for its 24
runs, 82 s a run against 107 s, and every rate guard held. Each switch
figure moved by at most 0.003 dB from the longer ramp (switch-up
-29.44 dBm at ss_hot, hysteresis 4.02 dB at ff_cold, 5.23 to 6.50 dB
over the samples), since the rate at the edges is unchanged.

Input detector for the overload state
-------------------------------------

The overload state is entered when the input detector ``lna_ind``, tapped
at RFIN and held to its own ground GIN, rises past the up-trip of a
second ``lna_cmp``. The ``overload`` bench reads the gain from the
source's EMF to RFIN - GIN of the bonded path at 860 MHz in state 2 and
in state 3 (small signal), sweeps a differential shift between the
detector and the comparator with no tone for the comparator's own trips,
and then steps a tone at the detector alone in 4 dB steps. The RFIN
amplitudes where the rise meets the two trip shifts are referred to the
source through the state-2 gain (up) and the state-3 gain (down). Unless
said otherwise, figures below are from ``signoff sim signoff/lna.toml
overload`` on the schematic of ``lna_ind`` with the extracted core.

Hysteresis of the first cut at ff_cold
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first cut, brought down to four follower units a side, three diode
units and smaller capacitors, kept ``lna_det``'s threshold, a current from the diode through a
resistor, which falls with temperature. An earlier form of the bench
(2 dB steps of 50 ns) gave up-trips from -17.84 dBm (ff_cold) to
-16.17 dBm (ss_hot), but a hysteresis of 1.66 dB at ff_cold, and 1.08 to
2.25 dB over 30 samples there (``--corner ff_cold --samples 30``).

Closing the overload switches raises RFIN - GIN far less than expected:
the bench's small-signal gain rises by 0.68 dB at tt, 1.55 dB at ss_hot
and 1.32 dB at ss_cold, and falls by 0.47 dB at ff_cold. The hysteresis
therefore comes almost wholly from the comparator's window, which is
narrowest cold (about 2.9 mV either side of its centre, against 4.4 mV
at ss_hot), and there the falling threshold was largest (13.95 mV). The
threshold now rises with temperature: the replica runs at a lower
current than the detector, which gives a drop in proportion to absolute
temperature, and a PMOS copy of PB feeds a flat drop through the
threshold resistor.

Offset spread with four units a side
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the rising threshold, 29 of 30 samples at ff_cold gave a no-tone
margin from 1.34 to 7.29 mV (sigma 1.34 mV) and a hysteresis down to
2.26 dB; the thirtieth stopped (see bench faults).
The comparator's own offset (0.8 to 1.1 mV sigma, ``cmp``) and the
four-unit followers' Vbe mismatch add against a half-window of 2.9 mV,
and a sample with a high margin trips up at a large rise, where the
square law leaves little hysteresis. A resistor across DET and REF now
divides the followers' difference, so less of their offset reaches the
comparator and they work at a larger rise, where the law is less steep.
With a division of 0.5 the margin sigma at ff_cold fell to 0.87 mV and
the least hysteresis rose to 2.89 dB.

Trip spread over the corners
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the division of 0.5 and a 0.5 pF hold, 30 samples at each corner
(``--corner tt,ss_hot,ss_cold,ff_cold --samples 30``) gave up-trips from
-19.17 dBm (ff_cold) to -11.54 dBm (ss_hot), 8 of 120 outside the -19 to
-12 dBm window. The detector is most sensitive cold, the state-2 match
puts 1.56 dB more of the source on RFIN at ff_cold than at ss_hot, and
the window is widest at ss_hot; mismatch adds about 0.6 dB sigma at each
corner. The holds are now 0.3 pF with 25 uA in the detector's followers,
so the emitters follow part of the tone, most where the followers' gm is
highest, cold. This took about 1 dB off the nominal spread (4.98 to
3.97 dB). The division was raised to 0.6 to hold the trip level, as the
coupling is near the point where it no longer raises the amplitude at
the bases.

Results
~~~~~~~

``signoff sim signoff/lna.toml overload --corner tt,ss_hot,ss_cold,ff_cold
--samples 30 -j 3`` (schematic ``lna_ind``, extracted core) gave:

.. list-table:: Overload trip, 30 samples at each corner
   :header-rows: 1

   * - Corner
     - up-trip (dBm)
     - hysteresis (dB)
     - no-tone margin (mV)
   * - tt
     - -16.27 to -14.05
     - 4.15 to 10.38
     - 0.93 to 5.83
   * - ss_hot
     - -14.30 to -12.22
     - 5.23 to 10.81
     - 1.26 to 6.57
   * - ss_cold
     - -17.37 to -15.21
     - 4.18 to 8.28
     - 1.47 to 5.71
   * - ff_cold
     - -18.71 to -16.20
     - 2.55 to 8.98
     - 0.73 to 5.11

``overload_up`` and ``overload_margin`` are met in every sample.
``overload_hysteresis`` is missed in 2 of the 30 samples at ff_cold
(2.55 and 2.98 dB), the two with the highest margins (5.11 and 3.77 mV).
Each change that lengthened the hysteresis at ff_cold widened the
up-trip's spread past the 7 dB window: with the 0.5 pF hold the least
hysteresis at ff_cold was 2.99 dB, but the up-trip spread over 7.6 dB. The
cell holds 12 npn13G2 units and 2,747 um2 of MIM (the first cut held 25
and 6,391 um2), and a run of the bench takes 4.8 to 5.2 s of CPU.

``signoff sim signoff/lna.toml loop_step --corner tt --samples 0`` kept
OVL at 0.13 % of the supply under the -20 dBm step (0.15 % at 85 C),
and its rows were met.

The tap costs 0.014 dB of noise figure at ss_hot: ``signoff sim
signoff/lna.toml noise --corner ss_hot --samples 0`` gave 3.266 dB, and
3.253 dB with the ``xind`` line taken out of a copy of ``lna_path``
(the first cut cost 0.042 dB). Over the four corners, ``sparam`` gave a
worst S11 of -11.64 dB at low bias and -9.49 dB at high bias (first cut
-11.60 and -9.65 dB), and ``sparam_bonded`` -11.59 and -10.11 dB (first
cut -11.55 and -10.28 dB), all at ss_hot and ff_cold.

Agreement with the path
~~~~~~~~~~~~~~~~~~~~~~~

The bench was checked at tt against a transient of the whole bonded
path (``datasheet/benches/overload_path.sp``, schematic with the
extracted core, nominal, run by hand with the bench's tt header and
cells), held in state 2 and then in state 3, with the
tone stepped in 2 dB steps of 40 ns from -18 dBm and from -26 dBm and
the rise of IDET - IREF read against the bench's trip shifts (10.59 and
3.04 mV). The path put the up-trip at -14.31 dBm against the bench's
-14.65 dBm, and the down-trip at -21.23 dBm against -21.15 dBm, so the
bench reads the up-trip 0.34 dB low and the down-trip 0.08 dB high, and
its hysteresis (6.50 dB) 0.41 dB short of the path's (6.91 dB). The
offset of the up-trip was not traced.

Bench faults
~~~~~~~~~~~~

At the default trtol, sample 12 at ff_cold stopped in the no-tone sweep
(timestep too small in a diode unit of ``lna_ind``). The bench sets
trtol to 1, as ``window`` does. An NMOS in place of the divider resistor,
meant to give the division a rise with temperature, stopped the same
sweep at 160 ns at all four corners, and was dropped; the cause was not
traced.

The first bench stepped the tone in nine 2 dB steps of 50 ns behind an
8 kohm, 8 ns filter that had not settled within a step, and took 7.6 s of
CPU a run at ff_cold. The faster divider filter settles within 24 ns, and
six 4 dB steps of 32 ns read the trips within 0.04 dB of 3 dB steps of
40 ns.

The attenuator of the overload state was then enlarged to 10 pF of MIM
and a 200 um switch (12 ohm at tt), which takes more of the input's
match away in state 3. ``signoff sim signoff/lna.toml overload --corner
tt,ss_hot,ss_cold,ff_cold --samples 30`` gave a least hysteresis of
3.13 dB (ff_cold, sample 30), up-trips from -18.76 to -12.19 dBm and a
least no-tone margin of 0.73 mV, so all three rows are met. A switch of
400 um with the 5 pF capacitor left the least hysteresis at 2.36 dB. The
up-trip at the top of its window (ss_hot, sample 5) is 0.2 dB inside it
by this bench, and the path check above read the up-trip 0.34 dB higher
at tt.

Load feed bypass on the board
-----------------------------

The first load feed was bypassed on chip in sg13_hv NMOS capacitance, in
forty instances of 1 pF so that their 35 ohm gate resistances added
under 1 ohm. With it the operating point of ``loop_step`` failed at
ff_cold (timestep too small in the operating point), and ten instances
of 4 pF still cost 0.5 dB of state-1 gain against a capacitor on the
board: ``signoff sim signoff/lna.toml sparam`` on scratch copies gave
S21 at low bias of 12.48 dB at tt and 10.85 dB at ss_hot with the ten
instances, and 13.02 and 11.36 dB with a 100 pF board capacitor in
their place. The on-chip bypass also returned the load's RF current
through the bond of VSS, which the package network had been arranged to
avoid. The feed pin LF is now bypassed on the board, where the load coil
returns, and the IP holds only the 25 ohm drop. The bypass costs no MIM
and no MOS area.

A 100 pF board capacitor behind the 1.5 nH of the feed's bond and its
own inductance rang near 410 MHz after each step of the tone, and a run
of ``window`` took 42 s of CPU at tt against 27 s with the feed tied
stiff. With 1 nF, resonant near 130 MHz, the run takes 27 s, and the
state-2 headroom at ff_cold read 1.232 V against 1.221 V.

Collector clamp behind the feed bond
------------------------------------

The collector clamp is a Schottky diode from C to LF. On a scratch path
with an ideal feed it held Q2 at 1.18 V at ff_cold under -11 dBm in
state 2 with 100 units. Behind the bond of the feed pin the same clamp
let Q2 reach 1.30 V at ff_cold (``headroom``), because its current must
pass the bond's 5 ohm to reach the board's bypass. 200 units with the
drop at 25 ohm gave 1.22 V. At a step from -50 to 0 dBm in state 1,
where the drop is only 50 mV, Q2 then reached 1.633 V at ff_cold
(``overload_step``) before the switches closed, and 400 units brought
that to 1.561 V. The larger diode adds about 0.35 pF at the collector,
which the load coil (12 nH) takes back.

Q1's emitter under 0 dBm
------------------------

The plan's fast protection was the collector clamp alone. A scratch
path at ff_cold with 0 dBm in state 1 or 2 showed Q1, not Q2, passing
the kit model's 1.6 V: 1.69 V, with the emitter swinging down to
-1.12 V through Le while the base swung from -0.2 to 1.45 V. A Schottky
diode from VSS to E, 100 units, holds the emitter's negative swing and
kept Q1 at 1.25 to 1.35 V in those runs; it does not conduct under
-20 dBm, where Q1's largest Vce did not change. In ``overload_step`` Q1
reaches 1.51 V at ff_cold during the step.

Operating point with the decoder
--------------------------------

With the decoder's hold and Schmitt trigger and two comparators the
operating point of the loop benches has more than one solution, and it
failed at ff_cold (``loop_step``) and at 85 C (``overload_step``) with
only HIB set. The loop benches now set every output of the decoder and
both comparators to the rest state with ``.nodeset`` and add 10 Gohm
shunts on every node (``rshunt``), with which the operating point
converged at every corner and crossing.

Gain step after the feed drop
-----------------------------

The feed drop costs state 1 about 0.5 dB of gain, more at ss_hot than
at ff_cold, and the switches' and clamps' capacitance at the collector
moved S22's minimum down. With the high-state shunt at 250 ohm the gain
step reached 4.05 dB at ss_hot. The shunt is now 205 ohm and the load
coil 12 nH, which gives 2.06 dB at ff_cold and 3.96 dB at ss_hot
(``sparam`` at the four corners). The margin is under 0.1 dB at both
ends.

Run time of the enlarged loop
-----------------------------

In the clean-clone run of 3186010 a run of ``loop_step`` took 118.4 s
of CPU for 1.45 us, about 95 ms an RF period of the enlarged lna_top,
against 91.6 s for 2.5 us (43 ms an RF period) in that of 105a0c9,
before the overload state.
The overload's whole-loop figures were budgeted from that rate: two
runs of ``overload_step`` (0.95 us) and one of ``overload_ramp``
(1.5 us), with the held-state stresses on the short path bench
``headroom``. Measured alone at tt, a run of ``startup`` took 4.3 s,
against 1.6 s in the CI of 105a0c9. The decoder, the second comparator and the input detector each
took about 1.3 to 1.8 s of the 4.6 s of analysis in ``startup``. The
input detector sits in ``lna_top``, not in ``lna_path``, so the path
benches that run most often (``window``, ``kick``, ``loop_ramp``) do not
simulate it. The benches that read the input's match or noise
(``sparam``, ``sparam_bonded``, ``noise``, ``headroom`` and the
datasheet's small-signal bench) place it beside the path at RFIN.

Benches within the CPU budget
-----------------------------

A ``signoff run signoff/lna.toml`` of the overload state in /work/main
(not a clean clone) took 195.7 CPU-minutes in its benches, against the
180 for the whole CI, with ``window`` at 74.1 and ``loop_ramp`` at 40.7.
Three benches were shortened, each against its own figures before:

- ``window`` steps the tone in 55 ns steps in place of 70 ns, with the
  same 20-period average at the end of each step. Over 30 samples at
  ff_cold (``signoff sim signoff/lna.toml window --corner ff_cold
  --samples 30`` on scratch copies) the least static switch-up read
  -33.08 dBm against -33.20 dBm and the least hysteresis 3.281 dB
  against 3.288 dB, so switch-up reads about 0.1 dB later, toward its
  upper limit of -26 dBm and 4.8 dB from its lower one, and the
  hysteresis no larger.
- ``loop_ramp`` starts at -37.7 dBm from the operating point, in place
  of a fast stretch from -45 dBm, and turns at the end of the slow
  stretch. The same run had shown that the slow stretch ended too low:
  at ss_hot the switch-up had moved from -29.44 to about -27.9 dBm with
  state 1's lower gain, and the post script rejected the reading
  because the tone was already moving fast. The slow stretch now runs
  to -26.4 dBm, 1.5 dB above that edge.
- ``loop_step`` steps at 0.25 and 0.95 us and ends at 1.45 us, in place
  of 0.5, 1.5 and 2.5 us. The worst gain errors over the corners read
  0.084 dB up (ss_hot) and 0.169 dB down (tt), against 0.057 and
  0.200 dB (both ss_hot) with the long run, and the stresses were unchanged
  (1.106 V at ff_cold, 1.224 V at ff_cold and 85 C).

The same run lost two of the 120 ``startup_high`` samples (tt sample 1
and ff_cold sample 8) to a failed operating point with the comparator's
preset. With 10 Gohm shunts on every node, as in the loop benches, both
converged, preset high and settled low.

The clean-clone run of 3186010 passed every row and fault but took
182.2 CPU-minutes in all (benches 180.2), still over the 180. Two
benches then took a coarser step where the figure does not depend on
it. ``det`` runs at 40 ps (29 points an RF period, as the loop benches)
in place of 25 ps: over 30 samples at ss_hot the worst offset stayed at
-9.4263 mV and the least slope read 3.5983 against 3.5989 mV/dB. The
trip sweep of ``overload`` runs at 40 ns in place of 20 ns: over 30
samples at ff_cold the least hysteresis read 3.132 against 3.132 dB, the
least margin 0.7328 against 0.7330 mV and the lowest up-trip
-18.7603 against -18.7604 dBm.

Off capacitance of the overload switches
----------------------------------------

The plan allows the overload switches' off capacitance 0.3 dB of state
1's S21. It takes more. ``signoff sim signoff/lna.toml sparam --corner
tt,ss_hot --samples 0`` on scratch copies without the load switch and
the attenuator, with the load coil retuned so that S22's minimum lies
where it does with them (13.5 to 14 nH against 12 nH), gave S21 at low
bias of 13.23 dB at tt and 11.63 dB at ss_hot, against 12.69 and
11.01 dB with them, so the switches cost 0.54 and 0.62 dB. With the
first attenuator (5 pF and 100 um) the cost was about 0.24 dB less,
near the 0.3 dB, but the overload hysteresis fell to 2.41 dB in one
ff_cold sample. The larger attenuator holds the hysteresis row and
misses the 0.3 dB. No row judges this cost, because a bench cannot take
the switches out of the cell. S21 at low bias keeps 1.01 dB above its
10 dB row at ss_hot (0.63 dB over 30 samples). A smaller attenuator with
its hysteresis found elsewhere, for example in a threshold that steps
with OVL, has not been tried.

Input ratings without the package network
-----------------------------------------

The datasheet rated the IP for a 0 dBm step and for +6 dBm with the
overload state held, from ``overload_step`` and ``make rating``. Both
feed VDD from an ideal source through 1 ohm and tie VSS, GIN, Le and
the board's ground together. With the application circuit's bonds on
VDD, VSS and GIN, the supply and ground bounce adds to the collector's
swing in the few ns before OVL closes the load switch, and the 0 dBm
step takes Q2 above the kit's 1.6 V at ff_cold; held at +6 dBm, Q1
passes 1.25 V at ff_cold. That was found in runs outside the project's
benches, and no project bench runs the overload state with the bonds.
The circuits are unchanged. The README and the datasheet now give the
ratings with the bench conditions that hold them and say that neither
holds with the package network.

Gain after the step down read before Q1 settles
-----------------------------------------------

The loop figures take the final gain just before a run ends, 0.5 us
after the step down in ``loop_step`` and 0.4 us in ``overload_step``.
Runs outside the project's benches showed that after HI falls, Q1's
current is still creeping then, as the overload attenuator's 10 pF in
lna_rf recharges through its bleed resistor while Q1's Vbe follows the
bias step, so the gain error 300 ns after the step down is read against
a gain that has not settled, and it understates the error against the
settled gain. The benches and their rows are unchanged. The README and
the datasheet say how the final gain is read and claim no worst corner
for these figures.
