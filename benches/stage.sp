stage: gain H = v(out)/v(in) of one ring stage, the check of the loop bench by H^5
* neuron_stage is one stage of the ring, loaded by a copy of the next stage.
* LBIG closes it on itself for DC only, so it sits at the ring's own DC
* point V*, and CBIG couples the AC source into IN.
*
* DC point.  The seed is found by five DC sweeps of an open copy of the
* stage (xseed), and set by .nodeset in both stages of the bench, which is
* unpowered during the sweeps (dutv = 0).  xseed itself starts each sweep
* from the previous sweep's seeds.  From zero the first point of a narrow
* sweep converged only by source stepping, and then off the crossing
* (5 uA, tt_3v0_cold).  The last sweeps need ngspice's transient fallback at
* ss_3v0_cold, ff_3v0_cold and fs_3v0_cold on the extracted netlist, and at
* ss_3v0_cold and fs_3v0_cold on the schematic (0.5 uA).  loop.sp closes its
* seed stage on itself instead, but here that made the 0.5 uA sweep noisy
* at the 3.0 V cold corners on the schematic (ff_3v0_cold refused), so the
* open sweeps stay.
*
* AC.  With every gate of the stage starved, its gain A at 1e-3 Hz reached
* 1.06e6 (0.5 uA, tt_5v0_cold, schematic), so the sizes below hold up to
* 1e8, above which the run stops.  The sweep is that of loop.sp, 1e-3 Hz to
* 10 GHz at 40 points a decade, so w = 6.3e-3 rad/s at the bottom.
* - LBIG = 1e16 H, 6.3e13 ohm at 1e-3 Hz, far above OUT's own resistance.
* - CBIG = 1 F.  The current that LBIG returns into IN moves v(in) by
*   A / (w^2 LBIG CBIG) of the source, 2.5e-4 with A = 1e8, and H divides
*   by v(in) itself.  LBIG and CBIG resonate at 1.6e-9 Hz.
* - CHN, CHP = 1 F hold IIN and PBIAS AC-quiet.  The
*   starve devices' gate-drain capacitance (about 1 fF) moves them by
*   Cgd / CH of the drain swing, which comes back at OUT about 1e-7 of H
*   with A = 1e8.
* Sparse orders the matrix at the first frequency and keeps that order.
* With its default pivot threshold (pivrel = 1e-3) abs H read noisy by
* 20 % from about 1 Hz up, with single points at phase 0, at six 5.0 V
* corners (20 uA, tt_5v0_cold).  pivrel = 1 pivots on the largest entry
* and gives clean sweeps at all 20 corners.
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

xdut vdut 0 iin vdut pbias in out neuron_stage
vdd vdd 0 {vdd}
vdut vdut 0 {dutv}
vsup sup 0 {vdd}
iin sup iin dc 5u
chn iin 0 1
chp pbias vdut 1
lbig out in 1e16
cbig inj in 1
vac inj 0 dc 0 ac 1

* seed stage
xseed vdd 0 siin vdd spbias sin sout neuron_stage
vseed sbase 0 0
vfine sin sbase 0
iseed sup siin dc 5u

.nodeset v(in)={dutv > 0 ? seed_n + seed_n_lo : 0} v(out)={dutv > 0 ? seed_n + seed_n_lo : 0} v(xdut.nl)={dutv > 0 ? seed_n + seed_n_lo : 0}
.nodeset v(iin)={dutv > 0 ? seed_iin + seed_iin_lo : 0} v(pbias)={dutv > 0 ? seed_pbias + seed_pbias_lo : 0}
.nodeset v(xdut.a1)={dutv > 0 ? seed_a + seed_a_lo : 0} v(xdut.c1)={dutv > 0 ? seed_c + seed_c_lo : 0} v(xdut.ns1)={dutv > 0 ? seed_ns + seed_ns_lo : 0} v(xdut.ps1)={dutv > 0 ? seed_ps + seed_ps_lo : 0} v(xdut.f1)={dutv > 0 ? seed_f + seed_f_lo : 0} v(xdut.h1)={dutv > 0 ? seed_h + seed_h_lo : 0}
.nodeset v(xdut.a2)={dutv > 0 ? seed_a + seed_a_lo : 0} v(xdut.c2)={dutv > 0 ? seed_c + seed_c_lo : 0} v(xdut.ns2)={dutv > 0 ? seed_ns + seed_ns_lo : 0} v(xdut.ps2)={dutv > 0 ? seed_ps + seed_ps_lo : 0} v(xdut.f2)={dutv > 0 ? seed_f + seed_f_lo : 0} v(xdut.h2)={dutv > 0 ? seed_h + seed_h_lo : 0}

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
      echo Error: stage seed: the stage output does not cross its input in the sweep
      quit
    end
    if first > npts - 1
      echo Error: stage seed: the stage output does not cross its input in the sweep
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

  alterparam dutv = $&vddv
  destroy all
  reset
  setplot const
  alter iin dc = iamp
  alter iseed dc = 0
  alter vseed dc = 0

  * stage sweep
  ac dec 40 1e-3 1e10
  let h = v(out)/v(in)
  let mag = mag(h)
  let ph = 180/pi*ph(h)
  wrdata stage_{$ii}ua.txt mag ph

  * stage gain against the sizing
  let gain = mag[0]
  echo stage at $ii uA: V* $&vx V, abs H at 1e-3 Hz $&gain
  if gain > 1e8
    echo Error: stage: abs H at 1e-3 Hz is $&gain, over 1e8, beyond the sizes of LBIG, CBIG and the holds
    quit
  end
  destroy all
end
.endc
.end
