# The synapse

The synapse turns a 4-bit code into the neuron's input current. It is a pfet
mirror with one reference unit and 15 output units, arranged as bits of 1, 2, 4
and 8 units, and the bench sinks 1.25 uA out of IREF, so code c gives c times
1.25 uA (1.25 to 18.75 uA). Every branch, the reference included, is a stack of
unit, switch and cascode from VDD down to its output. A bit's switch is on while
its input is high, so the output is the sum of the bits that are asserted. The
circuit is in `jujgen/cells/synapse.py` and the layout, drawn from the same
circuit, in `jujgen/cells/synapse_layout.py`. A figure is from the schematic
unless its table says extracted.

| port | direction | function |
|---|---|---|
| VDD, VSS | supply | 3.0 to 5.0 V; every pfet body on VDD, every nfet body on VSS |
| IREF | input | reference current, a sink of 1.25 uA to VSS; also the gate of every unit and cascode |
| B0..B3 | input | code bits, active high, CMOS levels |
| IOUT | output | c times the IREF current, into the neuron's IIN |

## Circuit

| device | count | W / L (um) | gate | between |
|---|---|---|---|---|
| reference unit MREF | 1 | 2 / 8 | IREF | VDD and r1 |
| replica switch MSR | 1 | 1 / 0.5 | VSS (always on) | r1 and r2 |
| reference cascode MCR | 1 | 8 / 4 | IREF | r2 and IREF |
| output units MUk_j | 2^k for bit k, 15 in all | 2 / 8 each | IREF | VDD and uk |
| bit switch MSk | 1 a bit | 2^k x 1 / 0.5, nf = 2^k | swk | uk and vk |
| bit cascode MCk | 1 a bit | 2^k x 8 / 4, nf = 2^k | IREF | vk and IOUT |
| inverter MNIk, MPIk | 1 a bit | 0.42 and 0.84 / 0.5 | Bk | drives swk |

Each output unit is a device of its own, so the simulator draws an independent
mismatch for each one, as the layout has it. Switch and cascode widths
scale with the bit, so every unit runs at the same current density through the
same stack.

The cascode keeps each unit's drain at the reference unit's drain voltage.
Without it a unit at 5.0 V sees about 4 V against the reference's 1.3 V, and the
systematic error alone is 2.5 to 4.8 % (the review table, R5). We use a
self-cascode. The cascode's gate is on IREF with the units' gates, and it has
eight times the unit's W/L, so it needs about 0.3 V less gate drive than the
unit. That difference sets the unit's source-drain voltage, the same in every
branch. A low-voltage cascode with its own gate bias was the alternative, but
the block has no current but IREF's, and its bias would need a second mirrored
unit, an nfet mirror and a diode, and would draw one more unit current from
VDD. The self-cascode needs no extra device or current.

The switch sits between the unit and the cascode, where its source is within
0.4 V of VDD, so with its gate at VSS it is fully on even at 3.0 V and drops a few
mV. Placed below the cascode it would have had its source near the neuron's
input (about 1.3 V) with its body at VDD, and at ss, 3.0 V, -40 C it would barely
have turned on. The reference branch holds the same switch with its gate tied
to VSS, so both branches carry the same drop.

Note that the unit runs below BSIM's saturation voltage: at tt_3v0_cold its
source-drain voltage is 0.27 V against a vdsat of 0.43 V. The units still match
because every unit sees the same voltage, and the cascode's threshold mismatch
enters through the unit's output conductance. The hand estimate below counts
that term.

## Sizing at the worst corner

The headroom case is ss, 3.0 V, -40 C at code 15, where the neuron's input sits
at 1.257 V (the review table, S2), which leaves 1.74 V for the stack. The unit takes
1.69 V of gate drive there, so IREF sits at 1.31 V, and the cascode stays in
saturation while IOUT is below IREF plus its threshold.

