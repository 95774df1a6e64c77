# straw_fe

straw_fe is one readout channel for a straw-tube tracker on SKY130 at 1.8 V. It takes the anode
current of one straw on a 50 pF detector, shapes it to a short unipolar pulse of 500 mV/pC with
the ion tail cancelled, so that the output is back at its baseline 200 ns after the peak and one
channel keeps up with 1 MHz of hits of up to 3 pC, and fires a continuous-time discriminator for
the chip's TDC.
The shaped pulse is also an output for the chip's ADC.

## 1. Block diagram

The channel is a two-stage transimpedance chain with pole-zero cancellation. Every block is a
hand-written SPICE subcircuit of kit devices under `ip/`, and tia1 is drawn under `layout/`.

```
          low_gain        pz3..pz0                                    vth
             |               |                                         |
 in o--+--[ tia1  Rf,Cf ]--pre--[ Rpz(code) || Cpz ]--pzo--[ tia2 R2(code)||C2 ]--+--o out
       |  single NMOS input                              (+ at vref)               |
   detector   on vdd_fe                              [ thbuf ] <-RC-- vth          +--> disc (-)
   50 pF                                                 vthb -------------------------> disc (+) --o disc_out
          [ rail ]  vdd_fe, 11/12 of vdd (1.652 V at tt), a regulated supply for tia1 and the replica
          [ bias ]  currents, TIA1's gates, vref from a 1/16 replica of tia1's input branch,
                    vbl = buffered vref, start-up bypass of the slow filters
```

The channel's pins are listed below.

| Pin | Kind | Function |
|---|---|---|
| in | analog in | Detector input, held at the input device's Vgs near 0.64 V |
| out | analog out | Shaper output, falls from its baseline by 500 mV/pC (high range) |
| disc_out | digital out | High while out lies below the buffered threshold |
| vth | analog in | Threshold reference, vbl less the threshold |
| vbl | analog out | Buffered baseline, for up to 100 kOhm to vss and 10 pF |
| low_gain | digital in | 0 selects 500 mV/pC, 1 selects 300 mV/pC |
| pz3..pz0 | digital in | Pole-zero code, a larger code gives a larger Rpz |
| vdd, vss | supply | 1.7 to 1.9 V |

## 2. Results

The figures below come from `signoff run signoff/straw_fe.toml` on this revision (report of
2026-12-22 00:37 UTC, SIGNOFF OPEN with the rows marked open). tia1 is simulated as Magic's
capacitance extraction of its layout with parallel fingers joined (`make extract`), and every
other block from its schematic. Every bench loads the vbl pin with 100 kOhm and 10 pF and sets
vth from it. Noise figures are .noise estimates. Limits are the specification's, and a row
marked open is listed in `signoff/pending`.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| Peak gain, high range (mV/pC) | 400 to 600 | 510.5 | 506.8 | 482.8 | met |
| Peak gain, low range (mV/pC) | 240 to 360 | 314.8 | 311.0 | 301.5 | met |
| Baseline 200 ns after the peak, high (mV) | 2 | 0.22 | 0.63 | 0.23 | met |
| Baseline 200 ns after the peak, low (mV) | 2 | 0.02 | 0.21 | 0.01 | met |
| Discriminator pulses per 100 fC hit | 1 | 1 | 1 | 1 | met |
| 1 MHz train, hits in error | 0 | 0 | | | met |
| Supply ripple at the discriminator input (mV) | 2.5 | 0.40 | 0.33 | 0.71 | met |
| False triggers under supply ripple | 0 | 0 | 0 | 0 | met |
| ENC, high range, .noise estimate (fC) | 2 | 1.00 | 0.78 | 1.24 | met |
| Jitter, 100 fC at 20 mV, .noise estimate (ps) | 400 | 390.4 | 346.0 | 432.1 | open |
| Jitter in the low range, printed only (ps) | | 533.7 | 517.1 | 530.5 | |
| Discriminator offset, sigma of 30 samples (mV) | 4 | 1.86 | | | met |
| Supply power at rest (mW) | 7 | 6.71 | | | met |
| TIA1 step overshoot, both ranges (%) | 10 | 0.18 | 0.14 | 0.23 | met |
| TIA2 overshoot on its own loop (%) | 10 | 1.38 | 1.39 | 1.57 | met |
| Threshold buffer step overshoot (%) | 10 | 0.008 | 0 | 0.007 | met |
| Start-up settling to 2 mV (us) | 20 | 11.8 | 13.8 | 13.0 | met |
| Model against transistors, 100 fC peak (%) | 5 | 0.77 | 0.48 | 0.67 | met |
| Time walk, 30 to 100 fC, stretch (ns) | 5 | 30.2 | 39.6 | 17.8 | missed, stretch, open |
| Two hits 1 us apart resolved, stretch | 1 | 1 | 1 | 1 | met |

