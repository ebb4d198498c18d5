feltslicer steps
================

Step 1, budget
--------------

The first step turns the link's stated bit error rate into what the slicer may spend on
noise and offset. The slicer makes a binary decision on a signal that sits a distance A
from its threshold (the eye half-height at the pins). With an input-referred noise sigma
and a residual offset Vos working against it, a decision goes wrong with probability
0.5*erfc(Q/sqrt(2)) where Q = (A - Vos)/sigma. So for a stated BER we find Q from

    BER = 0.5*erfc(Q/sqrt(2))

and the slicer must keep (A - Vos)/sigma >= Q. The tool computes erfc itself and inverts
it by bisection, so Q is never taken from a table. With the noise row at 1.0 mV and the
residual-offset row at 2.0 mV, the smallest eye is Q*sigma + Vos.

Given an eye, the noise budget is the largest sigma that still meets the BER with the
offset at its row, (A - Vos)/Q, and the offset budget is the largest Vos with the noise
at its row, A - Q*sigma. An eye below the smallest eye fails the step, and so does a
noise or offset row above its budget, since the three are the same inequality.

Peak SNR
~~~~~~~~

The chain upstream is often specified by its SNR rather than by an eye in millivolts.
Section 2.5 and Fig. 2.7 of "Energy-Efficient 60GHz Phased-Array Design for Multi-Gb/s
Communication Systems" (L. Kong, UC Berkeley dissertation) plot BER against peak rather
than average SNR, because the transmitter's power follows its peak amplitude. We use the
same form and define it as follows.

A square M-QAM constellation has L = sqrt(M) levels per rail at +-d, +-3d, ...
+-(L-1)d, so each slicer decides with a half-distance d to its nearest threshold, and d
is the eye half-height A. The noise is complex with variance sigma^2 per rail. Peak SNR
is the power of the corner symbol over the total noise power:

    peak SNR = 2((L-1)d)^2 / (2 sigma^2) = ((L-1) d/sigma)^2

We count the slicer's own error per decision, not Gray-coded bit errors. The BER is then
the probability that one decision on one rail goes wrong with the signal at a level next
to the threshold, Q = d/sigma for every modulation, which is exactly the slicer row
above. With Gray coding the bit error rate of an L-level rail is 2(L-1)/(L log2 L) times
the per-decision figure (0.75 for 16-QAM, 0.58 for 64-QAM), so our count is slightly
pessimistic. It raises the peak SNR needed by at most 0.12 dB (64-QAM at 1e-10).

.. list-table::
   :header-rows: 1

   * - Modulation
     - Levels per rail
     - Peak SNR
     - Needed at 1e-10
     - Needed at 1e-12
   * - QPSK
     - 2
     - Q^2
     - 16.07 dB
     - 16.94 dB
   * - 16-QAM
     - 4
     - 9 Q^2
     - 25.61 dB
     - 26.49 dB
   * - 64-QAM
     - 8
     - 49 Q^2
     - 32.97 dB
     - 33.85 dB

The needed figures come from ``feltslicer budget --ber BER --modulation M --eye-mv 10``
(the ``peak_snr_db`` line) at each BER and modulation.

Given a peak SNR, the tool derives the eye as a multiple of the noise sigma,
d/sigma = sqrt(peak SNR)/(L-1). A ratio gives no scale in millivolts, so the offset
budget comes out in sigmas, d/sigma - Q, and the step fails when the peak SNR is below
the one needed.

Against the dissertation
~~~~~~~~~~~~~~~~~~~~~~~~

Section 2.5 states that at a BER of 1e-10 QPSK needs about 8 dB less peak SNR than
16-QAM. Our relation gives 20 log10(3) = 9.54 dB at every BER, because both need the
same d/sigma and the corner symbol of 16-QAM is three times as far out. The relation has
no fitted term, and counting Gray-coded bit errors instead moves the gap by 0.06 dB. The
only slack is in the quote itself, which is given to the whole dB, so the test
(``qpsk-16qam-gap`` in ``tests/budget.test``) holds the gap to 8 dB within 0.5 dB. It
fails and is listed as a miss in ``signoff/pending``. A peak SNR per bit would give
6.53 dB, also outside. We keep the relation as defined here, since it is the one the
slicer row follows.

Worked example
~~~~~~~~~~~~~~

At a BER of 1e-12, Q = 7.0345. With the rows at 1.0 mV noise and 2.0 mV offset the
smallest eye is 7.0345 x 1.0 + 2.0 = 9.0345 mV, which rounds to 9.03 mV. An eye of
9.04 mV then leaves a noise budget of (9.04 - 2.0)/7.0345 = 1.0008 mV and an offset
budget of 9.04 - 7.0345 = 2.0055 mV. Note that an eye of exactly 9.03 mV is 0.0045 mV
short and fails. For QPSK the link needs a peak SNR of 20 log10(7.0345) = 16.94 dB.
The run ``feltslicer budget --ber 1e-12 --eye-mv 9.04`` prints::

    q = 7.0345
    eye_min_mv = 9.0345
    noise_budget_mv = 1.0008
    offset_budget_mv = 2.0055
    peak_snr_db = 16.94

Command
~~~~~~~

``feltslicer budget --ber BER ?--modulation M? --eye-mv MV|--peak-snr-db DB
?--noise-mv MV? ?--offset-mv MV?``

Exactly one of ``--eye-mv`` and ``--peak-snr-db`` must be given.

.. list-table::
   :header-rows: 1

   * - Option
     - Default
     - Meaning
   * - ``--ber``
     - none, required
     - target BER, at least 1e-300 and below 0.5
   * - ``--modulation``
     - ``qpsk``
     - ``qpsk``, ``16qam`` or ``64qam``
   * - ``--eye-mv``
     - none
     - eye half-height A at the pins (mV)
   * - ``--peak-snr-db``
     - none
     - peak SNR of the link (dB)
   * - ``--noise-mv``
     - 1.0
     - noise row, rms at the pins (mV)
   * - ``--offset-mv``
     - 2.0
     - residual-offset row at the pins (mV)

The step prints one ``name = value`` line per figure. When the eye or the peak SNR falls
short, it still prints them, then names the shortfall on standard error and exits with 1.

.. list-table::
   :header-rows: 1

   * - Figure
     - Printed with
     - Meaning
   * - ``q``
     - both
     - Q for the BER
   * - ``eye_min_mv``
     - ``--eye-mv``
     - smallest eye with both rows, Q*sigma + Vos
   * - ``noise_budget_mv``
     - ``--eye-mv``
     - largest noise with the offset at its row
   * - ``offset_budget_mv``
     - ``--eye-mv``
     - largest offset with the noise at its row
   * - ``peak_snr_db``
     - both
     - peak SNR the modulation needs at the BER
   * - ``eye_over_noise``
     - ``--peak-snr-db``
     - d/sigma given by the peak SNR
   * - ``offset_budget_sigma``
     - ``--peak-snr-db``
     - largest offset in noise sigmas, d/sigma - Q
   * - ``peak_snr_margin_db``
     - ``--peak-snr-db``
     - given peak SNR less the one needed

Step 2, characterise
--------------------

``feltslicer characterise`` runs one short transient bench for every size point of a
grid at every corner of ``signoff/strongarm_slicer.limits.toml`` and writes what the
later steps need to know about the core: how long it integrates, how much gain it
builds up in that time, how fast the latch regenerates, the charge it draws from the
supply and the capacitance on P, Q, X and Y. Nothing comes from a DC lookup. Each
figure is read from the waveforms of the block as the netlist writer draws it, so X and
Y carry their real inverters and the output latch flips behind them.

The bench
~~~~~~~~~