The headroom bench (`benches/headroom.sp`) sweeps IOUT's voltage from 0 V to
VDD at codes 1 and 15, with an ideal 1.25 uA sink on IREF. The knee is the
highest IOUT voltage where the current still lies within 1 % of its value at
0.5 V, and e1, e15 are the errors about the ideal ratio with IOUT at 1.257 V.
Figures are from `signoff sim signoff/neuron.toml headroom --corner ...` on
2026-12-25.

| corner | knee, code 1 (V) | knee, code 15 (V) | e1 at 1.257 V (%) | e15 at 1.257 V (%) | unit VSG (V) | unit VSD (V) | cascode VSD (V) |
|---|---|---|---|---|---|---|---|
| ss_3v0_cold | 2.541 | 2.541 | 0.014 | 0.001 | 1.694 | 0.272 | 1.460 |
| tt_3v0_cold | 2.546 | 2.546 | 0.028 | 0.027 | 1.645 | 0.268 | 1.465 |
| tt_3v0_hot | 2.387 | 2.387 | 0.051 | 0.045 | 1.566 | 0.375 | 1.353 |
| tt_5v0_cold | 3.502 | 3.507 | 0.557 | 0.555 | 1.643 | 0.273 | 3.464 |
| tt_5v0_hot | 4.096 | 4.097 | 0.481 | 0.475 | 1.563 | 0.381 | 3.353 |
| ff_5v0_hot | 4.071 | 4.074 | 0.509 | 0.510 | 1.511 | 0.375 | 3.360 |

At ss_3v0_cold the output holds to 2.54 V, 1.28 V above the neuron's input at
code 15. The error at 5.0 V (about 0.5 %) is what is left of the drain-voltage
difference: the reference cascode's drain is IREF, near 3.4 V, while the output
cascode's drain is near 1.3 V.

## Ratio into the neuron

The `mc` bench feeds IOUT into the extracted neuron's IIN through a 0 V source
(vsense) and reads codes 1 and 15 from a DC operating point with EN low. The rows
need IOUT's DC current at the neuron's own input voltage. v(IIN) is set by the
input diode alone, so the ring does not have to run. EN is held low because the
ring's only DC point with EN high has all 15 inversions at their trip points.
That point is metastable and Newton does not find it from zero (the op bench
needs a seed stage to reach it). With EN low every stage is forced, with n1
high and stage 5 the single defect that holds fb and OUT low, and the op
converges at once. The bench voids the run if OUT is above 10 % of VDD.

We checked in `jujgen/cells/neuron.py` what else hangs on IIN. Besides the
input diode MIN (four starve units, drain and gate on IIN), IIN only drives
gates, those of the bias mirror MNM and of the starve nfets MNS1 to MNS5. The
kit's g5v0d10v5 models have gate current turned off (igcmod = igbmod = 0), so
these gates draw no DC current with EN low or high, and the extracted neuron
adds only capacitors to IIN. In the op at tt_5v0_cold on the schematic,
i(vsense) and MIN's drain current differ by 4 pA at code 1 (1.258 uA) and by
10 pA at code 15, a few ppm, of the order of the gmin conductances that ngspice
places across the junctions.

The transient bench that this replaced is kept as `benches/mc_tran.sp` (bench
`mc_tran`). It runs the same circuit with EN high and averages i(vsense) from
OUT's 2nd to its 6th rising crossing, so the charge that the ring couples into
IIN cancels over the four whole periods. It judges no row, and `signoff run`
does not simulate a bench that no row uses (its report notes them as not run),
so it adds nothing to CI. We required the two to agree within 0.1 % of the
current at tt_5v0_cold without mismatch. They agree within 0.005 %
(`signoff sim signoff/neuron.toml mc --corner tt_5v0_cold --samples 0`, and the
same for `mc_tran`, each with and without `--schematic`, 2026-12-25):

| netlist | code | op, e (%) | transient, e (%) | op current against transient (%) |
|---|---|---|---|---|
| extracted | 1 | 0.6792 | 0.6745 | +0.0047 |
| extracted | 15 | 0.5568 | 0.5572 | -0.0003 |
| schematic | 1 | 0.6744 | 0.6742 | +0.0003 |
| schematic | 15 | 0.5566 | 0.5585 | -0.0019 |

