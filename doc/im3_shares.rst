IM3 product by block
====================

The tables below give each block's share of the IM3 product at node 1 (n1p, n1n) in the two-tone
test of the im3 bench, at the lower product 2 f1 - f2 = 1.94 MHz, and its share of the same product
at the buffered output. ``golf/im3_split.py`` makes them (``python3 -m golf.im3_split CORNER``, or
``make im3-shares`` for all five corners one after another, 3 to 11 minutes a corner, decks in build/im3_split/); it is
not part of ``make check``.

How the split is made
---------------------
The bench is the im3 bench's deck: the whole filter as schematics under the corner's model header,
our own trim search (the table of trimmed codes holds the extracted core's codes), and input levels
corrected until both output tones lie within 2% of 50 mV, read over a coherent 50 us window after
20 us of settling on a 2 ns step. The tables below come from ``python3 -m golf.im3_split CORNER`` at
each of the five corners on the circuit of commit b6bc259, with the sense resistors at 90 kohm (the
five run side by side, about 10 minutes each, as ``make im3-shares`` runs them one after another). In the last two-tone run we
save, for every fet with
its drain, gate or source on node 1, node 2 or the output, its channel current (``id``), the
charges of its drain, gate and source (``qd``, ``qg``, ``qs``) and its ``vgs``, ``vds`` and
``vbs``. Each record's phasor at 1.94 MHz comes from a least-squares fit over the window (the two
tones, the product, a constant and a linear trend).

The linear part of each fet's current and charges is the slope at the operating point of the
trimmed codes (``gm``, ``gds``, ``gmbs`` and the charge derivatives such as ``cgg``, ``cgd``,
``cgb``, read in an AC run) times the ``vgs``, ``vds`` and ``vbs`` phasors at 1.94 MHz. What is
left is the fet's nonlinear current: a channel part, and a charge part (j omega times the charge).
The differential current of a node pair is half the difference of the currents into its positive
and negative net, and every fet terminal on the pair adds to it.

Each pair's differential current reaches node 1 through a transimpedance at 1.94 MHz, from an AC
run at the trimmed codes with a differential current source across that pair (node 1, node 2 or the
output). The sources sit idle (dc 0, ac 0) in the run folder's copies of golf_core and golf_buf. A
block's part of the product is the sum over its fets of current times transimpedance, a complex
number. Its share is the projection of that part on the simulated product, over the product's
magnitude squared: the shares add up to the sum row, and a block out of phase with the product gets
a negative share.

Columns: ``uV`` is the magnitude of the block's part at node 1, ``deg`` its phase against the
simulated product, ``node 1 %`` its share, ``charge %`` the part of that share that its charges make
(the gate charge of a pair whose gates sit on the other node, drain and source charges), and
``output %`` its share of the product at the output, where the followers act. Blocks:

- OTA1 pairs and OTA2 pairs: segments XA0 to XB3 of XOTA1 (drains on node 2, gates on node 1) and
  of XOTA2 (drains on node 1, crossed, gates on node 2), switched-off segments included.
- OTA1 loads and OTA2 loads: XLp and XLn.
- NR1 and NR2 cross-coupled pairs: XNa and XNb.
- input OTA: every fet of golf_ota_in with a terminal on node 1 (pair segments and loads).
- followers: XFp and XFn of golf_buf, gates on node 1, sources on the output.

Left out: the CMFB sense resistors and every MIM capacitor, which are linear in the kit's models
(res_high_po is a plain resistor, cap_mim_m3_1 a plain capacitor), so their nonlinear current is
zero, and the CMFB's fets touch no node pair; the followers' current sinks in golf_bias, cascoded
mirrors, where the cascode's own source feedback takes up most of a current between its drain and
source, so a drain-to-ground injection would overstate it; and the junction charges of drains and
sources, which are not in the fets' charges. What these leave is in the difference between the sum
row and the simulated row.

Tables
------

tt: fcode 109, qcode 6
~~~~~~~~~~~~~~~~~~~~~~

Node 1 tones (differential peaks) 60.13 and 60.16 mV, product 719.1 uV (-38.45 dBc); output product
629.5 uV, im3 at the output -37.99 dBc.

