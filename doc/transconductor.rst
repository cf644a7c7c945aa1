Transconductor
==============

Every row of the column is a doublet of two NMOS differential pairs in weak inversion, drawn as gm_cell. Each leg of a pair is a pair device with two diode-connected devices in series below its source, down to the pair's own tail node. The legs of a pair differ in width by the asymmetry A, and the second pair has the wide leg on the other side. Each pair therefore has a built-in offset, positive in one pair and negative in the other, and the sum of the two bell-shaped G_m curves is flat over the ±100 mV weight range. The bodies of all NMOS devices are at vss.

The tails conduct all the time. PMOS steering switches send the drain currents into sum_p and sum_n while pwm is high and into dump otherwise, so the row's output is gated by pwm alone. The plan switched the tail on by rst or pwm, but after an idle conversion the source nodes then take several hundred T_u to settle (design review, second review case 1), and the gated tail was dropped.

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
     - Weight gate voltages, within ±100 mV of vcm = 0.7 V
   * - vbn
     - analog input
     - Metal3, bottom
     - Gate voltage of both tails, from the column's bias cell
   * - pwm
     - digital input
     - Metal3, bottom
     - Row pulse; high steers the drains into sum_p and sum_n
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

The sizes below are those of ``sizing.design()``. A unit is one finger, and a wide unit is drawn as two folded halves of ``wide_width``.

.. list-table::
   :header-rows: 1

   * - Device
     - Gate
     - Drain
     - Source
     - Width per unit (um)
     - Units
     - Length (um)
   * - a1 (wide, pair a)
     - wp
     - dp
     - a1s
     - 3.84
     - 4
     - 1.5
   * - a2 (narrow, pair a)
     - wn
     - dn
     - a2s
     - 2.4
     - 2
     - 1.5
   * - b1 (narrow, pair b)
     - wp
     - dp
     - b1s
     - 2.4
     - 2
     - 1.5
   * - b2 (wide, pair b)
     - wn
     - dn
     - b2s
     - 3.84
     - 4
     - 1.5
   * - Diodes, two per leg
     - own drain
     - leg node above
     - leg node below, the last on ta or tb
     - as the leg's pair device
     - as the leg's pair device
     - 1.125
   * - Tails ta and tb
     - vbn
     - ta, tb
     - vss
     - 2.0
     - 2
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

The diode length is L times the pair length, with the degeneration ratio L = β of the pair device over β of its degeneration device as defined in Section 2.3 of "Digitally Interfaced Analog Correlation Filter System for Object Tracking Applications". At equal widths L = 0.75 gives diodes of 1.125 um under pair devices of 1.5 um.

The row fields read by the layout are listed below.

=============  ========  ===================================================
Field          Value     Meaning
=============  ========  ===================================================
vcm            0.7 V     Weight common mode
vsum           1.0 V     Summing-net voltage seen by the drains
tail_current   2.33 nA   Tail current of each pair
asymmetry      3.2       Width ratio A of the wide leg to the narrow leg
ratio          0.75      Degeneration ratio L
pair_length    1.5 um    Length of the pair devices
unit_width     2.4 um    Width of a narrow unit
wide_width     3.84 um   Width of each folded half of a wide unit
=============  ========  ===================================================

Operation
---------

At zero weight the wide leg of each pair carries 4.11 times the current of the narrow leg (``python3 -m pleqo.sizing``) and not the drawn 3.2, because the kit's narrow-width effect gives the 3.84 um fingers more current per um than the 2.4 um fingers. The layout must therefore keep the finger widths of the schematic exactly. A weight v = wp - wn moves the current of both pairs towards dp. Pair a has its G_m peak at -V_o and pair b at +V_o, so the loss of one pair is made up by the other.

The drains are held at vsum by the subtractor. The stack voltages at tt with the tail current of the table are 0.515 V at the tail node and 0.641 V at the pair source (``python3 -m pleqo.study``). The lowest tail-node voltage over the five corners is 0.410 V at ss_wcs, which is the room left for the tail device.

