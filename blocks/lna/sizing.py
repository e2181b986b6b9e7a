#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# sizing.py            amplifier devices and budgets from kit tables
# ----------------------------------------------------------------------------

import argparse
import math
import re
import shutil
import sys
from dataclasses import dataclass, field
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent
sys.path.insert(0, str(HERE))

import tables  # noqa: E402
from figures import BOLTZMANN, CHARGE, nef  # noqa: E402
from licmatch.tech import MOS_DEVICES, TechError, default_tech, on_grid  # noqa: E402

KIT_MODELS = Path("ihp-sg13g2/libs.tech/ngspice/models")
RECORDS = HERE / "records"
PARAMETERS = HERE / "lna_params.spice"
COMMAND = "build/venv/bin/python blocks/lna/sizing.py --write"

# ---- specification figures used by the sizing ----------------------------------

GAIN = 100                  # capacitor ratio of each path
NOISE_BUDGET = 6e-6         # Vrms at ss_hot_low, 1 Hz to 10 kHz
NOISE_BAND = (1.0, 10e3)
CURRENT_LIMIT = 6e-6
GAIN_BUDGET_DB = 75
GAIN_ERROR_DB = 0.3
GATE_SHIFT = 20e-3
PSEUDO_MINIMUM = 1.93e12    # at ss 85 C with cap wcs
HIGH_PASS_TT = 0.2          # Hz
LOW_PASS_TT = 12e3          # Hz
SWING = 0.150               # V a side at 1.08 V
OFFSET_3SIGMA = 3e-3
TAIL_HEADROOM = 0.100       # V across each tail device
LOAD = 1e-12                # on each output
PHASE_MARGIN = 60.0

# ---- budgets of the plan ---------------------------------------------------------

FIRST_STAGE = 2.0e-6        # a side
SECOND_STAGE = 0.4e-6       # a side
COMMON_MODE = 0.5e-6
BIAS = 0.4e-6
NMOS_GATE = 0.72            # V
PMOS_GATE = 0.30            # V

MIM_UNIT_UM = 7.0
REFERENCE = 100e-9          # ibias, sunk from the block
# measured here: cap_1to100 (169 units with its dummy ring) extracted with rc in 1.5 s
EXTRACTION_S_PER_UNIT = 1.5 / 169


@dataclass(frozen=True)
class Corner:
    name: str
    temperature: float      # K
    supply: float
    cap: str                # MIM section of cornerCAP.lib


CORNERS = (
    Corner("tt", 300.15, 1.20, "cap_typ"),
    Corner("ss_hot_low", 358.15, 1.08, "cap_wcs"),
    Corner("ff_cold_high", 273.15, 1.32, "cap_bcs"),
    Corner("ss_cold_low", 273.15, 1.08, "cap_wcs"),
)
CORNER_NAMES = tuple(corner.name for corner in CORNERS)

# the specification's corners; the pseudo-resistor table has no ss 0 C row
SPEC_CORNERS = ("tt", "ss_hot_low", "ff_cold_high")


class SizingError(Exception):
    pass


# ---- OTA bias plan ------------------------------------------------------------------

# One record for each matched set of the OTA. Units are counted a letter, a mirror's
# first letter is its diode, and nets are written letter.terminal=net or shared=net.
OTA_SETS = (
    # record            kind         device         w    l  ng  units            ring, then nets
    ("lna_bias_p",     "mirror",    "sg13_hv_pmos", 2.5, 2, 2, "A2 B80 C2 D2",  "nwell",
     "g=ibias B.d=tail_p C.d=vbn D.d=vgn s=vdd"),
    ("lna_bias_n",     "mirror",    "sg13_hv_nmos", 1.0, 2, 2, "A2 B60 C16 D2", "substrate",
     "g=vbn B.d=tail_n C.d=t2 D.d=vbp s=vss"),
    ("lna_cm2_tail",   "pair",      "sg13_hv_nmos", 0.5, 2, 1, "A2 B2",         "substrate",
     "A.d=ta A.g=vbn B.d=tb B.g=vbn s=vss"),
    ("lna_tail_s",     "mirror",    "sg13_hv_nmos", 0.6, 1, 2, "A2 B20",        "substrate",
     "g=vcm1 B.d=tail_n s=vss"),
    ("lna_cm1_mirror", "mirror",    "sg13_hv_pmos", 2.5, 2, 2, "A2 B2",         "nwell",
     "g=s_d B.d=vcm1 s=vdd"),
    ("lna_drv",        "pair",      "sg13_hv_nmos", 8.0, 1, 2, "A8 B8",         "substrate",
     "A.d=outp A.g=o1n B.d=outn B.g=o1p s=t2"),
    ("lna_load",       "mirror",    "sg13_lv_pmos", 1.0, 5, 2, "A2 B16 C16",    "nwell",
     "g=vcm2 B.d=outp C.d=outn s=vdd"),
    ("lna_cm2_a",      "pair",      "sg13_lv_nmos", 0.15, 10, 1, "A2 B2",       "substrate",
     "A.d=vcmd A.g=outp B.d=vcm2 B.g=vgn s=ta"),
    ("lna_cm2_b",      "pair",      "sg13_lv_nmos", 0.15, 10, 1, "A2 B2",       "substrate",
     "A.d=vcmd A.g=outn B.d=vcm2 B.g=vgn s=tb"),
    ("lna_cc_p",       "cap_array", "cap_cmim",     7.0, 7, 1, "A120",          "none",
     "A.t=o1n A.b=outp"),
    ("lna_cc_n",       "cap_array", "cap_cmim",     7.0, 7, 1, "A120",          "none",
     "A.t=o1p A.b=outn"),
)


def turned(upper):
    """A map of the rows above its centre and, below it, the same rows turned through
    180 degrees, so every letter placed in pairs shares the centre."""
    return upper + [row[::-1] for row in reversed(upper)]


