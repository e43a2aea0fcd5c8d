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

- The ones count was replaced by a transition encoder. Each place where a corrected bit is set and the bit above it clear names a code, and those codes are OR-ed into the three binary bits, two gates behind the majority. On every word that the majority leaves as a thermometer (all words one bit from a thermometer, the end bits included) it gives the ones count. A word that keeps two steps after the majority gives the OR of both codes (0101010 reads 7, where the count read 3). The cheapest such word that an array can produce, 0101011 near +12.5 mV, needs comparator 2 high by 37.5 mV and comparator 5 low by 37.5 mV, two draws of 5.1 sigma each at the outer total of 7.3 mV.
- The code and flags are registered on the falling edge one period after the capture, so the encoding has a whole period. The code is registered 1.5 periods after its sampling edge and taken by the controller on the rising edge two periods after it, as before.

A review of the change found three more faults, now mended:

- The output delay was taken against the encoder's own clock, which pecwin_clock delays by 0.17 to 0.30 ns behind the clk pin of the IP. The SDC now gives the clock that source latency and measures the outputs against the clk pin. The ports are driven from the registers without port buffers.
- The first falling edge after reset loaded the outputs from the cleared capture register, so the controller took code 0 with under high for one conversion that no comparator made. A register (primed) now holds the outputs in their reset state until a real capture has been encoded, and the encoder bench checks every conversion whose capture met a low rst_n.
- The encoder bench read each code just after rising edge n + 2, the edge that the controller uses, so an encoder one period late passed. It now reads just before that edge.

adc_ramp releases rst_n 0.5 ns after a rising edge, clear of the falling edge that now clocks every register, and reads each code at rising edge n + 2. Its netlist has no clock tree and no port buffers, so it does not judge the output timing; encoder_flow does.

encoder_flow (`signoff sim signoff/pecwin.toml encoder_flow --corner tt`) then reads:

| Corner | Liberty | Setup slack | Hold slack |
|---|---|---|---|
| slow | ss, -40 C, 1.60 V | 0.10 ns | 0.80 ns |
| fast | ff, -40 C, 1.95 V | 0.46 ns | 0.18 ns |

The worst setup path is the thermometer input into its capture register. Route violations are 0. encoder_bench reads 0 failures and 0 unknown outputs in 4297 conversions.
