# ==============================================================================
# Makefile    build and test targets of pantherm
# ==============================================================================

IVERILOG ?= iverilog
VVP      ?= vvp
BUILD    := build/rtl

# The clk domain's clock gate is the kit cell sg13g2_lgcp_1, which every
# Icarus build takes from the kit's own Verilog model.
CELL_MODELS  := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog/sg13g2_stdcell.v \
                $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog/sg13g2_udp.v
CTRL_SOURCES := rtl/pantherm_ctrl.sv $(CELL_MODELS)
COSIM_TOP    := rtl/pantherm_ctrl_cosim.sv
TESTBENCH    := tb/pantherm_ctrl_tb.sv
MODEL_TOP    := model/pantherm_model.sv tb/pantherm_model_top.sv

PYTHON   ?= python3
SIGNOFF  ?= signoff
KLAYOUT  ?= klayout
MAGIC    ?= magic
MAGICRC  := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

export KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

.PHONY: all rtl rtl-test logic-bench reset-test flow model-convert layout extract lef layout-png ties area floorplan test \
        constants-check pytest signoff convert constants crossings spread split lock transfer periods \
        noise vref plots clean

all: rtl layout lef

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

# one full conversion of the model with its typical figures at 27 C
$(BUILD)/pantherm_model_top.vvp: $(CTRL_SOURCES) $(MODEL_TOP) | $(BUILD)
	$(IVERILOG) -g2012 -Wall -s pantherm_model_top -o $@ $(CTRL_SOURCES) $(MODEL_TOP)

model-convert: $(BUILD)/pantherm_model_top.vvp
	$(VVP) -n $<

$(BUILD):
	mkdir -p $@

# ------------------------------------------------------------------------------
# Logic benches and flow (signoff command benches)
# ------------------------------------------------------------------------------

BENCH_DIR   := $(or $(SIGNOFF_DIR),$(BUILD))
MODEL       := model/pantherm_model.sv
LOGIC_BENCH := tb/pantherm_logic_tb.sv
RESET_BENCH := tb/pantherm_reset_tb.sv

# plusargs that put the PTAT half period above the VREF one, so mu > 1
SATURATING  := +vptat=1.2 +vref=0.9 +trim_code=16 +expect_saturation

# $(call simulate,LOG,FIGURE,ARGS) runs vvp, prints its log and fails when vvp
# fails or when the log has no FIGURE line, so a run that died early is never
# read as a pass.
define simulate
	@$(VVP) -n $(3) > $(1) 2>&1; status=$$?; cat $(1); \
	 if [ $$status -ne 0 ]; then echo "vvp failed with status $$status" >&2; exit $$status; fi; \
	 grep -Eq '^$(2) = [0-9]+$$' $(1) || { echo "no $(2) line in $(1)" >&2; exit 1; }
endef

logic-bench: $(CTRL_SOURCES) $(MODEL) $(LOGIC_BENCH)
	@mkdir -p $(BENCH_DIR)
	@$(IVERILOG) -g2012 -Wall -s pantherm_logic_tb -o $(BENCH_DIR)/pantherm_logic_tb.vvp \
	   $(CTRL_SOURCES) $(MODEL) $(LOGIC_BENCH)
	$(call simulate,$(BENCH_DIR)/logic_typical.log,failures,$(BENCH_DIR)/pantherm_logic_tb.vvp)
	$(call simulate,$(BENCH_DIR)/logic_saturating.log,failures,$(BENCH_DIR)/pantherm_logic_tb.vvp $(SATURATING))

reset-test: $(CTRL_SOURCES) $(RESET_BENCH)
	@mkdir -p $(BENCH_DIR)
	@$(IVERILOG) -g2012 -Wall -s pantherm_reset_tb -o $(BENCH_DIR)/pantherm_reset_tb.vvp \
	   $(CTRL_SOURCES) $(RESET_BENCH)
	$(call simulate,$(BENCH_DIR)/reset.log,unknown_outputs,$(BENCH_DIR)/pantherm_reset_tb.vvp)

