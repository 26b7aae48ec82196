# GOLF

GOLF is a tunable 2 MHz band-pass filter for the inductive-sensing channel of a microcontroller on
SKY130. It is a fully differential gyrator Gm-C resonator: two identical OTAs and four grounded MIM
capacitors emulate a parallel LC tank, and a cross-coupled NMOS pair inside each gyrator node cancels
part of the loss to hold Q at 10 from a 1.62 V supply. Static frequency and Q codes trim it.

## Block diagram

```
 iref 10 uA ──► golf_bias ──► reference sinks for the three OTAs and the followers, and vcm

 inp ─┐            node 1 (11 pF MIM a side)                         node 2 (11 pF MIM a side)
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
| golf_ota | cells/golf_ota.spice | gyrator OTA: NMOS pair of 6, 3 and 7 units switched in width on one trimmed tail, PMOS loads |
| golf_ota_in | cells/golf_ota_in.spice | input OTA, the same structure at about a tenth of the gm |
| golf_negr | cells/golf_negr.spice | cross-coupled pair, a copy of its OTA's tail and the qcode tail DAC |
| golf_cmfb | cells/golf_cmfb.spice | resistive common-mode sense, NMOS error pair folded into the cascoded PMOS gate-line diode, biased from its OTA's tail |
| golf_buf | cells/golf_buf.spice | NMOS source followers from node 1 to outp and outn |
| golf_bias | cells/golf_bias.spice | wide-swing cascode mirror bank from iref (OTA references and follower sinks), vcm replica switched with the pair width |

## Pins

| pin | direction | description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V, ground |
| inp, inn | input | differential input, common mode from vcm, driven through 500 ohm a side |
| outp, outn | output | band-pass output through the followers, common mode about 0.5 V, for the ADC's 2 pF a side |
| vcm | output | common-mode reference for the driving stage, gates only |
| iref | input | 10 uA sourced into the pin |
| fcode0 to fcode5 | static input | frequency code, CMOS levels; fcode5 and fcode4 switch pair width, fcode3 to fcode0 trim the tail current |
| qcode0 to qcode4 | static input | Q code, CMOS levels, binary fraction of the tail copy |

## Results

The datasheet, doc/datasheet.rst, gives every row at every corner with its limit and margin, the
yield, the main curves, the model against the transistors, and what is not met. The figures below come from `signoff run signoff/golf.toml` in a CI run (`.ci/run` in a fresh clone of commit 441a9a3)
with the core drawn and extracted (capacitance only) and the other blocks as schematics with
estimated wire loads, at the corner named, codes trimmed by the bench. The corners are tt (1.8 V,
27 C), ss_cold and ss_hot (1.62 V, -40 and 85 C, high R and C) and ff_cold and ff_hot (1.98 V, -40
and 85 C, low R and C).

| figure | limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | bench |
|---|---|---|---|---|---|---|---|
| rejection at 1 and 3 MHz, default codes (dB) | >= 15 | 18.5 | | | | | function |
| rejection at 1 and 3 MHz, trimmed (dB) | >= 15 | 18.6 | 18.5 | 18.5 | 18.5 | 18.8 | function_trimmed |
| f0 after trim (MHz) | 1.96 to 2.04 | 2.012 | 1.989 | 2.000 | 2.004 | 2.015 | trim |
| Q after trim | 8 to 12 | 10.33 | 9.88 | 9.93 | 10.01 | 10.63 | trim |
| native Q (qcode 0) | 4 to 8 (plan) | 8.51 | 6.49 | 7.59 | 6.09 | 7.17 | trim |
| trimmed fcode, qcode | | 34, 1 | 26, 4 | 60, 2 | 6, 3 | 33, 3 | trim |
| f0 at fcode 0 and 63, qcode 0 (MHz) | | 1.30, 2.68 | 1.38, 2.82 | 1.24, 2.06 | 1.81, 3.68 | 1.30, 2.69 | trim |
| gain at f0 (dB) | | -0.05 | -0.87 | -0.32 | -0.10 | +0.53 | trim |
| IM3, 50 mV a tone at the output (dBc) | <= -40 | -28.4 | -30.1 | -32.9 | -32.8 | -29.7 | im3 |
| output noise, 1 to 3 MHz (uV rms) | <= 250 | 191.6 | 167.4 | 193.9 | 198.1 | 226.4 | noise |
| zero-input output 20 us after the ramp (mV) | <= 1 | 0.003 | 0.003 | 0.002 | 0.003 | 0.003 | startup |
| common modes against vcm (mV) | <= 25 | 3.0 | 6.8 | 9.0 | 10.8 | 11.2 | startup |
| supply current, iref included (uA) | <= 240 at tt | 183.3 | 226.6 | 239.9 | 204.5 | 181.1 | startup |
| least saturation margin, conducting signal path (mV) | | 193 | 108 | 115 | 181 | 177 | startup |
| CMFB phase margin, trimmed and extreme codes (deg) | >= 45 | 52.6 | 58.2 | 59.0 | 48.5 | 47.8 | stability |
| f0 shift when the ADC opens its sampling switch (%) | <= 2 | 0.009 | 0.007 | 0.012 | 0.007 | 0.011 | adc_switch |
| yield, 50 mismatch samples, Q 7 to 14 and no ringing | >= 0.92 | | 1.00 | | | | yield |
| model IM3 against transistors, same levels (dB) | <= 3 | 0.87 | 0.43 | 0.09 | 1.02 | 0.67 | model |
| transistor IM3 of the model bench, about 48 mV a tone (dBc) | | -29.1 | -31.0 | -33.5 | -33.4 | -30.2 | model |
| model IM3 at the same levels (dBc) | | -28.2 | -30.6 | -33.6 | -32.4 | -29.6 | model |
| model noise against .noise, 1 to 3 MHz (uV rms) | | 191.6, 191.6 | 167.4, 167.4 | 193.9, 193.9 | 198.2, 198.1 | 226.6, 226.4 | model |
| cancelled conductance a side, full qcode (uS) | >= 2 (ours) | 9.0 | 9.9 | 6.3 | 12.1 | 8.4 | negr |

The supply row is judged at tt alone. At ss_cold the 50 samples hold Q from 7.57 to 12.37 and f0
from 1.928 to 2.061 MHz at the nominal sample's codes; at 1.55 V (the stretch row) the Q trim of the
nominal sample runs out of qcode (Q 6.84 at qcode 31), so no sample is judged. At ss_hot the top of
the fcode range lies 3% above 2 MHz. The gyrator core alone (signoff/golf_core.toml, bench core,
extracted) trims to a Q inside 8 to 12 at tt, ss_cold and ff_hot, and its layout passes DRC and LVS:
that configuration signs off.

The model's orders and its IM3 against tone level are in the datasheet; by the model, IM3 meets
-40 dBc up to 23.8 mV a tone at tt and 26 to 33 mV at the other corners. The IM3 transient runs
with a 5 ns step, which moved IM3 by 0.07 dB at tt and 0.06 dB at ff_hot against 2 ns.

IM3 is the design's principal risk and stands out of reach on three recorded attempts, with the
dynamic-range budget, in doc/failures.rst; each block's share of the product is in
doc/im3_shares.rst. The pairs are switched in width on one fixed tail, so the current per gm holds
across corners, but within 240 uA at tt and at 1.62 V the pairs' overdrive and the loads' noise
bound the range. Two of the six crossings (slow devices with low R and C at 1.62 V) fail the Q trim,
as doc/crossings.rst records. Everything open stands in `signoff/pending`.

## Design notes

The gyrator OTAs are plain NMOS pairs (L = 6, units of 1.05 um) on one tail of 56 fingers, with
PMOS loads (W/L = 9) on the node's gate line. fcode4 and fcode5 switch three and seven more pair
units onto the tail through switches at the segments' common sources, so gm moves with width while
the current stays put, and the fine bits (fcode0 to fcode3) trim the tail over 1 + 15/22. The
coarse levels (6, 9, 13 and 16 units) overlap, so the trim picks the coarse level first and bisects
the fine code within it; a level whose ends cannot be measured at qcode 0 (the narrow levels at slow
and hot corners) is left out and printed. Every ratioed device is drawn in fingers of one width.

vcm comes from a scaled copy of one pair side in golf_bias, switched in width by the same bits, on a
0.10 V resistor drop, so the tails keep their drop at every corner. Each negative-conductance cell
copies the tail of the OTA that drives its node, and qcode sets a binary fraction of that copy.
Each CMFB is biased from one tail finger of the same OTA; its fold and tail currents equal that
finger, seven gate-line units give the 3.5 fingers one load finger needs, and a cascode gives the
gate-line diode about the loads' Vsd. Node 1 reaches outp and outn through NMOS source followers,
so the ADC's sampling capacitor is not part of the tank.

The measurement code is the package `golf` (trim search, AC peak with the sign of Q, two-tone
IM3, noise integral, ringing, Tian's loop gain), with its tests in `tests/`. The benches are
`benches/function.sp` and the commands in `golf/bench.py` (the whole filter), `golf/core.py`
(the core alone) and `golf/model_bench.py` (the model and the negative-conductance gate); the design review's table is `doc/design_review.rst`, each design failure met on
the way is in `doc/failures.rst`, the crossing runs are in `doc/crossings.rst`, and each block's share of the IM3 product is in
`doc/im3_shares.rst` (`make im3-shares`, outside CI).

The core is drawn by `layout/golf_core.tcl` (`make layout`, about 7 s) from the kit's generators:
the tank array with each node's halves mirrored and dummy units at its ends, both gyrator OTAs with
their pair segments interleaved about one centre, both negative-conductance cells and both CMFB
amplifiers, wired by the script on fixed tracks. It measures 337 by 276 um. `signoff/golf_core.toml`
checks it (DRC, LVS against `build/schematic/golf_core.spice`, which `make schematic` types out from
the four cells, and extraction with capacitance) and trims the extracted core alone; the whole
filter's rows in `signoff/golf.toml` run with that extracted core and the other blocks as
schematics.

![layout](doc/layout.png)

## The model

`golf/model.py` is the resonator's two node equations, each block a fitted odd polynomial. The
model bench measures the blocks where they sit, at the corner and the trimmed codes: floating
sources hold node 1 and node 2 at a differential voltage while the CMFB sets their common mode, and
the current through a hold is what the node's blocks draw. Each block's i(v) from -0.5 to 0.5 V is
traced along a slow triangle in time (a DC sweep needed gmin stepping at most points), its odd part
is fitted at rising order until the error is under 1% of full scale, and all orders then rise
together until the model's IM3 moves by less than 0.5 dB. The linear part of both nodes is the
admittance matrix read by AC at 2 MHz. The model integrates the two nodes in time with the IM3
row's two tones, at the input levels of the bench's own transistor two-tone run, and prints the
distance between the two (row model_im3). It also estimates the output noise from the nodes'
short-circuit noise currents and prints it beside the whole filter's .noise. The bench negr reads
each negative-conductance cell's conductance at full qcode the same way, for the planted fault of
the pair wired as diodes. `make im3-plot` draws IM3 against tone level from the model bench's
records of the last `make signoff`.

## Setting up and running

Two commands set everything up on a fresh machine and run the work:

| command | what it does |
|---|---|
| `make characterise` | the main job: every bench of the whole filter at the typical corner; it ends by listing the benches with a missed row |
| `make check` | the tests: the pytest suite of the measurement package, then `signoff run` on every configuration in signoff/ (golf.toml for the whole filter, golf_core.toml for the drawn core) |

`make bench BENCH=im3 CORNER=ss_hot` runs one bench at one corner. CI runs `.ci/run`, which installs
what the project uses and calls `make check`; its last two runs, on the same work, took 21 and 28 minutes on 8 cores (135
and 183 CPU minutes). The datasheet's curves come from `make plots` (trim runs at every corner, then
doc/plots.py, about 14 minutes) and `make im3-plot` (after `make check`, about 5 minutes); neither
is part of CI.

The project needs `signoff`, the sign-off command installed on this machine, besides Magic (the layout) and ngspice 45 with
its shared library and the SKY130 kit under `$PDK_ROOT`. `signoff run` ends with one verdict line, and
only SIGNOFF PASS means signed off. SIGNOFF OPEN means every failing item stands in `signoff/pending`,
the list of what is not met or not built yet, which `make signoff` prints first.

The Python packages (numpy, scipy, pytest, matplotlib) go into `.venv` from PyPI.
