Layout
======

The stage 1-2 core will be drawn as one leaf cell, core12, by
``layout/core12.tcl``. The script places the kit's Magic device generators and
draws the straps and wires between them by coordinates. So far it draws the
cells that the core will place, each as a cell of its own: the unit-capacitor
array of one MDAC (``mdac_units``, placed twice), the MDAC switch cell
(``mdac_sw12``, placed twice) with its reference cell (``mdac_ref12``), the
bootstrapped gate driver (``boot``, placed six times), the common-mode
feedback (``cmfb``), the bias generator (``bias``) and OTA-A (``ota``).
``make layout`` writes one GDS a cell into ``build/layout/``, and ``make
doc/mdac_units.png`` redraws the picture below from ``mdac_units.gds`` with
``layout/snapshot.py``.

Floorplan
---------

The cells are shaped for the following floorplan of the core. Stage 1 takes
the west half and stage 2 the east half, as mirror images about the core's
vertical axis::

          summing-node channel, TopMetal2 in a grounded shield
   +---------+ +--------+ +------------------+ +--------+ +---------+
   |         | | sw 1   | |      OTA-A       | | sw 2   | |         |
   | units 1 | +--------+ |  pairs a and b   | +--------+ | units 2 |
   |         | | bip    | +------------------+ | ba2n   | |         |
   |         | | bin    | |       cmfb       | | ba1p   | |         |
   |         | | ba2p   | | bias, decoupling | | ba1n   | |         |
   +---------+ +--------+ +------------------+ +--------+ +---------+
          controls, references and supplies from the pipeline

The unit arrays stand at the west and east ends with north up, so their
summing-node trunks leave their north edges and their bottom-plate buses run
along their south dummy rows. OTA-A stands on the axis, symmetric about it,
with its input quads at its north end. The CMFB sits on the axis south of it,
with its sense capacitors toward the OTA outputs, and BIAS lies south of the
CMFB with its decoupling capacitors beside it.

Between each array and OTA-A is a column with the MDAC switch cell at its
north end and three boosters stacked below it: bip, bin and ba2p for stage 1,
and ba2n, ba1p and ba1n for stage 2. ba2p and ba2n each drive a switch in both
columns, so each has one route across the core south of OTA-A, one in each
direction. Stage 2 uses the same switch cell as stage 1, because its switches
have the same sizes and differ only in their nets (stage 2's inp and outp are
both oap). Its copy is mirrored about its vertical axis, so that its bottom
plates face its own array.

The summing nodes run from the array trunks along the north edge of the core,
over the switch cells, and drop into OTA-A's input quads. The reset drains of
the switch cells (xp and xn) lie under that channel and take via stacks up to
it. The OTA outputs, the booster gates and stage 2's bottom plates all stay
south of the channel, so they do not cross stage 1's summing nodes at all.
The shield itself is the core's and is not part of any cell here.

Each switch cell's bottom plates leave the edge that faces its array (west in
stage 1) and run south in a channel between the array and the column to the
array's bus row. The column's other side, toward OTA-A, holds a vertical routing
channel. It carries the boosters' ports, the OTA outputs to the switch cell,
and the switch cell's south ports (gates, controls, references and supplies).
The controls arrive from the pipeline at the core's south edge. The switch
cell and three boosters take 88.8 µm of height against the array's 90.6 µm,
and the channel that takes the switch cell's 13 south ports out from under it
needs about 6 µm more, so each column will end about 4 µm below its array.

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
  LVS then sees no resistor at all. ``layout/extblock.py`` adds the block,
  0.18 µm around the poly (rule Rppd.d), to every rppd cell after Magic has
  written the GDS.

MDAC switch cell
----------------

``mdac_ref12`` is ``mdac_ref`` with the stage 1-2 sizes. Its rows run from
north to south as follows.

====  ===========================================  ================================
Row   Devices                                      Placement
====  ===========================================  ================================
R1    xrsp, xrsn (3 fingers of 2 µm)               xp, xn and VCMI north, gates south
R2    xmlspa, xmlspb (well on VPUMP), xmlsip,      gates north, facing R1
      xmlsin, xmlsnb, xmlscb, xmlsca, xmlsna
