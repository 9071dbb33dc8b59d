noise: current noise density into slow node a1 of one stage, its input low, a1 held at V*
* The static case that sizes the jitter bench's trnoise sources (Theory of the
* neuron, "Period jitter").  During a ramp the stage's input sits at a rail and
* one starve device charges a.  Here the input IN is held low, so the pfet
* starve device MPS1 charges a1 through MP1, and VHOLD holds a1 at the stage's
* DC point V*.  The input is low and not high: high would put MN1, a fully-on
* nfet_g5v0d10v5, between the nfet starve device and a1, and the kit gives
* such a switch negative thermal noise.  HSENSE turns the current in VHOLD
* into a voltage (1 V/A), so the output noise is the current noise density.
*
* Two copies of the stage are held alike.  xdut keeps its bias lines IIN and
* PBIAS live, so its density also carries the bias branch (MIN, MNM, MPD),
* whose noise every starve device mirrors; xdq holds both lines AC-quiet with
* 1 F, so its density is that of the charging path alone, the one the
* hand formula 2 q I_s F covers.  noise_post.py reads both sweeps.
*
* V* comes from xseed, the stage closed on itself (IN and OUT on one net), as in
* loop.sp.  A millivolt off V* does not matter here: MPS1 stays in saturation.
* An AC current of 1 A into IIN and then into PBIAS reads the small-signal
* conductance of the input diode and of the pfet diode, from which the post
* script takes each device's overdrive.
.csparam vdd_v = {vdd}
.param kv_hz_v_per_ua = 0.8e6
.csparam kv = {kv_hz_v_per_ua}

vdd vdd 0 {vdd}
vsup sup 0 {vdd}

* seed stage
xseed vdd 0 siin vdd spbias sfb sfb neuron_stage
iseed sup siin dc 5u

* the stage with its bias lines live
xdut vdd 0 iin vdd pbias in out neuron_stage
iin sup iin dc 5u
vin in 0 0
vhold xdut.a1 0 dc 0 ac 0
hsense sense 0 vhold 1
iacn 0 iin dc 0 ac 0
iacp 0 pbias dc 0 ac 0

* the stage with its bias lines held quiet
xdq vdd 0 qiin vdd qpbias qin qout neuron_stage
iinq sup qiin dc 5u
vinq qin 0 0
vholdq xdq.a1 0 dc 0 ac 0
hsenseq senseq 0 vholdq 1
chn qiin 0 1
chp qpbias vdd 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
foreach ii 0.5 5 20
  setplot const
  let iamp = $ii * 1e-6
  alter iseed dc = iamp
  alter iin dc = iamp
  alter iinq dc = iamp

  * V* of the closed stage
  op
  set p = $curplot
  setplot const
  let vstar = {$p}.v(sfb)
  alter vhold dc = vstar
  alter vholdq dc = vstar

  * density into each holding source, 10 Hz to 1 GHz
  noise v(sense) vhold dec 10 10 1e9
  setplot previous
  set plive = $curplot
  noise v(senseq) vholdq dec 10 10 1e9
  setplot previous
  let s_own = onoise_spectrum^2
  let s_live = {$plive}.onoise_spectrum^2
  wrdata noise_{$ii}ua.txt s_live s_own

  * DC current into each VHOLD, and the two diodes' conductance at 1 kHz
  op
  set p = $curplot
  setplot const
  let i_s = {$p}.i(vhold)
  let i_q = {$p}.i(vholdq)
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
  let g_pd = 1 / mag({$p}.v(pbias))
  alter @iacp[acmag] = 0
  let fring = kv * $ii / vdd_v
  echo noise_point $ii uA: vstar $&vstar is $&i_s iq $&i_q gin $&g_in gpd $&g_pd fring $&fring
  destroy all
end
.endc
.end
