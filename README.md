# Pecwin

Pecwin is a 3-bit window flash ADC on SKY130 that converts the voltage-error
signal of a digital multiphase buck controller at 200 MS/s. Seven comparators
have thresholds at 0, ±25, ±50 and ±75 mV of differential input, so one LSB is
25 mV and the code saturates at 0 or 7 outside the window, with its flag. It
runs from 1.62 to 1.98 V over -40 to 105 C.

Every comparator has its own analog section on each half of the input, a
res_high_po resistor above a 1:2 NMOS current mirror, so no comparator hangs on
a shared ladder. The pole that each resistor makes with the comparator input
capacitance C01 is cancelled by a MIM capacitor Ck that couples the opposite
input phase into the mirror input, after Lecture 3, "High-speed ADCs for
radiation-hardened SiGe processes", section 3.1.6.

## Block diagram

```
 vinp -> [follower P] --fp--+--> 7 sections (+ half): R(n+) over a 1:2 mirror --> sp[k] --+
                            |        (Ck from fn into each + mirror)                     +--> 7 comparators --> therm[6:0] --> encoder --> code[2:0] over under
 vinn -> [follower N] --fn--+--> 7 sections (- half): R(n-) over a 1:2 mirror --> sn[k] --+
 ibias -> bias tree -> vbp_sec, vbp_buf, vbn_pre            clk -> clock driver -> comparators, encoder
```

| Block | File | Content |
|---|---|---|
| pecwin_bias | ip/pecwin_bias.spice | NMOS reference diode, PMOS diodes for the section and follower sources, preamplifier tail diode |
| pecwin_buffer | ip/pecwin_buffer.spice | Two pfet_01v8_lvt source followers, bodies tied to their sources, on pfet_01v8 load sources |
| pecwin_section | ip/pecwin_section.spice | res_high_po of `units` units over a 1:2 nfet_01v8 mirror, with Ck from the opposite phase |
| pecwin_frontend | ip/pecwin_frontend.spice, layout/pecwin_frontend.tcl | Buffer and fourteen sections, drawn as one cell |
| pecwin_comparator | ip/pecwin_comparator.spice | Resistor-loaded NMOS preamplifier, StrongARM latch, NAND SR latch |
| pecwin_clock | ip/pecwin_clock.spice | Inverter chains for the comparator and encoder clocks |
| pecwin_encoder | rtl/pecwin_encoder.sv | Thermometer capture on the falling edge, majority bubble suppression, registered code and flags |
| pecwin_adc | ip/pecwin_adc.spice | The converter, with estimated wire loads between the blocks |

The encoder is mapped to sky130_fd_sc_hd by `scripts/encoder_synth.ys` at build
time and written as a SPICE subcircuit of the kit's cells by
`scripts/netlist_to_spice.py`, so the whole-converter bench simulates it at
transistor level and counts its power. The mapped netlist is built, not
committed.

## Ports

| Port | Direction | Use |
|---|---|---|
| vinp, vinn | in | Differential input at 0.6 V common mode |
| clk | in | 200 MHz, 50% duty, the rising edge samples the input |
| rst_n | in | Active-low asynchronous reset of the encoder registers |
| ibias | in | 10 uA reference current sunk into the IP, tracking the res_high_po body |
| code[2:0] | out | Offset binary, valid 1.5 clock cycles after the sampling edge |
| over, under | out | Asserted with code 7 and code 0 |
| vdda, vssa, vddd, vssd | supply | Analog and digital supplies |

The LSB is Ru times the section current, so it follows the resistor. The benches
feed ibias from `benches/ibias_reference.spice`, a current that follows a
res_high_po strip and gives 10 uA at tt and 27 C, as the product's reference
must. It gives 9.1 uA at ss_cold, 8.5 uA at ss_hot and 12.0 uA at ff_cold.
`make fixed-ibias` runs the converter on a fixed 10 uA at every corner.

## Results

