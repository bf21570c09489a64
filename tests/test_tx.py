"""Bench transmitter tests"""

import numpy as np
import pytest

from wasatch import channel, tx

UI = 100e-12


def waveform(corners, step=0.1e-12):
    time = np.array([t for t, _ in corners])
    volts = np.array([v for _, v in corners])
    grid = np.arange(0, time[-1] + 5 * UI, step)
    return grid, np.interp(grid, time, volts)


def test_levels_and_sides():
    print("open-circuit levels are twice the launch, n side inverted")
    p = tx.points([1, 0, 1], idle=1e-9)
    n = tx.points([1, 0, 1], idle=1e-9, sign=-1)
    assert max(v for _, v in p) == pytest.approx(0.4)
    assert min(v for _, v in p) == pytest.approx(-0.4)
    assert [v for _, v in n] == pytest.approx([-v for _, v in p])


def test_edge_is_30ps_20_80_and_centred():
    print("a 1 to 0 edge has 30 ps 20-80% and crosses zero on the bit boundary")
    time, volts = waveform(tx.points([1, 0], idle=1e-9))
    falling = time > 1.05e-9
    high, low = 0.4, -0.4
    cross = lambda level: time[falling][np.argmax(volts[falling] <= level)]
    assert cross(low + 0.2 * (high - low)) - cross(low + 0.8 * (high - low)) == pytest.approx(30e-12, abs=0.2e-12)
    assert cross(0.0) == pytest.approx(1.1e-9, abs=0.2e-12)


def test_idle_and_delay_hold_common_mode():
    print("both sides sit at 0 V through the delay and the idle")
    corners = tx.points([0, 1], idle=2e-9, delay=0.5e-9)
    assert all(v == 0 for t, v in corners if t < 2.5e-9 - tx.RAMP / 2)
    assert corners[1][0] == pytest.approx(2.5e-9 - tx.RAMP / 2)
    with pytest.raises(tx.TxError):
        tx.points([1, 0])


def test_swing_known_answer():
    print("swing of a +-400 mV differential NRZ record is 800 mVppd")
    bits = [1, 0, 0, 1, 1, 1, 0, 1, 0, 0]
    time, p = waveform(tx.points(bits, idle=1e-9))
    _, n = waveform(tx.points(bits, idle=1e-9, sign=-1))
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
    print("each side is a PWL source, 50 ohm and 100 nF in series")
    text = tx.netlist([1, 0, 1, 1], idle=1e-9)
    assert "vtx_p tx_p_src 0 pwl(" in text and "rtx_p tx_p_src tx_p_r 50" in text
    assert "ctx_n tx_n_r a_n 1e-07" in text


def test_launch_into_matched_load(tmp_path):
    print("ngspice: 10 ns of PRBS-7 into 50 ohm per side gives 795 to 805 mVppd")
    values = channel.run_prbs(tmp_path, stop=10e-9, matched=True)
    assert 795 <= values["swing_mvppd"] <= 805
