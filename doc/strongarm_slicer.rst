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
per finger. Groups marked lvt use ``sky130_fd_pr__nfet_01v8_lvt``. At ss_cold the
standard NMOS and PMOS thresholds add up to 1.73 V (``estimate::bias``), above the
1.62 V supply, so a standard latch regenerates in weak inversion.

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
     - 0.42, 0.7
     - 0.15
     - lvt NMOS
   * - pull_n
     - output pull-downs
     - 1.2
     - 0.15
     - lvt
   * - keeper_n, keeper_p
     - output keeper
     - 0.42, 1.0
     - 0.15
     - lvt NMOS

Layout
------

The layout generator places the tail on the centre line, the input pair with one dummy
at each end, then the latch, precharge, buffers and output latch, each mirrored about
the centre line. X and Y, and SX and SY, cross the centre with the same wiring on both
sides. Metal 4 and 5 are left free for the coupling capacitors. Every port is labelled
on metal in the top cell.

Results
-------

The figures below come from ``signoff run signoff/strongarm_slicer.toml`` on the sizes
of commit f0f1e87 and the layout generator of commit d4d7971, made by
``tools/runtimes``. The verdict was SIGNOFF OPEN: DRC, LVS and extraction pass, the
energy row holds at every corner, and the delay row misses at ss_cold and ss_hot after
extraction. The delay row is listed in ``signoff/pending``.

.. list-table:: Extracted block, worst value at each corner
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - delay, tdec_ps (1 mV past the trip point)
     - at most 500 ps
     - 411
     - 615
     - 575
     - 312
   * - energy, decision_fj (PRBS7)
     - at most 250 fJ
     - 177
     - 136
     - 154
     - 243
   * - tdec_10mv_ps
     -
     - 350
     - 513
     - 478
     - 273
   * - tdec_100mv_ps
     -
     - 312
     - 459
     - 425
     - 241
   * - trip_mv
     -
     - -0.39
     - -0.17
     - -0.39
     - -0.66

The area is 249.1 um2 against 2500 um2 for the whole block with its coupling network
and trim. The trip points were within 0.16 mV on the sizes of commit d4d7971, and the
narrower output stage of f0f1e87 moved them by up to 0.7 mV, because the layout's
balance of clock coupling between X and Y was tuned on the earlier sizes.

The schematic of the same sizes, with no wiring, gives 346 ps at ss_cold and 156 fJ at
ff_hot (``bin/feltslicer bench`` without ``--netlist``). The extracted block adds about
270 ps at ss_cold. Scratch runs at ss_cold that took parts out of the extracted netlist,
not kept as benches, showed where it goes: on layout d4d7971 with the sizes before
f0f1e87, the SX/SY wiring cost 66 ps and the remaining 0.46 fF of X-Y coupling 44 ps,
and on layout 4754283 all wiring resistance cost 74 ps. The largest terminal
resistances are the single diffusion cuts of the 0.42 and 0.6 um PMOS strips, 585 Ohm
each. A floorplan with the output stage inside the core rows is the next step.

Delay by stage
--------------

The delay bench also prints where the time of its slowest reported decision goes. It
takes the 1 mV decision with the largest ``tdec_ps`` over both signs and times each
stage from the CLK rising VDD/2 crossing that starts it, so ``t_last_ps`` is that
decision's ``tdec_ps``. On the extracted netlist each net is probed at the node that
carries its name (``v(xdut.p)`` and so on), which is one point of its RC network.

The figures below come from ``bin/feltslicer bench delay --corner tt`` and ``--corner
ss_cold`` on the schematic and ``bin/feltslicer bench delay --corner ss_cold --netlist
build/extracted/strongarm_slicer.spice`` on the layout, all at commit 30bf150.

.. list-table:: First VDD/2 crossing after CLK rises, slowest 1 mV decision (ps)
   :header-rows: 1

   * - Figure
     - Crossing
     - Schematic, tt
     - Schematic, ss_cold
     - Extracted, ss_cold
   * - t_pq_ps
     - P or Q falls
     - 29.9
     - 35.7
     - 87.1
   * - t_xy_ps
     - X or Y falls
     - 63.0
     - 83.5
     - 213.6
   * - t_buffer_ps
     - SX or SY rises
     - 119.8
     - 197.4
     - 384.1
   * - t_first_ps
     - first of OUT and OUTB (the falling one)
     - 151.5
     - 240.7
     - 451.8
   * - t_last_ps
     - last of OUT and OUTB, equal to tdec_ps
     - 219.6
     - 346.4
     - 614.7

At ss_cold the extracted block is 268 ps slower than the schematic, and every stage
takes part: 51 ps up to P and Q, 79 ps from P and Q to X and Y, 57 ps in the buffers,
24 ps in the pull-down and 57 ps in the keeper that flips the second output.

Hand checks
-----------

``tests/estimate.test`` holds two figures of the extracted block at tt to a hand
calculation from the node capacitances in the extracted netlist (run of commit f0f1e87).

.. list-table::
   :header-rows: 1

   * - Figure
     - Simulated
     - By hand
     - Ratio (0.7 to 1.4)
   * - energy per decision
     - 177.4 fJ
     - 160.5 fJ
     - 1.11
   * - delay at 100 mV
     - 312 ps
     - 228 ps
     - 1.37

The delay estimate leaves out resistance and the coupling between X and Y, which the
layout adds. On the schematic the same estimate gives 151 ps against 170 ps.

Planted faults
--------------

.. list-table::
   :header-rows: 1

   * - Fault
     - Patch
     - Must fail
     - Result
   * - output_short
     - ``tests/faults/output_short.patch``, a metal 2 strap from OUT to OUTB
     - lvs
     - caught
   * - tail_length
     - ``tests/faults/tail_length.patch``, the sizes reader doubles ``tail_l``
     - spec:delay
     - not caught yet, because the delay row already fails without it
