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
radiation-hardened SiGe processes", section 3.1.6. Ck follows the MIM corner
while C01 does not, so a two-bit trim (ck_trim) sets it for the die.

## Block diagram

```
 vinp -> [follower P] --fp--+--> 7 sections (+ half): R(n+) over a 1:2 mirror --> sp[k] --+
                            |        (Ck from fn into each + mirror)                     +--> 7 comparators --> therm[6:0] --> encoder --> code[2:0] over under
 vinn -> [follower N] --fn--+--> 7 sections (- half): R(n-) over a 1:2 mirror --> sn[k] --+
 ibias -> bias tree -> vbp_sec, vbp_buf, vbn_pre            clk -> clock driver -> comparators, encoder
```

| Block | File | Content |
|---|---|---|
| pecwin_bias | ip/pecwin_bias.spice | Self-cascoded NMOS reference diode and copies, PMOS diodes for the section and follower sources, preamplifier tail diode |
| pecwin_buffer | ip/pecwin_buffer.spice | Two pfet_01v8_lvt source followers, bodies tied to their sources, on pfet_01v8 load sources |
| pecwin_section | ip/pecwin_section.spice | res_high_po of `units` units over a 1:2 nfet_01v8 mirror, with Ck from the opposite phase as a fixed part and two trim weights behind pfet switches |
| pecwin_frontend | ip/pecwin_frontend.spice, layout/pecwin_frontend.tcl | Buffer and fourteen sections, drawn as one cell; layout/pecwin_frontend.spice is its LVS schematic |
| pecwin_comparator | ip/pecwin_comparator.spice | Resistor-loaded NMOS preamplifier with its outputs held at vdda through the latch reset, StrongARM latch, NAND SR latch |
| pecwin_clock | ip/pecwin_clock.spice | Inverter chains for the comparator and encoder clocks |
| pecwin_encoder | rtl/pecwin_encoder.sv | Thermometer capture on the falling edge, majority bubble suppression, registered code and flags |
| pecwin_adc | ip/pecwin_adc.spice | The converter, with estimated wire loads between the blocks, including the section-to-comparator wires outside the drawn core |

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
| ck_trim1, ck_trim0 | in | Static Ck trim at vdda levels, code = 2 ck_trim1 + ck_trim0. Code 1 gives the untrimmed Ck, code 2 suits a low MIM corner and code 0 a high one |
| code[2:0] | out | Offset binary, registered on the falling edge 1.5 clock cycles after the sampling edge, taken on the rising edge 2 cycles after it with 10 fF on each output. The output registers drive the pins with no buffer, so a longer route to the controller needs a buffer beside the IP |
| over, under | out | Asserted with code 7 and code 0 |
| vdda, vssa, vddd, vssd | supply | Analog and digital supplies |

The LSB is Ru times the section current, so it follows the resistor. The benches
feed ibias from `benches/ibias_reference.spice`, a current that follows a
res_high_po strip and gives 10 uA at tt and 27 C, as the product's reference
must. It gives 9.1 uA at ss_cold, 8.5 uA at ss_hot and 12.0 uA at ff_cold.
`make fixed-ibias` runs the converter on a fixed 10 uA at every corner.

## Results

