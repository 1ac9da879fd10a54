ebetail datasheet
=================

ebetail is a 16 GBd NRZ optical receiver slice for a silicon photodiode at
850 nm, on the ASAP7 predictive FinFET kit at 0.7 V (0.665 to 0.735 V, -10 to
100 °C). The lane delivers 8 data bits and 4 error bits at 2 GHz, and the
receive logic (rx_logic) carries them on to 32-bit words at 500 MHz, trains
the lane's codes and checks PRBS7 and PRBS31. Figures come from schematic
simulation in ngspice (no layout exists yet) or from the bit-by-bit model, and
each table says which and names the bench and the run that made it.

Lane
----

The lane bench (``signoff sim signoff/ebetail.toml lane --corner typical``)
runs one chain at its corner. It first runs the block simulations
(ebetail/blocks.py) under one fixed-seed mismatch draw, a delvtrand of 15 mV
sigma for every transistor keyed by its hierarchical name: the front-end pulse
and noise at all four peaking codes, the IIR tap at all eight tau codes and
each of its bits, the path DAC under mute over all 128 codes, each slicer's
decision threshold at all 64 trim codes and the error slicer's at all 64
threshold codes, the DC restore and the mute release. The slicer tables come
from a settled staircase of each slicer's reference nodes (refp - refn) over
every code, fitted on thresholds tracked at a few anchor codes (eleven trim
codes and eleven threshold codes a slicer); the fit must hold every anchor
within 0.5 mV. These give the model's
parameter file. rx_logic then trains in Icarus around the model to ready and
on for 20 µs, and the transistor lane runs under the same draw with exactly
the logic's codes at ready: first under mute, where each slicer is tracked in
the lane's own instances at the trained codes by a bench current into the slicer input (at
100 µA only, since the light does not reach the slicers under mute), then
the pulse with the clocks stopped (on the front end, tap and slicers, whose
other loads stay still without clocks), the clock delay (on the clock buffer
and every block it drives), and then PRBS7 at 100 µA OMA from the mean light:
4 bits of lead, 48 bits of settling, 254 bits compared at the 2 GHz outputs
and 24 bits of trail, at a 3 ps largest step (2 ps and then 1 ps if a step
fails). The model's eye on the
same bits with the same codes, noise off and clock jitter on, is compared with
the transistor eye by the same measurement. The model bench is the same chain
without the transistor lane. Figures marked model come from the model; the
others from the schematic.

Both benches take converge_us from the trace of the codes, not from ready.
It is the time after which every code stays within its final band, which is
centred on the code held longest over the 20 µs after ready and reaches 2
codes either side for thr and tap and no further for the others. ready_us and
the codes 20 µs after ready (settled_thr, settled_tap and the like) are
printed beside it.

.. list-table:: Lane and model (lane and model benches in the whole sign-off run of 2026-12-21 on commit 74fd2a7)
   :header-rows: 1

   * - Figure
     - Limit
     - typical
     - slow
     - fast
   * - PRBS7 bit errors at 100 µA OMA, bits compared
     - 0 errors, at least 254 bits
     - 0 of 254
     - 0 of 254
     - 0 of 254
   * - PRBS7 bit errors at 60 µA OMA (stretch), eye height
     - 0
     - 0 of 254, 64.7 mV
     - 0 of 254, 50.4 mV
     - 0 of 254, 71.1 mV
   * - Eye height at the slicer input, differential
     - 35 mV at slow
     - 107.6 mV
     - 83.7 mV
     - 116.7 mV
   * - Eye width at the slicer input
     - 0.40 UI at slow
     - 0.98 UI
     - 0.97 UI
     - 0.94 UI
   * - Energy per bit, clock buffers included (supply current)
     - 1.3 pJ at typical
     - 0.564 pJ (12.9 mA)
     - 0.460 pJ (11.1 mA)
     - 0.731 pJ (15.9 mA)
   * - Model eye height and width on the same bits
     -
     - 107.8 mV, 0.98 UI
     - 85.7 mV, 0.98 UI
     - 113.3 mV, 0.94 UI
   * - Model against transistors, height and width
     - 20% each
     - 0.2%, 0.0%
     - 2.4%, 1.6%
     - 2.9%, 0.0%
   * - Worst slicer offset under mute with the logic's codes, each slicer tracked in the lane (from the block tables)
     - 12 mV (finding 17)
     - 3.1 mV, odd (3.1 mV)
     - 3.1 mV, odd (2.6 mV)
     - 2.7 mV, error (2.8 mV)
   * - Main cursor h0 at the slicer input (clocks stopped)
     -
     - 105.1 mV
     - 83.9 mV
     - 116.6 mV
   * - h-1, h1, h2 over h0 (clocks stopped)
     - abs(h1) 5%, pre-cursor 10%
     - 1.1, -1.9, 3.5%
     - 1.2, -1.8, -3.8%
     - 1.9, 8.6, 10.2%
   * - Ringing about a fitted decay, h2 to h12, over h0
     - ±2% aim
     - 0.1%
     - -6.4%
     - -0.9%
   * - Converged (DC restore wait, calibration, adaptation) from the trace of the codes, and ready, model with the logic
     - 20 µs
     - 12.78 µs (ready 15.12 µs)
     - 12.78 µs (ready 15.12 µs)
     - 12.27 µs (ready 15.12 µs)
   * - Horizontal opening at an estimated 1e-12, model
     - 0.08 UI at slow
     - 0.431 UI
     - 0.346 UI
     - 0.425 UI
   * - Noise at the slicer input and input-referred, from block simulations
     - 2.0 mV budget at slow
     - 5.41 mV, 5.01 µA
     - 4.57 mV, 5.33 µA
     - 5.48 mV, 4.65 µA
   * - Codes at ready: path, trim_e, trim_o, trim_x (signed)
     -
     - -32, -1, -9, +8
     - -28, +0, -10, +10
     - -28, +0, -7, +9
   * - Codes at ready: thr, tap, tau, peak (thr and tap 20 µs later)
     -
     - 16, 16, 1, 2 (16, 15)
     - 14, 13, 1, 2 (14, 13)
     - 19, 22, 3, 3 (18, 21)
   * - Model's best-eye tap code and least-h1 peaking code
     - within 2 codes of the logic's
     - 16, 2
     - 12, 2
     - 25, 3
   * - Tap's own h1 at the trained code over h0 (tap bench's h1 at full code times the code over 127)
     - 1% (design review 34)
     - 0.57%
     - 0.20%
     - 0.82%
   * - CTLE-input differential at mute release
     - 2 mV (finding 7)
     - 0.064 mV
     - 0.002 mV
     - 0.126 mV
   * - CPU of a lane run at 100 µA: blocks, training, lane
     -
     - 482, 27, 617 s
     - 418, 28, 748 s
     - 489, 31, 704 s
   * - Channel loss at 8 GHz, tail share, tail time constant
     - 5.8 to 6.2 dB, 24 to 26%, 420 to 460 ps
     - 6.02 dB, 25.06%, 439.8 ps
     - 6.02 dB, 25.06%, 439.8 ps
     - 6.02 dB, 25.06%, 439.8 ps

