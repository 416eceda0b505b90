PYTHON ?= python3
CORNER ?= typical
RUNS := build/runs

export PYTHONPATH := $(CURDIR)/python

.PHONY: check test signoff lane channel termination aperture capture lane-reset-shift plots clean

check: test signoff

test:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run signoff/lane.toml
	$(PYTHON) tests/check_lane_deck.py build/signoff/lane

lane:
	signoff sim signoff/lane.toml lane --corner $(CORNER)

channel:
	$(PYTHON) benches/channel.py --corner $(CORNER) --out $(RUNS)/channel_$(CORNER)

termination:
	$(PYTHON) benches/termination.py --out $(RUNS)/termination

aperture:
	$(PYTHON) benches/sampler_aperture.py --corner slow --out $(RUNS)/aperture_slow

capture:
	$(PYTHON) benches/capture.py --corner $(CORNER) --out $(RUNS)/capture_$(CORNER)

lane-reset-shift: $(RUNS)/lane_reset_0/lane.dat $(RUNS)/lane_reset_500ps/lane.dat
	@grep -H -E "^(errors|bits|alignment_bits|delay_code) =" $(RUNS)/lane_reset_0/lane.out $(RUNS)/lane_reset_500ps/lane.out

$(RUNS)/lane_reset_0/lane.dat:
	mkdir -p $(dir $@)
	$(PYTHON) benches/lane.py --corner typical --out $(dir $@) > $(dir $@)lane.out

$(RUNS)/lane_reset_500ps/lane.dat:
	mkdir -p $(dir $@)
	$(PYTHON) benches/lane.py --corner typical --out $(dir $@) --reset-shift 0.5e-9 > $(dir $@)lane.out

plots:
	$(PYTHON) benches/channel.py --corner typical --out $(RUNS)/channel_plot --plot
	$(PYTHON) benches/plot_eye.py build/signoff/lane/spec/lane/typical --png doc/img/lane_eye_typical.png --title "latch output, typical, schematic, from 20 ns"

clean:
	rm -rf build
