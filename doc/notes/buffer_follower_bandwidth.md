# Follower bandwidth under the section load

## What failed

The first follower (pfet_01v8_lvt, w 60 um, l 0.35 um) ran at gm/I of about 9 and reached only 400 MHz at -1 dB on fp at tt. The section nodes behind it reached 398 MHz at tt and 334 MHz at ss_hot, and the front end without Ck only 169 MHz at tt.

## Cause

We had counted about 210 fF on fp, assuming that Ck cancels the load of the section tops as well as the section node. That holds only well below the mirror-input pole. With tm near 0.77 ns the cancellation has faded by a few hundred MHz, and each section top draws close to its full C01 through its resistor. At 300 MHz we measured 163 fF into the seven section tops of fp and 71 fF into the seven Ck bottom plates it drives. With the load drain, the follower drain junction, the n-well and the wire, fp carries about 400 fF.

The follower current is fixed at about 160 uA by the power budget (0.9 mW for both halves), so only gm/I can be raised.

## Fix

- The follower was widened to w 120 um (24 fingers). gm rose to about 1.8 mS at tt.
- A zero-ohm source made the response worse (369 instead of 449 MHz at the section nodes), because the 1 kOhm source with Cgs gives the follower an inductive output that helps. The benches keep 1 kOhm.
- Widths of 200 and 300 um added only 8 and 12% more, with more peaking at ss_hot, so we stopped at 120 um.

fp now reaches about 490 MHz at tt and 370 MHz at ss_hot with at most 0.2 dB of peaking. The design budget of 1.5 GHz for the follower is not met, and cannot be with this current and load. The section nodes, which the specification judges, reach 451 MHz at tt and 370 MHz at ss_hot.
