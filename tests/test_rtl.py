"""Slice logic tests"""

import pathlib
import re
import shutil
import subprocess

import numpy as np
import pytest

from wasatch import prbs
from wasatch import slice as rx

ROOT = pathlib.Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl"
BENCHES = RTL / "tb"

# Icarus notes every always_comb with a constant part-select; the sensitivity it falls back to is
# the intended one.
ICARUS_NOTE = "constant selects in always_"


def need(tool):
    if shutil.which(tool) is None:
        pytest.fail(f"missing tool: {tool}")


def simulate(folder, top, sources, plusargs=()):
    need("iverilog")
    need("vvp")
    image = folder / f"{top}.vvp"
    compiled = subprocess.run(
        ["iverilog", "-g2012", "-o", str(image), "-s", top, *map(str, sources)],
        capture_output=True, text=True)
    notes = [line for line in compiled.stderr.splitlines() if ICARUS_NOTE not in line]
    assert compiled.returncode == 0, "\n".join(notes)
    result = subprocess.run(["vvp", "-n", str(image), *plusargs], capture_output=True, text=True)
    return result


def run_bench(folder, top, sources, plusargs=()):
    result = simulate(folder, top, sources, plusargs)
    assert result.returncode == 0, result.stdout + result.stderr
    assert f"{top} done" in result.stdout
    return result.stdout.splitlines()


def test_make_lint_synth_reset(tmp_path):
    for tool in ("make", "verilator", "yosys", "iverilog", "vvp"):
        need(tool)
    print("make -C rtl lint synth reset")
    result = subprocess.run(["make", "-C", str(RTL), f"BUILD={tmp_path}", "lint", "synth", "reset"],
                            capture_output=True, text=True)
    print(result.stdout[-2000:])
    assert result.returncode == 0, result.stdout[-4000:] + result.stderr[-4000:]
    lines = result.stdout.splitlines()
    assert lines.count("reset_unknown_outputs = 0") == 1
    assert any(re.fullmatch(r"wasatch_logic cells: [1-9]\d*", line) for line in lines)
    linted = {line.split()[1] for line in lines if line.startswith("lint ")}
    assert linted == {path.stem for path in RTL.glob("*.sv")}


# capture

def frame_vector(pattern, error_bits):
    """dout words and err bits of one 128-bit frame, placed by the slice's own table."""
    value = 0
    for word in range(4):
        for bit in range(32):
            if (pattern >> (32 * word + rx.dout_index(bit))) & 1:
                value |= 1 << (32 * word + bit)
        for phase in range(2):
            if (error_bits >> (2 * word + phase)) & 1:
                value |= 1 << (128 + 2 * word + phase)
    return value


def capture_frames():
    rng = np.random.default_rng(20261219)
    frames = [(1 << position, 0) for position in range(128)]
    frames += [(0, 1 << position) for position in range(8)]
    frames += [((1 << 128) - 1, 0xFF), ((1 << 128) - 1, 0x00)]
    for _ in range(8):
        pattern = int.from_bytes(rng.integers(0, 256, 16, dtype=np.uint8).tobytes(), "little")
        frames.append((pattern, int(rng.integers(0, 256))))
    return frames


def test_capture_puts_every_bit_in_time_order(tmp_path):
    frames = capture_frames()
    print(f"capture: {len(frames)} frames, a walking one over 128 data and 8 error places")
    vectors = tmp_path / "capture.hex"
    vectors.write_text("".join(f"{frame_vector(*frame):034x}\n" for frame in frames))
    lines = run_bench(tmp_path, "capture_tb", [RTL / "clock_divider.sv", RTL / "word_capture.sv",
                                               BENCHES / "capture_tb.sv"],
                      [f"+vectors={vectors}", f"+frames={len(frames)}"])
    captured = [(int(errors, 16), int(bits, 16)) for _, errors, bits in
                (line.split() for line in lines if line.startswith("captured "))]
    expected = [(error_bits, pattern) for pattern, error_bits in frames]
    first = captured.index(expected[0])
    assert captured[first:first + len(expected)] == expected
    print(f"every frame came back in time order, {first} words after reset")


def test_capture_bench_without_vectors_fails(tmp_path):
    print("capture bench with no vectors must fail")
    result = simulate(tmp_path, "capture_tb", [RTL / "clock_divider.sv", RTL / "word_capture.sv",
                                               BENCHES / "capture_tb.sv"])
    assert result.returncode != 0
    assert "capture_tb done" not in result.stdout


