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
the schematic's device. Units stand in rows, and a row holds one or more segments side by
side, each with its own tie strip: a substrate tie for NMOS, an n-well tie for PMOS, or a
tie to the well's own net for the devices that sit in a well of their own. Most segments
are pairs: two lines of units about one tie strip, the lower line flipped so that its
gates face down. Sources on the tie's net drop straight onto the strip, so the supplies
take no tracks.

The rows, from the bottom up:

=======  ================================================================================
Row      Segments
=======  ================================================================================
1        start-up pull-up XMS1 (120 um long), and XMCP beside it
2 to 5   bias NMOS array: XMN1, XMN2, XMCN, XMS2 and the trim segments XMT0 to XMT1,
         seven lines of 26 units of 0.5 um by 4 um with a dummy at each end
6        NMOS cascodes XMN2C, XMTC, XMCU, XMCNC; XMS3, XMS4 and the trim switches; XR and
         XRN; the PMOS cascodes XMP3C, XMP4C, XMQC, XMO1C to XMO3C, each in its own well
7 to 11  bias PMOS array: XMP3, XMP4, XMCS, XMQ and XMO1 to XMO3, ten lines of six units of
         0.5 um by 16 um with a dummy at each end
12       eight of the op-amp's sixteen XM7 units, two lines of 4 um by 16 um units
13       the other eight XM7 units with XM5, XMB and XM8, two lines of the same units
14       input quad XM1, XM2; the Miller capacitor; XM11 and XM9 in their own wells; the
         sixteen XM6 fingers with XM13 in their middle
15       mirror XM3, XM4, two lines of 10 um by 16 um units
=======  ================================================================================

Between two rows runs a routing channel of Metal3 tracks. A terminal drops on Metal2 to
its net's track in the channel that its line faces, and a Via2 joins them. All terminals
of a net in one channel share a track, whichever side they come from. A drop coming down
must then clear every drop rising at the same place, so the script orders the tracks: a
net coming down lies above the nets it would cross. Where that order would go round in a
circle, the channel keeps the rising nets' tracks below the others. The lower line of each
array pair is staggered (1.5 um in the NMOS array, 2 um in the PMOS array), so that its
drops miss those rising from the pair below, and every channel shares its tracks. Tracks
that do not overlap share a level.

A net with tracks in more than one channel gets one vertical Metal4 link, placed where its
tracks need the least extension and no other link runs, and kept clear of the capacitor.
There is no bus at the edge: the links stand among the devices they join. The ports are
labelled on their tracks.

Blocks are placed next to what they connect to. The NMOS cascodes, switches, resistors
and PMOS cascodes sit between the two bias arrays whose drains they take. The sinks sit
between the bias PMOS array, which feeds IB1, and the input quad, whose TAIL they sink.
In the channel above the quad, N1 meets the pair's drain, the mirror's drain and XM6's
gate, and OUT meets XM6's drain and the Miller capacitor's top plate.

The bounding box is 177.5 um by 191.5 um (33,986 um2, the figure ``core.area_um2`` of
sign-off). The second stage at 16 uA (Design notes, Edge kick of the first integrator)
doubled XM6 and XM7 from 26,606 um2: the sixteen XM7 units take a second pair of sink
lines below the first, and the sixteen XM6 fingers with their replica set the width.

Matching
--------

The input pair is a common-centroid quad of 10 um by 10 um fingers: XM1 XM2 XM2 XM1 in the
lower line and XM2 XM1 XM1 XM2 in the upper line, with a dummy at each end of both lines.
A gradient in either direction then shifts both devices alike, which the pair needs
because its offset reaches the modulator's input directly.

The mirror XM3, XM4 is interdigitated the same way in two lines of six (XM3 XM4 XM4 XM3
XM3 XM4 and its complement), with dummies at the ends. XM6's eight fingers stand four on
each side of XM13, which keeps the replica at the centroid of the device it copies,
because the nulling resistor only tracks M6 as far as the two share their threshold
voltage. XM11 and XM9 sit right beside them in their own wells. The sinks put XM5, XMB and
XM8 in the middle of the two lines with XM7's fingers on either side.

The bias NMOS array is point-symmetric about its centre: the unit in line r and column c
has its like in line 6 - r and column 25 - c. The trim segments XMT8, XMT4, XMT2 and XMT1
fill the middle line with part of XMN1 (XMT1's single unit faces a dummy). The lines on
either side hold XMT0 with the rest of XMN1 and part of XMN2, and the outer two lines on
each side hold XMN2, XMCN and XMS2. Each device is spread evenly along its line. The trimmed ratio is a ratio of finger counts, so it depends on the units matching
across the array, not on any one device's shape. Keeping few devices in each line also
keeps the channels short of tracks.

The bias PMOS array holds the pbias mirrors XMP3, XMP4 and XMCS in three lines, each
device twice in every line and placed symmetrically. The output mirror follows in seven
lines, with XMQ alone in the middle one and XMO1 to XMO3 twice in each of the others,
mirrored about XMQ's line, so that the three legs and XMQ share one centroid.

XR and XRN are serpentines of 9 and 41 straight segments of 18.4 um in series. The
schematic's devices are 18 um segments joined by bends, and the segment length is chosen
so that the chain's heads make up for the bends. In ngspice at tt, XR's chain is 0.003 %
and XRN's 0.21 % below the schematic's device. Both use the same segment, so the ratio of
XRN to XR, which sets the NMOS cascodes' Vds, holds across the corners.

Resizing
--------

Every size is in the table at the top of ``layout/core.tcl``: finger width, length and
number of fingers with the device's nets. Placement and routing follow from the generated
devices' sizes and label positions, so a resize is an edit of that table (and of the
floorplan lists, when the number of fingers changes), then ``make layout`` and
``signoff run signoff/core.toml``. The script stops if a device's fingers in the table and
in the floorplan differ.