The steering switches are PMOS because the drains sit at 1.0 V. An off switch has its gate at 1.2 V, 0.2 V above its source, and an NMOS switch with its gate at 1.2 V would barely conduct at that source voltage with its body at vss.

Linearization study
-------------------

The study simulates each form in schematic with ideal tail current sources at the five process corners of cornerMOSlv (27 °C). The drains are held at 1.0 V, the weight common mode is 0.7 V, and G_m is the small-signal AC transconductance at the DC weights -100 mV, 0 and +100 mV. The tail current of every form is set at tt so that G_m(0) is the 15.54 nS target. It starts from the equation below and is rescaled twice by the target over the simulated G_m(0), which converges because G_m is proportional to the tail current in weak inversion. The same current is then used at every corner. All forms use the row's pair length, unit width and L, and the single pairs have two narrow legs. The tables of this section are printed by ``python3 -m pleqo.study``.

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

The plan's doublet is form d (L = 2.5, A = 2.5). Form f adds a third diode to every leg of the chosen doublet. It is flatter, but it needs 3.28 nA per pair instead of 2.33 nA and a sixth gate per leg, and its tail node falls to 0.298 V at ss_wcs, so form e is kept. The ratios at +100 mV and -100 mV are equal because the schematic rows are symmetric. Mismatch and layout break this symmetry, so both ends are measured on the extracted cell.

====  ======  ========  ===========  ============  ============  =========  ==========  =========  ========
Form  Corner  I_t (nA)  G_m(0) (nS)  G(+100)/G(0)  G(-100)/G(0)  V(ta) (V)  V(a1s) (V)  V(dp) (V)  V_cm (V)
====  ======  ========  ===========  ============  ============  =========  ==========  =========  ========
a     tt      0.95      15.54        0.141         0.141         0.640      0.640       1.00       0.70
a     ss_wcs  0.95      15.62        0.139         0.139         0.600      0.600       1.00       0.70
a     ff_bcs  0.95      15.54        0.141         0.141         0.677      0.677       1.00       0.70
a     sf_wcs  0.95      15.58        0.140         0.140         0.620      0.620       1.00       0.70
a     fs_bcs  0.95      15.54        0.141         0.141         0.659      0.659       1.00       0.70
b     tt      1.96      15.54        0.577         0.577         0.538      0.621       1.00       0.70
b     ss_wcs  1.96      15.33        0.575         0.575         0.461      0.581       1.00       0.70
b     ff_bcs  1.96      16.55        0.562         0.562         0.607      0.658       1.00       0.70
b     sf_wcs  1.96      15.38        0.577         0.577         0.500      0.601       1.00       0.70
b     fs_bcs  1.96      15.91        0.573         0.573         0.573      0.639       1.00       0.70
c     tt      3.10      15.54        0.796         0.796         0.430      0.609       1.00       0.70
c     ss_wcs  3.10      15.28        0.794         0.794         0.321      0.569       1.00       0.70
c     ff_bcs  3.10      16.66        0.790         0.790         0.529      0.646       1.00       0.70
c     sf_wcs  3.10      15.35        0.795         0.795         0.376      0.589       1.00       0.70
c     fs_bcs  3.10      15.95        0.794         0.794         0.480      0.627       1.00       0.70
d     tt      1.92      15.54        0.911         0.911         0.500      0.638       1.00       0.70
d     ss_wcs  1.92      14.74        0.917         0.917         0.406      0.599       1.00       0.70
d     ff_bcs  1.92      17.31        0.900         0.900         0.585      0.675       1.00       0.70
d     sf_wcs  1.92      15.08        0.914         0.914         0.453      0.619       1.00       0.70
d     fs_bcs  1.92      16.24        0.908         0.908         0.543      0.657       1.00       0.70
e     tt      2.33      15.54        1.002         1.002         0.515      0.641       1.00       0.70
e     ss_wcs  2.33      14.39        1.012         1.012         0.410      0.602       1.00       0.70
e     ff_bcs  2.33      18.53        0.981         0.981         0.606      0.678       1.00       0.70
e     sf_wcs  2.33      14.83        1.007         1.007         0.463      0.622       1.00       0.70
e     fs_bcs  2.33      16.68        0.996         0.996         0.562      0.659       1.00       0.70
f     tt      3.28      15.55        1.007         1.007         0.431      0.632       1.00       0.70
f     ss_wcs  3.28      14.36        1.011         1.011         0.298      0.593       1.00       0.70
f     ff_bcs  3.28      18.50        1.002         1.002         0.548      0.668       1.00       0.70
f     sf_wcs  3.28      14.82        1.009         1.009         0.365      0.613       1.00       0.70
f     fs_bcs  3.28      16.68        1.006         1.006         0.491      0.650       1.00       0.70
====  ======  ========  ===========  ============  ============  =========  ==========  =========  ========

