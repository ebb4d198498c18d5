strongarm_slicer
================

``strongarm_slicer`` is the first block of feltslicer: a clocked StrongARM comparator
with buffered outputs and an output latch that holds each decision until the next one
(Circuit gives the exception at the trip point), behind a front end that AC-couples the
input pins and can swap them. The trim fingers and calibration come in later parts and
add pins.

Circuit
-------

While CLK is low, four PMOS devices precharge the integration nodes P and Q and the
latch outputs X and Y to VDD. When CLK rises the tail turns on and the input pair
discharges P and Q at rates set by INP and INN. Once P and Q have fallen by about an
NMOS threshold, the latch NMOS pair starts to pull X and Y down, and once X and Y have
fallen by about a PMOS threshold the cross-coupled PMOS pair joins in and the latch
regenerates. X falls when the positive gate GP is above GN.

X and Y each drive an inverter (SX and SY). An output latch driven straight from X and
Y loads them differently depending on the value it holds, and a NAND SR latch built that
way showed an 18 mV hysteresis on the schematic (case F1 of ``doc/design_review.rst``).
Behind the inverters, SX pulls OUTB down and, through an NMOS source follower, lifts OUT
at the same time; SY does the same the other way. The follower takes OUT to about a
threshold below SX, and a cross-coupled keeper pair finishes the swing and holds both
outputs through the precharge phase. A follower can only pull its output up, so an
output that is high is never pulled down through it, and while X and Y fall together
SX and SY normally stay too low to lift an output that is low. OUT is 1 after a
decision with INP above INN and POL low.

OUT and OUTB hold the decision until the next one and are read after the decision
delay. For inputs within some tens of microvolts of the trip point, X and Y stall low
enough to turn on both inverters before they part (case F25 records the stall at
ss_cold). Both pull-downs then conduct against the keeper, and the held output can dip
past VDD/2 during the evaluation before the decision settles. No bench reads the held
output at such inputs (case F29).

.. list-table:: Ports
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - INP, INN
     - in
     - differential input, AC-coupled inside the block; the delay figures hold for
       pins driven from a low-impedance source (Results)
   * - VCM
     - in
     - bias common mode of the pair's gates through the bias resistors, 0.9 V
   * - CLK
     - in
     - evaluates while high, 500 MHz in the benches; the delay figures hold for 30 ps
       edges (Results)
   * - POL
     - in
     - 0 passes INP to the positive side, 1 swaps the inputs
   * - OUT, OUTB
     - out
     - decision, held until the next one, except for inputs at the trip point
       (Circuit); 5 fF load each in the benches
   * - VDD, VSS
     - supply
     - 1.62 to 1.98 V and ground

``feltslicer size`` chooses the pair, latch and tail from the step 2 table and the
design input ``design/strongarm_slicer/design.txt`` (``doc/tool.rst``, Step 3), and
``make`` builds the block from its output, ``build/sizes/strongarm_slicer.txt``. Both the
netlist writer (``bin/feltslicer netlist``) and the Magic layout generator (``layout/``)
read that file, and the committed ``design/strongarm_slicer/sizes.txt`` is a copy of it.
Widths are per finger. Groups marked lvt use ``sky130_fd_pr__nfet_01v8_lvt``. At ss_cold the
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
     - 0.18
     - lvt
   * - tail
     - clocked tail, one finger a side
     - 1.6 x 2
     - 0.15
     - standard
   * - latch_n
     - latch NMOS
     - 1.2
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
     - 0.42, 1.0
     - 0.15
     - lvt NMOS
   * - pull_n
     - output pull-downs
     - 1.2
     - 0.15
     - lvt
   * - follower
     - output followers
     - 0.84
     - 0.15
     - lvt
   * - keeper_n, keeper_p
     - output keeper
     - 0.42, 1.0
     - 0.15
     - lvt NMOS
   * - unit
     - trim unit finger, not drawn yet
     - 0.42
     - 0.35
     - lvt

The netlist writer gives each finger its own instance (``W`` a finger, ``m`` the
count), as the layout extracts, because the models pick their size bin from ``W``.
The 0.72 um PMOS widths are the smallest that give every strip of those devices two
contacts (case F11).

Front end
---------

The pins reach the pair through the front end, as a baseband chain drives the slicer.
Each pin drives the bottom plate of a MIM coupling capacitor (``sky130_fd_pr__cap_mim_m3_1``,
22 by 22 um, about 0.98 pF at tt), whose top plate is the coupled node CINP or CINN. Two
``sky130_fd_pr__res_xhigh_po`` segments in series, 0.35 by 23 um each, bias each coupled
node from VCM. The polarity multiplexer sits between the coupled nodes and the pair's
gates GP and GN, where the common mode is VCM and known. With POL low the straight
switches pass CINP to GP and CINN to GN; with POL high the crossed switches pass CINP to
GN and CINN to GP. Swapping at the input keeps the pair's offset on the same side of
the selected signal in both polarities, as the gm cells of Section 3.4 of
"Energy-Efficient 60GHz Phased-Array Design for Multi-Gb/s Communication Systems" do.
Two small inverters drive the switch gates, POLB for the straight pair and POLD, one
inverter later, for the crossed pair, so both lines see the same driver.

