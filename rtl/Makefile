# Slice logic

SOURCES := $(sort $(wildcard *.sv))
MODULES := $(basename $(SOURCES))
BUILD ?= ../build/rtl
LATCHES := t:$$_DLATCH* t:$$dlatch* t:$$adlatch t:$$_SR_*

# Icarus reports every always_comb with a constant part-select as sensitive to the whole vector,
# which is the intended sensitivity, so those lines are dropped from its output.
ICARUS_NOTE := constant selects in always_\* processes

.PHONY: lint synth reset

lint:
	@for module in $(MODULES); do \
	    echo "lint $$module"; \
	    verilator --lint-only -Wall --quiet-stats -y . --top-module $$module $$module.sv || exit 1; \
	done

synth:
	@mkdir -p $(BUILD)
	TMPDIR=/tmp yosys -q -l $(BUILD)/synth.log \
	    -p 'read_slang $(SOURCES); synth -top wasatch_logic; check -assert; select -assert-none $(LATCHES); tee -q -o $(BUILD)/stat.txt stat'
	@cells=$$(awk '$$2 == "cells" {print $$1; exit}' $(BUILD)/stat.txt); \
	    test -n "$$cells" || { echo "no cell count in $(BUILD)/stat.txt"; exit 1; }; \
	    echo "wasatch_logic cells: $$cells"

reset:
	@mkdir -p $(BUILD)
	@rm -f $(BUILD)/reset_tb.vvp $(BUILD)/reset.log
	@echo "iverilog reset_tb"
	@iverilog -g2012 -o $(BUILD)/reset_tb.vvp -s reset_tb $(SOURCES) tb/reset_tb.sv \
	    > $(BUILD)/iverilog.log 2>&1; status=$$?; \
	    grep -v '$(ICARUS_NOTE)' $(BUILD)/iverilog.log; exit $$status
	@vvp -n $(BUILD)/reset_tb.vvp > $(BUILD)/reset.log; status=$$?; cat $(BUILD)/reset.log; \
	    test $$status -eq 0 && grep -qx 'reset_unknown_outputs = 0' $(BUILD)/reset.log
