"""Lane checks of latches, error bits and the model's eye"""

import numpy as np
import pytest

from wasatch import lane, measure, model, spice
from wasatch import slice as rx

UI = lane.UI


# latches through their control lines in ngspice

LATCH_NETLIST = """
.subckt cell d_p d_n q_p q_n vcc vss
xr_p vcc q_p vss rppd w=2u l=1u
xr_n vcc q_n vss rppd w=2u l=1u
.ends cell
.subckt rx_slice vcc vss
xgood a a good_p good_n vcc vss cell
xstuck a a stuck_p stuck_n vcc vss cell
xweak a a weak_p weak_n vcc vss cell
xlate a a late_p late_n vcc vss cell
.ends rx_slice
"""

# each latch's positive output; every negative output sits at 0
LATCH_WAVES = {
    "good": "0 0 1.1n 0.3 1.5n 0.3 1.6n -0.3 2.5n -0.3 2.6n 0.3",
    "stuck": "0 -0.3 0.9n -0.3 1n 0.25",
    "weak": "0 0 1.1n 0.3 1.5n 0.3 1.6n -0.05 2.5n -0.05 2.6n 0.3",
    "late": "0 0.3 0.9n 0.3 1n 0.01 2.1n 0.01 2.2n 0.3 3n 0.3 3.1n -0.3",
}


def latch_deck():
    sources = "\n".join(f"v{name}p {name}_p 0 pwl({points})\nv{name}n {name}_n 0 0"
                        for name, points in LATCH_WAVES.items())
    return f"""Latch checks on known waves
.subckt fake
{sources}
.ends fake
xslice fake
.tran 10p 4n
.control
run
{lane.latch_checks(LATCH_NETLIST, 1e-9, 2e-9)}
.endc
.end
"""


@pytest.fixture(scope="module")
def latch_file(tmp_path_factory):
    folder = tmp_path_factory.mktemp("latches")
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    spice.run(latch_deck(), folder, name="latches", timeout=60)
    return folder / lane.LATCH_FILE


def test_latch_extremes_from_ngspice(latch_file):
    print("latch extremes over the data words, read back from the ngspice run")
    extremes = lane.read_latch_extremes(latch_file)
    assert sorted(extremes) == ["good", "late", "stuck", "weak"]
    assert extremes["good"] == pytest.approx((0.3, -0.3, 0.3), abs=1e-6)
    # the stuck latch was negative only before the window
    assert extremes["stuck"] == pytest.approx((0.25, 0.25, 0.25), abs=1e-6)
    assert extremes["weak"] == pytest.approx((0.3, -0.05, 0.3), abs=1e-6)
    assert extremes["late"][2] == pytest.approx(0.01, abs=1e-3)


def test_stuck_weak_and_late_latches_fail(latch_file):
    print("a stuck, a weak and a late latch each fail once, the healthy one passes")
    faults = measure.latch_faults(lane.read_latch_extremes(latch_file), 0.1)
    assert len(faults) == 3
    assert "stuck never changes sign" in faults[1]
    assert "weak swings only" in faults[2]
    assert "late is undecided" in faults[0]
    assert not any("good" in fault for fault in faults)


def test_latch_file_that_is_missing_or_short_fails(latch_file, tmp_path):
    print("a missing latch file, one without a latch's extreme and one with a latch missing raise")
    with pytest.raises(measure.MeasureError, match="not found"):
        lane.read_latch_extremes(tmp_path / lane.LATCH_FILE)
    lines = latch_file.read_text().splitlines()
    path = tmp_path / "short.txt"
    path.write_text("\n".join(line for line in lines if not line.startswith("latch_low_weak")) + "\n")
    with pytest.raises(measure.MeasureError, match="low extreme of latch weak"):
        lane.read_latch_extremes(path)
    path.write_text("\n".join(line for line in lines if "_weak" not in line) + "\n")
    with pytest.raises(measure.MeasureError, match="3 latches of 4"):
        lane.read_latch_extremes(path)
    path.write_text("\n".join(line if not line.startswith("latch_data_points") else "latch_data_points = 0"
                              for line in lines) + "\n")
    with pytest.raises(measure.MeasureError, match="no data"):
        lane.read_latch_extremes(path)


def test_latch_checks_keep_one_measure_a_latch():
    print("the swing measures stay one a latch, the extremes go to the latch file")
    checks = lane.latch_checks(LATCH_NETLIST, 1e-9, 2e-9)
    assert checks.count("meas tran") == 4
    assert checks.splitlines()[-1].endswith(f"> {lane.LATCH_FILE}")