Every figure below comes from the schematic, with estimated wire loads, in the
run of `signoff sim signoff/pecwin.toml BENCH --corner CORNER` named beside it.
No row simulates an extracted netlist yet. The front end's own wire loads have
since left its schematic for the drawn core (see below), and without them the
schematic front end reads 472 MHz at the section nodes and 534 MHz at fp in
frontend_ac at tt.

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | Bench |
|---|---|---|---|---|---|---|
| Codes in order, 200 MS/s (codes_typical, codes) | at least 8 | 8 | 8 | 8 | 8 | adc_ramp |
| Power with the encoder (power) | at most 4.5 mW | 2.25 mW | | | | adc_ramp |
| Comparator offset sigma, 40 samples (comparator_offset_sigma) | at most 6 mV | | 4.81 mV | | | comparator_offset |
| Decision at 12.5 mV overdrive (decision_time) | at most 1.6 ns | 0.43 ns | 0.61 ns | 0.64 ns | 0.30 ns | comparator_delay |
| -1 dB bandwidth, worst of fourteen nodes (bandwidth) | at least 250 MHz | 580 MHz | 545 MHz | 449 MHz | 763 MHz | frontend_ac |
| Peaking, worst of fourteen nodes (peaking) | at most 1 dB | 0.63 dB | 0.76 dB | 0.73 dB | 0.55 dB | frontend_ac |
| Section-pair threshold sigma, worst pair, seeds 1 and 2 (section_pair_sigma, project row) | at most 3.94 mV | | 2.55 mV | 2.06 mV | | section_mismatch |
| Bandwidth with Ck over without, stretch (bandwidth_ratio_ck) | at least 2 | 1.53 (missed) | 1.73 (missed) | 1.54 (missed) | 1.47 (missed) | frontend_ac |
| Codes in order at 250 MS/s, stretch (codes_250) | at least 8 | 8 | 8 | 8 | 8 | adc_ramp, fs_mhz = 250 |
| Yield (yield) | at least 90% | not built yet | | | | yield |
| Model against transistors (model_thresholds) | at most 0.25 LSB | not built yet | | | | model_thresholds |
| Encoder bench, reset, route and slack | 0 failures, 0 unknown, 0 violations, no negative slack | not built yet | | | | encoder_bench, encoder_flow |

Power is the average of both supplies over the ramp, read from the transient.
The judged rows sit at the corners that the specification names (power at tt,
the offset at ss_cold, the decision at ss_cold and ss_hot), and the other
figures are printed for reference. The same adc_ramp runs read the seven code
transitions at tt at -75.8, -51.4, -24.4, 0.0, 24.4, 51.5 and 75.9 mV, within one
conversion step (2.7 mV of ramp) of the thresholds.

The comparator benches drive comparator 0 through the whole front end from
the input source (0.6 V common mode, 1 kOhm a side), at the input that puts it
at its own trip point. The other six comparators load their sections, held in
reset. The offset is read at the comparator pins by bisection and the trip
point at the source is printed beside it. Its 40-sample spread is 7.56 mV at
ss_cold and 7.04 mV at ss_hot, because it also carries the section mismatch.
Every comparator trips at the same section common mode within 15 uV, so the
comparator on the widest section was taken. The ss_hot offset run is printed
for reference and is not judged.
section_pair_sigma is a row of the project's own. Its bench builds 214 sections
of each unit count in one mismatch draw and holds the worst comparator's section
pair, referred to the input, at 3.94 mV, the share that the 6.2 mV total of the
yield budget leaves beside the comparator offset. Each of its two samples (seeds
1 and 2) is a whole draw that must hold. With the 4.81 mV offset the worst total
is 5.45 mV at ss_cold. The bandwidth ratio fell below 2 when the section
resistors were halved for matching, as `doc/notes/section_matching.md` explains.

Other figures of the same runs:

| Figure | tt | ss_cold | ss_hot | ff_cold | Bench |
|---|---|---|---|---|---|
| Follower gain Af | 0.921 | 0.924 | 0.919 | 0.924 | buffer_dc |
| Follower -1 dB at fp and fn | 578 MHz | 523 MHz | 433 MHz | 809 MHz | frontend_ac |
| -1 dB bandwidth without Ck | 379 MHz | 315 MHz | 292 MHz | 518 MHz | frontend_ac |
| Power with the encoder | 2.25 mW | 1.70 mW | 1.73 mW | 2.91 mW | adc_ramp |

## Drawn core

The front end is drawn as one cell by `layout/pecwin_frontend.tcl`, a Magic
script that places the kit's device generators and paints the wires between
them. `make layout` writes `build/gds/pecwin_frontend.gds` and
`make layout-png` draws `doc/pecwin_frontend_layout.png` from it.