.. list-table:: Front end sizes
   :header-rows: 1

   * - Part
     - Device
     - Size (um)
   * - coupling capacitor, each side
     - ``sky130_fd_pr__cap_mim_m3_1``
     - 22 x 22
   * - bias resistor, each side
     - ``sky130_fd_pr__res_xhigh_po``, two segments in series
     - 0.35 x 23 each
   * - polarity switch, four
     - ``sky130_fd_pr__nfet_03v3_nvt``, drain (gate node) on the shared middle strip
     - 6 x 2 fingers, L 0.5
   * - switch gate inverters, two
     - ``sky130_fd_pr__nfet_01v8``, ``sky130_fd_pr__pfet_01v8``
     - 0.42 and 0.84, L 0.15

Polarity switches
~~~~~~~~~~~~~~~~~

At 0.9 V and a 1.62 V supply both devices of a standard transmission gate sit near
their thresholds, raised by body effect, so the switch is chosen from its resistance at
VCM at every corner. ``bin/feltslicer switches`` holds each candidate between 0.89 and
0.91 V with its gate fully on and writes ``data/strongarm_slicer/switches.csv`` (runs
and method in ``runs/switches.rst``, 8 ngspice runs, 32 s).

.. list-table:: On-resistance at VCM, Ohm (``data/strongarm_slicer/switches.csv``)
   :header-rows: 1

   * - Candidate
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
     - Junction, gate side (fF)
     - Sigma at tt
   * - native 2/0.5
     - 1238
     - 1178
     - 2178
     - 1464
     - 0.79
     - 1.14%
   * - native 4/0.5
     - 606
     - 567
     - 1051
     - 727
     - 1.51
     - 0.64%
   * - native 4.5/0.5 x 2
     - 266
     - 250
     - 460
     - 319
     - 1.41
     - 0.64% (one draw a switch, see below)
   * - native 6/0.5 x 2 (chosen)
     - 195
     - 184
     - 334
     - 233
     - 1.86
     - 0.72%
   * - standard gate, nfet 4/0.15 and pfet 8/0.15
     - 1814
     - 253396
     - 3084
     - 438
     - 5.00
     - 5.76%
   * - low-threshold gate, nfet 4/0.15 and pfet 8/0.35
     - 555
     - 2894
     - 1491
     - 338
     - 4.74
     - 2.44%

The standard gate is nearly open at ss_cold, and the low-threshold gate is five times
worse there than at tt. The native switch (threshold near zero) hardly changes with
temperature at 1.62 V, and its worst corner is ss_hot, where mobility is lowest. By
resistance alone the two-finger 9 um native switch would do: it is the narrowest
candidate within 600 Ohm at its worst corner (``switches::choose``, 460 Ohm at
ss_hot), and it loads the gate node with less junction than one 4 um switch, because
the gate node is its shared middle strip. Matching sets the width instead (below), and
we take two fingers of 6 um, 334 Ohm at ss_hot with 1.86 fF on the gate node. The hand
check in
``tests/switches.test`` gives the 4/0.5 um switch 570 Ohm at tt from the triode law with
the printed threshold, against 606 Ohm simulated.

Coupling capacitor
~~~~~~~~~~~~~~~~~~

Three things size Cc. The coupling gain Cc/(Cc + Cin) must be at least 0.9, where Cin
is everything on the coupled node and the gate: pair gates, both switches' junctions
and wiring. The time constant R(Cc + Cin) must be at least 130 ns at every corner, so
that the longest PRBS7 run of 7 bits at 500 Mb/s loses at most 10% of its level. And
the pair's common-mode kick must cost little delay.

The gain is set mostly by Cin, 43 fF on the schematic and 56 fF after extraction with
the 12 um switches, so 0.98 pF gives 0.942 to 0.953 (``front_end::coupling`` on the
schematic and the extracted block of commit 3029f92; the kit's MIM density moves Cc
from 0.87 pF at ff_hot to 1.10 pF at ss_cold). The time
constant by hand, from the kit's xhigh_po sheet resistance (1700, 2000 and 2300 Ohm a
square at low, nominal and high resistance), its width correction and its temperature
coefficient of about -2.5e-3 per degree, is:

.. list-table:: Bias time constant by hand
   :header-rows: 1

   * - Corner
     - R, two segments
     - Cc + Cin
     - tau_c
   * - tt
     - 337 kOhm
     - 1.02 pF
     - 345 ns
   * - ss_cold
     - 460 kOhm
     - 1.15 pF
     - 527 ns
   * - ss_hot
     - 298 kOhm
     - 1.15 pF
     - 342 ns
   * - ff_hot
     - 229 kOhm
     - 0.91 pF
     - 208 ns

ff_hot binds: the resistor is at its low corner and loses a fifth of its value at
125 C, and the MIM is at its low corner too. A 7-bit run there loses 6.5% of its level.
One segment a side would give 104 ns at ff_hot.

