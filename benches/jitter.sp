jitter: RMS period jitter of the neuron at I_in = 0.5, 5 and 20 uA, trnoise on each slow node
* Stretch row jitter (Theory of the neuron, "Period jitter").  ngspice simulates
* no device noise in a transient, so one trnoise current source on each slow
* node a{k} stands for the noise of the starve device that charges it.  Each
* source is white with the one-sided density S_i of the static case below, so
* its amplitude is NA = sqrt(S_i / (2 NT)) at the noise step NT, which is also
* the max step, period / 200 (jujgen.analysis.noise).
*
* Static case.  S_i comes from a .noise analysis of the neuron itself with a1
* held at VDD / 2 by VHOLD and stage 1's input fb forced low by VFB, so that
* the pfet starve device MPS1 charges a1 through MP1, as in noise.sp on
* neuron_stage.  It is read at the predicted ring frequency f_ring, once with
* the bias lines IIN and PBIAS live, which sizes the sources, and once with
* both held AC-quiet by 1 F, which jitter_post.py checks against 2 q I_s F.
* The holding sources hang on resistors of 1 ohm, 1e16 ohm in the transients:
* the stage cells of noise.sp can't sit in this deck, because with them every
* Newton iteration of the transient took 1.8 times as long (tt_5v0_cold,
* 2026-12-26).  A resistor's own noise reaches VHOLD divided by the ratio of
* its 1 S to a1's conductance, about 1e8.  ngspice's switch can't serve: with
* it on, .noise read 1e-36 A^2/Hz where a plain source reads 5.3e-25.  The
* nfet branch would put a fully-on nfet_g5v0d10v5 in the path, whose noise
* the kit makes negative, so its density is the hand formula 2 q I F (1 + 1/4)
* with F from the input diode's overdrive 2 I_in / g_in; the 1/4 is the input
* diode's own noise as each starve unit mirrors it.  The larger branch sizes
* the sources.
*
* Transients.  A quiet run of 14 predicted periods gives the period T, then
* 210 T with the sources; periods from rising crossing 6 to 206 of OUT at
* VDD / 2 give 200 periods.  The same 210 T run once more at the current with
* the largest figure, with the sources at zero amplitude so that ngspice keeps
* their breakpoints (a noise step is a breakpoint), is the numerical floor.
* jitter_post.py reads the waveforms and fails the run when the floor is not
* under a third of the figure.  reltol = 3e-5: at 1e-4 the floor read 0.021 %
* against 0.055 % with the sources (0.5 uA, tt_5v0_cold, 24 periods), at 3e-5
* 0.0059 % against 0.033 %.  bypass = 1 moved the floor by 2 % and took 11 %
* less time.
* trnoise draws from ngspice's generator.  rndseed is set, but two runs of
* the same deck did not repeat (Theory of the neuron, "Period jitter").
.options reltol=3e-5 bypass=1
.csparam vdd_v = {vdd}
.param kv_hz_v_per_ua = 0.8e6
.csparam kv = {kv_hz_v_per_ua}
.param ia = 5u
.param hold = 1
.param na = 0
.param nt = 1n
.param quiet = 0

xdut vdd 0 iin vdd out neuron
vdd vdd 0 {vdd}
* I_in from its own supply node
vsrc vb 0 {vdd}
iin vb iin dc {ia}
cout out 0 50f

* static case: a1 and fb held through 1 ohm, 1e16 ohm when hold = 0
rhold xdut.a1 ha {hold > 0.5 ? 1 : 1e16}
vhold ha 0 dc {vdd / 2} ac 0
hsense sense 0 vhold 1
rfb xdut.fb hfb {hold > 0.5 ? 1 : 1e16}
vfb hfb 0 0
iacn 0 iin dc 0 ac 0
iacp 0 xdut.pbias dc 0 ac 0
* bias lines held AC-quiet for the charging path's own density
cqn iin 0 {quiet > 0.5 ? 1 : 1e-18}
cqp xdut.pbias vdd {quiet > 0.5 ? 1 : 1e-18}
* its temperature, for V_T
rtemp tnode 0 1

* one noise source on each slow node
in1 xdut.a1 0 dc 0 trnoise({na} {nt} 0 0)
in2 xdut.a2 0 dc 0 trnoise({na} {nt} 0 0)
in3 xdut.a3 0 dc 0 trnoise({na} {nt} 0 0)
in4 xdut.a4 0 dc 0 trnoise({na} {nt} 0 0)
in5 xdut.a5 0 dc 0 trnoise({na} {nt} 0 0)

* ring kick
.ic v(xdut.n1)={vdd}

