# GOLF gyrator core layout, run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/golf_core.tcl

set root [file normalize [file join [file dirname [info script]] ..]]

# Without the kit's technology Magic draws nothing and still exits 0.
if {[catch {tech name} technology] || $technology ne "sky130A"} {
    puts stderr "golf_core.tcl: the sky130A technology is not loaded (is PDK_ROOT set?)"
    exit 1
}
source [file join $root layout devices.tcl]
source [file join $root layout golf_tank.tcl]
source [file join $root layout golf_negr.tcl]
source [file join $root layout golf_cmfb.tcl]
source [file join $root layout golf_ota.tcl]

layout::setup [file join $root build layout]

# Blocks of the core as in cells/golf_core.spice: instance, cell, column, row from the tank up, nets
# in the cell's port order. The right column is the left one mirrored.
set golf_core_blocks {
    {XNR2  golf_negr left  0 {vdd vss n1p n1n inr2 qcode0 qcode1 qcode2 qcode3 qcode4}}
    {XOTA2 golf_ota  left  1 {vdd vss n2p n2n n1n n1p gl1 ib_ota2 ntail2 icm1 inr2 vcm
                              fcode0 fcode1 fcode2 fcode3 fcode4 fcode5 fcode6 fcode7}}
    {XCM1  golf_cmfb left  2 {vdd vss n1p n1n vcm gl1 icm1}}
    {XNR1  golf_negr right 0 {vdd vss n2p n2n inr1 qcode0 qcode1 qcode2 qcode3 qcode4}}
    {XOTA1 golf_ota  right 1 {vdd vss n1p n1n n2p n2n gl2 ib_ota1 ntail1 icm2 inr1 vcm
                              fcode0 fcode1 fcode2 fcode3 fcode4 fcode5 fcode6 fcode7}}
    {XCM2  golf_cmfb right 2 {vdd vss n2p n2n vcm gl2 icm2}}
}

# Node buses in the centre corridor, left half from the centre outwards; the right half mirrors
# it, which puts n2n, n2p, n1n and n1p there
set golf_core_nodes {n1p n1n n2p n2n}
set golf_core_mirror {n1p n2n n1n n2p n2p n1n n2n n1p}

# Outer corridor buses from the blocks outwards, as {left right}
set golf_core_outer {
    {gl1 gl2} {inr2 inr1} {icm1 icm2} {ib_ota2 ib_ota1} {vcm vcm}
    {qcode0 qcode0} {qcode1 qcode1} {qcode2 qcode2} {qcode3 qcode3} {qcode4 qcode4}
    {fcode0 fcode0} {fcode1 fcode1} {fcode2 fcode2} {fcode3 fcode3} {fcode4 fcode4} {fcode5 fcode5}
    {fcode6 fcode6} {fcode7 fcode7}
}

set golf_core_ports {vdd vss n1p n1n gl1 vcm ib_ota1 ib_ota2 fcode0 fcode1 fcode2 fcode3 fcode4 fcode5
    fcode6 fcode7 qcode0 qcode1 qcode2 qcode3 qcode4}

# Corridor and bus dimensions
set golf_core_corridor 9.0
set golf_core_bus_pitch 1.5
set golf_core_bus_width 0.6
set golf_core_power_width 2.0
set golf_core_row_gap 4.0

# Blocks, each its own cell
proc draw_blocks {} {
    foreach block {golf_tank golf_negr golf_cmfb golf_ota} {
        set box [draw_$block]
        lassign $box x0 y0 x1 y1
        dict set layout::blocks($block) box $box
        lassign [layout::drc_report $block] count rules
        puts "layout: $block [format {%.2f x %.2f um} [expr {$x1 - $x0}] [expr {$y1 - $y0}]],\
            Magic DRC $count $rules"
    }
}

# A via3 with a bus's width of met4 and a track's of met3 around it
proc core_via3 {x y} {
    layout::via3 $x $y
    layout::paint_rect m3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    layout::paint_rect m4 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
}

