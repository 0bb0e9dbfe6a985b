Layout
======

The stage 1-2 core is drawn as one leaf cell, core12, by
``layout/core12.tcl``. The script places the kit's Magic device generators and
draws the straps and wires between them by coordinates. It first draws the
cells that the core places, each as a cell of its own: the unit-capacitor
array of one MDAC (``mdac_units``, placed twice), the MDAC switch cell
(``mdac_sw12``, placed twice) with its reference cell (``mdac_ref12``), the
bootstrapped gate driver (``boot``, placed six times), the common-mode
feedback (``cmfb``), the bias generator (``bias``) and OTA-A (``ota``). Then
it places them in ``core12`` and draws the wiring between them. ``make
layout`` writes one GDS a cell into ``build/layout/``, and ``make
doc/mdac_units.png`` redraws the picture below from ``mdac_units.gds`` with
``layout/snapshot.py``.

Floorplan
---------

The core is drawn to the following floorplan. Stage 1 takes the west half
and stage 2 the east half, as mirror images about OTA-A's axis::

          summing-node channel, TopMetal2 over a Metal5 plane on vssa
   +---------+ +--------+ +------------------+ +--------+ +---------+
   |         | | sw 1   | |      OTA-A       | | sw 2   | |         |
   | units 1 | +--------+ |  pairs a and b   | +--------+ | units 2 |
   |         | | bip    | |                  | | ba2n   | |         |
   |         | | bin    | +------------------+ | ba1p   | |         |
   |         | | ba2p   | |       cmfb       | | ba1n   | |         |
   +---------+ +--------+ +------------------+ +--------+ +---------+
                       channel H0 across the core
   +---------------------------------------------------------------+
   | vbn, vcn capacitors |  BIAS rows, resistors  |  pump capacitors |
   |                     |  reference capacitors  |                  |
   +---------------------------------------------------------------+

Positions below are in µm from OTA-A's axis (x) and from the north edge of
OTA-A, the switch cells and the arrays, which all lie on one line (y). The
arrays span x = ±71.8 to ±119.6 and the switch columns ±48.7 to ±67.8, and
OTA-A stands on the axis, 74.6 µm wide. The arrays stand with north up, so
their summing-node trunks leave their north edges and their bottom-plate
buses run along their south dummy rows. OTA-A has its input quads at its
north end. The CMFB sits on the axis 6 µm below it, with its sense capacitors
toward the OTA outputs.

