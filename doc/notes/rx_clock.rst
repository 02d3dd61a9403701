Read clock path notes
=====================

These are the failures met while building the read clock path (``rx_clkbuf``,
``rx_delay``, ``rx_demux``) and its two testbenches, each with its cause and
the fix in place.

Coarse stages out of ratio at the slow corner
---------------------------------------------

The first coarse stages used 1-fin and 2-fin inverters and larger gate loads
for the heavier stages. The binary ratio held at the typical corner but
the steps spread from 8 to 13 ps at the slow corner. The fixed 0.15 fF wire
load was a larger share of the light stage-0 nodes, and wires scale with
``cscale`` while gate loads do not. The chain inverters are now 8 fins and
every gate load doubled, so wire is a small share of every node.

Doubled wire loads broke the fine span
--------------------------------------

An intermediate fix added wire-like capacitors in proportion to each stage's
weight, which kept the binary ratio but made every coarse step grow with
``wire_scale``, while the fine step, set by gate loads alone, did not. With
doubled wire loads the slow corner reached a 6.4 ps step at a coarse
boundary. The wire-like capacitors were removed when the gate loads were
doubled (see above), and the step with doubled wire loads is now within
0.01 ps of the step with nominal loads at the typical and slow corners.

Stage 3 delay depended on stage 2
---------------------------------

The step from coarse code 11 to 12 was 1.3 ps smaller than from 3 to 4. The
edge leaving stage 2 was slow when its chain was selected, and stage 3 took
that slow edge differently in its chain and in its bypass. Stage 2 now puts
most of its load on its first node, keeps its last node light, and has a
12-fin output buffer. The same happened at the phase splitter when it grew to
6 fins (see below), where the step from coarse code 7 to 8 grew by 1.1 ps at
the slow corner, and the stage-3 buffer is now 9 fins.

Duty cycle moved with the code
------------------------------

With NMOS gate loads alone, the high time of ``ck_out`` was up to 7 ps short
at the slow corner and moved by 4 ps with the coarse code, because an NMOS
load holds back mainly falling edges and the chain does not cancel it exactly.
Every chain node now carries equal NMOS and PMOS loads, and the input stage of
``rx_clkbuf`` has a stronger NMOS to centre what remains.

Clock load larger than planned
------------------------------

The first ``delay`` testbench loaded each output with 32 fins of gate, the
six 4-fin slicer clock inputs of the plan. The ``rx_slicer`` in place carries
26 fins on its clock and ``rx_select`` 40, about 200 fins a phase, and with
that load the 6-fin drivers gave 25 to 31 ps edges at the typical corner. The
drivers are now 24 fins behind a 6-fin splitter, and the testbench carries the
real gate load.

Operating point of the demultiplexer
------------------------------------

The ``demux`` testbench stopped with ``Transient op failed, timestep too
small``. The dynamic latch nodes of ``rx_demux`` have no DC path, and neither gmin
nor source stepping converged. Weak keepers on the two counter slaves let the
counter and the sample latches solve, but not the whole block. A shunt of 100 Gohm on every node (``rshunt``) let one copy of the
block solve at the typical corner, but the testbench still failed at the slow
corner. The testbench now runs ``tran`` with ``uic`` and forces the counter
state for the first 30 ps through bench switches, which is also how it sets
each start state.

Stale charge in series pass gates
---------------------------------

The first output latches were opened by two NMOS passes in series, each gated
by a counter phase. The late-data copy of the ``demux`` testbench lost trit 0
in one group, and an output moved 10 ps after the rising edge of ``ck1g4``.
The node between the passes kept data from the previous opening of the first
pass and was shared onto the held node when the second opened alone. Each
window is now a NOR gate of two counter phases that drives single pass
devices.
