# the integrator's switch leaves, each in two rows of the kit's generated devices with the inverters that
# drive it: make layout runs it in Magic with SWITCH_CELL naming the cell and LAYOUT_GDS the GDS it writes

set top $env(SWITCH_CELL)

# MOS total width and fingers drawn, drain gate source, and rows from the bottom: kind, body net, devices
switch -glob $top {
    tgate_* {
        # equal switch widths in fingers of 5 um at most; the inverter's pMOS a third and its nMOS a sixth
        # of the pMOS switch
        set width [string range $top 6 end]
        switch $width {
            4 { array set device {M1 {4 1} M2 {4 1} M3 {1.333 1} M4 {0.667 1}} }
            20 { array set device {M1 {20 4} M2 {20 4} M3 {6.667 2} M4 {3.333 1}} }
            default { puts stderr "layout: no tgate of $width um"; exit 1 }
        }
        array set net {M1 {a ctl b} M2 {b ctlb a} M3 {ctlb ctl vdd} M4 {ctlb ctl vss}}
        set rows {{n vss {M4 M1}} {p vdd {M3 M2}}}
        set ports {a b ctl vdd vss}
    }
    sample_switch {
        array set device {
            M1 {20 4} M2 {20 4} M3 {3 1} M4 {3 1} M5 {2 1} M6 {2 1} M7 {2 1} M8 {2 1}
            M9 {6.6 2} M10 {3.3 1} M11 {1 1} M12 {0.5 1} M13 {1 1} M14 {0.5 1} M15 {1.5 1} M16 {1.5 1}
        }
        array set net {
            M5 {wide_b ph_s vdd} M6 {wide_b ph_l vdd} M7 {wide_b ph_s stack} M8 {stack ph_l vss}
            M9 {wide wide_b vdd} M10 {wide wide_b vss} M1 {a wide b} M2 {b wide_b a} M3 {a ph_s b} M4 {b ph_s_b a}
            M11 {ph_s_b ph_s vdd} M12 {ph_s_b ph_s vss} M13 {ph_s_bd ph_s_b vdd} M14 {ph_s_bd ph_s_b vss}
            M15 {b ph_s_b b} M16 {b ph_s_bd b}
        }
        set rows {{n vss {M8 M7 M10 M1 M3 M15 M14 M12}} {p vdd {M6 M5 M9 M2 M4 M16 M13 M11}}}
        set ports {a b ph_s ph_l vdd vss}
    }
    default { puts stderr "layout: no switch cell $top"; exit 1 }
}

# drawing helpers
source [file join [file dirname [info script]] draw.tcl]

load $top
tech unlock *
box 0 0 0 0

# one generated cell per device, its gate label giving the gate contact's offset
proc cell_of {kind width fingers} {
    global top
    set model [expr {$kind eq "n" ? "sg13_lv_nmos" : "sg13_lv_pmos"}]
    set finger [expr {double($width) / $fingers}]
    set cell [magic::gencell_makecell sg13g2::$model w $finger l 0.13 nf $fingers guard 0 topc 1 botc 0 \
                  conn_gates 1 viasrc 0 viadrn 0 viagate 0 doports 1]
    load $cell
    findlabel G
    set gate [lrange [box values] 0 1]
    load $top
    return [list $cell $finger $gate]
}

# stubs: net, x, y of the Metal2 end, channel, direction; channel i lies below row i
set stubs {}
proc stub {name x y channel direction} {
    global stubs
    lappend stubs [list $name [snap $x] [snap $y] $channel $direction]
}

# channel nets: gates of the row below rise to the lower tracks, strips and the body tie of the row above
# drop to the upper ones, so no two stubs overlap
array set up {0 {} 1 {} 2 {}}
array set down {0 {} 1 {} 2 {}}
set index 0
foreach row $rows {
    lassign $row kind body devices
    lappend down($index) $body
    foreach name $devices {
        lassign $net($name) drain gate source
        lappend down($index) $drain $source
        lappend up([expr {$index + 1}]) $gate
    }
    incr index
}

