Bias and cascode mirror
=======================

The bias cell derives the column's currents and cascode gate voltages from ibias, which the column sinks at vcn. Every current is an NMOS cascode sink mirrored from one reference branch, so an error of the reference moves the tails, i_dis and i_ped together and cancels in the count. The column currents come from one cascode mirror drawn by the mirror primitive inside a ptap ring on vss. A second, smaller mirror on the same gates sinks the dump holder's hold current and the current of the vcp diode, a PMOS in an ntap ring beside it.

Each unit of the mirror is cut like a row's tail chain (doc/transconductor.rst): three mirror gates of 5 um in series on vbn and one cascode gate of 5 um on vcn above them. The reference branch is a stacked diode. Its cascode gates sit on its own drain (vcn, where ibias enters) and its mirror gates on the node between mirror and cascode (vbn). A row's tail cascode, on vcn, then holds its mirror's drain near vbn, which is where the reference's mirror drain sits, so each tail carries its share whatever its tail node does. A plain diode reference in a first schematic trial, with the tail drains at 0.45 V to 0.65 V, left the tails 6% to 10% above their set current at tt.

The row's tail gate sits only 75 mV above vss at ff with these sizes, so the mirror drains sit at about 3 U_T, where a unit's current still rises by about 0.5% per millivolt of drain voltage. The reference's cascode runs at V_DS = V_GS, only 53 mV at ff, and needs a few millivolts more gate voltage than a saturated output cascode. Every output's mirror drain then sits that much above vbn, which put the outputs 2% to 3.5% high at ff. Half of the reference units therefore carry a second cascode strip in parallel, which lowers vcn by 10 mV at ff_bcs in the extracted bias testbench. At ss, where the mirror drains sit at 5.5 U_T, the same step moves the outputs by only a few tenths of a percent.

Circuit
-------

The sizes are those of ``sizing.bias_design()`` and the tail chain of ``sizing.design()``.

.. list-table::
   :header-rows: 1

   * - Branch
     - Units
     - Output
     - Set current at a 3.05 nA tail
   * - Reference, 8 of its units with two cascode strips
     - 16
     - vcn (ibias in), vbn
     - 50.61 nA
   * - Discharge
     - 9
     - idis
     - 28.47 nA
   * - Pedestal
     - 9
     - iped
     - 28.47 nA
   * - Fold
     - 10
     - ifold
     - 31.63 nA
   * - Hold, side mirror
     - 8
     - ihold
     - 25.30 nA
   * - vcp diode, side mirror
     - 4
     - vcp
     - 12.65 nA

The units are 2.8 um wide against the tail's 2.7 um. With whole units, i_dis then comes to 9.33 tail currents, close to the 9.28 that the plan's 28.3 nA gives at a 3.05 nA tail. In schematic runs the same 4% step in width also moved the tails by about -1.5% at ss and -1.1% at ff against the reference, which centres their error over the corners. The set currents in the table scale the tail current by width alone.

The reference carries 16 units, 1.66 times the total tail current of eight rows. Its mirror gates hold 672 um², so A_VT = 3.9 mV um gives σ(ΔI/I) = 0.47% with the tail chain's n of 1.238, within the 0.5% budget of the shared reference (``sizing.reference_sigma``). A tail against its set value then has σ = 1.97%, from its own 40.5 um² of mirror gate and the reference (``sizing.tail_error_sigma``). Both figures are from ``python3 -m pleqo.sizing`` on revision 54dfaf9, whose own 40-sample Monte Carlo of the reference branch, doubled cascodes included, and one tail gave 1.64%.

The fold output is an NMOS sink. The PMOS diode that turns it into the fold sources' gate voltage is drawn with the subtractor, among the fold sources it must match. The subtractor's NMOS mirror takes no gate voltage from the bias cell. vcn, at 0.12 V to 0.26 V over the corners, is too low for a mirror at 13 nA to 32 nA, so the mirror is a stacked diode like the reference, with its cascode gates on its own input (doc/subtractor.rst).

