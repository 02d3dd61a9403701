Design notes
============

Each design failure met while the blocks and the lane were built is kept here with its cause and its fix.

Write path
----------

Operating point of the write-chain bench
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The mux4 bench failed its operating point (gmin and source stepping both gave
up). The divider latches of tx_clkgen have a metastable solution with every
node near 0.34 V, and with the serializer and the XSPICE data source behind it
the solver did not find a way out. The bench now sets the master and slave
nodes of both dividers with ``.ic``. The operating point stays fragile: with
the 2.8 GHz master preset high instead of low it failed again, while a
transient started with ``uic`` and no presets ran and brought the phases up
in order. A deck that contains tx_clkgen should use the presets of the mux4
testbench or ``uic``.

Trapezoidal integration at the fast corner
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At ff_0p735v_0c the write-chain transient stopped near 4.2 ns with
"timestep too small" on the tx_mux4 supply branch, and the figures printed
afterwards came from a truncated run. The bench uses ``.option method=gear``,
which ran to the end at every corner with the same figures as a run with a
looser relative tolerance.

Trit 0 shortened at the slow corner
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At ss_0p665v_105c the first trit 0 at the pad lasted about 0.7 UI and the
following trit 1 about 1.3 UI, and five trits were decided wrong. At each
window boundary the stack of the new window fights the stack of the old one
for a few picoseconds, and the 2-fin PMOS stacks lost to the 2-fin NMOS stacks,
so every rise of the mux sum nodes came late. The PMOS stacks now have 3 fins.

en120 pulses between trit 0 and trit 2
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first decode, en120 = NOR(sum0_n, t1), pulsed to full swing when a trit
went from 0 to 2, because t1 passed through one more inverter than sum0_n.
en40, the late copy of t0, now drives the NOR in place of sum0_n, and the t1
inverter has a 2-fin PMOS so that t1 rises before en40 falls. From trit 2 to
trit 0 a pulse of up to 12 ps remains just ahead of the en40 rise. It starts
the pad fall slightly early and leaves it monotonic. A weaker pull-down in
the t1 inverter (1 fin LVT, then 1 fin RVT) shortened that pulse but delayed
every change from trit 2 to trit 1 by more than 10 ps, which cost more eye
width on the lossy channel than the pulse, so the inverter is symmetric.

Pattern-dependent mux delay
~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the clock devices next to the summing node and the data device next to
the rail, the widths of the en40 and en120 pulses differed from whole UIs by
up to 20 ps at tt_0p70v_25c and 30 ps at ss_0p665v_105c, depending on the
pattern. The inner stack nodes kept charge from earlier trits, and each window
started from a different state. With the data device next to the summing
node and the clock pair next to the rail, the deviation fell to 13 ps and
19 ps, and the far-pad eye on the fitted channel grew from 22 mV to 41 mV
at ss_0p665v_105c.

Driver turn-off later than turn-on
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A one-UI pulse on en40 came out 6 ps wider at the pad. The switches stay
close to fully on until the gate is near threshold, so they turn on early in
the gate rise and off late in the gate fall. The last pre-driver stage is now
skewed towards a fast fall (400-fin NMOS and 150-fin PMOS on the 40 ohm
chain, 110 and 60 fins on the 120 ohm chain), and stage a of the 40 ohm chain
was enlarged so that both chains have the same delay. The widening is now
under 1.1 ps on both segments.

Write path at doubled wire loads
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In the lane at ss_0p665v_105c with every local wire load doubled, one
written trit of 126 was wrong at the far pad and the write margin fell from
7.8 mV to 3.4 mV. The clock phases moved by under 0.2 ps and the pre-driver
edges not at all. The cause was tx_mux4's summing nodes: with 2-fin NMOS and
3-fin PMOS clocked stacks the wire loads dominated them, so doubling the
loads doubled the pattern spread of en40 (11.9 to 22.9 ps) and en120 (24.3
to 39.3 ps), and the pad-edge spread grew from 23 to 31 ps. Swapping the
clock order in windows 1 and 3 gave 11.9 mV on the mux4 bench instead of
10.9 mV but cost 2.6 mV at typical, 3 and 5 fins gave 11.5 mV, and 4 and 6
fins gave 16.1 mV, which was kept. Larger summing inverters and 3-fin tx_ser2
output inverters did not help. The lane at ss with doubled loads now writes
all 126 trits with a 7.5 mV margin (``signoff sim signoff/saddle_trit.toml
lane --corner ss_0p665v_105c --at wire_scale=2``, 2026-12-20), and the write
energy at typical rose by 2.8 % (0.0177 to 0.0182 pJ/bit). Row
``write_margin_wire2x`` holds the mux4 bench at 12 mV or more at that corner.
The bench DRAM's sampler in the mux4 deck now steps its phase by 0.01 UI
instead of 0.04 UI, the resolution of the lane's write receiver, and the
margins above were all taken with the finer step.

Measurements after ``linearize``
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In the ngspice control block, ``linearize`` makes a new current plot, and the
scalars measured before it were no longer visible. The bench copies them into
shell variables with ``set`` before linearizing.

Driver levels on the fitted channel
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the fitted channel in place of the lossless stand-in, the far-pad level
of trit 0 was still moving by about 2 mV every 200 ps at the end of a 1.2 ns
state, and the level ratio at ff_0p735v_0c read 0.823 from those levels.
The skin-effect tail of the channel settles over many nanoseconds. The driver
testbench now takes the settled levels from operating points with the enables
held, which gives 0.871 at ff_0p735v_0c.

Time step of the write-chain bench
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A 1 ps maximum step saved 32 % of the CPU time of bench mux4 against 0.5 ps, but the clock
bridges launched the digital inputs up to 0.6 ps later, and the hold of tx_ser2's inputs moved by
up to 2 ps (10.3 to 8.4 ps at ss with doubled wires). flow/constraint.sdc records the write window
from the 0.5 ps runs, so the bench stays at 0.5 ps (build/speed/mux4_1p, 2026-12-21).

Read front end
--------------

Operating point fails with one clock phase high
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first ladder testbench stopped with ``Transient op failed, timestep too
small`` and every node at ``nan``, although the ladder alone solved. Its
``ckb`` started high, so two slicers were evaluating at the operating point.
With ``ckb`` starting low the same deck solved at once, so the likely cause
is that a StrongARM in evaluation is a latch with two stable states, which
gmin and source stepping did not resolve. Both clocks now start low and
``ckb`` rises half a period before the first ``ck`` edge. Any deck that holds slicers,
the lane included, should start with both clocks low.

Latch race when the other phase decides
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Without a clock on the stacks, a latch was protected only by its slicers
falling back to reset before the other phase's trit moved, and the select
testbench showed 14.7 ps of margin at the slow corner. A slicer still high
when the class changed would have set the latch from the wrong class. A
``ck`` foot now cuts the stacks of each latch node as ``ck`` falls. It cost
about 4 ps of ``t_decide_ps`` at the slow corner.

Slow reset through a ratioed latch
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first ``rx_select`` held each bit in two cross-coupled 1-fin inverters
that the stacks overpowered. At the slow corner a reset took 62 ps to settle,
against 44 ps for a set, because the latch node that drove the output rose
only through its 1-fin keeper with the output inverter as load. A 2-fin keeper
sped the reset but slowed the set by as much, since the stacks then fought it
harder. The latch is now a NAND set-reset pair fed by precharged set and reset
nodes, so the output never waits on a weak keeper, and ``t_decide_ps`` at the
slow corner fell from 62.6 ps to 55.6 ps.

Droop of the dynamic set and reset nodes
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In the first NAND latch, a set or reset node that no stack pulled down fell
from 0.665 V to 0.48 V at the slow corner during its evaluation. The cause was
the falling output of the NAND that the node feeds, which couples back through
the gate. Moving the class gates above the slicer gate did not help. A 1-fin
PMOS on each node, gated by the output of the NAND it feeds, now holds it at
0.85 of ``vdd`` or more at the slow corner, and the select testbench prints the
lowest such node as ``dynamic_min_frac``.

Operating point of the tap testbench at ss and 0 C
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first ``make crossed`` run with the crossings as corners of their own (2026-12-21) ran
``ladder_taps`` at ss devices, 0.665 V and 0 C for the first time, and its DC sweep found no
operating point after the first code step: gmin stepping, source stepping and the transient
operating point all failed at ``xladder.tap0``. In each slicer held in reset the tail node is
held only by leakage, at about 0.39 V above its 0.29 V gates, and at ss and 0 C that leakage is
so small that Newton did not settle the tails within the default 100 and 50 iterations at a
reltol of 1e-5. A .nodeset on the slicers' internal nodes did not help. The testbench now allows
1000 iterations a point (``itl1``, ``itl2``), and every code converges at the first try. The
figures at tt, ss and ff are unchanged (build/ladder_taps_fix).

