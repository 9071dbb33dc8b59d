mc_tran: synapse codes 1 and 15 into the running neuron, mean over whole ring periods
* The transient counterpart of mc.sp, kept to check its operating point.  Same
* circuit and figures, but EN is high and I is the mean of i(vsense) from OUT's 2nd
* to its 6th rising crossing (4 periods).  Over whole periods the charge that the
* ring couples into IIN cancels, so the mean is the DC current at the input.
*
* The ring is kicked by .ic n1 = VDD as in fi.sp.  Stop at 10 predicted periods, max
* step = predicted period / 200, predicted f = kv I / VDD with kv = 1.0 MHz V/uA
* (fi.sp).  That reads 1.1 to 1.3 times the measured f, and the 6th crossing came by
* 7.5 predicted periods at most (the 20 corners and 160 Monte Carlo samples,
* 2026-12-25).  A missing crossing fails the measure, which voids the run.
.param kv_hz_v_per_ua = 1.0e6
.param iref_ua = 1.25
.csparam kv = {kv_hz_v_per_ua}
.csparam iref_a = {iref_ua * 1e-6}
.csparam vdd_v = {vdd}

xsyn vdd 0 iref b0 b1 b2 b3 iout synapse
vdd vdd 0 {vdd}
vsense iout iin 0
xdut vdd 0 iin vdd out neuron
iref iref 0 dc {iref_ua * 1e-6}
vb0 b0 0 {vdd}
vb1 b1 0 0
vb2 b2 0 0
vb3 b3 0 0
cout out 0 50f
.ic v(xdut.n1)={vdd}

.control
set num_threads=1
let vmid = vdd_v / 2

* code 1
let tper = vdd_v / (kv * 1.25)
let tstop = 10 * tper
let tmax = tper / 200
tran $&tmax $&tstop 0 $&tmax
meas tran t_a when v(out)=$&vmid rise=2
meas tran t_b when v(out)=$&vmid rise=6
meas tran i_code1 avg i(vsense) from=t_a to=t_b
set p = $curplot
setplot const
let e1 = 100 * ({$p}.i_code1 / iref_a - 1)
destroy $p

* code 15
alter vb1 dc = $&vdd_v
alter vb2 dc = $&vdd_v
alter vb3 dc = $&vdd_v
let tper = vdd_v / (kv * 18.75)
let tstop = 10 * tper
let tmax = tper / 200
tran $&tmax $&tstop 0 $&tmax
meas tran t_a when v(out)=$&vmid rise=2
meas tran t_b when v(out)=$&vmid rise=6
meas tran i_code15 avg i(vsense) from=t_a to=t_b
set p = $curplot
setplot const
let e15 = 100 * ({$p}.i_code15 / (15 * iref_a) - 1)

let unit_err_pct = e1
let code15_err_pct = e15
let unit_err_sq = e1^2
if e15^2 > unit_err_sq
  let unit_err_sq = e15^2
end
print unit_err_pct code15_err_pct unit_err_sq
.endc
.end
