supply: neuron supply current at I_in = 10 uA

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

* fixed 16 us transient
* The times serve both supplies.  They are 32 periods of 2 MHz and 1/200 of one
* period, where 2 MHz is the fi.sp prediction at 5.0 V and 10 uA.  The ring runs
* faster at 3.0 V, and there the step is a larger part of its period.
tran 2.5n 16u 0 2.5n

* mean over 8 whole periods
* If OUT has fewer than 16 rising crossings the measure fails, and that voids the run.
meas tran t1 when v(out)={vdd/2} rise=8
meas tran t2 when v(out)={vdd/2} rise=16
meas tran iavg avg i(vdd) from=t1 to=t2
let idd_ua = -iavg * 1e6
print idd_ua
.endc
.end