The bench instantiates ``::feltslicer::netlist::strongarm_slicer`` with the sizes of
the point and every other size from the design input,
``design/strongarm_slicer/design.txt``. The inputs
sit at 0.9 V common mode, 1 mV apart, and each output carries 5 fF as in the delay
bench. CLK has a 2 ns period and 30 ps edges. We clock the core three times. The first
decision only brings the tail node and the output latch to the state they have in
repeated operation, because the tail starts from its DC level, far above where a real
precharge leaves it. The input changes sign in the middle of each precharge, so X falls
in the second decision and Y in the third, and the output latch flips in every one.
The run takes 2 ps steps at most and writes the waveforms to ``waves.txt`` in its run
folder, where Tcl reads them.

Before the transient the deck runs an operating point in precharge and prints the
threshold of the latch PMOS (``@m.xdut.xmlpx...[vth]``, at zero drain and body bias)
as ``vtp``. The same operating point covers a few devices on a supply of their own,
so they add nothing to the supply charge of the block: the input pair at the start of
evaluation (drains at VDD, gates at 0.9 V, tail on), a latch NMOS with its gate and
drain at VDD and 1 uA out of its source (its threshold as it turns on), and the output
stage's devices at the terminal voltages the output-stage estimate uses. One ``noise``
point at 1 GHz then gives the density of the difference of the two drain currents of
the pair, taken through current-controlled sources so the tail's own noise drops out.
With these columns the later steps need no simulation of their own.

The deck also holds five copies of the core and its inverters without the output
latch, each with one trim unit finger beside each input device: the finger under P
has its gate at 0.9 V (on) and the one under Q at VSS (off), so both sides carry the
same drain junction and only the on finger's current and channel differ, as between
two trim codes. The five copies differ only in the finger's length (0.15, 0.2, 0.25,
0.3 and 0.35 um, width and flavour from the design input). Their inputs are tied
together, and each runs beside the main core on the same clock. For each of the two reported decisions it also checks that the lower of X
and Y falls through VDD/2 and that X and Y are at least 0.8 VDD apart when CLK starts
to fall. Where either fails it prints ``t_xy_ps = failed``, and the sweep marks the
point infeasible instead of stopping.

Figures
~~~~~~~

All times are taken from CLK rising through VDD/2. Where the two decisions differ, the
table keeps the later time, the smaller gain and the mean charge, and each node's
capacitance comes from the decision in which that node falls.

.. list-table::
   :header-rows: 1

   * - Column
     - Figure
     - How it is read
   * - ``vtp_v``
     - PMOS threshold (V)
     - operating point in precharge, latch PMOS
   * - ``t_int_ps``
     - integration time
     - common mode of X and Y falls to VDD - ``vtp``
   * - ``a_int``
     - integration gain
     - abs(V(X) - V(Y)) at ``t_int`` over the 1 mV input
   * - ``tau_ps``
     - regeneration time constant
     - inverse slope of ln abs(V(X) - V(Y)) over the regeneration window
   * - ``t_xy_ps``
     - core decision time
     - lower of X and Y falls through VDD/2, as ``t_xy_ps`` of the delay bench
   * - ``charge_fc``
     - supply charge per decision
     - charge out of VDD over one clock period from a quarter period before the edge
   * - ``c_p_ff`` to ``c_y_ff``
     - node capacitance
     - charge returned to the node over the precharge over its swing
   * - ``vn_mv``
     - noise proxy
     - see below
   * - ``current_ma``, ``gm_input_ms``
     - tail current and gm of one input device
     - operating point, pair at the start of evaluation
   * - ``density``, ``gamma``
     - drain noise of the pair and its excess noise factor
     - noise point; gamma = density^2 / (8kT gm)
   * - ``vtn_on``
     - latch NMOS threshold as it turns on
     - operating point
   * - ``buffer_p_ma`` to ``follower_early_ma``
     - output stage currents
     - operating point, as ``estimate::bias``
   * - ``unit_mv_0.15`` to ``unit_mv_0.35``
     - input that one trim unit finger stands for, at the gate
     - see below

The regeneration window starts at the first sample after the clock edge where
abs(V(X) - V(Y)) reaches 2% of VDD and ends at the last sample before it passes 20%.
It must hold at least 10 samples, and the difference must grow from each sample to the
next. A window that is too short, or a trace that stalls or dips inside it (a
metastable or noisy latch), stops the fit with a message that says which. The
window starts at the edge and not at ``t_int``, because at ss_cold X and Y are already
a third of a volt apart when their common mode reaches VDD - ``vtp``.

The node capacitance is a large-signal figure. Over the precharge that follows the
node's fall, from CLK starting to fall to CLK starting to rise again, we integrate the
drain currents of every device on the node (``@m...[id]``, counted positive into the
node). For X these are the precharge PMOS, the latch PMOS and the latch NMOS, and for
P the precharge PMOS, the latch NMOS and the input device. Gates carry no current, so
this is exactly the charge stored on the node, and dividing it by the node's swing
gives its capacitance averaged over the swing. It includes the coupling to CLK and to
the other side. The node must rise by at least VDD/2 in that window, which it does in
the decision where it falls.

The supply charge covers the whole block: the core, the X and Y inverters and one flip
of the output latch with its 5 fF loads. The clock source is not counted. Multiply by
the corner's VDD for the energy. Note that a PRBS pattern flips the output latch on
only half of its decisions, so the energy bench sees less.

The trim unit is read in the first two decisions. At the moment abs(V(X) - V(Y)) of
the main core reaches 10 mV, both it and the copy with the finger are still in their
linear range, so the copy's difference over the main core's, times the 1 mV input,
is the input the on finger stands for. The sign of each decision is taken out, and the
two decisions are averaged. A finger that speeds P reads positive. A long finger whose
channel, once P falls, slows its side more than its current speeds it reads negative.
This is a linear-range figure from one moment of the decision, not a trip point. The
trim bench over all 32 codes will measure the real steps.

Models behind the figures
~~~~~~~~~~~~~~~~~~~~~~~~~

We hold the bench figures to two simple models.

Regeneration follows tau = C/gm. The proc ``characterise::latch`` runs an operating
point with X and Y at their common mode and P at its voltage in the middle of the
regeneration window, the tail node where the bench had it, and CLK high. gm is that of
the latch NMOS divided by 1 + (gm + gmb + gds)/g_in, where g_in is the output
conductance of the input device under P, plus that of the latch PMOS, less the output
conductance of both latch devices. C is every device capacitance on X from the same operating point
(gate capacitance of the other latch half and of the X inverter, drain capacitance and
junction of the latch devices and the precharge PMOS), with the capacitance between X
and Y added once more because X and Y move in opposite directions.

The integration gain follows A_int = gm * t_int / C(P), with gm of one input device at
the start of evaluation (``estimate::bias``, P at VDD and the tail on) and C(P) from the
table. This holds at tt and ss_hot. It fails where ``vtp`` and the speed of the P nodes
part ways: at ss_cold, where ``vtp`` is 0.92 V at 1.62 V, the latch has regenerated well
before the common mode reaches VDD - ``vtp``, and at ff_hot, where ``vtp`` is 0.43 V,
integration ends before P and Q have finished their fall.

The noise proxy uses the same model. The pair integrates an input-referred variance of
4kT gamma/(gm t_int), and with A_int = gm t_int/C(P) that is

   vn = sqrt(4 kT gamma / (A_int C(P)))

with gamma = 1 and T from the corner. It ranks the corners and is not a prediction. It
takes A_int from the bench, so it inherits the flaw of ``t_int`` above. It flatters
ss_cold, whose gain includes part of the regeneration, and it makes ff_hot look about
twice as noisy as ss_hot, against about 1.2 times in the design review (R6). The noise
bench will replace it.

The grid
~~~~~~~~

