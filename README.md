# SisDynBiasLNA

SisDynBiasLNA is an 860 MHz low-noise amplifier IP for a sub-GHz receiver on IHP SG13G2. A cascode npn13G2 stage with inductive degeneration runs at 2 mA for a low noise figure. When a strong signal arrives, an envelope detector on the cascode collector trips a hysteretic comparator, and the comparator steps the bias mirror's reference 1:5, so the stage runs near 10 mA, where its IIP3 is higher. A third state protects the stage from strong inputs (up to 0 dBm with the supply fed through 1 ohm and the grounds tied, but not with the package network's bonds): a detector tapped at RFIN trips a second comparator, and a switch across the load and a shunt across Q1's input take the gain down by about 20 dB. A collector clamp and an emitter clamp act within the RF period, before any detector. The input match is centred between the first two states and needs no retuning. Every block is transistor level, and the loop is continuous time, with no clock. A decoder of a few static CMOS gates, drawn in transistors, turns the two comparators into the bias step, the overload switches and the flags.

```
 RFIN ─ Cblk ─ FEED ─ Lg ─ B ┌────── lna_core ─────────┐  C ─┬─ Lload ─ board feed ─ LF ─ 25 ohm ─ VDD
  │                          │ Q1 + Cbe, Q2 cascode    ├─────┼─ Rc, switched Rc, clamp, load switch ─ LF
  │                          │ Qref mirror, Rb, Rref   │     ├─ Cout ─ RFOUT
  │                          │ PMOS reference + switch │     └─ lna_det ── DET, REF ── lna_cmp ── UP ──┐
  │                          └──┬─────────┬────────────┘                                            │
  │                             E         IBIAS, PB ◄──── HIB ──── lna_ctl ◄────────────────────────┤
  │                             Le                                 │  └── HI, OVL, OVLB              │
  │                        board ground                            │                                 │
  └─ 260 fF ─ lna_ind (on GIN) ── IDET, IREF ── lna_cmp ── OVER ───┘                                 │
```

## Results

Every figure below comes from `signoff run signoff/lna.toml` in a clean-clone `.ci/run` of this cut (commit 1099a9e), on the transistors with the kit's models. lna_core is the extracted layout (capacitance only, gate fingers merged), and lna_rf, lna_det, lna_cmp, lna_ind and lna_ctl are schematics. Worst is the least favourable of the four corners (tt, ss_hot, ss_cold, ff_cold), and the mismatch rows take 30 fixed-seed samples (20 for the locked loop_ramp rows) at the corners named. The model rows are marked model: their figures come from the Volterra routine and the behavioural model, with parameters that the `model` bench extracts from the blocks at the same corner. The bonded rows place 1 nH and 0.1 ohm in series with VDD, VSS and GIN, return Le to the board's ground and Lload to the board's feed node, which the 1 nF bypass holds behind the feed pin's 1.5 nH. The overload rows hold state 2 or state 3 through the path's control pins (`headroom`), judge the input comparator's trips on a short bench with the package network (`overload`), or close the whole loop (`overload_step` at tt and ff_cold, `overload_ramp` at tt). `make rating` (outside CI) steps the held overload state from 0 to +12 dBm at every corner for the input rating. `headroom`, `overload_step` and `make rating` feed VDD from an ideal source through 1 ohm and tie VSS, GIN, Le and the board's ground together, and their Vce figures are marked so below; with the application circuit's bonds the 0 dBm step and the +6 dBm held rating both fail at ff_cold (datasheet, "Input ratings"). The step-down gain errors take the final gain just before the run ends, 0.5 us after the step in `loop_step` and 0.4 us in `overload_step`, while Q1's current is still settling, so they understate the error against the settled gain, and no worst corner is claimed for them.

