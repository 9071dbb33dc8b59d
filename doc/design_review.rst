Review table
============

The plan of the tile went through four reviews: the design review of the plan
(R1 to R10), its second review (S1 to S3), the review of the revised neuron
(N1 to N4) and the review of the rest of the release (P1 to P6). The neuron's
starved stage then had two reviews of its own, one of the plan's lead with
both sides of each shaper inverter starved (Q1 to Q6) and one of the stage that
was adopted, starved on the nfet side only (V1 to V3). Both reviewers simulated
the schematic with scratch decks that are not in this repository. A fifth
reviewer took the period-jitter benches as first written (W1 to W7), with
scratch decks on the schematic and on copies of extracted run folders. The table
gives each finding with the case that fails without its fix, its severity, the
fix, and the test or run in this repository that covers it today. Where that
part is not built yet, the last column says so and names the part that will
cover it. The failing cases are the reviews' own, worked by hand or in small
runs on sketch or patched circuits, so only the last column reports what was
run here.

``tests/test_design_review.py`` parses this file and fails on an empty cell, a
severity other than high, medium or low, and an id that is missing or listed
twice.

.. list-table:: Findings
   :header-rows: 1
   :widths: 4 14 24 6 22 30

   * - id
     - finding
     - failing case
     - severity
     - fix or reason for none
     - test or run that covers it

   * - R1
     - A missing guard ring cannot be seen by LVS in a composite or wide block.
     - With the tile's p+ ring left out (``ring_removed_tile_ptap``), the rings
       of the neuron and the synapse still tie the one substrate node, so LVS
       still matches. A block wider than about 30 um also needs inner taps
       (Magic's latch-up rules want a tap within 15 um), so its ring is not its
       only tie.
     - high
     - The project's own ring check runs on the built GDS of every block
       (``make check-rings``), and every ring fault runs it as its command.
     - ``jujgen/checks/rings.py``, run by ``make check-rings`` on every built
       cell in ``.ci/run``, and by the faults ``ring_removed_mirror_ptap``,
       ``ring_removed_neuron_ptap``, ``ring_removed_neuron_nwell``,
       ``ring_removed_synapse_ptap`` and ``ring_removed_synapse_nwell``.
       ``tests/test_rings.py`` passes closed rings and fails a ring with a gap,
       a missing p+ ring, a missing n-well ring, a ring on the wrong net, and a
       missing, garbled or non-GDS file. Built for the mirror, the neuron and
       the synapse (``make check-rings`` covers ``neuron``, ``neuron_open``,
       ``neuron_stage`` and ``synapse``). The tile's ring faults are not built
       yet and come with the tile (``todo:fault:ring_removed:*``).

   * - R2
     - The loop cannot be broken at ``fb`` in the extracted neuron.
     - The benches get the neuron from signoff flat, with its ports only, so a
       deck can probe ``fb`` but cannot cut it.
     - high
     - A cell ``neuron_open`` from the same cell function, with ``fb`` cut and
       its ends brought out as the ports FBO and FBI, checked and extracted
       like every cell.
     - ``neuron_open`` is drawn by the neuron's layout function with the same
       placement and routes, cut at stage 5's output (FBO, FBI) and with PBIAS
       brought out. It passes DRC, LVS and extraction in ``signoff run``.
       ``tests/test_neuron.py`` checks the cut and that its devices equal the
       closed ring's. Built.

   * - R3
     - Biasing the open chain from a source saturates it.
     - In a sketch chain, 0.25 uV of bias error moved stage 5 by 0.86 V, and
       46 uV gave a loop figure of 0.011 for a ring that oscillates.
     - high
     - DC is closed by a large inductor from FBO to FBI, and the AC is
       injected through a large capacitor.
     - ``benches/loop.sp`` closes DC by LBIG, injects the AC through CBIG,
       holds the bias lines by the sources VHN and VHP, and seeds the ring from
       one stage at V*. On the extracted ``neuron_open`` it gives a figure at
       all 20 corners and three currents (signoff run of 2026-12-25). On the
       schematic it gave 14 of 20 corners with LBIG at 1e16 H, and with 1e40 H
       it gives all 20 (``signoff sim signoff/neuron.toml loop --schematic``,
       2026-12-25, and Theory of the neuron, "The loop bench on the
       15-inversion chain"). Built.

   * - R4
     - "The phase reaches 180 degrees" already holds at DC.
     - An odd inverting chain reads 180 degrees at 1 kHz, where the gain is
       still the DC gain (4.4e5 against 9.3e4 at the real crossing), so a ring
       with a gain of 1.2 per stage would pass.
     - high
     - The figure is abs(T) where the unwrapped phase first reaches 0 degrees,
       which is where the frequency-dependent phase reaches 180 degrees, and
       the DC phase is checked to 1 degree.
     - ``benches/loop_post.py`` checks the DC phase to 1 degree and takes the
       figure where the unwrapped phase first reaches 0. In
       ``tests/test_loop_post.py`` three ideal stages of gain 2 give 1 at
       sqrt(3) w0, five stages of gain 1.2 give 0.86, and a DC phase 1.5
       degrees off fails. Built.

   * - R5
     - The synapse mirror has a systematic ratio error from unequal drain
       voltages.
     - A plain pfet unit at 5.0 V errs by +3.7 to +4.8 % at W/L 4/4 um and by
       +2.5 % at 2/8 um before any mismatch, so the mean e^2 is at least
       6.3 %^2 against a limit of 4.
     - high
     - A low-voltage pfet cascode on the reference and on every bit, a replica
       switch in the reference branch, and units of W 2 um, L 8 um.
     - Every branch of ``synapse`` is a self-cascode (cascode L 4 um, gate on
       IREF) with its bit switch between unit and cascode, and the reference
       has a replica switch that is always on. The ``mc`` bench judges the rows
       ratio and ratio_sigma at the tt corners, and its rows ``code1_err`` and
       ``code15_err`` judge codes 1 and 15 without mismatch at all 20 corners.
       Built. The figures are in The synapse, "Ratio into the neuron" and
       "Monte Carlo".

   * - R6
     - The ratio was judged at one output voltage.
     - The neuron's input moves from 0.84 V at 1.25 uA to 1.43 V at 18.75 uA,
       and the error moves by 1.4 to 3.5 points over that span.
     - medium
     - The ``mc`` bench feeds IOUT into the extracted neuron's IIN through a
       0 V source and judges codes 1 and 15.
     - ``benches/mc.sp`` feeds IOUT into the extracted neuron's IIN through a
       0 V source and reads the current from a DC operating point with EN low,
       so IOUT sits at the input diode's own voltage. At tt_5v0_cold without
       mismatch it agrees within 0.005 % with the mean over four ring periods
       of the transient bench ``benches/mc_tran.sp`` (The synapse, "Ratio into
       the neuron"). ``benches/headroom.sp`` sweeps IOUT's voltage at codes 1
       and 15. Built.

   * - R7
     - The ends of the linearity range are never simulated.
     - The 16 points skip 1.0 and 10.0 uA. A curve f ~ I^0.87 reads 9.95 % on
       the 10 inner points and 10.19 % with the ends.
     - medium
     - ``fi`` adds 1.0 and 10.0 uA, and the fit uses the 12 points in the
       range.
     - ``benches/fi.sp`` runs 1.0 and 10.0 uA besides the 16 sweep points, and
       ``tests/test_fi_post.py`` has a case just past 10 %. Built.

   * - R8
     - Start-up eats the ``fi`` window, so rows 1 to 3 read false.
     - The first edge came after 7.8 predicted periods at 0.5 uA, so a stop at
       14 predicted periods left about 6 of the 12 periods wanted.
     - medium
     - The ring is kicked by ``.ic`` n1 = VDD, the run stops at 16 predicted
       periods, and the last 4 measured periods are judged, with at least 8
       rising crossings.
     - ``benches/fi.sp`` has the ``.ic`` kick, 16 predicted periods (about 12
       of its own periods at the slowest schematic point), the last 4 periods
       and at least 8 rising crossings. After extraction at ss_3v0_cold the
       least swing over the 18 points, 0.5 uA among them, is 101.78 % with 15
       rising steps (``signoff sim signoff/neuron.toml fi mc --samples 0
       --corner ss_3v0_cold,ff_3v0_hot``, 2026-12-25). Built.

   * - R9
     - CI ran ``signoff run`` twice.
     - ``make`` reached signoff and ``.ci/run`` called it again, about 82 min
       on 2 cores.
     - medium
     - ``make all`` only builds, ``make signoff`` runs signoff once, and the
       faults' builds are ``python -m jujgen.build``.
     - In the ``Makefile`` the target ``all`` only builds and ``signoff`` runs
       ``signoff run`` once. The faults' build is ``python -m jujgen.build``,
       and ``.ci/run`` prints each step's time. Built.

   * - R10
     - The signoff budget had no 2-core figure and a one-core floor.
     - Each fault gets one core, and ``unit_w_cut`` ran 160 Monte Carlo runs
       again, about 11 min on one core.
     - medium
     - A budget of at most 45 min on 2 cores, with ``unit_w_cut`` listed
       first.
     - ``.ci/run`` prints each step's time. A clean clone of eb5afea with an
       empty HOME, with CI pinned to two cores (``taskset -c 0,1``,
       2026-12-25), passed in 1497 s: venv 22 s, ``make all`` 18 s,
       ``make check-rings`` 0 s, ``make check-coupling`` 2 s, ``make test``
       48 s and ``make signoff`` 1407 s (drc 9 s, lvs 57 s, pex 57 s, spec
       808 s, faults 597 s). The same run of d7160c0 had taken 3098 s (spec
       1953 s, faults 1071 s). Most of the time came back from the ``mc``
       bench, now an op with EN low (its 180 runs took 1284 s of CPU as a
       transient and 115 s as an op, by ``signoff sim`` of each deck), and from the loop bench's seed stage, now closed on
       itself (863 s of ngspice CPU over the 20 corners before, 44 s after).
       ``unit_w_cut`` is listed first among the faults and its own spec check
       took 96 s in the 2-core run, against 1135 s in the 8-core run of
       d7160c0. The longest faults are now ``open_feedback`` (462 s) and
       ``even_ring`` (375 s), each the ``fi`` bench at 20 corners.
       With the starved stage, its new benches and windows, a clean clone of
       6e13ace pinned to two cores passed in 2803 s (2026-12-26): ``make
       test`` 91 s and ``make signoff`` 2644 s (spec 2299 s, faults 344 s),
       with ``even_ring`` and ``open_feedback`` now judged by the start-up
       row. That is over the 45 min, so the enable bench's code step went
       from five phases to three and the startup bench from 32 to 24
       predicted periods. A clean clone of 2b0c140 pinned to two cores, with
       a second CI on the other six cores at the same time, then passed in
       2796 s (``make signoff`` 2639 s, spec 2264 s, faults 375 s), still
       over the budget and listed as ``miss:ci_budget``.

   * - S1
     - The ring check ran only on copies with a planted fault.
     - A ring dropped from the real layout would pass CI, and the ring faults
       would still count as caught.
     - high
     - ``.ci/run`` runs ``make check-rings`` on the unpatched build after
       ``make all`` and fails on a miss. Each ring fault's ``says`` names its
       cell and ring (``mirror: ptap ring missing``), and the check prints the
       cell's name on each miss.
     - The ``check-rings`` step of ``.ci/run`` on the unpatched build, and the
       ring faults in ``signoff/neuron.toml`` with their ``says``. Fixed.

   * - S2
     - The synapse was simulated only at tt.
     - At ss, 3.0 V and -40 C the pfet stack over a neuron input near 1.5 V
       may leave saturation at code 15.
     - medium
     - The stack is sized at ss_3v0_cold over the neuron's own input voltage
       there, and codes 1 and 15 are judged into the neuron at all 20 corners.
     - The op bench at 18.75 uA gives v(IIN) = 1.257 V at ss_3v0_cold and
       1.233 V at tt_5v0_cold (``signoff sim signoff/neuron.toml op --schematic
       --corner C --at iin_ua=18.75``, 2026-12-25), so the stack has 1.74 V at
       that corner, not 1.5 V. The headroom bench keeps code 15 within 1 % up
       to 2.54 V at ss_3v0_cold (The synapse, "Sizing at the worst corner").
       The ``mc`` bench's rows ``code1_err`` and ``code15_err`` judge codes 1
       and 15 into the neuron within 2 % at all 20 corners without mismatch.
       Built for the synapse into the neuron. The tile's own layout is not
       built yet (``todo:cell:tile``).

   * - S3
     - Code 0 leaves the ring starved.
     - OUT is undefined, and the unstarved buffer may draw crossover current.
     - medium
     - Code 0 gives OUT static low, by an enable that holds the buffer's input
       at a rail when all bits are low, and a tile bench steps the codes 15,
       0 and 1 for OUT's level and the idle supply current.
     - One run on the neuron's schematic at tt and 5.0 V, with I_in stepped
       from 18.75 to 0 to 1.25 uA (a transient of 2.06 ms, deck not kept, run
       of 2026-12-25). With I_in = 0 the supply current fell to 1.2 nA at
       125 C and 45 pA at -40 C, so no crossover current was seen. OUT rested
       high (5.0 V) and the ring node fb at 4.6 V (125 C) and 4.9 V (-40 C),
       so at code 0 OUT's level is set by leakage and is not the defined low.
       The ring restarted at 1.25 uA. The neuron now has EN, and with EN low
       OUT is held low and the idle current is leakage (``benches/enable.sp``,
       see N2). The tile, which drives EN from the code bits, and its code
       15-0-1 bench are not built yet (``todo:cell:tile``).

   * - N1
     - A late-to-early coupling in the extracted ``neuron_open`` closes a loop
       inside the chain, and its DC phase check fails.
     - Cut at stage 1's gate, the end of FBO lies about 1 um from a1. A
       coupling of 1 aF there closes a loop of about 9e6 inside the chain at
       1e-7 Hz (tt_3v0_cold, 0.5 uA), because a1 is about 3.6e10 ohm and a1
       to FBO gains about 4e20.
     - high
     - The chain is cut at stage 5's output, so the long return wire is FBI,
       which is harmless because CBIG holds it and T divides by v(FBI). Stages
       two or more apart, and the buffer and OUT, are kept more than 8 um from
       the early stages, and a script counts the late-to-early couplings in
       the extracted netlist and fails on any.
     - ``neuron_open`` is cut at stage 5's output, so FBO holds stage 5 and
       the buffer, and the long return wire is FBI. Each stage has its own
       column, 22.22 um wide. ``python -m jujgen.checks.coupling`` counts the
       late-to-early couplings in the extracted netlist (``make
       check-coupling``, in CI, and ``tests/test_coupling.py``). Built. The
       count is zero on the extracted ``neuron_open`` (``make check-coupling``,
       2026-12-26, with 411 coupling capacitors read and 163 between signal
       nets judged).

   * - N2
     - An enable that clamps one ring node cannot make code 0 idle, and it
       fights the ring.
     - From code 15 to 0 at ff_5v0_cold the starve sources stop and each a_k
       freezes, and an a_k frozen inside the shaper's window keeps that
       inverter conducting. A clamp of fb low at 10 uA meets stage 5's shaper
       driving it high with hundreds of uA.
     - high
     - EN gates the first shaper inverter of every stage, which forces one
       consistent pattern with stage 5 the single defect and fb and OUT low,
       so no gate conducts whatever a_k holds.
     - Every stage's first shaper inverter is gated (a foot on EN, a head on
       the stage's own enb, one reset device), so EN low forces one consistent
       pattern with stage 5 the single defect. ``tests/test_neuron.py``
       derives the forced pattern for 3, 5 and 7 stages, and
       ``benches/enable.sp`` judges OUT low, the idle current and the restart
       at 20 corners. Built on the schematic. The tile's code 15-0-1 bench
       waits for the tile (``todo:cell:tile``).

   * - N3
     - The DC point of the 15-inversion ring is not secured.
     - The cell's record showed a failed DC phase check or an operating point
       that did not converge at 10 of 20 corners, and the stronger bias hold
       was shown at only one of 60 corner and current cases.
     - high
     - The loop, op and related decks seed the ring by ``.nodeset`` from one
       stage closed on itself, because identical stages share the DC point.
     - The loop bench seeds every node of the chain by ``.nodeset`` from one
       stage closed on itself (IN and OUT on one net), solved by three ops in
       a row. The op and stage benches still seed from one open stage at V*,
       found by five DC sweeps to about 1e-9 V. The op bench solved in all 60
       runs (20 corners at 0.5, 5 and 20 uA) and the stage bench at all 20
       corners. With the open seed stage, the whole ``signoff run`` of
       2026-12-25 noted a DC point found only by ngspice's transient fallback
       in the loop bench at ss_3v0_cold, ff_3v0_cold and fs_3v0_cold (0.5 uA,
       in the seed stage's sweeps). With the closed seed stage no op of the
       loop bench falls back at any of the 20 corners and three currents, on
       the schematic or on the extracted ``neuron_open``, and the figures
       moved by at most 2e-5 (``signoff sim signoff/neuron.toml loop`` with
       and without ``--schematic``, 2026-12-25; least ``gain_180`` 6.19e10 at
       ff_5v0_hot after extraction). ``loop_post.py`` refuses a log that
       shows the fallback, a gap between FBO and FBI over 1 uV, FBI more than
       0.1 mV from V*, and a bias hold over 1 nA. The stage bench still falls
       back at 0.5 uA at the 3.0 V cold corners (``miss:stage_fallback``).
       Theory of the neuron, "The loop bench on the 15-inversion chain".

   * - N4
     - A kick check from the DC point cannot disagree with the loop figure.
     - With a gain of 1e13 at 180 degrees the ring grows from ngspice's own
       residual, so a missing, reversed or misplaced kick still grows, and
       signs compared with 13 decades of margin catch no factor of 2.
     - medium
     - The kick check is replaced. One stage closed at DC and loaded by a copy
       of the next stage's input gives H(jw), and H^5 must match T at the
       crossing within a factor of 1.5 and the crossing frequency within 10 %.
     - ``neuron_stage`` and ``benches/stage.sp`` give one stage's H, and
       ``python -m jujgen.analysis.stagecheck`` compares H^5 with the loop
       figure (factor 1.5, frequency 10 %). On the schematic at all 20 corners
       (2026-12-25) 60 of 60 currents pass, with stage / loop at 0.998 to
       1.000 in gain and frequency. On the extracted netlists it still misses
       at the 3.0 V cold corners (``miss:stagecheck_extracted``, and Theory of
       the neuron, "Stage product on the extracted netlists").

   * - P1
     - The supply-current candidates as first listed cannot meet
       ``supply_low``.
     - At tt_5v0_cold and 1 uA a starved receiver moves the slow crossing to
       the second shaper inverter (56.6 uA). A receiver starved from a larger
       branch reaches about 9 uA by hand, and feedback alone into an unstarved
       receiver only halves today's 37 uA (18.3 uA in a second deck on the
       neuron's schematic).
     - medium
     - Lead with every gate starved and the shaper inverters starved at four
       times the stage's current (2.6 uA at 1 uA with row 3 at 1.1 % at
       tt_5v0_cold, and 1.5 uA with 1.2 % at tt_3v0_hot, in the second deck),
       and size out a second mode at ss_5v0_cold. The regenerative candidate
       is taken only under P6, and each attempt is estimated by hand before it
       counts.
     - ``benches/supply.sp`` judges ``supply_low`` at 1 uA and prints
       ``energy`` at 10 uA at 20 corners on the extracted netlists in every
       ``signoff run``. The theory notes ("Supply current") hold the four
       attempts with their hand estimates and figures at six corners. The
       lead, attempt 1, ran with several edges at ss_5v0_cold (Q2), and the
       stage adopted, attempt 3, starves each shaper inverter on its nfet side
       only. After extraction ``supply_low`` read 3.92 uA at worst
       (ss_5v0_cold) and ``energy`` 10.3 to 55.6 pJ (``signoff run``,
       2026-12-26).

   * - P2
     - ``code_linearity`` in percent of reading fails where the neuron meets
       row 3.
     - The codes are evenly spaced from 1.25 to 18.75 uA, so the line is held
       at the top and its error falls on code 1. Curves that give row 3 at 6.1
       and 7.24 % read 16 to 34 % at code 1 (ss_3v0_hot).
     - medium
     - The row takes the deviation from the least-squares line through codes
       1 to 15 in percent of the code-15 reading, at most 5 %.
     - Not built yet. The tile's code bench will cover it (``code.sp``, with
       the rows ``code_rising`` and ``code_linearity`` at 20 corners on the
       extracted tile and a test of its post script just past 5 %). It comes
       with the tile (``todo:cell:tile``).

   * - P3
     - A straight-line model cannot meet the model row.
     - A least-squares line through the 16 points misses 0.5 uA by 30 to 45 %
       at tt_3v0_hot.
     - medium
     - The include file tables the extracted f at the 16 points for each tt
       corner, and the model interpolates in log I_in.
     - Not built yet. The Verilog-A model (``todo:view:veriloga``) and its
       bench at the tt corners (``todo:bench:model``, with the row ``model``
       open as ``neuron:spec:model``) will cover it, together with a hand check
       of one interpolated value at 5 uA.

   * - P4
     - The jitter cross-check passes a factor-2 sizing slip and fails a correct
       bench.
     - At tt_5v0_cold and 5 uA a one-sided against two-sided slip moves the
       jitter by 1.41, inside a factor-2 window. A ``.noise`` run at V* counts
       both branches and reads 1.41 times high, and the hand figure used F
       where sqrt(F) belongs.
     - medium
     - ``.noise`` with one branch conducting, S_i checked against 2 q I_s F
       within 30 %, and the jitter against sqrt(q F / (2 N C V_trip)) within
       30 %.
     - The noise bench's row ``noise_hand`` at the tt corners in every
       ``signoff run``, 0.886 to 0.955 at 5 uA on the extracted netlists
       (2026-12-26), and the jitter bench's own check of the same ratio and
       its row ``jitter_hand`` in ``signoff/jitter.toml``, outside CI (W1,
       W2). ``tests/test_noise.py`` and ``tests/test_jitter_post.py`` hold a
       case just past each bound of the sizing.

   * - P5
     - The tile's area target cannot be met with its floorplan.
     - The neuron above the synapse is 114.0 x 95.2 um = 10853 um2 before any
       logic or outer ring, against a target of 11000 um2.
     - low
     - A target of 12000 um2, with the logic in the strip beside the narrower
       synapse, or the target set again from the floorplan once the stage is
       final.
     - Not built yet. The tile's area, the LVS figure ``tile.area_um2`` of row
       6, comes with the tile (``todo:cell:tile``, and row 6 is open as
       ``neuron:spec:area``). ``python -m jujgen.build`` (2026-12-26) draws the
       neuron, with the shaper's starve units, holds and slow-node resets
       placed, at 133.57 x 29.67 um and the synapse at 109.98 x 65.47 um.
       The neuron above the synapse is then about 12700 um2 before any logic,
       over the target of 12000 um2.

   * - P6
     - The supply-current candidate with a feedback capacitor in each stage
       fails row 1's loop figure.
     - The project's loop bench on the schematic patched with a shaper L of
       4 um and 25 fF from n_k to a_k shows one right-half-plane pole a stage
       in the open chain. At tt_3v0_hot and 5 uA the phase rises from 180
       through 360 degrees near 5 Hz with abs(T) near 5e26, and
       ``loop_post.py``, which refuses a rising crossing, reads 3.5e-9 at
       0.5 GHz (4.0e-9 at tt_5v0_cold).
     - high
     - A regenerative stage only with the loop rule derived again for
       right-half-plane poles, a rising crossing taken only where the stage
       product confirms it, and that rule put to a review before it is built.
       Otherwise the stages have no local regeneration.
     - No regenerative stage was adopted, so the loop rule stands.
       ``benches/loop_post.py`` refuses a rising crossing, and in
       ``tests/test_loop_post.py`` a phase led through 360 degrees by three
       right-half-plane poles is not taken for the crossing. On the adopted
       stage the loop bench read a least figure of 4.46e19 over the 20 corners
       (schematic, 2026-12-26) and runs at 20 corners in every ``signoff
       run``. ``python -m jujgen.analysis.stagecheck`` on the schematic passed
       at tt_3v0_cold, tt_5v0_cold, ss_3v0_cold, ff_5v0_hot and fs_3v0_hot,
       all three currents within 2.4 % (2026-12-26).

   * - Q1
     - With both sides of each shaper inverter starved, the open chain's DC
       gain turns positive at two 5.0 V corners.
     - The loop bench on the plan's lead (schematic) refused two runs because
       the phase at 1 mHz was 0 degrees: T(0) = +3.69e9 at ss_5v0_hot, 5 uA,
       and +6.36e12 at sf_5v0_hot, 0.5 uA. The first shaper inverter was
       non-inverting at the DC point (+0.74 at ss_5v0_hot), because the
       impact-ionisation current of MFP (1.04 uA at about 3.1 V across it)
       enters c from the n-well around the pfet starve device, and with MFP's
       current fixed by that device it grows as a rises.
     - high
     - The adopted stage leaves the pfet side of both shaper inverters
       unstarved, so MFP's current falls as a rises. A DC sweep of
       neuron_stage on the adopted stage kept c1 monotonic and OUT crossing
       VDD/2 once at ss_5v0_cold, ss_5v0_hot, sf_5v0_hot, sf_5v0_cold and
       tt_5v0_cold at 0.5, 1, 5 and 20 uA (scratch deck, 2026-12-26).
     - The loop bench at 20 corners in every ``signoff run``. The DC sweep is
       not a bench of the repository.

   * - Q2
     - The plan's lead runs with more than one edge at more corners and starts
       than the one first seen.
     - On the schematic of attempt 1: fi at ss_5v0_hot read 13 rising steps and
       row 3 at 44.1 %, with supply_low at 7.52 uA; at ss_5v0_cold the enable
       bench at 1 uA read a restart of 13.1 %, and start-up passed at 101.3 %
       while OUT rose 135 times.
     - high
     - Each shaper inverter is starved on its nfet side only, so its trip point
       is set by the unstarved pfet and c leaves mid-rail at once (attempt 3 in
       the theory notes, "Supply current").
     - Rows 2, 3 and supply_low at 20 corners in every ``signoff run``.
       ``signoff sim signoff/neuron.toml fi --schematic -j 2`` (2026-12-26) on
       the adopted stage read 15 rising steps at all 20 corners.

   * - Q3
     - On the plan's lead a start from code 0, with EN and I_in rising
       together, is slow.
     - The first full swing of OUT came 1.76 periods after EN at 18.75 uA
       (ss_3v0_cold, fs_3v0_cold), against 0.66 periods before the change,
       because the pfet bias net also drove ten W 16 L 4 um gates and took
       about 0.5 us to settle.
     - medium
     - The adopted stage has no pfet starve devices in its shapers, so the pfet
       bias net carries the load it had before the change.
     - The enable bench's code step (``enable_code``) returns EN and I_in
       together at 20 / 15 uA and reads the first period. The start delay of
       that case is not a row, and the tile's code bench (``todo:cell:tile``)
       will judge it.

   * - Q4
     - The supply and enable benches' fixed windows are too short for a slower
       ring.
     - At 1 uA rising crossing 16 of the supply bench came at 109 of 120 us
       (ff_5v0_hot) on attempt 1, and rise 5 of the enable bench at 79 % of its
       8 predicted periods. The extracted ring ran 11 to 16 % slower than the
       schematic before the change, which would void both runs.
     - medium
     - The supply runs stop at 30 predicted periods, the enable bench's period
       run at 10 and its restart run at 7.
     - Supply and enable at 20 corners on the extracted netlists in every
       ``signoff run``. In the run of 2026-12-26 every supply and enable run
       gave its figures at all 20 corners after extraction.

   * - Q5
     - The new devices were not in the layout, and drawn as single devices they
       would make the neuron too tall.
     - The layout function's slot list had no entry for the new devices, so
       they were left out and nothing reported it, and the stage rows were
       sized from the tallest device (113.99 x 47.67 um against 29.67 um).
     - medium
     - The layout function raises on any device that it does not place, and
       the shaper starve devices are units of the input diode's size.
       The starve units sit in the nfet bias matrix, four slots to a column,
       and the neuron is 133.57 x 29.67 um.
     - ``tests/test_neuron_layout.py`` (a device that the layout does not
       place raises), LVS of ``neuron``, ``neuron_open`` and ``neuron_stage``
       in every ``signoff run``, and the sizes that ``python -m jujgen.build``
       prints.

   * - Q6
     - The theory notes did not describe the new stage.
     - "The circuit" had no entries for the new devices or parameters, and
       gave a trip point of about 2.24 V, where the new one lies near 1 V at
       5.0 V on attempt 1.
     - low
     - The device and parameter tables, "Supply current" and "Supply and
       temperature" were written for the adopted stage.
     - The theory notes.

   * - V1
     - After a code step through code 0 the slow nodes have drifted, so the
       first period is short.
     - EN and I_in fell together at 20 uA, stayed off for 20 us and returned
       together at 20 / 15 uA (schematic, five phases). The slow nodes moved
       by 1 to 3.5 V while EN was low, because IIN's charge still drained
       through the starve units, and the first period read 89.6 % of the steady
       one at ss_5v0_cold (90.0 % at sf_5v0_cold), against the tile's
       ``code1_restart`` limit of 10 %.
     - medium
     - EN low resets each slow node to its forced level (MQN{k} or MQP{k},
       W 0.42 L 0.5 um).
     - The enable bench's code step puts the state that EN releases into
       ``enable_rest`` and the first period into ``enable_code``. At
       ss_5v0_cold without the resets they read 75.7 % of VDD and 94.1 %,
       and with them 0.008 % and 102.8 % (schematic, 2026-12-26, with the
       code step then at five phases; it now runs three), so
       ``enable_rest`` catches the drift and ``enable_code`` alone would not.
       ``tests/test_neuron.py`` checks each reset's level.

   * - V2
     - The fi bench's step is too coarse for the starved shaper's fast nodes.
     - At 0.5 uA with a max step of 1/200 period the period scattered by 2.31,
       0.78 and 2.30 % (ss_3v0_cold, ss_3v0_hot, fs_3v0_cold) against 0.02 to
       0.21 % at 1/1000, and gs1 reached 4.23 V on a 3.0 V supply.
     - low
     - fi and vdd run at 1/400 period with gear integration, which read f
       within 0.1 % of a run at 1/1000 and a scatter of 0.15 % at
       ss_3v0_cold and 0.5 uA (2.3 % and 2.6 % with the old step). The temp
       bench, a stretch row of 32 transients a corner, keeps the old step to
       hold CI's time, so its drift figure carries that scatter.
     - The fi bench at 20 corners in every ``signoff run``; the step study is
       in the fi deck's comments.

   * - V3
     - The hold devices on the high stage outputs do nothing.
     - With MHP1 and MHP3 deleted, n1 and n3 still sat at VDD with EN low at
       20, 0.5 and 0 uA, and the supply with EN low was unchanged (5152.4,
       161.9 and 19.0 nA at sf_5v0_hot), because the reset pulls c low and the
       unstarved MGP holds n high.
     - low
     - Only the low stage outputs have a hold device (MHN{k}).
     - ``tests/test_neuron.py`` (``test_en_holds_every_low_stage_output``) and
       the enable rows at 20 corners.

   * - W1
     - The density that sizes the trnoise sources is checked by nothing.
     - The 30 % hand check looked only at the noise bench's own path, while the
       jitter deck sizes from its own live density, about 6 times larger. With
       ``s_p`` doubled and ``na`` raised by sqrt(2) in the log of the
       tt_3v0_hot jitter run, as a slip in the deck would print them,
       ``jitter_post.py`` passed with every figure and ``noise_hand`` was
       unchanged.
     - high
     - The jitter deck reads the charging path's quiet density as well, and
       ``jitter_post.py`` fails the run when it lies outside 0.7 to 1.3 times
       2 q I_s F, or when a printed density is not that of the deck's own
       sweep at f_ring. The row ``jitter_hand`` compares the figure with the
       hand figure at 5 uA. A slip in the live reading alone, the same in the
       sweep and in the printed figure, still passes.
     - ``tests/test_jitter_post.py`` (the density slip, the hand ratio just
       past each bound) and ``signoff run signoff/jitter.toml``, outside CI.

   * - W2
     - The hand figure of the jitter is not written, and as the plan gives it
       it fails its 30 %.
     - At tt_5v0_cold, 5 uA (bench 0.0296 %, F = 1.248) the plan's example of
       C = 50 fF and V_trip = 1.5 V gives 0.0516 %, 1.74 times the bench. The
       falling ramp swings only about 1.5 V against 4.16 V rising, so one
       C V_trip a ramp does not hold at 5.0 V.
     - medium
     - The theory notes (Period jitter) take 2 N C V_trip = I_s T, the charge
       moved in a period, which gives 0.0322 %, 1.09 times the bench.
     - The row ``jitter_hand`` in ``signoff/jitter.toml``, outside CI, and
       ``tests/test_noise.py``.

   * - W3
     - The open items do not say that the jitter bench misses its CPU budget.
     - The jitter runs took 728 to 938 s a corner against 180, and
       ``signoff/pending`` still listed both benches as not written.
     - low
     - ``miss:jitter_ci`` gives the cost and why CI does not run the bench,
       and the theory notes give the noise bench's cost.
     - ``signoff/pending``.

   * - W4
     - The noise bench reads the white band on the wrong cell, and the jitter
       bench leaves out flicker.
     - With five stages on PBIAS in the neuron the top of the band is half as
       high as in ``neuron_stage`` (1.0, 4.0 and 7.9 MHz against 2.0, 7.9
       and 15.8 MHz at 0.5, 5 and 20 uA, tt_5v0_cold), 3.1 times f_ring at
       20 uA. A numpy model of the neuron's spectrum puts the 200-period RMS
       at 1.26, 1.19 and 1.14 times the white bench's.
     - low
     - ``jitter_post.py`` prints the neuron's own band. Flicker stays out of
       the bench, and the notes give its estimate.
     - The jitter runs in ``signoff/jitter.toml``, outside CI.

   * - W5
     - The nfet branch's hand density is 2.5 times below the kit's.
     - At tt_5v0_cold, 5 uA the kit gives MNM 2.87e-25 (its thermal noise 2.19
       times (8/3) k T gm) and MIN 7.1e-26 A^2/Hz, 3.58e-25 in all, against
       the deck's 1.405e-25. The deck also takes I_s for the nfet unit's
       current, 5 to 10 % high.
     - low
     - None today: the pfet branch's 5.28e-25 still sizes the sources, with
       a margin of 1.47 times. Sizing both ramps from the pfet branch
       overstates the jitter by 4 to 5 %.
     - The theory notes (Period jitter) and the sizing check of
       ``jitter_post.py``.

   * - W6
     - Several guards of the post scripts had no test.
     - The stage-current tolerance made 35 times looser, and the checks of a
       frequency that does not rise, of too few rows, of a temperature that
       is not a number, of a doubled point line, of time going backwards and
       of N = 0 all removed, left the tests passing.
     - low
     - A test for each.
     - ``tests/test_noise_post.py``, ``tests/test_jitter_post.py`` and
       ``tests/test_noise.py``.

   * - W7
     - The jitter deck's ``rndseed`` does nothing.
     - trnoise did not repeat with ``rndseed`` set in the deck or in
       ``.spiceinit``. Four runs at tt_5v0_cold read 0.0349 to 0.0438 % at
       0.5 uA, while ``trrandom(2 ...)`` repeated to the bit (0.04639 %
       twice) at the same low-frequency density.
     - low
     - The bench keeps trnoise, which its specification names, and the notes
       give the spread of the four runs.
     - The theory notes (Period jitter).

Runs inside the ranges
----------------------

The 20 corners hold the ends of each range. The fi bench was also run at tt, sf
and fs at 4.0 V and 27 C, where no corner looks (``signoff sim
signoff/inside.toml fi --schematic``, 2026-12-25, schematic). Nothing stopped
or missed there.

================  ================  ============  =============
corner            swing (% of VDD)  rising steps  linearity (%)
================  ================  ============  =============
tt, 4.0 V, 27 C   101.2             15            1.90
sf, 4.0 V, 27 C   101.2             15            3.61
fs, 4.0 V, 27 C   101.3             15            0.40
================  ================  ============  =============

Passives crossing
-----------------

The 20 corners move the transistors only. ``signoff/crossings.toml``, run
outside CI, takes the shortest bench of each block (``fi`` for the neuron,
``mc`` without samples for the synapse) to ss_3v0_cold with res and cap high
and to ff_3v0_hot with res and cap low. The plain corners come from
``signoff sim signoff/neuron.toml fi mc --samples 0 --corner
ss_3v0_cold,ff_3v0_hot -j 2`` and the crossings from ``signoff sim
signoff/crossings.toml fi mc -j 2`` (both 2026-12-25, extracted netlists).

==================  ===========  =================  ==========  ===============
figure              ss_3v0_cold  ss, res/cap high   ff_3v0_hot  ff, res/cap low
==================  ===========  =================  ==========  ===============
swing_min_pct       101.78       101.78             102.954     102.954
rising_steps        15           15                 15          15
lin_dev_pct         6.31657      6.31657            6.08345     6.08345
unit_err_pct        0.089468     0.089468           0.19705     0.19705
code15_err_pct      0.0064082    0.0064082          0.073708    0.073708
==================  ===========  =================  ==========  ===============

Nothing moved, down to the waveform files. In the run folders the crossing
only swaps the kit's res and cap parameter includes, while ``cells.spice`` is
the same in both runs: Magic's fixed wire capacitances (306 capacitors), and
no wire resistance because the cells are extracted with ``parasitics = "c"``.
The swapped parameters reach only the kit's resistor and capacitor models and
devices that the blocks do not use, so as signoff treats the extracted wires
this crossing cannot move these figures. A capacitor or resistor device of the
kit in a block (a MIM capacitor in the neuron's stage, say) would make the run
worth repeating.