Each column holds the MDAC switch cell at its north end and three boosters
below it, 0.5 µm apart: bip, bin and ba2p for stage 1, and ba2n, ba1p and
ba1n for stage 2. The column ends 3.8 µm above the CMFB's south edge, so the
CMFB, not the column, sets where H0 begins. ba2p and ba2n each drive a switch
in both columns. Stage 2
uses the same switch cell as stage 1, because its switches have the same
sizes and differ only in their nets (stage 2's inp and outp are both oap).
Its copy and the stage 2 boosters are mirrored about their vertical axes, so
that the bottom plates face their own array and every other side port faces
OTA-A.

BIAS, 295.4 µm wide, lies below everything else and sets the core's width.
Its rows and resistors lie under the CMFB, with their centre 6.5 µm east of
the axis, so that none of its north ports lines up with a line that comes
down into H0 from above. The core is 295.4 x 261.2 µm.

Channels:

=====================  ==========================================================
Channel                Place and use
=====================  ==========================================================
summing nodes          20 µm above the north edge, from array to array
bottom plates          4 µm between each array and its switch column
routing, RC1 and RC2   11 µm between each column and OTA-A, one Metal4 line a net
S1 and S2              7 µm under each switch cell, its 13 south ports (13 slots)
G1                     6 µm under OTA-A, outputs, vcmfb, vcp and booster joins
H0                     34 slots across the core, above BIAS
=====================  ==========================================================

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

Device rows
-----------

The transistor cells are drawn in rows. Every transistor is a generator cell
with its gate contacts on one side only. A row lines its devices up on their
diffusion edge on the gate side, so that their gate pads share one line, and a
tap strip runs along the other side (psd for NMOS, nsd in an n-well for PMOS),
one strip and one well for each run of devices with the same bulk. Large
switches are split into fingers of 2 or 4 µm.

The wiring is on Metal3 tracks, 0.2 µm wide at a 0.45 µm pitch. A row's
source-drain tracks lie over its own devices, and each diffusion stripe meets
its net's track through a Via2. Gates rise on Metal2 to a gate channel beside
the pads, and two rows whose gates face each other share one. Metal4 spines
join a net's tracks in different rows and take ports to the north and south
edges, and a port on a side edge is the end of a Metal3 track. Each track goes,
in the order of its west end, into the lowest slot of its channel where it
fits, unless the script gives it a slot. In a shared gate channel a riser from
one row must not end under a gate pad or gate bar of the other row, so the
script gives the slots by hand wherever the two rows' gates carry different
nets.

Before it writes any GDS, the script checks every pair of different nets in
its own wiring against the Metal1 to TopMetal1 spacing rules and stops at the
first fault. ``build/layout/core12.log`` lists how many slots each channel
uses.

The generator needs the following help on this kit:

* In devices narrower than 1 µm, its source and drain Via1 pads come within
  0.12 µm of the gate pad on Metal2, where rule M2.b asks for 0.21 µm. The
  first booster failed M2.b four times at mup (0.5 µm). Narrow devices are
  therefore generated without diffusion vias, and the script puts Via1 on
  Metal1 stubs beyond the diffusion.
* Its Metal2 pads (the gate pad of 0.2 x 0.29 µm, and the diffusion pads of
  narrow devices) are smaller than the 0.144 µm² of rule M2.d. The wiring
  extends every one of them.
* Magic's ntap type is the tie device and draws nBuLay under its well. Two
  wells 0.7 µm apart then failed NBL.b, so the ties use plain tie diffusion
  (nsd and psd) instead.
* Above the minimum length (0.5 µm and longer were checked), the generator
  ends each stripe's Metal2 only 0.105 µm short of the gate pads. A bar across
  all the pads at the pad line failed M2.b against every inner stripe of the
  first BIAS drawing, so for these devices the bar covers only the pads'
  outer part, and a lone pad under its own track is widened outward only.
* The DRC deck checks Metal2 spacing between shapes of one net as well. A
  riser that ends within 0.21 µm of the facing row's gate bar fails M2.b even
  on the bar's own net, so a net that both rows of a shared gate channel use
  takes a middle slot (vpg in BIAS).
* Magic writes its rppd resistors without EXTBlock (111/0), and signoff's
  LVS then sees no resistor at all. Magic also writes an rppd cell's pSD
  (14/0) only the first time a session writes that cell: BIAS, written first,
  had pSD on all five resistors, and the same cell written again in the same
  session had none, so the core lost its resistors in LVS.
  ``layout/resistor_layers.py`` adds whichever of the two layers is missing,
  0.18 µm around the poly (rules Rppd.b and Rppd.d), to every rppd cell after
  Magic has written the GDS.

MDAC switch cell
----------------

``mdac_ref12`` is ``mdac_ref`` with the stage 1-2 sizes. Its rows run from
north to south as follows.

====  ===========================================  ================================
Row   Devices                                      Placement
====  ===========================================  ================================
R1    xrsp, xrsn (3 fingers of 2 µm)               xp, xn and VCMI north, gates south
R2    xmlsna, xmlsca, then xmlscp (2 x 2 µm),      gates north, facing R1
      xmlsup, xmlspa, xmlspb (well on VPUMP),
      then xmlsdub, xmlsdu
KICK  xmlsin, xmlskn, then xmlsip (2 x 1 µm),      gates north, own gate channel
      xmlskp (well on VDDA)                        under R2's tie strip
R3    decoding NMOS, one column for each gate      gates south
R4    decoding PMOS, under their NMOS              gates north, facing R3
R5    xrpap, xrpan, xrpbp, xrpbn (4 x 2 µm)        gates south
R6    xrnap, xrnan, xrnbp, xrnbn (2 x 2 µm)        gates north, facing R5
====  ===========================================  ================================

The decoding columns hold groups a, b, c and d from west to east, three
columns each, and a PMOS and the NMOS above it always share their gate. Each
reference PMOS stands over the NMOS on the same bottom plate, in the order
bpa, bna, bpb, bnb. The tie strips of KICK and R3 face each other, and so do
those of R4 and R5, which share one well.

R2 and KICK hold the reset-gate level shifter. The pull-down xmlsna and its
cascode xmlsca stand at R2's west end, and R1 is centred on xmlsca's drain, so
that gr runs the same way under xp and xn. The pull-up xmlsup, its cascode
xmlscp and the latch xmlspa and xmlspb share one well on VPUMP, and the clamps
xmlsdub and xmlsdu follow east of it. In R2's track channel VPUMP runs between
u and ub. The kick inverters stand in KICK at the east end with their NMOS
first, so that their VDDA well is 1.8 µm from the VPUMP well, as rule NW.b1
asks for wells on different nets. The kit's KLayout deck does not check NW.b1,
so the script keeps that distance by construction.

The two 4 x 4 µm kick capacitors stand in one column at the east edge, kub
above ku, over the clamps and KICK. Their top plates are u and ub, as in the
schematic. Each top plate leaves west on a TopMetal1 strap to a TopVia1 and
reaches its node's latch spine on Metal5, and the two straps are 1.65 µm
apart. The bottom plates connect through Metal5 tabs with their Via4 1.0 µm
off the MIM, kub's to peb on its west side and ku's to pek on its south side.
peb reaches the inverters on a second spine under the plates, because a spine
beside the column would pass under u's strap.

The extraction gives u 5.0 fF and ub 4.5 fF of wiring capacitance, a fifth of
a kick capacitor, most of it to VPUMP and VSSA. u and ub couple to each other
by 0.74 fF. u couples to peb by 0.27 fF and ub to pek by 0.05 fF, against the
direction of their own kicks. gr carries 5.4 fF.

``mdac_sw12`` is ``mdac_boot`` with the stage 1-2 sizes. It places
``mdac_ref12`` at its north end and the eight bootstrapped switches in one row
below it, in fingers of 4 µm with their gates south toward the boosters. Each
p switch stands beside its n twin (xsap xsan, xsbp xsbn, xsfp xsfn, xfbp
xfbn), so that the tracks of both sides cross the same devices. The bottom
plates leave on Metal3 at the west edge and the signal nets at the east edge,
and the reference cell's south ports run on as spines to the switch cell's
south edge.

The extraction gives xp 2.57 fF and xn 2.52 fF of wiring capacitance. Of
this, 1.83 and 1.94 fF lie to VCMI, 0.45 and 0.31 fF to VSSA and 0.23 and
0.19 fF to the reset gate gr, and 0.06 fF between the two nodes. Neither node
couples to the OTA outputs, the switch gates or the bottom plates inside the
cell. outp carries 4.14 fF and outn 3.31 fF.

Ports of ``mdac_sw12``, positions in µm from its south-west corner:

======================  =========  =====  ===================================
Port                    Layer      Edge   Position
======================  =========  =====  ===================================
xp, xn                  Metal4     north  x = 2.39, 4.41
bna, bnb, bnf           Metal3     west   y = 1.65, 2.10, 2.55
bpa, bpb, bpf           Metal3     west   y = 3.00, 3.45, 3.90
outp, outn, inn, inp    Metal3     east   y = 1.65, 3.00, 4.35, 4.80
vpump, vcmi             Metal3     east   y = 26.24, 30.28
vdda, vssa              Metal4     south  x = 0.63, 1.08
pa, lo, pab, pe, hi     Metal4     south  x = 1.64, 5.41, 6.17, 10.70, 14.47
vrefp, vrefn            Metal4     south  x = 9.94, 15.98
gsp, gsn, gfp, gfn      Metal4     south  x = 2.28, 3.93, 11.33, 13.44
======================  =========  =====  ===================================

``mdac_ref12`` shares its north edge with the switch cell, and its ports
other than those of the switch row lie 0.03 µm further west on its own edges.
Its bottom plates bpa, bna, bpb and bnb leave its south edge at x = 2.88,
6.90, 11.94 and 16.98 µm, where the switch row picks them up.

``mdac_sw12`` is 19.13 x 32.71 µm (625.7 µm²) and ``mdac_ref12`` 19.10 x
26.29 µm (502.1 µm²). Neither has a DRC violation. netgen matches all 54
transistors, 2 MIMs and 27 ports of the switch cell and all 46 transistors,
2 MIMs and 17 ports of the reference cell. The extraction finds 169.6 fF and
119.9 fF of wiring capacitance.

Booster
-------

``boot`` puts its 16 x 16 µm MIM over both of its transistor rows. The NMOS
row lies south with its gates north, and the PMOS row north of it with its
gates south, in the same channel. mchg and mpass share an n-well tied to top,
and mup has its own on VDDA. The MIM's Metal5 plate is the bottom plate (bot),
so the rows keep their wiring on Metal4 and below. The bottom plate connects
through a Metal5 tab south of the plate with its Via4 1.0 µm off the MIM, and
the top plate through a TopMetal1 strap north to a TopVia1 beyond the plate.

The extraction gives top 9.1 fF of wiring capacitance, 2.4 % of the boot
capacitor, and g 7.5 fF. Every port is a Metal3 track end on the east edge,
toward the routing channel beside OTA-A:

====  ========================================
Port  y from the south edge (µm)
====  ========================================
in    6.85
vssa  7.75
ckb   8.42
ck    8.87
vdda  10.89
g     11.79
====  ========================================

The cell is 17.2 x 19.55 µm (336.3 µm²), the MIM's plate wide. It has no DRC
violation, netgen matches its 9 transistors, its MIM and its 6 ports, and the
extraction finds 34.6 fF of wiring capacitance.

CMFB
----

``cmfb`` (k = 1) holds its twelve transmission gates in columns, each NMOS
south of its PMOS with their gates facing. The p side is west and the n side
east, as mirror images. The NMOS clocks (p1, p2) take the two slots nearest the
NMOS, and the PMOS clocks (p1b, p2b) the two nearest the PMOS.

The six MIMs lie in three rows over the transistors: set 1 (c1p and c1n,
5.7 µm) to the south, set 2 in the middle, and the sense pair (ccp and ccn,
8 µm) to the north, toward the OTA outputs. Each row's bottom plates (b1, b2,
vcmfb) are joined across the axis on Metal5, with their Via4 on or near the
axis. The top plates leave to the west (p) and east (n) on TopMetal1, to
TopVia1 and Metal4 spines beside the plates.