Four widths and the input pair's length are swept, each width per finger with the
finger counts of the design input. A grid is given as ``from:to:count``, so
``--input-w 1.2:2.0:3`` is 1.2, 1.6 and 2.0 um.

.. list-table::
   :header-rows: 1

   * - Option
     - Size
     - Default
   * - ``--input-w``
     - input pair width
     - 1.6:2.4:3
   * - ``--input-l``
     - input pair length
     - 0.15:0.25:3
   * - ``--latch-n-w``
     - latch NMOS
     - 1.2:1.8:2
   * - ``--latch-p-w``
     - latch PMOS
     - 0.72:1.08:2
   * - ``--tail-w``
     - tail
     - 1.2:2.0:3

The tail finger sits in the input row, so it may not be wider than an input finger. A
wider tail is clipped to the input width, the command says at how many grid points it
did so, and a point that then repeats another is run only once. The default grid
therefore has no point with a 2.0 um tail beside 1.6 um input fingers, and sizes in
that corner of the grid cannot be interpolated. ``--corner`` (repeatable) narrows the
corners, and ``--threads`` sets how many runs go at once, one ngspice thread each (the
core count by default). The run folders go under ``build/runs/characterise``.

The table and its readers
~~~~~~~~~~~~~~~~~~~~~~~~~

The table is a CSV file, by default ``data/strongarm_slicer/characterise.csv``, whose
first line is a comment holding the command that made it, with every grid spelled out.
The second line lists the fixed sizes the table was made with, from the design input,
so that ``feltslicer size`` can refuse a table made with other fixed parts. The next
line names the columns. A row of an infeasible point has ``status`` infeasible and
empty figures. A short report of the run goes to ``runs/characterise.rst``
(``--report``).

``characterise::read`` returns the rows as dicts. It rejects a table without one of
the columns above, a size or a figure of an ok row that is not a number, a status
other than ok or infeasible, and a corner that is not in the locked limits, each with
the file and line. ``characterise::interpolate`` gives any figure at sizes inside the
grid, linearly in each swept size between the grid points around it, and refuses sizes
outside the grid or a cell with a missing or infeasible point. ``characterise::index``
sorts the rows by corner and point once, so a search interpolates without scanning
the table.

Results
~~~~~~~

The committed table holds 96 sizes at 4 corners, 384 runs in 562 s with 6 at a time
on 8 cores, as ``runs/characterise.rst`` records with its command. That is about
9 s of one core a run, so the same table takes about 28 minutes on 2 cores, over the
15 minutes the plan allows a characterisation; a run costs about a fifth more since
the five trim-unit cores joined the deck. Every point decided. At the hand sizes of
the first block (input 1.6 um by 0.15 um, latch NMOS 1.2 um, latch PMOS 0.72 um, tail
1.6 um) it gives:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - ``vtp`` (V)
     - 0.719
     - 0.919
     - 0.561
     - 0.432
   * - t_int (ps)
     - 67.6
     - 161.2
     - 101.5
     - 40.1
   * - A_int
     - 28.0
     - 349.5
     - 28.5
     - 6.73
   * - tau (ps)
     - 19.9
     - 32.1
     - 31.1
     - 15.1
   * - t_xy (ps)
     - 79.5
     - 115.4
     - 133.7
     - 62.2
   * - charge (fC)
     - 77.0
     - 63.2
     - 74.2
     - 99.6
   * - energy (fJ)
     - 138.5
     - 102.4
     - 120.2
     - 197.2
   * - C(P), C(Q) (fF)
     - 6.87
     - 6.96
     - 7.58
     - 6.79
   * - C(X), C(Y) (fF)
     - 5.36
     - 5.10
     - 5.54
     - 5.57
   * - noise proxy (mV)
     - 0.29
     - 0.07
     - 0.32
     - 0.69
   * - tail current (mA)
     - 0.568
     - 0.362
     - 0.336
     - 0.800
   * - gm of one input device (mS)
     - 2.76
     - 2.42
     - 1.71
     - 2.80
   * - gamma
     - 1.60
     - 1.49
     - 1.88
     - 1.75
   * - trim unit, 0.15 um finger (mV)
     - 2.59
     - 1.35
     - 2.09
     - 2.94
   * - trim unit, 0.25 um finger (mV)
     - 2.26
     - 2.11
     - 2.52
     - 2.13
   * - trim unit, 0.35 um finger (mV)
     - 1.72
     - 2.07
     - 2.22
     - 1.31

The trim unit does not follow the pair's overdrive alone. A finger as short as the
pair (0.15 um) behaves as the hand estimate says: its unit is smallest at ss_cold and
largest at ff_hot, a ratio k of 2.2. A longer finger turns on weaker at the fast
corners and its channel, once P falls, slows its side more there, so at 0.25 um the
unit is nearly flat over the corners (k of 1.2) and at 0.35 um it is smallest at
ff_hot. A 1.0 um finger moved the decision the wrong way at tt (a scratch run before
the table). The finger length is therefore a design choice that step 3 makes, and the
table carries five of them.

Checks
~~~~~~

``tests/characterise.test`` runs two points of the committed table again (the hand
sizes at tt and one point at ff_hot) and holds every figure to the table within 1%. The
tt point then goes against both models, within 25%. In the test run of the commit that
added this step (``tclsh tests/all.tcl -file characterise.test``):

.. list-table::
   :header-rows: 1

   * - Figure at tt
     - Bench
     - Model
     - Ratio
   * - tau
     - 19.87 ps
     - 18.88 ps (6.17 fF over 0.327 mS)
     - 1.05
   * - A_int
     - 27.98
     - 27.13 (2.756 mS times 67.6 ps over 6.871 fF)
     - 1.03

At the other three corners the same tau model agrees within 7%. The gain model is 25%
low at ss_hot and misses by a factor of 6 at ss_cold and 0.4 at ff_hot, for the reasons
given above. These come from the table rows at the default sizes against
``characterise::latch`` and ``estimate::bias`` at each corner (scratch runs, not kept).

Two more cases hold the new columns to a second simulation. The pair's current and
gm and the six output stage currents of the table agree with a separate operating
point (``estimate::bias``) within 1%. For the trim unit, the tt point is run again
with its 2.263 mV (0.25 um finger) applied against the finger at the inputs of the
copies; the same reading then leaves +0.180 mV, 8% of the unit, where a factor of 2
or a wrong sign would leave 100% or more (test run of the commit that added the
columns).

The test also checks the regeneration fit on made-up traces (one point short of the
window count, exactly the count, a stall and a dip inside the window), the readers on
the tables in ``tests/cases/characterise/``, and that a point whose input pair never
turns on comes back infeasible.

Step 3, size
------------

``feltslicer size`` chooses the input pair's width and length, the latch NMOS and
PMOS widths, the tail width and the trim unit finger's length, with no simulation. It
reads the design input ``design/strongarm_slicer/design.txt``, the step 2 table, the
wiring fit and the locked limits, and writes ``build/sizes/strongarm_slicer.txt``.
``make`` runs it before the netlist writer and the layout generator, which both read
that file through ``sizes::read``. ``make sizes`` copies it over the committed
``design/strongarm_slicer/sizes.txt``, whose first line names the command, and a
``[[rebuilt]]`` entry in ``signoff/strongarm_slicer.toml`` holds the two equal. To get
other sizes we change the design input or the tables, never the sizes file.

