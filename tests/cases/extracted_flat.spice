* extracted reader case: a flat cell with every value form and continued lines (reads), written for tests/test_extracted.py
.subckt cell IN OUT VDD VSS
X0 OUT IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.29 pd=2.58
+ as=0.29 ps=2.58 w=1 l=0.5
X1 OUT IN VDD VDD
+ sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5

* coupling capacitors
C0 IN OUT 1.5F
C1 IN VSS 2MEG
C2 OUT VSS 3meg
C3 IN VDD -4e-18
C4 OUT VDD 2fF
C5 IN a_12_34#
+ 7.5e-16
C6 OUT VSS 3M
C7 IN VSS 1mil
C8 OUT VDD .5a
.ends cell
