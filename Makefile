# tisdq build, benches and tests

SHELL := /bin/bash
PYTHON ?= python3
CONFIG := signoff/tisdq.toml
CORNER ?= tt

.PHONY: all setup tools channels lane strobe delay unit-tests test tables plots clean

all: tools channels

# install what the flow needs on a fresh machine (root)
setup:
	apt-get update -qq
	DEBIAN_FRONTEND=noninteractive apt-get install -y -qq gnuplot-nox
	command -v verilator > /dev/null || DEBIAN_FRONTEND=noninteractive apt-get install -y -qq verilator
	command -v iverilog > /dev/null || DEBIAN_FRONTEND=noninteractive apt-get install -y -qq iverilog
	$(PYTHON) -m pip install -q scikit-rf
	$(MAKE) all

tools:
	$(MAKE) -C src

channels: build/channels/.built
build/channels/.built: tools/channels/build_channels.py
	@mkdir -p build/channels
	$(PYTHON) tools/channels/build_channels.py build/channels
	@touch $@

# one bench at one corner, while working
lane: all
	signoff sim $(CONFIG) lane --corner $(CORNER)

strobe: all
	signoff sim $(CONFIG) strobe --corner $(CORNER)

delay: all
	signoff sim $(CONFIG) delay --corner $(CORNER)

unit-tests: all
	$(MAKE) -C src test
	$(MAKE) model-tests
	bash tests/channels/run.sh build/channels-test

# every test, then the whole sign-off
test: unit-tests logic-bench model-bench
	@echo "== signoff/pending"; cat signoff/pending
	TIMEFORMAT='signoff run CPU: %U s user, %S s system, %R s wall'; time signoff run $(CONFIG)
	bash tools/cpu-table build/signoff/tisdq-w1

# device tables, committed with their generator
tables: tools
	bash tools/tables/run.sh

# small PNG plots for the docs, from the last runs' data files
LANE_CORNER ?= ss
LANE_RUN ?= build/signoff/tisdq-w1/spec/lane/$(LANE_CORNER)
STROBE_RUN ?= build/signoff/tisdq-w1/spec/strobe/tt
MODEL_RUN ?= build/signoff/tisdq-w1/spec/model/tt
plots: tools
	bash tests/channels/run.sh build/channels-test
	gnuplot -e "data='build/channels-test/test'; output='doc/plots/channel_loss.png'" tools/plots/channel_loss.gp
	tools/plots/lane_eye.sh $(LANE_RUN) $(LANE_RUN)/lane.fig build/lane_eye.dat
	gnuplot -e "data='build/lane_eye.dat'; output='doc/plots/lane_eye_$(LANE_CORNER).png'; label='long channel, $(LANE_CORNER)'" tools/plots/eye.gp
	gnuplot -e "data='$(STROBE_RUN)/loop_in40_dly0_pos.trace'; output='doc/plots/duty_loop.png'" tools/plots/duty_loop.gp
	gnuplot -e "data='$(MODEL_RUN)/training.trace'; output='doc/plots/training.png'; label='long channel, tt'" tools/plots/training.gp
	gnuplot -e "data='$(MODEL_RUN)/bathtub.dat'; output='doc/plots/bathtub.png'; label='long channel, tt'" tools/plots/bathtub.gp

clean:
	rm -rf build work

