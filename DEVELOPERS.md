# Working on jujgen

Every cell is a Python function that returns its layout and its circuit, and
`python -m jujgen.build` writes both views of every cell into `build/`. The
netlist is written from the circuit, never read from the layout, so LVS
compares two independent things. Simulation, DRC, LVS and extraction all go
through `signoff`; the project writes no runner of its own for them.

## While designing

| command | what it does |
|---|---|
| `make all` | venv, GDS and netlists of every cell |
| `signoff sim signoff/neuron.toml BENCH --schematic --corner tt_5v0_cold` | one bench on the schematic at one corner |
| `signoff sim signoff/neuron.toml BENCH -j 2 --out build/NAME` | one bench on the extracted netlists at every corner of its rows |
| `signoff sim signoff/jitter.toml jitter -j 4 --out build/NAME` | the jitter row at its four tt corners, about 15 minutes of a core each, not in CI |
| `signoff extract signoff/neuron.toml CELL` | the flat extracted netlist in `build/extracted/CELL.spice` |
| `signoff run signoff/neuron.toml --only drc,lvs,pex` | the layout checks alone |
| `make test` | the unit tests |

Give each run its own `--out` folder when runs go on side by side, and keep
one thread an ngspice run (`set num_threads=1` in every deck). Seeds are
fixed, and a limit on a loop is a count, never a time.

## Benches

A bench is a plain ngspice deck with a title line and one `.control` block
that prints each figure once as `name = value`, in the unit of its row. A
figure that needs more than ngspice's `meas` is computed by a post script in
`benches/`, which reads what the deck wrote in `$SIGNOFF_DIR`.

A figure that signoff does not simulate again (the sizing prediction, the
stage product, a Monte Carlo summary) is compared at one point with a hand
calculation or a second simulation, tightly enough to catch a factor of 2 or
a swapped edge.

## Tests of our own checks

A post script, an analysis module or a check of the built views is product
code, and its tests hold at least:

- a case just past each limit it applies, on the failing side;
- unequal values in both orders wherever it picks a worst, least or greatest;
- a missing file, a missing section or column and a garbled value, each of
  which must fail with its reason.

A check that cannot decide fails. A crash, an unparsed line or a missing
input is never read as a pass or a zero. A case that fails today stays in
the tests and is listed as a `miss:` row in `signoff/pending`.

Inputs that we write for the tests go in `tests/cases/`, and files taken from
elsewhere (a values.csv that signoff wrote, say) in `tests/fixtures/`.

## Faults

A fault is a patch in `tests/faults/` that signoff applies to a copy of the
project, followed by `python -m jujgen.build`. Its first lines say that it is
a deliberate test bug. After a change to a file that a patch touches, make
the patch again so that it applies without offset.

## Open items

`signoff/pending` is the one list of what is not met or not built. A row
leaves it once its item passes, and a row once met is never listed again.
