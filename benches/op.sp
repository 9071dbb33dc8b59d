op: the neuron at its DC point; stage 1's slow node a1, its shaper and the starve currents
* Used by jujgen.analysis.sizing (python -m jujgen.analysis.sizing); not a signoff row.
* Device values are BSIM4 operating-point values of the kit's inner device
* m.<instance>.x<NAME>.msky130_fd_pr__<n|p>fet_g5v0d10v5 (needs signoff sim --schematic).
*
* DC point.  The ring has 15 inversions and one DC solution, every stage at
* the point V* where its output equals its input, and Newton does not find
* it from zero.  We seed it from xseed, one open stage, which finds V* by
* five DC sweeps of vfine about vseed.  Its inner nodes are interpolated
* there, and the ring takes them by .nodeset.  The ring is
* unpowered (dutv = 0) during the sweeps, so its seeds are 0 and agree with
* it.  A sweep that no longer brackets the crossing (the last one, at
* ff_3v0_cold and 0.5 uA, where the crossing drowns in the solver's own
* tolerance) ends the search at the sweep before it.  The loop and stage
* benches seed from a stage closed on itself instead, because these sweeps
* needed ngspice's transient fallback at some 3.0 V corners.  Here the open
* stage also gives a1's capacitance at the rails.
*
* The ring is neuron_open with FBO tied back to FBI by LFB, a short at DC,
* so it is the closed neuron.  With fb as one net (the neuron cell) Newton
* did not converge from the same seed at 5 of 8 trial points (tt_5v0_cold,
* tt_3v0_cold, ss_3v0_cold, ff_5v0_hot at 0.5 and 20 uA, 2026-12-25), and
* ngspice fell back on its transient op; a 0 V source in place of LFB failed
* as well.  We have not found why the inductor helps.  After the op every
* ring node n must lie within 1 mV of V* (the trial at 20 corners stayed
* within 12 uV), so that a point reached by the fallback voids the run
* instead of printing figures.
*
* Between the sweeps and the ring's op, xseed gives a1's capacitance at the
* rails, with its input at 0 V (a1 at VDD) and at VDD (a1 at 0 V).
*
* Printed, each once (C in fF, g in uS, I in uA, V in V):
* | figure | what |
* |---|---|
* | vstar_v | V* from the seed sweeps |
* | vn_v | v(n1), stage 2's input, at V* |
* | vtrip_v | v(a1), the gated shaper's trip point |
* | vc_v | v(c1), the second shaper inverter's trip point |
* | vdd_v, vin_v | the supply, and v(IIN), the input diode's gate |
* | id_mnm_ua, id_mpd_ua | bias branch: the nfet mirror output and the pfet diode |
* | id_mn1_ua | stage 1's current at the DC point |
* | cg_mcn1_ff, cg_mcp1_ff, cg_mfn1_ff, cg_mfp1_ff | gates on a1: cgg + cgso + cgdo + cgbo |
* | cd_mn1_ff, cd_mp1_ff | drains on a1: cdd + cgdo + capbd |
* | ca_top_ff, ca_bot_ff | the same six on xseed's a1, with a1 at VDD and at 0 V |
* | cgd_in_ff | cgdo of MN1 and MP1, from the input onto a1 |
* | cgd_sh_ff | cgdo of MFN1 and MFP1, from c1 onto a1 |
* | gm_mfn1_us, gm_mfp1_us | the gated shaper inverter at its trip point |
* | cc_ff | node c1: gates of MGN1, MGP1 and drains of MFN1, MFP1, MRN1 |
.param iin_ua = 5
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

* the ring, powered and fed once it is seeded
xdut vdut 0 iin vdut pbias fbi out fbo neuron_open
lfb fbo fbi 1
vdd vdd 0 {vdd}
vdut vdut 0 {dutv}
* I_in from its own supply node, so that it is not counted in the ring's current
vsup sup 0 {vdd}
iin sup iin dc {dutv > 0 ? iin_ua * 1e-6 : 0}
cout out 0 50f

* the seed: one stage, open, biased alike, unpowered once the ring is
vsd sdd 0 {dutv > 0 ? 0 : vdd}
xseed sdd 0 siin sdd spbias sin sout neuron_stage
vseed sbase 0 0
vfine sin sbase 0
iseed sdd siin dc {dutv > 0 ? 0 : iin_ua * 1e-6}

