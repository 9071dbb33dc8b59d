# jujgen

jujgen is a Python 3.11 library that draws the SKY130 thick-oxide devices
sky130_fd_pr__nfet_g5v0d10v5 and sky130_fd_pr__pfet_g5v0d10v5 as its own
primitives, places them in common centroid with dummies, and wires them with
its own router. From them it builds a spiking read-out tile for sensor nodes:
a current-starved ring-oscillator neuron fed by a 4-bit binary-weighted pfet
synapse, on a 3.0 to 5.0 V rail at -40 to 125 C.

The netlist of every cell is written from its circuit description, never
read from its geometry, so LVS compares two independent things.

## Use

| command | what it does |
|---|---|
| `make` | the main job: `make all`, then `make signoff` |
| `make all` | builds only: the venv, every cell's GDS (`build/gds/`) and netlist (`build/netlist/`) |
| `make signoff` | one whole `signoff run signoff/neuron.toml` |
| `make test` | the tests: `pytest -q tests` |
| `make check-rings` | the project's own guard-ring check on every built cell |
| `make mc N=300 SEED=s` | more Monte Carlo samples of the `mc` bench (not in CI), summarised by `python -m jujgen.analysis.mcsummary` |
| `make check-coupling` | extracts `neuron_open` and fails on a coupling that would close a loop inside its open chain |
| `signoff run signoff/jitter.toml` | the stretch row jitter at the four tt corners (about 900 CPU seconds a corner), not in CI |
| `signoff run signoff/crossings.toml` | the passives crossing (fi and mc at ss_3v0_cold with res and cap high, ff_3v0_hot with both low), not in CI |
| `.ci/run` | what CI runs: install, `make all`, `make check-rings`, `make check-coupling`, `make test`, `make signoff`, print `signoff/pending` |

## Needed tools

- `signoff`, the sign-off command of this machine (`signoff help`). It runs
  DRC, LVS, extraction, the benches over corners and the faults. Only a last
  line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything
  that failed is on the open-items list, `signoff/pending`.
- Magic, Netgen and ngspice (signoff calls them), and the sky130A kit under
  `$PDK_ROOT`.
- Python 3.11; `make venv` installs klayout, numpy, scipy, matplotlib,
  pytest and docutils into `.venv`.

## Cells

| cell | what | ports |
|---|---|---|
| `ptap_ring` | p+ tap ring, li1 and met1 over contacts | VSS |
| `nwell_ring` | n+ tap ring in an n-well | VDD |
| `mos_nfet`, `mos_pfet` | one device (W 4 um, L 1 um, 2 fingers) in its rings, to check the device drawing on its own | VSS G D S; VDD VSS G D S |
| `mirror` | ratioed nfet mirror 1:4, unit W 2 um L 4 um, common centroid with shorted dummies, p+ ring | VSS IREF IOUT |
| `array` | a matrix of one device kind and size from a pattern of labels, shorted dummies, in its rings, met1 port pads outside the p+ ring; built as a 4 x 4 pfet common centroid of A and B, W 2 um L 8 um, 12 dummies on the perimeter (43.2 x 29.1 um) | VDD VSS G DA DB |
| `neuron` | current-starved ring oscillator, 5 stages of a starved inverter and a two-inverter shaper, EN gating, two-inverter buffer; bias matrices with dummies, p+ ring and n-well ring (133.6 x 29.7 um) | VDD VSS IIN EN OUT |
| `neuron_open` | the neuron with its feedback net `fb` cut at stage 5's output, for the loop bench; same placement and routes (133.6 x 29.7 um) | VDD VSS IIN EN PBIAS FBI OUT FBO |
| `neuron_stage` | one neuron stage with the bias branch, loaded by a copy of the next stage, for the stage and seed benches; drawn by the neuron's layout function (83.6 x 27.7 um) | VDD VSS IIN EN PBIAS IN OUT |
| `synapse` | 4-bit binary-weighted pfet mirror: 16 units W 2 um L 8 um in a 4 x 10 common-centroid matrix drawn by `array`, a self-cascode and a switch per bit, an inverter per bit, rings (110.0 x 65.5 um) | VDD VSS IREF B0 B1 B2 B3 IOUT |
| `code_enable` | the tile's EN = B0 + B1 + B2 + B3: a NOR4 (four parallel nfets W 1 um, four series pfets W 4 um) onto `enb` and an inverter, L 0.5 um, nfets in the p+ ring above the pfets in their n-well ring (15.0 x 15.7 um) | VDD VSS B0 B1 B2 B3 EN |

