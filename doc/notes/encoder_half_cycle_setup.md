# Encoder setup slack at the slow Liberty corner

## What failed

The encoder went through the stock OpenROAD flow (`encoder_flow`, `flow/config.mk`) at 200 MHz with a 5% derate and 0.1 ns of clock uncertainty. It routes with no violation and meets hold at both corners, but the setup slack at the slow corner is -2.85 ns.

| Corner | Liberty | Setup slack | Hold slack |
|---|---|---|---|
| slow | ss, -40 C, 1.60 V | -2.85 ns | 1.00 ns |
| fast | ff, -40 C, 1.95 V | 0.59 ns | 0.28 ns |

Every failing endpoint is an output register (`code`, `over`, `under`) on a path from the thermometer registers.

## Cause

The thermometer is captured on the falling edge and the code is registered on the next rising edge, so the majority filter and the ones count get half a period (2.5 ns). At ss, -40 C and 1.60 V the kit's cells take about twice their delay at tt. The worst path spends 0.81 ns in the clock-to-output of `dfrtn_1`, 3.93 ns in six cells (two of them `maj3`, one `or3_4`, each near 1 ns) and 0.37 ns in setup, and the falling edge reaches its registers 0.17 ns later than the rising edge. Only 2.5 ns are available. The inputs and outputs are not involved, and the thermometer input path (1.7 ns after the rising edge, captured on the falling edge) has positive slack.

Synthesis cannot close this alone. A Yosys run outside the flow, mapped for speed against the slow Liberty, still left -1.9 ns on the same path before placement. Mapping the ones count to the kit's full adders was worse (-3.06 ns after routing), so the flow leaves the count to ABC as plain gates (`ADDER_MAP_FILE` empty).

## Fix

Two changes together close it, each of which alone does not:

- The ones count was replaced by a transition encoder. Each place where a corrected bit is set and the bit above it clear names a code, and those codes are OR-ed into the three binary bits, two gates behind the majority. On every word that the majority leaves as a thermometer (all words with single bubbles) it gives the ones count. A word that keeps two steps after the majority, which needs two comparators out of order by more than an LSB, gives the OR of both codes (0101010 reads 7, where the count read 3). The encoder bench checks this against its own reference and hand-worked words.
- The code and flags are registered on the falling edge one period after the capture, so the encoding has a whole period. The code is still registered 1.5 periods after its sampling edge. The outputs now change on the falling edge, so the controller takes them on the next rising edge, and the flow constrains them with 0.5 ns of output delay against that edge. adc_ramp reads each code two periods after its sampling edge.

encoder_flow (`signoff sim signoff/pecwin.toml encoder_flow --corner tt`) then reads:

| Corner | Liberty | Setup slack | Hold slack |
|---|---|---|---|
| slow | ss, -40 C, 1.60 V | 0.21 ns | 1.08 ns |
| fast | ff, -40 C, 1.95 V | 0.58 ns | 0.25 ns |

The worst setup path is now the output path from the falling-edge `over` register to its port. Route violations are 0. encoder_bench reads 0 failures and 0 unknown outputs in 4297 conversions, and adc_ramp keeps 8 codes in order at tt and ff_cold (2.55 and 3.27 mW).