.nodeset v(fbi)={dutv > 0 ? seed_n + seed_n_lo : 0} v(fbo)={dutv > 0 ? seed_n + seed_n_lo : 0} v(iin)={dutv > 0 ? seed_iin + seed_iin_lo : 0} v(pbias)={dutv > 0 ? seed_pbias + seed_pbias_lo : 0}
.nodeset v(xdut.n1)={dutv > 0 ? seed_n + seed_n_lo : 0} v(xdut.n2)={dutv > 0 ? seed_n + seed_n_lo : 0} v(xdut.n3)={dutv > 0 ? seed_n + seed_n_lo : 0} v(xdut.n4)={dutv > 0 ? seed_n + seed_n_lo : 0}
.nodeset v(xdut.a1)={dutv > 0 ? seed_a + seed_a_lo : 0} v(xdut.c1)={dutv > 0 ? seed_c + seed_c_lo : 0} v(xdut.ns1)={dutv > 0 ? seed_ns + seed_ns_lo : 0} v(xdut.ps1)={dutv > 0 ? seed_ps + seed_ps_lo : 0} v(xdut.f1)={dutv > 0 ? seed_f + seed_f_lo : 0} v(xdut.h1)={dutv > 0 ? seed_h + seed_h_lo : 0}
.nodeset v(xdut.a2)={dutv > 0 ? seed_a + seed_a_lo : 0} v(xdut.c2)={dutv > 0 ? seed_c + seed_c_lo : 0} v(xdut.ns2)={dutv > 0 ? seed_ns + seed_ns_lo : 0} v(xdut.ps2)={dutv > 0 ? seed_ps + seed_ps_lo : 0} v(xdut.f2)={dutv > 0 ? seed_f + seed_f_lo : 0} v(xdut.h2)={dutv > 0 ? seed_h + seed_h_lo : 0}
.nodeset v(xdut.a3)={dutv > 0 ? seed_a + seed_a_lo : 0} v(xdut.c3)={dutv > 0 ? seed_c + seed_c_lo : 0} v(xdut.ns3)={dutv > 0 ? seed_ns + seed_ns_lo : 0} v(xdut.ps3)={dutv > 0 ? seed_ps + seed_ps_lo : 0} v(xdut.f3)={dutv > 0 ? seed_f + seed_f_lo : 0} v(xdut.h3)={dutv > 0 ? seed_h + seed_h_lo : 0}
.nodeset v(xdut.a4)={dutv > 0 ? seed_a + seed_a_lo : 0} v(xdut.c4)={dutv > 0 ? seed_c + seed_c_lo : 0} v(xdut.ns4)={dutv > 0 ? seed_ns + seed_ns_lo : 0} v(xdut.ps4)={dutv > 0 ? seed_ps + seed_ps_lo : 0} v(xdut.f4)={dutv > 0 ? seed_f + seed_f_lo : 0} v(xdut.h4)={dutv > 0 ? seed_h + seed_h_lo : 0}
.nodeset v(xdut.a5)={dutv > 0 ? seed_a + seed_a_lo : 0} v(xdut.c5)={dutv > 0 ? seed_c + seed_c_lo : 0} v(xdut.ns5)={dutv > 0 ? seed_ns + seed_ns_lo : 0} v(xdut.ps5)={dutv > 0 ? seed_ps + seed_ps_lo : 0} v(xdut.f5)={dutv > 0 ? seed_f + seed_f_lo : 0} v(xdut.h5)={dutv > 0 ? seed_h + seed_h_lo : 0}
.nodeset v(xdut.enb1)=0 v(xdut.enb2)=0 v(xdut.enb3)=0 v(xdut.enb4)=0 v(xdut.enb5)=0

.control
set num_threads=1

* V*, where the open stage's output equals its input: five sweeps of vfine
* about vseed, each 50 times narrower, to about 1e-9 V.  The crossing lies
* between the sweep's first negative point and the one before it; the seeds
* are interpolated there from the last sweep that brackets it.
let vddv = $&vdd_v
let vx = vddv / 2
let span = vddv / 2
let sweeps = 0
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
  let inside = (first gt 0) * (first lt npts)
  if inside eq 0
    if sweeps = 0
      echo Error: op seed: the stage output does not cross its input in the first sweep
      quit
    end
    break
  end
  set seedplot = $p
  let seedfirst = first
  let d0 = {$p}.d[$&first - 1]
  let d1 = {$p}.d[$&first]
  let w = d0 / (d0 - d1)
  let vx = vx + lo + (first - 1 + w) * step
  let span = span / 50
  let sweeps = sweeps + 1
