# Fitting the model's section response

## What failed

The model describes each section by H(s) = (1 + s (tm + g ts)) / ((1 + s tm)(1 + s ts)). The first fit took the section's responses to its own and to the opposite follower from 20 MHz to 3 GHz and solved them by linearised least squares. On the widest section it gave ts = 96 ps and tm = 37 ps, with the fitted response off by 35% of the DC gain, while the mirror-input pole of every section is near 1 ns.

## Cause

Above about 1 GHz the widest section no longer has two poles. The strips' own capacitance makes it a distributed line, and the opposite-phase coupling turns positive. The linearised rows weigh each point by its frequency, so these points set the fit.

## Fix

The fit now starts from the lowest frequency, where the own response is a0 (1 - s ts) and the opposite one is -a0 s g ts (1 - s (ts + tm)), and refines ln ts, ln tm, g and a0 by Gauss-Newton on the complex differential response. The band stops at 500 MHz, five times the Nyquist frequency. On the block runs at tt the worst misfit is then 0.5% of the DC gain (widest section), and tm comes out at 0.8 to 1.07 ns for every unit count.

| Units | ts | tm | g |
|---|---|---|---|
| 1 | 24.6 ps | 1065 ps | 0.947 |
| 4 | 74.0 ps | 969 ps | 0.841 |
| 7 | 134.5 ps | 793 ps | 0.766 |

These come from the schematic section with a comparator and the 8 fF wire behind it, driven by ideal followers at tt. The extracted core adds wiring to both nodes, which is why frontend_ac reads g of 0.49 to 0.59 there.
