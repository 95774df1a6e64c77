.. ------------------------------------------------------------------------------
.. datasheet.rst    straw_fe channel datasheet
.. ------------------------------------------------------------------------------

=====================================
straw_fe straw-tube readout channel
=====================================

1. Description
==============

straw_fe is one readout channel for a straw-tube tracker on SKY130 at 1.8 V.
It takes the anode current of one straw on a 50 pF detector and shapes it to
a short unipolar pulse of 500 mV/pC (high range) or 300 mV/pC (low range),
with the 100 ns ion tail cancelled by a trimmed pole-zero network, so that
the output is back within 2 mV of its baseline 200 ns after the peak and one
channel keeps up with 1 MHz of hits of up to 3 pC (overload bench, section
5). A continuous-time discriminator fires
while the output lies below a buffered threshold, for the chip's TDC, and the
shaped pulse is an output for the chip's ADC.

The chain is a low-noise TIA with a single NMOS input device and two feedback
ranges, a pole-zero network of res_high_po units with four switched segments
and a MIM capacitor, a second TIA that converts the network's current to a
voltage and sets the fall time, with a feedback resistor R2 built of three
copies of the pole-zero string that follows the same code, a threshold buffer with an RC filter, and a
differential comparator with a small hysteresis. A bias cell sets the
currents and TIA1's gate voltages, and derives TIA2's reference from a 1/16
replica of TIA1's input branch. Its buffered copy is the vbl pin, from which
the user sets the threshold. A regulated rail feeds TIA1. The first TIA, with
its ranges and the pole-zero network, is drawn (section 7).

2. Block diagram
================

The figure below shows the signal path and the support blocks.

::

              low_gain        pz3..pz0                                    vth
                 |               |                                         |
     in o--+--[ tia1  Rf,Cf ]--pre--[ Rpz(code) || Cpz ]--pzo--[ tia2 R2(code)||C2 ]--+--o out
           |  single NMOS input                              (+ at vref)               |
       detector   on vdd_fe                              [ thbuf ] <-RC-- vth          +--> disc (-)
       50 pF                                                 vthb -------------------------> disc (+) --o disc_out
              [ rail ]  vdd_fe, a regulated supply for tia1 and the replica
              [ bias ]  currents, TIA1's gates, vref from a 1/16 replica of tia1's input branch,
                        vbl = buffered vref, start-up bypass of the slow filters

3. Pins
=======

The channel's pins are listed below.

.. list-table::
   :header-rows: 1
   :widths: 12 14 60

   * - Pin
     - Kind
     - Function
   * - in
     - analog in
     - Detector input, held at the input device's Vgs near 0.65 V. The anode current leaves the pin.
   * - out
     - analog out
     - Shaper output, falls from its baseline by 500 mV/pC (high range) or 300 mV/pC (low range)
   * - disc_out
     - digital out
     - High while out lies below the buffered threshold
   * - vth
     - analog in
     - Threshold reference, set to vbl less the threshold
   * - vbl
     - analog out
     - Buffered baseline reference, for up to 100 kOhm to vss and 10 pF
   * - low_gain
     - digital in
     - 0 selects the high range, 1 the low range. It may change between hits.
       A change can fire the discriminator once (section 8.2).
   * - pz3..pz0
     - digital in
     - Pole-zero code. A larger code gives a larger Rpz.
   * - vdd, vss
     - supply
     - 1.7 to 1.9 V

4. Operating conditions
=======================

Every figure of section 5 was taken under the conditions below.

.. list-table::
   :header-rows: 1
   :widths: 30 40

   * - Condition
     - Value
   * - Supply
     - 1.7 to 1.9 V, 0.5 Ohm source
   * - Temperature
     - -20 to 85 C
   * - Detector
     - 50 pF, current pulse with a 6 ns linear rise and a 100 ns decay
   * - Load on out
     - 1 pF (ADC input)
   * - Load on vbl
     - 100 kOhm to vss and 10 pF
   * - Load on disc_out
     - four sky130_fd_sc_hd__inv_1 inputs
   * - Digital pins
     - driven through 1 kOhm, static during a hit
   * - Pole-zero code
     - trimmed on a 100 fC hit at each corner before any figure that depends on it

