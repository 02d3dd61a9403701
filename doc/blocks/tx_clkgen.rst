tx_clkgen
=========

tx_clkgen turns the 5.6 GHz bench clock into the four 2.8 GHz phases that
time the write path and the 1.4 GHz clock of the serializer logic. The input
is split into a true and a complement clock. The true side passes two
inverters, and the complement side passes an always-on pass gate and one
inverter, so both sides see about the same delay. Two 1-fin inverters
connected back to back between the two clocks pull their crossings together.

The divide-by-2 is a master-slave pair of differential pass-gate latches with
1-fin cross-coupled keepers and 3-fin output inverters. The master is open
while the true clock is high and the slave while it is low, and the master
reads the inverted slave output. Because the latches are differential, the
0 and 180 degree phases come from the two sides of the master and the 90 and
270 degree phases from the two sides of the slave. Every phase then passes one
6-fin buffer of its own, so every phase sees the same delay.

ck1g4 comes from a pass-gate flip-flop on the rise of ck2g8_0 that feeds back
its own inverted output. ck1g4 therefore always rises just after a ck2g8_0
rise, whatever state the dividers start in, and the serializer relies on
that. The block has no reset.

Ports
-----

========= ========= ===========================================
Port      Direction Function
========= ========= ===========================================
ck        in        5.6 GHz clock, full swing
ck2g8_0   out       2.8 GHz, reference phase
ck2g8_90  out       2.8 GHz, rises 1 UI (89.3 ps) after ck2g8_0
ck2g8_180 out       2.8 GHz, complement of ck2g8_0
ck2g8_270 out       2.8 GHz, complement of ck2g8_90
ck1g4     out       1.4 GHz, rises after a ck2g8_0 rise
vdd, vss  supply
========= ========= ===========================================

The block holds 54 transistors and 16 wire-load capacitors.

Start-up
--------

The operating point of the divider pair has a metastable solution with every
node near vdd/2. The clock resolves it in the first few cycles, but in a large
deck the operating point can fail to converge. You can either set the master
and slave nodes with ``.ic`` (for example ``v(xclk.master)=0``,
``v(xclk.master_b)={vdd}``, ``v(xclk.slave)=0``, ``v(xclk.slave_b)={vdd}``,
``v(xclk.div_master)=0``, ``v(xclk.div_slave)={vdd}``), as the mux4 testbench
does, or start the transient with ``uic``. In a copy of the mux4 testbench
started with ``uic`` at tt_0p70v_25c, the four phases were in order and ck1g4
rose 18.5 ps after ck2g8_0 from the second 2.8 GHz period on. A copy
started with the ck1g4 divider preset the other way gave the same latency
(312.7 ps against 312.9 ps) and no trit errors, which shows that the frame
order does not depend on the start state.

Results
-------

The clkgen testbench (benches/tx_clkgen.sp) drives the block from a 20 ps
edge source through 50 ohm and loads each phase with an inverter of the fin
count that tx_mux4, tx_ser2 and the ck1g4 divider present. The phase error is
the worst deviation of eight successive 50 % rising crossings from 89.29 ps
spacing over one ck1g4 period. The power is averaged over four ck1g4 periods.
All figures are schematic simulations.

============================ ============ ============== ============
Figure                       tt_0p70v_25c ss_0p665v_105c ff_0p735v_0c
============================ ============ ============== ============
phase_error_ps               0.22         0.12           0.32
clkgen_mw                    0.029        0.024          0.036
ck1g4_lag_ps (after ck2g8_0) 20.3         27.8           16.1
============================ ============ ============== ============


With wire loads doubled at ss_0p665v_105c the testbench printed a phase error
of 0.22 ps and 0.029 mW. With the real tx_ser2 and tx_mux4 as loads, the
waveforms of the mux4 testbench show a worst deviation of successive
2.8 GHz rising crossings from 89.29 ps of 0.33 ps (tt_0p70v_25c), 0.31 ps
(ss_0p665v_105c) and 0.35 ps (ff_0p735v_0c), and 0.49 ps at ss_0p665v_105c
with wire loads doubled.
