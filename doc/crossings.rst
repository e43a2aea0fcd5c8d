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

Every figure below comes from one nominal run of ``make crossings`` at commit
889e0a8. frontend_ac, comparator_delay and adc_ramp simulate the extracted
front end (the drawn core of ``build/gds/pecwin_frontend.gds``, extracted with
its wiring capacitance) with the schematic bias, comparators and clock, and
adc_ramp adds the encoder mapped to the kit's cells. buffer_dc stays on the
schematic followers and sections. Every bench takes ibias from the tracking
reference of ``benches/ibias_reference.spice``.

Since the first cut the sections were resized for matching, the follower load
current was raised with the added section current, and the nfet mirror of the
bias tree was widened from 4 to 16 um so that the nfet that feeds the
section-source diode stays saturated with slow transistors and low passives.

Corners
-------

The corners are those of the first cut. We took the supply and temperature of
each crossing from a scan of buffer_dc and frontend_ac on the first cut's
schematic at -40, 27 and 105 C and at 1.62 and 1.98 V for each pairing of
transistors and passives. For every pairing, 105 C and 1.62 V gave the lowest
section common mode and the lowest bandwidth, and the supply moved peaking by
0.03 dB at most. The slow pairing also runs cold, where the follower source is
highest. The scan was not repeated on this design.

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
       The follower Vsg is smallest there, so the section nodes sit low.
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
     - Typical transistors against high passives, at the lowest bandwidth.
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
     - Slow transistors against low passives, with the largest reference
       current, the lowest vbp_sec and the least follower load margin
       (design review R9).
   * - ss_hot_low
     - ss
     - 1.62 V
     - 105 C
     - low
     - The same pairing hot, with the lowest bandwidth ratio.

Results
-------

The judged rows hold at every crossing. All eight codes appear in order,
every decision is within 1.6 ns, and every section node keeps more than
250 MHz with less than 1 dB of peaking. The stretch bandwidth ratio is below
2 at every crossing, as it is at every locked corner since the section
resistors were halved.

Followers and bias (buffer_dc). The seven comparators trip at the same section
common mode within 0.1 mV at every crossing, so one figure is given for all.
sec_bias_margin_v is vbp_sec less the Vdsat of the nfet that feeds the
section-source diode (XMnsec).

.. list-table::
   :header-rows: 1

   * - Corner
     - af
     - follower_high_v
     - load_margin_v
     - section_low_v
     - section_high_v
     - sec_bias_v
     - sec_bias_margin_v
     - trip_cm0_v to trip_cm6_v
   * - ff_hot_low
     - 0.9102
     - 0.990
     - 0.444
     - 0.766
     - 0.970
     - 0.279
     - 0.149
     - 0.8679
   * - ff_hot_high
     - 0.9132
     - 0.955
     - 0.499
     - 0.731
     - 0.936
     - 0.339
     - 0.222
     - 0.8329
   * - tt_hot_high
     - 0.9174
     - 1.045
     - 0.407
     - 0.819
     - 1.025
     - 0.326
     - 0.208
     - 0.9217
   * - tt_high
     - 0.9235
     - 1.163
     - 0.487
     - 0.935
     - 1.143
     - 0.412
     - 0.315
     - 1.0389
   * - ss_cold_low
     - 0.9207
     - 1.371
     - 0.102
     - 1.151
     - 1.352
     - 0.114
     - 0.028
     - 1.2511
   * - ss_hot_low
     - 0.9165
     - 1.167
     - 0.259
     - 0.943
     - 1.148
     - 0.252
     - 0.119
     - 1.0449

Sections (frontend_ac). At every crossing the lowest bandwidth, the
bandwidth without Ck and the lowest g are at sp6, the highest peaking at sn0
and the highest g at sn6. g is Ki Ck / C01, read at 20 MHz.

