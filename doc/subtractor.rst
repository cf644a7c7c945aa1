Subtractor
==========

The subtractor turns the two summed row currents into one difference current at out. It is a folded cascode. Two PMOS fold sources each deliver i_fold into the summing nets, the rows sink I_p from sum_p and I_n from sum_n, and two PMOS common-gate cascodes on vcp pass what is left, i_fold - I_p and i_fold - I_n, down to an NMOS cascode mirror. sum_p's cascode feeds the mirror's diode side, and sum_n's cascode and the mirror's output cascode meet at out, which receives (i_fold - I_n) - (i_fold - I_p) = I_p - I_n and rises with the dot product. The summing nets sit one cascode V_SG above vcp, near 1.0 V, whatever out does.

The fold sources are chopped. Four PMOS switches connect fold source fa to sum_p and fb to sum_n while chop is low, and swap them while chop is high, so a constant mismatch between the two sources cancels over the window in which the subtractor drives out. The mirror is not chopped, because its diode node would have to settle again. Local inverters make chop_b and dis_b.

The fold diode, on the bias cell's i_fold output, and the two fold sources are one PMOS mirror. Each unit is a single long device, 2.8 um wide with four 5 um gates in series on ifold, and each device has 4 units (224 um² of gate), which puts σ(ΔI/I) near 0.47% with the plan's PMOS A_VT of 2.2 mV um. The NMOS mirror has no cascode inside its array. Each unit is one device 2.1 um wide with four 10 um gates in series on mg, and each side has 4 units (336 um² of gate, about 0.67% with the NMOS A_VT of 3.9 mV um). The diode side's drain is mg and the output's is mx. The long, narrow units lift the mirror gate above the NMOS leakage floor at ff. In schematic trials at ff_bcs, units cut like the row's tail (2.8 um, three 5 um gates, 8 units per side) left the output up to 595 pA off I_p - I_n, and these units 89 pA. The mirror's cascodes (0.5 um / 2 um) sit in the switch row: a diode cascd from mp down to mg, which sum_p's cascode feeds, and on mx one cascode to out (caso) and one to park (casq), both with their gates on mp. The summing cascodes are the dump holder's sense unit (4 um / 1 um), so the dump follows the summing nets, and sum_n's is split the same way into casco to out and cascq to park.

Steering
--------

The output is steered at the sources of the cascodes. While dis is low, two switches of minimum size (0.3 um / 0.13 um) join sum_n to the source of casco and mx to the source of caso. While dis is high, two more join the same nodes to the sources of cascq and casq, whose drains are on park. sum_n and mx stay at fixed voltages in both states, and only the cascodes' drains touch out, so no node that follows out is taken away from it when dis rises. The first layout steered the node so (the mirror's output cascode drain and sum_n's cascode drain) between out and park. Its extraction put 214.65 fF of wiring on so, which took the share C_so / (C_int + C_so) of every charge on out and left with it (design review X1). Moving that wire onto out instead would have cut the swing (X3), so out carries only the two cascode drains and 6.8 fF of wiring.

When a steering switch opens, the source of the out cascode it leaves (sop or son) floats and follows out through that cascode until the cascode stops conducting. These nodes carry 1.6 fF and 1.3 fF of wiring. Pinning the park side's floating sources to park at the dis edges, and switching the cascode gates between their bias and the far rail instead of their sources, were drawn and extracted as well. The gate steering took the gate charge of the switched cascodes from vcp or mp at every return to out, which moved vcp by up to 57 mV and took about 150 T_u to settle, and the pinned sources shifted every count by about -0.8 count. Both read worse than the floating sources in the residue testbench.

mx keeps a residue of its own. It follows out through caso by the inverse of that cascode's gain (11.7 mV over the +FS conversion at ss_wcs, a gain near 43), so its charge is taken from out during integration and given back from park during the discharge. Each fF on mx moves +FS by about -0.02 count. With the mirror's row tracks drawn across the whole array, mx carried 150.7 fF of wiring; drawn from the first unit to the last, 57.0 fF. The mirror now gives each unit two of its four gates in each row of the primitive, which narrows the rows, spreads each row's tracks across the unit width, away from mg's, and is flipped left to right, so that its output's trunk lies beside the switch row's trunks and no track of mx crosses the routing channel. That leaves mx with 22.3 fF. Longer NMOS cascodes (2.5 um, 3 um and 4 um, and 4 um on caso alone) and a 10 nA larger i_fold did not bring the residue under 0.5 count at every corner. The longer cascodes load mp with their gates, and the +FS conversion after -FS drew away from the one after +FS, up to 0.36 count apart at ss_wcs with caso at 4 um. ``python3 -m pleqo.switching`` estimates the switched capacitance that follows out from the devices, the wiring of the reduced extraction and the cascodes' gain: 214.65 fF for the first layout (-32.4 counts at zero input, -58.8 at +FS) and 0.9 fF for this one (-0.17 and -0.32). The estimate leaves out mx.

