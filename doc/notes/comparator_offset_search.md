# Comparator offset by one search run

## What we had

comparator_offset found the trip point by bisection over 48 mV each way around the threshold, with a `reset` and a two-cycle transient for each of its ten steps. Each step rebuilt the circuit and its operating point, and a run took about 35 s of CPU at ss_cold. The comparator_offset_sigma row runs it for 40 samples, about 23 CPU minutes.

## What failed on the way

We moved the bisection into one transient, as the yield bench does, with an ideal integrator behind the source that steps after each decision. Four versions gave wrong or missing figures before the one we kept.

- Steered by q directly, with the step taken 1.4 ns after the clock edge. At ss_cold a decision within about 0.2 mV of the trip point takes longer than that, so q changed inside the step window and some steps came out at part of their size. Sample 3 and 4 then read 0.15 and 0.11 mV off the old bench.
- Steered by q after the falling clock edge. A near-metastable decision set q 2.1 ns after the edge and the SR latch flipped it back 0.3 ns after the falling edge, when the latch was reset before it had settled. The step went half up and half down, the bracket read 0.23 mV at the pins and the run printed no figure.
- Steered by the output flip-flop, one decision a cycle. The front end overshoots a source step by about 7% and still holds 6% of it 1.6 ns later, when the next decision is made (the peaking of the sections, which is gone a cycle later). On sample 6 a 3 mV step left 0.18 mV on the pins, the decisions after it ended the bracket on that reading, and the bracket read 0.26 mV at the pins, so the run failed.
- A 200 ps or 100 ps step limit in place of 50 ps. Decisions within about 0.2 mV of the trip point regenerate slowly and their outcome follows the integration, so single offsets moved by up to 0.25 mV against the 50 ps run.

## Fix

- The integrator is steered by the output flip-flop, which holds the decision that the encoder would take. Its steps run from 3.35 to 3.63 ns after each rising edge, after the flip-flop has settled.
- Each step of 1.5 mV or more is followed by a clock cycle whose decision is not used, so the front end has settled before the next decision that counts.
- The step limit stays at 50 ps, as in the old bench.
- Two operating points with the clock low, at the threshold and 5 mV above it, give the source at which the preamplifier outputs balance. The search spans 6 mV each way around it, with seven decisions to 0.09 mV at the source, as before. Over the row's 40 samples the trip point lay 0.53 mV below that start on average, with a sigma of 0.86 mV and at most 2.2 mV away, so the range holds a 4.5-sigma outlier. A trip point outside it still leaves one bracket end untested and prints no figure.

The run holds a lead cycle, seven decisions and two settling cycles, 49 ns in all, and no `reset`.

## Comparison

Same seeds, ss_cold, the old deck from the commit before against the new one. CPU is user plus system time of one ngspice run, with the old and new runs of each sample started together on a shared eight-core machine. The peak memory is 0.46 GB for both.

| Sample | Old offset | New offset | Old CPU | New CPU |
|---|---|---|---|---|
| 1 | 0.400 mV | 0.454 mV | 67.3 s | 39.4 s |
| 2 | -5.799 mV | -5.830 mV | 64.9 s | 21.9 s |
| 3 | -2.361 mV | -2.321 mV | 51.5 s | 30.9 s |
| 4 | -1.303 mV | -1.279 mV | 61.0 s | 29.2 s |
| 5 | -0.042 mV | -0.064 mV | 45.5 s | 20.9 s |
| 6 | -12.695 mV | -12.729 mV | 51.5 s | 33.3 s |

The offsets agree within 0.055 mV, and the six runs take 176 s against 342 s. Other work on the machine moved single run times by up to a factor of two, so we also counted Newton iterations, which set the CPU time: about 11,000 for the old run (ten steps of about 1,100, each with its own operating point) against 4,500 to 5,400 for the new one, of which the two added operating points take 100 to 900. The new bracket is 0.04 to 0.13 mV wide at the pins over the 40 samples, and their sigma is 4.08 mV.

ngspice's device bypass (`.option bypass=1`) would cut another third of the time, but it moved the pin readings enough that two of six samples printed no offset and the delay bench read its overdrive 0.4 mV high, so neither bench uses it.
