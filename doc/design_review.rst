Design review
=============

The plan was reviewed by reading, against the specification, before any block
was designed. Each finding below gives the failing case, its severity, the fix
that the design carries, and the project test or run that covers it. A second
reading of the plan found four more cases in the logic and the tap, a third
reading of the revised plan found five more (14 to 18), and an independent
reading of the revised tau loop found seven (19 to 25). Where a run is named,
its figures are in the datasheet. The whole run of commit 4b0ced5 is the
clean-clone sign-off run of 2026-12-22, and each figure quoted from it says
whether it comes from the schematic or the model (no layout exists yet). Where
a finding is only partly covered, the last column says what is missing and
names the open item in signoff/pending that carries it.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - 1
     - Offsets added without stage gains. CTLE and gain stage put 65 to 90 mV
       sigma on all three slicers, so a ±124 mV trim rails in about 13% of
       seeds.
     - serious
     - 7-bit signed path offset DAC into the CTLE load (path_dac), searched
       first under mute. Every transistor is one device with one threshold
       draw.
     - The offset bench runs the logic's calibration over seeds 101 to 120 at
       every corner and measures the result on transistors
       (``offset.trimmed_mv``, ``offset.failed_seeds``): 2.74, 2.59 and
       4.02 mV worst after trim at typical, slow and fast, no seed failed
       (schematic, whole run of commit 4b0ced5). The model bench trains the
       path code on the block simulations under the mismatch draw, the lane
       bench, which trains the same way, prints the slicer-input differential
       under mute at the trained code (``lane.mute_differential_mv``), and
       the logic bench has the case ``path_offset_150mv``.
   * - 2
     - A 5 GHz TIA, 12 GHz gain stage and 6 dB of CTLE leave h1 at 18 to 47%
       of h0.
     - serious
     - TIA of 8 GHz or more, gain stage 15 GHz or more, summer 20 GHz or more,
       CTLE with up to 9 dB and a peaking select. The front end is judged by
       its pulse at the slicer input.
     - The lane bench's front-end pulse (``lane.h_pre_pct``, ``lane.h1_pct``,
       ``lane.h2_pct``) on the transistor lane with the clocks stopped, at
       every corner: h-1 of 2.3, 3.3 and 1.5% and h1 of 1.5, -3.7 and -0.4%
       of h0 at typical, slow and fast (schematic, whole run of commit
       4b0ced5), within the budget. Partly covered: the tap bench, which
       gives the pulse at the corner crossings, has not run on this front
       end (pending ``crossings``).
   * - 3
     - Row 5 binds harder than row 2. Replica and sink noise were not counted.
     - serious
     - Slow corner budgeted at a noise-free eye of 60 mV and 0.50 UI with at
       most 2.0 mV rms at the slicer input. Replica output filtered in
       dc_restore.
     - Model bench ``model.noise_mv``, the .noise of the front end's block
       decks from the light to the slicer input at the trained codes with
       the slicer's own estimate added (``model.noise_front_mv``,
       ``model.noise_slicer_mv``): 7.02, 6.47 and 8.11 mV rms at typical,
       slow and fast (schematic, whole run of commit 4b0ced5), over the
       2.0 mV budget. The 1e-12 opening at slow on that noise
       (``model.horizontal_opening_ui``) is 0.343 UI (model, same run).
       Not met: pending ``noise_budget``.
   * - 4
     - The tap's own pulse is short of the tail at h1 and h2, so sign-sign LMS
       on d(n-2) sets the tap 1.5 times too high.
     - serious
     - Tap amplitude adapted on e(n)·d(n-3). Row 4's figure is the tap at h2
       over h0 at the tau code nearest 440 ps.
     - The amplitude now adapts on the filtered decisions (finding 14). The
       model bench sweeps the tap code for the best noise-free eye
       (``model.best_tap_code``) and prints it beside the logic's code
       (``model.tap_code``, ``model.tap_code_distance``): 17, 11 and 18
       against 17, 11 and 19 at typical, slow and fast (model, whole run of
       commit 4b0ced5). Logic bench tail cases and ``tail_h2_10pct_fast``.
   * - 5
     - R and C spread together, so the tap RC is 318 to 582 ps against the
       fixed 440 ps tail.
     - serious
     - 3-bit tau trim from 0.70 to 1.40 of nominal.
     - Tap bench at every corner (``tap.tail_ps``, ``tap.tau0_ps`` to
       ``tap.tau7_ps``, ``tap.cover_pct``): the effective tail at the slicer
       input is 373, 414 and 334 ps, and the nearest tau code lies 3.9, 1.1
       and 2.5% from it at typical, slow and fast (schematic, whole run of
       commit 4b0ced5), within the plan's ±7%. Partly covered: whether the
       cover should use the RC's pole or the tail fitted to the full-code
       pulse is open (pending ``tap_tau_pole_slow``), and the tap bench has
       not run at the corner crossings on this front end (pending
       ``crossings``).
   * - 6
     - Trims found on the model's mismatch draw applied to a lane without it.
     - serious
     - One fixed-seed draw keyed by each device's hierarchical name, in the
       lane deck and the block simulations.
     - The lane bench (``lane.residual_mv``) and the block simulations
       share one draw keyed by each device's hierarchical name
       (``ebetail.mismatch``, tests/test_mismatch.py
       ``test_same_name_gives_the_same_value_in_two_decks``), and the lane
       runs with the codes that the logic found on the model: worst residual
       3.2, 3.0 and 2.5 mV at typical, slow and fast (schematic, whole run
       of commit 4b0ced5).
   * - 7
     - Coupling capacitors floating under mute step the CTLE inputs at release.
     - moderate
     - Far plates held at vcm by resistors at all times, series switches
       break-before-make (couple).
     - couple block bench (``release_step_mv``,
       ``break_before_make_release_ps``); model bench ``model.release_mv``,
       the CTLE-input differential after release in the block simulation of
       TIA to gain stage under the draw: 0.064, 0.002 and 0.126 mV at
       typical, slow and fast (schematic, whole run of commit 4b0ced5),
       with the DC restore settled (light on from the operating point).
       Partly covered: in a bring-up from dark at the default timing the
       step is larger and exceeds the 2 mV aim at slow, and no project
       bench runs that case (pending ``release_from_dark``).
   * - 8
     - A lane transient that starts from a bit level puts the light 50 µA off
       its mean.
     - moderate
     - The lane starts at the mean light, steps into PRBS7 and compares after
       48 bits.
     - Lane bench ``lane.mean_diff_mv``, the mean slicer-input differential
       over the compared bits.
   * - 9
     - CI was costed as one lane run.
     - moderate
     - CPU table per bench, faults aimed at short benches.
     - ``cpu_s`` in every bench (datasheet, CPU). In the whole run of commit
       4b0ced5 a lane run at slow took 1,778 s, the wire-load bench 3,771 s
       and an offset run 1,920 to 2,598 s, 30,249 s in all with the faults
       and 69.4 minutes of ``.ci/run``, over the plan's 25,000 s and 60
       minutes. Not met: pending ``cpu_budget``.

