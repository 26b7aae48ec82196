IM3 product by block
====================

The tables below give each block's share of the IM3 product at node 1 (n1p, n1n) in the two-tone
test of the im3 bench, at the lower product 2 f1 - f2 = 1.94 MHz, and its share of the same product
at the buffered output. ``golf/im3_split.py`` makes them (``python3 -m golf.im3_split CORNER``, or
``make im3-shares`` for all five corners, 3 to 4 minutes a corner, decks in build/im3_split/); it is
not part of ``make check``.

How the split is made
---------------------
The bench is the im3 bench's: the whole filter as schematics under the corner's model header, the
trim search, and input levels corrected until both output tones lie within 2% of 50 mV, read over
the same 50 us window after 20 us of settling. In the last two-tone run we save, for every fet with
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

- OTA1 pairs and OTA2 pairs: segments XA0 to XB2 of XOTA1 (drains on node 2, gates on node 1) and
  of XOTA2 (drains on node 1, crossed, gates on node 2), switched-off segments included.
- OTA1 loads and OTA2 loads: XLp and XLn.
- NR1 and NR2 cross-coupled pairs: XNa and XNb.
- NR1 and NR2 supply legs: XRp0 to XRn4 of golf_negr, current sources on the nodes.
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

tt: fcode 26, qcode 3
~~~~~~~~~~~~~~~~~~~~~

Node 1 tones (differential peaks) 59.68 and 59.67 mV, product 1097.1 uV (-34.71 dBc); output product
928.3 uV, im3 at the output -34.61 dBc.

========================  ========  ========  ========  ========  ========
block                           uV       deg  node 1 %  charge %  output %
========================  ========  ========  ========  ========  ========
OTA1 pairs                   530.3       +22     +44.8      -1.1     +44.3
OTA2 pairs                   506.1       +22     +42.8      -1.2     +42.3
OTA1 loads                    20.7       -63      +0.9      +0.0      +0.9
OTA2 loads                    20.5       -69      +0.7      +0.0      +0.7
NR1 cross-coupled pair       156.8       -63      +6.4      -0.1      +6.4
NR2 cross-coupled pair       154.5       -69      +5.0      -0.1      +5.0
NR1 supply legs                0.9       -57      +0.0      +0.0      +0.0
NR2 supply legs                0.8       -63      +0.0      +0.0      +0.0
input OTA                     63.9       -95      -0.5      -0.6      -0.5
followers                      0.1       +86      +0.0      +0.0      +1.0
sum of blocks               1098.0        +0    +100.1      -3.0    +100.1
simulated                   1097.1        +0    +100.0      +0.0    +100.0
========================  ========  ========  ========  ========  ========

ss_cold: fcode 22, qcode 4
~~~~~~~~~~~~~~~~~~~~~~~~~~

Node 1 tones (differential peaks) 59.30 and 59.24 mV, product 1933.4 uV (-29.73 dBc); output product
1630.3 uV, im3 at the output -29.68 dBc.

========================  ========  ========  ========  ========  ========
block                           uV       deg  node 1 %  charge %  output %
========================  ========  ========  ========  ========  ========
OTA1 pairs                   892.7       +28     +40.8      -0.9     +40.6
OTA2 pairs                   848.8       +28     +38.7      -0.8     +38.5
OTA1 loads                   213.7       -57      +6.0      +0.1      +6.0
OTA2 loads                   213.4       -63      +5.0      +0.1      +5.0
NR1 cross-coupled pair       146.8       -58      +4.0      -0.0      +4.0
NR2 cross-coupled pair       146.2       -64      +3.3      -0.0      +3.3
NR1 supply legs               23.2       -57      +0.7      +0.0      +0.7
NR2 supply legs               23.1       -63      +0.5      +0.0      +0.5
input OTA                    155.3       -82      +1.1      -0.9      +1.1
followers                      0.1       +90      -0.0      +0.0      +0.5
sum of blocks               1936.6        +0    +100.2      -2.5    +100.2
simulated                   1933.4        +0    +100.0      +0.0    +100.0
========================  ========  ========  ========  ========  ========

ff_cold: fcode 2, qcode 5
~~~~~~~~~~~~~~~~~~~~~~~~~

Node 1 tones (differential peaks) 59.33 and 59.28 mV, product 1639.8 uV (-31.17 dBc); output product
1386.7 uV, im3 at the output -31.11 dBc.

========================  ========  ========  ========  ========  ========
block                           uV       deg  node 1 %  charge %  output %
========================  ========  ========  ========  ========  ========
OTA1 pairs                   782.9       +22     +44.2      -1.6     +43.9
OTA2 pairs                   748.8       +24     +41.8      -2.0     +41.5
OTA1 loads                     1.9       -64      +0.0      +0.0      +0.0
OTA2 loads                     2.0       -72      +0.0      +0.0      +0.0
NR1 cross-coupled pair       262.9       -60      +8.1      -0.0      +8.1
NR2 cross-coupled pair       260.1       -65      +6.6      -0.0      +6.6
NR1 supply legs                0.1       -60      +0.0      +0.0      +0.0
NR2 supply legs                0.1       -67      +0.0      +0.0      +0.0
input OTA                    126.7       -95      -0.7      -1.5      -0.7
followers                      0.1       +93      -0.0      +0.0      +0.6
sum of blocks               1641.6        +0    +100.1      -5.1    +100.1
simulated                   1639.8        +0    +100.0      +0.0    +100.0
========================  ========  ========  ========  ========  ========

ss_hot: fcode 55, qcode 2
~~~~~~~~~~~~~~~~~~~~~~~~~

