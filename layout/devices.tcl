# GOLF layout library on the SKY130 device generators
#
# Units are um throughout, snapped to the 5 nm grid. A block is a stack of rails, device rows and
# channels (bottom to top). A row's gates face its channel and its supply terminals face its rail.
# Every other terminal is brought by a vertical met2 stub to a horizontal met3 track of its own net
# in the channel; supply terminals and gates on the supply reach the rail by met1 straps. Tracks
# and rails of one net in several places are joined by vertical met4 links.

namespace eval layout {
    variable output ""
    variable current ""
    variable generated
    variable geometry
    variable devices
    variable placed
    variable blocks
    array set generated {}
    array set blocks {}
    array set geometry {}
    array set devices {}
    array set placed {}

    # Wiring dimensions
    variable track_width 0.40
    variable track_pitch 0.80
    variable channel_margin 0.60
    variable device_gap 0.40
    variable slot_offset 0.55
    variable gate_via_offset 0.05
    variable short_gate_length 0.71
    variable rail_height 0.60
    variable rail_gap 0.50
    variable rail_stack_pitch 8.0
    variable link_pitch 0.80
    variable link_width 0.40
    variable nwell_margin 0.40
    variable exit_reach 1.50
}

proc layout::on_grid {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc layout::box_to {x0 y0 x1 y1} {
    if {$x0 > $x1} {lassign [list $x1 $x0] x0 x1}
    if {$y0 > $y1} {lassign [list $y1 $y0] y0 y1}
    box values [on_grid $x0]um [on_grid $y0]um [on_grid $x1]um [on_grid $y1]um
}

proc layout::paint_rect {layer x0 y0 x1 y1} {
    box_to $x0 $y0 $x1 $y1
    paint $layer
}

# Horizontal or vertical wire of a given width between two points on one axis
proc layout::wire {layer x0 y0 x1 y1 width} {
    set half [expr {$width / 2.0}]
    if {$y0 == $y1} {
        paint_rect $layer $x0 [expr {$y0 - $half}] $x1 [expr {$y0 + $half}]
    } elseif {$x0 == $x1} {
        paint_rect $layer [expr {$x0 - $half}] $y0 [expr {$x0 + $half}] $y1
    } else {
        error "wire $layer ($x0 $y0) ($x1 $y1) is neither horizontal nor vertical"
    }
}

# Minimum-cut box centred on a point
proc layout::cut_box {x y size} {
    set half [expr {$size / 2.0}]
    box_to [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Via1 with the kit's enclosures; "vertical" keeps met1 within a 0.26 um source or drain strip
proc layout::via1 {x y {direction horizontal}} {
    cut_box $x $y 0.26
    if {$direction eq "horizontal"} {
        sky130::via1_draw
        return
    }
    paint via1
    paint_rect m1 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    paint_rect m2 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
}

proc layout::via2 {x y} {
    cut_box $x $y 0.28
    sky130::via2_draw
}

proc layout::via3 {x y} {
    cut_box $x $y 0.32
    sky130::via3_draw
}

proc layout::mcon {x y} {
    cut_box $x $y 0.17
    sky130::mcon_draw
}

# Via stack from met1 up to met3 or met4; a via2 + via3 stack gets a 0.8 um met3 pad (met3.6)
proc layout::via_stack {x y top} {
    via1 $x $y
    via2 $x $y
    if {$top eq "m4"} {
        paint_rect m3 [expr {$x - 0.4}] [expr {$y - 0.4}] [expr {$x + 0.4}] [expr {$y + 0.4}]
        via3 $x $y
    }
}

# Substrate or n-well tap strip (diffusion, contacts, li, mcon, met1), centred on y
proc layout::tap {kind x0 x1 y {height 0.60}} {
    switch $kind {
        ptap {set diffusion psd; set contact psc}
        ntap {set diffusion nsd; set contact nsc}
        default {error "tap kind $kind"}
    }
    set half [expr {$height / 2.0}]
    paint_rect $diffusion $x0 [expr {$y - $half}] $x1 [expr {$y + $half}]
    paint_rect $contact [expr {$x0 + 0.20}] [expr {$y - 0.085}] [expr {$x1 - 0.20}] [expr {$y + 0.085}]
    paint_rect li [expr {$x0 + 0.12}] [expr {$y - 0.085}] [expr {$x1 - 0.12}] [expr {$y + 0.085}]
    paint_rect mcon [expr {$x0 + 0.30}] [expr {$y - 0.085}] [expr {$x1 - 0.30}] [expr {$y + 0.085}]
    paint_rect m1 [expr {$x0 + 0.24}] [expr {$y - 0.25}] [expr {$x1 - 0.24}] [expr {$y + 0.25}]
}

# A guard ring's side contacted along y from x0 to x1 and strapped at both ends to a rail at rail_y
proc layout::ring_to_rail {y x0 x1 rail_y} {
    for {set x $x0} {$x <= $x1} {set x [expr {$x + 2.0}]} {mcon $x $y}
    paint_rect m1 [expr {$x0 - 0.15}] [expr {$y - 0.15}] [expr {$x1 + 0.15}] [expr {$y + 0.15}]
    foreach x [list $x0 $x1] {
        paint_rect m1 [expr {$x - 0.15}] $y [expr {$x + 0.15}] $rail_y
    }
}

# Port label on metal, over a rectangle that the net already covers
proc layout::pin {net layer x0 y0 x1 y1} {
    box_to $x0 $y0 $x1 $y1
    label $net c $layer
    port make
}

# Output folder, where generator cells are saved and read back. Magic would load an old .mag of
# a block and draw over it, so the folder's layout files go first.
proc layout::setup {folder} {
    variable output
    file mkdir $folder
    set output [file normalize $folder]
    foreach file [glob -nocomplain -directory $output *.mag *.gds] {file delete $file}
    cd $output
    drc off
    snap internal
}

proc layout::cell_begin {name} {
    variable current $name
    load $name -quiet
    box values 0 0 0 0
}

# Saves the cell and its children as .mag, and the cell as GDS, in the output folder; returns
# the cell's bounding box in um
proc layout::cell_end {name} {
    variable output
    load $name -quiet
    select top cell
    set size [lmap value [box values] {expr {$value * 0.005}}]
    select clear
    writeall force
    gds write [file join $output $name.gds]
    return $size
}

# Magic's own DRC on a flattened copy of the cell, as a count and the rules broken
proc layout::drc_report {name} {
    load $name -quiet
    flatten ${name}_flat
    load ${name}_flat -quiet
    select top cell
    drc check
    drc catchup
    set count [drc listall count total]
    set rules {}
    foreach {rule boxes} [drc listall why] {lappend rules "$rule ([llength $boxes])"}
    load $name -quiet
    cellname delete ${name}_flat
    return [list $count $rules]
}

# Rectangles of a saved cell, as {layer x0 y0 x1 y1} in um
proc layout::read_rects {cellname} {
    variable output
    set file [open [file join $output $cellname.mag]]
    set layer ""
    set rects {}
    # Magic writes 10 nm units unless the header scales them (magscale 1 2: 5 nm); the generator
    # writes some cells, long-gate fets among them, without the scale
    set unit 0.01
    while {[gets $file line] >= 0} {
        if {[regexp {^magscale (\d+) (\d+)} $line -> numerator denominator]} {
            set unit [expr {0.01 * $numerator / double($denominator)}]
        } elseif {[regexp {^<< (\S+) >>} $line -> name]} {
            set layer $name
        } elseif {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x0 y0 x1 y1]} {
            lappend rects [list $layer [expr {$x0 * $unit}] [expr {$y0 * $unit}] \
                [expr {$x1 * $unit}] [expr {$y1 * $unit}]]
        }
    }
    close $file
    return $rects
}

# Joins touching rectangles into pieces and returns their bounding boxes
proc layout::merge_rects {pieces} {
    set changed 1
    while {$changed} {
        set changed 0
        set result {}
        foreach box $pieces {
            set joined 0
            for {set i 0} {$i < [llength $result]} {incr i} {
                lassign [lindex $result $i] a0 b0 a1 b1
                lassign $box x0 y0 x1 y1
                if {$a0 <= $x1 && $x0 <= $a1 && $b0 <= $y1 && $y0 <= $b1} {
                    lset result $i [list [expr {min($a0, $x0)}] [expr {min($b0, $y0)}] \
                        [expr {max($a1, $x1)}] [expr {max($b1, $y1)}]]
                    set joined 1
                    set changed 1
                    break
                }
            }
            if {!$joined} {lappend result $box}
        }
        set pieces $result
    }
    return $pieces
}

proc layout::bounds {rects} {
    set x0 1e9; set y0 1e9; set x1 -1e9; set y1 -1e9
    foreach rect $rects {
        lassign [lrange $rect end-3 end] a0 b0 a1 b1
        set x0 [expr {min($x0, $a0)}]; set y0 [expr {min($y0, $b0)}]
        set x1 [expr {max($x1, $a1)}]; set y1 [expr {max($y1, $b1)}]
    }
    return [list $x0 $y0 $x1 $y1]
}

# Makes (once) and reads a MOSFET generator cell; gate_side (up or down) is where its poly
# contacts go. Returns the cell name; layout::geometry(CELL) holds, in the cell's coordinates:
#   contacts: source and drain met1 strips {x0 y0 x1 y1}, left to right
#   fingers: gate regions {x0 y0 x1 y1}; pads: the gate contact met1 of each finger
#   outline: diffusion, poly and met1; nwell: the generator's own well, if any
proc layout::mosfet {kind w l nf gate_side} {
    variable generated
    variable geometry
    set key [list $kind $w $l $nf $gate_side]
    if {[info exists generated($key)]} {return $generated($key)}

    if {$gate_side eq "up"} {set contacts {topc 1 botc 0}} else {set contacts {topc 0 botc 1}}
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__$kind w $w l $l nf $nf m 1 guard 0 {*}$contacts]
    save_child $cell

    set rects [read_rects $cell]
    set gates {}
    set metal {}
    set outline {}
    set nwell {}
    foreach rect $rects {
        set layer [lindex $rect 0]
        set box [lrange $rect 1 4]
        switch -- $layer {
            nmos - pmos {lappend gates $box; lappend outline $box}
            metal1 - viali {lappend metal $box; lappend outline $box}
            ndiff - pdiff - ndiffc - pdiffc - poly - polycont - locali {lappend outline $box}
            nwell {lappend nwell $box}
        }
    }
    set fingers [lsort -real -index 0 [merge_rects $gates]]
    if {[llength $fingers] != $nf} {error "$cell: [llength $fingers] gate regions for nf $nf"}
    lassign [lindex $fingers 0] - gate_bottom - gate_top

    set strips {}
    set pads {}
    foreach piece [merge_rects $metal] {
        lassign $piece x0 y0 x1 y1
        if {$y1 > $gate_bottom && $y0 < $gate_top} {lappend strips $piece} else {lappend pads $piece}
    }
    set strips [lsort -real -index 0 $strips]
    if {[llength $strips] != $nf + 1} {error "$cell: [llength $strips] contact strips for nf $nf"}
    # Fingers shorter than 0.26 um alternate their gate contacts above and below
    foreach pad $pads {
        set above [expr {[lindex $pad 1] >= $gate_top}]
        if {$above != ($gate_side eq "up")} {
            error "$cell: gate contacts on both sides; draw fingers of l $l as separate devices"
        }
    }
    set finger_pads {}
    foreach finger $fingers {
        set centre [expr {([lindex $finger 0] + [lindex $finger 2]) / 2.0}]
        set found ""
        foreach pad $pads {
            if {[lindex $pad 0] < $centre && $centre < [lindex $pad 2]} {set found $pad}
        }
        if {$found eq ""} {error "$cell: no gate contact over the finger at $centre"}
        lappend finger_pads $found
    }

    set geometry($cell) [dict create kind $kind w $w l $l nf $nf gate_side $gate_side \
        contacts $strips fingers $fingers pads $finger_pads outline [bounds $outline] \
        nwell [expr {[llength $nwell] ? [bounds $nwell] : {}}]]
    set generated($key) $cell
    return $cell
}

# Saves a generator cell so that its rectangles can be read, and returns to the block being drawn
proc layout::save_child {cell} {
    variable current
    load $cell -quiet
    save $cell
    load $current -quiet
}

# Places a cell with its origin at (x, y) and names the instance; orientation 90 takes (x, y) in
# the cell to (y, -x), h to (-x, y)
proc layout::place {cell instance x y {orientation ""}} {
    box_to $x $y $x $y
    if {$orientation eq ""} {
        getcell $cell child 0 0
    } else {
        getcell $cell $orientation child 0 0
    }
    identify $instance
    select clear
}

# High poly resistor segments of one width side by side in one guard ring, from the kit's
# generator. Returns the cell name; layout::geometry(CELL) holds, in the cell's coordinates:
#   segments: x centres, left to right; ends: {y0 y1} of the upper contact met1 (the lower one
#   mirrors it); ring: the guard ring's outer li box
proc layout::resistor_array {generator length segments} {
    variable generated
    variable geometry
    set key [list $generator $length $segments]
    if {[info exists generated($key)]} {return $generated($key)}
    set cell [magic::gencell_makecell sky130::$generator l $length nx $segments m 1 guard 1]
    save_child $cell

    set rects [read_rects $cell]
    set centres {}
    foreach rect [lsearch -all -inline -index 0 $rects ppolyres] {
        lassign $rect - x0 - x1 -
        lappend centres [expr {($x0 + $x1) / 2.0}]
    }
    set centres [lsort -real -unique $centres]
    if {[llength $centres] != $segments} {error "$cell: [llength $centres] segments"}
    set upper {}
    foreach piece [merge_rects [lmap rect [lsearch -all -inline -index 0 $rects metal1] {lrange $rect 1 4}]] {
        if {[lindex $piece 1] > 0} {lappend upper $piece}
    }
    lassign [bounds $upper] - y0 - y1
    set ring [bounds [lsearch -all -inline -index 0 $rects locali]]
    set geometry($cell) [dict create segments $centres ends [list $y0 $y1] ring $ring]
    set generated($key) $cell
    return $cell
}

# MIM capacitor from the kit's generator. Returns the cell name; layout::geometry(CELL) holds
# bottom (the bottom plate's met3 box), top (the top plate's met4 box) and strip (the bottom
# plate's met4 strip beside it)
proc layout::mim {w l} {
    variable generated
    variable geometry
    set key [list mim $w $l]
    if {[info exists generated($key)]} {return $generated($key)}
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $w l $l nx 1 ny 1]
    save_child $cell

    set rects [read_rects $cell]
    set bottom [bounds [lsearch -all -inline -index 0 $rects metal3]]
    set top [bounds [lsearch -all -inline -index 0 $rects mimcapcontact]]
    set strip {}
    foreach rect [lsearch -all -inline -index 0 $rects metal4] {
        lassign $rect - x0 y0 x1 y1
        if {$x0 > [lindex $top 2]} {lappend strip [list $x0 $y0 $x1 $y1]}
    }
    set geometry($cell) [dict create bottom $bottom top $top strip [bounds $strip]]
    set generated($key) $cell
    return $cell
}