end
echo op seed: V* $&vx V after $&sweeps sweeps
let seed_a = (1 - w) * {$seedplot}.v(xseed.a1)[$&seedfirst - 1] + w * {$seedplot}.v(xseed.a1)[$&seedfirst]
let seed_c = (1 - w) * {$seedplot}.v(xseed.c1)[$&seedfirst - 1] + w * {$seedplot}.v(xseed.c1)[$&seedfirst]
let seed_ns = (1 - w) * {$seedplot}.v(xseed.ns1)[$&seedfirst - 1] + w * {$seedplot}.v(xseed.ns1)[$&seedfirst]
let seed_ps = (1 - w) * {$seedplot}.v(xseed.ps1)[$&seedfirst - 1] + w * {$seedplot}.v(xseed.ps1)[$&seedfirst]
let seed_f = (1 - w) * {$seedplot}.v(xseed.f1)[$&seedfirst - 1] + w * {$seedplot}.v(xseed.f1)[$&seedfirst]
let seed_h = (1 - w) * {$seedplot}.v(xseed.h1)[$&seedfirst - 1] + w * {$seedplot}.v(xseed.h1)[$&seedfirst]
let seed_iin = (1 - w) * {$seedplot}.v(siin)[$&seedfirst - 1] + w * {$seedplot}.v(siin)[$&seedfirst]
let seed_pbias = (1 - w) * {$seedplot}.v(spbias)[$&seedfirst - 1] + w * {$seedplot}.v(spbias)[$&seedfirst]
let seed_n = vx
let vstar_v = vx

* a1's capacitance at the rails, on the seed stage
alter vfine dc = 0
alter vseed dc = 0
op
set p = $curplot
setplot const
let va_top = {$p}.v(xseed.a1)
let ca_top_ff = 1e15*(@m.xseed.xmcn1.msky130_fd_pr__nfet_g5v0d10v5[cgg] + @m.xseed.xmcn1.msky130_fd_pr__nfet_g5v0d10v5[cgso] + @m.xseed.xmcn1.msky130_fd_pr__nfet_g5v0d10v5[cgdo] + @m.xseed.xmcn1.msky130_fd_pr__nfet_g5v0d10v5[cgbo] + @m.xseed.xmcp1.msky130_fd_pr__pfet_g5v0d10v5[cgg] + @m.xseed.xmcp1.msky130_fd_pr__pfet_g5v0d10v5[cgso] + @m.xseed.xmcp1.msky130_fd_pr__pfet_g5v0d10v5[cgdo] + @m.xseed.xmcp1.msky130_fd_pr__pfet_g5v0d10v5[cgbo] + @m.xseed.xmfn1.msky130_fd_pr__nfet_g5v0d10v5[cgg] + @m.xseed.xmfn1.msky130_fd_pr__nfet_g5v0d10v5[cgso] + @m.xseed.xmfn1.msky130_fd_pr__nfet_g5v0d10v5[cgdo] + @m.xseed.xmfn1.msky130_fd_pr__nfet_g5v0d10v5[cgbo] + @m.xseed.xmfp1.msky130_fd_pr__pfet_g5v0d10v5[cgg] + @m.xseed.xmfp1.msky130_fd_pr__pfet_g5v0d10v5[cgso] + @m.xseed.xmfp1.msky130_fd_pr__pfet_g5v0d10v5[cgdo] + @m.xseed.xmfp1.msky130_fd_pr__pfet_g5v0d10v5[cgbo] + @m.xseed.xmn1.msky130_fd_pr__nfet_g5v0d10v5[cdd] + @m.xseed.xmn1.msky130_fd_pr__nfet_g5v0d10v5[cgdo] + @m.xseed.xmn1.msky130_fd_pr__nfet_g5v0d10v5[capbd] + @m.xseed.xmp1.msky130_fd_pr__pfet_g5v0d10v5[cdd] + @m.xseed.xmp1.msky130_fd_pr__pfet_g5v0d10v5[cgdo] + @m.xseed.xmp1.msky130_fd_pr__pfet_g5v0d10v5[capbd])
alter vseed dc = vddv
op
set p = $curplot
setplot const
let va_bot = {$p}.v(xseed.a1)
let ca_bot_ff = 1e15*(@m.xseed.xmcn1.msky130_fd_pr__nfet_g5v0d10v5[cgg] + @m.xseed.xmcn1.msky130_fd_pr__nfet_g5v0d10v5[cgso] + @m.xseed.xmcn1.msky130_fd_pr__nfet_g5v0d10v5[cgdo] + @m.xseed.xmcn1.msky130_fd_pr__nfet_g5v0d10v5[cgbo] + @m.xseed.xmcp1.msky130_fd_pr__pfet_g5v0d10v5[cgg] + @m.xseed.xmcp1.msky130_fd_pr__pfet_g5v0d10v5[cgso] + @m.xseed.xmcp1.msky130_fd_pr__pfet_g5v0d10v5[cgdo] + @m.xseed.xmcp1.msky130_fd_pr__pfet_g5v0d10v5[cgbo] + @m.xseed.xmfn1.msky130_fd_pr__nfet_g5v0d10v5[cgg] + @m.xseed.xmfn1.msky130_fd_pr__nfet_g5v0d10v5[cgso] + @m.xseed.xmfn1.msky130_fd_pr__nfet_g5v0d10v5[cgdo] + @m.xseed.xmfn1.msky130_fd_pr__nfet_g5v0d10v5[cgbo] + @m.xseed.xmfp1.msky130_fd_pr__pfet_g5v0d10v5[cgg] + @m.xseed.xmfp1.msky130_fd_pr__pfet_g5v0d10v5[cgso] + @m.xseed.xmfp1.msky130_fd_pr__pfet_g5v0d10v5[cgdo] + @m.xseed.xmfp1.msky130_fd_pr__pfet_g5v0d10v5[cgbo] + @m.xseed.xmn1.msky130_fd_pr__nfet_g5v0d10v5[cdd] + @m.xseed.xmn1.msky130_fd_pr__nfet_g5v0d10v5[cgdo] + @m.xseed.xmn1.msky130_fd_pr__nfet_g5v0d10v5[capbd] + @m.xseed.xmp1.msky130_fd_pr__pfet_g5v0d10v5[cdd] + @m.xseed.xmp1.msky130_fd_pr__pfet_g5v0d10v5[cgdo] + @m.xseed.xmp1.msky130_fd_pr__pfet_g5v0d10v5[capbd])
if va_top < 0.99 * vddv
  echo Error: op: xseed.a1 reads $&va_top V with its input at 0 V
  quit
