Receive logic
=============

rx_logic is the lane's digital half, written in synthesisable SystemVerilog
(rtl/, one module a file). It takes the 2 GHz words of the demultiplexers,
hands them to a 500 MHz word clock that it makes itself, and on that clock
runs the bring-up: offset calibration under mute, then sign-sign LMS on the
error slicer's decisions. A register block on a simple host port shows every
code and lets each one be frozen or overridden. A PRBS checker counts errors
on the received words, and a PRBS generator drives a pattern on a port of its
own.

Only the capture rank, its word banks and the divider run on clk2. Everything
else runs on clk500, and every output to the lane comes straight from a flop.

.. list-table::
   :header-rows: 1
   :widths: 18 12 70

   * - Module
     - Clock
     - Function
   * - rx_logic
     - both
     - Top level, pin register for the codes and mute
   * - reset_sync
     - both
     - Asynchronous assert, synchronous release, one a domain
   * - clock_divider
     - clk2
     - Two-flop Johnson counter, clk500 = clk2 / 4 at 50% duty
   * - rx_capture
     - clk2
     - 12-bit capture rank and the four word banks that clk500 reads
   * - gearbox
     - clk500
     - 32 data and 16 error bits a cycle
   * - prbs
     - clk500
     - PRBS7 and PRBS31 checker seeded from the stream, 32-bit error counter
   * - prbs_generator
     - clk500
     - PRBS7 and PRBS31 generator, 32 bits a cycle
   * - regs
     - clk500
     - Register block on the host port
   * - sequencer
     - clk500
     - Bring-up states, time-outs, fail cause
   * - offset_cal
     - clk500
     - Successive approximation of the path and trim codes
   * - lms
     - clk500
     - Threshold, peaking, tap and tau loops

Ports
-----

