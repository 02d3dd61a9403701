rx_demux
========

``rx_demux`` collects the trits of both read phases into groups of eight at
1.4 GHz for ``des8to32``. A single divide-by-4 on ``ck`` clocks both phases,
so the order of the trits on ``q0`` to ``q15`` is the same pure shift of the
received stream from every start state of the divider, and the divider needs
no reset. The block holds 138 transistors and 70 wire capacitors, and no
resistor.

Design
------

The divider is a two-bit Johnson counter (states 00, 10, 11, 01) built from
four dynamic latches, each an NMOS pass device and an inverter. The masters
pass while ``ckb`` is high and the slaves while ``ck`` is high. Every state is
a valid state, so the counter runs from whatever state it powers up in. The
two slave outputs (``y1s``, ``y2s``) change after rising edges of ``ck`` and
the two master outputs (``y1m``, ``y2m``) after falling edges, and an inverter
gives the complement of each. ``ck1g4`` is ``y1m`` through two inverters, the
last of 4 fins.

Every trit bit has a sample latch and an output latch, both an NMOS pass
device with an inverter behind it. A sample latch closes on the clock edge
half a cycle after its trit starts to change, which is a falling edge of
``ck`` for the ``ck`` phase (``a1``, ``a0``) and a rising edge for the ``ckb``
phase (``b1``, ``b0``). The first three trits of a group are sampled in
windows of half a cycle or one cycle, so they are held long enough for the
first six trits to move to the outputs together. Each output latch opens for
half a cycle inside the hold of its sample latch. Every window that is shorter
than two cycles comes from a NOR gate of two counter phases, because a series
pair of pass devices shared stale charge onto the held node (see the design
notes).

Let R0 to R3 be the rising edges of ``ck`` in one 1.4 GHz period, numbered so
that ``y1s`` rises at R0, and F0 to F3 the falling edges that follow them.

=====  ==================  ==============  ===========  ==============
Trit   Source              Sample window   Held until   Output window
=====  ==================  ==============  ===========  ==============
0      ``a``, first        R0 to F0        R0           R3 to F3
1      ``b``, first        F0 to R1        F0           R3 to F3
2      ``a``, second       F0 to F1        F0           R3 to F3
3      ``b``, second       R0 to R2        R0           R3 to F3
4      ``a``, third        F0 to F2        F0           R3 to F3
5      ``b``, third        R1 to R3        R1           R3 to F3
6      ``a``, fourth       F1 to F3        F1           F3 to R0
7      ``b``, fourth       R2 to R0        R2           R0 to F0
=====  ==================  ==============  ===========  ==============

Trit ``k`` leaves on ``q(2k)`` (``t0``) and ``q(2k+1)`` (``t1``).

=========================  =========  ==========================================
Port                       Direction  Function
=========================  =========  ==========================================
a1, a0                     input      trit pair of the ``ck`` phase
b1, b0                     input      trit pair of the ``ckb`` phase
ck, ckb                    input      5.6 GHz phase clocks from ``rx_delay``
q0 ... q15                 output     eight trits, trit 0 the earliest
ck1g4                      output     1.4 GHz clock for ``des8to32``
vdd                        supply
vss                        ground
=========================  =========  ==========================================

Timing
------

``a1`` and ``a0`` may change from 20 ps to 80 ps after ``ck`` rises, and
``b1`` and ``b0`` as long after ``ckb`` rises. The outputs move within one
cycle of ``ck``, from R3 to R0, around the falling edge of ``ck1g4`` at F3.
``ck1g4`` rises at F1, so ``des8to32`` captures on its rising edge with about
one and a half cycles of ``ck`` (268 ps) on each side. This is less than the
half period of ``ck1g4`` (357 ps) on each side that a launch of all sixteen
outputs at one edge would give. That needs a third latch rank for the
earliest trits and more enable gates, which takes the block past its budget
of 150 transistors.

A sample of the ``ck`` phase closes on the falling edge of ``ck`` plus the
delay of its enable. At the slow corner, runs of the ``demux`` testbench with
the late copy moved (start state 0 only) still passed with input edges that
end 110 ps after ``ck`` rises and failed with edges that end at 125 ps, so the
input setup margin is at least 30 ps beyond the 80 ps of the contract.

The dynamic nodes have no DC path, so a deck that holds ``rx_demux`` can't
solve its operating point at every corner. Start its transient with ``uic``,
as the ``demux`` testbench does.

Results
-------

The ``demux`` testbench drives ``ck`` and ``ckb`` with complementary bench
clocks (20 ps edges through 50 ohm) and the trit pairs through 1 kohm with
15 ps edges, from a fixed pseudo-random stream of 48 trits. Two copies of the
block run side by side, one whose data edges start 20 ps after their clock
edge and one whose edges start 65 ps after, so that every edge lies inside the
20 to 80 ps window. Each ``q`` is loaded with a 2-fin gate and ``ck1g4`` with
an 8-fin inverter and 1 fF of wire. The
divider is forced into each of its four states for the first 30 ps of four
runs. At every rising edge of ``ck1g4`` after the first 1.2 ns, the testbench
reads the eight trits and checks that the groups are the sent stream at one
fixed offset that moves by eight trits a group. The setup and hold figures are
the smallest times from any ``q`` crossing ``vdd/2`` to the rising edge of
``ck1g4`` and back, over both copies and all four runs, and the power is that
of the early copy in the first run. All figures are schematic simulations.

=====================  ==============  ==============  ==============
Figure                 tt_0p70v_25c    ss_0p665v_105c  ff_0p735v_0c
=====================  ==============  ==============  ==============
demux_order_errors     0               0               0
demux_setup_ps         255             250             259
demux_hold_ps          270             268             270
demux_mw               0.0108          0.0109          0.0121
=====================  ==============  ==============  ==============

With wire loads doubled at the slow corner (``--at wire_scale=2.0``) the
testbench gave 0 order errors, 243 ps of setup, 268 ps of hold and 0.0158 mW.

At every corner the last group checked sat at stream offset 32, 30, 36 and 34
for the four start states. The offsets differ by whole cycles of ``ck``
(two trits), because both phases share the one divider.