| Figure | tt | Worst (where) | Limit | Bench |
|---|---|---|---|---|
| S21, low bias | 12.69 dB | 11.01 dB (ss_hot) | at least 10 dB | sparam |
| S21, low bias, 30 samples | | 10.63 dB (ss_hot) | at least 10 dB | sparam |
| S21, high bias | 15.80 dB | 14.98 dB (ss_hot) | none | sparam |
| gain step, high less low bias | 3.11 dB | 2.06 dB (ff_cold), 3.96 dB (ss_hot) | 2 to 4 dB | sparam |
| S11, low bias | -14.27 dB | -11.22 dB (ss_hot) | at most -8 dB | sparam |
| S11, high bias | -14.82 dB | -9.94 dB (ff_cold) | at most -6 dB | sparam |
| S22, low / high bias | -21.77 / -14.84 dB | | none | sparam |
| S22's minimum, low / high bias | 831 / 863 MHz | | 820 to 900 MHz at tt | sparam |
| S21 / S11, overload state | -6.10 / -4.09 dB | | none | sparam |
| least mu, 50 MHz to 20 GHz, both states | 1.0006 | 1.0005 (ff_cold) | at least 1 | sparam |
| least mu, 0.5 to 2 GHz, low / high bias | 1.25 / 1.30 | 1.20 / 1.23 (ff_cold) | at least 1 | sparam |
| least mu, outside 0.5 to 2 GHz, both states | 1.0006 | 1.0005 (ff_cold) | at least 1 | sparam |
| S21, low / high bias, bonded | 12.71 / 15.80 dB | 11.02 / 14.97 dB (ss_hot) | at least 10 dB | sparam_bonded |
| S21, low bias, bonded, 30 samples | | 10.64 dB (ss_hot) | at least 10 dB | sparam_bonded |
| S11, low / high bias, bonded | -14.25 / -14.80 dB | -11.22 dB (ss_hot) / -9.91 dB (ff_cold) | at most -8 / -6 dB | sparam_bonded |
| S22, low / high bias, bonded | -21.46 / -14.64 dB | -15.58 dB (ss_hot) / -11.16 dB (ff_cold) | at most -10 dB | sparam_bonded |
| least mu, bonded, whole sweep / 0.5 to 2 GHz / outside | 1.0006 / 1.25 / 1.0006 | 1.0005 / 1.20 / 1.0005 (ff_cold) | at least 1 | sparam_bonded |
| NF, low bias | 2.41 dB | 3.30 dB (ss_hot) | at most 4.0 dB | noise |
| IIP3, high bias, model | 1.35 dBm | 0.26 dBm (ff_cold) | at least -10 dBm | model |
| IIP3, low bias, model | -7.47 dBm | -8.23 dBm (ff_cold) | none | model |
| Q1 current, high bias, model extraction | 9.88 mA | 9.37 mA (ss_cold) | at least 9 mA | model |
| IIP3 of the transistors, high bias | 1.11 dBm | | none (reference) | twotone |
| model IIP3 less the transistors' | 0.25 dB | | -2 to 2 dB | agreement |
| IM3 slope, -35 to -30 dBm per tone | 3.18 | | 2.5 to 3.5 | agreement |
| switch-up input power | -30.12 dBm | -28.21 dBm (ss_hot) | -38 to -26 dBm | loop_ramp |
| switch-up, 20 samples at tt | | -30.74 to -29.26 dBm | -38 to -26 dBm | loop_ramp |
| switch hysteresis | 5.90 dB | 3.93 dB (ff_cold) | at least 3 dB | loop_ramp |
| switch hysteresis, 20 samples at tt | | 5.31 dB | at least 3 dB | loop_ramp |
| static switch-up, 30 samples at each corner | | -33.08 to -27.06 dBm | -38 to -26 dBm | window |
| static hysteresis, 30 samples at each corner | | 3.28 dB (ff_cold) | at least 3 dB | window |
| gain error 300 ns after -50 to -20 dBm | 0.054 dB | 0.084 dB (ss_hot) | at most 0.5 dB | loop_step |
| gain error 300 ns after -20 to -50 dBm, against the gain 0.5 us after the step | 0.169 dB | not claimed | at most 0.5 dB | loop_step |
| largest npn13G2 Vce in the step | 0.983 V | 1.106 V (ff_cold), 1.224 V (ff_cold at 85 C) | at most 1.25 V | loop_step |
| OVL edges in the -20 dBm step | 0 | 0 (every corner) | none allowed | loop_step |
| supply power, low bias | 6.98 mW | | at most 10 mW | startup |
| core current ratio, high over low | 5.07 | 4.93 (ss_cold) | 4.5 to 5.5 | mirror |
| core current ratio with the drawn emitter buses | 5.07 | 4.93 (ss_cold) | 4.5 to 5.5 | emitter |
| change of Q1's high-bias current from the emitter buses | -0.10 % | +0.17 % (ff_cold), -0.16 % (ss_hot) | within 1 % | emitter |
| no-tone margin to the down-trip, 30 samples | | 3.44 mV (ss_hot) | at least 0 | window |
| comparator hysteresis, 30 samples | | 4.62 mV (ff_cold) | at least 4 mV | cmp |
| DET - REF kick of a bias step, 30 samples | | 1.35 mV (ss_hot) | at most 3 mV | kick |
| comparator delay, up / down, both switch gates as load | 22.4 / 22.6 ns | 26.1 / 26.3 ns (ss_hot) | at most 30 ns | cmp |
| largest npn13G2 Vce, state 2 held, -11 dBm, supply through 1 ohm, grounds tied | 1.142 V | 1.196 V (ff_cold) | at most 1.25 V | headroom |
| input where the clamp compresses state 2 by 1 dB | -15.87 dBm | -15.98 (ss_hot) to -13.57 dBm (ss_cold) | none | headroom |
| largest npn13G2 Vce, state 3 held, 0 dBm, supply through 1 ohm, grounds tied | 0.930 V | 1.109 V (ff_cold), 1.178 V (ff_cold at 85 C) | at most 1.25 V | headroom |
| overload up-trip, 30 samples at each corner | | -18.76 to -12.20 dBm | -19 to -12 dBm | overload |
| overload hysteresis, 30 samples at each corner | | 3.13 dB (ff_cold) | at least 3 dB | overload |
| overload no-tone margin, 30 samples at each corner | | 0.73 mV (ff_cold) | at least 0 | overload |
| largest npn13G2 Vce at any instant of a -50 to 0 dBm step and back, supply through 1 ohm, grounds tied | 1.464 V | 1.571 V (ff_cold) | at most 1.6 V | overload_step |
| gain error 300 ns after -50 to 0 dBm / 0 to -50 dBm, the latter against the gain 0.4 us after the step | 0.010 / 0.136 dB | 0.005 dB (ff_cold) / not claimed | at most 0.5 dB | overload_step |
| decoded states over a ramp from -50 to 0 to -50 dBm | 1, 2, 3, 2, 1 | | each once | overload_ramp |
| decoder's hold of the state-2 request | 54.1 ns | 47.4 (ff_cold) to 61.7 ns (ss_hot) | 30 to 100 ns | ctl |
| MIM of the whole IP | 41,448 um2 | | at most 60,000 um2 | area |

