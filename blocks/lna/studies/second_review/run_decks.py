#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# run_decks.py         runs the second review decks over corners
# ----------------------------------------------------------------------------

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
RUNS = Path(os.environ.get("ISSUE8_RUNS", "/tmp/second_review_runs"))
KIT = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice"
BOLTZMANN_OVER_Q = 8.617333e-5

# ---- corners ---------------------------------------------------------------
# name, MOS section, temperature
PR_CORNERS = [
    ("tt_27",  "mos_tt", 27),
    ("ss_85",  "mos_ss", 85),
    ("ff_0",   "mos_ff", 0),
    ("ff_85",  "mos_ff", 85),
    ("ss_0",   "mos_ss", 0),
]
# width 0.15 um, length in um, common mode in V
PR_SIZES = [(1, 0.72), (5, 0.72), (20, 0.72), (5, 0.3)]
FEEDBACK_CAPS = [75e-15, 150e-15]
GATE_CORNERS = [("tt_27", "mos_tt", 27), ("ss_85", "mos_ss", 85),
                ("ff_0", "mos_ff", 0), ("ff_85", "mos_ff", 85)]
BUDGET_RESISTANCE = 1.93e12

# name, MOS section, resistor section, capacitor section, temperature
SHAPER_CORNERS = [
    ("tt",           "mos_tt", "res_typ", "cap_typ", 27),
    ("ss_hot_low",   "mos_ss", "res_wcs", "cap_wcs", 85),
    ("ff_cold_high", "mos_ff", "res_bcs", "cap_bcs", 0),
    ("ss_0_bcs",     "mos_ss", "res_bcs", "cap_bcs", 0),
    ("ff_85_wcs",    "mos_ff", "res_wcs", "cap_wcs", 85),
]


def run(deck, folder, include=""):
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(KIT / ".spiceinit", folder / ".spiceinit")
    with open(folder / ".spiceinit", "a") as init:
        init.write("set num_threads=1\n")
    shutil.copy(HERE / deck, folder / deck)
    (folder / "bench.inc").write_text(include)
    env = dict(os.environ, PDK="ihp-sg13g2")
    result = subprocess.run(["ngspice", "-b", deck], cwd=folder, env=env,
                            capture_output=True, text=True, timeout=600)
    (folder / "ngspice.log").write_text(result.stdout + result.stderr)
    figures = {}
    for name, value in re.findall(r"(\w+) = (\S+)", result.stdout):
        try:
            figures.setdefault(name, []).append(float(value))
        except ValueError:
            pass
    return {name: values[0] if len(values) == 1 else values
            for name, values in figures.items()}


# ---- case 1, plain element -------------------------------------------------

def pseudo_resistor():
    print(f"{'length':>7} {'vcm':>5} {'corner':>7} {'r_tohm':>9} {'hand':>9} "
          f"{'fall':>7} {'fhp75':>9} {'fhp150':>9}")
    for length, common_mode in PR_SIZES:
        reference = None
        for name, section, temp in PR_CORNERS:
            include = (f".lib cornerMOSlv.lib {section}\n.temp {temp}\n"
                       f".param wid=0.15u len={length}u vcm={common_mode}\n")
            folder = RUNS / f"pr_{name}_l{length}_cm{common_mode}"
            figures = run("pr_element.sp", folder, include)
            resistance = figures["r_ohm"]

            # hand value, two devices of UT / I_sat each
            thermal = BOLTZMANN_OVER_Q * (temp + 273.15)
            hand = 2 * thermal / abs(figures["isat_a"])
            reference = reference or resistance
            corners = [1 / (2 * math.pi * resistance * cap) for cap in FEEDBACK_CAPS]
            print(f"{length:>6}u {common_mode:5.2f} {name:>7} {resistance / 1e12:9.4f} "
                  f"{hand / 1e12:9.4f} {reference / resistance:7.2f} "
                  f"{corners[0]:9.3f} {corners[1]:9.3f}")


# ---- case 1, gates lifted by a replica loop ---------------------------------

def gate_lift():
    print(f"{'corner':>7} {'lift_v':>7} {'r_tohm':>9} {'fhp75':>9} "
          f"{'ib_fa':>8} {'shift_mv':>9}")
    for name, section, temp in GATE_CORNERS:
        include = (f".lib cornerMOSlv.lib {section}\n.temp {temp}\n"
                   f".param wid=0.15u len=5u\n")
        figures = run("pr_gate.sp", RUNS / f"gate_{name}", include)
        for lift, resistance, current, shift in zip(
                figures["lift_v"], figures["r_ohm"],
                figures["ib_dc_a"], figures["shift_mv"]):
            corner = 1 / (2 * math.pi * resistance * FEEDBACK_CAPS[0])
            print(f"{name:>7} {lift:7.1f} {resistance / 1e12:9.4f} "
                  f"{corner:9.3f} {current * 1e15:8.2f} {shift:9.1f}")


# ---- case 3, well leakage --------------------------------------------------

def well_leakage():
    figures = run("well_leak.sp", RUNS / "well")
    print(f"{'junction':>9} {'temp_c':>7} {'i_100um2':>10} {'i_10000um2':>11} "
          f"{'area_a/um2':>11} {'perim_a/um':>11} {'shift_v':>9}")
    for junction in ("well", "nplus"):
        for index, temp in enumerate(figures["temp_c"]):
            small = figures[f"{junction}_100_a"][index]
            large = figures[f"{junction}_10000_a"][index]
            shift = small * BUDGET_RESISTANCE
            row = (f"{junction:>9} {temp:7.0f} {small:10.3e} {large:11.3e} ")

            # squares of 10 and 100 um give the area and perimeter terms
            # dantenna carries a fixed corner term, so it is not split.
            if junction == "well":
                area = (large - 10 * small) / (10000 - 1000)
                perimeter = (small - 100 * area) / 40
                row += f"{area:11.3e} {perimeter:11.3e} "
            else:
                row += f"{'-':>11} {'-':>11} "
            print(row + f"{shift:9.3g}")


# ---- case 4, shaper gm, rppd and MIM ---------------------------------------

def shaper_spread():
    rows = {}
    for name, mos, res, cap, temp in SHAPER_CORNERS:
        include = (f".lib cornerMOSlv.lib {mos}\n.lib cornerRES.lib {res}\n"
                   f".lib cornerCAP.lib {cap}\n.temp {temp}\n")
        rows[name] = run("gm_spread.sp", RUNS / f"gm_{name}", include)
    typical = rows["tt"]
    print(f"{'corner':>13} {'vgs_v':>6} {'gm/id':>6} {'gm':>6} {'r':>6} "
          f"{'c':>6} {'gm/c':>6} {'1/rc':>6}")
    for name, figures in rows.items():
        gm = figures["gm_id"] / typical["gm_id"]
        resistance = figures["r_ohm"] / typical["r_ohm"]
        capacitance = figures["c_f"] / typical["c_f"]
        print(f"{name:>13} {figures['vgs_v']:6.3f} {abs(figures['gm_id']):6.2f} {gm:6.3f} "
              f"{resistance:6.3f} {capacitance:6.3f} {gm / capacitance:6.3f} "
              f"{1 / (resistance * capacitance):6.3f}")


if __name__ == "__main__":
    steps = {"pr": pseudo_resistor, "gate": gate_lift, "well": well_leakage,
             "gm": shaper_spread}
    for step in sys.argv[1:] or steps:
        steps[step]()
