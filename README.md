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

Every block but the three inductors (Lb, Le, Lc, lumped with Q = 15 in iselna_inductors) and the ESD diodes is drawn as one hard macro, iselna_core, with a LEF abstract; the delivered GDS, iselna_delivery, places it with its no-fill, the kit's ESD cells at rf_in and the straps that join its ground pins.

## Results

This is the hard macro of revision C. Beside its input ESD (iselna_esd, the kit's 2 kV diodes), its damped supply decoupling and the filter cmim on the bias current, the amplifier is drawn as one cell, iselna_core, and every row runs on its flat extraction (capacitance only), with the inductors and the ESD from their schematics. On nominal devices it holds the specification's rows with the chip's allowance around it: 10 pH of ground shared with both ports, vcc through 1 nH, 40 fF at rf_in, +5 fF at Q2's collector, +5 ohm at Q1's base and +20 pH at Le (benches/environment.sp). With the allowance and mismatch drawn, some samples at slow_hot fall below 11 dB of S21 (a fixed-seed run on the extracted macro that no project bench repeats), so the mismatch row holds only in the 50 ohm bench. The resistance and inductance that the extraction leaves out (the cascode's straps, the macro's c wire and the returns) are hand estimates at the macro's pins in circuits/iselna.sp. Every figure below comes from the release run of the macro (below), at the five locked corners, with 30 fixed-seed mismatch samples at 1.35 V at each slow and fast corner for the mismatch rows. signoff's table labels the rows "met on the schematic", because the inductors and the ESD stay schematic. doc/corners.rst gives every corner of that run.

| row | figure | limit | worst at | status |
|---|---|---|---|---|
| S21 at 24 GHz | 15.15 dB | at least 11 dB | slow_hot | met |
| noise figure at 24 GHz | 2.92 dB | at most 4.5 dB | slow_hot | met |
| worst S11, 23 to 25 GHz | -14.48 dB | at most -7 dB | fast_cold | met |
| S21, every mismatch sample | 14.43 dB | at least 11 dB | slow_hot, 1.35 V, sample 15 | met |
| Ic/T deviation over supply and temperature | 5.33 % | at most 15 % | slow_cold, slow_hot | met |
| least mu, 1 to 60 GHz | 1.092 | above 1 | fast_cold | met |
| supply power | 9.97 mW (6.64 mA) | at most 13 mW | tt | met |
| largest sg13_lv terminal voltage at 1.65 V, after a 10 us supply ramp | 0.970 V | at most 1.32 V | fast_hot | met |
| IIP3 at -30 dBm per tone (stretch) | -2.69 dBm | at least -10 dBm | tt | met |
| noise figure at typical (stretch) | 2.10 dB | at most 3.5 dB | tt | met |
| tone gain from the supply ramp, every corner | 15.10 dB | at least 11 dB | slow_hot | met |
| reference start-up after the ramp | 0 us | at most 20 us | every corner | met |
| model S21 against the transistors | 0.496 dB | at most 0.5 dB | fast_cold | met |
| least mu, 0.1 to 100 GHz (own) | 1.092 | above 1 | fast_cold | met |
| worst S22, 23 to 25 GHz (own) | -10.04 dB | at most -10 dB | slow_cold | met |
| worst S11, 22 to 26 GHz (own) | -11.97 dB | at most -10 dB | fast_cold | met |
| decay of the slowest ringing after a kick (own) | -183.0 dB/ns | at most -20 dB/ns | slow_hot | met |
| in the chip's allowance: least mu, 0.1 to 200 GHz (own) | 1.082 | above 1 | fast_cold | met |
| in the chip's allowance: S21 at 24 GHz (own) | 11.16 dB | at least 11 dB | slow_hot | met |
| in the chip's allowance: worst S11 / S22, 23 to 25 GHz (own) | -9.23 / -14.30 dB | at most -7 dB | slow_hot / fast_cold | met |
| in the chip's allowance: noise figure at 24 GHz (own) | 4.00 dB | at most 4.5 dB | slow_hot | met |
| in the chip's allowance: S21 (own stretch) | 11.16 dB | at least 12 dB | slow_hot | missed |
| in the chip's allowance: S11 (own stretch) | -9.23 dB | at most -10 dB | slow_hot | missed |
| S22 over the mismatch samples (own stretch) | -8.74 dB, 41 of 120 above -10 dB | at most -10 dB | slow_hot, sample 24 | missed |
| S11 22 to 26 GHz over the mismatch samples (own stretch) | -11.13 dB | at most -10 dB | slow_hot | met |

Rows marked (own) are the project's own, in signoff/iselna.rows.toml; a stretch row is printed but does not gate. The margins are thin: S22 by 0.04 dB, the environment's S21 by 0.16 dB and the model by 0.004 dB. What the surroundings may add before a row breaks, each element alone with the rest of the allowance in (`make tolerance` on the macro, worst corner): common ground 14 pH (S21 at slow_hot; 20 pH for mu alone at fast_cold, `make stability`), vcc feed 5 nH (mu at fast_cold), 56 fF at rf_in, +16 fF at c, 45 fF at rf_out and +6 ohm at Q1's base (each S21 at slow_hot). The macro's wiring costs 0.26 dB of noise figure at tt against the cells extracted alone, so revision C's 1.9 dB budget is missed (2.10 dB). The datasheet's Hard macro section gives the floorplan, pins, keep-outs, delivery cell and each row with the cells alone and with the macro.

Each drawn cell keeps a configuration of its own (signoff/iselna_cascode.toml, iselna_mirror.toml, iselna_ptat.toml), and the macro has signoff/iselna_core.toml (DRC, LVS, extraction, LEF and its S21 row), all of kind analog. All four read SIGNOFF PASS in the same release run.

| cell | area | its own row, worst corner |
|---|---|---|
| iselna_cascode | 2950 um2 | S21 (cascode alone extracted) |
| iselna_mirror | 594 um2 | Ic/T deviation |
| iselna_ptat | 4472 um2 | start-up |
| iselna_core | 28717 um2 | S21 with the macro extracted |

The no-fill is drawn as cells of its own (iselna_cascode_nofill, iselna_core_nofill), because the kit's Magic tech file reads the blockage as an obstruction and the extraction would drop the RF nets' coupling capacitance; the delivery cell iselna_delivery places the macro with its no-fill. signoff/pending keeps those items open with 'tool:' reasons, with the missed stretch rows and budget beside them.

Five planted faults are caught. The cascode's decoupling cmims tied to vcc (tests/faults/vcas_cmim_on_vcc.patch) fail the s21 row; the emitter inductor ten times too large (tests/faults/le_ten_times.patch) fails the s11 row; a replica HBT drawn with Nx = 3 (tests/faults/replica_three_emitters.patch) fails the mirror's LVS; the start-up kick's gate tied to vss (tests/faults/kick_gate_on_vss.patch) fails the reference's startup row; the bias wire from the mirror to Cin left open in the macro (tests/faults/bias_wire_open.patch) fails the macro's LVS.

The release run was made on the design machine at commit 0631121, with the locked files beside the project: `signoff run --release` on signoff/iselna.toml, iselna_core.toml, iselna_cascode.toml, iselna_mirror.toml and iselna_ptat.toml, each ending SIGNOFF PASS with the lock check passed (iselna.toml: spec 21 of 21 items in 355 s, faults 2 of 2); the later commits change no drawn shape (a layer-by-layer XOR of the GDS files is empty). A whole `.ci/run` on a fresh clone of 4cfc976 with HOME unset (without the locked files beside it) took 460 s on an 8-core machine, and all five configurations ended SIGNOFF PASS. After it only this sentence changed.

## Use

Set-up installs the Python packages that the benches and tests import:

    python3 -m pip install numpy scipy scikit-rf matplotlib pytest

The layout script needs the `klayout` Python module, which `$PYTHON_EXE` names (the design machines' EDA Python has it; CI installs it from PyPI into python3 where `$PYTHON_EXE` is not given). `make layout` draws the three cells, the macro iselna_core with its no-fill cell and the delivery cell iselna_delivery into build/gds/, and the macro's LEF into build/lef/. `make sim` simulates S-parameters, noise and the 24 GHz tone at typical. `make check` is the test command: it runs the pytest suite, draws the layout, then runs `signoff run` on each configuration in signoff/ (the three drawn cells, then the whole design).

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
| `make layout-plot` | doc/layout.png, the delivery cell, from build/gds |
| `make layout-cells` | the three drawn cells alone, for the mirror's planted fault |

## Layout of the tree

| folder | contents |
|---|---|
| circuits/ | one subcircuit a block, and iselna.sp, which wires them |
| benches/ | ngspice testbenches (the environment, stability and tolerance benches with the chip's allowance in chip.inc), the tone generator and the noise-parameter sweep; blocks/ holds the block testbenches |
| iselna/ | raw-file reader, the S-parameter, noise, tone, start-up, environment, tolerance and kick measurements, the amplifier model, its records and the Touchstone writer |
| tests/ | pytest suite; cases/ holds its own decks, faults/ the planted faults |
| layout/ | one klayout.db script a drawn cell, one for the macro, its LEF and the delivery cell, and the drawing module they share |
| signoff/ | the configurations, the shared bench list, the locked limits, the project's own rows (iselna.rows.toml) and the pending list |
| doc/ | datasheet, design review table, failure notes and plots |