.. list-table::
   :header-rows: 1

   * - Corner
     - bw_1db_mhz
     - peaking_db
     - bw_nock_mhz
     - bw_ratio
     - fp_bw_1db_mhz
     - fp_peaking_db
     - g_min
     - g_max
   * - ff_hot_low
     - 484.9
     - 0.489
     - 377.8
     - 1.284
     - 505.6
     - 0.224
     - 0.408
     - 0.482
   * - ff_hot_high
     - 395.8
     - 0.709
     - 260.6
     - 1.519
     - 389.9
     - 0.242
     - 0.630
     - 0.740
   * - tt_hot_high
     - 395.3
     - 0.698
     - 262.2
     - 1.508
     - 389.6
     - 0.235
     - 0.621
     - 0.735
   * - tt_high
     - 447.3
     - 0.740
     - 283.9
     - 1.576
     - 448.1
     - 0.246
     - 0.609
     - 0.734
   * - ss_cold_low
     - 583.0
     - 0.474
     - 422.0
     - 1.381
     - 626.7
     - 0.192
     - 0.372
     - 0.458
   * - ss_hot_low
     - 490.1
     - 0.475
     - 385.9
     - 1.270
     - 512.5
     - 0.210
     - 0.395
     - 0.468

Comparator 0 through the front end (comparator_delay). The overdrive was
12.50 mV within 6 uV on both edges at every crossing. zero is the source
input that puts zero on the pins in DC.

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
     - 0.462
     - 0.381
     - 0.462
     - -75.62
     - -0.72
     - 13.40
     - -74.82
   * - ff_hot_high
     - 0.470
     - 0.388
     - 0.470
     - -76.02
     - -0.53
     - 12.79
     - -75.41
   * - tt_hot_high
     - 0.545
     - 0.447
     - 0.545
     - -75.79
     - -0.62
     - 12.73
     - -75.09
   * - tt_high
     - 0.430
     - 0.356
     - 0.430
     - -75.94
     - -0.54
     - 12.82
     - -75.33
   * - ss_cold_low
     - 0.590
     - 0.479
     - 0.590
     - -70.28
     - -0.81
     - 13.39
     - -69.39
   * - ss_hot_low
     - 0.622
     - 0.506
     - 0.622
     - -75.07
     - -0.81
     - 13.29
     - -74.18

Whole converter (adc_ramp, 200 MS/s). Every run made 96 conversions with no
flag error. Transitions are the ramp input in mV at each code change, read to
one conversion step (2.7 mV). codes_250 was not run at the crossings.

.. list-table::
   :header-rows: 1

   * - Corner
     - codes_in_order
     - power_mw
     - Transitions 1 to 7 (mV)
   * - ff_hot_low
     - 8
     - 2.475
     - -75.81, -51.43, -24.35, 0.03, 24.40, 51.49, 75.86
   * - ff_hot_high
     - 8
     - 1.965
     - -75.81, -51.43, -24.35, 0.03, 24.40, 51.49, 75.86
   * - tt_hot_high
     - 8
     - 1.978
     - -75.81, -51.43, -24.35, 0.03, 24.40, 51.49, 75.86
   * - tt_high
     - 8
     - 2.299
     - -75.81, -51.43, -24.35, 0.03, 24.40, 51.49, 75.86
   * - ss_cold_low
     - 8
     - 2.367
     - -70.39, -46.01, -24.35, 0.03, 24.40, 46.07, 70.44
   * - ss_hot_low
     - 8
     - 2.510
     - -75.81, -48.72, -24.35, 0.03, 24.40, 48.78, 75.86

What the crossings show
-----------------------

The first cut left two findings at the crossings. One is shown harmless and
the other is only partly mended.

- Section common mode with tt or ff transistors at 105 C. With the raised
  follower current the trip common mode sits 52 to 57 mV higher than in the
  first cut, but it is still under the 0.95 V at which the preamplifier tail
  leaves saturation at three crossings (0.833 V at ff_hot_high, 0.868 V at
  ff_hot_low and 0.922 V at tt_hot_high), and the lowest section node is
  0.731 V. We ran comparator_offset with 40 samples at ff_hot_high, the
  crossing with the lowest trip common mode::

      signoff sim build/crossings/crossings.toml comparator_offset --corner ff_hot_high --samples 40 -j 2 --out build/crossings/offset_ff_hot_high

  The pin offset sigma is 4.25 mV (seeds 1 to 40, mean -0.17 mV, common mode
  at the pins 0.832 V on average) against the 6 mV limit. The same 40 seeds
  give 4.12 mV at ss_cold and 4.20 mV at tt on this design
  (``signoff sim signoff/pecwin.toml comparator_offset --corner tt,ss_cold -j 2 --out build/r4/base``).
  With a decision of 0.47 ns and all eight codes there, the low common mode
  is harmless and needs no fix (``doc/notes/section_common_mode_hot.md``).
