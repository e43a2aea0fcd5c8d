# DC sweeps of the front end with comparators at ss_cold

## What failed

The threshold search of model_thresholds and yield sweeps the input of the whole front end by DC and reads each comparator's pin difference. With the seven comparators attached (clock low), every sweep point at ss, 1.62 V and -40 C failed to converge from the point before and went through gmin stepping. The coarse sweep of 301 points took 78 s and the fine sweeps 27 s, against about 10 s at tt.

## Cause

The comparators cause it. The front end without them converges in about three iterations a point. One comparator on ideal inputs converges when its tail gate sits on a fixed voltage and fails when it follows the bias tree, directly or through an ideal copy of vbn_pre, and seven on the front end fail even with their tails on a fixed voltage. It happens with the simulator's HSPICE compatibility mode, which signoff sets for every run, at ss_cold and not at tt, and not at ss_cold without that mode. We take it for a conditioning problem of the comparator's nearly floating nodes (the StrongARM tail and the NAND stack nodes, held by leakage in the cold). Larger gmin, rshunt, more iterations and a clock held high did not help.

## Fix

The DC sweeps leave the comparators out and keep the section-to-comparator wires. The comparator gates draw no DC current in the kit's models, and the pin differences of a sweep at ss_cold moved by 20 nV between the two netlists. The clocked trip-point runs keep all seven comparators attached.
