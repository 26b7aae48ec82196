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
The levels became 6, 9, 13 and 16 units and the fine code 1 + 15/22 of the current (now 1 + 31/44
over five bits).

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

IM3 and noise, the five recorded attempts
-----------------------------------------
Attempt 1 is the first landing (signoff run on the schematics). Attempts 2 and 3 were run from a
scratch driver around the same bench functions on the schematics, one corner a process. Attempt 3
landed, and its row with the core extracted comes from the CI run of that landing (commit 441a9a3),
where the core's wiring capacitance moved the trim at tt to the 13-unit level with less tail
current. Attempt 4, the landing before, comes from ``signoff run signoff/golf.toml`` in the CI run of
commit 6a524b5 with the core extracted (im3 and noise benches), and attempt 5, the present circuit,
from the CI run of commit 3bc552a in the same way. Each attempt has its own record
under doc/attempts/, which the sign-off reads for the row's out-of-reach standing.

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
     - the landing of attempt 3, core extracted; tt trimmed to the 13-unit level, 55 uA a tail
     - -28.4 / -30.1 / -32.9 / -32.8 / -29.7
     - 191.6 / 167.4 / 193.9 / 198.1 / 226.4
   * - 4, extracted
     - the trim takes the narrowest level that brackets 2 MHz; overhead outside the tails cut, five
       fine bits, tail 55 to 94 uA; tank 10.7 pF; 228.7 uA at tt
     - -35.6 / -30.1 / -32.0 / -32.1 / -38.8
     - 199.4 / 171.1 / 192.6 / 197.1 / 236.8
   * - 5, extracted
     - levels of 4.5, 8, 9.5 and 15 units with tops of fine 63, 50, 45 and 63, six fine bits of 1/88,
       loads 8 fingers of 3/2, the tail's diode at the tail's drain voltage; 228.8 uA at tt
     - -35.9 / -30.5 / -31.6 / -35.8 / -37.7
     - 207.5 / 174.8 / 203.8 / 207.4 / 235.0

Attempt 2 showed that width switching on a fixed tail does what it should: at the same codes'
current per gm, tt moved from -37.0 to -41.6 dBc and ff_cold from -29.6 to -36.2 dBc. It drew 319 uA.
A run of attempt 3 with the replica drop at 0.10 V instead of 0.15 V gave -36.1 dBc at tt (scratch),
and loads of W/L = 24 gave -34.6, so the loads' noise and the tail's headroom each cost about 1 to
2 dB. Attempt 4 gains 7.2 dB at tt and 9.1 dB at ff_hot over the landing of attempt 3, where the
narrowest level now brackets 2 MHz, and keeps 5.3% of the noise row at ff_hot. At ss_cold it holds
the landed figure; at ss_hot (the 16-unit level) and ff_cold (the 6-unit level) the trim has no
narrower or wider level to choose, and the tank cut for the drawn core (11 to 10.7 pF) lowers the gm
and with it the tail current that those levels need: ss_hot is 0.9 dB and ff_cold 0.65 dB worse
than landed. Attempt 5 spends the fast corners' current where the level set and the noise row allow
it: ff_cold gains 3.7 dB on attempt 4 and ff_hot, held on the 9.5-unit level by the noise row, loses
1.1 dB (the budget below).

