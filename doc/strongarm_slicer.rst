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
1.62 V supply, so a standard latch would regenerate in weak inversion. A low-threshold
PMOS is no way out, because ``sky130_fd_pr__pfet_01v8_lvt`` has no model below
L = 0.35 um.

.. list-table:: Sizes
   :header-rows: 1

   * - Group
     - Devices
     - W x fingers (um)
     - L (um)
     - Flavour
   * - input
     - input pair, each side
     - 1.6 x 5
     - 0.15
     - lvt
   * - tail
     - clocked tail, one finger a side
     - 1.6 x 2
     - 0.15
     - standard
   * - latch_n
     - latch NMOS
     - 1.6
     - 0.15
     - lvt
   * - latch_p
     - latch PMOS
     - 0.72
     - 0.15
     - standard
   * - precharge
     - P, Q, X, Y precharge
     - 0.72
     - 0.15
     - standard
   * - buffer_n, buffer_p
     - X and Y inverters
     - 0.42, 0.72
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

The netlist writer gives each finger its own instance (``W`` a finger, ``m`` the
count), as the layout extracts, because the models pick their size bin from ``W``.
The 0.72 um PMOS widths are the smallest that give every strip of those devices two
contacts (case F11).

Layout
------

The generator paints the devices itself, so that devices in series share their
diffusion. Each half of the core is one diffusion row: from the outer end, the VSS
strip, the tail finger, then the five input fingers with TAIL and P strips in turn,
and the latch NMOS on the last P strip, so that P runs between the pair and the latch
without a wire. X is the inner end of the row. The PMOS row above holds, from the outer
end, the precharge of P, the latch PMOS on the latch NMOS's gate line, the precharge of
X and the buffer PMOS on the buffer NMOS's gate line. Its P strip sits over a P strip of
the core, so P goes straight up in metal 1.

The output latch sits on the centre line: the keeper and pull-down NMOS in the core
row, the two pull-downs sharing the ground strip, and the keeper PMOS over the keeper
NMOS in the PMOS row. The X and Y inverters sit between it and the core, so SX reaches
the pull-down gate in about 2 um. The cross-coupling of X and Y runs in metal 2 under
the core, the two halves at different heights, and each half's keeper gate line
crosses to the far output in metal 2 beside the core. The TAIL, X, P and SX strips,
the tail's ground strip and the ground strips of the pull-downs are strapped in metal 1
with contacts along their whole length; the supply strips of the PMOS row reach the VDD
rail in local interconnect. The P straps run beside the TAIL straps and couple P to TAIL by 1.4 fF, but P
in local interconnect alone, with half that coupling, was 10 ps slower at ss_cold
(commit 5ff7ca0 in the table below).

The TAIL halves join in metal 3 under the core. Substrate taps run under the core and
over the n-well, the n-well tap sits over the PMOS row, and every port is labelled on
metal in the top cell. P, Q, X, Y, SX and SY carry labels too, not ports, so that the
benches can probe them. The block is
14.87 um by 7.23 um, 111.2 um2 in the sign-off run of commit 27a2067.

Results
-------

The figures below come from ``signoff run signoff/strongarm_slicer.toml`` at commit
27a2067. DRC, LVS and extraction pass, the energy row holds at every corner, and the
delay row misses at ss_cold and ss_hot. The delay row is listed in ``signoff/pending``.
The allocation for the core without trim is 400 ps at every corner and 185 fJ at
ff_hot.

.. list-table:: Extracted block, worst value at each corner
   :header-rows: 1

   * - Row
     - Limit
     - Allocation
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - delay, tdec_ps (1 mV past the trip point)
     - at most 500 ps
     - 400 ps
     - 364
     - 605
     - 523
     - 269
   * - energy, decision_fj (PRBS7)
     - at most 250 fJ
     - 185 fJ at ff_hot
     - 150
     - 111
     - 130
     - 220
   * - tdec_10mv_ps
     -
     -
     - 302
     - 446
     - 420
     - 233
   * - tdec_100mv_ps
     -
     -
     - 268
     - 394
     - 369
     - 207
   * - trip_mv
     -
     -
     - 0.65
     - 0.40
     - 0.56
     - 1.47

Against the first layout (sizes f0f1e87, layout d4d7971) the block is 47 ps faster at
tt, 52 ps at ss_hot and 43 ps at ff_hot, and draws 23 fJ less at ff_hot, but only
10 ps faster at ss_cold. It sits 205 ps over the allocation at ss_cold and 35 fJ over
it at ff_hot. The schematic of the same sizes gives 232, 368, 343 and 176 ps
at tt, ss_cold, ss_hot and ff_hot, and 169 fJ at ff_hot (``bin/feltslicer bench`` without
``--netlist``, commit 2cf6a2e), so the layout still costs about 1.7 times the
schematic's delay at every corner.

