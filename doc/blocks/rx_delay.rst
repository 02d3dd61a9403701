rx_delay
========

``rx_delay`` sets the read sampling instant. It passes the 5.6 GHz clock from
``rx_clkbuf`` through a clock gate, a fine section and four binary coarse
stages, and splits the result into the two complementary clocks of the slicer
phases. The ``run`` input stops the clock at the line's input, so that you can
change the delay code while no edge travels through the line. The block holds
172 transistors and 50 wire capacitors, and no resistor.

Ports
-----

=========================  =========  ==========================================
Port                       Direction  Function
=========================  =========  ==========================================
ck                         input      clock from ``rx_clkbuf``
run                        input      clock enable, active high, from logic in any clock domain
c0, c1, c2, c3             input      coarse code, binary, ``c0`` the LSB
f0 ... f7                  input      fine code, thermometer, ``f0`` first
ck_out                     output     clock of the ``ck`` slicer phase
ckb_out                    output     clock of the ``ckb`` slicer phase
vdd                        supply
vss                        ground
=========================  =========  ==========================================

The code index is ``9 * coarse + (number of fine bits set)``, from 0 to 143.
Every code pin is static and may change only while the clock is stopped.
``ck_out`` has the polarity of ``ckin`` at ``rx_clkbuf``, and its rising edge
is the delayed copy of the rising edge of ``ckin``. The rising edge of
``ckb_out``, on which the ``ckb`` slicers sample, is the delayed copy of the
falling edge of ``ckin``, so the code steps both edges. While ``run`` is high
the block behaves as a plain delay line.

Design
------

The clock gate is a two-input NAND on ``ck`` and the enable ``en``, and it
takes the place of the first inverter of the fine section, so the insertion
delay grows by only about 3 ps. ``en`` sits next to the output node ``fa`` in
the NMOS stack, so a stopped gate keeps the stack node away from ``fa``.
``run`` is retimed on ``ck`` itself by a static flip-flop on the rising edge
and a clock-gate latch that is transparent while ``ck`` is low. ``en``
therefore changes only while ``ck`` is low, and the gate passes or blocks
whole pulses. Every storage node of the flip-flop and latch has clocked
feedback that is off while its pass gate conducts, so the state holds for as
long as the line is stopped. An inverter between the flip-flop and the latch
makes sure that the latch has shut before a new flip-flop output reaches it.

The fine section is the gate and a 2-fin inverter (nodes ``fa`` and ``fb``),
followed by a 3-fin and a 6-fin inverter (``fc`` and ``fd``) that drive
stage 0. Each of the eight fine bits loads both ``fa`` and ``fb`` with a 2-fin
PMOS and a 1-fin NMOS gate load, and a 1-fin inverter gives the bit's
complement for the NMOS loads. A set bit puts the PMOS channels at ``vdd`` and
the NMOS channels at ground, so the loads invert on both halves of each swing,
like the gate loads of a coarse stage. An unset bit puts them at the opposite
rails, where they never invert. Because ``fa`` and ``fb`` carry the same
loads, the fine section delays both clock edges alike. The buffer pair restores the edge
that the fine loads slow, so neither the fine step nor the stage-0 unit
depends on which stage-0 path is selected. The NMOS stack of the gate (3 fins
on ``ck``, 4 fins on ``en``) keeps the fine span and the duty cycle of the
2-fin inverter that it replaced.

Each coarse stage is a chain of 8-fin inverters, two nodes for stages 0 to 2
and four for stage 3. A transmission-gate multiplexer picks either the chain
or a bypass, and a buffer restores the edge for the next stage. Every chain
node carries NMOS and PMOS gate loads of unequal size:

=======  ==============================  ==============================
Stage    Chain nodes                     NMOS / PMOS gate fins
=======  ==============================  ==============================
0        ``d0a``, ``d0b``                6 / 26, 26 / 6
1        ``d1a``, ``d1b``                38 / 50, 50 / 38
2        ``d2a``, ``d2b``                142 / 117, 67 / 92
3        ``d3a``, ``d3b``, ``d3c``,      88 / 98, 99 / 88, 88 / 98,
         ``d3d``                         97 / 88
