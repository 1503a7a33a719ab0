Drawn core
==========

core (the bias block and the first-integrator op-amp) is drawn by ``layout/core.tcl``,
which Magic runs in batch. Every device comes from the kit's Magic generators
(``sg13_lv_nmos``, ``sg13_lv_pmos``, ``rppd`` and ``cap_cmim``), and the script adds only
ties, wells, wires and labels. ``make layout`` writes ``build/layout/core.gds`` and then
adds the EXTBlock marker that Magic leaves out of the rppd (``layout/extblock.py``).
The GDS is built, never committed.

.. image:: core_layout.png
   :width: 60%

Floorplan
---------

Each finger is drawn as a unit device of its own, and LVS merges parallel units back into
the schematic's device. The units stand in rows, and every row has a tie strip along its
foot: a substrate tie under NMOS rows, an n-well tie under PMOS rows. Between two rows runs
a routing channel of Metal3 tracks, one per net. Drain and source drop on Metal2 to the
channel below their row, gates rise to the channel above, and a Via2 joins each drop to its
net's track. A net with tracks in more than one channel, and every port, has a Metal4 spine
at the left edge that joins its tracks. The ports are labelled on their spines.

The rows, from the bottom up:

======================  ==========================================================
Rows                    Devices
======================  ==========================================================
1 to 6                  XMN1, XMN2 and the trim segments XMT0 to XMT1 (139 units)
7                       XMS2, XMCN, XMCL
8                       XMN2C, XMTC, XMCU, XMS3, XMS4, the trim switches, XR
9                       XM7, XM5, XMB, XM8
10                      input pair XM1, XM2
11                      mirror XM3, XM4
12                      XM6 and its replica XM13
13, 14                  XM11 and XM9, each in its own n-well
15, 16                  XMP3, XMP4
17                      output mirror XMQ, XMO1 to XMO3
18                      the PMOS cascodes, XMCS, XMCP
19                      the start-up pull-up XMS1
20                      the Miller capacitor XCC
======================  ==========================================================

The bounding box is about 160 um by 222 um (35,564 um2, the figure ``core.area_um2`` of
sign-off). Much of it is empty beside the short rows, and the channels take more height
than the devices, because this first layout favours a regular, checkable structure over
density.

Matching
--------

The input pair is a common-centroid row XM1 XM2 XM2 XM1 of 2 um fingers with a dummy at
each end, so that a gradient along the row shifts both devices alike. The PMOS mirror XM3,
XM4 uses the same pattern. XM6's eight fingers stand four on each side of XM13, which
keeps the replica at the centroid of the device it copies, because the nulling resistor
only tracks M6 as far as the two share their threshold voltage.

The beta multiplier's NMOS and the trim segments are one array of 0.5 um by 4 um fingers.
The script spreads each device's fingers evenly along one sequence of units (XMT1's one
finger falls in its middle) and folds the sequence into rows of 24 that alternate in
direction, with a dummy at both ends of each row. The trimmed ratio is a ratio of finger counts, so it depends on the
units matching across the array, not on any one device's shape. XMQ and the three output
legs XMO1 to XMO3 are 5.5 um fingers in one row, arranged symmetrically about XMQ, and the
11-finger devices XMP3 and XMP4 alternate across two rows.

The rppd resistor is nine straight segments of 18.4 um in series. The schematic's device is
18 um segments joined by eight bends, and the segment length is chosen so that the chain's
resistance equals the schematic's (85.36 kOhm at tt in ngspice, within 0.01 %).

Resizing
--------

Every size is in the table at the top of ``layout/core.tcl``: finger width, length and
number of fingers with the device's nets. Placement and routing follow from the generated
devices' bounding boxes and label positions, so a resize is an edit of that table (and of
the floorplan lists, when the number of fingers changes), then ``make layout`` and
``signoff run signoff/core.toml``. The script stops if a device's fingers in the table and
in the floorplan differ.

Checks
------

``signoff/core.toml`` checks the layout against ``cells/core.spice`` (DRC in the kit's
deck, LVS, extraction) and runs two benches on the extracted netlist. ``core_ac`` trims
core at 25 C, loads its output with a 33.4 um square cap_cmim (1.68 pF, the
integrating-phase load at tt) and reads the phase margin in unity feedback, as the ota
bench does. ``drc_rules`` measures two of the kit's rules in a script of our own on the
built GDS: every N+ active outside the n-well within 20 um of a contacted substrate tie
(LU.b), and the space beside wide lines on Metal1 to Metal5 and TopMetal2.
