* behavioural slicer whose outputs move more slowly with POL high
.subckt strongarm_slicer INP INN VCM CLK POL OUT OUTB VDD VSS
.param straight=10k
.param crossed=20k

* front end: coupling, bias to VCM and the polarity swap
CCP INP CINP 1p
CCN INN CINN 1p
RBP VCM CINP 300k
RBN VCM CINN 300k
BGP GP VSS V='v(POL) > v(VDD)/2 ? v(CINN) : v(CINP)'
BGN GN VSS V='v(POL) > v(VDD)/2 ? v(CINP) : v(CINN)'

.model sample sw vt=0.9 vh=0.1 ron=1k roff=1e12
.model select sw vt=0.9 vh=0.1 ron=1 roff=1e12

* decision tracked while CLK is high and held while it is low
BSIGN sign VSS V='0.5 + 0.5*tanh((v(GP) - v(GN))/10u)'
SSAMPLE sign held CLK VSS sample
CHELD held VSS 10f

* latch, buffers and output stage; POL picks the output resistor
BX X VSS V='v(VDD)*(1 - v(CLK)/v(VDD)*v(held))'
BY Y VSS V='v(VDD)*(1 - v(CLK)/v(VDD)*(1 - v(held)))'
BSX SX VSS V='v(VDD) - v(X)'
BSY SY VSS V='v(VDD) - v(Y)'
BP P VSS V='v(VDD)*(1 - 0.9*v(CLK)/v(VDD))'
BQ Q VSS V='v(VDD)*(1 - 0.9*v(CLK)/v(VDD))'
BOUT drive VSS V='v(VDD)*v(held)'
BOUTB driveb VSS V='v(VDD)*(1 - v(held))'
BNOT polb VSS V='v(VDD) - v(POL)'
SOUTS drive straight_out polb VSS select
SOUTC drive crossed_out POL VSS select
ROUTS straight_out OUT {straight}
ROUTC crossed_out OUT {crossed}
SOUTBS driveb straight_outb polb VSS select
SOUTBC driveb crossed_outb POL VSS select
ROUTBS straight_outb OUTB {straight}
ROUTBC crossed_outb OUTB {crossed}
.ends
