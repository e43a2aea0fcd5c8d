# Trim switches on the mirror input do not turn on at ss_cold

## What failed

The first trim put each Ck unit behind an nfet_01v8 switch on the mirror-input side, as the plan drew it (unit w 0.42 um, weight 2 w 0.84 um, both l 0.15 um, gates on ck_trim0 and ck_trim1). trim_search on the schematic at ss_cold read a mean g of 0.707, 0.720, 1.123 and 1.134 for codes 0 to 3 (`signoff sim signoff/pecwin.toml trim_search --corner tt,ss_hot,ff_cold,ss_cold --schematic`). The weight-1 unit added 0.013 where it should have added about 0.28, and the weight-2 unit added little more than its share.

## Cause

The mirror input sits at 0.79 V at tt and 0.82 to 0.85 V at ss and -40 C (w 2.5 l 1.5 at 10 uA, read from buffer_dc's operating point). A switch whose gate is at vdda then has 0.77 to 0.80 V of gate drive with its source 0.82 V above its body, and the body effect lifts its threshold to about that. One millivolt across each switch in an operating point at ss, -40 C, 1.62 V with the source at 0.85 V gave:

| Switch | On-resistance |
|---|---|
| nfet_01v8 w 0.42 l 0.15 | 26 MOhm |
| nfet_01v8 w 0.84 l 0.15 | 1.4 MOhm |
| nfet_01v8 w 2 l 0.15 | 395 kOhm |
| nfet_01v8_lvt w 0.42 l 0.15 | 514 kOhm |

The 80 ps budget for Ron Cu asks for about 20 kOhm. No nfet width reaches it, and a transmission gate does no better at 0.8 V from a 1.62 V supply.

## Fix

The switches moved to the opposite-phase side. Each unit keeps its top plate on the mirror input, and its bottom plate reaches fp or fn through a pfet_01v8_lvt (w 0.7 and 1.4 um, l 0.35 um, n-well on vdda). fp and fn lie between 0.85 V (ff, 105 C, high passives) and 1.4 V, so a gate at vssa gives at least 0.85 V of source-gate drive. The same operating point with the source at the follower level gave:

| Corner, source level | pfet_01v8_lvt w 1 l 0.35 | w 2 l 0.35 |
|---|---|---|
| ss, -40 C, 1.62 V, 1.30 V | 7.5 kOhm | 3.5 kOhm |
| tt, 27 C, 1.8 V, 1.10 V | 9.6 kOhm | 4.7 kOhm |
| ff, 105 C, 1.62 V, 0.85 V | 13.1 kOhm | 6.7 kOhm |
| ss, 105 C, 1.62 V, 1.00 V | 14.3 kOhm | 7.0 kOhm |

At w 0.7 um Ron Cu is at most 65 ps with the cap-high unit (3.46 fF). A pfet closes on a low gate, so each section inverts its two trim inputs with minimum inverters, and the ports stay active high. An open unit hangs its bottom plate on the switch junction, about 0.5 fF in series with the unit on the mirror input.

The same trim_search on the schematic at ss_cold then read 0.707, 0.992, 1.277 and 1.561, an even step of 0.285. The schematic holds no wiring inside the core, so its g runs about 40% above the drawn core's.
