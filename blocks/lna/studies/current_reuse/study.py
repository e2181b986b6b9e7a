#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# study.py             current-reuse against NMOS-only input noise
# ----------------------------------------------------------------------------

import argparse
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

HERE = Path(__file__).resolve().parent
LNA = HERE.parent.parent
sys.path.insert(0, str(LNA))

import tables  # noqa: E402

RUNS = LNA.parent.parent / "build" / "current_reuse"
CURRENT = 2e-6
FREQUENCY = 1e6
OUTPUT_LEVEL = 0.6
TOLERANCE = 0.10


@dataclass(frozen=True)
class Variant:
    name: str
    nmos: str
    pmos: str
    nmos_size: tuple
    pmos_size: tuple
    nmos_gate: float
    pmos_gate: float


# ---- variants ----------------------------------------------------------------
# sizes are (W um, L um, fingers), every finger 10 um wide
VARIANTS = (
    Variant("hv_plan", "sg13_hv_nmos", "sg13_hv_pmos",
            (80, 5, 8), (80, 5, 8), 0.72, 0.3),
    Variant("hv_wide_p", "sg13_hv_nmos", "sg13_hv_pmos",
            (80, 5, 8), (200, 2, 20), 0.72, 0.3),
    Variant("lv", "sg13_lv_nmos", "sg13_lv_pmos",
            (80, 5, 8), (80, 5, 8), 0.3, 0.65),
)
CORNERS = ("tt", "ss_hot_low", "ff_cold_high")
OP_PARAMETERS = ("gm", "ids", "sid", "sfl", "lp_ef", "vds", "vdss")


# ---- deck --------------------------------------------------------------------

def deck(variant, corner):
    library = tables.DEVICES[variant.nmos][0]
    section, temperature, supply = tables.CORNERS[corner]
    wn, ln, fn = variant.nmos_size
    wp, lp, fp = variant.pmos_size
    nmos = f"{variant.nmos} w={wn}u l={ln}u ng={fn} m=1"
    pmos = f"{variant.pmos} w={wp}u l={lp}u ng={fp} m=1"
    current = f"{CURRENT * 1e6:g}u"
    probes = " ".join(f"@n.{device}.n{model}[{parameter}]"
                      for device, model in (("xna", variant.nmos),
                                            ("xnb", variant.nmos),
                                            ("xpb", variant.pmos))
                      for parameter in OP_PARAMETERS)
    return f"""current-reuse half circuits, {variant.name} {corner}
.lib {library} {section}
.temp {temperature}
vdd vdd 0 {supply}

* NMOS-only half circuit
* Each tail is an ideal source with 1 F across it, so the source node is an
* AC ground and the drain current is read through the held output.
vina    ina   0    dc 0 ac 1
vbna    gna   ina  dc {variant.nmos_gate}
xna     outa  gna  sna  0    {nmos}
itna    sna   0    {current}
ctna    sna   0    1
vouta   outa  0    {OUTPUT_LEVEL}
hsensea pa    0    vouta 1

* current-reuse half circuit, PMOS gate on the same input
vinb    inb   0    dc 0 ac 1
vbnb    gnb   inb  dc {variant.nmos_gate}
vbpb    gpb   inb  dc {variant.pmos_gate}
xnb     outb  gnb  snb  0    {nmos}
itnb    snb   0    {current}
ctnb    snb   0    1
xpb     outb  gpb  spb  spb  {pmos}
itpb    vdd   spb  {current}
ctpb    spb   0    1
voutb   outb  0    {OUTPUT_LEVEL}
hsenseb pb    0    voutb 1

.control
set num_threads=1
op
print {probes}
echo stage nmos_only
noise v(pa) vina lin 1 {FREQUENCY:g} {FREQUENCY:g}
print inoise_spectrum onoise_spectrum
echo stage current_reuse
noise v(pb) vinb lin 1 {FREQUENCY:g} {FREQUENCY:g}
print inoise_spectrum onoise_spectrum
quit
.endc
.end
"""


# ---- simulation --------------------------------------------------------------

VALUE_LINE = re.compile(r"^(\S+) = (\S+)$")


def simulate(variant, corner, runs):
    log = tables.run_ngspice(deck(variant, corner),
                             runs / f"{variant.name}_{corner}", "half_circuits")
    values = {}
    stage = "op"
    for line in log.splitlines():
        line = line.strip()
        if line.startswith("stage "):
            stage = line.split()[1]
            continue
        match = VALUE_LINE.match(line)
        if match:
            name, value = match.groups()
            values[(stage, name)] = float(value)

    wanted = [("op", f"@n.{device}.n{model}[{parameter}]")
              for device, model in (("xna", variant.nmos), ("xnb", variant.nmos),
                                    ("xpb", variant.pmos))
              for parameter in OP_PARAMETERS]
    wanted += [(stage, name) for stage in ("nmos_only", "current_reuse")
               for name in ("inoise_spectrum", "onoise_spectrum")]
    missing = [key for key in wanted if key not in values]
    if missing:
        raise tables.TableError(f"{variant.name} {corner}: no value for {missing}")

    def device(name, model):
        return {parameter: values[("op", f"@n.{name}.n{model}[{parameter}]")]
                for parameter in OP_PARAMETERS}

    return {
        "nmos_only": device("xna", variant.nmos),
        "nmos": device("xnb", variant.nmos),
        "pmos": device("xpb", variant.pmos),
        "density_nmos_only": values[("nmos_only", "inoise_spectrum")],
        "density_reuse": values[("current_reuse", "inoise_spectrum")],
    }


