* behavioural slicer whose P and Q never leave VDD
.subckt strongarm_slicer INP INN VCM CLK POL OUT OUTB VDD VSS

* front end: coupling, bias to VCM and the polarity swap
CCP INP CINP 1p
CCN INN CINN 1p
RBP VCM CINP 300k
RBN VCM CINN 300k
BGP GP VSS V='v(POL) > v(VDD)/2 ? v(CINN) : v(CINP)'
BGN GN VSS V='v(POL) > v(VDD)/2 ? v(CINP) : v(CINN)'

.model sample sw vt=0.9 vh=0.1 ron=1k roff=1e12

* decision tracked while CLK is high and held while it is low
BSIGN sign VSS V='0.5 + 0.5*tanh((v(GP) - v(GN))/10u)'
SSAMPLE sign held CLK VSS sample
CHELD held VSS 10f

* latch, buffers and output stage
BX X VSS V='v(VDD)*(1 - v(CLK)/v(VDD)*v(held))'
BY Y VSS V='v(VDD)*(1 - v(CLK)/v(VDD)*(1 - v(held)))'
BSX SX VSS V='v(VDD) - v(X)'
BSY SY VSS V='v(VDD) - v(Y)'
BOUT drive VSS V='v(VDD)*v(held)'
BOUTB driveb VSS V='v(VDD)*(1 - v(held))'
ROUT drive OUT 10k
ROUTB driveb OUTB 10k

RP P VDD 1k
RQ Q VDD 1k
.ends