flow:
	flow/run_flow.sh

# ------------------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------------------

# blocks drawn so far, each with build/gds/CELL.gds
DRAWN := ramp_pair bandgap trim

layout: $(DRAWN:%=build/gds/%.gds)

# The kit's cell library writes its preprocessed cell code under a fixed name in
# the temporary directory, so each layout run gets a directory of its own to
# keep runs side by side (the fault builds) from deleting each other's file.
define klayout_run
	scratch=$$(mktemp -d) && TMPDIR=$$scratch $(KLAYOUT) -zz -r $(1); \
	status=$$?; rm -rf $$scratch; exit $$status
endef

build/gds/ramp_pair.gds: layout/ramp_pair.py
	$(call klayout_run,layout/ramp_pair.py)

build/gds/bandgap.gds: layout/bandgap.py blocks/bandgap.spice
	$(call klayout_run,layout/bandgap.py)

# trim reads its devices and sizes from its schematic
build/gds/trim.gds: layout/trim.py blocks/trim.spice
	$(call klayout_run,layout/trim.py)

# flat netlists of the drawn blocks, as signoff simulates them
extract: build/extracted/ramp_pair.spice build/extracted/bandgap_selft0.spice build/extracted/trim.spice

build/extracted/ramp_pair.spice: build/gds/ramp_pair.gds blocks/ramp_pair.spice blocks/converter.spice \
                                 blocks/comparator.spice blocks/phase_driver.spice
	$(SIGNOFF) extract signoff/ramp_pair.toml ramp_pair

build/extracted/bandgap.spice: build/gds/bandgap.gds blocks/bandgap.spice
	$(SIGNOFF) extract -D selft_netlist= signoff/bandgap.toml bandgap

# The bandgap is signed off on its extraction with the npn13G2 self-heating off,
# because the kit defaults to selft=1 and Magic writes none.
build/extracted/bandgap_selft0.spice: build/extracted/bandgap.spice tools/selft_off.py
	$(PYTHON) tools/selft_off.py $< $@

build/extracted/trim.spice: build/gds/trim.gds blocks/trim.spice
	$(SIGNOFF) extract signoff/trim.toml trim

# LEF abstract of each drawn block. A failed run leaves no LEF behind.
lef: $(DRAWN:%=build/lef/%.lef)

build/lef/%.lef: build/gds/%.gds tools/lef.tcl
	@mkdir -p build/lef
	@rm -f $@
	LEF_CELL=$* LEF_GDS=$< LEF_OUT=$@ $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) tools/lef.tcl \
	  > build/lef/$*.log 2>&1 || { cat build/lef/$*.log >&2; rm -f $@; exit 1; }
	@test -s $@ || { echo "no LEF written for $*" >&2; exit 1; }

# committed pictures for the datasheet, remade by hand after a layout change
layout-png: $(DRAWN:%=build/gds/%.gds)
	$(call klayout_run,layout/block_png.py -rd cell=ramp_pair)
	$(call klayout_run,layout/block_png.py -rd cell=bandgap)
	$(call klayout_run,layout/block_png.py -rd cell=trim)

# every part of N+ Activ within LU.b's 20 um of a substrate tie, which the
# kit's deck passes for a whole shape once any part of it is in reach; part
# of make test
ties: $(DRAWN:%=build/gds/%.gds)
	$(PYTHON) tools/substrate_ties.py $^

# block sizes and their sum, with pantherm_ctrl from the flow in build/flow
area: $(DRAWN:%=build/gds/%.gds)
	$(PYTHON) tools/area.py $^ --flow build/flow

# committed floorplan picture, remade by hand after a layout or flow change
floorplan: $(DRAWN:%=build/gds/%.gds)
	$(PYTHON) layout/floorplan_png.py $^ --flow build/flow --out layout/floorplan.png

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

