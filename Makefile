PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/funtia.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
TYP_BENCHES := ac noise prbs
CORNER_BENCHES := ac noise prbs psrr offset stb startup

include cells/Makefile.xschem

.PHONY: all deps typ corners test pytest signoff core model eye clean

all: netlists

deps:
	@$(PYTHON) -c "import numpy, pytest" 2>/dev/null || $(PYTHON) -m pip install --quiet numpy pytest

typ: deps netlists
	@for bench in $(TYP_BENCHES); do \
	  $(SIGNOFF) sim $(CONFIG) $$bench --corner tt || exit 1; \
	done

corners: deps netlists
	@for bench in $(CORNER_BENCHES); do \
	  $(SIGNOFF) sim $(CONFIG) $$bench || exit 1; \
	done

test: pytest signoff

pytest: deps
	$(PYTHON) -m pytest -q tests

signoff: deps netlists
	@status=0; for config in $(CONFIGS); do \
	  $(SIGNOFF) run $$config || status=1; \
	done; exit $$status

core model eye:
	@echo "make $@: not built yet, listed in signoff/pending"; exit 1

clean:
	rm -rf build
