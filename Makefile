# ==============================================================================
# Makefile    build and test targets of pantherm
# ==============================================================================

IVERILOG ?= iverilog
VVP      ?= vvp
BUILD    := build/rtl

CTRL_SOURCES := rtl/pantherm_ctrl.sv
COSIM_TOP    := rtl/pantherm_ctrl_cosim.sv
TESTBENCH    := tb/pantherm_ctrl_tb.sv

PYTHON   ?= python3
SIGNOFF  ?= signoff

.PHONY: all rtl rtl-test test pytest signoff convert constants clean

all: rtl

# ------------------------------------------------------------------------------
# Logic
# ------------------------------------------------------------------------------

# compiled logic that the whole-circuit bench loads through d_cosim
rtl: $(BUILD)/pantherm_ctrl_cosim.vvp

$(BUILD)/pantherm_ctrl_cosim.vvp: $(CTRL_SOURCES) $(COSIM_TOP) | $(BUILD)
	$(IVERILOG) -g2012 -Wall -s pantherm_ctrl_cosim -o $@ $(CTRL_SOURCES) $(COSIM_TOP)

$(BUILD)/pantherm_ctrl_tb.vvp: $(CTRL_SOURCES) $(TESTBENCH) | $(BUILD)
	$(IVERILOG) -g2012 -Wall -s pantherm_ctrl_tb -o $@ $(CTRL_SOURCES) $(TESTBENCH)

rtl-test: $(BUILD)/pantherm_ctrl_tb.vvp
	$(VVP) -n $<

$(BUILD):
	mkdir -p $@

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

test: rtl
	$(PYTHON) -m pytest -q
	@echo "---- signoff/pending ----"
	@cat signoff/pending
	$(SIGNOFF) run signoff/pantherm.toml

pytest:
	$(PYTHON) -m pytest -q

signoff: rtl
	$(SIGNOFF) run signoff/pantherm.toml

# ------------------------------------------------------------------------------
# Design runs
# ------------------------------------------------------------------------------

# one conversion of the typical schematic at 27 C
convert:
	$(PYTHON) tools/convert.py

# refit pantherm/constants.py on the typical schematic
constants:
	$(PYTHON) tools/fit_constants.py

clean:
	rm -rf build
