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

.. list-table:: Lane and model (lane and model benches in the whole sign-off run of 2026-12-22 on commit 4b0ced5)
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
     - 0 of 254, 83.5 mV
     - 0 of 254, 68.5 mV
     - 0 of 254, 100.2 mV
   * - Eye height at the slicer input, differential
     - 35 mV at slow
     - 135.8 mV
     - 116.7 mV
     - 162.7 mV
   * - Eye width at the slicer input
     - 0.40 UI at slow
     - 0.95 UI
     - 0.89 UI
     - 0.94 UI
   * - Energy per bit, clock buffers included (supply current)
     - 1.3 pJ at typical
     - 0.543 pJ (12.4 mA)
     - 0.434 pJ (10.5 mA)
     - 0.718 pJ (15.6 mA)
   * - Model eye height and width on the same bits
     - 
     - 144.4 mV, 0.98 UI
     - 124.8 mV, 0.92 UI
     - 164.1 mV, 0.95 UI
   * - Model against transistors, height and width
     - 20% each
     - 6.4%, 3.3%
     - 6.9%, 3.5%
     - 0.9%, 1.7%
   * - Worst slicer offset under mute with the logic's codes, each slicer tracked in the lane (from the block tables)
     - 12 mV (finding 17)
     - 3.2 mV (2.6 mV)
     - 3.0 mV (3.2 mV)
     - 2.5 mV (2.5 mV)
   * - Main cursor h0 at the slicer input (clocks stopped)
     - 
     - 145.0 mV
     - 133.8 mV
     - 156.2 mV
   * - h-1, h1, h2 over h0 (clocks stopped)
     - abs(h1) 5%, pre-cursor 10%
     - 2.3, 1.5, 4.4%
     - 3.3, -3.7, -3.8%
     - 1.5, -0.4, 4.8%
   * - Ringing about a fitted decay, h2 to h12, over h0, lane with the clocks stopped and block decks at the trained peaking code (model bench)
     - ±2% aim
     - 0.2%, 0.2%
     - -4.7%, -4.3%
     - 0.3%, -0.2%
   * - Converged (DC restore wait, calibration, adaptation) from the trace of the codes, and ready, model with the logic
     - 20 µs
     - 11.25 µs (ready 15.12 µs)
     - 13.28 µs (ready 16.12 µs)
     - 11.25 µs (ready 15.12 µs)
   * - Horizontal opening at an estimated 1e-12, model
     - 0.08 UI at slow
     - 0.453 UI
     - 0.343 UI
     - 0.463 UI
   * - Noise at the slicer input at the trained codes: in all, front end, slicer; and input-referred
     - 2.0 mV budget at slow
     - 7.02, 6.66, 2.21 mV; 4.63 µA
     - 6.47, 5.95, 2.55 mV; 5.14 µA
     - 8.11, 7.85, 2.06 mV; 4.98 µA
   * - Noise-free eye height over the noise, model
     - 30 (plan)
     - 20.6
     - 19.3
     - 20.2
   * - Factor on the noise that narrows the opening to 0.08 UI, and the opening with 12 mV more offset on both data slicers, model
     - 
     - 1.46, 0.300 UI
     - 1.32, 0.125 UI
     - 1.47, 0.349 UI
   * - Codes at ready: path, trim_e, trim_o, trim_x (signed)
     - 
     - -41, +0, -7, +9
     - -37, -1, -8, +10
     - -40, -1, -7, +9
   * - Codes at ready: thr, tap, tau, peak (thr and tap 20 µs later)
     - 
     - 20, 17, 2, 1 (20, 16)
     - 21, 11, 1, 2 (21, 12)
     - 25, 19, 4, 3 (25, 17)
   * - Model's best-eye tap code and least-h1 peaking code
     - within 2 codes of the logic's
     - 17, 1
     - 11, 2
     - 18, 3
   * - CTLE-input differential at mute release, DC restore settled (light on from the operating point)
     - 2 mV (finding 7)
     - 0.064 mV
     - 0.002 mV
     - 0.126 mV
   * - CPU of a lane run at 100 µA: blocks, training, noise at the trained codes, lane
     - 
     - 631, 35, 13, 788 s
     - 825, 33, 10, 910 s
     - 1053, 31, 9, 982 s
   * - Channel loss at 8 GHz, tail share, tail time constant
     - 5.8 to 6.2 dB, 24 to 26%, 420 to 460 ps
     - 6.02 dB, 25.06%, 439.8 ps
     - 6.02 dB, 25.06%, 439.8 ps
     - 6.02 dB, 25.06%, 439.8 ps

The mute-release row comes from the block simulation of the front end that
starts from an operating point with the light already on, so the DC restore
and the coupling capacitors are settled. In a bring-up from dark at the
default timing the coupling capacitors' far plates, held to vcm through their
holding resistors alone while muted, are still following the light's turn-on
at release, so the step is larger, and at slow it exceeds the 2 mV aim of
design review finding 7 (pending ``release_from_dark``). No project bench
runs that case.

The lane's block simulations, training and transistor decks are all its own:
no bench reads a deck that another bench ran. With the clocks stopped, the
latches hold their operating-point states, and the tap's RC still settles from
them through the pulse, so the lane's clocks-stopped pulse carries that drift
in its h2 and ringing. The model bench therefore also reads the ringing from
the block decks' front-end pulse at the trained peaking code, where no tap
is in play. The errors, eyes and residuals come from decks with the clocks
running.

The model bench fits the tail to the block decks' front-end pulse at the
trained peaking code, from h4 on as the tap bench does (``tail_fit_ps``), and
prints the tau code whose block time constant lies nearest it
(``tau_code_nearest_tail``) beside the code that the logic trained. The tail
is 373.2, 414.0 and 334.1 ps at typical, slow and fast, the nearest codes are
2, 0 and 4, and the logic trained 2, 1 and 4 (model bench, schematic block
simulations, clean-clone sign-off run of commit 9f6c8e6). At slow the trained
code is one above the nearest.

