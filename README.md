# Wasatch-Unroll

Wasatch-Unroll is a 10 Gb/s NRZ receiver slice for the backplane ports of a switch ASIC on IHP
SG13G2. The fast path is npn13G2 CML on a 2.5 V supply (vcc). Bias, DACs, the CMOS deserialiser
and the logic run on 1.2 V (vdd). A CTLE with a 3-bit boost code feeds a half-rate one-tap
loop-unrolled DFE: each phase has two speculative samplers at +alpha and -alpha, selected by the
other phase's decision, and an error sampler at the data level dLev for partial-response
adaptation. The decisions are demultiplexed in CML to eight 1.25 Gb/s lanes and deserialised in
CMOS to a 32-bit word at 312.5 MHz.

```
pad_p/n -> rx_pad -> rx_term -> ctle -+-> even phase: spec_pair(+a,-a) -> mux -> retimer(odd edge) ------------> demux12 2.5G -> 2x demux12 1.25G -> 4x c2c -> 4x deser4 -> dout[15:0]
                    (vterm)           |               err_sampler(dLev) -> relaunch -> subsample x2 -> c2c -> deser4 -> err0
                                      +-> odd phase:  spec_pair(+a,-a) -> mux -> retimer(even edge) -> relaunch -> demux12 2.5G -> ...                      -> dout[31:16]
                                                      err_sampler(dLev) -> subsample x2 -> c2c -> deser4 -> err1
clkbuf_cml x4 (5, 5, 2.5, 1.25 GHz), bias (nbias, vterm, sleep)
```

The logic in `rtl/` trims every sampler with the far end idle, adapts dLev and alpha on the bit
pairs (1,1) and (0,1), checks PRBS-7, and holds the codes, causes and margin-scan counts in its
register block. It is synthesisable SystemVerilog at 78.125 MHz. A real-number model of the slice
in `model/` closes the loops around it in Verilator, with the pulse response and wake time taken
from the transistor runs of the same corner, and `model/budget.py` is the link budget.

The datasheet is `doc/datasheet.rst`, with the logic in `doc/logic.rst` and the crossed corners in
`doc/crossed.rst`. The design review and its fixes are in `doc/design_review.rst`, and the failures
met during design are in `doc/design_notes.rst`.

## Status and results

The transistor lane carries PRBS-7 through the channel error-free at tt and ff_cold: 256 bits
compared at each, no error, every CML latch decided before the first read. The lane bench powers the whole
slice up from zero in one transient with its clocks running and sends PRBS-7 from 15 ns. At the
slow corners the lane does not work yet: at ss_hot 30 of the 54 CML latches and at ss_cold all
of them still sit within 100 mV of their balance point in the word before the first read. Every
open row and part is listed, with its reason, in `signoff/pending`, which CI prints, and the
design notes record every start of the lane that was tried.

The lane figures below come from the lane bench run at each corner outside `signoff` on commit
90b5575, with each corner's boost code, cursors and clock buffer delay taken from the `blocks`
bench of the `signoff run` of commit bb73d37 (the ss_cold front-end delay, whose run did not
finish, is set to 4.30 ns). They are schematic figures.

| Figure | Limit | Value | From | Run |
|---|---|---|---|---|
| PRBS-7 bit errors, transistor lane, tt | 0 | 0 of 256 | schematic | lane bench, tt |
| PRBS-7 bit errors, every corner | 0 | 0 tt, 0 ff_cold, 128 of 256 ss_hot, no word read at ss_cold (dout between the rails) | schematic | lane bench, each corner |
| Conditioned eye height at the CTLE output, decision instant | at least 50 mVppd at the slow corners, extracted | 413 tt, 385 ss_hot, 457 ff_cold, not read at ss_cold | schematic | lane bench |
| Conditioned eye width at the CTLE output | at least 0.45 UI (stretch) | 0.92 tt, 0.88 ss_hot, 0.94 ff_cold | schematic | lane bench |
| Energy at tt | at most 25 pJ/bit | 13.4 pJ/bit (134 mW) | schematic | lane bench, tt |
| Launch swing into 50 ohm per side | 795 to 805 mVppd | 800.0 mVppd (805.4 at the loaded channel input) | bench transmitter | lane bench, tt, ss_hot and ff_cold |
| Channel loss at 5 GHz | 14.0 to 14.6 dB | 14.31 dB at every corner | channel model | `signoff run`, bench `blocks` |
| CTLE boost at 5 GHz, top code, loaded by six sampler inputs | at least 6 dB at the slow corners, extracted | 10.79 dB ss_hot, 11.70 dB ss_cold (11.98 dB tt) | schematic | `signoff run`, bench `blocks` |
| Predicted conditioned eye at the CTLE output, best boost code | (design margin for the 50 mVppd row) | 438 tt (code 6), 442 ss_hot (code 4), 398 ss_cold (code 4), 422 ff_cold (code 7) mVppd | schematic front end, pulse response | `signoff run`, bench `blocks` |
| Word capture margin in the deserialisers | at least 25 % of 800 ps | 39 % (311 ps) at ss_cold, 53 to 56 % elsewhere | schematic, `cmos_wordclk` deck | deck runs at each corner; `blocks` prints it |
| Residual latch offset after trim | at most 8 mV | not measured | | no trim bench |
| Cold training, warm wake | at most 40 us, 4 us | not measured | | no model or logic |

