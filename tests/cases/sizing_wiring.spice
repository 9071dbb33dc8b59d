* sizing case: an extracted neuron with hand-chosen wiring capacitors, written for tests/test_sizing.py
.subckt neuron VDD VSS IIN EN OUT
X0 a1 fb ns1 VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=2
X1 n1 c1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.5
Cw0 a1 VSS 2e-15
Cw1 a1 c1 1f
Cw2 a2 VDD 3e-15
Cw3 EN a3 2.5e-15
Cw4 a4 a5 1e-15
Cw5 a5 VSS 0.5f
Cw6 c2 VSS 1e-15
Cw7 c3 VSS 1e-15
Cw8 c4 VSS 1e-15
Cw9 c5 n4 1e-15
Cw10 n1 VSS 0.2f
Cw11 n2 VSS 0.2f
Cw12 n3 VSS 0.2f
Cw13 fb VDD
+ 8.4e-15
Cw14 EN VSS 50f
.ends neuron