# PRBS-7 checker

ENABLE, CLEAR, RESET, INACTIVE = 1, 2, 4, 8


def prbs_words(seed, count, start=0):
    bits = prbs.generate(128 * (start + count), seed=seed)[128 * start:]
    return [int("".join(str(bit) for bit in bits[128 * word:128 * word + 128][::-1]), 2)
            for word in range(count)]


class Stream:
    def __init__(self):
        self.vectors = []
        self.marks = {}

    def add(self, words, control=ENABLE):
        first = len(self.vectors)
        self.vectors += [(control, word) for word in words]
        return range(first, len(self.vectors))

    def reset(self):
        self.add([0], RESET)

    def text(self):
        return "".join(f"{control:01x}{word:032x}\n" for control, word in self.vectors)


def flip(word, positions):
    for position in positions:
        word ^= 1 << int(position)
    return word


@pytest.fixture(scope="module")
def prbs_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("prbs")
    stream = Stream()
    rng = np.random.default_rng(7)
    marks = stream.marks

    # every seed
    marks["seeds"] = []
    for seed in range(1, 128):
        stream.reset()
        marks["seeds"].append(stream.add(prbs_words(seed, 4)))

    # one planted error at several places in the word
    marks["single"] = []
    for position in (0, 6, 7, 64, 121, 127):
        stream.reset()
        words = prbs_words(0x45, 8)
        stream.add(words[:3])
        stream.add([words[3]], CLEAR | ENABLE)
        stream.add([flip(words[4], [position])])
        marks["single"].append(stream.add(words[5:]))

    # inverted from the start, and after lock
    stream.reset()
    marks["inverted"] = stream.add([word ^ ((1 << 128) - 1) for word in prbs_words(0x7F, 40)])
    stream.reset()
    words = prbs_words(0x11, 10)
    marks["before_inversion"] = stream.add(words[:4])
    marks["after_inversion"] = stream.add([word ^ ((1 << 128) - 1) for word in words[4:]])

    # errors in a word while disabled
    stream.reset()
    words = prbs_words(0x2B, 8)
    stream.add(words[:3])
    stream.add([flip(words[3], [5, 40, 90])], 0)
    marks["gated"] = stream.add(words[4:])

    # out of the checking states the lock drops
    stream.reset()
    words = prbs_words(0x33, 8)
    marks["active"] = stream.add(words[:3])
    marks["inactive"] = stream.add([words[3]], ENABLE | INACTIVE)
    marks["relocked"] = stream.add(words[4:])

    # an all-zero line
    stream.reset()
    marks["zero"] = stream.add([0] * 10)

    # 32 errors a word keep lock and saturate the count, 33 lose lock
    stream.reset()
    words = prbs_words(0x5A, 2060)
    stream.add(words[:3])
    marks["saturate"] = stream.add(
        [flip(word, rng.choice(128, 32, replace=False)) for word in words[3:2058]])
    marks["loss"] = stream.add([flip(words[2058], rng.choice(128, 33, replace=False))])
    marks["cleared"] = stream.add([words[2059]], CLEAR | ENABLE)

    vectors = folder / "prbs.hex"
    vectors.write_text(stream.text())
    print(f"PRBS-7 checker: {len(stream.vectors)} words")
    lines = run_bench(folder, "prbs_tb", [RTL / "prbs_checker.sv", BENCHES / "prbs_tb.sv"],
                      [f"+vectors={vectors}", f"+words={len(stream.vectors)}"])
    states = {}
    for line in lines:
        match = re.fullmatch(r"word (\d+) lock (\d) errors (\d+) clean (\d)", line)
        if match:
            index, lock, errors, clean = map(int, match.groups())
            states[index] = (lock, errors, clean)
    assert len(states) == len(stream.vectors)
    return marks, states


def test_prbs_locks_from_every_seed(prbs_run):
    marks, states = prbs_run
    print("lock within two words and no errors, all 127 seeds")
    for span in marks["seeds"]:
        assert states[span[1]][0] == 1
        assert all(states[index][0] == 1 for index in span[1:])
        assert states[span[-1]][1] == 0


def test_prbs_counts_one_planted_error_once(prbs_run):
    marks, states = prbs_run
    print("one flipped bit counts exactly 1 and keeps lock")
    for span in marks["single"]:
        assert all(states[index][0] == 1 for index in span)
        assert states[span[-1]][1] == 1


