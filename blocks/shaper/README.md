# shaper, spike-band shaper

## 1. Design

The shaper is a fully differential gm-C band-pass from 300 Hz to 6 kHz that follows the amplifier. Its passband gain is 12 dB or 24 dB, selected by `gsel`. The transconductors are source-degenerated pairs biased from the same `ibias` scheme as the amplifier, and the capacitors are MIM arrays. The corner frequencies are tuned on chip. Every row of the locked `shaper` specification is a stretch row, and the cell must be clean in DRC and LVS.

The block is not built yet.

## 2. Pins

The pins are listed below. The tuning input is named with the tuning circuit.

| pin | direction | function |
|---|---|---|
| `inp`, `inn` | input | from the amplifier outputs `outp`, `outn` |
| `outp`, `outn` | output | band-passed differential output |
| `gsel` | input | gain select, low for 12 dB and high for 24 dB |
| tuning | input | trim code or loop control that sets gm/C |
| `ibias` | input | reference current, sunk from the block |
| `vdd`, `vss` | supply | 1.2 V +-10 % and ground |

## 3. Input range

The input range equals the amplifier's output swing and common mode, which is +-150 mV on each side around about 0.72 V, or 600 mVpp differential. The 5 mVpp LFP that the amplifier must pass arrives here as 500 mVpp at 10 Hz, with the spikes on top of it. The first transconductor sees both before any filtering.

A weak-inversion pair degenerated to stay within 1 dB up to 100 mV keeps only 0.19 of its gm at the 250 mV LFP peak (hand calculation), so spikes near the LFP peaks are lost. Holding 1 dB over the full 300 mV differential peak takes a degeneration drop of about 0.37 V, which leaves 0.15 of the bare pair's gm at the same current. Filtering the LFP before the first transconductor is the other way to meet the range.

An `lfp` bench drives 500 mVpp differential at 10 Hz plus a 1 kHz tone of 5 mVpp at the amplifier's output common mode. The gain of the 1 kHz tone must meet the gain rows in every part of the 10 Hz cycle, at both gain steps. A first-order 300 Hz corner passes the 10 Hz tone attenuated 30 times, so about 260 mVpp of it reaches the output at the 24 dB step, and the output must carry it.

## 4. Frequency tuning

A fixed gm-C sizing cannot hold the corners within 15 %. At a fixed bias current, gm/C moves from 0.76 to 1.22 times nominal over the specification's corners and from 0.75 to 1.22 with the crossings of passives against transistors (deck `blocks/lna/studies/second_review/gm_spread.sp`). That spread of 1.6 to 1 exceeds the 1.35 to 1 window. Corners set by rppd and MIM spread 1.50 to 1 and do not fit either.

Tuning is therefore part of the design from the start. It covers at least 0.75 to 1.35 times nominal gm/C, which brings every simulated corner and crossing back to nominal (0.82 to 1.33 needed). The trim code or the locked loop sets gm/C at every corner and temperature, and the `ac` bench runs with the tuning as it is set in operation at that corner.
