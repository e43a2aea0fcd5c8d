# Stretch bandwidth ratio out of reach with matched sections

## What fails

The stretch row bandwidth_ratio_ck asks the front end with Ck for twice the -1 dB bandwidth of the same netlist without Ck. The first cut met it on its schematic (2.35, 2.58, 2.35 and 2.30 at tt, ss_cold, ss_hot and ff_cold). The final design reads 1.45, 1.65, 1.50 and 1.38 on the extracted core (frontend_ac).

## Cause

The cancellation only extends the bandwidth while the mirror-input pole tm is not much slower than the section pole ts. The sections were resized so that their current error meets the yield budget (section_matching.md). Ru was halved, which shortened ts, and the mirror went to gm/I near 9 with a large gate, which lengthened tm. tm/ts of the widest section went from 2.8 to 3.5 in the first cut to 6.7 to 8.3. With tm much slower than ts, H(s) above 1/(2 pi tm) reduces to (1 + g ts/tm) / (1 + s ts), so Ck adds only about g ts/tm of gain where the section pole rolls off. The follower then also sets a ceiling near its own -1 dB point (fp at 510 MHz at tt).

## Attempts

All on the extracted core at commit 94a7343 with `signoff sim signoff/pecwin.toml frontend_ac`, outside CI.

| Attempt | tt | ss_cold | ss_hot | Result |
|---|---|---|---|---|
| Final design, Ck 2.3 um a side | 1.45 (491 / 339 MHz), 0.61 dB | 1.65 (456 / 276 MHz), 0.70 dB | 1.50 (395 / 264 MHz), 0.69 dB | reference |
| Ck 1.3 times its area (`--at ck_scale=1.3`) | 1.50, 0.86 dB, g 0.67 to 0.79 | 1.71, 0.99 dB, g 0.81 to 0.96 | not run | peaking at the 1 dB limit at ss_cold, ratio still short |
| Ck 1.6 times its area (`--at ck_scale=1.6`) | 1.54, 1.09 dB | 1.72, 1.27 dB, g up to 1.19 | not run | peaking row broken, ratio still short |
| Follower load current doubled (XMpbuf w 2.4 um in place of 3.6 um, a copy) | 1.38 (616 / 445 MHz), 0.72 dB | not run | 1.45 (505 / 347 MHz), 0.78 dB | both bandwidths rise, so the ratio falls |

The first larger Ck on the first extraction (1.9 times, 303 MHz at ss_hot with 1.07 dB) is in frontend_extracted_bandwidth.md.

## Conclusion

A ratio of 2 needs tm back near 2.5 ts, which means about a third of today's mirror gate area at the same current. By the mismatch split in section_matching.md that raises the section current error by about 1.7 times, so the worst section pair goes from 2.57 mV to about 4.4 mV at ss_cold, above the 3.94 mV that the yield budget leaves beside the comparator offset. The row is a stretch row and gates nothing. It stays printed as unmet with its best figure (1.38 at ff_cold, 1.45 at tt, 1.65 at ss_cold).