- Section current with ss transistors, 1.62 V, -40 C and low passives.
  sec_bias_margin_v stays positive at 28 mV, so XMnsec is saturated. A
  transient operating point of buffer_dc's schematic at zero input shows
  that its current is still 10.7% under the reference, because it works at
  0.11 V of Vds against the reference diode's 0.71 V, and the section current
  is 9% short of twice ibias. The outer transitions fall at ±70.4 mV
  (±65.0 mV in the first cut), so the LSB there is about 23.5 mV. No judged
  row fails, and the case stays open
  (``doc/notes/section_current_low_passives.md``).

The follower load keeps 0.102 V above Vdsat at ss_cold_low, with fp at
1.371 V, just inside the 0.1 V and 1.40 V of the plan. The raised follower
current took 43 mV of the 0.145 V that the first cut kept there. At tt_high,
the case of review item R1, peaking is 0.740 dB against 0.609 dB at tt (the
R1 sweep below at 1.0 times). The stretch bandwidth ratio is lowest with low
passives, where g falls to 0.37 to 0.41 at sp6, and reaches 1.270 at
ss_hot_low.

Review runs
-----------

These runs cover cases of ``doc/design_review.rst`` on the same design
(commit 889e0a8). Each is nominal unless it says otherwise.

R1, Ck sweep. Every MIM's w and l are scaled by the square root of the
factor. The worst nodes are those of the crossings, except the lowest
bandwidth at ss_cold and 1.2 times, which moves to sp0. Peaking stays under
1 dB over the whole sweep, with 0.10 dB to spare at ss_cold and 1.2 times.

::

    signoff sim signoff/pecwin.toml frontend_ac --corner tt --at ck_scale=0.8,0.9,1,1.1,1.2 -j 2 --out build/review/ck_tt
    signoff sim signoff/pecwin.toml frontend_ac --corner ss_cold --at ck_scale=0.8,0.9,1,1.1,1.2 -j 2 --out build/review/ck_ss_cold

.. list-table::
   :header-rows: 1

   * - Corner
     - Ck scale
     - bw_1db_mhz
     - peaking_db
     - g_min
     - g_max
     - bw_ratio
   * - tt
     - 0.8
     - 474.8
     - 0.440
     - 0.368
     - 0.458
     - 1.399
   * - tt
     - 0.9
     - 483.3
     - 0.524
     - 0.428
     - 0.525
     - 1.424
   * - tt
     - 1.0
     - 491.2
     - 0.609
     - 0.489
     - 0.592
     - 1.447
   * - tt
     - 1.1
     - 498.5
     - 0.692
     - 0.549
     - 0.658
     - 1.469
   * - tt
     - 1.2
     - 504.8
     - 0.773
     - 0.609
     - 0.724
     - 1.488
   * - ss_cold
     - 0.8
     - 436.7
     - 0.506
     - 0.460
     - 0.576
     - 1.581
   * - ss_cold
     - 0.9
     - 447.4
     - 0.606
     - 0.530
     - 0.654
     - 1.620
   * - ss_cold
     - 1.0
     - 456.4
     - 0.704
     - 0.599
     - 0.731
     - 1.653
   * - ss_cold
     - 1.1
     - 464.8
     - 0.802
     - 0.668
     - 0.808
     - 1.683
   * - ss_cold
     - 1.2
     - 470.1
     - 0.898
     - 0.737
     - 0.885
     - 1.702

