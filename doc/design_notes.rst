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