def test_prbs_inverted_stream_is_unlocked(prbs_run):
    marks, states = prbs_run
    print("an inverted stream never locks, and inversion after lock drops it")
    assert all(states[index][0] == 0 for index in marks["inverted"])
    assert states[marks["before_inversion"][-1]][0] == 1
    assert all(states[index][0] == 0 for index in marks["after_inversion"])


def test_prbs_counts_only_while_enabled(prbs_run):
    marks, states = prbs_run
    print("errors in a disabled word are not counted")
    assert all(states[index][0] == 1 and states[index][1] == 0 for index in marks["gated"])


def test_prbs_drops_lock_when_inactive(prbs_run):
    marks, states = prbs_run
    print("lock drops while the checker is inactive and returns after")
    assert states[marks["active"][-1]][0] == 1
    assert states[marks["inactive"][0]][0] == 0
    assert states[marks["relocked"][-1]][0] == 1


def test_prbs_zero_line_does_not_lock(prbs_run):
    marks, states = prbs_run
    print("an all-zero line never locks")
    assert all(states[index][0] == 0 for index in marks["zero"])


def test_prbs_count_saturates_and_loss_of_lock(prbs_run):
    marks, states = prbs_run
    print("32 errors a word keep lock and saturate at 65535, 33 drop lock, clear empties")
    assert all(states[index][0] == 1 for index in marks["saturate"])
    assert states[marks["saturate"][0]][1] == 32
    assert states[marks["saturate"][-1]][1] == 0xFFFF
    assert states[marks["loss"][0]][0] == 0
    assert states[marks["cleared"][0]][1] == 0


# offset binary

def test_offset_binary_pins(tmp_path):
    print("offset binary at the DAC pins")
    lines = run_bench(tmp_path, "offset_binary_tb", [RTL / "offset_binary.sv",
                                                     BENCHES / "offset_binary_tb.sv"])
    assert "width 7 code -1 pins 3f" in lines
    assert "width 7 code -64 pins 00" in lines
    assert "width 7 code 63 pins 7f" in lines
    assert "width 7 code 0 pins 40" in lines
    assert "offset_binary sweep mismatches = 0" in lines


# level loops