The corners of the locked limits are tt (1.8 V, 27 C, nominal passives),
ss_cold (ss, 1.7 V, -20 C, resistors and MIM capacitors high) and ff_hot (ff,
1.9 V, 85 C, passives low). The crossings of section 5 combine process,
supply, temperature and passives the other way round, for example ff at
1.7 V and 85 C with the passives low.

5. Characteristics
==================

The tables below hold every row of the specification and of the project's
own configurations. The transistor rows simulate tia1 as Magic's capacitance
extraction of its layout with the parallel fingers joined, and every other
block from its schematic. Rows marked .noise estimate come from ngspice's
.noise analysis, because ngspice has no periodic noise analysis and its
devices are silent in transient. Rows marked model come from the real-number
model of section 6 with the parameters fitted at that corner.

.. include:: characteristics.rst

5.1 Rows not met
----------------

The rows below are missed at one or more corners and stay open in
signoff/pending after the attempts recorded in the design failure notes.

- Discriminator jitter, 100 fC at 20 mV, high range (limit 400 ps): 390.4 ps
  at tt, 346.0 ps at ss_cold and 432.1 ps at ff_hot, and 342.2 to 436.8 ps at
  the crossings, open at ff_hot and at the five crossings at 85 C (417.9 to
  436.8 ps). The split by device of attempt 3 of failure note 21, made on the
  revision before the cascodes of note 37, gave the input device 57 % of the
  noise power at the comparator's first stage at ff_hot, TIA1's resistors
  17 %, TIA2 12 % and the bias cell 9 %. The figures are from the noise bench
  in the straw_fe and crossings runs of section 9, and the attempts, each with
  its split, slope and figure, are in failure notes 21 and 37.
- 100 fC probe 1 us after a 10 pC hit (project row, 10 %): 10.48 % at
  ss_cold, with 4.92 % at tt and 7.84 % at ff_hot (overload bench). TIA2's
  class-A pull-up slews out back from the bottom; the tries of a class-AB
  pull-up are in failure notes 33 and 36.
- Discriminator pulses after 100 mV supply steps at a 10 mV threshold
  (project row, none): one pulse in the high range at ff_hot on the step back
  to 1.9 V, where out falls 11.06 mV within the edge (supply-step bench). The
  edge passes the rail's pass device and TIA1 (failure note 34).
- Smallest Vds in the bias cell at the crossings (project row, 0.1 V): 64 to
  80 mV in TIA2's sink cascode at three crossings at 1.7 V with passives low
  (bias bench in the crossings run).
- Time walk between 30 fC and 100 fC at 10 mV (stretch, limit 5 ns): 30.2 ns
  at tt, 39.6 ns at ss_cold and 17.8 ns at ff_hot (walk bench). A 30 fC hit
  peaks near 15 mV, so the threshold sits far up its leading edge.

5.2 Curves
----------

The pulse response below is the transistor chain at tt against the model
with the parameters fitted at tt, for a 100 fC hit in each range at the
trimmed codes (model bench, tt).

.. image:: plots/pulse_response.png

The output noise density of out in the high range is a .noise estimate at
the three corners, with the vth source as the input (noise bench).

.. image:: plots/noise_spectrum.png

The pole-zero resistance at DC is shown against the code at the three
corners, with the code that the trim finds in the high range marked (rpz
bench).

.. image:: plots/rpz_code.png

