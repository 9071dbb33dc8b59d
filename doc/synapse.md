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

The `mc` bench feeds IOUT into the extracted neuron's IIN through a 0 V source,
with EN high, and reads codes 1 and 15. The current is the mean over four whole
ring periods of a transient. A DC operating point of the neuron with EN high
would need the ring's seed stage (as in `benches/op.sp`), while v(IIN) depends
only on the input diode, and over whole periods the charge that the ring couples
into IIN cancels. At tt_3v0_cold without mismatch the bench gives e1 = 0.108 %,
which lies between the DC sweep's values at 0.5 V and at 1.257 V, as expected
for an input near 0.84 V at code 1 (the review table, R6).

The same bench checks codes 1 and 15 at all 20 corners without mismatch (rows
`code1_err` and `code15_err`, each within 2 % either way). Run with
`signoff sim signoff/neuron.toml mc --samples 0 -j 3` on 2026-12-25, e1 ranges
from 0.089 to 0.711 % and e15 from -0.007 to 0.606 %. The worst corner for both is
ff_5v0_cold, and every 5.0 V corner reads 0.4 to 0.7 %.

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
| tt_3v0_hot | 1.746 | 1.521 | 8.80 | 0.853 | 0.447 | 0.275 | 0.742 | 0.767 |
| tt_5v0_cold | 2.566 | 1.964 | 11.78 | 0.857 | 0.660 | 0.357 | 1.061 | 1.112 |
| tt_5v0_hot | 1.768 | 1.465 | 8.84 | 0.858 | 0.455 | 0.267 | 0.746 | 0.783 |

At tt_3v0_cold, for example, the unit term is 0.851 x 2.535 x 3.0 mV = 0.648 %,
the cascode term 0.851 x 2.046 x 2.1 mV = 0.370 %, and the branch sigma their
root sum of squares, 0.746 %. Times sqrt(2) that gives 1.054 %, against 1.088 %
from 40 samples. The hand figures lie 3 to 5 % under the Monte Carlo's at all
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

Row 5 is judged at the four tt corners with 40 samples each.
`make mc N=40 SEED=1 J=3` (`signoff sim signoff/neuron.toml mc --samples 40
--seed 1 -j 3`, then `python -m jujgen.analysis.mcsummary`) gave, on 2026-12-25:

| corner | mean e1 (%) | sigma e1 (%) | RMS e1 (%) | mean of max(e1^2, e15^2) (%^2) |
|---|---|---|---|---|
| tt_3v0_cold | 0.228 | 1.088 | 1.099 | 1.333 |
| tt_3v0_hot | 0.250 | 0.767 | 0.798 | 0.707 |
| tt_5v0_cold | 0.793 | 1.112 | 1.354 | 1.955 |
| tt_5v0_hot | 0.723 | 0.783 | 1.058 | 1.182 |

The limits are a mean of at most 4 %^2 (row ratio) and a sigma of at most 2 %
(row ratio_sigma). The worst corner is tt_5v0_cold, where the systematic 0.7 %
adds to the mismatch. The run took 16 min 53 s of CPU for 180 runs (160 samples
and the 20 corners of the code rows), about 5.6 s a run. The same seed in an
earlier run gave the same figures.

The sign-off itself runs the bench on the extracted synapse and neuron, with
its own seed. The `signoff run` of 2026-12-25 on the merged design gave, with
40 samples a corner (RMS as sqrt(mean^2 + sigma^2)):

| corner | mean e1 (%) | sigma e1 (%) | RMS e1 (%) | mean of max(e1^2, e15^2) (%^2) |
|---|---|---|---|---|
| tt_3v0_cold | 0.024 | 1.029 | 1.029 | 1.262 |
| tt_3v0_hot | 0.103 | 0.731 | 0.738 | 0.638 |
| tt_5v0_cold | 0.593 | 1.042 | 1.199 | 1.598 |
| tt_5v0_hot | 0.580 | 0.741 | 0.941 | 0.963 |

A larger run on the extracted netlists, `make mc N=300 SEED=7 J=3` (2026-12-25,
162 min of CPU on three cores), gave:

