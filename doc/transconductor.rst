Transconductor
==============

Every row of the column is an NMOS differential pair in weak inversion with voltage-controlled degeneration, drawn as gm_cell. Each pair device has a degeneration device in series below its source, down to the common tail node ta, and the gates of both degeneration devices sit at vc, which is the same reference as the weight common mode. This is the form of Section 2.3 of "Digitally Interfaced Analog Correlation Filter System for Object Tracking Applications". The degeneration ratio L sets how far the G_m curve stays flat over the ±100 mV weight range. The bodies of all NMOS devices are at vss.

The tail conducts all the time. PMOS steering switches send the drain currents into sum_p and sum_n while pwm is high and into dump otherwise, so the row's output is gated by pwm alone and its source and tail nodes never move between pulses.

The row built first, a doublet of two diode-degenerated pairs, is kept as gm_doublet and described at the end of this document. Its flatness does not depend on L, so the degeneration fault could never fail on it, and the column does not use it.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Kind
     - Layer, edge
     - Description
   * - vdd
     - supply
     - Metal1, ntap ring
     - 1.2 V, body of the steering switches and the inverter
   * - vss
     - supply
     - Metal1, ptap ring
     - Ground and substrate
   * - wp, wn
     - analog input
     - Metal3, bottom
     - Weight gate voltages, driven symmetrically about vc: w = wp - wn within ±100 mV, and (wp + wn) / 2 within ±1 mV of vc for the column's gain and ±5 mV for gm_flatness (vc tolerance, below). A single-ended weight, with wn held at vc, moves the pair's common mode by w/2, 50 mV at full weight.
   * - vc
     - analog input
     - Metal3, bottom
     - Gate voltage of both degeneration devices, the weight common mode, 0.7 V
   * - vbn
     - analog input
     - Metal3, bottom
     - Gate voltage of the tail's mirror units, from the column's bias cell
   * - vcn
     - analog input
     - Metal3, bottom
     - Gate voltage of the tail's cascode unit, from the column's bias cell
   * - pwm
     - digital input
     - Metal3, bottom
     - Row pulse. High steers the drains into sum_p and sum_n
   * - sum_p, sum_n
     - analog output
     - Metal3, top
     - Summing nets, held near vsum = 1.0 V by the subtractor
   * - dump
     - analog
     - Metal3, top
     - Takes the drain currents while pwm is low, held at vsum by the column

Circuit
-------

The sizes below are those of ``sizing.design()``. Each pair and degeneration device is drawn as two units in parallel. The tail is one chain of four units in series, a cascode unit on vcn above three mirror units on vbn, drawn in the tail quad as ta, tc, tx, tm down to vss. A tail of four parallel 2 um × 5 um units needed a gate voltage below vss at ff, which no diode-connected reference can give. The chain's mirror units hold about the same gate area as the former tail but have a W/L of 0.18, so its gate sits at 75 mV to 143 mV over the corners (bias testbench of the sign-off run below), and the cascode holds the mirror's drain at the bias cell's reference voltage whatever the tail node does (doc/bias.rst).

.. list-table::
   :header-rows: 1

   * - Device
     - Gate
     - Drain
     - Source
     - Width per unit (um)
     - Units
     - Length (um)
   * - p, n (pair)
     - wp, wn
     - dp, dn
     - sp, sn
     - 4.0
     - 2
     - 3.0
   * - dp, dn (degeneration)
     - vc
     - sp, sn
     - ta
     - 3.0
     - 2
     - 4.5
   * - Tail cascode
     - vcn
     - ta
     - tc
     - 2.7
     - 1
     - 5.0
   * - Tail mirror, three units in series
     - vbn
     - tc
     - vss
     - 2.7
     - 3
     - 5.0
   * - Steering to sum_p, sum_n (PMOS)
     - pwm_b
     - sum_p, sum_n
     - dp, dn
     - 1.0
     - 1
     - 0.13
   * - Steering to dump (PMOS)
     - pwm
     - dump
     - dp, dn
     - 1.0
     - 1
     - 0.13
   * - Inverter pwm to pwm_b
     - pwm
     - pwm_b
     - vdd, vss
     - 1.0 (PMOS), 0.3 (NMOS)
     - 1
     - 0.13

