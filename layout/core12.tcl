# Stage 1-2 core from the kit's Magic device generators; so far its MDAC unit array (make layout)

set out build/layout

# Unit pitch and the array's columns and rows. The rules allow a 5.6 um column
# pitch. We use 6.6 um (1.37 um between plates) because the plates' side
# coupling to the dummies and to the other side loads the OTA outputs through Cf.
set px 6.6
set py 6.1
set columns 7
set rows 15

# Columns 0 and 6 and rows 0 and 14 are the dummy ring. Column 3 is a dummy
# column too, so that every active column has a dummy on one side and a column
# of the other side on the other, and xp and xn see the same surroundings.
#
# Groups down each active column, row 1 (south) to row 13 (north). Every
# group's mean row is 7, the array's centre, and a, b and f have the same
# spread about it.
#
#   column  1  2  3  4  5
#   side    p  n  -  n  p
#   row 13  f  f  -  f  f
#   row 12  a  a  -  a  a
#   row 11  b  b  -  b  b
#   row 10  f  f  -  f  f
#   row  9  f  f  -  f  f
#   row  8  a  b  -  b  a
#   row  7  f  f  -  f  f
#   row  6  b  a  -  a  b
#   row  5  f  f  -  f  f
#   row  4  f  f  -  f  f
#   row  3  b  a  -  a  b
#   row  2  a  b  -  b  a
#   row  1  f  f  -  f  f
set sequence(p) fabffbfaffabf
set sequence(n) [string reverse $sequence(p)]
set side {1 p 2 n 4 n 5 p}

# Bottom-plate tracks under each active column, by offset from its centre.
# Each track couples to the column's strap across the row gaps, and a group's
# units share that coupling, so a and b (3 units a column) run near the plate
# edge and f (7 units) under the strap. a and b lie the same way round in
# every column, so that they see the same neighbours.
set tracks {a -2.35 f 0 b 2.35}

# bottom-plate taps, on the side of each active column that faces a dummy column
set tap_offset {1 -2.1 2 2.1 4 -2.1 5 2.1}

# Bottom-plate buses under the south dummy row. Each p bus is on the layer of
# its n twin, the layers alternate where they can, and the two Cf buses lie
# furthest apart because they load the OTA outputs.
set buses {pf {2.375 m4 via3} pa {1.425 m2 via2} pb {0.475 m4 via3} nb {-0.475 m4 via3} na {-1.425 m2 via2} nf {-2.375 m4 via3}}

# unit geometry from the generator: MIM 4.03, Metal5 plate 5.23, TopMetal1 pad 3.63
set mim 2.015
set plate 2.615
set pad 1.815

# Dummies in the dummy columns get a 1.67 um pad (46% contact cover), to keep
# the summing nodes' coupling to ground down. The pad does not touch the MIM
# or the plate, which set the units' matching.
set small_pad 0.835

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc pin {name layer x y index} {
    box values ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
    select area label
    port make $index
    select clear
}

