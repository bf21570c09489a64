"""Bias deck measurements on ideal sources"""

import pytest

from wasatch import spice

DECK = spice.ROOT / "benches" / "decks" / "bias_dc.sp"
WAKE = 0.30001e-6
VTERM = 1.94


def run(tmp_path, settle=26.0e-9, asleep_shift=0.0, awake_shift=-0.1e-3, leave=None):
    """The deck's control block on ideal nets: nbias ramping to 0.9 V over settle from the wake,
    vterm moved from its twin's 1.94 V by asleep_shift and awake_shift (V)."""
    lines = [
        "Bias measurements on ideal sources",
        "vvcc vcc 0 2.5", "rvcc vcc 0 625",
        "vvdd vdd 0 1.2",
        f"vnbias nbias 0 pwl(0 0 {WAKE:.6e} 0 {WAKE + settle:.6e} 0.9)",
        "vcopy copy 0 1.45", "rcopy copy 0 13.18k",
        "vtails tails 0 1.45", "rtails tails 0 100",
        f"vterm_twin vterm_twin 0 {VTERM}",
        f"vterm vterm 0 pwl(0 {VTERM + asleep_shift:.6g} 0.5u {VTERM + asleep_shift:.6g} 0.6u {VTERM + awake_shift:.6g}"
        f" 0.9u {VTERM + awake_shift:.6g} 0.905u {VTERM + awake_shift + 0.03:.6g} 0.91u {VTERM + awake_shift:.6g})",
    ]
    if leave:
        lines = [line for line in lines if not line.startswith(leave)]
    text = DECK.read_text()
    deck = "\n".join(lines) + "\n" + text[text.index(".tran"):]
    return spice.measures(spice.run(deck, tmp_path, name="bias_dc"))


def test_known_wake_and_shift(tmp_path):
    print("nbias ramping over 26 ns reaches 1 % at 25.74 ns, and vterm 0.1 mV under its twin reads -0.1 mV")
    values = run(tmp_path)
    assert values["wake_settle_ns"] == pytest.approx(0.99 * 26.0, abs=0.05)
    assert values["vterm_load_shift_mv"] == pytest.approx(-0.1, abs=1e-3)
    assert values["ripple_up_mv"] == pytest.approx(30.0, abs=0.5)
    assert values["tail_error_pct"] == pytest.approx(1.45 / 13.18e3 / 100e-6 * 100 - 100, abs=0.05)


@pytest.mark.parametrize("asleep, awake, worst", [(-25e-3, -5e-3, -25.0), (-5e-3, 25e-3, 25.0), (12e-3, -3e-3, 12.0)])
def test_shift_is_the_larger_of_asleep_and_awake(tmp_path, asleep, awake, worst):
    print(f"vterm {1e3 * asleep:g} mV off asleep and {1e3 * awake:g} mV awake reads {worst:g} mV")
    values = run(tmp_path, asleep_shift=asleep, awake_shift=awake)
    assert values["vterm_load_shift_mv"] == pytest.approx(worst, abs=1e-3)


def test_missing_twin_fails(tmp_path):
    print("a deck without the twin's vterm fails")
    with pytest.raises(spice.SpiceError):
        run(tmp_path, leave="vterm_twin")
