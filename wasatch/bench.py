"""Command benches blocks and lane"""

import argparse
import concurrent.futures
import os
import pathlib
import re
import sys
import threading
import time

import numpy as np

from . import agree, channel, dacs, frontend, lane, logic, measure, model, prbs, replay, spice, tx
from . import slice as rx

DECKS = spice.ROOT / "benches" / "decks"
SOA = re.compile(r"Instance:\s*(\S+)\s+Model:\s*\S+\s+(?:Time:\s*(\S+)\s+)?.*?has exceeded", re.I)

# least current of each supply in a live lane: the CML blocks on vcc, the ten deserialisers on vdd
SUPPLY_FLOOR_MA = {"vcc": 40.0, "vdd": 2.0}
METASTABLE_MV = 100.0
LANE_TIMEOUT = 75 * 60

# lane CPU seconds per simulated ns at each corner, whole run
# tt is the lane of commit 47b4654 (47.6), run beside another lane and other jobs on
# 8 cores. The other corners keep their old ratios to tt (70, 70, 80 and 95) until CI
# records them.
LANE_RATE = {"tt": 48.0, "ss_hot": 48.0, "ss_cold": 55.0, "ff_cold": 65.0}

# polls of the watchdog (30 s each) without 0.05 ns of progress before a lane run is stopped
LANE_STALL = 8

# wire on the CTLE output in rx_slice, beside the samplers' own input capacitance
WIRE_LOAD_FF = 60.0


class BenchError(RuntimeError):
    pass


# one line at a time from the decks' threads
_PRINT = threading.Lock()


def report(name, value, unit=""):
    line = f"{name} = {value:.6g}" + (f"  ({unit})" if unit else "")
    with _PRINT:
        print(line, flush=True)


def progress(text):
    with _PRINT:
        print(f"# {text}", flush=True)


class Runner:
    """Run folders under one bench folder, each with the corner's header and netlist."""

    def __init__(self, folder, corner, header=None, netlist=None, levels=True):
        self.folder = pathlib.Path(folder)
        self.corner = corner
        self.header = header
        self.netlist = netlist
        self.levels = levels
        self.soa = set()
        self.runs = []
        corner_table = spice.corners()[corner]
        self.vdd = float(os.environ.get("SIGNOFF_VDD", corner_table["vdd"]))
        self.vcc = float(os.environ.get("SIGNOFF_VCC", corner_table["params"]["vcc"]))

    def prepare(self, name):
        return spice.prepare(self.folder / name, header=self.header, netlist=self.netlist, corner=self.corner)

    def run(self, name, text, soa=True, prepare=True, timeout=3600, soa_after=0.0, **watch):
        folder = self.prepare(name) if prepare else self.folder / name
        started = time.time()
        log = spice.run(text, folder, name=name, timeout=timeout, **watch)
        if soa:
            self.soa.update(f"{name}:{instance}" for instance in soa_instances(log, soa_after))
        self.took(name, time.time() - started)
        return folder, log, spice.measures(log)

    def took(self, name, wall):
        """Note the wall and CPU time of the last run in this thread."""
        cpu = spice.run_info()["cpu_s"]
        self.runs.append((name, wall, cpu))
        progress(f"{name} took {wall:.1f} s, {cpu:.1f} CPU s")

    def deck(self, name):
        return self.run(name, (DECKS / f"{name}.sp").read_text())


def soa_instances(log, after=0.0):
    """Devices that a log reports past vce_max or vbe_max, at or after a time.

    Warnings of a power-up ramp come before after and are left out; a warning
    without a time (an operating point) always counts.
    """
    return {instance for instance, when in SOA.findall(log) if not when or float(when) >= after}


def need(values, name, deck):
    if name not in values:
        raise BenchError(f"{deck} printed no {name}")
    return values[name]


# vterm's shift under its front-end load
VTERM_LOAD_MV = 20.0


def bias_and_wake(runner):
    """Bias figures at one corner and the slice's wake time in ns, the later of nbias and the DAC lines."""
    # bias line on the slice's tail load, asleep then awake, and vterm on the front end
    progress("bias and wake")
    _, _, values = runner.deck("bias_dc")
    nbias_wake = need(values, "wake_settle_ns", "bias_dc")
    report("wake_settle_ns", nbias_wake, "nbias to 1 % on 780 tail units")
    report("tail_error_pct", need(values, "tail_error_pct", "bias_dc"), "a tail unit's current against iref")
    report("nbias_v", need(values, "nbias_v", "bias_dc"))
    shift = need(values, "vterm_load_shift_mv", "bias_dc")
    report("vterm_load_shift_mv", shift, "vterm on the pads, termination and CTLE, against an unloaded twin")
    if abs(shift) > VTERM_LOAD_MV:
        raise BenchError(f"bias_dc: vterm moves {shift:g} mV under its load, more than {VTERM_LOAD_MV:g} mV")

    # DAC bias lines and thresholds of both phases after the same wake
    progress("DAC bias wake")
    _, _, values = runner.deck("dac_wake")
    for name in ("missing_measures", "unsettled_lines"):
        if need(values, name, "dac_wake") != 0:
            raise BenchError(f"dac_wake: {name} = {values[name]:g}")

    # A dead line is a row, so that a weak DAC copy still reaches the model and its training.
    report("dac_dead_lines", need(values, "dead_lines", "dac_wake"), "bias lines and thresholds that move under 50 mV at the wake")
    report("dac_drift_mv", need(values, "drift_mv", "dac_wake"), "largest threshold move over the deck's last 30 ns")
    dac_wake = need(values, "dac_wake_ns", "dac_wake")
    report("dac_wake_ns", dac_wake, "vcas, DAC bias lines and full-scale thresholds to 1 %")
    if not (nbias_wake > 0 and dac_wake > 0):
        raise BenchError(f"wake times of {nbias_wake:g} ns (nbias) and {dac_wake:g} ns (DAC lines) are not both positive")
    wake = max(nbias_wake, dac_wake)
    report("wake_ns", wake, "the later of the two, which the model takes")
    return wake