When CLK rises, the tail pulls TAIL down and the pair turns on. The gates, held only by
Cc, give up the pair's channel charge and the overlap charge of the falling TAIL and P,
so both coupled nodes drop together. By hand, with the pair's total width W and length L:

    dV = (Cox W L (VG - Vth) + Cov W (VCM + VDD)) / (Cc + Cin)

with VG - Vth taken as 2I/gm of the pair from the step 2 table, TAIL falling from about
VCM and P from VDD. At ss_cold that is 1.96 fC of channel and 4.94 fC of overlap
charge, 6.0 mV on the schematic. ``front_end::kick`` computes it, and
``tests/kick.test`` holds it within 25% of one simulated evaluation of the schematic at
ss_cold and ff_hot. On the extracted block (one evaluation from rest, ``.control``
probe deck on ``build/extracted/strongarm_slicer.spice`` of commit dae4332, scratch):

.. list-table:: Common-mode drop of the coupled node at one evaluation, mV
   :header-rows: 1

   * - Corner
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - simulated, CINP at the end of evaluation
     - 8.11
     - 5.86
     - 7.13
     - 10.88
   * - by hand (``front_end::kick``)
     - 7.26
     - 5.72
     - 6.19
     - 9.32
   * - gate GP, lowest point just after the edge
     - 59
     - 46
     - 72
     - 74

The kick lowers the pair's overdrive while it integrates. At ss_cold the pair runs only
about 0.19 V above its threshold (the operating point of that run), so a 6 mV drop
slows the integration by a few percent. The gate itself bounces much further for the
first 30 ps or so, because the switch resistance keeps the gate-side capacitance apart
from Cc until the switch has shared the charge out, and that bounce grows with the
switch resistance. Both are smaller with a larger Cc and a wider switch, which is why
the first front end (295 fF, 2 um switches) was so slow.

Matching of the switches
~~~~~~~~~~~~~~~~~~~~~~~~

Each pin always passes through its own two switches, so a resistance mismatch between
the switches turns the gate bounce into a differential one that flips with the
polarity against the selected signal. With POL low the gates see R(STP) - R(STN), with
POL high R(SWP) - R(SWN), and the difference between the two polarities is
a((R(STP) - R(STN)) - (R(SWP) - R(SWN))). The first front end (580 fF, 4 um switches)
moved by 8.9 mV between polarities when the two INP-side switches were drawn 10%
narrower, about 11% more resistance on each, so a is about 0.4 mV a percent at 600 Ohm.
With four independent switches the sigma of the difference is 2a times the resistance
sigma of one switch. For the 4 um switch (0.64%) that is 0.51 mV, and the 0.5 mV row
would fail on most of its 30 samples. The offset per percent scales with the resistance,
and two separate fingers halve the variance of one, so by hand:

.. list-table:: Polarity difference, sigma by hand and over 30 Monte Carlo samples at tt
   :header-rows: 1

   * - Switch
     - R at tt
     - R sigma, two fingers
     - By hand, 2a x sigma
     - Monte Carlo, extracted
     - Worst of 30
   * - 4/0.5, one finger
     - 606 Ohm
     - 0.64%
     - 0.51 mV
     -
     -
   * - 4.5/0.5 x 2
     - 266 Ohm
     - 0.45%
     - 0.16 mV
     - 0.19 mV
     - 0.415 mV
   * - 6/0.5 x 2
     - 195 Ohm
     - 0.51%
     - 0.13 mV
     - 0.115 mV
     - 0.342 mV

The 9 um row is ``signoff sim signoff/strongarm_slicer.toml offset --corner tt
--samples 30`` on the layout of commit 0063548 and the 12 um row the same at commit
7154908 (scratch output folders). The scaling of a holds on the drawn block too. With
the two INP-side switches of the extracted 12 um block drawn 10% narrower (the
netlist edited, ``bin/feltslicer bench offset --corner tt``, scratch), the trip points
moved to 2.43 and -0.60 mV in the two polarities against 0.87 and 0.92 mV, a change of
3.08 mV in their difference for 22% of resistance, so a is 0.139 mV a percent at
195 Ohm against 0.129 mV by the scaling. Setting only the switches' mismatch to nominal in the
30 samples of the 9 um block took the difference's sigma from 0.194 to 0.019 mV, so the
switches are the cause, and what remains, about 0.07 mV, is the layout's own. With
9 um, about a third of other 30-sample draws would fail the row, so we drew the switch
12 um wide. It also decides a little faster (below), because the gate bounces less.

The kit draws one threshold offset per subcircuit instance, from that instance's own
W, so the schematic's one instance of two fingers (``m=2``) takes one draw for both and
reads 0.64%, not 0.45% (``runs/switches.rst``, case F19). The layout draws each finger
as a device of its own, and the extracted block, which sign-off simulates, takes a
draw for each.

Layout
------

