# Stage 1-2 core from the kit's Magic device generators: the cells it places, then the core (make layout)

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
    box values [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    paint $layer
}

proc pin {name layer x y index} {
    global pins current
    lappend pins($current,$name) [list $layer $x $y]
    box values ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
    select area label
    port make $index
    select clear
}

proc draw_units {} {
    global out px py columns rows sequence side tracks tap_offset buses mim plate pad small_pad current

    set unit [magic::gencell_makecell sg13g2::cap_cmim w 4.03 l 4.03 doports 0]
    set column_dummy [magic::gencell_makecell sg13g2::cap_cmim w 4.03 l 4.03 doports 0 ccov 46]
    load mdac_units -force
    set current mdac_units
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

# Device rows and their wiring
#
# Transistors come from the kit's generator with gate contacts on one side.
# A row lines its devices up on their gate-side diffusion edge, so that the
# gate pads share one line, and runs a tap strip along the other side. Each
# diffusion stripe rises on Metal2 to its net's Metal3 track in the row's
# source-drain channel, each gate to its track in a gate channel that two
# facing rows may share. Metal4 spines join a net's tracks across rows.

set pitch 0.45

proc snap {value} {
    expr {round($value * 200.0) / 200.0}
}

proc new_cell {name} {
    global shapes terminals spines reaches extensions channels slots capacity generated placed current
    set current $name
    array unset placed
    set shapes {}
    set terminals {}
    set spines {}
    set reaches {}
    set extensions {}
    array unset channels
    array unset slots
    array unset capacity
    load $name -force
}

# drawn metal, kept with its net for the spacing check
proc wire {layer net x1 y1 x2 y2} {
    global shapes
    set x1 [snap $x1]
    set y1 [snap $y1]
    set x2 [snap $x2]
    set y2 [snap $y2]
    set box [list [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]]
    lappend shapes [list $layer $net {*}$box]
    rect $layer {*}$box
}

proc via {layer x y} {
    set half [expr {$layer eq "via5" ? 0.31 : 0.1}]
    rect $layer [snap [expr {$x - $half}]] [snap [expr {$y - $half}]] [snap [expr {$x + $half}]] [snap [expr {$y + $half}]]
}

proc device_cell {type w l nf} {
    global generated
    set key "$type $w $l $nf"
    if {![info exists generated($key)]} {
        set vias [expr {$w < 1 ? 0 : 100}]
        set generated($key) [magic::gencell_makecell sg13g2::$type w $w l $l nf $nf botc 0 doports 0 viasrc $vias viadrn $vias]
    }
    return $generated($key)
}

proc channel {name y0 direction slots} {
    global channels capacity
    set channels($name) [list $y0 $direction]
    set capacity($name) $slots
}

# edge of a row that faces the row at edge across a gate channel of slots
proc facing {edge slots direction} {
    global pitch
    expr {$edge + $direction * (0.44 + $pitch * $slots)}
}

# edge of a row that faces the row at edge, each with a gate channel of its
# own, one slot apart
proc apart {edge slots other_slots direction} {
    global pitch
    expr {$edge + $direction * (0.44 + $pitch * ($slots + $other_slots - 2) + 2 * $pitch)}
}

proc slot_y {name slot} {
    global channels pitch
    lassign $channels($name) y0 direction
    expr {$y0 + $direction * $pitch * $slot}
}

# A row of devices, west to east from x0. edge is the y of the gate-side
# diffusion edge, orient n puts the gates north of it and s south. Each device
# is: name, type, finger width, length, fingers, net on the even stripes, net
# on the odd stripes, gate net, bulk net. Consecutive devices with one bulk
# share a tap strip (and for PMOS a well).
proc row {name x0 edge orient gate_channel sd_slots gate_slots devices {gap 0.7}} {
    global terminals shapes placed
    set s [expr {$orient eq "n" ? 1 : -1}]
    set wmax 0
    foreach {device type w l nf even odd gate bulk} $devices {
        set wmax [expr {max($wmax, $w)}]
    }
    set ytap [expr {$edge - $s * ($wmax + 0.7)}]
    set pad [expr {$edge + $s * 0.22}]
    set limit [expr {$edge - $s * 0.3}]
    channel $name.sd [expr {$edge - $s * 0.45}] [expr {-$s}] $sd_slots
    if {$gate_channel eq ""} {
        set gate_channel $name.g
        channel $gate_channel $pad $s $gate_slots
    }

    set cursor $x0
    set group {}
    set count [expr {[llength $devices] / 9}]
    for {set i 0} {$i < $count} {incr i} {
        lassign [lrange $devices [expr {$i * 9}] [expr {$i * 9 + 8}]] device type w l nf even odd gate bulk
        set pmos [string match *pmos $type]
        if {$group eq "" || $bulk ne [lindex $group 0]} {
            if {$group ne ""} {
                tap_strip $group $ytap $edge $s
                set cursor [expr {[lindex $group 3] + ($pmos ? 1.4 : $gap)}]
            }
            set group [list $bulk $pmos $cursor $cursor]
            lappend terminals [list $bulk $name.sd [expr {$cursor + 0.3}] $ytap tap [expr {-$s}] $limit]
            set cursor [expr {$cursor + 0.9}]
        }
        set step [expr {$l + 0.38}]
        set half [expr {$nf * $step / 2.0 + 0.15}]
        set x [expr {$cursor + $half}]
        set y [expr {$edge - $s * ($w / 2.0 - 0.095)}]
        set cell [device_cell $type $w $l $nf]
        box values 0 0 0 0
        if {$s > 0} {
            getcell $cell child 0 0 parent [snap $x]um [snap $y]um
        } else {
            getcell $cell v child 0 0 parent [snap $x]um [snap $y]um
        }
        identify $device
        set placed($device) [list $x $step $nf $cursor [expr {$cursor + 2 * $half}]]
        # Under 1 um the generator's stripe vias come within 0.12 um of the
        # gate pad (M2.b), so narrow devices get their stripe vias from us,
        # on Metal1 stubs beyond the diffusion.
        set yc [expr {$edge - $s * $w / 2.0}]
        set far [expr {$edge - $s * $w}]
        for {set k 0} {$k <= $nf} {incr k} {
            set xs [expr {$x + ($k - $nf / 2.0) * $step}]
            set net [expr {$k % 2 ? $odd : $even}]
            if {$w < 1} {
                set yv [expr {$far - $s * 0.25}]
                wire m1 $net [expr {$xs - 0.15}] [expr {$far + $s * 0.07}] [expr {$xs + 0.15}] [expr {$far - $s * 0.395}]
                via via1 $xs $yv
                lappend terminals [list $net $name.sd $xs $yv stub [expr {-$s}] $limit]
                lappend shapes [list m2 $net [expr {$xs - 0.1}] [expr {$yv - 0.145}] [expr {$xs + 0.1}] [expr {$yv + 0.145}]]
            } else {
                lappend terminals [list $net $name.sd $xs $yc sd [expr {-$s}] $limit]
                set inner [expr {$edge - $s * 0.25}]
                lappend shapes [list m2 $net [expr {$xs - 0.1}] [expr {min($yc, $inner)}] [expr {$xs + 0.1}] [expr {max($yc, $inner)}]]
            }
        }
        set g0 [expr {$x + (0.5 - $nf / 2.0) * $step}]
        set g1 [expr {$x + ($nf - 0.5 - $nf / 2.0) * $step}]
        set pad_half [expr {max(0.1, $l / 2.0 - 0.11)}]
        if {$gate eq $even && $gate eq $odd} {
            # dummy: one Metal2 plate over its pad and stripe ends, no track
            wire m2 $gate [expr {$g0 - $step / 2.0 - 0.1}] [expr {min($edge - $s * 0.3, $pad + $s * 0.145)}] [expr {$g1 + $step / 2.0 + 0.1}] [expr {max($edge - $s * 0.3, $pad + $s * 0.145)}]
            lset group 3 [expr {$cursor + 2 * $half}]
            set cursor [expr {$cursor + 2 * $half + $gap}]
            continue
        }
        if {$nf > 1} {
            wire m1 $gate [expr {$g0 - 0.215}] [expr {$pad - 0.105}] [expr {$g1 + 0.215}] [expr {$pad + 0.105}]
            if {$l > 0.13} {
                # Above minimum L the generator ends each stripe's Metal2
                # 0.105 um short of the gate pads, so the bar that joins the
                # pads covers only their outer part.
                wire m2 $gate [expr {$g0 - $pad_half}] [expr {$pad - $s * 0.04}] [expr {$g1 + $pad_half}] [expr {$pad + $s * 0.2}]
            } else {
                wire m2 $gate [expr {$g0 - 0.1}] [expr {$pad - 0.145}] [expr {$g1 + 0.1}] [expr {$pad + 0.145}]
            }
        } else {
            lappend shapes [list m2 $gate [expr {$g0 - $pad_half}] [expr {$pad - 0.145}] [expr {$g0 + $pad_half}] [expr {$pad + 0.145}]]
        }
        lappend terminals [list $gate $gate_channel $g0 $pad gate $s {} [expr {$l > 0.13 ? $pad_half : 0}]]
        lset group 3 [expr {$cursor + 2 * $half}]
        set cursor [expr {$cursor + 2 * $half + $gap}]
    }
    tap_strip $group $ytap $edge $s
    return [lindex $group 3]
}

# where a placed device's stripe k, first gate and diffusion ends lie
proc stripe {device k} {
    global placed
    lassign $placed($device) x step nf
    expr {$x + ($k - $nf / 2.0) * $step}
}

proc gate_x {device} {
    global placed
    lassign $placed($device) x step nf
    expr {$x + (0.5 - $nf / 2.0) * $step}
}

proc west_of {device} {
    global placed
    lindex $placed($device) 3
}

proc between {west east} {
    global placed
    expr {([lindex $placed($west) 4] + [lindex $placed($east) 3]) / 2.0}
}

# tap strip and, for PMOS, the well of one group {bulk pmos west east}
proc tap_strip {group ytap edge s} {
    lassign $group bulk pmos west east
    set diffusion [expr {$pmos ? "nsd" : "psd"}]
    wire m1 $bulk $west [expr {$ytap - 0.13}] $east [expr {$ytap + 0.13}]
    rect $diffusion $west [expr {$ytap - 0.15}] $east [expr {$ytap + 0.15}]
    rect [expr {$pmos ? "nsc" : "psc"}] [expr {$west + 0.07}] [expr {$ytap - 0.08}] [expr {$east - 0.07}] [expr {$ytap + 0.08}]
    if {$pmos} {
        set near [expr {$edge + $s * 0.4}]
        set far [expr {$ytap - $s * 0.45}]
        rect nwell [expr {$west - 0.3}] [expr {min($near, $far)}] [expr {$east + 0.4}] [expr {max($near, $far)}]
    }
}

# Metal4 spine of net at x, over all its tracks or those in the channels
# given. It also covers the ys in stops (where a via from above lands) and
# runs to edge (a port).
proc spine {net x {only {}} {stops {}} {edge {}}} {
    global spines
    lappend spines [list $net $x $only $stops $edge]
}

# stretch a net's track to x (a port on a side edge)
proc reach {net channel x} {
    global reaches
    lappend reaches [list $net $channel $x]
}

# give a net a track in a channel that reaches past x, as for a spine that
# only passes through
proc extend {net channel x} {
    global extensions
    lappend extensions [list $net $channel $x]
}

proc route {} {
    global terminals spines reaches extensions channels slots capacity pitch span
    array unset span

    # track extents; a reach ends exactly at its edge
    array set extent {}
    array set ends {}
    foreach terminal $terminals {
        lassign $terminal net channel x
        lappend extent($channel,$net) $x
    }
    foreach item $reaches {
        lassign $item net channel x
        lappend extent($channel,$net) $x
        lappend ends($channel,$net) $x
    }
    foreach item $extensions {
        lassign $item net channel x
        lappend extent($channel,$net) $x
    }
    foreach item $spines {
        lassign $item net x only stops
        set found 0
        foreach key [array names extent "*,$net"] {
            set channel [lindex [split $key ,] 0]
            if {$only ne {} && [lsearch -exact $only $channel] < 0} continue
            lappend extent($key) $x
            set found 1
        }
        if {!$found && $stops eq {} && [lindex $item 4] eq {}} { error "spine $net at $x meets no track" }
    }

    # Slots: a net given one keeps it, the others go west end first into the
    # lowest slot where they fit
    foreach channel [lsort [array names channels]] {
        set nets {}
        foreach key [lsort [array names extent "$channel,*"]] {
            set net [string range $key [string length $channel,] end]
            set xs [lsort -real $extent($key)]
            set west [expr {[lindex $xs 0] - 0.25}]
            set east [expr {[lindex $xs end] + 0.25}]
            if {[info exists ends($key)]} {
                foreach x $ends($key) {
                    if {$x <= [lindex $xs 0]} { set west $x }
                    if {$x >= [lindex $xs end]} { set east $x }
                }
            }
            if {$east - $west < 0.75} {
                set middle [expr {($west + $east) / 2.0}]
                set west [expr {$middle - 0.375}]
                set east [expr {$middle + 0.375}]
            }
            lappend nets [list $net $west $east [info exists slots($channel,$net)]]
        }
        set used {}
        set deepest 0
        foreach item [concat [lsearch -all -inline -index 3 $nets 1] [lsort -real -index 1 [lsearch -all -inline -index 3 $nets 0]]] {
            lassign $item net west east fixed
            if {$fixed} {
                set slot $slots($channel,$net)
            } else {
                for {set slot 0} {1} {incr slot} {
                    set free 1
                    foreach other $used {
                        lassign $other k w e
                        if {$k == $slot && $west < $e + 0.25 && $east > $w - 0.25} { set free 0 }
                    }
                    if {$free} break
                }
                set slots($channel,$net) $slot
            }
            if {$slot >= $capacity($channel)} {
                error "channel $channel needs more than $capacity($channel) slots for $net"
            }
            lappend used [list $slot $west $east]
            set deepest [expr {max($deepest, $slot + 1)}]
            set y [slot_y $channel $slot]
            set span($channel,$net) [list $west $east]
            wire m3 $net $west [expr {$y - 0.1}] $east [expr {$y + 0.1}]
        }
        puts "channel $channel: $deepest of $capacity($channel) slots"
    }

    # risers from stripes, gates and taps
    foreach terminal $terminals {
        lassign $terminal net channel x y kind outward limit long
        if {![info exists slots($channel,$net)]} { error "$net has no track in $channel" }
        set yt [slot_y $channel $slots($channel,$net)]
        set direction [expr {abs($yt - $y) < 1e-6 ? $outward : ($yt > $y ? 1 : -1)}]
        if {$limit ne {} && ($limit - $yt) * $outward > 0} { error "$net track in $channel lies over the gates" }
        set from [expr {$kind eq "sd" ? $y : $y - $direction * 0.15}]
        set to [expr {$yt + $direction * 0.15}]
        set low [expr {min($from, $to)}]
        set high [expr {max($from, $to)}]
        if {$high - $low < 0.75} {
            if {$outward > 0} { set high [expr {$low + 0.75}] } else { set low [expr {$high - 0.75}] }
        }
        if {$kind eq "m4"} {
            # a cell's Metal4 port at its edge, straight into the channel
            wire m4 $net [expr {$x - 0.1}] $low [expr {$x + 0.1}] $high
            via via3 $x $yt
            continue
        }
        if {$kind eq "tap"} { via via1 $x $y }
        if {$kind eq "gate" && abs($yt - $y) < 1e-6 && $long > 0} {
            # The same above minimum L, on the pad's outer side only, clear
            # of the stripes
            set half [expr {max(0.25, $long)}]
            wire m2 $net [expr {$x - $half}] [expr {$y + 0.04 * $outward}] [expr {$x + $half}] [expr {$y + 0.3 * $outward}]
        } elseif {$kind eq "gate" && abs($yt - $y) < 1e-6} {
            # track over the pad: widen the pad for Metal2 area instead
            wire m2 $net [expr {$x - 0.25}] [expr {$y - 0.12 * $outward}] [expr {$x + 0.25}] [expr {$y + 0.18 * $outward}]
        } else {
            wire m2 $net [expr {$x - 0.1}] $low [expr {$x + 0.1}] $high
        }
        via via2 $x $yt
    }

    # spines
    foreach item $spines {
        lassign $item net x only stops edge
        set ys {}
        foreach key [array names slots "*,$net"] {
            set channel [lindex [split $key ,] 0]
            if {$only ne {} && [lsearch -exact $only $channel] < 0} continue
            set y [slot_y $channel $slots($key)]
            lappend ys $y
            via via3 $x $y
        }
        set ys [lsort -real [concat $ys $stops]]
        set low [expr {[lindex $ys 0] - 0.15}]
        set high [expr {[lindex $ys end] + 0.15}]
        if {$edge ne {}} {
            set low [expr {min($low, $edge)}]
            set high [expr {max($high, $edge)}]
        }
        if {$high - $low < 0.75} { set high [expr {$low + 0.75}] }
        set span(spine,$net,$x) [list $low $high]
        wire m4 $net [expr {$x - 0.1}] $low [expr {$x + 0.1}] $high
    }
    check_spacing
}

# Different nets closer than the metal spacing rules, before any DRC run
proc check_spacing {} {
    global shapes
    set rule {m1 0.18 m2 0.21 m3 0.21 m4 0.21 m5 0.21 m6 1.64 m7 2.0}
    set faults {}
    set count [llength $shapes]
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $shapes $i] layer net ax1 ay1 ax2 ay2
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            lassign [lindex $shapes $j] other_layer other bx1 by1 bx2 by2
            if {$other_layer ne $layer || $other eq $net} continue
            set dx [expr {max(0, max($bx1 - $ax2, $ax1 - $bx2))}]
            set dy [expr {max(0, max($by1 - $ay2, $ay1 - $by2))}]
            if {hypot($dx, $dy) < [dict get $rule $layer] - 1e-6} {
                lappend faults "$layer $net/$other at ($ax1 $ay1 $ax2 $ay2)/($bx1 $by1 $bx2 $by2)"
            }
        }
    }
    if {$faults ne {}} {
        error "[llength $faults] spacing faults:\n[join [lrange $faults 0 19] \n]"
    }
}

