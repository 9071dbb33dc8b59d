# Theory of the neuron

The neuron is a ring of N = 5 stages (jujgen/cells/neuron.py).
Each stage is a starved inverter that drives only its slow node a, loaded by two MOS capacitors, and a shaper of two inverters that passes a sharp edge on to the next stage.
`jujgen/analysis/sizing.py` holds the formulas below as functions.
`python -m jujgen.analysis.sizing` evaluates them from the DC point of the `op` bench (`benches/op.sp`) and prints the prediction against the `fi` bench.
All simulation goes through `signoff sim`.

## The circuit

Each of the N stages (N odd) is a starved inverter that drives only its own slow node a, loaded by two MOS capacitors, and a shaper of two inverters that passes a sharp edge on to n.
Node a ramps from a rail to the shaper's trip point at the starve current over its capacitance, so f follows I_in closely.
Both shaper inverters are starved on their nfet side by a starve unit of their own, so that every gate of the stage draws a current that follows I_in (see "Supply current").
Stage 1's input and stage N's output are one net, fb, which also drives the two-inverter buffer to OUT.

EN (active high) runs the ring.
The first shaper inverter of each stage is gated: an nfet foot on EN, a pfet head on the stage's own inverted EN (enb{k}), and one reset device that forces c while EN is low.
The reset devices are chosen so that, with EN low, stages 1 to N-1 hold a consistent pattern and stage N is the single defect, with fb and OUT low (`reset_high` in the cell).
No gate then conducts, whatever the slow nodes hold, and when EN rises stage N launches exactly one edge.
With I_in = 0 the starve units of the second shaper inverters carry nothing, so a low n{k} or fb would float and the unstarved buffer could sit at mid-rail.
An nfet on enb{k} (MHN{k}) therefore holds each low n{k} while EN is low; a high n{k} is held by its own unstarved pfet.
EN low also resets each slow node a{k} to the level that its forced input gives it (MQN{k} or MQP{k}).
Every stage carries the same hold and reset devices, and those that its forced pattern does not use have their gates on the rail that keeps them off.
With one reset device a node, the nfets and pfets leaked differently into the slow nodes at ff_5v0_hot, so the stages differed while EN was high, and the stage product missed the loop figure by 37 times at 0.5 uA (`python -m jujgen.analysis.stagecheck --corner ff_5v0_hot`, 2026-12-26); with both devices on every node the two agree within 5.3 %.
When I_in stops, the charge on IIN still drains through the starve units for a while and moved the idle slow nodes by up to 3.5 V, so without the resets the first period after EN rose again read 89.6 % of the steady one (see the review table, V1).
Every stage has both a foot and a head, so the stages are the same circuit while EN is high (only the reset device, then off, differs), and one stage gives the DC point of all of them.
Each stage inverts EN for itself, because one enb net shared by all stages carried the late stages' signal back to stage 1 in the open chain of the loop bench (see "The loop bench on the 15-inversion chain").

| device | kind | d | g | s | W / L (um) | role |
|---|---|---|---|---|---|---|
| MIN | nfet | IIN | IIN | VSS | 4 x 2 / 4 | input diode, four starve units (m = 4) |
| MNM | nfet | pbias | IIN | VSS | 2 / 4 | mirrors IIN into the pfet bias branch |
| MPD | pfet | pbias | pbias | VDD | 4 / 4 | pfet diode |
| MNS{k}, MPS{k} | nfet, pfet | ns{k}, ps{k} | IIN, pbias | VSS, VDD | 2, 4 / 4 | starve sources, about IIN / 4 |
| MN{k}, MP{k} | nfet, pfet | a{k} | n{k-1} | ns{k}, ps{k} | 1, 2 / 2 | starved inverter |
| MCN{k}, MCP{k} | nfet, pfet | VSS, VDD | a{k} | VSS, VDD | 2 / 4 | MOS loads on a{k} |
| MEIN{k}, MEIP{k} | nfet, pfet | enb{k} | EN | VSS, VDD | 1, 2 / 0.5 | the stage's EN inverter |
| MFN{k}, MFP{k} | nfet, pfet | c{k} | a{k} | f{k}, h{k} | 0.42, 0.84 / 1 | gated shaper inverter |
| MEN{k}, MEP{k} | nfet, pfet | f{k}, h{k} | EN, enb{k} | fs{k}, VDD | 1, 2 / 0.5 | its foot and head |
| MFSN{k} | nfet | fs{k} | IIN | VSS | 2 / 4 | its starve unit, about IIN / 4 |
| MRN{k} or MRP{k} | nfet or pfet | c{k} | enb{k} or EN | VSS or VDD | 0.42 / 0.5 | reset of c{k} |
| MGN{k}, MGP{k} | nfet, pfet | n{k} | c{k} | gs{k}, VDD | 1, 2 / 0.5 | second shaper inverter |
| MGSN{k} | nfet | gs{k} | IIN | VSS | 2 / 4 | its starve unit |
| MHN{k} | nfet | n{k} | enb{k} or VSS | VSS | 0.42 / 0.5 | holds a low n{k} while EN is low (stages 2, 4 and 5), off for good in the others |
| MQN{k}, MQP{k} | nfet, pfet | a{k} | enb{k} or VSS, EN or VDD | VSS, VDD | 0.42 / 0.5 | one resets a{k} while EN is low, the other is off for good |
| MBN1, MBP1 | nfet, pfet | b1 | fb | VSS, VDD | 0.42, 0.84 / 2 | buffer stage 1 |
| MBN2, MBP2 | nfet, pfet | OUT | b1 | VSS, VDD | 2, 4 / 0.5 | buffer stage 2 |

`neuron_open` cuts fb at stage N's output: FBO holds stage N's output and the buffer's input, and FBI is the return wire to stage 1's gate.
Its pfet bias net is the port PBIAS, so that the loop bench can hold both bias lines AC-quiet.
`neuron_stage` is one stage with the bias branch, loaded by a copy of the next stage, for the stage and seed benches.

| cell | ports |
|---|---|
| `neuron` | VDD VSS IIN EN OUT |
| `neuron_open` | VDD VSS IIN EN PBIAS FBI OUT FBO |
| `neuron_stage` | VDD VSS IIN EN PBIAS IN OUT |

| parameter | default | why |
|---|---|---|
| n | 5 | odd and >= 3, so the ring has no stable state |
| w_in | 8 um | four starve units; keeps v(IIN) under 1.5 V at 18.75 uA, ss, -40 C |
| l_bias | 4 um | the starve sources see drains up to VDD (impact ionisation at 5 V) |
| w_ns, w_ps | 2, 4 um | small starve devices keep the charge parked on ns, ps small |
| w_n, w_p, l_inv | 1, 2, 2 um | the starved inverter |
| cap | (nfet, 2, 4), (pfet, 2, 4) | an nfet gate to VSS and a pfet gate to VDD, so one of them is inverted over the whole swing |
| shaper | ((0.42, 0.84, 1), (1, 2, 0.5)) | (W nfet, W pfet, L) of the two shaper inverters; the first conducts while a{k} crosses its trip point, so it is narrow and long |
| gate | ((1, 2, 0.5), (0.42, 0.42, 0.5)) | (W foot, W head, L), also the EN inverter's, and (W reset nfet, W reset pfet, L) |
| buf | ((0.42, 0.84, 2), (2, 4, 0.5)) | the buffer: stage 1 long and narrow, stage 2 drives the 50 fF bench load |
| shaper_starve | (2, None, 4) | (W nfet, W pfet, L) of the shaper inverters' starve units; None leaves that side unstarved |
| hold | (0.42, 0.5) | (W, L) of the nfets that hold a low n{k} while EN is low |
| slow_reset | (0.42, 0.42, 0.5) | (W nfet, W pfet, L) of the EN-low resets of the slow nodes |

## The layout

`neuron` and `neuron_open` are drawn by one function (jujgen/cells/neuron_layout.py) from the circuit, so the two cells have the same placement and the same routes, and differ only at the cut.
Every device comes from `device.mos` with its own diffusion, and every route from the project's router on met1 (horizontal) and met2 (vertical).

The block has four rows, from the bottom up:

| row | devices | in |
|---|---|---|
| nfet bias matrix | the input diode (four units of 2/4 um), the five nfet starve sources, the ten starve units of the shaper inverters, MNM, end dummies | the p+ ring |
| nfet stage row | each stage's other nfets, the buffer's nfets | the p+ ring |
| pfet stage row | each stage's other pfets, the buffer's pfets | the n-well ring |
| pfet bias matrix | the pfet diode MPD, the five pfet starve sources, dummies | the n-well ring |

Each stage has a column of its own, 22.22 um wide, and its nfets and pfets sit in the same slots of the two stage rows, so a net that joins an nfet to its pfet runs straight up on met2.
From left to right a column holds these slots:

| slot | nfet row | pfet row | mirrored |
|---|---|---|---|
| starved inverter | MN{k} | MP{k} | no |
| slow-node reset | MQN{k} (stages 2 and 4) | MQP{k} (stages 1, 3 and 5) | yes |
| MOS loads | MCN{k} | MCP{k} | no |
| EN inverter | MEIN{k} | MEIP{k} | no |
| foot and head | MEN{k} | MEP{k} | no |
| gated shaper inverter | MFN{k} | MFP{k} | no |
| reset of c | MRN{k} (stages 1 and 3) | MRP{k} (stages 2, 4 and 5) | yes |
| second shaper inverter | MGN{k} | MGP{k} | no |
| hold | MHN{k} (stages 2, 4 and 5) | empty | yes |

A device's drain is on its right unless the slot is mirrored.
Series devices therefore face each other, so f, h and c join by short straps, and the slow-node reset and the hold face the drains they pull (a{k} of the starved inverter, n{k} of the second shaper inverter).
The stage numbers in the table are those of the five-stage ring, and `neuron_stage` holds stages 1 and 2.
The buffer lies right of stage 5.

