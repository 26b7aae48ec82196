GOLF, tunable 2 MHz band-pass filter
====================================

GOLF selects the carrier of an inductive sensor ahead of the microcontroller's ADC. It is a fully
differential gyrator Gm-C resonator on SKY130. Two identical OTAs and four grounded MIM capacitors
emulate a parallel LC tank, and a cross-coupled NMOS pair at each gyrator node cancels part of the
loss, so that Q reaches 10 from a 1.62 V supply. An input OTA turns the input voltage into a
current at node 1, and NMOS source followers bring node 1 out to the ADC. Static frequency and Q
codes trim each part to 2 MHz and Q = 10. The IP holds no logic and no clock.

Block diagram
-------------

::

    iref 10 uA ──► golf_bias ──► reference sinks for the three OTAs and the followers, and vcm

    inp ─┐            node 1 (10.7 pF MIM a side)                       node 2 (10.7 pF MIM a side)
    inn ─┴─► golf_ota_in ──►──────●─────────► golf_ota OTA1 ──────────►──────●
             (gm/10)              │                                           │
                                  ◄──── golf_ota OTA2, output crossed ◄───────┘
                                  │
                                  └──► golf_buf (NMOS followers) ──► outp, outn ──► ADC, 2 pF a side
                   golf_negr NR2 and golf_cmfb CM1 at node 1, NR1 and CM2 at node 2

Each gyrator OTA is a plain NMOS pair with PMOS current-source loads. Each node has its own
negative-conductance cell (NR1, NR2) and its own common-mode feedback (CM1, CM2), both biased from
the tail of the OTA that drives the node. golf_bias makes every reference current from iref, and
vcm from a replica of one pair side.

Pins
----

==========================  ==============  ===================================================
pin                         direction       description
==========================  ==============  ===================================================
vdd                         supply          1.62 to 1.98 V
vss                         supply          ground
inp, inn                    input           differential input, common mode at vcm
outp, outn                  output          band-pass output from node 1 through source
                                            followers, common mode 0.48 to 0.57 V
vcm                         output          common-mode reference for the driving stage,
                                            1.19 to 1.32 V, drives gates only
iref                        input           reference current, 10 uA sourced into the pin
fcode0 to fcode7            static input    frequency code, CMOS levels (Codes and trim)
qcode0 to qcode4            static input    Q code, CMOS levels
==========================  ==============  ===================================================

The common modes of outp, outn and vcm are the start-up bench's steady-supply operating points at
each corner's trimmed codes, in the signoff run of Results at every corner.

Operating conditions
--------------------

=============================  ==================================================================
condition                      value
=============================  ==================================================================
supply (vdd)                   1.62 to 1.98 V
temperature                    -40 to 85 C
reference current (iref)       10 uA, sourced into the pin
signal source                  500 ohm a side (1 kohm differential)
input common mode              from vcm
load                           the ADC's sampling capacitor, 2 pF from each output to vss
codes                          static, CMOS levels referred to vdd and vss
=============================  ==================================================================

These are the specification's ranges, and every bench of the whole filter drives and loads it this
way.

Codes and trim
--------------

The codes set the gyrator's transconductance and the cancelled loss. They are static pins with no
register or latch behind them, and each block makes the complement of a bit with its own inverter.
The MCU sets them before it uses the filter and holds them. The benches hold the codes steady (they
follow the supply during its ramp), and none switches a code while the filter runs.

=================  ======================================================================
bits               what they do
=================  ======================================================================
fcode7, fcode6     Coarse level, the pair width, through a level decode: segment 1 (3.5
                   units) conducts on levels 1 to 3, segment 2 (1.5 units) on levels 2 and
                   3, segment 3 (5.5 units) on level 3, beside the 4.5 units always on, so
                   levels 0 to 3 (fcode7, fcode6 = 00, 01, 10, 11) have 4.5, 8, 9.5 and 15
                   units. The segments are switched at their common sources onto one shared
                   tail, so gm moves while the tail current stays put. The input OTA and the
                   vcm replica switch with the same decode.
fcode5 to fcode0   Fine code, the tail current. The tail runs at 1 + fine/88 of its base
                   current, from 1 to 1 + 63/88 (55 to 94 uA), in the gyrator OTAs and the
                   input OTA, up to each level's top: fine 63, 50, 45 and 63 on levels 0 to
                   3. A code above its level's top is not legal. A step moves f0 by at most
                   0.6% but near the top of level 0 at ff_hot (make fine-steps).