The extraction gives outp 9.84 fF and outn 10.32 fF of wiring capacitance,
vcmfb 13.0 fF, b1 15.0 fF and b2 12.9 fF.

==================  ======  =====  ==============================
Port                Layer   Edge   x from the west edge (µm)
==================  ======  =====  ==============================
outp, vcmfb, outn   Metal4  north  1.45, 13.65, 25.85
vdda, vssa          Metal4  south  2.74, 3.24
p1, p2              Metal4  south  4.25, 5.96
vcm, vbp            Metal4  south  9.93, 10.53
p2b, p1b            Metal4  south  21.34, 23.05
==================  ======  =====  ==============================

The cell is 27.3 x 23.8 µm (649.7 µm²). It has no DRC violation, netgen
matches its 24 transistors, 6 MIMs and 11 ports, and the extraction finds
88.1 fF of wiring capacitance.

OTA-A
-----

``ota`` is ``cells/ota.sp`` at k = 1 with every parameter at its default. It
is drawn symmetric about its vertical axis, which is the cell's x = 0. Each
device that the schematic makes wider than a few µm is split into halves
placed as mirror images, so that every net is symmetric about the axis on its
own. The finger width, length and count of each device come from one table at
the top of ``draw_ota``, and the rows take their halves from it, so a change
of size in the schematic is made there once.

