# GOLF

GOLF is a tunable 2 MHz band-pass filter for the inductive-sensing channel of a microcontroller on
SKY130. It is a fully differential gyrator Gm-C resonator: two identical OTAs and four grounded MIM
capacitors emulate a parallel LC tank, and a cross-coupled NMOS pair inside each gyrator node cancels
part of the loss to hold Q at 10 from a 1.62 V supply. Static frequency and Q codes trim it.

## Block diagram

```
 iref 10 uA ──► golf_bias ──► reference sinks for the three OTAs, and vcm

 inp ─┐                node 1 = outp/outn (9 pF MIM + 2 pF ADC)          node 2 (11 pF MIM)
 inn ─┴─► golf_ota_in ──►──────●─────────► golf_ota OTA1 ──────────►──────●
          (gm/10)              │                                           │
                               ◄──── golf_ota OTA2, output crossed ◄───────┘
                golf_negr NR2 and golf_cmfb CM1 at node 1, NR1 and CM2 at node 2
```

| block | file | what it holds |
|---|---|---|
| golf | cells/golf.spice | top level: golf_bias, golf_ota_in, golf_core |
| golf_core | cells/golf_core.spice | OTA1, OTA2, NR1, NR2, CM1, CM2 and the MIM tank capacitors |
| golf_ota | cells/golf_ota.spice | gyrator OTA: three NMOS pair segments (4, 1 and 2 units) with PMOS loads, fine DAC on the tail line |
| golf_ota_in | cells/golf_ota_in.spice | input OTA, the same segments at a tenth of the gm |
| golf_negr | cells/golf_negr.spice | cross-coupled pair, a copy of its OTA's tail and the qcode tail DAC |
| golf_cmfb | cells/golf_cmfb.spice | resistive common-mode sense, NMOS error pair folded into the PMOS gate-line diode |
| golf_bias | cells/golf_bias.spice | wide-swing cascode mirror bank from iref, vcm replica |

RESULTS

## Setting up and running

Two commands set everything up on a fresh machine and run the work:

| command | what it does |
|---|---|
| `make characterise` | the main job: every bench of the whole filter at the typical corner |
| `make check` | the tests: the pytest suite of the measurement package, then `signoff run` on every configuration in signoff/ |

`make bench BENCH=im3 CORNER=ss_hot` runs one bench at one corner. CI runs `.ci/run`, which installs
what the project uses and calls `make check`.

The project needs `signoff`, the sign-off command installed on this machine, besides ngspice 45 with
its shared library and the SKY130 kit under `$PDK_ROOT`. `signoff run` ends with one verdict line, and
only SIGNOFF PASS means signed off. SIGNOFF OPEN means every failing item stands in `signoff/pending`,
the list of what is not met or not built yet, which `make signoff` prints first.

The Python packages (numpy, scipy, pytest, matplotlib) go into `.venv` from PyPI.
