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
t_resolve_ps (limit 35)     17.0         22.9            13.3
t_resolve_low_ps            14.5         20.0            11.1
slicer_uw                   13.6         12.2            16.8
==========================  ===========  ==============  ============

Each slicer output carries a 0.15 fF wire and the clock a 1 fF wire, scaled by
``wire_scale``. The figures above are from ``make wire2x`` of 2026-12-20 at
nominal loads. With wire loads doubled the same deck gave ``t_resolve_ps`` =
19.3, 26.8 and 14.6 at tt, ss and ff.

Twelve slicers use about 0.16 mW at the typical corner, against a budget of
1.0 mW.

Offset
------

The untrimmed offset is measured by the mismatch testbench (``mismatch``),
which runs ``scripts/mismatch.py`` at each corner. Seeds 1 to 64 of numpy's
``default_rng`` each draw one threshold shift for ``N2`` (the ``in`` device)
and one for ``N3`` (the ``ref`` device), with a sigma of
10 mV / sqrt(nfin) = 2.04 mV at 24 fins. The script reads the fin count from
the netlist, so a resized pair gets its own sigma. The shifts enter through
the subcircuit parameters ``dvt_in`` and ``dvt_ref``, which set ``delvtrand``
on the two devices and are 0 everywhere else.

The offset is defined as in the model: the slicer decides high when
v(in) > v(ref) + offset. A positive ``delvtrand`` lowers the threshold of an
NMOS device, so a positive ``dvt_in`` strengthens ``N2`` and gives a negative
offset. Over the 64 seeds at the typical corner the offset follows
``dvt_ref - dvt_in`` with a slope of 1.00, plus a systematic part of +0.31 mV
at the low reference and +0.42 mV at the high one.

Six slicers share one ``rx_select`` as in the lane, each on its own input
pair, with the previous trit at 0. Each slicer sees its pad through 20 ohm
(the DRAM source against the termination) with 200 fF, and its reference
through 1 kohm with the 1 pF decoupling of the ladder. The clock is a
5.6 GHz source with 20 ps edges through 50 ohm, and each slicer output carries
a wire load of 0.15 fF scaled by ``wire_scale``. For each seed the input
difference is bisected over +-25.6 mV in 10 steps, so the offset is known to
0.05 mV. A trial is the first decision after reset, read from the sign of
``xn - xp`` 90 ps after the clock's mid-crossing. A probe at the typical corner that
took the decision at the third edge of a 5.6 GHz burst instead moved the offset
of one seed by 0.025 mV. The six slicers take the next six seeds by
``alter``, so the 128 searches of a corner run in one ngspice process.

The search runs with the reference at 0.45 and at 0.95 of ``vdd``, the ends
of the range that the references use. ``offset_3sigma_mv`` is the magnitude
of the mean plus three sigma of the 64 offsets (sigma with n - 1), at the
worse of the two levels. The mismatch testbench also prints the mean, the
sigma, the worst seed and its offset, and writes every seed's shifts and
offsets to ``offsets.csv`` in its run folder. These are schematic
simulations from ``signoff sim`` of the ``mismatch`` bench.

=====================  ===========  ===========  ==========  ===========  =============
Corner                 3 sigma, mV  Mean, mV     Sigma, mV   Worst seed   CPU s
=====================  ===========  ===========  ==========  ===========  =============
tt_0p70v_25c           8.99         0.45         2.85        13, -9.63    217
ss_0p665v_105c         8.95         0.41         2.85        13, -9.63    275
ff_0p735v_0c           8.98         0.45         2.84        13, -9.63    219
ss, ``wire_scale`` 2   8.89         0.37         2.84        13, -9.68    288
=====================  ===========  ===========  ==========  ===========  =============

The limit is 12 mV at 3 sigma at every corner. The figures are set by the
input pair alone, which is why they barely move between corners. The worse
level was 0.95 of ``vdd`` in every run, by 0.07 to 0.12 mV. Doubled wire
loads lowered the figure by 0.04 to 0.05 mV at every corner. The spread of the
64-seed estimate itself is about 9 %, which the 3 mV of margin covers.

Sampling instant
----------------

The block characterisation of the model takes the slicer's effective
sampling instant (``aperture_ps``) from ``aperture()`` in
``scripts/slicer.py``. An input step of 40 mV in 10 ps crosses the reference
at 0.55, 0.75 and 0.90 of ``vdd``, once rising and once falling, on the
testbench above with the clock through 50 ohm with 20 ps edges. The timing of
the step is bisected until the decision flips (to about 0.05 ps). The instant is the
time at which ``v(in)`` crosses ``v(ref)`` at the slicer pins in that run,
after the rising mid-crossing of ``ck`` at the slicer, and the figure is the
mean over the six steps.

=====================  ==============
Corner                 Instant, ps
=====================  ==============
tt_0p70v_25c           2.59
ss_0p665v_105c         3.47
ff_0p735v_0c           1.50
=====================  ==============

At the typical corner the instant runs from 3.28 ps at 0.55 of ``vdd`` to
1.98 ps at 0.90, and the rising and falling steps agreed within 0.07 ps.
Each search took 22 to 26 CPU s. These are schematic simulations, run with
ngspice on the header and netlist of each corner's ``mismatch`` run.

The same script gives the model its slicer offsets: ``offsets()`` runs the
offset search for the seeds and reference levels that the caller states, one
seed for each slicer.
