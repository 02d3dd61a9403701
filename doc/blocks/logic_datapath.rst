Logic data path
===============

The data path of one pin carries 11B7T-coded PRBS between the 350 MHz core
and the 1.4 GHz stages ``ser32to8`` and ``des8to32``. On the write side
``tx_datapath`` turns PRBS bits into 11-bit words, encodes them and packs the
codewords into one 32-trit word a core cycle. On the read side ``rx_fifo``
carries the words of ``des8to32`` into the core, and ``rx_datapath`` finds
codeword alignment, decodes and checks the PRBS. The training logic uses
``prbs_check`` on its own for NRZ PRBS. Every module is in ``rtl/``, one a
file, synthesisable, with an asynchronous active-low reset on every flop that
holds state.

Every trit is a thermometer pair (0 = ``00``, 1 = ``01``, 2 = ``11``), and
``10`` is illegal. On a trit bus trit k sits at bits 2k+1:2k and trit 0 is the
first on the wire. On a bit bus bit 0 is the first in time. A codeword goes
on the wire T0 first and takes 11 bits of the bit stream, B10 first.

11B7T encoder and decoder
-------------------------

``enc_11b7t`` and ``dec_11b7t`` are combinational and agree with the
right-trapezoid 11B7T code of the Python model (``model/code11b7t.py``) on
every one of the 2048 words and on every one of the 2187 seven-trit words.

Branch 1 (B[10:9] = 00, 01 or 11) sends the three 3B2T labels of B[8:6],
B[5:3] and B[2:0] in T[5:4], T[3:2] and T[1:0], and B[10:9] in T6 as Gray
2B1T. The Gray code 00, 01, 11 is also the thermometer code of trits 0, 1, 2,
so T6 is B[10:9] itself. Branch 2 (B[10:9] = 10) takes the label (P1, P0) of
B[8:6], sends P0 in T6 and places the identifier {2,2} at T[5:4], T[3:2] or
T[1:0] for P1 = 2, 1 or 0. The labels of B[5:3] and B[2:0] fill the other two
places, highest first.

The decoder takes the highest identifier as the real one and reads a stray
identifier in a data place as 110. It reads an illegal pair ``10`` as trit 1.
It raises ``error`` for two or three identifiers, for an identifier at T[5:4]
with T6 = 2 (which would give B[8:6] the unused label {2,2}) and for any
illegal pair. The word is decoded in every case.

.. list-table:: enc_11b7t
   :header-rows: 1
   :widths: 15 12 10 63

   * - Port
     - Direction
     - Width
     - Function
   * - ``bits``
     - input
     - 11
     - data word, B10 first in time
   * - ``trits``
     - output
     - 14
     - codeword, trit k (Tk) at bits 2k+1:2k

.. list-table:: dec_11b7t
   :header-rows: 1
   :widths: 15 12 10 63

   * - Port
     - Direction
     - Width
     - Function
   * - ``trits``
     - input
     - 14
     - received codeword, trit k at bits 2k+1:2k
   * - ``bits``
     - output
     - 11
     - decoded word
   * - ``error``
     - output
     - 1
     - decode error: two or three identifiers, identifier at T[5:4] with
       T6 = 2, or an illegal pair

PRBS generator
--------------

``prbs_gen`` is the Fibonacci LFSR of the Python model (``model/prbs.py``)
with the all-ones seed. The output bit is the feedback bit, which is also
shifted in. Each rising edge with ``enable`` high loads the next ``WIDTH``
bits into ``bits``, the first of them at bit 0, so the first enabled edge after
reset gives bits 0 to WIDTH-1 of the model's sequence. With ``enable`` low
``bits`` and the LFSR hold. A change of ``order`` restarts the sequence from
the seed at the next enabled edge. Order 3 selects PRBS31.

