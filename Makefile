# PUF macro: build, tests and sign-off

SHELL := /bin/bash
SIM := build/sim
CONFIGS := $(wildcard signoff/*.toml)
CONFIG_NAMES := $(filter-out %.limits,$(basename $(notdir $(CONFIGS))))

# Each ngspice run of the array holds 2 to 3 GB, because the kit's models are
# expanded for every device. Sign-off takes one core for each 3 GB free, less one
# for the two runs that the uniqueness command starts itself.
MEMORY_JOBS := $(shell awk '/MemAvailable/ {jobs = int($$2 / 1048576 / 3) - 1; print (jobs < 1 ? 1 : jobs)}' /proc/meminfo)
CORES := $(shell nproc)
SIGNOFF_JOBS ?= $(shell echo $$(( $(MEMORY_JOBS) < $(CORES) ? $(MEMORY_JOBS) : $(CORES) )))

.PHONY: all setup check rtl layout pictures test logic pytest signoff pending crossings extracted-corners screening normal-mode noise-check enroll model-params model-check model-enrollments clean

all: rtl

# SET-UP AND THE WHOLE JOB
setup:
	python3 -m pip install --quiet --no-cache-dir pytest

check: setup rtl layout test signoff pending

# RTL
rtl: $(SIM)/puf_seq_cosim.vvp $(SIM)/puf_seq_tb.vvp $(SIM)/puf_model_tb.vvp $(SIM)/puf_logic_tb.vvp $(SIM)/puf_order_tb.vvp $(SIM)/puf_reset_tb.vvp

$(SIM)/puf_seq_cosim.vvp: rtl/puf_pkg.sv rtl/puf_seq.sv tb/puf_seq_cosim.sv
	mkdir -p $(SIM)
	iverilog -g2012 -s puf_seq_cosim -o $@ $^

$(SIM)/puf_seq_tb.vvp: rtl/puf_pkg.sv rtl/puf_seq.sv tb/puf_seq_tb.sv
	mkdir -p $(SIM)
	iverilog -g2012 -o $@ $^

$(SIM)/puf_reset_tb.vvp: rtl/puf_pkg.sv rtl/puf_seq.sv tb/puf_reset_tb.sv
	mkdir -p $(SIM)
	iverilog -g2012 -o $@ $^

$(SIM)/puf_logic_tb.vvp: rtl/puf_pkg.sv rtl/puf_seq.sv rtl/puf_model.sv tb/puf_logic_tb.sv
	mkdir -p $(SIM)
	iverilog -g2012 -o $@ $^

$(SIM)/puf_order_tb.vvp: rtl/puf_pkg.sv rtl/puf_seq.sv rtl/puf_model.sv tb/puf_order_tb.sv
	mkdir -p $(SIM)
	iverilog -g2012 -s puf_order_tb -o $@ $^

# MODEL
# The macro model under the sequencer. PARAMS names its parameter file and SEED
# its noise seed; with SPICE=1 the readout bench enrolls mismatch seed SEED on
# transistors at CORNER.
PARAMS ?= model/params_tt_seed1.txt
SEED ?= 1

$(SIM)/puf_model_tb.vvp: rtl/puf_pkg.sv rtl/puf_seq.sv rtl/puf_model.sv tb/puf_model_tb.sv
	mkdir -p $(SIM)
	iverilog -g2012 -o $@ $^

CORNER ?= tt

enroll: $(SIM)/puf_model_tb.vvp
ifeq ($(SPICE),1)
	$(MAKE) rtl layout
	python3 scripts/enroll.py --spice --corner $(CORNER) --seed $(SEED) --jobs $(SIGNOFF_JOBS)
else
	python3 scripts/enroll.py --bench $< --params $(PARAMS) --seed $(SEED)
endif

# The committed parameter files come from the model bench: the default from tt sample 1,
# and the noisy die of the logic bench from fs sample 2.
model-params: rtl layout
	signoff sim signoff/puf.toml model --corner tt,fs --samples 2 -j 4 --out build/model_params
	{ echo "# Copied by make model-params from the model bench's run at tt, sample 1."; \
	  cat build/model_params/spec/model/tt_sample_1/model_params.txt; } > model/params_tt_seed1.txt
	{ echo "# Copied by make model-params from the model bench's run at fs, sample 2."; \
	  cat build/model_params/spec/model/fs_sample_2/model_params.txt; } > model/params_fs_seed2.txt

model-check: rtl layout
	scripts/run_model_check.sh $(RUNS) $(if $(RUN_NAME),"$(RUN_NAME)")

model-enrollments: $(SIM)/puf_model_tb.vvp
	python3 -m pip install --quiet matplotlib
	python3 scripts/model_enrollments.py --bench $< --params $(PARAMS) --seed $(SEED)

# LAYOUT
# The drawn array and its pictures; GDS and extraction stay under build/.
layout: build/layout/puf_array.gds

build/layout/puf_array.gds: layout/puf_array.tcl
	mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/puf_array.tcl < /dev/null

pictures: layout
	$(PYTHON_EXE) scripts/plot_layout.py

# TESTS
test: logic pytest

logic: $(SIM)/puf_seq_tb.vvp $(SIM)/puf_logic_tb.vvp $(SIM)/puf_order_tb.vvp $(SIM)/puf_reset_tb.vvp
	vvp -n $(SIM)/puf_seq_tb.vvp
	vvp -n $(SIM)/puf_logic_tb.vvp
	vvp -n $(SIM)/puf_order_tb.vvp
	vvp -n $(SIM)/puf_reset_tb.vvp
	verilator --lint-only -Wall rtl/puf_pkg.sv rtl/puf_seq.sv --top-module puf_seq

pytest:
	python3 -m pytest -q tests

# SIGN-OFF
signoff: rtl layout
	@for name in $(CONFIG_NAMES); do \
		echo "== signoff run -j $(SIGNOFF_JOBS) signoff/$$name.toml"; \
		TIMEFORMAT="== $$name: wall %0R s, run times %0U s user and %0S s system"; \
		time signoff run -j $(SIGNOFF_JOBS) signoff/$$name.toml || exit 1; \
		python3 scripts/cpu_table.py build/signoff/$$name || exit 1; \
	done

# RECORDED RUNS
# Longer than CI allows; each writes its results under doc/.
crossings: rtl layout
	scripts/run_crossings.sh

extracted-corners: layout
	scripts/run_extracted_corners.sh

# The screening record over every corner's process and eight seeds (doc/screening.md).
screening: rtl layout
	scripts/run_screening.sh

# The resolve bench at tt with and without the screening devices (doc/normal_mode.md).
normal-mode: rtl layout
	scripts/run_normal_mode_check.sh

noise-check:
	signoff sim signoff/puf.toml resolve --corner ff --samples 2 -j 2 --out build/noise_check/resolve
	python3 benches/noise_check.py --resolve build/noise_check/resolve --out build/noise_check

# The sequencer through the stock OpenROAD flow, as the flow bench runs it.
.PHONY: flow

flow:
	mkdir -p build/flow/run
	SIGNOFF_DIR=build/flow/run bash benches/flow.sh

# Both read a finished sign-off folder (RUN=build/signoff/puf, or a CI clone's).
.PHONY: datasheet-plots noise-band

datasheet-plots:
	@test -n "$(RUN)" || { echo "datasheet-plots: give the sign-off folder as RUN=..." >&2; exit 2; }
	python3 -m pip install --quiet matplotlib
	python3 scripts/datasheet_plots.py --run $(RUN) --out doc/plots

noise-band:
	@test -n "$(RUN)" || { echo "noise-band: give the sign-off folder as RUN=..." >&2; exit 2; }
	python3 scripts/noise_band.py --run $(RUN)

pending:
	@echo "== signoff/pending: what is not met or not built"
	@cat signoff/pending

clean:
	rm -rf build
