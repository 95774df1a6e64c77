# straw_fe

straw_fe is one readout channel for a straw-tube tracker on SKY130 at 1.8 V. It takes the anode
current of one straw on a 50 pF detector, shapes it to a short unipolar pulse of 500 mV/pC with
the ion tail cancelled, so that the output is back at its baseline 200 ns after the peak and one
channel keeps up with 1 MHz of hits, and fires a continuous-time discriminator for the chip's TDC.
The shaped pulse is also an output for the chip's ADC.

## 1. Block diagram

The channel is a two-stage transimpedance chain with pole-zero cancellation. Every block is a
hand-written SPICE subcircuit of kit devices under `ip/`.

```
          low_gain        pz3..pz0                                    vth
             |               |                                         |
 in o--+--[ tia1  Rf,Cf ]--pre--[ Rpz(code) || Cpz ]--pzo--[ tia2  R2||C2 ]--+--o out
       |  single NMOS input                              (+ at vbl)           |
   detector   on vdd_fe                              [ thbuf ] <-RC-- vth     +--> disc (-)
   50 pF                                                 vthb --------------------> disc (+) --o disc_out
          [ rail ]  vdd_fe, a local supply for tia1 and the replica
          [ bias ]  10 uA to each block, vbl from a 1/16 replica of tia1's input branch
```

The channel's pins are listed below.

| Pin | Kind | Function |
|---|---|---|
| in | analog in | Detector input, held at the input device's Vgs near 0.7 V |
| out | analog out | Shaper output, falls from vbl by 500 mV/pC (high range) |
| disc_out | digital out | High while out lies below the buffered threshold |
| vth | analog in | Threshold reference, vbl less the threshold |
| vbl | analog out | Baseline reference for the threshold source |
| low_gain | digital in | 0 selects 500 mV/pC, 1 selects 300 mV/pC |
| pz3..pz0 | digital in | Pole-zero code, a larger code gives a larger Rpz |
| vdd, vss | supply | 1.7 to 1.9 V |

## 2. Results

The figures below are schematic figures of the benches under `benches/`, with every block as
transistors, estimated wire loads and the trim found in each run. Nothing is drawn or extracted
yet. Limits are the specification's; a row marked open is listed in `signoff/pending`.

| Row | Limit | tt | ss_cold | ff_hot | Run | Status |
|---|---|---|---|---|---|---|
| Peak gain, high range (mV/pC) | 400 to 600 | 505.7 | 544.5 | 409.8 | A | met |
| Peak gain, low range (mV/pC) | 240 to 360 | 307.0 | 338.2 | 256.3 | A | met |
| Baseline 200 ns after the peak, high (mV) | 2 | 0.25 | 0.25 | 0.02 | A | met |
| Baseline 200 ns after the peak, low (mV) | 2 | 0.07 | 0.16 | 0.02 | A | met |
| Discriminator pulses per 100 fC hit | 1 | 1 | 1 | 1 | A | met |
| 1 MHz train, hits in error | 0 | 0 | | | C | met |
| Supply ripple at the discriminator input (mV) | 2.5 | 10.8 | 10.2 | 16.4 | C, E | open |
| False triggers under supply ripple | 0 | 0 | 0 | 1 | C, E | open |
| ENC, high range, .noise estimate (fC) | 2 | 1.73 | 1.36 | 2.26 | B | open |
| Jitter, 100 fC at 20 mV, .noise estimate (ps) | 400 | 532 | 524 | 587 | B | open |
| Jitter in the low range, printed only (ps) | | 749 | 709 | 900 | B | |
| Discriminator offset, sigma of 30 samples (mV) | 4 | 3.24 | | | D | met |
| Supply power at rest (mW) | 7 | 6.25 | | | D | met |
| TIA1 step overshoot, both ranges (%) | 10 | 0.02 | 0.03 | 0.02 | D, E | met |
| TIA2 step overshoot (%) | 10 | 0.74 | 0.84 | 1.05 | D, E | met |
| Threshold buffer step overshoot (%) | 10 | 0.003 | 0.002 | 0.003 | D, E | met |
| Start-up settling to 2 mV (us) | 20 | 14.7 | 16.4 | 13.3 | D, E | met |
| Model against transistors (%) | 5 | | | | | open, no model yet |
| Time walk, 30 to 100 fC, stretch (ns) | 5 | 27.4 | 33.0 | 23.8 | E, F | missed, stretch |
| Two hits 1 us apart resolved, stretch | 1 | 1 | 1 | 1 | E, F | met |

The runs are these `signoff sim signoff/straw_fe.toml` calls on the cells of this revision, except
run F, whose tt walk figure comes from the first whole `signoff run` with the feedback resistor of
TIA2 at 28 units instead of 30.

| Run | Command arguments |
|---|---|
| A | `pulse --corner tt,ss_cold,ff_hot` |
| B | `noise --corner tt,ff_hot` and, for ss_cold, `pulse noise --corner ss_cold` before the trim range moved by one unit |
| C | `psrr --corner tt` and `train --corner tt` |
| D | `offset step startup --corner tt`, and power from the first whole run |
| E | `psrr step double walk startup --corner ss_cold,ff_hot` |
| F | `signoff run signoff/straw_fe.toml`, first whole run |

The jitter is held by the input device's noise at 2.6 mA. The supply rejection is held by the
local rail, whose native follower runs near triode. Both are described with the attempts made
in sections 7 and 8 of the design failure notes.

## 3. Use

Two commands cover the daily work. `make sim` runs the pulse bench of the whole channel at the
typical corner. `make test` is what CI runs: `signoff run` on every configuration in
`signoff/`, then the list of open items, then the tests of the benches' own measurement scripts.

```
make sim
make test
```

The benches need ngspice 45 and the sky130A kit under `PDK_ROOT`, and the tests need Python 3
with pytest, which `.ci/run` installs.

## 4. Sign-off

The project's sign-off is `signoff`, a tool that the project needs and does not contain. It
runs the benches of `benches/` at the corners and with the mismatch samples of the locked limits,
holds each figure to the specification and ends with one verdict line. Only `SIGNOFF PASS` is
signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`,
which `make test` prints, with the best figure and the reason for each open row and every part
not built yet.
