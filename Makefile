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

.PHONY: all install sizing views schematics layouts symbols check signoff test clean

all: views schematics layouts check signoff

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

# ---- block layouts -------------------------------------------------------------

# the floorplan figure of the datasheet is written with the OTA and compared by [[rebuilt]]
layouts: views
	mkdir -p build/figures
	$(PYTHON) blocks/lna/layout.py --gds build/gds -o build/gds/lna_ota.gds \
	    --figure build/figures/lna_ota_floorplan.svg

# checks read the built cells as they are, so a damaged GDS is not rebuilt here;
# the OTA's record cells are checked again as its GDS holds them
OTA_RECORDS := $(addprefix blocks/lna/records/,$(addsuffix .toml, \
    lna_bias_p lna_bias_n lna_in_n lna_in_p lna_tail_s lna_cm1_mirror lna_drv \
    lna_load lna_cm2_a lna_cm2_b lna_cm2_tail lna_cc_p lna_cc_n))

check: install
	@status=0; for record in $(RECORDS); do \
	    name=$$(basename $$record .toml); \
	    $(LICMATCH) check $$record build/gds/$$name.gds || status=1; \
	done; \
	for record in $(OTA_RECORDS); do \
	    out=$$($(LICMATCH) check $$record build/gds/lna_ota.gds 2>&1) || status=1; \
	    echo "$$out" | sed 's/^/lna_ota: /'; \
	done; exit $$status

# the committed symbols are copies of the built ones, compared by [[rebuilt]]
symbols: views
	mkdir -p symbols
	cp build/sym/*.sym symbols/

# ---- sign-off and tests ------------------------------------------------------

signoff: views schematics layouts
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

test: install
	mkdir -p $(HOME)/.xschem
	$(PYTHON) -m pytest -q

clean:
	rm -rf build