qcode4 to qcode0   Negative conductance. The tail of each cross-coupled pair is qcode/7
                   times a copy of one finger of its OTA's tail, so it follows the fine code
                   and the corner; full scale is 4.4 times the copy. qcode 0 turns the pairs
                   off.
=================  ======================================================================

f0 rises with the fine code within a coarse level. The levels overlap, so fcode as a whole is not
monotonic, and a search must pick the level first. Q rises with qcode until the resonator turns
unstable, and a qcode step also moves f0 by a few fine steps.

The native Q is Q at qcode 0, the resonator with its cross-coupled pairs off. The pairs can only
raise Q, so a part whose native Q lies above 12 can't be trimmed, and one whose native Q is very low
needs more qcode than there is. With the core extracted, native Q runs from 4.71 (fast devices,
1.62 V, 85 C, low R and C) to 10.96 (fast devices, 1.98 V, 85 C, high R and C) over the corners and
crossings (Crossings, operating points and fine steps).

The default codes are fcode 168 (level 2 at fine 40: fcode7, fcode5 and fcode3 set) and qcode 3
(qcode1 and qcode0 set), the trim at tt with the core extracted (the table of trimmed codes). They serve only at the typical
corner, because f0 at a fixed code spreads by about 2.4 times from ss_hot to ff_cold (Design
failures, "fcode range at the hot slow corner"). Every part must be trimmed.

The benches read f0 and Q from the response from (inp, inn) to (outp, outn). f0 is the centre of
the peak and Q is f0 over the -3 dB bandwidth. A resonator that oscillates can show the same
magnitude as a stable one, so the benches also read the sign of Q from the phase, which falls
through the peak only for a stable resonator. A code whose DC point shows more than 100 mV of
differential offset at either node counts as latched. A trim that measures magnitude alone should
confirm that the output decays at the chosen codes.

The codes hold f0 and Q only near the temperature and supply of the trim. At fixed codes f0 moves
about -0.22% a degree and leaves its 2% window within a few degrees of the trim temperature (Design
review, case 47), and the qcode that gives Q = 10 moves with the supply: at ss_cold the trim takes
qcode 4 at 1.62 V and qcode 24 at 1.55 V (table of trimmed codes). Each part is therefore trimmed at
the temperature and supply where it is used, and again when either moves, until the tuning loop is
built. Our benches trim at each point they judge: the codes of each corner of the rows (and
ss_cold at 1.55 V) stand in the table of trimmed codes, which ``make trim-table`` writes from the
trim bench's own search. The trim bench runs the search again at
every corner in CI and fails when its codes or the table's level ends differ. The search goes as
follows:

1. Set qcode to 0. For each coarse level, measure f0 at fine 0 and at its top. Leave out a level
   where no resonance can be read (the narrow levels at slow and hot corners).
2. Take the first level, in the fixed order 4.5, 8, 9.5 and 15 units, whose two ends bracket
   2 MHz. The narrowest pair that reaches 2 MHz runs the most tail current per gm, which gives the
   best IM3, and the tuning loop can only try levels in a fixed order and keep the first that
   brackets.
3. Bisect the fine code within that level and keep the fine code whose f0 lies nearest 2 MHz.
4. At that fcode, find by bisection the lowest qcode whose Q reaches 10 or that is unstable. Keep
   that code or the one below it, whichever is stable with Q nearer 10, inside 8 to 12.
5. At the chosen qcode, walk the fine code out from its first value until 2 MHz is bracketed again,
   and bisect once more. If the level no longer holds 2 MHz, repeat steps 1 to 3 at this qcode.
6. A level whose native Q at these codes lies below 4, the plan's floor, or whose Q can't be
   brought into 8 to 12, is refused, and the search goes on with the next level in order that
   brackets 2 MHz.

The trim fails when 2 MHz lies more than one fine step beyond the range of the working levels,
when every level that brackets 2 MHz is refused, or when the trimmed codes are unstable. The
benches allow 40 measurements a trim.

From the published design
-------------------------

