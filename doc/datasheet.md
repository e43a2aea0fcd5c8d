# Pecwin datasheet

Pecwin is a 3-bit window flash ADC for SKY130 that converts the voltage error of a digital multiphase buck controller at 200 MS/s. Seven comparators have thresholds at 0, ±25, ±50 and ±75 mV of differential input, so one LSB is 25 mV. Outside the ±75 mV window the code saturates at 0 or 7 and raises its flag. The IP runs from 1.62 to 1.98 V and over a junction temperature of -40 to 105 C.

## Design

A pair of pfet_01v8_lvt source followers, each with its body tied to its source, buffers the two input halves onto fp and fn. Every comparator has its own analog section on each half: a res_high_po resistor of n units from the follower down to the section node, above a 1:2 nfet_01v8 mirror that sinks 20 uA. Comparator k sees k + 1 units on fp and 7 - k units on fn, so it trips at (k - 3) 25 mV, and every comparator works at the same section common mode. No comparator hangs on a shared ladder.

The resistor of each section forms a pole with the comparator input capacitance C01. A cap_mim_m3_1 capacitor Ck couples the opposite input phase into the mirror input of each section, and the mirror returns twice its current into the section node, which cancels part of C01. This technique follows Lecture 3, "High-speed ADCs for radiation-hardened SiGe processes", section 3.1.6. Ck follows the MIM corner while C01 does not, so a two-bit trim (ck_trim1, ck_trim0) adds or removes unit squares of Ck for the die.

The comparators are resistor-loaded NMOS preamplifiers driving StrongARM latches, each followed by a NAND SR latch that holds the decision through the reset phase. The preamplifier outputs are held at vdda from the falling clock edge until the latch has reset, so the latch input pair's channel charge cannot lift them above the supply or carry one decision into the next. The encoder (rtl/pecwin_encoder.sv) captures the seven decisions on the falling clock edge, removes single bubbles with a three-input majority, encodes the thermometer and registers the code and the flags on the next falling edge.

The LSB is Ru times the section current. The section current is copied from ibias through self-cascoded copies that sink at the reference diode's own drain voltage, so the integrator must feed ibias from a reference that tracks the res_high_po body resistance (the benches use benches/ibias_reference.spice, which gives 10 uA at tt and 27 C, 9.1 uA at ss_cold, 8.5 uA at ss_hot and 12.0 uA at ff_cold).

| Block | File | Content |
|---|---|---|
| pecwin_bias | ip/pecwin_bias.spice | Self-cascoded NMOS reference diode and copies, PMOS diodes for the section and follower sources, preamplifier tail diode |
| pecwin_buffer | ip/pecwin_buffer.spice | Two source followers on pfet_01v8 load sources |
| pecwin_section | ip/pecwin_section.spice | res_high_po of n units, 1:2 mirror, Ck from the opposite phase as a fixed part and two trim weights |
| pecwin_frontend | ip/pecwin_frontend.spice, layout/pecwin_frontend.tcl | Buffer and fourteen sections, the drawn core |
| pecwin_comparator | ip/pecwin_comparator.spice | Preamplifier with its output reset, StrongARM latch, SR latch |
| pecwin_clock | ip/pecwin_clock.spice | Clock drivers for the comparators and the encoder |
| pecwin_encoder | rtl/pecwin_encoder.sv | Capture, bubble suppression, encoding, output registers |
| pecwin_adc | ip/pecwin_adc.spice | Top level |
| Model | model/pecwin_adc_model.sv | Real-number model with the encoder RTL |

## Ports

| Port | Direction | Description |
|---|---|---|
| vinp, vinn | in | Differential input, 0.6 V common mode, ±300 mV without fold-back, driven through 1 kOhm on each input (the source of every figure in this datasheet) |
| clk | in | Sampling clock, 200 MHz nominal, 50% duty. The rising edge samples the input |
| rst_n | in | Active-low asynchronous reset of the encoder registers |
| ibias | in | 10 uA sunk into the IP at tt, tracking the res_high_po body |
| ck_trim1, ck_trim0 | in | Static Ck trim at vdda levels, code = 2 ck_trim1 + ck_trim0, default code 1 (see Ck trim) |
| code[2:0] | out | Offset binary, 0 below -75 mV and 7 above +75 mV |
| over | out | High with code 7 |
| under | out | High with code 0 |
| vdda, vssa | supply | Analog supply, 1.62 to 1.98 V |
| vddd, vssd | supply | Digital supply, at the same voltage as vdda |

