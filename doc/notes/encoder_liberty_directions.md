# Encoder netlist check without cell directions

## What failed

`check -assert` at the end of `scripts/encoder_synth.ys` stopped the build with "is used but has no driver" on `code`, `over` and `under`, although the netlist was correct.

## Cause

After `dfflibmap` and `abc` the cells are instances of kit cells that Yosys had never read, so it knew none of their pin directions and took every flip-flop output for an input.

## Fix

The script reads the Liberty file with `read_liberty -lib` before the RTL. The cells are then known as black boxes with directions, the check passes, and the JSON netlist carries `port_directions` for every cell. `scripts/netlist_to_spice.py` uses those directions to reject an unconnected input pin.
