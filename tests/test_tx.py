"""Bench transmitter tests"""

import numpy as np
import pytest

from wasatch import channel, prbs, spice, tx

UI = 100e-12


def waveform(bits, step=0.1e-12, **timing):
    changes = tx.edges(bits, **timing)
    grid = np.arange(0, changes[-1][0] + 5 * UI, step)
    return grid, tx.waveform(grid, changes)


def test_levels_and_sides():
    print("open-circuit levels are twice the launch, n side inverted")
    p = tx.edges([1, 0, 1], idle=1e-9)
    n = tx.edges([1, 0, 1], idle=1e-9, sign=-1)
    assert [after for _, _, after in p] == pytest.approx([0.4, -0.4, 0.4])
    assert [before for _, before, _ in p] == pytest.approx([0.0, 0.4, -0.4])
    assert [after for _, _, after in n] == pytest.approx([-after for _, _, after in p])
    assert [centre for centre, _, _ in p] == pytest.approx([1.0e-9, 1.1e-9, 1.2e-9])


def test_edge_is_30ps_20_80_and_centred():
    print("a 1 to 0 edge has 30 ps 20-80% and crosses zero on the bit boundary")
    time, volts = waveform([1, 0], idle=1e-9)
    falling = time > 1.05e-9
    high, low = 0.4, -0.4
    cross = lambda level: time[falling][np.argmax(volts[falling] <= level)]
    assert cross(low + 0.2 * (high - low)) - cross(low + 0.8 * (high - low)) == pytest.approx(30e-12, abs=0.2e-12)
    assert cross(0.0) == pytest.approx(1.1e-9, abs=0.2e-12)


def test_edge_settles_within_its_bit():
    print("an edge is flat outside the ramp, so each bit centre holds its whole level")
    time, volts = waveform([1, 0, 1, 0], idle=1e-9)
    centres = 1e-9 + (np.arange(4) + 0.5) * UI
    assert np.interp(centres, time, volts) == pytest.approx([0.4, -0.4, 0.4, -0.4], abs=1e-9)
    assert tx.RAMP < UI
    with pytest.raises(tx.TxError):
        tx.edges([1, 0], idle=1e-9, ramp=1.2 * UI)


def test_idle_and_delay_hold_common_mode():
    print("both sides sit at 0 V through the delay and the idle")
    time, volts = waveform([0, 1], idle=2e-9, delay=0.5e-9)
    assert np.all(volts[time < 2.5e-9 - tx.RAMP / 2] == 0)
    assert tx.edges([0, 1], idle=2e-9, delay=0.5e-9)[0][0] == pytest.approx(2.5e-9)
    with pytest.raises(tx.TxError):
        tx.edges([1, 0])


def test_swing_known_answer():
    print("swing of a +-400 mV differential NRZ record is 800 mVppd")
    bits = [1, 0, 0, 1, 1, 1, 0, 1, 0, 0]
    time, p = waveform(bits, idle=1e-9)
    _, n = waveform(bits, idle=1e-9, sign=-1)
    launched = (p - n) / 2
    assert tx.launched_swing_mvppd(time, launched, 1e-9, UI, bits) == pytest.approx(800, abs=0.01)
    assert tx.launched_swing_mvppd(time, 2 * launched, 1e-9, UI) == pytest.approx(1600, abs=0.01)
    assert tx.launched_swing_mvppd(time, -launched, 1e-9, UI, bits) == pytest.approx(-800, abs=0.01)


@pytest.mark.parametrize("case", ["nan", "length", "order", "one level", "late start"])
def test_swing_garbled_input_raises(case):
    print(f"garbled swing input: {case}")
    time = np.linspace(0, 1e-9, 101)
    volts = 0.4 * np.sign(np.sin(2 * np.pi * time / 200e-12) + 1e-9)
    start = 0.0
    if case == "nan":
        volts[5] = np.nan
    elif case == "length":
        volts = volts[:-1]
    elif case == "order":
        time = time[::-1]
    elif case == "one level":
        volts = np.abs(volts)
    else:
        start = 0.95e-9
    with pytest.raises(tx.TxError):
        tx.launched_swing_mvppd(time, volts, start)


def test_netlist_names_source_resistor_and_coupling():
    print("each side is a behavioural source without breakpoints, 50 ohm and 100 nF in series")
    text = tx.netlist([1, 0, 1, 1], idle=1e-9)
    assert "btx_p tx_p_src 0 v =" in text and "rtx_p tx_p_src tx_p_r 50" in text
    assert "ctx_n tx_n_r a_n 1e-07" in text
    assert "pwl" not in text.lower() and "pulse" not in text.lower()


def test_source_in_ngspice_follows_the_edges(tmp_path):
    print("ngspice: the open-circuit source of 300 PRBS bits matches the smoothstep edges within 1 uV")
    bits = prbs.generate(300, seed=0x5A)
    deck = "\n".join([
        "Bench transmitter source",
        tx.netlist(bits, idle=1e-9),
        "rload_p a_p 0 50",
        "rload_n a_n 0 50",
        ".tran 1p 32n 0 5p",
        ".control",
        "run",
        "set wr_singlescale",
        "wrdata source.txt v(tx_p_src) v(tx_n_src)",
        ".endc",
        ".end",
    ])
    spice.run(deck, spice.prepare(tmp_path), name="source")
    data = np.loadtxt(tmp_path / "source.txt")
    time = data[:, 0]
    p = tx.waveform(time, tx.edges(bits, idle=1e-9))
    n = tx.waveform(time, tx.edges(bits, idle=1e-9, sign=-1))
    assert np.abs(data[:, 1] - p).max() < 1e-6
    assert np.abs(data[:, 2] - n).max() < 1e-6
    assert np.abs(p).max() == pytest.approx(0.4)


def test_expression_of_one_change_and_of_many():
    print("the condition tree holds every change once, and a single change needs no condition")
    one = tx.expression(tx.edges([1], idle=1e-9))
    assert "?" not in one and one.startswith("+ ")
    many = tx.expression(tx.edges([1, 0] * 20, idle=1e-9))
    assert many.count("?") == 39 and many.count(":") == 39
    assert all(len(line) < 300 for line in many.splitlines())


def test_launch_into_matched_load(tmp_path):
    print("ngspice: 10 ns of PRBS-7 into 50 ohm per side gives 795 to 805 mVppd")
    values = channel.run_prbs(tmp_path, stop=10e-9, matched=True)
    assert 795 <= values["swing_mvppd"] <= 805
