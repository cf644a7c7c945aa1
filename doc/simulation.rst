Simulation
==========

Every own-row testbench simulates the cells from their RC extraction with the wire resistors merged into their nodes, and each testbench that holds the bias cell starts its operating points from .nodeset cards for the corner it runs at. The charge testbench runs at looser settings than before, held against the former ones by a rerunnable comparison. Together these took the own-row testbenches and the own faults of a whole sign-off run from 5293 core-seconds to 778 (README.md, CI), and no run log of three whole runs shows a failed gmin or source stepping.

Simulated netlists
------------------

``make reduced`` runs ``signoff extract signoff/column8.toml -D reduced=`` on every cell, which writes Magic's RC extraction to build/extracted, and then ``python3 -m pleqo.reduce``, which writes build/reduced. The reduction merges every resistor into its nodes, lowest value first, and keeps every device and capacitor. Each merged node takes the schematic's net name where one of its pieces has it (ta rather than ta__a_1476_760n0), so the nodesets and probes of the testbenches reach it. Node 0 and every port keep their own names, and a resistor whose merge would join two of them is kept. A capacitor whose two ends become one node is dropped, and so is a device whose terminals all become one node: the dummies tied off on their source nets, which hold no voltage and carry nothing. They were half of the devices of the proxy's cells (36 of the gm_cell's 54, 64 of the bias cell's 300, 48 of the subtractor's 146) and about half of its simulation time. signoff's lvs drops shorted dummies before it compares, and its lvs and pex pass on the netlists without them.

signoff/column8.toml names build/reduced/{cell}.spice as each cell's ``extracted`` netlist through ``[library]`` and the variable ``reduced``. signoff's lvs then matches it against the schematic, and its pex check requires at least half of Magic's capacitance. Setting the variable to nothing, as ``make reduced`` does for the extraction itself, gives back Magic's own netlist.

=============  ==========  =========  =====================  ===========
Cell           Resistors   Nodes      Nodes after merging    Wiring (fF)
=============  ==========  =========  =====================  ===========
bias           2367        930        164                    1596.3
gm_cell        681         241        20                     149.1
gm_doublet     998         342        38                     198.6
subtractor     977         447        81                     596.5
dump_holder    15          16         5                      8.1
reset          27          27         6                      9.9
=============  ==========  =========  =====================  ===========

The counts are those of ``make reduced`` on revision abcc40a.

The row currents are nanoamperes and the wire time constants picoseconds, so the wire resistance moves no figure of the own rows. Every resistor is merged, because no threshold would keep one that matters: the largest values lie on the substrate pieces of vss (up to 5e13 ohm) and on the gate lines of vbn and vcn, which carry no DC current. The dump holder's substrate, which Magic ties to node 0 through 1 mohm, becomes node 0. The own rows' figures on the reduced and the full extraction, from trials of the same decks at the same settings with the cells of revision 9f27e97, agree as follows.

=====================  ==========================  ====================================
Figure                 Corners                     Largest difference, full to reduced
=====================  ==========================  ====================================
charge.error_counts    ss_wcs, ff_bcs              0.0012 counts (any window's charge)
idle.loss_pct          tt, ff_bcs                  0.0009 points (without nodesets)
=====================  ==========================  ====================================

``make reduction`` (``python3 -m pleqo.proxy --reduction``) runs the column proxy of doc/subtractor.rst, two chained conversions of the mixed vector, with every cell as its full extraction and as its reduced one, at tt, ss_wcs and ff_bcs, and fails if a crossing moves by more than 0.25 count. On revision 3795b8c, with the six runs at once on an otherwise idle machine, it gave:

======  =============  =============  =============  ==================  ==================
Corner  Full (s)       Reduced (s)    Count          Full, crossings     Reduced - full
======  =============  =============  =============  ==================  ==================
tt      107.5          15.5           157, 157       157.793, 157.785    +0.003, -0.004
ss_wcs  116.6          28.6           158, 158       158.225, 158.191    +0.135, +0.121
ff_bcs  142.5          16.4           157, 157       157.533, 157.527    +0.003, +0.003
======  =============  =============  =============  ==================  ==================

The times are those of each whole run, operating point included. The reduced run at ss_wcs went through gmin and source stepping (stepping_failed = 2); the others did not. The same reduced tt deck alone on one core of an idle machine took 2.9 s to 3.1 s for its operating point (two runs) and 14.2 s in all, about 5.6 s a conversion, against the 3 s and 10 s that the column's testbenches can afford (design review X2). Before the tied-off devices were dropped (revision f285ef9) it took 8.4 s and 34.7 s, about 13.1 s a conversion, and the comparison read the same counts to within 0.004 count.

Every own row of the whole sign-off run of revision 9f27e97 (reduced extraction, nodesets, the new settings of the charge and idle testbenches) is set against the whole run of revision 3902243 (full extraction, former settings), both from runs on clean clones limited to 2 cores (README.md, CI):

==================  ===============  ===============  ========================
Row                 3902243          9f27e97          Largest change, corner
==================  ===============  ===============  ========================
gm_flatness         0.28 to 1.48 %   0.28 to 1.48 %   +0.0017 points, ss_wcs
tail_bias           0.90 to 1.77 %   0.91 to 1.77 %   -0.0055 points, ff_bcs
discharge_bias      0.40 to 1.83 %   0.40 to 1.83 %   -0.0001 points, tt
pedestal_bias       0.40 to 1.83 %   0.40 to 1.83 %   +0.0001 points, ss_wcs
tail_mismatch       1.966 %          1.966 %          -0.0001 points
dump_hold           7.11 to 7.72 mV  7.11 to 7.72 mV  -0.0012 mV, ss_wcs
subtractor_error    0.10 to 0.41 %   0.10 to 0.41 %   -0.0002 points, tt
reset_error         0.137 to 0.142   0.137 to 0.142   +0.0001 counts, ss_wcs
idle_loss           0.18 to 0.20 %   0.21 to 0.23 %   +0.044 points, ff_bcs
charge_per_code     0.083 to 0.093   0.068 to 0.099   -0.024 counts, ss_wcs
doublet_flatness    0.05 to 2.04 %   0.05 to 2.04 %   -0.0003 points, ss_wcs
==================  ===============  ===============  ========================

idle_loss and charge_per_code moved with their settings, as the last two sections describe, and every other row by less than 0.01 of its limit. The comparison of counts in chained conversions of the column, which the plan asks for beside the reduction, is not built yet and is held by pleqo:benches:reduction.

Gates in series
---------------

The tails, the mirror units and the fold units are chains of gates in series on one Activ strip. The kit's PCell and model also take one long gate, one device in the netlists instead of three or four. benches/long_gate.sp and benches/long_gate_mismatch.sp (``ngspice -b`` beside the kit's .spiceinit) set a 2.8 um wide NMOS with one 15 um gate against three 5 um gates in series, at V_DS = 0.3 V, the mismatch deck with 100 samples of each at seed 7. They gave, on revision 6637bf1:

======  =================  =================  ==============================  =====================
V_GS    Series (nA)        One gate (nA)      Rise from V_DS 0.2 to 0.3 V     σ(ΔI/I), series / one
======  =================  =================  ==============================  =====================
0.10 V  2.656              5.329              2.41 % / 5.66 %                 1.97 % / 1.82 %
0.15 V  12.30              23.49              2.45 % / 5.36 %
0.20 V  49.26              83.88              2.40 % / 4.53 %                 1.60 % / 1.33 %
======  =================  =================  ==============================  =====================

One gate carries 1.7 to 2.0 times the current of the chain, so every unit would have to be resized, and at a given current its output conductance is about twice the chain's: the upper gates of a chain work as its own cascode. Its matching at the same area is no worse (the σ of 100 samples is known to about 7%). The tails, the mirrors and the fold sources rely on that output resistance (the subtractor's error reaches 0.98% of its 1% at ff_bcs, doc/subtractor.rst), so the chains stay.

Operating points
----------------

pleqo/levels.toml holds the node voltages of the column at rest at each corner: the bias cell, eight rows at zero weight with their currents on the dump, the subtractor holding the summing nets with out and park at 0.6 V, and the dump holder. ``python3 -m pleqo.levels --write`` writes it from one operating point of the schematics at each corner, and without ``--write`` prints the table and its largest difference to the committed file. tests/test_levels.py holds the committed table within 0.1 mV of the schematic at tt.

