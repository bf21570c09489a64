Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. They worked concrete
cases through it and reported only faults they could show. A second review of the plan added three
cases (S1 to S3). The first transistor lane was then reviewed by reading every netlist, bench and
document and by short runs (D1 to D13), and the amended plan was reviewed again (P1 to P5). The
corner lane was reviewed in the same way (C1 to C10), and then the sampler landing (E1 to E8). The table keeps each finding with its fix and
the run or test that covers it. "Not run yet" means that no run covers the finding today.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Every 2.5 and 1.25 GHz edge falls on a rising 5 GHz edge, where the odd decision and the
       even error bit are launched, so the slower stages capture one clock-to-q after their data
       changes and the odd lane can slip 2 UI.
     - blocking
     - Relaunch latches on the falling 5 GHz edge after the odd retimer and the even error
       flip-flop. Every demux12 output changes on its falling clock edge, the 1.25 GHz stage and the
       deserialisers run on the inverted 1.25 GHz clock, and the error path is a flip-flop on the
       rising 1.25 GHz edge. Clock buffers are one design, so their delays match.
     - The behavioural lane test checks the bit order and the error-bit position against the CTLE
       output (`tests/test_lane_behavioural.py`). The transistor lane's crossing margins are not
       run yet.
   * - R2
     - Trim cannot force the selects as scheduled and cannot detect an offset out of range.
     - blocking
     - Four trim slots with the other phase parked at full scale, and a 50 % crossing check with
       TRIM_RANGE and TRIM_STUCK causes.
     - The `logic` bench: cases `offsets`, `trim_range` and `trim_stuck`, and an assertion in every
       case that no speculative search runs unless the other phase is parked. The `trim` bench
       runs the same four slots on the schematic samplers of both phases with mismatch (20 samples
       at tt, outside CI since five of them stopped in the simulator) and prints the residual
       offsets; in its noise-free runs some 50 % checks fail, because the samplers' memory is wider
       than the check's window (open, listed).
   * - R3
     - The error sampler's 8-bit DAC cannot reach dLev(1,1), and the trim shared its code.
     - blocking
     - A separate 6-bit trim DAC in every sampler and a 9-bit threshold DAC (about +-510 mV) in
       the error samplers.
     - Built in the error sampler. The `blocks` bench's reach figure is not run yet, because the
       sampler's static deck does not yet converge.
   * - R4
     - vterm from the 1.2 V domain leaves the CTLE tails no headroom, and Vce limits were not
       planned.
     - blocking
     - vterm from vcc at about vcc - 0.5 V, on in sleep. Every npn13G2 within 1.6 V of Vce.
     - Block decks: vterm 1.85 to 2.02 V over the corners (`bias_dc`), CTLE tail margin 741 mV at
       ss_cold and no safe-operating-area warning at ff_cold awake or asleep (`ctle_ac`).
   * - R5
     - The eye was read at the bench clock edge, not at the samplers' decision instant, and the
       model comparison had unequal noise.
     - major
     - The bench places the 5 GHz phase from the front end's pulse response and the clock path
       delay, and the lane reads the eye at the decision instant.
     - The lane bench prints the latency, the best phase and the eye. The transistor lane is not
       closed yet, and the model is not built.
   * - R6
     - Emitter followers cannot give the clock and select common modes of the headroom budget.
     - major
     - Clocks AC coupled through cap_cmim onto a replica bias in the clock buffer. The select level
       shift is counted inside the DFE loop.
     - `cml_clkbuf` deck: clock common mode 1.43 V and latch tail margin 312 mV at ss_cold. The
       loop slack at ss_hot is not run yet.
   * - R7
     - The eye-height budget does not close with the planned cursors.
     - major
     - The boost code is chosen from the front end's pulse response so that the predicted
       conditioned eye is largest.
     - The `blocks` bench prints h0, h1, the other cursors and the predicted eye for every boost
       code.
   * - R8
     - The loops update on idle input, during a margin scan and after a boost write.
     - major
     - A data-present detect gates every update, and a scan or boost write freezes both loops.
     - The `logic` bench: cases `wake` (far end idle for 1 us during the sleep) and `scan` (a
       full-range scan while PRBS-7 runs, dLev restored, no PRBS error).
   * - R9
     - Faults and the trim bench were missing from the CPU budget.
     - minor
     - Circuit faults aim at `blocks` rows.
     - Not run yet: no fault and no trim bench exist.
   * - S1
     - The bit order of dout was undefined, and no bench passed the transistor lane's words to the
       logic unpermuted.
     - major
     - The bit order is one table in `wasatch/slice.py` (dout and error bits by UI position), used
       by the lane bench without any search over orders.
     - The behavioural lane test, and the `lane` bench at every corner, which replays the lane's
       raw dout and error pins through the RTL word capture and PRBS-7 checker (`replay_bits`,
       `replay_errors`, `replay_lock`). `tests/test_replay.py` shows that swapped pins, swapped
       phases and reversed lanes fail to lock.
   * - S2
     - Offset trim can run on live data, pass its own check and store wrong codes.
     - major
     - Trim starts only after the data-present detect shows idle, and each slot is checked again.
     - The `logic` bench: case `reset_sending` (reset while the far end sends, then data starting
       inside a trim slot, which is repeated).
   * - S3
     - Sleep during trim or a margin scan keeps temporary codes that wake does not repair.
     - major
     - A sleep request aborts a scan and restores dLev, and marks the codes invalid when cold
       training has not finished, so wake restarts cold bring-up.
     - The `logic` bench: cases `sleep_trim` and `sleep_scan`.
   * - D1
     - The whole lane has no DC operating point, so its transient never starts.
     - blocking
     - Planned: start with the slow nodes at their operating values and one state a latch. That
       start fails in this kit and simulator (design notes, "Lane start"). Built instead: the
       lane powers up from zero in one transient with its clocks running, the transmitter side
       of the channel at vterm and a 300 uA bench reference for 4.5 ns, and sends its first bit
       at 15 ns. The bias block drives nbias through a tenfold copy, so the line settles before
       the data (design notes, "Bias line too slow for the lane start"). No ideal element is added
       to the slice.
     - The `lane` bench at every corner prints the count of CML latches whose outputs stayed
       within 100 mV in the word before the first read and the current of each supply. The README
       names the runs.
   * - D2
     - Sampler decks converge only for some codes, through floating latch emitter nodes.
     - blocking
     - The D3 DACs have no NAND nodes, and the sampler deck starts with `uic` and reads each
       threshold from a slow input ramp, so it needs no operating point.
     - `sampler_static` in `blocks` and `lane` at every corner. Its zero count of safe-operating-area
       warnings is not printed apart from the bench's total.
   * - D3
     - The sign-magnitude DACs are 1,372 devices a slice and load the preamp outputs.
     - major
     - Offset-binary leaf blocks `thdac` (nine bits), `thdac7` (its seven low bits) and `trimdac`
       in sg13_lv, one cell and switch pair a bit, injected through sg13_hv cascode pairs. About
       900 devices fewer, and the lane at tt costs 32 CPU s a simulated ns instead of about 70.
     - `sampler_static` prints each sampler's volts a code and half-code offset at every corner
       (1.93 to 1.98 mV at tt). The preamp gain at DC and 5 GHz and the reach are not printed.
   * - D4
     - Speculative sampler sensitivity is unmeasured and failed with 8.6 mV at ss_hot.
     - major
     - Each sampler's memory of its last decision dominated: about 5 mV at the master latch's
       input, 7 to 11 mV at the sampler's input behind preamp gains of 0.71 and 0.46. A limiting
       gain stage (gain 5.8) now sits between each preamp and its master latch, after the DAC
       injection (design notes, "Sampler memory").
     - The `sampler_memory` deck in `blocks` at every corner ramps the input slowly up and down at
       5 GHz and prints each sampler's two switching points and half their distance, the
       overdrive past its centre after a run of the opposite decision (2.0 to 4.0 mV over the
       corners, nominal). The warm-up-pattern deck with the window around the static threshold is
       not built.
   * - D5
     - The CTLE and front-end decks load the CTLE 2.5 times too heavily.
     - major
     - The CTLE deck drives the CTLE through the real pad, termination and bias into both phases'
       samplers and 60 fF of wire, and measures the samplers' input capacitance (20 to 23 fF a
       side). The step runs carry that load. The boost capacitors are cut to 0.4 of their size,
       because the lighter load raised the boost by about 3 dB at every code (design notes).
     - `ctle_ac` and the step runs in `blocks` and `lane`. The model's eye at tt is within 0.4 %
       of the transistors' (18 % before).
   * - D6
     - The 312.5 MHz capture sits on the deserialiser's shift edge.
     - blocking
     - The `wordclk` block derives the word clock from the shift clock, and the bench ck312 only
       selects the word.
     - `cmos_wordclk` deck in the `blocks` bench: capture margin at least 311 ps (39 %) at every
       corner, 0 word errors. The lane at tt reads dout 0.47 of a word from its nearest change and
       carries 256 bits without error. The word latency is 110.8 UI at both tt and ff_cold. The
       slow corners do not run yet.
   * - D7
     - Sampler clock pairs run at about 0.46 V of forward Vbc.
     - major
     - Built instead: the limiting gain stage of D4 moves each master latch's data input from the
       preamp level to the ordinary CML level (vcc to vcc - 0.3 V) that the clock buffers' replica
       already assumes, so the clock pairs sit as in the retimers.
     - Row `clock_vbc` (0.3 V, project, open): the memory deck prints the largest forward Vbc of
       one phase's twelve clock pairs, with ideal clocks of 680 mVppd about vcc - 0.85 V. In the
       `.ci/run` of commit 276cee9 it read 0.44 V at tt, 0.38 V at ss_hot, 0.50 V at ss_cold and
       0.48 V at ff_cold. Copies of the deck at tt and ff_cold put the most in the master hold and
       slave track pairs, and 0.29 to 0.35 V in the slave hold pairs.
   * - D8
     - The c2c converters draw about 14 mW in sleep.
     - major
     - The followers' collectors sit at vcc and an sg13_hv switch in each emitter branch cuts them
       in sleep.
     - `cmos_c2c` deck at tt: 6 pA from vcc in sleep. The output still rests at 0.27 V in sleep,
       where the next inverters draw 144 uA from vdd (open).
   * - D9
     - Slow clock buffers are sized like the 5 GHz ones, and the 5 GHz input is terminated twice.
       The bias deck's nbias carried 100 tail units instead of the slice's 780.
     - minor
     - Each clock pin pair is terminated once in rx_slice, and the 2.5 GHz buffer is unit=12,
       sized for skew on its load. The 1.25 GHz buffer keeps unit=44 for the CMOS clock's c2c at
       ss_cold. The bias deck loads nbias with all 780
       tail units, and the wire loads between the CML blocks and on the c2c inputs are in
       rx_slice.
     - `cml_clocks` in `blocks` holds all four buffers on their slice loads and prints each one's
       current, delay, swing and rise and the skew against 15 ps. The 2.5 GHz buffer draws 2.9 mA
       and the 1.25 GHz one 7.5 mA against 2.5 mA each (open). The bias deck gives the wake
       settling (23 to 29 ns).
   * - D10
     - The lane's eye measurement can mislabel bits, wrap the clock delay and skip the odd phase.
     - blocking
     - Each phase is read at its own slice clock edges, the first after each bench edge, and each
       instant decides the bit whose centre is nearest. The clock is placed from the clock
       buffer's own deck.
     - `tests/test_measure.py`: delays of 0.3 and 1.3 UI read as they are, both edges, and eyes
       read at even, odd and shifted instants. The lane at tt reads a clock path of 16.0 ps on
       both phases and conditioned eyes of 413 (even) and 446 mVppd (odd) at the decision instant.
   * - D11
     - Block and launch figures come from hand runs or decks with ideal stand-ins.
     - major
     - The `blocks` bench now runs the clock buffer and word clock decks, and the lane prints the
       launch swing at the loaded channel input beside the 50 ohm figure.
     - Partly: eight of the block decks are still run by no bench.
   * - D12
     - Repeated sweeps, a 1 ps step, stalls at ss_cold and no time-out per run.
     - major
     - The lane bench leaves out the word clock and clock tree decks, whose figures it does not
       use, and the step runs use a 2 ps step limit. Every lane run has a time-out from its recorded
       CPU rate and a watchdog on simulated time (`wasatch/spice.py`), and prints its CPU seconds a
       simulated ns.
     - `tests/test_watchdog.py`, and the README's table of bench times. The lane still runs the
       eight-code step sweep, about 100 s at tt. The `trim` bench drives ngspice in pipe mode and
       guards each command with a fixed 900 s time-out, not one from a recorded rate.
   * - D13
     - The lane deck leaves the slice's vdd unconnected.
     - blocking
     - The lane deck joins the slice's supply ports to `vcc_slice` and `vdd_slice`, and the lane
       fails when a supply draws less than its floor (40 mA from vcc, 2 mA from vdd).
     - `tests/test_lane_deck.py` checks the instance's supply nets. The lane at tt draws 51.3 mA
       from vcc and 5.0 mA from vdd.
   * - P1 to P5
     - Cascode gate headroom, preamp tails, DAC gain transfer, run time-outs and sleep after trim.
     - blocking to major
     - P1: the bias block makes vcas from vcc with a replica cascode at the samplers' full-scale
       density. P2: every preamp runs 500 uA a side with 1 kohm of degeneration, linear within 3 %
       to 400 mV, instead of the planned 0.8 mA. P3: all six preamps are one design and the
       speculative DACs are the error DAC's seven low bits. P4: time-outs from recorded rates and
       a watchdog. P5: separate valid flags for the trims and the loops.
     - P1: `sampler_static` prints vcas and the DAC nodes at codes 50 and 150 at every corner,
       asleep not. P2: not measured (no reach figure). P3: `sampler_static` prints each sampler's
       volts a code, and the `logic` case `error_curve`. P4: `tests/test_watchdog.py`. P5: the
       `logic` case `sleep_sending`.
   * - C1
     - At the boost code the slice runs (7), the CTLE alone equalises the channel and h1 is -17 to
       +3 mV, so the unrolled loop carries nothing and a broken DFE passes every row.
     - blocking
     - Both phases and their cross-wired selects are one level, `rx_dfe`, which `rx_slice` and the
       `dfe` bench share. That bench drives it through 50 ohm with a two-tap PRBS-7 pattern whose
       post tap (90 mV) is larger than its main tap (60 mV), thresholds at +-90 mV from the DAC
       codes. The logic has a closed-loop case on pulses with h1 of +60 and -60 mV that checks the
       speculative codes at the DAC pins. `blocks` prints the predicted eye with and without the DFE
       for every boost code. The slice still runs at code 7, the code of the largest eye.
     - Rows `dfe_errors` (one PRBS-7 period, 127 decisions, on which zero and swapped thresholds
       must err on the same bits) and `dfe_loop_slack` at every corner, and the faults
       `dfe_select_swap` (36 wrong decisions at tt, `dfe` bench outside CI) and `alpha_sign` (16
       failed checks in the `logic` bench).
   * - C2
     - Eye height and width were read with a threshold free at every phase.
     - major
     - Each conditioned class is judged at its own sampler's threshold (code times the measured
       volts a code plus its offset, the trim at half a code). The height is twice the worse class
       margin, the width the span of phases where every margin stays positive, and the model's eye
       for `model_agreement` is read the same way.
     - `tests/test_measure.py` and `tests/test_lane_checks.py`: an h1 where a free and a fixed
       threshold differ, in both orders, and swapped threshold signs.
   * - C3
     - Error-bit mismatches, undecided latches and the RTL replay gated nothing, and a latch stuck
       at one level passed.
     - major
     - The lane counts latches undecided at the first read or never turning over the data words,
       replay faults, and err pins that are stuck where the CTLE output toggles them or disagree
       with it past each phase's dLev, offset, memory and one code. Each count has its row.
     - Rows `lane_latches`, `lane_replay` and `error_path`. Tests with a stuck, an inverted and a
       healthy err pin, a stuck latch and a replay that cannot lock. An err pin whose checked bits
       all fall on one side of dLev in the eight compared words cannot be told from a stuck one, and
       the lane prints how many such pins it saw.
   * - C4
     - Training ended on an update count, a bring-up with failed checks still gave its time, and
       CODE_RAIL could never fire.
     - major
     - The coarse step ends on convergence, a level that moved the same way at every fine update
       ends the bring-up with UNSETTLED, a level past the DAC's range reaches its rail, and a case
       with a failed check gives its time-out (320 us) as its time, so its row fails. `blocks`
       prints the reach of dLev(1,1). The sampler deck's reference now ramps with vcc, and dead or
       drifting DAC lines are rows (`dac_lines`, `dac_drift`) instead of stops of the bench, so a
       weak DAC copy reaches the training.
     - The fault `dac_unit_quarter` (every threshold unit at a quarter of its current), run outside
       CI: `blocks` ran through at all four corners, and the cold case stopped with CODE_RAIL at tt
       and with TRIM_STUCK at ss_cold, so `cold_training` fails. Row `dlev_reach` (56 % at tt). Loop
       and sequencer benches in `tests/test_rtl.py`.
   * - C5
     - Most of each sampler's memory is the slave input pair kicking the master through Cbc.
     - major
     - Cross-coupled dummy junctions neutralise each flip-flop's slave input pair, with the
       limiting gain stages kept at 500 uA (commit aae010d). The gain stage has not been weighed
       against the neutralised flip-flop, and the preamp gain is still below one. The memory is
       measured beside every lane (design notes, "Sampler memory at its cause").
     - Row `sampler_memory` (1 mV, open): 0.82 to 1.02 mV for the speculative samplers and 1.02 to
       1.22 mV for the error sampler over the corners in the `.ci/run` of commit aae010d, against
       2.2 to 4.0 mV before.
   * - C6, C7
     - The trim bench is not the logic's search in time, count or noise, and the error samplers'
       trim range is about 2.7 sigma of their estimated offset.
     - major
     - The trim bench is split: slow clocked ramps on both phases' samplers with 1 mV rms of
       noise give each switching point, the logic's `trim_search` runs in Verilator on them with
       the logic's step counts and the same noise, and a last ramp reads each residual (design
       notes, "Trim bench split"). It costs about 230 CPU s a sample, so it runs outside CI
       (`make trim`). The trim range is not widened yet.
     - `make trim` on commit aebc15f (20 samples at tt, schematic): code-0 offsets of 12.0 mV
       (speculative) and 15.6 mV (error) standard deviation, so the range is 2.6 and 2.0 sigma;
       16 samples left 0.5 to 4.5 mV, two had an error sampler past the range (at least 10 mV) and
       two stopped in the simulator. `latch_offset` stays open.
   * - C8
     - The lane's data phase cost 49 to 65 CPU s/ns, so CI had no room for the trim, the extracted
       pair and the flow.
     - major
     - The bench transmitter has smooth edges with no breakpoint and the bench clocks are odd
       harmonics behind 50 ohm, data starts at 12 ns and the first word is read within 2 UI of the
       settled start. `blocks` keeps only what a row or the model reads, runs its decks two at a time
       and starts its step decks from a settled channel (3 to 4 minutes a corner outside CI), and the
       clock tree and word clock decks are a bench of their own (`checks`). The `dfe` bench compares
       one PRBS-7 period at `trtol=1`. The lane runs at the default reltol with `trtol=1`: the
       stall at the default was a NaN in one Newton iteration, not the c2c follower that ngspice
       named. An 8 ps step limit with `rshunt=1e12` took some 16 % of its Newton iterations away.
       The CTLE AC deck sweeps its end codes only, each Verilator testbench is built once a run,
       and the select-swap fault is judged at ss_hot alone. Time-outs and stall windows count
       ngspice's own CPU seconds.
     - The README's table of bench times and CPU rates from the `.ci/run` of commit 36d08b7: 41.9
       minutes and 173 CPU minutes of CI (open: 28.8 to 43.5 CPU s/ns in the lane's data phase
       against 25).
   * - C9
     - The c2c could not sleep and lost its gain at ss_hot_fast_passives, which also stopped the
       word clock.
     - major
     - The first inverter is cut and its output pulled up in sleep, and the inverter and its
       feedback resistor are doubled. The 1.25 GHz buffer went from unit 44 to 24. The deserialiser
       deck now clocks through the word clock, and a data buffer in `deser4` restores its hold time
       at ss_hot. The DAC bias lines are in the wake time, and vterm is measured on its real load.
     - `cmos_c2c`, `cmos_wordclk`, `cmos_deser4` and `dac_wake` at the locked and crossed corners
       (`make crossed`), rows `clock_skew`, `word_capture_margin` and `word_errors` in the `checks`
       bench, and the `blocks` bench's vterm and DAC-wake checks. The 1.25 GHz buffer's 2.5 mA
       budget is not met (open).
   * - C10
     - The margin scan's result store was 2,048 of the logic's 3,347 flops.
     - minor
     - The scan measures one point at a time with one pair of counters, which software starts and
       reads through the register block. The logic has 1,269 flops.
     - The `logic` cases `scan` and `sleep_scan`, and the scan benches in `tests/test_rtl.py`. The
       flow has not run yet.
   * - E1
     - The kit draws one HBT area factor per instance whatever its Nx, and the samplers' offsets at
       code 0 spread with 12 and 16 to 18 mV sigma, wider than a +-31 mV trim.
     - blocking
     - Trim units of about 2 mV (speculative, +-62 mV) and 3 mV (error, +-93 mV) from the trim bias
       copies, with the trim DAC's switches rebuilt for equal tails. The preamp tails at twice their
       length, as two devices in series, moved every threshold by about 105 mV with the previous
       bit and were taken out again (design notes). The past-range testbench case is at 80 mV on a
       speculative sampler and the data-present detect at 48 codes.
     - The `trim` bench in CI, 20 samples at tt: `latch_offset` 3.0 to 6.0 mV, no trim failure; the
       spread rows met for the error and + samplers and missed for the - samplers (15.7 and 14.0 mV
       against 13.77, open) in `signoff sim trim` on commit 639bb5e and the `.ci/run` of commit
       c618ccd. The `logic` case `trim_range`.
   * - E2
     - The preamp gain is held below one by the load drop and the CTLE output level.
     - major
     - No gain change. The preamp pairs' forward Vbc at +-400 mV at ff_cold is 0.21 V
       (speculative) and 0.23 V (error) with the wider trims' standing current.
     - The DAC transfer deck prints each preamp's gain (0.43 to 0.45 for the error samplers). The
       forward Vbc was read in a deck outside CI.
   * - E3
     - The error samplers decide a bit after a full-swing 0 as if their threshold sat 20 to 40 mV
       higher, and no deck drives a sampler from a full-swing bit.
     - major
     - The history deck in `blocks` drives all six samplers through `rx_dfe` with a full-swing
       previous bit of each sign before each test bit, and `error_path` judges each error bit at
       the threshold after its previous bit. The faster limiting stage was tried once, but with the
       stacked tails in, so the trial says nothing of the stage.
     - Row `sampler_history` (5 mV, open): 6.25 mV at tt and 8.75 mV at ss_hot, 1.25 and 3.75 mV at
       the cold corners. Row `error_path` (open) at every corner.
   * - E4
     - No figure checks a DAC's bit order as the slice wires it.
     - major
     - A `uic` transient through `rx_dfe` steps every carry of the 12 DACs and reads each
       sampler's threshold, and the `dfe` and `lane` thresholds come from its measured bit weights.
       It found the threshold DACs short at their carries, and their switches were rebuilt.
     - Rows `dac_dnl` and `dac_monotonic` (0.09 to 0.35 LSB, all monotonic), and the fault that
       crosses thp4 and thp5 in `rx_phase` (32 LSB) on row `dac_dnl_tt`.
   * - E5
     - The model is compared with the transistors only through the same pulse response.
     - major
     - The model takes each sampler's threshold gain, trim gain and offset from the DAC transfer
       deck and its moves after a 1 and a 0 from the history deck. The lane runs the model on its
       own bits at its measured latency and compares data and error bits with its pins.
     - Row `model_sampling` (open): every data bit agrees, 3 to 6 of 16 error bits do not, the same
       bits that `error_path` finds.
   * - E6
     - The trim configuration is outside CI, and its deck drives ideal sources into lightly loaded
       samplers.
     - major
     - The `trim` bench and its rows are in the slice's configuration. Its deck clocks both phases
       through the slice's clock buffers from a 50 ohm source, drives the input behind 150 ohm a
       side and loads each output with its next stage, at reltol 5e-4.
     - The `.ci/run`s of commits c618ccd and e2c4bcc. A sample costs 145 to 190 CPU s, above the
       120 CPU s target, and the whole CI 185 and 224 CPU minutes, above its 180 (open).
   * - E7
     - The flow's rows stand pending as not built while the stock flow is on the machine.
     - minor
     - Not done yet: the flow is its own piece of work.
     - Not run yet.
   * - E8
     - The memory deck ramps only +-12 mV, and `clock_vbc` used ideal clocks.
     - minor
     - The history deck replaces the memory deck as the samplers' memory figure, and it is clocked
       from `clkbuf_cml` on the slice load, so `clock_vbc` reads the real clock level. The clock
       bias now sits at the replica emitter, without the 0.2 V lift.
     - Row `clock_vbc` (0.3 V, open): 0.21 to 0.34 V over the corners, over at ss_cold and by
       0.2 mV at ss_hot.