Bus bits are numbered from 0. Signed codes are sign-magnitude, with the top
bit set for a negative code (path 7'h47 is -7).

.. list-table::
   :header-rows: 1
   :widths: 30 8 62

   * - Port
     - Dir
     - Meaning
   * - clk2
     - in
     - 2 GHz word clock from the lane
   * - rst_n
     - in
     - Asynchronous reset, active low
   * - d[7:0], e[3:0]
     - in
     - Lane word: d0 is the oldest bit and comes from the even slicer, e[k] is
       the error decision taken with d[2k]
   * - clk500
     - out
     - clk2 divided by four
   * - word[31:0], err_word[15:0]
     - out
     - Four lane words on clk500, word[0] the oldest bit, err_word[j] taken
       with word[2j]
   * - gen_word[31:0]
     - out
     - Generator output on clk500, gen_word[0] first in time, 0 while the
       generator is disabled
   * - mute
     - out
     - Mute to the lane, asserted from reset until the settle state
   * - path[6:0], trim_e[5:0], trim_o[5:0], trim_x[5:0]
     - out
     - Path offset and slicer trims (even, odd, error), sign-magnitude
   * - thr[5:0], tap[6:0], tau[2:0], peak[1:0]
     - out
     - Error threshold, IIR tap amplitude and time constant, CTLE peaking,
       unsigned
   * - host_sel, host_write, host_addr[4:0], host_wdata[15:0]
     - in
     - Host port, sampled on the rising edge of clk500
   * - host_rdata[15:0]
     - out
     - Read data, valid the cycle after a read and held until the next one
   * - ready, fail
     - out
     - Sequencer status

After reset every output is 0 except mute (1), peak (1) and tau (3).

Capture and words
-----------------

The demultiplexers change each word 250 ± 50 ps after the rising edge of
clk2, so the rank, which takes every word on that edge, sees data that has
been stable for about 250 ps. Each pin drives one flop.

clk500 is the second flop of the Johnson counter, so it rises one
clk-to-q after a clk2 edge, together with anything else launched on that
edge. A clk500 flop that reads a bank loaded on the same edge would race it,
so we place four banks around the clk500 edge:

* banks 1, 2 and 3 copy the rank on the three clk2 edges after the clk500
  edge,
* bank 0 copies it on the clk500 edge itself, and bank_hold copies bank 0
  two edges later.

On the next clk500 edge bank_hold, bank 1, bank 2 and bank 3 hold four
consecutive words, the youngest loaded one clk2 period (500 ps) earlier and
none changing on that edge. The gearbox registers them as word and err_word.
The flow must treat clk500 as a clock generated from clk2 at a division of
four. The setup window from the banks to the gearbox is one clk2 period, and
because no bank that the gearbox reads changes on the clk500 edge, the hold
check at that edge is pessimistic by one clk2 period.

Bring-up sequence
-----------------

The sequencer starts by itself when reset is released (the CONTROL hold bit
resets to 0). Times are in clk500 cycles of 2 ns and come from registers.

.. list-table::
   :header-rows: 1
   :widths: 6 12 52 15 15

   * - State
     - Name
     - What runs
     - Default
     - Time
   * - 0
     - IDLE
     - Mute, codes at their reset values; left at once unless hold is set
     - 1 cycle
     -
   * - 1
     - DC_WAIT
     - Mute, waiting for the DC restore
     - DC_WAIT = 2000
     - 4.0 µs
   * - 2
     - PATH_CAL
     - Path search, 7 bit steps and the nearest-code step, each of CAL_DWELL
     - 8 × 80 + 2
     - 1.28 µs
   * - 3
     - TRIM_CAL
     - Three trims at once, 6 bit steps and the nearest-code step
     - 7 × 80 + 2
     - 1.12 µs
   * - 4
     - SETTLE
     - Mute released, threshold loop running
     - SETTLE = 250
     - 0.5 µs
   * - 5
     - PEAK
     - Peaking selection, threshold running
     - PEAK_TIME = 500
     - 1.0 µs
   * - 6
     - ADAPT
     - Tap amplitude, tau from a quarter to three quarters of ADAPT_TIME,
       threshold running
     - ADAPT_TIME = 3600
     - 7.2 µs
   * - 7
     - READY
     - ready asserted, threshold and tap tracking if CONTROL track is set, tau
       held
     -
     -
   * - 8
     - FAIL
     - fail asserted, loops stopped, cause kept in STATUS
     -
     -

The DC restore settling that DC_WAIT's default of 4.0 µs covers is the
block bench's, with vcm from an ideal source (datasheet, Blocks). In the
lane, where vcm comes from the bias block, the DC restore settles more
slowly, and at slow it is still settling when the default DC_WAIT ends.
Calibration runs muted, with the coupling switches open and the CTLE inputs
shorted, so its codes do not depend on this; the step at mute release does
(datasheet, Lane).

ready means converged. ADAPT ends only when ADAPT_TIME has passed and every
loop has held its code within its band, which is checked at the end of every
512-cycle window (from the start of ADAPT) over the last two windows, 2.05 µs.
A tap still climbing at 2 codes a microsecond or faster is not accepted. At 1
code a microsecond it moves 2 codes over the two windows and usually passes,
and tracking in READY carries it the rest of the way.

.. list-table::
   :header-rows: 1
   :widths: 15 85

   * - Loop
     - Band over the last two windows
   * - thr
     - spans at most 3 codes
   * - tap
     - spans at most 3 codes, and ends within 2 codes of the code it had two
       windows earlier
   * - tau
     - does not move
   * - path, trims, peak
     - fixed before ADAPT, not checked

The check needs two whole windows, so its first verdict comes at the end of
the third. A frozen or overridden code is not waited for. A tap parked at
code 0 that asks to go lower holds its code, so a part with no tail or a
negative one is accepted there. Otherwise ADAPT goes on until the time-out.
With the defaults the checks fall 3,584, 4,096 and 4,608 cycles into ADAPT,
so ready comes 7,560 to 8,570 clk500 cycles (15.1 to 17.1 µs) after reset,
inside the 20 µs of the specification. The model bench does not take its
convergence time from ready: it reads the trace of the codes (Checks).

Loss of signal is judged on the threshold, because without light the noise
alone holds it near code 0 and it never asks to go lower (the error slicer
then fires on about as many qualified samples as it misses). A threshold
below THR_FLOOR (5 by default, about a third of the 14 to 19 codes that
100 µA of light gives at the three corners on the model) at the end of PEAK
or at the end of ADAPT stops the sequencer in FAIL with cause 6. In READY the
same floor sets the sticky STATUS bit signal lost, which stays set until the
host writes COMMAND bit 2 or the sequence restarts. The bit needs the
threshold to track, so it works with CONTROL track set. A frozen or
overridden threshold is not judged against the floor, so it never fails,
and neither is it for 256 cycles after its release, while the loop climbs
back from the value it was held at.

The specification's 20 µs is judged on the trace of the codes, not on ready.
The logic bench's train run (``python3 -m ebetail.training PARAMS OUT``) goes
on for 20 µs after ready and logs every change of the eight codes. Each code's
final band is centred on the code it held longest over those 20 µs, 2 codes
either side for thr and tap and no spread for the others, and converge_us is
the time after which no code leaves its band again (ebetail/convergence.py).
A code outside its band at the end of the log means no convergence, and the
model bench fails. The lane is handed the codes at ready.

On the model's parameter files in tests/cases (PRBS7, seed 1, one train run
each with ``python3 -m ebetail.training``, model) ready came at 15.12 µs at
every corner and converge_us was 12.78, 12.78 and 12.27 µs at typical, slow
and fast, set by tau's last step. Over the noise and jitter seeds 101 to 120
on commit cef96a1, all 60 runs at the three corners and all 20 on the typical
file with every pulse scaled to an h0 of 85 mV reached ready (15.12 to
17.14 µs), and converge_us lay within 11.25 to 14.53 µs.

