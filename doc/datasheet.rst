ebetail datasheet
=================

ebetail is a 16 GBd NRZ optical receiver slice for a silicon photodiode at
850 nm, on the ASAP7 predictive FinFET kit at 0.7 V (0.665 to 0.735 V, -10 to
100 °C). It delivers 8 data bits and 4 error bits at 2 GHz. Every figure on
this page comes from schematic simulation in ngspice (no layout exists yet),
and names the bench and the corner that made it. The bit-by-bit model and the
receive logic are not built yet, so no figure here comes from the model.

Lane
----

The lane bench (``signoff sim signoff/ebetail.toml lane --corner typical``)
first runs block simulations on the transistor lane at the corner: the
operating point under mute for the path offset, the front-end pulse and noise
with the clocks stopped, one slicer for its clock-to-q delay and offset, the
IIR tap's pulse and step with the summer and three slicers as its load, and the
clock delay to the slicers. From these it sets the codes, places the even
sampling clock on the peak of the pulse, and runs the whole lane with PRBS7 at
100 µA OMA: light at its mean, 48 bits of settling, then 254 bits compared with
those sent, read from the 2 GHz outputs at the rising edges of clk2.

.. list-table:: Lane (lane bench in the whole sign-off run of 2026-12-19, schematic)
   :header-rows: 1

   * - Figure
     - typical
     - slow
     - fast
   * - Bit errors over the compared bits, 100 µA OMA
     - 0 of 254
     - 0 of 254
     - 0 of 254
   * - Bit errors over the compared bits, 60 µA OMA
     - 0 of 254
     - 0 of 254
     - 0 of 254
   * - Eye height at the slicer input, differential
     - 167.8 mV
     - 149.2 mV
     - 156.9 mV
   * - Eye width at the slicer input
     - 0.94 UI
     - 0.95 UI
     - 0.89 UI
   * - Energy per bit, clock buffers included
     - 0.564 pJ
     - 0.452 pJ
     - 0.742 pJ
   * - Lane supply current
     - 12.9 mA
     - 10.9 mA
     - 16.2 mA
   * - Main cursor h0 at the slicer input
     - 186.5 mV
     - 158.3 mV
     - 176.0 mV
   * - h-1, h1, h2, h3 over h0
     - 0.4, -1.9, -5.9, -1.4%
     - 1.3, 6.0, -5.9, -1.3%
     - 0.2, 4.4, -3.9, -1.3%
   * - Noise at the slicer input, 1 MHz to 32 GHz
     - 5.0 mV rms
     - 4.7 mV rms
     - 4.5 mV rms
   * - Mean slicer-input differential over the compared bits
     - 3.4 mV
     - 3.3 mV
     - 3.5 mV
   * - Slicer-input offset under mute
     - 0.01 mV
     - 0.20 mV
     - 0.00 mV
   * - Slicer clock to q (20 mV steps)
     - 36.7 ps
     - 55.0 ps
     - 25.2 ps
   * - clk8p source to cke delay, cke to cko spacing
     - 15.6, 61.8 ps
     - 18.5, 62.1 ps
     - 13.5, 61.7 ps
   * - IIR tap settled step at full code, over h0
     - 14.9%
     - 20.1%
     - 13.5%
   * - Tap pulse g1, g2, g3, g4 over its settled step
     - 0.013, 0.079, 0.121, 0.101
     - 0.000, 0.047, 0.093, 0.085
     - 0.038, 0.119, 0.147, 0.121
   * - Codes: tap, thr (path and trims 0, tau 3, peak 1)
     - 92, 39
     - 74, 33
     - 108, 37
   * - CPU time of the bench
     - 1171 s
     - 1042 s
     - 1167 s

The noise is more than twice the 2.0 mV budget that the plan set for the slow
corner. The largest parts are the TIA's two
devices and its feedback resistor (2.1, 1.8 and 1.6 mV), the coupling block's
series switches (about 1.5 mV a side), the DC restore sink (0.9 mV) and the
CTLE's devices and loads (about 0.9 mV each), from the .noise contributions of
the typical deck. h1 at slow is 6.0%, over the 5% budget, with the one peaking code
that the bench uses at every corner. The front-end pulse and the eye at
typical are in ``doc/plots``, from ``make lane`` and ``make plots``.

.. image:: plots/pulse_typical.png

.. image:: plots/eye_typical.png

The pulse plot compares the slicer input with the photodiode's own response,
computed from its two first-order terms and scaled to the same peak.

Codes
-----

Until the receive logic exists, the lane bench sets the codes from its own
block simulations, with one rule at every corner and nothing chosen for a
corner.

