# ----------------------------------------------------------------------------
# kinds.py                   the module that draws each kind of record
# ----------------------------------------------------------------------------

import importlib

# Each module has draw(record, tech[, placement]), device_lines(record, drawn)
# and check(record, gds, tech). Keyed by record kind and device family.
MODULES = {
    ("pair", "mos"):           "licmatch.mos",
    ("mirror", "mos"):         "licmatch.mos",
    ("pair", "rppd"):          "licmatch.resistors",
    ("cap_array", "cap_cmim"): "licmatch.caps",
    ("pseudo_res", "mos"):     "licmatch.pseudo",
}


def family(record):
    return "mos" if record.is_mos else record.device


def module(record):
    key = (record.kind, family(record))
    if key not in MODULES:
        raise KeyError(f"no drawing module for a {record.kind} of {record.device}")
    return importlib.import_module(MODULES[key])
