PYTHON_BASE ?= /usr/bin/python3
VENV := .venv
PYTHON := $(VENV)/bin/python
CONFIGS := $(sort $(wildcard signoff/*.toml))
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: venv test lint pytest signoff layout layout-plot lock-plot deck clean corner-cases noise-plot noise-ratios
.PHONY: ripple-low ripple-ratios
.PHONY: flow flow-plot

venv: $(VENV)/.done

$(VENV)/.done: requirements.txt
	$(PYTHON_BASE) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet -r requirements.txt
	touch $@

test: lint pytest signoff

RTL := rtl/pll_pkg.sv $(filter-out rtl/pll_pkg.sv,$(sort $(wildcard rtl/*.sv)))

lint:
	verilator --lint-only -Wall --top-module pll_control $(RTL)

pytest: venv
	$(PYTHON) -m pytest -q tests

signoff: venv layout
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT_GDS := build/layout/pll_oscillator.gds

layout: $(LAYOUT_GDS)

# The folder is emptied first, because the script's load would pick up an old
# .mag. Magic exits 0 after a Tcl error in the script, so the GDS must also come
# back newer than the script.
$(LAYOUT_GDS): layout/pll_oscillator.tcl
	rm -rf build/layout
	mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/pll_oscillator.tcl < /dev/null
	@test -s $@ && test $@ -nt $< || { echo "$@ was not written by $<"; rm -f $@; exit 1; }

layout-plot: $(LAYOUT_GDS)
	klayout -zz -r layout/plot_layout.py -rd gds=$(LAYOUT_GDS) -rd png=doc/layout_oscillator.png

LOOP_TT := build/signoff/pll.sim.lock_plot/spec/lock_plot/tt

# lock_plot is the loop bench under a name that no row reads, so signoff sim
# fails when the bench fails and not on a row that is still pending
lock-plot: venv layout
	signoff sim signoff/pll.toml lock_plot --corner tt
	$(PYTHON) -m doc.plot_lock $(LOOP_TT)/loop_cycles.csv doc/lock_transient.png \
		--run "loop bench, tt, transistors (pll_oscillator extracted)"

MODEL_RUNS := build/signoff/pll.sim.model/spec/model
CORNER_CASES := tt ss_hot ff_cold fs_cold sf_hot
comma := ,
empty :=
space := $(empty) $(empty)

# All corners in one signoff sim, which runs them side by side; a second run
# would empty the folder of the first. signoff sim exits non-zero while a row
# of the bench is unmet, so the copy checks that the run wrote its set
# afresh, and it stamps the set with the commit and a hash of the sources.
corner-cases: venv layout
	@for corner in $(CORNER_CASES); do rm -f $(MODEL_RUNS)/$$corner/parameters.json; done
	-signoff sim signoff/pll.toml model --corner $(subst $(space),$(comma),$(CORNER_CASES))
	@for corner in $(CORNER_CASES); do \
		$(PYTHON) -m model.parameters $(MODEL_RUNS)/$$corner/parameters.json \
			tests/cases/corner_$$corner.json --generated-by "make corner-cases" || exit 1; \
	done

noise-plot: venv layout
	rm -f $(MODEL_RUNS)/tt/phase_noise.png
	signoff sim signoff/pll.toml model --corner tt; cp $(MODEL_RUNS)/tt/phase_noise.png doc/phase_noise.png

# a model bench run at CORNER, then one option of the bench on its folder, logged to the file given;
# signoff sim exits non-zero while a row is unmet, so the test checks that the run wrote its set afresh
define after_model_run
	rm -f $(MODEL_RUNS)/$(CORNER)/parameters.json
	mkdir -p $(dir $(2))
	-signoff sim signoff/pll.toml model --corner $(CORNER)
	test -s $(MODEL_RUNS)/$(CORNER)/parameters.json
	$(PYTHON) -m benches.model_bench $(1) $(MODEL_RUNS)/$(CORNER) > $(2); \
		status=$$?; cat $(2); exit $$status
endef

# the noise estimate at N = 8 to 14, which no row judges, e.g. make noise-ratios CORNER=ss_hot;
# the bench's own log gives N = 16 and the CPU of each part
NOISE_LOG := build/noise_ratios
noise-ratios: venv layout
	$(call after_model_run,--other-ratios,$(NOISE_LOG)/$(CORNER).log)

# the supply ripple at 0.1 and 0.3 MHz, which CI leaves out for its run time, e.g. make ripple-low CORNER=fs_cold;
# the log ends with the worst of all nine ripple frequencies
RIPPLE_LOG := build/ripple_low
ripple-low: venv layout
	$(call after_model_run,--ripple-low,$(RIPPLE_LOG)/$(CORNER).log)

# the supply ripple from 1 to 50 MHz at the lock points of N = 8 to 14, e.g. make ripple-ratios CORNER=tt
ripple-ratios: venv layout
	$(call after_model_run,--ripple-ratios,$(RIPPLE_LOG)/ratios_$(CORNER).log)

flow:
	flow/run_flow.sh

FLOW_REPORTS := build/flow/reports/sky130hd/pll_control/base

# the flow's own picture of the routed block, shrunk to keep the PNG small
flow-plot: venv
	test -s $(FLOW_REPORTS)/final_routing.webp.png || $(MAKE) flow
	$(PYTHON) -c "import sys; from PIL import Image; \
		Image.open(sys.argv[1]).convert('RGB').resize((800, 800)).quantize(64).save(sys.argv[2], optimize=True)" \
		$(FLOW_REPORTS)/final_routing.webp.png doc/flow_routed.png

# a block bench with no row, e.g. make deck BENCH=detector CORNER=ss_hot
BENCH ?= detector
CORNER ?= tt
deck: layout
	signoff sim signoff/pll.toml $(BENCH) --corner $(CORNER)

clean:
	rm -rf build $(VENV)

# the page names its run, e.g. make datasheet RUN="clean-clone CI run at 1a2b3c4"
DATASHEET_RUN := build/signoff/pll
.PHONY: datasheet
datasheet: venv
	@test -n "$(RUN)" || { echo "make datasheet needs RUN, the sign-off run the page names"; exit 1; }
	$(PYTHON) -m doc.datasheet $(DATASHEET_RUN) --run "$(RUN)"
	
# the IP's top level with pll_core as a blackbox, which the flow leaves out
.PHONY: lint-top
lint-top:
	verilator --lint-only -Wall --top-module pll_top $(RTL)
	yosys -q -p "read_slang $(RTL) --top pll_top; hierarchy -check -top pll_top"

# cold lock with band search on the top level from reset at tt, which no row reads and CI leaves out for its run time
TOP_COLD := build/top_cold
TOP_LEVEL_TT := build/signoff/pll.sim.top_level/spec/top_level/tt
.PHONY: top-cold-lock
top-cold-lock: venv
	test -s $(TOP_LEVEL_TT)/loop_cells.spice || { echo "run signoff sim signoff/pll.toml top_level --corner tt first"; exit 1; }
	$(PYTHON) -m benches.top_level_bench --cold --corner tt --temp 27 --vdd 1.8 \
		--header $(TOP_LEVEL_TT)/header.spice --netlist $(TOP_LEVEL_TT)/loop_cells.spice --dir $(TOP_COLD)
