# ota_core_open: ota_ab, sc_cmfb and bias_gen in rows of the kit's generated devices
# make layout runs it in Magic with the kit's magicrc; LAYOUT_GDS names the GDS it writes

# sizes in um: MOS total width, length, fingers and fingers drawn per unit; resistor width, length,
# series segments; capacitor side
array set size {
    a_M1 {8 0.2 4 2}  a_M1a {8 0.2 4 2}  a_M2 {8 0.2 4 2}  a_M2a {8 0.2 4 2}  a_M11 {8 0.2 4 2}
    a_M12c {12 1 4 2}  a_M12 {12 1 4 2}  a_M13 {2 0.13 2 2}  a_Mtail_switch {16 0.13 8 2}
    a_M3 {4 0.2 4 2}  a_M4 {4 0.2 4 2}  a_M3a {2 0.2 2 1}  a_M3b {2 0.2 2 2}  a_M4a {2 0.2 2 1}  a_M4b {2 0.2 2 2}
    a_M5 {8 0.5 4 2}  a_M6 {8 0.5 4 2}  a_M5a {4 0.5 2 2}  a_M5b {4 0.5 2 2}  a_M6a {4 0.5 2 2}  a_M6b {4 0.5 2 2}
    a_M9 {6 0.15 4 2}  a_M10 {6 0.15 4 2}  a_M9b {3 0.15 2 2}  a_M10b {3 0.15 2 2}
    a_M7 {10 0.3 4 2}  a_M8 {10 0.3 4 2}  a_M7b {5 0.3 2 2}  a_M8b {5 0.3 2 2}
    a_M3c {6.7 1 4 2}  a_M4c {6.7 1 4 2}
    a_Minv_p {0.6 0.13 1}  a_Minv_n {0.3 0.13 1}
    a_Moff_np {0.5 0.13 1}  a_Moff_nn {0.5 0.13 1}  a_Moff_pn {0.5 0.13 1}  a_Moff_pp {0.5 0.13 1}
    a_Ccomp_p 16  a_Ccomp_n 16

    c_MNORp1 {2 0.13 1}  c_MNORp2 {2 0.13 1}  c_MNORn1 {0.5 0.13 1}  c_MNORn2 {0.5 0.13 1}
    c_MG1p1 {2 0.13 1}  c_MG1p2 {2 0.13 1}  c_MG1n1 {0.5 0.13 1}  c_MG1n2 {0.5 0.13 1}
    c_MG2p1 {2 0.13 1}  c_MG2p2 {2 0.13 1}  c_MG2n1 {0.5 0.13 1}  c_MG2n2 {0.5 0.13 1}
    c_MI2p {1 0.13 1}  c_MI2n {0.5 0.13 1}  c_MI3p {3 0.13 1}  c_MI3n {1.5 0.13 1}
    c_MI4p {1 0.13 1}  c_MI4n {0.5 0.13 1}  c_MI6p {1 0.13 1}  c_MI6n {0.5 0.13 1}
    c_MI7p {1 0.13 1}  c_MI7n {0.5 0.13 1}  c_MI8p {3 0.13 1}  c_MI8n {1.5 0.13 1}
    c_MS1pn {3 0.13 1}  c_MS1pp {3 0.13 1}  c_MS1nn {3 0.13 1}  c_MS1np {3 0.13 1}
    c_MS2pn {1.5 0.13 1}  c_MS2pp {2.8 0.13 1}  c_MS2nn {1.5 0.13 1}  c_MS2np {2.8 0.13 1}
    c_MS3pn {3 0.13 1}  c_MS3pp {3 0.13 1}  c_MS3nn {3 0.13 1}  c_MS3np {3 0.13 1}
    c_MS4pn {1.5 0.13 1}  c_MS4pp {1.5 0.13 1}  c_MS4nn {1.5 0.13 1}  c_MS4np {1.5 0.13 1}
    c_MS5n {2 0.13 1}  c_MS5p {2 0.13 1}
    c_Ccp 4.4  c_Ccn 4.4  c_Csp 8  c_Csn 8  c_Cb 5.7
    c_Rb {0.5 7.6}

    b_Miref_switch {2 0.13 1}  b_Mdiode {4 1 2 2}  b_Moff_vbn {0.5 0.13 1}  b_Msink_pc {2 1 1}
    b_Mpc_top {0.65 1 1}  b_Mpc_bottom {1.75 0.3 1}  b_Moff_vbpc {0.5 0.13 1}
    b_Msrc_top {0.65 1 1}  b_Msrc_bottom {1.75 0.3 1}
    b_Mnc_top {1.4 0.5 1}  b_Mnc_bottom {0.3 1.15 1}  b_Moff_vbnc {0.5 0.13 1}
    b_Mladder_switch {40 0.13 8 2}  b_Minv_p {0.6 0.13 1}  b_Minv_n {0.3 0.13 1}
    b_Rtop {2 13.51}  b_R5 {2 13.9}  b_R4 {2 13.9}  b_R3 {2 13.9}  b_R2 {2 13.9}  b_R1 {2 13.9}
    b_C1 12  b_C2 12  b_C3 12  b_C4 12  b_C5 12
    b_Rtail {0.5 76 4}  b_Ctail 10
}