.. list-table:: Delay by stage, slowest 1 mV decision, extracted block (ps)
   :header-rows: 1

   * - Figure
     - Crossing
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - t_pq_ps
     - P or Q falls
     - 55
     - 71
     - 75
     - 46
   * - t_xy_ps
     - X or Y falls
     - 114
     - 170
     - 178
     - 87
   * - t_buffer_ps
     - SX or SY rises
     - 221
     - 395
     - 320
     - 157
   * - t_first_ps
     - first of OUT and OUTB
     - 269
     - 460
     - 398
     - 196
   * - t_last_ps
     - last of OUT and OUTB, the decision's tdec_ps
     - 364
     - 605
     - 523
     - 269

The delay bench times each stage from the CLK rising VDD/2 crossing that starts the
decision. On the extracted netlist each net is probed at the node that carries its
name, which is one point of its RC network. At 1 mV, X and Y first fall together, so
``t_xy_ps`` marks the common-mode fall and most of ``t_buffer_ps - t_xy_ps`` is
regeneration. That interval takes 225 ps at ss_cold against 107 ps on the schematic.

Where the time goes
-------------------

Scratch runs of ``bin/feltslicer bench delay --corner ss_cold`` on copies of the
extracted netlist of commit 27a2067 with parts of the wiring taken out (not kept as
benches) show where the layout's time goes.

.. list-table::
   :header-rows: 1

   * - Netlist
     - tdec_ps at ss_cold
   * - as extracted
     - 605
   * - every wiring resistance shorted
     - 543
   * - capacitance on X and Y taken out
     - 467
   * - only the 0.69 fF between X and Y taken out
     - 539
   * - capacitance on SX, SY, OUT and OUTB taken out
     - 536
   * - all wiring taken out
     - 364

X and Y carry about 3 fF of wiring each, which costs about 140 ps, and almost half of
that is the 0.69 fF between them, which counts twice in the differential mode. The
inverter and output latch nets cost about 70 ps and the wiring resistance about
60 ps. With all wiring taken out the netlist gives the schematic's delay. The
devices on X load it with 7.6 fF (``estimate::caps`` on the schematic), so every
femtofarad of wiring on X costs about 40 ps at ss_cold. The largest parts are the metal 2 crossings, each about 6 um long because
the inverters and the output latch sit between X and Y, and the latch gate lines,
which run beside the X and Y straps from under the core up to the PMOS row.

Floorplans tried
----------------

Each variant was built with the generator at the sizes shown, extracted with ``signoff
extract``, and measured with ``bin/feltslicer bench delay --corner ss_cold`` (scratch
runs, not kept). The wiring figures are the sums of the extracted capacitors on X and
between X and Y. Where the two signs differ, both are given.

.. list-table::
   :header-rows: 1

   * - Floorplan
     - X wiring (fF)
     - X to Y (fF)
     - tdec_ps at ss_cold
   * - first layout, sizes f0f1e87 (sign-off run of f0f1e87)
     - 3.6
     - 0.46
     - 615
   * - stacked rows, crossings at two heights between the core and the PMOS row,
       inverters on the centre line, output latch in two rows above the VDD rail,
       first sizes of this issue
     - 2.5
     - 0.66
     - 640 and 675
   * - the same revised (P in metal 2 over the core, inverter gate fed low), 1.6 um
       latch NMOS and 0.65 um PMOS
     - 2.6
     - 0.59
     - 599 and 613
   * - one crossing over the core and one under it
     - 2.6 and 2.4 (X, Y)
     - 0.33
     - 660 and 549
   * - both crossings under the core, 0.45 um apart
     - 2.5
     - 0.46
     - 571 and 602
   * - output latch on the centre line, 1.6 um latch NMOS and 0.65 um PMOS
     - 3.0
     - 0.69
     - 583 and 611
   * - the same with the P strips in local interconnect only (commit 5ff7ca0)
     - 2.9
     - 0.69
     - 621
   * - the same with P strapped, 0.72 um PMOS (commit 27a2067)
     - 3.0
     - 0.69
     - 577 and 605
   * - the same, crossings 0.9 um apart
     - 2.9
     - 0.50
     - 556 and 605

Moving the crossings apart or to opposite sides of the core cuts the coupling between
X and Y, but the two halves then see different wiring and the worst sign gets slower.
The next step is a floorplan with X and Y close together, the inverters and output
latch moved off the line between them, and the latch gate contacts next to the
crossing, so that the crossings shrink from about 6 um to about 1 um.

