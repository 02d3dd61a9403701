Read front-end notes
====================

These are the failures met while building the read front end (``rx_term``,
``rx_ladder``, ``rx_slicer``, ``rx_select``) and their testbenches, each with
its cause and the fix in place.

Operating point fails with one clock phase high
-----------------------------------------------

The first ladder testbench stopped with ``Transient op failed, timestep too
small`` and every node at ``nan``, although the ladder alone solved. Its
``ckb`` started high, so two slicers were evaluating at the operating point.
With ``ckb`` starting low the same deck solved at once, so the likely cause
is that a StrongARM in evaluation is a latch with two stable states, which
gmin and source stepping did not resolve. Both clocks now start low and
``ckb`` rises half a period before the first ``ck`` edge. Any deck that holds slicers,
the lane included, should start with both clocks low.

Latch race when the other phase decides
---------------------------------------

Without a clock on the stacks, a latch was protected only by its slicers
falling back to reset before the other phase's trit moved, and the select
testbench showed 14.7 ps of margin at the slow corner. A slicer still high
when the class changed would have set the latch from the wrong class. A
``ck`` foot now cuts the stacks of each latch node as ``ck`` falls. It cost
about 4 ps of ``t_decide_ps`` at the slow corner.

Slow reset through a ratioed latch
----------------------------------

The first ``rx_select`` held each bit in two cross-coupled 1-fin inverters
that the stacks overpowered. At the slow corner a reset took 62 ps to settle,
against 44 ps for a set, because the latch node that drove the output rose
only through its 1-fin keeper with the output inverter as load. A 2-fin keeper
sped the reset but slowed the set by as much, since the stacks then fought it
harder. The latch is now a NAND set-reset pair fed by precharged set and reset
nodes, so the output never waits on a weak keeper, and ``t_decide_ps`` at the
slow corner fell from 62.6 ps to 55.6 ps.

Droop of the dynamic set and reset nodes
----------------------------------------

In the first NAND latch, a set or reset node that no stack pulled down fell
from 0.665 V to 0.48 V at the slow corner during its evaluation. The cause was
the falling output of the NAND that the node feeds, which couples back through
the gate. Moving the class gates above the slicer gate did not help. A 1-fin
PMOS on each node, gated by the output of the NAND it feeds, now holds it at
0.85 of ``vdd`` or more at the slow corner, and the select testbench prints the
lowest such node as ``dynamic_min_frac``.

Leakage at the top of the ladder
--------------------------------

With NMOS tap switches, upper code 31 (the ``vdd`` tap) read 4.8 mV low at
typical and 10.7 mV low at the fast corner. Above about 0.55 V the on switch
is in weak inversion and the leakage of the 31 off switches pulls the
reference down. This is not fixed, because active-high pins would need an
inverter per tap for PMOS switches and the selectors have no device budget
for them. Codes up to tap 54 stay within 0.8 mV, which covers the trained
thresholds.

Testbench traps
---------------

ngspice warns about every line that begins with ``$`` before it turns the
line into a comment, so device reasons on their own line begin with ``*``. The last trit of the first select testbench was sampled past the
end of the run, and ngspice clamped the index with only a warning, so the run
now ends 150 ps after the last trit. ngspice has no ``max`` of several
vectors in a control block, so the worst of several figures is taken with
``vecmax`` and explicit comparisons.
