SHELL := bash
PYTHON ?= python3
CELLS := $(sort $(basename $(notdir $(wildcard cells/*.sch))))
NETLISTS := $(CELLS:%=build/cells/%.spice)
XSCHEM := xschem -n -s -q -x --rcfile cells/xschemrc --tcl 'set top_is_subckt 1; set undo_type memory'

.PHONY: all cells test loop regulator clean
.DELETE_ON_ERROR:

all: cells

cells: $(NETLISTS)

build/cells/%.spice: cells/%.sch cells/sym/nmos_lvt.sym cells/sym/pmos_lvt.sym cells/xschemrc cells/wireload.py
	@mkdir -p build/cells/raw "$(HOME)/.xschem"
	$(XSCHEM) -o build/cells/raw $< > build/cells/raw/$*.xschem.log 2>&1
	$(PYTHON) cells/wireload.py build/cells/raw/$*.spice > $@

clean:
	rm -rf build

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

test: cells
	$(PYTHON) -m pytest -q tests
	@for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config || exit 1; done
	@echo "signoff/pending:"; cat signoff/pending

loop: cells
	signoff sim signoff/aucqua.toml loop --corner tt
	$(PYTHON) doc/plot_lock.py build/signoff/aucqua.sim.loop/spec/loop/tt build/lock_transient.png

regulator: cells
	signoff sim benches/studies.toml regulator --corner ss_hot --out build/studies/regulator_ss_hot
	signoff sim benches/studies.toml regulator --corner ss_cold --out build/studies/regulator_ss_cold