Every row of the specification and every row of the project's own, at every
corner where it was run. The figures come from one `make test` on a clean
clone at commit 21e84c9 (signoff run of both configurations), except where
the last column names another run, and each says whether it comes from the
model, the schematic or the extracted front-end core. The front end runs from
its extracted netlist with the Ck trim at its default code 1, and the
comparators, bias tree and clock driver from their schematics. The input is
driven through 1 kOhm on each half. Bandwidth and peaking depend on that
source. A stiffer one lowers the bandwidth and a larger one raises the
peaking. The datasheet (`doc/datasheet.md`) holds the detail, the plots and
the figures that no row judges.

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | Source, bench |
|---|---|---|---|---|---|---|
| Codes in order, 200 MS/s (codes_typical, codes) | at least 8 | 8 | 8 | 8 | 8 | extracted, adc_ramp |
| Power with the encoder (power) | at most 4.5 mW at tt | 2.76 mW | 2.08 mW | 2.16 mW | 3.53 mW | extracted, adc_ramp |
| Comparator offset sigma, 40 samples (comparator_offset_sigma) | at most 6 mV at ss_cold | | 4.08 mV | | | schematic comparator, comparator_offset |
| Decision at 12.5 mV overdrive (decision_time) | at most 1.6 ns at ss_cold, ss_hot | 0.39 ns | 0.58 ns | 0.59 ns | 0.27 ns | schematic comparator, comparator_delay |
| -1 dB bandwidth, worst of fourteen nodes (bandwidth; bandwidth_drawn at tt, ss_hot, ff_cold) | at least 250 MHz | 458 MHz | 427 MHz | 359 MHz | 588 MHz | extracted, frontend_ac |
| Peaking, worst of fourteen nodes (peaking; peaking_drawn) | at most 1 dB | 0.58 dB | 0.70 dB | 0.68 dB | 0.50 dB | extracted, frontend_ac |
| Yield, 1,000 model converters, samples 1 and 2 (yield) | at least 90% at ss_cold, ss_hot | 99.5%, 99.8% | 99.5%, 99.8% | 99.5%, 99.7% | | model on schematic sigmas, yield; tt from `make linearity` at commit c0c9989 |
| Model against transistor thresholds (model_thresholds) | at most 0.25 LSB at tt | 0.019 LSB | | | | model against the extracted front end, model_thresholds |
| Bandwidth with Ck over without, stretch (bandwidth_ratio_ck) | at least 2 | 1.44 | 1.63 | 1.45 | 1.37 | extracted, frontend_ac; out of reach, doc/notes/stretch_bandwidth_ratio.md |
| Codes in order at 250 MS/s, stretch (codes_250) | at least 8 | 8 | 8 | 8 | 8 | extracted, adc_ramp |
| Encoder bench (encoder_bench) | 0 failures | 0 in 4,297 conversions | | | | model with the encoder RTL, encoder_bench |
| Encoder reset (encoder_reset) | 0 unknown outputs | 0 | | | | encoder RTL, encoder_bench |
| Encoder routed (encoder_route) | 0 violations | 0 | | | | encoder_flow |
| Encoder setup slack (encoder_setup_slack) | at least 0 | 0.104 ns | | | | routed, slow and fast Liberty, encoder_flow |
| Encoder hold slack (encoder_hold_slack) | at least 0 | 0.176 ns | | | | routed, slow and fast Liberty, encoder_flow |
| Worst section-pair sigma, samples 1 and 2 (section_pair_sigma) | at most 3.94 mV | | 2.85, 2.65 mV | 2.21, 2.08 mV | | schematic sections, yield |
| Section current drift from its tt ratio to twice ibias (section_current_drift) | at most 2% | 0.00% | 0.66% | 0.63% | 0.72% | schematic, buffer_dc |
| Trim codes whose g rises in order (trim_steps) | 4 | 4 | 4 | 4 | 4 | extracted, trim_search |
| Chosen trim code and its g error (trim_g_error) | at most 0.08 | code 1, 0.035 | code 0, 0.026 | code 0, 0.010 | code 2, 0.002 | extracted, trim_search |
| Peaking at the chosen code (trim_peaking) | at most 0.8 dB | 0.58 dB | 0.44 dB | 0.46 dB | 0.64 dB | extracted, trim_search |
| Preamplifier outputs above vdda (comparator_overshoot) | at most 0.1 V | 0.046 V | 0.019 V | 0.032 V | 0.059 V | schematic comparator, comparator_delay |
| Decision memory (comparator_memory) | at most 1 mV | 0.51 mV | 0.33 mV | 0.37 mV | 0.16 mV | schematic comparator, comparator_delay |