# ---- hand value --------------------------------------------------------------

def table_point(model, size, corner):
    width, length, _ = size
    table = tables.load(model, corner)
    return tables.at_density(table, length, CURRENT / width)


def hand_ratio(gm_n, gm_p, gamma_n, gamma_p):
    """Input-referred PSD of the current-reuse stage over the NMOS-only one.

    The drain noise currents of both devices add at the shared output and
    the input reaches both gates, so S_reuse = 4kT (gamma_n gm_n +
    gamma_p gm_p) / (gm_n + gm_p)^2 against S_nmos = 4kT gamma_n / gm_n.
    """
    return ((gamma_n * gm_n + gamma_p * gm_p) * gm_n
            / (gamma_n * (gm_n + gm_p) ** 2))


def flicker_share(device):
    return device["sfl"] / FREQUENCY ** device["lp_ef"] / device["sid"]


def evaluate(variant, corner, runs):
    result = simulate(variant, corner, runs)

    # hand value from the device tables at the same density, length and corner
    nmos = table_point(variant.nmos, variant.nmos_size, corner)
    pmos = table_point(variant.pmos, variant.pmos_size, corner)
    gm_n = nmos["gm_id"] * CURRENT
    gm_p = pmos["gm_id"] * CURRENT
    hand = hand_ratio(gm_n, gm_p, nmos["gamma"], pmos["gamma"])

    # the densities squared into PSDs before the ratio is taken
    simulated = (result["density_reuse"] / result["density_nmos_only"]) ** 2
    return {
        "variant": variant.name,
        "corner": corner,
        "gm_n": gm_n,
        "gm_p": gm_p,
        "gm_n_op": result["nmos"]["gm"],
        "gm_p_op": result["pmos"]["gm"],
        "gamma_n": nmos["gamma"],
        "gamma_p": pmos["gamma"],
        "density_nmos_only": result["density_nmos_only"],
        "density_reuse": result["density_reuse"],
        "simulated": simulated,
        "hand": hand,
        "equal_gamma": gm_n / (gm_n + gm_p),
        "error": simulated / hand - 1,
        "flicker": max(flicker_share(result[name])
                       for name in ("nmos_only", "nmos", "pmos")),
        "saturated": all(abs(result[name]["vds"]) > abs(result[name]["vdss"])
                         for name in ("nmos_only", "nmos", "pmos")),
    }


def study(runs=RUNS, jobs=tables.MAX_JOBS):
    cases = [(variant, corner) for variant in VARIANTS for corner in CORNERS]
    with ThreadPoolExecutor(max_workers=min(jobs, tables.MAX_JOBS)) as pool:
        futures = [pool.submit(evaluate, variant, corner, runs)
                   for variant, corner in cases]
        return [future.result() for future in futures]


def agrees(row):
    return abs(row["error"]) <= TOLERANCE and row["saturated"]


# ---- report ------------------------------------------------------------------

def report(rows):
    print(f"{'variant':10} {'corner':12} {'gm_n':>6} {'gm_p':>6} {'op_n':>6} "
          f"{'op_p':>6} {'gam_n':>5} {'gam_p':>5} {'e_nmos':>6} {'e_reuse':>7} "
          f"{'sim':>6} {'hand':>6} {'gm_n/':>6} {'error':>6} {'flick':>6}")
    print(f"{'':10} {'':12} {'uS':>6} {'uS':>6} {'uS':>6} {'uS':>6} {'':>5} "
          f"{'':>5} {'nV/rHz':>6} {'nV/rHz':>7} {'PSD':>6} {'PSD':>6} "
          f"{'sum':>6} {'%':>6} {'%':>6}")
    for row in rows:
        print(f"{row['variant']:10} {row['corner']:12} {row['gm_n'] * 1e6:6.1f} "
              f"{row['gm_p'] * 1e6:6.1f} {row['gm_n_op'] * 1e6:6.1f} "
              f"{row['gm_p_op'] * 1e6:6.1f} {row['gamma_n']:5.2f} "
              f"{row['gamma_p']:5.2f} {row['density_nmos_only'] * 1e9:6.2f} "
              f"{row['density_reuse'] * 1e9:7.2f} {row['simulated']:6.3f} "
              f"{row['hand']:6.3f} {row['equal_gamma']:6.3f} "
              f"{row['error'] * 100:6.1f} {row['flicker'] * 100:6.2f}"
              + ("" if agrees(row) else "  MISS"))


def main(argv=None):
    parser = argparse.ArgumentParser(description="current-reuse noise study")
    parser.add_argument("--runs", type=Path, default=RUNS)
    arguments = parser.parse_args(argv)
    rows = study(arguments.runs)
    report(rows)
    misses = [row for row in rows if not agrees(row)]
    print(f"{len(rows) - len(misses)} of {len(rows)} within "
          f"{TOLERANCE * 100:.0f} % of the hand value")
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
