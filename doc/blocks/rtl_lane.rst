RTL lane stages
===============

Two RTL stages sit between the 350 MHz core and the transistor lane.
``ser32to8`` turns a 32-trit word into four 8-trit groups at 1.4 GHz for
``tx_ser2``. On the read side ``rx_ring`` carries the 8-trit groups of
``rx_demux`` into the write clock domain, and ``des8to32`` gathers them into
32-trit words. For the lane run they are held by the bench wrapper
``lane_slice`` (``tb/lane_slice.sv``), which ngspice runs in Icarus through
the d_cosim code model.

Every trit is a thermometer pair ``{t1, t0}`` (trit 0 = 00, trit 1 = 01,
trit 2 = 11). On a bus, bit 2k is t0 and bit 2k+1 is t1 of trit k, and trit 0
is the first on the wire.

11B7T trit order
----------------

A codeword goes on the wire T0 first, so codeword trit k is trit k of its
group on the wire and on every trit bus, and no stage reverses it. In a bit
stream each codeword takes 11 bits, B10 first. ``model/code11b7t.py`` holds
the encoder, decoder and stream helpers in this order.

ser32to8
--------

.. list-table::
   :header-rows: 1
   :widths: 15 10 75

   * - Port
     - Width
     - Function
   * - ``ck1g4``
     - 1
     - write 1.4 GHz clock, rising edge
   * - ``rst_n``
     - 1
     - asynchronous reset, active low
   * - ``strobe``
     - 1
     - high on one ck1g4 cycle in four, aligned with the 350 MHz word
   * - ``valid``
     - 1
     - a word is present
   * - ``word``
     - 64
     - 32 trits, trit 0 first
   * - ``q``
     - 16
     - 8 trits to ``tx_ser2`` ``d0``..``d15``, registered on ck1g4

A word is loaded on a rising edge with ``strobe`` and ``valid`` both high,
and its trits 0 to 7 leave on that edge. Trits 8 to 15, 16 to 23 and 24 to
31 follow on the next three edges. After reset, and on every edge with no
word left, ``q`` is all ones (trit 2 on every lane), which keeps the
pseudo-open-drain driver off during reset, idle, training and read. ``q`` is
held inverted in flops that reset clears, because ASAP7's only set-reset flop
has an inverted output alone. That output then drives the port with no
inverter, which tx_ser2's input window needs (Design notes, tx_q launch).

des8to32
--------

.. list-table::
   :header-rows: 1
   :widths: 15 10 75

   * - Port
     - Width
     - Function
   * - ``ck1g4``
     - 1
     - write 1.4 GHz clock (``tx_ck1g4``), rising edge
   * - ``rst_n``
     - 1
     - asynchronous reset, active low
   * - ``restart``
     - 1
     - synchronous, restarts the group count and drops ``word_valid``
   * - ``strobe``
     - 1
     - high on one ck1g4 cycle in four; the word loads on that edge
   * - ``d``
     - 16
     - 8 trits from ``rx_ring`` ``q``
   * - ``d_valid``
     - 1
     - ``rx_ring`` ``q_valid``
   * - ``word``
     - 64
     - the group captured on the strobe edge and the three before it, the
       earliest in trits 0 to 7
   * - ``word_valid``
     - 1
     - set on the strobe edge when all four groups of ``word`` are valid

The pin's read ck1g4 moves with the delay code, so ``rx_ring`` carries each
group across to the write clock before ``des8to32`` captures it (Logic data
path, Read crossing). Word alignment to codewords is the gearbox's job. The
lane's RTL stage reads through ``rx_ring`` and ``des8to32`` as well.

lane_slice
----------

``lane_slice`` has one input vector and one output vector, because d_cosim
maps ports by position.

