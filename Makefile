CORNER ?= tt_3v3_27
CONFIG := signoff/hoylift.toml
CELLS := clock_driver phase_driver pump_branch divider comparator hv_shifter hv_switch ls_up ls_down
XSCHEM_RC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
PYTHON ?= python3

NETLISTS := $(CELLS:%=build/xschem/%.spice)
SEQUENCER := build/rtl/hoylift_sequencer.vvp

.PHONY: all build sim mc stress model test deps unit signoff clean core layouts pictures rtl logic datasheet datasheet_runs

all: build

build: $(NETLISTS) $(SEQUENCER)

# xschem writes its own settings under HOME, so it gets a private one
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem build/xschem-home/.xschem
	HOME=$(CURDIR)/build/xschem-home xschem -n -s -q -x --rcfile $(XSCHEM_RC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o build/xschem $< > build/xschem/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || (echo "xschem wrote no subcircuit $* (see build/xschem/$*.log)"; exit 1)

# layouts: each layout/CELL.tcl is a Magic script, run from the root, that writes build/layout/CELL.gds
MAGIC_RC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUTS := $(patsubst layout/%.tcl,build/layout/%.gds,$(wildcard layout/*.tcl))

build/layout/%.gds: layout/%.tcl
	@mkdir -p build/layout
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGIC_RC) $< < /dev/null > build/layout/$*.log 2>&1
	@test -s $@ || (echo "magic wrote no $@ (see build/layout/$*.log)"; exit 1)

layouts: $(LAYOUTS)

# pictures of the drawn cells in doc/, generated from the layouts
PYTHON_KLAYOUT ?= $(or $(PYTHON_EXE),python3)
pictures: $(LAYOUTS)
	$(PYTHON_KLAYOUT) layout/picture.py build/layout/phase_driver.gds doc/phase_driver.png 600
	$(PYTHON_KLAYOUT) layout/picture.py build/layout/pump_branch.gds doc/pump_branch.png 1400

# the drawn cells' configurations need their layouts
signoff: $(LAYOUTS)

$(SEQUENCER): rtl/hoylift_sequencer.sv
	@mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ $<

rtl: $(SEQUENCER)

# sequencer testbench and flow
logic: $(SEQUENCER)
	signoff sim $(CONFIG) seq flow --corner tt_3v3_27 --samples 0 -j 1

# every whole-IP run simulates the drawn cells from their layouts
sim: build $(LAYOUTS)
	signoff sim $(CONFIG) top --corner $(CORNER) --samples 0 -j 1

mc: build $(LAYOUTS)
	signoff sim $(CONFIG) top --corner ss_2v7_m40 --samples 30

stress: build $(LAYOUTS)
	signoff sim $(CONFIG) stress --corner $(CORNER) --samples 0 -j 1

model: build $(LAYOUTS)
	signoff sim $(CONFIG) model --corner $(CORNER) --samples 0 -j 1

deps:
	$(PYTHON) -m pip install --quiet -r requirements.txt

unit:
	$(PYTHON) -m pytest -q tests

signoff: build
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  signoff run $$config || exit 1; \
	done

test: deps build unit signoff

# core: both drawn leaf cells, their DRC, LVS and extracted bench runs, then the whole IP.
# CORE_SIM is the whole-IP run with the core extracted (the layout keys in signoff/hoylift.toml).
# CORE_SIM= skips it.
CORE_CELLS := phase_driver pump_branch
CORE_SIM ?= signoff sim $(CONFIG) top --corner $(CORNER) --samples 0 -j 1

core: build $(CORE_CELLS:%=build/layout/%.gds)
	@for cell in $(CORE_CELLS); do \
	  signoff run signoff/$$cell.toml || exit 1; \
	done
	$(CORE_SIM)

# datasheet: fresh runs of everything its tables and plots read, each in a folder of its own under
# build/datasheet, then the tables and plots in doc/. Not part of CI. A run that fails is reported
# by make and the next one goes on, so that the tables show what is missing.
DATASHEET := build/datasheet
DATASHEET_CELLS := phase_driver pump_branch
SIGNOFF_CORNERS := tt_3v3_27,ss_2v7_m40,ff_3v6_125
DATASHEET_JOBS ?= 2

# each run keeps its command and the commit it ran at beside its folder, for the tables and plots to name
define datasheet_run
	echo "signoff sim $(CONFIG) $(2)" > $(DATASHEET)/$(1).command
	git describe --always --dirty > $(DATASHEET)/$(1).commit
	-signoff sim $(CONFIG) $(2) --out $(DATASHEET)/$(1) > $(DATASHEET)/$(1).log 2>&1; status=$$?; cat $(DATASHEET)/$(1).log; exit $$status
endef

datasheet_runs: build $(LAYOUTS)
	@mkdir -p $(DATASHEET)
	$(call datasheet_run,top,top --corner $(SIGNOFF_CORNERS) --samples 0 -j $(DATASHEET_JOBS))
	$(call datasheet_run,stress,stress --corner $(SIGNOFF_CORNERS) --samples 0 -j $(DATASHEET_JOBS))
	$(call datasheet_run,leak,leak --corner $(SIGNOFF_CORNERS) --samples 0 -j $(DATASHEET_JOBS))
	$(call datasheet_run,pump_dc,pump_dc --corner $(SIGNOFF_CORNERS) --at temp=125 --samples 0 -j $(DATASHEET_JOBS))
	$(call datasheet_run,regulation_long,regulation_long --corner $(SIGNOFF_CORNERS) --samples 0 -j $(DATASHEET_JOBS))
	$(call datasheet_run,model,model --corner tt_3v3_27 --samples 0 -j 1)
	$(call datasheet_run,seq,seq --corner tt_3v3_27 --samples 0 -j 1)
	$(call datasheet_run,flow,flow --corner tt_3v3_27 --samples 0 -j 1)
	$(call datasheet_run,mismatch,top --corner ss_2v7_m40 --samples 30 -j $(DATASHEET_JOBS))
	@for cell in $(DATASHEET_CELLS); do \
	  echo "signoff run signoff/$$cell.toml --only drc,lvs" > $(DATASHEET)/layout_$$cell.command; \
	  git describe --always --dirty > $(DATASHEET)/layout_$$cell.commit; \
	  echo "signoff run signoff/$$cell.toml --only drc,lvs"; \
	  signoff run signoff/$$cell.toml --only drc,lvs > $(DATASHEET)/layout_$$cell.log 2>&1; \
	  tail -1 $(DATASHEET)/layout_$$cell.log; \
	done

datasheet: datasheet_runs
	$(PYTHON) doc/datasheet_tables.py $(DATASHEET) doc/datasheet_figures.rst
	$(PYTHON) doc/plots.py $(DATASHEET) doc --model

clean:
	rm -rf build