====  ================================================  ============================
Row   Devices, west to east                             Placement
====  ================================================  ============================
IA    dummy, xina1, xina2 | xina2, xina1, dummy         gates north, toward the
                                                        summing-node channel
IB    dummy, xinb1, xinb2 | xinb2, xinb1, dummy         gates north, channel between
                                                        IA's tie strip and IB
ST    xtail, xswb, xswa | xswa, xswb, xtail             gates north
C     xinvan, xcla1, xclb1, xgan1, xgbn1, xbkb1,        gates north
      xbka1, then cascodes b1 a2 a1 b2 | b2 a1 a2 b1,
      then xbka2 to xinvbn as the mirror image
PC    P cascode quarters n p n p | p n p n              gates south, tie strip 1.6 µm
                                                        from C's
PL    xinvap, xbta1, xbtb1, xbsb, xbsa, xldn, xldp |    gates north
      the mirror image, ending in xbtb2, xbta2, xinvbp
====  ================================================  ============================

Each input quad therefore has both devices' centroids on the axis. Its halves
have 5 fingers each, and a dummy of one finger of the same size stands at each
end, 0.7 µm from the quad, because the generator cannot share diffusion
between two devices. A Metal2 plate ties each dummy's gate to its stripes on
vssa, so the dummies need no gate track. The N and P cascodes alternate
between the two outputs, and each output's track runs the full width of its
row, as do the tracks of da1, da2, db1, db2, yp and yn. Without that, the net
of the outer halves carried about 20 fF more than its twin. The boosters,
select inverters, clamps and booster sinks of side 1 stand at the west end of
their rows and those of side 2 at the east end, except that the select
inverters are pair a's west and pair b's east. xbka and xbkb keep the
schematic's single wide finger.

