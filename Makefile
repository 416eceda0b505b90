CORNER ?= typical

# every target but clean reads the kit, so a missing kit stops make before anything starts
ifneq ($(filter-out clean,$(or $(MAKECMDGOALS),check)),)
ifeq ($(strip $(PDK_ROOT)),)
$(error PDK_ROOT is not set: set it to the folder that holds the ihp-sg13g2 kit, for example export PDK_ROOT=/opt/pdk)
endif
ifeq ($(wildcard $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models),)
$(error PDK_ROOT is $(PDK_ROOT), which holds no ihp-sg13g2 kit (no ihp-sg13g2/libs.tech/ngspice/models under it))
endif
endif
export PDK_ROOT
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

# wall and CPU time of each stage of make check, whole process trees, in build/stages
STAGES := build/stages
STAGE = $(BASE_PYTHON) -m pulselane.stagetime --out $(STAGES) --name

.PHONY: check test signoff signoff-lane signoff-rx layout layout-plot lane channel termination aperture capture tx-timing word-timing model-parameters lane-reset-shift plots venv clean model \
  review-clock-receiver review-skew crossed flow drift supply-drift supply-step logic-size

# the environment and the model's two builds go side by side, then the tests run beside
# sign-off, whose lane benches leave cores idle in their last minutes
check:
	rm -rf $(STAGES)
	$(STAGE) build -- $(MAKE) --no-print-directory -j4 venv model layout
	$(MAKE) --no-print-directory -j3 --output-sync=target test signoff

venv: $(STAMP)

