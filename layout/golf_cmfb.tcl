# golf_cmfb: common-mode feedback of one resonator node

# name, kind, w per finger, l, nf, nets ({d g s}, or {{contacts} {gates}} for shared diffusions)
set golf_cmfb_devices {
    # reference, fold and tail sources on one diffusion
    {XPT+XPB+XPF  pfet_01v8 1    2    5   {{tbias vdd ib vdd fold vdd} {ib ib ib ib ib}}}

    # fold cascode, gate-line diode and its cascode, the follower's source
    {XPC          pfet_01v8 1    1    1   {fdio vss fold}}
    {XPG          pfet_01v8 3    2    1   {dk gl vdd}}
    {XPK          pfet_01v8 5    0.5  2   {gl vss dk}}
    {XPJ          pfet_01v8 0.42 12   1   {gk ib vdd}}

    # tail mirror
    {XNB+XNT      nfet_01v8 1    2    3   {{tbias vss tail vss} {tbias tbias tbias}}}

    # error pair in ABBA, two fingers a side, a dummy at each end with all its terminals on one net
    {XN1+XN2      nfet_01v8 0.5  7    6   {{fold fold tail vdd tail fold fold} {fold mid vcm vcm mid fold}}}

    # fold diode and the gate-line sinks
    {XNF+XNG      nfet_01v8 0.5  1    8   {{fx vss gl vss gl vss gl vss gl}
                                          {fdio fdio fdio fdio fdio fdio fdio fdio}}}

    # fold diode's drain held at the gate line: its cascode, the floor under it, the follower
    {XNK          nfet_01v8 0.5  0.5  1   {fdio gk fx}}
    {XNC          nfet_01v8 4    0.5  1   {fdio fdio fx}}
    {XNJ          nfet_01v8 0.42 6    1   {gk gk gl}}
}

# Rails, rows and channels from the bottom
set golf_cmfb_stack {
    {rail vdd}
    {row sources {XPT+XPB+XPF XPC XPG XPK XPJ}}
    {channel signals}
    {row sinks {XNB+XNT XN1+XN2 XNK XNC XNF+XNG XNJ}}
    {rail vss}
}

# Sense resistors XRP and XRN: each is this many equal segments in series, the p chain in the
# lower rows of one array and the n chain mirrored above it, mid between
set golf_cmfb_sense_length 89.6
set golf_cmfb_segments 4

# Bypass capacitors, top plate on the sensed node
set golf_cmfb_cap 7

set golf_cmfb_exits {{mid right} {vcm left} {gl left} {ib left}}
set golf_cmfb_ports {vdd vss senp senn vcm gl ib}