The tail below its diode
------------------------
The tail's diode sat at its own gate voltage, about 0.6 V, while the tail worked at the pairs'
common source, 0.10 to 0.22 V, and at L = 1 the tail carried 7 to 12% less than its ratio (design
review, case 41). Tail, diode and copies at L = 4 with the same W/L still ran 3.4 to 6.7% low at tt
(the whole filter on the schematics, scratch decks outside the project, across the fine code): near 0.15 V
the current still moves about 3% per 0.1 V of drain voltage. A low-voltage cascode biased by the
diode's current through a resistor holds the diode's drain at a fixed voltage, but that voltage
rises with the fine code while the pairs' common source falls, and the error spanned +6.6% to
-7.3% over fine 0 to 63. A diode-connected device on the pairs' common source, copied into the
diode's leg, tracks it exactly but closes a positive loop through the tail: ngspice found a second
operating point with the tail in triode and the common source at 8 mV. The diode's leg now holds a
copy of the pair itself: segments at the pair's W/L per uA, gates on vcm, switched with the pair's
segments, which put the diode's drain where the pair puts the tail's. On the schematics, at each
point's own trimmed codes, a tail finger carries its ratio within 1.7% at the five corners and the
crossings. The copy needs the pair's vdsat across it, more than the tail's gate leaves at tt and at
85 C, so it works up to 150 mV into triode there; what it must deliver is the tail's ratio, which
holds. The tail, diode and copies moved to L = 2 and the vcm replica's drop from 0.15 to 0.19 V,
and later back to 0.17 V (57 kohm at 3.0 uA) for the loads' headroom at 1.62 V and -40 C. At every
point's trimmed codes the tails stay saturated (``make oppoints``); at the top fine codes of the
narrowest level at ff_hot, which can't reach 2 MHz there, the pair's gate-source voltage outgrows the
fixed-current replica's and the tail falls to about 0.06 V (Crossings, operating points and fine
steps).

The copies' cascodes in triode at 1.55 V
----------------------------------------
The copies of a tail finger for the CMFB and the negative-conductance DAC sat under cascodes at the
pair's current density with their gates on vcm, which need about 0.3 V across them; the PMOS
diodes that take the copies' currents leave 0.38 V at ss_cold and 0.31 V at 1.55 V, so the cascodes
were 131 and 186 mV into triode. The cascodes are now tail fingers' W/L in weak inversion, their
gates on the diode's current source one 75 kohm resistor above the tail's gate, which sits them
0.15 to 0.25 V above ground over the fine code.

Levels that no binary code can place
------------------------------------
With two coarse bits as binary weights the four levels are x, x + a, x + b and x + a + b. The
corners and crossings need, at the top fine code, pairs of 3.7 units (ff_cold) to 14.2 units
(ss_hot); tt needs 9.5 units to trim within the supply row; and the slow crossing with low R and C
needs a level of 6 to 7.2 units whose density leaves a native Q of 4. No x, a and b place a level
near each of these, so the coarse bits now drive a level decode: segment 1 conducts on levels 1 to
3 (fcode6 or fcode7), segment 2 on levels 2 and 3 (fcode7), segment 3 on level 3 (both), which
gives levels of 4.5, 8, 9.5 and 15 units in half units of 0.525/6.

A long-gate device drawn at half its size
-----------------------------------------
After the redraw for the level decode the OTA's layout had 31 DRC errors, all in the row of the
diode's replica segments (L = 20). The kit's generator writes such cells without Magic's scale
line, in 10 nm units, and the layout library read every generator cell in 5 nm units, so it placed
the 20 um gates at half their length, overlapping. The library now reads the scale of each cell.

The core's ground bus through the widened OTA
---------------------------------------------
With the OTA 200.6 um wide, LVS found one fine-DAC gate net of each OTA on vss. The core's vss bus
stood at a fixed x, which the wider OTA now covered, and the bus ran over the OTA's own metal-4
links. The vss bus now stands outside the vdd bus, left of every block.

A device size with no usable model at ss_hot
--------------------------------------------
With one replica segment at W = 0.42 um, L = 20 um, no operating point converged at ss_hot, not
even through ngspice's transient fallback. The segment is now 0.5 um wide (4% more W/L than a
pair copy needs); each other size converged.

The trim bench stopped on a stale table
---------------------------------------
After the circuit change, the trim bench read f0 and Q at the table's old codes first, and at
ss_cold the response there ran off the sweep: the bench failed before its own search, so the table
could not be written again. The bench now notes a response that can't be read at the table's
codes, prints no figure for those rows, which then fail, and searches as before.

