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

The three drawn cells (cascode, bias mirror, reference) are simulated from their extracted layouts, and the undrawn passives (input match, emitter inductor, load) from their schematics. Every figure below comes from the release run at commit b654274 (below), `signoff run --release signoff/iselna.toml`, at the five locked corners, with 30 fixed-seed mismatch samples at each slow and fast corner for the mismatch row. signoff's own table labels these rows "met on the schematic", because the undrawn blocks stay schematic. The worst corner is given for each row; doc/corners.rst (in the datasheet) gives every corner of that run.

| row | figure | limit | worst at | status |
|---|---|---|---|---|
| S21 at 24 GHz | 15.85 dB | at least 11 dB | slow_hot | met, extracted |
| noise figure at 24 GHz | 2.19 dB | at most 4.5 dB | slow_hot | met, extracted |
| worst S11, 23 to 25 GHz | -10.02 dB | at most -7 dB | slow_hot | met, extracted |
| S21, every mismatch sample | 15.50 dB | at least 11 dB | slow_hot, 1.35 V, sample 13 | met, extracted |
| Ic/T deviation over supply and temperature | 2.97 % | at most 15 % | slow_cold, slow_hot | met, extracted |
| least mu, 1 to 60 GHz | 1.085 | above 1 | slow_hot | met, extracted |
| supply power | 10.14 mW | at most 13 mW | tt | met, extracted |
| largest sg13_lv terminal voltage at 1.65 V | 0.970 V | at most 1.32 V | fast_hot | met, extracted |
| IIP3 at -30 dBm per tone (stretch) | -3.01 dBm | at least -10 dBm | tt | met, extracted |
| noise figure at typical (stretch) | 1.45 dB | at most 3.5 dB | tt | met, extracted |
| tone gain from the supply ramp, typical | 18.05 dB | at least 11 dB | tt | met, extracted |
| tone gain from the supply ramp, every corner | 15.81 dB | at least 11 dB | slow_hot | met, extracted |
| reference start-up after the ramp | 0 us | at most 20 us | every corner | met, extracted |
| model S21 against the transistors | 0.034 dB | at most 0.5 dB | fast_hot | met, extracted |

The sp bench also prints figures that have no row. At tt, S21 is 17.71 dB at 23 GHz and 17.79 dB at 25 GHz, and S22 is -9.9 dB at 24 GHz. S22 is -5.2 dB at fast_cold and -17.2 dB at slow_hot. The input impedance at 24 GHz is 30.5 + j2.0 ohm at tt, not 50 ohm.

Each drawn cell also has a configuration of its own (signoff/iselna_cascode.toml, iselna_mirror.toml, iselna_ptat.toml, of kind analog), which runs DRC, LVS and extraction and holds its one row with that cell alone extracted. All three read SIGNOFF PASS in the same release run.

| cell | area | its own row, worst corner |
|---|---|---|
| iselna_cascode | 4037 um2 | S21 15.84 dB (slow_hot) |
| iselna_mirror | 1028 um2 | Ic/T deviation 2.97 % (slow_cold, slow_hot) |
| iselna_ptat | 11053 um2 | start-up 0 us (every corner) |

The model (iselna/model.py, doc/datasheet.rst) is fitted at each corner from the extracted cascode block and the bias blocks by the `model` bench, and its S21 is compared there with the whole amplifier's transistors. Three planted faults are caught. The cascode's decoupling cmim tied to vcc (tests/faults/vcas_cmim_on_vcc.patch, schematic and layout alike) fails the mu row at mu = 0.977 (fast_cold). The emitter inductor entered ten times too large (tests/faults/le_ten_times.patch) fails the s11 row at -2.33 dB (fast_cold). It moves the model's S21 and S11 with the transistors' (the model bench in a patched copy at fast_cold: model 6.88 dB and -2.59 dB, transistors 7.00 dB and -2.49 dB, against 19.17 dB and -13.66 dB intact). A replica HBT drawn with Nx = 2 (tests/faults/replica_three_emitters.patch) fails the mirror's LVS.

The release run was made on the design machine at commit b654274, with the locked files beside the project: `signoff run --release` on signoff/iselna_cascode.toml, iselna_mirror.toml, iselna_ptat.toml and iselna.toml, in that order. Each ended SIGNOFF PASS, with the lock check passed and signoff/pending empty (iselna.toml: spec 12 of 12 items in 725 s, faults 2 of 2, 736 s in all). CI runs the same four configurations without --release on a fresh clone, where there is no lock to compare. A whole `.ci/run` on a fresh clone of b654274 with HOME unset took 819 s on an 8-core machine, 692 s of it in the spec check of signoff/iselna.toml, and every configuration ended SIGNOFF PASS. After a clean-up of the model bench and the records code that left every printed figure unchanged, a second fresh-clone run at fc521c2 took 812 s and ended the same way. Only documentation changed after that.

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
