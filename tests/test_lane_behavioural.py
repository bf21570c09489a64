"""Lane bench on the behavioural slice"""

import pathlib

import numpy as np
import pytest

from wasatch import bench, dacs, lane, measure
from wasatch import slice as rx

CASE = pathlib.Path(__file__).parent / "cases" / "rx_slice_behavioural.sp"

# the behavioural DACs: 2 mV a code and half a code above the signed value, no history
FIGURES = {f"{name}_{figure}": value for name in ("plus", "minus", "err")
           for figure, value in (("mv_per_code", 2.0), ("offset_mv", 1.0))}
FIGURES["dacs"] = {(phase, sampler): dacs.ideal(2.0, 2.0, 1.0, width, 6) for phase in rx.PHASES
                   for sampler, width in (("plus", 7), ("minus", 7), ("error", 9))}
FLAT = {"after_one_mv": 150.0, "after_zero_mv": 150.0, "static_mv": 150.0, "shift_mv": 0.0, "h1_pct": 0.0}
FIGURES["history"] = {(phase, sampler): dict(FLAT) for phase in rx.PHASES for sampler in ("plus", "minus", "error")}


def codes(eth=(100, 100)):
    table = {"boost": 0}
    for phase, level in zip(rx.PHASES, eth):
        table[phase] = dict(thp=10, thm=-10, trp=0, trm=0, eth=level, etr=0)
    return table


def run(folder, flip=None, table=None):
    netlist = folder / "behavioural.spice"
    netlist.write_text(CASE.read_text())
    runner = bench.Runner(folder, "tt", None, str(netlist), levels=False)
    # Place the bench edges at the eye's widest point, 4 ps before the correlation's centre. Nearer the
    # eye's edge a picosecond of the behavioural samplers' digital delay moves the level by more than
    # the error check's tolerance of 3 mV.
    return bench.lane_run(runner, table or codes(), latency=4.37e-9, clock_delay=0.0, flip=flip, settled=False)


@pytest.fixture(scope="module")
def clean(tmp_path_factory):
    print("behavioural lane, clean")
    return run(tmp_path_factory.mktemp("clean"))


def test_clean_lane_has_no_errors(clean):
    assert clean["errors"] == 0
    assert clean["compared"] >= 254


def test_planted_flip_is_counted(tmp_path):
    print("behavioural lane, one received bit flipped")
    assert run(tmp_path, flip=[17])["errors"] == 1


def decision_offsets(result):
    """Each phase's decision instant less its bit's centre: the behavioural samplers decide on the bench edges."""
    waves = result["waves"]
    clock = waves["ck5_p"] - waves["ck5_n"]
    centre = result["t_data"] + result["latency"]
    table = {}
    for phase, direction in ((0, +1), (1, -1)):
        edges = measure.crossings(waves["t"], clock, 0, direction)
        edges = edges[(edges > centre) & (edges < waves["t"][-1] - lane.UI)]
        table[phase] = edges, float(np.median(edges - centre - np.rint((edges - centre) / lane.UI) * lane.UI))
    return table


def error_check(result, errs, table=None):
    levels = measure.error_thresholds(FIGURES, table or codes())
    thresholds = {index: levels[phase] for index, phase in enumerate(rx.PHASES)}
    instants = {phase: result["latency"] + offset for phase, (_, offset) in decision_offsets(result).items()}
    counts = lane.error_bit_check(result["waves"], errs, result["offset"], result["t_data"], instants, thresholds)
    return counts, lane.error_path_faults(errs, counts)


def test_error_bits_sit_where_the_table_says(clean, monkeypatch):
    print("error bits against the CTLE output at their table position")
    counts, faults = error_check(clean, clean["errs"])
    assert faults == [] and sum(checked for _, _, checked, _ in counts.values()) >= 8
    monkeypatch.setitem(rx.ERR_INDEX, 0, rx.ERR_INDEX[0] + 2)
    monkeypatch.setitem(rx.ERR_INDEX, 1, rx.ERR_INDEX[1] + 2)
    counts, faults = error_check(clean, clean["errs"])
    assert sum(mismatches for mismatches, _, _, _ in counts.values()) > 0 and faults


