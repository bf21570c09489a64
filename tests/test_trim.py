"""Trim bench tests: switching points from counted decisions, and the bench against a stand-in deck"""

import math
import pathlib
import re
import subprocess

import numpy as np
import pytest

from wasatch import slice as rx
from wasatch import trim

from test_rtl import BENCHES, RTL, run_bench

# true trim gain of the stand-in samplers (V a code), unlike the design's 1 mV
GAIN = 0.9e-3

# clock-to-output of the stand-in flip-flops, well inside the read delay
CLOCK_TO_Q = 30e-12

OFFSETS = {("ev", "plus"): 5.3e-3, ("ev", "minus"): -7.1e-3, ("ev", "error"): 2.2e-3,
           ("od", "plus"): -12.4e-3, ("od", "minus"): 0.4e-3, ("od", "error"): 20.9e-3}


def test_switching_point_counts_zeros_on_the_way_up():
    ones = [0] * 5 + [1] * 7
    assert trim.switching_point(-10e-3, 2e-3, ones) == pytest.approx(-1e-3)
    assert trim.switching_point(-10e-3, 1e-3, ones) == pytest.approx(-5.5e-3)


def test_switching_point_counts_ones_on_the_way_down():
    ones = [1] * 3 + [0] * 9
    assert trim.switching_point(10e-3, -2e-3, ones) == pytest.approx(5e-3)


def test_switching_point_averages_dithered_decisions():
    # a point 0.5 mV above the fourth decision, dithered by noise, still counts 4 zeros
    assert trim.switching_point(0.0, 1e-3, [0, 0, 1, 0, 0, 1, 1, 1]) == pytest.approx(3.5e-3)


def test_switching_point_is_infinite_past_the_slope():
    assert trim.switching_point(-10e-3, 1e-3, [0] * 8) == math.inf
    assert trim.switching_point(-10e-3, 1e-3, [1] * 8) == -math.inf
    assert trim.switching_point(10e-3, -1e-3, [0] * 8) == math.inf
    assert trim.switching_point(10e-3, -1e-3, [1] * 8) == -math.inf


def test_schedule_runs_ramps_in_order_with_their_settling():
    times = trim.schedule()
    assert times["a_top"] - times["a_start"] == pytest.approx(2 * trim.A_SPAN / trim.A_SLOPE)
    assert times["a_start"] < times["a_top"] < times["a_end"] < times["a_stop"] < times["b_start"]
    assert times["b_start"] - times["a_stop"] == pytest.approx(trim.SETTLE)
    assert times["b_stop"] < times["c_start"] < times["c_top"] < times["c_end"] < times["c_stop"]
    text = trim.ramp_params(times)
    assert ".param a_start=1.6e-08\n" in text and ".param noise_rms=0.001\n" in text


def test_deck_takes_every_time_of_the_schedule():
    deck = trim.DECK.read_text()
    used = set(re.findall(r"\{([a-z_]+)", deck))
    assert used - {"vcc", "vdd"} <= set(trim.schedule())
    assert ".include ramps.spice" in deck and ".include codes.spice" in deck


def test_decisions_take_each_phase_at_its_own_edges():
    t = np.linspace(0, 10e-9, 10001)
    level = np.where((t % 200e-12) < 100e-12, 0.3, -0.3)
    edges, read = trim.decisions(t, level, "ev", 6e-9, 7e-9)
    assert edges[0] == pytest.approx(6.01e-9) and np.allclose(np.diff(edges), 200e-12)
    odd, _ = trim.decisions(t, level, "od", 6e-9, 7e-9)
    assert odd[0] == pytest.approx(6.11e-9)
    with pytest.raises(trim.TrimError):
        trim.decisions(t[t < 6.5e-9], level[t < 6.5e-9], "ev", 6e-9, 7e-9)