# Maps, bottom row first. A mirror's reference letter sits at the centre, and the rows
# are long and few so that the centre stays within the kit's latch-up distance of the ring.
OTA_MAPS = {
    "lna_bias_p":     turned(["B" * 20 + "CAD" + "B" * 20]),
    "lna_bias_n":     turned(["BBCBBBBCBBBBCBBBBCBB",
                              "BCBBCBBBBADBBBBCBBCB"]),
    "lna_cm2_tail":   ["ABBA"],
    "lna_tail_s":     turned(["BBBBBABBBBB"]),
    "lna_cm1_mirror": ["BAAB"],
    "lna_drv":        ["ABBAABBA", "BAABBAAB"],
    "lna_load":       turned(["BCBCBCBCACBCBCBCB"]),
    "lna_cm2_a":      ["ABBA"],
    "lna_cm2_b":      ["ABBA"],
    "lna_cc_p":       ["A" * 11] * 5 + ["A" * 5 + "." + "A" * 5] + ["A" * 11] * 5,
    "lna_cc_n":       ["A" * 11] * 5 + ["A" * 5 + "." + "A" * 5] + ["A" * 11] * 5,
}


@dataclass(frozen=True)
class MatchedSet:
    name: str
    kind: str
    device: str
    w: float
    l: float
    fingers: int
    units: dict
    ring: str
    nets: dict
    pattern: list


def matched_sets():
    """The OTA's sets by record name, with their units and nets read from the table."""
    sets = {}
    for name, kind, device, w, l, fingers, units, ring, nets in OTA_SETS:
        counts = {word[0]: int(word[1:]) for word in units.split()}
        table = {}
        for word in nets.split():
            key, net = word.split("=")
            if "." in key:
                letter, terminal = key.split(".")
                table.setdefault(letter, {})[terminal] = net
            else:
                table[key] = net
        sets[name] = MatchedSet(name, kind, device, w, l, fingers, counts, ring, table,
                                OTA_MAPS[name])
    return sets


# ---- kit data read at run time -----------------------------------------------------

def kit_file(name, root=None):
    import os
    base = Path(root or os.environ.get("PDK_ROOT", "/nonexistent")) / KIT_MODELS
    path = base / name
    if not path.is_file():
        raise SizingError(f"{path}: kit model file not found")
    return path.read_text()


def mim_density(section, root=None):
    """Area capacitance (F/um2) and perimeter factor of a cornerCAP.lib section."""
    text = kit_file("cornerCAP.lib", root)
    match = re.search(rf"\.LIB {section}\n(.*?)\.ENDL", text, re.S)
    if not match:
        raise SizingError(f"cornerCAP.lib: no section {section}")
    values = {}
    for name in ("cap_carea", "cap_cpara"):
        found = re.search(rf"\.param {name}\s*=\s*(\S+)", match.group(1))
        if not found:
            raise SizingError(f"cornerCAP.lib {section}: no {name}")
        values[name] = eval(found.group(1), {"__builtins__": {}})
    return values["cap_carea"], values["cap_cpara"]


def mim_unit(section, side=MIM_UNIT_UM, root=None):
    # cmim_core: CJ over the area plus CJSW = 40 aF/um over the perimeter
    area, perimeter = mim_density(section, root)
    return area * side * side + 40e-18 * 4 * side


def pelgrom(device, root=None):
    """Threshold (V um) and current-factor (um) mismatch coefficients of the kit."""
    name = "sg13g2_moshv_mismatch.lib" if "_hv_" in device else "sg13g2_moslv_mismatch.lib"
    text = kit_file(name, root)
    model = "sg13g2_" + device.split("sg13_")[1]
    values = []
    for parameter in ("delvto_mm", "factuo_mm"):
        found = re.search(rf"\.param {model}_{parameter}\s*=\s*(\S+)", text)
        if not found:
            raise SizingError(f"{name}: no {model}_{parameter}")
        values.append(float(found.group(1)))
    return tuple(values)


# ---- devices ---------------------------------------------------------------------------

@dataclass
class Device:
    name: str
    model: str
    w: float                # um
    l: float                # um
    current: float          # A

    def table(self, corner):
        return tables.load(self.model, corner.name)

    def point(self, corner):
        return tables.at_density(self.table(corner), self.l, self.current / self.w)

    @property
    def area(self):
        return self.w * self.l


@dataclass
class Design:
    """Every choice of the sizing; the budgets are computed from it."""
    input_n: Device
    input_p: Device
    driver: Device
    load: Device
    paths: str                          # "two paths" or "coupling capacitor"
    coupling_units: int = 0
    miller_units: int = 0
    # corner -> element resistance (Ohm); an empty table leaves the element out
    pseudo: dict = field(default_factory=dict)
    pseudo_bias: dict = field(default_factory=dict)   # corner -> PMOS gate bias element (Ohm)
    pseudo_gate_current: dict = field(default_factory=dict)   # corner -> A into the gate
    replica: dict = field(default_factory=dict)   # corner -> Levels of the replica stack


def thermal_voltage(corner):
    return BOLTZMANN * corner.temperature / CHARGE


# ---- replica levels ----------------------------------------------------------------------

RUNS = ROOT / "build" / "sizing"

# The NMOS gate level (and the output common mode) is an input NMOS replica with its
# bulk on vss over a self-cascode bottom device, and vbp is vdd less a PMOS replica
# with its bulk on its source and the drop of its top device.
REPLICA_DECK = """\
vdd  vdd 0 {supply}
irn  vdd vgn {current}
xrn  vgn vgn xrn 0   sg13_hv_nmos w=4u   l=5u  ng=1 m=1
xrnb xrn vgn 0   0   sg13_hv_nmos w=0.7u l=10u ng=1 m=1
xrpb xrp vbp vdd vdd sg13_hv_pmos w=4u   l=10u ng=1 m=1
xrp  vbp vbp xrp xrp sg13_hv_pmos w=10u  l=2u  ng=1 m=1
irp  vbp 0 {current}
.control
set num_threads=1
op
print v(vgn) v(xrn) v(vbp) v(xrp)
quit
.endc
.end
"""
REPLICA_NODES = ("vgn", "xrn", "vbp", "xrp")


@dataclass(frozen=True)
class Levels:
    gate_n: float           # V, vgn
    drop_n: float           # V, across the NMOS self-cascode bottom device
    gate_p: float           # V, vbp
    drop_p: float           # V, across the PMOS top device


