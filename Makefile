# iwashi-pam

CORNER ?= tt
VIEW ?= transistor
PYTHON ?= python3
PYTHON_EXE ?= python3
SIGNOFF ?= signoff
RUNS := build/runs

.PHONY: all lane test sizing channel ctle dac clock dll-startup signoff ci budget slicer-mc train ctle-gds ctle-plot datasheet sweep clean rtl reset rtl-test replay flow

all: test lane

# Run the lane by hand
# CORNER=ss runs both slow corners, one after the other. Every corner runs even when one fails, and the target
# fails if signoff sim failed at any corner or left no eye plot.
LANE_CORNERS = $(if $(filter ss,$(CORNER)),ss_hot ss_cold,$(CORNER))

lane:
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

ctle:
	$(SIGNOFF) sim signoff/iwashi.toml ctle --corner $(CORNER)

# Lane logic
RTL := rtl/iwashi_pkg.sv rtl/iwashi_sync.sv rtl/iwashi_tx.sv rtl/iwashi_rx_fifo.sv rtl/iwashi_rx_lane.sv \
	rtl/iwashi_trim_walk.sv rtl/iwashi_train_lane.sv rtl/iwashi_logic.sv
LIBERTY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

rtl:
	test -f $(LIBERTY)
	mkdir -p $(RUNS)/rtl
	yosys -q -l $(RUNS)/rtl/yosys.log -p "read_liberty -lib $(LIBERTY); read_slang $(RTL) --top iwashi_logic; \
		synth -top iwashi_logic -flatten; dfflibmap -liberty $(LIBERTY); opt; abc -liberty $(LIBERTY); \
		opt_clean; check -assert; tee -o $(RUNS)/rtl/stat.txt stat -liberty $(LIBERTY)"
	@awk '/cells$$/ && !done {print "cells = " $$1; done = 1}' $(RUNS)/rtl/stat.txt | grep . 

reset:
	bash benches/reset.sh

rtl-test:
	bash tests/rtl/run.sh

# Logic through the stock OpenROAD flow, with slack at each corner
flow:
	bash flow/run.sh

dac:
	$(SIGNOFF) sim signoff/iwashi.toml dac --corner $(CORNER)

clock:
	$(SIGNOFF) sim signoff/iwashi.toml clock --corner $(CORNER)

# DLL start-up from a discharged loop capacitor at the four corners, and the minimum reset width
dll-startup:
	$(PYTHON) benches/dll_startup.py

# Block benches at the crossed corners, outside CI
# BENCH and CROSSING narrow the run to one bench or one crossing, and the table then stays in the run folder.
# REUSE=1 takes an earlier run's figures wherever the deck with its circuits and the post script are unchanged.
.PHONY: crossings
crossings:
	$(PYTHON) benches/crossings.py $(if $(BENCH),--bench $(BENCH)) $(if $(CROSSING),--crossing $(CROSSING)) \
		$(if $(REUSE),--reuse)

signoff:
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
ctle-gds:
	$(PYTHON) layout/ctle.py --out build/gds/ctle.gds
	$(SIGNOFF) run signoff/ctle.toml --only drc,lvs,pex

# Plot the drawn CTLE with the figures of its last signoff run
ctle-plot:
	$(PYTHON_EXE) layout/plot.py --gds build/gds/ctle.gds --report build/signoff/ctle/report.json --out doc/ctle_layout.png

# Parts not built yet
slicer-mc datasheet sweep:
	@echo "make $@: not built yet (see signoff/pending)" >&2
	@exit 1

clean:
	rm -rf build