class StandIn:
    """ngspice in place: samplers with offsets, memory and trim gains behind the code pins of codes.spice.

    Each sampler decides at its phase's edges on the noise-free ramp of the schedule. After a 0 it
    says 1 above offset + memory + trim code * GAIN, after a 1 below offset - memory + trim code * GAIN
    it says 0. Its output follows CLOCK_TO_Q after the edge. A code change takes effect at the stop
    where it is sent.
    """

    def __init__(self, folder, deck, env=None, offsets=None, memory=0.5e-3, garble=False, weak=None):
        self.folder = pathlib.Path(folder)
        self.pins = {}
        for line in (self.folder / "codes.spice").read_text().splitlines():
            name, _, _, level = line.split()
            self.pins[name[1:]] = float(level) > 0.6
        self.offsets = offsets
        self.memory = memory
        self.garble = garble
        self.weak = weak
        self.now = 0.0
        self.stop = 0.0
        self.changes = [(0.0, self.trims())]
        self.times = trim.schedule()

    def trims(self):
        codes = {}
        for phase, name in trim.KEYS:
            field = trim.TRIM_FIELD[name]
            unsigned = sum(self.pins[f"{phase}_{field}{bit}"] << bit for bit in range(6))
            codes[(phase, name)] = unsigned - 32
        return codes

    def ramp(self, when):
        times = self.times
        points = [(0, 0), (5e-9, -trim.A_SPAN), (times["a_start"], -trim.A_SPAN), (times["a_top"], trim.A_SPAN),
                  (times["a_top"] + trim.HOLD, trim.A_SPAN), (times["a_end"], -trim.A_SPAN),
                  (times["a_stop"], -trim.A_SPAN), (times["a_stop"] + 1e-12, -trim.BC_SPAN)]
        for ramp in ("b", "c"):
            points += [(times[f"{ramp}_start"], -trim.BC_SPAN), (times[f"{ramp}_top"], trim.BC_SPAN),
                       (times[f"{ramp}_top"] + trim.HOLD, trim.BC_SPAN), (times[f"{ramp}_end"], -trim.BC_SPAN)]
        x, y = zip(*points)
        return np.interp(when, x, y)

    def write(self, path):
        t = np.arange(0.0, self.now + 1e-12, 5e-12)
        columns = [t]
        for key in trim.KEYS:
            phase = key[0]
            edges = trim.FIRST_EDGE[phase] + trim.PERIOD * np.arange(int((self.now - trim.FIRST_EDGE[phase]) / trim.PERIOD) + 1)
            state = 0
            decided = []
            for edge in edges:
                code = [codes for start, codes in self.changes if start <= edge][-1][key]
                centre = self.offsets[key] + GAIN * code
                point = centre + self.memory if state == 0 else centre - self.memory
                state = int(self.ramp(edge) > point)
                decided.append(state)
            index = np.searchsorted(edges + CLOCK_TO_Q, t, side="right") - 1
            swing = 0.05 if key == self.weak else 0.3
            level = np.where(index < 0, 0.0, np.where(np.array(decided)[np.maximum(index, 0)] == 1, swing, -swing))
            columns.append(level)
        names = ["time"] + [trim.vector_name(*key) for key in trim.KEYS]
        if self.garble:
            names[3] = "v(what)"
        lines = [" ".join(names)] + [" ".join(f"{value:.9e}" for value in row) for row in zip(*columns)]
        path.write_text("\n".join(lines) + "\n")

    def send(self, lines):
        for line in lines:
            match = re.fullmatch(r"alter v(\S+) dc=(\S+)", line)
            if match:
                self.pins[match.group(1)] = float(match.group(2)) > 0.6
            match = re.fullmatch(r"stop when time > (\S+)", line)
            if match:
                self.stop = float(match.group(1))
            if line.startswith(("tran ", "resume")):
                self.changes.append((self.now, self.trims()))
                self.now = self.stop
            match = re.fullmatch(r"wrdata (\S+) .*", line)
            if match:
                self.write(self.folder / match.group(1))
        return ""

    def close(self):
        pass


