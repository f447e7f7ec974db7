# Paltrim build and test

PYTHON ?= python3
TIMED := scripts/timed
BUILD := build
STAMP := $(BUILD)/.installed
SOURCES := $(shell find paltrim -name '*.py' -o -name '*.toml' -o -name '*.j2') designs/ota_sky130.toml

SKY130_GDS := $(BUILD)/sky130/gds/unit_stage.gds $(BUILD)/sky130/gds/unit_tile.gds
SKY130_SPICE := $(BUILD)/sky130/unit_stage.spice $(BUILD)/sky130/unit_tile.spice

.PHONY: all install build test pytest signoff clean

all: install build

# Install the packages that pyproject.toml lists, not the project itself
install: $(STAMP)
$(STAMP): pyproject.toml
	mkdir -p $(BUILD)
	$(PYTHON) -c "import tomllib; data = tomllib.load(open('pyproject.toml', 'rb'))['project']; \
	print('\n'.join(data['dependencies'] + data['optional-dependencies']['test']))" > $(BUILD)/requirements.txt
	$(TIMED) "pip install" $(PYTHON) -m pip install --quiet --disable-pip-version-check -r $(BUILD)/requirements.txt
	touch $@

build: $(SKY130_GDS) $(SKY130_SPICE)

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

clean:
	rm -rf $(BUILD)
