# Section current short with slow transistors and low passives

## What failed

At ss, 1.62 V, -40 C with low passives (a crossing outside CI, doc/crossings.rst) every section current fell short, so the LSB shrank. In the first cut the outer transitions of adc_ramp fell at ±65.0 mV, and after the bias nfets were widened from 4 to 16 um they still fell at ±70.4 mV. At the locked ss_cold corner they fell at ±73.1 mV.

## Cause

The nfet XMnsec that sinks the section-source diode current copied the reference diode XMnref, but its drain was vbp_sec, the gate of the pfet diode above it. That diode (pfet_01v8, w 8 um, l 4 um) needed 1.52 V of Vsg at 12 uA with slow transistors at -40 C, so vbp_sec sat near 0.11 V while the reference diode's drain was at 0.71 V. Just above its Vdsat the copy's current still fell steeply with Vds, and it sank 10.7% less than the reference. The 1:2 mirror gave back 2.3% because its outputs sit higher than its input.

## Fix

- Every nfet copy of ibias (XMnsec, XMnbuf) and the reference itself are self-cascoded pairs: the lower device (w 16 l 2) under one four times as wide (w 64 l 2), gates together. The lower device of the reference works at 60 to 90 mV, and so does the lower device of each copy whatever its output does, as long as the upper one stays saturated (vbp_sec above about 0.2 V).
- The section-source diode, every section source and the preamplifier tail copy became pfet_01v8_lvt at the same size. The diode then needs 1.08 V at ss and -40 C, so vbp_sec sits at 0.54 V at the worst crossing, and 0.88 V at tt.
- The section current at tt rose from 19.7 to 20.45 uA (ratio to twice ibias 1.021 to 1.024 against 0.986 to 0.989), so Ru went from 585 to 564 Ohm to keep Ru I at 12.5 mV times Af.

buffer_dc prints the ratio of each section's current (both mirror outputs) to twice ibias at zero input and the drift of the worst of the fourteen sections from its tt ratio (section_current_drift_pct), which the project row section_current_drift holds at 2% at every locked corner. The tt ratios, one for each unit count, are written in the bench.

## Figures

buffer_dc on the schematic, before the fix at commit a6cb772 with the drift print added (its tt ratios 0.98914 to 0.98557), and after it (tt ratios 1.0243 to 1.0206). The crossings come from `make crossings`, the locked corners from `signoff sim signoff/pecwin.toml buffer_dc`.

| Corner | Lowest ratio before | Drift before | Lowest ratio after | Drift after |
|---|---|---|---|---|
| tt | 0.9856 | 0.00% | 1.0206 | 0.00% |
| ss_cold | 0.9408 | 4.54% | 1.0139 | 0.66% |
| ss_hot | 0.9793 | 0.63% | 1.0144 | 0.63% |
| ff_cold | 0.9923 | 0.68% | 1.0277 | 0.72% |
| ff_hot_low | 0.9683 | 1.75% | 1.0103 | 1.01% |
| ff_hot_high | 0.9787 | 0.70% | 1.0157 | 0.48% |
| tt_hot_high | 0.9792 | 0.65% | 1.0151 | 0.54% |
| tt_high | 0.9890 | 0.37% | 1.0230 | 0.25% |
| ss_cold_low | 0.9085 | 7.84% | 1.0084 | 1.21% |
| ss_hot_low | 0.9668 | 1.95% | 1.0088 | 1.20% |

What remains is mostly the 1:2 mirror, whose outputs sit 0.2 to 0.55 V above its input depending on the corner, and the pfet copy of the diode, within 0.6%.

The outer transitions of adc_ramp before the fix, extracted front end, 200 MS/s: ±73.1 mV at ss_cold and ±70.4 mV at the ss, -40 C, low-passives crossing (the ramp reads them to one 2.7 mV step).

After the fix the outer transitions at ss_cold moved back to ±75.0 mV (adc_ramp at 9 conversions an LSB, 2.8 mV of ramp a conversion, `signoff sim signoff/pecwin.toml adc_ramp --corner ss_cold --at conversions_per_lsb=9` at commit b010b89), and at the low-passives crossing to ±75.8 mV (`make crossings` at commit 0c21231, doc/crossings.rst).
