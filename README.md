# SisDynBiasLNA

SisDynBiasLNA is an 860 MHz low-noise amplifier IP for a sub-GHz receiver on IHP SG13G2. A cascode npn13G2 stage with inductive degeneration runs at 2 mA for a low noise figure. When a strong signal arrives, an envelope detector on the cascode collector trips a hysteretic comparator, and the comparator steps the bias mirror's reference 1:5, so the stage runs near 10 mA, where its IIP3 is higher. The input match is centred between the two states and needs no retuning. Every block is transistor level, and the loop is continuous time, with no clock and no logic cells.

```
 RFIN ─ Cblk ─ Lg ─┐                      VDD ─ Lload ─┬─ Rc ─ VDD
                   B ┌────── lna_core ──────────┐      C ─── Cout ─── RFOUT
                     │ Q1 + Cbe, Q2 cascode     ├──────┤
                     │ Qref mirror, Rb, Rref    │      └── lna_det ── DET, REF ── lna_cmp ── HI
                     │ PMOS reference + switch  │                                   │
                     └──┬──────────┬────────────┘                                   │
                        E          IBIAS, PB ◄──────────────── HIB ─────────────────┘
                        Le
                        VSS
```

## Results at the typical corner

Every figure below comes from the schematic (transistor level, kit models, estimated wire loads), simulated at tt, 1.8 V and 27 C by `signoff sim signoff/lna.toml BENCH --corner tt`. None comes from an extracted layout or from the model, which do not exist yet. CPU time is the user and system time of one ngspice run on one thread (`set num_threads=1`) of the deck that `signoff sim` wrote, timed with `/usr/bin/time` on this project's 8-core machine; the post-processing in Python is not counted. The `det` bench (the detector's transfer on its own, not in this table) takes 19 s.

| Figure | Value | Limit | Bench | CPU time |
|---|---|---|---|---|
| S21, low bias | 12.1 dB | at least 10 dB | sparam | 0.3 s |
| S21, high bias | 17.1 dB | | sparam | |
| S11, low / high bias | -14.9 / -13.3 dB | at most -8 / -6 dB | sparam | |
| Re Zin, low / high bias | 36.4 / 76.1 ohm | | sparam | |
| least mu, 50 MHz to 20 GHz, low / high bias | 1.001 / 1.001 | at least 1 | sparam | |
| NF, low bias | 2.35 dB | at most 4.0 dB | noise | 0.1 s |
| IIP3 of the transistors, high bias | 0.3 dBm | at least -10 dBm (model row) | twotone | 33 s |
| IM3 slope, -35 to -30 dBm per tone | 2.92 dB/dB | 2.5 to 3.5 | twotone | |
| switch-up input power | -32.0 dBm | -38 to -26 dBm | loop_ramp | 185 s |
| switch-down input power | -41.2 dBm | | loop_ramp | |
| switch hysteresis | 9.2 dB | at least 3 dB | loop_ramp | |
| HI edges on the ramp, up / down | 1 / 1 | exactly 1 / 1 | loop_ramp | |
| gain error 300 ns after -50 to -20 dBm | 0.029 dB | at most 0.5 dB | loop_step | 81 s |
| gain error 300 ns after -20 to -50 dBm | 0.016 dB | at most 0.5 dB | loop_step | |
| loop switched once each way | 1 | 1 | loop_step | |
| largest npn13G2 Vce in the step | 1.152 V | at most 1.25 V | loop_step | |
| settles low after power-up, no input | 1 | 1 | startup | 1.0 s |
| supply power, low bias | 4.36 mW | at most 10 mW | startup | |
| falls back low from a high preset | 1 | 1 | startup_high | 0.7 s |
| core current, low / high bias | 1.94 / 9.24 mA | ratio 4.5 to 5.5 | mirror | 2.1 s |
| DET - REF kick of a bias step, no tone | 1.17 mV | at most 3 mV | kick | 2.9 s |
| comparator hysteresis | 5.66 mV | at least 4 mV | cmp | 5.4 s |
| comparator delay, up / down | 18.4 / 18.3 ns | at most 30 ns | cmp | |
| npn13G2 unit gm at 0.2 / 1 mA | 5.84 / 15.8 mS | at least 4.7 / 12.7 mS | gm_unit | 0.2 s |

The corners, the mismatch samples and the rows not yet met are in `signoff/pending`, which `make test` prints.

The specification's two stretch goals gate nothing, and `signoff run` prints them as notes rather than as failures, so they are not in `signoff/pending`. NF at most 3.0 dB at low bias is missed at ss_hot, with 3.19 dB (noise bench, schematic, in the `signoff run signoff/lna.toml` of this cut); it is met at the other three corners. IIP3 at least -5 dBm from the model is not measured until the model exists.

## Pins

| Pin | Direction | Description |
|---|---|---|
| RFIN | input | RF input from a 50 ohm source, DC blocked inside |
| RFOUT | output | RF output into 50 ohm, DC blocked by the L-match capacitor |
| VDD | supply | 1.62 to 1.98 V |
| VSS | ground | |
| IBIAS | input | 50 uA reference current drawn out of the pin, constant over temperature |
| HI | output | bias state, high in the 10 mA state, CMOS levels on VDD |

The coils Lg (16 nH), Le (1 nH) and Lload (20 nH) stay outside the drawn core. In the benches they are the `coil` subcircuit (`cells/coil.sp`), an inductor in series with the resistance that gives a Q of 10 at 860 MHz.

## Cells

| File | Contents |
|---|---|
| `cells/lna_core.sp` | Q1 and Q2 (ten npn13G2 units each), Cbe, cascode base bias and decoupling, Qref, Rb and Rref, the PMOS reference mirror and its switch |
| `cells/lna_det.sp` | detector and replica emitter followers, their couplings, base bias, collector rail, bleed resistors, threshold drop and RC filters |
| `cells/lna_cmp.sp` | PMOS-input preamp, hysteretic stage, differential-to-single-ended stage and output inverters |
| `cells/lna_path.sp` | RF path: input and output match, supply decoupling, core and detector, with the switch control as a pin |
| `cells/lna_top.sp` | `lna_path` with the comparator, loop closed |
| `cells/coil.sp` | lumped coil model |

The benches are plain ngspice decks under `benches/`, and each states its maxstep and reltol. Waveform figures that ngspice cannot measure directly (switch points, settling, IM3) come from the `measure` package, which reads the tables that the decks write.

## Use

The project needs ngspice, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 with numpy and pytest, and `signoff`, the project's sign-off tool. The last line that `signoff run` prints decides: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

    make sim     # typical-corner benches, one at a time, with their figures
    make test    # unit tests, then signoff run signoff/lna.toml, then signoff/pending

`make test` runs every bench at the four corners of the specification and the whole-loop ramp over 20 fixed-seed mismatch samples. `.ci/run` installs what it needs and runs `make test`.

## Documents

- `doc/design_review.rst`: faults found in the plan, and the row or run that covers each
- `doc/design_notes.rst`: failures met during design, with cause and fix