# Mode 0: every error bit votes up on a (1,1) pair and dLev(0,1) gets no vote. Mode 1: three of a
# phase's four pairs in a word match the block's target, two voting up and one down, so a one-word
# block nets exactly one vote on either level. Mode 2: half the pairs are (1,1) and half (0,1), and each error bit is 1 while its
# threshold lies below the class's target, as a noise-free slice would give.
LOOPS_BENCH = """
module loops_tb;
    logic              clk = 1'b0;
    logic              rst_n = 1'b0;
    logic              load = 1'b0;
    logic              start_cold = 1'b0;
    logic [7:0]        errors;
    logic [7:0]        current_bits;
    logic [7:0]        previous_bits;
    logic signed [8:0] even_dlev11, even_dlev01, odd_dlev11, odd_dlev01, even_eth, odd_eth;
    logic signed [6:0] alpha;
    logic              done, rail_failed;
    logic [2:0]        rail_index;
    int                mode = 0;
    int                dead_zone = 1;
    int                fine_block_words = 32;
    int                coarse_updates = 96;
    int                target11 = 150;
    int                target01 = 90;
    int                cycles = 2000;
    int                cycle = 0;
    int                started = 0;

    level_loops dut (
        .clk(clk), .rst_n(rst_n), .load(load), .start_cold(start_cold), .start_warm(1'b0),
        .run(1'b1), .present(1'b1), .errors(errors), .current_bits(current_bits),
        .previous_bits(previous_bits), .latency(4'd4), .block_words(8'd8),
        .fine_block_words(8'(fine_block_words)), .coarse_step(8'd8), .fine_step(8'd1),
        .coarse_updates(8'(coarse_updates)), .gear_updates(8'd6), .fine_updates(8'd12), .warm_updates(8'd2),
        .dead_zone(8'(dead_zone)), .rail_updates(8'd16), .start_level(9'sd64),
        .boost_write(1'b0), .boost_settle(16'd0), .even_dlev11(even_dlev11),
        .even_dlev01(even_dlev01), .odd_dlev11(odd_dlev11), .odd_dlev01(odd_dlev01),
        .alpha(alpha), .even_eth(even_eth), .odd_eth(odd_eth), .done(done),
        .rail_failed(rail_failed), .rail_index(rail_index));

    always #5 clk = ~clk;

    // pairs (previous, current) of both phases: (1,1) in words 0 and 2, (0,1) in words 1 and 3
    assign current_bits = mode == 1 ? 8'h3f : 8'hff;
    assign previous_bits = mode == 2 ? 8'h33 : mode == 1 && dut.target_01 ? 8'h00 : 8'hff;
    always_comb begin
        case (mode)
            0: errors = 8'hff;
            1: errors = 8'h0f;
            default:
                for (int word = 0; word < 4; word++) begin
                    errors[2 * word] = int'(even_eth) < (word % 2 == 0 ? target11 : target01);
                    errors[2 * word + 1] = int'(odd_eth) < (word % 2 == 0 ? target11 : target01);
                end
        endcase
    end

    logic signed [8:0] shown [0:3];
    logic [2:0]        shown_flags = '0;

    always @(negedge clk) begin
        cycle <= cycle + 1;
        if (rst_n && (even_dlev11 != shown[0] || even_dlev01 != shown[1] || odd_dlev11 != shown[2]
                      || odd_dlev01 != shown[3] || {done, rail_failed, dut.stage == 2'd2} != shown_flags))
            $display("level %0d %0d %0d %0d %0d %0d %0d %0d %0d", cycle - started, even_dlev11, even_dlev01,
                     odd_dlev11, odd_dlev01, done, rail_failed, rail_index, dut.stage);
        shown[0] = even_dlev11;
        shown[1] = even_dlev01;
        shown[2] = odd_dlev11;
        shown[3] = odd_dlev01;
        shown_flags = {done, rail_failed, dut.stage == 2'd2};
    end

    initial begin
        void'($value$plusargs("mode=%d", mode));
        void'($value$plusargs("dead_zone=%d", dead_zone));
        void'($value$plusargs("fine_block_words=%d", fine_block_words));
        void'($value$plusargs("coarse_updates=%d", coarse_updates));
        void'($value$plusargs("target11=%d", target11));
        void'($value$plusargs("target01=%d", target01));
        void'($value$plusargs("cycles=%d", cycles));
        for (int level = 0; level < 4; level++) shown[level] = 9'sd64;
        repeat (2) @(negedge clk);
        rst_n = 1'b1;
        @(negedge clk) load = 1'b1;
        @(negedge clk) load = 1'b0;
        started = cycle + 1;
        start_cold = 1'b1;
        @(negedge clk) start_cold = 1'b0;
        repeat (cycles) @(negedge clk);
        $display("loops_tb done");
        $finish;
    end
endmodule
"""


def run_loops(folder, *plusargs):
    bench = folder / "loops_tb.sv"
    bench.write_text(LOOPS_BENCH)
    lines = run_bench(folder, "loops_tb", [RTL / "level_loops.sv", bench], plusargs)
    rows = [tuple(int(field) for field in line.split()[1:]) for line in lines if line.startswith("level ")]
    assert rows, "the loop bench printed no level"
    return rows


# rows: cycle, even and odd dLev(1,1) and dLev(0,1), done, loop failure, its index, stage
CYCLE, EVEN11, EVEN01, ODD11, ODD01, DONE, FAILED, INDEX, STAGE = range(9)


@pytest.mark.parametrize("target11, target01", [(150, 90), (90, 150)])
def test_loops_turn_then_step_down_to_settled_levels(tmp_path, target11, target01):
    print(f"targets {target11} and {target01}: the coarse step ends once all four levels have turned, "
          "then 4, 2 and 1, done with every level within a code")
    rows = run_loops(tmp_path, "+mode=2", f"+target11={target11}", f"+target01={target01}")
    gears_at = next(row[CYCLE] for row in rows if row[STAGE] == 1)
    done = next(row for row in rows if row[DONE])
    print(f"  gears from cycle {gears_at}, done at cycle {done[CYCLE]}: {done[1:5]}")

    # from 64, the farther target needs 11 coarse updates of its own, 22 blocks of 12 cycles
    assert 22 * 12 <= gears_at <= 30 * 12
    for index, target in ((EVEN11, target11), (EVEN01, target01), (ODD11, target11), (ODD01, target01)):
        assert abs(done[index] - target) <= 1
    assert not any(row[FAILED] for row in rows)

    print("the coarse, gear and fine steps in that order")
    levels = [64] + [row[EVEN11] for row in rows]
    steps = [abs(after - before) for before, after in zip(levels, levels[1:]) if after != before]
    first = {size: steps.index(size) for size in (8, 4, 2, 1)}
    assert first[8] < first[4] < first[2] < first[1]
    assert set(steps[first[1]:]) == {1}


