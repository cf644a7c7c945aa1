Layout check
============

Extraction cannot tell a common-centroid quad from one whose units have moved, and it does not notice a missing dummy or a guard ring that is open, so ``pleqo.checks.layout`` reads these from the built GDS. It also checks the space beside wide metal lines, which the kit's DRC deck does not see in every case (Space beside wide lines, below). It never uses the generator's own records of what it drew. ``make check-layout`` runs it on every built cell (gm_cell, gm_doublet, bias, dump_holder, subtractor and reset), and ``make test`` runs it before the unit tests.

.. code-block:: text

   python3 -m pleqo.checks.layout build/gds/gm_cell.gds build/gds/gm_doublet.gds build/gds/bias.gds

Each file must hold exactly one top cell. The check works on a flattened copy and takes every layer number from the kit's layer table through ``tech.layer``. Its nets are extracted from Activ, GatPoly, Cont, Metal1 to Metal3 and Via1 to Via2, and the port labels name them. Every gate (Activ under GatPoly) is a transistor with its gate net and the nets of the diffusion left and right of it. It is PMOS when it lies in NWell and NMOS otherwise. An Activ island with gates is a unit, and a unit whose gates and columns are all on one net is a dummy. An Activ island without a gate is a tap: ptap is pSD outside NWell, and ntap is in NWell without pSD.

Quads
-----

Every cell placed in the top cell whose units include a dummy is read as a quad, unless its name ends in ``_mirror`` (see below), and a dummy outside such a cell fails, so that a quad drawn flat in the top cell is not passed unchecked. Its units are sorted into two rows of two by position. Two units belong to the same device when their nets agree left to right. Nets that only one unit reaches, such as the inner nodes of the doublet's legs, are compared by where they appear in the unit. Where all four units are one device, the two diagonals are compared instead. Where the four units join end to end into one series chain, as in gm_cell's tail, they are one device with no centroid to compare, and only their dummies are checked.

.. list-table::
   :header-rows: 1

   * - Rule
     - Reason printed on failure
   * - Four active units
     - N active units where a quad has 4
   * - Every unit has the same number of gates
     - the units have different numbers of gates
   * - The units form two devices of two units, one of four, or one chain of four in series
     - the four units form N devices, a quad holds 2
   * - Each device's units lie on opposite diagonals (A B above B A)
     - off-centroid: ... do not sit on opposite diagonals
   * - For each gate position, the area-weighted centroids of the two devices lie within 1.25 nm in x and in y
     - off-centroid: ... centroids X um apart
   * - Each unit has, on each of its four sides, its neighbouring unit or a dummy within 2 um, and each dummy beside a unit has a dummy above and below it
     - dummy missing (side) the unit ..., followed by "the nearest device ... is not a dummy" when an active unit of another group is nearest
   * - A dummy spans the whole edge of what it shields
     - the dummy (side) the unit ... does not cover its edge

Every shape lies on the 5 nm grid, so a symmetric quad gives equal centroids exactly. The smallest error the grid allows, one unit moved by one step, puts the centroids 2.5 nm apart. The limit of 1.25 nm lies halfway between the two. The 2 um reach is the widest gap the quad primitive leaves between a unit and its dummy row (1.6 um) with margin, and stays below the 3.3 um between a unit and the dummies of the next quad in gm_cell and gm_doublet.

Mirrors
-------

A placed cell whose name ends in ``_mirror`` is read as a cascode mirror of the mirror primitive. Its units are sorted into rows by height, and the rows are taken in pairs from the bottom, each mirror row under its cascode row. A mirror-row unit belongs to the branch named by the output net of the cascode unit above it.

.. list-table::
   :header-rows: 1

   * - Rule
     - Reason printed on failure
   * - The mirror has active units
     - no active units in the mirror
   * - Each row has a dummy within 2 um at both ends that covers the unit's edge
     - dummy missing (side) the unit ...
   * - No dummy lies between the units of a row
     - dummy between the units of the row at ...
   * - Above each mirror-row unit lies a cascode unit that shares its mid column net
     - cascode missing above the unit ...
   * - Branches of equal unit count have centroids within one unit pitch in x, and within one row-pair pitch in y
     - off-centroid: ... centroids X um apart in x and Y um in y