.. list-table::
   :header-rows: 1

   * - Code
     - Rule in the lane bench
   * - path [6:0]
     - minus the slicer-input offset under mute, over the step that a probe code
       gives (zero while no mismatch is drawn)
   * - trim_e, trim_o, trim_x [5:0]
     - minus one slicer's measured offset over the nominal 4 mV LSB
   * - thr [5:0]
     - half the main cursor over the nominal 2.38 mV LSB
   * - tap [6:0]
     - least-squares fit of the tap's full-code pulse to the front-end pulse
       from h3 to h29
   * - tau [2:0]
     - 3, the nominal 1.00 of 440 ps
   * - peak [1:0]
     - 1 at every corner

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
     - 8 GHz sampling phases, even on clk8p rising, odd on clk8n rising
   * - mute
     - in
     - high opens the coupling switches and shorts the CTLE inputs
   * - path [6:0]
     - in
     - path offset, sign-magnitude (path6 set is negative), 1.6 mV nominal LSB
       at the gain-stage input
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

Blocks
------

Block figures are from each block's bench (``make block BENCH=name
CORNER=corner``), on the schematic.

.. list-table:: Front end
   :header-rows: 1

   * - Figure
     - typical
     - slow
     - fast
   * - TIA transimpedance at 100 MHz (Ω)
     - 827
     - 941
     - 704
   * - TIA bandwidth with the bench photodiode (GHz)
     - 17.4
     - 17.1
     - 17.7
   * - TIA input noise to 8 GHz, TIA and sink (µA rms)
     - 0.58
     - 0.64
     - 0.60
   * - TIA and replica current (mA)
     - 3.51, 1.00
     - 2.66, 0.76
     - 5.30, 1.51
   * - DC restore unity gain (kHz) and phase margin (°)
     - 436, 78
     - 218, 83
     - 635, 77
   * - DC restore settling to 1 mV, light 0 to 83.6 µA (µs)
     - 1.45
     - 3.33
     - 0.95
   * - Coupling corner (kHz) and through bandwidth (GHz)
     - 159, 101
     - 120, 79
     - 220, 120

.. list-table:: Equaliser, gain stage and path offset
   :header-rows: 1

   * - Figure
     - typical
     - slow
     - fast
   * - CTLE DC gain
     - 0.708
     - 0.694
     - 0.775
   * - CTLE peaking at 8 GHz, codes 0 to 3 (dB)
     - 5.8, 7.2, 8.4, 9.1
     - 6.5, 7.6, 8.4, 8.9
     - 3.8, 5.1, 6.5, 7.4
   * - Gain stage gain and bandwidth (GHz)
     - 3.49, 26.4
     - 2.88, 26.6
     - 3.83, 27.9
   * - Path DAC LSB at ±1 and range (mV)
     - 1.82, ±108
     - 2.09, ±116
     - 1.61, ±98
   * - CTLE and gain stage current (mA each)
     - 2.03
     - 1.68
     - 2.40

.. list-table:: Summer, IIR tap and slicer
   :header-rows: 1

   * - Figure
     - typical
     - slow
     - fast
   * - Summer gain and bandwidth (GHz)
     - 1.02, 69
     - 0.97, 64
     - 1.01, 82
   * - Tap settled step at full code (mV)
     - 26.5
     - 30.2
     - 22.8
   * - Tap time constant at tau 0, 3, 7 (ps)
     - 307, 442, 621
     - 402, 582, 819
     - 223, 320, 448
   * - Slicer clock to q at 10 mV and 1 mV (ps)
     - 35.7, 39.3
     - 47.2, 52.2
     - 28.2, 31.1
   * - Slicer trim LSB at ±1 and range at ±31 (mV)
     - 1.26, 97.7
     - 1.43, 217
     - 1.04, 52.1
   * - Slicer threshold range at code 63 (mV)
     - 151
     - 178
     - 78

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

Known shortfalls
----------------

The slicer's trim and threshold DACs are far from linear and their gain moves
about four times from slow to fast, so the trim misses its ±124 mV range at
typical and fast. Its clock to q at slow is 47 ps in its own bench and 55 ps
behind the clock buffer in the lane bench, against the 40 ps aim. The tau trim
cannot reach 440 ps at slow. The gain stage gives 2.88 at slow against 3.5.
The DC restore loop reaches 635 kHz at fast. The noise at the slicer input is
4.5 to 5.0 mV rms against a 2.0 mV budget, and h1 at slow is 6.0% of h0. The
main cursor is 158 to 186 mV, above the 130 mV of the plan, so the tap's full
code is only 13.5 to 20% of it. Each stands in signoff/pending, and the design
notes give the causes.