The extraction gives these wiring capacitances:

=========================  ================
Nets                       Wiring (fF)
=========================  ================
inpa, inna (x1n, x1p)      11.94, 9.99
inpb, innb (x2n, x2p)      20.41, 17.92
outp, outn                 139.15, 146.19
da1, da2                   64.55, 60.35
db1, db2                   66.59, 58.12
yp, yn                     135.93, 151.47
=========================  ================

No input gate couples to either output inside the cell. inpa and inna couple
to each other by 1.57 fF and inpb and innb by 5.59 fF. The stage 2 inputs
reach their gates on Metal4 spines beside IA, each between two grounded
spines. The outer halves of each quad lie next to the dummies, so inpa and inpb
carry about 2 fF more to vssa than their twins. The remaining differences
between the output nets come from the stripes that lie under each track.

Ports, x from the axis in µm. Each port has a twin spine at -x unless its
side is given:

=====================================  =====  ============================
Port                                   Edge   x
=====================================  =====  ============================
inna, inpa, innb, inpb                 north  2.26, 8.54, 14.40, 16.20
vssa                                   north  13.50, 15.30, 17.10
vcp                                    south  0 (one spine)
vcmfb, outp, outn                      south  0.90, 6.00, 14.40
vcn, vbn, vdda                         south  16.21, 20.46, 31.00
gca1, gcb1, boostb1, boosta1 (west)    south  -25.87, -23.85, -22.34, -19.96
boosta2, boostb2, gcb2, gca2 (east)    south  19.96, 22.34, 23.85, 25.87
sela (west), selb (east)               south  -32.26, 32.26
=====================================  =====  ============================

All ports are Metal4. Each booster output and the cascode gate it drives are
separate ports, as in the schematic, and their pairs nest (gca1 around gcb1,
boostb1 and boosta1), so that the parent can join the inner pair just below
the cell and the outer pair below that.

The cell is 74.6 x 73.3 µm (5468.2 µm²). It has no DRC violation, netgen
matches its 37 devices and 22 ports, and the extraction finds 960.0 fF of
wiring capacitance.

BIAS
----

``bias`` is ``cells/bias.sp`` as it stands. Its transistors and resistors form
a block of about 91 x 57 µm in the middle of the cell, and its MIM capacitors stand
around the block in two tiers. The transistor rows run from north to south as
follows.

====  =========================================  ==================================
Row   Devices                                    Placement
====  =========================================  ==================================
P1    xcns, xcnr, xcnp, xfbp, then xpap and       gates south, vpump well apart
      xpbp in their own well on vpump
P2    xmirp, xsrcp, xsrcp, xmirp (each half of   gates north, facing P1
      its device), xcmip, xcpd
P3    xbfd, xbfm, xbfm, xbfd (halves), xcnd,     gates south, tie strip 1.6 µm
      xcpp, xbpc, xbpl, xckp, xckbp, xsup        from P2's