An interdigitated 1:1 mirror has its centroids one unit pitch apart in x and passes, while A A B B puts them two pitches apart and fails. Where a cascode unit is missing, the branches cannot be told apart and the centroids are not compared. The check prints each mirror with the order of each row pair by output net.

Guard rings
-----------

A tap island with a hole is a closed ring. Each gate belongs to the innermost closed ring around it. NMOS gates must sit in a ptap ring on vss and PMOS gates in an ntap ring on vdd. A gate in no closed ring fails as "ring open" when a tap without a hole surrounds it, and as "no ring" otherwise. A ring of the wrong kind fails as "wrong tap" and a ring on another net as "wrong net".

Space beside wide lines
-----------------------

The kit's deck writes M1.e, M1.f, Mn.e and Mn.f as a separation between the metal and its parts wider than the rule's width, over a projection longer than the rule's run, and runs it shielded, which passes two 0.4 um Metal1 bars 0.2 um apart over 17 um where M1.e asks for 0.22 um; signoff's DRC runs that deck. The check runs the same separation unshielded on Metal1 to Metal5, with the space, width and run of the kit's tech file:

.. list-table::
   :header-rows: 1

   * - Rule
     - Layers
     - Space (um)
     - Beside a line wider than (um)
     - Over a run of more than (um)
   * - M1.e
     - Metal1
     - 0.22
     - 0.3
     - 1.0
   * - M1.f
     - Metal1
     - 0.6
     - 10.0
     - 10.0
   * - Mn.e
     - Metal2 to Metal5
     - 0.24
     - 0.39
     - 1.0
   * - Mn.f
     - Metal2 to Metal5
     - 0.6
     - 10.0
     - 10.0

The rules hold whatever the nets. Stacked quads therefore share one bar: ``quad.join`` fills the 0.2 um between the bars of two quads with Metal1, over the width of the narrower, and refuses quads that tie their dummies to different nets.

Dummy groups
------------

Three groups of dummies remain in the layouts, all tied off on their source net. The kit's device models take no neighbourhood from the layout (an extracted device carries only w, l, ad, as, pd, ps, ng and m), so no simulation here shows what the dummies buy; they give every active gate of a matched group the same surroundings, as usual practice asks. The reduction of the simulated netlists drops every device whose terminals all lie on one net (doc/simulation.rst), so the dummies cost area and no simulation time.

.. list-table::
   :header-rows: 1

   * - Group
     - Cells
     - Dummies
     - Guards
     - Dummy / matched gate area (um²)
   * - End units of each quad row
     - gm_cell, gm_doublet
     - 4 a quad
     - the poly spacing, diffusion edge and etch neighbourhood of the outer gates in x, as the inner ones see
     - gm_cell 196 / 156, gm_doublet 114 / 191, both groups together
   * - Narrow dummy rows above and below each quad
     - gm_cell, gm_doublet
     - 8 a quad
     - the gate ends and the active and poly density at the top and bottom edges of both unit rows
     - (in the line above)
   * - End units of each mirror row
     - bias, subtractor
     - 2 a row
     - the outer units' neighbourhood in x; the rows see each other and the ring in y
     - bias 896 / 3260, subtractor 896 / 1344

tests/test_layout_check.py counts the dummies of every group in the built cells. Quads that abut still draw a dummy row each, and the bias cell is not drawn compactly; chains of gates in series stay, for their output resistance (doc/simulation.rst, Gates in series; design review X6).

Output
------

