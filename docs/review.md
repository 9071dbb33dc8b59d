# Review table

The findings of the design review of the plan (R1 to R10) and of its second
review (S1 to S3), each with the test or run that covers it in this
repository, or "not built yet" with the part that will cover it. A row says
only what has been run here.

## Design review of the plan

| id | finding, in brief | covered by | state |
|---|---|---|---|
| R1 | LVS cannot see a missing guard ring | `jujgen/rings.py`, run by `make check-rings` on every built cell in `.ci/run`; fault `ring_removed_mirror_ptap` (caught by `signoff run`, faults 1 of 1); `tests/test_rings.py`: closed rings pass, a ring with a gap, a missing p+ ring, a missing n-well ring, a ring on the wrong net, a missing, garbled or non-GDS file fail | built for the mirror; ring faults of the neuron, synapse and tile not built yet (`todo:fault:ring_removed:*`) |
| R2 | the loop cannot be broken at `fb` in the extracted neuron | not built yet: cell `neuron_open` and the `loop` bench | open (`todo:cell:neuron_open`) |
| R3 | biasing the open chain from a source saturates it | not built yet: `loop` bench with DC closed by an inductor and AC through a capacitor | open (`todo:bench:loop`) |
| R4 | the phase reads 180 degrees already at DC | not built yet: `loop` post script and its tests | open (`todo:bench:loop`) |
| R5 | systematic ratio error of the synapse mirror | not built yet: the synapse's cascode and replica switch, `mc` rows | open (`todo:cell:synapse`) |
| R6 | the ratio judged at one output voltage | not built yet: `mc` into the neuron's input | open (`todo:bench:mc`) |
| R7 | the linearity range ends are never simulated | not built yet: `fi` with 1.0 and 10.0 uA added | open (`todo:bench:fi`) |
| R8 | start-up eats the `fi` window | not built yet: `fi` kicked by `.ic`, 16 predicted periods, last 4 periods | open (`todo:bench:fi`) |
| R9 | CI ran `signoff run` twice | `Makefile`: `all` only builds, `signoff` runs `signoff run` once; the faults' build is `python -m jujgen.build`; `.ci/run` prints each step's time | built |
| R10 | the signoff budget had no 2-core figure | `.ci/run` prints each step's time; on a clean clone with an empty HOME (8 cores, 2026-12-25): venv 20 s, `make all` 1 s, `make check-rings` 0 s, `make test` 4 s, `make signoff` 48 s, whole CI 73 s; no 2-core run was made | built for the cells and benches so far; unit_w_cut not built yet |

## Second review of the plan (cases read from the plan; nothing was simulated by the reviewer)

| id | case, in brief | what was done | state |
|---|---|---|---|
| S1 | the ring check ran only on copies with a planted fault, so a ring dropped from the real layout would pass CI and still count the faults as caught | `.ci/run` runs `make check-rings` on the unpatched build after `make all` and fails on a miss; each ring fault's `says` names its cell and ring (`mirror: ptap ring missing`), and the check prints the cell name on each miss | fixed |
| S2 | the synapse is simulated only at tt; at ss, 3.0 V, -40 C the pfet stack over a neuron input near 1.5 V may leave saturation at code 15 | the neuron's input side was run: the op bench at 18.75 uA gives v(IIN) = 1.257 V at ss_3v0_cold and 1.233 V at tt_5v0_cold (`signoff sim signoff/neuron.toml op --schematic --corner C --at iin_ua=18.75`, 2026-12-25), so the stack has 1.74 V at the case's corner, not 1.5 V; whether three pfets fit in it waits for the synapse. The rule is written into the open rows: the synapse stack is sized at the worst corner; the tile gets a synapse-into-neuron bench at all 20 corners without mismatch, codes 1 and 15 within 2 % | not built yet (`todo:cell:synapse`, `todo:cell:tile`) |
| S3 | code 0 leaves the ring starved: OUT undefined, the unstarved buffer drawing crossover current | one run on the neuron's schematic at tt, 5.0 V, with I_in stepped 18.75 to 0 to 1.25 uA (a transient of 2.06 ms; deck not kept, run of 2026-12-25): with I_in = 0 the supply current fell to 1.2 nA at 125 C and 45 pA at -40 C, so no crossover current was seen; OUT rested high (5.0 V) and the ring node fb at 4.6 V (125 C) and 4.9 V (-40 C), so OUT's level at code 0 is set by leakage and is not the defined low; the ring restarted at 1.25 uA. The rule stays written into the open rows: code 0 gives OUT static low, by an enable that holds the buffer input at a rail when all bits are low, and a tile bench steps codes 15-0-1 for OUT level and idle supply current | the undefined level holds; not built yet (`todo:cell:neuron`, `todo:cell:tile`) |