=======  ==============================  ==============================

An NMOS gate load holds back a falling node more than a rising one, because
its gate capacitance is largest while the node is high, and a PMOS load does
the reverse. The chain inverts at every node, so when the nodes of a stage
lean to NMOS and PMOS in turn, each of them holds back the same edge of the
clock. The total load of a stage sets its unit, and the leans set how much
more the stage delays one clock edge than the other. With equal NMOS and PMOS
loads the heavy nodes rose more slowly than they fell, so the stages delayed
the falling clock edge more than the rising one and the rising edge of
``ckb_out`` stepped too far at the slow corner (Design notes, Sampling edge of
the ckb phase). The leans of the four stages were fitted together from trials
at the typical, slow and fast corners and at ``slow_cold`` of ``make
crossed``, because a lean moves the two edges by nearly the same amount at
every corner, while moving load from one node of a stage to the other moves
them by an amount that depends strongly on the corner.

Stage ``k`` adds 2\ :sup:`k` units. The mean unit from coarse code 0 to 15
is 10.00 ps for the rising edge of ``ck_out`` and 9.92 ps for the rising edge
of ``ckb_out`` at the typical corner, 12.55 and 12.63 ps at the slow corner
and 8.61 and 8.49 ps at the fast corner (schematic, bench delay, build/wire2x,
2026-12-22). Stage 2 keeps its last node light
and has a 12-fin buffer so that stage 3 sees the same edge from either path,
and the 9-fin stage-3 buffer does the same for the splitter. The last node of
stage 3 carries two NMOS fins fewer than the second, which trims the step
into coarse code 8 at the slow corner.

Fine and coarse delays both come from gate loads, but the span of the eight
fine steps still grows against the coarse unit from the slow corner to the
fast corner: it is 0.88 of a unit at the slow corner and 1.03 at the fast
corner for ``ck_out``, 0.90 and 1.03 for ``ckb_out``, and 0.84 at
``slow_cold`` of ``make crossed`` (build/crossed, 2026-12-22). Stages 0 and 1 are therefore sized for a
unit between those corners, so the delay rises a little at a coarse boundary
at the typical and slow corners and falls a little at the fast corner (see
Results). The wire load is a small share of every chain node, yet doubled wire
loads raise the largest ``ck_out`` step at the slow corner from 2.27 to 2.73 ps.

The splitter drives ``ck_out`` through an inverter and ``ckb_out`` through an
always-on pass gate, both of 6 fins, and two weak cross-coupled inverters pull
the crossings together. The 24-fin output drivers each carry six slicer clock
inputs, one ``rx_select`` and the ``rx_demux``, about 200 fins of gate, with
20 to 80 % edges of about 7 to 15 ps over the corners.

Stopping the clock
------------------

While the line is stopped, ``fa`` is held high, so every node of the line
rests at a rail. Each coarse stage has an even number of inverters in its
chain, so both inputs of every multiplexer rest at the same level, and a code
change switches each multiplexer between two equal static levels. ``ck_out``
rests low and ``ckb_out`` rests high.

The flip-flop and latch are clocked by ``ck``, so the clock from
``rx_clkbuf`` must keep running for ``run`` to take effect in either
direction. ``run`` needs no timing relation to ``ck``. A change of ``run``
reaches the gate after one to two periods of ``ck``.

Every change of the delay code must follow this sequence:

#. Drop ``run``.
#. Wait one core cycle (2.857 ns). The line empties within 0.59 ns at the slow
   corner.
#. Write the code pins.
#. Wait one core cycle, so that the code pins have settled.
#. Raise ``run``. The first pulse reaches ``ck_out`` 0.49 to 0.67 ns later at
   the slow corner and the largest code.
#. Keep the existing wait (``delay_wait``) and then restart the pin's
   ``des8to32``. The read ring (``rx_ring``) is not restarted.

``rx_demux`` holds its divider state and its stored trits while the clock is
stopped, because its storage is static. ``run`` is retimed on the clock at the
line's input, which the code does not move, so two core cycles of ``run`` low
remove exactly 32 pulses, 8 whole groups. The read ring keeps its read offset
through the stop, and a trained pin keeps its word framing (design review,
case C1). Only a ``run`` edge inside the aperture of the retiming flip-flop
could remove 31 or 33 pulses and move the framing.

