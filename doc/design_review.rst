Design review
=============

The findings on the column8 plan come in rounds. Round 1 dates from before design work began, Round 2 covers the plan as changed for the voltage-controlled degeneration and the always-on tail, and Round 4 the simulation of the parts in conversions. Every finding has its fix in the plan and names the test or signoff run of this project that covers it. The figures of a failing case are those of the plan, unless a command of this project is named with them. A finding whose coverage is not built yet is held by the row of signoff/pending that is named in the last column.

Round 1
-------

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
     - The subtractor's steering onto the park node is drawn (doc/subtractor.rst). The park holder is held by pleqo:cells:park_holder, the subtractor's mismatch samples by pleqo:benches:subtractor_mismatch and the row by column8:spec:mismatch.
   * - R3
     - L was defined as the bridge device over the pair device, so cutting it to 1 improved flatness and the fault could not fail.
     - critical
     - L is the beta of the pair device over the beta of its degeneration device, as in Section 2.3 of "Digitally Interfaced Analog Correlation Filter System for Object Tracking Applications". The doublet's flatness did not depend on L, so the row changed to the voltage-controlled degeneration, in which L sets the flatness.
     - The degeneration_one fault is a [[fault]] of signoff/column8.toml that cuts L to 1 and fails spec:gm_flatness (50.7% to 54.5% deviation on the extracted gm_cell in ``signoff run signoff/column8.toml``). tests/test_faults.py checks that the fault's patch applies and sets L to 1, and tests/test_sizing.py that the schematic row with L = 1 and the same tail current exceeds the 15% flatness limit at tt.
   * - R4
     - Gating the tail alone lost the charge of the tail drain and the source node at every pulse, so small codes read short.
     - major
     - The drain currents are steered into the summing nets only during the pulse and into a dump otherwise. The tail conducts all the time (second review, case 1).
     - benches/idle.sp with its own row idle_loss (figure idle.loss_pct), and benches/charge.sp with its own row charge_per_code (figure charge.error_counts), which measures the charge of codes 1, 2, 4, 16, 64 and 255 at +100 mV, 0 and -100 mV on the extracted gm_cell, each conversion after a complete one. The largest error was 0.089 counts (ss_wcs) in ``signoff run signoff/column8.toml`` on revision 41f8aea. The single-row code vectors of the column are held by column8:spec:rms_error. benches/dump.sp with its own row dump_hold (figure dump.offset_mv) holds the dump within 10 mV of the summing nets with zero to eight rows dumped at zero weight (doc/dump_holder.rst).
   * - R5
     - A 140 um² mirror device gives τ = 2.3 us at 6.2 nA, so the -FS vector trips with charge still missing.
     - major
     - A settle phase of 64 T_u runs before discharge, and the plan's sizing holds the residue at 0.2% of FS.
     - benches/residue.sp measures each conversion of a chain on the extracted subtractor against its steady output, and the settle phase became 320 T_u long (doc/subtractor.rst, Conversion timing). Its largest residue, 0.73 count at ff_bcs, is held by pleqo:benches:residue_error, and the -FS vector of the column by column8:spec:rms_error.
   * - R6
     - No linearization candidate of the plan reached a G_m ratio of 0.85 at tt. The two-diode legs give 0.796 (form c of ``python3 -m pleqo.study doublet``).
     - major
     - The row uses the voltage-controlled degeneration, with both degeneration gates at vc. The doublet of two diode-degenerated pairs, which was built first, is kept as gm_doublet for comparison.
     - The gm testbench (spec:gm_flatness) in signoff/column8.toml, at the five corners on the extracted gm_cell. gm_doublet has its own flatness row (doublet_flatness).
   * - R7
     - The idle discharge sink sat at vdd and injected about one count, depending on the output level, when dis rose.
     - minor
     - i_dis is steered into a node near the middle of out's range while dis is low.
     - Not built yet, held by column8:spec:rms_error.
   * - R8
     - An opened-cascode fault bound to rms_error would rerun 160 transients and push CI past 60 minutes.
     - minor
     - The fault is bound to spec:swing, and the time of one extracted vector is measured before the vector and corner counts are fixed.
     - Not built yet, held by pleqo:faults:open_cascode. The CI time is recorded in README.md.
   * - R9
     - The pair-offset factor used half the span as FS, and the fold shot noise was given as 0.7% of FS instead of about 0.1%.
     - minor
     - Both figures are corrected in the budget table.
     - test_offset_error_per_volt in tests/test_sizing.py holds the pair-offset factor at 0.177% of FS per mV, with FS = 408 V counts. No test computes the fold shot noise yet. The fold is held by pleqo:cells:subtractor and the noise figure by pleqo:sizing:budget.

