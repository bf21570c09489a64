"""Model against the lane's pins"""

import numpy as np
import pytest

from wasatch import agree, model
from wasatch import slice as rx

LATENCY = 111
FIRST = 14
WORDS = 6
TOLERANCE = 2e-3


def pack(words):
    """dout of each word from its 32 bits in time order, as the pins carry them."""
    return np.array([sum(int(word[rx.dout_index(bit)]) << bit for bit in range(rx.WORD_BITS)) for word in words],
                    dtype=np.int64)


def case(seed=3):
    """Lane words and error bits, and the model's words, error bits and decisions that match them."""
    generator = np.random.default_rng(seed)
    words = generator.integers(0, 2, (FIRST + WORDS + 2, rx.WORD_BITS))
    errors = generator.integers(0, 2, (FIRST + WORDS + 2, 2))
    decisions = {}
    for word in range(words.shape[0]):
        for phase in (0, 1):
            index = rx.WORD_BITS * word + rx.ERR_INDEX[phase] - LATENCY
            level = (1 if errors[word, phase] else -1) * (0.010 + 0.001 * word)
            decisions[index] = (phase, 1, 1, 0.1, -0.1, level)
    dout = pack(words)
    err = errors[:, 0] + 2 * errors[:, 1]
    lane_words = words[FIRST:FIRST + WORDS].copy()
    lane_errs = errors[FIRST:FIRST + WORDS].T.copy()
    return lane_words, lane_errs, dout, err, decisions


def counts_of(lane_words, lane_errs, dout, err, decisions, tolerance=TOLERANCE):
    return agree.compare(lane_words, lane_errs, dout, err, FIRST, decisions, LATENCY, {0: tolerance, 1: tolerance})


def test_matching_words_agree():
    print("the model's own words as the lane's: no disagreement, every error bit compared")
    counts = counts_of(*case())
    print(f"  {counts}")
    assert counts == {"data": 0, "error": 0, "excluded": 0, "checked": 2 * WORDS, "bits": rx.WORD_BITS * WORDS}


@pytest.mark.parametrize("side", ["lane", "model"])
def test_planted_data_bits_count_on_either_side(side):
    print(f"two data bits flipped on the {side} side, in unequal words and places: two disagreements")
    lane_words, lane_errs, dout, err, decisions = case()
    if side == "lane":
        lane_words[1, 5] ^= 1
        lane_words[4, 30] ^= 1
    else:
        dout = dout.copy()
        dout[FIRST + 1] ^= 1 << 7
        dout[FIRST + 4] ^= 1 << 22
    counts = counts_of(lane_words, lane_errs, dout, err, decisions)
    print(f"  {counts}")
    assert counts["data"] == 2 and counts["error"] == 0


@pytest.mark.parametrize("side, phase", [("lane", 0), ("lane", 1), ("model", 0), ("model", 1)])
def test_planted_error_bit_counts_on_either_side(side, phase):
    print(f"error bit {phase} of word 2 flipped on the {side} side: one error disagreement, no data one")
    lane_words, lane_errs, dout, err, decisions = case()
    if side == "lane":
        lane_errs[phase, 2] ^= 1
    else:
        err = err.copy()
        err[FIRST + 2] ^= 1 << phase
    counts = counts_of(lane_words, lane_errs, dout, err, decisions)
    print(f"  {counts}")
    assert counts["error"] == 1 and counts["data"] == 0 and counts["checked"] == 2 * WORDS


def test_lane_shifted_by_one_bit_is_caught():
    print("the lane's stream one bit late against the model: about half its data bits disagree")
    lane_words, lane_errs, dout, err, decisions = case()
    model_bits, _ = model.received_bits(dout, err)
    stream = model_bits.reshape(-1)
    for shift in (1, -1):
        shifted = stream[rx.WORD_BITS * FIRST - shift:rx.WORD_BITS * (FIRST + WORDS) - shift]
        counts = counts_of(shifted.reshape(WORDS, rx.WORD_BITS), lane_errs, dout, err, decisions)
        print(f"  shift {shift:+d}: {counts['data']} of {counts['bits']}")
        assert counts["data"] > counts["bits"] // 4 and counts["error"] == 0


def test_swapped_error_phases_are_caught():
    print("err0 and err1 swapped on the lane's side: error bits disagree wherever the two phases differ")
    lane_words, lane_errs, dout, err, decisions = case()
    differing = int(np.count_nonzero(lane_errs[0] != lane_errs[1]))
    counts = counts_of(lane_words, lane_errs[::-1].copy(), dout, err, decisions)
    print(f"  {counts['error']} disagreements, {differing} words where the phases differ")
    assert differing > 0 and counts["error"] == 2 * differing and counts["data"] == 0


