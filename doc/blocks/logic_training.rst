Training logic
==============

The PHY logic (``phy``) holds eight pins, one register file, one training
sequencer and one training engine (``trainer``), all on the 350 MHz core
clock except the read crossing, ``des8to32`` and ``ser32to8`` of each pin,
which run at 1.4 GHz. The engine trains the pins in turn, each from reset
with no knowledge of the corner: a blind level search, delay centring on NRZ
PRBS, sign-sign estimation of the DFE levels, and a PAM3 check through the
11B7T receive path. The sequencer picks the pin, runs its stages, asks the
bench DRAM for the pattern that each stage needs, owns the pin's direction
and the waits after each code change, and carries out every delay-code change
of every pin. Every pin keeps its own read path, trained codes, code pins and
status.

.. list-table:: Modules
   :header-rows: 1
   :widths: 20 80

   * - Module
     - Function
   * - ``phy``
     - eight pins with ``rx_ring``, ``des8to32``, ``pin_slice`` and ``ser32to8`` each; shared ``regs``, ``sequencer``, ``trainer`` and one ``tx_datapath``
   * - ``regs``
     - register bus, settings, codes and status
   * - ``sequencer``
     - pin order, stage order, retries, time-out, pattern request, the stop, write and restart of every delay-code change, waits and read restarts; holds ``direction``
   * - ``direction``
     - driver release, termination enable and read turnaround
   * - ``trainer``
     - the training engine: a registered mux of the pins' read words, ``level_search``, ``delay_centre``, ``tap_adapt``, ``rx_decode`` and one ``prbs_check_core``
   * - ``pin_slice``
     - trained codes, wanted-code mux, applied delay code, status and ``code_pins`` of one pin
   * - ``code_pins``
     - codes to the 204 pin levels of the ladder and the delay line
   * - ``rx_ring``, ``des8to32``
     - read crossing of one pin into the write clock domain (Logic data path, Read crossing)
   * - ``reset_sync``
     - two-flop reset synchroniser, one for the core, one for ``tx_ck1g4`` and one for each read clock

Training sequence
-----------------

Training starts when bit 0 of ``CONTROL`` is written with 1. The sequencer
trains pin 0, then pin 1 and so on, and runs the stages below in order on
each. When a stage fails, that pin starts again from the level search,
``RETRIES`` counts up and the stage's number is kept in the cause field of
``STATUS``. Training is done when the last pin passes its PAM3 check. When
``TRAIN_BUDGET`` core cycles have passed the sequencer stops, sets the
time-out flag and keeps the codes where they are.

The trained codes hold at the temperature and supply at which the pin was
trained. After the pin's temperature or supply has moved, train it again by
writing 1 to bit 0 of ``CONTROL``. The ladder's references are ratiometric,
but the read clock's insertion delay through ``rx_clkbuf`` and ``rx_delay``
moves at a fixed delay code. With slow devices at 0.665 V and R and C +20 %,
the rising edges of ``ck_out`` and ``ckb_out`` come 9.3 and 8.9 ps later at
105 C than at 0 C at code 0, 16.4 and 18.0 ps later at code 64 and 27.1 and
28.9 ps later at code 143, that is 0.10 to 0.32 UI (schematic, bench delay at
``ss_0p665v_105c`` in ``build/wire2x/delay/ss_0p665v_105c/w1`` against the
crossing ``slow_cold`` of ``make crossed`` in ``build/crossed/slow_cold/delay``,
both 2026-12-22). A pin trained cold and run hot therefore samples that far
from the centre that training found.

.. list-table::
   :header-rows: 1
   :widths: 8 18 22 52

   * - Stage
     - Name
     - DRAM pattern
     - Fails (cause) when
   * - 1
     - level search
     - NRZ PRBS
     - no low-level crossing, or the levels lie less than 8 taps apart
   * - 2
     - delay centring
     - NRZ PRBS
     - no window opens after the first gap, within ``SEARCH_SPAN`` codes of it and before the end of the table
   * - 3
     - tap estimation
     - NRZ PRBS
     - the checker does not lock on NRZ words within 16 words of a class change
   * - 4
     - PAM3 alignment and check
     - 11B7T-coded PRBS
     - no lock after 14 one-trit slips, or a bit or decode error in ``ALIGN_WORDS`` words after lock