def replica_levels(runs=RUNS, corners=CORNERS):
    """Operating point of the replica stack, one ngspice run a corner."""
    if shutil.which("ngspice") is None:
        raise SizingError("ngspice is not installed, so the replica stack cannot run")
    levels = {}
    for corner in corners:
        deck = tables.header("sg13_hv_nmos", corner.name, f"replica stack at {corner.name}")
        deck += REPLICA_DECK.format(supply=corner.supply, current=REFERENCE)
        log = tables.run_ngspice(deck, Path(runs) / corner.name, "replica")
        found = dict(re.findall(r"^v\((\w+)\) = (\S+)$", log, re.M))
        values = {}
        for node in REPLICA_NODES:
            try:
                values[node] = float(found[node])
            except (KeyError, ValueError):
                raise SizingError(f"replica stack at {corner.name}: no value of v({node}) "
                                  f"in {Path(runs) / corner.name / 'replica.log'}") from None
        levels[corner.name] = Levels(values["vgn"], values["xrn"], values["vbp"],
                                     corner.supply - values["xrp"])
    return levels


def slope_factor(table, length, corner):
    """Weak-inversion slope factor n of a device, from its highest gm/ID at one length."""
    return 1 / (thermal_voltage(corner) * table.at_length(length)["gm_id"].max())


def body_effect(slope, source):
    """Rise of VGS at a fixed current with the source above the bulk, (n - 1) VSB.

    n falls from weak towards strong inversion, so the weak-inversion value gives an
    upper bound of the rise.
    """
    return (slope - 1) * source


# ---- analysis --------------------------------------------------------------------------

@dataclass
class Figures:
    corner: str
    gm_n: float = 0.0
    gm_p: float = 0.0
    gate_n: float = 0.0                 # F
    gate_p: float = 0.0
    unit: float = 0.0                   # F, one MIM unit
    beta_n: float = 0.0
    beta_p: float = 0.0
    attenuation_n: float = 0.0          # input to gate
    attenuation_p: float = 0.0
    noise: float = None                 # Vrms, input-referred, differential
    noise_white: float = 0.0            # V/sqrt(Hz) at the input, differential
    open_loop_db: float = 0.0
    gain_db: float = 0.0
    gain_error_db: float = 0.0
    low_pass: float = 0.0
    low_pass_tt: float = 0.0
    second_pole: float = 0.0
    phase_margin: float = 0.0
    high_pass: float = None             # None where the element table has no row
    pseudo: float = None
    gate_shift: float = None
    swing: float = 0.0
    swing_replica: float = 0.0
    offset_3sigma: float = 0.0
    current: float = 0.0
    gate_n: float = 0.0                 # V, from the replica stack
    gate_p: float = 0.0
    drop_n: float = 0.0
    drop_p: float = 0.0
    body_n: float = 0.0                 # V, VGS rise of the input NMOS over its table value
    headroom_tail_n: float = 0.0
    headroom_tail_p: float = 0.0
    nef: float = None


def flicker_integral(psd_1hz, psd_10hz, band):
    """Integral of a 1/f^ef spectrum given at 1 Hz and 10 Hz, in V^2."""
    exponent = math.log10(psd_1hz / psd_10hz)
    low, high = band
    if abs(exponent - 1) < 1e-9:
        return psd_1hz * math.log(high / low)
    return psd_1hz * (high ** (1 - exponent) - low ** (1 - exponent)) / (1 - exponent)


