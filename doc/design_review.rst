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
       devices is 35.2 to 117.4 mV over the five corners, and the loads keep 117.3 to 509.6 mV
       (startup bench, extracted core, CI run of commit 6a524b5).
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
       2 pF on chip. f0 now moves by 0.020% at tt when the sampling capacitors are disconnected
       (adc_switch, extracted core, CI run of commit 6a524b5).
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
       bench, CI run of commit 6a524b5).
     - startup_bias and cmfb_stability rows

Review of the later landings
----------------------------

The corners, the drawn core, the model and the datasheet were reviewed after they landed, with a
clean clone's CI run. Its findings carry the review's numbers, 17 to 31, which are apart from case
17 of the table above. Figures come from ``signoff run signoff/golf.toml`` in the CI run of commit
6a524b5 with the core extracted, at the bench and corner named, unless an entry says otherwise.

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
       ff_cold are 0.9 and 0.65 dB worse than landed (Design failures, IM3 and noise, the five
       recorded attempts).
       The loads keep 117.3 to 509.6 mV above their vdsat at the trimmed codes (startup bench, CI run
       of commit 6a524b5), more than the 59 mV two-tone peak.
     - im3, supply and noise rows at every corner; trim bench
   * - 18
     - The out-of-reach budget misstates its figures, and one row's figures differ between files.
     - serious
     - The budget is rewritten from the effective overdrive at each corner, each figure from the
       CI run of commit 6a524b5, with what -40 dBc needs and what the rows allow; each attempt has its
       own record with the figures of its run.
     - doc/failures.rst against the signoff run
   * - 19
     - The qcode DAC enters triode at qcode 31, slow and cold (source node 0.095 V against a vdsat
       of 0.129 V).
     - serious
     - DAC fingers and diode four times wider (1.68 um) at L = 4, the diode of 6 fingers. The DAC
       still leaves saturation at full scale at tt and ss_hot (finding 42, open).
     - crossings run; yield_1v55 (0.72)
   * - 20
     - Tail and its copies at different vds and L.
     - moderate
     - Tail, diode and the copies of one tail finger share L = 1; a cascode at the pair's current
       density, its gate on vcm, holds each copy's drain near the tail's voltage. The cancelled
       conductance now spans 8.1 to 13.7 uS (negr bench, CI run of commit 6a524b5). The tail still
       runs below its diode and the copies' cascodes leave saturation at 1.62 V (finding 41, open).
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
     - The model runs inside the im3 bench on that bench's own two-tone run, at levels within 2% of
       50 mV: tones of 49.55 to 50.18 mV, distance 0.20 to 1.01 dB (CI run of commit 6a524b5).
     - im3 bench (model_error_db)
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

Review of the landing at the rows' edges
----------------------------------------

