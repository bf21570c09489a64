"""History deck measurement tests"""

import numpy as np
import pytest

from wasatch import dfe, history, spice, tx

UI = history.UI
AMPLITUDE = 0.29


def test_frame_slots_and_levels():
    print("odd phase tests on bits 1 to 11, even phase on 14 to 24, each after a full-swing bit of its history")
    slots = history.frame_slots()
    assert len(slots) == history.FRAME_BITS == 26
    assert history.test_slots() == {
        ("od", "plus", 1): 1, ("od", "minus", 1): 3, ("od", "error", 1): 5,
        ("od", "plus", 0): 7, ("od", "minus", 0): 9, ("od", "error", 0): 11,
        ("ev", "plus", 1): 14, ("ev", "minus", 1): 16, ("ev", "error", 1): 18,
        ("ev", "plus", 0): 20, ("ev", "minus", 0): 22, ("ev", "error", 0): 24}
    fills = [index for index, slot in enumerate(slots) if slot == ("fill",)]
    assert fills == [12, 25]
    for key, slot in history.test_slots().items():
        assert slots[slot - 1] == ("prev", *key)
        expected = AMPLITUDE if key[2] else -AMPLITUDE
        assert history.slot_level(slots[slot - 1], AMPLITUDE) == expected
    assert history.slot_level(("fill",), AMPLITUDE) == AMPLITUDE

    # each phase tests on its own parity, the other phase sets the bit before
    for (phase, _, _), slot in history.test_slots().items():
        assert slot % 2 == (0 if phase == "ev" else 1)


def test_phase_decision_two_bits_before_each_test():
    print("the tested sampler's own bit two before is a 1 for plus and minus and a 0 for error, in both histories")
    slots = history.frame_slots()
    tests = history.test_slots()
    static = {"plus": 0.008, "minus": -0.008, "error": 0.15}
    for (phase, sampler, _), slot in tests.items():
        before = slots[slot - 2]
        if before[0] == "test":
            level = static[before[2]]
        else:
            level = history.slot_level(before, AMPLITUDE)
        assert (level > static[sampler]) == (sampler != "error"), (phase, sampler, slot)


def test_frame_changes_known_answer():
    print("one change a level step, on the bit boundary, across two frames")
    changes = history.frame_changes(2, 1e-9, lambda slot: float(slot == ("test", "od", "plus", 1)))
    first = 1e-9 + 1 * UI
    second = 1e-9 + (history.FRAME_BITS + 1) * UI
    expected = [(first, 0.0, 1.0), (first + UI, 1.0, 0.0), (second, 0.0, 1.0), (second + UI, 1.0, 0.0)]
    assert np.array(changes) == pytest.approx(np.array(expected), rel=1e-12)


def test_sources_in_ngspice(tmp_path):
    print("ngspice: each bit of two frames at its full-swing level or its test level")
    levels = {key: 0.001 * (index + 1) * (1 if index % 2 else -1) for index, key in enumerate(history.test_slots())}
    lines = ["History sources", *(f"v{history.level_node(*key)} {history.level_node(*key)} 0 dc {value}"
                                  for key, value in levels.items()),
             history.sources(2, AMPLITUDE), "rdif dif 0 1k",
             f".tran 1p {history.frame_start(2):.6e} 0 5p", ".control", "run", "set wr_singlescale",
             "wrdata dif.txt v(dif)", ".endc", ".end"]
    spice.run("\n".join(lines), spice.prepare(tmp_path), name="sources")
    data = np.loadtxt(tmp_path / "dif.txt")
    for frame in range(2):
        for index, slot in enumerate(history.frame_slots()):
            centre = history.frame_start(frame) + (index + 0.5) * UI
            value = float(np.interp(centre, data[:, 0], data[:, 1]))
            expected = levels[slot[1:]] if slot[0] == "test" else history.slot_level(slot, AMPLITUDE)
            assert value == pytest.approx(expected, abs=1e-6), (frame, index, slot)


