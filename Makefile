# saddle-trit build and test targets

PYTHON   ?= .venv/bin/python
IVERILOG ?= iverilog
BUILD    ?= build
CORNER   ?= tt_0p70v_25c

.PHONY: all test lane bench channel figures vvp test-code test-cosim

all: vvp

# All tests

test: vvp
	$(PYTHON) -m pytest -v -s -p no:cacheprovider tests

# Lane and benches through signoff

lane:
	signoff sim signoff/saddle_trit.toml lane --corner $(CORNER)

bench:
	signoff sim signoff/saddle_trit.toml $(BENCH) --corner $(CORNER)

# Channel model, regenerated

channel:
	$(PYTHON) channel/build.py
	$(PYTHON) channel/plot_loss.py

# RTL lane and cosimulation

LANE_SLICE_SOURCES = tb/lane_slice.sv rtl/ser32to8.sv rtl/des8to32.sv

vvp: $(BUILD)/lane_slice.vvp

$(BUILD)/lane_slice.vvp: $(LANE_SLICE_SOURCES)
	@mkdir -p $(BUILD)
	$(IVERILOG) -g2012 -o $@ $(LANE_SLICE_SOURCES)

test-cosim:
	$(PYTHON) -m pytest -v -s -p no:cacheprovider tests/test_cosim.py

# Code model

test-code:
	$(PYTHON) -m pytest -v -s -p no:cacheprovider tests/test_code11b7t.py

# Eye plots from the lane runs of the last signoff run

LANE_RUNS = build/signoff/saddle_trit/spec/lane

figures:
	$(PYTHON) scripts/plot_lane.py $(LANE_RUNS)/tt_0p70v_25c
	$(PYTHON) scripts/plot_lane.py $(LANE_RUNS)/ss_0p665v_105c --eyes read