========================  ========  ========  ========  ========  ========
block                           uV       deg  node 1 %  charge %  output %
========================  ========  ========  ========  ========  ========
OTA1 pairs                   338.5       +30     +40.6      +0.0     +38.3
OTA2 pairs                   321.1       +30     +38.5      +0.3     +36.4
OTA1 loads                    41.5       -45      +4.1      +0.1      +3.9
OTA2 loads                    40.4       -52      +3.5      +0.1      +3.4
NR1 cross-coupled pair       103.5       -50      +9.2      -0.1      +8.8
NR2 cross-coupled pair       101.9       -56      +7.9      -0.1      +7.6
input OTA                     60.9       -83      +1.0      -0.4      +1.0
followers                      0.4       +91      -0.0      +0.0      +5.0
sum of blocks                754.7        +4    +104.7      +0.0    +104.4
simulated                    719.1        +0    +100.0      +0.0    +100.0
========================  ========  ========  ========  ========  ========

ss_cold: fcode 101, qcode 15
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Node 1 tones (differential peaks) 59.28 and 59.26 mV, product 1793.9 uV (-30.38 dBc); output product
1522.4 uV, im3 at the output -30.22 dBc.

========================  ========  ========  ========  ========  ========
block                           uV       deg  node 1 %  charge %  output %
========================  ========  ========  ========  ========  ========
OTA1 pairs                   516.0       +50     +18.4      +0.8     +18.1
OTA2 pairs                   488.7       +50     +17.4      +0.8     +17.1
OTA1 loads                   561.1       -29     +27.4      +0.2     +27.0
OTA2 loads                   550.7       -36     +25.0      +0.2     +24.6
NR1 cross-coupled pair        65.7       -32      +3.1      -0.0      +3.1
NR2 cross-coupled pair        65.2       -38      +2.9      -0.0      +2.8
input OTA                    146.7       -54      +4.8      -0.1      +4.7
followers                      0.3      +101      -0.0      +0.0      +1.6
sum of blocks               1775.6        -0     +99.0      +2.0     +99.0
simulated                   1793.9        +0    +100.0      +0.0    +100.0
========================  ========  ========  ========  ========  ========

ss_hot: fcode 229, qcode 10
~~~~~~~~~~~~~~~~~~~~~~~~~~~

Node 1 tones (differential peaks) 60.63 and 60.65 mV, product 1335.0 uV (-33.15 dBc); output product
1130.1 uV, im3 at the output -32.88 dBc.

========================  ========  ========  ========  ========  ========
block                           uV       deg  node 1 %  charge %  output %
========================  ========  ========  ========  ========  ========
OTA1 pairs                   497.5       +40     +28.7      -0.1     +27.7
OTA2 pairs                   469.4       +40     +27.0      -0.1     +26.1
OTA1 loads                   321.4       -42     +17.9      +0.2     +17.5
OTA2 loads                   314.4       -48     +15.7      +0.2     +15.4
NR1 cross-coupled pair        34.0       -48      +1.7      -0.0      +1.7
NR2 cross-coupled pair        33.8       -54      +1.5      -0.0      +1.5
input OTA                    118.2       -66      +3.6      -0.1      +3.6
followers                      0.4       +85      +0.0      +0.0      +2.8
sum of blocks               1282.8        +0     +96.1      +0.0     +96.2
simulated                   1335.0        +0    +100.0      +0.0    +100.0
========================  ========  ========  ========  ========  ========

ff_cold: fcode 26, qcode 9
~~~~~~~~~~~~~~~~~~~~~~~~~~

Node 1 tones (differential peaks) 59.58 and 59.58 mV, product 896.1 uV (-36.46 dBc); output product
779.3 uV, im3 at the output -36.12 dBc.

========================  ========  ========  ========  ========  ========
block                           uV       deg  node 1 %  charge %  output %
========================  ========  ========  ========  ========  ========
OTA1 pairs                   360.5       +30     +34.9      +1.3     +33.6
OTA2 pairs                   348.5       +30     +33.7      +1.7     +32.5
OTA1 loads                     4.4       -37      +0.4      +0.0      +0.4
OTA2 loads                     4.4       -47      +0.3      +0.0      +0.3
NR1 cross-coupled pair       201.1       -41     +17.0      -0.0     +16.3
NR2 cross-coupled pair       197.9       -47     +15.1      -0.0     +14.6
input OTA                     70.0       -80      +1.3      -0.5      +1.2
followers                      0.5      +104      -0.0      +0.0      +3.6
sum of blocks                920.6        +0    +102.7      +2.4    +102.6
simulated                    896.1        +0    +100.0      +0.0    +100.0
========================  ========  ========  ========  ========  ========