def analyse(design, corner, root=None):
    f = Figures(corner.name)
    n, p = design.input_n.point(corner), design.input_p.point(corner)
    f.gm_n = n["gm_id"] * design.input_n.current
    f.gm_p = p["gm_id"] * design.input_p.current
    f.gate_n = n["cgg_per_w"] * design.input_n.w
    f.gate_p = p["cgg_per_w"] * design.input_p.w
    f.unit = mim_unit(corner.cap, root=root)
    c_in, c_f = GAIN * f.unit, f.unit

    # capacitive paths to the two gates of a half circuit
    if design.paths == "two paths":
        total_n = c_in + c_f + f.gate_n
        total_p = c_in + c_f + f.gate_p
        f.attenuation_n = c_in / total_n
        f.attenuation_p = c_in / total_p
        f.beta_n, f.beta_p = c_f / total_n, c_f / total_p
    else:
        coupling = design.coupling_units * f.unit
        series = coupling * f.gate_p / (coupling + f.gate_p)
        total_n = c_in + c_f + f.gate_n + series
        total_p = coupling + f.gate_p
        share = coupling / (coupling + f.gate_p)
        f.attenuation_n = c_in / total_n
        f.attenuation_p = f.attenuation_n * share
        f.beta_n = c_f / total_n
        f.beta_p = f.beta_n * share
    effective = f.gm_n * f.attenuation_n + f.gm_p * f.attenuation_p

    # noise of one half circuit at its input; a differential pair doubles the power
    white_n = n["sv_white"] / design.input_n.w
    white_p = p["sv_white"] / design.input_p.w
    kt4 = 4 * BOLTZMANN * corner.temperature
    resistance = design.pseudo.get(corner.name)
    bias = design.pseudo_bias.get(corner.name)

    def half_power(band):
        flicker_n = flicker_integral(n["sv_flicker_1hz"], n["sv_flicker_10hz"], band) / design.input_n.w
        flicker_p = flicker_integral(p["sv_flicker_1hz"], p["sv_flicker_10hz"], band) / design.input_p.w
        width = band[1] - band[0]
        power = ((white_n * width + flicker_n) * f.gm_n ** 2
                 + (white_p * width + flicker_p) * f.gm_p ** 2)

        # pseudo-resistor noise, 4kTR shaped by its gate node's capacitance
        for value, total, gm in ((resistance, total_n, f.gm_n), (bias, total_p, f.gm_p)):
            if value:
                tau = 2 * math.pi * value * total
                gate = kt4 * value / tau * (math.atan(tau * band[1]) - math.atan(tau * band[0]))
                power += gate * gm ** 2
        return power / effective ** 2

    # an element table without this corner leaves its noise term unknown there
    unknown = any(values and corner.name not in values
                  for values in (design.pseudo, design.pseudo_bias))
    f.noise = None if unknown else math.sqrt(2 * half_power(NOISE_BAND))
    white_half = (white_n * f.gm_n ** 2 + white_p * f.gm_p ** 2) / effective ** 2
    f.noise_white = math.sqrt(2 * white_half)

    # open-loop gain of the two stages
    d, l = design.driver.point(corner), design.load.point(corner)
    gds_n = f.gm_n / n["gm_gds"]
    gds_p = f.gm_p / p["gm_gds"]
    first = (f.gm_n + f.gm_p) / (gds_n + gds_p)
    gm_driver = d["gm_id"] * design.driver.current
    gds_driver = gm_driver / d["gm_gds"]
    gds_load = l["gm_id"] * design.load.current / l["gm_gds"]
    second = gm_driver / (gds_driver + gds_load)
    open_loop = first * second
    f.open_loop_db = 20 * math.log10(open_loop)
    loop = open_loop * (f.gm_n * f.beta_n + f.gm_p * f.beta_p) / (f.gm_n + f.gm_p)
    ideal = c_in / c_f
    f.gain_db = 20 * math.log10(ideal / (1 + 1 / loop))
    f.gain_error_db = 20 * math.log10(ideal) - f.gain_db

    # closed-loop bandwidth and the second pole
    miller = design.miller_units * f.unit
    f.low_pass = (f.gm_n * f.beta_n + f.gm_p * f.beta_p) / (2 * math.pi * miller)
    load = LOAD + c_f * (1 - f.beta_n) + (c_f * (1 - f.beta_p) if design.paths == "two paths" else 0)
    f.second_pole = gm_driver / (2 * math.pi * (load + d["cgg_per_w"] * design.driver.w))
    f.phase_margin = 90 - math.degrees(math.atan(f.low_pass / f.second_pole))

    # pseudo-resistor: high-pass corner and the gate's DC shift
    if resistance:
        f.pseudo = resistance
        f.high_pass = 1 / (2 * math.pi * resistance * c_f)
        gate_current = abs(n["ig_per_w"]) * design.input_n.w + \
            design.pseudo_gate_current.get(corner.name, 0.0)
        f.gate_shift = gate_current * resistance

    # tail headroom from the replica levels
    levels = design.replica.get(corner.name)
    if levels is None:
        raise SizingError(f"no replica levels at {corner.name}")
    f.gate_n, f.drop_n = levels.gate_n, levels.drop_n
    f.gate_p, f.drop_p = levels.gate_p, levels.drop_p

    # The input NMOS bulk is on vss, so its VGS rises by (n - 1) times its own source
    # voltage, which is the headroom h: h = vgn - VGS - (n - 1) h.
    slope = slope_factor(design.input_n.table(corner), design.input_n.l, corner)
    f.headroom_tail_n = (levels.gate_n - n["vgs"]) / slope
    f.body_n = body_effect(slope, f.headroom_tail_n)
    # the PMOS input has its bulk on its source, as the tables have
    f.headroom_tail_p = corner.supply - levels.gate_p - p["vgs"]

    # output swing about the planned common mode, and about the replica's, which the
    # output common-mode loop follows
    f.swing = min(NMOS_GATE - d["vdsat"], corner.supply - NMOS_GATE - l["vdsat"])
    f.swing_replica = min(levels.gate_n - d["vdsat"], corner.supply - levels.gate_n - l["vdsat"])

    # offset from the kit's Pelgrom coefficients, both pairs weighted by their gm
    def pair_offset(device, point):
        threshold, factor = pelgrom(device.model, root)
        area = math.sqrt(device.area)
        sigma_vt = math.sqrt(2) * threshold / area
        sigma_beta = math.sqrt(2) * factor / area
        return math.hypot(sigma_vt, sigma_beta / point["gm_id"])
    # At DC the pseudo-resistors close the loop through the NMOS gates alone and the
    # PMOS gates sit on vbp, so the PMOS pair's offset is referred through gm_n only.
    sigma = math.hypot(pair_offset(design.input_n, n),
                       pair_offset(design.input_p, p) * f.gm_p / f.gm_n)
    f.offset_3sigma = 3 * sigma

    # NEF from the noise of the whole band, a first-order roll-off's noise bandwidth
    f.current = 2 * FIRST_STAGE + 2 * SECOND_STAGE + COMMON_MODE + BIAS
    if not unknown:
        whole = math.sqrt(2 * half_power((NOISE_BAND[0], math.pi / 2 * f.low_pass)))
        f.nef = nef(whole, f.current, f.low_pass, corner.temperature)
    return f


# ---- budget table ----------------------------------------------------------------------

@dataclass
class Budget:
    name: str
    unit: str
    scale: float
    read: object
    low: float = None
    high: float = None
    corners: tuple = CORNER_NAMES

    def holds(self, value):
        if self.low is not None and value < self.low:
            return False
        if self.high is not None and value > self.high:
            return False
        return True

    def limit(self):
        parts = []
        if self.low is not None:
            parts.append(f">= {self.low * self.scale:g}")
        if self.high is not None:
            parts.append(f"<= {self.high * self.scale:g}")
        return " ".join(parts)