The rows from section_pair_sigma down are the project's own, in
`signoff/pecwin.toml`. The drawn configuration (`signoff/frontend.toml`)
judges bandwidth_drawn and peaking_drawn on the drawn core alone at tt, ss_hot
and ff_cold, with the same frontend_ac bench and the same figures, and passes
DRC and LVS. The judged rows sit at the corners that the specification names,
and the other figures are printed for reference. Power is the average of both
supplies over the ramp. The encoder slack is the worse of the flow's two
Liberty corners: setup 0.104 ns at the slow one (ss, -40 C, 1.60 V) and 0.455
ns at the fast one (ff, -40 C, 1.95 V), hold 0.80 ns and 0.176 ns.

The ramp runs from -100 to +100 mV at 4 conversions an LSB (32 conversions at
200 MS/s, 40 at 250 MS/s), which covers the outer thresholds at the widest LSB
of every corner and of the fixed-reference run. codes_in_order is 8 only when
the codes form the eight runs 0 to 7 in that order.

The comparator benches drive comparator 0 through the whole front end from the
input source (0.6 V common mode, 1 kOhm a side), at the input that puts it at
its own trip point, and the other six comparators load their sections held in
reset. Every comparator trips at the same section common mode within 35 uV,
because n+ + n- is 8 for each, so the comparator on the widest section was
taken. The offset is read at the comparator pins by a search in one transient
(doc/notes/comparator_offset_search.md).

## Building and testing

    make          # builds the front-end GDS and the encoder netlist, and runs the whole converter at tt
    make test     # unit tests of the scripts, then signoff run on both configurations, then the pending list
    make layout   # front-end GDS only
    make crossings # each block's shortest bench at the range crossings, outside CI
    make trim-map  # the trim code for each MIM corner at each transistor corner, outside CI
    make linearity # DNL and INL of the model at tt, ss_cold and ss_hot, outside CI
    make plots    # the datasheet pictures in doc/
    signoff run signoff/frontend.toml --only drc,lvs   # DRC and LVS of the drawn core

The project needs these tools on the machine:

- signoff, the project's sign-off. It judges every row of the specification
  on the benches of `signoff/pecwin.toml`, and DRC, LVS and the two rows of
  the drawn core in `signoff/frontend.toml`. Only a last line of SIGNOFF PASS
  is signed off. SIGNOFF OPEN means that everything that failed is listed in
  `signoff/pending`.
- ngspice, Yosys with read_slang, Python 3 with numpy, GNU make and patch.
- Icarus Verilog (iverilog and vvp) for the encoder bench, and OpenROAD with
  OpenROAD-flow-scripts under FLOW_HOME for the encoder flow.
- Magic and netgen for the drawn core, and a Python with KLayout's module
  (PYTHON_EXE) for its picture.
- matplotlib for `make plots` alone. The target installs it with pip when
  Python cannot import it, and CI does without it.
- The SKY130 kit (sky130A, with sky130_fd_pr and sky130_fd_sc_hd) under
  PDK_ROOT.

`.ci/run` installs what a fresh machine lacks and runs `make test`.

### CI cost

A clean clone of commit 21e84c9 ran `.ci/run` (with an empty HOME and
CI=true) in 14.1 minutes of wall time on an eight-core machine, with eight
signoff jobs, and took 83.5 CPU minutes (user plus system, the `times` of the
shell that ran it) against the budget of 100. A later clean clone of commit
126d3a8, with the same benches, took 6.0 minutes and 35.5 CPU minutes: the
speed of this machine moved by a factor of two between those runs, with what
else its host was running. A clean clone of commit bbb78b8, which changed
documents alone, took 18.4 minutes and 116.2 CPU minutes on the same machine,
past the budget of 100, on a day when a lone adc_ramp at tt took 3.1 CPU
minutes a run. The table below comes from the run at 21e84c9. The spec rows
of `signoff/pecwin.toml` took 10.5 minutes of wall time and its faults 2.9
minutes. The table gives each bench's CPU time a run and the largest resident
set of any simulator process in it, read from /proc for every process of that
run, at the corners, samples and rates that the rows ask. Runs of the faults
that simulate a command bench were not read this way, and with the unit tests
and the layout builds they make up the other 5.8 CPU minutes. A run shares the
machine with seven others, which makes it slower than on a quiet machine (an
adc_ramp at tt took 2.8 CPU minutes in the run and 2.5 with one other run
beside it).