## Timing

| Event | Time from the sampling edge (rising edge n) | Source |
|---|---|---|
| Comparator decision at 12.5 mV overdrive | 0.39 ns at tt, 0.58 ns at ss_cold, 0.59 ns at ss_hot, 0.27 ns at ff_cold | comparator_delay, schematic comparator, `make test` at commit 21e84c9 |
| Decision allowed by the encoder constraints | at most 1.7 ns, at least 0.2 ns after the next edge | flow/pecwin_encoder.sdc |
| Thermometer capture | falling edge, 0.5 period | rtl/pecwin_encoder.sv |
| code, over and under registered | falling edge, 1.5 periods | rtl/pecwin_encoder.sv |
| Outputs settled at the pins, with 10 fF on each output | 1.5 periods plus at most 2.0 ns at the slow corner (0.3 ns clock driver, 1.7 ns encoder) | comparator clock driver in ngspice, encoder_flow |
| Controller register, with 10 fF on each output | rising edge n + 2, with 0.5 ns of setup and wire left to it | flow/pecwin_encoder.sdc |

code, over and under are driven by the output registers themselves, with no buffer. A longer route to the controller needs a buffer beside the IP.

The encoder setup slack is 0.104 ns at the slow Liberty corner (ss, -40 C, 1.60 V) and 0.455 ns at the fast one (ff, -40 C, 1.95 V), and the hold slack is 0.802 and 0.176 ns, with a 5% derate and 0.1 ns of clock uncertainty (encoder_flow, routed, the flow's own parasitics, in `make test` at commit 21e84c9). A low rst_n clears the code to 0 and both flags. After it rises, the outputs keep that state until the first conversion captured after the release is registered, 1.5 periods after its sampling edge. The flow times rst_n as an input that rises at most 1.0 ns after a rising edge, clear of the falling edge that clocks every register.

## Results over the corners

Every figure below names the bench that made it and says whether it comes from the model, the schematic or the extracted layout. "Extracted" means the drawn front-end core from its extracted netlist (capacitance only) with the other blocks on their schematics. Every bench takes ibias from the tracking reference.

| Corner | Process | Supply | Temperature | Passives |
|---|---|---|---|---|
| tt | tt | 1.80 V | 27 C | typical |
| ss_cold | ss | 1.62 V | -40 C | high |
| ss_hot | ss | 1.62 V | 105 C | high |
| ff_cold | ff | 1.98 V | -40 C | low |

### Rows of the specification

Both configurations (signoff/pecwin.toml and signoff/frontend.toml) ran whole with `make test` on a clean clone at commit 21e84c9, at trim code 1. The tt yield comes from `make linearity` at commit c0c9989, which runs the yield bench on the same circuits with the same seeds. The input is driven through 1 kOhm on each half. Bandwidth and peaking depend on that source. A stiffer one lowers the bandwidth and a larger one raises the peaking.

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | Source, bench |
|---|---|---|---|---|---|---|
| Eight codes in order at 200 MS/s (codes_typical, codes) | at least 8 | 8 | 8 | 8 | 8 | extracted, adc_ramp |
| Power with the encoder (power) | at most 4.5 mW at tt | 2.76 mW | 2.08 mW | 2.16 mW | 3.53 mW | extracted, adc_ramp |
| Comparator offset sigma, 40 samples (comparator_offset_sigma) | at most 6 mV at ss_cold | | 4.08 mV | | | schematic comparator on the extracted front end, comparator_offset |
| Decision at 12.5 mV overdrive (decision_time) | at most 1.6 ns at ss_cold and ss_hot | 0.39 ns | 0.58 ns | 0.59 ns | 0.27 ns | schematic comparator on the extracted front end, comparator_delay |
| -1 dB bandwidth, worst of fourteen nodes (bandwidth) | at least 250 MHz | 458 MHz | 427 MHz | 359 MHz | 588 MHz | extracted, frontend_ac |
| Peaking, worst of fourteen nodes (peaking) | at most 1 dB | 0.58 dB | 0.70 dB | 0.68 dB | 0.50 dB | extracted, frontend_ac |
| Yield of 1,000 model converters, two mismatch draws (yield) | at least 90% at ss_cold and ss_hot | 99.5%, 99.8% | 99.5%, 99.8% | 99.5%, 99.7% | | model on schematic sigmas, yield |
| Model against transistor thresholds (model_thresholds) | at most 0.25 LSB at tt | 0.019 LSB | | | | model against the extracted front end, model_thresholds |
| Bandwidth with Ck over without, stretch (bandwidth_ratio_ck) | at least 2 | 1.44 | 1.63 | 1.45 | 1.37 | extracted, frontend_ac, out of reach |
| Eight codes in order at 250 MS/s, stretch (codes_250) | at least 8 | 8 | 8 | 8 | 8 | extracted, adc_ramp |
| Encoder bench (encoder_bench) | 0 failures | 0 of 4,297 conversions | | | | model with the encoder RTL, encoder_bench |
| Encoder reset (encoder_reset) | 0 unknown outputs | 0 | | | | encoder RTL, encoder_bench |
| Encoder routed (encoder_route) | 0 violations | 0 | | | | encoder_flow |
| Encoder setup slack (encoder_setup_slack) | at least 0 | 0.104 ns (slow Liberty), 0.455 ns (fast) | | | | routed, encoder_flow |
| Encoder hold slack (encoder_hold_slack) | at least 0 | 0.802 ns (slow), 0.176 ns (fast) | | | | routed, encoder_flow |

The project adds rows of its own in signoff/pecwin.toml, from the same run:

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | Source, bench |
|---|---|---|---|---|---|---|
| Worst section-pair sigma, samples 1 and 2 (section_pair_sigma) | at most 3.94 mV at ss_cold and ss_hot | | 2.85, 2.65 mV | 2.21, 2.08 mV | | schematic sections, yield |
| Section current drift from its tt ratio to twice ibias (section_current_drift) | at most 2% | 0.00% | 0.66% | 0.63% | 0.72% | schematic, buffer_dc |
| Trim codes whose g rises in order (trim_steps) | 4 | 4 | 4 | 4 | 4 | extracted, trim_search |
| g error at the chosen trim code (trim_g_error) | at most 0.08 | 0.035 (code 1) | 0.026 (code 0) | 0.010 (code 0) | 0.002 (code 2) | extracted, trim_search |
| Peaking at the chosen trim code (trim_peaking) | at most 0.8 dB | 0.58 dB | 0.44 dB | 0.46 dB | 0.64 dB | extracted, trim_search |
| Preamplifier outputs above vdda (comparator_overshoot) | at most 0.1 V | 0.046 V | 0.019 V | 0.032 V | 0.059 V | schematic comparator, comparator_delay |
| Decision memory (comparator_memory) | at most 1 mV | 0.51 mV | 0.33 mV | 0.37 mV | 0.16 mV | schematic comparator, comparator_delay |

The drawn core alone (signoff/frontend.toml) gives the same bandwidth and peaking at tt, ss_hot and ff_cold, passes the kit's DRC and matches its schematic in LVS. Figures in the unjudged cells were printed by the same runs.

### Front end, schematic and extracted

frontend_ac on the drawn core (extracted) and on its schematic (`--schematic`), and buffer_dc, which always runs on the schematic followers and sections, all at trim code 1 (`signoff sim signoff/pecwin.toml frontend_ac buffer_dc --corner tt,ss_cold,ss_hot,ff_cold`, with and without `--schematic`, at commit b010b89). The schematic holds no wire estimates inside the core, since the layout carries them, so it reads faster and peaks more. Ck was sized on the extracted core. g is Ki Ck / C01 over the fourteen section nodes, read at 20 MHz.

| Figure | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| -1 dB bandwidth, extracted | 458 MHz | 427 MHz | 359 MHz | 588 MHz |
| -1 dB bandwidth, schematic | 756 MHz | 728 MHz | 606 MHz | 957 MHz |
| Peaking, extracted | 0.58 dB | 0.70 dB | 0.68 dB | 0.50 dB |
| Peaking, schematic | 0.88 dB | 1.05 dB | 1.00 dB | 0.78 dB |
| g, extracted | 0.51 to 0.61 | 0.64 to 0.77 | 0.66 to 0.77 | 0.37 to 0.47 |
| Without Ck, extracted | 319 MHz | 262 MHz | 248 MHz | 429 MHz |
| Follower -1 dB at fp and fn, extracted | 458 MHz | 409 MHz | 347 MHz | 623 MHz |
| Follower gain Af, schematic (buffer_dc) | 0.922 | 0.924 | 0.920 | 0.925 |
| Section nodes over ±150 mV, schematic (buffer_dc) | 0.946 to 1.153 V | 1.118 to 1.324 V | 0.906 to 1.112 V | 0.970 to 1.177 V |
| Follower load source above its saturation voltage, lowest over ±150 mV (buffer_dc) | 0.47 V | 0.14 V | 0.32 V | 0.64 V |
| Section current drift from its tt ratio to twice ibias (buffer_dc) | 0.00% | 0.66% | 0.63% | 0.72% |

## Transfer and LSB

The seven transitions at tt fall at -75.0, -50.0, -25.0, 0.0, 25.0, 50.0 and 75.0 mV, and at the same points at ss_cold (adc_ramp, extracted, at 9 conversions an LSB, so read to one conversion step of 2.8 mV of ramp, `--at conversions_per_lsb=9` at commit b010b89). The rows run the same bench at 4.5 conversions an LSB.

The LSB follows the section current, which is a copy of ibias. On a fixed reference at tt (lsb_ibias, extracted, `--at ibias_ua=8,9,10,11,12` at commit b010b89) the mean LSB is the span of the outer two thresholds over six:

| ibias | 8 uA | 9 uA | 10 uA | 11 uA | 12 uA |
|---|---|---|---|---|---|
| Mean LSB | 20.06 mV | 22.53 mV | 24.99 mV | 27.46 mV | 29.92 mV |

A straight line gives LSB = 2.466 mV/uA times ibias plus 0.33 mV, within 0.002 mV. The reference must track the res_high_po body. On a fixed 10 uA (`make fixed-ibias`, at commit 0c21231 with the ramp of that commit, doc/crossings.rst) the outer transitions move to ±89.4 mV at ss_hot and ±65.0 mV at ff_cold, and all eight codes still appear in order.

![Transfer over the slow ramp at tt](datasheet_transfer.png)

## Bandwidth

Ck extends the -1 dB bandwidth from the input to the farthest comparator input from 319 to 458 MHz at tt on the extracted core with 1 kOhm on each input, and peaks 0.58 dB (the table above). The followers set the limit, since fp and fn reach 458 MHz alone, and the mirror-input pole is 6 to 8 times slower than the section pole after the mirror was sized for matching, so the stretch target of twice the bandwidth without Ck is not met (1.37 to 1.63, doc/notes/stretch_bandwidth_ratio.md).

![AC response with and without Ck at tt](datasheet_ac.png)

## Ck trim

Ck follows the MIM corner of the die while C01, mostly gate, junction and wire capacitance, does not. A two-bit trim sets Ck for the die. In each section Ck is a fixed 2.01 um square (9.33 fF at tt) and two binary weights of 1 um squares (one square for weight 1, two for weight 2, 2.65 fF a square at tt). Every top plate sits on the mirror input, and each weight reaches the opposite follower through a pfet_01v8_lvt switch (w 0.7 and 1.4 um, l 0.35 um) driven by a minimum inverter from its trim input. An nfet switch on the mirror input does not turn on at ss and -40 C (doc/notes/trim_switch_headroom.md).

| Port | Use |
|---|---|
| ck_trim1, ck_trim0 | Static inputs at vdda levels, code = 2 ck_trim1 + ck_trim0. Code 1 is the untrimmed Ck and the default. Every row of the specification is judged at code 1 |

The code is set once for the die, from the wafer's MIM capacitance or from a bandwidth test, and held while the converter runs. Each code adds one unit square to Ck, which raises g = Ki Ck / C01 by 0.11 (ff_cold) to 0.20 (ss_cold) and loads fp and fn with the closed units' plates. One target g_t = 0.52 serves every corner, and trim_search picks the code whose mean g over the fourteen nodes lies nearest it.

g, -1 dB bandwidth and peaking by code (trim_search, extracted, `signoff sim signoff/pecwin.toml trim_search --corner tt,ss_cold,ss_hot,ff_cold` at commit b010b89). g is the mean over the fourteen section nodes with the lowest and highest node in brackets. Bandwidth and peaking are the worst over the fourteen nodes, and the follower column is the -1 dB of fp and fn alone.

| Corner | Code | g | Bandwidth | Peaking | Follower -1 dB |
|---|---|---|---|---|---|
| tt | 0 | 0.396 (0.359 to 0.446) | 458 MHz | 0.39 dB | 487 MHz |
| tt | 1 | 0.555 (0.512 to 0.613) | 458 MHz | 0.58 dB | 458 MHz |
| tt | 2 | 0.693 (0.643 to 0.758) | 453 MHz | 0.74 dB | 440 MHz |
| tt | 3 | 0.842 (0.787 to 0.913) | 437 MHz | 0.90 dB | 420 MHz |
| ss_cold | 0 | 0.494 (0.447 to 0.558) | 427 MHz | 0.44 dB | 433 MHz |
| ss_cold | 1 | 0.696 (0.641 to 0.772) | 427 MHz | 0.70 dB | 409 MHz |
| ss_cold | 2 | 0.875 (0.810 to 0.961) | 417 MHz | 0.91 dB | 395 MHz |
| ss_cold | 3 | 1.067 (0.994 to 1.163) | 405 MHz | 1.13 dB | 378 MHz |
| ss_hot | 0 | 0.510 (0.469 to 0.563) | 368 MHz | 0.46 dB | 371 MHz |
| ss_hot | 1 | 0.710 (0.660 to 0.772) | 359 MHz | 0.68 dB | 347 MHz |
| ss_hot | 2 | 0.884 (0.827 to 0.956) | 347 MHz | 0.86 dB | 332 MHz |
| ss_hot | 3 | 1.072 (1.007 to 1.152) | 335 MHz | 1.04 dB | 317 MHz |
| ff_cold | 0 | 0.289 (0.253 to 0.338) | 588 MHz | 0.33 dB | 657 MHz |
| ff_cold | 1 | 0.412 (0.372 to 0.468) | 588 MHz | 0.50 dB | 623 MHz |
| ff_cold | 2 | 0.518 (0.473 to 0.580) | 587 MHz | 0.64 dB | 600 MHz |
| ff_cold | 3 | 0.633 (0.584 to 0.700) | 583 MHz | 0.79 dB | 575 MHz |

Every node's g rises in order over the four codes at every corner (trim_steps 4). The chosen code is 1 at tt (g error 0.035), 0 at ss_cold (0.026) and ss_hot (0.010), and 2 at ff_cold (0.002), with 0.58, 0.44, 0.46 and 0.64 dB of peaking. Codes 2 and 3 at the slow corners peak past the trim's 0.8 dB and code 3 at ss_cold past the specification's 1 dB, so a die must not be trimmed up without knowing its MIM corner.

The trim leaves the bandwidth where the followers put it. The worst node's -1 dB lies within 7% of the followers' own at every code of tt, ss_cold and ss_hot and within 11% at ff_cold, and it falls by 1 to 9% from code 0 to code 3, because every closed unit adds its plate to fp or fn. The trim's switches, units and inverters cost 6 to 9% of the bandwidth at code 1 against the core before the trim, which reached 491, 456, 395 and 628 MHz at tt, ss_cold, ss_hot and ff_cold (`make test` at commit 9807434).

The code for each MIM corner comes from `make trim-map`, which runs trim_search at 1.8 V and 27 C with each transistor corner and low, typical and high passives (commit 558c5bb; the kit ties the MIM corner to the resistor corner). The code follows the MIM corner alone:

| Transistors | Low MIM | Typical MIM | High MIM |
|---|---|---|---|
| tt | code 2 (g error 0.011, 0.60 dB) | code 1 (0.035, 0.58 dB) | code 0 (0.016, 0.48 dB) |
| ss | code 2 (0.011, 0.58 dB) | code 1 (0.035, 0.57 dB) | code 0 (0.016, 0.48 dB) |
| ff | code 2 (0.013, 0.61 dB) | code 1 (0.037, 0.58 dB) | code 0 (0.014, 0.49 dB) |

![Front-end response at every trim code at tt](datasheet_trim.png)

## Mismatch and yield

Each comparator's threshold error is its own offset plus that of its two sections. Both are drawn from schematic Monte Carlo in one mismatch draw a sample (the yield bench): 100 comparators at the section common mode, each finding its own trip point by an eight-step search at its pins (doc/notes/yield_comparator_search.md), and 1,498 sections by DC, 214 of each unit count. The followers are ideal in these draws. Their mismatch shifts all seven thresholds alike, an offset of the converter that leaves DNL and the yield unchanged and that no figure here includes. Every sigma is referred to the input by Af of the same corner. The model then draws 1,000 converters about the nominal thresholds of the transistor front end and counts those that are monotonic with every |DNL| below 1 LSB. The ss rows come from `make test` at commit 21e84c9 and the tt rows from `make linearity` at commit c0c9989, which runs the same bench with the same seeds and read the same figures at ss_cold and ss_hot.

| Corner, sample | Comparator sigma | Worst section pair | Worst total | Yield |
|---|---|---|---|---|
| ss_cold, 1 | 4.78 mV | 2.85 mV | 5.57 mV | 99.5% |
| ss_cold, 2 | 4.59 mV | 2.65 mV | 5.30 mV | 99.8% |
| ss_hot, 1 | 5.05 mV | 2.21 mV | 5.52 mV | 99.5% |
| ss_hot, 2 | 4.81 mV | 2.08 mV | 5.24 mV | 99.7% |
| tt, 1 | 4.95 mV | 2.37 mV | 5.49 mV | 99.5% |
| tt, 2 | 4.71 mV | 2.22 mV | 5.21 mV | 99.8% |

Every total stays under the 6.2 mV that the plan allows, and every section pair under the 3.94 mV of the section_pair_sigma row. The 40-sample offset row reads 4.08 mV at the pins at ss_cold (4.42 mV at the input), where the 100-comparator draws read 4.6 to 5.1 mV at the input. A 40-sample sigma is known to about 11%, and the yield bench drives its comparators through a four-unit resistance in place of the whole front end. With ten draws at each ss corner (`signoff sim signoff/pecwin.toml yield --corner ss_cold,ss_hot --samples 10` at commit 2a5fed7, outside CI), the lowest yield was 99.4% at ss_cold and 99.5% at ss_hot, against the 92% that the plan asks of the lowest of ten. The comparator sigma ranged over 4.15 to 4.93 mV at ss_cold and 4.40 to 5.17 mV at ss_hot, the worst section pair over 2.59 to 2.89 mV and 2.02 to 2.24 mV, and the worst total reached 5.66 mV. On the core before the trim (commit 536fd78), with comparator 2 built with its units exchanged (the swapped_units fault), the yield fell to 22.6% and 23.4% at ss_cold.

![Comparator offset at ss_cold](datasheet_offset.png)

![Section drops at ss_cold](datasheet_section_drops.png)

## Linearity

`make linearity` (commit c0c9989) takes the block figures and sigmas that the yield bench left at tt, ss_cold and ss_hot (sample 1), draws one converter from them with seed 1, and reads its DNL and INL from code-density histograms of a slow ramp (0.0008 LSB a conversion, 13,001 conversions) and of a sine (110 mV, 65,536 conversions, 1,031 cycles). The two methods agree within 0.002 LSB. The LSB is the end-point one.

| Corner | LSB | Worst DNL | Worst INL | Transitions |
|---|---|---|---|---|
| tt | 24.76 mV | +0.46 LSB | +0.37 LSB | -77.2, -46.9, -27.6, 8.5, 28.7, 49.8, 71.3 mV |
| ss_cold | 24.70 mV | +0.48 LSB | +0.41 LSB | -78.1, -46.5, -27.9, 8.7, 28.1, 49.3, 70.1 mV |
| ss_hot | 24.61 mV | +0.46 LSB | +0.36 LSB | -76.5, -46.8, -27.5, 8.4, 28.7, 49.5, 71.1 mV |

The same draw is used at every corner, so the pattern repeats. Over the 1,000 converters of each yield run the worst |DNL| of any converter reached 1.14 to 1.25 LSB, which is why 0.2 to 0.5% of them fail. No drawn converter was non-monotonic. The nominal model converter places its thresholds within 0.019 LSB of the transistor ones at tt (model_thresholds).

![DNL and INL of the model](datasheet_linearity.png)

## Noise

ngspice has no periodic noise analysis and its devices are silent in transient, so the noise is an estimate from .noise (frontend_noise, extracted, `signoff sim signoff/pecwin.toml frontend_noise --corner tt,ss_cold,ss_hot,ff_cold` at commit b010b89). The comparators are held in their reset phase, so every preamplifier runs and the latch inputs load it, and the latch itself is left out. The noise is taken at comparator 0 with the input at its threshold and referred to the input by the gain at 10 MHz, over 1 MHz to 10 GHz.

| Input-referred rms noise | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| Total at the preamplifier output | 0.81 mV | 0.68 mV | 0.92 mV | 0.72 mV |
| 1 MHz to 1 GHz | 0.75 mV | 0.64 mV | 0.85 mV | 0.65 mV |
| Followers | 0.19 mV | 0.17 mV | 0.20 mV | 0.18 mV |
| Sections | 0.48 mV | 0.45 mV | 0.52 mV | 0.45 mV |
| Preamplifier | 0.61 mV | 0.46 mV | 0.72 mV | 0.52 mV |
| 1 kHz to 1 MHz, a slowly drifting offset | 0.15 mV | 0.15 mV | 0.15 mV | 0.14 mV |

The estimate is about 0.03 LSB rms, small beside the 4 to 5 mV of comparator offset.

## Power

Power is taken from transients over the slow ramp at 200 MS/s, as the average of both supplies. The totals at every corner are in the table of rows above.

| Block group at tt, 1.8 V, 27 C | Power |
|---|---|
| Bias tree | 0.054 mW |
| Followers with their loads, which also carry the section current | 1.408 mW |
| Section sources (mirror inputs) | 0.254 mW |
| Comparators | 0.765 mW |
| Clock driver | 0.232 mW |
| Encoder | 0.050 mW |
| Sum | 2.763 mW |

The split comes from power_blocks (`signoff sim signoff/pecwin.toml power_blocks --corner tt` at commit b010b89), which rebuilds the converter with one supply source a block group and uses the schematic followers and sections, since the drawn core has one vdda. The section currents are static, so the sum agrees with adc_ramp on the extracted core at the same commit (2.7624 mW) within 0.1 uW.

## Area and layout

The drawn core (pecwin_frontend, the followers and the fourteen sections with their Ck and its trim) measures 132.0 um by 63.2 um (8,342 um2). It is drawn by layout/pecwin_frontend.tcl from the kit's device generators, passes the kit's DRC and matches its schematic in LVS (228 devices, 22 ports). The two sections of each comparator form a common-centroid group, and each Ck with its trim units forms one column over its own section source beside its mirror. The comparators, bias tree, clock driver and encoder are not drawn yet.

![Drawn front-end core](pecwin_frontend_layout.png)

## Design targets of the plan

The plan set budgets for the blocks that protect the rows. Every row holds, but these targets are not met, and are kept here so that the margins are known:

| Target | Plan | Reached | Source |
|---|---|---|---|
| Follower -1 dB with its load | at least 1.5 GHz | 458 MHz at tt, 347 MHz at ss_hot, trim code 1 | frontend_ac, extracted, commit b010b89 |
| Mirror-input pole tm over section pole ts | at most 2.5 | 7.6 at tt, 8.3 at ss_hot | AC runs on the schematic, doc/notes/section_matching.md |
| Compensated -1 dB bandwidth, worst corner | 450 MHz | 359 MHz at ss_hot, trim code 1 | frontend_ac, extracted, commit b010b89 |
| Preamplifier input capacitance | 12 fF | 13 to 15 fF | doc/notes/comparator_offset.md |

## Known limitations

- The stretch ratio of bandwidth with Ck over without is 1.37 to 1.63 against 2 at trim code 1, out of reach beside the section matching (doc/notes/stretch_bandwidth_ratio.md).
- The followers set the bandwidth at every trim code, so a higher code buys peaking and no bandwidth. Codes 2 and 3 at the slow corners peak past the trim's 0.8 dB, and code 3 at ss_cold past 1 dB.
- The section current drifts up to 0.72% from its tt ratio to twice ibias at the locked corners and up to 1.21% at the crossings (ss, -40 C and 105 C, low passives), a gain error of the LSB and not a DNL error (doc/notes/section_current_low_passives.md).
- With typical or fast transistors at 105 C and high passives the lowest section node falls to 0.73 V, under the 0.85 V floor of the plan, and the preamplifier tail leaves saturation. The comparator still decides in 0.43 ns with an offset sigma of 4.10 mV over 40 samples there (doc/crossings.rst).
- The two section sources of a group sit side by side, not in a common centroid. They carry 2 to 10% of the section error variance.
- Only the front-end core is drawn. The comparators, bias tree, clock driver and encoder run from their schematics and the encoder's mapped netlist.
