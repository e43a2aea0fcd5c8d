Design review
=============

The plan was reviewed before any circuit work by reviewers who had no part in
it, working from the specification and the plan alone. Each finding below is a
case they could show. The second table holds the cases of a later reading of
the plan. The last column says which bench or run covers each case and whether
it has been run. Figures marked extracted come from the drawn front-end core,
the rest from the schematic.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - Ck follows the MIM corner while C01 does not, so a g of 0.85 at tt
       becomes about 1.0 at the cap-high corners and the response peaks past
       1 dB.
     - high
     - Ck is sized on the extracted core so that g stays at or under 0.73
       at the cap-high corners, with the mirror output Cgd counted against
       it. g is then 0.49 to 0.59 at tt (extracted).
     - frontend_ac peaking on all fourteen nodes at every corner, run in CI
       (at most 0.70 dB, extracted). With tt transistors and high passives
       it peaks 0.74 dB (``make crossings``, doc/crossings.rst). The Ck sweep
       of 0.8 to 1.2 times (doc/crossings.rst, review runs) peaks at most
       0.77 dB at tt and 0.90 dB at ss_cold, both at 1.2 times.
   * - R2
     - With Ru I = 12.5 mV / Af the LSB grows to 30.9 mV, and at ss_hot the
       top threshold reaches the end of the ramp.
     - high
     - Ru I = 12.5 mV times Af, with Af = 0.921 from buffer_dc at tt. The
       ramp spans ±100 mV, past the outer thresholds at the widest LSB of
       every corner (±79 mV) and of the fixed-reference run (±89 mV at
       ss_hot). Ru also takes in the section current that the mirror really
       sinks.
     - adc_ramp at every corner prints the seven transitions. buffer_dc
       prints Af. model_thresholds, run in CI at tt, places the model's seven
       thresholds within 0.019 LSB of the transistor ones (``make test`` at
       commit 21e84c9).
   * - R3
     - Mirror matching and a fast mirror pole cannot both hold.
     - high
     - The mirror at gm/I of 18 (w 5 l 0.7) left a widest-pair error of
       4.9 mV at ss_cold. The section current is now doubled with Ru halved,
       and the mirror (w 2.5 l 1.5) runs at gm/I near 9 with about the same
       gm, which halves its ratio error. tm/ts is 7.6 at tt and 8.3 at
       ss_hot on the schematic, far above the 2.5 budget, because ts halved
       with Ru, and the bandwidth row still holds at every corner.
     - frontend_ac at every corner, run in CI. The yield bench's draw of
       about 1,500 sections at ss_cold and ss_hot, two draws each, run in CI
       with the row section_pair_sigma: worst pair 2.85 mV at ss_cold against
       3.94 mV (``make test`` at commit 21e84c9,
       doc/notes/section_matching.md).
       The yield bench, run in CI at ss_cold and ss_hot with two draws each,
       prints the comparator and section sigmas apart: 4.55 to 5.08 mV and
       2.00 to 2.57 mV, with a yield of 99.4 to 99.8%.
   * - R4
     - A trip point read at the source counts the section mismatch as
       comparator offset.
     - high
     - comparator_offset reads v(inp) - v(inn) at the comparator pins, and
       prints the source trip point apart.
     - comparator_offset at ss_cold, 40 samples, run in CI: 4.12 mV at the
       pins of comparator 0 through the extracted front end. In a copy with
       sn0 one unit short (6 in place of 7) in the schematic and the layout,
       run nominally, the pin offset moved by 0.057 mV at tt and 0.002 mV at
       ss_cold while the source trip point moved by 12.56 and 11.91 mV, one
       unit divided by Af (doc/crossings.rst, review runs).
   * - R5
     - A yield taken from about eight comparators a run depends on the seed.
     - medium
     - The yield bench uses 100 comparators and 1,498 sections in one draw.
       The comparators find their trip points by a search at their pins in
       place of a shared ramp, which read the same sigma within 0.01 mV on
       one draw at a third of the cost (doc/notes/yield_comparator_search.md).
     - The yield row in CI (two draws at ss_cold and ss_hot, 99.4 to 99.8%).
       With ten draws at each ss corner, outside CI, the lowest was 99.2%
       at ss_cold and 99.5% at ss_hot (sample 9 at ss_cold, killed for
       lack of memory in the first run, read 99.6% when repeated).
   * - R6
     - A one-unit short moves a threshold by half an LSB and escapes the
       yield row.
     - medium
     - The planted circuit fault for the model exchanges n+ and n- in
       comparator 2.
     - The swapped_units fault entry, which patches the schematic and the
       layout script, run in CI. The yield falls to 22.6 and 23.4% at
       ss_cold, because the majority takes comparator 3 for a bubble and
       code 4 goes missing.
   * - R7
     - A same-phase Ck on a narrow section hides in a differential average.
     - medium
     - Bandwidth and peaking are the worst over the fourteen comparator
       input nodes, and the fault is planted on sn0.
     - The ck_same_phase fault entry, run in CI. On the extracted core its
       bandwidth falls to 171.8 MHz at ss_hot and below 250 MHz at three of
       the four corners. It stays above at ff_cold (323.6 MHz), since the
       sections have been faster since Ru was halved.
   * - R8
     - The follower had no line in the bandwidth budget.
     - medium
     - frontend_ac prints the follower response at fp and fn. The 1.5 GHz
       budget is not met (fp reaches 510 MHz at tt and 389 MHz at ss_hot,
       extracted), because the section tops load fp with their full C01
       above the mirror pole, and the drawn core adds 119 fF of wiring on
       each of fp and fn. The follower current was raised to about 255 uA at
       tt for the extracted load. The section-node row still holds.
     - frontend_ac at every corner, run in CI. The run with a 0 Ohm source
       was done by hand at tt (369 MHz at the section nodes, lower than with
       1 kOhm).
   * - R9
     - Follower headroom at ss_cold.
     - medium
     - Follower w 120 l 0.42 in moderate inversion, load source near 0.1 V
       of overdrive. At ss_cold fp reaches 1.346 V and the load keeps
       0.145 V above Vdsat.
     - buffer_dc at every corner. At ss, 1.62 V and -40 C with low passives
       (``make crossings``) fp reaches 1.371 V and the load keeps 0.102 V,
       just above the 0.1 V of the budget.
   * - R10
     - A diode-loaded preamplifier has no headroom at ss_cold.
     - medium
     - res_high_po loads dropping about 0.36 V. Every preamplifier device is
       saturated at ss_cold with +110 mV from 1.09 to 1.40 V of common
       mode. Below about 0.95 V the tail enters shallow triode, which the
       outer comparators meet at ss_hot, and the decision hardly moves.
     - Operating point by hand at ss_cold, then comparator_delay and
       comparator_offset in CI, both on comparator 0 through the front end at
       its trip point. Its section common mode there is 1.22 V at ss_cold and
       1.01 V at ss_hot, where the decision takes 0.63 ns and the offset
       sigma is 4.22 mV (40 samples, not judged). At the hot crossings it
       falls to 0.83 V with ff transistors and high passives, where the
       offset sigma is 4.25 mV (40 samples, doc/crossings.rst).
   * - R11
     - The resistor heads were missing from the budget.
     - medium
     - Heads are carried in R, ts and the common drop, and cancel between the
       halves because both have two strips of one width.
     - frontend_ac prints bw_nock_mhz at every corner: 339 MHz at tt and
       264 MHz at ss_hot (extracted), above the 275 and 235 MHz of the budget
       since Ru was halved.