Leakage at the top of the ladder
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With NMOS tap switches, upper code 31 (the ``vdd`` tap) read 4.8 mV low at
typical and 10.7 mV low at the fast corner. Above about 0.55 V the on switch
is in weak inversion and the leakage of the 31 off switches pulls the
reference down. The upper selectors now use PMOS switches on active-low
pins, as the next note describes.

Tap switches in weak inversion
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In the lane at typical the upper references sat at 0.57 to 0.61 V, where the
2-fin slvt NMOS tap switches were in weak inversion. A new upper code took
microseconds to settle, which level search and tap adaptation cannot wait
for. The upper selectors now use rvt PMOS switches on active-low (one-cold)
pins, with 0.47 V or more of gate drive at every corner. slvt and lvt PMOS
were tried first. At 105 C their off leakage from the taps near ``vdd``
moved the references by up to 3.4 and 0.8 mV (bench ladder_taps,
ss_0p665v_105c, switches of about 6 kohm), against 0.12 mV with rvt.

The lower selectors keep slvt NMOS on active-high pins. At tap 35 (0.733 of
``vdd``) an NMOS has only 0.18 V of gate drive, about 30 mV above its
threshold, so it conducts 58 kohm a fin at ss_0p665v_105c. Every switch is
now sized to about 2.5 kohm at its own tap at that corner, from 5 fins at tap
4 to 24 fins at tap 35.

Two further traps showed up. When all six selectors step together, the
discharge of six 1 pF references flows through the string itself, whose
1.5 to 1.9 kohm Thevenin resistance then sets most of the time constant, so
the down step settles slowest (78 ns at ss_0p665v_105c, 53 ns at typical,
bench ladder_settle, 2026-12-20). Second, at the default ``reltol`` an operating point
through a weak switch stopped up to 0.5 mV short of its tap, so the tap
testbench sets ``reltol=1e-5``. A transient with clocked slicers failed with
``Timestep too small`` at any maximum step above 3 ps, and at 3 ps it still
failed 1.4 ns after the code step, so bench ladder_settle holds the slicer
clocks low and the clocked kickback stays with bench ladder.

Kickback through the reference route
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Once the bench decks routed each reference to its slicer gates through a
short wire (30 ohm and 0.15 fF, about 1 um of signal wire), the gates moved
1.46, 1.07 and 2.13 mV at tt, ss and ff by the next decision, against 0.74
to 1.09 mV at the ladder's pins, and 3.15 mV at ff with 60 ohm. The
clock-edge current of the two slicers flowed through the route while all
1 pF of decoupling sat at the ladder. Each slicer now carries 0.4 pF on its
``ref`` pin and the ladder keeps 0.2 pF, so a reference still has 1 pF and
settles as before (52.9, 78.2 and 33.7 ns). The gates now move 0.75, 0.53
and 1.10 mV (1.10 mV at ff with doubled loads, 1.11 mV with a 60 ohm route),
mostly the shift of each reference's mean when the clocks start. Row
``ladder_kickback`` now judges the gates (bench ladder, ``--out
build/ladder/split_decoupling``, 2026-12-20).

Testbenches without wires
~~~~~~~~~~~~~~~~~~~~~~~~~

The slicer, select and ladder decks joined their blocks by ideal nets, so
``signoff sim --at wire_scale=2`` refused them and their figures ignored the
wires that the lane's blocks see between them. Each deck now loads its nets
as the lane does: 0.15 fF on each local net, 2 fF on each clock phase, and
30 ohm on a route, scaled by ``wire_scale``, ``cscale`` and ``rscale``. The
slicer's resolve time rose by 6 to 12 % (15.7 to 17.0 ps at tt, 20.5 to
22.9 ps at ss) and the select decision time by 5 to 7 % (44.6 to 47.6 ps at
tt), mostly from the output wires (``--out build/wire2x-dev/before`` and
``after``, 2026-12-20). The decks now also take ``--at cscale``, and all but
the slicer's take ``--at rscale``, since the slicer deck has no resistor of
its own.

Testbench traps
~~~~~~~~~~~~~~~

ngspice warns about every line that begins with ``$`` before it turns the
line into a comment, so device reasons on their own line begin with ``*``. The last trit of the first select testbench was sampled past the
end of the run, and ngspice clamped the index with only a warning, so the run
now ends 150 ps after the last trit. ngspice has no ``max`` of several
vectors in a control block, so the worst of several figures is taken with
``vecmax`` and explicit comparisons. Bench delay's settle_ps, the difference of two equal
delays at ff, printed as 5.7e-14 ps, and signoff took the row as a figure without its unit
(``make wire2x``, build/wire2x, 2026-12-21); the bench now rounds it to 0.1 fs.

Termination gate on the enable line
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

rx_term's 1800-fin switch had its gate on en_n, which the logic drives through 1 kohm. The
write edges coupled through the switch's drain overlap and moved the gate 100 to 154 mV from
vdd in bench term (build/term_gate/old, 2026-12-21), which half-opened the switch on every
trit 0 and took the gate above the supply at ff. rx_term now drives the gate through four
inverters of its own. The excursion scales about inversely with the last pull-up: 192, 256,
320 and 384 fins gave 28.8, 22.4, 18.5 and 15.7 mV at ff, so 384 fins were kept (13.6 to
15.7 mV at every corner, build/term_gate/new).

Charge sharing in the selecting latch
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the slicer-output gate at the top of each rx_select stack, an unselected class whose
slicer output was high shared the dynamic node's charge with its stack. With class 2 selected
and the pad between vref2 and vref4, sn0 sat near 0.37 V at ss while its keeper was off, and t0
drifted into the other phase's window: 7 of the first near-zero overdrive cases selected two
classes or none (build/near_zero/old_latch_ss). The class gates now sit at the dynamic node,
which cleared them. The least dynamic node level of bench select at ss fell from 0.851 to
0.784 of vdd with the new order, and to 0.704 with the wider latch devices of the next notes
(clean-clone CI run of 2026-12-21, commit 8ffd329).

Both slicer outputs high near zero overdrive
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Near zero overdrive at ss the losing output of rx_slicer's plain output inverters rose to
0.68 of vdd before the sides split, and the selecting latch set and reset the same bit. Each
output's pull-up now takes its source from the other side, so an output rises only once xp and
xn have split by a PMOS threshold, and the losing output stays at 0.021 of vdd. The filter
cost speed: t_resolve rose from 23.4 to 32.0 ps at ss and the slicer-plus-select decision from
63.0 to 68.5 ps (build/near_zero/slicer_filtered_ss_0p665v_105c, select_final2_ss). With the
regeneration PMOS still at 4 fins, t_resolve was 36.8 ps, so they were widened to 8 fins and
the output NMOS cut to 1 fin.

A late class gate at the slow corner
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the filtered slicer, one near-zero case of 42 still failed at ss (class 1, lower
threshold, 0 mV): the slicer resolved late, the other phase's prev0 fell late, and its
2-fin inverters raised the four class gates after ck had risen, so the latch saw no class for
a moment. The class inverters are now 4-fin pull-ups and 3-fin pull-downs, and the slower
fall of t0 and t1 (two NMOS high) has 6-fin devices driven by a 4-fin tb pull-up. Bench
select then met every near-zero case at every corner, with the last trit-wire movement 2 ps
before the other phase's high half at ss, 24 ps at tt and 43 ps at ff, and a decision of 67 ps
at ss (limit 75; build/select_filter_ss_0p665v_105c, 2026-12-21). The 2 ps are thin: a
decision at exactly zero overdrive takes unbounded time in any latch (metastability), so the
row holds for the bench's 42 cases and not for every input.

Decision time at doubled wires
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The filtered slicer and the latch above met every row at nominal loads, but at ss with doubled
wires the slicer resolved in 36.8 ps (limit 35), the slicer-plus-select decision took 81.5 ps
(limit 75) and six near-zero cases selected two classes or none (``make wire2x``, build/wire2x,
2026-12-21, commit 14025ec). The output filter draws its current through the losing side, so
it slows as the output wire grows. The regeneration pair was widened from 6 and 8 fins to 10
and 12 fins (34.3 ps at ss with doubled wires in bench slicer), and the latch's t devices from
3 and 6 fins to 4 and 8 fins with a 6-fin tb pull-up, which gave 73.3 ps and no near-zero case
wrong in bench select at ss with doubled wires. A wider tail or stack foot was faster still
(71 ps with 12-fin feet), but it adds gate load on the read clocks, which rx_delay's benches
carry as a fixed fin count, so it was not taken.

Time step of the select bench
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A 1 ps maximum step halves the time points of bench select, but at ff one of the six near-zero
thresholds was no longer decided both ways by its cases (near_zero_thresholds_straddled 6 to 5,
build/speed/select_1p, 2026-12-21). At 0.5 ps the clean-clone CI run of commit 8ffd329 gave
near_zero_od_miss_mv = 0.2497 at ff, 0.0003 mV short of the 0.25 mV step between cases, so the
bench has no room for a coarser step and stays at 0.5 ps.

