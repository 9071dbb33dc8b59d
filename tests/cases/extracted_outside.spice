* extracted reader case: a capacitor after .ends on line 6 (fails), written for tests/test_extracted.py
.subckt cell IN OUT VDD VSS
X0 OUT IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
C0 IN OUT 1e-15
.ends cell
C1 OUT VSS 1e-15
