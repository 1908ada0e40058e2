# torrid-rail build and sign-off

CONFIG := signoff/torrid_rail.toml
BLOCKS := bias ccii
PYTHON ?= /usr/bin/python3
PYTHON_EXE ?= python3
JOBS ?= $(shell nproc)

include logic/logic.mk

.PHONY: all func test unit layout rules signoff pending clean

all: func

# whole regulator at typical
func: logic layout
	signoff sim $(CONFIG) func --corner tt -j 1

# everything CI runs
test: unit layout rules signoff pending

unit: logic
	$(PYTHON) -m pytest -q tests

# drawn blocks, written to build/gds
layout:
	@mkdir -p build/gds
	for block in $(BLOCKS); do $(PYTHON_EXE) layout/$$block.py || exit 1; done

# own measurement of the kit rules LU.b and wide-metal spacing
rules: layout
	$(PYTHON_EXE) layout/rules.py $(BLOCKS:%=build/gds/%.gds)

signoff: logic layout
	signoff run $(CONFIG) -j $(JOBS)
	for block in $(BLOCKS); do signoff run signoff/$$block.toml -j $(JOBS) || exit 1; done

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build
