# saddle-trit

saddle-trit is the memory-controller side of a GDDR-style PAM3 data pin on the ASAP7 predictive FinFET PDK. It writes and reads 11B7T-coded trits at 11.2 GBd (17.6 Gb/s of data) over a 40 ohm single-ended channel that loses 6 dB at 5.6 GHz. The analog blocks are hand-written ngspice subcircuits, the logic is SystemVerilog and the model and scripts are Python. Board and package teams will receive it as an IBIS-AMI model.

```
 write  RTL ser32to8 (1.4 GHz) ─ tx_ser2 ─ tx_mux4 ─ tx_driver ────────┐
              tx_clkgen (5.6 GHz in: 2.8 GHz I/Q, 1.4 GHz) ────────┘   │
                                                                      pad ═ channel ═ bench DRAM
 read   RTL des8to32 ─ ring ─ rx_demux ─ rx_select x2 ─ rx_slicer x12 ─┤
              rx_ladder (6 refs) ─┘   bench 5.6 GHz ─ rx_clkbuf ─ rx_delay ─ ck, ckb ─┘  rx_term
```

A pseudo-open-drain driver with 40 ohm and 120 ohm pull-down segments writes the levels 0.70, 0.525 and 0.35 V against the DRAM's termination to VDDQ. The receiver terminates to VDDQ with 40 ohm and decides with a half-rate loop-unrolled one-tap DFE: six StrongARM slicers on each clock phase, against references from a tapped resistor ladder, and a selecting latch that picks the pair named by the other phase's last trit. The logic serves eight pins and trains each one itself: blind level search, read-delay centring and sign-sign adaptation of the DFE levels, closed around a statistical model whose parameters come from transistor simulations at the same corner.

## Results

The logic trains each pin on the model, and the lane then runs on transistors with the trained codes. The schematic figures come from ngspice on the transistor netlists with estimated wire loads, and the model figures from the statistical model on block parameters that the same bench measured at the same corner. All come from `signoff run signoff/saddle_trit.toml` in the clean-clone CI run of 2026-12-21 on commit c253e72, whose code and benches this tree keeps. The lane figures come from one transient a corner of 252 trits (126 written, 126 read, 396 data bits), which proves no low error rate. Every error rate below is a model estimate that assumes 2 mV rms noise and 1 ps rms random jitter. [doc/datasheet.rst](doc/datasheet.rst) has the per-corner tables and the block figures.

| Row | Limit | Figure | Source | Corner | Status |
|---|---|---|---|---|---|
| Lane trit errors, write then read, trained codes | 0 | 0 of 252 at tt, ss and ff | schematic | every | met |
| Read inner eye height, DFE active | at least 60 mV | 75.6 mV (68.0 at tt, 68.0 at ff) | schematic | ss | met |
| Read inner eye width | at least 0.30 UI | 0.688 UI | schematic | ss | met |
| Read energy, termination and clocks included | at most 0.7 pJ/bit (stretch 0.5) | 0.217 pJ/bit | schematic | tt | met |
| Write energy, far-end termination excluded | at most 0.7 pJ/bit (stretch 0.5) | 0.0182 pJ/bit | schematic | tt | met |
| Driver level ratio | at least 0.85 | 0.871 (worst, ff) | schematic | every | met |
| Read delay step | at most 3 ps | 1.81 ps (worst, ff) | schematic | every | met |
| Read delay range | at least 100 ps | 138 ps (worst, ff) | schematic | every | met |
| Untrimmed slicer offset, 64 seeds | at most 12 mV at 3 sigma | 9.01 mV (worst, ff) | schematic | every | met |
| Error propagation a at the trained tap | at most 0.15 | 4.4e-16 | model | ss | met |
| Decoded bit error estimate | at most 1e-12 | 2.3e-46 | model | ss | met |
| Model eye against the lane | within 20 % | 2.93 % (worst, tt; 1.28 at ss, 2.26 at ff) | model and schematic | every | met |
| IBIS-AMI eye against the lane | within 20 % | not built | | tt | pending |
| Logic bench around the model | 0 failures, 2048 patterns, time-out flag, 0 unknowns after reset | 0, 2048, 1, 0 | RTL | | met |
| Logic flow slack and routing | no negative slack at slow and fast with a 5 % derate, no route violation | setup +28.2 ps (slow), +121.0 ps (fast), hold +48.7 ps (slow), +20.5 ps (fast), 0 violations, derate 5 % | routed layout | slow, fast | met |
| Read eye, wire loads doubled | 60 mV, 0.30 UI (reported) | 74.0 mV, 0.687 UI | schematic | ss | met |
| Coarse delay-code step on a running clock (own rows) | pulses of 35 ps, ordered within 45.7 ns | 13.9 ps (ss), 1.50 ns | schematic | every | pulses pending |

