Crossings
=========

Before the corners count as closed, each block's shortest bench runs once, outside CI, at the
crossings that the specification's ranges allow. We ran the trim, start-up and stability benches
(``signoff sim`` with a scratch configuration that holds the five crossings as corners and the
benches of signoff/golf.toml) on the whole filter of this landing with the core extracted. Slow and
cold at 1.62 V is the corner ss_cold itself.

============================  =======  ======  ========  ==============================================  ==========  ==============  ========
crossing                      vdd (V)  T (C)   R and C   trim: codes, f0, Q, native Q                    sat margin  CM error        CMFB PM
============================  =======  ======  ========  ==============================================  ==========  ==============  ========
ff, fast and hot, low supply  1.62     85      low       fcode 62, qcode 31, 2.002 MHz, Q 9.14, 4.12     16.2 mV     7.4 mV          59.5 deg
ss with low R and C           1.62     -40     low       fails: native Q 3.55 at fcode 18 (below 4)      not run     not run         not run
ss with low R and C           1.62     85      low       fcode 70, qcode 15, 1.998 MHz, Q 9.96, 5.49     92.5 mV     10.3 mV         60.3 deg
ff with high R and C          1.62     85      high      fcode 92, qcode 2, 2.001 MHz, Q 9.84, 7.44      64.2 mV     4.4 mV          65.6 deg
ff with high R and C          1.98     -40     high      fcode 40, qcode 0, 1.996 MHz, Q 10.12, 10.12    149.6 mV    6.1 mV          63.2 deg
============================  =======  ======  ========  ==============================================  ==========  ==============  ========

Four crossings trim and start, and their CMFB loops keep at least 59.5 deg. The start-up bench's
zero-input output stays at 0.002 to 0.003 mV at each of them.

Slow devices with low R and C at -40 C fail. With the low capacitance only the 6-unit level reaches
2 MHz, and at its current density the pairs' gate-source voltage lifts vcm to 1.28 V; the PMOS loads
keep 0.34 V of vsd against a vdsat of 0.27 V (operating point at fcode 18, qcode 0), and their
output conductance holds the native Q at 3.55, below the trim's floor of 4. No qcode would reach Q = 9 either: 8.34 at qcode 31 on the
schematics. At ff, 85 C and 1.62 V the trim needs the whole qcode range (native Q 4.12), and the
least saturation margin is 16.2 mV. With high R and C at -40 C the native Q comes out at 10.12 and
the trim needs no qcode, which leaves no margin above Q = 12 for a part whose native Q lands
higher. The failing crossing stands in signoff/pending as the row ``crossings``.

At the failing crossing the cascodes over the tail copies (XCC, XCK) sit in triode, 0.16 to 0.18 V
of vds against a vdsat of 0.33 V (the same operating point), and the copies carry 1.26 uA against
the 1.38 uA that one tail finger carries at fine 18 by design, so the CMFB bias and the qcode DAC's reference run 9% low
there.
