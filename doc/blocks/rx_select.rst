rx_select
=========

``rx_select`` is the selecting latch of one read phase of the loop-unrolled
DFE. Its six slicers decide the pad against both thresholds of all three
classes, and the trit that the other phase decided one UI earlier picks the
pair of the class it names. Two copies are used, one on ``ck`` and one on
``ckb``, each steered by the other.

Design
------

Each output bit is a NAND set-reset latch driven by two dynamic nodes, a set
node (``sn``) and a reset node (``rn``). Both are precharged to ``vdd`` by
2-fin PMOS switches while ``ck`` is low. While ``ck`` is high, three NMOS
stacks can pull the set node low and three the reset node, one stack for each
class. The top device of a stack is gated by a slicer output and the one below
it by the class, so only the slicer pair of the selected class can move the
latch. Class 0 is ``not prev0``, class 1 is ``prev0 and not prev1`` (two
devices in series) and class 2 is ``prev1``. The stacks of each dynamic node
share a foot device gated by ``ck``. A falling set node drives ``t`` high
through one NAND gate, and a falling reset node drives ``t`` low through two.
A 1-fin PMOS holds each dynamic node high while the output of the NAND it
feeds falls, because that edge couples back into the node through the gate.
The block holds 60 transistors.

==============  =========  ====================================================
Port            Direction  Function
==============  =========  ====================================================
s0p, s0n        input      slicer of class 0, lower threshold (vref0)
s1p, s1n        input      slicer of class 0, upper threshold (vref1)
s2p, s2n        input      slicer of class 1, lower threshold (vref2)
s3p, s3n        input      slicer of class 1, upper threshold (vref3)
s4p, s4n        input      slicer of class 2, lower threshold (vref4)
s5p, s5n        input      slicer of class 2, upper threshold (vref5)
prev1, prev0    input      trit decided by the other phase, thermometer pair
ck              input      this phase's clock
t1, t0          output     trit decided by this phase, thermometer pair
vdd             supply
vss             ground
==============  =========  ====================================================

``t0`` is high when the pad was above the lower threshold of the selected
class, and ``t1`` when it was above the upper one (trit 0 = 00, 1 = 01,
2 = 11).

Timing
------

The slicer outputs are return-to-zero, so the stacks conduct only while
``ck`` is high and a slicer has resolved. When ``ck`` falls the dynamic nodes
return to ``vdd`` and the NAND latch holds. ``t1`` and ``t0`` change only
during this phase's evaluation, ``t_decide_ps`` after ``ck`` rises at most, and hold
through the slicers' reset until at least ``t_hold_ps`` after the next rise of
``ck``. A stage that samples ``t1`` and ``t0`` therefore sees a stable trit from
``t_decide_ps`` after one rise of ``ck`` to ``t_hold_ps`` after the next (55.6 ps
to 178.6 + 30.9 ps taken over the worst corners).

The other phase's trit must be settled, and decoded by the two class
inverters, before this phase's slicers resolve. The other phase decides at
most ``t_decide_ps`` after its own clock, which is one UI before this phase's
``ck``. At the slow corner the other phase's trit is therefore settled 34 ps
before this phase's ``ck`` rises, and the slicers resolve about 20 ps after
it.

The other phase's trit changes while this phase's slicers return to reset.
If a slicer output were still high when the class changed, the stack of the
new class could set or reset the latch with the wrong decision. Two things
prevent it. The slicer outputs fall below 10 % of ``vdd`` (``t_reset_ps``
after ``ck`` falls) before the other phase's trit first moves, with the
margin printed as ``race_margin_ps``. The ``ck`` foot also cuts every stack as
``ck`` falls through the NMOS threshold, so the latch is closed even without
that margin.

Results
-------

The select testbench (``select``) runs both phases complete: 12 slicers, two
``rx_select`` and ``rx_term`` on the pad, with complementary 5.6 GHz clocks
through 50 ohm with 20 ps edges. The pad is driven through 40 ohm with 25 ps
edges by a PAM3 source at 11.2 GBd whose levels carry a one-tap ISI of 0.16 of
the main cursor, on a pseudo-random sequence of 48 trits that holds all nine
pairs of successive trits. The references come from bench sources through
1 kohm with 1 pF at the ideal DFE thresholds for the corner. Each output trit
wire has a 2-fin inverter as the demultiplexer load. ``select_errors`` counts
the decided trits that differ from those sent, from trit 4 to trit 47 (44
trits), sampled just before the next rise of the deciding clock.
``t_decide_ps`` is the latest time from a clock rise to ``t1`` or ``t0``
crossing 90 % or 10 % of ``vdd``, and ``t_hold_ps`` the earliest. ``frontend_uw`` is the power of the 12
slicers and both latches. These are schematic simulations.

==========================  ===========  ==============  ============
Figure                      tt 0.70 V    ss 0.665 V      ff 0.735 V
==========================  ===========  ==============  ============
select_errors (44 trits)    0            0               0
t_decide_ps (limit 75)      47.6         59.6            40.6
t_hold_ps                   39.3         50.9            32.3
t_reset_ps                  20.5         26.0            17.6
race_margin_ps              18.9         24.9            14.9
dynamic_min_frac            0.83         0.85            0.80
frontend_uw                 171          147             215
term_ohm                    40.0         49.4            31.8
==========================  ===========  ==============  ============

``dynamic_min_frac`` is the lowest level, as a fraction of ``vdd``, that a set
or reset node reaches during an evaluation in which no stack pulls it down.
The figures are from ``make wire2x`` of 2026-12-20 at nominal loads, with
0.15 fF on every slicer output and trit wire and 2 fF on each clock phase.
With wire loads doubled at the slow corner the deck gave no errors,
``t_decide_ps`` = 67.6, ``race_margin_ps`` = 26.4 and ``dynamic_min_frac`` =
0.89.

``t_decide_ps`` includes the slicer, so slicer plus select is 59.6 ps at the
slow corner against 75 ps. The whole front end, slicers included, uses
0.17 mW at typical, so the two latches are well inside the 1.0 mW that they
share with the demultiplexer.
