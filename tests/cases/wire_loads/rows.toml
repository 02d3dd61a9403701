# Rows for tests/test_wire_loads.py, written by hand

[[spec]]
name = "write_errors"
figure = "mux4.tx_trit_errors"
max = 0

[[spec]]
name = "eye_wire2x"
figure = "lane.read_eye_mv"
min = 60
unit = "mV"
corners = ["ss_0p665v_105c"]
at = { wire_scale = 2.0 }
stretch = true

[[spec]]
name = "setup_hot"
figure = "mux4.setup_ui"
min = 0.25
at = { temp = 105 }

[[spec]]
name = "write_errors_wire2x"
figure = "mux4.tx_trit_errors"
max = 0
corners = ["ss_0p665v_105c"]
at = { wire_scale = 2.0 }

[[spec]]
name = "step_loads"
figure = "delay.step_ps"
max = 3
at = { wire_scale = [1.0, 2.0], vdd = 0.7 }
stretch = true
