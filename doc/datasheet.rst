saddle-trit datasheet
=====================

saddle-trit is the memory-controller side of one GDDR-style PAM3 data pin on the ASAP7 predictive FinFET PDK. It writes and reads 11B7T-coded trits at 11.2 GBd, which carries 17.6 Gb/s of data, over a 40 ohm single-ended channel that loses 6 dB at 5.6 GHz. Every figure below is labelled with its source. A schematic figure comes from ngspice on the transistor netlists of ``circuits/`` with estimated wire loads (0.15 fF a local net). A model figure comes from the statistical model of ``model/`` on block parameters that the blocks bench measures on those netlists at the same corner. No layout is drawn.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Corner
     - Devices
     - Supply
     - Temperature
     - Resistors and capacitors
   * - tt_0p70v_25c
     - typical
     - 0.70 V
     - 25 C
     - nominal
   * - ss_0p665v_105c
     - slow
     - 0.665 V
     - 105 C
     - +20 %
   * - ff_0p735v_0c
     - fast
     - 0.735 V
     - 0 C
     - -20 %

The channel and the bench DRAM are bench elements and do not change with the corner. The DRAM drives the levels 0, vdd/2 and vdd through 40 ohm with 25 ps edges and terminates the writes with 40 ohm to VDDQ.

Training
--------

