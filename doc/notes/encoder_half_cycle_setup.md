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

Not made. The register scheme and the 1.5-cycle latency are part of the architecture, and the whole-converter bench reads the code half a period after each rising edge. Candidates:

- Register the code and flags on the falling edge, a full period after the capture. The same flow on a copy with only that change gave -0.34 ns of setup slack at the slow corner and 0.32 ns of hold slack, so the logic still needs a faster mapping. The outputs then change at the instant that `adc_ramp` reads them, and a consumer on the rising edge keeps half a period.
- Add a pipeline stage, which adds one clock cycle of latency.

`encoder_setup_slack` stays in `signoff/pending` with its figure until one of them is chosen.