end
if va_bot > 0.01 * vddv
  echo Error: op: xseed.a1 reads $&va_bot V with its input at VDD
  quit
end

* alterparam takes text of six digits; each seed goes in as that text and
* its exact remainder, because a stage's gain reaches 1e5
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
alterparam dutv = $&vddv
destroy all
reset

* the ring at its DC point
op
set p = $curplot
setplot const
foreach node fbi xdut.n1 xdut.n2 xdut.n3 xdut.n4
  let dv = {$p}.v($node) - vx
  if abs(dv) > 1e-3
    echo Error: op: v($node) lies $&dv V from V* = $&vx V so the ring is not at its DC point
    quit
  end
end

* stage 1
let vn_v = {$p}.v(xdut.n1)
let vtrip_v = {$p}.v(xdut.a1)
let vc_v = {$p}.v(xdut.c1)
let vdd_v = {$p}.v(vdd)
let vin_v = {$p}.v(iin)
let id_mnm_ua = 1e6*@m.xdut.xmnm.msky130_fd_pr__nfet_g5v0d10v5[id]
let id_mpd_ua = 1e6*@m.xdut.xmpd.msky130_fd_pr__pfet_g5v0d10v5[id]
let id_mn1_ua = 1e6*@m.xdut.xmn1.msky130_fd_pr__nfet_g5v0d10v5[id]
let cg_mcn1_ff = 1e15*(@m.xdut.xmcn1.msky130_fd_pr__nfet_g5v0d10v5[cgg] + @m.xdut.xmcn1.msky130_fd_pr__nfet_g5v0d10v5[cgso] + @m.xdut.xmcn1.msky130_fd_pr__nfet_g5v0d10v5[cgdo] + @m.xdut.xmcn1.msky130_fd_pr__nfet_g5v0d10v5[cgbo])
let cg_mcp1_ff = 1e15*(@m.xdut.xmcp1.msky130_fd_pr__pfet_g5v0d10v5[cgg] + @m.xdut.xmcp1.msky130_fd_pr__pfet_g5v0d10v5[cgso] + @m.xdut.xmcp1.msky130_fd_pr__pfet_g5v0d10v5[cgdo] + @m.xdut.xmcp1.msky130_fd_pr__pfet_g5v0d10v5[cgbo])
let cg_mfn1_ff = 1e15*(@m.xdut.xmfn1.msky130_fd_pr__nfet_g5v0d10v5[cgg] + @m.xdut.xmfn1.msky130_fd_pr__nfet_g5v0d10v5[cgso] + @m.xdut.xmfn1.msky130_fd_pr__nfet_g5v0d10v5[cgdo] + @m.xdut.xmfn1.msky130_fd_pr__nfet_g5v0d10v5[cgbo])
let cg_mfp1_ff = 1e15*(@m.xdut.xmfp1.msky130_fd_pr__pfet_g5v0d10v5[cgg] + @m.xdut.xmfp1.msky130_fd_pr__pfet_g5v0d10v5[cgso] + @m.xdut.xmfp1.msky130_fd_pr__pfet_g5v0d10v5[cgdo] + @m.xdut.xmfp1.msky130_fd_pr__pfet_g5v0d10v5[cgbo])
let cd_mn1_ff = 1e15*(@m.xdut.xmn1.msky130_fd_pr__nfet_g5v0d10v5[cdd] + @m.xdut.xmn1.msky130_fd_pr__nfet_g5v0d10v5[cgdo] + @m.xdut.xmn1.msky130_fd_pr__nfet_g5v0d10v5[capbd])
let cd_mp1_ff = 1e15*(@m.xdut.xmp1.msky130_fd_pr__pfet_g5v0d10v5[cdd] + @m.xdut.xmp1.msky130_fd_pr__pfet_g5v0d10v5[cgdo] + @m.xdut.xmp1.msky130_fd_pr__pfet_g5v0d10v5[capbd])
let cgd_in_ff = 1e15*(@m.xdut.xmn1.msky130_fd_pr__nfet_g5v0d10v5[cgdo] + @m.xdut.xmp1.msky130_fd_pr__pfet_g5v0d10v5[cgdo])
let cgd_sh_ff = 1e15*(@m.xdut.xmfn1.msky130_fd_pr__nfet_g5v0d10v5[cgdo] + @m.xdut.xmfp1.msky130_fd_pr__pfet_g5v0d10v5[cgdo])
let gm_mfn1_us = 1e6*@m.xdut.xmfn1.msky130_fd_pr__nfet_g5v0d10v5[gm]
let gm_mfp1_us = 1e6*@m.xdut.xmfp1.msky130_fd_pr__pfet_g5v0d10v5[gm]
let cc_ff = 1e15*(@m.xdut.xmgn1.msky130_fd_pr__nfet_g5v0d10v5[cgg] + @m.xdut.xmgn1.msky130_fd_pr__nfet_g5v0d10v5[cgso] + @m.xdut.xmgn1.msky130_fd_pr__nfet_g5v0d10v5[cgdo] + @m.xdut.xmgn1.msky130_fd_pr__nfet_g5v0d10v5[cgbo] + @m.xdut.xmgp1.msky130_fd_pr__pfet_g5v0d10v5[cgg] + @m.xdut.xmgp1.msky130_fd_pr__pfet_g5v0d10v5[cgso] + @m.xdut.xmgp1.msky130_fd_pr__pfet_g5v0d10v5[cgdo] + @m.xdut.xmgp1.msky130_fd_pr__pfet_g5v0d10v5[cgbo] + @m.xdut.xmfn1.msky130_fd_pr__nfet_g5v0d10v5[cdd] + @m.xdut.xmfn1.msky130_fd_pr__nfet_g5v0d10v5[cgdo] + @m.xdut.xmfn1.msky130_fd_pr__nfet_g5v0d10v5[capbd] + @m.xdut.xmfp1.msky130_fd_pr__pfet_g5v0d10v5[cdd] + @m.xdut.xmfp1.msky130_fd_pr__pfet_g5v0d10v5[cgdo] + @m.xdut.xmfp1.msky130_fd_pr__pfet_g5v0d10v5[capbd] + @m.xdut.xmrn1.msky130_fd_pr__nfet_g5v0d10v5[cdd] + @m.xdut.xmrn1.msky130_fd_pr__nfet_g5v0d10v5[cgdo] + @m.xdut.xmrn1.msky130_fd_pr__nfet_g5v0d10v5[capbd])
print vstar_v vn_v vtrip_v vc_v vdd_v vin_v
print id_mnm_ua id_mpd_ua id_mn1_ua
print cg_mcn1_ff cg_mcp1_ff cg_mfn1_ff cg_mfp1_ff cd_mn1_ff cd_mp1_ff ca_top_ff ca_bot_ff
print cgd_in_ff cgd_sh_ff gm_mfn1_us gm_mfp1_us cc_ff
.endc
.end
