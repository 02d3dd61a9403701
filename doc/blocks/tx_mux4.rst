tx_mux4
=======

tx_mux4 interleaves the four 2.8 GHz trit lanes of tx_ser2 into one trit a
UI and decodes each trit into the two driver enables. Each bit of each lane
has a clocked inverter made of a three-high NMOS stack (the data device next
to the output, then the two clock phases) and a three-high PMOS stack (the
data device, then the complement phases).
The four stacks of a bit share one summing node (sum0_n for t0, sum1_n for
t1). A window is the overlap of two phases that are both high for exactly
one UI. At each window boundary one phase falls as its complement rises, so
the stacks of adjacent windows overlap by a few picoseconds and the summing
node is never left floating. Two equal trits in adjacent windows give no dip.

====== =================== ==================== ===============
Window Opens (rising edge) Closes (rising edge) Lane
====== =================== ==================== ===============
0      ck2g8_270           ck2g8_0              trit 0 (d0, d1)
1      ck2g8_0             ck2g8_90             trit 1 (d2, d3)
2      ck2g8_90            ck2g8_180            trit 2 (d4, d5)
3      ck2g8_180           ck2g8_270            trit 3 (d6, d7)
====== =================== ==================== ===============

Trit 0 of a frame goes out in window 0, which opens one UI before the
ck2g8_0 rise that follows the relaunch of lanes 0 and 1.

Decode
------

en40 is ¬t0, taken from sum0_n through two inverters. en120 is t0 and not t1,
formed by a NOR of en40 and t1, where t1 comes from sum1_n through one
inverter with a 2-fin PMOS. Because t1 rises before en40 falls, en120 stays
low when a trit goes from 0 to 2. When a trit goes from 2 to 0, en120 pulses
for up to 12 ps (21 ps at ss_0p665v_105c with wire loads doubled) just ahead
of the en40 rise. That pulse only starts the pad fall a little early. In the
waveforms at tt_0p70v_25c the pad stayed monotonic through it. Trit 2 asserts
neither enable, so the driver is off. The PMOS stacks have 3 fins against 2 in
the NMOS stacks, so that the stacks of adjacent windows fight evenly at each
boundary.

Ports
-----

==================== ========= ===========================================
Port                 Direction Function
==================== ========= ===========================================
d0 .. d7             in        lanes 0 to 3 from tx_ser2, d(2k) = t0
ck2g8_0 .. ck2g8_270 in        quadrature phases from tx_clkgen
en40                 out       40 ohm segment enable, asserted for trit 0
en120                out       120 ohm segment enable, asserted for trit 1
vdd, vss             supply
==================== ========= ===========================================

The block holds 58 transistors and 37 wire-load capacitors.

Results
-------

The mux4 testbench (benches/tx_mux4.sp) runs the whole write path:
tx_clkgen from a 5.6 GHz source through 50 ohm, tx_ser2, tx_mux4 and
tx_driver into the channel model (channel/channel.sp) with 40 ohm to vdd at
the far end. The ser32to8 logic is stood in for by XSPICE shift registers
clocked by ck1g4, with 30 ps clock-to-output and 15 ps edges through 1 kohm.
They are preloaded with one idle frame and seven frames of pseudo-random
trits (56 trits), so the pattern does not depend on the divider start state.

Setup and hold are taken at the tx_mux4 pins, at vdd/2, against the window
edges at the clock pins, over every input and every transition of the burst.
The latency runs from the ck1g4 rise that launches the frame to the pad
crossing at 0.75 of vdd that starts trit 0. The far pad is sampled once a
UI, at the phase with the fewest errors, and decided two ways.
tx_errors_nominal_refs uses the nominal mid-levels (0.625 and 0.875 of vdd).
tx_trit_errors uses thresholds midway between the mean levels of adjacent
trit classes at the sampling instant, as a trained sampler would, which is
also how the lane's bench DRAM decides. write_mw is the average
supply power of the four blocks over six frames (the far-end termination is
not included). All figures are schematic simulations.

====================== ============ ============== ============ =================
Figure                 tt_0p70v_25c ss_0p665v_105c ff_0p735v_0c ss, wires doubled
====================== ============ ============== ============ =================
setup_ui               0.63         0.49           0.71         0.36
hold_ui                1.30         1.40           1.24         1.50
tx_errors_nominal_refs 2 of 56      9 of 56        1 of 56      8 of 56
tx_trit_errors         0 of 56      0 of 56        0 of 56      0 of 56
sample_phase_ui        0.58         0.54           0.66         0.54
tx_latency_ps          314.6        331.5          304.9        342.6
write_mw               0.258        0.211          0.331        0.222
====================== ============ ============== ============ =================

Channel loss limits the write eye
---------------------------------

The write path has no equalization, and the channel loses 6 dB at 5.6 GHz.
At the far pad the trit classes are still separated, but the eye centres are
pulled towards the middle level, so the nominal mid-levels of 0.625 and 0.875
of vdd sit at or outside the edge of the eye. The table below gives the eye
at the best sampling phase, read from the waveforms of the same runs, and
the thresholds that would centre it. With trained thresholds every burst was
decided without error.

================================ ============ ============== ============ =================
Far-pad eye                      tt_0p70v_25c ss_0p665v_105c ff_0p735v_0c ss, wires doubled
================================ ============ ============== ============ =================
lower sub-eye (mV)               52           50             52           32
upper sub-eye (mV)               55           41             71           32
centred lower threshold (of vdd) 0.67         0.71           0.63         0.71
centred upper threshold (of vdd) 0.83         0.85           0.81         0.85
================================ ============ ============== ============ =================

In earlier runs with a lossless 40 ohm line of 180 ps in place of the
channel model (and an earlier sizing of the mux stacks, the t1 inverter and
the last pre-driver stage), the same burst was decided without error at the
nominal mid-levels at every corner. sample_phase_ui is counted from the
far-pad crossing that starts trit 0. The widths of the en40 and en120 pulses
differ from whole UIs by up to 13 ps at tt_0p70v_25c and 19 ps at
ss_0p665v_105c, because the en40 and en120 paths and the two segments do not
have exactly equal delays for every transition.