Start-up, the high preset, the fall back from it and the single-edge count of the ramp hold at every corner and, for start-up and the high preset, in all 120 samples of each. The rows on the transistors and the crossings of the specification are listed in `signoff/lna.toml` with their reasons, and `doc/crossings.rst` records the short benches at the crossings.

The figures that the specification takes from the extracted core moved little from the schematic. Each pair below comes from `signoff sim signoff/lna.toml BENCH --corner CORNER --samples 0`, with and without `--schematic`, at the row's worst corner.

| Row | Schematic | Extracted | Margin, extracted |
|---|---|---|---|
| s21_low (ss_hot) | 11.10 dB | 11.01 dB | 1.01 dB |
| nf_low (ss_hot) | 3.25 dB | 3.30 dB | 0.70 dB |
| s11_low (ss_hot) | -11.59 dB | -11.22 dB | 3.22 dB |
| s11_high (ff_cold) | -9.58 dB | -9.94 dB | 3.94 dB |

The specification's two stretch goals gate nothing, and `signoff run` prints them as notes. NF at most 3.0 dB at low bias is missed at ss_hot, with 3.30 dB on the extracted core, and met at the other three corners. The overload state's parts cost it about 0.3 dB there (3.02 dB before): the load switch's and the attenuator's off capacitance, the clamps and the feed drop, with the input detector's tap at 0.014 dB of it (design notes, "Input detector for the overload state"). IIP3 at least -5 dBm at high bias from the model is met at every corner, the least being 0.26 dBm at ff_cold.

