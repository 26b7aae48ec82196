Crossings, operating points and fine steps
==========================================

Before the corners count as closed, each block's shortest bench runs once, outside CI, at the
crossings that the specification's ranges allow, and two committed sweeps read the circuit where
the rows don't: its operating points and its fine steps. Every figure below comes from one run of
each make target on the circuit of commit 0ecb7c1; the fine steps ran on 52ec5bf, the same circuit
with the table of trimmed codes written again.

Crossings
---------
``make crossings`` runs the bench crossing of benches/crossings.toml at each crossing on the whole
filter with the core extracted: our own trim search (the crossings are not in the table of trimmed
codes), then the start-up and stability benches' measurements at the codes it found (17.9 CPU
minutes, 7.2 minutes on 8 cores, on commit 0ecb7c1). Slow and cold at 1.62 V is the corner ss_cold
itself.

============================  =======  =====  =======  ===========================================  ==========  ===========  ========  ========
crossing                      vdd (V)  T (C)  R and C  trim: codes, f0, Q, native Q                 sat margin  load margin  CM error  CMFB PM
============================  =======  =====  =======  ===========================================  ==========  ===========  ========  ========
ff, fast and hot, low supply  1.62     85     low      fcode 163, qcode 10, 1.999 MHz, 10.02, 5.49  37.5 mV     129.8 mV     6.0 mV    49.9 deg
ss with low R and C           1.62     -40    low      fcode 68, qcode 8, 1.996 MHz, 10.09, 5.82    99.5 mV     183.8 mV     9.4 mV    50.3 deg
ss with low R and C           1.62     85     low      fcode 193, qcode 5, 1.997 MHz, 9.87, 6.90    91.0 mV     223.2 mV     12.8 mV   51.2 deg
ff with high R and C          1.62     85     high     fcode 217, qcode 0, 2.000 MHz, 10.89, 10.89  115.1 mV    187.5 mV     2.1 mV    61.1 deg
ff with high R and C          1.98     -40    high     fcode 87, qcode 0, 1.997 MHz, 11.54, 11.54   133.3 mV    520.8 mV     1.3 mV    58.9 deg
============================  =======  =====  =======  ===========================================  ==========  ===========  ========  ========

Every crossing trims, starts (the zero-input output stays under 0.00001 mV 20 us after the ramp) and
keeps at least 49.9 deg in its CMFB loops; the configuration's five rows are met. The slow crossing
with low R and C at -40 C, which failed before for a native Q of 3.55, now trims on the 8-unit level
at fine 4 with a native Q of 5.82. With high R and C at -40 C the native Q comes out at 11.54 and the
trim needs no qcode, which leaves 0.46 below Q = 12 for a part whose native Q lands higher. The
saturation margin is the least of every conducting signal-path device, the load margin the least of
the PMOS loads. The common-mode errors fell by 2 to 7 mV against the run on commit 740a22f, whose
input OTA rang (Design failures, "The input OTA's tail diode rang at 10 MHz").

Operating points
----------------
``make oppoints`` runs benches/oppoints.toml: at the five corners, at ss_cold with 1.55 V and at the
five crossings, our own trim search on the whole filter with the core as schematics (so each device
keeps the name its class is read by) and the drawn core's wiring, 0.8 pF at each resonator node by
extraction, added so that the search lands where the drawn core's does; then an operating point at
those codes. It prints each class's least vds - vdsat over the three OTAs, both negative-conductance
cells and both CMFBs, and each OTA's tail current per finger against its diode's (commit dbbda1e,
5.6 CPU minutes).

=====================  ============  =====  =====  =======  =====  =====  ======  =====  =====
point                  fcode, qcode  tail   copy   replica  load   qDAC   CMFB    pair   ratio
                                     (mV)   (mV)   (mV)     (mV)   (mV)   (mV)    (mV)   (%)
=====================  ============  =====  =====  =======  =====  =====  ======  =====  =====
tt                     168, 1        59.3   85.8   49.7     286.3  450.3  141.0   636.0  -0.72
ss_cold                158, 2        98.0   100.0  153.8    134.8  392.6  106.4   695.3  +0.90
ss_hot                 249, 11       36.7   113.5  24.0     80.4   168.2  116.6   589.3  +0.59
ff_cold                47, 3         35.8   86.9   58.6     406.1  461.8  45.4    709.4  -1.52
ff_hot                 163, 3        45.6   52.9   -39.1    474.7  392.8  -178.6  577.8  -1.41
ss_cold, 1.55 V        159, 16       90.8   58.8   154.8    67.0   206.0  35.0    689.0  +0.85
ff, 1.62 V, 85 C       165, 12       34.5   51.9   -36.6    122.3  230.1  174.9   567.1  -2.05
ss, low R and C, -40   66, 10        99.6   35.4   159.0    188.2  279.8  149.7   682.7  +0.98
ss, low R and C, 85    192, 6        90.3   13.1   42.4     226.5  264.4  202.7   564.9  +0.81
ff, high R and C,      219, 0        113.1  91.2   -5.9     180.1  407.4  149.3   563.8  -1.53
1.62 V, 85 C
ff, high R and C,      89, 0         131.1  111.4  112.1    513.4  535.6  13.0    687.9  -1.70
1.98 V, -40 C
=====================  ============  =====  =====  =======  =====  =====  ======  =====  =====

