"""Deserialiser deck measurements on ideal sources"""

import pytest

from wasatch import spice

DECK = spice.ROOT / "benches" / "decks" / "cmos_deser4.sp"
VDD = 1.2
EDGE = 20e-12
STOP = 20.6e-9
SHIFT = 800e-12
FIRST = 1e-9
INSERTION = 150e-12
BITS = [int(bit) for bit in "11000010100011110010001011001110"]
COPIES = ("nominal", "late", "early")


def pwl(name, node, events, start=0):
    """Source of a logic node that takes each (time, level) of events with EDGE-long ramps."""
    points = [(0.0, start * VDD)]
    level = start
    for time, value in sorted(events):
        if value != level and EDGE < time < STOP:
            points += [(time - EDGE / 2, level * VDD), (time + EDGE / 2, value * VDD)]
            level = value
    text = " ".join(f"{time:.6e} {level:.6g}" for time, level in points)
    return f"v{name} {node} 0 pwl({text})"


def clock(name, node, first, high=400e-12, period=SHIFT):
    events = []
    time = first
    while time < STOP:
        events += [(time, 1), (time + high, 0)]
        time += period
    return pwl(name, node, events)


def run(tmp_path, capture_after=400e-12, tcq=120e-12, late_stage=None, stuck=None, swapped=None, leave=None):
    """The deck's control block on an ideal deserialiser: shifts INSERTION after each ckcmos edge,
    stage outputs tcq after a shift (late_stage is (copy, stage, tcq) for one slow stage), the
    word captured capture_after a shift, and an output stuck (copy, pin) or two swapped (copy)."""
    lines = ["Deserialiser measurements on ideal sources", f"vvdd vdd_rail 0 {VDD}",
             f"vvdd_deser vdd_deser 0 {VDD}", "rdeser vdd_deser 0 2.4k", f"vvdd_word vdd_word 0 {VDD}",
             "rword vdd_word 0 6k"]
    lines.append(clock("ckcmos", "ckcmos", FIRST))
    lines.append(clock("ck312", "ck312", FIRST + 100e-12, high=1.6e-9, period=4 * SHIFT))
    shifts = [FIRST + INSERTION + k * SHIFT for k in range(26)]
    captures = [(4 * word + 1, shifts[4 * word + 1] + capture_after) for word in range(7)]
    for copy in COPIES:
        lines.append(clock(f"clk_{copy}", f"x{copy}.clk", FIRST + INSERTION))
        lines.append(pwl(f"cw_{copy}", f"x{copy}.cw", [event for _, at in captures for event in ((at, 1), (at + 400e-12, 0))]))
        lines.append(pwl(f"d_{copy}", f"d_{copy}", [(FIRST + (k - 0.5) * SHIFT, bit) for k, bit in enumerate(BITS)], BITS[0]))
        for stage in range(4):
            delay = tcq
            if late_stage and late_stage[:2] == (copy, stage):
                delay = late_stage[2]
            events = [(at + delay, BITS[k - stage] if k >= stage else 0) for k, at in enumerate(shifts)]
            lines.append(pwl(f"s{stage}_{copy}", f"x{copy}.s{stage}", events))
        pins = ["q0", "q1", "q2", "q3"]
        if swapped == copy:
            pins = ["q3", "q1", "q2", "q0"]
        for position, pin in enumerate(pins):
            node = f"{pin}_{copy}"
            if leave == node:
                continue
            events = [] if stuck == (copy, pin) else [(at + 200e-12, BITS[k - 3 + position]) for k, at in captures]
            lines.append(pwl(f"{pin}_{copy}", node, events))
    text = DECK.read_text()
    deck = "\n".join(lines) + "\n" + text[text.index(".tran"):]
    return spice.measures(spice.run(deck, tmp_path, name="cmos_deser4"))


def test_known_margins(tmp_path):
    print("capture 400 ps after the shift with 120 ps clock-to-q: 280 ps after, 520 ps before, 35 %")
    values = run(tmp_path)
    assert values["capture_after_ps"] == pytest.approx(280, abs=2)
    assert values["capture_before_ps"] == pytest.approx(520, abs=2)
    assert values["capture_margin_pct"] == pytest.approx(35.0, abs=0.3)
    assert values["shift_tcq_max_ps"] == pytest.approx(120, abs=2)
    for name in ("deser_errors", "errors_data_late_200ps", "errors_data_early_200ps", "late_changes",
                 "stuck_outputs", "no_margin", "missing_measures", "dead_supplies"):
        assert values[name] == 0, name
    assert values["deser_ua"] == pytest.approx(1e6 * VDD / 2400 / 3, rel=1e-3)


@pytest.mark.parametrize("after, margin", [(700e-12, 220), (200e-12, 80)])
def test_margin_takes_the_nearer_side(tmp_path, after, margin):
    print(f"capture {1e12 * after:g} ps after the shift leaves {margin} ps on its nearer side")
    values = run(tmp_path, capture_after=after)
    assert values["capture_margin_ps"] == pytest.approx(margin, abs=2)


def test_late_stage_loses_the_margin(tmp_path):
    print("a stage that changes after the capture edge is a late change and leaves no margin")
    values = run(tmp_path, late_stage=("nominal", 2, 450e-12))
    assert values["late_changes"] >= 1
    assert values["no_margin"] == 1
    assert values["shift_tcq_max_ps"] == pytest.approx(450, abs=2)


@pytest.mark.parametrize("copy, figure", [("nominal", "deser_errors"), ("late", "errors_data_late_200ps"),
                                          ("early", "errors_data_early_200ps")])
def test_stuck_output_counts_on_its_own_copy(tmp_path, copy, figure):
    print(f"q1 of the {copy} copy stuck low errs on {figure} alone")
    values = run(tmp_path, stuck=(copy, "q1"))
    others = {"deser_errors", "errors_data_late_200ps", "errors_data_early_200ps"} - {figure}
    assert values[figure] >= 1 and all(values[name] == 0 for name in others)
    assert values["stuck_outputs"] >= 1


def test_swapped_outputs_err(tmp_path):
    print("q0 and q3 of the nominal copy swapped err")
    assert run(tmp_path, swapped="nominal")["deser_errors"] >= 1


def test_missing_output_fails(tmp_path):
    print("a deck without one output fails")
    with pytest.raises(spice.SpiceError):
        run(tmp_path, leave="q2_early")