The generator paints the devices itself, so that devices in series share their
diffusion, and draws the block in two tiers over one n-well. The lower tier is the
core. Each half of it is one diffusion row: from the outer end, the VSS strip, the
tail finger, then the five input fingers with TAIL and P strips in turn, and the latch
NMOS on the last P strip, so that P runs between the pair and the latch without a wire.
X is the inner end of the row. The PMOS row above holds, from the outer end, the
precharge of P, the latch PMOS on the latch NMOS's gate line, X, and the precharge of
X. Its P strip sits over a P strip of the core, so P goes straight up in metal 1.

The two halves meet on the centre line, X beside Y. Between the two precharge devices
of X and Y lies one VDD strip, 0.6 um wide, so the X and Y columns sit 1.19 um apart.
Each latch gate line crosses to the far side's column in local interconnect between
the two rows, the two halves at different heights. The X and Y strips carry their net
in local interconnect only, and metal 1 joins the two rows between them, because metal
1 along a strip that faces the far side and runs beside the latch gate line coupled X
to Y and P (case F15). Above the PMOS row, X goes up in metal 2, over the clock line
and the VDD rail, to the gate of its inverter.

The upper tier shares the VDD rail and the n-well with the core and holds the output
stage. The two inverters sit on the centre line with their gate lines over the X and Y
columns and SX and SY on their outer sides. Further out come the follower, then the
pull-down and keeper NMOS, which share their ground strip, and the keeper PMOS over the
keeper NMOS on the same gate line. SX reaches the follower and pull-down gates by a
metal 1 line between the rows. OUT and OUTB cross to the far side in metal 3, one over
the NMOS row and one above it, so the two lines stay far apart.

The TAIL strips are strapped in metal 1 to a bar under the core that joins the two
halves. Substrate taps run under the core, over the upper tier and along both sides,
with metal 1 on every tap (case F16), and the n-well tap lies between the two PMOS rows.
Every port is labelled on metal in the top cell. P, Q, X, Y, SX and SY carry labels too,
not ports, so that the benches can probe them. The core is 10.70 um by 10.99 um.

The front end (``layout/front_end.tcl``) is drawn under and beside the core, mirrored
about the centre line. The two MIMs stand on either side of the core from its top
down, with nothing drawn under them. The bottom plate is metal 3 on INP or INN, and
the top plate reaches metal 4 through the MIM contact as CINP or CINN. The four native
switches sit directly under the core in two islands a side, each island a
coupled-node strip, a gate, the shared GP or GN strip, a gate and a coupled-node strip,
in thick-oxide diffusion. GP runs as a short metal 1 bar over its islands and up in
metal 2 to the pair's gate contact, and GN is its mirror. The CINP and CINN bars in
metal 4 cross the centre line at two heights. The two POL inverters sit on the centre
line under the switches with a substrate tap row, fed with VDD in metal 2 down the
centre line from the core's rail. The four xhigh_po segments lie in two rows under
everything, and VCM and the coupled nodes meet them at the centre line. VCM and POL are
labelled on metal 1 and INP and INN on metal 3. ``layout/core_netlist.tcl`` and
``LAYOUT_FORM=core`` draw the core alone for the wiring fit.

Benches
-------

Every bench drives the pins about an ideal VCM source, which also feeds the VCM port,
and writes its stimulus on the selected signal: the pins get it as it is with POL low
and inverted with POL high, so the same decisions are reported in both polarities.
The coupling capacitors pass no DC, so every stimulus is free of DC over its window and
starts at zero, because the operating point charges each MIM to the level its pin
holds at time zero (case F23).

The coupled nodes are held only by the MIMs and the bias resistors, and drop at the
first evaluation by the kick. Recovering would take five time constants, 1 to 2.6 us,
so each bench starts warm instead. A run of a few periods from rest with no input
gives each coupled node's mean over its last whole period, the node's ``.ic`` is
raised by what it lacked, and a second run prints what remains (``warm_mv`` in the
delay and energy benches, 0.06 to 0.18 mV). Each node is corrected on its own, so a
mismatched sample's differential settles too. Against one run of five time constants
from rest at ss_cold, the warm start was within 0.68 mV on the schematic and 0.48 mV
on the extracted 9 um block (scratch runs with the delay bench of commit ceda1b0).
``.ic`` is used without ``uic``, which the extracted "rc" nets need.

.. list-table::
   :header-rows: 1

   * - Bench
     - What it does
     - Prints
   * - delay
     - in each polarity the trip point by step bisection, then 16 decisions a sign 1 mV
       past it in the four-level pattern, then 10 and 100 mV alternating
     - ``trip_mv`` twice, 64 ``tdec_ps``, the stage times and 10 and 100 mV delays of
       the worse polarity, ``warm_mv``, ``gate_mv`` and ``pin_mv``
   * - energy
     - in each polarity the trip point, then 127 PRBS7 decisions at 1 mV past it
     - ``decision_fj`` once a polarity
   * - offset
     - a Monte Carlo sample: in each polarity the untrimmed trip point on the selected
       signal by 12 single-step trials over +-50 mV, each read on X and Y (case F25)
     - ``untrimmed_straight_mv``, ``untrimmed_swapped_mv``; its post script
       ``polarity.tcl`` gives ``untrimmed_mv`` and ``polarity_delta_mv``
   * - kickback
     - each pin through 1 kOhm, 8 decisions alternating at +-5 mV
     - ``peak_mv`` once a decision