Second review
-------------

These cases were found by reading the plan. Each is checked by the shortest
means at hand, and the rule is written into the logic's description
(doc/logic.rst).

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - 10
     - A tau code that adapts correctly can end on an end code (7 at fast,
       0 at slow), and the sequencer takes a code at a range limit as a
       failure, so good lanes stop in FAIL at random.
     - serious
     - tau saturates at its end codes without a failure. The range-limit
       failure stays for the path, trim, threshold and tap codes. At slow the
       iir_tap bench puts code 0 at 402 ps, so slow always ends on an end code.
     - Logic bench cases ``tau_end_0`` (typical) and ``tau_end_7`` (fast),
       each reaching ready with tau exactly on its end code.
   * - 11
     - On PRBS7, with only d(n) = 1 samples used, d(n-7) is always the
       inverse of d(n-6), so e(n)·d(n-6) measures r6 - r7 and drives tau the
       wrong way.
     - serious
     - tau adapts on e(n)·d(n-5). Over 20 periods of PRBS7 with d(n) = 1,
       d(n-6) and d(n-7) correlate at exactly -1, while d(n-5) correlates
       with every other lag from 1 to 15 within ±0.003 (computed with
       ebetail.prbs).
     - Superseded: d(n-5) was found to run tau to an end code (findings
       19 to 25). Logic bench cases ``tail_400ps_typical`` (PRBS7) and
       ``tail_400ps_typical_prbs31``.
   * - 12
     - Nothing selects the CTLE peaking, so benches could pick the best code
       for each corner while a part keeps its reset code.
     - serious
     - The sequencer selects peak from the sign of e(n)·d(n-1) before it
       adapts the tap, and applies the visited code with the least block sum.
     - Logic bench cases ``peak_select_typical``, ``peak_select_slow`` and
       ``peak_select_fast`` (the exact code). The lane and model benches run
       with the logic's code at every corner, and the model bench prints the
       least-h1 code beside it (``model.best_peak_code``,
       ``model.peak_code``): 1, 2 and 3 for both at typical, slow and fast
       (model, whole run of commit 4b0ced5).
   * - 13
     - Row 4 is checked on one mismatch draw, though a binary DAC's major
       carry breaks the 0.5% step on a fair share of draws.
     - moderate
     - The tap bench must measure the major-carry steps of both halves over
       20 seeds and report the worst. Thermometer coding of the upper bits is
       the fix if the 20 seeds show a miss. A 10-seed check of the current
       iir_tap at typical gave a largest step of 0.36% of h0, with one seed
       non-monotonic at the top-bit carry.
     - Tap bench over seeds 101 to 120 at every corner (``tap.carry_pct``,
       the worst carry step of either half alone): 0.17, 0.12 and 0.20% of
       h0 at typical, slow and fast (schematic, whole run of commit 4b0ced5).
       The upper five bits have since become a thermometer for finding 52.

Review of the revised plan
--------------------------

The Logic and Model sections of the plan were revised after the first lane.
A further reading hunted faults in the chain from block simulations to the
model, the logic and the codes on transistors, using the first lane's
cursors and DAC transfers.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - 14
     - The pulse had h3 at -1.4% of h0 from ringing under a positive tail of
       1.1 to 1.7%. A tap loop on e(n)·d(n-3) alone walks to code 0 and fails,
       though the least-squares code gives an error-free lane.
     - serious
     - Tap amplitude on e(n)·sgn(f(n)), f the decisions from d(n-3) on
       through a first-order filter with the tap's pole (7/8). Code 0
       saturates without a failure. The front end was damped (design notes,
       Bondwire ringing), which leaves the ringing about a fitted decay within
       ±2% of h0 at typical and fast at the codes the logic selects.
     - Logic bench case ``ringing_h3``; model bench ``model.best_tap_code``
       beside ``model.tap_code`` (finding 4). The ringing about the fitted
       decay is ``lane.ringing_pct`` (lane, clocks stopped) and
       ``model.front_ringing_pct`` (block decks at the trained peaking
       code): 0.2 and 0.2% at typical, -4.7 and -4.3% at slow, 0.3 and
       -0.2% at fast (schematic, whole run of commit 4b0ced5). Partly
       covered: the slow corner is outside ±2% (pending
       ``front_ringing``).
   * - 15
     - The threshold DAC gave 78 mV at code 63 at fast, under the 88 mV of
       h0/2, so every fast part would stop in FAIL.
     - serious
     - New trim and threshold (second input pair on resistor DACs): 177 to
       267 mV at code 63 over the corners.
     - slicer block bench (``thr_63_mv`` and every code): 219, 177 and
       267 mV at typical, slow and fast (schematic, ``signoff sim`` of the
       slicer on commit 86475cf, whose slicer is that of 4b0ced5). The model
       bench at fast trains rx_logic on that corner's block simulations,
       threshold table included, and reaches ready with thr at 25 (model,
       whole run of commit 4b0ced5).
   * - 16
     - With the amplitude frozen the usual tau update is positive feedback.
     - serious
     - tau adapts together with the amplitude. On the model, lag 5 alone
       still ran tau to an end code, so the regressor was changed (findings
       19 to 25).
     - Logic bench cases ``tail_330ps_typical``, ``tail_400ps_typical``,
       ``tail_480ps_typical``, ``tail_400ps_fast`` and
       ``tail_400ps_typical_prbs31``, each with tau within one code of the
       code whose tap wave fits the tail best in least squares.
   * - 17
     - The model carried offsets but not the DAC transfers, so codes found on
       nominal steps missed on transistors by 18 to 23 mV at fast.
     - serious
     - The model takes each DAC's code-to-millivolt table from the block
       simulations under the shared draw.
     - Lane bench ``lane.residual_even_mv``, ``lane.residual_odd_mv``,
       ``lane.residual_error_mv`` and ``lane.residual_mv`` under mute before
       the PRBS run: worst 3.2, 3.0 and 2.5 mV at typical, slow and fast
       (schematic, whole run of commit 4b0ced5).
   * - 18
     - The model had one front-end pulse and one tap shape, so peaking and tau
       ran to end codes.
     - serious
     - Block simulations give the pulse at all four peaking codes and the tap
       at all eight tau codes.
     - Model bench ``model.best_peak_code`` beside ``model.peak_code`` (1, 2
       and 3 for both, model, whole run of commit 4b0ced5); logic bench
       ``peak_select_typical``, ``peak_select_slow`` and
       ``peak_select_fast``. For tau, the model bench fits the effective
       tail to the block decks' front-end pulse at the trained peaking code,
       from h4 on as the tap bench does (``model.tail_fit_ps``), and prints
       the tau code whose time constant in the block simulations lies
       nearest it (``model.tau_code_nearest_tail``) beside
       ``model.tau_code``. The tail is 373.2, 414.0 and 334.1 ps at
       typical, slow and fast, the nearest codes are 2, 0 and 4, and the
       logic trained 2, 1 and 4, within one code at every corner (model
       bench, schematic block simulations, clean-clone sign-off run of
       commit 9f6c8e6).

