"""DAC wake deck measurements on ideal sources"""

import pytest

from wasatch import spice

DECK = spice.ROOT / "benches" / "decks" / "dac_wake.sp"
WAKE = 5.01e-9
FINAL = 95e-9
STOP = 100e-9

# single-ended lines and the preamp output pairs of the thresholds, with their asleep and awake levels
NODES = {
    "nbias": (0.0, 0.906), "vcas": (0.085, 1.655),
    "xev.pair_dbias": (0.001, 0.393), "xev.pair_tbias": (0.0, 0.342),
    "xev.err_dbias": (0.001, 0.393), "xev.err_tbias": (0.0, 0.342),
    "xod.pair_dbias": (0.001, 0.393), "xod.pair_tbias": (0.0, 0.342),
    "xod.err_dbias": (0.001, 0.393), "xod.err_tbias": (0.0, 0.342),
}
PAIRS = {
    "xev.xpair.plus_amp": -0.105, "xev.xpair.minus_amp": 0.105, "xev.xerror.amp": -0.234,
    "xod.xpair.plus_amp": -0.105, "xod.xpair.minus_amp": 0.105, "xod.xerror.amp": -0.234,
}


def step(name, asleep, awake, settle, overshoot=None, drift=0.0):
    """A line that leaves its sleep level at the wake and enters its 1 % band for good at WAKE + settle."""
    points = [(0.0, asleep), (WAKE, asleep)]
    if overshoot:
        points += [(WAKE + 1e-9, awake * overshoot), (WAKE + settle - 0.1e-9, awake * overshoot)]
    else:
        points += [(WAKE + settle - 0.1e-9, awake * 0.9)]
    points += [(WAKE + settle, awake), (FINAL - 28e-9, awake), (FINAL - 2e-9, awake + drift), (STOP, awake + drift)]
    text = " ".join(f"{time:.6e} {level:.6g}" for time, level in points)
    return f"v{name.replace('.', '_')} {name} 0 pwl({text})"


def run(tmp_path, settle=None, dead=(), overshoot=None, drift=None):
    """The deck's control block on ideal lines, each settling at its time in settle (ns, default 10)."""
    settle = settle or {}
    drift = drift or {}
    lines = ["DAC wake measurements on ideal sources"]
    for name, (asleep, awake) in NODES.items():
        if name in dead:
            asleep = awake
        lines.append(step(name, asleep, awake, 1e-9 * settle.get(name, 10.0), overshoot if name in settle else None))
    for pair, awake in PAIRS.items():
        lines.append(step(f"{pair}_p", 0.0, awake, 1e-9 * settle.get(pair, 10.0), drift=drift.get(pair, 0.0)))
        lines.append(f"v{pair.replace('.', '_')}_n {pair}_n 0 0")
    text = DECK.read_text()
    deck = "\n".join(lines) + "\n" + text[text.index(".tran"):]
    log = spice.run(deck, tmp_path, name="dac_wake")
    return spice.measures(log)


def test_settled_lines_read_the_latest(tmp_path):
    print("every line at 10 ns but the error threshold at 35.9 ns gives 35.9 ns")
    values = run(tmp_path, settle={"xev.xerror.amp": 35.9})
    assert values["dac_wake_ns"] == pytest.approx(35.9, abs=0.15)
    assert values["dead_lines"] == 0 and values["unsettled_lines"] == 0 and values["missing_measures"] == 0
    assert values["drift_mv"] == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("first, second", [("nbias", "xod.err_tbias"), ("xod.err_tbias", "nbias")])
def test_latest_in_both_orders(tmp_path, first, second):
    print(f"{first} at 41 ns and {second} at 23 ns give 41 ns")
    values = run(tmp_path, settle={first: 41.0, second: 23.0})
    assert values["dac_wake_ns"] == pytest.approx(41.0, abs=0.15)


def test_overshoot_counts_its_last_exit(tmp_path):
    print("a line 5 % over its awake level until 30 ns settles at 30 ns, not at its first entry")
    values = run(tmp_path, settle={"vcas": 30.0}, overshoot=1.05)
    assert values["dac_wake_ns"] == pytest.approx(30.0, abs=0.15)


def test_dead_line_fails(tmp_path):
    print("a DAC line that stays at its awake level through sleep is counted dead")
    values = run(tmp_path, dead=("xev.err_dbias",))
    assert values["dead_lines"] == 1


def test_late_line_is_unsettled(tmp_path):
    print("a line that enters its band 29 ns before the final sample has not settled")
    values = run(tmp_path, settle={"xod.pair_dbias": 61.0})
    assert values["unsettled_lines"] == 1


@pytest.mark.parametrize("drift", [1e-3, -0.5e-3])
def test_threshold_drift_reads_its_size(tmp_path, drift):
    print(f"a threshold moving {1e3 * drift:g} mV over the last 30 ns reads its size")
    values = run(tmp_path, drift={"xev.xpair.minus_amp": drift})
    assert values["drift_mv"] == pytest.approx(abs(drift) * 1e3, rel=0.05)


def test_missing_line_fails(tmp_path):
    print("a deck without one of its lines fails")
    deck = DECK.read_text()
    lines = ["DAC wake measurements on ideal sources"]
    for name, (asleep, awake) in NODES.items():
        if name != "vcas":
            lines.append(step(name, asleep, awake, 10e-9))
    for pair, awake in PAIRS.items():
        lines += [step(f"{pair}_p", 0.0, awake, 10e-9), f"v{pair.replace('.', '_')}_n {pair}_n 0 0"]
    with pytest.raises(spice.SpiceError):
        spice.run("\n".join(lines) + "\n" + deck[deck.index(".tran"):], tmp_path, name="dac_wake")