Results
-------

All figures are schematic simulations (ngspice on the transistor netlists).

The ``delay`` testbench drives ``ckin`` with the bench clock through 50 ohm,
ties ``run`` to the line's supply and every code pin through 1 kohm, and
loads each output with 118 fins of NMOS gate and 80 fins of PMOS gate (six
``rx_slicer`` clock inputs, ``rx_select`` and ``rx_demux``) and 2 fF of wire.
It steps through all 144 codes in the order of the code index, each in its
own transient from an operating point. At ``vdd/2`` it measures from the
second rising edge of ``ckin`` to the second rising edge of ``ck_out``, and
from the second falling edge of ``ckin`` to the second rising edge of
``ckb_out``, the sampling edges of the two slicer phases, because the first
edge out of a line at rest runs up to 2.3 ps late. Codes 0, 8, 9, 71, 72, 135
and 143 also run to the third edges, and ``settle_ps`` is the largest change
of either delay from the second edge to the third. The 144 delays of both
edges are written to ``delay_table.csv`` in the run folder.

Steps between adjacent codes are signed. ``step_ps`` is the largest step of
either sign of the ``ck_out`` edge, ``backward_step_ps`` the largest step by
which it falls, and ``backward_step_fine`` that fall over the least forward
fine step (``fine_step_min_ps``), which row ``delay_backward_step`` judges
(design review, third round, finding 24). The ``ckb_`` figures are the same
for the rising edge of ``ckb_out``. Rows ``delay_step_ckb`` and
``delay_range_ckb`` judge its step and range, and no row judges its backward
step. The skew is between the rising ``ck_out`` and the falling ``ckb_out``
crossings, and the duty-cycle error is the high time of ``ck_out`` less half
a period, both taken on the second edge as the worst over codes. The power is
that of ``rx_clkbuf`` and ``rx_delay`` together at code 0 over the second
clock period. The figures come from bench delay, build/wire2x, 2026-12-22, at
commit 9def98c (nominal loads in ``build/wire2x/delay/CORNER/w1``).

==============================  ==============  ==============  ==============
Figure                          tt_0p70v_25c    ss_0p665v_105c  ff_0p735v_0c
==============================  ==============  ==============  ==============
step_ps (max 3)                 1.75            2.27            1.37
backward_step_ps                0               0               0.66
backward_step_fine (max 1)      0               0               0.61
range_ps (min 100)              159.3           199.3           138.0
fine_step_min_ps                1.15            1.36            1.09
fine_step_max_ps                1.18            1.40            1.13
coarse_step_min_ps              9.68            11.33           8.23
coarse_step_max_ps              11.07           13.34           10.25
delay_min_ps                    86.5            115.3           69.9
ckb_step_ps (max 3)             1.30            2.50            1.12
ckb_backward_step_ps            0               0               0.69
ckb_backward_step_fine          0               0               0.65
ckb_range_ps (min 100)          158.1           200.9           136.0
ckb_fine_step_min_ps            1.14            1.39            1.07
ckb_fine_step_max_ps            1.19            1.44            1.12
ckb_delay_min_ps                88.0            116.6           71.4
settle_ps (max 0.1)             0.0006          0.0095          0.0001
skew_ps                         1.05            1.30            0.94
duty_error_ps                   4.29            7.07            3.76
delay_mw                        0.362           0.298           0.470
==============================  ==============  ==============  ==============

Every row of the bench was met at every corner.