Every yield sample kicked
-------------------------
The first CI run of the repaired circuit kicked every yield sample: a sample's operating point lay
0.70 to 0.84 V from its state one microsecond after the supply ramp, in a resonator node's common
mode, so each ran the kicked transient and took 90 to 114 CPU seconds; 100 samples would not fit in
CI. With the CMFB retuned for the loads' heavier gate line the common modes settle more slowly after
the ramp. The ramp transient now runs six microseconds past the ramp, where two samples lay 1.2 and
1.4 mV from their operating points and took 19 s each without a kick (``signoff sim
signoff/golf.toml yield --corner ss_cold --samples 2``).

The input OTA's tail diode rang at 10 MHz
-----------------------------------------
CI of 7af67dc missed startup_bias at ss_hot: the nodes' common mode lay 32.2 mV above vcm 20 us
after the ramp, where the operating point has it 3.8 mV above. A transient of the start-up deck
showed vcm moving 41 mV peak to peak at 9.7 MHz, driven from golf_ota_in: the loop of its tail diode
XDt and the diode's cascode XDC, whose wide gate (126 um2 at L = 20) sits at its source, rang with
205 mV on the diode's drain and pulled vcm, and with it every OTA's tail, through XDC's gate. With
XDC's gates on an ideal source the input OTA still rang; 0.5 pF from the tail's gate or from the
diode's drain to ground left it ringing; 20 fF from gate to drain of XDt did not damp it, 55 fF did.
The input OTA now has 0.2 pF there. At ss_hot the common mode is 3.8 mV above vcm 20 us after the
ramp, and a yield sample at ss_cold takes 11.5 s against 19 to 26 s before, the ramp transient no
longer following the ringing (``signoff sim signoff/golf.toml startup --corner ss_hot``, ``yield
--corner ss_cold --samples 2``). The core's OTAs have the same loop with a narrower XDC, and with the
input OTA quiet their diode drains stayed still at ss_hot.
The cap also moved f0 at ff_cold's widest level, fine 0, from 3.008 to 2.993 MHz. CI of 3dd7fbf
missed trim_table_ends there, 0.507% against 0.5%, since the table of trimmed codes had been written
before the cap; ``make trim-table`` wrote it again, with only that end changed.

Dynamic-range budget
--------------------
IM3 follows 40 log of the pairs' effective overdrive, the tail current over one side's gm, within
about 2 dB over the corners below, and the cross-coupled pairs add their own share where qcode is
high. The tail current is the design ratio at the trimmed fine code (0.98 uA a finger times
1 + fine/88, 56 fingers), which the tail now carries within 2%; IM3 is the im3 bench's, all from
the CI run of commit 585aa00 (attempt 5 with the sense resistors at 90 kohm). What binds is the row
or the limit that stops each corner from a narrower level or a higher fine code.

=======  =============  ==========  ===========  ===============================================
corner   fcode (level)  tail (uA)   IM3 (dBc)    what binds
=======  =============  ==========  ===========  ===============================================
tt       168 (2)        80.0        -35.87       supply: 229.5 uA of 235
ss_cold  160 (2)        75.0        -30.78       the level set and headroom: level 1 ends at
                                                 1.955 MHz, the loads half the product
ss_hot   251 (3)        91.9        -31.93       the level set and headroom: the widest level at
                                                 fine 59, native Q 5.22, qcode 21
ff_cold  45 (0)         83.1        -37.28       the level set: a narrower level 0 drops the slow
                                                 crossing with low R and C
ff_hot   161 (2)        75.6        -38.30       noise: 236.4 uV of 250 on level 2; level 1 read
                                                 254.3 uV in the CI run of commit 9107ceb
=======  =============  ==========  ===========  ===============================================

