temp: neuron frequency over the fi sweep at -40 C and at 125 C

* predicted frequency, as in fi.sp
.param kv_hz_v_per_ua = 0.8e6
.param kf_hz_per_ua = {kv_hz_v_per_ua / vdd}
.csparam kf = {kf_hz_per_ua}

* A coarser step than fi.sp's, with trapezoidal integration, to keep CI's time.
* At ss_3v0_cold and 0.5 uA that scattered the period by 2.3 % against 0.15 %
* (fi.sp's comments), so drift_pct carries about that much at the low currents.

* neuron and sources
xdut vdd 0 iin vdd out neuron
vdd vdd 0 {vdd}
vsrc vb 0 {vdd}
iin vb iin dc 1u
cout out 0 50f

* ring kick
.ic v(xdut.n1)={vdd}

.control
set num_threads=1
set wr_singlescale

* both temperatures set here
* option temp overrides the corner's .temp for every analysis after it, so
* the deck measures -40 to 125 C at whatever corner it runs.
let isweep = 0.5 * 40^(vector(16)/15)
foreach celsius -40 125
  option temp=$celsius

  * one transient a point, as in fi.sp but for the step
  * temp_post.py holds the same 16 currents and file names.
  let k = 0
  while k < 16
    let iua = isweep[k]
    let iamp = iua * 1e-6
    let tper = 1 / (kf * iua)
    let tstop = 14 * tper
    let tmax = tper / 200
    alter iin dc = $&iamp
    echo temp $celsius C point $&k: I_in $&iua uA
    tran $&tmax $&tstop 0 $&tmax
    wrdata temp_{$celsius}_pt{$&k}.dat v(out) i(vsrc)
    destroy all
    let k = k + 1
  end
end
.endc
.end
