Bias and cascode mirror
=======================

The bias cell derives the column's currents from ibias, which the column sinks at vcn. Every current is an NMOS cascode sink mirrored from one reference branch, so an error of the reference moves the tails, i_dis and i_ped together and cancels in the count. The cell is one cascode mirror drawn by the mirror primitive inside a ptap ring on vss.

Each unit of the mirror is cut like a row's tail chain (doc/transconductor.rst): three mirror gates of 5 um in series on vbn and one cascode gate of 5 um on vcn above them. The reference branch is a stacked diode. Its cascode gates sit on its own drain (vcn, where ibias enters) and its mirror gates on the node between mirror and cascode (vbn). A row's tail cascode, on vcn, then holds its mirror's drain near vbn, which is where the reference's mirror drain sits, so each tail carries its share whatever its tail node does. A plain diode reference in a first schematic trial, with the tail drains at 0.45 V to 0.65 V, left the tails 6% to 10% above their set current at tt, and the stacked diode held them within 2% at every corner.

The row's tail gate sits only 75 mV above vss at ff with these sizes, so the mirror drains sit at about 3 U_T. There the current still depends on the drain voltage, and the reference's cascode, which runs at V_DS = V_GS, leaves its mirror drain a few millivolts below that of a saturated output cascode. That is the largest systematic error of the tails at ff.

Circuit
-------

The sizes are those of ``sizing.bias_design()`` and the tail chain of ``sizing.design()``.

.. list-table::
   :header-rows: 1

   * - Branch
     - Units
     - Output
     - Set current at a 3.05 nA tail
   * - Reference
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

The units are 2.8 um wide against the tail's 2.7 um. With whole units, i_dis then comes to 9.33 tail currents, close to the 9.28 that the plan's 28.3 nA gives at a 3.05 nA tail. In schematic runs the same 4% step in width also moved the tails by about -1.5% at ss and -1.1% at ff against the reference, which centres their error over the corners. The set currents in the table scale the tail current by width alone.

The reference carries 16 units, 1.66 times the total tail current of eight rows. Its mirror gates hold 672 um², so A_VT = 3.9 mV um gives σ(ΔI/I) = 0.48% at n = 1.22, within the 0.5% budget of the shared reference (``sizing.reference_sigma``). A tail against its set value then has σ = 2.0%, from its own 40.5 um² of mirror gate and the reference (``sizing.tail_error_sigma``).

The fold output is an NMOS sink. The PMOS diode that turns it into the fold sources' gate voltage, and the gate voltage of the fold cascodes, are drawn with the subtractor, whose fold and cascode units they must match.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Kind
     - Description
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

Every port is a Metal3 pin at the top edge of the cell.

Mirror primitive
----------------

``pleqo.primitives.mirror`` draws a cascode mirror from a ``MirrorSpec``: NMOS or PMOS, the unit width, the series gate lengths of a mirror unit and of a cascode unit, the branches with their unit counts and output nets, the two gate nets, the order and the number of row pairs. ``mirror.order`` gives the sequence of units without drawing. The interdigitated order spreads each branch's units evenly (A B A B, or A B B A B B for 1:2), and the centroid order makes the whole sequence a palindrome (A B B A), which allows one branch with an odd unit count, placed in the middle. The sequence is cut into rows of equal length, so in centroid order row k is the mirror image of the row counted from the top and every branch's centroid is the array's.

Each row pair holds a mirror row with the cascode row above it. Each cascode unit stands on its mirror unit at the same x, with a Metal1 jumper across the row gap that joins the two. A branch whose mid net is a port (the reference's vbn) also has that net on tracks. Each row has one dummy unit at each end, tied to the source net. Column nets run on Metal2 tracks across each row and gate nets on a Metal2 track in the row's contact channel, and one Metal3 trunk at the left or right side joins each net's tracks over all rows and carries its pin to the top edge. A closed guard ring surrounds the mirror, ptap on the source net for NMOS, and ntap with NWell over the whole cell for PMOS. The cell and its circuit come from the one description, and the circuit has one device for every drawn gate, dummies included.

The bias cell's mirror is interdigitated over 4 row pairs of 11 units, 44 units in all, and is 225.2 um × 35.5 um with 208 transistors, of which 32 are dummy gates. The layout check reads it from the GDS as a mirror and prints each row's order by output net (doc/layout_check.rst).
