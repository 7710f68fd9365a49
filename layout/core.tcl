# Core layout: rx_stage2 and rx_preamp

set out_dir build/layout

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

# m1 covers only the middle half of each diffusion stripe (or what its straps
# need), because the full-height m1 of neighbouring stripes couples drain to
# source; li carries the current of the stripe ends
set stripe_cover 50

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

# Read the bounding box of one layer of the edit cell in um, within an area
proc layer_bbox {layer {area {-1000 -1000 1000 1000}}} {
    lassign $area x1 y1 x2 y2
    box values [um $x1] [um $y1] [um $x2] [um $y2]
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

# Rectangles of a via1 on m1
proc via1_rects {x y} {
    return [list \
        [list m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]] \
        [list via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]]]
}

# Rectangles of a via2 under an m3 trunk
proc via2_rects {x y} {
    return [list [list via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]]]
}

# Rectangles of a via stack from m1 to m3
proc stack_rects {x y} {
    return [concat \
        [list [list m1 [expr {$x - 0.18}] [expr {$y - 0.18}] [expr {$x + 0.18}] [expr {$y + 0.18}]] \
              [list m2 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]] \
              [list via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]]] \
        [via2_rects $x $y]]
}

# Paint a list of rectangles, moved by an offset
proc paint_rects {rects {dx 0.0} {dy 0.0}} {
    foreach rect $rects {
        lassign $rect layer x1 y1 x2 y2
        paint_rect $layer [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]
    }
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

# Order the fingers of a group as a palindrome, so that every device has its
# centroid in the middle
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

    # two-finger units around a drain, which keeps the shared source at the ends
    if {[lsearch $quarters -1] < 0} {
        set left {}
        foreach name [interleave $names $quarters] {
            lappend left $name $name
        }
        return [concat $left [lreverse $left]]
    }

    # single fingers, for a pair with an odd number of units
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

# Draw one row of fingers in its own cell, and measure it; the m1 on the
# stripes is long enough for the given number of straps
proc draw_row {cell model width length order strap_count} {
    global stripe_cover inner_pitch inner_margin
    load $cell
    box values 0 0 0 0
    set fingers [llength $order]
    set params [sky130::sky130_fd_pr__${model}_defaults]
    dict set params w $width
    dict set params l $length
    dict set params nf $fingers
    dict set params guard 0
    set needed [expr {($strap_count - 1) * $inner_pitch + 2 * $inner_margin}]
    set cover [expr {min(100.0, max($stripe_cover, 100.0 * $needed / ($width - 0.12)))}]
    dict set params viasrc $cover
    dict set params viadrn $cover
    if {$length >= 0.26} {
        dict set params topc 1
        dict set params botc 1
    }

    # A row too narrow for its straps takes them below the diffusion, with its
    # gates contacted on top only; this needs a gate long enough for that.
    set below [expr {$needed > $width - 0.12}]
    if {$below} {
        if {$length < 0.26} {
            error "row $cell is too narrow for $strap_count straps"
        }
        dict set params botc 0
        dict set params viasrc 100
        dict set params viadrn 100
    }
    sky130::sky130_fd_pr__${model}_draw $params

    # measure the drawn row
    set polarity [string index $model 0]
    set diffc ${polarity}diffc
    set gate_layer ${polarity}mos
    if {[string match *lvt $model]} {
        append gate_layer lvt
    }
    set gate [layer_bbox $gate_layer]
    set sd [layer_bbox $diffc]
    set pc [layer_bbox polycont]
    set metal [layer_bbox mcon [list [lindex $sd 0] [lindex $gate 1] [lindex $sd 2] [lindex $gate 3]]]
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
    return [dict create cell $cell order $order stripes $stripes gates $gates \
        bottom [lindex $gate 1] top [lindex $gate 3] \
        metal_bottom [expr {[lindex $metal 1] - 0.06}] metal_top [expr {[lindex $metal 3] + 0.06}] \
        pad_top [expr {[lindex $pc 3] - 0.085}] \
        pad_bottom [expr {[lindex $pc 1] + 0.085}] \
        alternate [expr {$length < 0.26 && $fingers > 1}] below $below]
}

# Plan the wiring of one row in row coordinates: vias, gate stubs and straps,
# each strap only as long as the stripes or pads of its net
proc plan_row {row members devices} {
    global strap_height inner_margin inner_pitch gate_offset gate_pitch
    set order [dict get $row order]
    set stripes [dict get $row stripes]
    set nets [dict get $row nets]
    set left [expr {[lindex $stripes 0] - 0.2}]
    set right [expr {[lindex $stripes end] + 0.2}]
    set rects {}
    set straps {}

    # Source and drain straps, the shared source in the middle. The last drain
    # goes on top, beside the first gate net's track: a pair's drain then faces
    # the gate that moves with it, and not its own gate, whose Miller
    # capacitance the wiring would add to.
    set drains {}
    foreach name $members {
        set drain [dict get $devices $name drain]
        if {[lsearch $drains $drain] < 0} {
            lappend drains $drain
        }
    }
    set source [dict get $devices [lindex $members 0] source]
    set drains [lreverse $drains]
    set track_nets [linsert [lrange $drains 1 end] 0 [lindex $drains 0] $source]
    set bottom [dict get $row metal_bottom]
    set top [dict get $row metal_top]
    set count [llength $track_nets]
    set span [expr {$top - $bottom - 2 * $inner_margin}]
    set below_bottom $bottom
    for {set i 0} {$i < $count} {incr i} {
        if {[dict get $row below]} {
            set y [expr {$bottom - 0.45 - $i * $gate_pitch}]
            set below_bottom [expr {$y - $strap_height / 2.0}]
        } elseif {$count == 1} {
            set y [expr {($top + $bottom) / 2.0}]
        } else {
            set y [expr {$top - $inner_margin - $i * $span / ($count - 1)}]
        }
        set net [lindex $track_nets $i]
        set xs {}
        for {set j 0} {$j < [llength $stripes]} {incr j} {
            if {[lindex $nets $j] eq $net} {
                lappend xs [lindex $stripes $j]
            }
        }
        lappend straps [list $net $y [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] \
            [expr {[tcl::mathfunc::max {*}$xs] + 0.2}]]
        for {set j 0} {$j < [llength $stripes]} {incr j} {
            if {[lindex $nets $j] ne $net} continue
            set x [lindex $stripes $j]
            if {[dict get $row below]} {
                lappend rects [list m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] $bottom]
            }
            set rects [concat $rects [via1_rects $x $y]]
        }
    }

    # gate pads; a dummy's gate joins its own diffusion, so that LVS drops it
    # as a shorted device
    set gate_nets {}
    foreach name $members {
        set gate [dict get $devices $name gate]
        if {[lsearch $gate_nets $gate] < 0} {
            lappend gate_nets $gate
        }
    }
    # A gate contacted at both ends takes a single gate net on both, and a pair
    # on opposite sides (first net on top); dummies take both sides, so that the
    # two nets of a pair see the same neighbours.
    set pads {}
    set spares {}
    set gates [dict get $row gates]
    for {set k 0} {$k < [llength $order]} {incr k} {
        set name [lindex $order $k]
        set x [lindex $gates $k]
        if {$name eq "dummy"} {
            set net [lindex $nets $k]
            set index -1
        } else {
            set net [dict get $devices $name gate]
            set index [lsearch $gate_nets $net]
        }
        if {[dict get $row alternate]} {
            set sides [expr {$k % 2 ? "top" : "bottom"}]
        } elseif {[dict get $row below]} {
            set sides top
        } elseif {$index < 0 || [llength $gate_nets] == 1} {
            set sides {top bottom}
        } else {
            set sides [expr {$index % 2 ? "bottom" : "top"}]
            lappend spares [list $x [expr {$index % 2 ? "top" : "bottom"}]]
        }
        foreach side $sides {
            lappend pads [list $x $side $net]
        }
    }

    # widen the unused pads of double-contacted gates to the m1 minimum area
    foreach spare $spares {
        lassign $spare x side
        set y [dict get $row pad_$side]
        set sign [expr {$side eq "top" ? 1 : -1}]
        set near [expr {$y - $sign * 0.115}]
        set far [expr {$y + $sign * 0.2}]
        lappend rects [list m1 [expr {$x - 0.13}] [expr {min($near, $far)}] [expr {$x + 0.13}] [expr {max($near, $far)}]]
    }

    # gate tracks on each side that has pads, in table order
    set extent_top [expr {[dict get $row top] + 0.35}]
    set extent_bottom [expr {min([dict get $row bottom], $below_bottom) - 0.35}]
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
                if {[lindex $pad 1] eq $side && [lindex $pad 2] eq $net && [lsearch $side_nets $net] < 0} {
                    lappend side_nets $net
                }
            }
        }
        set sign [expr {$side eq "top" ? 1 : -1}]
        set pad_y [dict get $row pad_$side]
        for {set i 0} {$i < [llength $side_nets]} {incr i} {
            set net [lindex $side_nets $i]
            set y [expr {$pad_y + $sign * ($gate_offset + $i * $gate_pitch)}]
            set xs {}
            foreach pad $pads {
                if {[lindex $pad 1] eq $side && [lindex $pad 2] eq $net} {
                    lappend xs [lindex $pad 0]
                }
            }
            lappend straps [list $net $y [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] \
                [expr {[tcl::mathfunc::max {*}$xs] + 0.2}]]
            foreach pad $pads {
                if {[lindex $pad 1] ne $side || [lindex $pad 2] ne $net} continue
                set x [lindex $pad 0]
                set near [expr {$pad_y - $sign * 0.115}]
                set far [expr {$y + $sign * 0.16}]
                lappend rects [list m1 [expr {$x - 0.13}] [expr {min($near, $far)}] [expr {$x + 0.13}] [expr {max($near, $far)}]]
                lappend rects [list via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]]
            }
            set edge [expr {$y + $sign * ($strap_height / 2.0)}]
            if {$side eq "top"} {
                set extent_top [expr {max($extent_top, $edge)}]
            } else {
                set extent_bottom [expr {min($extent_bottom, $edge)}]
            }
        }
    }
    dict set row rects $rects
    dict set row straps $straps
    dict set row keepouts {}
    dict set row extent_top $extent_top
    dict set row extent_bottom $extent_bottom
    dict set row extent_left [expr {$left - 0.2}]
    dict set row extent_right [expr {$right + 0.2}]
    return $row
}

