supply: mean supply current of the neuron at I_in = 10 uA (row 4)
* IIN comes from its own source node vb, so i(vdd) is the neuron's current alone.
* The ring is kicked by .ic on n1; the mean is taken over 8 whole periods of
* OUT, from its 8th to its 16th rising crossing of VDD/2.  Fewer crossings
* make the measure fail, and the failed measure voids the run.
xdut vdd 0 iin vdd out neuron
vdd vdd 0 {vdd}
vsrc vb 0 {vdd}
iin vb iin dc 10u
cout out 0 50f
.ic v(xdut.n1)={vdd}
.control
set num_threads=1
* predicted f at 10 uA: 2 MHz (kf = 0.2 MHz/uA, fi.sp's value at 5.0 V, below
* the lowest f / I_in at either supply); stop at 32 predicted periods = 16 us,
* max step = the predicted period / 200 = 2.5 ns
tran 2.5n 16u 0 2.5n
meas tran t1 when v(out)={vdd/2} rise=8
meas tran t2 when v(out)={vdd/2} rise=16
meas tran iavg avg i(vdd) from=t1 to=t2
let idd_ua = -iavg * 1e6
print idd_ua
.endc
.end
