Crossings, operating points and fine steps
==========================================

Before the corners count as closed, each block's shortest bench runs once, outside CI, at the
crossings that the specification's ranges allow, and two committed sweeps read the circuit where
the rows don't: its operating points and its fine steps. Every figure below comes from one run of
each make target on the circuit of commit a68db04, whose sense resistors are 90 kohm a side.

Crossings
---------
``make crossings`` runs the bench crossing of benches/crossings.toml at each crossing on the whole
filter with the core extracted: our own trim search (the crossings are not in the table of trimmed
codes), then the start-up and stability benches' measurements at the codes it found (44.9 CPU
minutes, 16.4 minutes with six workers). Slow and cold at 1.62 V is the corner ss_cold itself.

============================  =======  =====  =======  ===========================================  ==========  ===========  ========  ========
crossing                      vdd (V)  T (C)  R and C  trim: codes, f0, Q, native Q                 sat margin  load margin  CM error  CMFB PM
============================  =======  =====  =======  ===========================================  ==========  ===========  ========  ========
ff, fast and hot, low supply  1.62     85     low      fcode 163, qcode 21, 1.996 MHz, 10.02, 4.71  33.7 mV     131.9 mV     11.6 mV   50.2 deg
ss with low R and C           1.62     -40    low      fcode 68, qcode 18, 1.995 MHz, 10.19, 4.86   96.5 mV     185.5 mV     13.3 mV   50.6 deg
ss with low R and C           1.62     85     low      fcode 193, qcode 17, 1.996 MHz, 9.97, 5.65   86.4 mV     225.8 mV     18.7 mV   51.5 deg
ff with high R and C          1.62     85     high     fcode 217, qcode 1, 1.999 MHz, 10.64, 9.08   114.6 mV    187.8 mV     2.7 mV    61.5 deg
ff with high R and C          1.98     -40    high     fcode 87, qcode 0, 1.998 MHz, 9.41, 9.41     133.3 mV    520.8 mV     1.3 mV    59.3 deg
ff with high R and C          1.98     85     high     fcode 216, qcode 0, 2.004 MHz, 10.96, 10.96  121.5 mV    540.7 mV     4.7 mV    60.6 deg
============================  =======  =====  =======  ===========================================  ==========  ===========  ========  ========

Every crossing trims, starts (the zero-input output stays under 0.00001 mV 20 us after the ramp) and
keeps at least 50.2 deg in its CMFB loops; the configuration's five rows are met. Native Q is highest
with fast devices, high R and C, at 1.98 V and 85 C, where the sense resistors and the node
capacitance sit at their high corners and the loads have their most Vsd: 10.96, which the trim
takes with no qcode, 1.04 below the window's top. It is lowest with fast devices at 1.62 V and 85 C
with low R and C (4.71, qcode 21 of 31). The saturation margin is the least of every conducting
signal-path device, the load margin the least of the PMOS loads. The common-mode errors rose with
the qcodes, whose current the loads supply through the CMFB: at the slow hot crossing with low R
and C from 12.8 mV at qcode 5 with the 110 kohm sense resistors to 18.7 mV at qcode 17, against
25 mV.

Operating points
----------------
``make oppoints`` runs benches/oppoints.toml: at the five corners, at ss_cold with 1.55 V and at the
six crossings, our own trim search on the whole filter with the core as schematics (so each device
keeps the name its class is read by) and the drawn core's wiring, 0.8 pF at each resonator node by
extraction, added so that the search lands where the drawn core's does; then an operating point at
those codes. It prints each class's least vds - vdsat over the three OTAs, both negative-conductance
cells and both CMFBs, and each OTA's tail current per finger against its diode's (11.3 CPU minutes
with five workers; the crossing at 1.98 V and 85 C, added to the list in commit 585aa00, in a run
of its own).

=====================  ============  =====  =====  =======  =====  =====  ======  =====  =====
point                  fcode, qcode  tail   copy   replica  load   qDAC   CMFB    pair   ratio
                                     (mV)   (mV)   (mV)     (mV)   (mV)   (mV)    (mV)   (%)
=====================  ============  =====  =====  =======  =====  =====  ======  =====  =====
tt                     168, 4        58.2   85.8   49.7     286.9  359.4  142.6   634.6  -0.78
ss_cold                158, 5        97.0   100.0  153.8    135.3  332.3  105.1   694.1  +0.87
ss_hot                 249, 21       33.3   113.5  24.0     82.3   39.1   110.9   584.8  +0.59
ff_cold                47, 7         35.8   86.9   58.6     406.7  395.3  47.2    707.9  -1.64
ff_hot                 163, 8        44.3   52.9   -39.1    475.8  295.3  -176.3  575.4  -1.54
ss_cold, 1.55 V        159, 24       88.4   58.8   154.8    68.2   144.1  32.5    686.2  +0.85
ff, 1.62 V, 85 C       165, 26       29.9   51.9   -36.6    124.8  82.2   181.9   561.0  -2.47
ss, low R and C, -40   66, 21        96.6   35.4   159.0    189.8  194.9  145.4   679.2  +0.89
ss, low R and C, 85    192, 21       85.0   13.1   42.4     229.4  98.2   209.5   558.6  +0.81
ff, high R and C,      219, 1        112.7  91.2   -5.9     180.4  407.4  149.9   563.3  -1.54
1.62 V, 85 C
ff, high R and C,      89, 1         131.1  111.4  112.1    513.6  459.3  13.5    687.5  -1.71
1.98 V, -40 C
ff, high R and C,      218, 0        116.9  93.0   -7.4     532.9  407.5  -193.9  570.7  -1.40
1.98 V, 85 C
=====================  ============  =====  =====  =======  =====  =====  ======  =====  =====