# Port labels in the schematic's order, each where its net's spine or track
# meets the cell edge; nets in skip are labelled by the caller
proc label_ports {nets {skip {}}} {
    global spines reaches slots span port_at
    array unset port_at
    set index 0
    foreach net $nets {
        incr index
        if {[lsearch -exact $skip $net] >= 0} continue
        set done 0
        foreach item $spines {
            lassign $item name x only stops edge
            if {$name ne $net || $edge eq {}} continue
            lassign $span(spine,$net,$x) low high
            pin $net m4 $x [expr {$edge >= $high ? $edge - 0.15 : $edge + 0.15}] $index
            set port_at($net) [list m4 $x $edge]
            set done 1
            break
        }
        foreach item $reaches {
            lassign $item name channel x
            if {$done || $name ne $net} continue
            lassign $span($channel,$net) west east
            set y [slot_y $channel $slots($channel,$net)]
            pin $net m3 [expr {$x >= $east ? $x - 0.15 : $x + 0.15}] $y $index
            set port_at($net) [list m3 $x $y]
            set done 1
        }
        if {!$done} { error "port $net meets no edge" }
    }
}

proc draw_boot {} {
    global out

    new_cell boot

    # NMOS row, gates north
    row boot_n 0 0 n "" 4 4 {
        mdis   sg13_lv_nmos 2 0.13 1  vssa bot  ckb  vssa
        moff   sg13_lv_nmos 2 0.13 1  vssa off  ckb  vssa
        mcas   sg13_lv_nmos 2 0.13 1  off  g    vdda vssa
        mkick  sg13_lv_nmos 1 0.13 1  x    bot  ck   vssa
        mtrack sg13_lv_nmos 1 0.13 1  bot  x    g    vssa
        min    sg13_lv_nmos 2 0.13 2  bot  in   g    vssa
    }

    # PMOS row over it, gates south into the same channel, mup over mkick
    row boot_p [expr {[west_of mkick] - 0.9}] [facing 0 4 1] s boot_n.g 3 0 {
        mup    sg13_lv_pmos 0.5 0.13 1  vdda x    ck  vdda
        mchg   sg13_lv_pmos 2 0.13 1    vdda top  g   top
        mpass  sg13_lv_pmos 2 0.13 2    top  g    x   top
    }

    # MIM over both rows. Its Metal5 plate is the bottom plate, so the rows'
    # clocks and gate wiring stay on Metal3 and Metal4 under it.
    set cap [magic::gencell_makecell sg13g2::cap_cmim w 16 l 16 doports 0]
    set xc 5.75
    set yc 1.1
    box values 0 0 0 0
    getcell $cap child 0 0 parent ${xc}um ${yc}um
    identify cb
    set mim_s [expr {$yc - 8}]
    set mim_n [expr {$yc + 8}]
    set west [expr {$xc - 8.6}]
    set east [expr {$xc + 8.6}]

    # bottom plate: Metal5 tab south of the plate, Via4 1.0 um off the MIM
    set xb 9.0
    wire m5 bot [expr {$xb - 0.3}] [expr {$mim_s - 1.3}] [expr {$xb + 0.3}] [expr {$mim_s - 0.5}]
    via via4 $xb [expr {$mim_s - 1.0}]
    spine bot $xb {} {} [expr {$mim_s - 1.3}]

    # top plate: TopMetal1 strap north to TopVia1, then Metal5 and Via4 down
    set xt 10.8
    set yv [expr {$mim_n + 1.6}]
    wire m6 top [expr {$xt - 1.0}] [expr {$mim_n - 1.0}] [expr {$xt + 1.0}] [expr {$yv + 0.65}]
    via via5 $xt $yv
    wire m5 top [expr {$xt - 1.3}] [expr {$yv - 0.36}] [expr {$xt + 0.36}] [expr {$yv + 0.36}]
    via via4 [expr {$xt - 1.0}] $yv
    spine top [expr {$xt - 1.0}] {} $yv

    # inner nets
    spine x 6.8
    spine g [stripe mcas 1] {boot_n.sd boot_n.g}
    spine g [stripe mpass 1] {boot_n.g boot_p.sd}
    spine vdda 4.0 {boot_n.g boot_p.sd}

    # every port east, toward the routing channel beside the OTA
    reach in boot_n.sd $east
    reach g boot_p.sd $east
    reach ck boot_n.g $east
    reach ckb boot_n.g $east
    reach vdda boot_p.sd $east
    reach vssa boot_n.sd $east
    route
    label_ports {in g ck ckb vdda vssa}
    gds write $out/boot.gds
}