The specification states the supply power at the typical corner. The bias bench of the same run
reads 6.72 mW at tt, 6.06 mW at ss_cold and 10.93 mW at ff_hot, where TIA1's current is raised
at 85 C and the supply is 1.9 V.

The project's own rows are listed below, from the same run.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| Smallest Rpz step between adjacent codes, at DC (kOhm) | at least 1 | 3.98 | 4.23 | 3.56 | met |
| R2/Rpz, largest deviation from its mean over the 16 codes (%) | 1 | 0.030 | 0.137 | 0.008 | met |
| Closed bypass switch, in string units | 0.1 | 0.001 | 0.040 | -0.006 | met |
| Trim code, high / low range | 1 to 14 | 6 / 6 | 3 / 3 | 11 / 11 | met |
| vbl buffer ring-back after a 5 uA load step (%) | 10 | 0 | 0 | 0 | met |
| Rail ring-back after a 0.3 mA load step (%) | 10 | 0 | 0 | 0 | met |
| Start-up bypasses opened | 1 | 1 | 1 | 1 | met |
| Smallest Vds in the bias cell's reference and sinks (V) | at least 0.1 | 0.147 | 0.132 | 0.166 | met |
| Discriminator pulses after 100 mV supply steps, 10 mV threshold | 0 | 0 | 0 | 1 | open |
| out off its baseline 5 us after each supply step (mV) | 2 | 0.82 | 1.11 | 0.47 | met |
| Hits of 1, 3 and 10 pC and their 100 fC probes without one pulse each | 0 | 0 | 0 | 0 | met |
| 100 fC probe 1 us after 3 pC, against a lone hit (%) | 5 | 1.03 | 2.23 | 1.91 | met |
| 100 fC probe 1 us after 10 pC, against a lone hit (%) | 10 | 4.92 | 10.48 | 7.84 | open |
| out less the vbl pin, sigma of 30 samples (mV) | 3 | 2.36 | | | met |
| Model's gain, high range (mV/pC) | 400 to 600 | 509.6 | 507.5 | 481.9 | met |
| Model's gain, low range (mV/pC) | 240 to 360 | 312.4 | 309.6 | 299.5 | met |
| Icarus against Verilator on the model's peaks (%) | 0.1 | 0 | 0 | 0 | met |

The model rows come from the model bench, which fits the real-number model of `model/` to the
transistor chain at each corner and runs it under Icarus Verilog and Verilator. Three circuit
faults are planted, and the same run catches each: the vbl buffer's compensation at a quarter of
its area, caught by the vbl ring-back row (12.0 to 21.0 %), C2 of tia2 from two units instead
of four, caught by the model's gain in the high range (666.1 to 705.1 mV/pC), and the resistor
under the bias cell's cascode reference at a quarter of its length, caught by the bias headroom
row (0.049 to 0.085 V). The
datasheet, `doc/datasheet.rst`, lists every row with its source and run, the main curves and the
model's long records: the model's linearity and the transistor chain's 0.41 % compression at
400 fC (`make linearity`), and the pile-up of a 1 MHz Poisson train (`make poisson`, the model
at tt, 6 to 17 % of hits lost to pile-up).

`signoff run signoff/crossings.toml` (report of 2026-12-22 00:25 UTC, SIGNOFF OPEN with the jitter and
bias headroom rows open) runs the pulse, noise, psrr and bias benches at eight crossings of
process, supply, temperature and passives, with the same extracted tia1. The trim lands between
codes 3 and 12. The high-range gain spans 469.9 to 518.7 mV/pC there and the low range 295.6 to
315.1 mV/pC, inside the specification's windows with 12 % margin, and the output is back within
1.18 mV of its baseline 200 ns after the peak (ff, 1.9 V, 85 C with passives high). The jitter
reads 342.2 to 360.5 ps at the cold crossings and 417.9 to 436.8 ps at the five crossings at
85 C, which stay open. ENC stays at or under 1.26 fC and the supply ripple at the discriminator
input under 1.07 mV at every crossing. The bias cell keeps 0.1 V of Vds except in TIA2's sink
cascode at three crossings at 1.7 V with passives low (64 to 80 mV), which stays open.