The residue testbench also reads every coupling of a few fF around out. In trials on the reduced extraction of revision 9275181 with single coupling capacitors scaled, each fF between a dis or chop edge and out, mp or a fold output moved every count by up to 0.7 count, and each fF between out and a node that returns its charge to out while dis is low (mx, mp, sum_n) moved +FS by about 0.35 count. That revision's figures rested on such terms cancelling: the dis trunk beside out's added 2.3 counts to every conversion, the dis_b track beside mp's took 3.0 counts away, and out's track beside mx's added 1.3 counts at +FS. The switch row now keeps out's track nearest the row with park's alone beside it, puts the inverters' outputs and the digital gates two empty tracks past the analog nets, puts the digital trunks between vdd's via stack and park, and puts out's trunk last, beside the fold mirror's ring. vdd and vss run across both routing channels as shields, so that the fold outputs and mg and mx lie clear of the row's digital tracks. out's coupling to dis, dis_b, chop and chop_b fell from 2.85 fF to 0.18 fF and its coupling to mx from 3.08 fF to nothing that the extraction reports. mp keeps 1.27 fF to chop and chop_b, whose edges are opposite. Revision d67332f had out's trunk between park's and vcp's, 3.1 fF from vcp. The discharge ramp of out then held vcp 1.5 mV low for as long as it lasted, so a conversion after +FS, whose discharge ends just before it, began with vcp 2 mV lower than one after -FS, and the +FS pair drew 0.21 count apart at ss_wcs, with the largest residue at 0.54 count. With out's trunk beside the ring, out keeps 0.31 fF to vcp (Results).

Conversion timing
-----------------

The subtractor drives out from the start of integration to the end of settle, and the settle phase is 320 T_u long, so a conversion is 848 T_u (reset 16, integrate 256, settle 320, discharge 256). In the residue testbench on the first schematic with source steering, the plan's settle phase of 64 T_u left +FS 9.7 counts short, 192 T_u 0.5 count and 256 T_u 0.1 count, because the mirror's gate (about 1.7 pF in the schematic) returns from the +FS current step with a time constant near 1.75 us (design review W4). A 10 nA larger i_fold did not shorten it measurably. The chop edge sits at the middle of the 576 T_u window, at T_u 304, 33 T_u after the longest pulse ends, so that sum_p and sum_n have settled to the same level when fa and fb change places. With a 256 T_u settle phase the chop edge came 1 T_u after the pulses ended, and the charge of fa and fb (145.7 fF and 103.6 fF of wiring) moving between unequal summing nets cost 5 to 7 counts at ±FS. At 288, 320 and 384 T_u the largest residue at tt was 0.69, 0.55 and 0.67 count. The longer window also integrates the mirror's mismatch for 576 T_u instead of 320, which the mismatch budget must carry (design review X9).

dis falls 1 T_u after rst rises, so out is back at vreset when the subtractor returns to it. In the first layout, dis fell while out was near 0 V at the end of the ideal discharge, and so, waiting at park's 0.6 V with its 214.65 fF, was dumped onto out. Its output cascode's gate capacitance pulled mp down by 53 mV at that edge, and mg, the mirror's gate with 588 fF of wiring, was still 14 mV low at the start of integration (the residue testbench on that layout at tt). A conversion that starts from the operating point has no such edge, which is the slow node behind the first conversion's extra counts (design review X5). In this layout mg moves by less than 3 mV at the return. The residue testbench starts its chain in a discharge, so that its first conversion begins with the same edge as the others.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Kind
     - Description
   * - vdd, vss
     - supply
     - 1.2 V and ground
   * - vcp
     - analog input
     - Gate of the summing cascodes, from the bias cell
   * - ifold
     - analog input
     - Fold diode, sunk by the bias cell's i_fold output
   * - sum_p, sum_n
     - analog
     - Summing nets of the rows
   * - chop
     - digital input
     - High swaps the fold sources between the summing nets
   * - dis
     - digital input
     - Low connects the output to out, high to park
   * - out
     - analog output
     - Integration node
   * - park
     - analog
     - Node near the middle of out's range that takes the output during discharge

Every port is a Metal3 pin, vss at the top edge of the NMOS mirror and the others at the top edge of the cell.

Layout
------

