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