The architecture is the fully differential gyrator band-pass of "Investigation and design of
frequency-selective circuits and devices in integrated implementation", chapter 4, designed on a
0.35 um CMOS process and simulated from 7.68 to 51.1 MHz. The summary of that dissertation does not
give the supply of the chapter 4 design. We carried the structure to the 1.8 V devices of SKY130
and a single 2 MHz channel, and changed the parts below.

.. list-table::
   :header-rows: 1
   :widths: 14 30 28 28

   * - part
     - published (chapter 4)
     - GOLF
     - why
   * - devices and supply
     - 0.35 um CMOS (4.1)
     - nfet_01v8 and pfet_01v8 at 1.62 to 1.98 V
     - The specification's devices and supply range. pfet_01v8 leaves the PMOS load gates near
       0.3 V at ss_cold, which shaped the CMFB (Design review, case 4).
   * - centre frequency
     - 7.68 to 51.1 MHz in seven steps of Gm (table 4.2)
     - 2 MHz, trimmed in each part
     - The sensor carrier. The trim covers process and temperature rather than a 7:1 range.
   * - gyrator OTA
     - Single-stage fully differential OTA with active loads (M7, M8) and source degeneration
       (M3 to M6, a = 2) for linearity. M1 and M2 are 16 um wide at L = 0.35 um, for Gm = 100 uS at
       a tail current of 56 uA (4.3.1).
     - Plain NMOS pair (L = 6 um) with PMOS current-source loads, no degeneration.
     - The specification asks for plain pairs. The price is linearity. The gyrator pairs make 35.8
       to 96.4% of the IM3 product on the schematics, the cross-coupled pairs and, at the slow
       corners, the loads most of the rest (IM3 product by block), and the IM3 row is out of reach. The long channel keeps the pairs' flicker noise down (Design failures, "Flicker
       noise of the gyrator pairs").
   * - frequency control
     - Three gm cells of 50, 100 and 200 uS in parallel, each switched by turning its tail current
       on or off, for 50 to 350 uS in steps of 50 uS. Small tail-current changes (under 10 to 15%)
       can add a finer trim (4.3.2).
     - Pair segments of 4.5, 3.5, 1.5 and 5.5 units on one shared tail, the last three switched at
       their common sources by a decode of fcode6 and fcode7, and a 6-bit trim of that tail over
       1 + 63/88 up to each level's top.
     - The published cells are switched to keep about the same linear range at every frequency
       (4.5). GOLF switches width on one tail for the same reason, since the pairs' current per gm
       sets IM3. Segments with their own tails and a trim of the tail current left ff_cold at
       -29.6 dBc (Design failures, "Trim by tail current lowered the pairs' overdrive at cold and
       fast corners").
   * - Q control
     - A cross-coupled pair (M9, M10) at each OTA output, set by a current I_negR from its own pin.
       Q is 5.3 to 6.9 without it and about 40 with it (4.3.2, 4.4, table 4.2). I_negR flows
       through the loads, whose output conductance then rises when I_negR nears the tail current
       (4.3.2).
     - A cross-coupled pair in its own cell at each node, its current supplied by the node's loads,
       with its tail at qcode/7 times a copy of one tail finger of the OTA that drives the node.
     - At a fixed current the cancelled share of the loss grows about 2.4 times from ss_hot to
       ff_cold, so a code that gives Q = 10 at ss_hot oscillates at ff_cold (Design review,
       case 2). With the copy, the cancelled conductance follows the OTA's.
   * - common-mode feedback
     - One CMFB sets OTA1's output. OTA2's output common mode comes from OTA0, in simulation from a
       source through resistors above 1 GOhm, and OTA2's loads take their gates from OTA1's CMFB
       (4.4).
     - One resistive-sense CMFB at each node, folded into the PMOS diode that is the node's gate
       line, biased from one tail finger of the OTA that drives the node.
     - The input OTA is a transistor stage with current-source outputs and sets no common mode.
       An NMOS error pair can't reach a gate line near 0.3 V, hence the fold (Design review,
       case 4).
   * - input stage
     - OTA0 is an ideal voltage-controlled current source in the simulations, and Gm0 is retuned
       with Gm for 0 dB at the peak (4.4).
     - golf_ota_in, the gyrator OTA's structure at about a tenth of its gm, switched by the same
       fcode.
     - No ideal element stands in the IP. The shared fcode keeps Gm0 in step with Gm.
   * - output
     - Taken across C2, the node that OTA0 drives (4.4). The summary describes no output buffer.
     - Node 1 through NMOS source followers (golf_buf) to outp and outn.
     - With the ADC's 2 pF on node 1, f0 moved by 10.05% when the ADC opened its sampling switch.
       Behind the followers it moves by 0.009% (Design review, case 11).

