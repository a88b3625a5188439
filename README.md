# Iselna

Iselna is a 24 GHz low-noise amplifier IP for the receive front end of a short-range radar on IHP SG13G2. It is a single npn13G2 cascode with inductive emitter degeneration, sized so that its noise-optimum source impedance and its input impedance both sit at 50 ohm. A self-biased PTAT reference feeds the cascode through a replica mirror, so the core current follows absolute temperature and gm stays flat from -40 C to 85 C. It runs from a 1.35 to 1.65 V rail and drives a 50 ohm mixer input.

```
                 vcc ──────┬────────────────┬──────────────────────┐
                           │                │                      │
                    ┌──────┴──────┐  iref ┌─┴───────────┐   ┌──────┴──────┐
                    │ iselna_ptat │──────▶│iselna_mirror│   │ iselna_load │──▶ rf_out
                    │ 300 uA PTAT │       │ replica, RB │   │ Lc, C1/C2   │    50 ohm
                    └─────────────┘       └──────┬──────┘   └──────┬──────┘
                                      bias (RB) │                │ c
                    ┌───────────────────────────┘                │
                    ▼                                            │
  rf_in ──▶ ┌────────────────┐ b                          ┌──────┴────────┐
  50 ohm    │  iselna_match  │──────────────────────────▶ │iselna_cascode │
            │ Cin ─┬─ Lb     │                            │ Q1 CE, Q2 CB, │
            │      bias      │                            │ rppd divider, │
            └────────────────┘                            │ cmim on vcas  │
                                                          └──────┬────────┘
                                                               e │
                                                          ┌──────┴──────┐
                                                          │iselna_degen │ Le
                                                          └──────┬──────┘
                                                                vss
```

## Results

This is revision B of the drawn core. The three drawn cells (cascode, bias mirror, reference) are simulated from their extracted layouts, the mirror and the reference with wire resistance, and the undrawn passives (input match, emitter inductor, load) from their schematics. The cascode's strap resistance and inductance, which its extraction leaves out, are hand estimates placed at its ports in circuits/iselna.sp. Every figure below comes from the release run at commit 0fa3375 (below), `signoff run --release signoff/iselna.toml`, at the five locked corners, with 30 fixed-seed mismatch samples at each slow and fast corner for the mismatch row. signoff's own table labels these rows "met on the schematic", because the undrawn blocks stay schematic. The worst corner is given for each row; doc/corners.rst (in the datasheet) gives every corner of that run.

| row | figure | limit | worst at | status |
|---|---|---|---|---|
| S21 at 24 GHz | 13.00 dB | at least 11 dB | slow_hot | met, extracted |
| noise figure at 24 GHz | 2.49 dB | at most 4.5 dB | slow_hot | met, extracted |
| worst S11, 23 to 25 GHz | -10.86 dB | at most -7 dB | slow_hot | met, extracted |
| S21, every mismatch sample | 12.48 dB | at least 11 dB | slow_hot, 1.35 V, sample 2 | met, extracted |
| Ic/T deviation over supply and temperature | 4.60 % | at most 15 % | slow_cold, slow_hot | met, extracted |
| least mu, 1 to 60 GHz | 1.101 | above 1 | slow_cold | met, extracted |
| supply power | 9.62 mW | at most 13 mW | tt | met, extracted |
| largest sg13_lv terminal voltage at 1.65 V | 0.970 V | at most 1.32 V | fast_hot | met, extracted |
| IIP3 at -30 dBm per tone (stretch) | -1.13 dBm | at least -10 dBm | tt | met, extracted |
| noise figure at typical (stretch) | 1.68 dB | at most 3.5 dB | tt | met, extracted |
| tone gain from the supply ramp, typical | 14.84 dB | at least 11 dB | tt | met, extracted |
| tone gain from the supply ramp, every corner | 12.96 dB | at least 11 dB | slow_hot | met, extracted |
| reference start-up after the ramp | 0 us | at most 20 us | every corner | met, extracted |
| model S21 against the transistors | 0.054 dB | at most 0.5 dB | fast_hot | met, extracted |
| least mu, 0.1 to 100 GHz (own row) | 1.060 | above 1 | slow_cold | met, extracted |
| worst S22, 23 to 25 GHz (own row) | -10.52 dB | at most -10 dB | slow_hot | met, extracted |
| worst S11, 22 to 26 GHz (own row) | -10.51 dB | at most -10 dB | fast_cold | met, extracted |
| decay of the slowest ringing after a kick (own row) | -252.3 dB/ns | at most -20 dB/ns | slow_hot | met, extracted |

The last four rows are the project's own, in signoff/iselna.rows.toml, which signoff/iselna.toml includes beside the locked limits; they gate like the others. The output tank is damped so that S22 stays under -10 dB at every corner, which costs about 2.5 dB of S21 against the first drawn core (15.85 dB at slow_hot). Over the 30 mismatch samples S22 reaches -8.76 dB (fast_cold, 1.35 V), since that row is judged on the nominal devices. The return inductance that keeps mu above 1 to 200 GHz (`make stability`) is 15 pH at fast_cold and 20 pH at slow_hot, short of the 50 pH aim; supply power is 9.62 mW at tt, short of the 9.5 mW aim. doc/failures.rst gives the attempts.

Each drawn cell also has a configuration of its own (signoff/iselna_cascode.toml, iselna_mirror.toml, iselna_ptat.toml, of kind analog), which runs DRC, LVS and extraction and holds its one row with that cell alone extracted. All three read SIGNOFF PASS in the same release run.

| cell | area | its own row, worst corner |
|---|---|---|
| iselna_cascode | 3225 um2 | S21 13.00 dB (slow_hot) |
| iselna_mirror | 594 um2 | Ic/T deviation 4.60 % (slow_cold, slow_hot) |
| iselna_ptat | 4472 um2 | start-up 0 us (every corner) |

