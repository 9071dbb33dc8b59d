startup: the neuron starts and sustains oscillation after ring node n1 is released from VDD
* Row 1 startup (architecture, Benches and rows).  n1 is held at VDD through the
* operating point (.ic without uic: ngspice solves the DC point with n1 forced to
* VDD) and released at t = 0.  Two currents, 0.5 and 20 uA.  Each writes
* startup_pt<k>.dat (time, v(out), i(vsrc) = -I_in); benches/startup_post.py
* measures the swing over the last 4 periods of OUT, 0 with fewer than 8 rising
* crossings, and prints swing_pct, the least of the two.
* Stop at 32 predicted periods, max step = predicted period / 200, predicted
* f = kf * I_in with kf = kv / VDD, kv = 1.0 MHz V/uA, as in fi.sp.
.param kv_hz_v_per_ua = 1.0e6
.param kf_hz_per_ua = {kv_hz_v_per_ua / vdd}
.csparam kf = {kf_hz_per_ua}

xdut vdd 0 iin vdd out neuron
vdd vdd 0 {vdd}
vsrc vb 0 {vdd}
iin vb iin dc 1u
cout out 0 50f
.ic v(xdut.n1)={vdd}

.control
set num_threads=1
set wr_singlescale
compose ipts values 0.5 20
let k = 0
while k < 2
  let iua = ipts[k]
  let iamp = iua * 1e-6
  let tper = 1 / (kf * iua)
  let tstop = 32 * tper
  let tmax = tper / 200
  alter iin dc = $&iamp
  tran $&tmax $&tstop 0 $&tmax
  wrdata startup_pt{$&k}.dat v(out) i(vsrc)
  destroy all
  let k = k + 1
end
.endc
.end