The pattern request (``pattern``) is 0 for idle, 1 for NRZ PRBS on the outer
levels (PRBS bit 1 sent as trit 2, bit 0 as trit 0) and 2 for 11B7T-coded
PRBS. Both use the polynomial of ``PRBS_SELECT``.

The engine reads the pin in training through a registered mux of the eight
``des8to32`` words. A word counts only if the pin was quiet when its read
path gave it and still is a cycle later, so no word taken under the old codes
reaches an engine that has just stepped. One PRBS checker
(``prbs_check_core``) serves every stage that checks PRBS. Delay centring and
tap estimation give it 32 NRZ bits a word, and PAM3 alignment the 55-bit
chunks of the engine's ``rx_decode``. The stages never overlap, and the
change of width at the start of alignment restarts the checker's hunt. The
status keeps an NRZ and a PAM3 lock bit, and the engine holds the lock of the
width that is not in use.

Delay-code changes
~~~~~~~~~~~~~~~~~~

A pin's delay pins (``c0`` to ``c3``, ``f0`` to ``f7``) are driven from the
pin's applied delay code, a register that only the sequencer writes. Every
other source of a delay code only changes the pin's wanted code: the
engine's steps, a write of ``DELAY``, a change of the override bit, a new
training start that drops the pin back to its register code, and the end of
training. A pin whose wanted code differs from its applied code raises a
request, and each delay step of the engine is a request of the pin in
training even when the code stays the same. The sequencer serves one request
at a time, the pin in training first and then the lowest pin, in this
sequence:

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Core edge
     - Action
   * - a
     - the pin's ``rx_run`` falls; its read words are held invalid from here
   * - a + 1
     - the applied code takes the wanted code, and the delay pins change
   * - a + 2
     - ``rx_run`` rises
   * - a + 3 + ``DELAY_WAIT``
     - ``rx_restart`` of the pin is high for one cycle, which restarts its ``des8to32`` (Logic data path, Read crossing)
   * - a + 4 + ``DELAY_WAIT``
     - the words of the pin count again; the next request can be taken on the edge after

``rx_run`` stops the pin's read clock at ``rx_delay``'s input, and
``rx_delay`` retimes it on the line's own clock, so the clock stops and
starts on whole pulses and no runt pulse reaches the slicers. The core cycle
before the write lets the line empty (up to 0.59 ns at ss, retiming included), and
the core cycle after it lets the delay pins settle before the clock runs
again. ``DELAY_WAIT`` (default 16, 45.7 ns) covers the line and ``rx_demux``
after the restart of the clock. The pin's words reach the engine only when
``rx_run`` has been high for the whole wait and ``des8to32`` has been
restarted, because ``phy`` holds the pin's word flag low from edge a to the
restart's own cycle (``RESTART_GUARD``, one core cycle). The restart reaches
the read side on the strobe edge, a write period before the next core edge,
so that edge already sees the word flag low, and the guard keeps out the word
that the engine's mux took on the restart's own edge.

``rx_ring`` is never restarted after reset, so it keeps the read offset it
took when the synchronised write pointer first moved. A restart would set
the offset again at the new read phase, and a change that moves the read
edges across a write edge would then frame every later word one group
(8 trits) off the stream, which only a new codeword alignment with a
training pattern from the DRAM could repair. Run is low for two core cycles,
and ``rx_delay`` retimes both of its edges on the clock at its own input,
which the code does not move, so the stop removes exactly 32 clock pulses
(8 groups). That is two whole turns of the four-entry ring, so the write and
read pointers keep their relation. The delay span of 0.28 read periods at ss
keeps every group 1.72 to 3.28 read periods old when it is captured, about
0.72 periods before its entry is written again. A run edge inside the aperture of ``rx_delay``'s
retiming flop would remove 31 or 33 pulses and move the framing (design
review, case C1).

A change of a pin outside training (a register write, an override, a new
training start) costs that pin one such sequence, about 20 core cycles at
the default wait, and moves no other pin. A delay step of the engine takes
two core cycles more than the wait alone, so a nominal training of eight
pins grows by about 1 %.

Waits after a code change
~~~~~~~~~~~~~~~~~~~~~~~~~

