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
20 us of settling on a 2 ns step. ``make im3-shares`` on the circuit of the CI run of commit 6a524b5
gave every table below again, figure for figure, and again could not trim ss_hot. In the last two-tone run we save, for every fet with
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

tt: fcode 48, qcode 3
~~~~~~~~~~~~~~~~~~~~~

Node 1 tones (differential peaks) 60.29 and 60.31 mV, product 1128.5 uV (-34.56 dBc); output product
966.4 uV, im3 at the output -34.14 dBc.

========================  ========  ========  ========  ========  ========
block                           uV       deg  node 1 %  charge %  output %
========================  ========  ========  ========  ========  ========
OTA1 pairs                   549.1       +23     +44.7      -0.7     +43.0
OTA2 pairs                   525.6       +24     +42.5      -1.1     +40.9
OTA1 loads                    19.4       -61      +0.8      +0.0      +0.8
OTA2 loads                    19.4       -67      +0.7      +0.0      +0.7
NR1 cross-coupled pair       171.0       -63      +6.8      -0.1      +6.7
NR2 cross-coupled pair       168.1       -70      +5.2      -0.1      +5.2
input OTA                     86.1       -94      -0.6      -1.2      -0.4
followers                      0.4       +79      +0.0      +0.0      +3.2
sum of blocks               1129.7        +0    +100.1      -3.3    +100.1
simulated                   1128.5        +0    +100.0      +0.0    +100.0
========================  ========  ========  ========  ========  ========

ss_cold: fcode 41, qcode 4
~~~~~~~~~~~~~~~~~~~~~~~~~~

Node 1 tones (differential peaks) 59.77 and 59.73 mV, product 2076.6 uV (-29.18 dBc); output product
1754.8 uV, im3 at the output -29.04 dBc.

========================  ========  ========  ========  ========  ========
block                           uV       deg  node 1 %  charge %  output %
========================  ========  ========  ========  ========  ========
OTA1 pairs                   993.1       +25     +43.3      -0.8     +42.6
OTA2 pairs                   935.6       +25     +40.8      -0.9     +40.1
OTA1 loads                   173.1       -60      +4.2      +0.1      +4.2
OTA2 loads                   175.0       -66      +3.5      +0.1      +3.5
NR1 cross-coupled pair       190.2       -63      +4.2      -0.0      +4.1
NR2 cross-coupled pair       191.2       -69      +3.3      -0.0      +3.3
input OTA                    161.6       -84      +0.9      -1.1      +0.9
followers                      0.4       +82      +0.0      +0.0      +1.5
sum of blocks               2079.7        +0    +100.2      -2.8    +100.1
simulated                   2076.6        +0    +100.0      +0.0    +100.0
========================  ========  ========  ========  ========  ========

ff_cold: fcode 1, qcode 6
~~~~~~~~~~~~~~~~~~~~~~~~~

Node 1 tones (differential peaks) 59.77 and 59.74 mV, product 1689.8 uV (-30.97 dBc); output product
1437.0 uV, im3 at the output -30.79 dBc.

========================  ========  ========  ========  ========  ========
block                           uV       deg  node 1 %  charge %  output %
========================  ========  ========  ========  ========  ========
OTA1 pairs                   813.9       +23     +44.2      -1.4     +43.3
OTA2 pairs                   777.8       +25     +41.7      -1.8     +40.8
OTA1 loads                     1.9       -64      +0.1      +0.0      +0.1
OTA2 loads                     2.1       -70      +0.0      +0.0      +0.0
NR1 cross-coupled pair       272.9       -60      +8.1      -0.1      +8.1
NR2 cross-coupled pair       270.4       -66      +6.6      -0.1      +6.5
input OTA                    158.8       -94      -0.6      -2.2      -0.6
followers                      0.4       +85      +0.0      +0.0      +1.9
sum of blocks               1692.0        +0    +100.1      -5.5    +100.1
simulated                   1689.8        +0    +100.0      +0.0    +100.0
========================  ========  ========  ========  ========  ========

