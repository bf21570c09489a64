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


def write_case(name, cursors, offsets_mv=OFFSETS_MV, noise_mv=1.0, threshold_mv=G_TH_MV, trim_mv=G_TRIM_MV,
               after_one_mv=0.0, after_zero_mv=0.0):
    return model.write_params(CASES / name, "tt", {7: nyquist_pulse(cursors)},
                              model.samplers(threshold_mv, trim_mv, offsets_mv, after_one_mv, after_zero_mv),
                              LATENCY_UI, WAKE_NS,
                              noise_mv=noise_mv, jitter_ps=0.8, seed=1, generator=GENERATOR)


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
    params = model.write_params(CASES / "model_slope.params", "tt", {7: (t + 25e-12, pulse)},
                                model.samplers(G_TH_MV, G_TRIM_MV, OFFSETS_MV), LATENCY_UI, WAKE_NS, noise_mv=1.0,
                                jitter_ps=6.0, seed=3, generator=GENERATOR)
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


@pytest.mark.parametrize("name", ["trim_od_error_mv_per_code", "after_one_ev_minus_mv", "after_zero_od_plus_mv",
                                  "threshold_od_plus_mv_per_code"])
def test_missing_parameter_stops_the_run(binary, name):
    print(f"a parameter file without {name} stops the model")
    good = write_case("model_typical.params", TYPICAL).read_text().splitlines()
    path = CASES / "model_missing.params"
    header = f"# generated by tests/test_model.py, {name} left out on purpose"
    path.write_text("\n".join([header] + [line for line in good[1:] if not line.startswith(name + " ")]) + "\n")
    with pytest.raises(model.ModelError, match=f"{name} missing"):
        model.run(binary, {"params": path, "cycles": 5}, figures=FIGURES, timeout_cycles=20)


@pytest.mark.parametrize("name, value, message", [
    ("after_zero_od_error_mv", "x3", "has no number"),
    ("trim_ev_plus_mv_per_code", "0", "DAC gains of the ev_plus sampler"),
    ("threshold_od_minus_mv_per_code", "-1.9", "DAC gains of the od_minus sampler"),
])
def test_garbled_parameter_stops_the_run(binary, name, value, message):
    print(f"{name} given as {value} stops the model")
    good = write_case("model_typical.params", TYPICAL).read_text().splitlines()
    path = CASES / "model_garbled.params"
    lines = [f"{name} {value}" if line.startswith(name + " ") else line for line in good[1:]]
    path.write_text("\n".join([f"# generated by tests/test_model.py, {name} garbled on purpose"] + lines) + "\n")
    with pytest.raises(model.ModelError, match=message):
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
    print("write_params refuses a short pulse, a wrong offset count, a missing field and a bad gain")
    t, pulse = nyquist_pulse(TYPICAL)
    short = t < 30 * UI
    table = model.samplers(2, 1, OFFSETS_MV)
    with pytest.raises(model.ModelError, match="UI are needed"):
        model.write_params(CASES / "unused.params", "tt", {7: (t[short], pulse[short])}, table, 80, 300)
    with pytest.raises(model.ModelError, match="six sampler offset values"):
        model.samplers(2, 1, OFFSETS_MV[:5])
    without = {name: dict(entry) for name, entry in table.items()}
    del without["od_error"]["after_zero"]
    with pytest.raises(model.ModelError, match="od_error has no after_zero"):
        model.write_params(CASES / "unused.params", "tt", {7: (t, pulse)}, without, 80, 300)
    with pytest.raises(model.ModelError, match="exactly ev_plus"):
        model.write_params(CASES / "unused.params", "tt", {7: (t, pulse)},
                           {name: entry for name, entry in table.items() if name != "ev_minus"}, 80, 300)
    with pytest.raises(model.ModelError, match="trim gain must be positive"):
        model.write_params(CASES / "unused.params", "tt", {7: (t, pulse)}, model.samplers(2, [1, 1, 0, 1, 1, 1], 0),
                           80, 300)
    with pytest.raises(model.ModelError, match="not a finite number"):
        model.write_params(CASES / "unused.params", "tt", {7: (t, pulse)},
                           {**table, "ev_error": {**table["ev_error"], "offset": "1.0"}}, 80, 300)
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