@pytest.mark.parametrize("target11, target01, index", [(300, 240, 0), (150, 300, 1)])
def test_level_past_the_rail_fails_with_its_index(tmp_path, target11, target01, index):
    print(f"targets {target11} and {target01}: level {index} runs into 255 and the loops fail on code {index}")
    rows = run_loops(tmp_path, "+mode=2", f"+target11={target11}", f"+target01={target01}", "+cycles=3000")
    failed = next(row for row in rows if row[FAILED])
    print(f"  failed at cycle {failed[CYCLE]}: {failed}")
    assert failed[INDEX] == index and failed[DONE] == 0
    assert failed[1 + index] == 255
    assert not any(row[DONE] for row in rows)


@pytest.mark.parametrize("target11, target01, index", [(200, 160, 0), (120, 200, 1)])
def test_level_that_never_settles_fails_with_done(tmp_path, target11, target01, index):
    # Ten coarse blocks and the gears carry a level from 64 to at most 122, and the fine step then
    # moves a farther one up at every update.
    print(f"targets {target11} and {target01} out of reach of a short schedule: done with level {index} unsettled")
    rows = run_loops(tmp_path, "+mode=2", "+coarse_updates=10", f"+target11={target11}", f"+target01={target01}")
    done = next(row for row in rows if row[DONE])
    print(f"  done at cycle {done[CYCLE]}: {done}")
    assert done[FAILED] == 1 and done[INDEX] == index
    assert not any(row[FAILED] for row in rows if not row[DONE])


@pytest.mark.parametrize("dead_zone, moves", [(1, 0), (0, 6)])
def test_dead_zone_holds_a_level_only_at_the_fine_step(tmp_path, dead_zone, moves):
    print(f"one-word blocks netting one vote, dead zone {dead_zone}: {moves} fine moves up to done")
    rows = run_loops(tmp_path, "+mode=1", f"+dead_zone={dead_zone}", "+fine_block_words=1", "+coarse_updates=38")
    done = next(row for row in rows if row[DONE])
    assert done[EVEN11] == done[EVEN01] == 64 + 19 * 8 + 3 * 4 + 3 * 2 + moves

    print("  a level moved up at all six of its fine updates has not settled")
    assert done[FAILED] == (moves > 0) and done[INDEX] == 0


# sequencer

SEQUENCER_BENCH = """
module sequencer_tb;
    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       present = 1'b0;
    logic       window_done = 1'b0;
    logic       trim_done = 1'b0;
    logic       loops_done = 1'b0;
    logic       rail_failed = 1'b0;
    logic [2:0] rail_index = '0;
    logic [3:0] state, cause, fail_index;
    logic [1:0] code_mode;
    logic       awake, trim_start, trim_abort, loops_start_cold, loops_start_warm, loops_run, prbs_enable;
    logic       prbs_restart, scan_start, scan_abort, sleep, trim_valid, loop_valid, trained, failed;
    int         with_done = 0;
    int         index = 0;

    sequencer dut (
        .clk(clk), .rst_n(rst_n), .sleep_request(1'b0), .manual(1'b0), .restart(1'b0),
        .scan_request(1'b0), .present(present), .window_done(window_done), .trim_done(trim_done),
        .trim_failed(1'b0), .trim_failure(2'd0), .trim_index(3'd0), .loops_done(loops_done),
        .rail_failed(rail_failed), .rail_index(rail_index), .prbs_lock(1'b0), .prbs_clean_word(1'b0),
        .prbs_error_word(1'b0), .scan_busy(1'b0), .settle_cycles(16'd2), .idle_timeout(16'd100),
        .data_timeout(16'd100), .adapt_timeout(16'd100), .prbs_timeout(16'd100), .prbs_words(8'd4),
        .state(state), .code_mode(code_mode), .awake(awake), .trim_start(trim_start), .trim_abort(trim_abort),
        .loops_start_cold(loops_start_cold), .loops_start_warm(loops_start_warm), .loops_run(loops_run),
        .prbs_enable(prbs_enable), .prbs_restart(prbs_restart), .scan_start(scan_start),
        .scan_abort(scan_abort), .sleep(sleep), .trim_valid(trim_valid), .loop_valid(loop_valid),
        .trained(trained), .failed(failed), .cause(cause), .fail_index(fail_index));

    always #5 clk = ~clk;

    // walk to ADAPT, then raise a loop failure with or without done
    initial begin
        void'($value$plusargs("with_done=%d", with_done));
        void'($value$plusargs("index=%d", index));
        repeat (2) @(negedge clk);
        rst_n = 1'b1;
        repeat (6) @(negedge clk);
        window_done = 1'b1;
        @(negedge clk) window_done = 1'b0;
        repeat (2) @(negedge clk);
        trim_done = 1'b1;
        @(negedge clk) trim_done = 1'b0;
        present = 1'b1;
        window_done = 1'b1;
        @(negedge clk) window_done = 1'b0;
        repeat (4) @(negedge clk);
        $display("state %0d", state);
        loops_done = with_done != 0;
        rail_failed = 1'b1;
        rail_index = 3'(index);
        repeat (3) @(negedge clk);
        $display("failed %0d cause %0d index %0d state %0d", failed, cause, fail_index, state);
        $display("sequencer_tb done");
        $finish;
    end
endmodule
"""


