Worst slicer offset after trim
==============================

The row asks for a worst slicer offset after trim of at most 12 mV over the
mismatch run, on transistors. The offset bench measures it over 20 seeds at
every corner (datasheet, Offset). The first attempt missed it, and the second
meets it at every corner. This page keeps the analysis and the record of each
attempt.

Analysis
--------

Under mute the path DAC first takes out the offset that the three slicers
share, then each slicer's 6-bit trim takes out its own. rx_logic's search is a
successive approximation that keeps a trial bit on a tie or on more zeros, so
it ends on the code just below the crossing and leaves a residual between
minus one trim step and zero. The residual is therefore bounded by the
largest trim step at the slicer input, not by half of it.

The trim step is not the nominal 4 to 5 mV. The trim pair of the StrongARM
compares against reference nodes near 0.43 to 0.45 V, while under mismatch the
summer's output common mode spreads from 0.32 to 0.57 V over the corners and
seeds. Where the input common mode sits below the reference nodes, more of the
tail current flows in the trim pair and its weight rises. In the checked
points the step was 0.6 to 3.0 times that of one reference slicer, up to
about 14 mV, so one step is over the limit on some seeds. At fast the path
DAC's range (about ±98 mV) is short on two seeds of 20: the search ends at
path code ±63 and the sequencer stops in FAIL.

The lane bench's residual under the shared draw (seed 1) is 4.5 to 5.2 mV, so
the miss comes from the tails of the mismatch run.

The candidate fixes were to hold the slicer input's common mode where the
trim step stays near nominal, to end the search on the nearer of the last two
codes, from the ones density on either side, which halves the bound, and to
widen the path DAC at fast. The second attempt builds all three.

Attempts
--------

1. The offset bench as first built, on the design as it stood (runs of
   2026-12-20, schematic, seeds 101 to 120): 12.82 mV at typical (seed 110,
   even slicer), 12.80 mV at slow (seed 110, odd slicer), and 69.3 mV at fast,
   where seeds 107 and 120 end at the path code's limit and fail. Without
   those two seeds the worst at fast is 10.2 mV. No design change was made.

2. Three changes (design review 35 to 37). The summer's outputs carry PMOS
   sources set by a common-mode loop, which holds the slicer input at 0.71
   vdd at every corner and seed, within the loop amplifier's offset of about
   21 mV sigma. At 0.65 vdd, the reference nodes' static common mode, the
   trim step still grew to 1.7 times its step on the reference nodes at
   fast, so the loop holds the point where the two agree (design notes).
   rx_logic's search takes one more step after its last bit and keeps the
   nearer of codes c and c+1 by their ones density. The path DAC's unit
   current follows the loads' resistors, ±195 to ±200 mV at the gain-stage
   input. The offset bench's table model of the muted lane now carries 4 mV
   rms of noise a decision, as the lane's decisions do, so that the nearer
   code can be told. In the whole sign-off run of 2026-12-21 on commit
   c0f0edd (schematic, seeds 101 to 120) the worst offset after trim is 2.36
   mV at typical (seed 104, even slicer), 2.13 mV at slow (seed 118, odd) and
   2.78 mV at fast (seed 104, odd), no calibration failed, and the path codes
   stay within -33 to +32. The bench's run at the crossing ff, 100 °C, 0.665
   V, R and C +15% (signoff sim on commit 79f32d2) gave 2.52 mV. The worst
   trim step over the seeds is 5.78, 5.27 and 6.53 mV (typical, slow, fast),
   1.44, 1.32 and 1.63 times the plan's 4 mV; the fast figure stands in
   signoff/pending (``trim_step_fast``). The row is met at every corner.
