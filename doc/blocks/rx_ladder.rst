rx_ladder
=========

``rx_ladder`` gives the six DFE thresholds. A resistor string from ``vss`` to
``vdd`` holds 64 taps, tap n at (0.40 + 0.60 n/63) of ``vdd``, and six
one-hot selectors of 32 taps each connect one tap to each reference. The
references are ratiometric, so a code gives the same fraction of ``vdd`` at
every corner and the thresholds are always trained.

Design
------

The string is a 3 kohm bottom resistor and 63 steps of 71.43 ohm, 7.5 kohm in
all (scaled by ``rscale``). It draws 93 uA at the typical corner and 122 uA
at the fast one, below the 150 uA ceiling, and uses 65 uW at typical. Tap 63
is ``vdd`` itself.

=====================  ========  ==========  =====================
Reference              Taps      Code k      Span (of ``vdd``)
=====================  ========  ==========  =====================
vref0, vref2, vref4    4 to 35   tap 4 + k   0.438 to 0.733
vref1, vref3, vref5    32 to 63  tap 32 + k  0.705 to 1.000
=====================  ========  ==========  =====================

Reference ``vref(2p+j)`` is the threshold j (0 lower, 1 upper) of class p
(previous trit p). Select pin ``selG_k`` is asserted (tied to ``vdd``) to put
code k on ``vrefG``, and exactly one pin of each selector must be asserted.
The lower group was moved up four taps so that it reaches the lower threshold
after a trit 2 at the fast corner.

Every switch is a 2-fin ``nmos_slvt`` gated directly by its select pin. The
pins are active high and there are no spare devices for per-tap inverters
(the six selectors hold 192 transistors against a ceiling of 300), so a PMOS
or transmission gate was not used. A reference draws no DC current because it
only feeds slicer gates, so the on switch settles it to its tap even where
the switch is in weak inversion. That happens above about 0.55 V (tap 41 and
up at typical), where the switch is hundreds of kohm or more. There, each
reference relies on its 1 pF decoupling capacitor (``1p*cscale``) to absorb
the slicer kickback, and the slow recovery of the switch sets how quickly a
new code settles (microseconds at the top taps). The lane ties its codes
statically, so it sees only the DC value.

Results
-------

The ladder testbench (``ladder``) sets the codes vref0 = 0, vref1 = 31,
vref2 = 31, vref3 = 22, vref4 = 16 and vref5 = 0, and loads vref0 and vref3
with two slicers each, one on each clock phase, as in the lane. The pad of
each pair sits 25 mV on either side of its reference on alternate UIs, so the
ck slicer always decides one way and the ckb slicer the other, which is the
worst case for a one-sided kickback. ``kick_mv`` is the largest departure of
either loaded reference from its quiet value at a decision instant after the
first two clock periods. These are schematic simulations.

=====================  =======  ===========  ==========  ==========
Figure                 Ideal    tt 0.70 V    ss 0.665 V  ff 0.735 V
=====================  =======  ===========  ==========  ==========
ladder_ua (max 150)             93.3         73.9        122.5
vref0_code0_frac       0.4381   0.4381       0.4381      0.4381
vref2_code31_frac      0.7333   0.7333       0.7333      0.7333
vref4_code16_frac      0.5905   0.5905       0.5905      0.5905
vref5_code0_frac       0.7048   0.7048       0.7048      0.7048
vref3_code22_frac      0.9143   0.9137       0.9141      0.9133
vref1_code31_frac      1.0000   0.9932       0.9990      0.9854
step_mv                         6.67         6.33        7.00
kick_mv (max 2)                 0.86         0.57        1.39
=====================  =======  ===========  ==========  ==========

Codes up to tap 54 (upper code 22) land within 0.8 mV of their tap. That
covers the upper threshold after a trit 2 at every corner for h1/h0 = 0.16
(0.88 to 0.91 of ``vdd``, from the thresholds of the select testbench). Above that,
leakage of the 31 off switches against the weakly conducting on switch pulls
the reference down. At upper code 31 the error is 4.8 mV at typical and
10.7 mV at the fast corner, so the top few codes are less accurate than one
step. Only the blind level search reaches them. The largest step is
0.6 x ``vdd`` / 63, which is 7.0 mV at the fast corner's 0.735 V supply.
