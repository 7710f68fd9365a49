# Core layout: rx_stage2 and rx_preamp

# Every device comes from the kit's generator, one row cell for each placement
# group. The top cell stacks the rows, draws the guard rings, and wires them
# with m2 straps inside each row and m3 trunks across the rows.

set out_dir build/layout

# rx_stage2 devices
#   device  model          drain gate source bulk  W    L     fingers group
set stage2_devices {
    MNA     nfet_01v8_lvt  VB    INP  NT     VSS   4    0.15  2       nin
    MNB     nfet_01v8_lvt  OUT   INN  NT     VSS   4    0.15  2       nin
    MPA     pfet_01v8_lvt  VB    INP  PT     VDD   12   0.35  4       pin
    MPB     pfet_01v8_lvt  OUT   INN  PT     VDD   12   0.35  4       pin
    MNT     nfet_01v8_lvt  NT    VB   NE     VSS   8    0.15  2       ntail
    MPT     pfet_01v8_lvt  PT    VB   VDD    VDD   24   0.35  4       ptail
    MNE     nfet_01v8      NE    EN   VSS    VSS   8    0.15  2       enable
}

# rx_stage2 groups, with the dummy fingers at each end
#   group   dummies
set stage2_groups {
    nin     1
    pin     1
    ntail   0
    ptail   0
    enable  0
}

# rx_stage2 floorplan, top to bottom: ring kind, ring net, lines of groups
set stage2_blocks {
    {nwell VDD {{pin} {ptail}}}
    {psub  VSS {{nin} {ntail} {enable}}}
}

# rx_stage2 trunk columns (x in um from the cell centre)
set stage2_trunks {
    INP -3.15  VB -2.45  VSS -1.75  NE -1.05  NT -0.35
    PT 0.35  EN 1.05  VDD 1.75  OUT 2.45  INN 3.15
}

set stage2_ports {INP INN OUT EN VDD VSS}
set stage2_labels {VB}

# Geometry
set grid 0.005
set strap_height 0.34
set inner_margin 0.30
set inner_pitch 0.56
set gate_offset 0.10
set gate_pitch 0.60
set trunk_width 0.40
set line_gap 0.80
set group_gap 1.50
set ring_margin 1.00
set block_gap 2.50

# Snap to the manufacturing grid
proc on_grid {value} {
    global grid
    return [expr {round($value / $grid) * $grid}]
}

proc um {value} {
    return [format "%.3fum" [on_grid $value]]
}

# Paint one rectangle in um
proc paint_rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# Read the bounding box of one layer of the edit cell, in um
proc layer_bbox {layer} {
    box values -1000um -1000um 1000um 1000um
    select clear
    select area $layer
    set scale [cif scale out]
    set result {}
    foreach value [select bbox] {
        lappend result [expr {$value * $scale}]
    }
    select clear
    return $result
}

