# ============================================================
# Makefile  Boavar DCO: layouts, netlists, tests and sign-off
# ============================================================

SHELL   := /bin/bash
PDK_ROOT ?= /opt/pdk
export PDK_ROOT

MAGIC   := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
XSCHEM  := xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory; set top_is_subckt 1'
JOBS    ?= $(shell nproc)

UNITS   := coarse_unit coarse_unit_alt fine_unit
DUMMIES := dummy_coarse dummy_fine
RINGS   := guard_ring_array guard_ring_small guard_ring_fine
DECODER := decoder_slice decoder decoder_slice_row decoder_row decoder_slice_fine_row decoder_fine_row
MIMS    := mim_cs mim_fine mim_mirror mim_tail
CORE    := centroid_pair centroid_mirror core
BANKS   := coarse_bank fine_bank
CELLS   := unit_logic $(UNITS) $(DUMMIES) $(RINGS) $(DECODER) $(MIMS) $(CORE) $(BANKS)
LIB     := $(wildcard lib/boavar/*.tcl) layout/sizes.tcl layout/common.tcl

GDS     := $(CELLS:%=build/gds/%.gds)
SPICE   := $(CELLS:%=build/spice/%.spice)

.PHONY: all layout netlist test signoff sizing unit-data mismatch sweep variants layout-grid study core-study core-standin bank-doc clean

all: layout netlist

layout: $(GDS)
netlist: $(SPICE)

# Layouts: one Magic run per cell, children first. A cell that
# places another cell's layout lists it below.
build/gds/%.gds: layout/%.tcl $(LIB)
	@mkdir -p build/gds build/mag build/log
	$(MAGIC) $< > build/log/layout_$*.log 2>&1 < /dev/null
	@grep -q "^boavar: $* " build/log/layout_$*.log || \
	    { tail -20 build/log/layout_$*.log; exit 1; }

# Child cells; guard_ring_array draws the coarse unit for its pitch
$(UNITS:%=build/gds/%.gds): build/gds/unit_logic.gds
$(DUMMIES:%=build/gds/%.gds): build/gds/unit_logic.gds
build/gds/guard_ring_array.gds: build/gds/unit_logic.gds
build/gds/decoder_slice.gds: build/gds/unit_logic.gds
build/gds/decoder.gds: build/gds/decoder_slice.gds
build/gds/decoder_slice_row.gds: build/gds/unit_logic.gds
build/gds/decoder_row.gds: build/gds/decoder_slice_row.gds
build/gds/coarse_bank.gds: build/gds/coarse_unit.gds build/gds/dummy_coarse.gds build/gds/guard_ring_array.gds \
    build/gds/decoder.gds build/gds/decoder_row.gds build/gds/mim_cs.gds
build/gds/fine_bank.gds: build/gds/fine_unit.gds build/gds/dummy_fine.gds build/gds/guard_ring_fine.gds \
    build/gds/decoder.gds build/gds/decoder_fine_row.gds build/gds/mim_fine.gds
build/gds/guard_ring_fine.gds: build/gds/unit_logic.gds
build/gds/decoder_slice_fine_row.gds: build/gds/unit_logic.gds
build/gds/decoder_fine_row.gds: build/gds/decoder_slice_fine_row.gds
build/gds/core.gds: build/gds/mim_mirror.gds build/gds/mim_tail.gds

# Schematic netlists from xschem
build/spice/%.spice: xschem/%.sch $(wildcard xschem/*.sym) xschem/xschemrc
	@mkdir -p build/spice build/log
	$(XSCHEM) -o build/spice --netlist_filename $*.spice $< > build/log/netlist_$*.log 2>&1 < /dev/null
	@grep -q "^\.subckt $* " $@ || { cat build/log/netlist_$*.log; exit 1; }

# Schematics that place another cell's schematic
build/spice/decoder_slice.spice: xschem/unit_logic.sch
build/spice/decoder.spice: xschem/decoder_slice.sch xschem/unit_logic.sch \
    xschem/decoder_inv.sch xschem/decoder_nand2.sch xschem/decoder_nor2.sch
build/spice/core.spice: xschem/mim_mirror.sch xschem/mim_tail.sch
build/spice/decoder_slice_row.spice: xschem/decoder_slice.sch xschem/unit_logic.sch
build/spice/decoder_row.spice: xschem/decoder.sch xschem/decoder_slice.sch xschem/unit_logic.sch \
    xschem/decoder_inv.sch xschem/decoder_nand2.sch xschem/decoder_nor2.sch
build/spice/coarse_bank.spice: xschem/coarse_unit.sch xschem/dummy_coarse.sch xschem/unit_logic.sch \
    xschem/decoder.sch xschem/decoder_slice.sch xschem/decoder_inv.sch xschem/decoder_nand2.sch \
    xschem/decoder_nor2.sch xschem/mim_cs.sch
build/spice/fine_bank.spice: xschem/fine_unit.sch xschem/dummy_fine.sch xschem/unit_logic.sch \
    xschem/decoder.sch xschem/decoder_slice.sch xschem/decoder_inv.sch xschem/decoder_nand2.sch \
    xschem/decoder_nor2.sch xschem/mim_fine.sch
build/spice/decoder_slice_fine_row.spice: xschem/decoder_slice.sch xschem/unit_logic.sch
build/spice/decoder_fine_row.spice: xschem/decoder.sch xschem/decoder_slice.sch xschem/unit_logic.sch \
    xschem/decoder_inv.sch xschem/decoder_nand2.sch xschem/decoder_nor2.sch

test: all
	tclsh tests/run.tcl

# Sizing report from the committed unit data
sizing:
	tclsh sizing/sizing.tcl > sizing/report.txt
	tclsh sizing/bench_tank_gen.tcl > build/bench_tank.tcl
	mv build/bench_tank.tcl sizing/bench_tank.tcl

# Unit, block, core and bank data from the last signoff run's
# unit_ac, mim_ac, decoder_dc, tran, supply, coarse and fine benches
unit-data:
	tclsh sizing/unit_data_gen.tcl build/signoff/dco > build/unit_data.tcl
	tclsh sizing/block_data_gen.tcl build/signoff/dco > build/block_data.tcl
	tclsh sizing/core_data_gen.tcl build/signoff/dco > build/core_data.tcl
	tclsh sizing/bank_data_gen.tcl build/signoff/dco > build/bank_data.tcl
	tclsh sizing/coarse_data_gen.tcl build/signoff/dco > build/coarse_data.tcl
	tclsh sizing/fine_data_gen.tcl build/signoff/dco > build/fine_data.tcl
	mv build/unit_data.tcl sizing/unit_data.tcl
	mv build/block_data.tcl sizing/block_data.tcl
	mv build/core_data.tcl sizing/core_data.tcl
	mv build/bank_data.tcl sizing/bank_data.tcl
	mv build/coarse_data.tcl sizing/coarse_data.tcl
	mv build/fine_data.tcl sizing/fine_data.tcl

# Unit mismatch run, outside CI: MISMATCH_SAMPLES seeds at tt_room,
# then the sigma table. The table is written only when every sample holds
MISMATCH_SAMPLES ?= 2000
MISMATCH_RUN     := build/signoff/dco.sim.unit_ac

mismatch: all
	@mkdir -p build/log
	start=$$(date +%s); \
	signoff sim signoff/dco.toml unit_ac --corner tt_room --samples $(MISMATCH_SAMPLES) \
	    -j $(JOBS) --out $(MISMATCH_RUN) > build/log/mismatch_sim.log 2>&1; rc=$$?; \
	echo "mismatch: $(MISMATCH_SAMPLES) samples in $$(( $$(date +%s) - start )) s, signoff sim exit $$rc"; \
	tclsh sizing/mismatch.tcl $(MISMATCH_RUN) $(MISMATCH_SAMPLES) > build/mismatch_data.tcl || exit 1; \
	[ $$rc -eq 0 ] || { tail -20 build/log/mismatch_sim.log; exit 1; }
	mv build/mismatch_data.tcl sizing/mismatch_data.tcl

signoff: all
	signoff run signoff/dco.toml -j $(JOBS)

# ------------------------------------------------------------
# Unit study, outside CI
# ------------------------------------------------------------
#
# Bare fingers, large signal and cores on bench tanks through
# signoff sim, then sizing/sweep_data.tcl and its report.
# build/sweep/stamp names the run and times each step.
SWEEP_JOBS ?= 3
SWEEP      := signoff sim signoff/sweep.toml -j $(SWEEP_JOBS)
SW_ALL     := tt_cold,tt_room,tt_hot,ss_cold,ss_room,ss_hot,ff_cold,ff_room,ff_hot
SW_THREE   := tt_room,ss_hot,ff_cold
SW_GEOM    := --at wf=1.0,1.5,2.0,2.5,3.0 --at lf=0.25,0.35,0.5
SW_BIAS    := --at vbias=0.6,0.7,0.75,0.8,0.9,1.0
SW_CORE    := --at vbias=0.7,0.75,0.8,0.9 --at ib_ua=110,125,140
SW_STEP     = t=$$(date +%s); $(SWEEP) $(1) --out build/sweep/$(2) > build/sweep/$(2).out \
              || { tail -5 build/sweep/$(2).out; exit 1; }; \
              echo "seconds $(2) $$(( $$(date +%s) - t ))" >> build/sweep/stamp

sweep:
	rm -rf build/sweep && mkdir -p build/sweep
	echo "signoff $$(signoff --version | cut -d' ' -f2)" > build/sweep/stamp
	echo "commit $$(git rev-parse --short HEAD)" >> build/sweep/stamp
	echo "jobs $(SWEEP_JOBS)" >> build/sweep/stamp
	echo "tree $$(test -z "$$(git status --porcelain --untracked-files=no)" && echo clean || echo changed)" >> build/sweep/stamp
	$(call SW_STEP,sweep_ac --corner $(SW_ALL) $(SW_GEOM),ac)
	$(call SW_STEP,sweep_ls --corner $(SW_THREE) $(SW_GEOM) $(SW_BIAS),ls)
	$(call SW_STEP,core_tank_ideal --corner $(SW_ALL) --at ib_ua=145,ideal)
	$(call SW_STEP,core_tank_var --corner $(SW_THREE) --at nf=3 --at wf=2.0 --at lf=0.35 $(SW_CORE),var_3_2.0_0.35)
	$(call SW_STEP,core_tank_var --corner $(SW_THREE) --at nf=3 --at wf=2.5 --at lf=0.35 $(SW_CORE),var_3_2.5_0.35)
	$(call SW_STEP,core_tank_var --corner $(SW_THREE) --at nf=2 --at wf=3.0 --at lf=0.35 $(SW_CORE),var_2_3.0_0.35)
	tclsh sizing/sweep_data_gen.tcl build/sweep > build/sweep/sweep_data.tcl
	mv build/sweep/sweep_data.tcl sizing/sweep_data.tcl
	tclsh sizing/sweep_report.tcl > sizing/sweep_report.txt

# Study variants: a variant is named wWWWlLLLnN: finger width W and length L in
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

# Candidates of the unit study, outside CI: each tag drawn, then
# unit_ac at every corner and gate bias, a mismatch run at tt_room
# at the deck's bias and the wiring bench; sizing/candidates.tcl
# from all of them, the wiring in build/study/TAG/wire.out
STUDY_TAGS    ?= w200l035n3 w250l035n3 w300l035n2 w150l035n4
STUDY_BIAS    ?= 0.7,0.75,0.8,0.9
STUDY_SAMPLES ?= 500
STUDY_SIM      = signoff sim signoff/study.toml unit_ac -D variant=$(1) -j $(JOBS)

study: all
	@mkdir -p build/log
	start=$$(date +%s); \
	for t in $(STUDY_TAGS); do \
	    $(MAKE) --no-print-directory variants VARIANTS=$$t || exit 1; \
	    $(call STUDY_SIM,$$t) --at vbias=$(STUDY_BIAS) --out build/study/$$t/nom \
	        > build/study/$$t/nom.out 2>&1 || { tail -5 build/study/$$t/nom.out; exit 1; }; \
	    $(call STUDY_SIM,$$t) --corner tt_room --samples $(STUDY_SAMPLES) --out build/study/$$t/mm \
	        > build/study/$$t/mm.out 2>&1 || { tail -5 build/study/$$t/mm.out; exit 1; }; \
	    tclsh sizing/mismatch.tcl build/study/$$t/mm $(STUDY_SAMPLES) > build/study/$$t/mismatch.tcl || exit 1; \
	    signoff sim signoff/study.toml unit_wiring -D variant=$$t --corner tt_room --out build/study/$$t/wire \
	        > build/study/$$t/wire.out 2>&1 || { tail -5 build/study/$$t/wire.out; exit 1; }; \
	    echo "study: $$t done at $$(( $$(date +%s) - start )) s"; \
	done; \
	tclsh sizing/candidates_gen.tcl $(foreach t,$(STUDY_TAGS),$(t) build/study/$(t)/nom build/study/$(t)/mismatch.tcl) \
	    > build/study/candidates.tcl || exit 1; \
	mv build/study/candidates.tcl sizing/candidates.tcl; \
	echo "study: $(words $(STUDY_TAGS)) candidates in $$(( $$(date +%s) - start )) s with $(JOBS) jobs"

# Core study, outside CI: schematic-level variants of the active
# core on the core bench's tank at every corner (doc/core_study.rst)
core-study:
	@mkdir -p build
	start=$$(date +%s); \
	tclsh benches/core_study.tcl -j $(JOBS) > build/core_study.txt || exit 1; \
	mv build/core_study.txt doc/core_study.txt; \
	echo "core-study: done in $$(( $$(date +%s) - start )) s with $(JOBS) jobs"

# ------------------------------------------------------------
# Core benches on the stand-in, off signoff
# ------------------------------------------------------------
#
# The tran and supply benches of benches/core.tcl on the core
# study's netlist (tests/cases/core_standin.spice) at every corner,
# with kit headers as signoff writes them, then their table and
# wall times. The same runner times the benches on an extracted
# netlist (doc/datasheet.rst section 11.7).
STANDIN         := build/core_standin
STANDIN_CORNERS := tt_cold tt_room tt_hot ss_cold ss_room ss_hot ff_cold ff_room ff_hot
STANDIN_RUNS    := $(foreach c,$(STANDIN_CORNERS),$(STANDIN)/$(c)/tran/tran.out $(STANDIN)/$(c)/supply/supply.out)

core-standin:
	rm -rf $(STANDIN)
	$(MAKE) --no-print-directory -j $(JOBS) $(STANDIN_RUNS)
	tclsh benches/core_standin.tcl table $(STANDIN) $(STANDIN_CORNERS)

$(STANDIN)/%.out: benches/core.tcl benches/core_meas.tcl benches/core_standin.tcl \
    sizing/bench_tank.tcl tests/cases/core_standin.spice
	tclsh benches/core_standin.tcl run $(subst /, ,$(*D)) tests/cases/core_standin.spice $(@D)

# ------------------------------------------------------------
# Coarse bank datasheet views, outside CI
# ------------------------------------------------------------
#
# From the coarse bench of the last signoff run: C and Q at the 17
# codes of every nominal corner (doc/bank_ac.rst, doc/bank_ac.svg,
# section 12.4), the composed rows and the 90 samples
# (doc/coarse.rst, doc/coarse.svg, section 12.5); from its fine
# bench the composed fine bank at every corner (doc/fine.rst,
# doc/fine.svg)
bank-doc:
	@test -d build/signoff/dco/spec/coarse || \
	    { echo "bank-doc: run make signoff first"; exit 1; }
	$${PYTHON_EXE:-python3} doc/bank_plot.py build/signoff/dco/spec doc/bank_ac
	$${PYTHON_EXE:-python3} doc/coarse_plot.py build/signoff/dco/spec doc/coarse
	$${PYTHON_EXE:-python3} doc/fine_plot.py build/signoff/dco/spec doc/fine

clean:
	rm -rf build

