rx_term
=======

``rx_term`` terminates the pad to VDDQ (``vdd``) while the pin reads. It is a
single 1800-fin ``pmos_lvt`` switch at the supply end in series with a
36 ohm leg resistor (``36*rscale``). The switch is placed at the supply end so
that its gate drive is the full supply at every pad level, and at about 4 ohm
it is a tenth of the leg, so the termination stays at 40 ohm across the pad
swing. The resistor follows ``rscale`` and the switch does not, so the total
is a little above 40 x ``rscale`` at the slow corner.

======  =========  ================================================
Port    Direction  Function
======  =========  ================================================
pad     inout      pin
en_n    input      low to terminate, high while writing
vdd     supply     VDDQ
======  =========  ================================================

The block has no ground pin, so its one local-net wire capacitor is tied to
``vdd``. The switch gate is large (1800 fins), so the logic that drives
``en_n`` must switch it during the read preamble, not within a UI.

Results
-------

The select testbench (``select``) prints the termination at the quiet start
of its run, with the pad at the trit-1 level. A DC sweep of the pad from
0.30 V to 0.65 V at the typical corner, run outside the signoff benches, moved
the termination from 40.11 ohm to 39.99 ohm. These are schematic simulations.

==============  ===========  ==============  ============
Figure          tt 0.70 V    ss 0.665 V      ff 0.735 V
==============  ===========  ==============  ============
term_ohm        40.0         49.4            31.8
==============  ===========  ==============  ============

The slow-corner value is 49.4 ohm against 48 ohm for 40 x ``rscale``, because
the switch grows to about 6 ohm at 105 C. The read levels at the pad move with
it, and the trained thresholds absorb the difference.