# Place a via1 on m1 at a point
proc via1_at {x y} {
    paint_rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    paint_rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# Place a via2 under an m3 trunk at a point
proc via2_at {x y} {
    paint_rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# Stack vias from m1 to m3 at a point
proc via_stack {x y} {
    paint_rect m1 [expr {$x - 0.18}] [expr {$y - 0.18}] [expr {$x + 0.18}] [expr {$y + 0.18}]
    paint_rect m2 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    paint_rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    via2_at $x $y
}

# Interleave a count per device, forwards then backwards
proc interleave {names counts} {
    set remaining $counts
    set order {}
    set forward 1
    while {[tcl::mathop::+ {*}$remaining] > 0} {
        set indices {}
        for {set i 0} {$i < [llength $names]} {incr i} {
            lappend indices $i
        }
        if {!$forward} {
            set indices [lreverse $indices]
        }
        foreach i $indices {
            if {[lindex $remaining $i] > 0} {
                lappend order [lindex $names $i]
                lset remaining $i [expr {[lindex $remaining $i] - 1}]
            }
        }
        set forward [expr {!$forward}]
    }
    return $order
}

# Order the fingers of a group so that each device has its centroid in the middle
proc finger_order {names fingers} {
    if {[llength $names] == 1} {
        return [lrepeat [lindex $fingers 0] [lindex $names 0]]
    }
    set quarters {}
    set halves {}
    foreach count $fingers {
        lappend quarters [expr {$count % 4 == 0 ? $count / 4 : -1}]
        lappend halves [expr {$count % 2 == 0 ? $count / 2 : -1}]
    }

    # two-finger units around a drain, mirrored
    if {[lsearch $quarters -1] < 0} {
        set left {}
        foreach name [interleave $names $quarters] {
            lappend left $name $name
        }
        return [concat $left [lreverse $left]]
    }

    # single fingers, mirrored (two devices only)
    if {[llength $names] == 2 && [lsearch $halves -1] < 0} {
        set left [interleave $names $halves]
        return [concat $left [lreverse $left]]
    }
    error "group of $names with fingers $fingers has no common-centroid order"
}

# Give each diffusion stripe its net; the devices of a group share the source
proc stripe_nets {order dummies devices} {
    set count [llength $order]
    foreach parity {0 1} {
        set nets {}
        set good 1
        for {set j 0} {$j <= $count} {incr j} {
            set net ""
            foreach k [list [expr {$j - 1}] $j] {
                if {$k < 0 || $k >= $count} continue
                set name [lindex $order $k]
                if {$name eq "dummy"} continue
                set pin [expr {($j % 2 == $parity) ? "source" : "drain"}]
                set wanted [dict get $devices $name $pin]
                if {$net ne "" && $net ne $wanted} {
                    set good 0
                }
                set net $wanted
            }
            lappend nets $net
        }
        if {$good} break
    }
    if {!$good} {
        error "no stripe assignment for $order"
    }

    # outer dummy stripes follow their inner neighbours
    for {set j [expr {$dummies - 1}]} {$j >= 0} {incr j -1} {
        lset nets $j [lindex $nets [expr {$j + 1}]]
        set mirror [expr {$count - $j}]
        lset nets $mirror [lindex $nets [expr {$mirror - 1}]]
    }
    return $nets
}

# Draw one group as a row of fingers in its own cell, and describe its terminals
proc draw_row {cell model width length order} {
    load $cell
    box values 0 0 0 0
    set fingers [llength $order]
    set params [sky130::sky130_fd_pr__${model}_defaults]
    dict set params w $width
    dict set params l $length
    dict set params nf $fingers
    dict set params guard 0
    if {$length >= 0.26} {
        dict set params topc 1
        dict set params botc 1
    }
    sky130::sky130_fd_pr__${model}_draw $params

    # measure the drawn row
    set polarity [string index $model 0]
    if {$polarity eq "n"} {
        set diffc ndiffc
    } else {
        set diffc pdiffc
    }
    set gate_layer [expr {$polarity eq "n" ? "nmos" : "pmos"}]
    if {[string match *lvt $model]} {
        append gate_layer lvt
    }
    set gate [layer_bbox $gate_layer]
    set sd [layer_bbox $diffc]
    set pc [layer_bbox polycont]
    save $cell

    set stripes {}
    set step [expr {([lindex $sd 2] - [lindex $sd 0] - 0.17) / $fingers}]
    for {set j 0} {$j <= $fingers} {incr j} {
        lappend stripes [expr {[lindex $sd 0] + 0.085 + $j * $step}]
    }
    set gates {}
    for {set k 0} {$k < $fingers} {incr k} {
        lappend gates [expr {[lindex $gate 0] + $length / 2.0 + $k * $step}]
    }
    return [dict create stripes $stripes gates $gates \
        bottom [lindex $gate 1] top [lindex $gate 3] \
        pad_top [expr {[lindex $pc 3] - 0.085}] \
        pad_bottom [expr {[lindex $pc 1] + 0.085}] \
        left [lindex $sd 0] right [lindex $sd 2] \
        alternate [expr {$length < 0.26 && $fingers > 1}]]
}

# Plan the wiring of one row: vias, m2 straps and gate tracks, in row coordinates
proc plan_row {row members devices} {
    global strap_height inner_margin inner_pitch gate_offset gate_pitch
    set order [dict get $row order]
    set stripes [dict get $row stripes]
    set nets [dict get $row nets]

    # source and drain tracks, first drain on top and the shared source next
    set drains {}
    foreach name $members {
        set drain [dict get $devices $name drain]
        if {[lsearch $drains $drain] < 0} {
            lappend drains $drain
        }
    }
    set source [dict get $devices [lindex $members 0] source]
    set track_nets [linsert [lrange $drains 1 end] 0 [lindex $drains 0] $source]
    set bottom [dict get $row bottom]
    set top [dict get $row top]
    set count [llength $track_nets]
    set span [expr {$top - $bottom - 2 * $inner_margin}]
    if {$count > 1 && $span / ($count - 1) < $inner_pitch} {
        error "row [dict get $row cell] is too narrow for $count straps"
    }
    set vias {}
    set straps {}
    for {set i 0} {$i < $count} {incr i} {
        if {$count == 1} {
            set y [expr {($top + $bottom) / 2.0}]
        } else {
            set y [expr {$top - $inner_margin - $i * $span / ($count - 1)}]
        }
        set net [lindex $track_nets $i]
        lappend straps [list $net $y]
        for {set j 0} {$j < [llength $stripes]} {incr j} {
            if {[lindex $nets $j] eq $net} {
                lappend vias [list [lindex $stripes $j] $y]
            }
        }
    }

    # gate nets in table order; a dummy's gate joins its own diffusion, so that
    # LVS drops it as a shorted device
    set gate_nets {}
    foreach name $members {
        set gate [dict get $devices $name gate]
        if {[lsearch $gate_nets $gate] < 0} {
            lappend gate_nets $gate
        }
    }
    set pads {}
    set spares {}
    set gates [dict get $row gates]
    for {set k 0} {$k < [llength $order]} {incr k} {
        set name [lindex $order $k]
        if {$name eq "dummy"} {
            set net [lindex $nets $k]
            set index 0
        } else {
            set net [dict get $devices $name gate]
            set index [lsearch $gate_nets $net]
        }
        if {[dict get $row alternate]} {
            set side [expr {$k % 2 ? "top" : "bottom"}]
        } else {
            set side [expr {$index % 2 ? "bottom" : "top"}]
        }
        lappend pads [list [lindex $gates $k] $side $net]
        if {![dict get $row alternate]} {
            lappend spares [list [lindex $gates $k] [expr {$side eq "top" ? "bottom" : "top"}]]
        }
    }

    # gate tracks on each side that has pads
    set tracks {}
    set stubs {}
    set extent_top [expr {$top + 0.35}]
    set extent_bottom [expr {$bottom - 0.35}]
    foreach side {top bottom} {
        set side_nets {}
        set all_nets $gate_nets
        foreach pad $pads {
            if {[lsearch $all_nets [lindex $pad 2]] < 0} {
                lappend all_nets [lindex $pad 2]
            }
        }
        foreach net $all_nets {
            foreach pad $pads {
                if {[lindex $pad 1] eq $side && [lindex $pad 2] eq $net} {
                    if {[lsearch $side_nets $net] < 0} {
                        lappend side_nets $net
                    }
                }
            }
        }
        set sign [expr {$side eq "top" ? 1 : -1}]
        set pad_y [dict get $row pad_$side]
        for {set i 0} {$i < [llength $side_nets]} {incr i} {
            set y [expr {$pad_y + $sign * ($gate_offset + $i * $gate_pitch)}]
            lappend tracks [list [lindex $side_nets $i] $y]
            foreach pad $pads {
                if {[lindex $pad 1] eq $side && [lindex $pad 2] eq [lindex $side_nets $i]} {
                    lappend stubs [list [lindex $pad 0] $pad_y $y $sign]
                }
            }
            set edge [expr {$y + $sign * ($strap_height / 2.0)}]
            if {$side eq "top"} {
                set extent_top [expr {max($extent_top, $edge)}]
            } else {
                set extent_bottom [expr {min($extent_bottom, $edge)}]
            }
        }
    }
    dict set row vias $vias
    dict set row straps [concat $straps $tracks]
    dict set row stubs $stubs
    dict set row spares $spares
    dict set row extent_top $extent_top
    dict set row extent_bottom $extent_bottom
    dict set row extent_left [expr {[lindex $stripes 0] - 0.40}]
    dict set row extent_right [expr {[lindex $stripes end] + 0.40}]
    return $row
}

# Draw the kit's guard ring around a box of contact centre lines
proc draw_ring {kind x1 y1 x2 y2} {
    set params $sky130::ruleset
    if {$kind eq "nwell"} {
        dict set params plus_diff_type nsd
        dict set params plus_contact_type nsc
        dict set params sub_type nwell
    } else {
        dict set params plus_diff_type psd
        dict set params plus_contact_type psc
        dict set params sub_type psub
    }
    dict set params full_metal 1

    # keep the mcon rows 0.6 um short of the corners, where the kit's rows would collide
    set width [expr {$x2 - $x1 - 0.17}]
    set height [expr {$y2 - $y1 - 0.17}]
    foreach side {viagb viagt} {
        dict set params $side [expr {100.0 * ($width - 1.2) / $width}]
    }
    foreach side {viagl viagr} {
        dict set params $side [expr {100.0 * ($height - 1.2) / $height}]
    }
    set x [expr {($x1 + $x2) / 2.0}]
    set y [expr {($y1 + $y2) / 2.0}]
    box values [um $x] [um $y] [um $x] [um $y]
    sky130::guard_ring [expr {$x2 - $x1}] [expr {$y2 - $y1}] $params
}

# Build one cell from its tables
proc build_cell {cell device_table group_table blocks trunk_table ports labels} {
    global out_dir strap_height trunk_width line_gap group_gap ring_margin block_gap

    # read the device table
    set devices [dict create]
    set group_members [dict create]
    foreach {name model drain gate source bulk width length fingers group} $device_table {
        dict set devices $name [dict create model $model drain $drain gate $gate \
            source $source bulk $bulk width $width length $length fingers $fingers group $group]
        dict lappend group_members $group $name
    }

    # draw one row cell for each group
    set rows [dict create]
    foreach {group dummies} $group_table {
        set members [dict get $group_members $group]
        set first [dict get $devices [lindex $members 0]]
        set model [dict get $first model]
        set length [dict get $first length]
        set finger_width [expr {[dict get $first width] / double([dict get $first fingers])}]
        set counts {}
        foreach name $members {
            set device [dict get $devices $name]
            set width [expr {[dict get $device width] / double([dict get $device fingers])}]
            if {[dict get $device model] ne $model || [dict get $device length] != $length
                    || abs($width - $finger_width) > 1e-6} {
                error "$name does not match the other devices of group $group"
            }
            lappend counts [dict get $device fingers]
        }
        set order [finger_order $members $counts]
        set order [concat [lrepeat $dummies dummy] $order [lrepeat $dummies dummy]]
        puts "layout: $cell $group: $order"
        set row [draw_row ${cell}_$group $model [on_grid $finger_width] $length $order]
        dict set row cell ${cell}_$group
        dict set row order $order
        dict set row nets [stripe_nets $order $dummies $devices]
        set row [plan_row $row $members $devices]
        dict set rows $group $row
    }

    # place the blocks from the top down, each line centred on x = 0
    load $cell
    set placed {}
    set rings {}
    set y_cursor 0.0
    foreach block $blocks {
        lassign $block ring_kind ring_net lines
        set block_top $y_cursor
        set block_left 0.0
        set block_right 0.0
        foreach line $lines {
            set total [expr {$group_gap * ([llength $line] - 1)}]
            set line_top -1e9
            set line_bottom 1e9
            foreach group $line {
                set row [dict get $rows $group]
                set total [expr {$total + [dict get $row extent_right] - [dict get $row extent_left]}]
                set line_top [expr {max($line_top, [dict get $row extent_top])}]
                set line_bottom [expr {min($line_bottom, [dict get $row extent_bottom])}]
            }
            set origin_y [on_grid [expr {$y_cursor - $line_top}]]
            set x_cursor [expr {-$total / 2.0}]
            foreach group $line {
                set row [dict get $rows $group]
                set origin_x [on_grid [expr {$x_cursor - [dict get $row extent_left]}]]
                dict set row x $origin_x
                dict set row y $origin_y
                lappend placed $row
                set block_left [expr {min($block_left, $origin_x + [dict get $row extent_left])}]
                set block_right [expr {max($block_right, $origin_x + [dict get $row extent_right])}]
                set x_cursor [expr {$x_cursor + [dict get $row extent_right] - [dict get $row extent_left] + $group_gap}]
            }
            set y_cursor [expr {$origin_y + $line_bottom - $line_gap}]
        }
        set block_bottom [expr {$y_cursor + $line_gap}]
        lappend rings [list $ring_kind $ring_net [expr {$block_left - $ring_margin}] \
            [expr {$block_bottom - $ring_margin}] [expr {$block_right + $ring_margin}] \
            [expr {$block_top + $ring_margin}]]
        set y_cursor [expr {$block_bottom - 2 * $ring_margin - $block_gap}]
    }

    # instance the rows and draw their vias and gate stubs
    set segments {}
    foreach row $placed {
        set x0 [dict get $row x]
        set y0 [dict get $row y]
        box values [um $x0] [um $y0] [um $x0] [um $y0]
        getcell [dict get $row cell] child 0 0
        foreach via [dict get $row vias] {
            via1_at [expr {$x0 + [lindex $via 0]}] [expr {$y0 + [lindex $via 1]}]
        }
        foreach stub [dict get $row stubs] {
            lassign $stub x pad_y track_y sign
            set x [expr {$x0 + $x}]
            set near [expr {$y0 + $pad_y - $sign * 0.115}]
            set far [expr {$y0 + $track_y + $sign * 0.16}]
            paint_rect m1 [expr {$x - 0.13}] [expr {min($near, $far)}] [expr {$x + 0.13}] [expr {max($near, $far)}]
            set y [expr {$y0 + $track_y}]
            paint_rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
        }

        # widen the unused gate pads to the m1 minimum area
        foreach spare [dict get $row spares] {
            lassign $spare x side
            set x [expr {$x0 + $x}]
            set y [expr {$y0 + [dict get $row pad_$side]}]
            set sign [expr {$side eq "top" ? 1 : -1}]
            set near [expr {$y - $sign * 0.115}]
            set far [expr {$y + $sign * 0.2}]
            paint_rect m1 [expr {$x - 0.13}] [expr {min($near, $far)}] [expr {$x + 0.13}] [expr {max($near, $far)}]
        }
        set left [expr {$x0 + [lindex [dict get $row stripes] 0] - 0.2}]
        set right [expr {$x0 + [lindex [dict get $row stripes] end] + 0.2}]
        foreach strap [dict get $row straps] {
            lassign $strap net y
            lappend segments [list $net m2 $left $right [expr {$y0 + $y}] $strap_height]
        }
    }

    # guard rings, whose top and bottom edges take the rail trunks
    foreach ring $rings {
        lassign $ring kind net x1 y1 x2 y2
        draw_ring $kind $x1 $y1 $x2 $y2
        lappend segments [list $net m1 $x1 $x2 $y1 0.23]
        lappend segments [list $net m1 $x1 $x2 $y2 0.23]
    }

    # stretch each strap to the trunks of its net
    set trunks [dict create]
    foreach {net x} $trunk_table {
        dict lappend trunks $net $x
    }
    set stretched {}
    foreach segment $segments {
        lassign $segment net layer x1 x2 y height
        if {![dict exists $trunks $net]} {
            error "$cell: net $net has no trunk"
        }
        if {$layer eq "m2"} {
            foreach x [dict get $trunks $net] {
                set x1 [expr {min($x1, $x - 0.3)}]
                set x2 [expr {max($x2, $x + 0.3)}]
            }
        }
        lappend stretched [list $net $layer $x1 $x2 $y $height]
    }

    # refuse straps of two nets that touch
    for {set i 0} {$i < [llength $stretched]} {incr i} {
        lassign [lindex $stretched $i] net_a layer_a ax1 ax2 ay ah
        for {set j [expr {$i + 1}]} {$j < [llength $stretched]} {incr j} {
            lassign [lindex $stretched $j] net_b layer_b bx1 bx2 by bh
            if {$net_a eq $net_b || $layer_a ne $layer_b} continue
            if {$ax1 < $bx2 + 0.3 && $bx1 < $ax2 + 0.3 && abs($ay - $by) < ($ah + $bh) / 2.0 + 0.14} {
                error "$cell: straps of $net_a and $net_b touch at y = $ay"
            }
        }
    }
    foreach segment $stretched {
        lassign $segment net layer x1 x2 y height
        if {$layer eq "m2"} {
            paint_rect m2 $x1 [expr {$y - $height / 2.0}] $x2 [expr {$y + $height / 2.0}]
        }
    }

    # m3 trunks with a via down to every strap that they cross
    set trunk_spans {}
    foreach {net x} $trunk_table {
        set low 1e9
        set high -1e9
        foreach segment $stretched {
            lassign $segment segment_net layer x1 x2 y height
            if {$segment_net ne $net || $x < $x1 + 0.2 || $x > $x2 - 0.2} continue
            if {$layer eq "m2"} {
                via2_at $x $y
            } else {
                via_stack $x $y
            }
            set low [expr {min($low, $y)}]
            set high [expr {max($high, $y)}]
        }
        if {$low > $high} {
            error "$cell: trunk of $net at x = $x meets nothing"
        }
        set low [expr {$low - 0.3}]
        set high [expr {$high + 0.3}]
        paint_rect m3 [expr {$x - $trunk_width / 2.0}] $low [expr {$x + $trunk_width / 2.0}] $high
        foreach other $trunk_spans {
            lassign $other other_net other_x other_low other_high
            if {$other_net ne $net && abs($other_x - $x) < $trunk_width + 0.3 - 1e-6
                    && $low < $other_high + 0.3 && $other_low < $high + 0.3} {
                error "$cell: trunks of $net and $other_net touch"
            }
        }
        lappend trunk_spans [list $net $x $low $high]
    }

    # check that every strap meets a trunk
    foreach segment $stretched {
        lassign $segment net layer x1 x2 y height
        set met 0
        foreach x [dict get $trunks $net] {
            if {$x >= $x1 + 0.2 && $x <= $x2 - 0.2} {
                set met 1
            }
        }
        if {!$met} {
            error "$cell: a strap of $net at y = $y meets no trunk"
        }
    }

    # label the ports in subcircuit order, and the named inner nets
    set index 0
    foreach net [concat $ports $labels] {
        set span [lsearch -inline -index 0 $trunk_spans $net]
        lassign $span net x low high
        set y [expr {($low + $high) / 2.0}]
        box values [um [expr {$x - 0.2}]] [um [expr {$y - 0.2}]] [um [expr {$x + 0.2}]] [um [expr {$y + 0.2}]]
        label $net c m3
        if {$index < [llength $ports]} {
            port make [expr {$index + 1}]
        }
        incr index
    }

    property FIXED_BBOX {}
    save $cell
    gds write $cell.gds
    puts "layout: wrote $out_dir/$cell.mag and $cell.gds"
}

# Start from an empty folder, so that no old cell is read back
file mkdir $out_dir
foreach old [glob -nocomplain $out_dir/*.mag $out_dir/*.gds] {
    file delete $old
}
cd $out_dir

if {[catch {
    build_cell rx_stage2 $stage2_devices $stage2_groups $stage2_blocks \
        $stage2_trunks $stage2_ports $stage2_labels
} message]} {
    puts stderr "layout: $message"
    exit 1
}
quit -noprompt
