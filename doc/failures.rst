.. ------------------------------------------------------------------------------
.. failures.rst    Design failures met on the way, with cause and fix
.. ------------------------------------------------------------------------------

==========================
straw_fe design failures
==========================

Each note gives the symptom, the cause and the fix. Figures name the run that
made them. Scratch runs were plain ngspice decks with the kit models of the
corner, outside the repository.

1. TIA1 load in triode
======================

The first TIA1 drew 1.6 mA instead of 2.6 mA and its peak at pre was low. The
PMOS cascode gate sat so high that the load device kept 0.1 V of Vds. The
cascode gate reference got a larger source resistor (XR9), which puts 0.4 V
across the load device and its degeneration.

2. Load reference mismatch
==========================

With the load at 2.6 mA the reference diode of 2 um width drew the load
12 % low, because narrow devices of the kit have a higher threshold. The
reference diode now uses 2 um fingers as the load does (XM5 against XM3), and
the load current was set with the source resistor of the reference (XR5).

3. Bias noise in the input branch
=================================

A first chain run gave 12 fC of ENC (scratch, ideal second stage, tt). The
contributions of the .noise run showed the cascode gate references on top,
ahead of the input device: their noise moves the drain of the input device and
of the load, and the shaper passes it above 1 MHz. Every bias gate of TIA1 now
has an RC filter near 100 kHz (XR6, XR10, XR13 with MOS capacitors), which
brought the scratch ENC to 1.3 fC.

4. MOS capacitors on the wrong pin
==================================

The decoupling capacitors XC1 and XC2 of the rail and XC12 of TIA1 had the
node on the drain pin and the gate on vss, so they were off transistors, not
capacitors. The rail passed 43 of 50 mV peak to peak. The bias cell had copied
XC12 into its replica. All were turned to gate on the node, source, drain and
bulk on the reference.

5. Threshold buffer systematic offset
=====================================

The five-transistor buffer first showed 4 to 8.5 mV between vthb and vth over
the three corners (scratch, thbuf alone), because its gain was low and the
mirror diode sat 0.3 V away from the output. A pair of L = 2 um and a mirror of
8/4 um bring it to 1.1 to 1.7 mV.

6. Trim search too slow
=======================

The pulse bench first took 5.7 minutes at tt. Each code of the trim was set
with alterparam and reset, and each reset reloads the kit models. The pins are
now changed with alter, which keeps the circuit, and the bench runs in 3.5
minutes.

7. Supply rejection
===================

The first psrr runs gave 10.0 to 16.4 mV of disturbance at the discriminator
input against the specification's 2.5 mV, 10.8 mV at tt, and one false pulse
at ff_hot (`signoff sim signoff/straw_fe.toml psrr`, schematic, tt, ss_cold
and ff_hot). In a run that printed every node at tt, vdd_fe deviated by 28 to
30 mV, out by 13 to 14 mV and vthb by 6 to 7.5 mV. Three attempts were made:

- Attempt 1, gate of the rail's follower held 90 to 180 mV below vdd by a
  divider (scratch, rail alone with an ideal 2.75 mA load, tt): 7.6 to
  9.1 mV peak to peak at vdd_fe instead of 14 mV, for 0.07 to 0.14 V more
  drop, which TIA1's load cannot spare at ss_cold. Longer followers (L of
  0.6 um and more) fall into another model bin with 0.35 V of drop. Not taken.
- Attempt 2, tail of thbuf held by a 5 pF MOS capacitor with the pair's bulk
  on the tail (scratch, tt): vthb ripple 7.5 to 5.7 mV, disturbance 10.8 to
  10.6 mV. Not taken.
- Attempt 3, bulk of the discriminator's input pair moved from vdd to its
  tail. The square reached both inputs through the well of that pair. The
  psrr bench now gives 5.4 mV at tt and 4.5 to 9.7 mV over the corners, with no
  false pulse (`signoff sim signoff/straw_fe.toml pulse psrr noise step
  --corner tt,ss_cold,ff_hot`). Taken.

