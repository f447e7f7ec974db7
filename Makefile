# Paltrim build and test

# PYTHON only makes the virtual environment; every step after it runs the environment's own Python
PYTHON ?= python3
TIMED := scripts/timed
BUILD := build
VENV := $(BUILD)/venv
TOOL := $(VENV)/bin/python
STAMP := $(VENV)/.installed
SOURCES := $(shell find paltrim -name '*.py' -o -name '*.toml' -o -name '*.j2')

# The tables depend only on the sources that decide what they hold, so a planted fault elsewhere
# never reruns the sweeps. The write helper, the error classes and the command line are left
# out on purpose, because they do not change a single value.
KITS := sky130 ihp-sg13g2
TABLE_SOURCES := paltrim/tables.py paltrim/mismatch.py paltrim/spice.py paltrim/lookup.py paltrim/kit.py
TABLES := $(KITS:%=$(BUILD)/%/tables.npz) $(KITS:%=$(BUILD)/%/mismatch.json)

SIZINGS := $(KITS:%=$(BUILD)/%/sizing.json)
SKY130_CELLS := unit_stage unit_tile primitives mirror_array
SKY130_GDS := $(SKY130_CELLS:%=$(BUILD)/sky130/gds/%.gds)
SKY130_SPICE := $(SKY130_CELLS:%=$(BUILD)/sky130/%.spice) $(BUILD)/sky130/ota.spice $(BUILD)/sky130/bench.params
SG13G2_SPICE := $(BUILD)/ihp-sg13g2/ota.spice $(BUILD)/ihp-sg13g2/bench.params

.PHONY: all install tables sizing build test pytest bench-starts signoff characterise mismatch tuning-mismatch span clean

all: install build

# Install the packages that pyproject.toml lists into a virtual environment, not the project itself.
# A distribution's Python refuses pip outside one (PEP 668), and Debian ships venv and ensurepip apart.
install: $(STAMP)
$(STAMP): pyproject.toml
	@$(PYTHON) -c 'import sys; sys.exit(sys.version_info < (3, 11))' 2>/dev/null || \
	{ echo "Paltrim needs Python 3.11 or later, and '$(PYTHON)' is $$($(PYTHON) --version 2>/dev/null || echo missing)"; exit 1; }
	@$(PYTHON) -c 'import venv, ensurepip' 2>/dev/null || \
	{ echo "'$(PYTHON)' has no venv module with pip; install your distribution's venv package for it (python3-venv on Debian)"; exit 1; }
	mkdir -p $(BUILD)
	$(TIMED) "virtual environment" $(PYTHON) -m venv $(VENV)
	$(TOOL) -c "import tomllib; data = tomllib.load(open('pyproject.toml', 'rb'))['project']; \
	print('\n'.join(data['dependencies'] + data['optional-dependencies']['test']))" > $(BUILD)/requirements.txt
	$(TIMED) "pip install" $(TOOL) -m pip install --quiet --disable-pip-version-check -r $(BUILD)/requirements.txt
	touch $@

tables: $(TABLES)

# Device tables and mismatch data of each kit, written together by one run
$(BUILD)/sky130/tables.npz $(BUILD)/sky130/mismatch.json &: $(TABLE_SOURCES) paltrim/kits/sky130.toml | $(STAMP)
	$(TIMED) "tables sky130" $(TOOL) -m paltrim tables --kit sky130

$(BUILD)/ihp-sg13g2/tables.npz $(BUILD)/ihp-sg13g2/mismatch.json &: $(TABLE_SOURCES) paltrim/kits/ihp-sg13g2.toml | $(STAMP)
	$(TIMED) "tables ihp-sg13g2" $(TOOL) -m paltrim tables --kit ihp-sg13g2

sizing: $(SIZINGS)

# Sizing of each kit from its design file and tables, confirmed by ngspice runs
$(BUILD)/%/sizing.json: $(BUILD)/%/tables.npz $(BUILD)/%/mismatch.json designs/ota_%.toml $(SOURCES) | $(STAMP)
	$(TIMED) "size $*" $(TOOL) -m paltrim size --kit $*

build: $(TABLES) $(SIZINGS) $(SKY130_GDS) $(SKY130_SPICE) $(SG13G2_SPICE)

$(SKY130_GDS) &: $(BUILD)/sky130/sizing.json $(SOURCES) | $(STAMP)
	$(TIMED) "layout sky130" $(TOOL) -m paltrim layout --kit sky130

$(SKY130_SPICE) &: $(BUILD)/sky130/sizing.json $(SOURCES) | $(STAMP)
	$(TIMED) "netlist sky130" $(TOOL) -m paltrim netlist --kit sky130

$(SG13G2_SPICE) &: $(BUILD)/ihp-sg13g2/sizing.json $(SOURCES) | $(STAMP)
	$(TIMED) "netlist ihp-sg13g2" $(TOOL) -m paltrim netlist --kit ihp-sg13g2

test: build
	$(MAKE) --no-print-directory pytest
	$(MAKE) --no-print-directory signoff

# One worker per core; a file whose module fixtures run a bench stays on one worker
pytest: | $(STAMP)
	$(TIMED) pytest $(TOOL) -m pytest -n $$(nproc) --dist loadgroup