def test_stuck_and_inverted_err_pins_fail(clean):
    print("behavioural lane: err0 stuck low, err1 stuck high and err0 inverted each fail")
    for phase, change, reason in ((0, lambda row: row * 0, "err0 never toggles"),
                                  (1, lambda row: row * 0 + 1, "err1 never toggles"),
                                  (0, lambda row: 1 - row, "err0 disagrees")):
        errs = clean["errs"].copy()
        errs[phase] = change(errs[phase])
        _, faults = error_check(clean, errs)
        print(f"  {faults}")
        assert any(reason in fault for fault in faults)


def test_each_phase_error_bit_at_its_own_dlev(tmp_path):
    print("behavioural lane with dLev 201 mV on the even phase and 281 mV on the odd one")
    table = codes(eth=(100, 140))
    result = run(tmp_path, table=table)
    assert result["errors"] == 0
    counts, faults = error_check(result, result["errs"], table)
    print(f"  own dLev: {counts}")
    assert faults == []
    for wrong in ((120, 120), (140, 100)):
        counts, faults = error_check(result, result["errs"], codes(eth=wrong))
        print(f"  dLev codes {wrong}: {counts}")
        assert any("disagrees" in fault for fault in faults)


def test_eye_at_the_samplers_thresholds(clean):
    print("behavioural eye of each phase at its samplers' thresholds, read at the bench edges where they decide")
    waves = clean["waves"]
    v = waves["ctle_p"] - waves["ctle_n"]
    centre = clean["t_data"] + clean["latency"]
    thresholds = measure.sampler_thresholds(FIGURES, codes())
    assert thresholds["ev"] == pytest.approx((-0.019, 0.021), abs=1e-12)
    for phase, (edges, _) in decision_offsets(clean).items():
        name = rx.PHASES[phase]
        height, width, margins, count = measure.decision_eye(waves["t"], v, clean["bits"], centre, lane.UI,
                                                             edges, thresholds[name])
        swapped, _, _, _ = measure.decision_eye(waves["t"], v, clean["bits"], centre, lane.UI, edges,
                                                thresholds[name][::-1])
        print(f"  {name}: {1e3 * height:.1f} mV, {width:.2f} UI, margins {margins}, "
              f"signs swapped {1e3 * swapped:.1f} mV")
        assert count >= 100 and 0.2 < height < 0.7 and 0.3 < width <= 1.0
        # no bit errors, so every margin is positive
        assert min(margins.values()) > 0 and clean["errors"] == 0
        assert swapped < height - 0.02


# the lane bench's own checks, on the behavioural lane

HEALTHY_LATCHES = """latch_count = 2
latch_data_points = 4000
latch_first_points = 400
latch_high_ev_q = 0.31
latch_low_ev_q = -0.30
latch_decided_ev_q = 0.29
latch_high_od_q = 0.32
latch_low_od_q = -0.31
latch_decided_od_q = 0.30
"""


@pytest.fixture
def lane_bench(clean, tmp_path, monkeypatch):
    """lane_bench around the clean behavioural lane, with the model, the transmitter deck and the supply floor left out.

    The behavioural samplers decide on the bench clock, so it stands in for ckev and ckod.
    """
    calls = {}

    def lane_run(runner, codes, latency, clock_delay, probes):
        calls["lane_run"] = True
        waves = dict(clean["waves"])
        for clock in ("ckev", "ckod"):
            waves[f"{clock}_p"], waves[f"{clock}_n"] = waves["ck5_p"], waves["ck5_n"]
        if calls.get("invert"):
            waves[calls["invert"]] = runner.vdd - waves[calls["invert"]]
        return {**clean, "waves": waves, "errs": calls.get("errs", clean["errs"])}

    def model_eye(runner, figures, codes, transistor_eye, offset, thresholds):
        calls["model_eye"] = (transistor_eye, thresholds)
        return []

    def model_sampling(runner, figures, codes, result, offset):
        calls["model_sampling"] = (result["offset"], offset)
        return calls.get("sampling_faults", [])

    monkeypatch.setattr(bench, "lane_run", lane_run)
    monkeypatch.setattr(bench, "model_eye", model_eye)
    monkeypatch.setattr(bench, "model_sampling", model_sampling)
    monkeypatch.setattr(bench, "transmitter_swing", lambda runner: None)
    monkeypatch.setattr(bench, "SUPPLY_FLOOR_MA", {"vcc": -1.0, "vdd": -1.0})
    runner = bench.Runner(tmp_path, "tt", None, None, levels=False)
    (tmp_path / "lane").mkdir()
    (tmp_path / "lane" / lane.LATCH_FILE).write_text(HEALTHY_LATCHES)
    figures = {**FIGURES, "clock_delay": 0.0, "latency": 4.37e-9, "trained": {"codes": codes()}}

    def run(latches=HEALTHY_LATCHES, errs=None, drop=(), invert=None, history=None):
        (tmp_path / "lane" / lane.LATCH_FILE).write_text(latches)
        calls.pop("lane_run", None)
        calls["invert"] = invert
        if errs is not None:
            calls["errs"] = errs
        given = {name: value for name, value in figures.items() if name not in drop}
        if history is not None:
            given["history"] = history
        bench.lane_bench(runner, given)
        return calls

    run.calls = calls
    return run


