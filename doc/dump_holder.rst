Dump holder
===========

Every row whose pulse is off sends both drain currents into the dump net, so the dump carries from zero to all eight tail currents. When pwm switches, a row's pair drains move from the dump's voltage to the summing nets' voltage, and the charge of their capacitance lands in the sums. The dump holder keeps the dump within 10 mV of the summing nets over that whole range of dump current.

The holder is a flipped voltage follower. The sense device is a PMOS common-gate device on vcp from dump to the node ihold, the same unit as the subtractor's summing-net cascodes (4 um / 1 um, body on vdd). The bias cell sinks a constant hold current from ihold, so the sense device always carries that current and dump sits one V_SG above vcp. The source device, a long PMOS from vdd into dump with its gate on ihold, supplies the hold current and whatever the rows draw from dump. When the rows draw more, dump falls, the sense device's current drops below the hold current, ihold falls and the source device conducts more. The loop has no compensation capacitor. A schematic trial with dump loads from 20 fF to 2 pF stepped by one tail current moved dump by 3 mV at most. With 2 pF the step response rings, because a heavy load brings the dump node's pole down near the pole at ihold, so the loop goes without compensation only at light loads such as the rows' dump wiring and steering drains. The trial is not kept, and no testbench of the project runs the holder in a transient.

A summing net sits one V_SG above vcp as well, with its cascode carrying i_fold less the rows' current on that net. At zero weight that cascode current runs from i_fold (31.6 nA, every row on the dump) down to i_fold less four tails (19.4 nA, every row on the sums), which moves the summing nets by about 13 mV in weak inversion. The hold current of 8 bias units (25.3 nA) lies between the two, so the dump sits about 6 mV below the sums with every row dumped and 7 mV above them with every row on the sums. A cascode current that follows the sums exactly would need the dump current itself, because the sums' cascode current rises as the dump current rises while the sense device's current stays fixed.

vcp comes from the bias cell (doc/bias.rst), a long PMOS diode that puts the summing nets and the dump near 1.0 V, 0.2 V below vdd, which leaves the fold sources in saturation. The source device's 10 um gate holds ihold at least 0.2 V below dump at every corner, so the sense device stays saturated.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Kind
     - Layer
     - Description
   * - vdd
     - supply
     - Metal1, ntap ring
     - 1.2 V, body of both devices
   * - vcp
     - analog input
     - Metal3, top edge
     - Gate of the sense device, the summing nets' cascode gate from the bias cell
   * - ihold
     - analog input
     - Metal3, top edge
     - Drain of the sense device and gate of the source device, sunk by the bias cell's hold output
   * - dump
     - analog output
     - Metal3, top edge
     - The dump net of every row

Layout
------

Both devices sit on one row inside an ntap ring in one NWell, the sense device on the left and the source device's 10 um gate on the right. The cell is 16.5 um × 8.9 um. The sense device has no dummies, because the layout check reads any placed cell with dummies as a quad. A threshold offset between the sense device and the subtractor's cascodes moves the dump by the same amount, about 2 mV (σ) for two 4 um² devices with the NMOS A_VT of 3.9 mV um as a stand-in. The testbench runs without mismatch.

Results
-------

The dump testbench (benches/dump.sp) drives eight extracted gm_cells at zero weight from the extracted bias cell, with the extracted dump holder on their dump net and the extracted subtractor holding the summing nets, its output on out at 0.6 V. k, the number of rows on the summing nets, takes every whole value from 0 to 8, each as a DC analysis of its own that starts from the nodesets of the corner (doc/simulation.rst). A sweep through the half-switched steering of each row in steps of 0.05 row, used before, went through gmin and source stepping and, on the reduced extraction, through ngspice's transient fallback at ss_wcs and sf_wcs. ``python3 -m pleqo.measure dump`` prints the largest difference between dump and either summing net.

The figures below are from ``signoff run signoff/column8.toml`` on revision a111a88. DRC, LVS and RC extraction of the dump holder passed in the same run. With the summing nets from kit devices in the testbench instead of the subtractor, the CI run of revision a3c2e42 gave figures within 0.1 mV of these.

======  =====================  ============  ============  ============
Corner  Dump current, k = 0    k = 0 (mV)    k = 4 (mV)    k = 8 (mV)
======  =====================  ============  ============  ============
tt      24.12 nA               -5.74         +0.04         +7.34
ss_wcs  23.97 nA               -5.82         -0.10         +7.11
ff_bcs  24.74 nA               -5.63         +0.26         +7.72
sf_wcs  24.16 nA               -5.68         +0.13         +7.48
fs_bcs  24.17 nA               -5.79         -0.03         +7.23
======  =====================  ============  ============  ============

The CI run of revision 9f27e97, with each k an operating point of its own on the reduced extraction, gave dump_hold within 0.002 mV of the same run of revision 3902243 at every corner (doc/simulation.rst). The figures are dump less the summing nets, which agree at zero weight. The own row dump_hold of signoff/column8.toml takes the largest magnitude, against 10 mV. The hold_double fault raises the bias cell's hold output from 8 to 16 units and must fail dump_hold. Schematic runs of the testbench with that fault put the dump 25.9 mV to 26.7 mV above the summing nets at the five corners. With 32 units the source device could not carry the sense current at ff, and the operating point took minutes to converge.

Away from zero weight the two summing nets part, because each cascode carries i_fold less its own net's current. With every row on the sums at ±100 mV, one net carries about 18.5 nA and the other about 5.8 nA, and the nets lie about 23 mV apart in weak inversion, so the dump cannot lie within 10 mV of both. The testbench measures zero weight only. Holding both summing nets still, for example with regulated cascodes, is a matter of the subtractor.
