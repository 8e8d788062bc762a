# Tarsel: build every primitive cell from its parameter set, test, and sign off

ifeq ($(PDK_ROOT),)
$(error PDK_ROOT is not set; it must name the folder that holds sky130A)
endif
MAGICRC  := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
BUILD    := build
CELLS    := $(sort $(basename $(notdir $(wildcard cells/*.tcl))))
LIB      := $(wildcard lib/*.tcl)

# linamp parts: cell files written from blocks/linamp/sizes.tcl, built as the cells are
PARTS_TCL := blocks/linamp/parts.tcl
PARTS    := $(shell tclsh $(PARTS_TCL) names)
ifeq ($(PARTS),)
$(error $(PARTS_TCL) names no parts)
endif

LAYOUTS  := $(CELLS:%=$(BUILD)/mag/%.mag) $(PARTS:%=$(BUILD)/mag/%.mag)
NETLISTS := $(CELLS:%=$(BUILD)/spice/%.spice) $(PARTS:%=$(BUILD)/spice/%.spice)

CHECK_CELLS  ?= $(CELLS) $(PARTS)
CHECK_REPORT ?= reports/geometry.txt

BENCHES  := $(basename $(notdir $(wildcard benches/linamp/*.sch)))
LINAMP   := $(BUILD)/spice/linamp.spice
DECKS    := $(BENCHES:%=$(BUILD)/benches/linamp/%.spice)
SYMBOLS  := $(abspath $(BUILD)/xschem):$(abspath blocks/linamp)

.PHONY: all cells parts schematic linamp check signoff tables sizing test clean
.DELETE_ON_ERROR:
.SECONDARY:

all: cells

cells: $(LAYOUTS) $(NETLISTS)

parts: $(PARTS:%=$(BUILD)/mag/%.mag) $(PARTS:%=$(BUILD)/spice/%.spice)

# The committed top schematic and symbol, written again from the parts' symbols
schematic: $(PARTS:%=$(BUILD)/xschem/%.sym)
	tclsh blocks/linamp/schematic.tcl $(BUILD)/xschem blocks/linamp

# linamp's netlist from its schematic and the parts', and the bench decks around it. The
# netlist is xschem's simulation form, which gives each device its junctions and the mult
# that the kit's mismatch scales by; LVS reads it as well.
linamp: $(LINAMP) $(DECKS)

$(LINAMP): blocks/linamp/linamp.sch blocks/linamp/linamp.sym $(PARTS:%=$(BUILD)/xschem/%.sch) $(PARTS:%=$(BUILD)/xschem/%.sym)
	@mkdir -p $(BUILD)/spice $(HOME)/.xschem
	@rm -f $@
	XSCHEM_USER_LIBRARY_PATH=$(SYMBOLS) xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o $(abspath $(BUILD)/spice) $< >$(BUILD)/spice/linamp.log 2>&1 || true
	@test -s $@ || { cat $(BUILD)/spice/linamp.log; echo "no netlist for linamp"; exit 1; }

$(BUILD)/benches/linamp/%.spice: benches/linamp/%.sch $(LINAMP)
	@mkdir -p $(dir $@) $(HOME)/.xschem
	@rm -f $@
	XSCHEM_USER_LIBRARY_PATH=$(SYMBOLS) xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory' -o $(abspath $(dir $@)) $< >$(BUILD)/benches/linamp/$*.log 2>&1 || true
	@test -s $@ || { cat $(BUILD)/benches/linamp/$*.log; echo "no deck for bench $*"; exit 1; }

$(PARTS:%=$(BUILD)/parts/%.tcl) &: $(PARTS_TCL) blocks/linamp/sizes.tcl
	tclsh $(PARTS_TCL) write $(BUILD)/parts

# Magic runs in its own empty folder, so that 'load' never picks up a stale cell
$(BUILD)/mag/%.mag $(BUILD)/xschem/%.sch $(BUILD)/xschem/%.sym &: cells/%.tcl $(LIB)
	@mkdir -p $(BUILD)/work/$*
	cd $(BUILD)/work/$* && TARSEL_CELL=$(abspath $<) TARSEL_OUT=$(abspath $(BUILD)) \
	  magic -dnull -noconsole -rcfile $(MAGICRC) $(abspath lib/build.tcl) </dev/null >magic.log 2>&1 \
	  || { tail -20 magic.log; exit 1; }

$(BUILD)/mag/%.mag $(BUILD)/xschem/%.sch $(BUILD)/xschem/%.sym &: $(BUILD)/parts/%.tcl $(LIB)
	@mkdir -p $(BUILD)/work/$*
	cd $(BUILD)/work/$* && TARSEL_CELL=$(abspath $<) TARSEL_OUT=$(abspath $(BUILD)) \
	  magic -dnull -noconsole -rcfile $(MAGICRC) $(abspath lib/build.tcl) </dev/null >magic.log 2>&1 \
	  || { tail -20 magic.log; exit 1; }

# xschem can exit 1 with no netlist when runs start together, so a missing netlist fails here
$(BUILD)/spice/%.spice: $(BUILD)/xschem/%.sch
	@mkdir -p $(BUILD)/spice $(HOME)/.xschem
	@rm -f $@
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1; set lvs_netlist 1' \
	  -o $(abspath $(BUILD)/spice) $< >$(BUILD)/spice/$*.log 2>&1 || true
	@test -s $@ || { cat $(BUILD)/spice/$*.log; echo "no netlist for $*"; exit 1; }

# Geometry checker in its own empty folder; it prints a line per cell and per finding
check: $(LAYOUTS)
	@rm -rf $(BUILD)/check/run && mkdir -p $(BUILD)/check/run $(dir $(CHECK_REPORT))
	cd $(BUILD)/check/run && CHECK_CELLS="$(CHECK_CELLS)" CHECK_BUILD=$(abspath $(BUILD)) \
	  CHECK_REPORT=$(abspath $(CHECK_REPORT)) CHECK_COMMAND="make check" \
	  magic -dnull -noconsole -rcfile $(MAGICRC) $(abspath check/geometry.tcl) </dev/null >magic.log 2>&1; \
	  status=$$?; grep -E '^(geometry:|FINDING|CELL) ' magic.log; exit $$status

signoff: cells check linamp
	signoff run signoff/primitives.toml
	signoff run signoff/linamp.toml

# gm/ID tables of the four 1.8 V flavours at the five corners (committed), and the linamp
# sizing that reads them
tables:
	tclsh sizing/gmid.tcl

sizing:
	tclsh sizing/linamp.tcl

test:
	tclsh tests/all.tcl

clean:
	rm -rf $(BUILD)