proc draw_golf_cmfb {} {
    global golf_cmfb_devices golf_cmfb_stack golf_cmfb_exits golf_cmfb_ports
    global golf_cmfb_sense_length golf_cmfb_segments golf_cmfb_cap
    layout::device_table $golf_cmfb_devices
    set block [layout::stack golf_cmfb $golf_cmfb_stack vss vdd $golf_cmfb_exits]
    set width [dict get $block width]
    set height [dict get $block height]
    set exits [dict get $block exits]
    foreach rail [dict get $block rails] {
        lassign $rail net y
        if {$net eq "vss"} {set rail_y $y}
    }

    # Generator cells
    set segment [layout::on_grid [expr {$golf_cmfb_sense_length / $golf_cmfb_segments}]]
    if {abs($segment * $golf_cmfb_segments - $golf_cmfb_sense_length) > 1e-6} {
        error "golf_cmfb: $golf_cmfb_segments segments of $golf_cmfb_sense_length um are off the grid"
    }
    set resistors [layout::resistor_array sky130_fd_pr__res_high_po_0p35 \
        $segment [expr {2 * $golf_cmfb_segments}]]
    set shape $layout::geometry($resistors)
    lassign [dict get $shape ends] e0 e1
    lassign [dict get $shape ring] rx0 ry0 rx1 ry1
    set cap [layout::mim $golf_cmfb_cap $golf_cmfb_cap]
    set plates $layout::geometry($cap)
    lassign [dict get $plates bottom] bx0 by0 bx1 by1
    lassign [dict get $plates top] tx0 ty0 tx1 ty1
    lassign [dict get $plates strip] sx0 - sx1 -

    # Terminal via stacks at the right edge, the resistor array left of them (segments turned to
    # run along x, terminals at the right end), the capacitors left of the array, mirrored so that
    # their top plates face it
    set via_x [expr {$width - 0.6}]
    set half_pitch [expr {$by1 + 0.7}]
    set centre_y [layout::on_grid [expr {$height + 1.5 + $half_pitch - $by0}]]
    set array_x [layout::on_grid [expr {$via_x - 1.0 - $ry1}]]
    set cap_x [layout::on_grid [expr {$array_x + $ry0 - 1.0 + $bx0}]]
    set cap_p_y [expr {$centre_y - $half_pitch}]
    set cap_n_y [expr {$centre_y + $half_pitch}]
    layout::place $cap XCP $cap_x $cap_p_y h
    layout::place $cap XCN $cap_x $cap_n_y h
    layout::place $resistors XRP+XRN $array_x $centre_y 90
    set rows [lsort -real [lmap x [dict get $shape segments] {expr {$centre_y - $x}}]]
    set right0 [expr {$array_x + $e0}]
    set right1 [expr {$array_x + $e1}]
    set left0 [expr {$array_x - $e1}]
    set left1 [expr {$array_x - $e0}]

    # Series links, p chain in rows 0 to n-1 and the n chain mirrored above it; n must be even
    set n $golf_cmfb_segments
    if {$n % 2} {error "golf_cmfb: an odd segment count puts mid at the far end"}
    for {set r 0} {$r < 2 * $n - 1} {incr r} {
        set k [expr {$r < $n ? $r : 2 * $n - 2 - $r}]
        set side [expr {$r == $n - 1 || $k % 2 ? "right" : "left"}]
        set a [lindex $rows $r]
        set b [lindex $rows [expr {$r + 1}]]
        if {$side eq "right"} {set x0 $right0; set x1 $right1} else {set x0 $left0; set x1 $left1}
        layout::paint_rect m1 $x0 [expr {$a - 0.125}] $x1 [expr {$b + 0.125}]
    }

    # Terminals: senp, mid and senn brought out past the ring
    foreach net {senp mid senn} y [list [lindex $rows 0] $centre_y [lindex $rows end]] {
        layout::paint_rect m1 $right0 [expr {$y - 0.15}] [expr {$via_x + 0.2}] [expr {$y + 0.15}]
        layout::via_stack $via_x $y m4
    }

    # senp and senn over the array to the top plates, and out at the right edge
    set exit_x [expr {$width + $layout::exit_reach}]
    foreach net {senp senn} y [list [lindex $rows 0] [lindex $rows end]] {
        layout::wire m4 [expr {$via_x + 0.4}] $y [expr {$cap_x - $tx0 - 0.5}] $y 0.6
        layout::wire m3 [expr {$via_x - 0.4}] $y [expr {$exit_x + 0.25}] $y 0.4
        dict set exits $net [list $exit_x $y]
    }

    # mid: between the top plates to the bottom-plate strips, and up from the stack's exit
    layout::wire m4 [expr {$via_x + 0.4}] $centre_y [expr {$cap_x - $sx1}] $centre_y 0.4
    layout::paint_rect m4 [expr {$cap_x - $sx1}] [expr {$centre_y - 1.0}] \
        [expr {$cap_x - $sx0}] [expr {$centre_y + 1.0}]
    lassign [dict get $exits mid] mid_x mid_y
    set riser_x [expr {$width + 0.5}]
    layout::via3 $riser_x $mid_y
    layout::paint_rect m3 [expr {$riser_x - 0.4}] [expr {$mid_y - 0.4}] \
        [expr {$riser_x + 0.4}] [expr {$mid_y + 0.4}]
    layout::wire m4 $riser_x [expr {$mid_y - 0.2}] $riser_x [expr {$centre_y + 0.2}] 0.4
    layout::wire m4 $via_x $centre_y $riser_x $centre_y 0.4

    # Guard ring to the vss rail
    layout::ring_to_rail [expr {$centre_y - $rx1 + 0.085}] \
        [expr {$array_x + $ry0 + 1.0}] [expr {$array_x + $ry1 - 1.0}] $rail_y

    dict set block exits $exits
    return [layout::finish_block golf_cmfb $block $golf_cmfb_ports]
}
