"""Link budget tests"""

import importlib.util
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np
import pytest
from scipy.special import ndtr, ndtri

from wasatch import model

ROOT = Path(__file__).resolve().parent.parent
# parameter and eye files the tests write, in a folder of their own
CASES = Path(tempfile.mkdtemp(prefix="wasatch_model_cases_"))
GENERATOR = "tests/test_budget.py through wasatch.model.write_params"
UI = 100e-12
T = np.arange(-200, 4001) * 1e-12
Q = -float(ndtri(1e-12))

spec = importlib.util.spec_from_file_location("budget", ROOT / "model" / "budget.py")
budget = importlib.util.module_from_spec(spec)
spec.loader.exec_module(budget)


def window(t, height, centre=0.0):
    """Cosine pulse, positive within 0.4 UI of its centre and cut to zero beyond 0.55 UI."""
    x = (np.asarray(t) - centre) / UI
    return np.where(np.abs(x) < 0.55, height * np.cos(np.pi * x / 0.8), 0.0)


def bisect(function, low, high, steps=80):
    """Root of an increasing function between low and high."""
    for _ in range(steps):
        middle = 0.5 * (low + high)
        if function(middle) < 0:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def window_width(height, noise, jitter):
    """Eye width in UI of a lone window pulse: h0 cos less 2 Q sigma, sigma through the slope."""
    def margin(tau):
        slope = height * np.pi / (0.8 * UI) * np.sin(np.pi * tau / (0.8 * UI))
        sigma = np.sqrt(noise**2 + (jitter * slope / 2) ** 2)
        return -(height * np.cos(np.pi * tau / (0.8 * UI)) - 2 * Q * sigma)
    return 2 * bisect(margin, 0.0, 0.4 * UI) / UI


def write_case(name, pulse, noise_mv=1.0, jitter_ps=0.8):
    return model.write_params(CASES / name, "tt", {7: (T, pulse)}, model.samplers(2.0, 1.0, 0.0), 80, 300,
                              noise_mv=noise_mv, jitter_ps=jitter_ps, generator=GENERATOR)


def test_lone_cursor_width_without_noise():
    print("lone h0: the eye is open where the pulse is positive, 0.8 UI")
    result = budget.budget(T, window(T, 0.2), 0.0, 0.0)
    assert result["width_ui"] == pytest.approx(0.8, abs=0.01)
    assert result["worst_height"] == pytest.approx(0.2, abs=1e-9)
    assert result["height"] == pytest.approx(0.2, abs=1e-9)


def test_lone_cursor_with_noise_shrinks_by_two_q_sigma():
    print("lone h0 with 1 mV rms: height less 2 x 7.03 sigma, width from the cosine")
    noise = 1e-3
    result = budget.budget(T, window(T, 0.2), noise, 0.0)
    assert Q == pytest.approx(7.03, abs=0.01)
    assert result["height"] == pytest.approx(0.2 - 2 * Q * noise, abs=0.05e-3)
    assert result["width_ui"] == pytest.approx(window_width(0.2, noise, 0.0), abs=0.01)

    # error probability at the centre is the tail beyond h0/2
    coarse = budget.budget(T, window(T, 0.2), 0.02, 0.0)
    centre = int(np.argmin(np.abs(coarse["offsets"])))
    assert coarse["ber"][centre] == pytest.approx(float(ndtr(-0.1 / 0.02)), rel=1e-6)


def test_jitter_enters_through_half_the_slope():
    print("lone h0 with noise and jitter: width from the slope at each offset")
    result = budget.budget(T, window(T, 0.2), 1e-3, 0.8e-12)
    expected = window_width(0.2, 1e-3, 0.8e-12)
    assert result["width_ui"] == pytest.approx(expected, abs=0.01)
    assert expected < window_width(0.2, 1e-3, 0.0) - 0.03

    # the slope is nought at the peak, so jitter leaves the height alone there
    assert result["height"] == pytest.approx(0.2 - 2 * Q * 1e-3, abs=0.05e-3)


@pytest.mark.parametrize("h2", [0.03, -0.03])
def test_second_cursor_in_both_signs(h2):
    print(f"h0 with h2 = {h2 * 1e3:+.0f} mV: worst and statistical heights")
    h0, noise = 0.2, 2e-3
    pulse = window(T, h0) + window(T, h2, 2 * UI)
    assert budget.worst_eye(T, pulse) == pytest.approx(h0 - abs(h2), abs=1e-9)

    # ones sit at h0/2 +- h2/2 with Gaussian noise
    def tail(x):
        return 0.5 * (ndtr((x - (h0 + h2) / 2) / noise) + ndtr((x - (h0 - h2) / 2) / noise)) - 1e-12
    quantile = bisect(tail, 0.0, h0)
    result = budget.budget(T, pulse, noise, 0.0)
    assert result["height"] == pytest.approx(2 * quantile, abs=0.05e-3)
    assert result["worst_height"] == pytest.approx(h0 - abs(h2), abs=1e-9)
    assert result["width_ui"] == pytest.approx(window_width(h0 - abs(h2), noise, 0.0), abs=0.01)


