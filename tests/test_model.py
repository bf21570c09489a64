"""Slice model tests"""

import importlib.util
import math
import subprocess
import tempfile
from pathlib import Path

import numpy as np
import pytest

from pulses import nyquist_pulse
from wasatch import model, prbs

ROOT = Path(__file__).resolve().parent.parent
# parameter and eye files the tests write, in a folder of their own
CASES = Path(tempfile.mkdtemp(prefix="wasatch_model_cases_"))
GENERATOR = "tests/test_model.py through wasatch.model.write_params"
UI = 100e-12
G_TH_MV = 2.0
G_TRIM_MV = 1.0
LATENCY_UI = 80
WAKE_NS = 300.0
WAKE_WORDS = math.ceil(WAKE_NS / 3.2)
OFFSETS_MV = [3.0, -2.0, 1.0, -4.0, 2.0, -1.0]
FIGURES = ("words", "ones_even", "ones_odd", "ones_err0", "ones_err1")

# pulse cursors in volts; the levels of +-1 symbols are half of them
TYPICAL = {-1: 0.010, 0: 0.200, 1: 0.100, 2: 0.020, 3: -0.008, 4: 0.004}
LARGE_H1 = {-1: 0.010, 0: 0.200, 1: 0.160, 2: 0.040, 3: 0.010}

spec = importlib.util.spec_from_file_location("budget", ROOT / "model" / "budget.py")
budget = importlib.util.module_from_spec(spec)
spec.loader.exec_module(budget)


def write_case(name, cursors, offsets_mv=OFFSETS_MV, noise_mv=1.0):
    return model.write_params(CASES / name, "tt", {7: nyquist_pulse(cursors)}, G_TH_MV, G_TRIM_MV,
                              offsets_mv, LATENCY_UI, WAKE_NS, noise_mv=noise_mv, jitter_ps=0.8,
                              seed=1, generator=GENERATOR)


def codes(alpha, ev_eth=0, od_eth=0):
    """Thresholds at +-alpha, error thresholds as given, trims cancelling OFFSETS_MV."""
    trims = [round(offset / G_TRIM_MV) for offset in OFFSETS_MV]
    return {
        "ev_thp": alpha, "ev_thm": -alpha, "ev_eth": ev_eth,
        "od_thp": alpha, "od_thm": -alpha, "od_eth": od_eth,
        "ev_trp": trims[0], "ev_trm": trims[1], "ev_etr": trims[2],
        "od_trp": trims[3], "od_trm": trims[4], "od_etr": trims[5],
    }


