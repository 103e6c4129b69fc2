SisDynBiasLNA
=============

SisDynBiasLNA is an 860 MHz low-noise amplifier for the receiver of a
sub-GHz radio on IHP SG13G2. A cascode npn13G2 stage with inductive
degeneration runs at 2 mA for a low noise figure. When a strong signal
arrives, an envelope detector on the cascode collector trips a
hysteretic comparator, which steps the bias mirror's reference 1:5, and
the stage runs near 10 mA, where its IIP3 is higher. A third state
protects the stage from strong inputs (up to 0 dBm with the supply fed
through 1 ohm and the grounds tied, but not with the package network's
bonds): a second detector at RFIN
trips a second comparator, and a switch across the load and a shunt
across Q1's input take the gain down by about 20 dB. The input match is
centred between the first two states, so it needs no retuning. The bias
loop is continuous time and has no clock and no logic cells. A small
decoder of static CMOS gates turns the two comparators into the bias
step, the overload switches and the flags.

.. code-block:: text

    RFIN ─ Cblk ─ FEED ─ Lg ─ B ┌────── lna_core ─────────┐  C ─┬─ Lload ─ board feed ─ LF ─ 25 ohm ─ VDD
     │                          │ Q1 + Cbe, Q2 cascode    ├─────┼─ Rc, switched Rc, clamp, load switch ─ LF
     │                          │ Qref mirror, Rb, Rref   │     ├─ Cout ─ RFOUT
     │                          │ PMOS reference + switch │     └─ lna_det ── DET, REF ── lna_cmp ── UP ──┐
     │                          └──┬─────────┬────────────┘                                            │
     │                             E         IBIAS, PB ◄──── HIB ──── lna_ctl ◄────────────────────────┤
     │                             Le                                 │  └── HI, OVL, OVLB              │
     │                        board ground                            │                                 │
     └─ 260 fF ─ lna_ind (on GIN) ── IDET, IREF ── lna_cmp ── OVER ───┘                                 │

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - RFIN
     - input
     - RF input from a 50 ohm source, DC blocked inside by Cblk
   * - FEED
     - output
     - Cblk's output, to Lg
   * - B
     - input
     - Q1's base, from Lg
   * - E
     - ground
     - Q1's emitter, to Le and through it to the board's ground, apart from VSS
   * - C
     - input
     - the cascode's collector, fed from the board's feed node through Lload
   * - LF
     - output
     - the load feed, VDD less 25 ohm (0.25 V at 10 mA), to the board's feed node, which is bypassed on the board
   * - RFOUT
     - output
     - RF output into 50 ohm, DC blocked by the L-match capacitor
   * - VDD
     - supply
     - 1.62 to 1.98 V
   * - VSS
     - ground
     -
   * - GIN
     - ground
     - the input detector's own ground, bonded beside the input's ground
   * - IBIAS
     - input
     - 50 uA reference current drawn out of the pin, constant over temperature
   * - HI
     - output
     - bias state, high in the 10 mA states (2 and 3), CMOS levels on VDD
   * - OVL
     - output
     - high in the overload state (3), CMOS levels on VDD

Application circuit
-------------------

The coils, the feed bypass and the supply's decoupling are placed on
the board. Each coil's value takes in the bond and board path of its
own pins. The bonded rows (``sparam_bonded``) and the state gains that
``overload`` takes from two bonded copies of the path assume the package
network below; every other testbench feeds VDD through 1 ohm and ties
the grounds together (see "Operating conditions"). The IP carries
no supply decoupling of its own, so the board's supply must be stiff at
860 MHz where the VDD bond lands.

.. list-table::
   :header-rows: 1

   * - Part
     - Between
     - Value
   * - Lg
     - FEED and B
     - 16 nH, Q of 10 at 860 MHz
   * - Le
     - E and the board's ground
     - 1 nH, Q of 10, with E's bond
   * - Lload
     - the board's feed node and C
     - 12 nH, Q of 10, with C's bond
   * - feed bypass
     - the board's feed node and the board's ground
     - 1 nF with 0.2 ohm, placed so that the LF bond, the trace and the capacitor's own inductance stay at or below 1.5 nH
   * - GIN bond
     - GIN and the board's ground, beside the input's ground
     - 1 nH and 0.1 ohm
   * - VDD bond
     - VDD and the board's supply
     - 1 nH and 0.1 ohm
   * - VSS bond
     - VSS and the board's ground
     - 1 nH and 0.1 ohm
   * - supply decoupling
     - the board's supply and ground, at the landing of the VDD bond
     - low impedance at 860 MHz
   * - reference
     - IBIAS
     - 50 uA current sink

