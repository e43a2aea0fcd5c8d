Crossing runs
=============

The locked corners pair slow transistors with high passives and fast
transistors with low passives, and put the fast corner at high supply and low
temperature. The specification's ranges allow other crossings, so we run each
block's shortest bench once at them, outside CI:

- buffer_dc for the followers and the bias tree,
- frontend_ac for the sections,
- comparator_delay for the comparator,
- adc_ramp at 200 MS/s for the clock, the encoder and the whole converter.

``make crossings`` writes ``build/crossings/crossings.toml``, which includes
``signoff/pecwin.toml`` and adds the corners below, validates it and runs the
four benches at every corner. The configuration lives under build/ because CI
runs every ``signoff/*.toml`` whole and would judge each row at these corners.
The runs are kept in ``build/crossings/blocks`` and
``build/crossings/converter``.

Every figure below comes from one nominal run on the schematic, with estimated
wire loads and the tracking reference of ``benches/ibias_reference.spice``, of
the design at commit 9259c75. Nothing is drawn yet, so no figure comes from an
extracted layout. These runs must be repeated on the final design.

Corners
-------

We took the supply and temperature of each crossing from a scan of buffer_dc
and frontend_ac at -40, 27 and 105 C and at 1.62 and 1.98 V for each pairing
of transistors and passives. For every pairing, 105 C and 1.62 V gave the
lowest section common mode and the lowest bandwidth, and the supply moved
peaking by 0.03 dB at most (0.789 dB at worst, with ff transistors, high
passives, 105 C and 1.98 V). The slow pairing also runs cold, where the
follower source is highest.

.. list-table::
   :header-rows: 1

   * - Corner
     - Transistors
     - vdd
     - Temperature
     - Passives
     - Why this point
   * - ff_hot_low
     - ff
     - 1.62 V
     - 105 C
     - low
     - Fast and hot at low supply, with the passives of the fast corner.
       The follower Vsg is smallest there, so the section nodes sit lowest.
   * - ff_hot_high
     - ff
     - 1.62 V
     - 105 C
     - high
     - Fast transistors against high passives. The tracking reference gives
       the followers less current, so the section nodes fall lowest of all.
   * - tt_hot_high
     - tt
     - 1.62 V
     - 105 C
     - high
     - Typical transistors against high passives, at the lowest bandwidth of
       the scan.
   * - tt_high
     - tt
     - 1.8 V
     - 27 C
     - high
     - The same pairing at the typical point, where the higher MIM capacitance
       raises g (design review R1).
   * - ss_cold_low
     - ss
     - 1.62 V
     - -40 C
     - low
     - Slow transistors against low passives, where the follower load has
       the least margin of the scan (design review R9).
   * - ss_hot_low
     - ss
     - 1.62 V
     - 105 C
     - low
     - The same pairing hot, with the lowest bandwidth ratio of the scan.

Results
-------

The judged rows hold at every crossing. All eight codes appear in order,
every decision is within 1.6 ns, and every section node keeps more than
250 MHz with less than 1 dB of peaking. The stretch bandwidth ratio is missed
by a hair at ss_hot_low.

Followers and bias (buffer_dc). The seven comparators trip at the same section
common mode within 22 uV at every crossing, so one figure is given for all.
The bench also prints out_lo and out_hi, which are Af times -10 and +10 mV.

.. list-table::
   :header-rows: 1

   * - Corner
     - af
     - follower_high_v
     - load_margin_v
     - section_low_v
     - section_high_v
     - trip_cm0_v to trip_cm6_v
   * - ff_hot_low
     - 0.9165
     - 0.932
     - 0.520
     - 0.709
     - 0.913
     - 0.8106
   * - ff_hot_high
     - 0.9178
     - 0.902
     - 0.568
     - 0.677
     - 0.883
     - 0.7796
   * - tt_hot_high
     - 0.9223
     - 0.993
     - 0.475
     - 0.768
     - 0.973
     - 0.8700
   * - tt_high
     - 0.9272
     - 1.120
     - 0.544
     - 0.892
     - 1.100
     - 0.9952
   * - ss_cold_low
     - 0.9299
     - 1.341
     - 0.145
     - 1.124
     - 1.323
     - 1.2230
   * - ss_hot_low
     - 0.9240
     - 1.112
     - 0.334
     - 0.891
     - 1.093
     - 0.9918

Sections (frontend_ac). The worst node is sp6 at every crossing, for
bandwidth, peaking and the run without Ck alike.

.. list-table::
   :header-rows: 1

   * - Corner
     - bw_1db_mhz
     - peaking_db
     - bw_nock_mhz
     - bw_ratio
     - fp_bw_1db_mhz
     - fp_peaking_db
   * - ff_hot_low
     - 442.2
     - 0.333
     - 213.9
     - 2.067
     - 493.1
     - 0.107
   * - ff_hot_high
     - 377.2
     - 0.764
     - 154.9
     - 2.436
     - 373.7
     - 0.191
   * - tt_hot_high
     - 371.8
     - 0.746
     - 155.8
     - 2.387
     - 368.4
     - 0.184
   * - tt_high
     - 423.9
     - 0.764
     - 166.3
     - 2.549
     - 430.3
     - 0.184
   * - ss_cold_low
     - 525.1
     - 0.312
     - 243.6
     - 2.156
     - 635.0
     - 0.092
   * - ss_hot_low
     - 439.3
     - 0.337
     - 220.2
     - 1.996
     - 489.6
     - 0.103

Comparator 0 through the front end (comparator_delay). The overdrive was
12.50 mV within 4 uV on both edges at every crossing. The bench also prints
zero (the input that puts zero on the pins in DC) and delay_rise and
delay_fall, which are the two decisions in seconds.

.. list-table::
   :header-rows: 1

   * - Corner
     - decision_ns
     - decision_rise_ns
     - decision_fall_ns
     - source_trip_mv
     - pin_trip_mv
     - drive_mv
     - zero (mV)
   * - ff_hot_low
     - 0.456
     - 0.375
     - 0.456
     - -73.64
     - -0.61
     - 13.40
     - -72.94
   * - ff_hot_high
     - 0.462
     - 0.381
     - 0.462
     - -75.56
     - -0.45
     - 12.66
     - -74.95
   * - tt_hot_high
     - 0.539
     - 0.442
     - 0.539
     - -74.52
     - -0.64
     - 12.59
     - -73.73
   * - tt_high
     - 0.428
     - 0.355
     - 0.428
     - -76.29
     - -0.56
     - 12.79
     - -75.59
   * - ss_cold_low
     - 0.583
     - 0.472
     - 0.583
     - -65.87
     - -0.89
     - 13.35
     - -64.89
   * - ss_hot_low
     - 0.618
     - 0.501
     - 0.618
     - -70.94
     - -0.88
     - 13.26
     - -69.96

Whole converter (adc_ramp, 200 MS/s). Every run made 96 conversions with no
flag error (flag_errors = 0). Transitions are the ramp input in mV at each
code change, read to one conversion step (2.7 mV). codes_250 was not run at
the crossings.

.. list-table::
   :header-rows: 1

   * - Corner
     - codes_in_order
     - power_mw
     - Transitions 1 to 7 (mV)
   * - ff_hot_low
     - 8
     - 1.689
     - -73.10, -48.72, -24.35, 0.03, 24.40, 48.78, 73.15
   * - ff_hot_high
     - 8
     - 1.378
     - -75.81, -51.43, -24.35, 0.03, 24.40, 51.49, 75.86
   * - tt_hot_high
     - 8
     - 1.408
     - -73.10, -48.72, -24.35, 0.03, 24.40, 48.78, 73.15
   * - tt_high
     - 8
     - 1.689
     - -75.81, -51.43, -24.35, 0.03, 24.40, 51.49, 75.86
   * - ss_cold_low
     - 8
     - 1.716
     - -64.97, -43.31, -21.64, 0.03, 21.69, 43.36, 65.03
   * - ss_hot_low
     - 8
     - 1.758
     - -70.39, -46.01, -24.35, 0.03, 24.40, 46.07, 70.44

What the crossings show
-----------------------

Three results fall outside the plan. None of them fails a judged row, and
each stands in ``signoff/pending``.

- With typical or fast transistors at 105 C the section nodes fall well
  below the 0.85 V that the plan allows (trip common mode 0.780 V at
  ff_hot_high). The comparator still decides in 0.46 ns and the converter
  keeps all eight codes, but the preamplifier tail is in triode. See
  ``doc/notes/section_common_mode_hot.md``.
- At ss_cold_low the section current is 11.5% short because the bias tree
  runs out of headroom, so the LSB shrinks to about 21.7 mV. See
  ``doc/notes/section_current_low_passives.md``.
- At ss_hot_low bw_ratio is 1.996 against the stretch bar of 2, most likely
  because the low MIM corner lowers g while the mirror is at its slowest. The
  bandwidth itself is 439 MHz.

At ss_cold_low the follower source reaches 1.341 V with 0.145 V of load
margin, inside the 1.40 V and 0.1 V of the plan. At tt_high, the case of
review item R1, peaking is 0.764 dB against 0.51 dB at tt.
