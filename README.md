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

RESULTS_TABLE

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