Results at every corner
-----------------------

Every figure below comes from one CI run (``.ci/run`` in a fresh clone of commit 585aa00, ``signoff
run signoff/golf.toml``) with the core extracted: golf_core as drawn, extracted with capacitance,
and the other blocks as schematics with estimated wire loads, but the row at the default codes,
which comes from the function bench on commit b6bc259 (default codes 168/3; the CI run read
16.88 dB at the former 168/1). signoff's own table (build/signoff/golf/spec) labels these rows
"schematic", the kind "models" configuration's word for the run; the netlist it gave the benches
holds the flat extracted golf_core. Each corner's codes come from the table of trimmed codes
(benches/trimmed_codes.toml), which the trim bench holds to its own search at every corner. The
margin is the worst figure's distance from the limit.

.. list-table::
   :header-rows: 1
   :widths: 30 11 8 8 8 8 8 9 10

   * - row (bench)
     - limit
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
     - worst
     - margin
   * - rejection at 1 and 3 MHz, default codes, dB (function)
     - >= 15
     - 18.6
     - 
     - 
     - 
     - 
     - 18.6
     - 3.6 dB
   * - rejection at 1 and 3 MHz, trimmed, dB (function_trimmed)
     - >= 15
     - 18.8
     - 18.6
     - 18.7
     - 19.0
     - 18.8
     - 18.6
     - 3.6 dB
   * - f0 after trim, MHz (trim)
     - 1.96 to 2.04
     - 2.002
     - 1.999
     - 2.001
     - 1.997
     - 2.001
     - 1.997
     - 0.037 MHz
   * - Q after trim (trim)
     - 8 to 12
     - 9.96
     - 9.78
     - 9.67
     - 10.29
     - 9.89
     - 9.67
     - 1.67
   * - IM3, 50 mV a tone at the output, dBc (im3)
     - <= -40
     - -35.87
     - -30.78
     - -31.93
     - -37.28
     - -38.30
     - -30.78
     - missed by 9.22 dB
   * - output noise, 1 to 3 MHz, uV rms (noise)
     - <= 250
     - 205.9
     - 171.5
     - 204.5
     - 219.8
     - 236.4
     - 236.4
     - 13.6 uV
   * - zero-input output 20 us after the ramp, mV (startup)
     - <= 1
     - 0.000
     - 0.000
     - 0.000
     - 0.000
     - 0.000
     - 0.000
     - 1.000 mV
   * - common modes against vcm, mV (startup)
     - <= 25
     - 2.9
     - 1.1
     - 2.3
     - 3.7
     - 2.7
     - 3.7
     - 21.3 mV
   * - vcm and output common mode against steady supplies, mV (startup)
     - -10 to 10
     - 0.017
     - -0.015
     - 0.001
     - 0.052
     - 0.018
     - 0.052
     - 9.95 mV
   * - supply current against steady supplies, % (startup)
     - -5 to 5
     - -0.0003
     - 0.0015
     - -0.0003
     - -0.0013
     - -0.0004
     - 0.0015
     - 5.0 %
   * - supply current, iref included, uA (startup)
     - <= 240 at tt
     - 229.5
     - (213.4)
     - (265.2)
     - (241.3)
     - (224.6)
     - 229.5
     - 10.5 uA
   * - CMFB phase margin, trimmed and extreme codes, deg (stability)
     - >= 45
     - 57.6
     - 59.5
     - 64.1
     - 52.2
     - 49.8
     - 49.8
     - 4.8 deg
   * - f0 shift when the ADC opens its switch, % (adc_switch)
     - <= 2
     - 0.019
     - 0.015
     - 0.025
     - 0.014
     - 0.024
     - 0.025
     - 1.975 %
   * - model IM3 against transistors, dB (im3)
     - <= 3
     - 1.63
     - 0.61
     - 0.08
     - 0.77
     - 1.85
     - 1.85
     - 1.15 dB
   * - cancelled conductance a side, full qcode, uS (negr)
     - >= 2
     - 10.00
     - 11.39
     - 10.41
     - 12.89
     - 9.27
     - 9.27
     - 7.27 uS