Every state from DC_WAIT to ADAPT counts its own cycles, and reaching TIMEOUT
(5000 by default, so a FAIL in ADAPT comes by about 17.9 µs) stops the
sequencer in FAIL with cause 8. TIMEOUT must therefore exceed every
programmed state time. Writing 1 to COMMAND bit 0
restarts the sequence from DC_WAIT with every loop back at its reset code,
and setting CONTROL hold parks it in IDLE until hold is cleared.

Sign conventions
----------------

The logic and the model follow these conventions, and the loops rely on
them. A positive differential at a slicer's input decides 1.

.. list-table::
   :header-rows: 1
   :widths: 15 85

   * - Code
     - A larger code (more positive for the signed ones)
   * - path
     - moves the slicer input positive
   * - trim_e, trim_o, trim_x
     - moves that slicer's decision threshold negative (adds to its input),
       so it gives more ones
   * - thr
     - raises the error slicer's threshold; e(n) = 1 means the input was
       above it
   * - peak
     - more CTLE peaking, which lowers h1
   * - tap
     - subtracts more of the tail
   * - tau
     - makes the tap's tail longer

Offset calibration
------------------

Both searches are successive approximations on the code in offset binary
(path code + 64, trim code + 32), starting from the top bit. During each step
of CAL_DWELL cycles the ones and zeros of the slicers are counted, leaving
out the first 8 cycles because a new code needs about 5 cycles to come back
through the lane, the rank and the gearbox. More ones than zeros means the
slicer input sits above its threshold, so the trial bit is cleared, and a tie
keeps it. The bits alone end on c, the highest code that does not give more
ones, and the input lies between the thresholds of c and c + 1.

One more step of CAL_DWELL (0.16 µs with the defaults) then measures
whichever of c and c + 1 the last bit step did not, and keeps the code whose
ones minus zeros lies nearer zero. A tie keeps c, and so does c at the top of
the range, where there is no c + 1. The slicers see a few mV of noise against
a trim step of 4.7 to 7.0 mV over the corners at the slicer bench's 0.45 V
input common mode, and a smaller one at the lane's (datasheet, slicer table),
so the ones density is graded over the two codes and the one kept is the
code whose threshold lies nearer the input, which bounds the residual by half
a step. For example, with the input 1 mV
above the threshold of c + 1 and 4 mV below that of c, c + 1 gives about 60%
ones and c about 16% at 4 mV rms, and c + 1 is kept. Without noise both
counts are full scale and c is kept. The code then goes to the pins in
sign-magnitude, with -64 clamped to -63 and -32 to -31.

The path search pools the even slicer (word[0, 2, ..., 30]), the odd slicer
(word[1, 3, ..., 31]) and the error slicer (err_word, thr at 0), which is 48
decisions a cycle. The trims then run at once, each on its own slicer's 16
decisions a cycle, with the path code fixed. A code that ends at full scale
(path magnitude 63, trim magnitude 31) means the offset lies beyond the DAC
or within half a step of its end, and the sequencer stops in FAIL (causes 1
to 4). A frozen or overridden code is left alone and never fails.

Adaptation
----------

The loops use only even positions with d(n) = 1, where the error slicer's
threshold sits near the level of a 1. Each adds e(n) times its own regressor
(both as ±1) into an accumulator and moves its code by one when the
accumulator reaches its step size, after which the accumulator starts again
from zero.