Cases from a second reading
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - S1
     - The corner benches fed a fixed 10 uA while the product's reference
       tracks the resistor, so at ss_hot the LSB grew to about 29.8 mV with
       19% more current everywhere, and the yield figure would be taken at a
       bias the product never has.
     - high
     - Every bench takes ibias from benches/ibias_reference.spice, a current
       that follows a res_high_po strip and gives 10 uA at tt and 27 C (9.1,
       8.5 and 12.0 uA at ss_cold, ss_hot and ff_cold). With tracking=0 it
       gives a fixed 10 uA for the extra run.
     - Every bench in CI uses the tracking reference. The fixed 10 uA run is
       ``make fixed-ibias``, outside CI. On the final design the outer
       transitions of adc_ramp fall at ±89.4 mV at ss_hot and ±65.0 mV at
       ff_cold at 200 MS/s, against ±75.8 mV on the tracking reference, and
       all eight codes still appear in order at every corner at 200 and
       250 MS/s (doc/crossings.rst, review runs). The yield runs on the
       tracking reference, 99.6 and 99.8% at ss_hot.

Cases from the review of the revision
-------------------------------------

The revision after the first cut was read by a reviewer who had no part in it,
working from the specification, the first cut's netlists, benches and results
and the locked limits. Figures marked extracted come from the drawn core
(build/gds/pecwin_frontend.gds, extracted by signoff), the rest from the
schematic.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R12
     - Drawing the core drops the 8 fF estimate of each section-to-comparator
       wire, which lies outside the drawn cell. C01 then falls by a quarter
       and g rises to 0.83 to 0.96 at the cap-high corners, where the first
       cut already peaked past 1 dB near g of 0.85.
     - high
     - The fourteen 8 fF loads moved up into pecwin_adc and into the deck
       that frontend_ac writes. Ck was sized on the extracted core with those
       loads (2.3 um a side), which puts g at 0.60 to 0.73 at the cap-high
       corners. The extracted core carries 8.2 to 9.0 fF more on each section
       node than the schematic, so g came out lower, not higher
       (doc/notes/frontend_extracted_bandwidth.md).
     - frontend_ac on the extracted core at every corner, in both
       configurations, run in CI. Peaking is at most 0.70 dB (ss_cold) in
       signoff/pecwin.toml and 0.69 dB (ss_hot) in signoff/frontend.toml.
   * - R13
     - The unit assignment cannot rescue the outer comparators. At a section
       current error near 5.7% the outer pair adds about 5 mV and the total
       reaches 7.3 mV against 6.2 mV.
     - high
     - Section current doubled with Ru halved, mirror at gm/I near 9, strips
       1.41 um wide, follower loads raised by the added section current. The
       unit assignment is unchanged, so every comparator trips at the same
       section common mode.
     - The yield bench's section draw at ss_cold and ss_hot, seeds 1 and 2,
       run in CI with the row section_pair_sigma: worst pair 2.85 mV at
       ss_cold and 2.21 mV at ss_hot, referred to the input (4.89 and 3.77 mV
       on the first cut). With the 100-comparator sigma of the same draw the
       worst totals are 5.57 and 5.52 mV (``make test`` at commit 21e84c9).
       section_mismatch makes the same draw for the datasheet, outside CI.
   * - R14
     - The flat extracted netlist breaks the benches and LVS as written:
       frontend_ac removed Ck only inside pecwin_section, buffer_dc probed
       devices inside the front end, and LVS found no definition of the
       children once they were no longer listed.
     - medium
     - frontend_ac removes every cap_mim_m3_1 of the netlist it is given and
       probes only the ports and the labelled nets fp and fn. buffer_dc
       includes the follower and section schematics itself. LVS reads
       layout/pecwin_frontend.spice, which includes the front end and both
       children.
     - signoff run of both configurations with the drawn core, in CI. The
       ck_same_phase fault patches the schematic and the layout script and
       still fails the bandwidth row: 171.8 MHz at ss_hot, and below 250 MHz at
       three of the four corners (323.6 MHz at ff_cold).
   * - R15
     - A separate Ck array would put a few fF of coupling from the opposite
       follower on the mirror inputs and move g by about 0.15.
     - medium
     - Each Ck sits over its own section source, beside its mirror. Each
       mirror input runs on metal 2 between two vssa tracks, and fp and fn
       reach the Ck bottom plates on metal 3.
     - signoff extract of the drawn core: 0.82 fF from the opposite follower
       onto each mirror input, of which about 0.6 fF lies between the plates
       of the kit's Ck cell itself, and under 0.01 fF from the same-phase
       follower. Extracted g beside the schematic's at every corner is in
       the README.
   * - R16
     - 14 copies of a pair give a sigma known only to 20%, and sigmas read at
       the section nodes sit on a scale 1/Af larger than the input's.
     - medium
     - 214 sections of each unit count in one DC draw, and every pair sigma
       divided by Af of the same corner.
     - section_mismatch prints each unit sigma, its copy count, Af and
       every pair. Its two seeds differ by at most 0.36 mV on any pair at
       ss_cold and 0.27 mV at ss_hot.