.control
set num_threads=1
set rndseed=7
set wr_singlescale
let vmid = vdd_v / 2
let q = 1.602176634e-19
let kb = 1.380649e-23
let worst = -1
let worst_ii = 0
let worst_nt = 0
let worst_t = 0
foreach ii 0.5 5 20
  setplot const
  let iamp = $ii * 1e-6
  let tpred = vdd_v / (kv * $ii)
  let fring = 1 / tpred

  * static case, bias lines live and then quiet, f_ring / 1000 to 1000 f_ring
  * at 10 points a decade, so that point 30 is f_ring
  let flo = fring / 1000
  let fhi = fring * 1000
  alterparam ia = $&iamp
  alterparam hold = 1
  alterparam na = 0
  alterparam quiet = 0
  reset
  save all
  noise v(sense) vhold dec 10 $&flo $&fhi
  setplot previous
  set plive = $curplot
  alterparam quiet = 1
  reset
  save all
  noise v(sense) vhold dec 10 $&flo $&fhi
  setplot previous
  let s_own = onoise_spectrum^2
  let s_live = {$plive}.onoise_spectrum^2
  wrdata jitter_noise_{$ii}ua.txt s_live s_own
  set p = $curplot
  setplot const
  let s_p = {$p}.s_live[30]
  let s_o = {$p}.s_own[30]
  alterparam quiet = 0
  reset
  save all
  op
  set p = $curplot
  setplot const
  let i_s = {$p}.i(vhold)
  let tc = @rtemp[temp]
  alter @iacn[acmag] = 1
  ac lin 1 1e3 1e3
  set p = $curplot
  setplot const
  let g_in = 1 / mag({$p}.v(iin))
  alter @iacn[acmag] = 0
  alter @iacp[acmag] = 1
  ac lin 1 1e3 1e3
  set p = $curplot
  setplot const
  let g_pd = 1 / mag({$p}.v(xdut.pbias))
  alter @iacp[acmag] = 0
  let vt = kb * (tc + 273.15) / q
  let v_ov_n = 2 * iamp / g_in
  let f_n = 8 * vt / (3 * v_ov_n)
  if f_n > 1
    let f_n = 1
  end
  let s_n = 2 * q * i_s * f_n * 1.25
  let s_i = s_p
  let branch = 1
  if s_n > s_p
    let s_i = s_n
    let branch = 0
  end

  * period from a quiet run
  let ntq = tpred / 200
  let tstop = 14 * tpred
  alterparam hold = 0
  alterparam nt = $&ntq
  reset
  save v(out)
  tran $&ntq $&tstop 0 $&ntq
  meas tran tq1 when v(out)=$&vmid rise=3
  meas tran tq2 when v(out)=$&vmid rise=8
  let tper = (tq2 - tq1) / 5
  set p = $curplot
  setplot const
  let tper = {$p}.tper
  destroy $p

  * 200 periods with the sources
  let ntn = tper / 200
  let na_a = sqrt(s_i / (2 * ntn))
  let tstop = 210 * tper
  alterparam na = $&na_a
  alterparam nt = $&ntn
  reset
  save v(out)
  tran $&ntn $&tstop 0 $&ntn
  wrdata jitter_{$ii}ua.txt v(out)
  * RMS of the period, to choose the floor's current
  meas tran t0 when v(out)=$&vmid rise=6
  let k = 6
  let s1 = 0
  let s2 = 0
  while k < 206
    let k = k + 1
    meas tran t1 when v(out)=$&vmid rise=$&k
    let d = t1 - t0 - tper
    let s1 = s1 + d
    let s2 = s2 + d * d
    let t0 = t1
  end
  let rms = 100 * sqrt((s2 - s1 * s1 / 200) / 199) / (tper + s1 / 200)
  set p = $curplot
  setplot const
  let rms = {$p}.rms
  destroy $p
  echo jitter_point $ii uA: s_p $&s_p s_own $&s_o s_n $&s_n branch $&branch is $&i_s gin $&g_in gpd $&g_pd tc $&tc fring $&fring tper $&tper nt $&ntn na $&na_a rms $&rms
  if rms > worst
    let worst = rms
    let worst_ii = $ii
    let worst_nt = ntn
    let worst_t = tper
  end
end

* the numerical floor at the current with the largest figure
setplot const
let iamp = worst_ii * 1e-6
let tstop = 210 * worst_t
alterparam ia = $&iamp
alterparam hold = 0
alterparam na = 0
alterparam nt = $&worst_nt
reset
save v(out)
tran $&worst_nt $&tstop 0 $&worst_nt
wrdata jitter_floor.txt v(out)
echo jitter_floor at $&worst_ii uA
.endc
.end