| Bench | CPU a run | Peak memory | Runs in `make test` | CPU in all |
|---|---|---|---|---|
| adc_ramp | 2.7 min (ss_cold) to 3.6 min (ff_cold) | 0.77 GB | 8, and 1 for swapped_units | 27.7 min |
| comparator_offset | 0.37 to 0.73 min | 0.46 GB | 40 | 21.4 min |
| yield | 3.4 to 4.5 min | 1.46 GB | 4 | 16.0 min |
| comparator_delay | 1.4 to 1.7 min | 0.46 GB | 4 | 6.2 min |
| model_thresholds | 1.8 min | 0.42 GB | 1, and 1 for swapped_units_model | 1.8 min and the fault's |
| trim_search | 0.34 to 0.47 min | 0.42 GB | 4, and 4 for trim_bits_swapped | 1.6 min and the fault's |
| encoder_flow | 1.1 min | 0.60 GB | 1 | 1.1 min |
| frontend_ac | 0.16 to 0.28 min | 0.42 GB | 4, 4 for ck_same_phase and 3 in `signoff/frontend.toml` | 1.0 min and the others' |
| buffer_dc | 0.02 min | 0.12 GB | 4 | 0.1 min |
| encoder_bench | 0.07 min | 0.01 GB | 1, and 1 for bubble_off_by_one | 0.1 min |
| section_mismatch, frontend_noise, power_blocks, lsb_ibias | | | none, datasheet only | |

The ramps are the longest single runs, and the two ramp rates at every corner
with the swapped_units fault take a third of the CPU. Every deck stays under
2.5 GB (the largest, a section deck of the yield bench, holds 1.46 GB), so
`make test` runs one signoff job for every 2.5 GB of free memory, and never
more than the cores, which gives eight jobs on this machine once 20 GB are
free. A two-core machine runs two jobs. The same CI pinned to two cores
(`taskset -c 0,1` on a clean clone of commit 3eefa0d, which differs from
21e84c9 in documents and the plot script alone) took 24.6 minutes of wall time
and 47.1 CPU minutes, since two jobs slow each other far less than eight. Six
other cores of the machine were partly busy with plots and yield runs
meanwhile.

## Benches

### Model and yield

`model/pecwin_adc_model.sv` is the real-number model. It runs in Icarus with the
encoder RTL behind its comparators, and takes its figures (follower
polynomial, the drop and H(s) of each section, the comparator trip point and
decision time) from block runs that model_thresholds and yield make at their
own corner. model_thresholds compares the model's seven thresholds with those
of the transistor front end and comparators. One clocked transient searches the
seven trip points at the pins in turn, to 0.06 mV, and a DC sweep in 0.1 mV steps
carries each to the input. The
yield bench draws 100 comparators and 1,498 sections in one mismatch draw,
refers their sigmas to the input and lets the model draw 1,000 converters about
the transistor thresholds. Each converter takes the codes of a 0.5 mV ramp over
the span of its own drawn thresholds, 4 mV beyond each end. The draw is simulated as seven section decks, one
for each unit count, and ten decks of ten comparators. Every deck takes a seed
of its own, 100 times the run's seed plus the deck's number (0 to 6 for the
sections, 7 to 16 for the comparators), because two decks on one seed repeat
one draw even under other instance names. The bench fails when two section
decks correlate above 0.6, or when two comparator decks agree within 0.5 mV at
every comparator, and it prints how near each kind came. It also prints the
worst section pair referred to the input (worst_section_pair_mv, with its
comparator), which section_pair_sigma holds. `make linearity` reads the DNL and INL of one drawn
model converter at tt, ss_cold and ss_hot (worst DNL 0.44 to 0.48 LSB, worst
INL 0.34 to 0.39 LSB).

