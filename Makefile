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
	rtl/iwashi_trim_walk.sv rtl/iwashi_train_lane.sv rtl/iwashi_lane.sv rtl/iwashi_logic.sv
LIBERTY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

rtl:
	test -f $(LIBERTY)
	mkdir -p $(RUNS)/rtl
	yosys -q -l $(RUNS)/rtl/yosys.log -p "read_liberty -lib $(LIBERTY); read_slang $(RTL) --top iwashi_logic; \
		synth -top iwashi_logic -flatten; dfflibmap -liberty $(LIBERTY); opt; abc -liberty $(LIBERTY); \
		opt_clean; check -assert; tee -o $(RUNS)/rtl/stat.txt stat -liberty $(LIBERTY)"
	@awk '/cells$$/ && !done {print "cells = " $$1; done = 1}' $(RUNS)/rtl/stat.txt | grep . 
	yosys -q -l $(RUNS)/rtl/lane_yosys.log -p "read_liberty -lib $(LIBERTY); read_slang $(RTL) --top iwashi_lane; \
		synth -top iwashi_lane -flatten; dfflibmap -liberty $(LIBERTY); opt; abc -liberty $(LIBERTY); \
		opt_clean; check -assert; tee -o $(RUNS)/rtl/lane_stat.txt stat -liberty $(LIBERTY)"
	@awk '/cells$$/ && !done {print "lane_cells = " $$1; done = 1}' $(RUNS)/rtl/lane_stat.txt | grep . 

reset:
	bash benches/reset.sh

rtl-test:
	bash tests/rtl/run.sh

# Logic through the stock OpenROAD flow, with slack at each corner
flow:
	bash flow/run.sh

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

# Datasheet from the last signoff run of signoff/iwashi.toml
DATASHEET_RUN ?= build/signoff/iwashi

datasheet:
	$(PYTHON) benches/datasheet.py --run $(DATASHEET_RUN)

# Sweep of supply, temperature and channel at tt: training and the model at every point, the transistor lane at
# the ends of each range and on the skin-dominated trace, the clock bench at the supply and temperature ends,
# then doc/sweep.md and doc/margin_scan.png.
# A point is named BENCH_PARAMETER_VALUE (or BENCH_base) and keeps its record in build/sweep/POINT.txt, so an
# interrupted sweep runs only its missing points. Remove build/sweep to run every point again.
SWEEP := build/sweep
SWEEP_JOBS ?= 3
SWEEP_LANE := lane_base lane_vdd_1.71 lane_vdd_1.89 lane_temp_-40 lane_temp_125 lane_channel_mm_8 lane_channel_mm_16 \
	lane_channel_skin_1
SWEEP_MODEL := model_vdd_1.75 model_vdd_1.85 model_temp_0 model_temp_85 model_channel_mm_10 model_channel_mm_14
SWEEP_CLOCK := clock_base clock_vdd_1.71 clock_vdd_1.89 clock_temp_-40 clock_temp_125
SWEEP_POINTS := $(SWEEP_LANE) $(SWEEP_MODEL) $(SWEEP_CLOCK)
SWEEP_CHANNELS := trace12mm trace8mm trace10mm trace14mm trace16mm trace12mm_skin

sweep: build/gds/ctle.gds
	$(MAKE) -j $(SWEEP_JOBS) $(SWEEP_POINTS:%=$(SWEEP)/%.txt) $(SWEEP_CHANNELS:%=$(SWEEP)/channel/%.log)
	$(PYTHON) benches/sweep.py --runs $(SWEEP) --points $(SWEEP_POINTS) --channels $(SWEEP_CHANNELS) \
		--page doc/sweep.md --plot doc/margin_scan.png

# Check one channel netlist against its line, keeping a failed check's log and exit status
$(SWEEP)/channel/%.log: channel/%.sp channel/fit.py benches/channel_check.py
	@mkdir -p $(SWEEP)/channel
	$(PYTHON) benches/channel_check.py --variant $* --dir $(SWEEP)/channel/$* > $@.part 2>&1; \
		echo "exit = $$?" >> $@.part; mv $@.part $@

# Run one point through signoff sim and record its commit, times and exit status, failed runs too
$(SWEEP)/%.txt:
	@mkdir -p $(SWEEP)
	@point=$*; bench=$${point%%_*}; rest=$${point#*_}; \
	if [ "$$rest" = base ]; then at=""; else at="--at $${rest%_*}=$${rest##*_}"; fi; \
	commit=$$(git rev-parse HEAD); changes=$$(git status --porcelain --untracked-files=no | wc -l); \
	started=$$(date -u +%Y-%m-%dT%H:%M:%SZ); \
	echo "sweep: $$point: $(SIGNOFF) sim signoff/iwashi.toml $$bench --corner tt $$at"; \
	$(SIGNOFF) sim signoff/iwashi.toml $$bench --corner tt -j 1 $$at --out $(SWEEP)/$$point > $(SWEEP)/$$point.log 2>&1; \
	status=$$?; \
	printf 'point = %s\nbench = %s\nat = %s\ncommit = %s\nchanged_files = %s\nstarted = %s\nfinished = %s\nexit = %s\n' \
		"$$point" "$$bench" "$${at#--at }" "$$commit" "$$changes" "$$started" "$$(date -u +%Y-%m-%dT%H:%M:%SZ)" \
		"$$status" > $@; \
	echo "sweep: $$point: exit $$status"

# Slicer offset over mismatch at the four corners, then its page and histogram
# Every corner runs even when one fails, and the page is written from what they printed. The target fails if
# signoff sim failed at any corner or the page could not read every sample.
SAMPLES ?= 200
JOBS ?= 2
MC_CORNERS := tt ss_hot ss_cold ff_cold
MC_RUNS := $(RUNS)/slicer-mc

slicer-mc: build/gds/ctle.gds
	mkdir -p $(MC_RUNS)
	printf 'commit = %s\ntree = %s\nstarted = %s\n' "$$(git rev-parse --short HEAD)" \
		"$$(test -z "$$(git status --porcelain)" && echo clean || echo modified)" \
		"$$(date -u '+%Y-%m-%d %H:%M UTC')" > $(MC_RUNS)/stamp.txt
	status=0; \
	for corner in $(MC_CORNERS); do \
		$(SIGNOFF) sim signoff/iwashi.toml slicer --corner $$corner --samples $(SAMPLES) -j $(JOBS) \
			--out $(MC_RUNS)/$$corner || status=1; \
	done; \
	$(PYTHON) benches/slicer_mc.py --runs $(MC_RUNS) --samples $(SAMPLES) || status=1; \
	exit $$status

clean:
	rm -rf build
