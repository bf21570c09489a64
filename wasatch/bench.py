"""Command benches blocks and lane"""

import argparse
import os
import pathlib
import re
import sys
import time

import numpy as np

from . import channel, frontend, lane, measure, prbs, spice, tx
from . import slice as rx

DECKS = spice.ROOT / "benches" / "decks"
SOA = re.compile(r"Instance:\s*(\S+).*has exceeded", re.I)


class BenchError(RuntimeError):
    pass


def report(name, value, unit=""):
    print(f"{name} = {value:.6g}" + (f"  ({unit})" if unit else ""), flush=True)


def progress(text):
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
        corner_table = spice.corners()[corner]
        self.vdd = float(os.environ.get("SIGNOFF_VDD", corner_table["vdd"]))
        self.vcc = float(os.environ.get("SIGNOFF_VCC", corner_table["params"]["vcc"]))

    def prepare(self, name):
        return spice.prepare(self.folder / name, header=self.header, netlist=self.netlist, corner=self.corner)

    def run(self, name, text):
        folder = self.prepare(name)
        started = time.time()
        log = spice.run(text, folder, name=name)
        self.soa.update(f"{name}:{instance}" for instance in SOA.findall(log))
        progress(f"{name} took {time.time() - started:.1f} s")
        return folder, log, spice.measures(log)

    def deck(self, name):
        return self.run(name, (DECKS / f"{name}.sp").read_text())


def need(values, name, deck):
    if name not in values:
        raise BenchError(f"{deck} printed no {name}")
    return values[name]


def blocks(runner):
    """Block figures at one corner; returns what the lane needs."""
    figures = {}

    # channel
    progress("channel loss")
    folder, _, _ = runner.run("channel_ac", (DECKS / "channel_ac.sp").read_text())
    frequency, s21 = channel.read_s21(folder)
    figures["channel_loss_db"] = channel.loss_db(frequency, s21)
    report("channel_loss_db", figures["channel_loss_db"], "dB at 5 GHz")

    # CTLE alone
    progress("CTLE AC per boost code")
    _, _, values = runner.deck("ctle_ac")
    for code in range(8):
        report(f"ctle_boost_db_code{code}", need(values, f"boost_db_code{code}", "ctle_ac"))
    figures["ctle_boost_db"] = values["boost_db_code7"]
    report("ctle_boost_db", figures["ctle_boost_db"], "dB, top code")
    report("ctle_tail_margin_mv", need(values, "vds_minus_vdsat_mv", "ctle_ac"), "Vds - Vdsat")

    # front end per boost code
    progress("front-end pulse response per boost code")
    best = None
    for code in range(8):
        folder = runner.prepare(f"step{code}")
        started = time.time()
        delay, cursors = frontend.run(folder, code)
        progress(f"step{code} took {time.time() - started:.1f} s")
        eye = frontend.predicted_eye(cursors)
        rest = sum(value for index, value in cursors.items() if index not in (0, 1))
        report(f"h0_mv_code{code}", 1e3 * cursors[0])
        report(f"h1_mv_code{code}", 1e3 * cursors[1])
        report(f"other_cursors_mv_code{code}", 1e3 * rest)
        report(f"predicted_eye_mv_code{code}", 1e3 * eye)
        if best is None or eye > best[1]:
            best = (code, eye, delay, cursors)
    code, eye, delay, cursors = best
    figures.update(boost=code, cursors=cursors, latency=delay)
    report("boost_code", code)
    report("predicted_eye_mv", 1e3 * eye)
    report("frontend_delay_ps", 1e12 * delay)
    return figures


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


def lane_run(runner, codes, latency, clock_delay, words=9, probes=lane.PROBES, dlev_volts=None, flip=None):
    """Transistor lane at one corner: PRBS-7 through channel and slice, words compared with the bits sent."""
    t_data = 1e-9
    settle = t_data + latency + 7e-9
    stop = settle + (words + 0.5) * lane.WORD
    count = int((stop - t_data) / lane.UI) + 1
    bits = prbs.generate(count, seed=0x5A)
    first_edge = t_data + latency - clock_delay
    while first_edge - 2 * lane.UI > 0.3e-9:
        first_edge -= 2 * lane.UI
    transmitter = tx.netlist(bits, out_p="tx_p", out_n="tx_n", idle=t_data)
    netlist = pathlib.Path(runner.netlist).read_text() if runner.netlist else spice.cell_netlist(spice.LEAVES)
    if runner.levels:
        netlist += "\n" + spice.cell_netlist(spice.LEVELS)
    start = lane.nodesets(netlist, runner.vcc)
    text = lane.deck(f"Lane at {runner.corner}", transmitter, codes, first_edge, stop, probes=probes, start=start,
                     levels=runner.levels)
    folder, _, _ = runner.run("lane", text)
    waves = lane.read_waves(folder / "lane.txt", probes)
    t = waves["t"]
    v = waves["ctle_p"] - waves["ctle_n"]

    # bits compared
    capture, word_list, errs = lane.words(waves, first_edge, runner.vdd, settle)
    received = lane.received_stream(word_list)
    if flip is not None:
        received[flip] ^= 1
    offset, errors, compared = measure.align(received, bits)
    # the word grid starts at the first captured word: received bit 0 is sent bit offset
    report("bits_compared", compared, "bits")
    report("bit_errors", errors, "bits")
    report("word_offset_bits", offset)

    # eye at the CTLE output
    measured = correlation_latency(t, v, bits, t_data)
    first = int(np.ceil((settle - t_data - measured) / lane.UI)) + 1
    last = int((t[-1] - lane.UI - t_data - measured) / lane.UI)
    span = bits[first:last]
    heights, phases, best, width = measure.eye_scan(t, v, span, t_data + measured + first * lane.UI, lane.UI)
    report("latency_ps", 1e12 * measured, "transmitter to CTLE eye centre")
    report("eye_best_mv", 1e3 * heights.max(), "conditioned, best phase")
    report("eye_best_phase_ps", 1e12 * best)
    report("eye_width_ui", width, "conditioned, CTLE output")
    return dict(waves=waves, bits=bits, t_data=t_data, offset=offset, errors=errors, compared=compared,
                first_edge=first_edge, capture=capture, errs=errs, latency=measured, first=first, last=last)