def test_prbs_eye_reaches_the_worst_case_of_a_short_pulse():
    print("PRBS-7 eye: every pattern of a short pulse is sent, so it equals the worst case")
    for h2 in (0.03, -0.03):
        pulse = window(T, 0.2) + window(T, h2, 2 * UI) + window(T, -0.01, -UI) + window(T, 0.05, UI)
        assert budget.prbs_eye(T, pulse) == pytest.approx(0.2 - abs(h2) - 0.01, abs=1e-9)
        assert budget.worst_eye(T, pulse) == pytest.approx(0.2 - abs(h2) - 0.01, abs=1e-9)
    assert list(budget.prbs7(10)) == [1, 1, 1, 1, 1, 1, 1, 0, 0, 0]


def test_eye_width_keeps_the_span_of_the_best_offset_in_both_orders():
    print("eye width: the span about the best offset, not the widest one")
    offsets = np.arange(11.0)
    heights = np.array([-1, 2, 3, 2, -1, 1, 1, 1, 1, 1, -1], dtype=float)
    assert budget.eye_width(offsets, heights) == pytest.approx(3.0 + 2 / 3 - 1 / 3)
    assert budget.eye_width(offsets, heights[::-1]) == pytest.approx(3.0 + 2 / 3 - 1 / 3)
    assert budget.eye_width(offsets, -np.ones(11)) == 0.0


def test_parameter_file_round_trip():
    print("budget reads what write_params writes")
    path = write_case("budget_window.params", window(T, 0.2))
    assert path.read_text().splitlines()[0] == f"# generated by {GENERATOR}"
    params, pulses = budget.read_params(path)
    assert params["corner"] == "tt" and params["noise_mv"] == 1.0 and params["jitter_ps"] == 0.8
    t, pulse = pulses[7]
    assert t[0] == pytest.approx(-200e-12) and t[-1] == pytest.approx(4000e-12)
    assert np.allclose(pulse, window(t, 0.2), atol=1e-7)


def test_main_prints_the_figures_and_a_plot(tmp_path):
    print("budget main on a parameter file, with its plot")
    path = write_case("budget_window.params", window(T, 0.2))
    picture = tmp_path / "eye.png"
    result = subprocess.run([sys.executable, str(ROOT / "model" / "budget.py"), str(path), "--plot", str(picture)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    assert float(figures["model_eye_width_ui"]) == pytest.approx(window_width(0.2, 1e-3, 0.8e-12), abs=0.01)
    assert float(figures["model_eye_height_mv"]) == pytest.approx(200.0, abs=0.01)
    assert "estimate at 1e-12 with 1.00 mV rms noise and 0.80 ps rms random jitter" in result.stdout
    assert picture.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def garble(name, change):
    good = write_case("budget_window.params", window(T, 0.2)).read_text().splitlines()
    lines = change(good[1:])
    path = CASES / name
    path.write_text("\n".join([f"# generated by tests/test_budget.py, garbled on purpose"] + lines) + "\n")
    return path


@pytest.mark.parametrize("name, change, message", [
    ("budget_garbled.params", lambda lines: [line.replace("after_one_od_error_mv 0", "after_one_od_error_mv x0")
                                             for line in lines], "not a number"),
    ("budget_no_trim.params", lambda lines: [line for line in lines if not line.startswith("trim_ev_minus")],
     "missing trim_ev_minus_mv_per_code"),
    ("budget_missing.params", lambda lines: [line for line in lines if not line.startswith("noise_mv")],
     "missing noise_mv"),
    ("budget_short.params", lambda lines: lines[:-3], "values"),
    ("budget_unknown.params", lambda lines: lines + ["gain_mv 3"], "unknown parameter"),
])
def test_garbled_file_fails(name, change, message):
    print(f"garbled parameter file {name} is refused")
    path = garble(name, change)
    with pytest.raises(budget.BudgetError, match=message):
        budget.read_params(path)
    result = subprocess.run([sys.executable, str(ROOT / "model" / "budget.py"), str(path)],
                            capture_output=True, text=True)
    assert result.returncode != 0 and "budget:" in result.stderr


def test_missing_file_and_boost_fail(tmp_path):
    print("a missing file or boost code is refused")
    with pytest.raises(budget.BudgetError, match="not found"):
        budget.read_params(tmp_path / "none.params")
    assert budget.main([str(tmp_path / "none.params")]) == 1
    path = write_case("budget_window.params", window(T, 0.2))
    assert budget.main([str(path), "--boost", "3"]) == 1
