Reset switch
============

The reset switch connects out to vreset while rst is high, for the 16 T_u of the reset phase. It is a transmission gate, an NMOS on rst in parallel with a PMOS on rst_b, which a local inverter makes from rst. Both devices are of minimum size (0.3 um / 0.13 um), because their channel charge lands on out when rst falls, and at 634 fF even the smallest gate settles out within a few nanoseconds. With rst low, the NMOS gate sits at 0 V and the PMOS gate at vdd while out and vreset lie between 0.3 V and 0.9 V, so both devices are off with a reverse gate voltage and leak little over the conversion.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Kind
     - Layer
     - Description
   * - vdd, vss
     - supply
     - Metal1, rings
     - 1.2 V and ground
   * - rst
     - digital input
     - Metal3, top edge
     - High connects out to vreset
   * - vreset
     - analog input
     - Metal3, top edge
     - Reset level, a few counts above vref
   * - out
     - analog
     - Metal3, top edge
     - Integration node

Layout
------

The PMOS half and the inverter's PMOS sit in an ntap ring, the NMOS half and the inverter's NMOS in a ptap ring beside it, as one switch row (``pleqo.primitives.switches``, also used by the subtractor). The cell is 14.5 um × 6.7 um, its outline on whole steps of the 0.1 um placement grid.

Results
-------

The reset testbench (benches/reset.sp) drives the extracted switch with an ideal 634 fF capacitor on out, which stands in for C_int until the cap_cmim array is drawn, and vreset at 0.32 V. In the first transient out starts at 0.9 V, rst is high from 100 ns to 900 ns and low for the rest of a 30 us conversion. In the second, rst stays low throughout, so that out at 0.9 V can only leak towards vreset. ``python3 -m pleqo.measure reset`` reads both and gives each error in counts of i_dis T_u on C_int (2.21 mV with the sizing code's i_dis of 28 nA): the distance from vreset when rst falls, the step of out when rst falls, and the larger drift with rst low. The own row reset_error of signoff/column8.toml holds their sum to a quarter of a count.

The figures below are from ``signoff run signoff/column8.toml`` on revision a111a88. DRC, LVS and RC extraction of the reset switch passed in the same run.

======  ===============  ===============  ===================  ===============
Corner  Total (counts)   Settle (counts)  Injection (counts)   Leakage (counts)
======  ===============  ===============  ===================  ===============
tt      0.138            0.132            +0.005               0.002
ss_wcs  0.137            0.130            +0.007               0.000
ff_bcs  0.142            0.133            +0.003               0.006
sf_wcs  0.141            0.131            +0.007               0.003
fs_bcs  0.139            0.133            +0.003               0.003
======  ===============  ===============  ===================  ===============

The settle figure is read at the last sample before rst crosses half its level, by which time most of the charge of the falling gate has already reached out, so nearly all of the total is the step that rst leaves on out, about 0.3 mV. In the first layout, the tracks of out and rst_b lay side by side under the row, and the extracted cell coupled 1.8 fF from rst_b onto out. rst_b rises as rst falls, and that step put 1.31 to 1.32 counts on out at every corner. out's track and trunk now lie beside vreset's, which carries no edges, and the coupling from rst and rst_b to out, 0.31 fF and 0.23 fF, nearly cancels.