Reading of the revised tau loop
-------------------------------

On the model, tau on e(n)·d(n-5) ran to an end code, so the loop was changed
to the sign of the error at lags 8 to 11 less 5/8 of that at lags 3 to 5. The change was read by a reviewer who had only the
specification, the plan and the revision. The reviewer worked the cases with
numpy scripts of a linear model and a bit-level simulation of the loops, not
on transistors. The regressor itself has the right sign in every case tried,
lags 6 and 7 are exact inverses on PRBS7 with d(n) = 1, and the other lags
used are uncorrelated on both patterns. The loop that the logic now has
(doc/logic.rst) is the fix of these findings and has not been read again.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - 19
     - Near its target a tau decision is close to a coin flip: one code off
       gives about ±0.024 a sample against a spread of 2.27, and a block of
       eight tap steps holds 128 to 2,048 samples. Over 50 seeds tau ended
       within one code in 50% of runs at typical and 46% at slow, which costs
       5 to 8 mV of eye.
     - serious
     - tau has a phase of its own from a quarter of ADAPT_TIME, on every
       error sample with d(n) = 1, deciding on blocks of 2,048 samples: the
       first three on the sign, then only outside a dead band of 1.5
       standard deviations. On the model over 20 seeds of four tails, tau
       ended within one code in 80 of 80 runs (78 before) and on its target
       in 64 (40 before). ready moves from 11.6 to 14.8 µs.
     - Logic bench tail cases (``tail_330ps_typical`` to
       ``tail_400ps_typical_prbs31``) on one seed each, and the review's own
       run in the tau seed runner (``make tau-seeds``, by hand, model, commit
       7bd929b): the slow file's own pulse at 3 and 5 mV of noise, tau
       started at 0 and 7, seeds 1 to 50. All 200 runs reached ready, and
       tau ended within one code of its best fit in 165. From code 0 that
       held in 49 and 48 of 50, from code 7 in 29 and 39 of 50, and the
       worst ended 3 codes above it. Partly covered: from code 7 the seven
       decisions of tau's phase often stop short (pending
       ``logic_tau_seeds``).
   * - 20
     - ADAPT's end rule (tap and threshold means of two 256-cycle windows
       within 3 codes) measures how slowly the tap moves, not its balance. With
       a 10% pre-cursor the tap ended at codes 26 to 40 and ready was still
       asserted.
     - moderate
     - ADAPT ends when the tap's own sum over the last two 512-cycle
       windows is within ±90 (two standard deviations), the threshold means
       agree within 3 codes and tau holds.
     - Logic-bench cases ``precursor_10pct_typical`` (the typical file's own
       pulse with h-1 at 10% of h0) and ``precursor_10pct_tail_fast`` (the
       same on the fast file with the 440 ps tail of 10% of h0 at h2) reach
       ready at 15.12 and 16.12 µs with no error in 1,000 words, and the tap
       ends at 18 against a least-squares 16.5 and at 60 against 62.9 (model,
       seed 1, on the parameter files of the reworked front end). At the
       plan's 2.0 mV of noise ready still comes with the tap 9.5 codes off its
       fit (finding 28).
   * - 21
     - Ringing of 0.5% of h0 at lag 9 drives tau to an end code and raises the
       summed residual from 0.8 to 3.8% of h0.
     - moderate
     - Open. A regressor matched to tau's own signature over many lags.
     - Not covered: no bench puts ringing at lag 9 (pending
       ``logic_tau_ringing``).
   * - 22
     - On PRBS7 the amplitude's weights are not the filter's 7/8 a UI, so the
       fit's centre is 4.6 to 5.2 UI after the decision, not about 6.
     - minor
     - doc/logic.rst gives both patterns' centres. The new regressor crosses
       zero at the matching tau on both.
     - Logic bench cases ``tail_400ps_typical`` and
       ``tail_400ps_typical_prbs31``.
   * - 23
     - Lag 10 aliases lag 29 on PRBS7 with d(n) = 1.
     - minor
     - The late lags are 8, 9, 11, 13, 15, 17, 18 and 19, each with its
       PRBS7 partner beyond lag 45 or none.
     - tests/test_rtl.py ``test_lms_regressors_match_reference`` compares
       the tau sum with a Python reference of these lags.
   * - 24
     - The 5/8 weight cancels an amplitude error only near 440 ps (0.15 of
       the early sum a unit of amplitude error at 330 ps).
     - minor
     - tau waits for the tap's coarse climb, so an amplitude error no longer
       pushes it while the tap climbs. The 3/4 weight still cancels exactly
       only near 440 ps.
     - Logic bench cases ``tail_330ps_typical`` and
       ``tail_480ps_typical``.
   * - 25
     - The peaking choice has no tie-break for equal sums, so the logic and
       the model can apply different codes.
     - minor
     - The comparisons are strict, so the lower code is applied on a tie,
       and doc/logic.rst says so.
     - tests/test_rtl.py ``test_peak_tie_takes_the_lower_code``, the tie in
       both visiting orders.