### Threshold mismatch

section_mismatch makes the same section draw as the yield bench, 214 sections
of each unit count, and refers each comparator's section-pair sigma to the
input. It holds no row and serves the datasheet. The table gives the larger of
its two seeds (`signoff sim signoff/pecwin.toml section_mismatch --corner
ss_cold,ss_hot --samples 2` at commit c0c9989, the same draws as the yield
runs of `make test`), and the total adds the 100-comparator sigma that the
yield bench read on the same seed, taking the larger of the two seeds.
section_pair_sigma, a row of the project's own, holds the worst pair at
3.94 mV, the share that the 6.2 mV total of the yield budget leaves beside a
4.79 mV comparator offset.

| Comparator | Units n+, n- | Pair, ss_cold | Total, ss_cold | Pair, ss_hot | Total, ss_hot |
|---|---|---|---|---|---|
| 0 | 1, 7 | 2.85 mV | 5.57 mV | 2.21 mV | 5.52 mV |
| 1 | 2, 6 | 2.51 mV | 5.40 mV | 1.97 mV | 5.42 mV |
| 2 | 3, 5 | 2.42 mV | 5.36 mV | 1.89 mV | 5.39 mV |
| 3 | 4, 4 | 2.42 mV | 5.36 mV | 1.87 mV | 5.39 mV |
| 4 | 5, 3 | 2.42 mV | 5.36 mV | 1.89 mV | 5.39 mV |
| 5 | 6, 2 | 2.51 mV | 5.40 mV | 1.97 mV | 5.42 mV |
| 6 | 7, 1 | 2.85 mV | 5.57 mV | 2.21 mV | 5.52 mV |

The followers are ideal in these draws. Their mismatch shifts all seven
thresholds alike, an offset of the converter that leaves DNL and the yield
unchanged and that no figure here includes. Every total is under the 6.2 mV
budget. Af is 0.924 at ss_cold and 0.920 at ss_hot in the same runs, and the
100-comparator sigmas are 4.78 and 4.59 mV at ss_cold and 5.05 and 4.81 mV at
ss_hot.

### Encoder

encoder_bench compiles the real-number model, the encoder RTL and
`benches/encoder_bench.sv` with Icarus and runs them on
`model/pecwin_typical.params`. The testbench drives the model's inputs with a
slow ramp, a sine and steps to ±300 mV, and checks the code and flags of every
conversion just before the rising edge two periods after its sampling edge,
where the controller takes it (the code is registered on the falling edge 1.5
periods after it), against the model's own thresholds, found
by bisection on its DC decision. It then forces every thermometer word,
bubbles included, onto the encoder and checks the code against a reference of
its own (three-input majority, then the OR of the codes named by every step
from 1 to 0). A reset is held at the start and pulsed
between edges later. Every output sampled after it must be known, and every
conversion whose capture met a low rst_n must leave code 0 with both flags low. The
bench checks 4,297 conversions with no failure and no unknown output
(its run in `make test` at commit 21e84c9).

encoder_flow takes the encoder through the stock OpenROAD flow on
sky130_fd_sc_hd at 200 MHz (`flow/config.mk`, `flow/pecwin_encoder.sdc`) and
prints the worst figures of its two Liberty corners, read after routing on
the flow's own extracted parasitics. The flow runs in the bench's own folder,
and the figures below come from its run in `make test` at commit 21e84c9.

