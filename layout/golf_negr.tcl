# golf_negr: cross-coupled negative conductance with its qcode tail DAC

# name, kind, w per finger, l, nf, nets ({d g s}, or {{contacts} {gates}} for shared diffusions)
set golf_negr_devices {
    # code buffers
    {XKb0       nfet_01v8 0.42  0.15 1   {q0b qcode0 vss}}
    {XKt0       pfet_01v8 0.84  0.15 1   {q0b qcode0 vdd}}
    {XLb0       nfet_01v8 0.42  0.15 1   {q0 q0b vss}}
    {XLt0       pfet_01v8 0.84  0.15 1   {q0 q0b vdd}}
    {XKb1       nfet_01v8 0.42  0.15 1   {q1b qcode1 vss}}
    {XKt1       pfet_01v8 0.84  0.15 1   {q1b qcode1 vdd}}
    {XLb1       nfet_01v8 0.42  0.15 1   {q1 q1b vss}}
    {XLt1       pfet_01v8 0.84  0.15 1   {q1 q1b vdd}}
    {XKb2       nfet_01v8 0.42  0.15 1   {q2b qcode2 vss}}
    {XKt2       pfet_01v8 0.84  0.15 1   {q2b qcode2 vdd}}
    {XLb2       nfet_01v8 0.42  0.15 1   {q2 q2b vss}}
    {XLt2       pfet_01v8 0.84  0.15 1   {q2 q2b vdd}}
    {XKb3       nfet_01v8 0.42  0.15 1   {q3b qcode3 vss}}
    {XKt3       pfet_01v8 0.84  0.15 1   {q3b qcode3 vdd}}
    {XLb3       nfet_01v8 0.42  0.15 1   {q3 q3b vss}}
    {XLt3       pfet_01v8 0.84  0.15 1   {q3 q3b vdd}}
    {XKb4       nfet_01v8 0.42  0.15 1   {q4b qcode4 vss}}
    {XKt4       pfet_01v8 0.84  0.15 1   {q4b qcode4 vdd}}
    {XLb4       nfet_01v8 0.42  0.15 1   {q4 q4b vss}}
    {XLt4       pfet_01v8 0.84  0.15 1   {q4 q4b vdd}}

    # turnaround of the tail copy from the OTA into the DAC diode, ABBA
    {XPc+XPm    pfet_01v8 2.63  4    8   {{ib vdd nd vdd ib vdd nd vdd ib} {ib ib ib ib ib ib ib ib}}}
    {XDn        nfet_01v8 3.36  2    7   {nd nd vss}}

    # tail DAC
    {XQ0        nfet_01v8 3.36  2    1   {sn qg0 vss}}
    {XQ1        nfet_01v8 3.36  2    2   {sn qg1 vss}}
    {XQ2        nfet_01v8 3.36  2    4   {sn qg2 vss}}
    {XQ3        nfet_01v8 3.36  2    8   {sn qg3 vss}}
    {XQ4        nfet_01v8 3.36  2    16  {sn qg4 vss}}
    {XSQ0       nfet_01v8 0.42  0.15 1   {nd q0 qg0}}
    {XDQ0       nfet_01v8 0.42  0.15 1   {qg0 q0b vss}}
    {XSQ1       nfet_01v8 0.42  0.15 1   {nd q1 qg1}}
    {XDQ1       nfet_01v8 0.42  0.15 1   {qg1 q1b vss}}
    {XSQ2       nfet_01v8 0.42  0.15 1   {nd q2 qg2}}
    {XDQ2       nfet_01v8 0.42  0.15 1   {qg2 q2b vss}}
    {XSQ3       nfet_01v8 0.42  0.15 1   {nd q3 qg3}}
    {XDQ3       nfet_01v8 0.42  0.15 1   {qg3 q3b vss}}
    {XSQ4       nfet_01v8 0.42  0.15 1   {nd q4 qg4}}
    {XDQ4       nfet_01v8 0.42  0.15 1   {qg4 q4b vss}}

    # cross-coupled pair sharing its source, a dummy finger at each end with all its terminals on one net
    {XNa+XNb    nfet_01v8 0.5   4.76 4   {{np np sn nn nn} {np nn np nn}}}
}

# Rails, rows and channels from the bottom
set golf_negr_stack {
    {rail vss}
    {row dac {XQ4 XQ3}}
    {channel tail}
    {row mirror {XDn XQ2 XQ1 XQ0 XNa+XNb}}
    {rail vss}
    {row switches {
        XKb0 XLb0 XSQ0 XDQ0 XKb1 XLb1 XSQ1 XDQ1 XKb2 XLb2 XSQ2 XDQ2
        XKb3 XLb3 XSQ3 XDQ3 XKb4 XLb4 XSQ4 XDQ4}}
    {channel codes}
    {row loads {
        XKt0 XLt0 XKt1 XLt1 XKt2 XLt2 XKt3 XLt3 XKt4 XLt4 XPc+XPm}}
    {rail vdd}
}

set golf_negr_exits {
    {np right} {nn right}
    {ib left} {qcode0 left} {qcode1 left} {qcode2 left} {qcode3 left} {qcode4 left}
}
set golf_negr_ports {vdd vss np nn ib qcode0 qcode1 qcode2 qcode3 qcode4}

proc draw_golf_negr {} {
    global golf_negr_devices golf_negr_stack golf_negr_exits golf_negr_ports
    layout::device_table $golf_negr_devices
    set block [layout::stack golf_negr $golf_negr_stack vss vdd $golf_negr_exits]
    return [layout::finish_block golf_negr $block $golf_negr_ports]
}
