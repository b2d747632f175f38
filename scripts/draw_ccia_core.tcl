# ==============================================================================
# draw_ccia_core.tcl   Signal core layout from the kit's device generators
# ==============================================================================

set root [file normalize [file join [file dirname [info script]] ..]]
set out  [file join $root build layout]
file mkdir $out

# ------------------------------------------------------------------------------
# Device sizes
# ------------------------------------------------------------------------------
# Total width and length in um and the schematic's finger count, so the drawn
# finger is w / nf wide. For an rppd the last column is the number of equal
# segments drawn in series.

set sizes {
    chop_in.switch   nmos    10     0.13   2
    pseudo_res.xma   pmos    0.6    4      1
    pseudo_res.xmf   nmos    2      0.5    1
    pseudo_res.xmd   pmos    0.15   10     1
    pseudo_res.xms   nmos    0.15   40     1
    pseudo_res.xsw   nmos    0.5    0.13   1
    pseudo_res.xswp  pmos    0.15   0.72   1
    ota.XMtail       pmos    164    2      41
    ota.XM1          pmos    700    1      80
    ota.XMc1         pmos    112    1      16
    ota.XRb          rppd    0.5    376    8
    ota.XMb          pmos    5.6    1      1
    ota.XMbs         nmos    2      2      1
    ota.XMc3         nmos    100    1      20
    ota.XM3a         nmos    140    8      35
    ota.XM3b         nmos    4.8    2.4    2
    ota.XMbt         pmos    8      2      2
    ota.XMcn         nmos    10     1      2
    ota.XMnb         nmos    16     8      4
    ota.XMbc         pmos    2      2      1
    ota.XMcr         nmos    0.8    1      1
    ota.XMlr         nmos    8      8      1
    ota.XMnp         nmos    0.3    40     1
    ota.XMd          nmos    1.5    2      1
    ota.XMns1        pmos    4      2      1
    ota.XMns2        nmos    2      2      1
    ota.XM6          nmos    8      4      8
    ota.XRs          rppd    0.5    10     1
    ota.XM8          pmos    32     2      8
    ota.XRz          rppd    0.5    190    4
    ota.XMsw1        nmos    10     0.13   2
    ota.XMsw2        nmos    1      0.13   1
    cmfb.XMta        pmos    4      2      1
    cmfb.XMa1        pmos    2      3      1
    cmfb.XMd         nmos    2.4    2.4    1
    chop_out.XN      nmos    7      0.13   1
    chop_out.XP      pmos    7      0.13   1
    cap.unit         cmim    8.11   8.11   1
}
foreach {name type w l nf} $sizes {
    dict set size $name [dict create type $type w $w l $l nf $nf]
}

# Capacitor array, as scripts/gen_cap_array.tcl numbers it
set cap_rows    12
set cap_columns 17
set cap_special [dict create \
    5,8 {fbp xp on} \
    6,8 {fbn xn op} \
    5,7 {stp xp tp} \
    6,9 {stn xn tn}]

# ------------------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------------------

proc on_grid {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [on_grid [expr {min($x1, $x2)}]] [on_grid [expr {min($y1, $y2)}]] \
               [on_grid [expr {max($x1, $x2)}]] [on_grid [expr {max($y1, $y2)}]]
    paint $layer
}

# Manhattan path of width w through the points
proc trace_path {layer w args} {
    set h [expr {$w / 2.0}]
    foreach {x1 y1} [lrange $args 0 end-2] {x2 y2} [lrange $args 2 end] {
        if {$x2 eq ""} break
        rect $layer [expr {min($x1, $x2) - $h}] [expr {min($y1, $y2) - $h}] \
                    [expr {max($x1, $x2) + $h}] [expr {max($y1, $y2) + $h}]
    }
}