def test_lane_bench_passes_a_healthy_lane(lane_bench, capsys):
    print("lane bench checks on the healthy behavioural lane: no failure, the model read at the same thresholds")
    calls = lane_bench()
    printed = capsys.readouterr().out
    figures = {line.split(" = ")[0]: float(line.split(" = ")[1].split()[0]) for line in printed.splitlines()
               if " = " in line and not line.startswith("#")}
    assert figures["eye_height_mv"] == pytest.approx(min(figures["eye_height_even_mv"], figures["eye_height_odd_mv"]))
    assert figures["eye_width_ui"] == min(figures["eye_width_even_ui"], figures["eye_width_odd_ui"])
    assert 200 < figures["eye_height_mv"] < 700
    assert figures["latch_ev_q_low_mv"] == pytest.approx(-300)
    assert figures["replay_lock"] == 1 and figures["replay_errors"] == 0
    transistor_eye, thresholds = calls["model_eye"]
    assert 1e3 * transistor_eye == pytest.approx(figures["eye_height_mv"], abs=1e-3)
    assert thresholds == measure.sampler_thresholds(FIGURES, codes())


def printed(capsys):
    """Figures and progress lines that the lane bench printed."""
    output = capsys.readouterr().out
    figures = {line.split(" = ")[0]: float(line.split(" = ")[1].split()[0]) for line in output.splitlines()
               if " = " in line and not line.startswith("#")}
    return figures, output


def test_lane_bench_counts_a_stuck_latch(lane_bench, capsys):
    print("lane bench with the od retimer stuck positive: one latch fault for its row, and its reason")
    stuck = HEALTHY_LATCHES.replace("latch_low_od_q = -0.31", "latch_low_od_q = 0.2")
    lane_bench(latches=stuck)
    figures, output = printed(capsys)
    assert figures["latch_faults"] == 1 and figures["replay_faults"] == 0 and figures["error_path_faults"] == 0
    assert "latch od_q never changes sign" in output


def test_lane_bench_counts_a_stuck_or_inverted_err_pin(lane_bench, clean, capsys):
    print("lane bench with err1 stuck high, then err0 inverted: error-path faults for its row")
    errs = clean["errs"].copy()
    errs[1] = 1
    lane_bench(errs=errs)
    figures, output = printed(capsys)
    assert figures["error_path_faults"] >= 1 and figures["latch_faults"] == 0
    assert "err1 never toggles" in output
    errs = clean["errs"].copy()
    errs[0] = 1 - errs[0]
    lane_bench(errs=errs)
    figures, output = printed(capsys)
    assert figures["error_path_faults"] >= 1 and "err0 disagrees" in output


def test_healthy_lane_counts_no_fault(lane_bench, capsys):
    print("healthy behavioural lane: every fault count zero")
    lane_bench()
    figures, _ = printed(capsys)
    assert figures["latch_faults"] == figures["replay_faults"] == figures["error_path_faults"] == 0


def test_lane_bench_without_the_history_figures_fails(lane_bench):
    print("lane bench without the DAC transfer fails before its run, without an error sampler's history after it")
    with pytest.raises(measure.MeasureError, match="DAC transfer"):
        lane_bench(drop=["dacs"])
    assert "lane_run" not in lane_bench.calls
    with pytest.raises(measure.MeasureError, match="history"):
        lane_bench(drop=["history"])
    partial = {key: entry for key, entry in FIGURES["history"].items() if key != ("od", "error")}
    with pytest.raises(measure.MeasureError, match="od error"):
        lane_bench(history=partial)
    garbled = {**FIGURES["history"], ("ev", "error"): {**FLAT, "after_zero_mv": "x"}}
    with pytest.raises(measure.MeasureError, match="ev error"):
        lane_bench(history=garbled)


