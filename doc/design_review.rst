Design review
=============

The plan was reviewed before design work, given only the requirements and the plan, by working concrete cases through it by reading and by linear calculation. Only faults that could be shown were kept. A second reading of the plan added four cases (R1 to R4). The tables keep each failing case, its severity, the fix or the reason for none, the test or run that covers it, and its status in this tree.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 22 10

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - 1
     - Each rx_demux phase divided its own clock by 4 with no reset, so the two 1.4 GHz clocks could start up to three half-rate cycles apart. Three of the four start states are not a shift of the stream, and training times out on a good channel. The read 1.4 GHz clock also had no defined crossing into the 350 MHz core.
     - high
     - One divide-by-4 on ck serves both phases, and the ckb phase is retimed into it. The read data cross into the write clock's domain through a small Gray-pointer crossing, constrained in the flow.
     - Bench demux starts the divider from each of its four states (``demux_order_errors``). A logic bench case sweeping the delay code across the crossing.
     - Built. rx_demux has one divider, and bench demux gives 0 at tt, ss and ff (row demux_order). Each pin's groups cross into the write clock's domain through rx_ring, whose sweep over a whole read period passes every group once and in order (data-path case ring_sweep). Logic bench case crossing: 76 delay changes through coarse 7 to 8 on phy, one restart each, no word counted before it. flow/constraint.sdc holds every ring path to one read period with no hold check (row flow_constraints), and the flow bench met every flow row on the routed layout (clean-clone CI run of 2026-12-21).
   * - 2
     - Delay centring ran first on reset codes with no h1. No code passed a PRBS check, so training timed out on a channel that can train.
     - high
     - Blind level search first, then delay centring and tap estimation on NRZ PRBS with a self-synchronising checker, PAM3 alignment last, with retries and a time-out flag.
     - Logic bench cases from reset codes on the slow and fast models, and the lossy channel.
     - Built. Level search, delay centring and tap estimation train 8 of 8 pins from reset codes on the tt, ss and ff parameter sets, and the channel with 20 dB of extra loss ends in the time-out flag after four retries (logic bench, rows logic_failures and logic_timeout).
   * - 3
     - tx_ser2 changed all four trits on each ck1g4 edge, which always lands inside some tx_mux4 window, so about one written trit in six was wrong.
     - high
     - tx_ser2 relaunches trits 0 and 1 on ck2g8_180 and trits 2 and 3 on ck2g8_0.
     - Bench mux4 at every corner, driven by the loaded tx_ser2 (``setup_ui``, ``hold_ui``, ``tx_trit_errors``).
     - Built. Bench mux4: setup 0.49 UI and hold 1.24 UI at the worst corner, 0 of 56 trits wrong at every corner (rows tx_mux4_setup, tx_mux4_hold, write_chain_errors).
   * - 4
     - The lane eye (least class gap over 126 noiseless trits) and the statistical model eye are different quantities, so the agreement rows would fail with both parts right.
     - high
     - For agreement, the model and the AMI model replay the lane's own burst at its sampling instants and trained thresholds, and take the same eye.
     - Model test with a synthetic pulse and burst, and the rows model_eye_agreement and ami_eye_agreement.
     - Built. tests/test_model.py::test_replay_known_eye gives 70.000 mV and 0.500 UI for a triangle pulse and a burst with every three-trit pattern. The lane bench replays its own read burst in the model at every corner: 3.09, 1.26 and 3.30 % from the lane's eye at tt, ss and ff in the CI run of 2026-12-20 (row model_eye_agreement). The IBIS-AMI eye is 5.16 % from the lane's at tt (row ami_eye_agreement, finding 14).
   * - 5
     - Independent segment scales allowed a level ratio of 0.839 against the 0.85 limit.
     - high
     - The 40 ohm segment is three copies of the 120 ohm unit, with the switch under 15 % of the unit.
     - Bench driver prints ``r40_ohm`` and ``r120_ohm`` beside ``level_ratio`` at every corner.
     - Built. Bench driver: segment ratio 3.004 and level ratio 0.871 or more at every corner (rows driver_segment_ratio, driver_level_ratio).
   * - 6
     - The read-eye budget implied h1/h0 = 0.53, above the 0.40 ceiling. A causal fit of the channel gives h1/h0 near 0.16 and a tail near 0.19 of the step.
     - medium
     - The budget is restated on the fitted cursors, and the datasheet gives the burst eye and the statistical eye side by side.
     - The channel test prints h0, h1/h0 and the tail.
     - Built. tests/test_channel.py prints h0 0.708, h1/h0 0.148 and a tail of 0.186 of the step at 40 ohm.
   * - 7
     - Sign-sign estimates stepping a 6.6 mV code on every sign leave each level 1.2 steps rms off, which a class-gap eye cannot see.
     - medium
     - Up/down filters step a code only at a count of 32, and the lane eye is measured about the trained thresholds.
     - Logic bench over 20 seeds reports the worst threshold error. The lane's ``read_eye_mv`` is taken about the ladder references.
     - Built. The logic bench trains 20 seeds at ss and prints the worst threshold error, 9.6 mV in its last run (model, a figure with no bar). The lane's eye is taken about the trained references.
   * - 8
     - Six 64:1 transmission-gate trees and a 41 ns run made each lane run 25 to 33 minutes.
     - medium
     - One-hot selectors of 32 taps, the lane under 1000 devices, the RTL out of reset at time zero, an 8-trit preamble and a 25-code delay table in the lane's characterisation.
     - The lane bench prints ``lane_transistors``, ``lane_devices`` and ``lane_cpu_s``, and the README records the CI time.
     - Built. The lane holds 979 transistors. In the CI run of 2026-12-20 each lane transient took 912 to 1045 CPU s at a 2 ps maximum step, and the blocks steps before it 228 to 239 CPU s.
   * - 9
     - 16-fin slicer pairs leave 13 % margin under 12 mV while a 3-sigma estimate from 20 or 30 seeds scatters by 13 to 16 %.
     - medium
     - 24-fin input pairs, 64 fixed seeds, equal loads on outp and outn.
     - Bench mismatch at every corner and with doubled wires.
     - Built. Bench mismatch (64 fixed seeds, references at 0.45 and 0.95 of vdd) gives 8.95 to 8.99 mV at 3 sigma at tt, ss and ff and 8.89 mV at ss with wire loads doubled (row slicer_offset).

