# Comparator offsets for the yield, by search in place of a ramp

## What failed

The first yield bench read the trip points of 100 comparators on one shared slow ramp of pin difference, ±20 mV at 0.4 mV a clock edge, at the section common mode through the four-unit section resistance. The reading was right, but the bank alone took 12.6 minutes at ss_cold and the whole run 21 minutes, against the 5 minutes that a bench run eight times in CI may take.

An earlier try with a 1 ns step limit was cheaper but wrong. A nominal comparator at ss_cold then decided high and low in turn over 0.7 mV of ramp, because the integration error of the latch regeneration was larger than the overdrive near the trip point. Step limits of 50 ps and 200 ps both gave one clean transition.

## Cause

The kit builds its own model cards for every MOSFET instance, so 100 comparators (3,000 devices) hold about 2.4 GB and load each iteration at about 7 us a device. A clock cycle of the bank costs about 10 s at ss_cold, whatever the input does, and a ramp read to 0.2 mV over ±20 mV needs about 100 cycles.

## Fix

Each comparator now finds its own pin offset by successive approximation. Its pins are fed from its own ideal integrator, and after every decision the integrator takes the next step of a binary search: 10 mV, then 5 mV, down to 0.08 mV after eight decisions, up while the comparator decides low and down while it decides high. The step is taken from the falling clock edge, after the decision is held, and ends 1.4 ns before the next edge. All 100 comparators share the clock, one mismatch draw and the same section common mode and source resistance as before. The tails hang on an ideal source at the nominal vbn_pre, which cut the operating point from 282 to 21 iterations and moved no trip point by more than 0.12 mV.

We checked the search against the ramp on the same draw (ss_cold, seed 1, both decks with the same devices in the same order):

| Reading | Sigma at the pins | Run time of the bank |
|---|---|---|
| Ramp, 0.4 mV an edge, 104 edges | 4.337 mV | 757 s |
| Search, nine decisions | 4.327 mV | 241 s |

The two readings of each comparator differ by 0.12 mV rms and 0.27 mV at most, which is the ramp's own ±0.2 mV step. The bench now runs one lead edge and eight decisions, and the bank takes about 110 s at ss_cold.
