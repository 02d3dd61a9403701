Channel design notes
====================

These notes record the problems met while the channel subcircuit was fitted,
with the cause and the fix of each.

Delay removal broke passivity
-----------------------------

The first fit took the bulk delay out of S21 and S12 of the whole channel
and left S11 and S22 as they were, with the delay line at port b. That data
is not passive: its largest singular value was 1.0086 near 260 MHz, because
taking a phase out of the transmission terms alone no longer matches the
reflections. No fit of it passed the passivity test, and scikit-rf's
passivity enforcement gave up after about six minutes.

The fit now leaves S22 at zero. With the delay line behind the fitted port,
S22 only matters for a load on b other than 40 ohm, and the bench DRAM is
40 ohm both ways. The data then has a largest singular value of 0.9916, at DC.

The pads made S11 hard to fit
-----------------------------

With the 200 fF pads inside the fit, |S11| reached 0.85 near 40 GHz and
rippled with the package and far-end echoes. Even 66 poles left an S11 error
of 0.03, and with S22 at zero the 42-pole and 50-pole models were non-passive
between 37 GHz and 125 GHz.

The pads are now plain capacitors in the subcircuit, outside the fit. The
fitted two-port is the channel with the controller pad taken out exactly and
the DRAM pad's transmission divided out, and the DRAM pad's first echo is
subtracted from its S11 because the real pad behind the delay line makes
that echo. The composition is exact, and the fitted data again has a largest
singular value of 0.9916, at DC. 44 poles give 6.0e-3 in S11 and 1.1e-3 in
S21. The fitted two-port passes the Hamiltonian test, and the whole
subcircuit's singular values stay below 1 from DC to 400 GHz.

State scaling in the SPICE subcircuit
-------------------------------------

scikit-rf's own SPICE writer gives each state a 1 F capacitor and a
resistor of one over the pole's real part. For poles near 1e11 rad/s the
resistors are about 1e-11 ohm and the state voltages about 1e-12 V, far below
ngspice's voltage tolerance. ``channel/build.py`` writes the same state
equations with 1 pF capacitors and state voltages scaled by the pole's
magnitude, so every state sits near the port waves and every conductance
lies between about 1 mS and 1 S.

Fit time
--------

On the shared machine one fit of the full 2001-point grid took 30 s to
160 s. The fit now keeps every point below 1 GHz, where the skin branch
bends, and every fourth point above, and stops after 30 iterations. The
whole build takes about 10 s to 35 s, depending on load, which keeps the
regeneration check in ``tests/test_channel.py`` under a minute.
