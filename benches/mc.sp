mc: synapse unit-ratio error at codes 1 and 15 into the neuron's input, by operating point
* e = 100 (I / (code I_ref) - 1), I being the current through vsense into IIN.
*
* EN is held low.  With EN high the ring's only DC point is the metastable one with
* all 15 inversions at their trip points, and Newton does not find it from zero.  EN
* low forces every stage (stage 5 the single defect, fb and OUT low), so the op solves
* at once.  IIN still sits where the input diode puts it, because nothing else on IIN
* draws DC current.  mc_tran.sp reads the same figures from the running ring.
.param iref_ua = 1.25
.csparam iref_a = {iref_ua * 1e-6}
.csparam vdd_v = {vdd}

xsyn vdd 0 iref b0 b1 b2 b3 iout synapse
vdd vdd 0 {vdd}
vsense iout iin 0
xdut vdd 0 iin 0 out neuron
iref iref 0 dc {iref_ua * 1e-6}
vb0 b0 0 {vdd}
vb1 b1 0 0
vb2 b2 0 0
vb3 b3 0 0

.control
set num_threads=1

* code 1
op
let i_code1 = i(vsense)
let v_out = v(out)
set p = $curplot
setplot const
let vout = {$p}.v_out
if vout > 0.1 * vdd_v
  echo Error: mc: OUT reads $&vout V with EN low, so the ring is not in its reset pattern
  quit
end
let e1 = 100 * ({$p}.i_code1 / iref_a - 1)

* code 15
alter vb1 dc = $&vdd_v
alter vb2 dc = $&vdd_v
alter vb3 dc = $&vdd_v
op
let i_code15 = i(vsense)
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