.. list-table:: prbs_gen
   :header-rows: 1
   :widths: 15 12 10 63

   * - Port
     - Direction
     - Width
     - Function
   * - ``WIDTH``
     - parameter
     -
     - bits a cycle, 32 by default
   * - ``clk``
     - input
     - 1
     - core clock, rising edge
   * - ``rst_n``
     - input
     - 1
     - asynchronous reset, active low
   * - ``enable``
     - input
     - 1
     - load the next ``WIDTH`` bits on this edge
   * - ``order``
     - input
     - 2
     - 0 = PRBS7 (x\ :sup:`7` + x\ :sup:`6` + 1), 1 = PRBS15
       (x\ :sup:`15` + x\ :sup:`14` + 1), 2 or 3 = PRBS31
       (x\ :sup:`31` + x\ :sup:`28` + 1)
   * - ``bits``
     - output
     - WIDTH
     - registered PRBS bits, bit 0 first; 0 after reset

PRBS checker
------------

``prbs_check`` synchronises itself to any PRBS of the selected order. While
hunting, it predicts each received bit from the received bits before it and
reseeds its LFSR from them on every valid word. A valid word is clean when
every prediction holds and the last bits of the register are not all zero
(an all-zero line would otherwise pass). After ``LOCK_CYCLES`` clean words in
a row ``locked`` rises and ``bit_errors`` restarts from 0.

While locked, the checker predicts from its own LFSR, so one wrong bit counts
as exactly one error, and adds the errors of every valid word to
``bit_errors``, which saturates at 65535. A word with at least
``DROP_ERRORS`` errors is a burst word. After ``DROP_CYCLES`` burst words, with
no clean word between them, the checker drops ``locked``, sets ``lost`` and
hunts again from the received bits. A slip of the stream by one bit gives
about half the bits wrong, so the checker relocks within about
``DROP_CYCLES + LOCK_CYCLES + 1`` valid words. Words with fewer errors than
``DROP_ERRORS`` never drop lock; their errors are counted.

``clear``, and any change of ``order``, returns the checker to hunting and
sets ``bit_errors`` and ``lost`` to 0. Inputs are taken on edges with
``valid`` high only, and every output is registered.

.. list-table:: prbs_check
   :header-rows: 1
   :widths: 15 12 10 63

   * - Port
     - Direction
     - Width
     - Function
   * - ``WIDTH``
     - parameter
     -
     - bits a valid cycle, 32 by default
   * - ``LOCK_CYCLES``
     - parameter
     -
     - clean words in a row to lock, 4 by default
   * - ``DROP_CYCLES``
     - parameter
     -
     - burst words to drop lock, 4 by default
   * - ``DROP_ERRORS``
     - parameter
     -
     - errors that make a burst word, ``WIDTH``/4 by default
   * - ``clk``
     - input
     - 1
     - core clock, rising edge
   * - ``rst_n``
     - input
     - 1
     - asynchronous reset, active low
   * - ``clear``
     - input
     - 1
     - synchronous: hunt again, ``bit_errors`` and ``lost`` to 0
   * - ``order``
     - input
     - 2
     - 0 = PRBS7, 1 = PRBS15, 2 or 3 = PRBS31
   * - ``valid``
     - input
     - 1
     - ``bits`` holds a word on this edge
   * - ``bits``
     - input
     - WIDTH
     - received bits, bit 0 first in time
   * - ``locked``
     - output
     - 1
     - synchronised to the PRBS
   * - ``bit_errors``
     - output
     - 16
     - bit errors counted while locked, since ``clear`` or the last lock;
       saturating
   * - ``lost``
     - output
     - 1
     - lock was dropped since ``clear`` (sticky)

Transmit gearbox
----------------