The fields of ``sizing.Row`` that the layout and the testbenches read are these.

=====================  ========  =====================================================
Field                  Value     Meaning
=====================  ========  =====================================================
vcm                    0.7 V     Weight common mode, also vc
vsum                   1.0 V     Summing-net voltage seen by the drains
tail_current           3.05 nA   Tail current, lowered from 3.32 nA so that the ±FS span fits the out range at ff_bcs
arrangement            series    A degeneration device below each pair device
ratio                  2.0       Drawn degeneration ratio L
pair_width             4.0 um    Width of a pair unit
pair_length            3.0 um    Length of the pair devices
degeneration_length    4.5 um    Length of the degeneration devices
tail_width             2.7 um    Width of every tail unit
tail_length            5.0 um    Length of every tail unit
tail_units             4         Tail units in the chain
tail_cascodes          1         Of these, the units on vcn at the top of the chain
=====================  ========  =====================================================

L is β of the pair device over β of its degeneration device. At fixed lengths it sets the degeneration width, W_d = W_p L_d / (L_p L), which is 3.0 um per unit at L = 2.

Operation
---------

In weak inversion a device with its body at vss carries I = β exp(V_G / n U_T) (exp(-V_S / U_T) - exp(-V_D / U_T)). The pair device is in saturation, and its degeneration device runs near V_DS = 0. Eliminating the source nodes of the two legs gives

.. math::

   I_{dp} - I_{dn} = I_t \frac{\sinh y}{L + \cosh y}, \qquad y = \frac{w}{2 n U_T},

   G_m(w) = \frac{I_t}{2 n U_T} \frac{L \cosh y + 1}{(L + \cosh y)^2}, \qquad
   G_m(0) = \frac{I_t}{2 n U_T (L + 1)}.

The curve is flattest at L = 2, where G_m(±100 mV) / G_m(0) is 0.91 for y = 1.47 (``sizing.gm_ratio``). The bridge arrangement, one device between the two pair sources with a tail on each side, gives the same equation with L = β_pair / (2 β_bridge), which is how its drawn L is defined here.

The kit's devices deviate from the ideal equation in two ways. The pair device in saturation has a higher effective β than the degeneration device near V_DS = 0, and a longer device is relatively stronger than W/L predicts. The effective ratio is taken at the operating point as the pair's source conductance over the degeneration device's drain conductance, L_eff = g_s / g_d, which is 2.51 at drawn L = 2 (``python3 -m pleqo.sizing``).

vc sets the effective ratio as L exp((vcm - vc) / n U_T). vc must therefore come from the same reference as the weight common mode. The testbenches connect vc to the common-mode node of the weight sources.

Linearization study
-------------------

``python3 -m pleqo.study`` simulates both arrangements in schematic with ideal tails at the five process corners of cornerMOSlv (27 °C). The drains are held at 1.0 V, the weight common mode and vc are 0.7 V, and G_m is the small-signal AC transconductance at the DC weights -100 mV, 0 and +100 mV. For each arrangement, pair length, degeneration length and pair width (3 um and 4 um per unit), the drawn L is swept from 1.0 to 3.0 in steps of 0.05. The tail current of every point is set at tt so that G_m(0) is the 15.54 nS target and then held at every corner. The flattest L of each sweep becomes a candidate, and each candidate gets two 40-row Monte Carlo runs on mos_tt_mismatch with seed 12, one with an ideal tail and one with the row's own tail devices at the nominal vbn. The cell outline comes from ``gm_cell.outline``, which is the box that build draws and signoff measures, and a row that gm_cell does not draw (the bridge) is marked not drawn. A whole run of revision c815324 took 4.9 minutes on 2 cores (``taskset -c 0,1``) with its default three ngspice workers, and the tables below are from that run.

