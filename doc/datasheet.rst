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

Lane
----

One transient a corner writes 126 trits (18 codewords of 11B7T-coded PRBS15, 198 data bits) and then reads 126 trits behind an 8-trit preamble. Every data-path block is transistors, and the RTL stages ser32to8 and des8to32 run in Icarus through d_cosim. The written trits are decided at the far pad by the bench DRAM's sampler, whose references sit midway between the received class means. The read trits are the ones that rx_demux hands to des8to32. The read eye is taken at the slicer input at the sampling instants of the lane's own clocks, about the ladder references, as the worst of the six thresholds and two phases. Energy is the energy of the path's own supplies over the burst divided by 198 data bits. The write path excludes the far-end termination, and the read path includes the termination and the read clock path.

All lane figures are schematic, from the lane bench of ``signoff run signoff/saddle_trit.toml`` on this tree, with 252 trits (396 data bits) simulated at each corner. A run this short proves no low error rate.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt_0p70v_25c
     - ss_0p665v_105c
     - ff_0p735v_0c
     - ss, wire loads doubled
     - Limit
   * - Written trits in error
     - 0 of 126
     - 0 of 126
     - 0 of 126
     - 1 of 126
     - 0
   * - Read trits in error
     - 0 of 126
     - 0 of 126
     - 0 of 126
     - 0 of 126
     - 0
   * - Read inner eye height (mV)
     - 70.3
     - 83.6
     - 61.8
     - 83.4
     - 60 at ss
   * - Read inner eye width (UI)
     - 0.555
     - 0.595
     - 0.553
     - 0.594
     - 0.30 at ss
   * - Write margin at the far pad (mV)
     - 16.3
     - 7.9
     - 22.3
     - 3.3 (one error)
     - none
   * - Read energy (pJ/bit)
     - 0.217
     - 0.176
     - 0.268
     - 0.179
     - 0.7 at tt (stretch 0.5)
   * - Write energy (pJ/bit)
     - 0.018
     - 0.015
     - 0.023
     - 0.015
     - 0.7 at tt (stretch 0.5)

The write margin is the least distance of a far-pad sample from the nearer DRAM reference at the chosen sampling phase. It is thin because the write path has no equalisation. With doubled wire loads at the slow corner one written trit of 126 was wrong, while the read path kept its eye. Only the read-eye rows are specified with doubled wire loads, so the write error is reported here and gates nothing. A write-path FFE is the remedy.

The statistical eye, the error-propagation probability and the decoded bit error estimate need the model, which is not built yet. No error rate is claimed.

.. image:: figures/read_eye_ss.png

.. image:: figures/read_eye_tt.png

.. image:: figures/write_eye_tt.png

Blocks
------

The figures are schematic, from each block's own bench in ``signoff/saddle_trit.toml`` at the typical corner unless named. The lane holds 979 transistors, 69 resistors and 394 wire capacitors.

.. list-table::
   :header-rows: 1

   * - Block
     - Transistors
     - Figures (bench)
   * - tx_clkgen
     - 54
     - quadrature error 0.22 ps, 0.029 mW (clkgen)
   * - tx_ser2
     - 108
     - mux4 inputs settled 0.49 UI before and held 1.24 UI after each window, worst corner (mux4)
   * - tx_mux4
     - 58
     - write chain 0.258 mW at tt, 56 trits with no error at every corner (mux4)
   * - tx_driver
     - 20
     - level ratio 0.982, 0.924 and 0.871 at tt, ss and ff, segment ratio 3.004 (driver)
   * - rx_term
     - 1
     - 40.0 ohm at tt, 49.4 ohm at ss, 31.8 ohm at ff (select)
   * - rx_ladder
     - 192
     - 93 uA, step 6.7 mV, kickback 0.74 mV, lower code 31 at 0.733 of vdd (ladder); every tap within 0.21 mV of its fraction of vdd at every corner (ladder_taps); every reference within 1 mV 52.9, 78.1 and 33.7 ns after the largest code step at tt, ss and ff (ladder_settle)
   * - rx_slicer
     - 15 (x12)
     - resolves 10 mV in 15.7 ps at tt and 20.5 ps at ss, 13 uW (slicer); untrimmed offset 8.99, 8.95 and 8.98 mV at 3 sigma at tt, ss and ff over 64 seeds, 8.89 mV at ss with wire loads doubled (mismatch)
   * - rx_select
     - 60 (x2)
     - slicer plus select 44.6 ps at tt and 55.6 ps at ss, 44 trits with no error at every corner (select)
   * - rx_demux
     - 138
     - same trit order from all four divider states, q settled 250 ps before and held 268 ps after ck1g4 at ss (demux)
   * - rx_clkbuf
     - 4
     - see rx_delay
   * - rx_delay
     - 104
     - largest step 1.27, 1.54 and 1.81 ps and range 160, 202 and 138 ps at tt, ss and ff, 0.36 mW (delay). A coarse step from 7 to 8 on the running clock leaves pulses of 27.1, 13.9 and 25.6 ps at the slicers at tt, ss and ff, and rx_demux is a pure shift of the stream again 0.86, 1.50 and 0.85 ns later (codechange)

Not yet built
-------------

The IBIS-AMI model and the OpenROAD flow of the logic are not built, and the read clock is not stopped around a delay-code change, so the codechange pulse rows are missed. Each open item is listed in ``signoff/pending``.