The lane's block simulations, training and transistor decks are all its own:
no bench reads a deck that another bench ran. With the clocks stopped, the
latches hold their operating-point states, and the tap's RC still settles from
them through the pulse, so the baseline drifts under the pulse. With the tap
at its new scale that drift is about five times what it was, and it takes the
fast pulse's h1 to h3 to 9 to 10% of h0, where the block simulations' front-end
pulse at the same peaking code gives 4.1% at h1 (tap bench). The errors, eyes
and residuals come from decks with the clocks running.

Under the draw the lane's slicer-input differential sits 27 to 33 mV off zero
under mute with the logic's path code, and each slicer's trim takes up the
rest, so the residual offset stays within 3.1 mV while the eye is centred off
zero. The pulse and eye at typical come from the lane bench of the same run,
and the training trace and the model's bathtub at slow from its model bench
(``benches/plots.py`` on each run folder). The pulse plot is the deck with the
clocks stopped, so its baseline carries the tap's settling described above.

.. image:: plots/pulse_typical.png

.. image:: plots/eye_typical.png

.. image:: plots/training_slow.png

.. image:: plots/bathtub_slow.png

Offset
------

The offset bench (``signoff sim signoff/ebetail.toml offset --corner typical``)
draws 20 further mismatch seeds (101 to 120), each with its own delvtrand of
15 mV sigma for every transistor, and measures on transistors, under mute, the
path's slicer-input differential over 33 path codes (every fourth signed code
and both ends) and each slicer's decision threshold at trim codes 0 and +2,
which give the slicer's own weight of refp - refn against its input pair. The
change of refp - refn with the trim code comes from one settled staircase of
the three slicers' reference nodes a corner (seed 101), since it differs by
under 0.03 mV between seeds and common modes. A copy of rx_logic's search in
Python predicts each seed's codes on that model, and the predicted path code
and trim codes are measured on transistors, each in a run of its own, until
the model chooses the same codes again. rx_logic then runs its calibration
in Icarus once against each seed's table model, whose slicers see 4 mV rms of
Gaussian noise a decision from a fixed seed, the low end of the 4.2 to 5.8 mV
that the noise decks give over the corners, because the search's last step
keeps the nearer of its last two codes by their ones density and needs the
graded density that noise gives. The differential at the
chosen path code and each slicer's threshold at its chosen trim code are
measured on transistors, and where the model still missed a measured value
by more than half a step the point goes into the model and the search runs
again (three searches at most). The residual is the measured differential
less the measured threshold, at the common mode of the chosen path code. A
seed whose calibration fails is counted, and its residual enters the worst.

.. list-table:: Offset bench over seeds 101 to 120 (schematic, whole sign-off run of 2026-12-21 on commit c0f0edd)
   :header-rows: 1

   * - Figure
     - Limit
     - typical
     - slow
     - fast
   * - Worst offset after trim, over 3 slicers and 20 seeds
     - 12 mV
     - 2.36 mV (seed 104, even)
     - 2.13 mV (seed 118, odd)
     - 2.78 mV (seed 104, odd)
   * - Worst after trim, even, odd and error slicer
     -
     - 2.36, 1.80, 1.75 mV
     - 1.68, 2.13, 1.60 mV
     - 2.12, 2.78, 2.33 mV
   * - Residuals within 0-2, 2-4, over 4 mV
     -
     - 59, 1, 0
     - 59, 1, 0
     - 53, 7, 0
   * - Seeds whose calibration failed
     -
     - none
     - none
     - none
   * - Path codes chosen (signed)
     -
     - -27 to +30
     - -24 to +24
     - -33 to +32
   * - Worst trim step at the chosen code, over 3 slicers and 20 seeds, and its ratio to 4 mV
     - 1.5 times (design review 35)
     - 5.78 mV, 1.44
     - 5.27 mV, 1.32
     - 6.53 mV, 1.63
   * - Slicer-input common mode at the chosen path code, least and most over the seeds (0.71 vdd)
     -
     - 0.476, 0.563 V (0.497 V)
     - 0.455, 0.533 V (0.472 V)
     - 0.505, 0.581 V (0.522 V)
   * - Worst offset before trim (path code 0, trim code 0)
     - printed
     - 301.9 mV
     - 237.9 mV
     - 322.7 mV
   * - Samples
     - 20
     - 20
     - 20
     - 20
   * - CPU
     -
     - 2,103 s
     - 1,981 s
     - 2,895 s