The fast corners are not supply-bound: no row binds the supply there. Attempt 5 spent it at ff_cold
(58.5 uA a tail in attempt 4, 83.1 uA now, 3.7 dB better in attempt 5's own CI run); at ff_hot the
denser level 1 broke the noise row, so ff_hot stays on level 2 and landed 1.1 dB short of attempt 4
in that run, 0.5 dB short with the sense resistors at 90 kohm. At tt the supply row holds the tail
where attempt 4 had it. At the slow corners the loads' headroom at 1.62 V bounds the
pairs' density, and at ss_hot the widest level already needs fine 59. Closing IM3 would need more
supply current at tt, a higher supply, a linearised OTA, which the specification rules out (plain
pairs), or more coarse levels. The best figure at each corner over the five attempts: tt -41.6 dBc
(attempt 2, 319 uA), ss_cold -32.0 (attempt 1), ss_hot -37.4 (attempt 1), ff_cold -37.3
(the present circuit), ff_hot -44.5 (attempt 2).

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
The model's block sweeps first traced each block's i(v) as a DC sweep of a hold across a node. At tt on the
extracted core one sweep of 201 points took 456 s: Newton's method failed at most points, even 10 uV
from a converged one, and each point went through gmin stepping (about 1000 iterations). Nodesets
from one operating point fixed the first points only. The holds now follow a slow triangle in a
transient (0, +0.5, 0, -0.5, 0 V in legs of 100 us) and the rising and falling legs are averaged at
each voltage, which cancels the capacitive current. The same sweep takes 3 s and gives the same
curve: the negative conductance read 9.005 and 9.023 uS a side both ways.

The drawn core's wiring in the tank
-----------------------------------
With the core drawn, extraction added about 0.7 pF of wiring and junction capacitance to each
gyrator node. At one level f0 falls with the node capacitance, so tt on the 9-unit level would have
needed more tail current than the 240 uA supply row leaves. The MIM units are now 29.6 um instead of 30 um (10.7 pF a side instead of 11 pF), so the
extracted core carries about the schematic's tank and tt trims on the 9-unit level.

CMFB phase margin lost to the drawn gate lines
----------------------------------------------
The stability bench read 56.8 deg at ff_hot on the schematics and 45.1 deg with the core extracted
(worst at gl1, fcode 127, qcode 31): each gate line carried about 77 fF of wiring and the gates of
the negative-conductance cells' supply legs, which lowers the CMFB loop's second pole. A narrower
CMFB error pair (W = 0.84 um) gave 64 deg but left the node common modes 23.1 mV from vcm at ff_hot
and the trim failed at ss_hot; larger sense capacitors gained 0.5 deg. With the legs gone (below)
each gate line carries 54 fF and the least margin is 57.7 deg at ff_hot (stability bench, extracted
core).

Supply legs of the negative-conductance cells
---------------------------------------------
Each golf_negr had PMOS legs on its node's gate line, switched with the qcode bits, to supply the
DAC's current so the loads would not. The legs follow the loads' gate voltage, not the DAC: at ff,
85 C and 1.62 V with low R and C (a crossing, extracted core, fcode 60, qcode 31) the legs of bits
3 and 4 carried 2.8 uA a device against 0.21 uA a DAC finger, and their output conductance, about
1 uS each, held Q at qcode 31 to 7.81 with a native Q of 4.19, so the trim failed. Legs shortened to
follow the 6-finger DAC gave 6.92. On the schematics, legs twice as long gave 8.93 and no legs 9.17.
The legs are gone: the loads supply the DAC current through the CMFB, and that crossing trims
(fcode 62, qcode 31, Q 9.14, extracted core).

The cross-coupled pair's length
-------------------------------
At the 85 C, 1.62 V crossings the cross-coupled pair (W/L = 0.5/4.76) runs at an overdrive that
pulls the DAC's source node down: 0.082 V against a vdsat of 0.094 V at qcode 31 (ff, low R and C,
extracted core, before the supply legs were removed). At L = 3 on the schematics that crossing
trimmed, but the crossing of slow devices with low R and C at -40 C fell to a native Q of 3.67,
below the trim's floor of 4. The pair is back at L = 4.76 and the DAC's full scale is 5.2 times the
tail copy instead of 3.9 times.