.. list-table::
   :header-rows: 1
   :widths: 12 34 26 28

   * - Loop
     - Regressor, and direction for a positive sum
     - Step
     - At a range limit
   * - thr
     - 1, raise thr
     - 2^5 net samples (LOOP_GAIN)
     - FAIL asking above 63 (cause 5), or asking below 0 or below THR_FLOOR
       at the end of PEAK or ADAPT (cause 6, loss of signal)
   * - peak
     - d(n-1), more peaking
     - sign of the sum over 256 samples
     - stays at 0 or 3
   * - tap
     - sgn(f(n)), more tap
     - 2^2 net samples in the first quarter of ADAPT, 2^3 to the half, 2^5
       after that, 2^7 in READY
     - stays at 0, FAIL asking above 127 (cause 7)
   * - tau
     - late minus early lags (below), longer tail
     - every 2,048 samples from a quarter to three quarters of ADAPT, on the
       sign for the first 3 decisions, then only when the sum leaves ±3400,
       never while the tap is below code 4
     - stays at 0 or 7

The threshold runs from SETTLE on, so it has found the level of a 1 before
the peaking starts. In SETTLE it saturates instead of failing. Each of the 16
even positions gives a sample, about 8 a cycle.

The peaking walk ends dithering between the two codes around h1 = 0 (1 and
2 on the model's example parameters at typical), so the code left at the end
of PEAK would be a matter of chance. Each code therefore keeps the size of
the sum of its last block, and when PEAK ends the visited code with the
smallest one, which has the least h1, is applied. On equal sizes the lower
code (less peaking, less noise) is taken.

f(n) is the decisions from d(n-3) on through a first-order filter with the
tap's pole, f(n) = d(n-3) + 7/8 f(n-1), so the tap code follows the gradient
of a least-squares fit of the tap's own pulse to the tail. A filter that runs
bit by bit would be 32 additions deep a cycle, so we keep the filter value
only at the end of each 8-bit group and use the tap samples at positions 2,
10, 18 and 26 of each word, which read the group ends 3 bits before them
(about 2 samples a cycle). The group sums and the constants (7/8)^8, ^16 and
^24 are shift-and-add, pipelined over three cycles, and the value carried
from word to word closes in one addition, with (7/8)^32 taken as 1/64. The
weights are in units of 1/32, so the sign of f differs from the exact filter
only where f is within a few LSB of zero.

tau adapts on the error correlated with the decisions at eight late lags,
less 3/4 of that at 3 to 5 UI back:

   sum over k in {8, 9, 11, 13, 15, 17, 18, 19} of e(n)·d(n-k)  −  3/4 · sum over k = 3..5 of e(n)·d(n-k)

The tap amplitude fits the tail around its centre, about 6 UI after the
decision on PRBS31 and 4.6 to 5.2 UI on PRBS7 (whose weights are not the
filter's 7/8 a UI), so with the amplitude at its fit a tap that is too long leaves tail
before that centre and takes away too much after it. The early lags alone
(including d(n-5)) therefore push tau the wrong way and run it to an end
code, while the late lags push it back. The 3/4 weight cancels an amplitude
error for a tail near 440 ps (the ratio of the tap's pulse summed over the
two groups of lags). The late lags are chosen for PRBS7, where with d(n) = 1
some lags are tied to others: 6 and 7 are each the inverse of the other, 12
pairs with 14, 10 with 29 and 16 with 31. Every lag used has its partner
beyond lag 45, where the tail is negligible.

The signal is small. A one-code error moves the mean of a sample by roughly
1% of its spread, so a decision needs thousands of samples to be right most
of the time. tau therefore waits for the tap's coarse climb (the first
quarter of ADAPT, during which an amplitude error would also push it) and
then decides on fixed blocks of 2,048 samples, about 256 cycles with all 16
even positions. The first three decisions step on the sign of the sum, which
closes a large error quickly. After that tau steps only when the sum leaves
a dead band of ±3400 (in the units of the sum above with a late lag
counting 16 and an early lag 12), 1.5 standard deviations of a zero-mean
block, and
otherwise holds. With the defaults tau's phase of 1,800 cycles holds seven
decisions, three on the sign and four on the band. The tap keeps adapting meanwhile, at the middle step up to the
half of ADAPT and at the fine step after, which leaves it dithering by a
code or two.

tau stops at three quarters of ADAPT, so the tap has the last quarter to
settle on tau's final code before the convergence check, and tau holds that
code in READY. A block's dead band of 1.5 standard deviations lets tau step
on about one block in eight by chance, and a step moves the tap's balance by
about four codes, so a tau still running would keep the tap out of its band.
tau also holds while the tap is below code 4, where the correlation carries
no information about the tail and tau would otherwise walk to an end code by
its dead band.

After ready, with CONTROL track set (the reset value), the threshold and tap
keep tracking and saturate at their ends without failing. The tap then moves
at its READY step, because one tap code is only about 0.1% of h0 at h2 and
a one-code error moves the mean of e(n)·sgn(f(n)) by a few percent of a
sample. At the fine step of ADAPT the tap walks about three codes either way
over 20 µs, and at 2^7 net samples it stays within two codes on the
model's seeds (Bring-up sequence).
With track clear they hold the codes that they had at ready.

Registers
---------

Registers are 16 bits wide. A write is host_sel and host_write high on a
rising edge of clk500, and a read is host_sel high with host_write low, with
the data on host_rdata from the next cycle. An address not in the table
reads as 0 and ignores writes.

.. list-table::
   :header-rows: 1
   :widths: 8 14 8 10 60

   * - Addr
     - Name
     - Access
     - Reset
     - Bits
   * - 0x00
     - ID
     - RO
     - 0xEB01
     - Identifier
   * - 0x01
     - CONTROL
     - RW
     - 0x0010
     - [1] hold in IDLE, [2] checker pattern (0 PRBS7, 1 PRBS31), [4] track
       after ready
   * - 0x02
     - STATUS
     - RO
     - 0x0000
     - [3:0] state, [4] ready, [5] fail, [6] signal lost (sticky), [11:8]
       cause, [15:12] state in which the failure occurred
   * - 0x03
     - FREEZE
     - RW
     - 0x0000
     - Hold the code: [0] path, [1] trim_e, [2] trim_o, [3] trim_x, [4] thr,
       [5] peak, [6] tap, [7] tau
   * - 0x04
     - OVERRIDE
     - RW
     - 0x0000
     - Drive the code register's value: bits as FREEZE, [8] mute
   * - 0x05
     - PATH
     - RW
     - 0x0000
     - [6:0] write: override value, read: code on the pins (sign-magnitude)
   * - 0x06
     - TRIM_E
     - RW
     - 0x0000
     - [5:0] as PATH (sign-magnitude)
   * - 0x07
     - TRIM_O
     - RW
     - 0x0000
     - [5:0] as PATH
   * - 0x08
     - TRIM_X
     - RW
     - 0x0000
     - [5:0] as PATH
   * - 0x09
     - THR
     - RW
     - 0x0000
     - [5:0] as PATH (unsigned)
   * - 0x0A
     - PEAK
     - RW
     - 0x0001
     - [1:0] as PATH
   * - 0x0B
     - TAP
     - RW
     - 0x0000
     - [6:0] as PATH
   * - 0x0C
     - TAU
     - RW
     - 0x0003
     - [2:0] as PATH
   * - 0x0D
     - MUTE
     - RW
     - 0x0001
     - [0] write: override value, read: mute pin
   * - 0x0E
     - DC_WAIT
     - RW
     - 2000
     - DC-restore wait
   * - 0x0F
     - CAL_DWELL
     - RW
     - 80
     - Cycles a calibration step, of which the first 8 are not counted
   * - 0x10
     - SETTLE
     - RW
     - 250
     - Wait after mute release
   * - 0x11
     - PEAK_TIME
     - RW
     - 500
     - Peaking selection
   * - 0x12
     - ADAPT_TIME
     - RW
     - 3600
     - Least time in ADAPT; tau starts and the tap step grows at one quarter
       of it, the tap step grows again at one half, and tau stops at three
       quarters
   * - 0x13
     - TIMEOUT
     - RW
     - 5000
     - Most cycles in any one state
   * - 0x14
     - LOOP_GAIN
     - RW
     - 0x7525
     - [3:0] threshold step 2^n, [7:4] tap step coarse (one more, at most
       15, in the second quarter of ADAPT), [11:8] tap step fine, [15:12] tap
       step in READY
   * - 0x15
     - ERR_LO
     - RO
     - 0x0000
     - Error counter [15:0]; the read latches [31:16] for ERR_HI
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
     - 5
     - [5:0] loss-of-signal floor of the threshold code
   * - 0x19
     - GENERATOR
     - RW
     - 0x0000
     - [0] enable, [1] pattern (0 PRBS7, 1 PRBS31), [2] insert an error
       (write 1, reads 0)
   * - 0x1A
     - COMMAND
     - WO
     - 0x0000
     - Write 1 to act, reads 0: [0] restart, [1] clear the error counter,
       [2] clear signal lost. The pulses have a register of their own, so
       that writing one leaves hold, pattern and track as they are

A frozen code holds its value. An overridden code is loaded from its register
every cycle and reaches the pins one cycle later, so a loop released from an
override continues from the value that was written. Overriding mute drives
the MUTE value on the pin and leaves the sequencer's own mute untouched.

.. list-table::
   :header-rows: 1
   :widths: 8 92

   * - Cause
     - Meaning
   * - 0
     - None
   * - 1
     - Path code at a range limit after its search
   * - 2, 3, 4
     - trim_e, trim_o or trim_x at a range limit after the trims
   * - 5
     - Threshold asked to go above 63
   * - 6
     - Loss of signal: threshold asked to go below 0, or below THR_FLOOR at
       the end of PEAK or ADAPT
   * - 7
     - Tap asked to go above 127
   * - 8
     - Time-out

PRBS checker
------------

The checker holds a reference generator for the pattern that CONTROL[2]
selects (PRBS7, x^7 + x^6 + 1, or PRBS31, x^31 + x^28 + 1). It seeds the
reference from the received stream by loading the last word, whose last 7 or
31 bits are the register state. From then on the reference runs by itself,
and every received word is compared with its next 32 bits. A received bit
error never enters the reference, so each one is counted exactly once.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Step
     - Rule
   * - Seed
     - The word is loaded into the reference. A seed whose last 7 or 31 bits
       are all zero is not taken, and the next word is tried.
   * - Confirm
     - Lock is set after 16 clean words in a row (LOCK_WORDS). Any error
       before that reseeds from the word that carried it.
   * - Locked
     - Every bit that differs from the reference is counted.
   * - Lose lock
     - 4 words in a row (UNLOCK_WORDS) with 8 or more errors each
       (UNLOCK_ERRORS) clear lock, and the checker seeds again on the next
       word.

A constant stream never locks. An all-zero seed is refused, and an all-ones
seed predicts a 0 next, so it fails its first comparison and is replaced.
The other pattern never locks either, because no stretch of 16 words follows
both recurrences. For example, a locked checker on a slipped or switched
stream sees about 16 errors a word, counts them for 4 words and then
reseeds.

A change of CONTROL[2] clears lock and starts a new seed on the next word.
Because CONTROL[2] resets to PRBS7, selecting PRBS31 after reset costs one
word more before lock. Errors are counted while locked, including those of
the bad words that end lock. A word's errors reach the counter one cycle
after the word, and the counter saturates at 2^32 - 1. COMMAND bit 1 clears it.
To read it, read ERR_LO and then ERR_HI.

PRBS generator
--------------

The generator sends PRBS7 or PRBS31 on gen_word, 32 bits a clk500 cycle with
gen_word[0] first, from the all-ones state. It gives the same bits as
``ebetail.prbs.sequence()``, so PRBS7 begins 0000001000001100001010001111.
Setting GENERATOR[0] starts the sequence on the next cycle, and clearing it
holds gen_word at 0 and returns the register to all ones. Writing 1 to
GENERATOR[2] flips bit 0 of one word and leaves the register alone,
so a checker downstream counts exactly one error. A write to GENERATOR also
sets the enable and pattern bits, so an insert is written with both kept. A
change of pattern while enabled starts the new pattern from all ones on the
next word, because the last bits of the old pattern can be the all-zero state
of the new one (7 zeros end about one PRBS31 word in 130), from which the
generator would send zeros.

Rules
-----

* A path, trim, threshold or tap code that ends at a range limit stops the
  sequencer in FAIL with its cause in STATUS. tau and peak saturate at their
  end codes without a failure. With R and C spread together the RC that the
  tail needs lies beyond the last code at slow (code 0 gives 402 ps) and
  next to it at fast, so a correct loop can end there.
* tau adapts on the late-minus-early error correlation above, never on
  d(n-6) or d(n-7) and never on early lags alone. It decides on fixed blocks
  of samples in its own phase, never on a count of tap steps.
* ADAPT ends when every loop has held its code within its band over the
  check windows, never on a timer alone.
* The tap amplitude adapts on e(n)·sgn(f(n)) with f from d(n-3) on, never
  on d(n-2), which would set it 1.5 times too high.
* Peaking is selected by the sequencer from the sign of e(n)·d(n-1) before
  the tap adapts, because the part cannot know its corner. Benches use the
  code that the logic finds, never a code chosen for the corner.
* Calibration runs under mute, with the same offsets that mission mode keeps.

Checks
------

``make rtl`` runs tests/test_rtl.py. It builds the design in Icarus
(-g2012) and Verilator (--lint-only -Wall) with no error or warning, and
runs Yosys (read_slang, synth -top rx_logic, check -assert) with no latch and
no logic loop. A short Icarus bench checks every output in reset, clk500 at
a quarter of clk2, and the ID, a timing register, MUTE, STATUS and an
undefined address. A second one feeds lms 2,000 random words and compares
its threshold, peaking, tap and tau sums with a Python reference of the
rules above. A third drives offset_cal with set ones counts at each code and
checks that the path and each trim end on the nearer of their last two codes,
keep c on a tie and at the top, and take one step more than their bits.
Garbled sources, a missing module and a latch must fail the same checks.

tests/test_prbs_rtl.py runs the generator and the checker alone in Icarus.
The generator must match ``ebetail.prbs.sequence()`` for both patterns, with
exactly one bit flipped by an insert. The checker must lock on a clean stream
after its seed and 16 clean words, count k spread single-bit errors as
exactly k, hold lock through 3 bad words and lose it on the 4th, never lock
on all zeros, all ones or the other pattern, and relock with no error after
a pattern switch while running. A garbled or missing module must fail the
build.

The loops are checked in closed loop around the bit-by-bit model by the logic
bench (``python3 benches/logic.py bench``). Its trim_nearest_code case runs
the calibration on a table model of the muted lane with 4 mV rms of noise
(tests/cases/trim_nearest_code.json), where the path and the error slicer
must end on c + 1 and the even and odd slicers on c. Every cause that STATUS
names has a case that must stop in FAIL with that cause in the expected state:
the path or one trim beyond its DAC's reach (causes 1 to 4), a level of a 1
at 1.5 times the threshold DAC's full scale (5), no light at all (6, at the
end of PEAK), a tap demand beyond full code (7) and two time-outs (8). With
the light taken away after ready the signal-lost bit must rise in READY,
stay set when the light comes back and clear on COMMAND bit 2. A part with
no tail from h2 on, and one with a tail of -1.5% of h0 at h2, must reach
ready with tau at its reset code and the tap held at code 0 (the negative
tail) or at most 1 (no tail, where the loop dithers about its balance at 0). peak_select
checks that the peaking code after PEAK is exactly the one whose pulse has
the least abs(h1).

