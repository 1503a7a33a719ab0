# meissa: the typical-corner conversions, and everything that CI runs

CONFIG := signoff/meissa.toml
TYPICAL := tt_1p20V_25C
PYTHON ?= python3

.PHONY: all convert test unit signoff pending crossings plots clean

all: convert

# ramp and sine through the modulator on transistors, with their figures
convert:
	signoff sim $(CONFIG) ramp --corner $(TYPICAL)
	signoff sim $(CONFIG) sine --corner $(TYPICAL)

# what CI runs
test: unit signoff pending

unit:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

# short benches at the crossings of process, passives, supply and temperature (outside CI)
crossings:
	$(PYTHON) benches/crossings.py

# datasheet curves from the last convert run
plots:
	$(PYTHON) doc/plots.py

clean:
	rm -rf build