proc draw_cmfb {} {
    global out slots

    new_cell cmfb

    # Transmission gates in columns, NMOS south and PMOS north, p side west and
    # n side east as mirror images
    set columns {
        m1pa m1pb vcm   t1p   p1
        m1po m1pq t1p   outp  p2
        m2po m2pq outp  t2p   p1
        m2pa m2pb t2p   vcm   p2
        m1c  m1b  vbp   b1    p1
        m1g  m1f  b1    vcmfb p2
        m2g  m2f  vcmfb b2    p1
        m2c  m2b  b2    vbp   p2
        m2na m2nb vcm   t2n   p2
        m2no m2nq t2n   outn  p1
        m1no m1nq outn  t1n   p2
        m1na m1nb t1n   vcm   p1
    }
    set gap 0.9
    set x0 [expr {-(12 * 0.81 + 11 * $gap) / 2.0 - 0.9}]
    set nrow {}
    set prow {}
    foreach {n p left right phase} $columns {
        lappend nrow $n sg13_lv_nmos 1 0.13 1 $left $right $phase vssa
        lappend prow $p sg13_lv_pmos 2 0.13 1 $left $right ${phase}b vdda
    }
    row cmfb_n $x0 0 n "" 4 4 $nrow $gap
    row cmfb_p $x0 [facing 0 4 1] s cmfb_n.g 5 0 $prow $gap

    # NMOS clocks nearer the NMOS, so that no two gate risers meet
    array set slots {cmfb_n.g,p1 0 cmfb_n.g,p2 1 cmfb_n.g,p1b 2 cmfb_n.g,p2b 3}

    # spines between the columns
    set boundaries {}
    for {set i 1} {$i < 12} {incr i} {
        lappend boundaries [expr {$x0 + 0.9 + $i * (0.81 + $gap) - $gap / 2.0}]
    }
    foreach {i net} {0 t1p 1 outp 2 t2p 4 b1 6 b2 8 t2n 9 outn 10 t1n} {
        spine $net [lindex $boundaries $i] {cmfb_n.sd cmfb_p.sd}
    }
    set middle [lindex $boundaries 5]

    # MIMs: sense pair north, set 2 and set 1 south of it, over the rows
    set south [expr {[slot_y cmfb_n.sd 3] - 0.3}]
    set y1 [expr {$south + 0.6}]
    set y2 [expr {$y1 + 5.7 + 1.6}]
    set y3 [expr {$y2 + 5.7 + 1.6}]
    set north [expr {$y3 + 8 + 0.6}]
    set rows [list c1 $y1 5.7 b1 -0.7 t1 13.4 c2 $y2 5.7 b2 0.7 t2 12.8 cc $y3 8 vcmfb 0 out 12.2]
    set via_x 11.4
    foreach {group y size bottom xb top spine_x} $rows {
        set yc [expr {$y + $size / 2.0}]
        set cap [magic::gencell_makecell sg13g2::cap_cmim w $size l $size doports 0]
        foreach side {-1 1} suffix {p n} {
            set xc [expr {$side * (1.8 + $size / 2.0)}]
            box values 0 0 0 0
            getcell $cap child 0 0 parent [snap $xc]um [snap $yc]um
            identify $group$suffix
        }

        # bottom plates joined across the axis, Via4 1 um off both MIMs
        wire m5 $bottom -1.3 [expr {$yc - $size / 2.0 - 0.6}] 1.3 [expr {$yc + $size / 2.0 + 0.6}]
        via via4 $xb $yc

        # top plates out to TopVia1 beyond the Metal5 plates, down to a spine
        # at the side
        foreach side {-1 1} suffix {p n} {
            set net $top$suffix
            set inner [expr {$side * (1.8 + $size - 0.4)}]
            set xv [expr {$side * $via_x}]
            set xs [expr {$side * $spine_x}]
            wire m6 $net $inner [expr {$yc - 1.0}] [expr {$side * ($via_x + 0.65)}] [expr {$yc + 1.0}]
            via via5 $xv $yc
            wire m5 $net [expr {$xv - $side * 0.31}] [expr {$yc - 0.36}] [expr {$xs + $side * 0.2}] [expr {$yc + 0.36}]
            via via4 $xs $yc
            spine $net $xs cmfb_p.sd $yc [expr {$group eq "cc" ? $north : ""}]
        }
    }

    # bottom-plate spines down to the rows
    spine b1 -0.7 cmfb_p.sd [expr {$y1 + 5.7 / 2.0}]
    spine b2 0.7 cmfb_p.sd [expr {$y2 + 5.7 / 2.0}]
    spine vcmfb $middle {cmfb_n.sd cmfb_p.sd} [expr {$y3 + 4}] $north

    # references, clocks and supplies south
    set vb [lindex $boundaries 3]
    spine vcm [expr {$vb - 0.3}] {cmfb_n.sd cmfb_p.sd} {} $south
    spine vbp [expr {$vb + 0.3}] {cmfb_n.sd cmfb_p.sd} {} $south
    set vb [lindex $boundaries 7]
    spine vbp [expr {$vb - 0.3}] {cmfb_n.sd cmfb_p.sd}
    spine vcm [expr {$vb + 0.3}] {cmfb_n.sd cmfb_p.sd}
    spine vssa [expr {$x0 + 0.3}] cmfb_n.sd {} $south
    spine vdda [expr {$x0 - 0.2}] cmfb_p.sd {} $south
    set gates {}
    foreach {n p left right phase} $columns {
        lappend gates [gate_x $n]
    }
    foreach net {p1 p2 p2b p1b} x [list [lindex $gates 0] [lindex $gates 1] [lindex $gates 10] [lindex $gates 11]] {
        spine $net $x cmfb_n.g {} $south
    }
    route

    label_ports {outp outn vcmfb vcm vbp p1 p1b p2 p2b vdda vssa}
    gds write $out/cmfb.gds
}

proc draw_mdac_ref12 {} {
    global out slots shapes port_at reference placed

    new_cell mdac_ref12

    # Rows from north to south. R1 and R2 face across one gate channel, and
    # so do R3 and R4, and R5 and R6. KICK has a gate channel of its own under
    # R2's tie strip, with its gate pads 0.64 um south of that strip. KICK and
    # R3 turn their tie strips toward each other 0.85 um apart (NW.f from
    # KICK's well), R4 and R5 0.6 um apart in one well.
    set e1 0.0
    set e2 [facing $e1 5 -1]
    set e_kick [expr {$e2 - 3.56}]
    set e3 [expr {$e_kick - 4.25}]
    set e4 [facing $e3 3 -1]
    set e5 [expr {$e4 - 6.0}]
    set e6 [facing $e5 4 -1]

    # Level shifter: pull-down, then the pull-up and latch in one well on
    # VPUMP, then the clamps
    row R2 0 $e2 n R1.g 4 0 {
        xmlsna  sg13_lv_nmos 2 0.13 1    vssa  gra   peb  vssa
        xmlsca  sg13_lv_nmos 2 0.13 1    gra   gr    vdda vssa
        xmlscp  sg13_lv_pmos 2 0.13 2    ha    gr    vcmi vpump
        xmlsup  sg13_lv_pmos 0.7 0.13 1  ha    vpump ub   vpump
        xmlspa  sg13_lv_pmos 0.5 0.3 1   vpump u     ub   vpump
        xmlspb  sg13_lv_pmos 0.5 0.3 1   vpump ub    u    vpump
        xmlsdub sg13_lv_nmos 0.5 0.13 1  ub    vpump vdda vssa
        xmlsdu  sg13_lv_nmos 0.5 0.13 1  u     vpump vdda vssa
    }

    # Summing-node resets, diffusion north, centred on gr's stripe in xmlsca
    # (3.08 um from the row's west end), so that gr runs the same way under xp
    # and xn
    row R1 [expr {[stripe xmlsca 1] - 3.08}] $e1 s "" 3 5 {
        xrsp  sg13_lv_nmos 2 0.13 3  xp   vcmi  gr vssa
        xrsn  sg13_lv_nmos 2 0.13 3  vcmi xn    gr vssa
    }

    # Kick inverters, NMOS first. Their VDDA well must stay 1.8 um (NW.b1)
    # from R2's VPUMP well, and it begins 4.32 um east of the row's start.
    set vpump_well [expr {[lindex $placed(xmlspb) 4] + 0.4}]
    row KICK [expr {$vpump_well + 1.8 - 4.32}] $e_kick n "" 3 2 {
        xmlsin  sg13_lv_nmos 1 0.13 1    peb   vssa  pe   vssa
        xmlskn  sg13_lv_nmos 0.5 0.13 1  vssa  pek   peb  vssa
        xmlsip  sg13_lv_pmos 1 0.13 2    vdda  peb   pe   vdda
        xmlskp  sg13_lv_pmos 1 0.13 1    vdda  pek   peb  vdda
    }

    # DAC decoding in columns, each NMOS north of the PMOS with its gate
    row R3 0 $e3 s "" 3 3 {
        xmdan1 sg13_lv_nmos 1 0.13 1    pra  das  pa  vssa
        xmdan2 sg13_lv_nmos 1 0.13 1    das  vssa lo  vssa
        xmdain sg13_lv_nmos 0.5 0.13 1  vssa nra  pra vssa
        xmdbn1 sg13_lv_nmos 0.5 0.13 1  nna  vssa pab vssa
        xmdbn2 sg13_lv_nmos 0.5 0.13 1  vssa nna  lo  vssa
        xmdbin sg13_lv_nmos 0.5 0.13 1  pna  vssa nna vssa
        xmdcn1 sg13_lv_nmos 1 0.13 1    prb  dcs  pa  vssa
        xmdcn2 sg13_lv_nmos 1 0.13 1    dcs  vssa hi  vssa
        xmdcin sg13_lv_nmos 0.5 0.13 1  vssa nrb  prb vssa
        xmddn1 sg13_lv_nmos 0.5 0.13 1  nnb  vssa pab vssa
        xmddn2 sg13_lv_nmos 0.5 0.13 1  vssa nnb  hi  vssa
        xmddin sg13_lv_nmos 0.5 0.13 1  pnb  vssa nnb vssa
    }
    row R4 0 $e4 n R3.g 3 0 {
        xmdap1 sg13_lv_pmos 1 0.13 1  pra  vdda pa  vdda
        xmdap2 sg13_lv_pmos 1 0.13 1  vdda pra  lo  vdda
        xmdaip sg13_lv_pmos 1 0.13 1  vdda nra  pra vdda
        xmdbp1 sg13_lv_pmos 2 0.13 1  vdda dbs  pab vdda
        xmdbp2 sg13_lv_pmos 2 0.13 1  dbs  nna  lo  vdda
        xmdbip sg13_lv_pmos 1 0.13 1  pna  vdda nna vdda
        xmdcp1 sg13_lv_pmos 1 0.13 1  prb  vdda pa  vdda
        xmdcp2 sg13_lv_pmos 1 0.13 1  vdda prb  hi  vdda
        xmdcip sg13_lv_pmos 1 0.13 1  vdda nrb  prb vdda
        xmddp1 sg13_lv_pmos 2 0.13 1  vdda dds  pab vdda
        xmddp2 sg13_lv_pmos 2 0.13 1  dds  nnb  hi  vdda
        xmddip sg13_lv_pmos 1 0.13 1  pnb  vdda nnb vdda
    }

    # reference switches, each PMOS over the NMOS on the same bottom plate
    row R5 0 $e5 s "" 3 4 {
        xrpap sg13_lv_pmos 2 0.13 4  vrefp bpa  pra vdda
        xrpan sg13_lv_pmos 2 0.13 4  vrefp bna  pna vdda
        xrpbp sg13_lv_pmos 2 0.13 4  vrefp bpb  prb vdda
        xrpbn sg13_lv_pmos 2 0.13 4  vrefp bnb  pnb vdda
    } 2.7
    row R6 0.51 $e6 n R5.g 3 0 {
        xrnap sg13_lv_nmos 2 0.13 2  vrefn bpa  nna vssa
        xrnan sg13_lv_nmos 2 0.13 2  vrefn bna  nra vssa
        xrnbp sg13_lv_nmos 2 0.13 2  vrefn bpb  nnb vssa
        xrnbn sg13_lv_nmos 2 0.13 2  vrefn bnb  nrb vssa
    } 3.72

    # The slot next to the near row's pads stays free of the far row's nets,
    # so that no riser from the far row ends under a gate bar of another net.
    # In R2.sd VPUMP keeps its port's slot and runs between u and ub. In
    # KICK.g peb takes the slot at the pads, because a riser to the other
    # slot would end beside R2's tie riser.
    array set slots {
        R1.g,gr 0 R1.g,vdda 1 R1.g,peb 2 R1.g,ub 3 R1.g,vcmi 4 R1.g,u 4
        R2.sd,gr 0 R2.sd,ub 0 R2.sd,vpump 1 R2.sd,gra 2 R2.sd,ha 2 R2.sd,u 2 R2.sd,vssa 3
        KICK.g,peb 0 KICK.g,pe 1
        R5.g,pra 0 R5.g,pna 0 R5.g,prb 0 R5.g,pnb 0
        R5.g,nna 2 R5.g,nnb 2 R5.g,nra 3 R5.g,nrb 3
    }

    set north [expr {$e1 + 2.85}]
    set south [expr {$e6 - 2.85}]
    set east 18.8

    # spine places over the decoding: column centres and column boundaries
    set columns {xmdan1 xmdan2 xmdain xmdbn1 xmdbn2 xmdbin xmdcn1 xmdcn2 xmdcin xmddn1 xmddn2 xmddin}
    for {set i 0} {$i < 12} {incr i} {
        set c($i) [gate_x [lindex $columns $i]]
        if {$i < 11} { set b($i) [between [lindex $columns $i] [lindex $columns [expr {$i + 1}]]] }
    }

    # summing nodes north, VCMI and VPUMP east
    spine xp [stripe xrsp 2] R1.sd {} $north
    spine xn [stripe xrsn 1] R1.sd {} $north
    reach vcmi R1.sd $east
    reach vpump R2.sd $east

    # Kick capacitors in one column east, ku over KICK and kub above it. The
    # top plates reach the latch spines on Metal5 from TopVia1 west of the
    # column, their straps 1.65 um apart on TopMetal1.
    set mim_x 15.85
    set ku_y -5.95
    set kub_y -0.5
    set via_x [expr {$mim_x - 2.0 - 1.6}]
    mim xmlku 4 $mim_x $ku_y
    mim xmlkub 4 $mim_x $kub_y
    top_tap u $via_x [expr {$ku_y + 1.0}] $mim_x [gate_x xmlspb] m5
    top_tap ub $via_x [expr {$kub_y - 0.8}] $mim_x [gate_x xmlspa] m5

    # bottom plates: Metal5 tabs, Via4 1.0 um off the MIM
    set peb_x [expr {$mim_x - 3.0}]
    set peb_y [expr {$kub_y - 2.0}]
    wire m5 peb [expr {$peb_x - 0.3}] [expr {$peb_y - 0.3}] [expr {$mim_x - 2.5}] [expr {$peb_y + 0.3}]
    via via4 $peb_x $peb_y
    set pek_y [expr {$ku_y - 3.0}]
    wire m5 pek [expr {$mim_x - 0.3}] [expr {$pek_y - 0.3}] [expr {$mim_x + 0.3}] [expr {$ku_y - 2.5}]
    via via4 $mim_x $pek_y

    # level shifter
    spine gr [stripe xmlsca 1] {R1.g R2.sd}
    spine vcmi [gate_x xmlscp] {R1.sd R1.g}
    spine ub [gate_x xmlspa] {R1.g R2.sd} [expr {$kub_y - 0.8}]
    spine u [gate_x xmlspb] {R1.g R2.sd} [expr {$ku_y + 1.0}]
    # peb reaches the inverters under the plates, not under u's strap
    spine peb $peb_x R1.g $peb_y
    spine peb [expr {$mim_x - 2.05}] {R1.g KICK.g KICK.sd}
    spine pek $mim_x KICK.sd $pek_y
    spine vdda [expr {[west_of xmlsip] - 0.6}] {R1.g KICK.sd}
    spine vssa [expr {[west_of xmlsin] - 0.6}] {KICK.sd R3.sd}

    # decoder outputs to the reference switch gates
    spine pra $b(1) {R3.sd R3.g R4.sd R5.g}
    spine nra $c(2) {R3.sd R4.sd R5.g}
    spine nna $b(4) {R3.sd R3.g R4.sd R5.g}
    spine pna $c(5) {R3.sd R4.sd R5.g}
    spine prb $b(7) {R3.sd R3.g R4.sd R5.g}
    spine nrb $c(8) {R3.sd R4.sd R5.g}
    spine nnb $b(10) {R3.sd R3.g R4.sd R5.g}
    spine pnb $c(11) {R3.sd R4.sd R5.g}

    # inputs, references, supplies and bottom plates south
    spine pa $c(0) R3.g {} $south
    spine lo $b(2) R3.g {} $south
    spine pab $c(3) R3.g {} $south
    spine hi $b(8) R3.g {} $south
    spine pe $c(6) KICK.g {} $south
    spine vdda 0.3 {R1.g R4.sd R5.sd} {} $south
    spine vssa 0.75 {R1.sd R2.sd R3.sd R6.sd} {} $south
    spine vrefp $b(5) R5.sd {} $south
    spine vrefn $b(9) R6.sd {} $south
    spine bpa [stripe xrpap 3] {R5.sd R6.sd} {} $south
    spine bna [stripe xrpan 1] {R5.sd R6.sd} {} $south
    spine bnb [stripe xrpbn 1] {R5.sd R6.sd} {} $south
    spine bpb [stripe xrpbp 1] {R5.sd R6.sd} {} $south
    route
    label_ports {xp xn bpa bpb bna bnb pa pab pe hi lo vrefp vrefn vcmi vpump vdda vssa}
    gds write $out/mdac_ref12.gds

    # what the switch cell needs to know of this one
    set reference(south) $south
    set reference(east) $east
    set reference(shapes) $shapes
    set reference(ports) [array get port_at]
}

