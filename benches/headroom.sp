headroom: synapse output current against the IOUT voltage, codes 1 and 15

* reference and input level
* vin_v is the neuron's input voltage at 18.75 uA and ss_3v0_cold, from signoff sim
* signoff/neuron.toml op --schematic --corner ss_3v0_cold --at iin_ua=18.75 on
* 2026-12-25.
.param iref_ua = 1.25
.param vin_v = 1.257
.csparam iref_a = {iref_ua * 1e-6}
.csparam vin = {vin_v}
.csparam vdd_v = {vdd}

* synapse at code 1, ideal reference sink
xdut vdd 0 iref b0 b1 b2 b3 iout synapse
vdd vdd 0 {vdd}
iref iref 0 dc {iref_ua * 1e-6}
vb0 b0 0 {vdd}
vb1 b1 0 0
vb2 b2 0 0
vb3 b3 0 0
vout iout 0 0

.control
set num_threads=1
let vstep = vdd_v / 500

* unit bias point
* These figures feed the hand estimate of the unit's mismatch (The synapse, Mismatch).
* The @m names are those of the schematic netlist, so this bench must run with
* --schematic while the synapse has a layout.
alter vout dc = $&vin
op
let unit_gm_id = @m.xdut.xmu0_0.msky130_fd_pr__pfet_g5v0d10v5[gm] / abs(@m.xdut.xmu0_0.msky130_fd_pr__pfet_g5v0d10v5[id])
let unit_gds_id = @m.xdut.xmu0_0.msky130_fd_pr__pfet_g5v0d10v5[gds] / abs(@m.xdut.xmu0_0.msky130_fd_pr__pfet_g5v0d10v5[id])
let cascode_gm_id = @m.xdut.xmc0.msky130_fd_pr__pfet_g5v0d10v5[gm] / abs(@m.xdut.xmc0.msky130_fd_pr__pfet_g5v0d10v5[id])
let unit_vsg_v = v(vdd) - v(iref)
let unit_vsd_v = v(vdd) - v(xdut.u0)
let unit_vdsat_v = abs(@m.xdut.xmu0_0.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
let cascode_vsd_v = v(xdut.v0) - v(iout)
print unit_gm_id unit_gds_id cascode_gm_id unit_vsg_v unit_vsd_v unit_vdsat_v cascode_vsd_v

* code 1
* The knee is the highest IOUT voltage where the current is still within 1 % of its
* value at 0.5 V.
dc vout 0 $&vdd_v $&vstep
meas dc i1_lo find i(vout) at=0.5
meas dc i1_in find i(vout) at=$&vin
let lim = 0.99 * i1_lo
meas dc vknee1_v when i(vout)=$&lim cross=last
let e1_pct = 100 * (i1_in / iref_a - 1)
print e1_pct

* code 15
alter vb1 dc = $&vdd_v
alter vb2 dc = $&vdd_v
alter vb3 dc = $&vdd_v
dc vout 0 $&vdd_v $&vstep
meas dc i15_lo find i(vout) at=0.5
meas dc i15_in find i(vout) at=$&vin
let lim = 0.99 * i15_lo
meas dc vknee15_v when i(vout)=$&lim cross=last
let e15_pct = 100 * (i15_in / (15 * iref_a) - 1)
print e15_pct
.endc
.end
