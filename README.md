# GOLF

GOLF is a tunable 2 MHz band-pass filter for the inductive-sensing channel of a microcontroller on
SKY130. It is a fully differential gyrator Gm-C resonator: two identical OTAs and four grounded MIM
capacitors emulate a parallel LC tank, and a cross-coupled NMOS pair inside each gyrator node cancels
part of the loss to hold Q at 10 from a 1.62 V supply. Static frequency and Q codes trim it.

## Block diagram

```
 iref 10 uA ──► golf_bias ──► reference sinks for the three OTAs and the followers, and vcm

 inp ─┐            node 1 (10.7 pF MIM a side)                       node 2 (10.7 pF MIM a side)
 inn ─┴─► golf_ota_in ──►──────●─────────► golf_ota OTA1 ──────────►──────●
          (gm/10)              │                                           │
                               ◄──── golf_ota OTA2, output crossed ◄───────┘
                               │
                               └──► golf_buf (NMOS followers) ──► outp, outn ──► ADC, 2 pF a side
                golf_negr NR2 and golf_cmfb CM1 at node 1, NR1 and CM2 at node 2
```

| block | file | what it holds |
|---|---|---|
| golf | cells/golf.spice | top level: golf_bias, golf_ota_in, golf_core, golf_buf |
| golf_core | cells/golf_core.spice | OTA1, OTA2, NR1, NR2, CM1, CM2 and the MIM tank capacitors |
| golf_ota | cells/golf_ota.spice | gyrator OTA: NMOS pair of four segments switched in width by a level decode on one trimmed tail, PMOS loads |
| golf_ota_in | cells/golf_ota_in.spice | input OTA, the same structure at about a tenth of the gm |
| golf_negr | cells/golf_negr.spice | cross-coupled pair, a copy of its OTA's tail and the qcode tail DAC |
| golf_cmfb | cells/golf_cmfb.spice | resistive common-mode sense, NMOS error pair folded into the cascoded PMOS gate-line diode, biased from its OTA's tail |
| golf_buf | cells/golf_buf.spice | NMOS source followers from node 1 to outp and outn |
| golf_bias | cells/golf_bias.spice | wide-swing cascode mirror bank from iref (OTA references and follower sinks), vcm replica switched with the pair width by the same decode |

## Pins

| pin | direction | description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V, ground |
| inp, inn | input | differential input, common mode from vcm, driven through 500 ohm a side |
| outp, outn | output | band-pass output through the followers, common mode about 0.5 V, for the ADC's 2 pF a side |
| vcm | output | common-mode reference for the driving stage, gates only |
| iref | input | 10 uA sourced into the pin |
| fcode0 to fcode7 | static input | frequency code, CMOS levels: fcode0 to fcode5 fine, the tail current in steps of 1/88 (fine 0 to the level's top); fcode6 and fcode7 coarse, the pair level below |
| qcode0 to qcode4 | static input | Q code, CMOS levels, binary fraction of the tail copy |

| level | fcode7, fcode6 | pair width (units of 1.05/6 a side) | top fine code | fcode range |
|---|---|---|---|---|
| 0 | 0, 0 | 4.5 | 63 | 0 to 63 |
| 1 | 0, 1 | 8 | 50 | 64 to 114 |
| 2 | 1, 0 | 9.5 | 45 | 128 to 173 |
| 3 | 1, 1 | 15 | 63 | 192 to 255 |

A fine code above its level's top is not a legal code: the trim and the coming tuning loop never
set one. Level 2's top holds the supply within 235 uA at tt, where tt trims; level 1's top keeps tt
off level 1 and ff_hot on level 2, where the noise row holds (golf/testbench.py, LEVEL_TOPS).

## Results

The datasheet, doc/datasheet.rst, gives every row at every corner with its limit and margin, the
yield, the main curves, the model against the transistors, and what is not met. The figures below
come from `signoff run signoff/golf.toml` in a CI run (`.ci/run` in a fresh clone of commit 585aa00),
with the core drawn and extracted (capacitance only) and the other blocks as schematics with
estimated wire loads, at the corner named and the codes of the table of trimmed codes. The row at
the default codes comes from the function bench on commit b6bc259, which set the default codes to
the table's trim at tt (the CI run read 16.88 dB at the former qcode 1). The corners are tt (1.8 V,
27 C), ss_cold and ss_hot (1.62 V, -40 and 85 C, high R and C) and ff_cold and ff_hot (1.98 V, -40
and 85 C, low R and C).

