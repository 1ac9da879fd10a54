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
 clk8p/clk8n -- CLOCK BUFFERS -- slicers, demux, DIVIDER -- clk2 --> receive logic (not built yet)
```

Every block of the data path is a hand-written SPICE subcircuit in `analog/`,
one a file, with the reason for each device size beside it. `analog/lane.sp`
is the top level and instantiates the leaves. The bench photodiode, bondwire
and pad are a bench model in `benches/photodiode.sp`.

## Results

Figures from the lane bench in the whole sign-off run of 2026-12-19
(`signoff run signoff/ebetail.toml`, as CI runs it), on the schematic (no
layout exists), with every block of the lane on transistors, and from the
channel bench on the bench photodiode model. A transient proves no low error
rate: it compares the bits it states, and ngspice's devices are silent in a
transient.

| Figure | Limit | Typical | Slow | Fast |
|---|---|---|---|---|
| PRBS7 bit errors at 100 µA OMA, bits compared | 0 errors, at least 254 bits | 0 of 254 | 0 of 254 | 0 of 254 |
| PRBS7 bit errors at 60 µA OMA (stretch) | 0 | 0 of 254 | 0 of 254 | 0 of 254 |
| Eye height at the slicer input, differential | 35 mV at slow | 167.8 mV | 149.2 mV | 156.9 mV |
| Eye width at the slicer input | 0.40 UI at slow | 0.94 UI | 0.95 UI | 0.89 UI |
| Energy per bit, clock buffers included | 1.3 pJ at typical | 0.564 pJ | 0.452 pJ | 0.742 pJ |
| Main cursor h0 at the slicer input | | 186.5 mV | 158.3 mV | 176.0 mV |
| h-1, h1, h2 over h0 (clocks stopped) | abs(h1) 5%, pre-cursor 10% | 0.4, -1.9, -5.9% | 1.3, 6.0, -5.9% | 0.2, 4.4, -3.9% |
| Noise at the slicer input, 1 MHz to 32 GHz | 2.0 mV rms budget at slow | 5.0 mV | 4.7 mV | 4.5 mV |
| Mean slicer-input differential over the compared bits | | 3.4 mV | 3.3 mV | 3.5 mV |
| Channel loss at 8 GHz (fast response) | 5.8 to 6.2 dB | 6.02 dB | 6.02 dB | 6.02 dB |
| Tail share of the pulse charge | 24 to 26% | 25.06% | 25.06% | 25.06% |
| Tail time constant | 420 to 460 ps | 439.8 ps | 439.8 ps | 439.8 ps |

The eye rows and the energy row are met. h1 at slow, the noise, and the rows
of the model, the offset bench, the tap bench and the logic are open, and
stand in `signoff/pending` with every part of the specification that is not
built yet. The lane bench took 1,040 to 1,650 CPU seconds a run over the
sign-off runs of that day, 6,750 to 9,350 s for the six runs of one sign-off.

## Use

The project needs the `signoff` command (the sign-off of this project; only a
last line of `SIGNOFF PASS` is signed off), ngspice with OSDI, the ASAP7 kit
under `$PDK_ROOT`, and Python 3 with the packages in `requirements.txt`, which
the make targets install.

| Command | What it does |
|---|---|
| `make lane` | the lane on transistors at typical, at 100 and 60 µA OMA, printing its figures (about 20 CPU minutes a run) |
| `make test` | the unit tests, then `signoff run signoff/ebetail.toml` whole |
| `make block BENCH=ctle CORNER=slow` | one block bench at one corner |
| `make plots` | the plots in `doc/plots` from the last `make lane` |

The test command is `make test`. CI runs `.ci/run`, which installs what it uses
and then runs it.

## Layout of the project

| Folder | Contents |
|---|---|
| `analog/` | leaf blocks, the lane top level, and the generator of the tap netlist (`iir_tap.py`) |
| `benches/` | photodiode model, channel bench, lane bench, block benches in `benches/blocks/`, behavioural stand-ins used while the blocks were designed |
| `ebetail/` | PRBS generator and checker, eye measurement, ngspice runner |
| `signoff/` | sign-off configuration, the locked limits, the pending list |
| `doc/` | datasheet, design review, design notes, logic rules, plots |
| `tests/` | unit tests |