# decks that blocks runs at once
BLOCK_WORKERS = 2


class Ahead:
    """A runner whose named decks start at once in a pool; deck(name) waits for that deck."""

    def __init__(self, runner, pool, names):
        self.runner = runner
        self.started = {name: pool.submit(runner.deck, name) for name in names}

    def __getattr__(self, name):
        return getattr(self.runner, name)

    def deck(self, name):
        if name in self.started:
            return self.started.pop(name).result()
        return self.runner.deck(name)


def step_response(runner, code, load):
    """The front end's step deck at one boost code: delay, cursors and pulse."""
    folder = runner.prepare(f"step{code}")
    started = time.time()
    result = frontend.run(folder, code, load)
    runner.took(f"step{code}", time.time() - started)
    return result


def blocks(runner, for_lane=False):
    """Block figures at one corner that a row or the model reads; returns what the lane needs.

    The lane adds the clock buffer delay that places its bench clock. Every deck starts
    at once in a pool of BLOCK_WORKERS, the CTLE's first because the step decks wait for
    its sampler load. The history deck runs last, at the samplers' codes and the swing
    that the decks before it give.
    """
    started = time.time()
    pool = concurrent.futures.ThreadPoolExecutor(max_workers=BLOCK_WORKERS)
    try:
        names = ["ctle_ac", "channel_ac", "sampler_static", "bias_dc", "dac_wake"]
        if for_lane:
            names.insert(2, "cml_clkbuf")

        # Start the DAC transfer first, because it is the longest deck here.
        transfer = pool.submit(dacs.measure_transfer, runner)
        figures = block_figures(Ahead(runner, pool, names), pool, for_lane, transfer)
    finally:
        pool.shutdown(wait=True, cancel_futures=True)
    cpu = sum(cpu for _, _, cpu in runner.runs)
    progress(f"block decks took {time.time() - started:.1f} s, {cpu:.1f} CPU s, {BLOCK_WORKERS} at a time")

    # samplers after full-swing bits, at the operating points that the decks above give
    from . import history
    try:
        figures.update(history.run(runner, figures))
    except history.HistoryError as failure:
        raise BenchError(f"history: {failure}") from None
    return figures


def block_figures(runner, pool, for_lane, transfer):
    figures = {}

    # channel
    progress("channel loss")
    folder, _, _ = runner.deck("channel_ac")
    frequency, s21 = channel.read_s21(folder)
    figures["channel_loss_db"] = channel.loss_db(frequency, s21)
    report("channel_loss_db", figures["channel_loss_db"], "dB at 5 GHz")

    # CTLE on the front end and the samplers
    progress("CTLE AC at the end boost codes")
    _, _, values = runner.deck("ctle_ac")
    for code in (0, 7):
        report(f"ctle_boost_db_code{code}", need(values, f"boost_db_code{code}", "ctle_ac"))
    figures["ctle_boost_db"] = values["boost_db_code7"]
    report("ctle_boost_db", figures["ctle_boost_db"], "dB, top code")
    report("ctle_tail_margin_mv", need(values, "vds_minus_vdsat_mv", "ctle_ac"), "Vds - Vdsat")
    figures["sampler_load_ff"] = need(values, "sampler_load_ff", "ctle_ac")
    report("sampler_load_ff", figures["sampler_load_ff"], "six sampler inputs at 5 GHz, a side")
    load = WIRE_LOAD_FF + figures["sampler_load_ff"]
    steps = {code: pool.submit(step_response, runner, code, load) for code in range(8)}

    # clock buffer into its latch loads, whose delay places the bench clock
    if for_lane:
        progress("5 GHz clock buffer")
        _, _, values = runner.deck("cml_clkbuf")
        figures["clock_delay"] = 1e-12 * need(values, "ck_delay_ps", "cml_clkbuf")
        report("clock_buffer_delay_ps", 1e12 * figures["clock_delay"])

    # sampler thresholds through their DACs, which the model takes
    progress("sampler thresholds")
    _, _, values = runner.deck("sampler_static")
    for name in ("plus", "minus", "err"):
        figures[f"{name}_mv_per_code"] = need(values, f"{name}_mv_per_code", "sampler_static")
        figures[f"{name}_offset_mv"] = need(values, f"{name}_offset_mv", "sampler_static")
        report(f"{name}_mv_per_code", figures[f"{name}_mv_per_code"], "threshold DAC")
        report(f"{name}_offset_mv", figures[f"{name}_offset_mv"], "threshold at code 0, with the half codes of both DACs")
    nodes = [need(values, f"dac_{name}", "sampler_static") for name in ("plus_p", "plus_n", "err_p", "err_n")]
    report("dac_node_min_v", min(nodes), "DAC outputs at codes 50 and 150")
    report("dac_node_max_v", max(nodes))
    report("vcas_v", need(values, "vcas_v", "sampler_static"))

    # every DAC of both phases through rx_dfe, whose bit weights give the lane's thresholds
    figures["dacs"] = transfer.result()

    # bias line, vterm and the DAC bias lines, asleep then awake
    figures["wake_ns"] = bias_and_wake(runner)

    # front end per boost code
    progress("front-end pulse response per boost code")
    pulses = {}
    best = None
    for code in range(8):
        delay, cursors, pulses[code] = steps[code].result()
        eye = frontend.predicted_eye(cursors)
        rest = sum(value for index, value in cursors.items() if index not in (0, 1))
        report(f"h0_mv_code{code}", 1e3 * cursors[0])
        report(f"h1_mv_code{code}", 1e3 * cursors[1])
        report(f"other_cursors_mv_code{code}", 1e3 * rest)
        report(f"predicted_eye_mv_code{code}", 1e3 * eye, "with the DFE")
        report(f"predicted_eye_nodfe_mv_code{code}", 1e3 * frontend.predicted_eye_without_dfe(cursors),
               "h1 left as interference")
        if best is None or eye > best[1]:
            best = (code, eye, delay, cursors)
    code, eye, delay, cursors = best
    figures.update(boost=code, cursors=cursors, latency=delay, pulse=pulses[code])
    report("boost_code", code)
    report("predicted_eye_mv", 1e3 * eye)
    report("frontend_delay_ps", 1e12 * delay)
    return figures


