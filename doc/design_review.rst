Design review
=============

The plan was reviewed before design work by reviewers who had only the requirements and the plan.
The table keeps each fault they showed, with its failing case, what we did about it in the
circuit or the benches, and the run that covers it. Case 11 came from a second reading of the plan.
Figures are from `signoff run signoff/golf.toml` on the schematic netlists, at the corner and bench
named, unless an entry says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 30 9 33 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - Negative-conductance pairs at 4 uA a device give more conductance than the loss they cancel,
       so Q turns negative and the filter oscillates at the default codes.
     - serious
     - The pairs are long devices (L = 4) at about 0.5 to 3 uA, sized from the conductance they
       cancel. Native Q (qcode 0) is printed by the trim bench at every corner.
     - trim bench at every corner (native_q); function and trim rows
   * - 2
     - At a fixed tail current the cancelled share grows about 2.4 times from ss_hot to ff_cold, so
       a code that reaches Q = 10 at ss_hot oscillates at ff_cold.
     - serious
     - The qcode DAC in golf_negr takes its reference from a copy of its OTA's tail, which the
       fine bits trim; since the coarse bits switch pair width on that one tail, the copy needs no
       coarse switch.
     - trim bench (sign of Q, stable codes only) and stability bench at the code extremes, every
       corner
   * - 3
     - An AC magnitude can't tell Q = 10 from Q = -10, and a supply ramp alone is pure common mode,
       so an oscillating filter would pass trim and start-up.
     - serious
     - The trim reads the sign of Q from the phase turn through the peak and searches stable codes
       only. Start-up and yield apply a 20 mV differential input step that ends with the ramp, and
       yield judges the ringing about its mean.
     - trim, startup and yield benches; tests of the Q sign on a stable and an unstable biquad
   * - 4
     - An NMOS error pair can't pull its drain down to a PMOS gate line near 0.3 V at ss_cold, so
       the loads starve and the common mode falls.
     - serious
     - golf_cmfb folds the pair's current through a PMOS common-gate device whose gate is tied to
       vss into an NMOS mirror that sinks the gate-line diode's current.
     - startup bench (cm_error_mv) and stability bench at every corner
   * - 5
     - A square-law pair at 0.4 V of overdrive gives about -32 dBc of IM3 at the output, because
       the tank magnifies the OTAs' distortion by Q.
     - serious
     - Pair overdrive near the highest the ss_hot stack allows, and long pairs against flicker
       noise. First recorded attempt: -37.0 dBc at tt, -29.6 dBc at ff_cold, where the trim runs
       the pairs at their lowest overdrive. The row stays pending; the next lever is C2 above C1.
     - im3 bench at every corner
   * - 6
     - Sixty minimum-width fcode units need channels tens of microns long, whose gate capacitance
       pulls f0 down to 1.4 MHz.
     - serious
     - Pair segments of 6, 3 and 7 units on one tail, the last two switched at their common
       sources, and a fine step of 1/22 of the tail, every ratioed device drawn in fingers of one
       width. Every segment stays connected to the nodes, so its capacitance is in C at every code.
     - trim bench (f0_low_mhz, f0_high_mhz) at every corner
   * - 7
     - The model's 1% fit rule leaves the cubic term, and so IM3, far off.
     - serious
     - The model is not built yet; its fit rule carries the extra order test.
     - pending (model row)
   * - 8
     - The noise count missed the pair devices' share and the low MIM corner, so C was too small.
     - serious
     - C is 10.7 pF of MIM at each node, and the drawn core adds about 0.7 pF of wiring (the ADC's
       2 pF now sits behind the output followers). The
       noise bench counts every device, flicker included, and the pair devices are 18 um2 each
       against flicker noise.
     - noise bench at every corner
   * - 9
     - At ss_hot the fixed reference raises every overdrive, and the PMOS loads came out short of
       headroom with 50 mV of swing a side.
     - moderate
     - The vcm replica sets a 0.15 V tail drop and the tail legs have wide fingers, so the loads
       keep their headroom at ss_hot. The least saturation margin among the conducting signal-path
       devices is 108 to 193 mV over the five corners (startup bench, CI run of the extracted core).
     - startup bench (sat_margin_mv) at ss_cold and ss_hot
   * - 10
     - A mismatch sample carries several mV of DC offset at node 1, which an absolute 1 mV decay
       test would fail.
     - moderate
     - The yield bench judges the ringing about its mean. The start-up row stays absolute on the
       nominal sample.
     - yield bench
   * - 11
     - The ADC's sampling capacitor is part of the tank. When the ADC opens its sampling switch,
       node 1 loses 2 pF and f0 moves up by 10.05% (1.999 to 2.199 MHz, adc_switch at tt on the
       first cut).
     - serious
     - Node 1 reaches outp and outn through NMOS source followers (golf_buf), and C1 carries the
       2 pF on chip. f0 now moves by 0.009% at tt when the sampling capacitors are disconnected.
     - adc_switch bench and row of signoff/golf.toml, every corner