| figure | limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | bench |
|---|---|---|---|---|---|---|---|
| rejection at 1 and 3 MHz, default codes (dB) | >= 15 | 18.6 |  |  |  |  | function |
| rejection at 1 and 3 MHz, trimmed (dB) | >= 15 | 18.8 | 18.6 | 18.7 | 19.0 | 18.8 | function_trimmed |
| f0 after trim (MHz) | 1.96 to 2.04 | 2.002 | 1.999 | 2.001 | 1.997 | 2.001 | trim |
| Q after trim | 8 to 12 | 9.96 | 9.78 | 9.67 | 10.29 | 9.89 | trim |
| native Q (qcode 0) | 4 to 8 (plan) | 6.94 | 6.66 | 5.22 | 5.33 | 6.02 | trim |
| fcode, qcode from the table of trimmed codes | | 168, 3 | 160, 4 | 251, 21 | 45, 6 | 161, 6 | trim |
| trim search against the table: levels, fine and qcode steps apart | 0 (ours) | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 | trim |
| trim search against the table: level ends (%) | <= 0.5 (ours) | 2.26e-05 | 1.65e-05 | 1.56e-05 | 2.29e-05 | 3.32e-05 | trim |
| f0 at the ends of the working levels, qcode 0 (MHz) | | 1.15, 2.74 | 1.59, 2.81 | 1.18, 2.04 | 1.66, 3.91 | 1.18, 2.83 | trim |
| gain at f0 (dB) |  | -0.25 | -0.47 | -0.51 | 0.15 | -0.34 | trim |
| IM3, 50 mV a tone at the output (dBc) | <= -40 | -35.9 | -30.8 | -31.9 | -37.3 | -38.3 | im3 |
| output noise, 1 to 3 MHz (uV rms) | <= 250 | 205.9 | 171.5 | 204.5 | 219.8 | 236.4 | noise |
| zero-input output 20 us after the ramp (mV) | <= 1 | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 | startup |
| common modes against vcm (mV) | <= 25 | 2.9 | 1.1 | 2.3 | 3.7 | 2.7 | startup |
| vcm and output common mode against steady supplies (mV) | <= 10 | 0.017 | -0.015 | 0.001 | 0.052 | 0.018 | startup |
| supply current against steady supplies (%) | <= 5 | -0.0003 | 0.0015 | -0.0003 | -0.0013 | -0.0004 | startup |
| supply current, iref included (uA) | <= 240 at tt | 229.5 | 213.4 | 265.2 | 241.3 | 224.6 | startup |
| least saturation margin, conducting signal path (mV) |  | 59.3 | 97.8 | 33.3 | 38.8 | 46.5 | startup |
| least saturation margin of the PMOS loads (mV) |  | 288.2 | 130.9 | 77.1 | 414.7 | 483.4 | startup |
| CMFB phase margin, trimmed and extreme codes (deg) | >= 45 | 57.6 | 59.5 | 64.1 | 52.2 | 49.8 | stability |
| f0 shift when the ADC opens its sampling switch (%) | <= 2 | 0.019 | 0.015 | 0.025 | 0.014 | 0.024 | adc_switch |
| IM3 of the record's three 25 us windows, largest difference (dB) |  | 0.007 | 0.002 | 0.006 | 0.015 | 0.011 | im3 |
| model IM3 against transistors, same levels (dB) | <= 3 | 1.63 | 0.61 | 0.08 | 0.77 | 1.85 | im3 |
| model IM3 at the transistor run's levels (dBc) |  | -34.2 | -30.2 | -31.9 | -36.5 | -36.4 | im3 |
| model noise against .noise, 1 to 3 MHz (uV rms) | | 205.9, 205.9 | 171.5, 171.5 | 204.5, 204.5 | 219.8, 219.8 | 236.4, 236.4 | noise |
| yield, 50 mismatch samples, Q 7 to 14 and no ringing | >= 0.92 | | 1.00 | | | | yield |
| yield at 1.55 V (stretch) | >= 0.92 | | 0.62 | | | | yield |
| cancelled conductance a side, full qcode (uS) | >= 2 (ours) | 10.00 | 11.39 | 10.41 | 12.89 | 9.27 | negr |

The supply row is judged at tt alone, and the supply current at tt leaves 4.4% of its limit. At
ss_cold the 50 samples hold Q from 7.18 to 11.60 and f0 from 1.949 to 2.054 MHz at the nominal
part's codes; at 1.55 V (the stretch row) the nominal part trims to fcode 161, qcode 24 (native
Q 4.51) and 31 of the 50 samples pass, with Q from 4.05 to 21.4. The gyrator core alone
(signoff/golf_core.toml, bench core, extracted) trims to a Q inside 8 to 12 at tt, ss_cold and
ff_hot, and its layout passes DRC and LVS: that configuration signs off.

The model's orders and its IM3 against tone level are in the datasheet. The IM3 transient runs with
a 5 ns step for 47.5 us after the tones start: a fit of the tones and their products over three
windows of 25 us, 5 us apart from 12.5 us on, whose IM3 agrees within 0.015 dB at every corner; the
last window gives the figures.