# unequal gains, offsets and threshold moves of both signs, in the order of model.SAMPLERS
SAMPLER_GAINS_MV = [1.9, 2.1, 2.0, 1.8, 2.2, 1.95]
SAMPLER_TRIMS_MV = [2.0, 1.5, 3.0, 2.5, 2.0, 3.2]
SAMPLER_OFFSETS_MV = [4.0, -3.0, 6.0, -5.0, 2.0, -7.0]
SAMPLER_AFTER_ONE_MV = [3.0, -2.0, -4.0, 1.0, 4.0, -3.0]
SAMPLER_AFTER_ZERO_MV = [-1.0, 2.5, 21.0, 0.5, -3.0, 26.0]
SAMPLER_CODES = {"ev_thp": 12, "ev_thm": -14, "ev_eth": 60, "od_thp": 9, "od_thm": -11, "od_eth": 55,
                 "ev_trp": 3, "ev_trm": -2, "ev_etr": 5, "od_trp": -4, "od_trm": 1, "od_etr": -6}
SAMPLER_PINS = (("thp", "trp"), ("thm", "trm"), ("eth", "etr"))


def read_decisions(path):
    rows = np.loadtxt(path, comments="#", ndmin=2)
    return {int(row[0]): row[1:] for row in rows}


def test_each_sampler_takes_its_own_gains_offset_and_history(binary, tmp_path):
    print("six samplers of unequal gains, offsets and threshold moves: each level past its threshold as set")
    params = write_case("model_samplers.params", TYPICAL, offsets_mv=SAMPLER_OFFSETS_MV,
                        threshold_mv=SAMPLER_GAINS_MV, trim_mv=SAMPLER_TRIMS_MV, after_one_mv=SAMPLER_AFTER_ONE_MV,
                        after_zero_mv=SAMPLER_AFTER_ZERO_MV)
    eye, decisions = tmp_path / "samplers.eye", tmp_path / "samplers.decisions"
    run_words(binary, params, tmp_path, "samplers", WAKE_WORDS + 40, far_mode=1, no_noise=None, no_jitter=None,
              eyefile=eye, decisionfile=decisions, **SAMPLER_CODES)
    index, bit, previous, v = model.read_eye(eye)
    table = read_decisions(decisions)
    checked = {0: 0, 1: 0}
    for sent, before, level in zip(index.tolist(), previous.tolist(), v.tolist()):
        phase, _, data, *margins = table[sent]
        phase = int(phase)
        for place, (code, trim) in enumerate(SAMPLER_PINS):
            which = 3 * phase + place
            side = model.SAMPLERS[which][:2]
            threshold = (SAMPLER_GAINS_MV[which] * SAMPLER_CODES[f"{side}_{code}"]
                         + SAMPLER_TRIMS_MV[which] * SAMPLER_CODES[f"{side}_{trim}"]
                         + (SAMPLER_AFTER_ONE_MV if before else SAMPLER_AFTER_ZERO_MV)[which]
                         - SAMPLER_OFFSETS_MV[which])
            assert margins[place] == pytest.approx(level - 1e-3 * threshold, abs=1e-7), \
                f"bit {sent}, sampler {model.SAMPLERS[which]}"
        checked[phase] += 1
    print(f"  {checked[0]} even and {checked[1]} odd bits checked")
    assert min(checked.values()) > 300


def error_bit_level(params, word, place):
    """Level of the bit that err[0] samples in a repeated far-end word, at the nominal instant."""
    table_t, table_p = budget.read_params(params)[1][7]
    first, last = int(np.ceil(table_t[0] / UI - 1e-9)), int(np.floor(table_t[-1] / UI + 1e-9))
    return sum((((word >> ((place - k) % 32)) & 1) - 0.5) * np.interp(k * UI, table_t, table_p)
               for k in range(first, last + 1))


# err[0] samples a 1 after a 0 of this word, at a margin of about 6 mV from its code and trim
ERROR_WORD = 0x32D2C6A5
ERROR_TRIM_MV = 3.0