@pytest.fixture(scope="module")
def binary(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model_tb")
    return model.build(folder, "model_tb", model.MODEL_SOURCES + [model.TESTBENCH])


def run_words(binary, params, folder, name, cycles, **plusargs):
    words = folder / f"{name}.words"
    arguments = {"params": params, "cycles": cycles, "wordfile": words, **plusargs}
    figures = model.run(binary, arguments, figures=FIGURES, timeout_cycles=cycles + 10)
    index, dout, err = model.read_words(words)
    assert index[0] == 0 and index.size == cycles
    return figures, dout, err


def data_errors(dout, err, first_word, last_word=None, inverted=False):
    """Errors against the far end's PRBS-7 over words first_word to last_word - 1."""
    bits, _ = model.received_bits(dout, err)
    received = np.arange(bits.size)
    sent = received - LATENCY_UI
    last_word = dout.size if last_word is None else last_word
    chosen = (received >= 32 * first_word) & (received < 32 * last_word) & (sent >= 0)
    reference = prbs.generate(bits.size) ^ int(inverted)
    return int(np.count_nonzero(bits[chosen] != reference[sent[chosen]])), int(np.count_nonzero(chosen))


def test_prbs_error_free_and_error_bits_at_their_index(binary, tmp_path):
    print("PRBS-7 through the typical pulse at +-alpha, no noise or jitter")
    params = write_case("model_typical.params", TYPICAL)
    alpha = round(TYPICAL[1] / 2 / (G_TH_MV * 1e-3))
    eye = tmp_path / "typical.eye"
    ev_eth, od_eth = 75, 70
    _, dout, err = run_words(binary, params, tmp_path, "typical", WAKE_WORDS + 120,
                             far_mode=1, no_noise=None, no_jitter=None, eyefile=eye,
                             **codes(alpha, ev_eth, od_eth))
    errors, compared = data_errors(dout, err, WAKE_WORDS)
    print(f"  {errors} errors in {compared} bits")
    assert compared > 3000 and errors == 0

    # the inverted pattern is inverted data
    _, inverted_dout, inverted_err = run_words(binary, params, tmp_path, "inverted", WAKE_WORDS + 20,
                                               far_mode=2, no_noise=None, no_jitter=None, **codes(alpha))
    assert data_errors(inverted_dout, inverted_err, WAKE_WORDS, inverted=True)[0] == 0

    # each error bit is its sampler's decision of the bit at UI 9 or 10 of the word
    index, _, _, v = model.read_eye(eye)
    level = dict(zip(index.tolist(), v.tolist()))
    _, errors_by_word = model.received_bits(dout, err)
    checked, ones = 0, 0
    for word in range(WAKE_WORDS, dout.size):
        for phase, (place, code) in enumerate(((9, ev_eth), (10, od_eth))):
            sent = 32 * word + place - LATENCY_UI
            if sent not in level:
                continue
            expected = int(level[sent] > code * G_TH_MV * 1e-3)
            assert errors_by_word[word, phase] == expected, f"word {word} err[{phase}]"
            checked += 1
            ones += expected
    print(f"  {checked} error bits checked, {ones} of them 1")
    assert checked > 200 and 0 < ones < checked


def test_dfe_is_needed_for_a_large_first_post_cursor(binary, tmp_path):
    print("large h1: error-free at alpha = h1, errors at alpha = 0")
    params = write_case("model_large_h1.params", LARGE_H1)
    alpha = round(LARGE_H1[1] / 2 / (G_TH_MV * 1e-3))
    results = {}
    for name, value in (("unrolled", alpha), ("flat", 0)):
        _, dout, err = run_words(binary, params, tmp_path, name, WAKE_WORDS + 60,
                                 far_mode=1, no_noise=None, no_jitter=None, **codes(value))
        results[name] = data_errors(dout, err, WAKE_WORDS)
        print(f"  alpha {value}: {results[name][0]} errors in {results[name][1]} bits")
    assert results["unrolled"][0] == 0
    assert results["flat"][0] > 0.01 * results["flat"][1]


def test_eye_file_matches_the_budget(binary, tmp_path):
    print("model eye against the budget's worst-case eye from the same file")
    params = write_case("model_typical.params", TYPICAL)
    eye = tmp_path / "eye.eye"
    alpha = round(TYPICAL[1] / 2 / (G_TH_MV * 1e-3))
    run_words(binary, params, tmp_path, "eye", WAKE_WORDS + 40, far_mode=1, no_noise=None,
              no_jitter=None, eyefile=eye, **codes(alpha))
    measured = model.eye_from_file(eye)
    _, pulses = budget.read_params(params)
    predicted = budget.worst_eye(*pulses[7])
    print(f"  model {measured * 1e3:.2f} mV, budget {predicted * 1e3:.2f} mV")
    assert measured == pytest.approx(predicted, rel=0.01)
    assert measured == pytest.approx(0.200 - 0.010 - 0.020 - 0.008 - 0.004, rel=0.01)


def test_eye_file_of_a_long_tail_matches_the_prbs_eye(binary, tmp_path):
    print("long tail: model eye against the budget's PRBS-7 eye, worst case below both")
    tail = {index: 0.03 * 0.7 ** (index - 2) for index in range(2, 41)}
    params = write_case("model_long_tail.params", {-1: 0.02, 0: 0.25, 1: 0.08, **tail})
    eye = tmp_path / "tail.eye"
    run_words(binary, params, tmp_path, "tail", WAKE_WORDS + 40, far_mode=1, no_noise=None,
              no_jitter=None, eyefile=eye, **codes(20))
    measured = model.eye_from_file(eye)
    _, pulses = budget.read_params(params)
    pattern = budget.prbs_eye(*pulses[7])
    worst = budget.worst_eye(*pulses[7])
    print(f"  model {measured * 1e3:.2f} mV, PRBS-7 {pattern * 1e3:.2f} mV, worst {worst * 1e3:.2f} mV")
    assert measured == pytest.approx(pattern, rel=0.01)
    assert worst < measured - 0.005


@pytest.mark.parametrize("offset_ps", [12.0, -12.0])
def test_eye_file_at_an_offset_instant(binary, tmp_path, offset_ps):
    print(f"eye read {offset_ps:+.0f} ps from the nominal instant, against the budget at that offset")
    tail = {index: 0.03 * 0.7 ** (index - 2) for index in range(2, 41)}
    params = write_case("model_offset_eye.params", {-1: 0.02, 0: 0.25, 1: 0.08, **tail})
    eye = tmp_path / "offset.eye"
    run_words(binary, params, tmp_path, "offset", WAKE_WORDS + 40, far_mode=1, no_noise=None,
              no_jitter=None, eyefile=eye, eye_offset_ps=offset_ps, **codes(20))
    measured = model.eye_from_file(eye)
    _, pulses = budget.read_params(params)
    shifted = budget.prbs_eye(*pulses[7], offset=offset_ps * 1e-12)
    centred = budget.prbs_eye(*pulses[7])
    print(f"  model {measured * 1e3:.2f} mV, budget at the offset {shifted * 1e3:.2f} mV, at the centre {centred * 1e3:.2f} mV")
    assert measured == pytest.approx(shifted, rel=0.01)
    assert abs(shifted - centred) > 0.02 * centred


def fifty_percent_point(trims, fractions):
    for (low, high), (above, below) in zip(zip(trims, trims[1:]), zip(fractions, fractions[1:])):
        if above >= 0.5 > below:
            return low + (above - 0.5) / (above - below) * (high - low)
    raise AssertionError(f"ones fraction never crosses 50 %: {fractions}")


@pytest.mark.parametrize("sampler, offset", [("ev_trp", 10.0), ("od_trm", -7.0)])
def test_trim_sweep_finds_sampler_offset(binary, tmp_path, sampler, offset):
    print(f"idle line with noise: {sampler} sweep finds a {offset:+.0f} mV offset")
    offsets = [0.0] * 6
    if sampler == "ev_trp":
        offsets[0] = offset
        parking = {"od_thp": -63, "od_thm": -63}
        count = "ones_even"
    else:
        offsets[4] = offset
        parking = {"ev_thp": 63, "ev_thm": 63}
        count = "ones_odd"
    params = write_case(f"model_offset_{sampler}.params", TYPICAL, offsets_mv=offsets)

    trims = list(range(int(offset) - 4, int(offset) + 5))
    fractions = []
    for trim in trims:
        figures = model.run(binary, {"params": params, "cycles": WAKE_WORDS + 200, "skip": WAKE_WORDS,
                                     "far_mode": 0, sampler: trim, **parking},
                            figures=FIGURES, timeout_cycles=WAKE_WORDS + 210)
        fractions.append(figures[count] / (16 * figures["words"]))
    print("  ones fraction by trim: " + ", ".join(f"{t}: {f:.3f}" for t, f in zip(trims, fractions)))
    assert fractions[0] > 0.99 and fractions[-1] < 0.01
    assert fifty_percent_point(trims, fractions) == pytest.approx(offset, abs=0.3)

    # one code either side is one sigma of the 1 mV noise
    centre = trims.index(int(offset))
    assert fractions[centre - 1] == pytest.approx(0.841, abs=0.03)
    assert fractions[centre + 1] == pytest.approx(0.159, abs=0.03)


@pytest.mark.parametrize("park, shown", [(-63, 1), (63, 0)])
def test_parked_odd_pair_shows_one_even_sampler(binary, tmp_path, park, shown):
    print(f"odd pair parked at {park:+d}: the even data is the even {'+' if shown else '-'} sampler")
    params = write_case("model_typical.params", TYPICAL)

    # the + sampler always decides 1 and the - sampler always 0
    arguments = {"params": params, "cycles": WAKE_WORDS + 100, "skip": WAKE_WORDS, "far_mode": 0,
                 "ev_thp": -30, "ev_thm": 30, "od_thp": park, "od_thm": park}
    figures = model.run(binary, arguments, figures=FIGURES, timeout_cycles=WAKE_WORDS + 110)
    bits = 16 * figures["words"]
    assert figures["ones_even"] == shown * bits
    assert figures["ones_odd"] == shown * bits

    # with its threshold at 0 and its offset trimmed the + sampler decides on noise alone
    arguments.update(ev_thp=0, ev_trp=round(OFFSETS_MV[0] / G_TRIM_MV))
    figures = model.run(binary, arguments, figures=FIGURES, timeout_cycles=WAKE_WORDS + 110)
    fraction = figures["ones_even"] / bits
    assert (0.4 < fraction < 0.6) if shown else fraction == 0


def test_sleep_zeroes_outputs_then_wakes_after_the_settling_time(binary, tmp_path):
    print(f"sleep: zero words while asleep, random for {WAKE_WORDS} words, then data")
    params = write_case("model_typical.params", TYPICAL)
    alpha = round(TYPICAL[1] / 2 / (G_TH_MV * 1e-3))
    asleep, awake = WAKE_WORDS + 40, WAKE_WORDS + 50
    _, dout, err = run_words(binary, params, tmp_path, "sleep", awake + WAKE_WORDS + 40,
                             far_mode=1, sleep_from=asleep, sleep_to=awake, **codes(alpha))
    assert np.all(dout[asleep:awake] == 0) and np.all(err[asleep:awake] == 0)
    assert data_errors(dout, err, WAKE_WORDS, asleep)[0] == 0
    assert data_errors(dout, err, awake + WAKE_WORDS)[0] == 0

    # the last words of each settling time are noise, not data
    for first in (0, awake):
        assert data_errors(dout, err, first + WAKE_WORDS - 1, first + WAKE_WORDS)[0] > 4
    assert np.count_nonzero(dout[awake:awake + WAKE_WORDS]) > WAKE_WORDS // 2


def test_jitter_moves_the_decision_through_the_slope(binary, tmp_path):
    print("6 ps rms jitter on a rising edge: the error sampler's ones fraction follows the slope")
    t, pulse = nyquist_pulse(TYPICAL)
    params = model.write_params(CASES / "model_slope.params", "tt", {7: (t + 25e-12, pulse)}, G_TH_MV,
                                G_TRIM_MV, OFFSETS_MV, LATENCY_UI, WAKE_NS, noise_mv=1.0, jitter_ps=6.0,
                                seed=3, generator=GENERATOR)
    table_t, table_p = budget.read_params(params)[1][7]
    word = 0x32D2C6A5
    place = (9 - LATENCY_UI) % 32
    assert (word >> place) & 1 and not (word >> (place - 1)) & 1

    # v of the bit that err[0] samples, at a given decision offset
    first, last = int(np.ceil(table_t[0] / UI - 1e-9)), int(np.floor(table_t[-1] / UI + 1e-9))
    def level(offset):
        return sum((((word >> ((place - k) % 32)) & 1) - 0.5) * np.interp(k * UI + offset, table_t, table_p)
                   for k in range(first, last + 1))
    sigma = 6e-12
    slope = (level(1e-12) - level(-1e-12)) / 2e-12
    assert slope * sigma > 4e-3
    jitters = np.linspace(-6 * sigma, 6 * sigma, 1201)
    weights = np.exp(-0.5 * (jitters / sigma) ** 2)
    values = np.array([level(offset) for offset in jitters])

    for step in (1.0, -0.5):
        threshold_mv = (level(0.0) + step * slope * sigma) * 1e3
        code = int(np.floor(threshold_mv / G_TH_MV))
        trim = round(threshold_mv - code * G_TH_MV + OFFSETS_MV[2])
        applied = (code * G_TH_MV + trim * G_TRIM_MV - OFFSETS_MV[2]) * 1e-3
        expected = float(np.sum(weights * (values > applied)) / np.sum(weights))
        figures = model.run(binary, {"params": params, "cycles": WAKE_WORDS + 800, "skip": WAKE_WORDS,
                                     "far_mode": 3, "far_word": f"{word:08x}", "no_noise": None,
                                     "ev_eth": code, "ev_etr": trim},
                            figures=FIGURES, timeout_cycles=WAKE_WORDS + 810)
        measured = figures["ones_err0"] / figures["words"]
        print(f"  threshold {step:+.1f} sigma: ones {measured:.3f}, expected {expected:.3f}")
        assert measured == pytest.approx(expected, abs=0.05)


def test_missing_parameter_stops_the_run(binary, tmp_path):
    print("a parameter file without g_trim_mv stops the model")
    good = write_case("model_typical.params", TYPICAL).read_text().splitlines()
    path = CASES / "model_missing.params"
    header = "# generated by tests/test_model.py, g_trim_mv left out on purpose"
    path.write_text("\n".join([header] + [line for line in good[1:] if not line.startswith("g_trim_mv")]) + "\n")
    with pytest.raises(model.ModelError, match="g_trim_mv missing"):
        model.run(binary, {"params": path, "cycles": 5}, figures=FIGURES, timeout_cycles=20)


def test_missing_pulse_for_the_boost_code_stops_the_run(binary):
    print("boost code 3 without a pulse response stops the model")
    params = write_case("model_typical.params", TYPICAL)
    with pytest.raises(model.ModelError, match="no pulse response for boost code 3"):
        model.run(binary, {"params": params, "cycles": 5, "boost": 3}, figures=FIGURES, timeout_cycles=20)


def test_floating_code_pin_stops_a_four_state_run(tmp_path):
    print("a code pin left X stops the model in Icarus")
    params = write_case("model_typical.params", TYPICAL)
    image = model.build_icarus(tmp_path, "model_tb", model.MODEL_SOURCES + [model.TESTBENCH])
    with pytest.raises(model.ModelError, match="code pin is X"):
        model.run(image, {"params": params, "cycles": 2, "x_code": None}, figures=FIGURES, timeout_cycles=10)
    figures = model.run(image, {"params": params, "cycles": 2}, figures=FIGURES, timeout_cycles=10)
    assert figures["words"] == 2


def test_run_fails_on_a_missing_figure_and_a_time_out(binary):
    print("a figure the testbench does not print, and a run past its time-out, fail")
    params = write_case("model_typical.params", TYPICAL)
    with pytest.raises(model.ModelError, match="printed no eye_height"):
        model.run(binary, {"params": params, "cycles": 3}, figures=("eye_height",), timeout_cycles=10)
    with pytest.raises(model.ModelError, match="time-out"):
        model.run(binary, {"params": params, "cycles": 50}, figures=FIGURES, timeout_cycles=10)


def test_build_fails_clearly(tmp_path, monkeypatch):
    print("a broken source or a missing Verilator fails the build")
    broken = tmp_path / "broken.sv"
    broken.write_text("module broken; wire [3:0 x; endmodule\n")
    with pytest.raises(model.ModelError, match="build of broken failed"):
        model.build(tmp_path / "obj", "broken", [broken], cache=tmp_path / "cache")
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(model.ModelError, match="verilator is not on PATH"):
        model.build(tmp_path / "obj", "broken", [broken], cache=tmp_path / "cache")


def test_build_cache_reuses_and_rebuilds(tmp_path, capsys):
    print("a second build of the same sources reuses the first, and a changed source builds afresh")
    source = tmp_path / "tiny.sv"
    source.write_text('module tiny; initial begin $display("tiny = 1"); $finish; end endmodule\n')
    cache = tmp_path / "cache"
    first = model.build(tmp_path / "a", "tiny", [source], cache=cache)
    built = first.stat().st_mtime_ns
    second = model.build(tmp_path / "b", "tiny", [source], cache=cache)
    assert second == first and second.stat().st_mtime_ns == built
    assert "using the Verilator build of tiny" in capsys.readouterr().out

    source.write_text('module tiny; initial begin $display("tiny = 2"); $finish; end endmodule\n')
    third = model.build(tmp_path / "c", "tiny", [source], cache=cache)
    assert third != first and first.is_file()
    assert "tiny = 2" in subprocess.run([str(third)], capture_output=True, text=True).stdout
    assert "tiny = 1" in subprocess.run([str(first)], capture_output=True, text=True).stdout


def test_build_cache_keeps_no_failed_build(tmp_path):
    print("a failed build leaves nothing in the cache, and the mended source then builds")
    source = tmp_path / "tiny.sv"
    source.write_text("module tiny; wire [3:0 x; endmodule\n")
    cache = tmp_path / "cache"
    with pytest.raises(model.ModelError, match="build of tiny failed"):
        model.build(tmp_path / "a", "tiny", [source], cache=cache)
    assert not [path for path in cache.iterdir() if path.is_dir()]
    source.write_text('module tiny; initial begin $display("tiny = 3"); $finish; end endmodule\n')
    executable = model.build(tmp_path / "a", "tiny", [source], cache=cache)
    assert "tiny = 3" in subprocess.run([str(executable)], capture_output=True, text=True).stdout


def test_write_params_refuses_bad_input():
    print("write_params refuses a short pulse and a wrong offset count")
    t, pulse = nyquist_pulse(TYPICAL)
    short = t < 30 * UI
    with pytest.raises(model.ModelError, match="UI are needed"):
        model.write_params(CASES / "unused.params", "tt", {7: (t[short], pulse[short])}, 2, 1, OFFSETS_MV, 80, 300)
    with pytest.raises(model.ModelError, match="six sampler offsets"):
        model.write_params(CASES / "unused.params", "tt", {7: (t, pulse)}, 2, 1, OFFSETS_MV[:5], 80, 300)
    assert not (CASES / "unused.params").exists()


def write_eye(path, openings, reverse=False):
    """Eye file whose four conditioned openings are given by (parity, previous)."""
    rows = []
    for (parity, previous), opening in openings.items():
        for index in range(4):
            sent = 2 * (10 * parity + index) + parity + 40
            rows.append((sent, 1, previous, 0.5 * opening + 0.01 * index))
            rows.append((sent + 100, 0, previous, -0.5 * opening - 0.01 * index))
    rows.sort(reverse=reverse)
    lines = ["# generated by tests/test_model.py, an eye file of known openings"]
    lines += [f"{sent} {bit} {previous} {v:.6e}" for sent, bit, previous, v in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.mark.parametrize("reverse", [False, True])
def test_eye_from_a_known_file_in_every_order(reverse):
    print("eye from a known file: the smallest of four openings wherever it sits")
    groups = [(0, 0), (0, 1), (1, 0), (1, 1)]
    for worst in range(4):
        openings = {group: 0.12 + 0.01 * place for place, group in enumerate(groups)}
        openings[groups[worst]] = 0.05
        path = write_eye(CASES / "model_eye_known.txt", openings, reverse)
        assert model.eye_openings(path) == pytest.approx(openings)
        assert model.eye_from_file(path) == pytest.approx(0.05)


def test_garbled_eye_file_fails(tmp_path):
    print("a garbled, short or missing eye file is refused")
    with pytest.raises(model.ModelError, match="not found"):
        model.eye_from_file(tmp_path / "none.eye")
    path = tmp_path / "garbled.eye"
    path.write_text("# eye\n1 1 0 0.1\n2 x 0 0.2\n")
    with pytest.raises(model.ModelError, match="garbled"):
        model.eye_from_file(path)
    path.write_text("# eye\n1 1 0 0.1\n3 0 0 -0.1\n")
    with pytest.raises(model.ModelError, match="no ones and zeros"):
        model.eye_from_file(path)
