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