Review of the encoder timing change
-----------------------------------

The first encoder missed setup by 2.85 ns at the slow Liberty corner, so the
ones count became a transition encoder and the outputs are now registered on
the falling edge (doc/notes/encoder_half_cycle_setup.md). A reviewer who had
no part in the change read it with the specification, the plan's encoder
timing, the RTL, the SDC, the benches and the clock driver, and worked the
cases with Icarus, static timing on copies of the routed block and short
ngspice runs of the clock driver.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - E1
     - The 0.5 ns output delay was taken against the encoder's own clock,
       which pecwin_clock puts 0.17 to 0.29 ns behind the clk pin that the
       controller uses. Against the pin the slow-corner slack was -0.07 ns.
     - medium
     - The SDC gives the clock 0.30 ns (max) and 0.17 ns (min) of source
       latency and measures the outputs against the clk pin. The ports are
       driven without port buffers.
     - encoder_flow in CI: setup slack 0.10 ns at the slow corner (thermometer
       input to capture), hold 0.18 ns at the fast corner.
   * - E2
     - The first falling edge after reset loaded the outputs from the
       cleared capture register, so the controller took code 0 with under
       high for a conversion that no comparator made.
     - medium
     - A register (primed) holds the outputs in reset until a real capture
       has been encoded.
     - encoder_bench checks every conversion whose capture met a low rst_n.
       A copy without primed gives 2 failures.
   * - E3
     - encoder_bench read each code just after the controller's edge, so an
       encoder one period late passed.
     - medium
     - The bench reads just before rising edge n + 2.
     - encoder_bench in CI, 0 failures in 4297 conversions.
   * - E4
     - The port table gave the code as valid 1.5 cycles after sampling,
       while it reaches the pins up to 2 ns later.
     - low
     - The port table and the datasheet give the registering edge and the
       controller's edge.
     - README and doc/datasheet.md.
   * - E5
     - adc_ramp released rst_n on the falling edge that now clocks every
       register.
     - low
     - rst_n rises 0.5 ns after a rising edge.
     - adc_ramp at every corner in CI.
   * - E6
     - adc_ramp reads at the ideal edge on a netlist with no clock tree or
       port buffers, so it does not judge the output timing.
     - low
     - Stated in doc/notes/encoder_half_cycle_setup.md. The output timing is
       judged by encoder_flow.
     - encoder_flow in CI.

