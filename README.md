# ebetail

ebetail is a 16 GBd NRZ optical receiver slice on the ASAP7 predictive FinFET
kit at 0.7 V. It takes the current of a silicon photodiode at its pad and
delivers 8 data bits and 4 error bits at 2 GHz, which the receive logic carries
on to 32-bit words at 500 MHz. Silicon absorbs 850 nm light deep in the
substrate, so the photodiode's pulse keeps a 440 ps diffusion tail. The CTLE
takes the first post-cursor, and an IIR DFE tap (a current DAC steered by both
half-rate slicers into an RC matched to the tail) cancels the tail from the
second post-cursor on.

```
        bondwire          coupling, mute        path offset DAC      IIR DAC <-- d_even, d_odd
 PD ---[L]---+-- TIA ---+---||-+-o/o-+               |              |  RC 440 ps, tau trim
  Cj      Cpad  |       |      R     +-- CTLE -------+-- GAIN -- SUMMER <-+
                |  DCR <+      vcm   |                              |   (slicer input)
                +- sink |            |                              +-- SLICER even --+
        TIA replica ----+---||-+-o/o-+                              +-- SLICER odd  --+-- DEMUX 1:4 x3 -- d[7:0], e[3:0]
                                                                    +-- SLICER err  --+   at 2 GHz, clk2
 clk8p/clk8n -- CLOCK BUFFERS -- slicers, demux, DIVIDER -- clk2 --> rx_logic: capture, gearbox, calibration, LMS
```

Every block of the data path is a hand-written SPICE subcircuit in `analog/`,
one a file, with the reason for each device size beside it. `analog/lane.sp`
is the top level and instantiates the leaves. The bench photodiode, bondwire
and pad are a bench model in `benches/photodiode.sp`.

## Results

