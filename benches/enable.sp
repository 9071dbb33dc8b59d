enable: neuron stop, idle and restart by EN

* predicted period
* tpred comes from kv as in fi.sp (300 ns at 3.0 V, 500 ns at 5.0 V) and is shorter
* than the measured periods.
.param kv_hz_v_per_ua = 1.0e6
.param iin_ua = 10
.csparam tpred = {vdd / (kv_hz_v_per_ua * iin_ua)}
.csparam iin_a = {iin_ua * 1e-6}
.csparam iin_ua_bench = {iin_ua}
.csparam vdd_v = {vdd}

* neuron and sources
xdut vdd 0 iin en out neuron
vdd vdd 0 {vdd}
vsrc vb 0 {vdd}
iin vb iin pwl(0 {iin_ua * 1e-6})
ven en 0 pwl(0 {vdd})
cout out 0 50f

* ring kick
* The kick still holds in the operating points with EN low, where EN forces n1 high
* anyway.
.ic v(xdut.n1)={vdd}

.control
set num_threads=1

* slow and logic nodes
* rest below holds one entry for each of these 21 nodes.
set checked = ( xdut.a1 xdut.a2 xdut.a3 xdut.a4 xdut.a5 xdut.c1 xdut.c2 xdut.c3 xdut.c4 xdut.c5 xdut.n1 xdut.n2 xdut.n3 xdut.n4 xdut.fb xdut.b1 xdut.enb1 xdut.enb5 out iin xdut.pbias )

* levels and times
let tmax = tpred / 200
let vmid = vdd_v / 2
let vhigh = 0.9 * vdd_v
let vlow = 0.1 * vdd_v
let edge = 1e-9
let settle = 50e-9
let hold = 2 * tpred

* results, kept in the const plot
* idle and start begin at failing values (1 A, 1e6 periods), so a run that never
* sets them fails its row.
let out_low_max = -vdd_v
let state_dev = 0
let rest = vector(21)
let period = 0
let tref = 0
let idle = 1
let start = 1e6
let restart = 0
let code_first = 0

* rest point with EN low
* ngspice keeps one max step over a whole transient, so we split the sequence into
* runs that meet where the neuron rests with EN low and I_in = 10 uA.  The idle and
* restart runs begin at this operating point, and state_dev_pct shows that every
* disabled run ends there.
alter @ven[pwl] = [ 0 0 ]
op
let node_index = 0
foreach node $checked
  let const.rest[node_index] = v($node)
  let node_index = node_index + 1
end
destroy all

* period with EN high
* This run stops at 12 predicted periods.  A ring slower than about 2.4
* predicted periods misses rising edge 5 and voids the run.  The extracted
* starved ring ran at 0.62 of the prediction (fs_5v0_hot, 10 uA), where rising
* edge 5 comes near 8.5 predicted periods.
alter @ven[pwl] = [ 0 $&vdd_v ]
let tstop = 12 * tpred
tran $&tmax $&tstop 0 $&tmax
meas tran rise2 when v(out)=$&vmid rise=2
meas tran rise3 when v(out)=$&vmid rise=3
meas tran rise5 when v(out)=$&vmid rise=5
let const.period = (rise5 - rise2) / 3
let const.tref = rise3
destroy all

* EN falls at five phases
* Each run replays the ring from the kick and drops EN at the third rising edge of OUT
* plus k/5 of the period.
let phase = 0
while phase < 5
  let tfall = tref + phase * period / 5
  let tfall_end = tfall + edge
  let tread = tfall + settle
  let tstop = tread + hold
  alter @ven[pwl] = [ 0 $&vdd_v $&tfall $&vdd_v $&tfall_end 0 ]
  tran $&tmax $&tstop 0 $&tmax
  meas tran out_max max v(out) from=$&tread to=$&tstop
  if out_max > out_low_max
    let const.out_low_max = out_max
  end
  let last = length(time) - 1
  let node_index = 0
  foreach node $checked
    let dev = abs(v($node)[last] - rest[node_index])
    if dev > state_dev
      let const.state_dev = dev
    end
    let node_index = node_index + 1
  end
  destroy all
  let phase = phase + 1
end