# connections: MOS drain gate source, resistor and capacitor first and second terminal
array set net {
    a_M1 {fold1 inp tail}  a_M1a {a_nmp inp tail}  a_M2 {fold2 inn tail}  a_M2a {a_nmn inn tail}
    a_M11 {fvf_drive vtail tail}  a_M12c {fvf_drive vbn a_sink}  a_M12 {a_sink vbn vss}
    a_M13 {tail fvf_gate a_shunt}  a_Mtail_switch {a_shunt pd vdd}
    a_M6a {a_nmp vbnc a_m4a}  a_M4a {a_m4a a_nmp vss}  a_M4 {fold2 a_nmp vss}
    a_M3b {a_m3b a_nmp vss}  a_M5b {a_pmn vbnc a_m3b}  a_M5a {a_nmn vbnc a_m3a}
    a_M3a {a_m3a a_nmn vss}  a_M3 {fold1 a_nmn vss}  a_M4b {a_m4b a_nmn vss}  a_M6b {a_pmp vbnc a_m4b}
    a_M9b {a_m9b a_pmn vdd}  a_M7b {a_pmn vbpc a_m9b}  a_M10b {a_m10b a_pmp vdd}  a_M8b {a_pmp vbpc a_m10b}
    a_M9 {a_m9 a_pmn vdd}  a_M7 {a_m9 vbpc outn}  a_M10 {a_m10 a_pmp vdd}  a_M8 {a_m10 vbpc outp}
    a_M5 {fold1 vbnc outn}  a_M6 {fold2 vbnc outp}  a_M3c {fold1 cmfb_in vss}  a_M4c {fold2 cmfb_in vss}
    a_Minv_p {a_pdb pd vdd}  a_Minv_n {a_pdb pd vss}
    a_Moff_np {a_nmp pd vss}  a_Moff_nn {a_nmn pd vss}  a_Moff_pn {a_pmn a_pdb vdd}  a_Moff_pp {a_pmp a_pdb vdd}
    a_Ccomp_p {outp vss}  a_Ccomp_n {outn vss}

    c_MNORp1 {c_rmid cm_init vdd}  c_MNORp2 {c_refb cm1 c_rmid}
    c_MNORn1 {c_refb cm1 vss}  c_MNORn2 {c_refb cm_init vss}
    c_MG1p1 {c_g1mid c_c2l vdd}  c_MG1p2 {c_ref c_refb c_g1mid}
    c_MG1n1 {c_ref c_refb vss}  c_MG1n2 {c_ref c_c2l vss}
    c_MI2p {c_rlb c_ref vdd}  c_MI2n {c_rlb c_ref vss}  c_MI3p {c_rl c_rlb vdd}  c_MI3n {c_rl c_rlb vss}
    c_MI4p {c_c2b cm2 vdd}  c_MI4n {c_c2b cm2 vss}
    c_MG2p1 {c_g2mid c_rl vdd}  c_MG2p2 {c_c2e c_c2b c_g2mid}
    c_MG2n1 {c_c2e c_c2b vss}  c_MG2n2 {c_c2e c_rl vss}
    c_MI6p {c_c2lb c_c2e vdd}  c_MI6n {c_c2lb c_c2e vss}  c_MI8p {c_c2l c_c2lb vdd}  c_MI8n {c_c2l c_c2lb vss}
    c_MI7p {c_cib cm_init vdd}  c_MI7n {c_cib cm_init vss}
    c_Ccp {cmfb_out sensep}  c_Ccn {cmfb_out sensen}  c_Csp {c_pv c_po}  c_Csn {c_mv c_mo}
    c_MS1pn {c_po c_rl v3}  c_MS1pp {v3 c_rlb c_po}  c_MS2pn {c_pv c_ref c_vbl}  c_MS2pp {c_vbl c_rlb c_pv}
    c_MS3pn {c_po c_c2l sensep}  c_MS3pp {sensep c_c2lb c_po}  c_MS4pn {c_pv c_c2e cmfb_out}  c_MS4pp {cmfb_out c_c2lb c_pv}
    c_MS1nn {c_mo c_rl v3}  c_MS1np {v3 c_rlb c_mo}  c_MS2nn {c_mv c_ref c_vbl}  c_MS2np {c_vbl c_rlb c_mv}
    c_MS3nn {c_mo c_c2l sensen}  c_MS3np {sensen c_c2lb c_mo}  c_MS4nn {c_mv c_c2e cmfb_out}  c_MS4np {cmfb_out c_c2lb c_mv}
    c_Rb {vbn c_vbl}  c_Cb {c_vbl vss}
    c_MS5n {cmfb_out cm_init vbn}  c_MS5p {vbn c_cib cmfb_out}

    b_Miref_switch {iref b_pdb vbn}  b_Mdiode {vbn vbn vss}  b_Moff_vbn {vbn pd vss}  b_Msink_pc {vbpc vbn vss}
    b_Mpc_top {b_pcm vbpc vdd}  b_Mpc_bottom {vbpc vbpc b_pcm}  b_Moff_vbpc {vbpc b_pdb vdd}
    b_Msrc_top {b_ncs vbpc vdd}  b_Msrc_bottom {vbnc vbpc b_ncs}
    b_Mnc_top {vbnc vbnc b_ncm}  b_Mnc_bottom {b_ncm vbnc vss}  b_Moff_vbnc {vbnc pd vss}
    b_Mladder_switch {b_top pd vdd}
    b_Rtop {b_top v5}  b_R5 {v5 v4}  b_R4 {v4 v3}  b_R3 {v3 v2}  b_R2 {v2 v1}  b_R1 {v1 vss}
    b_Rtail {v2 vtail}  b_Ctail {vtail vss}
    b_C1 {v1 vss}  b_C2 {v2 vss}  b_C3 {v3 vss}  b_C4 {v4 vss}  b_C5 {v5 vss}
    b_Minv_p {b_pdb pd vdd}  b_Minv_n {b_pdb pd vss}
}