![Drawn front-end core](doc/pecwin_frontend_layout.png)

The seven comparator groups lie in one row, 12.6 um apart, with comparator 3 on
the axis. From the bottom each group holds its mirror row, the mirror-input
channel, the two sources with their Ck over them, the vdda and vbp_sec tracks,
the fp and fn buses, and the strips. The followers and their loads sit above the
row on the axis, each follower in its own n-well tied to its source.

- Both sections of a comparator share the group centre. Its four strips read
  A B B A, all centred on one line, and its mirror units read B A B A B A for
  outputs and inputs, so each section's input unit sits at the centroid of its
  own outputs. Each section has one source, so the two sources sit side by side.
- Each mirror input runs on metal 2 between two vssa tracks. Ck sits over its
  own source, on a vssa plate of metal 2 that screens the source drain, and fp
  and fn reach its bottom plate on metal 3 from the buses just above, with a
  metal-4 step over the nearer bus.
- Each row end holds a dummy strip, a dummy mirror unit and a dummy source,
  all terminals on their own supply.

The sizes are one block of variables at the top of the script and must follow
`ip/pecwin_section.spice` and `ip/pecwin_buffer.spice`. The connections of the
fourteen sections (top, opposite phase, output, units) are one table, and rows
2k and 2k+1 form the group of comparator k. LVS reads `layout/pecwin_frontend.spice`,
which includes the front end and its children.

| Check | Result |
|---|---|
| DRC, the kit's KLayout deck and Magic's full rules | no violation |
| LVS | 102 devices and 20 ports match |
| Size | 108.8 um by 57.2 um (6,220 um2) |

Wiring capacitance of the extracted core (`signoff extract signoff/frontend.toml pecwin_frontend`):

| Net | Total | Largest parts | Schematic estimate |
|---|---|---|---|
| fp, fn | 106 fF, 107 fF | 53 and 55 fF to vssa, 20 and 19 fF to vdda, 8.5 fF to the follower gate, 7.1 fF between fp and fn | 45 fF (Cw_fp 30 fF, Cw_well 15 fF) |
| sp0 to sp6, sn0 to sn6 | 8.5 to 8.8 fF | 4.5 to 4.9 fF to vssa, 1.4 fF to the other node of the same comparator | none inside the core |
| Mirror inputs | 9.7 to 10.2 fF | 5.6 to 6.1 fF to vssa, 0.76 fF to the opposite follower, 0.77 fF to the other mirror input of the group | none |

A copy drawn with the followers, loads and buses alone carries 70 fF on fp,
most of it in the finger metal of the two 24-finger devices, so about 36 fF
comes from the sections. Of the 0.76 fF between each mirror input and the
opposite follower, 0.59 fF appears between the plates of a lone generated Ck in
the same extraction, and the same-phase follower couples less than 0.01 fF.

`signoff/frontend.toml` judges the bandwidth and peaking of the drawn core
alone. Its bench frontend_ac does not read the flat extracted netlist yet, and
both rows are pending.

## Building and testing

    make          # builds the front-end GDS and the encoder netlist, and runs the whole converter at tt
    make test     # unit tests of the scripts, then signoff run, then the pending list
    make layout   # front-end GDS only
    make crossings # each block's shortest bench at the range crossings, outside CI
    signoff run signoff/frontend.toml --only drc,lvs   # DRC and LVS of the drawn core

The project needs these tools on the machine:

- signoff, the project's sign-off. It judges every row of the specification
  on the benches of `signoff/pecwin.toml`. Only a last line of SIGNOFF PASS is
  signed off. SIGNOFF OPEN means that everything that failed is listed in
  `signoff/pending`.
- ngspice, Yosys with read_slang, Python 3 with numpy, GNU make and patch.
- Magic and netgen for the drawn core, and a Python with KLayout's module
  (PYTHON_EXE) for its picture.
- The SKY130 kit (sky130A, with sky130_fd_pr and sky130_fd_sc_hd) under
  PDK_ROOT.

`.ci/run` installs what a fresh machine lacks and runs `make test`.

## Open items

`signoff/pending` lists every row that is not met yet and every part of the
specification that is not built, each with its reason. `doc/design_review.rst`
keeps the review of the plan and the run that covers each case,
`doc/crossings.rst` records the runs at the crossings of the specification's
ranges, and `doc/notes/` keeps one note for each design failure met on the
way.