.. list-table::
   :header-rows: 1
   :widths: 22 18 60

   * - Vector bits
     - Signal
     - Connection
   * - ``spice_in[17]``
     - ``tx_ck1g4``
     - ``tx_clkgen`` ``ck1g4``
   * - ``spice_in[16]``
     - ``rx_ck1g4``
     - ``rx_demux`` ``ck1g4``
   * - ``spice_in[15:0]``
     - ``rx_q[15:0]``
     - ``rx_demux`` ``q15``..``q0``
   * - ``spice_out[16]``
     - ``term_en_n``
     - ``rx_term`` ``en_n`` (high = termination off)
   * - ``spice_out[15:0]``
     - ``tx_d[15:0]``
     - ``tx_ser2`` ``d15``..``d0``

The first node of each d_cosim node list is the MSB of the vector, so you
list ``tx_ck1g4``, ``rx_ck1g4``, ``q15`` down to ``q0`` as inputs and
``term_en_n``, ``d15`` down to ``d0`` as outputs.

At time zero the wrapper pulses its reset for 1 ps, before the first clock
edge, and needs no reset sequence. The first tx_ck1g4 rising edge loads the
first word, so trits 0 to 7 of the file leave on it. The trits leave in file
order, eight an edge, and every trit after the end of the file is trit 2.
The write side runs a core clock of a quarter of tx_ck1g4 (its rising edges on
tx_ck1g4 edges 2, 6, 10 and so on after the first word), and the sequencer's
``direction`` module turns the pin round on it. ``term_en_n`` is high while
writing and falls ``drain_cycles`` core edges after the last core edge that
saw a write word (edge 18 for a 126-trit file and the default of 2), and
``read_open`` pulses ``read_latency`` core edges later. The wrapper prints
both edges as tx_ck1g4 edge counts, and ``tb/lane_turnaround.sv`` runs the
wrapper with ideal clocks to give them to the lane bench before its transient.

The read side is the PHY's own crossing: ``rx_q`` goes into ``rx_ring`` on
rx_ck1g4, and ``des8to32`` takes the ring's groups on tx_ck1g4 and loads a
word on the same strobe as ``ser32to8``. Each side leaves reset on the
second edge of its own clock through ``reset_sync``, the PHY's own reset
synchroniser, because the bench read clock starts long after the reset
pulse; released at once, the ring would set its read pointer on the single
ck1g4_rx edge at the deck's start and run on alone. No restart is given,
since the ring sets itself once its write pointer first moves, and the lane
run ties the trained codes, so no delay code changes during it. Every valid word is written to the read log at its
strobe edge as four lines of 8 trits, earliest group first.

Files and plusargs
~~~~~~~~~~~~~~~~~~

Paths are relative to the folder in which ngspice runs.

.. list-table::
   :header-rows: 1
   :widths: 22 22 56

   * - Plusarg
     - Default
     - Meaning
   * - ``+tx_trits+PATH``
     - ``tx_trits.txt``
     - trits to write
   * - ``+rx_log+PATH``
     - ``rx_log.txt``
     - read log
   * - ``+drain_cycles+N``
     - 2
     - core cycles from the last write word to ``term_en_n`` falling
   * - ``+read_latency+N``
     - 1
     - core cycles from ``term_en_n`` falling to ``read_open``
   * - ``+start_edge+N``
     - 0
     - tx_ck1g4 edges that the first word waits while the clocks settle

The plusargs take ``+`` as separator because ngspice will not pass an ``=``
inside a model's string parameter. The write file holds the digits 0, 1 and
2, in wire order, with any white space and with ``#`` comments to the end
of the line. Any other character, a missing file or more than 1024 trits
stops Icarus with a ``FATAL`` message. The read log has one line a group,
the time in ps of the strobe edge that loaded its word and the 8 trits as
digits with trit 0 first, four lines a word and one strobe period (2857 ps)
between words::

    4643 22222222
    4643 22222222
    4643 11111101
    4643 01110111

An illegal pair ``{1, 0}`` is logged as ``e`` and an unknown one as ``x``.

d_cosim settings
----------------

