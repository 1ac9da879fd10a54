Design notes
============

Each failure met while designing the lane, with its cause and the fix. Figures
are from schematic simulation unless a note says otherwise.

Front end
---------

TIA damping load
   A diode-connected inverter on the TIA output, meant to damp the bondwire
   resonance, lowered the loop gain and left a mid-band droop (r1 at 62%).
   Extra input capacitance made the droop and h1 worse. Both were dropped.

Bondwire ringing at the slicer input
   The first lane's pulse rang at close to one UI period after the main
   cursor (h2 -5.9%, h3 -1.4% of h0, ringing about a fitted decay of -6.2% at
   typical). The 1 nH bondwire resonates with the 150 fF junction near 13 GHz,
   where the TIA transimpedance rose 6.7 dB at typical and 8.6 dB at fast. A
   resistive TIA input beside the pad capacitance cannot bring the Q of that
   third-order network below about 2.5, and the CTLE shelf, still 6 to 9 dB up
   at 14 GHz, passed the ring to the slicer. A 50 ohm resistor between the pad
   and the TIA gates now forms a damping RC with the gate capacitance. A 30 ohm
   resistor left -3.2% at slow, no resistor -3.8%, and an RC snubber at the
   pad slowed the pulse to an h1 of 12 to 22%.

CTLE undershoot at h2
   The degeneration capacitors (80 to 160 fF on 950 ohm) put the zero at 1 to
   2 GHz, and the long high-pass differentiated the knee of the pulse into an
   h2 of -3 to -11%. The codes now step 40, 50, 58 and 68 fF.

TIA speed at slow once damped
   The damping resistor lowers the loop bandwidth, and slow h1 stayed at 8% at
   the useful peaking codes. The feedback resistor went from 870 to 750 ohm,
   which costs about 14% of the transimpedance.

Noise of the damping resistor
   The damping resistor's noise sits at the TIA gate and is amplified by the
   noise gain. It is 3.8 mV of the 5.5 mV at the slicer input at slow, peak
   code 3, and the slicer-input noise rose by 0.5 to 0.75 mV at every corner.
   This is not fixed. 20 fF on the CTLE or gain-stage outputs takes about
   0.7 mV off but raises slow h1 by 3.5 to 5%.

DC restore sink at zero light
   The error amplifier drove the sink gate directly, so the sink stayed at
   12 µA with no light and saturated at 200 µA at slow. A PMOS driver into a
   2-fin diode mirrored 1:8 into the sink, with the balance point set by the
   driver's fin ratio, fixed both.

DC restore noise
   The 1:N sink mirror multiplied the driver's noise and raised the
   input-referred noise to 0.81 µA. A 5 kΩ / 8 pF filter on the mirror gate and
   fewer sink fins brought it to 0.58 µA at typical.

DC restore loop bandwidth over corners
   The loop's unity-gain frequency spreads 2.9 to 1 (RC 1.8 to 1, and the
   subthreshold gm drops when hot), so 200 to 500 kHz cannot hold at all three
   corners. Slow was kept at 218 kHz so that it settles inside the 4 µs wait,
   and fast sits at 635 kHz with 77° of phase margin. This stays open.

Operating point of the TIA at fast
   The TIA bench's operating point failed at fast (NaN from the device model in
   the first Newton steps). A nodeset of about 0.35 V on the TIA nodes fixed it.

Linear chain
------------

Path DAC current
   With a 140 to 250 Ω CTLE load, ±100 mV needs 0.4 to 0.7 mA of sink-only
   current. Push-pull cells into a 250 Ω load give ±108 mV for 0.2 mA.

Path DAC range at fast
   The unit current came from nbias, which does not follow the resistors, so
   full code gave ±98 mV at the gain-stage input at fast against about 50 mV
   sigma of CTLE tail mismatch, and 2 of 20 offset seeds ended at the path
   limit (design review 36). The unit current is now 0.8 of a PMOS diode's
   voltage, the CTLE's own drop reference, held across a resistor of the
   loads' kind by a small loop, and full code gives ±200, ±195 and ±197 mV
   (typical, slow, fast). At slow full code leaves about 0.14 V above the
   pushed output, room for one switch, so each bit steers its sources
   straight into outp or outn through a gate of its own, and the pull side
   keeps its bit and sign switches as NMOS. The range costs 0.50 mA at full
   code against the 0.4 mA of the block budget, 0.08 mA of it in the
   reference, loop and bias diodes.

Path staircase at fast
   With the new DAC the path staircase of the block simulations stopped at
   fast with 'timestep too small' at the bias reference's drain, at the
   change from code +63 to -0, where every bit and the sign switch at once,
   at largest steps of 60, 30 and 15 ps. Slower code edges (100 ps) stopped
   it at the first change, and a 50 fF capacitor on the node did not help.
   The bits now change 20 ps apart, and the same deck runs at 60 ps.

Output common mode over corners
   With tails copied from nbias, the CTLE output sat at 0.39 V at slow and
   0.52 V at fast, because resistor spread moves the load drop. The CTLE and
   the gain stage each got a small common-mode loop that holds the drop at
   about 0.25 V, which also keeps the gain from drifting with the resistors.

Bias mirror chain
   nbias made through a chain of mirrors was 15% low at slow because the
   mirrors sat at different drain voltages. nbias is now the gate of the
   reference diode itself.

Leaking DAC switches
   slvt steering switches leaked when hot and made the smallest path DAC steps
   30% too large at slow. They are lvt now.

CTLE overshoot
   The first peaking codes put the zero near 1.5 GHz and drove the later
   post-cursors negative. The gain stage was cut from 3.5 to 2.0 mA, which
   halves its input capacitance and raises the CTLE output pole, and the codes
   were chosen again for post-cursor ISI instead of peak boost.

CTLE tails in triode at a crossing
   At ss, 100 °C, 0.665 V with R and C -15% the CTLE's loop raised its
   current to 1.1 mA a side and vcm fell to 0.40 V, so the tails sat at
   0.115 V and their 175 Ω lay across the degeneration. Every peaking code
   then did little (h1 19 to 16% of h0). The input pair now runs at half the
   current density, 400 fins, which leaves the tails 0.16 V and 340 Ω.

CTLE zero below the photodiode pole
   With 70 to 118 fF of degeneration capacitance and no series resistor the
   zero sat under the photodiode's 4.6 GHz pole, and R and C +15% moved it
   lower, so at slow h2 fell to -3 to -9% of h0 while h1 was still positive.
   A resistor in series with the capacitor, to limit the boost above Nyquist,
   made h2 worse (-5.5% at an h1 of +1.9%). The codes now step 48, 60, 76 and
   88 fF with no series resistor, and 10 fF on each output puts the load pole
   at 14 GHz (12.7 at slow, 15.9 at fast), which does the limiting.