The supply row is judged at tt alone; the other corners' currents are shown in brackets. The
cancelled-conductance row is the project's own: it guards the cross-coupled pairs, and its limit is
the plan's least gm a device. The IM3 transient runs with a 5 ns step for 47.5 us after the tones
start, and the tones and their products are fitted over three windows of 25 us, 5 us apart from
12.5 us on; the last gives the figures, and the three agree within 0.015 dB at every corner (0.007,
0.002, 0.006, 0.015 and 0.011 dB at tt, ss_cold, ss_hot, ff_cold and ff_hot). The table's codes are
those of the trim bench's own search at every corner: no level, fine step or qcode step apart, and
level ends within 0.00004%.

Beside the rows, the same run gives:

==============================================  ==========  ==========  ==========  ==========  ==========
figure (bench)                                  tt          ss_cold     ss_hot      ff_cold     ff_hot
==============================================  ==========  ==========  ==========  ==========  ==========
fcode, qcode from the table (trim)              168, 3      160, 4      251, 21     45, 6       161, 6
native Q at qcode 0 (trim)                      6.94        6.66        5.22        5.33        6.02
f0 at the working levels' ends, qcode 0, MHz    1.15, 2.74  1.59, 2.81  1.18, 2.04  1.66, 3.91  1.18, 2.83
gain at f0, dB (trim)                           -0.25       -0.47       -0.51       0.15        -0.34
least saturation margin, mV (startup)           59.3        97.8        33.3        38.8        46.5
least margin of the PMOS loads, mV (startup)    288.2       130.9       77.1        414.7       483.4
vcm, V (startup, steady supplies)               1.228       1.253       1.203       1.315       1.192
output common mode, V (startup, same)           0.521       0.481       0.512       0.571       0.539
==============================================  ==========  ==========  ==========  ==========  ==========

