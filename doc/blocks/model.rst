Model
=====

The model describes the read path of one pin from a corner's block
parameters. It builds the pulse response of the bench DRAM source through the
channel into our pad, and from it three things: a front end that stands in for
the slicers and selecting latches in the logic bench, the PAM3 statistical eye
of the one-tap loop-unrolled DFE with its error estimates, and a replay of the
lane's own read burst for the agreement rows. Every figure it gives is a model
figure. Every rate is an estimate that assumes 2 mV rms of Gaussian noise at
the slicer input and 1 ps rms of Gaussian random jitter on the sampling
instant, unless other values are named beside it.

====================  =========================================================
Module                Contents
====================  =========================================================
model/parameters.py   ``BlockParameters``, one corner's parameters, and JSON
model/pulse.py        pulse response at our pad, settled levels, pad waveform
model/frontend.py     ``FrontEnd``, trit-by-trit decisions for the logic bench
model/stateye.py      statistical eye, SER, BER, error propagation ``a``
model/replay.py       ``replay_eye``, the lane's read eye rebuilt by the model
====================  =========================================================

Parameters
----------

``BlockParameters`` holds one corner. Measured sets are generated into
``tests/cases/model/<corner>.json`` from transistor runs, and each field's
``sources`` entry names the run that made it. ``BlockParameters.from_json``
reads a file or JSON text and raises ``ValueError`` naming the field when a
field is missing, unknown or not a valid value (a wrong list length, a string,
NaN, a negative resistance).

Until measured sets exist you can use ``BlockParameters.nominal(corner)``, which
takes vdd, temperature and scales from the corner table of the locked limits
and fills the rest with ideal values. Its ``sources`` say "nominal, not
measured".

