# cap_array: Cint and Ch of both sides in one array of the cell's unit cap_cmim, with a ring of dummies
# make layout runs it in Magic with the kit's magicrc; LAYOUT_GDS names the GDS it writes

set pitch 4.0
set side 2.2
set rows 12

# one group to a column, in an order whose every group is symmetric about the array's centre. Each group
# stands in pairs of columns between vss dummy columns: a top-plate strip beside another group's would
# couple the two groups' top plates, and through the floating Ch of a one-plane accumulate that coupling
# adds to Cint. Every group has the same two pairs, so each sees the same coupling to its own columns.
set order {dummy cint_p cint_p dummy ch_p ch_p dummy cint_n cint_n dummy ch_n ch_n dummy
           ch_n ch_n dummy cint_n cint_n dummy ch_p ch_p dummy cint_p cint_p dummy}
array set top_net {cint_p sumn cint_n sump ch_p half_in_p ch_n half_in_n}
array set bottom_net {cint_p outp cint_n outn ch_p half_out_p ch_n half_out_n}

# each group's top-plate bus lies on one edge and its bottom plates leave by the other, so a group's
# two nets never run side by side outside the array
array set top_edge {cint_p top cint_n bottom ch_p top ch_n bottom}

set ports {sumn outp sump outn half_in_p half_out_p half_in_n half_out_n vss}
set columns [llength $order]

# centroids
foreach group {cint_p cint_n ch_p ch_n} {
    set sum 0
    set count 0
    for {set column 0} {$column < $columns} {incr column} {
        if {[lindex $order $column] eq $group} {
            incr sum $column
            incr count
        }
    }
    if {$count * $rows != 48 || 2 * $sum != $count * ($columns - 1)} {
        puts stderr "layout: $group has [expr {$count * $rows}] units, its centroid off the centre"
        exit 1
    }
}

# drawing helpers
source [file join [file dirname [info script]] draw.tcl]

load cap_array
tech unlock *
box 0 0 0 0

set unit [magic::gencell_makecell sg13g2::cap_cmim w $side l $side doports 1]
load cap_array

proc place {name x y} {
    global unit
    box values [snap $x]um [snap $y]um [snap $x]um [snap $y]um
    getcell $unit child 0 0
    identify $name
}

proc x_of {column} {
    global pitch
    return [expr {$column * $pitch}]
}

proc y_of {row} {
    global pitch
    return [expr {$row * $pitch}]
}

set half [expr {$side / 2.0}]
set plate [expr {$half + 0.6}]
set strip 1.0
set first_y [y_of 0]
set last_y [y_of [expr {$rows - 1}]]
set left [x_of 0]
set right [x_of [expr {$columns - 1}]]

# every bus spans the same width, so both sides' nets carry equal bus capacitance
set bus_left [x_of 1]
set bus_right [x_of [expr {$columns - 2}]]

# heights outside the array, from the dummy rows outwards: dummy plate, vss ring, two Metal3 buses,
# the TopMetal1 bus and the TopMetal2 bus
set dummy_top [y_of $rows]
set dummy_bottom [y_of -1]
array set level {
    plate 2.35  ring_in 2.95  ring_out 3.95
    near 4.6  far 6.2  bus_width 0.4
    tv2 5.5
    tm1_in 10.0  tm1_out 11.64  tm2_in 14.0  tm2_out 16.0
}
proc outward {edge distance} {
    global dummy_top dummy_bottom
    return [expr {$edge eq "top" ? $dummy_top + $distance : $dummy_bottom - $distance}]
}
proc other {edge} {
    return [expr {$edge eq "top" ? "bottom" : "top"}]
}

# active units
set index 0
for {set column 0} {$column < $columns} {incr column} {
    set group [lindex $order $column]
    if {$group eq "dummy"} continue
    set x [x_of $column]
    for {set row 0} {$row < $rows} {incr row} {
        place ${group}_$index $x [y_of $row]
        incr index
    }

    # bottom plates joined by Metal4 at the plate's edge, clear of the strip above
    for {set row 0} {$row < $rows} {incr row} {
        via via4 [expr {$x + 1.4}] [y_of $row]
    }
    rect metal4 [expr {$x + 1.2}] [expr {$first_y - 0.15}] [expr {$x + 1.6}] [expr {$last_y + 0.15}]
}

