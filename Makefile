# ----------------------------------------------------------------------------
# Makefile : layouts, netlists, tests and sign-off
# ----------------------------------------------------------------------------

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
MAGICRC  := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
VARIANTS := $(shell tclsh cells/views.tcl --names)
MATCHED  := $(shell tclsh cells/symmetry.tcl --names)
BLOCKS   := $(notdir $(wildcard blocks/*))
BENCHES  := $(basename $(notdir $(wildcard benches/*.sch)))
SOURCES  := $(wildcard cells/*.tcl cells/*/*.tcl)
VIEWS    := $(wildcard cells/*/*.sch cells/*/*.sym)
BLOCK_VIEWS := $(wildcard blocks/*/*.sch blocks/*/*.sym)

.PHONY: all layouts netlists simnetlists symmetry rings signoff test sizing model clean

all: layouts netlists

# ============================================================================
# Layouts and netlists
# ============================================================================

layouts: build/gds/.built

build/gds/.built: $(SOURCES)
	@mkdir -p build/gds
	magic -dnull -noconsole -rcfile $(MAGICRC) cells/build.tcl > build/layouts.log 2>&1 \
	    || { cat build/layouts.log; exit 1; }
	@grep '^build:' build/layouts.log
	klayout -b -r cells/outline.py -rd gds="$(VARIANTS:%=build/gds/%.gds)"
	@touch $@

netlists: $(VARIANTS:%=build/netlist/%.spice) $(BLOCKS:%=build/netlist/%.spice) \
    $(BENCHES:%=build/bench/%.sp)

build/netlist/%.spice: cells/netlist.sh $(SOURCES) $(VIEWS)
	sh cells/netlist.sh $*

$(BLOCKS:%=build/netlist/%.spice): build/netlist/%.spice: cells/netlist.sh $(VIEWS) $(BLOCK_VIEWS)
	sh cells/netlist.sh --block $*

build/bench/%.sp: benches/%.sch cells/netlist.sh $(VIEWS) $(BLOCK_VIEWS)
	sh cells/netlist.sh --bench $*

# Netlists with junction areas, for the decks in benches/char
simnetlists: $(VARIANTS:%=build/netlist/sim/%.spice)

build/netlist/sim/%.spice: cells/netlist.sh $(SOURCES) $(VIEWS)
	sh cells/netlist.sh --sim $*

# ============================================================================
# Sign-off and tests
# ============================================================================

# Side A against side B of every matched variant, after extraction
symmetry: layouts netlists
	signoff extract signoff/enamel.toml $(MATCHED)
	tclsh cells/symmetry.tcl $(MATCHED:%=build/extracted/%.spice)

# Every primitive's rings closed, tied to their supplies and round its devices
rings: layouts
	klayout -b -r cells/rings.py -rd gds="$(VARIANTS:%=build/gds/%.gds)"

signoff: layouts netlists symmetry rings
	signoff run signoff/enamel.toml

test:
	tclsh tests/all.tcl

sizing:
	tclsh sizing/sizing.tcl

model:
	tclsh model/tables.tcl
	tclsh model/codes.tcl
	tclsh model/run.tcl

clean:
	rm -rf build
