fi: neuron f against I_in, 18 points; benches/fi_post.py measures swing, rising steps and linearity
* Rows 1 swing, 2 rising, 3 linearity (architecture, Benches and rows; the review table, R7 and R8).
* Points: k = 0..15, I_k = 0.5 uA * 40^(k/15) (0.5 to 20 uA), then k = 16 at 1.0 uA and
* k = 17 at 10.0 uA, the ends of the linearity range (R7).  fi_post.py holds the same list.
* Each point writes fi_pt<k>.dat in the run folder: time, v(out), i(vsrc) (= -I_in, so the
* post script checks that the file is the point it expects).
* Stop at 16 predicted periods, max step = predicted period / 200, predicted f = kf * I_in.
* The ring is kicked by .ic n1 = VDD (R8).  No per-corner logic here.

* kf: predicted f / I_in, Hz per uA.  The large-swing delay is C V / I, so f / I_in
* falls as 1 / VDD: kf = kv / VDD.  The lowest f / I_in on the schematic is 0.257
* MHz/uA at 3.0 V (ss_3v0_hot, 20 uA) and 0.155 MHz/uA at 5.0 V (fs_5v0_cold, 1.71 uA)
* (signoff sim of fi on the schematic at 20 corners, 2026-12-25).  kv = 1.0 MHz V/uA
* gives 0.33 and 0.2 MHz/uA, so the slowest point runs about 12 of its own periods,
* which covers the 8 rising crossings and the 4-period window that fi_post.py needs.
.param kv_hz_v_per_ua = 1.0e6
.param kf_hz_per_ua = {kv_hz_v_per_ua / vdd}
.csparam kf = {kf_hz_per_ua}

xdut vdd 0 iin vdd out neuron
vdd vdd 0 {vdd}
* I_in from its own supply node vb, so that it is not counted in VDD's current
vsrc vb 0 {vdd}
iin vb iin dc 1u
cout out 0 50f
.ic v(xdut.n1)={vdd}

.control
set num_threads=1
set wr_singlescale
let isweep = 0.5 * 40^(vector(16)/15)
compose iextra values 1.0 10.0
let k = 0
while k < 18
  if k < 16
    let iua = isweep[k]
  else
    let iua = iextra[k - 16]
  end
  let iamp = iua * 1e-6
  let tper = 1 / (kf * iua)
  let tstop = 16 * tper
  let tmax = tper / 200
  alter iin dc = $&iamp
  echo fi point $&k: I_in $&iua uA, stop $&tstop s, max step $&tmax s
  tran $&tmax $&tstop 0 $&tmax
  wrdata fi_pt{$&k}.dat v(out) i(vsrc)
  destroy all
  let k = k + 1
end
.endc
.end