ff_hot: fcode 101, qcode 10
~~~~~~~~~~~~~~~~~~~~~~~~~~~

Node 1 tones (differential peaks) 60.61 and 60.66 mV, product 464.8 uV (-42.31 dBc); output product
419.8 uV, im3 at the output -40.79 dBc.

========================  ========  ========  ========  ========  ========
block                           uV       deg  node 1 %  charge %  output %
========================  ========  ========  ========  ========  ========
OTA1 pairs                   262.9       +29     +49.5      -0.1     +44.8
OTA2 pairs                   249.3       +29     +46.9      +0.4     +42.5
OTA1 loads                     5.8       -42      +0.9      +0.0      +0.9
OTA2 loads                     5.5       -50      +0.8      +0.0      +0.7
NR1 cross-coupled pair        62.7       -52      +8.4      -0.1      +7.8
NR2 cross-coupled pair        61.7       -58      +7.1      -0.1      +6.7
input OTA                     51.1       -85      +1.0      -0.4      +1.1
followers                      0.5       +88      +0.0      +0.0      +8.6
sum of blocks                539.5        +9    +114.5      -0.2    +112.9
simulated                    464.8        +0    +100.0      +0.0    +100.0
========================  ========  ========  ========  ========  ========

=========  =====  =====  ===============  ===============  ==================
corner     fcode  qcode  inputs (mV)      output (mV)      im3, output (dBc)
=========  =====  =====  ===============  ===============  ==================
tt         109    6      53.67, 54.46     49.93, 49.91     -37.99
ss_cold    101    15     57.43, 58.19     49.43, 49.39     -30.22
ss_hot     229    10     55.67, 56.63     49.79, 49.75     -32.88
ff_cold    26     9      52.2, 53.11      49.87, 49.85     -36.12
ff_hot     101    10     53.06, 53.75     49.97, 49.95     -40.79
=========  =====  =====  ===============  ===============  ==================

The output figure is measured as the im3 bench measures it (the larger product against the mean of
the tones). The script also prints, for each block, what the linear part leaves of its current at
the first tone: 0.16 to 0.37% for the gyrator pairs, 0.64 to 2.11% for the cross-coupled pairs, and
for the loads 0.38 to 1.74% except at ss_cold and ss_hot (5.82 to 8.09%).

What it says
------------
- The sum of the blocks matches the simulated product within 5% in magnitude and 4 deg in phase at
  four corners. At ff_hot, where the product is smallest, the sum lies 16% above it and 9 deg
  ahead. Charge currents add -0.2 to +2.4% of the shares.
- At tt and the fast corners the gyrator pairs make 68.6 to 96.4% of the node-1 product and the
  cross-coupled pairs 15.5 to 32.1%, most at ff_cold, where the trim takes qcode 9 on the narrowest
  level. The cross-coupled pairs' parts lag the product by 32 to 58 deg.
- At the slow corners the OTA loads give 52.4% at ss_cold and 33.6% at ss_hot, where they sit
  nearest their vdsat at 1.62 V; the gyrator pairs give 35.8 and 55.7% there.
- The input OTA gives 1.0 to 4.8%, the followers nothing at node 1 and 1.6 to 8.6% of the output
  product.
- These schematic runs trim onto other codes than the extracted core (tt on level 1 at fine 45
  here, on level 2 at fine 40 extracted), so their IM3 differs from the im3 bench's; the shares show
  where the product comes from, not the row's figure.
- Against the circuit with 110 kohm sense resistors (commit 0ecb7c1: cross-coupled pairs 7.9 to
  48.5%, 1.50 to 6.38% of their current left after the linear part), the cross-coupled pairs' share
  fell at every corner. The trim now sets higher qcodes, so each cross-coupled device runs at more
  current and a higher overdrive for the conductance it cancels.