THRESHOLD_LSB = 2e-3


def codes_from_cursors(figures, lsb=THRESHOLD_LSB):
    """Codes at this corner from the front end's pulse response: trims 0, alpha = h1, dLev = h0 + h1.

    The cursors are full-swing pulse samples, so the half amplitudes are taken.
    """
    cursors = figures["cursors"]
    alpha = cursors[1] / 2
    dlev = (cursors[0] + cursors[1]) / 2
    alpha_code = int(round(alpha / lsb))
    dlev_code = int(round(dlev / lsb))
    codes = {"boost": figures["boost"]}
    for phase in rx.PHASES:
        codes[phase] = dict(thp=alpha_code, thm=-alpha_code, trp=0, trm=0, eth=dlev_code, etr=0)
    report("alpha_code", alpha_code)
    report("dlev_code", dlev_code)
    report("dlev_mv", 1e3 * dlev_code * lsb)
    return codes, dlev_code * lsb


def transmitter_swing(runner):
    """Launch swing of the bench transmitter into 50 ohm per side."""
    folder = runner.prepare("tx_swing")
    values = channel.run_prbs(folder, runner.corner, stop=20e-9, matched=True)
    report("tx_swing_mvppd", values["swing_mvppd"], "into 50 ohm per side")


def lane_bench(runner, figures):
    codes, dlev = codes_from_cursors(figures)
    clock_delay = 30e-12
    probes = dict(lane.PROBES)
    probes.update({"ckev_p": "v(xslice.ckev_p)", "ckev_n": "v(xslice.ckev_n)"})
    result = lane_run(runner, codes, figures["latency"], clock_delay, probes=probes)
    waves = result["waves"]
    t = waves["t"]
    v = waves["ctle_p"] - waves["ctle_n"]

    # clock path delay, bench edge to the even samplers' clock pair
    bench_edges = measure.crossings(t, waves["ck5_p"] - waves["ck5_n"], 0, +1)
    slice_edges = measure.crossings(t, waves["ckev_p"] - waves["ckev_n"], 0, +1)
    bench_edges = bench_edges[bench_edges > result["t_data"]]
    delays = [float(np.min(np.abs(slice_edges - edge))) for edge in bench_edges[:20]]
    path = float(np.median(delays))
    report("clock_path_delay_ps", 1e12 * path)

    # eye at the bench edge and at the decision instant
    bits = result["bits"]
    first_bit = result["first"] + 1
    count = result["last"] - first_bit - 1
    centre = result["t_data"] + result["latency"] + first_bit * lane.UI
    edge = bench_edges[np.argmin(np.abs(bench_edges - centre))]
    decision_offset = {}
    for name, offset in (("eye_bench_edge_mv", 0.0), ("eye_height_mv", path)):
        # rising and falling edges alternate one UI apart, so the instants form one grid
        start = edge + offset
        decision_offset[name] = start - result["t_data"] - first_bit * lane.UI
        height = measure.conditioned_eye(t, v, bits[first_bit:first_bit + count], start, lane.UI)
        report(name, 1e3 * height, "conditioned, CTLE output")

    # error bits against the CTLE output
    mismatches, ambiguous, checked = lane.error_bit_check(
        waves, result["capture"], result["errs"], result["offset"], result["t_data"],
        decision_offset["eye_height_mv"], dlev)
    report("error_bit_mismatches", mismatches, f"of {checked} checked, {ambiguous} within 5 mV of dLev")

    # energy over the data words
    start, stop = result["capture"][0], result["capture"][-1]
    power = measure.average_power(t, -waves["ivcc"], runner.vcc, start, stop)
    power += measure.average_power(t, -waves["ivdd"], runner.vdd, start, stop)
    report("power_mw", 1e3 * power)
    report("energy_pj_per_bit", power / 10e9 * 1e12, "both supplies, every block and clock buffer")
    transmitter_swing(runner)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=["blocks", "lane"])
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    args = parser.parse_args(argv)

    folder = pathlib.Path(args.dir or spice.ROOT / "build" / "bench" / f"{args.bench}.{args.corner}")
    runner = Runner(folder, args.corner, os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST"))
    progress(f"bench {args.bench} at {args.corner} in {folder}")
    try:
        figures = blocks(runner)
        if args.bench == "lane":
            lane_bench(runner, figures)
    except (BenchError, spice.SpiceError, measure.MeasureError, channel.ChannelError, OSError) as error:
        print(f"bench failed: {error}", file=sys.stderr)
        return 1
    finally:
        report("soa_warnings", len(runner.soa), "devices past vce_max or vbe_max")
    return 0


if __name__ == "__main__":
    sys.exit(main())
