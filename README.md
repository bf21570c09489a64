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
bits compared at each, using the codes that the logic found on the real-number model of the same
corner. The lane bench powers the whole slice up from zero in one transient with its clocks running
and sends PRBS-7 from 12 ns. Its raw dout and error pins are replayed through the logic's own word
capture and PRBS-7 checker, which locks and counts no error at every corner. The lane also counts
every CML latch that is undecided at the first read or never turns over the data words, and every
err pin that disagrees with the error decision recomputed from the CTLE output, and each count has
a row.

The unrolled DFE is proven on its own: the `dfe` bench drives both phases (`rx_dfe`, the level that
`rx_slice` uses) with a two-tap PRBS-7 pattern whose post tap is larger than its main tap, where
thresholds at zero or swapped selects would err on half the bits, and all 127 decisions of one
PRBS-7 period are right at every corner. The logic has a closed-loop case with h1 of +60 and -60 mV that checks the
speculative codes at the DAC pins. Training now ends on convergence and fails with a cause on a
level that never settles or reaches its rail, a failed bring-up fails its row, a threshold DAC at a
quarter of its current fails `cold_training`, and the margin scan measures one point at a time,
which took the logic from 3,347 to 1,269 flops. Eye height and width are read at the samplers' own
thresholds.

Each sampler's thresholds are read as the slice wires them: a `uic` transient through both
phases steps every carry of the twelve threshold and trim DACs, and the DFE and lane benches take
their thresholds from its measured bit weights. A history deck drives all six samplers with a
full-swing previous bit of each sign and gives each sampler's threshold shift and own post cursor.
The model takes each sampler's threshold gain, trim gain, offset and history from these decks,
and the lane runs the model on its own bits and compares it with its dout and err pins.

The trim bench runs in CI on 20 mismatch samples at tt. It ramps the input of both phases'
samplers slowly with their trims at code 0 for each switching point, runs the logic's own
`trim_search` in Verilator on those points with 1 mV rms of noise, and reads each residual on a
last ramp at the codes found. The trims are about 2 mV a code in the speculative samplers (+-62 mV)
and 3 mV in the error samplers (+-93 mV).