BUDGETS = (
    Budget("total current", "uA", 1e6, lambda f: f.current, high=CURRENT_LIMIT),
    Budget("open-loop gain", "dB", 1, lambda f: f.open_loop_db, low=GAIN_BUDGET_DB),
    Budget("closed-loop gain error", "dB", 1, lambda f: f.gain_error_db, high=GAIN_ERROR_DB),
    Budget("feedback factor, NMOS path", "1/", 1, lambda f: 1 / f.beta_n),
    Budget("feedback factor, PMOS path", "1/", 1, lambda f: 1 / f.beta_p),
    Budget("input-referred noise", "uVrms", 1e6, lambda f: f.noise, high=NOISE_BUDGET,
           corners=("ss_hot_low",)),
    Budget("input-referred noise, all corners", "uVrms", 1e6, lambda f: f.noise),
    Budget("gate DC shift", "mV", 1e3, lambda f: f.gate_shift, high=GATE_SHIFT,
           corners=SPEC_CORNERS),
    Budget("pseudo-resistance", "TOhm", 1e-12, lambda f: f.pseudo, low=PSEUDO_MINIMUM,
           corners=("ss_hot_low",)),
    Budget("high-pass corner", "Hz", 1, lambda f: f.high_pass, high=HIGH_PASS_TT,
           corners=("tt",)),
    Budget("high-pass corner, spec corners", "Hz", 1, lambda f: f.high_pass, high=1.0,
           corners=SPEC_CORNERS),
    Budget("low-pass corner", "kHz", 1e-3, lambda f: f.low_pass, low=LOW_PASS_TT,
           corners=("tt",)),
    Budget("low-pass corner, all corners", "kHz", 1e-3, lambda f: f.low_pass, low=8e3),
    Budget("low-pass corner against tt", "", 1, lambda f: f.low_pass / f.low_pass_tt),
    Budget("phase margin", "deg", 1, lambda f: f.phase_margin, low=PHASE_MARGIN),
    Budget("output swing a side", "mV", 1e3, lambda f: f.swing, low=SWING),
    Budget("output swing, replica common mode", "mV", 1e3, lambda f: f.swing_replica),
    Budget("NMOS gate level", "V", 1, lambda f: f.gate_n),
    Budget("NMOS replica drop", "mV", 1e3, lambda f: f.drop_n),
    Budget("NMOS input body effect", "mV", 1e3, lambda f: f.body_n),
    Budget("NMOS tail headroom", "mV", 1e3, lambda f: f.headroom_tail_n, low=TAIL_HEADROOM),
    Budget("PMOS gate level", "V", 1, lambda f: f.gate_p),
    Budget("PMOS replica drop", "mV", 1e3, lambda f: f.drop_p),
    Budget("PMOS tail headroom", "mV", 1e3, lambda f: f.headroom_tail_p, low=TAIL_HEADROOM),
    Budget("offset, 3 sigma", "mV", 1e3, lambda f: f.offset_3sigma, high=OFFSET_3SIGMA),
    Budget("NEF", "", 1, lambda f: f.nef),
)


def evaluate(design, root=None):
    """Figures at every corner and the list of budgets missed."""
    figures = {corner.name: analyse(design, corner, root) for corner in CORNERS}
    for corner in figures.values():
        corner.low_pass_tt = figures["tt"].low_pass
    misses = []
    if CROSSING in design.pseudo and crossing_high_pass(design, root) > CROSSING_HIGH_PASS:
        misses.append(("high-pass corner at ff 85 C", CROSSING, crossing_high_pass(design, root)))
    for budget in BUDGETS:
        if budget.low is None and budget.high is None:
            continue
        for name in budget.corners:
            value = budget.read(figures[name])
            if value is None:
                misses.append((budget.name, name, math.nan))
            elif not budget.holds(value):
                misses.append((budget.name, name, value * budget.scale))
    return figures, misses


def table_text(design, figures, misses):
    widths = [max(10, len(name) + 1) for name in CORNER_NAMES]
    lines = [f"{'budget':34} {'unit':6} "
             + " ".join(f"{name:>{width}}" for name, width in zip(CORNER_NAMES, widths))
             + "  limit"]
    for budget in BUDGETS:
        cells = []
        for corner in CORNER_NAMES:
            value = budget.read(figures[corner])
            if value is None:
                cells.append("-")
                continue
            mark = ""
            if budget.low is not None or budget.high is not None:
                if corner in budget.corners and not budget.holds(value):
                    mark = "!"
            cells.append(f"{value * budget.scale:.4g}{mark}")
        where = "" if budget.corners == CORNER_NAMES else f" at {', '.join(budget.corners)}"
        lines.append((f"{budget.name:34} {budget.unit:6} "
                      + " ".join(f"{cell:>{width}}" for cell, width in zip(cells, widths))
                      + f"  {budget.limit()}{where}").rstrip())
    lines.append("")
    if misses:
        for name, corner, value in misses:
            text = "no value" if math.isnan(value) else f"{value:.4g}"
            lines.append(f"missed: {name} at {corner}: {text}")
    else:
        lines.append("every budget holds")
    return "\n".join(lines)


# ---- pseudo-resistor figures ----------------------------------------------------------

PSEUDO_TABLE = HERE / "tables" / "pseudo_res.csv"
PSEUDO_LENGTH = 10.0
PSEUDO_WIDTH = 0.3
HALF_STAGES = 4          # stages in each half of an NMOS-path element
BIAS_ELEMENT = "plain_hv"   # holds the PMOS gates at their bias node
CROSSING = "ff_hot"         # ff 85 C with cap bcs, where a plain stack falls furthest
CROSSING_HIGH_PASS = 1.0


def crossing_high_pass(design, root=None):
    """High-pass corner at the fast and hot crossing, which every pseudo-resistor must hold."""
    resistance = design.pseudo[CROSSING]
    return 1 / (2 * math.pi * resistance * mim_unit("cap_bcs", root=root))


def pseudo_element(variant, length, path=PSEUDO_TABLE):
    """Element resistance and gate-side current at every corner, from the study's table."""
    if not path.is_file():
        raise SizingError(f"missing table {path}")
    lines = [line for line in path.read_text().splitlines() if line and not line.startswith("#")]
    if not lines or lines[0].split(",") != ["variant", "length_um", "corner", "r_ohm", "ig_a"]:
        raise SizingError(f"{path}: header is not variant,length_um,corner,r_ohm,ig_a")
    resistance, current = {}, {}
    for number, line in enumerate(lines[1:], 2):
        fields = line.split(",")
        if len(fields) != 5:
            raise SizingError(f"{path}: row {number} has {len(fields)} fields")
        try:
            row_length, r_ohm, ig_a = float(fields[1]), float(fields[3]), float(fields[4])
        except ValueError:
            raise SizingError(f"{path}: row {number} is not numeric: {line}") from None
        if fields[0] == variant and math.isclose(row_length, length):
            resistance[fields[2]] = r_ohm
            current[fields[2]] = abs(ig_a)
    missing = [c for c in SPEC_CORNERS + (CROSSING,) if c not in resistance]
    if missing:
        raise SizingError(f"{path}: no {variant} element of {length} um at {', '.join(missing)}")
    return resistance, current


# ---- choices ---------------------------------------------------------------------------

INPUT_CANDIDATES = {
    # (model, length um, area um2) of each input device; the PMOS keeps 400 um2 or more
    "n": [("sg13_hv_nmos", 2.0, 400), ("sg13_hv_nmos", 5.0, 400), ("sg13_hv_nmos", 10.0, 400),
          ("sg13_hv_nmos", 5.0, 800)],
    "p": [("sg13_hv_pmos", 2.0, 400), ("sg13_hv_pmos", 5.0, 400), ("sg13_hv_pmos", 2.0, 800),
          ("sg13_hv_pmos", 5.0, 800)],
}
NOISE_MARGIN = 0.9          # design to 90 % of the noise budget
LOW_PASS_MARGIN = 1.1       # design to 110 % of the low-pass budget at tt
COUPLING_RATIO = 10         # coupling capacitor against the PMOS gate capacitance