# Device table, one device an entry: {name kind w_per_finger l nf nets}, lines starting with # are
# comments. nets is {drain gate source}, or for fingers of several devices in one diffusion
# {{contact nets, left to right} {gate nets, left to right}}.
proc layout::device_table {table} {
    variable devices
    set text {}
    foreach line [split $table \n] {
        if {[string index [string trim $line] 0] ne "#"} {lappend text $line}
    }
    # An entry may run over several lines
    device_entries [join $text \n]
}

# Device table entries as a list
proc layout::device_entries {entries} {
    variable devices
    foreach entry $entries {
        lassign $entry name kind w l nf nets
        if {[llength $nets] == 3} {
            lassign $nets drain gate source
            set contacts {}
            for {set i 0} {$i <= $nf} {incr i} {
                lappend contacts [expr {$i % 2 ? $source : $drain}]
            }
            set gates [lrepeat $nf $gate]
        } elseif {[llength $nets] == 2} {
            lassign $nets contacts gates
        } else {
            error "$name: nets must be {d g s} or {contacts gates}"
        }
        if {[llength $contacts] != $nf + 1 || [llength $gates] != $nf} {
            error "$name: nf $nf needs [expr {$nf + 1}] contact nets and $nf gate nets"
        }
        set devices($name) [dict create kind $kind w $w l $l nf $nf contacts $contacts gates $gates]
    }
}

