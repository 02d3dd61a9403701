RTL and cosimulation notes
==========================

These are the traps of ``lane_slice`` under ngspice 45 d_cosim with
Icarus 13, each with its cause and the fix in place. All but the reset hazard
were seen in runs here.

No ``=`` in a d_cosim string parameter
--------------------------------------

A plusarg such as ``"+tx_trits=tx_trits.txt"`` in ``sim_args`` stops
ngspice with ``Undefined parameter [tx_trits.txt]``. The netlist parser
treats the ``=`` as a parameter assignment even inside quotes, and neither
single quotes nor a backslash help. ``lane_slice`` reads its plusargs with
``+`` as separator (``+tx_trits+PATH``), which passes unchanged to
``$value$plusargs``.

An Icarus ``$fatal`` does not stop ngspice
------------------------------------------

When the Verilog calls ``$fatal`` (a missing trit file, for example), Icarus
prints ``FATAL`` and stops, but ngspice runs to the end and exits with 0. The
d_cosim outputs then hold their last value. A script that runs the lane must
search the ngspice output for ``FATAL`` and fail on it, as
``tests/test_cosim.py`` does.

Vectors wider than 32 bits hang ngspice
---------------------------------------

The Icarus shim keeps each port's value in a 32-bit word. In a trial with a
40-bit output vector ngspice hung in its first time step, while the same
deck with a 32-bit vector ran. Keep every d_cosim port at 32 bits or less.
``lane_slice`` has an 18-bit input and a 17-bit output, so a wrapper for
more than one pin needs more ports or a second instance.

Outputs are low at the operating point
--------------------------------------

d_cosim outputs are at logic 0 during the DC operating point and take the
Verilog values only after the first step plus the d_cosim delay. With 15 ps
dac_bridge edges, ``tx_d`` and ``term_en_n`` are at 0 V at time zero and
reach the supply about 17 ps later, so the driver pull-downs and the
termination are both on for that time. This is not fixed in the wrapper.
Start the lane deck's write clock late enough for the pad to settle from
it before the first tx_ck1g4 edge.

Reset at time zero
------------------

A variable initialised in its declaration gives no event, so an
asynchronous reset written as ``logic rst_n = 1'b0`` is never seen and the
flops stay unknown until the first clock edge. ``lane_slice`` starts
``rst_n`` high, drops it after a ``#0`` so that every flop already waits
on it, and raises it again 1 ps later, before the first clock edge.

Clock bridges
-------------

An adc_bridge with ``in_low`` below ``in_high`` passes each clock edge
through an unknown state, and the Verilog ``posedge`` fires twice. All
bridges in the cosimulation deck have ``in_low`` equal to ``in_high`` at
half the supply, and ``rise_delay`` and ``fall_delay`` set to 1 ps, because
XSPICE bridges default to 1 ns.
