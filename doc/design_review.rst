Design review
=============

This table keeps every failing case found in the plan of the StrongARM slicer and in the
block as it was built, with its fix and the test or run that covers it. R1 to R13 came
with the plan. F1 to F8 were found while the first block was built, F9 to F14 while
its floorplan was redrawn, F15 to F18 while it was redrawn in two tiers, F19 while its offset was modelled, F20 to F22 while the sizing step was built, F23 to F28 while the front end was built, and F29 from a reading of the block document. C1 to C5 are the
cases of the second review of the plan, and R14 to R18 those of the review of the plan
as revised after the first block (allocation, sizing in the build, codes 0 and 31, trim
range at every corner), and R19 to R21 those of the review after the core and the
first front end. Severity is high where a binding row or a
planted fault fails, or is measured wrongly, as written, and medium where a row is at
risk. Where the part is not built yet, the rule is carried in its row of
``signoff/pending``.

Cases of the plan
-----------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 6 30 29

   * - #
     - Failing case
     - Sev.
     - Fix
     - Test or run that covers it
   * - R1
     - A symmetric trim gave an odd imbalance, so code 16 was one unit off zero and
       the -1 mV delay decisions never flipped at tt and ff_hot.
     - high
     - Offset-binary trim with an exact zero at 16. The delay and energy benches find
       the trip point first and print ``trip_mv``.
     - Both benches print ``trip_mv``. With no trim yet it reads -0.003 mV on the
       schematic at tt (``bin/feltslicer bench delay --corner tt``) and -0.39 to -0.66
       mV on the extracted block of commit f0f1e87, and both benches step from it.
       The decoder test comes with the trim (``brief:block:trim``).
   * - R2
     - The coupling network passes no DC, so levels held at the pins drooped at the
       gates and the noise and bisection figures read wrong.
     - high
     - Stimuli free of DC over each window.
     - The delay bench repeats four levels that add up to zero, the energy bench uses
       PRBS7 of ±(\|trip\| + 1 mV), and every bisection trial is one step from rest.
       The printed gate differential and its 5% test come with the input network
       (``brief:block:input_network``).
   * - R3
     - Trim fingers gated by the signal loaded the coupled gates and worked backwards.
     - high
     - Finger gates switch between VCM and VSS.
     - Not built yet (``brief:block:trim``).
   * - R4
     - Calibration with the gates on VCM did not see the coupled nodes as they are in
       operation.
     - high
     - Calibrate in the operating configuration after the coupled nodes settle.
     - Not built yet (``brief:cal:fsm``, ``brief:bench:offset``).
   * - R5
     - A plain MSB-first search ends on one side of the trip point.
     - high
     - Half-weight finger on while CAL is high. C1 below moves it to the negative side.
     - Not built yet (``brief:cal:fsm``).
   * - R6
     - Sizing at "the hottest corner" by file order picks ss_hot, and ff_hot is
       noisier.
     - medium
     - Slowest and noisiest corners come from the tables.
     - ``feltslicer size`` predicts every candidate at every corner from the table and
       takes its slowest, noisiest and hungriest corner from those figures alone
       (``size::corners``, ``size::pick``). ``tests/size.test`` cases ``pick-first``,
       ``pick-second`` and ``pick-least`` (made-up figures in both orders),
       ``slowest-tau`` and ``slowest-tau-swapped`` (two corners of equal t_xy and
       unequal tau, table and corner list in both orders), ``noisiest-hot`` and
       ``noisiest-hot-swapped`` (ss_hot and ff_hot, both at 125 C, with unequal
       gamma). Every row is predicted at every corner before the sizes are written
       (``accept-*`` cases). The sibling fault ``noisiest_by_name`` names ss_hot
       as the noisiest corner and ``tests/size.test`` catches it (``noisiest-hot``
       fails). The ``fastest_corner`` fault, which sizes the delay at the fastest
       corner, is not caught by the acceptance (``doc/tool.rst``, Step 3).
   * - R7
     - ngspice 45 keeps a failed measure's old value, prints errors on standard error
       only and exits 0.
     - medium
     - The runner merges standard error and fails on ``Error:``, a failed measure, a
       missing or garbled figure and fewer values than ``decisions = N``. Benches
       ``unlet`` each measure before setting it.
     - ``tests/runner.test`` on the logs in ``tests/cases/runner/``. The
       characterisation sweep passes its own crossing measures to the runner as
       allowed to fail, so a point that never decides comes back infeasible and the
       sweep goes on (``tests/characterise.test``, the case of an input pair that never
       turns on).
   * - R8
     - An on finger adds channel capacitance to its drain, so trim steps shrink or
       change sign.
     - high
     - Trim weight per code from transients, monotonic steps required.
     - Not built yet (``brief:block:trim``).
   * - R9
     - The energy estimate left out the tail, the finger junctions, the SR latch and
       its loads.
     - high
     - Every node counted.
     - ``tests/estimate.test`` case ``hand-energy``: the energy bench at tt on the
       extracted block against C*VDD^2 of P, Q, X, Y, tail, buffers and output latch
       with their loads, within 0.7 to 1.4. Step 4 takes the supply charge of the
       whole block from the step 2 bench and adds every wiring capacitor once
       (``tests/predict.test`` case ``energy-hand``), and the row predict_energy
       holds it to the energy bench at every corner in every sign-off run.
   * - R10
     - The offset budget left out the latch pair and the attenuation.
     - high
     - Offset referred to the pins with the latch share.
     - ``::feltslicer::noise::offset_sigma`` refers the latch NMOS through the gain P
       has built when it turns on and the latch PMOS through the integration gain;
       ``tests/noise.test`` holds it to a hand calculation at tt within 0.8 to 1.25
       (pair 7.04 mV, latch NMOS 2.67 mV, latch PMOS 0.93 mV, 7.59 mV in all). The
       offset bench is not built yet (``brief:bench:offset``). ``feltslicer size``
       divides it by the coupling gain of 0.9 to refer it to the pins. At the
       tool's sizes the prediction is 7.5 to 9.3 mV at the pins, inside what 15
       units cover at each corner (R15).
   * - R11
     - trnoise ignores the seed.
     - high
     - Seeded trrandom sized from ``.noise``.
     - Not built yet (``brief:bench:noise``).
   * - R12
     - The time budget did not close.
     - high
     - Warm starts, budgets checked against measured run times.
     - ``doc/runtime.rst`` and the run time that ``.ci/run`` prints.
   * - R13
     - Doubling the tail length adds little delay, so the tail_length fault is caught
       only near the delay row.
     - medium
     - None in the design. The fault's result is reported either way.
     - The ``tail_length`` fault entry. Its result is in ``doc/strongarm_slicer.rst``.