Sizes tried on the centre-line floorplan (scratch builds around commit 5ff7ca0, same
bench, energy from ``bin/feltslicer bench energy --corner ff_hot``): 0.72 um PMOS,
605 ps and 220 fJ; a 1.0 um latch PMOS, 609 ps; a 2.0 um pair, tail and latch NMOS,
587 ps and 245 fJ; a low-threshold tail, 601 ps. None of them moves the delay by more
than 20 ps, and the largest spends most of the energy margin.

The tail
--------

The tail is 1.6 um a side at the minimum length. A tail that sets the integration
current was studied on the schematic with the 1.6 um by 5 pair (``bin/feltslicer bench``
on scratch netlists, 88 runs). Only a longer tail made the delay follow the tail
length: at 1.6 um and L = 0.25 um, doubling the length slowed the decision at ss_cold by
12.8% against 1.7% for the first tail, and t_int grew 1.4 to 1.7 times. It did not make
t_int depend less on the input common mode (4.8 times its 0.9 V value at 0.6 V, against
5.6). After extraction it gave 628 ps at ss_cold and 559 ps at ss_hot (the layout of
commit 2cf6a2e with the longer tail, scratch bench runs) against 615 and 526 ps in the
sign-off run of that commit. So the tail stays at 0.15 um.

The tail_length fault doubles ``tail_l`` in the sizes reader. On the extracted block
it takes the delay at ss_cold from 605 to 627 ps, 3.6% (scratch
``bin/feltslicer bench delay --corner ss_cold`` on the patched and rebuilt copy of
commit 27a2067).

.. list-table:: Delay at tt against the input common mode, extracted block (ps)
   :header-rows: 1

   * - Common mode (V)
     - 0.6
     - 0.7
     - 0.8
     - 0.9
     - 1.0
     - 1.1
     - 1.2
     - 1.3
     - 1.4
     - 1.5
   * - before, layout d4d7971 and sizes f0f1e87
     - failed
     - 645
     - 466
     - 411
     - 392
     - 386
     - 386
     - 389
     - 395
     - 401
   * - after, commit 27a2067
     - failed
     - 574
     - 409
     - 364
     - 356
     - 354
     - failed
     - failed
     - failed
     - failed

The table comes from ``tools/cmsweep --corner tt`` on the two extracted netlists; a
point marked failed had reported decisions that did not flip. At 0.6 V neither block
decides within the cycle. From 1.2 V up, every reported decision of one sign of the new
block stayed on the other side, although it lay 1 mV past the trip point that the bench
found by single steps from rest (2 mV at 1.2 V); the first block decided there. The
delay bench runs at 0.9 V, where every decision of the sign-off run flips, but the range
above 1.1 V is a regression of this floorplan and is not explained yet. The stretch rows
cm_low and cm_high wait for their own bench (``brief:bench:cmrange``).

Hand checks
-----------

``tests/estimate.test`` holds three figures of the extracted block at tt to a hand
calculation from the node capacitances in the extracted netlist and the device
currents of one operating-point run (``make test`` at commit 8471be0, the layout and
sizes of commit 27a2067).

.. list-table::
   :header-rows: 1

   * - Figure
     - Simulated
     - By hand
     - Ratio (0.7 to 1.4)
   * - energy per decision
     - 149.7 fJ
     - 150.6 fJ
     - 0.99
   * - delay at 100 mV
     - 267.6 ps
     - 220.3 ps
     - 1.21
   * - output stage, ``t_last_ps - t_buffer_ps``
     - 142.5 ps
     - 143.6 ps
     - 0.99

The output stage estimate is the pull-down discharging OUTB and its 5 fF against the
keeper PMOS that still holds it, then the keeper PMOS charging OUT, each with half the
ramp of the stage before. Its parts agree less well than the sum: the pull-down reads
48 ps against 61 ps by hand and the keeper 95 ps against 83 ps, because OUTB stays at
0.2 to 0.3 V while its own keeper fights until OUT has risen. The delay estimate at
100 mV leaves out wiring resistance and the coupling between X and Y.

Planted faults
--------------

.. list-table::
   :header-rows: 1

   * - Fault
     - Patch
     - Must fail
     - Result
   * - output_short
     - ``tests/faults/output_short.patch``, a metal 3 strap from the OUTB column to the
       OUT column
     - lvs
     - caught
   * - tail_length
     - ``tests/faults/tail_length.patch``, the sizes reader doubles ``tail_l``
     - spec:delay
     - not caught, because the delay row already fails without it; 627 ps at ss_cold
       with the fault against 605 ps without
