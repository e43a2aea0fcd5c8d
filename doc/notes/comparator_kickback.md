# Comparator kickback into the preamplifier outputs

The preamplifier drives the StrongARM latch inputs straight from its two 24 kOhm res_high_po loads. Its outputs (pam, pap) rest about 0.36 V under vdda with nothing stiffer than those loads behind them, so any charge that the latch returns to them stays until the loads take it away.

## What failed

comparator_delay, run with the preamplifier and latch nodes saved, showed pam and pap rising above the supply at every reset of the latch, to 1.98 V at ss_hot (vdda 1.62 V) and to 2.71 V at ff_cold (vdda 1.98 V). They took about 2 ns to come back through the loads, so each decision left a residue on the next one, and the preamplifier input pair saw about 2.4 V from drain to source. No bench printed either effect, so no row caught it. The latch's own reset nodes overshoot vdda by about 0.2 V from clock feedthrough, which is usual for this latch and not part of the fault.

## Cause

At the end of an evaluation lt, dm and dp are at ground and the latch input pair (w 4, l 0.5) is fully on, with 1.3 to 1.6 V on its gates and 12 to 17 fC in each channel. When the clock falls, dm and dp are reset to vdda and lt follows them up through the pair, which stays on while it rises. The channel charge goes back to the gates. Besides the channels, pam and pap carry only about 8 fF and the loads, so they follow the channels up by about two thirds of their rise. At tt pam went from 1.45 V to 2.32 V in 0.2 ns.

## Fix

Each preamplifier output is now held at vdda from the falling clock edge until dm and dp are back high.

| Devices | Size | Use |
|---|---|---|
| XMtm, XMtp | pfet_01v8, w 4, l 0.15 | Clocked switch at vdda |
| XMbm, XMbp | pfet_01v8, w 12, l 0.15 | Switch at the output, on while rd is low |
| XMgm, XMgp, XMgnm, XMgnp, XMrn, XMrp | w 0.42, l 0.15 | rd = dm and dp, a NAND and an inverter with a weak pull-up |

rd falls while the latch evaluates, so the hold starts with the clock edge itself. It ends when dm and dp are back high and rd has risen, 0.6 to 1.1 ns after the edge, which leaves the preamplifier about 1.4 ns or more to track the next input from vdda. One rd serves both outputs, so the release does not depend on the last decision. The output switches are off while the outputs track, so the switch nodes (km, kp) do not load them, and their own capacitance takes most of the kickback charge, which is why they are the wide pair. The clocked switches are kept small because they add to the clock pin.

We dropped these attempts:

- Clocked switches between the latch input pair and dm and dp, open during the reset. The channels then stay put and nothing is kicked, but the pair starts every evaluation with its drains at ground, works in triode and hardly integrates. With w 2 switches and the pair at l 0.3, the offset sigma at ss_cold read 14.2 mV over 40 samples.
- One switch per output, gated by the clock and rd through a NOR and an inverter. The kickback started before the two gate delays had passed, and pam reached 0.22 V above vdda at ff_cold.
- Each output released by its own latch node (dp for pam, dm for pap). The release then followed the last decision, and the memory shift read 0.84 mV at tt.
- The clocked switch at the output and the released one at vdda. The switch node then loaded the outputs while they tracked, and the memory shift read 0.42 mV at tt, against 0.10 mV for the same sizes in the kept order.
- Weaker reset switches on dm and dp alone (w 0.42, l 1). pam still reached 0.25 V above vdda at ff_cold, and dm and dp rose 0.5 V above vdda from clock feedthrough.

## Figures

comparator_delay now prints two more figures. preamp_overshoot_v is the highest excursion of pam or pap above vdda over all of its transient runs, clipped at zero. memory_shift_mv is the shift of the trip point read at the pins between two seven-step searches, one with the cycle before the decision 50 mV above the level under test and one with it 50 mV below. The searches resolve about 0.1 mV. The project rows comparator_overshoot (at most 0.1 V) and comparator_memory (at most 1 mV) hold them at every corner.

