Layout
======

The stage 1-2 core will be drawn as one leaf cell, core12, by
``layout/core12.tcl``. The script places the kit's Magic device generators and
draws the straps and wires between them by coordinates. So far it draws the
unit-capacitor array of one MDAC, ``mdac_units``, as a cell of its own, which
the core will place twice. ``make layout`` writes
``build/layout/mdac_units.gds``, and ``make doc/mdac_units.png`` redraws the
picture below from it with ``layout/snapshot.py``.

MDAC unit array
---------------

.. figure:: mdac_units.png

   mdac_units, 47.8 x 90.6 µm, north up. TopMetal2 is outlined in dark blue,
   TopMetal1 is orange, MIM green and Metal5 grey. The bottom-plate tracks
   (Metal3) and buses (Metal2 and Metal4) are blue, purple and green.

The array holds the 52 cap_cmim units of ``cells/mdac_units.sp`` (4.03 x 4.03
µm, 25.0 fF each) in four active columns of 13 units, at a pitch of 6.6 x 6.1
µm. Columns 1 and 5 belong to side p and columns 2 and 4 to side n, so the
sides interleave as p n n p. A ring of dummy units surrounds them, and a
column of dummies (column 3) stands between the two n columns. Every active
column therefore has a dummy column on one side and a column of the other side
on the other, and xp and xn see the same surroundings. The 53 dummies have
both plates on VSSA, so LVS drops them.

The groups run down the columns as follows (row 1 is the south row):

=======  ====  ====  ====  ====
Row      1 p   2 n   4 n   5 p
=======  ====  ====  ====  ====
13       f     f     f     f
12       a     a     a     a
11       b     b     b     b
10       f     f     f     f
9        f     f     f     f
8        a     b     b     a
7        f     f     f     f
6        b     a     a     b
5        f     f     f     f
4        f     f     f     f
3        b     a     a     b
2        a     b     b     a
1        f     f     f     f
=======  ====  ====  ====  ====

Columns 1 and 5 are mirror images, and so are 2 and 4, which puts every
group's centroid on the vertical axis. Along a column each group's mean row is
7, the middle row, and a, b and f have the same spread about it (a mean square
distance of 14 rows²), so a linear gradient cancels in every group. The n
columns use the p sequence upside down.

The rules would allow a column pitch of 5.6 µm. We use 6.6 µm (1.37 µm between
plates) because the side coupling between plates loads the OTA outputs through
the Cf bottom plates, both to the dummies and to the other side.

Summing nodes
~~~~~~~~~~~~~

Each unit's top plate is its TopMetal1 pad, and a 1.64 µm TopMetal1 strap runs
down each active column. The two xp columns are joined by a TopMetal2 bar over
the south dummy row, and the two xn columns by one over the north dummy row.
Both nodes leave at the north edge on 2 µm TopMetal2 trunks: xp has one over
each of its columns, 6.6 µm from the west and east dummy columns' centres, and
xn has one on the axis. Each summing node is mirror symmetric about the
vertical axis on its own, so it couples equally to two OTA outputs that are
routed as mirror images.

The trunks are 13.2 µm apart, which leaves room for a grounded 2 µm TopMetal2
guard with 2 µm spaces on each side. Where the summing nodes cross the dummy
rows, grounded TopMetal1 and Metal5 lie beneath them. Over rows 2 to 12,
TopMetal2 is free for a grounded shield. Outputs and bottom plates in the core
can then cross the trunks at right angles on Metal5 or lower.

Bottom plates
~~~~~~~~~~~~~

Every unit has the same tap: a Metal5 tab south of its plate with a Via4 1.0
µm off the MIM (rule MIM.i asks for 0.81 µm), then Metal4 back under its own
plate to its group's track. Only the tab and the via lie in the open row gap,
so each unit adds the same coupling to its own top plate. Each active column
has one Metal3 track per group, with a at -2.35 µm from the column's centre, f
on the centre and b at +2.35 µm. The tracks run the full height of the column
and down to six buses under the south dummy row, which reach both side edges
of the cell. The Metal5 plates screen the tracks from the top plates except
across the 0.87 µm row gaps. A track's coupling across those gaps is shared by
its group's units, which is why f, with seven units a column, runs under the
strap and a and b run near the plates' edges.