Read clock path
---------------

Coarse stages out of ratio at the slow corner
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first coarse stages used 1-fin and 2-fin inverters and larger gate loads
for the heavier stages. The binary ratio held at the typical corner but
the steps spread from 8 to 13 ps at the slow corner. The fixed 0.15 fF wire
load was a larger share of the light stage-0 nodes, and wires scale with
``cscale`` while gate loads do not. The chain inverters are now 8 fins and
every gate load doubled, so wire is a small share of every node.

Doubled wire loads broke the fine span
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

An intermediate fix added wire-like capacitors in proportion to each stage's
weight, which kept the binary ratio but made every coarse step grow with
``wire_scale``, while the fine step, set by gate loads alone, did not. With
doubled wire loads the slow corner reached a 6.4 ps step at a coarse
boundary. The wire-like capacitors were removed when the gate loads were
doubled (see above), and the step with doubled wire loads is now within
0.01 ps of the step with nominal loads at the typical and slow corners.

Stage 3 delay depended on stage 2
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The step from coarse code 11 to 12 was 1.3 ps smaller than from 3 to 4. The
edge leaving stage 2 was slow when its chain was selected, and stage 3 took
that slow edge differently in its chain and in its bypass. Stage 2 now puts
most of its load on its first node, keeps its last node light, and has a
12-fin output buffer. The same happened at the phase splitter when it grew to
6 fins (see below), where the step from coarse code 7 to 8 grew by 1.1 ps at
the slow corner, and the stage-3 buffer is now 9 fins.

Duty cycle moved with the code
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With NMOS gate loads alone, the high time of ``ck_out`` was up to 7 ps short
at the slow corner and moved by 4 ps with the coarse code, because an NMOS
load holds back mainly falling edges and the chain does not cancel it exactly.
Every chain node now carries equal NMOS and PMOS loads, and the input stage of
``rx_clkbuf`` has a stronger NMOS to centre what remains.

Clock load larger than planned
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first ``delay`` testbench loaded each output with 32 fins of gate, the
six 4-fin slicer clock inputs first assumed. The ``rx_slicer`` in place carries
26 fins on its clock and ``rx_select`` 40, about 200 fins a phase, and with
that load the 6-fin drivers gave 25 to 31 ps edges at the typical corner. The
drivers are now 24 fins behind a 6-fin splitter, and the testbench carries the
real gate load.

Operating point of the demultiplexer
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The ``demux`` testbench stopped with ``Transient op failed, timestep too
small``. The dynamic latch nodes of ``rx_demux`` have no DC path, and neither gmin
nor source stepping converged. Weak keepers on the two counter slaves let the
counter and the sample latches solve, but not the whole block. A shunt of 100 Gohm on every node (``rshunt``) let one copy of the
block solve at the typical corner, but the testbench still failed at the slow
corner. The testbench now runs ``tran`` with ``uic`` and forces the counter
state for the first 30 ps through bench switches, which is also how it sets
each start state.

Stale charge in series pass gates
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first output latches were opened by two NMOS passes in series, each gated
by a counter phase. The late-data copy of the ``demux`` testbench lost trit 0
in one group, and an output moved 10 ps after the rising edge of ``ck1g4``.
The node between the passes kept data from the previous opening of the first
pass and was shared onto the held node when the second opened alone. Each
window is now a NOR gate of two counter phases that drives single pass
devices.

Runt clock pulses at a coarse code change
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Bench codechange (2026-12-20, every corner) steps the coarse code from 7 to 8 on the running
read clock. Each coarse multiplexer of rx_delay switches between two copies of the clock 80 to
96 ps apart, so a select that changes near an edge cuts a pulse: 29.8, 18.2 and 25.6 ps on ck
and 27.1, 13.9 and 27.3 ps on ckb at tt, ss and ff, against the slicer's 35 ps. The
divide-by-4 of rx_demux then counts one ck cycle more or less, and its output is a pure shift of
the stream again 0.86, 1.50 and 0.85 ns after the last step. Retiming the code pins cannot avoid
the runt, because the stage-3 inputs agree for only 7 to 9 ps of each half period. Not fixed:
the logic ignores the data of 16 core cycles after a delay-code change and then restarts the
pin's read ring and des8to32, which covers the recovery, but no clock stop keeps the runts from
the slicers. The shift also moves the codeword alignment, so the delay code must not change after
PAM3 alignment. Fixed by the clock stop: rx_delay's run input gates the clock at the line's
input, and the sequencer drops run a core cycle before it writes a delay code and raises it a
core cycle after.

Gate of the clock stop
~~~~~~~~~~~~~~~~~~~~~~

A NAND of ck and the gate latch's output takes the place of the first fine inverter. With
4 fins on each NMOS the duty error at tt grew by 2.2 ps to 5.87 ps, because fa also charged the
stack node on each rise. The ck device is now 3 fins and the static enable device 4 fins, placed
next to fa so that a stopped gate shares no charge with it. The fine span is 10.13 ps against
10.01 ps of the inverter it replaced, and the insertion delay at code 0 is 2.8 ps longer at tt
(bench delay, build/delay_run/tt, 2026-12-21). The first flop nets were named m1 and m2, which
are the coarse multiplexer outputs, and ngspice stopped with "device already exists" on the
wire capacitor; they are now ma, mb, sa, sb and la.

Stopping time of the read line
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The plan put the time from a falling run to a stopped and empty line at 0.35 ns at ss. A deck
that drops run at 36 instants over one clock period at the largest code measured up to 0.59 ns
at ss (0.51 ns at tt, 0.47 ns at ff, 0.36 ns at ss at code 0), because the retiming flop can
wait most of a period for its edge and the latch half a period more. The sequencer waits a
whole core cycle (2.857 ns) before it writes the code, so nothing changes in the logic, and the
flow's bound on rx_run now leaves 0.8 ns instead of 0.35 ns. The first pulse after a restart is
2.08 ps shorter than a running pulse at ss (93.10 against 95.18 ps), because the heavily loaded
nodes of coarse stages 2 and 3 start it from settled levels; no pulse of that deck was shorter
than 83.4 ps.

Code step inside a stopping line
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first version of the swept codechange testbench stepped the code 0.45 ns after run fell,
and a short run at ss showed pulses of 25.9 ps on ck and 27.9 ps on ckb at the slicers. The
step reached the coarse multiplexers while the last gated pulse was still in the line, which
after run falls can take one and a half clock periods to leave the retiming and then the line's
own delay: 482 ps at ss, 435 ps at tt and 399 ps at ff at codes 7 and 8. The cause was the
testbench, since the sequencer waits a whole core cycle. The testbench now steps the code
0.6 ns after run falls and raises run 0.37 ns after that. Its check that the clock came back
after each restart first counted four crossings before the next stop and failed events 18 to
22 at ss, where run rose just after a ck edge and the first pulse came out up to 564 ps later.
The check now counts from one restart to the next.

Static storage in the demultiplexer
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Held for 6 ns with the clock stopped, the dynamic rx_demux lost 32 stored values and four groups
of order at ss (bench demux with its stopped-clock case). Every stored node now has a feedback
NMOS gated by the complement of its pass enable. Trit 7's sample latch passes on q1b, and its
feedback was first gated by y1s, which switches one inverter earlier than q1b, so the feedback
closed the window early: at ss with input edges ending 110 ps after the clock edge, all four
order errors of start state 0 were trit 7. Two more inverters (y1s_late and y2m_late) now gate
those feedback devices one inverter after q1b and y2mb. The block grew from 138 to 252
transistors. The planted fault first left out the feedback of an output latch, and the stopped-clock case did not catch
it: a 1-fin output node loses only about 0.14 V in 6 ns at ss and stays above half supply. The
2-fin sample nodes cross half supply 4.9 to 5.5 ns into a stop, so the fault now leaves out a
sample latch's feedback, and that node ends 20 to 40 mV below half supply.

Demultiplexer bench in two parts
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The planted fault demux_feedback_missing is judged by the stop rows alone, at ss,
yet it reran the whole of bench demux, and that rerun of 18.5 minutes set the
length of CI's fault phase. The circuit moved unchanged into
benches/rx_demux_fixture.sp, which both decks include. Bench demux keeps the four
4.4 ns start states, and the new bench demux_stop holds the 36 ns stopped-clock
run from divider state 0. Every figure equals the unsplit bench's at tt, ss and
ff (setup and hold 244/278, 230/282 and 251/274 ps, no order, hold or stop-order
error), and the fault gives 2 hold errors in a 5.4-minute rerun of demux_stop
(build/demux_split, 2026-12-21, schematic).

Delay pins written outside the sequencer
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Register writes of a delay code, override bits and a new training start drove the delay pins
straight from the registers, so the clock stop never happened for them. Each pin now has an
applied-code register that only the sequencer loads, inside its stop, and every source of a new
code raises a request. Training at ss now retries once (pin 2's first level search found no
level clusters): the same run with good words in place of the stopped pin's random words gave
the same 58,308 cycles and the same retry (build/logic_run/nogarbage), so the retry comes from
other noise draws, not from the stop.

