# device sizes (um), as in the schematics
set bit_pull_down_w 0.5
set bit_pull_up_w 0.15
set bit_pull_up_l 0.3
set bit_access_w 0.15
set bit_access_l 0.65
set bit_l 0.13

set pre_bl_w 0.4
set pre_eq_w 0.3
set pre_l 0.13

set wd_inv_p_w 0.3
set wd_inv_n_w 0.15
set wd_pull_w 0.8
set wd_hold_w 0.6
set wd_cross_w 0.3
set wd_l 0.13

set sa_head_w 0.4
set sa_head_l 0.13
set sa_p_w 0.4
set sa_p_l 0.13
set sa_n_w 1.4
set sa_n_l 0.3
set sa_foot_w 0.8
set sa_foot_l 0.13
set sa_eq_w 0.2
set sa_eq_l 0.13
set sa_sample_w 0.5
set sa_sample_l 0.13
set sa_tail_w 0.15
set sa_tail_l 0.13

set ol_enable_w 0.3
set ol_data_w 0.3
set ol_l 0.13
set ol_keep_p_w 0.15
set ol_keep_p_l 0.3
set ol_keep_n_w 0.15
set ol_keep_n_l 0.13
set ol_out_p_w 0.4
set ol_out_n_w 0.2

set words 16
set out_dir [expr {[info exists env(LAYOUT_DIR)] ? $env(LAYOUT_DIR) : "build/layout"}]

# kit rules used for placement (um)
set cont 0.16
set cont_diff 0.07
set cont_gate 0.14
set jog_gate 0.07
set diff_gap 0.25
set endcap 0.18
set tap_h 0.30
set m2_w 0.2

drc off
snap internal
cellname rename (UNNAMED) lyssram_column

# placement transform: local (x, y) goes to (ox + fx*x, oy + fy*y)
set ox 0.0
set oy 0.0
set fx 1
set fy 1

proc place {x y {mirror_x 1} {mirror_y 1}} {
    global ox oy fx fy
    set ox $x
    set oy $y
    set fx $mirror_x
    set fy $mirror_y
}

proc snap5 {v} {
    return [format %.3f [expr {round($v * 200.0) / 200.0}]]
}

proc area {x0 y0 x1 y1} {
    global ox oy fx fy
    set ax [expr {$ox + $fx * $x0}]
    set bx [expr {$ox + $fx * $x1}]
    set ay [expr {$oy + $fy * $y0}]
    set by [expr {$oy + $fy * $y1}]
    if {$ax > $bx} {lassign [list $bx $ax] ax bx}
    if {$ay > $by} {lassign [list $by $ay] ay by}
    box values [snap5 $ax] [snap5 $ay] [snap5 $bx] [snap5 $by]
}

proc rect {layer x0 y0 x1 y1} {
    area $x0 $y0 $x1 $y1
    paint $layer
}

# takes the contact and its metal off part of a strip's contact, leaving bare diffusion
proc trim_contact {type x y0 y1} {
    area [expr {$x - 0.2}] $y0 [expr {$x + 0.2}] $y1
    erase [expr {$type eq "n" ? "ndc" : "pdc"}]
    erase m1
    paint [expr {$type eq "n" ? "ndiff" : "pdiff"}]
}

# wires between centre points, with square ends
proc hwire {layer x0 x1 y w} {
    set half [expr {$w / 2.0}]
    rect $layer [expr {min($x0, $x1) - $half}] [expr {$y - $half}] [expr {max($x0, $x1) + $half}] [expr {$y + $half}]
}

proc vwire {layer x y0 y1 w} {
    set half [expr {$w / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y0, $y1) - $half}] [expr {$x + $half}] [expr {max($y0, $y1) + $half}]
}

# metal 1 patch that brings a contact and via landing up to the minimum area
proc m1_patch {x y {dir v}} {
    if {$dir eq "v"} {
        rect m1 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    } else {
        rect m1 [expr {$x - 0.25}] [expr {$y - 0.11}] [expr {$x + 0.25}] [expr {$y + 0.11}]
    }
}