Noise and the opening's margins
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The model's 1e-12 estimate takes its noise at the trained codes, after the
logic has trained: the front end's .noise from the light to the slicer input
with every code at its trained value (the tap's DAC at its trained code, the
slicers' clocks still), and the even slicer's own input-referred noise, which
add as powers. ngspice's devices are silent in a transient, so the slicer's
figure is an estimate from its own transient and a .noise run
(``ebetail/slicer_noise.py``). While the StrongARM integrates, each device on
the x nodes puts a charge of variance 2kT·γ·∫gm dt on its node (γ = 1), and a
differential input v moves the nodes apart by v·∫gm_in dt/C, so the
input-referred variance is 2kT·γ·Σ∫gm_k dt / (∫gm_in dt)², summed over the
input pair and the trim pair beside it, and C drops out. gm(t) of each device
comes from the transient of one slicer behind the clock buffer under the
lane's draw, inputs at the slicer common mode through 150 Ω, and the window
runs from the clock edge to where the latch NMOS's gm overtakes the input
device's. The reference nodes (refp - refn), whose resistor noise adds to the
threshold directly, come from a .noise run with the clock low. The latch,
reset and output stages are left out, because their noise is divided by the
gain of the integration.

The model bench prints beside the opening the factor on that noise at which
the opening narrows to 0.08 UI (``noise_factor``), the opening with 12 mV
more offset on both data slicers in the worse direction (``opening_residual_ui``,
12 mV being the largest residual that row 3 lets a trimmed slicer keep, in
place of the offset bench's own worst, which the model bench does not read),
and the noise-free eye height over the noise (``eye_noise_ratio``), which the
plan asks to be at least 30. It is about 19 at
slow: the front end's noise rose with its gain, and the slicer adds
2.6 mV there.

The pulse plots show the block decks' front-end pulse at the trained peaking
code, with the tap off and with the tap at its trained code and tau, from the
model bench of each corner in the same run; the eye at typical comes from the
lane bench and the training trace and bathtub at slow from the model bench
(``benches/plots.py`` on each run folder).

.. image:: plots/pulse_typical.png

.. image:: plots/pulse_slow.png

.. image:: plots/pulse_fast.png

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

.. list-table:: Offset bench over seeds 101 to 120 (schematic, whole sign-off run of 2026-12-22 on commit 4b0ced5)
   :header-rows: 1

   * - Figure
     - Limit
     - typical
     - slow
     - fast
   * - Worst offset after trim, over 3 slicers and 20 seeds
     - 12 mV
     - 2.74 mV
     - 2.59 mV
     - 4.02 mV
   * - Seeds whose calibration failed
     - 
     - 0
     - 0
     - 0
   * - Worst trim step at the chosen code, over 3 slicers and 20 seeds, and its ratio to 4 mV
     - 1.5 times (design review 35)
     - 6.01 mV, 1.50
     - 5.78 mV, 1.45
     - 6.43 mV, 1.61
   * - Summer gain over the seeds, least and most, and with no draw
     - 0.9 to 1.1 (design review 51)
     - 0.945, 1.103 (1.031)
     - 0.903, 1.069 (1.000)
     - 0.843, 1.123 (1.045)
   * - h0 over the seeds, least, median and most, and with no draw
     - (design review 45)
     - 101.3, 149.8, 202.2 mV (162.5 mV)
     - 99.6, 137.1, 172.7 mV (140.9 mV)
     - 59.6, 152.3, 196.8 mV (158.9 mV)
   * - Worst offset before trim (path code 0, trim code 0)
     - printed
     - 296.5 mV
     - 271.0 mV
     - 296.8 mV
   * - Samples
     - 20
     - 20
     - 20
     - 20
   * - CPU
     - 
     - 2,097 s
     - 1,920 s
     - 2,598 s

After calibration each seed also runs, at its trained path and trim codes
with the tap at 0, short front-end pulses (5 UI) at the peaking codes, and
the code with the least abs(h1)/h0 gives that seed's h0. The summer's gain is
measured in the seed's own deck under mute at the same codes, as the ratio of
the slicer-input differential to the gain stage's output differential for a
1 µA AC current between the gain stage's outputs, at 10 MHz. The part with no
draw takes the path code nearest zero.

The summer's PMOS sources now carry little current, because their
conductance is about I/1 V even in weak inversion and lowers the summer's
gain. The loop's amplifier offset, which sets how much current a seed's
sources carry, still moves the output by 16 to 20 mV sigma, so the gain
spreads over 0.903 to 1.069
at slow, within its band, and reaches 1.103 at typical
and 0.843 to 1.123 at fast,
outside it (signoff/pending). At fast the sources are off with no draw and
the output common mode sits above its target. h0 spreads over
the seeds more than the summer's gain does, because each seed's own response
selects its peaking code, and h0 follows the peaking.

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
measures the tap on the shared draw (seed 1) and h0 on 22 parts: the shared
draw, the part with no draw and seeds 101 to 120. A part's h0 is the main
cursor of its front-end pulse at the slicer input, at the path code that
nulls its slicer input under mute (a staircase of every eighth code, then the
codes within four of the nearest) and at the peaking code whose pulse has the
least abs(h1)/h0 (the code a trained part settles near), from short pulses of
4 UI. Row 4 is taken against the largest of these h0 (``h0_mv_largest``),
because h2 hardly moves with the draw while h0 moves by a fifth or more, and a
row judged on one part's lower h0 fails for the next (design review 50). The
tap's time constant at each tau code is its RC's pole, from an AC run of the
summer and tap at tap code 32 with a small-signal part on iref, read across
the RC's own nodes; at full code one input of the transconductor is nearly
off, and the tail's AC reached the RC through its gate.

Row 4 is judged on the tap's cursor h2 for one decision of one half (1
instead of 0) over h0, at the tau code nearest 440 ps, because a DFE tap's
range is the cursor that it cancels. One transient tap pulse, a single even
decision held 2 UI at full code, gives h2, read two UI after the decision's
sampling instant (the switch less the slicer's clock to q). The settled step
of each half at each of the 128 codes is the slicer-input differential with
that half steered to 1 and the other to 0, less that with both at 0, from DC
operating points of copies of the summer and tap under the same draw, eight
codes a deck, each starting its operating point from source stepping. A
half's h2 at a code is its settled step there times the even half's h2 over
its settled step, the larger of that ratio at full code and at code 16,
because the transconductor compresses near full code. The range is the lesser
half's h2 at full code, the step the largest change of h2 between adjacent
codes in either half. At code 0 no DAC current flows, and the steering gates'
feedthrough is the only thing left at h2, so a second transient pulse at code
0 gives h2 there, and the zero figure is the larger of that and the settled
tables. The settled step of both halves, the sum of all the tap's cursors, is
printed beside them (``settled_range_pct`` and the like), and so is the tap's
own h1 at full code (``h1_pct_full``). The carry rows take each half alone over
seeds 101 to 120 at the major carry (codes 63 and 64), on the same h2 scale,
and the least step in LSB over those carries and the shared draw's whole
table (``carry_step_lsb_least``).

.. list-table:: Tap bench (schematic, whole sign-off run of 2026-12-22 on commit 4b0ced5)
   :header-rows: 1

   * - Figure
     - Limit
     - typical
     - slow
     - fast
   * - h0 with no draw, least and largest over seeds 101 to 120, and of the shared draw at its peaking code
     - 
     - 162.1; 85.7, 202.2; 151.7 mV, code 1
     - 140.7; 86.2, 172.7; 137.7 mV, code 2
     - 163.9; 1.0, 196.8; 172.1 mV, code 3
   * - Largest h0, against which row 4 is taken (``h0_mv_largest``)
     - 
     - 202.2 mV
     - 172.7 mV
     - 196.8 mV
   * - h1 over h0 of the shared draw at peaking codes 0 to 3
     - abs(h1) 5% at the selected code
     - 8.2, 1.9, -5.8, -11.1%
     - 11.1, 4.1, -2.5, -6.1%
     - 13.3, 9.7, 4.3, 0.2%
   * - Tap h2 for one decision of one half at full code over the largest h0 (``range_pct``)
     - 12% at least
     - 14.28%
     - 13.46%
     - 14.56%
   * - Tap h2 at code 0 over h0, magnitude (``zero_pct``), and from the code-0 pulse alone
     - 0.25% at most
     - 0.00005%, 0.00004%
     - 0.00032%, 0.00032%
     - 0.00010%, 0.00006%
   * - Largest change of h2 between adjacent codes over h0 (``step_pct``)
     - 0.5% at most
     - 0.264%
     - 0.264%
     - 0.262%
   * - Worst major-carry step of one half over seeds 101 to 120, on the h2 scale, over h0, and the least step in LSB (``carry_step_lsb_least``)
     - 0.5% (design review 13); monotonic (design review 52)
     - 0.17%, -0.047 LSB
     - 0.12%, -0.035 LSB
     - 0.20%, -0.103 LSB
   * - Settled step of both halves at full code over h0, and its largest step between codes
     - 
     - 201.8%, 2.03%
     - 223.1%, 2.53%
     - 182.9%, 1.80%
   * - Tap's own h1 at full code over h0
     - 
     - 7.75%
     - 3.18%
     - 7.25%
   * - Tap time constant at tau codes 0, 3 and 7 (ps), the code nearest 440 ps, and the tail fitted to that code's pulse
     - 
     - 313, 449, 627; 3; 439 ps
     - 410, 587, 819; 1; 526 ps
     - 228, 326, 454; 7; 436 ps
   * - Effective tail at the slicer input, and its distance to the nearest code
     - ±7% (design review 5)
     - 373 ps, 3.9%
     - 414 ps, 1.1%
     - 334 ps, 2.5%
   * - Slicer clock to q at ±h0/2 behind the clock buffer
     - 
     - 22.9 ps
     - 31.5 ps
     - 16.9 ps
   * - CPU
     - 
     - 960 s
     - 778 s
     - 1,074 s

The tap's DAC has its upper five bits as a thermometer of 31 segments of four
units, decoded by row and column and shared by both halves, so the major
carry trades three units for four. Its steps are still not all positive: the
least step is printed in LSB, and it falls in the odd half near full code,
where the transconductor compresses and the other half's segment step leaks
into the measured one. The transconductor (rvt inputs of 320 fins on 110-fin
split tails, 70 Ω between them) pulls about 1 mA from each summer output at
rest, and 0.4 pF on each of its sources keeps the tails' own resistance, in
triode at slow, from degenerating the pulse. The tap's own h1 at full code is
larger than before, but the logic trains the tap to codes
17, 11 and 19 of 127
(typical, slow, fast), where it is under a sixth of that.

The effective tail is a decay fitted to the front-end pulse from h4 on, where
the fast part of the photodiode's response has died away. It is shorter than
the bench photodiode's 440 ps at every corner, and the nearest tau code lies
3.9, 1.1 and 2.5% from it
(typical, slow, fast). The tap's code pins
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

.. list-table:: Wire-load bench at slow (schematic, whole sign-off run of 2026-12-22 on commit 4b0ced5)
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
     - 116.78 mV, 0.891 UI
     - 116.85 mV, 0.891 UI
     - 115.22 mV, 0.875 UI
   * - Loss of eye width and height against nominal
     -
     - 0.000 UI, -0.07 mV
     - 0.016 UI, 1.57 mV
   * - Main cursor h0, h1 over h0
     - 133.8 mV, -3.65%
     - 133.8 mV, -3.60%
     - 133.8 mV, -3.98%
   * - Tap code, and converged from the trace
     - 11; 13.28 µs
     - 11; 13.28 µs
     - 13; 11.25 µs
   * - Energy per bit
     - 0.434 pJ
     - 0.434 pJ
     - 0.436 pJ

The specification's stretch limit is a loss of 0.05 UI of eye width with
every load doubled. A negative loss is a larger eye with the loads doubled:
each loading trains its own codes. The whole bench took
3,771 CPU s, with every deck its own. The plot is from
``python3 benches/plots.py`` on the same run.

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

Four cases were added after that run. ``loop_gain_coarse_15`` writes LOOP_GAIN
[7:4] = 15 and finds the tap's shift at 15 in the second quarter of ADAPT,
with ready at 16.11 µs. ``precursor_10pct_typical`` and
``precursor_10pct_tail_fast`` put h-1 at 10% of h0, and the tap ends at 18 and 60
against least-squares fits of 16.5 and 62.9 with no checker error.
``precursor_10pct_quiet_typical`` does the same at typical with 2.0 mV rms of
noise and is a listed miss, with the tap at 26 against a fit of 16.5 and a
model eye of 128.2 mV against 132.6 mV at the fit (design review 28). These
figures are from the cases run by hand on the parameter files of the reworked
front end (model, seed 1).

On the parameter files made again for the front end of 4b0ced5, the whole
bench gives 65 case lines with failures = 0, and
``precursor_10pct_quiet_typical`` is its one listed miss (model, seed 1, on
2 jobs in 722 CPU s). A tail case expects tau within one code of the code
whose tap wave fits the tail best in least squares. On these files the tap's
wave decays faster over its first lags than its fitted tau_s, so the 400 ps
tail at typical fits code 3 best although code 2 (391 ps) is nearest. tau
ends there at 3 on PRBS7 and at 4 on PRBS31, and over 16 seeds of each
pattern it ended on codes 2, 3 and 4 in 7, 8 and 1 runs on PRBS7 and in 5, 9
and 2 on PRBS31 (receive logic page, Checks).

The tau seed runs train the logic on the model over many fixed seeds and
compare the end tau with the code whose tap wave best fits the run's own
pulse from lag 3 on, at the peaking code the run ended on. They are run by
hand (``make tau-seeds``, benches/tau_seeds.py), because the 280 trainings
take 22 minutes on 3 jobs. The slow set is the run of design review 19. It
uses the slow file's own pulse with 3 or 5 mV rms of noise, and tau is loaded
with code 0 or 7 through its override before its phase starts. The weak set
covers design review 26 and 29. It uses the typical file scaled to h0 = 85 mV
with 5 mV rms of noise, once on its own pulse and once with the pulse from h2
on replaced by a 440 ps decay at 1.5% of h0. In that set tau starts from its
reset code 3.

.. list-table:: tau seed runs (by hand, model, seeds 1 to 50 and 1 to 40, commit 7bd929b)
   :header-rows: 1

   * - Set
     - Runs
     - Reached ready
     - tau within one code of its best fit
     - Worst miss (codes)
   * - Slow, 3 mV, tau from 0
     - 50
     - 50
     - 49
     - +2
   * - Slow, 3 mV, tau from 7
     - 50
     - 50
     - 29
     - +2
   * - Slow, 5 mV, tau from 0
     - 50
     - 50
     - 48
     - +2
   * - Slow, 5 mV, tau from 7
     - 50
     - 50
     - 39
     - +3
   * - 85 mV, 5 mV, own pulse
     - 40
     - 40
     - 39
     - +2
   * - 85 mV, 5 mV, 1.5% tail
     - 40
     - 40
     - 32
     - -3

Every run reached ready, at 15.12 to 17.14 µs. At slow the best fit is code
1 in 194 of the 200 runs (code 0 in the rest), and every miss ends above it.
The fit's minimum is shallow there, with the residual tail at codes 2 and 3
7% and 30% above that at code 1. From code 7 tau's three sign decisions
bring it to code 4 at best, and it then needs two of its four dead-band
decisions to come within one code, so started there it misses in 32 of 100
runs. With the 1.5% tail the best fit is code 4, where the tap's
least-squares code is only 4.6, next to the code 4 below which tau holds.
tau ends on code 4 in 14 of 40 runs, and the 8 misses end 2 or 3 codes below
it. Both sets stay open in signoff/pending (``logic_tau_seeds``,
``logic_weak_signal``).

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
     - 8 GHz sampling phases, even on clk8p rising, odd on clk8n rising. The
       lane bench drives each from 100 Ω with rail-to-rail ramps of 25 ps
       (15 ps from 20 to 80%) and, in its PRBS7 deck, 1 ps rms of random
       jitter, one seeded draw an edge; clk8n is the complement of clk8p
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

Receive logic ports
-------------------

rx_logic runs on the lane's clk2 and on clk500, which it divides from clk2
by four. Only d and e are taken on clk2. The host port and the other outputs
are on the rising edge of clk500, and every output but clk500 comes straight from a
flop. Signed codes are sign-magnitude, with the top bit set for a negative
code (path 7'h47 is -7).

.. list-table::
   :header-rows: 1
   :widths: 22 8 8 12 50

   * - Port
     - Width
     - Dir
     - Clock
     - Meaning
   * - clk2
     - 1
     - in
     - 
     - 2 GHz word clock from the lane
   * - rst_n
     - 1
     - in
     - async
     - Reset, active low, asserted asynchronously and released on each clock
       through its own synchronizer
   * - d
     - 8
     - in
     - clk2
     - Data bits of the lane word, d[0] the oldest (even slicer)
   * - e
     - 4
     - in
     - clk2
     - Error decisions, e[k] taken with d[2k]
   * - clk500
     - 1
     - out
     - 
     - clk2 divided by four, 50% duty
   * - word
     - 32
     - out
     - clk500
     - Four lane words, word[0] the oldest bit
   * - err_word
     - 16
     - out
     - clk500
     - Error bits of the same words, err_word[j] taken with word[2j]
   * - gen_word
     - 32
     - out
     - clk500
     - PRBS generator output, gen_word[0] first in time, 0 while disabled
   * - mute
     - 1
     - out
     - clk500
     - Mute to the lane
   * - path
     - 7
     - out
     - clk500
     - Path offset code, sign-magnitude
   * - trim_e, trim_o, trim_x
     - 6
     - out
     - clk500
     - Trims of the even, odd and error slicers, sign-magnitude
   * - thr
     - 6
     - out
     - clk500
     - Error-slicer threshold code, unsigned
   * - tap
     - 7
     - out
     - clk500
     - IIR tap amplitude code, unsigned
   * - tau
     - 3
     - out
     - clk500
     - IIR tap time-constant code, unsigned
   * - peak
     - 2
     - out
     - clk500
     - CTLE peaking code, unsigned
   * - host_sel, host_write
     - 1
     - in
     - clk500
     - Host access and its direction (1 write, 0 read)
   * - host_addr
     - 5
     - in
     - clk500
     - Register address
   * - host_wdata
     - 16
     - in
     - clk500
     - Write data
   * - host_rdata
     - 16
     - out
     - clk500
     - Read data, valid the cycle after a read and held until the next one
   * - ready
     - 1
     - out
     - clk500
     - Sequencer in READY
   * - fail
     - 1
     - out
     - clk500
     - Sequencer in FAIL

After reset every output is 0 except mute (1), peak (1) and tau (3).

Registers
---------

The registers are 16 bits wide. A write is host_sel and host_write high on a
rising edge of clk500, and a read is host_sel high with host_write low.
Unused bits and the addresses 0x1B to 0x1F read as 0 and ignore writes. The
code registers (PATH to MUTE) hold the override value on a write but return
the code on the pins on a read, so a written value reaches the pins, and reads
back, only while its OVERRIDE bit is set. Timing registers count clk500 cycles of 2 ns.

.. list-table::
   :header-rows: 1
   :widths: 7 13 7 13 60

   * - Addr
     - Name
     - Access
     - Reset
     - Fields
   * - 0x00
     - ID
     - RO
     - 0xEB01
     - Identifier
   * - 0x01
     - CONTROL
     - RW
     - 0x0010
     - [1] hold in IDLE, [2] checker pattern (0 PRBS7, 1 PRBS31), [4] track after ready
   * - 0x02
     - STATUS
     - RO
     - 0x0000
     - [3:0] state, [4] ready, [5] fail, [6] signal lost (sticky), [11:8] fail cause, [15:12] state at the failure
   * - 0x03
     - FREEZE
     - RW
     - 0x0000
     - Hold the code: [0] path, [1] trim_e, [2] trim_o, [3] trim_x, [4] thr, [5] peak, [6] tap, [7] tau
   * - 0x04
     - OVERRIDE
     - RW
     - 0x0000
     - [7:0] load the code from its register (bits as FREEZE), [8] drive mute from MUTE
   * - 0x05
     - PATH
     - RW
     - 0x0000
     - [6:0] override value, reads the path pins
   * - 0x06
     - TRIM_E
     - RW
     - 0x0000
     - [5:0] override value, reads the trim_e pins
   * - 0x07
     - TRIM_O
     - RW
     - 0x0000
     - [5:0] override value, reads the trim_o pins
   * - 0x08
     - TRIM_X
     - RW
     - 0x0000
     - [5:0] override value, reads the trim_x pins
   * - 0x09
     - THR
     - RW
     - 0x0000
     - [5:0] override value, reads the thr pins
   * - 0x0A
     - PEAK
     - RW
     - 0x0001
     - [1:0] override value, reads the peak pins
   * - 0x0B
     - TAP
     - RW
     - 0x0000
     - [6:0] override value, reads the tap pins
   * - 0x0C
     - TAU
     - RW
     - 0x0003
     - [2:0] override value, reads the tau pins
   * - 0x0D
     - MUTE
     - RW
     - 0x0001
     - [0] override value, reads the mute pin
   * - 0x0E
     - DC_WAIT
     - RW
     - 0x07D0 (2000)
     - Cycles in DC_WAIT
   * - 0x0F
     - CAL_DWELL
     - RW
     - 0x0050 (80)
     - Cycles a calibration step, the first 8 not counted
   * - 0x10
     - SETTLE
     - RW
     - 0x00FA (250)
     - Cycles in SETTLE
   * - 0x11
     - PEAK_TIME
     - RW
     - 0x01F4 (500)
     - Cycles in PEAK
   * - 0x12
     - ADAPT_TIME
     - RW
     - 0x0E10 (3600)
     - Least cycles in ADAPT, which also place the tap gears and tau's phase
   * - 0x13
     - TIMEOUT
     - RW
     - 0x1388 (5000)
     - Most cycles in any one state from DC_WAIT to ADAPT
   * - 0x14
     - LOOP_GAIN
     - RW
     - 0x7525
     - Step sizes as 2^n: [3:0] thr, [7:4] tap coarse, [11:8] tap fine, [15:12] tap in READY
   * - 0x15
     - ERR_LO
     - RO
     - 0x0000
     - Error counter [15:0], the read latches [31:16] into ERR_HI
   * - 0x16
     - ERR_HI
     - RO
     - 0x0000
     - Error counter [31:16] as latched by the last ERR_LO read
   * - 0x17
     - PRBS_STATUS
     - RO
     - 0x0000
     - [0] checker lock
   * - 0x18
     - THR_FLOOR
     - RW
     - 0x0005
     - [5:0] loss-of-signal floor of the thr code
   * - 0x19
     - GENERATOR
     - RW
     - 0x0000
     - [0] enable, [1] pattern (0 PRBS7, 1 PRBS31), [2] insert one error (write 1, reads 0)
   * - 0x1A
     - COMMAND
     - WO
     - 0x0000
     - Write 1 to act: [0] restart, [1] clear the error counter, [2] clear signal lost

The tap step is the coarse one for the first quarter of ADAPT, one more
(at most 15) up to the half, the fine one after that and the READY one once
ready. tau adapts from a quarter to three quarters of ADAPT_TIME. The receive
logic page (Registers) gives the freeze, override and PRBS behaviour in full.

Codes
-----

Each code reaches the lane from a clk500 flop. The figures are those of the
Blocks and IIR tap sections on the schematic, at typical with slow and fast in
parentheses. A larger code moves the lane in the direction given in the
receive logic page (Sign conventions).

.. list-table::
   :header-rows: 1
   :widths: 14 6 14 26 32 8

   * - Code
     - Bits
     - Coding
     - One LSB
     - Full range
     - Reset
   * - path
     - 7
     - sign-magnitude
     - 3.42 mV (3.39, 3.37) at the gain-stage input, path DAC LSB at +1
     - -63 to +63, ±200 mV (±195, ±197) at the gain-stage input
     - 0
   * - trim_e, trim_o, trim_x
     - 6
     - sign-magnitude
     - 5.72 mV (4.74, 6.98) on the slicer's threshold, slicer trim LSB at
       0.45 V input common mode
     - -31 to +31, reach of 164 mV (133, 205) at +31, at 0.45 V input common
       mode
     - 0
   * - thr
     - 6
     - unsigned
     - one step of the error slicer's threshold (no step figure is stated)
     - 0 to 63, threshold of 219 mV (177, 267) at code 63, at 0.45 V input
       common mode
     - 0
   * - tap
     - 7
     - unsigned
     - at most 0.264% of h0 at h2 (0.264, 0.262), tap bench ``step_pct``
     - 0 to 127, h2 of 14.28% (13.46, 14.56) of the largest h0 for one decision of one
       half at code 127, tap bench ``range_pct``
     - 0
   * - tau
     - 3
     - unsigned
     - 44 ps nominal, from 440 ps × (0.70 + 0.10 × tau) (Interfaces)
     - 0 to 7, 308 to 616 ps nominal, 313 to 627 ps (410 to 819, 228 to 454)
       in the tap bench
     - 3
   * - peak
     - 2
     - unsigned
     - one step more CTLE peaking
     - 0 to 3, CTLE gain at 8 GHz over DC of 3.7 to 7.3 dB (5.0 to 8.4, 1.9
       to 4.9)
     - 1
   * - mute
     - 1
     - active high
     - 1 opens the coupling switches and shorts the CTLE inputs
     - 
     - 1

A path code of magnitude 63 or a trim code of magnitude 31 after its search
stops the sequencer in FAIL (causes 1 to 4), so a calibrated part uses at
most ±62 and ±30.

At the summer's output common mode in the lane the trim step, its reach and
the threshold range are smaller than these figures at 0.45 V (Blocks).

Bring-up sequence and timing
----------------------------

The sequencer starts by itself when reset is released, because CONTROL hold
resets to 0. The state number is the one that STATUS[3:0] reads. Durations
are those of the reset values of the timing registers, in clk500 cycles of
2 ns.

.. list-table::
   :header-rows: 1
   :widths: 5 11 44 16 10 14

   * - State
     - Name
     - What it does
     - Cycles
     - µs
     - Set by
   * - 0
     - IDLE
     - Mute, every code at its reset value, left on the next cycle unless hold is set
     - 1
     - 0.002
     - CONTROL[1]
   * - 1
     - DC_WAIT
     - Mute, waits for the DC restore (its settling in the lane: Blocks,
       Front end)
     - 2,000
     - 4.0
     - DC_WAIT
   * - 2
     - PATH_CAL
     - Mute, path search of 7 bit steps and one nearest-code step
     - 8 × 80 + 2 = 642
     - 1.28
     - CAL_DWELL
   * - 3
     - TRIM_CAL
     - Mute, the three trims at once, 6 bit steps and one nearest-code step
     - 7 × 80 + 2 = 562
     - 1.12
     - CAL_DWELL
   * - 4
     - SETTLE
     - Mute released, thr loop running and saturating at its ends
     - 250
     - 0.5
     - SETTLE
   * - 5
     - PEAK
     - Peaking selection, thr running
     - 500
     - 1.0
     - PEAK_TIME
   * - 6
     - ADAPT
     - Tap amplitude and thr, tau from a quarter to three quarters of
       ADAPT_TIME, left once ADAPT_TIME has passed and the last window check
       found every loop within its band
     - 3,600 at least, else 4,096 or 4,608
     - 7.2, else 8.19 or 9.22
     - ADAPT_TIME
   * - 7
     - READY
     - ready asserted, thr and tap tracking while CONTROL track is set, the
       other codes held
     - until restart or hold
     - 
     - 
   * - 8
     - FAIL
     - fail asserted, loops stopped, mute kept as it was, cause and state in STATUS
     - until restart or hold
     - 
     - 

The two extra cycles of each calibration state are the start pulse and the
done flag. The window checks fall every 512 cycles from the start of ADAPT,
so with the defaults at 3,584, 4,096 and 4,608 cycles into it, and a pass at
3,584 ends ADAPT when ADAPT_TIME runs out. Any state from DC_WAIT to ADAPT
that reaches TIMEOUT (5,000 cycles, 10 µs) goes to FAIL with cause 8, so
TIMEOUT must exceed every programmed state time. Writing COMMAND[0] restarts
the sequence from DC_WAIT with every loop back at its reset code, and setting
CONTROL[1] parks it in IDLE until hold is cleared.

With the defaults ready comes 7,560 to 8,570 cycles (15.1 to 17.1 µs) after
reset, inside the 20 µs of the specification. The logic bench in the whole
run of 2026-12-21 on commit 74fd2a7 (model, seed 1) reached ready at 15.12 µs
at every corner on PRBS7 and on PRBS31. The model bench in the whole sign-off
run of 2026-12-22 on commit 4b0ced5 reached it at 15.12, 16.12 and 15.12 µs
at typical, slow and fast.

.. list-table::
   :header-rows: 1
   :widths: 8 14 58 20

   * - Cause
     - RTL name
     - Meaning
     - In state
   * - 0
     - NO_CAUSE
     - No failure
     - 
   * - 1
     - PATH_LIMIT
     - Path code at magnitude 63 after its search
     - PATH_CAL
   * - 2
     - TRIM_E
     - trim_e at magnitude 31 after the trims
     - TRIM_CAL
   * - 3
     - TRIM_O
     - trim_o at magnitude 31 after the trims
     - TRIM_CAL
   * - 4
     - TRIM_X
     - trim_x at magnitude 31 after the trims
     - TRIM_CAL
   * - 5
     - THR_RANGE
     - thr asked to go above 63
     - PEAK, ADAPT
   * - 6
     - THR_SIGNAL
     - Loss of signal: thr asked to go below 0, or below THR_FLOOR at the end
       of PEAK or ADAPT
     - PEAK, ADAPT
   * - 7
     - TAP_LIMIT
     - tap asked to go above 127
     - ADAPT
   * - 8
     - TIME_OUT
     - TIMEOUT cycles in one state
     - DC_WAIT to ADAPT

A frozen or overridden code never fails with its own cause. In READY a thr below THR_FLOOR sets
STATUS[6] (signal lost) instead, which stays set until COMMAND[2] is written
or the sequence restarts.

Receive logic on ASAP7
----------------------

rx_logic goes through the kit's stock OpenROAD flow (OpenROAD-flow-scripts in
``$FLOW_HOME``) by one script, ``flow/run`` (``make flow`` runs it through the
flow bench). Synthesis maps onto the slow (WC) library, and the flow places,
builds the clock trees, repairs and routes with both library corners loaded:
slow is SS at 0.63 V and 100 °C, fast is FF at 0.77 V and 0 °C, both NLDM and
RVT. The SDC (``flow/rx_logic.sdc``) is in ps and fF. clk2 has a 500 ps
period on its port, clk500 is a clock generated from it by four on the
divider's flop, and a clock forwarded from that flop to the clk500 port. d
and e arrive 200 to 300 ps after clk2, the host port 50 to 400 ps after
clk500, and the codes, status and words leave with 400 ps of clk500's period
kept for the wires beyond the port. rst_n is asynchronous, with a bound of
one clk2 period to the synchronisers. A 5% derate, early and late, applies at
both corners. The gearbox reads banks that never load on the clk2 edge that
raises clk500, so their hold check takes its launch one clk2 period later
(receive logic page, Capture and words), and setup keeps one clk2 period.

After the flow, ``flow/run`` times the routed layout with its extracted
parasitics at each library corner in a session of its own. With both corners
in one session OpenSTA gives the divided clock the slow corner's latency up
to its divider at the fast corner too (design notes, Logic layout). On the
first layout, before the banks' hold check was set, the flow's own final
report gave -2.5 ps of setup and -30.9 ps of hold, where each corner alone
met both by at least 16.9 ps. On the present layout the two agree within
1 ps.

.. list-table:: rx_logic after routing (flow bench, clean-clone sign-off run of 2026-12-22 on commit 9f6c8e6, extracted layout; the same figures in ``signoff sim signoff/ebetail.toml flow`` on commit 3de9db0)
   :header-rows: 1

   * - Figure
     - Slow library
     - Fast library
   * - Worst setup slack
     - 73.3 ps
     - 205.2 ps
   * - Worst hold slack
     - 44.0 ps
     - 16.4 ps
   * - Total power at the tool's default switching activity
     - 0.42 mW
     - 0.68 mW

The rows ``flow.slow_slack_ns`` and ``flow.fast_slack_ns`` take the worse of
setup and hold at each corner: 0.044 and 0.016 ns.
Detailed routing ends with 0 violations. No endpoint is
unconstrained and no register unclocked; the clk500 port carries the
forwarded clock and is counted apart. The layout holds 14,206 cells of
1,645 µm² (1,353 registers, 671 tap and 1,355 tie cells, nearly all of
them holding a register's unused set pin high, and 1,333 clock inverters that
the flow cloned next to the clk500 registers) in a core of 3,642 µm² on a die of
64.6 µm square, at 45% utilisation. The bench took 2,827 CPU s in the
sign-off run and 3,133 CPU s and 17.7 minutes on four threads in the run by
hand.
The power figure uses OpenSTA's default activity on the inputs, not a
traffic pattern, so it is an estimate of the order of magnitude only.

.. image:: plots/rx_logic_layout.png
   :width: 360

Routed layout, metal 2 to metal 7 (``make layout-plot``, drawn by
``flow/plot_layout.py`` with KLayout from the flow's GDS).

The flow's ``make lvs`` fails as installed, so no LVS of the logic was run.
DRC of the GDS with the kit's deck was not run either; the routing's own
violation count above is the flow's check.

Blocks
------

Block figures are from each block's bench (``make block BENCH=name
CORNER=corner``), on the schematic, without a mismatch draw. The TIA and DC
restore rows are from ``signoff sim signoff/ebetail.toml tia`` and
``dc_restore`` after the damping change of 2026-12-20; the CTLE, gain-stage,
summer and tap rows from their block benches run by ``benches/crossings.py
--cases typical,slow,fast`` on 2026-12-22 on commit 4b0ced5; the slicer rows
from ``signoff sim signoff/ebetail.toml slicer`` on 2026-12-21 on commit
86475cf, whose slicer is the one of 4b0ced5; and the path DAC rows from its
block bench on commit 79f32d2. The other rows are from the first lane's block
benches, whose blocks have not changed since.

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
   * - DC restore settling to 1 mV, light 0 to 83.6 µA, vcm from an ideal source (µs)
     - 1.45
     - 3.33
     - 0.95
   * - Coupling corner (kHz) and through bandwidth (GHz)
     - 159, 101
     - 120, 79
     - 220, 120

The settling row comes from the dc_restore block bench, which holds vcm with
an ideal 0.45 V source through 100 Ω. In the lane, vcm comes from the bias
block: when the light turns on, the far plate of the TIA side's coupling
capacitor follows the TIA output and its holding resistor pulls vcm, and the
other coupling capacitor carries that to rep_filt, the DC restore's reference.
There the DC restore settles more slowly, and at slow it is still settling
when the default DC_WAIT of 4.0 µs ends. Calibration runs muted, with the
coupling switches open and the CTLE inputs shorted, so its codes do not
depend on this; the step at mute release does (Lane).

.. list-table:: Equaliser, gain stage and path offset
   :header-rows: 1

   * - Figure
     - typical
     - slow
     - fast
   * - CTLE DC gain
     - 0.675
     - 0.643
     - 0.746
   * - CTLE gain at 8 GHz over DC, codes 0 to 3 (dB)
     - 3.7, 4.9, 6.4, 7.3
     - 5.0, 6.3, 7.6, 8.4
     - 1.9, 2.9, 4.1, 4.9
   * - CTLE gain at 25 GHz over DC, codes 0 to 3 (dB)
     - 5.8, 6.7, 7.4, 7.8
     - 5.9, 6.4, 6.9, 7.1
     - 4.1, 5.3, 6.4, 7.0
   * - CTLE load pole, and the CTLE's own peak frequency at codes 0 and 3 (GHz)
     - 14.1; 20.5, 15.6
     - 12.9; 16.3, 12.4
     - 15.6; 24.7, 19.6
   * - CTLE input capacitance a side (fF)
     - 9.5
     - 9.0
     - 10.4
   * - Gain stage gain and bandwidth (GHz), loaded by the summer
     - 4.42, 23.2
     - 3.53, 22.7
     - 5.10, 24.8
   * - Gain stage load drop (mV), output common mode (V), input capacitance a side (fF)
     - 262, 0.438, 19.0
     - 237, 0.428, 15.3
     - 292, 0.443, 22.6
   * - Gain stage drop and gain for 15 mV on its tail, the one device that sets the drop
     - 13.2 mV, 1.9%
     - 12.4 mV, 2.0%
     - 13.7 mV, 1.6%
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
   * - CTLE and gain stage current (mA)
     - 2.04, 1.16
     - 1.66, 0.92
     - 2.54, 1.53

.. list-table:: Summer, IIR tap and slicer
   :header-rows: 1

   * - Figure
     - typical
     - slow
     - fast
   * - Summer gain and bandwidth (GHz)
     - 1.02, 48
     - 0.98, 45
     - 1.04, 52
   * - Summer gain at ±125 and ±250 mV differential input
     - 0.97, 0.77
     - 0.93, 0.77
     - 0.97, 0.70
   * - Summer output common mode (V), held at 0.71 vdd, and current (mA)
     - 0.497, 1.48
     - 0.471, 1.55
     - 0.523, 1.48
   * - Tap settled step of both halves and of the even half at full code (mV)
     - 409.1, 204.6
     - 371.6, 185.8
     - 379.7, 189.9
   * - Tap current at full code (mA)
     - 2.43
     - 1.89
     - 2.71
   * - Tap decision to DAC delay (ps)
     - 13.3
     - 15.2
     - 11.8
   * - Tap time constant at tau 0, 3, 7 from the block bench (ps)
     - 272, 395, 569
     - 349, 514, 756
     - 205, 292, 412
   * - Slicer input-referred noise, pairs and reference nodes (mV rms; ``ebetail/slicer_noise.py``)
     - 2.13
     - 2.42
     - 2.04
   * - Slicer clock to q at 10 mV and 1 mV (ps)
     - 25.4, 29.8
     - 35.1, 41.2
     - 19.4, 23.0
   * - Slicer trim LSB and reach at +31, at 0.45 V input common mode (mV)
     - 5.72, 164
     - 4.74, 133
     - 6.98, 205
   * - Slicer threshold at code 63, at 0.45 V input common mode (mV)
     - 219
     - 177
     - 267
   * - Slicer input capacitance a side with the clock high, and clock load (fF)
     - 1.37, 1.81
     - 1.14, 1.59
     - 1.66, 2.14
   * - Slicer supply current at code 0 (mA)
     - 0.097
     - 0.090
     - 0.109

The slicer bench drives the slicers at 0.45 V input common mode. In the lane
they sit at the summer's output common mode (above), where the trim step, its
reach and the threshold range are smaller. The model's slicer tables and the
offset bench track the slicers in the lane's wiring at its own common mode, so
they are not affected.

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
     - 0 UI against 0.343 UI, ready at 15.12 µs with thr 11 and tap 6
   * - ``tap_code_reversed``
     - The iir_tap subcircuit lists its code pins MSB first (tap6 to tap0), while the lane and every bench connect them LSB first
     - Tap bench, ``tap.step_pct``
     - 18.59, 19.09 and 18.98% against 0.26, 0.26 and 0.26% (typical, slow, fast)
   * - ``flow_clock_in_ns``
     - The SDC gives clk2's period in ns (0.5), while ASAP7's SDC is in ps
     - Flow bench, ``flow.slow_slack_ns``
     - -1.611 ns at slow and -0.778 ns at fast

The figure of ``flow_clock_in_ns`` is from the faults of the clean-clone
sign-off run of 2026-12-22 on commit 9f6c8e6, where the four faults took
7,851 CPU s and 1,643 s of wall time (the flow fault 3,963 CPU s). The
figures of the first three are from the faults of the whole sign-off run of
2026-12-22 on commit 4b0ced5, whose front end and tap are those of 9f6c8e6;
there the three took 3,826 CPU s and 490 s of wall time. With the transimpedance halved, the signal at the slicer input falls to about half while the slicer's own noise stays (the threshold code that the logic trains to drops from 20 to 11), so the estimate at 1e-12 has no opening left. With the tap's code pins
reversed every code takes the current of its bit-reversed code, so codes 63
and 64 carry those of 126 and 1, and the step between them is nearly the
whole range. With clk2 at 0.5 ps the flow times every register path against
a period it can never meet, so both library corners miss by hundreds of ps
after routing. That flow run cost 3,963 CPU s, more than the flow
bench itself.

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

The table below comes from the whole run of commit 4b0ced5 (``.ci/run`` on a
clean clone with an empty HOME, on the 8-core machine of this workplace on
2026-12-22, schematic). Every figure is the bench's own ``cpu_s``, over the
decks it ran itself.

.. list-table:: CPU seconds of each run in the whole sign-off run of 2026-12-22 on commit 4b0ced5
   :header-rows: 1

   * - Bench
     - typical
     - slow
     - fast
   * - lane, 100 µA: all (blocks, training, noise, lane)
     - 1,468 (631, 35, 13, 788)
     - 1,778 (825, 33, 10, 910)
     - 2,075 (1053, 31, 9, 982)
   * - lane, 60 µA: all (blocks, training, noise, lane)
     - 1,324 (653, 35, 9, 626)
     - 1,608 (880, 34, 8, 685)
     - 1,593 (812, 36, 9, 736)
   * - model
     - 715
     - 871
     - 1,093
   * - wireload
     - 
     - 3,771
     - 
   * - offset
     - 2,097
     - 1,920
     - 2,598
   * - tap
     - 960
     - 778
     - 1,074
   * - logic (Icarus, 4 jobs)
     - 700
     - 
     - 
   * - faults: ``tap_code_reversed`` (tap bench at each corner), ``tia_feedback_half`` (model at slow), ``prbs31_tap`` (logic)
     - 846, 571 (logic)
     - 688, 732 (model)
     - 989

The benches sum to 26,423 CPU s and the faults to 3,826 s, 30,249 s in all,
over the plan's 25,000 s. The spec rows took 3,670 s of wall time and the
faults 490 s, and the whole ``.ci/run`` 69.4 minutes with the 783 unit tests
beside the sign-off, over the plan's 60. For about 40 minutes of the run
further tap-bench and block-deck runs of the corner crossings shared the
machine's ngspice slots, so the wall time is longer than the run alone
would take. The largest rises
against the run of commit 74fd2a7 are the offset bench (2,097, 1,920 and
2,598 s against 1,098, 1,060 and 1,562 s; it now measures h0 and the summer's
gain on every seed), the tap bench (960, 778 and 1,074 s against 234, 224 and
281 s; it now measures h0 on 22 parts and the larger tap, and its fault
reruns it at every corner), and the lane and wire-load decks, which carry the
tap's 176 more devices.

.. list-table:: CPU seconds of each run in the clean-clone sign-off run of 2026-12-22 on commit 9f6c8e6
   :header-rows: 1

   * - Bench
     - typical
     - slow
     - fast
   * - lane, 100 µA and 60 µA
     - 1,235 and 1,096
     - 1,441 and 1,345
     - 1,668 and 1,357
   * - model
     - 589
     - 710
     - 863
   * - wireload
     - 
     - 3,093
     - 
   * - offset
     - 1,808
     - 1,614
     - 2,207
   * - tap
     - 824
     - 656
     - 913
   * - logic (Icarus, 4 jobs) and flow (OpenROAD, 4 threads)
     - 665 and 2,827
     - 
     - 
   * - faults: ``tap_code_reversed``, ``tia_feedback_half``, ``prbs31_tap``, ``flow_clock_in_ns``
     - 815, 689 (logic), 3,963 (flow)
     - 677, 738 (model)
     - 969

That run, with the flow bench and its fault new in it, sums to 24,910 CPU s
of benches and 7,851 s of faults, 32,761 s in all, against the plan's 25,000
s. The spec rows took 3,134 s of wall time and the faults 1,643 s, and the
whole ``.ci/run`` 79.7 minutes with the 821 unit tests beside the sign-off,
against the plan's 60. No other work shared the machine's ngspice slots
during it. The flow and its fault cost 6,790 s, against the plan's 900 s for
the flow alone, most of it in detailed routing.

Corner crossings
----------------

The locked corners tie process, supply, temperature and passive spread
together. The specification's ranges also allow four crossings, which
benches/crossings.toml names as corners of its own: ss at -10 °C and 0.665 V
(``slow_cold``), ff at 100 °C and 0.665 V (``fast_hot_low``), ss with R and C
-15% (``slow_rc_low``) and ff with R and C +15% (``fast_rc_high``). ``make
crossings`` runs every block deck at them, one run folder a bench and case,
and writes build/crossings/summary.md, which opens with the figures that miss
their block's aim; it fails when a run fails or a figure is missing. The tap
bench, which gives the front-end pulse at each peaking code under the shared
draw and row 4, runs at each crossing as its locked corner with ``--at``,
because it picks its time steps by the corner's name. These runs are outside
CI and gate nothing; a miss stands in signoff/pending.

.. list-table:: Block benches at the crossings (schematic, runs of 2026-12-22; summer and tap on commit 4b0ced5, the others on commit 150439d, whose netlists of those blocks are the same)
   :header-rows: 1

   * - Figure
     - ss, -10 °C, 0.665 V
     - ff, 100 °C, 0.665 V
     - ss, R and C -15%
     - ff, R and C +15%
   * - TIA transimpedance (Ω), aim 700
     - 823
     - 597
     - 594
     - 822
   * - TIA bandwidth (GHz), aim 8
     - 16.8
     - 17.1
     - 17.5
     - 16.3
   * - DC restore unity gain (kHz), 200 to 700, and phase margin (°)
     - 378, 76
     - 281, 87
     - 254, 87
     - 405, 77
   * - Coupling corner (kHz), aim 300
     - 120
     - 220
     - 220
     - 120
   * - Path DAC full scale at the gain-stage input (mV), aim 200
     - 212
     - 176
     - 181
     - 206
   * - CTLE DC gain, and gain at 8 GHz over DC at codes 0 and 3 (dB)
     - 0.652, 5.4 to 9.1
     - 0.719, 1.9 to 4.6
     - 0.852, 1.1 to 3.2
     - 0.632, 5.5 to 9.5
   * - CTLE load pole (GHz)
     - 12.6
     - 16.8
     - 19.7
     - 10.4
   * - Gain stage gain, aim 3.5 at slow, and bandwidth (GHz)
     - 4.29, 20.8
     - 3.70, 29.1
     - 3.00, 34.7
     - 5.88, 16.5
   * - Summer gain, 0.9 to 1.1, and bandwidth (GHz)
     - 1.076, 43
     - 0.927, 56
     - 0.939, 59
     - 1.055, 40
   * - Tap decision to DAC (ps), aim 40
     - 14.9
     - 12.1
     - 14.7
     - 12.1
   * - Slicer threshold at code 63 (mV), aim 150, and trim reach at +31 (mV), at 0.45 V input common mode
     - 176, 129
     - 184, 138
     - 178, 133
     - 266, 204
   * - Slicer clock to q (ps)
     - 32.2
     - 23.5
     - 32.1
     - 21.0
   * - Word change after clk2 (ps), 200 to 300, and demultiplexer errors
     - 248 to 259, 0
     - 249 to 257, 0
     - 248 to 262, 0
     - 248 to 254, 0

What misses at a crossing: the TIA's transimpedance follows rscale and falls
to 597 and 594 Ω with R -15% (and 606 Ω at the fast corner), the path DAC's
full scale falls to 176 and 181 mV where its drop reference (0.8 of a PMOS
diode) sits lowest, and the gain stage gives 3.00 at ss with R and C -15%,
where its self-biased tail runs at a lower gate voltage. Every block works at
every crossing, and each miss stands in signoff/pending. The slicer row is
the slicer bench's, at 0.45 V input common mode, as in Blocks; at the
summer's output common mode in the lane the threshold range and the trim
reach are smaller.

The tap bench ran at three of the crossings on this front end (``signoff
sim signoff/ebetail.toml tap`` at the locked corner with ``--at``, by hand on
2026-12-22 on commit 85457a2, schematic; the analog blocks are those of
4b0ced5). Its rows 4 to 6 are met at all three, but at ff with R and C +15%
the lane's draw needs path code 127, the end of the path DAC's range, and one
of the 20 seeds gives an h0 of only 1.4 mV, a part whose front end stays
saturated there. At ss with R and C -15% the least abs(h1) is 6.8%, at the
end code, against the 5% aim.

.. list-table:: Tap bench at the crossings, shared draw (schematic, by hand on commit 85457a2)
   :header-rows: 1

   * - Figure
     - ff, 100 °C, 0.665 V
     - ss, R and C -15%
     - ff, R and C +15%
   * - Nulling path code (sign-magnitude, 127 is -63)
     - 106
     - 88
     - 127
   * - Selected peaking code, h1 over h0
     - 3, 3.3%
     - 3, 6.8%
     - 1, 0.6%
   * - h0 with no draw, least and largest over the seeds (mV)
     - 116.9, 60.1, 139.2
     - 105.8, 66.2, 123.1
     - 182.1, 1.4, 223.1
   * - Row 4, h2 at full code over the largest h0 (at least 12%)
     - 17.75%
     - 15.98%
     - 18.01%
   * - Rows 5 and 6, code 0 and largest step (0.25% and 0.5% at most)
     - 0.0003%, 0.317%
     - 0.0001%, 0.299%
     - 0.0001%, 0.311%
   * - Effective tail, nearest tau code's distance (aim 7%)
     - 358 ps, 0.4%
     - 373 ps, 3.9%
     - 392 ps, 5.1%
   * - Least step at a carry (LSB)
     - -0.084
     - -0.127
     - -0.053

At ss, -10 °C and 0.665 V the run had not ended after the others. There the
tap bench's step-table decks fail their first operating-point start (KLU with
source stepping) and fall back to the usual starts a code at a time, which
takes hours. An earlier start of the same run was stopped after 45 minutes.
Its saved pulse waveforms, read by hand, give the lane's draw path code 106,
h1 at 0.7% of h0 at peaking code 0 (-5.9% at code 1), h0 of 170.9 mV and
ringing of +0.6% about the fitted decay. On the CTLE of commit 1446590, with the earlier
gain stage, summer and tap, the tap bench selected codes with abs(h1) of 1.9,
0.35, 4.5 and 3.7% of h0 at the four crossings in the order of the block
table, three of them at an end code.

Known shortfalls
----------------

The noise at the slicer input at the trained codes is
7.0 to 8.1 mV rms over the corners
(6.47 mV at slow, 2.55 mV of it the
slicer's), against the 2.0 mV that the plan budgets at slow, and the
noise-free eye is about 20 times the noise against the plan's 30. The
front-end pulse of the block decks rings -4.3% of h0
about its fitted decay at slow, against the ±2% aim. The CTLE alone still
rises to 15 to 20 GHz before its 14 GHz load pole. One device of the CTLE's
drop loop still moves its gain by 3.6% for 15 mV, and h0 over the offset
seeds follows the peaking code that each seed selects. The tap DAC's least
step is slightly negative near full code. The damped TIA gives 606 Ω at fast,
under the plan's 700 Ω, and less at two crossings. The path DAC takes 0.50 mA
at full code against its 0.4 mA budget, its full scale spreads with the draw
on its shared bias diode, and it reaches 176 and 181 mV at two crossings.
The gain stage gives 3.00 at ss with R and C -15%. The DC restore loop
reaches 635 kHz at fast. The model's parameter files in tests/cases are of
the front end before this one. Each stands in signoff/pending, and the design
notes give the causes.
