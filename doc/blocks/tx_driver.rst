tx_driver
=========

tx_driver is a pseudo-open-drain PAM3 pull-down against the 40 ohm
termination to VDDQ at the far end. It is built from four copies of one
120 ohm unit, a 108 ohm resistor (scaled by rscale) in series with a 480-fin
NMOS switch to vss. Three units in parallel form the 40 ohm segment and one
forms the 120 ohm segment, so both segments track over the resistor spread
(Design review, finding 5). The switch is about 11 ohm at the typical corner,
under 15 % of the unit, so its non-linearity hardly moves the ratio of the
segments between the trit-0 and trit-1 pad levels.

==== ==== ===== ============
Trit en40 en120 Pad level
==== ==== ===== ============
0    1    0     0.35 V
1    0    1     0.525 V
2    0    0     0.70 V (off)
==== ==== ===== ============

Each segment has a four-stage pre-driver with a fan-out of about six. The
120 ohm chain is a third of the 40 ohm chain from stage b on. The last stage
is skewed towards a fast fall (400-fin NMOS and 150-fin PMOS on the 40 ohm
chain), because the switches turn on early in the gate rise and off late in
the gate fall. Stage a of the 40 ohm chain is larger than that of the
120 ohm chain so that both chains have the same delay. The 200 fF of pad and
ESD belong to the channel model and are not in this block.

Ports
-----

======== ========= ===================================
Port     Direction Function
======== ========= ===================================
en40     in        40 ohm segment on (trit 0)
en120    in        120 ohm segment on (trit 1)
pad      inout     pad, to the channel
vdd, vss supply    pre-driver supply and switch ground
======== ========= ===================================

The block holds 20 transistors, 4 resistors and 12 wire-load capacitors.

Results
-------

The driver testbench (benches/driver.sp) loads the pad with the channel model
(channel/channel.sp, 200 fF pads included) and 40 ohm to vdd at the far end.
The skin-effect tail of the channel is still moving a few nanoseconds after a
step, so the settled levels come from three operating points with the enables
held through 1 kohm for trit 2, trit 1 and trit 0. The level ratio is the
smaller sub-eye over the larger, from the far-pad levels. Each segment
resistance is the pad voltage over the segment current at its own level
(trit 0 for r40_ohm, trit 1 for r120_ohm). A transient of the three steps
follows for a look at the edges. All figures are schematic simulations, and
they did not change with wire loads doubled.

============== ============ ============== ============
Figure         tt_0p70v_25c ss_0p665v_105c ff_0p735v_0c
============== ============ ============== ============
level_ratio    0.982        0.924          0.871
r40_ohm        39.76        48.42          31.79
r120_ohm       119.44       145.50         95.47
r_ratio        3.004        3.005          3.004
far_trit2_mv   694.1        659.3          728.8
far_trit1_mv   520.0        517.1          514.0
far_trit0_mv   349.0        363.1          326.9
off_leakage_ua 0.24         2.27           0.13
============== ============ ============== ============

The level ratio falls at the slow and fast corners because the segments
follow rscale and the far-end termination does not. The trit-2 level at the
far pad sits 6 mV below vdd at every corner, because the channel model draws
about 0.15 mA at DC from its far port with the driver off. In a separate
simulation of the driver alone on a lossless 40 ohm line, driven by a one-UI
pulse on each enable, the delay from the enable to the pad crossing was 35 to
36 ps at tt_0p70v_25c, 43 to 44 ps at ss_0p665v_105c and 30 to 32 ps at
ff_0p735v_0c. The pre-driver power is part of write_mw in the mux4
testbench (0.22 mW of the 0.26 mW at tt_0p70v_25c).