What is left comes mostly through the rail. Its native follower has its gate
at vdd, so Vds equals Vgs, and with a native threshold below zero it is in
triode at every corner, which gives about 9 dB of rejection at tt instead of
the plan's 30 dB. The row stays open in signoff/pending.

8. ENC and jitter of the first cut
==================================

The first noise run at tt gave 2.01 fC of ENC and 585 ps of jitter against
2 fC and 400 ps (`signoff sim signoff/straw_fe.toml noise --corner tt`,
schematic). The input device makes 65 % of the noise power at out, the second
stage's mirror 12 %. Out carried 1.0 mV rms against a budget of 0.75 mV and
the slope at the crossing was 1.7 mV/ns against a budget of 2.1 mV/ns. Three
attempts were made, all in scratch copies of the cells with the noise bench at
tt, high range:

- Attempt 1, faster shaping. Cf 0.5 pF with 2 pF at pre, then shorter t2:
  ENC 2.2 to 2.8 fC, jitter 574 to 599 ps. The slope rises as fast as the
  noise, because the noise bandwidth follows the loops.
- Attempt 2, less noise bandwidth. 8 pF at pre, or three times the second
  stage's Miller capacitor, or both: ENC 1.58 to 1.81 fC, jitter 600 to 620 ps.
  The noise falls but the slope falls with it.
- Attempt 3, first stage of the discriminator limited near 40 MHz with
  0.35 pF on each output: jitter 521 ps with no change of ENC. The slope behind
  that stage is 5 % below its gain times the input slope, so the true figure
  lies near 549 ps. The noise bench prints that ratio as slope_ratio_high.

The cells carry attempt 2 (Miller capacitor) and attempt 3. The noise bench now
gives ENC 1.74 fC at tt, 1.36 fC at ss_cold and 2.27 fC at ff_hot, and jitter
536, 527 and 589 ps (`signoff sim signoff/straw_fe.toml pulse psrr noise step
--corner tt,ss_cold,ff_hot`). The jitter is bound by the input device's noise at
2.6 mA, so the row stays open in signoff/pending until TIA1 gets more
transconductance for its current or the power budget moves. ENC at ff_hot is
higher because the shaping is faster there (Rf, Cf and C2 all shrink) and the
temperature is 85 C. The share of each cause was not split further.

9. Trim range at ss_cold
========================

With 18 fixed units the search ended at code 0 in both ranges at ss_cold
(`signoff sim signoff/straw_fe.toml pulse --corner ss_cold`). The fixed part
was cut to 17 units, which moved ss_cold to codes 0 and 1 only. The cause was
the switch resistance of note 12, which added about 3.6 units at code 0. With
the switches driven from the full supply, the string is back at 18 fixed
units, and the trim lands at code 2 at ss_cold, 6 at tt and 13 at ff_hot in
both ranges.

10. Bench faults
================

Four faults of the benches were found and mended before any figure was used.

- The threshold ramp of the offset bench never ran. The ramp parameters of the
  deck were overridden by defaults of the same names in the included channel
  file. The ramp is now a waveform that the deck gives to its own source.
- A stand-in train for the tests of train_check.ngs lost its doubled pulses.
  ngspice evaluated `{doubled} == 3` in a B source as false with the parameter
  at 3. The stand-ins compare with abs(x - 3) < 0.5.
- B-source pulses of 20 ns were stepped over, because the default largest
  time step is a fiftieth of the run. Every transient now gives its largest
  step.
- The train bench timed out after 30 minutes in the first whole sign-off run.
  The measurement scripts indexed long vectors sample by sample, which costs
  time in proportion to the square of the samples. They now cut windows and
  use vector functions, and the train bench runs in about four minutes.

11. Baseline spread under mismatch
==================================