Checked and found sound in this review: capture setup and SR latch hold in
the transistor converter (the latest decision 1.97 ns before capture at
ss_cold, the next decision 2.70 ns after it at ff_cold), the encoder on all
36 words one bit from a thermometer (the same codes as the ones count), and
two-step words, which need two comparators out of order by more than 5 sigma.

Review of the work beyond the specification
-------------------------------------------

A reviewer who had no part in the plan read its sections on the Ck trim and
the later versions with the specification, the built netlists, the datasheet
and the design notes, and worked each case by hand. The cases marked C were
found afterwards in the project's own runs at the crossings and on the
comparator's inner nodes. Figures marked extracted come from the drawn core
with the trim.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - T1
     - The first trim budget had no solution. Code 1 already peaks 0.61 to
       0.70 dB, and peaking and bandwidth both rise with Ck (1.3 times Ck
       gave 0.99 dB at ss_cold), so no code could give at most 0.5 dB with
       at least code 1's bandwidth.
     - high
     - The trim holds g near one target g_t at every corner, within 0.08,
       with at most 0.8 dB of peaking, and the search fails when no code
       qualifies. On the drawn core each code adds 0.11 (ff_cold) to 0.20
       (ss_cold) to g, so only targets from 0.48 to 0.57 serve every corner.
       g_t is 0.52. A target near 0.65 would take code 3 at ff_cold, which
       peaks 0.82 dB.
     - trim_search in CI at every locked corner with the rows trim_steps,
       trim_g_error and trim_peaking, and at the six crossings with
       ``make crossings`` (doc/crossings.rst). ``make trim-map`` gives the
       code of each MIM corner at each transistor corner.
   * - C1
     - The plan's nfet trim switch on the mirror input does not turn on at
       ss_cold. The mirror input sits at 0.82 to 0.85 V there, so a gate at
       vdda leaves 0.8 V of drive against a threshold that the body effect
       lifts to about that. On the schematic the weight-1 unit added 0.013 to
       g in place of about 0.28. The review had found a W/L near 3 enough for
       80 ps at ss_cold by hand, without the body effect.
     - high
     - The switches are pfet_01v8_lvt on the opposite-phase side, from fp or
       fn (0.85 to 1.4 V) to each unit's bottom plate, with a minimum
       inverter per bit in each section. Ron Cu is under 70 ps at every
       corner (doc/notes/trim_switch_headroom.md).
     - trim_steps reads 4 at every corner and crossing, extracted.
   * - C2
     - With slow transistors, low passives, 1.62 V and -40 C every section
       current was 9% short, because the nfet copy that feeds the
       section-source diode worked at 0.11 V of drain voltage against the
       reference diode's 0.71 V. The outer transitions fell at ±70.4 mV.
     - medium
     - Every nfet copy of ibias and the reference are self-cascoded pairs, so
       the lower device of each works at the reference's own drain voltage,
       and the section-source diode and sources are pfet_01v8_lvt, which
       keeps vbp_sec at 0.54 V or more. Ru went from 585 to 564 Ohm with the
       tt section current (doc/notes/section_current_low_passives.md).
     - buffer_dc prints section_current_drift_pct, held at 2% at every locked
       corner by the project row section_current_drift. The worst drift is
       0.72% at the locked corners and 1.21% at the crossings, against 4.54%
       and 7.84% before.
   * - C3
     - At every reset the latch input pair's channel charge lifted the
       preamplifier outputs above the supply, to 1.98 V at ss_hot and
       2.71 V at ff_cold, and the 24 kOhm loads took about 2 ns to bring them
       back, so each decision left a residue on the next.
     - medium
     - Each preamplifier output is held at vdda by a pair of pfets from the
       falling clock edge until the latch nodes are back high, released by
       one signal for both outputs so the release does not follow the last
       decision. The comparator clock branch was widened for the added gate
       load (doc/notes/comparator_kickback.md).
     - comparator_delay prints preamp_overshoot_v and memory_shift_mv, held
       at 0.1 V and 1 mV at every corner by the project rows
       comparator_overshoot and comparator_memory.
   * - C4
     - CI took 56 to 99 minutes against its 30-minute aim, because the
       swapped_units fault reran the 4.7 GB yield bench at both slow corners
       and the decks held signoff to four jobs.
     - medium
     - swapped_units is aimed at codes_typical (one ramp at tt) and, as a
       second entry, at model_thresholds (one run at tt). section_pair_sigma
       reads the yield bench's own draw, so section_mismatch runs for the
       datasheet only. The draws are split into decks under 1 GB, each on a
       seed of its own, and ``make test`` runs a job for every 2.5 GB free.
     - The wall time and the cost of each bench are in the README.
   * - C5
     - Bandwidth, peaking, output timing and threshold totals were given
       without their conditions.
     - low
     - The documents name 1 kOhm on each input, 10 fF on each output and
       ideal followers in the mismatch draws beside those figures.
     - README and doc/datasheet.md.