While a code change of the pin in training is asked for or under way, the
sequencer holds ``quiet`` low, so the engine ignores every read word. After
a tap-code change it waits ``TAP_WAIT`` core cycles (default 40, 114 ns) for
the ladder to settle, counted from the cycle after the engine's step, in
which the tap pins change. A delay step holds ``quiet`` low until the
sequence above has ended. When both codes change together, as on the entry
into every stage, the two waits run side by side and ``quiet`` rises when
both have ended.

Level search
~~~~~~~~~~~~

The search runs at the delay code of the ``DELAY`` register (0 after reset)
with all six references on the same ladder tap, from tap 4 to tap 63. A lower
reference takes code tap - 4 and an upper one code tap - 32, clamped to 0..31.
At each tap the pin counts the ones of ``LEVEL_WORDS`` words (default 4, 128
samples), from the lower comparators up to tap 35 and from the upper ones
above it. The count falls through three quarters of the samples at the low
level and through one quarter at the high level, so the first tap with a
count at or below 3/4 is taken as the low level and the first at or below 1/4
as the high level. The search stops at the high level or at tap 63, which is
taken as the high level when it is not crossed. Their mean is the middle
level, which the next stage uses as its threshold. No alignment is needed.

Delay centring
~~~~~~~~~~~~~~

