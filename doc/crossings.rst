Crossings
=========

Before the corners count as closed, each block's shortest bench runs once, outside CI, at the
crossings that the specification's ranges allow. We ran the trim search (native Q, the f0 range and
the trimmed codes) on the whole filter as schematics, with the circuit of this landing, from a
scratch driver around the bench package (the same ``Bench`` and ``trim.search`` that the trim bench
uses, with a model header written for each crossing). The start-up and stability benches were not
run at the crossings.

============================  =======  ======  ========  =======================================================
crossing                      vdd (V)  T (C)   R and C   trim result
============================  =======  ======  ========  =======================================================
ss, slow and cold             1.62     -40     high      the corner ss_cold itself: fcode 24, qcode 5, Q 9.86
ff, fast and hot, low supply  1.62     85      low       fails: qcode 31 reaches Q 8.25 at fcode 35
ss with low R and C           1.62     -40     low       fails: qcode 31 reaches Q 2.41 at fcode 5
ss with low R and C           1.62     85      low       fails: qcode 31 reaches Q 4.42 at fcode 31
ff with high R and C          1.62     85      high      fcode 55, qcode 1, f0 2.013 MHz, Q 11.23, native Q 8.01
ff with high R and C          1.98     -40     high      fails: native Q 8.22 at fcode 20 and qcode 1 already unstable
============================  =======  ======  ========  =======================================================

Four of the six crossings fail the Q trim. At 1.62 V with low resistance and capacitance the
trim picks the narrow pair levels, whose gate-source voltage puts the node common mode high and
squeezes the PMOS loads, so the native Q collapses and the negative-conductance DAC cannot make it
up. With high resistance the sense resistors load the nodes less, the native Q comes out near 8, and
the first qcode step overshoots. Both cases are listed in signoff/pending as the rows ``crossings``;
the mend (load headroom at the narrow levels, and a finer first qcode step) is not made yet.