``gearbox_tx`` packs 32 codewords (224 trits) into 7 words of 32 trits. Each
enabled cycle it takes four or five codewords from ``codewords`` and gives one
registered word. ``take5`` is high in the cycles that take five, which are
phases 0, 1, 3 and 5 of the seven (4 x 5 + 3 x 4 = 32 codewords). It is a
function of the registered phase only, so the source knows it before the edge
and must present the next five codewords whenever ``take5`` is high, the next
four (in codewords 0 to 3) when it is low. Up to six trits wait in the
gearbox between cycles. ``frame`` marks the word whose trit 0 is trit 0 of the
first codeword of a group of 32, and ``valid`` every word that holds
codeword trits. With ``enable`` low nothing is taken, the phase holds,
``valid`` falls and ``word`` is all ones (trit 2 on every place).

.. list-table:: gearbox_tx
   :header-rows: 1
   :widths: 15 12 10 63

   * - Port
     - Direction
     - Width
     - Function
   * - ``clk``
     - input
     - 1
     - core clock, rising edge
   * - ``rst_n``
     - input
     - 1
     - asynchronous reset, active low; phase 0, ``word`` all ones
   * - ``enable``
     - input
     - 1
     - take codewords and give a word on this edge
   * - ``codewords``
     - input
     - 70
     - five codewords, codeword k at bits 14k+13:14k, codeword 0 first
   * - ``take5``
     - output
     - 1
     - 1 = five codewords are taken on the next enabled edge, 0 = four
   * - ``frame``
     - output
     - 1
     - registered with ``word``: first word of a group of 32 codewords
   * - ``valid``
     - output
     - 1
     - registered with ``word``: the word holds codeword trits
   * - ``word``
     - output
     - 64
     - 32 trits for ``ser32to8``, registered

Receive gearbox
---------------

``gearbox_rx`` cuts the 32-trit words of ``rx_fifo`` into codewords. Each
valid word gives four or five codewords, registered one cycle later, with
``codeword_valid`` marking them (``01111`` or ``11111``). Up to six trits wait
for the next word. A pulse on ``slip`` drops one trit from the stream, which
moves the codeword alignment by one trit. It takes effect on the next valid
word, or on the same edge when ``valid`` is high; further slips before that
word are lost. Seven slips return to the same alignment. The user finds the
alignment by slipping one trit at a time until the PRBS checker locks.

.. list-table:: gearbox_rx
   :header-rows: 1
   :widths: 15 12 10 63

   * - Port
     - Direction
     - Width
     - Function
   * - ``clk``
     - input
     - 1
     - core clock, rising edge
   * - ``rst_n``
     - input
     - 1
     - asynchronous reset, active low
   * - ``word``
     - input
     - 64
     - 32 received trits, trit 0 first
   * - ``valid``
     - input
     - 1
     - ``word`` is taken on this edge
   * - ``slip``
     - input
     - 1
     - drop one trit from the stream
   * - ``codewords``
     - output
     - 70
     - up to five codewords, codeword k at bits 14k+13:14k, registered
   * - ``codeword_valid``
     - output
     - 5
     - bit k marks codeword k; ``00000``, ``01111`` or ``11111``

Read FIFO
---------

``rx_fifo`` carries the words of ``des8to32`` from the read 1.4 GHz clock
(``ck1g4`` of ``rx_demux``, which moves with the delay code) into the
350 MHz core. It holds 2\ :sup:`DEPTH_LOG2` words, 8 by default, with
Gray-coded pointers, each passed through two flops into the other domain.
``des8to32`` writes one word every fourth ``wclk`` cycle, the rate at which
the core reads. The read side pops a word on every ``rclk`` edge on which
the synchronised write pointer is ahead, so after the first word ``rvalid``
stays high. From the ``wclk`` edge that captures the last group of a word to
the ``rclk`` edge that gives it out takes 6.4 to 9.3 ns (2.3 to 3.3 core
cycles) in the bench, depending on the phase between the clocks. A word written when the FIFO is full is dropped, which
never happens at equal rates.

