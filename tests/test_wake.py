"""Bias, vterm load and wake time from the bias decks, without ngspice"""

import pytest

from wasatch import bench

BIAS = dict(wake_settle_ns=26.0, tail_error_pct=10.5, nbias_v=0.906, vterm_load_shift_mv=-0.1)
DAC = dict(dac_wake_ns=35.9, drift_mv=0.002, dead_lines=0, unsettled_lines=0, missing_measures=0)


class Decks:
    """Runner stand-in that hands back fixed figures for each deck."""

    def __init__(self, bias=None, dac=None):
        self.values = {"bias_dc": dict(BIAS, **(bias or {})), "dac_wake": dict(DAC, **(dac or {}))}
        self.asked = []

    def deck(self, name):
        self.asked.append(name)
        return None, "", self.values[name]


@pytest.mark.parametrize("nbias, dac", [(26.0, 35.9), (35.9, 26.0), (29.4, 23.1)])
def test_wake_is_the_later_of_both(nbias, dac):
    print(f"nbias settling {nbias} ns and DAC lines {dac} ns give the later")
    runner = Decks(bias=dict(wake_settle_ns=nbias), dac=dict(dac_wake_ns=dac))
    assert bench.bias_and_wake(runner) == max(nbias, dac)
    assert runner.asked == ["bias_dc", "dac_wake"]


@pytest.mark.parametrize("shift", [20.5, -20.5, 43.0, -33.6])
def test_vterm_past_its_bound_fails(shift):
    print(f"vterm moving {shift} mV under its load fails the bench")
    with pytest.raises(bench.BenchError, match="vterm moves"):
        bench.bias_and_wake(Decks(bias=dict(vterm_load_shift_mv=shift)))


@pytest.mark.parametrize("shift", [19.9, -19.9, 0.0])
def test_vterm_inside_its_bound_passes(shift):
    print(f"vterm moving {shift} mV passes")
    assert bench.bias_and_wake(Decks(bias=dict(vterm_load_shift_mv=shift))) == 35.9


@pytest.mark.parametrize("flag, value", [("unsettled_lines", 2), ("missing_measures", 3)])
def test_dac_deck_flags_fail(flag, value):
    print(f"dac_wake with {flag} = {value} fails the bench")
    with pytest.raises(bench.BenchError, match="dac_wake"):
        bench.bias_and_wake(Decks(dac={flag: value}))


@pytest.mark.parametrize("dead, drift", [(0, 0.002), (1, 0.25), (4, 2.3)])
def test_dead_lines_and_drift_are_printed_for_their_rows(dead, drift, capsys):
    print(f"dac_wake with {dead} dead lines and {drift} mV of drift prints both and goes on to the wake time")
    assert bench.bias_and_wake(Decks(dac=dict(dead_lines=dead, drift_mv=drift))) == 35.9
    out = capsys.readouterr().out
    assert f"dac_dead_lines = {dead}  (" in out and f"dac_drift_mv = {drift:g}  (" in out


@pytest.mark.parametrize("deck, figure", [("bias_dc", "wake_settle_ns"), ("bias_dc", "vterm_load_shift_mv"),
                                          ("dac_wake", "dac_wake_ns"), ("dac_wake", "drift_mv"),
                                          ("dac_wake", "dead_lines"), ("dac_wake", "unsettled_lines")])
def test_missing_figure_fails(deck, figure):
    print(f"{deck} without {figure} fails the bench")
    runner = Decks()
    del runner.values[deck][figure]
    with pytest.raises(bench.BenchError, match=figure):
        bench.bias_and_wake(runner)


@pytest.mark.parametrize("bias, dac", [(dict(wake_settle_ns=0.0), {}), ({}, dict(dac_wake_ns=-1.0))])
def test_wake_that_is_not_a_time_fails(bias, dac):
    print("a wake time of zero or below fails the bench")
    with pytest.raises(bench.BenchError, match="not both positive"):
        bench.bias_and_wake(Decks(bias=bias, dac=dac))