The jitter against the threshold is an estimate. The noise bench's jitter
at 20 mV (a .noise estimate taken behind the comparator's first stage) is
scaled by the slope of out at each threshold's crossing, taken from the
transistor pulse of the model bench.

.. image:: plots/jitter_threshold.png

6. Real-number model
====================

model/straw_fe_model.sv is a timed real-number SystemVerilog model of the
channel. It runs under Icarus Verilog and Verilator from the same source and
reads its parameters from a file. With the anode charge Q, the detector
current i, TIA1's output pre and the current ipz into TIA2, it computes,
one always block per section on a 0.1 ns tick:

.. list-table::
   :header-rows: 1
   :widths: 20 50

   * - Section
     - Equation
   * - Detector
     - i rises linearly for t_rise to Q / (t_rise / 2 + td), then td di/dt = -i
   * - TIA1, each range
     - pre = r1 i / (1 + a1 s + a2 s^2)
   * - Pole-zero pair
     - ipz = pre / Rpz(code) + Cpz d(pre)/dt
   * - TIA2 shaping pole
     - t2 dv/dt + v = R2(code) ipz
   * - TIA2 loop
     - v2 = v / (1 + b1 s + b2 s^2), out = baseline - v2, with b1 and b2 taken at r2_ref and scaled by (R2(code) / r2_ref) to the powers b1_exponent and b2_exponent
   * - Comparator
     - fires when vth - out exceeds offset + h/2, releases below offset - h/2, after cmp_delay

The model bench (bench model of signoff/straw_fe.toml, model/bench.py) runs
the transistor chain at each corner: the trim and a 100 fC hit in each range,
a slow threshold ramp for the comparator's toggle points, the chain's AC
transfer from the anode current to pre and out in each range, TIA2's
transfer from a current drawn at pzo, and Rpz at DC over the 16 codes. It
fits TIA1 below 30 MHz, TIA2 below 15 MHz and the pole-zero pair below
10 MHz. TIA2 is fitted twice, at the trimmed code and three codes below it
(above it below code 3), and b1 and b2 follow a power of R2 between the two
fits (failure notes 31 and 37).
R2 at each code is the rpz bench's DC sweep scaled to the fitted R2. The
bench writes the parameter file, runs the model under both simulators with
the same hits and prints the worst peak error. The peaks agree within
0.77 % at tt, 0.48 % at ss_cold and 0.67 % at ff_hot, both simulators give
the same peaks, and the model's gains are 509.6, 507.5 and 481.9 mV/pC in the
high range against the transistors' 510.5, 506.8 and 482.8 mV/pC (straw_fe
run of section 9). The fitted files of that run are model/params/tt.params,
ss_cold.params and ff_hot.params.

The table below lists the main fitted parameters at each corner, from the
same files.

.. list-table::
   :header-rows: 1
   :widths: 30 15 15 15

   * - Parameter
     - tt
     - ss_cold
     - ff_hot
   * - Trimmed code, high / low range
     - 6 / 6
     - 3 / 3
     - 11 / 11
   * - r1, high / low range (kOhm)
     - 37.18 / 21.95
     - 41.13 / 24.31
     - 32.98 / 19.47
   * - a1, high / low range (ns)
     - 40.4 / 35.4
     - 47.5 / 42.5
     - 34.6 / 29.3
   * - Rpz, code 0 / 15 (kOhm)
     - 54.1 / 115.5
     - 60.4 / 127.8
     - 48.0 / 102.5
   * - R2, code 0 / 15 (kOhm)
     - 81.4 / 173.5
     - 90.9 / 191.8
     - 72.1 / 153.9
   * - Cpz (pF)
     - 1.341
     - 1.537
     - 1.153
   * - r2_ref, R2 at the trimmed high-range code (kOhm)
     - 118.1
     - 110.5
     - 132.1
   * - t2, b1 (ns)
     - 32.9, 30.3
     - 37.1, 36.4
     - 32.4, 24.8
   * - b1_exponent, b2_exponent
     - 1.51, -2.21
     - 1.72, -2.46
     - 2.80, -10.50
   * - Comparator offset, hysteresis (mV)
     - -0.86, 2.38
     - -0.26, 2.33
     - -2.84, 2.71
   * - Comparator delay (ns)
     - 12.5
     - 14.4
     - 10.4

TIA2's fitted transfer is a cubic with three real poles at each of the three
corners. t2, the slowest, reads 32.9, 37.1 and 32.4 ns at tt, ss_cold and
ff_hot, and the first moment t2 + b1 63.3, 73.5 and 57.2 ns. At ff_hot the
two fits, at codes 11 and 8, give steep exponents, so there the model's loop
is a fit near the trimmed code only.

6.1 Model records
-----------------

The records below are too long for CI and are make targets, made on the
parameters fitted at tt in the straw_fe run of section 9. The linearity
record (`make linearity`) runs the model fitted at tt from 10 to 400 fC in
each range at the trimmed codes (6 in both ranges), and the
transistor chain at tt at its own trimmed codes, the same (`signoff sim
model/records.toml linearity --corner tt`).