# error bits against a known CTLE output

OFFSET = 5
T_DATA = 1e-9
WORDS = 8
# levels at the error bits of each word; dLev is 200 mV on the even phase and 250 mV on the odd one
EVEN_LEVELS = [0.215, -0.3, 0.3, 0.175, -0.31, 0.215, 0.29, -0.29]
ODD_LEVELS = [0.235, 0.3, -0.3, 0.235, 0.265, -0.33, 0.21, 0.3]
STILL = {1: 0.0, 0: 0.0}
DLEV = {0: (0.200, 0.005, STILL), 1: (0.250, 0.005, STILL)}


def error_lane():
    """CTLE waves that hold each bit's level over its UI, and the error bits they give at DLEV."""
    bits = OFFSET + rx.WORD_BITS * WORDS + 16
    levels = np.where(np.arange(bits) % 3, 0.3, -0.3)
    for phase, table in ((0, EVEN_LEVELS), (1, ODD_LEVELS)):
        for word, level in enumerate(table):
            levels[OFFSET + rx.WORD_BITS * word + rx.ERR_INDEX[phase]] = level
    t = T_DATA + np.arange(bits * 10) * UI / 10
    v = np.repeat(levels, 10)
    errs = np.array([[int(level > DLEV[phase][0]) for level in table]
                     for phase, table in ((0, EVEN_LEVELS), (1, ODD_LEVELS))])
    return {"t": t, "ctle_p": v / 2, "ctle_n": -v / 2}, errs


def check(errs, thresholds=DLEV):
    waves, _ = error_lane()
    return lane.error_bit_check(waves, errs, OFFSET, T_DATA, {0: UI / 2, 1: UI / 2}, thresholds)


def test_healthy_error_path_passes():
    print("error bits of their own phase's dLev: no mismatch, no fault")
    _, errs = error_lane()
    counts = check(errs)
    assert counts == {0: (0, 0, 8, 4), 1: (0, 0, 8, 3)}
    assert lane.error_path_faults(errs, counts) == []


@pytest.mark.parametrize("phase", [0, 1])
def test_stuck_err_pin_fails(phase):
    print(f"err{phase} stuck low: it never toggles and disagrees with the CTLE output")
    _, errs = error_lane()
    errs[phase] = 0
    faults = lane.error_path_faults(errs, check(errs))
    assert f"err{phase} never toggles over the 8 words compared" in faults
    assert any(f"err{phase} disagrees" in fault for fault in faults)
    assert not any(f"err{1 - phase}" in fault for fault in faults)


@pytest.mark.parametrize("phase", [0, 1])
def test_inverted_err_pin_fails(phase):
    print(f"err{phase} inverted: it toggles, and disagrees on every bit checked")
    _, errs = error_lane()
    errs[phase] = 1 - errs[phase]
    counts = check(errs)
    assert counts[phase][:3] == (8, 0, 8)
    faults = lane.error_path_faults(errs, counts)
    assert faults == [f"err{phase} disagrees with the CTLE output on 8 of 8 bits outside the tolerance about dLev"]


@pytest.mark.parametrize("phase", [0, 1])
def test_constant_pin_with_constant_expectation_is_undecided(phase):
    print(f"err{phase} low where the CTLE output puts every checked bit below dLev: undecided, no fault")
    waves, errs = error_lane()
    high = {0: (0.5, 0.005, STILL), 1: (0.5, 0.005, STILL)}
    errs[:] = 0
    counts = lane.error_bit_check(waves, errs, OFFSET, T_DATA, {0: UI / 2, 1: UI / 2}, high)
    assert counts[phase][3] == 0
    assert lane.error_path_faults(errs, counts) == []
    assert lane.error_toggle_undecided(errs, counts) == [0, 1]
    errs[phase] = 1
    counts = lane.error_bit_check(waves, errs, OFFSET, T_DATA, {0: UI / 2, 1: UI / 2}, high)
    faults = lane.error_path_faults(errs, counts)
    assert any(f"err{phase} disagrees" in fault for fault in faults)


def test_each_phase_is_judged_at_its_own_dlev():
    print("the mean dLev of both phases, or the phases' dLev swapped, mismatch healthy error bits")
    _, errs = error_lane()
    mean = {phase: (0.225, 0.005, STILL) for phase in (0, 1)}
    swapped = {0: DLEV[1], 1: DLEV[0]}
    for thresholds in (mean, swapped):
        counts = check(errs, thresholds)
        assert counts[0][0] >= 2 and counts[1][0] >= 2


