* stub block with coupling capacitors and bias resistors ahead of an ideal
* comparator 2.5 mV low: it follows +-5 mV data that alternate about zero
* at the coupled nodes, and not data that alternate about -5 mV
.subckt strongarm_slicer INP INN VCM CLK POL OUT OUTB VDD VSS
CCP CINP INP 1p
CCN CINN INN 1p
RBP CINP VCM 1G
RBN CINN VCM 1G
BOUT OUT VSS V = v(CINP, CINN) > -2.5m ? v(VDD, VSS) : 0
BOUTB OUTB VSS V = v(CINP, CINN) > -2.5m ? 0 : v(VDD, VSS)
.ends strongarm_slicer