CLK and POL are current sources into 1 Ohm in the delay and energy benches (case F24).
Each bench prints the differential it produced at the gates for one reported
decision (``gate_mv``) beside the pin level (``pin_mv``), and ``tests/front_end.test``
holds the one to the coupling gain times the other within 5% at tt. The offset bench
runs at reltol 1e-4 (case F26). The calibrated figures of the offset bench,
``trim_code`` and ``residual_mv``, wait for the trim fingers and the calibration FSM.

Results
-------

The figures below come from ``signoff run signoff/strongarm_slicer.toml -v`` at commit
c295de1, the block with its front end. DRC, LVS and extraction pass, and every binding
row that has its bench holds at every corner: the delay and energy rows in both
polarities, offset_polarity on all 30 samples at tt, the area, and the predicted
ratios. The delay and energy benches report the worse polarity; the two differ by
under 1 ps and 0.3 fJ.

The delay figures hold for CLK with 30 ps edges and the pins driven from a
low-impedance source, as in the delay bench. The edges are the linear ramps of
``benches/strongarm_slicer/delay.sp``, 0 V to VDD in 30 ps, so 24 ps from 10 to 90%
by arithmetic. At ss_cold the delay row fails with 1 kOhm on each pin, as in the kickback
bench, or with the slower edges of a clkbuf_4 clock driver: a slower edge brings the
tail current later, and a source resistance lets the pair's kick move the gate
difference during the integration. The 10 and 100 mV delays and the trip points
depend on the drive too.

.. list-table:: Block with its front end, extracted, worst value at each corner
   :header-rows: 1

   * - Row or figure
     - Limit
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - delay, tdec_ps, both polarities, 30 ps CLK edges, pins from ideal sources
     - at most 500 ps
     - 312
     - 491
     - 444
     - 246
   * - the core alone, the same bench (see below)
     -
     -
     - 472
     -
     -
   * - energy, decision_fj, both polarities
     - at most 250 fJ
     - 147
     - 112
     - 128
     - 207
   * - tdec_10mv_ps, tdec_100mv_ps
     -
     - 262, 228
     - 370, 323
     - 365, 316
     - 212, 184
   * - trip_mv, POL low and high
     -
     - 0.85, 0.91
     - 0.66, 0.70
     - 0.82, 0.87
     - 1.00, 1.07
   * - predicted_ratio, delay
     - 0.8 to 1.25
     - 0.98
     - 1.01
     - 0.93
     - 0.98
   * - predicted_ratio, energy
     - 0.8 to 1.25
     - 0.97
     - 0.98
     - 0.98
     - 0.98
   * - gate_mv over pin_mv, delay bench, POL low
     -
     - 0.96
     - 0.97
     - 0.97
     - 1.01
   * - kickback, peak_mv (stretch)
     - at most 5 mV
     - 3.49
     - 3.73
     - 2.21
     - 5.03
   * - warm_mv
     -
     - 0.11
     - 0.06
     - 0.08
     - 0.18

.. list-table:: Untrimmed offset at the pins, Monte Carlo of the extracted block
   :header-rows: 1

   * - Corner
     - Samples
     - Sigma, POL low
     - Polarity difference, mean and sigma
     - Worst polarity difference
     - Predicted offset sigma
   * - tt
     - 30
     - 7.67 mV
     - -0.11 mV, 0.115 mV
     - 0.342 mV (row: at most 0.5)
     - 7.43 mV
   * - ss_cold
     - 10
     - 9.17 mV
     - -0.08 mV, 0.095 mV
     - 0.195 mV
     - 7.04 mV
   * - ff_hot
     - 10
     - 9.14 mV
     - -0.13 mV, 0.155 mV
     - 0.317 mV
     - 8.87 mV

The samples at ss_cold and ff_hot are those of the residual rows, which print no
residual until the trim and calibration exist. The predicted sigma is ``bin/feltslicer
predict`` on the extracted block, referred to the pins through its coupling gain.

With the delay bench's drive the block meets the delay row with 9 ps to spare at
ss_cold, and it meets the energy row with 43 fJ to spare at ff_hot. The front end costs
19 ps at ss_cold, against 15 ps aimed for, and 3 to 7 fJ against the core alone of
commit 5cfe1fe. Its area is 1483 um2 against the 2500 um2 row, which the trim array
and the VCM decoupling capacitor still have to fit into. The kickback stretch row misses at
ff_hot by 0.03 mV, with the pins driven at +-5 mV through 1 kOhm.

Where the front end's time goes
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The core alone is the extracted netlist of commit f1222be with the new ports added and
its gates on the pins, run with the same delay bench in the straight polarity. The
other rows are copies of the extracted block of commit dae4332 (9 um switches) with
the device sizes edited, all with ``bin/feltslicer bench delay --corner ss_cold`` of
commit 28c65b8 (scratch runs).

