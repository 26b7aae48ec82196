# golf_tank: the four tank capacitors in one MIM array

# Columns left to right; p and n halves mirror about the centre line, dummies (vss) at both ends
set golf_tank_columns {vss n1p n2p n1p n2p n2n n1n n2n n1n vss}
set golf_tank_rows 3
set golf_tank_unit 29.6

# Top-plate buses above the array, lowest first: nets on one level never share a column range
set golf_tank_levels {{n1p n2n} {n2p n1n}}

proc draw_golf_tank {} {
    global golf_tank_columns golf_tank_rows golf_tank_unit golf_tank_levels
    set columns [llength $golf_tank_columns]
    layout::cell_begin golf_tank
    set layout::geometry(golf_tank) [dict create]

    # Array, and its per-column met4 strips read back from the generator cell
    set array [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 \
        w $golf_tank_unit l $golf_tank_unit nx $columns ny $golf_tank_rows]
    layout::save_child $array
    set rects [layout::read_rects $array]
    lassign [layout::bounds [lsearch -all -inline -index 0 $rects metal4]] ax0 ay0 ax1 ay1
    set strips {}
    foreach rect [lsearch -all -inline -index 0 $rects metal4] {
        lassign $rect - x0 y0 x1 y1
        if {$y1 == $ay1 && $x1 - $x0 < 1.0} {lappend strips [list $x0 $x1]}
    }
    set strips [lsort -real -index 0 $strips]
    if {[llength $strips] != 2 * $columns} {
        error "golf_tank: [llength $strips] met4 strips at the top edge"
    }

    # Origin so that the array's lower left corner sits at (0, 4)
    set ox [expr {-$ax0}]
    set oy [expr {4.0 - $ay0}]
    layout::place $array capacitors $ox $oy
    set bottom [expr {$oy + $ay0}]
    set top [expr {$oy + $ay1}]
    set width [expr {$ax1 - $ax0}]

    # Each column: top-plate strip at the unit centre, then the bottom-plate strip on its right
    set top_x {}
    set bottom_x {}
    foreach {plate_top plate_bottom} $strips {
        lappend top_x [lmap x $plate_top {expr {$ox + $x}}]
        lappend bottom_x [lmap x $plate_bottom {expr {$ox + $x}}]
    }

    # vss bus under the array: bottom plates, and the dummies' top plates
    set bus_y0 0.8
    set bus_y1 2.8
    layout::paint_rect m4 0 $bus_y0 $width $bus_y1
    foreach strip $bottom_x {
        layout::paint_rect m4 [lindex $strip 0] $bus_y1 [lindex $strip 1] $bottom
    }
    foreach net $golf_tank_columns strip $top_x {
        if {$net eq "vss"} {layout::paint_rect m4 [lindex $strip 0] $bus_y1 [lindex $strip 1] $bottom}
    }

    # Substrate tap under the bus, stacked up to it
    layout::tap ptap 0 $width 1.8
    set stacks [expr {int(ceil($width / 10.0)) + 1}]
    for {set s 0} {$s < $stacks} {incr s} {
        layout::via_stack [expr {1.0 + $s * ($width - 2.0) / ($stacks - 1)}] 1.8 m4
    }
    layout::pin vss m4 0.2 $bus_y0 1.2 $bus_y1
    dict set layout::geometry(golf_tank) vss [list [expr {($bus_y0 + $bus_y1) / 2.0}] 0 $width]

    # Top-plate buses: strips run up in met4 to their level, joined there in met3
    set level_y {}
    set k 0
    foreach level $golf_tank_levels {
        lappend level_y [expr {$top + 1.5 + $k * 2.0}]
        incr k
    }
    foreach level $golf_tank_levels y $level_y {
        foreach net $level {
            set xs {}
            foreach column_net $golf_tank_columns strip $top_x {
                if {$column_net ne $net} {continue}
                lassign $strip x0 x1
                set x [expr {($x0 + $x1) / 2.0}]
                layout::paint_rect m4 $x0 $top $x1 [expr {$y + 0.4}]
                layout::paint_rect m3 [expr {$x - 0.4}] [expr {$y - 0.4}] \
                    [expr {$x + 0.4}] [expr {$y + 0.4}]
                layout::via3 $x $y
                lappend xs $x
            }
            set xs [lsort -real $xs]
            layout::wire m3 [lindex $xs 0] $y [lindex $xs end] $y 0.8
            dict set layout::geometry(golf_tank) $net [list $y [lindex $xs 0] [lindex $xs end]]
            layout::pin $net m3 [expr {[lindex $xs 0] - 0.3}] [expr {$y - 0.3}] \
                [expr {[lindex $xs 0] + 0.3}] [expr {$y + 0.3}]
        }
    }

    return [layout::cell_end golf_tank]
}
