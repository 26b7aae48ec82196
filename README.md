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
| golf_cmfb | cells/golf_cmfb.spice | resistive common-mode sense, NMOS error pair folded into the PMOS gate-line diode, biased from its OTA's tail |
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

Every figure below comes from `signoff run signoff/golf.toml` on the schematic netlists (all blocks
as transistors with estimated wire loads; the core is not drawn whole yet, so no figure comes from an
extracted layout), at the corner named, codes trimmed by the bench unless the row says default
codes. The corners are tt (1.8 V, 27 C), ss_cold and ss_hot (1.62 V, -40 and 85 C, high R and C)
and ff_cold and ff_hot (1.98 V, -40 and 85 C, low R and C).

| figure | limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | bench |
|---|---|---|---|---|---|---|---|
| rejection at 1 and 3 MHz, trimmed (dB) | >= 15 | 18.1 | 19.3 | 18.2 | 19.2 | 18.9 | function_trimmed |
| f0 after trim (MHz) | 1.96 to 2.04 | 2.004 | 1.987 | 2.012 | 1.994 | 2.003 | trim |
| Q after trim | 8 to 12 | 9.60 | 10.97 | 9.87 | 10.80 | 10.46 | trim |
| native Q (qcode 0) | 4 to 8 (plan) | 7.11 | 8.15 | 9.87 | 5.52 | 5.94 | trim |
| trimmed fcode, qcode | | 27, 1 | 22, 1 | 55, 0 | 3, 3 | 27, 3 | trim |
| f0 at fcode 0 and 63, qcode 0 (MHz) | | 1.38, 2.83 | 1.46, 2.98 | 1.06, 2.20 | 1.89, 3.83 | 1.38, 2.87 | trim |
| output noise, 1 to 3 MHz (uV rms) | <= 250 | 213.6 | 188.1 | 205.7 | 222.1 | 261.4 | noise |
| zero-input output 20 us after the ramp (mV) | <= 1 | 4e-7 | 5e-5 | 8e-6 | 1e-5 | 9e-6 | startup |
| common modes against vcm (mV) | <= 25 | 20.1 | 0.8 | 9.8 | 25.4 | 36.6 | startup |
| supply current, iref included (uA) | <= 240 at tt | 217.4 | 193.3 | 200.2 | 175.8 | 219.1 | startup |
| least saturation margin, conducting signal path (mV) | | 63 | 102 | 81 | 111 | 47 | startup |
| CMFB phase margin, trimmed and extreme codes (deg) | >= 45 | 61.6 | 65.6 | 65.8 | | 58.2 | stability |

The supply row is judged at tt alone. IM3, the function row at default codes, the ADC-switch row,
the yield and the rest of the stability figures are in the last signoff run's report
(build/signoff/golf/report.json) and the closing table of doc/failures.rst; missed rows stand in
`signoff/pending` with their figures and reasons. The gyrator core alone (signoff/golf_core.toml,
bench core, on the schematic) trims to Q 10.34, 11.05 and 9.51 at tt, ss_cold and ff_hot.

IM3 is the design's principal risk, and it is recorded over three attempts in doc/failures.rst. The
pairs are now switched in width on one fixed tail, so the current per gm holds across corners: IM3
meets at tt and ff_hot and misses at the slow corners and ff_cold, where the PMOS loads' headroom at
1.62 V and the 240 uA supply bound the pairs' overdrive. The crossings of doc/crossings.rst are not
closed.

## Design notes

The gyrator OTAs are plain NMOS pairs (L = 6, units of 1.15 um) on one tail of 56 fingers, with
PMOS loads (W/L = 24) on the node's gate line. fcode4 and fcode5 switch three and seven more pair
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
`benches/function.sp` and the commands in `golf/bench.py` (the whole filter) and `golf/core.py`
(the core alone); the design review's table is `doc/design_review.rst`, each design failure met on
the way is in `doc/failures.rst`, and the crossing runs are in `doc/crossings.rst`.

The core is drawn by `layout/golf_core.tcl` (`make layout`) from the kit's generators: so far the
tank array, golf_negr and golf_cmfb, each clean in DRC, LVS and extraction alone.

## Setting up and running

Two commands set everything up on a fresh machine and run the work:

| command | what it does |
|---|---|
| `make characterise` | the main job: every bench of the whole filter at the typical corner; it ends by listing the benches with a missed row |
| `make check` | the tests: the pytest suite of the measurement package, then `signoff run` on every configuration in signoff/ (golf.toml for the whole filter, golf_core.toml for the drawn core) |

`make bench BENCH=im3 CORNER=ss_hot` runs one bench at one corner. CI runs `.ci/run`, which installs
what the project uses and calls `make check`.

The project needs `signoff`, the sign-off command installed on this machine, besides ngspice 45 with
its shared library and the SKY130 kit under `$PDK_ROOT`. `signoff run` ends with one verdict line, and
only SIGNOFF PASS means signed off. SIGNOFF OPEN means every failing item stands in `signoff/pending`,
the list of what is not met or not built yet, which `make signoff` prints first.

The Python packages (numpy, scipy, pytest, matplotlib) go into `.venv` from PyPI.