def test_bits_within_the_tolerance_are_not_judged():
    print("a level 15 mV from dLev is left unjudged under a 20 mV tolerance, and judged under 5 mV")
    _, errs = error_lane()
    wide = {phase: (level, 0.02, STILL) for phase, (level, _, _) in DLEV.items()}
    counts = check(1 - errs, wide)
    assert counts[0][:3] == (6, 2, 6) and counts[1][:3] == (5, 3, 5)


def previous_signs():
    """Sign of the CTLE output one UI before each error bit, by phase and word."""
    waves, _ = error_lane()
    v = waves["ctle_p"] - waves["ctle_n"]
    signs = {}
    for phase in (0, 1):
        instants = [T_DATA + (OFFSET + rx.WORD_BITS * word + rx.ERR_INDEX[phase] - 0.5) * UI for word in range(WORDS)]
        signs[phase] = np.interp(instants, waves["t"], v) > 0
    return signs


def test_each_bit_is_judged_at_its_threshold_after_the_previous_bit():
    print("dLev 32 mV lower after a 1 and 32 mV higher after a 0: bits in between turn, the others stay")
    _, errs = error_lane()
    signs = previous_signs()
    moves = {1: -0.032, 0: 0.032}
    moved = {phase: (level, tolerance, moves) for phase, (level, tolerance, _) in DLEV.items()}
    expected = errs.copy()
    for phase, table in ((0, EVEN_LEVELS), (1, ODD_LEVELS)):
        for word, level in enumerate(table):
            expected[phase, word] = int(level > DLEV[phase][0] + moves[int(signs[phase][word])])
    turned = int((expected != errs).sum())
    assert turned >= 2
    counts = check(expected, moved)
    assert counts[0][:3] == (0, 0, 8) and counts[1][:3] == (0, 0, 8)

    # the same bits against the still threshold, and with the moves swapped, mismatch
    assert sum(check(expected)[phase][0] for phase in (0, 1)) == turned
    swapped = {phase: (level, tolerance, {1: 0.032, 0: -0.032}) for phase, (level, tolerance, _) in DLEV.items()}
    assert sum(check(expected, swapped)[phase][0] for phase in (0, 1)) >= turned


def test_error_check_without_the_moves_fails():
    print("a phase's dLev without its moves after a 0 and a 1, or with one missing, raises")
    _, errs = error_lane()
    for broken in ({0: DLEV[0], 1: DLEV[1][:2]}, {0: DLEV[0], 1: (0.25, 0.005, {1: 0.0})},
                   {0: (0.2, 0.005, {1: 0.0, 0: "x"}), 1: DLEV[1]}):
        with pytest.raises(measure.MeasureError, match="moves"):
            check(errs, broken)


def test_error_check_without_a_phase_or_a_bit_fails():
    print("no dLev for a phase, or no error bit inside the waves, raise")
    waves, errs = error_lane()
    with pytest.raises(measure.MeasureError):
        lane.error_bit_check(waves, errs, OFFSET, T_DATA, {0: UI / 2, 1: UI / 2}, {0: DLEV[0]})
    with pytest.raises(measure.MeasureError):
        lane.error_bit_check(waves, errs, OFFSET + 10 * rx.WORD_BITS, T_DATA, {0: UI / 2, 1: UI / 2}, DLEV)
    with pytest.raises(measure.MeasureError):
        lane.error_bit_check(waves, errs[:1], OFFSET, T_DATA, {0: UI / 2, 1: UI / 2}, DLEV)


# the model's eye at the samplers' thresholds

LATENCY_UI = 111


