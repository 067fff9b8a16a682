# ============================================================
# Makefile  Boavar DCO: layouts, netlists, tests and sign-off
# ============================================================

SHELL   := /bin/bash
PDK_ROOT ?= /opt/pdk
export PDK_ROOT

MAGIC   := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
XSCHEM  := xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory; set top_is_subckt 1'
JOBS    ?= $(shell nproc)

UNITS   := coarse_unit coarse_unit_alt
CELLS   := unit_logic $(UNITS)
LIB     := $(wildcard lib/boavar/*.tcl) layout/sizes.tcl layout/common.tcl

GDS     := $(CELLS:%=build/gds/%.gds)
SPICE   := $(CELLS:%=build/spice/%.spice)

.PHONY: all layout netlist test signoff sizing unit-data variants layout-grid clean

all: layout netlist

layout: $(GDS)
netlist: $(SPICE)

# Layouts: one Magic run per cell, children first
build/gds/unit_logic.gds: layout/unit_logic.tcl $(LIB)
	@mkdir -p build/gds build/mag build/log
	$(MAGIC) $< > build/log/layout_unit_logic.log 2>&1 < /dev/null
	@grep -q "^boavar: unit_logic " build/log/layout_unit_logic.log || \
	    { tail -20 build/log/layout_unit_logic.log; exit 1; }

$(UNITS:%=build/gds/%.gds): build/gds/%.gds: layout/%.tcl $(LIB) build/gds/unit_logic.gds
	@mkdir -p build/gds build/mag build/log
	$(MAGIC) $< > build/log/layout_$*.log 2>&1 < /dev/null
	@grep -q "^boavar: $* " build/log/layout_$*.log || \
	    { tail -20 build/log/layout_$*.log; exit 1; }

# Schematic netlists from xschem
build/spice/%.spice: xschem/%.sch $(wildcard xschem/*.sym) xschem/xschemrc
	@mkdir -p build/spice build/log
	$(XSCHEM) -o build/spice --netlist_filename $*.spice $< > build/log/netlist_$*.log 2>&1 < /dev/null
	@grep -q "^\.subckt $* " $@ || { cat build/log/netlist_$*.log; exit 1; }

test: all
	tclsh tests/run.tcl

# Sizing report from the committed unit data
sizing:
	tclsh sizing/sizing.tcl > sizing/report.txt

# Unit data from the last signoff run's unit_ac bench
unit-data:
	tclsh sizing/unit_data_gen.tcl build/signoff/dco > sizing/unit_data.tcl

signoff: all
	signoff run signoff/dco.toml -j $(JOBS)

# ------------------------------------------------------------
# Unit study, outside CI
# ------------------------------------------------------------
#
# A variant is named wWWWlLLLnN: finger width W and length L in
# hundredths of a um and N fingers a side (w107l035n6 is the
# size file's unit, w300l035n2 the alt unit). Each one is drawn
# as coarse_unit into build/study/TAG/gds, with the schematic
# netlist that lib/boavar/study.tcl writes in build/study/TAG/spice,
# for signoff/study.toml:
#   make variants VARIANTS="w200l035n3 w300l035n2"
#   signoff run signoff/study.toml -D variant=w200l035n3 --only drc,lvs,pex -j 3
#   signoff sim signoff/study.toml unit_ac -D variant=w200l035n3 --corner tt_room
VARIANTS ?= w200l035n3

variants: $(foreach v,$(VARIANTS),build/study/$(v)/gds/coarse_unit.gds build/study/$(v)/spice/coarse_unit.spice)

build/study/%/gds/coarse_unit.gds: layout/variant.tcl $(LIB)
	@mkdir -p build/study/$*
	BOAVAR_VARIANT=$* $(MAGIC) $< > build/study/$*/layout.log 2>&1 < /dev/null
	@grep -q "^boavar: coarse_unit " build/study/$*/layout.log || \
	    { tail -20 build/study/$*/layout.log; exit 1; }

build/study/%/spice/coarse_unit.spice: layout/variant_spice.tcl lib/boavar/study.tcl build/spice/unit_logic.spice
	@mkdir -p $(@D)
	tclsh $< $* build/spice/unit_logic.spice > $@.tmp && mv $@.tmp $@

# Every geometry of the generator's grid through signoff's drc and
# lvs, one line each; fails if any geometry fails (layout/grid.tcl)
GRID_W  := 100 150 200 250 300
GRID_L  := 025 035 050
GRID_NF := 1 2 3 4 6
GRID    := $(foreach w,$(GRID_W),$(foreach l,$(GRID_L),$(foreach n,$(GRID_NF),w$(w)l$(l)n$(n))))

build/study/%/grid.txt: build/study/%/gds/coarse_unit.gds build/study/%/spice/coarse_unit.spice layout/grid.tcl
	signoff run signoff/study.toml -D variant=$* --only drc,lvs -j 1 > build/study/$*/signoff.log 2>&1 || true
	tclsh layout/grid.tcl judge $* > $@.tmp && mv $@.tmp $@

layout-grid:
	@rm -f $(GRID:%=build/study/%/grid.txt)
	@mkdir -p build/log
	@start=$$(date +%s); \
	$(MAKE) --no-print-directory -k -j $(JOBS) $(GRID:%=build/study/%/grid.txt) > build/log/layout_grid.log 2>&1; \
	tclsh layout/grid.tcl summary $(GRID); status=$$?; \
	echo "layout-grid: $(words $(GRID)) geometries in $$(( $$(date +%s) - start )) s with $(JOBS) jobs"; \
	exit $$status

clean:
	rm -rf build
