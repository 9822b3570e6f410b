SHELL := bash
PYTHON ?= python3
CELLS := $(sort $(basename $(notdir $(wildcard cells/*.sch))))
NETLISTS := $(CELLS:%=build/cells/%.spice)
XSCHEM := xschem -n -s -q -x --rcfile cells/xschemrc --tcl 'set top_is_subckt 1; set undo_type memory'

.PHONY: all cells deps test loop regulator clean target-sweep supply-check wireload noise-plot rejection-plot flow flow-search layout-plot \
  release area datasheet-table coldstart-plot tuning-plot dcc-plot dcc-calibrated-plot startup startup-deck startup-slow dcc-drift
.DELETE_ON_ERROR:

all: cells

cells: $(NETLISTS)

build/cells/%.spice: cells/%.sch cells/sym/nmos_lvt.sym cells/sym/pmos_lvt.sym cells/xschemrc cells/wireload.py
	@mkdir -p build/cells/raw "$(HOME)/.xschem"
	$(XSCHEM) -o build/cells/raw $< > build/cells/raw/$*.xschem.log 2>&1
	$(PYTHON) cells/wireload.py build/cells/raw/$*.spice > $@

clean:
	rm -rf build

# python packages of the benches, the model and the logic testbench
deps: build/deps.stamp

build/deps.stamp: requirements.txt
	@mkdir -p build
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	@touch $@

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

test: deps cells synth
	$(PYTHON) -m pytest -q tests
	@for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config || exit 1; done
	@echo "signoff/pending:"; cat signoff/pending

loop: deps cells
	signoff sim signoff/aucqua.toml loop --corner tt
	$(PYTHON) doc/plot_lock.py build/signoff/aucqua.sim.loop/spec/loop/tt build/lock_transient.png

# start-up bench at one corner, and the 100 us ramp with EN high outside CI
STARTUP_CORNER ?= tt
startup: cells
	signoff sim signoff/aucqua.toml startup --corner $(STARTUP_CORNER) --out build/startup/$(STARTUP_CORNER)

STARTUP_SLOW_CORNERS ?= ss_cold ff_hot
startup-slow: cells
	@for corner in $(STARTUP_SLOW_CORNERS); do \
	  signoff sim benches/studies.toml startup_slow --corner $$corner --out build/studies/startup_slow_$$corner || exit 1; done

# both start-up decks list every net of bias and ldo, so they are written again after a net changes
startup-deck: cells
	$(PYTHON) benches/startup_deck.py --out benches/startup.sp
	$(PYTHON) benches/startup_deck.py --slow --out benches/startup_slow.sp

regulator: cells
	signoff sim benches/studies.toml regulator --corner ss_hot --out build/studies/regulator_ss_hot
	signoff sim benches/studies.toml regulator --corner ss_cold --out build/studies/regulator_ss_cold

# ctrl synthesis with the cells, corner and dont_use list of the flow's asap7 platform
SYNTH_PLATFORM = $(FLOW_HOME)/platforms/asap7
synth_platform = $(shell printf 'include $$(PLATFORM_DIR)/config.mk\nprint:\n\t@echo $$($(1))\n' \
  | env -u MAKEFLAGS -u MAKELEVEL make -s --no-print-directory -f - PLATFORM_DIR=$(SYNTH_PLATFORM) CORNER=WC print)

.PHONY: synth
synth: build/synth/ctrl.v
	@grep -E '^ +[0-9]+ +[0-9.]+ cells$$' build/synth/stat.txt | awk '{print "ctrl cells: " $$1 ", area " $$2 " um2"}'

build/synth/ctrl.v: rtl/dcc.sv rtl/ctrl.sv rtl/synth.tcl
	@test -f $(SYNTH_PLATFORM)/config.mk || { echo "no asap7 platform under FLOW_HOME ($(FLOW_HOME))"; exit 1; }
	@mkdir -p build/synth
	SYNTH_LIBS="$(call synth_platform,LIB_FILES)" SYNTH_DONT_USE="$(call synth_platform,DONT_USE_CELLS)" \
	  SYNTH_TIEHI="$(call synth_platform,TIEHI_CELL_AND_PORT)" SYNTH_TIELO="$(call synth_platform,TIELO_CELL_AND_PORT)" \
	  SYNTH_DRIVER="$(call synth_platform,ABC_DRIVER_CELL)" SYNTH_LOAD="$(call synth_platform,ABC_LOAD_IN_FF)" \
	  SYNTH_SOURCE="rtl/dcc.sv rtl/ctrl.sv" SYNTH_DIR=build/synth TMPDIR=/tmp \
	  yosys -c rtl/synth.tcl > build/synth/yosys.log 2>&1 || { tail -20 build/synth/yosys.log; exit 1; }
	@! grep -n -E '^(ABC: )?Warning|: warning:' build/synth/yosys.log || { echo "warnings in build/synth/yosys.log"; exit 1; }
	@iverilog -g2012 -o build/synth/ctrl.vvp rtl/dcc.sv rtl/ctrl.sv

# trim against the target's place in its band at ss_cold, outside CI (doc/failures/bandwidth-band-position.md)
SWEEP_RUN = build/studies/model_ss_cold
target-sweep: cells
	-signoff sim signoff/aucqua.toml model --corner ss_cold --out $(SWEEP_RUN)
	$(PYTHON) benches/target_sweep.py $(SWEEP_RUN)/spec/model/ss_cold/params.json --out build/target_sweep/a215_w16
	$(PYTHON) benches/target_sweep.py $(SWEEP_RUN)/spec/model/ss_cold/params.json --window 64 --out build/target_sweep/a215_w64
	$(PYTHON) benches/target_sweep.py $(SWEEP_RUN)/spec/model/ss_cold/params.json --trim-a 182 --out build/target_sweep/a182_w16

# closed transistor loop at tt, with and without a 5 mV sine on VDD at the model's worst frequency, outside CI
supply-check: cells
	signoff sim benches/studies.toml supply_check --corner tt --out build/studies/supply_check_tt

# divider runs at ss_cold and ss_hot, then the codes each picked run at the other corner, outside CI
dcc-drift: deps cells synth
	signoff sim signoff/aucqua.toml divider --corner ss_cold --out build/studies/divider_ss_cold
	signoff sim signoff/aucqua.toml divider --corner ss_hot --out build/studies/divider_ss_hot
	signoff sim benches/studies.toml divider_codes_from_cold --corner ss_hot --out build/studies/divider_codes_from_cold
	signoff sim benches/studies.toml divider_codes_from_hot --corner ss_cold --out build/studies/divider_codes_from_hot

# every bench at every corner with the wire load doubled, outside CI, and the table against a run at 0.15f
WIRE_RUN = build/studies/wire_doubled
NOMINAL_RUN ?= build/signoff/aucqua
wireload: cells
	-signoff sim signoff/aucqua.toml ring divider divn pump model loop -D wireload=spice/wire_doubled.spice --out $(WIRE_RUN)
	$(PYTHON) benches/wireload_table.py $(NOMINAL_RUN)/spec/values.csv --doubled $(WIRE_RUN)/spec/values.csv

# plots from the runs of `make test`
noise-plot:
	$(PYTHON) doc/plot_noise.py $(NOMINAL_RUN)/spec/model/tt/noise.json doc/plots/phase_noise_tt.png
rejection-plot:
	$(PYTHON) doc/plot_rejection.py $(wildcard $(NOMINAL_RUN)/spec/model/*/supply_paths.json) \
	  --run "model bench of $(NOMINAL_RUN), every corner, schematic"

# the control logic's OpenROAD flow, as its bench runs it in CI
flow:
	signoff sim signoff/aucqua.toml flow --out build/flow/sim

# shortest cnt period that the flow meets at both corners, outside CI
FLOW_SEARCH_ROUNDS ?= 2
flow-search:
	$(PYTHON) benches/flow_search.py --out build/flow/search --periods 140 150 160 --rounds $(FLOW_SEARCH_ROUNDS)

# routed logic from a run of the flow bench
FLOW_RUN ?= $(NOMINAL_RUN)/spec/flow/tt
layout-plot:
	$(PYTHON_EXE) doc/plot_layout.py $(FLOW_RUN) doc/plots/logic_layout.png

# tuning curves and cold start from the runs of `make test`
tuning-plot:
	$(PYTHON) doc/plot_tuning.py $(foreach corner,tt ss_hot ss_cold ff_hot ff_cold,$(NOMINAL_RUN)/spec/ring/$(corner)/command.log) \
	  doc/plots/ring_tuning.png --run "$(PLOT_RUN)"
dcc-plot:
	$(PYTHON) doc/plot_dcc.py $(foreach corner,tt ss_hot ss_cold ff_hot ff_cold,$(NOMINAL_RUN)/spec/divider/$(corner)/command.log) \
	  doc/plots/dcc_duty_code.png --run "$(PLOT_RUN)"
# one divider run folder a corner, each from signoff sim ... divider --corner CORNER --out
DCC_RUNS ?= build/sims
DCC_PLOT_RUN ?= divider bench, runs in $(DCC_RUNS)
dcc-calibrated-plot:
	$(PYTHON) doc/plot_dcc_calibrated.py $(foreach corner,tt ss_hot ss_cold ff_hot ff_cold,$(DCC_RUNS)/divider_$(corner)/spec/divider/$(corner)/command.log) \
	  doc/plots/dcc_calibrated.png --run "$(DCC_PLOT_RUN)"
coldstart-plot:
	$(PYTHON) doc/plot_coldstart.py $(NOMINAL_RUN)/spec/model/tt/params.json doc/plots/cold_start.png \
	  --work build/coldstart --run "the model bench at tt of $(PLOT_RUN), schematic"
PLOT_RUN ?= $(NOMINAL_RUN)

# analog area estimate from the netlists
area: cells
	$(PYTHON) doc/area.py

# performance table of doc/datasheet.md from a finished `make test` run
DATASHEET_RUN ?= the run in $(NOMINAL_RUN)
datasheet-table:
	$(PYTHON) doc/datasheet_table.py $(NOMINAL_RUN)/spec/values.csv --run "$(DATASHEET_RUN)" --insert doc/datasheet.md

# the release bars: nothing may stand open but rows shown out of reach
release: cells synth
	signoff run signoff/aucqua.toml --release