@pytest.mark.parametrize("margin_mv, trim_code, after_one_mv, after_zero_mv, offset_mv, ones", [
    (6.0, 0, 0.0, 0.0, 0.0, True),
    (-6.0, 0, 0.0, 0.0, 0.0, False),
    (6.0, 0, -20.0, 20.0, 0.0, False),
    (-6.0, 0, 20.0, -20.0, 0.0, True),
    (6.0, 0, 0.0, 0.0, -12.0, False),
    (-6.0, 0, 0.0, 0.0, 12.0, True),
    (6.0, 4, 0.0, 0.0, 0.0, True),
    (-6.0, 8, 0.0, 0.0, 0.0, False),
    (-6.0, -8, 0.0, 0.0, 0.0, False),
])
def test_error_bit_follows_offset_trim_and_move_after_a_zero(binary, margin_mv, trim_code, after_one_mv,
                                                             after_zero_mv, offset_mv, ones):
    print(f"err[0] on a 1 after a 0, {margin_mv:+.0f} mV from code and {trim_code:+d} trim codes of 3 mV, move "
          f"{after_zero_mv:+.0f} mV after a 0 and {after_one_mv:+.0f} mV after a 1, offset {offset_mv:+.0f} mV: "
          f"always {int(ones)}")
    place = (9 - LATENCY_UI) % 32
    assert (ERROR_WORD >> place) & 1 and not (ERROR_WORD >> (place - 1)) & 1
    trims = [G_TRIM_MV, G_TRIM_MV, ERROR_TRIM_MV, G_TRIM_MV, G_TRIM_MV, ERROR_TRIM_MV]
    params = write_case("model_error_bit.params", TYPICAL, offsets_mv=[0.0, 0.0, offset_mv, 0.0, 0.0, 0.0],
                        trim_mv=trims, after_one_mv=[0.0, 0.0, after_one_mv, 0.0, 0.0, 0.0],
                        after_zero_mv=[0.0, 0.0, after_zero_mv, 0.0, 0.0, 0.0])

    # A trim gain taken twice or half as large moves the threshold by 6 to 12 mV, past the margin.
    level = 1e3 * error_bit_level(params, ERROR_WORD, place)
    code = round((level - margin_mv - ERROR_TRIM_MV * trim_code) / G_TH_MV)
    margin = level - code * G_TH_MV - ERROR_TRIM_MV * trim_code
    assert abs(margin - margin_mv) <= G_TH_MV / 2 + 1e-9
    assert (margin + offset_mv - after_zero_mv > 0) == ones
    figures = model.run(binary, {"params": params, "cycles": WAKE_WORDS + 50, "skip": WAKE_WORDS, "far_mode": 3,
                                 "far_word": f"{ERROR_WORD:08x}", "no_noise": None, "no_jitter": None,
                                 "ev_eth": code, "ev_etr": trim_code},
                        figures=FIGURES, timeout_cycles=WAKE_WORDS + 60)
    print(f"  level {level:.2f} mV, code {code}, margin {margin:+.2f} mV: {figures['ones_err0']:g} ones in "
          f"{figures['words']:g} words")
    assert figures["words"] > 0 and figures["ones_err0"] == (figures["words"] if ones else 0)


def test_far_end_bit_file_is_sent_after_idle(binary, tmp_path):
    print("a far-end bit file starts at its given bit after an idle line, and a file that runs out stops the model")
    params = write_case("model_typical.params", TYPICAL)
    alpha = round(TYPICAL[1] / 2 / (G_TH_MV * 1e-3))
    sent = prbs.generate(3000, seed=0x5A)
    bits = tmp_path / "far.bits"
    bits.write_text("# far-end bits\n" + "\n".join(str(bit) for bit in sent) + "\n")
    start = 32 * (WAKE_WORDS + 4) + 7
    decisions = tmp_path / "far.decisions"
    _, dout, err = run_words(binary, params, tmp_path, "far", WAKE_WORDS + 60, far_mode=1, no_noise=None,
                             no_jitter=None, far_bits=bits, far_bits_from=start, decisionfile=decisions,
                             **codes(alpha))
    received, _ = model.received_bits(dout, err)
    model_sent = np.arange(received.size) - LATENCY_UI
    chosen = model_sent >= start + 8
    assert np.array_equal(received[chosen], sent[model_sent[chosen] - start])
    table = read_decisions(decisions)
    assert min(table) == start and all(int(table[index][1]) == sent[index - start] for index in table)

    with pytest.raises(model.ModelError, match="bit file ends at bit 3000"):
        run_words(binary, params, tmp_path, "short", WAKE_WORDS + 150, far_mode=1, far_bits=bits,
                  far_bits_from=start, **codes(alpha))
    bits.write_text("0 1 1\n2 0\n")
    with pytest.raises(model.ModelError, match="holds 2 at bit 3"):
        run_words(binary, params, tmp_path, "garbled", WAKE_WORDS + 10, far_mode=1, far_bits=bits, **codes(alpha))


