# Comparator hysteresis from the SR latch load

## What failed

In the first version the StrongARM outputs drove the NAND SR latch directly. The first offset run at tt read a sigma of 6.4 mV over 40 samples, well above what the preamplifier and latch mismatch account for. A nominal run of the latch alone, with no mismatch, tripped at -15 mV on its own inputs instead of 0, while a rising ramp on the same latches tripped near +16 mV. The latch favoured the decision it already held.

## Cause

A NAND input presents a capacitance that depends on the state the latch holds. With q high, the NMOS driven by op has its source pulled to ground through the lower device in the stack and shows its full channel capacitance, while the NMOS driven by om sits with source and drain near vdda and shows little more than overlap. The latch node with the lighter load falls first, so the comparator prefers to repeat its last decision. About 15 mV at the latch input is close to 3 mV at the comparator input, and the bisection turned it into extra spread and a shifted mean.

## Fix

Each latch output now drives the SR latch through two small inverters. Both first inverters are reset to the same state (input high, output low) before every evaluation, so the StrongARM sees equal loads whatever the held decision is. The extra stages cost about 40 ps of decision time at tt.

| Check | Before | After |
|---|---|---|
| Latch alone, nominal trip point | -15 mV | 0 within 0.4 mV |
| comparator_offset sigma at tt | 6.4 mV (40 samples) | 5.3 mV (10 samples) |
| comparator_offset sigma at ss_cold | | 4.8 mV (40 samples) |

The figures after the fix also include the larger latch devices described in the offset note.