Pulses under the draw at path code 0
   Front-end pulses run under the mismatch draw at path code 0 gave h0 of 16
   to 27 mV, because the CTLE's offset drives the gain stage and summer out
   of range. A pulse under a draw needs that draw's nulling path code first.

Gain stage drop reference
   The gain stage's load drop came from a PMOS diode through a divider and a
   4-fin amplifier pair, eight devices each worth 8 to 16 mV of drop for 15 mV
   of threshold. The tail's gate now sits at 0.8 of the stage's own averaged
   output, so one device decides the drop (12 to 14.6 mV for 15 mV) and the
   gain moves about 2%, because the loop changes the current and not the
   load. A loop with one sensing pair for each output starved its 2-fin lvt
   mirror at slow and settled at a second operating point with the output at
   0.50 V, and its tail nodes followed the higher input, so the output common
   mode fell 14 mV at 190 mV of swing. With the gate at the whole output
   common mode the outputs sat at the tail's own gate voltage (0.37 V), hence
   the 0.8 divider.

Gain stage at high input common mode
   Under the 0.41 V output at slow an slvt pair neared triode with 0.52 V at
   its input and the gain fell to 2.55. An lvt pair, whose tail node sits
   about 70 mV lower, gives 3.30 there, and 450 Ω loads at a lower current
   density give 3.53 at slow with 23 GHz of bandwidth.

Summer and IIR tap
------------------

Summer tail bias
   A local NMOS mirror into an NMOS diode could not source current, so the
   summer had no tail current. The tails now sit on nbias directly.

Tap DAC reference
   A shared 2.5 µA-a-fin reference in weak inversion gave about 35% sigma on
   the whole tap DAC, and one seed halved the full step. Each unit now has its
   own source resistor on nbias, which brings the spread to about 3%.

Summer gain under its common-mode loop
   The tap's row is judged on its cursor h2 (design review 34), so the
   transconductor now runs at 0.7 mA a side, and the summer's outputs carry
   about 2 mA a side. PMOS sources on the outputs, set by a loop, carry the
   part above what the loads may drop. With the loop in, the summer's gain at
   typical fell from 1.02 to 0.91 (summer block bench), because the PMOS
   sources and the larger transconductor's drains add their output
   resistance across the loads. At slow, with the output held at 0.71 vdd,
   the PMOS sources had under 0.19 V and the gain fell to 0.83. The loads
   went from 185 to 150 Ω and the summer's tails from 1.25 to 1.0 mA, so the
   PMOS sources carry less, and the degeneration from 300 to 180 Ω. The gain
   is now 1.01, 0.89 and 1.04 (typical, slow, fast), and the tap's
   degeneration went to 110 Ω to keep its range in the smaller loads.

Trim step against the slicer's input common mode
   The loop first held the summer's output at 0.65 vdd, the static common
   mode of the slicers' reference nodes. The loop's amplifier carries about
   21 mV sigma of offset, and under the lane's draw the output sat 30 mV low
   (0.424 V at typical, 0.449 V at fast). At fast the block simulations then
   stopped: the even slicer's tracked anchors sat up to 1.2 mV off the fit
   against refp - refn, and its trim moved the threshold by 1.68 times the
   step on refp - refn. Tracking the same slicer at 0.478, 0.486, 0.493 and
   0.500 V gave 1.35, 1.29, 1.22 and 1.16 times, with the fit within its
   0.5 mV from 0.486 V on, and a 1 ps tracking step left the anchors as far
   off as 1.5 ps. In the offset bench at typical the trim steps over the
   seeds ran from 3.8 mV at 0.50 V to 8.8 mV at 0.43 V. The trim step equals
   the step on the reference nodes near 0.70 vdd, so the loop now holds
   0.71 vdd.

Steering feedthrough of the tap
   With the larger transconductor, one even decision at tap code 0 moved the
   slicer input by +0.39 and -0.15 mV at fast, the steering gates' edges
   coupled into the RC nodes. In the lane's tracking under mute the odd
   slicer then never settled about its threshold, because every decision of
   the even and odd slicers kicked the input. A 32-fin device with drain and
   source on the opposite RC node, on each steering gate, cancels the kick
   to 0.3 µV, and the same lane run then tracked every slicer.

Tau trim range at slow
   R and C both +15% make the RC 1.32 of nominal, so the 0.70 to 1.40 trim
   reaches no closer than 402 ps (code 0, -8.6%). The ±6% aim of the plan
   cannot hold at slow with this range. It stays open, and the logic must let
   tau rest at its end code.

Summer gain under the loop's offset
   The loop's amplifier offset lifted some seeds' output 45 to 60 mV above
   0.71 vdd, and the PMOS sources, carrying 0.6 to 0.9 mA at under 0.1 V,
   loaded the outputs: gain 0.69 at slow on seed 112 (design review 51). A
   PMOS source's conductance stays near I/1 V even in weak inversion (1.24,
   0.76 and 0.63 mS at 0.6 mA with 200, 600 and 1,500 fins), so only less
   current in it helps. The tails now run over 130 Ω each at a quarter of
   nbias's current density, so their current goes as T/R. Degenerating the
   loop's 2-fin lvt mirror starved it at slow (output 0.52 V, gain 0.71), and
   600-fin sources with the old amplifier left the output at 0.511 V; a 4-fin
   slvt mirror over 5 kΩ holds both. Cross-coupled PMOS gate drive narrowed
   the slow spread and widened fast to 1.30, so it was dropped.

Tap range compressed by low degeneration
   20 Ω of transconductor degeneration with 70-fin tails raised the settled
   step by 60%, yet h2 at full code fell to 11.2 mV at typical, because the
   pulse starts from both decisions at 0, where one input is nearly off.
   110-fin tails with 70 Ω bring h2 to 0.125 of the settled step at full code
   and 0.177 at code 16.

Tap RC hung from vdd
   With the RC returned straight to vdd the transconductor gates sat at vdd
   at rest and its inputs neared triode, and the summer's gain fell 5 to 11%
   at slow. A 180 Ω resistor above the RC, carrying the whole DAC current,
   leaves a 2.7% loss, which comes from the extra tail current that the
   summer's PMOS sources now carry.

