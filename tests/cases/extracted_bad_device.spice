* extracted reader case: a device on line 4 with a model outside the PDK (fails), written for tests/test_extracted.py
.subckt cell IN OUT VDD VSS
X0 OUT IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
X1 OUT IN VDD VDD pmos w=2 l=0.5
.ends cell
