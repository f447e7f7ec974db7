# Paltrim build and test

PYTHON ?= python3
TIMED := scripts/timed
BUILD := build
STAMP := $(BUILD)/.installed
SOURCES := $(shell find paltrim -name '*.py' -o -name '*.toml' -o -name '*.j2') designs/ota_sky130.toml

# The tables depend only on the sources that decide what they hold, so a planted fault elsewhere
# never reruns the sweeps. The write helper, the error classes and the command line are left
# out on purpose, because they do not change a single value.
KITS := sky130 ihp-sg13g2
TABLE_SOURCES := paltrim/tables.py paltrim/mismatch.py paltrim/spice.py paltrim/lookup.py paltrim/kit.py
TABLES := $(KITS:%=$(BUILD)/%/tables.npz) $(KITS:%=$(BUILD)/%/mismatch.json)

SKY130_CELLS := unit_stage unit_tile primitives
SKY130_GDS := $(SKY130_CELLS:%=$(BUILD)/sky130/gds/%.gds)
SKY130_SPICE := $(SKY130_CELLS:%=$(BUILD)/sky130/%.spice)

.PHONY: all install tables build test pytest signoff characterise mismatch clean

all: install build

# Install the packages that pyproject.toml lists, not the project itself
install: $(STAMP)
$(STAMP): pyproject.toml
	mkdir -p $(BUILD)
	$(PYTHON) -c "import tomllib; data = tomllib.load(open('pyproject.toml', 'rb'))['project']; \
	print('\n'.join(data['dependencies'] + data['optional-dependencies']['test']))" > $(BUILD)/requirements.txt
	$(TIMED) "pip install" $(PYTHON) -m pip install --quiet --disable-pip-version-check -r $(BUILD)/requirements.txt
	touch $@

tables: $(TABLES)

# Device tables and mismatch data of each kit, written together by one run
$(BUILD)/sky130/tables.npz $(BUILD)/sky130/mismatch.json &: $(TABLE_SOURCES) paltrim/kits/sky130.toml | $(STAMP)
	$(TIMED) "tables sky130" $(PYTHON) -m paltrim tables --kit sky130

$(BUILD)/ihp-sg13g2/tables.npz $(BUILD)/ihp-sg13g2/mismatch.json &: $(TABLE_SOURCES) paltrim/kits/ihp-sg13g2.toml | $(STAMP)
	$(TIMED) "tables ihp-sg13g2" $(PYTHON) -m paltrim tables --kit ihp-sg13g2

build: $(TABLES) $(SKY130_GDS) $(SKY130_SPICE)

$(SKY130_GDS) &: $(SOURCES) | $(STAMP)
	$(TIMED) "layout sky130" $(PYTHON) -m paltrim layout --kit sky130

$(SKY130_SPICE) &: $(SOURCES) | $(STAMP)
	$(TIMED) "netlist sky130" $(PYTHON) -m paltrim netlist --kit sky130

test: build
	$(MAKE) --no-print-directory pytest
	$(MAKE) --no-print-directory signoff

pytest: | $(STAMP)
	$(TIMED) pytest $(PYTHON) -m pytest

signoff: build
	$(TIMED) "signoff ota_sky130" signoff run signoff/ota_sky130.toml

# Unit stage after extraction at every corner, at the low and the typical unit current
characterise: build
	$(TIMED) "unit stage characterisation" signoff sim signoff/ota_sky130.toml unit --at iunit=0.25u,1u

# The same bench over 300 mismatch samples at tt, for the sizing of the unit stage
mismatch: build
	$(TIMED) "unit stage mismatch" signoff sim signoff/ota_sky130.toml unit --corner tt --samples 300 --at iunit=0.25u,1u

clean:
	rm -rf $(BUILD)