The check prints every quad, mirror and ring it finds on stdout, then the rules of the space beside wide lines it ran, then the worst centroid offset, and ends a cell that passes with ``CELL: pass``. A chain prints ``no centroid`` in place of its offset and is left out of the worst one. The faults go to stderr, one line each as ``CELL: FAIL SUBCELL at (x, y) um: reason``, followed by ``CELL: N faults``. A fault of the space beside wide lines names the top cell and the lower left corner of the two edges, and reads ``RULE: LAYER GAP um beside a line wider than W um over more than R um, S um required``. Both streams are flushed line by line, so they stay in order where they are joined (as in a make log). The check exits with 1 when any file fails, and with more than one file it ends with ``N of M layouts failed`` on stderr.

A file that cannot be checked is reported on stderr in one line, and the check goes on with the next file. This happens when the path is missing or a folder, when the file is not a readable layout, has no top cell or more than one, has an empty top cell, or has a database unit other than 1 nm, and when the kit's layer table cannot be read. It also happens when the layout holds no transistor and no closed guard ring, because nothing would be checked, when a gate has no diffusion on its left or right, when a tap is too narrow to place a probe point inside it, and when a cell is placed as an array, which the check does not read.

``make check-layout`` in the ``.ci/run`` on a clean clone of revision 32a7463 gave:

==========  =============  ================  =======  ====================================
Cell        Group          Centroid offset   Dummies  Rings
==========  =============  ================  =======  ====================================
gm_cell     tail (chain)   none              12       ptap on vss around 49 NMOS gates,
gm_cell     degeneration   0                 12       ntap on vdd around 5 PMOS gates
gm_cell     pair           0                 12
gm_doublet  tail           0                 12       ptap on vss around 105 NMOS gates,
gm_doublet  narrow         0                 12       ntap on vdd around 5 PMOS gates
gm_doublet  wide           0                 12
bias        mirror         within one pitch  16       ptap on vss around 216 NMOS gates
==========  =============  ================  =======  ====================================

The bias mirror's four row pairs read, by output net with both reference branches as vbn: vbn vbn idis iped ifold ifold idis iped vbn vbn ifold, then idis iped vbn vbn ifold idis iped vbn vbn ifold idis, then iped vbn vbn ifold idis iped ifold vbn vbn idis iped, and ifold vbn vbn idis iped ifold vbn vbn idis iped ifold.

Tests
-----

tests/test_layout_check.py runs the check on the three built cells and on copies of the gm_cell GDS edited as below. Each copy must fail with the reason given.

===========================================================  ===================================================
Copy                                                         Reason
===========================================================  ===================================================
lower left pair unit moved by 5 nm left, right, up or down   off-centroid (2.5 nm), and the dummy below or beside no longer covers it
the same unit moved right, or up, by 3 nm and by 2 nm        off-centroid at 1.5 nm, none at 1.0 nm
the same unit deleted, or a fifth unit added 20 um away      3 (or 5) active units where a quad has 4
the same unit moved 20 um left, away from its wires          the four units form 3 devices
a second, narrow gate drawn across its left column           the units have different numbers of gates
pair quad placed as a 2 x 1 array                            refused, placed as an array
a gate drawn over the left end of a loose Activ box          refused, no source and drain left and right of it
a loose Activ sliver 1 nm wide                               refused, the tap is too narrow to probe
dummy below the lower left pair unit deleted                 dummy missing below the unit wp
ptap ring cut for 0.5 um on its left side                    ring open
pSD drawn over the ntap ring                                 wrong tap
pSD removed from the ptap ring                               wrong tap (n+ diffusion outside NWell)
vdd label of the ntap ring renamed vss                       wrong net
ptap ring deleted                                            no ring: 49 nmos gates
pair quad flattened into the top cell                        12 dummies outside any quad cell
pair unit and degeneration unit moved by 1 and 2 steps,      both quads fail, and the worst offset names the
and by 2 and 1                                               quad moved by 2 steps
===========================================================  ===================================================

It also builds small NMOS and PMOS mirrors (one reference unit and two output units) and a 1:1 mirror, which must pass, and edits copies of them.