With wire loads doubled (bench delay, build/wire2x, 2026-12-22, in
``build/wire2x/delay/CORNER/w2``) the ``ck_out`` step is 1.29, 2.73 and
1.14 ps at the typical, slow and fast corners (row ``delay_step_wire2x``, at
most 3 ps), its backward step 0, 0.87 and 0.57 ps, which is 0, 0.64 and 0.52
of the least fine step (row ``delay_backward_step_wire2x``, at most 1), and
its range 162.1, 203.3 and 139.7 ps. The ``ckb_out`` step is 1.19, 1.96 and
1.12 ps, its backward step 0, 0.36 and 0.39 of the least fine step and its
range 161.0, 205.9 and 137.7 ps, which no row judges at doubled loads. The
skew is 1.17, 1.54 and 1.00 ps, the duty-cycle error 4.90, 9.23 and 4.09 ps
and ``settle_ps`` at most 0.021 ps. The insertion delay at code 0 grows by
10.0, 17.1 and 5.9 ps with doubled wires.

At the four crossings of ``make crossed`` (bench delay, build/crossed,
2026-12-22) the ``ck_out`` step is 2.48, 1.34, 2.50 and 1.24 ps and the
``ckb_out`` step 2.57, 1.33, 2.83 and 1.12 ps at ``slow_cold``,
``fast_hot_low``, ``ss_rc_low`` and ``ff_rc_high``, with ranges of 136.9 ps
or more on either edge and backward steps of at most 0.65 of a fine step.
The largest, 2.83 ps on ``ckb_out`` at ``ss_rc_low``, is into coarse code 4.
The same runs also simulate doubled wire loads, which no row judges at a
crossing: there ``ck_out`` steps 2.95 ps into coarse code 15 at
``slow_cold``, 0.05 ps inside the limit, where the fine span is 0.82 of a
unit.

The eight fine steps span 9.31 ps at the typical corner, 11.04 to 11.09 ps
at the slow corner and 8.88 to 8.89 ps at the fast corner on ``ck_out``, and
9.30, 11.33 to 11.36 and 8.72 to 8.74 ps on ``ckb_out``, against the mean
units given under Design. At the typical and slow corners the coarse step is
the longer, so both edges rise at every coarse boundary, ``ck_out`` by 0.36
to 1.75 ps (typical) and 0.26 to 2.27 ps (slow), ``ckb_out`` by 0.17 to
1.30 ps and 0.24 to 2.50 ps. The largest step of ``ck_out`` is into coarse
code 4 at the typical corner and into coarse code 8 at the slow corner, and
that of ``ckb_out`` into coarse code 4 at both. At the fast corner the fine
span is the longer, and the delay falls by up to 0.66 ps on
``ck_out`` and 0.69 ps on ``ckb_out`` at a boundary and rises by up to 1.37
and 0.79 ps. With doubled wire loads at the slow corner ``ck_out`` falls by
up to 0.87 ps at a boundary and rises by 2.73 ps into coarse code 15.

The high time of ``ck_out`` is longer than half a period at codes 0 and 143
at every corner (93.3 and 92.3 ps at the typical corner, 94.1 and
95.9 ps at the slow corner, 92.9 and 91.1 ps at the fast corner, against
89.3 ps), read from the waveforms that the bench writes at those codes.
``rx_clkbuf`` lengthens the high phase of ``ck`` by 2.6 to 3.4 ps, and the
line changes it by -0.8 to +3.2 ps more at those codes. The buffer pair after
the fine section costs duty cycle (Design notes, Steps hidden by first
edges), and the leaning coarse loads give some of it back (Design notes,
Sampling edge of the ckb phase).

The clock stop was measured on the line before the fine-section buffer, the
NMOS fine loads and the resized stages (136 transistors, with a largest delay
of 319 ps at the slow corner against 315 ps on ``ck_out`` and 317 ps on
``ckb_out`` now), and it was not run again on
the present line. That run loaded ``rx_clkbuf`` and ``rx_delay`` as in the
``delay`` testbench, kept the bench clock running, and drove ``run`` through
1 kohm with 30 ps edges. ``run`` fell and rose again six clock periods later,
with the falling edge placed at instants spread over a whole clock period. The
runs are in ``build/delay_run/stop``.

======================================  =====  =====  =====  ======
Figure                                  tt     ss     ff     ss
======================================  =====  =====  =====  ======
code                                    143    143    143    0
instants over one period                9      36     9      5
falling ``run`` to last output edge     0.51   0.59   0.47   0.36
(ns, worst instant)
first pulse after the restart, short    0.23   2.08   0.06   0.37
of a normal pulse (ps)
shortest output pulse (ps)              85.9   83.4   86.5   87.8
======================================  =====  =====  =====  ======