Classes: tail (each OTA's tail and its diode), copy (the tail-finger copies and their cascodes),
replica (the diode leg's copy of the pair's common source), load, qDAC (the conducting DAC bits,
its diode and turnaround), CMFB (every fet of golf_cmfb) and pair (the conducting pair segments).
With the wiring the schematic trims within two fine steps of the drawn core at the corners (the
table of trimmed codes: 168/3, 160/4, 251/21, 45/6, 161/6) and at the crossings (above), and its
qcodes lie up to five steps above the drawn core's. The tails, copies, loads, DAC and pairs keep
their saturation at every point; the DAC keeps the least, 39.1 mV at ss_hot, where qcode 21 runs
it at two thirds of full scale. Each tail carries its ratio within 2% at every corner and at every
crossing but one.

Open:

- The tail ratio at ff, 1.62 V, 85 C is -2.47%, 0.47% beyond the 2%: there the diode leg's replica
  is 36.6 mV into triode, so the diode's drain sits below the tail's.
- The diode leg's replica works into triode at the hot fast points, up to 39.1 mV at ff_hot. It
  reproduces the pair's gate-source voltage at the pair's current density, and so needs the pair's
  vdsat across it, more than the tail's gate leaves there. What it must deliver is the tail's ratio,
  which holds within 2% at every corner.
- The CMFB class reads -176.3 mV at ff_hot and -193.9 mV at 1.98 V, 85 C with high R and C, on XNK,
  the cascode of the fold's diode: where the gate line sits above the diode's own voltage, at 1.98 V,
  XNK closes into triode by design and the fold's diode works at its own gate voltage. With high R
  and C at -40 C the least CMFB margin is 13.5 mV.

Fine steps
----------
``make fine-steps`` runs benches/fine_steps.toml: at each corner, with the core extracted, f0 by AC
at every fine code from 0 to each level's top at the qcode of the corner's line in the table of
trimmed codes, and each level's largest step.

Three runs on the circuit of commit a68db04 (b6bc259 for the second and third): all five corners,
then tt, ss_cold, ff_cold and ff_hot again with a longer time-out. A corner's levels run in turn and
each level's line is printed when it is done, so a run that stops at its time-out still gives the
levels before. ss_hot finished in the first run (735.5 CPU s), ss_cold and ff_hot in the third
(2443.1 and 2551.3 CPU s, four corners side by side beside two plot workers); we stopped tt and
ff_cold in the third run after 52 minutes.

=======  ==================  =====================================================================
corner   largest step (%)    levels
=======  ==================  =====================================================================
tt       0.5856              levels 0 to 2 monotonic: 0.586, 0.530, 0.529; level 3 not reached
ss_cold  0.5578              levels 1 to 3 monotonic: 0.543, 0.546, 0.558; level 0 left out: at
                             fine 50, qcode 4, its -3 dB band runs off the sweep (0.5 to 6 MHz)
ss_hot   0.5716              levels 1 to 3 monotonic: 0.572, 0.514, 0.496; level 0 left out: at
                             fine 0, qcode 21, its band around 0.84 MHz runs off the sweep
ff_cold  0.5554              levels 0 and 1 monotonic: 0.540, 0.555; levels 2 and 3 not reached
ff_hot   1.663               level 0 monotonic, 1.663 from fine 61; levels 1 to 3 monotonic:
                             0.512, 0.503, 0.504
=======  ==================  =====================================================================

Every level measured steps at most 0.59% and rises at every fine code but level 0 at ff_hot, which
stands at 1.17 to 1.76 MHz there and steps 1.663% near its top. Level 3 at tt and levels 2 and 3 at
ff_cold were not measured on this circuit; on the circuit with 110 kohm sense resistors (commit
52ec5bf) they stepped at most 0.536% (tt) and 0.559% (ff_cold level 2), and ff_cold's level 3 was
swept only to fcode 193. The step at ff_hot's level 0 and the levels not measured stay open against
the 0.6% and monotonic rows of the sweep. On the schematics (a scratch run outside the project)
Newton's method finds the operating point at fcodes 192 to 200 at ff_cold directly, with the
resonator nodes 5 to 7 mV above vcm, which points to the extracted deck's convergence at fcode 194
rather than a second state of the circuit.

A scratch run on the schematics at ff_hot, level 0, qcode 2 (outside the project) shows the cause of
the step at ff_hot: from fine 52 to 63 the OTA's tail works at 0.078 to 0.062 V of vds and its
diode's leg lower still, the diode replica 148 to 192 mV into triode, so the tail carries 21 to 41%
above its ratio and f0 steps 0.7 to 1.6%. The vcm replica runs at a fixed 3.0 uA, which sets the
tails' drop to 0.17 V at the trimmed codes; on the narrowest level at the top fine codes the pair's
gate-source voltage outgrows the replica's and takes that drop. A vcm replica fed in proportion to
the fine code would hold the drop on every code, at the cost of the loads' headroom at 1.62 V where
the fine code is high; it is not built.