The samplers' DAC bias lines charge from 25 uA mirrors, which took about 500 ns from zero in a trial
run of the samplers on the bias block that is not one of the benches, and the lane reads its words
about 27 ns after power-up, so the DAC currents and the energy may still be below their final
values. That was not measured in this run. 7 of the 16 error bits checked at tt disagree with the
error decision recomputed from the CTLE output at the same instant, and the DAC bias lines are the
first suspect. The eye height row is judged by the specification on the extracted lane, which waits
for the layout.

The boost row is met on the schematic. The specification judges it on the extracted lane, which
waits for the layout. The predicted eye is h0 less the size of every cursor but h1, from the
front end's pulse response (transmitter, channel, pads, termination, bias and CTLE as
transistors), so it assumes a lossless DFE tap and ideal samplers.

![Pulse response at the CTLE output for each boost code, tt, schematic](doc/plots/frontend_pulse_tt.png)

![Eye at the CTLE output, tt, schematic lane](doc/plots/eye_tt.png)

The eye is drawn by `python3 -m wasatch.plots eye` from the tt lane run named above.

## Running it

`signoff` is a tool this project needs (it is installed on the design machines). It judges every
row of the specification, and only its last line, `SIGNOFF PASS`, means signed off. While rows
stand in `signoff/pending` it ends with `SIGNOFF OPEN`.

Set-up and the lane at tt:

    make lane

The tests (the command CI runs):

    make test

`make lane` runs the bench `lane` at the typical corner through `signoff sim`. `make signoff`
runs every bench at every corner, as CI does. `python3 -m wasatch.logic` runs the logic's
testbench cases around the model and its reset test. `make crossed` runs every block deck at the
crossed corners of `doc/crossed.rst` (about 75 minutes on two cores, outside CI). Each simulation
runs in its own folder under `build/` with one ngspice thread.

| Folder | Contents |
|---|---|
| `circuits/` | one hand-written SPICE subcircuit a block, and the levels above (`rx_phase`, `rx_slice`) |
| `channel/` | the backplane generator and the netlist it writes |
| `benches/decks/` | plain ngspice block decks |
| `rtl/` | the logic, its Makefile (lint, synthesis check, reset test) and unit testbenches |
| `model/` | the real-number slice model, the logic testbench around it, the typical parameter file and the link budget |
| `wasatch/` | bench scripts, measurements, transmitter, PRBS, channel runs, model and logic runners |
| `tests/` | pytest tests; `tests/cases/` holds the behavioural slice used to test the lane bench, `tests/faults/` the planted faults |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | datasheet, design review, design notes and plots |

## Bench times

Times of each bench run in the `.ci/run` of commit 9d66244 in a fresh clone on 8 cores, whose
spec check took 4490 s and whose whole run took about 77 minutes. The corners of a bench run side
by side, and the lane bench repeats the block runs, because benches share no results.

| Bench | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| `blocks` | about 7 min | about 7 min | about 7 min | about 7 min |
| `lane` (whole bench) | about 61 min | about 57 min | about 65 min | about 75 min |
| `lane` transient alone | 3249 s | 2969 s | 3469 s | 4066 s |

The block times are read from the start and end of each bench's log. With four lanes sharing the
machine, the 52 ns lane ran at about 60 to 80 CPU seconds a nanosecond, against about 40 on a
quiet machine. The `blocks` bench includes the clock buffer deck and the word clock deck, and the
front end's step runs use Gear integration, which ended the 14-minute step runs at ss_cold.