.. list-table:: Delay at ss_cold, worst of both signs
   :header-rows: 1

   * - Netlist
     - tdec_ps
   * - core alone
     - 472.2
   * - block, 0.98 pF and 9 um switches, as first drawn
     - 491.0
   * - MIMs 26 by 26 um (1.37 pF)
     - 489.5
   * - switches 12 um
     - 489.8
   * - both
     - 488.1
   * - switches 45 um
     - 498.2
   * - MIMs 220 by 220 um (about 100 pF) and switches 45 um
     - 480.5

A larger capacitor or a wider switch buys 1 to 3 ps, and a much wider switch loses
more through its junction on the gate node than it gains. Even a near-ideal coupling
leaves 8 ps of the 19, which we put down to the gate wiring of the drawn block and
the rest of its layout, so we kept 0.98 pF. The 12 um switch of the signed-off block
was chosen for matching; its delay is within 0.4 ps of the 9 um block's.

Core alone, before the front end
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The figures below come from ``signoff run signoff/strongarm_slicer.toml`` at commit
5cfe1fe, the first block sized by the tool, without the front end. The design input
allocates the core 475 ps at every corner and 225 fJ at ff_hot (the plan's 400 ps and
185 fJ are out of reach, ``doc/tool.rst``, Step 3).

.. list-table:: Core alone, extracted, worst value at each corner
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
     - 475 ps
     - 302
     - 471
     - 429
     - 236
   * - energy, decision_fj (PRBS7)
     - at most 250 fJ
     - 225 fJ at ff_hot
     - 143
     - 109
     - 125
     - 200
   * - tdec_10mv_ps
     -
     -
     - 252
     - 355
     - 351
     - 204
   * - tdec_100mv_ps
     -
     -
     - 219
     - 310
     - 305
     - 177
   * - trip_mv
     -
     -
     - 1.06
     - 0.80
     - 0.97
     - 1.27
   * - predicted_ratio, delay
     - 0.8 to 1.25
     -
     - 1.00
     - 1.01
     - 0.94
     - 0.99
   * - predicted_ratio, energy
     - 0.8 to 1.25
     -
     - 0.95
     - 0.97
     - 0.96
     - 0.96

The core alone met the delay row with 29 ps to spare at ss_cold and the energy row
with 50 fJ at ff_hot, and it was inside its allocation at every corner.

Tool sizes against hand sizes
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The tool kept every hand size of the first block but the pair's length, which it took
from 0.15 to 0.18 um so that 15 trim units cover 3.5 sigma of the offset at every
corner. Its predicted offset sigma at the gates falls from 7.3 to 9.3 mV to 6.7 to
8.4 mV, and the delay and energy after extraction barely move:

.. list-table:: Extracted block, hand sizes (sign-off run of commit d363b8e) against tool sizes (commit 5cfe1fe)
   :header-rows: 1

   * - Figure
     - Sizes
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - delay (ps)
     - hand
     - 293
     - 472
     - 422
     - 222
   * - delay (ps)
     - tool
     - 302
     - 471
     - 429
     - 236
   * - energy (fJ)
     - hand
     - 141
     - 106
     - 122
     - 200
   * - energy (fJ)
     - tool
     - 143
     - 109
     - 125
     - 200
   * - area (um2)
     - hand
     - 116.9
     -
     -
     -
   * - area (um2)
     - tool
     - 120.3
     -
     -
     -

The longer pair costs 7 to 14 ps at tt, ss_hot and ff_hot and 2 to 3 fJ. At ss_cold,
the corner that binds the delay, the two blocks agree within a picosecond. The hand sizing took at least 220 ngspice runs
that the history records (trial output stages, floorplans, the tail study of 88 runs
and five sign-off runs, counted from the commit messages and this document), and
more in scratch runs that were not kept. The tool took the 384 runs of its table,
which it reuses for every later sizing, and none of its own. Both count the sign-off
runs that checked the result.

The trip point lies 0.8 to 1.3 mV from zero. The two halves are mirrored, but the two
latch crossings run at different heights and the OUT and OUTB lines at different
places, and the calibration takes that up with the rest of the offset.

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
     - 61
     - 73
     - 79
     - 56
   * - t_xy_ps
     - X or Y falls
     - 125
     - 168
     - 186
     - 106
   * - t_buffer_ps
     - SX or SY rises
     - 212
     - 336
     - 296
     - 167
   * - t_first_ps
     - first of OUT and OUTB
     - 259
     - 398
     - 368
     - 206
   * - t_last_ps
     - last of OUT and OUTB, the decision's tdec_ps
     - 302
     - 471
     - 429
     - 236

The delay bench times each stage from the CLK rising VDD/2 crossing that starts the
decision. On the extracted netlist each net is probed at the node that carries its
name, which is one point of its RC network. At 1 mV, X and Y first fall together, so
``t_xy_ps`` marks the common-mode fall and most of ``t_buffer_ps - t_xy_ps`` is
regeneration. That interval takes 168 ps at ss_cold, against 103 ps on the schematic of
the hand sizes.
The first output to cross is the one pulled down. The other rises on its follower and
then on the keeper PMOS, 73 ps later at ss_cold.