| Setting | Value |
|---|---|
| Slow Liberty | ss, -40 C, 1.60 V (slower than ss at 100 C in this library) |
| Fast Liberty | ff, -40 C, 1.95 V |
| Derate | 0.95 early, 1.05 late, cells and nets |
| Clock | 5.0 ns, 0.1 ns uncertainty, 0.15 ns transition |
| therm[6:0] | 1.7 ns after the rising edge at most, 0.2 ns at least, captured on the falling edge |
| rst_n | 1.0 ns after the rising edge at most, 0 ns at least |
| Clock source latency | 0.30 ns max, 0.17 ns min, the clock driver between the clk pin and the encoder |
| code, over, under | registered on the falling edge, no port buffers, 0.5 ns output delay against the next rising edge at the clk pin, 10 fF load |
| Hold repair margin | 0.1 ns |

| Figure | slow | fast | Judged |
|---|---|---|---|
| Setup slack | 0.104 ns | 0.455 ns | 0.104 ns |
| Hold slack | 0.802 ns | 0.176 ns | 0.176 ns |
| Route violations | | | 0 |

The first encoder registered its code on the rising edge after a ones count
and missed setup by 2.85 ns at the slow corner. The transition encoder and the
falling-edge output registers that close it, and the faults that a review of
that change found, are described in doc/notes/encoder_half_cycle_setup.md.

### Datasheet plots

`make plots` draws the datasheet pictures (doc/datasheet_*.png) from runs that
it keeps under build/datasheet: the transfer of adc_ramp at tt (at 9
conversions an LSB), the response of frontend_ac at tt with and without Ck,
the response of the same node at every trim code (trim_search at tt), the
comparator_offset histogram at
ss_cold (40 samples) and the section drops of section_mismatch at ss_cold
(seed 1). It adds DNL and INL from build/linearity/dnl_MODE_CORNER.txt when
`make linearity` has left them. The noise estimate, the power of each block and
the LSB against ibias come from benches that hold no row (frontend_noise,
power_blocks and lsb_ibias) and are given in the datasheet.

## Drawn core

The front end is drawn as one cell by `layout/pecwin_frontend.tcl`, a Magic
script that places the kit's device generators and paints the wires between
them. `make layout` writes `build/gds/pecwin_frontend.gds` and
`make layout-png` draws `doc/pecwin_frontend_layout.png` from it.

![Drawn front-end core](doc/pecwin_frontend_layout.png)

The seven comparator groups lie in one row, 15.5 um apart, with comparator 3 on
the axis. From the bottom each group holds its mirror row, the mirror-input
channel, the two sources with Ck and its trim units over them, the trim row of
switches and inverters, the ck_trim1, ck_trim0, vdda and vbp_sec tracks, the fp
and fn buses, and the strips. The followers and their loads sit above the row
on the axis, each follower in its own n-well tied to its source.

- Both sections of a comparator are mirror images about the group centre. Its
  four strips read A B B A, all centred on one line, and its mirror units read
  B A B A B A for outputs and inputs, so each section's input unit sits at the
  centroid of its own outputs. Each section has one pfet_01v8_lvt source, so the
  two sources sit side by side, each with its drain, the mirror input, on the
  inner side.
- Each mirror input runs from the drain down to a jog just under the source
  row, then down a gap between mirror units to its own track of metal 2 between
  two vssa tracks.
- Ck and its three 1 um trim units form one column over their own source: the
  2.01 um fixed part at the foot, the two weight-2 units above it on one bottom
  plate, and the weight-1 unit on top on its own. One metal-4 spine joins every
  top plate and reaches the drain on a stack beside Ck. The column lies on a
  vssa plate of metal 2 that screens it from the source.
- The trim row lies above the source row, in its n-well: from the inside, the
  inverters of bit 1 and bit 0, then the weight-1 and weight-2 switches. Each
  inverter has its pfet in the row and its nfet above the well on one gate
  poly, takes its trim line on metal 1 and drives its switch gate on local
  interconnect. The weight-1 plate reaches its switch on metal 3, and the
  weight-2 plate on metal 4 past the weight-1 unit, which turns its contact
  inwards for that.
