# golf_ota: gyrator OTA, NMOS pair switched in width on a trimmed tail, PMOS current-source loads

# name, kind, w per finger, l, nf, nets ({d g s}, or {{contacts} {gates}} for shared diffusions)
set golf_ota_devices {
    # code buffers
    {XIb0  nfet_01v8 0.42 0.15 1 {f0b fcode0 vss}}
    {XIt0  pfet_01v8 0.84 0.15 1 {f0b fcode0 vdd}}
    {XJb0  nfet_01v8 0.42 0.15 1 {f0 f0b vss}}
    {XJt0  pfet_01v8 0.84 0.15 1 {f0 f0b vdd}}
    {XIb1  nfet_01v8 0.42 0.15 1 {f1b fcode1 vss}}
    {XIt1  pfet_01v8 0.84 0.15 1 {f1b fcode1 vdd}}
    {XJb1  nfet_01v8 0.42 0.15 1 {f1 f1b vss}}
    {XJt1  pfet_01v8 0.84 0.15 1 {f1 f1b vdd}}
    {XIb2  nfet_01v8 0.42 0.15 1 {f2b fcode2 vss}}
    {XIt2  pfet_01v8 0.84 0.15 1 {f2b fcode2 vdd}}
    {XJb2  nfet_01v8 0.42 0.15 1 {f2 f2b vss}}
    {XJt2  pfet_01v8 0.84 0.15 1 {f2 f2b vdd}}
    {XIb3  nfet_01v8 0.42 0.15 1 {f3b fcode3 vss}}
    {XIt3  pfet_01v8 0.84 0.15 1 {f3b fcode3 vdd}}
    {XJb3  nfet_01v8 0.42 0.15 1 {f3 f3b vss}}
    {XJt3  pfet_01v8 0.84 0.15 1 {f3 f3b vdd}}
    {XIb4  nfet_01v8 0.42 0.15 1 {f4b fcode4 vss}}
    {XIt4  pfet_01v8 0.84 0.15 1 {f4b fcode4 vdd}}
    {XJb4  nfet_01v8 0.42 0.15 1 {f4 f4b vss}}
    {XJt4  pfet_01v8 0.84 0.15 1 {f4 f4b vdd}}
    {XIb5  nfet_01v8 0.42 0.15 1 {f5b fcode5 vss}}
    {XIt5  pfet_01v8 0.84 0.15 1 {f5b fcode5 vdd}}
    {XJb5  nfet_01v8 0.42 0.15 1 {f5 f5b vss}}
    {XJt5  pfet_01v8 0.84 0.15 1 {f5 f5b vdd}}
    {XIb6  nfet_01v8 0.42 0.15 1 {f6b fcode6 vss}}
    {XIt6  pfet_01v8 0.84 0.15 1 {f6b fcode6 vdd}}
    {XJb6  nfet_01v8 0.42 0.15 1 {f6 f6b vss}}
    {XJt6  pfet_01v8 0.84 0.15 1 {f6 f6b vdd}}
    {XIb7  nfet_01v8 0.42 0.15 1 {f7b fcode7 vss}}
    {XIt7  pfet_01v8 0.84 0.15 1 {f7b fcode7 vdd}}
    {XJb7  nfet_01v8 0.42 0.15 1 {f7 f7b vss}}
    {XJt7  pfet_01v8 0.84 0.15 1 {f7 f7b vdd}}

    # level decode: t1 = nand of the complements, t3 = their nor
    {XNt1a nfet_01v8 0.42 0.15 1 {t1 f6b nt1}}
    {XNt1b nfet_01v8 0.42 0.15 1 {nt1 f7b vss}}
    {XPt1a pfet_01v8 0.84 0.15 1 {t1 f6b vdd}}
    {XPt1b pfet_01v8 0.84 0.15 1 {t1 f7b vdd}}
    {XNt3a nfet_01v8 0.42 0.15 1 {t3 f6b vss}}
    {XNt3b nfet_01v8 0.42 0.15 1 {t3 f7b vss}}
    {XPt3a pfet_01v8 0.84 0.15 1 {pt3 f6b vdd}}
    {XPt3b pfet_01v8 0.84 0.15 1 {t3 f7b pt3}}

    # reference diode
    {XPref pfet_01v8 0.84 1    56 {ib ib vdd}}

    # fine leg gates
    {XSf0  nfet_01v8 0.42 0.15 1 {ib f0 pg0}}
    {XUf0  pfet_01v8 0.42 0.15 1 {pg0 f0 vdd}}
    {XSf1  nfet_01v8 0.42 0.15 1 {ib f1 pg1}}
    {XUf1  pfet_01v8 0.42 0.15 1 {pg1 f1 vdd}}
    {XSf2  nfet_01v8 0.42 0.15 1 {ib f2 pg2}}
    {XUf2  pfet_01v8 0.42 0.15 1 {pg2 f2 vdd}}
    {XSf3  nfet_01v8 0.42 0.15 1 {ib f3 pg3}}
    {XUf3  pfet_01v8 0.42 0.15 1 {pg3 f3 vdd}}
    {XSf4  nfet_01v8 0.42 0.15 1 {ib f4 pg4}}
    {XUf4  pfet_01v8 0.42 0.15 1 {pg4 f4 vdd}}
    {XSf5  nfet_01v8 0.42 0.15 1 {ib f5 pg5}}
    {XUf5  pfet_01v8 0.42 0.15 1 {pg5 f5 vdd}}

    # the diode's replica of the pair's common source, and its segment switches
    {XDC0  nfet_01v8 1.125 20 1 {ntail vcm dx}}
    {XDC1  nfet_01v8 0.875 20 1 {ntail vcm dc1}}
    {XDC2  nfet_01v8 0.5  20   1 {ntail vcm dc2}}
    {XDC3  nfet_01v8 1.375 20 1 {ntail vcm dc3}}
    {XDS1  nfet_01v8 0.42 0.15 1 {dc1 t1 dx}}
    {XDS2  nfet_01v8 0.42 0.15 1 {dc2 f7 dx}}
    {XDS3  nfet_01v8 0.42 0.15 1 {dc3 t3 dx}}

    # cascodes of the tail-finger copies
    {XCC   nfet_01v8 3    2    1 {icm ncg cmx}}
    {XCK   nfet_01v8 3    2    1 {inr ncg cmn}}

    # segment switches, as parallel 2 um fingers
    {XW1a  nfet_01v8 2    0.15 1 {s1 t1 st}}
    {XW1b  nfet_01v8 2    0.15 1 {s1 t1 st}}
    {XW2a  nfet_01v8 2    0.15 1 {s2 f7 st}}
    {XW3a  nfet_01v8 2    0.15 1 {s3 t3 st}}
    {XW3b  nfet_01v8 2    0.15 1 {s3 t3 st}}
    {XW3c  nfet_01v8 2    0.15 1 {s3 t3 st}}
}

