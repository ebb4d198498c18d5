* behavioural slicer whose outputs never move
.subckt strongarm_slicer INP INN CLK OUT OUTB VDD VSS
BX X VSS V='v(VDD)*(1 - v(CLK)/v(VDD)*0.5)'
BY Y VSS V='v(VDD)*(1 - v(CLK)/v(VDD)*0.5)'
BSX SX VSS V='v(VDD) - v(X)'
BSY SY VSS V='v(VDD) - v(Y)'
ROUT OUT VSS 10k
ROUTB OUTB VDD 10k
RP P VDD 1k
RQ Q VDD 1k
.ends
