# ----------------------------------------------------------------------------
# tech.py                    layer numbers and rule values from the kit
# ----------------------------------------------------------------------------

import json
import math
import os
import xml.etree.ElementTree as ElementTree
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

KIT = "ihp-sg13g2"
DBU_UM = 0.001

TECH_JSON = "libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech.json"
LAYER_PROPERTIES = "libs.tech/klayout/tech/sg13g2.lyp"

# ---- devices the records may name --------------------------------------------

@dataclass(frozen=True)
class DeviceKind:
    name: str
    polarity: str          # n or p
    thick_oxide: bool
    min_w_key: str
    min_l_key: str


MOS_DEVICES = {
    "sg13_lv_nmos": DeviceKind("sg13_lv_nmos", "n", False, "nmos_minW", "nmos_minL"),
    "sg13_lv_pmos": DeviceKind("sg13_lv_pmos", "p", False, "pmos_minW", "pmos_minL"),
    "sg13_hv_nmos": DeviceKind("sg13_hv_nmos", "n", True, "nmosHV_minW", "nmosHV_minL"),
    "sg13_hv_pmos": DeviceKind("sg13_hv_pmos", "p", True, "pmosHV_minW", "pmosHV_minL"),
}
PASSIVE_DEVICES = ("cap_cmim", "rppd")
PASSIVE_MINIMA = {"cap_cmim": ("cmim_minLW", "cmim_minLW"), "rppd": ("Rppd_a", "rppd_minL")}

# kit keys of the largest w, l and ng of each device, None where the kit gives none
MAXIMA = {
    "sg13_lv_nmos": ("nmos_maxW",   "nmos_maxL",   "nmos_maxNG"),
    "sg13_lv_pmos": ("pmos_maxW",   "pmos_maxL",   "pmos_maxNG"),
    "sg13_hv_nmos": ("nmosHV_maxW", "nmosHV_maxL", "nmosHV_maxNG"),
    "sg13_hv_pmos": ("pmosHV_maxW", "pmosHV_maxL", "pmosHV_maxNG"),
    "cap_cmim":     ("cmim_maxLW",  "cmim_maxLW",  None),
    "rppd":         ("rppd_maxW",   "rppd_maxL",   None),
}
DEVICES = tuple(MOS_DEVICES) + PASSIVE_DEVICES


class TechError(Exception):
    pass


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise TechError("PDK_ROOT is not set")
    return Path(root) / KIT


def _parse_value(text):
    # the kit writes some limits as SPICE numbers such as "0.15u"
    if isinstance(text, (int, float)):
        return float(text)
    text = text.strip()
    scale = {"u": 1.0, "n": 1e-3, "m": 1e3}
    if text and text[-1] in scale:
        return float(text[:-1]) * scale[text[-1]]
    return float(text)


class Tech:
    def __init__(self, root=None):
        root = Path(root) if root else pdk_root()
        json_path = root / TECH_JSON
        lyp_path = root / LAYER_PROPERTIES
        for path in (json_path, lyp_path):
            if not path.is_file():
                raise TechError(f"{path}: kit file not found")
        try:
            self.params = json.loads(json_path.read_text())["techParams"]
        except (ValueError, KeyError) as error:
            raise TechError(f"{json_path}: cannot read techParams ({error})") from None
        self.json_path = json_path
        self.lyp_path = lyp_path
        self.layers = self._read_layers(lyp_path)

    @staticmethod
    def _read_layers(path):
        try:
            root = ElementTree.parse(path).getroot()
        except ElementTree.ParseError as error:
            raise TechError(f"{path}: {error}") from None
        layers = {}
        for entry in root.iter("properties"):
            name = entry.findtext("name")
            source = entry.findtext("source")
            if not name or not source or "/" not in source:
                continue
            layer, datatype = source.split("@")[0].split("/")
            layers[name.strip()] = (int(layer), int(datatype))
        if not layers:
            raise TechError(f"{path}: no layers found")
        return layers

    # ---- look-ups ------------------------------------------------------------

    def layer(self, name):
        """Layer and datatype of 'Activ' (drawing) or 'Metal1.pin'."""
        key = name if "." in name else f"{name}.drawing"
        if key not in self.layers:
            raise TechError(f"{self.lyp_path}: layer {key} not found")
        return self.layers[key]

    def rule(self, key):
        if key not in self.params:
            raise TechError(f"{self.json_path}: rule {key} not found")
        try:
            value = _parse_value(self.params[key])
        except (ValueError, TypeError, AttributeError):
            value = math.nan
        if not math.isfinite(value):
            raise TechError(f"{self.json_path}: rule {key} is not a number "
                            f"({self.params[key]!r})")
        return value

    def nm(self, key):
        """A rule value in database units (1 nm)."""
        return to_dbu(self.rule(key))

    @property
    def grid_nm(self):
        return to_dbu(self.rule("grid"))

    def min_w(self, device):
        if device in MOS_DEVICES:
            return self.rule(MOS_DEVICES[device].min_w_key)
        return self.rule(PASSIVE_MINIMA[device][0])

    def min_l(self, device):
        if device in MOS_DEVICES:
            return self.rule(MOS_DEVICES[device].min_l_key)
        return self.rule(PASSIVE_MINIMA[device][1])

    def max_w(self, device):
        return self.rule(MAXIMA[device][0])

    def max_l(self, device):
        return self.rule(MAXIMA[device][1])

    def max_fingers(self, device):
        """Largest ng of a MOS device, or None for a passive device."""
        key = MAXIMA[device][2]
        if key is None:
            return None
        value = self.rule(key)
        if value != int(value) or value < 1:
            raise TechError(f"{self.json_path}: rule {key} is not a whole count ({value:g})")
        return int(value)


def to_dbu(um):
    return int(round(um / DBU_UM))


def on_grid(um, grid_um=0.005):
    steps = um / grid_um
    return abs(steps - round(steps)) < 1e-6


@lru_cache(maxsize=1)
def default_tech():
    return Tech()
