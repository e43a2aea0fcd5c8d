# Section common mode with fast transistors when hot

## What failed

The crossing runs (doc/crossings.rst) put the section nodes well under the 0.85 V that the plan allows whenever typical or fast transistors run at 105 C. The locked corners never show it, because their only hot corner has slow transistors.

| Crossing | Trip common mode | Lowest section node |
|---|---|---|
| ff, 1.62 V, 105 C, low passives | 0.811 V | 0.709 V |
| ff, 1.62 V, 105 C, high passives | 0.780 V | 0.677 V |
| tt, 1.62 V, 105 C, high passives | 0.870 V | 0.768 V |
| ss_hot (locked) | 0.961 V | 0.859 V |

## Cause

The follower Vsg falls with temperature and with fast transistors, and the section drops stay the same, so the whole section range moves down with fp. High passives make it worse, because the tracking reference then gives the followers less current (8.3 uA of ibias against 11.1 uA with low passives at ff and 105 C). The preamplifier tail leaves saturation below about 0.95 V (comparator_headroom.md), so at these crossings it works well into triode.

## Effect

Nothing judged fails. comparator_delay decides in 0.46 ns at ff, 1.62 V, 105 C and high passives, adc_ramp keeps all eight codes in order there, and a nominal comparator_offset run trips at -0.41 mV at the pins. The offset spread at that common mode has not been run, and a tail in triode lowers the preamplifier gain, so the latch offset weighs more there.

## Fix

Not mended yet. The follower Vsg or the section drop must leave the trip common mode above 0.95 V at 105 C with fast transistors, or the tail must be given room at a lower common mode. The case is listed in signoff/pending as crossing_section_common_mode.
