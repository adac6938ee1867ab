# Gurmic: build the logic for co-simulation, run the whole channel, run the project's tests and
# the sign-off. `make` runs the whole channel at the typical corner and prints its figures;
# `make test` is what CI runs.
SHELL      := bash
BUILD      := build
CONFIGS    := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
JOBS       ?= $(shell nproc)
IVERILOG   ?= iverilog

.PHONY: all build chan unit logic signoff test clean

all: chan

build: $(BUILD)/gurmic_ctrl.vvp

# The logic as Icarus compiles it for ngspice's d_cosim (simulation="ivlng").
$(BUILD)/gurmic_ctrl.vvp: rtl/gurmic_ctrl.sv
	@mkdir -p $(BUILD)
	$(IVERILOG) -g2012 -o $@ $<

# The whole channel at tt, from enable: wake-up, trim search, release. Not a sign-off.
chan: build
	signoff sim signoff/gurmic.toml chan --corner tt

# The project's own tests: the measurement scripts against known answers.
unit:
	python3 -m unittest discover -s tests -p 'test_*.py' -v

# The logic's self-checking bench in Icarus.
logic: $(BUILD)/tb_gurmic_ctrl.vvp
	vvp -n $<

$(BUILD)/tb_gurmic_ctrl.vvp: rtl/gurmic_ctrl.sv tests/logic/tb_gurmic_ctrl.sv
	@mkdir -p $(BUILD)
	$(IVERILOG) -g2012 -o $@ $^

# signoff run, whole, on each configuration in signoff/. Its last line is the verdict.
signoff: build
	@set -e; for config in $(CONFIGS); do signoff run -j $(JOBS) $$config; done

test: build unit logic signoff

clean:
	rm -rf $(BUILD) spec
