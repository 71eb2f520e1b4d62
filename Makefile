# axcarry: `make` builds the cells and signs them off, `make check` runs the tests and then the same.

PYTHON ?= python3
SIGNOFF ?= signoff
export PYTHONPATH := $(CURDIR)/src
# yosys-abc hangs where TMPDIR is long
export TMPDIR := /tmp

.PHONY: all cells lef signoff test check clean

all: cells signoff

cells:
	$(PYTHON) -m axcarry.build cells

# Copies the LEF just built over the committed one, after a change to a layout or the template.
lef: cells
	cp build/lef/axc7t.lef build/lef/axc7t_site.lef lib/

signoff:
	$(SIGNOFF) run signoff/axc7t.toml

test:
	$(PYTHON) -m pytest -q tests

check: test cells signoff

clean:
	rm -rf build