The offset bench prints out less vbl at rest for each sample. Over its 30
samples at tt the sigma is 5.8 mV, against the 3 mV design target of the plan,
with vbl itself moving by 2.7 mV sigma (`signoff sim signoff/straw_fe.toml
offset --corner tt`). It is not a row of the specification, but it eats into a
10 mV threshold. The replica's mismatch against TIA1's input branch and the
offset of TIA2 times (1 + R2/Rpz) dominate.

12. Switch resistance at ss_cold
================================

The switch gates of TIA1 were first driven from vdd_fe to keep the supply
square out of the string. At ss_cold vdd_fe is 1.51 V, and a transmission gate
at 0.73 V then has 5.5 to 6.5 kOhm against a unit of 4.7 kOhm, so code 0 added
3.6 units and the low_gain switch added a resistance that moved with the
signal. This was found by the review of the changes (finding C5 of the design
review). The drivers now run from vdd_sw, vdd through 50 kOhm with 10 pF,
which gives the gates the full supply without its ripple.

13. TIA1 current over the corners
=================================

TIA1's current followed the constant-gm reference, which goes as one over
the square of the sheet resistance and with the mobility. A quiet transient of
the channel (scratch operating-point deck run by `signoff sim` at the CI
corners and the crossings) gave 1.79 mA at ss_cold, 2.68 mA at tt and
4.22 mA at ff_hot, and at ff, 1.7 V, 85 C with passives low the PMOS cascode
kept 0.33 V against 0.37 V of Vdsat. The load reference now takes its current
from Vgs of an NMOS in moderate inversion across a res_high_po resistor
(XMRA, XMRB and XRR in the bias cell), which moves only with the sheet
resistance. A first cut with a 2/4 um device ran it in strong inversion,
pinned its drain at vdd and left the loop open. With 40/2 um the same deck
gives 2.62 to 3.21 mA over the CI corners and the five crossings, 2.84 mA at
tt.

14. Mismatch of devices written with m
======================================

The 30-sample offset run gave a spread of out less the vbl pin of 5.18 mV
sigma (`signoff sim signoff/straw_fe.toml offset --corner tt --samples 30`).
Operating points of the 30 sample decks split it into 2.80 mV between pre and
vref (TIA1 against its replica), 1.62 mV in the vbl buffer and 1.60 mV at
TIA2's input. The replica and TIA1 were written as m copies of a 10 um
device, and ngspice gives m copies one mismatch draw, that of a single small
device. A 20-seed check of one diode gave 2.79 mV sigma for 18 copies of
10/0.35 um and 0.63 mV for one device of 180/0.35 um in 36 fingers. Every
large device is now one instance with nf fingers. With the vbl buffer's pair
at 320 um2 and its mirror at L = 10 um the spread is 3.85 mV, of which TIA2's
input offset times its noise gain is now the largest part.

15. vbl buffer at ff_hot
========================

With a 10/20 um mirror the vbl buffer's diode needed 1.04 V at ff_hot, which
left its lvt pair 0.1 V and put it in triode. vbl sat 70 mV above vref, so
the threshold moved with it and the noise bench found no crossing at ff_hot.
The mirror is now 12/10 um, which holds vbl within 1.5 mV of vref at the CI
corners and the crossings (scratch operating-point deck).

16. vbl buffer ringing
======================

With 5 pF at the follower gate the vbl pin rang back by 10.5 % at tt and
7.8 % at ss_cold after a 5 uA load step (step bench). 10 pF there brings it
under 0.5 %.

17. Start-up time
=================

At ss_cold the channel settled 16.7 us after the start of the supply ramp
(`signoff sim signoff/straw_fe.toml startup --corner ss_cold`). A trace of
the same run showed the bias core starting only near 1.55 V of supply, and
vpb and vcn then settling with the 3 us time constant of TIA1's gate filters.
The start-up signal now shorts those filters as well as the vref filter. A
fixed timer then opened them, and the first cut of a detector in its place
compared vref_raw with a fast copy of itself on one side only, so it fired
while vref_raw fell from an overshoot. The detector is now a window on both
sides with a dwell of about 1.2 us, and the bench gives 12.1 us at tt,
12.9 us at ss_cold and 11.8 us at ff_hot.

