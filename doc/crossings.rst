Crossing runs
=============

The locked corners pair slow transistors with high passives and fast
transistors with low passives, and put the fast corner at high supply and low
temperature. The specification's ranges allow other crossings, so we run each
block's shortest bench once at them, outside CI:

- buffer_dc for the followers, the bias tree and the section current,
- frontend_ac for the sections,
- trim_search for the Ck trim,
- comparator_delay for the comparator,
- adc_ramp at 200 MS/s for the clock, the encoder and the whole converter.

``make crossings`` writes ``build/crossings/crossings.toml``, which includes
``signoff/pecwin.toml`` and adds the corners below, validates it and runs the
five benches at every corner. The configuration lives under build/ because CI
runs every ``signoff/*.toml`` whole and would judge each row at these corners.
The runs are kept in ``build/crossings/blocks`` and
``build/crossings/converter``.

Every figure under Results comes from one nominal run of ``make crossings``
at commit 0c21231, at the default trim code 1 except in the trim table.
frontend_ac, trim_search, comparator_delay and adc_ramp simulate the extracted
front end (the drawn core of ``build/gds/pecwin_frontend.gds``, extracted with
its wiring capacitance) with the schematic bias, comparators and clock, and
adc_ramp adds the encoder mapped to the kit's cells. buffer_dc stays on the
schematic followers and sections. Every bench takes ibias from the tracking
reference of ``benches/ibias_reference.spice``.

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

The judged rows hold at every crossing, and so do the project's rows on the
section current, the trim and the comparator. All eight codes appear in
order, every decision is within 1.6 ns, and every section node keeps more
than 250 MHz with less than 1 dB of peaking. The stretch bandwidth ratio is
below 2 at every crossing, as it is at every locked corner.

Followers and bias (buffer_dc). The seven comparators trip at the same section
common mode within 0.1 mV at every crossing, so one figure is given for all.
sec_bias_margin_v is the drain-source voltage of the upper nfet of the pair
that feeds the section-source diode, less its Vdsat. section_ratio_low is the
lowest ratio of a section current to twice ibias, and
section_current_drift_pct the largest drift of any section from its own tt
ratio.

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
     - section_ratio_low
     - section_current_drift_pct
     - trip_cm0_v to trip_cm6_v
   * - ff_hot_low
     - 0.9097
     - 0.986
     - 0.448
     - 0.762
     - 0.966
     - 0.817
     - 0.644
     - 1.0103
     - 1.01
     - 0.8636
   * - ff_hot_high
     - 0.9127
     - 0.952
     - 0.503
     - 0.727
     - 0.932
     - 0.886
     - 0.725
     - 1.0157
     - 0.48
     - 0.8290
   * - tt_hot_high
     - 0.9170
     - 1.042
     - 0.410
     - 0.816
     - 1.021
     - 0.819
     - 0.657
     - 1.0151
     - 0.54
     - 0.9184
   * - tt_high
     - 0.9231
     - 1.160
     - 0.490
     - 0.933
     - 1.140
     - 0.907
     - 0.772
     - 1.0230
     - 0.25
     - 1.0359
   * - ss_cold_low
     - 0.9191
     - 1.369
     - 0.102
     - 1.142
     - 1.348
     - 0.541
     - 0.421
     - 1.0084
     - 1.21
     - 1.2449
   * - ss_hot_low
     - 0.9161
     - 1.165
     - 0.262
     - 0.939
     - 1.144
     - 0.683
     - 0.509
     - 1.0088
     - 1.20
     - 1.0416

Sections (frontend_ac). At every crossing the lowest g is at sp6 and the
highest at sn6, and the highest peaking at sn0. The lowest bandwidth is at sp0
at ff_hot_high, tt_hot_high and tt_high, and at sp6 at the other three. g is
Ki Ck / C01, read at 20 MHz.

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
     - 447.6
     - 0.442
     - 351.2
     - 1.275
     - 455.0
     - 0.185
     - 0.417
     - 0.488
   * - ff_hot_high
     - 360.8
     - 0.698
     - 244.7
     - 1.474
     - 348.0
     - 0.224
     - 0.673
     - 0.781
   * - tt_hot_high
     - 360.2
     - 0.684
     - 245.9
     - 1.465
     - 347.7
     - 0.217
     - 0.663
     - 0.775
   * - tt_high
     - 415.2
     - 0.727
     - 267.6
     - 1.551
     - 401.1
     - 0.227
     - 0.652
     - 0.776
   * - ss_cold_low
     - 543.8
     - 0.425
     - 392.4
     - 1.386
     - 564.7
     - 0.156
     - 0.377
     - 0.462
   * - ss_hot_low
     - 451.3
     - 0.428
     - 358.2
     - 1.260
     - 460.4
     - 0.173
     - 0.402
     - 0.472

Trim (trim_search). g is the mean over the fourteen nodes at each code, and
the chosen code is the one nearest the target of 0.52. Every node's g rises
in order over the four codes at every crossing.

.. list-table::
   :header-rows: 1

   * - Corner
     - g, code 0
     - g, code 1
     - g, code 2
     - g, code 3
     - Chosen code
     - g_error
     - Bandwidth at it (MHz)
     - Peaking at it (dB)
     - trim_steps
   * - ff_hot_low
     - 0.327
     - 0.448
     - 0.551
     - 0.662
     - 2
     - 0.031
     - 442.0
     - 0.552
     - 4
   * - ff_hot_high
     - 0.525
     - 0.721
     - 0.892
     - 1.077
     - 0
     - 0.005
     - 367.9
     - 0.471
     - 4
   * - tt_hot_high
     - 0.514
     - 0.712
     - 0.886
     - 1.073
     - 0
     - 0.006
     - 367.6
     - 0.463
     - 4
   * - tt_high
     - 0.504
     - 0.705
     - 0.882
     - 1.072
     - 0
     - 0.016
     - 415.4
     - 0.482
     - 4
   * - ss_cold_low
     - 0.290
     - 0.413
     - 0.521
     - 0.636
     - 2
     - 0.001
     - 543.5
     - 0.551
     - 4
   * - ss_hot_low
     - 0.310
     - 0.433
     - 0.538
     - 0.651
     - 2
     - 0.018
     - 445.8
     - 0.534
     - 4

Comparator 0 through the front end (comparator_delay). zero is the source
input that puts zero on the pins in DC.

.. list-table::
   :header-rows: 1

   * - Corner
     - decision_ns
     - decision_rise_ns
     - decision_fall_ns
     - source_trip_mv
     - pin_trip_mv
     - preamp_overshoot_v
     - memory_shift_mv
     - zero (mV)
   * - ff_hot_low
     - 0.433
     - 0.352
     - 0.433
     - -74.63
     - 0.61
     - 0.055
     - 0.339
     - -75.24
   * - ff_hot_high
     - 0.431
     - 0.349
     - 0.431
     - -75.01
     - 0.56
     - 0.052
     - 0.353
     - -75.43
   * - tt_hot_high
     - 0.502
     - 0.405
     - 0.502
     - -74.87
     - 0.35
     - 0.031
     - 0.400
     - -75.01
   * - tt_high
     - 0.389
     - 0.315
     - 0.389
     - -75.04
     - 0.20
     - 0.045
     - 0.659
     - -75.09
   * - ss_cold_low
     - 0.576
     - 0.465
     - 0.576
     - -74.65
     - -0.21
     - 0.015
     - 0.021
     - -74.32
   * - ss_hot_low
     - 0.596
     - 0.479
     - 0.596
     - -74.64
     - 0.10
     - 0.031
     - 0.197
     - -74.59

Whole converter (adc_ramp, 200 MS/s). Transitions are the ramp input in mV at
each code change, read to one conversion step (2.7 mV). codes_250 was not run
at the crossings.

.. list-table::
   :header-rows: 1

   * - Corner
     - codes_in_order
     - power_mw
     - Transitions 1 to 7 (mV)
     - flag_errors
     - conversions
   * - ff_hot_low
     - 8
     - 2.656
     - -73.10, -48.72, -24.35, 0.03, 27.11, 51.49, 75.86
     - 0
     - 96
   * - ff_hot_high
     - 8
     - 2.134
     - -75.81, -48.72, -24.35, 0.03, 27.11, 51.49, 78.57
     - 0
     - 96
   * - tt_hot_high
     - 8
     - 2.144
     - -75.81, -48.72, -24.35, 0.03, 27.11, 51.49, 75.86
     - 0
     - 96
   * - tt_high
     - 8
     - 2.499
     - -75.81, -48.72, -24.35, 0.03, 27.11, 51.49, 75.86
     - 0
     - 96
   * - ss_cold_low
     - 8
     - 2.620
     - -75.81, -48.72, -24.35, 0.03, 24.40, 48.78, 75.86
     - 0
     - 96
   * - ss_hot_low
     - 8
     - 2.695
     - -75.81, -48.72, -24.35, 0.03, 24.40, 51.49, 75.86
     - 0
     - 96

What the crossings show
-----------------------

- Section current with slow transistors, low passives, 1.62 V and -40 C. The
  section currents were 9% short there and the outer transitions fell at
  ±70.4 mV. With the self-cascoded bias copies and the lvt section sources
  the worst section current drifts 1.21% from its tt ratio, and the outer
  transitions fall at ±75.8 mV (doc/notes/section_current_low_passives.md).
- Section common mode with tt or ff transistors at 105 C. The lowest section
  node is 0.727 V at ff_hot_high and the trip common mode 0.829 V, under the
  0.95 V at which the preamplifier tail leaves saturation. The decision there
  is 0.43 ns, and the offset sigma 4.10 mV over 40 samples (4.25 mV at
  commit 889e0a8, doc/notes/section_common_mode_hot.md)::

      signoff sim build/crossings/crossings.toml comparator_offset --corner ff_hot_high --samples 40 -j 2 --out build/crossings/offset_ff_hot_high

- The trim reaches its target within 0.031 at every crossing. The
  cap-high crossings take code 0 and the cap-low ones code 2, as the locked
  corners do, and the chosen peaking is at most 0.55 dB.
- The preamplifier outputs stay within 55 mV of vdda, and the decision memory
  is at most 0.66 mV (tt_high).

The follower load keeps 0.102 V above Vdsat at ss_cold_low, with fp at
1.369 V, just inside the 0.1 V and 1.40 V of the plan. At tt_high, the case of
review item R1, peaking at the default code is 0.727 dB, and the trim takes it
to code 0 with 0.48 dB.

Review runs
-----------

These runs cover cases of ``doc/design_review.rst`` on the design before the
trim, the bias fix and the comparator reset (commit 889e0a8). Each is
nominal unless it says otherwise.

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
