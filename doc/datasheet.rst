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

    inp ─┐            node 1 (11 pF MIM a side)                         node 2 (11 pF MIM a side)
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
                                            followers, common mode 0.41 to 0.47 V
vcm                         output          common-mode reference for the driving stage,
                                            1.07 to 1.24 V, drives gates only
iref                        input           reference current, 10 uA sourced into the pin
fcode0 to fcode5            static input    frequency code, CMOS levels
qcode0 to qcode4            static input    Q code, CMOS levels
==========================  ==============  ===================================================

The common modes of outp, outn and vcm are from one operating point a corner of the benches'
whole-filter deck (golf/testbench.py) at each corner's trimmed codes, on the netlists of a CI run
with the core extracted, run outside CI.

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
fcode5, fcode4     Coarse level, the pair width. fcode4 adds 3 units and fcode5 adds 7 units
                   to the 6 that are always on, so the four levels have 6, 9, 13 and 16 units.
                   The units are switched at their common sources onto one shared tail, so gm
                   moves while the tail current stays put. The input OTA and the vcm replica
                   switch with the same bits.
fcode3 to fcode0   Fine code, the tail current. The tail runs at 1 + fine/22 of its base
                   current, from 1 to 1 + 15/22, in the gyrator OTAs and the input OTA.
qcode4 to qcode0   Negative conductance. The tail of each cross-coupled pair is qcode/8
                   times a small copy of its OTA's tail current, so it follows the fine code
                   and the corner. qcode 0 turns the pairs off.
=================  ======================================================================

f0 rises with the fine code within a coarse level. The levels overlap, so fcode as a whole is not
monotonic, and a search must pick the level first. Q rises with qcode until the resonator turns
unstable, and a qcode step also moves f0 by a few fine steps.

The native Q is Q at qcode 0, the resonator with its cross-coupled pairs off. The pairs can only
raise Q, so the native Q of a part must lie below the target for the trim to work. A part whose
native Q is already above 11 can't be trimmed down, and one whose native Q is very low needs more
qcode than there is.

