Design failures
===============

Each entry says what failed on the way to the first cut, why, and what we changed.

OTA reference diode on an inner net
-----------------------------------
The first AC run at tt showed a peak at 4 MHz with a gain of 0.0004. The reference diode of
golf_ota sat on a net named ``pref`` while golf_bias pulled its current out of pin ``ib``, so the
tail diode got no current. The diode now sits on ``ib``.

Flicker noise of the gyrator pairs
----------------------------------
The first noise run at tt (pair devices W=2, L=2) integrated 335 uV from 1 to 3 MHz, and the
per-device breakdown showed the pair devices' flicker noise as large as their thermal noise. We
raised the pair area fourfold at the same W/L (L=4). Flicker fell from 224 uV to 141 uV. The noise
row still misses, because the thermal part alone is at the limit (see the README).

Negative-conductance range
--------------------------
With L=8 pair devices and a weak tail DAC, qcode 31 reached only Q = 12.3 at tt, which leaves no
room for a corner whose native Q is near 4. With L=4 and a stronger DAC, qcode 31 cancelled 94% of
the loss and one qcode step moved Q by 0.9 near 10. The DAC was then set so that full scale cancels
about 70% at tt, and one step near Q = 10 moves Q by about 0.5.

Narrow mirror legs carry more than their share
----------------------------------------------
At ff_cold, f0 fell from 2.08 MHz to 1.93 MHz when the fine code went from 3 to 4. The fine DAC
legs were single pfet_01v8 devices of W = 0.42 um against a main leg of W = 10.5 um, and at that
width a finger carries up to 2.6 times the current per micron of a wide one. Every ratioed mirror
(fine DAC, tail legs, tail copy, qcode DAC, pair segments) is now drawn with ``nf`` fingers of one
width, so the model bins see the same device; the fine steps are then monotonic at every corner.

Input OTA tail in triode
------------------------
The first start-up run showed the input OTA's tail leg 9 mV into triode at tt. Its long pair
devices need more gate-source voltage than the gyrator pairs at the same common mode. The tail legs
were widened twice.

fcode range at the hot slow corner
----------------------------------
With four coarse levels of 4 to 7 units and a 4% fine step, ss_hot ran off the top of the fcode
range (1.82 MHz at fcode 63). f0 at a fixed code spreads by about 2.4 times from ss_hot to ff_cold,
mostly through mobility against a fixed reference current. The coarse levels are now 3 to 6 units
with a fine step of 1/16 of the unit current, and the unit is 1.2 times larger, so the range covers
the corners with margin at both ends. The coarse levels overlap, so the trim search picks the
coarse level first and bisects the fine code within it.

Latched operating points at high qcode
--------------------------------------
At ss_cold and qcode 16 the operating point of the AC run latched (the cross-coupled pair held one
node side high), and the AC response read 0.0005 with a peak at the end of the sweep. The first
f0 search ran at mid qcode. It now runs at qcode 0, and the bench rejects any code whose DC point
holds more than 100 mV of differential offset at either node, which the Q search treats as an
unstable code.
