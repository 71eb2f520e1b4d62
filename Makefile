# axcarry: `make` builds and characterises the cells and signs them off, `make check` adds the tests.

PYTHON ?= python3
SIGNOFF ?= signoff
export PYTHONPATH := $(CURDIR)/src
# yosys-abc hangs where TMPDIR is long
export TMPDIR := /tmp

.PHONY: all cells lef extract lib update-lib libtest signoff deps test check clean

all: lib libtest signoff

cells:
	$(PYTHON) -m axcarry.build cells

# Copies the LEF just built over the committed one, after a change to a layout or the template.
lef: cells
	cp build/lef/axc7t.lef build/lef/axc7t_site.lef lib/

extract: cells
	$(SIGNOFF) extract signoff/axc7t.toml

# Liberty at every corner and the Verilog model, into build/lib
lib: extract
	$(PYTHON) -m axcarry.characterise

# Copies the Liberty and Verilog just built over the committed ones.
update-lib: lib
	cp build/lib/axc7t__*.lib build/lib/axc7t.v lib/

# libtest placed and routed on the axc7t rows by OpenROAD, streamed by KLayout, into build/libtest
libtest: cells
	$(PYTHON) -m axcarry.flow libtest

signoff:
	$(SIGNOFF) run signoff/axc7t.toml

deps:
	$(PYTHON) -c "import pytest" 2>/dev/null || $(PYTHON) -m pip install -q -e ".[test]"

# The cross-checks of the characteriser read the extracted inverter and the Liberty, and the
# flow's tests read the routed libtest.
test: deps lib libtest
	$(PYTHON) -m pytest -q tests

check: test signoff

clean:
	rm -rf build
