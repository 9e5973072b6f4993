# lilheap build and tests

BUILD    := build
COSIM    := $(BUILD)/cosim
RTL_TEST := $(BUILD)/rtl_test

NGSPICE  ?= ngspice
VLNGGEN  ?= $(abspath $(dir $(shell command -v $(NGSPICE)))../share/ngspice/scripts/vlnggen)
IVERILOG ?= iverilog
VVP      ?= vvp

RTL_SOURCES   := rtl/cal_fsm.sv
COSIM_SOURCES := $(RTL_SOURCES) rtl/cal_fsm_cosim.sv
TEST_SOURCES  := tests/rtl/cal_fsm_tb.sv
MODEL_SOURCES := model/lilheap_pump.sv model/lilheap_divider.sv model/lilheap_comparator.sv model/lilheap_model.sv
LOGIC_BENCHES := $(RTL_TEST)/logic_tb.vvp $(RTL_TEST)/logic_reset_tb.vvp

.PHONY: all cosim saves layout plots flow datasheet test test-python test-rtl crossings power-breakdown open-loop-curve clean

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SAVES   := $(BUILD)/save/top_save.spice
SAVED   := vdd_pin en_pin vout ready xdut.pump_en xdut.vddl 'i(vsupply)'

all: cosim saves layout $(RTL_TEST)/cal_fsm_tb.vvp $(LOGIC_BENCHES)

saves: $(SAVES)

# the whole-circuit bench saves its MOS nets only (benches/save_list.py)
$(BUILD)/save/top_save.spice: benches/top.sp benches/cal_fsm_cosim.spice $(wildcard design/*.spice) benches/save_list.py benches/stress_scan.py
	python3 benches/save_list.py benches/top.sp $@ $(SAVED)

# Each drawn block is one Magic script, layout/CELL.tcl, which writes
# build/gds/CELL.gds from the kit's device generators. It runs in its own
# folder, build/gds/work.CELL, and writes ../CELL.gds.
MAGIC    ?= magic
MAGICRC  := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
UNITS    := pump_unit1 pump_unit2 pump_unit3
UNIT_GDS := $(patsubst %,$(BUILD)/gds/%.gds,$(UNITS))
LAYOUTS  := $(filter-out layout/pump_unit.tcl,$(wildcard layout/*.tcl))
GDS      := $(patsubst layout/%.tcl,$(BUILD)/gds/%.gds,$(LAYOUTS)) $(UNIT_GDS)

layout: $(GDS)

# $(call draw,ENVIRONMENT) runs the first prerequisite in Magic
define draw
	@test -f "$(MAGICRC)" || { echo "kit Magic setup not found under PDK_ROOT"; exit 1; }
	rm -rf $(BUILD)/gds/work.$*
	mkdir -p $(BUILD)/gds/work.$*
	cd $(BUILD)/gds/work.$* && $(1) $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) $(abspath $<) < /dev/null > magic.log 2>&1 \
		|| { cat magic.log; exit 1; }
	@test -f $@ || { cat $(BUILD)/gds/work.$*/magic.log; echo "$< wrote no $@"; exit 1; }
endef

$(BUILD)/gds/%.gds: layout/%.tcl design/%.spice
	$(call draw)

# The pump units share one script, which takes the cell name from PUMP_UNIT
# and the unit's sizes from its own table
$(UNIT_GDS): $(BUILD)/gds/%.gds: layout/pump_unit.tcl design/%.spice
	$(call draw,PUMP_UNIT=$*)

# one PNG of each layout for the datasheet, committed
plots: $(GDS)
	$${PYTHON_EXE:-python3} layout/plot_gds.py $(GDS) --out doc/layout

cosim: $(COSIM)/cal_fsm_cosim.so

# vlnggen names its output after the first argument ending in .v, so with
# SystemVerilog sources it writes ".so" and we rename it. It also exits with
# status 0 when Verilator fails, hence the test for the library.
$(COSIM)/cal_fsm_cosim.so: $(COSIM_SOURCES)
	@test -f "$(VLNGGEN)" || { echo "vlnggen not found, set VLNGGEN"; exit 1; }
	rm -rf $(COSIM)/work
	mkdir -p $(COSIM)/work
	cd $(COSIM)/work && $(NGSPICE) -b $(VLNGGEN) -- --top-module cal_fsm_cosim \
		$(abspath $(COSIM_SOURCES)) > vlnggen.log 2>&1 || { cat vlnggen.log; exit 1; }
	@test -f $(COSIM)/work/.so || { cat $(COSIM)/work/vlnggen.log; echo "vlnggen built no library"; exit 1; }
	mv $(COSIM)/work/.so $@

$(RTL_TEST)/cal_fsm_tb.vvp: $(RTL_SOURCES) $(TEST_SOURCES)
	mkdir -p $(RTL_TEST)
	$(IVERILOG) -g2012 -Wall -o $@ $(RTL_SOURCES) $(TEST_SOURCES)

# the testbenches around the model, which signoff runs as the logic bench
$(RTL_TEST)/%.vvp: benches/%.sv $(RTL_SOURCES) $(MODEL_SOURCES)
	mkdir -p $(RTL_TEST)
	$(IVERILOG) -g2012 -Wall -s $* -o $@ $(RTL_SOURCES) $(MODEL_SOURCES) $<

