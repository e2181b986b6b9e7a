# ----------------------------------------------------------------------------
# Makefile                   views, sign-off and tests of licmatch
# ----------------------------------------------------------------------------

BASE_PYTHON ?= $(firstword $(wildcard $(PYTHON_EXE)) $(shell command -v python3.11) python3)
VENV        := build/venv
PYTHON      := $(VENV)/bin/python
RECORDS     := $(wildcard tests/cases/*.toml)
CONFIGS     := signoff/primitives.toml

.PHONY: all install views symbols signoff test clean

all: views signoff

# ---- environment -------------------------------------------------------------

$(VENV)/.installed: pyproject.toml
	$(BASE_PYTHON) -c 'import sys; assert sys.version_info[:2] == (3, 11), sys.version'
	$(BASE_PYTHON) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -e '.[test]'
	touch $@

install: $(VENV)/.installed

# ---- views -------------------------------------------------------------------

views: install
	$(VENV)/bin/licmatch build $(RECORDS) -o build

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
