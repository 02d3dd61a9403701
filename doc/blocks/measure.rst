Lane measurements
=================

The figures of the transistor lane run are taken by ``scripts/measure.py``
from the waveforms that ngspice writes with ``wrdata``. The corner script
reads the waveform file, decides the written trits at the far pad, aligns
both bursts with the trits that were sent, and then measures the read eye at
the slicer input and the energy of each path. Every function raises
``MeasureError`` (a ``ValueError``) when its input is missing, empty,
truncated, non-numeric or out of order, so a broken run can never produce a
figure.

Inputs are in seconds and volts. One UI is 1/11.2 GHz (89.2857 ps).

Functions
---------

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Call
     - Returns
   * - ``read_wrdata(path, names, t_end=None)``
     - ``(time, {name: values})`` as numpy arrays, keyed by the names you
       pass
   * - ``energy_pj_per_bit(time, voltage, current, t_start, t_stop, bits=198)``
     - energy delivered by one supply source, in pJ per data bit
   * - ``decide_trits(time, v, instants, thresholds)``
     - integer array of trits, one for each instant
   * - ``crossings(time, v, level, rising=True)``
     - array of crossing times in seconds
   * - ``align_and_compare(sent, received, window)``
     - ``(errors, compared, offset)``
   * - ``read_eye(time, v, instants, trits, refs, phase, ui=UI, step=0.25e-12)``
     - ``ReadEye`` with ``height_mv``, ``width_ui``, ``height_worst``,
       ``width_worst`` and ``table``
   * - ``format_eye_table(eye)``
     - the per-threshold table as text for the run log

``height_worst`` and ``width_worst`` are ``(phase, previous, threshold)``
tuples. ``table`` holds one ``ThresholdEye`` row for each phase and each of
the six thresholds, with the reference, the sample count of each class, the
height, the width and the two margins at the sampling instant. A threshold
without samples on one side has ``None`` in its figures.

Definitions
-----------

.. list-table::
   :header-rows: 1
   :widths: 18 8 74

   * - Figure
     - Unit
     - Definition
   * - ``read_eye_mv``
     - mV
     - For each clock phase and each threshold ``refs[2p + j]``, the read
       trits whose previous sent trit is ``p`` are split into a class above
       (trit greater than ``j``) and a class below. The height is twice the
       smaller of the least distance of the class above over the reference
       and the least distance of the class below under it, taken at the
       trained sampling instants. The figure is the least height over the
       thresholds and phases that have both classes. A closed eye gives a
       negative height, which is reported unclipped.
   * - ``read_eye_ui``
     - UI
     - For the same classes, the span of time offsets around the sampling
       instants over which both distances stay positive, contiguous through
       zero offset. Offsets are scanned over plus and minus one UI in
       0.25 ps steps, and each edge is placed by linear interpolation
       between the last open and the first closed step. The figure is the
       least width over the thresholds and phases, taken independently of
       the height.
   * - ``read_pj_per_bit``, ``write_pj_per_bit``
     - pJ
     - Minus the integral of v times i of each supply source of the path
       over the burst, divided by 198 data bits (126 trits of 11B7T), summed
       over the sources of that path. The current is the ngspice branch
       current, which is negative while the source delivers power. Both
       waveforms are taken as piecewise linear between samples and their
       product is integrated exactly.
   * - ``trit_errors``, ``trits_checked``
     - trits
     - The latency of the received stream is the offset within the bounded
       window that gives the fewest mismatches over the whole sent burst.
       ``compared`` is always the length of the sent burst.

Using the functions
-------------------

Write the waveform file with ``set wr_singlescale`` and ``set wr_vecnames``
in the control block. The reader also accepts the paired layout that
ngspice writes without ``wr_singlescale``, as long as every time column
agrees. Names are matched in lower case, as ngspice writes them. Pass
``t_end`` to reject a run that stopped early, because ngspice can abort a
transient and still exit with status 0.

``decide_trits`` returns 2 above the upper threshold, 1 above the lower
threshold up to the upper one, and 0 otherwise. The lane uses it as the
bench DRAM's write receiver at the far pad with mid-level thresholds.

In ``read_eye`` the first trit only supplies the previous trit of the
second, so you should pass the last preamble trit ahead of the read burst.
The waveform must cover every instant by at least one UI on each side.

