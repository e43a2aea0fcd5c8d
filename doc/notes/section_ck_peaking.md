# Ck sized by peaking at the cap-high corners

## What failed

A Ck of 2.4 x 2.4 um, which puts g = Ki Ck / C01 at 0.70 at tt, peaked 1.10 dB at ss_cold and 1.05 dB at ss_hot, over the 1 dB that the specification allows.

## Cause

The mirror sized for matching (3.5 um2 a unit at gm/I of 18) has a mirror-input pole tm of 0.77 ns at tt, while the widest section's pole ts is 0.25 ns. With tm/ts near 3 the response peaks at a lower g than planned. At the cap-high corners the MIM capacitance rises by about 22% (area and perimeter terms together) while C01 hardly moves, and the output Cgd, which acts against Ck, is fixed, so g rises from 0.55 at tt to 0.71.

## Fix

Ck was cut to 2.17 x 2.17 um. Peaking is now at most 0.75 dB at every corner and the bandwidth still exceeds the specification's 250 MHz by a wide margin.

| Corner | g | ts (ps) | tm (ps) | tm/ts |
|---|---|---|---|---|
| tt | 0.55 | 251 | 772 | 3.08 |
| ss_cold | 0.68 | 278 | 803 | 2.88 |
| ss_hot | 0.71 | 296 | 1060 | 3.59 |
| ff_cold | 0.40 | 211 | 574 | 2.73 |

g is taken at 2 MHz on sn0 from the two transfers into the section node, from its own follower and from the opposite one. ts is the low-frequency delay of the first, which counts Ki Cgd of the mirror output with C01, and tm comes from the admittance of the mirror input.

Two design budgets stay open:

- tm/ts is above 2.5 at every corner. A mirror of w 7 um and l 0.5 um brings it to 2.48 at tt, but its larger drains add to C01 and lower the bandwidth by 10%, and its gm/I of 20 costs matching.
- g is 0.40 at ff_cold, below 0.55. The cap spread of about 1.75 between ff_cold and ss_hot does not fit the window of 0.55 to 0.85, and we keep the upper end because it sets peaking.

These are first-cut figures. The sections were resized for matching since, and Ck is now sized on the extracted core, where frontend_ac reads g at 20 MHz (doc/notes/frontend_extracted_bandwidth.md).
