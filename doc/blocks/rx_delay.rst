rx_delay
========

``rx_delay`` sets the read sampling instant. It passes the 5.6 GHz clock from
``rx_clkbuf`` through a clock gate, a fine section and four binary coarse
stages, and splits the result into the two complementary clocks of the slicer
phases. The ``run`` input stops the clock at the line's input, so that you can
change the delay code while no edge travels through the line. The block holds
136 transistors and 40 wire capacitors, and no resistor.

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
is the delayed copy of the rising edge of ``ckin``. While ``run`` is high the
block behaves as a plain delay line.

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

The fine section is the gate and a 2-fin inverter (nodes ``fa`` and ``fb``).
Each of the eight fine bits drives the source and drain of two 3-fin PMOS gate
loads, one on ``fa`` and one on ``fb``. A set bit puts the channel at ``vdd``,
so the load inverts on the low part of each swing. An unset bit puts it at
ground, where the gate never inverts. Because one load sits on each node, both
clock edges are delayed alike and the duty cycle moves little with the fine
code. The NMOS stack of the gate (3 fins on ``ck``, 4 fins on ``en``) keeps
the fine span and the duty cycle of the 2-fin inverter that it replaced.

Each coarse stage is a chain of 8-fin inverters, two nodes for stages 0 to 2
and four for stage 3, with equal NMOS and PMOS gate loads on every node. A
transmission-gate multiplexer picks either the chain or a bypass, and a buffer
restores the edge for the next stage. Stage ``k`` adds 2\ :sup:`k` units of
about 10 ps at the typical corner. Stage 2 keeps its last node light and has a
12-fin buffer so that stage 3 sees the same edge from either path, and the
9-fin stage-3 buffer does the same for the splitter. Both fine and coarse
delays come from gate loads, so they track over corners, and the wire load is
a small share of every chain node, so doubled wire loads change the steps
little.

The splitter drives ``ck_out`` through an inverter and ``ckb_out`` through an
always-on pass gate, both of 6 fins, and two weak cross-coupled inverters pull
the crossings together. The 24-fin output drivers each carry six slicer clock
inputs, one ``rx_select`` and the ``rx_demux``, about 200 fins of gate, with
20 to 80 % edges of 7 to 14 ps over the corners.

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
#. Keep the existing wait (``delay_wait``) and then restart the pin's read ring
   (``rx_ring``) and ``des8to32``.

``rx_demux`` holds its divider state and its stored trits while the clock is
stopped, because its storage is static, and the restart of the read ring and
``des8to32`` sets the read offset again. Note that a delay change on a trained
pin can still move its word framing by a group at that restart (design review,
case C1), so align such a pin again after the change.

Results
-------

All figures are schematic simulations (ngspice on the transistor netlists).

The ``delay`` testbench drives ``ckin`` with the bench clock through 50 ohm,
ties ``run`` to the line's supply and every code pin through 1 kohm, and
loads each output with 118 fins of NMOS gate and 80 fins of PMOS gate (six
``rx_slicer`` clock inputs, ``rx_select`` and ``rx_demux``) and 2 fF of wire.
It steps through all 144 codes, each in its own transient from an operating
point, and measures from the first rising edge of ``ckin`` to the first rising
edge of ``ck_out`` at ``vdd/2``. The 144 delays are written to
``delay_table.csv`` in the run folder. The skew is between the rising
``ck_out`` and the falling ``ckb_out`` crossings, and the duty-cycle error is
the high time of ``ck_out`` less half a period, both taken as the worst over
codes. The power is that of ``rx_clkbuf`` and ``rx_delay`` together at code 0.
The runs are in ``build/delay_run/tt``, ``build/delay_run/ss`` and
``build/delay_run/ff``.

===================  ==============  ==============  ==============
Figure               tt_0p70v_25c    ss_0p665v_105c  ff_0p735v_0c
===================  ==============  ==============  ==============
step_ps (max 3)      1.29            1.57            1.89
range_ps (min 100)   159.9           201.7           138.5
fine_step_max_ps     1.29            1.57            1.22
coarse_step_min_ps   9.31            11.97           7.77
coarse_step_max_ps   10.72           13.46           9.29
skew_ps              1.05            1.29            0.94
duty_error_ps        4.21            4.35            4.07
delay_min_ps         87.9            117.5           70.9
delay_mw             0.366           0.300           0.475
===================  ==============  ==============  ==============

With wire loads doubled (``wire_scale = 2``, in the same run folders) the step
is 1.29, 1.57 and 1.57 ps, the range 162.0, 205.3 and 139.8 ps, the skew
1.16, 1.54 and 0.99 ps and the duty-cycle error 4.52, 5.20 and 4.29 ps at the
same corners. A separate run at the slow corner with doubled wire loads
(``build/delay_run/ss_wire2x``) gives the same step and range.

The eight fine steps span 10.2 ps at the typical corner, 12.2 to 12.5 ps at
the slow corner and 9.6 ps at the fast corner, which covers every coarse step
at the fast corner and most of them at the others. Where the fine span is
longer than the coarse step, the delay falls at the coarse boundary. The
largest such fall is 1.0 ps at the typical corner, 0.5 ps at the slow corner
and 1.9 ps at the fast corner, where it is the largest step of the line. Where
the coarse step is longer, the delay rises by up to 0.6 ps (typical) and
0.9 ps (slow) at the boundary, less than a fine step.

The clock stop was measured with ``rx_clkbuf`` and ``rx_delay`` loaded as in
the ``delay`` testbench, the bench clock running, and ``run`` driven through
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

Relative to the line without the clock gate, at code 0 with the bench clock
running, the insertion delay is 2.8 ps longer at the typical corner, 3.8 ps
at the slow corner and 2.3 ps at the fast corner.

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
both ``rx_select`` latches and ``rx_demux`` with the ``des8to32`` input loads
hang on the clocks. Each of 36 events drops ``run``, steps the code 0.6 ns
later, raises ``run`` 0.37 ns after that and lets the clock run for about
4.5 periods. Event ``k`` falls 4.96 ps later in the clock period than event
``k - 1``, so each direction of the step covers the period in 9.92 ps steps,
for the stop and for the restart. Every pulse after start-up counts, including
the last one before each stop and the first one after each restart. The
recovery is the time from the last restart to the first ``rx_demux`` group
from which every group is eight consecutive sent trits, each placed by the
time it was sent.

=====================================  ==============  ==============  ==============
Figure                                 tt_0p70v_25c    ss_0p665v_105c  ff_0p735v_0c
=====================================  ==============  ==============  ==============
ck_pulse_min_ps (min 35)               85.0            83.2            85.5
ckb_pulse_min_ps (min 35)              87.2            86.0            87.4
codechange_recover_ns (max 45.7)       1.44            1.86            1.59
codechange_events                      36              36              36
=====================================  ==============  ==============  ==============

The shortest pulses are ordinary running pulses. The last pulse before a stop
and the first after a restart are at most 0.5 ps shorter than the shortest
running pulse. These figures come from the clean-clone CI run of 2026-12-21 on commit
d4508bd (2 ps maximum step), and runs of the testbench's deck with ngspice
alone (``build/codechange_run/full_CORNER``, 1040 to 1110 CPU s a corner) gave
the same.
