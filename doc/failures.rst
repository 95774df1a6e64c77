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

On revision 2 the gain followed the absolute sheet resistance, because the
trim sets Rpz to td/Cpz and R2 had a fixed length. The high range read 418.0
(ff_hot) to 575.8 (ss_cold) mV/pC and 397.4 at ff, 1.7 V, 85 C with passives
low, a spread of 1.49 against the window's 1.5, so no centring could hold
both ends. R2 is now three copies of the Rpz string, copy A in series with B
and C in parallel, so R2 is 1.5 Rpz at every code, R2 C2 follows td and the
peak goes as the square root of Rf/Cf. The rpz bench holds R2/Rpz within
0.13 % of its mean over the 16 codes at the CI corners.

The drawn core adds wiring capacitance to Cpz, which moved the trim by about
three codes against the schematic, so the centring was done on the extracted
core. With 11 units of Cpz and the faster TIA2 loop of note 30 the trim ended
at code 15 at ff_hot and at the crossings with passives low. Cpz is now 12
units and C2 was scaled with it, so that R2 C2 and the gain stay put while the
code moves down. The high range reads 479.6 to 530.5 mV/pC over the CI
corners and 463.4 to 540.3 over the crossings, inside the window with 4 %
margin (416 to 576), and the low range 290.7 to 324.0 (`signoff run
signoff/straw_fe.toml` and `signoff run signoff/crossings.toml`).

21. Jitter
==========

The jitter row is taken behind the comparator's first stage. On revision 2 it
read 401 ps at tt, 362 ps at ss_cold and 507 ps at ff_hot, and up to 541 ps at
the hot crossings, all with the noise bench on the extracted core. Three
attempts were made on revision 3. Each line gives the noise at the first
stage referred to the input, the slope at the crossing and the row, from the
noise bench on the extracted core at tt and ff_hot, and the split of a
scratch copy of the same run by device (`noise-split` of a per-device .noise
summary).

- Attempt 1, input device of 3840/0.35 um, TIA1's current held against the
  resistor corner and raised at 85 C (2.85 mA at tt, 4.4 mA at ff_hot), the
  bypass switches as single nfets and the load's headroom (notes 28 and 29):
  0.417 mV, 1.04 mV/ns and 411.0 ps at tt, 0.418 mV, 0.89 mV/ns and 490.0 ps
  at ff_hot. At ff_hot the input device made 47 % of the noise power, TIA1's
  resistors 21 %, TIA2 13 % and the bias cell 12 %, and a fifth of the
  transistors' noise was 1/f.
- Attempt 2, TIA2's mirror and output degeneration halved to 650 Ohm, with Cl
  of 10 pF: 0.468 mV, 1.25 mV/ns and 389.7 ps at tt, 0.510 mV, 1.24 mV/ns and
  435.8 ps at ff_hot. The slope rose by a fifth at tt and two fifths at
  ff_hot, but the trim ended at code 15 at ff_hot (note 30).
- Attempt 3, Cc of 3 units and Cpz of 12 units with C2 scaled alike: 0.478 mV,
  1.29 mV/ns and 385.5 ps at tt, 0.520 mV, 1.26 mV/ns and 437.8 ps at ff_hot.
  The input device makes 57 % of the noise power at ff_hot (35 % of its own
  noise is 1/f), TIA1's resistors 17 %, TIA2 12 % and the bias cell 9 %.

