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

Every row is from the whole sign-off run of 2026-12-21 on commit 6c5eb0e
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
| Eye height at the slicer input, differential | 35 mV at slow | 97.3 mV | 83.5 mV | 100.2 mV |
| Eye width at the slicer input | 0.40 UI at slow | 0.98 UI | 0.95 UI | 0.95 UI |
| Energy per bit, clock buffers included | 1.3 pJ at typical | 0.529 pJ | 0.427 pJ | 0.695 pJ |
| Model eye height and width on the same bits |  | 93.7 mV, 0.98 UI | 82.2 mV, 0.95 UI | 95.1 mV, 0.95 UI |
| Model against transistors, height and width | 20% each | 3.7%, 0.0% | 1.6%, 0.0% | 5.0%, 0.0% |
| Worst slicer offset under mute with the logic's codes, shared draw, each slicer tracked in the lane (from the block tables beside it) | 12 mV (finding 17) | 15.0 mV, odd slicer (5.6 mV) | 7.8 mV (4.1 mV) | 3.7 mV (3.9 mV) |
| Worst slicer offset after trim over 20 further seeds (offset bench, unmet) | 12 mV | 12.5 mV | 10.5 mV | 69.1 mV (2 seeds fail at the path limit; 8.7 mV without them) |
| Worst slicer offset before trim over 20 seeds (printed) |  | 419 mV | 349 mV | 417 mV |
| IIR tap settled step at full code, at code 0, largest step between codes, over h0 (tap bench) | 12% at least, 0.25% and 0.5% at most | 27.8, 0.00004, 0.32% | 37.0, 0.00003, 0.39% | 22.7, 0.00006, 0.28% |
| Worst major-carry step of one tap half over 20 seeds, over h0 | 0.5% (finding 13) | 0.33% | 0.38% | 0.30% |
| Effective tail at the slicer input, nearest tau code's distance (tau codes from the tap's pole) | ±7% (finding 5) | 373 ps, 5.1% | 425 ps, 6.7% | 338 ps, 4.6% |
| Eye lost at slow with summer and tap loads doubled, and with every load doubled (wire-load bench) | 0.05 UI with every load doubled (stretch) |  | 0 UI and 0.05 mV; 0 UI and 0.33 mV |  |
| Main cursor h0 at the slicer input (clocks stopped) |  | 90.4 mV | 78.8 mV | 94.8 mV |
| h-1, h1, h2 over h0 | abs(h1) 5%, pre-cursor 10% | 1.0, -0.9, 0.8% | 2.1, -1.3, -2.2% | 1.2, 2.2, 3.8% |
| Ringing about a fitted decay, h2 to h12, over h0 | ±2% aim | -4.8% | -4.7% | -0.1% |
| Converged (DC restore wait, calibration, adaptation), model with the logic | 20 µs | 15.8 µs | 14.8 µs | 16.8 µs |
| Horizontal opening at an estimated 1e-12, model | 0.08 UI at slow | 0.332 UI | 0.274 UI | 0.369 UI |
| PRBS31 errors in 1e8 bits with noise and jitter, model (`make prbs31-long`, run of 2026-12-20) |  | 0 | 0 | 0 |
| Noise at the slicer input and input-referred, from block simulations | 2.0 mV budget at slow | 4.95 mV, 5.06 µA | 4.60 mV, 5.48 µA | 5.02 mV, 5.22 µA |
| Codes: path, trim_e, trim_o, trim_x (signed) |  | -35, +0, -9, +8 | -25, +0, -8, +7 | -38, +0, -7, +10 |
| Codes: thr, tap, tau, peak |  | 12, 96, 2, 1 | 9, 70, 2, 2 | 16, 109, 3, 3 |
| Model's best-eye tap code and least-h1 peaking code | within 2 codes of the logic's | 99, 1 | 70, 2 | 127, 3 |
| CTLE-input differential at mute release | 2 mV (finding 7) | 0.064 mV | 0.002 mV | 0.126 mV |
| CPU of a lane run at 100 µA: blocks, training, lane (block decks that the model or tap bench ran first are read from the deck cache) |  | 355, 32, 1,306 s | 504, 28, 1,071 s | 125, 22, 1,322 s |
| Channel loss at 8 GHz, tail share, tail time constant | 5.8 to 6.2 dB, 24 to 26%, 420 to 460 ps | 6.02 dB, 25.06%, 439.8 ps | 6.02 dB, 25.06%, 439.8 ps | 6.02 dB, 25.06%, 439.8 ps |

The logic bench (rx_logic in Icarus under cocotb, around the model on the
block-simulated parameter files of each corner) reports no failure, with one
listed miss (a tail beyond tau code 7 at fast needs more than the tap's full
code). Rows still open stand in `signoff/pending` with their reasons, together
with every part of the specification not built yet (the flow bench and the
layout fault) and the review findings not yet mended. The worst slicer offset
after trim over the 20 seeds of the offset bench misses its 12 mV at typical
and fast and meets it at slow; doc/attempts/offset_trimmed.rst holds the
analysis and the first attempt. The whole sign-off with its faults cost 23,589
CPU s, and `.ci/run` 52.5 minutes on 8 cores, within the plan's 25,000 s and
60 minutes (24,662 s and 53.7 minutes in a second run on commit 44ddc60):
benches share the block decks they have in common through a deck cache in the
build (datasheet, CPU).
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

Finished ngspice decks are kept in `build/decks`, so a bench that reaches a deck
that another bench has run at the same corner reads it back (`make clean`
empties it). `EBETAIL_DECK_CACHE=off` runs every deck, and
`EBETAIL_DECK_CACHE=DIR` keeps them elsewhere. `EBETAIL_WORKERS` sets how many
decks a bench starts at once (one a core by default).

## Layout of the project

| Folder | Contents |
|---|---|
| `analog/` | leaf blocks, the lane top level, and the generator of the tap netlist (`iir_tap.py`) |
| `rtl/` | rx_logic in SystemVerilog: capture rank, divider, gearbox, PRBS checker, registers, sequencer, offset calibration, LMS |
| `benches/` | photodiode model, channel bench, block benches in `benches/blocks/`, and thin command benches: block simulations (`blocks.py`), lane and model (`lane.py`), wire loads, offset and tap (`wireload.py`, `offset.py`, `tap.py`), the logic bench and its cocotb testbench (`logic.py`, `logic/`), the long PRBS31 run and plots; behavioural stand-ins |
| `ebetail/` | what the benches share: block decks at a corner (`corner.py`), the block simulations for the model (`blocks.py`), slicer tracking and reference tables (`tracking.py`), the lane chain (`chain.py`), rx_logic's training in Icarus (`training.py`), PRBS, eye, pulse cursors, mismatch draw, the bit-by-bit model, ngspice runner and deck cache |
| `signoff/` | sign-off configuration, the locked limits, the pending list |
| `doc/` | datasheet, design review, design notes, receive logic, plots |
| `tests/` | unit tests, the model's parameter files (`tests/cases/`), fault patches (`tests/faults/`) |