# poly contact; the metal end cap runs along dir (h or v)
proc polycont {x y {dir h}} {
    rect poly [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    if {$dir eq "h"} {
        rect m1 [expr {$x - 0.13}] [expr {$y - 0.08}] [expr {$x + 0.13}] [expr {$y + 0.08}]
    } else {
        rect m1 [expr {$x - 0.08}] [expr {$y - 0.13}] [expr {$x + 0.08}] [expr {$y + 0.13}]
    }
    rect pc [expr {$x - 0.08}] [expr {$y - 0.08}] [expr {$x + 0.08}] [expr {$y + 0.08}]
}

# via with its lower and upper metal; the end caps run along dir
proc via {cut lower upper x y {dir v}} {
    if {$dir eq "v"} {
        rect $lower [expr {$x - 0.105}] [expr {$y - 0.15}] [expr {$x + 0.105}] [expr {$y + 0.15}]
        rect $upper [expr {$x - 0.1}] [expr {$y - 0.145}] [expr {$x + 0.1}] [expr {$y + 0.145}]
    } else {
        rect $lower [expr {$x - 0.15}] [expr {$y - 0.105}] [expr {$x + 0.15}] [expr {$y + 0.105}]
        rect $upper [expr {$x - 0.145}] [expr {$y - 0.1}] [expr {$x + 0.145}] [expr {$y + 0.1}]
    }
    rect $cut [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc via1 {x y {dir v}} {via via1 m1 m2 $x $y $dir}
proc via2 {x y {dir v}} {via via2 m2 m3 $x $y $dir}

# a row of devices on one diffusion, bottom edge at y, starting at x
# items: c (contact), g W L [pad] (gate, pad widens its gaps), d (bare diffusion between two gates, as tall as the wider)
# returns the centre x of every item; gates get poly with end caps, contacts metal 1
proc strip {type x y items} {
    global cont cont_diff cont_gate jog_gate diff_gap endcap tap_h
    set diff [expr {$type eq "n" ? "ndiff" : "pdiff"}]
    set cut [expr {$type eq "n" ? "ndc" : "pdc"}]
    set count [llength $items]

    # heights
    set heights {}
    for {set i 0} {$i < $count} {incr i} {
        set item [lindex $items $i]
        switch [lindex $item 0] {
            g {lappend heights [lindex $item 1]}
            d {
                set before [lindex [lindex $items [expr {$i - 1}]] 1]
                set after [lindex [lindex $items [expr {$i + 1}]] 1]
                lappend heights [expr {max($before, $after)}]
            }
            c {
                set h $tap_h
                foreach j [list [expr {$i - 1}] [expr {$i + 1}]] {
                    if {$j >= 0 && $j < $count && [lindex [lindex $items $j] 0] eq "g"} {
                        set h [expr {max($h, [lindex [lindex $items $j] 1])}]
                    }
                }
                lappend heights $h
            }
        }
    }

    # x extents
    set left {}
    set right {}
    set cursor [expr {$x + $cont_diff}]
    set previous ""
    for {set i 0} {$i < $count} {incr i} {
        set item [lindex $items $i]
        set kind [lindex $item 0]
        if {$previous ne ""} {
            if {$kind eq "d" || $previous eq "d"} {
                set gap 0.0
            } else {
                set gap [expr {$cont_gate + [gate_pad $item] + [gate_pad [lindex $items [expr {$i - 1}]]]}]
            }
            set cursor [expr {$cursor + $gap}]
        }
        switch $kind {
            c {set width $cont}
            g {set width [lindex $item 2]}
            d {set width [bare_width $items $i]}
        }
        lappend left $cursor
        lappend right [expr {$cursor + $width}]
        set cursor [expr {$cursor + $width}]
        set previous $kind
    }

    # diffusion
    for {set i 0} {$i < $count} {incr i} {
        set kind [lindex [lindex $items $i] 0]
        set x0 [lindex $left $i]
        set x1 [lindex $right $i]
        set h [lindex $heights $i]
        switch $kind {
            c {
                set a [expr {$i == 0 ? $x0 - $cont_diff : [lindex $right [expr {$i - 1}]] + $jog_gate}]
                set b [expr {$i == $count - 1 ? $x1 + $cont_diff : [lindex $left [expr {$i + 1}]] - $jog_gate}]
                rect $diff $a $y $b [expr {$y + $h}]
            }
            g {
                rect $diff [expr {$x0 - $jog_gate}] $y [expr {$x1 + $jog_gate}] [expr {$y + $h}]
            }
            d {
                set before [lindex [lindex $items [expr {$i - 1}]] 1]
                set after [lindex [lindex $items [expr {$i + 1}]] 1]
                rect $diff $x0 $y $x1 [expr {$y + min($before, $after)}]
                set a [expr {$before < $after ? $x0 + $jog_gate : $x0}]
                set b [expr {$after < $before ? $x1 - $jog_gate : $x1}]
                rect $diff $a $y $b [expr {$y + $h}]
            }
        }
    }

    # gates and contacts
    set centres {}
    for {set i 0} {$i < $count} {incr i} {
        set kind [lindex [lindex $items $i] 0]
        set x0 [lindex $left $i]
        set x1 [lindex $right $i]
        set h [lindex $heights $i]
        lappend centres [expr {($x0 + $x1) / 2.0}]
        switch $kind {
            g {
                rect poly $x0 [expr {$y - $endcap}] $x1 [expr {$y + $h + $endcap}]
            }
            c {
                rect m1 [expr {$x0 - 0.05}] [expr {$y + $cont_diff}] [expr {$x1 + 0.05}] [expr {$y + $h - $cont_diff}]
                rect $cut $x0 [expr {$y + $cont_diff}] $x1 [expr {$y + $h - $cont_diff}]
            }
        }
    }
    return $centres
}

# between gates of two widths the step keeps clear of the narrower gate and leaves the wider its full extension
proc bare_width {items i} {
    global diff_gap jog_gate
    set before [lindex [lindex $items [expr {$i - 1}]] 1]
    set after [lindex [lindex $items [expr {$i + 1}]] 1]
    if {$before == $after} {
        return $diff_gap
    }
    return [expr {max($diff_gap, 0.23 + $jog_gate)}]
}

proc gate_pad {item} {
    if {[lindex $item 0] eq "g" && [llength $item] > 3} {
        return [lindex $item 3]
    }
    return 0.0
}

# length of a strip, for centring
proc strip_length {items} {
    global cont cont_diff cont_gate
    set length [expr {2 * $cont_diff}]
    set previous ""
    set i 0
    foreach item $items {
        set kind [lindex $item 0]
        if {$previous ne "" && $kind ne "d" && $previous ne "d"} {
            set length [expr {$length + $cont_gate + [gate_pad $item] + [gate_pad $previous_item]}]
        }
        set previous_item $item
        switch $kind {
            c {set length [expr {$length + $cont}]}
            g {set length [expr {$length + [lindex $item 2]}]}
            d {set length [expr {$length + [bare_width $items $i]}]}
        }
        set previous $kind
        incr i
    }
    return $length
}

# substrate or well tie along x at height y (centre), with its metal 1 rail
proc tie {type x0 x1 y} {
    global tap_h
    set diff [expr {$type eq "p" ? "psd" : "nsd"}]
    set cut [expr {$type eq "p" ? "psc" : "nsc"}]
    set half [expr {$tap_h / 2.0}]
    rect $diff $x0 [expr {$y - $half}] $x1 [expr {$y + $half}]
    rect m1 [expr {$x0 - 0.1}] [expr {$y - 0.105}] [expr {$x1 + 0.1}] [expr {$y + 0.105}]
    rect $cut [expr {$x0 + 0.07}] [expr {$y - 0.08}] [expr {$x1 - 0.07}] [expr {$y + 0.08}]
}

proc port_label {name layer x y} {
    global ox oy fx fy
    set ax [snap5 [expr {$ox + $fx * $x}]]
    set ay [snap5 [expr {$oy + $fy * $y}]]
    box values $ax $ay $ax $ay
    label $name c $layer
    port make
}

# bitcell

# the pull-down gates get the pull-up's extra length as spacing, so the poly of each
# inverter lines up across the two rows
set bit_pad [expr {($bit_pull_up_l - $bit_l) / 2.0}]
set bit_items [list c [list g $bit_access_w $bit_access_l] c [list g $bit_pull_down_w $bit_l $bit_pad] c \
    [list g $bit_pull_down_w $bit_l $bit_pad] c [list g $bit_access_w $bit_access_l] c]
set bit_strip [strip_length $bit_items]
set cell_w [snap5 [expr {$bit_strip + 0.22}]]
set bit_x [expr {($cell_w - $bit_strip) / 2.0}]

# vertical stack: tie, word line, n row, cross-coupling tracks, p row, tie
# the word line keeps clear of the ground rail, whose coupling was most of its load
set bit_wl_y 0.50
set bit_n_y [expr {$bit_wl_y + 0.26}]
set bit_n_top [expr {$bit_n_y + max($bit_pull_down_w, $bit_access_w, $tap_h)}]
set bit_q_y [expr {$bit_n_top + 0.22}]
# the two poly contacts overlap in x, so the tracks sit a pad and a poly space apart
set bit_qb_y [expr {$bit_q_y + 0.48}]
set bit_p_y [expr {$bit_qb_y + 0.22}]
set bit_p_top [expr {$bit_p_y + max($bit_pull_up_w, $tap_h)}]
set cell_h [snap5 [expr {max($bit_p_top + 0.21, $bit_p_y + $bit_pull_up_w + 0.33) + $tap_h / 2.0}]]

proc bitcell {x y mirror word} {
    global bit_items bit_x bit_n_y bit_p_y bit_wl_y bit_q_y bit_qb_y cell_w cell_h
    global bit_pull_up_w bit_pull_up_l bit_l cont_gate
    place $x $y 1 $mirror

    rect nwell 0 [expr {$bit_p_y - 0.31}] $cell_w $cell_h
    tie p 0.15 [expr {$cell_w - 0.15}] 0
    tie n 0.25 [expr {$cell_w - 0.25}] $cell_h

    set n [strip n $bit_x $bit_n_y $bit_items]
    lassign $n bl_x al_x q_x nl_x vss_x nr_x qb_x ar_x blb_x
    set p_start [expr {$q_x - 0.15}]
    set p [strip p $p_start $bit_p_y [list c [list g $bit_pull_up_w $bit_pull_up_l] c [list g $bit_pull_up_w $bit_pull_up_l] c]]
    lassign $p pq_x pl_x vdd_x pr_x pqb_x
    if {abs($pl_x - $nl_x) > 0.001 || abs($pr_x - $nr_x) > 0.001} {
        error "bitcell gates do not line up"
    }

    # gates of each inverter run through both rows
    set half [expr {$bit_l / 2.0}]
    rect poly [expr {$nl_x - $half}] $bit_n_y [expr {$nl_x + $half}] $bit_p_y
    rect poly [expr {$nr_x - $half}] $bit_n_y [expr {$nr_x + $half}] $bit_p_y

    # word line
    hwire m1 0 $cell_w $bit_wl_y 0.16
    foreach ax [list $al_x $ar_x] {
        rect poly [expr {$ax - $half}] $bit_wl_y [expr {$ax + $half}] $bit_n_y
        polycont $ax $bit_wl_y h
    }

    # cross coupling
    set q_edge [expr {$q_x + 0.08}]
    set qb_edge [expr {$qb_x - 0.08}]
    vwire m1 $q_x [expr {$bit_n_y + 0.15}] [expr {$bit_p_y + 0.15}] 0.16
    vwire m1 $qb_x [expr {$bit_n_y + 0.15}] [expr {$bit_p_y + 0.15}] 0.16
    set q_pc [expr {$qb_edge - 0.18 - 0.05 - 0.08}]
    set qb_pc [expr {$q_edge + 0.18 + 0.05 + 0.08}]
    polycont $q_pc $bit_q_y h
    polycont $qb_pc $bit_qb_y h
    hwire m1 $q_x $q_pc $bit_q_y 0.16
    hwire m1 $qb_pc $qb_x $bit_qb_y 0.16

    # bitlines, ground and supply
    via1 $bl_x [expr {$bit_n_y + 0.15}]
    rect m1 [expr {$bl_x - 0.13}] $bit_n_y [expr {$bl_x + 0.13}] [expr {$bit_n_y + 0.35}]
    via1 $blb_x [expr {$bit_n_y + 0.15}]
    rect m1 [expr {$blb_x - 0.13}] $bit_n_y [expr {$blb_x + 0.13}] [expr {$bit_n_y + 0.35}]
    via1 $vss_x [expr {$bit_n_y + 0.25}]
    via1 $vss_x 0 h
    vwire m1 $vdd_x [expr {$bit_p_y + 0.15}] $cell_h 0.16

    if {$word ne ""} {
        port_label $word m1 [expr {$cell_w / 2.0}] $bit_wl_y
    }
    return [list $bl_x $vss_x $blb_x]
}

# array

set array_y 0.0
for {set k 0} {$k < $words} {incr k} {
    if {$k % 2 == 0} {
        set columns [bitcell 0 [expr {$array_y + $k * $cell_h}] 1 WL$k]
    } else {
        bitcell 0 [expr {$array_y + ($k + 1) * $cell_h}] -1 WL$k
    }
}
lassign $columns bl_x vss_x blb_x
set vdd_left_x [expr {($bl_x + $vss_x) / 2.0}]
set vdd_right_x [expr {($vss_x + $blb_x) / 2.0}]
set array_top [expr {$array_y + $words * $cell_h}]

place 0 0
vwire m2 $bl_x $array_y $array_top $m2_w
vwire m2 $blb_x $array_y $array_top $m2_w
vwire m2 $vss_x $array_y $array_top $m2_w
vwire m2 $vdd_left_x $array_y $array_top $m2_w
vwire m2 $vdd_right_x $array_y $array_top $m2_w
for {set k 1} {$k < $words} {incr k 2} {
    via1 $vdd_left_x [expr {$array_y + $k * $cell_h}] h
    via1 $vdd_right_x [expr {$array_y + $k * $cell_h}] h
}

# bitline pitch of the periphery, set by the sense amplifier's pull-up strip, whose end
# contacts land on the bitlines
set centre [expr {$cell_w / 2.0}]
set sp_items [list c [list g $sa_sample_w $sa_sample_l] c [list g $sa_p_w $sa_p_l] c \
    [list g $sa_p_w $sa_p_l] c [list g $sa_sample_w $sa_sample_l] c]
set periphery_bl_x [expr {$centre - [strip_length $sp_items] / 2.0 + 0.15}]

# the array's supply and bitlines jog onto the periphery's pitch in a band under the array,
# the supplies first so that each bitline keeps clear of its neighbour
set array_vdd_left_x $vdd_left_x
set array_vdd_right_x $vdd_right_x
set array_bl_x $bl_x
set array_blb_x $blb_x
set bl_x $periphery_bl_x
set blb_x [expr {2 * $centre - $bl_x}]
set vdd_left_x [expr {($bl_x + $vss_x) / 2.0}]
set vdd_right_x [expr {($vss_x + $blb_x) / 2.0}]
set jog_supply_y 0.30
set jog_bit_y 0.75
set jog_h 1.00
place 0 0 1 -1
foreach {from to y} [list $array_vdd_left_x $vdd_left_x $jog_supply_y $array_vdd_right_x $vdd_right_x $jog_supply_y \
        $array_bl_x $bl_x $jog_bit_y $array_blb_x $blb_x $jog_bit_y] {
    vwire m2 $from 0 $y $m2_w
    hwire m2 $from $to $y $m2_w
    vwire m2 $to $y $jog_h $m2_w
}
vwire m2 $vss_x 0 $jog_h $m2_w

# periphery, drawn below the array with local y as depth under the jog band
place 0 -$jog_h 1 -1
set half_l [expr {$pre_l / 2.0}]

proc centred {items} {
    global centre
    return [expr {$centre - [strip_length $items] / 2.0}]
}

proc poly_line {x y0 y1 {w 0.13}} {
    vwire poly $x $y0 $y1 $w
}

# precharge
set pre_items [list c [list g $pre_bl_w $pre_l] c [list g $pre_eq_w $pre_l] c [list g $pre_bl_w $pre_l] c]
set pre_y 0.70
set nwell_top 0.39
set p [strip p [centred $pre_items] $pre_y $pre_items]
lassign $p pre_vdd_a pre_g1 pre_bl pre_g2 pre_blb pre_g3 pre_vdd_b
set pre_bottom [expr {$pre_y + max($pre_bl_w, $pre_eq_w, $tap_h)}]
set pre_bar [expr {$pre_bottom + 0.07}]
rect poly [expr {$pre_g1 - $half_l}] $pre_bar [expr {$pre_g3 + $half_l}] [expr {$pre_bar + 0.13}]
foreach x [list $pre_g1 $pre_g2 $pre_g3] {
    poly_line $x $pre_y $pre_bar
}
set pchi_y [expr {$pre_bottom + 0.22}]
polycont $pre_g2 $pchi_y h
hwire m1 [expr {$pre_g1 + 0.1}] [expr {$pre_g3 - 0.1}] $pchi_y 0.16
port_label PCHI_N m1 [expr {($pre_g1 + $pre_g2) / 2.0}] $pchi_y
set vdd_rail_1 [expr {$pchi_y + 0.08 + 0.14 + $tap_h / 2.0}]
tie n 0.25 [expr {$cell_w - 0.25}] $vdd_rail_1
vwire m1 $pre_vdd_a [expr {$pre_y + 0.15}] $vdd_rail_1 0.16
vwire m1 $pre_vdd_b [expr {$pre_y + 0.15}] $vdd_rail_1 0.16

# bitlines onto the precharge
set jumper_y 0.40
hwire m1 $bl_x $pre_bl $jumper_y 0.16
hwire m1 $pre_blb $blb_x $jumper_y 0.16
via1 $bl_x $jumper_y h
via1 $blb_x $jumper_y h
vwire m1 $pre_bl $jumper_y [expr {$pre_y + 0.2}] 0.16
vwire m1 $pre_blb $jumper_y [expr {$pre_y + 0.2}] 0.16

# supplies from the array down to the periphery spines
vwire m2 $vdd_left_x 0 $vdd_rail_1 $m2_w
vwire m2 $vdd_right_x 0 $vdd_rail_1 $m2_w
via1 $vdd_left_x $vdd_rail_1 h
via1 $vdd_right_x $vdd_rail_1 h
via2 $vdd_left_x $vdd_rail_1 h
via2 $vdd_right_x $vdd_rail_1 h
via2 $vss_x 0 h

# write driver, cross-coupled pull-ups
set wd_cross_items [list c [list g $wd_cross_w $wd_l] c [list g $wd_cross_w $wd_l] c]
set wp1_y [expr {$vdd_rail_1 + $tap_h / 2.0 + 0.33}]
set p [strip p [centred $wd_cross_items] $wp1_y $wd_cross_items]
lassign $p wp1_bl wp1_gblb wp1_pu wp1_gbl wp1_blb
set wp1_bottom [expr {$wp1_y + max($wd_cross_w, $tap_h)}]
set wp1_mid [expr {$wp1_y + max($wd_cross_w, $tap_h) / 2.0}]
hwire m1 $wp1_blb $blb_x $wp1_mid 0.16
via1 $blb_x $wp1_mid h

set wd_bl_track [expr {$wp1_bottom + 0.22}]
set wd_blb_track [expr {$wd_bl_track + 0.40}]
poly_line $wp1_gbl $wp1_y $wd_bl_track
poly_line $wp1_gblb $wp1_y $wd_blb_track
vwire m1 $wp1_bl $wp1_mid $wd_bl_track 0.16
polycont $wp1_gbl $wd_bl_track h
polycont $wp1_gblb $wd_blb_track h
hwire m1 $bl_x $wp1_gbl $wd_bl_track 0.16
hwire m1 $wp1_gblb $blb_x $wd_blb_track 0.16
via1 $bl_x $wd_bl_track h
via1 $blb_x $wd_blb_track h

# write driver, inverter and hold pull-ups
# the hold gate sits under the cross-coupled gate that the track contacts, so its end cap keeps clear of the contact
set wp2_y [expr {$wd_blb_track + 0.15 + 0.18 + $endcap}]
set wp2a_items [list c [list g $wd_inv_p_w $wd_l] c [list g $wd_hold_w $wd_l] c]
set wp2b_items [list c [list g $wd_inv_p_w $wd_l] c]
set p [strip p [expr {$wp1_pu + 0.15 - [strip_length $wp2a_items]}] $wp2_y $wp2a_items]
lassign $p wp2_data_n wp2_gd wp2_vdd_a wp2_gwri_n wp2_pu
set p [strip p [expr {$vdd_right_x - 0.15}] $wp2_y $wp2b_items]
lassign $p wp2_vdd_b wp2_gwri wp2_wri_n
set wp2_bottom [expr {$wp2_y + max($wd_hold_w, $wd_inv_p_w, $tap_h)}]

set wp2_via [expr {$wp2_y + 0.22}]
foreach {x} [list $wp2_vdd_a $wp2_vdd_b] {
    m1_patch $x $wp2_via
    via1 $x $wp2_via
    vwire m2 $x $vdd_rail_1 $wp2_via $m2_w
}
m1_patch $wp1_pu $wp1_mid h
via1 $wp1_pu $wp1_mid h
m1_patch $wp2_pu $wp2_via
via1 $wp2_pu $wp2_via
vwire m2 $wp1_pu $wp1_mid $wp2_via $m2_w

set nwell_bottom [expr {$wp2_bottom + 0.31}]
# the pull-ups reach the slice edges, so the well overlaps the neighbour's, which has the same well
set well_overhang 0.2
rect nwell -$well_overhang $nwell_top [expr {$cell_w + $well_overhang}] $nwell_bottom

# write driver, inverter pull-downs
set wn2_y [expr {$wp2_bottom + 0.62}]
set wn2a_items [list c [list g $wd_inv_n_w $wd_l] c]
set wn2b_items [list c [list g $wd_inv_n_w $wd_l] c]
set n [strip n [expr {$wp2_data_n - 0.15}] $wn2_y $wn2a_items]
lassign $n wn2_data_n wn2_gd wn2_vss_a
set n [strip n [expr {$wp2_vdd_b - 0.15}] $wn2_y $wn2b_items]
lassign $n wn2_vss_b wn2_gwri wn2_wri_n
set wn2_bottom [expr {$wn2_y + $tap_h}]
poly_line $wp2_gd $wp2_y $wn2_y
poly_line $wp2_gwri $wp2_y $wn2_y
vwire m1 $wp2_data_n [expr {$wp2_y + 0.15}] [expr {$wn2_y + 0.15}] 0.16
vwire m1 $wp2_wri_n [expr {$wp2_y + 0.15}] [expr {$wn2_y + 0.15}] 0.16

set wri_n_y [expr {($wp2_bottom + $wn2_y) / 2.0}]
poly_line $wp2_gwri_n $wp2_y $wri_n_y
polycont $wp2_gwri_n $wri_n_y h
hwire m1 $wp2_gwri_n $wp2_wri_n $wri_n_y 0.16

# write driver, pull-down stacks
set wd_data_n_track [expr {$wn2_bottom + 0.22}]
set wd_d_track [expr {$wd_data_n_track + 0.40}]
set wd_wri_track [expr {$wd_d_track + 0.48}]
set wn1_y [expr {$wd_wri_track + 0.22}]
set wn1_items [list c [list g $wd_pull_w $wd_l] d [list g $wd_pull_w $wd_l] c \
    [list g $wd_pull_w $wd_l] d [list g $wd_pull_w $wd_l] c]
set n [strip n [centred $wn1_items] $wn1_y $wn1_items]
lassign $n wn1_bl wn1_gwri_a - wn1_gdata_n wn1_vss wn1_gd - wn1_gwri_b wn1_blb
set wn1_bottom [expr {$wn1_y + $wd_pull_w}]
set wn1_via [expr {$wn1_y + 0.15}]
via1 $bl_x $wn1_via h
via1 $blb_x $wn1_via h
hwire m1 $bl_x $wn1_bl $wn1_via 0.16
hwire m1 $wn1_blb $blb_x $wn1_via 0.16

vwire m1 $wn2_data_n [expr {$wn2_y + 0.15}] $wd_data_n_track 0.16
hwire m1 $wn2_data_n $wn1_gdata_n $wd_data_n_track 0.16
poly_line $wn1_gdata_n $wd_data_n_track $wn1_y
polycont $wn1_gdata_n $wd_data_n_track h

poly_line $wn2_gd $wn2_bottom $wd_d_track
polycont $wn2_gd $wd_d_track h
poly_line $wn1_gd $wd_d_track $wn1_y
polycont $wn1_gd $wd_d_track h
hwire m1 $wn2_gd $wn1_gd $wd_d_track 0.16
port_label D m1 [expr {($wn2_gd + $wn1_gd) / 2.0}] $wd_d_track

set wri_a_pc [expr {$wn1_gwri_a - 0.02}]
set wri_b_pc [expr {($wn1_gwri_b + $wn2_gwri) / 2.0}]
poly_line $wn1_gwri_a $wd_wri_track $wn1_y
poly_line $wn1_gwri_b $wd_wri_track $wn1_y
poly_line $wn2_gwri $wn2_bottom $wd_wri_track
polycont $wri_a_pc $wd_wri_track h
polycont $wri_b_pc $wd_wri_track h
hwire m1 $wri_a_pc $wri_b_pc $wd_wri_track 0.16
port_label WRI m1 [expr {($wri_a_pc + $wri_b_pc) / 2.0}] $wd_wri_track

# write driver ground
set vss_rail_1 [expr {$wn1_bottom + 0.33 + $tap_h / 2.0}]
tie p 0.15 [expr {$cell_w - 0.15}] $vss_rail_1
vwire m1 $wn1_vss [expr {$wn1_y + 0.15}] $vss_rail_1 0.16
set wn2_via [expr {$wn2_y + 0.15}]
foreach x [list $wn2_vss_a $wn2_vss_b] {
    m1_patch $x $wn2_via h
    via1 $x $wn2_via h
    vwire m2 $x $wn2_via $vss_rail_1 $m2_w
    via1 $x $vss_rail_1 h
}
hwire m2 $wn2_vss_a $wn2_vss_b $vss_rail_1 $m2_w
via1 $vss_x $vss_rail_1 h
via2 $vss_x $vss_rail_1 h

# supply rail onto a spine; the metal 2 landing is sized for its minimum area
proc rail_via {x y {shape tall}} {
    if {$shape eq "tall"} {
        rect m2 [expr {$x - 0.1}] [expr {$y - 0.36}] [expr {$x + 0.1}] [expr {$y + 0.36}]
    } else {
        rect m2 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    }
    via1 $x $y h
    via2 $x $y h
}

# sense amplifier, foot and equalizer
set sa_tap_bottom [expr {$vss_rail_1 + $tap_h / 2.0}]
set foot_items [list c [list g $sa_foot_w $sa_foot_l] c]
set s1_y [expr {$sa_tap_bottom + 0.33}]
set n [strip n [expr {$vss_x - 0.15}] $s1_y $foot_items]
lassign $n foot_tail foot_g foot_vss
set s1_bottom [expr {$s1_y + max($sa_foot_w, $tap_h)}]
vwire m1 $foot_vss [expr {$s1_y + 0.15}] $vss_rail_1 0.16

set pwr_y [expr {$s1_bottom + 0.22}]
poly_line $foot_g $s1_y $pwr_y
polycont $foot_g $pwr_y h
hwire m1 [expr {$bl_x + 0.04}] [expr {$blb_x - 0.04}] $pwr_y 0.16
port_label PWR m1 [expr {$foot_g + 0.4}] $pwr_y

set eq_y [expr {$pwr_y + 0.48}]
set s2_y [expr {$eq_y + 0.22}]
set eq_items [list c [list g $sa_eq_w $sa_eq_l] c]
set n [strip n [centred $eq_items] $s2_y $eq_items]
lassign $n eq_out eq_g eq_outb
set s2_bottom [expr {$s2_y + max($sa_eq_w, $tap_h)}]
poly_line $eq_g $eq_y $s2_y
polycont $eq_g $eq_y h
hwire m1 [expr {$bl_x + 0.04}] [expr {$blb_x - 0.04}] $eq_y 0.16
port_label EQ m1 [expr {$bl_x + 0.3}] $eq_y

# sense amplifier, latch pair
set pair_items [list c [list g $sa_n_w $sa_n_l] c [list g $sa_n_w $sa_n_l] c]
set s3_y [expr {$s2_bottom + 0.46}]
set n [strip n [centred $pair_items] $s3_y $pair_items]
lassign $n pair_out pair_gl pair_tail pair_gr pair_outb
set s3_bottom [expr {$s3_y + max($sa_n_w, $tap_h)}]
# the out track passes closer to the pair than the outb track, so the tail contact stops short of it
trim_contact n $pair_tail [expr {$s3_bottom - 0.57}] [expr {$s3_bottom - 0.07}]
set s2_mid [expr {$s2_y + 0.15}]
hwire m1 $pair_out $eq_out $s2_mid 0.16
hwire m1 $eq_outb $pair_outb $s2_mid 0.16
vwire m1 $pair_out $s2_mid [expr {$s3_y + 0.15}] 0.16
vwire m1 $pair_outb $s2_mid [expr {$s3_y + 0.15}] 0.16

set tail_top [expr {$s1_y + 0.15}]
set tail_bottom [expr {$s3_y + 0.15}]
via1 $foot_tail $tail_top h
via1 $pair_tail $tail_bottom h
vwire m2 $vss_x $tail_top $tail_bottom $m2_w

# sense amplifier, pull-ups and sampling switches
set out_y [expr {$s3_bottom + 0.22}]
set outb_y [expr {$out_y + 0.48}]
set sp_y [expr {$outb_y + 0.22}]
set p [strip p [expr {$bl_x - 0.15}] $sp_y $sp_items]
lassign $p sp_bl sp_gsl sp_out sp_gl sp_top sp_gr sp_outb sp_gsr sp_blb
set sp_bottom [expr {$sp_y + max($sa_sample_w, $sa_p_w, $tap_h)}]
set sp_via [expr {$sp_y + 0.15}]
# likewise the head's drain contact stops short of the outb track
trim_contact p $sp_top [expr {$sp_y + 0.07}] [expr {$sp_y + 0.17}]
via1 $sp_bl $sp_via h
via1 $sp_blb $sp_via h
rect m1 [expr {$sp_bl - 0.15}] [expr {$sp_y - 0.1}] [expr {$sp_bl + 0.14}] [expr {$sp_via + 0.105}]
rect m1 [expr {$sp_blb - 0.14}] [expr {$sp_y - 0.1}] [expr {$sp_blb + 0.15}] [expr {$sp_via + 0.105}]

# cross coupling, mirrored except for the track order
set line_l [expr {min($sa_n_l, $sa_p_l)}]
set left_line $sp_gl
set right_line $sp_gr
poly_line $left_line $s3_y $sp_y $line_l
poly_line $right_line $s3_y $sp_y $line_l
set out_x0 [expr {$pair_out - 0.08}]
set out_x1 [expr {$sp_out + 0.08}]
set outb_x0 [expr {$sp_outb - 0.08}]
set outb_x1 [expr {$pair_outb + 0.08}]
rect m1 $out_x0 [expr {$s3_y + 0.07}] $out_x1 [expr {$out_y + 0.105}]
rect m1 $outb_x0 [expr {$s3_y + 0.07}] $outb_x1 [expr {$out_y + 0.105}]
rect m1 [expr {$sp_out - 0.13}] $out_y $out_x1 [expr {$sp_y + 0.15}]
rect m1 $outb_x0 $out_y [expr {$sp_outb + 0.13}] [expr {$sp_y + 0.15}]
set out_pc [expr {$outb_x0 - 0.31}]
set outb_pc [expr {$out_x1 + 0.31}]
polycont $out_pc $out_y h
polycont $outb_pc $outb_y h
hwire m1 $out_x1 $out_pc $out_y 0.16
hwire m1 $outb_pc $outb_x0 $outb_y 0.16
set out_m2 [expr {$out_x1 - 0.05}]
set outb_m2 [expr {$outb_x0 + 0.05}]
via1 $out_m2 $out_y h
via1 $outb_m2 $outb_y h

# the sampling gates join on poly, which leaves metal 1 to the head's drain and metal 2 to the tail
set smp_y [expr {$sp_bottom + $endcap + 0.18 + 0.065}]
poly_line $sp_gsl $sp_y $smp_y
poly_line $sp_gsr $sp_y $smp_y
hwire poly $sp_gsl $sp_gsr $smp_y 0.13
set smp_pad_y [expr {$smp_y + 0.2}]
poly_line $sp_gsl $smp_y $smp_pad_y
polycont $sp_gsl $smp_pad_y h
m1_patch $sp_gsl $smp_pad_y h
port_label SMP_N m1 $sp_gsl $smp_pad_y

# head and tail pull-ups on one strip, the tail contact on the centre line
set head_items [list c [list g $sa_tail_w $sa_tail_l] c [list g $sa_head_w $sa_head_l] c]
set head_y [expr {$smp_y + 0.065 + 0.18 + $endcap}]
set p [strip p [expr {$centre - 0.15}] $head_y $head_items]
lassign $p head_tail tail_g head_vdd head_g head_top
set head_bottom [expr {$head_y + max($sa_head_w, $sa_tail_w, $tap_h)}]
set head_via [expr {$head_y + 0.15}]
poly_line $tail_g $smp_y $head_y
m1_patch $head_tail $head_via h
via1 $head_tail $head_via h
vwire m2 $vss_x $tail_top $head_via $m2_w

set top_y [expr {$sp_bottom + 0.22}]
vwire m1 $sp_top [expr {$sp_y + 0.25}] $top_y 0.16
# the jog has a mirror stub, to couple the head's drain to out and outb alike
hwire m1 [expr {2 * $centre - $head_top}] $head_top $top_y 0.16
vwire m1 $head_top $top_y $head_via 0.16

set pwr_n_y [expr {$head_bottom + 0.27}]
set pwr_n_pc [expr {$head_g + 0.085}]
poly_line $head_g $head_y $pwr_n_y
polycont $pwr_n_pc $pwr_n_y v
rect m1 [expr {$pwr_n_pc - 0.08}] [expr {$pwr_n_y - 0.13}] [expr {$pwr_n_pc + 0.32}] [expr {$pwr_n_y + 0.13}]
port_label PWR_N m1 [expr {$pwr_n_pc + 0.12}] $pwr_n_y

set vdd_rail_2 [expr {$pwr_n_y + 0.415}]
tie n 0.25 [expr {$cell_w - 0.25}] $vdd_rail_2
vwire m1 $head_vdd [expr {$head_y + 0.15}] $vdd_rail_2 0.16
set spine_left 0.40
set spine_right [expr {$cell_w - 0.40}]
rail_via $spine_left $vdd_rail_2
rail_via $spine_right $vdd_rail_2

# output latch, output pull-up and keeper pull-ups
set keep_p_items [list c [list g $ol_keep_p_w $ol_keep_p_l] c [list g $ol_keep_p_w $ol_keep_p_l] c]
set keep_start [centred $keep_p_items]
set lp2_y [expr {$vdd_rail_2 + $tap_h / 2.0 + 0.33}]
set lp2_h [expr {max($ol_out_p_w, $tap_h)}]
set lp2_items [list c [list g $ol_out_p_w $ol_l] c]
set lp1_y [expr {$lp2_y + $lp2_h + 0.38}]
set p [strip p $keep_start $lp1_y $keep_p_items]
lassign $p lp1_state lp1_gl lp1_vdd lp1_gr lp1_state_n
set lp1_bottom [expr {$lp1_y + max($ol_keep_p_w, $tap_h)}]
set p [strip p [expr {$lp1_gl - $ol_l / 2.0 - $cont_gate - $cont - $cont_diff}] $lp2_y $lp2_items]
lassign $p lp2_vdd lp2_g lp2_q
vwire m1 $lp2_vdd [expr {$lp2_y + 0.15}] $vdd_rail_2 0.16
set lp_jumper [expr {$lp2_y + $lp2_h + 0.19}]
vwire m1 $lp2_vdd [expr {$lp2_y + 0.15}] $lp_jumper 0.16
vwire m1 $lp1_vdd [expr {$lp1_y + 0.15}] $lp_jumper 0.16
hwire m1 $lp2_vdd $lp1_vdd $lp_jumper 0.16

set nwell_2_top [expr {$sp_y - 0.31}]
set nwell_2_bottom [expr {$lp1_bottom + 0.31}]
rect nwell -$well_overhang $nwell_2_top [expr {$cell_w + $well_overhang}] $nwell_2_bottom

# output latch, keeper cross coupling
set state_y [expr {$lp1_bottom + 0.22}]
set state_n_y [expr {$state_y + 0.40}]
set ln1_y [expr {$state_n_y + 0.22}]
set keep_pad [expr {($ol_keep_p_l - $ol_keep_n_l) / 2.0}]
set keep_n_items [list c [list g $ol_keep_n_w $ol_keep_n_l $keep_pad] c [list g $ol_keep_n_w $ol_keep_n_l $keep_pad] c]
set n [strip n $keep_start $ln1_y $keep_n_items]
lassign $n ln1_state ln1_gl ln1_vss ln1_gr ln1_state_n
if {abs($ln1_gl - $lp1_gl) > 0.001 || abs($ln1_gr - $lp1_gr) > 0.001} {
    error "keeper gates do not line up"
}
set ln1_bottom [expr {$ln1_y + max($ol_keep_n_w, $tap_h)}]
poly_line $lp1_gl $lp2_y $ln1_y $ol_l
poly_line $lp1_gr $lp1_y $ln1_y $ol_keep_n_l
vwire m1 $lp1_state [expr {$lp1_y + 0.15}] [expr {$ln1_y + 0.15}] 0.16
vwire m1 $lp1_state_n [expr {$lp1_y + 0.15}] [expr {$ln1_y + 0.15}] 0.16
set state_pc [expr {$lp1_state_n - 0.08 - 0.31}]
set state_n_pc [expr {$lp1_state + 0.08 + 0.31}]
polycont $state_pc $state_y h
polycont $state_n_pc $state_n_y h
hwire m1 $spine_left $state_pc $state_y 0.16
hwire m1 $state_n_pc $spine_right $state_n_y 0.16
rect m1 [expr {$spine_left - 0.15}] [expr {$state_y - 0.105}] [expr {$lp1_state + 0.08}] [expr {$state_y + 0.105}]
rect m1 [expr {$lp1_state_n - 0.08}] [expr {$state_n_y - 0.105}] [expr {$spine_right + 0.15}] [expr {$state_n_y + 0.105}]
rect poly [expr {$lp1_gr - $ol_keep_p_l / 2.0}] [expr {$lp1_y + $ol_keep_p_w}] [expr {$lp1_gr + $ol_keep_p_l / 2.0}] [expr {$state_y + 0.15}]
via1 $spine_left $state_y h
via1 $spine_right $state_n_y h

# output latch, output pull-down
set ln1b_y [expr {$ln1_bottom + 0.45}]
set ln1b_items [list c [list g $ol_out_n_w $ol_l] c]
set n [strip n [expr {$lp2_vdd - 0.15}] $ln1b_y $ln1b_items]
lassign $n ln1b_vss ln1b_g ln1b_q
set ln1b_bottom [expr {$ln1b_y + max($ol_out_n_w, $tap_h)}]
poly_line $ln1b_g $ln1_y $ln1b_y $ol_l
set ln_jumper [expr {$ln1_bottom + 0.19}]
vwire m1 $ln1_vss [expr {$ln1_y + 0.15}] $ln_jumper 0.16
vwire m1 $ln1b_vss [expr {$ln1b_y + 0.15}] $ln_jumper 0.16
hwire m1 $ln1b_vss $ln1_vss $ln_jumper 0.16

set q_top [expr {$lp2_y + 0.15}]
set q_bottom [expr {$ln1b_y + 0.15}]
# q runs down the centre line, so that out and outb see it alike
m1_patch $lp2_q $q_top h
via1 $centre $q_top h
m1_patch $ln1b_q $q_bottom h
via1 $centre $q_bottom h
vwire m2 $centre $q_top $q_bottom $m2_w
port_label Q m2 $centre [expr {($q_top + $q_bottom) / 2.0}]

set vss_rail_2 [expr {$ln1b_bottom + 0.33 + $tap_h / 2.0}]
tie p 0.15 [expr {$cell_w - 0.15}] $vss_rail_2
vwire m1 $ln1b_vss [expr {$ln1b_y + 0.15}] $vss_rail_2 0.16
rail_via $vss_x $vss_rail_2 square

# output latch, set and reset stacks
set ln2_y [expr {$vss_rail_2 + $tap_h / 2.0 + 0.33}]
set ln2_items [list c [list g $ol_enable_w $ol_l] d [list g $ol_data_w $ol_l] c \
    [list g $ol_data_w $ol_l] d [list g $ol_enable_w $ol_l] c]
set n [strip n [centred $ln2_items] $ln2_y $ln2_items]
lassign $n ln2_state ln2_gel - ln2_goutb ln2_vss ln2_gout - ln2_ger ln2_state_n
set ln2_bottom [expr {$ln2_y + max($ol_enable_w, $ol_data_w, $tap_h)}]
vwire m1 $ln2_vss [expr {$ln2_y + 0.15}] $vss_rail_2 0.16
set ln2_via [expr {$ln2_y + 0.15}]
hwire m1 $spine_left $ln2_state $ln2_via 0.16
hwire m1 $ln2_state_n $spine_right $ln2_via 0.16
m1_patch [expr {$spine_left + 0.05}] $ln2_via h
m1_patch [expr {$spine_right - 0.05}] $ln2_via h
via1 $spine_left $ln2_via h
via1 $spine_right $ln2_via h
vwire m2 $spine_left $state_y $ln2_via $m2_w
vwire m2 $spine_right $state_n_y $ln2_via $m2_w

set ol_out_y [expr {$ln2_bottom + 0.30}]
# the enable track runs between the two data tracks, to couple to both alike
set ole_y [expr {$ol_out_y + 0.40}]
set ol_outb_y [expr {$ole_y + 0.40}]
set ol_out_pc [expr {$ln2_gout - 0.02}]
set ol_outb_pc [expr {$ln2_goutb + 0.02}]
poly_line $ln2_gout $ln2_y $ol_out_y
poly_line $ln2_goutb $ln2_y $ol_outb_y
polycont $ol_out_pc $ol_out_y h
polycont $ol_outb_pc $ol_outb_y h
hwire m1 $out_m2 $ol_out_pc $ol_out_y 0.16
hwire m1 $ol_outb_pc $outb_m2 $ol_outb_y 0.16
via1 $out_m2 $ol_out_y h
via1 $outb_m2 $ol_outb_y h
# out and outb run the same length, to load alike and couple to the tail and enable alike
vwire m2 $out_m2 $out_y $ol_outb_y $m2_w
vwire m2 $outb_m2 $out_y $ol_outb_y $m2_w

set ole_l_pc [expr {$ln2_gel - 0.1}]
set ole_r_pc [expr {$ln2_ger + 0.1}]
poly_line $ln2_gel $ln2_y $ole_y
poly_line $ln2_ger $ln2_y $ole_y
polycont $ole_l_pc $ole_y h
polycont $ole_r_pc $ole_y h
hwire m1 $ole_l_pc $ole_r_pc $ole_y 0.16
port_label OLE m1 $centre $ole_y

set periphery_bottom [expr {$ol_outb_y + 0.3}]
vwire m2 $bl_x 0 $sp_via $m2_w
vwire m2 $blb_x 0 $sp_via $m2_w
vwire m3 $vss_x 0 $vss_rail_2 $m2_w
hwire m3 $vdd_left_x $spine_left $vdd_rail_1 $m2_w
hwire m3 $vdd_right_x $spine_right $vdd_rail_1 $m2_w
vwire m3 $spine_left $vdd_rail_1 $vdd_rail_2 $m2_w
vwire m3 $spine_right $vdd_rail_1 $vdd_rail_2 $m2_w

place 0 0
port_label VSS m2 $vss_x [expr {$array_y + $cell_h}]
port_label VDD m2 $array_vdd_left_x [expr {$array_y + 0.5 * $cell_h}]

# output

select top cell
puts "slice [snap5 $cell_w] x [snap5 [expr {$array_top + $jog_h + $periphery_bottom}]] um"
file mkdir $out_dir
cd $out_dir
save lyssram_column
gds write lyssram_column.gds
quit -noprompt
