# cim_array: one cim_cell row drawn from the kit's generated devices, stepped 18 times,
# with a dummy row at each end; make layout runs it in Magic with the kit's magicrc

# devices: name, kind, width (um), column, left, right and gate nets
set devices {
    Maccess_q      n 0.2  1  bl     q       wl
    Mpulldown_q    n 0.36 2  q      vss     qb
    Mpullup_q      p 0.15 2  q      vdd     qb
    Mpulldown_qb   n 0.36 3  vss    qb      q
    Mpullup_qb     p 0.15 3  vdd    qb      q
    Maccess_qb     n 0.2  4  qb     blb     wl
    Mnand_down_q   n 0.3  5  vss    stack   q
    Mnand_up_q     p 0.15 5  vdd    nand    q
    Mnand_down_xd  n 0.3  6  stack  nand    xd
    Mnand_up_xd    p 0.3  6  nand   vdd     xd
    Mactive_down   n 0.15 7  vss    active  nand
    Mactive_up     p 0.45 7  vdd    active  nand
    Mplate_n_down  n 0.3  8  vss    plate_n active
    Mplate_n_up    p 0.6  8  vdd    plate_n active
    Mpass_n        n 0.15 9  nand   delayed vdd
    Mpass_p        p 0.45 9  nand   delayed vss
    Mplate_p_down  n 0.3  10 vss    plate_p delayed
    Mplate_p_up    p 0.6  10 vdd    plate_p delayed
}

# row geometry (um): column pitch, first column, device rows, rails, row height
set pitch 1.8
set first 2.6
set y_n 1.3
set y_p 3.65
set height 6.0
set width 21.1
set vss_rail {0.15 0.45}
set vdd_tie 4.45

# vertical lines, centre x: supply straps, bit lines; unit capacitors, centre x and y
set x_vss 0.4
set x_vdd 1.0
set x_bl [expr {$first - 0.75}]
set x_blb [expr {$first + 3 * $pitch + 0.75}]
set cap_side 2.2
set x_coln [expr {$first + 7 * $pitch - 0.1}]
set x_colp [expr {$first + 9 * $pitch + 0.1}]
set y_cap 3.0

# horizontal tracks, y: row lines on Metal4, jumpers on Metal2 and Metal1
set y_wl 1.58
set y_xd 2.9
set y_qb 2.0
set y_q 2.5
set y_nand_p 2.0
set y_nand_n 0.78
set y_link 2.3
set y_plate 2.15

# drawing helpers
source [file join [file dirname [info script]] draw.tcl]

