# axcarry: `make` builds the cells and signs them off, `make check` runs the tests and then the same.

PYTHON ?= python3
SIGNOFF ?= signoff
export PYTHONPATH := $(CURDIR)/src
# yosys-abc hangs where TMPDIR is long
export TMPDIR := /tmp

.PHONY: all cells lef signoff deps test check clean

all: cells signoff

cells:
	$(PYTHON) -m axcarry.build cells

# Copies the LEF just built over the committed one, after a change to a layout or the template.
lef: cells
	cp build/lef/axc7t.lef build/lef/axc7t_site.lef lib/

signoff:
	$(SIGNOFF) run signoff/axc7t.toml

deps:
	$(PYTHON) -c "import pytest" 2>/dev/null || $(PYTHON) -m pip install -q -e ".[test]"

test: deps
	$(PYTHON) -m pytest -q tests

check: test cells signoff

clean:
	rm -rf build