The design input
~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Entry
     - Value
     - Use
   * - fixed sizes
     - precharge, inverters, output latch, finger counts, lengths and flavours
     - every device group the tool does not size; the table must have been made with
       the same values, or the step stops and asks for a new characterisation
   * - ``unit_w``, ``unit_nf``, ``unit_lvt``
     - 0.42 um, 1, low threshold
     - the trim unit finger, whose length the step picks
   * - ``ber``, ``eye_mv``
     - 1e-12, 10 mV
     - step 1 checks that ``noise_mv`` and ``offset_mv`` fit the eye at that BER
   * - ``noise_mv``, ``offset_mv``
     - 1.0 mV, 2.0 mV
     - noise and residual offset budgets at the pins
   * - ``vote_margin_mv``
     - 0.9 mV
     - margin a 15-vote majority needs at 1.0 mV rms, so the unit limit is
       2 (2.0 - 0.9) = 2.2 mV
   * - ``trim_units``, ``coverage_sigma``
     - 15, 3.5
     - the trim range must cover 3.5 sigma of the untrimmed offset at every corner
   * - ``coupling_gain``
     - 0.9
     - the front end's least gain; noise, offset and trim unit are divided by it, and
       the delay is taken at 0.9 mV on the gates
   * - ``delay_ps``, ``energy_fj``
     - 475 ps, 225 fJ
     - the core's allocation, see below

The search
~~~~~~~~~~

The candidates are the table's grid points and the points half way between them in
every swept size, rounded to 0.01 um, with the tail no wider than the input. With the
committed table that is 990 candidates, of which 945 can be interpolated (the others
need a 2.0 um tail beside 1.6 um input fingers, which the table does not hold).
For each candidate the step predicts every corner with step 4's model and the wiring
fit, as the block will be drawn and extracted: the delay at 1 mV on the pins, the
energy per decision, the noise and the offset sigma at the pins, and the trim unit of
each finger length.

The slowest, the noisiest and the hungriest corner are then taken from those figures
(``size::pick``), never from a corner's name or its place in the file. A candidate must
meet four constraints:

.. list-table::
   :header-rows: 1

   * - Constraint
     - Where
     - Limit
   * - delay
     - slowest corner
     - ``delay_ps``
   * - energy
     - hungriest corner
     - ``energy_fj``
   * - noise
     - noisiest corner
     - ``noise_mv``
   * - trim coverage
     - every corner
     - 3.5 sigma within 15 units

For the coverage the step tries every finger length of the table. It takes the
length's largest unit over the corners at the 2.2 mV limit and the other corners in
the table's ratio to it, because the trim will set the finger's width for that limit
and a finger's current and channel charge both scale with its width. 15 of those
units must then reach 3.5 times the offset sigma at every corner, and the length that
covers the worst corner best is kept. A length whose unit moves the wrong way at a
corner is not used. Among the candidates that meet all four, the one of least energy
at its hungriest corner wins; ties go to the first in the lattice.

The step prints the corners of the chosen sizes, how many candidates it weighed on
how many table points, the sizes, the binding constraint and every figure at every
corner. The binding constraint is the one that the most cheaper candidates fail
alone. Where no candidate meets all four, the step stops and names each constraint
that stands alone in the way, with the best figure the candidates meeting the others
reach.

Acceptance
~~~~~~~~~~

Before it writes the sizes, the step predicts every locked row it can at every
corner: delay against 500 ps, energy against 250 fJ, noise against 1.0 mV, and the
offset_residual row as the trim rule at the row's own unit limit (a unit of at most
2 (2.0 - 0.9) mV, and 15 units covering 3.5 sigma). Where one fails it stops, with the
row, the corner and the figure, and writes nothing, so ``make`` stops too.

The committed sizes
~~~~~~~~~~~~~~~~~~~

From the committed inputs (``bin/feltslicer size``, run by ``make``):

.. list-table::
   :header-rows: 1

   * - Corner
     - Delay (ps)
     - Energy (fJ)
     - Noise (mV)
     - Offset sigma (mV)
     - 15 units cover (mV)
     - Unit (mV)
   * - tt
     - 305.9
     - 159.3
     - 0.440
     - 7.83
     - 8.38
     - 1.96
   * - ss_cold
     - 472.0
     - 119.8
     - 0.306
     - 7.45
     - 8.03
     - 1.87
   * - ss_hot
     - 459.3
     - 137.7
     - 0.565
     - 7.91
     - 9.19
     - 2.14
   * - ff_hot
     - 240.9
     - 220.8
     - 0.704
     - 9.28
     - 9.43
     - 2.20

It weighed 945 candidates on the 384 table points in 12 s and chose the input pair at
1.6 um by 0.18 um, the latch at 1.2 and 0.72 um, the tail at 1.6 um and a trim finger
0.35 um long. The binding constraint is delay at ss_cold, 472 ps against 475 ps (3
cheaper candidates fail it alone), and the coverage at ff_hot is close behind at 0.98
of the trim range. Only the pair's length differs from the hand sizes of the first
block: 0.18 um against 0.15 um, which takes the predicted offset sigma at the gates
from 7.3 to 9.3 mV down to 6.7 to 8.4 mV at the same delay and energy.
``doc/strongarm_slicer.rst`` compares the two after extraction.

The allocation
~~~~~~~~~~~~~~

The plan gives the core without trim 400 ps and 185 fJ. No candidate of the table
comes near, with or without the trim coverage: the fastest reaches 439 ps (at 258 fJ)
and the cheapest 217 fJ (at 497 ps), and along the front between them a picosecond
costs about 0.7 fJ (scratch listing of all 945 candidates from the committed table).
The coverage itself costs little here: half the candidates meet it, and the cheapest
of those draws 218 fJ. The distance to the plan is the block's own, as the first
block's sign-off showed (472 ps and 200 fJ after extraction). The design input
therefore carries 475 ps and 225 fJ, about 5% inside the delay row and a tenth inside
the energy row. That leaves the trim fingers about 28 ps and 29 fJ before the rows,
against the 50 ps and 40 fJ the plan sets aside for them, so the trim issue must win
delay or energy back elsewhere or the rows will not hold with the fingers in.

The fastest_corner fault
~~~~~~~~~~~~~~~~~~~~~~~~

``tests/faults/fastest_corner.patch`` makes ``size::corners`` take the corner of least
delay as the slowest. The search then holds 475 ps at ff_hot, where every candidate
is fast, and picks the cheapest candidate that covers the trim: the tail shrinks to
1.2 um and everything else stays. Its acceptance predicts 496 ps at ss_cold and
498 ps at ss_hot, inside the 500 ps row, so it writes the sizes and the fault is not
caught (scratch run of the patched step, which prints the figures above). Drawn,
extracted and simulated (scratch runs of the delay bench at ss_cold and ss_hot and the
energy bench at ff_hot on the extracted netlist), that block reaches 481 ps at
ss_cold, 453 ps at ss_hot and 202 fJ at ff_hot: it holds the rows too. The fault entry
stays in ``signoff/strongarm_slicer.toml`` and the fault stays listed. The design is
not made slower to catch it.

Checks
~~~~~~

``tests/size.test`` picks corners from made-up figures in both orders, and from two
corners given the same tt rows with tau (or gamma) scaled at one of them, with the
table and the corner list in both orders. It refuses tables with a missing corner, a
missing column, a garbled cell, a corner outside the locked limits or other fixed
sizes, and design inputs without a target, with a chosen size or with an eye too small
for the budgets. The acceptance is tried just past each row at one corner. Against the
committed table it finds the least delay any candidate meeting the other constraints
reaches, then asks for 1 ps less (the step stops with delay named) and 1 ps more (it
passes, bound by delay), and an energy target no candidate meets. Last, the step run
twice from the committed inputs writes the committed sizes file both times. The
``noisiest_by_name`` fault names ss_hot as the noisiest corner, and its entry expects
``noisiest-hot`` to fail.

Step 4, predict
---------------

