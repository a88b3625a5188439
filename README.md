# Iselna

Iselna is a 24 GHz low-noise amplifier IP for the receive front end of a short-range radar on IHP SG13G2. It is a single npn13G2 cascode with inductive emitter degeneration, sized so that its noise-optimum source impedance and its input impedance both sit at 50 ohm. A self-biased PTAT reference feeds the cascode through a replica mirror, so the core current follows absolute temperature and gm stays flat from -40 C to 85 C. It runs from a 1.35 to 1.65 V rail and drives a 50 ohm mixer input.

```
                 vcc ──────┬────────────────┬──────────────────────┐
                           │                │                      │
                    ┌──────┴──────┐  iref ┌─┴───────────┐   ┌──────┴──────┐
                    │ iselna_ptat │──────▶│iselna_mirror│   │ iselna_load │──▶ rf_out
                    │ 600 uA PTAT │       │ replica, RB │   │ Lc, C1/C2   │    50 ohm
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

Every figure below comes from the schematic (no block is drawn yet), from one whole `signoff run signoff/iselna.toml` of this tree at the five locked corners, with 30 fixed-seed mismatch samples at each slow and fast corner for the mismatch row. The worst corner is given for each row; build/signoff/iselna/spec/table.md and values.csv hold every corner after a run.

| row | figure | limit | worst at | status |
|---|---|---|---|---|
| S21 at 24 GHz | 15.15 dB | at least 11 dB | slow_hot | met on the schematic |
| noise figure at 24 GHz | 2.17 dB | at most 4.5 dB | slow_hot | met on the schematic |
| worst S11, 23 to 25 GHz | -10.96 dB | at most -7 dB | slow_hot | met on the schematic |
| S21, every mismatch sample | 14.43 dB | at least 11 dB | slow_hot, 1.35 V, sample 24 | met on the schematic |
| Ic/T deviation over supply and temperature | 2.95 % | at most 15 % | slow_cold, slow_hot | met on the schematic |
| least mu, 1 to 60 GHz | 1.086 | above 1 | slow_hot | met on the schematic |
| supply power | 10.13 mW | at most 13 mW | tt | met on the schematic |
| largest sg13_lv terminal voltage at 1.65 V | 0.970 V | at most 1.32 V | fast_hot | met on the schematic |
| IIP3 (stretch) | -2.59 dBm | at least -10 dBm | tt | met on the schematic |
| noise figure at typical (stretch) | 1.43 dB | at most 3.5 dB | tt | met on the schematic |
| tone gain from the supply ramp, typical | 18.02 dB | at least 11 dB | tt | met on the schematic |
| tone gain from the supply ramp, every corner | 15.11 dB | at least 11 dB | slow_hot | met on the schematic |
| reference start-up after the ramp | 0 us | at most 20 us | every corner | met on the schematic |
| model S21 against the transistors | none | at most 0.5 dB | | pending: no model yet |

None of these rows has been rerun on an extracted netlist. signoff/pending lists that, the model and the layout, and CI prints it. The planted fault (tests/faults/vcas_cmim_on_vcc.patch) is caught by the mu row, at mu = -0.37 (fast_cold). A whole `.ci/run` on a fresh clone took 256 s on an 8-core machine, 238 s of it in the spec check.

## Use

Set-up installs the Python packages that the benches and tests import:

    python3 -m pip install numpy scipy scikit-rf matplotlib pytest

`make sim` simulates S-parameters, noise and the 24 GHz tone at typical. `make check` is the test command: it runs the pytest suite, then `signoff run signoff/iselna.toml` on the whole design.

The project needs `signoff`, the sign-off command installed on the design machines, with ngspice 45 and the IHP SG13G2 kit under `$PDK_ROOT`. A design is signed off only when the last line of `signoff run` reads `SIGNOFF PASS`. While a row, a cell or a fault stands in signoff/pending, the last line reads `SIGNOFF OPEN`.

Other targets: `make iip3` (two-tone intercept at typical), `make noise-params` (the Q1 sizing sweep below), `make blocks` (block testbenches at typical), `make tones` (regenerates the PWL tone sources) and `make plots` (the datasheet plots, from the last whole run).

## Q1 sizing

Q1 was sized from the noise parameters of bare npn13G2 devices at 6 mA, Vce = 0.6 V and 24 GHz, fitted from twelve source impedances (`make noise-params`, tt, schematic).

| emitters | devices | NFmin (dB) | Ropt (ohm) | Xopt (ohm) | Rn (ohm) |
|---|---|---|---|---|---|
| 8 | 1 x Nx=8 | 0.911 | 125.4 | 106.1 | 23.6 |
| 16 | 2 x Nx=8 | 0.805 | 63.2 | 69.2 | 13.5 |
| 18 | 3 x Nx=6 | 0.795 | 55.6 | 63.1 | 12.2 |
| 20 | 4 x Nx=5 | 0.789 | 48.7 | 58.0 | 11.2 |
| 20 | 2 x Nx=10 | 0.793 | 49.6 | 58.6 | 11.4 |
| 21 | 3 x Nx=7 | 0.789 | 46.8 | 56.2 | 10.9 |
| 24 | 3 x Nx=8 | 0.788 | 40.2 | 50.5 | 9.9 |
| 24 | 4 x Nx=6 | 0.787 | 40.2 | 50.3 | 9.8 |
| 32 | 4 x Nx=8 | 0.794 | 28.7 | 39.6 | 8.0 |

Ropt crosses 50 ohm at 20 emitters, so Q1 is four Nx=5 instances. The built cascode core (Q1, Q2 and the vcas divider) gives NFmin = 0.97 dB, Ropt = 50.2 ohm and Xopt = 49.4 ohm in the same run.

## Layout of the tree

| folder | contents |
|---|---|
| circuits/ | one subcircuit a block, and iselna.sp, which wires them |
| benches/ | ngspice testbenches, the tone generator and the noise-parameter sweep; blocks/ holds the block testbenches |
| iselna/ | raw-file reader and the S-parameter, noise, tone and start-up measurements |
| tests/ | pytest suite; cases/ holds its own decks, faults/ the planted faults |
| signoff/ | the configuration, the locked limits and the pending list |
| doc/ | datasheet, design review table, failure notes and plots |