The buses lie in the order bpf, bpa, bpb, bnb, bna, bnf from north to south.
Each p bus is on the same layer as its n twin, and the two Cf buses are
furthest apart.

Dummies
~~~~~~~

The dummies' plates are joined by Metal5 and their pads by TopMetal1, along
each dummy row and column, and TopVia1 ties the two together beyond the four
corner units. The dummies in the dummy columns have a 1.67 µm pad (the
generator's contact cover of 46 %) rather than the full 3.63 µm, to keep the
summing nodes' coupling to ground down. Their MIM and plate are the same as
every other unit's.

Ports
~~~~~

==========  ===========  =====================================================
Port        Layer        Place
==========  ===========  =====================================================
xp          TopMetal2    two trunks at the north edge, x = 6.6 and 33.0 µm
xn          TopMetal2    one trunk at the north edge, x = 19.8 µm
bpa, bna    Metal2       buses under the south dummy row, edge to edge
bpb, bnb    Metal4       buses under the south dummy row, edge to edge
bpf, bnf    Metal4       buses under the south dummy row, edge to edge
VSSA        TopMetal1    dummy ring and dummy columns, with Metal5 beneath
==========  ===========  =====================================================

Positions are from the centre of the west dummy column. The schematic has no
VSSA port, because the dummies are not in it. The core must tie VSSA to its
ground.

Checks
------

The checks were run with signoff 1.6c on the GDS from ``make layout``, with a
configuration of kind analog that lists this cell alone::

    kind = "analog"
    kit = "ihp-sg13g2"

    [[cell]]
    name = "mdac_units"
    layout = "build/layout/mdac_units.gds"
    schematic = "cells/mdac_units.sp"

The commands were ``signoff run CONFIG --only drc,lvs,pex -j 1`` and
``signoff extract CONFIG mdac_units``. No other check of that configuration
was run.

=====  =======================================================================
Check  Result
=====  =======================================================================
drc    no violation in the kit's KLayout deck (main and maximal rule sets);
       antenna and density rules are not run on this cell
lvs    52 devices and 8 ports match in netgen, with the dummies dropped
area   4332.1 µm² (47.8 x 90.6 µm)
pex    241.7 fF of wiring capacitance, capacitance only
=====  =======================================================================

The extraction gives these capacitances on the summing nodes, in fF. "Own"
groups are bpa, bpb and bpf for xp and bna, bnb and bnf for xn, and "other"
groups are those of the opposite side.

=========================  ======  ======
To                         xp      xn
=========================  ======  ======
ground (VSSA, substrate)   14.72   11.67
own a                      2.96    2.96
own b                      2.96    2.95
own f                      6.60    6.53
other a                    0.14    0.14
other b                    0.14    0.14
other f                    0.38    0.30
the other summing node     7.17    7.17
=========================  ======  ======

The coupling to a node's own bottom plates lies across its units. On xp it
comes to 0.493 fF a unit for a and b and 0.471 fF for f, so the drawn Cs/Cf
is about 0.09 % above the schematic's.

xp carries 3.0 fF more to ground than xn. Most of it comes from xp's
TopMetal2 bar over the south dummy row, which xn has no counterpart for.

The Cf bottom plates carry the most wiring. Of bpf's 46.9 fF, 6.6 fF lies
across Cf to xp. The other 40.3 fF (17.8 fF to ground, 18.7 fF to bpa and
bpb, 3.3 fF to bnf, 0.3 fF to xn and 0.2 fF to bna and bnb) loads the OTA
output while the stage amplifies. ``cells/core12.sp`` estimates 20 fF for that
route, so the settling row must be simulated again on the extracted core.