The residuals now fall on either side of zero, within about half a trim
step: the search's last step keeps the nearer of codes c and c+1, and the
summer's common-mode loop holds the slicer input where a trim code moves the
threshold by its own step on the reference nodes. The worst trim step is the
mean of the steps to a slicer's neighbours at its chosen code, from its table,
whose weights come from the measured codes; the review asks for it within 1.5
times the plan's 4 mV. The loop's amplifier offset (about 21 mV sigma) moves a
seed's common mode, and with it the step, which is 1.63 times at fast
(signoff/pending, ``trim_step_fast``). The first attempt and
its analysis are in doc/attempts/offset_trimmed.rst. The whole run on commit
74fd2a7, without the deck cache, gave the same worst offsets after and before
trim, trim steps and sample counts to the printed digits, in 1,098, 1,060 and
1,562 CPU s.

The bench ran once outside the sign-off at the crossing of the fast process
with 100 °C, 0.665 V and R and C +15%, where the summer's output sat lowest
before it had a common-mode loop (``signoff sim signoff/ebetail.toml offset
--corner fast --at vdd=0.665 --at temp=100 --at rscale=1.15 --at
cscale=1.15``, on 2026-12-21 on commit 79f32d2, schematic): worst offset after
trim 2.52 mV (seed 115, error slicer), before trim 265.7 mV, 20 samples, no
calibration failed, worst trim step 6.05 mV (1.51 times 4 mV), slicer common
mode of seed 101 0.469 V (0.71 vdd is 0.472 V), 2,640 CPU s.

IIR tap
-------

The tap bench (``signoff sim signoff/ebetail.toml tap --corner typical``)
works on the shared draw (seed 1). h0 is the main cursor of the front-end
pulse at the slicer input, at the path code that nulls the slicer input under
mute and at the peaking code whose pulse has the least abs(h1)/h0 (the code a
trained part settles near). The tap's time constant at each tau code is its
RC's pole, from an AC run of the summer and tap with a small-signal part on
iref and both decisions at 1, read across the RC's own nodes.

