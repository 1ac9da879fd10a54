Worst slicer offset after trim
==============================

The row asks for a worst slicer offset after trim of at most 12 mV over the
mismatch run, on transistors. The offset bench measures it over 20 seeds at
every corner (datasheet, Offset), and the row is still missed. This page keeps
the analysis and the record of each attempt.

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

Candidate fixes, none built yet: tie the trim pair's reference common mode to
the input common mode (or take the slicer input's common mode from a replica
that tracks the summer), so that the trim step stays near nominal; end the
search on the nearer of the last two codes, from the ones density on either
side, which halves the bound; and widen the path DAC at fast.

Attempts
--------

1. The offset bench as first built, on the design as it stood (runs of
   2026-12-20, schematic, seeds 101 to 120): 12.82 mV at typical (seed 110,
   even slicer), 12.80 mV at slow (seed 110, odd slicer), and 69.3 mV at fast,
   where seeds 107 and 120 end at the path code's limit and fail. Without
   those two seeds the worst at fast is 10.2 mV. No design change was made.
