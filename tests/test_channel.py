"""Backplane channel tests"""

import importlib.util

import numpy as np
import pytest

from wasatch import channel, spice

UI = 100e-12


def generator():
    spec = importlib.util.spec_from_file_location("backplane", spice.ROOT / "channel" / "backplane.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_generated_netlist_is_current():
    print("channel/backplane.sp matches its generator")
    assert (spice.ROOT / "channel" / "backplane.sp").read_text() == generator().netlist()


def test_ladder_fit_follows_line_equations():
    print("ladder against the full line equations up to 10 GHz")
    report = generator().fit_report()
    assert report["worst_magnitude_db"] < 0.25
    assert report["worst_phase_deg"] < 3
    assert 14.0 <= report["model_loss_db"] <= 14.6


def test_loss_known_answer():
    print("loss of a synthetic S21 read at 5 GHz")
    frequency = np.linspace(0, 10e9, 401)
    s21 = 0.2 * (frequency / 5e9) ** 2 * np.exp(-2j * np.pi * frequency * 1e-9) + 0.01
    expected = -20 * np.log10(0.21)
    assert channel.loss_db(frequency, s21) == pytest.approx(expected, abs=1e-6)
    assert channel.loss_db(frequency, s21 / 2) == pytest.approx(expected + 6.0206, abs=1e-3)
    with pytest.raises(channel.ChannelError):
        channel.loss_db(frequency[:100], s21[:100])


def write(path, text):
    path.write_text(text)
    return path.parent


@pytest.mark.parametrize(
    "text",
    [
        None,
        "",
        " frequency s21 s21\n",
        " frequency s21\n 0 1\n 1 1\n",
        " frequency s21 s21\n 0 1 0\n 1e9 0.5 x\n",
        " frequency s21 s21\n 0 1 0\n 1e9 0.5\n",
        " frequency s21 s21\n 0 1 0\n 0 0.5 0\n",
        " frequency s21 s21\n 0 1 0\n 1e9 nan 0\n",
    ],
)
def test_garbled_s21_raises(tmp_path, text):
    print(f"garbled S21 file {text!r:.40}")
    if text is not None:
        write(tmp_path / "channel_ac.data", text)
    with pytest.raises(channel.ChannelError):
        channel.channel_loss_db(tmp_path)


def test_cursors_known_answer():
    print("cursors of a piecewise-linear pulse, h0 at its peak")
    values = [0.0, 0.1, 1.0, 0.5, 0.2, -0.05, 0.0]
    peak = 1e-9
    corners = peak + (np.arange(len(values)) - 2) * UI
    time = np.linspace(0, 2e-9, 4001)
    pulse = np.interp(time, corners, values)
    taps = channel.cursors(time, pulse, pre=1, post=3)
    assert taps == pytest.approx({-1: 0.1, 0: 1.0, 1: 0.5, 2: 0.2, 3: -0.05}, abs=1e-9)
    inverted = channel.cursors(time, -pulse, pre=1, post=3)
    assert inverted[0] == pytest.approx(-1.0) and inverted[1] == pytest.approx(-0.5)
    reversed_taps = channel.cursors(time, np.interp(time, 2 * peak - corners[::-1], values[::-1]), pre=1, post=3)
    assert reversed_taps[1] == pytest.approx(0.1, abs=1e-9)


@pytest.mark.parametrize("case", ["empty", "nan", "order", "short", "zero"])
def test_cursors_garbled_raise(case):
    print(f"garbled pulse: {case}")
    time = np.linspace(0, 2e-9, 201)
    pulse = np.exp(-(((time - 1e-9) / 100e-12) ** 2))
    if case == "empty":
        time, pulse = time[:0], pulse[:0]
    elif case == "nan":
        pulse[10] = np.nan
    elif case == "order":
        time = time[::-1]
    elif case == "short":
        time, pulse = time[80:120], pulse[80:120]
    else:
        pulse = 0 * pulse
    with pytest.raises(channel.ChannelError):
        channel.cursors(time, pulse)


def test_worst_difference_both_orders():
    print("worst difference finds the larger miss wherever it sits")
    time = np.linspace(0, 1e-9, 1001)
    expected = np.sin(np.pi * time / 1e-9)
    for first, second in ((0.02, 0.05), (0.05, 0.02)):
        pulse = expected.copy()
        pulse[200] += first
        pulse[800] -= second
        assert channel.worst_difference(time, pulse, time, expected) == pytest.approx(0.05, abs=1e-9)


def trapezoid(time, start, ramp, top, height):
    return height * np.interp(time, [start, start + ramp, start + ramp + top, start + 2 * ramp + top], [0, 1, 1, 0])


def test_fft_response_known_answer():
    print("FFT of a half-gain delay line returns the quarter-height source delayed")
    # run the grid to 200 GHz so that the trapezoid corners are not cut
    frequency = np.arange(8001) * 25e6
    delay = 3.2e-9
    s21 = 0.5 * np.exp(-2j * np.pi * frequency * delay)
    time = np.linspace(0, 20e-9, 20001)
    source = trapezoid(time, 1e-9, 50e-12, 50e-12, 0.8)
    grid, response = channel.fft_response(frequency, s21, time, source)
    expected = trapezoid(time, 1e-9 + delay, 50e-12, 50e-12, 0.2)
    assert channel.worst_difference(time, expected, grid, response) < 0.02
    assert channel.worst_difference(time, 2 * expected, grid, response) > 0.9
    early = trapezoid(time, 1e-9 + delay - 100e-12, 50e-12, 50e-12, 0.2)
    assert channel.worst_difference(time, early, grid, response) > 0.9
    with pytest.raises(channel.ChannelError):
        channel.fft_response(frequency[1:], s21[1:], time, source)


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("channel")
    print("ngspice: channel AC and pulse runs at tt")
    channel.run_ac(folder)
    channel.run_pulse(folder)
    return folder


def test_loss_at_5ghz_in_limits(runs):
    loss = channel.channel_loss_db(runs)
    print(f"channel_loss_db = {loss:.3f}")
    assert 14.0 <= loss <= 14.6
    assert 0.3 <= channel.dc_loss_db(runs) <= 0.7


def test_pulse_matches_fft_of_s21(runs):
    error = channel.pulse_fft_error(runs)
    print(f"pulse against FFT of S21: {100 * error:.3f} % of peak")
    assert error < 0.03
    time, _, _, pulse = channel.read_pulse(runs)
    taps = channel.cursors(time, pulse)
    assert 0.12 < taps[0] < 0.2 and taps[1] < taps[0] and taps[-1] < taps[1]