N1    xbfi, xbfo, xbfo, xbfi (halves), xbft,     gates north, each input half
      xckn, xckbn, xpan, xpbn, xpre              under its load half
N2    xdeg (first half), xref, xdeg (second      gates south, tie strip 1.0 µm
      half)                                      from N1's
N3    xcpg, xcpn, xsdn, xskick, xbpn, xpbk,      gates north
      xcmin, xfbf, xfbr, xpbf
====  =========================================  ==================================

P1 and P2 share one gate channel, in which the mirror gate vpg takes the middle
slot. Every other row has a gate channel of its own. The constant-gm pair
(xmirp and xsrcp) and the vcn buffer's input pair and mirror are drawn as
halves in the order A B B A, so that their centroids coincide. Where the
schematic gives a wide device one finger, the drawing splits it into fingers
of 2 to 5 µm (xfbp, xcpd, xcpp, xbpc, xbpl, and the clock drivers and pump
switches). netgen compares the total width, so LVS still matches, but the
extracted junctions differ slightly from what the kit computes for the
schematic.

The five rppd resistors are vertical bars east of the rows, at a pitch of
2 µm, with their north heads on one line. xrfb (98.6 µm) is two bars of
49.3 µm in series, joined on Metal1 at their north heads. Each other head
rises on Metal2 to its net's track in the nearest row.

The capacitors stand as follows. Every top plate leaves on a TopMetal1 strap to
a TopVia1 beyond its Metal5 plate, and from there reaches a spine of its net
on Metal5, or on Metal4 where it passes under a neighbouring capacitor.

====================  ========================================  ==================
Place                 Capacitors, from west to east             Top plate reaches
====================  ========================================  ==================
west of the block     xcbn (vbn), xccn1 (vcn)                   the block's west edge
below the west tier   xccn2 (vcn), joined to xccn1 on           xccn1
                      TopMetal1
below the block       xccmi (vcmi), xccp (vcp), xcbp (vbp)      their spines, from
                                                                below
east of the block     xcpbd (vpb), xcpump (vpump)               spines east of the
                                                                resistors
below the east tier   xcpa (pa, bottom ckd), xcpb (pb,          spines east of the
                      bottom ckbd)                              resistors
====================  ========================================  ==================

The vssa bottom plates are joined on Metal5 and tie to the block's vssa spines
at its west edge and east of the resistors. The pump's flying capacitors sit
at the east end, away from the quiet references, and their clocked bottom
plates are apart from every other plate.

Ports, positions in µm from the cell's south-west corner:

=================================  =========  =====  ==============================
Port                               Layer      Edge   x
=================================  =========  =====  ==============================
vdda, vssa                         Metal4     north  102.60, 103.05
vbn, vcn, vcnbuf                   Metal4     north  114.37, 118.93, 126.97
vcp, vbp, vcmi, vpump              Metal4     north  145.68, 153.51, 159.40, 168.30
ck, ckb                            Metal4     north  155.11, 157.13
=================================  =========  =====  ==============================

The cell is 295.4 x 121.6 µm (35931.0 µm²), of which the MIM takes 18696 µm².
It has no DRC violation, and netgen matches its 54 devices and 11 ports (40
transistors, 5 resistors with xrfb's two bars merged in series, and 9
capacitors with xccn1 and xccn2 merged in parallel). The extraction finds
875.9 fF of wiring capacitance. The largest shares are on vssa (445 fF),
vdda (186 fF), vbn (136 fF) and vpg (122 fF). vbn carries its 1.8 pF capacitor, but vpg, the
constant-gm loop's PMOS gate, has no capacitor of its own, so the start-up
bench should be run on the extracted cell.

Core
----

``core12`` places the cells by the floorplan above and draws every net between
them. Apart from the summing nodes, the wiring is the row cells' kind: Metal3
tracks of 0.2 µm at a 0.45 µm pitch in the channels, Metal4 lines between
channels, and Metal3 stubs from the side ports of the switch cells and
boosters to the lines of the routing channels. Cell ports on a north or south
edge run straight into their channel on Metal4.

Summing nodes
~~~~~~~~~~~~~