proc draw_mdac_sw12 {} {
    global out shapes reference

    new_cell mdac_sw12
    box values 0 0 0 0
    getcell mdac_ref12 child 0 0 parent 0 0
    identify xref
    set shapes $reference(shapes)
    array set ports $reference(ports)
    set top $reference(south)
    set west -0.33
    set east $reference(east)

    # Sampling and feedback switches, gates south toward the boosters, each p
    # switch beside its n twin so that both sides' tracks cross the same
    # devices. Their tap faces the one of the reference NMOS row.
    set edge [expr {$top - 8.1 + 2.85}]
    row S -0.3 $edge s "" 8 2 {
        xsap sg13_lv_nmos 4 0.13 1  bpa inp  gsp vssa
        xsan sg13_lv_nmos 4 0.13 1  inn bna  gsn vssa
        xsbp sg13_lv_nmos 4 0.13 1  bpb inp  gsp vssa
        xsbn sg13_lv_nmos 4 0.13 1  inn bnb  gsn vssa
        xsfp sg13_lv_nmos 4 0.13 2  bpf inp  gsp vssa
        xsfn sg13_lv_nmos 4 0.13 2  bnf inn  gsn vssa
        xfbp sg13_lv_nmos 4 0.13 2  bpf outp gfp vssa
        xfbn sg13_lv_nmos 4 0.13 2  bnf outn gfn vssa
    }
    set south [expr {$edge - 1.2}]

    # bottom plates west, signal side east
    foreach net {bpa bpb bpf bna bnb bnf} {
        reach $net S.sd $west
    }
    foreach net {inp inn outp outn} {
        reach $net S.sd $east
    }

    # the reference cell's bottom plates down to the switch row
    foreach net {bpa bpb bna bnb} {
        lassign $ports($net) layer x
        spine $net $x S.sd [expr {$top + 0.15}]
    }

    # its other south ports on to this cell's south edge
    foreach net {pa pab pe hi lo vrefp vrefn vdda} {
        lassign $ports($net) layer x
        spine $net $x {} [expr {$top + 0.15}] $south
    }
    lassign $ports(vssa) layer x
    spine vssa $x S.sd [expr {$top + 0.15}] $south

    # gates down to the south edge, clear of the spines passing through
    foreach net {gsp gsn gfp gfn} x [list 1.95 3.6 11.0 [gate_x xfbn]] {
        spine $net $x S.g {} $south
    }
    route

    # summing nodes and the bias inputs of the reference cell, labelled here
    foreach net {xp xn} {
        lassign $ports($net) layer x y
        wire m4 $net [expr {$x - 0.1}] [expr {$y - 0.75}] [expr {$x + 0.1}] $y
    }
    foreach net {vcmi vpump} {
        lassign $ports($net) layer x y
        wire m3 $net [expr {$x - 0.75}] [expr {$y - 0.1}] $x [expr {$y + 0.1}]
    }
    set order {inp inn xp xn outp outn gsp gsn gfp gfn pa pab pe hi lo bpa bpb bpf bna bnb bnf vrefp vrefn vcmi vpump vdda vssa}
    foreach net {xp xn vcmi vpump} {
        lassign $ports($net) layer x y
        set index [expr {[lsearch -exact $order $net] + 1}]
        if {$layer eq "m4"} {
            pin $net m4 $x [expr {$y - 0.15}] $index
        } else {
            pin $net m3 [expr {$x - 0.15}] $y $index
        }
    }
    label_ports $order {xp xn vcmi vpump}
    gds write $out/mdac_sw12.gds
}

# Poly resistor bar from the north head at y down; each head joins its net's
# track in a row channel, or a neighbour's head where the channel is {}
proc resistor {name w l x y top bottom channel_top channel_bottom} {
    global terminals
    set cell [magic::gencell_makecell sg13g2::rppd w $w l $l bar 0 guard 0 vias 0 doports 0]
    set yc [expr {$y - $l / 2.0 - 0.28}]
    box values 0 0 0 0
    getcell $cell child 0 0 parent [snap $x]um [snap $yc]um
    identify $name
    set half [expr {$w / 2.0 - 0.02}]
    foreach net [list $top $bottom] channel [list $channel_top $channel_bottom] side {1 -1} {
        set yh [expr {$yc + $side * ($l / 2.0 + 0.28)}]
        set yv [expr {$yh + $side * 0.35}]
        wire m1 $net [expr {$x - max($half, 0.25)}] [expr {min($yh - $side * 0.08, $yv + $side * 0.15)}] [expr {$x + max($half, 0.25)}] [expr {max($yh - $side * 0.08, $yv + $side * 0.15)}]
        if {$channel ne {}} {
            via via1 $x $yv
            lappend terminals [list $net $channel $x $yv stub [expr {-$side}] {}]
        }
    }
}

# MIM capacitor of side size centred at x y
proc mim {name size x y} {
    set cell [magic::gencell_makecell sg13g2::cap_cmim w $size l $size doports 0]
    box values 0 0 0 0
    getcell $cell child 0 0 parent [snap $x]um [snap $y]um
    identify $name
}

# Top plate of the capacitor centred at xc out to TopVia1 at x y beside it on
# a TopMetal1 strap, then on Metal5 to a spine at xs, or under a neighbour on
# Metal4 (layer m4) from a Via4 1.0 um further on
proc top_tap {net x y xc xs layer} {
    set direction [expr {$xs > $x ? 1 : -1}]
    wire m6 $net [expr {min($xc, $x - $direction * 0.65)}] [expr {$y - 1.0}] [expr {max($xc, $x - $direction * 0.65)}] [expr {$y + 1.0}]
    wire m6 $net [expr {$x - 0.65}] [expr {$y - 1.0}] [expr {$x + 0.65}] [expr {$y + 1.0}]
    via via5 $x $y
    if {$layer eq "m5"} {
        wire m5 $net [expr {min($x, $xs) - 0.36}] [expr {$y - 0.36}] [expr {max($x, $xs) + 0.36}] [expr {$y + 0.36}]
        via via4 $xs $y
        return
    }
    set xv [expr {$x + $direction * 1.0}]
    wire m5 $net [expr {min($x, $xv) - 0.36}] [expr {$y - 0.36}] [expr {max($x, $xv) + 0.36}] [expr {$y + 0.36}]
    via via4 $xv $y
    wire m4 $net [expr {min($xv, $xs) - 0.15}] [expr {$y - 0.15}] [expr {max($xv, $xs) + 0.15}] [expr {$y + 0.15}]
}

