* coupling check case: the buffer output coupled to stage 4 (fails), written for tests/test_coupling.py
.subckt neuron_open VDD VSS IIN EN PBIAS FBI OUT FBO
X0 a1 FBI ns1 VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=2
X1 n3 c3 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.5
X2 b1 FBO VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.12 pd=1.42 as=0.12 ps=1.42 w=0.42 l=2
X3 OUT b1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=0.5
Cw0 OUT n4 1e-24
Cw1 OUT VSS 2.5e-15
.ends neuron_open