Le returns to the board's ground apart from VSS, and Lload to the
bypassed feed node apart from VDD, so neither coil's RF current crosses
the bonds of VDD and VSS. The IP's 25 ohm drop feeds that node from VDD
through LF. Returned through VSS, Le's current put the bond in
the emitter's path, and the least mu fell to 0.927 at ff_cold near
420 MHz (see the design notes, "Degeneration returned through VSS").

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Value
   * - Supply
     - 1.62 to 1.98 V, fed through 1 ohm, or with VDD and VSS bonded through 1 nH and 0.1 ohm each in the bonded testbench
   * - Temperature
     - -40 to 85 C
   * - Reference current
     - 50 uA out of IBIAS
   * - Source and load
     - 50 ohm
   * - External coils
     - Lg 16 nH, Le 1 nH, Lload 12 nH, each with a Q of 10 at 860 MHz, and the feed bypass of 1 nF behind 1.5 nH

The coils stay outside the drawn core. The testbenches model each one as
an inductor in series with the resistance that gives its Q, so the
resistance carries the DC current and makes thermal noise.

Every testbench feeds VDD from an ideal source through 1 ohm and ties
VSS, GIN, the board's ground and Le to the same node, except
``sparam_bonded`` and the two path copies of ``overload``, which take
the package network below. ``sparam_bonded`` places 1 nH in series
with 0.1 ohm between VDD and a stiff board supply and between VSS and the board's
ground, and between GIN and the board's ground, as bond wires would,
and returns Le to the board's ground and Lload to the board's feed
node. Its rows hold S11, S21, S22 and mu in both states at
every corner to the same limits as the unbonded rows, and S22 to at
most -10 dB. Longer bonds than 1 nH have not been simulated. In the
clean-clone ``.ci/run`` of commit 1099a9e (transistors, extracted core)
the least favourable corners gave S21 11.02 dB (low bias, ss_hot), S11 -9.91 dB
(high bias, ff_cold) and S22 -11.16 dB (high bias, ff_cold), and the
least mu from 0.5 to 2 GHz was 1.20 (low bias, ff_cold). Outside that
band the least mu, about 1.0005, lies at the sweep's 50 MHz edge, where
mu is about 1/abs(S22).

Operation
---------

With no input, DET rests below REF by the threshold drop of the
replica, the comparator holds HI low, and Q1 carries 2 mA. The detector
follows the collector's envelope, and DET rises by about V_T ln I0(A/V_T)
for a collector amplitude A. Once DET - REF passes the comparator's
up-trip, HI rises, the PMOS switch adds 0.8 mA to the 0.2 mA reference,
and Q1 settles at 10 mA. A second PMOS switch lowers the collector
shunt in the high state, so the cascode's swing under a strong tone
stays within the npn13G2's 1.25 V. The gain rises by 2 to 4 dB (3.1 dB at tt), so the
loop holds itself high, and it falls back only when the input drops
below the switch-down power, which lies lower by the gain step plus the
comparator's hysteresis. After power-up with no input the loop settles
low at every corner and mismatch sample.

.. list-table::
   :header-rows: 1

   * - State
     - Entered when
     - Bias
     - Collector and input
     - HI, OVL
   * - 1, low noise
     - no input, or below the switch-down
     - 2 mA
     - 250 ohm shunt
     - low, low
   * - 2, linear
     - DET - REF above its up-trip, -38 to -26 dBm
     - 10 mA
     - second shunt on, gain 2 to 4 dB above state 1
     - high, low
   * - 3, overload
     - IDET - IREF above its up-trip, -19 to -12 dBm
     - 10 mA
     - 12 ohm switch across the load, 12 ohm and 10 pF across Q1's input
     - high, high

The load is fed from LF, 25 ohm below VDD, so in state 2 the collector
rests 0.25 V lower and its swing has that much more room before Q2
reaches 1.25 V. Above that swing a Schottky clamp from C to LF holds
the collector within one RF period, with no detector in its path, and a
second Schottky clamp from VSS to E holds Q1's emitter when a strong
input drives it below ground. Neither conducts under the -20 dBm tone.