The landing that moved current into the pair tails and brought the fifth fine bit was reviewed
after it landed, from its cells with operating points at the corners and at four crossings, its
benches and their code, the two-tone waveform at tt, the start-up waveform at ss_cold, and its
documents against a clean clone's CI run. The figures in the failing cases come from that review's
runs, on the schematics unless an entry says otherwise. Cases 37 to 39, 46 and 48 are mended in
the landing of benches that share nothing; cases 40, 42 and 45 in the landing that repaired the
circuit at its edges, and cases 41, 43 and 44 in part there (their entries say what is left); case
47 is mended in part in the documents (its entry says what is left).

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 38 20

   * - #
     - failing case
     - severity
     - fix, or the reason for none
     - covered by
   * - 37
     - Benches shared results through a cache. golf/shared.py kept trims and two-tone runs for the
       other benches of one signoff run, and the 50 yield samples of a corner read one nominal
       search, made by whichever sample came first and keyed without its seed. The review counted
       about 292 CPU minutes for the same benches without the cache.
     - serious
     - golf/shared.py is removed. A committed table of trimmed codes, benches/trimmed_codes.toml,
       made by ``make trim-table`` from the trim bench's search at the five corners and at ss_cold
       with 1.55 V, gives every CI bench its codes. The trim bench still searches at every corner
       and prints its distance from the table as project rows (levels, fine steps and qcode steps
       apart, and the level ends within 0.5%). The model runs inside the im3 bench on that bench's
       own two-tone run. A yield sample takes its operating point from a supply ramp and reads
       stability from the AC phase, with a kicked transient only where that reading is unclear.
     - the trim bench's distance rows; CI time and CPU minutes
   * - 38
     - ``make im3-shares`` could split IM3 at stale codes. Its trims went through the same store, in
       a build folder that nothing emptied, under a key that held neither the measurement package
       nor the top netlist.
     - serious
     - The store is gone. The split searches for its own codes and prints them.
     - reading
   * - 39
     - A simulator failure was read as a design verdict. The trim search took any runtime error,
       ngspice's own among them, as an unstable code, and the yield bench printed a pass of 0 when
       the nominal sample's simulation failed.
     - serious
     - The trim search catches only the design's own outcomes, a code that is unstable or can't be
       measured. An ngspice error ends the trim and yield benches with its message.
     - unit tests with a failing ngspice deck
   * - 40
     - On the 6-unit level at 1.62 V the loads lose their headroom. With slow devices, low R and C
       and -40 C, at fcode 18, vcm is 1.284 V, the loads keep 69 mV above their vdsat with 7.6 uS of
       gds each, and native Q is 3.49 (3.55 with the core extracted), so the trim fails. At ss_cold on the same level the margin is 20 mV. The stretch yield at 1.55 V
       (0.72) has the same cause.
     - serious
     - The loads are 8 fingers of 3/2 (the input OTA's 3/2.63, the gate-line diode 3/2), and the
       CMFB's error pair is 1/7 for the heavier gate line, with the fold's diode held at the gate
       line's voltage. The crossing trims (doc/crossings.rst). At 1.55 V the nominal trims to
       fcode 161, qcode 24 from a native Q of 4.51 with the core extracted, and 31 of 50 samples
       pass (0.62, CI run of commit 585aa00): the stretch yield stays unmet.
     - crossings run, yield_1v55 and cmfb_stability
   * - 41
     - The tail runs below its diode, and the copies' cascodes sit in triode, so case 20 is still
       open. The L = 1 tail works at 0.13 to 0.17 V of vds while its diode sits at 0.67 V, and it
       carries 7 to 14% less than its ratio (79.0 against 88.3 uA at tt, fcode 58). The copies'
       cascodes are 131 mV into triode at ss_cold and 186 mV at 1.55 V, so a copy ranges from 4.1%
       below to 9.4% above a tail finger.
     - serious
     - The diode's leg holds a copy of the pair's common source, segments at the pair's W/L per uA
       with gates on vcm and switched with the pair, so the diode's drain sits at the tail's; a tail
       finger carries its ratio within 2% on the schematics at every corner's trimmed codes, and
       at every crossing but fast, 1.62 V, 85 C (-2.47%). That copy works into triode at the hot fast
       points, where the tail's gate leaves less than the pair's vdsat.
       The copies' cascodes are weak-inversion tail fingers biased one 75 kohm drop of the diode's
       current above the tail's gate, saturated down to 1.55 V.
     - ``make oppoints`` (tail ratio and class margins)
   * - 42
     - The qcode DAC leaves saturation at full scale at typical and hot corners. At qcode 31 its
       largest bit's vds is 0.075 V at tt, 5 mV short of its vdsat, and 0.050 V at ss_hot, 40 mV
       short, so full scale is 15% low at tt and 32% low at ss_hot. The cross-coupled devices
       (0.5/4.76) take 1.1 V of vgs off the DAC's node.
     - serious
     - The DAC's fingers are 3.36/2 and its full scale 4.4 times the copy, for the native Q at 85 C.
       The cross-coupled pair stays 0.5/4.76: 0.75 would gain
       DAC headroom at 2 dB of IM3 at tt. At every corner's and crossing's trimmed codes the DAC
       keeps 39.1 mV or more above its vdsat (``make oppoints``).
     - negr_conductance, ``make oppoints`` and the crossings run
   * - 43
     - The first qcode step is too coarse where native Q is high. With fast devices, high R and C,
       1.98 V and -40 C, Q is 8.23 at qcode 0 and 11.02 at qcode 1 (8.65 and 11.77 with the loads
       of case 40). The trim then fails and calls qcode 1 unstable, though it is stable and inside
       8 to 12.
     - serious
     - The trim takes the stable code nearest 10 inside 8 to 12 and names an overshoot as such.
       The step target is not met at tt and the fast corners: a step of 0.8 near Q = 12 is a change
       of 0.006 in 1/Q, and reaching Q 10 from a native Q of 4 needs about 0.15, 25 such steps. The
       DAC's step is a fixed 1/31 of its full scale, which is set for the lowest native Q, at 85 C,
       and where native Q is high the same step moves Q by up to 1.5 (3.1 with high R and C at
       -40 C). A sixth qcode bit or segments switched at constant density would be needed.
     - crossings run and trim tests
   * - 44
     - Fine steps exceed 1% of f0 at ff_cold. There the step from fine 0 to fine 1 moves f0 by 1.09
       to 1.15% on the three narrowest levels, and at tt by 0.97 to 0.99%, which leaves no room for
       mismatch. The tuning loop's error budget allows at most 1%.
     - serious
     - Six fine bits in steps of 1/88 (fcode0 to fcode5), coarse fcode6 and fcode7. ``make
       fine-steps`` prints every fine step at every corner on the extracted core: 0.6% or less and
       rising on every level measured, except level 0 at ff_hot (1.663% from fine 61, where that
       level stands at 1.17 to 1.76 MHz); level 3 at tt and levels 2 and 3 at ff_cold were not
       measured with the 90 kohm sense resistors. Open there.
     - ``make fine-steps``
   * - 45
     - The fast corners do not run at the edge of current per gm. At ff_cold and ff_hot -40 dBc
       needs 102 and 95 uA a tail, the loads keep 510 and 434 mV of margin and no row binds the
       supply, so by the 40-log rule the level set leaves about 6.4 dB unspent at ff_cold. With the
       pair unit narrowed to 0.8 of its width, ff_cold went from -30.7 to -34.4 dBc and ss_cold
       from -29.0 to -29.5 dBc. The dynamic-range budget in Design failures said that the fast
       corners need more supply current, which is wrong.
     - moderate
     - IM3 attempt 5 (doc/attempts/im3_5.rst): levels of 4.5, 8, 9.5 and 15 units with tops of
       fine 63, 50, 45 and 63. ff_cold trims at 83.1 uA a tail (58.5 before) and gains 3.7 dB;
       ff_hot, where the noise row binds on the 8-unit level, trims on the 9.5-unit level and
       loses 1.1 dB. The budget in Design failures names what binds at each corner.
     - im3 at every corner
   * - 46
     - Documents disagreed and named the wrong run. The pairs' share of IM3 was given three ways in
       three places, and case 9 above gives saturation margins of 108 to 193 mV where CI printed
       35.2 to 117.4 mV. The README and the datasheet named the run of an earlier commit, and the
       loads' headroom and the crossings rested on scratch benches that were not committed.
     - moderate
     - Every figure in the README and in doc/ is taken again from one named CI run, of commit
       6a524b5, or from the committed make target named beside it.
       The crossings and loads' headroom figures that rested on scratch benches are dropped, or come
       from committed make targets.
     - reading
   * - 47
     - The datasheet lacks what an integrator needs. f0 at a fixed code moves about -0.22% a degree,
       so a static trim leaves the 2% window within about 9 C, yet the datasheet says that a part
       trimmed once at test holds. It gives no trim procedure that the microcontroller can run, no
       input range, PSRR, input impedance or area, and no noise by device, and it does not state
       that the supply moved from 3.3 V to 1.62 V against the published design.
     - moderate
     - The datasheet (Codes and trim, Yield) and the README say that the codes hold f0 and Q only
       near the temperature and supply of the trim, and that each part is trimmed where it is used
       and again when either moves, until the tuning loop is built. Its section From the published
       design says that the dissertation's summary does not give the chapter 4 supply. Still open: a trim
       that the microcontroller can run (the tuning loop), the input range, PSRR, input impedance,
       area and noise by device.
     - reading, once the datasheet carries them
   * - 48
     - The IM3 row's out-of-reach entry named no record files. The locked limits listed three
       descriptions where the sign-off reads files, so the row stopped with an error instead of
       standing out of reach, and the pending row put the fault on the tool.
     - serious
     - Each recorded attempt has its own record file, doc/attempts/im3_1.rst to im3_4.rst, which
       the locked limits name. The row stands out of reach in the sign-off's own output, and the
       pending row's 'tool:' reason is gone.
     - the im3 row in CI
   * - 49
     - Fast devices, high R and C, 1.98 V, 85 C: native Q 13.72 on the only level reaching 2 MHz,
       so the trim fails.
     - serious
     - Sense resistors at 90 kohm: native Q 10.96 there, 4.71 at the lowest crossing.
     - crossings run