R3    decoding NMOS, one column for each gate      gates south
R4    decoding PMOS, under their NMOS              gates north, facing R3
R5    xrpap, xrpan, xrpbp, xrpbn (4 x 2 µm)        gates south
R6    xrnap, xrnan, xrnbp, xrnbn (2 x 2 µm)        gates north, facing R5
====  ===========================================  ================================

The decoding columns hold groups a, b, c and d from west to east, three
columns each, and a PMOS and the NMOS above it always share their gate. Each
reference PMOS stands over the NMOS on the same bottom plate, in the order
bpa, bna, bpb, bnb. R1 is centred on the level shifter's gr input (xmlspb), so
that gr runs the same way under xp and xn. The tie strips of R2 and R3 face
each other, and so do those of R4 and R5, which share one well.

``mdac_sw12`` is ``mdac_boot`` with the stage 1-2 sizes. It places
``mdac_ref12`` at its north end and the eight bootstrapped switches in one row
below it, in fingers of 4 µm with their gates south toward the boosters. Each
p switch stands beside its n twin (xsap xsan, xsbp xsbn, xsfp xsfn, xfbp
xfbn), so that the tracks of both sides cross the same devices. The bottom
plates leave on Metal3 at the west edge and the signal nets at the east edge,
and the reference cell's south ports run on as spines to the switch cell's
south edge.

The extraction gives xp 2.57 fF and xn 2.51 fF of wiring capacitance. Of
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
vpump, vcmi             Metal3     east   y = 23.68, 27.72
vdda, vssa              Metal4     south  x = 0.63, 1.08
pa, lo, pab, pe, hi     Metal4     south  x = 1.64, 5.41, 6.17, 10.70, 14.47
vrefp, vrefn            Metal4     south  x = 9.94, 15.98
gsp, gsn, gfp, gfn      Metal4     south  x = 2.28, 3.93, 11.33, 13.44
======================  =========  =====  ===================================

``mdac_ref12`` shares its north edge with the switch cell, and its ports
other than those of the switch row lie 0.03 µm further west on its own edges.
Its bottom plates bpa, bna, bpb and bnb leave its south edge at x = 2.88,
6.90, 11.94 and 16.98 µm, where the switch row picks them up.

``mdac_sw12`` is 19.13 x 30.15 µm (576.8 µm²) and ``mdac_ref12`` 19.10 x
23.73 µm (453.2 µm²). Neither has a DRC violation. netgen matches all 50
transistors and 27 ports of the switch cell and all 42 transistors and 17
ports of the reference cell. The extraction finds 157.6 fF and 107.9 fF of
wiring capacitance.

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

The extraction gives these wiring capacitances, in fF:

=========================  ======  ======
Net                        1, p    2, n
=========================  ======  ======
inpa, inna (x1n, x1p)      11.94    9.99
inpb, innb (x2n, x2p)      20.41   17.92
outp, outn                139.15  146.19
da1, da2                   64.55   60.35
db1, db2                   66.59   58.12
yp, yn                    135.93  151.47
=========================  ======  ======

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
plates are apart from every other plate. The clock inputs ck and ckb run south
on Metal4 under the capacitors of the lower tier, which screen them with
their vssa plates.

Ports, positions in µm from the cell's south-west corner:

=================================  =========  =====  ==============================
Port                               Layer      Edge   x
=================================  =========  =====  ==============================
vdda, vssa                         Metal4     north  102.60, 103.05
vbn, vcn, vcnbuf                   Metal4     north  114.37, 118.93, 126.97
vcp, vbp, vcmi, vpump              Metal4     north  145.68, 153.51, 159.40, 168.30
ck, ckb                            Metal4     south  155.11, 157.13
=================================  =========  =====  ==============================

The cell is 295.4 x 122.1 µm (36078.7 µm²), of which the MIM takes 18696 µm².
It has no DRC violation, and netgen matches its 54 devices and 11 ports (40
transistors, 5 resistors with xrfb's two bars merged in series, and 9
capacitors with xccn1 and xccn2 merged in parallel). The extraction finds
887.8 fF of wiring capacitance. The largest shares are on vssa (454 fF), vdda (186 fF), vbn
(136 fF) and vpg (122 fF). vbn carries its 1.8 pF capacitor, but vpg, the
constant-gm loop's PMOS gate, has no capacitor of its own, so the start-up
bench should be run on the extracted cell.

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
device in ``mdac_ref`` touches them. The commands were ``signoff run CONFIG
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
