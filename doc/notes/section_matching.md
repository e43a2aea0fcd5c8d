# Section matching

## What failed

The section pairs of the first cut added too much threshold error. The section_mismatch bench builds about 1,500 sections in one mismatch draw (214 of each unit count, tops at the follower level of the corner) and reads the spread of each section's drop. On the first cut it read, referred to the input:

| Corner | Seed | Sigma, 1 unit | Sigma, 7 units | Worst pair | Total with 4.79 mV |
|---|---|---|---|---|---|
| ss_cold | 1 | 1.09 mV | 4.25 mV | 4.71 mV (comparator 0) | 6.72 mV |
| ss_cold | 2 | 1.12 mV | 4.33 mV | 4.89 mV (comparator 1) | 6.84 mV |
| ss_hot | 1 | 0.86 mV | 3.27 mV | 3.65 mV (comparator 0) | 6.02 mV |
| ss_hot | 2 | 0.88 mV | 3.34 mV | 3.77 mV (comparator 1) | 6.10 mV |

The unit sigmas are read at the section node and the pairs are divided by Af of the same run (0.931 at ss_cold, 0.926 at ss_hot). The total adds the 4.79 mV comparator offset (comparator_offset, 40 samples, ss_cold). At ss_cold every comparator exceeded the 6.2 mV that the yield budget allows, which leaves 3.94 mV for a section pair. The section current error e was 4.6 to 5.9% of the drop.

## Cause