R4, one unit short. A copy of the project under ``build/r4/short`` has sn0
drawn with 6 units in place of 7, in ``ip/pecwin_frontend.spice`` and in the
section table of ``layout/pecwin_frontend.tcl`` alike, and its GDS was rebuilt
there with ``make layout``. comparator_offset ran nominally on both, each on
its own extracted core::

    signoff sim signoff/pecwin.toml comparator_offset --corner tt,ss_cold --samples 0 -j 2 --out build/r4/base_nominal
    (cd build/r4/short && signoff sim signoff/pecwin.toml comparator_offset --corner tt,ss_cold --samples 0 -j 2 --out build/r4/short_nominal)

.. list-table::
   :header-rows: 1

   * - Corner
     - offset_mv, design
     - offset_mv, sn0 short
     - Pin move (mV)
     - source_trip_mv, design
     - source_trip_mv, sn0 short
     - Source move (mV)
   * - tt
     - -0.695
     - -0.638
     - 0.057
     - -75.89
     - -63.33
     - 12.56
   * - ss_cold
     - -0.643
     - -0.641
     - 0.002
     - -72.23
     - -60.33
     - 11.91

The pin offset moves by less than 0.2 mV and the source trip point by one
unit, which is 11.52 mV at tt and 11.00 mV at ss_cold at the section nodes
(buffer_dc), or 12.49 and 11.89 mV divided by Af. The same comparison with 40
samples (seeds 1 to 40) moved the pin offset by 0.05 mV at tt and 0.06 mV at
ss_cold on average and 0.13 mV at most, and left its sigma at 4.20 and
4.12 mV.

S1, fixed 10 uA. ``make fixed-ibias`` runs adc_ramp with ibias_tracking = 0
at 200 and 250 MS/s. The tracking rows come from
``signoff sim signoff/pecwin.toml adc_ramp --corner tt,ss_cold,ss_hot,ff_cold --at fs_mhz=200 -j 2 --out build/review/ramp_tracking``.
Every run made all eight codes in order with no flag error.

.. list-table::
   :header-rows: 1

   * - Corner
     - ibias
     - fs (MS/s)
     - codes_in_order
     - Transitions 1 to 7 (mV)
   * - tt
     - fixed
     - 200
     - 8
     - -75.81, -51.43, -24.35, 0.03, 24.40, 51.49, 75.86
   * - ss_cold
     - fixed
     - 200
     - 8
     - -78.51, -51.43, -27.06, 0.03, 27.11, 51.49, 78.57
   * - ss_hot
     - fixed
     - 200
     - 8
     - -89.35, -59.56, -29.76, 0.03, 29.82, 59.61, 89.40
   * - ff_cold
     - fixed
     - 200
     - 8
     - -64.97, -43.31, -21.64, 0.03, 21.69, 43.36, 65.03
   * - tt
     - fixed
     - 250
     - 8
     - -74.72, -50.89, -24.89, 1.11, 24.94, 50.94, 74.78
   * - ss_cold
     - fixed
     - 250
     - 8
     - -79.06, -53.06, -27.06, -1.06, 27.11, 53.11, 79.11
   * - ss_hot
     - fixed
     - 250
     - 8
     - -87.72, -59.56, -29.22, 1.11, 29.28, 59.61, 87.78
   * - ff_cold
     - fixed
     - 250
     - 8
     - -63.89, -42.22, -20.56, 1.11, 20.61, 42.28, 63.94
   * - tt
     - tracking
     - 200
     - 8
     - -75.81, -51.43, -24.35, 0.03, 24.40, 51.49, 75.86
   * - ss_cold
     - tracking
     - 200
     - 8
     - -73.10, -48.72, -24.35, 0.03, 24.40, 48.78, 73.15
   * - ss_hot
     - tracking
     - 200
     - 8
     - -75.81, -51.43, -24.35, 0.03, 24.40, 51.49, 75.86
   * - ff_cold
     - tracking
     - 200
     - 8
     - -75.81, -51.43, -24.35, 0.03, 24.40, 51.49, 75.86

On a fixed 10 uA the outer transitions move to ±89.4 mV at ss_hot and
±65.0 mV at ff_cold at 200 MS/s, against ±75.8 mV on the tracking reference.
The step at 250 MS/s is 2.2 mV of ramp, so its transitions fall on other
points of the ramp.