# a wire of the given width through the points, each segment squared off at its ends
proc wire {layer width args} {
    set half [expr {$width / 2.0}]
    foreach {x1 y1} [lrange $args 0 end-2] {x2 y2} [lrange $args 2 end] {
        if {$x2 eq ""} break
        rect $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
            [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
    }
}

# via stack from metal `from` up to metal `to`; each cut gets pads with end margins on both metals
array set cut {1 via1 2 via2 3 via3 4 via4}
proc stack {x y from to} {
    global cut
    set x [snap $x]
    set y [snap $y]
    for {set level $from} {$level < $to} {incr level} {
        rect $cut($level) [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    }
    for {set level $from} {$level <= $to} {incr level} {
        if {$level == 1} {
            rect metal1 [expr {$x - 0.145}] [expr {$y - 0.105}] [expr {$x + 0.145}] [expr {$y + 0.105}]
        } elseif {$level > $from && $level < $to} {
            rect metal$level [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
        } else {
            rect metal$level [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
        }
    }
}

# one generated cell per shape; its labels give the terminal offsets
array set shape {}
proc cell_of {kind args} {
    global shape
    set key [list $kind {*}$args]
    if {[info exists shape($key)]} {
        return $shape($key)
    }
    switch $kind {
        n { set cell [magic::gencell_makecell sg13g2::sg13_lv_nmos {*}$args guard 0 topc 1 botc 0 conn_gates 1 \
                          viasrc 0 viadrn 0 viagate 0 doports 1]
            set labels {D S G} }
        p { set cell [magic::gencell_makecell sg13g2::sg13_lv_pmos {*}$args guard 0 topc 0 botc 1 conn_gates 1 \
                          viasrc 0 viadrn 0 viagate 0 doports 1]
            set labels {D S G} }
        c { set cell [magic::gencell_makecell sg13g2::cap_cmim {*}$args doports 1]
            set labels {} }
    }
    load $cell
    select top cell
    set info [list $cell]
    foreach label $labels {
        findlabel $label
        lappend info [lrange [box values] 0 1]
    }
    set shape($key) $info
    return $info
}

proc place {parent cell name x y} {
    load $parent
    box values [snap $x]um [snap $y]um [snap $x]um [snap $y]um
    getcell $cell child 0 0
    identify $name
}

proc tie_strip {kind x1 x2 y} {
    if {$kind eq "p"} {
        rect nsd [expr {$x1 - 0.07}] [expr {$y - 0.07}] [expr {$x2 + 0.07}] [expr {$y + 0.93}]
        rect nsc $x1 $y $x2 [expr {$y + 0.86}]
        rect metal1 [expr {$x1 - 0.05}] $y [expr {$x2 + 0.05}] [expr {$y + 0.86}]
    } else {
        rect psd [expr {$x1 - 0.07}] [expr {$y - 0.07}] [expr {$x2 + 0.07}] [expr {$y + 0.37}]
        rect psc $x1 $y $x2 [expr {$y + 0.3}]
        rect metal1 [expr {$x1 - 0.05}] $y [expr {$x2 + 0.05}] [expr {$y + 0.3}]
    }
}

# generated cells first, so that the row is drawn in one pass
foreach {name kind w column left right gate} $devices {
    cell_of $kind w $w l 0.13 nf 1
}
lassign [cell_of c w $cap_side l $cap_side] cap_cell

load cim_cell
tech unlock *

# devices; terminal(name,side) holds each contact centre
array set terminal {}
foreach {name kind w column left right gate} $devices {
    lassign [cell_of $kind w $w l 0.13 nf 1] cell d_at s_at g_at
    set x [expr {$first + ($column - 1) * $pitch}]
    set y [expr {$kind eq "n" ? $y_n : $y_p}]
    place cim_cell $cell $name $x $y
    set terminal($name,left) [list [expr {$x + [lindex $d_at 0]}] [expr {$y + [lindex $d_at 1]}]]
    set terminal($name,right) [list [expr {$x + [lindex $s_at 0]}] [expr {$y + [lindex $s_at 1]}]]
    set terminal($name,gate) [list $x [expr {$y + [lindex $g_at 1]}]]
}
place cim_cell $cap_cell Cminus $x_coln $y_cap
place cim_cell $cap_cell Cplus $x_colp $y_cap

proc at {name side} {
    global terminal
    return $terminal($name,$side)
}

proc column_x {column} {
    global first pitch
    return [expr {$first + ($column - 1) * $pitch}]
}

# rails with their substrate and well ties, and the straps that join the rows
lassign $vss_rail rail_low rail_high
tie_strip n 0.35 [expr {$width - 0.35}] $rail_low
tie_strip p 0.35 [expr {$width - 0.35}] $vdd_tie
set vdd_rail_mid [expr {$vdd_tie + 0.43}]
rect nwell 0 2.9 $width 5.7
wire metal3 0.38 $x_vss 0 $x_vss $height
wire metal3 0.38 $x_vdd 0 $x_vdd $height
stack $x_vss [expr {($rail_low + $rail_high) / 2}] 1 3
stack $x_vdd $vdd_rail_mid 1 3

# sources to the rails
foreach {name kind w column left right gate} $devices {
    foreach side {left right} net [list $left $right] {
        lassign [at $name $side] x y
        if {$net eq "vss"} {rect metal1 [expr {$x - 0.13}] $rail_high [expr {$x + 0.13}] $y}
        if {$net eq "vdd"} {rect metal1 [expr {$x - 0.13}] $y [expr {$x + 0.13}] $vdd_tie}
    }
}

# gate links, each n gate to the p gate of its column where the two share a net
array set gate_of {}
foreach {name kind w column left right gate} $devices {
    if {$kind eq "n"} {set gate_of($column) [list $name $gate]; continue}
    if {![info exists gate_of($column)] || [lindex $gate_of($column) 1] ne $gate} continue
    lassign [at [lindex $gate_of($column) 0] gate] x y_lower
    lassign [at $name gate] - y_upper
    rect metal1 [expr {$x - 0.15}] $y_lower [expr {$x + 0.15}] $y_upper
}

# neighbours on one net, joined at contact level
proc bar {name_a side_a name_b side_b} {
    lassign [at $name_a $side_a] xa ya
    lassign [at $name_b $side_b] xb yb
    set y [expr {($ya + $yb) / 2}]
    rect metal1 [expr {$xa - 0.13}] [expr {$y - 0.08}] [expr {$xb + 0.13}] [expr {$y + 0.08}]
}
bar Maccess_q right Mpulldown_q left
bar Mpulldown_qb right Maccess_qb left
bar Mnand_down_q right Mnand_down_xd left
bar Mnand_up_q right Mnand_up_xd left

# outputs: n and p contacts joined by a Metal1 riser beside the column; each bar is as tall as its
# contact, so that no notch is left between contact and riser
array set width_of {}
foreach {name kind w column left right gate} $devices {set width_of($name) $w}
proc riser {x lower lower_side upper upper_side} {
    global width_of
    foreach name [list $lower $upper] side [list $lower_side $upper_side] {
        lassign [at $name $side] xt yt
        set half [expr {max(0.16, $width_of($name) - 0.14) / 2}]
        rect metal1 [expr {min($xt - 0.13, $x - 0.1)}] [expr {$yt - $half}] [expr {max($xt + 0.13, $x + 0.1)}] [expr {$yt + $half}]
    }
    rect metal1 [expr {$x - 0.1}] [lindex [at $lower $lower_side] 1] [expr {$x + 0.1}] [lindex [at $upper $upper_side] 1]
}
set x_q [expr {[column_x 2] - 0.7}]
set x_qb [expr {[column_x 3] + 0.7}]
set x_active [expr {[column_x 7] + 0.7}]
set x_plate_n [expr {[column_x 8] + 0.6}]
set x_nand_in [expr {[column_x 9] - 0.7}]
set x_delayed [expr {[column_x 9] + 0.7}]
set x_plate_p [expr {[column_x 10] + 0.7}]
riser $x_q Mpulldown_q left Mpullup_q left
riser $x_qb Mpulldown_qb right Mpullup_qb right
riser $x_active Mactive_down right Mactive_up right
riser $x_plate_n Mplate_n_down right Mplate_n_up right
riser $x_nand_in Mpass_n left Mpass_p left
riser $x_delayed Mpass_n right Mpass_p right
riser $x_plate_p Mplate_p_down right Mplate_p_up right

# storage: q and qb cross over on Metal2
stack $x_q $y_q 1 2
stack [column_x 3] $y_q 1 2
stack [column_x 5] $y_q 1 2
wire metal2 0.2 $x_q $y_q [column_x 5] $y_q
stack $x_qb $y_qb 1 2
stack [column_x 2] $y_qb 1 2
wire metal2 0.2 [column_x 2] $y_qb $x_qb $y_qb

# nand: the p pair's shared drain, the n output and the pass gate's input
set x_nand_p [expr {([column_x 5] + [column_x 6]) / 2}]
set x_nand_n [expr {[column_x 6] + 0.7}]
lassign [at Mnand_up_q right] - y_nand_bar
wire metal1 0.2 $x_nand_p $y_nand_bar $x_nand_p $y_nand_p
lassign [at Mnand_down_xd right] x_out y_out
rect metal1 [expr {$x_out - 0.13}] [expr {$y_out - 0.08}] [expr {$x_nand_n + 0.1}] [expr {$y_out + 0.08}]
wire metal1 0.2 $x_nand_n $y_nand_n $x_nand_n $y_nand_p [column_x 7] $y_nand_p
stack $x_nand_p $y_nand_p 1 2
stack $x_nand_n $y_nand_p 1 2
wire metal2 0.2 $x_nand_p $y_nand_p $x_nand_n $y_nand_p
wire metal1 0.2 $x_nand_in $y_nand_n $x_nand_in [lindex [at Mpass_n left] 1]
stack $x_nand_n $y_nand_n 1 2
stack $x_nand_in $y_nand_n 1 2
wire metal2 0.2 $x_nand_n $y_nand_n $x_nand_in $y_nand_n

# drivers: each output to the next gate
wire metal1 0.2 $x_active $y_link [column_x 8] $y_link
wire metal1 0.2 $x_delayed $y_link [column_x 10] $y_link

# pass gate held on: n gate to vdd, p gate to vss, on Metal2 past the other row
lassign [at Mpass_n gate] x_gate y_gate
set y_gate [expr {$y_gate + 0.03}]
stack $x_gate $y_gate 1 2
wire metal2 0.2 $x_gate $y_gate [expr {$x_gate - 0.5}] $y_gate [expr {$x_gate - 0.5}] $vdd_rail_mid
stack [expr {$x_gate - 0.5}] $vdd_rail_mid 1 2
lassign [at Mpass_p gate] x_gate y_gate
set y_gate [expr {$y_gate - 0.03}]
stack $x_gate $y_gate 1 2
set y_vss_mid [expr {($rail_low + $rail_high) / 2}]
wire metal2 0.2 $x_gate $y_gate [expr {$x_gate + 0.5}] $y_gate [expr {$x_gate + 0.5}] $y_vss_mid
stack [expr {$x_gate + 0.5}] $y_vss_mid 1 2

# row lines on Metal4 across the cell, under the capacitors' bottom plates
wire metal4 0.3 0 $y_wl $width $y_wl
wire metal4 0.3 0 $y_xd $width $y_xd
stack [column_x 1] $y_wl 1 4
stack [column_x 4] $y_wl 1 4
stack [column_x 6] $y_xd 1 4

# bit lines on Metal3 the column height
wire metal3 0.38 $x_bl 0 $x_bl $height
wire metal3 0.38 $x_blb 0 $x_blb $height
lassign [at Maccess_q left] x y
rect metal1 [expr {$x_bl - 0.145}] [expr {$y - 0.08}] [expr {$x + 0.13}] [expr {$y + 0.08}]
stack $x_bl $y 1 3
lassign [at Maccess_qb right] x y
rect metal1 [expr {$x - 0.13}] [expr {$y - 0.08}] [expr {$x_blb + 0.145}] [expr {$y + 0.08}]
stack $x_blb $y 1 3

# plate drivers up to the bottom plates
stack $x_plate_n $y_plate 1 5
stack $x_plate_p $y_plate 1 5

select top cell
puts "layout: cim_cell [box values]"
save cim_cell

# the array: dummy, 16 rows, dummy
load cim_array
tech unlock *
set rows 18
for {set row 0} {$row < $rows} {incr row} {
    set name [expr {$row == 0 ? "dummy_bottom" : $row == $rows - 1 ? "dummy_top" : "row[expr {$row - 1}]"}]
    place cim_array cim_cell $name 0 [expr {$row * $height}]
}
set top [expr {$rows * $height}]

# compute lines on TopMetal1 over the real rows' top plates
set half_line [expr {$cap_side / 2 - 0.2}]
foreach x [list $x_coln $x_colp] {
    rect metal6 [expr {$x - $half_line}] [expr {$height - 0.45}] [expr {$x + $half_line}] [expr {$top - $height + 0.45}]
}

# dummies: wl and xd onto the vss strap, top plates out to a vss bus beyond each end
set bus_bottom -1.0
set bus_top [expr {$top + 1.0}]
foreach row [list 0 [expr {$rows - 1}]] bus [list $bus_bottom $bus_top] {
    set base [expr {$row * $height}]
    rect via3 [expr {$x_vss - 0.1}] [expr {$base + $y_wl - 0.1}] [expr {$x_vss + 0.1}] [expr {$base + $y_wl + 0.1}]
    rect via3 [expr {$x_vss - 0.1}] [expr {$base + $y_xd - 0.1}] [expr {$x_vss + 0.1}] [expr {$base + $y_xd + 0.1}]
    set y_plate_centre [expr {$base + $y_cap}]
    foreach x [list $x_coln $x_colp] {
        set landing [expr {$bus < 0 ? $bus - 0.9 : $bus + 0.9}]
        rect metal6 [expr {$x - $half_line}] $y_plate_centre [expr {$x + $half_line}] [expr {$landing + ($bus < 0 ? -0.75 : 0.75)}]
        rect via5 [expr {$x - 0.31}] [expr {$landing - 0.31}] [expr {$x + 0.31}] [expr {$landing + 0.31}]
        rect metal5 [expr {$x - 0.41}] [expr {$landing - 0.41}] [expr {$x + 0.41}] [expr {$landing + 0.41}]
        rect via4 [expr {$x - 0.1}] [expr {$landing - 0.1}] [expr {$x + 0.1}] [expr {$landing + 0.1}]
        wire metal4 0.3 $x $landing $x $bus
    }
    wire metal4 0.3 $x_vss $bus $x_colp $bus
    rect via3 [expr {$x_vss - 0.1}] [expr {$bus - 0.1}] [expr {$x_vss + 0.1}] [expr {$bus + 0.1}]
}
wire metal3 0.38 $x_vss [expr {$bus_bottom - 0.2}] $x_vss 0
wire metal3 0.38 $x_vss $top $x_vss [expr {$bus_top + 0.2}]

# port labels on metal in the top cell
proc port_label {name layer x y order} {
    box [snap [expr {$x - 0.1}]]um [snap [expr {$y - 0.1}]]um [snap [expr {$x + 0.1}]]um [snap [expr {$y + 0.1}]]um
    label $name FreeSans 0.2um 0 0 0 c $layer
    port make $order
}
set order 0
port_label vdd metal3 $x_vdd [expr {$height / 2}] [incr order]
port_label vss metal3 $x_vss [expr {$height / 2}] [incr order]
port_label bl metal3 $x_bl [expr {$height / 2}] [incr order]
port_label blb metal3 $x_blb [expr {$height / 2}] [incr order]
port_label colp metal6 $x_colp [expr {$height + $y_cap}] [incr order]
port_label coln metal6 $x_coln [expr {$height + $y_cap}] [incr order]
for {set row 0} {$row < 16} {incr row} {
    port_label wl$row metal4 0.15 [expr {($row + 1) * $height + $y_wl}] [incr order]
}
for {set row 0} {$row < 16} {incr row} {
    port_label xd$row metal4 0.15 [expr {($row + 1) * $height + $y_xd}] [incr order]
}

select top cell
puts "layout: cim_array [box values]"
save cim_array
if {[info exists env(LAYOUT_GDS)]} {
    gds write $env(LAYOUT_GDS)
}
quit -noprompt