The input detector is tapped at RFIN through 260 fF and holds to its
own ground pin GIN. Once IDET - IREF passes the input comparator's
up-trip, the decoder raises OVL and HI together, closes the load switch
and the shunt across Q1's input, and keeps the 10 mA bias of state 2.
State 3 has priority over the collector comparator. When OVL falls the
decoder holds the state-2 request for about 50 ns, so the IP leaves
state 3 through state 2 and only the collector comparator takes it on
to state 1. Closing the switches takes the input's match away, and the
voltage at RFIN for a given source power changes with it, so the
input detector's hysteresis counts that change.

Input ratings
~~~~~~~~~~~~~

``make rating`` holds the overload state through the path's control
pins and steps the tone from 0 to +12 dBm in 3 dB steps of 60 ns,
reading the largest Vce of every npn13G2 over the last 30 ns of each
step (transistors, extracted core, run on commit 1099a9e). It and
``overload_step`` feed VDD from an ideal source through 1 ohm and tie
VSS, GIN, Le and the board's ground together. So fed, every Vce stays
at or below 1.25 V up to +6 dBm at every corner and at ff_cold with
85 C (1.176 V at ff_cold), and +9 dBm takes Q2 to 1.293 V at ff_cold. Up
to +12 dBm every Vce stays at or below 1.435 V, under the kit model's
1.6 V. A step from no signal to 0 dBm, before the switches close, takes
the largest Vce to 1.571 V at ff_cold (``overload_step``); steps to
higher inputs have not been simulated. So fed, the IP is rated for
0 dBm that arrives at once and for +6 dBm once the overload state holds.

With the application circuit's package network, VDD, VSS and GIN each
bonded through 1 nH and 0.1 ohm, the supply and ground bounce on the
bonds adds to these stresses. The 0 dBm step then takes Q2 above the
kit's 1.6 V at ff_cold, and +6 dBm held takes Q1 above 1.25 V at
ff_cold. Neither the 0 dBm step rating nor the +6 dBm held rating holds
with the package network, and no project testbench runs the overload
state with the bonds, so this datasheet gives no input rating for the
bonded IP. The specification names no input above -20 dBm.

.. list-table::
   :header-rows: 1

   * - Input, overload state held, supply through 1 ohm, grounds tied
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_cold, 85 C
   * - 0 dBm
     - 0.929 V
     - 0.941 V
     - 0.976 V
     - 1.109 V
     - 1.177 V
   * - +3 dBm
     - 0.914 V
     - 0.941 V
     - 0.976 V
     - 1.085 V
     - 1.116 V
   * - +6 dBm
     - 0.942 V
     - 0.940 V
     - 0.976 V
     - 1.176 V
     - 1.087 V
   * - +9 dBm
     - 0.990 V
     - 1.038 V
     - 0.975 V
     - 1.293 V
     - 1.155 V
   * - +12 dBm
     - 1.101 V
     - 1.296 V
     - 1.100 V
     - 1.435 V
     - 1.271 V

State 2 compresses where the collector clamp starts to act: its gain
falls 1 dB below its value at -30 dBm at -15.87 dBm at tt, and between
-15.98 dBm (ss_hot) and -13.57 dBm (ss_cold) over the corners
(``headroom``). A blocker above that level compresses until the
overload state takes over, between -18.8 and -12.2 dBm.

Electrical characteristics
--------------------------

