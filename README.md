# straw_fe

straw_fe is one readout channel for a straw-tube tracker on SKY130 at 1.8 V. It takes the anode
current of one straw on a 50 pF detector, shapes it to a short unipolar pulse of 500 mV/pC with
the ion tail cancelled, so that the output is back at its baseline 200 ns after the peak and one
channel keeps up with 1 MHz of hits, and fires a continuous-time discriminator for the chip's TDC.
The shaped pulse is also an output for the chip's ADC.

## 1. Block diagram

The channel is a two-stage transimpedance chain with pole-zero cancellation. Every block is a
hand-written SPICE subcircuit of kit devices under `ip/`, and tia1 is drawn under `layout/`.

```
          low_gain        pz3..pz0                                    vth
             |               |                                         |
 in o--+--[ tia1  Rf,Cf ]--pre--[ Rpz(code) || Cpz ]--pzo--[ tia2  R2||C2 ]--+--o out
       |  single NMOS input                              (+ at vref)          |
   detector   on vdd_fe                              [ thbuf ] <-RC-- vth     +--> disc (-)
   50 pF                                                 vthb --------------------> disc (+) --o disc_out
          [ rail ]  vdd_fe, a regulated supply for tia1 and the replica
          [ bias ]  currents, TIA1's gates, vref from a 1/16 replica of tia1's input branch,
                    vbl = buffered vref, start-up bypass of the slow filters
```

The channel's pins are listed below.

| Pin | Kind | Function |
|---|---|---|
| in | analog in | Detector input, held at the input device's Vgs near 0.65 V |
| out | analog out | Shaper output, falls from its baseline by 500 mV/pC (high range) |
| disc_out | digital out | High while out lies below the buffered threshold |
| vth | analog in | Threshold reference, vbl less the threshold |
| vbl | analog out | Buffered baseline, for up to 100 kOhm to vss and 10 pF |
| low_gain | digital in | 0 selects 500 mV/pC, 1 selects 300 mV/pC |
| pz3..pz0 | digital in | Pole-zero code, a larger code gives a larger Rpz |
| vdd, vss | supply | 1.7 to 1.9 V |

## 2. Results

The figures below come from `signoff run signoff/straw_fe.toml` on this revision. tia1 is
simulated as Magic's capacitance extraction of its layout with parallel fingers joined
(`make extract`), and every other block from its schematic. Every bench loads the vbl pin with
100 kOhm and 10 pF and sets vth from it. Noise figures are .noise estimates. Limits are the
specification's, and a row marked open is listed in `signoff/pending`.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| Peak gain, high range (mV/pC) | 400 to 600 | 538.9 | 575.8 | 418.0 | met |
| Peak gain, low range (mV/pC) | 240 to 360 | 330.9 | 346.7 | 266.9 | met |
| Baseline 200 ns after the peak, high (mV) | 2 | 0.16 | 0.92 | 0.12 | met |
| Baseline 200 ns after the peak, low (mV) | 2 | 0.02 | 0.07 | 0.13 | met |
| Discriminator pulses per 100 fC hit | 1 | 1 | 1 | 1 | met |
| 1 MHz train, hits in error | 0 | 0 | | | met |
| Supply ripple at the discriminator input (mV) | 2.5 | 0.50 | 0.40 | 0.58 | met |
| False triggers under supply ripple | 0 | 0 | 0 | 0 | met |
| ENC, high range, .noise estimate (fC) | 2 | 0.94 | 0.72 | 1.20 | met |
| Jitter, 100 fC at 20 mV, .noise estimate (ps) | 400 | 401 | 362 | 507 | open |
| Jitter in the low range, printed only (ps) | | 533 | 493 | 654 | |
| Discriminator offset, sigma of 30 samples (mV) | 4 | 1.96 | | | met |
| Supply power at rest (mW) | 7 | 6.63 | | | met |
| TIA1 step overshoot, both ranges (%) | 10 | 0.12 | 0.09 | 0.17 | met |
| TIA2 overshoot on its own loop (%) | 10 | 1.65 | 1.40 | 3.24 | met |
| Threshold buffer step overshoot (%) | 10 | 0.008 | 0 | 0 | met |
| Start-up settling to 2 mV (us) | 20 | 12.3 | 14.9 | 13.0 | met |
| Model against transistors, 100 fC peak (%) | 5 | 0.07 | 0.65 | 0.96 | met |
| Time walk, 30 to 100 fC, stretch (ns) | 5 | 32.3 | 38.0 | 25.1 | missed, stretch |
| Two hits 1 us apart resolved, stretch | 1 | 1 | 1 | 1 | met |