# drawn area, from the cells of the primitives library: a MIM unit of 7 um with its
# share of spacing and straps (cap_1to100), and a 2-D input pair against its gate area
# (pair_hvn_input and pair_hvp_input, 3900 and 4000 um2 for 800 um2 of gate), and the
# OTA's bias, second-stage and common-mode cells with both pseudo-resistor pairs
# (16,040 um2 in the area figures of signoff run signoff/primitives.toml)
MIM_UNIT_AREA = 92.3
PAIR_OVERHEAD = 5.0
OTHER_AREA = 16040


def second_stage():
    # thick-oxide drivers at half the density of the first-stage loop's sense devices,
    # so the second-stage tail keeps about 150 mV below the first stage's output
    sets = matched_sets()
    driver, load = sets["lna_drv"], sets["lna_load"]
    return (Device("driver", driver.device, driver.w * driver.units["A"], driver.l, SECOND_STAGE),
            Device("load", load.device, load.w * load.units["B"], load.l, SECOND_STAGE))


def candidate(n, p, paths, pseudo, levels, root=None):
    input_n = Device("input_n", n[0], n[2] / n[1], n[1], FIRST_STAGE)
    input_p = Device("input_p", p[0], p[2] / p[1], p[1], FIRST_STAGE)
    driver, load = second_stage()
    design = Design(input_n, input_p, driver, load, paths, replica=levels)
    design.pseudo, design.pseudo_gate_current = pseudo[0], pseudo[1]
    if len(pseudo) > 2:
        design.pseudo_bias = pseudo[2]
    tt = CORNERS[0]
    if paths == "coupling capacitor":
        gate_p = input_p.point(tt)["cgg_per_w"] * input_p.w
        design.coupling_units = math.ceil(COUPLING_RATIO * gate_p / mim_unit(tt.cap, root=root))

    # Miller capacitor in whole MIM units, for the low-pass corner at tt with margin
    design.miller_units = 1
    figures = analyse(design, tt, root)
    needed = figures.low_pass * design.miller_units / (LOW_PASS_MARGIN * LOW_PASS_TT)
    design.miller_units = max(1, math.floor(needed))
    return design


def mim_units(design):
    """Active MIM units of the whole amplifier, both half circuits."""
    paths = 2 if design.paths == "two paths" else 1
    per_side = paths * (GAIN + 1) + design.coupling_units + design.miller_units
    return 2 * per_side


def drawn_units(design):
    """MIM units with their dummies: 13 by 13 for each 1:100 array, a ring round the rest."""
    paths = 2 if design.paths == "two paths" else 1
    def ringed(count):
        side = math.ceil(math.sqrt(count)) if count else 0
        return (side + 2) ** 2 if count else 0
    per_side = paths * 169 + ringed(design.coupling_units) + ringed(design.miller_units)
    return 2 * per_side


def area_estimate(design):
    gates = design.input_n.area + design.input_p.area
    return drawn_units(design) * MIM_UNIT_AREA + 2 * PAIR_OVERHEAD * gates + OTHER_AREA


def choose(pseudo, levels, root=None):
    """The smallest drawn area that holds every budget with the noise at 90 % of its own."""
    results = []
    for paths in ("two paths", "coupling capacitor"):
        for n in INPUT_CANDIDATES["n"]:
            for p in INPUT_CANDIDATES["p"]:
                design = candidate(n, p, paths, pseudo, levels, root)
                figures, misses = evaluate(design, root)
                noise = figures["ss_hot_low"].noise
                results.append((design, figures, misses, noise))
    fitting = [r for r in results if r[3] <= NOISE_MARGIN * NOISE_BUDGET and not r[2]]
    if not fitting:
        fitting = sorted(results, key=lambda r: (len(r[2]), r[3]))[:1]
    best = min(fitting, key=lambda r: (area_estimate(r[0]), r[3]))
    return best, results


# ---- input pair units ----------------------------------------------------------------------

FINGER_WIDTH = 5.0          # um, target width of one gate finger of an input unit
MIN_UNITS = 4               # a letter, for two rows and two columns of each

# Every diffusion of a row must lie within the kit's latch-up distance of a well or
# substrate tie, and the ring is the only tie of a 2-D map. The sign-off DRC checks
# this for PMOS rows only (LU.a), and NMOS rows keep LU.b of the kit's rule table.
LATCH_UP = {"n": "LU_b", "p": "LU_a"}

# Drawn size of a unit beyond its gates, from the 2-D maps of pair_hvn_input and
# lna_in_p with their dummies and rings. The cell width over its fingers exceeds l by
# 0.52 to 0.63 um, and the cell height over its rows exceeds the finger by 3.89 to 3.90 um.
FINGER_SPACE = 0.6          # um
ROW_SPACE = 3.9             # um


def input_units(device, tech):
    """Units a letter, width and fingers of one unit of an input device, within the
    kit's largest w, l and ng. A device wider than one unit gets more units."""
    try:
        widest, longest = tech.max_w(device.model), tech.max_l(device.model)
        most, narrowest = tech.max_fingers(device.model), tech.min_w(device.model)
    except TechError as error:
        raise SizingError(str(error)) from None
    if device.l > longest + 1e-9:
        raise SizingError(f"{device.name}: l = {device.l:g} um is over the kit maximum "
                          f"of {longest:g} um for {device.model}")
    # an even count a letter always has a common-centroid map
    units = max(MIN_UNITS, math.ceil(device.w / widest - 1e-9))
    units += units % 2
    while device.w / units >= narrowest - 1e-9:
        width = device.w / units
        fingers = max(1, round(width / FINGER_WIDTH))
        fingers += fingers % 2
        if on_grid(width) and on_grid(width / fingers) and fingers <= most and \
                width / fingers >= narrowest - 1e-9:
            return units, width, fingers
        units += 2
    raise SizingError(f"{device.name}: {device.w:g} um cannot be split into units of "
                      f"{narrowest:g} to {widest:g} um on the 5 nm grid")


