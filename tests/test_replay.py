"""Lane word replay tests"""

import stat

import numpy as np
import pytest

from wasatch import measure, model, prbs, replay
from wasatch import slice as rx

VDD = 1.2
WORD = 3.2e-9
SEED = 0x5A
START = 40
WORDS = 8


def sent_stream(words=WORDS):
    return prbs.generate(START + rx.WORD_BITS * words, seed=SEED)[START:]


def error_pattern(words=WORDS):
    rng = np.random.default_rng(20260417)
    err = rng.integers(0, 2, (words, 2))
    err[0] = err[4] = (1, 0)
    return err


def pin_words(stream, place=rx.dout_index):
    """dout pins of each word, pin p carrying the bit at UI place(p) of its word."""
    words = len(stream) // rx.WORD_BITS
    return np.array([[stream[rx.WORD_BITS * word + place(pin)] for pin in range(rx.WORD_BITS)]
                     for word in range(words)])


def lane_waves(dout, err):
    """Pin waves that hold each word's levels over most of a word, and the read instants."""
    words = len(dout)
    t = np.array([(word + edge) * WORD for word in range(words) for edge in (0.1, 0.9)])
    waves = {"t": t}
    for pin in range(rx.WORD_BITS):
        waves[f"dout{pin}"] = VDD * np.repeat(dout[:, pin], 2).astype(float)
    for phase in (0, 1):
        waves[f"err{phase}"] = VDD * np.repeat(err[:, phase], 2).astype(float)
    return waves, (np.arange(words) + 0.5) * WORD


def clean(figures):
    return figures["lock"] == 1 and figures["bits"] == 128 and figures["errors"] == 0


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    folder = tmp_path_factory.mktemp("replay_build")
    return replay.build(folder)


def run_waves(bench, folder, dout, err):
    waves, times = lane_waves(dout, err)
    return replay.replay(waves, times, VDD, folder, bench)


# pin reading and the lead-in

def test_pins_are_read_in_their_own_order():
    print("each pin comes back where it was placed, with no permutation")
    dout = pin_words(sent_stream())
    err = error_pattern()
    waves, times = lane_waves(dout, err)
    read_dout, read_err = replay.pin_levels(waves, times, VDD)
    assert np.array_equal(read_dout, dout)
    assert np.array_equal(read_err, err)


def test_lead_in_holds_the_bits_sent_before_the_record():
    print("lead-in word: the 32 PRBS-7 bits sent before the first recorded bit")
    lead = replay.lead_in(pin_words(sent_stream()))
    before = prbs.generate(START, seed=SEED)[START - rx.WORD_BITS:]
    placed = [(lead >> pin) & 1 for pin in range(rx.WORD_BITS)]
    assert rx.word_to_bits(placed) == list(before)


def test_word_file_round_trip(tmp_path):
    print("word file: hex dout and err1 err0, read back unchanged")
    dout = pin_words(sent_stream())
    err = error_pattern()
    path = replay.write_words(tmp_path / "words.txt", dout, err)
    first = path.read_text().splitlines()[0]
    assert first == f"{sum(int(level) << pin for pin, level in enumerate(dout[0])):08x} 01"
    read_dout, read_err = replay.read_words(path)
    assert np.array_equal(read_dout, dout) and np.array_equal(read_err, err)


# replay through the capture and the checker

def test_clean_record_locks_and_counts_one_block(bench, tmp_path):
    print("clean record of 8 words: lock on words 0 to 3, 128 bits compared, no errors")
    err = error_pattern()
    figures = run_waves(bench, tmp_path, pin_words(sent_stream()), err)
    assert clean(figures)
    assert figures["error_bits"] == err.sum()
    assert figures["error_slips"] == 0


def test_longer_record_counts_every_block_after_the_first(bench, tmp_path):
    print("13 words: three whole blocks replayed, 256 bits compared, the last word left out")
    dout = pin_words(sent_stream(13))
    figures = run_waves(bench, tmp_path, dout, np.zeros((13, 2), dtype=int))
    assert (figures["lock"], figures["bits"], figures["errors"], figures["words"]) == (1, 256, 0, 12)