ff_hot: fcode 47, qcode 6
~~~~~~~~~~~~~~~~~~~~~~~~~

Node 1 tones (differential peaks) 60.76 and 60.81 mV, product 839.6 uV (-37.20 dBc); output product
725.5 uV, im3 at the output -36.76 dBc.

========================  ========  ========  ========  ========  ========
block                           uV       deg  node 1 %  charge %  output %
========================  ========  ========  ========  ========  ========
OTA1 pairs                   415.6       +18     +47.0      -0.8     +44.4
OTA2 pairs                   396.8       +20     +44.4      -1.3     +42.0
OTA1 loads                     4.1       -66      +0.2      +0.0      +0.2
OTA2 loads                     4.2       -73      +0.1      +0.0      +0.1
NR1 cross-coupled pair       105.3       -66      +5.2      -0.1      +5.2
NR2 cross-coupled pair       104.4       -72      +3.9      -0.1      +4.0
input OTA                     63.5       -96      -0.7      -1.1      -0.5
followers                      0.6       +71      +0.0      +0.0      +4.7
sum of blocks                840.4        +0    +100.1      -3.3    +100.1
simulated                    839.6        +0    +100.0      +0.0    +100.0
========================  ========  ========  ========  ========  ========

ss_hot
~~~~~~

No table: on the schematics the trim at ss_hot takes the 13-unit level (fcode 92), where qcode 31
reaches Q 8.15 only, and the script stops. With the core extracted, the im3 and trim benches take
the 16-unit level there (fcode 115, qcode 2).

The run
-------
The tables come from ``python3 -m golf.im3_split CORNER`` at the corners of the specification, on
the cells of the same revision as this document, on the schematics; their trimmed codes differ from
those of the extracted core. Each corner took two two-tone runs to bring both output tones within
2% of 50 mV:

=========  =====  =====  ===============  ===============  ==================
corner     fcode  qcode  inputs (mV)      output (mV)      im3, output (dBc)
=========  =====  =====  ===============  ===============  ==================
tt         48     3      54.94, 55.74     49.93, 49.9      -34.14
ss_cold    41     4      56.08, 58.91     49.71, 49.64     -29.04
ff_cold    1      6      53.77, 54.98     49.82, 49.76     -30.79
ff_hot     47     6      50.99, 52.67     49.96, 49.95     -36.76
=========  =====  =====  ===============  ===============  ==================

The output figure is measured as the im3 bench measures it (the larger product against the mean of
the tones). The script also prints, for each block, what the linear part leaves of its current at
the first tone: 0.24 to 0.61% for the gyrator pairs, 1.6 to 4.8% for the cross-coupled pairs, and
for the loads 0.2 to 1% except at ss_cold (4.6 to 4.7%).

What it says
------------
- The sum of the blocks matches the simulated product within 0.2% in magnitude and 0.5 deg in
  phase at every corner run. Without the charge currents, the shares of the channel currents alone
  would add up to 103.0 to 105.6%; most of the charge part comes from the gyrator pairs and the
  input OTA.
- The gyrator pairs make 84.1 to 91.4% of the node-1 product, OTA1's a little more than OTA2's.
  Their parts lead the product by 18 to 25 deg.
- The cross-coupled pairs give 7.5 to 14.7%, most at ff_cold. Their parts lag the product by 60
  to 72 deg.
- The OTA loads give 7.7% at ss_cold, against 1.5% at tt and under 0.5% at the fast corners.
- The input OTA gives -0.7 to +0.9%.
- The followers add nothing at node 1 and 1.5 to 4.7% of the output product.
- The review of the first landing found the gyrator pairs at 90 to 93% and the cross-coupled pairs
  at 8 to 13% at tt, ss_cold and ff_cold. In the present circuit, at those corners, the pairs give
  84.1 to 87.2% and the cross-coupled pairs 7.5 to 14.7%.
