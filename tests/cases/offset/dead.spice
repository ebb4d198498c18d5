* stub block whose latch never parts X and Y, so no trial goes high
.subckt strongarm_slicer INP INN VCM CLK POL OUT OUTB VDD VSS
RCINP CINP VCM 1k
RCINN CINN VCM 1k
RGP GP CINP 1k
RGN GN CINN 1k
RX X VDD 1k
RY Y VDD 1k
ROUT OUT VSS 1k
ROUTB OUTB VSS 1k
.ends strongarm_slicer
