IM3 attempt 5, the levels spread to the corners' current per gm
================================================================

Attempt 5 spreads the coarse levels so that each corner trims onto the narrowest level that its
loads, the noise row and the supply row allow, with each level's top fine code fixed in the design.
Two coarse bits drive a level decode, which gives levels of 4.5, 8, 9.5 and 15 pair units in the
order the trim and the tuning loop try them, with tops of fine 63, 50, 45 and 63. The fine code has
six bits in steps of 1/88, the tail's diode sits at the tail's drain voltage, so a fine code's current
is the design ratio, and the loads are 8 fingers of 3/2. Level 0 is as narrow as the slow crossing
with low R and C allows, level 1's top keeps ff_hot off that level, where its noise would exceed the
row, level 2 carries tt within the supply row, and level 3 is as narrow as ss_hot allows at the top
fine code. It was built in commits 740a22f to 0ecb7c1.

Each figure is the trimmed codes' tail current (55 uA times 1 + fine/88) and the im3 bench's IM3,
with the core extracted, from the CI run of commit 3bc552a (``.ci/run`` in a fresh clone with an
empty HOME). Attempt 4's figures are from the CI run of commit 1583494.

=======  ============  =========  ===========  ==============  ======================================
corner   fcode, qcode  tail (uA)  IM3 (dBc)    attempt 4       what binds
=======  ============  =========  ===========  ==============  ======================================
tt       168, 1        80.0       -35.89       -35.6           the supply row
ss_cold  160, 2        75.0       -30.46       -30.1           the level set and headroom
ss_hot   250, 11       91.25      -31.64       -32.0           the level set and headroom
ff_cold  45, 2         83.1       -35.82       -32.15          the level set
ff_hot   161, 2        75.6       -37.69       -38.78          the noise row
=======  ============  =========  ===========  ==============  ======================================

The supply current at tt is 228.8 uA with iref included (startup bench, the same run), 2.6% below
235 uA, and the noise at ff_hot is 235.0 uV of 250 (noise bench, the same run).

What binds at each corner (the shares of the product by block come from the schematics at their own
trimmed codes, in IM3 product by block):

- tt trims on the 9.5-unit level at fine 40. Its supply leaves 80.0 uA a tail within 235 uA, and IM3
  lands 0.3 dB better than attempt 4: the supply row binds. The cross-coupled pairs make 33% of the
  product on the schematic.
- ss_cold trims on the 9.5-unit level at 75.0 uA. The 8-unit level ends at 1.955 MHz at its top,
  fine 50, which ff_hot's noise sets, and the loads make 52% of the product on the schematic, 1.62 V
  leaving them little above their vdsat: the level set and headroom bind, 0.4 dB better than
  attempt 4.
- ss_hot trims on the widest level at fine 58, native Q 5.87 and qcode 11. The widest level is as
  narrow as ss_hot's range and the hot crossing with low R and C allow (a wider one leaves that
  crossing between levels 2 and 3), and at 91.25 uA the loads at 85 C make 34% of the product on the
  schematic: the level set and headroom bind, 0.4 dB short of attempt 4.
- ff_cold trims on the 4.5-unit level at 83.1 uA, against 58.5 uA in attempt 4, and gains 3.7 dB. A
  narrower level 0 would leave the slow crossing with low R and C between levels 0 and 1 or on
  level 0 below a native Q of 4: the level set binds. The cross-coupled pairs make 49% of the
  product on the schematic.
- ff_hot trims on the 9.5-unit level at 75.6 uA and loses 1.1 dB on attempt 4. On the 8-unit level
  with its top at fine 58 it trimmed there at 90 uA, and the noise row read 254.3 uV (CI run of
  commit 9107ceb); level 1's top is now 50, which keeps ff_hot on level 2 within the noise row: the
  noise row binds.

-40 dBc would need about 101 uA a tail at tt, roughly 275 uA from the supply, and at ss_cold a denser
pair than the loads' headroom at 1.62 V allows.
