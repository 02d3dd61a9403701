# saddle-trit

saddle-trit is the memory-controller side of a GDDR-style PAM3 data pin on the ASAP7 predictive FinFET PDK. It writes and reads 11B7T-coded trits at 11.2 GBd (17.6 Gb/s of data) over a 40 ohm single-ended channel that loses 6 dB at 5.6 GHz. The analog blocks are hand-written ngspice subcircuits, the logic is SystemVerilog and the model and scripts are Python. Board and package teams receive it as an IBIS-AMI model: `ibis/saddle_trit.ibs`, generated from transistor runs at three corners, with the AMI receiver of `ami/`.

```
 write  RTL ser32to8 (1.4 GHz) ─ tx_ser2 ─ tx_mux4 ─ tx_driver ────────┐
              tx_clkgen (5.6 GHz in: 2.8 GHz I/Q, 1.4 GHz) ────────┘   │
                                                                      pad ═ channel ═ bench DRAM
 read   RTL des8to32 ─ ring ─ rx_demux ─ rx_select x2 ─ rx_slicer x12 ─┤
              rx_ladder (6 refs) ─┘   bench 5.6 GHz ─ rx_clkbuf ─ rx_delay ─ ck, ckb ─┘  rx_term
```

A pseudo-open-drain driver with 40 ohm and 120 ohm pull-down segments writes the levels 0.70, 0.525 and 0.35 V against the DRAM's termination to VDDQ. The receiver terminates to VDDQ with 40 ohm and decides with a half-rate loop-unrolled one-tap DFE: six StrongARM slicers on each clock phase, against references from a tapped resistor ladder, and a selecting latch that picks the pair named by the other phase's last trit. The logic serves eight pins and trains each one itself: blind level search, read-delay centring and sign-sign adaptation of the DFE levels, closed around a statistical model whose parameters come from transistor simulations at the same corner.

## Results

The logic trains each pin on the model, and the lane then runs on transistors with the trained codes and the estimated inter-block wire loads. The schematic figures come from ngspice on the transistor netlists with estimated wire loads, and the model figures from the statistical model on block parameters that the same bench measured at the same corner. The rows of the lane, the model, the IBIS-AMI eye, the read delay line and the delay-code change come from `make wire2x` of 2026-12-22 at commit 9def98c, which runs the benches of `signoff/saddle_trit.toml` one corner and wire load at a time (nominal loads unless named, in build/wire2x), after the last change to rx_delay. The logic bench row comes from `signoff sim signoff/saddle_trit.toml logic` on the same commit (build/logic_run/ckb_fix). The other rows come from `signoff run signoff/saddle_trit.toml` in the clean-clone CI run of 2026-12-21 on commit cf7920d (see below), which ended SIGNOFF PASS; their circuits and benches have not changed since. The lane figures come from one transient a corner of 252 trits (126 written, 126 read, 396 data bits), which proves no low error rate. Every error rate below is a model estimate that assumes 2 mV rms noise and 1 ps rms random jitter at the slicer input and leaves out supply noise, crosstalk and deterministic jitter. [doc/datasheet.rst](doc/datasheet.rst) has the per-corner tables and the block figures.

