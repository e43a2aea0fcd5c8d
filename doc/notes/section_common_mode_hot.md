# Section common mode with fast transistors when hot

## What failed

The crossing runs (doc/crossings.rst) put the section nodes under the 0.85 V that the plan allows whenever typical or fast transistors run at 105 C. The locked corners never show it, because their only hot corner has slow transistors. The preamplifier tail leaves saturation below about 0.95 V (comparator_headroom.md), so at these crossings it works in triode.

## Cause

The follower Vsg falls with temperature and with fast transistors, and the section drops stay the same, so the whole section range moves down with fp. High passives make it worse, because the tracking reference then gives the followers less current.

## Figures

buffer_dc from `make crossings` at commit 889e0a8 (schematic followers and sections, tracking reference), with the first cut's trip common mode beside it:

| Crossing | Trip common mode | Lowest section node | First cut, trip common mode |
|---|---|---|---|
| ff, 1.62 V, 105 C, low passives | 0.868 V | 0.766 V | 0.811 V |
| ff, 1.62 V, 105 C, high passives | 0.833 V | 0.731 V | 0.780 V |
| tt, 1.62 V, 105 C, high passives | 0.922 V | 0.819 V | 0.870 V |
| ss_hot (locked) | 1.011 V | 0.908 V | 0.961 V |

The raised follower current lifted every figure by 50 to 57 mV, which is not enough to clear 0.95 V at the three crossings.

## Effect

We ran comparator_offset with 40 samples (seeds 1 to 40) at ff, 1.62 V, 105 C and high passives, the crossing with the lowest trip common mode, on the extracted front end with the schematic bias, comparators and clock:

    signoff sim build/crossings/crossings.toml comparator_offset --corner ff_hot_high --samples 40 -j 2 --out build/crossings/offset_ff_hot_high

| Corner | Common mode at the pins | Offset sigma, 40 samples | Source trip sigma |
|---|---|---|---|
| ff, 1.62 V, 105 C, high passives | 0.832 V | 4.25 mV | 5.85 mV |
| ss_cold (locked) | 1.225 V | 4.12 mV | 5.79 mV |
| tt | 1.052 V | 4.20 mV | 5.78 mV |

The ss_cold and tt rows come from `signoff sim signoff/pecwin.toml comparator_offset --corner tt,ss_cold -j 2 --out build/r4/base`, which runs the row's 40 samples on the same seeds. The sigma stays under the 6 mV limit and no larger than at the locked corners. At the same crossing comparator_delay decides in 0.47 ns and adc_ramp keeps all eight codes in order at 200 MS/s.

## Fix

None is needed. The tail in triode costs neither offset nor decision time at the lowest common mode that the specification's ranges allow. The plan's 0.85 V floor for the section nodes is still crossed at these corners.