@pytest.mark.parametrize("flips, expected", [([(5, 7)], 1), ([(4, 0), (7, 31)], 2), ([(6, 16), (6, 17)], 2)])
def test_flipped_pins_in_the_checked_block_count_exactly(bench, tmp_path, flips, expected):
    print(f"flipped (word, pin) {flips}: {expected} errors, lock kept")
    dout = pin_words(sent_stream())
    for word, pin in flips:
        dout[word, pin] ^= 1
    figures = run_waves(bench, tmp_path, dout, error_pattern())
    assert (figures["lock"], figures["bits"], figures["errors"]) == (1, 128, expected)


def test_record_without_its_lead_in_compares_nothing(bench, tmp_path):
    print("clean record with an all-zero lead-in: no lock on words 0 to 3, 0 bits compared")
    path = replay.write_words(tmp_path / "words.txt", pin_words(sent_stream()), error_pattern())
    values = model.run(bench, {"words_file": path, "words": WORDS, "lead_in": "00000000"},
                       replay.FIGURES.values())
    assert (values["replay_lock"], values["replay_bits"]) == (1, 0)


def test_flip_in_the_first_block_leaves_nothing_compared(bench, tmp_path):
    print("flipped dout3 in word 1: the checker locks only on the last block, 0 bits compared")
    dout = pin_words(sent_stream())
    dout[1, 3] ^= 1
    figures = run_waves(bench, tmp_path, dout, error_pattern())
    assert (figures["lock"], figures["bits"], figures["errors"]) == (1, 0, 0)
    assert not clean(figures)


def swapped_pins(first, second):
    def place(pin):
        partner = {first: second, second: first}.get(pin, pin)
        return rx.dout_index(partner)
    return place