proc draw_units {} {
    global out px py columns rows sequence side tracks tap_offset buses mim plate pad small_pad

    set unit [magic::gencell_makecell sg13g2::cap_cmim w 4.03 l 4.03 doports 0]
    set column_dummy [magic::gencell_makecell sg13g2::cap_cmim w 4.03 l 4.03 doports 0 ccov 46]
    load mdac_units -force
    set east [expr {($columns - 1) * $px}]
    set north [expr {($rows - 1) * $py}]
    set middle [expr {$east / 2.0}]
    set top_row [expr {($rows - 2) * $py}]
    set ytop [expr {$north + $plate}]

    # units
    for {set i 0} {$i < $columns} {incr i} {
        for {set j 0} {$j < $rows} {incr j} {
            set x [expr {$i * $px}]
            set y [expr {$j * $py}]
            box values 0 0 0 0
            if {$j == 0 || $j == $rows - 1} {
                getcell $unit child 0 0 parent ${x}um ${y}um
                identify dummy_${i}_$j
                continue
            }
            if {![dict exists $side $i]} {
                getcell $column_dummy child 0 0 parent ${x}um ${y}um
                identify dummy_${i}_$j
                continue
            }
            getcell $unit child 0 0 parent ${x}um ${y}um
            set s [dict get $side $i]
            set group [string index $sequence($s) [expr {$j - 1}]]
            set count($s$group) [expr {[info exists count($s$group)] ? $count($s$group) + 1 : 1}]
            identify u$s$group$count($s$group)

            # Bottom-plate tap, the same for every unit: a Metal5 tab south of
            # the plate with a via 1.0 um off the MIM (MIM.i asks 0.81), then
            # Metal4 back under the plate to the group's track. Only the tab
            # and via sit in the open gap, so every unit adds the same coupling
            # to its own top plate.
            set xtrack [expr {$x + [dict get $tracks $group]}]
            set xt [expr {$x + [dict get $tap_offset $i]}]
            set yv [expr {$y - $mim - 1.0}]
            set ys [expr {$y - $plate + 0.2}]
            rect m5 [expr {$xt - 0.15}] [expr {$yv - 0.15}] [expr {$xt + 0.15}] [expr {$y - $plate}]
            rect via4 [expr {$xt - 0.1}] [expr {$yv - 0.1}] [expr {$xt + 0.1}] [expr {$yv + 0.1}]
            rect m4 [expr {$xt - 0.15}] [expr {$yv - 0.15}] [expr {$xt + 0.15}] [expr {$ys + 0.13}]
            rect m4 [expr {min($xt, $xtrack) - 0.15}] [expr {$ys - 0.13}] [expr {max($xt, $xtrack) + 0.15}] [expr {$ys + 0.13}]
            rect via3 [expr {$xtrack - 0.1}] [expr {$ys - 0.1}] [expr {$xtrack + 0.1}] [expr {$ys + 0.1}]
        }
    }

    # Metal3 tracks, all the length of the column, down to their buses
    set track_top [expr {$top_row - $plate + 0.2 + 0.15}]
    foreach {i s} $side {
        set x [expr {$i * $px}]
        foreach {group offset} $tracks {
            set xt [expr {$x + $offset}]
            lassign [dict get $buses $s$group] yb layer via
            rect m3 [expr {$xt - 0.12}] [expr {$yb - 0.15}] [expr {$xt + 0.12}] $track_top
            rect $via [expr {$xt - 0.1}] [expr {$yb - 0.1}] [expr {$xt + 0.1}] [expr {$yb + 0.1}]
        }
    }

    # buses, edge to edge
    set west_edge -4.1
    set east_edge [expr {$east + 4.1}]
    dict for {name bus} $buses {
        lassign $bus yb layer
        rect $layer $west_edge [expr {$yb - 0.15}] $east_edge [expr {$yb + 0.15}]
    }

    # column straps on TopMetal1
    foreach {i s} $side {
        set x [expr {$i * $px}]
        rect m6 [expr {$x - 0.82}] $py [expr {$x + 0.82}] $top_row
    }

    # xp: its two columns joined over the south dummy row, a trunk north from each
    set xp_west $px
    set xp_east [expr {5 * $px}]
    set xn_west [expr {2 * $px}]
    set xn_east [expr {4 * $px}]
    foreach x [list $xp_west $xp_east] {
        rect via6 [expr {$x - 0.95}] [expr {$py - 0.95}] [expr {$x + 0.95}] [expr {$py + 0.95}]
        rect m7 [expr {$x - 1.0}] -1.0 [expr {$x + 1.0}] [expr {$py + 1.0}]
        rect via6 [expr {$x - 0.95}] [expr {$top_row - 0.95}] [expr {$x + 0.95}] [expr {$top_row + 0.95}]
        rect m7 [expr {$x - 1.0}] [expr {$top_row - 1.0}] [expr {$x + 1.0}] $ytop
    }
    rect m7 [expr {$xp_west - 1.0}] -1.0 [expr {$xp_east + 1.0}] 1.0

    # xn: its two columns joined over the north dummy row, one trunk north from the middle
    foreach x [list $xn_west $xn_east] {
        rect via6 [expr {$x - 0.95}] [expr {$top_row - 0.95}] [expr {$x + 0.95}] [expr {$top_row + 0.95}]
        rect m7 [expr {$x - 1.0}] [expr {$top_row - 1.0}] [expr {$x + 1.0}] [expr {$north + 1.0}]
    }
    rect m7 [expr {$xn_west - 1.0}] [expr {$north - 1.0}] [expr {$xn_east + 1.0}] [expr {$north + 1.0}]
    rect m7 [expr {$middle - 1.0}] [expr {$north - 1.0}] [expr {$middle + 1.0}] $ytop

    # Dummies: plates and pads joined into one ground, tied together at the
    # corners. Each TopVia1 keeps the 1.17 um that Magic's rules ask from the
    # corner dummy's MIM contact.
    foreach i {0 3 6} {
        set x [expr {$i * $px}]
        rect m5 [expr {$x - $plate}] 0 [expr {$x + $plate}] $north
        rect m6 [expr {$x - $small_pad}] 0 [expr {$x + $small_pad}] $north
    }
    foreach y [list 0 $north] {
        rect m5 [expr {-$plate}] [expr {$y - $plate}] [expr {$east + $plate}] [expr {$y + $plate}]
        rect m6 [expr {-$pad}] [expr {$y - $pad}] [expr {$east + $pad}] [expr {$y + $pad}]
        foreach {x edge direction} [list 0 $west_edge -1 $east $east_edge 1] {
            set inner [expr {$x + $direction * $pad}]
            rect m5 [expr {min($x + $direction * $plate, $edge)}] [expr {$y - 1.0}] [expr {max($x + $direction * $plate, $edge)}] [expr {$y + 1.0}]
            rect m6 [expr {min($inner, $edge)}] [expr {$y - 1.0}] [expr {max($inner, $edge)}] [expr {$y + 1.0}]
            set via [expr {$x + $direction * 3.39}]
            rect via5 [expr {$via - 0.31}] [expr {$y - 0.31}] [expr {$via + 0.31}] [expr {$y + 0.31}]
        }
    }

    # ports in the schematic's order, then the dummies' ground
    pin xp m7 $xp_west [expr {$ytop - 1.0}] 1
    pin xp m7 $xp_east [expr {$ytop - 1.0}] 1
    pin xn m7 $middle [expr {$ytop - 1.0}] 2
    set index 3
    foreach group {pa pb pf na nb nf} {
        lassign [dict get $buses $group] yb layer
        pin b$group $layer [expr {$west_edge + 0.25}] $yb $index
        incr index
    }
    pin VSSA m6 [expr {$west_edge + 1.0}] 0 $index

    file mkdir $out
    gds write $out/mdac_units.gds
}

if {[catch draw_units message]} {
    puts stderr "core12.tcl: $message"
    exit 1
}
quit -noprompt
