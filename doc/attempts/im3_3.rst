IM3 attempt 3, attempt 2 within the supply row
==============================================

Attempt 3 kept attempt 2's width switching on one fixed tail and cut it to the 240 uA supply row.
The OTA references carried 2.5 uA over 28 fingers instead of 21 and the pair units were 1.05 um, so
a tail ran about 82 uA at tt. The PMOS loads went to W/L = 9 (L = 1.33) for the noise row, a cascode
with its gate on vcm held the drain of the tail copy that biases each CMFB near the tail's voltage,
and the vcm replica's drop was 0.15 V. It landed in commit d3ac873, with the core drawn and
extracted. An earlier form of this attempt, recorded in commit 18fe376 with the replica drop at
0.10 V, gave -36.0 dBc at best and -27.3 dBc at ss_cold in a signoff run on the schematics, and the
circuit above replaced it.

The schematic figures come from a scratch driver around the same bench functions, one corner a
process, on this circuit before the last resize of the CMFB bias copy's cascode (XCC). The figures
with the core extracted come from ``signoff run signoff/golf.toml`` in the CI run of commit
441a9a3, whose cells equal the landing's and whose two-tone transient runs with a 5 ns step.

=======  ====================  ===================================
corner   IM3, schematic (dBc)  IM3, extracted core (dBc)
         im3 bench, scratch    im3 bench, CI run of commit 441a9a3
=======  ====================  ===================================
tt       -34.3                 -28.4
ss_cold  -29.4                 -30.1
ss_hot   -31.9                 -32.9
ff_cold  -30.8                 -32.8
ff_hot   -38.3                 -29.7
=======  ====================  ===================================

The supply current at tt was 233.2 uA on the schematic (startup bench, the same scratch runs) and
183.3 uA with the core extracted (startup bench, CI run of commit 441a9a3).

Within 240 uA a tail fell to about 82 uA at tt, and the loads sized for noise and the tail's 0.15 V
drop each cost about 1 to 2 dB (scratch runs of this attempt at tt gave -36.1 dBc with a 0.10 V
drop and -34.6 dBc with loads of W/L = 24). With the core extracted, the wiring capacitance moved
the trim at tt to the 13-unit level at 55 uA a tail, and IM3 there fell to -28.4 dBc.