Checks
------

``signoff/core.toml`` checks the layout against ``cells/core.spice`` (DRC in the kit's
deck, LVS, extraction) and runs two benches on the extracted netlist. ``core_ac`` trims
core at 25 C, loads its output with a 38.8 um square cap_cmim (2.26 pF, the
integrating-phase load at the load pole at tt: XCL, and Ci1 in series with the input pair's gate on the summing node) and reads the phase margin in unity feedback, as the ota
bench does. ``drc_rules`` measures two of the kit's rules in a script of our own on the
built GDS: every N+ active outside the n-well within 20 um of a contacted substrate tie
(LU.b), and the space beside wide lines on Metal1 to Metal5 and TopMetal2. Two planted
faults must be caught: the capacitor's top-plate via stack inside its edge (LVS), and the
sinks' tie strip without its P+ active (LU.b, 16 N+ areas out of reach).

Magic leaves the body of every rppd segment as a node of its own that holds only
capacitance, 50 of them in core. Such nodes make ngspice's first operating-point matrix
singular at some corners, so the core configuration adds a 1e15 Ohm shunt to every node
(``rshunt``, 1 fA at 1 V).

The core_ac figures on the extracted layout, from ``signoff run signoff/core.toml`` of this
revision (SIGNOFF PASS, core_pm worst 64.3 degrees at ff):

=================  ========  ========  ========  =========
core_ac            tt 25 C   ss 85 C   ss -20 C  ff -20 C
=================  ========  ========  ========  =========
trim code          9         13        13        5
UGF (MHz)          3.23      3.10      2.93      3.34
phase margin (°)   64.9      64.4      70.5      64.3
A0 (dB)            73.2      69.5      72.4      76.4
=================  ========  ========  ========  =========

``drc_rules`` counts 246 N+ areas, 11 substrate ties, no LU.b violation and no wide-space
violation.

The extracted core in the modulator's benches
---------------------------------------------

``signoff/meissa.toml`` gives core its layout, so every bench that holds core simulates
the extracted, flat netlist. The ota bench finds the Miller capacitor, the devices on the
load-pole node N1 (every finger, by its nets) and N1's wiring there, and adds that wiring
to C1 (0.70 to 0.71 pF in all at tt with the sixteen XM6 fingers). The figures below are the ota
bench on the extracted core, worst of the three output levels, from the clean-clone CI
of 6d048b5, with ``rshunt=1e15`` in the
simulator options as in the core configuration. Without it, the first operating point of
the production trim is singular on the extracted core.

==================  ========  ========  ========  =========
ota                 tt 25 C   ss 85 C   ss -20 C  ff -20 C
==================  ========  ========  ========  =========
trim code           9         13        13        5
phase margin (°)    64.5      64.4      69.3      63.6
UGF (MHz)           2.90      2.81      2.59      2.96
PSRR 1 kHz (dB)     73.9      69.2      72.5      77.5
PSRR 100 kHz (dB)   36.0      35.3      34.6      36.6
noise (µVrms)       3.13      3.72      2.99      2.67
pz ratio, least     0.970     0.896     0.737     1.091
pz ratio, largest   1.151     1.043     0.914     1.318
Cc/CL               0.184     0.186     0.185     0.182
headroom (mV)       253       51        43        464
==================  ========  ========  ========  =========

The load in this table is int1's phi2 network with Rs1 and XCL, read at the load pole, and
every one of the ten mismatch samples ran at every corner.

In the first layout the pole-zero ratio missed its upper bound of 1.4 at ff, -20 C (1.498),
with the output at its low level. N1's wiring raises C1 from about 0.33 pF to 0.43 pF and
moves the load pole down by about 14 %, while the nulling resistor was centred for C1
without wiring. Most of that wiring is the mirror's: its drains spread over both lines of
the 142 um wide mirror, so N1 runs along two channels beside D1 and OUT. Clustering XM4 in
the middle of the mirror's lines and moving the output stage next to the quad took only
8 fF off N1, so the margin came from the nulling resistor's sizing with C1 as extracted:
XM9 went to 8.75 um in two fingers and Cc to 16.6 um square (0.42 pF), which gives the
table above.

In the same run the start-up bench settles in 4.2 to 5.8 µs on the extracted core (limit
50 µs, worst at ss, -20 C). The trim bench finds the bias devices of the flat netlist by
their nets: the trim error after the 25 C trim is 0.35 to 1.38 % over the corners and at
most 2.74 % in ten mismatch samples (limit 5 %), the smallest cascode margin is 24.8 mV
(ff, -20 C), and the trimmed current drifts by 32 to 35 % from -20 to 85 C (reported).