The default codes are fcode 34 (fcode5 and fcode1 set, the 13-unit level at fine 2) and qcode 1,
the trim at tt with the core extracted. They serve only at the typical corner, because f0 at a
fixed code spreads by about 2.4 times from ss_hot to ff_cold (Design failures, "fcode range at the
hot slow corner"). Every part must be trimmed.

The benches read f0 and Q from the response from (inp, inn) to (outp, outn). f0 is the centre of
the peak and Q is f0 over the -3 dB bandwidth. A resonator that oscillates can show the same
magnitude as a stable one, so the benches also read the sign of Q from the phase, which falls
through the peak only for a stable resonator. A code whose DC point shows more than 100 mV of
differential offset at either node counts as latched. A trim that measures magnitude alone should
confirm that the output decays at the chosen codes.

The trim that every command bench runs goes as follows:

1. Set qcode to 0. For each coarse level, measure f0 at fine 0 and at fine 15. Leave out a level
   where no resonance can be read (the narrow levels at slow and hot corners).
2. Of the levels whose two ends bracket 2 MHz, take the one with the widest margin on the
   logarithmic frequency scale.
3. Bisect the fine code within that level and keep the fine code whose f0 lies nearest 2 MHz.
4. At that fcode, find by bisection the lowest qcode whose Q reaches 10 or that is unstable. Keep
   that code or the one below it, whichever is stable with Q nearer 10.
5. At the chosen qcode, walk the fine code out from its first value until 2 MHz is bracketed again,
   and bisect once more. If the level no longer holds 2 MHz, repeat steps 1 to 3 at this qcode.

The trim fails when 2 MHz lies more than one fine step beyond the range of the working levels,
when Q at qcode 0 is already above 11, when no stable qcode reaches 9, or when the trimmed codes
are unstable. The benches allow 40 measurements a trim.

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
     - The specification asks for plain pairs. The price is linearity. The gyrator pairs make 79.5
       to 87.6% of the IM3 product on the schematics (IM3 product by block), and the IM3 row is out
       of reach. The long channel keeps the pairs' flicker noise down (Design failures, "Flicker
       noise of the gyrator pairs").
   * - frequency control
     - Three gm cells of 50, 100 and 200 uS in parallel, each switched by turning its tail current
       on or off, for 50 to 350 uS in steps of 50 uS. Small tail-current changes (under 10 to 15%)
       can add a finer trim (4.3.2).
     - Pair segments of 6, 3 and 7 units on one shared tail, the last two switched at their
       common sources (fcode4, fcode5), and a 4-bit trim of that tail over 1 + 15/22.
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
     - A cross-coupled pair in its own cell at each node, fed by its own PMOS legs, with its tail
       at qcode/8 times a small copy of the tail current of the OTA that drives the node.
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

Every figure below comes from one CI run (``.ci/run`` in a fresh clone of commit 441a9a3,
``signoff run signoff/golf.toml``) on the extracted core: golf_core as drawn, extracted with capacitance, and the
other blocks as schematics with estimated wire loads. signoff's own table (build/signoff/golf/spec)
labels these rows "schematic", the kind "models" configuration's word for the run; the netlist it
gave the benches holds the flat extracted golf_core. Each corner's codes are trimmed by the bench.
The margin is the worst figure's distance from the limit.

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
     - 18.5
     -
     -
     -
     -
     - 18.5
     - 3.5 dB
   * - rejection at 1 and 3 MHz, trimmed, dB (function_trimmed)
     - >= 15
     - 18.6
     - 18.5
     - 18.5
     - 18.5
     - 18.8
     - 18.5
     - 3.5 dB
   * - f0 after trim, MHz (trim)
     - 1.96 to 2.04
     - 2.012
     - 1.989
     - 2.000
     - 2.004
     - 2.015
     - 2.015
     - 0.025 MHz
   * - Q after trim (trim)
     - 8 to 12
     - 10.33
     - 9.88
     - 9.93
     - 10.01
     - 10.63
     - 10.63
     - 1.37
   * - IM3, 50 mV a tone at the output, dBc (im3)
     - <= -40
     - -28.4
     - -30.1
     - -32.9
     - -32.8
     - -29.7
     - -28.4
     - missed by 11.6 dB
   * - output noise, 1 to 3 MHz, uV rms (noise)
     - <= 250
     - 191.6
     - 167.4
     - 193.9
     - 198.1
     - 226.4
     - 226.4
     - 23.6 uV
   * - zero-input output 20 us after the ramp, mV (startup)
     - <= 1
     - 0.003
     - 0.003
     - 0.002
     - 0.003
     - 0.003
     - 0.003
     - 0.997 mV
   * - common modes against vcm, mV (startup)
     - <= 25
     - 3.0
     - 6.8
     - 9.0
     - 10.8
     - 11.2
     - 11.2
     - 13.8 mV
   * - supply current, iref included, uA (startup)
     - <= 240 at tt
     - 183.3
     - (226.6)
     - (239.9)
     - (204.5)
     - (181.1)
     - 183.3
     - 56.7 uA
   * - CMFB phase margin, trimmed and extreme codes, deg (stability)
     - >= 45
     - 52.6
     - 58.2
     - 59.0
     - 48.5
     - 47.8
     - 47.8
     - 2.8 deg
   * - f0 shift when the ADC opens its switch, % (adc_switch)
     - <= 2
     - 0.009
     - 0.007
     - 0.012
     - 0.007
     - 0.011
     - 0.012
     - 1.99 %
   * - model IM3 against transistors, dB (model)
     - <= 3
     - 0.87
     - 0.43
     - 0.09
     - 1.02
     - 0.67
     - 1.02
     - 1.98 dB
   * - cancelled conductance a side, full qcode, uS (negr)
     - >= 2
     - 9.0
     - 9.9
     - 6.3
     - 12.1
     - 8.4
     - 6.3
     - 4.3 uS

The supply row is judged at tt alone; the other corners' currents are shown in brackets. The
last two rows are the project's own: model_im3 is the specification's agreement of the model, and
negr_conductance guards the cross-coupled pairs (its limit is the plan's least gm a device). The IM3
transient runs with a 5 ns step; against 2 ns it moved IM3 by 0.07 dB at tt and 0.06 dB at ff_hot
at the same levels.

Beside the rows, the same run gives:

=========================================  ==========  ==========  ==========  ==========  ==========
figure (bench)                             tt          ss_cold     ss_hot      ff_cold     ff_hot
=========================================  ==========  ==========  ==========  ==========  ==========
trimmed fcode, qcode (trim)                34, 1       26, 4       60, 2       6, 3        33, 3
native Q at qcode 0 (trim)                 8.51        6.49        7.59        6.09        7.17
f0 at fcode 0 and 63, qcode 0, MHz (trim)  1.30, 2.68  1.38, 2.82  1.24, 2.06  1.81, 3.68  1.30, 2.69
gain at f0, dB (trim)                      -0.05       -0.87       -0.32       -0.10       +0.53
least saturation margin, mV (startup)      193         108         115         181         177
=========================================  ==========  ==========  ==========  ==========  ==========

The gyrator core alone (signoff/golf_core.toml, the same CI run) passes DRC with no error and LVS
against its schematic, and its extracted netlist trims to a Q inside 8 to 12 at tt, ss_cold and
ff_hot: that configuration signs off (SIGNOFF PASS).

Yield
-----

The yield row takes 50 mismatch samples with fixed seeds at 1.62 V, ss, -40 C (yield bench, same CI
run, extracted core). Each sample runs at the codes trimmed on the nominal circuit (fcode 26, qcode
4, Q 9.88), as a part trimmed once at test would.

===========================================  =====================================
figure                                        value
===========================================  =====================================
samples with Q from 7 to 14 and no ringing    50 of 50 (row limit 0.92, so 46)
Q over the samples                            7.57 to 12.37
f0 over the samples                           1.928 to 2.061 MHz
worst decay of a kick, 15 us on               growth 0.012, peak 0.012 mV
at 1.55 V (stretch row)                       no sample judged: the nominal circuit's
                                              Q trim runs out (Q 6.84 at qcode 31)
===========================================  =====================================

At the nominal circuit's codes, f0 spreads beyond the f0 row's 2% over mismatch; each part is
trimmed on its own response.

Curves
------

The first three are made by doc/plots.py (``make plots``) from the trim runs of the CI run of
commit 441a9a3, core extracted; the fourth by doc/im3_level.py (``make im3-plot``) from the model
bench's records of the same run.

.. image:: response.png

The response from the source to outp-outn at the trimmed codes, five corners.

.. image:: f0_range.png

f0 against fcode at each corner's trimmed qcode, the trimmed code ringed, 1.96 to 2.04 MHz shaded.
f0 falls at each coarse step because the levels overlap. At ss_hot fcode 0 to 15 give no readable
peak, and the top code reaches 2.06 MHz, 3% above 2 MHz.

.. image:: noise.png

Output noise density of outp-outn at the trimmed codes, 1 and 3 MHz marked.

.. image:: im3_level.png

IM3 against the output tone from the model of each corner (lines; a long record, model only), with
the transistor two-tone runs as dots (model bench) and squares (20 and 100 mV input scale at tt, run
by the plot script). By the model, IM3 meets -40 dBc up to a tone of 23.8 mV at tt, 26.8 at
ss_cold, 33.2 at ss_hot, 30.5 at ff_cold and 26.3 mV at ff_hot.

=========================  ==============  ==============
tt, codes 34/1, a tone     model           transistors
=========================  ==============  ==============
19.9 mV                    -43.0 dBc       -43.9 dBc
48.4 mV                    -28.2 dBc       -29.1 dBc
86.7 mV                    -18.2 dBc       -19.1 dBc
=========================  ==============  ==============

Both take the same input levels; the model's tones come out within 1% of the transistors'.

.. image:: layout.png

The drawn core, 337 by 276 um.

The model
---------

The model (golf/model.py) is the gyrator's two node equations. The model bench (golf/model_bench.py)
measures the blocks where they sit, at each corner and its trimmed codes, on the extracted core:
floating sources hold node 1 and node 2 at a differential voltage while the CMFB sets their common
mode, and the current through a hold is what the node's blocks draw. Each block's i(v) from -0.5 to
0.5 V is traced along a slow triangle in time, and its odd part is fitted with an odd polynomial.
The blocks are the two gyrator OTAs, the input OTA, each node's losses (qcode 0), each
negative-conductance cell (the trimmed qcode less qcode 0) and the output followers. The linear
part of both nodes is their admittance matrix from AC at 2 MHz; each block adds what its curve holds
beyond its slope. Cross terms between the two nodes inside one block, and the correlation of the
two nodes' noise, are left out.

Fit orders (model bench, CI run): the 1% rule gives the first order of each block, and all orders
then rose together by two until the model's IM3 moved by less than 0.5 dB.

=======  ======  ==========  ==========  ======  ========
corner   OTAs    input OTA   losses      cells   buffer
=======  ======  ==========  ==========  ======  ========
tt       11      15          13          19      11
ss_cold  7       7           7           11      7
ss_hot   7       7           9           11      7
ff_cold  7       7           7           13      7
ff_hot   11      13          11          15      11
=======  ======  ==========  ==========  ======  ========

Model against transistors (model bench, CI run). Both take the same input levels, set from the AC
gain for 50 mV a tone, in one transistor two-tone run; the im3 bench corrects the levels once more,
so its figures differ a little.

=======  =========  ================  =========  ========  ==========  ===========
corner   f0, Q      transistor IM3    model IM3  distance  model       filter
         (model)    (output tones)                         noise       .noise
=======  =========  ================  =========  ========  ==========  ===========
tt       2.012,     -29.11 dBc        -28.24     0.87 dB   191.6 uV    191.6 uV
         10.32      (49.6, 47.3 mV)
ss_cold  1.989,     -30.99 dBc        -30.56     0.43 dB   167.4 uV    167.4 uV
         9.88       (47.2, 46.3 mV)
ss_hot   2.000,     -33.46 dBc        -33.55     0.09 dB   193.9 uV    193.9 uV
         9.93       (48.5, 47.3 mV)
ff_cold  2.004,     -33.43 dBc        -32.41     1.02 dB   198.2 uV    198.1 uV
         10.01      (48.1, 47.3 mV)
ff_hot   2.015,     -30.24 dBc        -29.56     0.67 dB   226.6 uV    226.4 uV
         10.62      (49.9, 47.8 mV)
=======  =========  ================  =========  ========  ==========  ===========

The model's noise runs the nodes' short-circuit noise currents (.noise with both nodes held)
through its own node equations, adds the followers' own noise, and integrates from 1 to 3 MHz.
GOLF has no clocked block, so .noise covers it; ngspice's transient is noiseless, and no noise was
simulated in time.

We did not run the IM3 spread over the mismatch samples' fitted blocks: each sample would need its
own trim and block sweeps on the extracted core, about as long as a yield sample, and CI has no
room for it.

What is not met
---------------

- **IM3**, -40 dBc at 50 mV a tone: -28.4 to -32.9 dBc over the corners (im3 bench, CI run), missed
  by 7.1 to 11.6 dB; the stretch row (-46 dBc) too. Three recorded attempts and the dynamic-range
  budget are in Design failures ("IM3 and noise, the three recorded attempts", "Dynamic-range
  budget"). The best figures per corner were -41.6 dBc at tt (at 319 uA, over the supply row),
  -32.0 at ss_cold, -37.4 at ss_hot, -36.2 at ff_cold and -44.5 at ff_hot. Within 240 uA at tt and
  at 1.62 V, the pairs' overdrive and the loads' noise bound the range; the plain pairs carry 80 to
  88% of the product (IM3 product by block). The row stands in signoff/pending.
- **Yield at 1.55 V** (stretch): the nominal circuit's Q trim runs out of qcode (Q 6.84 at qcode 31),
  so no sample is judged.
- **Crossings** of slow devices with low R and C at 1.62 V fail the Q trim (Q 7.61 at qcode 31 at -40
  C, 2.75 at 85 C, schematic runs, Crossings); start-up and stability were not run at the crossings.
