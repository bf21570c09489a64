Logic
-----

The slice logic trims every sampler, adapts dLev and alpha, checks PRBS-7 and holds the codes
that drive the slice's DACs. It is synthesisable SystemVerilog in `rtl/`, with `wasatch_logic` as
its top. The logic runs on clk78, which a divider register makes from clk312 (78.125 MHz, 12.8 ns).
Only the 1:4 capture runs on clk312. The capture stacks four 32-bit words, oldest first, into one
128-bit word in time order, together with their eight error bits, and hands it to the clk78 domain
once a logic cycle. One logic cycle is therefore one 128-bit word, and every count in this section
is in those words.

Every code is held as a signed two's-complement number and is converted to offset binary (the top
bit inverted) only at the DAC pins. Every code saturates at its rail: ±63 for the speculative
thresholds, ±31 for the trims and ±255 for the error thresholds.

Ports
~~~~~

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - clk312
     - in
     - word clock; dout and err are read on its rising edge
   * - rst_n
     - in
     - reset, asserted asynchronously (low) and released synchronously inside the logic
   * - dout[31:0], err[1:0]
     - in
     - slice word and error bits, in the slice's bit order
   * - sleep_req
     - in
     - sleep request from management, a level, synchronised inside
   * - reg_addr[7:0], reg_wdata[15:0], reg_write
     - in
     - register bus on clk78; reg_write is a one-cycle strobe
   * - reg_rdata[15:0]
     - out
     - combinational read of reg_addr
   * - clk78
     - out
     - logic clock, for the bus
   * - sleep
     - out
     - cuts every CML tail of the slice
   * - boost[2:0]
     - out
     - CTLE boost code
   * - ev\_/od\_ thp_ob[6:0], thm_ob[6:0]
     - out
     - speculative thresholds, offset binary
   * - ev\_/od\_ trp_ob[5:0], trm_ob[5:0], etr_ob[5:0]
     - out
     - sampler trims, offset binary
   * - ev\_/od\_ eth_ob[8:0]
     - out
     - error-sampler threshold, offset binary
   * - trained, failed, cause[3:0]
     - out
     - bring-up result and failure cause
   * - trim_valid, loop_valid, prbs_lock, data_present
     - out
     - status flags

clk78 is the divider register's output, so it lags clk312 by that register and its clock buffer.
The capture changes its 128-bit word on the clk312 edge where clk78 falls, which leaves two clk312
cycles of setup and hold at the clk78 rising edge. Reset holds the divider, so clk78 stands still
while rst_n is low and starts a few clk312 cycles after the release.

Bring-up
~~~~~~~~

After reset the sequencer waits for the bias to settle, waits for an idle line, trims the six
samplers, waits for data, runs the dLev and alpha loops and checks PRBS-7. You only need to
release reset with the far end idle and let it start sending afterwards. When `trained` is
asserted, the slice delivers error-free PRBS-7 and the loops keep running at the fine step.

.. list-table::
   :header-rows: 1

   * - Code
     - State
     - What it does
     - Leaves when
     - Time-out
   * - 0
     - RESET
     - clears the valid flags
     - at once
     -
   * - 1
     - SETTLE
     - waits SETTLE_CYCLES for the bias
     - count done
     -
   * - 2
     - WAIT_IDLE
     - both error samplers at DET
     - one detect window shows no data
     - IDLE_TIMEOUT
   * - 3
     - TRIM
     - four trim slots
     - all slots pass
     - by SLOT_REPEATS
   * - 4
     - WAIT_DATA
     - both error samplers at DET
     - one detect window shows data
     - DATA_TIMEOUT
   * - 5
     - ADAPT
     - dLev and alpha loops, from the coarse to the fine step
     - the fine updates are done and every level has settled
     - ADAPT_TIMEOUT
   * - 6
     - PRBS_CHECK
     - loops at the fine step, PRBS-7 checker running
     - lock and PRBS_WORDS error-free words in a row
     - PRBS_TIMEOUT
   * - 7
     - LOCKED
     - trained, loops at the fine step
     -
     -
   * - 8
     - SCAN
     - margin scan, loops frozen
     - the scan ends
     -
   * - 9
     - SLEEP
     - slice asleep, codes kept
     - sleep_req falls
     -
   * - 10
     - MANUAL
     - sequencer stopped, codes writable
     - manual is cleared
     -
   * - 11
     - FAILED
     - holds the codes at the failure
     - restart, manual, sleep or reset
     -