G_m(0) of the chosen doublet at a fixed tail current spreads from 14.39 nS (ss_wcs) to 18.53 nS (ff_bcs), and the column's gain G_m / i_dis follows this spread.

Degeneration ratio and asymmetry
--------------------------------

The worst deviation over the five corners, in percent, is given below for the chosen doublet at other values of L and A.

====  =============  ============  ============  ============
L     A = 2.5        A = 3         A = 3.2       A = 3.5
====  =============  ============  ============  ============
0.5   10.6 (ff_bcs)  4.3 (ff_bcs)  1.8 (ff_bcs)  5.0 (ss_wcs)
0.75  10.8 (ff_bcs)  4.4 (ff_bcs)  1.9 (ff_bcs)  5.0 (ss_wcs)
1     10.7 (ff_bcs)  4.3 (ff_bcs)  1.8 (ff_bcs)  4.9 (ss_wcs)
2.5   10.0 (ff_bcs)  3.7 (ff_bcs)  1.2 (ff_bcs)  4.8 (ss_wcs)
====  =============  ============  ============  ============

The tail current per pair (nA) that gives G_m(0) = 15.54 nS at tt at each point is the following.

====  =======  =====  =======  =======
L     A = 2.5  A = 3  A = 3.2  A = 3.5
====  =======  =====  =======  =======
0.5   1.921    2.220  2.357    2.580
0.75  1.903    2.198  2.333    2.553
1     1.900    2.194  2.329    2.548
2.5   1.921    2.219  2.356    2.578
====  =======  =====  =======  =======

A sets the flatness. Below A = 3.2 G_m drops towards the ends at ff_bcs, and above it G_m rises towards the ends at ss_wcs. A = 3.2 puts G_m(±100 mV) / G_m(0) at 1.002 at tt, between 0.981 (ff_bcs) and 1.012 (ss_wcs). Over L = 0.5 to 2.5, L moves the worst deviation by at most 0.8 points and the tail current for the target by about 1%. L = 0.75 is kept, because L = 2.5 gains only 0.7 points at A = 3.2 for diodes three times as long (3.75 um).

Cutting L to 1 changes the worst deviation from 1.9% to 1.8% and the tail current for the target by 0.2%. tests/test_sizing.py simulates the cut at ff_bcs and checks that G_m(0) and the flatness both move, by more than 0.1% and 0.01 points, and by less than 2% and 1 point. The degeneration_one fault therefore cannot fail gm_flatness, the row is kept as it is, and the fault stays on the pending list as a miss.

G_m equation
------------

In weak inversion and saturation a device with its body at vss carries

.. math::

   I = I_S \exp\left(\frac{V_G}{n U_T} - \frac{V_S}{U_T}\right).

A diode-connected device has V_G equal to its drain voltage. Eliminating the two inner nodes of a leg from its three equations gives