18. Extracted tia1 too slow to simulate
=======================================

Magic extracts every finger of tia1 as a device, about 2,100 in all, and a
channel bench on that netlist ran for more than 23 minutes at tt without
finishing, against 49 s on the schematic. layout/merge.py joins parallel
fingers of the same nets, model and length into one device and keeps every
capacitor, and signoff checks the result against the schematic and Magic's
capacitance. The step bench then runs in under two minutes.

19. TIA2 noise
==============

TIA2's devices made 22 % of the output noise power at tt, 0.41 mV rms at
out (per-device split of a .noise run at code 6). Spectra of the same run put
70 % of that power above 30 MHz. The 7 kOhm zero resistor held the loop gain
near 1.3 from 10 to 100 MHz, so the OTA's noise reached out up to the output
pole, and the NMOS mirror, with about three times the noise of the lvt pair
at equal gm, dominated the OTA's input noise. TIA2 now has a degenerated wide
mirror, a larger pair, a filtered tail bias, and a compensation of 20 kOhm
with 5.9 pF plus 7.3 pF at out that keeps the loop between 1 and 10 MHz and
rolls it off above. Its devices give 0.10 mV at tt, and the channel's ENC
fell from 1.74 to 1.26 fC on the same revision.

20. Gain spread and centring
============================

The gain follows the sheet resistance, because the trim sets Rpz to td/Cpz
and the shaping times follow R C. Process alone moves it too: ff at 27 C
and 1.8 V reads 4.2 % under tt, ss 1.7 % over (scratch corners with nominal
passives). Over the CI corners and the crossings the high range spans a
ratio of about 1.44, against 1.5 for the whole window. The drawn core adds
0.1 pF of wiring between pre and pzo to Cpz, which moved the trim by two
codes against the schematic, so the centring was done on the extracted core.
With Cpz of 10 units ff_hot read 389 mV/pC, and with 11 units and the
schematic's 18 fixed string units ss_cold read 605.6 mV/pC (the design
review's finding F1). Cpz is 11 units, the fixed string 14 units and the
low-range resistor 13 units, which puts the low range back near 0.6 of the
high range. The two ends of the window are then held with about 0.5 %
margin at ff, 1.7 V, 85 C with passives low and ss, 1.9 V, -20 C with passives
high, against the plan's 3 %. Rf and R2 on the code, which section 4 of the
plan names, was not built.

21. Jitter
==========

The jitter row, now taken behind the comparator's first stage, read 536 ps at
tt on the landed cells. Three attempts were made on this revision, all with
the noise bench on the extracted core unless named:

- Attempt 1, input device and current. A sweep of the input device at fixed
  current (scratch copies of the noise bench at tt) gave 474 ps at twice the
  width, 458 at three times, 447 at three times with L = 0.35 um and 441 at
  four times. With 2880/0.35 um and the current held by the Vgs/R reference
  the row read 450 ps at tt (schematic).
- Attempt 2, TIA2 (note 19), the regulated rail and the threshold buffer:
  463 to 406 ps at tt, 423 to 366 ps at ss_cold and 616 to 514 ps at ff_hot.
- Attempt 3, input device at 3840/0.35 um and twice the capacitance on the
  load gate filter: 393 ps at tt, 352 ps at ss_cold and 509 ps at ff_hot.
  Also tried and not taken: C2 of four units (390 and 486 ps at tt and
  ff_hot, but 1.8 mV of baseline at ff, 1.9 V, -20 C with passives high), the
  comparator's first stage at 20 MHz (no change with the new TIA2), Rf of 12
  units (-1 %), more load degeneration (no change).

A split of the noise at the comparator's first stage at ff_hot gives the input
device 62 % (36 % of it flicker), the Rf units 8 %, the load 5 %, TIA2 2 % and
the threshold buffer 3 %. ff_hot carries about the noise of tt but a slope of
0.93 mV/ns against 1.24, because the shaping is 0.77 times as long and 85 C
adds 9 % of thermal noise. With en C_T going as one over the square root of
the input device's current, the missing 22 % at ff_hot needs about 1.5 times
TIA1's current, near 9.5 mW at tt against the specification's 7 mW. The row
stays open with 509 ps at ff_hot.

