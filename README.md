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

RESULTS_TABLE

## Running it

You need the machine's EDA tools on PATH (ngspice 45, Icarus Verilog 13 and `signoff`), the ASAP7 PDK under `$PDK_ROOT`, and a Python 3 venv with the packages of `requirements.txt`:

```
/usr/bin/python3 -m venv .venv && .venv/bin/pip install -r requirements.txt
```

Run the lane at the typical corner (126 trits written, then 126 read, every data-path block as transistors):

```
make lane
```

Run the tests:

```
make test
```

`signoff` is a tool that this project needs and does not contain. It judges every figure of `signoff/saddle_trit.toml` against the locked limits in `signoff/saddle_trit.limits.toml` with `signoff run signoff/saddle_trit.toml`. Only a last line of SIGNOFF PASS is signed off. Items not met yet are listed with their reasons in `signoff/pending`, which CI prints. `.ci/run` installs what it uses, runs `make test` and then `signoff run` on every configuration in `signoff/`.

## Layout of the tree

| Folder | Contents |
|---|---|
| circuits/ | one subcircuit a block |
| benches/ | ngspice decks, one a bench of `signoff/saddle_trit.toml`, and the lane deck |
| channel/ | the channel model, its generator and the generated subcircuit and Touchstone file |
| rtl/, tb/ | the lane's RTL stages and the d_cosim wrapper |
| model/ | the 11B7T reference code and the PRBS generators |
| scripts/ | the corner script of the lane bench and its measurements |
| tests/ | pytest tests, own inputs in tests/cases/ |
| doc/ | datasheet, design review, design notes, block pages and figures |
