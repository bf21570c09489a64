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


def harmonic_wave(text, node, time):
    """Open-circuit volts of a clock side: the sum of its SIN sources as ngspice defines them."""
    volts = np.zeros_like(time)
    found = 0
    for name, body in re.findall(r"^(v\S+) \S+ \S+ sin\(([^)]*)\)", text, re.M):
        if not name.startswith(f"v{node}h"):
            continue
        offset, amplitude, frequency, delay, damping, phase = (float(word) for word in body.split())
        assert damping == 0 and phase == 0
        running = time > delay
        volts += offset + np.where(running, amplitude * np.sin(2 * np.pi * frequency * (time - delay)), 0.0)
        found += 1
    assert found, f"no SIN source for {node}"
    return volts


def test_clock_rests_at_mid_level_then_rises_on_its_grid():
    print("5 GHz bench clock: rests at 0, falls half a period before the start, rises every 200 ps")
    start, stop = 1.05e-9, 3e-9
    text = lane.clock_source("ck5", 2 * lane.UI, start, stop)
    assert "pwl" not in text and "pulse" not in text
    time = np.arange(0, 3e-9, 0.05e-12)
    positive, negative = harmonic_wave(text, "ck5_p", time), harmonic_wave(text, "ck5_n", time)
    assert np.all(positive[time < start - lane.UI] == 0.0)
    points = list(zip(time, positive))
    rising = crossing_times(points, 0.0, True)
    falling = crossing_times(points, 0.0, False)
    assert rising[0] == pytest.approx(start, abs=0.01e-12)
    assert np.diff(rising) == pytest.approx(np.full(rising.size - 1, 2 * lane.UI), abs=0.01e-12)
    moving = np.flatnonzero(positive != 0.0)[0]
    assert time[moving] == pytest.approx(start - lane.UI, abs=0.1e-12) and positive[moving] < 0
    assert falling[0] == pytest.approx(start + lane.UI, abs=0.01e-12)
    assert negative == pytest.approx(-positive, abs=1e-12)
    assert re.search(r"^rck5_psrc ck5_psrc ck5_p 50$", text, re.M)


def test_clock_edges_and_levels():
    print("each bench clock: 20-80 % edge of 12 to 16 ps, 0.3 V levels within 12 %, harmonics to 25 GHz")
    for name, period in (("ck5", 2 * lane.UI), ("ck2g5", 4 * lane.UI), ("ck1g25", 8 * lane.UI)):
        text = lane.clock_source(name, period, period, 5 * period)
        frequencies = [float(body.split()[2]) for body in re.findall(r"sin\(([^)]*)\)", text)]
        assert max(frequencies) <= lane.HARMONIC_LIMIT and min(frequencies) == pytest.approx(1 / period)
        time = np.arange(2.6 * period, 3.4 * period, 0.01e-12)
        volts = harmonic_wave(text, f"{name}_p", time)
        plateau = volts[np.abs(time - 2.75 * period) < 0.1 * period]
        assert plateau.mean() == pytest.approx(-lane.CLOCK_SWING, rel=0.12)
        points = list(zip(time, volts))
        low, high = -lane.CLOCK_SWING, lane.CLOCK_SWING
        t20 = crossing_times(points, low + 0.2 * (high - low), True)[0]
        t80 = crossing_times(points, low + 0.8 * (high - low), True)[0]
        assert 12e-12 <= t80 - t20 <= 16e-12, name


def test_clock_without_room_is_refused():
    print("a differential clock whose first falling edge would precede time zero is refused")
    with pytest.raises(ValueError):
        lane.clock_source("ck1g25", 8 * lane.UI, 0.2e-9, 2e-9)
    cmos = corners(lane.clock_source("ck312", 32 * lane.UI, 0.2e-9, 5e-9, differential=False, low=0, high=1.2))
    assert list(cmos) == ["vck312src"]
    assert cmos["vck312src"][0] == (0.0, 0.0)
    assert crossing_times(cmos["vck312src"], 0.6, True)[0] == pytest.approx(0.2e-9, abs=1e-15)