@pytest.mark.parametrize("name, place", [
    ("dout0 and dout1 swapped", swapped_pins(0, 1)),
    ("dout5 and dout26 swapped", swapped_pins(5, 26)),
    ("phases swapped", lambda pin: rx.dout_index(pin ^ 16)),
    ("lanes reversed", lambda pin: rx.dout_index(16 * (pin // 16) + 4 * (3 - pin % 16 // 4) + pin % 4)),
])
def test_wrong_bit_order_on_the_pins_is_caught(bench, tmp_path, name, place):
    dout = pin_words(sent_stream(), place)
    figures = run_waves(bench, tmp_path, dout, error_pattern())
    print(f"{name}: lock {figures['lock']}, {figures['errors']} errors in {figures['bits']} bits")
    assert (figures["lock"], figures["bits"]) == (0, 0)


def mutant_capture(folder, old, new):
    text = (replay.RTL / "word_capture.sv").read_text()
    assert text.count(old) == 1, f"word_capture.sv no longer holds {old!r}"
    path = folder / "word_capture.sv"
    path.write_text(text.replace(old, new))
    return [replay.RTL / "clock_divider.sv", path, replay.RTL / "prbs_checker.sv"]


def test_capture_with_its_phases_swapped_fails_the_clean_record(tmp_path):
    print("capture that takes the phases the other way round: a clean record no longer passes")
    sources = mutant_capture(tmp_path, "+ 1 - index / 16] = dout[index]", "+ index / 16] = dout[index]")
    executable = replay.build(tmp_path / "build", sources)
    figures = run_waves(executable, tmp_path, pin_words(sent_stream()), error_pattern())
    assert (figures["lock"], figures["bits"]) == (0, 0)


def test_capture_with_its_error_bits_swapped_moves_them(tmp_path):
    print("capture that swaps err0 and err1 of the first word: both error bits of words 0 and 4 move")
    sources = mutant_capture(tmp_path, "stack_errors[1:0] <= err;", "stack_errors[1:0] <= {err[0], err[1]};")
    executable = replay.build(tmp_path / "build", sources)
    figures = run_waves(executable, tmp_path, pin_words(sent_stream()), error_pattern())
    assert figures["error_slips"] == 4
    assert clean(figures)


# inputs that must fail

def test_pin_between_the_rails_raises(bench, tmp_path):
    print("dout12 at half vdd at word 3 must raise")
    waves, times = lane_waves(pin_words(sent_stream()), error_pattern())
    waves["dout12"][6:8] = VDD / 2
    with pytest.raises(replay.ReplayError, match="dout12"):
        replay.replay(waves, times, VDD, tmp_path, bench)
    print("err1 at 0.4 vdd must raise")
    waves, times = lane_waves(pin_words(sent_stream()), error_pattern())
    waves["err1"][:] = 0.4 * VDD
    with pytest.raises(replay.ReplayError, match="err1"):
        replay.replay(waves, times, VDD, tmp_path, bench)


def test_missing_pin_or_read_outside_the_waves_raises(bench, tmp_path):
    print("waves without err0, and a read after the last point, must raise")
    waves, times = lane_waves(pin_words(sent_stream()), error_pattern())
    del waves["err0"]
    with pytest.raises(replay.ReplayError, match="err0"):
        replay.replay(waves, times, VDD, tmp_path, bench)
    waves, times = lane_waves(pin_words(sent_stream()), error_pattern())
    with pytest.raises(measure.MeasureError):
        replay.replay(waves, times + WORD, VDD, tmp_path, bench)


@pytest.mark.parametrize("text", [
    "",
    "06a213b3 01\n" * 7 + "06a213g3 01\n",
    "06a213b3 01\n" * 7 + "06a213b3\n",
    "06a213b3 01\n" * 7 + "06a213b3 012\n",
    "06a213b3 01\n" * 7 + "6a213b3 01\n",
    "06a213b3 01\n" * 7 + "06a213b3 21\n",
])
def test_garbled_word_file_raises(bench, tmp_path, text):
    print(f"garbled word file {text[-14:]!r} must raise")
    path = tmp_path / "words.txt"
    path.write_text(text)
    with pytest.raises(replay.ReplayError):
        replay.run(path, tmp_path, bench)


def test_missing_or_short_word_file_raises(bench, tmp_path):
    print("a missing file and a record of 7 words must raise")
    with pytest.raises(replay.ReplayError, match="not found"):
        replay.run(tmp_path / "absent.txt", tmp_path, bench)
    path = replay.write_words(tmp_path / "short.txt", pin_words(sent_stream(7)), np.zeros((7, 2), dtype=int))
    with pytest.raises(replay.ReplayError, match="two blocks"):
        replay.run(path, tmp_path, bench)


def test_bench_rejects_a_garbled_file_itself(bench, tmp_path):
    print("the bench stops on a garbled word even when it is handed one directly")
    path = tmp_path / "words.txt"
    path.write_text("06a213b3 01\n" * 7 + "zzzzzzzz 01\n")
    with pytest.raises(model.ModelError, match="garbled"):
        model.run(bench, {"words_file": path, "words": 8, "lead_in": "0"}, replay.FIGURES.values())
    with pytest.raises(model.ModelError, match="cannot open"):
        model.run(bench, {"words_file": tmp_path / "absent.txt", "words": 8, "lead_in": "0"},
                  replay.FIGURES.values())


def test_bench_without_its_result_lines_raises(tmp_path):
    print("a bench that ends without replay_errors must raise")
    script = tmp_path / "Vreplay_tb"
    script.write_text("#!/bin/sh\necho 'replay_bits = 128'\necho 'replay_lock = 1'\necho 'replay_tb done'\n")
    script.chmod(script.stat().st_mode | stat.S_IEXEC)
    path = replay.write_words(tmp_path / "words.txt", pin_words(sent_stream()), error_pattern())
    with pytest.raises(replay.ReplayError, match="replay_errors"):
        replay.run(path, tmp_path, script)