Word framing after a delay change on a trained pin
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The ring's restart sets its read offset for the read clock's phase at that moment. An override
that moved the read edges from 710 ps to 11 ps past the next write edge (read clock 508 ps later
in the logic bench, build/logic_run/wrap) made every group after the restart one group off the
stream, although the stop was correct and the new code sampled the same eye: the word framing
moved by 8 trits. A move of the delay by d crosses a write edge with a chance of about d / 714 ps.
The stop itself keeps the rx_demux groups in place: rx_delay retimes run on the clock at its own
input, which a code change does not move, and both edges of run leave core flops at the same
phase of that clock, so the stop removes 32 pulses, 8 whole groups. Only a run edge inside the
retiming flop's aperture could make it 31 or 33. Training is not affected, because it aligns
after its last delay change. A new codeword alignment after every later change would need a
training pattern from the DRAM each time, so phy no longer restarts the ring after a delay
change, only des8to32, and the ring keeps the read offset it took after reset. Eight groups are
two whole turns of the four-entry ring, so the pointers keep their relation through the stop,
and the delay span of 0.28 read periods at ss keeps every group 1.72 to 3.28 periods old when it
is captured, about 0.72 periods before its entry is written again. Logic bench cases
override_write_edge_later and override_write_edge_earlier move the read edge from 710 to 11 ps
past a write edge and back. A copy of the previous RTL framed all 137 words after the restart
one group off the stream (-8 and +8 trits, build/logic_c1/old_rtl_edge2), and the fixed RTL kept
all 138 words after the change on the stream with no trit error (build/logic_c1/full_w2b, RTL
in Icarus around the model at tt, 2026-12-21). The 31 or 33 pulses of a run edge in the
aperture would still move the framing, as they would under a new alignment too.

Uneven read-clock stops in the logic bench
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The bench's read clock in the phy cases stopped one or two read periods after run fell and
started two or one periods after it rose, so its stops left out 9 and 7 read periods in turn.
The ring's restart after every change took a new read offset and hid the uneven stops, but with
the offset kept they would have moved the framing by a group, which rx_delay cannot do: both
edges of run reach its retiming flop at the same phase of its clock. The bench clock now starts
as many periods after run rises as it stopped after run fell, and the override cases fail unless
every stop leaves out exactly 8 read periods (build/logic_c1/new_override, 2026-12-21).
override_trained then trained to code 106 in the window 79 to 132 instead of 79 to 133, and every
figure of the bench's summary stayed as it was.

Delay pairing at doubled wire loads
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The blocks characterisation of the lane at ss_0p665v_105c with wire loads doubled (CI run of
2026-12-20) stopped at coarse 0, fine 8: the first ck edge out of the delay line, which starts
from rest, came 137.0 ps after the first source edge and the next one 134.7 ps after the second,
and the pairing of the two delays allowed only 2 ps. The line settles over its first edge, so the
pairing now allows 4 ps and keeps the delay of the second edge. Settling edges from the start of a
run are tens of ps away from a pair and are still rejected.

Steps hidden by first edges
~~~~~~~~~~~~~~~~~~~~~~~~~~~

Bench delay took the absolute step between codes on the first edge out of a line at rest, which
runs up to 2.3 ps late, so it printed 1.54 ps at ss where the characterisation, on settled edges,
found 3.03 ps, and it hid a backward step of about 1.9 ps at every coarse boundary at ff. The
eight fine steps did not track the coarse unit over corners (0.121 of it at ss, 0.141 at ff). The
bench now times every code on the second edge and prints signed steps. The line has a buffer
pair after the fine section, each fine bit switches a PMOS and an NMOS load like a coarse unit,
and stages 0 and 1 are sized between the ss and ff spans. The largest step was then 1.92 ps at ss
and 2.52 ps at ss with doubled loads, and the largest backward step 0.80 of a fine step at ff
(build/wire2x, 2026-12-21). The buffers cost duty cycle: the duty error of ck_out rose from 6.7
to 10.3 ps at ss (12.5 ps with doubled loads). The lane's eye takes both phases at their own
instants, so it includes this, and it stays 0.688 UI wide at ss.

Sampling edge of the ckb phase
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The ckb slicers sample on the rising edge of ckb_out, the delayed falling edge of the read clock,
but bench delay timed only the rising edge of ck_out for its steps. Timed from the falling edge of
ckin, the line stepped 4.59 ps at ss, 3.10 ps at tt and 1.95 ps at ff from coarse code 3 to 4,
against the 3 ps limit, and fell back by 1.65 fine steps at ff (build/ckb_fault, 2026-12-22).
Every chain node carried equal NMOS and PMOS gate loads, and a heavy node rose more slowly than it
fell, so the coarse stages delayed the falling clock edge more than the rising one. At ss the
unit of ckb_out less that of ck_out was +3.21 ps in stage 2, +0.75 ps in stage 1 and +0.55 ps in
stage 3, and -1.32 ps in stage 0. The fine span had been sized against the unit of the rising
edge. Equal loads of 105 fins on both stage-2 nodes took the ss step only to 3.13 ps. Moving load
from one node of a stage to the other moved the two edges apart by amounts that changed strongly
with the corner, most at ss, while an NMOS or PMOS lean of a node moved them by nearly the same
amount at every corner (build/delay_trial, 2026-12-22).

Every chain node now leans NMOS-heavy or PMOS-heavy in turn, with the four stages' leans fitted
together at tt, ss, ff and slow_cold. Bench delay times both rising edges and prints the ckb step,
range and backward step beside those of ck_out, and locked rows delay_step_ckb and
delay_range_ckb judge them. In make wire2x (build/wire2x, 2026-12-22) the largest step is 1.75,
2.27 and 1.37 ps on ck_out and 1.30, 2.50 and 1.12 ps on ckb_out at tt, ss and ff, and 2.73 ps on
ck_out at ss with doubled loads. In make crossed (build/crossed, 2026-12-22) it is at most 2.50 ps
on ck_out and 2.83 ps on ckb_out (ss_rc_low) at nominal loads. At slow_cold with doubled loads,
which no sign-off row judges, ck_out steps 2.95 ps into a coarse boundary, 0.05 ps inside the
limit. The duty error of ck_out fell from 10.3 to 7.1 ps at ss. The waveforms of ck_out and
ckb_out at codes 0 and 143 at ss (build/wire2x/delay/ss_0p665v_105c/w1) swing from -9 mV to
676 mV with 20 to 80 % rises of 12 to 14 ps and settle before the next edge.

Demultiplexer outputs with no load
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The lane's q0..q15 ended in bridges with no input load, and ck1g4 drove only its bridge. With
the read ring's pins on them (a 2-fin gate, 0.15 fF and four D pins on each q, 68 clock pins of
the ORFS asap7 DFFHQNx1 cell on ck1g4), the storage nodes that drove q directly were slowed and
disturbed, and the ss lane read 12 trits of 126 wrong (build/lane_wires_final, 2026-12-21).
Each q now leaves through a 3-fin buffer outside its storage loop, and ck1g4 through a 4, 12 and
48 fin chain. Benches demux and codechange carry the same loads. At ss the read window moved
from 240 ps of setup and 273 ps of hold to 230 and 274 ps, and flow/constraint.sdc follows it.

Time step of the delay bench
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Bench delay runs 144 transients at a 0.5 ps maximum step, each from an operating point that took
up to 3235 iterations of the default sparse solver, and it cost about 17 CPU minutes a run. A
0.75 ps step with KLU (348 to 547 iterations an operating point) cuts that by 42 %, and every
figure moves by under a tenth of its margin against the clean-clone CI run of commit 8ffd329
(build/speed/delay_0p75p_klu, 2026-12-21):

.. list-table::
   :header-rows: 1

   * - Figure
     - 0.5 ps
     - 0.75 ps, KLU
   * - step_ps at tt
     - 1.7942
     - 1.7826
   * - step_ps at ss
     - 1.9216
     - 1.9171
   * - step_ps at ss, doubled wires
     - 2.5226
     - 2.5332
   * - backward_step_fine at ff
     - 0.7997
     - 0.7918

settle_ps changed by at most 0.0003 ps and range_ps rose by up to 0.02 ps. A 1 ps step with KLU
moved the backward step at ff by 0.026 fine steps (0.7997 to 0.7740, build/speed/delay_1p_klu),
more than a tenth of its margin, and a 2 ps step ran slower than 1 ps because more steps were
rejected. The bench now runs at 0.75 ps with KLU.

