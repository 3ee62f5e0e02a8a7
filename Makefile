ifndef PDK_ROOT
$(error PDK_ROOT is not set; it must name the folder that holds sky130A)
endif

MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)
JOBS ?= $(shell env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc)
export OMP_NUM_THREADS := 1

SOURCE_CELLS := inv_1 inv_2 buf_2 nand2_1 nor2_1 aoi21_1 oai21_1 conb_1 tap_1 fill_1
LOGIC_CELLS := inv_1 inv_2 buf_2 nand2_1 nor2_1 aoi21_1 oai21_1 conb_1
CORNERS := tt_025C_1v80 ss_100C_1v60 tt_025C_0v30 ss_025C_0v30
VERILOG_CORNER := tt_025C_1v80

LIBRARIES := rrsrc rr12t
SOURCE_MAG := $(SOURCE_CELLS:%=build/mag/rrsrc/rrsrc__%.mag)
SOURCE_LEF := $(SOURCE_CELLS:%=build/lef/rrsrc/rrsrc__%.lef)
SOURCE_GDS := $(SOURCE_CELLS:%=build/gds/rrsrc/rrsrc__%.gds)
EXTRACTED := $(LOGIC_CELLS:%=build/extracted/rrsrc__%.spice)
LIBERTY := $(CORNERS:%=build/lib/rrsrc__%.lib)
VERILOG := $(SOURCE_CELLS:%=build/verilog/rrsrc/rrsrc__%.v)
BENCHES := build/benches/ratio.sp build/benches/ratio_rr12t.sp
HELPERS := magic/paint.tcl magic/paint_target.tcl magic/limits.tcl magic/build_cell.tcl tech/templates.tcl
CHARACTERISER := char/characterise.tcl char/corners.tcl char/cells.tcl char/logic.tcl \
	char/measure.tcl char/spice.tcl char/templates/cell.sp char/templates/point.sp