# Shared-diffusion nets from a finger pattern: pattern is a list of letters, map gives each letter
# its {drain gate source}. Neighbouring fingers share a contact, so their nets there must agree.
# Returns {{contacts} {gates}} for a device table entry.
proc layout::fingers {pattern map} {
    foreach parity {0 1} {
        set contacts {}
        set gates {}
        set good 1
        for {set i 0} {$i < [llength $pattern]} {incr i} {
            lassign [dict get $map [lindex $pattern $i]] drain gate source
            if {($i + $parity) % 2} {set left $source; set right $drain} else {set left $drain; set right $source}
            if {$i > 0 && [lindex $contacts end] ne $left} {set good 0; break}
            if {$i == 0} {lappend contacts $left}
            lappend contacts $right
            lappend gates $gate
        }
        if {$good} {return [list $contacts $gates]}
    }
    error "fingers [join $pattern {}]: neighbours disagree on a shared contact"
}

# Two devices of n fingers each on a common source, interleaved ABBA about the row's centre, with
# a dummy at each end tied to the drain next to it (a and b)
proc layout::interleave {n} {
    set pattern {}
    for {set k 0} {$k < $n / 2} {incr k} {lappend pattern A B B A}
    if {$n % 2} {
        return [list a {*}$pattern A B b]
    }
    return [list a {*}$pattern a]
}