============  ==========================================================
Cell          Nets given a nodeset
============  ==========================================================
bias          vbn, vcn, vcp, ifold, ihold (the deck's nets on these ports)
gm_cell       ta, tc, tx, tm, sp, sn (inside each instance)
subtractor    sum_p, sum_n (ports), fa, fb, mg, mp, mx, sqp, sqn
dump_holder   dump (port)
============  ==========================================================

sqp and sqn, the sources of the subtractor's park cascodes, float while dis is low, so only their cards give the operating point a start there.

A deck cannot tell the corner it runs at, because signoff passes the corner only to a post step or a command. The seven testbenches that hold the bias cell (gm, idle, charge, bias, dump, subtractor and residue) are therefore command benches. ``python3 -m pleqo.bench NAME`` composes benches/NAME.sp with signoff's header and cells and with the cards of $SIGNOFF_CORNER, runs ngspice in the run folder and then the testbench's post step. A mismatch sample takes the cards of its corner. A node that the deck's own voltage sources hold, directly or through other sources, gets no card. The command fails on an ngspice error and on a nodeset on a node that the netlist lacks. When ngspice reaches an operating point only through its transient fallback, the command runs the deck once more without the cards, keeps the first log as run_nodesets.log and fails if the second run falls back too. It prints stepping_failed, the number of failed gmin or source steppings in the run it keeps, and nodesets_dropped, 1 when the cards were dropped. With the subtractor of revision abcc40a, the dump testbench under the hold_double fault fell back at tt from its cards (four rows on the sums), and the run without them converged through source stepping. Whether the cards help on one operating point of the extraction changed with small changes of the layout, as the shuffled netlists below showed for the full extraction.

Cards on the named nets alone do not help the full extraction. Newton's method did not converge from them, because the pieces of every net that the extraction splits off start at 0 V, so ngspice went through gmin stepping anyway, and whether that stepping failed changed chaotically with the order of the netlist. In trials, the bias testbench's operating point was run on netlists whose lines were shuffled with fixed seeds, which changes the node numbering as two extractions of one layout do.

========================  =================  ====  =============================  ====================
Netlist and start         Corner             Runs  Failed stepping (wrong point)  Mean analysis time
========================  =================  ====  =============================  ====================
full, no cards            ss_wcs             20    4 (1)                          22.1 s
full, no cards            sf_wcs             20    2 (0)                          13.3 s
full, cards of the table  ss_wcs             20    1 (0)                          13.8 s
full, cards of the table  sf_wcs             20    6 (0)                          36.7 s
reduced, no cards         ss_wcs, sf_wcs     20    0, every run stepped           1.0 s
reduced, cards            each of the five   100   0, no run stepped              0.61 s to 0.85 s
========================  =================  ====  =============================  ====================

The seeds were 0 to 19 for each corner (0 to 9 for the reduced netlist without cards), and the cells are those of every revision since c973d2a. A wrong point is one where i_dis lies more than 1 nA from its set value, as in the sign-off run that this work began from.

On the reduced netlist the cards make every operating point converge directly. A sweep still has to step from one point to the next, and two of them did not: the bias testbench's step of out from 0.3 V to 0.9 V sent some mismatch samples through gmin stepping, and the dump testbench's sweep through a row's half-switched steering reached ngspice's transient fallback at ss_wcs and sf_wcs. Both testbenches now take each level as a DC analysis of its own (out at 0.3 V and 0.9 V, k from 0 to 8), each started from the cards, and append it to their data file. The bias testbench also runs at an absolute tolerance of 10 fA in place of signoff's 1 fA, because at 1 fA one sample (tt sample 20) failed its gmin stepping at out = 0.9 V. Over the five corners and 40 samples every current moved by less than 0.004% of its set value.

The idle testbench now runs at a relative tolerance of 1e-4. At ngspice's default of 1e-3 the operating point that its first pulse starts from depends on where Newton's method starts: the cards moved the loss from 0.19% to 0.27% at tt and from 0.18% to 0.26% at ff_bcs, while at 1e-4 the two starts gave 0.210% and 0.210% at tt and 0.219% and 0.219% at ff_bcs. The charge of each window moved by less than 0.02 counts between the two tolerances in the charge testbench, which stays at 1e-3.

Operating point of each testbench alone (ngspice's analysis time, one core, ``op`` in place of the testbench's control section), before on the full extraction without cards and after on the reduced one with them, on the cells and testbenches of revision 9f27e97:

==========  ============================  ===========================
Testbench   Before, five corners          After, five corners
==========  ============================  ===========================
gm          2.8 s to 5.2 s, all stepped   0.24 s to 0.30 s, direct
idle        3.2 s to 4.2 s, all stepped   0.23 s to 0.34 s, direct
charge      3.6 s to 6.6 s, all stepped   0.19 s to 0.35 s, direct
bias        6.2 s to 9.0 s, all stepped   0.60 s to 0.79 s, direct
dump        19 s to 42 s, all stepped     0.82 s to 1.38 s, direct
subtractor  7.1 s to 10.1 s, all stepped  0.29 s to 0.61 s, direct
==========  ============================  ===========================

Settings of the charge testbench
--------------------------------

The charge testbench ran three transients of 207 us with gear, a charge tolerance of 1e-18 C and a 100 ns largest step, and took 402 s a corner on one core in the 6-core run of revision c973d2a. It now runs with gear at the default charge tolerance and a 2 us largest step. ``make charge-settings`` runs the testbench with ``signoff sim`` at tt and then ``python3 -m pleqo.settings``, which runs the same deck on the same header and cells at the former settings and requires every window's charge within 0.05 count of it. tests/cases/charge_settings.txt keeps the charges of its run at tt, written by the command of revision 9f27e97, and tests/test_settings.py reads them, also with one code moved just past 0.05 count. The same command at the other corners, on the same revision:

======  ==============  ==================  ===================  =========
Corner  Largest change  Window              Former settings      Now
======  ==============  ==================  ===================  =========
tt      +0.0080 counts  +100 mV, code 255   111 s                20 s
ss_wcs  -0.0258 counts  +100 mV, code 64    116 s                20 s
ff_bcs  +0.0157 counts  -100 mV, code 1     106 s                19 s
sf_wcs  -0.0037 counts  -100 mV, code 255   108 s                20 s
fs_bcs  +0.0152 counts  +100 mV, code 255   109 s                20 s
======  ==============  ==================  ===================  =========

The last two columns give the time of one run at each setting, five runs at once on an 8-core machine. The change is nearly the same for every code of a weight, so it is charge of the pwm edges, which the looser steps integrate a little differently. On the full extraction at tt the change was at most 0.0075 counts, and the testbench took 78 s at the new settings against 514 s at the former ones.