## Layout

lna_core is drawn by `layout/lna_core.py`, one KLayout script that places the kit's fixed npn13G2 cell and its PCells and draws every wire. Q1 and Qref share one row of sixteen units (a dummy, Q1 Q1 Qref four times, Q1 Q1, a dummy), Q2 is a row of ten with a dummy at each end, Q1's and Qref's emitters meet on stacked Metal4 and Metal5 buses fed at the row's centre (the E and VSS ports), Rref and Rb are each one bent rppd of five and two unit lengths, and the PMOS reference copies and the step copy are arrays of unit devices with their diodes spread through them. `signoff run signoff/lna_core.toml` finds no DRC violation, matches LVS and gives an area of 73,305 um2. The picture below is drawn by the same script (`-rd png=1`).

![lna_core layout](layout/lna_core.png)

Only lna_core is drawn. The `area` bench (`python3 -m measure.area`) reads the netlist that signoff hands it, from `lna_top` down with the extracted lna_core, and prints the MIM of the whole IP and an estimate of each leaf that is not drawn yet: the outlines of its devices by the kit's cell rules, times 2.5 for wiring and spacing, the ratio of the drawn lna_core to the same estimate of its schematic. In the CI run of 1099a9e the IP holds 41,448 um2 of MIM (16,117 in lna_core, 15,782 in lna_rf, 6,803 in lna_det, 2,747 in lna_ind), against the row `mim_area` of at most 60,000 um2, and the undrawn leaves are estimated at 98,111 um2 (lna_rf 53,294, lna_det 22,685, lna_cmp 4,759 for each of two, lna_ind 10,264, lna_ctl 2,351). The IP's area is therefore about 73,305 um2 drawn and 98,111 um2 estimated. The load feed's bypass is a 1 nF capacitor on the board and takes no area on the die.

Extraction keeps capacitance only, so the script also computes Q1's and Qref's emitter-side resistances from the drawn buses and from every via cut of each unit's stack, counted from the kit cell's Metal1 up, with the kit's sheet and via resistances, and writes them to `build/gds/lna_core.emitter.json`. The `emitter` bench (`python3 -m model.emitter`) adds them to the extracted lna_core at their nodes and runs the mirror bench with and without them at each corner.

Magic extracts every gate finger as a device, and on that netlist the whole-loop transients ran about 37 times slower than on the schematic. `make netlist` therefore merges the fingers of each transistor and drops the shorted dummies (`layout/merge_fingers.py`), and both configurations simulate that netlist through their `extracted` key. The wiring capacitance is kept whole.

The kit's LU.b and wide-line spacing rules are measured a second time by `layout/rules.py`. On the drawn core the farthest N+ point lies 4.65 um from a substrate tie (at most 20 um), and the least space beside a wide line is 0.015 um above its rule. signoff takes no figure from a command that reads no netlist, so these two rows stand in `signoff/pending` with a `tool:` reason, and `make rules` fails CI in their place.

## Pins

| Pin | Direction | Description |
|---|---|---|
| RFIN | input | RF input from a 50 ohm source, DC blocked inside by Cblk |
| FEED | output | Cblk's output, to Lg |
| B | input | Q1's base, from Lg |
| E | ground | Q1's emitter, to Le and through it to the board's ground, apart from VSS |
| C | input | the cascode's collector, fed from the board's feed node through Lload |
| LF | output | the load feed, VDD less 25 ohm, to the board's feed node, which a 1 nF board capacitor bypasses |
| RFOUT | output | RF output into 50 ohm, DC blocked by the L-match capacitor |
| VDD | supply | 1.62 to 1.98 V |
| VSS | ground | |
| GIN | ground | the input detector's own ground, bonded beside the input's ground |
| IBIAS | input | 50 uA reference current drawn out of the pin, constant over temperature |
| HI | output | bias state, high in the 10 mA states (2 and 3), CMOS levels on VDD |
| OVL | output | high in the overload state (3), CMOS levels on VDD |