At equal gain the slope at ff_hot is now 7 % above that at tt (1.26 mV/ns at
481 mV/pC against 1.29 at 527), so the rise is no longer what holds the hot
corner. What is left is the noise, 9 % higher at ff_hot, mostly the input
device's channel noise at 85 C, and a gain 9 % lower, because the passives
of the ff corner shorten the shaping. The hot crossings read 413.7 to
446.1 ps (`signoff run signoff/crossings.toml`, with the clamp of note 32).
Also tried and not taken: the load gate filter capacitor as an lvt device
(-5 ps at tt, but 20.8 us of start-up at ss_cold against the row's 20 us and
the plan's 15 us), a shorter resistor under the PMOS cascode's gate (160 and
180 um against 200 um cost 5 and 2.4 ps at tt), and the NMOS cascode's
reference taken from the load gate (+4 ps). The row stays open at ff_hot and
at the hot crossings, with 438.6 ps and 446.1 ps once the clamp of note 32
was added.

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

27. R2 of six string copies
===========================

The first R2 on the code was two parallel branches of three copies of the
Rpz string, with 3 units of C2. TIA2 rang by 19 % on a step (step bench, tt,
schematic). The string's poly and its switches carry capacitance to vss along
R2, which acts against C2 and lags the loop, and six copies carry twice the
capacitance of three. R2 is now copy A in series with B and C in parallel,
the fewest copies that give 1.5 Rpz, with C2 of 4 units, and the step bench
gives 1.43, 1.45 and 1.59 % at tt, ss_cold and ff_hot.

28. Bypass switch capacitance
=============================

The bypass switches of the Rpz string were first transmission gates. Made
20 um wide for the switch resistance row, they gave 417 ps of jitter at tt,
against 405 ps with the narrower gates and 407.7 ps for nfets of 20 um alone
(scratch copies of the noise bench at tt), because each
gate's pfet, on its own well, adds capacitance along the string, and the
three copies of R2 carry twelve of them inside TIA2's loop. The switches are
now single nfets of 16 um, which the low swing of the string allows. Their
resistance stays under 0.08 unit at ss_cold (rpz bench, row
switch_resistance).

29. TIA1 load headroom at 85 C
==============================

With TIA1's current raised at 85 C, the load's source resistor of 51 Ohm and
its cascode of 480 um left the load 44 mV (XM3) and 62 mV (XM4) of Vsd above
Vdsat at ff, 1.7 V, 85 C with passives high, at 4.05 mA (operating point of
the schematic channel in a scratch deck). The source resistor is now 37 Ohm
and the cascode 960 um, with the bias cell's replica and reference resistors
scaled alike, which gives 210 mV and 46 mV there at 4.21 mA, and the sum of
the two margins went from 106 to 256 mV.

30. TIA2's loop and the trim span
=================================

A scratch copy of the pulse bench at tt (schematic, code 8) showed pzo, TIA2's
virtual ground, moving by 4.8 mV for 23.6 mV at pre, with a slow tail of its
own. TIA2's loop gain is low enough in the 1 to 10 MHz band that its own
speed shapes the pulse, so the trim code follows the loop as well as Rpz Cpz.
With the degeneration of attempt 2 of note 21 and Cc of 5 units (7.4 pF), the
trim ended at code 15 at ff_hot and at the crossings with passives low
(extracted core). Moving the codes down with 13 units of Cpz left 1.91 mV of
baseline at ss_cold, because there the search settled on the same absolute
Rpz whatever Cpz was, and R2 C2 grew with C2. Cc of 3 units makes the loop
faster: in the same scratch copy at ss_cold the baseline fell from 1.91 to
1.03 mV. With Cc of 3 units and Cpz of 12, the codes lie from 2 to 13 over
the CI corners and the crossings, the baseline of the high range is at most
1.18 mV at the CI corners, and TIA2's step overshoot is at most 1.59 %.

31. The model's TIA2 loop across codes
======================================

With R2 on the code, the model took TIA2's loop at a code from two fits,
three codes apart, as b1 and b2 linear in R2. The first full run of the
model bench on revision 3 (`signoff run signoff/straw_fe.toml`, extracted
tia1) failed its agreement row by 25.6 % at ff_hot: the low range read 22.2
against 29.85 mV of the transistors. The cubic of each fit was split into
the shaping pole t2 and the loop's b1 and b2, and that split jumped between
the two codes where a complex pair turned into three real poles, so the
slopes carried the jump; at ss_cold they made b2 negative at code 10. The
second fit is now read through its moments, d1 = t2 + b1 and d2 = b2 + t2 b1,
with the first fit's t2, and b1 and b2 follow a power of R2 between the two
fits, which keeps them positive at every code. The model bench then gives
1.50, 0.77 and 1.53 % at tt, ss_cold and ff_hot (`signoff run
signoff/straw_fe.toml`, with the clamp of note 32), and the known-answer
tests of the exponents are in the project's tests.

32. Clamp device of TIA1
========================

The clamp from pre back to in was first a pfet_01v8_lvt of 10 um in its own
well. A DC sweep of the device alone at the ff_hot models showed 0.3 uA at
40 mV, which is 30 % of Rf's current at the peak of a 100 fC hit, and 5 nA at
1 mV, about 200 kOhm beside Rf's 41 kOhm, because with no body effect its
threshold falls near 0.3 V at ff and 85 C. The clamp is now a diode-connected
nfet_01v8_lvt of 20/0.15 um on vss, whose body effect puts its 1 uA point at
0.5 V at tt, 0.6 V at ss_cold and 0.4 V at ff_hot. It leaks 9.8 pA at in at
ff_hot and adds 10 fF beside Cf (same device runs, AC at 10 MHz).

33. TIA2's pull-up after a large hit
====================================

After a 10 pC hit, out is slewed back from the bottom by TIA2's class-A
pull-up of 48 uA and overshoots (overload bench, ss_cold: 270 mV above rest
within the microsecond, and a 100 fC probe 1 us later 12.4 % off against the
row's 10 %). Three tries of a class-AB pull-up by AC coupling were made in
scratch copies of the bench at tt with 10 pC at code 7, each with XM6's gate
coupled to `first` through 2 pF.

- Returned to bias_p through 250 kOhm: out peaked at 0.648 V instead of 0.707
  V, but sat 3.4 mV high when the probe arrived, with `first` 57 mV off its
  rest 1 us later. While out clips low, `first` stays high for about 300 ns
  and charges the coupling capacitor, and the loop then holds XM6's current
  against XM5's, which stretches the time constant to about 1 us.
- Returned through 50 and 100 kOhm: out was still 1.6 and 2.3 mV high at
  1.19 us.
- Returned to bias_d, the unfiltered bias node: out was 2.7 mV high and
  `first` 70 mV off at 1.19 us, so the memory sits in the coupling capacitor
  and not in bias_p's filter.

None was kept, and the row overload_probe_10pc stays open at ss_cold.

34. Supply step and the rail's reference filter
===============================================

The plan slowed the rail's reference to about 10 kHz so that a supply step
would reach vdd_fe as a slow ramp. The supply-step bench (100 mV steps with
100 ns edges, 10 mV threshold, no hit) fires one pulse in each range at
ff_hot on the step from 1.8 back to 1.9 V, where out falls 12.3 mV within the
edge. Three attempts were made on scratch copies of the bench at ff_hot and
ss_cold, high range.

- The reference filter as planned, the divider's tap through 1.55 MOhm of
  res_high_po into 10 pF, bypassed by a pfet on the bias cell's hold_b during
  start-up: the excursion at ff_hot went from 12.29 to 12.06 mV and the pulse
  stayed, and start-up rose to 23.4 us at tt and 46.0 us at ff_hot against
  20 us, because the bias cell's detector releases hold_b at 9.56 us at
  ff_hot, before the supply ramp ends, and the reference was left 156 mV
  short with a 16 us constant.
- The reference held by 1 uF: 12.06 mV at ff_hot, still one pulse. With the
  rail on a clean 1.9 V source the excursion fell to 4.2 mV without a pulse,
  so the edge comes through the pass device and not the reference. With 0.15
  V across it, the pass device has 11.4 mS of gds against 53 mS of gm, vdd_fe
  jumps by about 65 mV within the edge, and TIA1 turns that into 3.9 mV at
  pre, which Cpz/C2 multiplies at out.
- The rail resized: XCD doubled gave 11.5 mV, XMP doubled 12.2 mV and XMP at
  L = 2 had 12.4 mS of gds. The pulse stayed in every case.

None was kept. The row supply_step_pulses stays open at ff_hot, and the
remedy lies in TIA1's rejection of vdd_fe at a few MHz or in the 6.6 mV of
margin that out keeps above vthb at rest at ff_hot with a 10 mV threshold.

35. Spread of out less vbl after the clamp
==========================================

The row baseline_spread read 2.76 mV sigma over 30 fixed-seed samples at tt
before the clamp of note 32 was added to tia1, and 3.52 mV after it, against
3 mV (offset bench, `signoff run signoff/straw_fe.toml`). In the same runs
the discriminator's offset, which the clamp cannot reach, moved from 2.10 to
1.91 mV sigma, so the samples were drawn afresh once tia1 gained a device.
The spread therefore lies near the row's limit, and the earlier 2.76 mV held
it by the draw. With the longer cascodes and the replica of note 37 the row
reads 2.36 mV and is met; its split among the vbl buffer, the replica and
TIA2 was not measured.

36. Class-AB boost in TIA2
==========================

A scratch copy of the overload bench at ss_cold (high range, code 3, one 10
pC hit, TIA2's internals printed) showed that the recovery is limited by the
pull-up's slew: from 600 to 1000 ns `first` sits at 0 V, XM5 is off, XM6
gives its fixed 33 to 35 uA and out climbs at about 1.6 V/us into about 21
pF, while pzo sits 165 mV below its rest. Three class-AB stages driven from
`first` through a floating pair with replica-set rest current were tried
on a branch, each with the overload, pulse, step and noise benches at the
three corners.

- XM6 itself made class AB (lvt): the 10 pC probe was met (5.7 to 8.4 %),
  but the output stage's gm rose about 2.5 times at rest, TIA2's loop moved
  between 1 and 10 MHz, and the trim ended at code 15 at ff_hot against the
  row's 14.
- XM6 kept class A with a small boost device XM11 beside it: every overload
  row met (10 pC probe at most 8.86 %), power 6.887 mW at tt, codes within
  one step of before, but jitter rose to 399.9, 358.1 and 455.5 ps at tt,
  ss_cold and ff_hot (+14 to +17 ps). A per-device .noise run at tt put the
  rise on XM11's rest gm, which passes the noise of the replica's sinks and
  the unfiltered bias_n to out.
- The boost's sink on a filtered copy of bias_n and XM11 idling 16 times
  lower: jitter +4.5, +5.6 and +10.3 ps (noise bench on a scratch copy).

None was kept, because the jitter at tt would leave its 390 ps target. A
boost that idles at zero and turns on only once `first` falls by a few
hundred mV is the next try.

37. Return to baseline at 85 C with fast transistors and high passives
=======================================================================

Once the crossings held baseline_high as a row, the pulse bench read 2.44 mV
at ff, 1.7 V, 85 C with the passives high and 2.07 mV at 1.9 V there, against
2 mV (`signoff sim signoff/crossings.toml pulse`, every crossing, extracted
tia1). Scratch copies of that run at 1.7 V, with the code held, found the
cause:

- out at code 8 was still 1.7 to 2.5 mV below its baseline at peak + 200 ns
  and crossed 1.9 mV above it 100 ns later. Codes 4 to 7 moved the point at
  peak + 200 ns by less than 0.5 mV, because a larger Rpz raises the
  overshoot of the pole-zero network and, with R2 on the code, lengthens R2
  C2 by the same step. The point is set by the shaping, not by the code.
- An AC run from a current at in to pre gave a closing time constant of 67
  ns, against 53 ns at ss, 1.7 V, 85 C with the same passives and 40 ns at
  tt. TIA1's open-loop gain, pre over in at 100 kHz, was 192 there against
  306 and 335, and the 57 pF at in divided by it added 0.3 pF beside Cf's
  0.78 pF. A current into pre with in held put 2.65 kOhm at pre: the nmos
  cascode (0.15 um) and the pfet cascode (0.35 um) each had a gm ro near 5 at
  ff and 85 C, against 13 and 11 at tt.
- Holding vcp, vcn, vpb, vdd_fe or vref with 1 uF changed the point by at
  most 0.17 mV, and shifting vcn down or vcp up by 0.1 V left the open-loop
  gain within 3 %. A negative conductance of 0.3 mS at pre, DC-blocked, took
  the point to 1.38 mV and the code from 8 to 4. TIA2 with an ideal amplifier
  in place of its own left 2.76 mV.

Attempts, each run with the pulse and noise benches at the crossings and at
the CI corners (`signoff sim`, extracted tia1):

1. Both cascodes longer, the nmos one 800/0.25 um and the pfet one 1280/0.5
   um, with the bias cell's replica alike: baseline_high 1.78 and 1.89 mV at
   ff, 85 C with the passives high (1.7 and 1.9 V), jitter 428.8 ps at
   ff_hot. Met, with 0.11 mV to spare. A scratch copy with the pfet at
   1370 um had put the open-loop gain at 343 at ff, 1.7 V, 85 C and 504 at
   tt.
2. Rf of 9 units on top, which also brought the gain back to the middle of
   its window: baseline_high at most 1.31 mV at every crossing, but the low
   range's trim reached code 1 at ss_cold.
3. The pole-zero string with 13 fixed units in place of 14, in tia1 and in
   the three copies in tia2, which moves every code up by one: kept. In
   `signoff run signoff/crossings.toml` and `signoff run
   signoff/straw_fe.toml` baseline_high reads at most 1.18 mV (ff, 1.9 V,
   85 C, passives high) and 1.02 mV at 1.7 V there, the trim lands on codes
   3 to 12 in both ranges, the high range's gain spans 469.9 to 518.7 mV/pC,
   and the jitter reads 432.1 ps at ff_hot and at most 436.8 ps at the
   crossings, against 438.6 and 446.1 ps before. TIA1's closing time constant
   at ff, 1.7 V, 85 C with the passives high fell from 73.5 to 57.4 ns (fit of
   pre's AC response), and its damping stays 1.2 or more at the CI corners.

The model bench's second fit of TIA2, three codes above the trim, then gave
a negative b2 at ff_hot (code 14), because b2 falls with R2. It is now taken
three codes below the trim wherever there is room.

Changes of TIA2 alone, on the first channel and on attempt 1, were not kept.
C2 of 3 units on the first channel met the row with at most 0.42 mV, but took
the gain to 612 mV/pC and the trim to code 0 and cost 8 to 11 ps of jitter.
Cc of 1.5 to 2.5 units and Rz of 0.45 to 0.8 of its value each cost 3 to
16 ps of jitter or moved the low range's trim to code 0 or 1, and twice the
output stage's current lowered the jitter but raised the baseline to 2.7 mV.

38. Open rows with no attempt yet
=================================

Two rows in signoff/pending have a measured cause but no recorded attempt:

- bias_headroom at the crossings: 0.064 V at ss, 1.7 V, 85 C, 0.077 V at ss,
  1.7 V, -20 C and 0.080 V at tt, 1.7 V, 85 C, all with the passives low,
  against 0.1 V (bias bench, `signoff run signoff/crossings.toml`). The device
  is XMC2, the cascode of TIA2's sink, whose drain TIA2's own high-Vov diode
  XMb holds near 0.33 V there. At the CI corners the row reads 0.132 V or
  more. Widening XMb and XMc together to lower that diode's Vgs is the first
  try; it has not been run.
- The stretch row time_walk: 17.8 to 39.6 ns between 30 and 100 fC at 10 mV
  against the goal of 5 ns (walk bench, `signoff run signoff/straw_fe.toml`).
  A 30 fC hit peaks near 15 mV, so the threshold sits far up its leading
  edge; a leading-edge discriminator is not expected to meet it without a faster rise or
  a walk correction, and neither has been tried.
