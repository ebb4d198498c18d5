* stub block whose outputs never part, so no decision is made
.subckt strongarm_slicer INP INN VCM CLK POL OUT OUTB VDD VSS
CKICK INP CLK 0.05f
ROUT OUT VSS 1k
ROUTB OUTB VSS 1k
.ends strongarm_slicer
