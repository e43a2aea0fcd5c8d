# Front-end bandwidth on the extracted core

## What failed

The first extraction of the drawn core missed the bandwidth row. With the first-cut sizes, frontend_ac on the extracted netlist read 298 MHz at tt and 247.6 MHz at ss_hot, against 451 and 370 MHz on the schematic with its wire estimates. After the sections were resized for matching (doc/notes/section_matching.md), the extracted core passed, but only just, and the follower set the limit:

| Extracted core | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| -1 dB bandwidth, worst node | 379 MHz | 351 MHz | 292 MHz | 504 MHz |
| fp -1 dB | 375 MHz | 338 MHz | 282 MHz | 533 MHz |
| g, lowest to highest node | 0.38 to 0.48 | 0.48 to 0.60 | 0.50 to 0.60 | 0.27 to 0.36 |

A larger Ck did not help. At 1.9 times its area the bandwidth at ss_hot rose only to 303 MHz while the peaking reached 1.07 dB.

## Cause

The layout carries more capacitance than the schematic estimated, and most of it sits on nodes that were not estimated at all:

- fp and fn carry 106 fF of wiring against the 45 fF of Cw_fp and Cw_well, most of it in the finger metal of the follower and its load and in the two buses along the row.
- Each section node carries 8.5 fF inside the core, about half of it to vssa, on the route from the strips down to the mirror row.
- Each mirror input carries about 10 fF, mostly to the vssa shields on either side of its route.

We put these as capacitors on the first-cut schematic at tt. fp alone took the bandwidth from 472 to 423 MHz, the section nodes took it further to 324 MHz, and the mirror inputs to 314 MHz. The section-node load raises C01, so it both slows each section and lowers g, and it also loads the follower through the strips. The follower then sees most of C01 of its seven sections above the mirror pole, and with only about 170 uA left after the sections it could not drive the larger load.

## Fix

- The follower load current was raised by a third. XMpbuf in pecwin_bias went from w 4.8 to w 3.6, so each load runs at 44 times the bias diode. The sections still take about 140 uA of each load, so the follower current rises by about 60%. fp at ss_cold goes from 1.322 to 1.346 V and the load keeps 0.145 V above Vdsat there (buffer_dc). Power at tt rises from 2.25 to 2.55 mW (adc_ramp).
- Ck went from 2.1 to 2.3 um a side, which puts g at 0.60 to 0.73 at the cap-high corners on the extracted core, against the 0.85 that the plan allows there.

The final sizes give, on the extracted core (frontend_ac, signoff/pecwin.toml):

| Extracted core | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| -1 dB bandwidth, worst node | 491 MHz | 456 MHz | 395 MHz | 628 MHz |
| Peaking, worst node | 0.61 dB | 0.70 dB | 0.69 dB | 0.56 dB |
| fp -1 dB | 510 MHz | 450 MHz | 389 MHz | 685 MHz |
| g, lowest to highest node | 0.49 to 0.59 | 0.60 to 0.73 | 0.62 to 0.73 | 0.36 to 0.46 |
| Without Ck | 339 MHz | 276 MHz | 264 MHz | 454 MHz |

The follower still sets the bandwidth, so the stretch ratio of bandwidth with Ck over without stays at 1.38 to 1.65.

## Reading g

frontend_ac reads g from two runs with one follower driven at a time, as Im(b) / Im(a) of the two transfers into each section node. At 1 MHz the extracted core read g of 0.18 to 0.27 on the negative half and 0.38 to 0.52 on the positive half at ss_cold, while the schematic read both halves alike. fp and fn couple 4.8 and 3.6 fF onto vbp_sec, and at low frequency the section source diode mirrors that current into all fourteen sources, which is as large as the Ck current. Removing the vbp_sec capacitors from the extracted netlist made the halves agree. Above a few MHz vbp_sec is held by the 3.6 pF of source gates on it, so g is now read at 20 MHz, where the two halves agree within 0.1 and the schematic reads within 2% of its 1 MHz figure.
