.. ------------------------------------------------------------------------------
.. design_review.rst    Findings of the plan review and where they stand
.. ------------------------------------------------------------------------------

==========================
straw_fe design review
==========================

The plan of the channel was reviewed before any circuit was drawn, from the
specification, its locked limits and the plan alone, by hand calculation with
a linear model of the chain. The table below keeps each finding with its
failing case, its severity, the fix taken into the plan, the bench that covers
it and what that bench now shows on the first transistor-level channel.
Figures are those of the runs listed in section 6.

1. Findings
===========

The findings are listed below.

.. list-table::
   :header-rows: 1
   :widths: 5 7 30 28 20 30

   * - ID
     - Severity
     - Failing case
     - Fix in the plan
     - Covered by
     - Now
   * - R1
     - high
     - ENC, high range, tt: a differential TIA1 at 1.2 mA gives 2.8 to 3.5 fC by the chain model
     - Single cascoded NMOS input device at 2.6 mA, gain in TIA1, budget from the chain with the bench pulse
     - noise bench, enc row at every corner
     - Cured: 0.94 / 0.72 / 1.20 fC at tt / ss_cold / ff_hot
   * - R2
     - high
     - Jitter, 100 fC at 20 mV: slope 1.7 to 2.1 mV/ns in the high range gives 500 to 1100 ps
     - TIA1 GBW near 1 GHz, row judged in the high range, low range printed as jitter_low
     - noise bench, jitter row at every corner, jitter_low printed
     - Not cured at tt and ff_hot: 401 / 362 / 507 ps, jitter_low 533 / 493 / 654 ps
   * - R3
     - high
     - Gain at ff_hot, high range: 395 mV/pC against 400
     - Gain set at tt with margin to both corners, constant-gm bias on res_high_po
     - pulse bench, gain rows at every corner
     - Cured at the CI corners: 418.0 to 575.8 mV/pC high, 266.9 to 346.7 mV/pC low. The crossings read 397.4 to 592.7 mV/pC high, one 0.7 % under the window (section 5, F1)
   * - R4
     - high
     - TIA1 step at ff_hot: damping 0.52 to 0.58, 10 to 15 % overshoot
     - TIA1 GBW near 1 GHz, Cf sized for damping above 0.75 with the input capacitance
     - step bench, stability_tia1 in both ranges at every corner
     - Cured: at most 0.17 % at every corner
   * - R5
     - high
     - train bench, low range: a 30 fC hit peaks at 9 mV under a 10 mV threshold
     - Charges per range, 40 to 150 fC high and 70 to 250 fC low
     - train bench, function_tt; walk bench
     - Cured: no error in either range at tt
   * - R6
     - high
     - startup: a 30 kHz vbl filter needs 37 to 99 us to settle
     - vbl filter at 100 to 300 kHz with a bypass closed by the start-up circuit
     - startup bench, startup row at every corner
     - Cured: 12.3 to 14.9 us
   * - R7
     - high
     - model_agreement: a model with t2 alone is 5.9 % low
     - TIA2 modelled as t2 with a second-order loop fitted from its step bench
     - model bench, model_agreement row
     - Open: the model is not built
   * - R8
     - high
     - A TIA2 reference away from TIA1's output level drives DC through Rpz and moves the baseline with the code
     - vbl from a 1/16 replica of TIA1's input branch
     - offset bench prints the baseline of out against vbl; pulse baseline rows
     - Cured for the code: baseline rows at most 0.92 mV. The spread of out against the vbl pin is 2.38 mV sigma over 30 samples
   * - R9
     - high
     - A follower between cascode and pre leaves 0.13 V for the load at ss_cold and ENC reaches 2.13 fC
     - No follower, pre is the cascode output, degenerated cascoded lvt load on vdd_fe
     - noise bench at ss_cold; train bench's largest hits
     - Cured: ENC 0.72 fC at ss_cold, no train error at tt
   * - R10
     - high
     - psrr, tt: the load couples vdd into pre and Cpz/C2 carries it to out, 2.8 to 18 mV
     - vdd_fe from a native follower with its gate filtered from vdd
     - psrr bench, both rows at every corner, ripple at pre printed
     - Cured with a regulated rail in place of the follower: 0.24 to 0.58 mV, no false pulse
   * - R11
     - high
     - Jitter at tt: out alone carries 0.83 mV, more than the budget for out, thbuf and comparator
     - One noise figure at the comparator input, ENC target 1.5 fC, TIA1 at 2.6 mA
     - noise bench, jitter row
     - Not cured: 0.49 mV at the comparator input over 1.26 mV/ns at tt
   * - R12
     - high
     - gain_high at ss_cold: a search that stops one step short gives 609 mV/pC
     - Search keeps the nearer of the two bracketing codes, 4.1 % steps, half a step budgeted
     - pulse bench gain rows; known-answer test of the search
     - Cured: test_pz_search_finds_nearest_code passes, gain_high 575.8 mV/pC at ss_cold
   * - R13
     - high
     - pfet_01v8 pairs need 1.07 to 1.17 V of Vsg and top out near 0.45 V, below vbl
     - pfet_01v8_lvt for every input pair and every PMOS short of headroom
     - offset row; step and psrr benches at ss_cold
     - Cured: offset sigma 1.96 mV at tt, step overshoot at most 3.3 % at every corner

