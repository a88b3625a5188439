# Iselna

Iselna is a 24 GHz low-noise amplifier IP for the receive front end of a short-range radar on IHP SG13G2. It is a single npn13G2 cascode with inductive emitter degeneration, sized so that its noise-optimum source impedance and its input impedance both sit at 50 ohm. A self-biased PTAT reference feeds the cascode through a replica mirror, so the core current follows absolute temperature and gm stays flat from -40 C to 85 C. It runs from a 1.35 to 1.65 V rail and drives a 50 ohm mixer input.

```
                 vcc ──────┬────────────────┬──────────────────────┐
                           │                │                      │
                    ┌──────┴──────┐  iref ┌─┴───────────┐   ┌──────┴──────┐
                    │ iselna_ptat │──────▶│iselna_mirror│   │ iselna_load │──▶ rf_out
                    │ 300 uA PTAT │       │ replica, RB │   │ Lc, C1/C2,  │    50 ohm
                    │ iref cmim   │       └──────┬──────┘   │ decoupling  │
                    └─────────────┘    bias (RB) │          └──────┬──────┘
                    ┌────────────────────────────┘                 │ c
                    ▼                                              │
  rf_in ──┬──▶ ┌────────────────┐ b                         ┌──────┴────────┐
  50 ohm  │    │  iselna_match  │─────────────────────────▶ │iselna_cascode │
     ┌────┴────┐ Cin ─┬─ Lb     │                           │ Q1 CE, Q2 CB, │
     │iselna_  │      bias      │                           │ rppd divider, │
     │esd      │────────────────┘                           │ cmim on vcas  │
     │2 kV     │                                            └──────┬────────┘
     │diodes   │                                                 e │
     └─────────┘                                            ┌──────┴──────┐
                                                            │iselna_degen │ Le
                                                            └──────┬──────┘
                                                                  vss
```

## Results

This is revision C: the amplifier in its chip. Beside revision B's drawn core it carries its own input ESD (iselna_esd, the kit's 2 kV diodes), a damped supply decoupling at the tank and a filter cmim on the bias current, and it holds the specification's rows with the chip's allowance around it: 10 pH of ground shared with both ports, vcc through 1 nH, 40 fF at rf_in, +5 fF at Q2's collector, +5 ohm at Q1's base and +20 pH at Le (benches/environment.sp). The three drawn cells (cascode, bias mirror, reference) are simulated from their extracted layouts, the mirror and the reference with wire resistance, and the undrawn blocks (ESD, input match, emitter inductor, load with its decoupling) from their schematics. The cascode's strap resistance and inductance and its ground join, which its extraction leaves out, are hand estimates placed at its ports in circuits/iselna.sp. Every figure below comes from the release run (below), `signoff run --release signoff/iselna.toml`, at the five locked corners, with 30 fixed-seed mismatch samples at 1.35 V at each slow and fast corner for the mismatch rows. signoff's own table labels these rows "met on the schematic", because the undrawn blocks stay schematic. The worst corner is given for each row; doc/corners.rst (in the datasheet) gives every corner of that run.