# Draw a poly load in its own cell, turned to lie along x, with an m2 strap on
# each end (plus on the right)
proc draw_resistor {cell width length plus minus} {
    set sizes {0.35 0p35 0.69 0p69 1.41 1p41 2.85 2p85 5.73 5p73}
    if {![dict exists $sizes $width]} {
        error "the generator draws no res_high_po of width $width"
    }
    set device sky130_fd_pr__res_high_po_[dict get $sizes $width]
    load $cell
    box values 0 0 0 0
    set params [sky130::${device}_defaults]
    dict set params l $length
    dict set params guard 0
    sky130::${device}_draw $params
    box values -100um -100um 100um 100um
    select area
    rotate 90
    select clear
    lassign [layer_bbox m1] x1 y1 x2 y2
    set middle [expr {($x1 + $x2) / 2.0}]
    set left [layer_bbox m1 [list [expr {$x1 - 1}] [expr {$y1 - 1}] $middle [expr {$y2 + 1}]]]
    set right [layer_bbox m1 [list $middle [expr {$y1 - 1}] [expr {$x2 + 1}] [expr {$y2 + 1}]]]
    save $cell

    set rects {}
    set straps {}
    foreach pad [list $right $left] net [list $plus $minus] {
        lassign $pad px1 py1 px2 py2
        set x [expr {($px1 + $px2) / 2.0}]
        set y [expr {($py1 + $py2) / 2.0}]
        set rects [concat $rects [via1_rects $x $y]]
        lappend straps [list $net $y [expr {$px1 + 0.1}] [expr {$px2 - 0.1}]]
    }
    return [dict create cell $cell rects $rects straps $straps keepouts {} \
        extent_left [expr {$x1 - 0.6}] extent_right [expr {$x2 + 0.6}] \
        extent_top [expr {$y2 + 0.6}] extent_bottom [expr {$y1 - 0.6}]]
}