test-rtl: $(RTL_TEST)/cal_fsm_tb.vvp $(LOGIC_BENCHES)
	$(VVP) -N $(RTL_TEST)/cal_fsm_tb.vvp
	$(VVP) -N $(RTL_TEST)/logic_tb.vvp
	$(VVP) -N $(RTL_TEST)/logic_reset_tb.vvp

# Datasheet and its plots from a finished sign-off run, for example
#   make datasheet RUN=build/signoff/lilheap RUN_NAME="signoff run on a clean clone of commit abc1234"
RUN ?= $(BUILD)/signoff/lilheap

datasheet:
	@test -n "$(RUN_NAME)" || { echo "set RUN_NAME to the run that made RUN"; exit 1; }
	python3 doc/datasheet.py $(RUN) --run "$(RUN_NAME)"

# cal_fsm through OpenROAD-flow-scripts on two cores, in build/flow
flow:
	bash flow/run_flow.sh

test-python:
	python3 -m pytest -q tests

# sign-off starts first, because its slow-corner runs are the longest
test: all
	@mkdir -p $(BUILD)/logs
	@status=0; pids=""; \
	for config in $(CONFIGS); do \
	    signoff run $$config > $(BUILD)/logs/$$(basename $$config .toml).signoff.log 2>&1 & pids="$$pids $$!"; \
	done; \
	$(MAKE) -s test-python > $(BUILD)/logs/python.log 2>&1; python=$$?; \
	$(MAKE) -s test-rtl > $(BUILD)/logs/rtl.log 2>&1; rtl=$$?; \
	cat $(BUILD)/logs/python.log; grep -E "^(failures|reset_unknown) = |^FAIL" $(BUILD)/logs/rtl.log; \
	passed=0; failed=0; \
	for result in $$python $$rtl; do \
	    if [ $$result -eq 0 ]; then passed=$$((passed + 1)); else failed=$$((failed + 1)); fi; \
	done; \
	for pid in $$pids; do \
	    if wait $$pid; then passed=$$((passed + 1)); else failed=$$((failed + 1)); fi; \
	done; \
	for config in $(CONFIGS); do cat $(BUILD)/logs/$$(basename $$config .toml).signoff.log; done; \
	echo "pending items (signoff/pending):"; cat signoff/pending; \
	echo "suites: $$passed passed, $$failed failed"; \
	[ $$failed -eq 0 ]

# Each bench once at each crossing corner, outside CI (benches/crossings.toml).
# Every run has its own folder, so all of them can run side by side; the
# whole-circuit runs are the longest and come first. Results, failures too,
# are in build/crossings/summary.txt.
CROSSING_CORNERS := ss_hv_cold ff_lv_hot ss_cold_low_rc ff_hot_high_rc
CROSSING_BENCHES := top pump_open pump_startup driver_sequence pump_out_edge \
                    divider_track divider_startup divider_ratio local_rail_drop \
                    local_rail_step clock_in_edge logic_in_edge comparator_decide \
                    comparator_trim_step
CROSSING_RUNS    := $(foreach bench,$(CROSSING_BENCHES),$(foreach corner,$(CROSSING_CORNERS),$(BUILD)/crossings/$(bench).$(corner).out))
CROSSING_JOBS    ?= 8

crossings: all
	@rm -rf $(BUILD)/crossings
	@$(MAKE) -s -k -j$(CROSSING_JOBS) $(CROSSING_RUNS) || true
	@for run in $(CROSSING_RUNS); do \
	    name=$$(basename $$run .out); \
	    grep -E "^[a-z_0-9]+ [a-z_0-9]+: |^row " $$run || echo "$$name printed no figures"; \
	    tail -n 1 $$run.status; \
	 done > $(BUILD)/crossings/summary.txt
	@cat $(BUILD)/crossings/summary.txt

$(BUILD)/crossings/%.out:
	@mkdir -p $(BUILD)/crossings
	@bench=$$(echo $* | cut -d. -f1); corner=$$(echo $* | cut -d. -f2); \
	 signoff sim benches/crossings.toml $$bench --corner $$corner --out $(BUILD)/crossings/run.$* > $@ 2>&1; \
	 echo "$* exit $$?" > $@.status

# supply charge by block, per skipped cycle and per transfer, at tt
power-breakdown: all
	python3 benches/power_breakdown.py deck $(BUILD)/power/power_breakdown.sp
	signoff sim benches/crossings.toml power_breakdown --corner tt --out $(BUILD)/power/run | tee $(BUILD)/power/summary.txt

# The drawn pump free-running at 0, 1.25 and 5 uA at each sign-off corner,
# the open-loop curve that the model's load shift is read against
open-loop-curve: all
	@mkdir -p $(BUILD)/open_loop
	signoff sim signoff/lilheap_pump.toml pump_open --corner tt,ss_cold,ff_hot --at iload=0,1.25u,5u \
		-j $(CROSSING_JOBS) --out $(BUILD)/open_loop/run | tee $(BUILD)/open_loop/summary.txt

clean:
	rm -rf $(COSIM) $(RTL_TEST) $(BUILD)/gds $(BUILD)/save $(BUILD)/logs $(BUILD)/crossings $(BUILD)/flow $(BUILD)/logic $(BUILD)/power $(BUILD)/open_loop