# Two devices of n fingers each on a common supply source, in drain-sharing pairs AABBBBAA...,
# with a supply dummy (d) at each end; n must be even
proc layout::interleave_pairs {n} {
    if {$n % 2} {error "interleave_pairs: odd finger count $n"}
    set pattern {d}
    foreach letter [lrange [interleave [expr {$n / 2}]] 1 end-1] {lappend pattern $letter $letter}
    lappend pattern d
    return $pattern
}

# Wiring plan of one device in its cell's coordinates: where each gate group takes its via or strap,
# and the device's outline with those slots
proc layout::plan_device {name cell supply} {
    variable devices
    variable geometry
    variable slot_offset
    variable short_gate_length
    set device $devices($name)
    set shape $geometry($cell)
    set nf [dict get $device nf]
    set gates [dict get $device gates]
    set contact_nets [dict get $device contacts]
    set strips [dict get $shape contacts]
    set fingers [dict get $shape fingers]
    set l [dict get $device l]

    set contact_x {}
    foreach strip $strips {lappend contact_x [expr {([lindex $strip 0] + [lindex $strip 2]) / 2.0}]}
    set used {}
    set groups {}
    set first 0
    for {set i 1} {$i <= $nf} {incr i} {
        if {$i < $nf && [lindex $gates $i] eq [lindex $gates $first]} {continue}
        set last [expr {$i - 1}]
        set net [lindex $gates $first]
        set slot ""
        set mode via
        if {$net eq $supply} {
            set mode strap
            if {$first == 0} {
                set slot [expr {[lindex $contact_x 0] - $slot_offset}]
            } elseif {$last == $nf - 1} {
                set slot [expr {[lindex $contact_x end] + $slot_offset}]
            } else {
                error "$name: gate on $supply must be at an end of the device"
            }
        } elseif {$l >= $short_gate_length} {
            set middle [expr {($first + $last) / 2}]
            lassign [lindex $fingers $middle] x0 - x1 -
            set slot [expr {($x0 + $x1) / 2.0}]
        } else {
            # A supply contact inside the group, then one at a device end, then a slot outside
            for {set c [expr {$first + 1}]} {$c <= $last && $slot eq ""} {incr c} {
                if {[lindex $contact_nets $c] eq $supply && [lsearch $used $c] < 0} {
                    set slot [lindex $contact_x $c]; lappend used $c
                }
            }
            foreach c [list 0 $nf] {
                if {$slot ne ""} {break}
                if {($c == 0 && $first != 0) || ($c == $nf && $last != $nf - 1)} {continue}
                if {[lindex $contact_nets $c] eq $supply && [lsearch $used $c] < 0} {
                    set slot [lindex $contact_x $c]; lappend used $c
                }
            }
            if {$slot eq "" && $first == 0 && [lsearch $used left] < 0} {
                set slot [expr {[lindex $contact_x 0] - $slot_offset}]; lappend used left
            }
            if {$slot eq "" && $last == $nf - 1 && [lsearch $used right] < 0} {
                set slot [expr {[lindex $contact_x end] + $slot_offset}]; lappend used right
            }
            if {$slot eq ""} {error "$name: no room for the gate via of $net"}
        }
        lappend groups [dict create net $net first $first last $last slot $slot mode $mode]
        set first $i
    }

    lassign [dict get $shape outline] x0 y0 x1 y1
    foreach group $groups {
        set slot [dict get $group slot]
        set x0 [expr {min($x0, $slot - 0.18)}]
        set x1 [expr {max($x1, $slot + 0.18)}]
    }
    return [dict create groups $groups contact_x $contact_x outline [list $x0 $y0 $x1 $y1]]
}

