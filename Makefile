# PUF macro: build, tests and sign-off

SIM := build/sim
CONFIGS := $(wildcard signoff/*.toml)
CONFIG_NAMES := $(filter-out %.limits,$(basename $(notdir $(CONFIGS))))

.PHONY: all rtl test logic pytest signoff clean

all: rtl

# RTL
rtl: $(SIM)/puf_seq_cosim.vvp $(SIM)/puf_seq_tb.vvp

$(SIM)/puf_seq_cosim.vvp: rtl/puf_pkg.sv rtl/puf_seq.sv tb/puf_seq_cosim.sv
	mkdir -p $(SIM)
	iverilog -g2012 -s puf_seq_cosim -o $@ $^

$(SIM)/puf_seq_tb.vvp: rtl/puf_pkg.sv rtl/puf_seq.sv tb/puf_seq_tb.sv
	mkdir -p $(SIM)
	iverilog -g2012 -o $@ $^

# TESTS
test: logic pytest

logic: $(SIM)/puf_seq_tb.vvp
	vvp -n $<
	verilator --lint-only -Wall rtl/puf_pkg.sv rtl/puf_seq.sv --top-module puf_seq

pytest:
	python3 -m pytest -q tests

# SIGN-OFF
signoff: rtl
	@for name in $(CONFIG_NAMES); do \
		echo "== signoff run signoff/$$name.toml"; \
		start=$$(date +%s); \
		signoff run signoff/$$name.toml || exit 1; \
		echo "== $$name took $$(( $$(date +%s) - start )) s"; \
	done

clean:
	rm -rf build