`signoff run signoff/tia1.toml` (report of 2026-12-22 00:26 UTC, SIGNOFF PASS) checks the drawn tia1 alone,
with the clamp from pre back to in that drains large hits: DRC and LVS clean, 74,933 um2, its
transimpedance from in to pre at 1 MHz within 20 %
of 37 kOhm at the three corners, and a planted short of two Rf units caught by LVS.

The jitter at ff_hot and at the hot crossings is held by noise: the split of failure note 21,
made before the cascodes of note 37, put 57 % of the noise power at ff_hot in the input device.
The time walk is large because a 30 fC hit peaks near 15 mV, so the 10 mV threshold sits far up
its leading edge.

Large hits, supply steps and the bias cell's headroom have benches of their own. After a hit of
1, 3 or 10 pC the channel fires exactly one pulse, and a 100 fC hit 1 us later is read within
5 % after 3 pC at every CI corner, so one channel keeps up with 1 MHz of hits of up to 3 pC. After
10 pC the probe is 10.5 % off at ss_cold, because TIA2's class-A pull-up slews out back from the
bottom (failure notes 33 and 36). A supply step of 100 mV in 100 ns inside 1.7 to 1.9 V leaves
out within 2 mV of its baseline 5 us later, but fires one pulse in the high range at a 10 mV
threshold at ff_hot, through the rail's pass device and TIA1 (failure note 34). Both stay open.

## 3. Use

Two commands cover the daily work. `make sim` draws tia1, extracts it and runs the pulse bench of
the whole channel at the typical corner. `make test` is what CI runs: it runs the tests of the
project's own measurement, fitting and plotting code first (`python3 -m pytest -q tests`), then
the model's self-checking testbench under Icarus Verilog and Verilator (`make model`), draws
tia1 (`make layout`), extracts it and joins its fingers (`make extract`), runs `signoff run` on
every configuration in `signoff/` and prints the list of open items.

After a signoff run, `make params` copies the model's fitted parameters of the three corners to
`model/params/`, and `make plots` redraws the datasheet's curves, its layout picture and its
tables from the runs. `make plots` stops with the name of the run it is missing and leaves the
committed curves as they are. `make integration` runs the benches of the datasheet's integration
chapter (pin levels and settling, pulse width against charge, power under hits) at the three
corners and writes its tables. `make linearity` and `make poisson` write the model's long records
under `build/records/`. These three stay out of CI.

```
make sim
make test
```

The times below were taken on this machine, 8 cores, on this revision.

| Command | Time |
|---|---|
| `make sim` | 47 seconds in a clean clone, layout and extraction included |
| `make test` | 12 minutes in a clean clone with nothing else running; 8 of the 12 are the straw_fe sign-off run |
| `make layout`, `make extract` | 6 seconds together |
| `make model` | 13 seconds |
| `python3 -m pytest -q tests` | 26 seconds |
| `make params`, `make plots` | 8 seconds together |
| `make integration` | 3.5 minutes, measured beside a straw_fe sign-off run |
| `make linearity` | 3.5 minutes, almost all the transistor chain |
| `make poisson` | 2.5 minutes |

The benches need ngspice 45 and the sky130A kit under `PDK_ROOT`, the model needs Icarus Verilog
and Verilator, the layout needs Python with the klayout module (`PYTHON_EXE`), Magic and Netgen,
the fits and tests need Python 3 with numpy and pytest, and the plots need matplotlib, which
`.ci/run` does not install because CI draws no plots (`python3 -m pip install matplotlib`).
`.ci/run` checks the tools and installs what it uses.

## 4. Sign-off

The project's sign-off is `signoff`, a tool that the project needs and does not contain. It
runs the benches of `benches/` at the corners and with the mismatch samples of the locked limits,
holds each figure to the specification and ends with one verdict line. Only `SIGNOFF PASS` is
signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`,
which `make test` prints, with the best figure and the reason for each open row and every part
not built yet.

## 5. License

straw_fe is released under the Apache License, Version 2.0. Its text is in `LICENSE` at the root
of the repository.