# The SG13G2 gm and ac benches at tt held to .ac points at all 31 codes and the three Vctrl points, from the
# sizer's start point and from scratch, and the SKY130 gm bench from scratch, where pytest holds codes 1, 15, 16
# and 31; it prints every comparison and fails where one differs by more than the tests allow. Not part of CI.
bench-starts: $(SG13G2_SPICE) $(SKY130_SPICE) | $(STAMP)
	$(TIMED) "bench starts" $(TOOL) -m pytest tests/test_bench_starts.py tests/test_benches.py::test_gm_against_scratch \
	  --all-codes -n 2 --dist loadgroup -rA

# Both sign-offs side by side, each with its own log and wall time; either failing fails the target. Each takes
# as many runs at once as there are cores, but no more than one for each 2 GB of the memory then free: the
# largest runs, filter.sp and filter_mismatch.sp on the extracted array, take about 0.7 GB each.
signoff: build
	@jobs=$$(awk -v cores=$$(nproc) '/^MemAvailable:/ { jobs = int($$2 / 2097152); print (jobs < 1 ? 1 : jobs < cores ? jobs : cores) }' /proc/meminfo); \
	test -n "$$jobs" || { echo "no MemAvailable line in /proc/meminfo"; exit 1; }; \
	echo "== each sign-off takes up to $$jobs runs at once"; \
	status=0; \
	$(TIMED) "signoff ota_sky130" signoff run signoff/ota_sky130.toml -j $$jobs > $(BUILD)/signoff_sky130.out 2>&1 & sky130=$$!; \
	$(TIMED) "signoff ota_sg13g2" signoff run signoff/ota_sg13g2.toml -j $$jobs > $(BUILD)/signoff_sg13g2.out 2>&1 & sg13g2=$$!; \
	wait $$sky130 || status=1; wait $$sg13g2 || status=1; \
	cat $(BUILD)/signoff_sky130.out $(BUILD)/signoff_sg13g2.out; \
	exit $$status

# Unit stage after extraction at every corner, at 1 uA and 2 uA around the sized unit current, and the
# mirror array at every corner, extracted and on its schematic. Each array run gets its own folder,
# because both would otherwise write build/signoff/ota_sky130.sim.array. Then the ac bench at every corner
# on the OTA schematic whose mirror nodes carry the array's extracted wiring and the allowance for the
# routes to the buffers; signoff sim fails there if the gm bandwidth or another binding row is missed.
characterise: build
	$(TIMED) "unit stage characterisation" signoff sim signoff/ota_sky130.toml unit --at iunit=1u,2u
	$(TIMED) "mirror array, extracted" signoff sim signoff/ota_sky130.toml array --out $(BUILD)/signoff/array_extracted
	$(TIMED) "mirror array, schematic" signoff sim signoff/ota_sky130.toml array --schematic \
	  --out $(BUILD)/signoff/array_schematic
	$(TOOL) -m paltrim.characterise --extracted $(BUILD)/signoff/array_extracted --schematic $(BUILD)/signoff/array_schematic
	$(TIMED) "mirror array extraction" signoff extract signoff/ota_sky130.toml mirror_array
	$(TIMED) "mirror-node wiring" $(TOOL) -m paltrim.wiring --kit sky130
	$(TIMED) "ac bench with the array's wiring" signoff sim signoff/ota_sky130.toml ac -D build=$(BUILD)/variants/array_wiring \
	  --out $(BUILD)/signoff/array_wiring

# The same bench over 300 mismatch samples at tt, for the sizing of the unit stage
mismatch: build
	$(TIMED) "unit stage mismatch" signoff sim signoff/ota_sky130.toml unit --corner tt --samples 300 --at iunit=1u,2u

# The gm bench over 300 mismatch samples at tt on each kit's schematic, side by side, and the report
# doc/tuning_mismatch.md. A sample whose gm changes sign makes signoff sim exit non-zero; the
# study still reads every run, and fails on its own where a run cannot be read. The runs of an
# earlier study are removed first, so that a sim that stops early leaves nothing old to read.
tuning-mismatch: build
	@for kit in sky130 sg13g2; do \
	  rm -rf $(BUILD)/signoff/ota_$$kit.sim.gm; \
	  ( $(TIMED) "tuning mismatch $$kit" signoff sim signoff/ota_$$kit.toml gm --corner tt --schematic --samples 300 \
	    > $(BUILD)/tuning_$$kit.out 2>&1 || echo "signoff sim of $$kit ended non-zero; see $(BUILD)/tuning_$$kit.out" ) & \
	done; wait
	$(TOOL) -m paltrim.tuning --kit sky130 --kit ihp-sg13g2

# The span of each kit's design file: a grid of targets sized and confirmed, both ends bisected, and the gm
# bench at tt on the least, a middle and the greatest target under signoff sim; it writes
# designs/span_KIT.json and doc/sizing_span_KIT.md. Not part of CI; each kit takes minutes.
span: $(TABLES) | $(STAMP)
	@for kit in $(KITS); do \
	  $(TIMED) "span $$kit" $(TOOL) -m paltrim span --kit $$kit --bench || exit 1; \
	done

clean:
	rm -rf $(BUILD)
