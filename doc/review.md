# Review table

The findings of the design review of the plan (R1 to R10), of its second
review (S1 to S3) and of the review of the revised neuron (N1 to N4), each
with the test or run that covers it in this repository, or "not built yet"
with the part that will cover it. A row says only what has been run here.

## Design review of the plan

| id | finding, in brief | covered by | state |
|---|---|---|---|
| R1 | LVS cannot see a missing guard ring | `jujgen/checks/rings.py`, run by `make check-rings` on every built cell in `.ci/run`; faults `ring_removed_mirror_ptap`, `ring_removed_neuron_ptap`, `ring_removed_neuron_nwell`, `ring_removed_synapse_ptap` and `ring_removed_synapse_nwell`; `tests/test_rings.py`: closed rings pass, a ring with a gap, a missing p+ ring, a missing n-well ring, a ring on the wrong net, a missing, garbled or non-GDS file fail | built for the mirror, the neuron and the synapse (`make check-rings` covers `neuron`, `neuron_open`, `neuron_stage` and `synapse`); ring faults of the tile not built yet (`todo:fault:ring_removed:*`) |
| R2 | the loop cannot be broken at `fb` in the extracted neuron | cell `neuron_open` from the neuron's cell function, `fb` cut at stage 5's output (FBO, FBI), PBIAS brought out; `tests/test_neuron.py` checks the cut and that the devices equal the closed ring's | built: `neuron_open` is drawn by the neuron's layout function with the same placement and routes, and passes DRC, LVS and extraction in `signoff run` |
| R3 | biasing the open chain from a source saturates it | `benches/loop.sp`: DC closed by LBIG, AC through CBIG, bias lines held by sources VHN and VHP, the ring seeded from one stage at V* | built; on the extracted `neuron_open` it gives a figure at all 20 corners and three currents (signoff run of 2026-12-25); on the schematic it gave 14 of 20 with LBIG at 1e16 H, and with 1e40 H it gives all 20 (`signoff sim signoff/neuron.toml loop --schematic`, 2026-12-25; Theory of the neuron, "The loop bench on the 15-inversion chain") |
| R4 | the phase reads 180 degrees already at DC | `benches/loop_post.py` and `tests/test_loop_post.py`: DC phase checked to 1 degree, figure where the unwrapped phase first reaches 0 | built |
| R5 | systematic ratio error of the synapse mirror | every branch of `synapse` is a self-cascode (cascode L 4 um, gate on IREF) with its bit switch between unit and cascode, and the reference has a replica switch that is always on; the `mc` bench judges rows ratio and ratio_sigma at the tt corners, and its rows code1_err and code15_err judge codes 1 and 15 without mismatch at all 20 corners | built; figures in the synapse notes (Ratio into the neuron, Monte Carlo) |
| R6 | the ratio judged at one output voltage | `benches/mc.sp` feeds IOUT into the extracted neuron's IIN through a 0 V source with EN high, so IOUT sits at the neuron's own input voltage; `benches/headroom.sp` sweeps IOUT's voltage at codes 1 and 15 | built |
| R7 | the linearity range ends are never simulated | `benches/fi.sp` runs 1.0 and 10.0 uA besides the 16 sweep points; `tests/test_fi_post.py` has a case just past 10 % | built |
| R8 | start-up eats the `fi` window | `benches/fi.sp`: `.ic` kick, 16 predicted periods (about 12 of its own periods at the slowest schematic point), last 4 periods, at least 8 rising crossings | built on the schematic; after extraction not run yet |
| R9 | CI ran `signoff run` twice | `Makefile`: `all` only builds, `signoff` runs `signoff run` once; the faults' build is `python -m jujgen.build`; `.ci/run` prints each step's time | built |
| R10 | the signoff budget had no 2-core figure | `.ci/run` prints each step's time; on a clean clone with an empty HOME (8 cores, 2026-12-25): venv 20 s, `make all` 1 s, `make check-rings` 0 s, `make test` 4 s, `make signoff` 48 s, whole CI 73 s; no 2-core run was made | built; `unit_w_cut` is listed first among the faults; the CI times of the latest run are in the closing notes of the issues; no 2-core run was made |

## Second review of the plan (cases read from the plan; nothing was simulated by the reviewer)