# Draws a block as a stack, bottom to top, of:
#   {rail NET}             tap strip (ptap for the ground net, ntap in n-well otherwise), met1 and met3
#   {row NAME {DEVICES}}   devices left to right; its gates face the channel next to it; a fourth
#                          element "centre" centres the row on the block, "spread" takes DEVICES
#                          as groups and spaces them evenly over the block
#   {channel NAME}         met3 tracks: a lower half for the row below, an upper half for the row above
# exits: {NET SIDE} pairs (SIDE left or right); the net's track nearest that side runs out past the
# block's edge, for wiring at the level above.
# Returns {tracks {net {{y x0 x1} ...}} exits {net {x y}} links {net x} rails {{net y} ...}
# width W height H}
proc layout::stack {cell sequence ground power {exits {}}} {
    cell_begin $cell
    set rows [stack_rows $sequence $ground $power]
    set width 0.0
    foreach row $rows {set width [expr {max($width, [dict get $row width])}]}
    set rows [stack_align $rows $width]

    set segments [stack_stubs $rows]
    set stubs $segments
    set ends [stack_exits $segments $exits $width]
    dict for {net end} $ends {
        lassign $end key x
        dict lappend segments $key $x
    }
    set links [stack_links $sequence $segments $width]
    set segments [dict get $links segments]
    set levels [stack_pack $segments]
    set heights [stack_heights $sequence $rows $levels]

    stack_devices $rows $heights $levels
    set tracks [stack_tracks $sequence $segments $levels $heights $width $ground $stubs]
    stack_link_wires [dict get $links places] $tracks
    stack_nwell $rows $heights $width

    set exit_points [dict create]
    dict for {net end} $ends {
        lassign $end key x
        lassign $key channel half
        dict set exit_points $net [list $x [level_y $levels $heights $channel $half $net]]
    }
    set link_x [dict create]
    dict for {net entry} [dict get $links places] {dict set link_x $net [lindex $entry 0]}
    set rails {}
    for {set i 0} {$i < [llength $sequence]} {incr i} {
        set item [lindex $sequence $i]
        if {[lindex $item 0] eq "rail"} {lappend rails [list [lindex $item 1] [dict get $heights rail,$i]]}
    }
    return [dict create tracks $tracks exits $exit_points links $link_x rails $rails width $width \
        height [dict get $heights top]]
}

# Rows marked "centre" move to the middle of the block; in a row marked "spread", group k of
# G is centred at (k + 1/2) W / G
proc layout::stack_align {rows width} {
    set result {}
    foreach row $rows {
        set items [dict get $row items]
        switch -- [dict get $row align] {
            centre {
                set shift [on_grid [expr {($width - [dict get $row width]) / 2.0}]]
                set items [lmap item $items {dict set item x [on_grid [expr {[dict get $item x] + $shift}]]}]
            }
            spread {
                set count [expr {[dict get [lindex $items end] group] + 1}]
                set pitch [expr {$width / $count}]
                set shifts {}
                for {set k 0} {$k < $count} {incr k} {
                    set left ""
                    foreach item $items {
                        if {[dict get $item group] != $k} {continue}
                        if {$left eq ""} {set left [dict get $item left]}
                        set right [dict get $item right]
                    }
                    lappend shifts [on_grid [expr {($k + 0.5) * $pitch - ($left + $right) / 2.0}]]
                }
                set items [lmap item $items {
                    dict set item x [on_grid [expr {[dict get $item x] + [lindex $shifts [dict get $item group]]}]]
                }]
                for {set k 1} {$k < $count} {incr k} {
                    if {[lindex $shifts $k] < [lindex $shifts [expr {$k - 1}]]} {
                        error "row [dict get $row name]: groups too wide to spread"
                    }
                }
            }
        }
        dict set row items $items
        lappend result $row
    }
    return $result
}

# Exit ends: net -> {segment key, x past the edge}. The segment taken is the one reaching
# furthest towards the side.
proc layout::stack_exits {segments exits width} {
    variable exit_reach
    set ends [dict create]
    foreach exit $exits {
        lassign $exit net side
        set best ""
        dict for {key xs} $segments {
            if {[lindex $key 2] ne $net} {continue}
            set reach [expr {$side eq "right" ? [tcl::mathfunc::max {*}$xs] : -[tcl::mathfunc::min {*}$xs]}]
            if {$best eq "" || $reach > $best_reach} {set best $key; set best_reach $reach}
        }
        if {$best eq ""} {error "no track for the exit of $net"}
        set x [expr {$side eq "right" ? $width + $exit_reach : -$exit_reach}]
        dict set ends $net [list $best [on_grid $x]]
    }
    return $ends
}

# Cells, wiring plans and x positions of each row
proc layout::stack_rows {sequence ground power} {
    variable devices
    variable device_gap
    set rows {}
    set count [llength $sequence]
    for {set i 0} {$i < $count} {incr i} {
        set item [lindex $sequence $i]
        if {[lindex $item 0] ne "row"} {continue}
        lassign $item - row_name members align
        set below [lindex [lindex $sequence [expr {$i - 1}]] 0]
        set above [lindex [lindex $sequence [expr {$i + 1}]] 0]
        if {$below eq "rail" && $above eq "channel"} {
            set side up
        } elseif {$below eq "channel" && $above eq "rail"} {
            set side down
        } else {
            error "row $row_name needs a rail on one side and a channel on the other"
        }
        # A spread row lists groups of devices, the others devices
        if {$align eq "spread"} {set groups $members} else {set groups [list $members]}
        set names {}
        set group_of {}
        for {set g 0} {$g < [llength $groups]} {incr g} {
            foreach name [lindex $groups $g] {lappend names $name; lappend group_of $g}
        }
        set kind [dict get $devices([lindex $names 0]) kind]
        set supply [expr {[string match nfet* $kind] ? $ground : $power}]
        set x 0.0
        set items {}
        foreach name $names group $group_of {
            set device $devices($name)
            if {[dict get $device kind] ne $kind} {error "row $row_name mixes device kinds"}
            set cell [mosfet $kind [dict get $device w] [dict get $device l] [dict get $device nf] $side]
            set plan [plan_device $name $cell $supply]
            lassign [dict get $plan outline] o0 - o1 -
            set origin [on_grid [expr {$x - $o0}]]
            set x [expr {$origin + $o1 + $device_gap}]
            lappend items [dict create name $name cell $cell plan $plan x $origin group $group \
                left [expr {$origin + $o0}] right [expr {$origin + $o1}]]
        }
        lappend rows [dict create index $i side $side name $row_name supply $supply kind $kind \
            items $items width [expr {$x - $device_gap}] align $align]
    }
    return $rows
}