Each figure below names its testbench and says whether it comes from
the transistors or from the model. Every testbench that holds lna_core
simulates its extracted layout (capacitance only, gate fingers merged),
and lna_rf, lna_det, lna_cmp, lna_ind and lna_ctl stay schematic. The corners are tt (1.8 V,
27 C), ss_hot (1.62 V, 85 C), ss_cold (1.62 V, -40 C) and ff_cold
(1.98 V, -40 C), with the kit's worst- or best-case resistors,
capacitors and HBTs as the specification's corners set them. Mismatch
samples use the kit's statistical models with fixed seeds.
The noise figure takes the source at 290 K and counts the 50 ohm load's
own noise at RFOUT, which the usual two-port definition leaves out. At
ss_hot the load adds 0.25 dB (``noise`` bench, extracted core, read
with ``print all``; see the design notes, "Noise at ss_hot against the
3.0 dB stretch goal").

The Vce figures of ``headroom`` and ``overload_step`` in the overload
table are taken with VDD fed through 1 ohm and the grounds tied (see
"Input ratings" for what the package network changes). ``loop_step``
and ``overload_step`` take the final gain just before the run ends,
0.5 us and 0.4 us after the step down. Q1's current is still settling
then, so the gain errors after the step down understate the error
against the settled gain, and no worst corner is claimed for them.

``make datasheet`` writes the tables below with ``datasheet/build.py``.
The small-signal and stress tables come from its own runs of
``datasheet/lna.toml``. The linearity, loop and area figures are read
from the folders of a whole ``signoff run`` of both configurations, here
the clean-clone ``.ci/run`` of commit 1099a9e, whose circuits, layout
and testbenches are those of this datasheet. The model's records at tt
are in ``doc/records/``.

.. include:: datasheet_tables.rst

Curves
------

.. image:: plots/sparam.png

.. image:: plots/noise.png

.. image:: plots/twotone.png

.. image:: plots/iip3_current.png

The IIP3 against Q1's current is taken at tt with the high state's
network held (``make record-iip3-current``): the model at each current,
and the transistors' two-tone transient on the extracted core with
IBIAS stepped from 10 to 50 uA. The model's two third-order terms, g3
acting directly and g2 mixing through the impedances at the difference
and sum frequencies, nearly cancel near 3 mA. Both the model and the
transistors peak there (-1.70 dBm at 3.5 mA, -0.80 dBm at 3.17 mA), dip
towards 5 mA and rise again to the high state, and both are steep at
the low state's 2 mA.

.. image:: plots/step.png

.. image:: plots/ramp.png

Behavioural model
-----------------

``model/lna.va`` is the IP's behavioural model for OpenVAF, continuous
time only, with the IP's pins. ``make model`` compiles it into
``build/model/lna.osdi``, and ngspice loads it with the ``osdi`` command
and takes it on an ``N`` instance line:

.. code-block:: text

    osdi build/model/lna.osdi
    .model lna_model lna gain_low=13.46 gain_high=16.49 ...
    nlna rfin rfout vdd 0 ibias hi lna_model

``model/va_parameters.py`` writes the ``.model`` card from the
``parameters.json`` that the ``model`` testbench leaves in its run
folder at each corner. The testbench takes the figures from short runs
of the blocks through the corner's models and the extracted lna_core,
and the IIP3 of each state from the Volterra routine
(``model/volterra.py``), which solves the degenerated stage with its
base and emitter networks at every mixing frequency of the two tones.
The model blends every element of the signal path with the bias state
s, which is 0 in the low state and 1 in the high state.

.. list-table:: Model parameters (suffix ``_low`` or ``_high`` for each bias state)
   :header-rows: 1

   * - Parameter
     - Meaning
   * - ``gain``
     - S21 at 860 MHz, dB
   * - ``rin``, ``xin``
     - input impedance at 860 MHz, ohm, as a series resonance with ``lg``
   * - ``rout``, ``xout``
     - output impedance at 860 MHz, ohm
   * - ``rt``, ``xt``
     - RFOUT voltage over the collector current at 860 MHz, ohm
   * - ``iip3``
     - IIP3 at 840 and 880 MHz, dBm, set by the cubic term of a tanh law
   * - ``current``
     - Q1's current, A, drawn from VDD
   * - ``det_offset``, ``det_slope``, ``det_vt``
     - DET - REF at rest (V), its slope at a 66 mV collector envelope
       (V/dB) and the rectifier's voltage scale (V)
   * - ``trip_up``, ``trip_down``, ``cmp_delay``
     - comparator trip points on DET - REF (V) and its delay (s)
   * - ``tau_up``, ``tau_down``
     - time constants of the bias state after HI rises and falls (s)
   * - ``hold_state``
     - -1 runs the loop, 0 and 1 hold the low and the high state

The model has no noise, no temperature dependence of its own (a corner
is a parameter set) and no phase of S21. Its IIP3 at high bias agrees
with the two-tone transient of the transistors to the figure in the
linearity table, and the records of ``make records`` (``doc/records/``)
give its two-tone sweep, loop ramp and step response at tt.

Layout
------

lna_core is drawn by ``layout/lna_core.py`` from the kit's fixed npn13G2
cell and its PCells, and is clean in DRC and LVS. Its area is given
above. Q1 and Qref share one common-centroid row with a dummy at each
end. Q1's emitters meet on a Metal4 and Metal5 bus fed at the row's
centre, where the E port lies, and Qref's on a narrower bus that meets
the VSS port beside it. Rref and Rb are each one bent rppd of five and two
unit lengths, and the PMOS mirrors are arrays of unit devices.

.. image:: ../layout/lna_core.png
