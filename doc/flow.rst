Placement and routing
=====================

Our rows are routed by OpenROAD with the kit's own sky130_fd_sc_hd technology LEF, so the block-level tools see the axc7t library as they would see any other. The first block is ``libtest``, the placed and routed block that ``signoff``'s routed check reads: one instance of every row cell, each input from a port and each output to a port. Once the adder macro exists, ``libtest`` becomes the macro plus one instance of each row cell that the adder does not use, and the same script routes both.

``make libtest`` runs the flow into ``build/libtest``:

#. ``python -m axcarry.flow libtest`` reads ``lib/axc7t.lef`` and ``lib/axc7t_site.lef`` and writes ``libtest.v`` from the row cells of ``signoff/axc7t.toml`` (every ``[library]`` cell that is not ``row = false``). The tap and fill cells are instantiated too, with no signal pins.
#. OpenROAD runs ``flow/route.tcl`` on the kit's ``sky130_fd_sc_hd__nom.tlef``, our two LEF files and the tt Liberty.
#. KLayout runs ``flow/stream.py``, which reads the routed DEF with the kit's layer map (``libs.tech/klayout/tech/sky130A.map``) and replaces every instance with the cell's own GDS from ``build/gds``.

The script's steps
------------------

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - step
     - what it does
   * - floorplan
     - rows of site ``axc7t``, alternately N and FS, at 25 % utilisation with an aspect ratio of 0.5 and a 4 um margin for the pins. Tracks are those of the kit's platform (``flow/tracks.tcl``), so the seven met1 tracks of a row line up with the row.
   * - taps
     - ``flow/taps.tcl`` puts an ``axc7t__tap_1`` at both ends of every row and evenly between, no more than 30 um apart, so every cell lies within 15 um of a tap in its own row. With 28 um, libtest's rows of about 29 um took a third tap in the middle, and the 19.3 um Razor flop then fitted between no two of them. OpenROAD's ``tapcell`` was tried first. It lays its taps in a checkerboard meant for sky130_fd_sc_hd and left whole rows of our short blocks without one.
   * - power
     - ``flow/pdn.tcl`` joins VPWR and VPB to net VPWR, and VGND and VNB to VGND, lays met1 rails 0.48 um wide over the cells' rails, and met4 stripes 1.6 um wide that reach the die's edge and carry the block's supply pins. Vias join the rails to the stripes.
   * - placement
     - global and detailed placement at a density of 0.5, with the signal pins on met2 and met3 at the die's edges.
   * - routing
     - signals on met1 to met3. The cells' pins are on li1 and are reached through an mcon, as sky130_fd_sc_hd's are, so no signal wire runs on li1 over a cell. The script stops if ``detailed_route`` leaves any violation.
   * - fill
     - ``axc7t__fill_2`` and ``axc7t__fill_1`` in every gap, so the wells, implants and rails run unbroken.
   * - outputs
     - ``libtest.odb``, ``libtest.def`` and ``libtest_routed.v``.

The seeds are fixed (``-or_seed 1`` for the router), and OpenROAD runs on one thread, so a run gives the same block every time.

The block as routed
-------------------

``make libtest`` on the commit that added the five central cells gave the block below, and ``signoff run signoff/axc7t.toml`` on the same build passed routed with every one of its 14 items.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - item
     - value
   * - die, core
     - 30.3 x 19.2 um, core 22.1 x 9.5 um
   * - rows
     - 4 rows of 48 sites
   * - instances
     - 80: the 11 row cells of the netlist, 8 taps from ``flow/taps.tcl``, 59 ``axc7t__fill_2`` and 4 ``axc7t__fill_1`` (the netlist's own tap and fills among them)
   * - pins, nets
     - 32 signal pins on met2 and met3, and VPWR and VGND on the met4 stripes; 32 signal nets
   * - farthest cell from a tap
     - ``grey_aoi_1``, 10.12 um
   * - ``signoff`` routed
     - every row cell used as now drawn, LVS with 64 devices matched, no violation in Magic's or KLayout's DRC
   * - run time
     - 2.8 s in OpenROAD and 3.4 s in KLayout's stream, in ``.ci/run`` on a clean clone of that commit on 2 cores; ``signoff``'s routed check took 15 s of the same run

What the flow checks itself
---------------------------

``signoff``'s routed check judges the block (every row cell used as now drawn, DRC in Magic and KLayout, LVS of the GDS against the database). The flow stops before that on its own inputs and placement:

* A missing, empty or garbled LEF stops the flow before OpenROAD starts, with the file and line (``src/axcarry/flow/lef.py``). OpenROAD would stop too, but only with "LEF data is discarded due to errors".
* A cell whose LEF site is not ``axc7t``, or whose signal pin is neither INPUT nor OUTPUT, has no place in ``libtest`` and stops the netlist generator.
* After routing, every row cell must lie within 15 um of a tap in its own row (``src/axcarry/flow/placement.py``). The distance is that of the cell's farthest point from its nearest tap.
* KLayout's stream stops if any path is relative or missing, or if a placed cell would fall back on its LEF abstract for want of a GDS.

``tests/test_flow.py`` holds the cases: a cell at exactly 15.000 um and one at 15.005 um, eight garbled LEF files, six garbled DEF files, taps on rows of 90 um and of 57 um (where rounding each tap down to a site once left a last gap of 28.06 um), the netlist of the library (every row cell instantiated, every input on a port of its own) and the stream step's refusals.

Not done here
-------------

The block is not timed, its antennas are not checked, and no metal fill is added. ``signoff`` notes the same for its routed check. OpenROAD does not write the block's abstract LEF yet, and the macro step will add that.