def write_eye(path, levels, reverse=False):
    """Eye file whose classes hold the given (lowest one, highest zero) by phase and previous bit."""
    rows = []
    for (phase, previous), (low_one, high_zero) in levels.items():
        for place in range(4):
            # sent bit k is on the even phase when k + LATENCY_UI is odd
            sent = 2 * (8 * previous + 2 * place) + (0 if phase == "ev" else 1) + 40
            rows.append((sent, 1, previous, low_one + 0.01 * place))
            rows.append((sent + 2 * 40, 0, previous, high_zero - 0.01 * place))
    rows.sort(reverse=reverse)
    lines = ["# generated by tests/test_lane_checks.py, an eye file of known classes"]
    lines += [f"{sent} {bit} {previous} {v:.6e}" for sent, bit, previous, v in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


# each class centred on its own threshold, the even phase after a 1 narrowest
LEVELS = {("ev", 0): (0.06, -0.14), ("ev", 1): (0.11, -0.01), ("od", 0): (0.05, -0.15), ("od", 1): (0.16, 0.02)}
THRESHOLDS = {"ev": (-0.04, 0.05), "od": (-0.05, 0.09)}


@pytest.mark.parametrize("reverse", [False, True])
def test_model_margins_at_each_phase_threshold(tmp_path, reverse):
    print("model eye: each class at its own phase's threshold, in either row order")
    path = write_eye(tmp_path / "known.eye", LEVELS, reverse)
    margins = model.eye_margins(path, THRESHOLDS, LATENCY_UI)
    assert margins == pytest.approx({("ev", 0): 0.10, ("ev", 1): 0.06, ("od", 0): 0.10, ("od", 1): 0.07}, abs=1e-9)
    assert model.eye_from_file(path, THRESHOLDS, LATENCY_UI) == pytest.approx(0.12, abs=1e-9)


def test_model_eye_takes_the_worse_class_in_both_orders(tmp_path):
    print("the worse class on the odd phase after a 0, then on the even phase after a 1")
    for worse, expected, free in ((("od", 0), 0.03, 0.12), (("ev", 1), 0.02, 0.08)):
        levels = dict(LEVELS)
        low_one, high_zero = levels[worse]
        levels[worse] = (low_one - 0.07 if worse == ("od", 0) else low_one - 0.04, high_zero)
        path = write_eye(tmp_path / "worse.eye", levels)
        margins = model.eye_margins(path, THRESHOLDS, LATENCY_UI)
        assert min(margins, key=margins.get) == worse
        assert margins[worse] == pytest.approx(expected, abs=1e-9)
        assert model.eye_from_file(path, THRESHOLDS, LATENCY_UI) == pytest.approx(2 * expected, abs=1e-9)
        # a free threshold would read the class's whole opening
        assert model.eye_from_file(path) == pytest.approx(free, abs=1e-9)


def test_model_eye_sees_swapped_thresholds(tmp_path):
    print("the +alpha and -alpha thresholds swapped, or the phases swapped, move the model's eye")
    path = write_eye(tmp_path / "known.eye", LEVELS)
    right = model.eye_from_file(path, THRESHOLDS, LATENCY_UI)
    signs = {phase: (after_one, after_zero) for phase, (after_zero, after_one) in THRESHOLDS.items()}
    assert model.eye_from_file(path, signs, LATENCY_UI) < 0 < right
    phases = {"ev": THRESHOLDS["od"], "od": THRESHOLDS["ev"]}
    assert model.eye_from_file(path, phases, LATENCY_UI) < right - 0.05
    assert model.eye_from_file(path, THRESHOLDS, LATENCY_UI + 1) < right - 0.05


def test_model_phase_follows_the_slice_bit_order():
    print("the model's even phase holds the even error bit's place in the word, the odd phase the odd one's")
    for word in range(4):
        for phase, expected in ((0, True), (1, False)):
            sent = rx.WORD_BITS * word + rx.ERR_INDEX[phase] - LATENCY_UI
            assert bool(model.even_phase(sent, LATENCY_UI)) is expected
            assert bool(model.even_phase(sent + 1, LATENCY_UI)) is not expected


def test_model_eye_without_its_inputs_fails(tmp_path):
    print("no thresholds for a phase, no latency, a missing file or a phase without rows raise")
    path = write_eye(tmp_path / "known.eye", LEVELS)
    with pytest.raises(model.ModelError, match="od"):
        model.eye_margins(path, {"ev": THRESHOLDS["ev"]}, LATENCY_UI)
    with pytest.raises(model.ModelError, match="latency"):
        model.eye_from_file(path, THRESHOLDS)
    with pytest.raises(model.ModelError, match="whole number"):
        model.eye_margins(path, THRESHOLDS, 110.5)
    with pytest.raises(model.ModelError, match="not found"):
        model.eye_margins(tmp_path / "none.eye", THRESHOLDS, LATENCY_UI)
    with pytest.raises(model.ModelError, match="not finite"):
        model.eye_margins(path, {"ev": (np.nan, 0.05), "od": THRESHOLDS["od"]}, LATENCY_UI)
    even = write_eye(tmp_path / "even.eye", {key: value for key, value in LEVELS.items() if key[0] == "ev"})
    with pytest.raises(model.ModelError, match="od phase"):
        model.eye_margins(even, THRESHOLDS, LATENCY_UI)
