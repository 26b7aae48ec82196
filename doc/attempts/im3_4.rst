IM3 attempt 4, the narrowest level that brackets 2 MHz
======================================================

Attempt 4 spends the supply where it buys IM3. The trim takes the first coarse level, narrowest
pair first (6, 9, 13 and 16 units), whose ends bracket 2 MHz at qcode 0, and refuses a native Q
below 4, so the pairs run the most current per gm that the codes allow. The overhead outside the
pair tails was cut, five fine bits in steps of 1/44 trim the tail from 55 to 94 uA, and the tank is
10.7 pF a side, so that with the drawn core's 0.7 pF of wiring tt still trims on the 9-unit level.
It was built in commits 28ac798 to 3fd8133.

Every figure below comes from ``signoff run signoff/golf.toml`` with the core extracted and the
other blocks as schematics, in the CI run of commit 1583494 (``.ci/run`` in a fresh clone). The CI
runs of commits 8bbb6e7 and 26a9b6f gave the same figures.

=======  ============  =========  ===================================================
corner   fcode, qcode  IM3 (dBc)  run
=======  ============  =========  ===================================================
tt       58, 2         -35.6      im3 bench, extracted core, CI run of commit 1583494
ss_cold  50, 4         -30.1      im3 bench, extracted core, CI run of commit 1583494
ss_hot   115, 2        -32.0      im3 bench, extracted core, CI run of commit 1583494
ff_cold  8, 4          -32.1      im3 bench, extracted core, CI run of commit 1583494
ff_hot   59, 4         -38.8      im3 bench, extracted core, CI run of commit 1583494
=======  ============  =========  ===================================================

The supply current at tt was 228.7 uA with iref included (startup bench, the same run), 4.7% below
the 240 uA row.

At tt the supply row leaves a tail about 90 uA and about -36 dBc, while -40 dBc needs 113 uA a tail
and about 280 uA from the supply. At ss_cold the tail would need 137 uA, beyond the fine code's top
of 94 uA, and at ff_cold the trim already sits on the narrowest level with 64.9 uA a tail against
the 102 uA that -40 dBc needs there.