The candidate with the largest worst-corner margin on gm_flatness is chosen among those that meet the row budgets: input offset σ ≤ 4 mV, row gain σ ≤ 3% with the tail, and a cell of at most 30 um × 40 um. The two Monte Carlo runs are separate draws of 40 rows, which fix σ only to about 11%, so the offset budget is held against the larger of the two. The table below gives selected candidates of the run. Offsets are given as with own tails / with ideal tails.

===========  ===========  ===========  ====  ===============  ==============  ======  ============  ================
Candidate    Pair (um)    Degen. (um)  L     Worst dev. (%)   Offset σ (mV)   Gain σ  Cell (um)     Budgets
===========  ===========  ===========  ====  ===============  ==============  ======  ============  ================
s_2_3_w4     4 / 2        3 / 3        2.00  1.5 (ff_bcs)     4.02 / 4.43     2.11 %  26.5 × 39.4   offset
s_3_4p5_w3   3 / 3        2.25 / 4.5   2.00  1.3 (ss_wcs)     3.70 / 4.07     2.03 %  28.3 × 35.9   offset
s_3_4p5_w4   4 / 3        3 / 4.5      2.00  1.6 (ff_bcs)     3.27 / 3.61     1.85 %  28.3 × 39.4   met, chosen
s_3_5p61_w4  4 / 3        3.18 / 5.61  2.35  3.7 (ss_wcs)     2.89 / 3.16     1.81 %  29.0 × 39.8   met
s_4_6_w4     4 / 4        3 / 6        2.00  1.4 (ff_bcs)     2.81 / 3.10     1.71 %  32.3 × 39.4   width
b_2_4_w3     3 / 2        1.46 / 4     2.05  1.2 (tt)         3.48 / 1.75     3.89 %  not drawn     gain
b_3_5p61_w3  3 / 3        1.44 / 5.61  1.95  1.3 (tt)         3.35 / 1.43     3.48 %  not drawn     gain
===========  ===========  ===========  ====  ===============  ==============  ======  ============  ================

The corners spread least where the degeneration device is about 1.5 times as long as the pair device and the drawn L is near 2. There G_m(±100 mV) / G_m(0) of the chosen row moves by less than 0.02 over the five corners. Every series candidate on this ridge keeps the worst corner within 1.6%, against 3.7% and 3.8% for the plan's lengths of 3 um and 5.61 um, and the choice between them is made by the mismatch budgets and the outline. The bridge arrangement is as flat, and without tail mismatch its offset is only 1.1 mV to 1.8 mV, because the bridge carries no current at zero weight. Its two tails, however, add their mismatch to the offset, and the bridge's mismatch moves the gain, 3.0% to 4.3% with its own tails. gm_cell draws the series arrangement only, so no bridge candidate has an outline or can be chosen. The chosen row is s_3_4p5_w4.