proc draw_bias {} {
    global out slots placed

    new_cell bias

    # PMOS mirrors on vpg, facing across one gate channel
    set e1 0.0
    row P1 0 $e1 s "" 6 4 {
        xcns  sg13_lv_pmos 4 2 15    vdda  vcn   vpg vdda
        xcnr  sg13_lv_pmos 5 2 4     vdda  ncn   vpg vdda
        xcnp  sg13_lv_pmos 5 2 4     vdda  vcnr  vpg vdda
        xfbp  sg13_lv_pmos 3 2 2     vdda  vfb   vpg vdda
        xpap  sg13_lv_pmos 2 0.13 2  vpump pa    pb  vpump
        xpbp  sg13_lv_pmos 2 0.13 2  vpump pb    pa  vpump
    }
    set e2 [facing $e1 4 -1]
    row P2 0 $e2 n P1.g 6 0 {
        xmirp1 sg13_lv_pmos 5 2 2  vdda vpg  vpg vdda
        xsrcp1 sg13_lv_pmos 5 2 2  vdda vbn  vpg vdda
        xsrcp2 sg13_lv_pmos 5 2 2  vdda vbn  vpg vdda
        xmirp2 sg13_lv_pmos 5 2 2  vdda vpg  vpg vdda
        xcmip  sg13_lv_pmos 5 2 4  vdda vcmi vpg vdda
        xcpd   sg13_lv_pmos 4 4 4  vdda vcd  vpg vdda
    }

    # Every riser must end 0.21 um short of the other row's gate bars, even
    # on its own net, so vpg takes a middle slot
    array set slots {P1.g,vpg 2}

    # buffer load, replicas and clock drivers, wells 1.6 um from P2's
    set e3 [expr {$e2 - 5.7 - 1.6 - 5.7}]
    row P3 0 $e3 s "" 8 6 {
        xbfd1 sg13_lv_pmos 5 0.5 8     vdda bd     bd  vdda
        xbfm1 sg13_lv_pmos 5 0.5 8     vdda vcnbuf bd  vdda
        xbfm2 sg13_lv_pmos 5 0.5 8     vdda vcnbuf bd  vdda
        xbfd2 sg13_lv_pmos 5 0.5 8     vdda bd     bd  vdda
        xcnd  sg13_lv_pmos 1.5 0.5 10  vssa vcnr   ncn vdda
        xcpp  sg13_lv_pmos 4 0.35 4    ncp  vcp    vcp vdda
        xbpc  sg13_lv_pmos 5 0.35 4    nbp  vbp    vcp vdda
        xbpl  sg13_lv_pmos 4 0.35 2    vdda nbp    vbp vdda
        xckp  sg13_lv_pmos 4 0.13 2    vdda ckd    ck  vdda
        xckbp sg13_lv_pmos 4 0.13 2    vdda ckbd   ckb vdda
        xsup  sg13_lv_pmos 0.3 20 1    vdda su     vssa vdda
    }

    # vcn buffer input pair and tail, pump NMOS
    set e4 [apart $e3 6 8 -1]
    row N1 0 $e4 n "" 10 8 {
        xbfi1 sg13_lv_nmos 5 0.5 8     bt   bd     vcnr vssa
        xbfo1 sg13_lv_nmos 5 0.5 8     bt   vcnbuf vcn  vssa
        xbfo2 sg13_lv_nmos 5 0.5 8     bt   vcnbuf vcn  vssa
        xbfi2 sg13_lv_nmos 5 0.5 8     bt   bd     vcnr vssa
        xbft  sg13_lv_nmos 5.5 1 16    vssa bt     vbn  vssa
        xckn  sg13_lv_nmos 2 0.13 2    vssa ckd    ck   vssa
        xckbn sg13_lv_nmos 2 0.13 2    vssa ckbd   ckb  vssa
        xpan  sg13_lv_nmos 2 0.13 1    vpb  pa     pb   vssa
        xpbn  sg13_lv_nmos 2 0.13 1    vpb  pb     pa   vssa
        xpre  sg13_lv_nmos 1 0.13 1    vdda vpump  vdda vssa
    }

    # constant-gm core, tie strip 1.0 um from N1's
    set e5 [expr {$e4 - 6.2 - 1.0 - 6.7}]
    row N2 0 $e5 s "" 4 1 {
        xdeg1 sg13_lv_nmos 6 4 8  ndeg vpg vbn vssa
        xref  sg13_lv_nmos 6 1 1  vssa vbn vbn vssa
        xdeg2 sg13_lv_nmos 6 4 8  ndeg vpg vbn vssa
    }

    # P cascode mirror, start-up, common-mode replicas and pump follower
    set e6 [apart $e5 1 6 -1]
    row N3 0 $e6 n "" 9 6 {
        xcpg   sg13_lv_nmos 10 10 2   vssa vcd  vcd  vssa
        xcpn   sg13_lv_nmos 10 10 2   vssa vcp  vcd  vssa
        xsdn   sg13_lv_nmos 4 0.5 1   vssa su   vbn  vssa
        xskick sg13_lv_nmos 1 0.5 1   vbn  vpg  su   vssa
        xbpn   sg13_lv_nmos 3 1 1     vssa vbp  vbn  vssa
        xpbk   sg13_lv_nmos 3 1 1     vssa vpb  vbn  vssa
        xcmin  sg13_lv_nmos 5 0.5 1   ncmi vcmi vcmi vssa
        xfbf   sg13_lv_nmos 6 0.5 2   nfb  vfb  vfb  vssa
        xfbr   sg13_lv_nmos 1.3 0.5 1 nfc  nfb  nfb  vssa
        xpbf   sg13_lv_nmos 5 0.5 4   vpb  vdda vfb  vssa
    }

    # resistor bars east of the rows, north heads on one line; xrfb in two
    # bars in series
    set north_head 3.0
    set x 0
    foreach device [array names placed] {
        set x [expr {max($x, [lindex $placed($device) 4] + 2.0)}]
    }
    foreach {name w l top bottom channel_top channel_bottom} {
        xrcn   0.5 43.05 ncn  vssa P1.sd N1.sd
        xrcp   0.5 48    ncp  vdda P3.sd N3.sd
        xrdeg  1   35    vssa ndeg P3.sd N2.sd
        xrfb1  0.5 49.3  mid  nfc  {} N3.sd
        xrfb2  0.5 49.3  mid  vssa {} N3.sd
    } {
        resistor $name $w $l $x $north_head $top $bottom $channel_top $channel_bottom
        set xres($name) $x
        set x [expr {$x + 2.0}]
    }
    wire m1 mid [expr {$xres(xrfb1) - 0.3}] [expr {$north_head + 0.1}] [expr {$xres(xrfb2) + 0.3}] [expr {$north_head + 0.6}]
    resistor xrcmi 0.5 25.7 $x [expr {$north_head - 20.0}] vssa ncmi N1.sd N3.sd

    # Outline of the rows and resistors. The capacitors stand in two tiers:
    # the vcn and vbn pair west of the rows, the pump's east of them, and the
    # quiet references' below them.
    set west -2.5
    set top [expr {$e1 + 5.7 + 0.6}]
    set bottom [expr {$e6 - 10.7 - 0.6}]
    set middle [expr {($top + $bottom) / 2.0}]
    set north [expr {max($top, $middle + 29.1)}]
    set mim_low [expr {$bottom - 6.4}]

    # spine columns at the west edge and east of the resistors
    set west_vcn -1.2
    set west_vbn -1.65
    foreach net {ckd ckbd pa pb vssa vpb vpump} {
        set east_spine($net) $x
        set x [expr {$x + 0.45}]
    }

    # west tier: vcn beside the rows, vbn beyond it, vcn's second half below
    set via_x [expr {$west - 1.1}]
    set ccn_x [expr {$via_x - 1.6 - 28.5}]
    mim xccn1 57 $ccn_x $middle
    mim xccn2 57 $ccn_x [expr {$mim_low - 28.5}]
    wire m6 vcn [expr {$ccn_x - 5.0}] [expr {$middle - 28.0}] [expr {$ccn_x + 5.0}] [expr {$mim_low - 1.0}]
    set y_vcn [expr {$middle + 10.0}]
    set y_vbn $middle
    set y_vss [expr {$middle - 10.0}]
    top_tap vcn $via_x $y_vcn $ccn_x $west_vcn m5
    set cbn_x [expr {$ccn_x - 28.5 - 4.5 - 17.5}]
    mim xcbn 35 $cbn_x $middle
    top_tap vbn [expr {$cbn_x + 17.5 + 1.6}] $y_vbn $cbn_x $west_vbn m4
    wire m5 vssa [expr {$cbn_x + 18.1}] [expr {$y_vss - 1.0}] [expr {$ccn_x - 29.1}] [expr {$y_vss + 1.0}]
    wire m5 vssa [expr {$ccn_x + 29.1}] [expr {$y_vss - 0.36}] 0.85 [expr {$y_vss + 0.36}]
    via via4 0.75 $y_vss
    wire m5 vssa [expr {$ccn_x - 10.0}] [expr {$middle - 29.1}] [expr {$ccn_x + 10.0}] [expr {$mim_low + 0.6}]

    # references below the rows, each rising to its spine on Metal5
    set run(vcmi) [expr {$bottom - 2.0}]
    set run(vcp) [expr {$bottom - 3.0}]
    set run(vbp) [expr {$bottom - 1.0}]
    set spine_x(vcmi) [expr {[west_of xsup] - 0.1}]
    set spine_x(vcp) [gate_x xcpp]
    set spine_x(vbp) [gate_x xbpl]
    set xm 0.5
    foreach {name net size strap} {xccmi vcmi 40 37.5 xccp vcp 25 2.0 xcbp vbp 25 2.0} {
        set xc [expr {$xm + $size / 2.0}]
        mim $name $size $xc [expr {$mim_low - $size / 2.0}]
        set xs [expr {$xm + $strap}]
        wire m6 $net [expr {$xs - 1.0}] [expr {$mim_low - 1.0}] [expr {$xs + 1.0}] [expr {$run($net) + 0.65}]
        via via5 $xs $run($net)
        wire m5 $net [expr {min($xs, $spine_x($net)) - 0.36}] [expr {$run($net) - 0.36}] [expr {max($xs, $spine_x($net)) + 0.36}] [expr {$run($net) + 0.36}]
        via via4 $spine_x($net) $run($net)
        set xm [expr {$xm + $size + 3.0}]
    }
    set references_east [expr {$xm - 3.0}]
    wire m5 vssa [expr {$ccn_x + 29.1}] [expr {$mim_low - 21.0}] [expr {$xm - 3.0 + 0.6}] [expr {$mim_low - 19.0}]

    # pump: follower and output capacitors east of the rows, flying
    # capacitors below them
    set xm [expr {$east_spine(vpump) + 4.0}]
    mim xcpbd 37 [expr {$xm + 18.5}] $middle
    top_tap vpb [expr {$xm - 1.6}] $y_vbn [expr {$xm + 18.5}] $east_spine(vpb) m5
    set xp [expr {$xm + 37.0 + 4.5}]
    mim xcpump 52 [expr {$xp + 26.0}] $middle
    top_tap vpump [expr {$xp - 1.6}] $y_vcn [expr {$xp + 26.0}] $east_spine(vpump) m4
    wire m5 vssa [expr {$east_spine(vssa) - 0.1}] [expr {$y_vss - 0.36}] [expr {$xm - 0.5}] [expr {$y_vss + 0.36}]
    via via4 $east_spine(vssa) $y_vss
    wire m5 vssa [expr {$xm + 37.5}] [expr {$y_vss - 1.0}] [expr {$xp - 0.5}] [expr {$y_vss + 1.0}]
    set xm [expr {max($xm, $references_east + 3.0)}]

    set run(pa) [expr {$bottom - 3.0}]
    set run(ckd) [expr {$bottom - 4.0}]
    set run(pb) [expr {$bottom - 1.0}]
    set run(ckbd) [expr {$bottom - 2.0}]
    foreach {name top_net bottom_net xc} [list xcpa pa ckd [expr {$xm + 22.5}] xcpb pb ckbd [expr {$xm + 45.0 + 3.0 + 22.5}]] {
        mim $name 45 $xc [expr {$mim_low - 22.5}]
        set xs [expr {$xc - 20.0}]
        wire m6 $top_net [expr {$xs - 1.0}] [expr {$mim_low - 1.0}] [expr {$xs + 1.0}] [expr {$run($top_net) + 0.65}]
        via via5 $xs $run($top_net)
        wire m5 $top_net [expr {$east_spine($top_net) - 0.36}] [expr {$run($top_net) - 0.36}] [expr {$xs + 0.36}] [expr {$run($top_net) + 0.36}]
        via via4 $east_spine($top_net) $run($top_net)
        set xb [expr {$xc - 16.0}]
        wire m5 $bottom_net [expr {$xb - 0.36}] [expr {$mim_low + 0.3}] [expr {$xb + 0.36}] [expr {$run($bottom_net) + 0.36}]
        wire m5 $bottom_net [expr {$east_spine($bottom_net) - 0.36}] [expr {$run($bottom_net) - 0.36}] [expr {$xb + 0.36}] [expr {$run($bottom_net) + 0.36}]
        via via4 $east_spine($bottom_net) $run($bottom_net)
    }

    # vpg: the mirror gates, the diode, the core's drain and the kick
    spine vpg [between xsrcp2 xmirp2] {P1.g P2.sd N2.sd}
    spine vpg [between xskick xbpn] {N2.sd N3.sd}

    # vbn: the core's node, the tail gates and their decoupling
    spine vbn [between xsrcp1 xsrcp2] {P2.sd N2.g} {} $north
    spine vbn [stripe xref 1] {N1.g N2.sd N2.g}
    spine vbn [gate_x xbpn] {N2.g N3.g N3.sd}
    spine vbn $west_vbn P2.sd $y_vbn

    # vcn buffer
    spine vcn [between xbfm1 xbfm2] {P1.sd N1.g} {} $north
    spine vcn $west_vcn P1.sd $y_vcn
    spine vcnbuf [between xbfo2 xbfi2] {P3.sd N1.sd} {} $north
    spine vcnr [west_of xcnd] {P1.sd P3.sd N1.g}
    spine ncn [stripe xcnd 5] {P1.sd P3.g}
    spine bd [between xbfd1 xbfm1] {P3.g P3.sd N1.sd}

    # replicas
    spine vfb [stripe xpbf 1] {P1.sd N3.g N3.sd}
    spine vcmi $spine_x(vcmi) {P2.sd N3.g N3.sd} $run(vcmi) $north
    spine vcd [between xcpn xsdn] {P2.sd N3.g N3.sd}
    spine vcp $spine_x(vcp) {P3.g P3.sd N3.sd} $run(vcp) $north
    spine vbp $spine_x(vbp) {P3.g P3.sd N3.sd} $run(vbp) $north
    spine su [stripe xsdn 0] {P3.sd N3.sd N3.g}
    spine nfb [stripe xfbr 1] {N3.g N3.sd}

    # pump
    spine ck [expr {[west_of xckp] - 0.35}] {P3.g N1.g} {} $north
    spine ckb [expr {[west_of xckbp] - 0.35}] {P3.g N1.g} {} $north
    spine ckd [stripe xckp 1] {P3.sd N1.sd}
    spine ckbd [stripe xckbp 1] {P3.sd N1.sd}
    spine pa [stripe xpap 1] {P1.sd P1.g N1.sd N1.g}
    spine pb [stripe xpbp 1] {P1.sd P1.g N1.sd N1.g}
    spine vpump [west_of xpap] {P1.sd N1.sd} {} $north
    spine vpb [stripe xpbf 0] {N1.sd N3.sd}
    spine ckd $east_spine(ckd) N1.sd $run(ckd)
    spine ckbd $east_spine(ckbd) N1.sd $run(ckbd)
    spine pa $east_spine(pa) N1.sd $run(pa)
    spine pb $east_spine(pb) N1.sd $run(pb)
    spine vpb $east_spine(vpb) N1.sd $y_vbn
    spine vpump $east_spine(vpump) N1.sd $y_vcn
    spine vssa $east_spine(vssa) N3.sd $y_vss

    # supplies
    spine vdda 0.3 {P1.sd P2.sd P3.sd} {} $north
    spine vdda [stripe xpre 0] {P3.sd N1.g N1.sd N3.sd}
    spine vssa 0.75 {P3.sd N1.sd N2.sd N3.sd} $y_vss $north
    spine vssa [gate_x xsup] {P3.g P3.sd}

    route
    label_ports {vbn vcn vcnbuf vcp vbp vcmi vpump ck ckb vdda vssa}
    gds write $out/bias.gds
}