# Stub positions, by segment: {channel half net} -> x list. The lower half (below) of a channel
# serves the row under it, the upper half (above) the row over it.
proc layout::stack_stubs {rows} {
    variable devices
    set segments [dict create]
    foreach row $rows {
        set i [dict get $row index]
        if {[dict get $row side] eq "up"} {
            set key_base [list [expr {$i + 1}] below]
        } else {
            set key_base [list [expr {$i - 1}] above]
        }
        foreach item [dict get $row items] {
            set name [dict get $item name]
            set plan [dict get $item plan]
            set x [dict get $item x]
            foreach net [dict get $devices($name) contacts] cx [dict get $plan contact_x] {
                if {$net ne [dict get $row supply]} {
                    dict lappend segments [list {*}$key_base $net] [expr {$x + $cx}]
                }
            }
            foreach group [dict get $plan groups] {
                if {[dict get $group mode] eq "via"} {
                    dict lappend segments [list {*}$key_base [dict get $group net]] \
                        [expr {$x + [dict get $group slot]}]
                }
            }
        }
    }
    return $segments
}

# met4 links for nets on more than one segment or rail. A link is placed where the net's segments
# overlap, at least a link pitch from any other link over the same stretch of the stack; the
# segments are lengthened to reach it.
proc layout::stack_links {sequence segments width} {
    variable link_pitch
    set places [dict create]
    dict for {key xs} $segments {
        lassign $key channel half net
        dict lappend places $net [list segment $key $channel]
    }
    for {set i 0} {$i < [llength $sequence]} {incr i} {
        set item [lindex $sequence $i]
        if {[lindex $item 0] eq "rail"} {dict lappend places [lindex $item 1] [list rail $i $i]}
    }

    set taken {}
    set result [dict create]
    foreach net [lsort [dict keys $places]] {
        set list [dict get $places $net]
        if {[llength $list] < 2} {continue}
        set low -1e9; set high 1e9; set from 1e9; set to -1e9
        foreach place $list {
            lassign $place type key index
            set from [expr {min($from, $index)}]
            set to [expr {max($to, $index)}]
            if {$type eq "segment"} {
                set xs [dict get $segments $key]
                set low [expr {max($low, [tcl::mathfunc::min {*}$xs])}]
                set high [expr {min($high, [tcl::mathfunc::max {*}$xs])}]
            }
        }
        # Where every segment already reaches when low <= high, else between them
        if {$low < -1e8} {set low 1.0; set high [expr {$width - 1.0}]}
        set preferred [expr {($low + $high) / 2.0}]
        set x ""
        for {set step 0} {$step < 1000 && $x eq ""} {incr step} {
            foreach candidate [list [expr {$preferred + $step * $link_pitch / 2.0}] \
                    [expr {$preferred - $step * $link_pitch / 2.0}]] {
                if {$candidate < 0.5 || $candidate > $width - 0.5} {continue}
                set free 1
                foreach other $taken {
                    lassign $other ox ofrom oto
                    if {$ofrom <= $to && $from <= $oto && abs($ox - $candidate) < $link_pitch} {set free 0}
                }
                if {$free} {set x [on_grid $candidate]; break}
            }
        }
        if {$x eq ""} {error "no room for the met4 link of $net"}
        lappend taken [list $x $from $to]
        dict set result $net $x
        foreach place $list {
            lassign $place type key
            if {$type eq "segment"} {dict lappend segments $key $x}
        }
    }
    set places_with_x [dict create]
    dict for {net x} $result {dict set places_with_x $net [list $x [dict get $places $net]]}
    return [dict create segments $segments places $places_with_x]
}

# Left-edge packing of each channel half: segments that do not overlap share a level
proc layout::stack_pack {segments} {
    set spans {}
    dict for {key xs} $segments {
        set xs [lsort -real $xs]
        set x0 [expr {[lindex $xs 0] - 0.25}]
        set x1 [expr {[lindex $xs end] + 0.25}]
        if {$x1 - $x0 < 1.0} {set x1 [expr {$x0 + 1.0}]}
        lappend spans [list $key $x0 $x1]
    }
    set levels [dict create]
    set ends [dict create]
    foreach span [lsort -real -index 1 $spans] {
        lassign $span key x0 x1
        lassign $key channel half net
        set half_key [list $channel $half]
        if {![dict exists $ends $half_key]} {dict set ends $half_key {}}
        set level_ends [dict get $ends $half_key]
        set level -1
        for {set k 0} {$k < [llength $level_ends]} {incr k} {
            if {[lindex $level_ends $k] + 0.6 <= $x0} {set level $k; break}
        }
        if {$level < 0} {
            set level [llength $level_ends]
            lappend level_ends $x1
        } else {
            lset level_ends $level $x1
        }
        dict set ends $half_key $level_ends
        dict set levels $key [list $level $x0 $x1]
    }
    dict for {half_key level_ends} $ends {
        dict set levels count,[join $half_key ,] [llength $level_ends]
    }
    return $levels
}