Where the time goes
-------------------

Scratch runs of ``bin/feltslicer bench delay --corner ss_cold`` on copies of the
extracted netlist of commit d363b8e with parts of the wiring taken out (not kept as
benches) show where the layout's time goes.

.. list-table::
   :header-rows: 1

   * - Netlist
     - tdec_ps at ss_cold
   * - as extracted
     - 472
   * - the 0.51 fF between X and Y taken out
     - 421
   * - all capacitance on X and Y taken out
     - 387
   * - capacitance on SX, SY, OUT and OUTB taken out
     - 423
   * - every wiring resistance shorted
     - 424
   * - all wiring taken out
     - 302

X and Y carry 1.9 fF of wiring each. A femtofarad between them costs about 100 ps,
because it counts twice while they part, and a femtofarad from X to a quiet net about
25 ps. The output nets carry 2.7 to 2.8 fF each, and the resistance costs about as
much as they do. Shorted net by net on the third floorplan of the table below, most of
it sat in the P, TAIL and supply paths (60 ps in all, 18 ps on P, Q, TAIL and the
inputs, 24 ps on VDD and VSS). With all wiring taken out the netlist gives the
schematic's delay.

Floorplans tried
----------------

Each variant was built with the generator, extracted with ``signoff extract``, and
measured with ``bin/feltslicer bench delay --corner ss_cold`` and ``bin/feltslicer
bench energy --corner ff_hot`` (scratch runs, not kept). The wiring figures are the
sums of the extracted capacitors on X and between X and Y. The first rows have the
sizes of commit a11febd with the followers added, a 0.72 um inverter PMOS and a 1.6 um
latch NMOS.

.. list-table::
   :header-rows: 1

   * - Floorplan
     - X wiring (fF)
     - X to Y (fF)
     - Delay (ps)
     - Energy (fJ)
   * - one tier, sizes of commit a11febd, no followers (sign-off run of 27a2067)
     - 3.0
     - 0.69
     - 605
     - 220
   * - two tiers, both crossings between the rows, inverters on the centre line
     - 2.2
     - 0.66
     - 525
     - 200
   * - the inverters 2.5 um apart with the followers between them, the left crossing
       under the core
     - 2.2
     - 0.45
     - 534
     - 209
   * - inverters on the centre line, left crossing under the core, output lines apart
     - 2.0
     - 0.55
     - 528
     - 206
   * - the same with X and Y strips in local interconnect only
     - 1.8
     - 0.46
     - 514
     - 198
   * - both crossings between the rows, X and Y strips in local interconnect only
     - 2.0
     - 0.58
     - 509
     - 198
   * - the same with the output lines apart
     - 2.0
     - 0.58
     - 508
     - 197
   * - the same with metal 1 on the side taps
     - 2.0
     - 0.58
     - 504
     - 198
   * - the same with the P strips in local interconnect only
     - 2.0
     - 0.58
     - 509
     - 198
   * - metal 1 on the side taps, 1.0 um inverter PMOS
     -
     -
     - 476
     - 206
   * - the same with a 0.6 um VDD strip between X and Y
     - 1.9
     - 0.51
     - 472
     - 206
   * - the same with a 1.2 um latch NMOS (commit d363b8e)
     - 1.9
     - 0.51
     - 472
     - 200

Magic counts a sidewall capacitance from every metal 1 and local interconnect edge to
its nearest neighbour on the same layer, falling off only as 1/(s + 0.25 um) for metal
1. Taking metal off the X and Y strips and moving the columns apart helped most. The
crossing under the core took X and Y further apart but passed under the TAIL link and
made the decision slower, and putting the inverters far apart lengthened X and cost
more than it saved between X and Y.

Sizes tried on the last floorplans, in the same scratch runs. With the 1.6 um latch
NMOS (472 ps, 206 fJ), a 2.0 um latch NMOS gave 482 ps and 216 fJ, a 1.2 um one 472 ps
and 200 fJ, which was kept, a 1.0 um latch PMOS 481 ps and 213 fJ, a low-threshold tail
467 ps and 208 fJ, and a 1.2 um follower with a 0.84 um keeper PMOS 472 ps and 204 fJ.
With the 1.2 um latch NMOS (472 ps, 200 fJ), a 0.6 um follower gave 477 ps, a 0.84 um
pull-down 476 ps, a standard-threshold inverter or keeper NMOS 474 or 473 ps, and TAIL
strips in local interconnect only 477 ps, because the tail current then flows through
local interconnect.

Output stage
------------

The output stage was chosen on the schematic of the sizes of commit a11febd (scratch
netlists, ``bin/feltslicer bench`` at ss_cold and energy at ff_hot).

