# Theory of the neuron

The neuron is a ring of N = 5 current-starved inverters (architecture, The neuron).
`jujgen/sizing.py` holds the formulas below as functions.
`python -m jujgen.sizing` evaluates them from the bias point of the `op` bench (`benches/op.sp`).
It then prints the prediction against the `fi` bench.
All simulation goes through `signoff sim`.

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

## The starved stage in small swing

Each half of a starved inverter is a device (gm, gmb, gds) with the starve device in its source.
The starve device's gds, g_s, ties the source node to AC ground.
At DC, with D = g_s + gm + gmb + gds:

    Gm   = gm  g_s / D      (output shorted)
    Gout = gds g_s / D      (input grounded)

Each half keeps the gain gm / gds.
Its output conductance falls by the factor g_s / D.
`sizing` takes A0 = (Gm_n + Gm_p) / (Gout_n + Gout_p) and w0 = (Gout_n + Gout_p) / C_L.

At tt_5v0_cold (run of the last section) A0 is 139 to 243 over 0.5 to 20 uA.
That is over 100 times A0_min = 1.236.
The start condition holds with that margin at every point of the run.
The small-swing w_osc of this DC model is 0.28 to 16 kHz.
That is not where the ring runs: above about g_s / C_ns the starve-node capacitance
bypasses the degeneration, and the ring runs in large swing.
The small-swing theory serves here as the start condition only.
The `loop` bench measures that condition on the circuit (row 1 loop).

## Large swing

In large swing each stage is a delay.
The stage's current I slews its output node C_L by dV in

    Td = C_L dV / I

A ring of N stages has the period 2 N Td.
With both edges equal and dV = V_trip:

    f = 1 / (2 N Td) = I / (2 N C_L V_trip)

(Lecture 26 notes, limited-swing and ring oscillators, "Large-swing Ring Osc.": f = 1 / (6 t_d) for 3 stages;
slides, "Ring Oscillators", Figure 14.14: period 6 T_D.)

A falling output slews from VDD to V_trip; a rising one from 0 to V_trip.
One stage's two edges therefore slew VDD in all:

    1/f = N ( C_L (VDD - V_trip) / I_n + C_L V_trip / I_p )

With I_n = I_p = I this is f = I / (N C_L VDD), whatever V_trip.
It equals the equal-edge formula with V_trip = VDD / 2.
`sizing` prints this as "f large swing".
C_L is the mean ring-node capacitance: the buffer's input gates load one of the N nodes.

## What the starved inverter changes

**The starve sources set the slewing current.**
MNS and MPS mirror IIN by w_ns / w_in.
The op bench at tt_5v0_cold, 5 uA (`signoff sim signoff/neuron.toml op --schematic --corner tt_5v0_cold --at iin_ua=5`, as run by `python -m jujgen.sizing --corner tt_5v0_cold`, 2026-12-25) reads 1.14 uA in the bias branch (MNM, MPD): 0.228 of I_in.
So f grows in proportion to I_in, and f / I_in is set by C_L and VDD.

**Both halves are starved, so the output waits for an overdrive.**
At the trip point both halves carry the same current.
The output moves at the full current only once one half lets go.
The pfet half lets go when its source node ps reaches VDD.
Its source follows the gate with the gain gm / (gm + gmb).
So the input must rise past V_trip by

    d_p = (VDD - v_ps) (gm_p + gmb_p) / gm_p

The nfet half lets go when ns reaches 0 V; the input must fall past V_trip by

    d_n = v_ns (gm_n + gmb_n) / gm_n

The input slews that far at I / C_L.
In the same op run d_n is 1.98 V and d_p is 0.55 V.
This adds C_L (d_n + d_p) / I to each stage: it slows the ring.
An exploration transient at tt_5v0_cold, 5 uA (run of 2026-12-25 through `signoff sim` with a temporary deck, not kept) shows the asymmetry.
There, a stage's output rose 59.9 ns after its input fell through 3.14 V.
It fell 39.4 ns after its input rose through 3.14 V.
Its rising edge moved at 20 to 51 V/us, its falling edge at 73 to 94 V/us.