Tap rest current against the summer's gain
   The larger tap pulls about 1 mA from each summer output at rest, 0.3 mA
   more than the summer was sized for, and that current lands in the summer's
   PMOS sources. On the first merged front end the summer's gain over the
   offset seeds fell to 0.854 at slow (seeds whose loop offset lifted their
   common mode 35 to 42 mV), and raising the tap's tail current for more h2
   would have cost more. The summer's loop amplifier now runs on a 1-fin tail,
   which leaves the worst seeds 35 mV high instead of 42, its reference sits
   at 0.71 vdd, and its degeneration is 148 Ω.

Row 4 against the largest h0
   Taken against the largest h0 of 22 parts, row 4 read 11.29% at slow on the
   merged front end (h0 170 mV on seed 106, whose slow response selects
   peaking code 3, against 138 mV with no draw), because the gain stage's 3.5
   and the CTLE's peaking raised h0 while the tap's h2 rests on one input of
   its transconductor at full code, degenerated by its tail in triode. More
   DAC current, a larger RC resistor or less degeneration moved h2 by under
   2%, and rvt tails gained h2 at slow but lost a fifth of their current at
   fast (8.76% there). 0.4 pF on each transconductor source takes the tail's
   resistance out of the pulse and gave 13.75% at slow and 14.63% at fast
   (tap bench, signoff sim on commit efc3e76), with no more rest current. The
   tap's own h1 at full code rose with it, to 3.3% of h0 at slow and 7.4% at
   fast, a tenth of that at the trained codes.

Tap bench settled tables
   The 16 decks of the 128-code settled tables (24 copies of the 520-device
   tap and the summer, one operating point each) took 90 to 200 CPU s each at
   fast through dynamic gmin stepping, 948 s in all. They now start at source
   stepping, which found the same levels within 0.07 mV at a sixth of the
   CPU, with the former starts behind it.

Tap pole read at full code
   The tap bench read each tau code's pole with the DAC at full code. At slow
   code 3 read 440 ps where the pulse's tail gave 600 ps, because with both
   decisions on one side that side's input is nearly off and the tail's AC
   reaches the RC node through its gate. The bench then chose tau code 3 and
   the range fell to 12.06%. The pole is now read at code 32, within 3% of the
   pulse.

Slicer
------

Latch hysteresis
   A NAND SR latch placed directly on the StrongARM's latch nodes gave ±14 mV
   of hysteresis, because its gate load depended on the last decision.
   Inverter buffers between the latch nodes and the output latch removed it.

Late trim current
   Steering gated by a NAND of the clock and the sign opened after the x nodes
   had already fallen, so the trim did nothing. The steering is now gated by
   the clock directly.

Trim sink switching
   Clock gating on the drain side kicked charge into x when the first code bit
   switched on, and on the source side it dropped about 5 kΩ a fin. A steering
   device with a dump that keeps the array running from vdd during reset
   replaced both. A capacitor DAC on the x nodes and resistor DACs were tried
   and dropped (non-monotonic at 0.52 V common mode, or too slow, or too much
   current).

Threshold switch loading
   The threshold switches loaded xn only and gave a 24 mV systematic offset. A
   32-fin dummy on xp balances them.

Trim array gate kick
   The unit drains kicked the array gate from 0.45 to 0.35 V. 20 fF on each
   gate and RC isolation from nbias hold it.

Slow output latch
   A NOR SR latch gave 74 ps from clock to q. A driven output latch with a weak
   keeper gives 36.7 ps at typical and 47 ps at slow.

Trim gain over corners
   The current-injection trim's gain moved about four times from slow to fast
   and expanded with code (1.3 mV a code near zero, 98 mV at full code at
   typical), so the ±124 mV range was missed at typical and fast, and the
   threshold DAC gave only 78 mV at code 63 at fast. More unit current helped
   less and less (2.7 times the current gave 1.8 times the range). Trim and
   threshold now come from a second input pair, a copy of the main pair on the
   same x nodes and clocked tail, whose gates sit on two nodes set by resistor
   DACs. The decision falls where the two pairs' inputs cancel, so a code moves
   the threshold by a resistor ratio times vdd, converted by a matched pair.
   The trim reaches ±132 to ±210 mV with steps of 3.8 to 7.6 mV, and the
   threshold 178 to 272 mV at code 63, over the three corners. The clocked
   steering arrays are gone, so the clock load fell from 5.3 to 1.3 fF and
   clock to q at 10 mV is 35.5 ps at slow.

Reference common mode of the trim pair
   With the DAC nodes centred by a divider at 0.643 vdd, the trim's reach was
   132 mV at typical but 110 mV at slow, and 72 mV with the input common mode
   70 mV above the references, because the pair at the higher common mode takes
   the shared tail. Half of each DAC node's conductance now comes from inp and
   inn, so the references carry the input common mode. The reach still falls
   with a higher input common mode (211 mV at 0.38 V and 84 mV at 0.52 V, slow),
   so the summer's output common mode matters. This stays open.

Tracking loop of the slicer bench
   The bench finds each code's decision threshold with a bang-bang loop at its
   boundary. Its coarse step first decayed before the new code's threshold was
   reached, a pulse source of zero width held the coarse step on for good
   (ngspice reads a zero width as the stop time), and the operating point was
   singular with the integrator running. The coarse step is now tied to each
   code change with a feed-forward of about one DAC step, every pulse has a
   1 ps width, and the loop starts 1 ps after the operating point.

Slicer integration too short
   The first StrongARM's x nodes discharged in about 5 ps, so its pairs
   averaged their channel noise over a short window (3.83 mV rms at slow).
   1 fF on each x node, 18-fin pairs on a 16-fin tail and a 12-fin lvt latch
   stretch the window to 11 ps at slow and give 2.42 mV. With 1.2 to 1.5 fF and
   a 6 to 8-fin slvt latch the latch's gm never rose clearly above the input
   pair's near balance, and the noise estimate's window jumped from 14 to 50
   ps between trim codes.

Slicer latch reset
   With the larger latch and buffers, the 3-fin reset on the latch nodes left
   a trace of the last decision, and the slow tracking runs cycled over six
   clocks at trim codes -27 and -31 instead of settling. A 5-fin reset clears
   it. The x nodes' 3-fin reset left 2.4 to 3.2 mV between them 10 ps before
   the next edge with 1 fF on them, and 4 fins bring it to 0.85 mV. The
   output buffers and drivers were sized up by about 5 ps to pay for the
   longer integration.

Clocks and demultiplexers
-------------------------