# y of every rail, row reference (the diffusion edge facing the channel) and track level
proc layout::stack_heights {sequence rows levels} {
    variable geometry
    variable track_width
    variable track_pitch
    variable channel_margin
    variable rail_height
    variable rail_gap
    variable gate_via_offset
    set heights [dict create]
    set y 0.0
    for {set i 0} {$i < [llength $sequence]} {incr i} {
        set item [lindex $sequence $i]
        switch [lindex $item 0] {
            rail {
                dict set heights rail,$i [expr {$y + $rail_height / 2.0}]
                set y [expr {$y + $rail_height + $rail_gap}]
            }
            channel {
                set lower 0
                set upper 0
                if {[dict exists $levels count,$i,below]} {set lower [dict get $levels count,$i,below]}
                if {[dict exists $levels count,$i,above]} {set upper [dict get $levels count,$i,above]}
                set last [expr {max(0, $lower + $upper - 1)}]
                set first [expr {$y + $channel_margin + $track_width / 2.0}]
                for {set k 0} {$k < $lower} {incr k} {
                    dict set heights level,$i,below,$k [expr {$first + $k * $track_pitch}]
                }
                for {set k 0} {$k < $upper} {incr k} {
                    dict set heights level,$i,above,$k [expr {$first + ($last - $k) * $track_pitch}]
                }
                set y [expr {$first + $last * $track_pitch + $track_width / 2.0 + $channel_margin}]
            }
            row {
                foreach candidate $rows {if {[dict get $candidate index] == $i} {set row $candidate}}
                set below 0.0
                set above 0.0
                foreach entry [dict get $row items] {
                    set shape $geometry([dict get $entry cell])
                    lassign [lindex [dict get $shape fingers] 0] - gate_bottom - gate_top
                    lassign [dict get [dict get $entry plan] outline] - o0 - o1
                    if {[dict get $row side] eq "up"} {
                        set below [expr {max($below, $gate_top - $o0)}]
                        set above [expr {max($above, $o1 - $gate_top + $gate_via_offset + 0.18)}]
                    } else {
                        set below [expr {max($below, $gate_bottom - $o0 + $gate_via_offset + 0.18)}]
                        set above [expr {max($above, $o1 - $gate_bottom)}]
                    }
                }
                dict set heights row,$i [on_grid [expr {$y + $below}]]
                set y [expr {$y + $below + $above}]
                if {[lindex [lindex $sequence [expr {$i + 1}]] 0] eq "rail"} {
                    set y [expr {$y + $rail_gap}]
                }
            }
        }
    }
    dict set heights top $y
    return $heights
}

# Track y of a net's segment in a channel half
proc layout::level_y {levels heights channel half net} {
    set level [lindex [dict get $levels [list $channel $half $net]] 0]
    return [dict get $heights level,$channel,$half,$level]
}

# Devices, their straps to the rail and their stubs to the channel
proc layout::stack_devices {rows heights levels} {
    variable devices
    variable geometry
    variable placed
    variable gate_via_offset
    foreach row $rows {
        set i [dict get $row index]
        set side [dict get $row side]
        set supply [dict get $row supply]
        if {$side eq "up"} {
            set channel [expr {$i + 1}]; set half below; set rail [expr {$i - 1}]
        } else {
            set channel [expr {$i - 1}]; set half above; set rail [expr {$i + 1}]
        }
        set rail_y [dict get $heights rail,$rail]
        set reference [dict get $heights row,$i]
        foreach entry [dict get $row items] {
            set name [dict get $entry name]
            set cell [dict get $entry cell]
            set shape $geometry($cell)
            set plan [dict get $entry plan]
            lassign [lindex [dict get $shape fingers] 0] - gate_bottom - gate_top
            set ox [dict get $entry x]
            set oy [on_grid [expr {$reference - ($side eq "up" ? $gate_top : $gate_bottom)}]]
            place $cell $name $ox $oy
            set placed($name) [list $ox $oy $cell]

            # Sources and drains
            foreach net [dict get $devices($name) contacts] strip [dict get $shape contacts] {
                lassign $strip x0 y0 x1 y1
                set x [expr {$ox + ($x0 + $x1) / 2.0}]
                set yc [expr {$oy + ($y0 + $y1) / 2.0}]
                if {$net eq $supply} {
                    set end [expr {$side eq "up" ? $oy + $y0 : $oy + $y1}]
                    paint_rect m1 [expr {$ox + $x0}] $rail_y [expr {$ox + $x1}] $end
                } else {
                    set ty [level_y $levels $heights $channel $half $net]
                    via1 $x $yc vertical
                    wire m2 $x $yc $x $ty 0.26
                    via2 $x $ty
                }
            }

            # Gate groups: a met1 bar over their contacts, then a via and stub, or a strap to the rail
            set pads [dict get $shape pads]
            foreach group [dict get $plan groups] {
                set net [dict get $group net]
                set slot [expr {$ox + [dict get $group slot]}]
                lassign [lindex $pads [dict get $group first]] p0 q0 - q1
                lassign [lindex $pads [dict get $group last]] - - p1 -
                set p0 [expr {$ox + $p0}]; set p1 [expr {$ox + $p1}]
                set q0 [expr {$oy + $q0}]; set q1 [expr {$oy + $q1}]
                paint_rect m1 [expr {min($p0, $slot - 0.18)}] $q0 [expr {max($p1, $slot + 0.18)}] $q1
                if {[dict get $group mode] eq "strap"} {
                    set end [expr {$side eq "up" ? $q1 : $q0}]
                    paint_rect m1 [expr {$slot - 0.115}] $rail_y [expr {$slot + 0.115}] $end
                    continue
                }
                set offset [expr {$side eq "up" ? $gate_via_offset : -$gate_via_offset}]
                set vy [expr {($q0 + $q1) / 2.0 + $offset}]
                set ty [level_y $levels $heights $channel $half $net]
                via1 $slot $vy horizontal
                wire m2 $slot $vy $slot $ty 0.26
                via2 $slot $ty
            }
        }
    }
}