def test_sources_keep_each_window_apart():
    print("the full-swing source is zero on every test bit, each window is one only on its own bit")
    changes = history.frame_changes(1, 0.0, lambda slot: 0.0 if slot[0] == "test" else history.slot_level(slot, AMPLITUDE))
    centres = (np.arange(history.FRAME_BITS) + 0.5) * UI
    swing = tx.waveform(centres, changes, dfe.DATA_RAMP)
    for index, slot in enumerate(history.frame_slots()):
        assert swing[index] == pytest.approx(0.0 if slot[0] == "test" else history.slot_level(slot, AMPLITUDE))


def test_search_converges_on_a_known_point():
    print("eight halvings of a 128 mV bracket find a switching point within 0.25 mV")
    for truth in (0.0133, -0.0411, 0.0599):
        search = history.Search(-0.064, 0.064)
        for _ in range(8):
            search.decide(search.level > truth)
        assert search.point() == pytest.approx(truth, abs=0.128 / 2 ** 9)
        assert search.high - search.low == pytest.approx(0.128 / 2 ** 8)


def test_search_with_an_inverted_decision_leaves_the_point():
    print("a sampler read with the wrong sign drives the search to a rail, which fails")
    search = history.Search(-0.064, 0.064)
    for _ in range(8):
        search.decide(search.level < 0.0133)
    with pytest.raises(history.HistoryError):
        search.point()


def test_search_outside_its_bracket_fails():
    print("a point above or below the bracket, or an empty bracket, fails")
    for truth, word in ((0.1, "never a 1"), (-0.1, "never a 0")):
        search = history.Search(-0.064, 0.064)
        for _ in range(8):
            search.decide(search.level > truth)
        with pytest.raises(history.HistoryError, match=word):
            search.point()
    with pytest.raises(history.HistoryError):
        history.Search(0.01, 0.01)


def points(shifts, centre=None):
    """Switching points (V) of every test from each sampler's shift (mV), about its static threshold."""
    centre = centre or {"plus": 0.008, "minus": -0.008, "error": 0.15}
    table = {}
    for phase, sampler in history.KEYS:
        shift = 1e-3 * shifts.get((phase, sampler), 0.0)
        table[(phase, sampler, 1)] = centre[sampler] + shift / 2
        table[(phase, sampler, 0)] = centre[sampler] - shift / 2
    return table


STATIC = {"plus": 0.008, "minus": -0.008, "error": 0.15}


def test_summary_of_no_shift_is_a_plain_zero():
    print("no shift gives an own h1 of 0, not -0")
    summary, worst, _ = history.summarise(points({}), AMPLITUDE, STATIC)
    assert worst == 0.0 and f"{summary[('ev', 'plus')]['h1_pct']:g}" == "0"


def test_summary_known_answer():
    print("a -29 mV shift at 290 mV full swing is an own h1 of 5 % of h0, sign and factor checked")
    summary, worst, differences = history.summarise(points({("ev", "error"): -29.0}), AMPLITUDE, STATIC)
    entry = summary[("ev", "error")]
    assert entry["shift_mv"] == pytest.approx(-29.0)
    assert entry["after_one_mv"] == pytest.approx(150 - 14.5)
    assert entry["after_zero_mv"] == pytest.approx(150 + 14.5)
    assert entry["static_mv"] == pytest.approx(150.0)
    assert entry["h1_pct"] == pytest.approx(5.0)
    assert worst == pytest.approx(29.0)
    assert differences == pytest.approx({"ev": 5.0, "od": 0.0})
    assert set(summary) == set(history.KEYS)
    assert set(entry) == {"after_one_mv", "after_zero_mv", "static_mv", "shift_mv", "h1_pct"}

    # a positive shift is a negative own h1
    summary, _, _ = history.summarise(points({("od", "plus"): 5.8}), AMPLITUDE, STATIC)
    assert summary[("od", "plus")]["h1_pct"] == pytest.approx(-1.0)


