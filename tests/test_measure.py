"""Lane measurement tests"""

import numpy as np
import pytest

from wasatch import measure

UI = 100e-12


def nrz(bits, h0, h1, points=20):
    """A waveform whose bit k holds h0*(2b-1) + h1*(2b_prev-1) over its UI."""
    bits = np.asarray(bits)
    symbols = 2 * bits - 1
    level = h0 * symbols + h1 * np.concatenate(([0], symbols[:-1]))
    t = (np.arange(bits.size * points) + 0.5) * UI / points
    return t, np.repeat(level, points)


BITS = [0, 1, 1, 0, 1, 0, 0, 1, 1, 1, 0, 0, 1, 0, 1, 1, 0]


def test_conditioned_eye_known_answer():
    print("conditioned eye of a two-cursor signal")
    t, v = nrz(BITS, 0.1, 0.04)
    # conditioned on the previous bit the cursor h1 cancels: opening 2*h0
    assert measure.conditioned_eye(t, v, BITS, UI / 2, UI) == pytest.approx(0.2, abs=1e-9)
    # unconditioned it would be 2*(h0 - h1); the factor matters
    assert measure.conditioned_eye(t, v, BITS, UI / 2, UI) != pytest.approx(0.12, abs=1e-3)


def test_conditioned_eye_sign_and_worst_condition():
    print("inverted data closes the eye, worst condition is taken in both orders")
    t, v = nrz(BITS, 0.1, 0.0)
    assert measure.conditioned_eye(t, -v, BITS, UI / 2, UI) < 0
    bits = np.asarray(BITS)
    for shrink_after in (0, 1):
        previous = np.concatenate(([0], bits[:-1]))
        scale = np.where(previous == shrink_after, 0.5, 1.0)
        t, v = nrz(bits, 0.1, 0.0)
        v = v * np.repeat(scale, 20)
        assert measure.conditioned_eye(t, v, bits, UI / 2, UI) == pytest.approx(0.1, abs=1e-9)


