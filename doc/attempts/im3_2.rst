IM3 attempt 2, pair width switched on a fixed tail
==================================================

Attempt 2 gave each gyrator OTA one tail of 56 fingers and switched pair width instead of tail legs.
fcode4 and fcode5 connected more pair units to that tail through switches at the segments' common
sources, so gm moved with width while the current stayed put, and the fine bits trimmed the tail
over a narrow range. A tail carried about 100 to 120 uA, the PMOS loads were W/L = 24, and the vcm
replica in golf_bias was switched in width with the pair.

We ran this attempt from a scratch driver around the same bench functions, on the schematics, one
corner a process. No commit holds the circuit as it was run. The next commit, 18fe376, already
carries the cut in supply current that began attempt 3.

=======  =========  =============================
corner   IM3 (dBc)  run
=======  =========  =============================
tt       -41.6      im3 bench, schematic, scratch
ss_cold  -29.1      im3 bench, schematic, scratch
ss_hot   -34.0      im3 bench, schematic, scratch
ff_cold  -36.2      im3 bench, schematic, scratch
ff_hot   -44.5      im3 bench, schematic, scratch
=======  =========  =============================

The supply current at tt was 318.8 uA (startup bench, the same scratch runs), with the trim on the
fine code's top half and 117 uA outside the gyrator tails. The supply row allows 240 uA.

Width switching did what it should, taking tt from -37.0 to -41.6 dBc and ff_cold from -29.6 to
-36.2 dBc, but it met -40 dBc only at tt and ff_hot and only by drawing 318.8 uA against the 240 uA
row. At ss_cold the node common mode sat 0.29 V below the supply, and the loads, 88 mV from triode
at rest, left saturation on the two-tone peaks (failure notes of commit 18fe376).
