Write path design notes
=======================

These notes record the failures met while the write path (tx_clkgen, tx_ser2,
tx_mux4 and tx_driver) was brought up on the schematic benches, with the cause
and the fix of each.

Operating point of the write-chain bench
----------------------------------------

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
------------------------------------------

At ff_0p735v_0c the write-chain transient stopped near 4.2 ns with
"timestep too small" on the tx_mux4 supply branch, and the figures printed
afterwards came from a truncated run. The bench uses ``.option method=gear``,
which ran to the end at every corner with the same figures as a run with a
looser relative tolerance.

Trit 0 shortened at the slow corner
-----------------------------------

At ss_0p665v_105c the first trit 0 at the pad lasted about 0.7 UI and the
following trit 1 about 1.3 UI, and five trits were decided wrong. At each
window boundary the stack of the new window fights the stack of the old one
for a few picoseconds, and the 2-fin PMOS stacks lost to the 2-fin NMOS stacks,
so every rise of the mux sum nodes came late. The PMOS stacks now have 3 fins.

en120 pulses between trit 0 and trit 2
--------------------------------------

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
---------------------------

With the clock devices next to the summing node and the data device next to
the rail, the widths of the en40 and en120 pulses differed from whole UIs by
up to 20 ps at tt_0p70v_25c and 30 ps at ss_0p665v_105c, depending on the
pattern. The inner stack nodes kept charge from earlier trits, and each window
started from a different state. With the data device next to the summing
node and the clock pair next to the rail, the deviation fell to 13 ps and
19 ps, and the far-pad eye on the fitted channel grew from 22 mV to 41 mV
at ss_0p665v_105c.

Driver turn-off later than turn-on
----------------------------------

A one-UI pulse on en40 came out 6 ps wider at the pad. The switches stay
close to fully on until the gate is near threshold, so they turn on early in
the gate rise and off late in the gate fall. The last pre-driver stage is now
skewed towards a fast fall (400-fin NMOS and 150-fin PMOS on the 40 ohm
chain, 110 and 60 fins on the 120 ohm chain), and stage a of the 40 ohm chain
was enlarged so that both chains have the same delay. The widening is now
under 1.1 ps on both segments.

Measurements after ``linearize``
--------------------------------

In the ngspice control block, ``linearize`` makes a new current plot, and the
scalars measured before it were no longer visible. The bench copies them into
shell variables with ``set`` before linearizing.

Driver levels on the fitted channel
-----------------------------------

With the fitted channel in place of the lossless stand-in, the far-pad level
of trit 0 was still moving by about 2 mV every 200 ps at the end of a 1.2 ns
state, and the level ratio at ff_0p735v_0c read 0.823 from those levels.
The skin-effect tail of the channel settles over many nanoseconds. The driver
testbench now takes the settled levels from operating points with the enables
held, which gives 0.871 at ff_0p735v_0c.
