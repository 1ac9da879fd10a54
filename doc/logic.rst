Receive logic
=============

The logic (rx_logic, SystemVerilog on the 500 MHz word clock) is not built yet.
This page holds the rules that it must follow, so that the lane benches and
the logic agree on them from the start. It is listed in signoff/pending.

Capture and words
-----------------

One rank of flops captures d[7:0] and e[3:0] on the rising edge of clk2. The
demultiplexers change each word 250 ± 50 ps after that edge, so the rank sees a
word that has been stable for about 250 ps. d0 is the oldest bit of the word
and comes from the even slicer, d1 from the odd slicer, and so on. e[k] is the
error decision taken with d[2k]. A gearbox packs four words into 32 data bits
and 16 error bits at 500 MHz.

Bring-up sequence
-----------------

The sequencer asserts mute, waits for the DC restore (4 µs by default), finds
the path offset code on the pooled ones density of the three slicers, then the
three slicer trims in parallel, releases mute and waits 0.5 µs. It then
selects the CTLE peaking, and runs sign-sign LMS on data-filtered error
samples: the error threshold, the tap amplitude on e(n)·d(n-3), and the tau
trim on e(n)·d(n-5), until the codes dither. Every state has a time-out.

Rules
-----

* A path, trim, threshold or tap code that ends at a range limit stops the
  sequencer in FAIL, with the cause in a status register.
* The tau code saturates at 0 and 7 without a failure. With R and C spread
  together the RC that the tail needs lies beyond the last code at slow
  (code 0 gives 402 ps) and next to it at fast, so a correct loop ends there.
* tau adapts on e(n)·d(n-5), never on d(n-6). The error samples are taken only
  where d(n) = 1, and on PRBS7 (x^7 + x^6 + 1) d(n-7) is then always the
  inverse of d(n-6), so lag 6 would measure r6 - r7 and push the RC away from
  the tail.
* Peaking is selected by the sequencer from the sign of e(n)·d(n-1), before
  the tap adapts, because the part cannot know its corner. Benches use the
  code that the logic finds, never a code chosen for the corner.
* The logic bench runs adaptation on PRBS7 and on PRBS31, and covers both tau
  end codes and a case where calibration cannot succeed.