# Pair segments, each in its own row about the block's centre line:
# name, w per finger, l, fingers a side, common source
set golf_ota_pair {
    {XA0+XB0  0.525 6 9 st}
    {XA1+XB1  0.525 6 7 s1}
    {XA2+XB2  0.525 6 3 s2}
    {XA3+XB3  0.525 6 11 s3}
}

# Tail diffusion: tail fingers with the diode's in their middle, the copy for the CMFB bias at
# one end and the copy for the negative conductance at the other (copy: fingers of each)
set golf_ota_tail {w 3 l 2 tail 56 diode 2 copy 1}

# Loads, interleaved in drain-sharing pairs
set golf_ota_loads {w 3 l 2 fingers 8}

# Fine DAC in one diffusion: legs (pg0 to pg5) about the middle, main fingers between
set golf_ota_dac {w 0.84 l 1 main 88 legs {1 2 4 8 16 32}}

# Copies' cascode bias: the diode's current through res_high_po_0p35 from ncg to ntail, in equal
# segments in series below the block
set golf_ota_bias_length 75
set golf_ota_bias_segments 2

# Rails, rows and channels from the bottom
set golf_ota_stack {
    {rail vss}
    {row tail {XCC XT+XDt+XCM+XCN XCK}}
    {channel tail}
    {row pair0 {XA0+XB0} centre}
    {rail vss}
    {row pair1 {XA1+XB1} centre}
    {channel pair}
    {row pair2 {XA2+XB2} centre}
    {rail vss}
    {row pair3 {XA3+XB3} centre}
    {channel replica}
    {row replica {XDC0 XDC1 XDC2 XDC3 XDS1 XDS2 XDS3}}
    {rail vss}
    {row switches {
        {XIb0 XJb0 XSf0} {XIb1 XJb1 XSf1} {XIb2 XJb2 XSf2} {XIb3 XJb3 XSf3} {XIb4 XJb4 XSf4}
        {XIb5 XJb5 XSf5} {XIb6 XJb6 XNt1a XNt1b XW1a XW1b} {XIb7 XJb7 XNt3a XNt3b XW2a XW3a XW3b XW3c}} spread}
    {channel codes}
    {row buffers {
        {XIt0 XJt0 XUf0} {XIt1 XJt1 XUf1} {XIt2 XJt2 XUf2} {XIt3 XJt3 XUf3} {XIt4 XJt4 XUf4}
        {XIt5 XJt5 XUf5} {XIt6 XJt6 XPt1a XPt1b} {XIt7 XJt7 XPt3a XPt3b}} spread}
    {rail vdd}
    {row dac {XPmain+XPf}}
    {channel bias}
    {row reference {XPref XLp+XLn}}
    {rail vdd}
}

