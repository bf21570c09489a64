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

The transistor lane carries PRBS-7 through the channel error-free at all four corners, with 256
bits compared at each and every CML latch decided before the first read, using the codes that the
logic found on the real-number model of the same corner. The lane bench powers the whole slice up
from zero in one transient with its clocks running and sends PRBS-7 from 15 ns. The lane's raw
dout and error pins are then replayed through the logic's own word capture and PRBS-7 checker,
which locks and counts no error in the 128 bits it compares at every corner. The threshold and
trim DACs are now offset-binary current-steering blocks behind cascodes (`thdac`, `thdac7`,
`trimdac`), which took about 900 devices out of the slice, and the CTLE decks and step runs carry
the samplers' real input load, which brought the model's eye within 1 % of the transistors'. The
logic trains on the model in 25.5 us and wakes in 1.9 us at every corner, and its testbench's
twelve cases pass. Each sampler now has a limiting gain stage between its preamp and its
flip-flop, which cut its memory of its last decision from 7 to 11 mV to about 2 to 3 mV at its
input (nominal). The `trim` bench runs the logic's four-slot offset search on the schematic
samplers of both phases with mismatch; its worst residual, 8.8 mV, misses the 8 mV row, and five
of its 20 samples stopped in the simulator, so it runs outside CI (`make trim`) until they stop
failing (open, listed). Every open row and part is listed, with its reason, in
`signoff/pending`, which CI prints.

The figures below come from the `.ci/run` of commit cf146f6 in a fresh clone (`signoff run`,
benches `blocks`, `lane`, `trim` and `logic`). Lane, block and trim figures are schematic;
training, wake and eye width are model figures. That run ended in SIGNOFF FAIL, because the
`blocks` bench stopped at two corners: at tt the `cml_clocks` deck failed its operating point, and
at ss_hot the new `sampler_memory` deck stopped with a time step too small before its clock. The
next commit puts the clock deck's stand-in levels back and runs the memory deck under KLU. On
that commit (29fe865) the `blocks` bench then ran through at tt and ss_hot by `signoff sim`,
outside CI (marked "29fe865" below), and its rows there were met; a whole `.ci/run` of the fixed
commit has not been run here. Training, wake and model eye
width at tt and ss_hot come from the same run's `lane` bench, which repeats those block runs.

| Figure | Limit | Value | From | Run |
|---|---|---|---|---|
| PRBS-7 bit errors, transistor lane | 0 | 0 of 256 at tt; 0 of 256 at ss_hot; 0 of 256 at ss_cold; 0 of 256 at ff_cold | schematic | `lane` |
| Lane words through the RTL capture and checker | | lock and 0 errors in 128 bits at every corner | schematic and RTL | `lane` |
| Conditioned eye height at the CTLE output, decision instant | at least 50 mVppd at the slow corners, extracted | 504 tt, 599 ss_hot, 517 ss_cold, 389 ff_cold mVppd | schematic | `lane` |
| Conditioned eye width at the CTLE output | at least 0.45 UI (stretch) | 0.98 tt, 0.98 ss_hot, 0.98 ss_cold, 0.96 ff_cold UI | schematic | `lane` |
| Energy at tt | at most 25 pJ/bit | 23.6 pJ/bit (91.8 mA from vcc, 5.6 mA from vdd) | schematic | `lane`, tt |
| Launch swing into 50 ohm per side | 795 to 805 mVppd | 800.0 mVppd (805.4 at the loaded channel input) | bench transmitter | `lane` |
| Model eye against the transistors' at the decision instant | within 20 % | 0.004 % tt, 0.41 % ss_hot, 0.04 % ss_cold, 0.05 % ff_cold | model and schematic | `lane` |
| Cold training, reset to error-free PRBS-7 | at most 40 us | 25.5 us at every corner | model, real logic | `blocks` (tt and ss_hot: `lane`) |
| Warm wake to error-free PRBS-7 | at most 4 us | 1.9 us at every corner | model, real logic | `blocks` (tt and ss_hot: `lane`) |
| Model eye width at 1e-12 | at least 0.30 UI (stretch) | 0.90 tt, 0.91 ss_hot, 0.92 ss_cold, 0.89 ff_cold UI (estimate, 1 mV rms noise, 0.8 ps rms jitter) | model | `blocks` (tt and ss_hot: `lane`) |
| Logic testbench failures, reset unknowns | 0, 0 | 0 of twelve cases, 0 | RTL and model | `logic` |
| Channel loss at 5 GHz | 14.0 to 14.6 dB | 14.31 dB at every corner | channel model | `blocks` |
| CTLE boost at 5 GHz, top code | at least 6 dB at the slow corners, extracted | 11.22 dB ss_hot, 11.48 dB ss_cold | schematic | `blocks` |
| Threshold DAC step at the sampler input | (about 2 mV) | 1.98 tt, 2.12 ss_hot, 1.83 ss_cold, 1.87 ff_cold mV error samplers, 1.93 tt, 2.06 ss_hot, 1.77 ss_cold, 1.83 ff_cold mV speculative | schematic | `blocks` (tt: `lane`) |
| Clock buffer skew on the slice loads | within 15 ps | 9.9 tt (29fe865), 13.1 ss_hot, 11.5 ss_cold, 7.6 ff_cold ps | schematic | `blocks` |
| Bias wake settling on 780 tail units | (model wake time) | 26.0 tt, 29.6 ss_hot, 25.2 ss_cold, 23.5 ff_cold ns | schematic | `blocks` (tt and ss_hot: `lane`) |
| Sampler memory: overdrive past its centre after a run of the opposite decision | (project target 5 mV) | 2.8 tt (29fe865), 4.0 ss_hot (29fe865), 2.2 ss_cold, 2.0 ff_cold mV, worst of the three samplers of a phase | schematic, nominal | `blocks` |
| Residual latch offset after trim, worst of six samplers | at most 8 mV, 20 mismatch samples | 8.8 mV in sample 7 (unmet); 2.8 to 5.2 mV in 14 other samples; samples 3, 5, 17 and 19 gave no answer in 900 s and sample 8 stopped with a time step too small | schematic, noise-free, clocked at 5 GHz | `trim`, tt |

