* two devices and three wiring capacitors, for the capacitance sums
.subckt small A B VDD VSS
X0 B A VSS VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X1 B A VDD VDD sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.15
C0 A VSS 1f
C1 B__piece VSS 0.5f
C2 A B 2e-16
R0 B B__piece 12.5
.ends small