def pair_shape(units, unit_x, unit_y, reach, dummies=1):
    """Rows and columns of a common-centroid map of two letters of units each, the one
    nearest a square when drawn with its dummies whose centre lies within reach of its
    ring. Rows that are each common-centroid win a tie."""
    shapes = []
    for rows in range(2, units + 1):
        columns, left = divmod(2 * units, rows)

        # the ABBA map shares one centroid when either count is a multiple of four
        # or both are even
        even = rows % 2 == 0 and columns % 2 == 0
        if left or not (rows % 4 == 0 or columns % 4 == 0 or even):
            continue
        width = (columns + 2 * dummies) * unit_x
        height = (rows + 2 * dummies) * unit_y
        if min(width, height) / 2 > reach:
            continue
        aspect = round(abs(math.log(width / height)), 9)
        shapes.append((aspect, columns % 4 != 0, rows, columns))
    if not shapes:
        raise SizingError(f"no common-centroid map of two rows and columns or more holds "
                          f"{units} units a letter within {reach:g} um of its ring")
    return min(shapes)[2:]


def pair_pattern(rows, columns):
    """Map of letters A and B that runs ABBA along every row and up every column."""
    def order(count):
        return [(index + 1) // 2 % 2 for index in range(count)]
    return ["".join("AB"[across ^ up] for across in order(columns)) for up in order(rows)]


# ---- outputs ---------------------------------------------------------------------------

def records(design, tech=None):
    """Parameter records of the amplifier's matched primitives, name -> TOML text."""
    tech = tech or default_tech()
    banner = f"# generated by blocks/lna/sizing.py ({COMMAND}); edit the sizing, not this file\n"
    texts = {}
    for key, device, ring, nets in (
            ("lna_in_n", design.input_n, "substrate",
             '{A = {d = "o1n", g = "gn_p"}, B = {d = "o1p", g = "gn_n"}, s = "tail_n"}'),
            ("lna_in_p", design.input_p, "nwell",
             '{A = {d = "o1n", g = "gp_p"}, B = {d = "o1p", g = "gp_n"}, s = "tail_p", '
             'body = "tail_p"}')):
        units, unit_w, fingers = input_units(device, tech)
        try:
            reach = tech.rule(LATCH_UP[MOS_DEVICES[device.model].polarity])
        except TechError as error:
            raise SizingError(str(error)) from None
        rows, columns = pair_shape(units, fingers * (device.l + FINGER_SPACE),
                                   unit_w / fingers + ROW_SPACE, reach)
        pattern = toml_pattern(pair_pattern(rows, columns))
        texts[key] = banner + (
            f'name       = "{key}"\nkind       = "pair"\ndevice     = "{device.model}"\n'
            f"w          = {unit_w:g}\nl          = {device.l:g}\nfingers    = {fingers}\n"
            f"multiplier = {{A = {units}, B = {units}}}\npattern    = {pattern}\n"
            f'dummies    = 1\nring       = "{ring}"\nnets       = {nets}\n')
    paths = ["n", "p"] if design.paths == "two paths" else ["n"]
    for path in paths:
        for side, other in (("p", "n"), ("n", "p")):
            key = f"lna_cap_{path}{side}"
            # 121 slots hold 1 feedback and 100 input units, so 20 corner slots stay dummies
            pattern = _hundred_to_one()
            texts[key] = banner + (
                f'name       = "{key}"\nkind       = "cap_array"\ndevice     = "cap_cmim"\n'
                f"w          = {MIM_UNIT_UM:g}\nl          = {MIM_UNIT_UM:g}\n"
                f"multiplier = {{A = 1, B = {GAIN}}}\npattern    = [\n"
                + "".join(f'    "{row}",\n' for row in pattern)
                + f']\ndummies    = 1\nring       = "none"\n'
                f'nets       = {{t = "g{path}_{side}", A = {{b = "out{other}"}}, '
                f'B = {{b = "in{side}"}}}}\n')

    # pseudo-resistors: a symmetric plain element across each NMOS-path feedback unit, in
    # two halves of four stages. In operation the output half has its gates and well on
    # the output, the gate half its gates and well on the gate replica vgn, so that the
    # element's current stays odd in its voltage under the output swing. Plain elements
    # hold the PMOS gates at vbp. Every gate is on a net of its own, which the reset
    # pulls down so that the stages conduct.
    def element(stages):
        return (f'kind       = "pseudo_res"\ndevice     = "sg13_hv_pmos"\n'
                f"w          = {PSEUDO_WIDTH:g}\nl          = {PSEUDO_LENGTH:g}\nfingers    = 1\n"
                f"stages     = {stages}\nmultiplier = {{A = 1, B = 1}}\npattern    = \"AB\"\n"
                f'dummies    = 1\nring       = "nwell"\n')

    texts["lna_pr_no"] = banner + 'name       = "lna_pr_no"\n' + element(HALF_STAGES) + (
        'nets       = {A = {a = "prm_p", b = "outn", g = "gpo_p", w = "outn"}, '
        'B = {a = "prm_n", b = "outp", g = "gpo_n", w = "outp"}}\n')
    texts["lna_pr_ng"] = banner + 'name       = "lna_pr_ng"\n' + element(HALF_STAGES) + (
        'nets       = {A = {a = "gn_p", b = "prm_p", g = "gpg", w = "vgn"}, '
        'B = {a = "gn_n", b = "prm_n", g = "gpg", w = "vgn"}}\n')
    texts["lna_pr_p"] = banner + 'name       = "lna_pr_p"\n' + element(2) + (
        'nets       = {A = {a = "gp_p", b = "vbp", g = "gpr"}, '
        'B = {a = "gp_n", b = "vbp", g = "gpr"}}\n')

    # the OTA's own sets, from its bias plan
    sets = matched_sets()
    for name in ("lna_cc_p", "lna_cc_n"):
        if sets[name].units["A"] != design.miller_units:
            raise SizingError(f"{name} holds {sets[name].units['A']} MIM units, the sizing "
                              f"chose {design.miller_units} for the Miller capacitor")
    for entry in sets.values():
        texts[entry.name] = banner + set_text(entry)
    return texts


def toml_pattern(rows):
    if len(rows) == 1:
        return f'"{rows[0]}"'
    inline = ", ".join(f'"{row}"' for row in rows)
    if len(inline) > 80:
        return "[\n" + "".join(f'    "{row}",\n' for row in rows) + "]"
    return f"[{inline}]"


def toml_nets(nets):
    parts = []
    for key, value in nets.items():
        if isinstance(value, dict):
            inner = ", ".join(f'{terminal} = "{net}"' for terminal, net in value.items())
            parts.append(f"{key} = {{{inner}}}")
        else:
            parts.append(f'{key} = "{value}"')
    return "{" + ", ".join(parts) + "}"


def set_text(entry):
    units = ", ".join(f"{letter} = {count}" for letter, count in entry.units.items())
    lines = [f'name       = "{entry.name}"',
             f'kind       = "{entry.kind}"',
             f'device     = "{entry.device}"',
             f"w          = {entry.w:g}",
             f"l          = {entry.l:g}"]
    if entry.kind != "cap_array":
        lines.append(f"fingers    = {entry.fingers}")
    lines += [f"multiplier = {{{units}}}",
              f"pattern    = {toml_pattern(entry.pattern)}",
              "dummies    = 1",
              f'ring       = "{entry.ring}"',
              f"nets       = {toml_nets(entry.nets)}"]
    return "\n".join(lines) + "\n"


def _hundred_to_one():
    corners = {(0, 0), (0, 1), (1, 0), (0, 2), (2, 0)}
    empty = set()
    for row, column in corners:
        empty |= {(row, column), (row, 10 - column), (10 - row, column), (10 - row, 10 - column)}
    return ["".join("A" if (r, c) == (5, 5) else "." if (r, c) in empty else "B"
                    for c in range(11)) for r in range(11)]


def parameters(design, figures):
    tt = figures["tt"]
    lines = [
        f"* lna_params.spice: generated by blocks/lna/sizing.py ({COMMAND})",
        f".param w_in_n = {design.input_n.w:g}u l_in_n = {design.input_n.l:g}u",
        f".param w_in_p = {design.input_p.w:g}u l_in_p = {design.input_p.l:g}u",
        f".param w_driver = {design.driver.w:g}u l_driver = {design.driver.l:g}u",
        f".param w_load = {design.load.w:g}u l_load = {design.load.l:g}u",
        f".param i_first = {FIRST_STAGE:g} i_second = {SECOND_STAGE:g}",
        f".param mim_side = {MIM_UNIT_UM:g}u c_ratio = {GAIN} miller_units = {design.miller_units}",
        f".param coupling_units = {design.coupling_units}",
        f".param v_gate_n = {NMOS_GATE:g} v_gate_p = {PMOS_GATE:g}",
        f"* tt: noise {tt.noise * 1e6:.3f} uVrms, low-pass {tt.low_pass / 1e3:.2f} kHz, "
        f"open-loop {tt.open_loop_db:.1f} dB",
        "",
    ]
    return "\n".join(lines)


def report(design, figures, misses, results):
    lines = [
        f"input NMOS  {design.input_n.model} {design.input_n.w:g}/{design.input_n.l:g} um "
        f"({design.input_n.area:g} um2) at {design.input_n.current * 1e6:g} uA",
        f"input PMOS  {design.input_p.model} {design.input_p.w:g}/{design.input_p.l:g} um "
        f"({design.input_p.area:g} um2) at {design.input_p.current * 1e6:g} uA",
        f"driver      {design.driver.model} {design.driver.w:g}/{design.driver.l:g} um, "
        f"load {design.load.model} {design.load.w:g}/{design.load.l:g} um",
        f"PMOS gates  {design.paths}"
        + (f", {design.coupling_units} coupling units" if design.coupling_units else ""),
        f"Miller      {design.miller_units} MIM units of {MIM_UNIT_UM:g} um",
        f"MIM units   {mim_units(design)} active, {drawn_units(design)} with dummy rings, "
        f"extraction about {drawn_units(design) * EXTRACTION_S_PER_UNIT:.0f} s",
        f"area        about {area_estimate(design):.0f} um2 (stretch row 60000 um2)",
        "",
        table_text(design, figures, misses),
        f"high-pass corner at the ff 85 C crossing: {crossing_high_pass(design):.3g} Hz "
        f"(limit {CROSSING_HIGH_PASS:g} Hz)",
        "",
        "candidates: noise at ss_hot_low (uVrms), active MIM units, area estimate (um2):",
    ]
    for candidate_design, candidate_figures, candidate_misses, noise in results:
        lines.append(
            f"  {candidate_design.paths:19} N {candidate_design.input_n.w:g}/"
            f"{candidate_design.input_n.l:g}  P {candidate_design.input_p.w:g}/"
            f"{candidate_design.input_p.l:g}  {noise * 1e6:6.3f}  {mim_units(candidate_design):4d}"
            f"  {area_estimate(candidate_design):6.0f}"
            f"  {'holds' if not candidate_misses else 'misses ' + candidate_misses[0][0]}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="size the amplifier from the kit tables")
    parser.add_argument("--write", action="store_true",
                        help="write the records and the schematic parameters")
    parser.add_argument("--pseudo", default="replica_hv",
                        help="pseudo-resistor variant of the study's table")
    parser.add_argument("--pseudo-length", type=float, default=PSEUDO_LENGTH)
    parser.add_argument("--pseudo-table", type=Path, default=PSEUDO_TABLE)
    arguments = parser.parse_args(argv)
    try:
        pseudo = pseudo_element(arguments.pseudo, arguments.pseudo_length, arguments.pseudo_table)
        bias, _ = pseudo_element(BIAS_ELEMENT, arguments.pseudo_length, arguments.pseudo_table)
        pseudo = (*pseudo, bias)
        levels = replica_levels()
        (design, figures, misses, _), results = choose(pseudo, levels)
        texts = records(design)
    except (SizingError, tables.TableError, TechError, ValueError) as error:
        print(f"sizing: {error}", file=sys.stderr)
        return 2
    print(report(design, figures, misses, results))
    if arguments.write:
        RECORDS.mkdir(exist_ok=True)
        for name, text in texts.items():
            (RECORDS / f"{name}.toml").write_text(text)
        PARAMETERS.write_text(parameters(design, figures))
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