# rows from the bottom: kind, body net, units; ~X is a dummy shaped like a unit of X
set rows {
    {r vss {~b_R1 b_R1 b_R2 b_R3 b_R4 b_R5 b_Rtop ~b_R1 ~c_Rb c_Rb ~c_Rb
            ~b_Rtail b_Rtail b_Rtail b_Rtail b_Rtail ~b_Rtail}}
    {p vdd {b_Mladder_switch b_Mladder_switch b_Mladder_switch b_Mladder_switch
            ~b_Mpc_top b_Mpc_top b_Msrc_top ~b_Msrc_top ~b_Mpc_bottom b_Mpc_bottom b_Msrc_bottom ~b_Msrc_bottom
            b_Moff_vbpc b_Minv_p
            a_Mtail_switch a_Mtail_switch a_Mtail_switch a_Mtail_switch a_M13}}
    {p vdd {a_Minv_p ~a_M9 a_M9 a_M10 a_M9b a_M10b a_M10 a_M9 ~a_M9 a_Moff_pn a_Moff_pp
            ~a_M7 a_M7 a_M8 a_M7b a_M8b a_M8 a_M7 ~a_M7}}
    {n vss {a_Minv_n ~a_M3 a_M3 a_M4 a_M3a a_M4a a_M3b a_M4b a_M4a a_M3a a_M4 a_M3 ~a_M3
            a_Moff_np a_Moff_nn
            ~a_M5 a_M5 a_M6 a_M6a a_M5a a_M5b a_M6b a_M6 a_M5 ~a_M5
            ~a_M3c a_M3c a_M4c b_Mdiode a_M4c a_M3c ~a_M3c}}
    {p tail {~a_M1 a_M1 a_M2 a_M1a a_M2a a_M11 a_M11 a_M2a a_M1a a_M2 a_M1 ~a_M1}}
    {n vss {~a_M12 a_M12 a_M12c a_M12c a_M12 ~a_M12
            ~b_Msink_pc b_Msink_pc ~b_Msink_pc
            b_Mnc_top b_Mnc_bottom b_Miref_switch b_Moff_vbn b_Moff_vbnc b_Minv_n}}
    {n vss {c_MNORn1 c_MNORn2 c_MG1n1 c_MG1n2 c_MI2n c_MI3n c_MI4n c_MG2n1 c_MG2n2 c_MI6n c_MI8n c_MI7n
            ~c_MS1pn c_MS1pn c_MS3pn c_MS2pn c_MS4pn c_MS5n c_MS4nn c_MS2nn c_MS3nn c_MS1nn ~c_MS1nn}}
    {p vdd {c_MNORp1 c_MNORp2 c_MG1p1 c_MG1p2 c_MI2p c_MI3p c_MI4p c_MG2p1 c_MG2p2 c_MI6p c_MI8p c_MI7p
            ~c_MS1pp c_MS1pp c_MS3pp c_MS2pp c_MS4pp c_MS5p c_MS4np c_MS2np c_MS3np c_MS1np ~c_MS1np}}
    {c vss {a_Ccomp_p c_Csp c_Ccp c_Cb c_Ccn c_Csn a_Ccomp_n}}
    {c vss {b_C1 b_C2 b_C3 b_C4 b_C5}}
    {c vss {b_Ctail}}
}

