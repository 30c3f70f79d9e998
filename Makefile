SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c

PYTHON ?= python3
CORNER ?= tt_27C_1v80
CORNERS := tt_27C_1v80 ss_100C_1v71 ss_m40C_1v71 ff_m40C_1v89

BENCHES := ctle_ac cal_residue clock_path tg_gap tg_lead latch_tcq discharge dfe_pair mux_delay \
	slicer_threshold cml2cmos deser

.PHONY: all setup build channel tables lane benches check signoff clean

all: build

setup:
	$(PYTHON) -m pip install --quiet -r requirements.txt

build: channel

channel: build/channel/channel.spice

build/channel/channel.spice: model/channel.py tools/make_channel.py
	$(PYTHON) tools/make_channel.py --spice build/channel/channel.spice --plot doc/channel_loss.png

tables:
	for corner in $(CORNERS); do \
	  signoff sim signoff/lane.toml tables --corner $$corner || exit 1; \
	done

lane: build
	signoff sim signoff/lane.toml lane --corner $(CORNER)
	cp build/signoff/lane.sim.lane/spec/lane/$(CORNER)/eye.png doc/eye_$(CORNER).png

benches:
	mkdir -p build/benches
	for bench in $(BENCHES); do \
	  signoff sim signoff/lane.toml $$bench --corner $(CORNER) | tee build/benches/$$bench.$(CORNER).txt || exit 1; \
	done

check: build
	$(PYTHON) -m pytest -q tests

signoff: build
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  signoff run $$config || exit 1; \
	done

clean:
	rm -rf build
