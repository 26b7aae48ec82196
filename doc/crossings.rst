Crossings
=========

Before the corners count as closed, each block's shortest bench runs once, outside CI, at the
crossings that the specification's ranges allow. We ran the trim search (native Q, the f0 range and
the trimmed codes) on the whole filter as schematics with the circuit of this landing, from a
scratch driver around the bench package (the same ``Bench`` and ``trim.search`` that the trim bench
uses, with a model header written for each crossing). Slow and cold at 1.62 V is the corner
ss_cold itself. The start-up and stability benches were not run at the crossings.

============================  =======  ======  ========  =========================================================
crossing                      vdd (V)  T (C)   R and C   trim result
============================  =======  ======  ========  =========================================================
ff, fast and hot, low supply  1.62     85      low       fcode 27, qcode 20, f0 2.009 MHz, Q 9.78, native Q 4.52
ss with low R and C           1.62     -40     low       fails: qcode 31 reaches Q 7.61 at fcode 4
ss with low R and C           1.62     85      low       fails: qcode 31 reaches Q 2.75 at fcode 30
ff with high R and C          1.62     85      high      fcode 51, qcode 0, f0 1.990 MHz, Q 9.95, native Q 9.95
ff with high R and C          1.98     -40     high      fcode 19, qcode 0, f0 2.002 MHz, Q 9.48, native Q 9.48
============================  =======  ======  ========  =========================================================

Slow devices with low capacitance fail. The low capacitance lets the trim take the narrow pair
levels with the fine code near its top, so the PMOS loads carry their most current at their
highest overdrive: at 1.62 V and 85 C they sit at a vsd of 0.384 V against a vdsat of 0.372 V
(fcode 30, qcode 0), their output conductance rises to 15 uS, and no qcode restores Q. At -40 C the
same squeeze leaves Q at 7.61. The loads were sized for the noise row at ff_hot (W/L = 9); wider
loads mend this crossing and miss that row. With high resistance, the native Q comes out near 10
and the trim needs no qcode at all, which leaves no margin above Q = 12 for a part whose native Q
lands higher. Both cases stand in signoff/pending as the row ``crossings``.