| id | case, in brief | what was done | state |
|---|---|---|---|
| S1 | the ring check ran only on copies with a planted fault, so a ring dropped from the real layout would pass CI and still count the faults as caught | `.ci/run` runs `make check-rings` on the unpatched build after `make all` and fails on a miss; each ring fault's `says` names its cell and ring (`mirror: ptap ring missing`), and the check prints the cell name on each miss | fixed |
| S2 | the synapse is simulated only at tt; at ss, 3.0 V, -40 C the pfet stack over a neuron input near 1.5 V may leave saturation at code 15 | the neuron's input side was run: the op bench at 18.75 uA gives v(IIN) = 1.257 V at ss_3v0_cold and 1.233 V at tt_5v0_cold (`signoff sim signoff/neuron.toml op --schematic --corner C --at iin_ua=18.75`, 2026-12-25), so the stack has 1.74 V at the case's corner, not 1.5 V. The synapse's stack was sized there: the headroom bench keeps code 15 within 1 % up to 2.54 V at ss_3v0_cold (synapse notes, Sizing at the worst corner), and the `mc` bench's rows code1_err and code15_err judge codes 1 and 15 into the neuron within 2 % at all 20 corners without mismatch | built for the synapse into the neuron; the tile's own layout is not built yet (`todo:cell:tile`) |
| S3 | code 0 leaves the ring starved: OUT undefined, the unstarved buffer drawing crossover current | one run on the neuron's schematic at tt, 5.0 V, with I_in stepped 18.75 to 0 to 1.25 uA (a transient of 2.06 ms; deck not kept, run of 2026-12-25): with I_in = 0 the supply current fell to 1.2 nA at 125 C and 45 pA at -40 C, so no crossover current was seen; OUT rested high (5.0 V) and the ring node fb at 4.6 V (125 C) and 4.9 V (-40 C), so OUT's level at code 0 is set by leakage and is not the defined low; the ring restarted at 1.25 uA. The rule stays written into the open rows: code 0 gives OUT static low, by an enable that holds the buffer input at a rail when all bits are low, and a tile bench steps codes 15-0-1 for OUT level and idle supply current | the neuron now has EN: with EN low OUT is held low and the idle current is leakage (`benches/enable.sp`, rows of the project's own; see N2); the tile, which drives EN from the code bits, and its code 15-0-1 bench are not built yet (`todo:cell:tile`) |

## Review of the revised neuron (cases read from the plan; nothing was simulated by the reviewer)

| id | finding, in brief | covered by | state |
|---|---|---|---|
| N1 | a late-to-early coupling in the extracted `neuron_open` closes a loop inside the chain | `neuron_open` is cut at stage 5's output, so FBO holds stage 5 and the buffer and the long return wire is FBI; each stage has its own column, 18.66 um wide; `python -m jujgen.checks.coupling` counts the late-to-early couplings in the extracted netlist (`make check-coupling`, in CI; `tests/test_coupling.py`) | built; the count is zero on the extracted `neuron_open` (`make check-coupling`, 2026-12-25: 313 coupling capacitors read, 103 between signal nets judged, none) |
| N2 | a clamp on one ring node cannot make code 0 idle | every stage's first shaper inverter is gated (foot on EN, head on the stage's own enb, one reset device), so EN low forces one consistent pattern with stage 5 the single defect; `tests/test_neuron.py` derives the forced pattern for 3, 5 and 7 stages; `benches/enable.sp` at 20 corners: OUT low, idle current, restart | built on the schematic; the tile's code 15-0-1 bench waits for the tile (`todo:cell:tile`) |
| N3 | the DC point of the 15-inversion ring is not secured | the loop, op and stage benches seed every ring node by `.nodeset` from one open stage at V*, found by five DC sweeps to about 1e-9 V | the op bench solved in all 60 runs (20 corners, 0.5, 5 and 20 uA) and the stage bench at all 20 corners; the loop bench, with LBIG at 1e40 H, gives a figure at all 20 corners and three currents on the schematic (`signoff sim signoff/neuron.toml loop --schematic`, 2026-12-25) and on the extracted `neuron_open` (`signoff sim signoff/neuron.toml loop`, same day; least gain_180 6.19e10 at ff_5v0_hot); `loop_post.py` refuses a sweep whose DC point is not the closed chain's own (Theory of the neuron, "The loop bench on the 15-inversion chain") |
| N4 | a kick check cannot disagree with the loop figure | `neuron_stage` and `benches/stage.sp` give one stage's H; `python -m jujgen.analysis.stagecheck` compares H^5 with the loop figure (factor 1.5, frequency 10 %) | `python -m jujgen.analysis.stagecheck` on the schematic at all 20 corners (2026-12-25): 60 of 60 currents pass, stage / loop 0.998 to 1.000 in gain and frequency; on the extracted netlists it still misses at the 3.0 V cold corners (`miss:stagecheck_extracted`; Theory of the neuron, "Stage product against the loop bench") |

## Runs inside the ranges

The 20 corners hold the ends of each range. The fi bench was also run at tt, sf and fs at 4.0 V and 27 C, where no corner looks (`signoff sim signoff/inside.toml fi --schematic`, 2026-12-25, schematic). Nothing stopped or missed there.

| corner | swing (% of VDD) | rising steps | linearity (%) |
|---|---|---|---|
| tt, 4.0 V, 27 C | 101.2 | 15 | 1.90 |
| sf, 4.0 V, 27 C | 101.2 | 15 | 3.61 |
| fs, 4.0 V, 27 C | 101.3 | 15 | 0.40 |