The eye height and boost rows are judged by the specification on the extracted lane, which waits
for the layout, so the schematic figures above stand in. The model takes one threshold gain for
all six samplers, the mean of the three that the sampler deck measures, and the measured half-code
offsets. Of the 13 to 16 error bits checked in each lane, 1 of 15 at tt, 0 of 16 at ss_hot, 1 of 13 at
ss_cold and 1 of 15 at ff_cold disagree with the error decision recomputed from the CTLE output
(open, listed under the samplers). A short run proves no low error rate: 256
bits were compared at each corner, and the eye width at 1e-12 is a model estimate with the noise and
jitter stated.

![Pulse response at the CTLE output for each boost code, tt, schematic](doc/plots/frontend_pulse_tt.png)

![Eye at the CTLE output, tt, schematic lane](doc/plots/eye_tt.png)

The pulse responses and the eye are drawn by `python3 -m wasatch.plots` from the tt `blocks` and
`lane` runs of the `.ci/run` of commit dde9738.

## Running it

`signoff` is a tool this project needs (it is installed on the design machines). It judges every
row of the specification, and only its last line, `SIGNOFF PASS`, means signed off. While rows
stand in `signoff/pending` it ends with `SIGNOFF OPEN`.

Set-up and the lane at tt:

    make lane

The tests (the command CI runs):

    make test

`make lane` runs the bench `lane` at the typical corner through `signoff sim`. `make signoff`
runs every bench at every corner, as CI does. `make trim` runs the trim bench's 20 mismatch
samples at tt from its own configuration, `signoff/trim.toml`, outside CI. `python3 -m wasatch.logic` runs the logic's
testbench cases around the model and its reset test. `make crossed` runs every block deck at the
crossed corners of `doc/crossed.rst` (about 30 minutes on two cores, outside CI). Each simulation
runs in its own folder under `build/` with one ngspice thread.

| Folder | Contents |
|---|---|
| `circuits/` | one hand-written SPICE subcircuit a block, and the levels above (`rx_phase`, `rx_dfe`, `rx_slice`) |
| `channel/` | the backplane generator and the netlist it writes |
| `benches/decks/` | plain ngspice block decks |
| `rtl/` | the logic, its Makefile (lint, synthesis check, reset test) and unit testbenches |
| `model/` | the real-number slice model, the logic testbench around it, the typical parameter file and the link budget |
| `wasatch/` | bench scripts, measurements, transmitter, PRBS, channel runs, model and logic runners |
| `tests/` | pytest tests; `tests/cases/` holds the behavioural slice used to test the lane bench, `tests/faults/` the planted faults |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | datasheet, design review, design notes and plots |

## Bench times

Times of each bench run in the `.ci/run` of commit cf146f6 in a fresh clone on 8 cores. Its spec
check took 3812 s with the `trim` bench inside it; the faults check was stopped by hand once the
spec check had failed, so no whole time is recorded. The corners of a bench run side by side, and
the lane bench repeats the block runs that it needs, because benches share no results. Sign-off
started the lanes and the first trim samples together and the `blocks` runs after them.

| Bench | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| `blocks` | stopped in `cml_clocks` | stopped in `sampler_memory` | 12 min of decks | 12 min of decks |
| `lane` transient | 45 min (50 CPU s/ns) | 44 min (48 CPU s/ns) | 55 min (61 CPU s/ns) | 54 min (61 CPU s/ns) |
| `trim`, each of 20 mismatch samples | 7 to 13 min (430 to 770 s), now outside CI | | | |
| `logic` (once) | about 1 min | | | |

The lane runs with KLU at reltol 1e-4 throughout, because at the default the odd error path's c2c
follower stalls the run with a time step too small at random instants (design notes). That costs
about twice the CPU time of a run at the default (32 CPU s/ns at tt in a trial outside CI on a
less loaded machine). A 2 ps step limit at the default reltol also ran through, at about the same
rate (design notes). `make crossed` is not part of CI.
