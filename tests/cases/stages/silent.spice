* behavioural slicer whose outputs never move
.subckt strongarm_slicer INP INN VCM CLK POL OUT OUTB VDD VSS

* front end: coupling, bias to VCM and the polarity swap
CCP INP CINP 1p
CCN INN CINN 1p
RBP VCM CINP 300k
RBN VCM CINN 300k
BGP GP VSS V='v(POL) > v(VDD)/2 ? v(CINN) : v(CINP)'
BGN GN VSS V='v(POL) > v(VDD)/2 ? v(CINP) : v(CINN)'

* outputs that never move
BX X VSS V='v(VDD)*(1 - v(CLK)/v(VDD)*0.5)'
BY Y VSS V='v(VDD)*(1 - v(CLK)/v(VDD)*0.5)'
BSX SX VSS V='v(VDD) - v(X)'
BSY SY VSS V='v(VDD) - v(Y)'
ROUT OUT VSS 10k
ROUTB OUTB VDD 10k
RP P VDD 1k
RQ Q VDD 1k
.ends