def test_summary_picks_the_worst_in_both_orders():
    print("the worst |shift| and the larger h1 difference, with unequal values either way round")
    for first, second in ((-12.0, 7.0), (7.0, -12.0)):
        _, worst, _ = history.summarise(points({("ev", "plus"): first, ("od", "minus"): second}), AMPLITUDE, STATIC)
        assert worst == pytest.approx(12.0)
    for plus, minus in ((2.9, -5.8), (-5.8, 2.9)):
        _, _, differences = history.summarise(points({("od", "plus"): plus, ("od", "minus"): minus}), AMPLITUDE, STATIC)
        assert differences["od"] == pytest.approx(1.0)
        assert differences["ev"] == pytest.approx(0.0)


def test_summary_of_a_missing_or_bad_point_fails():
    print("a missing test, a point that is not finite or no amplitude fails")
    table = points({})
    del table[("od", "error", 0)]
    with pytest.raises(history.HistoryError, match="od error"):
        history.summarise(table, AMPLITUDE, STATIC)
    table = points({})
    table[("ev", "minus", 1)] = float("nan")
    with pytest.raises(history.HistoryError):
        history.summarise(table, AMPLITUDE, STATIC)
    with pytest.raises(history.HistoryError):
        history.summarise(points({}), 0.0, STATIC)


def clocked(decisions, frame=0, bad=None):
    """Phase clocks and sampler outputs of one frame: each test decided as given, read 150 ps after its edge."""
    t = np.arange(0.0, history.frame_start(frame + 1) + 2 * UI, 1e-12)
    position = (t - history.frame_start(0)) / UI
    waves = {}
    for phase, parity in (("ev", 0), ("od", 1)):
        waves[f"c_{phase}"] = 0.3 * np.sin(np.pi * (position - 0.5 - parity))
        for sampler, pin in history.OUTPUT.items():
            waves[f"q_{phase}_{pin}"] = np.full(t.shape, -0.3)
    slots = history.test_slots()
    for (phase, sampler, past), one in decisions.items():
        slot = slots[(phase, sampler, past)] + frame * history.FRAME_BITS
        edge = history.frame_start(0) + (slot + 0.5) * UI
        level = 0.3 if one else -0.3
        if bad == (phase, sampler, past):
            level = 0.02
        window = (t >= edge + 50e-12) & (t < edge + 250e-12)
        waves[f"q_{phase}_{history.OUTPUT[sampler]}"][window] = level
    return t, waves


def test_frame_decisions_read_each_test_at_its_edge():
    print("each test read 150 ps after its phase's rising clock in its own bit")
    decisions = {key: bool(index % 3 == 0 or index == 7) for index, key in enumerate(history.test_slots())}
    for frame in (0, 2):
        t, waves = clocked(decisions, frame)
        assert history.frame_decisions(t, waves, frame) == decisions


def test_frame_decisions_check_the_input_level():
    print("an input 6 mV from its set level at a sampling edge fails, 3 mV passes")
    decisions = {key: True for key in history.test_slots()}
    levels = {key: 0.001 * index for index, key in enumerate(history.test_slots())}
    t, waves = clocked(decisions)
    for shift, fails in ((0.003, False), (0.006, True)):
        slot = history.test_slots()[("ev", "minus", 0)]
        dif = np.zeros_like(t)
        for key, level in levels.items():
            inside = np.abs(t - history.frame_start(0) - (history.test_slots()[key] + 0.5) * UI) < UI / 2
            dif[inside] = level + (shift if key == ("ev", "minus", 0) else 0.0)
        if fails:
            with pytest.raises(history.HistoryError, match=f"bit {slot}"):
                history.frame_decisions(t, {**waves, "dif": dif}, 0, levels)
        else:
            assert history.frame_decisions(t, {**waves, "dif": dif}, 0, levels) == decisions


def test_frame_decisions_fail_when_undecided_or_off_centre():
    print("an undecided output or a clock edge near a data edge fails")
    decisions = {key: True for key in history.test_slots()}
    t, waves = clocked(decisions, bad=("od", "error", 0))
    with pytest.raises(history.HistoryError, match="undecided"):
        history.frame_decisions(t, waves, 0)
    t, waves = clocked(decisions)
    late = np.interp(t - 0.45 * UI, t, waves["c_ev"])
    with pytest.raises(history.HistoryError, match="near a data edge"):
        history.frame_decisions(t, {**waves, "c_ev": late}, 0)


