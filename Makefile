# meissa: a short look at the typical corner, the conversions, and everything that CI runs

CONFIG := signoff/meissa.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
TYPICAL := tt_1p20V_25C
PYTHON ?= python3
LAYOUT := build/layout/core.gds
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: all demo convert ramp sine test unit signoff pending crossings layout datasheet clean

all: demo

# a 64-cycle modulator transient on the schematics and the model's spectrum, PNGs in build/demo
demo:
	$(PYTHON) benches/demo.py

# ramp and sine through the modulator on transistors, with their figures
convert: ramp sine

ramp: layout
	signoff sim $(CONFIG) ramp --corner $(TYPICAL)

sine: layout
	signoff sim $(CONFIG) sine --corner $(TYPICAL)

# what CI runs
test: unit pending signoff

unit:
	$(PYTHON) -m pytest -q tests

# three simulations a core, so that every modulator run starts at once and the long sine
# run is not left to the end; each ngspice run still has one thread and its own folder
JOBS ?= $(shell echo $$(( $$(nproc) * 3 )))

signoff: layout
	set -e; for config in $(CONFIGS); do signoff run -j $(JOBS) $$config; done

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

# core drawn from the kit's device generators; Magic is fed no console input, so a
# script error ends the run without a GDS
layout:
	rm -f $(LAYOUT)
	mkdir -p $(dir $(LAYOUT))
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/core.tcl </dev/null
	test -s $(LAYOUT)
	$(PYTHON) layout/extblock.py $(LAYOUT)

# short benches at the crossings of process, passives, supply and temperature (outside CI)
crossings:
	$(PYTHON) benches/crossings.py

# the datasheet's plots from the signoff run in build/signoff (outside CI)
datasheet:
	$(PYTHON) doc/datasheet_plots.py build/signoff

clean:
	rm -rf build
