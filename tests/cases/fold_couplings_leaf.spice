* a small leaf in the form signoff extract writes, for tests/test_fold_couplings.py
.subckt leaf VDD VSS A B
X0 A B VSS VSS sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.15
Rfloat0 net_1 0 1e15
C0 A VSS 2e-15
C1 A B 5e-17
C2 A VDD 3e-17
C3 B VSS 1e-15
C4 A net_1 2e-17
C5 B net_1 4e-16
C6 VDD VSS 1e-14
.ends leaf