Time step of the code-change bench
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Bench codechange stays at a 2 ps maximum step. At 4 ps its transient aborted with "Timestep too
small" at 30 ps on node xclkbuf.ckn, and at 3 ps a probe of two events changed the restart
itself (codechange_recover_ns 1.81 to 1.27, codechange_groups 8 to 9). Nearly all of its time is
device evaluation (matrix load 89 % of the analysis, 983 devices), so KLU gives nothing: 195 s of
analysis against 193 s with the default solver (build/speed/probe_codechange, 2026-12-21).

Channel
-------

Fit drift with newer packages
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A clean-clone CI run on 2026-12-20 installed numpy 2.5.5 and scipy 1.18.1,
and the regenerated subcircuit's coefficients moved by up to 5.1e-5 of their
value against the committed file, past the 1e-5 that
tests/test_channel.py allows, so the generated-files test failed. The
subcircuit was regenerated with ``make channel``, the Touchstone file and the
loss plot came out unchanged, and numpy and scipy are now pinned in
requirements.txt, so a fresh environment installs the packages that made the
committed fit.

The pins did not settle it. On 2026-12-21, with exactly those packages on an AVX-512 machine,
the regenerated subcircuit's coefficients again moved by up to 5.1e-5 of their value (6.3e-5
with OpenBLAS forced to its Haswell kernels), while channel.s2p and board_to_dram.s2p came out
unchanged. The fit is ill-conditioned enough for the machine's vector kernels to move its
coefficients, so channel.sp was regenerated there. On 2026-12-22 an AMD EPYC gave yet another
fit, and the generated-files test failed on it again. The test now compares channel.sp by what it
means: S21 and S11 of the regenerated and the committed subcircuit from an ngspice AC run between
40 ohm ports, to 2e-3 in S21 and 1e-2 in S11. The two fits were 1e-8 apart there, and a copy
with 5 % more bulk delay moves S21 by 0.27, far past that bound (a case of the same test file).

Delay removal broke passivity
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first fit took the bulk delay out of S21 and S12 of the whole channel
and left S11 and S22 as they were, with the delay line at port b. That data
is not passive: its largest singular value was 1.0086 near 260 MHz, because
taking a phase out of the transmission terms alone no longer matches the
reflections. No fit of it passed the passivity test, and scikit-rf's
passivity enforcement gave up after about six minutes.

The fit now leaves S22 at zero. With the delay line behind the fitted port,
S22 only matters for a load on b other than 40 ohm, and the bench DRAM is
40 ohm both ways. The data then has a largest singular value of 0.9916, at DC.

The pads made S11 hard to fit
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the 200 fF pads inside the fit, the magnitude of S11 reached 0.85 near 40 GHz and
rippled with the package and far-end echoes. Even 66 poles left an S11 error
of 0.03, and with S22 at zero the 42-pole and 50-pole models were non-passive
between 37 GHz and 125 GHz.

The pads are now plain capacitors in the subcircuit, outside the fit. The
fitted two-port is the channel with the controller pad taken out exactly and
the DRAM pad's transmission divided out, and the DRAM pad's first echo is
subtracted from its S11 because the real pad behind the delay line makes
that echo. The composition is exact, and the fitted data again has a largest
singular value of 0.9916, at DC. 44 poles give 6.0e-3 in S11 and 1.1e-3 in
S21. The fitted two-port passes the Hamiltonian test, and the whole
subcircuit's singular values stay below 1 from DC to 400 GHz.

State scaling in the SPICE subcircuit
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

scikit-rf's own SPICE writer gives each state a 1 F capacitor and a
resistor of one over the pole's real part. For poles near 1e11 rad/s the
resistors are about 1e-11 ohm and the state voltages about 1e-12 V, far below
ngspice's voltage tolerance. ``channel/build.py`` writes the same state
equations with 1 pF capacitors and state voltages scaled by the pole's
magnitude, so every state sits near the port waves and every conductance
lies between about 1 mS and 1 S.

Fit time
~~~~~~~~

On the shared machine one fit of the full 2001-point grid took 30 s to
160 s. The fit now keeps every point below 1 GHz, where the skin branch
bends, and every fourth point above, and stops after 30 iterations. The
whole build takes about 10 s to 35 s, depending on load, which keeps the
regeneration check in ``tests/test_channel.py`` under a minute.

Our package counted twice
~~~~~~~~~~~~~~~~~~~~~~~~~

channel.s2p runs from our pad to the DRAM pad, and the receiver's .ibs will carry our pad in
C_comp and our package in [Package], so a board team's cascade would count our package twice.
channel/build.py now also writes board_to_dram.s2p from the board side of our ball onward. The
two files differ by 0.950 dB and 41.57 ps at 5.6 GHz, against 0.935 dB and 41.65 ps for our pad,
package and ball alone, and counting the package twice adds 0.65 dB and 41.6 ps there. A single
lumped [Package] section (6.24 ohm, 1.583 nH, 0.882 pF from the line constants at 5.6 GHz) misses
channel.s2p by 1.47 dB and a 9.0 % lower pulse peak, because the 5 mm package line is 0.42 UI
long; four series-shunt sections bring that to 2.6 % and 1.7 ps (tests/test_channel_split.py).

RTL stages and cosimulation
---------------------------

No ``=`` in a d_cosim string parameter
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A plusarg such as ``"+tx_trits=tx_trits.txt"`` in ``sim_args`` stops
ngspice with ``Undefined parameter [tx_trits.txt]``. The netlist parser
treats the ``=`` as a parameter assignment even inside quotes, and neither
single quotes nor a backslash help. ``lane_slice`` reads its plusargs with
``+`` as separator (``+tx_trits+PATH``), which passes unchanged to
``$value$plusargs``.

An Icarus ``$fatal`` does not stop ngspice
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

When the Verilog calls ``$fatal`` (a missing trit file, for example), Icarus
prints ``FATAL`` and stops, but ngspice runs to the end and exits with 0. The
d_cosim outputs then hold their last value. A script that runs the lane must
search the ngspice output for ``FATAL`` and fail on it, as
``tests/test_cosim.py`` does.

Vectors wider than 32 bits hang ngspice
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The Icarus shim keeps each port's value in a 32-bit word. In a trial with a
40-bit output vector ngspice hung in its first time step, while the same
deck with a 32-bit vector ran. Keep every d_cosim port at 32 bits or less.
``lane_slice`` has an 18-bit input and a 17-bit output, so a wrapper for
more than one pin needs more ports or a second instance.

Outputs are low at the operating point
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

d_cosim outputs are at logic 0 during the DC operating point and take the
Verilog values only after the first step plus the d_cosim delay. With 15 ps
dac_bridge edges, ``tx_d`` and ``term_en_n`` are at 0 V at time zero and
reach the supply about 17 ps later, so the driver pull-downs and the
termination are both on for that time. This is not fixed in the wrapper.
Start the lane deck's write clock late enough for the pad to settle from
it before the first tx_ck1g4 edge.

Reset at time zero
~~~~~~~~~~~~~~~~~~

A variable initialised in its declaration gives no event, so an
asynchronous reset written as ``logic rst_n = 1'b0`` is never seen and the
flops stay unknown until the first clock edge. ``lane_slice`` starts
``rst_n`` high, drops it after a ``#0`` so that every flop already waits
on it, and raises it again 1 ps later, before the first clock edge.

Clock bridges
~~~~~~~~~~~~~

An adc_bridge with ``in_low`` below ``in_high`` passes each clock edge
through an unknown state, and the Verilog ``posedge`` fires twice. All
bridges in the cosimulation deck have ``in_low`` equal to ``in_high`` at
half the supply, and ``rise_delay`` and ``fall_delay`` set to 1 ps, because
XSPICE bridges default to 1 ns.

PRBS checker depth
~~~~~~~~~~~~~~~~~~

A Yosys longest-path run (``synth`` then ``ltp -noff`` on generic gates, 20
December 2026) of ``prbs_check`` at 55 bits, as ``rx_datapath`` uses it,
gave 82 levels from ``order`` to ``bit_errors``. The first version shifted
either its own prediction or the received bit into one register, chosen by
``locked`` on every bit, so the 55 predictions formed a chain through the
multiplexers that no XOR balancing could flatten. The checker now runs its
own LFSR and the prediction from the received bits side by side, picks one
result after both, and counts mismatches with ``$countones``. The same run
gives 52 levels, most of them in the 16-bit saturating count.

Read-path clear left open in the PHY
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A Yosys ``check -assert`` of ``phy`` with one pin (20 December 2026) found
the ``clear`` input of ``des8to32`` without a driver. The first ``phy`` reset
``des8to32`` through its asynchronous reset, gated by the FIFO's ``wclear``,
and was not updated when ``des8to32`` gained a synchronous ``clear``. Icarus
reads the open input as false, so no simulation showed it. ``wclear`` then
drove ``clear`` and ``rst_n`` became the PHY's own reset, and the same check
passed. The FIFO and its clear are gone since: ``des8to32`` runs on
tx_ck1g4 and takes the core's restart on the strobe edge (Read crossing
below).