def logic_stand_in(shift=None):
    """A search that lands on the code nulling each centre at the gain given, shifted where asked."""
    def search(points, noise_mv, seed, folder):
        assert noise_mv == trim.NOISE_MV and seed == 7
        found = {}
        for key, point in points.items():
            centre = (point["up_mv"] + point["down_mv"]) / 2
            code = max(-31, min(31, round(-centre / point["gain_mv"]))) + (shift or {}).get(key, 0)
            found[key] = {"code": code, "passed": True, "at_rail": abs(code) == 31, "words": 40}
        return found
    return search


def run_stand_in(tmp_path, monkeypatch, offsets=OFFSETS, shift=None, **options):
    monkeypatch.setattr(trim.spice, "prepare", lambda folder, **_: pathlib.Path(folder).mkdir(parents=True) or pathlib.Path(folder))
    return trim.run(tmp_path, "tt", 7, search=logic_stand_in(shift),
                    pipe=lambda folder, deck, env=None: StandIn(folder, deck, offsets=offsets, **options))


def figures(text):
    return {match.group(1): float(match.group(2)) for match in re.finditer(r"^(\w+) = (\S+)", text, re.M)}


def test_bench_trims_every_sampler_of_a_stand_in(tmp_path, monkeypatch, capsys):
    worst = run_stand_in(tmp_path, monkeypatch)
    values = figures(capsys.readouterr().out)
    residuals = {}
    assert values["trim_gain_mv"] == pytest.approx(1e3 * GAIN, rel=0.03)
    for (phase, name), offset in OFFSETS.items():
        label = f"{phase}_{name}"
        assert values[f"offset_{label}_mv"] == pytest.approx(1e3 * offset, abs=1.0)
        assert values[f"memory_{label}_mv"] == pytest.approx(0.5, abs=1.0)
        code = values[f"trim_code_{label}"]
        assert abs(code - round(-offset / GAIN)) <= 1
        residuals[label] = 1e3 * (offset + GAIN * code)
        assert values[f"residual_{label}_mv"] == pytest.approx(residuals[label], abs=0.5)
    assert values["trim_failures"] == 0 and values["undecided_reads"] == 0
    assert worst == pytest.approx(values["residual_offset_mv"], rel=1e-5)
    assert worst == pytest.approx(max(abs(value) for value in residuals.values()), abs=0.5)


def test_bench_searches_with_the_measured_gain_and_not_the_design_gain(tmp_path, monkeypatch, capsys):
    run_stand_in(tmp_path, monkeypatch)
    values = figures(capsys.readouterr().out)
    # at the design's 1 mV a code these would be 12 and -21
    assert abs(values["trim_code_od_plus"] - 14) <= 1
    assert abs(values["trim_code_od_error"] + 23) <= 1


def test_bench_measures_ramp_c_where_the_search_moved_a_code(tmp_path, monkeypatch, capsys):
    shift = {("ev", "minus"): 3}
    run_stand_in(tmp_path, monkeypatch, shift=shift)
    out = capsys.readouterr().out
    values = figures(out)
    assert "ramp C" in out
    code = values["trim_code_ev_minus"]
    assert values["residual_ev_minus_mv"] == pytest.approx(1e3 * (OFFSETS[("ev", "minus")] + GAIN * code), abs=0.5)


@pytest.mark.parametrize("first, second", [(("ev", "plus"), ("od", "error")), (("od", "error"), ("ev", "plus"))])
def test_bench_reports_the_worst_residual_whichever_sampler_holds_it(tmp_path, monkeypatch, capsys, first, second):
    offsets = {key: 0.0 for key in trim.KEYS}
    offsets[first] = 6.0e-3
    offsets[second] = -3.0e-3
    shift = {first: -5, second: 2}
    worst = run_stand_in(tmp_path, monkeypatch, offsets=offsets, shift=shift)
    values = figures(capsys.readouterr().out)
    expected = {key: 1e3 * (offsets[key] + GAIN * values[f"trim_code_{key[0]}_{key[1]}"]) for key in (first, second)}
    assert abs(expected[first]) > abs(expected[second])
    assert worst == pytest.approx(abs(expected[first]), abs=0.5)