The NMOS mirror (centroid order, 4 row pairs of 2 units, flipped left to right) lies at the bottom, the fold mirror (centroid order, 2 row pairs of 6 units, pins at its bottom edge) at the top, and between them one row of switches: the summing cascodes and their steering pair, the chop switches and the inverters' PMOS in an ntap ring, and the mirror's cascodes, their steering pair and the inverters' NMOS in a ptap ring beside it, drawn by ``pleqo.primitives.switches``. Column nets of that row run on Metal2 tracks below it and gate nets on tracks above it, in the order of ``COLUMNS`` and ``GATES``, which keeps the digital nets two empty tracks from the analog ones (Steering). Metal3 trunks at its left join the two and carry the ports to the top edge, and mp, the only net that is both a column and a gate without a trunk, is joined by a Metal3 riser at its first column. Two routing channels of Metal2 tracks (``pleqo.route.channel``) join the row to the two mirrors, each with a supply track across its whole width next to the row, vss below it and vdd above it. The cell is 150.9 um × 74.1 um, its outline on whole steps of the 0.1 um placement grid, with 146 transistors.

The kit's KLayout LVS deck, run by tests/test_klayout_lvs.py, and signoff's LVS both match the cell. The first layout's cell failed the kit's deck, which paired the alike fold outputs fa and fb through the fold units and then found the chop switches with their gates exchanged.

Extracted wiring capacitance of the nets that decide the residue, from the extraction of ``make reduced`` (``signoff extract``) on each revision:

======  ===================  ==============  ==============  ==============
Net     First layout (fF)    abcc40a (fF)    d67332f (fF)    b9231d9 (fF)
======  ===================  ==============  ==============  ==============
so      214.65               (none)          (none)          (none)
sop     (none)               1.91            1.59            1.59
son     (none)               1.32            1.34            1.34
out     12.65                15.47           12.28           6.76
mx      (none)               56.98           22.04           22.28
mg      588.0                191.78          159.86          160.02
mp      366.99               15.32           10.92           10.93
======  ===================  ==============  ==============  ==============

Results
-------

The subtractor testbench (benches/subtractor.sp) drives the extracted subtractor from the extracted bias cell and sinks the row currents from the summing nets with ideal sources, in nine cases: zero weight with 0, 2, 4, 6 and 8 rows on the sums, 8 rows at +100 mV and at -100 mV, and one row at each. out is swept from 0.3 V to 0.9 V in steps of 0.1 V, park is held at 0.6 V, dis is low and chop is first low and then high. ``python3 -m pleqo.measure subtractor`` compares the current into out with I_p - I_n and expresses the error as charge over the 576 T_u in which the subtractor drives out, against the full-scale span of 0.5 V on 634 fF (1% is 110 pA). The own row subtractor_error of signoff/column8.toml holds the largest error to 1%.

The residue testbench (benches/residue.sp) runs the extracted bias cell and subtractor through a chain of five conversions (-FS, +FS, +FS, zero, -FS) with the row currents of eight rows at ±100 mV (18.04 nA and 6.36 nA) as ideal sources on the summing nets, an ideal 634 fF C_int, ideal 28.3 nA pedestal and discharge, an ideal reset switch to vreset = 0.32 V and park held at 0.6 V. The ideal discharge stops 100 mV below vref = 0.30 V, as one that the comparator ends after its crossing, so every conversion leaves out at the same level. After the transient the same run holds each conversion's row currents in steady steps, chop low and high, with out at the conversion's mean level over its window. At each conversion's level an ac step at 1 kHz, with dis high and the rows off, gives the capacitance that the discharge sees on out (C_int and 17.7 fF more at tt). ``python3 -m pleqo.measure residue`` counts each conversion with an ideal comparator from the rising edge of dis, interpolates the crossing in counts, and compares it with the count that the steady currents give, with that capacitance across the 20 mV of vreset over vref. residue.error_counts is the largest difference, and residue.history_counts the difference between the two +FS conversions, which follow -FS and +FS. The own rows residue_error and residue_history hold them to 0.5 count and 0.25 count.

The figures below are from ``signoff run signoff/column8.toml`` on revision abcc40a (`bash .ci/run` on a clean clone with an empty HOME, limited to 6 cores by `taskset -c 2-7`). DRC, LVS and RC extraction of the subtractor passed in the same run.

======  ================  ==============  ==================  ==============  ================
Corner  Worst error (%)   Worst (pA)      Where (case, out)   Rows off (%)    Chop change (%)
======  ================  ==============  ==================  ==============  ================
tt      0.397             -43.7           0, 0.9 V            0.397           0.0002
ss_wcs  0.384             -42.2           0, 0.9 V            0.384           0.0000
ff_bcs  0.981             -107.9          5, 0.9 V            0.668           0.0000
sf_wcs  0.417             -45.9           0, 0.9 V            0.417           0.0000
fs_bcs  0.570             -62.7           5, 0.9 V            0.415           0.0000
======  ================  ==============  ==================  ==============  ================

