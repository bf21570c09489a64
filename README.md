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

The datasheet is `doc/datasheet.rst`. The design review and its fixes are in `doc/design_review.rst`,
and the failures met during design are in `doc/design_notes.rst`.

## Status and results

The transistor lane does not close yet. Every block of the data path exists as a transistor
subcircuit in `circuits/`, but the operating point of the whole lane does not converge with the
present samplers, and the c2c converter does not yet work at the cold corner. Every open row is
listed, with its reason, in `signoff/pending`.

| Figure | Limit | Value | From | Run |
|---|---|---|---|---|
| Channel loss at 5 GHz | 14.0 to 14.6 dB | 14.31 dB (every corner) | channel model | `blocks` bench, `channel_ac` |
| CTLE boost at 5 GHz, top code | at least 6 dB, extracted, slow corners | 10.8 dB ss_hot, 11.7 dB ss_cold | schematic | `ctle_ac` deck |
| Launch swing into 50 ohm per side | 795 to 805 mVppd | 800.0 mVppd | bench transmitter | `tests/test_tx.py`, matched load |
| PRBS-7 bit errors, transistor lane | 0 at every corner | not measured | | lane does not close |
| Eye height, conditioned | at least 50 mVppd, extracted, slow corners | not measured | | no layout, lane does not close |
| Residual latch offset after trim | at most 8 mV | not measured | | no trim bench |
| Energy | at most 25 pJ/bit at tt | not measured | | lane does not close |
| Cold training, warm wake | 40 us, 4 us | not measured | | no model or logic |

The table's schematic figures come from the block decks run at each corner during design
(`python3 -m wasatch.deck benches/decks/NAME.sp --corner CORNER`). Figures printed by
`signoff run` in CI supersede them. The boost row is judged on the extracted lane, which does not
exist yet, so it stays open even though the schematic figure is above its limit.

## Running it

`signoff` is a tool this project needs (it is installed on the design machines). It judges every
row of the specification, and only its last line, `SIGNOFF PASS`, means signed off. While rows
stand in `signoff/pending` it ends with `SIGNOFF OPEN`.

Set-up and the lane at tt:

    make lane

The tests (the command CI runs):

    make test

`make lane` runs the bench `lane` at the typical corner through `signoff sim`. `make signoff`
runs every bench at every corner, as CI does. Each simulation runs in its own folder under
`build/` with one ngspice thread.

| Folder | Contents |
|---|---|
| `circuits/` | one hand-written SPICE subcircuit a block, and the levels above (`rx_phase`, `rx_slice`) |
| `channel/` | the backplane generator and the netlist it writes |
| `benches/decks/` | plain ngspice block decks |
| `wasatch/` | bench script, measurements, transmitter, PRBS, channel runs |
| `tests/` | pytest tests; `tests/cases/` holds the behavioural slice used to test the lane bench |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | datasheet, design review, design notes and plots |

## Bench times

No CI run has recorded bench times yet. A transistor lane costs about 50 CPU seconds per
nanosecond simulated at tt on this machine (a 0.3 ns run took 15.8 s), so the planned 40 ns lane
run would take about 35 minutes.