.. list-table::
   :header-rows: 1
   :widths: 25 20 20 20 20

   * - Range
     - Model gain (mV/pC)
     - Model INL (%)
     - Transistor peak at 400 fC (mV)
     - Transistor against 4 x the 100 fC peak (%)
   * - High
     - 509.63
     - 0.000
     - 203.37
     - -0.41
   * - Low
     - 312.36
     - 0.000
     - 125.69
     - -0.18

The model is linear by construction, so its record checks only the chain of
sections. The transistor chain compresses by 0.41 % at 400 fC in the high
range.

The Poisson record (`make poisson`) runs the model fitted at tt, at the
trimmed codes (6 in both ranges), on a train of
10,000 hits with exponential intervals at a mean rate of 1 MHz (seed 1). A
hit is found when one discriminator rise, matched to one hit only, lands
within 100 ns of it. Missed hits are split into those whose charge cannot
cross the threshold on its own and those lost to pile-up, and extra rises
count as errors too. The model carries no noise, so noise hits are not part
of the record.

.. list-table::
   :header-rows: 1
   :widths: 12 12 12 10 10 10 12 12

   * - Range
     - Threshold (mV)
     - Charges (fC)
     - Missed
     - Below threshold
     - Extra
     - Error rate (%)
     - Pile-up rate (%)
   * - high
     - 10
     - 100
     - 1688
     - 0
     - 0
     - 16.88
     - 16.88
   * - high
     - 10
     - 30 to 300, log-uniform
     - 1639
     - 0
     - 0
     - 16.39
     - 16.39
   * - high
     - 20
     - 100
     - 1401
     - 0
     - 0
     - 14.01
     - 14.01
   * - high
     - 20
     - 30 to 300, log-uniform
     - 2623
     - 1477
     - 0
     - 26.23
     - 11.46
   * - low
     - 10
     - 100
     - 1429
     - 0
     - 0
     - 14.29
     - 14.29
   * - low
     - 10
     - 30 to 300, log-uniform
     - 2251
     - 1006
     - 0
     - 22.51
     - 12.45
   * - low
     - 20
     - 100
     - 1094
     - 0
     - 0
     - 10.94
     - 10.94
   * - low
     - 20
     - 30 to 300, log-uniform
     - 4187
     - 3543
     - 0
     - 41.87
     - 6.44

At a mean rate of 1 MHz, 6 to 17 % of all hits arrive while the
discriminator is still high from the hit before, or close enough to it that
both pulses merge, and are lost to pile-up. The channel's
return to baseline within 200 ns bounds the amplitude error of the next
hit, which the train row of section 5 holds on transistors for a regular
1 MHz train.

7. Layout
=========

tia1 is drawn by layout/tia1.py with klayout.db and the kit's layers. The
input device is split into interdigitated fingers with dummies, Rf and Rpz
are identical res_high_po units in one array with dummies at the ends, and
the MIM units of Cf, Cpz and the compensation sit in one array. The clamp
from pre back to in, a diode-connected nfet_01v8_lvt of 20/0.15 um, sits
beside the input device. The core is 74,933 um2, and DRC and LVS are clean
(signoff/tia1.toml).

.. image:: plots/tia1_layout.png

8. Integration
==============

This section gives what a user needs to place the channel on a chip. The
tables at its end are written by doc/integration.py from the runs that they
name.

8.1 Supplies and power
----------------------

The channel runs from one supply of 1.7 to 1.9 V. The rail regulates TIA1's
own supply, vdd_fe, to 11/12 of vdd, which is 1.652 V at tt (pins bench), and
takes its reference from a divider of vdd, so that vdd_fe follows vdd
slowly and TIA1 keeps its headroom at 1.7 V. The supply current of each
block is listed at the end of the section. Under a regular 1 MHz train of
100 fC hits the supply power stays within 0.03 mW of its value at rest
(hitrate bench), because the shaper's swing is small against the bias
currents.

8.2 Pins
--------