Build the simulation with ``make vvp`` (``iverilog -g2012 -o
build/lane_slice.vvp tb/lane_slice.sv rtl/ser32to8.sv rtl/rx_ring.sv
rtl/des8to32.sv rtl/direction.sv rtl/reset_sync.sv``).
The settings below ran in ``tests/cases/cosim/lane_slice_cosim.cir`` on
ngspice 45 and Icarus 13. Here they carry the node names of the lane deck:

.. code-block:: spice

   Aclocks [ck1g4_tx ck1g4_rx] [d_ck1g4_tx d_ck1g4_rx] threshold
   Aread [q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0]
   + [d_q15 d_q14 d_q13 d_q12 d_q11 d_q10 d_q9 d_q8 d_q7 d_q6 d_q5 d_q4 d_q3 d_q2 d_q1 d_q0] threshold
   .model threshold adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)

   Alane [d_ck1g4_tx d_ck1g4_rx d_q15 d_q14 d_q13 d_q12 d_q11 d_q10 d_q9 d_q8
   + d_q7 d_q6 d_q5 d_q4 d_q3 d_q2 d_q1 d_q0]
   + [d_term_en_n d_d15 d_d14 d_d13 d_d12 d_d11 d_d10 d_d9 d_d8
   + d_d7 d_d6 d_d5 d_d4 d_d3 d_d2 d_d1 d_d0] lane
   .model lane d_cosim(simulation="ivlng" delay=1p
   + sim_args=["lane_slice.vvp" "+tx_trits+tx_trits.txt" "+rx_log+rx_log.txt" "+drain_cycles+2"])

   Awrite [d_term_en_n d_d15 d_d14 d_d13 d_d12 d_d11 d_d10 d_d9 d_d8
   + d_d7 d_d6 d_d5 d_d4 d_d3 d_d2 d_d1 d_d0]
   + [term_en_n d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0] level
   .model level dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=15p t_fall=15p)

``in_low`` must equal ``in_high`` on the clock bridges, or each clock edge
passes through an unknown state and fires ``posedge`` twice. The
``sim_args`` path of the ``.vvp`` file is relative to the run folder, like
the plusargs.

Latency
-------

With the settings above and a 1 ps maximum step, ``tx_d`` crosses mid-swing
10.0 ps after ``tx_ck1g4`` crosses mid-swing, on every one of 116
transitions in the cosimulation test. It is the sum of the adc_bridge delay
(1 ps), the d_cosim delay (1 ps), half the dac_bridge edge (7.5 ps) and the
step on which the bridge sees the crossing. ``term_en_n`` follows its edge
by the same 10.0 ps. A read log time is the tx_ck1g4 mid-swing crossing of
the strobe edge plus the 1 ps adc_bridge delay, rounded to the ps.

Verification
------------

``make test-code`` runs ``tests/test_code11b7t.py`` and
``tests/test_cosim.py``. The second file checks ``ser32to8`` and
``des8to32`` alone in Icarus under cocotb (word order, idle after the last
word, a valid word without a strobe, and ``des8to32``'s word and
``word_valid`` around missing groups and a restart),
and then the whole wrapper under ngspice. The cosimulation test builds the ``.vvp`` in a
temporary folder, drives ``lane_slice`` with pulse-source clocks and PWL
read groups for 23.5 ns, and fails when iverilog or ngspice fails, when Icarus
reports ``FATAL``, or on any mismatch. It checks that:

* the 126 written trits leave in file order, one group an edge from the
  first tx_ck1g4 edge, with trit 2 before and after;
* every tx_d transition follows its tx_ck1g4 edge by the same delay;
* ``term_en_n`` falls once, on edge 18;
* at two read-clock phases, the read log holds whole words, each stamped
  with the strobe edge on which the ring and ``des8to32`` must load it, and
  the 16 driven groups come back in order between idle groups;
* the lane's read comparison finds the burst at the expected offset with no
  error, and one changed trit counts as exactly one error;
* seven damaged logs (a short line, a bad trit, a lost line, a lost word, a
  wrong time, two words swapped, an empty file) and a missing one all fail.
