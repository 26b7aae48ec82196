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

Trim by tail current lowered the pairs' overdrive at cold and fast corners
--------------------------------------------------------------------------
The first landing switched pair segments together with their own tail legs and trimmed the tail
current with the fine bits. At ff_cold the trim reached gm at the lowest current (effective
overdrive 0.41 V against 0.67 V at tt) and IM3 fell to -29.6 dBc. The gyrator OTA now has one
56-finger tail whose current the fine bits trim over a narrow range, and fcode4 and fcode5 switch
pair width by the segments' common-source switches, so the current per gm stays near its design
value at every corner (IM3 attempt 2, below).

vcm replica at a fixed current density
--------------------------------------
With width trimmed at a fixed current, the pair's gate-source voltage follows the chosen width,
while the old vcm replica ran at a fixed density. At ff_cold vcm came out 1.11 V against a pair
Vgs of 1.17 V, the tail went into triode (0.06 V) and the node common modes rose 144 mV above vcm.
The replica in golf_bias is now a scaled copy of one pair side, switched in width by the same
bits, on a 0.10 V resistor drop.

Coarse levels that did not overlap
----------------------------------
Levels of 6, 9, 14 and 17 units left a gap between the second and third level at tt (2.001 and
2.100 MHz at its ends), so the trim ended at 1.919 MHz. f0 moves as about W^0.5 and I^0.44 here.
The levels are now 6, 9, 13 and 16 units and the fine code spans 1 + 15/22 of the current.

PMOS loads in triode at ss_hot
------------------------------
Loads of W/L = 12 (L = 2) had a vdsat of 0.34 V at ss_hot and sat at 0.21 V of Vsd, and Q at
qcode 0 fell to 0.6. The loads are now W/L = 24 at L = 1 (vdsat 0.25 V at ss_hot), the CMFB error
pair has about three times its former gm, which took the node common-mode error at ss_hot from
+36 mV to +9 mV, and the gate-line diode has a cascode so it works near the loads' Vsd. A longer
cascode (W/L = 1/2) put the diode stack out of current at ss_hot and was dropped.

Narrow widths at slow and hot corners
-------------------------------------
At ss_hot the two narrowest levels carry the fixed tail current at a gate-source voltage that
leaves the loads no headroom, and no resonance can be read there. The trim now leaves out a coarse
level whose ends cannot be measured at qcode 0, as long as another level works, and prints it.

Supply current of the fixed tail
--------------------------------
IM3 attempt 2 drew 318.8 uA at tt (startup bench), with the trim on the fine code's top half and
117 uA outside the gyrator tails. The OTA references now carry 0.68 of that current and the pair
units are 1.44 times wider (attempt 3): 217.4 uA at tt.

IM3 and noise, the three recorded attempts
------------------------------------------
All figures are from the im3 and noise benches on the schematics. Attempt 1 is the first landing
(signoff run). Attempts 2 and 3 were run from a scratch driver around the same bench functions,
one corner a process.

.. list-table::
   :header-rows: 1

   * - attempt
     - what changed
     - IM3 tt / ss_cold / ss_hot / ff_cold / ff_hot (dBc)
     - noise tt / ss_cold / ss_hot / ff_cold / ff_hot (uV)
   * - 1
     - first landing: segments with their own tails, fine trim of the tail current
     - -37.0 / -32.0 / -37.4 / -29.6 / -40.2
     - 243.1 / 206.5 / 249.7 / 226.5 / 283.6
   * - 2
     - pair width switched at a fixed 56-finger tail, loads at higher overdrive, vcm replica
       switched in width, tail about 100 uA at tt
     - -41.6 / -29.1 / -34.0 / -36.2 / -44.5
     - 244.9 / 198.7 / 228.7 / 236.2 / 285.1
   * - 3
     - attempt 2 within the supply budget: references at 0.68, pair units 1.44 times wider, short
       tail fingers, replica drop 0.10 V
     - -36.0 at best, -27.3 at ss_cold (signoff run)
     - 213.6 / 188.1 / 205.7 / 222.1 / 261.4

Attempt 3 meets the supply row but gives back the overdrive that attempt 2 bought, and IM3
misses at every corner. Attempt 2's figures are the best at tt, ff_cold and ff_hot, attempt 1's at
ss_cold and ss_hot. No further step inside 240 uA and 1.62 V was found that widens the dynamic range:
the loads' headroom at the slow corners sets the pairs' overdrive, and noise at ff_hot sets the
loads' gm.

Attempt 2 widened the range at tt and at the fast corners but drew 318.8 uA, and ss_cold fell to
-29.1 dBc: there the node common mode sat 0.29 V below the supply, and the loads, 88 mV from
triode at rest, leave saturation on the two-tone peaks.