IM3 is the design's principal risk and stands out of reach on five recorded attempts (doc/attempts/,
the dynamic-range budget in doc/failures.rst), which the sign-off prints as such; each block's share
of the product is in doc/im3_shares.rst. The trim takes the narrowest pair level that brackets
2 MHz with a native Q of at least 4, so the pairs run the most current per gm that the codes allow:
the supply row at tt, the loads' headroom at 1.62 V, the level set and the noise row at ff_hot bound
the range, and IM3 misses -40 dBc by 1.7 to 9.2 dB. The six crossings trim, start and hold their CMFB
loops (doc/crossings.rst, with the operating points and the fine steps and what stays open there).
Everything open stands in `signoff/pending`.

## Design notes

The gyrator OTAs are plain NMOS pairs (L = 6, in half units of 0.525 um) on one tail of 56
fingers, with PMOS loads of 8 fingers of 3/2 on the node's gate line, long and wide enough to stay
saturated at 1.62 V and -40 C on every level that trims there. The pair has four segments: one
always on and three switched at their common sources by a level decode of fcode6 and fcode7 (segment
1 on levels 1 to 3, segment 2 on levels 2 and 3, segment 3 on level 3), which gives levels of 4.5, 8,
9.5 and 15 units; gm moves with width while the current stays put. Two binary bits can't place four
such levels (doc/failures.rst). The six fine bits (fcode0 to fcode5) trim the tail from 55 to 94 uA
(0.98 uA a finger times 1 + fine/88), up to each level's top. The trim takes the first level,
narrowest pair first, whose ends (fine 0 and its top) bracket 2 MHz at qcode 0, because the
narrowest level runs the most current per gm and so the best IM3; the tuning loop will try the
levels in the same fixed order. A level whose ends cannot be measured at qcode 0 is left out and
printed, and a level whose native Q lies below 4, or whose Q can't be trimmed into 8 to 12, is
refused for the next one that brackets, and printed. The tank is 10.7 pF of MIM a side, and the
drawn core adds 0.79 to 0.81 pF of wiring to each node (Magic's extraction of the core in the CI
run of commit 585aa00).

The tail's diode sits at the tail's own drain voltage: a copy of the pair in its leg, segments at
the pair's W/L per uA with their gates on vcm and switched with the pair's, puts the diode's drain
where the pair puts the tail's, so a tail finger carries its ratio to the diode. The tail, its diode
and the copies of one tail finger for the CMFB and the negative-conductance DAC are fingers of 3/2.
The copies work under cascodes in weak inversion whose gates sit one 75 kohm drop of the diode's
current above the tail's gate, which holds the copies near the tail's drain voltage and the cascodes
saturated down to 1.55 V. Every ratioed device is drawn in fingers of one width, at least 0.5 um
(0.42 um for the code logic).

vcm comes from a scaled copy of one pair side in golf_bias, switched in width by the same decode, on a
0.17 V resistor drop at a fixed 3.0 uA, so the tails keep their drop at every corner's trimmed codes
(not at the top fine codes of level 0 at ff_hot: doc/crossings.rst). Each negative-conductance cell
copies one tail finger of the OTA that drives its node, and qcode sets a binary fraction of that
copy, up to 4.4 times it. The CMFB senses each node through 90 kohm a side, most of the node's loss.
Each CMFB is biased from one tail finger of the same OTA; its fold and tail currents equal that
finger, seven gate-line units give the 3.5 fingers one load finger needs, the fold's diode works
under a cascode that holds it at the gate line's voltage, and a cascode gives the gate-line diode
about the loads' Vsd. Node 1 reaches outp and outn through NMOS source followers, so the ADC's
sampling capacitor is not part of the tank.