We split e between the three device groups. Each run repeats the ss_cold draw of seed 1 on a copy of the section in which one group has its mismatch scaled as for sixteen times the area (the PDK's `mult` instance parameter, which enters only the mismatch terms, so the operating point does not move). The draws are identical from run to run, so the difference of variances gives the share of that group with little noise.

| Units | Drop | Mirror | PMOS source | Resistor |
|---|---|---|---|---|
| 1 | 19.9 mV | 4.8% (77%) | 1.0% (3%) | 2.4% (19%) |
| 4 | 53.4 mV | 5.3% (95%) | 0.4% (1%) | 1.1% (4%) |
| 7 | 86.0 mV | 4.8% (93%) | 1.2% (6%) | 0.8% (3%) |

Each entry is the relative sigma of the section current due to that group, with its share of the variance in parentheses. Over all seven unit counts the mirror averaged 5.0% and the source 1.05%. The mirror ran at gm/I of 18 (w 5 l 0.7, 3.5 um2 a unit, 5 uA in), where a 2 mV threshold spread becomes about 5% of ratio error. The resistor matters only for the narrow sections, through its heads.

## Fix

The mirror had to come down by half, and its pole had to stay. We doubled the section current and lowered its gm/I.

- The section source is now a 1:1 copy of the bias diode (w 8 l 4, 10 uA), so the bias tree is unchanged and the preamplifier tail diode, which mirrors the same diode, keeps its 10 uA. The larger area also brings the source error from 1.05 to 0.76%.
- Each mirror unit is w 2.5 l 1.5 (3.75 um2), at gm/I of 8.8 at tt and about 10 at ss_cold. Its gm (86 uS at tt) is close to the first cut's 90 uS, so the mirror-input pole moved only from 0.75 to 0.86 ns at tt.
- Ru is 585 Ohm, so that Ru I stays 12.5 mV times Af with the 19.7 uA the mirror now sinks at tt. The strips are 1.41 um wide, which keeps the one-unit strip at 1.02 um and its head spread small.
- Each follower load went from 24 to 32 fingers (235 to 311 uA at tt), so the follower keeps about 170 uA after the seven sections take their 138 uA.

The same split on the new section, ss_cold, seed 1:

| Units | Drop | Mirror | PMOS source | Resistor |
|---|---|---|---|---|
| 1 | 19.3 mV | 2.5% (64%) | 0.8% (6%) | 1.7% (30%) |
| 4 | 52.0 mV | 2.7% (90%) | 0.4% (2%) | 0.7% (6%) |
| 7 | 84.3 mV | 2.5% (87%) | 0.8% (10%) | 0.5% (4%) |

The mirror averaged 2.55% over the seven counts, 0.51 times its first value.

## Results

section_mismatch on the schematic, 214 copies of each unit count, seeds 1 and 2:

| Corner | Seed | Af | Sigma, 1 unit | Sigma, 7 units | Worst pair | Total with 4.79 mV |
|---|---|---|---|---|---|---|
| ss_cold | 1 | 0.924 | 0.60 mV | 2.20 mV | 2.47 mV (comparator 0) | 5.39 mV |
| ss_cold | 2 | 0.924 | 0.61 mV | 2.24 mV | 2.55 mV (comparator 1) | 5.43 mV |
| ss_hot | 1 | 0.919 | 0.50 mV | 1.76 mV | 1.99 mV (comparator 0) | 5.19 mV |
| ss_hot | 2 | 0.919 | 0.51 mV | 1.80 mV | 2.06 mV (comparator 1) | 5.21 mV |

The comparator_offset bench read 4.81 mV on the new section (40 samples, ss_cold), which makes the worst total 5.45 mV. The project row section_pair_sigma holds worst_pair_mv at 3.94 mV at ss_cold and ss_hot.

The other rows on the schematic, before and after:

| Figure | First cut | Now |
|---|---|---|
| Power at tt (adc_ramp) | 1.85 mW | 2.25 mW |
| Worst -1 dB bandwidth (frontend_ac) | 370 MHz, ss_hot | 449 MHz, ss_hot |
| Worst peaking (frontend_ac) | 0.74 dB | 0.76 dB, ss_cold |
| Bandwidth with Ck over without (frontend_ac) | 2.30 to 2.58 | 1.47 to 1.73 |
| g at tt, ss_cold, ss_hot, ff_cold | 0.55, 0.68, 0.71, 0.40 | 0.59, 0.72, 0.77, 0.42 |
| tm/ts at tt, ss_cold, ss_hot, ff_cold | 3.0, 2.8, 3.5, 2.6 | 7.6, 6.7, 8.3, 6.8 |
| Decision at ss_cold, ss_hot (comparator_delay) | 0.60, 0.64 ns | 0.61, 0.64 ns |
| fp at ss_cold, load margin (buffer_dc) | 1.317 V, 0.184 V | 1.322 V, 0.180 V |
| Lowest section node at ss_hot (buffer_dc) | 0.859 V | 0.866 V |

Ck went from 2.17 to 2.1 um a side. Peaking rises quickly with Ck here (0.71, 0.76 and 0.97 dB at ss_cold for 2.05, 2.1 and 2.3 um), while the bandwidth hardly moves (544 to 550 MHz), because the followers now set it (fp reaches 578 MHz at tt and 433 MHz at ss_hot). The smaller side leaves about 0.25 dB for the extracted core.

Halving Ru halved ts, so the front end without Ck now reaches 292 MHz at ss_hot, and the bandwidth ratio, a stretch row, falls below 2 at every corner. A ratio of 2 would need the follower to reach about 760 MHz at tt. The ck_same_phase fault still fails the bandwidth row (208 MHz at ss_hot, 221 MHz at ss_cold), but it passes at tt (281 MHz) and ff_cold.

g and tm/ts come from AC runs of the front end with its comparators, one follower driven at a time. g and ts are taken at 2 MHz on sn0, and tm from the phase of the mirror input of sn0 against fp at 100 MHz. The same runs on the first cut gave its recorded figures.

## After extraction

The figures above come from the schematic with the first wire estimates. On the drawn core the follower set the bandwidth and g came out lower, so the follower current was raised and Ck went to 2.3 um (doc/notes/frontend_extracted_bandwidth.md). g is now read at 20 MHz. The section sizes did not change, and the final section_mismatch runs read a worst pair of 2.57 mV at ss_cold and 2.07 mV at ss_hot.
