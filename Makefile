# ==================================================================================================
# Makefile  Builds, tests and signs off the Gurmic channel
# ==================================================================================================
SHELL      := bash
BUILD      := build
CONFIGS    := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
JOBS       ?= $(shell nproc)
IVERILOG   ?= iverilog
PYTHON_EXE ?= python3

.PHONY: all build layout plot pair-caps chan unit logic signoff test crossings model-stats clean

all: chan

KIT_CELLS  := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
KIT_LIB    := $(KIT_CELLS)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
KIT_MODELS := $(KIT_CELLS)/verilog/sg13g2_stdcell.v $(KIT_CELLS)/verilog/sg13g2_udp.v

# A recipe that fails leaves no half-written target behind.
.DELETE_ON_ERROR:

build: $(BUILD)/gurmic_ctrl.vvp $(BUILD)/gurmic_ctrl_syn.v $(BUILD)/gurmic_ctrl_routed.sp layout

# The drawn TIA core: Magic places the kit's generators, then the GDS gets the rhigh layers
# that Magic leaves out.
MAGICRC    := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
layout: $(BUILD)/layout/gurmic_tia.gds

$(BUILD)/layout/gurmic_tia.gds: layout/gurmic_tia.tcl layout/mend_gds.py
	@rm -rf $(BUILD)/layout && mkdir -p $(BUILD)/layout
	cd $(BUILD)/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/gurmic_tia.tcl > magic.log 2>&1 \
	    || { tail -20 magic.log; exit 1; }
	@test -s $(BUILD)/layout/gurmic_tia_raw.gds || { tail -20 $(BUILD)/layout/magic.log; exit 1; }
	$(PYTHON_EXE) layout/mend_gds.py $(BUILD)/layout/gurmic_tia_raw.gds $@

# The committed picture of the drawn core.
plot: doc/gurmic_tia_layout.png

doc/gurmic_tia_layout.png: $(BUILD)/layout/gurmic_tia.gds layout/plot_layout.py
	klayout -zz -r layout/plot_layout.py -rd gds=$< -rd png=$@ -rd width=900

# Capacitance of each differential pair of the drawn core, from the extraction that signoff
# simulates, written into the README's layout block.
pair-caps: layout
	python3 benches/run_stamp.py $(BUILD)/pair_caps "make pair-caps"
	signoff extract signoff/gurmic_tia.toml gurmic_tia
	$(PYTHON_EXE) layout/pair_caps.py build/extracted/gurmic_tia.spice --gds $(BUILD)/layout/gurmic_tia.gds \
	    --schematic cells/gurmic_tia.sp --stamp $(BUILD)/pair_caps --readme README.md

# The logic as Icarus compiles it for ngspice's d_cosim (simulation="ivlng").
$(BUILD)/gurmic_ctrl.vvp: rtl/gurmic_ctrl.sv
	@mkdir -p $(BUILD)
	$(IVERILOG) -g2012 -o $@ $<

# The logic synthesised to kit cells, for the gate-level run of its bench
$(BUILD)/gurmic_ctrl_syn.v: rtl/gurmic_ctrl.sv flow/synth.ys $(KIT_LIB)
	@mkdir -p $(BUILD)
	sed 's#{LIB}#$(KIT_LIB)#' flow/synth.ys > $(BUILD)/synth.ys
	TMPDIR=/tmp yosys -q -s $(BUILD)/synth.ys