Second reading
--------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 22 10

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - R1
     - 32 adjacent taps from 0.40 VDDQ end at 0.695 VDDQ, while the lower threshold after a trit 2 at the fast corner must sit near 0.726 VDDQ. It clips about 23 mV low.
     - medium
     - The lower selectors take taps 4 to 35 (0.438 to 0.733 VDDQ) and the upper ones taps 32 to 63. Code 0 is tap 4 for the lower group and tap 32 for the upper group.
     - Bench ladder prints the reference of code 0 and code 31 of each group. The lane picks its codes with these origins.
     - Fixed. Bench ladder: lower code 31 at 0.733 of vdd, code 0 at 0.438 (row ladder_lower_reach).
   * - R2
     - Nothing released the driver or switched the termination for a read. The usual reset value 00 is trit 0, which turns the 40 ohm pull-down on, and level search then times out.
     - high
     - ser32to8 resets to trit 2 and sends trit 2 whenever no word is loaded. The lane's RTL stage drives rx_term's enable once the write has drained.
     - Lane run at every corner, whose read half runs with the driver released by the RTL.
     - Built. The sequencer's direction module sends trit 2 in reset, idle, training and read and enables rx_term two core cycles after the last write word. The lane's RTL stage instantiates it, and the logic bench checks its cycles (case turnaround).
   * - R3
     - Delay codes change on a running clock. A binary coarse code passing 0111 to 1000 can select a far tap for a moment and cut a clock pulse, which can upset the divide-by-4 and the FIFO pointers.
     - medium
     - The read clock is stopped around each code change, and des8to32 is restarted before data are checked. The read ring keeps its read offset through the stop (case C1).
     - A simulation of one coarse code change through rx_delay and rx_demux, and a logic bench case across the change.
     - Fixed. rx_delay stops the clock at its input on run, and the sequencer drops run a core cycle before it writes a delay code and raises it a core cycle after, then waits and restarts des8to32 (finding 16), while the read ring keeps its offset (case C1). Bench codechange runs rx_clkbuf, rx_delay, rx_ladder with tied codes, twelve loaded slicers, both select latches and the static rx_demux through 36 events of stop, coarse step between 7 and 8 and restart, with the stop and the restart swept over a whole clock period in 9.92 ps steps for each direction. The shortest ck pulse at the slicers was 85.0, 83.2 and 85.5 ps and the shortest ckb pulse 87.2, 86.0 and 87.4 ps at tt, ss and ff (rows codechange_ck_pulse and codechange_ckb_pulse, at least 35 ps), all of them running pulses, and rx_demux was a pure shift of the stream 1.44, 1.86 and 1.59 ns after the last restart (row codechange_recovery). Those figures come from the clean-clone CI run of 2026-12-21 on commit d4508bd, and runs of the bench's deck with ngspice alone (build/codechange_run/full_CORNER) gave the same. At the four crossed corners the shortest pulses were 83.6 to 85.5 ps on ck and 86.4 to 87.5 ps on ckb, and the recovery 1.42 to 1.84 ns (make crossed, doc/crossed_corners.rst). Logic bench case crossing steps the code 76 times with the pin's read clock stopped around each change.
   * - R4
     - The 1.4 GHz boundary between rx_demux and the routed logic had no timing contract, so a hold violation at the capturing flops could mix words.
     - medium
     - rx_demux launches q on the falling edge of ck1g4, so des8to32 captures on the rising edge with half a period each side. The flow takes its input delays from rx_demux simulations.
     - Bench demux prints ``demux_setup_ps`` and ``demux_hold_ps``.
     - Fixed. rx_demux: q settled 250 ps before and held 268 ps after ck1g4 at the worst corner (rows demux_setup, demux_hold; 243 ps setup at ss with doubled wire loads). flow/constraint.sdc takes its rx_q input delays from those figures against the port's own edge, and its tx_q output delays from tx_ser2's window on bench mux4 (521 ps setup, 0 ps hold at ss) against the mean arrival of the write clock (case F2). Own row flow_constraints checks them in every sign-off run, and the flow bench times them on the routed layout in CI: every flow row met, setup +28.2 ps at slow, with tx_q launched straight from ser32to8's flop (clean-clone CI run of 2026-12-21, commit c253e72).