All six references sit on the middle level (clamped to each group's reach),
and the checker (32 bits a word, two clean words to lock) reads the upper
comparators. The codes are swept in delay order, n = 9 coarse
+ fine. At each code the pin clears the checker on its first word, allows 8
words for lock, and passes the code when the checker then counts no error
over ``CHECK_WORDS`` words (default 4).

Two failing codes in a row form a gap, and a single failing code between
passing ones is bridged. Passing codes before the first gap belong to a
window whose start was not seen and are ignored. The first window that opens
after a gap and closes with the next gap, at least 4 codes wide, is taken,
and the delay code goes to the rounded mean of its first and last passing
codes. The sweep stops there, so it never reaches the later windows that the
second clock phase and the next UI produce. A window must open within
``SEARCH_SPAN`` codes (default 96, one UI at the fast corner's table) of the
first gap.

A complete window needs a table longer than one UI plus a window. The fast
corner's table spans 138 ps (1.55 UI) while its NRZ window at the middle
threshold is about 0.85 UI wide, so for some phases the table holds only a
window cut by code 0, a gap and a window cut by code 143. These are the same
eye a UI apart, and together they cover it, so the one seen over more codes
lacks at most (window + UI - table) / 2 of its codes, under 0.08 UI there. In
that case the delay code goes to the centre of that longer partial window.
The centre of all passing codes is never taken, because it falls near the
gap.

Tap estimation
~~~~~~~~~~~~~~

With the read clock centred, the pin estimates the four levels of NRZ PRBS
by class of current and previous bit: (1, 1) at mid + h0 + h1, (1, 0) at
mid + h0 - h1, (0, 0) at mid - h0 - h1 and (0, 1) at mid - h0 + h1. One class
at a time, the class's own reference and the class-1 reference of the same
group are moved onto the estimate, and the other four stay on the middle
level, so the comparators of the other group still decide every bit. The
checker runs on those bits. A word counts only when the locked checker finds
no error in it, so its bits are the checker's prediction, and each slot of
the class gives one sign from the probed comparator (+1 above the estimate).

The signs pass an up/down counter that steps the estimate by one tap only at
a count of +32 or -32 and then starts again from zero, so each estimate
settles within one ladder step. A class is finished after its estimate has
changed direction twice (a step blocked at the end of the group's range
counts as a change). The (1, 0) estimate starts from the (1, 1) result and
the (0, 1) estimate from the (0, 0) result.

The six codes then follow from the four levels L, in eighths of a tap:

* mid = (L11 + L10 + L00 + L01) / 4
* h0 = (L11 + L10 - L00 - L01) / 4
* h1 = (L11 - L10 + L01 - L00) / 4, held within plus or minus ``CEILING`` / 256 x h0
* threshold (p, j) = mid + (j - 1/2) h0 + (p - 1) h1, rounded to a tap

PAM3 alignment and check
~~~~~~~~~~~~~~~~~~~~~~~~

With the trained codes, the DRAM sends 11B7T-coded PRBS, and the engine's
``rx_decode`` slips one trit every 12 words until the checker locks on its
55-bit chunks. The engine then counts ``ALIGN_WORDS`` words (default 64) and
passes the pin when the checker is still locked with no bit error and no
decode error.

Codes and pins
--------------

A register bit per pin overrides training: with bit 0 of ``OVERRIDE`` set
the delay code comes from ``DELAY``, with bit 1 the six tap codes come from
``TAP0`` to ``TAP5``, and the stages that train those codes report done at
once. ``code_pins`` turns the active tap codes and the applied delay code
into the 204 pin levels of the lane deck.

Each pin slice stores its trained codes once. The store has no reset and
loads the engine's codes on every cycle while the pin trains, and a one-flop
flag marks it valid from the second cycle of training. The wanted codes are a
mux, in this order: the register code when its override bit is set, the
stored codes while the pin trains or once it has passed, and the register
codes otherwise. The tap pins are quasi-static and follow the mux directly,
so after a register write or a change of override they change in the same
cycle as the register. While a pin trains they follow the engine's codes one
cycle later, which is where ``TAP_WAIT`` counts from. The delay pins follow
the applied delay code, which takes the wanted code only through the
sequencer's stop (Delay-code changes). A new training start clears the
passed flags, so every pin asks for its register codes again until its turn
comes.

``rx_run`` of each pin goes to ``rx_delay``'s ``run`` pin and comes straight
from a flop, so it never glitches. It is high in reset and in normal
operation, because the read side of the lane starts from reset with its
clocks running and the applied delay code resets to the ``DELAY`` register's
reset value, so no change is pending when reset is released.

.. list-table::
   :header-rows: 1
   :widths: 25 20 55

   * - Pins
     - Code
     - Levels
   * - ``sel0_c``, ``sel2_c``, ``sel4_c``
     - lower tap code k
     - one-hot, active high: ``sel{r}_k`` = 1 (tap k + 4), the rest 0
   * - ``sel1_c``, ``sel3_c``, ``sel5_c``
     - upper tap code k
     - one-cold, active low: ``sel{r}_k`` = 0 (tap k + 32), the rest 1
   * - ``c0`` .. ``c3``
     - coarse
     - binary, ``c0`` the LSB
   * - ``f0`` .. ``f7``
     - fine 0..8
     - thermometer, ``f_i`` = 1 for i < fine
   * - ``run`` (``rx_run[p]`` of ``phy``)
     - read clock run
     - active high, 1 in reset; low for two core cycles around each delay-code change

In each pin slice's ``code_pins`` bus, bit 32r + c is ``sel{r}_{c}``, bits 192
to 195 are ``c0`` to ``c3`` and bits 196 to 203 are ``f0`` to ``f7``.

Direction and read turnaround
-----------------------------

``direction`` releases the driver and enables the termination. Core edges
are counted from the edge E that takes the last write word (``write_valid``
high at E, low at E + 1), and d is ``DRAIN_CYCLES`` (0 acts as 1).

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Output
     - Behaviour
   * - ``tx_idle``
     - high in reset and whenever ``write_valid`` is low, so ``ser32to8`` sends trit 2 (driver off) in reset, idle, training and read
   * - ``term_en_n``
     - high in reset and while writing; falls on edge E + d and stays low until the next write word
   * - ``read_open``
     - high for one cycle, from edge E + d + ``READ_LATENCY`` to the next edge (on the edge where ``term_en_n`` falls when the latency is 0)

With no write since reset, E is the last edge in reset, so ``term_en_n``
falls on the d-th edge after reset is released. Training reads with the
termination on and the driver released.

Resets
------

Every clock domain (core, ``tx_ck1g4`` and each pin's read clock) has its own
two-flop reset synchroniser (``reset_sync``), asserted at once and released
on the second edge. Flops that steer the logic and every status value keep their
asynchronous reset. Registers that hold only data have none, because each is
loaded before it is read, by the start of a stage, a valid flag or a
pointer: the engine's read word, alignment count and slips, the tap and
counts of ``level_search``, the estimate, levels, counts, reversals and
codes of ``tap_adapt``, the state of ``prbs_gen`` (a reset flag puts the
seed in its place up to the first edge), a pin's stored codes, and the data
registers of the read crossing and the data path. An engine loads its codes
on the first edge of its stage, so in that cycle the engine shows the
register codes or the codes of the stage before.

A gate-level run checks this policy. ``train_top`` is synthesised with
Yosys and simulated in Icarus, and every flop with a reset is watched on
every cycle after reset for an unknown value. In the run of 2026-12-20
(``build/smaller/xgate``) eight pins at tt gave 0 unknown samples over 1,103
such flops, and one pin at ss, at ff and on the lossy channel 0 over 431. A
netlist with a planted unknown was caught.

Registers
---------

The bus takes ``reg_addr``, ``reg_wdata`` and ``reg_we`` into registers
first, so a write reaches its register one core cycle after the edge that
takes ``reg_we``, and ``reg_rdata`` returns the value one core cycle after
the address is set. Pin p has its
registers at 0x40 + 16 p (up to 12 pins fit the address). Reads of the tap
code registers return the active code, trained or overridden, and reads of
``DELAY`` return the applied delay code, the one on the pins.

.. list-table::
   :header-rows: 1
   :widths: 10 18 10 12 50

   * - Address
     - Name
     - Bits
     - Reset
     - Function
   * - 0x00
     - ``CONTROL``
     - 0
     - 0
     - write 1 to start training (reads 0)
   * - 0x01
     - ``PRBS_SELECT``
     - 1:0
     - 1
     - 0 PRBS7, 1 PRBS15, 2 PRBS31, for the DRAM pattern and every checker
   * - 0x02
     - ``TRAIN_BUDGET``
     - 23:0
     - 800000
     - core cycles before the time-out, 100000 a pin
   * - 0x03
     - ``DELAY_WAIT``
     - 7:0
     - 16
     - core cycles waited after the read clock restarts, before the read restart; words ignored
   * - 0x04
     - ``TAP_WAIT``
     - 7:0
     - 40
     - core cycles ignored after a tap-code change
   * - 0x05
     - ``READ_LATENCY``
     - 7:0
     - 4
     - core cycles from the termination enable to ``read_open``
   * - 0x06
     - ``DRAIN_CYCLES``
     - 7:0
     - 2
     - core cycles from the last write word to the termination enable
   * - 0x07
     - ``LEVEL_WORDS``
     - 3:0
     - 4
     - words counted at each tap of the level search
   * - 0x08
     - ``CHECK_WORDS``
     - 3:0
     - 4
     - error-free words that pass a delay code
   * - 0x09
     - ``SEARCH_SPAN``
     - 7:0
     - 96
     - codes after the first gap within which a window must open
   * - 0x0a
     - ``ALIGN_WORDS``
     - 7:0
     - 64
     - words checked after PAM3 lock
   * - 0x10
     - ``STATUS``
     - 15:0
     - 0
     - bit 0 done, 1 time-out, 2 busy, 6:4 cause (stage of the last failure), 10:8 stage, 15:12 pin in training
   * - 0x11
     - ``CYCLES``
     - 23:0
     - 0
     - core cycles of the last training
   * - 0x12
     - ``RETRIES``
     - 7:0
     - 0
     - restarts from the level search
   * - pin + 0
     - ``OVERRIDE``
     - 1:0
     - 0
     - bit 0 delay code, bit 1 tap codes from the registers
   * - pin + 1
     - ``DELAY``
     - 7:0
     - 0
     - 7:4 coarse, 3:0 fine; the level search runs at this code; reads the applied code
   * - pin + 2 .. 7
     - ``TAP0`` .. ``TAP5``
     - 4:0
     - 19, 16
     - code of vref0 .. vref5 (lower 19, upper 16 after reset)
   * - pin + 8
     - ``CEILING``
     - 7:0
     - 102
     - h1/h0 ceiling in 1/256 (0.398)
   * - pin + 9
     - ``BIT_ERRORS``
     - 15:0
     - 0
     - checker bit errors since lock, of the PAM3 check once trained (read only)
   * - pin + 10
     - ``WORD_ERRORS``
     - 15:0
     - 0
     - 11B7T decode errors since lock (read only)
   * - pin + 11
     - ``PIN_STATUS``
     - 21:0
     - 0
     - bit 0 PAM3 lock, 1 NRZ lock, 13:8 low level tap, 21:16 high level tap

Logic bench
-----------

The bench is a cocotb testbench on Icarus around the model front end
(``FrontEnd`` of the model) and a plain Icarus reset test. Run it with::

    .venv/bin/python tb/logic_bench.py [folder] [step ...]

The steps (``reset``, ``code_pins``, ``turnaround``, ``training_tt``,
``training_ss``, ``training_ff``, ``lossy``, ``crossing``, ``code_sources``,
``override``, ``override_write_edge``, ``seeds`` and ``datapath``) run in a
pool of ``LOGIC_WORKERS`` worker processes (default 4), each step in
``<folder>/<step>/`` with its output in ``step.log`` and its cases and
figures in ``step.json``. ``seeds`` starts only when the three corner
trainings have ended. The output of each step is printed in the order above,
whatever order the steps end in. A step that crashes or leaves no readable
record counts as a failed case under its own name.

It prints its progress and ends with ``failures``, ``roundtrip_patterns``,
``lossy_timeout_flag``, ``unknown_outputs``, ``worst_threshold_error_mv``,
``ring_age_min_ps``, ``ring_age_max_ps`` and ``cases`` as ``name = number``
lines. A case that cannot run counts as a
failure, and every failing case is printed by name as a miss.

For training, the testbench top ``tb/logic/train_top.sv`` holds the registers,
the sequencer, the engine and the pin slices, without the read crossing and
the 1.4 GHz stages. The testbench
drives each pin's read word at the core rate from ``FrontEnd.decide``, which
it calls once every four core cycles with the codes of that moment. A word
therefore reaches the pin up to four cycles after the codes it was decided
with, which the waits cover as they cover the read pipeline. Each pin has
its own clock-to-data phase, its own noise seed, its own skew of the word
boundary (3 + 5 p trits) and its own slicer offsets, drawn with a sigma of
10 mV / sqrt(24) per slicer from a fixed seed. Parameters come from
``tests/cases/model/<corner>.json`` when the set is committed and from
``BlockParameters.nominal`` otherwise. The testbench, and ``train`` below,
set ``TRAIN_BUDGET`` to 24000 core cycles a pin (about three nominal
trainings of a pin).

The bench DRAM's stream runs on in time whatever the pins do. A pin whose
``rx_run`` is low has no read clock, and its read path gives garbage until
its ``des8to32`` is restarted, so from the cycle in which the testbench sees
the pin's run low up to and including the cycle of its ``rx_restart`` the
pin's words are random bits, still marked valid. A word of the pin that counts in
that time spoils its training.

Every run watches the delay pins and ``rx_run`` of every pin at the end of
each time step in which one of them changes. A change of a pin's delay pins
passes only while its run is low, at least one core cycle (2856 ps) after run
fell and at least one core cycle before it rises, and once a stop at most.
Every training case, ``lossy_timeout`` and ``threshold_seeds`` fail on any
change outside that sequence.

``phy`` itself, with its rings and ``des8to32``, is run with one pin in
``crossing``, ``override_trained`` and the two ``override_write_edge``
cases. The testbench drives the write clock and strobe, and the pin's read
clock with its rising edges an offset plus the applied code's delay after the
write clock's. The offset of 100 ps keeps every code of every corner's table
clear of the ring's capture wrap, and the offsets of 509 and 524 ps put the
read edge 710 or 11 ps past a write edge at the trained code. Once a read
period the read clock takes a group of eight trits, even while stopped. It
stops one or two read periods after ``rx_run`` falls, as ``rx_delay``'s
retiming would, and starts as many periods after it rises, because both edges
of run reach the retiming flop at the same phase of its clock. The latency
alternates from stop to stop, and every stop leaves out 8 read periods. A
delay code that changes while the read clock still runs cuts in a runt pulse
carrying a wrong group and is counted.

A trained instant is the pin's phase plus the delay code's entry of the delay
table plus the aperture, modulo one UI, and is judged against
``FrontEnd.eye_centre_ps``. A trained threshold is the reference volts of its
code plus the offset of each phase's slicer, and its error is the larger
distance to the centre of its class gap (``FrontEnd.ideal_vrefs`` at the
trained instant). A threshold passes within 15 mV, about two ladder steps and
a quarter of the 60 mV read eye.

.. list-table:: Cases
   :header-rows: 1
   :widths: 20 80

   * - Case
     - Passes when
   * - ``training_tt``, ``training_ss``, ``training_ff``
     - eight pins at eight phases train from reset with no time-out, every instant within 0.1 UI of the eye centre, every threshold within 15 mV, no PAM3 bit error, and every delay-code change through the stop
   * - ``phases_ss``, ``phases_ff``
     - the eight instants of the slow and fast delay tables are within 0.1 UI of the eye centre (review finding 12)
   * - ``lossy_timeout``
     - a channel with 20 dB of extra loss ends in the time-out flag after at least one retry, with a budget of 20000 cycles
   * - ``roundtrip``, ``datapath_checks``
     - the data-path runner round-trips all 2048 patterns, counts a planted PRBS error and relocks, and counts two identifiers in one word, with no failure
   * - ``ring_sweep``
     - the ring sweep of the data-path runner covers a whole read period in steps of at most 10 ps with both synchroniser outcomes forced, from reset and from a restart, with no fault and every group captured 2 to 3 read periods after its write (Logic data path, Verification)
   * - ``turnaround``
     - ``tx_idle``, ``term_en_n`` and ``read_open`` change on the cycles of the table above, at three settings (review finding 11)
   * - ``crossing``
     - ``phy`` with one pin, its write clock and strobe, sweeps the delay code from 0 through the coarse step 7 to 8 up to code 76 on NRZ PRBS15, with the read clock moving by the slow table's step and stopped while the pin's run is low: every code change comes through the stop and under a stopped read clock, ``des8to32`` takes exactly one restart for every code, no word is counted up to it, and the checker ends every code locked with no error (review finding 1 and case R3)
   * - ``override_trained``
     - ``phy`` with one pin at tt trains through its ring around the model front end; the DRAM then goes on sending 11B7T-coded PRBS, and the bench writes ``DELAY`` and then the delay override bit with a code a quarter of the passing window after the trained centre, inside the window. The change comes through the stop, the pin's word flag stays low from the cycle run falls to the restart's cycle, ``DELAY`` reads back the override, and at least 16 words before and 16 after the change all equal the DRAM's stream at the offset of the first word after training, with no trit error, and every read-clock stop leaves out 8 read periods (design review, finding 18)
   * - ``override_write_edge_later``, ``override_write_edge_earlier``
     - as ``override_trained``, with read-clock offsets of 509 and 524 ps, so the override (a quarter window later or earlier) moves the read edge from 710 to 11 ps past a write edge or from 11 to 710 ps; the move must cross exactly one write edge in its own direction, and the words after it keep the framing (design review, case C1)
   * - ``delay_write_untrained``
     - ``train_top`` with two pins at tt: ``DELAY`` of pin 1 is written with 0x80 while pin 0 trains, and pin 1's delay pins move to code 72 through the stop within 64 core cycles, before pin 1's own training; every ``DELAY`` read gives the code on the pins
   * - ``training_restart``
     - in the same run, a second training start after both pins passed moves pin 0 from its trained code to its register code 0 and pin 1 to 72 through the stop within 64 core cycles, and both pins train again
   * - ``code_pins``
     - every code of every selector, loaded through the registers, turns on exactly one switch of the ladder netlist, at tap k + 4 (lower) or k + 32 (upper), and the delay pins follow their codes (review finding 15)
   * - ``threshold_seeds``
     - 20 pins at the slow corner with their own seeds, phases and offsets all train; the worst threshold error over them is printed (review finding 7). The sweep runs only when the three corner trainings have passed, and counts as a failure otherwise
   * - ``reset``
     - no output bit of the eight-pin ``phy`` is unknown in reset or on any of 64 core edges after it

For other benches, ``tb/training.py`` has ``train(params, phase_ps, seed,
folder)``, which trains one pin slice in Icarus and returns its codes,
``train_pins`` trains several with register writes on chosen cycles and
more than one start, and
``tb/code_pins.py`` has ``code_pins(tap_codes, coarse, fine, folder)``, which
returns the 204 pin levels read from a short Icarus run of the pin slice
loaded through its registers with the override bits.

Results
-------

These figures come from the logic bench run of 2026-12-22 in
``build/logic_run/ckb_fix`` (``signoff sim signoff/saddle_trit.toml logic``,
``tb/logic_bench.py`` on four workers, RTL in Icarus around the model) with
the measured parameter sets of the three corners in ``tests/cases/model``,
which the blocks bench measured on the present read delay line. The bench took
91 s wall and printed ``failures = 0`` over 19 cases.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure (model)
     - tt_0p70v_25c
     - ss_0p665v_105c
     - ff_0p735v_0c
   * - pins trained, retries
     - 8 of 8, 0
     - 8 of 8, 0
     - 8 of 8, 0
   * - core cycles of the training, eight pins in turn
     - 59049
     - 58526
     - 64342
   * - delay-code changes, stops, changes outside the sequence
     - 763, 811, 0
     - 712, 760, 0
     - 981, 1029, 0
   * - worst instant from the eye centre
     - 0.052 UI
     - 0.049 UI
     - 0.082 UI
   * - worst threshold error
     - 10.4 mV
     - 8.3 mV
     - 8.9 mV

Each stop without a change is the entry into a stage, which asks for a stop
whatever the code.

Over the 20 seeds at the slow corner the worst threshold error was 8.09 mV,
about 1.2 ladder steps, which includes the slicer offsets of each pin. The
channel with 20 dB of extra loss ended in the time-out after 20001 core
cycles and four retries, the last with the cause 'no passing window'. The
crossing case saw 76 delay changes through coarse 7 to 8, each under a
stopped read clock (78 stops, no code changed while the clock ran), one
``des8to32`` restart for each code, no word counted before it and no checker
error. The ring sweep captured every group 1428 to 2142 ps after its write,
and the reset test found no unknown output (``unknown_outputs = 0``).

In ``override_trained`` the pin trained to code 104 in the passing window 77
to 130, 0.016 UI from the model's eye centre. The override to code 117
(+14.9 ps, 0.151 UI from the centre) dropped run on cycle 8391, raised it on
8393 and restarted ``des8to32`` on 8410. No word was flagged valid in
between, ``DELAY`` read back 0xd0, and 49 words before and 138 after matched
the DRAM's stream at one offset with no trit error. The read edge moved from
301 to 316 ps after the write clock's, and each of the 140 read-clock stops
left out 8 read periods.

The two ``override_write_edge`` cases trained to the same code 105 (window 79
to 130). The override to 117 (+13.7 ps) moved the read edge from 711 ps past
a write edge to 11 ps past the next one, and the override to 93 (-13.5 ps,
0.154 UI from the centre, read back 0xa3) moved it from 12 ps to 713 ps past
the one before. Both kept 49 words before and 138 after the change on the
stream with no trit error. On a copy of the previous ``phy``, which restarted
the ring with ``des8to32``, both cases missed in the run of 2026-12-21 on the
parameter sets of that day (``build/logic_c1/old_rtl_edge2``): the pin
trained to 107, and all 137 words after the restart were framed one group off
the stream (-8 and +8 trits, 2944 and 2955 trit errors).

In ``delay_write_untrained`` pin 1's delay pins moved from code 0 to 72
through the stop while pin 0 trained. After the second start pin 0 moved from
105 to 0 and pin 1 from 61 to 72, both through the stop, and both pins
trained again (103 and 62).

A copy of ``pin_slice`` that drives the delay pins from the wanted code, with
the sequencer's stop still in place, misses the stop checks
(``build/logic_run/direct_pins``, 2026-12-21, on the parameter sets of that day). ``training_tt`` saw all 858 changes with
run high, ``crossing`` all 76 with a runt read-clock pulse each,
``delay_write_untrained`` and ``training_restart`` 479 of 481, and
``override_trained`` all 137, and all five cases missed. With the planted
fault of the logic bench (``delay_centre`` taking the centre of all passing
codes) the bench printed ``failures = 10`` in 8.9 minutes wall on two workers
(``build/logic_c1/fault_centre_all``).

A copy of ``phy`` with the read restart tied off, the ring's and
``des8to32``'s alike, missed the crossing case: in its run of 2026-12-20
(``build/ring/sliplogic``) 75 codes went without a restart.

``tests/test_logic_rtl.py`` also runs ``phy`` with four pins whose read
clocks rise 0, 180, 357 and 700 ps after ``tx_ck1g4`` and carry numbered
groups (case ``read_groups`` of ``tb/logic/cases.py``). Every group of every
pin must reach the core once and in order, captured exactly 3T less the
pin's phase after its write (2T or 3T at phase 0, where the edges coincide),
with T the 714 ps read period. In its run of 2026-12-20
(``build/logic_rtl_tests``) the groups of the four pins were captured 2142,
1962, 1785 and 1442 ps after their writes.

The ``code_pins`` case decoded all 32 codes of the six selectors against the
192 tap switches of the ladder netlist (NMOS on the lower group, PMOS on the
upper group) with no wrong decode.