def test_lane_bench_prints_the_judged_thresholds(lane_bench, capsys):
    print("dLev after a 1 and after a 0 from the error sampler's moves, each phase its own")
    moved = {**FIGURES["history"], ("od", "error"): {**FLAT, "after_one_mv": 140.0, "after_zero_mv": 175.0}}
    lane_bench(history=moved)
    figures, _ = printed(capsys)
    assert figures["dlev_od_after_one_mv"] == pytest.approx(figures["dlev_od_mv"] - 10.0)
    assert figures["dlev_od_after_zero_mv"] == pytest.approx(figures["dlev_od_mv"] + 25.0)
    assert figures["dlev_ev_after_one_mv"] == figures["dlev_ev_after_zero_mv"] == pytest.approx(figures["dlev_ev_mv"])


def test_lane_bench_fails_after_its_checks_when_the_model_cannot_compare(lane_bench, capsys):
    print("lane bench whose model comparison gave a fault: every other row printed, then the bench fails")
    lane_bench.calls["sampling_faults"] = ["the model could not be compared with the lane's pins: test"]
    with pytest.raises(bench.BenchError, match="could not be compared"):
        lane_bench()
    figures, _ = printed(capsys)
    assert "model_sampling" in lane_bench.calls and "tx_swing_loaded_mvppd" in figures
    assert figures["replay_faults"] == 0 and figures["error_path_faults"] == 0


def test_lane_bench_counts_a_replay_that_does_not_lock(lane_bench, capsys):
    print("lane bench with dout5 inverted: the RTL replay cannot lock, a replay fault for its row")
    lane_bench(invert="dout5")
    figures, output = printed(capsys)
    assert figures["replay_faults"] >= 1 and "RTL replay" in output


# the model on the behavioural lane's own bits

def fitted_pulse(result, first_ui=40, last_ui=85):
    """Pulse response of the behavioural lane from its own CTLE output, by least squares on the bits sent.

    The shelf equaliser and the channel are linear, so the output at each instant is the sum of
    the symbols (+-1/2, 0 while idle) times the pulse. Returns t from the pulse's peak and the
    pulse, and the peak's time after the first bit sent.
    """
    waves = result["waves"]
    v = waves["ctle_p"] - waves["ctle_n"]
    symbols = np.asarray(result["bits"], dtype=float) - 0.5
    lags = np.arange(first_ui, last_ui)
    step = 1e-12
    table = np.zeros((lags.size, 100))
    for place in range(100):
        instants = result["t_data"] + place * step + np.arange(last_ui, symbols.size) * lane.UI
        instants = instants[instants < waves["t"][-1]]
        bits = np.arange(last_ui, last_ui + instants.size)
        matrix = np.array([symbols[bits - lag] for lag in lags]).T
        table[:, place], *_ = np.linalg.lstsq(matrix, measure.sample(waves["t"], v, instants), rcond=None)
    u = (lags[:, None] * lane.UI + np.arange(100)[None, :] * step).reshape(-1)
    pulse = table.reshape(-1)
    peak = u[np.argmax(pulse)]
    return u - peak, pulse, peak


def model_figures(pulse, error_gain_mv=2.0, after_zero_mv=0.0):
    """Figures of the behavioural samplers as the DAC transfer and history decks give them."""
    t, p, _ = pulse
    dacs, history = {}, {}
    for phase in rx.PHASES:
        for sampler in ("plus", "minus", "error"):
            gain = error_gain_mv if sampler == "error" else 2.0
            dacs[(phase, sampler)] = {"th_mv_per_code": gain, "trim_mv_per_code": 3.0 if sampler == "error" else 2.0,
                                      "offset_mv": 1.0}
            history[(phase, sampler)] = {"after_one_mv": 50.0, "after_zero_mv": 50.0 + after_zero_mv,
                                         "static_mv": 50.0, "shift_mv": -after_zero_mv, "h1_pct": 0.0}
    return {"dacs": dacs, "history": history, "boost": 0, "pulse": (t, p), "wake_ns": 30.0}


# dLev of 297 mV, the median of the behavioural lane's 1 bits, so the error bits split
SAMPLING_CODES = codes(eth=(148, 148))


