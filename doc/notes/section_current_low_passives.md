# Section current short with slow transistors and low passives

## What failed

At ss, 1.62 V, -40 C with low passives (a crossing outside CI, doc/crossings.rst) the LSB falls to about 21.7 mV. adc_ramp puts the outer transitions at -65.0 and +65.0 mV, and comparator_delay finds comparator 0 tripping at -65.9 mV at the source, against -75.8 mV at tt.

## Cause

The tracking reference gives 12.2 uA there, and the section-source diode in pecwin_bias (XMpsec, w 8 um, l 4 um) drops 1.49 V, so vbp_sec sits at 0.13 V. The NMOS copy that sinks the diode current (XMnsec, w 4 um, l 2 um) then leaves saturation. An operating point by hand reads:

| Corner | ibias | vbp_sec | Section source | Short of half ibias | One unit drop |
|---|---|---|---|---|---|
| tt | 10.0 uA | 0.388 V | 5.15 uA | 3% over | 11.5 mV |
| ss_cold (locked) | 9.10 uA | 0.160 V | 4.45 uA | 2.2% | 11.1 mV |
| ss, 1.62 V, -40 C, low passives | 12.2 uA | 0.127 V | 5.38 uA | 11.5% | 10.0 mV |

## Fix

Not mended yet. The diode must leave XMnsec more than its saturation voltage at ss, -40 C and 1.62 V with the largest reference current, for example with a wider or shorter XMpsec. The case is listed in signoff/pending as crossing_section_current.
