rx_delay
========

``rx_delay`` sets the read sampling instant. It passes the 5.6 GHz clock from
``rx_clkbuf`` through a fine section and four binary coarse stages, and splits
the result into the two complementary clocks of the slicer phases. It holds
104 transistors and 26 wire capacitors, and no resistor.

Design
------

The fine section is two 2-fin inverters (nodes ``fa`` and ``fb``). Each of
the eight fine bits drives the source and drain of two 3-fin PMOS gate loads,
one on ``fa`` and one on ``fb``. A set bit puts the channel at ``vdd``, so the
load inverts on the low part of each swing. An unset bit puts it at ground,
where the gate never inverts. Because one load sits on each node, both clock
edges are delayed alike and the duty cycle moves little with the fine code.
The fine code is a thermometer code (``f0`` first).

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

=========================  =========  ==========================================
Port                       Direction  Function
=========================  =========  ==========================================
ck                         input      clock from ``rx_clkbuf``
c0, c1, c2, c3             input      coarse code, binary, ``c0`` the LSB
f0 ... f7                  input      fine code, thermometer, ``f0`` first
ck_out                     output     clock of the ``ck`` slicer phase
ckb_out                    output     clock of the ``ckb`` slicer phase
vdd                        supply
vss                        ground
=========================  =========  ==========================================

The code index is ``9 * coarse + (number of fine bits set)``, from 0 to 143.
Every code pin is static. ``ck_out`` has the polarity of ``ckin``, and its
rising edge is the delayed copy of the rising edge of ``ckin``.

Results
-------

The ``delay`` testbench drives ``ckin`` with the bench clock through 50 ohm,
ties every code pin through 1 kohm, and loads each output with 118 fins of
NMOS gate and 80 fins of PMOS gate (six ``rx_slicer`` clock inputs,
``rx_select`` and ``rx_demux``) and 2 fF of wire. It steps through all 144 codes, each in its
own transient, and measures from the first rising edge of ``ckin`` to the
first rising edge of ``ck_out`` at ``vdd/2``. The 144 delays are written to
``delay_table.csv`` in the run folder. The skew is between the rising
``ck_out`` and the falling ``ckb_out`` crossings, and the duty-cycle error is
the high time of ``ck_out`` less half a period, both taken as the worst over
codes. The power is that of ``rx_clkbuf`` and ``rx_delay`` together at code 0.
All figures are schematic simulations.

===================  ==============  ==============  ==============
Figure               tt_0p70v_25c    ss_0p665v_105c  ff_0p735v_0c
===================  ==============  ==============  ==============
step_ps              1.27            1.54            1.81
range_ps             159.8           201.5           138.4
fine_step_max_ps     1.27            1.54            1.20
coarse_step_min_ps   9.25            11.96           7.71
coarse_step_max_ps   10.78           13.38           9.35
skew_ps              1.05            1.29            0.94
duty_error_ps        3.65            3.40            3.67
delay_min_ps         84.8            113.2           68.5
delay_mw             0.363           0.297           0.470
===================  ==============  ==============  ==============

With wire loads doubled (``wire_scale = 2``) the step is 1.27, 1.68 and
1.50 ps, the range 162.0, 205.2 and 139.7 ps, the skew 1.16, 1.54 and
0.99 ps and the duty-cycle error 3.76, 3.73 and 3.77 ps at the same corners.

The largest step is a coarse boundary at the fast corner, where the eight
fine steps (9.6 ps) overshoot the smallest coarse step by 1.8 ps. At the
typical and slow corners the largest coarse step is 0.6 and 1.0 ps longer
than the fine span, so the fine span is not quite one coarse step there,
although every boundary step stays under the fine step. The high time of
``ck_out`` is longer than half a period at most codes, by up to 3.7 ps.

Code change on a running clock
------------------------------

The logic changes the delay code while the bench clock runs, and the coarse
code is binary. A step from coarse code 7 to 8 (``c3`` ... ``c0`` from 0111
to 1000) switches every coarse multiplexer at once, and each multiplexer
passes from one copy of the clock to another that is up to eight units
(80 to 100 ps) later. When a select changes shortly after an edge on one of
the two inputs, the output follows the first input for part of a pulse and
the second for the rest, so one pulse is cut short and the next is long.
The ``codechange`` testbench measures how short the pulses at the slicers
get and how long ``rx_demux`` takes to deliver an ordered stream again.

The testbench loads ``rx_clkbuf`` and
``rx_delay`` as the lane does: 12 slicers, two ``rx_select``, ``rx_demux``
with its ``des8to32`` loads, and ``rx_term`` on the pad. The 5.6 GHz bench
clock drives ``rx_clkbuf`` through 50 ohm with 20 ps edges. The code pins are
driven from logic-level sources through 1 kohm with 30 ps edges, ``c0``
first and ``c3`` last, 3 ps apart, and the fine code is 0. The pad is
driven through 40 ohm with 25 ps edges by PAM3 trits made from PRBS7 bit
pairs, and the references sit midway between the levels, so each slicer
pair decides the trit whatever the class. A short run at code 7 first
finds the clock phase, then the data are placed so that the rising ``ck``
edge samples each trit at its centre, and the code is stepped from 7 to 8
three times, with ``c3`` crossing half supply 2, 10 and 18 ps after a
``ck`` edge, and back to 7 twice in between. The output check reads the
eight trits of ``rx_demux`` at every rising ``ck1g4`` edge and finds them in
the sent stream, as the ``demux`` testbench does.

