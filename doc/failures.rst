Design failures
===============

Each entry says what failed on the way to the first cut, why, and what we changed. The figures
come from runs of the design as it stood at the time, mostly single benches of signoff/golf.toml
at the corner named (signoff sim), some from plain ngspice decks of one block outside the project.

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
mostly through mobility against a fixed reference current. The fine step is now 1/14 of the tail
finger current and the unit is larger, so the range reaches from ff_cold (trimmed near
fcode 3) to ss_hot (near fcode 51). The coarse levels overlap, so fcode is not monotonic: the trim
search picks the coarse level first and bisects the fine code within it. A first version with
levels of 3 to 6 units left a gap between levels at ss_hot (2.05 MHz at fcode 48 against a target
of 2 MHz).

Operating points that started from a dead supply
------------------------------------------------
At ss_cold the AC response at one code read 0.0005 with its peak at the end of the sweep, and the
operating point showed vcm at 0 V. Newton's method had failed, and ngspice's fallback, a
pseudo-transient, took the supply's value at time zero of its ramp, which is 0 V. The command
benches now trim on a deck whose supply and reference are plain DC sources, and load a second deck
with ramps only for the transients that need a power-up (start-up and the trimmed function run).

Operating points that took seconds each
---------------------------------------
With mismatch at ss_cold every operating point went through gmin stepping, about 4 s each, so one
yield sample took 170 s and the two yield rows would not fit in CI. The decks now skip gmin and
source stepping and go straight to the pseudo-transient operating point (0.4 to 0.8 s). A sample
then takes about 30 s. Any code whose DC point holds more than 100 mV of differential offset at
either node counts as latched, and the Q search treats it as unstable.

Common-mode error across the fine code
--------------------------------------
With golf_bias feeding each CMFB a fixed 2.5 uA, the gate-line current the loads need moved with
the fine code (the tail finger current spans 1.3 to 2.7 uA), and the node common mode sat 25 to
72 mV off vcm at the fast corners. Each CMFB is now biased from one tail finger of the OTA that
drives its node, so its nominal output follows the fine code. The error is now 5 to 20 mV.

Feed-forward gate-line current latched the common mode
------------------------------------------------------
We first tried a tail-finger leg pulling straight on the gate line, so the CMFB would only correct
the rest. At every corner the operating point then settled with node 1 at the supply and node 2
at 0.45 V: the leg held the loads on while the starved second OTA could not pull node 1 down, and
the CMFB had no authority left to undo it. The leg was removed.

Tail legs and PMOS loads out of headroom
----------------------------------------
At ss_hot with the vcm replica set for a 0.2 V tail drop, the PMOS loads sat 52 mV from triode with
a gds of 9.5 uS each, and Q at qcode 31 stopped at 2.8. At ff_hot with a 0.15 V drop the OTA tail
legs went 17 mV into triode. The replica drop is now 0.15 V and the tail legs have wider fingers
(W = 3 um), so both hold at all five corners.

Loop gain of the common-mode loops
----------------------------------
Tian's loop gain of CM1 read -834 at low frequency, turning towards -90 deg. With its CMFB cut, a
node's common mode has a slightly negative conductance through the two OTAs' tail output
conductance around the gyrator, so the open loop holds a right-half-plane pole that the loop gain
keeps stable. The phase-margin measurement now accepts that shape and still refuses a loop whose
phase runs the other way. With the fast error pair first chosen (W/L = 4) the margin at the top
fcode was 18 deg at tt; a slower pair (W/L = 1/2) gives 25 deg there and 51 deg at the trimmed
codes. The row still misses (see signoff/pending).

The ADC's sampling capacitor in the tank
----------------------------------------
With node 1 driving the ADC directly, f0 moved by 10.05% (from 1.999 to 2.199 MHz, adc_switch at
tt) when the 2 pF sampling capacitors were disconnected. Node 1 now reaches outp and outn through
NMOS source followers (golf_buf, 7.5 uA a side from golf_bias), C1 carries the 2 pF on chip, and
the shift is 0.009%.