@pytest.mark.parametrize("with_done, index, cause", [(1, 2, 9), (0, 2, 7), (1, 1, 9), (0, 3, 7)])
def test_loop_failure_with_done_is_unsettled_and_without_is_the_rail(tmp_path, with_done, index, cause):
    name = {7: "CODE_RAIL", 9: "UNSETTLED"}[cause]
    print(f"loop failure on code {index} {'with' if with_done else 'without'} done in ADAPT: {name}, index {index}")
    bench = tmp_path / "sequencer_tb.sv"
    bench.write_text(SEQUENCER_BENCH)
    lines = run_bench(tmp_path, "sequencer_tb", [RTL / "sequencer.sv", bench],
                      [f"+with_done={with_done}", f"+index={index}"])
    assert "state 5" in lines
    assert f"failed 1 cause {cause} index {index} state 11" in lines


# margin scan

# Each point starts at cycle 0 of its own count. Words 0 to 4 (the start word and LATENCY = 4
# settling words) and every word after the dwell carry all ones, so a count that takes one of them
# is too high. The counted pattern gives even 2 ones of 4 bits decided 1 a word and odd 1 of 1.
SCAN_BENCH = """
module scan_tb;
    logic              clk = 1'b0;
    logic              rst_n = 1'b0;
    logic              request = 1'b0;
    logic              start = 1'b0;
    logic              cancel = 1'b0;
    logic              phase = 1'b0;
    logic signed [8:0] point_level = '0;
    logic [15:0]       point_words = 16'd10;
    logic              present;
    logic [7:0]        errors;
    logic [7:0]        current_bits;
    logic              busy, scan_phase, done, aborted;
    logic signed [8:0] level;
    logic [15:0]       ones, count;
    int                since = 0;
    int                absent_first = -1;
    int                absent_last = -1;
    int                busy_words = 0;

    margin_scan dut (
        .clk(clk), .rst_n(rst_n), .request(request), .start(start), .cancel(cancel), .phase(phase),
        .point_level(point_level), .point_words(point_words), .latency(4'd4), .present(present),
        .errors(errors), .current_bits(current_bits), .busy(busy), .scan_phase(scan_phase),
        .level(level), .done(done), .aborted(aborted), .ones(ones), .count(count));

    always #5 clk = ~clk;

    wire counted = since >= 5 && since < 5 + (point_words == 16'd0 ? 1 : int'(point_words));
    assign current_bits = counted ? 8'h57 : 8'hff;
    assign errors = counted ? 8'h13 : 8'hff;
    assign present = !(since >= absent_first && since <= absent_last);

    always @(posedge clk) begin
        since <= start ? 1 : since + 1;
        if (busy) busy_words <= busy_words + 1;
    end

    task automatic pulse_start(input bit with_request);
        @(negedge clk);
        start = 1'b1;
        request = with_request;
        @(negedge clk);
        start = 1'b0;
        request = 1'b0;
    endtask

    task automatic show(input string name);
        $display("result %s busy %0d done %0d aborted %0d phase %0d level %0d ones %0d count %0d busy_words %0d",
                 name, busy, done, aborted, scan_phase, level, ones, count, busy_words);
    endtask

    task automatic point(input string name, input bit odd, input int words);
        phase = odd;
        point_words = 16'(words);
        busy_words = 0;
        pulse_start(1'b1);
        wait (!busy);
        @(negedge clk);
        show(name);
    endtask

    initial begin
        repeat (2) @(negedge clk);
        rst_n = 1'b1;
        show("reset");

        point_level = -9'sd200;
        point("even", 1'b0, 10);
        point_level = 9'sd77;
        point("odd", 1'b1, 10);
        point("one_word", 1'b0, 0);

        // absent for counted words 3 to 5
        absent_first = 8;
        absent_last = 10;
        point("absent", 1'b0, 10);
        absent_first = -1;
        absent_last = -1;

        // the level and phase stay as started while the settings move
        phase = 1'b0;
        point_words = 16'd10;
        point_level = 9'sd33;
        busy_words = 0;
        pulse_start(1'b1);
        repeat (3) @(negedge clk);
        point_level = -9'sd99;
        phase = 1'b1;
        show("moved_busy");
        repeat (3) @(negedge clk);
        request = 1'b1;
        @(negedge clk);
        request = 1'b0;
        wait (!busy);
        @(negedge clk);
        show("moved");

        // a request the sequencer refuses clears the last result
        request = 1'b1;
        @(negedge clk);
        request = 1'b0;
        @(negedge clk);
        show("refused");

        // cancel during the count
        phase = 1'b0;
        busy_words = 0;
        pulse_start(1'b1);
        repeat (7) @(negedge clk);
        cancel = 1'b1;
        @(negedge clk);
        cancel = 1'b0;
        @(negedge clk);
        show("cancelled");

        // 20000 words of all ones overflow both counts
        phase = 1'b0;
        point_words = 16'd20000;
        busy_words = 0;
        pulse_start(1'b1);
        force current_bits = 8'hff;
        force errors = 8'hff;
        wait (!busy);
        @(negedge clk);
        show("saturated");
        $display("scan_tb done");
        $finish;
    end
endmodule
"""