set golf_ota_exits {
    {inp right} {inn right} {outp right} {outn right}
    {gl left} {ib left} {icm left} {inr left} {vcm left} {ncg left} {ntail left}
    {fcode0 left} {fcode1 left} {fcode2 left} {fcode3 left} {fcode4 left} {fcode5 left} {fcode6 left}
    {fcode7 left}
}
set golf_ota_ports {vdd vss inp inn outp outn gl ib ntail icm inr vcm
    fcode0 fcode1 fcode2 fcode3 fcode4 fcode5 fcode6 fcode7}

# Device table entries of the patterned rows
proc golf_ota_patterned {} {
    global golf_ota_pair golf_ota_tail golf_ota_loads golf_ota_dac
    set entries {}

    foreach segment $golf_ota_pair {
        lassign $segment name w l n source
        set map [dict create A [list outn inp $source] B [list outp inn $source] \
            a {outn outn outn} b {outp outp outp}]
        set pattern [layout::interleave $n]
        lappend entries [list $name nfet_01v8 $w $l [llength $pattern] [layout::fingers $pattern $map]]
    }

    # CMFB copy, tail half, diode, tail half, negative-conductance copy
    dict with golf_ota_tail {
        if {$tail % 4 || $diode % 2} {error "golf_ota: tail fingers by fours, diode fingers by twos"}
        set pattern [list {*}[lrepeat $copy C] {*}[lrepeat [expr {$tail / 2}] T] \
            {*}[lrepeat $diode D] {*}[lrepeat [expr {$tail / 2}] T] {*}[lrepeat $copy N]]
        set map {C {cmx ntail vss} N {cmn ntail vss} T {st ntail vss} D {dx ntail vss}}
        lappend entries [list XT+XDt+XCM+XCN nfet_01v8 $w $l [llength $pattern] [layout::fingers $pattern $map]]
    }

    dict with golf_ota_loads {
        set pattern [layout::interleave_pairs $fingers]
        set map {A {outp gl vdd} B {outn gl vdd} d {vdd vdd vdd}}
        lappend entries [list XLp+XLn pfet_01v8 $w $l [llength $pattern] [layout::fingers $pattern $map]]
    }

    # largest leg outermost, pg0 in the middle; a vdd dummy where the end contact is vdd
    dict with golf_ota_dac {
        set left {}
        set right {}
        set map {M {ncg ib vdd} d {vdd vdd vdd}}
        for {set k [expr {[llength $legs] - 1}]} {$k >= 1} {incr k -1} {
            set count [lindex $legs $k]
            lappend left {*}[lrepeat [expr {$count / 2}] $k]
            set right [list {*}[lrepeat [expr {$count - $count / 2}] $k] {*}$right]
            dict set map $k [list ncg pg$k vdd]
        }
        dict set map 0 {ncg pg0 vdd}
        set real [list {*}$left {*}[lrepeat [expr {$main / 2}] M] {*}[lrepeat [lindex $legs 0] 0] \
            {*}[lrepeat [expr {$main - $main / 2}] M] {*}$right]
        set pattern [list d {*}$real]
        if {[llength $real] % 2 == 0} {lappend pattern d}
        lappend entries [list XPmain+XPf pfet_01v8 $w $l [llength $pattern] [layout::fingers $pattern $map]]
    }
    return $entries
}

