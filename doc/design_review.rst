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
     - One divide-by-4 on ck serves both phases, and the ckb phase is retimed into it. des8to32 crosses into the core through a small Gray-pointer FIFO, constrained in the flow.
     - Bench demux starts the divider from each of its four states (``demux_order_errors``). A logic bench case sweeping the delay code across the crossing.
     - rx_demux built with one divider; bench demux gives 0 at tt, ss and ff (row demux_order). FIFO and logic case not built, listed in signoff/pending.
   * - 2
     - Delay centring ran first on reset codes with no h1. No code passed a PRBS check, so training timed out on a channel that can train.
     - high
     - Blind level search first, then delay centring and tap estimation on NRZ PRBS with a self-synchronising checker, PAM3 alignment last, with retries and a time-out flag.
     - Logic bench cases from reset codes on the slow and fast models, and the lossy channel.
     - Not built. The training logic is listed in signoff/pending.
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
     - Not built. The model and the AMI model are listed in signoff/pending.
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
     - Lane part built: the lane's eye is taken about the ladder references. The logic bench over 20 seeds is not built.
   * - 8
     - Six 64:1 transmission-gate trees and a 41 ns run made each lane run 25 to 33 minutes.
     - medium
     - One-hot selectors of 32 taps, the lane under 1000 devices, the RTL out of reset at time zero, an 8-trit preamble and a 25-code delay table in the lane's characterisation.
     - The lane bench prints ``lane_transistors``, ``lane_devices`` and ``lane_cpu_s``, and the README records the CI time.
     - Built. The lane holds 979 transistors, and one lane transient takes 666 to 769 CPU s.
   * - 9
     - 16-fin slicer pairs leave 13 % margin under 12 mV while a 3-sigma estimate from 20 or 30 seeds scatters by 13 to 16 %.
     - medium
     - 24-fin input pairs, 64 fixed seeds, equal loads on outp and outn.
     - Bench mismatch at every corner and with doubled wires.
     - 24-fin pairs and equal output loads built. The mismatch bench is not built, listed in signoff/pending.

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
     - Fixed in the lane's RTL stage, which resets and idles at trit 2 and switches the termination on after the write drains. The sequencer's direction state is not built, listed in signoff/pending.
   * - R3
     - Delay codes change on a running clock. A binary coarse code passing 0111 to 1000 can select a far tap for a moment and cut a clock pulse, which can upset the divide-by-4 and the FIFO pointers.
     - medium
     - The read clock is stopped around each code change, and des8to32 and both FIFO pointers are reset before data are checked.
     - A simulation of one coarse code change through rx_delay and rx_demux.
     - Not built. Listed in signoff/pending (code_change).
   * - R4
     - The 1.4 GHz boundary between rx_demux and the routed logic had no timing contract, so a hold violation at the capturing flops could mix words.
     - medium
     - rx_demux launches q on the falling edge of ck1g4, so des8to32 captures on the rising edge with half a period each side. The flow takes its input delays from rx_demux simulations.
     - Bench demux prints ``demux_setup_ps`` and ``demux_hold_ps``.
     - rx_demux part built: q settled 250 ps before and held 268 ps after ck1g4 at the worst corner (rows demux_setup, demux_hold). Flow constraints not built.