The coils Lg (16 nH, FEED to B), Le (1 nH, E to the board's ground) and Lload (12 nH, the board's feed node to C) are placed on the board, and each value takes in the bond and board path of its own pins. The feed node is fed from the IP's pin LF, 25 ohm below VDD, and a 1 nF capacitor bypasses it on the board. The bond of LF, the trace and the capacitor's own inductance are taken as 1.5 nH. The bonded rows assume VDD, VSS and GIN each bonded through 1 nH and 0.1 ohm to a board supply and ground that are stiff at 860 MHz, so a decoupling capacitor is placed on the board where the VDD bond lands. The IP carries no supply decoupling of its own. In the benches the coils are the `coil` subcircuit and the feed bypass the `board_capacitor` subcircuit (`cells/coil.sp`), and `lna_path` holds them between the IP's pins and the board node `GROUND`. The unbonded benches tie `GROUND` and GIN to VSS.

## Cells

| File | Contents |
|---|---|
| `cells/lna_core.sp` | Q1 and Q2 (ten npn13G2 units each), Cbe, cascode base bias and decoupling, Qref (four units), Rb and Rref, the PMOS reference mirror, the step copy with its own gate line, and the switch |
| `cells/lna_det.sp` | detector and replica emitter followers, their couplings, base bias, collector rail, bleed resistors, threshold drop and RC filters |
| `cells/lna_cmp.sp` | PMOS-input preamp, hysteretic stage, differential-to-single-ended stage and output inverters |
| `cells/lna_rf.sp` | on-chip RF parts around the core: Cblk, Cout, the collector shunt and the switched high-state shunt, the load feed's drop, the collector and emitter clamps, and the overload switches |
| `cells/lna_ind.sp` | input detector at RFIN and its replica on their own ground, threshold and RC filters |
| `cells/lna_ctl.sp` | decoder of the two comparators into HI, HIB, OVL and OVLB, with the 50 ns hold of the state-2 request |
| `cells/lna_path.sp` | RF path: the board coils and feed bypass with `lna_rf`, the core and the collector detector, with the switch controls as pins |
| `cells/lna_top.sp` | `lna_path` with the input detector, both comparators and the decoder, loop and overload state closed |
| `cells/coil.sp` | lumped coil and board capacitor models |

The benches are plain ngspice decks under `benches/`, and each states its maxstep and reltol. Waveform figures that ngspice cannot measure directly (switch points, settling, IM3) come from the `measure` package, which reads the tables that the decks write.

## Model

`model/volterra.py` computes the third-order Volterra IIP3 of the degenerated stage from the power series of Q1's collector current, r_bb', beta, the intrinsic and external base-emitter capacitances, the emitter network and the base source network at every mixing frequency of the two tones. The `model` bench (`python3 -m model.bench`) makes its own short runs of the blocks at each corner, through the corner's header and the extracted lna_core. It fits the device law of one npn13G2 unit at Q1's bias with the junction temperature held at its self-heated value, measures the passives, the path's S-parameters, the detector's rest and slope, the comparator's trip points and the bias settling, and writes them to `parameters.json` with the Volterra IIP3 of each state.

`model/lna.va` is the behavioural model of the whole IP for OpenVAF, continuous time only. It holds the input impedance and gain of each state with the cubic term from the Volterra routine, the output network, the detector's envelope and filter, the comparator's hysteresis as a state equation and the bias state's settling. The `agreement` bench runs the `twotone` deck on the transistors and on the model with the parameters it extracts, and prints the difference. `doc/datasheet.rst` describes the IP for an integrator, with its tables and curves in both bias states.

## Use