# ---- Stock flow ---------------------------------------------------------------------------------
# The logic placed and routed by ORFS, and its final netlist in SPICE with the extracted wire
# capacitance, for pd and wake, which include it when they load. Logs and reports stay in
# build/flow for the flow bench.
FLOW_WORK    := $(BUILD)/flow
FLOW_RESULTS := $(FLOW_WORK)/results/ihp-sg13g2/gurmic_ctrl/base
FLOW_SOURCES := rtl/gurmic_ctrl.sv flow/run.sh flow/config.mk flow/constraint.sdc $(wildcard flow/*.tcl)
CTRL_PORTS   := clk en car cmp rst_n d cal lclk run rdy

$(FLOW_RESULTS)/6_final.v: $(FLOW_SOURCES)
	flow/run.sh $(FLOW_WORK)

$(FLOW_RESULTS)/6_final.spef: $(FLOW_RESULTS)/6_final.v

$(BUILD)/gurmic_ctrl_routed.sp: $(FLOW_RESULTS)/6_final.v $(FLOW_RESULTS)/6_final.spef flow/netlist_spice.py
	python3 flow/netlist_spice.py $< $(KIT_CELLS)/spice/sg13g2_stdcell.spice vddl --ports "$(CTRL_PORTS)" \
	    --spef $(FLOW_RESULTS)/6_final.spef > $@.tmp
	mv $@.tmp $@

# The whole channel at tt, from enable: wake-up, trim search, release. Not a sign-off.
chan: build
	signoff sim signoff/gurmic.toml chan --corner tt --samples 0

# The project's own tests: the measurement scripts against known answers.
unit:
	python3 -m unittest discover -s tests -p 'test_*.py' -v

# The logic's self-checking bench in Icarus, on the RTL, on the synthesised netlist and on the
# routed one (both with the kit's cell models), and the logic inside the channel model. Every run
# always runs, and any one failing fails the target.
logic: $(BUILD)/tb_gurmic_ctrl.vvp $(BUILD)/tb_gurmic_ctrl_gates.vvp $(BUILD)/tb_gurmic_ctrl_routed.vvp \
       $(BUILD)/tb_gurmic_model.vvp
	@status=0; \
	echo "rtl:"; vvp -n $(BUILD)/tb_gurmic_ctrl.vvp || status=1; \
	echo "gates:"; vvp -n $(BUILD)/tb_gurmic_ctrl_gates.vvp +figure=x_outputs_gates || status=1; \
	echo "routed:"; vvp -n $(BUILD)/tb_gurmic_ctrl_routed.vvp +figure=x_outputs_routed || status=1; \
	echo "model:"; vvp -n $(BUILD)/tb_gurmic_model.vvp || status=1; \
	exit $$status

$(BUILD)/tb_gurmic_model.vvp: rtl/gurmic_ctrl.sv model/gurmic_model.sv tests/logic/tb_gurmic_model.sv
	@mkdir -p $(BUILD)
	$(IVERILOG) -g2012 -o $@ $^

$(BUILD)/tb_gurmic_ctrl.vvp: rtl/gurmic_ctrl.sv tests/logic/tb_gurmic_ctrl.sv
	@mkdir -p $(BUILD)
	$(IVERILOG) -g2012 -o $@ $^

# Icarus warns that it can't take the kit's scan flip-flops' ifnone edge paths. It ignores every
# specify block without -gspecify, and those cells are not used, so that one warning is dropped.
$(BUILD)/tb_gurmic_ctrl_gates.vvp: tests/logic/tb_gurmic_ctrl.sv $(BUILD)/gurmic_ctrl_syn.v $(KIT_MODELS)
	set -o pipefail; $(IVERILOG) -g2012 -o $@ $^ 2>&1 \
	    | { grep -v 'sorry: ifnone with an edge-sensitive path is not supported' || true; } >&2

$(BUILD)/tb_gurmic_ctrl_routed.vvp: tests/logic/tb_gurmic_ctrl.sv $(FLOW_RESULTS)/6_final.v $(KIT_MODELS)
	set -o pipefail; $(IVERILOG) -g2012 -o $@ $^ 2>&1 \
	    | { grep -v 'sorry: ifnone with an edge-sensitive path is not supported' || true; } >&2

# signoff run, whole, on each configuration in signoff/. Its last line is the verdict.
signoff: build
	@set -e; for config in $(CONFIGS); do signoff run -j $(JOBS) $$config; done

test: build unit logic signoff

# ---- Crossings ----------------------------------------------------------------------------------
# Each block's shortest bench at the corners that cross the locked ones, outside CI, one corner at
# a time. pd's row holds it at 85 C, so it runs only at the hot crossings, and at 1.32 V as well.
# The runs go to build/crossings, each with its exit status, and the commit, date and command are
# recorded there before the first run. doc/crossings.md and the crossings paragraph of the README
# and the datasheet are written from them. A missed row, a missing figure or a failed run makes
# the target fail.
CROSS_CONFIG  := benches/crossings.toml
CROSS_OUT     := $(BUILD)/crossings
CROSS_CORNERS := slow ss_cold_bcs ff_hot_low ff_hot_low_wcs ss_hot_bcs ff_cold_wcs
CROSS_BENCHES := ac loop noise op start dac dnl latch chan lpf lpf_loop dem bbnoise bb
CROSS_PD      := slow ff_hot_low ff_hot_low_wcs ss_hot_bcs ss_hot_bcs_high ff_hot_wcs_high
CROSS_DOC     := doc/crossings.md
CROSS_SUMMARY := README.md doc/datasheet.md

crossings: build
	rm -rf $(CROSS_OUT)
	mkdir -p $(CROSS_OUT)
	python3 benches/run_stamp.py $(CROSS_OUT) "make crossings$(if $(MAKEOVERRIDES), $(MAKEOVERRIDES))"
	for corner in $(CROSS_CORNERS); do for bench in $(CROSS_BENCHES); do \
	  echo "$$corner $$bench"; done; done > $(CROSS_OUT)/plan.txt
	for corner in $(CROSS_PD); do echo "$$corner pd"; done >> $(CROSS_OUT)/plan.txt
	while read corner bench; do \
	  mkdir -p $(CROSS_OUT)/$$corner; echo "crossing $$corner: $$bench"; \
	  signoff sim $(CROSS_CONFIG) $$bench --corner $$corner --samples 0 -j 2 \
	    --out $(CROSS_OUT)/$$corner/$$bench < /dev/null > $(CROSS_OUT)/$$corner/$$bench.txt 2>&1; \
	  echo $$? > $(CROSS_OUT)/$$corner/$$bench.status; \
	  grep -v '^Not a sign-off' $(CROSS_OUT)/$$corner/$$bench.txt || true; \
	done < $(CROSS_OUT)/plan.txt
	python3 benches/crossings_report.py $(CROSS_CONFIG) $(CROSS_OUT) \
	    $(if $(strip $(CROSS_SUMMARY)),--summary $(CROSS_SUMMARY)) > $(CROSS_OUT)/crossings.md; \
	  status=$$?; [ $$status -le 1 ] && cp $(CROSS_OUT)/crossings.md $(CROSS_DOC); exit $$status

# ---- Model statistics ---------------------------------------------------------------------------
# 10,000 wake-ups of the channel model a corner for the trim, 1,000 more held at zero deflection
# for the baseband offset and 100 held at five deflections for the linearity, outside CI, on three
# cores. The model bench runs first at tt, slow and fast for the model's parameters, the filter's
# among them; the offsets' spreads, the filter's included, are the transistor figures of a sign-off
# run (VALUES, the spec/values.csv that signoff run leaves, with its run folders beside it, and
# VALUES_SOURCE, the words that name that run). The commit, date and command are recorded in
# build/model_stats before the first run. doc/model_stats.md and the histogram
# doc/gurmic_offset_histogram.png are written from the result; the wake-up tables stay in
# build/model_stats.
VALUES        ?= $(BUILD)/signoff/gurmic/spec/values.csv
VALUES_SOURCE ?= the spec/values.csv of a whole signoff run
MODEL_WAKES   ?= 10000
OFFSET_WAKES  ?= 1000
LEVEL_WAKES   ?= 100
MODEL_OUT     := $(BUILD)/model_stats
MODEL_DOC     := doc/model_stats.md
MODEL_PNG     := doc/gurmic_offset_histogram.png
MODEL_SHEET   := doc/datasheet.md

model-stats: layout
	@test -s $(VALUES) || { echo "model-stats: $(VALUES) is missing; run make signoff first" >&2; exit 1; }
	rm -rf $(MODEL_OUT)
	python3 benches/run_stamp.py $(MODEL_OUT) "make model-stats$(if $(MAKEOVERRIDES), $(MAKEOVERRIDES))"
	signoff sim signoff/gurmic.toml model -j 3 --out $(MODEL_OUT)/params
	python3 model/model_stats.py --values $(VALUES) --source "$(VALUES_SOURCE)" \
	    --params $(MODEL_OUT)/params/spec/model --wakes $(MODEL_WAKES) \
	    --offset-wakes $(OFFSET_WAKES) --linearity-wakes $(LEVEL_WAKES) \
	    --out $(MODEL_OUT) --doc $(MODEL_DOC)
	python3 doc/curves.py --histogram $(MODEL_OUT)/vos_cal_histogram.csv $(MODEL_PNG) --datasheet $(MODEL_SHEET)

clean:
	rm -rf $(BUILD) spec

# ---- Currents -----------------------------------------------------------------------------------
# The README's current table from the start, op and chan benches at tt and 1.2 V, outside CI,
# with the run's commit, date and command recorded in build/currents before the first run.
CURRENTS_OUT := $(BUILD)/currents
CURRENTS_DOC := README.md

.PHONY: currents
currents: build
	rm -rf $(CURRENTS_OUT)
	python3 benches/run_stamp.py $(CURRENTS_OUT) "make currents$(if $(MAKEOVERRIDES), $(MAKEOVERRIDES))"
	@set -e; for bench in start op chan; do \
	  echo "currents: $$bench at tt, 1.2 V"; \
	  signoff sim signoff/gurmic.toml $$bench --corner tt --at vdd=1.2 --samples 0 -j 2 \
	    --out $(CURRENTS_OUT)/$$bench < /dev/null > $(CURRENTS_OUT)/$$bench.txt 2>&1 \
	    || { tail -20 $(CURRENTS_OUT)/$$bench.txt; exit 1; }; \
	done
	python3 doc/current_table.py signoff/gurmic.toml $(CURRENTS_OUT) $(CURRENTS_DOC)

# ---- Flow cells ---------------------------------------------------------------------------------
# The datasheet's cell counts of the routed logic, outside CI: the stock flow runs once more on
# its own in build/flow_cells, after its commit, date and command are recorded there, so that the
# counts name the run that made them.
FLOW_CELLS_OUT := $(BUILD)/flow_cells
FLOW_CELLS_DOC := doc/datasheet.md

.PHONY: flow-cells
flow-cells:
	rm -rf $(FLOW_CELLS_OUT)
	python3 benches/run_stamp.py $(FLOW_CELLS_OUT) "make flow-cells$(if $(MAKEOVERRIDES), $(MAKEOVERRIDES))"
	flow/run.sh $(FLOW_CELLS_OUT)
	python3 doc/flow_cells.py $(FLOW_CELLS_OUT) $(FLOW_CELLS_DOC)

# ---- Curves -------------------------------------------------------------------------------------
# The datasheet's curves from the project's own benches, outside CI: one bench at one corner at a
# time, each in its own folder under build/curves, then doc/curves.py plots what the decks wrote,
# with the run's commit, date and command, recorded before the first run, in each footnote and in
# the datasheet's caption.
CURVES_OUT   := $(BUILD)/curves
CURVES_RUNS  := ac:tt ac:slow ac:fast loop:tt loop:slow loop:fast noise:tt noise:slow noise:fast chan:tt \
                lpf:tt lpf:slow lpf:fast bb:tt
CURVES_PNG   := doc
CURVES_SHEET := doc/datasheet.md

.PHONY: curves
curves: build
	rm -rf $(CURVES_OUT)
	python3 benches/run_stamp.py $(CURVES_OUT) "make curves$(if $(MAKEOVERRIDES), $(MAKEOVERRIDES))"
	@set -e; for run in $(CURVES_RUNS); do \
	  bench=$${run%%:*}; corner=$${run##*:}; echo "curves: $$bench at $$corner"; \
	  signoff sim signoff/gurmic.toml $$bench --corner $$corner --samples 0 -j 2 \
	    --out $(CURVES_OUT)/$$bench-$$corner < /dev/null > $(CURVES_OUT)/$$bench-$$corner.txt 2>&1 \
	    || { tail -20 $(CURVES_OUT)/$$bench-$$corner.txt; exit 1; }; \
	done
	python3 doc/curves.py $(CURVES_OUT) $(CURVES_PNG) --datasheet $(CURVES_SHEET)
