loop: loop gain T = v(fbo)/v(fbi) of the neuron's ring, cut at stage 5's output
* FBO is stage 5's output and the buffer's input, FBI the return wire to
* stage 1's gate.  LBIG closes the ring for DC only, so the chain sits at the
* ring's own operating point, and CBIG couples the AC source into FBI.  The
* theory is in the Oscillators and PLLs slides ("Ring oscillators") and in
* Lecture 27 ("Negative feedback gain with triple pole").

* pivrel = 1 pivots on the largest entry of each column.  With Sparse's
* default of 1e-3, 9 of the 20 corners stopped on ngspice errors and the
* figures of the others moved by up to 3.8 %.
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

* chain
xdut vdut 0 iin vdut pbias fbi out fbo neuron_open
vdd vdd 0 {vdd}
vdut vdut 0 {dutv}
* I_in from its own supply node, so i(vdut) stays the neuron's
vsup sup 0 {vdd}
iin sup iin dc 5u
* OUT is not held.  A source there solved fewer corners (LBIG at 1e16 H).
cout out 0 50f

* The late stages drive up to about 1e9 A into IIN and PBIAS through the
* starve devices' gate-drain capacitance, so both lines are held by sources.
* Capacitors of 1e14 F still let IIN move by about 1e-3 of v(fbi) at 3.0 V,
* and larger ones broke the solve.  Each source is set by alter to xseed's
* bias voltage at the same I_in, so it carries under 1 pA.  They can't be
* switched in after a first op instead, because any .if in the deck breaks
* the PDK's parameters.
vhn iin 0 0
vhp pbias 0 0