set ports {vdd vss iref pd inp inn outp outn sensep sensen cm1 cm2 cm_init
           v1 v2 v3 v4 v5 cmfb_out cmfb_in fvf_drive fvf_gate vbn}

# drawing helpers
source [file join [file dirname [info script]] draw.tcl]

# one generated cell per shape; its labels give the terminal offsets
array set shape {}
proc cell_of {kind args} {
    global shape
    set key [list $kind {*}$args]
    if {[info exists shape($key)]} {
        return $shape($key)
    }
    switch $kind {
        n - p {
            set model [expr {$kind eq "n" ? "sg13_lv_nmos" : "sg13_lv_pmos"}]
            set cell [magic::gencell_makecell sg13g2::$model {*}$args guard 0 topc 1 botc 0 conn_gates 1 \
                          viasrc 0 viadrn 0 viagate 0 doports 1]
            set labels {G} }
        r { set cell [magic::gencell_makecell sg13g2::rppd {*}$args guard 0 bar 0 doports 1]
            set labels {R1 R2} }
        c { set cell [magic::gencell_makecell sg13g2::cap_cmim {*}$args doports 1]
            set labels {C1 C2} }
    }
    load $cell
    select top cell
    set info [list $cell [box values]]
    foreach label $labels {
        findlabel $label
        lappend info [lrange [box values] 0 1]
    }
    load ota_core_open
    set shape($key) $info
    return $info
}

