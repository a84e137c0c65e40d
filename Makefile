PYTHON ?= python3
SIGNOFF ?= signoff
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
TOOLS := ngspice xschem klayout magic netgen verilator $(SIGNOFF)
# signoff sim uses every core unless JOBS is given
SIM_JOBS := $(if $(JOBS),-j $(JOBS))
CONFIG := signoff/funtia.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
TYP_BENCHES := ac noise prbs
CORNER_BENCHES := ac noise prbs psrr offset stb startup

include cells/Makefile.xschem

KLAYOUT ?= klayout
KLAYOUT_TECH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
CORE_GDS := build/gds/core.gds
EXTRACTED_BENCHES := ac noise psrr

.PHONY: all environment deps typ corners crossed test pytest signoff core isolation model eye datasheet clean

all: netlists

# a wrong kit path or a missing tool stops here with one line, before xschem or signoff start
environment:
	@test -d "$(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models" || { \
	  echo "no IHP SG13G2 kit under PDK_ROOT=$(PDK_ROOT): $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models is missing"; exit 1; }
	@for tool in $(TOOLS); do \
	  command -v $$tool >/dev/null || { echo "missing tool: $$tool is not on PATH"; exit 1; }; \
	done

$(NETLISTS) $(CORE_GDS): | environment

# Every bench runs and prints its figures even where a row is missed. The target fails at the end
# if any bench missed a row or could not run.
define benches
  failed=""; \
  for bench in $(1); do \
    $(SIGNOFF) sim $(CONFIG) $$bench $(2) $(SIM_JOBS) || failed="$$failed $$bench"; \
  done; \
  if [ -n "$$failed" ]; then echo "rows missed or runs failed in:$$failed"; exit 1; fi
endef

deps:
	@$(PYTHON) -c "import numpy, pytest" 2>/dev/null || $(PYTHON) -m pip install --quiet numpy pytest

typ: environment deps netlists $(CORE_GDS)
	@$(call benches,$(TYP_BENCHES),--corner tt)

corners: environment deps netlists $(CORE_GDS)
	@$(call benches,$(CORNER_BENCHES))

# crossed corners, outside CI: records runs/crossed.csv and runs/crossed_figures.csv
crossed: environment deps netlists $(CORE_GDS)
	$(PYTHON) benches/crossed.py -j $(or $(JOBS),4)

# every part runs even where an earlier one fails, and the target fails at the end
test:
	@status=0; \
	$(MAKE) --no-print-directory pytest || status=1; \
	$(MAKE) --no-print-directory isolation || status=1; \
	$(MAKE) --no-print-directory signoff || status=1; \
	exit $$status

pytest: deps
	$(PYTHON) -m pytest -q tests

signoff: environment deps netlists $(CORE_GDS)
	@status=0; for config in $(CONFIGS); do \
	  $(SIGNOFF) run $$config || status=1; \
	done; exit $$status

$(CORE_GDS): layout/core.py
	KLAYOUT_PATH=$(KLAYOUT_TECH) $(KLAYOUT) -zz -r layout/core.py

# Magic reads every p-well over nBuLay as isolated, so the kit's KLayout LVS (one thread) extracts the
# drawn core again and every isolated nmos body must stand apart from the substrate
ISOLATION_DIR := build/isolation/core
isolation: $(CORE_GDS)
	rm -rf $(ISOLATION_DIR)
	$(PYTHON) $(KLAYOUT_TECH)/tech/lvs/run_lvs.py --layout=$(CORE_GDS) --topcell=core --net_only --run_dir=$(ISOLATION_DIR)
	$(PYTHON) layout/isolation.py $(ISOLATION_DIR)/core_extracted.cir

doc/core_layout.png: $(CORE_GDS) layout/png.py
	KLAYOUT_PATH=$(KLAYOUT_TECH) $(KLAYOUT) -zz -r layout/png.py

# the channel configuration takes the core from its extraction
core: environment deps netlists $(CORE_GDS)
	@status=0; $(SIGNOFF) run signoff/core.toml || status=1; \
	$(call benches,$(EXTRACTED_BENCHES)); exit $$status

# the model's fit and bandwidth check at every corner
model: environment deps netlists $(CORE_GDS)
	$(SIGNOFF) sim $(CONFIG) model -j 2

# the eye bench at every corner, then longer eyes at 0, 100 and 200 uA into runs/ and doc/eye_tt.png
eye: environment deps netlists $(CORE_GDS)
	@$(PYTHON) -c "import matplotlib" 2>/dev/null || $(PYTHON) -m pip install --quiet matplotlib
	@status=0; $(SIGNOFF) sim $(CONFIG) eye -j 2 || status=1; \
	$(PYTHON) benches/eyes.py build/signoff/funtia.sim.eye/spec/eye -j 2 || status=1; exit $$status

# datasheet table and plots, and the README table, from the last whole signoff run of the channel
RUN_COMMIT ?= $(shell git rev-parse --short HEAD)
datasheet:
	@$(PYTHON) -c "import matplotlib" 2>/dev/null || $(PYTHON) -m pip install --quiet matplotlib
	$(PYTHON) doc/datasheet.py build/signoff/funtia $(RUN_COMMIT)
	$(PYTHON) doc/results.py build/signoff/funtia $(RUN_COMMIT)

clean:
	rm -rf build
