# Comparator offset against input capacitance

## Design

The offset is set by the preamplifier input pair. The latch behind it adds its own offset divided by the preamplifier gain, and the load resistors add a fraction of a millivolt. With nfet_01v8 we measured a threshold mismatch of 3.4 to 4.4 mV um, depending on the size bin, from 100 to 200 diodes a size at 14 uA. The pair area therefore sets both the offset and the input capacitance, and the two targets cannot be met together. About 4.5 mV of offset sigma needs near 1.8 um2 a device, which gives 14 fF an input.

We kept the pair at w=3 l=0.6, which has one of the best mismatch figures per unit of gate capacitance among the bins we tried and a gm/Id of 12 to 14 at 15 uA. The gain is 4.2 at tt and 5.0 at ss_cold.

## What failed

The first latch (inputs w=3 l=0.3, cross-coupled pairs at l=0.15) had an offset sigma of 10 mV at its own inputs at ss_cold. Divided by a gain of 5 that is 2 mV at the comparator input, and the comparator read 4.9 mV on 40 copies at ss_cold, above the 4.5 mV design target.

## Fix

The latch inputs went to w=4 l=0.5 and the cross-coupled pairs to l=0.25. The latch offset fell to 6.6 mV at its inputs (1.3 mV referred to the comparator input) on the same draw, and the decision at ss_cold moved from 0.42 to 0.60 ns, well inside the 1.2 ns design target. A larger pair (w=3.5) would take the offset to about 4.0 mV at 17 fF an input.

## Results

Offset sigma at ss_cold:

| Run | Samples | Sigma |
|---|---|---|
| Parallel bisection of 40 comparators, seed 5 | 40 | 4.58 mV |
| Parallel bisection of 40 comparators, seed 6 | 40 | 4.17 mV |
| comparator_offset bench, section tops driven at 1.2 V | 40 | 4.79 mV |
| comparator_offset bench, comparator 0 through the front end | 40 | 4.87 mV |
| Same bench at ss_hot | 40 | 5.07 mV |

Through the front end the outer comparators show a nominal offset of -0.72 mV at tt, -0.75 mV at ss_cold, -0.81 mV at ss_hot and -0.52 mV at ff_cold at their pins (comparator 6 the same with the opposite sign), against 0.09 mV for comparator 3. The pin difference is read before the clock edge, so this part comes from the kickback during the decision, which returns through a one-unit section on one pin and a seven-unit section on the other. It is about 0.03 LSB and is part of the converter's real threshold.

Differential input capacitance of one input, from an AC run with the latch attached:

| Corner | Capacitance | Preamplifier gain |
|---|---|---|
| tt | 14.0 fF | 4.19 |
| ss_cold | 14.6 fF | 4.96 |
| ss_hot | 13.2 fF | 3.78 |
| ff_cold | 14.9 fF | 4.71 |

This is above the 12 fF share of the 30 fF comparator-input budget. The Miller part (about 4.5 fF) comes from the pair's gate-drain overlap times the gain. Ck must be sized against these figures.
