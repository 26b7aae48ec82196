Crossings
=========

Before the corners count as closed, each block's shortest bench runs once, outside CI, at the
crossings that the specification's ranges allow. ``make crossings`` runs the bench crossing of
benches/crossings.toml at each of them on the whole filter with the core extracted: our own trim
search (the crossings are not in the table of trimmed codes), then the start-up and stability
benches' measurements at the codes it found. Slow and cold at 1.62 V is the corner ss_cold itself.
Every figure below comes from one run of that target on the circuit of this landing (3 min 3 s on
8 cores, 6.5 CPU minutes).

============================  =======  ======  ========  ==============================================  ==========  ==========  ========  ========
crossing                      vdd (V)  T (C)   R and C   trim: codes, f0, Q, native Q                    sat margin  load margin CM error  CMFB PM
============================  =======  ======  ========  ==============================================  ==========  ==========  ========  ========
ff, fast and hot, low supply  1.62     85      low       fcode 62, qcode 31, 2.002 MHz, Q 9.14, 4.12     16.2 mV     79.2 mV     7.4 mV    59.5 deg
ss with low R and C           1.62     -40     low       fails: native Q 3.55 at fcode 18 (below 4)      not run     not run     not run   not run
ss with low R and C           1.62     85      low       fcode 70, qcode 15, 1.998 MHz, Q 9.96, 5.49     92.5 mV     155.8 mV    10.3 mV   60.3 deg
ff with high R and C          1.62     85      high      fcode 92, qcode 2, 2.001 MHz, Q 9.84, 7.44      64.2 mV     120.9 mV    4.4 mV    65.6 deg
ff with high R and C          1.98     -40     high      fcode 40, qcode 0, 1.996 MHz, Q 10.12, 10.12    149.6 mV    548.5 mV    6.1 mV    63.2 deg
============================  =======  ======  ========  ==============================================  ==========  ==========  ========  ========

Four crossings trim and start, and their CMFB loops keep at least 59.5 deg. The zero-input output
stays at 0.002 to 0.003 mV 20 us after the ramp at each of them. The saturation margin is the least
of every conducting signal-path device, the load margin the least of the PMOS loads.

Slow devices with low R and C at -40 C fail. With the low capacitance only the 6-unit level reaches
2 MHz, and there the native Q is 3.55, below the trim's floor of 4, so the search stops and nothing
else runs. At ff, 85 C and 1.62 V the trim needs the whole qcode range (native Q 4.12), and the
least saturation margin is 16.2 mV. With high R and C at -40 C the native Q comes out at 10.12 and
the trim needs no qcode, which leaves no margin above Q = 12 for a part whose native Q lands
higher. The failing crossing stands in signoff/pending as the row ``crossings``.