Row 4 is judged on the tap's cursor h2 for one decision of one half (1
instead of 0) over h0, at the tau code nearest 440 ps, because a DFE tap's
range is the cursor that it cancels. One transient tap pulse, a single even
decision held 2 UI at full code, gives h2, read two UI after the decision's
sampling instant (the switch less the slicer's clock to q). The settled step
of each half at each of the 128 codes is the slicer-input differential with
that half steered to 1 and the other to 0, less that with both at 0, from DC
operating points of copies of the summer and tap under the same draw, eight
codes a deck. A half's h2 at a code is its settled step there times the even
half's h2 over its settled step at full code, because the RC and the
transconductor give both halves the same pulse shape. The range is the lesser
half's h2 at full code, the step the largest change of h2 between adjacent
codes in either half. At code 0 no DAC current flows, and the steering gates'
feedthrough is the only thing left at h2, so a second transient pulse at code
0 gives h2 there, and the zero figure is the larger of that and the settled
tables. The settled step of both halves, the sum of all the tap's cursors, is
printed beside them (``settled_range_pct`` and the like), and so is the tap's
own h1 at full code (``h1_pct_full``). The carry row takes each half alone over
seeds 101 to 120, at the major carry (codes 63 and 64), on the same h2 scale.

.. list-table:: Tap bench (schematic, whole sign-off run of 2026-12-21 on commit c0f0edd)
   :header-rows: 1

   * - Figure
     - Limit
     - typical
     - slow
     - fast
   * - Main cursor h0 and the peaking code it is taken at
     -
     - 112.0 mV, code 2
     - 89.9 mV, code 2
     - 122.0 mV, code 3
   * - Tap h2 for one decision of one half at full code over h0 (``range_pct``)
     - 12% at least
     - 14.12%
     - 14.71%
     - 12.17%
   * - Tap h2 at code 0 over h0, magnitude (``zero_pct``), and from the code-0 pulse alone
     - 0.25% at most
     - 0.00004%, 0.00003%
     - 0.00011%, 0.00011%
     - 0.00005%, 0.00005%
   * - Largest change of h2 between adjacent codes over h0 (``step_pct``)
     - 0.5% at most
     - 0.25%
     - 0.23%
     - 0.24%
   * - Worst major-carry step of one half over seeds 101 to 120, on the h2 scale, over h0
     - 0.5% (design review 13)
     - 0.35%
     - 0.31%
     - 0.34%
   * - Settled step of both halves at full code over h0, and its largest step between codes
     -
     - 170.9%, 2.03%
     - 225.0%, 2.52%
     - 136.1%, 1.73%
   * - Tap's own h1 at full code over h0
     -
     - 4.50%
     - 1.99%
     - 4.75%
   * - Tap time constant at tau codes 0, 3 and 7 (ps), and the code nearest 440 ps
     -
     - 310, 446, 625; 3
     - 395, 571, 799; 1
     - 225, 323, 452; 7
   * - Effective tail at the slicer input, and its distance to the nearest code
     - ±7% (design review 5)
     - 362 ps, 1.8%
     - 400 ps, 1.3%
     - 300 ps, 3.1%
   * - CPU
     -
     - 396 s
     - 381 s
     - 415 s

The whole run on commit 74fd2a7 gave the same range, zero and step figures to
the printed digits, in 234, 224 and 281 CPU s.

The range at fast is the least of the three, 12.17% against 12%, because the
fast h0 is the largest (122 mV) while the tap's h2 at full code is 14.9 mV
there. The fast and slow figures of signoff sim runs before the new path DAC
were 13.5% and 15.4% at h0 of 110 and 86 mV; with the new DAC the nulling
path code and the peaking at that code moved, and the fast h0 rose.

The effective tail is a decay fitted to the front-end pulse from h4 on, where
the fast part of the photodiode's response has died away. It is shorter than
the bench photodiode's 440 ps at typical and fast and close to it at slow, and
the nearest tau code lies within 5% of it at every corner. The tap's code pins
and weights are checked by the fault ``tap_code_reversed`` (Faults).

Wire loads
----------

The wire-load bench (``signoff sim signoff/ebetail.toml wireload --corner
slow``) runs the lane three times side by side at slow: with the nominal wire
loads (0.15 fF on every net), with the summer and IIR tap loads doubled, and
with every load doubled. Each loading gets its own block simulations and its
own training on the model, because a part trains itself with its parasitics in
place, and then its own transistor lane deck with those codes. Each deck
compares one whole PRBS7 period (127 bits) after the 48 settling bits: the
transient has no noise, so a second period repeats the first and adds no
pattern. A loss is the nominal figure less the loaded one.

.. list-table:: Wire-load bench at slow (schematic, whole sign-off run of 2026-12-21 on commit 74fd2a7)
   :header-rows: 1

   * - Figure
     - nominal
     - summer and tap x2
     - every load x2
   * - PRBS7 errors, bits compared
     - 0 of 127
     - 0 of 127
     - 0 of 127
   * - Eye height and width at the slicer input
     - 83.79 mV, 0.969 UI
     - 83.18 mV, 0.969 UI
     - 87.30 mV, 0.953 UI
   * - Loss of eye width and height against nominal
     -
     - 0 UI, 0.61 mV
     - 0.016 UI, -3.51 mV
   * - Main cursor h0, h1 over h0
     - 83.9 mV, -1.81%
     - 83.8 mV, -1.99%
     - 89.6 mV, -5.67%
   * - Tap code, and converged from the trace
     - 13; 12.78 µs
     - 14; 12.78 µs
     - 12; 12.78 µs
   * - Energy per bit
     - 0.460 pJ
     - 0.460 pJ
     - 0.463 pJ

The specification's stretch limit is a loss of 0.05 UI of eye width with
every load doubled, and the run loses one step of the eye measurement, 1/64
UI. A negative loss is a larger eye with the loads doubled: each loading
trains its own codes, and with every load doubled h1 goes to -5.7% of h0
while h0 rises by 6 mV. The whole bench took 2,314 CPU s, with every deck its
own. The plot is from ``python3 benches/plots.py`` on the wire-load run of
2026-12-20 and was not drawn again, because the bench's run folders now keep
each loading's summary as chain.json, which the plot script does not read.

.. image:: plots/wireload_slow.png

Receive logic
-------------

rx_logic is described in full, with its ports, registers and loops, in the
receive logic page (doc/logic.rst). After reset it asserts mute, waits 4 µs
for the DC restore, searches the path code and then the three trims on the
slicers' ones density, releases mute, selects the peaking and adapts the
threshold, the tap amplitude and tau by sign-sign LMS. ready comes 15.1 to
17.1 µs after reset with the default timing registers, once every loop holds
its code within its band over two check windows.
Convergence is taken from the trace of the codes over the 20 µs after ready
(receive logic page, bring-up sequence), and it can come before ready because
the codes settle before the check windows confirm it. On the parameter files
in tests/cases (``python3 -m ebetail.training tests/cases/model_typical.json
OUT``, and the same for slow and fast, model, commit cef96a1) it came at
12.78, 12.78 and 12.27 µs, with ready at 15.12 µs at every corner. Over the
seeds 101 to 120 of the model's noise and jitter at the three corners, and
on the typical file with h0 scaled to 85 mV, all 80 runs reached ready and
converged within 11.25 to 14.53 µs.

.. list-table:: Logic bench on the block-simulated parameter files (model, seed 1, the sign-off's logic bench in the whole run of 2026-12-21 on commit 74fd2a7)
   :header-rows: 1

   * - Case
     - typical
     - slow
     - fast
   * - Bring-up to ready, PRBS7 and PRBS31 (µs)
     - 15.12, 15.12
     - 15.12, 15.12
     - 15.12, 15.12
   * - Errors over 32,000 bits after ready, PRBS7 and PRBS31
     - 0, 0
     - 0, 0
     - 0, 0
   * - Codes after PRBS7 bring-up: path, trim_e, trim_o, trim_x (signed)
     - -32, -1, -9, +8
     - -28, 0, -10, +10
     - -28, 0, -7, +9
   * - Codes after PRBS7 bring-up: thr, tap, tau, peak
     - 15, 16, 1, 2
     - 14, 13, 1, 2
     - 18, 22, 3, 3

All 60 case lines of the bench pass and none is a listed miss, and all 61 in
the run of commit 6f9a6de, which adds ``thr_released_low`` (receive logic
page, Checks). They cover bring-up at every corner on both patterns with the exact
peaking code, a 150 mV path offset, the nearest trim code on a known table
(``trim_nearest_code``), every fail cause, loss of signal from the start and
after ready, ringing at h3, tails of 330, 400 and 480 ps at typical and
400 ps at fast within one tau code, a 440 ps tail at 10% of h0 at h2 at fast
(``tail_h2_10pct_fast``, tap 79 as by least squares), tau resting on codes 0
and 7, no tail and a negative tail, a tap beyond its range, the host
controls (restart, hold, freeze and override of every code, the mute
override, a reset in mid-ADAPT), the PRBS generator and checker with exact
error counts, and the reset test. The run took 615 CPU s on 4 jobs.

Interfaces
----------

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Meaning
   * - pd, iref
     - in
     - photodiode pad; 20 µA bias reference into iref
   * - clk8p, clk8n
     - in
     - 8 GHz sampling phases, even on clk8p rising, odd on clk8n rising
   * - mute
     - in
     - high opens the coupling switches and shorts the CTLE inputs
   * - path [6:0]
     - in
     - path offset, sign-magnitude (path6 set is negative), 3.4 mV nominal LSB
       and ±200 mV at the gain-stage input
   * - trim_e, trim_o, trim_x [5:0]
     - in
     - slicer trims, sign-magnitude, added to the slicer input
   * - thr [5:0]
     - in
     - error-slicer threshold, unsigned
   * - tap [6:0], tau [2:0], peak [1:0]
     - in
     - IIR tap amplitude, its time constant 440 ps × (0.70 + 0.10 × tau), CTLE
       peaking
   * - d [7:0], e [3:0], clk2
     - out
     - d0 the oldest bit (even slicer), e[k] taken with d[2k]; each word
       changes 250 ± 50 ps after clk2 rises

Static codes in a bench come from rail-level sources through 1 kΩ. The TIA
inverts, so its coupled output drives the CTLE's negative input and a 1 of
light is a positive slicer input.

Blocks
------

Block figures are from each block's bench (``make block BENCH=name
CORNER=corner``), on the schematic, without a mismatch draw. The TIA and CTLE
rows are from ``signoff sim signoff/ebetail.toml tia`` and ``ctle`` after the
damping change of 2026-12-20, and the slicer rows from the slicer bench after
its new trim (typical through signoff, slow and fast from the same deck run
by hand). The CTLE, gain-stage, path DAC, summer and tap rows are from their
block benches through ``signoff sim`` on 2026-12-21 on commit 79f32d2, with the
summer's common-mode loop, the larger tap and the new path DAC. The other rows
are from the first lane's block benches, whose blocks have not changed since.

.. list-table:: Front end
   :header-rows: 1

   * - Figure
     - typical
     - slow
     - fast
   * - TIA transimpedance at 100 MHz (Ω)
     - 712
     - 809
     - 606
   * - TIA bandwidth with the bench photodiode (GHz), peaking (dB)
     - 16.9, 0.9
     - 16.7, 0.0
     - 17.2, 3.1
   * - TIA input noise to 8 GHz, TIA and sink (µA rms)
     - 0.88
     - 1.06
     - 0.81
   * - TIA and replica current (mA)
     - 3.51, 1.00
     - 2.66, 0.76
     - 5.30, 1.51
   * - DC restore unity gain (kHz) and phase margin (°)
     - 436, 78
     - 218, 83
     - 635, 77
   * - DC restore settling to 1 mV, light 0 to 83.6 µA (µs)
     - 1.45
     - 3.33
     - 0.95
   * - Coupling corner (kHz) and through bandwidth (GHz)
     - 159, 101
     - 120, 79
     - 220, 120

.. list-table:: Equaliser, gain stage and path offset
   :header-rows: 1

   * - Figure
     - typical
     - slow
     - fast
   * - CTLE DC gain
     - 0.702
     - 0.688
     - 0.771
   * - CTLE peaking at 8 GHz, codes 0 to 3 (dB)
     - 2.6, 3.5, 4.2, 5.0
     - 3.4, 4.4, 5.1, 5.9
     - 1.3, 1.9, 2.4, 3.0
   * - Gain stage gain and bandwidth (GHz)
     - 3.49, 26.4
     - 2.88, 26.6
     - 3.83, 27.9
   * - Path DAC LSB at +1 and range at the gain-stage input (mV)
     - 3.42, ±200
     - 3.39, ±195
     - 3.37, ±197
   * - Path DAC smallest and largest step (LSB), step at the major carry (LSB)
     - 0.85, 1.00; 0.93
     - 0.80, 1.01; 0.92
     - 0.85, 1.00; 0.93
   * - Gain-stage output at full path code (mV)
     - ±413
     - ±364
     - ±427
   * - Path DAC current at code 0 and full code (mA)
     - 0.08, 0.50
     - 0.08, 0.44
     - 0.09, 0.57
   * - CTLE and gain stage current (mA each)
     - 2.03
     - 1.68
     - 2.40

.. list-table:: Summer, IIR tap and slicer
   :header-rows: 1

   * - Figure
     - typical
     - slow
     - fast
   * - Summer gain and bandwidth (GHz)
     - 1.00, 72
     - 0.89, 73
     - 1.03, 80
   * - Summer output common mode (V), held at 0.71 vdd
     - 0.507
     - 0.485
     - 0.531
   * - Tap settled step of both halves and of the even half at full code (mV)
     - 186.5, 93.2
     - 184.7, 92.4
     - 167.6, 83.8
   * - Tap h1 and h2 of one even decision at full code, tau code 3 (mV)
     - 2.17, 13.40
     - 2.45, 9.91
     - 2.57, 16.32
   * - Tap current at full code (mA)
     - 1.92
     - 1.81
     - 1.97
   * - Tap time constant at tau 0, 3, 7 (ps)
     - 299, 432, 609
     - 393, 570, 809
     - 218, 312, 438
   * - Slicer clock to q at 10 mV and 1 mV (ps)
     - 25.3, 32.3
     - 35.5, 44.9
     - 19.1, 22.2
   * - Slicer trim reach at +31 and -31 (mV)
     - 167.0, 166.9
     - 132.6, 132.2
     - 209.9, 209.4
   * - Slicer trim step, largest and smallest (mV)
     - 5.77, 4.91
     - 4.77, 3.79
     - 7.62, 5.73
   * - Slicer threshold at code 63, largest step (mV)
     - 222.3, 3.73
     - 178.4, 3.11
     - 271.8, 4.77
   * - Slicer supply current at code 0 (mA)
     - 0.073
     - 0.067
     - 0.083

.. list-table:: Clocks and demultiplexers (clocking bench)
   :header-rows: 1

   * - Figure
     - typical
     - slow
     - fast
   * - clk8p to cke delay (ps)
     - 17.3
     - 21.8
     - 14.2
   * - cke to cko spacing (ps)
     - 62.9
     - 63.2
     - 62.8
   * - Slicer clock rise, 20 to 80% (ps)
     - 9.0
     - 13.2
     - 6.7
   * - Word change after clk2 rising, least and most (ps)
     - 248, 257
     - 247, 261
     - 249, 255
   * - Demultiplexer errors over 128 data and 64 error bits
     - 0
     - 0
     - 0
   * - Clock buffer, divider, three demultiplexers (mA)
     - 0.21, 0.04, 0.09
     - 0.19, 0.03, 0.09
     - 0.24, 0.04, 0.10

Long PRBS31 run on the model
----------------------------

``make prbs31-long`` trains rx_logic on PRBS31 on each corner's parameter
file and then runs 1e8 bits of PRBS31 through the model with its noise and
clock jitter on, comparing every decision with the bit sent. The table is
from that target, run on 2026-12-21 on the parameter files that ``make
cases`` wrote for commit 79f32d2 (model fed by schematic block simulations
under the mismatch draw, seed 1).

.. list-table::
   :header-rows: 1

   * -
     - typical
     - slow
     - fast
   * - Errors in 1e8 bits
     - 0
     - 0
     - 0
   * - Bit error ratio below, at 95% confidence
     - 3e-8
     - 3e-8
     - 3e-8
   * - Noise at the slicer input (mV rms), jitter (ps rms random, ps peak-to-peak deterministic)
     - 5.41, 1, 3
     - 4.57, 1, 3
     - 5.48, 1, 3
   * - Codes after PRBS31 bring-up: path, trim_e, trim_o, trim_x (pin codes)
     - 96, 33, 41, 8
     - 92, 0, 42, 10
     - 92, 0, 39, 9
   * - Codes after PRBS31 bring-up: thr, tap, tau, peak
     - 16, 17, 2, 2
     - 15, 13, 1, 2
     - 18, 20, 3, 3
   * - Ready after reset (µs)
     - 15.12
     - 15.42
     - 15.12
   * - CPU (s)
     - 787
     - 788
     - 770

On PRBS31 the logic ends on the same path, trim and peaking codes as on
PRBS7 at every corner, on the same tau, and within two codes of its PRBS7
tap.

Faults
------

Each fault is a patch that the sign-off run applies to a copy of the
project. It must turn a passing row into a failing one.

.. list-table::
   :header-rows: 1

   * - Fault
     - Slip
     - Caught by
     - Figure with the fault
   * - ``prbs31_tap``
     - The PRBS31 checker predicts with x^27 in place of x^28
     - Logic bench, ``logic.failures``
     - logic.failures = 6 (every PRBS31 case and the pattern switch never lock)
   * - ``tia_feedback_half``
     - The TIA's feedback resistor is 375 Ω in place of 750 Ω
     - Model bench, horizontal opening at slow
     - 0 UI against 0.346 UI, ready at 16.1 µs with thr 8 and tap 6
   * - ``tap_code_reversed``
     - The iir_tap subcircuit lists its code pins MSB first (tap6 to tap0), while the lane and every bench connect them LSB first
     - Tap bench, ``tap.step_pct``
     - 14.07, 14.64 and 12.15% against 0.25, 0.23 and 0.24% (typical, slow, fast)

The figures are from the faults of the whole sign-off run of 2026-12-21 on
commit 74fd2a7, which took 1,577 CPU s and 227 s of wall time. With the
transimpedance halved, the noise stays at the slicer input while the signal
falls to about half (the threshold code that the logic trains to drops from 14
to 8), so the estimate at 1e-12 has no opening left. With the tap's code pins
reversed every code takes the current of its bit-reversed code, so codes 63
and 64 carry those of 126 and 1, and the step between them is nearly the
whole range. The layout fault is not built yet.

CPU
---

Every bench prints ``cpu_s``, the CPU seconds of its process and its children.
ngspice runs one thread a simulation, and all benches share one slot a core,
so a whole sign-off takes at least its CPU seconds over the core count. The
long lane transients take the next free slot before other waiting decks.

Every bench runs each of its decks itself, so its figures and its ``cpu_s``
come from its own run. A deck's result is used as often as the bench needs
within that run (the wire-load bench runs a block deck that holds no net whose
load differs once for all three loadings), but no bench keeps a deck for
another. Earlier whole runs read shared decks through a deck cache, which
has been removed for that reason (design notes).

Each change that made the sign-off cheaper was run at typical before and
after (``signoff sim`` on the schematic, on 2026-12-21; the before runs are
of commit 794653d unless a row names another). Where a figure moved, the table
says by how much and why.

.. list-table:: Changes to the benches, typical corner
   :header-rows: 1

   * - Change
     - Before
     - After
   * - Slicer tables from a settled staircase of the reference nodes and a
       fit on tracked anchor codes, tracking with each code applied at the
       start of its waiting cycle (blocks bench, ``make cases``)
     - slicer decks 596 of 1,089 CPU s; trim offsets even, odd and error
       31.35, -6.70 and 79.28 mV; threshold at code 63 235.27 mV
     - slicer decks 313 of 835 CPU s; 31.65, -17.86 and 79.84 mV; 235.57 mV.
       Before the odd slicer's clock load was corrected (design notes) the
       tables agreed with a full tracked run of every code within 0.31 mV,
       where the old tables were up to 4.55 mV off it. The odd offset moved
       by 11 mV with that correction
   * - Lane: slicers tracked in the lane's own instances, PRBS7 deck with 4
       bits of lead and 24 of trail at a 3 ps largest step
     - 0 errors in 254 bits, eye 97.12 mV and 0.984 UI, worst residual 5.22
       mV (block tables), PRBS7 deck 1,014 CPU s, lane run 2,274 s
     - 0 errors in 254 bits, eye 97.32 mV and 0.984 UI, worst residual 6.05
       mV tracked in the lane (5.22 mV from the block tables), PRBS7 deck 745
       s, lane run 2,101 s. On one deck with the same codes 3 ps gave 97.18
       mV against 97.16 mV at 2 ps, the same width and 0 errors, in 21% less
       CPU
   * - Offset bench: each slicer's weight from codes 0 and +2, the
       references' change from one staircase a corner, predicted codes
       measured before one search
     - worst after trim 12.82 mV, before trim 418.97 mV, 20 samples, no
       calibration failed, three searches, 1,817 CPU s
     - 12.54 mV, 418.97 mV, 20 samples, none failed, one search, 1,632 CPU s
   * - Tap pulses of the block simulations started at 2 ps at typical
     - six of eight ran first at 4 ps and again at 2 ps
     - no rerun; time constants within 0.01 ps
   * - Deck cache, since removed: a deck that ran before in the same build
       with the same effective text (no title, comments or unused
       parameters), included files and ngspice is read back instead of run
       (commit 9a8e4fb)
     - lane at 100 µA 2,342 CPU s with its own block simulations (914 s),
       model 914 s, 60 µA block simulations 930 s, in the whole run of
       9d4b30e
     - lane at 100 µA after the model bench: 1,347 s, with 27 decks read
       (855 s where they ran); same figures (0 errors in 254 bits, eye 97.32
       mV and 0.984 UI, residual 14.99 mV). Model at 60 µA after the model
       at 100 µA: block simulations 156 s with 17 decks read (605 s); its
       parameter file equals the one made without the cache in every pulse,
       table and code
   * - Offset bench: code 0 kept from the start run when only its probe at
       +2 did not settle
     - 18 start runs at typical ran code 0 again alone, 203 CPU s
     - no rerun; in all 18 the code-0 threshold of the start run equals that
       of the rerun to the last digit (raw files of the whole run of 9d4b30e)
   * - Lane at fast started at a 2 ps largest step
     - the 3 ps PRBS7 deck stopped with 'timestep too small' at both light
       levels and ran again at 2 ps
     - the same 2 ps deck without the failed attempt

With the cache gone, each bench was searched for work it repeats within its
own run. The cuts below were each run before (commit 7f303fb, the first
without the cache) and after with ``signoff sim`` on the schematic on
2026-12-21, at the corner named, and every printed figure came out the same.
Their CPU figures were taken beside other work on the machine, so only the
decks named compare closely.

.. list-table:: Cuts without the deck cache
   :header-rows: 1

   * - Cut
     - Before
     - After
   * - Tap bench: the code-0 tap pulse, from which only h2 is read, stops 4 UI
       after the switch instead of 36 UI (typical)
     - code-0 pulse 19.2 CPU s, bench 285.5 s
     - code-0 pulse 6.0 s, bench 274.9 s; 33 of 33 figures the same
   * - Offset bench: at fast the reference seed's trim walk, which stops
       with 'timestep too small' at 30, 15 and 7.5 ps (design notes, and
       again in the before run), goes straight to its DC operating points
       (fast)
     - references 114 CPU s, bench 1,912 s
     - references 73 s, bench 1,762 s; 6 of 6 figures and every seed's codes
       and residuals the same
   * - Offset bench: seed 107's negative path staircase at fast, which
       stopped with 'timestep too small' at 60 and 30 ps and ran at 15 ps,
       starts at 15 ps (fast; the before run is of commit db72668)
     - seed 107's start runs 81.9 CPU s, bench 1,762 s
     - 50.8 s with the same staircase waveforms, bench 1,758 s; 6 of 6
       figures and every seed's codes and residuals the same
   * - Tap bench: the clock-to-q deck starts at 1.5 ps at fast, where 3 ps
       stopped with 'timestep too small' and ran again at 1.5 ps (fast; the
       before run is of commit e497369)
     - clock-to-q deck 4.1 CPU s, bench 319.0 s
     - clock-to-q deck 2.6 s with the same waveforms, bench 288.2 s; 33 of 33
       figures the same
   * - Lane: the clock deck's operating point starts in source stepping at
       typical and slow and with a 1e12 ohm shunt on every node at fast, the
       usual starts after it (typical; at slow and fast the clock decks of an
       after run, run again alone with each start)
     - lane runs at typical 1,290 CPU s at 100 µA and 1,069 s at 60 µA; clock
       decks 69.5 and 38.7 s at typical, 53.7 and 35.0 s at slow, 34.8 and
       90.7 s at fast (at fast and 60 µA two failed starts, 56.5 s)
     - lane runs at typical 1,197 and 1,020 s, with 49 of 49 figures at 100 µA
       and 39 of 39 at 60 µA the same; clock decks 35.9 and 30.2 s at typical,
       25.2 and 25.6 s at slow, 41.7 and 34.2 s at fast, with the same delay
       and spacing within 1e-18 s at every corner and light level

The table below comes from the whole run of commit 74fd2a7, the first without
the deck cache (``.ci/run`` on a clean clone with an empty HOME, on the 8-core
machine of this workplace on 2026-12-21, schematic). Every figure is the
bench's own ``cpu_s``, over the decks it ran itself.

.. list-table:: CPU seconds of each run in the whole sign-off run of 2026-12-21 on commit 74fd2a7
   :header-rows: 1

   * - Bench
     - typical
     - slow
     - fast
   * - lane, 100 µA: all (blocks, training, lane)
     - 1,126 (482, 27, 617)
     - 1,193 (418, 28, 748)
     - 1,223 (489, 31, 704)
   * - lane, 60 µA: all (blocks, training, lane)
     - 989 (476, 30, 483)
     - 1,016 (432, 29, 555)
     - 1,138 (510, 30, 598)
   * - model
     - 500
     - 466
     - 525
   * - wireload
     -
     - 2,314
     -
   * - offset
     - 1,098
     - 1,060
     - 1,562
   * - tap
     - 234
     - 224
     - 281
   * - logic (44 runs in Icarus, 4 jobs)
     - 615
     -
     -
   * - faults: ``tap_code_reversed`` (tap bench at each corner), ``tia_feedback_half`` (model at slow), ``prbs31_tap`` (logic)
     - 197, 534 (logic)
     - 193, 414 (model)
     - 239

The benches sum to 15,565 CPU s and the faults to 1,577 s, 17,142 s in all,
within the plan's 25,000 s. The spec rows took 2,332 s of wall time and the
faults 227 s, and the whole ``.ci/run`` 42.7 minutes with the 691 unit tests
beside the sign-off, within the plan's 60. The same benches cost less here
than in the earlier whole runs with the cache, although every bench now runs
every deck it reads: the typical block simulations took 482 CPU s here
against 943 s (507 s run and 436 s read) in the run of c0f0edd, with the same
decks. Those runs (23,982 s in 52.4 minutes on c0f0edd, 27,252 s in 64.6
minutes on 1889a8c) were made in earlier sessions, and the same decks are
known to cost up to about twice as much on one machine as on another, so
these figures hold for this machine and a slower one may need up to twice
its CPU. A second whole run, on commit 6f9a6de after the receive logic's
review fixes (design review 55 to 60), printed the same 745 figures besides
``cpu_s`` in 17,457 CPU s and 39.7 minutes of ``.ci/run``, with 693 unit
tests.

Known shortfalls
----------------

The noise at the slicer input is 4.6 to 5.5 mV rms at the logic's peaking
codes over the corners, against the 2.0 mV that the plan budgets at slow, and the TIA's
damping resistor adds 0.5 to 0.75 mV of it. The main cursor at the slicer
input is 90 to 122 mV in the tap bench under the mismatch draw (whole run of
commit c0f0edd). The damped TIA gives 606 Ω at fast, under the plan's 700 Ω.
At fast h1 stays positive at every peaking code (4.1% of h0 at code 3 in the
tap bench). The worst trim step over the offset seeds is 1.63 times the plan's
4 mV at fast. The path DAC takes 0.50 mA at full code against its 0.4 mA
budget, and its full scale spreads with the draw on its shared bias diode.
The tau trim's shortest time constant at slow is 395 ps (code 0). The gain stage gives 2.88 at slow against 3.5. The DC
restore loop reaches 635 kHz at fast. Each stands in signoff/pending, and the
design notes give the causes.