| Row | Limit | Figure | Source | Corner | Status |
|---|---|---|---|---|---|
| Lane trit errors, write then read, trained codes | 0 | 0 of 252 at tt, ss and ff, at nominal and doubled wire loads | schematic | every | met |
| Read inner eye height, DFE active | at least 60 mV | 76.2 mV (72.1 at tt, 70.6 at ff) | schematic | ss | met |
| Read inner eye width | at least 0.30 UI | 0.688 UI | schematic | ss | met |
| Read energy, termination and clocks included | at most 0.7 pJ/bit (stretch 0.5) | 0.222 pJ/bit | schematic | tt | met |
| Write energy, our supplies and our driver's dissipation, far-end termination excluded | at most 0.7 pJ/bit (stretch 0.5) | 0.120 pJ/bit (0.018 our supplies, 0.101 our driver) | schematic | tt | met |
| Driver level ratio | at least 0.85 | 0.871 (worst, ff) | schematic | every | met |
| Read delay step, settled edges, rising edges of ck_out and ckb_out | at most 3 ps | 2.27 ps on ck_out, 2.50 ps on ckb_out (worst, ss) | schematic | every | met |
| Read delay backward step of ck_out (own row) | at most one fine step | 0.61 of a fine step (worst, ff; 0.65 on ckb_out, which no row judges) | schematic | every | met |
| Read delay range, ck_out and ckb_out | at least 100 ps | 138 ps on ck_out, 136 ps on ckb_out (worst, ff) | schematic | every | met |
| Untrimmed slicer offset, 64 seeds | at most 12 mV at 3 sigma | 8.96 mV (worst, ff) | schematic | every | met |
| Select near zero overdrive, 42 cases (own row) | no double or empty class selection | 0 | schematic | ss | met |
| Termination gate from its rail (own rows) | at most 30 mV | 15.7 mV in bench term, 15.3 mV in the lane (worst, ff) | schematic | every | met |
| Error propagation a at the trained tap | at most 0.15 | below 1e-12 | model | ss | met |
| Decoded bit error estimate | at most 1e-12 | below 1e-12; it reaches 1e-12 at 5.81 mV rms noise or 3.82 ps rms jitter | model | ss | met |
| Model eye against the lane | within 20 % | 3.22 % (worst, tt; 1.16 at ss, 2.76 at ff) | model and schematic | every | met |
| IBIS-AMI eye against the lane, the .ibs receiver and board_to_dram.s2p by convolution, equalised by the AMI model through pyibis-ami | within 20 % | 7.36 % (77.44 mV against the lane's 72.13 mV, 126 read trits) | model and schematic | tt | met |
| Logic bench around the model | 0 failures, 2048 patterns, time-out flag, 0 unknowns after reset | 0, 2048, 1, 0 | RTL | | met |
| Logic flow slack and routing | no negative slack at slow and fast with a 5 % derate, no route violation | setup +35.3 ps (slow), +127.4 ps (fast), hold +43.4 ps (slow), +16.7 ps (fast), 0 violations, derate 5 % | routed layout | slow, fast | met |
| Read eye, wire loads doubled | 60 mV, 0.30 UI (reported) | 78.1 mV, 0.682 UI | schematic | ss | met |
| Delay-code change with the read clock stopped, 36 swept events (own rows) | pulses of at least 35 ps, ordered within 45.7 ns | 82.7 ps on ck, 85.6 ps on ckb, 1.71 ns (worst, ss) | schematic | every | met |
| rx_demux held through four 6 ns clock stops (own rows) | no stored node moved, no group out of order | 0, 0 | schematic | ss | met |

The statistical eye at 1e-12 is 39.7 mV and 0.436 UI at ss (model), smaller than the burst eye above because a burst of 126 trits meets only some of the channel's tail patterns. Every local and inter-block wire load doubled stands in for layout, since no analog block is drawn on ASAP7. `make wire2x` runs every bench with corners at both loads and writes [doc/wire_loads.rst](doc/wire_loads.rst). In its run of 2026-12-22 at commit 9def98c (build/wire2x, 96 runs, 18,542 CPU s, schematic) every row met at nominal loads was also met at doubled loads at all three corners. The page lists three failures, all of the lane at tt with doubled loads: the lane computes the IBIS-AMI eye only at tt with nominal loads, where the specification binds it, so its figures are printed at one load only. The lane wrote and read its 252 trits with no error at every corner and load, with read eyes of 72.1, 76.2 and 70.6 mV at nominal loads and 75.4, 78.1 and 71.2 mV at doubled loads at tt, ss and ff. The closest margins at doubled loads are all at ss: slicer resolve 34.3 ps against 35 (30.5 nominal), slicer plus select 73.3 ps against 75 (63.3), tx_mux4 setup 0.316 UI against 0.25 (0.451), the read delay step 2.73 ps against 3 (2.27) and the far-pad write margin of the lane, 7.7 mV (10.0). Before the last widening of rx_slicer's regeneration pair and rx_select's latch (commit 8d29327), the slicer took 36.8 ps and the select 81.5 ps there.

The logic of eight pins carries each pin's read data into the write clock's domain through a 4-entry ring of 16-bit groups, and des8to32 hands 64-bit words to the core on the load strobe, as ser32to8 does the other way. Every change of a pin's delay code, from training, a register write, an override or a new training start, is a request that the sequencer carries out alone: it drops the pin's rx_run, which stops the read clock at rx_delay's input on whole pulses, writes the code a core cycle later, raises rx_run a core cycle after that, and restarts the pin's des8to32 after its wait. The ring is never restarted, so it keeps its read offset through the stop, which removes exactly two turns of it (design review, case C1). The flow bench (`flow/run.sh`, listed first in the configuration) runs the stock ORFS asap7 flow on the logic with `flow/constraint.sdc` on four routing threads and times the routed layout one corner at a time. The read-input windows come from bench demux, the worse of nominal and doubled wire loads (q settled 204 ps before the capturing edge at ss with doubled loads and held 274 ps after it at ff, with the read ring's pin loads) and the write-output windows from bench mux4 (tx_ser2 needs its inputs 521 ps before its capturing edge at ss), and port budgets count from the mean clock arrival at phy's registers, so tx_ser2's ck1g4 must reach tx_ser2 at that arrival. Each ring path from a read clock to the write clock is held to one read period, every 1.4 GHz and core clock carries 10 ps of setup uncertainty, the code pins get a core period and rx_run a core period less the 0.8 ns that rx_delay needs to stop. In the CI run above the flow placed 29,182 cells with 4,265 flops, routed them with no violation and met every flow row: setup slack +35.3 ps at slow and +127.4 ps at fast, hold slack +43.4 and +16.7 ps, with the 5 % derate read back from its timing sessions. It took 71.4 minutes wall and 181.8 CPU minutes beside the four lane runs on the slower machine class and peaked at 9.44 GB. Own row flow_constraints checks the SDC's clocks, windows, uncertainty, ring crossing and code-pin and rx_run bounds in every sign-off run, and the planted fault flow_clock_period (two digits of the core clock's period swapped) is caught by it. The routed logic of commit c253e72, before the clock stop, drew 11.9 mW at the typical corner, 1.49 mW and 0.084 pJ/bit a pin (Liberty power with the activity of a gate-level write and read of 32 core cycles each, `flow/run.sh --power`, build/flow/ci_routed); it was not measured again.

The lane holds 1205 transistors. The latest clean-clone CI run, of 2026-12-22 on commit c24907d (8 cores, empty HOME, an AMD EPYC of the faster class), took 2376 s and exited 0: `make test` ran 544 tests in 41 s, the spec check passed 60 of 60 items in 1981 s, the five planted faults were all caught in 324 s, and the run ended SIGNOFF PASS with `signoff/pending` empty. The clean-clone CI run of 2026-12-21 on commit cf7920d (8 cores, empty HOME, a machine of the slower class, a 2.0 GHz Xeon) took 4285 s and exited 0: `make test` ran 543 tests in 70 s on 8 processes, the spec check of `signoff run` passed 58 of 58 items in 3700 s, the five planted faults were all caught in 464 s, and the run ended SIGNOFF PASS with `signoff/pending` empty. For its last 3 minutes the fault phase shared the machine with the set-up and start of a release run (below). That misses the 30-minute aim: the spec check is CPU-bound, about 8 benches at a time on 8 cores. Its longest runs were the flow bench (56.1 minutes wall and 146.4 CPU minutes on four routing threads, most of it in detailed routing, peak 9.72 GB), the four lanes (28 to 32 minutes each, the lane at ss with doubled wires 32 minutes; the typical lane spent 337 CPU s measuring the blocks and training and 1164 CPU s in its transient) and the three codechange benches (31 to 33 minutes). The previous clean-clone CI run, on commit 8ffd329, took 7560 s on the same machine class. Four changes brought it down, none of which changes what is checked: the tests run in 8 processes (pytest-xdist); bench delay steps at 0.75 ps instead of 0.5 ps with KLU, which cuts its CPU by 42 % and moves every figure by under a tenth of its margin; the logic bench runs its steps in four worker processes, so its planted fault took minutes instead of 22; and bench demux_stop holds the stopped-clock run of rx_demux on its own, so the planted fault on it reruns 5 minutes of simulation instead of 18. The codechange rows also come first among the own rows, so that signoff starts those runs early.

A release run, `signoff run signoff/saddle_trit.toml --release`, was made once on a second clean clone of commit cf7920d on the same machine, from 2026-12-21 20:35 UTC, its first 2 minutes beside the end of the CI run above (its Python environment was made before that and is not counted). It took 4317 s and exited 0. Its verdict lines, as printed (the N/A lines and the notes left out):

```
PASS  lock         2 of 2 items passed, 0 s
PASS  spec         58 of 58 items passed, 3924 s
PASS  faults       5 of 5 items passed, 392 s
SIGNOFF PASS saddle_trit: 3 passed; not applicable: logic, liberty, arcs, reference, rebuilt, goals
```

## Running it

You need the machine's EDA tools on PATH (ngspice 45, Icarus Verilog 13, Yosys, OpenROAD and `signoff`), the ASAP7 PDK under `$PDK_ROOT` and OpenROAD-flow-scripts with its asap7 platform under `$FLOW_HOME`. The first `make lane` or `make test` creates the Python venv `.venv` from `requirements.txt`, so two commands set up and run everything on a fresh machine.

Run the lane at the typical corner through `signoff sim`. It characterises the blocks, trains the real logic on the model, writes 126 trits and reads 126 trits with every data-path block as transistors and the estimated inter-block wires, and leaves the run's decks, logs and waveforms under `build/signoff/saddle_trit.sim.lane/`:

```
make lane
```

`make lane` runs one lane, at `CORNER` (default tt_0p70v_25c) with nominal wire loads. `make lane WIRE_SCALE=2` runs it with every wire load doubled. In the clean-clone CI run below, on 8 cores of the slower machine class beside the other benches, one lane took 28 to 32 minutes, most of it in one single-threaded transient; a fresh-clone `make lane` alone was last timed at 21.6 minutes for two lanes on the faster class. It prints every lane figure and judges each lane row, and it exits with status 1 when a lane row is missed or has no figure, so make then ends with `Error 1`. Read the `row ...` lines for the verdict of each row. In a `signoff sim` lane run at tt of 2026-12-21 (build/ami/lane_tt_check) every lane row was met, the AMI eye included.

Run the tests (about 70 s in 8 processes; `TEST_WORKERS` sets the count), which include the logic's data-path benches in Icarus, a Yosys synthesis of each module, the AMI library built and driven through pyibis-ami, and the IBIS model read back and compared with a fresh typical run:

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
| `make ibis` | regenerates `ibis/saddle_trit.ibs` from ngspice runs of tx_driver and rx_term at typ, min and max (about a minute) |
| `make ami` | builds the AMI receiver `build/ami/libsaddle_trit_ami.so` from `ami/saddle_trit_ami.cpp` |

`signoff` is a tool that this project needs and does not contain. It judges every figure of `signoff/saddle_trit.toml` against the locked limits in `signoff/saddle_trit.limits.toml` with `signoff run signoff/saddle_trit.toml`. Only a last line of SIGNOFF PASS is signed off. Items not met yet are listed with their reasons in `signoff/pending`, which CI prints. `.ci/run` installs what it uses, runs `make test` and then `signoff run` on every configuration in `signoff/`.

## IBIS-AMI model

`ibis/saddle_trit.ibs` holds one pin, DQ, with a model for each of its states: the read with the termination on (the termination as the power clamp, C_comp and our package), the idle pin, and the write through the 40 ohm and the 120 ohm segment (pull-down I-V, ramps and V-t tables into 40 ohm to VDDQ). Its typ, min and max columns are the corners tt_0p70v_25c, ss_0p665v_105c and ff_0p735v_0c. The read model names the AMI receiver, a one-tap loop-unrolled PAM3 DFE: `make ami` builds `libsaddle_trit_ami.so` into `build/ami`, and a tool expects it and `ami/saddle_trit.ami` beside the .ibs. Its parameters are the six trained thresholds (vref0 to vref5, volts at the pad) and the sampling phase (sample_phase_ui). IBIS 7.0 has no PAM3 modulation, so the model must not be run as NRZ. In pyibis-ami 10.1:

```python
from pyibisami.ami.model import AMIModel
from pyibisami.ami.configurator import AMIParamConfigurator

config = AMIParamConfigurator(open("saddle_trit.ami").read())
config.set_param_val(["Model_Specific", "vref0"], 0.44)  # likewise vref1 to vref5 and sample_phase_ui
init = config.get_init(ui, ui / 64, impulse_v_per_s, ami_params=config.input_ami_params)
model = AMIModel("/abs/path/libsaddle_trit_ami.so")
model.initialize(init)
out, clocks, params_out = model.getWave(pad_wave, bits_per_call=len(pad_wave) // 64)
```

The sample interval must divide the UI exactly, and the whole burst goes into one GetWave call. The datasheet's section "IBIS-AMI model" gives the parameters' ranges and the outputs, and the IBIS model page (doc/ibis.rst) the tables and how they were made.

## Layout of the tree

| Folder | Contents |
|---|---|
| circuits/ | one subcircuit a block |
| benches/ | ngspice decks, one a bench of `signoff/saddle_trit.toml`, and the lane deck |
| channel/ | the channel model, its generator and the generated subcircuit and Touchstone files |
| ibis/ | the IBIS model of the DQ pin and its generator |
| ami/ | the AMI receiver (C++ source, .ami file, Makefile) and the IBIS-AMI read eye of the lane bench |
| rtl/ | the logic: encoder, decoder, gearboxes, PRBS, read ring, registers, sequencer, training loops, pin slice and eight-pin top, and the lane's RTL stages |
| tb/ | the logic bench, the training and code-pin runners, and the lane's d_cosim wrapper |
| model/ | the 11B7T reference code, the PRBS generators, block parameters, the pulse response, the front end of the logic bench, the statistical eye and the lane replay |
| scripts/ | the corner script of the blocks and lane benches, the block characterisation, the slicer and mismatch benches, the crossed corners and the measurements |
| flow/ | the ORFS configuration and SDC of the logic, the flow script, its timing and power session, the constraint check and the gate-level power testbench |
| tests/ | pytest tests, own inputs in tests/cases/ |
| doc/ | datasheet, design review, design notes, block pages and figures |
| crossed/ | the crossed-corner configuration, which includes the sign-off configuration and adds four corners |