Sign-off over its time
----------------------
The first CI run of the landing at the rows' edges took 34 min 37 s and 215.6 CPU minutes, against
30 minutes and 150. At each corner eight command benches ran the same trim search on the same deck,
the im3 and model benches ran the same two two-tone transients, and each of the 100 yield samples
trimmed the same nominal circuit. We first kept such results in a store that the benches of one
signoff run shared, which broke the rule that benches share nothing: every yield sample read one
nominal search, and the im3 and model benches read each other's runs. The store is gone. The codes
come from the committed table of trimmed codes, which the trim bench holds to its own search; the
model runs inside the im3 bench on that bench's own two-tone run; the IM3 record is 47.5 us long
with a levelling run on a 10 ns step before it, where two runs of 70 us were needed before; and a
yield sample takes its operating point from a supply ramp and reads stability from the AC phase,
with a kicked transient only where that reading is unclear. The CI run of commit 6a524b5 took 9 min
24 s and 64.5 CPU minutes, with every figure as before; only the model's distance from the
transistors moved, at ff_hot from 0.18 to 0.23 dB, since the levelling run lands the inputs
slightly apart from where two whole runs had.

Simulator failures read as unstable codes
-----------------------------------------
The trim search took any runtime error of a measurement for the design's own outcome, so an ngspice
failure at a high qcode read as an unstable code, and the yield bench printed a pass of 0 when the
nominal circuit's simulation failed. The search now catches only an unstable or unmeasurable
resonator; an ngspice error ends the bench with its message and a non-zero exit.

Native Q above the window with fast devices, high R and C, at 1.98 V and 85 C
------------------------------------------------------------------------------
Our crossings put high R and C against fast devices at 1.62 V, 85 C (native Q 10.89) and at
1.98 V, -40 C (11.54), but not at 1.98 V and 85 C, where supply, temperature and the passives all
raise native Q together. There only level 3 brackets 2 MHz, and at fcode 216, qcode 0, Q was
already 13.72. The cross-coupled pairs can only raise Q, so the search refused the level and the
trim failed (``signoff sim benches/crossings.toml crossing --corner ff_hot_high_rc``, core
extracted, commit 573e6b4).

At 2 MHz the gyrator's gm is set by the node capacitance, so native Q goes as that capacitance
over the node's loss. Most of the loss is the CMFB's sense resistors. At this crossing the
capacitance and the resistors both sit at their high corners, and the loads at 1.98 V have their
most Vsd and least output conductance.

The sense resistors are now 90 kohm a side instead of 110 kohm, which lowers native Q everywhere. On
the same bench 95 kohm gave 11.62 at this crossing, 0.38 below the window's top, and 4.90 at ff,
1.62 V, 85 C with low R and C, the lowest point. 90 kohm gives 10.96 and 4.71, 1.04 below 12 and
0.71 above the trim's floor of 4, and every crossing trims (Crossings, operating points and fine
steps). The pairs now cancel more loss, so the trimmed qcodes rose (3 to 21 at the corners, against
1 to 11) and the DAC keeps 39.1 mV of saturation at ss_hot, where it kept 168.2. In the CI run of
commit 585aa00 every row met before is met again: noise 236.4 uV at ff_hot (235.0 before), supply
229.5 uA at tt (228.8), yield 50 of 50 at ss_cold, CMFB phase margin 49.8 deg or more, start-up at
every corner. IM3 at tt, ss_cold, ss_hot, ff_cold and ff_hot reads -35.87, -30.78, -31.93, -37.28
and -38.30 dBc, against -35.89, -30.46, -31.64, -35.82 and -37.69 dBc in the CI run of commit
3bc552a with 110 kohm. The cross-coupled pairs now run at higher qcodes, so at a higher overdrive,
and their share of the product fell at every corner (IM3 product by block). With qcode 1 the default
codes gave 16.88 dB of rejection at tt, so they follow the table's trim there, fcode 168, qcode 3
(18.59 dB, function bench).
