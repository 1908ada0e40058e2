# torrid-rail build and sign-off

SHELL := /bin/bash
CONFIG := signoff/torrid_rail.toml
BLOCKS := bias ccii
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON ?= /usr/bin/python3
PYTHON_EXE ?= python3
JOBS ?= $(shell nproc)

# the whole regulator at typical, also when logic.mk brings its own rules first
.DEFAULT_GOAL := all

include logic/logic.mk

.PHONY: all func test packages unit layout rules signoff pending crossings dc-corners model curves clean

all: func

# whole regulator at typical
func: logic layout
	signoff sim $(CONFIG) func --corner tt -j 1

# everything CI runs
test: packages unit layout rules signoff pending

unit: packages logic
	$(PYTHON) -m pytest -q tests

# Debian packages of the tests, installed when missing
packages:
	@missing=$$(for package in $$(grep -v '^#' .ci/packages); do \
	    dpkg -s $$package >/dev/null 2>&1 || echo $$package; done); \
	if [ -n "$$missing" ]; then \
	    echo "installing $$missing"; \
	    if [ $$(id -u) -eq 0 ]; then apt-get update -qq && DEBIAN_FRONTEND=noninteractive apt-get install -y -qq $$missing; \
	    else sudo apt-get update -qq && sudo DEBIAN_FRONTEND=noninteractive apt-get install -y -qq $$missing; fi; \
	fi

# drawn blocks, written to build/gds
layout:
	@mkdir -p build/gds
	for block in $(BLOCKS); do $(PYTHON_EXE) layout/$$block.py || exit 1; done

# own measurement of the kit rules LU.b and wide-metal spacing
rules: layout
	$(PYTHON_EXE) layout/rules.py $(BLOCKS:%=build/gds/%.gds)

# run every configuration, keep each log, and fail if any one failed
signoff: logic layout
	@mkdir -p build
	@status=0; for config in $(CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    echo "== signoff run $$config"; \
	    signoff run $$config -j $(JOBS) 2>&1 | tee build/signoff-$$name.log; \
	    [ $${PIPESTATUS[0]} -eq 0 ] || status=1; \
	done; exit $$status

# shortest bench of each block at the corner crossings, outside CI
crossings:
	signoff run crossings/torrid_rail_crossings.toml -j 2

# the 30 mismatch samples of dc at the two extreme corners, outside CI
dc-corners: logic layout
	for corner in slow_cold fast_hot; do \
	    signoff sim $(CONFIG) dc --corner $$corner --samples 30 -j $(JOBS) --out build/signoff/dc_$$corner || exit 1; \
	done

# sequencer bench, flow and picture of the routed block
.PHONY: logic-bench flow sequencer-layout

logic-bench:
	bash logic/bench.sh

flow:
	bash logic/flow.sh

# picture of the routed block, outside CI
sequencer-layout: flow
	@mkdir -p build/gds
	cp build/flow/results/ihp-sg13g2/sequencer/base/6_final.gds build/gds/sequencer.gds
	$(PYTHON_EXE) layout/plot.py sequencer

# model bench at the three corners and its datasheet plots, outside CI
model: layout
	signoff sim $(CONFIG) model --corner tt,slow_cold,fast_hot -j 1 --out build/signoff/model
	$(PYTHON) model/plots.py build/signoff/model/spec/model doc $$(git rev-parse --short HEAD)

# datasheet curves from the extracted regulator, outside CI
# Each corner runs its two benches side by side, one ngspice thread each.
curves: logic layout
	@mkdir -p build/curves
	@for corner in tt slow_cold fast_hot; do \
	    echo "== curves at $$corner"; \
	    for bench in load_curve startup_curve; do \
	        signoff sim doc/curves.toml $$bench --corner $$corner -j 1 --out build/curves/$${bench}_$$corner \
	            > build/curves/$${bench}_$$corner.log 2>&1 & \
	    done; \
	    status=0; for job in $$(jobs -p); do wait $$job || status=1; done; \
	    tail -n 1 build/curves/*_$$corner.log; \
	    [ $$status -eq 0 ] || { echo "a curve run failed at $$corner"; exit 1; }; \
	done
	$(PYTHON) benches/curves/plot.py build/curves doc

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build