``feltslicer predict --corner C --netlist FILE`` predicts the delay and energy benches
of a netlist at one corner without a transient, and its input-referred noise and
offset sigma. It reads the block's sizes back from its devices, takes the step 2
figures at those sizes, reads the wiring capacitance of every net from the netlist's
capacitors, and corrects the figures for it. It runs no simulation: the operating
point of the pair, the latch NMOS and the output stage comes from the table's columns
at the same sizes, so one prediction takes about 0.16 s at any corner. ``--sizes FILE``
writes the schematic of a sizes file and predicts the block as the generator would
draw it, with the wiring of each net from the fit below (Wiring model). From the
committed sizes (the tool's, ``design/strongarm_slicer/sizes.txt``) it gives 303, 467,
455 and 239 ps and 159, 120, 138 and 221 fJ at tt, ss_cold, ss_hot and ff_hot
(``bin/feltslicer predict --sizes design/strongarm_slicer/sizes.txt`` at each corner,
scratch runs). These delays are at 1 mV on the gates. ``feltslicer size`` predicts
them at 1 mV on the pins through a coupling gain of 0.9, which adds tau ln(1/0.9),
3 to 5 ps, to each.

Delay
~~~~~

The delay uses the table's measured crossing of X and Y and its tau rather than t_int
and A_int, because A_int misses the pair's gm*t_int/C(P) by factors of 6 and 0.4 at
ss_cold and ff_hot (Step 2). The step 2 table gives the schematic's crossing of X and
Y through VDD/2 (``t_xy``),
the regeneration time constant tau and the large-signal capacitance on P and X, each
interpolated between the grid points that bracket the sizes. A width outside the
table's range is refused. Wiring slows the common-mode fall of P and X in proportion
to the capacitance it adds, and it slows regeneration in proportion to the
capacitance on X, where the capacitance between X and Y counts twice because the two
nodes move apart:

.. list-table::
   :header-rows: 1

   * - Stage
     - Model
   * - ``t_xy_ps``
     - t_xy x (C_P + C_X + w_P + w_X) / (C_P + C_X)
   * - ``t_pq_ps``
     - t_xy x (C_P + w_P) / (C_P + w_P + C_X + w_X), the share of the fall that P takes
   * - ``t_buffer_ps``
     - t_xy + (2.8 - ln(V/1 mV)) x tau x (C_X + w_X + w_XY) / C_X, at least t_xy
   * - ``t_first_ps``
     - t_buffer + the pull-down edge of ``estimate::output``
   * - ``t_last_ps``, ``tdec_ps``
     - t_buffer + the later edge of ``estimate::output``

Here w is the wiring on a net (``w_X`` includes its capacitance to Y once) and V the
overdrive, 1, 10 or 100 mV. The factor 2.8 is the regeneration of a 1 mV decision in
time constants, from the crossing of X and Y through VDD/2 to the inverter's crossing.
On the schematic of the committed sizes it is 2.9, 3.2, 2.3 and 2.7 at tt, ss_cold,
ss_hot and ff_hot (``t_buffer_ps - t_xy_ps`` of the delay bench over the table's tau).
The output stage is the hand estimate of ``doc/strongarm_slicer.rst`` (Hand checks) on
the capacitance of the netlist's own nets, with 5 fF on each output.

Front end
~~~~~~~~~

A netlist with the front end (MIM coupling capacitors on CINP and CINN) is predicted
at the pins. ``front_end::parts`` finds the MIMs, the xhigh_po segments and the native
switches. Cc is the kit's density and plate growth at the corner's capacitor setting
(``parameters_cap_nom``, ``_high`` or ``_low``) over each MIM's W and L, plus any
extracted capacitor from the coupled node to its own pin (case F27). Cin is every other
capacitance on the coupled node and the pair gate. The coupling gain Cc/(Cc + Cin)
takes each overdrive down before regeneration, and the lower side's gain is used.

The kick is worked by charge: the pair's channel charge Cox W L (VG - Vth), with
VG - Vth taken as 2I/gm from the table's ``current_ma`` and ``gm_input_ms``, plus the
overlap charge of TAIL falling from about VCM and of P falling from VDD, over Cc + Cin.
It lowers the pair's overdrive while it integrates, so the front end's cost is
k t_xy dV / (2I/gm), added to t_xy and every later stage, and to t_pq in proportion.
The first-order share (k = 1) gave 4 to 6 ps against 8 to 19 ps measured on the
extracted block with 9 um switches (layout of commit 0063548, delay bench of commit
ceda1b0, against the core alone of commit f1222be), 2.5 to 3.3 times as much over the
four corners, so k is 2.8. The rest is the gate's bounce through the switch before it
shares the kick with Cc (46 to 74 mV at the gate for 30 ps), and the gate's wiring.
``bin/feltslicer predict`` prints ``coupling_gain``, ``kick_mv`` and ``front_end_ps``.

Energy
~~~~~~

The table's supply charge covers one decision of the whole block, with the output
latch flipping every time. PRBS7 flips it on half the decisions, so half the charge
of the rising output's devices and its 5 fF load comes off. Each wiring capacitor then
adds C x VDD^2 times a share: the activity of its net where the other end is a rail or
the clock, and the difference of the two activities where both ends switch, because
two nets that fall and rise together draw little through the capacitor between them.
The activities are those of ``estimate::energy``: 1 for P and Q, 0.75 for X and Y,
0.25 for the tail and 0.5 for SX, SY, OUT and OUTB.

Held to simulation
~~~~~~~~~~~~~~~~~~

Signoff runs ``benches/strongarm_slicer/predicted_ratio.tcl`` after every delay and
energy run, on the netlist and corner of that run. It prints the largest ``tdec_ps`` of
the run, or its ``decision_fj``, over the prediction as ``predicted_ratio``, and fails
the run when the log has no such figure or one that failed. The rows predict_delay
and predict_energy hold the ratio to 0.8 to 1.25, and the project aims at 10%.
``signoff run signoff/strongarm_slicer.toml --only spec`` on the extracted block of
commit 4d8e4d8 gave:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - tdec_ps simulated
     - 293
     - 472
     - 422
     - 222
   * - tdec_ps predicted
     - 295
     - 468
     - 448
     - 227
   * - delay ratio
     - 0.99
     - 1.01
     - 0.94
     - 0.98
   * - decision_fj simulated
     - 141
     - 106
     - 122
     - 200
   * - decision_fj predicted
     - 148
     - 110
     - 128
     - 209
   * - energy ratio
     - 0.95
     - 0.96
     - 0.96
     - 0.96

On the schematic the prediction is 12 to 14% slow (220, 347, 336 and 170 ps against
196, 307, 294 and 149 ps) and 2 to 7% high in energy, because the output stage
estimate is pessimistic by about that much, as the hand check shows. After extraction
the stages before the output stage come out short instead (``t_xy_ps`` 106 against
115 ps at tt, ``t_buffer_ps`` 187 against 204 ps), so the sum lands closer than its
parts. These schematic figures come from ``bin/feltslicer predict`` at commit 4d8e4d8
and ``bin/feltslicer bench`` on the schematic of the same sizes (scratch runs).

``tests/predict.test`` holds the stages and the energy to hand calculations on small
made-up figures (the decision ends on the later output edge, each wiring capacitor is
counted once), reads the sizes back from the schematic exactly, refuses a netlist
without a follower, a garbled width, a corner outside the locked limits and a width
just outside the table while it accepts one on its edge, checks that the extracted
block is predicted slower and dearer than its schematic by the wiring it adds, and
that the post script fails on a log without its figure.

Wiring model
~~~~~~~~~~~~

Step 4 predicts the extracted block from its sizes, before anything is drawn, so it
needs the capacitance that the wiring of the layout adds to each node. We get it from
the layout generator itself. A set of sizes is drawn with ``layout/strongarm_slicer.tcl``
and extracted with ``signoff extract``, each in its own scratch folder under
``build/wiring/``, and the wiring capacitance of each node is fitted against the widths
that set its strip and wire lengths. ``::feltslicer::wiring::predict sizes`` then
returns a dict of net to fF for P, Q, X, Y, SX, SY, OUT, OUTB and TAIL, plus ``x_y``
and ``out_outb``.

Only the ``C`` lines of the extracted netlist count. Device gate and junction
capacitance come from the models and are left to the caller. The pieces of a net
(``x__label10xn2`` and so on) are merged, and a capacitor between two nets counts on
both, so the figure for X already holds its coupling to Y. The coupling between X and
Y and between OUT and OUTB is also given on its own, because it counts twice when the
two nodes move apart and a delay model must add it once more. A capacitor between two
pieces of the same net would be no load and is dropped, although the extractor writes
none today.

Generated sizes
^^^^^^^^^^^^^^^

Fourteen sizes go into the fit and one more is held back to check it. Each starts from
the fixed sizes of the design input (``::feltslicer::sizes::design
design/strongarm_slicer/design.txt``), less the trim unit finger, which the layout does
not draw. It must then give every size that ``feltslicer size`` chooses (``input_w``,
``input_l``, ``latch_n_w``, ``latch_p_w``, ``tail_w``) and may change other widths
and the input finger count. ``committed`` gives the hand sizes (1.6, 0.15, 1.2, 0.72
and 1.6 um) and nothing else. The size ``small`` has every size at the low end of the
table below and ``large`` every size at the high end, so the two span the range of
every fitted term. The other eleven (listed in ``::feltslicer::wiring::generated``)
mix high and low widths so that no two groups move together. The input gate length
is 0.15 um in five of the fourteen, 0.25 um in four and 0.35 um in five, each time
with other widths and finger counts. The held-back size lies inside the
range and on no generated point, with an input length of 0.3 um and five fingers, as
the design input fixes.

.. list-table::
   :header-rows: 1

   * - Size (um, fingers)
     - Low
     - High
     - Committed
     - Held back
   * - ``input_w``
     - 1.2
     - 2.4
     - 1.6
     - 1.9
   * - ``input_l``
     - 0.15
     - 0.35
     - 0.15
     - 0.3
   * - ``input_nf``
     - 5
     - 9
     - 5
     - 5
   * - ``tail_w``
     - 1.0
     - 2.0
     - 1.6
     - 1.5
   * - ``latch_n_w``
     - 0.84
     - 1.8
     - 1.2
     - 1.3
   * - ``latch_p_w``
     - 0.42
     - 1.08
     - 0.72
     - 0.8
   * - ``precharge_w``
     - 0.42
     - 1.08
     - 0.72
     - 0.8
   * - ``buffer_n_w``
     - 0.42
     - 0.84
     - 0.42
     - 0.55
   * - ``buffer_p_w``
     - 0.72
     - 1.5
     - 1.0
     - 1.1
   * - ``pull_n_w``
     - 0.84
     - 1.8
     - 1.2
     - 1.4
   * - ``keeper_n_w``
     - 0.42
     - 0.84
     - 0.42
     - 0.55
   * - ``keeper_p_w``
     - 0.72
     - 1.5
     - 1.0
     - 1.1
   * - ``follower_w``
     - 0.6
     - 1.2
     - 0.84
     - 0.95

Every size keeps what the generator accepts: an odd input finger count, two tail
fingers, one finger for every other group and a tail no wider than the input. Every
length other than ``input_l`` stays at 0.15 um and the threshold flavours as in the
design input. Note that three input fingers are not in the range although the
generator draws them, because the extraction of that layout does not match the
schematic (OUT and OUTB each gain a PMOS source or drain and VDD loses two).

Fit form
^^^^^^^^

Several strips and wires follow the height of a whole row rather than of one device,
so the fit may use the row heights as the generator names them:

.. list-table::
   :header-rows: 1

   * - Term
     - Widest of
   * - ``core_top``
     - ``input_w``, ``latch_n_w``
   * - ``pfet_w``
     - ``latch_p_w``, ``precharge_w``
   * - ``upper_p_w``
     - ``buffer_p_w``, ``keeper_p_w``
   * - ``upper_n_w``
     - ``buffer_n_w``, ``pull_n_w``, ``keeper_n_w``, ``follower_w``

A term is a size or row height, a product of two or three of them, or the inverse of
one. P, Q and TAIL may take ``input_w*input_nf``, ``input_nf``, ``input_w``,
``tail_w``, ``latch_n_w``, ``core_top``, ``precharge_w``, ``pfet_w``,
``input_nf*input_l``, ``input_w*input_nf*input_l`` and ``input_l``. The input gate
length sets the pitch of the P and TAIL strips in the core row, so it moves their
coupling, while no row height depends on it. X, Y and ``x_y`` may take
``latch_n_w``, ``core_top``, ``latch_p_w``, ``precharge_w``, ``pfet_w``,
``buffer_n_w``, ``buffer_p_w`` and ``upper_p_w``. The upper tier (SX, SY, OUT, OUTB
and ``out_outb``) may take ``buffer_n_w``, ``buffer_p_w``, ``upper_p_w``,
``upper_n_w``, ``keeper_n_w``, ``keeper_p_w``, ``pull_n_w``, ``follower_w`` and
``1/upper_n_w``. The last one is there because the OUT and OUTB metal 3 tracks run one
upper nfet row apart, so their coupling falls off with that height.

Every fit is a constant plus a linear sum of terms. We try every set of one term, then
of two and so on, up to five, and take the first set size whose best set brings all
fourteen generated sizes within 2%. This gives:

.. list-table::
   :header-rows: 1

   * - Net
     - Wiring capacitance (fF, sizes in um)
     - Worst over the generated sizes
     - Held back
   * - P
     - 0.241 + 0.184 ``input_w*input_nf`` + 0.0749 ``input_nf`` + 0.103 ``precharge_w`` + 0.124 ``pfet_w`` - 0.113 ``input_w*input_nf*input_l``
     - -1.8%
     - -0.1%
   * - Q
     - 0.236 + 0.184 ``input_w*input_nf`` + 0.0756 ``input_nf`` + 0.102 ``precharge_w`` + 0.124 ``pfet_w`` - 0.113 ``input_w*input_nf*input_l``
     - -1.9%
     - -0.1%
   * - X
     - 1.470 - 0.143 ``latch_n_w`` + 0.308 ``core_top`` + 0.118 ``upper_p_w``
     - +1.7%
     - +0.2%
   * - Y
     - 1.470 - 0.160 ``latch_n_w`` + 0.316 ``core_top`` + 0.123 ``upper_p_w``
     - +1.8%
     - +0.2%
   * - SX
     - 0.788 + 0.224 ``buffer_n_w`` + 0.117 ``buffer_p_w`` + 0.113 ``upper_p_w``
     - +1.8%
     - -0.6%
   * - SY
     - 0.777 + 0.223 ``buffer_n_w`` + 0.118 ``buffer_p_w`` + 0.113 ``upper_p_w``
     - +1.8%
     - -0.6%
   * - OUT
     - 2.296 + 0.217 ``upper_p_w`` + 0.195 ``keeper_n_w`` + 0.181 ``follower_w``
     - -1.1%
     - +0.5%
   * - OUTB
     - 2.288 + 0.246 ``upper_p_w`` + 0.215 ``keeper_n_w`` + 0.196 ``follower_w``
     - -1.4%
     - +0.1%
   * - TAIL
     - 0.030 + 0.315 ``input_w*input_nf`` + 0.268 ``input_nf`` + 0.387 ``tail_w`` - 0.184 ``input_w*input_nf*input_l``
     - -1.7%
     - +0.8%
   * - X to Y
     - 0.419 + 0.0486 ``core_top`` + 0.0340 ``pfet_w`` - 0.0098 ``buffer_p_w``
     - +1.9%
     - -0.7%
   * - OUT to OUTB
     - 0.563 + 0.225/``upper_n_w`` + 0.0406 ``keeper_n_w`` - 0.0575 ``follower_w``
     - +1.8%
     - +1.9%

The input pair sets most of the spread. P grows from 1.7 to 4.7 fF and TAIL from 3.3 to
9.1 fF over the generated sizes, with their strap count and length, while every other
node moves by less than 30%. A longer input gate lowers P and TAIL, because the P and
TAIL strips move apart and their coupling (about 0.17 fF per um of input width and
finger at 0.15 um, 0.12 fF at 0.35 um) falls by more than the coupling of the longer
gates to INP and INN rises. At the committed widths, 0.35 um takes 9% off P and 7% off
TAIL. No other net needs a term in the input length. The two halves are drawn as
mirrors but not quite alike (the latch crossings and the output tracks sit at two
heights), so each net has its own fit. At the held-back size the fit gives:

.. list-table::
   :header-rows: 1

   * - Net
     - Extracted (fF)
     - Fitted (fF)
     - Error
   * - P
     - 2.225
     - 2.223
     - -0.1%
   * - Q
     - 2.219
     - 2.217
     - -0.1%
   * - X
     - 1.993
     - 1.997
     - +0.2%
   * - Y
     - 1.994
     - 1.998
     - +0.2%
   * - SX
     - 1.170
     - 1.164
     - -0.6%
   * - SY
     - 1.160
     - 1.153
     - -0.6%
   * - OUT
     - 2.798
     - 2.813
     - +0.5%
   * - OUTB
     - 2.860
     - 2.862
     - +0.1%
   * - TAIL
     - 4.375
     - 4.412
     - +0.8%
   * - X to Y
     - 0.531
     - 0.528
     - -0.7%
   * - OUT to OUTB
     - 0.679
     - 0.691
     - +1.9%

These figures are from the run that wrote the committed table (``tclsh
lib/feltslicer/wiring.tcl --out data/strongarm_slicer/wiring.csv``), with the layout
generator as of commit 7785249.

Seven of the fourteen generated sizes, and none of the held-back one, fail DRC by a
few tens of nm (mcon and metal 1 spacing on the X column of the pfet row where
``latch_p_w`` and ``precharge_w`` differ, mcon and poly spacing in the upper tier for
some widths). They fail the same way with the input length at 0.15 um, and every one
passes LVS, so their wiring is taken as drawn.

The table and the predictor
^^^^^^^^^^^^^^^^^^^^^^^^^^^

``data/strongarm_slicer/wiring.csv`` is a generated file. Its first line names the
command that made it, and each row after the header holds a term, its range over the
generated sizes (``low``, ``high``) and its coefficient on every net, zero where a net
does not use it. Every size of the generated sizes has a row, used or not, and so do
the constant and the derived terms. ``wiring::read`` rejects a table without one of
these columns, a coefficient or range that is not a number, a term it cannot read and
a table without a constant row, each with the file and line.

``wiring::predict`` never extrapolates. A size must lie within the range of its row,
so an input length outside 0.15 to 0.35 um, any other length than 0.15 um, another
threshold flavour or a finger count outside the generated ones is refused until the
fit is generated again with it varied. It also refuses sizes that lack a group the fit
needs. Sizes may carry more than the fit needs (the ``unit_*`` sizes of the design
input, for example). It does not repeat the generator's own rules, so a size the
generator refuses (an even input finger count, a tail wider than the input) must be
caught before it gets here.

To generate the table again, run from the repository root::

    tclsh lib/feltslicer/wiring.tcl --out data/strongarm_slicer/wiring.csv

It draws and extracts the fourteen sizes and the held-back one, one after the other, in
about two minutes, writes the table and prints the fit of every net with its worst
error and the held-back comparison above. ``--folder`` moves the scratch folders from
``build/wiring``. The generated and held-back sizes are in ``lib/feltslicer/wiring.tcl``.

``tests/wiring.test`` draws and extracts the held-back size again and holds every net
and both couplings to the committed table within 10%. It also checks the reader on a
table with a column dropped and with a garbled coefficient, the predictor on sizes that
lack the keeper nfet group and on input widths and lengths 5 nm either side of both
range limits, that P, Q and TAIL fall and X stays as the input length grows, that
every generated size gives every chosen size and takes the rest from the design input,
the term forms (a product of four and the inverse of a product are refused), the term
selection on made-up data with its candidates in either order, and the capacitance
sums on a small netlist.

Noise and offset sigma
~~~~~~~~~~~~~~~~~~~~~~

``::feltslicer::noise::vn sizes corner`` predicts the input-referred rms noise of the
core and ``::feltslicer::noise::offset_sigma sizes corner`` the sigma of its untrimmed
offset, both in mV. Neither runs a simulation. Each takes the step 2 table at the
sizes, operating point included, and returns a dict whose first entry is ``vn_mv`` or
``offset_sigma_mv`` and whose other entries are the parts below. The corner is a name
from the locked limits (or a corner dict with that name). Options are ``-table`` (the
committed table by default), ``-limits``, ``-matching`` (the kit file of matching
constants) and ``-inputs``, which hands in the inputs of an earlier ``noise::inputs``
call so that one lookup serves both figures.

Inputs
^^^^^^

From the table we take t_int, A_int, t_xy, C(P) and C(X), the last two as the larger of
the two sides, and the operating point. Between grid points every swept size is
interpolated linearly, so the figures come from up to 32 points of the cell around the
sizes. A size that sits on a grid point takes that point alone, which lets a tail
clipped to the input width go without a neighbour. A size outside the table's range at
the corner is rejected with the range, and so is a cell with a missing or infeasible
point. Finger counts and the lengths the table does not sweep must be those of the
design input the table was made with.

The operating point comes from the characterisation deck (Step 2, The bench): the pair
at the start of evaluation (P and Q at VDD, both gates at 0.9 V, CLK high), the tail
current and gm of one input device, and from a ``.noise`` point at 1 GHz the density S
of the difference of the two drain currents, taken through current-controlled sources
so that the tail's noise, common to both sides, drops out. With 4kT*gamma*gm for each
device,

   gamma = S / (8 k T gm)

which is the kit's own excess noise factor at this bias (1.49 to 1.88 over the four
corners, not the long-channel 2/3). The same run holds a latch NMOS with gate and drain
at VDD and 1 uA out of its source and reads its threshold ``vtn_on``, which includes the
body effect at the moment the latch NMOS turns on.

Two figures are derived from these. The integration window is t_int, or t_xy when that
is shorter. This only happens at ss_cold, where the PMOS threshold is more than VDD/2
and X or Y crosses VDD/2 before their common mode has fallen by it. The integration gain
A is the table's A_int, but at most gm*window/C(P), because at ss_cold the table's gain
already holds part of the regeneration.

Noise
^^^^^

Each input device adds drain noise of 4kT*gamma*gm, which the window integrates onto
P or Q in the same way as the signal current gm*dV/2. Against the signal charge
gm*dV*window the two devices give

   vn_pair^2 = 4 k T gamma / (gm window)

The latch adds its regeneration noise, kT*gamma/C(X) on each of X and Y, which we refer
back through the integration gain:

   vn_latch^2 = 2 k T gamma / (C(X) A^2)

and ``vn_mv`` is the root of the sum. We do not use the table's ``vn_mv`` column. That
proxy takes A_int*C(P) for gm*t_int and so inherits the bench gain's errors at ss_cold
and ff_hot, whereas gm here comes from the operating point.

Offset
^^^^^^

The mismatch comes from ``libs.tech/combined/continuous/models_global.spice`` of the
PDK. For every 1.8 V device ``continuous/models_fet.spice`` adds
``sw_mm_vth0_<model>*AGAUSS(0,1,1)/sqrt(l*w*mult)`` to ``delvto``, with W and L in um,
which is plain Pelgrom with a coefficient per device. The difference of a matched pair
of total area W*L*nf therefore has

   sigma(dVth) = sw_mm_vth0 * sqrt(2 / (W L nf))

.. list-table::
   :header-rows: 1

   * - Group
     - Model
     - Parameter
     - Value (V um)
   * - input pair, latch NMOS
     - ``sky130_fd_pr__nfet_01v8_lvt``
     - ``sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt``
     - 5.456e-3
   * - latch PMOS
     - ``sky130_fd_pr__pfet_01v8``
     - ``sw_mm_vth0_sky130_fd_pr__pfet_01v8``
     - 5.856e-3

The tool reads the parameter of each group's model from that file, so a group switched
to another device type picks up its own constant. The kit gives no current-factor
mismatch for these devices (its ``mulu0`` and ``deltox`` mismatch lines are commented
out), so none is added.

The pair's sigma counts at the input as it is. A latch NMOS threshold shift changes the
moment its side starts to pull X down. The input meets it with the charge it has put on
P by then, and P has fallen by ``vtn_on``, so the gain to that point is

   A_turn_on = gm * (vtn_on * C(P) / (I/2)) / C(P) = (gm / (I/2)) * vtn_on

where I/2 is the current of one input device. The latch PMOS turns on at the end of
integration and is referred through A. Then

   offset_sigma^2 = sigma_pair^2 + (sigma_latch_n / A_turn_on)^2 + (sigma_latch_p / A)^2

The precharge devices and the X and Y inverters act after the decision is set and are
left out.

Results
^^^^^^^

At the committed sizes and table, from ``noise::vn`` and ``noise::offset_sigma`` with
their default run folders:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - gamma
     - 1.60
     - 1.49
     - 1.88
     - 1.75
   * - window (ps)
     - 67.6
     - 115.4
     - 101.5
     - 40.1
   * - A
     - 27.1
     - 40.1
     - 22.8
     - 6.73
   * - pair noise (mV)
     - 0.377
     - 0.262
     - 0.488
     - 0.586
   * - latch noise (mV)
     - 0.058
     - 0.034
     - 0.085
     - 0.277
   * - ``vn_mv``
     - 0.382
     - 0.264
     - 0.495
     - 0.648
   * - A_turn_on
     - 6.82
     - 10.79
     - 6.72
     - 3.86
   * - pair offset (mV)
     - 7.04
     - 7.04
     - 7.04
     - 7.04
   * - latch NMOS share (mV)
     - 2.67
     - 1.69
     - 2.71
     - 4.71
   * - latch PMOS share (mV)
     - 0.93
     - 0.63
     - 1.10
     - 3.74
   * - ``offset_sigma_mv``
     - 7.59
     - 7.27
     - 7.63
     - 9.27

Of the two 125 C corners ff_hot is the noisier, 1.31 times ss_hot. The design review
(R6) estimated about 1.2. The difference comes mainly from the latch share, which is
large at ff_hot because integration ends there at a gain of only 6.7. The pair alone
gives 1.20.

Note that the pair alone gives 7.04 mV of offset sigma at every corner at these hand
sizes. What the trim can cover depends on the finger's unit at each corner, which the
table reads (Step 2); ``feltslicer size`` lengthened the pair to 0.18 um to bring every
corner inside the range (Step 3).

The block's netlist has no input network yet, so the pins are the pair's gates.
``feltslicer size`` divides both figures by the design input's coupling gain of 0.9.
Once the coupling capacitors are in, the bias network's kT/(Cc + Cin) must be added to
the noise.

Hand calculation at tt
^^^^^^^^^^^^^^^^^^^^^^

At the hand sizes the table's operating point gives I = 0.568 mA, gm = 2.756 mS, a
current-difference density of 1.209e-11 A/sqrt(Hz) and ``vtn_on`` = 0.703 V, and its
transient t_int = 67.62 ps, t_xy = 79.53 ps, A_int = 27.98, C(P) = 6.871 fF and C(X) =
5.357 fF. Then

* gamma = (1.209e-11)^2 / (8 k 300.15 K x 2.756 mS) = 1.60
* window = 67.62 ps, and A = min(27.98, 2.756 x 67.62 / 6.871) = 27.13
* vn_pair^2 = 4 k 300.15 K x 1.60 / (2.756 mS x 67.62 ps) = 1.42e-7 V^2, so 0.377 mV
* vn_latch = sqrt(2 k 300.15 K x 1.60 / 5.357 fF) / 27.13 = 1.573 / 27.13 = 0.058 mV
* vn = sqrt(0.377^2 + 0.058^2) = 0.382 mV
* pair: 5.456 x sqrt(2 / (1.6 x 0.15 x 5)) = 7.04 mV
* latch NMOS: 5.456 x sqrt(2 / (1.2 x 0.15)) = 18.19 mV, over 2.756 / 0.284 x 0.703 = 6.82, so 2.67 mV
* latch PMOS: 5.856 x sqrt(2 / (0.72 x 0.15)) = 25.20 mV, over 27.13, so 0.93 mV
* offset_sigma = sqrt(7.04^2 + 2.67^2 + 0.93^2) = 7.59 mV

Checks of the model
^^^^^^^^^^^^^^^^^^^

We checked the two latch gains with scratch transient runs, which are not kept. A 10 mV
source was put in series with the gate of one device of the block (an input device, a
latch NMOS or a latch PMOS), and the input trip point of the second of two decisions was
found by 16 bisection steps, at each corner. The input device moved the trip point by
10.0 mV everywhere. The gains below are 10 mV over the shift the latch device caused.

.. list-table::
   :header-rows: 1

   * - Gain
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - latch NMOS, simulated
     - 7.52
     - 10.08
     - 7.27
     - 5.58
   * - A_turn_on
     - 6.82
     - 10.79
     - 6.72
     - 3.86
   * - latch PMOS, simulated
     - 546
     - 5460
     - 420
     - 80
   * - A
     - 27.1
     - 40.1
     - 22.8
     - 6.73

The turn-on gain is within 10% of the simulated one except at ff_hot, where it is 31%
low. We think this is the 30 ps clock edge of the bench, which is long against the 9 ps
that P takes to fall by ``vtn_on`` at ff_hot, so the pair integrates at a lower current
and a higher gm/I_D than the operating point has. The PMOS share is far smaller than A
makes it, most likely because the PMOS carries little current until the NMOS have built
up most of the difference. Both gains err on the low side, so we keep them as bounds. With the
simulated gains the offset sigma would be 7.45, 7.27, 7.48 and 7.77 mV, so the
prediction is 0 to 2% high at tt, ss_cold and ss_hot and 19% high at ff_hot.

We also checked the kit's mismatch form with scratch runs of one input pair alone under
the kit's ``tt_mm`` section, one seed a run. With ``m=5 mult=5`` on each device, 60 seeds
gave 7.07 mV for the threshold difference, against 7.04 mV from the formula. With
``m=5`` alone, as ``netlist::device`` writes it, 90 seeds gave 15.5 mV, the figure of a
single finger (15.75 mV). The kit's ``mult`` and ngspice's ``m`` are separate, and a
Monte Carlo run of the netlist as written draws one threshold for all fingers of a
device, which makes the pair's share sqrt(nf) times too large. The prediction follows the
device area, so a Monte Carlo bench needs ``mult`` set to the finger count before the
two can be compared.

``tests/noise.test`` holds both figures at tt to the hand calculation above within 0.8
to 1.25, which a factor of sqrt(2) (one side of the pair left out or counted twice)
fails. It also checks the lookup on and between grid points and just inside and just
outside the range, the window and gain limits in both orders, both models on made-up
figures, and the kit's constant and a missing or garbled kit file. The choice of the
noisiest corner moved to ``tests/size.test``.