# Track segments and rails; returns net -> list of {y x0 x1}
proc layout::stack_tracks {sequence segments levels heights width ground stubs} {
    variable track_width
    variable rail_height
    variable rail_stack_pitch
    set tracks [dict create]
    dict for {key xs} $segments {
        lassign $key channel half net
        lassign [dict get $levels $key] level x0 x1
        set y [dict get $heights level,$channel,$half,$level]
        wire m3 $x0 $y $x1 $y $track_width
        dict lappend tracks $net [list $y $x0 $x1]

        # Stubs of one net that land close together share their met2 (links and exits have none)
        set xs [lsort -real -unique [dict get $stubs $key]]
        foreach a [lrange $xs 0 end-1] b [lrange $xs 1 end] {
            if {$b - $a < 0.45} {
                paint_rect m2 [expr {$a - 0.14}] [expr {$y - 0.19}] [expr {$b + 0.14}] [expr {$y + 0.19}]
            }
        }
    }

    for {set i 0} {$i < [llength $sequence]} {incr i} {
        set item [lindex $sequence $i]
        if {[lindex $item 0] ne "rail"} {continue}
        set net [lindex $item 1]
        set y [dict get $heights rail,$i]
        tap [expr {$net eq $ground ? "ptap" : "ntap"}] -0.3 [expr {$width + 0.3}] $y $rail_height
        wire m3 0.0 $y $width $y $rail_height
        set stacks [expr {max(2, int(ceil($width / $rail_stack_pitch)) + 1)}]
        for {set s 0} {$s < $stacks} {incr s} {
            via_stack [expr {0.3 + $s * ($width - 0.6) / ($stacks - 1)}] $y m3
        }
        dict lappend tracks $net [list $y 0.0 $width]
    }
    return $tracks
}

proc layout::stack_link_wires {places tracks} {
    variable link_width
    dict for {net entry} $places {
        lassign $entry x list
        set ys {}
        foreach track [dict get $tracks $net] {
            lassign $track y x0 x1
            if {$x0 <= $x && $x <= $x1} {lappend ys $y}
        }
        set ys [lsort -real -unique $ys]
        if {[llength $ys] < 2} {error "link of $net reaches [llength $ys] tracks"}
        wire m4 $x [expr {[lindex $ys 0] - 0.2}] $x [expr {[lindex $ys end] + 0.2}] $link_width
        foreach y $ys {via3 $x $y}
    }
}

# N-well over the pfet rows and their rails
proc layout::stack_nwell {rows heights width} {
    variable geometry
    variable placed
    variable rail_height
    variable nwell_margin
    foreach row $rows {
        if {![string match pfet* [dict get $row kind]]} {continue}
        set i [dict get $row index]
        set rail [expr {[dict get $row side] eq "up" ? $i - 1 : $i + 1}]
        set boxes {}
        foreach entry [dict get $row items] {
            lassign $placed([dict get $entry name]) ox oy cell
            set nwell [dict get $geometry($cell) nwell]
            if {$nwell eq ""} {set nwell [dict get $geometry($cell) outline]}
            lassign $nwell a0 b0 a1 b1
            lappend boxes [list [expr {$ox + $a0}] [expr {$oy + $b0}] [expr {$ox + $a1}] [expr {$oy + $b1}]]
        }
        lassign [bounds $boxes] x0 y0 x1 y1
        set ry [dict get $heights rail,$rail]
        set y0 [expr {min($y0, $ry - $rail_height / 2.0) - $nwell_margin}]
        set y1 [expr {max($y1, $ry + $rail_height / 2.0) + $nwell_margin}]
        set x0 [expr {min($x0, -0.3) - $nwell_margin}]
        set x1 [expr {max($x1, $width + 0.3) + $nwell_margin}]
        paint_rect nwell $x0 $y0 $x1 $y1
    }
}

# Port label at the end of an exit track
proc layout::port_on_exit {exits net} {
    lassign [dict get $exits $net] x y
    pin $net m3 [expr {$x - 0.2}] [expr {$y - 0.15}] [expr {$x + 0.2}] [expr {$y + 0.15}]
}

# Port label on a net's first track or rail, at its left end
proc layout::port_on_track {tracks net} {
    if {![dict exists $tracks $net]} {error "no track or rail for port $net"}
    lassign [lindex [dict get $tracks $net] 0] y x0 x1
    pin $net m3 $x0 [expr {$y - 0.15}] [expr {$x0 + 0.6}] [expr {$y + 0.15}]
}

# Ports on their exits or tracks, the block's record for the core, and the cell written
proc layout::finish_block {name block ports} {
    variable blocks
    set tracks [dict get $block tracks]
    set exits [dict get $block exits]
    foreach net $ports {
        if {[dict exists $exits $net]} {
            port_on_exit $exits $net
        } else {
            port_on_track $tracks $net
        }
    }
    set blocks($name) [dict create width [dict get $block width] \
        height [dict get $block height] exits $exits rails [dict get $block rails]]
    return [cell_end $name]
}