The logic trains each pin on the model before the lane runs. The blocks steps of the lane bench measure the blocks at the corner on the transistor netlists (termination, pad loading, ladder taps, the delay-code table, ck and ckb skew, the 12 slicers' offsets for the seeds 7101 to 7112, the slicer aperture, the driver levels and edges), build the model from them, and run the real RTL's training (one pin with its registers, sequencer and training engine) in Icarus around the model's front end, at the clock-to-data phase of the lane's bench clocks. Training runs blind level search, delay centring on NRZ PRBS, sign-sign estimation of the DFE levels and a PAM3 check. The lane then loads the trained codes into the pin slice through its registers in a short Icarus run and ties exactly the 204 code-pin levels that the RTL drives. The codes below are from the lane bench of the CI run named under Lane.

.. list-table::
   :header-rows: 1

   * - Figure (model)
     - tt_0p70v_25c
     - ss_0p665v_105c
     - ff_0p735v_0c
   * - Delay code (coarse, fine)
     - 57 (6, 3)
     - 93 (10, 3)
     - 83 (9, 2)
   * - Tap codes (vref0 to vref5)
     - 20 10 24 14 28 18
     - 17 8 20 12 24 16
     - 25 12 28 16 31 19
   * - Training (core cycles)
     - 7423
     - 8157
     - 8125
   * - Trained instant from the eye centre (UI)
     - -0.039
     - +0.027
     - -0.045

.. image:: figures/training_ss.png

The figure shows the references and the delay code during training at ss_0p665v_105c (model, blocks steps of the lane bench in the CI run named under Lane): level search sweeps every reference together, delay centring sweeps the delay codes in order and returns to the centre of the first complete window, and tap estimation moves one reference at a time onto a class level before the six references are set.

Lane
----

One transient a corner writes 126 trits (18 codewords of 11B7T-coded PRBS15, 198 data bits) and then reads 126 trits behind an 8-trit preamble, with the trained codes. Every data-path block is transistors, the 12 slicers carry the threshold mismatch of the seeds that the model was characterised with, and the RTL stages (ser32to8, des8to32 and the sequencer's direction logic) run in Icarus through d_cosim. The direction logic enables the termination two core cycles after the last write word, and the read burst starts one core cycle later, on the bench clock edge that launches that core edge. The written trits are decided at the far pad by the bench DRAM's sampler, whose references sit midway between the received class means. The read trits are the ones that rx_demux hands to des8to32. The read eye is taken at the slicer input at the sampling instants of the lane's own clocks, about the trained ladder references, over the 126 read trits, as the worst of the six thresholds and two phases. The model replays the same burst by pulse-response superposition at the same instants and references, with noise, jitter and offset off, and takes the same eye. Energy is the energy of the path's own supplies over the burst divided by 198 data bits. The write path excludes the far-end termination, and the read path includes the termination and the read clock path.

The lane figures are schematic and the replay figures are model, from the lane bench of ``signoff run signoff/saddle_trit.toml`` in the clean-clone CI run of 2026-12-21 on commit d4508bd ("Clock stop for delay-code changes ..."), with 252 trits (396 data bits) simulated at each corner. A run this short proves no low error rate.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt_0p70v_25c
     - ss_0p665v_105c
     - ff_0p735v_0c
   * - Written trits in error
     - 0
     - 0
     - 0
   * - Read trits in error
     - 0
     - 0
     - 0
   * - Read inner eye height (mV)
     - 67.0
     - 76.9
     - 67.0
   * - Read inner eye width (UI)
     - 0.695
     - 0.671
     - 0.677
   * - Model replay eye height (mV), model
     - 69.0
     - 79.7
     - 68.9
   * - Model against lane (%)
     - 3.06
     - 3.58
     - 2.83
   * - Lane sampling instant from the model's eye centre (UI)
     - -0.038
     - +0.029
     - -0.039
   * - Termination on before the burst (ns)
     - 2.723
     - 2.709
     - 2.726
   * - Write margin at the far pad (mV)
     - 16.9
     - 9.1
     - 23.1
   * - Read energy (pJ/bit)
     - 0.218
     - 0.177
     - 0.269
   * - Write energy (pJ/bit)
     - 0.0182
     - 0.0149
     - 0.0235
   * - Lane transient (CPU s)
     - 1000
     - 944
     - 1100
   * - Blocks steps (CPU s)
     - 178
     - 187
     - 190

The write margin is the least distance of a far-pad sample from the nearer DRAM reference at the chosen sampling phase. It is thin at the slow corner because the write path has no equalisation. A write-path FFE is the remedy.

.. image:: figures/read_eye_ss.png

.. image:: figures/read_eye_tt.png

.. image:: figures/write_eye_tt.png

Wire loads doubled
~~~~~~~~~~~~~~~~~~

Layout is stood in for by doubling every local wire load (``wire_scale`` = 2).
The full table of every bench at both loads and three corners is in the wire
loads page, made by ``make wire2x`` on 2026-12-20 (commit 86b4ed6, 84 runs,
schematic, 252 lane trits a corner and load). Every row met at nominal loads
is met at doubled loads at every corner. ``make wire2x`` was not run again
after the clock stop changed rx_delay and rx_demux. In the CI run named under
Lane, the lane at ss with doubled loads wrote and read its 252 trits with no
error, with a read eye of 75.1 mV and 0.686 UI and a far-pad write margin of
7.5 mV.

.. list-table::
   :header-rows: 1

   * - Figure (lane unless named)
     - tt, 1x / 2x
     - ss, 1x / 2x
     - ff, 1x / 2x
   * - Trit errors of 252
     - 0 / 0
     - 0 / 0
     - 0 / 0
   * - Read eye (mV)
     - 67.9 / 74.5
     - 75.6 / 74.8
     - 52.7 / 67.5
   * - Read eye (UI)
     - 0.696 / 0.696
     - 0.688 / 0.686
     - 0.677 / 0.675
   * - Far-pad write margin (mV)
     - 16.9 / 16.3
     - 9.1 / 7.5
     - 23.1 / 25.1
   * - Read energy (pJ/bit)
     - 0.217 / 0.219
     - 0.176 / 0.179
     - 0.268 / 0.270
   * - Write energy (pJ/bit)
     - 0.0182 / 0.0188
     - 0.0149 / 0.0155
     - 0.0235 / 0.0240
   * - tx_mux4 setup (UI, mux4, min 0.25)
     - 0.603 / 0.523
     - 0.452 / 0.316
     - 0.684 / 0.636
   * - Slicer plus select (ps, select, max 75)
     - 47.6 / 51.6
     - 59.6 / 67.6
     - 40.6 / 42.6
   * - Read delay step (ps, delay, max 3)
     - 1.27 / 1.27
     - 1.54 / 1.68
     - 1.81 / 1.50

The read eye moves with the codes that training finds at each load more than
with the loads themselves. Before tx_mux4's clocked stacks were widened to 4
and 6 fins, the lane at ss with doubled loads wrote one trit of 126 wrong
(margin 3.4 mV). Own row ``write_margin_wire2x`` now holds the mux4 bench's
far-pad margin at ss with doubled loads at 12 mV or more in every sign-off
run (16.1 mV in that run).

Error estimates
---------------

The statistical eye of the one-tap loop-unrolled DFE is computed by the model at the trained references and sampling instant, with the measured slicer offsets, and assumes 2 mV rms of Gaussian noise at the slicer input and 1 ps rms of random jitter. The symbol error rate and the bit error rate follow equations (1) to (3) of "Analysis of High Efficiency Coding Scheme for PAM3 Based Physical Link", section III, and the error-propagation probability a follows its equation (4) at the trained tap. The decoded bit error estimate counts, over all 2048 11-bit words, the bits that each single-trit error costs after decoding. Every figure below is a model estimate under those assumptions, not a measured rate, from the blocks steps of the lane bench of the same run. The specification binds a and the decoded estimate at the slow corner.

.. list-table::
   :header-rows: 1

   * - Figure (model)
     - tt_0p70v_25c
     - ss_0p665v_105c
     - ff_0p735v_0c
   * - Error propagation a
     - 3.1e-15
     - 4.1e-25
     - 3.1e-16
   * - Decoded BER estimate
     - 2.1e-44
     - 8.6e-62
     - 4.3e-43
   * - SER estimate
     - 2.2e-44
     - 8.8e-62
     - 4.4e-43
   * - Statistical eye height at 1e-12 (mV)
     - 33.2
     - 47.2
     - 34.5
   * - Statistical eye width at 1e-12 (UI)
     - 0.450
     - 0.423
     - 0.431
   * - h1/h0 at the trained references
     - 0.222
     - 0.191
     - 0.207

The statistical eye at 1e-12 is smaller than the lane's burst eye, because the burst of 126 trits meets only some of the channel's tail patterns, while the statistical eye takes all of them with noise and jitter.

.. image:: figures/stat_eye_ss.png

The bathtubs are those of the slow corner at the trained references and sampling instant of the run above (model, scripts/plot_model.py on the model parameters of the ss lane bench in the CI run of commit d4508bd, references 0.399, 0.519, 0.418, 0.545, 0.443 and 0.570 V, 59.6 ps after the DRAM edge). The plot gives 47.2 mV and 0.423 UI at 1e-12, as the table, and a decoded estimate of 6.6e-62 against the table's 8.6e-62. The script took the references rounded as the run printed them, and the difference was not traced further.

Blocks
------

The figures are schematic, from each block's own bench in ``signoff/saddle_trit.toml`` at the typical corner unless named. The lane holds 1125 transistors, 69 resistors and 459 capacitors (lane bench at tt, build/lane_run/tt, 2026-12-21), 146 transistors more than before the clock stop: 32 in rx_delay and 114 in rx_demux.

.. list-table::
   :header-rows: 1

   * - Block
     - Transistors
     - Figures (bench)
   * - tx_clkgen
     - 54
     - quadrature error 0.44 ps, 0.036 mW (clkgen)
   * - tx_ser2
     - 108
     - mux4 inputs settled 0.45 UI before and held 1.26 UI after each window, worst corner; d inputs needed 521 ps before and 0 ps after the capturing ck1g4 edge at ss (mux4)
   * - tx_mux4
     - 58
     - write chain 0.266 mW at tt, 56 trits with no error at every corner, far-pad margin 16.1 mV at ss with doubled wire loads (mux4)
   * - tx_driver
     - 20
     - level ratio 0.982, 0.924 and 0.871 at tt, ss and ff, segment ratio 3.004 (driver)
   * - rx_term
     - 1
     - 40.0 ohm at tt, 49.4 ohm at ss, 31.8 ohm at ff (select)
   * - rx_ladder
     - 192
     - 93 uA, step 6.7 mV, kickback 0.75 mV at the slicer gates, lower code 31 at 0.733 of vdd (ladder); every tap within 0.21 mV of its fraction of vdd at every corner (ladder_taps); every reference within 1 mV 52.9, 78.2 and 33.7 ns after the largest code step at tt, ss and ff (ladder_settle)
   * - rx_slicer
     - 15 (x12)
     - resolves 10 mV in 17.0 ps at tt and 22.9 ps at ss with 0.15 fF output wires, 13 uW (slicer); 0.4 pF on its reference pin; untrimmed offset 9.00, 8.96 and 9.01 mV at 3 sigma at tt, ss and ff over 64 seeds, 8.93 mV at ss with wire loads doubled (mismatch)
   * - rx_select
     - 60 (x2)
     - slicer plus select 47.6 ps at tt and 59.6 ps at ss, 44 trits with no error at every corner (select)
   * - rx_demux
     - 252
     - every stored node static; same trit order from all four divider states, q settled 240 ps before and held 273 ps after ck1g4 at ss; four 6 ns clock stops at every corner with no stored node moved and no group out of order, 0.016 mW (demux, build/demux_run, 2026-12-21)
   * - rx_clkbuf
     - 4
     - see rx_delay
   * - rx_delay
     - 136
     - largest step 1.29, 1.57 and 1.89 ps and range 160, 202 and 139 ps at tt, ss and ff, 0.37 mW (delay, build/delay_run, 2026-12-21). run stops the line within 0.59 ns at ss. Over 36 events of stop, coarse step between 7 and 8 and restart, with the stop and restart swept over a clock period, the shortest pulse at the slicers is 85.0, 83.2 and 85.5 ps on ck and 87.2, 86.0 and 87.4 ps on ckb at tt, ss and ff, and rx_demux is a pure shift of the stream 1.44, 1.86 and 1.59 ns after the last restart (codechange, clean-clone CI run of commit d4508bd)

Logic interface
---------------

The logic of eight pins (``phy``) runs at 350 MHz, with ser32to8 and des8to32 at 1.4 GHz. One training engine trains the pins in turn, so training takes 58,308 to 62,610 core cycles for eight pins around the model at the three corners, about 179 us at most, with every delay step carried out through the sequencer's clock stop (logic bench, ``signoff sim signoff/saddle_trit.toml logic``, build/logic_run/clockstop, 2026-12-21, RTL). The integration needs the following.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Item
     - Requirement
   * - Register bus
     - A write reaches its register one core cycle after reg_we, and the tap code pins change in the same cycle as the register. A new delay code waits for the sequencer, which drops the pin's rx_run, writes the code pins a core cycle later and raises rx_run a core cycle after that. A read returns reg_rdata one core cycle after the address is set. STATUS (0x10) holds done, timeout, busy, the last failure cause, the stage and, in bits 15:12, the pin in training.
   * - Write clock
     - tx_ser2's ck1g4 must reach tx_ser2 at the mean arrival of tx_ck1g4 at phy's registers, which ``make flow`` prints at the slow and fast corners (write_clock_mean_slow_ns, write_clock_mean_fast_ns), because tx_ser2's 521 ps setup leaves 193 ps of a write period for the launch.
   * - Load strobe
     - clk and tx_strobe come from one divider of the write clock. tx_strobe is high in the third write period after each rising core edge, so ser32to8 loads each core word three write periods after its launch. phy takes tx_strobe into one flop and rebuilds each pin's strobe four flops on, a core cycle later, so tx_strobe must keep exactly one pulse in every four write periods, and its first pulse after reset loads no word.
   * - Write pattern
     - One generator feeds every pin. Odd pins send each trit t as 2 - t, so a checker of the written pattern at the far end must mirror odd pins back.
   * - Read data
     - rx_q of each pin is timed against the edge of its own rx_ck1g4 at the port, as rx_demux launches it.
   * - Read clock run
     - rx_run of each pin goes to rx_delay's run input. It is high out of reset and falls a core cycle before the sequencer writes a new delay code and rises a core cycle after. It must reach rx_delay at least 0.8 ns before the next core edge, because the line takes up to 0.59 ns at ss to stop. After a delay change on a trained pin its word framing can move, and the pin must be aligned again (design review, case C1).

Logic flow and energy
---------------------

The logic of eight pins is placed and routed by the flow bench (flow/run.sh), which runs the stock ORFS asap7 flow on four routing threads and then times the routed design one corner at a time with its extracted parasitics. The layout figures below come from the clean-clone CI run of 2026-12-21 on commit d4508bd, where the bench ran beside the four lane runs. The power is OpenSTA's at the typical corner's Liberty, with switching activity from a gate-level simulation of a routed netlist writing and then reading for 32 core cycles each (``flow/run.sh --power`` on the layout of the CI run of commit c253e72, build/flow/ci_routed, before the sequencer's clock stop and the rx_run outputs were added; it was not run again on this layout).

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Figure
     - Value
     - Source
   * - Cells, flops
     - 29,182, 4,265
     - routed layout
   * - Setup slack at slow, at fast (ns)
     - +0.0353, +0.1274
     - routed layout, 5 % derate, 10 ps setup uncertainty
   * - Hold slack at slow, at fast (ns)
     - +0.0434, +0.0167
     - routed layout, 5 % derate
   * - Detailed-route violations
     - 0
     - routed layout
   * - Mean arrival of tx_ck1g4 at the registers, slow and fast (ns)
     - 0.1686, 0.1032
     - routed layout
   * - Flow wall time, CPU time, peak memory
     - 43.8 min, 106 CPU min, 9.59 GB
     - flow bench in CI
   * - Logic power, eight pins (mW)
     - 11.89
     - routed netlist of commit c253e72, Liberty, typical
   * - Logic power a pin (mW), energy a bit (pJ/bit)
     - 1.49, 0.084
     - routed netlist of commit c253e72, Liberty, typical

The logic's 0.084 pJ/bit is the average over the write and the read burst. Added to the transistor paths' figures at tt, it gives about 0.30 pJ/bit for the read path and 0.10 pJ/bit for the write path with the RTL stages, each an upper bound, because the logic's average includes the other direction's activity.

.. image:: figures/flow_routed.png
   :width: 60 %

The figure shows the routed logic's metal layers (flow/plot_routed.py on the GDS of the layout of commit c253e72, build/flow/ci_routed; the CI run writes no GDS).

Not yet built
-------------

The IBIS-AMI model is not built. A delay-code change on a trained pin can move its word framing (design review, case C1), and the sequencer does not align the pin again. Each open item, with the design review's open findings, is listed in ``signoff/pending``.