# Trip points in the front end, by search in one transient

## What failed

model_thresholds and the yield bench found each comparator's trip point in the whole front end by bisection. Every step was a `reset`, a fresh operating point and two clock cycles, six steps for each of the seven comparators, so 42 runs. The deck took about 105 s of the 5.3 minutes of a yield run at ss_cold, and the yield bench makes it four times in CI.

We replaced it with one transient that searches the seven comparators in turn, as the comparator bank of the yield bench does. The first try took the first decision of each comparator straight after the operating point or after the 25 mV jump to its pin zero, and it failed in two ways:

- Comparator 0 decided high at every step after its first one and closed to 0.44 mV at the pins, where 0.1 mV is allowed.
- At ss_hot, comparator 4 decided low with 1.26 mV at its pins, above its 0.59 mV trip point, on the first edge after the jump.

## Cause

The first decision after the operating point does not follow a clocked cycle, and it misled the search of comparator 0. After a jump, the slow tail of the sections was still moving at the next edge. At ss_hot the mirror pole is 1.0 to 1.4 ns, and the seven-unit section carries 17% of a step on it. 2.4 ns after the jump the pins stood 1.3 to 1.7 mV from their settled value and moved fast enough that the pin difference read 50 ps before the edge was not the one the comparator decided on.

## Fix

- One lead edge follows the operating point and every jump, and its decision is not used. The first kept decision comes 7.4 ns after the jump.
- Each step is taken from the falling clock edge and ends 1.3 ns before the next edge, six time constants of the 360 MHz (-1 dB) bandwidth at ss_hot. The section tail still moves a little then, so the trip point is taken midway between the highest pin difference that decided low and the lowest that decided high, each read just before its own edge. A low decision above a high one fails the run.
- The input is stepped by ideal integrators on the stimulus side, one for each comparator. The 1 kOhm sources, the front end, the 8 fF wires and the seven comparators are those of the bisection.

At ss_cold the search takes 21,900 Newton iterations against 41,000 for the bisection and loads the circuit once instead of 42 times. We also tried a 100 ps step limit, which cut the time points by 37% but moved comparator 4 by 0.05 mV, so the search keeps the 50 ps of the bisection. KLU moved no threshold in the third decimal and is used for the front-end decks.

## Check

Thresholds at the input, nominal, in mV:

| Comparator | tt, bisection | tt, search | ss_cold, bisection | ss_cold, search | ss_hot, bisection | ss_hot, search |
|---|---|---|---|---|---|---|
| 0 | -74.782 | -74.796 | -74.590 | -74.681 | -74.664 | -74.697 |
| 1 | -49.768 | -49.780 | -49.742 | -49.781 | -49.669 | -49.680 |
| 2 | -24.589 | -24.589 | -24.795 | -24.816 | -24.574 | -24.590 |
| 3 | 0.528 | 0.518 | 0.151 | 0.150 | 0.460 | 0.506 |
| 4 | 25.645 | 25.650 | 25.097 | 25.104 | 25.556 | 25.574 |
| 5 | 50.762 | 50.717 | 50.044 | 50.063 | 50.652 | 50.671 |
| 6 | 75.775 | 75.795 | 74.891 | 74.936 | 75.583 | 75.621 |

Both readings carry half a step, about 0.03 mV. A search with ten decisions, 4 uV at the end, agrees with the six-decision search within 0.035 mV at every comparator and corner, while the bisection departs from it by up to 0.13 mV at comparator 6 at ss_cold. The bisection keeps the second decision after an operating point, and the search keeps decisions made after many clocked cycles, as in the converter. We take this for the reason that the outer comparators, whose sections differ most between their two sides, move most.

The search moves no threshold by more than 0.091 mV, at comparator 0 at ss_cold. On the same seeds max_error_lsb at tt goes from 0.0183 to 0.0191 LSB, and the yield still reads 99.5 and 99.8% at ss_cold and 99.5 and 99.7% at ss_hot.
