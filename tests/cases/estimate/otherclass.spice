* a device of another voltage class
X0 b a 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