``signoff sim signoff/column8.toml subtractor`` on revision d67332f read the same figures to the digits shown. The worst error lies at out = 0.9 V, where the PMOS cascode to out has only about 0.1 V across it, and with the mirror's output cascode of 2 um it is larger than the first layout's (0.409% at ff_bcs over 320 T_u, 0.74% over 576 T_u). The rows-off column is the error with no row current, and the chop column the largest change of the error when chop swaps the fold sources.

Residue testbench, counts (crossing minus the count of the steady currents), from ``signoff sim signoff/column8.toml residue`` on revision b9231d9:

======  =========  ========  ========  ========  ========  =========  =========
Corner  -FS (1st)  +FS       +FS       zero      -FS       Largest    +FS pair
======  =========  ========  ========  ========  ========  =========  =========
tt      -0.110     -0.240    -0.139    -0.113    -0.179    0.240      0.101
ss_wcs  -0.045     -0.368    -0.224    -0.068    -0.152    0.368      0.144
ff_bcs  -0.095     +0.097    +0.188    -0.111    -0.158    0.188      0.090
sf_wcs  -0.056     -0.267    -0.154    -0.058    -0.145    0.267      0.113
fs_bcs  -0.139     -0.144    -0.053    -0.163    -0.199    0.199      0.091
======  =========  ========  ========  ========  ========  =========  =========

Revision abcc40a read 0.361, 0.261, 0.726, 0.297 and 0.526 count as the largest residue at the same corners in its CI run, with positive +FS residues that grew towards ff_bcs, and revision d67332f read 0.416, 0.541, 0.178, 0.444 and 0.321 count in the same command as above.

The counts of the steady currents at tt are 32.3 (-FS), 241.9 (+FS) and 137.0 (zero). The first layout, in the same testbench at tt with the plan's 592 T_u conversion and a chain that starts with dis low, read 23.1, 160.5, 161.0, 111.8 and 44.8 counts against 32.1, 242.3, 242.3, 137.2 and 32.1 (tests/cases/residue_first, kept as a test of the post step). Its zero conversion lost 25.4 counts and its +FS conversions 81.8 and 81.3, against 32.4 and 59.0 counts from C_so / (C_int + C_so) with the 214.65 fF of its extraction.

A proxy of the column (``make proxy``: the bias cell, eight gm_cells, the dump holder and the reset switch as schematics, the subtractor as its schematic or its reduced extraction, the ideal sources of the residue testbench, two conversions of the mixed vector w = (100, -50, 80, -100, 30, 100, -70, 20) mV, d = (255, 128, 200, 64, 32, 180, 100, 16)) gave at tt:

==========  ==========  ==========  =====  ========  ==================
Revision    Subtractor  Conversion  Count  Crossing  out at T_u 176 (V)
==========  ==========  ==========  =====  ========  ==================
abcc40a     schematic   first       157    157.905   0.6056
abcc40a     schematic   second      157    157.834   0.6054
abcc40a     extraction  first       157    157.977   0.5910
abcc40a     extraction  second      157    157.913   0.5909
d67332f     extraction  first       157    157.522   0.5968
d67332f     extraction  second      157    157.484   0.5968
b9231d9     extraction  first       157    157.588   0.5994
b9231d9     extraction  second      157    157.496   0.5992
==========  ==========  ==========  =====  ========  ==================

On revision abcc40a the extraction read 0.08 count above the schematic in the second conversion, on d67332f 0.35 count below it and on b9231d9 0.34 count below it; the schematic is the same in all three. The extraction is lower on out at T_u 176 (14.5 mV, 8.6 mV and 6.2 mV), because its mirror follows the row currents more slowly, and makes up most of that charge before the discharge. Every operating point needed source stepping after gmin stepping failed (stepping_failed = 2). The first layout's extraction read 100.0 and 121.4 counts in the plan's proxy where its schematic read 150.9 and 151.9.

A schematic run of the subtractor testbench at tt, in tests/test_subtractor.py, checks the sign by hand: 8 rows at +100 mV sink 18.04 nA from sum_p and 6.36 nA from sum_n, and out receives +11.68 nA within 1%. The swapped_mirror fault of signoff/column8.toml exchanges the summing nets at sum_p's cascode and sum_n's steering pair, which puts sum_n on the mirror's diode side, and must fail subtractor_error. tests/faults/residue_wire.patch gives son a trunk, like the first layout's so. It is the residue_wire fault of signoff/column8.toml, which must fail residue_error. In trials of the patched copy of revision b9231d9 in the residue testbench the largest residue read 0.57 to 0.87 count and the +FS pair 0.37 to 0.47 count over the five corners, so residue_history fails as well.

Not built yet
-------------

The holder of the park node, the testbench of the chopped fold's offset charge, the fixed-seed mismatch samples of the fold and the mirror and their comparison with the sizing code, and the discharge and pedestal cells each have a row on signoff/pending. The discharge cell's drain waits at park while dis is low and joins out when dis rises (design review X8), and the residue testbench takes it in once it exists.
