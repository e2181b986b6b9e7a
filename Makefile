# ----------------------------------------------------------------------------
# Makefile                   views, sign-off and tests of licmatch
# ----------------------------------------------------------------------------

BASE_PYTHON ?= $(firstword $(wildcard $(PYTHON_EXE)) $(shell command -v python3.11) python3)
VENV        := build/venv
PYTHON      := $(VENV)/bin/python
RECORDS     := $(wildcard tests/cases/*.toml) $(wildcard blocks/lna/records/*.toml)
CONFIGS     := signoff/primitives.toml signoff/lna.toml
XSCHEMRC    := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
LICMATCH    := $(PYTHON) -m licmatch

# a copy of the project (sign-off plants its faults in one) runs its own sources
export PYTHONPATH := $(CURDIR)/src

.PHONY: all install sizing views schematics symbols check signoff test clean

all: views schematics check signoff

# ---- environment -------------------------------------------------------------

$(VENV)/.installed: pyproject.toml
	$(BASE_PYTHON) -c 'import sys; assert sys.version_info[:2] == (3, 11), sys.version'
	$(BASE_PYTHON) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -e '.[test]'
	touch $@

install: $(VENV)/.installed

# ---- amplifier sizing ----------------------------------------------------------

# rewrites blocks/lna/records and lna_params.spice from the device tables
sizing: install
	$(PYTHON) blocks/lna/sizing.py --write

# ---- views -------------------------------------------------------------------

views: install
	$(LICMATCH) build $(RECORDS) -o build

# ---- block schematics --------------------------------------------------------

# xschem writes each block's instances; the records' subcircuits are appended to it,
# and the amplifier's OTA is the OTA's own netlist
XSCHEM_TCL := set top_is_subckt 1; set undo_type memory; \
              append XSCHEM_LIBRARY_PATH :$(CURDIR)/symbols:$(CURDIR)/blocks/lna

schematics: views
	mkdir -p build/xschem $(HOME)/.xschem
	rm -f build/xschem/lna_ota.spice build/xschem/lna.spice
	for block in lna_ota lna; do \
	    xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl '$(XSCHEM_TCL)' \
	        -o build/xschem blocks/lna/$$block.sch || exit 1; \
	    test -s build/xschem/$$block.spice || exit 1; \
	done
	{ grep -v '^\.end$$' build/xschem/lna_ota.spice; \
	  for cell in $$(awk '/^x_/ {print $$NF}' build/xschem/lna_ota.spice | sort -u); do \
	      cat build/spice/$$cell.spice || exit 1; done; } > build/spice/lna_ota.spice
	{ sed -n '/^\.subckt lna /,/^\.ends/p' build/xschem/lna.spice | grep .; \
	  cat build/spice/lna_ota.spice; \
	  for cell in $$(sed -n '/^\.subckt lna /,/^\.ends/p' build/xschem/lna.spice | \
	                 awk '/^x_/ {print $$NF}' | sort -u | grep -v '^lna_ota$$'); do \
	      cat build/spice/$$cell.spice || exit 1; done; } > build/spice/lna.spice

# checks read the built cells as they are, so a damaged GDS is not rebuilt here
check: install
	@status=0; for record in $(RECORDS); do \
	    name=$$(basename $$record .toml); \
	    $(LICMATCH) check $$record build/gds/$$name.gds || status=1; \
	done; exit $$status

# the committed symbols are copies of the built ones, compared by [[rebuilt]]
symbols: views
	mkdir -p symbols
	cp build/sym/*.sym symbols/

# ---- sign-off and tests ------------------------------------------------------

signoff: views schematics
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

test: install
	mkdir -p $(HOME)/.xschem
	$(PYTHON) -m pytest -q

clean:
	rm -rf build
