op: the neuron at its bias point; small-signal values of ring stage 1 and the load on node n1
* Used by jujgen.sizing (python -m jujgen.sizing); not a signoff row.
* I_in = iin_ua (uA) from its own supply node vb, so that it is not counted in VDD's current.
* In .op an odd ring has one DC solution: every ring node at the stage's trip point.
* Device values are BSIM4 operating-point values of the kit's inner device
* m.xdut.x<NAME>.msky130_fd_pr__<n|p>fet_g5v0d10v5 (needs signoff sim --schematic).
*
* Printed, each once (C in fF, g in uS, I in uA, V in V):
* | figure | what |
* |---|---|
* | vtrip_v | v(n1): the ring node at its DC point, the stage's trip voltage |
* | vns_v, vps_v | v(ns1), v(ps1): the starve nodes of stage 1 |
* | vdd_v | the supply |
* | vin_v | v(IIN): the input diode's gate, the voltage the synapse's output sees |
* | id_mn1_ua | current through stage 1 at the trip point |
* | id_mnm_ua, id_mpd_ua | bias branch: the nfet mirror output and the pfet diode |
* | gm_mn1_us, gmb_mn1_us, gds_mn1_us, and mp1 | stage 1 inverter devices |
* | gm_mns1_us, gds_mns1_us, gm_mps1_us, gds_mps1_us | stage 1 starve devices |
* | cg_mn2_ff, cg_mp2_ff | gate of stage 2 on n1: cgg + cgso + cgdo + cgbo |
* | cd_mn1_ff, cd_mp1_ff | drain of stage 1 on n1: cdd + cgdo + capbd |
* | cns_ff | node ns1: drain of MNS1 (cdd + cgdo + capbd) + source of MN1 (css + cgso + capbs) |
* | cps_ff | node ps1: the same for MPS1 and MP1 |
* | cbuf_ff | the buffer's input gates on fb (MBN1, MBP1: cgg + cgso + cgdo + cgbo), the one extra ring load |
.param iin_ua = 5
xdut vdd 0 iin out neuron
vdd vdd 0 {vdd}
vsrc vb 0 {vdd}
iin vb iin dc {iin_ua*1e-6}
cout out 0 50f
.control
set num_threads=1
op
let vtrip_v = v(xdut.n1)
let vns_v = v(xdut.ns1)
let vps_v = v(xdut.ps1)
let vdd_v = v(vdd)
let vin_v = v(iin)
let id_mn1_ua = 1e6*@m.xdut.xmn1.msky130_fd_pr__nfet_g5v0d10v5[id]
let id_mnm_ua = 1e6*@m.xdut.xmnm.msky130_fd_pr__nfet_g5v0d10v5[id]
let id_mpd_ua = 1e6*@m.xdut.xmpd.msky130_fd_pr__pfet_g5v0d10v5[id]
let gm_mn1_us = 1e6*@m.xdut.xmn1.msky130_fd_pr__nfet_g5v0d10v5[gm]
let gmb_mn1_us = 1e6*@m.xdut.xmn1.msky130_fd_pr__nfet_g5v0d10v5[gmbs]
let gds_mn1_us = 1e6*@m.xdut.xmn1.msky130_fd_pr__nfet_g5v0d10v5[gds]
let gm_mp1_us = 1e6*@m.xdut.xmp1.msky130_fd_pr__pfet_g5v0d10v5[gm]
let gmb_mp1_us = 1e6*@m.xdut.xmp1.msky130_fd_pr__pfet_g5v0d10v5[gmbs]
let gds_mp1_us = 1e6*@m.xdut.xmp1.msky130_fd_pr__pfet_g5v0d10v5[gds]
let gm_mns1_us = 1e6*@m.xdut.xmns1.msky130_fd_pr__nfet_g5v0d10v5[gm]
let gds_mns1_us = 1e6*@m.xdut.xmns1.msky130_fd_pr__nfet_g5v0d10v5[gds]
let gm_mps1_us = 1e6*@m.xdut.xmps1.msky130_fd_pr__pfet_g5v0d10v5[gm]
let gds_mps1_us = 1e6*@m.xdut.xmps1.msky130_fd_pr__pfet_g5v0d10v5[gds]
let cg_mn2_ff = 1e15*(@m.xdut.xmn2.msky130_fd_pr__nfet_g5v0d10v5[cgg] + @m.xdut.xmn2.msky130_fd_pr__nfet_g5v0d10v5[cgso] + @m.xdut.xmn2.msky130_fd_pr__nfet_g5v0d10v5[cgdo] + @m.xdut.xmn2.msky130_fd_pr__nfet_g5v0d10v5[cgbo])
let cg_mp2_ff = 1e15*(@m.xdut.xmp2.msky130_fd_pr__pfet_g5v0d10v5[cgg] + @m.xdut.xmp2.msky130_fd_pr__pfet_g5v0d10v5[cgso] + @m.xdut.xmp2.msky130_fd_pr__pfet_g5v0d10v5[cgdo] + @m.xdut.xmp2.msky130_fd_pr__pfet_g5v0d10v5[cgbo])
let cd_mn1_ff = 1e15*(@m.xdut.xmn1.msky130_fd_pr__nfet_g5v0d10v5[cdd] + @m.xdut.xmn1.msky130_fd_pr__nfet_g5v0d10v5[cgdo] + @m.xdut.xmn1.msky130_fd_pr__nfet_g5v0d10v5[capbd])
let cd_mp1_ff = 1e15*(@m.xdut.xmp1.msky130_fd_pr__pfet_g5v0d10v5[cdd] + @m.xdut.xmp1.msky130_fd_pr__pfet_g5v0d10v5[cgdo] + @m.xdut.xmp1.msky130_fd_pr__pfet_g5v0d10v5[capbd])
let cns_ff = 1e15*(@m.xdut.xmns1.msky130_fd_pr__nfet_g5v0d10v5[cdd] + @m.xdut.xmns1.msky130_fd_pr__nfet_g5v0d10v5[cgdo] + @m.xdut.xmns1.msky130_fd_pr__nfet_g5v0d10v5[capbd] + @m.xdut.xmn1.msky130_fd_pr__nfet_g5v0d10v5[css] + @m.xdut.xmn1.msky130_fd_pr__nfet_g5v0d10v5[cgso] + @m.xdut.xmn1.msky130_fd_pr__nfet_g5v0d10v5[capbs])
let cps_ff = 1e15*(@m.xdut.xmps1.msky130_fd_pr__pfet_g5v0d10v5[cdd] + @m.xdut.xmps1.msky130_fd_pr__pfet_g5v0d10v5[cgdo] + @m.xdut.xmps1.msky130_fd_pr__pfet_g5v0d10v5[capbd] + @m.xdut.xmp1.msky130_fd_pr__pfet_g5v0d10v5[css] + @m.xdut.xmp1.msky130_fd_pr__pfet_g5v0d10v5[cgso] + @m.xdut.xmp1.msky130_fd_pr__pfet_g5v0d10v5[capbs])
let cbuf_ff = 1e15*(@m.xdut.xmbn1.msky130_fd_pr__nfet_g5v0d10v5[cgg] + @m.xdut.xmbn1.msky130_fd_pr__nfet_g5v0d10v5[cgso] + @m.xdut.xmbn1.msky130_fd_pr__nfet_g5v0d10v5[cgdo] + @m.xdut.xmbn1.msky130_fd_pr__nfet_g5v0d10v5[cgbo] + @m.xdut.xmbp1.msky130_fd_pr__pfet_g5v0d10v5[cgg] + @m.xdut.xmbp1.msky130_fd_pr__pfet_g5v0d10v5[cgso] + @m.xdut.xmbp1.msky130_fd_pr__pfet_g5v0d10v5[cgdo] + @m.xdut.xmbp1.msky130_fd_pr__pfet_g5v0d10v5[cgbo])
print vtrip_v vns_v vps_v vdd_v vin_v
print id_mn1_ua id_mnm_ua id_mpd_ua
print gm_mn1_us gmb_mn1_us gds_mn1_us gm_mp1_us gmb_mp1_us gds_mp1_us
print gm_mns1_us gds_mns1_us gm_mps1_us gds_mps1_us
print cg_mn2_ff cg_mp2_ff cd_mn1_ff cd_mp1_ff cns_ff cps_ff cbuf_ff
.endc
.end