Delay table shorter than a UI and a window
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the measured parameters of ff_0p735v_0c, the logic bench (case
``training_ff``, 20 December 2026) timed out: the pins at phases 47.6 and
58.8 ps found no complete passing window, and every pin restarted until the
budget was spent. The fast table spans 138 ps, and the NRZ window at the
middle threshold is about 0.85 UI wide, so for those phases the table held a
window cut by code 0, a gap of 14 codes and a window cut by code 143. The
rule of the first complete window assumes a table of at least one UI plus a
window. ``delay_centre`` now takes the centre of the longer partial window
when the table ends inside the first window after the gap. Both partial
windows are the same eye a UI apart, so the longer one lacks at most
(window + UI - table) / 2 of its codes, and the eight phases at ff then
landed within 0.05 UI of the eye centre. A first fallback that placed the
centre half a gap beyond the window edge assumed an eye of half a UI and
missed by 0.27 UI.

Logic bench in turn
~~~~~~~~~~~~~~~~~~~

The logic bench ran its steps one after another, and with the planted fault logic_centre_all,
whose failing trainings run to their budgets, it took 22 minutes in the clean-clone CI run of
commit 8ffd329. The steps now run in a pool of worker processes (four by
default), each in its own folder with its own record. On two workers the bench took 5.1 minutes
wall (10.0 CPU minutes) and 8.9 minutes with the fault, beside other runs (build/logic_c1,
2026-12-21). The figures are in Training logic, Results.

Logic flow
----------

Cell count and run time
~~~~~~~~~~~~~~~~~~~~~~~

The logic of eight pins first synthesised to 138,498 ASAP7 cells, among them
13,237 flip-flops, where a few thousand were expected. Each pin slice held its
own PRBS generator and two checkers, tap adaptation, delay centring and level
search, about 11,000 two-input gates a pin. On three cores the stock flow took
8.9 minutes to synthesise, 17 to place, 31 for the clock tree and 28 for global
routing (ORFS run in build/flow/run2, 2026-12-20), most of the last two in setup
repair that could not converge on the register read mux and tap_adapt's
32-step sum. A detailed routing restarted on that design grew past the
machine's 24 GB and was killed. The changes below brought the design to
50,367 cells (ORFS synthesis in build/txshare/orfs, 2026-12-20).

Shared training engine
~~~~~~~~~~~~~~~~~~~~~~

About two thirds of each pin slice was training hardware that idles after
training. One engine (``trainer``) now trains the pins in turn, as a DRAM
controller trains the pins of a byte with one engine: levels, delay, taps and
alignment on pin 0, then pin 1 and so on. A failed stage starts that pin again
from the level search, and one budget covers the whole training, so its reset
value is now 800,000 core cycles. The engine reads the trained pin's words
through a registered mux, and a word counts only if the pin was quiet when its
read path gave it and still is a cycle later. Each pin keeps its code pins, held
codes and status. Yosys generic cells for eight pins fell from 107,394 to
51,545 (build/trainer/counts.txt, 2026-12-20). Training in the logic bench
(``signoff sim signoff/saddle_trit.toml logic -j 1``, build/trainer/logic,
2026-12-20) took 59,467, 57,417 and 62,087 core cycles at tt, ss and ff, about
175 us at 350 MHz, against 9,225, 8,386 and 8,935 with the pins trained
together (build/trainer/logic_before).

Shared write pattern
~~~~~~~~~~~~~~~~~~~~

The write path sends only the training and test pattern, because phy has no
user write data port, and every pin used to carry its own PRBS generator, five
11B7T encoders and a transmit gearbox that all sent the same stream. One
tx_datapath in phy now feeds its 64-bit word to the ser32to8 of every pin. Odd
pins send each trit t as 2 - t: a trit is a thermometer pair {T1, T0} (00, 01,
11), so the mirror is {!T0, !T1}, wiring and one inverter a bit. Adjacent pins
then switch in opposite directions, so at most four of the eight pins switch
the same way at once, and mirroring back gives the original 11B7T stream. A
checker of the written pattern at the far end must mirror odd pins back. ORFS
synthesis fell from 70,452 to 50,367 cells (build/txshare/orfs, 2026-12-20).

Pipelined read mux and tap sums
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

reg_rdata is a register, so a read returns the value one core cycle after the
address is set, and each pin's fields are picked at fixed bit positions with no
address arithmetic in the path. tap_adapt counts the signs of a word with two
population counts as the word is captured and adds the first position when the
word is used. tap_codes is a register loaded from the next state, so the code
pins change with the estimate, and the final thresholds come from registered
sums, so done follows the last settled class by two cycles. Before placement
(ORFS synthesis of one pin, slow corner, build/timing/after, 2026-12-20) the
worst core path went from -1,324 ps to +669 ps. After the clock tree of the
eight pins (build/flow/fifo_clock_tree, 2026-12-20) the worst core paths ran from
reg_wdata into the tap registers, -427 ps before repair, and from the pin index
of the trainer into the sel outputs. The bus inputs are now taken into
registers before they are decoded to the eight pins, so a write lands one
cycle later, and the code pins leave registers one cycle after the trainer's
step, from which the sequencer's wait now counts.

Resets
~~~~~~

Every clock domain (core, tx_ck1g4, each rx_ck1g4) has its own two-flop reset
synchroniser with asynchronous assertion. Registers that hold only data have
no reset, because each is read only under a valid flag or a pointer. In the
logic of that time these were the FIFO memory and read word, des8to32's words,
the gearboxes' and datapaths' held words, prbs_gen's bits and tap_adapt's
counts and sums, and dropping their reset removed about 8,900 of the tie cells
that ASAP7's reset flops need. The read ring's entries and des8to32's groups
and word follow the same rule, and the smaller logic extends it (Smaller logic
below). direction's tx_idle had the reset net in the write data path, -2.68 ns
through the synchroniser's output; it now follows write_valid alone, because
the write path's registers are held in reset anyway.

Port budgets and the load strobe
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

tx_ser2 needs its inputs 521 ps before its capturing edge, which left 193 ps of
a write period for the launch, less than the write clock's tree inside phy.
The SDC therefore counts tx_q, tx_strobe and the core ports from the mean
clock arrival at phy's registers (``at_mean_arrival`` of the sign-off tool's
SDC helper), and the flow reads the SDC again once the tree is built
(``SKIP_CTS_REPAIR_TIMING`` and ``POST_CTS_TCL``). tx_ser2's ck1g4 must
therefore reach tx_ser2 at the mean arrival of tx_ck1g4 at phy's registers,
which the flow prints at each corner. rx_q keeps the port's own edge, because
rx_demux launches it on the clock that enters rx_ck1g4. The first run with
these budgets failed 986 endpoints by up to 986 ps on ser32to8's word inputs:
the core word was timed against the next write edge, while the strobe loads it
three write periods after the core edge. A multicycle path of 3 from clk to
tx_ck1g4 now states that phase, and the gate-level power testbench drives the
strobe in that phase, as the lane bench does.

des8to32's clear
~~~~~~~~~~~~~~~~

At global routing the worst setup path at slow (+0.78 ps, build/flow/fifo_routed,
2026-12-20) ran from the FIFO's write-side clear through des8to32's clear to
the enables of its 64 word flops, 684 ps of a 714 ps period. The word is data,
marked valid by word_valid, so clear then reached only the group count and
word_valid. A word loaded in the clear's own cycle was never marked valid, and
the FIFO had written the word before it by then. The restart of des8to32 on
the write clock keeps that rule (Read crossing below).

Detailed routing time
~~~~~~~~~~~~~~~~~~~~~

With a site of padding beside every cell, pin access before global routing fell
from 328 s to 8 s, and the flow reached detailed routing in about 13 minutes
on three cores. Detailed routing itself is the obstacle on ASAP7: on the
50,367 cells its first iteration took 17.7 minutes and 52 CPU minutes, peaked at
15 GB and left 11,206 violations, most of them end-of-line keep-outs and
rechecks on M2 near cell pins. The next iterations left 874, 414, 6 and 0, and
the whole step took 56 minutes and 147 CPU minutes on three cores beside a CI
run (build/flow/fifo_routed, 2026-12-20). On 36,000 cells of an earlier two-pin trial the
first iteration took 11 minutes and 10 GB. A trial on commit 77d4067 with
six cores, 30 % core utilisation and a placement density of 0.40
(build/flow/fifo_six_threads, 2026-12-20, ORFS steps only) reached detailed routing in
10 minutes and routed in 25.5 minutes and 136 CPU minutes (10,382, 836, 277, 1
and 0 violations), but peaked at 20.5 GB: the spread placement barely changed
the violations, six threads halved the time, and the memory rose with the
threads. The flow therefore stays a make target. The eight
read FIFOs, 4,096 flip-flops with their write enables and read muxes, were about
a quarter of the cells to route.

Adder cells in hold repair
~~~~~~~~~~~~~~~~~~~~~~~~~~