The nfet bias matrix has four slots under each stage column, and the pfet bias matrix two, at a pitch of 5.555 um and 11.11 um.
Stage k's units lie under column k, so that their drain nets (ns{k}, fs{k}, gs{k} and ps{k}) stay inside their own stage.
In the nfet row they are, from left to right, F{k} (MFSN{k}, the first shaper inverter's starve unit), S{k} (MNS{k}) and G{k} (MGSN{k}), and the column's fourth slot is left free.
Left of the middle column the free slot is the left one in odd columns and the right one in even columns.
Right of the middle it is the mirror image, and in the middle column it is a slot next to the centre.
MNM takes the free slot nearest the row's centre, and the four input-diode units take the others from the ends inwards:

    nfet row  D A F1 S1 G1 F2 S2 G2 A F3 S3 M G3 A F4 S4 G4 F5 S5 G5 A D
    pfet row  D D S1 S2 D S3 P D S4 S5 D D

The diode's centroid is the row's centre.
The starve sources' centroid is 0.1 slot from it, and that of all fifteen starve units 0.03 slot, because each column keeps its starve source in the middle of its three units.
Where the diode does not fit into the free slots (in `neuron_stage`, for example), both ends of the nfet row grow by the same number of slots.
The pfet row keeps MPD in the middle and dummies in the free slots.
All units of a row have the same size and orientation, and the layout function raises on a bias device that is not the row's unit (`shaper_starve` with another W or L, say).
It also raises on any device of the circuit that it does not place, so a device added to the stage cannot go missing until LVS.

A p+ tap ring on VSS surrounds the block, and a met1 VSS rail under the nfet stage row joins its two sides.
An n+ tap ring on VDD in an n-well surrounds both pfet rows, 1.09 um inside the p+ ring (Magic's diff/tap.20).
Every device lies within 15 um of a tap of its ring, so no inner taps are needed.

The router takes each stage's own nets inside that stage's column, and n{k} from stage k's column to the starved inverter of stage k+1 only (3.98 um into the next column).
The buffer's nets stay right of stage 5.
Stages two or more apart are therefore at least 18.24 um apart, and the buffer and OUT are more than one column from stage 4, well over Magic's 8 um coupling halo.
EN, IIN, the pfet bias net and the return wire cross the block, and are shared or held in the loop bench.
With the wider columns Magic extracts no capacitor between the slow nodes of neighbouring stages, in `neuron_open` or in `neuron_stage` (`signoff extract signoff/neuron.toml CELL`, 2026-12-26).

The return wire runs from a stub beside stage 5's output to stage 1's input.
In `neuron_open` the stub is the port FBI and its neighbour, 0.5 um away, is FBO (stage 5's output and the buffer's input).
In `neuron` a met1 bridge joins the two stubs into fb.
`python -m jujgen.checks.coupling` reads the extracted `neuron_open` and fails on any coupling between nets of stages two or more apart, or between the buffer or OUT and stages 1 to 4 (`make check-coupling`, run in CI).

`python -m jujgen.build` (2026-12-26) draws the cells at these sizes, ring included:

| cell | size (um) |
|---|---|
| `neuron`, `neuron_open` | 133.57 x 29.67 |
| `neuron_stage` | 83.58 x 27.67 |

## The ring as a feedback loop (small swing)

One stage is an inverting amplifier.
Its DC gain is A0 = gm R_L.
Its pole is w0 = 1 / (R_L C_L).
R_L is the stage's output resistance; C_L is the capacitance on its output node.
N stages in a loop give the loop gain

    H(s) = -A0^N / (1 + s/w0)^N

(Lecture 27, Oscillators, "Negative feedback gain with triple pole", for N = 3;
Oscillators and PLLs slides, "Ring Oscillators", Figure 14.8).

The loop oscillates where the Barkhausen conditions hold: |H(jw)| = 1 and the phase of H(jw) is 0 (mod 360 degrees).
The minus sign gives 180 degrees for odd N.
The poles must give the other 180 degrees, so each stage turns pi/N:

    arctan(w_osc / w0) = pi / N   =>   w_osc = tan(pi/N) w0

At w_osc, |1 + j tan(pi/N)| = 1 / cos(pi/N), so |H| = (A0 cos(pi/N))^N.
Unit loop gain needs

    A0 >= A0_min = 1 / cos(pi/N)

| N | turn a stage (deg) | w_osc / w0 | A0_min |
|---|---|---|---|
| 3 | 60 | 1.732 (sqrt 3) | 2.000 |
| 5 | 36 | 0.727 | 1.236 |
| 7 | 25.7 | 0.482 | 1.110 |

An even N has a positive DC loop gain.
Such a ring latches and never oscillates (Oscillators and PLLs slides, "Two stages", Figure 14.5; Lecture 27).
One or two stages cannot turn 180 degrees (slides, Example 14.1).
`sizing.check_n` therefore raises for even N and for N < 3.

Above A0_min the loop's poles lie in the right half plane and a small disturbance grows.
For A0 well above A0_min the growing wave runs near A0 w0 sin(pi/N).
That is sqrt(3) A0 w0 / 2 for N = 3 (slides, "Ring Oscillators", Figure 14.14).
The ring then runs into large swing.

## The starved inverter in small swing

Each half of a starved inverter is a device (gm, gmb, gds) with the starve device in its source.
The starve device's gds, g_s, ties the source node to AC ground.
At DC, with D = g_s + gm + gmb + gds:

    Gm   = gm  g_s / D      (output shorted)
    Gout = gds g_s / D      (input grounded)

Each half keeps the gain gm / gds, and its output conductance falls by g_s / D.
The loop bench's seed reads a whole stage's DC gain of 702 to 1229 over 0.5 to 20 uA at tt_5v0_cold (`signoff sim signoff/neuron.toml loop --schematic --corner tt_5v0_cold`, 2026-12-25), far above A0_min = 1.236.
The op bench does not print small-signal values, and the `loop` bench measures the start condition on the circuit (row 1 loop).
The small-swing theory serves as the start condition only, because the ring runs in large swing.

## Large swing: the shaper stage

In large swing the input of each starved inverter is a sharp edge from the previous shaper.
One device of the starved inverter turns fully on at once and passes its starve current, MNS (I_n) or MPS (I_p).
The slow node a then ramps from a rail to the shaper's trip point V_trip at I / C_a, the shaper flips, and the next stage starts.
One stage's two edges slew a from VDD down to V_trip and from 0 V up to V_trip:

    1/f = N ( C_a (VDD - V_trip) / I_n + C_a V_trip / I_p )

With I_n = I_p = I the span is VDD whatever V_trip, and f = I / (N C_a VDD).
The starve sources mirror I_in by w_ns / w_in = 0.25, so f / I_in is set by C_a and VDD alone.
`sizing` prints this as "f slow node", with C_a taken at V_trip.

At DC every stage sits at V*, where its output equals its input.
The shaper's gain is high, so a sits at the trip point of the gated shaper inverter, and the op bench reads V_trip as v(a1).
V_trip is a property of the shaper (MFN, MFP with foot and head), not of the current.
It stays at 2.240 to 2.242 V over 0.5 to 20 uA at tt_5v0_cold, and at 1.347 V at tt_3v0_cold (tables below).
That is what makes f follow I_in, where the plain ring's span shrank as the current grew (last section).

"f shaper stage" adds three terms to each edge:

- **C_a over the swing.** The MOS loads are an nfet gate to VSS and a pfet gate to VDD. Both are inverted at V_trip, and near each rail one of them is depleted. The op bench reads C_a at V_trip and, on its seed stage, at both rails (at tt_5v0_cold 50.7 to 52.9 fF at V_trip, 44.9 fF at VDD and 41.8 fF at 0 V). Each edge takes the mean of its rail's value and the value at V_trip.
- **Gate-drain charge.** The input edge couples VDD through the overlap of MN and MP (C_gd,in) onto a, and c swinging to the next inverter's trip point V_c couples through the overlap of MFN and MFP (C_gd,sh). Each adds C_gd dV to the charge the starve source must move.
- **Shaper delay.** Past V_trip the shaper inverter drives G_sh (gm of MFN and MFP) times the overdrive into node c (C_c), and the overdrive grows at the slope S = I / C_a. Node c has moved dV_c after t_sh = sqrt(2 C_c dV_c / (G_sh S)). dV_c is V_c when a falls and VDD - V_c when a rises.

Together:

    Q_fall = (VDD - V_trip) (C_a,top + C_a) / 2 + C_gd,in VDD + C_gd,sh V_c
    Q_rise = V_trip (C_a,bottom + C_a) / 2 + C_gd,in VDD + C_gd,sh (VDD - V_c)
    1/f    = N ( Q_fall / I_n + t_sh,fall + Q_rise / I_p + t_sh,rise )

The second shaper inverter (W/L 1/0.5 and 2/0.5) and the next stage's input edge are left out.
We estimate each at a few tenths of a nanosecond (about 12 fF on n, driven by the 1/0.5 nfet or the 2/0.5 pfet), against ramps of 14 ns and more; this was not simulated on its own.
C_a,top and C_a,bottom are read on the seed stage with its input held at a rail, while in the ring the input has just switched to the other rail; only the inverter's drain capacitance (about 2 fF) differs between the two.

The formulas above were written for the stage before its shaper inverters were starved, and the tables of "Bias point" and "Prediction against simulation" below were run on that stage (2026-12-25).
On the starved stage the first shaper inverter trips where its unstarved pfet passes the starve unit's current, near VDD - V_SG,p, so V_trip moves a little with I_in (3.91 V at 0.5 uA to 3.46 V at 20 uA at tt_5v0_cold).
The second shaper inverter is no longer fast in both directions, because n now falls at the starve unit's current, and that edge is the largest part of the shaper's time ("Supply and temperature", "What the waveforms show").
`sizing` does not model it, so on the adopted stage "sim / shaper stage" reads 0.781 to 0.809 at tt_5v0_cold (`python -m jujgen.analysis.sizing --corner tt_5v0_cold`, 2026-12-26), partly under the 0.8 to 1.25 that the earlier stage met.

## Supply current

A sensor node pays for every microampere, so the neuron's supply current should follow I_in.
The floor is set by what the ring must move: the pfet bias branch (I_in / 4) and the charge on the slow nodes.
Each slow node is charged from VDD by its pfet starve unit for one ramp a period, so the N nodes together draw I_in / 4 on average.
That puts the floor near I_in / 2.

Before this change the stage drew 36.5 uA at 1 uA and 44.7 uA at 10 uA (tt_5v0_cold).
The first shaper inverter was not starved, and its input a ramps at I / C.
Each crossing of its conducting window therefore lasts in proportion to 1 / I, while crossings come in proportion to I.
Its crossover current averaged over a period does not depend on I_in at all.

### Starving one side of each gate

The crossover current of an inverter flows through its nfet and its pfet in series.
A starve unit on one side alone therefore bounds it by the starve current, whatever the input's slope.
The stage now starves every inverter this way.
The starved inverter onto a keeps its two starve units, and each shaper inverter has one nfet starve unit of its own (MFSN{k}, MGSN{k}, the same 2 / 4 um unit as MNS{k}, so about I_in / 4).

Starving both sides at equal currents looks more thorough but does not work.
While a crosses the window where both devices of the first shaper inverter could pass more than their starve current, both halves are limited to the same current.
The output c then only follows the small difference between two matched sources, lingers at mid-rail and glitches.
A glitch on n reverses the next stage's ramp, so extra edges enter the ring.
At ss_5v0_cold this stage (attempt 1 below) ran with several edges at low currents, and f jumped between modes from point to point.

With the pfet side unstarved the trip point is sharp.
As a rises, c stays high until the pfet's own current falls below the starve unit's, and then the nfet side discharges c at up to I_in / 4.
As a falls, the unstarved pfet pulls c up as soon as its current exceeds the starve unit's.
The trip point now moves a little with I_in, but this does not bend the f against I_in line.
Each slow node ramps from one rail to the trip point and later from the other rail back to it, so one stage's two ramps span VDD whatever the trip point is ("Large swing", above).

### Hand estimate

The crossover current of a gate whose input ramps at I / C is about its mean current in the conducting window times the fraction of the period spent there.
For the first shaper inverter, a spends about a quarter of each period between V_tn and VDD - |V_tp| at 5.0 V (3.1 V of each 5 V ramp, two ramps a period), and the starve unit caps the current there at I_in / 4.
Estimates at tt_5v0_cold and I_in = 1 uA, made before the runs, and the split that a copy of the supply deck read afterwards with the buffer and the bias branch on supply sources of their own (plain ngspice without the PDK's `.spiceinit`, on the schematic of attempt 3, 2026-12-26; the supply bench itself read 2.19 uA there):

| part | estimate (uA) | simulated (uA) |
|---|---|---|
| pfet bias branch, I_in / 4 | 0.25 | 0.26 |
| the five stages: slow nodes (I_in / 4), first shaper inverters (5 x 0.25 x I_in / 4) and logic nodes (5 x 40 fF x 5 V x f) | 0.75 | 0.76 |
| buffer, first inverter | 0.3 | 0.47 |
| buffer, second inverter and OUT's 50 fF | 0.05 | 0.48 |
| total | 1.35 | 1.97 |

The estimate missed the buffer's second inverter.
Node fb falls at I_in / 4 over about 40 fF, so the buffer's first inverter passes b1 through its window in some tens of nanoseconds, and the 2 / 0.5 and 4 / 0.5 um devices of the second inverter carry a large crossover current for that time.
The unstarved buffer is now half of the supply at 1 uA.
Starving it as well bounds that current too, at the price of one edge of OUT at the starve current over the 50 fF load (attempt 4 below).

### Attempts

Each attempt was estimated by hand first and then simulated on the schematic with `signoff sim signoff/neuron.toml fi` and `supply --schematic --corner C` (2026-12-26).
Supply is the mean of i(VDD) over 8 periods at 1 and 10 uA, row 3 is `fi.lin_dev_pct`, and swing is `fi.swing_min_pct`.

| attempt | circuit | estimate at 1 uA, tt_5v0_cold |
|---|---|---|
| 0 | the stage before this change: shaper inverters not starved | not estimated (the stage as it stood) |
| 1 | every gate starved on both sides; shaper starve devices W 8 / 16 um, L 4 um, at I_in | 1.9 uA |
| 2 | shaper inverters starved on the nfet side only, W 8 um L 4 um, at I_in | 2.0 uA |
| 3 | shaper inverters starved on the nfet side only, one starve unit (W 2 um L 4 um), at I_in / 4 | 1.35 uA |
| 4 | attempt 3 with its EN-low holds and resets, and the buffer starved too: the first inverter's nfet by one unit (I_in / 4), the second inverter's pfet by W 16 um L 4 um from the pfet bias net (I_in) | 1.1 uA |

| attempt | corner | supply at 1 uA (uA) | supply at 10 uA (uA) | energy (pJ) | row 3 (%) | rising steps | swing (% of VDD) |
|---|---|---|---|---|---|---|---|
| 0 | tt_5v0_cold | 36.5 | 44.7 | 119.6 | 3.35 | 15 | 100.8 |
| 0 | ss_5v0_cold | 46.6 | 52.4 | 139.4 | 1.46 | 15 | 100.9 |
| 0 | ff_5v0_hot | 38.6 | 44.8 | 122.9 | 4.02 | 15 | 100.9 |
| 0 | tt_3v0_hot | 5.70 | 12.0 | 11.8 | 5.11 | 15 | 102.5 |
| 0 | ss_3v0_hot | 4.54 | 10.6 | 10.5 | 5.42 | 15 | 102.3 |
| 0 | fs_3v0_hot | 5.41 | 11.7 | 11.7 | 4.99 | 15 | 102.1 |
| 1 | tt_5v0_cold | 2.43 | 17.9 | 52.7 | 0.65 | 15 | 100.9 |
| 1 | ss_5v0_cold | 7.97 | 25.8 | 74.3 | 98.4 | 9 | 100.7 |
| 1 | ff_5v0_hot | 3.13 | 19.1 | 61.9 | 6.16 | 15 | 100.7 |
| 1 | tt_3v0_hot | 1.49 | 9.55 | 9.94 | 1.50 | 15 | 102.1 |
| 1 | ss_3v0_hot | 1.51 | 8.93 | 9.22 | 2.46 | 15 | 101.8 |
| 1 | fs_3v0_hot | 1.52 | 9.34 | 9.79 | 1.30 | 15 | 101.8 |
| 2 | tt_5v0_cold | 2.43 | 19.2 | 53.8 | 2.56 | 15 | 102.2 |
| 2 | ss_5v0_cold | 2.41 | 20.6 | 57.0 | 2.20 | 15 | 102.2 |
| 2 | ff_5v0_hot | 2.94 | 20.3 | 59.4 | 2.31 | 15 | 101.8 |
| 2 | tt_3v0_hot | 1.76 | 10.2 | 10.4 | 2.19 | 15 | 102.8 |
| 2 | ss_3v0_hot | 1.74 | 9.62 | 9.72 | 4.05 | 15 | 102.9 |
| 2 | fs_3v0_hot | 1.76 | 10.2 | 10.4 | 2.11 | 15 | 102.4 |
| 3 | tt_5v0_cold | 2.19 | 11.1 | 33.6 | 3.23 | 15 | 100.5 |
| 3 | ss_5v0_cold | 2.26 | 12.0 | 36.4 | 2.11 | 15 | 100.4 |
| 3 | ff_5v0_hot | 2.59 | 11.8 | 37.7 | 4.93 | 15 | 101.0 |
| 3 | tt_3v0_hot | 1.12 | 7.85 | 9.33 | 2.43 | 15 | 101.6 |
| 3 | ss_3v0_hot | 0.98 | 7.61 | 8.89 | 2.40 | 15 | 101.9 |
| 3 | fs_3v0_hot | 1.06 | 7.82 | 9.33 | 2.28 | 15 | 102.0 |
| 4 | tt_5v0_cold | 1.13 | 10.2 | 31.4 | 4.58 | 15 | 100.3 |
| 4 | ss_5v0_cold | 1.11 | 10.1 | 30.9 | 3.81 | 15 | 100.3 |
| 4 | ff_5v0_hot | 1.24 | 10.6 | 34.5 | 5.22 | 15 | 100.1 |
| 4 | tt_3v0_hot | 0.90 | 7.73 | 9.30 | 2.48 | 15 | 100.3 |

Attempt 1 is the stage that the plan proposed.
Its second mode at ss_5v0_cold is the dead zone described above, and it also raised the supply there to 7.97 uA, because the extra edges multiply the charge the ring moves.
Attempts 2 and 3 met every row at the six corners.
We adopted attempt 3: at 10 uA it draws 40 % less than attempt 2, its starve units are the input diode's own unit, and the layout needs no wide device.
Attempt 4 came after the extracted run showed the buffer drawing most of the supply at 1 uA (see "The starved stage after extraction").
It ran on an edited copy of the schematic netlist at four corners only (the fi and supply benches, 2026-12-26), and it halves the supply at 1 uA.
Its price is one slow edge at OUT, which rises at I_in over the 50 fF load (about 250 ns at 1 uA and 5.0 V), and its pfet starve device sits beside the buffer, away from the bias matrices.
It is not adopted here, because it has no layout, no review and no run at the other corners.

The adopted stage is attempt 3 with the EN-low holds and slow-node resets that the review asked for (review table, V1 and V3), on every stage alike.
On the schematic at all 20 corners (`signoff sim signoff/neuron.toml BENCH --schematic -j 2`, 2026-12-26, benches at the fi step of 1/400 period with gear integration):

| row | worst | corner |
|---|---|---|
| swing | 100.0 % of VDD | ss_5v0_hot |
| rising | 15 steps at every corner | |
| linearity (row 3) | 5.25 % | ff_5v0_hot |
| supply (row 4) | 12.0 uA | ff_5v0_hot |
| supply_low | 3.05 uA | ff_5v0_hot |
| energy | 7.75 to 38.5 pJ | |
| startup | 100.4 % of VDD | sf_5v0_cold |
| loop_gain | 4.44e19 | fs_5v0_hot |
| enable_restart | 99.8 to 100.6 % | |
| enable_code | 97.7 to 102.3 % | |
| enable_idle | 36.8 nA | sf_5v0_hot |

The figures after extraction are in "Extracted against schematic".

### Watching for a second mode

A ring that runs with more than one edge reads far too fast at some currents and not at others.
On attempt 1 at ss_5v0_cold the fi bench caught it twice over: 9 rising steps of 15 (row 2) and 98.4 % off the line (row 3).
The enable bench at 10 uA did not: its restart row read 99.95 % there, because the second mode showed only at the low currents of the sweep (`signoff sim signoff/neuron.toml enable --schematic --corner ss_5v0_cold`, 2026-12-26).
Reviewer runs on attempt 1 found the same mode at ss_5v0_hot (13 rising steps, row 3 44.1 %, supply_low 7.52 uA), and at ss_5v0_cold an enable run at 1 uA (`enable --at iin_ua=1`) read a restart of 13.1 %, so the restart row does catch it at a current where it shows.
The start-up row judges swing alone and passed at 101.3 % while OUT rose 135 times in its window.
`python -m jujgen.analysis.sizing` first stopped on attempt 1 at ss_5v0_cold without its comparison, because fi missed its rows and signoff exited 1.
It now prints the comparison when every run gave its figures and only rows were missed, and then exits 1 naming them.
On attempt 1 at ss_5v0_cold (`python -m jujgen.analysis.sizing --corner ss_5v0_cold`, 2026-12-26) simulation over prediction ("sim / shaper stage") reads 1.4 to 3.5 at 9 of the 11 points from 0.5 to 5.85 uA and 0.76 to 0.93 at the others, where attempt 3 reads 0.78 to 0.81 at every point (tt_5v0_cold).
A second mode therefore shows as a ratio of 1.4 to 3.5 that jumps from point to point.

## Bias point (op bench)

`benches/op.sp` brings the ring to its DC point, every stage at V*, and prints stage 1's slow node, its shaper and the starve currents.
The DC point has no easy Newton start, so the bench seeds it from one open stage as the `loop` bench does (the deck's comments give the method).
Values at 5 of the 18 points, from the op runs of the next section.

tt_5v0_cold (`python -m jujgen.analysis.sizing --corner tt_5v0_cold --out build/sizing_tt_5v0_cold`, 2026-12-25, after the input diode became four units):

| I_in (uA) | I_n, I_p (uA) | I stage (uA) | V* (V) | V_trip (V) | V_c (V) | C_a bottom, trip, top (fF) | C_gd in, shaper (fF) | G_sh (uS) | C_c (fF) | t_sh fall, rise (ns) | ramps fall, rise (ns) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 0.5 | 0.13, 0.132 | 0.128 | 3.812 | 2.242 | 2.225 | 41.8, 52.9, 44.9 | 0.74, 0.31 | 94.0 | 4.75 | 9.55, 10.6 | 1068, 839.1 |
| 4.57 | 1.18, 1.18 | 1.16 | 3.525 | 2.241 | 2.266 | 41.8, 51.7, 44.9 | 0.74, 0.31 | 93.9 | 4.73 | 3.17, 3.47 | 117, 92.32 |
| 20 | 5.1, 5.12 | 5 | 2.942 | 2.240 | 2.315 | 41.8, 50.7, 44.9 | 0.74, 0.31 | 93.9 | 4.73 | 1.52, 1.64 | 26.7, 21.12 |
| 1 | 0.259, 0.262 | 0.255 | 3.751 | 2.242 | 2.236 | 41.8, 52.8, 44.9 | 0.74, 0.31 | 94.0 | 4.74 | 6.78, 7.5 | 536.1, 421.8 |
| 10 | 2.56, 2.57 | 2.52 | 3.296 | 2.240 | 2.288 | 41.8, 50.8, 44.9 | 0.74, 0.31 | 93.9 | 4.73 | 2.14, 2.32 | 53.26, 42.08 |

tt_3v0_cold (`python -m jujgen.analysis.sizing --corner tt_3v0_cold --out build/sizing_tt_3v0_cold`, 2026-12-25, after the input diode became four units):

| I_in (uA) | I_n, I_p (uA) | I stage (uA) | V* (V) | V_trip (V) | V_c (V) | C_a bottom, trip, top (fF) | C_gd in, shaper (fF) | G_sh (uS) | C_c (fF) | t_sh fall, rise (ns) | ramps fall, rise (ns) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 0.5 | 0.127, 0.127 | 0.122 | 1.472 | 1.347 | 1.351 | 41.5, 49.4, 44.6 | 0.75, 0.31 | 49.1 | 4.69 | 10, 11.1 | 630.8, 502.3 |
| 4.57 | 1.15, 1.15 | 1.09 | 1.423 | 1.347 | 1.353 | 41.5, 49.4, 44.6 | 0.75, 0.31 | 49.1 | 4.69 | 3.33, 3.67 | 69.56, 55.38 |
| 20 | 5.01, 5.01 | 3.02 | 1.353 | 1.347 | 1.357 | 41.5, 49.4, 44.6 | 0.74, 0.31 | 49.1 | 4.69 | 1.6, 1.76 | 16.02, 12.76 |
| 1 | 0.254, 0.254 | 0.244 | 1.479 | 1.347 | 1.351 | 41.5, 49.4, 44.6 | 0.75, 0.31 | 49.1 | 4.69 | 7.09, 7.83 | 316.3, 251.9 |
| 10 | 2.52, 2.52 | 2.1 | 1.368 | 1.347 | 1.356 | 41.5, 49.4, 44.6 | 0.74, 0.31 | 49.1 | 4.69 | 2.26, 2.48 | 31.92, 25.41 |

C_a: gates of MCN1, MCP1, MFN1, MFP1 (cgg + overlaps) and drains of MN1, MP1 (cdd + cgdo + capbd) on a1.
The bottom and top values are the same sum on the seed stage with a1 at 0 V and at VDD.
C_c: gates of MGN1, MGP1 and drains of MFN1, MFP1, MRN1 on c1.
"ramps" are Q_fall / I_n and Q_rise / I_p.
The schematic gives no junction areas (ad = as = 0), so capbd is near 0; extraction will add it.
At 3.0 V and high currents the stage current at the DC point (3.02 uA at 20 uA) falls below the bias branch's 5.01 uA, because the starve devices leave saturation there.
During a ramp one inverter device is fully on and the starve device's drain sits far from its rail, so the prediction uses the bias branch's current.

Across all 20 corners at 0.5, 5 and 20 uA the seeded DC point solved in every run (`signoff sim signoff/neuron.toml op --schematic --at iin_ua=0.5,5,20 -j 3`, 2026-12-25).
At ff_3v0_cold and 0.5 uA the seed search stopped after four of its five sweeps, where the crossing no longer stood out of the solver's tolerance.

## Prediction against simulation

Each table comes from one run of `python -m jujgen.analysis.sizing` on the schematic netlist.
The script runs `signoff sim signoff/analysis.toml op --schematic --corner C --at iin_ua=...` at the 18 points, then `signoff sim signoff/analysis.toml fi --schematic --corner C`, and reads the figures from the values.csv of each run.
"f simulated" is the fi bench's `fmhz_<I>`: 4 divided by the time of the last 4 measured periods of OUT.

The tables here were made while the script still read the lines that signoff prints, which carry five digits.
A rerun at tt_5v0_cold through values.csv (`python -m jujgen.analysis.sizing --corner tt_5v0_cold --out build/sizing_after`, 2026-12-25) printed the same tables except for the last digit in seven cells, for example 0.1261 in place of 0.126 MHz simulated at 0.639 uA and 314 in place of 314.1 ns at 1.71 uA.
With its values rounded to five digits, both tables come out as before.

tt_5v0_cold (`python -m jujgen.analysis.sizing --corner tt_5v0_cold --out build/sizing_tt_5v0_cold`, 2026-12-25, after the input diode became four units):

| I_in (uA) | f slow node (MHz) | f shaper stage (MHz) | f simulated (MHz) | sim / slow node | sim / shaper stage |
|---|---|---|---|---|---|
| 0.5 | 0.09905 | 0.1038 | 0.09948 | 1.004 | 0.959 |
| 0.639 | 0.1265 | 0.1323 | 0.126 | 0.997 | 0.953 |
| 0.818 | 0.1615 | 0.1686 | 0.1625 | 1.006 | 0.964 |
| 1.05 | 0.2064 | 0.215 | 0.2032 | 0.985 | 0.945 |
| 1.34 | 0.2638 | 0.2741 | 0.264 | 1.001 | 0.963 |
| 1.71 | 0.3374 | 0.3495 | 0.3331 | 0.987 | 0.953 |
| 2.19 | 0.432 | 0.4457 | 0.4256 | 0.985 | 0.955 |
| 2.8 | 0.5535 | 0.5686 | 0.5396 | 0.975 | 0.949 |
| 3.58 | 0.7102 | 0.7255 | 0.6806 | 0.958 | 0.938 |
| 4.57 | 0.9125 | 0.9261 | 0.8722 | 0.956 | 0.942 |
| 5.85 | 1.173 | 1.182 | 1.103 | 0.940 | 0.933 |
| 7.48 | 1.507 | 1.507 | 1.408 | 0.935 | 0.934 |
| 9.56 | 1.931 | 1.918 | 1.786 | 0.925 | 0.931 |
| 12.2 | 2.471 | 2.438 | 2.293 | 0.928 | 0.941 |
| 15.6 | 3.157 | 3.094 | 2.865 | 0.908 | 0.926 |
| 20 | 4.032 | 3.923 | 3.626 | 0.899 | 0.924 |
| 1 | 0.1974 | 0.2057 | 0.196 | 0.993 | 0.953 |
| 10 | 2.02 | 2.004 | 1.871 | 0.926 | 0.934 |

tt_3v0_cold (`python -m jujgen.analysis.sizing --corner tt_3v0_cold --out build/sizing_tt_3v0_cold`, 2026-12-25, after the input diode became four units):

| I_in (uA) | f slow node (MHz) | f shaper stage (MHz) | f simulated (MHz) | sim / slow node | sim / shaper stage |
|---|---|---|---|---|---|
| 0.5 | 0.1719 | 0.1733 | 0.1719 | 1.000 | 0.992 |
| 0.639 | 0.2196 | 0.2208 | 0.2191 | 0.998 | 0.992 |
| 0.818 | 0.2805 | 0.2814 | 0.2833 | 1.010 | 1.007 |
| 1.05 | 0.3584 | 0.3584 | 0.3584 | 1.000 | 1.000 |
| 1.34 | 0.4579 | 0.4563 | 0.46 | 1.005 | 1.008 |
| 1.71 | 0.585 | 0.5808 | 0.579 | 0.990 | 0.997 |
| 2.19 | 0.7474 | 0.7389 | 0.7376 | 0.987 | 0.998 |
| 2.8 | 0.955 | 0.9395 | 0.9368 | 0.981 | 0.997 |
| 3.58 | 1.22 | 1.194 | 1.187 | 0.973 | 0.994 |
| 4.57 | 1.559 | 1.516 | 1.511 | 0.969 | 0.997 |
| 5.85 | 1.991 | 1.923 | 1.909 | 0.959 | 0.993 |
| 7.48 | 2.544 | 2.438 | 2.427 | 0.954 | 0.995 |
| 9.56 | 3.25 | 3.088 | 3.054 | 0.940 | 0.989 |
| 12.2 | 4.151 | 3.905 | 3.857 | 0.929 | 0.987 |
| 15.6 | 5.3 | 4.933 | 4.871 | 0.919 | 0.987 |
| 20 | 6.767 | 6.223 | 6.12 | 0.904 | 0.983 |
| 1 | 0.3428 | 0.343 | 0.3428 | 1.000 | 0.999 |
| 10 | 3.397 | 3.222 | 3.192 | 0.940 | 0.991 |

Reading of these runs (both made after the input diode became four units, which raised the starve currents by about 14 %):
- At tt_3v0_cold "f shaper stage" is within 1.7 % of the simulated f at every point (sim / shaper stage 0.983 to 1.008).
- At tt_5v0_cold it predicts 3.6 to 7.6 % too high (sim / shaper stage 0.924 to 0.964), the largest miss at 15.6 and 20 uA. A likely cause is C_a over the swing. The MOS loads stay inverted to within about 1 V of a rail, so the mean of the rail and trip values undercounts the charge over a 2.2 to 2.8 V swing more than over the 1.35 to 1.65 V swing at 3.0 V. We have not tested this.
- "f slow node" (C_a at V_trip, no shaper delay) is within 1 % at 0.5 uA and 9 to 10 % too high at 20 uA at both corners (sim / slow node 0.899 to 1.010), because it has no term that grows against the ramp as the current rises.
- Simulated f / I_in falls slightly with the current: 0.199 MHz/uA at 0.5 uA and 0.181 MHz/uA at 20 uA at tt_5v0_cold, 0.344 and 0.306 MHz/uA at tt_3v0_cold. The shaper delay grows from 1.8 % to 10.5 % of a stage's time over that range at 3.0 V (1.0 % to 6.2 % at 5.0 V), and it accounts for most of the fall at 3.0 V.
- The fi bench stops at 16 periods at kf I_in with kf = 1.0 MHz V/uA / VDD (0.2 MHz/uA at 5.0 V, 0.333 MHz/uA at 3.0 V). The ring therefore runs about 14.5 to 15.9 of its own periods in that time at tt_5v0_cold and 14.7 to 16.5 at tt_3v0_cold.
- The sizing ratio (sim / shaper stage) at 1, 5 and 10 uA is 0.999, 0.996 and 0.991 at tt_3v0_cold and 0.953, 0.939 and 0.934 at tt_5v0_cold, inside the aim of 0.8 to 1.25. The fi bench has no point at 5 uA; that ratio is interpolated between 4.57 and 5.85 uA.

## Supply and temperature

The `vdd` bench reads f at I_in = 5 uA with VDD at 3.0 V and at 3.6 V, and the `temp` bench reads the 16 points of `fi` at -40 C and at 125 C, each in one deck.
Both figures follow from where the shaper trips and from how the slow node ramps to that point.

### Where the shaper trips

The first shaper inverter's pfet side is not starved, and its nfet side is limited to the starve unit's current (MFSN{k}, about I_in / 4).
As a rises, c stays high until the pfet half passes less than the starve unit, and as a falls, the pfet half pulls c up once it passes more.
Both edges therefore trip at the same level, V_t = VDD - V_SG,p, where V_SG,p is the gate drive at which MFP with its head passes I_in / 4.
That level follows VDD one for one.
The second shaper inverter (MGN{k} on its own starve unit MGSN{k}, MGP{k} unstarved) trips the same way, at V_t2.

| VDD, temperature | I_in (uA) | starve unit (uA) | V_t (V) | G_sh (uS) | V_t2 (V) | G_2 (uS) |
|---|---|---|---|---|---|---|
| 3.0 V, -40 C | 5 | 1.258 | 1.737 | 9.8 | 1.925 | 18.9 |
| 3.6 V, -40 C | 5 | 1.264 | 2.338 | 10.0 | 2.532 | 19.1 |
| 5.0 V, -40 C | 1.05 | 0.268 | 3.877 | 4.27 | 4.040 | 5.37 |
| 5.0 V, 125 C | 1.05 | 0.268 | 4.154 | 3.00 | 4.354 | 3.74 |

G_sh and G_2 are the slopes of each inverter's net current (pfet half less nfet half) at its trip point.
At tt_3v0_cold V_SG,p is 1.26 V at both supplies.
From -40 C to 125 C it falls from 1.12 V to 0.85 V at 1.05 uA, so V_t rises by 0.28 V.

These figures come from ngspice DC sweeps on 2026-12-26, tt process, outside signoff.
Each deck holds one shaper inverter with its foot, head and starve unit as the cell writes them, the starve unit fed from a four-unit input diode at I_in, and the inverter's output held at VDD / 2.
The model header is the one in the run folder of `signoff sim signoff/neuron.toml temp --schematic --corner tt_5v0_cold`, with VDD and the temperature set in each deck.
An op of the same kind of deck, with the drains of MNS and MPS held at VDD / 2, gives the slow node's starve currents.
The decks are not kept in the repository.

### Hand figures

A slow node ramps from its rail to V_t on each edge, so the two ramps of one stage cover VDD together, wherever V_t lies.
The large-swing formulas above still apply, with V_trip replaced by V_t, V_c by V_t2 and G_sh by the slope in the table.
One change is needed: as a rises, the starve unit caps the current that discharges c at I_in / 4, so t_sh after a rises is taken with the net current G_sh S t capped there.
We evaluated the formulas with the `Stage` class of `jujgen.analysis.sizing`, taking C_a, C_c and the gate-drain overlaps from the op tables above (at 3.0 V the 4.57 uA row, at 5.0 V the 1 uA row) and the starve currents and trip points from the DC sweeps.
The devices on a and c are those of the earlier stage, but the op tables give C_a at the earlier trip point.
Like the earlier prediction, the hand figure leaves out the second shaper inverter.

| VDD, temperature | I_in (uA) | I_n, I_p (uA) | ramps (ns) | t_sh fall, rise (ns) | f hand (MHz) | f bench (MHz) |
|---|---|---|---|---|---|---|
| 3.0 V, -40 C | 5 | 1.259, 1.266 | 113.8 | 8.5, 6.5 | 1.553 | 1.3796 |
| 3.6 V, -40 C | 5 | 1.264, 1.282 | 134.9 | 9.6, 6.4 | 1.325 | 1.1088 |
| 5.0 V, -40 C | 1.05 | 0.2679, 0.2841 | 882.9 | 42.1, 22.8 | 0.2110 | 0.1888 |
| 5.0 V, 125 C | 1.05 | 0.2684, 0.2858 | 873.8 | 52.0, 19.7 | 0.2115 | 0.1768 |

**Supply.** The ramps alone scale with VDD, so they make f fall by 1 - 3.0/3.6 = 16.7 % whatever V_t does (15.7 % with the starve currents of the table).
The shaper's delay hardly changes with the supply, because G_sh and the starve unit's current stay as they are.
The hand figure is a shift of 14.7 %, and the `vdd` bench reads 19.63 % at tt_3v0_cold (`signoff sim signoff/neuron.toml vdd --schematic -j 3 --out build/vdd_sch`, 2026-12-26).
They have the same sign, and the hand figure is 0.75 times the bench.

**Temperature.** The slow node's starve sources are the input diode's own unit (MNS) and a copy of MPD (MPS), so their ratio to I_in moves by 0.2 % (nfet) and 0.6 % (pfet) from -40 C to 125 C.
V_t rises by 0.28 V, which lengthens the rise ramp and shortens the fall ramp by about as much, and I_p is the larger of the two currents.
From V_t and the mirror ratio alone, f would rise by 1.0 %, and with the shaper's delay by 0.24 %.
The `temp` bench finds f 6.36 % lower at 125 C (drift_pct 6.36, at 1.05 uA, tt_5v0_cold, `signoff sim signoff/neuron.toml temp --schematic -j 3 --out build/temp_sch`, 2026-12-26).
The hand figure has the wrong sign, so it misses the bench by more than the factor of 2 that we ask of a hand figure.

### What the waveforms show

To see where the difference lies, we copied the run decks of those two runs at tt_3v0_cold and tt_5v0_cold, added a `wrdata` of a1, c1 and n1 after each transient (the temp copy at 1.05 uA only), and ran them with ngspice on one thread (2026-12-26).
The copies print the benches' own figures.
Over the bench's 4-period window, each stage's time splits into the shaper's four delays below and the ramps, which are the rest.

| part of a stage's time (ns) | 3.0 V | 3.6 V | -40 C, 1.05 uA | 125 C, 1.05 uA |
|---|---|---|---|---|
| a1 rising through V_t, to c1 falling through V_t2 | 5.7 | 6.0 | 24.8 | 19.7 |
| then to n1 rising through VDD / 2 | 2.3 | 2.5 | 12.6 | 17.8 |
| a1 falling through V_t, to c1 rising through V_t2 | 8.5 | 9.9 | 38.1 | 49.7 |
| then to n1 falling through VDD / 2 | 13.2 | 17.3 | 143.0 | 120.4 |
| ramps | 115.3 | 144.7 | 840.8 | 923.8 |
| shaper share of a stage's time | 20.4 % | 19.8 % | 20.6 % | 18.3 % |

With the supply, the ramps grow 1.255 times for 1.2 times the swing, and the hand figure's ramps only 1.185 times.
The rest of the shift lies in C_a over the wider swing, which the mean of the rail and trip values undercounts (as in the reading of the tt_5v0_cold prediction above).
The second inverter's falling edge (c1 rising to n1 falling) is the largest part of the shaper's time, and the hand formula leaves it out.

With temperature, the shaper's time falls by 5 % and the ramps grow by 9.9 %, so the drift lies in the ramps.
The slow node slews more slowly near the top rail at 125 C.
As a falls, its slope at 4.2 V and 4.0 V is 7.31 and 6.66 V/us at -40 C, and 5.92 and 4.79 V/us at 125 C, while at 3.0 V on the rise it is 4.20 and 4.29 V/us.
The likely cause is the pfet MOS load MCP{k}, whose gate is a and whose source is VDD.
It inverts once VDD - a passes its threshold, which falls with temperature, so near the top rail C_a is larger at 125 C, and the higher V_t puts more of each ramp there.
The hand figure takes C_a as the mean of the rail value and the value at the earlier trip point from the op bench, at -40 C, so it cannot see this.

We therefore swept a1's capacitance against its voltage at both temperatures (the six devices on a, with the input of the starved inverter at 0 V for the rising ramp and at VDD for the falling one, summed as the op bench sums C_a, an ngspice DC sweep of the same kind as above).
At 4.0 V it reads 42.9 fF on the rise and 38.3 fF on the fall at -40 C, and 49.1 and 44.4 fF at 125 C, while at 3.0 V it changes by less than 1 %.
With Q_rise and Q_fall taken as the integrals of that capacitance from the rail to V_t, the hand figure becomes -2.3 % (ramps 859.2 and 875.4 ns, f 0.2177 and 0.2127 MHz).
The sign is now right, but the figure is still 2.7 times short of the bench, so it misses the factor of 2 as well.
The ramps of the waveforms grow by 9.9 % where the integrals grow by 1.9 %.
Part of the difference is in the falling ramp near V_t at 125 C, whose slope at 4.0 V (4.79 V/us) lies 21 % under I_n over the swept capacitance (6.05 V/us), where at -40 C the two agree within 5 %.
We have not found what slows it there.

### Checks of the benches

`temp.sp` sets the temperature with `option temp` in its `.control` block, which overrides the corner's `.temp` for every analysis after it.
While it ran with the fi bench's own step, its 125 C point files at tt_5v0_cold were byte for byte those of `signoff sim signoff/neuron.toml fi --schematic --corner tt_5v0_hot`, and its -40 C files those of the same command at tt_5v0_cold (2026-12-26).
It now runs at a coarser step than fi (1/200 period, trapezoidal) to keep CI's time, so the files no longer match.
`vdd.sp` keeps the ring kick at the corner's 3.0 V in its 3.6 V run.
The same deck with the kick at 3.6 V (`signoff sim signoff/neuron.toml vdd --schematic --corner tt_3v0_cold --at vdd=3.6`, 2026-12-26) read 1.1086 MHz at 3.6 V, against 1.1088 MHz.
A copy of `vdd.sp` with I_in = 0 failed its measures, and signoff reported that run as not measured.

### Results on the schematic

Both benches ran at all the corners of their rows on the schematic, on 2026-12-26, with the commands given above.
Those runs were made on attempt 3 before its EN-low resets and holds, with the fi bench's earlier step (1/200 period, trapezoidal) and kv of 1.0 MHz V/uA, and so were the hand figures and waveforms above.
The figures after extraction on the adopted stage are in "Extracted against schematic".
Both rows are stretch rows, so they gate nothing.

| corner | f at 3.0 V (MHz) | f at 3.6 V (MHz) | shift_pct |
|---|---|---|---|
| tt_3v0_cold | 1.3796 | 1.1088 | 19.63 |
| tt_3v0_hot | 1.2808 | 1.0440 | 18.49 |
| ss_3v0_cold | 1.4004 | 1.1271 | 19.51 |
| ss_3v0_hot | 1.3017 | 1.0617 | 18.44 |
| ff_3v0_cold | 1.3699 | 1.1038 | 19.43 |
| ff_3v0_hot | 1.2652 | 1.0363 | 18.09 |
| sf_3v0_cold | 1.3737 | 1.1097 | 19.22 |
| sf_3v0_hot | 1.2876 | 1.0508 | 18.39 |
| fs_3v0_cold | 1.3816 | 1.1068 | 19.89 |
| fs_3v0_hot | 1.2740 | 1.0385 | 18.49 |

vdd_shift holds its stretch limit of 20 % at all ten corners, with 19.89 % at fs_3v0_cold at most.
The ramps alone give 16.7 %, so a stage whose slow nodes ramp from rail to rail leaves little room under that limit.

| corner | drift_pct | at I_in (uA) | f at -40 C (MHz) | f at 125 C (MHz) |
|---|---|---|---|---|
| tt_3v0_cold | 9.40 | 0.639 | 0.1856 | 0.1682 |
| tt_5v0_cold | 6.36 | 1.05 | 0.1888 | 0.1768 |
| ss_3v0_cold | 10.98 | 0.5 | 0.1488 | 0.1324 |
| ss_5v0_cold | 6.14 | 7.48 | 1.251 | 1.174 |
| ff_3v0_cold | 8.70 | 0.818 | 0.2313 | 0.2111 |
| ff_5v0_cold | 6.12 | 1.34 | 0.2432 | 0.2283 |
| sf_3v0_cold | 9.23 | 0.818 | 0.2351 | 0.2134 |
| sf_5v0_cold | 6.11 | 12.2 | 2.005 | 1.882 |
| fs_3v0_cold | 9.47 | 0.639 | 0.1826 | 0.1653 |
| fs_5v0_cold | 6.63 | 0.5 | 0.09236 | 0.08623 |

temp_drift holds its stretch limit of 15 % at all ten corners, with 10.98 % at ss_3v0_cold at most, and f is lower at 125 C at every one of the 160 points.
At 5.0 V the drift is nearly flat over the sweep (3.6 to 6.4 % at tt_5v0_cold), so which point is the worst depends on the period-to-period scatter of the runs, about 0.5 % of a period.

The same benches on the stage of attempt 1 (both sides of each shaper inverter starved at I_in, `signoff sim` of both benches with the same commands on that stage's schematic, 2026-12-26) read a vdd_shift of 20.52 to 23.10 %, over the limit at all ten corners, and a temp_drift of 5.63 to 12.09 %, except 86.82 % at ss_5v0_cold, where the ring ran with more than one edge.

Over their corners the benches took 52 s (vdd) and 935 s (temp) of CPU, the user and system time of each whole `signoff sim` command as `time` reported it.
The temp deck runs the fi bench's 16 sweep points twice, 32 transients a corner.
We did not run CI with the two benches.
Not run: the extracted netlists (the layout of this stage is being drawn), and the hand figures at any corner other than tt_3v0_cold and tt_5v0_cold.

## Extracted against schematic

Once the neuron has a layout, `signoff sim` without `--schematic` simulates the netlist that Magic extracts from it.
That netlist holds the same devices as the schematic, now with junction areas, and a capacitor line (`Cw<k> NET1 NET2 VALUE`) for every pair of nets that couple.
The net names are the schematic's, so the ring nodes can be read by name.

### The starved stage after extraction

`signoff run signoff/neuron.toml` on the adopted stage simulated every row on the extracted netlists at all of its corners (the run of `.ci/run` on a clean clone of 6e13ace, 2026-12-26).

| row | worst | corner | on the schematic |
|---|---|---|---|
| swing | 100.0 % of VDD | ss_5v0_hot | 100.0 % |
| startup | 100.6 % of VDD | sf_3v0_hot | 100.4 % |
| loop_gain | 4.30e19 | fs_5v0_hot | 4.44e19 |
| rising | 15 steps at every corner | | 15 |
| linearity (row 3) | 5.56 % | ff_5v0_hot | 5.25 % |
| supply (row 4) | 13.9 uA | ff_5v0_hot | 12.0 uA |
| supply_low | 3.92 uA | ss_5v0_cold | 3.05 uA (ff_5v0_hot) |
| energy | 10.3 to 55.6 pJ | ff_5v0_hot at most | 7.75 to 38.5 pJ |
| vdd_shift (stretch) | 19.02 % | ss_3v0_cold | |
| temp_drift (stretch) | 11.08 % | tt_3v0_cold | |
| enable_code | 104.0 % | fs_5v0_hot | 102.3 % |
| enable_idle | 37.1 nA | sf_5v0_hot | 36.8 nA |

supply_low has less margin after extraction (3.92 uA against 5 uA), and the buffer takes most of it.
temp_drift reads higher than the 9.02 % of an earlier extracted run at fs_3v0_cold, which used the fi bench's finer step, because the temp bench now runs at the coarser one (see "Checks of the benches").
A copy of the extracted supply deck at ss_5v0_cold and 1 uA, with the buffer's two pfets on supply sources of their own (ngspice with the PDK's `.spiceinit`, 2026-12-26), read 1.07 uA for the stages and the bias branch, 1.15 uA for the buffer's first inverter and 1.77 uA for its second.
Node fb carries 24 fF of wiring after extraction, and it falls at the starve unit's current, so the buffer's first inverter spends longer in its window and passes b1 on more slowly to the 2 / 0.5 and 4 / 0.5 um devices of the second.
Starving the buffer as well would bound that current too, at the price of one slow edge at OUT (the starve current into the 50 fF load), and it is the next step if supply_low must fall further.
The schematic column is the run of "Supply current" above.

### Wiring on the ring nodes

`python -m jujgen.analysis.sizing --extracted build/extracted/neuron.spice` sums, for each ring node, every capacitor line that has the node on either side, whatever the other net.
A capacitor between two ring nodes (a1 to c1 is 0.61 fF) counts on both, and we ignore that its far side moves.
The mean over the five stages of a is added to C_a, at V_trip and at both rails, because wiring capacitance does not depend on the voltage.
The mean of c is added to C_c.
The mean of n (n1 to n4 and fb) is printed but not added, because the prediction leaves out the second shaper inverter.
Only capacitor lines are summed, since the op bench's C_a and C_c already hold the MOS capacitances.
The drain junctions that the extracted devices gain (ad = 0.29 um2 on MN, 0.58 um2 on MP) are not added either.
The script exits 1 on a netlist that it cannot read, a line that it cannot parse or a ring node on no capacitor line.
It also reads the neuron back from the fi run's folder and fails unless that run simulated the same wiring.

The netlist came from `signoff extract signoff/neuron.toml neuron` on the GDS of `make all` (2026-12-25), and both corners below use it.

| class | stage 1 (fF) | stage 2 (fF) | stage 3 (fF) | stage 4 (fF) | stage 5 (fF) | mean (fF) |
|---|---|---|---|---|---|---|
| a | 7.94 | 8.31 | 8.25 | 8.30 | 8.17 | 8.19 |
| c | 3.53 | 4.18 | 5.09 | 4.00 | 3.95 | 4.15 |
| n | 4.12 (n1) | 4.11 (n2) | 4.12 (n3) | 4.11 (n4) | 23.81 (fb) | 8.06 |

The wiring adds about 16 % to C_a (49.4 to 52.9 fF from the op bench) and nearly doubles C_c (4.7 fF).
fb carries the return wire across the block, so it has nearly six times the wiring of n1 to n4.

### Frequency

"schematic" is `signoff sim signoff/neuron.toml fi --schematic --corner C -j 2`.
"extracted" and both predictions come from `python -m jujgen.analysis.sizing --corner C --extracted build/extracted/neuron.spice --out build/sizing/ext_m4`, which ran the op bench on the schematic and then the fi bench without `--schematic`, on the extracted neuron.
All runs are of 2026-12-25, with the input diode simulated as four units (below).
The fi bench has no point at 5 uA, so that row is interpolated between its points at 4.57 and 5.85 uA, with log f linear in log I_in, and the predictions the same way.

| corner | I_in (uA) | f schematic (MHz) | f extracted (MHz) | extracted / schematic | f shaper stage (MHz) | f shaper stage + wiring (MHz) | extracted / (shaper stage + wiring) |
|---|---|---|---|---|---|---|---|
| tt_3v0_cold | 1 | 0.3428 | 0.2939 | 0.857 | 0.3430 | 0.2911 | 1.010 |
| tt_3v0_cold | 5 (interpolated) | 1.645 | 1.393 | 0.847 | 1.653 | 1.392 | 1.001 |
| tt_3v0_cold | 10 | 3.192 | 2.678 | 0.839 | 3.222 | 2.698 | 0.993 |
| tt_5v0_cold | 1 | 0.1960 | 0.1739 | 0.887 | 0.2057 | 0.1760 | 0.988 |
| tt_5v0_cold | 5 (interpolated) | 0.9500 | 0.8334 | 0.877 | 1.012 | 0.8605 | 0.968 |
| tt_5v0_cold | 10 | 1.871 | 1.635 | 0.874 | 2.004 | 1.696 | 0.964 |

The wiring slows the ring by 11 to 16 %, and the prediction with the wiring added to C_a and C_c comes within 1 % of the extracted f at 3.0 V and within 3.6 % at 5.0 V.
Over all 18 points at tt_3v0_cold the ratio lies between 0.978 and 1.012.

### The input diode

A first comparison found the extracted ring barely slower than the schematic.
The layout draws the input diode MIN as four units of 2/4 um, as the bias matrix needs, while the schematic then had one device of 8/4 um.
LVS merges parallel devices, so the two agreed, but the kit's model is binned by width, so four 2 um units do not behave as one 8 um device, and the layout's mirror passed 12 to 16 % more current.
With ngspice on copies of the fi decks (2026-12-25, 1 and 10 uA only), the schematic with MIN as four units ran within 0.5 % of the extracted netlist with its capacitor lines removed.
The cell now writes MIN as one unit with m = 4, so the schematic, the op bench and the prediction see the layout's mirror ratio.

Not run: the other 18 corners, the op bench on the extracted netlist (it reads device parameters by name, which only the schematic keeps), and any estimate of the junction capacitance on a and c.

## The plain starved ring (history)

Before the shaper was added, each starved inverter drove the next one directly.
Each stage's input then slewed as slowly as its output, both starve sources fought while the input was mid-rail, and the output moved at the full current only once the input was near the far rail.
That span is VDD less a Vgs that grows with the current, so f / I_in rose with I_in (0.366 MHz/uA at 0.5 uA and 0.405 MHz/uA at 20 uA, tt_5v0_cold, `python -m jujgen.analysis.sizing --corner tt_5v0_cold`, 2026-12-25).
The plain ring missed row 3 (linearity, at most 10 %) with 17.7 % at fs_3v0_hot in the signoff run of 2026-12-25, with 6 of 20 corners outside, all at 3.0 V.

## The loop bench on the 15-inversion chain

The loop bench measures T = v(FBO)/v(FBI) of `neuron_open` with the loop closed for DC by LBIG and the AC injected at FBI through CBIG. With the shaper the chain has 15 high-gain inversions, and its DC gain sets every numerical choice of the bench.

| corner | stage gain at V* | chain DC gain (A^5) |
|---|---|---|
| tt_5v0_cold, 5 uA | 1.0e3 | 1.2e15 |
| tt_3v0_cold, 0.5 uA | 5.2e4 | 3.8e23 |
| ss_3v0_cold, 5 uA | 2.6e5 | about 1e27 (estimated from the stage gain) |

The stage gains come from the stage bench's H at 1 mHz and the loop bench's seed sweeps, the chain gains from the loop bench's sweep at 1 mHz (signoff sim of the loop bench on the schematic, 2026-12-25). At 5.0 V the starved inverter's input sits near 3.5 V at the ring's DC point, where its pfet starve source is in triode and the starved inverter gains only 3.6. At 3.0 V the DC point is mid-rail and every inverter of the stage is at its high-gain point.

We found five traps in turn, each in runs of 2026-12-25 on the schematic.

**The DC point.** ngspice cannot find the DC point of the closed chain from scratch. It gives up after gmin and source stepping and returns a snapshot of its transient op, in which FBI and FBO differ and T is meaningless (about 1e-13 at tt_5v0_cold, 0.5 uA). The stages are the same circuit at DC, so the bench seeds every node of the chain from one stage closed on itself (`xseed`, with IN and OUT on one net), which sits at V*, the input where a stage's output equals its input. A stage's gain reaches 1e5 at 3.0 V, so the seeds must be nearly exact. One op of the seed stage is not exact enough, so the deck solves it three times, each pass starting from the last one's nodes by `.nodeset`. The seeds pass through `alterparam`, which takes six digits, as text plus remainder. With every chain node seeded, the chain's op converges at once and lands on the seeds. At ss_3v0_cold and fs_3v0_cold (0.5 uA, extracted) FBI sat within 1e-9 V of the seed's V*, and a1 and c5 matched the seed's a1 and c1 to ten digits. Until 2026-12-25 the seed came from five DC sweeps of an open stage, and "The seed stage and the transient fallback" below tells why that changed.

`loop_post.py` judges that point before any sweep, from the lines the deck prints: FBO - FBI within 1 uV, FBI within 0.1 mV of the seed stage's V* (ten times the print resolution, because a seed solved by one op left FBI 0.66 mV off and moved gain_180 by 1.3 %), and at most 1 nA in each bias-line source. It also refuses a log in which any op needed ngspice's transient fallback. The check was added after a trial that closed the chain through a slow filter in place of LBIG: there the transient fallback stopped with FBI at 0.45 V and FBO at 3.0 V (ss_3v0_cold, 0.5 uA), and the sweep read a gain of 4e-35 that the sweep's own guards let through.

**A shared inner net.** With one EN inverter driving the heads and reset devices of all five stages, the late stages (1e12 V of AC and more at 3.0 V) drove the shared enb net through the devices' gate capacitance, and stage 1's shaper output c1 collapsed at low frequency (c1/a1 fell from 62 at DC to 2.5e-4 at 1 Hz at ss_3v0_cold, 5 uA). Grounding n2 for AC restored stage 1's own gain. The neuron now gives every stage its own EN inverter, and `tests/test_neuron.py` checks that no inner net is shared by two stages. In the ring the five contributions are spaced by 144 degrees and cancel to first order, so this was a hazard of the open chain, not of the oscillator.

**The bias lines.** At 1 mHz the late stages carry up to 1e26 V of AC, and through the starve devices' gate-drain capacitance (about 1 fF) they push up to about 1e9 A into IIN and PBIAS. Capacitors of 1e14 F let IIN move by about 1e-3 V, which stage 1 then amplifies through the whole chain, and larger ones (1e18 F to 1e24 F) broke the AC solve (v(fbi) read exactly 0 at ss_3v0_cold, 20 uA). The deck therefore holds IIN and PBIAS with voltage sources (VHN, VHP), each set by `alter` at full precision to the bias voltage that the seed stage's own bias branch reads at the same I_in. They carry at most 5.7e-14 A in the 60 runs with LBIG at 1e40 H, so I_in keeps its meaning. Adding the sources only after a first op is not possible, because any `.if` in the deck breaks the PDK's parameters.

**The AC solve.** With LBIG at 1e16 H the sweep went wrong at several corners, in the first runs mostly between 1 kHz and 12 kHz: T turned 180 degrees from one point to the next, jumped by up to 1e24 times, or read exactly 1. Pivoting on the largest entry of each column (`pivrel = 1`), holding OUT, sizing the holding elements from the chain's gain, and KLU in place of Sparse each solved a different set of 7 to 15 corners, and none solved both tt_3v0_cold and tt_5v0_cold. An AC source in series between FBO and FBI, which needs no large elements, does not work at this gain: v(fbi) is then the difference of two nearly equal numbers, and T read 2^53 with phase 0.

We then closed the chain for DC through a fourth-order low pass of controlled sources and 1e3 F capacitors (time constant 1e12 s) in place of LBIG and CBIG, with the AC source in series at FBI. Eight corners, all at 5.0 V, gave a figure, tt_5v0_cold among them within 0.5 % of the stage product; the other sweeps read phase 0 at 1 mHz, and at the two corners we looked into (tt_3v0_cold, ss_3v0_cold) the op had fallen back to ngspice's transient op and stopped with FBI and FBO about 2.6 V apart. What cleared it is a far larger LBIG. An inductor is a short at DC whatever its value, so the DC point does not change. `signoff sim signoff/neuron.toml loop --schematic` (2026-12-25), with `pivrel = 1` throughout:

| LBIG (H) | corners with a figure | sweeps refused |
|---|---|---|
| 1e16 (the deck before) | 12 of 20 | the 20 uA sweep at tt_5v0_cold, ss_3v0_cold, ss_3v0_hot, sf_3v0_hot, sf_5v0_cold, fs_3v0_cold, fs_5v0_cold and fs_5v0_hot; an earlier run of the same deck, before the input diode became four units, gave 14 of 20 with other sweeps refused |
| 1e20 | 17 of 20 | the 20 uA sweep at tt_5v0_cold, sf_5v0_cold and fs_5v0_cold, near 2 mHz |
| 1e24, 1e32, 1e40, 1e48 | 20 of 20 | none; the four runs print the same 140 figures to five digits |
| 1e40 without `pivrel = 1` | 11 of 20 | 9 corners stopped on ngspice errors ("argument out of range for divide"); the figures of the others moved by up to 3.8 % |

The deck uses 1e40 H, 16 decades above the least value that served. The value comes from these runs and is not derived. The part of v(fbi) that returns through LBIG, T / (w^2 LBIG CBIG), does not explain the failures alone: at 1e16 H it is above 1 at 3.0 V and 1 mHz, but at 5.0 V the sweeps went wrong between 0.2 Hz and a few kHz, where it is below 1e-16. The likely cause named before, rounding in a solution that spans 1 V to 1e26 V, is not borne out either, since the same span solves with the larger inductor.

With LBIG at 1e40 H the loop bench gives a figure at all 20 corners and all three currents. The least gain_180 is 6.4676e10 at ff_5v0_hot (0.5 uA, 0.1332 MHz), and the greatest corner figure is 8.0172e24 at ss_3v0_cold. The jump guard of `loop_post.py` (at most 10 times between two points before the crossing) stays: a sweep that went wrong once read abs(T) = 1 at 0.56 Hz (fs_5v0_cold, 0.5 uA, LBIG 1e16 H), which would have passed the row. Five poles change abs(T) by at most about 1.3 times a point.

One wrong figure passed every guard under the old deck: at ff_3v0_cold, 5 uA, the loop read 1.208e24 where the stage product gave 0.78 times that (1.5x and 10 % let it through). With LBIG at 1e40 H the two agree there within 0.01 %, but the guards would still accept such a sweep, so `miss:loop_guard` stays listed.

**The starved stage (2026-12-26).** Starving every gate of the stage raised the chain's DC gain to about 1e30 at 5.0 V and 3e31 at 3.0 V (0.5 uA, schematic). With LBIG at 1e40 H the 0.5 uA sweep at sf_5v0_cold then read T = 1 at nearly every point, and `loop_post.py` refused it on its phase at 1 mHz. LBIG at 1e44 H and at 1e48 H gave a figure at all 20 corners, the same to six digits as each other and as 1e40 H where that one worked (`signoff sim` of copies of the loop bench on the schematic, 2026-12-26), so the deck now uses 1e44 H. The same run at sf_5v0_cold with plain ngspice and no `.spiceinit` solved at 1e40 H as well, so the PDK's compatibility mode (`ngbehavior=hsa`, which signoff sets) takes part in the failure.

### The seed stage and the transient fallback

The signoff run of 2026-12-25 noted for the loop bench that an operating point had converged only by ngspice's transient fallback. We reran the three corners it named with `signoff sim signoff/neuron.toml loop --corner ss_3v0_cold,ff_3v0_cold,fs_3v0_cold -j 2`, on the extracted netlist and with `--schematic` (2026-12-25), and then the schematic at all 20 corners. Every fallback was in the seed stage's DC sweeps at 0.5 uA, never in the chain's op, which converged without any aid at all 60 points of each netlist. The extracted `neuron_open` holds exactly the schematic's 48 nets, because the extraction gives capacitors only, so no node of the chain lost its seed to the extraction.

| netlist | corner | sweep that fell back (of five, 0.5 uA) |
|---|---|---|
| extracted | ss_3v0_cold | 5th |
| extracted | ff_3v0_cold | 4th |
| extracted | fs_3v0_cold | 5th |
| schematic | ss_3v0_cold, fs_3v0_cold, ss_3v0_hot | 5th |
| schematic | tt_3v0_cold | 4th |

Source stepping was needed in the 4th or 5th sweep at all ten 3.0 V corners on both netlists. The cause is the load that `neuron_stage` carries, a copy of the next stage. At the crossing the open stage's output is at V*, so its load stage sits at its own high-gain point too, and two gains of up to 2.6e5 are in series where the narrow sweeps look. We wrote out the fifth sweep at ss_3v0_cold (extracted, 0.5 uA). 21 of its first 50 points needed gmin stepping, and point 50 fell back. It came out with the stage output at 0 V, a1 at 1.3404 V where point 49 had 1.3606 V, and IIN 2.8e-7 V low, and the points after it settled with a1 at 1.3226 V and IIN 4.5e-7 V low, where the sweep stayed to its end. The crossing was interpolated between points 49 and 50, almost wholly from point 49, so V* moved little, but that chain's op stood 2.3e-7 V away from the chain's point found below.

The seed stage is now closed on itself (IN and OUT on one net), which has only the one DC point V* and no crossing to pass, and is solved by op. The trials below ran the whole deck at all 20 corners on the extracted netlist, with the changes against the old deck's figures (`signoff sim signoff/neuron.toml loop -j 2`, 2026-12-25, one edited deck each).

| seed stage solved by | ops that fell back | largest change of a figure | largest current in VHN or VHP |
|---|---|---|---|
| one op | 0 | 1.3 % (tt_3v0_hot, 0.5 uA) | 1.2e-11 A |
| a DC sweep of its supply from 0 V to VDD in 20 steps | 0 | 1.3 % | 1.2e-11 A |
| a DC sweep of I_in from 0.9 to 1.0 times its value in 10 steps | 0 | 1.9e-4 | 1.0e-11 A |
| two ops, the second from the first's nodes | 0 | 2.4e-5 | 1.9e-12 A |
| three ops, each from the nodes of the one before (the deck) | 0 | 1.9e-5 | 6.9e-17 A |

A single op is not exact enough. At tt_3v0_hot it left V* 0.9 mV off, the chain's op then stopped 0.66 mV from the true point, and gain_180 at 0.5 uA moved by 1.3 %. The holding currents show one source of such errors. They came out as a few times gmin (1e-12 S) times the line's voltage, for example 5.98e-12 A on IIN at 1.197 V and 1.03e-11 A on PBIAS at 3.439 V (sf_5v0_hot, 20 uA), they fell 100 times with gmin set to 1e-14, and they appeared only where the seed's op had needed gmin stepping. Further sweep points from that solution did not remove them. A second op started from its nodes left them at 2 of the 60 points (up to 1.9e-12 A), and a third at none. We have not found where in ngspice this comes from. With three passes the first op still needs dynamic gmin stepping at 18 of the 60 points, but the later passes and the chain's op need none, and the chain's op lands on the seeds (FBI within 1e-9 V of V* at ss_3v0_cold and fs_3v0_cold, 0.5 uA).

With the committed deck no op needs source stepping or the fallback, on either netlist at any corner (`signoff sim signoff/neuron.toml loop -j 2` and the same with `--schematic`, 2026-12-25). Every 5 uA and 20 uA figure is the same as before to the six digits printed, and the 0.5 uA figures at the 3.0 V corners moved by at most 1.9e-5 (extracted) and 2.8e-5 (schematic). That is the order of the sweep's own scatter near the crossing, where the RMS residual of a cubic fit over the 12 points around it is 1e-6 to 1.5e-4 in ln abs(T) and up to 6e-5 in frequency. The old deck's figures at the schematic corners that fell back were read with its own `loop_post.py`, since the new one refuses them.

| corner (extracted) | gain_180 before | gain_180 after | fosc at 0.5 uA before (MHz) | after (MHz) |
|---|---|---|---|---|
| ss_3v0_cold | 2.01315e24 | 2.01316e24 | 0.000151924 | 0.000151923 |
| ff_3v0_cold | 7.26294e20 | 7.26301e20 | 0.00064008 | 0.000640079 |
| fs_3v0_cold | 1.03672e24 | 1.0367e24 | 0.000140802 | 0.000140803 |
| tt_3v0_cold | 5.23043e22 | 5.23044e22 | 0.000303235 | 0.000303235 |
| ff_5v0_hot | 6.18851e10 | 6.18851e10 | 0.0957292 | 0.0957292 |

"Before" is the signoff run of 2026-12-25 (the same deck and layout as our reruns, which gave the same figures at the three corners). The least gain_180 stays 6.1885e10 at ff_5v0_hot on the extracted netlist and 6.4676e10 on the schematic. The open sweeps were also the slow part of the bench. ngspice alone took 16 to 71 s of CPU a corner with the old deck and 2.0 to 2.6 s with the new one (863 s against 44 s over the 20 extracted corners, rerun one thread each from the run folders of the two runs above).

`loop_post.py` now fails a run whose log shows the fallback, so a corner that needs it again will not pass quietly. The stage bench keeps the open sweeps and still falls back at ss_3v0_cold, ff_3v0_cold and fs_3v0_cold on the extracted netlist and at ss_3v0_cold and fs_3v0_cold on the schematic, all at 0.5 uA (`signoff sim signoff/neuron.toml stage`, same corners, 2026-12-25). With the closed seed stage its DC point was the same, but its 0.5 uA sweep on the schematic turned noisy above 10 to 20 Hz at ss_3v0_cold, ff_3v0_cold, fs_3v0_cold and tt_3v0_cold, and `stage_post.py` refused ff_3v0_cold. The old deck with the new seed values swept cleanly (tried at tt_3v0_cold), so it is the changed seed stage in the matrix, not the DC point, that upsets the AC solve there. The op bench also keeps its open sweeps, and we did not rerun it. `python -m jujgen.analysis.stagecheck --corner tt_3v0_cold tt_5v0_cold -j 2` with the committed decks (2026-12-25) gives the table in the next section again, digit for digit.

## Stage product against the loop bench

The loop bench solves the five stages in one matrix, so we check its figure against a bench that solves one stage. `benches/stage.sp` closes `neuron_stage` on itself for DC and measures H = v(OUT)/v(IN) at the ring's DC point, with the bias lines held AC-quiet by 1 F capacitors (one stage's gain is small enough for them). At DC the five stages are the same circuit, so the loop gain is close to H^5. `benches/stage_post.py` forms abs(H)^5 and the phase 5 (u - 180) + 180, where u is the unwrapped phase of H, and finds the crossing by the rules of `loop_post.py`. `python -m jujgen.analysis.stagecheck` runs both benches and compares them at each current: the stage product must give the loop's gain_180 within a factor of 1.5 and its fosc within 10 %. A current where the loop bench gives no figure is not judged, and a corner with no current compared fails.
The script runs each bench at each corner as a separate `signoff sim signoff/analysis.toml`, because when one run of a row fails, signoff leaves that row out of values.csv at every corner of the command. A figure is missing when its row is not in the values.csv of its run.

The stage's gain at 1 mHz is 179 to 2.72e5 over the 20 corners and three currents, and the stage bench solves at every corner (`signoff sim signoff/neuron.toml stage --schematic -j 4`, 2026-12-25).

`python -m jujgen.analysis.stagecheck --corner tt_3v0_cold tt_5v0_cold` (2026-12-25, the committed loop deck with LBIG at 1e40 H) passes both corners at all three currents:

| corner | I_in (uA) | gain_180 loop | gain5_180 stage | stage / loop | fosc loop (MHz) | fosc5 stage (MHz) | stage / loop |
|---|---|---|---|---|---|---|---|
| tt_3v0_cold | 0.5 | 1.213e23 | 1.213e23 | 1.000 | 0.0005368 | 0.0005368 | 1.000 |
| tt_3v0_cold | 5 | 5.388e25 | 5.388e25 | 1.000 | 0.01104 | 0.01104 | 1.000 |
| tt_3v0_cold | 20 | 9.043e25 | 9.027e25 | 0.998 | 0.1461 | 0.1459 | 0.998 |
| tt_5v0_cold | 0.5 | 9.858e14 | 9.858e14 | 1.000 | 0.1271 | 0.1271 | 1.000 |
| tt_5v0_cold | 5 | 3.857e14 | 3.856e14 | 1.000 | 0.8906 | 0.8904 | 1.000 |
| tt_5v0_cold | 20 | 5.224e13 | 5.222e13 | 1.000 | 1.063 | 1.063 | 1.000 |

A rerun at tt_5v0_cold through values.csv (`python -m jujgen.analysis.stagecheck --corner tt_5v0_cold`, 2026-12-25) printed the same rows for that corner.

The same command at all 20 corners (`-j 3`, 4 min 43 s wall) compared all 60 currents and passed every one, with stage / loop from 0.998 to 1.000 in gain and in frequency. This is the theory's loop gain -A0^N/(1+s/w0)^N measured stage by stage, with the stage's own poles in place of the single pole. The figures are far above 1 because the five slow nodes put five poles close together under a DC gain of about 1e12 to 1e27: the extra phase reaches 180 degrees at 0.73 of that pole, where abs(T) is still about 0.35 of the DC gain.

### Stage product on the extracted netlists

On the extracted netlists `python -m jujgen.analysis.stagecheck --extracted` (run of 2026-12-25) passes tt_5v0_cold but fails tt_3v0_cold, ss_3v0_cold, ff_3v0_cold and fs_3v0_cold, with the stage product's crossing 12 to 66 % below the loop's. A rerun with the loop deck's LBIG at 1e40 H (same day) gave the same ratios to the three digits printed, so the solve is not the cause there.
We traced this at tt_3v0_cold and ss_3v0_cold to the coupling between neighbouring slow nodes, a{k} to a{k+1}, which Magic extracts as 1.73 to 1.78 aF (1.76 aF between a1 and a2 of `neuron_stage`).
Neither the AC solve nor the wiring of `neuron_stage` is the main cause.

The runs started from `signoff sim signoff/neuron.toml loop --corner tt_3v0_cold,ss_3v0_cold -j 2` and the same for the stage bench, both on the extracted netlists, which reproduced the failing figures.
For each variant we copied a run's `run.sp` and `cells.spice`, deleted capacitor lines from `neuron_open` or `neuron_stage` (the seed stage of the loop deck kept its own), and ran `ngspice -b run.sp` in the copy on one thread, with `SPICE_USERINIT_DIR` set to the run's `spice` folder.
`benches/loop_post.py` and `benches/stage_post.py` then read the copy with `SIGNOFF_DIR` set to it.
The loop copies also wrote each stage's own ratio inside the chain, v(n{k})/v(n{k-1}) with n0 = FBI and n5 = FBO.
Classes of nets are those of `jujgen.checks.coupling`, and for `neuron_stage` IN, OUT and nl count as the outputs of stages 0, 1 and 2.

| corner | capacitor lines removed | gain5_180 / gain_180 (0.5, 5, 20 uA) | fosc5 / fosc (0.5, 5, 20 uA) | fosc loop / stage (kHz) |
|---|---|---|---|---|
| tt_3v0_cold | none | 0.847, 2.716, 2.951 | 0.882, 0.441, 0.427 | 0.303 / 0.267, 4.82 / 2.13, 62.0 / 26.5 |
| tt_3v0_cold | all | 1.000, 1.000, 0.998 | 1.000, 1.000, 0.998 | 0.531 / 0.531, 10.9 / 10.9, 144 / 144 |
| tt_3v0_cold | between different stages (33 in the loop, 12 in the stage) | 1.001, 1.000, 0.996 | 0.926, 0.930, 0.957 | 0.321 / 0.298, 6.61 / 6.15, 88.7 / 84.9 |
| tt_3v0_cold | n{k} to a{k+1}, 584.88 aF each (OUT to a2) | 0.855, 2.738, 2.976 | 0.875, 0.439, 0.425 | 0.304 / 0.267, 4.84 / 2.13, 62.4 / 26.5 |
| tt_3v0_cold | a{k} to a{k+1} only | 0.997, 0.884, 0.960 | 1.034, 1.018, 0.959 | 0.358 / 0.371, 7.16 / 7.29, 92.1 / 88.4 |
| tt_3v0_cold | all but a{k} to a{k+1} | 1.249, 4.631, refused | 0.692, 0.345, refused | 0.424 / 0.294, 6.46 / 2.23, refused / 28.3 |
| ss_3v0_cold | none | 1.588, 4.644, 3.755 | 0.583, 0.339, 0.380 | 0.152 / 0.0886, 5.09 / 1.72, 52.5 / 19.9 |
| ss_3v0_cold | all | 1.038, 1.000, 0.999 | 0.993, 1.000, 0.998 | 0.313 / 0.311, 13.3 / 13.3, 135 / 134 |
| ss_3v0_cold | a{k} to a{k+1} only | 0.946, 0.842, 0.956 | 1.050, 1.020, 0.962 | 0.206 / 0.217, 8.50 / 8.67, 83.4 / 80.2 |

With every capacitor line removed, the two benches agree within 0.2 % at chain gains of 1e23 to 5e26, so the solve at this gain is not the cause.
Removing the four a{k} to a{k+1} lines (and a1 to a2 in the stage bench) brings both corners within the check's limits (1.5x, 10 %), while removing the largest couplings between stages, n{k} to a{k+1}, changes nothing.
With the a{k} to a{k+1} lines as the only wiring the gap reappears at once (the loop's 20 uA sweep was refused there, as described under "The AC solve").

The reason is the stage's gain.
a{k+1} follows a{k} inverted with a gain of about 1.7e5 at 5 uA (tt_3v0_cold), so 1.76 aF between them loads a{k} like roughly 300 fF, against C_a of about 53 fF.
How much it loads depends on how a{k+1} responds, which depends on the load that a{k+2} puts on it in turn, so a stage's transfer depends on every stage after it, with the sign of the effect alternating from stage to stage.
At 5.0 V the stage gain is about 1e3 and the same coupling adds only about 2 fF, which fits tt_5v0_cold passing (estimated, not run).
The stage ratios inside the chain show this directly.
The phases below (in degrees) are taken at the loop's crossing relative to the lowest frequency, at 5 uA.

| run | stage 1 | stage 2 | stage 3 | stage 4 | stage 5 | stage bench H |
|---|---|---|---|---|---|---|
| tt_3v0_cold, all lines | -33.3 | -39.8 | -33.7 | -45.1 | -26.9 | -45.3 |
| tt_3v0_cold, without a{k} to a{k+1} | -31.5 | -38.2 | -38.1 | -33.5 | -37.2 | -35.3 |
| ss_3v0_cold, all lines | -32.6 | -41.9 | -31.2 | -49.3 | -24.3 | -49.5 |

Stage 5 drives only the buffer, which has no slow node, and `neuron_stage` ends with an unloaded nl after its load stage.
The stage bench's H therefore matches stage 4 of the chain, the stage two before the end, to 0.2 degrees, and stage 4's ratio to the fifth power crosses where the stage product does (1725 Hz against 1723 Hz at ss_3v0_cold, 5 uA).
The five stages add up to the 180 degrees at a higher frequency, so H^5 crosses low.
Note that neither bench then holds the closed ring, whose stages are all alike, and that the coupling check lets this coupling through, because it forbids only couplings between stages two or more apart.

The wiring of `neuron_stage` differs in places from the ring's (c1 to ps2 is 55.9 aF against 16.6 to 93.9 aF for c{k} to ps{k+1} in the ring, c2 to nl is 582 aF against 214 to 254 aF for c{k} to n{k}), and together with the chain's ends this accounts for what remains without the a{k} to a{k+1} lines (up to 16 % in gain and 5 % in frequency).
We then tried a layout that moves a{k} away from a{k+1}: the gated shaper inverter placed right after the MOS loads (slots MN, MC, MF, ME, MEI, MR, MG, with MF and ME mirrored), so that a{k} ends about 12 um before a{k+1} begins.
Magic then extracted no capacitor between neighbouring slow nodes, and DRC and LVS passed once the router also kept via.2 between vias of one net from different searches.
With `python -m jujgen.analysis.stagecheck --extracted --corner tt_3v0_cold tt_5v0_cold` (2026-12-25) the gains agreed within 8 %, but the stage product's frequency came 11 to 15 % below the loop's at both corners, so tt_5v0_cold, which passed before, failed as well.
We kept the committed layout, and took over only the router's via check (the committed cells are unchanged by it).
Not run: ff_3v0_cold, fs_3v0_cold, the 5.0 V corners other than tt_5v0_cold, and a stage bench with more stages after its load.
All runs of this section were made on the layout before the shaper's starve units, the holds and the slow-node resets were placed.
The present layout, with its wider columns, has no capacitor between neighbouring slow nodes (see "The layout"), and `stagecheck --extracted` has not been run on it.

## Period jitter

Jitter comes from the channel noise of the starve device that charges each slow node.
During a ramp the stage's input sits at a rail, so one starve device carries I_s (about I_in / 4) into a{k}, and its white current noise of one-sided density S_i moves the charge that reaches the trip point.
Over a ramp of t_r = C V_trip / I_s the charge gathers a variance of (S_i / 2) t_r, and each crossing moves by its square root over I_s.
With S_i = 2 q I_s F and 2N ramps a period, all of length t_r, this gives

    sigma_T / T = sqrt(q F / (2 N C V_trip))

F is 1 in weak inversion and (8/3) V_T / V_ov in strong inversion.
ngspice simulates no device noise in a transient, so the jitter bench puts one `trnoise` current source on each slow node, sized from a `.noise` analysis of a static case.
`jujgen/analysis/noise.py` holds the sizing and the hand formulas.

### The static case

`benches/noise.sp` holds a1 of `neuron_stage` at the stage's DC point V* with a source, with the stage's input IN low, so that the pfet starve device MPS1 charges a1 through MP1.
The input is high in the other half of the period, but then MN1, a fully-on nfet_g5v0d10v5, lies between the nfet starve device and a1, and the kit gives such a switch negative thermal noise.
The nfet branch's density therefore comes from the hand formula, with V_ov taken from the input diode's conductance as 2 I_in / g_in.
The bench reads the density into the source twice: with the bias lines IIN and PBIAS live, as in the ring, and with both held AC-quiet by 1 F, which leaves the charging path alone.
`noise_post.py` prints both at the predicted ring frequency f_ring (kv = 0.8 MHz V/uA, as in fi.sp), and the band around f_ring within which each stays within 25 % of that value.

On the extracted netlists (`signoff sim signoff/neuron.toml noise -j 3 --out build/noise_ext`, 2026-12-26):

| corner | I_in (uA) | f_ring (kHz) | I_s (uA) | S_i live (pA^2/Hz) | white from, to (kHz) | S_i own (pA^2/Hz) | white from, to (kHz) | own / 2 q I_s F_p |
|---|---|---|---|---|---|---|---|---|
| tt_3v0_cold | 0.5 | 133 | 0.129 | 0.0929 | 25, 2512 | 0.0157 | 6.3, 39811 | 0.755 |
| tt_3v0_cold | 5 | 1333 | 1.262 | 0.479 | 251, 10000 | 0.0812 | 50, 199526 | 0.886 |
| tt_3v0_cold | 20 | 5333 | 4.97 | 0.848 | 1000, 19953 | 0.144 | 251, 251189 | 0.825 |
| tt_3v0_hot | 5 | 1333 | 1.274 | 0.563 | 126, 7943 | 0.113 | 32, 79433 | 0.945 |
| tt_5v0_cold | 0.5 | 80 | 0.134 | 0.102 | 25, 1995 | 0.0165 | 6.3, 63096 | 0.773 |
| tt_5v0_cold | 5 | 800 | 1.306 | 0.525 | 200, 7943 | 0.0840 | 50, 158489 | 0.905 |
| tt_5v0_cold | 20 | 3200 | 5.16 | 0.971 | 794, 15849 | 0.151 | 251, 199526 | 0.855 |
| tt_5v0_hot | 5 | 800 | 1.311 | 0.598 | 126, 7943 | 0.116 | 32, 125893 | 0.955 |

The charging path's own density is white from a few kHz up to tens of MHz.
The live density is five to six and a half times larger, and it stays within 25 % of its value at f_ring only from about a quarter of f_ring to 5 to 25 times f_ring.
Below that the flicker noise of the bias branch rises, and above it the bias node's pole cuts the bias branch's share.
A noise breakdown of the same case on the schematic (plain ngspice, tt_5v0_cold, 5 uA, 0.8 MHz, 2026-12-26) shows where it comes from:

| device | share of 0.526 pA^2/Hz | of which flicker |
|---|---|---|
| MNM, the nfet that mirrors IIN into the pfet bias branch | 0.287 | 0.048 |
| MPS1, the starve device | 0.084 | 0.002 |
| MPD, the pfet diode | 0.084 | 0.002 |
| MIN, the input diode | 0.071 | 0.010 |

Every MPS mirrors MPD one to one, so the noise of MPD and MNM reaches each slow node in full.
The input diode's noise reaches a starve unit at (1/4)^2 of its density, and the diode carries four units' density, so a quarter of a unit's own.

**Hand check.** The operating point of the same case gives MPS1 a V_SG of 1.3417 V against V_th of 1.1195 V, so V_ov = 0.222 V and F = (8/3) 20.09 mV / 0.222 V = 0.241 at -40 C.
Then 2 q I_s F = 2 q (1.3065 uA) 0.241 = 0.101 pA^2/Hz, against 0.0840 simulated for the own path, a ratio of 0.83, within the 30 % that we ask.
A one-sided against two-sided slip would read 0.42 or 1.66.
The project row `noise_hand` makes the same check at the four tt corners on every run, with V_ov = 2 I_s / g_pd from the pfet diode's conductance, and reads 0.886 to 0.955 at 5 uA (table above).
At 0.5 uA the starve device is in moderate inversion, where neither limit of F holds, and the ratio is 0.76.

The nfet does not follow the hand formula as well.
MNM's thermal noise in the breakdown is 0.239 pA^2/Hz, while (8/3) k T gm with its gm of 12.7 uS gives 0.109, so the kit's nfet_g5v0d10v5 reads 2.2 times the formula (MPS1 reads 0.88 times it).
The nfet branch's hand density (0.141 pA^2/Hz at tt_5v0_cold, 5 uA) is therefore 2.5 times below the kit's, which is MNM's 0.287 and MIN's 0.071, or 0.358 pA^2/Hz.
The hand figure also takes I_s, the pfet unit's current, for the nfet unit's, which puts it 5 to 10 % high.
Even the kit's figure stays under the pfet branch's live 0.528, by a factor of 1.47, so the pfet branch sizes the sources at every corner and current run here.
One source a node sized from the larger branch overstates the jitter by 4 to 5 % against one sized from each branch in turn (the reviewer's estimate, W5 in the review table).

### Sizing the sources

`trnoise(NA NT 0 0)` draws a new Gaussian sample every NT and interpolates linearly between samples, so its one-sided density is 2 NA^2 NT well below 1 / NT.
The bench sets NT to its max step, period / 200, and NA = sqrt(S_i / (2 NT)), from the larger of the pfet branch's live density and the nfet branch's hand density.
At tt_5v0_cold, 5 uA, NT = 7.31 ns and NA = 6.01 nA.
`jitter_post.py` sizes each current again with `jujgen.analysis.noise` from the densities and the period that the deck printed, and fails the run when the deck's figures differ by more than 5e-5.
The deck also reads the charging path's density with the bias lines held quiet, and the post script fails the run when it lies outside 0.7 to 1.3 times 2 q I_s F, or when either printed density is not that of the deck's own sweep at f_ring.
A slip in the live reading alone, made alike in the sweep and in the printed figure, is not caught by these checks.

The jitter bench measures its own S_i on the neuron, with a1 held at VDD / 2 and stage 1's input fb held low, each through 1 ohm.
The stage cells of `noise.sp` can't sit in the jitter deck, because they made every Newton iteration of its transients 1.8 times as long (tt_5v0_cold, 2026-12-26).
In the neuron PBIAS is loaded by five starve devices, not two, so its pole sits lower.
At tt_5v0_cold the neuron read 0.528 pA^2/Hz at 5 uA and 0.106 at 0.5 uA, against 0.525 and 0.102 from `noise.sp` at V*.
The neuron's live density leaves its white band at about half the frequency of the stage's, 1.0, 4.0 and 7.9 MHz against 2.0, 7.9 and 15.8 MHz at 0.5, 5 and 20 uA (tt_5v0_cold, the reviewer's runs, W4), which at 20 uA is only 3.1 times f_ring.

### The jitter bench

`benches/jitter.sp` runs, at each of 0.5, 5 and 20 uA, a quiet transient of 14 predicted periods to find the period T, and then 210 T with the sources.
The 200 periods from rising crossing 6 to 206 of OUT at VDD / 2 give the RMS period over the mean period.
The same 210 T run once more at the current of the largest figure, with the sources at zero amplitude, gives the numerical floor, which must be under a third of the figure.
The sources stay in that run, because each noise step is a breakpoint and the floor depends on where ngspice steps: with the sources at zero the floor read 0.023 % against 0.0078 % with no sources at all (reltol 1e-4, 5 uA, 24 and 41 periods).
The floor falls with reltol, so the deck runs at 3e-5:

| reltol | floor (%) | with the sources (%) |
|---|---|---|
| 1e-3 | 0.075 | 0.073 |
| 1e-4 | 0.021 | 0.055 |
| 3e-5 | 0.0059 | 0.033 |

These were 30-period runs of an early copy of the deck at 0.5 uA (tt_5v0_cold, extracted neuron, plain ngspice, 2026-12-26).

On the extracted netlists (`signoff run signoff/jitter.toml`, 2026-12-26, verdict OPEN with only the guard rings' LVS open):

| corner | 0.5 uA (%) | 5 uA (%) | 20 uA (%) | floor at 0.5 uA (%) | floor / figure | own / 2 q I_s F_p at 5 uA | bench / hand at 5 uA |
|---|---|---|---|---|---|---|---|
| tt_3v0_cold | 0.0493 | 0.0344 | 0.0187 | 0.0056 | 0.114 | 0.886 | 0.863 |
| tt_3v0_hot | 0.0474 | 0.0354 | 0.0200 | 0.0036 | 0.075 | 0.945 | 0.863 |
| tt_5v0_cold | 0.0399 | 0.0304 | 0.0169 | 0.0036 | 0.091 | 0.911 | 0.946 |
| tt_5v0_hot | 0.0432 | 0.0300 | 0.0179 | 0.0052 | 0.120 | 0.964 | 0.907 |

The row's figure is 0.049 % at tt_3v0_cold, against the limit of 1 %, and the largest figure is at 0.5 uA at every corner.
The run took 728 to 976 s a corner.
A first run of the same configuration failed: at tt_5v0_hot the transient with the sources at 20 uA had not finished after signoff's 40 minutes, where that transient takes about 190 s.
Five more runs of that one transient (a copy of the run's deck, plain ngspice, 2026-12-26) each took 191 to 195 s, and ngspice wrote no warning in the run that stalled, so we do not know the cause.
The deck sets `rndseed`, but runs of it do not repeat, and neither did they with `rndseed` in `.spiceinit`.
Four earlier runs at tt_5v0_cold (`signoff sim signoff/jitter.toml jitter`, 2026-12-26, with the deck before it read the quiet density) and the run above read:

| run | 0.5 uA (%) | 5 uA (%) | 20 uA (%) |
|---|---|---|---|
| `--out build/jitter_ext` | 0.0438 | 0.0296 | 0.0192 |
| `--out build/jitter_rep` | 0.0349 | 0.0277 | 0.0179 |
| `--out build/jitter_rep3` | 0.0424 | 0.0265 | 0.0174 |
| `--out build/jitter_rep4` | 0.0408 | 0.0301 | 0.0180 |
| `signoff run` above | 0.0399 | 0.0304 | 0.0169 |

The floor, a run without noise, repeated to all digits.
The runs scatter by 5 to 6 % at 5 and 20 uA, about what 200 Gaussian periods give (5 %), and by 8 % at 0.5 uA.
`trrandom(2 ...)`, which holds each Gaussian sample for its step, repeated to the bit in the reviewer's runs (0.04639 % twice, 60 periods) at the same low-frequency density, but the bench keeps `trnoise` as its specification names it.

### Hand figure against the bench

At tt_5v0_cold, 5 uA, the neuron's S_i is 0.528 pA^2/Hz at I_s = 1.320 uA, so F = S_i / (2 q I_s) = 1.25.
This F is above 1 because it carries the bias branch's noise.
The formula assumes that the ramps fill the period, and we take them to do so: 2 N C V_trip = I_s T, the charge moved in a period (T = 1.4628 us), so that sigma_T / T = sqrt(S_i / (2 I_s^2 T)).
With V_trip = VDD / 2 this is C = 77.3 fF, and the hand figure is 0.0322 %.
The five runs above read 0.0265 to 0.0304 % at 5 uA, so the hand figure is 1.06 to 1.22 times the bench, within 30 %.
The row `jitter_hand` of `signoff/jitter.toml` makes this comparison at 5 uA at every tt corner.

Other choices of C and V_trip do worse, because the two ramps of a stage differ at 5.0 V.
The rising ramp runs from 0 V to the trip point near 4.16 V, while the falling ramp swings only about 1.5 V before the shaper trips (the reviewer's reading of the extracted waveforms, W2):

| C and V_trip taken as | hand figure (%) | hand / bench (0.0296 %) |
|---|---|---|
| 50 fF and 1.5 V, the example in the plan | 0.0516 | 1.74 |
| 76.6 fF and the rising ramp's 4.16 V | 0.0250 | 0.845 |
| 2 N C V_trip = I_s T | 0.0322 | 1.09 |
| 50 fF and 2.5 V over the ramps' own time, T from the bench | 0.0259 | 0.87 |

### What the bench leaves out

The sources are white, so the flicker noise of the bias branch is not in the figure.
It is common to every stage, and a slow change of the starve current moves every ramp of a period the same way.
Our estimate at tt_5v0_cold and 5 uA, from the live density's sweep: the flicker above the white level of the live density (about 3.1 pA^2/Hz at 10 kHz) integrates over f_ring / 200 to f_ring / 3 to an RMS current of 0.027 % of I_s, which would move the period by as much.
That is about as large as the white figure, so the bench may read the RMS period low by about a factor of 1.4 at 5 uA.
The reviewer's numpy model of the neuron's own live spectrum, with its flicker and its bias pole, puts the 200-period RMS at 1.26, 1.19 and 1.14 times the white bench's at 0.5, 5 and 20 uA (tt_5v0_cold, W4), a smaller factor than our estimate, which leaves out the pole.
Not simulated: `trnoise` can add 1/f noise (its third and fourth parameters), but a source on each slow node would not hold the bias branch's flicker in common.
The row's limit of 1 % is 20 times the figure.

### Cost

The noise bench takes about 3 CPU seconds a corner.
The jitter bench takes 730 to 980 CPU seconds a corner in the runs above, against the 180 that were asked.
Each noise step is a breakpoint, where ngspice cuts its step to a tenth of the gap, so a period costs about 1000 time points at four to five Newton iterations each.
Fewer noise steps did not help, because the breakpoints are also what holds the floor down.
At reltol 5e-5 and 5 uA (24 periods) the floor read 0.0070 % against 0.035 % with the sources at period / 200, 0.012 % against 0.026 % at period / 100, and 0.019 % against 0.022 % at period / 50.
CI's `signoff run` on two cores would pass 60 minutes with the jitter bench, so the bench runs only in `signoff/jitter.toml`, outside CI.