# dummy ring: each dummy's top plate is shorted to its own bottom plate through a TopVia1 outside the
# MIM, and the plates hang on the vss ring
proc dummy {name x y edge} {
    global half plate strip level
    place $name $x $y
    set sign [expr {$edge eq "top" ? 1 : -1}]
    set y_plate [expr {$y + $sign * $level(plate)}]
    set y_via [expr {$y + $sign * ($half + 0.9)}]
    rect metal5 [expr {$x - $plate}] [expr {$y + $sign * $plate}] [expr {$x + $plate}] $y_plate
    via via5 $x $y_via 0.31
    rect metal6 [expr {$x - $strip}] $y [expr {$x + $strip}] [expr {$y_via + $sign * 0.65}]
}

for {set column 0} {$column < $columns} {incr column} {
    set group [lindex $order $column]
    if {$group eq "dummy"} continue
    set x [x_of $column]
    foreach edge {top bottom} row [list $rows -1] {
        dummy dummy_${edge}_$column $x [y_of $row] $edge

        set y_plate [outward $edge $level(plate)]
        set y_ring [outward $edge $level(ring_in)]
        rect metal5 [expr {$x - 0.5}] [expr {min($y_plate, $y_ring)}] [expr {$x + 0.5}] [expr {max($y_plate, $y_ring)}]
    }
}

# dummy columns, at both sides and between the p and n blocks, merged into the vss ring at both ends
for {set column 0} {$column < $columns} {incr column} {
    if {[lindex $order $column] ne "dummy"} continue
    set x [x_of $column]
    for {set row -1} {$row <= $rows} {incr row} {
        place dummy_column_${column}_$row $x [y_of $row]
    }
    set y1 [outward bottom $level(ring_out)]
    set y2 [outward top $level(ring_out)]
    rect metal5 [expr {$x - $plate}] $y1 [expr {$x + $plate}] $y2
    rect metal6 [expr {$x - $strip}] [expr {[y_of -1] - $strip}] [expr {$x + $strip}] [expr {[y_of $rows] + $strip}]
    for {set row -1} {$row < $rows} {incr row} {
        via via5 $x [expr {[y_of $row] + 2.0}] 0.31
    }
}

# vss ring bars
foreach edge {top bottom} {
    set y1 [outward $edge $level(ring_in)]
    set y2 [outward $edge $level(ring_out)]
    rect metal5 [expr {$left - $plate}] [expr {min($y1, $y2)}] [expr {$right + $plate}] [expr {max($y1, $y2)}]
}

# substrate tie under the ring's lower left corner, stepped up to Metal5
set xt [expr {$left - 0.8}]
set yt [expr {([outward bottom $level(ring_in)] + [outward bottom $level(ring_out)]) / 2.0}]
rect psd [expr {$xt - 0.37}] [expr {$yt - 0.37}] [expr {$xt + 0.37}] [expr {$yt + 0.37}]
rect psc [expr {$xt - 0.15}] [expr {$yt - 0.15}] [expr {$xt + 0.15}] [expr {$yt + 0.15}]
rect metal1 [expr {$xt - 0.3}] [expr {$yt - 0.3}] [expr {$xt + 0.3}] [expr {$yt + 0.3}]
via via1 $xt $yt
rect metal2 [expr {$xt - 0.3}] [expr {$yt - 0.3}] [expr {$xt + 0.9}] [expr {$yt + 0.3}]
via via2 [expr {$xt + 0.6}] $yt
rect metal3 [expr {$xt + 0.3}] [expr {$yt - 0.3}] [expr {$xt + 1.5}] [expr {$yt + 0.3}]
via via3 [expr {$xt + 1.2}] $yt
rect metal4 [expr {$xt + 0.9}] [expr {$yt - 0.3}] [expr {$xt + 2.1}] [expr {$yt + 0.3}]
via via4 [expr {$xt + 1.8}] $yt