in sits at the input device's gate voltage, near 0.64 V, and must be
connected to the straw's anode with no DC path to another voltage. out rests
within a few mV of vbl. vbl can drive up to 100 kOhm to vss and 10 pF. The
threshold is set by driving vth to vbl less the threshold. vth sees a
200 kOhm resistor into 2 pF and the gate of the threshold buffer, so it
draws no DC current, and a step of vth settles at vthb within the time
listed below. The threshold buffer follows vth with a systematic offset that
stays within 9 mV from 0.5 to 1.1 V at every corner and is near 1 to 3 mV
at vbl. Below 0.5 V it grows fast at ff_hot (25 mV at 0.4 V), so vth is
kept at 0.5 V or more, which allows thresholds of about 100 mV below vbl. The digital inputs (low_gain, pz3 to pz0) are CMOS inverter gates
on vdd, to be driven from vss to vdd by the chip's logic, and switch near
half the supply. After a change of the range or of the code, out settles to
0.1 mV within the time listed below, so a change must not fall within a hit
or the microsecond ahead of one.
A change of the code, or of the range, can fire the discriminator once, so
disc_out is to be ignored until out has settled.

8.3 Pole-zero trim
------------------

The code matches Rpz Cpz to the detector's 100 ns ion tail and is set once
for each chip, with both ranges. On the bench, a charge of about 100 fC with
the detector's pulse shape is injected in the high range, and out is
averaged from 150 to 400 ns after its peak, once for each code. A mean below
the baseline (undershoot) means that Rpz Cpz is short of the tail, so the
code must rise. The benches decide the four bits from the top on the sign of
that mean and then keep whichever of the two bracketing codes leaves the
smaller mean (benches/include/pz_search.ngs). The same search is repeated in
the low range. At tt the search finds code 6 in the high range at 27 C and
code 7 at -20 and 85 C, one step apart, and code 6 in the low range at all
three, with gains of 505.6, 510.5 and 503.6 mV/pC and at most 0.38 mV of
baseline in either range (``signoff sim signoff/straw_fe.toml pulse --corner
tt --at temp=-20,85`` beside the straw_fe run). Over process and the passives
the code moves from 3 to 12 (section 5), so it is trimmed on each chip.

8.4 Threshold
-------------

A threshold of 10 to 20 mV below the baseline is what the specification's
rows use. The rate of noise hits falls steeply with the threshold: it is
under 100 Hz at 3 mV and under 0.01 Hz at 4 mV at every corner (table below).
The estimate takes the noise of out up to 1 GHz, past the comparator's own
bandwidth, so it is an upper bound. The lower limit of the threshold
therefore comes from the discriminator's offset, 1.86 mV sigma before trim,
and the spread of out less vbl, 2.36 mV sigma (section 5), which add to the
threshold of each channel. Together they make 3.0 mV sigma, so a threshold
of 10 mV holds 3.3 sigma of them and 20 mV holds 6.6. The comparator's hysteresis and delay are
listed with the rate.

8.5 Pulse width
---------------

The discriminator's pulse is as long as out stays beyond the threshold, so
its width grows with the charge. The table at the end of the section gives
it at a 10 mV threshold.

8.6 Area
--------

tia1 is drawn, and the other blocks are estimated from their netlists, as
listed at the end of the section. The rail's pass device and its 400 pF of
decoupling take the largest share.

8.7 Tables
----------

.. include:: integration.rst

9. Runs
=======

Every figure of this datasheet comes from the runs below, on the revision
that carries this document, with tia1 extracted from its layout and every
other block from its schematic.

- ``signoff run signoff/straw_fe.toml``, report of 2026-12-22 00:37 UTC, SIGNOFF
  OPEN (jitter, overload_probe_10pc and supply_step_pulses open): sections 5,
  5.1, 5.2, 6 and 8.
- ``signoff run signoff/crossings.toml``, report of 2026-12-22 00:25 UTC, SIGNOFF
  OPEN (jitter and bias_headroom open): section 5.
- ``signoff run signoff/tia1.toml``, report of 2026-12-22 00:26 UTC, SIGNOFF PASS:
  sections 5, 7 and 8.
- ``make integration`` (``signoff sim doc/integration.toml pins tot hitrate
  --corner tt,ss_cold,ff_hot``) with the straw_fe run above: section 8.
- ``signoff sim signoff/straw_fe.toml pulse --corner tt --at temp=-20,85``:
  section 8.3.
- ``make linearity`` and ``make poisson`` on model/params/tt.params of the
  straw_fe run above, and ``signoff sim model/records.toml linearity --corner
  tt`` on the same channel: section 6.1.

The plots are drawn by doc/plots.py and the tables of section 5 by
doc/tables.py (``make plots``) from those runs.
