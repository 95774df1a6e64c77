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
     - Cured at tt and ss_cold (1.73 and 1.36 fC), not at ff_hot (2.26 fC)
   * - R2
     - high
     - Jitter, 100 fC at 20 mV: slope 1.7 to 2.1 mV/ns in the high range gives 500 to 1100 ps
     - TIA1 GBW near 1 GHz, row judged in the high range, low range printed as jitter_low
     - noise bench, jitter row at every corner, jitter_low printed
     - Not cured: 524 to 587 ps, jitter_low 709 to 900 ps
   * - R3
     - high
     - Gain at ff_hot, high range: 395 mV/pC against 400
     - Gain set at tt with margin to both corners, constant-gm bias on res_high_po
     - pulse bench, gain rows at every corner
     - Cured: 410 to 544 mV/pC high, 256 to 338 mV/pC low; the crossings were not run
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
     - Cured for the code: baseline rows at most 0.25 mV. The mismatch spread of out against vbl is 5.9 mV sigma against the 3 mV design target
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
     - Not cured: 10.0 to 16.4 mV, one false pulse at ff_hot. The follower runs near triode at its 0.12 V drop and passes the square to vdd_fe
   * - R11
     - high
     - Jitter at tt: out alone carries 0.83 mV, more than the budget for out, thbuf and comparator
     - One noise figure at the comparator input, ENC target 1.5 fC, TIA1 at 2.6 mA
     - noise bench, jitter row
     - Not cured: 0.74 mV at the comparator input over 1.39 mV/ns at tt
   * - R12
     - high
     - gain_high at ss_cold: a search that stops one step short gives 609 mV/pC
     - Search keeps the nearer of the two bracketing codes, 4.1 % steps, half a step budgeted
     - pulse bench gain rows; known-answer test of the search
     - Cured: test_pz_search_finds_nearest_code passes, gain_high 544 mV/pC at ss_cold
   * - R13
     - high
     - pfet_01v8 pairs need 1.07 to 1.17 V of Vsg and top out near 0.45 V, below vbl
     - pfet_01v8_lvt for every input pair and every PMOS short of headroom
     - offset row; step and psrr benches at ss_cold
     - Cured: offset sigma 3.24 mV at tt, step overshoot at most 1.1 % at every corner

One finding was not taken. The offset row has 30 samples and no corner list,
and a reviewer read it as run at every corner. A row with samples runs at the
typical corner alone, so the 30 samples run once.

3. Runs
=======

The column "Now" quotes these schematic runs of the first transistor-level
channel:

- ``signoff sim signoff/straw_fe.toml pulse --corner tt,ss_cold,ff_hot``
- ``signoff sim signoff/straw_fe.toml noise --corner tt,ff_hot``
- ``signoff sim signoff/straw_fe.toml pulse noise --corner ss_cold``, before
  the trim range moved down by one unit
- ``signoff sim signoff/straw_fe.toml offset step startup --corner tt``
- ``signoff sim signoff/straw_fe.toml psrr train --corner tt``
- ``signoff sim signoff/straw_fe.toml psrr step double walk startup --corner ss_cold,ff_hot``

The crossings of section 8 of the plan were not run.