Across all 20 corners, the op's currents lie within 0.012 % of those of the
whole `signoff run` made with the transient bench on 2026-12-25, with the
largest difference at tt_5v0_hot, code 1.

The same bench checks codes 1 and 15 at all 20 corners without mismatch (rows
`code1_err` and `code15_err`, each within 2 % either way). In
`signoff sim signoff/neuron.toml mc -j 2` (2026-12-25, extracted netlists) e1
ranges from 0.089 % (ss_3v0_cold) to 0.713 % (ff_5v0_cold) and e15 from 0.006 %
to 0.587 % at the same two corners. Every 5.0 V corner reads 0.45 to 0.71 %.

At tt_3v0_cold on the schematic the input sits at 0.960 V at code 1 and at
1.253 V at code 15 (the bench's deck with v(IIN) printed, run by ngspice on
2026-12-25). e15 = 0.028 % there matches the headroom sweep's 0.027 % at
1.257 V. At code 1 the output sits about 0.4 V below IREF (3.0 V less the
unit's 1.645 V of VSG in the headroom table), so the output cascode has that much
more source-drain voltage than the reference cascode, and e1 is 0.108 %.

## Mismatch

The kit's continuous models, which signoff loads, give the pfet_g5v0d10v5 one
mismatch term, a threshold shift of sigma 12 mV um / sqrt(W L) (the global
mismatch parameter `sw_mm_vth0` of that device, marked as estimated in the
kit). The model's oxide-thickness term is commented out, so the kit has no
current-factor mismatch for this device. A unit (2 x 8 um) has sigma(Vt) =
3.0 mV and a unit's share of cascode (8 x 4 um) has 2.1 mV.

In one branch a unit threshold shift dVu and a cascode shift dVc change the
current by

    dI/I = k (gm/I dVu + gds/I dVc),   k = gm_c / (gm_c + gds)

where gm and gds are the unit's, and gm_c the cascode's. The factor k is the
cascode's feedback: more unit current raises the cascode's gate drive and
takes source-drain voltage away from the unit. The code-1 error e1 compares
two such branches, so sigma(e1) = sqrt(2) times the branch sigma. The bias
values come from the headroom bench's operating point at code 1 with IOUT at
1.257 V (2026-12-25).

| corner | gm/I (1/V) | gds/I (1/V) | gm_c/I (1/V) | k | unit term (%) | cascode term (%) | hand sigma(e1) (%) | Monte Carlo sigma(e1) (%) |
|---|---|---|---|---|---|---|---|---|
| tt_3v0_cold | 2.535 | 2.046 | 11.73 | 0.851 | 0.648 | 0.370 | 1.054 | 1.088 |
| tt_3v0_hot | 1.746 | 1.521 | 8.80 | 0.853 | 0.447 | 0.275 | 0.742 | 0.768 |
| tt_5v0_cold | 2.566 | 1.964 | 11.78 | 0.857 | 0.660 | 0.357 | 1.061 | 1.111 |
| tt_5v0_hot | 1.768 | 1.465 | 8.84 | 0.858 | 0.455 | 0.267 | 0.746 | 0.783 |

At tt_3v0_cold, for example, the unit term is 0.851 x 2.535 x 3.0 mV = 0.648 %,
the cascode term 0.851 x 2.046 x 2.1 mV = 0.370 %, and the branch sigma their
root sum of squares, 0.746 %. Times sqrt(2) that gives 1.054 %, against 1.088 %
from the 40 samples of the schematic run under Monte Carlo. The hand figures lie 3 to 5 % under the Monte Carlo's at all
four corners, well inside the 11 % uncertainty of a 40-sample sigma, so a factor
of 2 in either would show. The switches are left out: they run at a few mV, so
their threshold hardly moves the current.

## Layout

The block is 109.98 x 65.47 um (7200 um2 over the outer edge of its p+ ring).
The 16 units lie in one matrix across the top, and the switches, cascodes and
inverters lie in a row beneath it. A p+ tap ring on VSS surrounds the whole
block.

### Unit matrix

The units are drawn by the array primitive (`jujgen/cells/array.py`) as a 4 x 10
matrix of 2 / 8 um pfets with its own n-well ring and p+ ring. The core is 2 x 8
units, with a row of dummies above and below it and a dummy column at each end.
Row 0 is at the bottom.

| row | columns 0 to 9 |
|---|---|
| 3 | D D D D D D D D D D |
| 2 | D B3 B3 B2 B1 B0 B2 B3 B3 D |
| 1 | D B3 B3 B2 R B1 B2 B3 B3 D |
| 0 | D D D D D D D D D D |

The unit pitch is 9.28 um across and 6.70 um up. B1, B2 and B3 are
point-symmetric about the matrix centre, so their centroids lie on it. R and B0
hold one unit each, and an even core has no centre cell, so they take the two
cells beside the centre, each the mirror image of the other. Their centroids
are therefore off the centre by half a pitch in both directions:

| group | units | centroid from the centre (um) |
|---|---|---|
| R | 1 | (-4.64, -3.35) |
| B0 | 1 | (+4.64, +3.35) |
| B1, B2, B3 | 2, 4, 8 | (0, 0) |

A linear gradient cancels in every bit's own units, but R and B0 are 11.45 um
apart on the diagonal, and every other bit is 5.72 um from R. For example, a
threshold gradient of 1 mV per 100 um along that diagonal would shift e1 by
about k gm/I x 0.11 mV = 0.025 % at tt_3v0_cold (k gm/I = 2.16 /V from the
Mismatch table). The kit's models hold no gradient, so the Monte Carlo below
does not see this term.

The matrix's port pads (VDD, IREF, r1, u0 to u3) lie in a row under its p+
ring. Each pad has a 1 um met1 stub below it, and the block's routes land on the
stub rather than the pad. A via of ours beside the matrix's own via on a pad
would overlap it and make one via too long (rule via.1a).

### Switches, cascodes and inverters

One pfet row in the block's n-well ring holds, from left to right, the
reference branch (MSR, MCR), the four bits (MSk then MCk) and the four
inverter pfets MPI0 to MPI3. A switch is 0.7 um from its cascode, and branches
are 1.4 um apart, which leaves room for two met2 tracks. The inverter nfets
MNI0 to MNI3 lie under their pfets, below the n-well ring and inside the
block's p+ ring.

The row is drawn upside down (mirrored about the x axis). A device's met1 gate
bar lies over its inner source and drain columns, so a met2 route from the bar's
side cannot reach those columns past it. Upside down, every column net (r1,
r2, uk, vk, IOUT and the inverters' outputs) is joined in the 5 um channel
between the row and the unit matrix, where the matrix's pads are. The gate nets
(IREF, swk, Bk and MSR's gate on VSS) are joined in the 4 um channel under the
row. Each branch's own node (r2, vk) is routed inside the branch. The block's
routes keep clear of the matrix's wiring and stay out of its interior.

| port | labelled on |
|---|---|
| VDD | the n-well ring's bottom side |
| VSS | the p+ ring's bottom side |
| IREF | the matrix's IREF pad |
| B0..B3 | the gate bar of MPIk |
| IOUT | a drain column of MC0 |

### Sign-off

`python -m jujgen.build` and then `signoff run signoff/neuron.toml --only
drc,lvs,pex` (2026-12-25) gave zero DRC errors on the synapse in the kit's
KLayout deck and in Magic's full rules, an LVS match of 34 devices and 8 ports,
sizes included, and an extraction with 869.9 fF of wiring. `make check-rings`
passes on it. LVS stays open only for the two ring cells, ptap_ring and
nwell_ring, which hold no device.

The faults `ring_removed_synapse_ptap` and `ring_removed_synapse_nwell` draw the
block's p+ ring, or the n-well ring round the pfet row, into a cell that nothing
places, while the routes still end where the ring was. The matrix's own rings
stay. Each was checked in a scratch copy with the patch applied, the copy's own
`python -m jujgen.build` and `make check-rings`:

| fault | ring removed | lines printed | from the row and the inverters | from the matrix |
|---|---|---|---|---|
| ring_removed_synapse_ptap | the block's p+ ring | 58 of "synapse: ptap ring missing" | 18 (every switch, cascode and inverter) | 40 |
| ring_removed_synapse_nwell | the n-well ring of the pfet row | 54 of "synapse: nwell ring missing" | 14 (every pfet of the row) | 40 |

The row's devices are in no ring at all. The matrix's units are still inside
the matrix's rings, but those rings reach VSS and VDD only through routes that
end where the block's ring was, away from the side that carries the label. The
check therefore finds them on no net of the right name, and reports them too.

## Monte Carlo

Row 5 is judged at the four tt corners with 40 samples each, on the extracted
synapse and neuron. The limits are a mean of max(e1^2, e15^2) of at most 4 %^2
(row ratio) and a sigma of e1 of at most 2 % (row ratio_sigma).
`signoff sim signoff/neuron.toml mc -j 2` draws the rows' own samples with
signoff's seed, and with `python -m jujgen.analysis.mcsummary` it gave on
2026-12-25:

| corner | mean e1 (%) | sigma e1 (%) | RMS e1 (%) | mean of max(e1^2, e15^2) (%^2) |
|---|---|---|---|---|
| tt_3v0_cold | 0.019 | 1.027 | 1.014 | 1.256 |
| tt_3v0_hot | 0.098 | 0.731 | 0.728 | 0.637 |
| tt_5v0_cold | 0.590 | 1.042 | 1.186 | 1.595 |
| tt_5v0_hot | 0.577 | 0.740 | 0.931 | 0.960 |

The worst corner is tt_5v0_cold, where the systematic 0.7 % adds to the
mismatch. `signoff run` uses the same seed. Its run of 2026-12-25 with the
transient bench drew the same samples and read row ratio within 0.006 %^2 and
row ratio_sigma within 0.003 % of these figures.

A larger run, `make mc N=300 SEED=7 J=2` (2026-12-25, 11 min of CPU on two
cores), gave:

| corner | samples | mean e1 (%) | sigma e1 (%) | RMS e1 (%) | mean of max(e1^2, e15^2) (%^2) |
|---|---|---|---|---|---|
| tt_3v0_cold | 300 | 0.109 | 1.145 | 1.149 | 1.530 |
| tt_3v0_hot | 300 | 0.165 | 0.809 | 0.825 | 0.786 |
| tt_5v0_cold | 300 | 0.677 | 1.167 | 1.348 | 2.103 |
| tt_5v0_hot | 300 | 0.640 | 0.825 | 1.044 | 1.230 |

The 300-sample sigmas lie 11 to 12 % above the 40-sample ones, about one
standard error of a 40-sample sigma, and both rows keep about half their limit.
The 300-sample means lie within 0.003 % of e1 without mismatch at each corner.

The schematic and the extracted netlists were run with the same seed,
`signoff sim signoff/neuron.toml mc --samples 40 --seed 1 -j 2 --corner
tt_3v0_cold,tt_3v0_hot,tt_5v0_cold,tt_5v0_hot`, once with `--schematic` and once
without (2026-12-25):

| corner | netlist | e1 without mismatch (%) | mean e1 (%) | sigma e1 (%) | RMS e1 (%) | mean of max(e1^2, e15^2) (%^2) |
|---|---|---|---|---|---|---|
| tt_3v0_cold | schematic | 0.108 | 0.226 | 1.088 | 1.098 | 1.331 |
| tt_3v0_cold | extracted | 0.111 | 0.459 | 1.064 | 1.146 | 1.461 |
| tt_3v0_hot | schematic | 0.161 | 0.247 | 0.768 | 0.797 | 0.705 |
| tt_3v0_hot | extracted | 0.166 | 0.416 | 0.754 | 0.853 | 0.796 |
| tt_5v0_cold | schematic | 0.674 | 0.792 | 1.111 | 1.353 | 1.952 |
| tt_5v0_cold | extracted | 0.679 | 1.032 | 1.082 | 1.485 | 2.366 |
| tt_5v0_hot | schematic | 0.635 | 0.721 | 0.783 | 1.057 | 1.180 |
| tt_5v0_hot | extracted | 0.643 | 0.896 | 0.767 | 1.174 | 1.457 |

Without mismatch the layout moves e1 by 0.003 to 0.008 %, so the wiring adds no
systematic error of note. The sigmas agree within 3 %. The extracted means are
0.17 to 0.24 % higher, but the two runs do not draw the same mismatch, because
the extracted netlist names its devices differently and holds each finger and
each dummy as a device of its own. The difference of two 40-sample means has a
standard error of about 0.24 % at the cold corners and 0.17 % at the hot ones,
so the shift is about one standard error. It is this draw's own, since the
300-sample means on the extracted netlists above sit on e1 without mismatch.
Every corner meets row 5 on both netlists.

Unit L 8 um meets the design aim of sigma(e1) <= 1.5 %, so no other length was
simulated. The kit's only term is a threshold shift, so the error falls roughly
as 1/L at a fixed current and W, and the unit's gate drive rises with L, which
would also widen the unit's source-drain voltage at the cost of headroom.

### Run time

The transient bench spent about 7 s of CPU a run, and the op spends about
0.6 s. Most of that is ngspice reading the netlists and the models, because the
same deck with its two ops taken out still needs 0.55 s. The figures below are
CPU seconds (user plus system, children included, from the shell's `time`)
unless said otherwise, all from 2026-12-25.

| what | transient bench | op bench |
|---|---|---|
| one run, tt_3v0_cold sample 1, `ngspice -b` on a copy of its run folder, range of 3 | 7.6 to 8.3 | 0.62 to 0.68 |
| the mc bench of a whole `signoff run`, 160 samples and 20 corners | 1284 | 115 |
| the unit_w_cut fault, 160 runs of row ratio on one core | 1135 | 86 |

For the mc bench, the report of a whole `signoff run` gives seconds per check
but none per bench, so both columns were timed with `signoff sim`. The
transient figure is the sum of `signoff sim signoff/neuron.toml mc_tran
--samples 40 --corner tt_3v0_cold,tt_3v0_hot,tt_5v0_cold,tt_5v0_hot -j 2` (160
runs, 1142 s) and of the same with `--samples 0` (20 corners, 142 s). The op
figure is `signoff sim signoff/neuron.toml mc -j 1`, whose 180 runs took 118 s
of wall time. The transient fault figure is the spec seconds in the fault's own
report of that `signoff run` (one core, wall time). The op fault figure was
taken in the fault's scratch copy below, where `signoff sim
signoff/neuron.toml mc --corner tt_3v0_cold,tt_3v0_hot,tt_5v0_cold,tt_5v0_hot
-j 1` ran the 160 samples and the 4 corners in 89 s of wall time. The fault's
own build (`python -m jujgen.build`, 33 s in that run) is the same for both.

## The unit_w_cut fault

The fault `unit_w_cut` draws the 15 output units 10 % narrower, in the circuit
and in the unit matrix (labels B0 to B3), and leaves the reference as it is. In
a scratch copy with the patch applied and the copy's own `python -m
jujgen.build`, on the extracted netlists (2026-12-25):

| run | corner | row ratio (%^2) | e1 without mismatch (%) | e15 without mismatch (%) |
|---|---|---|---|---|
| `signoff sim signoff/neuron.toml mc --samples 5 --corner tt_3v0_cold,tt_5v0_hot -j 2` | tt_3v0_cold | 61.27 | -7.81 | -7.88 |
| same | tt_5v0_hot | 63.83 | -7.92 | -8.06 |

Row ratio fails at both corners (limit 4 %^2), so the fault is caught. The run
at the four tt corners with 40 samples, timed under Run time, read 62.14 to
74.91 %^2, worst at tt_3v0_hot. The fault run of the whole `signoff run` made
with the transient bench on 2026-12-25 read 62.11 to 74.89 %^2.