RETARGETER := $(wildcard retarget/*.tcl) tech/rules.tcl tech/templates.tcl magic/limits.tcl

.PHONY: all cells lef gds liberty verilog benches block counter_cmp counter_cmp_spice counter_cmp_spice_ss unit built rebuild signoff pending test clean kit_compare vddmin supply mc paths sizing source_target retarget relaxed redundancy growth

all: cells lef gds liberty verilog benches retarget block

cells: $(foreach library,$(LIBRARIES),$(SOURCE_CELLS:%=build/mag/$(library)/$(library)__%.mag))

lef: $(foreach library,$(LIBRARIES),$(SOURCE_CELLS:%=build/lef/$(library)/$(library)__%.lef))

gds: $(foreach library,$(LIBRARIES),$(SOURCE_CELLS:%=build/gds/$(library)/$(library)__%.gds))

liberty: $(foreach library,$(LIBRARIES),$(CORNERS:%=build/lib/$(library)__%.lib))

verilog: $(foreach library,$(LIBRARIES),$(SOURCE_CELLS:%=build/verilog/$(library)/$(library)__%.v))

benches: $(BENCHES)

# CELLS, VIEWS AND CHARACTERISATION OF ONE LIBRARY
# signoff extract writes the netlist that the arcs check simulates again.
define library_rules
build/mag/$(1)/$(1)__%.mag: cells/$(1)/%.tcl $$(HELPERS)
	@mkdir -p build/log
	$$(MAGIC) magic/build_cell.tcl $$< build/mag/$(1) </dev/null >build/log/$(1)__$$*.mag.log 2>&1 \
		|| { tail -5 build/log/$(1)__$$*.mag.log; exit 1; }
	@test -f $$@

# Pattern rules with two targets make both in one run.
build/lef/$(1)/$(1)__%.lef build/gds/$(1)/$(1)__%.gds: build/mag/$(1)/$(1)__%.mag magic/write_views.tcl
	@mkdir -p build/log
	$$(MAGIC) magic/write_views.tcl build/mag/$(1) build/lef/$(1) build/gds/$(1) $(1)__$$* </dev/null \
		>build/log/$(1)__$$*.views.log 2>&1 || { tail -5 build/log/$(1)__$$*.views.log; exit 1; }
	@test -f build/lef/$(1)/$(1)__$$*.lef && test -f build/gds/$(1)/$(1)__$$*.gds

$(LOGIC_CELLS:%=build/extracted/$(1)__%.spice) &: $(SOURCE_CELLS:%=build/mag/$(1)/$(1)__%.mag) $$(wildcard cdl/$(1)/*.cdl) signoff/$(1).toml
	@mkdir -p build/log
	signoff extract signoff/$(1).toml $(LOGIC_CELLS:%=$(1)__%) >build/log/extract_$(1).log 2>&1 \
		|| { tail -5 build/log/extract_$(1).log; exit 1; }

$(SOURCE_CELLS:%=build/verilog/$(1)/$(1)__%.v) &: build/lib/$(1)__$(VERILOG_CORNER).lib char/verilog.tcl char/libparse.tcl
	tclsh char/verilog.tcl $$< build/verilog/$(1)
endef

define corner_rules
build/char/$(2)/$(1)__%.tcl: build/extracted/$(1)__%.spice $$(CHARACTERISER) signoff/$(1).limits.toml
	@mkdir -p build/char/$(2) build/log
	tclsh char/characterise.tcl $(1)__$$* $(2) $$< $$@ >build/log/char_$(2)_$(1)_$$*.log 2>&1 \
		|| { tail -5 build/log/char_$(2)_$(1)_$$*.log; exit 1; }

build/lib/$(1)__$(2).lib: $(LOGIC_CELLS:%=build/char/$(2)/$(1)__%.tcl) $(SOURCE_CELLS:%=build/lef/$(1)/$(1)__%.lef) char/liberty.tcl
	tclsh char/liberty.tcl $(2) $$@ build/lef/$(1) $(LOGIC_CELLS:%=build/char/$(2)/$(1)__%.tcl)
endef
$(foreach library,$(LIBRARIES),$(eval $(call library_rules,$(library))))
$(foreach library,$(LIBRARIES),$(foreach corner,$(CORNERS),$(eval $(call corner_rules,$(library),$(corner)))))

# RETARGETING
# The committed target scripts and schematics are compared with these in
# the rebuilt check, so a change to the retargeter shows in review.
retarget: build/rebuilt/cells/rr12t/tap_1.tcl $(SOURCE_CELLS:%=build/rebuilt/cdl/rr12t/rr12t__%.cdl) build/rebuilt/drc/relaxed.drc

$(SOURCE_CELLS:%=build/rebuilt/cells/rr12t/%.tcl) &: $(SOURCE_MAG) $(RETARGETER)
	@mkdir -p build/log build/rebuilt/cells/rr12t
	tclsh retarget/retarget.tcl -report build/rebuilt/retarget_report.txt -out build/rebuilt/cells/rr12t \
		$(SOURCE_MAG) >build/log/retarget.log 2>&1 || { tail -5 build/log/retarget.log; exit 1; }

$(SOURCE_CELLS:%=build/rebuilt/cdl/rr12t/rr12t__%.cdl) &: $(wildcard cdl/rrsrc/*.cdl) cdl/rename.tcl
	tclsh cdl/rename.tcl cdl/rrsrc build/rebuilt/cdl/rr12t

# RELAXED RULES
# The deck is generated from the rule table; make relaxed runs it on every
# target cell, and tests/built/relaxed.test does the same in CI.
build/rebuilt/drc/relaxed.drc: drc/gen_relaxed.tcl tech/rules.tcl
	@mkdir -p $(@D)
	tclsh drc/gen_relaxed.tcl $@

relaxed: build/rebuilt/drc/relaxed.drc $(SOURCE_CELLS:%=build/gds/rr12t/rr12t__%.gds)
	@mkdir -p build/relaxed/reports
	$(foreach cell,$(SOURCE_CELLS),$(PYTHON_EXE) drc/relaxed.py build/gds/rr12t/rr12t__$(cell).gds rr12t__$(cell) \
		build/relaxed/reports/rr12t__$(cell).lyrdb &&) true

# CONTACT REDUNDANCY
redundancy: $(SOURCE_CELLS:%=build/gds/rr12t/rr12t__%.gds) checks/redundancy.py
	$(PYTHON_EXE) checks/redundancy.py --report doc/redundancy_report.md $(SOURCE_CELLS:%=build/gds/rr12t/rr12t__%.gds)

source_target: $(SOURCE_MAG) $(SOURCE_CELLS:%=build/mag/rr12t/rr12t__%.mag) checks/source_target.tcl checks/extract.tcl
	tclsh checks/source_target.tcl build/mag/rrsrc build/mag/rr12t build/checks/source_target $(SOURCE_CELLS)

# BENCHES
build/benches/ratio.sp: benches/ratio_deck.tcl char/cells.tcl char/logic.tcl
	tclsh benches/ratio_deck.tcl $@

build/benches/ratio_rr12t.sp: benches/ratio_deck.tcl char/cells.tcl char/logic.tcl
	tclsh benches/ratio_deck.tcl $@ rr12t

# ROUTED BLOCK
# The flow runs serially and OpenROAD takes its threads from NUM_CORES, so
# the job server and OMP_NUM_THREADS are dropped.
BLOCK_RESULTS := build/block/results/sky130hd/src_block/base
KIT_VERILOG := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
BLOCK_NETLIST := block/src_block/src_block.v
KEPT_NETLIST := block/hooks/keep_netlist.mk $(wildcard block/hooks/*.tcl)
BLOCK_SOURCES := $(wildcard block/src_block/*.v block/src_block/*.sdc block/src_block/*.tcl) block/src_block/config.mk $(KEPT_NETLIST)

block: build/block/cell_report.txt build/block/gatesim.txt counter_cmp

$(BLOCK_RESULTS)/6_final.odb: $(SOURCE_LEF) $(SOURCE_GDS) build/lib/rrsrc__tt_025C_1v80.lib $(BLOCK_SOURCES)
	@mkdir -p build/log
	rm -rf build/block/results build/block/logs build/block/objects build/block/reports
	env -u OMP_NUM_THREADS -u MAKEFLAGS $(MAKE) -j1 --no-print-directory -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=block/src_block/config.mk \
		WORK_HOME=build/block NUM_CORES=$(JOBS) finish >build/log/src_block.log 2>&1 \
		|| { tail -20 build/log/src_block.log; exit 1; }
	@test -f $@

build/block/cell_report.txt: $(BLOCK_RESULTS)/6_final.odb $(BLOCK_NETLIST) block/check_block.tcl block/cells_used.tcl block/netlist.tcl
	ODB=$< REPORT=$@.part LIBRARY=rrsrc REQUIRED="$(SOURCE_CELLS:%=rrsrc__%)" NETLIST=$(BLOCK_NETLIST) openroad -exit -no_init block/check_block.tcl
	mv $@.part $@

build/block/gatesim.txt: $(BLOCK_RESULTS)/6_final.odb $(VERILOG) block/tb_counter.v
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=\#1 -o build/block/gatesim.vvp -s tb_counter \
		$(KIT_VERILOG)/primitives.v $(KIT_VERILOG)/sky130_fd_sc_hd.v $(VERILOG) \
		$(BLOCK_RESULTS)/6_final.v block/tb_counter.v
	vvp -n build/block/gatesim.vvp >build/block/gatesim.log
	tail -n 2 build/block/gatesim.log
	mv build/block/gatesim.log $@

# COUNTER_CMP
# The rr12t block runs on its own platform folder, written from the installed
# sky130hd platform with the rr12t views and nothing else.
COUNTER_HOME := build/counter_cmp
COUNTER_PLATFORM := $(COUNTER_HOME)/platform
COUNTER_RESULTS := $(COUNTER_HOME)/results/rr12t/counter_cmp/base
COUNTER_NETLIST := block/counter_cmp/counter_cmp.v
COUNTER_SOURCES := $(COUNTER_NETLIST) block/counter_cmp/constraint.sdc block/counter_cmp/config.mk $(KEPT_NETLIST)
COUNTER_CORNERS := tt_025C_0v30 ss_025C_0v30
TARGET_LEF := $(SOURCE_CELLS:%=build/lef/rr12t/rr12t__%.lef)
TARGET_GDS := $(SOURCE_CELLS:%=build/gds/rr12t/rr12t__%.gds)
TARGET_VERILOG := $(SOURCE_CELLS:%=build/verilog/rr12t/rr12t__%.v)

counter_cmp: $(COUNTER_HOME)/cell_report.txt $(COUNTER_HOME)/gatesim.txt $(COUNTER_CORNERS:%=$(COUNTER_HOME)/sta_%.txt)

$(COUNTER_PLATFORM)/config.mk: block/platform.tcl lef/rr12t/rr12t_site.lef $(TARGET_LEF) $(TARGET_GDS) build/lib/rr12t__tt_025C_0v30.lib
	tclsh block/platform.tcl -flow $(FLOW_HOME) -out $(COUNTER_PLATFORM) -site lef/rr12t/rr12t_site.lef \
		-lef build/lef/rr12t -gds build/gds/rr12t -lib build/lib/rr12t__tt_025C_0v30.lib -cells "$(SOURCE_CELLS)"

$(COUNTER_RESULTS)/6_final.odb: $(COUNTER_PLATFORM)/config.mk $(COUNTER_SOURCES)
	@mkdir -p build/log
	rm -rf $(COUNTER_HOME)/results $(COUNTER_HOME)/logs $(COUNTER_HOME)/objects $(COUNTER_HOME)/reports
	env -u OMP_NUM_THREADS -u MAKEFLAGS $(MAKE) -j1 --no-print-directory -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=block/counter_cmp/config.mk \
		PLATFORM_DIR=$(abspath $(COUNTER_PLATFORM)) WORK_HOME=$(COUNTER_HOME) NUM_CORES=$(JOBS) finish >build/log/counter_cmp.log 2>&1 \
		|| { tail -20 build/log/counter_cmp.log; exit 1; }
	@test -f $@

$(COUNTER_HOME)/cell_report.txt: $(COUNTER_RESULTS)/6_final.odb $(COUNTER_NETLIST) block/check_block.tcl block/cells_used.tcl block/netlist.tcl
	ODB=$< REPORT=$@.part LIBRARY=rr12t MASTERS='rr12t__*' REQUIRED="$(SOURCE_CELLS:%=rr12t__%)" NETLIST=$(COUNTER_NETLIST) \
		openroad -exit -no_init block/check_block.tcl
	mv $@.part $@

$(COUNTER_HOME)/gatesim.txt: $(COUNTER_RESULTS)/6_final.odb $(TARGET_VERILOG) block/tb_counter.v
	iverilog -g2012 -DDUT=counter_cmp -DHALF_PERIOD=100 -o $(COUNTER_HOME)/gatesim.vvp -s tb_counter $(TARGET_VERILOG) \
		$(COUNTER_RESULTS)/6_final.v block/tb_counter.v
	vvp -n $(COUNTER_HOME)/gatesim.vvp >$(COUNTER_HOME)/gatesim.log
	tail -n 2 $(COUNTER_HOME)/gatesim.log
	mv $(COUNTER_HOME)/gatesim.log $@

$(COUNTER_HOME)/sta_%.txt: $(COUNTER_RESULTS)/6_final.odb build/lib/rr12t__%.lib block/counter_cmp/sta.tcl block/counter_cmp/constraint.sdc
	ODB=$< LIB=build/lib/rr12t__$*.lib SDC=block/counter_cmp/constraint.sdc RULES=$(COUNTER_PLATFORM)/rcx_patterns.rules \
		REPORT=$(COUNTER_HOME)/sta_$*.part openroad -exit -no_init block/counter_cmp/sta.tcl >build/log/sta_$*.log 2>&1 \
		|| { tail -5 build/log/sta_$*.log; exit 1; }
	mv $(COUNTER_HOME)/sta_$*.part $@

# EXTRACTED COUNTER_CMP IN NGSPICE
# tests/built/counter_spice.test runs the tt bench in CI; make
# counter_cmp_spice runs it alone and make counter_cmp_spice_ss runs the ss
# bench, which CI leaves out (about 150 s on one core).
COUNTER_SPICE := $(COUNTER_HOME)/spice

$(COUNTER_SPICE)/counter_cmp.spice: $(COUNTER_RESULTS)/6_final.odb block/counter_cmp/extract.tcl
	@mkdir -p $(COUNTER_SPICE) build/log
	$(MAGIC) block/counter_cmp/extract.tcl $(COUNTER_RESULTS)/6_final.gds $(COUNTER_SPICE) </dev/null \
		>build/log/counter_cmp_extract.log 2>&1 || { tail -5 build/log/counter_cmp_extract.log; exit 1; }
	@tail -1 build/log/counter_cmp_extract.log

counter_cmp_spice: $(COUNTER_SPICE)/counter_cmp.spice block/counter_cmp/bench.tcl
	tclsh block/counter_cmp/bench.tcl run tt_025C_0v30 $< $(COUNTER_SPICE)

counter_cmp_spice_ss: $(COUNTER_SPICE)/counter_cmp.spice block/counter_cmp/bench.tcl
	tclsh block/counter_cmp/bench.tcl run ss_025C_0v30 $< $(COUNTER_SPICE)

# KIT COMPARISON
# Outside CI: make -j6 kit_compare rewrites doc/kit_compare.md.
KIT_CELLS := inv_1 nand2_1 nor2_1 a21oi_1 o21ai_1 inv_2 buf_2
KIT_CORNERS := tt_025C_1v80 tt_025C_0v30
KIT_EXTRACTED := $(KIT_CELLS:%=build/extracted/sky130_fd_sc_hd__%.spice)
KIT_RESULTS := $(foreach corner,$(KIT_CORNERS),$(KIT_CELLS:%=build/char/$(corner)/sky130_fd_sc_hd__%.tcl))

$(KIT_EXTRACTED) &: signoff/rrsrc.toml
	@mkdir -p build/log
	signoff extract signoff/rrsrc.toml $(KIT_CELLS:%=sky130_fd_sc_hd__%) >build/log/extract_kit.log 2>&1 \
		|| { tail -5 build/log/extract_kit.log; exit 1; }

define kit_rules
build/char/$(1)/sky130_fd_sc_hd__%.tcl: build/extracted/sky130_fd_sc_hd__%.spice $(CHARACTERISER) signoff/rrsrc.limits.toml
	@mkdir -p build/char/$(1) build/log
	tclsh char/characterise.tcl sky130_fd_sc_hd__$$* $(1) $$< $$@ >build/log/char_$(1)_kit_$$*.log 2>&1 \
		|| { tail -5 build/log/char_$(1)_kit_$$*.log; exit 1; }
endef
$(foreach corner,$(KIT_CORNERS),$(eval $(call kit_rules,$(corner))))

kit_compare: $(KIT_RESULTS) build/lib/rrsrc__tt_025C_1v80.lib build/lib/rrsrc__tt_025C_0v30.lib char/compare.tcl
	tclsh char/compare.tcl doc/kit_compare.md

# MINIMUM SUPPLY
# Outside CI: make -j5 vddmin rewrites doc/vddmin_report.md.
VDDMIN_CORNERS := tt ss ff sf fs
VDDMIN_SWEEPER := vddmin/sweep.tcl vddmin/vddmin.tcl vddmin/templates/deck.sp vddmin/templates/device.sp $(CHARACTERISER)

build/vddmin/%/sweeps.txt: $(VDDMIN_SWEEPER)
	@mkdir -p build/vddmin/$* build/log
	tclsh vddmin/sweep.tcl $* build/vddmin/$* >build/log/vddmin_$*.log 2>&1 \
		|| { tail -5 build/log/vddmin_$*.log; exit 1; }

vddmin: $(VDDMIN_CORNERS:%=build/vddmin/%/sweeps.txt) vddmin/report.tcl vddmin/vddmin.tcl
	tclsh vddmin/report.tcl doc/vddmin_report.md $(VDDMIN_CORNERS:%=build/vddmin/%)

# SUPPLY AND MONTE CARLO
# Outside CI: make -j6 supply and make -j6 mc rewrite doc/supply_report.md and doc/mc_report.md.
SUPPLY_PROCESSES := tt ss ff sf fs
SUPPLY_RESULTS := $(foreach process,$(SUPPLY_PROCESSES),$(LOGIC_CELLS:%=build/supply/$(process)/rrsrc__%.tcl))
MC_SAMPLES ?= 100
MC_SEED ?= 1
MC_PROCESSES := tt ss
MC_FOLDER := build/mc/$(MC_SAMPLES)_$(MC_SEED)
MC_RESULTS := $(foreach process,$(MC_PROCESSES),$(foreach library,$(LIBRARIES),$(LOGIC_CELLS:%=$(MC_FOLDER)/$(process)/$(library)__%.tcl)))
MC_CODE := vddmin/mc.tcl sizing/bench.tcl sizing/grid.tcl $(CHARACTERISER)
MC_BENCH_rrsrc := build/benches/ratio.sp
MC_BENCH_rr12t := build/benches/ratio_rr12t.sp

define supply_rules
build/supply/$(1)/rrsrc__%.tcl: build/extracted/rrsrc__%.spice vddmin/supply.tcl $(CHARACTERISER)
	@mkdir -p build/supply/$(1) build/log
	tclsh vddmin/supply.tcl run rrsrc__$$* $(1) $$< $$@ >build/log/supply_$(1)_$$*.log 2>&1 \
		|| { tail -5 build/log/supply_$(1)_$$*.log; exit 1; }
endef
$(foreach process,$(SUPPLY_PROCESSES),$(eval $(call supply_rules,$(process))))

supply: $(SUPPLY_RESULTS)
	tclsh vddmin/supply.tcl report doc/supply_report.md $(SUPPLY_RESULTS)

define mc_rules
$(MC_FOLDER)/$(1)/$(2)__%.tcl: build/extracted/$(2)__%.spice $(MC_BENCH_$(2)) $(MC_CODE)
	@mkdir -p $$(@D) build/log
	tclsh vddmin/mc.tcl run $(2)__$$* $(1) $$< $(MC_BENCH_$(2)) $$@ $(MC_SAMPLES) $(MC_SEED) >build/log/mc_$(1)_$(2)__$$*.log 2>&1 \
		|| { tail -5 build/log/mc_$(1)_$(2)__$$*.log; exit 1; }
endef
$(foreach process,$(MC_PROCESSES),$(foreach library,$(LIBRARIES),$(eval $(call mc_rules,$(process),$(library)))))

mc: $(MC_RESULTS)
	tclsh vddmin/mc.tcl report doc/mc_report.md $(MC_RESULTS)

# SIZING STUDY
# Outside CI: make -j8 sizing rewrites doc/sizing_report.md. A column of the
# grid takes 3 to 14 minutes on one core; the drawn points are the chosen
# ones and their neighbours, painted by the cells' own scripts.
SIZING_COLUMNS := $(shell tclsh sizing/study.tcl targets)
SIZING_CODE := sizing/study.tcl sizing/run.tcl sizing/bench.tcl sizing/rows.tcl sizing/grid.tcl sizing/choose.tcl \
	vddmin/supply.tcl vddmin/mc.tcl $(CHARACTERISER)
SIZING_DRAWN := rrsrc__inv_1_p0.8_n0.4 rrsrc__inv_1_p0.9_n0.4 rrsrc__inv_1_p1.0_n0.4 \
	rrsrc__nand2_1_p0.8_n0.5 rrsrc__nand2_1_p0.9_n0.5 rrsrc__nand2_1_p1.0_n0.5 \
	rrsrc__nor2_1_p0.8_n0.4 rrsrc__nor2_1_p0.9_n0.4 rrsrc__nor2_1_p1.0_n0.4 \
	rrsrc__aoi21_1_p0.8_n0.5 rrsrc__aoi21_1_p0.9_n0.5 rrsrc__aoi21_1_p1.0_n0.5 rrsrc__aoi21_1_p1.2_n0.5 \
	rrsrc__oai21_1_p0.9_n0.5 rrsrc__oai21_1_p1.0_n0.5 rrsrc__oai21_1_p1.2_n0.5

$(SIZING_COLUMNS): build/sizing/%.tcl: build/benches/ratio.sp $(SIZING_CODE)
	@mkdir -p $(@D) build/log
	tclsh sizing/study.tcl run $< $@ >build/log/sizing_$(subst /,_,$*).log 2>&1 \
		|| { tail -5 build/log/sizing_$(subst /,_,$*).log; exit 1; }

build/sizing/drawn/%.tcl: build/benches/ratio.sp $(SIZING_CODE) sizing/drawn.tcl char/extract.tcl $(HELPERS) $(wildcard cells/rrsrc/*.tcl cdl/rrsrc/*.cdl)
	@mkdir -p $(@D) build/log
	tclsh sizing/drawn.tcl run $(word 1,$(subst _p, ,$*)) $(subst _n, ,$(word 2,$(subst _p, ,$*))) $< $@ \
		>build/log/sizing_drawn_$*.log 2>&1 || { tail -5 build/log/sizing_drawn_$*.log; exit 1; }

sizing: $(SIZING_COLUMNS) $(SIZING_DRAWN:%=build/sizing/drawn/%.tcl) sizing/report.tcl
	tclsh sizing/study.tcl report doc/sizing_report.md build/sizing/chosen.csv $(SIZING_COLUMNS) $(SIZING_DRAWN:%=build/sizing/drawn/%.tcl)

# PATH TIMING
# Outside CI: make paths prints OpenSTA against ngspice along the chain of
# paths/chain.tcl; the built test path.test runs the same in CI.
PATH_CORNERS := tt_025C_0v30 ss_025C_0v30

paths: $(EXTRACTED) $(PATH_CORNERS:%=build/lib/rrsrc__%.lib)
	$(foreach corner,$(PATH_CORNERS),tclsh paths/run.tcl $(corner) build/lib/rrsrc__$(corner).lib build/paths/$(corner) \
		-misses tests/cases/path_misses.txt &&) true

build/paths/waves.tcl: build/extracted/rrsrc__inv_1.spice paths/wave.tcl paths/chain.tcl paths/templates/wave.sp paths/templates/wave_edge.sp
	tclsh paths/wave.tcl $@ build/paths/wave $(PATH_CORNERS)

# GROWTH
# Outside CI: make -j2 growth rewrites doc/growth_report.md from the committed
# Liberty and LEF files. The wire split extracts one cell pair again with
# capacitance only and characterises it beside the library's RC results at
# each corner of the split.
GROWTH_CELL := nand2_1
GROWTH_CORNERS := tt_025C_1v80 tt_025C_0v30
GROWTH_RC := $(foreach corner,$(GROWTH_CORNERS),$(LIBRARIES:%=build/char/$(corner)/%__$(GROWTH_CELL).tcl))
GROWTH_C := $(foreach corner,$(GROWTH_CORNERS),$(LIBRARIES:%=build/growth/c/$(corner)/%__$(GROWTH_CELL).tcl))
# Five words a corner: CORNER RC_SOURCE RC_TARGET C_SOURCE C_TARGET.
GROWTH_SPLIT := $(foreach corner,$(GROWTH_CORNERS),$(corner) \
	$(LIBRARIES:%=build/char/$(corner)/%__$(GROWTH_CELL).tcl) $(LIBRARIES:%=build/growth/c/$(corner)/%__$(GROWTH_CELL).tcl))

define growth_rules
build/growth/c/$(1)/build/extracted/$(1)__$(GROWTH_CELL).spice: build/mag/$(1)/$(1)__$(GROWTH_CELL).mag \
		cdl/$(1)/$(1)__$(GROWTH_CELL).cdl signoff/$(1).limits.toml char/growth.tcl char/extract.tcl
	@mkdir -p build/log
	tclsh char/growth.tcl extract $$< build/growth/c/$(1) >build/log/growth_extract_$(1).log 2>&1 \
		|| { tail -5 build/log/growth_extract_$(1).log; exit 1; }
endef

define growth_corner_rules
build/growth/c/$(2)/$(1)__$(GROWTH_CELL).tcl: build/growth/c/$(1)/build/extracted/$(1)__$(GROWTH_CELL).spice $$(CHARACTERISER) signoff/$(1).limits.toml
	@mkdir -p build/growth/c/$(2) build/log
	tclsh char/characterise.tcl $(1)__$(GROWTH_CELL) $(2) $$< $$@ >build/log/growth_char_$(2)_$(1).log 2>&1 \
		|| { tail -5 build/log/growth_char_$(2)_$(1).log; exit 1; }
endef
$(foreach library,$(LIBRARIES),$(eval $(call growth_rules,$(library))))
$(foreach library,$(LIBRARIES),$(foreach corner,$(GROWTH_CORNERS),$(eval $(call growth_corner_rules,$(library),$(corner)))))

growth: $(GROWTH_RC) $(GROWTH_C) $(foreach library,$(LIBRARIES),$(CORNERS:%=lib/$(library)__%.lib) $(SOURCE_CELLS:%=lef/$(library)/$(library)__%.lef)) \
		char/growth.tcl char/compare.tcl char/libparse.tcl char/provenance.tcl
	tclsh char/growth.tcl report doc/growth_report.md $(GROWTH_SPLIT)

# CHECKS
unit: SHELL := /bin/bash
unit:
	tclsh tests/run.tcl tests/unit build/test/unit.counts

built: SHELL := /bin/bash
built:
	tclsh tests/run.tcl tests/built build/test/built.counts

rebuild:
	rm -rf build/mag build/lef build/gds build/extracted build/char build/lib build/verilog build/benches build/block build/counter_cmp build/rebuilt
	$(MAKE) -j$(JOBS) all

signoff:
	signoff run signoff/rrsrc.toml
	signoff run signoff/rr12t.toml

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# Each stage prints its wall time for the CI table in the README.
test: SHELL := /bin/bash
test:
	@set -e; \
	stage() { local name=$$1; shift; local start=$$(date +%s); "$$@"; echo "stage $$name: $$(( $$(date +%s) - start )) s"; }; \
	stage unit $(MAKE) --no-print-directory unit; \
	stage build $(MAKE) --no-print-directory rebuild; \
	stage built $(MAKE) --no-print-directory built; \
	stage signoff $(MAKE) --no-print-directory signoff; \
	$(MAKE) --no-print-directory pending; \
	cat build/test/unit.counts build/test/built.counts | awk '{p += $$1; f += $$2} END {print p " passed, " f " failed"}'

clean:
	rm -rf build