def block_checks(runner):
    """Block decks that no locked row or the model reads: the clock tree and the word clock."""

    # four clock buffers on their slice loads
    progress("clock buffers on their slice loads")
    _, _, values = runner.deck("cml_clocks")
    for buffer in ("ck5ev", "ck5od", "ck2g5", "ck1g25"):
        report(f"{buffer}_supply_ma", need(values, f"{buffer}_supply_ma", "cml_clocks"))
        report(f"{buffer}_delay_ps", need(values, f"{buffer}_delay_ps", "cml_clocks"),
               "bench pin crossing to output crossing")
        report(f"{buffer}_swing_mvppd", need(values, f"{buffer}_swing_mvppd", "cml_clocks"), "at the clock pair bases")
        report(f"{buffer}_rise_ps", need(values, f"{buffer}_rise_ps", "cml_clocks"), "20-80 %")
    report("clock_skew_ps", need(values, "clock_skew_ps", "cml_clocks"), "largest less smallest delay, within 15")
    report("clock_skew_margin_ps", need(values, "clock_skew_margin_ps", "cml_clocks"))

    # word clock against the deserialiser's shifts
    progress("word clock and deserialiser")
    _, _, values = runner.deck("cmos_wordclk")
    for name in ("missing_measures", "dead_supplies"):
        if need(values, name, "cmos_wordclk") != 0:
            raise BenchError(f"cmos_wordclk: {name} = {values[name]:g}")
    report("word_capture_margin_pct", need(values, "capture_margin_pct", "cmos_wordclk"),
           "of the 800 ps shift period, from the nearest shift-register change")
    report("ck312_sampling_margin_ps", need(values, "ck312_margin_ps", "cmos_wordclk"))
    report("dout_delay_max_ps", need(values, "dout_delay_max_ps", "cmos_wordclk"), "from the ck312 rising edge")
    report("word_errors", need(values, "word_errors", "cmos_wordclk"), "words of the deck's pattern")


def correlation_latency(t, v, bits, t_data, low=2e-9, high=8e-9):
    """Delay from a bit's start at the transmitter to its centre at the CTLE output, by correlation."""
    symbols = 2 * np.asarray(bits) - 1
    best = None
    for latency in np.arange(low, high, 1e-12):
        times = t_data + latency + np.arange(symbols.size) * lane.UI
        keep = times < t[-1]
        if keep.sum() < 64:
            continue
        score = float(np.dot(np.interp(times[keep], t, v), symbols[keep]))
        if best is None or score > best[0]:
            best = (score, latency)
    if best is None:
        raise BenchError("no latency found")
    return best[1]


def read_grid(edge, settle):
    """Rising 5 GHz bench edge on the grid of edge (2 UI) at or within 2 UI after settle.

    The bench ck312 rises on this edge, so the word is read there; every clock starts on
    its own grid near the first nanosecond whatever edge is chosen.
    """
    steps = np.ceil((settle - edge) / (2 * lane.UI) - 1e-6)
    return edge + steps * 2 * lane.UI


def data_rate(info):
    """CPU rate of a lane run from its first bit sent, from the run's record."""
    rate = info.get("cpu_s_per_ns_after_mark")
    if rate is None or not np.isfinite(rate) or rate <= 0:
        raise BenchError("the lane recorded no CPU rate for its data phase")
    return rate


