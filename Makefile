ifndef PDK_ROOT
$(error PDK_ROOT is not set; it must name the folder that holds sky130A)
endif

MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)
JOBS ?= $(shell nproc)

SOURCE_CELLS := inv_1 nand2_1 nor2_1 tap_1
SOURCE_MAG := $(SOURCE_CELLS:%=build/mag/rrsrc/rrsrc__%.mag)
SOURCE_LEF := $(SOURCE_CELLS:%=build/lef/rrsrc/rrsrc__%.lef)
HELPERS := magic/paint.tcl magic/limits.tcl magic/build_cell.tcl tech/templates.tcl

.PHONY: all cells lef unit rebuild signoff pending test clean

all: cells lef

cells: $(SOURCE_MAG)

lef: $(SOURCE_LEF)

# SOURCE CELLS
build/mag/rrsrc/rrsrc__%.mag: cells/rrsrc/%.tcl $(HELPERS)
	@mkdir -p build/log
	$(MAGIC) magic/build_cell.tcl $< build/mag/rrsrc </dev/null >build/log/rrsrc__$*.mag.log 2>&1 \
		|| { tail -5 build/log/rrsrc__$*.mag.log; exit 1; }
	@test -f $@

build/lef/rrsrc/rrsrc__%.lef: build/mag/rrsrc/rrsrc__%.mag magic/write_lef.tcl
	@mkdir -p build/log
	$(MAGIC) magic/write_lef.tcl build/mag/rrsrc build/lef/rrsrc rrsrc__$* </dev/null >build/log/rrsrc__$*.lef.log 2>&1 \
		|| { tail -5 build/log/rrsrc__$*.lef.log; exit 1; }
	@test -f $@

# CHECKS
unit:
	@mkdir -p build/test
	tclsh tests/run.tcl | tee build/test/unit.txt; test $${PIPESTATUS[0]} -eq 0

rebuild:
	rm -rf build/mag build/lef
	$(MAKE) -j$(JOBS) all

signoff:
	signoff run signoff/rrsrc.toml

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# Each stage prints its wall time for the CI table in the README.
test: SHELL := /bin/bash
test:
	@set -e; \
	stage() { local name=$$1; shift; local start=$$(date +%s); "$$@"; echo "stage $$name: $$(( $$(date +%s) - start )) s"; }; \
	stage unit $(MAKE) --no-print-directory unit; \
	stage cells $(MAKE) --no-print-directory rebuild; \
	stage signoff $(MAKE) --no-print-directory signoff; \
	$(MAKE) --no-print-directory pending; \
	tail -n 1 build/test/unit.txt

unit: SHELL := /bin/bash

clean:
	rm -rf build
