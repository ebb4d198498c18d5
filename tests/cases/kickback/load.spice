* stub block with 50 fF from each pin to VSS and no kick: the pins follow
* each data step in about 50 ps, all of it outside the windows
.subckt strongarm_slicer INP INN VCM CLK POL OUT OUTB VDD VSS
CLOADP INP VSS 50f
CLOADN INN VSS 50f
BOUT OUT VSS V = v(INP, INN) > 0 ? v(VDD, VSS) : 0
BOUTB OUTB VSS V = v(INP, INN) > 0 ? 0 : v(VDD, VSS)
.ends strongarm_slicer