- fp and fn stay on metal 3, away from every mirror input: from the bus to the
  outer strips of both switches, and down the outer side of the units to the Ck
  contact, with a metal-4 step over the nearer bus.
- ck_trim0 and ck_trim1 run the whole row on metal 2 under the vdda track, so
  vdda lies between them and vbp_sec. The screen plate ties to the top vssa
  track and feeds the inverter nfets and a substrate tap beside them.
- Each row end holds a dummy strip, a dummy mirror unit and a dummy source, all
  terminals on their own supply. The switches and inverters have none, since
  neither is matched: the switch sets a pole above 2 GHz and the inverters are
  static.

The sizes are one block of variables at the top of the script and must follow
`ip/pecwin_section.spice` and `ip/pecwin_buffer.spice`. The connections of the
fourteen sections (top, opposite phase, output, the trim lines on the inputs of
the inverters that drive the weight-1 and weight-2 switches, units) are one
table, and rows 2k and 2k+1 form the group of comparator k. LVS reads
`layout/pecwin_frontend.spice`, which includes the front end and its children.
The drawing problems met on the way and their fixes are in
doc/notes/frontend_layout_trim.md and the other frontend_layout notes.

| Check | Result |
|---|---|
| DRC, the kit's KLayout deck and Magic's full rules | no violation |
| LVS | 228 devices and 22 ports match |
| Size | 132.0 um by 63.2 um (8,342 um2) |

Wiring capacitance of the extracted core (`signoff extract signoff/frontend.toml
pecwin_frontend` on the script as committed). The first trim drawing, with nfet
switches on the mirror input (commit 3cecf77), and the core before the trim
(commit a6cb772), extracted the same way, are in brackets in that order:

| Net | Total | Schematic estimate before the layout |
|---|---|---|
| fp, fn | 133 fF each (135 fF; 119 fF) | 45 fF (Cw_fp 30 fF, Cw_well 15 fF) |
| sp0 to sp6, sn0 to sn6 | 8.8 to 9.6 fF (8.6 to 9.4 fF; 8.2 to 9.0 fF) | none inside the core |
| Mirror inputs | 12.0 to 12.5 fF (11.8 to 12.3 fF; 11.4 to 11.8 fF) | none |
| Opposite follower onto a mirror input | 0.70 fF at most (0.74 fF; 0.82 fF) | |
| Same-phase follower onto a mirror input | 0.046 fF at most (0.011 fF; under 0.01 fF) | |
| Unit bottom plates b0, b1 | 1.9 and 4.0 fF | none |
| Opposite follower onto b0, b1 | 0.19 and 1.07 fF | |
| b0, b1 onto the mirror input, beside the units | 0.27 and 0.70 fF | |
| ck_trim0, ck_trim1 | 36 and 31 fF (23 and 27 fF) | |

About 0.5 fF of the coupling from the opposite follower onto a mirror input lies
between the plates of the kit's Ck cell itself. With a switch open, the
opposite follower still reaches the mirror input through its coupling onto the
open plate, in series with the unit, about 0.1 fF for weight 1 and 0.6 fF for
weight 2 (doc/notes/frontend_layout_trim.md). The section-node and
mirror-input loads are what moved the bandwidth most on extraction
(doc/notes/frontend_extracted_bandwidth.md).

## Open items

`signoff/pending` lists every row that is not met and every part of the
specification that is not built, each with its reason. It holds the stretch
bandwidth ratio, which three recorded attempts show out of reach beside the
section matching (doc/notes/stretch_bandwidth_ratio.md). The design targets of
the plan that are not met, while the rows they protect are, and the findings
of the range crossings that no row judges, are listed in the datasheet under
"Design targets of the plan" and "Known limitations". `doc/design_review.rst`
keeps the review of the plan and the run that covers each case,
`doc/crossings.rst` records the runs at the crossings of the specification's
ranges, and `doc/notes/` keeps one note for each design failure met on the
way.