# placement: each row above its channel, tracks 0.8 um apart
set pitch 0.8
set strip_pitch 0.51
set y 0.0
set x_start 1.0
set x_right 0.0
set index 0
foreach channel {0 1 2} {
    set y [expr {$y + 0.6}]
    foreach direction {up down} {
        foreach name [lsort -unique [set ${direction}($channel)]] {
            set track($channel,$direction,$name) $y
            set y [expr {$y + $pitch}]
        }
        set y [expr {$y + 0.2}]
    }
    set y [expr {$y + 0.2}]
    if {$channel == 2} break

    lassign [lindex $rows $channel] kind body devices
    set row_base $y
    set y_bottom [expr {$row_base + ($kind eq "n" ? 1.6 : 2.3)}]
    set x $x_start
    set top_y $row_base
    foreach name $devices {
        lassign $device($name) width fingers
        lassign [cell_of $kind $width $fingers] cell finger gate_at
        set extent [expr {$fingers * $strip_pitch + 0.3}]
        set x0 [snap [expr {$x + $extent / 2.0}]]
        set y0 [snap [expr {$y_bottom + $finger / 2.0}]]
        box values ${x0}um ${y0}um ${x0}um ${y0}um
        getcell $cell child 0 0
        identify $name
        lassign $net($name) drain gate source

        # strips alternate, drain first; each drops on Metal1 to a Via1 below the device
        for {set strip 0} {$strip <= $fingers} {incr strip} {
            set terminal [expr {$strip % 2 ? $source : $drain}]
            set xs [expr {$x0 + ($strip - $fingers / 2.0) * $strip_pitch}]
            rect metal1 [expr {$xs - 0.13}] [expr {$y_bottom - 0.6}] [expr {$xs + 0.13}] $y0
            via via1 $xs [expr {$y_bottom - 0.45}]
            stub $terminal $xs [expr {$y_bottom - 0.3}] $channel down
        }
        set yg [expr {$y0 + [lindex $gate_at 1]}]
        rect metal1 [expr {$x0 - 0.13}] $yg [expr {$x0 + 0.13}] [expr {$yg + 0.55}]
        via via1 $x0 [expr {$yg + 0.4}]
        stub $gate $x0 [expr {$yg + 0.25}] [expr {$channel + 1}] up
        set x [expr {$x + $extent + 0.6}]
        set top_y [expr {max($top_y, $yg + 0.55)}]
    }

    # substrate or well tie along the row bottom
    set x1 [expr {$x_start - 0.6}]
    set x2 [expr {$x + 0.2}]
    if {$kind eq "p"} {
        set yt [expr {$row_base + 0.3}]
        rect nsd [expr {$x1 - 0.07}] [expr {$yt - 0.07}] [expr {$x2 + 0.07}] [expr {$yt + 0.93}]
        rect nsc $x1 $yt $x2 [expr {$yt + 0.86}]
        rect metal1 [expr {$x1 - 0.05}] $yt [expr {$x2 + 0.05}] [expr {$yt + 0.86}]
        set ymid [expr {$yt + 0.43}]
        rect nwell [expr {$x_start - 1.0}] [expr {$row_base - 0.1}] [expr {$x2 + 0.4}] [expr {$top_y + 0.4}]
    } else {
        set yt [expr {$row_base + 0.2}]
        rect psd [expr {$x1 - 0.07}] [expr {$yt - 0.07}] [expr {$x2 + 0.07}] [expr {$yt + 0.37}]
        rect psc $x1 $yt $x2 [expr {$yt + 0.3}]
        rect metal1 [expr {$x1 - 0.05}] $yt [expr {$x2 + 0.05}] [expr {$yt + 0.3}]
        set ymid [expr {$yt + 0.15}]
    }
    via via1 [expr {$x1 + 0.3}] $ymid
    stub $body [expr {$x1 + 0.3}] [expr {$ymid + 0.15}] $channel down
    set x_right [expr {max($x_right, $x2)}]
    set y $top_y
}

# stubs run on Metal2 to their net's Metal3 track
array set span {}
foreach item $stubs {
    lassign $item name x ys channel direction
    set key $channel,$direction,$name
    set yt $track($key)
    rect metal2 [expr {$x - 0.1}] [expr {min($ys, $yt) - 0.15}] [expr {$x + 0.1}] [expr {max($ys, $yt) + 0.15}]
    via via2 $x $yt
    widen span $key $x
}

# nets on more than one track meet on a Metal4 column right of the rows, each on a column of its own
array set tracks_of {}
foreach key [lsort [array names span]] {
    lappend tracks_of([lindex [split $key ,] 2]) $key
}
set x_column [expr {$x_right + 0.6}]
foreach name [lsort [array names tracks_of]] {
    if {[llength $tracks_of($name)] < 2} continue
    set heights {}
    foreach key $tracks_of($name) {
        lappend heights $track($key)
        set span($key) [list [lindex $span($key) 0] $x_column]
        via via3 $x_column $track($key)
    }
    rect metal4 [expr {$x_column - 0.1}] [expr {[tcl::mathfunc::min {*}$heights] - 0.15}] \
        [expr {$x_column + 0.1}] [expr {[tcl::mathfunc::max {*}$heights] + 0.15}]
    set x_column [expr {$x_column + 0.6}]
}
foreach key [array names span] {
    lassign $span($key) x1 x2
    set x2 [expr {max($x2, $x1 + 0.7)}]
    set yt $track($key)
    rect metal3 [expr {$x1 - 0.15}] [expr {$yt - 0.1}] [expr {$x2 + 0.15}] [expr {$yt + 0.1}]
}

# port labels on the lowest track of each port net
set number 0
foreach name $ports {
    incr number
    set key [lindex $tracks_of($name) 0]
    set x [lindex $span($key) 0]
    set yt $track($key)
    box [snap [expr {$x - 0.1}]]um [snap [expr {$yt - 0.1}]]um [snap [expr {$x + 0.1}]]um [snap [expr {$yt + 0.1}]]um
    label $name FreeSans 0.2um 0 0 0 c metal3
    port make $number
}

select top cell
puts "layout: $top [box values]"
save $top
if {[info exists env(LAYOUT_GDS)]} {
    gds write $env(LAYOUT_GDS)
}
quit -noprompt