Review of the first landing
---------------------------

The whole filter at the typical corner was reviewed after it landed, from its netlists, benches and
the two-tone waveforms at tt, ss_cold and ff_cold. The cases below are that review's, with what we
changed. Figures name their bench and corner; those marked scratch come from the same bench
functions run one corner a process outside signoff.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 38 20

   * - #
     - failing case
     - severity
     - fix, or the reason for none
     - covered by
   * - 12
     - The gyrator pairs make 90 to 93% of the IM3 product at tt, ss_cold and ff_cold; the design
       is about 1.3 dB of dynamic range short of both the IM3 and the noise rows at tt.
     - serious
     - Four recorded attempts and the dynamic-range budget (doc/failures.rst). Noise now meets at
       every corner; IM3 stands out of reach at every corner and is listed in signoff/pending with
       its best figures. The block shares of the product are in doc/im3_shares.rst.
     - im3 and noise rows, every corner
   * - 13
     - At ff_cold the trim reached gm with the pairs at their lowest current (effective overdrive
       0.41 V against 0.67 V at tt), and IM3 fell to -29.6 dBc.
     - serious
     - fcode4 and fcode5 switch pair width at the common source on one fixed tail, and the fine
       bits trim that tail over 1 + 15/22. At the same current, ff_cold went from -29.6 to
       -36.2 dBc (attempt 2, scratch run of the im3 bench).
     - im3 row at ff_cold and ss_cold
   * - 14
     - The IM3 bench accepted output tones within 10% of 50 mV, which can flatter the figure by up to
       1.8 dB.
     - moderate
     - The bench corrects the input levels from the measured tones until both are within 2% of
       50 mV, and fails otherwise.
     - im3 bench
   * - 15
     - The followers' gain (0.836) makes the tank swing 59 mV for 50 mV out, and output noise scales
       with the same gain.
     - note
     - Unchanged: the gain moves IM3 and noise in opposite directions.
     - im3 and noise rows
   * - 16
     - The start-up bench's saturation list left out the switched segments.
     - minor
     - Every signal-path device is listed; a segment switched off by the code is printed as off and
       not judged.
     - startup bench (sat_margin_mv)
   * - 17
     - The CMFB centring was tuned by measurement (19 gate-line units against 2), and the gate-line
       diode worked at a larger Vsd than its loads.
     - moderate
     - The loads no longer switch, the fold and tail currents are equal copies of one OTA tail
       finger, seven gate-line units give the 3.5 tail fingers one load finger needs, a cascode
       gives the diode about the loads' Vsd, and another holds the bias copy's drain at the tail's
       voltage. The node common modes sit 2.7 to 11.4 mV from vcm on the extracted core (startup
       bench, signoff run of this landing).
     - startup_bias and cmfb_stability rows

Review of the later landings
----------------------------

