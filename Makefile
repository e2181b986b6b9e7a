# ----------------------------------------------------------------------------
# Makefile                   views, sign-off and tests of licmatch
# ----------------------------------------------------------------------------

BASE_PYTHON ?= $(firstword $(wildcard $(PYTHON_EXE)) $(shell command -v python3.11) python3)
VENV        := build/venv
PYTHON      := $(VENV)/bin/python
RECORDS     := $(wildcard tests/cases/*.toml) $(wildcard blocks/lna/records/*.toml)
CONFIGS     := signoff/primitives.toml
LICMATCH    := $(PYTHON) -m licmatch

# a copy of the project (sign-off plants its faults in one) runs its own sources
export PYTHONPATH := $(CURDIR)/src

.PHONY: all install sizing views symbols check signoff test clean

all: views check signoff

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

signoff: views
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

test: install
	mkdir -p $(HOME)/.xschem
	$(PYTHON) -m pytest -q

clean:
	rm -rf build
