Subtractor
==========

The subtractor turns the two summed row currents into one difference current at out. It is a folded cascode. Two PMOS fold sources each deliver i_fold into the summing nets, the rows sink I_p from sum_p and I_n from sum_n, and two PMOS common-gate cascodes on vcp pass what is left, i_fold - I_p and i_fold - I_n, down to an NMOS cascode mirror. sum_p's cascode feeds the mirror's diode side and sum_n's cascode its output, so the subtractor's output node so receives (i_fold - I_n) - (i_fold - I_p) = I_p - I_n, and out rises with the dot product. The summing nets sit one cascode V_SG above vcp, near 1.0 V, whatever out does.

The fold sources are chopped. Four PMOS switches connect fold source fa to sum_p and fb to sum_n while chop is low, and swap them while chop is high, so a constant mismatch between the two sources cancels over the window in which the subtractor drives out. The mirror is not chopped, because its diode node would have to settle again. Two more PMOS switches, with an NMOS in parallel on the out side, steer so onto out while dis is low and onto the node park while dis is high, so that the subtractor's offsets act only over the integrate and settle phases. Local inverters make chop_b and dis_b.

The fold diode, on the bias cell's i_fold output, and the two fold sources are one PMOS mirror. Each unit is a single long device, 2.8 um wide with four 5 um gates in series on ifold, and each device has 4 units (224 um² of gate), which puts σ(ΔI/I) near 0.47% with the plan's PMOS A_VT of 2.2 mV um. The NMOS mirror is a stacked diode like the bias cell's reference. Its cascode gates sit on its own input (mp) and its mirror gates on the node between mirror and cascode (mg), so it takes no gate voltage from the bias cell. Each unit is 2.1 um wide with four 10 um mirror gates under two 5 um cascode gates, and each side has 4 units (336 um² of mirror gate, about 0.67% with the NMOS A_VT of 3.9 mV um). The long, narrow units lift the mirror gate above the NMOS leakage floor at ff. In schematic trials at ff_bcs, units cut like the row's tail (2.8 um, three 5 um gates, 8 units per side) left the output up to 595 pA off I_p - I_n with two cascode gates, and the units built here 89 pA. The summing cascodes are the dump holder's sense unit (4 um / 1 um), so the dump follows the summing nets.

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

The NMOS mirror (centroid order, 4 row pairs of 2 units) lies at the bottom, the fold mirror (centroid order, 2 row pairs of 6 units, pins at its bottom edge) at the top, and between them one row of switches: the summing cascodes, the chop switches, the output steering and the inverters' PMOS in an ntap ring, and the inverters' NMOS with the NMOS half of the out switch in a ptap ring beside it, drawn by ``pleqo.primitives.switches``. Column nets of that row run on Metal2 tracks below it and gate nets on tracks above it. Metal3 trunks at its left join the two and carry the ports to the top edge, and two routing channels of Metal2 tracks (``pleqo.route.channel``) join the row to the two mirrors. The cell is 184.4 um × 69.1 um with 177 devices, rings included.

The kit's KLayout LVS deck, run by tests/test_klayout_lvs.py, reports the cell as mismatched. The fold outputs fa and fb are alike, and the deck pairs them through the fold units before it reaches the chop switches, which it then finds with their gates exchanged. signoff's LVS matches the cell. The test stays in as a listed miss.

Results
-------

The subtractor testbench (benches/subtractor.sp) drives the extracted subtractor from the extracted bias cell and sinks the row currents from the summing nets with ideal sources, in nine cases: zero weight with 0, 2, 4, 6 and 8 rows on the sums, 8 rows at +100 mV and at -100 mV, and one row at each. out is swept from 0.3 V to 0.9 V in steps of 0.1 V, park is held at 0.6 V, dis is low and chop is first low and then high. ``python3 -m pleqo.measure subtractor`` compares the current into out with I_p - I_n and expresses the error as charge over the 320 T_u in which the subtractor drives out, against the full-scale span of 0.5 V on 634 fF (1% is 198 pA). The own row subtractor_error of signoff/column8.toml holds the largest error to 1%.

The figures below are from ``signoff run signoff/column8.toml`` on revision a111a88. DRC, LVS and RC extraction of the subtractor passed in the same run.

======  ================  ==============  ==================  ==============  ================
Corner  Worst error (%)   Worst (pA)      Where (case, out)   Rows off (%)    Chop change (%)
======  ================  ==============  ==================  ==============  ================
tt      0.141             -27.9           5, 0.9 V            0.104           0.0003
ss_wcs  0.104             -20.6           0, 0.9 V            0.104           0.0003
ff_bcs  0.409             -81.0           5, 0.9 V            0.266           0.0003
sf_wcs  0.140             -27.7           5, 0.9 V            0.136           0.0003
fs_bcs  0.192             -38.0           5, 0.9 V            0.163           0.0003
======  ================  ==============  ==================  ==============  ================

The worst error lies at out = 0.9 V, where the PMOS cascode on sum_n has only about 0.1 V across it, and mostly with 8 rows at +100 mV, where the mirror carries the least current. The rows-off column is the error with no row current, and the chop column the largest change of the error when chop swaps the fold sources. An earlier extraction of the same circuit gave 0.22% at ss_wcs, with chop changing the error by 0.14% at out = 0.3 V in the case with 8 rows at -100 mV, where the mirror output sits close to the end of its range. The first version of the testbench, with out as the inner sweep, ended there on a wrong operating point after ngspice's transient fallback, so the cases are now the inner sweep.

A schematic run of the same testbench at tt, in tests/test_subtractor.py, checks the sign by hand: 8 rows at +100 mV sink 18.04 nA from sum_p and 6.36 nA from sum_n, and out receives +11.68 nA within 1%. The swapped_mirror fault of signoff/column8.toml exchanges the drains of the two summing cascodes, which puts sum_n on the mirror's diode side, and must fail subtractor_error.

Not built yet
-------------

The holder of the park node, the residue testbench of a mirror step after the 64 T_u settle phase, the testbench of the chopped fold's offset charge, the fixed-seed mismatch samples of the fold and the mirror and their comparison with the sizing code, and the discharge and pedestal cells each have a row on signoff/pending.