From `signoff sim signoff/pecwin.toml comparator_delay --corner tt,ss_cold,ss_hot,ff_cold -j 2 --schematic`, on the schematic front end and comparator:

| Figure | Circuit | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|---|
| preamp_overshoot_v | before | 0.602 V | 0.265 V | 0.399 V | 0.778 V |
| | after | 0.046 V | 0.018 V | 0.031 V | 0.062 V |
| memory_shift_mv | before | 0.075 mV | 0.103 mV | 0.015 mV | 0.019 mV |
| | after | 0.305 mV | 0.284 mV | 0.476 mV | 0.072 mV |
| decision_ns | before | 0.430 ns | 0.624 ns | 0.637 ns | 0.299 ns |
| | after | 0.391 ns | 0.578 ns | 0.592 ns | 0.268 ns |
| pin_trip_mv | before | -1.07 mV | -0.90 mV | -0.98 mV | -0.91 mV |
| | after | 0.20 mV | -0.34 mV | 0.07 mV | 0.32 mV |

The memory shift was small before the fix as well, because the kick is nearly common mode and the loads remove it before the next decision. After the fix the drains of the output switches load the outputs while they track, which raises the shift by a few tenths of a millivolt. Wider output switches lower the overshoot further and raise the shift (w 16 beside w 3 clocked switches read 0.58 mV at ss_hot and 39 mV of overshoot at ff_cold). The nominal trip point at the pins moved from about -1 mV to within 0.35 mV of zero, since less kickback now returns through the two sections of unequal width.

In a copy of the bench with a source in series with inn that adds +0.5 mV to the decision after the high cycle and -0.5 mV to the one after the low cycle, the bench read 1.32 mV at tt, and 0.66 mV with the signs exchanged, against 0.30 mV without it.

comparator_offset at ss_cold (`--samples 40 -j 2 --schematic`) read a sigma of 4.60 mV before and 4.59 mV after. The reset devices follow the old ones in the netlist, so both runs draw the same mismatch for every device that was there before. The 40 offsets correlate at 0.9997 between the runs and move by +0.64 mV on average, close to the +0.55 mV that the nominal trip point moved at ss_cold.

In a decision cycle with every comparator node saved, the highest excursions above vdda after the fix are 0.24 V on dm and dp, 0.16 V on om and op, 0.16 V on km and kp, and 0.12 V on the output inverters, all from clock feedthrough at the four corners. Every other node stays within the supply.

The clock pin load doubles. In a deck of pecwin_clock driving seven comparators and 40 fF of wire, clk_cmp behaves as follows:

| Figure | Circuit | tt | ss_cold |
|---|---|---|---|
| clk_cmp fall, rise (10 to 90%) | before | 74 ps, 77 ps | 81 ps, 102 ps |
| | after | 106 ps, 103 ps | 111 ps, 137 ps |
| Delay from clk, rising and falling | before | 230 ps, 237 ps | 310 ps, 320 ps |
| | after | 248 ps, 250 ps | 335 ps, 333 ps |
| Power of the clock driver and seven comparators | before | 0.80 mW | 0.49 mW |
| | after | 0.96 mW | 0.61 mW |

adc_ramp at tt (`signoff sim signoff/pecwin.toml adc_ramp --corner tt --schematic`) gives codes_in_order = 8 at 200 and at 250 MS/s, with power_mw = 2.73 mW at 200 MS/s. frontend_ac on the schematic front end (`--schematic`, all four corners) moved by at most 0.04 dB of peaking and 3.4% of bandwidth, both for the better, with g unchanged.

comparator_delay takes about 120 s a corner on one core, against 69 s before the two figures were added. The memory searches add 14 transient runs of 9.9 ns.

The comparator branch of pecwin_clock was then widened for that load: its last stage from w 6.5 and 22 um to w 10 and 34 um, and the stage before it from w 2.2 and 6.6 um to w 3 and 9 um. In the same deck clk_cmp falls and rises in 76 and 77 ps at tt and 82 and 98 ps at ss_cold, back to the edges before the fix, with the delay from clk unchanged (249 and 251 ps at tt) and the clock driver and comparators at 0.99 mW at tt.