Second round
------------

The plan for the logic, the model, the doubled wire loads, the flow and IBIS-AMI was read again against the landed lane and its measured costs. Findings 10 to 15 are the result, and the fixes are in the architecture.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 22 10

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - 10
     - The upper references sit at 0.57 to 0.61 V at typical, where 2-fin NMOS tap switches are in weak inversion. A new upper code settled in microseconds, and tap 63 read 4.8 mV low at typical and 10.7 mV at ff.
     - high
     - Every tap switch is strong at its own tap: PMOS on active-low select pins for the upper group. The logic waits for the ladder after a tap-code change.
     - Bench ladder_settle and bench ladder_taps at every corner.
     - Fixed. rvt PMOS upper switches and tapered slvt NMOS lower switches, about 2.5 kohm at their own taps at ss. Settling 52.9, 78.1 and 33.7 ns at tt, ss and ff (row ladder_settle_ns), worst tap error 0.004, 0.207 and 0.006 mV (row ladder_tap_error_mv). The slicers are not clocked during the settling steps, because the clocked run stopped on a time step that was too small. Kickback is measured by bench ladder.
   * - 11
     - The sequencer acts on 350 MHz edges, while the lane's read burst started at a fixed time, so the termination enable could land on the last written trits or after most of the preamble. The eye and the replay included the unterminated preamble.
     - high
     - A fixed read latency in core cycles. The lane places the burst from the enable edge in whole core cycles and takes the eye and the replay over the 126 read trits.
     - Logic bench case turnaround. The lane's turnaround comes from the direction module in its RTL stage.
     - Built. The lane starts the burst on the bench clock edge that launches the RTL's read-window edge, one core cycle after the enable, and prints ``termination_lead_ns``: 2.725, 2.712 and 2.728 ns at tt, ss and ff in the CI run of 2026-12-20 (row read_turnaround). The eye and the replay are taken over the read trits only.
   * - 12
     - With both phases sampling a line of 1.55 to 2.26 UI, two or three windows pass, and the centre of all passing codes falls between them.
     - high
     - The centre of the first complete window in delay order, bridging single-code dips, searching one UI past the first failing code.
     - Logic bench cases phases_ss and phases_ff at eight clock-to-data phases. The blocks and lane benches print the trained instant against the model's eye centre.
     - Built. Every trained instant lands within 0.05 UI of the model's eye centre at ss and ff. Where the table ends inside the first window after the gap, the longer partial window's centre is taken (design notes).
   * - 13
     - The lane transient took 1447 to 1577 CPU s and its characterisation 632 to 660 s on the slower machine class, and the blocks steps repeated in every lane bench would pass the bench's minutes.
     - high
     - Measure the step first, characterise only what training needs, set each bench's minutes from its loaded wall time, record the CI time.
     - The lane bench prints ``lane_cpu_s``, ``blocks_cpu_s`` and ``lane_max_step_ps``. The README records the clean-clone CI time.
     - Built. The lane runs at a 2 ps step, which agreed with 1 ps within 2 % at ss and ff (design notes). The read clock is characterised from 13 runs and 2 additivity checks at a 1 ps step, 129 to 156 CPU s a corner.
   * - 14
     - The IBIS-AMI agreement passed by construction, because GetWave on the transistor pad waveform returns the lane's own eye whatever the .ibs holds.
     - high
     - The AMI eye is built as a board team would build it, from the bench DRAM source, channel.s2p and the .ibs receiver by convolution.
     - Row ami_eye_agreement at tt, and a test in which the .ibs with C_comp doubled moves the figure.
     - Built. The lane bench at tt convolves the bench DRAM's 40 ohm source with board_to_dram.s2p and the .ibs receiver (package, C_comp and the termination clamp) and runs AMI_Init and AMI_GetWave through pyibis-ami. The AMI eye is 75.69 mV against the lane's 71.97 mV, 5.16 % (row ami_eye_agreement, at most 20 %), with all 126 read trits decided right (bench lane at tt, build/ami/lane_tt_check, 2026-12-21). With C_comp doubled the AMI eye falls by 2.2 % (75.69 to 74.00 mV) and the pad comes 5.6 ps later (tests/test_ami_eye.py).
   * - 15
     - No run joined the RTL's code pins to the transistors, so a wrong decode of the active-low upper selectors would pass every row.
     - medium
     - The lane takes its 204 code-pin levels from a short Icarus run of the pin slice loaded with the trained codes through its registers.
     - Logic bench case code_pins, every code of every selector against the ladder netlist.
     - Built. 0 wrong decodes of 192 switches. The lane ties exactly the pins that tb/code_pins.py reads from the RTL.