vcp, the gate of the summing nets' PMOS cascodes and of the dump holder's sense device, is a diode of one 0.3 um wide PMOS strip with four 10 um gates in series, on 4 units of the side mirror (12.65 nA). Its long gate puts vcp about 0.2 V further below vdd than a 4 um / 1 um cascode unit needs at the summing nets' current, so a summing net, one cascode V_SG above vcp, sits near 1.0 V and its fold source keeps about 0.2 V of drain voltage. In a schematic trial with the plan's fold sources and cascode units, the summing nets came to 0.98 V to 1.03 V over the five corners with 0 to 20 nA drawn from them. The hold output, 8 units (25.30 nA), biases the dump holder (doc/dump_holder.rst).

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Kind
     - Description
   * - vdd
     - supply
     - 1.2 V, the ntap ring of the vcp diode
   * - vss
     - supply
     - Ground, the ptap ring
   * - vcn
     - analog input and output
     - ibias enters here. Gate voltage of every tail cascode
   * - vbn
     - analog output
     - Gate voltage of every tail's mirror units
   * - idis
     - analog output
     - i_dis, sunk from the discharge cell
   * - iped
     - analog output
     - i_ped, sunk from the pedestal cell
   * - ifold
     - analog output
     - i_fold, sunk from the subtractor's PMOS fold diode
   * - ihold
     - analog output
     - Hold current, sunk from the dump holder
   * - vcp
     - analog output
     - Gate voltage of the summing nets' PMOS cascodes and of the dump holder's sense device

vdd is a Metal1 pin on the ntap ring. Every other port is a Metal3 pin, at the top edge of the main mirror, of the side mirror (ihold), or on the Metal3 above the side mirror that carries vcp into the diode's ring.

Mirror primitive
----------------

``pleqo.primitives.mirror`` draws a cascode mirror from a ``MirrorSpec``: NMOS or PMOS, the unit width, the series gate lengths of a mirror unit and of a cascode unit, the branches with their unit counts and output nets, the two gate nets, the order and the number of row pairs. ``mirror.order`` gives the sequence of units without drawing. The interdigitated order spreads each branch's units evenly (A B A B, or A B B A B B for 1:2), and the centroid order makes the whole sequence a palindrome (A B B A), which allows one branch with an odd unit count, placed in the middle. The sequence is cut into rows of equal length, so in centroid order row k is the mirror image of the row counted from the top and every branch's centroid is the array's.