Odd bits one place off at slow
   The demultiplexer's load mux took ph0 and ph2 directly, and had to swing
   back within about 14 ps of the next ckd edge after the last even load. 31
   bits were wrong at slow. A registered enable (ph3 sampled on each
   demultiplexer's own clock) fixed the alignment.

Late ph3 at slow
   ph3 came 54 ps after ckdb, through three inverters from the later latch
   node and a heavy load, and 31 bits were still wrong at slow. ph3 now comes
   from the slave latch node through two inverters.

Slow clock edges
   The cke and cko drivers gave an 18.8 ps rise at slow. They were enlarged to
   24 and 12 fins (13.2 ps at slow).

Receive logic
-------------

tau on d(n-5) ran to an end code
   With the tap amplitude at its sign-sign balance on the filtered decisions,
   the tap's fit to the tail is centred about 6 UI after the decision. A tap
   whose tau is too long then leaves tail before that centre and takes too
   much after it, so e(n)·d(n-5), read before the centre, is positive feedback.
   On the model with a 440 ps tail the lag-5 loop went from code 3 to 7. tau
   now adapts on the error at lags 8 to 11 less 5/8 of that at lags 3 to 5
   (lags 6 and 7 left out for PRBS7's pairing). This changed the plan's rule
   and was read again independently (see the design review, findings 19 to 25).

tau settled anywhere within two codes
   With the tap's coarse step to the end, a block of eight tap steps near the
   fit held about 500 tau samples, and a 480 ps tail ended on codes 3 to 6 over
   runs. The tap's step grows during ADAPT (2^2 net samples in the first half,
   2^3 to three quarters, 2^4 after), so the late tau decisions average more.

tau decisions close to coin flips
   With one decision every eight tap steps, a decision near the target held
   128 to 2,048 samples, while a one-code error moves a sample's mean by about
   1% of its spread. tau now has a phase of its own from a quarter of
   ADAPT_TIME, uses every even position with d(n) = 1 and decides on blocks
   of 2,048 samples, the first three on the sign and later ones only outside
   a dead band of 1.5 standard deviations. The late lags are 8, 9, 11, 13, 15,
   17, 18 and 19 against 3/4 of lags 3 to 5, because on PRBS7 with d(n) = 1
   lag 10 is tied to lag 29, 12 to 14 and 16 to 31. ADAPT_TIME went from 2000
   to 3600 cycles, so ready comes at 14.8 µs.

ADAPT ended on a slow tap, not a balanced one
   The end rule compared the mean tap code of two windows, which a tap 25%
   below its balance passed because it moved slowly. ADAPT now ends on the
   tap's own sum over two 512-cycle windows (within two standard deviations),
   the threshold's means and tau holding.

Ready on a climbing tap and a wandering tau
   ready took the end of ADAPT_TIME with a balanced tap sum, which a tap
   climbing at a few codes a microsecond passed, and tau and the tap kept
   moving after ready. ready now needs every loop to hold its code within a
   band over two 512-cycle windows. With tau still deciding to the end of
   ADAPT, the first version timed out at typical on PRBS31, on a 330 ps tail
   and on the tau_end_0 case: tau's dead band of 1.5 standard deviations lets
   it step on about one block in eight by chance, and each step moved the
   tap's balance by about four codes, so the tap band failed at 16.1 µs and a
   tau step failed the band at 17.1 µs. tau now runs from a quarter to three
   quarters of ADAPT_TIME and holds after that and in READY, and the tap band
   looks two windows back instead of four. Every earlier logic-bench case then
   reached ready again, at 15.1 to 16.1 µs, but training on the model at
   typical with seeds 101 to 115 timed out in 3 of 15 runs: at the fine step
   of 2^4 net samples the tap walks three codes either side of its balance
   within a few microseconds, because one tap code is about 0.1% of h0 at h2
   and moves the mean of e(n)·sgn(f(n)) by only a few percent of a sample.
   The fine step is now 2^5 (seeds 101 to 120 then reached ready at typical
   in 20 of 20 runs). converge_us, taken from the trace over the 20 µs after
   ready, still came at 27.6 µs at fast, because at 2^5 the tracking tap
   wandered from 19 to 25 about 22. In READY the tap now steps at its own
   rate (LOOP_GAIN [15:12]), since there it only has to follow slow drift. At
   2^6 net samples converge_us came at 12.78, 12.78 and 14.15 µs (typical,
   slow, fast, seed 1), but over seeds 101 to 120 one fast run still
   converged at 24.91 µs, and one at h0 scaled to 85 mV at 23.53 µs. At 2^7
   both came within 12.8 µs. The released tap of the override_tap case then
   took 826 edges to make its first step, beyond the case's 800, so the case
   now watches the tap for 8,000 edges after release.

A frozen threshold failed on the loss-of-signal floor
   The floor was judged on the threshold code whatever held it, so a
   threshold frozen at its reset code 0 stopped bring-up in FAIL with cause 6
   at the end of PEAK (logic-bench case freeze_thr), while a frozen code must
   never fail. A frozen or overridden threshold is no longer judged against
   the floor.

Generator dead after a pattern switch
   Switched from PRBS31 to PRBS7 while enabled, the generator took the last 7
   bits sent as its PRBS7 state, and the 7th PRBS31 word from all ones ends
   in 7 zeros, so it sent zeros from then on. A change of pattern now starts
   the new pattern from all ones.

Signal lost after a low threshold was released
   With the threshold overridden to code 3 after ready and released, the loop
   climbed back through THR_FLOOR and set the sticky bit with the light on.
   The floor is now judged only when the threshold has run free for 256
   cycles.

Pulse bits beside level bits in CONTROL
   restart, the counter clear and the signal-lost clear were write-1 bits of
   CONTROL, whose every write also set hold, the checker's pattern and track.
   A host that wrote 0x0008 to clear the counter on a PRBS31 link switched
   the checker to PRBS7, and a restart written alone cleared track. The
   pulses now have a write-only COMMAND register (0x1A).

No-tail case too strict
   The first no-tail case wanted the tap to rest on code 0. With no tail the
   tap's balance is code 0 itself, so the sign-sign loop dithers between 0
   and 1 and held 1 most often. The case now accepts a tap of at most 1 there,
   and still wants exactly 0 for the negative tail, whose balance lies below
   0.

Tail case against the tau table
   On the parameter files of the front end of 4b0ced5, the 400 ps tail under
   PRBS31 at typical left tau at 4, two codes above code 2, whose tau_s of
   391 ps is the nearest. The tap's wave there decays faster over its first
   lags than the time constant fitted to its whole decay (about 413 ps
   against 439 ps at code 3), so on the model a 400 ps tail is best cancelled
   at code 3. The fit leaves 0.050 mV rms from lag 3 on at code 3, 0.093 mV at
   code 2 and 0.129 mV at code 4, and the noise-free PRBS7 eye is 145.5 mV at
   code 3 against 145.1 mV at codes 2 and 4. The tau regressor balances
   between codes 2 and 3 on both patterns (mean block sums of +2,209 and -391
   on PRBS31 against a spread of about 2,250), and over 16 seeds tau ended on
   codes 2, 3 and 4 in 5, 9 and 2 runs on PRBS31 and in 7, 8 and 1 on PRBS7.
   The 4 of seed 1 is the loop's spread under its dead band, not a bias of
   PRBS31. The tail cases now expect tau within one code of the code whose
   tap wave fits the tail best in least squares.

Unpacked array parameters in Icarus
   Icarus 13 refuses an unpacked-array localparam, so the lag table of the tau
   regressor is a function with a case statement.

Peaking ended on a random neighbour
   The peaking walk dithers between the two codes around h1 = 0. Each code now
   keeps the size of its last block's sum, and the code with the smallest one
   is applied at the end of PEAK.

Tap ran to full code in Icarus
   Icarus 13 computed $countones inside an always_ff expression wrongly, so the
   tap's net count was wrong on nearly every word. The counts are now a loop
   function, and the RTL test compares every loop's sums with a Python
   reference on 2,000 random words.

Divider read its own clock
   The divider's feedback read the clk500 net, so the whole clock tree sat in
   a data path (-1.6 ns in a pre-layout timing check). clk500 now comes from a
   flop of its own, and the count flop is held inverted so that synthesis
   cannot merge the two.

Deep paths on clk500
   The tau sum, the peaking choice and the end of a calibration step each took
   a whole cycle and more. Each is now registered or pipelined.

Host writes lost after reset
   The clk500 domain leaves reset through its synchroniser, so writes in the
   first cycles after reset release are lost. The logic bench waits 32 clk2
   cycles and reads the ID register before its first write.

Logic bench speed
   Reading eleven handles and awaiting two triggers a clk2 cycle cost about
   550 µs of cocotb time a cycle. A bench top with two output buses and 250 ps
   delays on the inputs needs one read, one write and one trigger a cycle. A
   further 12 CPU s a run went to pytest's assertion rewriting of numpy and
   scipy under cocotb, which is turned off.

PRBS checker counted each error three times and locked on zeros
   The first checker applied the generator's recurrence to the received bits,
   so one bit error broke it at n, n + 6 and n + 7 (PRBS7), and an all-zero
   stream obeys the recurrence and locked. The checker now seeds a reference
   generator from the stream, compares later words with the reference alone
   and refuses an all-zero seed. Each error is counted once, and the logic
   bench's constant_zeros case, which the old checker failed with lock on
   every read, passes.

Logic layout
------------

Tree builder crash on the word clock
   The first SDC put clk500's generated clock on the inverter that follows
   the divider's flop (the kit's flops give only QN). The flow clones clock
   inverters next to their registers before it builds the tree, and with
   both library corners loaded the tree builder then crashed (signal 11 in
   its fanout check). With one corner, or with no generated clock, it ran.
   The clock now sits on the flop's QN with -invert, and the tree is built
   from there.

