# Section common mode at ss_hot

## What failed

With the follower at l 0.35 um, the lowest section node (sp6 or sn0 at -150 mV of input) sat at 0.80 V at ss_hot and 0.83 V at tt. The section nodes must stay between 0.85 and 1.40 V at every corner to keep the preamplifier tail and the mirror output in saturation.

## Cause

Widening the follower for gm lowered its Vsg by about 60 mV, and the widest section drops another 90 mV below fp.

## Fix

The follower length was raised to 0.42 um, which adds about 65 mV of Vsg. buffer_dc now reads:

| Corner | fp high (V) | Load Vsd - Vdsat (V) | Section low (V) | Section high (V) |
|---|---|---|---|---|
| tt | 1.131 | 0.525 | 0.903 | 1.111 |
| ss_cold | 1.317 | 0.184 | 1.092 | 1.297 |
| ss_hot | 1.083 | 0.382 | 0.859 | 1.064 |
| ff_cold | 1.165 | 0.683 | 0.933 | 1.143 |

At ss_cold fp stays under 1.40 V and the load source keeps 0.18 V above Vdsat. A length of 0.5 um gave more section headroom but left the load source only 0.135 V and peaked 0.82 dB at ss_hot.