One finding was not taken. The offset row has 30 samples and no corner list,
and a reviewer read it as run at every corner. A row with samples runs at the
typical corner alone, so the 30 samples run once.

2. Review of the changes made while building
=============================================

The channel departed from the plan in five places while it was built: the
switch drivers of TIA1 moved off vdd, the pole-zero span moved down by one
unit, t2 grew to 37 ns with a slower second TIA, the first stage of the
discriminator was limited near 40 MHz, and the rail was kept as planned with
its measured drop. These changes were reviewed from the specification, the
plan and the list of changes alone, with the review's own scratch decks on
transistors at the worst corners. Its findings are listed below. It found no
fault in the bandwidth of the discriminator's first stage, and the baseline
200 ns after the peak stays within 0.3 mV at every CI corner with t2 of
37 ns. It did not check TIA2's stability, TIA1's damping at the corners,
start-up or offset.

.. list-table::
   :header-rows: 1
   :widths: 5 7 40 25 30

   * - ID
     - Severity
     - Failing case
     - Suggested fix
     - Now
   * - C1
     - high
     - Crossing ff, 1.7 V, 85 C, passives low: TIA1 draws 4.1 mA because its bias follows the constant-gm reference, XM4 has 0.33 V of Vds against 0.37 V of Vdsat, and gain_high falls to 368 mV/pC (361 mV/pC at ss, 1.7 V, 85 C, passives low). At ff_hot XM4 keeps only 0.10 V of margin
     - Hold TIA1 near 2.6 mA over the corners, or widen XM4 for a Vdsat near 0.2 V, and keep both crossings as pulse rows
     - Fixed in the bias cell: TIA1's current now comes from a Vgs/R reference, 2.6 to 3.7 mA over the CI corners and crossings. The crossings are a configuration of their own, where the high range reads 397.4 to 592.7 mV/pC. The low end misses by 0.7 % and is listed
   * - C2
     - high
     - t2 of 37 ns leaves 1.42 mV/ns at the 20 mV crossing at tt (1.23 at ss_cold) against 2.1 mV/ns, so the jitter row stays near 550 to 630 ps
     - t2 back near 20 ns with the gain recovered in Rf
     - Not taken. t2 stays near 40 ns, because the noise at out grows as td/tau. The noise was cut at its sources instead, and the jitter row reads 401 / 362 / 507 ps, still open at ff_hot
   * - C3
     - high
     - psrr at tt: 5.8 mV at the discriminator input in the review's deck. The largest path is vdd on the well of the discriminator's input pair, and a clean supply on disc alone gives 3.0 mV
     - Bulk of the discriminator's input pair on its tail
     - Fixed in disc.spice. The psrr bench now gives 5.4 mV at tt (from 10.8 mV) and 4.5 to 9.7 mV over the corners
   * - C4
     - high
     - The rail follower has Vds equal to Vgs with a native threshold near -0.2 V, so it is in triode at every corner: 9 dB of rejection at tt and 4 dB at ff_hot instead of 30 dB. Even with C3 fixed the disturbance stays near 3.0 mV
     - Budget the rail at about 9 dB and cut pre's coupling to vdd_fe, or hold the follower's gate at least 0.25 V below vdd once C1 frees headroom
     - Fixed: the rail is a regulated PMOS pass device held to vdd at 50 MHz by its own gate capacitance. The psrr bench gives 0.24 to 0.58 mV at the CI corners and at most 0.92 mV at the crossings
   * - C5
     - medium
     - Switch drivers on vdd_fe give 5.5 to 6.5 kOhm per transmission gate at ss_cold against a 4.7 kOhm unit, so code 0 adds 3.6 units and bit 0 moves Rpz by 0.42 unit. The low_gain switch adds a signal-dependent 2 to 6 kOhm
     - Drive the switch gates from an RC-filtered copy of vdd
     - Fixed in tia1.spice (vdd_sw, 50 kOhm and 10 pF)
   * - C6
     - low
     - Span of 0.71 to 1.33: at ss, 1.7 V, 85 C, passives low the best code is near 15.7, past the top; at ff, 1.7 V, 85 C it is 15
     - Back to 18 fixed units (0.75 to 1.37) once C5 is in
     - Superseded: the string has 13 fixed units with Cpz of 12 units, and the trim lands at codes 3 to 12 over the CI corners and the crossings (rows trim_span_high and trim_span_low)

