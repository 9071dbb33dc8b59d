supply: neuron supply current at I_in = 1 and 10 uA, energy a period at 10 uA

* predicted period, as in fi.sp
.param kv_hz_v_per_ua = 1.0e6
.csparam kv = {kv_hz_v_per_ua}
.csparam vdd_v = {vdd}

* neuron and sources
* I_in is fed from its own supply node vb, so i(vdd) is the neuron's current alone.
xdut vdd 0 iin vdd out neuron
vdd vdd 0 {vdd}
vsrc vb 0 {vdd}
iin vb iin dc 10u
cout out 0 50f

* ring kick
.ic v(xdut.n1)={vdd}

.control
set num_threads=1
let vmid = vdd_v / 2

* results, kept in the const plot
let idd10 = 0
let energy10 = 0
let idd1 = 0

* 10 uA: row 4 and the energy a period
* The run stops at 30 predicted periods with a step of 1/200 of one.  The mean is
* taken over 8 whole periods from rising crossing 4; fewer than 12 crossings void
* the run.  The extracted starved ring ran at 0.62 of the prediction (fs_5v0_hot,
* 10 uA), so crossing 12 comes near 20 predicted periods there.
let tper = vdd_v / (kv * 10)
let tstop = 30 * tper
let tmax = tper / 200
tran $&tmax $&tstop 0 $&tmax
meas tran t1 when v(out)=$&vmid rise=4
meas tran t2 when v(out)=$&vmid rise=12
meas tran iavg avg i(vdd) from=t1 to=t2
let idd_ua = -iavg * 1e6
let energy_pj = -iavg * vdd_v * (t2 - t1) / 8 * 1e12
let const.idd10 = idd_ua
let const.energy10 = energy_pj
destroy all

* 1 uA: supply_low
alter iin dc = 1u
let tper = vdd_v / kv
let tstop = 30 * tper
let tmax = tper / 200
tran $&tmax $&tstop 0 $&tmax
meas tran t1 when v(out)=$&vmid rise=4
meas tran t2 when v(out)=$&vmid rise=12
meas tran iavg avg i(vdd) from=t1 to=t2
let idd_low_ua = -iavg * 1e6
let const.idd1 = idd_low_ua
destroy all

let idd_ua = const.idd10
let energy_pj = const.energy10
let idd_low_ua = const.idd1
print idd_ua
print idd_low_ua
print energy_pj
.endc
.end
