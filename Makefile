CORNER ?= typical
RUNS := build/runs
VENV := build/venv
STAMP := $(VENV)/installed

# the interpreter that builds the environment is looked up before the environment joins PATH
BASE_PYTHON := $(shell command -v python3)

export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
export PYTHONPATH := $(CURDIR)/python
export MPLCONFIGDIR := $(CURDIR)/build/matplotlib
export PIP_NO_CACHE_DIR := 1

PYTHON := $(CURDIR)/$(VENV)/bin/python3

.PHONY: check test signoff lane channel termination aperture lane-reset-shift plots venv clean

check: test signoff

venv: $(STAMP)

# rebuilt from scratch whenever requirements.txt changes
$(STAMP): requirements.txt
	rm -rf $(VENV)
	$(BASE_PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install -q -r requirements.txt
	touch $@

test: $(STAMP)
	$(PYTHON) -m pytest -q tests

signoff: $(STAMP)
	signoff run signoff/lane.toml
	$(PYTHON) tests/check_lane_deck.py build/signoff/lane

lane: $(STAMP)
	signoff sim signoff/lane.toml lane --corner $(CORNER)

channel: $(STAMP)
	$(PYTHON) benches/channel.py --corner $(CORNER) --out $(RUNS)/channel_$(CORNER)

termination: $(STAMP)
	$(PYTHON) benches/termination.py --out $(RUNS)/termination

aperture: $(STAMP)
	$(PYTHON) benches/sampler_aperture.py --corner slow --out $(RUNS)/aperture_slow

lane-reset-shift: $(RUNS)/lane_reset_0/lane.dat $(RUNS)/lane_reset_500ps/lane.dat
	@grep -H -E "^(errors|bits|alignment_bits|delay_code) =" $(RUNS)/lane_reset_0/lane.out $(RUNS)/lane_reset_500ps/lane.out

$(RUNS)/lane_reset_0/lane.dat: $(STAMP)
	mkdir -p $(dir $@)
	$(PYTHON) benches/lane.py --corner typical --out $(dir $@) > $(dir $@)lane.out

$(RUNS)/lane_reset_500ps/lane.dat: $(STAMP)
	mkdir -p $(dir $@)
	$(PYTHON) benches/lane.py --corner typical --out $(dir $@) --reset-shift 0.5e-9 > $(dir $@)lane.out

plots: $(STAMP)
	$(PYTHON) benches/channel.py --corner typical --out $(RUNS)/channel_plot --plot
	$(PYTHON) benches/plot_eye.py build/signoff/lane/spec/lane/typical --png doc/img/lane_eye_typical.png --title "latch output, typical, schematic, from 20 ns"

clean:
	rm -rf build