Every row is from the whole sign-off run of 2026-12-22 on commit 4b0ced5
(`.ci/run` on a clean clone, which runs `signoff run signoff/ebetail.toml`), on
the schematic (the lane has no layout), unless the row names another run. The
clean-clone run of commit 9f6c8e6, whose analog blocks are the same, printed
every one of these figures again, digit for digit, and ended in SIGNOFF PASS.
The lane bench runs the chain at each corner: block simulations under one
fixed-seed mismatch draw (15 mV sigma a transistor, keyed by its hierarchical
name), rx_logic in Icarus trained on the bit-by-bit model built from them, then
the transistor lane under the same draw with exactly the logic's codes. Rows
marked model come from the model bench (the same chain without the transistor
lane). A transient proves no low error rate: it compares the bits it states,
and ngspice's devices are silent in a transient. The 1e-12 opening is a model
estimate with the stated noise (the front end's at the trained codes and the
slicer's own, estimated from its integration), 1 ps rms random and 3 ps
peak-to-peak deterministic jitter.

| Figure | Limit | Typical | Slow | Fast |
|---|---|---|---|---|
| PRBS7 bit errors at 100 µA OMA, bits compared | 0 errors, at least 254 bits | 0 of 254 | 0 of 254 | 0 of 254 |
| PRBS7 bit errors at 60 µA OMA (stretch) | 0 | 0 of 254 | 0 of 254 | 0 of 254 |
| Eye height at the slicer input, differential | 35 mV at slow | 135.8 mV | 116.7 mV | 162.7 mV |
| Eye width at the slicer input | 0.40 UI at slow | 0.95 UI | 0.89 UI | 0.94 UI |
| Energy per bit, clock buffers included | 1.3 pJ at typical | 0.543 pJ | 0.434 pJ | 0.718 pJ |
| Model against transistors, height and width | 20% each | 6.4%, 3.3% | 6.9%, 3.5% | 0.9%, 1.7% |
| Worst slicer offset under mute with the logic's codes, shared draw, each slicer tracked in the lane | 12 mV (finding 17) | 3.2 mV | 3.0 mV | 2.5 mV |
| Worst slicer offset after trim over 20 further seeds (offset bench) | 12 mV | 2.74 mV | 2.59 mV | 4.02 mV |
| Worst slicer offset before trim over 20 seeds (printed) |  | 297 mV | 271 mV | 297 mV |
| Worst trim step at the chosen codes over 20 seeds, ratio to the plan's 4 mV | 1.5 times (finding 35) | 1.50 | 1.45 | 1.61 |
| Summer gain over the offset seeds, least and most | 0.9 to 1.1 (finding 51) | 0.945, 1.103 | 0.903, 1.069 | 0.843, 1.123 |
| h0 over the offset seeds, least, median, most (no draw) |  | 101, 150, 202 mV (162 mV) | 100, 137, 173 mV (141 mV) | 60, 152, 197 mV (159 mV) |
| IIR tap h2 for one decision of one half at full code over the largest h0 of the tap bench (that h0) | 12% at least | 14.28% (202 mV) | 13.46% (173 mV) | 14.56% (197 mV) |
| Tap h2 at code 0 and largest step between codes, over h0 | 0.25% and 0.5% at most | 0.0001%, 0.264% | 0.0003%, 0.264% | 0.0001%, 0.262% |
| Tap's least step at a carry over the seeds (LSB) | monotonic (finding 52) | -0.047 | -0.035 | -0.103 |
| Effective tail at the slicer input, nearest tau code's distance | ±7% (finding 5) | 373 ps, 3.9% | 414 ps, 1.1% | 334 ps, 2.5% |
| Eye lost at slow with summer and tap loads doubled, and with every load doubled (wire-load bench; negative is a larger eye) | 0.05 UI with every load doubled (stretch) |  | 0.000 UI and -0.07 mV; 0.016 UI and 1.57 mV |  |
| h1 over h0 of the block decks' pulse at peaking codes 0 to 3 (least abs(h1) selected) | abs(h1) 5% | 8.9, 1.9, -5.8, -11.1% | 11.1, 4.1, -2.5, -6.1% | 13.8, 9.7, 4.3, 0.2% |
| Ringing about a fitted decay, h2 to h12, over h0, block decks at the trained peaking code | ±2% aim | 0.2% | -4.3% | -0.2% |
| Converged (DC restore wait, calibration, adaptation) from the trace of the codes, model with the logic (ready) | 20 µs | 11.25 µs (15.12 µs) | 13.28 µs (16.12 µs) | 11.25 µs (15.12 µs) |
| Horizontal opening at an estimated 1e-12, model | 0.08 UI at slow | 0.453 UI | 0.343 UI | 0.463 UI |
| Noise at the slicer input at the trained codes: in all (front end, slicer) | 2.0 mV budget at slow | 7.02 mV (6.66, 2.21) | 6.47 mV (5.95, 2.55) | 8.11 mV (7.85, 2.06) |
| Noise-free eye over noise; noise factor to 0.08 UI; opening with 12 mV more offset, model | 30 (plan) | 20.6; 1.46; 0.300 UI | 19.3; 1.32; 0.125 UI | 20.2; 1.47; 0.349 UI |
| Codes at ready: thr, tap, tau, peak |  | 20, 17, 2, 1 | 21, 11, 1, 2 | 25, 19, 4, 3 |
| Model's best-eye tap code and least-h1 peaking code | within 2 codes of the logic's | 17, 1 | 11, 2 | 18, 3 |
| CTLE-input differential at mute release, DC restore settled (light on from the operating point) | 2 mV (finding 7) | 0.064 mV | 0.002 mV | 0.126 mV |
| Channel loss at 8 GHz, tail share, tail time constant | 5.8 to 6.2 dB, 24 to 26%, 420 to 460 ps | 6.02 dB, 25.06%, 439.8 ps | 6.02 dB, 25.06%, 439.8 ps | 6.02 dB, 25.06%, 439.8 ps |

The mute-release row is for a settled DC restore: its deck starts from an
operating point with the light already on. In a bring-up from dark at the
default timing the far plates of the coupling capacitors are still following
the light's turn-on at release, so the step is larger, and at slow it exceeds
the 2 mV aim of finding 7 (`release_from_dark` in pending). No project bench
runs that case.

The receive logic, rx_logic, goes through the kit's stock OpenROAD flow by
`flow/run`, and its routed layout is timed with its extracted parasitics at
the kit's slow and fast libraries, each in its own session, with a 5% derate
(flow bench in the clean-clone sign-off run of commit 9f6c8e6, extracted
layout; the same figures in `signoff sim signoff/ebetail.toml flow` on commit
3de9db0):

| Figure | Limit | Slow library | Fast library |
|---|---|---|---|
| Worst setup or hold slack, clk2 at 2 GHz and clk500 | 0 ns at least | 0.044 ns | 0.016 ns |
| Detailed-routing violations | 0 | 0 | |
| Cells, area; power at the tool's default activity | | 14,206 cells, 1,645 µm²; 0.42 mW | 0.68 mW |

The logic bench (rx_logic in Icarus under cocotb, around the model on the
parameter files in `tests/cases`, made again from this front end) reports 0
failures over its case lines, one of them a listed miss (a 10% pre-cursor at
the plan's 2.0 mV of noise, where the tap ends 9.5 codes above its fit). ready
rises when every loop holds its code within its band, and the 20 µs row is
judged on the trace of the codes. Every part of the specification is built.
Items still open stand in `signoff/pending` with their reasons: the review
findings not yet mended, the misses at the corner crossings and the CPU
budget. None of them has the three recorded attempts of doc/attempts/ yet.

The front end was reworked against the review's findings 43 to 45 and 50 to
52: the CTLE's peaking is placed for 8 GHz with a 14 GHz load pole, the gain
stage gives 3.5 at slow with a load drop set by one device, the summer's
PMOS sources carry less current, so its gain over the mismatch seeds at slow
is 0.90 to 1.07 (0.69 to 1.00 before; typical and fast still reach
1.10 and 0.84 to 1.12),
the IIR tap's full scale rose by about half and row 4 is taken against the
largest h0 that the tap bench meets, and the slicer integrates on 1 fF at its
x nodes, because its own noise, now counted in the model's estimate, had
closed the slow opening. The whole sign-off with its faults, the OpenROAD flow and its fault among them, cost 32,761 CPU s and `.ci/run` 79.7 minutes on 8 cores in the clean-clone run of commit 9f6c8e6, which ended in SIGNOFF PASS, over the plan's 25,000 s and 60 minutes (datasheet, CPU; `cpu_budget` in pending).
The four faults, a PRBS31 tap slip in the logic, a halved TIA feedback
resistor, the tap's code pins listed MSB first and clk2's period written in ns
in the flow's SDC, are caught by the logic bench, by the model's horizontal
opening at slow, by the tap bench's step between codes and by the flow
bench's slow slack (datasheet, Faults). The four crossings of the
specification's ranges that the locked corners leave out were run outside
CI (datasheet, Corner crossings).


## Use

The project needs the `signoff` command (the sign-off of this project; only a
last line of `SIGNOFF PASS` is signed off), ngspice with OSDI, the ASAP7 kit
under `$PDK_ROOT`, Icarus Verilog, Verilator and Yosys, and Python 3 with the
packages in `requirements.txt` (numpy, scipy, cocotb, pytest, matplotlib),
which the make targets install, and for the logic's layout OpenROAD with
OpenROAD-flow-scripts under `$FLOW_HOME` and KLayout's Python module under
`$PYTHON_EXE`.

| Command | What it does |
|---|---|
| `make lane` | the whole chain at one corner (`CORNER=typical`): block simulations under the mismatch draw, rx_logic trained on the model, then the transistor lane with the logic's codes, at 100 and 60 µA OMA (about an hour of CPU a run) |
| `make model` | the same chain up to the model's figures, without the transistor lane |
| `make logic` | the logic bench: rx_logic in Icarus under cocotb, around the model, every case and the reset test |
| `make rtl` | Icarus, Verilator lint and Yosys synthesis of rx_logic, and its loop sums against a Python reference |
| `make cases` | the model's parameter files in `tests/cases/` from the block simulations at every corner |
| `make tau-seeds` | tau's seed runs of design review 19, 26 and 29 on the model, by hand: 280 trainings of rx_logic on 3 jobs (about 22 minutes, `SEEDS=20` for the first 20 seeds of each set), the table printed and every run in `build/tau_seeds.json` |
| `make prbs31-long` | rx_logic trained on PRBS31 on each parameter file, then 1e8 bits of PRBS31 on the model with noise and jitter (`BITS=` to change) |
| `make test` | the unit tests beside `signoff run signoff/ebetail.toml -j 24`, whole |
| `make block BENCH=slicer CORNER=slow` | one bench at one corner: a block bench, or `offset`, `tap` or `wireload` (slow) |
| `make flow` | rx_logic through the kit's stock OpenROAD flow (`flow/run`) in `build/flow`, and the flow bench's figures (about 45 CPU minutes) |
| `make layout-plot` | the picture of the routed layout in `doc/plots` from the last `make flow` |
| `make plots` | the plots in `doc/plots` from the last `make lane`; `python3 benches/plots.py RUN_FOLDER doc/plots` on a wire-load run folder draws its three eyes |

The test command is `make test`. CI runs `.ci/run`, which installs what it uses
and then runs it.

Every bench runs each of its decks itself and keeps no deck for another bench.
`EBETAIL_WORKERS` sets how many decks a bench starts at once (one a core by
default).

## Layout of the project

| Folder | Contents |
|---|---|
| `analog/` | leaf blocks, the lane top level, and the generator of the tap netlist (`iir_tap.py`) |
| `rtl/` | rx_logic in SystemVerilog: capture rank, divider, gearbox, PRBS generator and checker, registers, sequencer, offset calibration, LMS |
| `benches/` | photodiode model, channel bench, block benches in `benches/blocks/`, and thin command benches: block simulations (`blocks.py`), lane and model (`lane.py`), wire loads, offset and tap (`wireload.py`, `offset.py`, `tap.py`), the logic bench and its cocotb testbench (`logic.py`, `logic/`), the flow bench (`flow.py`), the long PRBS31 run and plots; behavioural stand-ins |
| `ebetail/` | what the benches share: block decks at a corner (`corner.py`), the block simulations for the model (`blocks.py`), slicer tracking and reference tables (`tracking.py`), the lane chain (`chain.py`), rx_logic's training in Icarus (`training.py`), the reading of the flow's reports (`flow_reports.py`), the tail fit (`tail.py`), PRBS, eye, pulse cursors, mismatch draw, the bit-by-bit model, ngspice runner |
| `flow/` | the flow's design configuration, SDC, corner report and `run` script, and the layout picture's generator |
| `signoff/` | sign-off configuration, the locked limits, the pending list |
| `doc/` | datasheet, design review, design notes, receive logic, plots |
| `tests/` | unit tests, the model's parameter files (`tests/cases/`), fault patches (`tests/faults/`) |