## Benches

Plain ngspice decks in `benches/`, run by `signoff` at the 20 corners of the
specification on the netlists that Magic extracts from the layouts.

| bench | row | figure |
|---|---|---|
| `fi.sp`, `fi_post.py` | 1 swing, 2 rising, 3 linearity | `swing_min_pct`, `rising_steps`, `lin_dev_pct`, f at 18 points |
| `loop.sp`, `loop_post.py` | 1 loop gain, on `neuron_open` | `gain_180` |
| `startup.sp`, `startup_post.py` | 1 startup | `swing_pct` |
| `supply.sp` | 4 supply at 10 uA; the project's own supply_low at 1 uA and energy (stretch) | `idd_ua`, `idd_low_ua`, `energy_pj` |
| `vdd.sp` | stretch vdd_shift, at the ten 3.0 V corners | `shift_pct`, f at 3.0 and 3.6 V (I_in = 5 uA) |
| `temp.sp`, `temp_post.py` | stretch temp_drift, at the ten cold corners | `drift_pct`, f at the 16 sweep points at -40 and 125 C |
| `noise.sp`, `noise_post.py` | the project's own noise_hand, at the tt corners, on `neuron_stage` | current noise density into a held slow node at 0.5, 5 and 20 uA, its white band, its ratio to the hand formula |
| `jitter.sp`, `jitter_post.py` | stretch jitter, at the tt corners, in `signoff/jitter.toml` only | `rms_pct` (the largest of 0.5, 5 and 20 uA), `floor_pct` |
| `enable.sp` | the project's own enable rows | `out_low_max_pct`, `idle_na`, `start_periods`, `restart_pct`, `state_dev_pct`, `code_first_pct` |
| `stage.sp`, `stage_post.py` | none: one stage's H, whose fifth power `python -m jujgen.analysis.stagecheck` compares with the loop figure | `gain5_180` |
| `op.sp` | none: the bias point for `python -m jujgen.analysis.sizing` | small-signal values of stage 1 |
| `mc.sp` (an op with EN low) | 5 ratio, 5 ratio_sigma (40 samples at the tt corners); the project's own code1_err and code15_err at all 20 corners | `unit_err_sq`, `unit_err_pct`, `code15_err_pct` |
| `mc_tran.sp` | none: the same figures from the running ring, to check `mc.sp` | `unit_err_pct`, `code15_err_pct` |
| `headroom.sp` | none: the synapse's IOUT against its voltage at codes 1 and 15 | knee voltages |
| `logic.sp` | none: the code enable's truth table, an op at each of the 16 codes | `en_v_cN`, `idd_na_cN`, `en_low_max_v`, `en_high_min_v`, `idd_max_na` |

`python -m jujgen.analysis.sizing --corner tt_5v0_cold` prints the ring-oscillator
theory's prediction of f against the `fi` bench (Theory of the neuron, `doc/theory.md`).
`python -m jujgen.analysis.stagecheck --corner tt_5v0_cold` compares the stage bench's
H^5 with the loop figure.
Both run their benches with `signoff sim signoff/analysis.toml` and read the figures
from the values.csv that each run leaves in its `--out` folder. signoff writes a figure
to values.csv only when a row uses it, so `signoff/analysis.toml` is
`signoff/neuron.toml` plus a stretch row (named BENCH_FIGURE) for every figure that the
two scripts read. CI and `signoff run` do not use it. `python -m jujgen.analysis.config`
writes it, and a test fails when the committed file is out of step.

The findings of the design reviews, their severities and what covers each are in the review table (`doc/design_review.rst`).
What is not met or not built yet is in `signoff/pending`.
How we build, run benches and test our own checks is in `DEVELOPERS.md`.