The measurement code is the package `golf` (trim search, AC peak with the sign of Q, two-tone
IM3, noise integral, ringing, Tian's loop gain), with its tests in `tests/`. The benches are
`benches/function.sp` and the commands in `golf/bench.py` (the whole filter), `golf/mismatch.py`
(the yield samples), `golf/core.py` (the core alone) and `golf/model_bench.py` (the model's block
sweeps and the negative-conductance gate). No bench reads what another bench wrote. The design
review's table is `doc/design_review.rst`, each design failure met on the way is in
`doc/failures.rst`, each recorded IM3 attempt in `doc/attempts/`, the crossing runs in
`doc/crossings.rst` (`make crossings`, outside CI), and each block's share of the IM3 product in
`doc/im3_shares.rst` (`make im3-shares`, outside CI).

## Trimmed codes

The codes hold f0 and Q only near the temperature and supply of the trim, so each part is trimmed
where it is used, and again when its temperature or supply moves, until the tuning loop is built
(datasheet, Codes and trim). Our benches trim at each point they judge: the codes of each point that
a CI row judges (the five corners, and ss_cold at 1.55 V for the stretch yield) stand in
`benches/trimmed_codes.toml`. `make trim-table` writes that file from the trim bench's own search at
each point (9 min 20 s and 39.5 CPU minutes on 8 cores for commit a68db04). A line holds fcode and qcode, or says untrimmable, and
the f0 of each coarse level's bottom and top fine code at that qcode, within which f0 follows
(1 + fine/88)^p. Every CI bench at trimmed codes reads its line and fails without one. The trim
bench reads f0 and Q at the table's codes (rows f0 and q), then searches again and prints how far
its search lies from the table: levels, fine steps and qcode steps apart, and the level ends' largest
difference (project rows trim_table_*, at most 0 steps and 0.5%). A circuit change that leaves the
table stale fails CI there. Runs outside CI (crossings, IM3 shares, plots) search for their own
codes and print them.

The core is drawn by `layout/golf_core.tcl` (`make layout`, about 7 s) from the kit's generators:
the tank array with each node's halves mirrored and dummy units at its ends, both gyrator OTAs with
their pair segments interleaved about one centre, both negative-conductance cells and both CMFB
amplifiers, wired by the script on fixed tracks. It measures 483 by 306 um. `signoff/golf_core.toml`
checks it (DRC, LVS against `build/schematic/golf_core.spice`, which `make schematic` types out from
the four cells, and extraction with capacitance) and trims the extracted core alone; the whole
filter's rows in `signoff/golf.toml` run with that extracted core and the other blocks as
schematics.

![layout](doc/layout.png)

## The model

`golf/model.py` is the resonator's two node equations, each block a fitted odd polynomial. The
im3 bench measures the blocks where they sit (`golf/model_bench.py`), at the corner and the table's
codes: floating
sources hold node 1 and node 2 at a differential voltage while the CMFB sets their common mode, and
the current through a hold is what the node's blocks draw. Each block's i(v) from -0.5 to 0.5 V is
traced along a slow triangle in time (a DC sweep needed gmin stepping at most points), its odd part
is fitted at rising order until the error is under 1% of full scale, and all orders then rise
together until the model's IM3 moves by less than 0.5 dB. The linear part of both nodes is the
admittance matrix read by AC at 2 MHz. The model integrates the two nodes in time with the IM3
row's two tones, at the input levels of the im3 bench's own transistor two-tone run, and the bench
prints the distance between the two (row model_im3). The noise bench estimates the output noise
from the nodes' short-circuit noise currents through the same linear part and prints it beside the
whole filter's .noise. The bench negr reads each negative-conductance cell's conductance at full
qcode the same way, for the planted fault of the pair wired as diodes. `make im3-plot` draws IM3
against tone level from the im3 bench's records of the last `make signoff`.

## Setting up and running

Two commands set everything up on a fresh machine and run the work:

| command | what it does |
|---|---|
| `make characterise` | the main job: every bench of the whole filter at the typical corner; it ends by listing the benches with a missed row |
| `make check` | the tests: the pytest suite of the measurement package, then `signoff run` on every configuration in signoff/ (golf.toml for the whole filter, golf_core.toml for the drawn core) |

`make bench BENCH=im3 CORNER=ss_hot` runs one bench at one corner. CI runs `.ci/run`, which installs
what the project uses and calls `make check`. In a fresh clone with an empty HOME on 8 cores, the CI
run of commit 585aa00 took 29 min 30 s and 186.8 CPU minutes, over the project's aim of 150 CPU
minutes. CI runs of the previous circuit in earlier sessions took 16 min 40 s to 21 min 58 s and
112.6 to 140.0 CPU minutes. On the machine of this CI run the previous circuit's benches cost
nearly what the present circuit's do (trim at tt 492.5 against 511.7 CPU seconds, function_trimmed
at tt 211.8 against 215.9, a yield sample 16.5 to 22.3 against 20.8 to 25.0), so most of the rise
is the machine's speed, and the higher qcodes add 2 to 20% a bench.
`make trim-table` writes the table of trimmed codes again after a circuit change, `make crossings` runs the crossings, `make oppoints` the
operating points (each device class's least saturation margin and each tail's ratio, at the corners,
1.55 V and the crossings) and `make fine-steps` every fine step at every corner. The datasheet's curves come from
`make plots` (trim runs at every corner, then doc/plots.py, about 90 minutes) and `make im3-plot` (after `make check`, 7 to 14 minutes); neither
is part of CI.

The project needs `signoff`, the sign-off command installed on this machine, besides Magic (the layout) and ngspice 45 with
its shared library and the SKY130 kit under `$PDK_ROOT`. `signoff run` ends with one verdict line, and
only SIGNOFF PASS means signed off. SIGNOFF OPEN means every failing item stands in `signoff/pending`,
the list of what is not met or not built yet, which `make signoff` prints first.

The Python packages (numpy, scipy, pytest, matplotlib) go into `.venv` from PyPI.
