PYTHON_BASE ?= /usr/bin/python3
VENV := .venv
PYTHON := $(VENV)/bin/python
CONFIGS := $(sort $(wildcard signoff/*.toml))
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: venv test pytest signoff lock-plot noise-plot deck clean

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

LOOP_TT := build/signoff/pll.sim.loop/spec/loop/tt

# signoff sim exits non-zero while a row of the bench is unmeasured, so the
# plot step alone decides, from a file that the run must write afresh
lock-plot: venv
	rm -f $(LOOP_TT)/loop_cycles.csv
	-signoff sim signoff/pll.toml loop --corner tt
	$(PYTHON) -m model.plot_lock $(LOOP_TT)/loop_cycles.csv doc/lock_transient.png \
		--run "loop bench, tt, transistors (schematic)"

NOISE_TT := build/signoff/pll.sim.oscillator_noise/spec/oscillator_noise/tt

noise-plot: venv
	rm -f $(NOISE_TT)/phase_noise.png
	signoff sim signoff/pll.toml oscillator_noise --corner tt
	cp $(NOISE_TT)/phase_noise.png doc/phase_noise.png

# a block bench with no row, e.g. make deck BENCH=detector CORNER=ss_hot
BENCH ?= detector
CORNER ?= tt
deck:
	signoff sim signoff/pll.toml $(BENCH) --corner $(CORNER)

clean:
	rm -rf build $(VENV)