**The charge on the starve nodes shares onto the ring node.**
ns swings between 0 and v_ns; ps between v_ps and VDD.
At each edge both move once, and their charge Q = C_ns v_ns + C_ps (VDD - v_ps) reaches the ring node.
The starve source need not move that charge.
This speeds each edge by Q / I.
At tt_5v0_cold (run of the last section) the shared charge is 11.8 to 15.0 % of C_L VDD.
It grows with the starve devices: C_ns and C_ps are their drain and the inverter devices' source capacitances.
When Q is not small against C_L (VDD - V_trip) or C_L V_trip, the shared charge alone flips the node.
Then f no longer follows I.
The neuron cell's parameter table records such a case: with w_ns = w_ps = 8 um, f jumped from 16 to 167 MHz between 2 and 5 uA (its exploration run, not kept).
`sizing.f_edges` raises when Q alone carries the node past the trip point.

Both terms together give "f starved":

    t_fall = C_L d_p / I_p + (C_L (VDD - V_trip) - Q) / I_n
    t_rise = C_L d_n / I_n + (C_L V_trip - Q) / I_p
    1/f    = N (t_fall + t_rise)

**What the theory leaves out.**
- C_L is taken at the trip point. There the gates of stage 2 are in weak or moderate inversion. At the rails one of them is strongly inverted. The op run reads C_L 11.4 fF at 0.5 uA and 14.3 fF at 20 uA (tt_5v0_cold); the large-swing charge does not follow the bias current so.
- The gate-drain capacitances between neighbouring ring nodes see both nodes move in opposite directions (Miller). Only the diagonal of the capacitance matrix is counted.
- The edges are taken as ramps at I / C_L. The overdrive makes them slower near the trip point.
- At 3.0 V and high currents the starve devices leave saturation at the trip point. The op sweep at tt_3v0_cold (the op bench at tt_3v0_cold, run of 2026-12-25 while the bench stood in a trial configuration with the same deck) reads a stage current of 2.89 uA against 4.52 uA in the bias branch at 20 uA. The slewing current may then fall below the mirrored one.

## Why the plain starved ring is superlinear

Each stage's input slews as slowly as its output.
While the input is mid-rail both inverter devices conduct, and the two starve sources fight.
The output moves at the full starve current only once the input is near the far rail.
That span is VDD less a Vgs that grows with the current, so f / I_in rises with I_in.
The op bench shows the span shrink: d_n + d_p, the input overdrive past the trip point before each half lets go, is 2.82 V at 0.5 uA and 2.16 V at 20 uA (tt_5v0_cold, the run of "Prediction against simulation").
The span weighs most at 3.0 V, where it is smallest.

| figure | value | run |
|---|---|---|
| simulated f / I_in, tt_5v0_cold | 0.366 MHz/uA at 0.5 uA, 0.405 MHz/uA at 20 uA | `python -m jujgen.sizing --corner tt_5v0_cold`, 2026-12-25 |
| linearity (row 3, at most 10 %), worst corner | 17.7 % at fs_3v0_hot; 6 of 20 corners outside, all at 3.0 V | signoff run of 2026-12-25 |
| linearity with the cell's shaper option, worst corner | 5.4 % at sf_3v0_hot | exploration run of the fi measurement at all 20 corners, 2026-12-25 |