Hold repair after the clock tree stopped with ODB-1200 on the SN pin of the
platform's half- and full-adder cells, so the flow leaves adders to ABC
(``ADDER_MAP_FILE`` empty).

Read crossing
~~~~~~~~~~~~~

The eight 8-deep 64-bit read FIFOs were about 45 % of the cells of phy.
Synthesised alone (Yosys with read_slang and the ASAP7 RVT SS Liberty,
build/ring/before, 2026-12-20), rx_fifo took 2,483 cells and 620 flops a pin.
A FIFO is more than the crossing needs. Each read clock comes from the same
source as tx_ck1g4, so the two are mesochronous, and the core restarts the
read path after every delay-code change anyway. Each pin now writes its groups into rx_ring, four 16-bit
entries with a 2-bit Gray write pointer and no write enable, and reads them on
tx_ck1g4 through a two-flop synchroniser into des8to32, which moved to the
write clock. After reset and after each restart the read pointer follows the
synchronised pointer until it moves and then counts on. rx_ring alone takes
308 cells and 74 flops (build/ring/after).

The offset of the read pointer is counted from the edge that captures the
group, not from the edge that samples the pointer. des8to32 captures the
ring's read mux three read periods after the sample, so the read pointer is
the synchronised pointer itself, and every group is captured 2 to 3 read
periods after its write. The ring sweep (build/ring/sweep, 2026-12-20) ran 72
read-to-write phases in 10 ps steps, forced both synchroniser outcomes where
the pointer moves within 2 ps of a read edge, and started from reset and from
a restart: 288 runs and 16,128 groups, aged 1428 to 2142 ps, with none lost,
doubled or captured on the edge that rewrites its entry. Copies with the
pointer one group nearer the writer gave ages of 714 to 1428 ps, and one
group further back ages up to 2856 ps and 112 rewrite faults.

The restart is rx_restart && tx_strobe, taken three write periods after its
launch, a path that the multicycle path of 3 from clk to tx_ck1g4 already
times. It reaches the read side a write period before the next core edge,
which then already sees the word flag low, so the sequencer's RESTART_GUARD
went from 4 core cycles to 1. That one cycle keeps out the word that the
trainer's mux took on the restart's own edge. In the logic bench
(build/ring/logic_all, 2026-12-20) the crossing case saw 76 delay changes
through coarse 7 to 8 and eight runt read-clock pulses, with one restart a
code, no word counted before it and no checker error. A copy with the restart
tied off left 75 codes without a restart (build/ring/sliplogic).

Smaller logic
~~~~~~~~~~~~~

Three more changes cut the logic. The counts below are from Yosys with
read_slang and the ASAP7 RVT SS Liberty, after synthesis and before placement
(build/smaller/synth, 2026-12-20). The trainer held two PRBS checkers, an NRZ
one of 800 cells and the PAM3 one inside rx_datapath of 1,284 cells, 108
flops together, although no stage uses both. One checker (prbs_check_core)
of 55-bit PAM3 or 32-bit NRZ words, one width at a time, now serves delay
centring, tap estimation and PAM3 alignment at 1,446 cells and 56 flops. A
change of width restarts its lock search, and the status keeps an NRZ and a
PAM3 lock bit. rx_datapath is now rx_decode followed by prbs_check, and the
trainer uses one rx_decode and the checker.

pin_slice stored a pin's trained codes twice, as held codes and again as the
registered active code. It now stores them once, without reset, loaded while
the pin trains and marked by a one-flop valid flag. The active code is a mux
of the register code under override, the stored codes while the pin trains
or once it has passed, and the register code otherwise. The code pins take
the mux directly, so after a register write or an override they change in
the same cycle as the register, one core cycle earlier than before.
pin_slice fell from 806 to 735 cells and from 140 to 103 flops.

Data registers lost their reset: the trainer's word, alignment count and
slips, level_search's tap and counts, tap_adapt's estimate, levels, counts,
reversals and codes, and prbs_gen's state, whose reset flag forces the seed
on the first edge. Status values keep their reset. RTL simulation can carry
an unknown past an if without showing it, so the check ran at gate level:
train_top synthesised, every reset flop watched on every cycle after reset
(build/smaller/xgate, 2026-12-20). Eight pins at tt gave 0 unknown samples
over 1,103 flops, and one pin at ss, at ff and on the lossy channel 0 over
431. A netlist with a planted unknown was caught.

The trainer fell from 8,432 to 7,355 cells. With the read crossing, phy with
eight pins, flat, fell from 40,186 cells and 8,474 flops to 23,199 cells and
3,762 flops. The logic bench passed all 14 cases with a worst threshold error
of 10.66 mV over 20 seeds at ss (build/ring/logic_all).

Load strobe fanout
~~~~~~~~~~~~~~~~~~

With des8to32 on the write clock, tx_strobe enabled the word flops of the
eight deserializers as well as the eight serializers, about 1,000 enables,
within the quarter write period that the SDC gives the port. The first routed
run of the ring logic failed setup at slow by 85 ps on 225 endpoints, every
one behind tx_strobe (build/flow/ring_trial, 2026-12-20). phy now takes
tx_strobe into a flop and rebuilds the strobe three flops on, a core cycle
later and in the same write period, since tx_strobe has exactly one pulse in
four periods. Synthesis merged the eight identical last flops into one, whose
net crossed the whole die through a chain of twelve buffers and left the
deserializers' word_valid 43 ps short after the clock tree's repair
(build/flow/output_ports_trial). Each pin's last flop is now kept apart with
a keep attribute, and the repair after the clock tree ended at +25 ps with
placement parasitics (build/flow/strobe_copy_trial).

tx_q launch
~~~~~~~~~~~

tx_ser2 needs tx_q 521 ps before its capturing edge, which leaves 183 ps of a
write period after the mean clock arrival once the 10 ps setup uncertainty is
taken. ser32to8's q resets to the idle trit asynchronously, so it leaves
ASAP7's only set-reset flop (DFFASRHQNx1), 117 ps from clock to its inverted
output at slow, and the ring logic's first route added an inverter (43 ps)
and a port buffer (37 ps): tx_q missed by 22 ps (build/flow/ring_trial).
Storing q inverted and clearing it in reset lets the flop's inverted output
drive the port buffer directly, which gave -8.1 ps (build/flow/serializer_trial,
2026-12-20), with a BUFx2 port buffer taking 56 ps of the path. The flow now
buffers inputs only (BUFFER_PORTS_ARGS), so the flop drives its port. The
asynchronous reset stays, because the driver must be off in reset before the
write clock runs.

Pin access in detailed routing
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first pass of detailed routing leaves about 5,000 violations, about 70 % of
them on M2 and most of those end-of-line keep-outs. In a 15 um window of the
placed design routed on its own (build/flow/drt_window, 2026-12-21), every M2
keep-out sat between two input pins of one multi-input cell (OA22, OA211, AO21,
MAJ), so padding, a lower density and moving M2 through-routes do not reach
them. Holding back 90 % of M2 instead of 70 % moved 60 % of M2's global demand
to M4 and cut the routed M2 wire from 31 to 18 mm, but the first pass still
left 5,045 violations against 5,380, and detailed routing took 131.5 against
125.6 CPU minutes on the same RTL (build/flow/m2_held_90 against
build/flow/ring_offset_m2_held_70). M2 stays at 70 %. CPU figures compared
across machine loads and thread counts differed by 15 % or more, so a change
of run time needs a same-day comparison.

Read window at doubled wire loads
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The SDC took rx_q's window from bench demux at nominal loads (230 ps of setup
at ss), while at ss with doubled loads q settles only 204 ps before ck1g4
(build/wire2x). The SDC now takes the worse of the two loads for each side
(setup 204 ps, hold 274 ps), and check_sdc fails an SDC that does not. rx_q
keeps 118.2 ps of setup slack and 261.7 ps of hold slack at slow
(build/flow/ring_offset_m2_held_70, 2026-12-21).

Read clock tree without its wires
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Every timing session dropped 312 to 344 parasitics with STA-1650 (``net
clkbuf_0_rx_ck1g4\[0\] not found``), all of them on the read clocks' tree. The
extractor writes the tree's buffer names with escaped brackets, while the
database holds them with plain ones, so OpenSTA found no instance for them and
timed the read clock tree without its wires. flow/run.sh now gives the
sessions a copy of the SPEF with those names unescaped, and fails a session
that still prints STA-1650. On the routed design of
build/flow/ring_offset_m2_held_70 the sessions then read every parasitic, and
the worst slacks stayed as they were (setup +26.8 and +126.8 ps, hold +43.7 and
+20.3 ps at slow and fast, build/flow/sta_clock_parasitics, 2026-12-21).


Lane
----

Operating point of the whole lane
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first lane runs failed their operating point: gmin and source stepping both gave up on the
undivided clock dividers, the dynamic demultiplexer and the set-reset latches, which have no single
DC solution. The lane and its delay-line characterisation now start their transient from zero with
the supplies up (``uic``), and every block settles within the first nanosecond.

