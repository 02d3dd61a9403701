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

The logic trains each pin on the model before the lane runs. The blocks steps of the lane bench measure the blocks at the corner on the transistor netlists (termination, pad loading, ladder taps, the delay-code table, ck and ckb skew, the 12 slicers' offsets for the seeds 7101 to 7112, the slicer aperture, the driver levels and edges), build the model from them, and run the real RTL's training (one pin with its registers, sequencer and training engine) in Icarus around the model's front end, at the clock-to-data phase of the lane's bench clocks. Training runs blind level search, delay centring on NRZ PRBS, sign-sign estimation of the DFE levels and a PAM3 check. The lane then loads the trained codes into the pin slice through its registers in a short Icarus run and ties exactly the 204 code-pin levels that the RTL drives. The codes below are from the lane bench of the make wire2x run named under Lane. The trained codes hold at the temperature and supply at which the pin was trained: after the pin's temperature or supply has moved, train it again (``CONTROL`` bit 0). At a fixed code the read clock's edges move by 0.10 to 0.32 UI between 0 and 105 C at the slow devices and 0.665 V (Training logic, Training sequence).

.. list-table::
   :header-rows: 1

   * - Figure (model)
     - tt_0p70v_25c
     - ss_0p665v_105c
     - ff_0p735v_0c
   * - Delay code (coarse, fine)
     - 58 (6, 4)
     - 27 (3, 0)
     - 83 (9, 2)
   * - Tap codes (vref0 to vref5)
     - 20 10 24 14 28 18
     - 16 8 21 12 25 16
     - 25 13 29 16 31 19
   * - Training (core cycles)
     - 7480
     - 6395
     - 8271
   * - Trained instant from the eye centre (UI)
     - -0.031
     - -0.016
     - -0.054

.. image:: figures/training_ss.png

The figure shows the references and the delay code during training at ss_0p665v_105c (model, blocks steps of the lane bench in the make wire2x run named under Lane): level search sweeps every reference together, delay centring sweeps the delay codes in order and returns to the centre of the first complete window, and tap estimation moves one reference at a time onto a class level before the six references are set.

Lane
----

One transient a corner writes 126 trits (18 codewords of 11B7T-coded PRBS15, 198 data bits) and then reads 126 trits behind an 8-trit preamble, with the trained codes. Every data-path block is transistors, the 12 slicers carry the threshold mismatch of the seeds that the model was characterised with, and the RTL stages (ser32to8, des8to32 and the sequencer's direction logic) run in Icarus through d_cosim. The direction logic enables the termination two core cycles after the last write word, and the read burst starts one core cycle later, on the bench clock edge that launches that core edge. The written trits are decided at the far pad by the bench DRAM's sampler, whose references sit midway between the received class means. The read trits are the ones that rx_demux hands to des8to32. The read eye is taken at the slicer input at the sampling instants of the lane's own clocks, about the trained ladder references, over the 126 read trits, as the worst of the six thresholds and two phases. The model replays the same burst by pulse-response superposition at the same instants and references, with noise, jitter and offset off, and takes the same eye. Energy is the energy of the path's own supplies over the burst divided by 198 data bits. On the write path the pull-down current comes from the far end's termination supply, so the write energy adds the energy that this current dissipates in our own driver (the integral of the pad voltage times the pad current into the driver) to our own supplies' energy, and leaves out only the far-end termination. The read path includes the termination and the read clock path. The read eye is taken at the slicer input (``pad_in``, behind the 30 ohm pad route), and the lane carries every inter-block wire load that the block benches assume.

The lane figures are schematic and the replay figures are model, from the lane bench at nominal wire loads in ``make wire2x`` of 2026-12-22 at commit 9def98c (``signoff sim signoff/saddle_trit.toml lane --corner CORNER --at wire_scale=1``, the bench, rows and configuration that ``signoff run`` uses, in ``build/wire2x/lane/CORNER/w1``), with 252 trits (396 data bits) simulated at each corner. The runs went five at a time on an 8-core AMD EPYC. A run this short proves no low error rate.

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
     - 72.1
     - 76.2
     - 70.6
   * - Read inner eye width (UI)
     - 0.695
     - 0.688
     - 0.677
   * - Model replay eye height (mV), model
     - 69.8
     - 77.1
     - 68.7
   * - Model against lane (%)
     - 3.22
     - 1.16
     - 2.76
   * - Lane sampling instant from the model's eye centre (UI)
     - -0.016
     - 0.007
     - -0.042
   * - Termination on before the burst (ns)
     - 2.762
     - 2.745
     - 2.772
   * - Termination gate from its rail, write / read (mV)
     - 14.0 / 1.7
     - 13.8 / 2.6
     - 15.3 / 1.5
   * - Write margin at the far pad (mV)
     - 17.7
     - 10.0
     - 22.1
   * - Read energy (pJ/bit)
     - 0.222
     - 0.182
     - 0.274
   * - Write energy (pJ/bit)
     - 0.120
     - 0.103
     - 0.138
   * - of which our supplies (pJ/bit)
     - 0.018
     - 0.015
     - 0.024
   * - of which our driver's dissipation (pJ/bit)
     - 0.101
     - 0.088
     - 0.114
   * - Lane transient (CPU s)
     - 716
     - 677
     - 737
   * - Blocks steps (CPU s)
     - 260
     - 249
     - 266

The write energy is 0.120 pJ/bit at tt against the budget of about 0.27 pJ/bit (Architecture, Budgets). The budget's pull-down current in our own driver, 1.8 mW, is met almost exactly (0.101 pJ/bit, 1.78 mW). Our own supplies take 0.018 pJ/bit (0.32 mW) for the clock generator, tx_ser2, tx_mux4 and the pre-driver, against the 3.0 mW budgeted for them. Bench mux4 at tt splits its 0.266 mW of the write chain into 0.033 mW for its part of the clock generator, 0.005 mW for tx_ser2, 0.013 mW for tx_mux4 and 0.214 mW for the pre-driver (build/wire2x, 2026-12-22). The far-end termination's dissipation is left out, as the specification says.

The write margin is the least distance of a far-pad sample from the nearer DRAM reference at the chosen sampling phase. It is thin at the slow corner because the write path has no equalisation. A write-path FFE is the remedy.

.. image:: figures/read_eye_ss.png

.. image:: figures/read_eye_tt.png

.. image:: figures/write_eye_tt.png

Wire loads doubled
~~~~~~~~~~~~~~~~~~

Layout is stood in for by doubling every local and inter-block wire load (``wire_scale`` = 2). The full table of every bench at both loads and three corners is in the wire loads page, made by ``make wire2x`` on 2026-12-22 at commit 9def98c (build/wire2x, 96 runs, schematic, 252 lane trits a corner and load). Nineteen of its runs read ``circuits/rx_delay.sp`` as committed in c295c13, which changed comments only. Every row met at nominal loads is met at doubled loads at every corner. The page lists three failures, all of the lane at tt with doubled loads: the lane computes the IBIS-AMI eye only at tt with nominal loads, where the specification binds it, so ``ami_eye_error_pct`` and the AMI eye figures are printed at one load only. Before the last widening of rx_slicer's regeneration pair and rx_select's latch (commit 8d29327), bench slicer at ss with doubled loads resolved in 36.8 ps (limit 35) and bench select took 81.5 ps (limit 75) with six near-zero cases wrong (Design notes, Decision time at doubled wires).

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
     - 72.1 / 75.4
     - 76.2 / 78.1
     - 70.6 / 71.2
   * - Read eye (UI)
     - 0.695 / 0.698
     - 0.688 / 0.682
     - 0.677 / 0.676
   * - Far-pad write margin (mV)
     - 17.7 / 17.3
     - 10.0 / 7.7
     - 22.1 / 20.8
   * - Read energy (pJ/bit)
     - 0.222 / 0.226
     - 0.182 / 0.186
     - 0.274 / 0.277
   * - Write energy with our driver (pJ/bit)
     - 0.120 / 0.120
     - 0.103 / 0.103
     - 0.138 / 0.139
   * - tx_mux4 setup (UI, mux4, min 0.25)
     - 0.603 / 0.523
     - 0.451 / 0.316
     - 0.684 / 0.636
   * - Slicer resolve (ps, slicer, max 35)
     - 22.7 / 24.9
     - 30.5 / 34.3
     - 18.0 / 19.3
   * - Slicer plus select (ps, select, max 75)
     - 48.3 / 54.3
     - 63.3 / 73.3
     - 40.3 / 44.3
   * - Read delay step (ps, delay, max 3)
     - 1.75 / 1.29
     - 2.27 / 2.73
     - 1.37 / 1.14
   * - Read delay backward step (fine steps, delay, max 1)
     - 0 / 0
     - 0 / 0.64
     - 0.61 / 0.52
   * - Read delay step, ckb_out (ps, delay, max 3 at 1x)
     - 1.30 / 1.19
     - 2.50 / 1.96
     - 1.12 / 1.12

The read eye moves with the codes that training finds at each load more than
with the loads themselves. Before tx_mux4's clocked stacks were widened to 4
and 6 fins, the lane at ss with doubled loads wrote one trit of 126 wrong
(margin 3.4 mV). Own row ``write_margin_wire2x`` now holds the mux4 bench's
far-pad margin at ss with doubled loads at 12 mV or more in every sign-off
run (16.1 mV in the run above).

Error estimates
---------------

The statistical eye of the one-tap loop-unrolled DFE is computed by the model at the trained references and sampling instant, with the measured slicer offsets, and assumes 2 mV rms of Gaussian noise at the slicer input and 1 ps rms of random jitter. The symbol error rate and the bit error rate follow equations (1) to (3) of "Analysis of High Efficiency Coding Scheme for PAM3 Based Physical Link", section III, and the error-propagation probability a follows its equation (4) at the trained tap. The decoded bit error estimate counts, over all 2048 11-bit words, the bits that each single-trit error costs after decoding. Every figure below is a model estimate under those assumptions, not a measured rate, from the blocks steps of the lane bench of the make wire2x run named under Lane. The specification binds a and the decoded estimate at the slow corner.

The decoded estimate is below 1e-12 at every corner under those assumptions. Its Gaussian tail falls far below that target, so the tail's own value says little, and the datasheet gives instead the margins: the rms noise at which the estimate reaches 1e-12 with the jitter held at 1 ps, and the rms random jitter at which it reaches 1e-12 with the noise held at 2 mV. The estimate leaves out supply noise, crosstalk from other pins and deterministic jitter (duty error, clock skew and data-dependent jitter of the clocks), each of which takes from those margins.

.. list-table::
   :header-rows: 1

   * - Figure (model)
     - tt_0p70v_25c
     - ss_0p665v_105c
     - ff_0p735v_0c
   * - Decoded BER estimate at 2 mV and 1 ps rms
     - below 1e-12
     - below 1e-12
     - below 1e-12
   * - Noise at which it reaches 1e-12, 1 ps rms jitter (mV rms)
     - 5.35
     - 5.81
     - 5.05
   * - Jitter at which it reaches 1e-12, 2 mV rms noise (ps rms)
     - 4.02
     - 3.82
     - 3.77
   * - Error propagation a
     - below 1e-12
     - below 1e-12
     - below 1e-12
   * - Statistical eye height at 1e-12 (mV)
     - 33.4
     - 39.7
     - 30.9
   * - Statistical eye width at 1e-12 (UI)
     - 0.451
     - 0.436
     - 0.416
   * - h1/h0 at the trained references
     - 0.222
     - 0.220
     - 0.192

Own rows ber_noise_margin and ber_jitter_margin hold the two margins at ss to at least the assumed 2 mV and 1 ps in every sign-off run. The statistical eye at 1e-12 is smaller than the lane's burst eye, because the burst of 126 trits meets only some of the channel's tail patterns, while the statistical eye takes all of them with noise and jitter.

.. image:: figures/stat_eye_ss.png

The bathtubs are those of the slow corner at the trained references and sampling instant of the ss lane bench of the run above (model, ``scripts/plot_model.py`` on that run's folder, which checks the estimate, eye height and width against the run's own figures). The plot gives 39.7 mV and 0.436 UI at 1e-12, as the table.

Blocks
------

The figures are schematic, from each block's own bench in ``signoff/saddle_trit.toml`` at nominal loads in the ``make wire2x`` run named under Lane (``build/wire2x/BENCH/CORNER/w1``), at the typical corner unless named. The lane holds 1205 transistors, 69 resistors and 491 capacitors (lane bench at tt of that run), 80 more transistors than before the inter-block wires: 36 in rx_delay, 36 in rx_demux's output and clock buffers and 8 in rx_term's gate driver.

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
     - write chain 0.266 mW at tt, 56 trits with no error at every corner, far-pad margin 18.3 mV at ss (mux4)
   * - tx_driver
     - 20
     - level ratio 0.982, 0.924 and 0.871 at tt, ss and ff, segment ratio 3.004 (driver)
   * - rx_term
     - 9
     - 40.0 ohm at tt, 49.3 ohm at ss, 31.8 ohm at ff (term); its own gate driver holds the switch gate within 14.2, 13.6 and 15.7 mV of its rail while the pad swings, and the switch turns on 33.0, 41.9 and 27.6 ps after en_n falls (term)
   * - rx_ladder
     - 192
     - 93 uA, step 6.7 mV, kickback 0.75 mV at the slicer gates, lower code 31 at 0.733 of vdd (ladder); every tap within 0.21 mV of its fraction of vdd at every corner (ladder_taps); every reference within 1 mV 52.9, 78.2 and 33.7 ns after the largest code step at tt, ss and ff (ladder_settle)
   * - rx_slicer
     - 15 (x12)
     - resolves 10 mV in 22.7 ps at tt and 30.5 ps at ss with 0.15 fF output wires, 16 uW (slicer); both outputs stay low until its sides have split; 0.4 pF on its reference pin; untrimmed offset 8.94, 8.89 and 8.96 mV at 3 sigma at tt, ss and ff over 64 seeds, 8.89 mV at ss with wire loads doubled (mismatch)
   * - rx_select
     - 60 (x2)
     - slicer plus select 48.3 ps at tt and 63.3 ps at ss, 44 trits with no error at every corner; 42 cases within 1 mV of each threshold with no double or empty class selection at every corner (select)
   * - rx_demux
     - 288
     - every stored node static; same trit order from all four divider states, q settled 230 ps before and held 274 ps after ck1g4 at the worst corner, with the read ring's pin loads on q and ck1g4; four 6 ns clock stops with no stored node moved and no group out of order, 0.053 mW (demux)
   * - rx_clkbuf
     - 4
     - see rx_delay
   * - rx_delay
     - 172
     - largest step between adjacent codes on settled edges 1.75, 2.27 and 1.37 ps on the rising edge of ck_out and 1.30, 2.50 and 1.12 ps on the rising edge of ckb_out, largest backward step 0, 0 and 0.61 of a fine step on ck_out (0, 0 and 0.65 on ckb_out), range 159, 199 and 138 ps on ck_out and 158, 201 and 136 ps on ckb_out at tt, ss and ff, duty error 4.3, 7.1 and 3.8 ps, 0.36 mW (delay). The run input stops the line within 0.59 ns at ss (bench delay, build/delay_run, 2026-12-21, on the 136-transistor line before the mend, not run again). Over 36 events of stop, coarse step between 7 and 8 and restart, with the stop and restart swept over a clock period, the shortest pulse at the slicers is 84.9, 82.7 and 85.5 ps on ck and 87.2, 85.6 and 87.5 ps on ckb at tt, ss and ff, and rx_demux is a pure shift of the stream 1.46, 1.71 and 1.60 ns after the last restart (codechange)

IBIS-AMI model
--------------

The read side of the pin is delivered as an IBIS-AMI model for board simulations, in three files. Copy the .ami file and the library next to the .ibs file, because a tool looks for them there.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - File
     - Content
   * - ``ibis/saddle_trit.ibs``
     - IBIS 7.0 component ``saddle_trit`` with the pin ``DQ``, generated by ``ibis/generate.py`` from ngspice runs of tx_driver and rx_term at typ (tt_0p70v_25c), min (ss_0p665v_105c) and max (ff_0p735v_0c)
   * - ``ami/saddle_trit.ami``
     - the parameters of the AMI receiver
   * - ``libsaddle_trit_ami.so``
     - the AMI receiver, which ``make ami`` builds from ``ami/saddle_trit_ami.cpp`` into ``build/ami`` with g++ -O2 -std=c++17 and no machine-specific flags

The pin's model selector ``dq`` holds four models. Their tables, corners and package are given in the IBIS model page.

- ``dq_rx_term`` is the read, with the termination on as the power clamp and the AMI receiver.
- ``dq_rx_hiz`` is the idle pin, with the termination off.
- ``dq_tx40`` is write trit 0, the 40 ohm pull-down segment.
- ``dq_tx120`` is write trit 1, the 120 ohm pull-down segment.

Write trit 2 has every segment off, so only the clamps act.

The AMI receiver is the one-tap loop-unrolled PAM3 DFE of the read front end. Its thresholds and sampling phase are model-specific parameters, whose typical values are the lane's trained references and sampling phase at tt_0p70v_25c.

.. list-table::
   :header-rows: 1
   :widths: 22 48 18 12

   * - Parameter
     - Meaning
     - Typical
     - Range
   * - ``vref0``, ``vref1``
     - lower and upper threshold after trit 0, volts at the pad
     - 0.4399, 0.5599
     - 0 to 0.8
   * - ``vref2``, ``vref3``
     - lower and upper threshold after trit 1, volts at the pad
     - 0.4665, 0.5866
     - 0 to 0.8
   * - ``vref4``, ``vref5``
     - lower and upper threshold after trit 2, volts at the pad
     - 0.4932, 0.6133
     - 0 to 0.8
   * - ``sample_phase_ui``
     - sampling instant within the UI, in UI from the first sample of the first AMI_GetWave call
     - 0.594
     - 0 to 1

The upper threshold of each pair must lie above its lower one. AMI_Init fails with a message when a parameter is missing, outside its range or given twice, or when a pair is out of order. The typical phase holds for a wave whose first sample is at the start of a DRAM edge.

Decision k is taken at (``sample_phase_ui`` + k) UI, interpolated between samples, against the pair that decision k-1 selects. The decision before the first is taken as trit 2, where the DRAM idles. AMI_Init returns the impulse response unchanged, because the receiver has no linear equalisation. AMI_GetWave returns the input less (c_p - c_1) over each UI window centred on an instant, where c_p is the midpoint of the pair of class p and p is the decision before that instant. On the returned wave class p therefore decides at c_1 plus and minus half of its own pair's gap. The clock times are the instants less UI/2. The state carries over from one AMI_GetWave call to the next.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Parameter
     - Meaning
   * - ``decision_count`` (out)
     - trits decided in the last AMI_GetWave call
   * - ``first_decision`` (out)
     - index of that call's first decision, counted over every call since AMI_Init
   * - ``decisions`` (out)
     - that call's trits in order, one digit 0, 1 or 2 each
   * - ``Ignore_Bits``
     - 8, the DRAM's read preamble
   * - ``Max_Init_Aggressors``
     - 0, because crosstalk is not modelled

IBIS 7.0 defines no PAM3 modulation, so a tool must not treat the model as NRZ. The decided trits are in ``decisions``.

Loading it in pyibis-ami
~~~~~~~~~~~~~~~~~~~~~~~~

pyibis-ami cuts the wave into whole UIs, so the sample interval must be exactly UI/N for a whole N. The example passes the whole burst in one AMI_GetWave call, so the first out-parameter string holds every decision of the burst::

   from pyibisami.ami.configurator import AMIParamConfigurator
   from pyibisami.ami.model import AMIModel

   config = AMIParamConfigurator(open("saddle_trit.ami").read())
   config.set_param_val(["Model_Specific", "vref0"], 0.44)  # likewise vref1..vref5, sample_phase_ui
   init = config.get_init(ui, ui / 64, impulse_v_per_s, ami_params=config.input_ami_params)
   model = AMIModel("/abs/path/libsaddle_trit_ami.so"); model.initialize(init)
   out, clocks, params_out = model.getWave(pad_wave, bits_per_call=len(pad_wave) // 64)

Agreement with the lane
~~~~~~~~~~~~~~~~~~~~~~~

The lane bench at tt builds the read eye as a board team would. The pad wave is the convolution of the bench DRAM's 40 ohm source with the path through ``channel/board_to_dram.s2p``, the package of the .ibs, C_comp (235.3 fF) and the termination as the typical power clamp. The wave passes through AMI_Init and AMI_GetWave in pyibis-ami, and the eye is taken on the returned wave at the lane's sampling instants and trained thresholds over the 126 read trits. The lane's own eye is taken at the slicer input. The figures below are from the lane bench at tt_0p70v_25c with nominal loads in the ``make wire2x`` run named under Lane (build/wire2x/lane/tt_0p70v_25c/w1, 2026-12-22). The lane figure is schematic, and the replay and IBIS-AMI figures are model.

.. list-table::
   :header-rows: 1

   * - Figure
     - Height (mV)
     - Width (UI)
   * - Lane, at the slicer input
     - 72.13
     - 0.695
   * - IBIS-AMI
     - 77.44
     - 0.590
   * - Model replay
     - 69.81
     - 0.698

The IBIS-AMI eye is 7.36 % from the lane's (row ami_eye_agreement, at most 20 %), and the AMI model decided all 126 read trits right. The eye is narrower in the AMI path than in the lane, 0.590 against 0.695 UI. A copy of the .ibs with C_comp doubled moves the AMI eye down by 2.2 % (75.69 to 74.00 mV) and the pad 5.6 ps later (``tests/test_ami_eye.py`` on the lane case taken from the lane run in build/ami/lane_tt, 2026-12-21, model).

R_pkg is the package line's DC resistance (0.18 ohm), because a tool applies R_pkg at every frequency down to DC. With the line's skin resistance at 5.6 GHz (6.24 ohm) the trit-0 read level moved by 24 mV and the AMI eye fell to 33.6 mV (ami/eye.py on the same lane case, build/ami/lane_tt and build/ami/rdc, 2026-12-21, model). The skin loss of the package line is therefore left out of the .ibs.

Logic interface
---------------

The logic of eight pins (``phy``) runs at 350 MHz, with ser32to8 and des8to32 at 1.4 GHz. One training engine trains the pins in turn, so training takes 58,526 to 64,342 core cycles for eight pins around the model at the three corners, about 184 us at most, with every delay step carried out through the sequencer's clock stop (logic bench, ``signoff sim signoff/saddle_trit.toml logic``, build/logic_run/ckb_fix, 2026-12-22, RTL). The integration needs the following.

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
     - rx_run of each pin goes to rx_delay's run input. It is high out of reset and falls a core cycle before the sequencer writes a new delay code and rises a core cycle after. It must reach rx_delay at least 0.8 ns before the next core edge, because the line takes up to 0.59 ns at ss to stop. The read ring keeps its read offset through the change and only des8to32 is restarted, so a trained pin keeps its word framing (design review, case C1; logic bench cases override_write_edge_later and override_write_edge_earlier, build/logic_c1/full_w2b, RTL, 2026-12-21).

Logic flow and energy
---------------------

The logic of eight pins is placed and routed by the flow bench (flow/run.sh), which runs the stock ORFS asap7 flow on four routing threads and then times the routed design one corner at a time with its extracted parasitics. The layout figures below come from the clean-clone CI run of 2026-12-21 on commit 8ffd329, where the bench ran beside the four lane runs. The power is OpenSTA's at the typical corner's Liberty, with switching activity from a gate-level simulation of a routed netlist writing and then reading for 32 core cycles each (``flow/run.sh --power`` on the layout of the CI run of commit c253e72, build/flow/ci_routed, before the sequencer's clock stop and the rx_run outputs were added; it was not run again on this layout).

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
     - 71.4 min, 181.8 CPU min, 9.44 GB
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

Open items
----------

Every block and fault of the specification is built, and so are the IBIS-AMI model and the fix of the design review's case C1. In the clean-clone CI run of 2026-12-21 on commit cf7920d, ``signoff run`` passed every spec row (58 of 58) and caught all five planted faults, and ended SIGNOFF PASS with ``signoff/pending`` empty. Anything found open later is listed there, one item a line with its reason.