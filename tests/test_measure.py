"""Lane measurement tests"""

import numpy as np
import pytest

from wasatch import dacs, measure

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
        height, width, margins, count = measure.decision_eye(t, v, bits, 0.6 * UI, UI, instants, (0, 0))
        assert height == pytest.approx(0.2, abs=1e-9)
        assert width == pytest.approx(0.5, abs=1e-9)
        assert count == instants.size
    height, _, _, _ = measure.decision_eye(t, v, bits, 0.6 * UI, UI, even + UI, (0, 0))
    assert height == pytest.approx(0.2, abs=1e-9)
    closed, width, _, _ = measure.decision_eye(t, v, bits, 0.6 * UI, UI, even - 0.45 * UI, (0, 0))
    assert closed == pytest.approx(0.0, abs=1e-9) and width == 0.0


def ramp(bits, h0, h1, points=200):
    """Bit k holds h0*(2b-1)*tri + h1*(2b_prev-1), tri falling from 1 at the bit centre to 0 at its edges."""
    bits = np.asarray(bits)
    symbols = 2 * bits - 1
    previous = np.concatenate(([0], symbols[:-1]))
    t = np.linspace(0, bits.size * UI, bits.size * points + 1)
    index = np.minimum((t // UI).astype(int), bits.size - 1)
    triangle = 1 - np.abs((t % UI) / UI - 0.5) / 0.5
    return t, h0 * symbols[index] * triangle + h1 * previous[index]


RAMP_INSTANTS = (np.arange(1, len(BITS) - 1) + 0.5) * UI


def test_fixed_thresholds_read_the_eye_a_free_threshold_misses():
    print("h1 of 40 mV under h0 of 100 mV: at thresholds of zero the eye is 120 mV, free it reads 200 mV")
    t, v = ramp(BITS, 0.1, 0.04)
    free = measure.conditioned_eye(t, v, BITS, UI / 2, UI)
    height, width, margins, _ = measure.decision_eye(t, v, BITS, UI / 2, UI, RAMP_INSTANTS, (0, 0))
    assert free == pytest.approx(0.2, abs=1e-9)
    assert height == pytest.approx(0.12, abs=1e-9)
    assert margins == pytest.approx({0: 0.06, 1: 0.06}, abs=1e-9)
    # margins stay positive while 0.1*tri > 0.04, for shifts under 0.3 UI
    assert width == pytest.approx(29 / 50, abs=1e-9)
    height, width, _, _ = measure.decision_eye(t, v, BITS, UI / 2, UI, RAMP_INSTANTS, (-0.04, 0.04))
    assert height == pytest.approx(0.2, abs=1e-9)
    assert width == pytest.approx(49 / 50, abs=1e-9)


@pytest.mark.parametrize("errors", [(0.02, 0.01), (0.01, 0.02)])
def test_decision_eye_takes_the_worse_class_in_both_orders(errors):
    print(f"thresholds off by {errors} V after a 0 and after a 1: height and width of the worse class")
    t, v = ramp(BITS, 0.1, 0.04)
    thresholds = (-0.04 + errors[0], 0.04 - errors[1])
    height, width, margins, _ = measure.decision_eye(t, v, BITS, UI / 2, UI, RAMP_INSTANTS, thresholds)
    assert margins == pytest.approx({0: 0.1 - errors[0], 1: 0.1 - errors[1]}, abs=1e-9)
    assert height == pytest.approx(0.16, abs=1e-9)
    # 0.1*tri must pass 0.02, so shifts under 0.4 UI
    assert width == pytest.approx(39 / 50, abs=1e-9)


def test_decision_eye_width_is_contiguous_with_the_instant():
    print("a second opening away from the decision instant is not counted")
    bits = np.asarray(BITS)
    t, v = windowed(bits, centre=0.6, half_width=0.105)
    _, early = windowed(bits, centre=0.2, half_width=0.05)
    instants = (np.arange(1, bits.size - 1) + 0.6) * UI
    height, width, _, _ = measure.decision_eye(t, v + early, bits, 0.6 * UI, UI, instants, (0, 0))
    assert height == pytest.approx(0.2, abs=1e-9)
    # shifts of -5 to +5 steps of 0.02 UI, and not the opening 0.4 UI early
    assert width == pytest.approx(11 / 50, abs=1e-9)


def test_swapped_threshold_sign_closes_the_eye():
    print("+alpha and -alpha swapped under h1 of 60 mV: the eye closes, at the right sign it is open")
    t, v = ramp(BITS, 0.1, 0.06)
    right, _, _, _ = measure.decision_eye(t, v, BITS, UI / 2, UI, RAMP_INSTANTS, (-0.06, 0.06))
    swapped, width, margins, _ = measure.decision_eye(t, v, BITS, UI / 2, UI, RAMP_INSTANTS, (0.06, -0.06))
    assert right == pytest.approx(0.2, abs=1e-9)
    assert swapped == pytest.approx(-0.04, abs=1e-9)
    assert width == 0.0 and margins == pytest.approx({0: -0.02, 1: -0.02}, abs=1e-9)


HISTORY = {("ev", "error"): {"after_one_mv": 146.0, "after_zero_mv": 171.0, "static_mv": 150.0},
           ("od", "error"): {"after_one_mv": 152.0, "after_zero_mv": 149.0, "static_mv": 150.0}}


def transfer_figures(od_plus_offset_mv=4.0):
    """Block figures whose DAC transfer holds exact DACs, each sampler with its own steps and offset."""
    samplers = {"plus": (2.0, 2.0, 1.0, 7), "minus": (2.5, 2.0, -3.0, 7), "error": (1.5, 3.0, -2.0, 9)}
    table = {}
    for phase in ("ev", "od"):
        for sampler, (step, trim, offset, width) in samplers.items():
            if (phase, sampler) == ("od", "plus"):
                offset = od_plus_offset_mv
            table[(phase, sampler)] = dacs.ideal(step, trim, offset, width, 6)
    return {"dacs": table, "history": {key: dict(entry) for key, entry in HISTORY.items()}}


def phase_codes(**changes):
    codes = {"boost": 7}
    for phase, sign in (("ev", 1), ("od", -1)):
        codes[phase] = dict(thp=8 * sign, thm=-8 * sign, trp=4, trm=-2, eth=150 + 10 * sign, etr=6)
        codes[phase].update(changes.get(phase, {}))
    return codes


def test_sampler_thresholds_from_codes_and_measured_dacs():
    print("thresholds: each DAC's own step, the trim at its own step, each sampler's offset, each phase's codes")
    table = measure.sampler_thresholds(transfer_figures(), phase_codes())
    # ev: minus 2.5*(-8) + 2*(-2) - 3, plus 2*8 + 2*4 + 1; od: minus 2.5*8 + 2*(-2) - 3, plus 2*(-8) + 2*4 + 4
    assert table["ev"] == pytest.approx((-0.027, 0.025), abs=1e-9)
    assert table["od"] == pytest.approx((0.013, -0.004), abs=1e-9)
    levels = measure.error_thresholds(transfer_figures(), phase_codes())
    # ev 1.5*160 + 3*6 - 2, od 1.5*140 + 3*6 - 2; tolerance 2 + 1.5
    assert levels["ev"][0] == pytest.approx(0.256, abs=1e-9) and levels["ev"][1] == pytest.approx(0.0035, abs=1e-12)
    assert levels["od"][0] == pytest.approx(0.226, abs=1e-9) and levels["od"][1] == pytest.approx(0.0035, abs=1e-12)


def test_thresholds_follow_the_sign_and_size_of_a_dac_step():
    print("a threshold step twice as large, or of the other sign, moves the thresholds")
    figures = transfer_figures()
    figures["dacs"][("ev", "plus")] = dacs.ideal(4.0, 2.0, 1.0, 7, 6)
    assert measure.sampler_thresholds(figures, phase_codes())["ev"][1] == pytest.approx(0.041, abs=1e-9)
    figures["dacs"][("ev", "plus")] = dacs.ideal(-2.0, 2.0, 1.0, 7, 6)
    assert measure.sampler_thresholds(figures, phase_codes())["ev"][1] == pytest.approx(-0.007, abs=1e-9)


def test_error_threshold_moves_from_the_history_deck():
    print("moves after a 1 and a 0: each phase's switching points less its static threshold, keyed by the previous bit")
    levels = measure.error_thresholds(transfer_figures(), phase_codes())
    assert levels["ev"][2] == pytest.approx({1: -0.004, 0: 0.021}, abs=1e-12)
    assert levels["od"][2] == pytest.approx({1: 0.002, 0: -0.001}, abs=1e-12)


@pytest.mark.parametrize("broken", ["missing", "garbled", "infinite", "no table"])
def test_error_thresholds_without_a_history_fail(broken):
    print(f"an error sampler's history {broken}: fails")
    figures = transfer_figures()
    history = figures["history"]
    if broken == "missing":
        del history[("od", "error")]
    elif broken == "garbled":
        history[("od", "error")]["after_zero_mv"] = "x"
    elif broken == "infinite":
        history[("od", "error")]["static_mv"] = float("inf")
    if broken == "no table":
        del figures["history"]
    with pytest.raises(measure.MeasureError, match="error sampler"):
        measure.error_thresholds(figures, phase_codes())


@pytest.mark.parametrize("missing", [("od", "error"), ("ev", "minus")])
def test_thresholds_without_a_dac_transfer_fail(missing):
    print(f"thresholds without the DAC transfer of the {missing[0]} {missing[1]} sampler must raise")
    figures = transfer_figures()
    del figures["dacs"][missing]
    with pytest.raises(measure.MeasureError, match=" ".join(missing)):
        measure.sampler_thresholds(figures, phase_codes())
        measure.error_thresholds(figures, phase_codes())


def test_thresholds_without_the_dac_figures_fail():
    print("figures without the DAC transfer must raise")
    with pytest.raises(measure.MeasureError, match="DAC transfer"):
        measure.sampler_thresholds({"history": HISTORY}, phase_codes())
    with pytest.raises(measure.MeasureError, match="DAC transfer"):
        measure.error_thresholds({"history": HISTORY}, phase_codes())


def test_garbled_dac_transfer_fails():
    print("a DAC transfer with a step that is not a number, or without its response, must raise")
    figures = transfer_figures()
    figures["dacs"][("ev", "error")]["th_mv_per_code"] = float("nan")
    with pytest.raises(measure.MeasureError, match="th_mv_per_code"):
        measure.error_thresholds(figures, phase_codes())
    figures = transfer_figures()
    del figures["dacs"][("od", "minus")]["response_mv"]
    with pytest.raises(measure.MeasureError, match="od minus"):
        measure.sampler_thresholds(figures, phase_codes())


def test_thresholds_without_a_code_fail():
    print("codes without od thm must raise")
    codes = phase_codes()
    del codes["od"]["thm"]
    with pytest.raises(measure.MeasureError, match="od thm"):
        measure.sampler_thresholds(transfer_figures(), codes)


def test_latch_faults_catch_a_stuck_a_weak_and_an_undecided_latch():
    print("latches: stuck high, stuck low, weak on one side and undecided first fail, a healthy one passes")
    healthy = {"ev_q": (0.35, -0.34, 0.30)}
    assert measure.latch_faults(healthy, 0.1) == []
    cases = {"stuck high": ((0.35, 0.2, 0.35), "never changes sign"),
             "stuck low": ((-0.2, -0.35, 0.35), "never changes sign"),
             "weak high": ((0.05, -0.35, 0.35), "swings only"),
             "weak low": ((0.35, -0.05, 0.35), "swings only"),
             "undecided": ((0.35, -0.35, 0.04), "undecided")}
    for name, (extremes, reason) in cases.items():
        for order in (0, 1):
            table = {"ev_q": healthy["ev_q"], name: extremes} if order else {name: extremes, "ev_q": healthy["ev_q"]}
            faults = measure.latch_faults(table, 0.1)
            assert len(faults) == 1 and name in faults[0] and reason in faults[0], (name, faults)
    with pytest.raises(measure.MeasureError):
        measure.latch_faults({}, 0.1)
    with pytest.raises(measure.MeasureError):
        measure.latch_faults({"ev_q": (np.nan, -0.3, 0.3)}, 0.1)


def test_replay_faults():
    print("replay: a clean lock passes; no lock, errors, fewer bits or moved error bits fail")
    clean = {"lock": 1, "bits": 128, "errors": 0, "error_slips": 0, "words": 8}
    assert measure.replay_faults(clean, 128) == []
    for change, reason in ((dict(lock=0), "did not lock"), (dict(errors=1), "counted 1 errors"),
                           (dict(bits=0), "compared 0 of 128"), (dict(error_slips=2), "moved 2")):
        faults = measure.replay_faults({**clean, **change}, 128)
        assert len(faults) == 1 and reason in faults[0]
    with pytest.raises(measure.MeasureError, match="lock"):
        measure.replay_faults({"bits": 128, "errors": 0, "error_slips": 0}, 128)


def test_stuck_rows():
    print("rows that never change are found, whichever row it is")
    assert measure.stuck_rows([[0, 1, 0], [1, 1, 1]]) == [1]
    assert measure.stuck_rows([[0, 0, 0], [1, 0, 1]]) == [0]
    assert measure.stuck_rows([[0, 1], [1, 0]]) == []
    with pytest.raises(measure.MeasureError):
        measure.stuck_rows([0, 1, 1])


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
    lambda: measure.decision_eye(*nrz(BITS, 0.1, 0), [0, 2, 1], UI / 2, UI, [UI], (0, 0)),
    lambda: measure.decision_eye(*nrz(BITS, 0.1, 0), BITS, UI / 2, UI, [1.5 * UI], (0, 0)),
    lambda: measure.decision_eye(*nrz(BITS, 0.1, 0), BITS, UI / 2, UI, RAMP_INSTANTS, (0.0,)),
    lambda: measure.decision_eye(*nrz(BITS, 0.1, 0), BITS, UI / 2, UI, RAMP_INSTANTS, (0.0, np.nan)),
    lambda: measure.decision_eye(*nrz(BITS, 0.1, 0), BITS, UI / 2, UI, RAMP_INSTANTS + 20 * UI, (0, 0)),
    lambda: measure.decision_eye(*nrz(BITS, 0.1, 0), BITS, UI / 2, UI, RAMP_INSTANTS, (0, 0), steps=5),
])
def test_garbled_input_fails(call):
    print("garbled input raises")
    with pytest.raises(measure.MeasureError):
        call()