Second review
-------------

These cases come from later readings of the plan and of the documents.

.. list-table::
   :header-rows: 1
   :widths: 5 60 35

   * - Case
     - Failing case
     - Status
   * - 1
     - The reset phase is too short to settle the rows after they have idled, and benches that run a single conversion hide it.
     - Fixed in the plan and in gm_cell by a tail that is never switched.
   * - 2
     - The documents left out that figures hold at 27 °C only, that wp and wn are driven symmetrically about vc, that power-up must settle first, and that the dump holder rings under heavy loads.
     - Stated in README.md and doc/.

The case was found on the doublet row, which was then drawn as gm_cell. In a schematic run of that row at tt with its tail switched on by rst or pwm, a 16 T_u pulse at full weight after 320 T_u of idle and 16 T_u of reset carried far less charge than the same pulse from a settled row, because the source nodes had not settled within the reset. The tail is therefore never switched. Each row draws its tail current all the time, and the drain steering alone follows pwm. The standing tail current is part of the quiescent row. No row of this project has a switched tail, so no command or testbench of the project repeats that run.

benches/idle.sp gives the same pulse once from a settled row and once after 320 T_u of idle, and reports the difference as idle.loss_pct. The figure has its own row, idle_loss, which is a [[spec]] of signoff/column8.toml with a limit of 1%. The dot, swing and mismatch testbenches of the column must still run a complete conversion before each measured one, and that rule stands in the pending row pleqo:cells:column8.

Round 2
-------