Reading of the second tau loop
------------------------------

The fix of findings 19 to 25 (tau's own phase, blocks of 2,048 samples, a dead
band, the new lags and the balance test at the end of ADAPT) was read again by
a reviewer who had only the specification, the plan and the logic's own
description of its loops. The reviewer worked the cases with a numpy model of
the loops on a linear pulse, over 20 to 40 fixed seeds, not on transistors.
The lag pairings, the regressor's sign for tails of 330 to 582 ps at every
corner, the tap regressor's centre (5.0 UI on PRBS7, 6.2 UI on PRBS31), the
sign-only decisions and the time budget were found sound.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - 26
     - The first end check of ADAPT is at 4,096 cycles and the time-out at
       5,000, so a part gets two checks. A tau dithering between two codes
       by dead-band steps clears "tau held" at both, and 2 of 40 good parts
       at typical time out (8 of 40 at 85 mV and 5 mV of noise).
     - serious
     - tau runs from a quarter to three quarters of ADAPT and then holds, so
       the end check no longer waits on tau's dead-band steps; ready needs
       every loop within its band over two windows, checked three times
       before the time-out.
     - ``python3 -m ebetail.training`` by hand on the parameter files of
       tests/cases over seeds 101 to 120 at every corner and on the typical
       file with h0 scaled to 85 mV: 80 of 80 reached ready (model, commit
       cef96a1). The review's 40 seeds at 85 mV and 5 mV of noise, on the
       present typical file's own pulse scaled, in the tau seed runner (by
       hand, model, commit 7bd929b): 40 of 40 reached ready, at 15.12 to
       16.12 µs, and none timed out.
   * - 27
     - A tail outside the trim range (330 ps at slow, 582 ps at fast) asks to
       step beyond the end code at every block; whether that clears "tau
       held" was not stated.
     - serious
     - A request beyond code 0 or 7 counts as a hold (doc/logic.rst now says
       so).
     - Logic bench cases ``tau_end_0`` (typical) and ``tau_end_7`` (fast),
       each reaching ready with tau on its end code. Neither is a listed
       miss any more.
   * - 28
     - A 10% pre-cursor splits the level of a 1, the threshold settles in the
       gap, and the sign-sign gradients vanish: the tap stops at 51 to 55
       against a fit of 92 and ready is still asserted.
     - serious
     - Open. Filter the error samples on d(n+1) = 1 as well, with a lag set
       chosen for that filter, or hold the pre-cursor to about 1.5 noise
       sigma (the block pulses give 1 to 4%).
     - Logic-bench case ``precursor_10pct_quiet_typical`` is a listed miss.
       With h-1 at 10% of h0 and 2.0 mV rms of noise at typical the tap ends
       at 26 against a least-squares 16.5 while ready is asserted, with no
       error and a model eye of 128.2 mV against 132.6 mV at the fit (model,
       seed 1, on the parameter files of the reworked front end). The tap ends above its fit here, not short of it. At the
       files' own 4.9 to 5.7 mV the two levels of a 1 overlap and the tap
       ends within 3 codes of its fit (finding 20). Pending
       ``logic_precursor_case``.
   * - 29
     - With a weak signal (85 mV, 5 mV of noise, a 1.5% tail) the tap's
       climb is not over by a quarter of ADAPT, so tau's first decisions see
       an amplitude 35% low and tau ends off its match in 18 of 40 runs.
     - moderate
     - Open. Start tau after the tap's first reversal, and a narrower band
       or longer blocks later.
     - The tau seed runner (by hand, model, commit 7bd929b) on the typical
       file at 85 mV and 5 mV of noise with a 440 ps tail at 1.5% of h0 from
       h2, seeds 1 to 40: 40 of 40 reached ready, and tau ended on its best
       fit (code 4) in 14 and within one code in 32. The other 8 ended 2 or 3
       codes below it. The tap's least-squares code at code 4 is only 4.6.
       Open (pending ``logic_weak_signal``).
   * - 30
     - Ringing of +0.5% at lag 9 moves tau's zero crossing from code 3 to
       4.9, and the ±2% that the plan allows runs tau to code 7.
     - moderate
     - Open, with finding 21. The lane's ringing is printed
       (``lane.ringing_pct``).
     - Not covered: no bench puts ringing at lag 9 (pending
       ``logic_tau_ringing``). The ringing of the slow pulse is itself
       outside ±2% (pending ``front_ringing``).
   * - 31
     - With the level of a 1 at 150 mV and the threshold DAC at its 150 mV
       minimum, the dithering threshold asks for code 64 and fails.
     - moderate
     - The threshold DAC now reaches 177 to 267 mV at code 63, and the
       trained threshold sits at codes 20 to 25.
     - Slicer block bench ``thr_63_mv`` (finding 15). The model bench trains
       rx_logic on each corner's block simulations to ready with thr at 20,
       21 and 25 at typical, slow and fast (model, whole run of commit
       4b0ced5); logic bench ``bringup_*`` cases at every corner.
   * - 32
     - ADAPT_TIME of 3,600 is not a multiple of 512, so ready comes at up to
       16.8 µs, not 14.8 µs.
     - minor
     - doc/logic.rst and the datasheet give the ready time as the logic bench
       measures it (7,560 to 8,570 cycles, 15.1 to 17.1 µs).
     - Logic bench ``ready_us_typical``, ``ready_us_slow`` and
       ``ready_us_fast``. Model bench ``model.ready_us``: 15.12, 16.12 and
       15.12 µs at typical, slow and fast (model, whole run of commit
       4b0ced5).
   * - 33
     - The unit of the tau sum beside its ±3400 band was not given.
     - minor
     - doc/logic.rst gives the weights (16 a late lag, 12 an early lag).
     - tests/test_rtl.py ``test_lms_regressors_match_reference``, the tau
       sum against a Python reference.