The tail cases replace every pulse from h2 on by an exponential (330 to
480 ps, and 440 ps at 10% of h0), and tau must end within one code of the
code whose tap wave, at its least-squares amplitude, leaves the least tail
from lag 3 on. That code is not always the one whose tau_s is nearest the
tail. tau_s is fitted to the tap's whole decay, and the tap's wave can decay
faster over its first lags, where most of its weight lies. At typical a
400 ps tail fits code 3 best, although code 2 (391 ps) is nearest.
tau_end_0 and tau_end_7 put the tail beyond the range and want the end code
exactly.

The logic bench's PRBS cases are:

* prbs7_error_count and prbs31_error_count, which flip 12 bits after ready
  and expect a count of exactly 12,
* constant_zeros and constant_ones, which feed constant words after ready
  and lock, and expect lock to drop within 16 words and never return over
  the next 2,000 words, with the counter unchanged,
* generator_prbs7 and generator_prbs31, which enable the generator through
  the host port, compare 600 words of gen_word with the recurrence and with
  ``ebetail.prbs.sequence()``, and expect an insert to flip bit 0 of exactly
  one later word,
* prbs_switch, which switches the lane from PRBS7 to PRBS31 after ready
  while the host sets CONTROL[2], and expects lock to drop, return within
  2,000 words and count 0 errors over the next 1,000 words.