In the changed plan the row uses the voltage-controlled degeneration of Section 2.3 of the dissertation (R3 and R6) and the tail conducts all the time (second review, case 1). The tail, offset and row-gain budgets moved with it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - With every mismatch term at its budget, the root sum square on the +FS vector exceeded the plan's 1.5% of FS and the 2% mismatch row. The fold sources and the mirror, which integrate over the whole 320 T_u window, were the largest terms, and the reference shared by all eight tails had no line. With sum_n on the mirror's diode side, out received I_n - I_p and +FS read as -FS.
     - critical
     - sum_p is placed on the mirror's diode side. The fold sources are chopped at T_u 160, which cancels their constant mismatch, and the mirror is sized for σ(ΔI/I) ≤ 0.7% per device. The shared tail reference gets its own line (σ ≤ 0.5%), and the plan's sizing gives the root sum square.
     - The subtractor (doc/subtractor.rst) places sum_p on the mirror's diode side and chops the fold sources. benches/subtractor.sp with its own row subtractor_error (figure subtractor.error_pct), the swapped_mirror fault and tests/test_subtractor.py check the sign of out. The chopped fold's offset charge is held by pleqo:benches:chop_offset, the mismatch samples by pleqo:benches:subtractor_mismatch, the budget by pleqo:sizing:budget and the row by column8:spec:mismatch.
   * - V2
     - All eight pwm lines and ped rise together on the +FS vector, and each edge couples onto vbn, a high-impedance node shared by every tail. In the plan's schematic runs a 1.2 V step coupled onto vbn through 1 fF cost about 1.45% of FS at out. The dis and ped edges disturb the i_dis and i_ped lines in the same way. The gm and idle testbenches drive vbn from an ideal source and cannot show it.
     - major
     - vbn, vc and the cascode bias nets are shielded like the summing nets and included in the shield check. The digital lines run in their own channel, and the tails' reference carries at least the total tail current. Extra decoupling does not help, because the lost charge is set by the coupling capacitance, the edge and the reference's 1/g_m.
     - Not built yet. The shield check is held by pleqo:checks:shield. The coupled charge, which the vector of full inputs at zero weight shows as an offset, is held by pleqo:cells:column8. The bias cell's reference carries 1.66 times the total tail current (doc/bias.rst).
   * - V3
     - A threshold shift of a degeneration device gives a larger input offset than the same shift of the pair device, so with equal lengths the degeneration devices dominate the offset. Widening the pair alone left the offset over the 4 mV budget (4.1 mV with pair devices of 9.6 um / 3 um in the plan's 40-sample Monte Carlo at tt).
     - major
     - Each degeneration device gets more gate area than its pair device, about L times as much, with a longer gate. A longer device of the kit is relatively stronger than W/L predicts, so the drawn ratio of the flattest curve is found again for each pair of lengths.
     - The 40-sample Monte Carlo of input offset and G_m(0) at the chosen sizes and the area-split table of ``python3 -m pleqo.study``, and the offset and row-gain sigma equations of ``python3 -m pleqo.sizing``. tests/test_sizing.py runs a Monte Carlo of 40 rows of the chosen sizes (seed 12) and holds the offset σ equation with an ideal tail and the row-gain σ equation within a factor of 1.5 of it. The mismatch row is held by column8:spec:mismatch.
   * - V4
     - At ff_bcs with the tail 5% high the +FS count passes 256, and out ends where the PMOS cascode has almost no headroom. At ss_wcs with the tail 5% low the span approaches the 400 mV minimum. The large-signal current at 100 mV lies above G_m × 100 mV, and the spreads of G_m, C_int and the tail left almost no margin under the ratio of 1.5 that the 0.3 V to 0.9 V out range allows.
     - major
     - The tails, i_dis and i_ped are mirrored from one reference, so an error of the reference cancels in the count. Each tail is held within ±2% of its set current at every corner. i_dis is sized from the large-signal current, and the 16-count margins are checked at ff_bcs and ss_wcs.
     - The bias testbench (benches/bias.sp) drives eight extracted gm_cells at zero weight from the extracted bias cell and prints the error of every tail, of i_dis and of i_ped against their set values at the five corners, as the own rows tail_bias, discharge_bias and pedestal_bias, and the tail's mismatch over 40 fixed-seed samples as tail_mismatch. The gm, idle and charge testbenches take vbn and vcn from the same cell. The ±FS vectors at ff_bcs and ss_wcs are held by column8:spec:rms_error and the span by column8:spec:swing.
   * - V5
     - The CI budget counted one conversion per vector, but a complete conversion must precede each measured one. Twice the conversions at the expected cost of extraction put the dot testbench over the 60-minute CI limit.
     - minor
     - Each corner runs one chained transient of 33 conversions, in which a first conversion is followed by the 32 vectors back to back.
     - Not built yet. The CI time is recorded in README.md once the column exists, and the chained testbench is held by pleqo:cells:column8.

Round 4
-------

A proxy of the column was simulated from the parts of revision c973d2a, each as its schematic or its extraction, and its cost and charge were read. The findings below are those that this project has acted on. The others of that round (X7 and X9) concern the column and its testbenches.

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 30

   * - Id
     - Failing case
     - Fix
     - Covered by
   * - X1
     - The extracted subtractor read 100.0 and 121.4 counts where its schematic read 150.9 and 151.9. Its output node so, the mirror's output and sum_n's cascode drain, carried 215 fF of wiring, followed out while dis was low and left for park when dis rose, so it took C_so / (C_int + C_so) of every charge that reached out.
     - The output is steered at the sources of the cascodes, which sit at fixed voltages. Only the cascodes' drains touch out (doc/subtractor.rst, Steering).
     - The own row residue_error, the largest residue of benches/residue.sp in every signoff run: 0.37 count at ss_wcs on revision b9231d9 (0.73 count at ff_bcs on abcc40a), at most 0.5 count. On the first layout the same testbench at tt read 25.2 counts short at zero input and 81.6 at +FS, against 32.4 and 59.0 from C_so / (C_int + C_so), which tests/test_measure_residue.py checks on the stored run (tests/cases/residue_first). tests/test_subtractor.py checks that only cascode drains touch out. The residue_wire fault (tests/faults/residue_wire.patch) puts a trunk back on the switched node and must fail residue_error.
   * - X2
     - The extracted proxy took 23.7 s for its operating point and 76.8 s for two conversions on one core, against 3 s and 10 s that the column's testbenches can afford. The own-row testbenches already took 33 of the 44 minutes of a 2-core CI run of c973d2a, 60% of that in the charge testbench. Operating points went through failed gmin and source stepping at random, and one landed on a wrong point.
     - The testbenches run on the reduced extraction (X10), from which the reduction also drops the dummies tied off on their source nets. Every testbench that holds the bias cell starts from .nodeset cards of its corner, written from the table of ``python3 -m pleqo.levels``, and the bias and dump testbenches take each level as an operating point of their own. The charge testbench runs at gear, the default chgtol and a 2 us step, held against the former settings by ``make charge-settings``.
     - doc/simulation.rst gives the trials and the operating point of each testbench before and after. The own-row testbenches and the own faults took 7.8 minutes of a 2-core run of revision 9f27e97, and three whole runs of that revision showed no failed stepping in any run log. With the residue testbench they took 10.6 minutes of a 2-core run of revision abcc40a, and with the residue_wire fault and without the tied-off dummies 11.3 minutes of a 2-core run of b9231d9 (README.md, CI). tests/test_levels.py, tests/test_bench.py and tests/test_settings.py test the nodeset writer, the testbench command and the settings comparison. On revision 3795b8c the proxy on the reduced extraction took 2.9 s to 3.1 s for its operating point and about 5.6 s a conversion on one core (doc/simulation.rst). The column's own budget of 3 s and 10 s is held by pleqo:cells:column8.
   * - X3
     - Moving the long wire onto out cancels in the count but not in volts: 215 fF on out would take the sf_wcs span from 419 mV to 320 mV.
     - out carries only the two cascode drains and their wiring (6.8 fF in the extraction of revision b9231d9), and the sizing code's span check takes C_int with its corner factor plus the capacitance on out.
     - ``python3 -m pleqo.switching`` (tests/test_switching.py): with 10.9 fF on out, devices included, and the difference current of the extracted gm_cell at each corner, the worst span is 409.2 mV at sf_wcs with the tails 2% low. The swing row is held by column8:spec:swing.
   * - X4
     - Each fF left on so costs about 0.2 count at zero input and 0.37 count at +FS.
     - The nodes that the steering switches leave float at cascode sources (1.6 fF and 1.3 fF of wiring). ``python3 -m pleqo.switching`` estimates the switched capacitance that follows out from the devices, the wiring and the cascodes' gain: 0.9 fF, -0.17 count at zero input and -0.32 at +FS.
     - The own row residue_error, as for X1. The mirror's output mx follows out through its cascode, and its 22.3 fF of wiring and the couplings of out, mp and the fold outputs to the digital nets move the counts by fractions of a count (doc/subtractor.rst, Steering).
   * - X5
     - The extracted subtractor remembered the conversion before: 100 and 121 counts where the charge ratio predicted about 113 in both.
     - dis falls 1 T_u after rst rises, so out is back at vreset when the subtractor returns to it, and the residue testbench's ideal discharge stops below vref, so every conversion leaves out at the same level. The slow node of the first layout was mg, the mirror's gate with 588 fF of wiring, which so's return from park pulled 14 mV low through mp (doc/subtractor.rst, Conversion timing).
     - The own row residue_history, the two +FS conversions of the residue chain after -FS and after +FS: 0.15 count at most over the five corners on revision abcc40a, 0.21 count on d67332f, whose out trunk lay beside vcp's, and 0.14 count on b9231d9.
   * - X6
     - The levers named for X2 could not reach 10 s a conversion: the parts' schematic cost 13.8 s a conversion before any parasitic, and only the schematic without its tied-off devices (6.75 s) was under the target. Those devices were 416 of the proxy's 911.
     - The reduction drops every device whose terminals all become one node, the dummies tied off on their source nets, from the simulated netlists; the layouts keep every dummy, which the layout check requires. Shared dummy rows between abutting quads and a compact bias cell were not drawn. One long gate in place of a chain of three carries about twice the current and has about twice the output conductance at a given current, so the chains stay (doc/simulation.rst, Gates in series).
     - ``make reduction`` holds the counts within 0.25 count of the full extraction (0.14 count at most on revision 3795b8c), and on that revision the reduced proxy took 2.9 s to 3.1 s for its operating point and about 5.6 s a conversion on one core (doc/simulation.rst). tests/test_reduce.py drops a tied-off device and keeps one whose bulk lies on another net, and tests/test_layout_check.py counts the dummy groups that remain (doc/layout_check.rst, Dummy groups).
   * - X8
     - The discharge source's drain waits at park while dis is low and joins out when dis rises, about 0.8 count at ±FS for 5 fF.
     - The drain counts in the switched-node budget with the subtractor's floating sources.
     - Not built yet. The discharge cell is held by pleqo:cells:discharge, and the residue testbench takes it in once it exists.
   * - X10
     - The extraction's wire resistance, which moves no count, took three quarters of every simulation. Keeping the resistors above 100 ohm still moved the counts, and letting node 0 take another name inside a cell left the dump holder's substrate floating.
     - ``make reduced`` merges every wire resistor of each cell's extraction into its nodes, keeping node 0, the ports, every capacitor and every device that can carry a current, and signoff simulates that netlist after its lvs and pex checks.
     - tests/test_reduce.py on a made-up cell and signoff's lvs and pex in every run. The own rows' figures agree with the full extraction (doc/simulation.rst). ``make reduction`` compares the counts of the column proxy on the full and the reduced extraction: at most 0.14 count apart at tt, ss_wcs and ff_bcs on revisions f285ef9 and 3795b8c (doc/simulation.rst).