The core resets both pointers with a pulse on ``rclear``. The read pointer
goes to 0 at once, and the request passes through two ``wclk`` flops to
``wclear``, which holds the write pointer at 0 and blocks writes. ``wclear``
passes back through two ``rclk`` flops, and the read side stays in reset,
with ``rclearing`` high and ``rvalid`` low, until the request has been seen
and released on both sides. No word written before the request is read
after it. The reset takes five core cycles in the bench and needs a running
``wclk`` to finish. Tie ``wclear`` to the ``clear`` input of ``des8to32``, so
its group count restarts with the FIFO. The two resets ``wrst_n`` and ``rrst_n`` are
asserted together at power-up; each is released synchronously to its own
clock by the user.

The pointer synchronisers are the only crossings. The flow must constrain
them as such: the Gray pointers and the request with a maximum delay of one
destination period and no hold check between the domains, and ``memory``
to ``rdata`` as a path from ``wclk`` registers held stable for two ``rclk``
cycles before use.

.. list-table:: rx_fifo
   :header-rows: 1
   :widths: 15 12 10 63

   * - Port
     - Direction
     - Width
     - Function
   * - ``DEPTH_LOG2``
     - parameter
     -
     - log2 of the depth in words, at least 2, 3 by default
   * - ``wrst_n``
     - input
     - 1
     - write-side asynchronous reset, active low
   * - ``wclk``
     - input
     - 1
     - read 1.4 GHz clock (``ck1g4``)
   * - ``wdata``
     - input
     - 64
     - ``des8to32`` ``word``
   * - ``wvalid``
     - input
     - 1
     - ``des8to32`` ``word_valid``
   * - ``wclear``
     - output
     - 1
     - pointer reset in the ``wclk`` domain, to ``des8to32`` ``clear``
   * - ``rrst_n``
     - input
     - 1
     - read-side asynchronous reset, active low
   * - ``rclk``
     - input
     - 1
     - core clock
   * - ``rclear``
     - input
     - 1
     - core request to reset both pointers
   * - ``rdata``
     - output
     - 64
     - 32 trits, registered; all ones after reset
   * - ``rvalid``
     - output
     - 1
     - ``rdata`` holds a new word
   * - ``rclearing``
     - output
     - 1
     - pointer reset in progress, no word is given

``des8to32`` has a synchronous ``clear`` input for this: it restarts the
group count and drops ``word_valid`` on the edge it is high.

Transmit and receive paths
--------------------------

``tx_datapath`` joins ``prbs_gen`` (55 bits a cycle), five encoders and
``gearbox_tx``. The generator's bits are cut into 11-bit words, B10 first, and
up to four words wait for the gearbox, which takes 44 or 55 bits a cycle. The
first edge after reset loads the generator, and from then on ``valid``
follows ``enable`` by one edge, so with ``enable`` high from reset ``valid``
first rises on the second edge. The first trits out are those of the first
word of the PRBS with the all-ones seed. Drive the ``valid``
input of ``ser32to8`` from ``valid``, never from ``enable``, because ``word``
lags ``enable`` by at least one cycle.

``rx_datapath`` joins ``gearbox_rx``, five decoders and ``prbs_check``
(55 bits a valid cycle). Decoded words wait until five are present and pass
to the checker B10 first. ``decode_errors`` counts the codewords that the
decoders flag while the checker is locked, from ``clear`` or the last lock,
and saturates at 65535. ``clear`` leaves the codeword alignment as it is.

.. list-table:: tx_datapath
   :header-rows: 1
   :widths: 15 12 10 63

   * - Port
     - Direction
     - Width
     - Function
   * - ``clk``
     - input
     - 1
     - core clock, rising edge
   * - ``rst_n``
     - input
     - 1
     - asynchronous reset, active low
   * - ``enable``
     - input
     - 1
     - send coded PRBS; low holds the stream and sends trit 2
   * - ``order``
     - input
     - 2
     - 0 = PRBS7, 1 = PRBS15, 2 or 3 = PRBS31
   * - ``word``
     - output
     - 64
     - 32 trits a cycle for ``ser32to8``, registered
   * - ``frame``
     - output
     - 1
     - first word of a group of 32 codewords
   * - ``valid``
     - output
     - 1
     - ``word`` holds coded PRBS; all ones when low

