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
117 uA outside the gyrator tails. The OTA references now carry 2.5 uA over 28 fingers instead of 21
(0.75 of the current) and the pair units are 1.05 um: 233 uA at tt.

Common mode of the nodes at 1.98 V
----------------------------------
With the tail fingers a little above their vdsat, the tail carried about 20% less than its copy
that biases the CMFB, whose drain sat near 0.9 V, and the node common modes settled 36.6 mV above
vcm at ff_hot (limit 25 mV). A cascode holds that copy's drain near the tail's voltage, and the vcm
replica's drop is 0.15 V, which keeps the tail out of its knee: 2.5 to 19.4 mV over the five
corners. A first cascode took its gate from the OTA inputs; during the supply ramp the inputs start
at 0 V, the CMFB got no bias, and the filter stayed at 44 uA with the nodes at ground. Its gate is
now on vcm, which the bias block starts with iref. Sized for the middle levels, the cascode left
the copy short at the widest level that ss_hot trims to, and the extracted core sat 28.6 mV below
vcm there; sized for the widest level it sits 9.0 mV below (startup bench, extracted core).

Loads sized for headroom or for noise
-------------------------------------
Loads of W/L = 24 held the slow corners' headroom and gave 264 uV at ff_hot. At W/L = 12 (L = 1)
it was 254 uV, and at W/L = 9 (L = 1.33) 240 uV, with vdsat 0.27 V at ss_cold where the loads have
0.39 V. The crossing of slow devices with low capacitance loses those loads (doc/crossings.rst).

IM3 and noise, the three recorded attempts
------------------------------------------
Attempt 1 is the first landing (signoff run on the schematics). Attempts 2 and 3 were run from a
scratch driver around the same bench functions on the schematics, one corner a process; the last
row is attempt 3 in a signoff run on the extracted core, where the core's wiring capacitance moves
the trim at tt to a wider level with less tail current (fcode 34 against 27).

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
     - pair width switched at a fixed 56-finger tail, about 100 to 120 uA a tail, loads W/L = 24,
       vcm replica switched in width
     - -41.6 / -29.1 / -34.0 / -36.2 / -44.5
     - 244.9 / 198.7 / 228.7 / 236.2 / 285.1
   * - 3
     - attempt 2 within the supply (tail about 82 uA at tt), loads W/L = 9 for noise, CMFB bias copy
       cascoded, vcm replica drop 0.15 V
     - -34.3 / -29.4 / -31.9 / -30.8 / -38.3
     - 213.7 / 173.4 / 192.5 / 208.0 / 240.4
   * - 3, extracted
     - this landing, core extracted
     - -28.4 / -30.1 / -33.3 / -32.9 / -29.7
     - 191.6 / 169.1 / 191.2 / 198.1 / 226.5

Attempt 2 showed that width switching on a fixed tail does what it should: at the same codes'
current per gm, tt moved from -37.0 to -41.6 dBc and ff_cold from -29.6 to -36.2 dBc. It drew 319 uA.
Within 240 uA the tails fall to about 82 uA, which costs about 3 dB at tt, and the noise row asks
for loads at the highest overdrive that the slow corners allow. A run of attempt 3 with the replica
drop at 0.10 V instead of 0.15 V gave -36.1 dBc at tt (scratch), and loads of W/L = 24 gave -34.6, so
the loads' noise and the tail's headroom each cost about 1 to 2 dB.

Dynamic-range budget
--------------------
IM3 and noise share the resonator's dynamic range, which goes as the square root of I Vov/n. At
1.62 V the stack is tail (0.15 V), pair gate-source voltage, and load vsd (vdsat plus 60 mV of
two-tone peak and margin); at ss_cold the load keeps 0.39 V for a vdsat of 0.27 V. The pairs' current
per gm is bounded by the 240 uA at tt (about 82 uA a tail after 70 uA of bias, followers, CMFB and
negative-conductance currents), and the noise count n by the loads' gm, which the slow corners'
headroom keeps at about 1.7 times the pairs'. With these bounds the figures above are the range this
topology reaches: the noise row holds at every corner only with the loads at W/L = 9, and IM3 then
misses by 1.7 (ff_hot) to 10.6 dB (ss_cold). Closing it would need more supply current, a higher
supply, or a linearised OTA, which the specification rules out (plain pairs).

Benches on the extracted core ran 25 times slower
-------------------------------------------------
The first signoff run with golf_core extracted took 5 minutes for one trim at tt, against 12 s on
the schematics. An operating point took 3711 Newton iterations against 23: the benches leave the
nets that a code swings out of their nodesets, but Magic names internal nets with an underscore
(xota1_f4), and the pattern only knew the schematic's dot (xota1.f4), so stale nodesets held the
switched nets at each new code. The pattern now takes both. We also tried merging parallel fingers
and grounding coupling capacitors under 1 fF; it changed the trim at tt (fcode 21 against 34), so it
was dropped. With ngspice's KLU solver on every bench but noise, a trim on the extracted core takes
about 22 s.

Block sweeps that needed gmin stepping at every point
-----------------------------------------------------
The model bench first traced each block's i(v) as a DC sweep of a hold across a node. At tt on the
extracted core one sweep of 201 points took 456 s: Newton's method failed at most points, even 10 uV
from a converged one, and each point went through gmin stepping (about 1000 iterations). Nodesets
from one operating point fixed the first points only. The holds now follow a slow triangle in a
transient (0, +0.5, 0, -0.5, 0 V in legs of 100 us) and the rising and falling legs are averaged at
each voltage, which cancels the capacitive current. The same sweep takes 3 s and gives the same
curve: the negative conductance read 9.005 and 9.023 uS a side both ways.