def lane_start(runner, codes):
    """Initial conditions of the lane: the transmitter side of the channel at vterm.

    Every other node starts at zero and comes up in the lane run itself. The 100 nF
    coupling capacitors of the transmitter would take tens of microseconds to charge,
    so they start charged to vterm from the front end's operating point.
    """
    idle = tx.netlist([0, 1], out_p="tx_p", out_n="tx_n", idle=1.0)
    folder, _, _ = runner.run("lane_op", lane.frontend_op_deck(f"Front-end operating point at {runner.corner}",
                                                               idle, codes))
    vterm = need(lane.read_op(folder / "op.txt"), "xslice.vterm", "lane_op")
    report("vterm_op_v", vterm, "front-end operating point")
    return f".ic v(tx_p)={vterm:.6g} v(tx_n)={vterm:.6g}\n"


def lane_run(runner, codes, latency, clock_delay, words=8, probes=lane.PROBES, flip=None, settled=True):
    """Transistor lane at one corner: PRBS-7 through channel and slice, words compared with the bits sent.

    A transistor lane powers up from zero with its clocks running and sends its first
    bit at lane.REST; a behavioural one starts from its operating point and sends at 1 ns.
    The bench clocks are shifted by whole 5 GHz periods so that the first rising edge of
    ck312 after settle, where the first word is read, falls within 2 UI of it.
    """
    t_data = lane.REST if settled else 1e-9
    settle = t_data + latency + 7e-9
    first_edge = read_grid(t_data + latency - clock_delay, settle)
    first_read = first_edge

    # stop just after the last word read
    stop = first_read + (words - 1) * lane.WORD + 2 * lane.UI
    bits = prbs.generate(int((stop - t_data) / lane.UI) + 1, seed=0x5A)
    transmitter = tx.netlist(bits, out_p="tx_p", out_n="tx_n", idle=t_data)

    folder = runner.prepare("lane")
    checks = ""
    if settled:
        start = lane_start(runner, codes)
        netlist = (folder / "cells.spice").read_text()
        checks = lane.latch_checks(netlist + "\n" + spice.cell_netlist(spice.LEVELS), first_read - lane.WORD, first_read)
        text = lane.deck(f"Lane at {runner.corner}", transmitter, codes, first_edge, stop, runner.vdd,
                         probes=probes, start=start, levels=runner.levels, checks=checks)
    else:
        text = lane.behavioural_deck(f"Lane at {runner.corner}", transmitter, codes, first_edge, stop, runner.vdd,
                                     probes=probes, levels=runner.levels)
    # The lane must end inside the bench's own time, after the block runs before it.
    timeout = LANE_TIMEOUT
    if settled:
        timeout = min(LANE_TIMEOUT, spice.timeout_from_rate(LANE_RATE[runner.corner], stop))
    folder, _, values = runner.run("lane", text, prepare=False, timeout=timeout, soa_after=t_data,
                                   stop_time=stop, stall=LANE_STALL if settled else None, mark=t_data)
    info = spice.run_info()
    report("lane_cpu_s_per_ns", info["cpu_s_per_ns"], "CPU seconds a simulated ns")
    report("lane_data_cpu_s_per_ns", data_rate(info), "CPU seconds a simulated ns from the first bit sent")
    waves = lane.read_waves(folder / "lane.txt", probes)
    t = waves["t"]
    v = waves["ctle_p"] - waves["ctle_n"]

    # latches still undecided in the word before the first read
    if settled:
        swings = [value for name, value in values.items() if name.startswith("latch_swing_")]
        if len(swings) != checks.count("meas tran"):
            raise BenchError("the lane printed the swing of only some latches")

    # bits compared
    capture, word_list, errs, margin = lane.words(waves, first_edge, runner.vdd, first_read - lane.WORD / 2)
    report("word_read_margin", margin, "share of a word from a ck312 read to a dout change")
    received = lane.received_stream(word_list[:words])
    if flip is not None:
        received[flip] ^= 1
    offset, errors, compared = measure.align(received, bits)
    # the word grid starts at the first captured word: received bit 0 is sent bit offset
    report("bits_compared", compared, "bits")
    report("bit_errors", errors, "bits")
    report("word_offset_bits", offset)
    report("word_latency_ui", (capture[0] - t_data) / lane.UI - offset, "first bit sent to its word's read")

    # latency to the eye centre at the CTLE output
    measured = correlation_latency(t, v, bits, t_data)
    report("latency_ps", 1e12 * measured, "transmitter to CTLE eye centre")
    return dict(waves=waves, bits=bits, t_data=t_data, offset=offset, errors=errors, compared=compared,
                first_edge=first_edge, capture=capture, errs=errs, latency=measured)


THRESHOLD_LSB = 2e-3

# bit latency of the model from the far end to dout: the lane's word latency at tt (110.8 UI)
MODEL_LATENCY_UI = 111


