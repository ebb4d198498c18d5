* a low-threshold device
X0 b a 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
