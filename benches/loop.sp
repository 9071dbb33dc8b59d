loop: loop gain T = v(fbo)/v(fbi) of the neuron's ring, cut at stage 5's output (the review table, R2 to R4)
* neuron_open is the neuron with fb cut: FBO is stage 5's output and the
* buffer's input, FBI the return wire to stage 1's gate.  The loop is closed
* for DC only, so the chain sits at the closed ring's own operating point,
* and CBIG couples the AC source into FBI.  Theory: Oscillators and PLLs
* slides, "Ring oscillators"; Lecture 27, "Negative feedback gain with
* triple pole".
*
* DC point.  The 15 inversions give no easy Newton start, and a stage's
* gain at the DC point reaches 2.6e5 at 3.0 V (ss_3v0_cold), so the seed
* must be exact.  At DC the five stages are the same circuit and sit at one
* point V*, where a stage's output equals its input.  xseed is one open
* stage: five DC sweeps of vfine about vseed find V* to about 1e-9 V, each
* sweep starting the seed stage from the seeds of the one before, and every
* inner node of the stage is interpolated there from the last sweep.  The
* chain is seeded with them by .nodeset, FBI and FBO included.  During the
* sweeps the chain is unpowered and takes no current (dutv = 0), so its
* seeds are 0 and agree with it.  An op of the open stage at V* would not
* do: ngspice stops once a node moves less than reltol of its voltage
* (1 mV here), and 1 mV at the slow node is tenths of a volt at the stage
* output.
*
* AC.  T reaches 1e15 at DC at 5.0 V and about 1e27 at 3.0 V (ss_3v0_cold);
* the sweep starts at 1e-3 Hz, w = 6.3e-3 rad/s, below the chain's lowest
* pole.  The AC source drives FBI through CBIG, and LBIG returns FBO to FBI,
* which adds T / (w^2 LBIG CBIG) of the source's signal to v(fbi).  T divides
* by v(fbi) itself, so that part does not enter T; what it does to the solve
* is below.
* - LBIG = 1e40 H, a short at DC whatever its value.  The returned part is
*   then at most 2.5e-23 (T = 1e27 at 1e-3 Hz).  The value was found by
*   runs, not derived, and sits 16 decades above the least that served:
*   - 1e16 H (a returned part up to about 25 at 3.0 V): the sweep went
*     wrong at 8 of the 20 corners, at 5.0 V too, and in earlier runs
*     mostly between 1 and 12 kHz, where the returned part is small;
*   - 1e20 H: at 3 corners (the 20 uA sweep at tt_5v0_cold, sf_5v0_cold
*     and fs_5v0_cold, near 2 mHz);
*   - 1e24, 1e32, 1e40 and 1e48 H: every corner gave a figure at all three
*     currents, the same to the five digits printed, and within 0.25 % of
*     the stage bench's H^5.
*   Runs: signoff sim of the loop and stage benches on the schematic,
*   2026-12-25 (Theory of the neuron, "The loop bench on the 15-inversion
*   chain").
* - CBIG = 1e14 F, 6.3e11 S at 1e-3 Hz against a few fF of gate load, so FBI
*   takes the source's signal.  Values of 1e18 to 1e24 broke the solve at
*   3.0 V (v(fbi) read exactly 0; LBIG was 1e16 H then).
* - VHN, VHP hold the bias lines IIN and PBIAS for AC.  The late stages
*   drive up to about 1e9 A into them through the starve devices'
*   gate-drain capacitance (about 1 fF).  By the estimate T Cgd / CH,
*   capacitors of 1e14 F still let IIN move by about 1e-3 of v(fbi) at
*   3.0 V, for stage 1 to amplify, and larger ones (1e18 to 1e24) broke the
*   solve.  A source holds its node exactly and adds no large entry.  Each
*   is set by alter (full precision) to the seed stage's own bias voltage at
*   the same I_in, so it carries under 1 pA and the op point stays the one
*   I_in sets.  Adding the sources with .if after a first op is not
*   possible, because any .if in the deck breaks the PDK's parameters.
* - Every pivot is the largest entry of its column (pivrel = 1).  With
*   Sparse's default (1e-3) and LBIG at 1e40 H, 9 of the 20 corners stopped
*   with ngspice errors and the figures of the others moved by up to 3.8 %.
* - OUT is not held.  With LBIG at 1e16 H, a source there changed which
*   corners failed and solved fewer of them.
* An AC source in series between FBO and FBI reads 2^53 with phase 0, since
* v(fbi) is then the difference of two equal numbers.
* The op and holds lines printed below are judged by loop_post.py: FBO must
* equal FBI, FBI must sit at V*, and each hold must carry at most 1 nA.
* Sweep 1e-3 Hz to 10 GHz, 40 points a decade.
.options pivrel=1
.param dutv = 0
.csparam vdd_v = {vdd}
.param seed_n = 0
.param seed_n_lo = 0
.param seed_a = 0
.param seed_a_lo = 0
.param seed_c = 0
.param seed_c_lo = 0
.param seed_ns = 0
.param seed_ns_lo = 0
.param seed_ps = 0
.param seed_ps_lo = 0
.param seed_f = 0
.param seed_f_lo = 0
.param seed_h = 0
.param seed_h_lo = 0
.param seed_iin = 0
.param seed_iin_lo = 0
.param seed_pbias = 0
.param seed_pbias_lo = 0

xdut vdut 0 iin vdut pbias fbi out fbo neuron_open
vdd vdd 0 {vdd}
vdut vdut 0 {dutv}
* I_in from its own supply node, so i(vdut) stays the neuron's
vsup sup 0 {vdd}
iin sup iin dc 5u
cout out 0 50f
vhn iin 0 0
vhp pbias 0 0
lbig fbo fbi 1e40
cbig inj fbi 1e14
vac inj 0 dc 0 ac 1

* the seed: one stage, open, biased alike
xseed vdd 0 siin vdd spbias sin sout neuron_stage
vseed sbase 0 0
vfine sin sbase 0
iseed sup siin dc 5u

.nodeset v(fbi)={dutv > 0 ? seed_n + seed_n_lo : 0} v(fbo)={dutv > 0 ? seed_n + seed_n_lo : 0} v(iin)={dutv > 0 ? seed_iin + seed_iin_lo : 0} v(pbias)={dutv > 0 ? seed_pbias + seed_pbias_lo : 0}
.nodeset v(xdut.n1)={dutv > 0 ? seed_n + seed_n_lo : 0} v(xdut.n2)={dutv > 0 ? seed_n + seed_n_lo : 0} v(xdut.n3)={dutv > 0 ? seed_n + seed_n_lo : 0} v(xdut.n4)={dutv > 0 ? seed_n + seed_n_lo : 0}
.nodeset v(xdut.a1)={dutv > 0 ? seed_a + seed_a_lo : 0} v(xdut.c1)={dutv > 0 ? seed_c + seed_c_lo : 0} v(xdut.ns1)={dutv > 0 ? seed_ns + seed_ns_lo : 0} v(xdut.ps1)={dutv > 0 ? seed_ps + seed_ps_lo : 0} v(xdut.f1)={dutv > 0 ? seed_f + seed_f_lo : 0} v(xdut.h1)={dutv > 0 ? seed_h + seed_h_lo : 0}
.nodeset v(xdut.a2)={dutv > 0 ? seed_a + seed_a_lo : 0} v(xdut.c2)={dutv > 0 ? seed_c + seed_c_lo : 0} v(xdut.ns2)={dutv > 0 ? seed_ns + seed_ns_lo : 0} v(xdut.ps2)={dutv > 0 ? seed_ps + seed_ps_lo : 0} v(xdut.f2)={dutv > 0 ? seed_f + seed_f_lo : 0} v(xdut.h2)={dutv > 0 ? seed_h + seed_h_lo : 0}
.nodeset v(xdut.a3)={dutv > 0 ? seed_a + seed_a_lo : 0} v(xdut.c3)={dutv > 0 ? seed_c + seed_c_lo : 0} v(xdut.ns3)={dutv > 0 ? seed_ns + seed_ns_lo : 0} v(xdut.ps3)={dutv > 0 ? seed_ps + seed_ps_lo : 0} v(xdut.f3)={dutv > 0 ? seed_f + seed_f_lo : 0} v(xdut.h3)={dutv > 0 ? seed_h + seed_h_lo : 0}
.nodeset v(xdut.a4)={dutv > 0 ? seed_a + seed_a_lo : 0} v(xdut.c4)={dutv > 0 ? seed_c + seed_c_lo : 0} v(xdut.ns4)={dutv > 0 ? seed_ns + seed_ns_lo : 0} v(xdut.ps4)={dutv > 0 ? seed_ps + seed_ps_lo : 0} v(xdut.f4)={dutv > 0 ? seed_f + seed_f_lo : 0} v(xdut.h4)={dutv > 0 ? seed_h + seed_h_lo : 0}
.nodeset v(xdut.a5)={dutv > 0 ? seed_a + seed_a_lo : 0} v(xdut.c5)={dutv > 0 ? seed_c + seed_c_lo : 0} v(xdut.ns5)={dutv > 0 ? seed_ns + seed_ns_lo : 0} v(xdut.ps5)={dutv > 0 ? seed_ps + seed_ps_lo : 0} v(xdut.f5)={dutv > 0 ? seed_f + seed_f_lo : 0} v(xdut.h5)={dutv > 0 ? seed_h + seed_h_lo : 0}

.nodeset v(sout)={seed_n + seed_n_lo} v(xseed.nl)={seed_n + seed_n_lo} v(siin)={seed_iin + seed_iin_lo} v(spbias)={seed_pbias + seed_pbias_lo}
.nodeset v(xseed.a1)={seed_a + seed_a_lo} v(xseed.c1)={seed_c + seed_c_lo} v(xseed.ns1)={seed_ns + seed_ns_lo} v(xseed.ps1)={seed_ps + seed_ps_lo} v(xseed.f1)={seed_f + seed_f_lo} v(xseed.h1)={seed_h + seed_h_lo}
.nodeset v(xseed.a2)={seed_a + seed_a_lo} v(xseed.c2)={seed_c + seed_c_lo} v(xseed.ns2)={seed_ns + seed_ns_lo} v(xseed.ps2)={seed_ps + seed_ps_lo} v(xseed.f2)={seed_f + seed_f_lo} v(xseed.h2)={seed_h + seed_h_lo}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
foreach ii 0.5 5 20
  alterparam dutv = 0
  reset
  setplot const
  let iamp = $ii * 1e-6
  alter iin dc = 0
  alter iseed dc = iamp

  * find V*
  let vddv = $&vdd_v
  let vx = vddv / 2
  let span = vddv / 2
  repeat 5
    alter vseed dc = vx
    let lo = -span
    let step = span / 50
    dc vfine $&lo $&span $&step
    let d = v(sout) - v(sin)
    set p = $curplot
    setplot const
    let npts = length({$p}.d)
    let first = npts - vecmax(({$p}.d lt 0) * (npts - vector(npts)))
    if first < 1
      echo Error: loop seed: the stage output does not cross its input in the sweep
      quit
    end
    if first > npts - 1
      echo Error: loop seed: the stage output does not cross its input in the sweep
      quit
    end
    let d0 = {$p}.d[$&first - 1]
    let d1 = {$p}.d[$&first]
    let w = d0 / (d0 - d1)
    let vx = vx + lo + (first - 1 + w) * step
    let span = span / 50

    let seed_a = (1 - w) * {$p}.v(xseed.a1)[$&first - 1] + w * {$p}.v(xseed.a1)[$&first]
    let seed_c = (1 - w) * {$p}.v(xseed.c1)[$&first - 1] + w * {$p}.v(xseed.c1)[$&first]
    let seed_ns = (1 - w) * {$p}.v(xseed.ns1)[$&first - 1] + w * {$p}.v(xseed.ns1)[$&first]
    let seed_ps = (1 - w) * {$p}.v(xseed.ps1)[$&first - 1] + w * {$p}.v(xseed.ps1)[$&first]
    let seed_f = (1 - w) * {$p}.v(xseed.f1)[$&first - 1] + w * {$p}.v(xseed.f1)[$&first]
    let seed_h = (1 - w) * {$p}.v(xseed.h1)[$&first - 1] + w * {$p}.v(xseed.h1)[$&first]
    let seed_iin = (1 - w) * {$p}.v(siin)[$&first - 1] + w * {$p}.v(siin)[$&first]
    let seed_pbias = (1 - w) * {$p}.v(spbias)[$&first - 1] + w * {$p}.v(spbias)[$&first]
    let seed_n = vx

    * seeds as six-digit text plus remainder
    let rest = seed_n - $&seed_n
    alterparam seed_n = $&seed_n
    alterparam seed_n_lo = $&rest
    let rest = seed_a - $&seed_a
    alterparam seed_a = $&seed_a
    alterparam seed_a_lo = $&rest
    let rest = seed_c - $&seed_c
    alterparam seed_c = $&seed_c
    alterparam seed_c_lo = $&rest
    let rest = seed_ns - $&seed_ns
    alterparam seed_ns = $&seed_ns
    alterparam seed_ns_lo = $&rest
    let rest = seed_ps - $&seed_ps
    alterparam seed_ps = $&seed_ps
    alterparam seed_ps_lo = $&rest
    let rest = seed_f - $&seed_f
    alterparam seed_f = $&seed_f
    alterparam seed_f_lo = $&rest
    let rest = seed_h - $&seed_h
    alterparam seed_h = $&seed_h
    alterparam seed_h_lo = $&rest
    let rest = seed_iin - $&seed_iin
    alterparam seed_iin = $&seed_iin
    alterparam seed_iin_lo = $&rest
    let rest = seed_pbias - $&seed_pbias
    alterparam seed_pbias = $&seed_pbias
    alterparam seed_pbias_lo = $&rest
    reset
    setplot const
    alter iin dc = 0
    alter iseed dc = iamp
  end

  echo loop seed at $ii uA: V* $&vx V

  alterparam dutv = $&vddv
  destroy all
  reset
  setplot const
  alter iin dc = iamp
  alter iseed dc = 0
  alter vseed dc = 0
  alter vhn dc = seed_iin
  alter vhp dc = seed_pbias

  * DC point and holding currents
  op
  set p = $curplot
  setplot const
  let fbi_dc = {$p}.v(fbi)
  let fbo_dc = {$p}.v(fbo)
  let fb_gap = fbo_dc - fbi_dc
  let i_vhn = {$p}.i(vhn)
  let i_vhp = {$p}.i(vhp)
  echo loop op at $ii uA: fbi $&fbi_dc V, fbo $&fbo_dc V, fbo - fbi $&fb_gap V
  echo loop holds at $ii uA: iin $&seed_iin V with $&i_vhn A
  echo loop holds at $ii uA: pbias $&seed_pbias V with $&i_vhp A
  destroy $p
  setplot const

  ac dec 40 1e-3 1e10
  let t = v(fbo)/v(fbi)
  let mag = mag(t)
  let ph = 180/pi*ph(t)
  wrdata loop_{$ii}ua.txt mag ph
  destroy all
end
.endc
.end