proc draw_golf_ota {} {
    global golf_ota_devices golf_ota_stack golf_ota_exits golf_ota_ports
    global golf_ota_bias_length golf_ota_bias_segments
    layout::device_table $golf_ota_devices
    layout::device_entries [golf_ota_patterned]
    set block [layout::stack golf_ota $golf_ota_stack vss vdd $golf_ota_exits]
    set exits [dict get $block exits]
    set rail_y [lindex [lindex [dict get $block rails] 0] 1]

    # XRDg below the bottom rail, segments along x, both terminals at the left end
    set n $golf_ota_bias_segments
    if {$n != 2} {error "golf_ota: XRDg is drawn as two segments"}
    set segment [layout::on_grid [expr {double($golf_ota_bias_length) / $n}]]
    if {abs($segment * $n - $golf_ota_bias_length) > 1e-6} {
        error "golf_ota: $n segments of $golf_ota_bias_length um are off the grid"
    }
    set resistor [layout::resistor_array sky130_fd_pr__res_high_po_0p35 $segment $n]
    set shape $layout::geometry($resistor)
    lassign [dict get $shape ends] e0 e1
    lassign [dict get $shape ring] rx0 ry0 rx1 ry1
    set array_x [layout::on_grid [expr {2.0 + $e1}]]
    set array_y [layout::on_grid [expr {$rail_y - 1.5 + $rx0}]]
    layout::place $resistor XRDg $array_x $array_y 90
    set rows [lsort -real [lmap x [dict get $shape segments] {expr {$array_y - $x}}]]
    lassign $rows r0 r1
    layout::paint_rect m1 [expr {$array_x + $e0}] [expr {$r0 - 0.125}] [expr {$array_x + $e1}] [expr {$r1 + 0.125}]

    # terminals out past the left edge, up to the exits of ncg and ntail
    foreach net {ntail ncg} y [list $r0 $r1] x {-1.5 -0.35} {
        layout::paint_rect m1 [expr {$x - 0.2}] [expr {$y - 0.15}] [expr {$array_x - $e0}] [expr {$y + 0.15}]
        layout::via_stack $x $y m4
        lassign [dict get $exits $net] - exit_y
        layout::wire m4 $x [expr {$y - 0.2}] $x [expr {$exit_y + 0.2}] 0.4
        layout::via3 $x $exit_y
    }

    # guard ring to the bottom vss rail
    layout::ring_to_rail [expr {$array_y - $rx0 - 0.085}] \
        [expr {$array_x + $ry0 + 1.0}] [expr {$array_x + $ry1 - 1.0}] $rail_y
    return [layout::finish_block golf_ota $block $golf_ota_ports]
}