| corner | samples | mean e1 (%) | sigma e1 (%) | RMS e1 (%) | mean of max(e1^2, e15^2) (%^2) |
|---|---|---|---|---|---|
| tt_3v0_cold | 300 | 0.115 | 1.145 | 1.149 | 1.531 |
| tt_3v0_hot | 300 | 0.170 | 0.810 | 0.826 | 0.787 |
| tt_5v0_cold | 300 | 0.680 | 1.167 | 1.349 | 2.107 |
| tt_5v0_hot | 300 | 0.644 | 0.825 | 1.046 | 1.234 |

The 300-sample sigmas lie 11 to 12 % above the 40-sample ones of the sign-off,
about one standard error of a 40-sample sigma, and both rows keep about half their
limit.

The same bench on the extracted synapse (and the extracted neuron) was run
with `signoff sim signoff/neuron.toml mc --samples 40 --seed 1 -j 3 --corner
tt_3v0_cold,tt_5v0_hot --out build/mc_ext`, then `python -m jujgen.analysis.mcsummary
build/mc_ext/spec/values.csv`, on 2026-12-25 (3 min 41 s on three cores):

| corner | netlist | e1 without mismatch (%) | mean e1 (%) | sigma e1 (%) | RMS e1 (%) | mean of max(e1^2, e15^2) (%^2) |
|---|---|---|---|---|---|---|
| tt_3v0_cold | schematic | 0.108 | 0.228 | 1.088 | 1.099 | 1.333 |
| tt_3v0_cold | extracted | 0.110 | 0.462 | 1.064 | 1.148 | 1.465 |
| tt_5v0_hot | schematic | 0.637 | 0.723 | 0.783 | 1.058 | 1.182 |
| tt_5v0_hot | extracted | 0.654 | 0.900 | 0.767 | 1.176 | 1.463 |

The schematic's figures without mismatch are those of the 20-corner run under
Ratio into the neuron. Without mismatch the layout moves e1 by 0.002 % at
tt_3v0_cold and by 0.017 % at tt_5v0_hot, so the wiring adds no systematic error
of note. The sigmas agree within 3 %. The means are
0.18 to 0.23 % higher on the extracted netlist. The two runs do not draw the
same mismatch, because the extracted netlist names its devices differently and
holds each finger and each dummy as a device of its own, so the difference of
the two means has a standard error of about 0.24 % at tt_3v0_cold and 0.17 % at
tt_5v0_hot, and the shift is about one standard error. A larger run would tell
whether it is real. Both corners meet row 5 (ratio at most 4 %^2,
ratio_sigma at most 2 %) with about the same margin as the schematic.

Unit L 8 um meets the design aim of sigma(e1) <= 1.5 %, so no other length was
simulated. The kit's only term is a threshold shift, so the error falls roughly
as 1/L at a fixed current and W, and the unit's gate drive rises with L, which
would also widen the unit's source-drain voltage at the cost of headroom.

## The unit_w_cut fault

The fault `unit_w_cut` draws the 15 output units 10 % narrower and leaves the
reference as it is. In a scratch copy with the patch applied and the copy's own
build, `signoff sim signoff/neuron.toml mc --samples 5 --corner
tt_3v0_cold,tt_5v0_hot -j 3` read a mean of 53.6 and 58.4 %^2 for row ratio
(limit 4), and e1 of -7.8 and -7.9 % without mismatch, so the fault is caught.
The full fault run, which simulates row ratio at 40 samples per corner, was not
made here.

Once the synapse had a layout, the bench simulates the extracted netlist, so the
patch now narrows the drawn units as well (labels B0 to B3 of the matrix). In a
fresh scratch copy, LVS of the synapse still matched, and `signoff sim
signoff/neuron.toml mc --samples 0 --corner tt_3v0_cold,tt_5v0_hot -j 3` on the
extracted netlists read e1 = -7.80 and -7.92 % and e15 = -7.88 and -8.06 %
(2026-12-25). The run with mismatch was not repeated.
