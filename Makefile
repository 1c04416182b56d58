PYTHON_BASE ?= /usr/bin/python3
VENV := .venv
PYTHON := $(VENV)/bin/python
CONFIGS := $(sort $(wildcard signoff/*.toml))
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: venv test pytest signoff lock-plot deck clean

venv: $(VENV)/.done

$(VENV)/.done: requirements.txt
	$(PYTHON_BASE) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet -r requirements.txt
	touch $@

test: pytest signoff

pytest: venv
	$(PYTHON) -m pytest -q tests

signoff: venv
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

LOOP_TT := build/signoff/pll.sim.lock_plot/spec/lock_plot/tt

# lock_plot is the loop bench under a name that no row reads, so signoff sim
# fails when the bench fails and not on a row that is still pending
lock-plot: venv
	signoff sim signoff/pll.toml lock_plot --corner tt
	$(PYTHON) -m model.plot_lock $(LOOP_TT)/loop_cycles.csv doc/lock_transient.png \
		--run "loop bench, tt, transistors (schematic)"

# a block bench with no row, e.g. make deck BENCH=detector CORNER=ss_hot
BENCH ?= detector
CORNER ?= tt
deck:
	signoff sim signoff/pll.toml $(BENCH) --corner $(CORNER)

clean:
	rm -rf build $(VENV)