Corner report with globals
   The first corner report ran inside the flow's final-report step, where
   its procedure's global variables did not exist, so the report stopped and
   the flow failed after routing (the flow fault's first run, 38 minutes in).
   The report now runs in its own OpenROAD session after the flow, and counts
   without globals.

The word clock's port untimed
   The corner report first counted one unconstrained endpoint, the clk500
   output port, which carries the clock itself. The SDC now creates a clock
   forwarded to that port, and the report counts such ports apart from the
   data endpoints, of which none is untimed.

Hold misses at fast from a mixed latency
   With both corners in one session, OpenSTA gave the divided clock the slow
   corner's latency up to its divider at the fast corner too. On the first
   routed layout the flow's final report gave -2.5 ps of setup on a clk2 to
   clk500 path and -30.9 ps of hold, while the same layout timed one corner
   at a time met setup by 67.0 and 204.9 ps and hold by 44.5 and 16.9 ps
   (slow, fast). The corner figures are now taken after the flow in one
   session a corner, with only that corner's libraries loaded, on the flow's
   final layout and extraction.

Hold buffers on the bank-to-word paths
   Timed by default, the hold check from the capture banks to the gearbox
   took the clk2 edge that raises clk500, where clk500's tree arrives about
   270 ps after clk2's, and the flow put 916 hold buffers on those 48 paths.
   No bank that the gearbox reads loads on that edge (rx_capture.sv), so the
   SDC now moves their hold launch one clk2 period later. The flow then
   inserts no hold buffer, and the worst hold slack is 44.0 ps at slow and
   16.4 ps at fast (flow/run by hand on commit 8993ceb).

Model
-----

Slow word step
   The model's word() first took 372 µs. The pulse part is now precomputed for
   the pattern and the tap history is one matrix product, 55 to 65 µs a word.

Tap halves swapped
   The even and odd halves of the tap were swapped whenever the count of tap
   lags was odd. A test now fails without the fix.

Bathtub
   The first bathtub took 6 s a corner and placed its edges up to 0.008 UI off
   a side. The ISI distribution is now folded on a grid that reaches one bin a
   cursor past the ISI's reach and checked to sum to 1, and a binomial case
   agrees with the closed form within 0.1%.

Slicer noise left out of the opening
   The model's 1e-12 opening took its noise from the front end's .noise with
   the clocks still, so the StrongARM added nothing, and the tap sat at code 0.
   Counted now (the slicer's channel noise while its pairs integrate, and its
   reference nodes), the slicer alone gives 3.22, 3.83 and 2.95 mV rms at
   typical, slow and fast, against 4.47 mV from the front end at its trained
   codes at slow, and the slow opening fell from 0.346 UI to 0 (model bench,
   ``signoff sim`` at slow on commit 8f8bdb6). The x nodes of the first slicer
   discharge in about 5 ps, so its pairs integrate for a short time, beside a
   trim pair as noisy as the input pair.

Benches and tools
-----------------

Photodiode model noise
   The photodiode's 1 kΩ filter resistors are a modelling device, but ngspice
   counted their thermal noise at the TIA input. They are marked noiseless.

Noise with saved vectors
   A .noise analysis in a deck whose .save names only transient nodes saves
   nothing for the noise, and ngspice stops with an error. The lane bench runs
   its noise in a deck of its own.

Stand-in digital blocks
   The behavioural stand-ins for the divider and demultiplexers (XSPICE
   flip-flops behind ADC bridges) kept the lane's transient from converging
   once the clocks ran, and one run spent 900 s before it aborted. The
   stand-ins served the front end, the slicer and the tap benches, and the
   clocked lane was closed on the transistor blocks instead.

Operating point of the lane
   The lane's pulse deck at 60 µA OMA stopped at its first time point with NaN
   at iref, the TIA and the DC restore: the device model gave NaN in the first
   Newton steps and neither gmin nor source stepping recovered. Nodesets on the
   front end fixed that deck but broke the same deck at typical, and which
   start converged moved with the corner and the light level. The lane bench
   now seeds its first deck with nodesets on the front end and the DC restore,
   seeds every later deck with the whole operating point under mute, starts
   with gmin stepping (noopiter), and retries only a failed operating point
   with other start options, in a fixed order, logging each attempt. Over the
   three corners at 60 and 100 µA, 24 of 25 decks converged on the first
   option and one on the second.

Channel bench supply
   signoff refused the channel rows because the channel deck never used the
   corner's vdd. The bench photodiode now draws its current from a cathode
   node that the benches bias from the supply, as a real photodiode's cathode
   is, and its junction capacitance returns there.

Raw file check
   The raw reader first looked for the binary marker in the first 100 kB only.
   The lane's operating point saves every node, so its header is longer than
   that and a good file was refused. The reader now checks the whole file and
   refuses a file that ends inside its data.

Noise at the slicer input
   The whole lane's .noise at typical gives 5.0 mV rms at the slicer input,
   against the 2.0 mV that the plan budgets at slow. The TIA's devices and
   feedback resistor, the coupling block's series switches, the DC restore
   sink and the CTLE give most of it. After the TIA damping change the block
   simulations under the mismatch draw give 4.6 to 5.0 mV at the logic's
   peaking codes. The model bench's 1e-12 opening at slow is 0.243 UI with
   that noise, so the row holds, but the budget does not. This stays open.

Model bench: tap code at typical
   In the sign-off run the logic settled the tap at 96 at typical, where the
   model's best-eye sweep gives 107, and at 73 at slow against 69. The plan
   wants the two within two codes. The tap's sign-sign balance on the
   filtered decisions is not the best eye when the pulse has a negative
   ringing lobe about its decay (-4.8% of h0 at typical). This stays open.

Tap range at fast
   On the block-simulated fast corner the tap's full code was only a little
   above what the tail needs: bring-up settled at 112 to 114 of 127, and the
   logic-bench case that rests tau on code 7 with a longer tail asked for
   more than full code and stopped in FAIL, which is the logic's rule. The
   cause was a tap sized on its settled step rather than its cursor h2, at
   about a fifth of the range the plan asks for. The tap now reaches 13.7% of
   h0 at h2 at fast (Summer and IIR tap).

Operating points in a control loop
   The path DAC's transfer was first taken as 128 operating points in one
   control loop, and each needed gmin stepping (about 10 s a point), and a .dc
   sweep needed gmin or source stepping at nearly every code. The block
   simulations now step the codes through one slow transient and read each
   settled value at the end of its dwell.

Slicers in the DC decks
   The slicers' latches made the DC decks hard to converge and add nothing at
   DC, where their inputs are gates. The DC decks leave the slicers and the
   clock buffer out.

A node named like a control block
   A deck whose text held ".control" anywhere was run without a raw file, and
   the node v(xdcr.control) in a .nodeset matched. ngspice then ran nothing.
   Every deck is now run with -r.

Time step at the bias reference
   Transients with a largest step of 4 to 5 ps, or a 1 ps print step, stopped
   with "timestep too small" at xbias.dref. Every transient uses a 0.5 ps
   print step, and a run that stops this way is retried with half its largest
   step, twice at most, each retry listed in the parameter file.

Tracking loop of the block simulations
   The slicer tables first had plateaus (code 2 reading as code 1), and slow
   failed at codes -21 to -31, because the first decision after a code change
   still saw the old code and the loop could travel only 13 mV where a carry
   moves the threshold by up to 28 mV. Each code now starts with one cycle
   that does not move the input, then halves a 20 mV step each cycle. One
   deck for all four loops was too slow, so each slicer has its own deck
   behind its own copy of the clock buffer, under the same draw.

Path DAC far from linear
   Under the mismatch draw the path DAC moves the slicer input 2.06 mV a code
   near zero and -318 mV at code -63. A code set from one probed step is
   wrong, so the model takes the whole table and the logic searches on it.

Cost of the lane transient
   The PRBS7 lane deck costs about 100 CPU s a simulated ns on a lightly
   loaded machine and about 170 on a loaded one (1,530 BSIM-CMG devices), so
   a lane run with its block simulations takes about an hour of CPU, against
   the 560 s of the plan. The mismatch draw is not the cause. This stays
   open.


Cheaper lane decks
   The lane bench ran its clocks-stopped pulse and its clock-delay deck on the
   whole lane (148 and 138 CPU s at typical, 549 and 130 at slow). The pulse
   now runs on the blocks that shape it (front end, tap and slicers, with the
   slicer outputs and clock nets loaded as in the block pulses), 43 CPU s at
   typical with h0 within 0.01 mV and the latency unchanged. The clock deck
   holds the clock buffer and every block it drives, 70 CPU s with the delay
   within 0.001 ps. Its operating point first went into gmin and source
   stepping on the divider and demultiplexer latches; it now starts from the
   operating point under mute. KLU gives the PRBS7 deck the same waveforms
   (within 2 µV) in 8 to 13% less CPU, and a 2 ps largest step (from 1 ps)
   took 37% less CPU at typical with the eye within 0.04 mV and one 1/64 UI
   step of the width. Steps of 5 and 6 ps stopped with "timestep too small"
   on a clock edge, in the lane and in the slicer tracking deck, so a deck
   that stops this way is run again at 1 ps.

Latch states with the clocks stopped
   At slow the block-level pulse gave h0 of 78.2 mV where the whole lane gave
   79.6 mV, with every later cursor within 0.04 mV. With the clocks stopped
   the slicer latches hold whatever states the operating point gives them,
   and the two decks settled with the tap's static step on different halves,
   18 mV apart at the slicer input, where the chain compresses. Holding the
   latch outputs at opposite decisions by .ic did not fix the state: the
   latches flipped back just after the start, and the tap's settling went into
   h1 to h3 (h1 -3.2% against -1.3%). The deck keeps the operating point's
   states, and h0 at slow reads 1.8% lower than before.

Offset bench
------------

One trim shape for every slicer
   The offset bench first modelled every slicer's trim with the code-to-mV
   shape of one slicer (seed 101, even). On 19 or 20 of the 20 seeds at each
   corner the codes that the logic chose then missed the model by more than
   half a step (the error slicer of seed 105 at code +31 by -177 mV at slow).
   The trim pair and the input pair match only at one common mode, while the
   summer's output common mode spreads from 0.32 to 0.57 V over the corners
   and seeds. The bench now measures each chosen code on transistors, puts
   the point into the model and searches again, three searches at most. No
   seed needed more. The spread itself is the design's, and it keeps the
   worst residual over 12 mV (doc/attempts/offset_trimmed.rst).

Slicer thresholds at the wrong common mode
   The first version tracked every slicer at the common mode of path code 0,
   as the block simulations do. Under the path offset the differential there
   can be 300 mV from zero, and the common mode moves by up to 55 mV over the
   path codes (0.36 to 0.415 V for seed 110 at typical). The first runs now
   track at the common mode of the path code nearest a zero differential, and
   each check at that of the chosen code. The block simulations still use
   path code 0's, which stands in signoff/pending.

Tracking repeatability
   One trim code measured in different code sequences of one tracking run gave
   values up to 3 mV apart (seed 110's even slicer at typical: code +1 read
   -21.45 mV alone and -18.43 mV after code 0). Every threshold that enters a
   residual is therefore measured in a run of its own from 0 V. Starting the
   check runs at the model's value with the short search, to save CPU, moved
   the typical worst residual from 12.8 to 28.5 mV and failed four seeds at a
   trim limit, so the checks keep the long first search.

Weight of the trim pair
   Each seed's trim was to be modelled as its threshold at code 0 moved one
   for one by refp - refn, as the slicer's design equation has it. Against
   the baseline's single-code runs that weight spans 0.58 to 2.7 over the
   seeds and slicers at typical, and differs by a factor of two between two
   slicers of one seed (seed 118), so such a table misses by -40% to +170%.
   Each slicer's start run now tracks code 0 and then +2, and the table takes
   the slicer's own weight from them.

Probe after a code change
   Tracked after a code change, the +2 probe read 1 to 26% short of a run of
   its own (seed 102's error slicer at +3: -35.07 against -42.39 mV). It
   therefore enters the model only, and the predicted codes are measured in
   runs of their own until the model chooses them again (15 of 58 runs at
   typical needed a second).

Reference walk per seed
   A staircase of the reference nodes for every seed cost 36 to 46 CPU s a
   seed for tables that differ by under 0.03 mV between seeds and between
   common modes 70 mV apart. One walk a corner (seed 101) serves every seed.

Miss test within half a step
   The old test of a model miss accepted codes that rx_logic would not choose
   on transistors: on seeds 104, 106 and 116 the measured threshold sat
   below the differential, so the logic would have dropped that bit. The
   bench now measures predicted codes until the model chooses the same codes
   again, and the residuals there grow in size but stay under the worst.

Tap bench
---------

Tap pulses at 4 ps
   At the block simulations' 4 ps largest step, six of the eight typical tap
   pulses stopped with "timestep too small" and ran again at 2 ps, so the tap
   bench starts them at 2 ps.

Tap steps from a staircase
   The first tap bench stepped the codes through one slow transient. It missed
   the operating points by 10 to 45 µV, because the code buffers' outputs kept
   ringing, and in a whole sign-off run at slow a step still moved by 0.022% of
   h0 over the last fifth of its dwell, over the bench's guard, so the bench
   stopped. A DC sweep of one copy that also flipped the decisions needed gmin
   stepping at every point and did not finish in 30 minutes. The steps now come
   from DC operating points of two copies of the summer and tap under the same
   draw, one with both decisions at 0 and one at 1, with only the code moving,
   in Gray order (about 2 s a point).

Tap time constants from a pole
   The tap's pole was first read at sp - sn with an AC drive on the decision
   pins. The steering pair is linear only within about 2 mV, and there the
   balanced pair loads the RC (430 against 446 ps at code 3) while the
   decision buffers, biased at their trip, add a pole near 1.1 GHz. With an
   AC part on iref instead, sp - sn also carries a flat path through the
   summer and transconductor tails, about half the DC transfer, which put the
   pole at 313 to 369 ps at code 0. The bench drives iref with both decisions
   at 1 and reads the RC's own nodes against nbias. The poles sit within
   0.24% of the transient fits.

Settled steps without gmin stepping
   Finer sweeps (a quarter and a tenth of a code a point) still needed gmin
   stepping wherever a code buffer crosses its trip, and cost more. KLU on the
   .dc sweep stopped at point 54 on a singular matrix, and Gear staircases
   missed the operating points by up to 26 µV. The settled steps now come from
   plain operating points, eight codes a deck as sixteen copies, with KLU, and
   a deck that fails reruns one code at a time with the default solver.

Carries over the seeds
   Running the 15/16 and 31/32 carries beside the major one nearly doubled the
   CPU of each seed's deck (9.7 against 5.2 s at typical), so the 20-seed run
   takes the major carry (63 to 64) of each half alone.

Tap bench at ss, -10 °C
   Run at the crossing of ss, -10 °C and 0.665 V, the step-table decks fail
   their first operating-point start (KLU with source stepping) and fall back
   to the usual starts, first for a group of codes and then a code at a
   time. One group took 3 minutes, the next 20 minutes before it fell back,
   and one deck ran over 19 CPU minutes, so the run did not end within the
   hour it was given. The other three crossings ran in 4 to 7 minutes. Not
   mended: the crossing is outside CI, and it stands under crossings in
   signoff/pending.

Sign-off cost
-------------

Reference nodes from a DC sweep
   The slicer tables were to come from a .dc sweep of the reference nodes at
   every code. Every point needed dynamic gmin stepping, 1.6 CPU s a code (205
   s for the 128 codes at typical), and more Newton iterations or the output
   latches held by sources made it slower. A settled transient staircase of
   the same deck takes 49 s and agrees with the sweep within 0.02 mV.

Floating tail and switching bits in the staircase
   With the clocks low each slicer's tail node floats, and the staircase
   stopped with "timestep too small" at the tail, so every node gets 10 Gohm
   to ground (about 5 µV on the references). A jump of every trim bit at once
   stopped it again, so the threshold code walks in a deck of its own. At
   fast the trim walk stopped where four bits switch together (24 to 23) in a
   gate's stack node, at every step down to 30 ps and with Gear integration
   too. Each bit now changes 10 ps after the one below it, and the walks run
   at a 60 ps largest step, at which the fast threshold walk needed no retry.

Reference walk that stops at every step
   In the whole sign-off run of 2026-12-21 the offset bench at fast stopped:
   seed 101's trim walk hit "timestep too small" at the change from code 16
   to 15, in a DAC gate's stack node and then at a slicer's tail, at every
   step down to 7.5 ps, with 1 Gohm and 100 Mohm shunts, and with 200 ps bit
   edges (which stopped it at the first change instead). A walk that stops now
   falls back to DC operating points of the same deck, which need gmin
   stepping at every code (106 CPU s for the trim walk at fast) and gave
   references within 0.01 mV of the block simulations' walk.

Tracking at the nulling code's common mode
   The block simulations track the slicers at the common mode of path code
   0, up to 55 mV from where calibration leaves the slicer input. Tracking at
   the nulling path code's common mode was tried: the slow trim fit then left
   an anchor 0.43 mV off its fit (0.49 mV with every wire load doubled)
   against the 0.5 mV check, and on the typical parameter file the logic
   bench's tail_480ps_typical case timed out in ADAPT with tau
   dithering (design review 26). The change was not kept and stands in
   signoff/pending.

Fits of the slicer tables
   Offset and gain against refp - refn missed a full tracked table by 7 mV at
   typical, and one cubic across zero by 1.3 mV, because each trim sign has
   gates of its own. The trims are fitted by a cubic on each sign, the two
   meeting at zero. The threshold code's quadratic left anchors 1 mV off at
   slow, where the pair works near weak inversion (a cubic 0.54 mV), so it is
   fitted by a quartic on eleven anchors. Anchors at ±31 beside ±24 had a
   leverage of 0.98, where a bad end anchor cannot show in its residual, so
   the next anchors sit at ±27.

Tracking decisions that disagree
   The first full tracked run with the fixed schedule (step ratio 0.65, least
   step 0.08 mV) failed the three-signs rule at 11 trim codes, with late
   decisions contradicting each other by up to 0.045 mV. The searches now end
   on a least step of 0.2 mV and read the threshold as the middle of the last
   move. With a 280 ps lag, as the references have at slow, a ratio of 0.65
   ended on a threshold still moving, so the ratios are 0.7 to 0.8.

Odd slicer's clock load
   The odd slicer's tracking deck put the 12 fF of the two slicers it leaves
   out on cko, its own clock, while in the lane cko drives the odd slicer
   alone and cke the other two. The odd clock edge was slower than in the
   lane and the odd threshold about 6 mV off at typical. The load now sits on
   cke.

Step of the tracking decks
   In the lane's own tracking deck at typical a 3 ps largest step put the odd
   threshold at 23.1 mV against 32.1 mV at 0.5 ps (2 ps: 29.9, 1 ps: 31.8),
   and reltol of 1e-4 changed nothing: the StrongARM's decision is limited by
   the time step. The lane deck tracks at 1 ps. The block and offset tracking
   decks still run at 3 ps (1.5 ps at fast), where the block deck's
   thresholds at typical move by up to 4.5 mV at 0.5 ps, and this stands in
   signoff/pending.

Shadowed argument in the slicer tracking
   The tracking run gained an argument, clock_to_q, to leave out the
   clock-to-q cycles for the offset bench, and the dictionary of results kept
   the same name. With the default the empty dictionary read as false, no
   clock to q was measured, and every lane, model and wire-load run of a
   sign-off run (commit dea5e9f) stopped with a KeyError in its block
   simulations. The result now has a name of its own, and a unit test runs the
   tracking analysis on a synthetic decision with a known 25 ps delay.

Light level in the sign-off header
   The first lane run with the deck cache at 60 µA read no deck from the run
   at 100 µA, although its path, slicer and tap decks hold no light. signoff
   writes the light level into each header, as a comment and as a parameter
   that no netlist names, so the deck texts differed. The cache key now
   leaves out the title, comment lines and a lone parameter that nothing in
   the deck or its included files names, and the model bench at 60 µA then
   read 17 decks and gave the same parameter file as without the cache.

A 4 ps PRBS7 deck
   The typical PRBS7 deck at a 4 ps largest step stopped 29 ps into the run
   with 'timestep too small' on the bias block's iref node, as 5 ps had
   stopped on a clock edge. The decks stay at 3 ps.

Start runs of the offset bench run twice
   When the probe at trim code +2 could not settle within the 17 mV that its
   search reaches, the offset bench threw the whole start run away and
   tracked code 0 again alone, in 18 of 60 start runs at typical. Code 0 is
   decided before the probe's code is applied, and in all 18 the rerun gave
   the same threshold to the last digit. A run whose only miss is the probe
   now keeps code 0.

Deck cache in the fault copies
   The fault runs read no kept deck, so make test named the deck cache by its
   full path for them too. In the whole run of commit c0f0edd the fault copies
   still read none: signoff writes each copy a start-up file whose source path
   names the copy's own folder, and the cache key holds the start-up file, so
   every deck's key differs in a copy. The change was taken out again.

Unit tests behind the sign-off's decks
   In the first whole run with the deck cache the unit tests took 17 minutes
   beside the sign-off. The tests that run a stand-in ngspice took the
   machine-wide ngspice slots, so each waited for a bench's deck to end. The
   unit tests now keep their own slots and deck cache, and took 74 s in the
   next whole run.

Deck cache removed
   Benches read block decks that another bench had run from a deck cache in
   the build, so a bench's figures and its CPU came partly from decks it did
   not run. Benches may not share results, so the cache was removed and every
   bench runs each of its decks itself.

Clock deck's operating point
   With the divider and demultiplexer latches in the clock deck, dynamic and
   true gmin stepping both failed at typical and 100 µA before source
   stepping found the operating point, about half of the deck's 70 CPU s. At
   fast and 60 µA the plain start and noopiter both failed before a 1e12 ohm
   shunt on every node found it. The deck now starts in source stepping at
   typical and slow (source stepping fails at fast) and with the shunt at
   fast, each giving the same clock delay and spacing, and falls back to the
   usual starts.
