* extracted reader case: a second .subckt on line 6, so the netlist is not flat (fails), written for tests/test_extracted.py
.subckt cell IN OUT VDD VSS
X0 OUT IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
C0 IN OUT 1e-15
.ends cell
.subckt inner A B
C0 A B 1e-15
.ends inner