The cascode's no-fill is drawn as a cell of its own, iselna_cascode_nofill, laid over it: with the blockage inside the cell, signoff's extraction reads it as an obstruction and drops most of the RF nets' coupling capacitance. signoff/pending keeps that item open with a 'tool:' reason.

The model (iselna/model.py, doc/datasheet.rst) is fitted at each corner from the extracted cascode block and the bias blocks by the `model` bench, and its S21 is compared there with the whole amplifier's transistors. Three planted faults are caught. The cascode's decoupling cmims tied to vcc (tests/faults/vcas_cmim_on_vcc.patch, schematic and layout alike) fail the s21 row (S21 4.8 to 8.6 dB); mu stays above 1 under it, because the damped tank keeps the amplifier stable. The emitter inductor entered ten times too large (tests/faults/le_ten_times.patch) fails the s11 row. It moves the model's S21 and S11 with the transistors' (the model bench in a patched copy at fast_cold: model 4.10 dB and -2.56 dB, transistors 4.23 dB and -2.42 dB, against 16.13 dB and -12.38 dB intact). A replica HBT drawn with Nx = 3 (tests/faults/replica_three_emitters.patch) fails the mirror's LVS.

The release run was made on the design machine at commit 0fa3375, with the locked files beside the project: `signoff run --release` on signoff/iselna_cascode.toml, iselna_mirror.toml, iselna_ptat.toml and iselna.toml, in that order. Each ended SIGNOFF PASS with the lock check passed (iselna.toml: spec 16 of 16 items in 326 s, faults 2 of 2). signoff/pending holds only the no-fill row, whose key names no check. doc/iselna_tt.s2p and the corner Touchstone files were written by `make touchstone` at the same commit. CI runs the same four configurations without --release on a fresh clone. A whole `.ci/run` on a fresh clone of ed18f15 with HOME unset and the locked files beside it took 376 s on an 8-core machine, 327 s of it in the spec check of signoff/iselna.toml, and every configuration ended SIGNOFF PASS. After a clean-up of the noise post that left its figures unchanged, a fresh-clone run at f7786b0 (without the locked files beside it) took 372 s and ended the same way. Only this paragraph changed after that.

## Use

Set-up installs the Python packages that the benches and tests import:

    python3 -m pip install numpy scipy scikit-rf matplotlib pytest

The layout script needs the `klayout` Python module, which `$PYTHON_EXE` names (the design machines' EDA Python has it; CI installs it from PyPI into python3 where `$PYTHON_EXE` is not given). `make layout` draws the three cells into build/gds/, with the cascode's no-fill as a cell of its own (iselna_cascode_nofill) in the same coordinates. `make sim` simulates S-parameters, noise and the 24 GHz tone at typical. `make check` is the test command: it runs the pytest suite, draws the layout, then runs `signoff run` on each configuration in signoff/ (the three drawn cells, then the whole design).

The project needs `signoff`, the sign-off command installed on the design machines, with ngspice 45, KLayout, Magic, Netgen and the IHP SG13G2 kit under `$PDK_ROOT`. A design is signed off only when the last line of `signoff run` reads `SIGNOFF PASS`. While a row, a cell or a fault stands in signoff/pending, the last line reads `SIGNOFF OPEN`.

Other targets:

| target | what it runs |
|---|---|
| `make iip3` | two-tone intercept at typical, with the IM3 slope and floor |
| `make p1db` | input 1 dB compression at tt and slow_cold |
| `make ripple` | supply ripple at rf_out and the gain modulation it causes, at tt and slow_cold |
| `make touchstone` | build/touchstone/iselna_CORNER.s2p with the two-port noise parameters at every corner, doc/iselna_tt.s2p and doc/sparams_corners.png |
| `make tables` | doc/corners.rst, the datasheet's corner table, from a whole run's values.csv |
| `make model-fits` | the model bench at every corner, its parameters kept in build/model/ |
| `make records` | the model's spectra, sweeps and S21 yield (after a 30-sample mismatch run of the sp bench at each slow and fast corner), and their plots |
| `make noise-params` | the Q1 sizing sweep (in the datasheet's noise-match section), and the built core's noise parameters |
| `make blocks` | block testbenches at typical |
| `make stability` | mu from 0.1 to 200 GHz against inductance in the cascode cell's return, at fast_cold and slow_hot |
| `make kick` | ringing after a 1 ps current pulse into mid and into c, at fast_cold and slow_hot |
| `make decks` | the kit's antenna and density decks on each drawn cell (signoff runs neither) |
| `make straps-table` | doc/straps.rst, the current-density table, from the sizes that the layout script draws |
| `make diagnostics` | RB's share of the output noise and Q1's temperature against the replica's, on the schematic |
| `make tones` | regenerates the tone sources of the function, iip3 and p1db benches |
| `make plots` | the datasheet plots, from the last whole run |
| `make layout-plot` | doc/layout.png, from build/gds |

## Layout of the tree

| folder | contents |
|---|---|
| circuits/ | one subcircuit a block, and iselna.sp, which wires them |
| benches/ | ngspice testbenches, the tone generator and the noise-parameter sweep; blocks/ holds the block testbenches |
| iselna/ | raw-file reader, the S-parameter, noise, tone and start-up measurements, the amplifier model, its records and the Touchstone writer |
| tests/ | pytest suite; cases/ holds its own decks, faults/ the planted faults |
| layout/ | the klayout.db script that draws the three cells |
| signoff/ | the configurations, the shared bench list, the locked limits, the project's own rows (iselna.rows.toml) and the pending list |
| doc/ | datasheet, design review table, failure notes and plots |