Classes: tail (each OTA's tail and its diode), copy (the tail-finger copies and their cascodes),
replica (the diode leg's copy of the pair's common source), load, qDAC (the conducting DAC bits,
its diode and turnaround), CMFB (every fet of golf_cmfb) and pair (the conducting pair segments).
With the wiring the schematic trims within two fine steps of the drawn core at the corners (the
table of trimmed codes: 168/1, 160/2, 250/11, 45/2, 161/2) and at the crossings (above), and both
low-R crossings now trim here. The tails, copies, loads, DAC and pairs keep their saturation at every
point. Each tail carries its ratio within 2% at every corner and at every crossing but one.

Open:

- The tail ratio at ff, 1.62 V, 85 C is -2.05%, 0.05% beyond the 2%: there the diode leg's replica
  is 36.6 mV into triode, so the diode's drain sits below the tail's.
- The diode leg's replica works into triode at the hot fast points, up to 39.1 mV at ff_hot. It
  reproduces the pair's gate-source voltage at the pair's current density, and so needs the pair's
  vdsat across it, more than the tail's gate leaves there. What it must deliver is the tail's ratio,
  which holds within 2% at every corner.
- The CMFB class reads -178.6 mV at ff_hot, on XNK, the cascode of the fold's diode: where the gate
  line sits above the diode's own voltage, at 1.98 V, XNK closes into triode by design and the fold's
  diode works at its own gate voltage. With high R and C at -40 C the least CMFB margin is 13.0 mV.

Fine steps
----------
``make fine-steps`` runs benches/fine_steps.toml: at each corner, with the core extracted, f0 by AC
at every fine code from 0 to each level's top at the qcode of the corner's line in the table of
trimmed codes, and each level's largest step.

Run on 52ec5bf (83.9 CPU min, 26 min on 8 cores):

=======  ==================  =====================================================================
corner   largest step (%)    levels
=======  ==================  =====================================================================
tt       0.5953              every level monotonic: 0.595, 0.530, 0.531, 0.536
ss_cold  0.5582              levels 1 to 3 monotonic: 0.543, 0.546, 0.558; level 0 left out: at
                             fine 50, qcode 2, its -3 dB band runs off the sweep (0.5 to 6 MHz)
ss_hot   0.5812              levels 1 to 3 monotonic: 0.581, 0.516, 0.497; level 0 left out: at
                             fine 0, qcode 11, its band around 0.83 MHz runs off the sweep
ff_cold  not measured        levels 0 to 2 monotonic: 0.541, 0.556, 0.559; on level 3 the
                             operating point at fcode 194 needed ngspice's transient fallback
ff_hot   1.649               level 0 monotonic, 1.649 from fine 61; levels 1 to 3 monotonic:
                             0.514, 0.505, 0.503
=======  ==================  =====================================================================

Every level measured steps at most 0.60% and rises at every fine code but level 0 at ff_hot, which
stands at 1.17 to 1.76 MHz there and steps 1.649% near its top. Level 3 at ff_cold, at 3.0 to 3.9 MHz,
was swept only to fcode 193. Both stay open against the 0.6% and monotonic rows of the sweep. On
the schematics (a scratch run outside the project) Newton's method finds the operating point at
fcodes 192 to 200 at ff_cold directly, with the resonator nodes 5 to 7 mV above vcm, which points to
the extracted deck's convergence at fcode 194 rather than a second state of the circuit.

A scratch run on the schematics at ff_hot, level 0, qcode 2 (outside the project) shows the cause:
from fine 52 to 63 the OTA's tail works at 0.078 to 0.062 V of vds and its diode's leg lower still,
the diode replica 148 to 192 mV into triode, so the tail carries 21 to 41% above its ratio and f0
steps 0.7 to 1.6%. The vcm replica runs at a fixed 3.0 uA, which sets the tails' drop to 0.17 V at
the trimmed codes; on the narrowest level at the top fine codes the pair's gate-source voltage
outgrows the replica's and takes that drop. A vcm replica fed in proportion to the fine code would
hold the drop on every code, at the cost of the loads' headroom at 1.62 V where the fine code is
high; it is not built.