# Via stack between metal levels, with landing pads on every level
set via_type  {0 pc 1 via1 2 via2 3 via3 4 via4 5 via5 6 via6}
set via_size  {0 0.3 1 0.3 2 0.3 3 0.3 4 0.3 5 0.62 6 1.9}
set pad_size  {1 0.4 2 0.4 3 0.4 4 0.4 5 0.4 6 2.4 7 2.0}
proc stack {x y from to} {
    global via_type via_size pad_size
    for {set level [expr {min($from, $to)}]} {$level <= max($from, $to)} {incr level} {
        set h [expr {[dict get $pad_size $level] / 2.0}]
        if {$level == 5 && max($from, $to) > 5} {set h 0.4}
        rect m$level [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    }
    for {set level [expr {min($from, $to)}]} {$level < max($from, $to)} {incr level} {
        set h [expr {[dict get $via_size $level] / 2.0}]
        rect [dict get $via_type $level] [expr {$x - $h}] [expr {$y - $h}] \
             [expr {$x + $h}] [expr {$y + $h}]
    }
}

proc port_label {net layer x y} {
    box values [on_grid $x] [on_grid $y] [on_grid $x] [on_grid $y]
    label $net c $layer
    port make
}

# ------------------------------------------------------------------------------
# Device placement
# ------------------------------------------------------------------------------
# Every device is a generator cell placed by its centre. Pin positions come
# from a labelled copy of the same cell, because the unlabelled copy that is
# placed must not carry the generator's D, S and G labels into the top cell.

set top ccia_core
set extblock {}
cellname create $top
load $top

proc device {name gen params x y {orient 0}} {
    global top probed
    set key [list $gen $params]
    if {![info exists probed($key)]} {
        set probe [magic::gencell_makecell sg13g2::$gen {*}$params doports 1]
        load $probe
        set labels {}
        for {set p [port first]} {$p != -1} {set p [port $p next]} {
            findlabel [port $p name]
            dict set labels [port $p name] [lrange [box values] 0 1]
        }
        set probed($key) $labels
        load $top
    }
    set cell [magic::gencell_makecell sg13g2::$gen {*}$params doports 0]
    load $top
    select top cell
    getcell $cell $orient child 0 0 parent $x $y
    identify $name
    select clear
    set pins {}
    dict for {label at} $probed($key) {
        lassign $at dx dy
        switch -- $orient {
            h       {set at [list [expr {$x - $dx}] [expr {$y + $dy}]]}
            90      {set at [list [expr {$x + $dy}] [expr {$y - $dx}]]}
            default {set at [list [expr {$x + $dx}] [expr {$y + $dy}]]}
        }
        dict set pins $label $at
    }
    return $pins
}

# Size of a generated cell, as {x1 y1 x2 y2} about its centre
proc cell_box {gen params} {
    global top
    set cell [magic::gencell_makecell sg13g2::$gen {*}$params doports 0]
    load $cell
    select top cell
    set bbox [box values]
    load $top
    return $bbox
}

# Rows of devices beside the routing channel
# A device in the lower row has its top edge on the row line and one in the
# upper row its bottom edge, and a cursor steps each row to the right.
proc start_row {row edge x} {
    global row_name row_edge cursor
    set row_name $row
    set row_edge $edge
    set cursor $x
}

proc next_slot {bbox {gap 4.5}} {
    global row_name row_edge cursor
    lassign $bbox x1 y1 x2 y2
    set x [expr {$cursor + $gap - $x1}]
    set cursor [expr {$x + $x2}]
    if {$row_name eq "lower"} {
        return [list $x [expr {$row_edge - $y2}]]
    }
    return [list $x [expr {$row_edge - $y1}]]
}

# Transistor with its terminals brought out to metal4 pins
# Source and drain rails run on metal3 across the fingers, or on metal2 for
# fingers under 0.6 um, where a metal3 rail leaves no room for the gate pin.
# sides gives the end of the device (-1 left, 1 right) at which each rail
# leaves, and the gate pin stands 1 um further out, so no two pins of one
# device share a column.
proc mos {name key x y {sides {D -1 S 1 G -1}} {extra {}} {orient 0} {fingers 0}} {
    global size
    set type [dict get $size $key type]
    set w    [dict get $size $key w]
    set l    [dict get $size $key l]
    set nf   [dict get $size $key nf]
    if {$fingers > 0} {
        set w  [expr {$w * $fingers / double($nf)}]
        set nf $fingers
    }
    set wf   [expr {$w / double($nf)}]
    set params [list w $wf l $l nf $nf guard 1]
    # The kit leaves too little room between the gate contacts of a narrow
    # finger and its source and drain contacts for their pads and a second
    # metal rail, so the gate contacts are moved out.
    set narrow [expr {$wf < 0.3 || ($wf < 0.6 && $l >= 0.72)}]
    if {$narrow} {
        lappend params gate_to_diffcont 0.35
    }
    if {$wf < 0.6} {
        lappend params viasrc 0 viadrn 0
    }
    if {$nf > 1 && $l < 0.42} {
        lappend params conn_gates 1
    }
    lappend params {*}$extra
    if {$x eq "row"} {
        lassign [next_slot [cell_box sg13_lv_$type $params]] x y
    }
    set pins [device $name sg13_lv_$type $params $x $y $orient]

    select cell $name
    lassign [box values] bx1 by1 bx2 by2
    select clear
    set exit(-1) [expr {$bx1 - 0.6}]
    set exit(1)  [expr {$bx2 + 0.6}]

    if {$nf == 1} {
        set stripes [list D [lindex [dict get $pins D] 0] S [lindex [dict get $pins S] 0]]
        set gates   [list [lindex [dict get $pins G] 0]]
        set gate_y  [lindex [dict get $pins G] 1]
    } else {
        lassign [dict get $pins D0] x0
        set pitch [expr {[lindex [dict get $pins S1] 0] - $x0}]
        set stripes {}
        for {set k 0} {$k <= $nf} {incr k} {
            lappend stripes [expr {$k % 2 ? "S" : "D"}] [expr {$x0 + $k * $pitch}]
        }
        set gates {}
        for {set k 0} {$k < $nf} {incr k} {
            if {[dict exists $pins G$k]} {
                lappend gates [lindex [dict get $pins G$k] 0]
            }
        }
        if {$gates eq ""} {
            set gates [list [lindex [dict get $pins G] 0]]
            set gate_y [lindex [dict get $pins G] 1]
        } else {
            set gate_y [lindex [dict get $pins G0] 1]
        }
    }

    if {$wf < 0.6} {
        set layer m2
        set offset {D 0 S 0}
        set height 0.2
    } elseif {$wf < 2} {
        set layer m3
        set offset [expr {$nf == 1 && $wf < 1 ? {D 0 S 0} : {D -0.21 S 0.21}}]
        set height 0.2
    } else {
        set layer m3
        set offset [list D [expr {-$wf / 4.0}] S [expr {$wf / 4.0}]]
        set height 0.4
    }

    set result [dict create]
    foreach terminal {D S} {
        set rail_y [expr {$y + [dict get $offset $terminal]}]
        set side [dict get $sides $terminal]
        set far $exit($side)
        foreach {kind sx} $stripes {
            if {$kind ne $terminal} continue
            if {$nf == 1 && $layer eq "m3"} {
                rect m2 [expr {$sx - 0.1 * $side}] [expr {$rail_y - 0.145}] [expr {$sx + 0.4 * $side}] [expr {$rail_y + 0.145}]
            }
            if {$layer eq "m3"} {
                rect m2 [expr {$sx - 0.1}] [expr {$rail_y - 0.15}] [expr {$sx + 0.1}] [expr {$rail_y + 0.15}]
                rect via2 [expr {$sx - 0.15}] [expr {$rail_y - 0.1}] [expr {$sx + 0.15}] [expr {$rail_y + 0.1}]
            }
            if {$layer eq "m2"} {
                rect via1 [expr {$sx - 0.15}] [expr {$rail_y - 0.1}] [expr {$sx + 0.15}] [expr {$rail_y + 0.1}]
            }
            if {$narrow} {
                rect m1 [expr {$sx - 0.15}] [expr {$rail_y - 0.15}] [expr {$sx + 0.15}] [expr {$rail_y + 0.15}]
                rect m1 [expr {$sx - 0.15}] [expr {$rail_y - 0.105}] [expr {$sx + 0.15 + 0.1 * $side}] [expr {$rail_y + 0.105}]
            }
            set far [expr {$side < 0 ? max($far, $sx) : min($far, $sx)}]
        }
        rect $layer [expr {$exit($side) + 0.2 * $side}] [expr {$rail_y - $height / 2.0}] \
                    [expr {$far - $side * 0.15}] [expr {$rail_y + $height / 2.0}]
        set pin_y $rail_y
        if {$layer eq "m2"} {
            set pin_y [expr {$rail_y - 0.35}]
            rect m2 [expr {$exit($side) - 0.2}] $pin_y [expr {$exit($side) + 0.2}] [expr {$rail_y + 0.1}]
        }
        stack $exit($side) $pin_y [string index $layer 1] 4
        dict set result $terminal [list $exit($side) $pin_y]
    }

    # gate rail over the upper gate contacts
    # Contacts of short gates are too small on their own in second metal, so
    # they grow outward over the guard ring, above and below.
    set side [dict get $sides G]
    set bottom_y [expr {2 * $y - $gate_y}]
    foreach gx $gates {
        if {$l < 0.72} {
            rect m2 [expr {$gx - 0.15}] [expr {$gate_y - 0.145}] [expr {$gx + 0.15}] [expr {$gate_y + 0.4}]
            rect m2 [expr {$gx - 0.15}] [expr {$bottom_y + 0.145}] [expr {$gx + 0.15}] [expr {$bottom_y - 0.4}]
        }
        rect via2 [expr {$gx - 0.15}] [expr {$gate_y - 0.1}] [expr {$gx + 0.15}] [expr {$gate_y + 0.1}]
    }
    set far [expr {$side < 0 ? [tcl::mathfunc::max {*}$gates] : [tcl::mathfunc::min {*}$gates]}]
    rect m3 $exit($side) [expr {$gate_y - 0.1}] [expr {$far - 0.15 * $side}] [expr {$gate_y + 0.1}]
    set pin_x [expr {$exit($side) + $side}]
    set pin_y [expr {max($gate_y + 0.2, $y + 0.62)}]
    rect m3 $exit($side) [expr {$gate_y - 0.1}] [expr {$pin_x + 0.2 * $side}] [expr {$gate_y + 0.1}]
    rect m3 [expr {$pin_x - 0.2}] [expr {$gate_y - 0.1}] [expr {$pin_x + 0.2}] $pin_y
    stack $pin_x $pin_y 3 4
    dict set result G [list $pin_x $pin_y]

    lassign [dict get $pins B] rx ry
    set rx [expr {$bx1 + 0.45}]
    set ry [expr {$ry - 0.25}]
    stack $rx $ry 1 4
    dict set result B [list $rx $ry]
    dict set result box [list $bx1 $by1 $bx2 $by2]
    dict set result type $type
    return $result
}

# Metal4 drops from pins to a metal5 trunk at trunk_y
# A drop that would touch one already drawn, or the pin of another net,
# steps aside on a fifth-metal jog at its pin. Drops from the two rows can
# otherwise meet in the channel.
set drops {}
set jogs  {}
set pads  {}

proc drop_free {x y1 y2 {from ""}} {
    global drops jogs pads net_name
    foreach pad $pads {
        lassign $pad px py owner
        if {$owner eq $net_name} continue
        if {abs($px - $x) < 0.65 && min($y1, $y2) < $py + 0.65 && max($y1, $y2) > $py - 0.65} {
            return 0
        }
    }
    if {$from ne ""} {
        foreach jog $jogs {
            lassign $jog jx1 jx2 jy
            if {abs($jy - $y1) < 0.7 && min($from, $x) < $jx2 + 0.7 && max($from, $x) > $jx1 - 0.7} {
                return 0
            }
        }
    }
    foreach drop $drops {
        lassign $drop dx dy1 dy2 owner
        if {$owner ne "" && $owner eq $net_name} continue
        if {abs($dx - $x) < 0.65 && min($y1, $y2) < max($dy1, $dy2) + 0.25 &&
            max($y1, $y2) > min($dy1, $dy2) - 0.25} {
            return 0
        }
    }
    return 1
}

set net_name ""
proc connect {trunk_y args} {
    global drops net_name
    set xs {}
    foreach pin $args {
        lassign $pin x y
        set step 0
        if {$y != $trunk_y} {
            foreach step {0 0.8 -0.8 1.6 -1.6 2.4 -2.4 3.2 -3.2} {
                if {[drop_free [expr {$x + $step}] $y $trunk_y [expr {$step == 0 ? "" : $x}]]} break
            }
        }
        if {$step != 0} {
            stack $x $y 4 5
            trace_path m5 0.4 $x $y [expr {$x + $step}] $y
            lappend jogs [list [expr {min($x, $x + $step)}] [expr {max($x, $x + $step)}] $y]
            set x [expr {$x + $step}]
            stack $x $y 4 5
        }
        trace_path m4 0.4 $x $y $x $trunk_y
        lappend drops [list $x $y $trunk_y $net_name]
        set near {}
        foreach other $xs {
            if {abs($other - $x) < 0.7} {set near $other}
        }
        if {$near eq ""} {
            stack $x $trunk_y 4 5
        } else {
            trace_path m4 0.4 $x $trunk_y $near $trunk_y
        }
        lappend xs $x
    }
    trace_path m5 0.4 [tcl::mathfunc::min {*}$xs] $trunk_y [tcl::mathfunc::max {*}$xs] $trunk_y
    return [list [tcl::mathfunc::min {*}$xs] $trunk_y]
}

# ==============================================================================
# Capacitor array
# ==============================================================================
# Units sit on a 10 um pitch. Top plates (xp, xn) reach second top metal
# wires in the gaps between rows, even gaps for xp and odd gaps for xn, and
# bottom plates reach fourth-metal rails under each row. Row 0 is at the
# bottom and column 0 at the left.

set unit_cell [magic::gencell_makecell sg13g2::cap_cmim \
    w [dict get $size cap.unit w] l [dict get $size cap.unit l] doports 0]
load $top

proc unit_x {column} {return [expr {75.0 + 10.0 * $column}]}
proc unit_y {row}    {return [expr {15.0 + 10.0 * $row}]}

proc place_unit {name row column} {
    global unit_cell
    select top cell
    getcell $unit_cell child 0 0 parent [unit_x $column] [unit_y $row]
    identify $name
    select clear
}

proc cap_role {row column} {
    global cap_special
    if {[dict exists $cap_special $row,$column]} {
        return [dict get $cap_special $row,$column]
    }
    if {($row + $column) % 2 == 0} {
        return {inp xp cp}
    }
    return {inn xn cn}
}

# rails under each row: cp, cn and two tracks for the centre units
set rail_offset {cp 2.6 cn -2.6 upper 0.6 lower -0.6}
set rail_half   {cp 0.8 cn 0.8 upper 0.35 lower 0.35}
set special_track {tp upper on upper op upper tn lower}
set bus_x {cp 53 cn 49}
set xn_bus 256
set xp_bus 260.5

# active units
for {set row 0} {$row < $cap_rows} {incr row} {
    for {set column 0} {$column < $cap_columns} {incr column} {
        lassign [cap_role $row $column] kind top_net bottom_net
        place_unit [format "X%s_r%02d_c%02d" $kind $row $column] $row $column
        set x [unit_x $column]
        set y [unit_y $row]

        # top plate to the gap wire of its net
        set gap [expr {($row % 2 == 0) == ($top_net eq "xp") ? $row : $row + 1}]
        set gap_y [expr {$y + ($gap == $row ? -5.0 : 5.0)}]
        set sign  [expr {$gap == $row ? -1 : 1}]
        rect via6 [expr {$x - 0.95}] [expr {$y + $sign * 3.855}] [expr {$x + 0.95}] [expr {$y + $sign * 1.955}]
        rect m7   [expr {$x - 1.0}] $gap_y [expr {$x + 1.0}] [expr {$y + $sign * 1.955}]

        # bottom plate to its rail
        set track [expr {[dict exists $special_track $bottom_net] ? [dict get $special_track $bottom_net] : $bottom_net}]
        set rail_y [expr {$y + [dict get $rail_offset $track]}]
        set half   [expr {[dict get $rail_half $track] - 0.1}]
        rect via4 [expr {$x - 3.0}] [expr {$rail_y - $half}] [expr {$x + 3.0}] [expr {$rail_y + $half}]
    }

    # row rails: cp and cn to their buses on the left
    set y [unit_y $row]
    foreach net {cp cn} {
        set rail_y [expr {$y + [dict get $rail_offset $net]}]
        set last [expr {[unit_x $cap_columns] - 7.0}]
        trace_path m4 1.6 [dict get $bus_x $net] $rail_y $last $rail_y
        stack [dict get $bus_x $net] $rail_y 3 4
    }
}

# centre unit rails
# tp and tn leave at the left edge. on rises and op falls on third metal
# under the array to the top and bottom edges, away from xp and xn.
foreach {net row column} {tp 5 7 tn 6 9} {
    set rail_y [expr {[unit_y $row] + [dict get $rail_offset [dict get $special_track $net]]}]
    trace_path m4 0.7 [expr {[unit_x $column] + 3.0}] $rail_y 40.0 $rail_y
    set cap_pin($net) [list 40.0 $rail_y]
}
foreach {net row column x edge_y} {on 5 8 157 144 op 6 8 153 -4} {
    set rail_y [expr {[unit_y $row] + [dict get $rail_offset [dict get $special_track $net]]}]
    trace_path m4 0.7 [expr {[unit_x $column] - 3.0}] $rail_y [expr {[unit_x $column] + 3.0}] $rail_y
    stack $x $rail_y 3 4
    trace_path m3 0.6 $x $rail_y $x $edge_y
    set cap_pin($net) [list $x $edge_y]
}

# bottom plate buses
foreach net {cp cn} {
    set x [dict get $bus_x $net]
    trace_path m3 2.0 $x [expr {[unit_y 0] + [dict get $rail_offset $net]}] \
                      $x [expr {[unit_y [expr {$cap_rows - 1}]] + [dict get $rail_offset $net]}]
}

# gap wires and the xp and xn buses
for {set gap 0} {$gap <= $cap_rows} {incr gap} {
    set y [expr {[unit_y $gap] - 5.0}]
    if {$gap % 2} {
        rect m7 [expr {[unit_x 0] - 1.0}] [expr {$y - 1.0}] [expr {$xn_bus + 1.0}] [expr {$y + 1.0}]
        rect via6 [expr {$xn_bus - 0.95}] [expr {$y - 0.95}] [expr {$xn_bus + 0.95}] [expr {$y + 0.95}]
    } else {
        rect m7 [expr {[unit_x 0] - 1.0}] [expr {$y - 1.0}] [expr {$xp_bus + 1.0}] [expr {$y + 1.0}]
    }
}
rect m6 [expr {$xn_bus - 1.0}] [expr {[unit_y 1] - 6.0}] [expr {$xn_bus + 1.0}] [expr {[unit_y 11] - 4.0}]
rect m7 [expr {$xp_bus - 1.0}] [expr {[unit_y 0] - 6.0}] [expr {$xp_bus + 1.0}] [expr {[unit_y 12] - 4.0}]

# dummy ring, numbered as the schematic numbers it
set dummy 0
for {set row -1} {$row <= $cap_rows} {incr row} {
    for {set column -1} {$column <= $cap_columns} {incr column} {
        if {$row >= 0 && $row < $cap_rows && $column >= 0 && $column < $cap_columns} continue
        place_unit [format "Xdummy_%02d" [incr dummy]] $row $column
        set x [unit_x $column]
        set y [unit_y $row]
        rect via6 [expr {$x - 0.95}] [expr {$y - 0.95}] [expr {$x + 0.95}] [expr {$y + 0.95}]
    }
}

# Dummy top plates meet on second top metal over the left column and the
# outer rows. Top metal 1 may not leave a MIM plate, so each plate of the
# right column, which the gap wires cross, comes down alone to fifth metal
# beside the array, and the fifth-metal ring carries vss.
set left   [expr {[unit_x -1] - 4.655}]
set right  [expr {[unit_x $cap_columns] + 8.0}]
set bottom [expr {[unit_y -1] - 4.655}]
set upper  [expr {[unit_y $cap_rows] + 4.655}]
rect m7 [expr {[unit_x -1] - 1.5}] [expr {[unit_y -1] - 1.5}] [expr {[unit_x -1] + 1.5}] [expr {[unit_y $cap_rows] + 1.5}]
foreach row [list -1 $cap_rows] {
    rect m7 [expr {[unit_x -1] - 1.5}] [expr {[unit_y $row] - 1.5}] $right [expr {[unit_y $row] + 1.5}]
}
for {set row -1} {$row <= $cap_rows} {incr row} {
    set y [unit_y $row]
    set x [expr {[unit_x $cap_columns] + 7.0}]
    rect m7 [expr {[unit_x $cap_columns] - 1.0}] [expr {$y - 1.0}] [expr {$x + 1.2}] [expr {$y + 1.0}]
    rect m6 [expr {$x - 1.2}] [expr {$y - 1.2}] [expr {$x + 1.2}] [expr {$y + 1.2}]
    rect via6 [expr {$x - 0.95}] [expr {$y - 0.95}] [expr {$x + 0.95}] [expr {$y + 0.95}]
    rect via5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
}
rect m5 $left $bottom [expr {$right + 1.0}] [expr {[unit_y -1] + 4.655}]
rect m5 $left [expr {[unit_y $cap_rows] - 4.655}] [expr {$right + 1.0}] $upper
rect m5 $left $bottom [expr {[unit_x -1] + 4.655}] $upper
rect m5 [expr {[unit_x $cap_columns] - 4.655}] $bottom [expr {$right + 1.0}] $upper

# ==============================================================================
# Input pair
# ==============================================================================
# Four rows of one multi-finger cell in a shared well on wb. In every row the
# drains alternate between XM1 and XM2 in pairs of fingers, and the order
# flips from row to row, so both devices share a centroid. One shorted dummy
# finger ends each row. XM1 gates meet on metal3 over the upper gate
# contacts and XM2 gates over the lower ones.

set pair_x    305.0
set pair_y    70.0
set pair_rows 4
set pair_w  [expr {[dict get $size ota.XM1 w] / double([dict get $size ota.XM1 nf])}]
set pair_l  [dict get $size ota.XM1 l]
set pair_nf [expr {2 * [dict get $size ota.XM1 nf] / $pair_rows + 2}]
set pair_params [list w $pair_w l $pair_l nf $pair_nf guard 1]
set pair_pitch 9.93

for {set row 0} {$row < $pair_rows} {incr row} {
    set y [expr {$pair_y + ($row - ($pair_rows - 1) / 2.0) * $pair_pitch}]
    set pins [device XM12_row$row sg13_lv_pmos $pair_params $pair_x $y]
    select cell XM12_row$row
    lassign [box values] bx1 by1 bx2 by2
    select clear
    if {$row == 0} {
        set pair_well  [list $bx1 $bx2]
        set pair_left  [expr {$bx1 - 0.6}]
        set pair_right [expr {$bx2 + 0.6}]
        set pair_bottom $by1
        set pin_x [dict create xp $pair_left xn [expr {$pair_left - 1.5}] \
            tail [expr {$pair_left - 3.0}] d1 $pair_right d2 [expr {$pair_right + 1.5}]]
    }
    set pair_top $by2

    lassign [dict get $pins D0] x0
    set pitch [expr {[lindex [dict get $pins S1] 0] - $x0}]
    set top_y [lindex [dict get $pins G0] 1]
    set bottom_y [expr {2 * $y - $top_y}]
    set rail_y [dict create tail $y d1 [expr {$y + $pair_w * 0.27}] d2 [expr {$y - $pair_w * 0.27}] \
        xp $top_y xn $bottom_y]

    # drains, sources and dummies
    for {set k 0} {$k <= $pair_nf} {incr k} {
        set sx [expr {$x0 + $k * $pitch}]
        if {$k % 2 || $k == 0 || $k == $pair_nf} {
            set net tail
        } else {
            set net [expr {($k / 2 - 1 + $row) % 2 ? "d2" : "d1"}]
        }
        set ry [dict get $rail_y $net]
        rect via2 [expr {$sx - 0.15}] [expr {$ry - 0.15}] [expr {$sx + 0.15}] [expr {$ry + 0.15}]
    }
    foreach {k g} [list 0 0 $pair_nf [expr {$pair_nf - 1}]] {
        set sx [expr {$x0 + $k * $pitch}]
        set gx [lindex [dict get $pins G$g] 0]
        rect m2 [expr {$sx - 0.1 * ($k ? -1 : 1)}] [expr {$top_y - 0.6}] $gx [expr {$top_y + 0.145}]
    }

    # gates
    for {set g 1} {$g < $pair_nf - 1} {incr g} {
        set k [expr {$g % 2 ? $g + 1 : $g}]
        set net [expr {($k / 2 - 1 + $row) % 2 ? "xn" : "xp"}]
        set gx [lindex [dict get $pins G$g] 0]
        set ry [dict get $rail_y $net]
        rect via2 [expr {$gx - 0.15}] [expr {$ry - 0.1}] [expr {$gx + 0.15}] [expr {$ry + 0.1}]
    }

    # rails to the collecting verticals
    set first [expr {$x0 - 0.15}]
    set last  [expr {$x0 + $pair_nf * $pitch + 0.15}]
    foreach net {tail xp xn} {
        set ry [dict get $rail_y $net]
        set height [expr {$net eq "tail" ? 1.0 : 0.2}]
        rect m3 [expr {[dict get $pin_x $net] - 0.2}] [expr {$ry - $height / 2}] $last [expr {$ry + $height / 2}]
        stack [dict get $pin_x $net] $ry 3 4
    }
    foreach net {d1 d2} {
        set ry [dict get $rail_y $net]
        rect m3 $first [expr {$ry - 0.5}] [expr {[dict get $pin_x $net] + 0.2}] [expr {$ry + 0.5}]
        stack [dict get $pin_x $net] $ry 3 4
    }

    # the shared well is biased apart from the sources, on wb
    if {$row == 0} {
        set pair_well_pin [list [expr {$bx1 + 8.0}] [expr {[lindex [dict get $pins B] 1] - 0.25}]]
        stack {*}$pair_well_pin 1 4
    }
}

foreach net {tail xp xn d1 d2} {
    set x [dict get $pin_x $net]
    rect m4 [expr {$x - 0.2}] [expr {$pair_y - 2 * $pair_pitch}] [expr {$x + 0.2}] [expr {$pair_y + 2 * $pair_pitch}]
    lappend drops [list $x [expr {$pair_y - 2 * $pair_pitch}] [expr {$pair_y + 2 * $pair_pitch}]]
}

# ------------------------------------------------------------------------------
# Passives in the rows
# ------------------------------------------------------------------------------

# rppd in series segments across the row, joined on second metal
proc resistor {name key} {
    global size pin extblock
    set segments [dict get $size $key nf]
    set params [list w [dict get $size $key w] l [expr {[dict get $size $key l] / double($segments)}] \
        nx $segments bar 0]
    lassign [cell_box rppd $params] x1 y1 x2 y2
    lassign [next_slot [list $y1 $x1 $y2 $x2]] x y
    set pins [device $name rppd $params $x $y 90]
    if {$segments == 1} {
        set ends [list [dict get $pins R1] [dict get $pins R2]]
    } else {
        for {set k 0} {$k < $segments - 1} {incr k} {
            set end [expr {$k % 2 ? "R1" : "R2"}]
            lassign [dict get $pins ${end}_$k] ax ay
            lassign [dict get $pins ${end}_[expr {$k + 1}]] bx by
            rect m2 [expr {$ax - 0.15}] $ay [expr {$bx + 0.15}] $by
        }
        set last [expr {$segments - 1}]
        set ends [list [dict get $pins R1_0] [dict get $pins [expr {$last % 2 ? "R1" : "R2"}]_$last]]
    }
    # An even chain ends twice on one side, so its second pin steps out.
    foreach end $ends terminal {1 2} {
        lassign $end ex ey
        if {$terminal == 2 && $segments % 2 == 0} {
            set out [expr {$ex > $x ? 2.0 : -2.0}]
            rect m2 $ex [expr {$ey - 0.15}] [expr {$ex + $out}] [expr {$ey + 0.15}]
            set ex [expr {$ex + $out}]
        }
        stack $ex $ey 2 4
        set pin($name,$terminal) [list $ex $ey]
    }
    lassign [dict get $pins B] bx by
    stack $bx $by 1 4
    set pin($name,B) [list $bx $by]

    # resistor body with its end contacts, for the EXTBlock marker
    set xs {}
    set ys {}
    dict for {label at} $pins {
        if {[string match R* $label]} {
            lappend xs [lindex $at 0]
            lappend ys [lindex $at 1]
        }
    }
    lappend extblock [list [expr {[tcl::mathfunc::min {*}$xs] - 0.33}] [expr {[tcl::mathfunc::min {*}$ys] - 0.43}] \
                           [expr {[tcl::mathfunc::max {*}$xs] + 0.33}] [expr {[tcl::mathfunc::max {*}$ys] + 0.43}]]
}

# Miller capacitor: two rows of units, plates joined, top plate led out
proc miller {name columns} {
    global unit_cell pin top
    set bbox [list -4.655 -9.655 [expr {10.0 * ($columns - 1) + 12.2}] 9.655]
    lassign [next_slot $bbox] x y
    for {set row 0} {$row < 2} {incr row} {
        set uy [expr {$y + ($row ? 5.0 : -5.0)}]
        for {set column 0} {$column < $columns} {incr column} {
            set ux [expr {$x + 10.0 * $column}]
            select top cell
            getcell $unit_cell child 0 0 parent $ux $uy
            identify ${name}[expr {$row * $columns + $column}]
            select clear
            rect via6 [expr {$ux - 0.95}] [expr {$uy - 0.95}] [expr {$ux + 0.95}] [expr {$uy + 0.95}]
        }
        rect m7 [expr {$x - 1.0}] [expr {$uy - 1.0}] [expr {$x + 10.0 * ($columns - 1) + 8.2}] [expr {$uy + 1.0}]
    }
    set right [expr {$x + 10.0 * ($columns - 1)}]
    rect m5 [expr {$x - 4.655}] [expr {$y - 9.655}] [expr {$right + 4.655}] [expr {$y + 9.655}]
    set px [expr {$right + 7.0}]
    rect m7 [expr {$px - 1.2}] [expr {$y - 6.0}] [expr {$px + 1.2}] [expr {$y + 6.0}]
    rect m6 [expr {$px - 1.2}] [expr {$y - 1.2}] [expr {$px + 1.2}] [expr {$y + 1.2}]
    rect via6 [expr {$px - 0.95}] [expr {$y - 0.95}] [expr {$px + 0.95}] [expr {$y + 0.95}]
    rect via5 [expr {$px - 0.31}] [expr {$y - 0.31}] [expr {$px + 0.31}] [expr {$y + 0.31}]
    stack $px $y 4 5
    set pin($name,top) [list $px $y]
    stack [expr {$x - 3.5}] $y 4 5
    set pin($name,bottom) [list [expr {$x - 3.5}] $y]
}

# transistor in the current row, its pins kept by name
proc fet {name key {sides {D -1 S 1 G -1}} {fingers 0}} {
    global pin
    set pins [mos $name $key row 0 $sides {} 0 $fingers]
    foreach terminal {D S G B box type} {
        set pin($name,$terminal) [dict get $pins $terminal]
    }
}

# ==============================================================================
# Input chopper
# ==============================================================================

foreach {name x y} {XMA 22 62 XMD 34 62 XMC 22 78 XMB 34 78} {
    set pins [mos xchin_$name chop_in.switch $x $y]
    foreach terminal {D S G B} {
        set pin(xchin_$name,$terminal) [dict get $pins $terminal]
    }
}
stack [dict get $bus_x cp] 55 3 4
stack [dict get $bus_x cn] 85 3 4
connect 55 $pin(xchin_XMA,D) $pin(xchin_XMD,D) [list [dict get $bus_x cp] 55]
connect 85 $pin(xchin_XMC,D) $pin(xchin_XMB,D) [list [dict get $bus_x cn] 85]
connect 70.6 $pin(xchin_XMA,S) $pin(xchin_XMC,S) {8 70.6}
connect 69.4 $pin(xchin_XMD,S) $pin(xchin_XMB,S) {8 69.4}
# vss reaches the dummy ring on fifth metal, clear of the rails under it
foreach {y lower upper} {52 XMA XMD 88 XMC XMB} {
    lassign [connect $y $pin(xchin_$lower,B) $pin(xchin_$upper,B)] x
    rect m5 $x [expr {$y - 0.2}] 61 [expr {$y + 0.2}]
}

# ==============================================================================
# Amplifier, feedback resistors, CMFB and output chopper
# ==============================================================================
# Two rows of devices face a channel of fifth-metal trunks between them.
# Side 1 of the OTA (xp, x1, drive_p) and xresn lie in the lower row, side 2
# and xresp in the upper row, mirrored about the channel. The output nets
# start right of the input pair, and their tracks lie at the channel edges,
# far from the xp and xn tracks in its middle.

set lower_edge 46.0
set upper_edge 94.0

# finger split of the tail between the rows and of each load into three
set tail_fingers [dict get $size ota.XMtail nf]
set tail_lower   [expr {$tail_fingers / 2}]
set load_fingers [dict get $size ota.XM3a nf]
set load_parts   [list [expr {($load_fingers + 2) / 3}] [expr {($load_fingers + 1) / 3}] [expr {$load_fingers / 3}]]

start_row lower $lower_edge 274.5
fet XMtail_b ota.XMtail {D -1 S 1 G -1} $tail_lower
set cursor [expr {max($cursor, [dict get $pin_x d2] + 2.0)}]
fet XMnn     ota.XMnp
fet XMd      ota.XMd
fet XMns2    ota.XMns2
foreach {device key} {xma xma xmb xma xmf xmf xmd xmd xms xms xsw xsw xswp xswp} {
    fet xresn_$device pseudo_res.$key
}
fet XMc1     ota.XMc1
fet XMc3     ota.XMc3
foreach part {0 1 2} fingers $load_parts {
    fet XM3a_$part ota.XM3a {D -1 S 1 G -1} $fingers
}
fet XM3b     ota.XM3b
fet XMbt     ota.XMbt
fet XMcn     ota.XMcn
fet XMnb     ota.XMnb
fet XMcr     ota.XMcr
fet XMlr     ota.XMlr
fet XM6      ota.XM6
resistor XRs ota.XRs
fet XM8      ota.XM8
resistor XRzp ota.XRz
miller XCcp 5
fet XMsw1    ota.XMsw1
fet XMta     cmfb.XMta
fet XMa1     cmfb.XMa1
fet XMa2     cmfb.XMa1
fet XMdc     cmfb.XMd
foreach device {XN1P XN1N XN2P XN2N} {
    fet xchout_$device chop_out.XN
}
set lower_end $cursor

start_row upper $upper_edge 274.5
fet XMtail_a ota.XMtail {D -1 S 1 G -1} [expr {$tail_fingers - $tail_lower}]
set cursor [expr {max($cursor, [dict get $pin_x d2] + 2.0)}]
fet XMnp     ota.XMnp
fet XMns1    ota.XMns1
foreach {device key} {xma xma xmb xma xmf xmf xmd xmd xms xms xsw xsw xswp xswp} {
    fet xresp_$device pseudo_res.$key
}
fet XMc2     ota.XMc1
fet XMc4     ota.XMc3
foreach part {0 1 2} fingers $load_parts {
    fet XM4a_$part ota.XM3a {D -1 S 1 G -1} $fingers
}
fet XM4b     ota.XM3b
fet XMbc     ota.XMbc
fet XMb      ota.XMb
fet XMbs     ota.XMbs
resistor XRb ota.XRb
fet XM7      ota.XM6
fet XM9      ota.XM8
resistor XRzn ota.XRz
miller XCcn 5
fet XMsw2    ota.XMsw2
fet XMtb     cmfb.XMta
fet XMb1     cmfb.XMa1
fet XMb2     cmfb.XMa1
foreach device {XP1P XP1N XP2P XP2N} {
    fet xchout_$device chop_out.XP
}
set upper_end $cursor

# ------------------------------------------------------------------------------
# Nets
# ------------------------------------------------------------------------------
# Each net gets one channel track, listed from the bottom of the channel up.

set nets {
    op       {XMa1 G xchout_XN1P S xchout_XP1P S xchout_XN2N S xchout_XP2N S xresn_xmb D}
    drive_p  {XM6 D XM8 D XCcp bottom XMsw1 D}
    outp     {xchout_XN1P D xchout_XP1P D xchout_XN2P D xchout_XP2P D}
    p1       {xchout_XN1P G xchout_XN1N G}
    p2       {xchout_XN2P G xchout_XN2N G}
    zp       {XRzp 2 XCcp top}
    s2       {XM6 S XM7 S XRs 1}
    x1       {XMc1 D XMc3 D XM6 G XRzp 1 XMsw2 D}
    vocm     {XMa2 G XMb2 G xresn_xsw S xresp_xsw S xresn_xswp S xresp_xswp S}
    sa       {XMta D XMa1 S XMa1 B XMa2 S XMa2 B}
    vss      {XMnn B XMd B XMns2 S XMns2 B xresn_xmf B xresn_xms S xresn_xms B
              xresn_xsw B XMc3 B XM3a_0 S XM3a_0 B XM3a_1 S XM3a_1 B XM3a_2 S XM3a_2 B
              XM3b S XM3b B XMcn B XMnb S XMnb B XMcr B XMlr S XMlr B XRb B XM6 B XRs 2 XRs B
              XRzp B XMsw1 B XMa2 D XMb2 D XMdc S XMdc B xchout_XN1P B xchout_XN1N B
              xchout_XN2P B xchout_XN2N B XMnp B xresp_xmf B xresp_xms S xresp_xms B
              xresp_xsw B XMc4 B XM4a_0 S XM4a_0 B XM4a_1 S XM4a_1 B XM4a_2 S XM4a_2 B
              XM4b S XM4b B XMbs S XMbs B XM7 B XRzn B XMsw2 B}
    y1       {XMc3 S XM3a_0 D XM3a_1 D XM3a_2 D XM3b D}
    nb       {XM3a_0 G XM3a_1 G XM3a_2 G XM4a_0 G XM4a_1 G XM4a_2 G XMbt D XMcn D XMnb G}
    ynb      {XMcn S XMnb D}
    yr       {XMcr S XMlr D XMlr G}
    cmc      {XM3b G XM4b G XMa1 D XMb1 D XMdc D XMdc G}
    rst      {xresn_xsw G xresp_xsw G XMsw1 G XMsw2 G}
    rstb     {xresn_xswp G xresp_xswp G}
    vg       {xresn_xms G xresp_xms G}
    resn_drive  {xresn_xma G xresn_xmb G xresn_xmf S xresn_xms D}
    resn_common {xresn_xma S xresn_xma B xresn_xmb S xresn_xmb B xresn_xmf G}
    resn_follow {xresn_xmf D xresn_xmd D xresn_xmd G}
    ns       {XMnn S XMnp S XMd S XMns1 D XMns2 D XMns2 G}
    nul      {XMnn G XMnp G XMd D XMd G}
    xn       {XMnn D xresn_xma D xresn_xsw D xresn_xswp D}
    d1       {XMc1 S XMc1 B}
    tail     {XMtail_a D XMtail_b D XRb 1}
    d2       {XMc2 S XMc2 B}
    xp       {XMnp D xresp_xma D xresp_xsw D xresp_xswp D}
    vbn      {XMbs G}
    pcas     {XMc1 G XMc2 G XMb D XMb G XMbs D}
    wb       {XRb 2 XMb S XMb B}
    ncas     {XMc3 G XMc4 G XMcn G XMbc D XMcr D XMcr G}
    resp_follow {xresp_xmf D xresp_xmd D xresp_xmd G}
    resp_common {xresp_xma S xresp_xma B xresp_xmb S xresp_xmb B xresp_xmf G}
    resp_drive  {xresp_xma G xresp_xmb G xresp_xmf S xresp_xms D}
    vbp      {XMtail_a G XMtail_b G XMbt G XMbc G XMns1 G XM8 G XM9 G XMta G XMtb G}
    vdd      {XMtail_a S XMtail_a B XMtail_b S XMtail_b B XMbt S XMbt B XMbc S XMbc B
              XMns1 S XMns1 B XM8 S XM8 B XM9 S XM9 B XMta S XMta B XMtb S XMtb B
              xresn_xmd S xresn_xmd B xresp_xmd S xresp_xmd B xresn_xswp B xresp_xswp B
              xchout_XP1P B xchout_XP1N B
              xchout_XP2P B xchout_XP2N B}
    y2       {XMc4 S XM4a_0 D XM4a_1 D XM4a_2 D XM4b D}
    sb       {XMtb D XMb1 S XMb1 B XMb2 S XMb2 B}
    x2       {XMc2 D XMc4 D XM7 G XRzn 1 XMsw2 S}
    zn       {XRzn 2 XCcn top}
    p1b      {xchout_XP1P G xchout_XP1N G}
    p2b      {xchout_XP2P G xchout_XP2N G}
    outn     {xchout_XN1N D xchout_XP1N D xchout_XN2N D xchout_XP2N D}
    drive_n  {XM7 D XM9 D XCcn bottom XMsw1 S}
    on       {XMb1 G xchout_XN1N S xchout_XP1N S xchout_XN2P S xchout_XP2P S xresp_xmb D}
}

# entries from the input pair, the capacitor array and the chopper edge
set track_pitch 0.98
set track 0
foreach {net members} $nets {
    set track_y($net) [expr {47.6 + $track_pitch * $track}]
    incr track
}
foreach net {tail xp xn d1 d2} {
    set extra($net) [list [list [dict get $pin_x $net] $track_y($net)]]
}
stack $xp_bus $track_y(xp) 5 7
stack $xn_bus $track_y(xn) 5 6
lappend extra(xp) [list $xp_bus $track_y(xp)]
lappend extra(xn) [list $xn_bus $track_y(xn)]
set extra(vss) [list [list [expr {$right + 0.5}] $track_y(vss)]]
set extra(wb)  [list $pair_well_pin]

# op falls and on rises from the array, then run outside the rows
foreach {net x} {op 268.5 on 267.0} {
    lassign $cap_pin($net) cx cy
    trace_path m3 0.6 $cx $cy $x $cy
    stack $x $cy 3 4
    set extra($net) [list [list $x $cy]]
}

# pins of every net, before the first drop
foreach {net members} $nets {
    foreach {device terminal} $members {
        lappend pads [list {*}$pin($device,$terminal) $net]
    }
}

foreach {net members} $nets {
    set pins [expr {[info exists extra($net)] ? $extra($net) : {}}]
    foreach {device terminal} $members {
        lappend pins $pin($device,$terminal)
    }
    set net_name $net
    set trunk($net) [connect $track_y($net) {*}$pins]
}

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

foreach net {vdd vss outp outn p1 p2 p1b p2b rst rstb vbp vbn vocm vg drive_p drive_n op on tail nul wb} {
    port_label $net m5 {*}$trunk($net)
}
port_label inp m5 8 70.6
port_label inn m5 8 69.4
foreach {net device} {ga XMA gb XMB gc XMC gd XMD} {
    port_label $net m4 {*}$pin(xchin_$device,G)
}
port_label tp m4 {*}$cap_pin(tp)
port_label tn m4 {*}$cap_pin(tn)

# ==============================================================================
# EXTBlock over the resistors
# ==============================================================================
# Magic writes rppd without its EXTBlock layer (111/0), which the kit needs to
# see a resistor at all. The script writes the rectangles as a small GDS
# cell and reads it back read-only, so Magic copies the layer unchanged.

proc gds_record {channel record type {data ""}} {
    puts -nonewline $channel [binary format Scc [expr {4 + [string length $data]}] $record $type]$data
}

proc gds_string {text} {
    if {[string length $text] % 2} {append text \0}
    return $text
}

proc write_marker {file name layer boxes} {
    set channel [open $file wb]
    set date [binary format S12 {125 1 1 0 0 0 125 1 1 0 0 0}]
    gds_record $channel 0x00 0x02 [binary format S 600]
    gds_record $channel 0x01 0x02 $date
    gds_record $channel 0x02 0x06 [gds_string $name]
    gds_record $channel 0x03 0x05 [binary format H32 3E4189374BC6A7EF3944B82FA09B5A51]
    gds_record $channel 0x05 0x02 $date
    gds_record $channel 0x06 0x06 [gds_string $name]
    foreach box $boxes {
        lassign [lmap value $box {expr {round($value * 1000)}}] x1 y1 x2 y2
        gds_record $channel 0x08 0x00
        gds_record $channel 0x0D 0x02 [binary format S $layer]
        gds_record $channel 0x0E 0x02 [binary format S 0]
        gds_record $channel 0x10 0x03 [binary format I10 [list $x1 $y1 $x2 $y1 $x2 $y2 $x1 $y2 $x1 $y1]]
        gds_record $channel 0x11 0x00
    }
    gds_record $channel 0x07 0x00
    gds_record $channel 0x04 0x00
    close $channel
}

set marker_file [file join $out ccia_core_extblock.gds]
write_marker $marker_file ccia_core_extblock 111 $extblock
gds readonly true
gds read $marker_file
gds readonly false
load $top
select top cell
getcell ccia_core_extblock child 0 0 parent 0 0
identify extblock
select clear

# ==============================================================================
# Well report
# ==============================================================================
# Every p-channel cell is drawn inside its own n-well, which is the cell's
# outline, and the four pair rows share one. Wells under 100 um2 are left out.

set wells [list [list wb [lindex $pair_well 0] $pair_bottom [lindex $pair_well 1] $pair_top XM1/XM2]]
foreach {net members} $nets {
    foreach {device terminal} $members {
        if {$terminal eq "B" && [info exists pin($device,type)] && $pin($device,type) eq "pmos"} {
            lassign $pin($device,box) x1 y1 x2 y2
            lappend wells [list $net $x1 $y1 $x2 $y2 $device]
        }
    }
}
set report [open [file join $out ccia_core.wells.txt] w]
puts $report [format "%-8s %-14s %10s %10s" net device area_um2 perimeter_um]
foreach well [lsort -command {apply {{a b} {
        expr {([lindex $a 3] - [lindex $a 1]) * ([lindex $a 4] - [lindex $a 2]) -
              ([lindex $b 3] - [lindex $b 1]) * ([lindex $b 4] - [lindex $b 2]) > 0 ? -1 : 1}}}} $wells] {
    lassign $well net x1 y1 x2 y2 device
    if {($x2 - $x1) * ($y2 - $y1) < 100} continue
    set line [format "%-8s %-14s %10.2f %10.2f" $net $device \
        [expr {($x2 - $x1) * ($y2 - $y1)}] [expr {2 * ($x2 - $x1 + $y2 - $y1)}]]
    puts $line
    puts $report $line
}
close $report

# ==============================================================================
# Output
# ==============================================================================

select top cell
gds write [file join $out ccia_core.gds]
quit -noprompt