def model_figures(runner, figures):
    """Link budget, cold training, warm wake and the dLev(1,1) reach on the model at this corner."""
    progress("model at this corner")
    params = write_model_params(runner, figures, runner.folder / "model.params")
    budget = logic.load_budget()
    result = budget.budget(*figures["pulse"], noise=1e-3, jitter=0.8e-12)
    report("model_eye_width_ui", result["width_ui"], "estimate at 1e-12, 1 mV rms noise, 0.8 ps rms jitter")
    report("model_eye_height_1e12_mv", 1e3 * result["height"], "estimate at 1e-12 at the eye centre")
    trained = logic.train(params, runner.folder / "logic")

    # A case with a failed check shows no bring-up, so its time is given as the case's time-out,
    # which fails the row. A missing figure would be an error of the bench instead.
    for figure, case, about in (("train_us", "cold", "model, cold bring-up to error-free PRBS-7"),
                                ("wake_us", "wake", "model, fast wake to error-free PRBS-7")):
        if figure in trained:
            report(figure, trained[figure], about)
        else:
            failed = trained["failures"][case]
            progress(f"no {figure}, because {failed} of the {case} case's checks failed")
            report(figure, logic.CASE_US, f"model, {failed} failed checks: no bring-up shown, the case's time-out stands in")
    if trained["codes"] is not None:
        report("reach_pct", logic.reach_pct(trained["codes"]),
               "model, larger trained dLev(1,1) over the error DAC's 255 codes, at the schematic's volts a code")
    return params, trained


# words of the model's eye run after its wake: four PRBS-7 periods
MODEL_EYE_WORDS = 16


def model_eye(runner, figures, codes, transistor_eye, offset, thresholds):
    """The model's eye at this corner, noise and jitter off, against the transistors'.

    The model's eye is read offset seconds after its pulse's peak, at the instant where
    the transistor samplers decided, and at the transistor samplers' thresholds, so both
    eyes take one definition.
    """
    folder = runner.folder / "model_eye"
    folder.mkdir(parents=True, exist_ok=True)
    binary = model.build(folder, "model_tb", model.MODEL_SOURCES + [model.TESTBENCH])
    wake_words = int(np.ceil(figures["wake_ns"] / 3.2)) + 2
    plusargs = {"params": figures["params"], "far_mode": 1, "boost": codes["boost"], "no_noise": None,
                "no_jitter": None, "eyefile": folder / "model.eye", "eye_offset_ps": f"{1e12 * offset:.3f}",
                "skip": wake_words,
                "cycles": wake_words + MODEL_EYE_WORDS}
    for phase in rx.PHASES:
        for field in ("thp", "thm", "trp", "trm", "eth", "etr"):
            plusargs[f"{phase}_{field}"] = codes[phase][field]
    model.run(binary, plusargs, timeout_cycles=wake_words + MODEL_EYE_WORDS + 10, cwd=folder)
    height = model.eye_from_file(folder / "model.eye", thresholds, MODEL_LATENCY_UI)
    report("model_eye_height_mv", 1e3 * height,
           "CTLE output, at the decision instant and the samplers' thresholds, noise and jitter off")
    if transistor_eye <= 0:
        return [f"the transistor eye is closed ({1e3 * transistor_eye:.3g} mV), so the model has no eye to match"]
    report("model_eye_error_pct", 100 * abs(height - transistor_eye) / transistor_eye,
           "model eye height against the transistors'")
    return []


def model_sampling(runner, figures, codes, result, offset):
    """The model's decisions and error bits on the lane's own bits against the lane's dout and err pins.

    The model runs at the lane's measured word latency and decision instant, with each
    sampler's threshold, trim, offset and threshold moves at this corner and the logic's
    codes, noise and jitter off. The lane's bits enter the model after an idle line, where
    they frame the words as the lane's capture did. An error bit whose model level lies
    within one code of its error DAC is left out, because the lane's sampler may resolve
    it either way. Returns the faults that leave the comparison without a count, so that
    its row fails on the missing figure and the bench fails after its other checks.
    """
    try:
        counts = compare_with_model(runner, figures, codes, result, offset)
    except (BenchError, model.ModelError, agree.AgreeError, measure.MeasureError, OSError) as error:
        progress(f"model on the lane's bits: {error}")
        return [f"the model could not be compared with the lane's pins: {error}"]
    report("model_data_disagreements", counts["data"], f"of {counts['bits']} lane data bits, model on the lane's bits")
    report("model_error_disagreements", counts["error"],
           f"of {counts['checked']} error bits, {counts['excluded']} within a code of the model's dLev left out")
    report("model_disagreements", counts["data"] + counts["error"], "data and error bits, model against the lane's pins")
    return []


