IM3 product by block
====================

The tables below give each block's share of the IM3 product at node 1 (n1p, n1n) in the two-tone
test of the im3 bench, at the lower product 2 f1 - f2 = 1.94 MHz, and its share of the same product
at the buffered output. ``golf/im3_split.py`` makes them (``python3 -m golf.im3_split CORNER``, or
``make im3-shares`` for all five corners one after another, 3 to 4 minutes a corner, decks in build/im3_split/); it is
not part of ``make check``.

How the split is made
---------------------
The bench is the im3 bench's deck: the whole filter as schematics under the corner's model header,
our own trim search (the table of trimmed codes holds the extracted core's codes), and input levels
corrected until both output tones lie within 2% of 50 mV, read over a coherent 50 us window after
20 us of settling on a 2 ns step. The tables below come from ``python3 -m golf.im3_split CORNER`` at
each of the five corners on the circuit of commit 0ecb7c1, the repair at the rows' edges (the five
run side by side, as ``make im3-shares`` runs them one after another). In the last two-tone run we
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

tt: fcode 109, qcode 2
~~~~~~~~~~~~~~~~~~~~~~

Node 1 tones (differential peaks) 60.07 and 60.09 mV, product 801.0 uV (-37.50 dBc); output product
697.7 uV, im3 at the output -37.08 dBc.

========================  ========  ========  ========  ========  ========
block                           uV       deg  node 1 %  charge %  output %
========================  ========  ========  ========  ========  ========
OTA1 pairs                   325.6       +42     +30.3      +1.1     +28.9
OTA2 pairs                   308.9       +42     +28.8      +1.3     +27.5
OTA1 loads                    39.9       -33      +4.2      +0.1      +4.0
OTA2 loads                    38.7       -41      +3.7      +0.1      +3.5
NR1 cross-coupled pair       189.1       -42     +17.5      -0.1     +16.7
NR2 cross-coupled pair       185.4       -48     +15.4      -0.2     +14.7
input OTA                     66.2       -72      +2.6      -0.3      +2.5
followers                      0.4      +102      -0.0      +0.0      +4.5
sum of blocks                821.4        +3    +102.4      +1.9    +102.3
simulated                    801.0        +0    +100.0      +0.0    +100.0
========================  ========  ========  ========  ========  ========

ss_cold: fcode 101, qcode 9
~~~~~~~~~~~~~~~~~~~~~~~~~~~

Node 1 tones (differential peaks) 59.22 and 59.19 mV, product 1853.9 uV (-30.09 dBc); output product
1572.5 uV, im3 at the output -29.93 dBc.

========================  ========  ========  ========  ========  ========
block                           uV       deg  node 1 %  charge %  output %
========================  ========  ========  ========  ========  ========
OTA1 pairs                   517.5       +52     +17.4      +0.9     +17.1
OTA2 pairs                   490.4       +52     +16.4      +0.8     +16.2
OTA1 loads                   572.1       -28     +27.3      +0.2     +26.9
OTA2 loads                   559.6       -34     +25.0      +0.2     +24.6
NR1 cross-coupled pair        93.6       -31      +4.3      -0.0      +4.3
NR2 cross-coupled pair        92.5       -37      +4.0      -0.0      +3.9
input OTA                    144.8       -53      +4.7      -0.1      +4.7
followers                      0.3      +102      -0.0      +0.0      +1.5
sum of blocks               1837.7        -0     +99.1      +2.0     +99.1
simulated                   1853.9        +0    +100.0      +0.0    +100.0
========================  ========  ========  ========  ========  ========

ss_hot: fcode 229, qcode 4
~~~~~~~~~~~~~~~~~~~~~~~~~~

Node 1 tones (differential peaks) 60.57 and 60.59 mV, product 1392.3 uV (-32.77 dBc); output product
1177.3 uV, im3 at the output -32.51 dBc.

========================  ========  ========  ========  ========  ========
block                           uV       deg  node 1 %  charge %  output %
========================  ========  ========  ========  ========  ========
OTA1 pairs                   492.4       +43     +25.8      -0.1     +24.9
OTA2 pairs                   465.2       +43     +24.3      -0.1     +23.5
OTA1 loads                   324.7       -38     +18.3      +0.2     +17.8
OTA2 loads                   316.1       -45     +16.1      +0.2     +15.8
NR1 cross-coupled pair        82.2       -45      +4.2      -0.0      +4.1
NR2 cross-coupled pair        81.1       -51      +3.7      -0.0      +3.6
input OTA                    119.3       -63      +3.9      -0.1      +3.9
followers                      0.4       +89      +0.0      +0.0      +2.7
sum of blocks               1339.3        +0     +96.2      +0.0     +96.3
simulated                   1392.3        +0    +100.0      +0.0    +100.0
========================  ========  ========  ========  ========  ========

