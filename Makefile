# olswapdac: `make help` lists the targets. Every target sets up the venv itself.
PYTHON ?= python3
VENV   := .venv
PY     := $(VENV)/bin/python
CLI    := $(VENV)/bin/olswapdac
JOBS   ?= $(shell nproc 2>/dev/null || echo 2)

.PHONY: help venv tools test test-all signoff spec hand bench clean

help:            ## this list
	@grep -E '^[a-z-]+:.*##' $(MAKEFILE_LIST) | sed -E 's/:.*## /\t/' | expand -t18

$(VENV)/.stamp: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install -q --upgrade pip
	$(PY) -m pip install -q -e '.[test]'
	touch $@

venv: $(VENV)/.stamp   ## create .venv and install the package with numpy, scipy, jinja2, pytest, matplotlib

tools:           ## check that the EDA tools and the SG13G2 kit are there (names what is missing; needs no venv)
	PYTHONPATH=src $(PYTHON) -m olswapdac.tools.toolcheck

test: tools venv ## the CI test suite: short forms of every bench, spec checks, planted faults
	OLSWAPDAC_JOBS=$(JOBS) $(PY) -m pytest -q -m "not slow" tests

test-all: tools venv ## every test, with the full Monte Carlo benches
	OLSWAPDAC_JOBS=$(JOBS) $(PY) -m pytest -q tests

signoff: tools venv ## the main job: sign-off of what exists (benches at typical and extremes, layout checks)
	OLSWAPDAC_JOBS=$(JOBS) $(CLI) signoff

spec: venv       ## print the specification tables
	$(CLI) spec

hand: venv       ## regenerate docs/hand_analysis.md from the sizing code
	$(CLI) hand

bench: tools venv ## speed benchmarks (not timed tests)
	$(PY) benchmarks/bench_inl.py
	$(PY) benchmarks/bench_stage.py
	$(PY) benchmarks/bench_signoff_plan.py

clean:           ## remove build output (not the venv)
	rm -rf build