.. list-table:: rx_datapath
   :header-rows: 1
   :widths: 15 12 10 63

   * - Port
     - Direction
     - Width
     - Function
   * - ``LOCK_CYCLES``
     - parameter
     -
     - passed to ``prbs_check``, 4 by default
   * - ``DROP_CYCLES``
     - parameter
     -
     - passed to ``prbs_check``, 4 by default
   * - ``clk``
     - input
     - 1
     - core clock, rising edge
   * - ``rst_n``
     - input
     - 1
     - asynchronous reset, active low
   * - ``clear``
     - input
     - 1
     - clear the checker and ``decode_errors``
   * - ``order``
     - input
     - 2
     - 0 = PRBS7, 1 = PRBS15, 2 or 3 = PRBS31
   * - ``word``
     - input
     - 64
     - ``rx_fifo`` ``rdata``
   * - ``valid``
     - input
     - 1
     - ``rx_fifo`` ``rvalid``
   * - ``slip``
     - input
     - 1
     - move the codeword alignment by one trit
   * - ``locked``
     - output
     - 1
     - ``prbs_check`` ``locked``
   * - ``bit_errors``
     - output
     - 16
     - ``prbs_check`` ``bit_errors``
   * - ``decode_errors``
     - output
     - 16
     - flagged codewords while locked, saturating
   * - ``lost``
     - output
     - 1
     - ``prbs_check`` ``lost``

Verification
------------

``tests/test_logic_datapath.py`` runs the benches of ``tb/datapath`` in
Icarus 13 under cocotb 2.1 and synthesises every module with Yosys. You can
run the benches alone with ``.venv/bin/python tb/datapath/run.py FOLDER``,
which builds and runs them in ``FOLDER`` and prints the failures, the
round-trip patterns and the number of checks. The whole test takes about
50 s on one core.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Bench
     - Checks
   * - ``code_pair``
     - all 2048 words through the encoder into a second decoder, each
       codeword equal to the model's; all 16384 seven-pair inputs of the
       decoder (legal and illegal pairs) equal to the model's word and error
       flag; two or three identifiers flagged
   * - ``prbs_pair``
     - 160 words of each order equal to the model, with ``enable`` held low
       now and then; for each order the checker locks from an arbitrary point
       of the sequence after exactly ``LOCK_CYCLES`` + 1 words, ignores
       invalid words, counts one planted error as 1 and three more as 4,
       keeps lock on a word with seven errors, loses lock on a slip of one
       bit either way within ``DROP_CYCLES`` + 1 words and relocks with its
       count at 0 and ``lost`` set; no lock on zeros, ones, random bits or
       the wrong order; the count saturates at 65535
   * - ``fifo_pair``
     - ``des8to32`` into ``rx_fifo`` at six ``wclk`` phases (0 to 713 ps)
       and four word phases: every word holds four consecutive groups, words
       follow without a gap or repeat, no unknown output, then a pointer
       reset gives no word while it runs and restarts on the first group
       after ``wclear``; after five steps of the ``wclk`` phase with the
       clock stopped, a pointer reset gives a clean stream again
   * - ``link``
     - ``tx_datapath`` sends the model's codewords of the model's PRBS;
       into ``rx_datapath`` through a delay of 0 to 31 trits, the checker
       locks after exactly delay mod 7 slips for each order; one or more
       wrong trits in one codeword, two identifiers among them, cost
       exactly the bit errors and flagged words of the model; a slip after
       lock needs six more; pauses of ``enable`` change nothing

Each module passes ``read_slang``, ``synth`` and ``check -assert`` in Yosys
with no warning, no latch and no flop without an asynchronous active-low
reset. A planted latch and a flop without reset are caught by the same check.
These simulations are zero-delay RTL runs, so the FIFO bench shows the
pointer logic and the reset handshake and not metastability, which the flow
constraints and the two-flop synchronisers cover.
