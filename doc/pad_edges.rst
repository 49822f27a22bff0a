Pad edges
=========

Every slice is placed against the core-side edge of a kit pad, so its setbacks depend on what the pad draws on and beyond that edge. The pads are 80 by 180 um in the kit's ``sg13g2_io.lef`` and in their prBoundary, but two of their layers reach past that boundary. A tool that takes a cell's size from its GDS bounding box therefore sees 81.24 by 180 um for most pads and 81.24 by 180.62 um for the InOut and TriOut pads. This is the same kind of left and right margin that the Report on porting a rule-driven standard-cell generator to SG13G2 found in the kit's cells and left unexplained.

Shapes past the boundary
------------------------

You can repeat the measurement from the repository root with ``PDK_ROOT`` set::

   python3 doc/measure_pad_edges.py

The script reads the 15 pads (the ``CLASS PAD INPUT``, ``OUTPUT``, ``INOUT`` and ``POWER`` macros) with the project's LEF reader and compares each pad's GDS with its LEF ``SIZE``. Coordinates are the pad's own.

=======================  =======  ==========  ==========  ====================
Pads                     Edge     Layer       Reach (um)  Extent along the edge
=======================  =======  ==========  ==========  ====================
every pad                x = 0    31/0 NWell  0.62        y = 5.38 to 167.77
every pad                x = 0    14/0 pSD    0.18        y = 64.82 to 157.33
every pad                x = 80   31/0 NWell  0.62        y = 5.38 to 167.77
every pad                x = 80   14/0 pSD    0.18        y = 64.82 to 157.33
InOut 4, 16 and 30 mA    y = 180  31/0 NWell  0.62        x = 16.355 to 24.795
TriOut 4, 16 and 30 mA   y = 180  31/0 NWell  0.62        x = 36.355 to 44.795
=======================  =======  ==========  ==========  ====================

No other layer crosses the boundary, and nothing crosses y = 0. When two pads abut at the pitch, the side overhangs overlap those of the neighbour by 1.24 um (NWell) and 0.36 um (pSD), so both layers run on across the joint. They stop at least 12.23 um below the core-side edge and never meet a slice.

Shapes at the core-side edge
----------------------------

Inside the boundary, several layers come within 2 um of the core-side edge. The table gives the highest point of each in slice coordinates, where y = 0 is the pad's core-side edge (pad y = 180 um). The power pads (``sg13g2_IOPadVdd``, ``Vss``, ``IOVdd`` and ``IOVss``) hold nothing there but their prBoundary.

============  ==============  ==========================================================
Layer         Highest y (um)  Pads
============  ==============  ==========================================================
31/0 NWell    0.62            InOut and TriOut
8/0 Metal1    0               InOut and TriOut (x = 16.975 to 25.195 in the InOut pads)
10/0 Metal2   0               every signal pad, at its core-side pins
30/0 Metal3   0               every signal pad, at its core-side pins
29/0 Via2     -0.05           every signal pad
1/0 Activ     -0.105          InOut and TriOut
6/0 Cont      -0.175          InOut and TriOut
14/0 pSD      -0.91           InOut and TriOut
5/0 GatPoly   -1.03           InOut and TriOut
19/0 Via1     -1.2            InOut and TriOut
============  ==============  ==========================================================

Slice setbacks
--------------

The lower setback of each slice layer (the pad band) is computed by ``edge_setbacks`` in ``driverslice/template.py`` from these shapes of all 15 pads and from the rule table, so a slice can be placed on any pad. The same setback is used at the upper edge, so any slice can sit above any other. The pad's NWell is taken to be on a different net, because the kit's netlist is not read. The side overhangs never reach a slice, so each side setback is half the rule that governs two slices side by side, and the neighbours then have exactly the full rule between them.

===============  ==========  ===========================================  =====  ========================
Slice layer      Lower and   Set by                                       Sides  Set by
                 upper (um)                                               (um)
===============  ==========  ===========================================  =====  ========================
NWell            2.42        pad NWell to y = 0.62, plus NW.b1 (1.80)     0.31   half NW.b
ptap Activ       0.86        pad NWell, plus NW.f (0.24)                  0.185  pSD setback plus pSD.c1
N+ Activ         0.93        pad NWell, plus NW.d (0.31)                  0.105  half Act.b
ntap Activ       n/a         placed NW.e inside the NWell                 0.55   NWell setback plus NW.e
Metal1           0.22        pad Metal1 at y = 0, plus M1.e               0.11   half M1.e (inner shapes)
Metal2           0.24        pad Metal2 at y = 0, plus M2.e               0.12   half M2.e
Metal3           0.24        pad Metal3 at y = 0, plus M3.e               none   straps run to both sides
Via2             0.17        pad Via2 to y = -0.05, plus V2.b (0.22)      0.11   half V2.b
Activ            0.105       half Act.b                                   0.105  half Act.b
pSD              0.155       half pSD.b                                   0.155  half pSD.b
GatPoly, Cont    0.09        half Gat.b and Cnt.b                         0.09   half Gat.b and Cnt.b
Via1             0.11        half V1.b                                    0.11   half V1.b
===============  ==========  ===========================================  =====  ========================

The pad's Activ at y = -0.105 plus Act.b also gives 0.105 um, the same as half the rule. The Metal1 rails and Metal3 straps run to both sides, and the Metal2 pin columns and Metal4 spines run from the lower to the upper edge, so each of these has no setback at the edges that it reaches. The rules are those of the SG13G2 Layout Rules, sections 5.1 NWell to 5.20 Via(n=2-4), with the values that the kit's KLayout deck uses.
