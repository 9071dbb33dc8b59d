startup: neuron start-up after n1 is released

* predicted frequency, as in fi.sp
.param kv_hz_v_per_ua = 1.0e6
.param kf_hz_per_ua = {kv_hz_v_per_ua / vdd}
.csparam kf = {kf_hz_per_ua}

* neuron and sources
xdut vdd 0 iin vdd out neuron
vdd vdd 0 {vdd}
vsrc vb 0 {vdd}
iin vb iin dc 1u
cout out 0 50f

* release of n1
* The .ic is used without uic on purpose.  ngspice then solves the operating point
* with n1 forced to VDD and lets it go at t = 0, which is the start we want to judge.
.ic v(xdut.n1)={vdd}

.control
set num_threads=1
set wr_singlescale

* 0.5 and 20 uA, as in startup_post.py
compose ipts values 0.5 20

* 24 predicted periods each
* After extraction the starved ring runs at 0.58 to 0.75 of the prediction, so
* each point still holds 14 periods or more.
let k = 0
while k < 2
  let iua = ipts[k]
  let iamp = iua * 1e-6
  let tper = 1 / (kf * iua)
  let tstop = 24 * tper
  let tmax = tper / 200
  alter iin dc = $&iamp
  tran $&tmax $&tstop 0 $&tmax
  wrdata startup_pt{$&k}.dat v(out) i(vsrc)
  destroy all
  let k = k + 1
end
.endc
.end