def test_eye_scan_width_and_phase():
    print("eye scan of a signal open for half a UI")
    t = np.linspace(0, len(BITS) * UI, len(BITS) * 200 + 1)
    bits = np.asarray(BITS)
    index = np.minimum((t // UI).astype(int), len(bits) - 1)
    inside = np.abs((t % UI) - 0.6 * UI) < 0.25 * UI
    v = np.where(inside, 0.1 * (2 * bits[index] - 1), 0.0)
    heights, phases, best, width = measure.eye_scan(t, v, bits[1:-1], 1.5 * UI, UI, steps=40)
    assert width == pytest.approx(0.5, abs=0.05)
    assert best == pytest.approx(0.1 * UI, abs=0.26 * UI)
    assert heights.max() == pytest.approx(0.2, abs=1e-9)


def test_align_counts_a_planted_flip():
    print("alignment finds the offset and counts one flipped bit")
    rng = np.random.default_rng(7)
    sent = rng.integers(0, 2, 200)
    received = sent[37:137].copy()
    assert measure.align(received, sent) == (37, 0, 100)
    received[50] ^= 1
    assert measure.align(received, sent) == (37, 1, 100)


def test_average_power_known_answer():
    print("average power of a square current")
    t = np.linspace(0, 10e-9, 1001)
    current = np.where(t < 5e-9, 0.01, 0.03)
    assert measure.average_power(t, current, 2.5, 0, 10e-9) == pytest.approx(0.05, rel=1e-2)
    assert measure.average_power(t, current, 2.5, 5e-9, 10e-9) == pytest.approx(0.075, rel=1e-2)


def test_crossing_margin_worst_in_both_orders():
    print("crossing margin takes the worse capture in both orders")
    data = np.arange(0, 2000e-12, 200e-12)
    late, centred = 300e-12 + 40e-12, 700e-12
    for captures in ([late, centred], [centred, late]):
        assert measure.crossing_margin(data, captures, 200e-12) == pytest.approx(0.3, abs=1e-6)


def test_crossings_direction():
    print("rising and falling crossings are told apart")
    t = np.linspace(0.01, 1, 991)
    v = np.sin(2 * np.pi * 2 * t)
    assert measure.crossings(t, v, 0, +1) == pytest.approx([0.5], abs=1e-3)
    assert measure.crossings(t, v, 0, -1) == pytest.approx([0.25, 0.75], abs=1e-3)


def test_edge_delays_do_not_wrap_one_ui():
    print("clock path delays on both sides of one UI read as they are")
    bench = np.arange(10) * 2 * UI
    for delay in (0.3 * UI, 1.3 * UI):
        slice_edges = np.arange(-2, 12) * 2 * UI + delay
        assert measure.edge_delays(bench, slice_edges) == pytest.approx(np.full(10, delay), abs=1e-15)
    falling = np.arange(-2, 12) * 2 * UI + UI + 0.3 * UI
    assert measure.edge_delays(bench, falling) == pytest.approx(np.full(10, 1.3 * UI), abs=1e-15)


def windowed(bits, centre=0.6, half_width=0.25, height=0.1, points=200):
    """Bit k is open at +/-height within half_width UI of (k + centre) UI and 0 elsewhere."""
    bits = np.asarray(bits)
    t = np.linspace(0, bits.size * UI, bits.size * points + 1)
    index = np.minimum((t // UI).astype(int), bits.size - 1)
    inside = np.abs((t % UI) - centre * UI) < half_width * UI
    return t, np.where(inside, height * (2 * bits[index] - 1), 0.0)


def test_decision_eye_numbers_each_bit_from_its_instant():
    print("decision eye at each phase's own instants, even and odd, one UI apart")
    bits = np.asarray(BITS)
    t, v = windowed(bits)
    even = (np.arange(1, bits.size - 1, 2) + 0.6) * UI
    odd = (np.arange(2, bits.size - 1, 2) + 0.6) * UI
    for instants in (even, odd, np.sort(np.concatenate((even, odd)))):
        height, count = measure.decision_eye(t, v, bits, 0.6 * UI, UI, instants)
        assert height == pytest.approx(0.2, abs=1e-9)
        assert count == instants.size
    height, _ = measure.decision_eye(t, v, bits, 0.6 * UI, UI, even + UI)
    assert height == pytest.approx(0.2, abs=1e-9)
    closed, _ = measure.decision_eye(t, v, bits, 0.6 * UI, UI, even - 0.45 * UI)
    assert closed == pytest.approx(0.0, abs=1e-9)


def test_decision_eye_takes_the_worse_condition_in_both_orders():
    print("decision eye takes the smaller opening after a 0 and after a 1")
    bits = np.asarray(BITS)
    instants = (np.arange(1, bits.size - 1) + 0.5) * UI
    for shrink_after in (0, 1):
        previous = np.concatenate(([0], bits[:-1]))
        t, v = nrz(bits, 0.1, 0.0)
        v = v * np.repeat(np.where(previous == shrink_after, 0.5, 1.0), 20)
        height, _ = measure.decision_eye(t, v, bits, 0.5 * UI, UI, instants)
        assert height == pytest.approx(0.1, abs=1e-9)


@pytest.mark.parametrize("call", [
    lambda: measure.conditioned_eye([], [], BITS, 0, UI),
    lambda: measure.conditioned_eye([0, 1e-9], [0, np.nan], BITS, 0, UI),
    lambda: measure.conditioned_eye(*nrz(BITS, 0.1, 0), [1, 1, 1, 1], UI / 2, UI),
    lambda: measure.conditioned_eye(*nrz(BITS, 0.1, 0), [0, 2, 1], UI / 2, UI),
    lambda: measure.align([0, 1, 1], [0, 1, 1, 0]),
    lambda: measure.average_power([0, 1], [1, 1], 1.0, 2, 3),
    lambda: measure.crossing_margin([], [1], 1),
    lambda: measure.sample([1, 0], [0, 1], [0.5]),
    lambda: measure.edge_delays([], [1e-10]),
    lambda: measure.edge_delays([5e-10], [1e-10, 2e-10]),
    lambda: measure.decision_eye(*nrz(BITS, 0.1, 0), [0, 2, 1], UI / 2, UI, [UI]),
    lambda: measure.decision_eye(*nrz(BITS, 0.1, 0), BITS, UI / 2, UI, [1.5 * UI]),
])
def test_garbled_input_fails(call):
    print("garbled input raises")
    with pytest.raises(measure.MeasureError):
        call()
