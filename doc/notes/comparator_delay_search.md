# Comparator decision and memory by one search run

## What we had

comparator_delay found the pin zero with a DC sweep of 193 points, the trip point with a seven-step bisection, then ran a drive calibration and the decisions at a 5 ps step limit, and two seven-step memory searches, each step its own transient. At ss_cold the DC sweep alone took about 60% of the run: every point of it fell back to gmin stepping.

## What failed on the way

The trip and memory searches moved into one transient with the integrator of comparator_offset (doc/notes/comparator_offset_search.md), and we met the same hazards there. Two more were particular to this bench.

- A memory search of 1.5 mV each way left its range at ss_hot. Its decisions follow a 50 mV step by 2.35 ns, and the front end still holds about 4% of that step on the pins, 1.9 mV. The search level therefore sits about 1.4 mV from the trip point at the source, which the old range of 6 mV covered with room to spare. We kept 3 mV each way.
- The decisions at a 20 ps step limit and a transient tolerance of 1 read within 0.03 ps of the 5 ps run at ss_cold but 0.9 ps off at ss_hot. We kept 10 ps at the default tolerance, which reads within 0.3 ps of the old figures at every corner. At 50 ps the decision at ss_cold read 16 ps late.

## Fix

- Two operating points with the clock low replace the DC sweep. They give the pin zero, printed as before, and the source at which the preamplifier outputs balance, which starts the trip search.
- One run at 50 ps holds a lead cycle, the trip search (six decisions over 3 mV each way, to 0.09 mV at the source), the three cycles of the drive calibration and the two memory searches, which take turns: 50 mV above the high search's level, that level, 50 mV below the low search's level, that level. Each memory search has six decisions over 3 mV each way, to 0.09 mV at the source, as before.
- A second run at 10 ps, 12.5 ns long, makes the three decisions at the calibrated drive.
- The overshoot is the highest pam or pap over both runs.

## Comparison

Old deck from the commit before, new deck, extracted front end, `signoff sim signoff/pecwin.toml comparator_delay --corner tt,ss_cold,ss_hot,ff_cold`:

| Figure | Deck | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|---|
| decision_ns | old | 0.39038 | 0.57778 | 0.59230 | 0.26810 |
| | new | 0.39065 | 0.57799 | 0.59252 | 0.26830 |
| preamp_overshoot_v | old | 0.04643 | 0.01918 | 0.03130 | 0.05964 |
| | new | 0.04601 | 0.01912 | 0.03180 | 0.05924 |
| memory_shift_mv | old | 0.504 | 0.295 | 0.251 | 0.129 |
| | new | 0.506 | 0.330 | 0.372 | 0.158 |
| pin_trip_mv | old | 0.221 | -0.221 | 0.113 | 0.413 |
| | new | 0.213 | -0.232 | 0.091 | 0.403 |
| zero (V) | both | -0.074975 | -0.074334 | -0.074709 | -0.075265 |

The memory shift at ss_hot reads 0.12 mV higher. The old figure is itself no finer than that: with its search levels moved by 0.03 mV up and down, the old bench read 0.165 and 0.251 mV at ss_hot. The new one reads 0.386 mV with two history cycles before each decision in place of one, so the decision two cycles back is not the cause.

CPU of one run, user plus system, on a shared eight-core machine. At tt and ss_hot the old and new runs were started together; at ss_cold and ff_cold they ran at different times, so those two pairs carry the machine's load as well. The peak memory is 0.48 GB before and 0.46 GB after.

| Corner | Old | New |
|---|---|---|
| tt | 226 s | 88 s |
| ss_cold | 353 s | 105 s |
| ss_hot | 253 s | 104 s |
| ff_cold | 321 s | 137 s |

The new run of a corner does about 19,500 to 22,500 Newton iterations, of which the decision run takes about a fifth.
