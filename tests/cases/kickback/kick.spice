* stub block that couples the clock into INP through 0.05 fF: its edges
* push 1k*0.05f*vdd/edge, 3.0 mV at tt, through each pin's 1 kOhm; the
* 2 fF on each pin keeps the node from ringing in the integration and
* settles in 2 ps
.subckt strongarm_slicer INP INN VCM CLK POL OUT OUTB VDD VSS
CKICK INP CLK 0.05f
CPINP INP VSS 2f
CPINN INN VSS 2f
BOUT OUT VSS V = v(INP, INN) > 0 ? v(VDD, VSS) : 0
BOUTB OUTB VSS V = v(INP, INN) > 0 ? 0 : v(VDD, VSS)
.ends strongarm_slicer
