# iwashi-pam

CORNER ?= tt
VIEW ?= transistor
PYTHON ?= python3
PYTHON_EXE ?= python3
SIGNOFF ?= signoff
RUNS := build/runs

.PHONY: all lane test sizing channel ctle dac clock dll-startup signoff ci budget slicer-mc train ctle-gds ctle-plot datasheet sweep clean rtl reset rtl-test replay

all: test lane

# Run the lane by hand
# CORNER=ss runs both slow corners, one after the other. Every corner runs even when one fails, and the target
# fails if signoff sim failed at any corner or left no eye plot.
LANE_CORNERS = $(if $(filter ss,$(CORNER)),ss_hot ss_cold,$(CORNER))

lane: $(if $(filter behavioural,$(VIEW)),,build/gds/ctle.gds)
ifeq ($(VIEW),behavioural)
	mkdir -p $(RUNS)/lane-behavioural
	$(PYTHON) benches/lane.py --view behavioural --dir $(RUNS)/lane-behavioural --plot $(RUNS)/lane-behavioural/eye.png
else
	status=0; \
	for corner in $(LANE_CORNERS); do \
		rm -f doc/eye_$$corner.png; \
		IWASHI_PLOT=$(CURDIR)/doc/eye_$$corner.png $(SIGNOFF) sim signoff/iwashi.toml lane --corner $$corner || status=1; \
		test -f doc/eye_$$corner.png || { echo "make lane: no eye plot at $$corner" >&2; status=1; }; \
	done; \
	exit $$status
endif

# Replay the slicers at tight tolerance on a lane run's recorded inputs
# LANE_RUN defaults to the first folder with the corner's lane waveforms: a lane.py run of your own, then signoff's.
LANE_RUN ?= $(patsubst %/lane_waves.txt,%,$(firstword $(wildcard $(RUNS)/lane-$(CORNER)/lane_waves.txt \
	build/signoff/iwashi.sim.lane/spec/lane/$(CORNER)/lane_waves.txt build/signoff/iwashi/spec/lane/$(CORNER)/lane_waves.txt)))

replay:
	@test -n "$(LANE_RUN)" || { echo "make replay: no lane waveforms at $(CORNER), run make lane CORNER=$(CORNER) first" >&2; exit 1; }
	mkdir -p $(RUNS)/replay-$(CORNER)
	$(PYTHON) benches/replay.py --run $(LANE_RUN) --dir $(RUNS)/replay-$(CORNER)

# Drawn CTLE, which every bench of signoff/iwashi.toml and signoff/ctle.toml simulates from its extraction
build/gds/ctle.gds: layout/ctle.py
	$(PYTHON) layout/ctle.py --out $@

# Unit tests of the measurement code
test:
	$(PYTHON) -m pytest -q tests

# Device and gate tables
sizing:
	$(PYTHON) sizing/tables.py

# Channel loss and pulse check
channel:
	mkdir -p $(RUNS)/channel
	$(PYTHON) benches/channel_check.py --dir $(RUNS)/channel --plot doc/channel_loss.png

ctle: build/gds/ctle.gds
	$(SIGNOFF) sim signoff/iwashi.toml ctle --corner $(CORNER)

# Lane logic
RTL := rtl/iwashi_pkg.sv rtl/iwashi_sync.sv rtl/iwashi_tx.sv rtl/iwashi_rx_fifo.sv rtl/iwashi_rx_lane.sv \
	rtl/iwashi_trim_walk.sv rtl/iwashi_train_lane.sv rtl/iwashi_logic.sv
LIBERTY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

rtl:
	test -f $(LIBERTY)
	mkdir -p $(RUNS)/rtl
	yosys -q -l $(RUNS)/rtl/yosys.log -p "read_liberty -lib $(LIBERTY); read_slang $(RTL) --top iwashi_logic; \
		synth -top iwashi_logic -flatten; dfflibmap -liberty $(LIBERTY); abc -liberty $(LIBERTY); \
		opt_clean; check -assert; tee -o $(RUNS)/rtl/stat.txt stat -liberty $(LIBERTY)"
	@awk '/cells$$/ && !done {print "cells = " $$1; done = 1}' $(RUNS)/rtl/stat.txt | grep . 

reset:
	bash benches/reset.sh

rtl-test:
	bash tests/rtl/run.sh

dac: build/gds/ctle.gds
	$(SIGNOFF) sim signoff/iwashi.toml dac --corner $(CORNER)

clock: build/gds/ctle.gds
	$(SIGNOFF) sim signoff/iwashi.toml clock --corner $(CORNER)

# DLL start-up from a discharged loop capacitor at the four corners, and the minimum reset width
dll-startup:
	$(PYTHON) benches/dll_startup.py

# Block benches at the crossed corners, outside CI, judged by signoff and written to doc/crossings.md
# CROSSINGS (commas between names) and CROSSING_BENCHES narrow the run, and CROSSINGS_RUN and CROSSINGS_PAGE
# keep a narrowed run apart. The page is written even when a row misses, and the target then fails with
# signoff's status.
CROSSINGS ?= ss_cold_rclow,ff_hot_low,sf_tt,fs_tt,sf_hot,fs_hot,ss_hot_rclow,ff_cold_rchigh
CROSSING_BENCHES ?= ctle dac slicer clock tx tx_sst_z tx_ser4_margin rx_digital
CROSSINGS_RUN ?= $(RUNS)/crossings
CROSSINGS_PAGE ?= doc/crossings.md
JOBS ?= 2

.PHONY: crossings
crossings: build/gds/ctle.gds
	mkdir -p $(RUNS)
	commit=$$(git describe --always --dirty --abbrev=7); date=$$(date -u '+%Y-%m-%d %H:%M UTC'); \
	{ $(SIGNOFF) sim benches/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) -j $(JOBS) \
		--out $(CROSSINGS_RUN); echo $$? > $(CROSSINGS_RUN).status; } 2>&1 | tee $(CROSSINGS_RUN).log; \
	$(PYTHON) benches/crossings_page.py --run $(CROSSINGS_RUN) --commit $$commit --date "$$date" \
		--out $(CROSSINGS_PAGE) || exit 1; \
	exit $$(cat $(CROSSINGS_RUN).status)

signoff: build/gds/ctle.gds
	$(SIGNOFF) run signoff/iwashi.toml

ci:
	bash .ci/run

# Peak-distortion budget of the three eyes from the pulse bench
budget:
	$(PYTHON) -m model.budget --corner $(CORNER)

# Train 8 lanes under cocotb on the model case of the corner, and plot their codes
TRAIN_CASE ?= tests/cases/model_$(CORNER).json

train:
	mkdir -p $(RUNS)/train-$(CORNER)
	$(PYTHON) benches/logic/train.py --case $(TRAIN_CASE) --dir $(RUNS)/train-$(CORNER) --plot doc/training_trace.png

# Draw the CTLE, then check and extract it; the lane benches simulate this extraction
ctle-gds: build/gds/ctle.gds
	$(SIGNOFF) run signoff/ctle.toml --only drc,lvs,pex

# Plot the drawn CTLE with the figures of its last signoff run
ctle-plot: build/gds/ctle.gds
	$(PYTHON_EXE) layout/plot.py --gds build/gds/ctle.gds --report build/signoff/ctle/report.json --out doc/ctle_layout.png

# Parts not built yet
slicer-mc datasheet sweep:
	@echo "make $@: not built yet (see signoff/pending)" >&2
	@exit 1

clean:
	rm -rf build
