# Section current short with slow transistors and low passives

## What failed

At ss, 1.62 V, -40 C with low passives (a crossing outside CI, doc/crossings.rst) every section current falls short, so the LSB shrinks. In the first cut the outer transitions of adc_ramp fell at ±65.0 mV.

## Cause

The tracking reference gives its largest current there, 12.2 uA, and the section-source diode XMpsec (w 8 um, l 4 um) drops about 1.5 V, so vbp_sec sits near 0.11 V. The nfet XMnsec that sinks the diode current copies the reference diode XMnref. In the first cut (w 4 um, l 2 um) it left saturation at vbp_sec = 0.127 V and the section current was 11.5% short.

## What was done

XMnref, XMnsec and XMnbuf were widened to 16 um at l 2 um, which lowers the Vdsat of XMnsec to 0.087 V there. buffer_dc now prints sec_bias_margin_v, vbp_sec less that Vdsat. `make crossings` at commit 889e0a8 reads:

| Corner | sec_bias_v | sec_bias_margin_v | Outer transitions, adc_ramp | Source trip of comparator 0, comparator_delay |
|---|---|---|---|---|
| ss, 1.62 V, -40 C, low passives | 0.114 V | 0.028 V | -70.39, +70.44 mV | -70.28 mV |
| tt, 1.8 V, 27 C, high passives | 0.412 V | 0.315 V | -75.81, +75.86 mV | -75.94 mV |

buffer_dc is on the schematic, and adc_ramp and comparator_delay on the extracted front end with the schematic bias. The margin is positive, so XMnsec is saturated, but the section current is still short.

## Why it is still short

A transient operating point by hand (buffer_dc's schematic deck at zero input, 300 ns, read at the end) splits the loss along the bias chain. The section current is the two output units of sn0.

| Corner | ibias | XMnsec | XMnsec Vds (reference diode) | XMnsec Vdsat | Section current | Short of twice ibias | One unit at the section nodes |
|---|---|---|---|---|---|---|---|
| tt | 10.00 uA | 9.75 uA | 0.388 V (0.641 V) | 0.102 V | 19.71 uA | 1.4% | 11.52 mV |
| ss_cold (locked) | 9.11 uA | 8.40 uA | 0.158 V (0.692 V) | 0.077 V | 17.15 uA | 5.9% | 11.00 mV |
| ss, 1.62 V, -40 C, low passives | 12.17 uA | 10.86 uA | 0.114 V (0.707 V) | 0.087 V | 22.11 uA | 9.2% | 10.62 mV |

XMnsec is saturated but works 0.59 V below the drain of the reference diode, and just above its Vdsat its current still falls steeply with Vds, so it sinks 10.7% less than the reference. The section source then copies XMpsec within 0.5%, and the 1:2 mirror adds back 2.3% because its outputs sit higher than its input. The same loss, smaller, moves the locked ss_cold thresholds to ±73.1 mV in adc_ramp.

## Effect

The converter keeps all eight codes in order and no judged row fails. The thresholds shrink by 7 to 8% at this crossing (one LSB of about 23.5 mV) and by about 5% at ss_cold, where comparator 0 trips at -72.2 mV at the source against -75.9 mV at tt (comparator_offset, nominal, doc/crossings.rst under R4). This is a gain error of the LSB, not a DNL error.

## Fix

Not mended yet. XMnsec must sink the reference current at its own drain voltage, for example with the reference diode and XMnsec both cascoded, or with vbp_sec raised by a wider XMpsec and every section source widened alike. The case stays in signoff/pending as crossing_section_current.