def test_bench_reports_a_sampler_past_the_last_ramp(tmp_path, monkeypatch, capsys):
    offsets = dict(OFFSETS)
    offsets[("ev", "plus")] = 45e-3
    worst = run_stand_in(tmp_path, monkeypatch, offsets=offsets)
    out = capsys.readouterr().out
    values = figures(out)
    assert values["trim_code_ev_plus"] == -31
    assert "offset_ev_plus_mv" not in values and "no turn within +-40 mV at code 0" in out
    assert worst >= 1e3 * trim.BC_SPAN - 1e-9
    assert values["trim_failures"] >= 1 and "no turn within" in out


def test_bench_measures_a_residual_short_of_the_rail(tmp_path, monkeypatch, capsys):
    offsets = dict(OFFSETS)
    offsets[("ev", "plus")] = 36e-3
    worst = run_stand_in(tmp_path, monkeypatch, offsets=offsets)
    values = figures(capsys.readouterr().out)
    assert values["trim_code_ev_plus"] == -31
    assert worst == pytest.approx(1e3 * (36e-3 - 31 * GAIN), abs=0.5)


def test_bench_counts_undecided_reads_as_a_failure(tmp_path, monkeypatch, capsys):
    run_stand_in(tmp_path, monkeypatch, weak=("od", "minus"))
    out = capsys.readouterr().out
    values = figures(out)
    assert values["undecided_reads"] > 0
    assert values["trim_failures"] == 1 and "reads within 0.1 V of zero" in out


def test_bench_fails_on_garbled_outputs(tmp_path, monkeypatch):
    with pytest.raises(trim.TrimError):
        run_stand_in(tmp_path, monkeypatch, garble=True)


def test_read_outputs_refuses_a_missing_or_short_file(tmp_path):
    with pytest.raises(OSError):
        trim.read_outputs(tmp_path / "none.txt")
    path = tmp_path / "short.txt"
    path.write_text("time " + " ".join(trim.vector_name(*key) for key in trim.KEYS) + "\n")
    with pytest.raises(trim.TrimError):
        trim.read_outputs(path)
    path.write_text("")
    with pytest.raises(trim.TrimError):
        trim.read_outputs(path)


def test_nulling_code_follows_the_sign_and_goes_to_the_rail_past_the_ramp():
    key = ("ev", "plus")
    assert trim.nulling_code({(*key, "up"): 6e-3, (*key, "down"): 4e-3}, key) == -5
    assert trim.nulling_code({(*key, "up"): -4e-3, (*key, "down"): -6e-3}, key) == 5
    assert trim.nulling_code({(*key, "up"): math.inf, (*key, "down"): 39e-3}, key) == -31
    assert trim.nulling_code({(*key, "up"): -39e-3, (*key, "down"): -math.inf}, key) == 31
    assert trim.bounded(math.inf) == trim.A_SPAN and trim.bounded(-math.inf) == -trim.A_SPAN


def test_trim_gains_need_enough_codes_and_the_sample_gain_fits_them_all():
    keys = trim.KEYS
    a = {(*key, direction): 10e-3 for key in keys for direction in ("up", "down")}
    codes = {key: -10 for key in keys}
    codes[keys[0]] = -2
    b = {(*key, direction): 10e-3 + 0.9e-3 * codes[key] for key in keys for direction in ("up", "down")}
    b[(*keys[1], "up")] = b[(*keys[1], "down")] = 10e-3 - 8e-3
    gains = trim.trim_gains(a, b, codes)
    assert gains[keys[0]] is None
    assert gains[keys[1]] == pytest.approx(0.8)
    assert gains[keys[2]] == pytest.approx(0.9)
    assert trim.sample_gain(a, b, codes) == pytest.approx((4 * 9 + 8 + 1.8) * 10 / (5 * 100 + 4) * 0.1, rel=1e-9) \
        or trim.sample_gain(a, b, codes) == pytest.approx(sum(
            1e3 * (b[(*key, "up")] - 10e-3) * codes[key] for key in keys) / sum(codes[key] ** 2 for key in keys))
    assert trim.sample_gain(a, a, {key: 0 for key in keys}) == trim.DESIGN_GAIN_MV


