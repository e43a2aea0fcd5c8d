# Encoder mapped onto a power-domain cell

## What failed

The first mapping of the encoder placed one `sky130_fd_sc_hd__lpflow_inputiso1p_1` in the ones count. It is an input-isolation cell of the multi-power-domain set, and the stock place-and-route flow lists every `lpflow` cell as do-not-use, so the flow and the netlist simulated in ngspice would disagree on the cells.

## Cause

ABC picks from every cell of the Liberty file that has a function, and the typical-corner Liberty file carries no do-not-use marks.

## Fix

`dfflibmap` and `abc` in `scripts/encoder_synth.ys` exclude `*lpflow*` and `*probe*`, the same families that the flow keeps out. The mapped encoder now holds only ordinary logic cells and flip-flops.