=================================  ========  ===================================================
Field                              Unit      Nominal value
=================================  ========  ===================================================
term_ohms                          ohm       40 x rscale
pad_farads                         F         0 (beyond the channel's own 200 fF)
tap_volts                          V, 64     (0.40 + 0.60 n / 63) vdd
delay_ps                           ps, 144   60 + 1.7 (8 coarse + fine), index 9 coarse + fine
ckb_skew_ps                        ps        0
slicer_offsets_mv                  mV, 12    0, index 6 phase + r
aperture_ps                        ps        10
driver_levels_v                    V, 3      vdd/2, 3 vdd/4, vdd
driver_rise_ps, driver_fall_ps     ps        25
=================================  ========  ===================================================

Pulse response
--------------

The bench DRAM is a Thevenin source of 40 ohm (not scaled by rscale) with
levels 0, vdd/2 and vdd and 25 ps linear edges. The load at our pad is
``term_ohms`` in parallel with ``pad_farads``. ``pulse_response(params)``
computes the pad voltage ``p(t)`` for a 1 V source pulse of one UI, from the
start of its first edge, with ``channel.model.transfer(source="b",
r_source=40)`` and the load on the channel's frequency grid, on a grid of
UI/256 over 512 UI. The skin loss gives a long tail: the cursors beyond 64 UI
still hold 1.7 % of the step, so nothing shorter is kept.

Because the termination pulls to VDDQ, the pad is superposed on the source's
swing below vdd:

.. math::

   v(t) = v_{dd} + \sum_k (a_k - 2) \frac{v_{dd}}{2} \, p(t - k\,UI)

for trits ``a_k`` sent one a UI. The settled levels are
``vdd + (a - 2) vdd/2 H(0)``. They differ from those of ``read_levels`` in
``scripts/corner.py`` by the channel's series resistance (1.4 ohm), 5.9 mV at
trit 0 at typical.

``extra_loss_db`` multiplies the path by a first-order low-pass
``1 / (1 + j f / f_c)`` with no loss at DC and the given loss at 5.6 GHz
(``f_c = 5.6 GHz / sqrt(10^(L/10) - 1)``, 0.56 GHz at 20 dB). At 20 dB the
main cursor falls to a quarter and the noiseless eye is closed at every
sampling time, which gives the logic bench a channel too lossy to train.

Front end
---------

``FrontEnd(params, phase_ps, seed, noise_mv=2.0, jitter_ps=1.0,
extra_loss_db=0.0)`` decides trits for the logic bench. You call
``decide(trits, delay_code, vref_volts)`` once a core cycle with the 32 trits
that the bench DRAM sends, the current delay code and the six references in
volts. It returns one decision a trit: 0, 1, 2, or 9 for the illegal pair 10.

Slot k is sampled ``phase_ps + delay_ps[code] + aperture_ps`` after the start
of trit k's DRAM edge, plus ``ckb_skew_ps`` on odd slots, by clock phase
k mod 2. Each slot draws its own jitter and noise from
``numpy.random.default_rng(seed)``. The six slicers of the slot's phase
decide high when the sample exceeds their reference plus their offset. The
selecting latch then takes the pair of the class named by the other phase's
decision of slot k - 1. The illegal pair enables classes 0 and 2 together in
``rx_select``, and a set stack wins over a reset stack, so the model ORs the
two enabled slicers of each bit.

A late sampling edge can see trits sent after its slot, so decisions leave
``FrontEnd.latency`` trits after their slot (an even count, so every slot
keeps its phase; with nominal parameters it is 4 or 6, by phase_ps). Before
the first call the DRAM idles at trit 2. The pad is superposed over the last
512 trits, with jitter applied to the last 64. 10,000 calls of 32 trits took
3.9 to 5.5 CPU s in the tests here, with other jobs on the machine.

``eye_centre_ps()`` returns the centre of the noiseless eye modulo one UI, in
ps after the DRAM edge start, for checking trained sampling instants. The eye
is the worst case over all trit patterns of the last 64 UI, about ideal
thresholds fixed at the time of the largest opening. The centre is the middle
of the span over which every threshold stays open. ``ideal_vrefs()`` gives
those thresholds.

Statistical eye
---------------

``stateye.estimate(params, thresholds_v, sample_ps, noise_mv=2.0,
jitter_ps=1.0)`` gives the eye of one operating point. The sampling time is
moved by whole UI onto the main cursor, and phase 1 samples ``ckb_skew_ps``
later. With level-step cursors ``c_j = vdd/2 p(t + j UI)`` the sample of a
trit ``a`` of class ``p`` is

.. math::

   v = m + c_0 (a - 1) + c_1 (p - 1) + \sum_{j \ne 0, 1} (a_j - 1) c_j + n

where ``m`` is the settled level of trit 1. The sum over the other cursors
(the pre-cursors and post-cursors up to 64 UI) is built as an exact
distribution of equiprobable independent trits on a 50 uV grid. Trits older
than 64 UI add their variance to that of the noise ``n``. Jitter averages each
probability over Gaussian instants on a UI/128 grid out to 8 sigma.

=====================  ========================================================
Result                 Definition
=====================  ========================================================
ser                    mean over phases, classes and trits of the probability
                       that a trit crosses a threshold of its own class
d_over_sigma           the d/sigma that equation (2) turns into that SER
snr_db                 equation (1) at that d/sigma
ber_raw                equation (3), SER / log2 3
h1_over_h0             trained tap from the thresholds: half the mean spread of
                       a threshold over classes 0 and 2, over the mean gap of
                       the two thresholds of a class
error_propagation      ``a`` by equation (4) at that tap and d/sigma
ber_estimate           decoded bits lost a data bit,
                       SER / (1 - a) x 1.535 x 7/11
eye_height_mv          twice the smaller distance from a reference plus its
                       offset to the 1e-12 edge of the class above and the
                       class below, worst of six thresholds and two phases
eye_opening_mv         class gap at 1e-12, thresholds aside
eye_width_ui           span about the sampling time over which the worst
                       conditional error of a threshold stays at or below
                       1e-12, worst of thresholds and phases
h0_v                   main cursor, volts between adjacent levels at the pad
channel_h1_over_h0     ``c_1 / c_0`` of the channel at the sampling time
=====================  ========================================================

The equations are those of section III of "Analysis of High Efficiency Coding
Scheme for PAM3 Based Physical Link", for L = 3 and levels at 0 and +-2d:

.. math::

   \mathrm{SNR} = \frac{L^2 - 1}{3} \frac{d^2}{\sigma^2} \quad (1) \qquad
   \mathrm{SER} = \frac{2(L-1)}{L} Q\!\left(\frac{d}{\sigma}\right) \quad (2) \qquad
   \mathrm{BER} = \frac{\mathrm{SER}}{\log_2 L} \quad (3)

.. math::

   a = \frac{L-1}{L}\left[Q\!\left(\frac{(1 + 2 h_1/h_0)\,d}{\sigma}\right)
       + Q\!\left(\frac{(1 - 2 h_1/h_0)\,d}{\sigma}\right)\right] \quad (4)

At ``h1/h0 = 1`` and vanishing noise ``a`` tends to 2/3. The decoded BER
counts, over all 2048 11-bit words, the bits that each single adjacent-level
trit error costs after decoding (1.535 on average, from
``code11b7t.single_trit_errors``). A first error starts a run of
``1 / (1 - a)`` trit errors on average, and a trit carries 11/7 data bits.

The front end and the statistical eye are built separately from the same
pulse response, so a test holds one against the other. At the slow corner with
nominal parameters and 22 mV of noise, the front end counts 5.59e-3 trit errors
over 200,000 random trits (1118 errors), and the statistical eye gives
SER / (1 - a) = 5.54e-3. The test allows 10 %.

Call ``estimate(..., bathtub=True)`` for the bathtub curves over +-1 UI and the
vertical bathtub of the lowest threshold. An estimate takes 0.7 to 1.5 CPU s,
and a bathtub 3 CPU s.

Replay of the lane burst
------------------------

``replay_eye(params, trits, instants_s, refs_v, phases, t_first_edge_s)``
takes the lane's preamble and 126 read trits, the DRAM edge of ``trits[0]``
starting at ``t_first_edge_s``, and one sampling instant and clock phase for
each trit. It rebuilds the pad by superposition on a UI/256 grid with noise,
jitter and offset off, and takes ``measure.read_eye`` over the read trits with
the same references. The preamble only supplies the first read trit's class.
The result is a ``measure.ReadEye``, the quantity that the lane measures on
the transistors, so the model eye agreement compares like with like.

Assumptions
-----------

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - Assumption
     - Where it matters
   * - Trits equiprobable and independent
     - statistical eye (coded PRBS is close to this but not exactly so)
   * - Gaussian noise of 2 mV rms, one value a sample for all slicers
     - every rate, and the front end, which draws one value a slot
   * - Gaussian random jitter of 1 ps rms
     - every rate and the eye width
   * - Linear channel, termination and pad load
     - the pulse response (the transistor termination is not quite linear)
   * - Thresholds and offsets fixed
     - ladder noise and kickback are not modelled
   * - The slicer decides at one instant
     - ``aperture_ps`` stands for the slicer's effective sampling point
   * - Error bursts geometric in ``a``
     - decoded BER

Figures with nominal parameters
-------------------------------

These are model figures from ``BlockParameters.nominal``, so nothing in them
is measured. The thresholds are the ideal ones at the eye centre, on the
nearest ladder taps.

==========  =========  =======  ==========  =========  =========  ========  =========
Corner      Sample     h0       Ladder      Height     Width      a         Decoded
            (ps)       (mV)     codes       at 1e-12   at 1e-12             BER
==========  =========  =======  ==========  =========  =========  ========  =========
tt          323.8      119.5    21 11 24    45.7 mV    0.419 UI   5.6e-26   2.0e-55
                                14 27 17
ss          324.3      124.5    18 9 21     47.6 mV    0.411 UI   4.9e-27   2.5e-57
                                13 24 16
ff          323.1      110.8    25 13 28    41.8 mV    0.449 UI   2.9e-23   7.2e-56
                                16 31 19
==========  =========  =======  ==========  =========  =========  ========  =========

At the fast corner the lower threshold of class 2 needs code 31, the last of
its group.

The figure below was drawn by ``scripts/plot_model.py`` from
``tests/cases/model_tests/ss_nominal.json`` (model, slow corner, nominal
parameters). The left panel shows the worst threshold's error and the SER
against the sampling time, and the right one the vertical bathtub of the
lowest threshold.

.. image:: ../figures/stat_eye_ss.png

Running it
----------

Run the tests (about 16 s)::

   .venv/bin/python -m pytest -v -s -p no:cacheprovider tests/test_model.py

Draw the bathtubs of a parameter file::

   .venv/bin/python scripts/plot_model.py tests/cases/model/ss_0p665v_105c.json out.png

You can give ``--sample-ps`` and ``--thresholds`` (six volts) to draw the eye
at trained values, and ``--label`` to name the run that made the parameters.