def test_search_points_come_back_from_ramp_b_along_the_gain():
    keys = trim.KEYS
    a = {(*key, direction): math.inf for key in keys for direction in ("up", "down")}
    b = {(*key, "up"): 1.5e-3 for key in keys} | {(*key, "down"): 0.5e-3 for key in keys}
    b[(*keys[0], "up")] = math.inf
    a[(*keys[0], "up")], a[(*keys[0], "down")] = math.inf, 30e-3
    codes = {key: -10 for key in keys}
    points = trim.search_points(a, b, codes, 0.9)
    assert points[keys[1]]["up_mv"] == pytest.approx(10.5) and points[keys[1]]["down_mv"] == pytest.approx(9.5)
    assert points[keys[0]]["up_mv"] == pytest.approx(1e3 * trim.A_SPAN) and points[keys[0]]["down_mv"] == pytest.approx(30)
    assert all(point["gain_mv"] == 0.9 for point in points.values())


def test_alterations_set_only_the_pins_that_change():
    old = trim.code_set({key: 0 for key in trim.KEYS})
    new = trim.code_set({**{key: 0 for key in trim.KEYS}, ("od", "error"): 1})
    assert trim.alterations(old, new, 1.2) == ["alter vod_etr0 dc=1.2"]
    new = trim.code_set({**{key: 0 for key in trim.KEYS}, ("ev", "plus"): -1})
    assert sorted(trim.alterations(old, new, 1.2)) == sorted(
        [f"alter vev_trp{bit} dc=1.2" for bit in range(5)] + ["alter vev_trp5 dc=0"])
    assert old["ev"]["thp"] == old["od"]["eth"] == 0


@pytest.mark.parametrize("threshold, tie, expected", [(7, 0, (7, 1, 0)), (-13, 0, (-13, 1, 0)), (0, 32, (0, 1, 0)),
                                                      (40, 0, (31, 0, 1)), (-40, 0, (-31, 0, 1)), (31, 0, (31, 1, 1))])
def test_rtl_search_lands_on_the_first_code_without_ones(tmp_path, threshold, tie, expected):
    lines = run_bench(tmp_path, "trim_search_tb", [RTL / "trim_search.sv", BENCHES / "trim_search_tb.sv"],
                      [f"+threshold={threshold}", f"+tie={tie}"])
    result = [line for line in lines if line.startswith("result")]
    assert len(result) == 1
    match = re.fullmatch(r"result (-?\d+) passed (\d) at_rail (\d)", result[0])
    assert tuple(int(value) for value in match.groups()) == expected
    codes = [int(line.split()[1]) for line in lines if line.startswith("code ")]
    assert codes[0] == 0 and len(codes) <= 9


def test_pipe_stops_a_command_past_its_cpu_budget(tmp_path, monkeypatch):
    readings = iter([0.0, 10.0, 950.0])
    monkeypatch.setattr(trim.spice, "child_cpu", lambda pid: next(readings))
    pipe = trim.Pipe.__new__(trim.Pipe)
    pipe.child = subprocess.Popen(["sleep", "30"], stdin=subprocess.PIPE, stdout=subprocess.PIPE)
    pipe.log = open(tmp_path / "log", "w")
    pipe.timeout = trim.COMMAND_CPU_S
    pipe.count = 0
    try:
        with pytest.raises(trim.TrimError, match="950 CPU s"):
            pipe.send(["tran 2p 1n"])
    finally:
        pipe.kill()
        pipe.log.close()
    assert pipe.child.poll() is not None
