IM3 attempt 5, the levels spread to the corners' current per gm
================================================================

Attempt 5 spreads the coarse levels so that each corner trims onto the narrowest level that its
loads, the noise row and the supply row allow, with each level's top fine code fixed in the design.
Two coarse bits drive a level decode, which gives levels of 4.5, 8, 9.5 and 15 pair units in the
order the trim and the tuning loop try them, with tops of fine 63, 58, 45 and 63. The fine code has
six bits in steps of 1/88, the tail's diode sits at the tail's drain voltage, so a fine code's current
is the design ratio, and the loads are 8 fingers of 3/2. Level 2 carries tt within the supply row;
level 1's top keeps tt off it; level 0 is as narrow as the slow crossing with low R and C allows; and
level 3 is as narrow as ss_hot allows at the top fine code. Each figure is the trimmed codes' tail
current (55 uA times 1 + fine/88) and the im3 bench's IM3, from RUN.

=======  ============  =========  ===========  ==============  ======================================
corner   fcode, qcode  tail (uA)  IM3 (dBc)    attempt 4       what binds
=======  ============  =========  ===========  ==============  ======================================
tt       167, 1        79.4       -35.4        -35.6           the supply row
ss_cold  160, 3        75.0       -29.9       -30.1           headroom
ss_hot   251, 31       91.9       -30.5       -32.0           the level set and headroom
ff_cold  45, 3         83.1       -35.5       -32.1           the level set
ff_hot   120, 3        90.0       -41.2       -38.8           the noise row
=======  ============  =========  ===========  ==============  ======================================

The supply current at tt is 227.4 uA with iref included (startup bench, the same run).

What binds at each corner (the shares from IM3 product by block, schematics):

- tt trims on the 9.5-unit level at fine 39. Its supply leaves 79.4 uA a tail within 235 uA with 2%
  of margin, the tail of attempt 4 (79.0 uA measured there), and IM3 lands 0.2 dB short of it: the
  supply row binds. The cross-coupled pairs make 27% of the product there.
- ss_cold trims on the 9.5-unit level at 75.0 uA. The 8-unit level's top lies just below 2 MHz with
  the core extracted, and the loads make 68% of the product, 1.62 V leaving them little above their
  vdsat: headroom binds, 0.2 dB short of attempt 4.
- ss_hot trims on the widest level at fine 59, its native Q 4.76 and qcode 31. The widest level is
  as narrow as ss_hot's range and the hot crossing with low R and C allow (a wider one leaves that
  crossing between levels 2 and 3), and at 91.9 uA the loads at 85 C make 50% of the product: the
  level set and headroom bind, 1.5 dB short of attempt 4.
- ff_cold trims on the 4.5-unit level at 83.1 uA, against 58.5 uA in attempt 4, and gains 3.4 dB. A
  narrower level 0 would leave the slow crossing with low R and C between levels 0 and 1 or on
  level 0 below a native Q of 4: the level set binds. The cross-coupled pairs make 47% of the
  product there.
- ff_hot trims on the 8-unit level at 90.0 uA and gains 2.4 dB; the noise row, NOISEFFH uV of 250,
  binds it.

-40 dBc would need about 103 uA a tail at tt, about 275 uA from the supply, and at ss_cold a denser
pair than the loads' headroom at 1.62 V allows.