The project's own rows are listed below, from the same run.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| Smallest Rpz step between adjacent codes, at DC (kOhm) | at least 1 | 3.92 | 4.09 | 3.48 | met |
| Trim code, high / low range | 1 to 14 | 7 / 6 | 4 / 4 | 12 / 11 | met |
| vbl buffer ring-back after a 5 uA load step (%) | 10 | 0 | 0 | 0 | met |
| Rail ring-back after a 0.3 mA load step (%) | 10 | 0 | 0 | 0 | met |
| Start-up bypasses opened | 1 | 1 | 1 | 1 | met |
| out less the vbl pin, sigma of 30 samples (mV) | 3 | 2.38 | | | met |
| Model's gain, high range (mV/pC) | 400 to 600 | 538.6 | 576.5 | 422.0 | met |
| Model's gain, low range (mV/pC) | 240 to 360 | 330.7 | 344.5 | 265.8 | met |
| Icarus against Verilator on the model's peaks (%) | 0.1 | 0 | 0 | 0 | met |

The model rows come from the model bench, which fits the real-number model of `model/` to the
transistor chain at each corner and runs it under Icarus Verilog and Verilator. Two circuit
faults are planted: the vbl buffer's compensation at a quarter of its area, caught by the vbl
ring-back row, and C2 of tia2 from two units instead of three, caught by the model's gain in the
high range (645 mV/pC at tt). The datasheet, `doc/datasheet.rst`, lists every row with its
source and run, the main curves and the model's long records: the model's linearity and the
transistor chain's 0.76 % compression at 400 fC, and the pile-up of a 1 MHz Poisson train (7 to
17 % of hits lost at a mean rate of 1 MHz, the model at tt).

`signoff run signoff/crossings.toml` runs the pulse, noise and psrr benches at the crossings of
process, supply, temperature and passives, with the same extracted tia1. The high-range gain
spans 397.4 to 592.7 mV/pC there, and the low range 255.7 to 354.6 mV/pC. The gain at ff,
1.7 V, 85 C with passives low is 0.7 % under the window, and the jitter reaches 541 ps at the hot
crossings. Both are open. ENC stays at or under 1.32 fC and the supply ripple at the
discriminator input under 0.92 mV at every crossing.

`signoff run signoff/tia1.toml` checks the drawn tia1 alone: DRC and LVS clean, 70,000 um2, its
transimpedance from in to pre at 1 MHz within 20 % of 41 kOhm at the three corners, and a planted
short of two Rf units caught by LVS.

The jitter at ff_hot is held by the input device's noise against a slope that the shorter
shaping at the fast passive corner takes down to 1.0 mV/ns. The time walk is large because a
30 fC hit peaks near 16 mV, so the 10 mV threshold sits far up its leading edge. Both are
described with the attempts made in the design failure notes.

## 3. Use

Two commands cover the daily work. `make sim` runs the pulse bench of the whole channel at the
typical corner. `make test` is what CI runs: it runs the model's self-checking testbench under
Icarus Verilog and Verilator (`make model`), draws tia1 (`make layout`), extracts it and joins
its fingers (`make extract`), runs `signoff run` on every configuration in `signoff/`, prints the
list of open items and runs the tests of the project's own measurement and fitting code.

After a signoff run, `make params` copies the model's fitted parameters of the three corners to
`model/params/`, and `make plots` redraws the datasheet's curves and tables from the runs.
`make linearity` and `make poisson` write the model's long records under `build/records/`; they
take minutes and stay out of CI.

```
make sim
make test
```

The benches need ngspice 45 and the sky130A kit under `PDK_ROOT`, the model needs Icarus Verilog
and Verilator, the layout needs Python with the klayout module (`PYTHON_EXE`), Magic and Netgen,
the fits and tests need Python 3 with numpy and pytest, and the plots need matplotlib.
`.ci/run` checks the tools and installs what it uses.

## 4. Sign-off

The project's sign-off is `signoff`, a tool that the project needs and does not contain. It
runs the benches of `benches/` at the corners and with the mismatch samples of the locked limits,
holds each figure to the specification and ends with one verdict line. Only `SIGNOFF PASS` is
signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`,
which `make test` prints, with the best figure and the reason for each open row and every part
not built yet.