proc place {cell name x y} {
    box values [snap $x]um [snap $y]um [snap $x]um [snap $y]um
    getcell $cell child 0 0
    identify $name
}

# terminal stubs: each is {net layer x y direction}, direction down or up
set stubs {}
proc stub {netname layer x y direction} {
    global stubs index
    set channel [expr {$direction eq "down" ? $index : $index + 1}]
    lappend stubs [list $netname $layer [snap $x] [snap $y] $direction $channel]
}

# substrate or well tie along the row bottom, tied at its left end
proc tie_strip {kind netname x1 x2 y} {
    if {$kind eq "p"} {
        rect nsd [expr {$x1 - 0.07}] [expr {$y - 0.07}] [expr {$x2 + 0.07}] [expr {$y + 0.93}]
        rect nsc $x1 $y $x2 [expr {$y + 0.86}]
        rect metal1 [expr {$x1 - 0.05}] $y [expr {$x2 + 0.05}] [expr {$y + 0.86}]
        set ymid [expr {$y + 0.43}]
    } else {
        rect psd [expr {$x1 - 0.07}] [expr {$y - 0.07}] [expr {$x2 + 0.07}] [expr {$y + 0.37}]
        rect psc $x1 $y $x2 [expr {$y + 0.3}]
        rect metal1 [expr {$x1 - 0.05}] $y [expr {$x2 + 0.05}] [expr {$y + 0.3}]
        set ymid [expr {$y + 0.15}]
    }
    via via1 [expr {$x1 + 0.3}] $ymid
    stub $netname metal2 [expr {$x1 + 0.3}] [expr {$ymid + 0.15}] down
}

# a resistor of several segments is drawn as that many units in series
proc unit_nets {unit body {occurrence 1}} {
    global net size
    if {[string match ~* $unit]} {
        return [list $body $body $body]
    }
    set nets $net($unit)
    if {[llength $nets] == 2 && [llength $size($unit)] == 3} {
        set segments [lindex $size($unit) 2]
        lassign $nets first second
        if {$occurrence > 1} {set first ${unit}_[expr {$occurrence - 1}]}
        if {$occurrence < $segments} {set second ${unit}_$occurrence}
        set nets [list $first $second]
    }
    return $nets
}

# channel nets: terminals of the row above come down, gates and resistor tops of the row below go up
set row_count [llength $rows]
for {set index 0} {$index <= $row_count} {incr index} {
    set down($index) {}
    set up($index) {}
}
set index 0
array set seen {}
foreach row $rows {
    lassign $row kind body units
    lappend down($index) $body
    foreach unit $units {
        if {![info exists seen($unit)]} {set seen($unit) 0}
        incr seen($unit)
        set nets [unit_nets $unit $body $seen($unit)]
        switch $kind {
            n - p { lappend down($index) [lindex $nets 0] [lindex $nets 2]
                    lappend up([expr {$index + 1}]) [lindex $nets 1] }
            r { lappend up([expr {$index + 1}]) [lindex $nets 0]
                lappend down($index) [lindex $nets 1] }
            c { lappend down($index) [lindex $nets 1] [lindex $nets 0] }
        }
    }
    incr index
}

proc unique {items} {
    set result {}
    foreach item $items {
        if {[lsearch -exact $result $item] < 0} {lappend result $item}
    }
    return $result
}

# high-impedance nets take the tracks nearest their devices, each followed by a quieter net,
# so that short wires serve them and no pair sits on neighbouring tracks
set sensitive {a_nmp a_nmn a_pmp a_pmn fold1 fold2 outp outn tail a_shunt fvf_drive fvf_gate cmfb_out cmfb_in
               c_po c_mo c_pv c_mv sensep sensen inp inn}