# top plates: each unit's pad rises through a TopVia2 to a TopMetal2 strip over its column, which keeps
# the strip's fringe off the bottom plates between the units (TopMetal1 there added 0.37 fF a unit).
# Cint's strips run on to a TopMetal2 bus; Ch's drop past the dummy ring to a TopMetal1 bus, since one
# layer holds only two interleaved combs.
for {set column 0} {$column < $columns} {incr column} {
    set group [lindex $order $column]
    if {$group eq "dummy"} continue
    set x [x_of $column]
    set edge $top_edge($group)
    for {set row 0} {$row < $rows} {incr row} {
        set y [y_of $row]
        rect metal6 [expr {$x - 0.95}] [expr {$y - 0.95}] [expr {$x + 0.95}] [expr {$y + 0.95}]
        via via6 $x $y 0.95
    }
    set y_far [expr {$edge eq "top" ? $first_y - $strip : $last_y + $strip}]
    if {[string match cint_* $group]} {
        set y_end [outward $edge $level(tm2_out)]
    } else {
        set y_end [outward $edge [expr {$level(tv2) + 0.95}]]
        via via6 $x [outward $edge $level(tv2)] 0.95
        set y_start [outward $edge [expr {$level(tv2) - 0.95}]]
        set y_bus [outward $edge $level(tm1_out)]
        rect metal6 [expr {$x - $strip}] [expr {min($y_start, $y_bus)}] [expr {$x + $strip}] [expr {max($y_start, $y_bus)}]
    }
    rect metal7 [expr {$x - $strip}] [expr {min($y_far, $y_end)}] [expr {$x + $strip}] [expr {max($y_far, $y_end)}]
}
foreach group {cint_p cint_n ch_p ch_n} {
    set edge $top_edge($group)
    set x1 [expr {$bus_left - $strip}]
    set x2 [expr {$bus_right + $strip}]
    if {[string match cint_* $group]} {
        set layer metal7
        set y1 [outward $edge $level(tm2_in)]
        set y2 [outward $edge $level(tm2_out)]
    } else {
        set layer metal6
        set y1 [outward $edge $level(tm1_in)]
        set y2 [outward $edge $level(tm1_out)]
    }
    rect $layer $x1 [expr {min($y1, $y2)}] $x2 [expr {max($y1, $y2)}]
    set label($top_net($group)) [list $layer [expr {$x1 + 1.0}] [expr {($y1 + $y2) / 2.0}]]
}

# bottom plates: a Metal4 riser from each column's end margin to its group's Metal3 bus beyond the ring
for {set column 0} {$column < $columns} {incr column} {
    set group [lindex $order $column]
    if {$group eq "dummy"} continue
    set x [x_of $column]
    set edge [other $top_edge($group)]
    set distance [expr {[string match cint_* $group] ? $level(near) : $level(far)}]
    set y_bus [outward $edge [expr {$distance + $level(bus_width) / 2.0}]]
    set y_via [expr {$edge eq "top" ? $last_y + $half + 0.3 : $first_y - $half - 0.3}]
    foreach offset {-0.25 0.25} {
        via via4 [expr {$x + $offset}] $y_via
    }
    rect metal4 [expr {$x - 0.4}] [expr {min($y_via, $y_bus) - 0.15}] [expr {$x + 0.4}] [expr {max($y_via, $y_bus) + 0.15}]
    via via3 $x $y_bus
}
foreach group {cint_p cint_n ch_p ch_n} {
    set edge [other $top_edge($group)]
    set distance [expr {[string match cint_* $group] ? $level(near) : $level(far)}]
    set y1 [outward $edge $distance]
    set y2 [outward $edge [expr {$distance + $level(bus_width)}]]
    set x1 [expr {$bus_left - 0.3}]
    set x2 [expr {$bus_right + 0.3}]
    rect metal3 $x1 [expr {min($y1, $y2)}] $x2 [expr {max($y1, $y2)}]
    set label($bottom_net($group)) [list metal3 [expr {$x1 + 0.5}] [expr {($y1 + $y2) / 2.0}]]
}
set label(vss) [list metal5 [x_of 0] [y_of [expr {$rows / 2}]]]

# port labels
set number 0
foreach name $ports {
    incr number
    lassign $label($name) layer x y
    box [snap [expr {$x - 0.1}]]um [snap [expr {$y - 0.1}]]um [snap [expr {$x + 0.1}]]um [snap [expr {$y + 0.1}]]um
    label $name FreeSans 0.2um 0 0 0 c $layer
    port make $number
}

# the gain trim's units (a series pair of the kit's smallest MIM per step, five bits for each group) go in a
# band at the right edge, which the cell's boundary keeps free
set trim_width 24.0
select top cell
lassign [box values] x1 y1 x2 y2
box values ${x1}um ${y1}um [snap [expr {$x2 + $trim_width}]]um ${y2}um
units internal
property FIXED_BBOX [box values]
units microns
select top cell
puts "layout: cap_array [box values]"
save cap_array
if {[info exists env(LAYOUT_GDS)]} {
    gds write $env(LAYOUT_GDS)
}
quit -noprompt