The host controls have their own cases in the logic bench, all at typical on
PRBS7 with the default times. Counted in clk500 edges from the write that
restarts the sequence or clears hold, the path pins must first move on edge
2,083 to ±32, the three trims on edge 2,725 to ±16, and mute must fall on edge
3,206 (DC_WAIT, 8 and 7 steps of CAL_DWELL, and the register stages between
the host port and the pins).

* restart writes COMMAND bit 0 after ready. Mute must be asserted by the
  second edge, every code must be at its reset value by the third, STATUS
  must read DC_WAIT, and the second bring-up must reach ready with no checker
  error in 1,000 words.
* hold parks the sequencer in IDLE from the start for 6,000 cycles, longer
  than TIMEOUT, with mute and the reset codes on every edge, and sets hold
  again in the middle of ADAPT, where the codes must return to reset as after
  a restart. Each clearing of hold must reach ready with no checker error in
  500 words.
* freeze_path to freeze_tau freeze their codes from the start (the four
  calibration codes in one run, peak with tap, thr and tau alone, since a tap
  below code 4 also holds tau). Each pin must keep its reset value through
  bring-up, the run must not stop with the code's own cause, a frozen tap or
  tau must not keep ADAPT from ready, and after the freeze is cleared and the
  sequence restarted the code must move again.
