# saddle-trit build and test targets

PYTHON   ?= .venv/bin/python
IVERILOG ?= iverilog
BUILD    ?= build

.PHONY: test vvp test-code test-cosim

# All tests

test: test-code

# RTL lane and cosimulation

LANE_SLICE_SOURCES = tb/lane_slice.sv rtl/ser32to8.sv rtl/des8to32.sv

vvp: $(BUILD)/lane_slice.vvp

$(BUILD)/lane_slice.vvp: $(LANE_SLICE_SOURCES)
	@mkdir -p $(BUILD)
	$(IVERILOG) -g2012 -o $@ $(LANE_SLICE_SOURCES)

test-cosim:
	$(PYTHON) -m pytest -v -s tests/test_cosim.py

# Code model

test-code:
	$(PYTHON) -m pytest -v -s tests/test_code11b7t.py tests/test_cosim.py
