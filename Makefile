# meissa: the typical-corner conversions, and everything that CI runs

CONFIG := signoff/meissa.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
TYPICAL := tt_1p20V_25C
PYTHON ?= python3

.PHONY: all convert test unit signoff pending crossings clean

all: convert

# ramp and sine through the modulator on transistors, with their figures
convert:
	signoff sim $(CONFIG) ramp --corner $(TYPICAL)
	signoff sim $(CONFIG) sine --corner $(TYPICAL)

# what CI runs
test: unit pending signoff

unit:
	$(PYTHON) -m pytest -q tests

signoff:
	set -e; for config in $(CONFIGS); do signoff run $$config; done

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

# short benches at the crossings of process, passives, supply and temperature (outside CI)
crossings:
	$(PYTHON) benches/crossings.py

clean:
	rm -rf build