# rebuilt from scratch whenever requirements.txt changes
$(STAMP): requirements.txt
	rm -rf $(VENV)
	$(BASE_PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install -q -r requirements.txt
	touch $@

# beside sign-off the tests give way to the lane bench's block runs
test: $(STAMP) model
	$(STAGE) test -- nice -n 10 $(PYTHON) -m pytest -q tests

signoff: signoff-lane signoff-rx

# every run of the lane's configuration at once (fourteen), so that the flow, which sign-off
# queues last and whose routing is the longest chain, starts with the transistor decks
signoff-lane: $(STAMP) model layout
	$(STAGE) signoff-lane -- signoff run -j 14 signoff/lane.toml
	$(PYTHON) tests/check_lane_deck.py build/signoff/lane

# the receiver's own configuration gives way to the lane's decks and the flow, and takes every
# core they leave at the end of the run
signoff-rx: layout
	$(STAGE) signoff-rx -- nice -n 10 signoff run -j 8 signoff/rx.toml

# tx_top and rx_top through the stock OpenROAD flow, side by side in build/flow
flow:
	flow/run.sh build/flow

# drawn blocks, written by their klayout.db scripts with the kit's PCells
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz
GDS := build/gds/pulse_receiver.gds

layout: $(GDS)

build/gds/%.gds: layout/%.py
	mkdir -p $(dir $@)
	$(KLAYOUT) -r $< -rd out=$@ > $@.log 2>&1 || (cat $@.log; false)

layout-plot: $(GDS)
	$(KLAYOUT) -r layout/plot_layout.py -rd gds=$(GDS) -rd png=doc/img/pulse_receiver_layout.png

# the bench's log is followed while it runs, since the deck alone takes ten minutes or more
LANE_OUT = build/signoff/lane_$(CORNER)
LANE_LOG = $(LANE_OUT)/spec/lane/$(CORNER)/command.log

lane: $(STAMP) model layout
	@echo "lane at $(CORNER): the bench's log is $(LANE_LOG), the figures against their limits $(LANE_OUT)/spec/table.md"
	@rm -f $(LANE_LOG)
	@signoff sim signoff/lane.toml lane --corner $(CORNER) --out $(LANE_OUT) & run=$$!; \
	  while kill -0 $$run 2>/dev/null && [ ! -e $(LANE_LOG) ]; do sleep 2; done; \
	  if [ -e $(LANE_LOG) ]; then tail -n +1 -F --pid=$$run $(LANE_LOG) 2>/dev/null; fi; \
	  wait $$run

channel: $(STAMP)
	$(PYTHON) benches/channel.py --corner $(CORNER) --out $(RUNS)/channel_$(CORNER)

termination: $(STAMP)
	$(PYTHON) benches/termination.py --out $(RUNS)/termination

aperture: $(STAMP)
	$(PYTHON) benches/sampler_aperture.py --corner slow --out $(RUNS)/aperture_slow

capture: $(STAMP)
	$(PYTHON) benches/capture.py --corner $(CORNER) --out $(RUNS)/capture_$(CORNER)

# slow unless a corner is named, since the tx divider's load shows worst there
TX_TIMING_CORNER = $(if $(filter command line environment,$(origin CORNER)),$(CORNER),slow)

tx-timing: $(STAMP)
	$(PYTHON) benches/tx_timing.py --corner $(TX_TIMING_CORNER) --out $(RUNS)/tx_timing_$(TX_TIMING_CORNER)

# the word ports' timing on the slice's own clocks for the SDCs, every corner unless one is named
WORD_TIMING_CORNERS = $(if $(filter command line environment,$(origin CORNER)),$(CORNER),typical slow fast)

word-timing: $(STAMP)
	$(PYTHON) benches/word_timing.py --corners $(WORD_TIMING_CORNERS) --out $(RUNS)/word_timing --jobs 3

# every bench of benches/crossed.toml at each of its corners, CROSSED_JOBS runs at a time, then one table
CROSSED_JOBS ?= 2

crossed: $(STAMP) layout
	$(PYTHON) benches/crossed.py --out $(RUNS)/crossed --jobs $(CROSSED_JOBS)

model-parameters: $(STAMP)
	$(PYTHON) benches/model.py --params-only --corner $(CORNER) --out $(RUNS)/model_$(CORNER)

$(RUNS)/model_%/parameters.txt: | $(STAMP)
	$(PYTHON) benches/model.py --params-only --corner $* --out $(RUNS)/model_$*

# design review runs on the link model
RECEIVER_SAMPLES ?= build/signoff/rx/spec/receiver

review-clock-receiver: $(STAMP) model $(RUNS)/model_slow/parameters.txt
	$(PYTHON) benches/review_runs.py clock-receiver --samples $(RECEIVER_SAMPLES) --corner slow --count 30 \
	  --parameters $(RUNS)/model_slow/parameters.txt --out $(RUNS)/review_clock_receiver

review-skew: $(STAMP) model $(RUNS)/model_fast/parameters.txt
	$(PYTHON) benches/review_runs.py skew --steps 10 --parameters $(RUNS)/model_fast/parameters.txt \
	  --out $(RUNS)/review_skew

# the model bench's block runs at -40 C and 105 C at slow and at fast, then the model trained at each
# end, run at the other end's clock-path drift and re-centred there; DRIFT_OPTIONS=--reuse-blocks
# tables the block runs already in the run folders again
DRIFT_CORNERS ?= slow,fast
DRIFT_OPTIONS ?=

drift: $(STAMP) model layout
	$(PYTHON) benches/drift.py --corners $(DRIFT_CORNERS) --out $(RUNS) $(DRIFT_OPTIONS)

# the same at every corner with the RX supply vdd at 1.14, 1.2 and 1.26 V in place of the temperature,
# each point trained and run at the other two, and the re-centring rules held together
SUPPLY_DRIFT_CORNERS ?= typical,slow,fast

supply-drift: $(STAMP) model layout
	$(PYTHON) benches/drift.py --sweep supply --corners $(SUPPLY_DRIFT_CORNERS) --block-jobs 2 --out $(RUNS) $(DRIFT_OPTIONS)

# the transistor lane at its trained code with vdd or vdd_tx moved over a 30 ns ramp after training,
# eight cases, and the lane of sign-off trained at the far end of two of them, SUPPLY_STEP_JOBS at a
# time, then one table; SUPPLY_STEP_OPTIONS=--reuse tables the runs already in the folder again
SUPPLY_STEP_JOBS ?= 5
SUPPLY_STEP_OPTIONS ?=

supply-step: $(STAMP) model layout
	$(PYTHON) benches/supply_step.py --jobs $(SUPPLY_STEP_JOBS) --out $(RUNS)/supply_step $(SUPPLY_STEP_OPTIONS)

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
	$(PYTHON) benches/plot_eye.py build/signoff/lane/spec/lane/typical --png doc/img/lane_eye_typical.png --title "latch output, typical, extracted receiver, from 20 ns"
	$(PYTHON) benches/plot_model.py build/signoff/lane/spec/model/slow/model --trace-png doc/img/training_trace_slow.png --bathtub-png doc/img/bathtub_slow.png --label "slow corner, model on the extracted receiver, run signoff, 3 ps rms random jitter on clock and data"

# link model: the two tops Verilated apart, the firmware and the model in C++17
VERILATOR ?= verilator
CXX ?= g++
CC ?= gcc
RTL_DIR ?= rtl
FIRMWARE_DIR ?= firmware
MODEL_DIR ?= build/model
MODEL_FLAGS := -O2
MODEL_SOURCES := $(wildcard model/*.cpp)
MODEL_HEADERS := $(wildcard model/*.h)
RTL_SOURCES = $(sort $(wildcard $(RTL_DIR)/*.sv))
RTL_HEADERS = $(wildcard $(RTL_DIR)/*.svh)
TEST_SYNCHRONISER := tests/cases/random_synchroniser.sv
RANDOM_RTL_SOURCES = $(filter-out $(RTL_DIR)/synchroniser.sv,$(RTL_SOURCES)) $(TEST_SYNCHRONISER)
VERILATOR_ROOT_DIR = $(shell $(VERILATOR) --getenv VERILATOR_ROOT)
VERILATE = $(VERILATOR) --cc --build -Wall -Wno-fatal -O2 -I$(RTL_DIR) -CFLAGS "$(MODEL_FLAGS)" -MAKEFLAGS "-s"

model: $(MODEL_DIR)/pulselane_model $(MODEL_DIR)/pulselane_model_random_sync

$(MODEL_DIR)/%/Vtx_top__ALL.a: $(RTL_SOURCES) $(RTL_HEADERS) $(TEST_SYNCHRONISER)
	rm -rf $(MODEL_DIR)/$*/tx && mkdir -p $(MODEL_DIR)/$*
	$(VERILATE) --prefix Vtx_top --top-module tx_top -Mdir $(MODEL_DIR)/$*/tx \
	  $(if $(filter random,$*),$(RANDOM_RTL_SOURCES),$(RTL_SOURCES)) > $(MODEL_DIR)/$*-tx.log 2>&1 \
	  || (tail -40 $(MODEL_DIR)/$*-tx.log; false)
	cp $(MODEL_DIR)/$*/tx/Vtx_top__ALL.a $@

$(MODEL_DIR)/%/Vrx_top__ALL.a: $(RTL_SOURCES) $(RTL_HEADERS) $(TEST_SYNCHRONISER) $(MODEL_DIR)/%/Vtx_top__ALL.a
	rm -rf $(MODEL_DIR)/$*/rx && mkdir -p $(MODEL_DIR)/$*
	$(VERILATE) --prefix Vrx_top --top-module rx_top -Mdir $(MODEL_DIR)/$*/rx \
	  $(if $(filter random,$*),$(RANDOM_RTL_SOURCES),$(RTL_SOURCES)) > $(MODEL_DIR)/$*-rx.log 2>&1 \
	  || (tail -40 $(MODEL_DIR)/$*-rx.log; false)
	cp $(MODEL_DIR)/$*/rx/Vrx_top__ALL.a $@

$(MODEL_DIR)/%/pulselane.o: $(FIRMWARE_DIR)/pulselane.c $(FIRMWARE_DIR)/pulselane.h
	mkdir -p $(dir $@)
	$(CC) -std=c99 $(MODEL_FLAGS) -fexceptions -Wall -Wextra -I$(FIRMWARE_DIR) -c $< -o $@

MODEL_INCLUDES = -Imodel -I$(FIRMWARE_DIR) -isystem $(VERILATOR_ROOT_DIR)/include \
  -isystem $(VERILATOR_ROOT_DIR)/include/vltstd
MODEL_OBJECTS := $(patsubst model/%.cpp,$(MODEL_DIR)/objects/%.o,$(filter-out model/link.cpp,$(MODEL_SOURCES)))

$(MODEL_DIR)/objects/%.o: model/%.cpp $(MODEL_HEADERS) $(FIRMWARE_DIR)/pulselane.h
	mkdir -p $(dir $@)
	$(CXX) -std=c++17 $(MODEL_FLAGS) -Wall -Wextra $(MODEL_INCLUDES) -c $< -o $@

# link.cpp sees the Verilated classes, so it is built once for each pair of tops
$(MODEL_DIR)/%/model: model/link.cpp $(MODEL_HEADERS) $(MODEL_OBJECTS) $(MODEL_DIR)/%/Vtx_top__ALL.a \
                      $(MODEL_DIR)/%/Vrx_top__ALL.a $(MODEL_DIR)/%/pulselane.o
	$(CXX) -std=c++17 $(MODEL_FLAGS) -Wall -Wextra $(MODEL_INCLUDES) -isystem $(MODEL_DIR)/$*/tx \
	  -isystem $(MODEL_DIR)/$*/rx $(if $(filter random,$*),-DRANDOM_SYNCHRONISER) -c model/link.cpp \
	  -o $(MODEL_DIR)/$*/link.o
	$(CXX) $(MODEL_FLAGS) $(MODEL_DIR)/$*/link.o $(MODEL_OBJECTS) $(MODEL_DIR)/$*/pulselane.o \
	  $(MODEL_DIR)/$*/Vtx_top__ALL.a $(MODEL_DIR)/$*/Vrx_top__ALL.a $(MODEL_DIR)/$*/tx/libverilated.a \
	  -pthread -latomic -o $@

$(MODEL_DIR)/pulselane_model: $(MODEL_DIR)/plain/model
	cp $< $@

$(MODEL_DIR)/pulselane_model_random_sync: $(MODEL_DIR)/random/model
	cp $< $@

.PRECIOUS: $(MODEL_DIR)/%/Vtx_top__ALL.a $(MODEL_DIR)/%/Vrx_top__ALL.a $(MODEL_DIR)/%/pulselane.o $(MODEL_DIR)/%/model

clean:
	rm -rf build

# cells and flops of both tops by module, synthesised with their hierarchy kept, for the
# sources in rtl/ and for those of LOGIC_SIZE_BEFORE
LOGIC_SIZE_BEFORE ?= 577a898

logic-size: $(STAMP)
	nice -n 10 $(PYTHON) -m pulselane.logicsize --out build/logic_size --before $(LOGIC_SIZE_BEFORE)
