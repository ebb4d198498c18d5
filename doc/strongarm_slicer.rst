strongarm_slicer
================

``strongarm_slicer`` is the first block of feltslicer: a clocked StrongARM comparator
with buffered outputs and an output latch that holds the decision for a whole cycle. In
this first form the input pins drive the pair directly. The coupling network,
polarity multiplexer, trim fingers and calibration come in later parts and add pins.

Circuit
-------

While CLK is low, four PMOS devices precharge the integration nodes P and Q and the
latch outputs X and Y to VDD. When CLK rises the tail turns on and the input pair
discharges P and Q at rates set by INP and INN. Once P and Q have fallen by about an
NMOS threshold, the latch NMOS pair starts to pull X and Y down, and once X and Y have
fallen by about a PMOS threshold the cross-coupled PMOS pair joins in and the latch
regenerates. X falls when INP is above INN.

X and Y each drive an inverter (SX and SY). An output latch driven straight from X and
Y loads them differently depending on the value it holds, and a NAND SR latch built that
way showed an 18 mV hysteresis on the schematic (case F1 of ``doc/design_review.rst``).
Behind the inverters, SX pulls OUTB down and SY pulls OUT down, and a cross-coupled
keeper pair flips the other output and holds both through the precharge phase. OUT is 1
after a decision with INP above INN.

.. list-table:: Ports
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - INP, INN
     - in
     - differential input, common mode 0.9 V in the benches
   * - CLK
     - in
     - evaluates while high, 500 MHz in the benches
   * - OUT, OUTB
     - out
     - decision, held until the next one; 5 fF load each in the benches
   * - VDD, VSS
     - supply
     - 1.62 to 1.98 V and ground

The sizes live in ``design/strongarm_slicer/sizes.txt``, which both the netlist writer
(``bin/feltslicer netlist``) and the Magic layout generator (``layout/``) read. Widths are
per finger. Groups marked lvt use ``sky130_fd_pr__nfet_01v8_lvt``, because at ss_cold
the sum of the standard NMOS and PMOS thresholds is above the 1.62 V supply and the
latch regenerates in weak inversion.

.. list-table:: Sizes
   :header-rows: 1

   * - Group
     - Devices
     - W x fingers (um)
     - L (um)
     - Flavour
   * - input
     - input pair
     - 2.0 x 4
     - 0.15
     - lvt
   * - tail
     - clocked tail
     - 2.0 x 2
     - 0.15
     - standard
   * - latch_n
     - latch NMOS
     - 1.0
     - 0.15
     - lvt
   * - latch_p
     - latch PMOS
     - 0.42
     - 0.15
     - standard
   * - precharge
     - P, Q, X, Y precharge
     - 0.6
     - 0.15
     - standard
   * - buffer_n, buffer_p
     - X and Y inverters
     - 0.42, 0.8
     - 0.15
     - lvt NMOS
   * - pull_n
     - output pull-downs
     - 1.5
     - 0.15
     - standard
   * - keeper_n, keeper_p
     - output keeper
     - 0.42, 1.5
     - 0.15
     - standard

Layout
------

The layout generator places the tail on the centre line, the input pair with one dummy
at each end, then the latch, precharge, buffers and output latch, each mirrored about
the centre line. X and Y, and SX and SY, cross the centre with the same wiring on both
sides. Metal 4 and 5 are left free for the coupling capacitors. Every port is labelled
on metal in the top cell.

Results
-------

Figures are filled in from the sign-off run named below.