* override_path to override_tau write a value 2 to 6 codes away from the code
  after ready. The code register (PATH to TAU) alone must not move the pin,
  the value must reach it on the second edge after the OVERRIDE write and hold
  for 200 edges, and after release the code must go on from it a code at a
  time, with thr tracking back toward its own code within 800 edges and the
  tap, which tracks at its slower READY step, within 8,000. peak and tau are
  overridden in their own phase too (PEAK, and ADAPT until its half), where
  their loops must move on from the written value once released.
* mute_override drives the mute pin from MUTE 0 in DC_WAIT and from MUTE 1 in
  READY. The pin must follow on the first edge after the OVERRIDE write, STATUS
  must keep its state, and on release the pin and the MUTE register must give
  back the sequencer's own mute.
* reset_mid_adapt pulses rst_n in the middle of ADAPT. Every pin must be at its
  reset value afterwards, and the second bring-up must reach ready with no
  checker error in 1,000 words.
* loop_gain_coarse_15 writes LOOP_GAIN = 0x75F5 (coarse shift 15) before
  bring-up. The case reads the tap's shift inside lms on every edge of
  ADAPT, which must be 15 in the first two quarters and the fine shift
  after them. The tap cannot step at 2^15 in the first half of ADAPT, so it
  must stay at code 0 there, and the part must still reach ready with no
  checker error in 500 words.