# the lane bench's parameter file from the DAC transfer and history figures

def bench_figures():
    """Unequal figures of every sampler as the DAC transfer and history decks give them."""
    dacs, history = {}, {}
    for number, (phase, sampler) in enumerate((phase, sampler) for phase in ("ev", "od")
                                              for sampler in ("plus", "minus", "error")):
        dacs[(phase, sampler)] = {"th_mv_per_code": 1.9 + 0.02 * number, "trim_mv_per_code": 2.0 + 0.1 * number,
                                  "offset_mv": 1.5 - number}
        history[(phase, sampler)] = {"after_one_mv": 40.0 + number, "after_zero_mv": 60.0 - 2 * number,
                                     "static_mv": 50.0, "shift_mv": 3 * number - 20.0, "h1_pct": 0.0}
    return {"dacs": dacs, "history": history, "boost": 7, "pulse": nyquist_pulse(TYPICAL), "wake_ns": 35.0}


class Runner:
    corner = "tt"


def test_bench_parameters_take_each_sampler_from_its_figures(tmp_path):
    print("bench parameter file: each sampler's own gains, its offset negated and its moves from the static threshold")
    from wasatch import bench
    path = bench.write_model_params(Runner(), bench_figures(), tmp_path / "bench.params", latency_ui=107)
    params, pulses = budget.read_params(path)
    assert params["latency_ui"] == 107 and list(pulses) == [7]
    for number, name in enumerate(model.SAMPLERS):
        print(f"  {name}: {params[f'threshold_{name}_mv_per_code']:g} and {params[f'trim_{name}_mv_per_code']:g} mV "
              f"a code, offset {params[f'offset_{name}_mv']:g}, moves {params[f'after_one_{name}_mv']:g} and "
              f"{params[f'after_zero_{name}_mv']:g} mV")
        assert params[f"threshold_{name}_mv_per_code"] == pytest.approx(1.9 + 0.02 * number)
        assert params[f"trim_{name}_mv_per_code"] == pytest.approx(2.0 + 0.1 * number)
        assert params[f"offset_{name}_mv"] == pytest.approx(number - 1.5)
        assert params[f"after_one_{name}_mv"] == pytest.approx(number - 10.0)
        assert params[f"after_zero_{name}_mv"] == pytest.approx(10.0 - 2 * number)
    assert budget.read_params(bench.write_model_params(Runner(), bench_figures(), tmp_path / "blocks.params"))[0][
        "latency_ui"] == bench.MODEL_LATENCY_UI


@pytest.mark.parametrize("group, key, field, value, message", [
    ("dacs", ("od", "minus"), None, None, "no dacs figures for the od minus sampler"),
    ("history", ("ev", "error"), None, None, "no history figures for the ev error sampler"),
    ("dacs", ("ev", "plus"), "trim_mv_per_code", None, "hold no trim_mv_per_code"),
    ("history", ("od", "error"), "static_mv", None, "hold no static_mv"),
    ("dacs", ("od", "error"), "offset_mv", "x1", "is 'x1'"),
    ("history", ("ev", "minus"), "after_zero_mv", float("nan"), "not finite"),
    ("dacs", ("ev", "error"), "trim_mv_per_code", 0.0, "trim gain must be positive"),
])
def test_bench_parameters_refuse_a_missing_or_garbled_sampler(tmp_path, group, key, field, value, message):
    print(f"bench parameter file with the {key} sampler's {group} {field or 'entry'} missing or garbled: refused")
    from wasatch import bench
    figures = bench_figures()
    if field is None:
        del figures[group][key]
    elif value is None:
        del figures[group][key][field]
    else:
        figures[group][key][field] = value
    with pytest.raises((bench.BenchError, model.ModelError), match=message):
        bench.write_model_params(Runner(), figures, tmp_path / "refused.params")
    assert not (tmp_path / "refused.params").exists()
    with pytest.raises(bench.BenchError, match="no history figures for the model"):
        bench.write_model_params(Runner(), {**bench_figures(), "history": None}, tmp_path / "refused.params")
