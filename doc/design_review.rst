Design review
=============

The design review of the column8 plan took place before design work began. Every finding below has its fix in the plan and names the test or signoff run of this project that covers it. A finding whose coverage is not built yet is held by the row of signoff/pending that is named in the last column.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The zero count was set by vreset - vref, so the cap_cmim corners (C_int scaled by 0.9 and 1.1) moved it by 12.8 counts.
     - critical
     - A pedestal current i_ped matched to i_dis charges out for 128 T_u, which makes the zero count a ratio of currents and times.
     - Not built yet. The dot testbench at the four outer corners is held by column8:spec:rms_error.
   * - R2
     - Fold and mirror mismatch integrated until the crossing, 2.6% of FS on the +FS vector before the other terms were added.
     - critical
     - The subtractor is steered off out for the whole discharge, and the total mismatch is budgeted at 1.5% of FS.
     - Not built yet, held by column8:spec:mismatch.
   * - R3
     - L was defined as the bridge device over the pair device, so cutting it to 1 improved flatness and the fault could not fail.
     - critical
     - L is the beta of the pair device over the beta of its degeneration device, as in Section 2.3 of the correlation filter dissertation.
     - tests/test_sizing.py checks that G_m and its flatness move when L is cut to 1. The degeneration_one fault is not built yet and is held by column8:faults:degeneration_one.
   * - R4
     - Gating the tail alone lost the charge of the tail drain and the source node at every pulse, so small codes read short.
     - major
     - The drain currents are steered into the summing nets only during the pulse and into a dump otherwise. The tail is no longer switched at all (second review, case 1).
     - benches/idle.sp (own figure idle.loss_pct). The charge testbench per code is held by pleqo:benches:charge_per_code and the single-row code vectors by column8:spec:rms_error.
   * - R5
     - A 140 um² mirror device gives τ = 2.3 us at 6.2 nA, so the -FS vector trips with charge still missing.
     - major
     - A settle phase of 64 T_u runs before discharge, and the sizing code holds the residue at 0.2% of FS.
     - Not built yet. The -FS vector is held by column8:spec:rms_error and the residue test by pleqo:cells:subtractor.
   * - R6
     - No linearization candidate reached a G_m ratio of 0.85 at tt (the two-diode legs gave 0.79).
     - major
     - The study includes the doublet of two diode-degenerated pairs with mirrored 2.5:1 legs.
     - The gm testbench (spec gm_flatness) in signoff/column8.toml, at the five corners on the extracted gm_cell.
   * - R7
     - The idle discharge sink sat at vdd and injected about one count, depending on the output level, when dis rose.
     - minor
     - i_dis is steered into a node near the middle of out's range while dis is low.
     - Not built yet, held by column8:spec:rms_error.
   * - R8
     - An opened-cascode fault bound to rms_error would rerun 160 transients and push CI past 60 minutes.
     - minor
     - The fault is bound to spec:swing, and the time of one extracted vector is measured before the vector and corner counts are fixed.
     - Not built yet, held by column8:faults:open_cascode. The CI time is recorded in README.md.
   * - R9
     - The pair-offset factor used half the span as FS, and the fold shot noise was given as 0.7% of FS instead of about 0.1%.
     - minor
     - Both figures are corrected in the budget table.
     - The budget tests in tests/test_sizing.py.

Second review
-------------

These cases come from a later reading of the plan.

.. list-table::
   :header-rows: 1
   :widths: 5 60 35

   * - Case
     - Failing case
     - Status
   * - 1
     - The reset phase is too short to settle the rows after they have idled, and benches that run a single conversion hide it.
     - Held for the plan, fixed in gm_cell.

With the tail switched on by rst or pwm, a schematic run of gm_cell at tt gave 0.27 fC for a 16 T_u pulse at full weight after 320 T_u of idle and 16 T_u of reset, against 2.05 fC from a settled row. The source nodes of the doublet carry about 0.1 pF of diode gates per tail, so reset would have to last several hundred T_u. The tail is therefore never switched. Each row draws its tail current all the time and the drain steering alone follows pwm, which costs 8 tails of about 2.3 nA on the quiescent current. benches/idle.sp gives the same pulse once from a settled row and once after 320 T_u of idle and reports the difference as idle.loss_pct, an own figure bounded to 1% by a goal in signoff/column8.toml. The dot, swing and mismatch testbenches of the column must still run a complete conversion before each measured one, and that rule stands in the pending row pleqo:cells:column8.