Doubled wire loads
------------------

Running every bench with doubled wire loads, and loading the testbenches' own nets as the lane does, showed two more failing cases (W1 and W2).

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 22 10

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - W1
     - Each reference was decoupled by 1 pF at the ladder only. Through a 30 ohm route to the slicer gates, the clock-edge current of two slicers moved the gates 2.13 mV at ff by the next decision (3.15 mV with 60 ohm), while the ladder's pins moved 1.09 mV, and the kickback row judged the ladder's pins.
     - medium
     - 0.4 pF on each slicer's reference pin and 0.2 pF at the ladder, so each reference still has 1 pF and settles as before. The kickback is judged at the gates.
     - Bench ladder at every corner and at doubled loads (row ladder_kickback), tests/test_rx_ladder.py.
     - Fixed. 0.75, 0.53 and 1.10 mV at tt, ss and ff, 1.10 mV at ff with doubled loads (make wire2x, 2026-12-20).
   * - W2
     - With 2- and 3-fin clocked stacks, tx_mux4's summing nodes were dominated by wire load. At ss with doubled loads the pattern spread of en40 and en120 doubled and the lane wrote one trit of 126 wrong (far-pad margin 3.4 mV), which no row judged.
     - high
     - tx_mux4's clocked stacks at 4 and 6 fins (2.8 % more write energy at tt).
     - Own row write_margin_wire2x on the mux4 bench at ss with doubled loads (at least 12 mV), and the lane at ss with doubled loads in every sign-off run.
     - Fixed. The mux4 bench gives 16.1 mV, and the lane writes all 126 trits with a 7.5 mV margin (make wire2x, 2026-12-20).

Logic flow
----------

Taking the logic through the stock flow showed three more failing cases (F1 to F3).

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 22 10

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - F1
     - Every pin carried its own training engines and write pattern path, hardware that idles after training. The eight pins synthesised to 138,498 ASAP7 cells, the flow ran over an hour before detailed routing, and detailed routing grew past the machine's 24 GB.
     - high
     - One training engine trains the pins in turn, and one generator feeds the write pattern to every pin, odd pins mirrored. The register read path and tap_adapt's sums are pipelined, and data registers carry no reset.
     - Logic bench (all rows), tests/test_logic_datapath.py, tests/test_logic_rtl.py; ORFS synthesis of the eight pins.
     - Fixed. 50,367 cells after synthesis and 51,904 routed, every flow row met in ``make flow`` (build/flow/fifo_routed, 2026-12-20), training 57,726 to 64,045 core cycles. That flow took 75 minutes, so it stayed out of CI until the read ring replaced the FIFOs (finding 21 of the third round); the flow now runs as a CI bench (finding 23).
   * - F2
     - tx_ser2 needs its inputs 521 ps before its capturing edge, which leaves 193 ps of the 714 ps write period for the launch, less than the write clock's tree inside phy, so tx_q could never meet timing against the port's edge.
     - high
     - tx_ser2's ck1g4 is balanced to the mean arrival of tx_ck1g4 at phy's registers, and the SDC counts tx_q, tx_strobe and the core ports from that arrival.
     - Own row flow_constraints checks that tx_q counts from the mean arrival; the flow prints the arrival at slow and fast.
     - Fixed. tx_q +18.4 ps at slow on the routed layout, with the write clock's mean arrival at 84.8 ps at slow and 50.9 ps at fast (build/flow/fifo_routed, 2026-12-20).
   * - F3
     - The core word into ser32to8 was timed against the next write edge, while the strobe loads it three write periods after the core edge. 986 endpoints failed by up to 986 ps, and the power testbench drove the strobe in another phase than the lane.
     - medium
     - A multicycle path of 3 from clk to tx_ck1g4 in the SDC, the strobe's phase stated in the datasheet, and the power testbench driving it as the lane does.
     - The flow's timing at slow and fast.
     - Fixed. No clk to tx_ck1g4 path among the worst on the routed layout (build/flow/fifo_routed, 2026-12-20).

Third round
-----------