* idle, I_in off for 200 us
* The max step is 1 us here because the ring is stopped.  v(IIN) is still discharging
* through MIN over the window, so at -40 C idle_na holds a residual bias current on top
* of a floor that grows with VDD and follows ngspice's gmin rather than the devices.
* idle_na read 0.135 nA at tt_5v0_cold (signoff sim signoff/neuron.toml enable --schematic
* --corner tt_5v0_cold, 2026-12-25).
alter @ven[pwl] = [ 0 0 ]
let toff = tpred
let toff_end = toff + 10e-9
let tidle = toff + 100e-6
let ton = toff + 200e-6
let ton_end = ton + 10e-9
let tstop = ton + 5 * tpred
alter @iin[pwl] = [ 0 $&iin_a $&toff $&iin_a $&toff_end 0 $&ton 0 $&ton_end $&iin_a ]
tran 1u $&tstop 0 1u
meas tran idle_avg avg i(vdd) from=$&tidle to=$&ton
let const.idle = -idle_avg
meas tran out_max max v(out)
if out_max > out_low_max
  let const.out_low_max = out_max
end
let last = length(time) - 1
let node_index = 0
foreach node $checked
  let dev = abs(v($node)[last] - rest[node_index])
  if dev > state_dev
    let const.state_dev = dev
  end
  let node_index = node_index + 1
end
destroy all

* restart from rest
* A ring that restarts with more than one edge in it reads far below 100 % here.
alter @iin[pwl] = [ 0 $&iin_a ]
let trise = 10e-9
let trise_end = trise + edge
let tstop = trise + 10 * tpred
alter @ven[pwl] = [ 0 0 $&trise 0 $&trise_end $&vdd_v ]
tran $&tmax $&tstop 0 $&tmax
meas tran swing_high when v(out)=$&vhigh rise=1 td=$&trise
meas tran swing_end when v(out)=$&vlow fall=1 td=$&swing_high
meas tran again2 when v(out)=$&vmid rise=2 td=$&trise
meas tran again4 when v(out)=$&vmid rise=4 td=$&trise
let const.start = (swing_end - trise - edge / 2) / period
let const.restart = (again4 - again2) / 2 / period
destroy all

* code step, as the tile gives it: code 15, code 0, code 1
* EN and I_in fall together at 20 uA, at three phases of the ring, stay off for
* 20 us and return together at 20 / 15 uA.  While EN is low IIN's charge still
* drains through the starve units, which moved the idle slow nodes by volts
* before they had EN-low resets.  The first period after the return is read
* against the mean of periods 3 to 5, and the nodes just before the return go
* into the rest figure.  One max step serves the whole run, 1/200 of the
* predicted period at the low current, so the 20 uA part is coarse.
let icode_hi = 20e-6
let icode_lo = icode_hi / 15
let tpred_hi = tpred * iin_ua_bench / 20
let tpred_lo = 15 * tpred_hi
let tmax_code = tpred_lo / 200
let phase = 1
while phase < 4
  let tfall = 3 * tpred_hi + phase * tpred_hi / 5
  let tfall_end = tfall + edge
  let ton = tfall_end + 20e-6
  let ton_end = ton + edge
  let tstop = ton + 14 * tpred_lo
  alter @iin[pwl] = [ 0 $&icode_hi $&tfall $&icode_hi $&tfall_end 0 $&ton 0 $&ton_end $&icode_lo ]
  alter @ven[pwl] = [ 0 $&vdd_v $&tfall $&vdd_v $&tfall_end 0 $&ton 0 $&ton_end $&vdd_v ]
  tran $&tmax_code $&tstop 0 $&tmax_code

  * the state that EN releases, against the rest point (IIN and pbias left out,
  * as I_in is 0 here)
  let tprobe = ton - edge
  let node_index = 0
  foreach node $checked
    if node_index < 19
      meas tran vprobe find v($node) at=$&tprobe
      let dev = abs(vprobe - rest[node_index])
      if dev > state_dev
        let const.state_dev = dev
      end
    end
    let node_index = node_index + 1
  end

  meas tran code1 when v(out)=$&vmid rise=1 td=$&ton
  meas tran code2 when v(out)=$&vmid rise=2 td=$&ton
  meas tran code3 when v(out)=$&vmid rise=3 td=$&ton
  meas tran code6 when v(out)=$&vmid rise=6 td=$&ton
  let first = (code2 - code1) / ((code6 - code3) / 3)
  if phase = 1
    let const.code_first = first
  end
  if abs(first - 1) > abs(const.code_first - 1)
    let const.code_first = first
  end
  destroy all
  let phase = phase + 1
end

* figures
let out_low_max_pct = 100 * out_low_max / vdd_v
let idle_na = idle * 1e9
let start_periods = start
let period_ns = period * 1e9
let restart_pct = 100 * restart
let state_dev_pct = 100 * state_dev / vdd_v
print out_low_max_pct
print idle_na
print start_periods
print period_ns
print restart_pct
print state_dev_pct
let code_first_pct = 100 * code_first
print code_first_pct
.endc
.end
