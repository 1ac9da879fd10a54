Design review
=============

The plan was reviewed by reading, against the specification, before any block
was designed. Each finding below gives the failing case, its severity, the fix
that the design carries, and the project test or run that covers it. A second
reading of the plan found four more cases in the logic and the tap, listed
after the first table. Where a run is named, its figures are in the datasheet.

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
     - The lane bench measures the slicer-input offset under mute and sets the
       path code from it. The offset bench over 20 seeds is not built yet
       (listed in signoff/pending).
   * - 2
     - A 5 GHz TIA, 12 GHz gain stage and 6 dB of CTLE leave h1 at 18 to 47%
       of h0.
     - serious
     - TIA of 8 GHz or more, gain stage 15 GHz or more, summer 20 GHz or more,
       CTLE with up to 9 dB and a peaking select. The front end is judged by
       its pulse at the slicer input.
     - The lane bench's front-end pulse (``lane.h_pre_pct``, ``lane.h1_pct``,
       ``lane.h2_pct``) on the transistor lane with clocks stopped, at every
       corner: h1 is -1.9% at typical, 4.4% at fast and 6.0% at slow, over the
       budget and listed in signoff/pending.
   * - 3
     - Row 5 binds harder than row 2. Replica and sink noise were not counted.
     - serious
     - Slow corner budgeted at a noise-free eye of 60 mV and 0.50 UI with at
       most 2.0 mV rms at the slicer input. Replica output filtered in
       dc_restore.
     - ``lane.noise_mv``, .noise of the whole transistor lane from the light
       to the slicer input: 5.0 mV rms at typical, over the budget and listed
       in signoff/pending. The model bench is not built yet.
   * - 4
     - The tap's own pulse is short of the tail at h1 and h2, so sign-sign LMS
       on d(n-2) sets the tap 1.5 times too high.
     - serious
     - Tap amplitude adapted on e(n)·d(n-3). Row 4's figure is the tap at h2
       over h0 at the tau code nearest 440 ps.
     - The lane bench fits the tap code to the front-end tail from h3 on. The
       logic bench and the model sweep are not built yet.
   * - 5
     - R and C spread together, so the tap RC is 318 to 582 ps against the
       fixed 440 ps tail.
     - serious
     - 3-bit tau trim from 0.70 to 1.40 of nominal.
     - iir_tap block bench (``tau_ps_code0``, ``tau_ps_code3``,
       ``tau_ps_code7``). At slow the nearest code is 8.6% short; see the
       design notes.
   * - 6
     - Trims found on the model's mismatch draw applied to a lane without it.
     - serious
     - One fixed-seed draw keyed by each device's hierarchical name, in the
       lane deck and the block simulations.
     - Not run yet. The lane draws no mismatch so far, and the trims are the
       ones its own block simulation measures (listed in signoff/pending).
   * - 7
     - Coupling capacitors floating under mute step the CTLE inputs at release.
     - moderate
     - Far plates held at vcm by resistors at all times, series switches
       break-before-make (couple).
     - couple block bench (release step at the CTLE inputs).
   * - 8
     - A lane transient that starts from a bit level puts the light 50 µA off
       its mean.
     - moderate
     - The lane starts at the mean light, steps into PRBS7 and compares after
       48 bits.
     - ``lane.mean_diff_mv``, the mean slicer-input differential over the
       compared bits.
   * - 9
     - CI was costed as one lane run.
     - moderate
     - CPU table per bench, faults aimed at short benches.
     - ``lane.cpu_s`` in every run: 1,040 to 1,650 s a lane run and 6,750 to
       9,350 s for the six lane runs of a sign-off, which took 20 to 28 minutes
       on 8 cores.

Second review
-------------

These cases were found by reading the plan. Each is checked by the shortest
means at hand, and the rule is written into the logic's description
(doc/logic.rst) where the logic is not built yet.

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
     - Logic bench with both end codes; not built yet (signoff/pending).
   * - 11
     - On PRBS7, with only d(n) = 1 samples used, d(n-7) is always the
       inverse of d(n-6), so e(n)·d(n-6) measures r6 - r7 and drives tau the
       wrong way.
     - serious
     - tau adapts on e(n)·d(n-5). Over 20 periods of PRBS7 with d(n) = 1,
       d(n-6) and d(n-7) correlate at exactly -1, while d(n-5) correlates
       with every other lag from 1 to 15 within ±0.003 (computed with
       ebetail.prbs).
     - Logic bench on PRBS7 and PRBS31; not built yet.
   * - 12
     - Nothing selects the CTLE peaking, so benches could pick the best code
       for each corner while a part keeps its reset code.
     - serious
     - The sequencer selects peak from the sign of e(n)·d(n-1) before it
       adapts the tap. Until the logic exists, the lane bench uses one fixed
       code (1) at every corner and chooses nothing per corner.
     - Logic bench, and the lane at slow and fast with the logic's code; not
       built yet.
   * - 13
     - Row 4 is checked on one mismatch draw, though a binary DAC's major
       carry breaks the 0.5% step on a fair share of draws.
     - moderate
     - The tap bench must measure the major-carry steps of both halves over
       20 seeds and report the worst. Thermometer coding of the upper bits is
       the fix if the 20 seeds show a miss. A 10-seed check of the current
       iir_tap at typical gave a largest step of 0.36% of h0, with one seed
       non-monotonic at the top-bit carry.
     - Tap bench over 20 seeds; not built yet.