def write(path, text):
    path.write_text(text)
    return path


def test_read_table_known_answer(tmp_path):
    print("a wrdata table with a header gives time and each column")
    path = write(tmp_path / "frame.txt", "time a b\n0 1 2\n1e-12 3 4\n2e-12 5 6\n")
    t, waves = history.read_table(path, ["a", "b"])
    assert t == pytest.approx([0, 1e-12, 2e-12])
    assert waves["b"] == pytest.approx([2, 4, 6])


@pytest.mark.parametrize("text, word", [
    (None, "wrote no"),
    ("", "empty"),
    ("time a c\n0 1 2\n1e-12 3 4\n", "columns"),
    ("time a b\n0 1 2\n1e-12 x 4\n", "could not convert"),
    ("time a b\n0 1 2\n1e-12 3\n", "table"),
    ("time a b\n0 1 2\n", "table"),
    ("time a b\n0 1 2\n0 3 4\n", "time does not rise"),
])
def test_missing_or_garbled_table_fails(tmp_path, text, word):
    print(f"a table that is {word}: fails")
    path = tmp_path / "frame.txt"
    if text is not None:
        write(path, text)
    with pytest.raises(history.HistoryError, match=word):
        history.read_table(path, ["a", "b"])


def test_clock_vbc_picks_the_worst_pair_in_both_orders():
    print("largest forward Vbc after the data start, from either end of the pair list")
    t = np.linspace(0, 2e-9, 21)
    pairs = history.clock_pairs()
    assert len(pairs) == 24
    for worst in (0, 23):
        waves = {f"vbc{index}": np.full(t.shape, 0.1 + 0.001 * index) for index in range(24)}
        waves[f"vbc{worst}"] = np.where(t > 1e-9, 0.35, 0.2)
        waves["vbc5"] = np.where(t < 0.5e-9, 0.9, 0.0)
        vbc, label = history.clock_vbc(t, waves, 0.6e-9)
        assert vbc == pytest.approx(0.35) and label == pairs[worst][0]
    del waves["vbc7"]
    with pytest.raises(history.HistoryError, match=pairs[7][0]):
        history.clock_vbc(t, waves, 0.6e-9)


def test_simulator_complaints_fail():
    print("a time step too small in a command's output fails, its echoed command does not")
    history.check("ngspice 3 -> resume\nNo. of Data Rows : 2000", "frame")
    with pytest.raises(history.HistoryError, match="too small"):
        history.check("doAnalyses: TRAN:  Timestep too small; time = 1.2e-08", "frame 3")


def test_operating_points_from_block_figures():
    print("alpha from |h1| / 2 in speculative codes, dLev at the full swing, static thresholds code times gain plus offset")
    figures = {"cursors": {0: 0.5, 1: -0.08}, "plus_mv_per_code": 2.0, "minus_mv_per_code": 2.0, "err_mv_per_code": 3.0,
               "plus_offset_mv": 1.0, "minus_offset_mv": -2.0, "err_offset_mv": 4.0}
    codes, amplitude, static = history.operating_points(figures)
    assert amplitude == pytest.approx(0.29)
    assert codes["ev"] == codes["od"] == {"thp": 20, "thm": -20, "trp": 0, "trm": 0, "eth": 97, "etr": 0}
    assert static == pytest.approx({"plus": 0.041, "minus": -0.042, "error": 0.295})
    print("a DAC too weak for the full swing holds the error samplers at its top code")
    weak, _, weak_static = history.operating_points({**figures, "err_mv_per_code": 1.0})
    assert weak["ev"]["eth"] == weak["od"]["eth"] == history.ERROR_FULL_SCALE
    assert weak_static["error"] == pytest.approx(0.259)
    with pytest.raises(history.HistoryError, match="err_offset_mv"):
        history.operating_points({name: value for name, value in figures.items() if name != "err_offset_mv"})
    with pytest.raises(history.HistoryError, match="h0"):
        history.operating_points({**figures, "cursors": {0: 0.5}})