The statistical eye at 1e-12 is 39.4 mV and 0.436 UI at ss (model), smaller than the burst eye above because a burst of 126 trits meets only some of the channel's tail patterns. Every local wire load doubled stands in for layout, since no analog block is drawn on ASAP7. `make wire2x` runs every bench with corners at both loads and writes [doc/wire_loads.rst](doc/wire_loads.rst); the run of 2026-12-20 (commit 86b4ed6, 84 runs, 9272 CPU s, schematic) is summarised here. Every row met at nominal loads is also met at doubled loads at all three corners, and the only failures are those already open at nominal loads (the codechange pulse rows, and the AMI eye, which is not built). The lane wrote and read its 252 trits with no error at every corner and load. The far-pad write margin moved from 16.9, 9.1 and 23.1 mV to 16.3, 7.5 and 25.1 mV at tt, ss and ff, after tx_mux4's clocked stacks were widened (before that, one written trit of 126 was wrong at ss with doubled loads). The closest margins at doubled loads are all at ss: tx_mux4 setup 0.316 UI against 0.25 (0.452 nominal), select decision 67.6 ps against 75 (59.6), slicer resolve 26.9 ps against 35 (22.9) and the write margin of the mux4 bench 16.1 mV against the own row's 12 mV (18.3). Energies per bit rose by 1 to 4 %.