@pytest.fixture(scope="module")
def scan_points(tmp_path_factory):
    folder = tmp_path_factory.mktemp("scan")
    bench = folder / "scan_tb.sv"
    bench.write_text(SCAN_BENCH)
    lines = run_bench(folder, "scan_tb", [RTL / "margin_scan.sv", bench])
    points = {}
    for line in lines:
        if line.startswith("result "):
            fields = line.split()
            points[fields[1]] = {name: int(value) for name, value in zip(fields[2::2], fields[3::2])}
    assert points, "the scan bench printed no result"
    return points


def test_scan_point_counts_each_phase_after_the_settling_words(scan_points):
    print("10 counted words after 4 settling words: even 20 of 40, odd 10 of 10, busy for 14 words")
    even, odd = scan_points["even"], scan_points["odd"]
    print(f"  even {even}\n  odd {odd}")
    assert (even["ones"], even["count"]) == (20, 40)
    assert (odd["ones"], odd["count"]) == (10, 10)
    for point, level, phase in ((even, -200, 0), (odd, 77, 1)):
        assert point["done"] == 1 and point["busy"] == 0 and point["aborted"] == 0
        assert point["level"] == level and point["phase"] == phase
        assert point["busy_words"] == 14


def test_scan_point_of_zero_words_counts_one(scan_points):
    print("SCAN_WORDS 0 counts one word: 2 of 4")
    point = scan_points["one_word"]
    assert (point["ones"], point["count"], point["done"]) == (2, 4, 1)


def test_scan_point_counts_only_while_data_is_present(scan_points):
    print("data absent for 3 of the 10 counted words: 14 of 28")
    point = scan_points["absent"]
    assert (point["ones"], point["count"], point["done"]) == (14, 28, 1)


def test_scan_point_holds_its_level_and_phase_and_ignores_a_request_while_busy(scan_points):
    print("level and phase written during a point, and a request during it, leave the point as started")
    assert scan_points["moved_busy"]["busy"] == 1
    point = scan_points["moved"]
    assert point["level"] == 33 and point["phase"] == 0
    assert (point["ones"], point["count"], point["done"]) == (20, 40, 1)