Node 1 tones (differential peaks) 60.07 and 60.04 mV, product 1565.1 uV (-31.68 dBc); output product
1311.0 uV, im3 at the output -31.51 dBc.

========================  ========  ========  ========  ========  ========
block                           uV       deg  node 1 %  charge %  output %
========================  ========  ========  ========  ========  ========
OTA1 pairs                   749.7       +24     +43.7      -0.2     +43.3
OTA2 pairs                   714.7       +24     +41.7      -0.2     +41.3
OTA1 loads                   137.2       -61      +4.2      +0.0      +4.2
OTA2 loads                   135.3       -67      +3.4      +0.0      +3.4
NR1 cross-coupled pair       121.4       -63      +3.5      -0.0      +3.5
NR2 cross-coupled pair       119.7       -69      +2.7      -0.0      +2.7
NR1 supply legs                3.8       -60      +0.1      +0.0      +0.1
NR2 supply legs                3.8       -65      +0.1      +0.0      +0.1
input OTA                    125.9       -86      +0.6      -0.1      +0.6
followers                      0.1       +82      +0.0      +0.0      +0.8
sum of blocks               1566.4        +0    +100.1      -0.6    +100.1
simulated                   1565.1        +0    +100.0      +0.0    +100.0
========================  ========  ========  ========  ========  ========

ff_hot: fcode 26, qcode 4
~~~~~~~~~~~~~~~~~~~~~~~~~

Node 1 tones (differential peaks) 59.96 and 59.98 mV, product 737.8 uV (-38.20 dBc); output product
626.7 uV, im3 at the output -38.03 dBc.

========================  ========  ========  ========  ========  ========
block                           uV       deg  node 1 %  charge %  output %
========================  ========  ========  ========  ========  ========
OTA1 pairs                   350.3       +24     +43.5      -0.8     +42.6
OTA2 pairs                   332.5       +25     +41.0      -1.4     +40.1
OTA1 loads                     3.7       -61      +0.2      +0.0      +0.2
OTA2 loads                     3.7       -68      +0.2      +0.0      +0.2
NR1 cross-coupled pair       119.9       -60      +8.2      -0.1      +8.1
NR2 cross-coupled pair       119.1       -66      +6.6      -0.1      +6.6
NR1 supply legs                0.2       -60      +0.0      +0.0      +0.0
NR2 supply legs                0.2       -67      +0.0      +0.0      +0.0
input OTA                     58.1       -88      +0.2      -0.7      +0.3
followers                      0.2       +87      +0.0      +0.0      +1.8
sum of blocks                738.3        +0    +100.1      -3.0    +100.1
simulated                    737.8        +0    +100.0      +0.0    +100.0
========================  ========  ========  ========  ========  ========

The run
-------
The tables come from ``python3 -m golf.im3_split CORNER`` at the five corners of the
specification, run folders outside the checkout, on the cells of the same revision as this
document. Each corner took two two-tone runs to bring both output tones within 2% of 50 mV:

=========  =====  =====  ===============  ===============  ==================
corner     fcode  qcode  inputs (mV)      output (mV)      im3, output (dBc)
=========  =====  =====  ===============  ===============  ==================
tt         26     3      51.01, 52.37     49.94, 49.91     -34.61
ss_cold    22     4      58.01, 59.95     49.73, 49.67     -29.68
ff_cold    2      5      51.14, 52.48     49.84, 49.79     -31.11
ss_hot     55     2      53.25, 54.22     49.88, 49.83     -31.51
ff_hot     26     4      51.67, 53.39     49.96, 49.95     -38.03
=========  =====  =====  ===============  ===============  ==================

The output figure is measured as the im3 bench measures it (the larger product against the mean of
the tones). The script also prints, for each block, what the linear part leaves of its current at
the first tone: 0.2 to 0.6% for the gyrator pairs, 2 to 5% for the cross-coupled pairs, and for the
loads 0.2 to 1% except at ss_cold (5%) and ss_hot (4%).

What it says
------------
- The sum of the blocks matches the simulated product within 0.2% in magnitude and 0.5 deg in
  phase at every corner. Without the charge currents, the shares of the channel currents alone
  would add up to 100.7 to 105.2%; most of the charge part comes from the gyrator pairs and the
  input OTA.
- The gyrator pairs make 79.5 to 87.6% of the node-1 product, OTA1's a little more than OTA2's.
  Their parts lead the product by 22 to 28 deg.
- The cross-coupled pairs give 6.2 to 14.8%, most at the fast corners. Their parts lag the product
  by 58 to 69 deg, so each one's magnitude, 8 to 16% of the product's, counts for 0.36 to 0.53 of
  it in the share.
- The OTA loads give 11.0% at ss_cold and 7.6% at ss_hot, against 1.6% at tt and under 0.5% at the
  fast corners. At the operating point of the trimmed codes (read separately on the same bench) the loads
  have 124 mV of vds above vdsat at ss_cold and 138 mV at ss_hot, against 274 mV at tt and 467 to
  526 mV at the fast corners, while each side of node 1 swings about 60 mV at the peaks of the two
  tones.
- The input OTA gives -0.7 to +1.1%, the negative-conductance supply legs up to 1.2% (ss_cold).
- The followers add nothing at node 1 (their gate charge, under 0.1%) and 0.5 to 1.8% of the output
  product.
- The review of the first landing found the gyrator pairs at 90 to 93% and the cross-coupled pairs
  at 8 to 13% at tt, ss_cold and ff_cold, with the loads unmeasurable. In the present circuit, at
  those corners, the pairs give 79.5 to 87.6%, the cross-coupled pairs 7.3 to 14.7% and the loads
  up to 11% (ss_cold).
