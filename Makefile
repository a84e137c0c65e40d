PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/funtia.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
TYP_BENCHES := ac noise prbs
CORNER_BENCHES := ac noise prbs psrr offset stb startup

include cells/Makefile.xschem

KLAYOUT ?= klayout
KLAYOUT_TECH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
CORE_GDS := build/gds/core.gds
EXTRACTED_BENCHES := ac noise psrr

.PHONY: all deps typ corners crossed test pytest signoff core model eye datasheet clean

all: netlists

deps:
	@$(PYTHON) -c "import numpy, pytest" 2>/dev/null || $(PYTHON) -m pip install --quiet numpy pytest

typ: deps netlists $(CORE_GDS)
	@for bench in $(TYP_BENCHES); do \
	  $(SIGNOFF) sim $(CONFIG) $$bench --corner tt || exit 1; \
	done

corners: deps netlists $(CORE_GDS)
	@for bench in $(CORNER_BENCHES); do \
	  $(SIGNOFF) sim $(CONFIG) $$bench || exit 1; \
	done

# crossed corners, outside CI: records runs/crossed.csv and runs/crossed_figures.csv
crossed: deps netlists $(CORE_GDS)
	$(PYTHON) benches/crossed.py -j $(or $(JOBS),4)

test: pytest signoff

pytest: deps
	$(PYTHON) -m pytest -q tests

signoff: deps netlists $(CORE_GDS)
	@status=0; for config in $(CONFIGS); do \
	  $(SIGNOFF) run $$config || status=1; \
	done; exit $$status

$(CORE_GDS): layout/core.py
	KLAYOUT_PATH=$(KLAYOUT_TECH) $(KLAYOUT) -zz -r layout/core.py

doc/core_layout.png: $(CORE_GDS) layout/png.py
	KLAYOUT_PATH=$(KLAYOUT_TECH) $(KLAYOUT) -zz -r layout/png.py

# the channel configuration takes the core from its extraction
core: deps netlists $(CORE_GDS)
	$(SIGNOFF) run signoff/core.toml
	@for bench in $(EXTRACTED_BENCHES); do \
	  $(SIGNOFF) sim $(CONFIG) $$bench || exit 1; \
	done

# the model's fit and bandwidth check at every corner
model: deps netlists $(CORE_GDS)
	$(SIGNOFF) sim $(CONFIG) model -j 2

# the eye bench at every corner, then longer eyes at 0, 100 and 200 uA into runs/ and doc/eye_tt.png
eye: deps netlists $(CORE_GDS)
	@$(PYTHON) -c "import matplotlib" 2>/dev/null || $(PYTHON) -m pip install --quiet matplotlib
	$(SIGNOFF) sim $(CONFIG) eye -j 2
	$(PYTHON) benches/eyes.py build/signoff/funtia.sim.eye/spec/eye -j 2

# datasheet table and plots, and the README table, from the last whole signoff run of the channel
RUN_COMMIT ?= $(shell git rev-parse --short HEAD)
datasheet:
	@$(PYTHON) -c "import matplotlib" 2>/dev/null || $(PYTHON) -m pip install --quiet matplotlib
	$(PYTHON) doc/datasheet.py build/signoff/funtia $(RUN_COMMIT)
	$(PYTHON) doc/results.py build/signoff/funtia $(RUN_COMMIT)

clean:
	rm -rf build