@pytest.fixture(scope="module")
def sampling(tmp_path_factory):
    print("behavioural lane with dLev at the median of its 1 bits")
    lane_result = run(tmp_path_factory.mktemp("sampling"), table=SAMPLING_CODES)
    pulse = fitted_pulse(lane_result)
    result = {**lane_result, "latency": pulse[2]}
    offsets = [offset for _, offset in decision_offsets(result).values()]
    return pulse, result, float(np.median(offsets))


def model_counts(folder, sampling, capsys, figures=None, result=None):
    pulse, lane_result, offset = sampling
    runner = bench.Runner(folder, "tt", None, None, levels=False)
    faults = bench.model_sampling(runner, figures or model_figures(pulse), SAMPLING_CODES, result or lane_result,
                                  offset)
    output = capsys.readouterr().out
    print(output)
    found = {line.split(" = ")[0]: float(line.split(" = ")[1].split()[0]) for line in output.splitlines()
             if " = " in line and line.startswith("model_")}
    return faults, found


def test_fitted_pulse_rebuilds_the_lane(sampling):
    print("the pulse fitted to the behavioural lane rebuilds its CTLE output within 4 mV at the decision instants, "
          "with its tail past 40 UI left out")
    (t, p, peak), result, offset = sampling
    waves = result["waves"]
    v = waves["ctle_p"] - waves["ctle_n"]
    symbols = np.asarray(result["bits"], dtype=float) - 0.5
    bits = np.arange(60, int((waves["t"][-1] - result["t_data"] - peak - offset) / lane.UI))
    instants = result["t_data"] + peak + offset + bits * lane.UI
    rebuilt = [sum(symbols[bit - k] * np.interp(k * lane.UI + offset, t, p) for k in range(-2, 40) if bit - k >= 0)
               for bit in bits]
    error = np.max(np.abs(measure.sample(waves["t"], v, instants) - np.array(rebuilt)))
    print(f"  peak {1e12 * peak:.0f} ps after the first bit, h0 {1e3 * p.max():.1f} mV, worst error "
          f"{1e3 * error:.2f} mV over {bits.size} bits")
    assert error < 4e-3 and 0.2 < p.max() < 0.7 and bits.size > 200


def test_model_agrees_with_the_behavioural_lane(sampling, tmp_path, capsys):
    print("model on the behavioural lane's bits at its own thresholds: no data or error bit disagrees")
    faults, found = model_counts(tmp_path, sampling, capsys)
    assert faults == []
    assert found["model_disagreements"] == 0 and found["model_data_disagreements"] == 0
    assert found["model_error_disagreements"] == 0


@pytest.mark.parametrize("error_gain_mv, after_zero_mv", [(2.2, 0.0), (1.8, 0.0), (2.0, 30.0), (2.0, -30.0)])
def test_wrong_error_gain_or_move_disagrees(sampling, tmp_path, capsys, error_gain_mv, after_zero_mv):
    print(f"error DACs at {error_gain_mv} mV a code, a move of {after_zero_mv:+.0f} mV after a 0, "
          "against samplers at 2 mV and none: error bits disagree")
    faults, found = model_counts(tmp_path, sampling, capsys,
                                 figures=model_figures(sampling[0], error_gain_mv, after_zero_mv))
    assert faults == [] and found["model_error_disagreements"] > 0 and found["model_data_disagreements"] == 0


def test_lane_framed_one_bit_off_disagrees(sampling, tmp_path, capsys):
    print("the lane's word offset taken one bit late: data bits disagree")
    result = {**sampling[1], "offset": sampling[1]["offset"] + 1}
    faults, found = model_counts(tmp_path, sampling, capsys, result=result)
    assert faults == [] and found["model_data_disagreements"] > 32


def test_nothing_compared_or_missing_files_fail(sampling, tmp_path, capsys, monkeypatch):
    print("no word compared, no DAC transfer figures, or a model run that leaves no files: a fault and no count")
    result = {**sampling[1], "compared": 31}
    faults, found = model_counts(tmp_path, sampling, capsys, result=result)
    assert "compared no whole word" in faults[0] and not found

    figures = model_figures(sampling[0])
    del figures["dacs"][("od", "minus")]
    faults, found = model_counts(tmp_path, sampling, capsys, figures=figures)
    assert "od minus" in faults[0] and not found

    monkeypatch.setattr(bench.model, "run", lambda *arguments, **options: {})
    faults, found = model_counts(tmp_path, sampling, capsys)
    assert "model.words" in faults[0] and not found
