* a capacitor with no value
X0 b a 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
C0 a 0