def test_clocks_start_early_on_the_grid_of_a_late_edge():
    print("a late first edge: every clock starts within one of its periods after 0.5 ns, on that edge's grid")
    first_edge = 13.7e-9
    text = lane.clocks(first_edge, 20e-9, 1.2)
    time = np.arange(0, 16e-9, 0.05e-12)
    for name, period in (("ck5", 2 * lane.UI), ("ck2g5", 4 * lane.UI), ("ck1g25", 8 * lane.UI)):
        rising = crossing_times(list(zip(time, harmonic_wave(text, f"{name}_p", time))), 0.0, True)
        assert lane.CLOCK_START <= rising[0] < lane.CLOCK_START + period, name
        assert np.min(np.abs(rising - first_edge)) < 0.01e-12, name
    cmos = crossing_times(corners(text)["vck312src"], 0.6, True)
    assert lane.CLOCK_START <= cmos[0] < lane.CLOCK_START + lane.WORD
    assert np.min(np.abs(cmos - first_edge)) < 1e-15
    resting = lane.resting_clocks()
    assert all(float(body.split()[3]) >= 0.9 for body in re.findall(r"sin\(([^)]*)\)", resting))


def test_first_read_lands_within_two_ui_after_settle():
    print("the word read falls within 2 UI after settle on the 5 GHz grid, from an edge before or after it")
    from wasatch import bench
    for edge, settle in ((1.23e-9, 23.57e-9), (30.01e-9, 23.57e-9), (23.57e-9, 23.57e-9)):
        read = bench.read_grid(edge, settle)
        assert settle - 1e-15 <= read < settle + 2 * lane.UI
        steps = (read - edge) / (2 * lane.UI)
        assert steps == pytest.approx(round(steps), abs=1e-6)
    assert bench.read_grid(23.57e-9, 23.57e-9) == pytest.approx(23.57e-9)


def test_lane_deck_names_no_parameter_as_a_net():
    print("the slice's supply ports join vcc_slice and vdd_slice, never nets named vcc or vdd")
    instance = lane.slice_instance().splitlines()[0].split()
    assert instance[-4:] == ["vcc_slice", "vdd_slice", "0", "rx_slice"]
    assert "vcc" not in instance and "vdd" not in instance


def test_latch_list_holds_latches_and_no_linear_stage():
    print("latch pairs of the slice: every retimer and sampler latch, no CTLE, clock buffer, preamp or gain stage")
    pairs = lane.latch_pairs(spice.cell_netlist())
    names = [positive for positive, _, _ in pairs]
    assert "xslice.ev_q_p" in names and "xslice.xdfe.xodd.xpair.plus_master_p" in names
    assert not any("ctle" in name or "amp_" in name or ".s1_" in name or ".gain_" in name for name in names)
    assert all(negative == positive[:-2] + "_n" for positive, negative, _ in pairs)
    checks = lane.latch_checks(spice.cell_netlist(), 1e-9, 4e-9)
    assert checks.count("meas tran latch_swing_") == len(pairs)
    for extreme in lane.EXTREMES:
        assert checks.count(f"let latch_{extreme}_") == len(pairs)
    assert "let latch_high_xdfe_xodd_xpair_plus_master = " in checks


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


def test_lane_runs_with_klu_and_tight_steps_then_checks():
    print("the lane runs with KLU, trtol=1 and reltol 5e-4 and checks after its run")
    text = lane.deck("Lane", "* no transmitter", {"boost": 0, "ev": dict(thp=0, thm=0, trp=0, trm=0, eth=0, etr=0),
                                                   "od": dict(thp=0, thm=0, trp=0, trm=0, eth=0, etr=0)},
                     1e-9, 40e-9, 1.2, checks="meas tran probe_check max v(ck312)")
    options = re.search(r"^\.options klu .*$", text, re.M).group(0).split()
    assert "trtol=1" in options and "reltol=5e-4" in options
    assert "rshunt=1e12" in options
    tran = re.search(r"^\.tran (\S+) (\S+) 0 (\S+) uic$", text, re.M)
    assert [float(value) for value in tran.groups()] == pytest.approx([1e-12, 40e-9, 8e-12])
    control = text[text.index(".control"):].splitlines()
    assert "resume" not in control and "stop when time > 16n" not in control
    order = [control.index(line) for line in ("run", "meas tran probe_check max v(ck312)")]
    assert order == sorted(order)


def test_data_rate_of_a_record():
    print("the lane's data-phase rate is read from the run's record; a missing or garbled one fails")
    from wasatch import bench
    assert bench.data_rate({"cpu_s_per_ns": 47.6, "cpu_s_per_ns_after_mark": 54.1}) == 54.1
    for record in ({"cpu_s_per_ns_after_mark": None}, {}, {"cpu_s_per_ns_after_mark": float("nan")},
                   {"cpu_s_per_ns_after_mark": 0.0}):
        with pytest.raises(bench.BenchError):
            bench.data_rate(record)