22. Start-up detector
=====================

The design review (finding F5) found the first window comparator at
+-10 mV with 6 mV sigma per edge, so two of 120 seeds at ss_cold never opened
the bypasses within 50 us, and at ff_hot its outputs rose only to 0.95 V,
which left the standard-Vt charge switches on. Its finding F6 showed the
cascode gates settling 21 us after the ramp at ss_cold, past the row, because
the detector released them while the rail was still recovering from the
turn-on of TIA1's current, and the bench did not watch them. The pairs are now
3:1 (about 40 mV each way) on larger devices, the outputs go through skewed
inverters to full swing, the dwell is 3.5 us, and the cascode gates' filter
capacitors are smaller, so that they follow their high-impedance sources
within a microsecond. The start-up bench now includes vpb, vcp and vcn and
prints whether the bypasses opened, which a project row holds.

23. Bench faults found with the new rail
========================================

Two bench faults were found while the rail and the threshold buffer were
redesigned, and were mended before the figures of this revision were taken.

- The psrr bench's pulse source sat at its low level, 25 mV under the supply,
  until the square started, so every run also measured a 25 mV step of the
  supply's mean. The figures of notes 7 and 8 include it. The square is now
  gated in by a 1 ns envelope and the mean stays put.
- The offset bench started its 30 mV threshold ramp 15 mV below vbl, so a
  sample whose out sat 12 mV above vbl toggled outside the ramp and gave no
  value. The ramp now starts 15 mV below the rest level of out.

24. Model time frozen under Verilator
=====================================

The first build of the model's testbench passed under Icarus and failed seven
of its thirteen checks under Verilator, with the tail 350 ns after each hit
still at the peak (`make model`, scratch copy). Verilator 5.046 folds
`$realtime * 1e-9` in one expression to zero, so the tick time and the hit
times of the detector stayed at zero and the sections never advanced. A
small case printed 5e-11 through a real variable and 0 for the bare product.
The model now reads the time through a variable, and both simulators give
the same peaks to the last digit printed (model bench, sim_spread 0 at the
three corners).

25. Shaper fit of the model
===========================

The first model bench fitted out per pre as one zero over three poles from
10 kHz to 200 MHz and stopped at tt with a negative pole-zero time constant
(`signoff sim signoff/straw_fe.toml model --corner tt`). TIA2's loop shapes
the pulse between 1 and 10 MHz and rolls off above 20 MHz with more than one
pole, so that product is not of that order over the band, and the fit put
its zero and poles where they do not belong. TIA2 is now fitted on its own,
in place, from a current drawn at pzo, below 15 MHz (worst deviation 6 %),
the pole-zero pair from the remaining ratio below 10 MHz (4 %) and TIA1 below
30 MHz (2 %). The peaks then agree within 0.07 % at tt, 0.65 % at ss_cold and
0.96 % at ff_hot (same command, with `--corner ss_cold,ff_hot`). The real
pole that the fit calls t2 lies near 7 ns, because R2 C2 (37 ns) merges with
the loop into a complex pair near 5 MHz.

26. Poisson record scoring
==========================

The review of the model (finding M3) showed that the first Poisson record
credited one discriminator pulse to every hit whose 60 ns window held it, so
two hits 5 ns apart with one pulse counted as two detections, and that the
window was too short for a low-range hit near the threshold, which fires
about 60 ns after the hit with the comparator's delay. The first record at
tt gave 155 % errors in the low range at 20 mV for that reason. Rises are now
matched one to one, the window is 100 ns, and the missed hits are split into
those whose charge cannot cross the threshold on its own and those lost to
pile-up. The record also ran on the known-answer parameter file (finding M4)
and now takes the fitted file of the typical corner with its trimmed codes.
