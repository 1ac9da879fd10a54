Design notes
============

Each failure met while designing the lane, with its cause and the fix. Figures
are from schematic simulation unless a note says otherwise.

Front end
---------

TIA damping load
   A diode-connected inverter on the TIA output, meant to damp the bondwire
   resonance, lowered the loop gain and left a mid-band droop (r1 at 62%).
   Extra input capacitance made the droop and h1 worse. Both were dropped, and
   the CTLE takes the resonance's h1 instead.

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

Summer and IIR tap
------------------

Summer tail bias
   A local NMOS mirror into an NMOS diode could not source current, so the
   summer had no tail current. The tails now sit on nbias directly.

Tap DAC reference
   A shared 2.5 µA-a-fin reference in weak inversion gave about 35% sigma on
   the whole tap DAC, and one seed halved the full step. Each unit now has its
   own source resistor on nbias, which brings the spread to about 3%.

Tau trim range at slow
   R and C both +15% make the RC 1.32 of nominal, so the 0.70 to 1.40 trim
   reaches no closer than 402 ps (code 0, -8.6%). The ±6% aim of the plan
   cannot hold at slow with this range. It stays open, and the logic must let
   tau rest at its end code.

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
   The current-injection trim's gain moves about four times from slow to fast
   and expands with code (1.3 mV a code near zero, 98 mV at full code at
   typical), so the ±124 mV range is missed at typical and fast. More unit
   current helps less and less (2.7 times the current gave 1.8 times the
   range). A differential constant-total steering DAC or a tail-limited
   StrongARM is the next thing to try. This stays open.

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
   sink and the CTLE give most of it. It is printed by every lane run and stays
   open for the model bench, which judges the 1e-12 opening.