# Device entries for row: a split device's west half as given, then its east
# half as the mirror image, with the stripe nets swapped where a half has an
# odd number of fingers
proc halves {devices} {
    set west {}
    set east {}
    foreach {name type w l nf even odd gate bulk} $devices {
        set west [concat $west [list ${name}_w $type $w $l $nf $even $odd $gate $bulk]]
        if {$nf % 2} {
            set east [concat [list ${name}_e $type $w $l $nf $odd $even $gate $bulk] $east]
        } else {
            set east [concat [list ${name}_e $type $w $l $nf $even $odd $gate $bulk] $east]
        }
    }
    list $west $east
}

# x0 for row that centres devices on x = 0
proc centred {devices {gap 0.7}} {
    set width 0
    set count 0
    foreach {name type w l nf even odd gate bulk} $devices {
        set width [expr {$width + $nf * ($l + 0.38) + 0.3}]
        incr count
    }
    expr {-($width + ($count - 1) * $gap) / 2.0 - 0.9}
}

proc draw_ota {} {
    global out slots placed

    new_cell ota

    # Sizes of ota in cells/ota.sp at k = 1, as finger width, length and
    # finger count. Split devices are drawn as two mirrored halves.
    array set size {
        tail  {10 1 12}
        sw    {5 0.13 4}
        in    {5 0.5 10}
        cas   {10 0.5 8}
        load  {10 0.35 16}
        pcas  {10 0.35 40}
        bsw   {4 0.13 6}
        bt    {1.5 0.5 8}
        bk    {4 1 1}
        gn    {2 0.13 2}
        cl    {2 0.13 1}
        invn  {2 0.13 1}
        invp  {2 0.13 2}
    }
    foreach key [array names size] {
        lassign $size($key) w($key) l($key) nf($key)
        set half($key) [expr {$nf($key) / 2}]
    }
    set n sg13_lv_nmos
    set p sg13_lv_pmos

    # input quads, a north of b, each pair's halves in the order 1 2 2 1
    # between dummies
    foreach pair {a b} {
        lassign [halves [list \
            xin${pair}1 $n $w(in) $l(in) $half(in) s$pair d${pair}1 inp$pair vssa \
            xin${pair}2 $n $w(in) $l(in) $half(in) s$pair d${pair}2 inn$pair vssa]] west east
        set dummy [list dummy_${pair} $n $w(in) $l(in) 1 vssa vssa vssa vssa]
        set quad($pair) [concat [lreplace $dummy 0 0 dummy_${pair}_w] $west $east [lreplace $dummy 0 0 dummy_${pair}_e]]
    }
    set e_ia 0.0
    row IA [centred $quad(a)] $e_ia n "" 5 4 $quad(a)
    set e_ib [expr {$e_ia - $w(in) - 0.7 - 1.2 - 0.45 * 3 - 0.22}]
    row IB [centred $quad(b)] $e_ib n "" 5 4 $quad(b)

    # tail halves outside the source switches
    lassign [halves [list \
        xtail $n $w(tail) $l(tail) $half(tail) vssa tail vbn vssa \
        xswb $n $w(sw) $l(sw) $half(sw) tail sb selb vssa \
        xswa $n $w(sw) $l(sw) $half(sw) tail sa sela vssa]] west east
    set devices [concat $west $east]
    set e_st [expr {$e_ib - $w(in) - 0.7 - 1.2 - 0.45 * 3 - 0.22}]
    row ST [centred $devices] $e_st n "" 5 4 $devices

    # N cascodes with outn and outp alternating; select and booster sinks of
    # side 1 west, side 2 east, each booster sink outside its cascode gate's
    # pull-down so that the parent can join the two port pairs nested
    lassign [halves [list \
        xcasb1 $n $w(cas) $l(cas) $half(cas) db1 outn gcb1 vssa \
        xcasa2 $n $w(cas) $l(cas) $half(cas) da2 outp gca2 vssa \
        xcasa1 $n $w(cas) $l(cas) $half(cas) da1 outn gca1 vssa \
        xcasb2 $n $w(cas) $l(cas) $half(cas) db2 outp gcb2 vssa]] west east
    set devices [concat [list \
        xinvan $n $w(invn) $l(invn) $nf(invn) selan vssa  sela  vssa \
        xcla1  $n $w(cl) $l(cl) $nf(cl)       da1   vssa  selan vssa \
        xclb1  $n $w(cl) $l(cl) $nf(cl)       db1   vssa  selbn vssa \
        xgan1  $n $w(gn) $l(gn) $nf(gn)       vssa  gca1  selan vssa \
        xgbn1  $n $w(gn) $l(gn) $nf(gn)       vssa  gcb1  selbn vssa \
        xbkb1  $n $w(bk) $l(bk) $nf(bk)       boostb1 vssa vbn  vssa \
        xbka1  $n $w(bk) $l(bk) $nf(bk)       boosta1 vssa vbn  vssa \
    ] $west $east [list \
        xbka2  $n $w(bk) $l(bk) $nf(bk)       vssa boosta2 vbn  vssa \
        xbkb2  $n $w(bk) $l(bk) $nf(bk)       vssa boostb2 vbn  vssa \
        xgbn2  $n $w(gn) $l(gn) $nf(gn)       vssa  gcb2  selbn vssa \
        xgan2  $n $w(gn) $l(gn) $nf(gn)       vssa  gca2  selan vssa \
        xclb2  $n $w(cl) $l(cl) $nf(cl)       vssa  db2   selbn vssa \
        xcla2  $n $w(cl) $l(cl) $nf(cl)       vssa  da2   selan vssa \
        xinvbn $n $w(invn) $l(invn) $nf(invn) vssa  selbn selb  vssa \
    ]]
    set e_c [expr {$e_st - $w(tail) - 0.7 - 1.2 - 0.45 * 7 - 0.22}]
    row C [centred $devices] $e_c n "" 14 8 $devices

    # P cascodes in quarters, n and p alternating as in the N cascodes, tie
    # strip 1.6 um from C's
    set quarter [expr {$nf(pcas) / 4}]
    lassign [halves [list \
        xpcn1 $p $w(pcas) $l(pcas) $quarter yn outn vcp vdda \
        xpcp1 $p $w(pcas) $l(pcas) $quarter yp outp vcp vdda \
        xpcn2 $p $w(pcas) $l(pcas) $quarter yn outn vcp vdda \
        xpcp2 $p $w(pcas) $l(pcas) $quarter yp outp vcp vdda]] west east
    set devices [concat $west $east]
    set e_pc [expr {$e_c - 2 * $w(cas) - 2 * 0.7 - 1.6}]
    row PC [centred $devices] $e_pc s "" 8 3 $devices

    # P loads on the axis, boosters and select PMOS of side 1 west, side 2 east
    lassign [halves [list \
        xbsb $p $w(bsw) $l(bsw) [expr {$nf(bsw) / 2}] vcn bb selbn vdda \
        xbsa $p $w(bsw) $l(bsw) [expr {$nf(bsw) / 2}] vcn ba selan vdda \
        xldn $p $w(load) $l(load) $half(load) vdda yn vcmfb vdda \
        xldp $p $w(load) $l(load) $half(load) vdda yp vcmfb vdda]] west east
    set devices [concat [list \
        xinvap $p $w(invp) $l(invp) $nf(invp) vdda selan   sela vdda \
        xbta1  $p $w(bt) $l(bt) $nf(bt)       ba   boosta1 da1  vdda \
        xbtb1  $p $w(bt) $l(bt) $nf(bt)       bb   boostb1 db1  vdda \
    ] $west $east [list \
        xbtb2  $p $w(bt) $l(bt) $nf(bt)       bb   boostb2 db2  vdda \
        xbta2  $p $w(bt) $l(bt) $nf(bt)       ba   boosta2 da2  vdda \
        xinvbp $p $w(invp) $l(invp) $nf(invp) vdda selbn   selb vdda \
    ]]
    set e_pl [apart $e_pc 3 6 -1]
    row PL [centred $devices] $e_pl n "" 10 6 $devices

    set north [expr {$e_ia + 0.22 + 0.45 * 4 + 0.3}]
    set south [expr {$e_pl - $w(load) - 0.7 - 0.6}]

    # Spines in mirrored pairs, so that every net is symmetric about the axis
    # on its own. Inputs north, the rest south.
    foreach {net x only stops edge} [list \
        inna  [stripe xina2_e 2] IA.g {} $north \
        inpa  [stripe xina1_e 3] IA.g {} $north \
        innb  14.4 IB.g {} $north \
        inpb  16.2 IB.g {} $north \
        vssa  15.3 {IA.sd IB.sd} {} $north \
        vssa  17.1 {IA.sd IB.sd} {} $north \
        sa    [stripe xswa_e 1] {IA.sd ST.sd} {} {} \
        sb    [stripe xswb_e 1] {IB.sd ST.sd} {} {} \
        da2   4.05 {IA.sd C.sd} {} {} \
        db2   4.95 {IB.sd C.sd} {} {} \
        da1   9.9 {IA.sd C.sd} {} {} \
        db1   10.8 {IB.sd C.sd} {} {} \
        vssa  13.5 {IA.sd IB.sd ST.sd C.sd} {} $north \
        vbn   [between xbka2 xbkb2] {ST.g C.g} {} $south \
        outp  6.0 {C.sd PC.sd} {} $south \
        outn  14.4 {C.sd PC.sd} {} $south \
        yp    3.0 {PC.sd PL.sd} {} {} \
        yn    12.0 {PC.sd PL.sd} {} {} \
        vcmfb 0.9 PL.g {} $south \
        vcn   [between xbsa_e xbsb_e] PL.sd {} $south \
        vdda  31.0 {PC.sd PL.sd} {} $south \
    ] {
        spine $net $x $only $stops $edge
        spine $net [expr {-$x}] $only $stops $edge
    }
    spine vcp 0 PC.g {} $south
    spine vssa -13.5 C.sd {} $south

    # The two nets of each differential pair get tracks of one length, across
    # the whole row, because their devices' halves sit at different distances
    # from the axis.
    foreach {channel outer nets} {
        C.sd xcasb1_e {outp outn da1 da2 db1 db2}
        PC.sd xpcn1_e {outp outn yp yn}
        PL.sd xldn_e {yp yn}
    } {
        set reach_x [lindex $placed($outer) 4]
        foreach net $nets {
            reach $net $channel [expr {-$reach_x}]
            reach $net $channel $reach_x
        }
    }

    # each side's select, booster and cascode gate nets at its own end
    foreach {net x only edge} [list \
        sela    [expr {[west_of xinvan] - 1.2}] {ST.g C.g PL.g} $south \
        selan   [between xinvan xcla1] {C.sd C.g PL.sd PL.g} {} \
        da1     [between xcla1 xclb1] {C.sd PL.g} {} \
        db1     [between xclb1 xgan1] {C.sd PL.g} {} \
        gca1    [stripe xgan1 1] {C.g C.sd} $south \
        gcb1    [stripe xgbn1 1] {C.g C.sd} $south \
        boosta1 [stripe xbka1 0] {C.sd PL.sd} $south \
        boostb1 [stripe xbkb1 0] {C.sd PL.sd} $south \
        selb    [expr {[lindex $placed(xinvbn) 4] + 1.2}] {ST.g C.g PL.g} $south \
        selbn   [between xclb2 xinvbn] {C.sd C.g PL.sd PL.g} {} \
        da2     [between xclb2 xcla2] {C.sd PL.g} {} \
        db2     [between xgan2 xclb2] {C.sd PL.g} {} \
        gca2    [stripe xgan2 1] {C.g C.sd} $south \
        gcb2    [stripe xgbn2 1] {C.g C.sd} $south \
        boosta2 [stripe xbka2 1] {C.sd PL.sd} $south \
        boostb2 [stripe xbkb2 1] {C.sd PL.sd} $south \
    ] {
        spine $net $x $only {} $edge
    }

    route
    label_ports {inpa inna inpb innb outp outn vcmfb sela selb vbn vcn vcp boosta1 gca1 boosta2 gca2 boostb1 gcb1 boostb2 gcb2 vdda vssa}
    gds write $out/ota.gds
}