Open, and listed with its reason in `signoff/pending`, which CI prints: the spread of the -alpha
samplers' offsets against their trim range (3.9 and 4.4 sigma against 4.5); the error samplers'
threshold shift after a full-swing bit (up to 8.75 mV against the project's 5 mV) and their own
post cursor against the speculative samplers'; the clock pairs' forward Vbc at the slow corners;
the error path and the model's error bits against the lane's pins; the lane's CPU rate; the clock
buffers' budget and the c2c delay; the layout, the flow and their rows.

The figures below come from the `.ci/run` of commit c618ccd in a fresh clone (`signoff run`,
benches `blocks`, `checks`, `dfe`, `lane`, `logic` and `trim`). Lane, block, clock and DFE figures
are schematic; training, wake, reach and eye width at 1e-12 are model figures.

| Figure | Limit | Value | From | Run |
|---|---|---|---|---|
| PRBS-7 bit errors, transistor lane | 0 | 0 of 256 at tt, ss_hot, ss_cold and ff_cold | schematic | `lane` |
| Lane words through the RTL capture and checker | 0 replay faults | lock, 0 errors at every corner | schematic and RTL | `lane` |
| CML latches undecided or never turning | 0 | 0 at every corner | schematic | `lane` |
| Error path against the CTLE output (open) | 0 pins | 2 tt, 1 ss_hot, 2 ss_cold, 3 ff_cold | schematic | `lane` |
| Model on the lane's bits against its pins (open) | 0 bits (project) | 0 of 256 data bits at every corner; 6 tt, 3 ss_hot, 4 ss_cold, 4 ff_cold of 16 error bits | model and schematic | `lane` |
| Conditioned eye height at the samplers' thresholds, decision instant | at least 50 mVppd at the slow corners, extracted | 482 tt, 574 ss_hot, 488 ss_cold, 383 ff_cold mVppd | schematic | `lane` |
| Conditioned eye width at the samplers' thresholds | at least 0.45 UI (stretch) | 0.90 tt, 0.88 ss_hot, 0.88 ss_cold, 0.92 ff_cold UI | schematic | `lane` |
| Energy at tt | at most 25 pJ/bit | 22.6 pJ/bit (87.6 mA from vcc, 6.1 mA from vdd) | schematic | `lane`, tt |
| Launch swing into 50 ohm per side | 795 to 805 mVppd | 800.0 mVppd | bench transmitter | `lane` |
| Model eye against the transistors' at the samplers' thresholds | within 20 % | 0.83 tt, 0.33 ss_hot, 1.25 ss_cold, 0.69 ff_cold % | model and schematic | `lane` |
| Residual offset after trim | at most 8 mV, 20 samples | 3.0 to 6.0 mV, no trim failure in any sample | schematic, mismatch, tt | `trim` |
| Offset spread at code 0 against the trim range (two open) | at most range / 4.5 (project) | +alpha 12.9 and 12.3 mV, -alpha 15.7 and 14.0 mV (range 62 mV), error 17.8 and 17.9 mV (range 93 mV), even and odd | schematic, mismatch, tt | `trim` |
| Threshold shift after a full-swing bit, worst of six (open) | at most 5 mV (project) | 6.25 tt, 8.75 ss_hot, 1.25 ss_cold, 3.75 ff_cold mV | schematic, nominal | `blocks` |
| Own post cursor, error against speculative sampler (open) | at most 1 % of h0 (project) | 1.29 tt, 1.22 ss_hot, 0.20 ss_cold, 0.84 ff_cold % | schematic, nominal | `blocks` |
| Sampler clock pairs' forward Vbc (open) | at most 0.3 V (project) | 0.258 tt, 0.300 ss_hot, 0.340 ss_cold, 0.206 ff_cold V | schematic, clocks from `clkbuf_cml` | `blocks` |
| Worst DNL of the twelve DACs, non-monotonic DACs | at most 0.5 LSB, 0 (project) | 0.18 tt, 0.12 ss_hot, 0.09 ss_cold, 0.35 ff_cold LSB; 0 at every corner | schematic | `blocks` |
| DFE loop on a post tap over its main tap | 0 of 127 wrong | 0 at every corner | schematic | `dfe` |
| DFE loop slack | at least 0 ps | 67.5 tt, 57.8 ss_hot, 63.2 ss_cold, 74.5 ff_cold ps | schematic | `dfe` |
| Cold training, reset to error-free PRBS-7 | at most 40 us | 23.6 tt, 24.6 ss_hot, 23.9 ss_cold, 22.4 ff_cold us | model, real logic | `blocks` |
| Warm wake to error-free PRBS-7 | at most 4 us | 1.92 us at every corner | model, real logic | `blocks` |
| dLev(1,1) reach | at most 90 % (project) | 53 tt, 62 ss_hot, 59 ss_cold, 45 ff_cold % | model codes | `blocks` |
| Model eye width at 1e-12 | at least 0.30 UI (stretch) | 0.90 tt, 0.91 ss_hot, 0.91 ss_cold, 0.89 ff_cold UI (estimate, 1 mV rms noise, 0.8 ps rms jitter) | model | `blocks` |
| Channel loss at 5 GHz | 14.0 to 14.6 dB | 14.31 dB at every corner | channel model | `blocks` |
| CTLE boost at 5 GHz, top code | at least 6 dB at the slow corners, extracted | 10.76 tt, 11.22 ss_hot, 11.48 ss_cold, 9.90 ff_cold dB | schematic | `blocks` |
| Threshold and trim steps at the sampler input | (about 2 and 2 or 3 mV) | threshold 1.99 tt, 2.13 ss_hot, 1.84 ss_cold, 1.87 ff_cold mV (error); trim 2.07, 2.23, 1.93, 1.93 mV (speculative) and 3.02, 3.24, 2.83, 2.84 mV (error) | schematic, DAC transfer deck | `blocks` |
| Wake time the model takes (nbias or DAC lines, the later) | (model wake time) | 35.9 tt, 41.3 ss_hot, 35.5 ss_cold, 32.3 ff_cold ns | schematic | `blocks` |
| DAC lines dead at the wake, threshold drift over the last 30 ns | 0, at most 0.2 mV (project) | 0 lines at every corner; 0.036 tt, 0.034 ss_hot, 0.031 ss_cold, 0.034 ff_cold mV | schematic | `blocks` |
| Clock buffer skew on the slice loads | at most 15 ps (project) | 9.8 tt, 12.9 ss_hot, 11.4 ss_cold, 7.6 ff_cold ps | schematic | `checks` |
| Word clock capture from the nearest shift | at least 25 % (project) | 37 tt, 31 ss_hot, 38 ss_cold, 40 ff_cold % | schematic | `checks` |
| Logic testbench failures, reset unknowns | 0, 0 | 0, 0 | RTL and model | `logic` |

The eye height and boost rows are judged by the specification on the extracted lane, which waits
for the layout, so the schematic figures above stand in. The model takes each sampler's threshold gain,
trim gain and offset from the DAC transfer deck and its moves with the previous bit from the
history deck. A short run proves no low error rate: 256 bits were compared at each corner, and the eye
width at 1e-12 is a model estimate with the noise and jitter stated.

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

`make lane` runs the bench `lane` at the typical corner through `signoff sim`. It takes about 25
minutes on one core (25 CPU minutes at tt in the `.ci/run` of commit e2c4bcc, 19 of them the
lane's 46 ns transient). Its last lines list every row it judges, met or missed. While rows of the lane
still miss (today `error_path` and `model_sampling`), the command ends with an error from `make`,
after it prints the open rows of `signoff/pending` with their reasons, so a lane with 0 errors in
256 bits and those rows missed is the expected result. `make signoff` runs every bench (`blocks`,
`checks`, `dfe`, `lane`, `logic` and `trim`) at every corner, as CI does. `make trim` runs the trim
bench's 20 mismatch samples at tt, three at a time. `python3 -m wasatch.logic` runs the logic's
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

Times of each bench in the `.ci/run` of commit e2c4bcc in a fresh clone on 8 cores, which ended
`SIGNOFF OPEN` after 38.1 minutes and 224 minutes of user CPU time (`/usr/bin/time`): install and
tests 178 s (654 tests), the spec check 1846 s and the faults check 262 s. The `.ci/run` of commit
c618ccd, with the same figures, took 31.6 minutes and 185 CPU minutes, with one fault stopped early
(the quartered-unit fault, since cured). Every bench ran some 15 to 25 % slower in the second run,
so the load of the host sets part of the difference. Either way CI is over its budget of 180 CPU
minutes, which a machine of two cores needs to finish within 120 minutes, and this stays open
(`ci_cpu` in `signoff/pending`). The corners of a bench run side by side, and the lane bench
repeats the block runs that it needs, because benches share no results. The faults start together
after the spec check, and each reruns its row's bench at that row's corners.

| Bench | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| `blocks`: decks two at a time (CPU s) | 114 | 124 | 123 | 116 |
| `blocks`: DAC transfer deck, among the decks (CPU s) | 53 | 51 | 57 | 55 |
| `blocks`: history deck, after the decks (CPU s) | 154 | 125 | 206 | 233 |
| `dfe`: DAC transfer, then the loop (CPU s) | 68 + 156 | 68 + 139 | 73 + 185 | 68 + 198 |
| `lane`: block part, decks and history (CPU s) | 138 + 144 | 137 + 125 | 143 + 181 | 145 + 213 |
| `lane`: transient of 46 ns | 19.3 min (24.4 CPU s/ns, 29.4 in the data phase) | 16.9 min (21.1, 25.6) | 23.2 min (29.4, 35.7) | 25.2 min (32.2, 38.7) |
| `trim`: 20 mismatch samples at tt | 149 to 190 CPU s a sample, 57 CPU minutes in all | | | |

The lane runs with KLU and Gear integration at reltol 5e-4, `trtol=1`, `rshunt=1e12` and an 8 ps
step limit. The step limit set its step, so 8 ps instead of 4 ps took some 16 % fewer Newton
iterations; with 8 ps alone the lane stopped with a time step too small at ss_cold and ff_cold
after a singular matrix, and 1 Tohm from every node to ground carried it through. After the
samplers' neutralisation the tt lane stopped again at the default reltol, and reltol 5e-4 carried
every corner through (design notes, "Lane stall after the neutralised samplers"). Its data phase
cost 22.9 to 31.1 CPU s/ns over the corners in the `.ci/run` of commit c618ccd and 25.6 to 38.7 in
that of commit e2c4bcc, above the 25 CPU s/ns that is the target at the cold corners (open). The
`dfe` bench runs at `trtol=1` instead of reltol 1e-4, the `ctle_ac` deck sweeps only the boost
codes 0 and 7, each Verilator testbench is built once a run under `build/verilator`, and the
select-swap, quartered-unit, reversed-boost and crossed-code-line faults are each judged on a row
at one corner. Simulator time-outs count ngspice's own CPU seconds, so a loaded or smaller machine
meets the same limits. `make crossed` is not part of CI.