Every netlist and bench of the landed lane, the logic with a Yosys synthesis against ASAP7, and the flow's configuration and constraints were read again, and the changed plan for the read crossing and the clock stop was checked against the findings. The findings keep their numbers 16 to 29 from that round, and the fixes are in the architecture.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 22 10

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - 16
     - rx_delay's four coarse muxes switch on unsynchronised selects. Stepping 0111 to 1000 on a running clock leaves ck and ckb pulses of 13.9 to 29.8 ps at the slicers (bench codechange, three corners; 11.0 ps at a crossed corner) against the slicer's 35 ps, and the bench tries only three step instants.
     - high
     - A run input stops the clock at the line's input, retimed on the line's own clock; the sequencer stops, writes, restarts.
     - Bench codechange with the stop and restart instants swept over a whole period at every corner; rows codechange_ck_pulse and codechange_ckb_pulse.
     - Fixed. rx_delay's run input is retimed by a static flop on the rising edge of ck and a clock-gate latch open while ck is low, and a NAND of ck and the latch output takes the place of the first fine inverter, so the line stops low and restarts on whole pulses (136 transistors, was 104). Delay rows still met: largest step 1.29, 1.57 and 1.89 ps, range 160, 202 and 139 ps at tt, ss and ff (bench delay, build/delay_run). The line is stopped and empty at most 0.59 ns after run falls at ss, inside the sequencer's core cycle. Bench codechange meets both pulse rows at every corner (case R3).
   * - 17
     - rx_demux stores every bit on a dynamic NMOS-only node that lifts a high to about 0.5 V. At ss, 105 C a held high decays to the trip point about 1.7 ns after its pass opens, so a stopped clock corrupts the divider and the samples. A plain keeper would fight the weak pass and could freeze the 1-fin divider.
     - high
     - Static storage with clocked feedback that is off while its pass conducts.
     - Bench demux holds the clock stopped for 6 ns at ss, 105 C and writes every node both ways.
     - Fixed. Every stored node of rx_demux has a feedback NMOS gated by the complement of its pass enable (252 transistors, was 138). Bench demux stops the clock four times for 6 ns, once in each divider state, with the inputs turned the other way during each stop, so every one of the 36 stored nodes is held both high and low: 0 nodes moved and 0 groups out of order at tt, ss and ff (rows demux_stop_hold and demux_stop_order at ss), where the dynamic block lost 32 nodes and 4 groups at ss. demux_setup fell to 240 ps at ss (was 250) and the SDC follows it (build/demux_run, 2026-12-21). Fault demux_feedback_missing leaves out one sample latch's feedback device and is caught by row demux_stop_hold.
   * - 18
     - A register write or override of a delay code, and a new training start that drops pins back to their register values, change the delay code pins without the sequencer, so the clock stop never happens there and a working pin loses its codeword alignment.
     - medium
     - Every delay-code change is a request that the sequencer carries out with stop, write and restart.
     - Logic bench case writing a delay override on a trained pin.
     - Fixed. Each pin drives its delay pins from an applied-code register that only the sequencer loads inside its stop, and phy has an output rx_run for each pin. Training steps, register writes, override bits, a new training start and the end of training only raise a request. Logic bench cases override_trained (a trained pin at code 106, window 79 to 133, overridden to 119: 49 words before and 137 after the restart at one stream offset with no trit error), delay_write_untrained and training_restart check the stop on the pins, and every training case checks every code change (858, 669 and 921 changes at tt, ss and ff, none outside the stop; build/logic_run/clockstop, 2026-12-21).
   * - 19
     - The lane deck loads no net between blocks: the block benches assume 2 fF clocks, a 30 ohm pad route and loaded slicer outputs that the lane never carries, and q0..q15 end in bridges with no input load. The binding eye and the doubled-wire runs never see the chip's longest wires.
     - high
     - The lane deck loads every inter-block net, scaled by wire_scale, cscale and rscale.
     - Lane rows at every corner and at doubled loads at ss; make wire2x again.
     - Fixed. The lane deck loads every net between blocks as the block benches assume, each capacitor scaled by wire_scale and cscale and each route resistor by rscale: 2 fF on ck and ckb, 30 ohm routes from the pad to the slicer inputs and from each tap to its slicers, slicer outputs, the trit nets, en40, en120, tx_ser2's outputs and the ck2g8 phases, and q0..q15 and ck1g4 with the read ring's pin loads from the ORFS asap7 Liberty. The loads exposed rx_demux's unbuffered outputs (the old block read 12 trits wrong at ss), which now drive the ring's pins from buffers outside the storage loop. In ``make wire2x`` (build/wire2x, 2026-12-21, commit 14025ec) the lane wrote and read its 252 trits with no error at tt, ss and ff at nominal and doubled loads, with read eyes of 72.0, 76.8 and 70.8 mV at nominal loads and 75.6, 78.4 and 70.0 mV at doubled loads.
   * - 20
     - The code-change bench replaces rx_ladder, an IP block, with ideal sources behind 1 kohm and 1 pF, against the rule that no ideal source stands in for the IP's analog blocks.
     - medium
     - The bench instantiates rx_ladder with tied codes.
     - Bench codechange.
     - Fixed. Bench codechange instantiates rx_ladder with codes tied nearest the two mid levels of each corner (20 and 18 at tt, 16 and 17 at ss, 24 and 19 at ff).
   * - 21
     - The eight 8-deep 64-bit read FIFOs hold 4,096 memory flops and take 45 % of the logic's cells (Yosys, 20,718 of 46,491), for a crossing between two mesochronous clocks that restarts after every delay change. The routed logic needs over an hour, so the flow rows are judged outside CI.
     - high
     - A 4-entry ring of 16-bit groups per pin on rx_ck1g4, its read side and des8to32 on tx_ck1g4.
     - Logic bench crossing cases; flow bench in CI with its six rows.
     - Fixed. Each pin has rx_ring (four 16-bit entries on rx_ck1g4, a 2-bit Gray pointer and a two-flop synchroniser on tx_ck1g4) and des8to32 on tx_ck1g4, and rx_fifo is gone. phy with eight pins fell from 40,186 cells and 8,474 flops to 23,199 cells and 3,762 flops in Yosys (build/smaller/synth, 2026-12-20). Logic bench case crossing: 76 delay changes through coarse 7 to 8, one restart a code, no word counted before it, no checker error; case read_groups passes numbered groups through every pin (build/ring/logic_all). The flow bench routed the eight pins in CI with every flow row met (clean-clone CI run of 2026-12-21, commit c253e72).
   * - 22
     - Counting the ring's read offset from the synchronised pointer lets a group be captured 4T less the phase after it was written, on the very edge that rewrites its entry, at some of the phases that the divider states and the 202 ps delay span produce. No restart follows reset, so the lane's first read has an arbitrary offset.
     - high
     - Count the offset against the capture edge, so every group is captured 2T to 3T after it was written; set it after reset release too.
     - Logic bench sweep of the read-to-write phase over a period in 10 ps steps, with each synchroniser outcome forced.
     - Fixed. The read pointer follows the synchronised pointer until it moves and then counts on; the capture edge is three read periods after the pointer sample, so the offset is zero and the age 2 to 3 periods. It is set after reset release and after every restart. Data-path case ring_sweep: 72 phases in 10 ps steps, both synchroniser outcomes forced at phase 0, from reset release and from a restart, 288 runs and 16,128 groups, ages 1428 to 2142 ps, none lost, doubled or captured on the edge that rewrites its entry (build/ring/sweep). Copies with the pointer one group nearer or further fail the sweep (tests/test_logic_datapath.py). The lane's RTL stage reads through the same ring at every corner (0 trit errors of 252 at tt, ss and ff and at ss with doubled loads, clean-clone CI run of 2026-12-21).
   * - 23
     - The flow budget of 24,000 cells and 25 minutes did not follow from the plan's own figures: without the FIFOs and with the rings the logic is about 30,000 routed cells, about 83 CPU minutes of routing, 31 minutes wall on the four cores the lane runs leave, and 9 to 12 GB at 3 to 6 routing threads.
     - medium
     - Budget restated at 30,000 cells and four routing threads, measured on a clean clone beside the lanes.
     - Flow bench prints its peak memory and cells; the README records the CI time.
     - Fixed. The flow bench runs first in the configuration on four routing threads beside the four lane runs and prints its cells, flops, peak memory and wall time. In the clean-clone CI run of 2026-12-21 (commit c253e72) it placed 28,671 cells with 4,178 flops, routed them with no violation in seven iterations, and met every flow row (setup +28.2 ps at slow and +121.0 ps at fast, hold +48.7 and +20.5 ps, derate 5 %) in 38.4 minutes wall and 108 CPU minutes, 29.8 of them in detailed routing, with a peak of 9.69 GB. flow/fastroute.tcl holds back 0.7 of M2 for global routing, DETAILED_ROUTE_END_ITERATION is 10 and unread reports are skipped. The constraints hold every ring path to one read period with latencies ignored and no hold check, leave tx_ck1g4 out of the asynchronous groups, false-path the read clocks against clk, put 10 ps of setup uncertainty on every clock and give the code pins a whole core period; own row flow_constraints checks them, and fault flow_clock_period is caught. The whole .ci/run took 3192 s, past the 30-minute aim, because the flow bench sets the length of the spec check (README).
   * - 24
     - The delay bench takes the absolute step, which hides a backward step of about 1.9 ps at each coarse boundary at ff (eight fine steps of 9.6 ps against a smallest coarse step of 7.7 ps), and it measures the first edge after a DC start, which runs up to 2.3 ps late. The fine span does not track the coarse unit (0.121 of it at ss, 0.141 at ff): on settled edges the blocks bench's characterisation gave a largest step of 3.03 ps at ss (4.27 ps with doubled wires) against the binding 3 ps, where bench delay printed 1.54 ps.
     - high
     - Every code measured on settled edges, signed steps, the largest backward step a figure of its own; rx_delay mended at the cause if the row is missed.
     - Bench delay at every corner and at doubled wires.
     - Fixed. Bench delay times all 144 codes on the second clock edge after a DC start, and seven codes also on the third, where they agree within 0.03 ps (row delay_settle). It prints signed steps in the logic's delay order, step_ps as the largest step between adjacent codes and the largest backward step, also over the least fine step (row delay_backward_step, at most one fine step). On settled edges the old line gave a backward step at every coarse boundary at ff, so rx_delay was mended: a buffer pair after the fine section restores the edge that the fine loads slow, so the fine step and the stage-0 unit do not depend on which stage-0 path is selected, each fine bit now switches a PMOS and an NMOS load, the same pair as a coarse unit, and stages 0 and 1 are sized between the ss and ff spans (eight fine steps are 0.89 of a unit at ss with doubled wires and 1.04 at ff). In ``make wire2x`` (build/wire2x, 2026-12-21) the largest step is 1.79, 1.92 and 1.24 ps at tt, ss and ff and 1.36, 2.52 and 1.13 ps with doubled loads, and the largest backward step 0, 0 and 0.80 of a fine step at tt, ss and ff and 0.07, 0.57 and 0.71 with doubled loads. The blocks bench's characterisation now measures all 16 coarse codes on settled edges too. The duty error of ck_out grew from 6.7 to 10.3 ps at ss.
   * - 25
     - At an overdrive near zero both slicer outputs can rise together, the select latch's NAND pair goes to t0 = tb0 = 1, and the other phase's class decoder can select two classes or none. The benches test only 10 mV of overdrive.
     - medium
     - A slicer output stage that passes only a resolved decision, or a select latch that cannot hold both.
     - Bench select at ss with 0 to 1 mV of overdrive: no double or empty selection at the next edge.
     - Fixed. Bench select finds each slicer's threshold of phase a's class and drives 42 cases at 0, +-0.25, +-0.5 and +-1 mV from it, and counts the classes that phase b's decoder selects through ckb's high half (rows select_near_zero, at most 0, and select_near_zero_straddled, every threshold decided both ways, at ss). The first runs found both slicer outputs rising together and charge sharing in the latch's stacks, so rx_slicer's outputs now rise only once its sides have split, the class gates sit at rx_select's dynamic nodes, and the latch and the regeneration pair were widened to keep the decision inside 75 ps at ss with doubled wires. In ``make wire2x`` (build/wire2x, 2026-12-21, commit 8d29327) no case selects two classes or none at any corner or load, with the last trit-wire movement 33, 12 and 45 ps before phase b's high half at tt, ss and ff and 2 ps inside it at ss with doubled wires, and a decision of 48.3, 63.3 and 40.3 ps (73.3 ps at ss with doubled wires). No latch decides an input at exactly zero overdrive in bounded time, so the rows hold for the bench's cases, not for every input.
   * - 26
     - The write energy counts only our own supplies. The pull-down current comes from the far end's termination supply, and the 1.8 mW it dissipates in our own driver was left out, so 0.0182 pJ/bit was reported against about 0.27 pJ/bit.
     - medium
     - The write energy adds the dissipation in our driver and leaves out only the far-end termination.
     - Lane row write_energy at typical; the datasheet states the accounting.
     - Fixed. The lane senses the pad current into our driver and adds the integral of pad voltage times that current to the energy of our own supplies. At tt the write takes 0.1195 pJ/bit, 0.0184 from our supplies and 0.1011 in our driver (1.78 mW), against the budget of about 0.27 pJ/bit (lane at tt, build/wire2x, 2026-12-21). tests/test_lane_energy_gate.py checks the measurement on signals with known answers.
   * - 27
     - channel.s2p already holds our pad and package, and the plan put the .ibs receiver's package and C_comp on top of it: about 3 dB and 37 ps (0.42 UI) more, which fails the AMI agreement by construction; with the package left out of the .ibs, doubling C_comp moves nothing.
     - high
     - channel/ also writes a Touchstone file from our ball onward; the .ibs holds our pad in C_comp and our package in [Package], each once.
     - ami_eye_agreement at typical; the C_comp test.
     - Built. channel/build.py also writes board_to_dram.s2p from the board side of our ball onward. Our pad, package and ball cascaded with it give back channel.s2p within 1e-9 in every S-parameter at every frequency, and the two files differ by 0.950 dB and 41.57 ps there, our package once (tests/test_channel_split.py). Counting our package twice would add 0.65 dB and 41.6 ps, not the 3 dB first estimated. The .ibs carries our pad in C_comp and our package in [Package], and with C_comp doubled the AMI eye moves (finding 14).
   * - 28
     - The datasheet quotes a decoded BER estimate of 4.1e-51 at ss, a Gaussian tail 39 decades past the target that assumes 2 mV rms noise and 1 ps rms jitter and leaves out supply noise, crosstalk and deterministic jitter. The model's estimate reaches 1e-12 at about 5 mV rms noise or about 3 ps rms jitter.
     - medium
     - Quote the estimate as below 1e-12 under its assumptions, with the noise and jitter at which it reaches 1e-12 as the margins.
     - Blocks bench prints the noise and the jitter at which the ss estimate reaches 1e-12.
     - Fixed. The blocks bench prints the rms noise, with the jitter held at 1 ps, and the rms random jitter, with the noise held at 2 mV, at which the decoded estimate reaches 1e-12: 5.80 mV and 3.85 ps at ss (rows ber_noise_margin and ber_jitter_margin, blocks bench in the clean-clone CI run of 2026-12-21 on commit 8ffd329). tests/test_ber_margins.py checks the search on parameter sets with known answers. The datasheet and README quote the estimate as below 1e-12 under its assumptions, with those margins, and name what it leaves out (supply noise, crosstalk, deterministic jitter). The statistical-eye plot is drawn from the same run as the table beside it.
   * - 29
     - rx_term's 1800-fin PMOS gate is driven only by the logic through 1 kohm, so the written pad couples onto it: in the lane runs term_en_n swung between 0.561 and 0.755 V at ss and 0.576 and 0.862 V at ff during the write, half-opening the switch on every trit 0 and overshooting the supply by up to 127 mV.
     - medium
     - rx_term gets its own gate driver, sized to hold the gate within 30 mV of its rail while the pad swings.
     - Lane row on the gate's worst excursion from its rail at every corner; read_turnaround.
     - Fixed. rx_term drives its switch gate through four inverters of its own from en_n, the last of 384 PMOS and 96 NMOS fins. Bench term (a write, the turn-on and a read through tx_driver, the channel and two rx_term) gives 14.2, 13.6 and 15.7 mV of excursion at tt, ss and ff against 127, 101 and 154 mV before (row term_gate_excursion, at most 30 mV). The lane prints the gate's worst excursion from its rail in the write and in the read: 14.0 and 1.7 mV at tt, 13.8 and 2.6 mV at ss and 15.3 and 1.5 mV at ff (row lane_term_gate_excursion, build/wire2x, 2026-12-21), and read_turnaround is met with the termination on 2.75 to 2.77 ns before the burst.