Each row pair holds a mirror row with the cascode row above it. Each cascode unit stands on its mirror unit at the same x, with a Metal1 jumper across the row gap that joins the two. A branch whose mid net is a port (the reference's vbn) also has that net on tracks, and only such a branch may give each unit more than one cascode strip (``Branch.cascodes``), side by side above its mirror unit and joined through the tracks. Each row has one dummy unit at each end, tied to the source net. Column nets run on Metal2 tracks along each row and gate nets on a Metal2 track in the row's contact channel, and one Metal3 trunk at the left or right side joins each net's tracks over all rows and carries its pin to the top edge. Each track reaches from its first unit to its last and to its trunk, and no further, which took the subtractor's mirror output from 150.7 fF of wiring to 57.0 fF and its gate from 307.0 fF to 191.8 fF. A mirror drawn with ``spread`` spaces a row's tracks across the unit width instead of 0.45 um apart, which the subtractor's mirror uses to keep its output's tracks away from its gate's. A closed guard ring surrounds the mirror, ptap on the source net for NMOS, and ntap with NWell over the whole cell for PMOS. The cell and its circuit come from the one description, and the circuit has one device for every drawn gate, dummies included.

The bias cell's main mirror is interdigitated over 4 row pairs of 11 units, 44 units in all, with the plain and the doubled reference units as two branches on the same nets. It is 225.2 um × 35.5 um with 216 transistors, of which 32 are dummy gates. The hold and vcp sinks sit in a side mirror of 4 row pairs of 3 units, because seven output nets do not fit the tracks of a 2.8 um row. Its gate, cascode gate and source nets reach the main mirror's trunks on Metal2 above the main mirror. With the vcp diode, the bias cell is 364.1 um × 37.5 um with 300 transistors, its outline on whole steps of the 0.1 um placement grid. The layout check reads it from the GDS as a mirror and prints each row's order by output net (doc/layout_check.rst).

Choice of the reference
-----------------------

Schematic runs at 27 °C gave the tail errors below, each with the bias cell's 16-unit reference at 50.6 nA (48.8 nA for the first two rows) and one tail chain whose drain was swept from 0.45 V to 0.65 V, the range of the row's tail node over corners and weights. The errors are those of the tail chain's own current against its set value.

.. list-table::
   :header-rows: 1

   * - Reference and tail
     - tt
     - ss
     - ff
     - sf
     - fs
   * - Plain diode, four 2 um × 5 um units in series, no cascode
     - +5.9 to +8.3%
     - +5.0 to +7.4%
     - +8.7 to +11.1%
     - +5.4 to +7.7%
     - +6.9 to +9.3%
   * - Stacked diode, one cascode and three mirror units, 2.8 um everywhere
     - +0.5 to +0.8%
     - +0.1 to +0.3%
     - +2.2 to +2.8%
     - +0.3 to +0.4%
     - +1.0 to +1.4%
   * - Stacked diode, two cascode and two mirror units, 2.8 um everywhere
     - +0.4 to +0.6%
     - +0.1 to +0.2%
     - +1.8 to +2.3%
     - +0.2 to +0.3%
     - +0.8 to +1.1%
   * - Stacked diode, one cascode and three mirror units, tail 2.7 um
     - -0.9 to -0.7%
     - -1.6 to -1.5%
     - +1.1 to +1.7%
     - -1.3 to -1.2%
     - -0.2 to +0.2%

The two-cascode chain is about 0.5% better at ff but leaves 27 um² of mirror gate in the tail, which puts the row gain σ over its 3% budget. The last chain keeps the tail's 40.5 um² of mirror gate, and its extracted bias testbench (revision da48593) still missed ±2% at ff_bcs: the tails read +3.19% and i_dis +3.43% at out = 0.9 V. Extra cascode strips in parallel with the reference's were then tried in the schematic bias testbench on eight schematic gm_cells, with i_dis read at out = 0.3 V and 0.9 V. The table gives the worst tail and the worst i_dis.

==============  ===============  ===============  ===============  ===============  ===============
Extra strips    tt               ss               ff               sf               fs
==============  ===============  ===============  ===============  ===============  ===============
0               -0.19, +1.01     -1.39, +0.36     +3.54, +3.50     -0.26, +0.56     +0.42, +1.82
4               -0.63, +0.61     -1.58, -0.20     +2.61, +2.65     -0.54, +0.31     -0.26, +1.23
8 (built)       -1.03, -0.74     -1.75, -0.40     +1.79, +1.89     -0.80, -0.56     -0.85, -0.81
12              -1.41, -1.19     -1.91, -0.58     +1.06, -1.24     -1.05, -0.85     -1.40, -1.46
16              -1.77, -1.60     -2.06, -0.76     +0.39, -2.03     -1.28, -1.12     -1.90, -2.06
==============  ===============  ===============  ===============  ===============  ===============

Eight extra strips, one on every other reference unit, give the smallest worst error of tails and i_dis together. The schematic figures include the gate current of the rows' steering switches described below.

Results
-------

The bias testbench (benches/bias.sp) drives eight extracted gm_cells at zero weight, with pwm high and their summing nets and dump held at 1.0 V, from the extracted bias cell with ibias = 50.6 nA. The discharge and pedestal outputs are held at out = 0.3 V and then 0.9 V, each level a DC analysis of its own from the nodesets of the corner (doc/simulation.rst), the fold output at 1.0 V and the hold output at 0.7 V. The testbench runs at an absolute tolerance of 10 fA, because at signoff's 1 fA one mismatch sample failed its gmin stepping. ``python3 -m pleqo.measure bias`` compares each current with its set value. A tail is read as the current its row sinks from its summing nets. The figures below come from the ``signoff run signoff/column8.toml`` that ``.ci/run`` made on a clean clone of revision a3c2e42. DRC, LVS and RC extraction of the bias cell passed in the same run.

======  ========  ========  ========  ==============  ================  =============  ========  ========
Corner  vbn (mV)  vcn (mV)  vcp (mV)  Worst tail (%)  i_dis, i_ped (%)  i_dis change   i_fold    Hold
======  ========  ========  ========  ==============  ================  =============  ========  ========
tt      107.5     183.7     691.3     -1.11           -0.75 to +0.23    +0.99%         +0.32%    -0.01%
ss_wcs  143.3     258.8     633.1     -1.77           -0.40 to +0.02    +0.42%         +0.06%    -0.09%
ff_bcs  74.7      117.5     755.3     +1.45           -0.39 to +1.83    +2.23%         +2.00%    +1.29%
sf_wcs  125.3     220.8     724.1     -0.95           -0.56 to +0.07    +0.64%         +0.13%    -0.08%
fs_bcs  90.9      149.6     662.0     -0.90           -0.82 to +0.66    +1.49%         +0.78%    +0.30%
======  ========  ========  ========  ==============  ================  =============  ========  ========

The i_dis and i_ped column gives the error at out = 0.3 V and 0.9 V, and the change column how much i_dis rises between the two. The i_fold and hold columns give the error at out = 0.3 V, and vcp is the diode's level. The CI run of revision 9f27e97 on the reduced extraction moved every one of these rows by less than 0.006 points (doc/simulation.rst). The eight tails of each corner agree within 0.06%, because at zero weight they differ only by the extracted wiring of identical cells. The tails, i_dis and i_ped hold ±2% at every corner, the own rows tail_bias, discharge_bias and pedestal_bias of signoff/column8.toml, with 0.2 points to spare at ss_wcs for the tails and at ff_bcs for i_dis.

The tails read at ff_bcs include a current that is not the tail's. The two steering switches that connect a row to its summing nets have their gates at 0 V and their channels at 1.0 V, and at ff their gate current, 54 pA per row in a schematic probe, is drawn from the summing nets on top of the tail. That adds 1.8% to the row's current there. It is a common-mode current of a pulsed row.

i_dis and i_ped rise by up to 2.2% from out = 0.3 V to 0.9 V at ff_bcs, through the output conductance of their single 5 um cascode unit. That slope acts during the discharge, so the discharge and pedestal cells need more output resistance than this sink gives, for example a second cascode. At out = 0.3 V, i_dis comes to 9.17 tail currents at ff_bcs, where the tails carry the switches' gate current, and to 9.34 to 9.46 at the other corners.

The row tail_mismatch samples the bias testbench 40 times at tt with signoff's fixed seeds and takes σ of the first row's tail error. The run gave 1.96%, against 1.97% from ``sizing.tail_error_sigma``. The same row gave 1.69% on revision 32a7463, before the side mirror and the vcp diode were added, which changed the draws of every sample. tests/test_sizing.py runs its own 40-sample Monte Carlo of the reference branch and one tail chain in schematic and holds the equation within a factor of 1.5 of it, and outside that factor when the equation is doubled or halved.

After power-up, ibias alone charges the bias cell's mirror gates, and vcp, the dump and the subtractor's mirror gate follow them. A conversion that starts before they have settled is not valid. No testbench of the project runs power-up, so no settling time is given here.