Three cases put a pre-cursor of 10% of h0 on every pulse, by adding a sin²
window from cursor -2 to the main cursor, so that h0 and every later cursor
keep their values. precursor_10pct_typical uses the typical file's own pulse,
precursor_10pct_tail_fast adds the 440 ps tail of tail_h2_10pct_fast, and
precursor_10pct_quiet_typical sets the noise to the plan's 2.0 mV rms. Each
must reach ready with no checker error in 1,000 words and an open model eye
at the settled codes (noise-free, PRBS7). The tap must end within 4 codes of
its least-squares fit at the tau and peak that the part settles on. Without a
pre-cursor the tap ends within 2.2 codes of that fit on these files, so 4
codes covers the loop's dither and still catches a tap a quarter off a small
fit. The quiet case is a listed miss, because there the two levels of a 1
that the pre-cursor makes no longer overlap and the tap ends 7 codes above
its fit.


Timing constraints
------------------

The flow must time both clocks, so its SDC (flow/rx_logic.sdc, in ps and fF)
declares clk2 on its port with a 500 ps period and clk500 as a clock generated
on the divider's clk500 flop (``divider.clk500*/QN`` after synthesis, inverted,
because the kit's flops give only QN), from clk2 with a division of 4.
Declared that way, every path from the capture banks to the gearbox is a clk2
to clk500 path, and the whole 500 MHz domain is timed. Declared as a clock on
a net, or not at all, the 500 MHz domain would be unconstrained and its slack
rows would pass with nothing checked, so the flow bench prints the counts of
unconstrained endpoints and unclocked registers, and no slack unless both are
0. The clk500 port carries a clock forwarded from the same flop, which has no
data check of its own and is counted apart.

The gearbox reads bank_hold and banks 1 to 3, and none of them loads on the
clk2 edge that raises clk500 (Capture and words), so the SDC takes the hold
launch of those paths one clk2 period later. Setup keeps its one clk2 period,
which bank 3 needs.

The hand-off to the lane follows the demultiplexer's timing: d and e change
250 ± 50 ps after the rising edge of clk2, so their input delay is 300 ps at
most and 200 ps at least against clk2. The codes, mute and the words leave
from clk500 flops, and the host port arrives on clk500, so their output and
input delays are set against clk500 (400 ps of its period outside, and the
host's inputs at least 50 ps after its edge). rst_n is asynchronous and
keeps a bound of one clk2 period to the reset synchronisers, with no hold
check. A 5% derate applies, early and late. The timing of the routed design
at the kit's slow and fast libraries is in the datasheet (Receive logic on
ASAP7).