# Stage 1-2 core from the drawn cells

# a drawn cell placed with its origin at x y, mirrored about x = 0 if asked
proc place {cell name x y {mirror 0}} {
    global instances
    box values 0 0 0 0
    if {$mirror} {
        getcell $cell h child 0 0 parent [snap $x]um [snap $y]um
    } else {
        getcell $cell child 0 0 parent [snap $x]um [snap $y]um
    }
    identify $name
    set instances($name) [list $cell $x $y $mirror]
}

# where a placed cell's port label lies in the core, {layer x y}
proc port_of {name net {index 0}} {
    global instances pins
    lassign $instances($name) cell x0 y0 mirror
    lassign [lindex $pins($cell,$net) $index] layer x y
    list $layer [expr {$mirror ? $x0 - $x : $x0 + $x}] [expr {$y0 + $y}]
}

# A Metal4 port on a placed cell's north or south edge into a channel as a
# terminal of the core net
proc edge_port {name net core_net channel outward {index 0}} {
    global terminals outlines instances
    lassign [port_of $name $net $index] layer x y
    lassign $instances($name) cell x0 y0
    lassign $outlines($cell) x1 y1 x2 y2
    set edge [expr {$outward > 0 ? $y0 + $y2 : $y0 + $y1}]
    lappend terminals [list $core_net $channel $x $edge m4 $outward {}]
}

# A Metal3 port on a placed cell's side edge out to a spine at x on a stub;
# returns the y that the spine must reach
proc side_port {name net core_net x} {
    global outlines instances pins
    lassign [port_of $name $net] layer xl y
    lassign $instances($name) cell x0 y0 mirror
    lassign $outlines($cell) x1 y1 x2 y2
    lassign [lindex $pins($cell,$net) 0] layer x_local
    set local [expr {abs($x_local - $x1) < abs($x_local - $x2) ? $x1 : $x2}]
    set edge [expr {$mirror ? $x0 - $local : $x0 + $local}]
    set inside [expr {$x > $edge ? -0.2 : 0.2}]
    wire m3 $core_net [expr {min($edge + $inside, $x - 0.05) - 0.1}] [expr {$y - 0.1}] [expr {max($edge + $inside, $x + 0.05) + 0.1}] [expr {$y + 0.1}]
    via via3 $x $y
    return $y
}