| row | figure | limit | worst at | status |
|---|---|---|---|---|
| S21 at 24 GHz | 13.84 dB | at least 11 dB | slow_hot | met |
| noise figure at 24 GHz | 2.65 dB | at most 4.5 dB | slow_hot | met |
| worst S11, 23 to 25 GHz | -10.60 dB | at most -7 dB | slow_cold | met |
| S21, every mismatch sample | 13.48 dB | at least 11 dB | slow_hot, 1.35 V, sample 16 | met |
| Ic/T deviation over supply and temperature | 5.16 % | at most 15 % | slow_cold, slow_hot | met |
| least mu, 1 to 60 GHz | 1.081 | above 1 | slow_cold | met |
| supply power | 9.84 mW (6.56 mA) | at most 13 mW | tt | met |
| largest sg13_lv terminal voltage at 1.65 V | 0.970 V | at most 1.32 V | fast_hot | met |
| IIP3 at -30 dBm per tone (stretch) | -2.06 dBm | at least -10 dBm | tt | met |
| noise figure at typical (stretch) | 1.83 dB | at most 3.5 dB | tt | met |
| tone gain from the supply ramp, typical | 15.91 dB | at least 11 dB | tt | met |
| tone gain from the supply ramp, every corner | 13.81 dB | at least 11 dB | slow_hot | met |
| reference start-up after the ramp | 0 us | at most 20 us | every corner | met |
| model S21 against the transistors | 0.040 dB | at most 0.5 dB | fast_hot | met |
| least mu, 0.1 to 100 GHz (own) | 1.080 | above 1 | slow_cold | met |
| worst S22, 23 to 25 GHz (own) | -10.48 dB | at most -10 dB | fast_cold | met |
| worst S11, 22 to 26 GHz (own) | -10.33 dB | at most -10 dB | slow_hot | met |
| decay of the slowest ringing after a kick (own) | -313.2 dB/ns | at most -20 dB/ns | slow_hot | met |
| in the chip's allowance: least mu, 0.1 to 200 GHz (own) | 1.105 | above 1 | slow_cold, fast_cold | met |
| in the chip's allowance: S21 at 24 GHz (own) | 11.54 dB | at least 11 dB | slow_hot | met |
| in the chip's allowance: worst S11, 23 to 25 GHz (own) | -10.34 dB | at most -7 dB | fast_cold | met |
| in the chip's allowance: worst S22, 23 to 25 GHz (own) | -10.90 dB | at most -7 dB | slow_hot | met |
| in the chip's allowance: noise figure at 24 GHz (own) | 3.38 dB | at most 4.5 dB | slow_hot | met |
| in the chip's allowance: S21 (own stretch) | 11.54 dB | at least 12 dB | slow_hot | missed |
| in the chip's allowance: S11 and S22 (own stretch) | -10.34 / -10.90 dB | at most -10 dB | fast_cold / slow_hot | met |
| S22 over the mismatch samples (own stretch) | -8.81 dB, 8 of 120 above -10 dB | at most -10 dB | fast_cold, sample 21 | missed |
| S11 22 to 26 GHz over the mismatch samples (own stretch) | -9.51 dB, 12 of 120 above -10 dB | at most -10 dB | slow_hot, sample 14 | missed |

Rows marked (own) are the project's own, in signoff/iselna.rows.toml, which signoff/iselna.toml includes beside the locked limits; they gate like the others, and a stretch row is printed but does not gate. The missed stretch rows are the margins that the surroundings and mismatch take: the 12 dB S21 aim at slow_hot in the chip's allowance, and S22 and wide S11 for a few mismatch samples, which hold -10 dB only for the nominal devices.

What the surroundings may add before a row breaks, each element alone with the rest of the allowance in (`make tolerance`, worst corner): common ground 22 pH (S21 at slow_hot; 30 pH for mu alone at fast_cold, `make stability`), vcc feed 5 nH (mu at fast_cold), 88 fF at rf_in (S11 at fast_cold), +24 fF at c (S21 at slow_hot), 84 fF at rf_out (S22 at slow_hot) and +9 ohm at Q1's base (S21 at slow_hot). The shared-ground margin rests on the ESD diodes' loss at the input: without them it is 5 pH. The damped output tank costs 3.18 dB of S21 at tt and 2.61 dB at slow_hot (sp bench on a copy without its damping resistor), which is the price of S22 under -10 dB at every corner. The budgets of revision C are met for noise figure (1.83 dB at tt against 1.9) and power (9.84 mW against 11) and missed for S21 on the sp bench at slow_hot (13.84 dB against 14 dB, three recorded attempts in doc/failures.rst).

Each drawn cell also has a configuration of its own (signoff/iselna_cascode.toml, iselna_mirror.toml, iselna_ptat.toml, of kind analog), which runs DRC, LVS and extraction and holds its one row with that cell alone extracted. All three read SIGNOFF PASS in the same release run.