# logic: lint, the logic bench around the behavioural slice, and the reset test
LOGIC_TOP := tisdq_logic
LOGIC_SOURCES := rtl/tisdq_pkg.sv $(filter-out rtl/tisdq_pkg.sv,$(sort $(wildcard rtl/*.sv)))
LOGIC_BUILD ?= build/logic
MODEL_SOURCES := src/model/parameters.cpp src/model/slice.cpp src/model/link.cpp src/meas/prbs.cpp src/meas/number.cpp src/meas/waveform.cpp
LOGIC_BENCH_SOURCES := benches/logic/logic_bench.cpp $(MODEL_SOURCES)

.PHONY: logic-lint logic-bench model-tests logic reset

logic-lint:
	verilator --lint-only -Wall --top-module $(LOGIC_TOP) $(LOGIC_SOURCES)

logic-bench: $(LOGIC_BUILD)/tisdq-logic-bench
$(LOGIC_BUILD)/tisdq-logic-bench: $(LOGIC_SOURCES) $(LOGIC_BENCH_SOURCES) $(wildcard src/model/*.hpp)
	@mkdir -p $(LOGIC_BUILD)
	verilator --cc --exe --build -j 1 -Wall --top-module $(LOGIC_TOP) --Mdir $(LOGIC_BUILD)/obj \
	  -o ../tisdq-logic-bench -CFLAGS "-std=c++17 -I$(CURDIR)/src" -MAKEFLAGS "VM_PARALLEL_BUILDS=0 OPT_FAST=-O1 OPT_SLOW=-O0 OPT_GLOBAL=-O0" \
	  $(LOGIC_SOURCES) $(abspath $(LOGIC_BENCH_SOURCES)) > $(LOGIC_BUILD)/build.log

model-tests: $(LOGIC_BUILD)/model-tests
	$(LOGIC_BUILD)/model-tests
$(LOGIC_BUILD)/model-tests: tests/model/model_test.cpp $(MODEL_SOURCES) $(wildcard src/model/*.hpp)
	@mkdir -p $(LOGIC_BUILD)
	$(CXX) -std=c++17 -O1 -Wall -Wextra -pedantic -Isrc tests/model/model_test.cpp $(MODEL_SOURCES) -o $@

logic: logic-lint
	signoff sim $(CONFIG) logic --corner tt

reset:
	signoff sim $(CONFIG) reset --corner tt

# model bench: the Verilated logic trains the link model on block runs of the transistors
MODEL_BENCH_SOURCES := src/tools/tisdq_model_bench.cpp src/model/parameters.cpp src/model/slice.cpp src/model/link.cpp \
  $(sort $(wildcard src/meas/*.cpp))

.PHONY: model-bench
model-bench: $(LOGIC_BUILD)/tisdq-model-bench
$(LOGIC_BUILD)/tisdq-model-bench: $(LOGIC_SOURCES) $(MODEL_BENCH_SOURCES) $(wildcard src/model/*.hpp) $(wildcard src/meas/*.hpp)
	@mkdir -p $(LOGIC_BUILD)
	verilator --cc --exe --build -j 1 -Wall --top-module $(LOGIC_TOP) --Mdir $(LOGIC_BUILD)/model-obj \
	  -o ../tisdq-model-bench -CFLAGS "-std=c++17 -O2 -I$(CURDIR)/src" -MAKEFLAGS "VM_PARALLEL_BUILDS=0 OPT_FAST=-O2 OPT_SLOW=-O0 OPT_GLOBAL=-O2" \
	  $(LOGIC_SOURCES) $(abspath $(MODEL_BENCH_SOURCES)) > $(LOGIC_BUILD)/model-build.log

.PHONY: model
model: all
	signoff sim $(CONFIG) model --corner $(CORNER)

# crossed corners: each block's shortest unit bench once at every crossing, outside signoff
CROSSED_DECKS := drv40_tb term_tb rxdqs_tb ckgen_tb rxamp_tb sampler_tb dutydet_tb gate_delay_tb dsk_tb demux_tb \
  dcc_ends_tb dly_tb
RUN ?= build/crossed

.PHONY: crossed crossed-cover
crossed: crossed-cover
	tools/crossed-run $(RUN) $(CROSSED_DECKS)

# Match each deck's instances to the subcircuits of every listed cell. A node can carry a cell's
# name (pad), so only the last field of an instance line that is not a parameter is read.
crossed-cover:
	@for cell in $$(sed -n 's/^cells = \[\(.*\)\]/\1/p' $(CONFIG) | tr -d '",'); do \
	  subckts=" $$(awk 'tolower($$1) == ".subckt" { printf "%s ", tolower($$2) }' ip/$$cell.sp)"; \
	  decks=$$(for deck in $(CROSSED_DECKS); do \
	    awk -v subckts="$$subckts" -v deck=$$deck 'tolower($$1) ~ /^x/ { \
	      for (i = NF; i > 1 && $$i ~ /=/; i--) ; \
	      if (index(subckts, " " tolower($$i) " ")) { print deck; exit } }' benches/unit/$$deck.sp; done); \
	  [ -n "$$decks" ] || { echo "crossed: no deck exercises $$cell" >&2; exit 1; }; \
	  echo "crossed: $$cell in" $$decks >&2; \
	done
