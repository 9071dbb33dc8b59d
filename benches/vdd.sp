vdd: neuron frequency at I_in = 5 uA, VDD at the corner's 3.0 V and at 3.6 V

* predicted frequency, as in fi.sp
.param kv_hz_v_per_ua = 0.8e6
.csparam kv = {kv_hz_v_per_ua}
.csparam vdd_low = {vdd}
.csparam vdd_high = 3.6
.param iin_ua = 5
.csparam iin = {iin_ua}

* step and integration as in fi.sp
.options method=gear

* neuron and sources
xdut vdd 0 iin vdd out neuron
vdd vdd 0 {vdd}
vsrc vb 0 {vdd}
iin vb iin dc {iin_ua * 1e-6}
cout out 0 50f

* ring kick
* The .ic stays at the corner's VDD in the 3.6 V run as well.  n1 then sits
* 0.6 V under the rail, which still holds stage 2's input high.
.ic v(xdut.n1)={vdd}

.control
set num_threads=1

* results, kept in the const plot
let f_low = 0
let f_high = 0

* one transient a supply
* Stop, step and window are those of fi.sp: 16 predicted periods, a step of
* 1/200 of one, f over the last 4 whole periods between OUT's rising
* crossings.  The window never ends before the 8th crossing, so a ring that
* stopped fails its measure and voids the run.
let j = 0
while j < 2
  if j = 0
    let supply = vdd_low
  else
    let supply = vdd_high
  end
  alter vdd dc = $&supply
  alter vsrc dc = $&supply
  let vmid = supply / 2
  let tper = supply / (kv * iin)
  let tstop = 14 * tper
  let tmax = tper / 400
  tran $&tmax $&tstop 0 $&tmax

  * rising crossings, counted on the samples
  let above = v(out) gt vmid
  let last = length(above) - 1
  let steps = above[1,$&last] - above[0,$&last - 1]
  let nrise = mean(steps gt 0) * length(steps)
  if nrise < 8
    let nrise = 8
  end
  let nfirst = nrise - 4
  meas tran window_start when v(out)=$&vmid rise=$&nfirst
  meas tran window_end when v(out)=$&vmid rise=$&nrise
  if j = 0
    let const.f_low = 4 / (window_end - window_start)
  else
    let const.f_high = 4 / (window_end - window_start)
  end
  destroy all
  let j = j + 1
end

let fmhz_low = f_low / 1e6
let fmhz_high = f_high / 1e6
let shift_pct = 100 * abs(f_high - f_low) / f_low
print fmhz_low
print fmhz_high
print shift_pct
.endc
.end