def test_refused_request_clears_the_last_result(scan_points):
    print("a request that starts no point clears done and both counts")
    point = scan_points["refused"]
    assert point == {**point, "busy": 0, "done": 0, "aborted": 0, "ones": 0, "count": 0}


def test_cancelled_point_is_aborted_and_not_done(scan_points):
    point = scan_points["cancelled"]
    print(f"cancel during the count: {point}")
    assert (point["busy"], point["done"], point["aborted"]) == (0, 0, 1)


def test_scan_counts_saturate(scan_points):
    print("80000 ones in 20000 words read 65535 and do not wrap")
    point = scan_points["saturated"]
    assert (point["ones"], point["count"], point["done"]) == (0xFFFF, 0xFFFF, 1)


def test_reset_leaves_no_point(scan_points):
    point = scan_points["reset"]
    assert (point["busy"], point["done"], point["aborted"], point["ones"], point["count"]) == (0, 0, 0, 0, 0)


# Writes go in between clk78 rising edges, and every read is taken just before the next one.
SCAN_REGISTER_BENCH = """
`timescale 1ns / 1ps
module scan_registers_tb;
    logic        clk312 = 1'b0;
    logic        rst_n = 1'b0;
    logic [31:0] dout = '0;
    logic [1:0]  err = '0;
    logic        sleep_req = 1'b0;
    logic [7:0]  reg_addr = '0;
    logic [15:0] reg_wdata = '0;
    logic        reg_write = 1'b0;
    logic [15:0] reg_rdata;
    logic        clk78, sleep, trained, failed, trim_valid, loop_valid, prbs_lock, data_present;
    logic [2:0]  boost;
    logic [6:0]  ev_thp_ob, ev_thm_ob, od_thp_ob, od_thm_ob;
    logic [5:0]  ev_trp_ob, ev_trm_ob, ev_etr_ob, od_trp_ob, od_trm_ob, od_etr_ob;
    logic [8:0]  ev_eth_ob, od_eth_ob;
    logic [3:0]  cause;
    logic [15:0] values [0:5] = '{16'd100, -16'sd100, 16'd255, 16'd300, -16'sd256, -16'sd300};

    wasatch_logic dut (.*);

    always #1.6 clk312 = ~clk312;

    task automatic write_register(input logic [7:0] address, input logic [15:0] value);
        @(negedge clk78);
        reg_addr = address;
        reg_wdata = value;
        reg_write = 1'b1;
        @(negedge clk78);
        reg_write = 1'b0;
    endtask

    task automatic show(input string name, input logic [7:0] address);
        reg_addr = address;
        #1;
        $display("read %s %0d", name, reg_rdata);
    endtask

    initial begin
        repeat (8) @(posedge clk312);
        rst_n = 1'b1;
        repeat (40) @(posedge clk312);
        foreach (values[index]) begin
            write_register(8'h51, values[index]);
            show($sformatf("level_%0d", index), 8'h51);
        end
        write_register(8'h52, 16'd1234);
        show("words", 8'h52);

        // start a point outside LOCKED
        write_register(8'h00, 16'h0008);
        show("status_after_start", 8'h01);
        @(negedge clk78);
        show("status_later", 8'h01);
        show("ones", 8'h53);
        show("count", 8'h54);
        show("state", 8'h02);
        show("upper", 8'h81);
        $display("scan_registers_tb done");
        $finish;
    end

endmodule
"""


def test_scan_registers_saturate_the_level_and_show_a_start_at_once(tmp_path):
    print("SCAN_LEVEL saturates at +-255; a start outside LOCKED shows busy for one read and is then refused")
    bench = tmp_path / "scan_registers_tb.sv"
    bench.write_text(SCAN_REGISTER_BENCH)
    lines = run_bench(tmp_path, "scan_registers_tb", [*sorted(RTL.glob("*.sv")), bench])
    reads = {fields[1]: int(fields[2]) for fields in (line.split() for line in lines) if fields[0] == "read"}
    print(f"  {reads}")
    signed = {name: value - 65536 if value >= 32768 else value for name, value in reads.items()}
    assert [signed[f"level_{index}"] for index in range(6)] == [100, -100, 255, 255, -255, -255]
    assert reads["words"] == 1234
    assert reads["state"] != 7
    assert (reads["status_after_start"] >> 7) & 7 == 1
    assert (reads["status_later"] >> 7) & 7 == 0
    assert reads["ones"] == 0 and reads["count"] == 0 and reads["upper"] == 0