.. math::

   I_{leg} \propto W L^{-(n + n^2)/(1 + n + n^2)} \exp\left(\frac{V_G - n^3 V_{ta}}{n_{eff} U_T}\right),
   \qquad n_{eff} = n (1 + n + n^2),

where V_ta is the tail node voltage. Both legs of a pair carry the same L, so the L term cancels in their ratio, which is the width ratio A. Each pair then gives I_dp - I_dn = I_t tanh((v ± V_o) / (2 n_eff U_T)) with V_o = n_eff U_T ln A, and the row has

.. math::

   G_m(v) = \frac{I_t}{2 n_{eff} U_T} \left[\operatorname{sech}^2\frac{v + V_o}{2 n_{eff} U_T}
   + \operatorname{sech}^2\frac{v - V_o}{2 n_{eff} U_T}\right],
   \qquad G_m(0) = \frac{I_t}{n_{eff} U_T} \frac{4A}{(1 + A)^2}.

Neither G_m nor its flatness depends on L in this equation. The small dependence found in simulation comes from the body effect, which makes n differ between the devices of the stack, and from the diodes' drain voltage. Each diode runs at V_DS = V_GS, about 63 mV at tt (half of V(a1s) - V(ta) in the study), which is only 2.4 U_T. The drain term then steepens the diode's own characteristic, so its slope factor n_d is lower than the pair device's n. sizing.leg_slope uses n_eff = n (1 + n_d + n_d^2), which is the ideal result when n_d = n, and the equation takes the simulated leg current ratio for A.

The figures below are printed by ``python3 -m pleqo.sizing``. The slope factors are taken from the subthreshold slope of a single sg13_lv_nmos at the narrow leg's current, with the pair device at the pair source voltage and the diode-connected device at the middle of the stack.

===========================================================  ===========
Quantity                                                     tt
===========================================================  ===========
n of the tail device at the tail current                     1.220
n of a pair device at its source voltage                     1.181
n_d of a diode-connected device in the stack                 1.044
Leg current ratio at zero weight                             4.11
n_eff U_T                                                    95.7 mV
V_o                                                          135.3 mV
G_m(0), equation with n of the tail and the drawn A          14.46 nS
G_m(0), equation with n, n_d and the leg current ratio       15.32 nS
G_m(0), simulated                                            15.52 nS
G_m(+100 mV) / G_m(0), equation                              0.999
G_m(+100 mV) / G_m(0), simulated                             1.002
===========================================================  ===========

The equation with the stack's own figures is 1.3% below the simulation, and tests/test_sizing.py holds it within 10%. With the tail device's n and the drawn A it is 6.8% low.

Sizing
------

The row G_m follows from the output span, the integration capacitor, the count period and the full scale of eight rows,

.. math::

   G_m = \frac{500\ \mathrm{mV} \times 634\ \mathrm{fF}}{408\ \mathrm{V\,counts} \times 50\ \mathrm{ns}} = 15.54\ \mathrm{nS}.

The tail current per pair is the simulated value that meets this target at tt. The equation with the tail device's n (sizing.tail_for_gm) serves only as the first guess of the study.

Input offset is referred to the weight. A threshold shift of the pair device enters a leg's offset directly, and a shift in the k-th diode below it enters n_d^k times. A pair adds the offsets of its two legs and the row averages its two pairs, so

.. math::

   \sigma_{leg}^2 = \frac{A_{VT}^2}{a} \left(1 + \frac{n_d^2 + n_d^4}{L}\right), \qquad
   \sigma_{row} = \sqrt{\frac{\sigma_{narrow}^2 + \sigma_{wide}^2}{2}},

with A_VT = 3.9 mV um per device and a the gate area of the leg's pair device (7.2 um² in a narrow leg). The tail error is σ(ΔI/I) = σ(ΔV_T) / (n U_T) per tail, and the row's G_m takes half its current from each tail. The figures below are printed by ``python3 -m pleqo.sizing``, except the 200-row Monte Carlo, which is printed by ``python3 -m pleqo.sizing --samples 200``. The Monte Carlo places the rows in one deck on mos_tt_mismatch with seed 12 and takes each row's offset as I_diff(0) / G_m(0).

