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

    # reference diode
    {XPref pfet_01v8 0.84 1    28 {ib ib vdd}}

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

    # cascodes of the tail-finger copies
    {XCC   nfet_01v8 0.5  5.36 1 {icm vcm cmx}}
    {XCK   nfet_01v8 0.5  5.36 1 {inr vcm cmn}}

    # segment switches, as parallel 2 um fingers
    {XW1a  nfet_01v8 2    0.15 1 {s1 f5 st}}
    {XW1b  nfet_01v8 2    0.15 1 {s1 f5 st}}
    {XW2a  nfet_01v8 2    0.15 1 {s2 f6 st}}
    {XW2b  nfet_01v8 2    0.15 1 {s2 f6 st}}
    {XW2c  nfet_01v8 2    0.15 1 {s2 f6 st}}
    {XW2d  nfet_01v8 2    0.15 1 {s2 f6 st}}
}

# Pair segments, each in its own row about the block's centre line:
# name, w per finger, l, fingers a side, common source
set golf_ota_pair {
    {XA0+XB0  1.05 6 6 st}
    {XA1+XB1  1.05 6 3 s1}
    {XA2+XB2  1.05 6 7 s2}
}

# Tail diffusion: tail fingers with the diode's in their middle, the copy for the CMFB bias at
# one end and the copy for the negative conductance at the other (copy: fingers of each)
set golf_ota_tail {w 3 l 1 tail 56 diode 2 copy 1}

# Loads, interleaved in drain-sharing pairs
set golf_ota_loads {w 1.5 l 1.33 fingers 8}

# Fine DAC in one diffusion: legs (pg0 to pg4) about the middle, main fingers between
set golf_ota_dac {w 0.84 l 1 main 44 legs {1 2 4 8 16}}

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
    {row switches {
        {XIb0 XJb0 XSf0} {XIb1 XJb1 XSf1} {XIb2 XJb2 XSf2} {XIb3 XJb3 XSf3} {XIb4 XJb4 XSf4}
        {XIb5 XJb5 XW1a XW1b} {XIb6 XJb6 XW2a XW2b XW2c XW2d}} spread}
    {channel codes}
    {row buffers {
        {XIt0 XJt0 XUf0} {XIt1 XJt1 XUf1} {XIt2 XJt2 XUf2} {XIt3 XJt3 XUf3} {XIt4 XJt4 XUf4}
        {XIt5 XJt5} {XIt6 XJt6}} spread}
    {rail vdd}
    {row dac {XPmain+XPf}}
    {channel bias}
    {row reference {XPref XLp+XLn}}
    {rail vdd}
}

set golf_ota_exits {
    {inp right} {inn right} {outp right} {outn right}
    {gl left} {ib left} {icm left} {inr left} {vcm left}
    {fcode0 left} {fcode1 left} {fcode2 left} {fcode3 left} {fcode4 left} {fcode5 left} {fcode6 left}
}
set golf_ota_ports {vdd vss inp inn outp outn gl ib ntail icm inr vcm
    fcode0 fcode1 fcode2 fcode3 fcode4 fcode5 fcode6}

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
        set map {C {cmx ntail vss} N {cmn ntail vss} T {st ntail vss} D {ntail ntail vss}}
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
        set map {M {ntail ib vdd} d {vdd vdd vdd}}
        for {set k [expr {[llength $legs] - 1}]} {$k >= 1} {incr k -1} {
            set count [lindex $legs $k]
            lappend left {*}[lrepeat [expr {$count / 2}] $k]
            set right [list {*}[lrepeat [expr {$count - $count / 2}] $k] {*}$right]
            dict set map $k [list ntail pg$k vdd]
        }
        dict set map 0 {ntail pg0 vdd}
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
    layout::device_table $golf_ota_devices
    layout::device_entries [golf_ota_patterned]
    set block [layout::stack golf_ota $golf_ota_stack vss vdd $golf_ota_exits]
    return [layout::finish_block golf_ota $block $golf_ota_ports]
}