References far from their codes
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In the first lane run at the typical corner, with the references starting from zero, the six
references were still 60 to 140 mV below their taps when the read burst arrived, and 70 of 126 read
trits were wrong. Each reference
charges its 1 pF decoupling through a weak NMOS tap switch, with a time constant of tens of ns. The
lane now starts each reference at its tap voltage with ``.ic``, as a reference that has been set long
before a burst would be. Note that a code change on a running lane takes as long to settle.

First written trits lost
~~~~~~~~~~~~~~~~~~~~~~~~

The RTL stage sent its first word on the first rising edge of ck1g4, while the transistor clock
generator and tx_ser2 were still settling from the zero start, and the first 12 written trits never
reached the pad. ``tb/lane_slice.sv`` now holds the first word for ``start_edge`` edges (3 in the
lane), as the sequencer will hold a write until the clocks run.

Stand-in channel and time steps
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A lossless-line stand-in channel used before the fitted channel existed made the lane take steps
of 0.2 ps, because each T element set a breakpoint at every slope change of its input. In 2 ns
trial runs of the lane deck at the typical corner this cost 61 CPU s for each simulated ns. The
fitted channel has ``rel=10`` on its delay line, and the same trial then kept to the 1 ps step at
20 CPU s for each simulated ns.

Write references at the far pad
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With no write equalisation, the received levels at the far pad close in by the channel's main cursor
(about 0.7 of the step), and a bench sampler at the nominal mid-levels (0.625 and 0.875 of vdd)
decided 1 to 9 of 56 trits wrongly in bench mux4 at the three corners. The bench DRAM's sampler now places its
references midway between the received class means, as a DRAM's trained reference would
(``measure.write_receiver``).

Lane cost and the time step
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The lane transient cost 1447 to 1577 CPU s a corner at a 1 ps maximum step on the slower machine
class, near the lane bench's limit. The lane at the slow and fast corners was run again on the
landed tree (lane bench, ``signoff sim``, 2026-12-20) with a 2 ps maximum step and compared with
the 1 ps figures of the landed CI run:

.. list-table::
   :header-rows: 1

   * - Figure
     - ss, 1 ps
     - ss, 2 ps
     - ff, 1 ps
     - ff, 2 ps
   * - Read eye height (mV)
     - 83.6
     - 83.41
     - 61.8
     - 61.55
   * - Read eye width (UI)
     - 0.595
     - 0.5951
     - 0.553
     - 0.5517
   * - Far-pad write margin (mV)
     - 7.9
     - 7.8
     - 22.3
     - 22.0
   * - Read energy (pJ/bit)
     - 0.176
     - 0.1764
     - 0.268
     - 0.2675
   * - Trit errors
     - 0 of 252
     - 0 of 252
     - 0 of 252
     - 0 of 252

Every figure agrees within 2 % (the worst is the write margin, 1.3 %), as the typical corner did in
an earlier trial (0.3 %). The 2 ps runs kept 19,853 time points at ss against about 32,600 at 1 ps.
The lane now runs at a 2 ps maximum step. The delay line is characterised at a 1 ps step, and only
its binary coarse stages and fine codes are run, because the stages add.

Read ring in the lane's RTL stage
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The lane's RTL stage first released the ring from the 1 ps reset pulse at
once. ck1g4_rx rises once as the deck starts, so the ring set its read pointer
on that edge, and the pointer ran on alone until the bench read clock started
at 11.8 ns. The burst still came back without error, but each group was
captured 0.1 to 0.4 read periods after its write instead of 2 to 3
(build/lane/ring_tt_unsynced, 2026-12-20). Each side of the ring now leaves
reset on the second edge of its own clock, as in phy. The ring then logs
nothing for up to six read periods after the read clock's first edge, so the
read clock starts six periods (4.29 ns) earlier and the transient runs 4.29 ns
longer (34.34 against 30.06 ns at tt). The typical lane took 814 CPU s on a
machine shared with other runs (build/lane/ring_tt), against 503 s in the last
clean-clone CI run before the change, so the machine's load and the longer
transient are not separated by these two runs.


Read burst placed off the enable edge
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first lane run with trained codes (lane bench at tt_0p70v_25c, 2026-12-20) placed the read
burst from the turnaround that an Icarus run with ideal clocks gave (read window at tx_ck1g4
edge 25, nominally 17.88 ns). The termination came on 4.51 ns before the burst, not the one core
cycle (2.86 ns) of the read latency, although no trit was wrong. While tx_clkgen starts from
zero, ck1g4_tx crosses mid-swing at 0.9, 27 and 243 ps before it settles into its 1.4 GHz
rhythm at 967 ps, and the RTL counts those edges too. The lane bench now runs the write path
for the first 3 ns (about 12 CPU s), takes the crossing that the RTL counts as its read-window
edge, and starts the burst on the bench clock edge that launches it, so the burst keeps the
clock-to-data phase of training and follows the enable by whole core cycles. A first version of
that start-up run held tx_ser2's inputs idle instead of running the RTL stage, whose outputs
start low. The divider then started differently at ff_0p735v_0c, and in the CI run of
2026-12-20 the burst there came three clock periods early (termination 2.01 ns ahead, 2.55 and
2.71 ns at tt and ss). The start-up run now holds the lane's RTL stage through d_cosim, and it
puts the burst 2.72 and 2.73 ns after the enable of that CI run at tt and ff.

Start-up run without the lane's wires
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The start-up run that places the read burst carries the write path alone, and tx_clkgen's
divider starts in a state that depends on the load of its phases. When the lane deck gained the
write wires (ck2g8 phases, tx_ser2's outputs, en40, en120 and the ck1g4_tx load), the start-up
deck must carry the same ones, or the two runs may start the divider differently and the burst
lands whole clock periods off, as in the note above. The start-up deck
now carries the lane's write wires, and the lane fails unless its ck1g4_tx rises within 5 ps of
the start-up run's last three rising edges.

Termination enable counted from its first rise
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The lane counts the falling edges of term_en_n to find the one enable of the run. The bridge
starts the net at half supply, and with rx_term's own gate driver in place nothing holds it
there, so it dips to 0 in the first picoseconds and the count found two enables. The lane now
counts from term_en_n's first rise and still fails unless exactly one enable follows.

IBIS model
----------

These notes come from the generation of the IBIS model (ibis/generate.py, build/ibis,
2026-12-21).

A vector named c in a control block
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In an ngspice control block a vector named c clashes with the built-in constant c, the speed of
light, and the deck stopped with "indexing a scalar". The capacitance vectors now have longer
names (cap_on_low and so on).

One row from a two-point AC sweep
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``ac lin 2 f1 f2`` over the two C_comp frequencies (1 and 5.6 GHz) returned only one row in
ngspice-45. Each frequency now has a run of its own, ``ac lin 1 f f``.

Operating point of the C_comp deck
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At tt_0p70v_25c the operating point of the C_comp deck fails under gmin stepping ("singular
matrix" at xdrv.p40_a and xterm.drive_a) and converges by source stepping, which ngspice tries
next, so the run completes and the deck is left as it is (build/ibis/tt_0p70v_25c/ccomp.log).

Platform name of the AMI executable
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

pyibis-ami 10.1 accepts a Platform_Compiler_Bits only when it ends in 32 or 64. With
Linux_gcc_x86_64 it dropped the whole [Algorithmic Model] with a warning, so the .ibs names
Linux_gcc_64.

IBIS-AMI model
--------------

These notes come from the AMI eye of the lane bench (ami/eye.py, build/ami, 2026-12-21).

Package resistance at its skin value
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first .ibs gave R_pkg as the package line's skin resistance at 5.6 GHz, 6.24 ohm. A tool
applies R_pkg at every frequency down to DC, so the read levels shifted off the lane's trained
thresholds (trit 0 from 0.3556 to 0.3795 V), and the AMI eye fell to 33.6 mV, 53.3 % from the
lane's. ibis/generate.py now writes the DC resistance, 0.18 ohm (36 ohm/m over 5 mm), and the eye
is 75.69 mV, 5.2 % from the lane's (build/ami/lane_tt, build/ami/rdc, 2026-12-21). The line's skin
loss is then left out of the .ibs.

Precursor of the impulse response
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The band edge of the board file at 40 GHz rings before t = 0 as well as after it. Truncating the
impulse response at 0 cut that part off and closed the ideal eye of tests/test_ami_eye.py (a
lossless through into a bare receiver). The response now keeps 2 UI of precursor, and the
convolution is shifted back by the same amount.

Ringing from the band edge
~~~~~~~~~~~~~~~~~~~~~~~~~~

The hard cut at 40 GHz left a few mV of ringing on the flat tops of the ideal case. A sin^2 taper
over the top quarter of the band removes it, and it changes the lane case by under 0.01 mV.
