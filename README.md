# licmatch

licmatch draws matched analog devices for the IHP SG13G2 process once, in one place, for the analog platform group and the implant programmes it supports. A primitive (a differential pair, a mirror, a MIM array, a pseudo-resistor pair or a guard ring) is described by one parameter record. licmatch reads the record and draws the cell with klayout.db from its own device primitives, with dummies and a guard ring, and writes a SPICE subcircuit and an xschem symbol with identical pins. The neural recording front end (an AC-coupled amplifier, a gm-C spike-band shaper and the blocks of the next release) is built from these primitives.

Pairs and mirrors of thin- and thick-oxide MOS devices, rppd resistor pairs, MIM capacitor ratio arrays and pseudo-resistor pairs are drawn so far, in single rows or 2-D common-centroid maps, with substrate, n-well or isolated rings. The amplifier (`lna`) and its OTA are transistor schematics of these primitives, with a reset that also recovers the amplifier after a stimulation artifact. The OTA is laid out from the cells of its records (`make layouts`) and signed off on its extracted netlist, and the amplifier is signed off on its schematic. The `ring` kind (a guard ring on its own), the amplifier's layout and the other blocks are not built yet. What is not built yet is listed in `signoff/pending`, which CI prints.

## 1. Set-up and use

Two commands do all the set-up. They create a Python 3.11 environment in `build/venv` and install the package into it.

| command | what it does |
|---|---|
| `make` | installs the package, builds every record in `tests/cases/` and `blocks/lna/records/` into `build/`, netlists the OTA and amplifier schematics, lays out the OTA, checks every built cell and runs `signoff run` on each configuration |
| `make test` | installs the package and runs the tests with pytest |
| `make sizing` | rewrites the amplifier's records and schematic parameters from the device tables |
| `make schematics` | netlists `blocks/lna/lna_ota.sch` with xschem in batch mode into `build/spice/lna_ota.spice`, with the records' subcircuits appended |
| `make layouts` | lays out the OTA from its records' cells into `build/gds/lna_ota.gds` with `blocks/lna/layout.py`, and writes its floorplan figure |

`make symbols` copies the built xschem symbols into `symbols/`, where they are committed and compared with the built ones by sign-off. One record is built with `build/venv/bin/licmatch build RECORD -o build`.

## 2. Tools

The tools below must be on the machine. None of them is installed by the project.

| tool | use |
|---|---|
| `signoff` | the project's sign-off: DRC, LVS, extraction and the specification table |
| IHP SG13G2 0.3.0 under `$PDK_ROOT` | layer table, rule values, device models |
| KLayout 0.30, Magic, Netgen, ngspice 45 | called by `signoff` |
| xschem | netlists the OTA schematic with the kit's `xschemrc`; the tests netlist a symbol and the OTA |
| Python 3.11 | the package imports klayout.db and numpy and is tested with pytest; scipy, which the plan names, is not needed so far and is not installed |

Only a run of `signoff run` whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, so the design is not signed off.

## 3. Parameter records

A record is one TOML file named after its cell. The example below is a pair of NMOS devices in an ABBA row, two fingers a unit, with one dummy unit at each end and a substrate ring.

```toml
name       = "pair_n_abba_tail"
kind       = "pair"
device     = "sg13_lv_nmos"
w          = 2.0
l          = 0.5
fingers    = 2
multiplier = {A = 2, B = 2}
pattern    = "ABBA"
dummies    = 1
ring       = "substrate"
nets       = {A = {d = "outn", g = "inp"}, B = {d = "outp", g = "inn"}, s = "tail"}
```

The keys are listed below. Lengths are in micrometres on the 5 nm grid.