def compare_with_model(runner, figures, codes, result, offset):
    folder = runner.folder / "model_sampling"
    folder.mkdir(parents=True, exist_ok=True)
    for name in ("model.words", "model.decisions"):
        (folder / name).unlink(missing_ok=True)
    words = result["compared"] // rx.WORD_BITS
    if words < 1 or result["errs"].shape[1] < words:
        raise BenchError("the lane compared no whole word, so the model has none to match")
    latency = int(round((result["capture"][0] - result["t_data"]) / lane.UI - result["offset"]))
    progress(f"model on the lane's bits at {latency} UI, {1e12 * offset:.1f} ps after the eye centre")

    # lane words as captured, and the model run that frames them alike
    _, word_list, _, _ = lane.words(result["waves"], result["first_edge"], runner.vdd,
                                    result["first_edge"] - lane.WORD / 2)
    lane_words = np.array(word_list[:words])
    params = write_model_params(runner, figures, folder / "model.params", latency_ui=latency)
    gains = sampler_figures(figures, "dacs", ("th_mv_per_code",))
    tolerances = {index: 1e-3 * gains[f"{phase}_error"]["th_mv_per_code"] for index, phase in enumerate(rx.PHASES)}
    wake_words = int(np.ceil(figures["wake_ns"] / 3.2))
    start = agree.far_bits_start(result["offset"], latency, rx.WORD_BITS * (wake_words + 2))
    first = agree.first_model_word(start, result["offset"], latency)
    cycles = first + words + 1
    bits = agree.write_far_bits(folder / "lane.bits", result["bits"], rx.WORD_BITS * (cycles + 2) - start,
                                result["offset"], words)
    binary = model.build(folder, "model_tb", model.MODEL_SOURCES + [model.TESTBENCH])
    plusargs = {"params": params, "far_mode": 1, "far_bits": bits, "far_bits_from": start, "boost": codes["boost"],
                "no_noise": None, "no_jitter": None, "decision_offset_ps": f"{1e12 * offset:.3f}",
                "wordfile": folder / "model.words", "decisionfile": folder / "model.decisions", "cycles": cycles}
    for phase in rx.PHASES:
        for field in ("thp", "thm", "trp", "trm", "eth", "etr"):
            plusargs[f"{phase}_{field}"] = codes[phase][field]
    model.run(binary, plusargs, timeout_cycles=cycles + 10, cwd=folder)

    # compare from the model's word 0, leaving out error bits within a code of its dLev
    index, dout, err = model.read_words(folder / "model.words")
    kept = index >= 0
    if not np.any(kept) or index[kept][0] != 0:
        raise BenchError("the model's word file does not start at word 0")
    decisions = agree.read_decisions(folder / "model.decisions")
    return agree.compare(lane_words, result["errs"][:, :words], dout[kept], err[kept], first, decisions, latency,
                         tolerances)


def sampler_figures(figures, group, fields):
    """One group of per-sampler figures (dacs or history) by the model's sampler name, every field present."""
    table = figures.get(group)
    if not isinstance(table, dict):
        raise BenchError(f"no {group} figures for the model's samplers")
    found = {}
    for phase in rx.PHASES:
        for sampler in ("plus", "minus", "error"):
            entry = table.get((phase, sampler))
            if not isinstance(entry, dict):
                raise BenchError(f"no {group} figures for the {phase} {sampler} sampler")
            missing = [field for field in fields if field not in entry]
            if missing:
                raise BenchError(f"the {phase} {sampler} sampler's {group} figures hold no {', '.join(missing)}")
            values = {}
            for field in fields:
                try:
                    values[field] = float(entry[field])
                except (TypeError, ValueError):
                    raise BenchError(f"{group} {field} of the {phase} {sampler} sampler is {entry[field]!r}") from None
                if not np.isfinite(values[field]):
                    raise BenchError(f"{group} {field} of the {phase} {sampler} sampler is not finite")
            found[f"{phase}_{sampler}"] = values
    return found


def write_model_params(runner, figures, path, latency_ui=None):
    """Model parameter file of this corner: the front end's pulse at the chosen boost code.

    Every sampler takes its own threshold and trim gains and offset from the DAC transfer
    figures, and its threshold moves after a previous 1 and 0 from the history figures.
    The offset is the threshold at signed code 0 of both DACs with the opposite sign,
    because the model adds an offset to the signal. Each move is the history deck's
    switching point after that bit less its static threshold. The wake time is the later
    of the bias deck's nbias and the DAC wake deck's lines. The latency is the lane's
    measured one where given, and MODEL_LATENCY_UI, the lane's at tt, before the lane runs.
    """
    dacs = sampler_figures(figures, "dacs", ("th_mv_per_code", "trim_mv_per_code", "offset_mv"))
    history = sampler_figures(figures, "history", ("after_one_mv", "after_zero_mv", "static_mv"))
    table = {name: {"threshold": dacs[name]["th_mv_per_code"], "trim": dacs[name]["trim_mv_per_code"],
                    "offset": -dacs[name]["offset_mv"],
                    "after_one": history[name]["after_one_mv"] - history[name]["static_mv"],
                    "after_zero": history[name]["after_zero_mv"] - history[name]["static_mv"]}
             for name in model.SAMPLERS}
    model.write_params(path, runner.corner, {figures["boost"]: figures["pulse"]}, table,
                       latency_ui=MODEL_LATENCY_UI if latency_ui is None else latency_ui,
                       wake_ns=figures["wake_ns"],
                       generator=f"python3 -m wasatch.bench params --corner {runner.corner}")
    return path


def logic_codes(figures, lsb=THRESHOLD_LSB):
    """Codes that the logic found on the model at this corner, and dLev in volts."""
    codes = figures["trained"]["codes"]
    if codes is None:
        raise BenchError("the logic did not train on the model, so the lane has no codes")
    report("code_boost", codes["boost"])
    for phase in rx.PHASES:
        for field, value in codes[phase].items():
            report(f"code_{phase}_{field}", value)
    dlev = lsb * np.mean([codes[phase]["eth"] for phase in rx.PHASES])
    report("dlev_mv", 1e3 * dlev, "mean of the two error thresholds at the gain given")
    return codes, dlev


def transmitter_swing(runner):
    """Launch swing of the bench transmitter into 50 ohm per side."""
    folder = runner.prepare("tx_swing")
    values = channel.run_prbs(folder, runner.corner, stop=20e-9, matched=True)
    report("tx_swing_mvppd", values["swing_mvppd"], "into 50 ohm per side")


