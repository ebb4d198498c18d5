* stub block with 2 mV of offset after the polarity swap, as in the pair,
* so its trip point on the selected signal is +2 mV in both polarities
.subckt strongarm_slicer INP INN VCM CLK POL OUT OUTB VDD VSS
RCINP CINP VCM 1k
RCINN CINN VCM 1k
RGP GP CINP 1k
RGN GN CINN 1k
BX X VSS V = (v(POL) > 0.9 ? v(INN, INP) : v(INP, INN)) > 2m ? 0 : v(VDD, VSS)
BY Y VSS V = (v(POL) > 0.9 ? v(INN, INP) : v(INP, INN)) > 2m ? v(VDD, VSS) : 0
BOUT OUT VSS V = v(Y, VSS)
BOUTB OUTB VSS V = v(X, VSS)
.ends strongarm_slicer