# Draw a MIM capacitor in its own cell; the top plate leaves on m4 to the left
# and the bottom plate drops to m2 beside the plate, where no trunk may cross
proc draw_capacitor {cell width length top bottom} {
    load $cell
    box values 0 0 0 0
    set params [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
    dict set params w $width
    dict set params l $length
    sky130::sky130_fd_pr__cap_mim_m3_1_draw $params
    set plate [layer_bbox m3]
    set dielectric [layer_bbox mimcap]
    set contact [layer_bbox mimcapcontact]
    save $cell
    lassign $plate x1 y1 x2 y2

    # top plate out on m4, down through m3 to m2, clear of the dielectric's m3 spacing
    set rects {}
    set x [expr {[lindex $dielectric 0] - 1.8}]
    set y_top [expr {($y1 + $y2) / 2.0 + 1.0}]
    lappend rects [list m4 [expr {$x - 0.25}] [expr {$y_top - 0.25}] [expr {[lindex $contact 0] + 0.5}] [expr {$y_top + 0.25}]]
    lappend rects [list m3 [expr {$x - 0.25}] [expr {$y_top - 0.25}] [expr {$x + 0.25}] [expr {$y_top + 0.25}]]
    lappend rects [list via3 [expr {$x - 0.16}] [expr {$y_top - 0.16}] [expr {$x + 0.16}] [expr {$y_top + 0.16}]]
    set rects [concat $rects [via2_rects $x $y_top]]
    set straps [list [list $top $y_top [expr {$x - 0.3}] [expr {$x + 0.3}]]]

    # bottom plate down to m2 between the dielectric and the plate's own via3 row
    set x_bottom [expr {[lindex $dielectric 2] + 0.6}]
    set y_bottom [expr {($y1 + $y2) / 2.0 - 1.0}]
    set rects [concat $rects [via2_rects $x_bottom $y_bottom]]
    lappend straps [list $bottom $y_bottom [expr {$x_bottom - 0.3}] [expr {$x_bottom + 0.3}]]
    set keepout [list [expr {$x - 0.6}] [expr {min($y1 - 0.5, [lindex $dielectric 1] - 1.45)}] \
        [expr {max($x2 + 0.5, [lindex $dielectric 2] + 1.45)}] [expr {max($y2 + 0.5, [lindex $dielectric 3] + 1.45)}]]
    lassign $keepout left bottom right top
    return [dict create cell $cell rects $rects straps $straps keepouts [list $keepout] \
        extent_left $left extent_right $right extent_top $top extent_bottom $bottom]
}

# Mirror a planned row about its own origin
proc mirror_row {row} {
    set rects {}
    foreach rect [dict get $row rects] {
        lassign $rect layer x1 y1 x2 y2
        lappend rects [list $layer [expr {-$x2}] $y1 [expr {-$x1}] $y2]
    }
    set straps {}
    foreach strap [dict get $row straps] {
        lassign $strap net y x1 x2
        lappend straps [list $net $y [expr {-$x2}] [expr {-$x1}]]
    }
    set keepouts {}
    foreach keepout [dict get $row keepouts] {
        lassign $keepout x1 y1 x2 y2
        lappend keepouts [list [expr {-$x2}] $y1 [expr {-$x1}] $y2]
    }
    set left [dict get $row extent_left]
    dict set row extent_left [expr {-[dict get $row extent_right]}]
    dict set row extent_right [expr {-$left}]
    dict set row rects $rects
    dict set row straps $straps
    dict set row keepouts $keepouts
    dict set row orientation h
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

# Draw a substrate or well tap strip across a block, with m1 on top
proc draw_tap {kind x1 x2 y} {
    if {$kind eq "nwell"} {
        set diffusion nsd
        set contact nsc
    } else {
        set diffusion psd
        set contact psc
    }
    set x [expr {($x1 + $x2) / 2.0}]
    box values [um $x] [um $y] [um $x] [um $y]
    sky130::draw_contact [expr {$x2 - $x1 - 0.24}] 0 0.12 0.08 0.17 $diffusion $contact li horz
    paint_rect mcon [expr {$x1 + 0.1}] [expr {$y - 0.085}] [expr {$x2 - 0.1}] [expr {$y + 0.085}]
    paint_rect m1 [expr {$x1 + 0.04}] [expr {$y - 0.115}] [expr {$x2 - 0.04}] [expr {$y + 0.115}]
}

# Build one cell from its tables
proc build_cell {cell device_table passive_table group_table blocks trunk_table ports labels} {
    global out_dir strap_height trunk_width line_gap group_gap ring_margin block_gap

    # read the device tables
    set devices [dict create]
    set group_members [dict create]
    foreach {name model drain gate source bulk width length fingers group} $device_table {
        dict set devices $name [dict create model $model drain $drain gate $gate \
            source $source bulk $bulk width $width length $length fingers $fingers]
        dict lappend group_members $group $name
    }
    set rows [dict create]
    foreach {name model plus minus width length group} $passive_table {
        if {$model eq "res_high_po"} {
            set row [draw_resistor ${cell}_$group $width $length $plus $minus]
        } else {
            set row [draw_capacitor ${cell}_$group $width $length $plus $minus]
        }
        dict set rows $group [list $row]
    }

    # draw the rows of each group, splitting a palindrome into point-symmetric rows
    foreach {group dummies row_count} $group_table {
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
        set per_row [expr {[llength $order] / $row_count}]
        if {$per_row * $row_count != [llength $order] || ($row_count > 1 && $per_row % 2)} {
            error "group $group does not split into $row_count rows"
        }
        set group_rows {}
        for {set r 0} {$r < $row_count} {incr r} {
            set part [lrange $order [expr {$r * $per_row}] [expr {($r + 1) * $per_row - 1}]]
            set part [concat [lrepeat $dummies dummy] $part [lrepeat $dummies dummy]]
            set name ${cell}_$group
            if {$row_count > 1} {
                append name _$r
            }
            puts "layout: $name: $part"
            set drains {}
            foreach member $members {
                lappend drains [dict get $devices $member drain]
            }
            set strap_count [expr {[llength [lsort -unique $drains]] + 1}]
            set row [draw_row $name $model [on_grid $finger_width] $length $part $strap_count]
            dict set row nets [stripe_nets $part $dummies $devices]
            lappend group_rows [plan_row $row $members $devices]
        }
        dict set rows $group $group_rows
    }

    # place the blocks from the top down, each line centred on x = 0; a group of
    # several rows takes one line for each
    load $cell
    set placed {}
    set rings {}
    set y_cursor 0.0
    foreach block $blocks {
        lassign $block ring_kind ring_net lines
        set block_top $y_cursor
        set expanded {}
        set taps {}
        foreach line $lines {
            if {$line eq "tap"} {
                lappend expanded tap
            } elseif {[llength $line] == 1 && [llength [lindex $line 0]] == 1} {
                foreach row [dict get $rows $line] {
                    lappend expanded [list $row]
                }
            } else {
                set members {}
                foreach entry $line {
                    lassign $entry group x orientation
                    set row [lindex [dict get $rows $group] 0]
                    if {$orientation eq "h"} {
                        set row [mirror_row $row]
                    }
                    if {$x ne ""} {
                        dict set row fixed_x $x
                    }
                    lappend members $row
                }
                lappend expanded $members
            }
        }
        foreach line $expanded {
            if {$line eq "tap"} {
                lappend taps [expr {$y_cursor - 0.3}]
                set y_cursor [expr {$y_cursor - 0.6 - $line_gap}]
                continue
            }
            set total [expr {$group_gap * ([llength $line] - 1)}]
            set line_top -1e9
            set line_bottom 1e9
            foreach row $line {
                set total [expr {$total + [dict get $row extent_right] - [dict get $row extent_left]}]
                set line_top [expr {max($line_top, [dict get $row extent_top])}]
                set line_bottom [expr {min($line_bottom, [dict get $row extent_bottom])}]
            }
            set origin_y [on_grid [expr {$y_cursor - $line_top}]]
            set x_cursor [expr {-$total / 2.0}]
            foreach row $line {
                set origin_x [on_grid [expr {$x_cursor - [dict get $row extent_left]}]]
                if {[dict exists $row fixed_x]} {
                    set origin_x [on_grid [dict get $row fixed_x]]
                }
                dict set row x $origin_x
                dict set row y $origin_y
                dict set row block [llength $rings]
                lappend placed $row
                set x_cursor [expr {$x_cursor + [dict get $row extent_right] - [dict get $row extent_left] + $group_gap}]
            }
            set y_cursor [expr {$origin_y + $line_bottom - $line_gap}]
        }
        set block_bottom [expr {$y_cursor + $line_gap}]
        lappend rings [list $ring_kind $ring_net [expr {$block_bottom - $ring_margin}] \
            [expr {$block_top + $ring_margin}] $taps]
        set y_cursor [expr {$block_bottom - 2 * $ring_margin - $block_gap}]
    }

    # instance the rows with their vias, stubs and straps
    set segments {}
    set keepouts {}
    foreach row $placed {
        set x0 [dict get $row x]
        set y0 [dict get $row y]
        box values [um $x0] [um $y0] [um $x0] [um $y0]
        if {[dict exists $row orientation]} {
            getcell [dict get $row cell] [dict get $row orientation] child 0 0
        } else {
            getcell [dict get $row cell] child 0 0
        }
        paint_rects [dict get $row rects] $x0 $y0
        foreach strap [dict get $row straps] {
            lassign $strap net y x1 x2
            lappend segments [list $net m2 [expr {$x0 + $x1}] [expr {$x0 + $x2}] [expr {$y0 + $y}] \
                $strap_height [dict get $row block]]
        }
        foreach keepout [dict get $row keepouts] {
            lassign $keepout x1 y1 x2 y2
            lappend keepouts [list [expr {$x0 + $x1}] [expr {$y0 + $y1}] [expr {$x0 + $x2}] [expr {$y0 + $y2}]]
        }
    }

    # stretch a strap that holds no trunk of its net to the nearest one
    set trunks [dict create]
    foreach {net x} $trunk_table {
        dict lappend trunks $net $x
    }
    set stretched {}
    foreach segment $segments {
        lassign $segment net layer x1 x2 y height block
        if {![dict exists $trunks $net]} {
            error "$cell: net $net has no trunk"
        }
        set nearest {}
        foreach x [dict get $trunks $net] {
            if {$x >= $x1 + 0.2 && $x <= $x2 - 0.2} {
                set nearest {}
                break
            }
            set distance [expr {min(abs($x - $x1), abs($x - $x2))}]
            if {$nearest eq "" || $distance < [lindex $nearest 1]} {
                set nearest [list $x $distance]
            }
        }
        if {$nearest ne ""} {
            set x [lindex $nearest 0]
            set x1 [expr {min($x1, $x - 0.3)}]
            set x2 [expr {max($x2, $x + 0.3)}]
        }
        lappend stretched [list $net $layer $x1 $x2 $y $height $block]
    }

    # guard rings around the rows and straps of each block; their top and
    # bottom edges take the rail trunks
    for {set index 0} {$index < [llength $rings]} {incr index} {
        lassign [lindex $rings $index] kind net y1 y2 taps
        set x1 1e9
        set x2 -1e9
        foreach row $placed {
            if {[dict get $row block] != $index} continue
            set x1 [expr {min($x1, [dict get $row x] + [dict get $row extent_left])}]
            set x2 [expr {max($x2, [dict get $row x] + [dict get $row extent_right])}]
        }
        foreach segment $stretched {
            if {[lindex $segment 6] != $index} continue
            set x1 [expr {min($x1, [lindex $segment 2] - 0.2)}]
            set x2 [expr {max($x2, [lindex $segment 3] + 0.2)}]
        }
        foreach x [dict get $trunks $net] {
            set x1 [expr {min($x1, $x - 0.2)}]
            set x2 [expr {max($x2, $x + 0.2)}]
        }
        set x1 [expr {$x1 - $ring_margin}]
        set x2 [expr {$x2 + $ring_margin}]
        draw_ring $kind $x1 $y1 $x2 $y2
        lappend stretched [list $net m1 $x1 $x2 $y1 0.23 $index]
        lappend stretched [list $net m1 $x1 $x2 $y2 0.23 $index]

        # tap strips inside the ring, for the latch-up distance of wide blocks
        foreach y $taps {
            set left [expr {$x1 + $ring_margin - 0.3}]
            set right [expr {$x2 - $ring_margin + 0.3}]
            draw_tap $kind $left $right $y
            lappend stretched [list $net m1 $left $right $y 0.23 $index]
        }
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

    # m3 trunks with a via down to every strap of their net that they cross
    set trunk_spans {}
    foreach {net x} $trunk_table {
        set low 1e9
        set high -1e9
        foreach segment $stretched {
            lassign $segment segment_net layer x1 x2 y height
            if {$segment_net ne $net || $x < $x1 + 0.2 || $x > $x2 - 0.2} continue
            if {$layer eq "m2"} {
                paint_rects [via2_rects $x $y]
            } elseif {$x < $x1 + 1.0 || $x > $x2 - 1.0} {
                error "$cell: trunk of $net at x = $x lands too near the corner of a ring or tap"
            } else {
                paint_rects [stack_rects $x $y]
            }
            set low [expr {min($low, $y)}]
            set high [expr {max($high, $y)}]
        }
        if {$low > $high} {
            error "$cell: trunk of $net at x = $x meets nothing"
        }
        set low [expr {$low - 0.3}]
        set high [expr {$high + 0.3}]
        set x1 [expr {$x - $trunk_width / 2.0}]
        set x2 [expr {$x + $trunk_width / 2.0}]
        foreach other $trunk_spans {
            lassign $other other_net other_x other_low other_high
            if {$other_net ne $net && abs($other_x - $x) < $trunk_width + 0.3 - 1e-6
                    && $low < $other_high + 0.3 && $other_low < $high + 0.3} {
                error "$cell: trunks of $net and $other_net touch"
            }
        }
        foreach keepout $keepouts {
            lassign $keepout kx1 ky1 kx2 ky2
            if {$x1 < $kx2 && $kx1 < $x2 && $low < $ky2 && $ky1 < $high} {
                error "$cell: trunk of $net at x = $x crosses a capacitor"
            }
        }
        paint_rect m3 $x1 $low $x2 $high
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
        if {$span eq ""} {
            error "$cell: $net has no trunk to label"
        }
        lassign $span net x low high
        set y [expr {($low + $high) / 2.0}]
        box values [um [expr {$x - 0.2}]] [um [expr {$y - 0.2}]] [um [expr {$x + 0.2}]] [um [expr {$y + 0.2}]]
        label $net c m3
        if {$index < [llength $ports]} {
            port make [expr {$index + 1}]
        }
        incr index
    }

    # the kit's ring leaves a fixed bounding box behind, which the top cell must not keep
    property FIXED_BBOX {}
    save $cell
    gds write $cell.gds
    puts "layout: wrote $out_dir/$cell.mag and $out_dir/$cell.gds"
}

# Start from an empty folder, so that no old cell is read back
file mkdir $out_dir
foreach old [glob -nocomplain $out_dir/*.mag $out_dir/*.gds] {
    file delete $old
}
cd $out_dir

# rx_stage2

# devices
#   device  model          drain gate source bulk  W    L     fingers group
set stage2_devices {
    MNA     nfet_01v8_lvt  VB    INP  NT     VSS   6    0.15  2       nin
    MNB     nfet_01v8_lvt  OUT   INN  NT     VSS   6    0.15  2       nin
    MPA     pfet_01v8_lvt  VB    INP  PT     VDD   12   0.35  4       pin
    MPB     pfet_01v8_lvt  OUT   INN  PT     VDD   12   0.35  4       pin
    MNT     nfet_01v8_lvt  NT    VB   NE     VSS   20   0.15  4       ntail
    MPT     pfet_01v8_lvt  PT    VB   VDD    VDD   60   0.35  8       ptail
    MNE     nfet_01v8      NE    EN   VSS    VSS   12   0.15  4       enable
}

# feedback from S2 to the bias node, body on VSS
#   device  model          plus minus W     L     group
set stage2_passives {
    RFB     res_high_po    OUT  VB    0.35  67    feedback
}

# groups, with the dummy fingers at each end and the number of rows
#   group   dummies rows
set stage2_groups {
    nin     0       1
    pin     1       1
    ntail   0       1
    ptail   0       1
    enable  0       1
}

# floorplan from the top down: ring kind, ring net, lines of groups (an entry
# {group x h} fixes the group's x and mirrors it); the halves face each other
# across the well edge, which keeps OUT short
set stage2_blocks {
    {nwell VDD {{ptail} {pin}}}
    {psub  VSS {{nin} {ntail enable} {feedback}}}
}

# trunk columns, x in um from the cell centre; the rails sit between each
# input and the drain that its gate drives
set stage2_trunks {
    INP -3.5  VDD -2.8  VSS -2.8  VB -2.1  NT -1.4  PT -0.7  NE 0.0
    EN 1.4  OUT 2.1  VDD 2.8  VSS 2.8  INN 3.5
}

set stage2_ports {INP INN OUT EN VDD VSS}
set stage2_labels {VB}

# rx_preamp

# devices
#   device  model          drain gate source bulk  W    L     fingers group
set preamp_devices {
    MN1     nfet_01v8_lvt  FP1   INP  NT     VSS   32   0.35  8       npair
    MN2     nfet_01v8_lvt  FP2   INN  NT     VSS   32   0.35  8       npair
    MP1     pfet_01v8_lvt  FN1   INP  PT     PT    256  0.35  64      ppair
    MP2     pfet_01v8_lvt  FN2   INN  PT     PT    256  0.35  64      ppair
    MTN     nfet_01v8      NT    VBN  VSS    VSS   120  1     12      ntail
    MTP     pfet_01v8_lvt  PT    VBP  VDD    VDD   180  0.5   15      ptail
    MSW     pfet_01v8_lvt  VSS   VSW  PT     PT    64   0.35  16      switch
    MPS1    pfet_01v8_lvt  FP1   VBP  VDD    VDD   480  0.5   40      psource
    MPS2    pfet_01v8_lvt  FP2   VBP  VDD    VDD   480  0.5   40      psource
    MPC1    pfet_01v8_lvt  PN    VCP  FP1    VDD   40   0.35  8       pcas1
    MPC2    pfet_01v8_lvt  PP    VCP  FP2    VDD   40   0.35  8       pcas2
    MNC1    nfet_01v8_lvt  PN    VCN  FN1    VSS   28   0.15  4       ncas1
    MNC2    nfet_01v8_lvt  PP    VCN  FN2    VSS   28   0.15  4       ncas2
    MNS1    nfet_01v8      FN1   CMS  VSS    VSS   80   0.5   16      nsink
    MNS2    nfet_01v8      FN2   CMS  VSS    VSS   80   0.5   16      nsink
}

# loads and feed-forward capacitors, body on VSS
#   device  model          plus minus W     L     group
set preamp_passives {
    RL1     res_high_po    PP   CMS   1.41  9.5  load1
    RL2     res_high_po    PN   CMS   1.41  9.5  load2
    CF1     cap_mim_m3_1   PP   CMS   4     4     feed1
    CF2     cap_mim_m3_1   PN   CMS   4     4     feed2
}

# groups, with the dummy fingers at each end and the number of rows
#   group   dummies rows
set preamp_groups {
    npair   1       1
    ppair   1       2
    ntail   0       1
    ptail   0       1
    switch  0       1
    psource 1       2
    pcas1   0       1
    pcas2   0       1
    ncas1   0       1
    ncas2   0       1
    nsink   1       1
}

# floorplan; the p pair and the switch have their own well on PT, and the
# cascodes, loads and feed-forward capacitors sit on either side of it, which
# keeps PP and PN short
set preamp_blocks {
    {nwell VDD {{psource} tap {ptail} {pcas1 pcas2}}}
    {nwell PT  {{ppair} {switch}}}
    {psub  VSS {{ncas1 ncas2} {{load2} {load1 {} h}} {{feed2 -12.0} {feed1 12.0 h}} tap
                {npair} {ntail} tap {nsink}}}
}

# PP and PN, FP and FN keep 1.4 um from their neighbours
set preamp_trunks {
    VCP 0.0  VCN 0.0  VSW 0.0  INP -0.7  INN 0.7  FP1 -2.1  FP2 2.1  PN -3.5  PP 3.5
    FN1 -4.9  FN2 4.9  NT -5.6  NT 5.6  PT -5.6  PT 5.6  VBP -6.3  VBP 6.3
    VBN -6.3  VBN 6.3  CMS -7.0  CMS 7.0  VDD -7.7  VDD 7.7  VSS -7.7  VSS 7.7
}

set preamp_ports {INP INN PP PN VBN VBP VCN VCP VSW VDD VSS}
set preamp_labels {CMS}

# Build both cells
if {[catch {
    build_cell rx_stage2 $stage2_devices $stage2_passives $stage2_groups $stage2_blocks \
        $stage2_trunks $stage2_ports $stage2_labels
    build_cell rx_preamp $preamp_devices $preamp_passives $preamp_groups $preamp_blocks \
        $preamp_trunks $preamp_ports $preamp_labels
} message]} {
    puts stderr "layout: $message"
    exit 1
}
quit -noprompt