Review of the landed design
---------------------------

Three readings of the landed netlists, benches, logic and model each hunted
one kind of fault: the circuits as drawn (operating-point, AC and transient
runs of single blocks without the draw), the benches and their cost, and the
logic and model at limits and mode changes (the logic run around the model on
altered parameter files). Their findings continue the plan's numbering at 34.
A finding marked open is listed in signoff/pending under the key given.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - 34
     - Row 4 was judged on the tap's settled step (27.8, 37.0 and 22.7% of
       h0), while the plan's figure is the tap's cursor h2 for one decision,
       2.4, 2.5 and 2.1% at full code. The tap is about five times short of
       12%, and the logic settles at 112 to 114 of 127 at fast.
     - serious
     - Met: the tap's transconductor runs at 0.7 mA a side on 110 Ω of
       degeneration, the summer holds its common mode with a loop, and the
       tap rows are judged on h2 of one decision of one half, with the settled
       step printed beside them. Neutralising devices on the steering gates
       keep a decision at code 0 from kicking the RC.
     - Tap bench ``tap.range_pct``, ``tap.zero_pct`` (with a transient pulse
       at code 0, ``tap.zero_pulse_pct``) and ``tap.step_pct`` at every
       corner: range 14.28, 13.46 and 14.56%, step 0.264, 0.264 and 0.262%
       at typical, slow and fast (schematic, whole run of commit 4b0ced5).
       Model bench ``model.best_tap_code`` beside ``model.tap_code``;
       logic-bench case ``tail_h2_10pct_fast``.
   * - 35
     - The summer has no common-mode loop, so its output sits at 0.38 V at
       slow, 0.50 V at fast and 0.35 V at a crossing, while the trim pair
       compares against nodes near 0.65 vdd. The trim step spreads to three
       times nominal and one step exceeds 12 mV.
     - serious
     - PMOS sources on the summer's outputs, set by a common-mode loop,
       hold the output at 0.71 vdd, where a trim moves the threshold by its
       own step on the reference nodes (design notes, Trim step against the
       slicer's input common mode). The loop's amplifier carries about 21 mV
       sigma of offset, which is what spreads the step over the seeds now.
     - Offset bench ``offset.trim_step_mv`` and ``offset.trim_step_ratio``
       (worst over the seeds, against the plan's 4 mV) at every corner:
       1.50, 1.45 and 1.61 at typical, slow and fast (schematic, whole run
       of commit 4b0ced5). Not met at fast: pending ``trim_step_fast``. At
       the crossing ff, 100 °C, 0.665 V, R and C +15% the ratio was 1.51 on
       the earlier summer of commit 79f32d2 (schematic, run by hand). That
       run has not been repeated on the present summer, and no item in
       signoff/pending names it.
   * - 36
     - The CTLE's tail mismatch puts about 50 mV sigma at the gain input,
       which the path DAC's ±98 mV covers to about 2 sigma at fast: 2 of 20
       seeds end at the path limit.
     - serious
     - Met: the path DAC's unit current is a fixed drop over a resistor of
       the loads' kind, ±200, ±195 and ±197 mV at typical, slow and fast.
     - Offset bench ``offset.failed_seeds``: 0 at every corner (schematic,
       whole run of commit 4b0ced5); path_dac block bench; logic-bench case
       ``path_offset_150mv``. Partly covered: with the draw on the path
       DAC's own devices its full scale falls to 114 mV on one seed (pending
       ``path_dac_spread``), and it gives 176 and 181 mV at two corner
       crossings (pending ``crossings``). At ff with R and C +15% the tap
       bench found the lane's draw nulled only at path code 127, the end of
       the range, and one of its 20 seeds with an h0 of 1.4 mV (schematic,
       signoff sim by hand on commit 85457a2; pending ``crossings``).
   * - 37
     - The offset search ends on the code below the crossing and can leave a
       whole step.
     - serious
     - Met: one more step after the last bit compares the ones density at c
       and c+1 and keeps the code nearer one half, for the path and each trim.
     - Logic-bench case ``trim_nearest_code`` on a known trim table;
       tests/test_rtl.py
       ``test_offset_search_keeps_the_nearer_of_its_last_two_codes``;
       offset bench ``offset.trimmed_mv`` (finding 1).
   * - 38
     - Slicer tracking applied each code a clock cycle after its idle cycle,
       so the first move was decided on reference nodes 10 to 15% settled,
       and a halving search could not recover a wrong first move. The
       threshold table at typical read one LSB low at seven codes.
     - serious
     - Each code is applied at the start of its waiting cycle, so the first
       decision on it comes 135 ps later. Search steps fall by 0.7 to 0.8 a
       decision, and a segment whose last three decisions share a sign
       fails. The tables now come from settled reference nodes fitted on
       tracked anchor codes (finding 48), within 0.31 mV of a full tracked
       run at every code at typical.
     - tests/test_tracking.py
       ``test_old_schedule_ends_a_code_one_step_low_and_the_new_one_does_not``:
       a synthetic slicer whose threshold lags its code by a 200 ps
       first-order lag ends a whole LSB off on the old schedule and within
       the loop's resolution on the new one, and
       ``test_settled_fails_when_the_last_three_decisions_share_a_sign``.
       The model's parameter files in tests/cases were remade by ``make
       cases`` then, but not for the front end of 4b0ced5 (pending
       ``cases_front_end``).
   * - 39
     - The lane's residual offsets under mute took their thresholds from
       block tables tracked at path code 0's common mode, up to 55 mV from
       the lane's.
     - serious
     - Each slicer is tracked in the lane's own instances under the shared
       draw, under mute at the trained codes, by a bench current into the
       slicer input, at a 1 ps step. A 3 ps step put a threshold up to 9 mV
       off, so the block tables' 3 ps tracking is listed open
       (``slicer_tracking_step``).
     - Lane bench ``lane.residual_mv`` with ``lane.threshold_*_mv`` and
       ``lane.mute_sampled_*_mv``: 3.2, 3.0 and 2.5 mV at typical, slow and
       fast, against 2.6, 3.2 and 2.5 mV from the block tables
       (``lane.table_residual_mv``; schematic, whole run of commit 4b0ced5).
       Partly covered: the block tables and the offset bench still track at
       3 ps (pending ``slicer_tracking_step``).
   * - 40
     - With no light rx_logic reaches READY with thr 0 and no cause: noise
       alone fires the error slicer on about 90% of the samples.
     - serious
     - A threshold below THR_FLOOR (5) at the end of PEAK or ADAPT stops in
       FAIL with cause 6, and in READY it sets the sticky STATUS bit signal
       lost, cleared by COMMAND bit 2. A frozen or overridden threshold is not
       judged.
     - Logic bench: ``loss_of_signal_start`` (FAIL, cause 6 at the end of
       PEAK), ``loss_of_signal_ready`` (bit set in READY, kept with the light
       back, cleared by the host), ``freeze_thr``.
   * - 41
     - ready marks the adaptation timer, not convergence: at fast the tap is
       111 at ready and 122 to 126 from 22 µs, and tau steps after ready at
       slow.
     - serious
     - ready needs every loop to hold its code within a band over two
       512-cycle windows (threshold and tap spans of 3 codes, the tap within 2
       codes of two windows back, tau still). tau runs from a quarter to three
       quarters of ADAPT and holds after, the tap tracks in READY at 2^7 net
       samples. converge_us is taken from the trace of the codes over the 20
       µs after ready (ebetail/convergence.py).
     - Model bench ``model.converge_us``, ``model.ready_us`` and
       ``model.settled_*``: converged at 11.25, 13.28 and 11.25 µs with
       ready at 15.12, 16.12 and 15.12 µs at typical, slow and fast, and the
       logic's tap code 0, 0 and 1 codes from the model's best-eye code
       (model, whole run of commit 4b0ced5). ``python3 -m ebetail.training``
       by hand on the parameter files of tests/cases over seeds 101 to 120
       at every corner and at h0 of 85 mV (80 of 80 ready, converged within
       11.25 to 14.53 µs, model, commit cef96a1); tests/test_convergence.py.
   * - 42
     - A tap at code 0 blocks ready: a negative tail ends in FAIL by
       time-out.
     - moderate
     - The tap band is judged on the code, so a tap resting on code 0 while it
       asks for less is settled.
     - Logic bench: ``negative_tail`` and ``no_tail`` reach ready with the
       tap at 0 (at most 1 with no tail).
   * - 43
     - The slow 1e-12 opening of 0.243 UI falls to 0.08 UI with 14% more
       noise, and the noise deck holds no StrongARM and no tap at its trained
       code.
     - serious
     - The model bench takes the noise at the trained codes, the tap's DAC
       included, and adds the slicer's input-referred noise, estimated from
       its own integration (datasheet, Noise and the opening's margins). It
       prints the noise factor at which the opening narrows to 0.08 UI, the
       opening with 12 mV more offset on both data slicers, and the eye over
       the noise. Counting the slicer closed the slow opening of the first
       slicer (3.8 mV of its own), so the slicer integrates on 1 fF at its x
       nodes (2.4 mV at slow). The eye over the noise is still about 20
       against the plan's 30.
     - Model bench at slow in the whole run of commit 4b0ced5:
       ``model.horizontal_opening_ui`` 0.343 UI, ``model.noise_factor``
       1.32, ``model.opening_residual_ui`` 0.125 UI and
       ``model.eye_noise_ratio`` 19.3 (model), on a noise of 6.47 mV
       (5.95 mV from the block decks' .noise on the schematic, 2.55 mV the
       slicer's estimate). Not met: pending ``noise_budget``.
   * - 44
     - The CTLE peaks at 20 to 28 GHz, its zero moves ±28% with the
       passives, and at fast no peaking code brings h1 under 2.5%.
     - serious
     - The codes step 48, 60, 76 and 88 fF on 850 Ω with no series resistor,
       and 10 fF on each output puts the load pole at 12.7 to 15.9 GHz over
       the corners. The selected code's abs(h1) is within 5% at every corner
       and every crossing, three crossings at an end code. The CTLE alone
       still rises to 15 to 20 GHz before the load pole; a series resistor
       that would stop it put h2 at -3 to -6% at slow.
     - Tap bench ``tap.h1_pct_peak0`` to ``tap.h1_pct_peak3`` on the shared
       draw: h1 at the least-h1 code 1.9, -2.5 and 0.2% at typical, slow and
       fast (codes 1, 2 and 3; schematic, whole run of commit 4b0ced5),
       which are the codes the logic selects (``model.peak_code``). Partly
       covered: the crossings were judged on the CTLE of commit 1446590 with
       the earlier gain stage, summer and tap, and not on this front end
       (pending ``crossings``). The CTLE's own rise above Nyquist is open
       (pending ``ctle_band``), and its share of the noise is in pending
       ``noise_budget``.
   * - 45
     - h0 is 138.5 mV without the draw and 90.5 mV under the lane's draw: the
       CTLE and gain stage set their load drop with 4-fin reference pairs.
       The gain stage gives 2.88 at slow.
     - serious
     - The gain stage's tail is its own reference (its gate at 0.8 of the
       averaged output), so one device sets the drop and moves the gain
       about 2% for 15 mV; 450 Ω loads give 3.53 at slow. The CTLE's drop
       comes from a resistor divider with an 8-fin amplifier pair, 3.6% of
       gain for 15 mV on one input, against 6.7% before. One comparison of a
       0.25 V drop cannot do better than its own device's 15 mV.
     - Offset bench ``offset.h0_mv_least``, ``offset.h0_mv_median``,
       ``offset.h0_mv_most`` and ``offset.h0_mv_no_draw``: at slow 99.6,
       137.1 and 172.7 mV against 140.9 mV with no draw (schematic, whole run
       of commit 4b0ced5), typical and fast in the datasheet. The spread
       follows the peaking code each seed selects. Partly covered: pending
       ``gain_mismatch``, and the gain stage gives 3.00 at ss with R and C
       -15% (gain block bench at the crossings, schematic, on commit
       150439d, whose gain stage is that of 4b0ced5; pending
       ``crossings``).
   * - 46
     - rx_logic has PRBS checkers but no generators, counts three for each
       bit error and locks on an all-zero stream.
     - serious
     - PRBS7 and PRBS31 generator on gen_word under register GENERATOR, and a
       checker that seeds a reference generator from the stream, counts each
       bit error once and refuses an all-zero seed.
     - tests/test_prbs_rtl.py (``test_checker_counts_each_bit_error_once``,
       ``test_constant_stream_never_locks``,
       ``test_generator_follows_the_sequence_and_an_insert_flips_one_bit``);
       logic bench ``prbs7_error_count``,
       ``prbs31_error_count``, ``constant_zeros``, ``constant_ones``,
       ``generator_prbs7``, ``generator_prbs31``, ``prbs_switch``; fault
       ``prbs31_tap``.
   * - 47
     - The logic bench has no case for several causes, restart, hold,
       freeze, override, mute override, a pattern switch or a second
       bring-up, and peak_select accepts ±1 code.
     - serious
     - A case for each cause (``path_out_of_range``,
       ``trim_e_out_of_range``, ``trim_out_of_range``,
       ``trim_x_out_of_range``, ``thr_out_of_range``,
       ``loss_of_signal_start``, ``tap_beyond_range``, two time-outs), and
       for restart, hold, freeze and override of each loop, the mute
       override, a reset in mid-ADAPT with a second bring-up, and the pattern
       switch. peak_select wants the exact code.
     - Logic bench, every case printing its own line: ``logic.failures`` = 0
       with no listed miss, 61 case lines in the run of commit 6f9a6de and
       60 in the whole run of commit 74fd2a7 (model).
   * - 48
     - The whole sign-off took 98 minutes of CI's 120 on 8 cores, about
       46,000 CPU s with its faults. Block simulations ran 13 times and
       slicer tracking was 60% of them, and decks known to fail at their
       first step were rerun every time.
     - serious
     - Slicer tables from a settled staircase of the reference nodes and a
       few tracked anchors, the PRBS7 deck from a 3 ps largest step with a
       shorter lead and trail, decks started at the step known to work at
       their corner, the wire-load bench sharing the decks that hold no net
       whose load differs and tracking no residuals, the offset bench
       measuring its predicted codes before one search, the logic bench on
       four jobs. A deck cache in the build, keyed by each deck's effective
       text, its included files and ngspice, so that a block deck common to
       the lane, model, tap and wire-load runs of a corner runs once a
       sign-off, and the offset bench keeping code 0 of a start run whose
       probe alone did not settle.
     - Not met now. The whole run of commit 4b0ced5 took 30,249 CPU s with
       the faults (benches 26,423 s, faults 3,826 s) and 69.4 minutes of
       ``.ci/run`` on a clean clone, against the plan's 25,000 s and 60
       minutes, with crossing runs sharing the machine for about 40 minutes
       of it (pending ``cpu_budget``). Earlier whole runs met the budget:
       23,589 to 24,662 s and 52.4 to 53.7 minutes on commits 6c5eb0e,
       44ddc60 and c0f0edd through the deck cache, since removed (finding
       53), and 17,142 s and 42.7 minutes without it on commit 74fd2a7.
   * - 49
     - clk500 comes from a flop on clk2, so unless the flow declares it as a
       generated clock the whole 500 MHz domain is untimed.
     - serious
     - flow/rx_logic.sdc creates clk500 as a clock generated from clk2 by 4
       on the divider's flop (its QN, inverted) and a clock forwarded to the
       clk500 port, with the lane's and the host's hand-off delays. After the
       flow, flow/corner.tcl counts the unconstrained endpoints and the
       unclocked registers on the routed layout, and the flow bench prints
       no slack unless both are 0.
     - Flow bench: ``flow.unconstrained_endpoints`` and
       ``flow.unclocked_registers`` are 0, with the clk500 port counted
       apart as ``flow.forwarded_clock_ports`` = 1, and clk2 to clk500
       paths are among the slacks of ``flow.slow_slack_ns`` and
       ``flow.fast_slack_ns`` (0.044 and 0.016 ns;
       extracted layout, ``signoff sim`` on commit 3de9db0). The
       fault ``flow_clock_in_ns`` checks that the slack rows see the
       clocks' periods.

Review after the offset, tap and CPU repairs
--------------------------------------------

One reading of the changes since the last review, with operating-point and
AC runs of decks from a clean-clone sign-off run and with that run's raw
files, and runs of rx_logic around the model on altered parameter files.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - 50
     - Row 4 holds only on the lane's draw, which lowers h0 by 16 to 21%.
       With no draw h2 at full code is 11.96, 11.58 and 11.09% of h0.
     - serious
     - The tap bench takes row 4 against the largest h0 of the part with no
       draw and seeds 101 to 120 and prints each. The transconductor has
       rvt inputs on 110-fin tails with 70 Ω, the RC 230 Ω, the DAC units
       33k, and 0.4 pF on each source keeps the tails' triode resistance at
       slow out of the pulse: h2 at full code rose by about half.
     - Tap bench ``tap.range_pct`` against ``tap.h0_mv_largest``, with
       ``tap.h0_mv_no_draw``, ``tap.h0_mv_seed_least`` and
       ``tap.h0_mv_seed_largest`` beside them: 14.28, 13.46 and 14.56%
       against h0 of 202, 173 and 197 mV at typical, slow and fast
       (schematic, whole run of commit 4b0ced5).
   * - 51
     - The summer's common-mode loop passes most of its amplifier's offset
       to the output, and where it lands high the PMOS sources enter triode:
       gain 0.69 at slow on one seed, under 0.9 on 5 of 20.
     - serious
     - The PMOS sources carry less current: the summer's tails run over
       130 Ω at a quarter of nbias's density, the sources are 600 fins, the
       loop's amplifier has a 1-fin tail and a degenerated slvt mirror, and
       the reference sits at 0.71 vdd. The offset bench prints the summer's
       gain over its seeds.
     - Offset bench ``offset.summer_gain_least`` and
       ``offset.summer_gain_most``: 0.945 to 1.103, 0.903 to 1.069 and
       0.843 to 1.123 at typical, slow and fast (schematic, whole run of
       commit 4b0ced5). Not met at typical and fast, where the gain leaves
       0.9 to 1.1: pending ``summer_headroom``.
   * - 52
     - The tap DAC steps down at its major carry (worst -1.37 LSB at fast),
       and a comment on the RC's common mode is wrong.
     - minor
     - The upper five bits are a thermometer of 31 segments of four units.
       The least step is still a little negative near full code, where the
       transconductor compresses, so it is printed and stated. The comment is
       corrected.
     - Tap bench ``tap.carry_step_lsb_least``: -0.047, -0.035 and -0.103 LSB
       at typical, slow and fast (schematic, whole run of commit 4b0ced5),
       so the DAC is still not monotonic, as the datasheet states. No item
       in signoff/pending carries the negative step. The corrected comment
       is in analog/iir_tap.py.
   * - 53
     - Benches shared block decks through a deck cache in the build, while a
       bench's figures must come from its own simulations.
     - serious
     - The deck cache is removed. Each bench runs every deck it reads, and
       decks are shared only within one bench run.
     - Whole ``.ci/run`` on a clean clone of commit 4b0ced5 with each
       bench's own CPU in the datasheet: 30,249 CPU s with the faults and
       69.4 minutes, over the plan's budget (finding 48, pending
       ``cpu_budget``); the first run without the cache, on commit 74fd2a7,
       took 17,142 s and 42.7 minutes. ``grep -rlE
       "EBETAIL_DECK_CACHE|cached_decks|cache_folder" ebetail benches``
       finds nothing.
   * - 54
     - With the tap near code 0, tau's correlation carries no information
       and tau walks by its dead band to an end code.
     - minor
     - tau holds while the tap is below code 4.
     - Logic bench ``no_tail`` and ``negative_tail``: tau stays at its reset
       code.

Reading of the receive logic's new rules
-----------------------------------------

One independent reading of the logic's new rules (ready on code bands, tau's
window and its hold near tap 0, the tap's READY step, the loss-of-signal
floor, the PRBS checker and generator) against the specification and the
plan, with runs of rx_logic around the model and small Icarus benches.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - 55
     - The generator switched from PRBS31 to PRBS7 while enabled takes the
       last 7 bits as its PRBS7 state, and the 7th PRBS31 word ends in 7
       zeros, so it sends zeros from then on (about one switch in 130).
     - moderate
     - A change of pattern starts the new pattern from all ones.
     - tests/test_prbs_rtl.py
       ``test_generator_starts_the_new_pattern_from_all_ones_on_a_switch``
       (fails on the old generator).
   * - 56
     - A CONTROL write sets hold, pattern and track with every pulse bit, so
       a host that writes 0x0008 to clear the counter on a PRBS31 link
       switches the checker to PRBS7, and 0x0001 (restart) clears track.
     - moderate
     - The pulses (restart, clear the counter, clear signal lost) moved to a
       write-only COMMAND register (0x1A), and CONTROL holds only the level
       bits.
     - tests/test_rtl.py ``test_registers_read_as_mapped`` (COMMAND written
       with every pulse leaves CONTROL at 0x0010); logic bench ``restart``, ``loss_of_signal_ready`` and the
       error-count cases write COMMAND.
   * - 57
     - A threshold overridden to 3 after ready and released climbs back
       through THR_FLOOR and sets signal lost with the light on.
     - minor
     - The floor is not judged for 256 cycles after a freeze or override
       of the threshold is released.
     - Logic bench ``thr_released_low`` (fails on the old rule).
   * - 58
     - Two windows are 2.05 µs, so a tap climbing at 1 code a microsecond
       moves 2 codes and passes the band, while the receive logic page said
       it did not.
     - minor
     - The page now says a climb of 2 codes a microsecond or faster is not
       accepted. The model's seeds converge within the 20 µs with the bands
       as they are.
     - ``python3 -m ebetail.training`` by hand over seeds 101 to 120 (model,
       commit cef96a1, finding 41), and the model bench's ``model.converge_us``
       at every corner in the whole run of commit 4b0ced5, which fails if a
       code still leaves its band at the end of the 20 µs after ready.
   * - 59
     - The page gave tau about ten decisions; its phase of 1,800 cycles
       holds seven, and the ADAPT_TIME row did not say that tau stops at
       three quarters.
     - minor
     - Page corrected.
     - Receive logic page (doc/logic.rst, tau's phase of 1,800 cycles and
       its seven decisions); a reading, not a test.
   * - 60
     - LOOP_GAIN [7:4] = 15 wraps to a step of 2^0 in the second quarter of
       ADAPT.
     - minor
     - The second-quarter step saturates at 15.
     - Logic-bench case ``loop_gain_coarse_15`` writes LOOP_GAIN = 0x75F5
       through the host port at typical and reads the tap's shift in lms on
       every edge of ADAPT. The shift is 15 in both the first and the second
       quarter (900 edges), the tap holds code 0 through the first half, and
       ready comes at 17.13 µs with no error in 500 words (model, seed 1). With the
       saturation taken out by hand, the same case read a shift of 0 in the
       second quarter and the tap walked to code 25.

Checked and found sound by this reading: the sequencer's timing (ready at
7,560 to 8,570 cycles, FAIL by time-out at about 17.9 µs), restart, hold,
reset, freeze and override in every state, light lost in ADAPT (FAIL with
cause 6 at the end of ADAPT), tau with the tap overridden through ADAPT at
codes 4 to 40, weak light down to 0.45 of the lane's at slow with the
threshold above the floor, the PRBS7 lag pairings of the tau regressor, the
checker's seeding, lock, unlock and saturation, and the arithmetic widths of
the loops. A slow drift of the tail or the light in READY was not run.