proc draw_core12 {} {
    global out slots instances pins outlines shapes span terminals

    foreach cell {ota cmfb mdac_sw12 boot mdac_units bias} {
        load $cell
        select top cell
        set outlines($cell) [box values]
    }
    new_cell core12
    array unset instances

    # Floorplan, x = 0 on OTA-A's axis and the top at OTA-A's north edge
    set routing 11.0
    set plates 4.0
    set south_ports 7.0
    set below_ota 6.0
    lassign $outlines(ota) ox1 oy1 ox2 oy2
    set top $oy2
    place ota xota 0 0
    lassign $outlines(cmfb) cx1 cy1 cx2 cy2
    set cmfb_y [expr {$oy1 - $below_ota - $cy2}]
    place cmfb xcmfb 0 $cmfb_y
    lassign $outlines(mdac_sw12) sx1 sy1 sx2 sy2
    set column [expr {-max(-$ox1, $ox2) - $routing}]
    set sw_y [expr {$top - $sy2}]
    place mdac_sw12 xmdac1 [expr {$column - $sx2}] $sw_y
    place mdac_sw12 xmdac2 [expr {-$column + $sx2}] $sw_y 1
    lassign $outlines(boot) bx1 by1 bx2 by2
    # Boosters 0.5 um apart, because each one's TopMetal1 strap ends at its
    # north edge, 1.5 um from the MIM plate of the one above.
    set y [expr {$sw_y + $sy1 - $south_ports + 0.5}]
    foreach west {xbip xbin xba2p} east {xba2n xba1p xba1n} {
        set y [expr {$y - 0.5 - $by2}]
        place boot $west [expr {$column - $bx2}] $y
        place boot $east [expr {-$column + $bx2}] $y 1
        set y [expr {$y + $by1}]
    }
    set column_south $y
    lassign $outlines(mdac_units) ux1 uy1 ux2 uy2
    set array [expr {$column - ($sx2 - $sx1) - $plates}]
    place mdac_units xcap1 [expr {$array - $ux2}] [expr {$top - $uy2}]
    place mdac_units xcap2 [expr {-$array + $ux2}] [expr {$top - $uy2}] 1

    # BIAS below a channel across the core, with its rows and resistors under
    # the CMFB. Its origin is placed so that none of its north ports lines up
    # with a line that comes down into the channel from above.
    set h0_top [expr {min($cmfb_y + $cy1, $column_south) - 0.6}]
    set h0_slots 34
    channel H0 $h0_top -1 $h0_slots
    lassign $outlines(bias) ax1 ay1 ax2 ay2
    set bias_north [expr {$h0_top - 0.45 * $h0_slots - 0.5}]
    place bias xbias -38.5 [expr {$bias_north - $ay2}]

    # Channels below OTA-A and below each switch cell. vcp leaves OTA-A on
    # the axis right above the CMFB's vcmfb, so its track is the first and
    # vcmfb's the third.
    channel G1 [expr {$oy1 - 0.6}] -1 9
    array set slots {G1,vcp 0 G1,vcmfb 2}
    channel S1 [expr {$sw_y + $sy1 - 0.6}] -1 13
    channel S2 [expr {$sw_y + $sy1 - 0.6}] -1 13

    # switch cells' south ports
    foreach {name map} {
        xmdac1 {vdda vdda vssa vssa pa p2 pab p2b pe p1e hi h1 lo l1 vrefp vrefp vrefn vrefn gsp gip gsn gin gfp ga2p gfn ga2n}
        xmdac2 {vdda vdda vssa vssa pa p1 pab p1b pe p2e hi h2 lo l2 vrefp vrefp vrefn vrefn gsp ga2p gsn ga2n gfp ga1p gfn ga1n}
    } {
        set channel [expr {$name eq "xmdac1" ? "S1" : "S2"}]
        foreach {net core_net} $map {
            edge_port $name $net $core_net $channel -1
        }
    }

    # OTA-A's south ports, each port's twin at -x as well where both are used
    lassign [port_of xota outp] layer x_outp
    lassign [port_of xota outn] layer x_outn
    lassign [port_of xota vcmfb] layer x_vcmfb
    foreach {net core_net x} [list \
        outp oap $x_outp outp oap [expr {-$x_outp}] \
        outn oan $x_outn outn oan [expr {-$x_outn}] \
        vcmfb vcmfb $x_vcmfb vcmfb vcmfb [expr {-$x_vcmfb}] vcp vcp 0] {
        lappend terminals [list $core_net G1 $x $oy1 m4 -1 {}]
    }
    foreach {net core_net} {boosta1 gca1 gca1 gca1 boostb1 gcb1 gcb1 gcb1 boosta2 gca2 gca2 gca2 boostb2 gcb2 gcb2 gcb2} {
        edge_port xota $net $core_net G1 -1
    }
    foreach {net core_net} {outp oap outn oan vcmfb vcmfb} {
        edge_port xcmfb $net $core_net G1 1
    }
    foreach net {vcm vbp p1 p1b p2 p2b vdda vssa} {
        edge_port xcmfb $net $net H0 -1
    }
    foreach {net core_net} {vdda vdda vssa vssa vbn vbn vcn vcn vcnbuf vcn vcp vcp vbp vbp vcmi vcmi vpump vpump ck p1 ckb p1b} {
        edge_port xbias $net $core_net H0 1
    }

    # OTA-A's bias, supply and select ports straight down to H0 beside the
    # CMFB. vcp leaves the axis along G1 first.
    foreach {net sign} {vcn -1 vbn -1 vdda -1 vdda 1 sela -1 selb 1} {
        lassign [port_of xota $net] layer x
        spine $net [expr {$sign * abs($x)}] H0 $oy1
        extend $net H0 [expr {$sign * abs($x)}]
    }
    spine vcp [expr {$cx1 - 1.65}] {G1 H0}

    # routing channels between the columns and OTA-A
    set lines(1) {gip gin vinp vinn p1 p1b p2 p2b l1 h1 p1e vrefp vrefn vcmi vpump ga2p ga2n vdda vssa oan oap}
    set lines(2) {ga1p ga1n - - p1 p1b p2 p2b l2 h2 p2e vrefp vrefn vcmi vpump ga2p ga2n vdda vssa oan oap}
    foreach side {1 2} sign {1 -1} {
        set k 0
        foreach net $lines($side) {
            set line_x($side,$net) [expr {$sign * ($column + 0.5 + 0.45 * $k)}]
            set stops($side,$net) {}
            incr k
        }
    }
    foreach {side name map} {
        1 xmdac1 {inp vinp inn vinn outp oap outn oan vcmi vcmi vpump vpump}
        1 xbip {in vinp g gip ck p1 ckb p1b vdda vdda vssa vssa}
        1 xbin {in vinn g gin ck p1 ckb p1b vdda vdda vssa vssa}
        1 xba2p {in oap g ga2p ck p2 ckb p2b vdda vdda vssa vssa}
        2 xmdac2 {inp oap inn oan outp oap outn oan vcmi vcmi vpump vpump}
        2 xba2n {in oan g ga2n ck p2 ckb p2b vdda vdda vssa vssa}
        2 xba1p {in oap g ga1p ck p1 ckb p1b vdda vdda vssa vssa}
        2 xba1n {in oan g ga1n ck p1 ckb p1b vdda vdda vssa vssa}
    } {
        foreach {net core_net} $map {
            lappend stops($side,$core_net) [side_port $name $net $core_net $line_x($side,$core_net)]
        }
    }
    foreach side {1 2} channel {S1 S2} {
        foreach net $lines($side) {
            if {$net eq "-"} continue
            set only [list $channel H0]
            if {$net in {oap oan}} { set only G1 }
            if {$net in {gip gin}} { set only $channel }
            if {$net eq "vssa"} { lappend stops($side,$net) $top }
            spine $net $line_x($side,$net) $only $stops($side,$net)
            if {"H0" in $only} { extend $net H0 $line_x($side,$net) }
        }
    }

    # bottom-plate lines from each switch cell's outer edge to the ends of its
    # array's buses
    foreach side {1 2} sign {1 -1} name {xmdac1 xmdac2} units {xcap1 xcap2} {
        set k 0
        foreach group {nf na nb pb pa pf} {
            set net b$side$group
            set x [expr {$sign * ($array + 0.5 + 0.45 * $k)}]
            set y_top [side_port $name b$group $net $x]
            lassign [port_of $units b$group] layer xl y_bus
            set end [expr {$sign * ($array - 0.2)}]
            wire m3 $net [expr {min($x, $end) - 0.15}] [expr {$y_bus - 0.1}] [expr {max($x, $end) + 0.15}] [expr {$y_bus + 0.1}]
            via via3 $x $y_bus
            via [expr {$layer eq "m2" ? "via2" : "via3"}] $end $y_bus
            wire m4 $net [expr {$x - 0.1}] [expr {$y_bus - 0.15}] [expr {$x + 0.1}] [expr {$y_top + 0.15}]
            incr k
        }
    }

    route

    # Summing nodes. Each array's nearer xp trunk and its xn trunk rise on
    # TopMetal2 to one line each, xp's below xn's, over a Metal5 plane on vssa
    # and between TopMetal2 guards on vssa. Each drop to a Metal4 port goes
    # down on TopMetal1 through a hole in the plane.
    set plane_low [expr {$top + 0.1}]
    set plane_high [expr {$top + 20.0}]
    set line(p) [expr {$top + 5.0}]
    set line(n) [expr {$top + 13.0}]
    set guards [list [expr {$top + 9.0}] [expr {$top + 17.0}]]
    lassign [port_of xota inna] layer x_inna
    lassign [port_of xota inpa] layer x_inpa
    lassign [port_of xota innb] layer x_innb
    lassign [port_of xota inpb] layer x_inpb
    # Drops, each from its Metal4 port to x_drop. Ports closer than the
    # TopMetal1 spacing allows (a switch cell's xp and xn, OTA-A's stage 2
    # inputs) jog apart on Metal4 first.
    set drops {}
    foreach side {1 2} sw {xmdac1 xmdac2} {
        foreach kind {p n} {
            set net x$side$kind
            lassign [port_of $sw x$kind] layer x_port
            set x_drop [expr {$x_port + ($kind eq "p" ? -1.6 : 2.0) * ($side == 1 ? 1 : -1)}]
            lappend drops [list $net $x_port $x_drop]
        }
    }
    lappend drops [list x1p [expr {-abs($x_inna)}] [expr {-abs($x_inna)}]]
    lappend drops [list x1n [expr {-abs($x_inpa)}] [expr {-abs($x_inpa)}]]
    lappend drops [list x2p [expr {abs($x_innb)}] [expr {abs($x_innb) - 3.4}]]
    lappend drops [list x2n [expr {abs($x_inpb)}] [expr {abs($x_inpb) + 2.8}]]
    set holes {}
    foreach drop $drops {
        lassign $drop net x_port x_drop
        set kind [string index $net end]
        set yv4 [expr {$top + 0.7}]
        set yv5 [expr {$top + 1.7}]
        wire m4 $net [expr {$x_port - 0.1}] $top [expr {$x_port + 0.1}] [expr {$yv4 + 0.15}]
        wire m4 $net [expr {min($x_port, $x_drop) - 0.15}] [expr {$yv4 - 0.15}] [expr {max($x_port, $x_drop) + 0.15}] [expr {$yv4 + 0.15}]
        via via4 $x_drop $yv4
        wire m5 $net [expr {$x_drop - 0.4}] [expr {$top + 0.3}] [expr {$x_drop + 0.4}] [expr {$top + 2.1}]
        via via5 $x_drop $yv5
        wire m6 $net [expr {$x_drop - 0.82}] [expr {$yv5 - 0.82}] [expr {$x_drop + 0.82}] [expr {$line($kind) + 1.2}]
        wire m6 $net [expr {$x_drop - 1.2}] [expr {$line($kind) - 1.2}] [expr {$x_drop + 1.2}] [expr {$line($kind) + 1.2}]
        rect via6 [expr {$x_drop - 0.95}] [expr {$line($kind) - 0.95}] [expr {$x_drop + 0.95}] [expr {$line($kind) + 0.95}]
        lappend holes [list [expr {$x_drop - 1.0}] [expr {$x_drop + 1.0}]]
        lappend reach_x($net) $x_drop
    }

    # trunks and lines
    foreach side {1 2} units {xcap1 xcap2} {
        lassign [port_of $units xn] layer x_n
        set x_p 0
        foreach index {0 1} {
            lassign [port_of $units xp $index] layer x
            if {abs($x) < abs($x_p) || $x_p == 0} { set x_p $x }
        }
        foreach kind {p n} x [list $x_p $x_n] {
            set net x$side$kind
            wire m7 $net [expr {$x - 1.0}] [expr {$top - 0.5}] [expr {$x + 1.0}] [expr {$line($kind) + 1.0}]
            set ends [concat $reach_x($net) $x]
            set low [expr {min([tcl::mathfunc::min {*}$ends], $x) - 1.0}]
            set high [expr {max([tcl::mathfunc::max {*}$ends], $x) + 1.0}]
            wire m7 $net $low [expr {$line($kind) - 1.0}] $high [expr {$line($kind) + 1.0}]
        }
    }

    # guards, each tied down to the plane at its ends and in the middle
    lassign [port_of xcap1 xn] layer x_n1
    set guard_end [expr {abs($x_n1) - 3.5}]
    foreach y $guards {
        wire m7 vssa [expr {-$guard_end}] [expr {$y - 1.0}] $guard_end [expr {$y + 1.0}]
        foreach x [list [expr {-$guard_end + 1.5}] 4.5 [expr {$guard_end - 1.5}]] {
            rect via6 [expr {$x - 0.95}] [expr {$y - 0.95}] [expr {$x + 0.95}] [expr {$y + 0.95}]
            wire m6 vssa [expr {$x - 1.2}] [expr {$y - 1.2}] [expr {$x + 1.2}] [expr {$y + 1.2}]
            via via5 $x $y
        }
    }

    # Metal5 plane with the holes, over the arrays' north dummy rows
    lassign [port_of xcap1 VSSA] layer x_west
    set plane_west [expr {$x_west - 1.0}]
    set holes [lsort -real -index 0 $holes]
    set x $plane_west
    foreach hole $holes {
        lassign $hole x1 x2
        wire m5 vssa $x $plane_low $x1 [expr {$top + 2.7}]
        set x $x2
    }
    wire m5 vssa $x $plane_low [expr {-$plane_west}] [expr {$top + 2.7}]
    wire m5 vssa $plane_west [expr {$top + 2.7}] [expr {-$plane_west}] $plane_high
    foreach sign {1 -1} {
        wire m5 vssa [expr {$sign * $plane_west}] [expr {$top - 0.6}] [expr {$sign * ($array + 0.1)}] $plane_low
    }

    # vssa up to the plane from the routing channels and from OTA-A's north
    # vssa spines, except the two that stage 2's input jogs pass over
    foreach x [list -13.5 -15.3 -17.1 15.3 $line_x(1,vssa) $line_x(2,vssa)] {
        wire m4 vssa [expr {$x - 0.1}] [expr {$top - 0.3}] [expr {$x + 0.1}] [expr {$top + 0.55}]
        via via4 $x [expr {$top + 0.4}]
    }
    check_spacing

    # ports on their wiring, in the schematic's order
    set index 0
    foreach net {vinp vinn oap oan ga1p ga1n vrefp vrefn vcm p1 p1b p2 p2b p1e p2e sela selb h1 l1 h2 l2 vbn vcn vcp vbp vcmi vpump vdda vssa} {
        incr index
        set channel [expr {$net in {oap oan} ? "G1" : "H0"}]
        lassign $span($channel,$net) west east
        pin $net m3 [expr {$west + 0.15}] [slot_y $channel $slots($channel,$net)] $index
    }
    gds write $out/core12.gds
}

foreach cell {units boot cmfb mdac_ref12 mdac_sw12 bias ota core12} {
    if {[catch draw_$cell message]} {
        puts stderr "core12.tcl: $message"
        exit 1
    }
}
quit -noprompt