.. list-table::
   :header-rows: 1

   * - Output stage
     - Delay (ps)
     - Energy (fJ)
   * - pull-downs and keeper pair, 0.72 um inverter PMOS
     - 368
     - 169
   * - 1.0 um inverter PMOS
     - 357
     - 177
   * - followers 0.84 um
     - 329
     - 167
   * - followers 1.2 um
     - 331
     - 167
   * - followers 0.84 um, 0.72 um keeper PMOS
     - 336
     - 163
   * - followers 0.84 um, 1.0 um inverter PMOS
     - 312
     - 173
   * - followers 1.2 um, 1.2 um inverter PMOS
     - 304
     - 180
   * - followers 1.2 um, 1.0 um inverter PMOS, 1.6 um pull-down
     - 316
     - 176

The follower takes the rising output off the keeper PMOS, which otherwise starts only
once the other output has fallen, and it also shortens the fight between the pull-down
and the keeper, so the energy does not rise. A wider follower loads SX more than it
gains.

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

The tail_length fault doubles ``tail_l`` in the sizes reader, after the tool's choice, so
the rebuilt block carries it. In the sign-off run of commit 5cfe1fe it takes the delay
from 302 to 334 ps at tt, 471 to 496 ps at ss_cold, 429 to 481 ps at ss_hot and 236 to
274 ps at ff_hot. At ss_cold, the slowest corner, doubling the tail length costs 5.3%,
as on the hand-sized block (472 to 497 ps at commit d363b8e). That block held the row
even with the fault. With the front end the block sits 9 ps inside the row at ss_cold,
and in the sign-off run of commit c295de1 the fault takes it to 513.8 ps there, so it
is caught. No margin was given up for it: the front end's own cost closed the gap.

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
   * - one tier, commit 27a2067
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
   * - two tiers, commit d363b8e
     - failed
     - 484
     - 336
     - 293
     - 279
     - 275
     - 274
     - 278
     - 296
     - failed

The table comes from ``tools/cmsweep --corner tt`` on the three extracted netlists; a
point marked failed had reported decisions that did not flip. At 0.6 V no block decides
every reported decision within the cycle. At the high end, every reported decision of
one sign stayed on the other side, although it lay 1 mV past the trip point that the
bench found by single steps from rest: from 1.2 V up on the one-tier block, and at
1.5 V only on the two-tier block, whose trip point moves from 0.6 mV at 0.7 V to 4.5 mV
at 1.5 V. The first block decided there. The cause is not found yet (case F13). The
delay bench runs at 0.9 V, where every decision of the sign-off run flips. The stretch
rows cm_low and cm_high wait for their own bench (``brief:bench:cmrange``).

Hand checks
-----------

``tests/estimate.test`` holds three figures of the extracted block at tt to a hand
calculation from the node capacitances in the extracted netlist and the device
currents of one operating-point run (``tclsh tests/all.tcl -file estimate.test`` at
commit d363b8e).

.. list-table::
   :header-rows: 1

   * - Figure
     - Simulated
     - By hand
     - Ratio (0.7 to 1.4)
   * - energy per decision
     - 141.4 fJ
     - 153.0 fJ
     - 0.92
   * - delay at 100 mV
     - 211.9 ps
     - 182.6 ps
     - 1.16
   * - output stage, ``t_last_ps - t_buffer_ps``
     - 89.5 ps
     - 108.3 ps
     - 0.83

The output stage estimate has two edges that both start half the SX ramp after SX
crosses VDD/2. OUTB falls as the pull-down discharges it and its 5 fF against the
keeper PMOS that still holds it. OUT rises first on the follower against the keeper
NMOS, both taken at OUT = VDD/4, because at VDD/2 the follower gives only a fifth of
the keeper NMOS's current. Once OUTB has fallen the keeper PMOS joins the follower.
The stage ends on the later edge, the rising one. By hand the pull-down part takes
66.6 ps against 47.2 ps simulated (``t_first_ps - t_buffer_ps``), because half the SX
ramp is more than the pull-down waits. The delay estimate at 100 mV (45.3 ps
integration, 2.6 ps regeneration, 26.5 ps inverter and 108.3 ps output stage by hand)
agrees better on the sum than on its parts. Its output stage is 19 ps longer than the
simulated stage of the 1 mV decision, so its core is the shorter part. It leaves out
wiring resistance and the coupling between X and Y.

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
     - caught at commit c295de1: 513.8 ps at ss_cold with the fault against 491.4 ps
       without; on the core alone of commit 5cfe1fe it was not (496 against 471 ps)
   * - fastest_corner
     - ``tests/faults/fastest_corner.patch``, ``feltslicer size`` takes the fastest corner
       as the slowest
     - the step's own acceptance (``bin/feltslicer size``, "the delay row fails at")
     - not caught: the sizes it chooses (the tail at 1.2 um) are predicted at 496 ps at
       ss_cold and 498 ps at ss_hot, inside the row, and reach 481 ps at ss_cold after
       extraction (``doc/tool.rst``, Step 3)
   * - noisiest_by_name
     - ``tests/faults/noisiest_by_name.patch``, ``feltslicer size`` names ss_hot as the
       noisiest corner
     - the size tests (``tclsh tests/all.tcl -file size.test``, case ``noisiest-hot``)
     - caught (``noisiest-hot`` fails in a patched copy, scratch run)