The project needs ngspice, the IHP SG13G2 kit under `$PDK_ROOT`, KLayout, Magic, Netgen, OpenVAF, Python 3 with the packages in `requirements.txt` (numpy, matplotlib, pytest, klayout), and `signoff`, the project's sign-off tool. The last line that `signoff run` prints decides: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

    make layout     # build/gds/lna_core.gds
    make netlist    # Magic's extraction, fingers merged, in build/netlist/lna_core.spice
    make rules      # LU.b and wide-line spacing of the drawn core, own measurement
    make sim        # typical-corner benches, one at a time, with their figures
    make test       # unit tests, netlist, rules, signoff run on every configuration, then signoff/pending
    make model      # the behavioural model, build/model/lna.osdi
    make crossings  # short benches at the specification's crossings, into doc/crossings.rst (outside CI)
    make ramp-reference  # loop_ramp and the same ramp at a quarter of its rate, tt and ff_cold (outside CI)
    make records    # model records at tt: two tones, loop ramp, step, IIP3 against current (model, and the transistors at stepped IBIAS), into doc/records/ (outside CI)
    make datasheet  # records, the datasheet's own runs and plots; FULL_RUN names the build/signoff of a whole make test

`.ci/run` installs what it needs and runs `make test`, which ends by printing `signoff/pending` and the run time of each bench (`tools/bench_times.py`). In the clean-clone run of 1099a9e on this project's 8-core machine, with no other simulation beside it and measured with `/usr/bin/time`, the whole `.ci/run` took 23.5 minutes of wall time and 175.1 minutes of CPU (10,401 s user and 103 s system), against a limit of 180 CPU-minutes for the whole run and 30 minutes of wall time. A 2-core machine would need at least about 88 minutes for it, inside CI's 120. signoff runs each ngspice with one thread, so the run time of a bench, summed over its runs from the time stamps of its run folders, stands close to its CPU time:

| Bench | Runs | Seconds a run | Minutes |
|---|---:|---:|---:|
| `window` | 150 | 24.4 | 61.0 |
| `loop_ramp` | 24 | 89.7 | 35.9 |
| `loop_step` | 5 | 125.3 | 10.4 |
| `overload` | 120 | 4.9 | 9.7 |
| `startup` | 124 | 4.0 | 8.3 |
| `kick` | 154 | 3.1 | 8.0 |
| `cmp` | 154 | 3.0 | 7.8 |
| `startup_high` | 124 | 2.9 | 5.9 |
| `det` | 30 | 9.0 | 4.5 |
| `overload_step` | 2 | 114.9 | 3.8 |
| `sparam` | 34 | 5.1 | 2.9 |
| `headroom` | 5 | 24.0 | 2.0 |
| `overload_ramp` | 1 | 121.7 | 2.0 |
| `mirror` | 64 | 1.8 | 1.9 |
| `sparam_bonded` | 34 | 3.3 | 1.9 |
| `agreement` | 1 | 101.7 | 1.7 |
| `model` | 4 | 23.7 | 1.6 |
| `twotone` | 1 | 65.4 | 1.1 |
| `emitter`, `ctl`, `noise`, `gm_unit`, `area` | 20 | 1.1 | 0.4 |
| the four planted faults (`headroom`, `model`, `startup`, `mirror` on their copies) | 16 | 12.1 | 3.5 |
| all benches | 1067 | | 174.4 |

The rest (unit tests, layout, extraction, DRC and LVS) took under 1 CPU-minute. The overload state made every bench that holds the path or the whole loop slower, and the clean-clone run of 3186010, with every row met, took 182.2 CPU-minutes. `window` then took 55 ns tone steps in place of 70 ns, `loop_ramp` a shorter start and turn, `loop_step` a shorter run, `det` a 40 ps step and the overload trip sweep a 40 ns step, each checked against its figures before (`doc/design_notes.rst`, "Benches within the CPU budget"). The clean-clone run of 105a0c9, before the overload state, had taken 138.7 CPU-minutes and 18.8 minutes of wall time, and that of f7e4278 304 CPU-minutes and 40.0 minutes, with 137 minutes in `loop_ramp` and 80 in `window` ("Shorter benches for CI").

## Documents

- `doc/design_review.rst`: faults found in the plan, and the row or run that covers each
- `doc/design_notes.rst`: failures met during design, with cause and fix
- `doc/crossings.rst`: the short benches at the specification's crossings, written by `make crossings`
- `doc/datasheet.rst`: the datasheet, with tables written by `datasheet/build.py` into `doc/datasheet_tables.rst` and plots in `doc/plots/`
- `doc/records/`: the model records of `make records`