Clock stop
----------

Building the clock stop and the sequencer's requests showed one more failing case (C1).

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 22 10

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - C1
     - A delay-code change on a trained pin can move its word framing. The ring's restart sets its read offset for the read phase after the change, so a move of the read edges across a write edge captures every group one read period earlier or later (8 trits). The stop itself removes 32 pulses, 8 whole groups, because rx_delay retimes run on its input clock, which the code does not move. Training is not affected, because it aligns after its last delay change.
     - medium
     - A new codeword alignment of the pin after any delay change once it is trained, or a restart that keeps the ring's read offset, which the delay span of 0.28 read periods leaves inside the ring.
     - Logic bench cases override_write_edge_later and override_write_edge_earlier, with the read edge moved from 710 to 11 ps past a write edge and back.
     - Fixed. phy no longer restarts the read ring after a delay change, only des8to32, so the ring keeps its read offset and a plain DELAY write needs no training pattern from the DRAM. The stop removes exactly 8 groups, two turns of the ring, and the delay span keeps every group 1.72 to 3.28 read periods old when captured. On a copy of the previous RTL both cases framed all 137 words after the restart one group off the stream (-8 and +8 trits, build/logic_c1/old_rtl_edge2). On the fixed RTL both pass with 49 words before and 138 after the change, no trit error and every one of the 142 stops 8 read periods long (build/logic_c1/full_w2b). Both runs are RTL in Icarus around the model front end at tt, 2026-12-21. A run edge inside the retiming flop's aperture would still remove 31 or 33 pulses and move the framing, as it would under either fix.

Read delay edges
----------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 22 10

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - D1
     - ckb_out's rising edge stepped 4.6 ps at ss; bench delay timed only ck_out.
     - high
     - NMOS- and PMOS-heavy gate loads in turn on coarse chain nodes.
     - Bench delay ckb rows.
     - Fixed: 2.50 ps at ss (build/wire2x).
   * - D2
     - At a fixed code the read clock moves 0.10 to 0.32 UI between 0 and 105 C at ss; no document said to train again.
     - medium
     - Train again after temperature or supply moves.
     - Bench delay, ss against slow_cold.
     - Documented in Training logic.
