* a device with no width
X0 b a 0 0 sky130_fd_pr__nfet_01v8 l=0.15
