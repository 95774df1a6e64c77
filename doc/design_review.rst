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
Figures are schematic figures of the runs listed in section 3.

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
     - Cured at tt and ss_cold (1.74 and 1.36 fC), not at ff_hot (2.27 fC)
   * - R2
     - high
     - Jitter, 100 fC at 20 mV: slope 1.7 to 2.1 mV/ns in the high range gives 500 to 1100 ps
     - TIA1 GBW near 1 GHz, row judged in the high range, low range printed as jitter_low
     - noise bench, jitter row at every corner, jitter_low printed
     - Not cured: 527 to 589 ps, jitter_low 754 to 934 ps
   * - R3
     - high
     - Gain at ff_hot, high range: 395 mV/pC against 400
     - Gain set at tt with margin to both corners, constant-gm bias on res_high_po
     - pulse bench, gain rows at every corner
     - Cured at the CI corners: 409 to 546 mV/pC high, 256 to 330 mV/pC low. The crossings were not run, and finding C1 shows two that fail
   * - R4
     - high
     - TIA1 step at ff_hot: damping 0.52 to 0.58, 10 to 15 % overshoot
     - TIA1 GBW near 1 GHz, Cf sized for damping above 0.75 with the input capacitance
     - step bench, stability_tia1 in both ranges at every corner
     - Cured: below 0.1 % at every corner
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
     - Cured: 13.3 to 16.4 us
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
     - Cured for the code: baseline rows at most 0.25 mV. The mismatch spread of out against vbl is 5.8 mV sigma against the 3 mV design target
   * - R9
     - high
     - A follower between cascode and pre leaves 0.13 V for the load at ss_cold and ENC reaches 2.13 fC
     - No follower, pre is the cascode output, degenerated cascoded lvt load on vdd_fe
     - noise bench at ss_cold; train bench's largest hits
     - Cured: ENC 1.36 fC at ss_cold, train amplitudes within 0.1 % up to 250 fC at tt
   * - R10
     - high
     - psrr, tt: the load couples vdd into pre and Cpz/C2 carries it to out, 2.8 to 18 mV
     - vdd_fe from a native follower with its gate filtered from vdd
     - psrr bench, both rows at every corner, ripple at pre printed
     - Not cured: 4.5 to 9.7 mV, no false pulse. The follower runs in triode at its 0.12 V drop and passes the square to vdd_fe
   * - R11
     - high
     - Jitter at tt: out alone carries 0.83 mV, more than the budget for out, thbuf and comparator
     - One noise figure at the comparator input, ENC target 1.5 fC, TIA1 at 2.6 mA
     - noise bench, jitter row
     - Not cured: 0.71 mV at the comparator input over 1.32 mV/ns at tt
   * - R12
     - high
     - gain_high at ss_cold: a search that stops one step short gives 609 mV/pC
     - Search keeps the nearer of the two bracketing codes, 4.1 % steps, half a step budgeted
     - pulse bench gain rows; known-answer test of the search
     - Cured: test_pz_search_finds_nearest_code passes, gain_high 546 mV/pC at ss_cold
   * - R13
     - high
     - pfet_01v8 pairs need 1.07 to 1.17 V of Vsg and top out near 0.45 V, below vbl
     - pfet_01v8_lvt for every input pair and every PMOS short of headroom
     - offset row; step and psrr benches at ss_cold
     - Cured: offset sigma 2.11 mV at tt, step overshoot at most 1.1 % at every corner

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
     - Open. The crossings are run before the corners close
   * - C2
     - high
     - t2 of 37 ns leaves 1.42 mV/ns at the 20 mV crossing at tt (1.23 at ss_cold) against 2.1 mV/ns, so the jitter row stays near 550 to 630 ps
     - t2 back near 20 ns with the gain recovered in Rf
     - Open. Attempt 1 of the jitter notes (shorter t2 with faster TIA1) gave 574 to 599 ps, because the noise rose with the slope. The trade with gain in Rf was not run
   * - C3
     - high
     - psrr at tt: 5.8 mV at the discriminator input in the review's deck. The largest path is vdd on the well of the discriminator's input pair, and a clean supply on disc alone gives 3.0 mV
     - Bulk of the discriminator's input pair on its tail
     - Fixed in disc.spice. The psrr bench now gives 5.4 mV at tt (from 10.8 mV) and 4.5 to 9.7 mV over the corners
   * - C4
     - high
     - The rail follower has Vds equal to Vgs with a native threshold near -0.2 V, so it is in triode at every corner: 9 dB of rejection at tt and 4 dB at ff_hot instead of 30 dB. Even with C3 fixed the disturbance stays near 3.0 mV
     - Budget the rail at about 9 dB and cut pre's coupling to vdd_fe, or hold the follower's gate at least 0.25 V below vdd once C1 frees headroom
     - Open, with the psrr rows in signoff/pending
   * - C5
     - medium
     - Switch drivers on vdd_fe give 5.5 to 6.5 kOhm per transmission gate at ss_cold against a 4.7 kOhm unit, so code 0 adds 3.6 units and bit 0 moves Rpz by 0.42 unit. The low_gain switch adds a signal-dependent 2 to 6 kOhm
     - Drive the switch gates from an RC-filtered copy of vdd
     - Fixed in tia1.spice (vdd_sw, 50 kOhm and 10 pF)
   * - C6
     - low
     - Span of 0.71 to 1.33: at ss, 1.7 V, 85 C, passives low the best code is near 15.7, past the top; at ff, 1.7 V, 85 C it is 15
     - Back to 18 fixed units (0.75 to 1.37) once C5 is in
     - Fixed in tia1.spice. The crossings were not run

3. Runs
=======

The column "Now" quotes these schematic runs of the channel as it stands:

- ``signoff sim signoff/straw_fe.toml pulse psrr noise step --corner tt,ss_cold,ff_hot``
- ``signoff sim signoff/straw_fe.toml offset train power startup --corner tt``
- ``signoff sim signoff/straw_fe.toml walk double startup --corner tt,ss_cold,ff_hot``

The crossings of section 8 of the plan were not run, except by the review of
section 2 in its own decks.
