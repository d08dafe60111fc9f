SHELL := /bin/bash
# a recipe with a pipe fails when any stage fails, not only the last
.SHELLFLAGS := -o pipefail -c
PYTHON ?= python3
VENV := .venv
BIN := $(VENV)/bin
IRVA := $(BIN)/irva
JOBS ?= $(shell nproc)
RUN ?= full-$(shell date -u +%Y%m%d)
CI_RUN ?= ci

.PHONY: all check test venv refine characterise library signoff paths reports probe stale clean

all: venv
	$(MAKE) characterise library signoff paths probe reports RUN=$(RUN)

# ENVIRONMENT
venv: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet --upgrade pip
	$(BIN)/pip install --quiet -e .
	touch $@

# FULL RUN
refine: venv
	$(IRVA) list targets | while read cell flavour corner; do \
	  $(IRVA) refine $$cell --flavour $$flavour --corner $$corner --jobs $(JOBS) || exit 1; done

characterise: venv
	$(IRVA) list targets | while read cell flavour corner; do \
	  $(IRVA) characterise $$cell --flavour $$flavour --corner $$corner --run $(RUN) --jobs $(JOBS) || exit 1; done

library: venv
	rm -rf build/fragments
	$(IRVA) library --run $(RUN) --fresh $$($(IRVA) list cells) --fragments build/fragments --committed lib \
	  --out build/lib
	$(IRVA) readback --fresh $$($(IRVA) list cells)
	$(IRVA) map
	rm -rf lib && cp -r build/fragments lib

signoff:
	signoff run signoff/irva.toml

# a timed-path miss still lets path-sigma write its report; the target fails after both
paths: venv
	status=0; \
	$(IRVA) paths --corners $$($(IRVA) list corners) --run $(RUN) --report reports/paths.md || status=$$?; \
	$(IRVA) path-sigma --corner tt --run $(RUN) --jobs $(JOBS) || status=$$?; \
	exit $$status

reports: venv
	$(IRVA) report --run $(RUN)
	$(IRVA) histograms --run $(RUN)

probe: venv
	$(IRVA) probe --run $(RUN) --jobs $(JOBS)

# TEST COMMAND
check: venv
	@start=$$(date +%s); \
	step() { local name=$$1 begin=$$(date +%s); shift; "$$@"; local result=$$?; \
	  echo "== step $$name: $$(( $$(date +%s) - begin )) s, status $$result"; return $$result; }; \
	step pytest $(BIN)/python -m pytest -q -rxX -p no:cacheprovider && \
	step stale $(IRVA) stale --committed lib && \
	step characterise bash -o pipefail -c '$(IRVA) list targets --ci | while read cell flavour corner; do \
	  $(IRVA) characterise $$cell --flavour $$flavour --corner $$corner --run $(CI_RUN) --jobs $(JOBS) || exit 1; done' && \
	step check-point bash -o pipefail -c '$(IRVA) list states --ci | while IFS=$$'"'"'\t'"'"' read cell flavour state; do \
	  $(IRVA) check-point $$cell --flavour $$flavour --state "$$state" --run $(CI_RUN) --jobs $(JOBS) || exit 1; done' && \
	step library $(IRVA) library --run $(CI_RUN) --fresh $$($(IRVA) list cells --ci) --fragments build/fragments --committed lib \
	  --out build/lib && \
	step readback $(IRVA) readback --fresh $$($(IRVA) list cells --ci) && \
	step map $(IRVA) map && \
	step paths $(IRVA) paths --corners $$($(IRVA) list corners) && \
	step signoff signoff run signoff/irva.toml; \
	status=$$?; \
	echo "== signoff/pending"; cat signoff/pending; \
	echo "make check: status $$status, $$(( $$(date +%s) - start )) s on $$(nproc) cores"; \
	exit $$status

stale: venv
	$(IRVA) stale --committed lib

clean:
	rm -rf build
