rx_slicer
=========

``rx_slicer`` is a StrongARM comparator with an inverter on each
regenerative node. Twelve copies sample the pad, six on ``ck`` and six on
``ckb``, and slicer (p, j) of either phase compares the pad with
``vref(2p+j)``.

Design
------

The input pair is two 24-fin ``nmos_slvt`` devices on a 16-fin ``nmos_lvt``
tail. The fin count sets the untrimmed offset (10 mV / sqrt 24 for each
device, 8.7 mV at 3 sigma for the pair). The slvt flavour keeps the pair in
strong inversion down to the lowest reference the ladder gives (0.29 V at the
slow corner). The regenerative pair is 6-fin NMOS and 4-fin PMOS. Four PMOS
switches return both regenerative nodes and both drain nodes to ``vdd`` while
``ck`` is low, so no decision leaves memory in the next one. The output
inverters (4-fin PMOS, 2-fin NMOS) drive one stack gate of ``rx_select`` each,
so ``outp`` and ``outn`` carry equal loads. The block holds 15 transistors.

======  =========  ===================================================
Port    Direction  Function
======  =========  ===================================================
in      input      pad
ref     input      threshold from ``rx_ladder``
ck      input      sampling clock, evaluates while high
outp    output     high when ``in`` > ``ref`` after ``ck`` rises
outn    output     high when ``in`` < ``ref`` after ``ck`` rises
vdd     supply
vss     ground
======  =========  ===================================================

Timing
------

While ``ck`` is low the slicer is in reset and both outputs are low. After
``ck`` rises exactly one output goes to ``vdd``, ``outp`` when ``in`` is above
``ref`` and ``outn`` otherwise, and it holds until ``ck`` falls. The outputs
are therefore return-to-zero, which is what the set and reset stacks of
``rx_select`` expect. After ``ck`` falls both outputs are back below 10 % of
``vdd`` within the ``t_reset_ps`` printed by the select bench.

Results
-------

The slicer testbench (``slicer``) drives the pad 10 mV above and 10 mV below
the reference at the middle of the upper sub-eye (0.875 of ``vdd``), with the
clock through 50 ohm with 20 ps edges at 5.6 GHz. Each slicer is loaded by the
class-2 upper-threshold inputs of an ``rx_select``. A third slicer is placed
10 mV below the reference in the lower sub-eye (0.59 of ``vdd``). Times run
from ``ck`` at half supply to the winning output at 90 % of ``vdd``. These are
schematic simulations.

==========================  ===========  ==============  ============
Figure                      tt 0.70 V    ss 0.665 V      ff 0.735 V
==========================  ===========  ==============  ============
t_resolve_ps (limit 35)     15.7         20.5            12.5
t_resolve_low_ps            13.2         17.6            10.3
slicer_uw                   13.2         11.8            16.4
==========================  ===========  ==============  ============

With wire loads doubled (``wire_scale`` = 2) at the slow corner, the same deck
gave ``t_resolve_ps`` = 22.1 and ``t_resolve_low_ps`` = 19.5. That run was made
with ngspice on the signoff deck, with the parameter edited, because the
testbench does not take ``wire_scale`` from signoff.

Twelve slicers use about 0.16 mW at the typical corner, against a budget of
1.0 mW. The offset is measured by the mismatch bench, which is not part of
this block.
