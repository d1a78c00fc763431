PYTHON_BASE ?= python3
VENV := build/venv
PYTHON := $(VENV)/bin/python
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
JOBS ?= $(shell nproc)

.PHONY: all venv rtl rtl-bench loopbreak layout layout-png tables function crossings crossings-transfer test signoff check plots bench-cpu clean

all: venv rtl layout

# PYTHON ENVIRONMENT
# The kawmon package runs from the project root, where signoff starts its post scripts.
$(PYTHON): requirements.txt pyproject.toml
	$(PYTHON_BASE) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $(PYTHON)

venv: $(PYTHON)

# SEQUENCER FOR D_COSIM
build/rtl/kawmon_seq.vvp: rtl/kawmon_seq.sv rtl/kawmon_seq_cosim.sv
	mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ -s kawmon_seq_cosim $^

rtl: build/rtl/kawmon_seq.vvp

# BROKEN-LOOP DETECTOR COPIES
# For running a stability deck by hand. Under signoff, scripts/stability_bench.py breaks the loop
# in the netlist that signoff supplies.
LOOPBREAK := $(patsubst cells/%.sp,build/loopbreak/%_loopbreak.sp,cells/kawmon_peak_pos.sp cells/kawmon_peak_neg.sp)

build/loopbreak/%_loopbreak.sp: cells/%.sp scripts/loop_break.py
	$(PYTHON_BASE) scripts/loop_break.py $< $@

loopbreak: $(LOOPBREAK)

# FRONT-END LAYOUT
# The GDS is built here and never committed.
LAYOUT_CELLS := kawmon_divider kawmon_peak_pos kawmon_peak_neg
GDS := $(LAYOUT_CELLS:%=build/gds/%.gds)
PYTHON_EXE ?= /opt/eda/bin/python3

$(GDS) &: layout/kawmon_front.py $(PYTHON)
	$(PYTHON) layout/kawmon_front.py build/gds

layout: $(GDS)

# Pictures for doc/ and the README, drawn with the klayout module.
layout-png: layout
	$(PYTHON_EXE) scripts/layout_png.py build/gds doc $(LAYOUT_CELLS)

# SEQUENCER TESTBENCH
# signoff runs this in its own run folder, passed as RTL_BENCH_DIR.
RTL_BENCH_DIR ?= build/rtl_tb
rtl-bench:
	mkdir -p $(RTL_BENCH_DIR)
	iverilog -g2012 -Wall -o $(RTL_BENCH_DIR)/kawmon_seq_tb.vvp -s kawmon_seq_tb rtl/kawmon_seq.sv benches/kawmon_seq_tb.sv
	vvp -n $(RTL_BENCH_DIR)/kawmon_seq_tb.vvp

# SIZING TABLES
tables:
	$(PYTHON_BASE) scripts/sweep_tables.py --corner tt --vdd 1.8
	$(PYTHON_BASE) scripts/sweep_tables.py --corner ss --vdd 1.62
	$(PYTHON_BASE) scripts/sweep_tables.py --corner ff --vdd 1.98

# MAIN JOB
function: all
	signoff sim signoff/kawmon.toml function --corner tt

# CORNER CROSSINGS
# Kept out of signoff/, because CI runs every configuration there.
crossings: all
	$(PYTHON_BASE) scripts/crossings.py

# The transfer benches at slow, cold devices on the high supply, on the extracted front end.
crossings-transfer: all
	$(PYTHON_BASE) scripts/crossings.py --extracted --crossing ss_cold_hv \
		--bench transfer_4v_decay --bench transfer_4v_rect66 --bench transfer_16v_rect66

# TESTS
test: venv
	$(PYTHON) -m pytest -q tests

signoff: all
	@for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run -j $(JOBS) $$config || exit 1; \
	done

check: test signoff
	@echo "== signoff/pending"
	@cat signoff/pending

# RECORDS FROM THE LAST SIGNOFF RUN
plots: venv
	PYTHONPATH=. $(PYTHON) scripts/plot_transfer.py

bench-cpu:
	$(PYTHON_BASE) scripts/bench_cpu.py

clean:
	rm -rf build
