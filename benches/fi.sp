fi: neuron frequency against input current

* predicted frequency
* kf is the predicted f / I_in in Hz per uA.  The large-swing delay of a stage is
* C V / I (Lecture 26 notes: limited-swing and ring oscillators, "Large-swing Ring
* Osc."), so f / I_in falls as 1 / VDD and we write kf = kv / VDD.  On the starved
* stage f VDD / I_in is 0.74 to 0.93 MHz V/uA on the schematic (signoff sim
* signoff/neuron.toml fi --schematic at the 20 corners, 2026-12-26), lowest at
* ff_3v0_hot, 20 uA, and 0.577 to 0.751 after extraction (signoff run, 2026-12-26).
* kv = 0.8 MHz V/uA and a stop at 14 predicted periods keep 8 rising crossings
* inside the window down to about 0.52.
.param kv_hz_v_per_ua = 0.8e6
.param kf_hz_per_ua = {kv_hz_v_per_ua / vdd}
.csparam kf = {kf_hz_per_ua}
.options method=gear

* neuron and sources
* I_in is fed from its own supply node vb, so i(vsrc) reads I_in alone.
xdut vdd 0 iin vdd out neuron
vdd vdd 0 {vdd}
vsrc vb 0 {vdd}
iin vb iin dc 1u
cout out 0 50f

* ring kick
* n1 is held at VDD in the operating point and released at t = 0.  Left to grow from
* its DC point, the ring spends several periods starting up at low current, and those
* would eat into the window that fi_post.py measures.
.ic v(xdut.n1)={vdd}

.control
set num_threads=1
set wr_singlescale

* 0.5 to 20 uA, then 1 and 10 uA
* fi_post.py holds the same 18 currents and must change with this list.
let isweep = 0.5 * 40^(vector(16)/15)
compose iextra values 1.0 10.0

* one transient per point
* We stop at 14 predicted periods.  With kv as above the slowest point after
* extraction still runs about 10 of its own periods, which covers the 8 rising
* crossings and the last 4 periods that fi_post.py needs.  i(vsrc) goes into each file with v(out) so that
* fi_post.py can check the file against its point.
* The starved shaper's fast nodes need a finer step than the slow ramps.  At
* ss_3v0_cold and 0.5 uA a max step of 1/200 period with trapezoidal integration
* scattered the period by 2.3 % and put f 2.6 % above a run at 1/1000 with gear,
* while gear at 1/400 read 0.1 % from it with a scatter of 0.15 % (copies of the
* deck run by ngspice with the PDK's .spiceinit, 2026-12-26).
let k = 0
while k < 18
  if k < 16
    let iua = isweep[k]
  else
    let iua = iextra[k - 16]
  end
  let iamp = iua * 1e-6
  let tper = 1 / (kf * iua)
  let tstop = 14 * tper
  let tmax = tper / 400
  alter iin dc = $&iamp
  echo fi point $&k: I_in $&iua uA, stop $&tstop s, max step $&tmax s
  tran $&tmax $&tstop 0 $&tmax
  wrdata fi_pt{$&k}.dat v(out) i(vsrc)
  destroy all
  let k = k + 1
end
.endc
.end
