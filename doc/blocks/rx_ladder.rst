rx_ladder
=========

``rx_ladder`` gives the six DFE thresholds. A resistor string from ``vss`` to
``vdd`` holds 64 taps, tap n at (0.40 + 0.60 n/63) of ``vdd``, and six
selectors of 32 taps each connect one tap to each reference. The references
are ratiometric, so a code gives the same fraction of ``vdd`` at every corner
and the thresholds are always trained.

Design
------

The string is a 3 kohm bottom resistor and 63 steps of 4500/63 ohm, 7.5 kohm
in all (scaled by ``rscale``). It draws 93 uA at the typical corner and
122 uA at the fast one, below the 150 uA ceiling. Tap 63 is ``vdd`` itself.

::

    vdd ──┬───────────────────── tap 63
          R (4500/63 ohm) x 63    ├── PMOS ── vref1, vref3, vref5   (taps 32..63, pin low = on)
          │   tap n ──────────────┤
          │                       └── NMOS ── vref0, vref2, vref4   (taps 4..35, pin high = on)
    tap0 ─┤                                   each vref: 0.2 pF to vss, two slicer gates with 0.4 pF each
          R 3 kohm
    vss ──┘

=====================  ========  ==========  ============  ======================
Reference              Taps      Code k      Span          Select pins
=====================  ========  ==========  ============  ======================
vref0, vref2, vref4    4 to 35   tap 4 + k   0.438 to      active high, one-hot
                                             0.733 vdd
vref1, vref3, vref5    32 to 63  tap 32 + k  0.705 to      active low, one-cold
                                             1.000 vdd
=====================  ========  ==========  ============  ======================

Reference ``vref(2p+j)`` is the threshold j (0 lower, 1 upper) of class p
(previous trit p). For a lower reference, pin ``selG_k`` is driven to ``vdd``
to put code k on ``vrefG`` and the other 31 pins are held low. For an upper
reference, pin ``selG_k`` is driven low and the other 31 pins are held at
``vdd``.

Every tap switch is sized to about 2.5 kohm at its own tap at
ss_0p665v_105c, the weakest corner, and every switch conducts less
resistance at typical and fast. The six selectors hold 192 transistors
against a ceiling of 300.

==============  ===============  =========  =============  =================
Selector        Device           Fins       Gate drive at  On resistance at
                                            ss, own tap    ss, own tap
==============  ===============  =========  =============  =================
lower, tap 4    ``nmos_slvt``    5          0.37 V         2.2 kohm
lower, tap 20   ``nmos_slvt``    8          0.27 V         2.3 kohm
lower, tap 35   ``nmos_slvt``    24         0.18 V         2.4 kohm
upper, tap 32   ``pmos_rvt``     9          0.47 V         2.4 kohm
upper, tap 63   ``pmos_rvt``     6          0.67 V         2.1 kohm
==============  ===============  =========  =============  =================

The fin count of the lower switches rises from 5 to 24 with the tap, because
an NMOS at tap 35 is only about 30 mV above its threshold. The upper switches
are rvt because slvt and lvt PMOS leak enough from the taps near ``vdd`` at
105 C to move the references by 3.4 and 0.8 mV. The netlist gives the fin
count and the reason of every switch. Each reference is decoupled by 1 pF in
all: 0.2 pF at the ladder (``0.2p*cscale``) and 0.4 pF inside each of its two
slicers, on the ``ref`` pin. The slicer's share supplies the charge of each
clock edge at the gate, so that this current does not flow through the route
from the ladder to the slicer.

When all six codes change together, the charge of the six capacitors flows
through the string, whose Thevenin resistance of 1.5 to 1.9 kohm sets most of
the settling time. The down step from code 31 to 0 is the slowest. The
sequencer waits 114 ns after a tap-code change.

Results
-------

Three testbenches measure the block, each a schematic simulation (ngspice on
the transistor netlists), run through ``signoff sim`` at each corner.

``ladder`` sets the codes vref0 = 0, vref1 = 31, vref2 = 31, vref3 = 22,
vref4 = 16 and vref5 = 0, and loads vref0 and vref3 with two clocked slicers
each, one on each phase, as in the lane. The pad of each pair sits 25 mV on
either side of its reference on alternate UIs, so the ck slicer always
decides one way and the ckb slicer the other. Each loaded reference reaches
its slicer gates through a route of 30 ohm and 0.15 fF (about 1 um of signal
wire), scaled by ``rscale``, ``wire_scale`` and ``cscale``. ``kick_mv`` is the
largest departure of either reference at the slicer gates from its quiet
value at a decision instant after the first two clock periods, and
``kick_ladder_mv`` is the same at the ladder's pins.

``ladder_taps`` sweeps one code over all six selectors, 32 operating points
with two slicers on each reference (ck slicers latched, ckb slicers in reset),
and prints the worst error from the ideal tap over all 192 selections.

``ladder_settle`` steps all six selectors from code 0 to 31 and, 100 ns
later, back to 0. It samples each reference every UI and prints the time
after which it stays within 1 mV of the operating point of its new code. A
reference still outside that band 100 ns after its step prints no figure, so
the row fails. The slicers load each reference with their gates, with the
clocks held low, because the transient fails at maximum steps above 3 ps with
clocked slicers and would cost about 25 CPU minutes. Their kickback is the
ripple that ``kick_mv`` measures.

The figures are schematic, from ``make wire2x`` of 2026-12-20 at nominal
loads (the wire loads page has the doubled ones).

=============================  =======  ===========  ==========  ==========
Figure                         Ideal    tt 0.70 V    ss 0.665 V  ff 0.735 V
=============================  =======  ===========  ==========  ==========
ladder_ua (max 150)                     93.3         73.9        122.5
vref0_code0_frac               0.4381   0.4381       0.4382      0.4381
vref2_code31_frac              0.7333   0.7333       0.7335      0.7333
vref4_code16_frac              0.5905   0.5905       0.5906      0.5905
vref5_code0_frac               0.7048   0.7048       0.7049      0.7048
vref3_code22_frac              0.9143   0.9143       0.9143      0.9143
vref1_code31_frac              1.0000   1.0000       0.9998      1.0000
step_mv                                 6.67         6.33        7.00
kick_mv (max 2)                         0.75         0.53        1.10
tap_error_mv (max 1)                    0.004        0.207       0.006
settle_lower_ns                         53.0         78.2        33.7
settle_upper_ns                         51.5         76.4        32.7
settle_ns (max 100)                     53.0         78.2        33.7
=============================  =======  ===========  ==========  ==========

At ss_0p665v_105c the tap error comes from the leakage of the off switches
into the string (0.21 mV in the lower group, 0.13 mV in the upper). Typical
and fast stay under 10 uV. The largest step is 0.6 x ``vdd`` / 63, which is
7.0 mV at the fast corner's 0.735 V supply.