3. Revision 2 of the plan
=========================

Revision 2 of the plan was reviewed from the specification, its limits, the revised plan and
the first-cut netlists. Its findings are listed below with the run that now covers them.

.. list-table::
   :header-rows: 1
   :widths: 5 7 30 28 30

   * - ID
     - Severity
     - Failing case
     - Fix
     - Now
   * - S1
     - high
     - A faster shaper raises white noise at out as td/tau, so jitter cannot be bought with slope
     - Shaping kept long, noise removed at its sources, input device given more gm for its capacitance
     - noise bench at every corner and crossing: ENC 0.94 / 0.72 / 1.20 fC, jitter 401 / 362 / 507 ps. The jitter row is open at tt and ff_hot (failure note 21)
   * - S2
     - high
     - ENC at ff_hot, where R C of the shapers is 0.77 of typical
     - ENC sized at ff_hot; Rf and R2 on the code named as the alternative
     - noise bench: ENC 1.20 fC at ff_hot and at most 1.32 fC at the crossings against 2 fC. Rf and R2 on the code were not built
   * - S3
     - medium
     - The replica's own bias network and small pairs give about 6 mV sigma of out against vbl
     - Replica on TIA1's own gates in the bias cell, larger pairs, large devices as one instance
     - offset bench, row baseline_spread: 2.38 mV sigma over 30 samples; offset row 1.96 mV sigma
   * - S4
     - medium
     - out + R2 C2 d(out)/dt with the nominal R2 C2 fakes or hides TIA2's overshoot
     - t2 fitted from the settling exponential of the same step (benches/include/unshape.ngs)
     - step bench, row stability_tia2: 1.65 / 1.40 / 3.24 %; known-answer tests show under 1 % added to a clean loop and 53 % found behind t2
   * - S5
     - medium
     - A fixed timer opens the vbl bypass near 16 us at ss_cold
     - The bypasses open once vref_raw has stayed inside a window around a filtered copy of itself
     - startup bench: 12.3 / 14.9 / 13.0 us, row startup_bypass shows the bypasses open at every corner

4. Cases from a second review of the first plan
===============================================

Four cases found by reading the first plan held and were taken in as follows.

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 30

   * - Case
     - Failing case
     - Fix
     - Covered by
   * - 1
     - The vbl pin was TIA2's bare reference node, so a load or coupled noise on it moved out by 1 + R2/Rpz times as much as the threshold
     - TIA2's reference vref is internal, and the pin has its own buffer with a native follower, specified for 100 kOhm and 10 pF
     - every bench loads the pin with 100 kOhm and 10 pF and sets vth from it; rows stability_vbl and baseline_spread
   * - 2
     - The stability rows of TIA2 and thbuf read no overshoot behind a shaping pole or a pin filter
     - TIA2 is judged on out + t2 d(out)/dt with t2 fitted; thbuf was already stepped after its pin filter
     - step bench; tests of unshape.ngs on known loops
   * - 3
     - Jitter took the noise behind the comparator's first stage and the slope ahead of it
     - Noise and slope are both taken at the first stage's output
     - noise bench, jitter row
   * - 4
     - Every row could pass with the pole-zero pins dead or miswired
     - Rpz at DC over all 16 codes with tia1 alone, row on the smallest step between adjacent codes
     - rpz bench, row rpz_monotonic (3.48 kOhm at least); tests of rpz_sweep.ngs with dead and swapped bits