At ss_cold and ss_hot the trim leaves the 4.5-unit level out, its ends unreadable at qcode 0 (its -3
dB band runs off the sweep), so the f0 range starts at the 8-unit level. The loads keep 77.1 mV or
more above their vdsat, against the 59 mV peak of the two tones on each side of node 1. The
operating-point run (``make oppoints`` on the circuit of commit a68db04, on the schematics with the
drawn core's wiring) finds the tails, copies, loads, DAC and pairs saturated at every corner and
crossing, each tail finger at its ratio within 2% at every corner, and the exceptions listed under
What is not met (Crossings, operating points and fine steps).

The gyrator core alone (signoff/golf_core.toml) passes DRC with no error and LVS against its
schematic, and its extracted netlist trims to a Q of 9.97, 9.93 and 9.85 at tt, ss_cold and
ff_hot (core bench, same CI run): that configuration signs off (SIGNOFF PASS).

Yield
-----

The yield row takes 50 mismatch samples with fixed seeds at 1.62 V, ss, -40 C (yield bench, same
run, extracted core). Each sample runs at the table's codes for that point, trimmed on the nominal
part (fcode 160, qcode 4), as a part trimmed at this corner would. A sample takes its operating point
from a supply ramp (read 6 us after it), reads Q and its sign from the AC phase through the peak,
and runs a kicked transient only where that reading is unclear (an operating point more than 25 mV
from the ramp's end, no readable peak, or Q above 40 in magnitude); it passes with Q from 7 to 14
and, where kicked, a ringing that decays under 1 mV.

===========================================  =====================================
figure                                        value
===========================================  =====================================
samples with Q from 7 to 14 and no ringing    50 of 50 (row limit 0.92, so 46)
Q over the samples                            7.18 to 11.60
f0 over the samples                           1.949 to 2.054 MHz
static output offset at the operating point   -4.2 to +7.6 mV
samples kicked                                0 of 50
at 1.55 V (stretch row)                       31 of 50 (0.62); nominal trimmed to
                                              fcode 161, qcode 24, Q 9.63, native Q 4.51;
                                              Q over the samples 4.05 to 21.4;
                                              0 of 50 kicked
===========================================  =====================================

At the nominal circuit's codes, f0 spreads beyond the f0 row's 2% over mismatch; each part is
trimmed on its own response. The start-up row judges the nominal circuit, as the specification
sets it; a real part adds its static offset, up to 7.6 mV over these samples, which the ADC's
offset calibration must take. A sample costs 18.2 CPU seconds on average at 1.62 V and 18.6 at
1.55 V in the same CI run, with 8 runs sharing 8 cores.

Curves
------

The first three curves come from doc/plots.py (``make plots`` on commit 8c77d19: the trim bench at
each corner, core extracted, then every legal fcode at the trimmed qcode), on the circuit with 110
kohm sense resistors, whose trim gave Q of 9.3 to 10.2 at fcodes within one fine step of the present
trim's; a run on the present circuit had not finished ff_cold after 108 minutes when we stopped it.
The fourth comes from doc/im3_level.py (``make im3-plot`` on the CI run of commit 585aa00).

.. image:: response.png

The response from the source to outp-outn at the trimmed codes, five corners.

.. image:: f0_range.png

f0 against every legal fcode (each level up to its top) at each corner's trimmed qcode, the trimmed
code ringed, 1.96 to 2.04 MHz shaded. f0 falls at some coarse steps because the levels overlap. At
ss_hot level 0 (fcode 0 to 63) and at ss_cold fcode 50 to 63 give no readable peak. Level 0 at
ff_hot bends up near its top, where its tail leaves saturation (Crossings, operating points and
fine steps).

.. image:: noise.png

Output noise density of outp-outn at the trimmed codes, 1 and 3 MHz marked.

.. image:: im3_level.png

IM3 against the output tone from the model of each corner (lines; a long record, model only), with
the transistor two-tone runs as dots (im3 bench) and squares (20 and 100 mV input scale at tt, run
by the plot script). By the model, IM3 meets -40 dBc up to a tone of 35.8 mV at tt, 28.4 at
ss_cold, 30.5 at ss_hot, 41.6 at ff_cold and 40.9 mV at ff_hot (read between the plotted levels).

=========================  =========================  ==============
tt, codes 168/3, a tone    model                      transistors
=========================  =========================  ==============
20.6 mV                    -49.3 dBc (at 20.7 mV)     -50.1 dBc
49.9 mV                    -34.2 dBc (at 50.5 mV)     -35.9 dBc
92.0 mV                    -23.9 dBc (at 93.6 mV)     -25.2 dBc
=========================  =========================  ==============

The model takes the transistor runs' input levels; its tones come out within 1.7% of theirs. The
plot script's own transistor runs use the im3 bench's record.

.. image:: layout.png

The drawn core, 483 by 306 um (``make layout-plot`` on commit b6bc259, the drawing of commit
a68db04).

The model
---------

The model (golf/model.py) is the gyrator's two node equations. The im3 bench (with
golf/model_bench.py) measures the blocks where they sit, at each corner and its trimmed codes, on the extracted core:
floating sources hold node 1 and node 2 at a differential voltage while the CMFB sets their common
mode, and the current through a hold is what the node's blocks draw. Each block's i(v) from -0.5 to
0.5 V is traced along a slow triangle in time, and its odd part is fitted with an odd polynomial.
The blocks are the two gyrator OTAs, the input OTA, each node's losses (qcode 0), each
negative-conductance cell (the trimmed qcode less qcode 0) and the output followers. The linear
part of both nodes is their admittance matrix from AC at 2 MHz; each block adds what its curve holds
beyond its slope. Cross terms between the two nodes inside one block, and the correlation of the
two nodes' noise, are left out.

Fit orders (im3 bench, same run): the 1% rule gives the first order of each block, and all orders
then rose together by two until the model's IM3 moved by less than 0.5 dB.

=======  ======  ==========  ==========  ======  ========
corner   OTAs    input OTA   losses      cells   buffer
=======  ======  ==========  ==========  ======  ========
tt       7       7           9           11      7
ss_cold  7       7           9           11      7
ss_hot   7       7           9           7       7
ff_cold  7       7           7           11      7
ff_hot   7       7           7           9       7
=======  ======  ==========  ==========  ======  ========

Model against transistors (im3 bench, same run), at the input levels of the bench's own transistor
two-tone run; the model's noise is the noise bench's, beside its .noise.

=======  =========  ================  =========  ========  ==========  ===========
corner   f0, Q      transistor IM3    model IM3  distance  model       filter
         (model)    (output tones)                         noise       .noise
=======  =========  ================  =========  ========  ==========  ===========
tt       2.004,     -35.87 dBc        -34.24     1.63 dB   205.9 uV    205.9 uV
         9.94       (49.8, 50.1 mV)
ss_cold  2.001,     -30.78 dBc        -30.18     0.61 dB   171.5 uV    171.5 uV
         9.76       (49.6, 49.9 mV)
ss_hot   2.005,     -31.93 dBc        -31.85     0.08 dB   204.5 uV    204.5 uV
         9.63       (49.5, 49.8 mV)
ff_cold  1.998,     -37.28 dBc        -36.51     0.77 dB   219.8 uV    219.8 uV
         10.29      (49.7, 50.1 mV)
ff_hot   2.003,     -38.30 dBc        -36.44     1.85 dB   236.4 uV    236.4 uV
         9.87       (49.8, 50.2 mV)
=======  =========  ================  =========  ========  ==========  ===========

The model's noise runs the nodes' short-circuit noise currents (.noise with both nodes held)
through the linear part of its node equations, adds the followers' own noise, and integrates from
1 to 3 MHz.
GOLF has no clocked block, so .noise covers it; ngspice's transient is noiseless, and no noise was
simulated in time.

We did not run the IM3 spread over the mismatch samples' fitted blocks: each sample would need its
own trim and block sweeps on the extracted core, about as long as a yield sample, and CI has no
room for it.

What is not met
---------------

- **IM3**, -40 dBc at 50 mV a tone: -35.87, -30.78, -31.93, -37.28 and -38.30 dBc at tt, ss_cold,
  ss_hot, ff_cold and ff_hot (im3 bench, same run), missed by 1.70 to 9.22 dB; the stretch row
  (-46 dBc) too. The sign-off prints the row as unmet and recorded out of
  reach on five attempts, each with its own record (IM3 attempts 1 to 5), with the dynamic-range
  budget in Design failures. The best figures per corner were -41.6 dBc at tt (attempt 2, at
  319 uA, over the supply row), -32.0 at ss_cold (attempt 1), -37.4 at ss_hot (attempt 1), -37.28 at
  ff_cold (the present circuit) and -44.5 at ff_hot (attempt 2). On attempt 5's circuit with 110 kohm sense resistors the
  same bench read -35.89, -30.46, -31.64, -35.82 and -37.69 dBc (CI run of commit 3bc552a); the
  present 90 kohm gains 1.5 dB at ff_cold, 0.6 dB at ff_hot and 0.3 dB at ss_cold and ss_hot, and
  reads the same at tt within 0.02 dB.
  The supply row at tt, the loads' headroom at 1.62 V, the level set and the noise row at ff_hot
  bound the range (IM3 attempt 5).
- **Yield at 1.55 V** (stretch): 31 of 50 (0.62) against 0.92. The nominal part trims to fcode 161,
  qcode 24 from a native Q of 4.51, and the samples spread in Q from 4.05 to 21.4.
- **Fine steps**: level 0 at ff_hot, which stands at 1.17 to 1.76 MHz there, steps 1.663% near its
  top, and level 3 at tt and levels 2 and 3 at ff_cold were not measured on this circuit, the sweep
  stopped before them (Crossings, operating points and fine steps). Every other level steps at most
  0.59% and rises at every fine code.
- **The first qcode step** near Q = 10 moves Q by more than 0.8 where native Q is high (from 9.08
  to 10.64 with fast devices, high R and C, at 1.62 V and 85 C, make crossings): the DAC's step is
  1/31 of a full scale set for the lowest native Q, at 85 C, which is too coarse there (Design
  review, case 43).
- **Operating points**: the diode leg's replica works into triode at the hot fast points (up to
  39.1 mV at ff_hot), and the fold cascode XNK of the CMFB at 1.98 V and 85 C by design; at ff,
  1.62 V, 85 C a tail finger carries its ratio 2.47% low, 0.47% beyond the 2% (Crossings, operating
  points and fine steps).
- **The tuning loop** (golf_cal, golf_comp, golf_tune, its loop bench, its logic bench and flow) is
  not built yet; its rows stand in signoff/pending.