proc draw_golf_core {} {
    global golf_core_blocks golf_core_nodes golf_core_mirror golf_core_outer golf_core_ports
    global golf_core_corridor golf_core_bus_pitch golf_core_bus_width golf_core_power_width
    global golf_core_row_gap
    layout::cell_begin golf_core

    # Tank at the origin, its centre line the core's
    layout::place golf_tank XTANK 0 0
    lassign [dict get $layout::blocks(golf_tank) box] - - tank_width tank_top
    set bars $layout::geometry(golf_tank)
    set centre [expr {$tank_width / 2.0}]

    # Node buses: x of each {net side}; joins of the two halves above the tank
    set bus_x [dict create]
    set k 0
    foreach net $golf_core_nodes {
        incr k
        dict set bus_x [list $net left] [layout::on_grid [expr {$centre - $k * $golf_core_bus_pitch}]]
        dict set bus_x [list [dict get $golf_core_mirror $net] right] \
            [layout::on_grid [expr {$centre + $k * $golf_core_bus_pitch}]]
    }
    set bus_y [dict create]
    set y [expr {$tank_top + 1.5}]
    foreach net $golf_core_nodes {
        set xl [dict get $bus_x [list $net left]]
        set xr [dict get $bus_x [list $net right]]
        layout::wire m3 $xl $y $xr $y 0.4
        foreach side {left right} x [list $xl $xr] {
            core_via3 $x $y
            dict lappend bus_y [list $net $side] $y
        }
        set y [expr {$y + 1.2}]
    }

    # Tank top-plate bars run on to the bus of their half
    dict for {net bar} $bars {
        if {$net eq "vss"} {continue}
        lassign $bar y x0 x1
        set side [expr {$x1 < $centre ? "left" : "right"}]
        set x [dict get $bus_x [list $net $side]]
        layout::wire m3 [expr {$side eq "left" ? $x1 : $x0}] $y $x $y 0.8
        core_via3 $x $y
        dict lappend bus_y [list $net $side] $y
    }

    # Rows of blocks
    set row_y [dict create]
    set y [expr {$tank_top + 1.5 + 1.2 * [llength $golf_core_nodes] + $golf_core_row_gap}]
    foreach row [lsort -integer -unique [lmap entry $golf_core_blocks {lindex $entry 3}]] {
        set height 0.0
        set bottom 0.0
        foreach entry $golf_core_blocks {
            lassign $entry - cell - index
            if {$index != $row} {continue}
            lassign [dict get $layout::blocks($cell) box] - y0 - y1
            set height [expr {max($height, $y1)}]
            set bottom [expr {min($bottom, $y0)}]
        }
        set y [expr {$y - $bottom}]
        dict set row_y $row [layout::on_grid $y]
        set y [expr {$y + $height + $golf_core_row_gap}]
    }
    set columns_top $y

    # Place the blocks; exits to the node buses now, the others collected for the outer buses
    set outer_stubs [dict create]
    set rails {}
    foreach entry $golf_core_blocks {
        lassign $entry instance cell side row nets
        set info $layout::blocks($cell)
        set width [dict get $info width]
        set by [dict get $row_y $row]
        if {$side eq "left"} {
            set bx [layout::on_grid [expr {$centre - $golf_core_corridor - $width}]]
            layout::place $cell $instance $bx $by
            set sign 1
        } else {
            set bx [layout::on_grid [expr {$centre + $golf_core_corridor + $width}]]
            layout::place $cell $instance $bx $by h
            set sign -1
        }
        set ports [set ::${cell}_ports]
        foreach port $ports net $nets {
            if {![dict exists [dict get $info exits] $port]} {continue}
            lassign [dict get [dict get $info exits] $port] ex ey
            set x [expr {$bx + $sign * $ex}]
            set y [expr {$by + $ey}]
            if {[lsearch $golf_core_nodes $net] >= 0} {
                set target [dict get $bus_x [list $net $side]]
                layout::wire m3 $x $y $target $y 0.4
                core_via3 $target $y
                dict lappend bus_y [list $net $side] $y
            } elseif {[lsearch -index 0 $golf_core_outer $net] >= 0 || [lsearch -index 1 $golf_core_outer $net] >= 0} {
                dict lappend outer_stubs [list $net $side] [list $x $y]
            }
        }
        foreach rail [dict get $info rails] {
            lassign $rail net ry
            lappend rails [list $net $side [expr {$by + $ry}] $bx]
        }
    }

    # Node buses
    dict for {key ys} $bus_y {
        set x [dict get $bus_x $key]
        layout::wire m4 $x [expr {[tcl::mathfunc::min {*}$ys] - 0.3}] \
            $x [expr {[tcl::mathfunc::max {*}$ys] + 0.3}] $golf_core_bus_width
    }

    # Outer buses: x of the innermost one clears every exit of its side
    set inner $centre
    dict for {key stubs} $outer_stubs {
        if {[lindex $key 1] ne "left"} {continue}
        foreach stub $stubs {set inner [expr {min($inner, [lindex $stub 0])}]}
    }
    set inner [expr {$inner - 1.5}]
    set outer_x [dict create]
    set k 0
    foreach pair $golf_core_outer {
        set x [layout::on_grid [expr {$inner - $k * $golf_core_bus_pitch}]]
        dict set outer_x [list [lindex $pair 0] left] $x
        dict set outer_x [list [lindex $pair 1] right] [layout::on_grid [expr {$tank_width - $x}]]
        incr k
    }
    set vdd_x [layout::on_grid [expr {$inner - ($k - 1) * $golf_core_bus_pitch - 2.5}]]
    set vss_x [layout::on_grid [expr {$vdd_x - $golf_core_power_width - 1.5}]]
    foreach side {left right} sign {1 -1} {
        set offset [expr {$side eq "left" ? 0.0 : $tank_width}]
        dict set outer_x [list vdd $side] [expr {$offset + $sign * $vdd_x}]
        dict set outer_x [list vss $side] [expr {$offset + $sign * $vss_x}]
    }

    # Stubs to the outer buses
    set outer_y [dict create]
    dict for {key stubs} $outer_stubs {
        set target [dict get $outer_x $key]
        foreach stub $stubs {
            lassign $stub x y
            layout::wire m3 $x $y $target $y 0.4
            core_via3 $target $y
            dict lappend outer_y $key $y
        }
    }

    # Nets of both sides cross above the blocks
    set y [expr {$columns_top + 1.0}]
    set lines [dict create]
    foreach pair $golf_core_outer {
        lassign $pair left right
        if {$left ne $right} {continue}
        set xl [dict get $outer_x [list $left left]]
        set xr [dict get $outer_x [list $left right]]
        layout::wire m3 $xl $y $xr $y 0.4
        foreach side {left right} x [list $xl $xr] {
            core_via3 $x $y
            dict lappend outer_y [list $left $side] $y
        }
        dict set lines $left [list $y $xl $xr]
        set y [expr {$y + 1.0}]
    }
    set core_top $y
    set top_edge $y

    # Single-ended nets run up to the top edge for their port
    foreach pair $golf_core_outer {
        lassign $pair left right
        if {$left eq $right} {continue}
        foreach net $pair side {left right} {dict lappend outer_y [list $net $side] $core_top}
    }
    dict for {key ys} $outer_y {
        set x [dict get $outer_x $key]
        layout::wire m4 $x [expr {[tcl::mathfunc::min {*}$ys] - 0.3}] \
            $x [expr {[tcl::mathfunc::max {*}$ys] + 0.3}] $golf_core_bus_width
    }

    # Supply buses: block rails run out to them; vss goes down to the tank's bus
    set supply_y [dict create]
    foreach rail $rails {
        lassign $rail net side y bx
        set x [dict get $outer_x [list $net $side]]
        layout::wire m3 $bx $y $x $y 0.6
        layout::via3 $x $y
        dict lappend supply_y [list $net $side] $y
    }
    lassign [dict get $bars vss] tank_vss_y
    foreach side {left right} {
        set x [dict get $outer_x [list vss $side]]
        set edge [expr {$side eq "left" ? 0.5 : $tank_width - 0.5}]
        layout::paint_rect m4 $x [expr {$tank_vss_y - 1.0}] $edge [expr {$tank_vss_y + 1.0}]
        dict lappend supply_y [list vss $side] $tank_vss_y
    }
    # The two halves' supplies join across the top
    foreach net {vdd vss} {
        set y [expr {$core_top + 1.0}]
        set xl [dict get $outer_x [list $net left]]
        set xr [dict get $outer_x [list $net right]]
        layout::wire m3 [expr {min($xl, $xr) - 1.0}] $y [expr {max($xl, $xr) + 1.0}] $y 1.0
        foreach side {left right} x [list $xl $xr] {
            foreach dx {-0.5 0.5} {layout::via3 [expr {$x + $dx}] $y}
            dict lappend supply_y [list $net $side] $y
        }
        set core_top [expr {$core_top + 2.0}]
    }
    dict for {key ys} $supply_y {
        set x [dict get $outer_x $key]
        set top [expr {[tcl::mathfunc::max {*}$ys] + 1.0}]
        layout::wire m4 $x [expr {[tcl::mathfunc::min {*}$ys] - 1.0}] $x $top $golf_core_power_width
        set supply_top($key) $top
    }

    # Ports on metal at the top edge, or on the node buses
    foreach net $golf_core_ports {
        if {[dict exists $lines $net]} {
            lassign [dict get $lines $net] y xl
            layout::pin $net m3 [expr {$xl - 0.2}] [expr {$y - 0.2}] [expr {$xl + 0.2}] [expr {$y + 0.2}]
        } elseif {[dict exists $bus_y [list $net left]]} {
            set x [dict get $bus_x [list $net left]]
            set y [tcl::mathfunc::max {*}[dict get $bus_y [list $net left]]]
            layout::pin $net m4 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
        } else {
            set side [expr {[dict exists $outer_x [list $net left]] ? "left" : "right"}]
            set x [dict get $outer_x [list $net $side]]
            if {$net eq "vdd" || $net eq "vss"} {
                set top $supply_top([list $net $side])
                layout::pin $net m4 [expr {$x - 1.0}] [expr {$top - 0.6}] [expr {$x + 1.0}] $top
            } else {
                layout::pin $net m4 [expr {$x - 0.3}] [expr {$top_edge - 0.6}] [expr {$x + 0.3}] $top_edge
            }
        }
    }
    return [layout::cell_end golf_core]
}

# Magic keeps running after a script error, so a failure ends the process here
if {[catch {
    draw_blocks
    lassign [draw_golf_core] x0 y0 x1 y1
    lassign [layout::drc_report golf_core] count rules
    puts "layout: golf_core [format {%.2f x %.2f um} [expr {$x1 - $x0}] [expr {$y1 - $y0}]],\
        Magic DRC $count $rules"
}]} {
    puts stderr $::errorInfo
    exit 1
}
quit -noprompt
