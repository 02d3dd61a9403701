# saddle-trit

saddle-trit is the memory-controller side of a GDDR-style PAM3 data pin on the ASAP7 predictive FinFET PDK. It writes and reads 11B7T-coded trits at 11.2 GBd (17.6 Gb/s of data) over a 40 ohm single-ended channel that loses 6 dB at 5.6 GHz. The analog blocks are hand-written ngspice subcircuits, the logic is SystemVerilog and the model and scripts are Python. Board and package teams will receive it as an IBIS-AMI model.

```
 write  RTL ser32to8 (1.4 GHz) ─ tx_ser2 ─ tx_mux4 ─ tx_driver ─┐
              tx_clkgen (5.6 GHz in: 2.8 GHz I/Q, 1.4 GHz) ─┘   │
                                                               pad ═ channel ═ bench DRAM
 read   RTL des8to32 ─ rx_demux ─ rx_select x2 ─ rx_slicer x12 ─┤
              rx_ladder (6 refs) ─┘   bench 5.6 GHz ─ rx_clkbuf ─ rx_delay ─ ck, ckb ─┘  rx_term
```

A pseudo-open-drain driver with 40 ohm and 120 ohm pull-down segments writes the levels 0.70, 0.525 and 0.35 V against the DRAM's termination to VDDQ. The receiver terminates to VDDQ with 40 ohm and decides with a half-rate loop-unrolled one-tap DFE: six StrongARM slicers on each clock phase, against references from a tapped resistor ladder, and a selecting latch that picks the pair named by the other phase's last trit.

## Results

Each figure is a schematic simulation (ngspice on the transistor netlists with estimated wire loads) from `signoff run signoff/saddle_trit.toml` on this tree. The lane figures come from one transient a corner of 252 trits (126 written, 126 read, 396 data bits), which proves no low error rate. No figure comes from the model yet. [doc/datasheet.rst](doc/datasheet.rst) has the per-corner table and the block figures.

| Row | Limit | Figure | Corner | Status |
|---|---|---|---|---|
| Lane trit errors, write then read | 0 | 0 of 252 at tt, ss and ff | every | met |
| Read inner eye height, DFE active | at least 60 mV | 83.6 mV (70.3 at tt, 61.8 at ff) | ss | met |
| Read inner eye width | at least 0.30 UI | 0.595 UI | ss | met |
| Read energy, termination and clocks included | at most 0.7 pJ/bit (stretch 0.5) | 0.217 pJ/bit | tt | met |
| Write energy, far-end termination excluded | at most 0.7 pJ/bit (stretch 0.5) | 0.018 pJ/bit | tt | met |
| Driver level ratio | at least 0.85 | 0.871 (worst, ff) | every | met |
| Read delay step | at most 3 ps | 1.81 ps (worst, ff) | every | met |
| Read delay range | at least 100 ps | 138 ps (worst, ff) | every | met |
| Read eye, wire loads doubled | 60 mV, 0.30 UI (reported) | 83.4 mV, 0.594 UI | ss | met |
| Untrimmed slicer offset | at most 12 mV at 3 sigma | not built | every | pending |
| Error propagation a, decoded BER estimate | 0.15, 1e-12 | not built (model) | ss | pending |
| Model and IBIS-AMI eye agreement | within 20 % | not built | every, tt | pending |
| Logic bench, reset test, flow slack | see `signoff/pending` | not built | | pending |

The lane holds 979 transistors. One lane transient took 627 to 769 CPU s and its clock characterisation 200 to 363 CPU s at each corner, with four lanes and the block benches running side by side on 8 cores. In the CI run of this landing on a fresh clone, the spec check of `signoff run` took 986 s and the whole of `.ci/run` took 1015 s on 8 cores, ending SIGNOFF OPEN.

## Running it

You need the machine's EDA tools on PATH (ngspice 45, Icarus Verilog 13, Yosys and `signoff`) and the ASAP7 PDK under `$PDK_ROOT`. The first `make lane` or `make test` creates the Python venv `.venv` from `requirements.txt`, so two commands set up and run everything on a fresh machine.

Run the lane at the typical corner through `signoff sim`. It characterises the blocks, trains the real logic on the model, writes 126 trits and reads 126 trits with every data-path block as transistors, and leaves the run's decks, logs and waveforms under `build/signoff/saddle_trit.sim.lane/`:

```
make lane
```

Run the tests (about 2 minutes), which include the logic's data-path benches in Icarus and a Yosys synthesis of each module:

```
make test
```

Other targets:

| Target | What it does |
|---|---|
| `make bench BENCH=blocks` | one bench of `signoff/saddle_trit.toml` at `CORNER` (default tt_0p70v_25c) |
| `make model-cases` | regenerates `tests/cases/model/*.json` from the blocks bench at tt, ss and ff |
| `make crossed` | runs the block benches at four crossed corners (not in CI) and writes doc/crossed_corners.rst |
| `make channel` | regenerates the channel model and its loss plot |

`signoff` is a tool that this project needs and does not contain. It judges every figure of `signoff/saddle_trit.toml` against the locked limits in `signoff/saddle_trit.limits.toml` with `signoff run signoff/saddle_trit.toml`. Only a last line of SIGNOFF PASS is signed off. Items not met yet are listed with their reasons in `signoff/pending`, which CI prints. `.ci/run` installs what it uses, runs `make test` and then `signoff run` on every configuration in `signoff/`.

## Layout of the tree

| Folder | Contents |
|---|---|
| circuits/ | one subcircuit a block |
| benches/ | ngspice decks, one a bench of `signoff/saddle_trit.toml`, and the lane deck |
| channel/ | the channel model, its generator and the generated subcircuit and Touchstone file |
| rtl/ | the logic: encoder, decoder, gearboxes, PRBS, FIFO, registers, sequencer, training loops, pin slice and eight-pin top, and the lane's RTL stages |
| tb/ | the logic bench, the training and code-pin runners, and the lane's d_cosim wrapper |
| model/ | the 11B7T reference code, the PRBS generators, block parameters, the pulse response, the front end of the logic bench, the statistical eye and the lane replay |
| scripts/ | the corner script of the blocks and lane benches, the block characterisation, the slicer and mismatch benches, the crossed corners and the measurements |
| tests/ | pytest tests, own inputs in tests/cases/ |
| doc/ | datasheet, design review, design notes, block pages and figures |