def phase_instants(t, waves, settle):
    """Bench edges and decision instants of each phase, each read at its own clock edges.

    The even samplers decide on the rising edge of ckev, the odd ones on the falling
    edge of ckod, and each bench edge is paired with the first slice edge after it.
    """
    bench_clock = waves["ck5_p"] - waves["ck5_n"]
    table = {}
    for phase, direction, clock in (("even", +1, "ckev"), ("odd", -1, "ckod")):
        bench_edges = measure.crossings(t, bench_clock, 0, direction)
        bench_edges = bench_edges[bench_edges > settle]
        slice_edges = measure.crossings(t, waves[f"{clock}_p"] - waves[f"{clock}_n"], 0, direction)
        delays = measure.edge_delays(bench_edges, slice_edges)
        bench_edges = bench_edges[:delays.size]
        table[phase] = (bench_edges, bench_edges + delays, delays)
    return table


# code fields of each phase of phase_instants
PHASE_CODES = {"even": "ev", "odd": "od"}


def lane_bench(runner, figures):
    lsb = np.mean([measure.dac_figure(figures, phase, "error", "th_mv_per_code") for phase in rx.PHASES])
    codes, _ = logic_codes(figures, lsb=1e-3 * lsb)

    # thresholds of every sampler, before the long run so a missing figure stops it
    thresholds = measure.sampler_thresholds(figures, codes)
    for phase in rx.PHASES:
        report(f"threshold_{phase}_after_zero_mv", 1e3 * thresholds[phase][0], "-alpha sampler, code and offset")
        report(f"threshold_{phase}_after_one_mv", 1e3 * thresholds[phase][1], "+alpha sampler, code and offset")

    clock_delay = figures["clock_delay"]
    probes = dict(lane.PROBES)
    for name in ("ckev_p", "ckev_n", "ckod_p", "ckod_n"):
        probes[name] = f"v(xslice.{name})"
    result = lane_run(runner, codes, figures["latency"], clock_delay, probes=probes)
    waves = result["waves"]
    t = waves["t"]
    v = waves["ctle_p"] - waves["ctle_n"]
    bits = result["bits"]
    centre = result["t_data"] + result["latency"]
    report("clock_placement_ps", 1e12 * clock_delay, "clock buffer delay from its own deck")
    faults = []

    # each error sampler's level, and its move with the previous bit from the history deck
    error_levels = measure.error_thresholds(figures, codes)
    for phase in rx.PHASES:
        dlev, _, moves = error_levels[phase]
        report(f"dlev_{phase}_mv", 1e3 * dlev, "error sampler, code and offset")
        report(f"dlev_{phase}_after_one_mv", 1e3 * (dlev + moves[1]), "judged threshold after a previous 1")
        report(f"dlev_{phase}_after_zero_mv", 1e3 * (dlev + moves[0]), "judged threshold after a previous 0")
    report("error_bit_tolerance_mv", 1e3 * error_levels[rx.PHASES[0]][1], "error sampler's offset and one code")

    # clock path delay and each phase's eye at its samplers' thresholds
    table = phase_instants(t, waves, centre + 2 * lane.UI)
    eyes = {"eye_height_mv": [], "eye_width_ui": [], "eye_bench_edge_mv": []}
    offsets = {}
    for phase, (bench_edges, instants, delays) in table.items():
        code_phase = PHASE_CODES[phase]
        report(f"clock_path_delay_{phase}_ps", 1e12 * float(np.median(delays)), "bench edge to the samplers' clock")
        keep = instants < t[-1] - lane.UI
        height, width, margins, count = measure.decision_eye(t, v, bits, centre, lane.UI, instants[keep],
                                                             thresholds[code_phase])
        report(f"eye_height_{phase}_mv", 1e3 * height, f"twice the worse class margin, {count} bits")
        report(f"eye_margin_{phase}_after_zero_mv", 1e3 * margins[0], "at the -alpha sampler's threshold")
        report(f"eye_margin_{phase}_after_one_mv", 1e3 * margins[1], "at the +alpha sampler's threshold")
        report(f"eye_width_{phase}_ui", width, "both margins positive, contiguous with the decision instant")
        edge_height, _, _, _ = measure.decision_eye(t, v, bits, centre, lane.UI, bench_edges[keep],
                                                    thresholds[code_phase])
        report(f"eye_bench_edge_{phase}_mv", 1e3 * edge_height, "the same eye read at the bench clock's edges")
        for name, value in (("eye_height_mv", height), ("eye_width_ui", width), ("eye_bench_edge_mv", edge_height)):
            eyes[name].append(value)
        index = np.rint((instants[keep] - centre) / lane.UI)
        offsets[code_phase] = instants[keep] - centre - index * lane.UI
    report("eye_height_mv", 1e3 * min(eyes["eye_height_mv"]), "CTLE output at the samplers' thresholds, worse phase")
    report("eye_width_ui", min(eyes["eye_width_ui"]), "CTLE output at the samplers' thresholds, worse phase")
    report("eye_bench_edge_mv", 1e3 * min(eyes["eye_bench_edge_mv"]), "at the bench clock's edges, worse phase")
    offset = float(np.median(np.concatenate(list(offsets.values()))))
    report("decision_offset_ps", 1e12 * offset, "decision instant less the eye centre")
    faults += model_eye(runner, figures, codes, min(eyes["eye_height_mv"]), offset, thresholds)
    faults += model_sampling(runner, figures, codes, result, offset)

    # every CML latch over the data words
    extremes = lane.read_latch_extremes(runner.folder / "lane" / lane.LATCH_FILE)
    for name, (high, low, _) in extremes.items():
        report(f"latch_{name}_high_mv", 1e3 * high, "most positive differential output over the data words")
        report(f"latch_{name}_low_mv", 1e3 * low, "most negative")
    latch_faults = measure.latch_faults(extremes, 1e-3 * METASTABLE_MV)
    for fault in latch_faults:
        progress(fault)
    report("latch_faults", len(latch_faults), "latches undecided at the first read, or never turning over the data words")

    # lane words through the logic's own capture and PRBS-7 checker
    replayed = replay.replay(result["waves"], result["capture"], runner.vdd, runner.folder / "replay")
    report("replay_bits", replayed["bits"], "bits compared by the RTL checker after its lock on words 0 to 3")
    report("replay_errors", replayed["errors"])
    report("replay_lock", replayed["lock"])
    report("replay_error_slips", replayed["error_slips"], "error bits captured unlike the err pins")
    replay_faults = measure.replay_faults(replayed, rx.WORD_BITS * (replayed["words"] - replay.FRAME_WORDS))
    for fault in replay_faults:
        progress(fault)
    report("replay_faults", len(replay_faults), "no lock, errors, slipped error bits or too few bits in the RTL replay")

    # error bits of the compared words against the CTLE output, each phase at its own dLev
    words = result["compared"] // rx.WORD_BITS
    errs = result["errs"][:, :words]
    levels = {index: error_levels[phase] for index, phase in enumerate(rx.PHASES)}
    instants = {index: result["latency"] + float(np.median(offsets[phase])) for index, phase in enumerate(rx.PHASES)}
    counts = lane.error_bit_check(waves, errs, result["offset"], result["t_data"], instants, levels)
    for index, (mismatches, ambiguous, checked, ones) in sorted(counts.items()):
        report(f"error_bit_mismatches_err{index}", mismatches, f"of {checked} checked, {ambiguous} within the tolerance")
        report(f"error_bit_ones_err{index}", ones, "checked bits that the CTLE output puts above dLev")
    error_faults = lane.error_path_faults(errs, counts)
    for fault in error_faults:
        progress(fault)
    report("error_path_faults", len(error_faults), "err pins stuck against the CTLE output, or error bits unlike it")
    undecided = lane.error_toggle_undecided(errs, counts)
    report("error_toggle_undecided", len(undecided), "err pins constant while the CTLE output gives them one value")

    # supplies and energy over the data words
    start, stop = result["capture"][0], result["capture"][-1]
    power = 0.0
    for supply, volts in (("vcc", runner.vcc), ("vdd", runner.vdd)):
        watts = measure.average_power(t, -waves[f"i{supply}"], volts, start, stop)
        report(f"i{supply}_ma", 1e3 * watts / volts)
        if 1e3 * watts / volts < SUPPLY_FLOOR_MA[supply]:
            raise BenchError(f"{supply} draws {1e3 * watts / volts:.3g} mA, under {SUPPLY_FLOOR_MA[supply]} mA: a dead supply")
        power += watts
    report("power_mw", 1e3 * power)
    report("energy_pj_per_bit", power / 10e9 * 1e12, "both supplies, every block and clock buffer")

    # launch swing at the loaded channel input, then into the 50 ohm reference
    loaded = tx.launched_swing_mvppd(t, waves["tx_p"] - waves["tx_n"], result["t_data"], bits=bits)
    report("tx_swing_loaded_mvppd", loaded, "at the loaded channel input")
    transmitter_swing(runner)

    if faults:
        raise BenchError("; ".join(faults))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=["blocks", "lane", "params", "checks"])
    parser.add_argument("--out", help="parameter file that `params` writes")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    args = parser.parse_args(argv)

    folder = pathlib.Path(args.dir or spice.ROOT / "build" / "bench" / f"{args.bench}.{args.corner}")
    runner = Runner(folder, args.corner, os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST"))
    progress(f"bench {args.bench} at {args.corner} in {folder}")
    try:
        if args.bench == "checks":
            block_checks(runner)
            return 0
        figures = blocks(runner, for_lane=args.bench == "lane")
        if args.bench == "params":
            write_model_params(runner, figures, pathlib.Path(args.out or folder / "model.params"))
            return 0
        figures["params"], figures["trained"] = model_figures(runner, figures)
        if args.bench == "lane":
            lane_bench(runner, figures)
    except (BenchError, spice.SpiceError, measure.MeasureError, dacs.DacError, channel.ChannelError,
            model.ModelError, agree.AgreeError, logic.LogicError, replay.ReplayError, OSError) as error:
        print(f"bench failed: {error}", file=sys.stderr)
        return 1
    finally:
        report("soa_warnings", len(runner.soa), "devices past vce_max or vbe_max")
    return 0


if __name__ == "__main__":
    sys.exit(main())
