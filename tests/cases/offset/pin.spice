* stub block with 3 mV of offset on the INP pin, so its trip point on the
* selected signal is +3 mV straight and -3 mV swapped
.subckt strongarm_slicer INP INN VCM CLK POL OUT OUTB VDD VSS
RCINP CINP VCM 1k
RCINN CINN VCM 1k
RGP GP CINP 1k
RGN GN CINN 1k
BX X VSS V = (v(POL) > 0.9 ? v(INN, INP) + 3m : v(INP, INN) - 3m) > 0 ? 0 : v(VDD, VSS)
BY Y VSS V = (v(POL) > 0.9 ? v(INN, INP) + 3m : v(INP, INN) - 3m) > 0 ? v(VDD, VSS) : 0
BOUT OUT VSS V = v(Y, VSS)
BOUTB OUTB VSS V = v(X, VSS)
.ends strongarm_slicer