===============================================  ============  ===========
Quantity                                         Value         Budget
===============================================  ============  ===========
Offset σ, equation                               2.37 mV       2.5 mV
Offset σ, Monte Carlo of 40 rows                 2.46 mV       2.5 mV
Offset σ, Monte Carlo of 200 rows                2.15 mV       2.5 mV
+FS error from the offsets of 8 rows             0.42% of FS
Tail σ(ΔI/I), one tail                           2.76%
Tail σ(ΔI/I), row                                1.95%         2%
+FS error from the tails of 8 rows               0.35% of FS
===============================================  ============  ===========

The +FS errors assume independent rows at full input (d = 255), so every millivolt of row offset σ gives sqrt(8) × 255 × 1 mV / 408 V·counts = 0.177% of FS. The tail budget is met only because each row averages two tails.

The time constant of a node driven by a weak-inversion device is τ = C n U_T / I (Section 2.3.1 of "Digitally Interfaced Analog Correlation Filter System for Object Tracking Applications"). The gate capacitance is taken as 1.57 fF/um² of gate area. The source node of a leg carries the gate of its first diode, and the drain node carries the two steering devices. Junctions are left to extraction, so the drain figure is a lower bound.

====================================  =========
Node at zero weight, tt               τ
====================================  =========
Source node of a narrow leg           568 ns
Source node of a wide leg             442 ns
Drain, steering gates only            5.4 ns
====================================  =========

The slowest source node settles with τ = 0.57 us (``python3 -m pleqo.sizing``), longer than the 0.8 us reset phase. Because the tails are never switched, the source nodes do not move between pulses, and only the drains, with τ of a few ns, see the steering edges.

Layout
------

gm_cell is drawn by ``pleqo.cells.gm_cell`` from ``sizing.design()``. Three common-centroid quads are placed above each other inside a ptap ring: the tails at the bottom, the narrow legs (b1 and a2) in the middle and the wide legs (a1 and b2) at the top. A leg is one stack of series gates on shared diffusion (pair device, first diode, second diode), and a wide unit is two such stacks folded about a shared tail column. Each quad places its devices A B above B A, with a dummy unit at both ends of each row and a row of narrow dummy units above and below, all tied to vss. The PMOS steering switches and the inverter sit beside the narrow quad in their own ntap ring. Column nets run on Metal2 tracks across each row, gate nets on Metal2 tracks in the row's contact channel, and Metal3 trunks join the tracks and carry the ports to the cell's edges.

The dp and dn stacks are thus matched as units, and the centroids of A and B coincide for every gate of the stack (tests/test_primitives.py and tests/test_gm_cell.py). The layout check of the built GDS is not built yet.

Extracted results
-----------------

The figures below come from ``signoff run signoff/column8.toml`` on the build of this revision, with RC extraction of gm_cell. DRC and LVS passed. The gm testbench (benches/gm.sp) trims an ideal vbn so that each tail carries tail_current at zero weight and sweeps w from -150 to +150 mV. The idle testbench (benches/idle.sp) compares the charge of a 16 T_u pulse at +100 mV weight after 320 T_u of idle with the same pulse from a settled row.

======  =====================  ================
Corner  gm.deviation_pct (%)   idle.loss_pct (%)
======  =====================  ================
tt      0.05                   0.11
ss_wcs  0.74                   0.11
ff_bcs  2.04                   0.08
sf_wcs  0.35                   0.12
fs_bcs  0.63                   0.09
======  =====================  ================

==============================  ================
Figure                          Value
==============================  ================
Cell width, height              28.03 um, 36.24 um
gm_cell.area_um2                1015.8
gm_cell.wiring_fF               198.5
G_m(0) at tt, extracted         15.80 nS
==============================  ================

G_m(0) at tt is printed by the gm testbench as g0_ns.
