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
| golf_ota | cells/golf_ota.spice | gyrator OTA: three NMOS pair segments (4, 1 and 2 units) with PMOS loads, fine DAC on the tail line |
| golf_ota_in | cells/golf_ota_in.spice | input OTA, the same segments at a tenth of the gm |
| golf_negr | cells/golf_negr.spice | cross-coupled pair, a copy of its OTA's tail and the qcode tail DAC |
| golf_cmfb | cells/golf_cmfb.spice | resistive common-mode sense, NMOS error pair folded into the PMOS gate-line diode, biased from its OTA's tail |
| golf_buf | cells/golf_buf.spice | NMOS source followers from node 1 to outp and outn |
| golf_bias | cells/golf_bias.spice | wide-swing cascode mirror bank from iref (OTA references and follower sinks), vcm replica |

## Pins

| pin | direction | description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V, ground |
| inp, inn | input | differential input, common mode from vcm, driven through 500 ohm a side |
| outp, outn | output | band-pass output through the followers, common mode about 0.5 V, for the ADC's 2 pF a side |
| vcm | output | common-mode reference for the driving stage, gates only |
| iref | input | 10 uA sourced into the pin |
| fcode0 to fcode5 | static input | frequency code, CMOS levels; fcode5 and fcode4 switch segments, fcode3 to fcode0 trim the tail current; 23 at tt |
| qcode0 to qcode4 | static input | Q code, CMOS levels, binary fraction of the tail copy; 4 at tt |

## Results

Every figure below comes from `signoff run signoff/golf.toml` on the schematic netlists (all blocks
as transistors with estimated wire loads, no layout yet), at the corner named, codes trimmed by the
bench unless the row says default codes. The corners are tt (1.8 V, 27 C), ss_cold and ss_hot
(1.62 V, -40 and 85 C, high R and C) and ff_cold and ff_hot (1.98 V, -40 and 85 C, low R and C).

| figure | limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | bench |
|---|---|---|---|---|---|---|---|
| rejection at 1 and 3 MHz, default codes (dB) | >= 15 | 18.2 | | | | | function |
| rejection at 1 and 3 MHz, trimmed (dB) | >= 15 | 18.2 | 18.6 | 18.1 | 18.5 | 18.4 | function_trimmed |
| f0 after trim (MHz) | 1.96 to 2.04 | 2.010 | 2.007 | 2.019 | 1.993 | 2.007 | trim |
| Q after trim | 8 to 12 | 9.73 | 10.10 | 9.83 | 9.91 | 9.87 | trim |
| native Q (qcode 0) | 4 to 8 (plan) | 5.96 | 6.77 | 5.76 | 5.02 | 5.04 | trim |
| trimmed fcode, qcode | | 23, 4 | 20, 3 | 52, 9 | 2, 7 | 23, 8 | trim |
| f0 at fcode 0 and 63, qcode 0 (MHz) | | 1.38, 3.08 | 1.45, 3.29 | 1.06, 2.30 | 1.88, 4.33 | 1.40, 3.04 | trim |
| gain at f0 (dB) | | -0.62 | -1.03 | -0.81 | -0.47 | +0.04 | trim |
| IM3, 50 mV a tone at the output (dBc) | <= -40 | -37.0 | -32.0 | -37.4 | -29.6 | -40.2 | im3 |
| output noise, 1 to 3 MHz (uV rms) | <= 250 | 243.1 | 206.5 | 249.7 | 226.5 | 283.6 | noise |
| zero-input output 20 us after the ramp (mV) | <= 1 | 2e-6 | 1.5e-5 | 4e-6 | 5e-6 | 6e-6 | startup |
| common modes against vcm (mV) | <= 25 | 5.4 | 18.6 | 15.5 | 14.1 | 19.6 | startup |
| supply current, iref included (uA) | <= 240 at tt | 228.8 | 205.4 | 274.2 | 158.3 | 231.1 | startup |
| least saturation margin, signal path (mV) | | 31 | 64 | 52 | 85 | 23 | startup |
| CMFB phase margin, trimmed codes (deg) | >= 45 | 50.7 | 58.5 | 42.9 | 53.2 | 43.0 | stability |
| CMFB phase margin, worst of the code extremes (deg) | >= 45 | 25.1 | 34.9 | 34.8 | 15.7 | 15.9 | stability |
| f0 shift when the ADC opens its sampling switch (%) | <= 2 | 0.010 | 0.007 | 0.012 | 0.007 | 0.012 | adc_switch |
| yield, 50 mismatch samples, Q 7 to 14 and no ringing | >= 0.92 | | 1.00 | | | | yield |
| yield at 1.55 V (stretch) | >= 0.92 | | 1.00 | | | | yield |

The supply row is judged at tt alone; the other corners' currents are printed for the datasheet.
The whole `signoff run` took 7 min 13 s of wall time and 56.5 min of CPU time on 8 cores.

Missed rows stand in `signoff/pending` with their figures. IM3 is the design's principal risk:
this is the first recorded attempt at the row. It misses by 3.0 dB at tt and by 10 dB at ff_cold,
where the trim picks the lowest coarse level and the pairs run at their lowest overdrive. The next
attempt takes C2 above C1, which lowers the swing at the second OTA, and keeps the overdrive up at
the bottom of the fcode range. Noise misses at ff_hot only. The CMFB loops hold 43 to 59 deg at the
trimmed codes and fall to 16 deg at the top fcode, where the tail-biased CMFB has twice the loop
gain.

## Design notes

The gyrator OTAs are plain NMOS pairs (L = 4, about 18 um2 a device against flicker noise) with
PMOS loads on a gate line. fcode switches three segments of 4, 1 and 2 units (fcode4 and fcode5)
and trims the tail finger current in steps of 1/14 (fcode0 to fcode3). The coarse levels overlap,
so the trim picks the coarse level first and bisects the fine code within it. Every ratioed device
is drawn in fingers of one width, because a narrow SKY130 finger carries far more current per
micron than a wide one.

Each negative-conductance cell copies the tail of the OTA that drives its node, and qcode sets a
binary fraction of that copy. Each CMFB is biased from one tail finger of the same OTA, so its
nominal gate-line current follows the fine code. Node 1 reaches outp and outn through NMOS source
followers, so the ADC's sampling capacitor is not part of the tank.

The measurement code is the package `golf` (trim search, AC peak with the sign of Q, two-tone
IM3, noise integral, ringing, Tian's loop gain), with its tests in `tests/`. The benches are
`benches/function.sp` and the commands in `golf/bench.py`; the design review's table is
`doc/design_review.rst`, and each design failure met on the way is in `doc/failures.rst`.

## Setting up and running

Two commands set everything up on a fresh machine and run the work:

| command | what it does |
|---|---|
| `make characterise` | the main job: every bench of the whole filter at the typical corner; it ends by listing the benches with a missed row (today im3 and stability) |
| `make check` | the tests: the pytest suite of the measurement package, then `signoff run` on every configuration in signoff/ |

`make bench BENCH=im3 CORNER=ss_hot` runs one bench at one corner. CI runs `.ci/run`, which installs
what the project uses and calls `make check`.

The project needs `signoff`, the sign-off command installed on this machine, besides ngspice 45 with
its shared library and the SKY130 kit under `$PDK_ROOT`. `signoff run` ends with one verdict line, and
only SIGNOFF PASS means signed off. SIGNOFF OPEN means every failing item stands in `signoff/pending`,
the list of what is not met or not built yet, which `make signoff` prints first.

The Python packages (numpy, scipy, pytest, matplotlib) go into `.venv` from PyPI.
