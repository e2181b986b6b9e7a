# lna, neural recording amplifier

## 1. Design

The amplifier is a fully differential capacitive-feedback stage at 1.2 V with a midband gain of 100, set by the ratio of input to feedback MIM units of one size. A plain symmetric pseudo-resistor of eight series sg13_hv_pmos stages forms the DC path across each NMOS-path feedback capacitor, in two halves each referred to its own outer end (the output, and vgn, the replica of the gate level), and plain elements of two stages hold the PMOS gates at vbp. The plan's replica-current gate bias is not used, because the plain stack holds the high-pass row at every corner and crossing (0.37 Hz at the fast and hot crossing) and stays symmetric under the output swing (design review record, findings C2 and P1). The plan names sg13_lv_pmos devices here, but no thin-oxide element holds the pseudo-resistance budget at 85 C (design review record, finding D2). The OTA has a current-reuse first stage with thick-oxide NMOS and PMOS input pairs, a Miller-compensated second stage of two drivers on a shared tail, and common-mode feedback on both stages. Every bias current is mirrored from the reference at `ibias`. The NMOS gate level and the output common mode follow a replica of the input NMOS over a self-cascode drop, and the PMOS gate level `vbp` a replica of the input PMOS below vdd, so both first-stage tails keep about 150 mV (0.67 to 0.84 V at the NMOS gates, 0.24 to 0.58 V at the PMOS gates over the corners and crossings).

The OTA (`lna_ota.sch`) and the amplifier (`lna.sch`) are transistor schematics written by `schematic.py` and described in the amplifier datasheet. `layout.py` lays the OTA out from the GDS cells of its records and draws its lone devices as one-letter records (`make layouts`), and the OTA is signed off on its extracted netlist with `signoff/lna.toml`. The amplifier's layout is not drawn yet, so it is signed off on its schematic. The limits are the locked `lna` specification. The amplifier's rows hold on the schematic only: with the drawn pseudo-resistor cells (`lna_pr_no`, `lna_pr_ng`, `lna_pr_p`) taken from Magic's R/C extraction, the amplifier drifts off after its reset and loses its gain within a second at tt, because the unequal wiring capacitance of `lna_pr_ng` and `lna_pr_p` leaves unequal charge on the gate nodes at the release. The layout of these cells is mended with the amplifier's layout.

## 2. Pins

The pins are listed below.

| pin | direction | function |
|---|---|---|
| `inp`, `inn` | input | electrode inputs, AC-coupled |
| `outp`, `outn` | output | differential output, common mode near 0.72 V |
| `rst` | input | reset, active high, held 300 ms after power-up |
| `ibias` | input | reference current, 100 nA sunk from the block |
| `vdd`, `vss` | supply | 1.2 V +-10 % and ground |

## 3. Pseudo-resistors

A pseudo-resistor is accepted only when the amplifier holds the high-pass row at every corner and at every crossing of the specified ranges, ff 85 C included, and this must be shown on the schematic before layout starts. Holding it at the two extreme corners is not enough. A plain stack falls 142 to 155 times from tt 27 C to ff 85 C in simulation (deck `studies/second_review/pr_element.sp`), so a stack giving 0.2 Hz at tt gives 28 to 31 Hz there.

The crossings run the `ac`, `noise` and `lfp` benches as well as `op`. The `op` bench prints only supply current and gate shift and cannot show a high-pass miss. At a 30 Hz corner the 10 Hz gain is about 30 dB, and the in-band pseudo-resistor noise rises about three times.

A gate lifted above the channel by a replica-current loop raises the resistance, but with lv devices it levels off near 1 TOhm at 85 C, which is why the elements are thick-oxide devices. The thin-oxide gate current then flows into the amplifier's gate node. It shifts a floating gate-side node by 24 to 52 mV at ff 85 C and by 45 mV at tt in simulation (deck `studies/second_review/pr_gate.sp`). Any lifted-gate scheme must therefore carry the pseudo-resistor gate current in the gate-shift budget.

## 4. Wells and gate shift

Every pseudo-resistor well is tied to the element's low-impedance end, the amplifier output or a replica node. A well is never tied to a gate node or to an inner node between stages. The kit's sg13_lv_pmos has no well-to-substrate junction, so the extracted netlist shows no well current whatever the well is tied to.

The nearest well junction in the kit, the isolation box's NWell-to-substrate diode `ddnwpsub`, leaks 3.3 pA for a 100 um2 square at 85 C and 0.7 V reverse (area 9.9 fA/um2, perimeter 58 fA/um, deck `studies/second_review/well_leak.sp`). The gate-shift budget allows 10 fA through 1.93 TOhm. The budget therefore carries an estimated well leakage for each pseudo-resistor from these figures and the drawn well, and the `op` bench adds a `ddnwpsub` diode of the drawn size from each pseudo-resistor well net to `vss` so that `gate_shift_mv` sees it.

## 5. Noise figures

`irn_uvrms` stays integrated from 1 Hz to 10 kHz. NEF and PEF are computed from the output noise integrated over the whole band of the amplifier, up to the top of the AC sweep, divided by the midband gain, and from the -3 dB bandwidth of that same response. The input-referred spectrum is not integrated for them, because it rises outside the band. A 30 kHz bandwidth with 6 uVrms up to 10 kHz would otherwise print NEF 2.7 where the whole band gives 3.2.

## 6. Reset

The OTA is compensated for the amplifier's feedback factor of about 1/101 and peaks by 6 to 30 dB with 1 to 10 MOhm from its outputs to its NMOS gates (design review record, finding F1). While `rst` is high every pseudo-resistor gate net is pulled to vss, so each stage conducts (about 5 MOhm) and each element stays at tens of MOhm, the PMOS gates are tied to vbp, and the outputs are shorted to each other. The PMOS gates need a 20/0.5 um PMOS and a 1/0.45 um NMOS in an isolated p-well on vbp, because vbp falls to 0.24 V at ss 0 C and the PMOS alone is then off. The output short is a 4/0.45 um thick-oxide transmission gate. Without it a stimulation artifact leaves the outputs at the rails, where no element stage beside the low output has gate drive, and a reset cannot pull the amplifier back (design review record, findings A1 and A2). After the artifacts and common-mode steps of the amplifier datasheet, section 2.6, each gate node is back near its output within a millisecond and a 5 ms pulse recovers the amplifier. From gate nodes near vss, as after a start without the power-on reset, they charge at a limited rate, so a 1 ms pulse leaves the amplifier without gain at tt and a 5 ms pulse fails at fs, 1.08 V, 0 C. The reset must be held 300 ms from the supply ramp. No reset device has a diffusion on a gate node outside the well that holds that node.