Cases found while building the block
------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 6 30 29

   * - #
     - Failing case
     - Sev.
     - Fix
     - Test or run that covers it
   * - F1
     - A NAND SR latch driven straight from X and Y loads them by its own state (the
       NMOS channel under the held output's input exists on one side only). On the
       schematic at tt the trip point was +8.98 mV after a negative decision and
       -8.98 mV after a positive one, an 18 mV hysteresis (scratch bisection runs of
       the delay bench on the schematic of commit 9b87294, not kept).
     - high
     - X and Y drive an inverter each, and the output latch sits behind them, so both
       sides see the same load whatever the latch holds.
     - The delay bench's ``trip_mv``, taken after the latch was set to a negative
       decision, within 0.1 mV of zero on the schematic at tt.
   * - F2
     - A NOR SR latch behind the buffers needs its second output to rise through two
       PMOS in series after the first has fallen: 290 ps of a 520 ps decision at
       ss_hot.
     - high
     - Output latch of two pull-down NMOS (SX on OUTB, SY on OUT) and a cross-coupled
       keeper pair. 443 ps against 520 ps at ss_hot on the same core (scratch
       ``feltslicer bench delay`` runs on the schematic with diffusion areas, sizes of
       commit a10feb7, not kept).
     - The delay row at every corner in the sign-off run.
   * - F3
     - The delay pattern ±(trip + 1 mV) alternates in decision only while the trip
       point lies within 1 mV of zero. On the first extracted layout (trip -2.7 mV)
       every decision went one way and no output edge was found.
     - high
     - Four levels a period (reported, opposite, back, opposite) that add up to zero,
       with the reported level exactly 1 mV past the trip point and every other level
       at least 1 mV past it on its own side.
     - The delay row at every corner in the sign-off run.
   * - F4
     - The benches hold ``.param vdd=1.8`` as a default for running them by hand. Our
       own decks put the corner's supply before it, so every corner of our runs was
       simulated at 1.8 V while the sign-off, which puts it last, was not.
     - high
     - ``feltslicer bench`` writes the corner's supply after the deck body.
     - ``tests/bench.test`` case ``deck-supply-last``.
   * - F5
     - X and Y crossed the centre on two different metal 2 tracks, so the extracted
       block had a trip point of -2.7 mV at tt and -4.0 mV at ff_hot.
     - high
     - Mirrored crossings of X/Y and SX/SY, vias placed alike on both sides.
     - ``trip_mv`` of the delay bench on the extracted block, +0.08 mV at tt and
       ff_hot after layout commit 4ef192b.
   * - F6
     - The schematic had no diffusion areas, so it drew 141 fJ at ff_hot where the
       same sizes drew 202 fJ once areas were given (scratch ``feltslicer bench
       energy`` runs, sizes of commit a10feb7, not kept).
     - medium
     - The netlist writer gives every device its drain and source areas and
       perimeters.
     - ``tests/netlist.test`` case ``netlist-pair``.
   * - F7
     - The first layouts ran device strips in local interconnect with one contact at
       the end, to save capacitance. The terminals of X and Y then sat up to 1.76 kOhm
       from their nets, and P and Q up to 0.82 kOhm, inside the regeneration loop. The
       extracted block (layout commit 01aa0c4, sizes of commit 5e8d3d8) took 363 ps at
       100 mV at tt in the ``hand-delay`` test, against 190 ps from the delay bench on
       the schematic of the same sizes.
     - high
     - Contacts along every strip, the buffers beside the latch, X-Y coupling cut from
       0.83 to 0.46 fF (layout commits 4754283 to d4d7971). The single cuts of the
       0.42 and 0.6 um pfets remain at 585 Ohm each. Still open: 615 ps at ss_cold
       (sizes of commit f0f1e87).
     - ``tests/estimate.test`` case ``hand-delay`` holds the extracted delay at 100 mV
       to a hand estimate from the node capacitances, which leaves resistance out. The
       delay row, still open, is the final check.
   * - F8
     - With 0.42 um precharge devices behind that resistance, the precharge did not
       complete in the 1 ns reset at ss_cold. P and Q ended at 1.54 to 1.56 V, about
       20 mV apart depending on the previous decision, so decisions 1 mV past the trip
       point that followed an opposite one never flipped (delay bench on the extracted
       layout of commit 01aa0c4).
     - high
     - Precharge widened to 0.6 um, and the layout of F7.
     - The delay row at ss_cold in the sign-off run: every reported decision follows an
       opposite one.
   * - F9
     - The netlist writer gave a group of fingers as one instance with the total width
       and ``nf``. ngspice picks the model bin of a sky130 device from its ``W``, so the
       schematic ran on the bins of the total width while the layout extracts one
       device a finger. A 1.6 um by 2 tail at L = 0.25 um took 76 ps to integrate on
       the schematic and 102 ps written a finger an instance, and some lengths stopped
       with a model error (scratch runs of the tail study, not kept).
     - medium
     - Each finger is one instance (``W`` a finger, ``m`` the count), with the strip
       areas shared out between the fingers.
     - ``tests/netlist.test`` case ``netlist-pair``. LVS in every sign-off run compares
       the ``m`` instances with the extracted fingers.
   * - F10
     - In the first stacked floorplan the metal 1 that feeds X to its inverter ran
       under the metal 2 crossing of Y on one side only. The extracted block had its
       trip point at 2.4 mV at ss_cold and 4.8 mV at ff_hot (scratch delay and energy
       bench runs on the extracted netlist, not kept).
     - medium
     - The inverter gate is fed above the core, where no crossing runs, and both
       crossings moved under the core.
     - ``trip_mv`` of every sign-off run: 0.40 mV at ss_cold and 1.47 mV at ff_hot in
       the run of commit 27a2067.
   * - F11
     - A 0.65 um PMOS strip holds one contact, 585 Ohm in the extraction, as did the
       0.42 and 0.6 um strips of the first block (F7). The latch PMOS, the precharge
       devices and the buffer PMOS all sat behind one contact a strip.
     - medium
     - 0.72 um for those three groups, the narrowest width with two contacts a strip.
       The delay at ss_cold went from 611 to 605 ps (scratch delay bench runs with the
       layout generator of commit 27a2067).
     - The delay row in the sign-off run.
   * - F12
     - When an output never crossed VDD/2, the delay bench read a vector that ngspice
       had removed after its measure failed, so the run ended in an ngspice error and
       not in a failed decision. A common-mode sweep of the first layout stopped at
       0.6 V at tt instead of marking the point.
     - medium
     - Every crossing vector is set to zero before its measure, and a decision whose
       crossings are not after its clock edge prints ``tdec_ps = failed`` (also at 10
       and 100 mV).
     - ``tests/stages.test`` case ``stages-undecided``: a block whose outputs never
       move gives failed decisions and an undecided sweep point.
   * - F13
     - At an input common mode of 1.2 V and above at tt, every reported decision of one
       sign of the block of commit 27a2067 stayed on the other side, 1 mV past the trip
       point that the delay bench finds by single steps from rest (2 mV at 1.2 V). The
       first layout decided there. The two-tier block of commit d363b8e decides up to
       1.4 V and fails the same way at 1.5 V, where its trip point is 4.5 mV. The cause
       is not found yet.
     - medium
     - Not fixed. The delay and energy rows run at 0.9 V, where every decision of the
       sign-off run flips.
     - ``tools/cmsweep --corner tt`` on the extracted netlist (``doc/strongarm_slicer.rst``,
       The tail). The stretch row cm_high gets its bench with ``brief:bench:cmrange``.
   * - F14
     - The delay and energy benches printed the trip point at the end of their
       ±50 mV search range as a figure when no trial flipped. A delay run with the
       clock period set to 4 ns by ``--param``, whose first edge then fell after the
       1.9 ns trials, reported 50.0 mV and went on.
     - medium
     - A trip point within 1 mV of either end of the range prints
       ``trip_mv = failed``, which fails the run.
     - ``tests/stages.test`` cases ``stages-undecided`` and ``energy-undecided``.
   * - F15
     - Magic's extraction couples each metal 1 and local interconnect shape to its
       nearest neighbour on the same layer by a sidewall capacitance that falls off
       only as 1/(s + 0.25 um) for metal 1. In the first two-tier layout the X and Y
       strips, strapped in metal 1, faced each other across the centre line and each
       ran beside its latch gate line, which gave 0.66 fF between X and Y and 0.35 fF
       between X and P. Taking out the X to Y capacitance alone made the slowest
       decision at ss_cold 65 ps faster (525 to 460 ps).
     - high
     - The X and Y strips carry their net in local interconnect only, with metal 1
       just between the rows, and the VDD strip between the two precharge devices is
       0.6 um wide, so the X and Y columns sit 1.19 um apart. X to Y came down to
       0.51 fF. Taking the metal off the strips made the decision at ss_cold 16 ps
       faster (525 to 509 ps), and the wider strip 4 ps more with the 1.0 um inverter
       PMOS (476 to 472 ps).
     - The delay row in every sign-off run. The scratch runs are listed in
       ``doc/strongarm_slicer.rst`` (Floorplans tried).
   * - F16
     - The substrate taps at the sides of the block had no metal, so the VSS strips
       of the upper tier reached the VSS pin through about 10 um of local
       interconnect. Shorting every VSS resistance of the extracted netlist made the
       slowest decision at ss_cold 16 ps faster.
     - medium
     - Metal 1 with a contact every 0.5 um along both side taps. The delay at ss_cold
       went from 508 to 504 ps (scratch runs, Floorplans tried).
     - The delay row in every sign-off run.
   * - F17
     - The plan holds that the rising output goes through a PMOS whatever the output
       stage. With the keeper flip it went through two stages after SX, the pull-down
       and then the keeper pfet, and the keeper flip alone took 73 to 105 ps of the
       schematic's decision at ss_cold.
     - medium
     - An NMOS source follower from SX lifts OUT while SX pulls OUTB down, and its
       mirror from SY lifts OUTB. The keeper pair finishes the swing and holds the
       state. A follower cannot pull a high output down, and while X and Y fall
       together SX and SY normally stay below a threshold above the low output; for
       inputs within tens of microvolts of the trip point X and Y stall low enough
       to turn on both inverters, and the held output can dip past VDD/2 (F29). On the
       schematic at ss_cold the decision went from 368 to 329 ps and the energy at
       ff_hot from 169 to 167 fJ (scratch netlists of the sizes of commit a11febd).
     - ``tests/netlist.test`` case ``netlist-followers``, the delay and energy rows in
       every sign-off run, and the hand estimate of the output stage
       (``tests/estimate.test`` case ``hand-output``).

   * - F18
     - With three input fingers the core is narrower than the upper tier, but the
       side substrate taps and the n-well were placed from the core's edge, so the
       taps cut through the keeper PMOS and its VDD strip missed the rail. The
       generator drew the block without complaint and LVS failed (found while the
       wiring model was generated).
     - medium
     - The block's edge comes from the wider of the core and the upper tier, with
       0.5 um of n-well beyond the keeper PMOS.
     - ``tests/layout.test`` case ``input-fingers-three``: DRC and LVS pass at three
       input fingers. The committed layout is unchanged.

   * - F19
     - The netlist writer gives a group of fingers as one instance with ``m``, and
       the kit scales its threshold mismatch by ``mult``, not ``m``. A Monte Carlo
       of the schematic therefore draws one threshold for all the fingers of a
       group: one input pair with m=5 gave 15.5 mV over 90 seeds, the single-finger
       figure, and with mult=5 as well 7.07 mV over 60 seeds against 7.04 mV by
       Pelgrom (scratch runs of the noise and offset model's work, not kept).
     - medium
     - Not fixed. The extracted block has one instance a finger and is not
       affected; the offset bench must run on it or give the schematic ``mult``
       (``brief:bench:offset``).
     - The offset bench, when it is built.
   * - F20
     - The trim unit does not follow the pair's overdrive alone. Read in the
       characterisation's linear range (``data/strongarm_slicer/characterise.csv``
       at the hand sizes, and a scratch run for the 1.0 um finger), a finger as
       short as the pair gives a unit
       2.2 times larger at ff_hot than at ss_cold (the hand estimate), a 0.25 um
       finger a nearly flat one, a 0.35 um finger one smallest at ff_hot, and a
       1.0 um finger moved the decision the wrong way at tt, because the on
       finger's channel slows its side once P falls. A tool that took k from
       the overdrive would size the pair for the wrong corner.
     - high
     - The table reads the unit at five finger lengths, and ``feltslicer size``
       picks the length whose corner ratio covers the offset best (0.35 um for the
       committed sizes, k of 1.2). The trim sets the finger's width for the 2.2 mV
       limit.
     - ``tests/characterise.test`` case ``unit-cancelled`` (the table's unit
       applied against the finger leaves 8% of it); the trim's 32-code bench, when
       it is built.
   * - F21
     - The plan's allocation for the core without trim, 400 ps and 185 fJ, is out
       of reach: no candidate of the step 2 table gets below 439 ps or 217 fJ after
       the wiring fit, with or without the trim coverage. The trim's 50 ps and
       40 fJ no longer fit under the rows.
     - high
     - The design input allocates 475 ps and 225 fJ, which leaves the trim about
       28 ps and 29 fJ. The trim issue must win the rest back or the rows fail with
       the fingers in.
     - ``doc/tool.rst``, Step 3 (The allocation); the trim's delay and energy
       benches at codes 0, 16 and 31, when they are built.
   * - F22
     - The table's interpolator looked a size up on its grid by string, so 2.0
       missed the grid point written 2 and took the mean of its neighbours
       instead: 70.855 ps against the point's 70.53 ps for t_int at tt.
     - medium
     - The lookup compares numbers (``lsearch -exact -real``).
     - ``tests/noise.test`` case ``lookup-number-form``.

   * - F23
     - The operating point charges each coupling capacitor to the level its pin holds
       at time zero, and the gates keep that level as an offset. The 10 and 100 mV
       pattern started at -1 and the PRBS7 file at +1, so every other decision sat
       at the trip point at the gates, and a kickback pattern starting at -5 mV put
       every other decision on its own trip point.
     - high
     - Every stimulus of a bench on the block starts at zero: the alternating level
       is built from the four pattern pulses, ``benches/prbs.tcl`` writes
       ``prbs7.inc`` from zero, and the kickback data start from zero.
     - ``tests/kickback.test`` (a coupled stub 2.5 mV low must follow +-5 mV data,
       which a pattern starting at -5 mV fails); ``tests/front_end.test`` case of
       ``gate_mv`` against the coupling gain times ``pin_mv`` within 5%.
   * - F24
     - The energy bench's PRBS7 run on the schematic at tt stopped at 240.55 ns with
       "timestep too small" at the clock source. Ideal voltage sources that drive only
       gates carry a branch current near zero, which fails ngspice's convergence test
       once a step shrinks.
     - medium
     - CLK and POL are current sources into 1 Ohm in the delay and energy benches,
       and the energy bench prints ``decision_fj = failed`` when a run stops early
       instead of integrating a shorter window.
     - The energy bench at the four corners in the sign-off run.
   * - F25
     - At ss_cold, within about 0.2 mV of the trip point, X and Y stall near 0.69 V
       and are still parting when the clock falls, so the output latch keeps its
       previous state and a trial read on OUT pulls the bisection to one side.
     - medium
     - The offset bench reads each trial on X and Y at the end of evaluation (Y above
       X means OUT high).
     - ``tests/offset.test`` (the schematic without mismatch trips within 0.1 mV of
       zero); offset Monte Carlo at ss_cold, 10 samples.
   * - F26
     - At the default reltol the trip point at ss_cold moved 0.15 mV with the time
       step, against the 0.5 mV offset_polarity row.
     - medium
     - The offset bench runs at reltol 1e-4, where the move is under 0.05 mV, at 10
       to 20% more run time.
     - ``benches/strongarm_slicer/offset.sp``; the offset_polarity row in the
       sign-off run.
   * - F27
     - Magic extracts 41.7 fF from each coupled node to its own pin inside the MIM
       (metal 4 over metal 3, which the capacitor's top plate shields), beside the
       MIM device. Read as load on the coupled node it would lower the predicted
       coupling gain by 4%; in the signed-off simulation it makes Cc about 4% large.
     - medium
     - ``front_end::coupling`` counts a capacitor from the coupled node to its own
       pin in Cc, not in Cin. The extraction is the sign-off's and is left as it
       is.
     - ``tests/kick.test`` case ``kick-gain-across``.
   * - F28
     - Widening the switches to 12 um moved the well tap of the POL inverters within
       0.525 um of the xhigh_po resistor rows (rpm.3, rpm.6 and nsd.5a).
     - medium
     - The resistor rows sit at least 1.2 um under the well tap.
     - ``signoff run --only drc`` at commit 7154908; ``tests/layout.test``.
   * - F29
     - The block document omitted the delay row's drive (1 kOhm pins or clkbuf_4
       edges fail at ss_cold) and claimed steady held outputs, which dip past VDD/2
       near the trip point.
     - medium
     - Both stated in ``doc/strongarm_slicer.rst``.
     - None; documents only.

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 6 30 29

   * - #
     - Failing case
     - Sev.
     - Fix
     - Test or run that covers it
   * - C1
     - The half-step finger on the positive side biases every comparison the wrong
       way, so the search ends 0.5 to 1.5 units off instead of within half a unit.
     - high
     - The half-weight finger goes on the negative side.
     - Rule in ``brief:block:trim`` and ``brief:cal:fsm``: zero offset and ±0.4 unit
       must calibrate to code 16.
   * - C2
     - The offset bench calibrates without noise, so too few votes pass.
     - high
     - At least 15 votes a bit, seeded 1.0 mV rms noise at the pins during the search
       and none during the residual bisection.
     - Rule in ``brief:cal:fsm`` and ``brief:bench:offset``.
   * - C3
     - A delay timed on the output that rises first times the early edge of the SR
       latch, and both outputs of a NAND latch can rise before a decision exists.
     - high
     - ``tdec_ps`` is the last VDD/2 crossing of OUT and OUTB, and both must hold the
       right complementary values before the next edge. The output latch of F2 sits
       behind buffers. In a one-decision probe of the schematic at 1 mV (sizes of
       commit 5e8d3d8, not kept as a bench) the losing buffer output peaked at 0.35 V
       at ff_hot, 18% of VDD, so no output moved before the decision.
     - The delay bench, in every sign-off run.
   * - C4
     - Delay and energy are signed off at code 16, where no finger conducts.
     - high
     - Both benches also run at codes 0 and 31 once the trim exists.
     - Rule in ``brief:block:trim``.
   * - C5
     - The trim range is required and tested only at tt.
     - high
     - Fifteen units must cover 3.5 sigma at every corner, and the calibrated offset
       samples run at ss_cold and ff_hot as well.
     - Rule in ``brief:block:trim`` and ``brief:bench:offset``.

Review of the revised plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 6 30 29

   * - #
     - Failing case
     - Sev.
     - Fix
     - Test or run that covers it
   * - R14
     - At codes 0 and 31 the trip point lies 15 or 16 units (about 29 mV) from zero.
       No pattern free of DC can step 1 mV either side of it, and a pattern that
       carries DC loses about 0.45 mV of its mean at the gates on every decision
       through the 130 ns coupling, so the 1 mV overdrive is gone by the third
       decision.
     - high
     - At those codes the delay is taken as single steps from a settled state, each
       reported decision following an opposite one inside the same step, and the trip
       point is found with the same steps. The energy run uses PRBS7 at ±(\|trip\| +
       1 mV). Four decisions a sign are enough there.
     - Not built yet (``brief:block:trim``). The delay and energy runs at codes 0 and
       31 print the gate differential of one reported decision, which must equal 1 mV
       times the coupling gain within 5% once the coupling network exists
       (``brief:block:input_network``).
   * - R15
     - The trim range is now required at every corner and the finger gates sit at a
       fixed VCM, so the unit is smallest at ss_cold and largest at ff_hot, by a ratio
       k of 1.5 to 2. A unit limit of 1.8 mV then holds the untrimmed sigma to 4 to
       5 mV instead of 8 mV, and the pair and latch need 2.5 to 4 times the area
       allocated from the first block.
     - high
     - The unit limit comes from the residual row. Half a unit plus 0.9 mV must stay
       within 2.0 mV, which allows 2.2 mV at every corner. The tool takes k from the
       characterised unit at each corner, and the sigma bound 15 × 2.2 mV / (3.5 k)
       comes to about 5 to 6 mV.
     - ``feltslicer size`` takes k at each corner from the characterised unit of each
       finger length and requires 15 units to cover 3.5 sigma at every corner; the
       committed sizes reach 0.98 of the range at ff_hot with k of 1.2 (F20,
       ``doc/tool.rst``, Step 3; ``tests/size.test`` cases ``accept-unit`` and
       ``accept-coverage``). The 32-code bench and the Monte Carlo at tt are not built
       yet (``brief:block:trim``, ``brief:bench:offset``, ``brief:tool:predict``).
   * - R16
     - The allocation of delay and energy added up exactly to the rows (425 + 75 ps,
       200 + 50 fJ), although the prediction rows allow an error of a quarter. It also
       lost the rule that the tail sets the integration current, which the tail_length
       fault relies on.
     - high
     - The whole block aims at 450 ps at every corner and 225 fJ at ff_hot after
       extraction, and the core without trim at 400 ps and 185 fJ. The energy model
       counts the X/Y inverters, their crowbar current and the finger charge. The core
       moves to a tail that sets the integration current, chosen for the common-mode
       range and the corners, not for the fault.
     - The delay and energy rows of every sign-off run measure the block at every
       corner. It has no trim yet, so its figures compare directly with the core's
       400 ps and 185 fJ. No check holds the block to the allocation yet, because that
       is the target of step 3 (``brief:tool:size``).
       The sign-off run of commit 27a2067 gave 364, 605, 523 and 269 ps at tt,
       ss_cold, ss_hot and ff_hot against 400 ps, and 220 fJ at ff_hot against 185 fJ,
       so the core is 205 ps and 35 fJ over its allocation. A tail that sets the
       current (1.6 um, L = 0.25 um) made the delay follow the tail length but did not
       reduce its dependence on the input common mode and cost 13 to 33 ps after
       extraction, so the tail stays at the minimum length (``doc/strongarm_slicer.rst``,
       The tail). The tail_length fault took the delay at ss_cold from 605 to 627 ps.
       The two-tier layout of commit d363b8e gave 293, 472, 422 and 222 ps and 200 fJ
       at ff_hot in its sign-off run, 72 ps and 15 fJ over the allocation. There the
       fault takes the delay at ss_cold from 472 to 497 ps, 5.4%, which the row
       allows, so tail_length stays listed in ``signoff/pending``
       (``strongarm_slicer:faults:tail_length``).
   * - R17
     - Once the build runs the sizing step, a patch to the committed sizes file is
       overwritten by the rebuilt sizes, so input_shrink and tail_length are caught
       only by the comparison of committed and built sizes. A tool that predicts every
       row before it accepts the sizes also stops the build under fastest_corner,
       which signoff counts as a crash and not as a catch.
     - high
     - input_shrink and tail_length patch the sizes reader that the netlist writer and
       the layout generator share, so they act after the tool's choice.
       fastest_corner is caught by the acceptance of step 3: its fault entry runs the
       step as its command and expects the message of the failing row.
     - ``tests/faults/tail_length.patch`` doubles ``tail_l`` in
       ``::feltslicer::sizes::read``. Applied with ``patch -p1`` to a copy of the
       tracked tree of commit dec0dd9, ``bin/feltslicer netlist`` wrote the tail at
       L=0.3 against 0.15 um, and ``make layout`` built a tail device with l 0.3.
       ``tests/faults.test`` checks that every patch is marked as a test bug and
       applies without fuzz to a copy of the tracked tree. input_shrink comes with the
       trim and calibration (``brief:fault:input_shrink``) and fastest_corner with
       step 3 (``brief:fault:fastest_corner``).
       In the sign-off run of commit 27a2067 output_short was caught by lvs, and
       tail_length could not be caught because the delay row fails without it. In
       the sign-off run of commit d363b8e output_short, redrawn for the two-tier
       layout, was caught by lvs, and tail_length was not caught because the block
       holds the delay row with the fault too (497 ps at ss_cold). In the sign-off
       run of commit c295de1, with the front end, tail_length was caught by the
       delay row (513.8 ps at ss_cold) and its pending row was dropped.
   * - R18
     - Thirty calibrated samples at each of three corners take 90 sample-minutes, 45
       minutes on two cores, before the delay runs at three codes, the faults and the
       second block are counted.
     - high
     - Thirty samples at tt and at least ten at each of ss_cold and ff_hot, with four
       decisions a sign at codes 0 and 31. Should the total still pass 45 minutes, the
       samples at ss_cold and ff_hot are cut first, and the cut is written down.
     - ``doc/runtime.rst``, measured again whenever a bench grows, and the run time
       that ``.ci/run`` prints. The locked rows ``offset_residual_ss_cold`` and
       ``offset_residual_ff_hot`` take ten samples each. The offset bench is not
       built yet (``brief:bench:offset``,
       ``strongarm_slicer:spec:offset_residual_ss_cold``,
       ``strongarm_slicer:spec:offset_residual_ff_hot``).

Review after the core and the first front end
---------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 6 30 29

   * - #
     - Failing case
     - Sev.
     - Fix
     - Test or run that covers it
   * - R19
     - A standard transmission gate at VCM is nearly open at ss_cold, 253 kOhm for a
       4/8 um gate at 1.62 V and -40 C against 1.8 kOhm at tt. The first front end,
       built with it, took the delay at ss_cold from 471 to about 780 ps and gave
       polarity differences of up to 27.5 mV.
     - high
     - The switch is chosen from its resistance at VCM at every corner:
       ``sky130_fd_pr__nfet_03v3_nvt``, two fingers of 6/0.5 um, 334 Ohm at its worst
       corner, ss_hot.
     - ``bin/feltslicer switches`` (``data/strongarm_slicer/switches.csv``,
       ``runs/switches.rst``) and ``tests/switches.test`` (the 4/0.5 um switch by
       hand within 15%, missing corner and garbled cell rejected); the delay row at
       every corner in both polarities in the sign-off run.
   * - R20
     - Gates held only by Cc take the pair's common-mode kick at each evaluation, and
       a switch in series lets them bounce further, which slows the integration at
       ss_cold.
     - high
     - Cc of 0.98 pF (coupling gain 0.94 to 0.96, time constant at least 208 ns by
       hand), the switch sized for resistance and matching. ``feltslicer predict``
       models the coupling gain and the kick's delay. The front end costs 20 ps at
       ss_cold with 9 um switches against the 15 ps aimed for; a 1.37 pF capacitor
       or wider switches bought 1 to 3 ps each in scratch runs.
     - ``tests/kick.test`` (the kick by charge within 25% of one simulated
       evaluation at ss_cold and ff_hot); ``doc/strongarm_slicer.rst``, Front end;
       the delay row and predicted_ratio in the sign-off run.
   * - R21
     - Switch mismatch turns the common-mode kick into a differential one that flips
       with the polarity. With 4 um switches the polarity difference would have a
       sigma near 0.5 mV, so offset_polarity would fail on most samples.
     - high
     - Switches wide enough that the difference falls as W^-1.5: 0.16 mV by hand at
       9 um, 0.13 mV at 12 um, which was drawn.
     - The offset bench over 30 samples at tt: worst 0.415 mV at 9 um (sigma 0.19 mV)
       and 0.342 mV at 12 um (sigma 0.115 mV); with the switches' mismatch set to
       nominal, 0.019 mV of sigma.