proc track_order {names} {
    global sensitive
    set near {}
    set rest {}
    foreach name $names {
        if {[lsearch -exact $sensitive $name] >= 0} {lappend near $name} else {lappend rest $name}
    }

    # once the quieter nets run out, an empty track stands between two sensitive ones
    set order {}
    foreach name $near {
        lappend order $name
        if {[llength $rest]} {
            lappend order [lindex $rest 0]
            set rest [lrange $rest 1 end]
        } else {
            lappend order {}
        }
    }
    if {[llength $order] && [lindex $order end] eq ""} {set order [lrange $order 0 end-1]}
    return [concat $order $rest]
}

load ota_core_open
tech unlock *
box 0 0 0 0

# placement, each row above its channel
set pitch 0.8
set gap 0.42
set y 0.0
set x_start 1.0
set x_right 0.0
array set used {}
array set track {}
for {set index 0} {$index <= $row_count} {incr index} {
    set low [track_order [unique $up($index)]]
    set high [lreverse [track_order [unique $down($index)]]]
    set y [expr {$y + 0.6}]
    foreach name $low {
        if {$name ne ""} {set track($index,up,$name) $y}
        set y [expr {$y + $pitch}]
    }
    set y [expr {$y + 0.3}]
    foreach name $high {
        if {$name ne ""} {set track($index,down,$name) $y}
        set y [expr {$y + $pitch}]
    }
    set y [expr {$y + 0.4}]
    if {$index == $row_count} break

    lassign [lindex $rows $index] kind body units
    set row_base $y
    set x $x_start
    set top $row_base
    # device origins sit on one diffusion bottom line
    switch $kind {
        n { set y_bottom [expr {$row_base + 1.6}] }
        p { set y_bottom [expr {$row_base + 2.3}] }
        r { set y_bottom [expr {$row_base + 2.0}] }
        c { set y_bottom [expr {$row_base + 4.0}] }
    }
    set unit_count 0
    foreach unit $units {
        set dummy [string match ~* $unit]
        set device [string trimleft $unit ~]
        incr unit_count
        set name [expr {$dummy ? "${device}_dummy$unit_count" : "${device}_$unit_count"}]
        if {!$dummy} {
            if {![info exists used($device)]} {set used($device) 0}
            incr used($device)
        }
        set nets [unit_nets $unit $body [expr {$dummy ? 1 : $used($device)}]]
        switch $kind {
            n - p {
                lassign $size($device) width length fingers per_unit
                if {$per_unit eq ""} {set per_unit 1}
                set finger [expr {double($width) / $fingers}]
                lassign [cell_of $kind w $finger l $length nf $per_unit] cell bbox g_at
                set strip_pitch [expr {$length + 0.38}]
                set extent [expr {$per_unit * $strip_pitch + 0.3}]
                set x0 [snap [expr {$x + $extent / 2.0}]]
                set y0 [snap [expr {$y_bottom + $finger / 2.0}]]
                place $cell $name $x0 $y0
                lassign $nets drain gate source

                # strips alternate; with an even finger count the drain is the inner strip
                for {set strip 0} {$strip <= $per_unit} {incr strip} {
                    set terminal [expr {($strip + $per_unit) % 2 ? $drain : $source}]
                    set xs [expr {$x0 + ($strip - $per_unit / 2.0) * $strip_pitch}]
                    rect metal1 [expr {$xs - 0.13}] [expr {$y_bottom - 0.6}] [expr {$xs + 0.13}] $y0
                    via via1 $xs [expr {$y_bottom - 0.45}]
                    stub $terminal metal2 $xs [expr {$y_bottom - 0.3}] down
                }
                set yg [expr {$y0 + [lindex $g_at 1]}]
                rect metal1 [expr {$x0 - 0.13}] $yg [expr {$x0 + 0.13}] [expr {$yg + 0.55}]
                via via1 $x0 [expr {$yg + 0.4}]
                stub $gate metal2 $x0 [expr {$yg + 0.25}] up
                set x [expr {$x + $extent + $gap}]
                set top [expr {max($top, $yg + 0.55)}]
            }
            r {
                lassign $size($device) width length segments
                if {$segments ne ""} {set length [expr {double($length) / $segments}]}
                lassign [cell_of r w $width l $length] cell bbox r1_at r2_at
                set x0 [snap [expr {$x - [lindex $bbox 0]}]]
                set y0 [snap [expr {$y_bottom - [lindex $bbox 1]}]]
                place $cell $name $x0 $y0
                lassign $nets first second
                stub $first metal2 $x0 [expr {$y0 + [lindex $r1_at 1]}] up
                stub $second metal2 $x0 [expr {$y0 + [lindex $r2_at 1]}] down
                set x [expr {$x0 + [lindex $bbox 2] + 0.8}]
                set top [expr {max($top, $y0 + [lindex $bbox 3])}]
            }
            c {
                set side $size($device)
                lassign [cell_of c w $side l $side] cell bbox
                set half [expr {$side / 2.0}]
                set x0 [snap [expr {$x + $half + 0.6}]]
                set y0 [snap [expr {$y_bottom + $half + 0.6}]]
                place $cell $name $x0 $y0
                lassign $nets top_plate bottom_plate

                # bottom plate: via4 in the Metal5 margin
                set xb [expr {$x0 - $half + 0.5}]
                via via4 $xb [expr {$y0 - $half - 0.3}]
                stub $bottom_plate metal4 $xb [expr {$y0 - $half - 0.15}] down

                # top plate: TopMetal1 tab down past the Metal5 plate to a TopVia1 landing
                set xt [expr {$x0 + 0.95}]
                set yt [expr {$y0 - $half - 2.8}]
                rect metal6 [expr {$xt - 0.85}] [expr {$yt - 0.75}] [expr {$xt + 0.85}] [expr {$y0 - 0.1}]
                via via5 $xt $yt 0.31
                rect metal5 [expr {$xt - 0.41}] [expr {$yt - 0.41}] [expr {$xt + 0.41}] [expr {$yt + 0.41}]
                via via4 $xt $yt
                stub $top_plate metal4 $xt [expr {$yt + 0.15}] down
                set x [expr {$x0 + $half + 0.6 + 1.0}]
                set top [expr {max($top, $y0 + $half + 0.6)}]
            }
        }
    }
    set x_end $x

    # ties and wells
    switch $kind {
        n - r { tie_strip n $body [expr {$x_start - 0.6}] [expr {$x_end + 0.2}] [expr {$row_base + 0.2}] }
        p {
            tie_strip p $body [expr {$x_start - 0.6}] [expr {$x_end + 0.2}] [expr {$row_base + 0.3}]
            rect nwell [expr {$x_start - 1.0}] [expr {$row_base - 0.1}] [expr {$x_end + 0.6}] [expr {$top + 0.4}]
        }
    }
    set x_right [expr {max($x_right, $x_end)}]
    set y $top
}