===========================================================  ===================================================
Mirror copy                                                  Reason
===========================================================  ===================================================
dummy at the left end of the mirror row deleted              dummy missing left the unit
cascode unit above an output unit deleted                    cascode missing above the unit
1:1 mirror drawn as A A B B                                  off-centroid
outer A unit moved out by 3 nm, and by 2 nm                  off-centroid at 1.5 nm beyond the unit pitch, none at 1.0 nm
inner B unit moved up by 3 nm, and by 2 nm                   off-centroid at 1.5 nm in y, none at 1.0 nm
PMOS mirror without its ntap ring                            no ring
===========================================================  ===================================================

Bars drawn left of the reset cell test the space beside wide lines at the edges of each rule. On Metal1, 0.4 um bars pass at 0.22 um and fail at 0.215 um, 0.3 um bars pass at 0.2 um, a 0.305 um bar below or above a 0.3 um one fails at 0.2 um, and 0.4 um bars 0.2 um apart pass over a run of 1.0 um and fail over 1.005 um, whether both bars span the run or the upper one is moved 4 um and 3.995 um to the left or right of a 5 um lower one. A 10.005 um plate fails beside a line 0.595 um away over 12 um and passes at 0.6 um, and a 10.0 um plate passes at 0.595 um (M1.f). On Metal2, 0.4 um bars pass at 0.24 um and fail at 0.235 um and 0.39 um bars pass at 0.21 um; on Metal5 a 0.395 um bar fails at 0.235 um beside a 0.2 um one, and on Metal3 a 10.005 um plate fails at 0.595 um (Mn.f). A failing case must report its gap as drawn (0.215 um, 0.200 um, 0.595 um or 0.235 um). gm_cell and gm_doublet built with ``quad.join`` drawing nothing must each fail M1.e twice, at 0.200 um, at the two gaps between their quads, and every built cell must pass with the rules listed in its report.

Made-up units test that four units joined end to end read as one chain, in either order, and that a loop, two separate pairs and a unit with both ends on one net do not. Made-up islands test the dummy reach at 2.000 um (passes) and at 2.001 um and 2.005 um (fail), a dummy short of its unit at each of its four ends, and an active unit of another group in the place of a dummy. A made-up quad of two-gate units, with one unit's gates moved by 4 nm and 2 nm and then by 2 nm and 4 nm, must report a 2 nm offset in both cases, and a quad with each device in one column must fail as off the diagonals. Made-up mirrors test a mirror of dummies only and a dummy between two units of a row. Made-up nested rings test that a PMOS gate is counted in the inner ntap ring, in either order of the two rings.

A missing file, a folder, a garbled file, a layout without cells, an empty layout, a layout with two top cells, one with a 0.5 nm database unit and one that holds only a Metal1 box must each fail. On the command line these fail with one line on stderr, nothing on stdout, exit status 1 and no file left behind, as does a run without PDK_ROOT. A planted copy must print its faults on stderr only.

The off_centroid fault of signoff/column8.toml (tests/faults/off_centroid.patch) places the upper row of gm_cell's pair quad as A B instead of B A and leaves out the dummy above its right unit. signoff's faults check applies it to a copy, runs ``make all`` and ``make check-layout``, and requires the command to fail and print "off-centroid". It passed in ``signoff run signoff/column8.toml --only faults`` on revision 8d30ac7.

The unjoined_bars fault (tests/faults/unjoined_bars.patch) makes ``quad.join`` return before it draws, so the bars of stacked quads in gm_cell and gm_doublet stay 0.2 um apart. signoff's faults check runs ``make all`` and ``make check-layout`` on a patched copy and requires the command to fail and print "M1.e: Metal1", which only a fault line holds. It passed in the faults check of ``.ci/run`` on a clean clone of revision 53a7c38, with the other five faults.

The check does not judge a quad whose units are mirrored (it counts a mirrored unit as another device), groups nested deeper than one cell below the top, TopMetal1 and TopMetal2, or the other spacing rules of the kit, which signoff's DRC covers.