The corners, the drawn core, the model and the datasheet were reviewed after they landed, with a
clean clone's CI run. Its findings carry the review's numbers, 17 to 31, which are apart from case
17 of the table above. Figures come from ``signoff run signoff/golf.toml`` on this landing with the
core extracted, at the bench and corner named, unless an entry says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 38 20

   * - #
     - failing case
     - severity
     - fix, or the reason for none
     - covered by
   * - 17
     - The trim takes the level with the least current per gm: at tt the 13-unit level at fine 2
       (55 uA a tail, 0.356 V, -28.4 dBc), with 57 uA of the 240 uA unspent.
     - serious
     - The trim takes the first level, narrowest pair first, whose ends bracket 2 MHz, and fails a
       native Q below 4; the overhead outside the tails is cut and the tail runs 55 to 94 uA over
       five fine bits. tt trims to the 9-unit level at fine 26 (87.3 uA a tail, 0.583 V): -35.6 dBc
       at 228.7 uA. ff_hot -38.8, ss_cold -30.1, ss_hot -32.0, ff_cold -32.1 dBc; ss_hot and
       ff_cold are 0.9 and 0.65 dB worse than landed (Design failures, the four recorded attempts).
       The loads keep 117 to 510 mV above their vdsat at the trimmed codes, more than the 59 mV
       two-tone peak.
     - im3, supply and noise rows at every corner; trim bench
   * - 18
     - The out-of-reach budget misstates its figures, and one row's figures differ between files.
     - serious
     - The budget is rewritten from the effective overdrive at each corner, each figure from the
       signoff run of this landing, with what -40 dBc needs and what the rows allow; the attempts
       table takes the landed figures of its CI run.
     - doc/failures.rst against the signoff run
   * - 19
     - The qcode DAC enters triode at qcode 31, slow and cold (source node 0.095 V against a vdsat
       of 0.129 V).
     - serious
     - DAC fingers and diode four times wider (1.68 um) at L = 4, the diode of 6 fingers. At
       ss_cold, fcode 50, qcode 31 the DAC's source node sits at 0.092 V against a vdsat of 0.061
       V, and 0.089 V at 1.55 V (operating point of the extracted core, scratch bench).
     - crossings run; yield_1v55 (0.72)
   * - 20
     - Tail and its copies at different vds and L.
     - moderate
     - Tail, diode and the copies of one tail finger share L = 1; a cascode at the pair's current
       density, its gate on vcm, holds each copy's drain near the tail's voltage. The cancelled
       conductance now spans 8.1 to 13.7 uS (negr bench). At the failing crossing (ss, low R and C,
       -40 C) the cascodes sit in triode and the copies run 9% low (doc/crossings.rst).
     - negr row, supply, trim
   * - 21
     - Ratioed fingers straddle a model bin (0.4206 um against 0.42 um).
     - minor
     - Every ratioed device uses one finger width of at least 0.5 um: the cross-coupled pair 0.5,
       the DAC 1.68, the fine DAC 0.84, the tail and its copies 3 um.
     - trim steps at every corner (f0 against fcode curve)
   * - 22
     - The saturation check skips every gyrator tail on the extracted core.
     - serious
     - The tail is found by the OTA's tail pin and its fingers are counted against the schematic's
       XT; the test case is an excerpt of real extraction output. Least margin at the trimmed
       codes: 62.9 mV at tt and 35.2 mV at ff_hot, both on a tail finger.
     - startup bench (sat_margin_mv); its tests
   * - 23
     - Output offset of real parts is not stated.
     - moderate
     - The yield bench prints each sample's static differential output offset: -5.8 to +6.6 mV over
       the 50 samples at ss_cold, stated beside the start-up row in the datasheet.
     - yield bench (offset_mv)
   * - 24
     - The model is compared at levels off the IM3 rule.
     - moderate
     - The model bench takes the im3 bench's corrected levels: tones of 49.6 to 49.95 mV, distance
       0.18 to 1.02 dB.
     - model bench
   * - 25
     - "The bias starts" has no absolute bound.
     - moderate
     - Rows startup_vcm (10 mV) and startup_idd (5%) bound vcm, the output common mode and the
       supply current against the steady-supply operating point at the same codes: at most 0.017 mV
       and 0.0006%.
     - startup_vcm and startup_idd rows
   * - 26
     - The stretch yield gives no value.
     - minor
     - A nominal sample that can't be trimmed prints pass 0 for every sample. At 1.55 V the nominal
       trims (fcode 50, qcode 19, Q 9.76) and 36 of 50 samples pass: 0.72.
     - yield_1v55
   * - 27
     - The always-on segment's dummies all sit on one side.
     - serious
     - Not built yet: the core's redraw about its p/n axes comes next.
     - not built yet
   * - 28
     - The switched segments are not common centroid.
     - serious
     - Not built yet: the core's redraw about its p/n axes comes next.
     - not built yet
   * - 29
     - The p and n halves of each node differ in wiring (n1p 683.0 against n1n 673.0 fF of wiring
       in this landing's extraction).
     - serious
     - Not built yet: the core's redraw about its p/n axes comes next.
     - not built yet
   * - 30
     - Every code input breaks the antenna rule.
     - serious
     - Not built yet: the core's redraw about its p/n axes comes next.
     - not built yet
   * - 31
     - The layout script is a general placer and router.
     - moderate
     - Not built yet: the core's redraw about its p/n axes comes next.
     - not built yet

Review of the tuning loop's plan
--------------------------------

The tuning loop's plan was reviewed before design work, and the plan was changed for each finding.
The loop is not built yet, so none of these has a run.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 38 20

   * - #
     - failing case
     - severity
     - fix, or the reason for none
     - covered by
   * - 32
     - A search of its own picks a code that breaks the supply and Q rows.
     - serious
     - Not built yet: the tuning loop comes in a later landing. The static trim already tries the
       levels in one fixed order, as the loop will.
     - not built yet
   * - 33
     - After reset the filter sits at fcode 0.
     - serious
     - Not built yet: the tuning loop comes in a later landing.
     - not built yet
   * - 34
     - The loop bench is missing from the simulation budget.
     - serious
     - Not built yet: the tuning loop comes in a later landing.
     - not built yet
   * - 35
     - Kickback builds up in the tank.
     - moderate
     - Not built yet: the tuning loop comes in a later landing.
     - not built yet
   * - 36
     - A search can end without a bracket.
     - moderate
     - Not built yet: the tuning loop comes in a later landing.
     - not built yet
