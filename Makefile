SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c

PYTHON ?= python3
CORNER ?= tt_27C_1v80
SLOW_CORNER ?= ss_m40C_1v71
CORNERS := tt_27C_1v80 ss_100C_1v71 ss_m40C_1v71 ff_m40C_1v89
JOBS ?= $(shell nproc)

# Every deck bench of the lane configuration, for the datasheet.
BENCHES ?= $(shell $(PYTHON) -c "import tomllib; print(' '.join(b['name'] for b in \
	tomllib.load(open('signoff/lane.toml', 'rb'))['bench'] if 'deck' in b))")

# The drawn block's schematic files, as its configuration lists them.
DFE_SCHEMATIC := $(shell $(PYTHON) -c "import tomllib; print(' '.join(\
	tomllib.load(open('signoff/dfe_half.toml', 'rb'))['library']['schematic']))")

.PHONY: all setup build channel layout figures channel-plot layout-plot wiring-table layout-figures tables model lane benches \
	frontends flow check signoff clean

all: build

setup:
	PYTHON=$(PYTHON) bash tools/setup.sh

build: channel layout

# DRAWN DFE HALF
# Magic's extraction, through signoff, writes one transistor a finger; the merged netlist is the one
# the configurations simulate (the extracted key), with the parallel fingers as m and mult.
layout: build/extracted/dfe_half_merged.spice

build/gds/dfe_half.gds: layout/dfe_half.py
	$(PYTHON) layout/dfe_half.py --out $@

build/extracted/dfe_half.spice: build/gds/dfe_half.gds $(DFE_SCHEMATIC) signoff/dfe_half.toml
	signoff extract signoff/dfe_half.toml dfe_half -D netlist=

build/extracted/dfe_half_merged.spice: build/extracted/dfe_half.spice tools/merge_fingers.py
	$(PYTHON) tools/merge_fingers.py $< --out $@

# FIGURES
# Only these targets, model, lane and layout-figures write into doc/.
figures: channel-plot layout-plot wiring-table

channel-plot:
	$(PYTHON) tools/make_channel.py --spice build/channel/channel.spice --plot doc/channel_loss.png

layout-plot: build/gds/dfe_half.gds
	$(PYTHON) tools/layout_png.py $< --out doc/layout_dfe_half.png

wiring-table: layout
	$(PYTHON) tools/extracted_table.py --wiring build/extracted/dfe_half_merged.spice --out doc/extracted_wiring.rst

# Schematic and extracted dfe_half side by side at every corner, for the datasheet.
layout-figures: layout
	$(PYTHON) tools/extracted_table.py --simulate --jobs $(JOBS) --out doc/extracted_figures.rst

channel: build/channel/channel.spice

build/channel/channel.spice: model/channel.py tools/make_channel.py
	$(PYTHON) tools/make_channel.py --spice build/channel/channel.spice

tables:
	for corner in $(CORNERS); do \
	  signoff sim signoff/lane.toml tables --corner $$corner || exit 1; \
	done

model: build
	signoff sim signoff/lane.toml model --corner $(SLOW_CORNER) --out build/runs/model
	cp build/runs/model/spec/model/$(SLOW_CORNER)/bathtub.png doc/bathtub_$(SLOW_CORNER).png
	cp build/runs/model/spec/model/$(SLOW_CORNER)/training.png doc/training_$(SLOW_CORNER).png

lane: build
	signoff sim signoff/lane.toml lane --corner $(CORNER) --out build/runs/lane
	cp build/runs/lane/spec/lane/$(CORNER)/eye.png doc/eye_$(CORNER).png

benches:
	mkdir -p build/benches
	for bench in $(BENCHES); do \
	  signoff sim signoff/lane.toml $$bench --corner $(CORNER) --out build/runs/$$bench \
	    | tee build/benches/$$bench.$(CORNER).txt || exit 1; \
	done

# The logic bench's front-end records, one a corner, from the model bench's block decks.
frontends: build
	for corner in $(CORNERS); do \
	  signoff sim signoff/lane.toml frontend --corner $$corner --out build/runs/frontend.$$corner || exit 1; \
	done

# TRAINING LOGIC FLOW
# The OpenROAD flow of rx_ctrl on sky130hd, in build/flow.
flow:
	$(PYTHON) flow/run.py

# pytest exits 5 when it collects no test, which is a failure here.
check: build
	$(PYTHON) -m pytest -q tests; status=$$?; \
	if [ $$status -eq 5 ]; then echo "check: pytest collected no tests"; fi; \
	exit $$status

# The configurations run side by side, each with every core, because the drawn block's own run is
# short and mostly waits on two loop benches; each log is printed whole when all have ended.
signoff: build
	mkdir -p build/signoff-logs
	status=0; pids=""; \
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  name=$$(basename $$config .toml); \
	  signoff run -j $(JOBS) $$config > build/signoff-logs/$$name.log 2>&1 & pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for log in build/signoff-logs/*.log; do cat $$log; done; \
	exit $$status

clean:
	rm -rf build

# PHASE INTERPOLATOR
# The whole turn, one step every eight periods, at the hot slow corner (about 24 CPU minutes, outside CI),
# and the plot of the step and INL against code from the pi bench at the same corner.
.PHONY: pi-turn pi-plot

pi-turn:
	signoff sim signoff/lane.toml pi_turn --corner ss_100C_1v71 --out build/runs/pi_turn

pi-plot:
	signoff sim signoff/lane.toml pi --corner ss_100C_1v71 --out build/runs/pi_plot
	$(PYTHON) tools/pi_plot.py build/runs/pi_plot/spec/pi/ss_100C_1v71/pi_steps.txt \
	  --out doc/pi_ss_100C_1v71.png --title "pi bench, ss_100C_1v71, schematic"
