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

KIT_CELLS  := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
KIT_LIB    := $(KIT_CELLS)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
KIT_MODELS := $(KIT_CELLS)/verilog/sg13g2_stdcell.v $(KIT_CELLS)/verilog/sg13g2_udp.v

# A recipe that fails leaves no half-written target behind.
.DELETE_ON_ERROR:

build: $(BUILD)/gurmic_ctrl.vvp $(BUILD)/gurmic_ctrl_syn.sp

# The logic as Icarus compiles it for ngspice's d_cosim (simulation="ivlng").
$(BUILD)/gurmic_ctrl.vvp: rtl/gurmic_ctrl.sv
	@mkdir -p $(BUILD)
	$(IVERILOG) -g2012 -o $@ $<

# The logic synthesised to kit cells, and that netlist written as SPICE for the transistor-level
# power-down and wake-up benches.
$(BUILD)/gurmic_ctrl_syn.v: rtl/gurmic_ctrl.sv flow/synth.ys $(KIT_LIB)
	@mkdir -p $(BUILD)
	sed 's#{LIB}#$(KIT_LIB)#' flow/synth.ys > $(BUILD)/synth.ys
	TMPDIR=/tmp yosys -q -s $(BUILD)/synth.ys

$(BUILD)/gurmic_ctrl_syn.sp: $(BUILD)/gurmic_ctrl_syn.v flow/netlist_spice.py
	python3 flow/netlist_spice.py $< $(KIT_CELLS)/spice/sg13g2_stdcell.spice vddl > $@.tmp
	mv $@.tmp $@

# The whole channel at tt, from enable: wake-up, trim search, release. Not a sign-off.
chan: build
	signoff sim signoff/gurmic.toml chan --corner tt --samples 0

# The project's own tests: the measurement scripts against known answers.
unit:
	python3 -m unittest discover -s tests -p 'test_*.py' -v

# The logic's self-checking bench in Icarus, on the RTL and on the synthesised netlist with the
# kit's cell models. Both runs always run, and either one failing fails the target.
logic: $(BUILD)/tb_gurmic_ctrl.vvp $(BUILD)/tb_gurmic_ctrl_gates.vvp
	@status=0; \
	echo "rtl:"; vvp -n $(BUILD)/tb_gurmic_ctrl.vvp || status=1; \
	echo "gates:"; vvp -n $(BUILD)/tb_gurmic_ctrl_gates.vvp +figure=x_outputs_gates || status=1; \
	exit $$status

$(BUILD)/tb_gurmic_ctrl.vvp: rtl/gurmic_ctrl.sv tests/logic/tb_gurmic_ctrl.sv
	@mkdir -p $(BUILD)
	$(IVERILOG) -g2012 -o $@ $^

# Icarus warns that it can't take the kit's scan flip-flops' ifnone edge paths. It ignores every
# specify block without -gspecify, and those cells are not used, so that one warning is dropped.
$(BUILD)/tb_gurmic_ctrl_gates.vvp: tests/logic/tb_gurmic_ctrl.sv $(BUILD)/gurmic_ctrl_syn.v $(KIT_MODELS)
	set -o pipefail; $(IVERILOG) -g2012 -o $@ $^ 2>&1 \
	    | { grep -v 'sorry: ifnone with an edge-sensitive path is not supported' || true; } >&2

# signoff run, whole, on each configuration in signoff/. Its last line is the verdict.
signoff: build
	@set -e; for config in $(CONFIGS); do signoff run -j $(JOBS) $$config; done

test: build unit logic signoff

clean:
	rm -rf $(BUILD) spec