Every time-out counts logic cycles from the entry to its state. At the defaults a cold bring-up
spends 0.4 µs settling, 0.26 µs on the idle window, 5.6 µs trimming, 0.26 µs on the data window and
0.26 µs on the PRBS check. The loops take the rest, which depends on how far the levels start from
their targets. On the typical corner's parameter file, with the far end idle for the first 8 µs,
the model trains 23.6 µs after the release of reset, of which about 15 µs are loops (cold case of
the logic bench, commit bf0e344). The specification allows 40 µs.

Data-present detect
~~~~~~~~~~~~~~~~~~~

An error sampler decides 1 on an idle line only while its threshold lies inside the untrimmed
offset range, so a threshold at or above DET (default 48 codes, about 96 mV, above the error
samplers' untrimmed offsets that occur) sees ones only from data. Data is present when the error samplers decide 1 at least DETECT_COUNT times in a window of
DETECT_WINDOW words. A phase's error bits count only while its threshold has been at or above DET
for LATENCY words, which covers the waits at DET, the other phase during a trim slot and both
phases at their dLev levels while the loops run. The detect gates every loop update and the PRBS
check.

Trim
~~~~

Trim runs with the far end idle, in four slots. In each slot the other phase's speculative pair is
parked at full scale, so that its decisions force this phase's mux select and the sampler under
trim is the only one seen at this phase's output.

.. list-table::
   :header-rows: 1

   * - Slot
     - Sampler searched (index)
     - Other phase parked at
     - Error sampler searched (index)
   * - 0
     - even + (0)
     - -63, odd decides 1
     - even (2)
   * - 1
     - even - (1)
     - +63, odd decides 0
     -
   * - 2
     - odd + (3)
     - -63, even decides 1
     - odd (5)
   * - 3
     - odd - (4)
     - +63, even decides 0
     -

The sampler under search has threshold code 0. A binary search over the trim code takes six steps
toward 50 % ones and ends on the lowest code that gives at most 50 %. One step skips LATENCY words
and then counts DATA_STEP_WORDS words (64 decisions a word) for a speculative sampler or
ERROR_STEP_WORDS words (4 decisions a word) for an error sampler. Two more steps then measure the
result -2 and +2 codes. The fraction of ones must be above 50 % at -2 and below 50 % at +2. If
not, the sequencer stops with TRIM_RANGE when the result is at -31 or +31 and with TRIM_STUCK
otherwise, and the failure register holds the sampler index.

The error sampler that is not under search watches at DET. After the searches of a slot the logic
waits for one more detect window. If data was seen at any time in the slot, the slot is repeated,
and a slot repeated more than SLOT_REPEATS times stops with SLOT_REPEAT. A passing trim sets
`trim_valid`.

dLev and alpha loops
~~~~~~~~~~~~~~~~~~~~

The loops update only on the bit pairs (previous, current) = (1,1) and (0,1), and they run in blocks
of LATENCY words plus the stage's block length. In one block each phase's error sampler sits at that
phase's dLev(1,1), and in the next at its dLev(0,1). The first LATENCY words of a block are skipped
while the new threshold reaches the slice's output. For each counted error bit whose pair matches
the block's target, the error bit votes up when it is 1 and down when it is 0, and at the end of the
block the target level moves one step in the direction of the vote (sign-sign). A block counts as an
update only when data was present throughout it.

The levels start at START_LEVEL when a trim begins, and the step comes down in three stages:

1. Blocks of BLOCK_WORDS words at COARSE_STEP carry the levels from the start. The coarse step
   ends once each of the four levels has turned, that is, moved against its previous coarse move,
   which it does after it has crossed its target. It ends after COARSE_UPDATES blocks at the
   latest.
2. The step halves after every GEAR_UPDATES blocks while it stays above FINE_STEP, so at the
   defaults it runs 8, 4, 2 and then 1.
3. FINE_UPDATES blocks run at FINE_STEP, and a block whose net vote is no larger than DEAD_ZONE
   leaves its level where it is.

At the end of the fine stage each level is judged on its own fine updates. A level that held or
turned back at any of them has settled. A level that moved the same way at every one of at least
two fine updates is still on its way to a target it has not reached, so the sequencer stops with
UNSETTLED and that level's code index. At the defaults each level gets six fine updates. The warm
loops give each level one fine update at the default WARM_UPDATES, which the rule does not judge.

A level whose target lies beyond the DAC's range never turns. It climbs to its rail and stays
there, and CODE_RAIL stops the sequencer after RAIL_UPDATES blocks. With the defaults a level
reaches +255 from START_LEVEL after 48 blocks and -255 after 80, so the 96 coarse blocks, the gears
and the fine stage leave room for the RAIL_UPDATES count in every case.

From the first halving on, a block counts FINE_BLOCK_WORDS words. A sign-sign loop settles where
half of the class's samples lie above the threshold, close to the median of the class's levels
over the PRBS-7 period. Near it only a few percent of the votes pull toward the target, so a short
block votes almost at random. A block of 32 words gives each phase 128 error samples, and because
32 and 127 have no common factor they fall on every bit of the period once. Each block therefore
votes on every level of its class, and the sign depends only on the noise on the few levels near
the threshold. The 128th sample repeats one bit, and the dead zone of one vote keeps that repeat
from moving a settled level.

Alpha is half the level difference, averaged over the two phases and rounded:

``alpha = (dLev11_even - dLev01_even + dLev11_odd - dLev01_odd + 2) >> 2``

Both phases get thp = +alpha and thm = -alpha, and the error samplers rest at dLev(1,1) whenever
the loops are frozen. A loop code that sits at its rail for RAIL_UPDATES updates in a row stops the
sequencer with CODE_RAIL and the code index below.

.. list-table::
   :header-rows: 1

   * - Code index
     - Code
   * - 0
     - even dLev(1,1)
   * - 1
     - even dLev(0,1)
   * - 2
     - odd dLev(1,1)
   * - 3
     - odd dLev(0,1)
   * - 4
     - alpha

When the updates are done, `loop_valid` is set and the PRBS check starts.

PRBS-7 checker
~~~~~~~~~~~~~~

The checker locks on x^7 + x^6 + 1 by itself. It locks on the first nonzero word whose bits all
follow the recurrence from the word before, and from then on it compares the word with its own
sequence, so that one wrong bit counts as exactly one error. A word with more than 32 errors drops
the lock, and an inverted stream never locks. The error count saturates at 65535. The checker
counts only while data is present, and it is unlocked outside PRBS_CHECK, LOCKED, SCAN and MANUAL.
The count is cleared on entry to PRBS_CHECK and by CONTROL bit 2.

Sleep and wake
~~~~~~~~~~~~~~

A sleep request is accepted in every state. A running margin scan is aborted and the error
thresholds return to dLev(1,1) before `sleep` is asserted one logic cycle later. When sleep_req
falls, `sleep` falls and the logic waits SETTLE_CYCLES (default 32 cycles, 410 ns) before it reads
the slice again. Sleep leaves the trims and levels in place.

A sleep during the trim slots, or before trim has finished, clears `trim_valid` and `loop_valid`,
and wake restarts cold bring-up at WAIT_IDLE. A sleep after trim clears only `loop_valid`, and
wake resumes at WAIT_DATA with the kept codes, because a sending far end never gives the idle line
that a new trim needs. If the loops had finished before the sleep, the warm loops run WARM_UPDATES
blocks at the fine step. If they had not, the full schedule runs again from the kept levels. At
the defaults a warm wake takes about 1.9 µs from the fall of sleep_req to `trained`: 0.4 µs of
settling, 0.26 µs for the data window, 0.92 µs of loops and 0.26 µs of PRBS check. The
specification allows 4 µs.

While the far end stays idle after a wake, the logic waits at WAIT_DATA and the levels do not move,
because every loop update needs data present.

Margin scan
~~~~~~~~~~~

The margin scan sets one phase's error threshold to a level while the data path keeps receiving,
and counts how many of the phase's bits decided 1 were also above that level. The logic measures
one level, called a point, at a time in a single pair of counters, and software steps the level
from point to point. The fraction of ones falls from 1 to 0 as the level crosses the 1 bits, so
the points trace the upper half of the eye at the error sampler.

A point starts only from LOCKED. The sequencer then enters SCAN and freezes both loops, the
scanned phase's error threshold moves to SCAN_LEVEL and the other phase's stays at its dLev(1,1).
The logic skips LATENCY words while the new threshold reaches the slice's output, then counts
SCAN_WORDS words, four error bits of the phase a word, only while data is present. When the count
is done, both thresholds return to dLev(1,1), scan_done is set and the sequencer returns to
LOCKED, where the loops run again. SCAN_PHASE and SCAN_LEVEL are taken when the point starts, so a
write during a point acts on the next one. At the defaults a point takes 68 cycles (0.87 µs).

To run a scan:

1. Wait for `trained` (state LOCKED).
2. Write SCAN_PHASE and SCAN_WORDS.
3. Write the point's level to SCAN_LEVEL, and write 1 to CONTROL bit 3.
4. Poll STATUS until scan_busy is clear.
5. If scan_done is set, read SCAN_ONES (bits decided 1 above the level) and SCAN_COUNT (bits
   decided 1). Go back to step 3 for the next level.

STATUS shows scan_busy from the first read after the write to CONTROL, and the last point's
scan_done is hidden from then on. A point requested in any state but LOCKED is refused, and it
clears scan_done, scan_aborted and both counts, so STATUS then shows scan_busy, scan_done and
scan_aborted all clear. A sleep request, a restart or manual mode during a point aborts it: the
thresholds return to dLev(1,1), scan_aborted is set and scan_done stays clear. Both counts saturate
at 65535, which at four bits a word a long SCAN_WORDS can reach.

The loops stay frozen while a point runs and restart their block when it ends, so the levels
move between points only when software waits longer than a loop block (LATENCY +
FINE_BLOCK_WORDS cycles, 36 at the defaults) before it starts the next point. A scan whose points
follow each other more closely leaves dLev and alpha exactly as they were.

Boost writes
~~~~~~~~~~~~

You can write BOOST in any state. The write freezes both loops for BOOST_SETTLE logic cycles while
the CTLE settles, and the loops then resume from their kept levels.

Manual mode
~~~~~~~~~~~

Setting CONTROL bit 0 stops the sequencer in MANUAL with the codes as they were. The twelve code
registers can then be written, and each write saturates at the code's rails. The PRBS-7 checker
keeps running. Clearing the bit clears both valid flags and starts cold bring-up at WAIT_IDLE.

Failure causes
~~~~~~~~~~~~~~

A failure stops the sequencer in FAILED with `failed` asserted. `cause` and the failure register
hold the cause until FAILED is left by a restart (CONTROL bit 1), manual mode, a sleep request or a
reset.

.. list-table::
   :header-rows: 1

   * - Code
     - Cause
     - Meaning
     - Index
   * - 0
     - NONE
     - no failure
     -
   * - 1
     - IDLE_TIMEOUT
     - the line never went idle for a window before IDLE_TIMEOUT
     -
   * - 2
     - TRIM_RANGE
     - a trim result at -31 or +31 failed its ±2 check
     - sampler
   * - 3
     - TRIM_STUCK
     - a trim result inside the range failed its ±2 check
     - sampler
   * - 4
     - SLOT_REPEAT
     - a slot saw data again after SLOT_REPEATS repeats
     - slot
   * - 5
     - DATA_TIMEOUT
     - no data before DATA_TIMEOUT
     -
   * - 6
     - ADAPT_TIMEOUT
     - the loop updates were not done before ADAPT_TIMEOUT
     -
   * - 7
     - CODE_RAIL
     - a loop code sat at its rail for RAIL_UPDATES updates
     - loop code
   * - 8
     - PRBS_TIMEOUT
     - no lock and error-free run before PRBS_TIMEOUT
     -
   * - 9
     - UNSETTLED
     - a level moved the same way at every fine update of the cold loops
     - loop code

Register map
~~~~~~~~~~~~

Signed registers read sign-extended to 16 bits. Unmapped addresses read 0. Writes to the code
registers are ignored unless CONTROL bit 0 (manual) is set. DETECT_WINDOW, DATA_STEP_WORDS,
ERROR_STEP_WORDS, BLOCK_WORDS, FINE_BLOCK_WORDS, FINE_UPDATES, WARM_UPDATES, RAIL_UPDATES and
SCAN_WORDS treat 0 as 1. COARSE_UPDATES = 0 skips the coarse step, and GEAR_UPDATES = 0 goes
straight from the coarse to the fine step.

.. list-table::
   :header-rows: 1

   * - Address
     - Name
     - Access
     - Reset
     - Contents
   * - 0x00
     - CONTROL
     - rw
     - 0
     - bit 0 manual. Writing 1 to bit 1 restarts cold bring-up, to bit 2 clears the PRBS count, to
       bit 3 starts a margin-scan point.
   * - 0x01
     - STATUS
     - r
     -
     - bit 0 trained, 1 failed, 2 trim_valid, 3 loop_valid, 4 prbs_lock, 5 data_present, 6 sleep,
       7 scan_busy, 8 scan_done, 9 scan_aborted, 10 manual
   * - 0x02
     - STATE
     - r
     - 0
     - state code
   * - 0x03
     - FAILURE
     - r
     - 0
     - bits 3:0 cause, bits 11:8 index
   * - 0x04
     - PRBS_ERRORS
     - r
     - 0
     - PRBS-7 error count, saturating
   * - 0x05
     - TRIM_SLOT
     - r
     - 0
     - bits 1:0 slot, bits 15:8 repeats of that slot
   * - 0x08
     - BOOST
     - rw
     - 7
     - CTLE boost code
   * - 0x10 to 0x15
     - EV_THP, EV_THM, EV_TRP, EV_TRM, EV_ETH, EV_ETR
     - rw in manual
     - 0
     - even phase codes, signed
   * - 0x18 to 0x1D
     - OD_THP, OD_THM, OD_TRP, OD_TRM, OD_ETH, OD_ETR
     - rw in manual
     - 0
     - odd phase codes, signed
   * - 0x20 to 0x23
     - EV_DLEV11, EV_DLEV01, OD_DLEV11, OD_DLEV01
     - r
     - 0
     - loop levels, signed
   * - 0x24
     - ALPHA
     - r
     - 0
     - alpha, signed
   * - 0x30
     - DET
     - rw
     - 48
     - detect level, signed
   * - 0x31
     - DETECT_COUNT
     - rw
     - 4
     - ones that show data in a window
   * - 0x32
     - DETECT_WINDOW
     - rw
     - 16
     - words in a detect window
   * - 0x33
     - LATENCY
     - rw
     - 4
     - words from a code change to the first word that shows it (4 bits)
   * - 0x34
     - DATA_STEP_WORDS
     - rw
     - 1
     - words a search step for a speculative sampler
   * - 0x35
     - ERROR_STEP_WORDS
     - rw
     - 16
     - words a search step for an error sampler
   * - 0x36
     - SLOT_REPEATS
     - rw
     - 4
     - repeats allowed for one trim slot
   * - 0x37
     - BLOCK_WORDS
     - rw
     - 8
     - counted words in a coarse loop block
   * - 0x38
     - COARSE_STEP
     - rw
     - 8
     - coarse loop step, codes
   * - 0x39
     - FINE_STEP
     - rw
     - 1
     - fine loop step, codes
   * - 0x3A
     - COARSE_UPDATES
     - rw
     - 96
     - most blocks at the coarse step
   * - 0x3B
     - FINE_UPDATES
     - rw
     - 12
     - blocks at the fine step
   * - 0x3C
     - WARM_UPDATES
     - rw
     - 2
     - blocks at the fine step after a warm wake
   * - 0x3D
     - RAIL_UPDATES
     - rw
     - 16
     - updates at a rail that fail with CODE_RAIL
   * - 0x3E
     - START_LEVEL
     - rw
     - 64
     - dLev start at trim, signed
   * - 0x3F
     - PRBS_WORDS
     - rw
     - 16
     - error-free words after lock
   * - 0x40
     - SETTLE_CYCLES
     - rw
     - 32
     - bias settling after reset or wake, cycles
   * - 0x41
     - BOOST_SETTLE
     - rw
     - 64
     - loop freeze after a boost write, cycles
   * - 0x42
     - IDLE_TIMEOUT
     - rw
     - 4096
     - cycles
   * - 0x43
     - DATA_TIMEOUT
     - rw
     - 8192
     - cycles
   * - 0x44
     - ADAPT_TIMEOUT
     - rw
     - 4096
     - cycles
   * - 0x45
     - PRBS_TIMEOUT
     - rw
     - 1024
     - cycles
   * - 0x46
     - GEAR_UPDATES
     - rw
     - 6
     - blocks at each step between the coarse and fine steps
   * - 0x47
     - FINE_BLOCK_WORDS
     - rw
     - 32
     - counted words in a loop block from the first halving of the step
   * - 0x48
     - DEAD_ZONE
     - rw
     - 1
     - largest net vote that leaves a level unchanged at the fine step
   * - 0x50
     - SCAN_PHASE
     - rw
     - 0
     - 0 even, 1 odd
   * - 0x51
     - SCAN_LEVEL
     - rw
     - 0
     - level of the next point, signed, saturating at ±255
   * - 0x52
     - SCAN_WORDS
     - rw
     - 64
     - words counted at a point
   * - 0x53
     - SCAN_ONES
     - r
     - 0
     - bits decided 1 above the level at the last point, saturating
   * - 0x54
     - SCAN_COUNT
     - r
     - 0
     - bits decided 1 at the last point, saturating

The time-outs must be longer than the schedules they guard. At the defaults ADAPT takes at most
2016 cycles (96 coarse blocks of 12 cycles, then 24 blocks of 36) and PRBS_CHECK about 20, so
raising the block lengths or the update counts can call for a longer ADAPT_TIMEOUT.

Verification
~~~~~~~~~~~~

`make -C rtl lint synth reset` runs Verilator lint on every file, synthesises the design in Yosys
(which must give no latch and no logic loop) and runs the Icarus reset test. The reset test holds
rst_n low from time zero, releases it and runs 1200 clk312 cycles while the read address walks the
whole map, and it fails on any output bit that is X or Z at a clk78 rising edge. `tests/test_rtl.py`
runs these targets and the unit benches in `rtl/tb/` for the capture bit order, the PRBS-7 checker
and the offset-binary pins, together with a bench of the loops that checks the end of the coarse
step, the dead zone, a level that runs into its rail and a level that never settles.

The closed-loop bench (`python3 -m wasatch.logic`) runs the logic around the slice model. Its
target for each level is the median of the class's levels over the PRBS-7 period, taken from the
parameter file's pulse at its own cursors. A level must lie within 2 codes of its target when
`trained` is asserted, and alpha within 2.5 codes of half the difference of the targets, because
alpha is rounded. The cold case also prints every trained code and the boost code, read through the
register bus, with each error threshold given as its dLev(1,1). A cold case that does not train
prints the failure cause and index instead.

The dfe case exercises the unrolled loop. It runs on two parameter files of its own in
`tests/cases/`, written by `tests/cases/make_dfe_pulses.py`, whose pulse at boost code 0 has an h0
of 300 mV and an h1 of +60 mV or -60 mV. After `trained` it reads the speculative codes at the DAC
pins of both phases, in the offset binary that the model decodes, and not the alpha register, so a
sign lost on the way to the pins is seen. Each thp must carry the sign of h1 and each thm the
opposite sign, within 2.5 codes of h1 / (2 g_th). Alpha is h1 / 2 and not h1 because the far end's
symbols are ±1/2, so a previous 1 adds h1 / 2 to the signal, which is also half the difference of
dLev(1,1) and dLev(0,1). The case then requires 4 µs of error-free PRBS-7. With h0 of 300 mV the
data decisions stay right even with alpha of the wrong sign, so the pin check is what catches such
a fault.