| key | meaning |
|---|---|
| `name` | cell name, unique across the library |
| `kind` | `pair`, `mirror`, `cap_array` or `pseudo_res` (`ring` is not built yet) |
| `device` | `sg13_lv_nmos`, `sg13_lv_pmos`, `sg13_hv_nmos`, `sg13_hv_pmos`, `rppd` (pairs) or `cap_cmim` (arrays) |
| `w`, `l` | width and length of one MOS unit (the kit's `w` and `l`), of one rppd unit, or of one MIM plate |
| `fingers` | gate fingers of one MOS unit (the kit's `ng`), or series segments of one rppd unit |
| `stages` | series devices in one pseudo-resistor element, default 2 |
| `multiplier` | units of each device letter |
| `pattern` | one row of letters, or a list of rows bottom to top, which must be common-centroid; `.` marks a dummy slot in a MIM array |
| `dummies` | dummy units at each end of every row, and dummy rows above and below a 2-D map, default 0 |
| `ring` | `substrate` (NMOS), `nwell` (PMOS), `isolated` (NMOS in a p-well over nBuLay, inside an NWell ring) or `none`, default `none` |
| `nets` | pin names of each letter's terminals (`d`, `g`, `s` for MOS, `a`, `b` for rppd, `t`, `b` for MIM, `a`, `b`, `g`, `w` for a pseudo-resistor), and `s` (the shared source), `g` (a mirror's gate), `t` (a MIM array's shared top plate), `body` and `iso` (the NWell ring of an isolated row) |

A mirror's gates share one net, `ref` by default, which is also the drain of its first letter, so the reference is diode-connected.

A record is refused before any view is written when a value is outside the kit's limits or the pattern cannot be drawn as asked. The message names the file, the key and the reason. A pattern whose letters do not share one centroid (`AABB`, and `ABAB` on its own) is refused. With an odd finger count neighbouring units share a drain, so only letters in pairs such as `ABBA` can be placed.

Units share their source diffusions. A dummy's diffusion next to the row keeps the net of the active terminal beside it, and its gate and other diffusions go to the body net. Without a ring the body is tied by a tap column at each end of the row, so every cell is clean in DRC and LVS on its own. Straps run on Metal2, one per net and row, and a Metal3 spine near the row centre joins the rows of a net and takes it to its pin at the cell edge. The rows of a 2-D map share one row pitch, so every unit sees the same rows above and below. With a ring, the dummies are tied by Metal1 stubs to the ring's sides, and the body pin is on the ring's Metal1.

## 4. Sign-off and CI

`signoff/primitives.toml` lists every record in `tests/cases/` and `blocks/lna/records/` as a cell and includes the locked `signoff/primitives.limits.toml`. `signoff/lna.toml` includes the locked `signoff/lna.limits.toml`, lists `lna_ota` with its layout and R/C extraction and `lna` with no layout yet, and holds the OTA's and the amplifier's benches, the two circuit faults, three layout faults on the OTA and the project's own rows (tail headroom, open-loop gain, the phase margin of each loop, the first-stage loop's range, the spread of the offset samples, the gate shift at DC and under the swing, the start-up gain and offset, the gain and output offset after an artifact and after common-mode steps, and the gain behind a 1 MOhm electrode). Until a layout exists each row is judged on the schematic as `ROW/schematic`, and the row itself stays open in `signoff/pending`. `signoff/lna_crossings.toml` adds the crossings of the specified ranges and is run outside CI with `signoff sim`. The limits files in `signoff/` are equal copies of the locked ones, taken with `rsync -rl --exclude pending ../shared/lock/ .`, and `signoff run` compares them. `.ci/run` creates `$HOME/.xschem`, runs `make test`, builds the views, runs `signoff run` whole on every configuration, fails when any of these fails, and prints `signoff/pending`.

The measured times of each CI step are given below. They were taken with `HOME=$(mktemp -d) CI=true bash .ci/run` on fresh clones, under `taskset -c 6,7` (commit 8318c9f) and `taskset -c 0-5` (commit 65cb95e, which differs only in documents and a deck comment), with the OTA on its extracted layout and the amplifier on its schematic. Each run passed 1641 tests with three listed misses (strict xfails of the gate-shift study and of two record cells' spine order, named in their tests) and none skipped, ended in SIGNOFF PASS for the primitives configuration (62 cells, 14 specification rows, 3 faults) and in SIGNOFF OPEN for `lna`, whose open rows are all on `signoff/pending`. The `lna` sign-off is 254 s over its budget of 30 minutes on two cores. Most of the `lna` time is the `lfp` bench at ss_hot_low (915 s in the two-core run, at the reltol of 1e-5 that the cold crossings need), the OTA benches on the extracted netlist of about 9,000 resistors, and the `recovery` bench (111 s at tt in the same run). The bench tests of `recovery` take most of the growth of `make test`.

| step | 6 cores (`taskset -c 0-5`) | 2 cores (`taskset -c 6,7`) | budget on 2 cores |
|---|---|---|---|
| `make test`, environment set-up and the PCell study included | 294 s | 296 s | 8 min |
| build of every view | 1 s | 1 s | 4 min |
| `make schematics` | 2 s | 1 s | |
| `make layouts` | 1 s | 2 s | |
| `make check` | 15 s | 15 s | |
| `signoff run signoff/primitives.toml` | 45 s | 66 s | 10 min |
| `signoff run signoff/lna.toml`, the OTA extracted and the amplifier on its schematic, with 40 mismatch samples, both circuit faults and three layout faults | 1036 s | 2054 s | 30 min |
| whole `.ci/run` | 1394 s | 2435 s | 60 min |

The largest MIM array, `cap_1to100` (169 units with its dummy ring), was also extracted alone with `parasitics = "rc"` under `signoff run --only pex`, in 1.5 s on 8 cores and 1.4 s on 2 cores. The amplifier's MIM count is about 1014 units with dummies (the amplifier sizing document, section 4), so its extraction is expected to take seconds, not the minutes the plan allowed for.

## 5. Layout of the repository

The folders are listed below.

| path | contents |
|---|---|
| `src/licmatch/` | record loader, kit data, one module for each kind with its drawing, device lines and checks (`mos.py`, `caps.py`, `resistors.py`, `pseudo.py`), the table from kind to module (`kinds.py`), the project's drawn dimensions (`dimensions.py`), rings, views, command line |
| `studies/` | the PCell equivalence study (`studies/pcell/study.py`) and the layer-by-layer XOR of two sets of built cells (`studies/xor_cells.py`) |
| `tests/cases/` | parameter records written by the project, and `refused/` for the refusal tests |
| `symbols/` | xschem symbols, written by `make symbols` |
| `signoff/` | configurations, locked limits copies, `pending` |
| `blocks/lna/`, `blocks/shaper/` | block descriptions, device tables, sizing, generated records, the OTA schematic and its writer, benches and studies |
| `doc/` | primitives datasheet, amplifier datasheet, amplifier sizing, design review record |
