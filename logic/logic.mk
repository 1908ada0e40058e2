# Sequencer build for ngspice

IVERILOG ?= iverilog
SEQUENCER_SOURCES := logic/sequencer.sv

.PHONY: logic
logic: build/sequencer.vvp

build/sequencer.vvp: $(SEQUENCER_SOURCES)
	@mkdir -p build
	$(IVERILOG) -g2012 -o $@ $(SEQUENCER_SOURCES)