# The constants check runs beside the first sign-off at the lowest priority,
# so it takes only the cores that the sign-off leaves idle and never slows the
# three whole-circuit runs, which are the longest. The sign-offs of the drawn
# blocks run beside it, one after the other, at the normal priority, because
# their DRC, LVS and runs have time-outs that a starved process would miss;
# they are short, and they no longer wait for the macro's faults. All results
# are printed once the macro's sign-off ends.
test: rtl layout extract lef
	$(PYTHON) -m pytest -q
	$(MAKE) --no-print-directory ties
	@echo "---- signoff/pending ----"
	@cat signoff/pending
	@nice -n 19 $(PYTHON) tools/fit_constants.py --check --jobs 3 > build/constants-check.log 2>&1 & check=$$!; \
	 { drawn_status=0; \
	   $(SIGNOFF) run signoff/ramp_pair.toml > build/ramp_pair-signoff.log 2>&1 || drawn_status=1; \
	   $(SIGNOFF) run signoff/bandgap.toml > build/bandgap-signoff.log 2>&1 || drawn_status=1; \
	   $(SIGNOFF) run signoff/trim.toml > build/trim-signoff.log 2>&1 || drawn_status=1; \
	   exit $$drawn_status; } & drawn=$$!; \
	 status=0; $(SIGNOFF) run signoff/pantherm.toml || status=$$?; \
	 echo "---- constants check ----"; \
	 wait $$check || status=1; cat build/constants-check.log; \
	 wait $$drawn || status=1; \
	 echo "---- signoff/ramp_pair.toml ----"; cat build/ramp_pair-signoff.log; \
	 echo "---- signoff/bandgap.toml ----"; cat build/bandgap-signoff.log; \
	 echo "---- signoff/trim.toml ----"; cat build/trim-signoff.log; \
	 exit $$status

pytest:
	$(PYTHON) -m pytest -q

signoff: rtl layout extract lef
	$(SIGNOFF) run signoff/pantherm.toml
	$(SIGNOFF) run signoff/ramp_pair.toml
	$(SIGNOFF) run signoff/bandgap.toml
	$(SIGNOFF) run signoff/trim.toml

# ------------------------------------------------------------------------------
# Design runs
# ------------------------------------------------------------------------------

# one conversion of the typical part at 27 C
convert: extract
	$(PYTHON) tools/convert.py

# refit pantherm/constants.py on the typical part, ramp_pair extracted
constants: extract
	$(PYTHON) tools/fit_constants.py --jobs 8

# fails when pantherm/constants.py differs from a refit
constants-check: extract
	$(PYTHON) tools/fit_constants.py --check --jobs 8

# ------------------------------------------------------------------------------
# Records outside CI
# ------------------------------------------------------------------------------

RECORDS   := records/records.toml
CROSSINGS := ff_low_hot,ss_high_cold,sf_typ,fs_typ

# $(call record,NAME,TITLE,COMMAND) runs COMMAND with its out folder in
# build/records/NAME and writes doc/records/NAME.md, for a failed run too.
define record
	@mkdir -p doc/records build/records
	-$(3) --out build/records/$(1) > build/records/$(1).log 2>&1; echo $$? > build/records/$(1).status
	@{ echo "# $(2)"; echo; \
	   echo "Generated by \`make $(1)\`. Do not edit by hand."; echo; \
	   echo "Command: \`$(strip $(3)) --out build/records/$(1)\`"; echo; \
	   echo "Exit status: $$(cat build/records/$(1).status)"; echo; \
	   echo "## Rows"; echo; \
	   cat build/records/$(1)/spec/table.md 2>/dev/null || echo "No table of rows was written."; echo; \
	   echo "## Printed figures"; echo; echo '```'; cat build/records/$(1).log; echo '```'; \
	 } > doc/records/$(1).md
	@echo "wrote doc/records/$(1).md"
	@test "$$(cat build/records/$(1).status)" = 0
endef