The sweep of L at the chosen lengths is given below for both arrangements (selected rows of the study's table).

====  ==================  ==========  ==================  ==========
L     Series worst (%)    I_t (nA)    Bridge worst (%)    I_t (nA)
====  ==================  ==========  ==================  ==========
1.00  55.2 (ss_wcs)       1.703       35.6 (ss_wcs)       2.168
1.50  26.4 (ss_wcs)       2.465       4.1 (ff_bcs)        3.161
1.80  10.0 (ss_wcs)       2.974       16.7 (ss_wcs)       3.764
1.90  5.1 (ss_wcs)        3.141       22.2 (ss_wcs)       3.972
1.95  2.7 (ss_wcs)        3.226       24.7 (ss_wcs)       4.072
2.00  1.6 (ff_bcs)        3.317       27.3 (ss_wcs)       4.177
2.05  3.6 (ff_bcs)        3.400       30.0 (ss_wcs)       4.288
2.10  5.7 (ff_bcs)        3.487       32.0 (ss_wcs)       4.374
2.20  9.5 (ff_bcs)        3.661       37.0 (ss_wcs)       4.590
2.50  20.5 (tt)           4.188       49.1 (ss_wcs)       5.169
3.00  35.7 (ss_wcs)       5.042       66.0 (ss_wcs)       6.114
====  ==================  ==========  ==================  ==========

Cutting L to 1 raises the worst deviation from 1.6% to 55%, so the degeneration_one fault breaks the gm_flatness row by a wide margin. The chosen row at the five corners, from the same run:

======  ========  ===========  =================  =========  =========
Corner  I_t (nA)  G_m(0) (nS)  G(±100) / G(0)     V(ta) (V)  V(sp) (V)
======  ========  ===========  =================  =========  =========
tt      3.317     15.54        1.011              0.588      0.623
ss_wcs  3.317     15.80        0.997              0.554      0.588
ff_bcs  3.317     15.45        1.016              0.621      0.655
sf_wcs  3.317     15.67        1.004              0.571      0.605
fs_bcs  3.317     15.49        1.013              0.604      0.639
======  ========  ===========  =================  =========  =========

G_m(0) at a fixed tail current spreads by only -0.6% to +1.7% about tt, against -7% to +19% for the chosen doublet (form e of ``python3 -m pleqo.study doublet``). The tail node stays at 0.554 V or more, which leaves room for the tail device.

Gate area
---------

A threshold shift of a degeneration device moves the input by L_eff times as much as the same shift of its pair device (2.46 mV per mV in simulation, ``python3 -m pleqo.sizing``). For the least offset at a given area the degeneration device would get about L times the pair's gate area. The study holds the total gate area of the chosen row and moves its share between the two devices, finding the flattest L again at each share.

=========  ===========  ============  ====  ==============  ==============  ======  ============
A_d / A_p  Pair (um)    Degen. (um)   L     Worst dev. (%)  Offset σ (mV)   Gain σ  Cell (um)
=========  ===========  ============  ====  ==============  ==============  ======  ============
0.5        5.67 / 3     3.91 / 2.17   1.05  8.3 (ff_bcs)    3.78 / 4.25     1.83 %  28.3 × 44.6
1.1        4.05 / 3     3.04 / 4.39   1.95  0.8 (ff_bcs)    3.26 / 3.59     1.85 %  28.3 × 39.6
1.5        3.4 / 3      2.69 / 5.69   2.40  3.7 (ff_bcs)    3.13 / 3.42     1.90 %  29.3 × 37.6
2          2.83 / 3     2.37 / 7.16   2.85  6.4 (ss_wcs)    3.06 / 3.31     1.98 %  35.2 × 35.8
3          2.12 / 3     2.12 / 9      3.00  18.4 (ss_wcs)   2.75 / 2.89     2.08 %  42.5 × 33.9
=========  ===========  ============  ====  ==============  ==============  ======  ============

Moving area into the degeneration device lowers the offset, as expected, but the flattest curve sits near a share of 1.1, and at a share of 2 the longer degeneration device moves the flattest L to 2.85 and the worst corner to 6.4%, in a cell too wide for the row. The chosen row has a drawn share of 1.125.

vc tolerance
------------

The study repeats the chosen row with vc offset from the weight common mode.

=============  ================  ==================  ==============
vc - vcm (mV)  G_m(0) at tt      G_m(0) change       Worst dev. (%)
=============  ================  ==================  ==============
-5             13.89 nS          -10.6% to -10.7%    11.2 (ff_bcs)
-2             14.86 nS          -4.3% to -4.4%      5.4 (ff_bcs)
0              15.54 nS                              1.6 (ff_bcs)
+2             16.24 nS          +4.5%               4.0 (ss_wcs)
+5             17.33 nS          +11.4% to +11.5%    9.5 (ss_wcs)
=============  ================  ==================  ==============

The gm_flatness row holds at every corner for vc within ±5 mV of the weight common mode. The gain moves by about 2.2% per mV at every corner, so the column's gain budget, not the flatness, sets the tolerance of vc at ±1 mV.

Sizing
------

The row G_m follows from the output span, the integration capacitor, the count period and the full scale of eight rows,

.. math::

   G_m = \frac{500\ \mathrm{mV} \times 634\ \mathrm{fF}}{408\ \mathrm{V\,counts} \times 50\ \mathrm{ns}} = 15.54\ \mathrm{nS}.

``python3 -m pleqo.sizing`` prints the equations' figures beside a simulation of the schematic row at tt with an ideal tail of 3.05 nA. n and L_eff come from single devices biased at the row's node voltages. The table is from a run on revision 54dfaf9.

============================================  ============  ================
Quantity                                      Equation      Simulation
============================================  ============  ================
V(ta) and V(sp) at zero weight                              0.590 V, 0.625 V
n of the pair device, g_s / g_m                             1.135
n of the tail's mirror units                                1.238
L_eff = g_s(pair) / g_d(degeneration)                       2.508
Input offset per mV on one degeneration gate  2.51 mV       2.46 mV
G_m(0)                                        14.81 nS      14.31 nS
G_m(±100 mV) / G_m(0)                         0.997         1.010
tau of the pair source node                   257 ns        168 ns
tau of the tail node                          257 ns        78 ns
Offset σ, ideal tail                          2.89 mV       3.60 mV
Offset σ with the tail chain                  2.89 mV       3.26 mV
G_m(0) σ, ideal tail                          1.88%         1.89%
Tail σ(ΔI/I)                                  1.91%
Bias reference σ(ΔI/I)                        0.47%
Tail against its set value, σ                 1.97%         1.64%
Row gain σ with the tail chain                2.69%         1.85%
+FS error from the offset, 8 rows             0.51% of FS   0.58% of FS
+FS error from the row gain, 8 rows           0.47% of FS   0.33% of FS
============================================  ============  ================

The equation's G_m(0) is 3.5% above the simulation and its ratio at ±100 mV 1.3% below. tests/test_sizing.py holds the equation's G_m(0) and its ratio at +100 mV within 10% of the simulation. It also runs its own Monte Carlo of 40 rows with seed 12 and holds the offset σ with an ideal tail within a factor of 1.5 of it, and the equation outside that factor when doubled or halved. The row gain σ with the tail chain does not hold that test at seed 12: the draw gives 1.85% against the equation's 2.69%, so the halved equation also lies within the factor, and the test stands as a listed miss (xfail). Seeds 13 and 14 gave 2.47% and 2.37%, so the equation is not off by the factor, but the 40-sample set at seed 12 cannot show it. The simulated σ figures of the table come from 40 rows with seed 12. ``python3 -m pleqo.sizing --samples 1000`` gives an offset σ of 2.99 mV and a G_m(0) σ of 1.70% with an ideal tail, so the 40-row set sits high.

The input offset is σ² = 2 (σ_p² + L_eff² σ_d²), with σ = A_VT / sqrt(a) for the gate area a of all units of a device and A_VT = 3.9 mV um. The relative G_m(0) σ is L / ((1 + L) sqrt 2) sqrt(σ_p² + σ_d²) / (n U_T), and the tail adds σ(ΔI/I) = A_VT / sqrt(a_t) / (n_t U_T) in root sum square. Every millivolt of row offset σ costs 0.177% of FS on the +FS vector, and every percent of row gain σ 0.177% of FS.

The time constants use τ = C n U_T / I (Section 2.3.1 of the dissertation) with the node conductances of the weak-inversion model, I_leg (1 + 1/L) / U_T at a source node and I_t (1 + 1/L) / U_T at the tail node. The equation column counts half of each degeneration gate at each of its terminals, which is an upper estimate, and the simulation column takes the terminal capacitances of single devices. Both time constants are well below the 16 T_u reset, and because the tail is never switched the source and tail nodes do not move between pulses.

Layout
------

gm_cell is drawn by ``pleqo.cells.gm_cell`` from ``sizing.design()``. Three common-centroid quads are placed above each other inside a ptap ring: the tail at the bottom, the degeneration devices in the middle and the pair devices at the top. Each quad places its two devices in the order A B above B A, with a dummy unit at both ends of each row and a row of narrow dummy units above and below, all tied to vss. A 0.4 um Metal1 bar on vss runs along the top and bottom of each quad, and the bars of stacked quads are joined across the 0.2 um between them, a gap that M1.e does not allow between lines wider than 0.3 um (doc/layout_check.rst); gm_doublet's quads are joined the same way. The tail quad holds the tail chain, with the cascode unit and the first mirror unit in its lower row and the other two mirror units in its upper row, so the chain runs ta, tc, tx, tm, vss and crosses between the rows at tx. The layout check reads it as one chain of four units in series. The PMOS steering switches and the inverter sit beside the pair quad in their own ntap ring, with the inverter NMOS below that ring. The cell outline starts at the origin, spans whole steps of the 0.1 um placement grid and lies 0.15 um outside the ptap ring on every side. pSD fills that halo, so rows placed edge to edge keep their rings 0.3 um apart (Act.b) and share the implant, and nothing is drawn outside the outline.

Column nets run on Metal2 tracks across each quad row and gate nets on Metal2 tracks in the row's contact channel. Metal3 trunks on the left join the tracks of each net across the quads and carry wp, wn, vc, vbn and vcn to the bottom edge. The island's dp and dn columns reach the lower row of the pair quad through Metal3 trunks and Metal2 extensions of its dp and dn tracks, and sum_p, sum_n and dump leave at the top edge. The cell has 54 transistors, of which 36 are dummy units, and the LVS of the sign-off run below matches all 54. The layout check (``make check-layout``) finds the three quads of the built GDS with equal centroids and all 12 dummy units each, every NMOS gate in the ptap ring on vss and every PMOS gate in the ntap ring on vdd. The kit's KLayout LVS deck in deep mode matches the GDS against the CDL netlist (tests/test_klayout_lvs.py), and does the same for gm_doublet.

Extracted results
-----------------

The figures below come from the ``signoff run signoff/column8.toml`` that ``.ci/run`` made on a clean clone of revision 32a7463, limited to 2 cores, with RC extraction of every cell. DRC and LVS passed. The gm testbench (benches/gm.sp) takes vbn and vcn from the extracted bias cell with ibias = 50.6 nA, which sets each tail to its 3.05 nA (doc/bias.rst), and sweeps w from -150 mV to +150 mV with vc on the weight common mode. The idle testbench (benches/idle.sp) compares the charge of a 16 T_u pulse at +100 mV weight after 320 T_u of idle with the same pulse from a settled row, with a 100 ns step and the default solver, on the same bias.

======  ====================  ===========  =========  =================
Corner  gm.deviation_pct (%)  g0_ns (nS)   vbn (mV)   idle.loss_pct (%)
======  ====================  ===========  =========  =================
tt      0.95                  14.09        107.5      0.188
ss_wcs  0.39                  14.28        143.3      0.202
ff_bcs  1.48                  14.21        74.7       0.174
sf_wcs  0.28                  14.18        125.3      0.189
fs_bcs  1.21                  14.11        90.9       0.185
======  ====================  ===========  =========  =================

==================================  ===================================================
Figure                              Value
==================================  ===================================================
Worst-corner flatness               1.48% at ff_bcs, a margin of 13.5 points on the 15% row
G_m(0) over the corners             14.09 nS to 14.28 nS, within +1.4% of tt
Cell width, height                  28.30 um, 39.40 um
gm_cell.area_um2                    1115.0
gm_cell.wiring_fF                   149.1
degeneration_one fault              50.8% to 54.8% deviation, caught by spec:gm_flatness
==================================  ===================================================

vbn is the bias cell's output in the bias testbench of the same run. The tail gate sits 75 mV above vss at ff_bcs, where the former tail of four parallel 2 um × 5 um units needed -2.7 mV. G_m(0) now follows the bias cell's tail current, which at ff_bcs includes the error of the bias described in doc/bias.rst. The row's currents are a few nanoamperes, so signoff/column8.toml sets abstol to 1 fA for every simulation.

The settled pulse of the idle testbench carries 1.28 fC at tt (first_fc of the same run), against 14.1 nS × 0.1 V × 0.8 us = 1.13 fC from G_m(0) alone. The difference is the large-signal current at +100 mV, which lies above G_m(0) × 100 mV (1.444 nA, di_pos_na of the charge testbench), and the charge of the pwm edges described below. The idle loss is about 0.1 points higher than with the former ideal vbn, which a row sees when its tail bias comes from a cell of finite impedance. It stays far below the 1% row. The idle loss of about 0.1% or less is near the resolution of the integrated charge. With KLU in place of the default solver, a copy of the deck gave 0.017% at tt on the extracted cell before the halo was added, and did not finish in 10 minutes on the extracted cell after it, whose devices differ only in order and position. The testbench therefore uses the default solver, which took about 2 s. Since revision 9f27e97 it runs at a relative tolerance of 1e-4, because at the default 1e-3 the loss depended on where the operating point's Newton iteration started (doc/simulation.rst). In the CI run of that revision the settled pulse carried 1.255 fC at tt and the loss was 0.21% to 0.23% over the five corners.

Charge per code
---------------

The charge testbench (benches/charge.sp) measures what a pulse of d T_u delivers to the summing nets. It holds sum_p, sum_n and dump at 1.0 V, takes vbn and vcn from the bias cell as the gm testbench does, and takes the steady difference current ΔI = I(sum_p) - I(sum_n) with pwm high at weights of +100 mV, 0 and -100 mV. At each weight one transient runs a complete conversion at code 255 and then one conversion each at codes 1, 2, 4, 16, 64 and 255, each 592 T_u long, with pwm high for d T_u from the start of integration. The control script integrates the currents of the three sources, and ``python3 -m pleqo.measure charge`` takes the differential charge Q(d) over each conversion's 320 T_u of integration and settling and compares it with d ΔI T_u. The error is given in counts of the column, one count being i_dis T_u = 1.40 fC with the plan's i_dis of 28 nA (``sizing.count_charge``) until the discharge cell is sized. Its largest magnitude over every code and weight is the own row charge_per_code, with a limit of 1 count. The deck integrates with Gear's method, because the trapezoidal rule rings on the extracted RC nets, at the default charge tolerance and a 2 us largest step. Until revision 9f27e97 it ran at a charge tolerance of 1e-18 C and a 100 ns step. ``make charge-settings`` runs the testbench at tt at both settings and requires every window's charge within 0.05 count. On revision 3344baf the largest change at tt was +0.0080 counts (code 255 at +100 mV), every window of a weight moved by nearly the same amount, and the run took 20 s against 111 s. Over the five corners the largest change was -0.026 counts, at ss_wcs (doc/simulation.rst).

The same sign-off run gave the errors below, at +100 mV for each code and over every code and weight for charge.error_counts.

======  =============  ======  ======  ======  ======  ======  =======  =====================  ============
Corner  ΔI(+100) (nA)  d = 1   d = 2   d = 4   d = 16  d = 64  d = 255  error_counts (counts)  edge_fc (fC)
======  =============  ======  ======  ======  ======  ======  =======  =====================  ============
tt      1.444          0.0800  0.0799  0.0795  0.0763  0.0741  0.0735   0.0860                 0.1126
ss_wcs  1.457          0.0863  0.0862  0.0859  0.0826  0.0803  0.0798   0.0927                 0.1217
ff_bcs  1.460          0.0769  0.0768  0.0764  0.0733  0.0712  0.0706   0.0829                 0.1084
sf_wcs  1.450          0.0759  0.0769  0.0790  0.0758  0.0735  0.0738   0.0866                 0.1132
fs_bcs  1.447          0.0824  0.0823  0.0818  0.0787  0.0765  0.0759   0.0882                 0.1157
======  =============  ======  ======  ======  ======  ======  =======  =====================  ============

At tt, 255 × 1.444 nA × 50 ns = 18.41 fC, and the error of 0.0735 counts at code 255 puts Q(255) 0.103 fC above it. The error is almost entirely the charge of the pwm edge pair (edge_fc, the error at zero weight and code 255), which is nearly the same at every code and for both signs of the weight and is positive at every corner. It comes from the wiring, not from the switches. The schematic of the cell gives 0.0002 fC at tt (``signoff sim signoff/column8.toml charge --corner tt --schematic``), while the extracted netlist of the sign-off run on revision 41f8aea coupled pwm onto dn with 0.16 fF against 0.05 fF onto dp, and pwm_b onto dp with 0.12 fF against 0.04 fF onto dn, so the two edges leave unequal charge on the drains. A layout that routes pwm and pwm_b symmetrically past dp and dn should reduce it, which has not been tried. Small codes therefore read as well as large ones, and no code is lost. A row with code zero has no edges, so the column sees about 0.08 counts for each row with a non-zero code, up to 0.7 counts with all eight rows pulsed. The nominal constants that map a count back to the dot product do not include it, and the column's dot testbench will show it. The largest error, 0.093 counts at ss_wcs, leaves the row with a margin of more than a factor of 10. At the new settings, in the CI run of revision 9f27e97, charge.error_counts lay between 0.068 (ss_wcs) and 0.099 counts (fs_bcs), and edge_fc between 0.086 fC and 0.128 fC.

Doublet
-------

The first row was a doublet of two NMOS differential pairs, each leg a pair device over two diode-connected devices down to the pair's own tail. The legs of a pair differ in width by the asymmetry A = 3.2, and the second pair has the wide leg on the other side, so the two bell-shaped G_m curves add to a flat one. It is drawn as gm_doublet from ``doublet.doublet()`` (pair units of 2.4 um and 3.84 um by 1.5 um, diodes of 1.125 um, two tails of 2.33 nA) and has the ports of gm_cell without vc.

The doublet's G_m is

.. math::

   G_m(v) = \frac{I_t}{2 n_{eff} U_T} \left[\operatorname{sech}^2\frac{v + V_o}{2 n_{eff} U_T}
   + \operatorname{sech}^2\frac{v - V_o}{2 n_{eff} U_T}\right],
   \qquad V_o = n_{eff} U_T \ln A, \quad n_{eff} = n (1 + n_d + n_d^2).

Both legs of a pair carry the same L, so L cancels from V_o, and neither G_m nor its flatness depends on L. ``python3 -m pleqo.study doublet`` prints the study of the doublet's forms and ``python3 -m pleqo.doublet`` its sizing figures. In the study, the worst deviation at each asymmetry moves by at most 0.8 points over L = 0.5 to 2.5, so the degeneration fault could not fail on this form. The worst deviation of each form over the five corners is given below.

====  =============================  ===================  ======
Form  Description                    Worst deviation (%)  Corner
====  =============================  ===================  ======
a     plain pair                     86.1                 ss_wcs
b     one diode per leg              43.8                 ff_bcs
c     two diodes per leg             21.0                 ff_bcs
d     doublet of the plan            10.0                 ff_bcs
e     chosen doublet                 1.9                  ff_bcs
f     doublet, three diodes per leg  1.1                  ss_wcs
====  =============================  ===================  ======

gm_doublet passes DRC, LVS and extraction in the same sign-off run, and its flatness is the own row doublet_flatness (benches/gm_doublet.sp).

======  ============================  ===========
Corner  gm_doublet.deviation_pct (%)  g0_ns (nS)
======  ============================  ===========
tt      0.05                          15.80
ss_wcs  0.74                          14.74
ff_bcs  2.04                          18.63
sf_wcs  0.35                          15.08
fs_bcs  0.63                          16.93
======  ============================  ===========

The doublet is flatter, but it has 110 transistors against 54 (both counts from the LVS of the same run), two tails per row and a G_m(0) that spreads from 14.74 nS to 18.63 nS over the corners at a fixed tail current.