5. Review of the changes after revision 2
=========================================

The changes made after revision 2 (current reference of TIA1, TIA1's gates in the bias cell,
the wider input device, the vbl buffer, the start-up detector, the regulated rail, the
threshold buffer, the gain centring, the new rows and the extracted core) were reviewed by one
reviewer from the specification and the changed plan, with its own scratch decks on the
snapshot of the circuits. Its findings are listed below.

.. list-table::
   :header-rows: 1
   :widths: 5 7 35 25 28

   * - ID
     - Severity
     - Failing case
     - Fix
     - Now
   * - F1
     - high
     - Centring planned on schematic figures read 605.6 / 375.9 mV/pC at ss_cold on the extracted core, and 619.7 mV/pC at ss, 1.9 V, -20 C with passives high. The spread over the crossings is 1.50, the whole window
     - Centred on the extracted core (Cpz 11, 14 fixed units, 13 low-range units), ss at 1.9 V cold added to the crossings, crossings run on the extracted core
     - Partly fixed: the CI corners read 418.0 to 575.8 mV/pC, the crossings 397.4 to 592.7. ff, 1.7 V, 85 C with passives low stays 0.7 % low and is listed
   * - F2
     - medium
     - baseline_spread at 3.21 mV sigma, mostly TIA2's input offset times its noise gain
     - TIA2's pair enlarged to 290 um2 with a matched degenerated mirror
     - Fixed: 2.38 mV sigma. A row on the mean of out less vbl was not added
   * - F3
     - medium
     - vref 0.60 V at ff_hot squeezes TIA2's pair, 39 dB of loop gain and 5.7 mV of systematic out less vref at ff, 1.7 V, 85 C
     - TIA2's pair well on vdd lifts its tail by 0.1 V
     - Fixed in the new TIA2; out less vbl at rest is 2.2 to 4.8 mV over the corners and crossings, not a row
   * - F4
     - medium
     - The Vgs/R reference runs out of headroom at ss, 1.7 V, -20 C with passives low, and TIA1's current moves 1.02 mA/V with the supply there
     - XMRB made a wide lvt device
     - Fixed: 0.43 mA/V there. TIA1's current spans 2.6 to 3.7 mA, past the plan's 15 % at the cold crossing with passives low
   * - F5
     - medium
     - The window comparator was +-10 mV with 6 mV sigma per edge, two of 120 seeds never opened the bypasses, and at ff_hot its outputs did not turn the charge switches off
     - 3:1 pairs on larger devices, skewed inverters to full swing, bypass state printed by the start-up bench
     - Fixed; row startup_bypass. The 120-seed case was not re-run
   * - F6
     - low
     - The detector released the cascode gates before the rail had recovered, so vcp and vcn settled at 21 us at ss_cold, unseen by the bench
     - Dwell of 3.5 us, smaller capacitors on the cascode gate filters, vpb, vcp and vcn added to the start-up bench
     - Fixed: start-up 14.9 us at ss_cold with the gates included
   * - F7
     - medium
     - thbuf's offset grows to 8.3 mV at ff_hot with vth 100 mV below vbl, because the mirror's drains part
     - Lower-Vgs mirror or a tracked drain
     - Open. The offset row runs at tt near vbl only, and no row covers the large thresholds
   * - F8
     - low
     - Budgets and stale pending rows after the changes
     - Pending list and budgets brought to the runs
     - Fixed in signoff/pending. The noise at the comparator input is 0.49 mV at tt against the 0.44 mV target

6. Review of the model and its bench
====================================

The real-number model, its testbench, the model bench, the long records and
the planted C2 fault were reviewed by one reviewer who had read only the
specification and the plan. It worked its cases in a private copy, with
wrong copies of the model, edited parameter files and the model bench at
ff_hot. Its findings are listed below.