# each block's shortest benches at the crossings of the ranges
crossings: rtl layout
	$(call record,crossings,Shortest benches at the crossings of the ranges,\
	  $(SIGNOFF) sim -j 6 $(RECORDS) drift startup wake_time pd_current trim_steps osc --corner $(CROSSINGS) --samples 0)

# mismatch samples trimmed at 27 C and read at -40 and 125 C, 16 at tt and 8
# at each extreme, both reading laws; the two sets run side by side on four
# ngspice runs each
SPREAD_TT      := $(SIGNOFF) sim -j 4 $(RECORDS) spread --corner tt --samples 16 --out build/records/spread_tt
SPREAD_CORNERS := $(SIGNOFF) sim -j 4 $(RECORDS) spread --corner ss_cold,ff_hot --samples 8 --out build/records/spread_corners

spread: rtl layout
	@mkdir -p doc/records build/records
	-( $(SPREAD_TT) > build/records/spread_tt.log 2>&1; echo $$? > build/records/spread_tt.status ) & \
	 ( $(SPREAD_CORNERS) > build/records/spread_corners.log 2>&1; echo $$? > build/records/spread_corners.status ); \
	 wait
	$(PYTHON) tools/spread_record.py \
	  --run build/records/spread_tt "$(SPREAD_TT)" build/records/spread_tt.status build/records/spread_tt.log \
	  --run build/records/spread_corners "$(SPREAD_CORNERS)" build/records/spread_corners.status \
	        build/records/spread_corners.log

# post-trim spread split by source, two ngspice runs at a time
SPLIT := $(PYTHON) tools/split_spread.py

split: extract
	$(SPLIT) ops --corner tt --seeds 24 --jobs 2
	$(SPLIT) ops --corner ss_cold --seeds 12 --jobs 2
	$(SPLIT) ops --corner ff_hot --seeds 12 --jobs 2
	$(SPLIT) charge --corner tt --seeds 24 --jobs 2
	$(SPLIT) charge --corner ss_cold --seeds 24 --jobs 2
	$(SPLIT) charge --corner ff_hot --seeds 24 --jobs 2
	$(SPLIT) comparators --seeds 8 --jobs 2
	$(SPLIT) report

# the typical part on a 0.02 C grid across mu = 2/3, two long runs at a time
lock: rtl layout
	$(call record,lock,Oscillator lock near mu of 2/3,\
	  $(SIGNOFF) sim -j 1 $(RECORDS) lock --corner tt)
	@{ echo; echo "## Runs"; echo; echo '```'; cat build/records/lock/spec/lock/tt/command.log; echo '```'; \
	 } >> doc/records/lock.md

# the model's reading from -40 to 125 C after one trim, at tt, ss_cold and ff_hot
TRANSFER := $(SIGNOFF) sim -j 3 $(RECORDS) transfer --corner tt,ss_cold,ff_hot --samples 0 --out build/records/transfer

transfer: rtl layout extract
	@mkdir -p doc/records build/records
	-$(TRANSFER) > build/records/transfer.log 2>&1; echo $$? > build/records/transfer.status
	$(PYTHON) tools/transfer_record.py --runs build/records/transfer --command "$(TRANSFER)" \
	  --log build/records/transfer.log --status build/records/transfer.status

# ------------------------------------------------------------------------------
# Datasheet records and plots outside CI
# ------------------------------------------------------------------------------

# typical periods at -40, 27 and 125 C and the conversion time, ramp_pair extracted
periods: extract
	$(PYTHON) tools/record_periods.py --jobs 2

# reading noise estimate from .noise runs; reads the period record
noise:
	$(PYTHON) tools/record_noise.py

# VREF from -40 to 125 C at tt, ss_cold and ff_hot, bandgap and trim schematic
vref:
	$(PYTHON) tools/record_vref.py

# The transfer plots fail plainly while doc/records/transfer.csv is missing,
# so the VREF plot is made first.
plots:
	$(PYTHON) tools/plot_vref.py
	$(PYTHON) tools/plot_transfer.py
	$(PYTHON) tools/plot_laws.py

clean:
	rm -rf build