def test_error_bit_within_a_code_is_left_out():
    print("a flipped error bit whose model level lies 1 mV from dLev is left out, one 3 mV off is counted")
    lane_words, lane_errs, dout, err, decisions = case()
    for word, level in ((2, 1e-3), (3, -3e-3)):
        index = rx.WORD_BITS * (FIRST + word) + rx.ERR_INDEX[1] - LATENCY
        decisions[index] = (*decisions[index][:5], level)
        lane_errs[1, word] ^= 1
    counts = counts_of(lane_words, lane_errs, dout, err, decisions)
    print(f"  {counts}")
    assert counts["error"] == 1 and counts["excluded"] == 1 and counts["checked"] == 2 * WORDS - 1


@pytest.mark.parametrize("change, message", [
    (lambda c: (c[0][:, :31], *c[1:]), "rows of 32 bits"),
    (lambda c: (c[0], c[1][:1], *c[2:]), "two rows of"),
    (lambda c: (c[0] * 2, *c[1:]), "not 0 or 1"),
    (lambda c: (*c[:2], c[2][:FIRST + 3], c[3][:FIRST + 3], c[4]), "comparison needs"),
    (lambda c: (*c[:4], {}), "holds no bit"),
    (lambda c: (*c[:4], {index: (1 - entry[0], *entry[1:]) for index, entry in c[4].items()}), "decided on phase"),
])
def test_missing_or_garbled_input_fails(change, message):
    print(f"a short, garbled or missing input fails with '{message}'")
    with pytest.raises(agree.AgreeError, match=message):
        counts_of(*change(case()))


def test_no_tolerance_or_nothing_compared_fails():
    print("a missing tolerance fails, and error bits all within the tolerance leave nothing compared")
    lane_words, lane_errs, dout, err, decisions = case()
    with pytest.raises(agree.AgreeError, match="no tolerance for error phase 1"):
        agree.compare(lane_words, lane_errs, dout, err, FIRST, decisions, LATENCY, {0: TOLERANCE})
    with pytest.raises(agree.AgreeError, match="none was compared"):
        counts_of(lane_words, lane_errs, dout, err, decisions, tolerance=1.0)


@pytest.mark.parametrize("offset, latency", [(0, 111), (75, 111), (75, 104), (31, 1), (200, 96)])
def test_far_bits_start_frames_the_words(offset, latency):
    print(f"lane offset {offset}, latency {latency}: the lane's bits enter where the words frame alike")
    start = agree.far_bits_start(offset, latency, 320)
    assert 320 <= start < 352 and (start + offset + latency) % rx.WORD_BITS == 0
    first = agree.first_model_word(start, offset, latency)
    assert rx.WORD_BITS * first - latency - start == offset
    with pytest.raises(agree.AgreeError, match="does not frame"):
        agree.first_model_word(start + 1, offset, latency)
    with pytest.raises(agree.AgreeError, match="whole number"):
        agree.far_bits_start(-1, latency, 320)


def test_far_bits_are_padded_only_past_the_compared_reach(tmp_path):
    print("the bit file keeps the lane's bits, pads zeros, and refuses lane bits short of the compared reach")
    bits = np.array([1, 0, 1, 1] * 60)
    path = agree.write_far_bits(tmp_path / "far.bits", bits, 300, offset=20, words=6)
    written = np.array([int(token) for line in path.read_text().splitlines()[1:] for token in line.split()])
    assert written.size == 300 and np.array_equal(written[:bits.size], bits) and not written[bits.size:].any()
    reach = 20 + 6 * rx.WORD_BITS - model.PULSE_FIRST_UI
    assert reach == 214
    agree.write_far_bits(tmp_path / "edge.bits", bits[:reach], 300, offset=20, words=6)
    with pytest.raises(agree.AgreeError, match="reach bit 214"):
        agree.write_far_bits(tmp_path / "short.bits", bits[:reach - 1], 300, offset=20, words=6)
    with pytest.raises(agree.AgreeError, match="0 and 1"):
        agree.write_far_bits(tmp_path / "bad.bits", bits * 2, 300, offset=20, words=6)


def test_decision_file_is_read_and_checked(tmp_path):
    print("a decision file is read by bit index, and a missing, short or garbled one fails")
    path = tmp_path / "model.decisions"
    path.write_text("# decisions\n40 1 1 0 0.1 -0.1 0.02\n41 0 0 0 -0.2 -0.3 -0.1\n")
    table = agree.read_decisions(path)
    assert table[40] == (1, 1, 0, 0.1, -0.1, 0.02) and table[41][0] == 0
    with pytest.raises(agree.AgreeError, match="not found"):
        agree.read_decisions(tmp_path / "none.decisions")
    for text, message in (("40 1 1 0 0.1 -0.1\n", "7 fields"), ("40 1 1 0 0.1 x 0.2\n", "garbled"),
                          ("40 2 1 0 0.1 0.1 0.2\n", "out of range"), ("# nothing\n", "no decisions")):
        path.write_text(text)
        with pytest.raises(agree.AgreeError, match=message):
            agree.read_decisions(path)