Each array's xp trunk nearer OTA-A and its xn trunk continue on TopMetal2 to a
line each, xp's 5 µm and xn's 13 µm above the north edge, so that neither
trunk crosses the other node's line. The other xp trunk ends at the array.
A Metal5 plane on vssa lies under the whole channel and joins the arrays'
north dummy rows, and TopMetal2 guards on vssa run between the two lines and
above them, each tied down to the plane at three points. Every drop to a
Metal4 port (a switch cell's xp or xn, an OTA-A input) goes down on TopMetal1
through a hole in the plane, with a Metal4 jog where two ports lie closer than
the TopMetal1 spacing allows. Stage 1 uses OTA-A's west input spines and
stage 2 its east ones, so the two stages' lines do not overlap. No output,
booster gate or bottom plate crosses the channel. The plane also ties OTA-A's
north vssa spines and the routing channels' vssa lines together.

Other nets
~~~~~~~~~~

The bottom plates leave the switch cell on Metal3 stubs to six Metal4 lines in
the bottom-plate channel, which run south and meet the ends of the array's
buses on Metal3 stubs. The routing channels hold one Metal4 line for each of
the following nets:

======  ==========================================================================
Stage   Nets
======  ==========================================================================
1       gip gin vinp vinn p1 p1b p2 p2b l1 h1 p1e vrefp vrefn vcmi vpump ga2p
        ga2n vdda vssa oan oap
2       ga1p ga1n p1 p1b p2 p2b l2 h2 p2e vrefp vrefn vcmi vpump ga2p ga2n vdda
        vssa oan oap
======  ==========================================================================

The switch cell's south ports turn into them through S1 or S2. The OTA
outputs reach both columns and the CMFB along G1, where each booster output
also meets its cascode gate (the inner pairs gcb1 and gcb2 on the upper
slots). vcp leaves OTA-A on the axis and turns west along G1, and vcn, vbn,
vdda, sela and selb come straight down beside the CMFB. Every other net that
passes between the columns, the CMFB and BIAS, including ga2p and ga2n on
their way across the core, runs in H0.

Ports
~~~~~

The 29 ports are labelled on Metal3 at the west end of their tracks in H0,
and oap and oan on theirs in G1, inside the core. They are not yet at the
core's edge. The H0 labels lie 103.7 to 110.0 µm below the north edge and the
G1 labels 74.4 and 75.3 µm below it, at these distances from the axis in µm:

==============================================  ====  =========================
Ports                                           Rows  x
==============================================  ====  =========================
oap, oan                                        G1    -39.3, -39.7
vinp, vinn, p1, p1b, p2, p2b                    H0    -47.5 to -45.1
vrefp, vrefn, l1, h1, p1e, vcmi, vpump          H0    -44.8 to -42.0
vdda, vssa                                      H0    -40.6, -40.2
vbn, vcn, vcp, sela                             H0    -32.5 to -15.4
vcm, vbp                                        H0    -3.9, -3.2
selb                                            H0    32.0
h2, l2, p2e, ga1p, ga1n                         H0    43.5 to 48.0
==============================================  ====  =========================

Results
~~~~~~~

The core is 295.4 x 261.2 µm (77145.2 µm²). It has no DRC violation. netgen
matches its 397 devices and 29 ports against ``cells/core12.sp`` without the
estimated wire loads (see Checks). The extraction finds 3920.8 fF of wiring
capacitance.

The extraction puts no capacitance at all between either stage 1 summing
node and oap, oan, ga1p, ga1n or any of stage 2's bottom plates, so the
difference of x1p's coupling to the two outputs is below what Magic reports
and inside the 0.015 fF that the memory row allows. x1p couples to x1n by
9.60 fF (7.17 fF of it inside the array), x1p to x2p by 0.11 fF and x1n to x2n
by 0.06 fF.

Each net's wiring capacitance, all that the extraction puts on it inside and
between the cells, against the estimate that ``cells/core12.sp`` still
carries, in fF:

================  ================  ==========
Net               Extracted         Estimate
================  ================  ==========
x1p, x1n          62.4, 69.2        20
x2p, x2n          69.6, 76.3        20
oap, oan          209.2, 238.3      20
vinp, vinn        36.8, 42.0        10
vrefp, vrefn      129.6, 111.5      20
gip, gin          20.9, 26.9        4
ga1p, ga1n        27.9, 28.6        4
ga2p, ga2n        114.2, 114.7      4
b1pa, b1pb, b1pf  64.7, 71.9, 72.8  10, 10, 20
b1na, b1nb, b1nf  66.8, 74.8, 74.3  10, 10, 20
b2pa to b2nf      as stage 1        as stage 1
p1, p1b           103.0, 128.5      35
p2, p2b           114.2, 113.2      20
p1e, p2e          39.8, 39.4        5
sela, selb        17.1, 16.1        5
================  ================  ==========

The drawn loads are several times the estimates. ga2p and ga2n, which cross
the core through H0 from one column to the other, carry about 114 fF each
against a boot capacitor of about 385 fF, and the OTA outputs carry 209 and
238 fF. oan carries 29 fF more than oap. x1n carries 6.8 fF more than x1p,
most of it to vssa (40.3 against 33.5 fF), and its trunk and line are the
longer ones. The settling, memory and converter
rows have not been run on the extracted core, and they must be before its
figures are claimed.

Open
~~~~

* The ports lie inside the core, not at its edge.
* Supplies run on the same 0.2 µm tracks as signals. The extraction is
  capacitance only, so their resistance is in no figure yet.
* ga2p and ga2n are long. A route along G1, south of OTA-A, would be shorter
  than the one through H0.
* ``signoff/mosaic_pipe.toml`` still simulates the schematic of core12 with
  its estimated wire loads. ``signoff/core12.toml`` checks the drawn core in
  CI: DRC, LVS against ``cells/core12.sp`` less its estimated wire loads
  (``make layout`` writes that netlist to ``build/lvs/core12.sp``), the
  extraction, and the summing nodes' differential coupling
  (``scripts/coupling.py``, at most 0.015 fF). Its layout fault exchanges
  stage 1's summing-node drops at OTA-A's inputs, which LVS must catch.

Checks
------

Every cell was checked alone, with signoff 1.6c on the GDS from ``make
layout`` and a scratch configuration of kind analog that lists that one cell,
for example::

    kind = "analog"
    kit = "ihp-sg13g2"

    [[cell]]
    name = "mdac_units"
    layout = "build/layout/mdac_units.gds"
    schematic = "cells/mdac_units.sp"

The unit array, the booster, the CMFB, BIAS and OTA-A are checked against
their own schematics. ``mdac_ref12`` and ``mdac_sw12`` are checked against a scratch
wrapper that places ``mdac_ref`` or ``mdac_boot`` with the stage 1-2 sizes of
``cells/core12.sp`` (only wrs differs from the defaults)::

    .include ../../cells/mdac_ref.sp
    .include ../../cells/mdac_boot.sp
    .subckt mdac_sw12 inp inn xp xn outp outn gsp gsn gfp gfn pa pab pe hi lo
    + bpa bpb bpf bna bnb bnf vrefp vrefn vcmi vpump vdda vssa
    xsw inp inn xp xn outp outn gsp gsn gfp gfn pa pab pe hi lo bpa bpb bpf bna bnb bnf vrefp vrefn vcmi vpump vdda vssa
    + mdac_boot wsa=4u wsf=8u wfb=8u wrn=4u wrp=8u wrs=6u
    .ends mdac_sw12

The wrapper for ``mdac_ref12`` leaves bpf and bnf out of its ports, because no
device in ``mdac_ref`` touches them. ``core12`` is checked against a scratch
copy of ``cells/core12.sp`` with ``.include`` lines for the cells it places
and without its estimated wire loads, because the lvs check refuses a
schematic that holds ideal elements. The commands were ``signoff run CONFIG
--only drc,lvs,pex -j 1`` and ``signoff extract CONFIG CELL``. No other check
of these configurations was run. DRC here means the kit's KLayout deck, main
and maximal rule sets, without antenna and density rules, which signoff does
not run on these cells.

Unit array
~~~~~~~~~~

=====  =======================================================================
Check  Result
=====  =======================================================================
drc    no violation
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
