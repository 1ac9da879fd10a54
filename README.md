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

Every row is from the whole sign-off run of 2026-12-21 on commit 74fd2a7
(`.ci/run` on a clean clone, which runs `signoff run signoff/ebetail.toml`), on
the schematic (no layout exists), unless the row names another run.
The lane bench runs the chain at each corner: block simulations under one
fixed-seed mismatch draw (15 mV sigma a transistor, keyed by its hierarchical
name), rx_logic in Icarus trained on the bit-by-bit model built from them, then
the transistor lane under the same draw with exactly the logic's codes. Rows
marked model come from the model bench (the same chain without the transistor
lane). A transient proves no low error rate: it compares the bits it states,
and ngspice's devices are silent in a transient. The 1e-12 opening is a model
estimate with the stated noise, 1 ps rms random and 3 ps peak-to-peak
deterministic jitter.

| Figure | Limit | Typical | Slow | Fast |
|---|---|---|---|---|
| PRBS7 bit errors at 100 µA OMA, bits compared | 0 errors, at least 254 bits | 0 of 254 | 0 of 254 | 0 of 254 |
| PRBS7 bit errors at 60 µA OMA (stretch) | 0 | 0 of 254 | 0 of 254 | 0 of 254 |
| Eye height at the slicer input, differential | 35 mV at slow | 107.6 mV | 83.7 mV | 116.7 mV |
| Eye width at the slicer input | 0.40 UI at slow | 0.98 UI | 0.97 UI | 0.94 UI |
| Energy per bit, clock buffers included | 1.3 pJ at typical | 0.564 pJ | 0.460 pJ | 0.731 pJ |
| Model eye height and width on the same bits |  | 107.8 mV, 0.98 UI | 85.7 mV, 0.98 UI | 113.3 mV, 0.94 UI |
| Model against transistors, height and width | 20% each | 0.2%, 0.0% | 2.4%, 1.6% | 2.9%, 0.0% |
| Worst slicer offset under mute with the logic's codes, shared draw, each slicer tracked in the lane (from the block tables beside it) | 12 mV (finding 17) | 3.1 mV, odd slicer (3.1 mV) | 3.1 mV (2.6 mV) | 2.7 mV (2.8 mV) |
| Worst slicer offset after trim over 20 further seeds (offset bench) | 12 mV | 2.36 mV | 2.13 mV | 2.78 mV |
| Worst slicer offset before trim over 20 seeds (printed) |  | 302 mV | 238 mV | 323 mV |
| Worst trim step at the chosen codes over 20 seeds, and its ratio to the plan's 4 mV | 1.5 times (finding 35) | 5.78 mV, 1.44 | 5.27 mV, 1.32 | 6.53 mV, 1.63 (unmet) |
| IIR tap h2 for one decision of one half at full code, at code 0, largest step between codes, over h0 (tap bench) | 12% at least, 0.25% and 0.5% at most | 14.12, 0.00004, 0.25% | 14.71, 0.00011, 0.23% | 12.17, 0.00005, 0.24% |
| Worst major-carry step of one tap half over 20 seeds, on the h2 scale, over h0 | 0.5% (finding 13) | 0.35% | 0.31% | 0.34% |
| Effective tail at the slicer input, nearest tau code's distance (tau codes from the tap's pole) | ±7% (finding 5) | 362 ps, 1.8% | 400 ps, 1.3% | 300 ps, 3.1% |
| Eye lost at slow with summer and tap loads doubled, and with every load doubled (wire-load bench; negative is a larger eye) | 0.05 UI with every load doubled (stretch) |  | 0 UI and 0.61 mV; 0.016 UI and -3.51 mV |  |
| Main cursor h0 at the slicer input (clocks stopped) |  | 105.1 mV | 83.9 mV | 116.6 mV |
| h-1, h1, h2 over h0 (clocks stopped, the tap's RC still settling) | abs(h1) 5%, pre-cursor 10% | 1.1, -1.9, 3.5% | 1.2, -1.8, -3.8% | 1.9, 8.6, 10.2% |
| Ringing about a fitted decay, h2 to h12, over h0 | ±2% aim | 0.1% | -6.4% | -0.9% |
| Converged (DC restore wait, calibration, adaptation) from the trace of the codes, model with the logic (ready) | 20 µs | 12.78 µs (15.12 µs) | 12.78 µs (15.12 µs) | 12.27 µs (15.12 µs) |
| Horizontal opening at an estimated 1e-12, model | 0.08 UI at slow | 0.431 UI | 0.346 UI | 0.425 UI |
| PRBS31 errors in 1e8 bits with noise and jitter, model (`make prbs31-long`, run of 2026-12-21 on the parameter files of commit 79f32d2) |  | 0 | 0 | 0 |
| Noise at the slicer input and input-referred, from block simulations | 2.0 mV budget at slow | 5.41 mV, 5.01 µA | 4.57 mV, 5.33 µA | 5.48 mV, 4.65 µA |
| Codes at ready: path, trim_e, trim_o, trim_x (signed) |  | -32, -1, -9, +8 | -28, +0, -10, +10 | -28, +0, -7, +9 |
| Codes at ready: thr, tap, tau, peak |  | 16, 16, 1, 2 | 14, 13, 1, 2 | 19, 22, 3, 3 |
| Model's best-eye tap code and least-h1 peaking code | within 2 codes of the logic's | 16, 2 | 12, 2 | 25, 3 (unmet) |
| CTLE-input differential at mute release | 2 mV (finding 7) | 0.064 mV | 0.002 mV | 0.126 mV |
| CPU of a lane run at 100 µA: blocks, training, lane |  | 482, 27, 617 s | 418, 28, 748 s | 489, 31, 704 s |
| Channel loss at 8 GHz, tail share, tail time constant | 5.8 to 6.2 dB, 24 to 26%, 420 to 460 ps | 6.02 dB, 25.06%, 439.8 ps | 6.02 dB, 25.06%, 439.8 ps | 6.02 dB, 25.06%, 439.8 ps |

The logic bench (rx_logic in Icarus under cocotb, around the model on the
block-simulated parameter files of each corner) reports no failure and has no
listed miss over its 61 case lines (run of commit 6f9a6de). ready rises when every loop holds its code
within its band, and the 20 µs row is judged on the trace of the codes. Rows
still open stand in `signoff/pending` with their reasons, together with every
part of the specification not built yet (the flow bench and the layout fault)
and the review findings not yet mended. The IIR tap is sized on its cursor h2
(at least 12% of h0 at every corner), the summer holds the slicer input's
common mode with a loop, the path DAC spans ±200 mV at the gain-stage input,
and the offset search ends on the nearer of its last two codes, so every
locked row of the lane, offset and tap is met. Every bench runs each deck it
reads itself. The whole sign-off with its faults cost 17,142 CPU s and
`.ci/run` 42.7 minutes on 8 cores, within the plan's 25,000 s and 60 minutes
(datasheet, CPU). A second whole run, on commit 6f9a6de after the receive
logic's review fixes (design review 55 to 60), printed the same 745 figures
besides `cpu_s` in 17,457 CPU s and 39.7 minutes.
The three faults built so far, a PRBS31 tap slip in the logic, a halved TIA
feedback resistor and the tap's code pins listed MSB first, are caught by the
logic bench, by the model's horizontal opening at slow and by the tap bench's
step between codes (datasheet, Faults).

## Use

The project needs the `signoff` command (the sign-off of this project; only a
last line of `SIGNOFF PASS` is signed off), ngspice with OSDI, the ASAP7 kit
under `$PDK_ROOT`, Icarus Verilog, Verilator and Yosys, and Python 3 with the
packages in `requirements.txt` (numpy, scipy, cocotb, pytest, matplotlib),
which the make targets install.

| Command | What it does |
|---|---|
| `make lane` | the whole chain at one corner (`CORNER=typical`): block simulations under the mismatch draw, rx_logic trained on the model, then the transistor lane with the logic's codes, at 100 and 60 µA OMA (about an hour of CPU a run) |
| `make model` | the same chain up to the model's figures, without the transistor lane |
| `make logic` | the logic bench: rx_logic in Icarus under cocotb, around the model, every case and the reset test |
| `make rtl` | Icarus, Verilator lint and Yosys synthesis of rx_logic, and its loop sums against a Python reference |
| `make cases` | the model's parameter files in `tests/cases/` from the block simulations at every corner |
| `make prbs31-long` | rx_logic trained on PRBS31 on each parameter file, then 1e8 bits of PRBS31 on the model with noise and jitter (`BITS=` to change) |
| `make test` | the unit tests beside `signoff run signoff/ebetail.toml -j 24`, whole |
| `make block BENCH=slicer CORNER=slow` | one bench at one corner: a block bench, or `offset`, `tap` or `wireload` (slow) |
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
| `benches/` | photodiode model, channel bench, block benches in `benches/blocks/`, and thin command benches: block simulations (`blocks.py`), lane and model (`lane.py`), wire loads, offset and tap (`wireload.py`, `offset.py`, `tap.py`), the logic bench and its cocotb testbench (`logic.py`, `logic/`), the long PRBS31 run and plots; behavioural stand-ins |
| `ebetail/` | what the benches share: block decks at a corner (`corner.py`), the block simulations for the model (`blocks.py`), slicer tracking and reference tables (`tracking.py`), the lane chain (`chain.py`), rx_logic's training in Icarus (`training.py`), PRBS, eye, pulse cursors, mismatch draw, the bit-by-bit model, ngspice runner |
| `signoff/` | sign-off configuration, the locked limits, the pending list |
| `doc/` | datasheet, design review, design notes, receive logic, plots |
| `tests/` | unit tests, the model's parameter files (`tests/cases/`), fault patches (`tests/faults/`) |
