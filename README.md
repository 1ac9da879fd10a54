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

Figures from `signoff sim signoff/ebetail.toml lane --corner typical` and the
channel bench, on the schematic (no layout exists), with every block of the
lane on transistors. A transient proves no low error rate: it compares the bits
it states, and ngspice's devices are silent in a transient.

| Figure | Limit | Typical | Run |
|---|---|---|---|
| PRBS7 bit errors, 16 GBd, 100 µA OMA | 0 | 0 in 254 bits | lane, schematic |
| Bits compared | at least 254 | 254 | lane, schematic |
| Eye height at the slicer input, differential | 35 mV at slow | 167.8 mV | lane, schematic |
| Eye width at the slicer input | 0.40 UI at slow | 0.94 UI | lane, schematic |
| Energy per bit, clock buffers included | at most 1.3 pJ | 0.564 pJ (12.9 mA) | lane, schematic |
| Main cursor h0 at the slicer input | | 186.5 mV | lane, schematic |
| h-1, h1, h2, h3 over h0 | abs(h1) at most 5%, pre-cursor at most 10% | 0.4%, -1.9%, -5.9%, -1.4% | lane, schematic |
| Noise at the slicer input, 1 MHz to 32 GHz | 2.0 mV rms budget at slow | 5.0 mV rms | lane (.noise), schematic |
| Mean slicer-input differential over the compared bits | | 3.4 mV | lane, schematic |
| Channel loss at 8 GHz (fast response) | 5.8 to 6.2 dB | 6.02 dB | channel, bench model |
| Tail share of the pulse charge | 24 to 26% | 25.06% | channel, bench model |
| Tail time constant | 420 to 460 ps | 439.8 ps | channel, bench model |

The slow and fast corners, the 60 µA stretch point and the rows of the model,
the offset bench, the tap bench and the logic are in `signoff/pending`.

Rows not met, and parts of the specification not built yet, are listed in
`signoff/pending`, which CI prints.

## Use

The project needs the `signoff` command (the sign-off of this project; only a
last line of `SIGNOFF PASS` is signed off), ngspice with OSDI, the ASAP7 kit
under `$PDK_ROOT`, and Python 3 with the packages in `requirements.txt`, which
the make targets install.

| Command | What it does |
|---|---|
| `make lane` | the lane on transistors at typical, printing its figures (about 20 CPU minutes) |
| `make test` | the unit tests, then `signoff run signoff/ebetail.toml` whole |
| `make block BENCH=ctle CORNER=slow` | one block bench at one corner |
| `make plots` | the plots in `doc/plots` from the last `make lane` |

The test command is `make test`. CI runs `.ci/run`, which installs what it uses
and then runs it.

## Layout of the project

| Folder | Contents |
|---|---|
| `analog/` | leaf blocks and the lane top level |
| `benches/` | photodiode model, channel bench, lane bench, block benches in `benches/blocks/`, behavioural stand-ins used while the blocks were designed |
| `ebetail/` | PRBS generator and checker, eye measurement, ngspice runner |
| `signoff/` | sign-off configuration, the locked limits, the pending list |
| `doc/` | datasheet, design review, design notes, logic rules, plots |
| `tests/` | unit tests |
