stage: gain H = v(out)/v(in) of one ring stage, the check of the loop bench by H^5
* neuron_stage is one stage of the ring, loaded by a copy of the next stage.
* LBIG closes it on itself for DC only, so it sits at the ring's own DC
* point V*, and CBIG couples the AC source into IN.

* Sparse orders the matrix at the first frequency and keeps that order.
* With its default pivot threshold (pivrel = 1e-3) abs H read noisy by 20 %
* from about 1 Hz up, with single points at phase 0, at six 5.0 V corners
* (20 uA, tt_5v0_cold).  pivrel = 1 pivots on the largest entry and gives
* clean sweeps at all 20 corners.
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

* The stage's gain A at 1e-3 Hz is 180 to 2.6e5 over the 20 corners, and the
* sizes below hold up to 1e6, above which the run stops.
xdut vdut 0 iin vdut pbias in out neuron_stage
vdd vdd 0 {vdd}
vdut vdut 0 {dutv}
vsup sup 0 {vdd}
iin sup iin dc 5u

* The starve devices' gate-drain capacitance (about 1 fF) moves IIN and
* PBIAS by Cgd / CH of the drain swing, which comes back at OUT about 1e-9
* of H with A = 1e6.
chn iin 0 1
chp pbias vdut 1

* LBIG is 6.3e11 ohm at 1e-3 Hz, against OUT's own resistance of about
* 4e4 ohm (from H's phase lead there, 20 uA, tt_5v0_hot).  The current that
* LBIG returns into IN moves v(in) by A / (w^2 LBIG CBIG) of the source,
* 2.5e-4 with A = 1e6, and H divides by v(in) itself.  LBIG and CBIG
* resonate at 1.6e-8 Hz.
lbig out in 1e14
cbig inj in 1
vac inj 0 dc 0 ac 1

* xseed is the stage closed on itself, solved as in loop.sp.  An open copy
* swept across V* needed ngspice's transient fallback at ss_3v0_cold,
* ff_3v0_cold and fs_3v0_cold (0.5 uA), because its load stage reaches V*
* at the same point.
vsd sdd 0 {dutv > 0 ? 0 : vdd}
xseed sdd 0 siin sdd spbias sfb sfb neuron_stage
iseed sup siin dc 5u

* The bench is unpowered while xseed is solved and xseed while the bench
* is, and the seeds of the one that is off are 0.
.nodeset v(in)={dutv > 0 ? seed_n + seed_n_lo : 0} v(out)={dutv > 0 ? seed_n + seed_n_lo : 0} v(xdut.nl)={dutv > 0 ? seed_n + seed_n_lo : 0}
.nodeset v(iin)={dutv > 0 ? seed_iin + seed_iin_lo : 0} v(pbias)={dutv > 0 ? seed_pbias + seed_pbias_lo : 0}
.nodeset v(xdut.a1)={dutv > 0 ? seed_a + seed_a_lo : 0} v(xdut.c1)={dutv > 0 ? seed_c + seed_c_lo : 0} v(xdut.ns1)={dutv > 0 ? seed_ns + seed_ns_lo : 0} v(xdut.ps1)={dutv > 0 ? seed_ps + seed_ps_lo : 0} v(xdut.f1)={dutv > 0 ? seed_f + seed_f_lo : 0} v(xdut.h1)={dutv > 0 ? seed_h + seed_h_lo : 0}
.nodeset v(xdut.a2)={dutv > 0 ? seed_a + seed_a_lo : 0} v(xdut.c2)={dutv > 0 ? seed_c + seed_c_lo : 0} v(xdut.ns2)={dutv > 0 ? seed_ns + seed_ns_lo : 0} v(xdut.ps2)={dutv > 0 ? seed_ps + seed_ps_lo : 0} v(xdut.f2)={dutv > 0 ? seed_f + seed_f_lo : 0} v(xdut.h2)={dutv > 0 ? seed_h + seed_h_lo : 0}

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

  * V* and the seeds, three passes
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
  end

  * stage on, seed stage off
  let vddv = $&vdd_v
  alterparam dutv = $&vddv
  reset
  setplot const
  alter iin dc = iamp
  alter iseed dc = 0

  * stage sweep
  ac dec 40 1e-3 1e10
  let h = v(out)/v(in)
  let mag = mag(h)
  let ph = 180/pi*ph(h)
  wrdata stage_{$ii}ua.txt mag ph

  * stage gain against the sizing
  let gain = mag[0]
  echo stage at $ii uA: V* $&seed_n V, abs H at 1e-3 Hz $&gain
  if gain > 1e6
    echo Error: stage: abs H at 1e-3 Hz is $&gain, over 1e6, beyond the sizes of LBIG, CBIG and the holds
    quit
  end
  destroy all
end
.endc
.end
