* extracted reader case: the value 3.2x on line 5 has no known prefix (fails), written for tests/test_extracted.py
.subckt cell IN OUT VDD VSS
X0 OUT IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
C0 IN OUT 1e-15
C1 OUT VSS 3.2x
.ends cell