* With every gate of the stage starved, T reaches about 1e30 at DC at 5.0 V and
* 3e31 at 3.0 V (0.5 uA).  LBIG returns FBO to FBI and adds T / (w^2 LBIG CBIG)
* of the source's signal to v(fbi).  T divides by v(fbi), so that part does not
* enter T, but it does upset the solve.  LBIG is a short at DC whatever its
* value, and its size was found by runs on the schematic, not derived.  On the
* stage before, 1e16 H went wrong at 8 of the 20 corners, 1e20 H at 3, and 1e24
* to 1e48 H gave the same figures everywhere.  On the starved stage 1e40 H read
* T = 1 over the whole 0.5 uA sweep at sf_5v0_cold, while 1e44 and 1e48 H gave
* the same figures at all 20 corners to six digits (Theory of the neuron, "The
* loop bench on the 15-inversion chain").
lbig fbo fbi 1e44

* 6.3e11 S at 1e-3 Hz against a few fF of gate load.  1e18 to 1e24 F broke
* the solve at 3.0 V (v(fbi) read exactly 0).
cbig inj fbi 1e14

* A source in series between FBO and FBI can't be used at this gain.  v(fbi)
* is then the difference of two equal numbers, and T read 2^53.
vac inj 0 dc 0 ac 1

* At DC the five stages are one circuit at one point V*, where a stage's
* output equals its input, and xseed is that stage closed on itself.  We
* first found V* with an open stage swept across it.  At the crossing the
* open stage's load stage sits at V* too, so two gains of up to 2.6e5 are in
* series there, and ngspice solved that point only by its transient fallback
* at ss_3v0_cold, ff_3v0_cold and fs_3v0_cold (0.5 uA).  The closed stage
* has no such point.
vsd sdd 0 {dutv > 0 ? 0 : vdd}
xseed sdd 0 siin sdd spbias sfb sfb neuron_stage
iseed sup siin dc 5u

* Newton finds no DC point for the 15 inversions from zero, so every node of
* the chain is seeded.  The chain is unpowered while xseed is solved and
* xseed while the chain is, and the seeds of the one that is off are 0.
.nodeset v(fbi)={dutv > 0 ? seed_n + seed_n_lo : 0} v(fbo)={dutv > 0 ? seed_n + seed_n_lo : 0} v(iin)={dutv > 0 ? seed_iin + seed_iin_lo : 0} v(pbias)={dutv > 0 ? seed_pbias + seed_pbias_lo : 0}
.nodeset v(xdut.n1)={dutv > 0 ? seed_n + seed_n_lo : 0} v(xdut.n2)={dutv > 0 ? seed_n + seed_n_lo : 0} v(xdut.n3)={dutv > 0 ? seed_n + seed_n_lo : 0} v(xdut.n4)={dutv > 0 ? seed_n + seed_n_lo : 0}
.nodeset v(xdut.a1)={dutv > 0 ? seed_a + seed_a_lo : 0} v(xdut.c1)={dutv > 0 ? seed_c + seed_c_lo : 0} v(xdut.ns1)={dutv > 0 ? seed_ns + seed_ns_lo : 0} v(xdut.ps1)={dutv > 0 ? seed_ps + seed_ps_lo : 0} v(xdut.f1)={dutv > 0 ? seed_f + seed_f_lo : 0} v(xdut.h1)={dutv > 0 ? seed_h + seed_h_lo : 0}
.nodeset v(xdut.a2)={dutv > 0 ? seed_a + seed_a_lo : 0} v(xdut.c2)={dutv > 0 ? seed_c + seed_c_lo : 0} v(xdut.ns2)={dutv > 0 ? seed_ns + seed_ns_lo : 0} v(xdut.ps2)={dutv > 0 ? seed_ps + seed_ps_lo : 0} v(xdut.f2)={dutv > 0 ? seed_f + seed_f_lo : 0} v(xdut.h2)={dutv > 0 ? seed_h + seed_h_lo : 0}
.nodeset v(xdut.a3)={dutv > 0 ? seed_a + seed_a_lo : 0} v(xdut.c3)={dutv > 0 ? seed_c + seed_c_lo : 0} v(xdut.ns3)={dutv > 0 ? seed_ns + seed_ns_lo : 0} v(xdut.ps3)={dutv > 0 ? seed_ps + seed_ps_lo : 0} v(xdut.f3)={dutv > 0 ? seed_f + seed_f_lo : 0} v(xdut.h3)={dutv > 0 ? seed_h + seed_h_lo : 0}
.nodeset v(xdut.a4)={dutv > 0 ? seed_a + seed_a_lo : 0} v(xdut.c4)={dutv > 0 ? seed_c + seed_c_lo : 0} v(xdut.ns4)={dutv > 0 ? seed_ns + seed_ns_lo : 0} v(xdut.ps4)={dutv > 0 ? seed_ps + seed_ps_lo : 0} v(xdut.f4)={dutv > 0 ? seed_f + seed_f_lo : 0} v(xdut.h4)={dutv > 0 ? seed_h + seed_h_lo : 0}
.nodeset v(xdut.a5)={dutv > 0 ? seed_a + seed_a_lo : 0} v(xdut.c5)={dutv > 0 ? seed_c + seed_c_lo : 0} v(xdut.ns5)={dutv > 0 ? seed_ns + seed_ns_lo : 0} v(xdut.ps5)={dutv > 0 ? seed_ps + seed_ps_lo : 0} v(xdut.f5)={dutv > 0 ? seed_f + seed_f_lo : 0} v(xdut.h5)={dutv > 0 ? seed_h + seed_h_lo : 0}

.nodeset v(sfb)={dutv > 0 ? 0 : seed_n + seed_n_lo} v(xseed.nl)={dutv > 0 ? 0 : seed_n + seed_n_lo} v(siin)={dutv > 0 ? 0 : seed_iin + seed_iin_lo} v(spbias)={dutv > 0 ? 0 : seed_pbias + seed_pbias_lo}
.nodeset v(xseed.a1)={dutv > 0 ? 0 : seed_a + seed_a_lo} v(xseed.c1)={dutv > 0 ? 0 : seed_c + seed_c_lo} v(xseed.ns1)={dutv > 0 ? 0 : seed_ns + seed_ns_lo} v(xseed.ps1)={dutv > 0 ? 0 : seed_ps + seed_ps_lo} v(xseed.f1)={dutv > 0 ? 0 : seed_f + seed_f_lo} v(xseed.h1)={dutv > 0 ? 0 : seed_h + seed_h_lo}
.nodeset v(xseed.a2)={dutv > 0 ? 0 : seed_a + seed_a_lo} v(xseed.c2)={dutv > 0 ? 0 : seed_c + seed_c_lo} v(xseed.ns2)={dutv > 0 ? 0 : seed_ns + seed_ns_lo} v(xseed.ps2)={dutv > 0 ? 0 : seed_ps + seed_ps_lo} v(xseed.f2)={dutv > 0 ? 0 : seed_f + seed_f_lo} v(xseed.h2)={dutv > 0 ? 0 : seed_h + seed_h_lo}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
foreach ii 0.5 5 20
  let iamp = $ii * 1e-6
  alterparam dutv = 0

  * xseed is solved three times, each pass from the one before.  The first op
  * from zero often needs gmin stepping, and its bias voltages then came out
  * off by a few gmin times the node voltage (up to 1.2e-11 A in VHN and
  * VHP).  A lone op also stopped with V* 0.9 mV off at tt_3v0_hot (0.5 uA),
  * which moved gain_180 by 1.3 %.  After three passes V* matches the chain's
  * own op within 1e-9 V.
  repeat 3
    reset
    setplot const
    alter iin dc = 0
    alter iseed dc = iamp
    op
    set p = $curplot
    setplot const
    let seed_n = {$p}.v(sfb)
    let seed_a = {$p}.v(xseed.a1)
    let seed_c = {$p}.v(xseed.c1)
    let seed_ns = {$p}.v(xseed.ns1)
    let seed_ps = {$p}.v(xseed.ps1)
    let seed_f = {$p}.v(xseed.f1)
    let seed_h = {$p}.v(xseed.h1)
    let seed_iin = {$p}.v(siin)
    let seed_pbias = {$p}.v(spbias)
    destroy all

    * alterparam takes six digits, so each seed goes in as that text and its
    * exact remainder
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
  end
  echo loop seed at $ii uA: V* $&seed_n V

  * chain on, seed stage off
  let vddv = $&vdd_v
  alterparam dutv = $&vddv
  reset
  setplot const
  alter iin dc = iamp
  alter iseed dc = 0
  alter vhn dc = seed_iin
  alter vhp dc = seed_pbias

  * DC point and holding currents, judged by loop_post.py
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

  * from below the lowest pole (w = 6.3e-3 rad/s)
  ac dec 40 1e-3 1e10
  let t = v(fbo)/v(fbi)
  let mag = mag(t)
  let ph = 180/pi*ph(t)
  wrdata loop_{$ii}ua.txt mag ph
  destroy all
end
.endc
.end