``align_and_compare`` compares ``received[n + offset]`` with ``sent[n]``
and tries every offset in ``[lo, hi]`` at which the received stream covers
the whole burst. The lowest offset wins a tie.

Failures
--------

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Function
     - Raises on
   * - ``read_wrdata``
     - a missing or empty file, no ``time`` header, a vector that is not in
       the header, fewer than two data rows, a row with too few fields, a
       non-numeric or non-finite value, time that does not increase,
       disagreeing time columns, a file that ends before ``t_end``
   * - ``energy_pj_per_bit``
     - a window that is reversed or leaves the data, a bit count that is not
       a positive integer, a source that absorbs net energy over the window
   * - ``decide_trits``, ``crossings``
     - thresholds that are not an increasing pair, instants outside the
       waveform or out of order, no crossing in the direction asked for
   * - ``align_and_compare``
     - an empty or non-integer stream, a reversed window, no offset in the
       window at which the received stream covers the burst
   * - ``read_eye``
     - unequal lengths, trits outside 0 to 2, phases outside 0 and 1, fewer
       than or more than six references, instants within one UI of the waveform ends, no
       threshold with samples on both sides

Every function also raises on time that does not increase and on
non-finite samples.

Tests
-----

``tests/test_measure.py`` holds each figure to a signal with a known answer.
Run it with ``python -m pytest -s tests/test_measure.py`` to see its
progress. The synthetic read burst is piecewise linear through trit centres
at 0.40 V plus 0.12 V a trit level plus 0.03 V for each level of the
previous trit (h1/h0 = 0.25), with the references mid-way between the class
levels, so every threshold has a height of 120 mV.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Test
     - What it holds
   * - ``test_read_wrdata_single_scale``, ``test_read_wrdata_paired_and_case``
     - values and names of both layouts
   * - ``test_read_wrdata_rejects``
     - each failure case, from the small files in ``tests/cases/measure``
   * - ``test_read_wrdata_from_ngspice``
     - ngspice runs ``tests/cases/measure/pwl_probe.cir``. The file is read
       back, three PWL levels decide as 0, 1 and 2, and a 0.7 V source into
       350 ohm gives 0.7 pJ per bit over 2 ns and 4 bits
   * - ``test_energy_constant_current``
     - 0.7 V at 2 mA for 10 ns over 198 bits is 0.0707 pJ per bit
   * - ``test_energy_window_between_samples``, ``test_energy_product_of_ramps``
     - window edges between samples, and a ramp times a ramp, against the
       closed-form integrals
   * - ``test_energy_rejects``
     - absorbing source, windows outside the data, bad bit counts, garbled
       waveforms
   * - ``test_decide_trits_levels_and_edges``, ``test_decide_trits_rejects``
     - the pad levels decide as sent, interpolated samples between levels,
       swapped or equal thresholds raise
   * - ``test_crossings_rising_and_falling``, ``test_crossings_rejects``
     - edge times of a 20 ps clock at half and a quarter of the swing
   * - ``test_align_finds_latency_and_counts_errors``,
       ``test_align_stays_in_window``, ``test_align_rejects``
     - latency 5 with three flipped trits gives (3, 126, 5), a window that
       misses the latency, a short or empty read raises
   * - ``test_read_eye_centred_refs``
     - 120 mV on all twelve rows, and each width against the crossing
       solved on each straight segment
   * - ``test_read_eye_hand_width``
     - the pattern 1 0 1 2 gives a width of 0.4 + 2/3 UI on the two
       thresholds of class 1, and no eye elsewhere
   * - ``test_read_eye_width_stops_at_first_closure``
     - a narrow dip under the reference ends the width at 0.0968 UI on
       that side, even though the eye opens again after it
   * - ``test_read_eye_worst_threshold``
     - a 35 mV reference shift on the first and on the last threshold sets
       both figures there (50 mV)
   * - ``test_read_eye_worst_phase``
     - a level shift of one phase larger than the other, in both orders,
       sets the worst phase (102 mV)
   * - ``test_read_eye_closed_is_negative``
     - a reference moved 80 mV gives -40 mV and zero width
   * - ``test_read_eye_skips_one_sided_thresholds``, ``test_read_eye_rejects``
     - one-sided thresholds are listed without an eye, and a burst with no
       two-sided threshold raises
