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
yet. Limits are the specification's, and a row marked open is listed in `signoff/pending`.

| Row | Limit | tt | ss_cold | ff_hot | Run | Status |
|---|---|---|---|---|---|---|
| Peak gain, high range (mV/pC) | 400 to 600 | 502.8 | 545.8 | 409.4 | A | met |
| Peak gain, low range (mV/pC) | 240 to 360 | 304.8 | 329.5 | 255.9 | A | met |
| Baseline 200 ns after the peak, high (mV) | 2 | 0.20 | 0.12 | 0.02 | A | met |
| Baseline 200 ns after the peak, low (mV) | 2 | 0.06 | 0.25 | 0.02 | A | met |
| Discriminator pulses per 100 fC hit | 1 | 1 | 1 | 1 | A | met |
| 1 MHz train, hits in error | 0 | 0 | | | B | met |
| Supply ripple at the discriminator input (mV) | 2.5 | 5.4 | 5.0 | 9.7 | A | open |
| False triggers under supply ripple | 0 | 0 | 0 | 0 | A | met |
| ENC, high range, .noise estimate (fC) | 2 | 1.74 | 1.36 | 2.27 | A | open |
| Jitter, 100 fC at 20 mV, .noise estimate (ps) | 400 | 536 | 527 | 589 | A | open |
| Jitter in the low range, printed only (ps) | | 773 | 754 | 934 | A | |
| Discriminator offset, sigma of 30 samples (mV) | 4 | 2.11 | | | B | met |
| Supply power at rest (mW) | 7 | 6.25 | | | B | met |
| TIA1 step overshoot, both ranges (%) | 10 | 0.02 | 0.03 | 0.02 | A | met |
| TIA2 step overshoot (%) | 10 | 0.78 | 0.85 | 1.09 | A | met |
| Threshold buffer step overshoot (%) | 10 | 0.003 | 0.002 | 0.003 | A | met |
| Start-up settling to 2 mV (us) | 20 | 14.7 | 16.4 | 13.3 | C | met |
| Model against transistors (%) | 5 | | | | | open, no model yet |
| Time walk, 30 to 100 fC, stretch (ns) | 5 | 27.8 | 34.3 | 25.6 | C | missed, stretch |
| Two hits 1 us apart resolved, stretch | 1 | 1 | 1 | 1 | C | met |

The runs are these `signoff sim signoff/straw_fe.toml` calls on the cells of this revision.

| Run | Command arguments |
|---|---|
| A | `pulse psrr noise step --corner tt,ss_cold,ff_hot` |
| B | `offset train power startup --corner tt` |
| C | `walk double startup --corner tt,ss_cold,ff_hot` |

The time walk is large because a 30 fC hit peaks near 15 mV, so the 10 mV threshold sits two
thirds of the way up its leading edge. The jitter is held by the input device's noise at 2.6 mA.
The supply rejection is held by the local rail, whose native follower runs in triode. Both are described with the attempts made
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
