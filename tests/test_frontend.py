"""Front-end pulse response tests"""

import numpy as np
import pytest

from wasatch import frontend, measure, tx

UI = 100e-12


def step_of(pulse_samples, t_edge=1e-9, points=100):
    """A staircase step response whose pulse cursors are the given samples."""
    t = np.arange(0, t_edge + (len(pulse_samples) + 45) * UI, UI / points)
    levels = np.concatenate(([0.0], np.cumsum(pulse_samples)))
    index = np.clip(np.floor((t - t_edge) / UI).astype(int) + 1, 0, len(levels) - 1)
    return t, levels[index]


def test_pulse_from_step_known_answer():
    print("pulse from a step: a unit step gives a one-UI pulse")
    t = np.linspace(0, 2e-9, 2001)
    step = np.where(t >= 1e-9, 0.4, 0.0)
    _, pulse = frontend.pulse_from_step(t, step)
    assert pulse.max() == pytest.approx(0.4)
    assert np.count_nonzero(pulse > 0.2) * (t[1] - t[0]) == pytest.approx(UI, rel=0.02)


def test_cursors_and_eye_known_answer():
    print("cursors from a staircase and the predicted eye")
    samples = [0.05, 0.30, 0.10, -0.04, 0.02]
    t, step = step_of(samples)
    _, pulse = frontend.pulse_from_step(t, step)
    peak, cursors = frontend.cursors(t, pulse, 1e-9)
    assert cursors[0] == pytest.approx(0.30)
    assert cursors[1] == pytest.approx(0.10)
    assert cursors[-1] == pytest.approx(0.05)
    assert cursors[2] == pytest.approx(-0.04)
    # h0 less every cursor but h1, with the negative one counted by its size
    assert frontend.predicted_eye(cursors) == pytest.approx(0.30 - 0.05 - 0.04 - 0.02)
    assert frontend.predicted_eye_without_dfe(cursors) == pytest.approx(0.30 - 0.10 - 0.05 - 0.04 - 0.02)


def test_eye_without_dfe_takes_h1_by_its_size_in_both_signs():
    print("eye without the DFE: h1 of either sign closes it by its size")
    for h1 in (0.12, -0.12):
        cursors = {-1: 0.01, 0: 0.30, 1: h1, 2: -0.02}
        assert frontend.predicted_eye_without_dfe(cursors) == pytest.approx(0.30 - 0.12 - 0.03)
        assert frontend.predicted_eye(cursors) - frontend.predicted_eye_without_dfe(cursors) == pytest.approx(0.12)


def test_predicted_eye_takes_magnitudes_in_both_orders():
    print("a negative and a positive post-cursor close the eye alike")
    for first, second in ((0.05, -0.02), (-0.02, 0.05)):
        cursors = {-1: 0.0, 0: 0.3, 1: 0.1, 2: first, 3: second}
        assert frontend.predicted_eye(cursors) == pytest.approx(0.23)


def test_pulse_around_peak_keeps_cursors_and_sign():
    print("pulse around its peak: cursors land on whole UI from the peak")
    samples = [0.05, 0.30, 0.10, -0.04, 0.02]
    t, step = step_of(samples)
    _, pulse = frontend.pulse_from_step(t, step)
    peak, cursors = frontend.cursors(t, pulse, 1e-9)
    times, values = frontend.around_peak(t, pulse, peak)
    assert times[0] == pytest.approx(-2 * UI) and times[1] - times[0] == pytest.approx(1e-12)
    for index in (-1, 1, 2, 3):
        at = int(np.argmin(np.abs(times - index * UI)))
        assert values[at] == pytest.approx(cursors[index], abs=1e-9)
    assert values[int(np.argmin(np.abs(times)))] == pytest.approx(0.30)


@pytest.mark.parametrize("call", [
    lambda: frontend.around_peak(np.linspace(0, 1e-9, 101), np.ones(101), 0.9e-9),
    lambda: frontend.pulse_from_step([0, 1], [0]),
    lambda: frontend.cursors(np.linspace(0, 1e-9, 11), np.zeros(11), 2e-9),
    lambda: frontend.cursors(np.linspace(0, 1e-9, 101), np.ones(101), 0.5e-9),
    lambda: frontend.predicted_eye({2: 0.1}),
    lambda: frontend.predicted_eye_without_dfe({0: 0.3}),
])
def test_garbled_input_fails(call):
    print("garbled front-end input raises")
    with pytest.raises(measure.MeasureError):
        call()


@pytest.mark.parametrize("side, sign", [("p", 1), ("n", -1)])
def test_step_transmitter_rests_at_zero_then_steps(side, sign):
    print(f"step deck transmitter, side {side}: the 0 level up to the edge at step_start, the 1 level after it")
    changes = frontend.step_changes(frontend.EDGE, sign)
    times = np.array([0.0, frontend.EDGE - 50e-12, frontend.step_start(), frontend.EDGE + 50e-12, frontend.STOP])
    volts = changes[0][1] + tx.waveform(times, changes)
    assert volts == pytest.approx(sign * np.array([-0.4, -0.4, 0.0, 0.4, 0.4]), abs=1e-9)


def test_step_deck_charges_its_couplings_with_the_transmitter_open():
    print("step deck: one source a side, couplings set from an open-transmitter operating point, 50 ohm back")
    text = frontend.deck(7, 83.0)
    assert text.count("btx_p ") == 1 and text.count("btx_n ") == 1
    control = text[text.index(".control"):]
    for side in "pn":
        opened = control.index(f"alter rtx_{side} = 1e12")
        charged = control.index(f"alter vcouple_{side} dc = $&couple_{side}")
        closed = control.index(f"alter rtx_{side} = 50")
        assert opened < control.index("\nop\n") < charged < closed < control.index("\ntran ")
    assert "let couple_p = -v(tx_p)" in control and "let couple_n = -v(tx_n)" in control
    assert frontend.STOP - frontend.step_start() > 4.4e-9 + (frontend.POST + 1) * UI