The shaper option gives each starved inverter a sharp input edge from two plain inverters.
Each starved node then ramps from its rail to the shaper's fixed trip voltage, a span the current does not set.
It is not the default: the open chain then has 3 N high-gain inversions, and the loop bench cannot judge it (the cell's docstring, "The shaper option").

## Bias point (op bench)

`benches/op.sp` biases the neuron at I_in with every ring node at its DC point.
In .op an odd ring has one DC solution: every node at the stage's trip point.
It prints BSIM4 operating-point values of stage 1, its starve devices and the load on n1.
Values at tt_5v0_cold, 5 of the 18 points, from the run of the next section (`python -m jujgen.sizing --corner tt_5v0_cold`, 2026-12-25):

| I_in (uA) | I_n, I_p (uA) | I stage (uA) | V_trip (V) | C_L (fF) | C_buf (fF) | C_ns, C_ps (fF) | shared / C_L VDD (%) | d_n, d_p (V) | A0 | A0 min | f0 (kHz) | f_osc small (kHz) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 0.5 | 0.114, 0.115 | 0.111 | 3.381 | 11.40 | 6.29 | 3.46, 4.89 | 15.0 | 2.34, 0.48 | 237 | 1.236 | 0.384 | 0.279 |
| 1 | 0.227, 0.229 | 0.222 | 3.339 | 11.88 | 6.30 | 3.48, 5.33 | 14.4 | 2.27, 0.49 | 243 | 1.236 | 0.666 | 0.484 |
| 4.57 | 1.04, 1.05 | 1.02 | 3.154 | 13.14 | 6.35 | 3.53, 6.46 | 13.0 | 2.00, 0.55 | 208 | 1.236 | 2.96 | 2.15 |
| 10 | 2.29, 2.3 | 2.25 | 2.980 | 13.81 | 6.37 | 3.59, 7.02 | 12.4 | 1.76, 0.62 | 171 | 1.236 | 7.77 | 5.64 |
| 20 | 4.6, 4.61 | 4.5 | 2.774 | 14.25 | 6.38 | 3.68, 7.44 | 11.8 | 1.47, 0.69 | 139 | 1.236 | 22.5 | 16.3 |

C_L: gates of MN2, MP2 (cgg + overlaps) and drains of MN1, MP1 (cdd + cgdo + capbd) on n1.
C_buf: gates of MBN1, MBP1 on fb.
The schematic gives no junction areas (ad = as = 0), so capbd and capbs are near 0; extraction will add them.

## Prediction against simulation

Command: `python -m jujgen.sizing --corner tt_5v0_cold`, run of 2026-12-25, schematic netlist.
It ran `signoff sim signoff/neuron.toml op --schematic --corner tt_5v0_cold --at iin_ua=...` at the 18 points,
then `signoff sim signoff/neuron.toml fi --schematic --corner tt_5v0_cold`.
"f simulated" is the fi bench's `fmhz_<I>`: 4 divided by the time of the last 4 measured periods of OUT.

| I_in (uA) | f large swing (MHz) | f starved (MHz) | f simulated (MHz) | sim / large swing | sim / starved |
|---|---|---|---|---|---|
| 0.5 | 0.3628 | 0.2796 | 0.1832 | 0.50 | 0.66 |
| 0.639 | 0.4568 | 0.3524 | 0.2349 | 0.51 | 0.67 |
| 0.818 | 0.5753 | 0.4443 | 0.3009 | 0.52 | 0.68 |
| 1.05 | 0.7246 | 0.5603 | 0.3859 | 0.53 | 0.69 |
| 1.34 | 0.9129 | 0.7069 | 0.4953 | 0.54 | 0.70 |
| 1.71 | 1.15 | 0.8923 | 0.6369 | 0.55 | 0.71 |
| 2.19 | 1.449 | 1.127 | 0.8189 | 0.57 | 0.73 |
| 2.8 | 1.826 | 1.424 | 1.054 | 0.58 | 0.74 |
| 3.58 | 2.302 | 1.801 | 1.355 | 0.59 | 0.75 |
| 4.57 | 2.902 | 2.279 | 1.745 | 0.60 | 0.77 |
| 5.85 | 3.66 | 2.888 | 2.25 | 0.61 | 0.78 |
| 7.48 | 4.619 | 3.667 | 2.898 | 0.63 | 0.79 |
| 9.56 | 5.835 | 4.664 | 3.745 | 0.64 | 0.80 |
| 12.2 | 7.381 | 5.949 | 4.838 | 0.66 | 0.81 |
| 15.6 | 9.35 | 7.61 | 6.258 | 0.67 | 0.82 |
| 20 | 11.86 | 9.765 | 8.099 | 0.68 | 0.83 |
| 1 | 0.6949 | 0.5372 | 0.3688 | 0.53 | 0.69 |
| 10 | 6.089 | 4.874 | 3.923 | 0.64 | 0.80 |

Reading of this run:
- The large-swing formula predicts 1.5 to 2.0 times the simulated f (sim / large swing 0.50 to 0.68).
- With the overdrive and the shared charge the prediction is 1.2 to 1.5 times the simulated f (sim / starved 0.66 to 0.83).
- Both ratios rise with I_in. C_L at the trip point rises with I_in too (11.4 fF at 0.5 uA, 14.3 fF at 20 uA), while the large-swing gate charge does not follow the bias so. That is a likely cause; it is not tested.
- Simulated f / I_in is 0.366 MHz/uA at 0.5 uA and 0.405 MHz/uA at 20 uA.
- Both predictions are upper bounds on f in this run at every point. The fi bench's stop time (16 periods at kf I_in) wants a lower bound on f / I_in, so it cannot take kf from these predictions without a margin.