At the slow corner a falling ``run`` is taken by a rising ``ck`` edge when it
crosses half supply at least 5.5 ps before that edge. If it arrives later, the
line empties 0.59 ns after it, and if it arrives earlier, 0.41 ns after it.
The gate output ``fa`` carries the first pulse after a restart to within
0.1 ps of a normal pulse. The first pulse at the outputs is up to 2.1 ps
shorter at the slow corner and the largest code, because the heavily loaded
nodes of coarse stages 2 and 3 start it from fully settled levels, while in
steady running each edge starts before the previous one has quite settled. No
output pulse anywhere in these runs is shorter than 83 ps.

While the line is stopped, every node from ``fb`` to the outputs stays within
1 mV of its rail at the slow and fast corners. ``fa`` moves by up to 25 mV
through the coupling of the running ``ck`` into the gate. ``en`` changes 31 to
36 ps after a falling ``ck`` edge at the slow corner, which leaves about 50 ps
before the next rising edge. At the fast corner the inverter behind the
flip-flop changes 14 ps after the latch clock (``ckn``) has fallen through half
supply, which shuts the latch.

On that line, relative to the same line without the clock gate, at code 0 with
the bench clock running, the insertion delay is 2.8 ps longer at the typical
corner, 3.8 ps at the slow corner and 2.3 ps at the fast corner.

Code change
-----------

The ``codechange`` testbench loads ``rx_clkbuf`` and ``rx_delay`` as the lane
does and carries out the sequencer's stop, write and restart. It sweeps the
stop and restart instants over a whole clock period in steps of at most 10 ps,
steps the coarse code from 7 to 8 and back under each, and prints the shortest
``ck`` and ``ckb`` pulse at the slicers.

The testbench drives the pad with a PAM3 PRBS stream through 40 ohm into
``rx_term``, and the references come from ``rx_ladder`` with its select pins
tied to the codes nearest the two mid levels (20 and 18 at the typical corner,
16 and 17 at the slow corner, 24 and 19 at the fast corner). Twelve slicers,
both ``rx_select`` latches and ``rx_demux`` hang on the clocks, with the read
ring's D and clock pins on ``q0`` to ``q15`` and ``ck1g4``. Each of 36 events
drops ``run``, steps the code 0.6 ns later, raises ``run`` 0.37 ns after that
and lets the clock run for about 4.5 periods. Event ``k`` falls 4.96 ps later
in the clock period than event ``k - 1``, so each direction of the step covers
the period in 9.92 ps steps, for the stop and for the restart. Every pulse
after start-up counts, including the last one before each stop and the first
one after each restart. The recovery is the time from the last restart to the
first ``rx_demux`` group from which every group is eight consecutive sent
trits, each placed by the time it was sent.

=====================================  ==============  ==============  ==============
Figure                                 tt_0p70v_25c    ss_0p665v_105c  ff_0p735v_0c
=====================================  ==============  ==============  ==============
ck_pulse_min_ps (min 35)               84.9            82.7            85.5
ckb_pulse_min_ps (min 35)              87.2            85.6            87.5
codechange_recover_ns (max 45.7)       1.46            1.71            1.60
codechange_events                      36              36              36
=====================================  ==============  ==============  ==============

The figures come from bench codechange, build/wire2x, 2026-12-22, at commit
9def98c (nominal loads in ``build/wire2x/codechange/CORNER/w1``, 784 to
804 CPU s a corner). The shortest pulse of each of the 36 events lies within
0.3 ps of the shortest of all at every corner and load, so the shortest
pulses are ordinary running pulses, low on ``ck`` and high on ``ckb``, and no
stop or restart leaves a shorter one. With wire loads doubled (``w2``) the
shortest pulse is 84.4, 81.0 and 85.3 ps on ``ck`` and 86.5, 83.6 and 87.2 ps
on ``ckb`` at the typical, slow and fast corners, and the recovery 1.48, 1.74
and 1.61 ns.