The logic of eight pins carries each pin's read data into the write clock's domain through a 4-entry ring of 16-bit groups, and des8to32 hands 64-bit words to the core on the load strobe, as ser32to8 does the other way. That replaced eight 8-deep 64-bit FIFOs, 45 % of the cells, and with one PRBS checker for both training stages, each pin's codes stored once and no reset on data registers, Yosys puts the logic at 23,199 cells and 3,762 flops before placement, down from 40,186 and 8,474. The flow bench (`flow/run.sh`, listed first in the configuration) runs the stock ORFS asap7 flow on it with `flow/constraint.sdc` on four routing threads and times the routed layout one corner at a time. The read-input windows come from bench demux (q settled 250 ps before and held 268 ps after the capturing edge at the worst corner) and the write-output windows from bench mux4 (tx_ser2 needs its inputs 521 ps before its capturing edge at ss), and port budgets count from the mean clock arrival at phy's registers, so tx_ser2's ck1g4 must reach tx_ser2 at that arrival. Each ring path from a read clock to the write clock is held to one read period, and every 1.4 GHz and core clock carries 10 ps of setup uncertainty. In the CI run above the flow placed 28,671 cells with 4,178 flops, routed them with no violation in seven iterations and met every flow row: setup slack +28.2 ps at slow and +121.0 ps at fast, hold slack +48.7 and +20.5 ps, with the 5 % derate read back from its timing sessions. It took 38.4 minutes wall and 108 CPU minutes beside the four lane runs, 29.8 minutes of it in detailed routing (96.6 CPU minutes), and peaked at 9.69 GB. Own row flow_constraints checks the SDC's clocks, windows, uncertainty, ring crossing and code-pin bound in every sign-off run, and the planted fault flow_clock_period (two digits of the core clock's period swapped) is caught by it. The routed logic draws 11.9 mW at the typical corner, 1.49 mW and 0.084 pJ/bit a pin (Liberty power with the activity of a gate-level write and read of 32 core cycles each), from `flow/run.sh --power` on the CI run's routed layout (build/flow/ci_routed).

The lane holds 979 transistors. In the clean-clone CI run of 2026-12-21 on 8 cores (commit c253e72, empty HOME), each lane bench spent 154 to 170 CPU s measuring the blocks and training, and 726 to 887 CPU s in its transient at a 2 ps maximum step, which now runs 4.29 ns longer so that the read ring sets itself before the burst. `make test` took 236 s (322 tests passed), the spec check of `signoff run` 2464 s and its three faults 455 s, and the whole of `.ci/run` took 3192 s, ending SIGNOFF OPEN with 45 of 48 spec items passed (the 3 others are in signoff/pending) and 3 of 3 faults caught. That misses the 30-minute aim. The cause is the flow bench, which runs 38.4 minutes beside the lanes and so sets the length of the spec check, and the longer lane transients. The last clean-clone runs without the flow bench took 1355 s and 3064 s on two machines about twice apart in speed; no machine of the slower class has run this tree yet. The flow bench's limit is 75 minutes, about twice its wall time here.

## Running it

You need the machine's EDA tools on PATH (ngspice 45, Icarus Verilog 13, Yosys, OpenROAD and `signoff`), the ASAP7 PDK under `$PDK_ROOT` and OpenROAD-flow-scripts with its asap7 platform under `$FLOW_HOME`. The first `make lane` or `make test` creates the Python venv `.venv` from `requirements.txt`, so two commands set up and run everything on a fresh machine.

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
| `make crossed` | runs every block bench at the four crossed corners of `crossed/saddle_trit_crossed.toml` (not in CI; `CROSSED_JOBS=N` for parallel runs) and writes doc/crossed_corners.rst |
| `make wire2x` | runs every bench with corners at nominal and doubled wire loads at tt, ss and ff, six runs at a time (not in CI), and writes doc/wire_loads.rst |
| `make flow` | runs the flow bench (`flow/run.sh`) with `--power`: the logic of eight pins through the stock ORFS asap7 flow, timed at the slow and fast corners, then the GDS, a gate-level write and read of the routed netlist and its power at typical. `FLOW_CORES` sets the routing threads, 4 by default, and `FLOW_WORK` the run folder |
| `make channel` | regenerates the channel model and its loss plot |

`signoff` is a tool that this project needs and does not contain. It judges every figure of `signoff/saddle_trit.toml` against the locked limits in `signoff/saddle_trit.limits.toml` with `signoff run signoff/saddle_trit.toml`. Only a last line of SIGNOFF PASS is signed off. Items not met yet are listed with their reasons in `signoff/pending`, which CI prints. `.ci/run` installs what it uses, runs `make test` and then `signoff run` on every configuration in `signoff/`.

## Layout of the tree

| Folder | Contents |
|---|---|
| circuits/ | one subcircuit a block |
| benches/ | ngspice decks, one a bench of `signoff/saddle_trit.toml`, and the lane deck |
| channel/ | the channel model, its generator and the generated subcircuit and Touchstone file |
| rtl/ | the logic: encoder, decoder, gearboxes, PRBS, read ring, registers, sequencer, training loops, pin slice and eight-pin top, and the lane's RTL stages |
| tb/ | the logic bench, the training and code-pin runners, and the lane's d_cosim wrapper |
| model/ | the 11B7T reference code, the PRBS generators, block parameters, the pulse response, the front end of the logic bench, the statistical eye and the lane replay |
| scripts/ | the corner script of the blocks and lane benches, the block characterisation, the slicer and mismatch benches, the crossed corners and the measurements |
| flow/ | the ORFS configuration and SDC of the logic, the flow script, its timing and power session, the constraint check and the gate-level power testbench |
| tests/ | pytest tests, own inputs in tests/cases/ |
| doc/ | datasheet, design review, design notes, block pages and figures |
| crossed/ | the crossed-corner configuration, which includes the sign-off configuration and adds four corners |