The figures are:

=============================  ===========================================================
Figure                         Meaning
=============================  ===========================================================
``ck_pulse_min_ps``            shortest high or low pulse on ``ck`` after start-up
``ckb_pulse_min_ps``           the same on ``ckb``
``*_pulse_up_min_ps``          the shortest pulse within 3 UI after a step from 7 to 8
``*_pulse_back_min_ps``        the shortest pulse within 3 UI after a step back to 7
``*_pulse_steady_min_ps``      the shortest pulse elsewhere
``codechange_recover_ns``      last step from 7 to 8 to the first ``ck1g4`` edge from which
                               every group is the next eight trits of the stream
=============================  ===========================================================

``codechange_recover_ns`` is printed only when at least three groups follow
in order to the end of the run, so a missing figure means no recovery.

The limit on the pulses is 35 ps, set by the slicer. While ``ck`` is high
the slicer must resolve a 10 mV input to full swing, which the slicer row
bounds at 35 ps. While ``ck`` is low its outputs must return below 10 % of
``vdd``, which took at most 22.9 ps in the select testbench at the slow
corner, so the resolve bound is the larger need and covers both. The limit on
the recovery is the wait of 16 core cycles (45.7 ns) that the logic keeps
after a delay-code change before it restarts the pin's read ring
(``rx_ring``) and ``des8to32``.

Results of the ``codechange`` testbench, schematic simulations (ngspice on
the transistor netlists), one run of 1.0 ns and one of 7.0 ns at each corner:

==================================  ==============  ==============  ==============
Figure                              tt_0p70v_25c    ss_0p665v_105c  ff_0p735v_0c
==================================  ==============  ==============  ==============
ck_pulse_min_ps (limit 35)          29.8            18.2            25.6
ckb_pulse_min_ps (limit 35)         27.1            13.9            27.3
ck_pulse_up_min_ps                  29.8            33.9            25.6
ckb_pulse_up_min_ps                 27.1            36.6            27.3
ck_pulse_back_min_ps                42.7            18.2            54.8
ckb_pulse_back_min_ps               45.0            13.9            56.8
ck_pulse_steady_min_ps              86.0            84.6            86.0
ckb_pulse_steady_min_ps             88.3            86.5            88.0
codechange_recover_ns (max 45.7)    0.86            1.50            0.85
groups in order after the steps     4               3               4
stream offset change (trits)        -4              +2              -4
CPU time (s)                        173             183             192
==================================  ==============  ==============  ==============

Every step disturbs both phases, and the shortest pulse at the slicers is
14 to 27 ps, depending on the corner, well under the 35 ps that a decision
needs. The shortest
came from a step back to 7 at the slow corner. ``c3`` fell 13 ps before a
rising ``ck`` edge, and ``ck`` fell again 18 ps later, while ``ckb`` was low
for 14 ps. Besides the runt, each step leaves one long pulse, so the
``rx_demux`` divider counts a ``ck`` cycle more or less, and ``ck1g4`` has
periods of 545 to 915 ps in place of 714 ps for up to 2 ns. The groups read
across the steps are not in the stream, and from the first ``ck1g4`` edge
after the disturbance every group is the next eight trits again, shifted by
a whole number of ``ck`` cycles from the stream before the steps. Because the divider is a ring of four valid
states, it cannot lock up, and the shift is what the restart of ``rx_ring``
and ``des8to32`` after the wait is for. Note that the shift also moves
the codeword alignment, so the delay code must not change after the PAM3
alignment has been found.

The rows ``codechange_ck_pulse`` and ``codechange_ckb_pulse`` fail at every
corner, and ``codechange_recovery`` passes with a margin of 30 times. The
runt is hard to avoid by retiming the code pins, because the two inputs of
the stage-3 multiplexer are 80 ps apart at the typical corner and 96 ps at
the slow corner, so they agree for only 9 or 7 ps of each half period. The
fix recorded for case R3 in the design review stops the read clock around
each code change. Until that is built, the slicers see runt pulses during
the logic's wait after every step.

The step instants come from an exploratory sweep that was not kept in the
tree: ``rx_clkbuf`` and ``rx_delay`` alone, with lumped gate loads on the
outputs, at the typical corner, stepping from 7 to 8 at 18 instants 10 ps
apart over one period. Seven of the 18 instants gave a pulse between 22 and
40 ps, all with ``c3`` crossing half supply from about 7 ps before to 23 ps
after an output edge, and the other eleven left every pulse at 86 ps or
more. The same sweep at the slow corner gave pulses of 28 to 51 ps at 8 of
the 18 instants.
