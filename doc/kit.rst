Kit access
==========

Every device is a variant of a PCell of the kit's SG13_dev library, and layer numbers and design rules are read from the kit's own files (``tech.layer`` and ``tech.rule``). ``pdk.library()`` registers SG13_dev once in each process, as the kit's KLayout autorun macro does, by importing sg13g2_pycell_lib from ``$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/python`` with the kit's pycell4klayout-api on the Python path. ``pdk.instantiate`` places a device and takes its parameters as strings with units (``w='4u'``). A missing kit, an unknown device or parameter, a parameter that is not a string and a device that draws nothing or no gate each raise an error that names the cause.

==========  ==============
Kind        Kit PCell
==========  ==============
nmos        sg13_lv_nmos
pmos        sg13_lv_pmos
cmim        cap_cmim
ptap1       ptap1
ntap1       ntap1
==========  ==============

Temporary folder
----------------

While it registers, the kit's library preprocesses several of its PCell modules (via_stack_code and bondpad_code among them). It writes each one to ``<module>_pre.py`` in the temporary folder that ``tempfile.gettempdir()`` names, imports it and deletes it. The names are fixed, so two processes that register at the same moment delete each other's files, and one of them stops with ``<module>_pre.py: No such file or directory``. signoff's faults check builds the clean copy and the patched copies side by side, which is where CI met this.

``pdk.library()`` therefore points ``tempfile.tempdir`` at a new folder of its own for the import and removes the folder afterwards, also when the import fails. ``tempfile.tempdir`` is shared by every thread of a process, so the registration holds a lock, and no other thread of the process may make temporary files without a ``dir`` argument while it runs. The build registers in its main thread before it draws, and the workers of the study and the sizing commands draw nothing. The kit itself is not edited.

On an 8-core machine, ten pairs of ``python3 -m pleqo build`` started together with one shared TMPDIR gave 2 failed builds of 20 before this change and none of 30 after it. tests/test_pdk.py records where the kit writes during registration, requires a folder other than the temporary folder that is gone afterwards, and starts six builds at once in one temporary folder.

Other kit code
--------------

The unit tests run the kit's KLayout DRC and LVS decks (run_drc.py and run_lvs.py). Both start ``klayout -b``, which runs no autorun macro and so never registers SG13_dev, even where KLAYOUT_PATH names the kit's KLayout folder. They write their fixed file names only into the run folder that each test passes. Every ngspice run of the study and the sizing commands has a run folder of its own from ``tempfile.mkdtemp``, with a copy of the kit's .spiceinit beside the deck, and writes nothing outside it. The testbenches run in signoff's run folders with signoff's own .spiceinit, and the reference run of ``python3 -m pleqo.settings`` runs in a folder inside signoff's run folder with a copy of the kit's.
