tx_ser2
=======

tx_ser2 turns the eight trits that the ser32to8 logic launches on each ck1g4
rise into four trit lanes at 2.8 GHz. Lane k carries trit k in the first
2.8 GHz period of a frame and trit k + 4 in the second. Each output bit is a
2:1 multiplexer of pass gates behind a 2-fin output inverter. One input is the
direct trit, inverted once at the input. The other is the later trit, held on
a dynamic node by a pass-gate latch and inverted once behind it. The latch is
open exactly while the direct trit is selected, so it closes at the moment
the multiplexer turns to it.

Relaunch timing
---------------

The selects are chosen so that each lane changes two UI away from the centre
of its own two tx_mux4 windows (Design review, finding 3).

* Lanes 0 and 1 (q0 to q3) use sel_a, which is ck1g4 sampled by a pass-gate
  flip-flop on the ck2g8_180 rise. These lanes change once per 2.8 GHz
  period, just after ck2g8_180 rises, which is 1 UI before window 0 opens
  and 1 UI after window 1 closes.
* Lanes 2 and 3 (q4 to q7) use the inverse of ck1g4 itself. ck1g4 is launched
  on the ck2g8_0 rise in tx_clkgen, so these lanes change just after ck2g8_0
  rises, 1 UI before window 2 opens and 1 UI after window 3 closes.

A flip-flop on the relaunch edge was chosen over a latch that is open in the
opposite half-cycle. The tx_mux4 windows of a lane pair straddle a ck2g8_0 or
ck2g8_180 edge, so such a latch would be open during one of them. A single
select change per period costs one flip-flop for the block instead of one a
bit, which keeps the block at 108 transistors.

The latches for trits 6 and 7 close when ck1g4 rises, which is also the edge
that launches the next frame. The hold margin there is the clock-to-output
delay of ser32to8 (about 30 ps) less one inverter. A copy of the mux4
testbench with that delay cut from 30 ps to 15 ps and to 5 ps still decided
all 56 trits correctly at ff_0p735v_0c, with the same latency (on a lossless
40 ohm line in place of the channel model). The latches for trits 4 and 5
close on the ck2g8_180 rise, in the middle of the frame.

Ports
-----

========= ========= ====================================================
Port      Direction Function
========= ========= ====================================================
d0 .. d15 in        trits 0 to 7 of a frame, d(2k) = t0 and d(2k+1) = t1
ck1g4     in        1.4 GHz frame clock from tx_clkgen
ck2g8_0   in        relaunch clock of lanes 2 and 3 (through ck1g4)
ck2g8_180 in        relaunch clock of lanes 0 and 1
q0 .. q7  out       lanes 0 to 3, q(2k) = t0 and q(2k+1) = t1
vdd, vss  supply
========= ========= ====================================================

The block holds 108 transistors and 38 wire-load capacitors.

Timing
------

The delays below were read from the waveforms of the mux4 testbench
(benches/tx_mux4.sp), with the block between the real tx_clkgen and tx_mux4,
at the vdd/2 crossings. setup_ui and hold_ui are the figures that testbench
prints, taken at the tx_mux4 pins against that block's own windows. All are
schematic simulations.

============================= ============ ============== ============
Figure                        tt_0p70v_25c ss_0p665v_105c ff_0p735v_0c
============================= ============ ============== ============
q0 to q3 after ck2g8_180 rise 28 to 30 ps  38 to 41 ps    22 to 23 ps
q4 to q7 after ck2g8_0 rise   30 to 32 ps  41 to 45 ps    24 to 25 ps
setup_ui (worst input)        0.63         0.49           0.71
hold_ui (worst input)         1.30         1.40           1.24
============================= ============ ============== ============

With wire loads doubled at ss_0p665v_105c the worst setup is 0.36 UI and
the worst hold 1.50 UI.

