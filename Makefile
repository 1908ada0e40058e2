# torrid-rail build and sign-off

CONFIG := signoff/torrid_rail.toml
PYTHON ?= /usr/bin/python3
JOBS ?= $(shell nproc)

include logic/logic.mk

.PHONY: all func test unit signoff pending crossings clean

all: func

# whole regulator at typical
func: logic
	signoff sim $(CONFIG) func --corner tt -j 1

# everything CI runs
test: unit signoff pending

unit: logic
	$(PYTHON) -m pytest -q tests

signoff: logic
	signoff run $(CONFIG) -j $(JOBS)

# shortest bench of each block at the corner crossings, outside CI
crossings:
	signoff run crossings/torrid_rail_crossings.toml -j 2

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build