| cell | area | its own row, worst corner |
|---|---|---|
| iselna_cascode | 3225 um2 | S21 13.84 dB (slow_hot) |
| iselna_mirror | 594 um2 | Ic/T deviation 5.16 % (slow_cold, slow_hot) |
| iselna_ptat | 4472 um2 | start-up 0 us (every corner) |

The cascode's no-fill is drawn as a cell of its own, iselna_cascode_nofill, laid over it: the kit's Magic tech file reads the blockage as an obstruction, and with it inside the cell signoff's extraction drops most of the RF nets' coupling capacitance. signoff/pending keeps that item open with a 'tool:' reason; no delivery cell places the two together yet.

The model (iselna/model.py, doc/datasheet.rst) is fitted at each corner from the extracted cascode block, the bias blocks and the ESD block by the `model` bench, and its S21 is compared there with the whole amplifier's transistors. Four planted faults are caught. The cascode's decoupling cmims tied to vcc (tests/faults/vcas_cmim_on_vcc.patch, schematic and layout alike) fail the s21 row (S21 5.46 to 9.81 dB), and take mu to 0.940 at fast_cold. The emitter inductor entered ten times too large (tests/faults/le_ten_times.patch) fails the s11 row (S11 -4.85 to -2.66 dB). A replica HBT drawn with Nx = 3 (tests/faults/replica_three_emitters.patch) fails the mirror's LVS. The start-up kick's gate tied to vss (tests/faults/kick_gate_on_vss.patch) fails the reference's startup row: without the kick the reference has not started 40 us after the ramp at tt, slow_cold and fast_cold.

The release run was made on the design machine at commit 7f6147f (the circuits, benches and rows of this revision; later commits change documents, records and the p1db levels), with the locked files beside the project: `signoff run --release` on signoff/iselna_cascode.toml, iselna_mirror.toml, iselna_ptat.toml and iselna.toml, in that order. Each ended SIGNOFF PASS with the lock check passed (iselna.toml: spec 21 of 21 items in 397 s, faults 2 of 2; iselna_ptat.toml: faults 1 of 1; iselna_mirror.toml: faults 1 of 1). doc/iselna_tt.s2p and the corner Touchstone files were written by `make touchstone` at commit 3a30b84, with the same circuits. signoff/pending holds the no-fill row, whose key names no check, and the figures still missed with their best values: the S21 stretch row in the chip's allowance, the sp bench's S21 budget at slow_hot and the two mismatch stretch rows. CI runs the same four configurations without --release on a fresh clone. A whole `.ci/run` on a fresh clone of 2502a62 with HOME unset (without the locked files beside it) took 495 s on an 8-core machine, 418 s of it in the spec check of signoff/iselna.toml, and every configuration ended SIGNOFF PASS. Only this sentence changed after that run.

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
| `make stability` | mu from 0.1 to 200 GHz against the ground that the amplifier shares with both ports, 0 to 100 pH with the rest of the chip's allowance in, at fast_cold and slow_hot (build/stability) |
| `make tolerance` | each element of the chip's allowance stepped alone until an environment row breaks, at every corner (build/tolerance) |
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
| benches/ | ngspice testbenches (the environment, stability and tolerance benches with the chip's allowance in chip.inc), the tone generator and the noise-parameter sweep; blocks/ holds the block testbenches |
| iselna/ | raw-file reader, the S-parameter, noise, tone, start-up, environment, tolerance and kick measurements, the amplifier model, its records and the Touchstone writer |
| tests/ | pytest suite; cases/ holds its own decks, faults/ the planted faults |
| layout/ | the klayout.db script that draws the three cells |
| signoff/ | the configurations, the shared bench list, the locked limits, the project's own rows (iselna.rows.toml) and the pending list |
| doc/ | datasheet, design review table, failure notes and plots |