foreach device [array names size] {
    lassign $size($device) width length fingers per_unit
    if {$per_unit eq ""} {set per_unit 1}
    set expected [expr {$fingers eq "" ? 1 : $fingers / $per_unit}]
    if {![info exists used($device)] || $used($device) != $expected} {
        puts stderr "layout: $device placed [expr {[info exists used($device)] ? $used($device) : 0}] times, sized for $expected"
        exit 1
    }
}

# wiring: every stub runs straight to its net's track in the channel
array set span {}
set taken {}
foreach item $stubs {
    lassign $item name layer x y direction channel
    set key $channel,$direction,$name
    set yt $track($key)
    if {$direction eq "down"} {
        rect $layer [expr {$x - 0.1}] [expr {$yt - 0.15}] [expr {$x + 0.1}] $y
    } else {
        rect $layer [expr {$x - 0.1}] $y [expr {$x + 0.1}] [expr {$yt + 0.15}]
    }
    via [expr {$layer eq "metal2" ? "via2" : "via3"}] $x $yt
    if {$layer eq "metal4"} {
        lappend taken [list $x [expr {min($y, $yt)}] [expr {max($y, $yt)}]]
    }
    widen span $key $x
}

# nets on more than one track get a Metal4 column near the middle of their terminals,
# clear of the capacitor stubs and of each other
array set tracks_of {}
foreach key [array names span] {
    lappend tracks_of([lindex [split $key ,] 2]) $key
}
proc clear_of {x y1 y2} {
    global taken
    foreach item $taken {
        lassign $item tx ty1 ty2
        if {abs($tx - $x) < 1.5 && $ty1 < $y2 + 1.0 && $y1 < $ty2 + 1.0} {return 0}
    }
    return 1
}
# the column goes where the tracks it joins are shortest in total
proc best_column {keys} {
    global span
    set best ""
    foreach key $keys {
        foreach candidate $span($key) {
            set total 0
            foreach other $keys {
                lassign $span($other) x1 x2
                set total [expr {$total + max($x2, $candidate) - min($x1, $candidate)}]
            }
            if {$best eq "" || $total < $best_total} {
                set best $candidate
                set best_total $total
            }
        }
    }
    return [snap [expr {round($best / 0.3) * 0.3}]]
}