.. list-table::
   :header-rows: 1
   :widths: 5 7 35 25 28

   * - ID
     - Severity
     - Failing case
     - Fix
     - Now
   * - M1
     - high
     - The known answers never used the detector's rise or a second-order section. A model that ignored the rise (charge over td) passed the testbench and 81 tests and agreed within 3.98 % at ff_hot, under the 5 % row. A sign slip in the biquad killed the model and still passed the testbench
     - A second known-answer case, tests/cases/model_shaped.params (6 ns rise, second-order TIA1, TIA2's loop), against a convolution of the rational transfer with the detector pulse, in both simulators, peak to 0.2 % and shape to 0.3 % of the peak
     - Fixed, run ``python3 -m pytest -q tests`` (test_model.py, both simulators). The two wrong copies give +3.0 % and -100 % against the 0.2 % tolerance
   * - M2
     - medium
     - The parameter t2 is the fitted cubic's one real pole, 3.7 ns at ff_hot and 6.9 ns at tt, not R2 C2 (33 to 37 ns), and lies above the 15 MHz band at ff_hot
     - Documented in the fit and the datasheet. t2 + b1, the section's first moment, printed as tia2_delay, follows R2 C2. The product of the sections is what the model needs
     - Open as a naming matter, no figure depends on t2 alone. ``signoff run signoff/straw_fe.toml`` prints t2 of 6.9 / 9.9 / 3.7 ns and tia2_delay of 58.6 / 77.3 / 46.6 ns (tt / ss_cold / ff_hot). The real pole is extrapolated at ff_hot
   * - M3
     - high
     - The Poisson score credited one discriminator pulse to two hits: hits at 0 and 5 ns with one rise at 12 ns counted as two detected
     - One-to-one matching of rises to hits, missed hits split into those whose charge cannot cross the threshold and those lost to pile-up, window 100 ns because a low-range hit near the threshold fires 60 ns after it
     - Fixed, run ``python3 -m pytest -q tests`` (test_records.py holds the reviewer's cases) and ``make poisson`` (datasheet section 6.1)
   * - M4
     - medium
     - The records ran on the known-answer file with code 7 in both ranges, so the thresholds were 12 mV higher than named, and the model's linearity is exact by construction
     - Records default to model/params/tt.params with the trimmed codes that the bench writes into the file, and make linearity runs the transistor chain at tt beside the model
     - Fixed, runs ``make linearity``, ``make poisson`` and ``signoff sim model/records.toml linearity --corner tt`` (datasheet section 6.1)
   * - M5
     - medium
     - The testbench took its expected values from the model's own parsed variables, so a swap of r1_high and r1_low in the model's reader passed the peak and tail checks
     - The testbench reads the parameter file itself
     - Fixed, run ``make model`` (both simulators)
   * - M6
     - low
     - The C2 fault leaves the model's gain window at tt (645 mV/pC) but not at ff_hot (497 mV/pC), which its patch did not say
     - Patch text corrected
     - On revision 3 C2 is four units and the fault leaves two: ``signoff run signoff/straw_fe.toml`` catches it with 708.0, 704.1 and 676.9 mV/pC at tt, ss_cold and ff_hot (faults 3 of 3 caught), and the patch's text says so

7. Revision 3 of the plan
=========================

The landed channel of revision 2 was reviewed with short runs at one corner at
a time, and revision 3 of the plan was then read by a reviewer who had no part
in it, from the specification and the revised plan. Five of its findings were
taken in this revision and are listed below. D3 to D5, T3 and T5 (supply step,
large hits and the bias cell's headroom) are not built yet.

.. list-table::
   :header-rows: 1
   :widths: 5 7 30 28 30

   * - ID
     - Severity
     - Failing case
     - Fix
     - Now
   * - D1
     - high
     - High-range gain at ff, 1.7 V, 85 C with passives low: 397.4 mV/pC, because the trim sets Rpz to td/Cpz and the peak followed the absolute R2
     - R2 built of three copies of the Rpz string (A in series with B and C in parallel), so that it follows the code; Cpz of 12 units and C2 scaled with it to centre the codes (failure notes 20 and 30)
     - Cured. The high range reads 482.8 to 510.5 mV/pC at the CI corners and 469.9 to 518.7 at the crossings, the low range 295.6 to 315.1, inside the window with 12 % margin. Pulse bench, ``signoff run signoff/straw_fe.toml`` and ``signoff run signoff/crossings.toml``
   * - D2
     - high
     - Jitter 401 ps at tt and 507 ps at ff_hot, with a pending reason that its own split contradicted
     - Input device of 3840/0.35 um, TIA1's current raised at 85 C, TIA2's degeneration halved and Cc of 3 units; the split redone at tt and ff_hot before and after each lever (failure note 21)
     - Met at tt (390.4 ps) and ss_cold (346.0 ps); open at ff_hot (432.1 ps) and the hot crossings (417.9 to 436.8 ps). The reason in signoff/pending gives the split of failure note 21, made before the cascodes of note 37. Noise bench at the CI corners and crossings
   * - T1
     - high
     - With Rf, R2 and Rpz all on the code the gain goes as 1/C, a spread of about 1.50 over the crossings
     - Rf stays fixed and only R2 follows Rpz, so the gain goes as the square root of Rf/Cf
     - Cured. The high range spans a ratio of 1.10 over the crossings (same runs as D1)
   * - T2
     - high
     - Coded strings that are not scaled copies of the Rpz string miss the ratio by -16 to +9 % of gain, and a quarter unit of switch resistance adds up to 15 % at code 0
     - R2 of whole copies of the string with its switches, which are single nfets of 16 um under 0.1 unit at ss_cold
     - Cured. The rpz bench sweeps R2 beside Rpz over the 16 codes at DC: R2/Rpz within 0.14 % of its mean, switches at most 0.040 unit (rows r2_ratio and switch_resistance, ``signoff run signoff/straw_fe.toml``)
   * - T4
     - high
     - The first jitter budget multiplied levers that overlap, such as more gate area for the 1/f at the cost of its capacitance
     - Budget restated with measured factors, each lever priced by a run, the hot corners allowed to stay open with three recorded attempts
     - More gate area than 3840/0.35 um (5520/0.5 and 7680/0.35 um) raised the jitter at tt in the split runs and was not taken. The three attempts of this revision, each with its split, slope and figure, are in failure note 21

The review of the landed channel also found that ``make sim`` failed in a clean
clone, because it needs the extracted tia1, and that ``make plots`` deleted the
committed curves when a run was missing. ``make sim`` now draws and extracts
tia1 first, and ``make plots`` draws into a staging folder and stops with the
name of the missing run, leaving the committed curves as they are (tests in
tests/test_datasheet.py).

8. Supply steps, large hits and bias headroom
=============================================

The other findings of the review of revision 3, D3 to D5 with the fixes T3
and T5, were taken next. Each has a bench and project rows at the three CI
corners now, and the table below gives what those runs show.

.. list-table::
   :header-rows: 1
   :widths: 5 7 30 28 30

   * - ID
     - Severity
     - Failing case
     - Fix
     - Now
   * - D3
     - high
     - Supply step at ss_cold, vdd 1.7 to 1.9 V in 100 ns: out moved -15.6 / +22.6 mV and the discriminator fired for 103 ns at 10 mV with no hit
     - Supply-step bench, 100 mV steps with 100 ns edges inside 1.7 to 1.9 V, rows supply_step_pulses and supply_step_settle
     - Open. Settling is met (at most 1.11 mV 5 us after each step), but one pulse fires in the high range at ff_hot on the step back to 1.9 V. The edge reaches out through the rail's pass device and TIA1, not through the rail's reference (failure note 34). Supply-step bench in ``signoff run signoff/straw_fe.toml``
   * - T3
     - high
     - A rail reference that does not follow vdd would cost TIA1 0.2 to 0.3 V of headroom
     - Planned: the 11/12 divider kept with its filter slowed to about 10 kHz and bypassed at start-up
     - Not taken. Tried in a scratch copy, it left the pulse at ff_hot (12.06 against 12.29 mV) and took start-up to 46 us at ff_hot, because the start-up detector opens before the supply ramp ends (failure note 34)
   * - D4
     - high
     - Large hits at tt: 10 pC lifted pre above vdd_fe, kept disc_out high 722 ns, and the next 100 fC hit read 738 mV/pC; TIA2's pull-up is class A at 48 uA
     - Overload bench, 1, 3 and 10 pC hits each followed by 100 fC 1 us later, rows overload_pulses, overload_probe_3pc and overload_probe_10pc; clamp of T5; TIA2's output stage
     - One pulse per hit at every corner and the 3 pC probe within 5 %. The 10 pC probe is open at ss_cold (10.48 %), because TIA2's class-A pull-up slews out back from the bottom. AC-coupled pull-ups left a memory (failure note 33), and class-AB boosts met the row but raised the jitter by 4.5 to 17 ps (failure note 36), so none was kept. Overload bench in ``signoff run signoff/straw_fe.toml``
   * - T5
     - high
     - A clamp from pre to a supply would hold in off its operating point and kick out on release
     - Clamp from pre back to in across Rf and Cf, a diode-connected nfet_01v8_lvt of 20/0.15 um, drawn beside the input device
     - Its 1 uA point is 0.5 V at tt, 0.6 V at ss_cold and 0.4 V at ff_hot; it leaks 9.8 pA at in at ff_hot and adds 10 fF beside Cf (runs of the device alone, failure note 32); tia1 keeps DRC, LVS and its row (``signoff run signoff/tia1.toml``)
   * - D5
     - medium
     - At ss_cold the reference's XMRB had 56 mV of Vds, so TIA1's current followed vdd_fe's headroom
     - The Vgs/R loop was refolded at vdd in the bias cell's rework of TIA1's current; the bias bench prints the smallest Vds of the reference's devices and sinks, held by the row bias_headroom at 0.1 V
     - Met at the CI corners, where XMRB has 0.178 V at ss_cold. At three crossings with passives low at 1.7 V, TIA2's sink cascode XMC2 is at 64 to 80 mV and stays open in the crossings configuration. Bias bench in both configurations

9. Findings in use
==================

.. list-table::
   :header-rows: 1
   :widths: 5 7 30 28 30

   * - ID
     - Severity
     - Failing case
     - Fix
     - Now
   * - D6
     - high
     - ff, 85 C, passives high: 2.44 mV of baseline at 1.7 V
     - Longer TIA1 cascodes, Rf of 9 units, 13 fixed Rpz units (failure note 37)
     - Met, at most 1.18 mV at the crossings. Pulse bench, ``signoff run signoff/crossings.toml``
   * - D7
     - medium
     - A code or range change fires the discriminator once
     - Datasheet sections 3 and 8.2 tell the user
     - Documented; no bench counts it, the figures came from a scratch deck

10. Runs
========

The column "Now" of sections 7 to 9 quotes these runs of this revision, with tia1 extracted
from its layout and the other blocks from their schematics. Sections 2 to 6 record earlier
reviews, and their column "Now" gives the figures of the runs of the revision in which each was
written; where they overlap, sections 7 to 9 and the datasheet supersede them.

- ``signoff run signoff/straw_fe.toml`` (CI corners tt, ss_cold and ff_hot, 30 mismatch samples
  for the offset bench)
- ``signoff run signoff/crossings.toml`` (the crossings, pulse, noise, psrr and bias benches)
- ``signoff run signoff/tia1.toml`` (DRC, LVS and the transimpedance of the drawn core)
- ``make model`` and ``python3 -m pytest -q tests`` (the model's testbench under both
  simulators, the known-answer cases of section 6)
- ``make linearity`` and ``make poisson`` on the parameters fitted at tt (section 6, M4)

Each case of this review and what covers it now, on this revision (straw_fe, crossings and
tia1 stand for ``signoff run signoff/NAME.toml``):

.. list-table::
   :header-rows: 1
   :widths: 6 50 30

   * - ID
     - Bench and row
     - Run
   * - R1
     - noise bench, row enc
     - straw_fe, crossings
   * - R2
     - noise bench, row jitter (open)
     - straw_fe, crossings
   * - R3
     - pulse bench, rows gain_high and gain_low
     - straw_fe, crossings
   * - R4
     - step bench, row stability_tia1
     - straw_fe
   * - R5
     - train bench, row function_tt; walk bench, row time_walk
     - straw_fe
   * - R6
     - startup bench, row startup
     - straw_fe
   * - R7
     - model bench, row model_agreement
     - straw_fe
   * - R8
     - offset bench, row baseline_spread; pulse bench, baseline rows
     - straw_fe, crossings
   * - R9
     - noise bench, row enc; train bench, row function_tt
     - straw_fe
   * - R10
     - psrr bench, rows psrr_disturbance and psrr_false_trigger
     - straw_fe, crossings
   * - R11
     - noise bench, row jitter (open)
     - straw_fe
   * - R12
     - pulse bench, gain rows; the search's known-answer test
     - straw_fe; python3 -m pytest -q tests
   * - R13
     - offset bench, row offset; step bench, row stability_thbuf
     - straw_fe
   * - C1
     - bias bench, row bias_headroom and the block currents
     - straw_fe, crossings
   * - C2
     - noise bench, row jitter (open)
     - straw_fe, crossings
   * - C3
     - psrr bench
     - straw_fe, crossings
   * - C4
     - psrr bench; loadstep bench, row stability_rail
     - straw_fe, crossings
   * - C5
     - rpz bench, row switch_resistance
     - straw_fe
   * - C6
     - pulse bench, rows trim_span_high and trim_span_low
     - straw_fe, crossings
   * - S1
     - noise bench, rows enc and jitter
     - straw_fe, crossings
   * - S2
     - noise bench, row enc
     - straw_fe, crossings
   * - S3
     - offset bench, row baseline_spread
     - straw_fe
   * - S4
     - step bench, row stability_tia2
     - straw_fe
   * - S5
     - startup bench, rows startup and startup_bypass
     - straw_fe
   * - F1
     - pulse bench, gain rows
     - straw_fe, crossings
   * - F2
     - offset bench, row baseline_spread
     - straw_fe
   * - F3
     - pulse bench, gain rows; pins bench, out and vbl at rest
     - straw_fe, crossings; make integration
   * - F4
     - bias bench, row bias_headroom; bias bench, block currents
     - straw_fe; make integration
   * - F5
     - startup bench, row startup_bypass
     - straw_fe
   * - F6
     - startup bench, row startup
     - straw_fe
   * - F7
     - pins bench, thbuf offset over vth, no row (open)
     - make integration
   * - F8
     - signoff/pending, printed by make test
     - CI
   * - M1
     - model known-answer cases (test_model.py)
     - python3 -m pytest -q tests
   * - M2
     - model bench, t2 and tia2_delay printed
     - straw_fe
   * - M3
     - Poisson scoring cases (test_records.py)
     - python3 -m pytest -q tests; make poisson
   * - M4
     - model records
     - make linearity, make poisson
   * - M5
     - model testbench
     - make model
   * - M6
     - fault tia2_c2_two_units, row model_gain_high
     - straw_fe (faults)
   * - D1
     - pulse bench, gain rows
     - straw_fe, crossings
   * - D2
     - noise bench, row jitter (open)
     - straw_fe, crossings
   * - T1
     - pulse bench, gain rows
     - straw_fe, crossings
   * - T2
     - rpz bench, rows r2_ratio and switch_resistance
     - straw_fe
   * - T4
     - noise bench, row jitter (open)
     - straw_fe, crossings
   * - D3
     - supply_step bench, rows supply_step_pulses (open) and supply_step_settle
     - straw_fe
   * - T3
     - supply_step bench (the filter was not taken)
     - straw_fe
   * - D4
     - overload bench, rows overload_pulses, overload_probe_3pc and overload_probe_10pc (open)
     - straw_fe
   * - T5
     - DRC, LVS and row transimpedance of tia1; overload bench
     - tia1, straw_fe
   * - D5
     - bias bench, row bias_headroom (open at three crossings)
     - straw_fe, crossings
   * - D6
     - pulse bench, rows baseline_high and baseline_low
     - straw_fe, crossings
   * - D7
     - none; datasheet sections 3 and 8.2
     - none

The design review of section 5 worked on a snapshot taken before the centring, the new TIA2 and
the start-up changes were final, in its own scratch decks.