ff_cold: fcode 26, qcode 4
~~~~~~~~~~~~~~~~~~~~~~~~~~

Node 1 tones (differential peaks) 59.47 and 59.48 mV, product 1046.6 uV (-35.09 dBc); output product
904.5 uV, im3 at the output -34.81 dBc.

========================  ========  ========  ========  ========  ========
block                           uV       deg  node 1 %  charge %  output %
========================  ========  ========  ========  ========  ========
OTA1 pairs                   346.7       +40     +25.5      +3.1     +24.9
OTA2 pairs                   335.6       +40     +24.7      +3.3     +24.0
OTA1 loads                     4.3       -27      +0.4      +0.0      +0.3
OTA2 loads                     4.2       -37      +0.3      +0.0      +0.3
NR1 cross-coupled pair       315.0       -33     +25.4      -0.1     +24.5
NR2 cross-coupled pair       309.2       -39     +23.1      -0.1     +22.3
input OTA                     74.8       -70      +2.5      -0.3      +2.3
followers                      0.4      +113      -0.0      +0.0      +3.0
sum of blocks               1065.2        -0    +101.8      +5.8    +101.7
simulated                   1046.6        +0    +100.0      +0.0    +100.0
========================  ========  ========  ========  ========  ========

ff_hot: fcode 101, qcode 4
~~~~~~~~~~~~~~~~~~~~~~~~~~

Node 1 tones (differential peaks) 60.56 and 60.60 mV, product 568.7 uV (-40.55 dBc); output product
505.8 uV, im3 at the output -39.43 dBc.

========================  ========  ========  ========  ========  ========
block                           uV       deg  node 1 %  charge %  output %
========================  ========  ========  ========  ========  ========
OTA1 pairs                   264.0       +42     +34.3      +1.5     +31.8
OTA2 pairs                   250.9       +43     +32.5      +1.9     +30.2
OTA1 loads                     5.7       -28      +0.9      +0.0      +0.8
OTA2 loads                     5.4       -37      +0.8      +0.0      +0.7
NR1 cross-coupled pair       144.8       -39     +19.8      -0.1     +18.4
NR2 cross-coupled pair       141.4       -45     +17.7      -0.1     +16.4
input OTA                     49.5       -73      +2.6      -0.2      +2.4
followers                      0.5      +101      -0.0      +0.0      +7.1
sum of blocks                625.9       +10    +108.5      +2.9    +107.9
simulated                    568.7        +0    +100.0      +0.0    +100.0
========================  ========  ========  ========  ========  ========

=========  =====  =====  ===============  ===============  ==================
corner     fcode  qcode  inputs (mV)      output (mV)      im3, output (dBc)
=========  =====  =====  ===============  ===============  ==================
tt         109    2      55.97, 56.44     49.88, 49.86     -37.08
ss_cold    101    9      56.76, 57.42     49.38, 49.33     -29.93
ss_hot     229    4      55.98, 56.74     49.74, 49.71     -32.51
ff_cold    26     4      53.88, 54.57     49.79, 49.76     -34.81
ff_hot     101    4      52.46, 52.8      49.93, 49.91     -39.43
=========  =====  =====  ===============  ===============  ==================

The output figure is measured as the im3 bench measures it (the larger product against the mean of
the tones). The script also prints, for each block, what the linear part leaves of its current at
the first tone: 0.16 to 0.37% for the gyrator pairs, 1.50 to 6.38% for the cross-coupled pairs, and
for the loads 0.38 to 1.75% except at ss_cold and ss_hot (5.92 to 8.18%).

What it says
------------
- The sum of the blocks matches the simulated product within 10% in magnitude and 10 deg in phase
  at every corner; charge currents add 0.0 to +5.8% of the shares.
- At tt and the fast corners the gyrator pairs make 50.2 to 66.8% of the node-1 product and the
  cross-coupled pairs 32.9 to 48.5%, most at ff_cold, where the trim takes qcode 4 on the narrowest
  level. Their parts lag the product by 33 to 51 deg.
- At the slow corners the OTA loads give 52.3% at ss_cold and 34.4% at ss_hot, where they sit
  nearest their vdsat at 1.62 V; the gyrator pairs give 33.8 and 50.1% there.
- The input OTA gives 2.5 to 4.7%, the followers nothing at node 1 and 1.5 to 7.1% of the output
  product.
- These schematic runs trim onto other codes than the extracted core (tt on level 1 at fine 45
  here, on level 2 at fine 40 extracted), so their IM3 differs from the im3 bench's; the shares show
  where the product comes from, not the row's figure.
- Against the landing before (pairs 84 to 91%, cross-coupled pairs 7.5 to 14.7%, loads 1.5 to
  7.7%), the pairs' own product fell where the trim now runs more current per gm, so the
  cross-coupled pairs at the fast corners and the loads at the slow ones now set much of IM3.
