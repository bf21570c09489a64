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

The transistor lane carries PRBS-7 through the channel error-free at tt, ss_hot and ss_cold, with
256 bits compared at each and every CML latch decided before the first read, using the codes that
the logic found on the real-number model of the same corner. The lane bench powers the whole slice
up from zero in one transient with its clocks running and sends PRBS-7 from 15 ns. The bias block
now drives its nbias line through a tenfold copy, which is what made the slow corners work (design
notes, "Bias line too slow for the lane start"). At ff_cold the lane reached about 47 of its 52 ns within the 75 minutes the bench then allowed, so its result is not known yet and the limit is now 88 minutes. The logic trains on the model in
25.5 us and wakes in 1.9 us at every corner, and its testbench's twelve cases pass. Every open row
and part is listed, with its reason, in `signoff/pending`, which CI prints.

The figures below come from the `.ci/run` of commit 33ddcab in a fresh clone (`signoff run`,
benches `blocks`, `lane` and `logic`). Lane and block figures are schematic; training, wake and eye
width are model figures.

| Figure | Limit | Value | From | Run |
|---|---|---|---|---|
| PRBS-7 bit errors, transistor lane | 0 | 0 of 256 at tt, ss_hot and ss_cold; ff_cold not finished (time-out) | schematic | `lane` |
| Conditioned eye height at the CTLE output, decision instant | at least 50 mVppd at the slow corners, extracted | 524 tt, 524 ss_hot, 371 ss_cold | schematic | `lane` |
| Conditioned eye width at the CTLE output | at least 0.45 UI (stretch) | 0.94 tt, 0.94 ss_hot, 0.90 ss_cold | schematic | `lane` |
| Energy at tt | at most 25 pJ/bit | 22.9 pJ/bit (89.0 mA from vcc, 5.2 mA from vdd) | schematic | `lane`, tt |
| Launch swing into 50 ohm per side | 795 to 805 mVppd | 800.0 mVppd (805.4 at the loaded channel input) | bench transmitter | `lane` |
| Model eye against the transistors' at the decision instant | within 20 % | 18.2 % tt (429 against 524 mV), 16.3 % ss_hot, 10.4 % ss_cold | model and schematic | `lane` |
| Cold training, reset to error-free PRBS-7 | at most 40 us | 25.5 us at every corner | model, real logic | `blocks` |
| Warm wake to error-free PRBS-7 | at most 4 us | 1.9 us at every corner | model, real logic | `blocks` |
| Model eye width at 1e-12 | at least 0.30 UI (stretch) | 0.87 tt, 0.88 ss_hot, 0.89 ss_cold, 0.89 ff_cold (estimate, 1 mV rms noise, 0.8 ps rms jitter) | model | `blocks` |
| Logic testbench failures, reset unknowns | 0, 0 | 0 of twelve cases, 0 | RTL and model | `logic` |
| Channel loss at 5 GHz | 14.0 to 14.6 dB | 14.31 dB at every corner | channel model | `blocks` |
| CTLE boost at 5 GHz, top code | at least 6 dB at the slow corners, extracted | 10.79 dB ss_hot, 11.70 dB ss_cold | schematic | `blocks` |
| Bias wake settling on 780 tail units | (model wake time) | 25.8 tt, 29.3 ss_hot, 24.9 ss_cold, 23.3 ff_cold ns | schematic | `blocks` |
| Residual latch offset after trim | at most 8 mV | not measured | | no trim bench |

The eye height and boost rows are judged by the specification on the extracted lane, which waits
for the layout, so the schematic figures above stand in. The model's pulse comes from the front
end's step runs, whose CTLE drives a lumped 240 fF a side rather than the real sampler inputs, and
the transistors' eye is the larger at tt and ss_hot. The model takes the design values of the DAC
gains and zero sampler offsets, because the sampler decks do not measure them yet. Of the 16 error
bits checked in each lane, 4 at tt and 7 at ss_hot disagree with the error decision recomputed from
the CTLE output (open, listed under the samplers). A short run proves no low error rate: 256 bits
were compared at each corner, and the eye width at 1e-12 is a model estimate with the noise and
jitter stated.

![Pulse response at the CTLE output for each boost code, tt, schematic](doc/plots/frontend_pulse_tt.png)

![Eye at the CTLE output, tt, schematic lane](doc/plots/eye_tt.png)

The eye is drawn by `python3 -m wasatch.plots eye` from the tt lane of the `.ci/run` of commit 33ddcab.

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

Times of each bench run in the `.ci/run` of commit 33ddcab in a fresh clone on 8 cores. The
corners of a bench run side by side, and the lane bench repeats the block runs, because benches
share no results. The lane transients ran with the four lanes sharing the machine.

| Bench | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| `blocks` | about 9 min | about 9 min | about 9 min | about 9 min |
| `lane` transient | 3680 s | 3506 s | 4117 s | stopped at the 75-minute limit at about 47 of 52 ns |
| `logic` (once) | about 1 min | | | |

The lane runs its first 16 ns at reltol 1e-4 and the rest at the default, because the tighter
setting throughout made it about 2.5 times slower. `make crossed` is not part of CI.