array set column {}
foreach name [lsort [array names tracks_of]] {
    if {[llength $tracks_of($name)] < 2} continue
    set heights {}
    foreach key $tracks_of($name) {lappend heights $track($key)}
    set y1 [tcl::mathfunc::min {*}$heights]
    set y2 [tcl::mathfunc::max {*}$heights]
    set middle [best_column $tracks_of($name)]
    for {set step 0} {$step < 1000} {incr step} {
        set x [expr {$middle + ($step % 2 ? 1 : -1) * (($step + 1) / 2) * 0.3}]
        if {$x > $x_start && [clear_of $x $y1 $y2]} break
    }
    set column($name) [snap $x]
    lappend taken [list $x $y1 $y2]
}
foreach key [array names span] {
    lassign [split $key ,] channel direction name
    lassign $span($key) x1 x2
    set yt $track($key)
    if {[info exists column($name)]} {
        set x1 [expr {min($x1, $column($name))}]
        set x2 [expr {max($x2, $column($name))}]
        via via3 $column($name) $yt
    }
    set x2 [expr {max($x2, $x1 + 0.7)}]
    rect metal3 [expr {$x1 - 0.15}] [expr {$yt - 0.1}] [expr {$x2 + 0.15}] [expr {$yt + 0.1}]
}
foreach name [array names column] {
    set heights {}
    foreach key $tracks_of($name) {lappend heights $track($key)}
    set x $column($name)
    rect metal4 [expr {$x - 0.1}] [expr {[tcl::mathfunc::min {*}$heights] - 0.15}] \
        [expr {$x + 0.1}] [expr {[tcl::mathfunc::max {*}$heights] + 0.15}]
}

# port labels on the first track of each port net
set order 0
foreach name $ports {
    incr order
    if {![info exists tracks_of($name)]} {
        puts stderr "layout: port $name has no terminal"
        exit 1
    }
    set key [lindex [lsort $tracks_of($name)] 0]
    set x [lindex $span($key) 0]
    set yt $track($key)
    box [snap [expr {$x - 0.1}]]um [snap [expr {$yt - 0.1}]]um [snap [expr {$x + 0.1}]]um [snap [expr {$yt + 0.1}]]um
    label $name FreeSans 0.2um 0 0 0 c metal3
    port make $order
}

select top cell
puts "layout: ota_core_open [box values]"
save ota_core_open
if {[info exists env(LAYOUT_GDS)]} {
    gds write $env(LAYOUT_GDS)
}
quit -noprompt
