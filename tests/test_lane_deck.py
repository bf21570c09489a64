"""Lane deck sources and latch lists"""

import re

import numpy as np
import pytest

from wasatch import lane, spice


def corners(text):
    """(time, volts) pairs of every PWL source in a deck text, by source name."""
    table = {}
    for name, body in re.findall(r"^(v\S+) \S+ 0 pwl\(([^)]*)\)", text, re.M):
        values = [float(word) for word in body.split()]
        table[name] = list(zip(values[0::2], values[1::2]))
    return table


def crossing_times(points, level, rising):
    times = []
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if (v0 < level <= v1) if rising else (v0 > level >= v1):
            times.append(t0 + (level - v0) / (v1 - v0) * (t1 - t0))
    return np.array(times)


def test_clock_rests_at_mid_level_then_rises_on_its_grid():
    print("5 GHz bench clock: rests at 0, falls half a period before the start, rises every 200 ps")
    start, stop = 1.05e-9, 3e-9
    table = corners(lane.clock_source("ck5", 2 * lane.UI, start, stop))
    positive, negative = table["vck5_psrc"], table["vck5_nsrc"]
    assert positive[0] == (0.0, 0.0)
    rising = crossing_times(positive, 0.0, True)
    falling = crossing_times(positive, 0.0, False)
    assert rising[0] == pytest.approx(start, abs=1e-15)
    assert np.diff(rising) == pytest.approx(np.full(rising.size - 1, 2 * lane.UI), abs=1e-15)
    assert falling[0] == pytest.approx(start - lane.UI, abs=1e-15)
    assert all(a == pytest.approx(b) and c == pytest.approx(-d) for (a, c), (b, d) in zip(positive, negative))


def test_slow_clock_without_room_rests_low():
    print("a clock whose first falling edge would precede time zero rests at its low level")
    table = corners(lane.clock_source("ck1g25", 8 * lane.UI, 0.2e-9, 2e-9))
    positive = table["vck1g25_psrc"]
    assert positive[0] == (0.0, -lane.CLOCK_SWING)
    assert crossing_times(positive, 0.0, True)[0] == pytest.approx(0.2e-9, abs=1e-15)
    cmos = corners(lane.clock_source("ck312", 32 * lane.UI, 0.2e-9, 5e-9, differential=False, low=0, high=1.2))
    assert list(cmos) == ["vck312src"]
    assert crossing_times(cmos["vck312src"], 0.6, True)[0] == pytest.approx(0.2e-9, abs=1e-15)


def test_lane_deck_names_no_parameter_as_a_net():
    print("the slice's supply ports join vcc_slice and vdd_slice, never nets named vcc or vdd")
    instance = lane.slice_instance().splitlines()[0].split()
    assert instance[-4:] == ["vcc_slice", "vdd_slice", "0", "rx_slice"]
    assert "vcc" not in instance and "vdd" not in instance


def test_latch_list_holds_latches_and_no_linear_stage():
    print("latch pairs of the slice: every retimer and sampler latch, no CTLE, clock buffer, preamp or gain stage")
    pairs = lane.latch_pairs(spice.cell_netlist())
    names = [positive for positive, _, _ in pairs]
    assert "xslice.ev_q_p" in names and "xslice.xodd.xpair.plus_master_p" in names
    assert not any("ctle" in name or "amp_" in name or ".s1_" in name or ".gain_" in name for name in names)
    assert all(negative == positive[:-2] + "_n" for positive, negative, _ in pairs)
    checks = lane.latch_checks(spice.cell_netlist(), 1e-9, 4e-9)
    assert checks.count("meas tran latch_swing_") == len(pairs)
    for extreme in lane.EXTREMES:
        assert checks.count(f"let latch_{extreme}_") == len(pairs)
    assert "let latch_high_xodd_xpair_plus_master = " in checks


def test_operating_point_reader_fails_on_an_empty_file(tmp_path):
    print("an operating point file without values fails")
    (tmp_path / "op.txt").write_text("no values here\n")
    with pytest.raises(lane.measure.MeasureError):
        lane.read_op(tmp_path / "op.txt")
    (tmp_path / "op.txt").write_text("xslice.vterm = 1.94\n")
    assert lane.read_op(tmp_path / "op.txt") == {"xslice.vterm": 1.94}


def test_soa_warnings_after_the_power_up_ramp():
    print("safe-operating-area warnings count from a given time, and always without one")
    from wasatch import bench
    log = "\n".join([
        "Instance: q.xa.qnpn13g2 Model: xa:npn13g2_nx_vbic Time: 3.5e-09 |Vce|=1.67 has exceeded Vce_max=1.6",
        "Instance: q.xb.qnpn13g2 Model: xb:npn13g2_nx_vbic Time: 2e-08 |Vce|=1.7 has exceeded Vce_max=1.6",
        "Instance: q.xc.qnpn13g2 Model: xc:npn13g2_nx_vbic |Vbe|=1.7 has exceeded Vbe_max=1.6",
        "a line about something else",
    ])
    assert bench.soa_instances(log, 1e-8) == {"q.xb.qnpn13g2", "q.xc.qnpn13g2"}
    assert bench.soa_instances(log) == {"q.xa.qnpn13g2", "q.xb.qnpn13g2", "q.xc.qnpn13g2"}
    assert bench.soa_instances("no warnings here", 0.0) == set()


def test_lane_runs_tight_with_klu_then_checks():
    print("the lane runs with KLU at reltol 1e-4 throughout and checks after its run")
    text = lane.deck("Lane", "* no transmitter", {"boost": 0, "ev": dict(thp=0, thm=0, trp=0, trm=0, eth=0, etr=0),
                                                   "od": dict(thp=0, thm=0, trp=0, trm=0, eth=0, etr=0)},
                     1e-9, 40e-9, 1.2, checks="meas tran probe_check max v(ck312)")
    assert re.search(r"^\.options klu .*reltol=1e-4", text, re.M)
    control = text[text.index(".control"):].splitlines()
    assert "resume" not in control and "stop when time > 16n" not in control
    order = [control.index(line) for line in ("run", "meas tran probe_check max v(ck312)")]
    assert order == sorted(order)
