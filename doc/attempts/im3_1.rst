IM3 attempt 1, pair segments with their own tails
=================================================

Attempt 1 is the circuit of the first landing. Each gyrator OTA was built from three NMOS pair
segments of 4, 1 and 2 units (L = 4) with PMOS current-source loads, and each segment had its own
tail leg. fcode4 and fcode5 switched the two smaller segments in and out together with their tail
legs, and a four-bit fine DAC (fcode0 to fcode3) trimmed the tail current in steps of 1/14. The trim
therefore reached each corner's gm by moving both the pair width and the current through it.

Every figure below comes from ``signoff run signoff/golf.toml`` on the schematic netlists, run by
``.ci/run`` in a fresh clone at the first landing. The landing's closing note names no commit for
that run. The same figures stand in the README from commit 5e19eef to commit 2220b25, the
landing's last commit, and the cells did not change between those two commits.

=======  =========  ==================================================
corner   IM3 (dBc)  run
=======  =========  ==================================================
tt       -37.0      im3 bench, schematic, CI run of the first landing
ss_cold  -32.0      im3 bench, schematic, CI run of the first landing
ss_hot   -37.4      im3 bench, schematic, CI run of the first landing
ff_cold  -29.6      im3 bench, schematic, CI run of the first landing
ff_hot   -40.2      im3 bench, schematic, CI run of the first landing
=======  =========  ==================================================

The supply current at tt was 228.8 uA with iref included (startup bench, the same run).

The row was met at ff_hot alone. Because the fine bits trimmed the tail current, the trim reached gm
at ff_cold with the pairs at their lowest current, an effective overdrive of 0.41 V against 0.67 V
at tt, and IM3 of the square-law pairs fell to -29.6 dBc there.
