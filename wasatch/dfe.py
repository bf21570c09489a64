"""Command bench dfe: the unrolled loop on the transistors"""

import argparse
import os
import pathlib
import sys

import numpy as np

from . import dacs, lane, measure, prbs, spice, tx
from . import slice as rx
from .bench import BenchError, Runner, progress, report

UI = 100e-12
PERIOD = 2 * UI

# two-tap pattern at the sampler inputs (V): the post tap exceeds the main tap, so only
# thresholds that follow the previous bit decide it
MAIN = 0.060
POST = 0.090
SOURCE_OHMS = 50
COMMON_BELOW_VCC = 0.45
SEED = 0x5A

# The speculative codes reach POST with room to spare: the DAC transfer deck gives 1.85
# (ss_cold) to 2.10 (ss_hot) mV a code over the four corners, so 43 to 49 codes of 63.
# The bench fails past 55.
ROOM_CODES = 8
CODE_RAIL = 63

# bits compared: one PRBS-7 period over both phases, after the loop has started
# On one period each phase meets all four two-bit histories (judge checks it).
LEAD_BITS = 8
COMPARED_BITS = prbs.PERIOD

# data edges: a cubic smoothstep of 18 ps 20-80 %, settled 21 ps after its bit boundary
DATA_EDGE = 18e-12
DATA_RAMP = DATA_EDGE / tx.SPAN_20_80

# timing (s): every node starts at zero with the clock running, and the supplies and the
# input common mode ramp over RAMP. The bench reference follows KICK (s, A). Its first ns at
# 1 mA brings the reference and the line driver's pmos gate to their levels while vcc ramps,
# and 600 uA up to 2.0 ns charges the nbias line, about 28 pF with the preamps' stacked
# tails, that the 1 mA line driver alone charges at some 35 mV/ns. A longer kick overshoots
# (600 uA to 2.4 ns left nbias 3 % high at the first compared bit at ss_hot), and the line
# then relaxes through its ten-unit diode with about 5 ns. The speculative DAC bias line
# settles last at ss_hot, where it is within 5 % of its level by 11.5 ns, so the first
# compared bit falls at 12 ns. An .ic start from the bias block's operating point failed (design notes).
# Each bit is centred on a sampling edge, the bench edge plus the clock path's delay.
RAMP = 2e-9
KICK = ((0.1e-9, 1e-3), (0.9e-9, 1e-3), (1.0e-9, 600e-6), (2.0e-9, 600e-6), (2.5e-9, 100e-6))
CLOCK_START = 0.2e-9
CLOCK_DELAY = 15e-12
DATA_START = 11.2e-9 + CLOCK_START + CLOCK_DELAY - UI / 2
STEP = 1e-12
MAX_STEP = 5e-12

# CPU s a simulated ns with room: 11.4 (tt) to 17.1 (ss_cold) over the corners, run outside
# the bench on a machine loaded to 4 to 7 of its 8 cores
RATE = 30.0

# a decision read at least this far from zero (V), else it counts as wrong
DECIDED = 0.1

# a sampling edge must fall inside this share of its bit, away from the data edges
CENTRE_SHARE = (0.25, 0.75)

# least supply currents of the deck (mA): the CML blocks on vcc, the DAC references on vdd
SUPPLY_FLOOR_MA = {"vcc": 25.0, "vdd": 0.4}

# right thresholds must keep this share of the main tap on every bit
MARGIN_SHARE = 0.5

# bias lines that must have settled within SETTLED_SHARE of their last level by the first compared bit
SETTLED = ("nbias", "ev_dbias")
SETTLED_SHARE = 0.05

PROBES = {
    "in_p": "v(ctle_p)", "in_n": "v(ctle_n)",
    "ckev_p": "v(ckev_p)", "ckev_n": "v(ckev_n)", "ckod_p": "v(ckod_p)", "ckod_n": "v(ckod_n)",
    "ev_q_p": "v(ev_q_p)", "ev_q_n": "v(ev_q_n)", "od_q_p": "v(od_q_p)", "od_q_n": "v(od_q_n)",
    "ev_m_p": "v(xdfe.xeven.xretime.m_p)", "ev_m_n": "v(xdfe.xeven.xretime.m_n)",
    "od_m_p": "v(xdfe.xodd.xretime.m_p)", "od_m_n": "v(xdfe.xodd.xretime.m_n)",
    "ivcc": "i(vvcc)", "ivdd": "i(vvdd)",
    "nbias": "v(nbias)", "ev_dbias": "v(xdfe.xeven.pair_dbias)",
}

# each phase: the clock pair whose rising difference is its sampling edge, and its retimer
PHASES = {"ev": ("ckev_p", "ckev_n"), "od": ("ckod_n", "ckod_p")}

# bias and clock path, as rx_slice joins them
CLOCK_PATH = """xbias iref sleep nbias vterm vcas vcc_dfe vdd_dfe 0 bias
xwvcas vcas 0 cparasitic c=100f
xrck5_p ck5_p ck5_term 0 rppd w=4u l=0.5u
xrck5_n ck5_n ck5_term 0 rppd w=4u l=0.5u
xck5ev ck5_p ck5_n ckev_p ckev_n ckevd_p ckevd_n nbias vcc_dfe 0 clkbuf_cml
xck5od ck5_p ck5_n ckod_p ckod_n ckodd_p ckodd_n nbias vcc_dfe 0 clkbuf_cml
xwckev_p ckev_p 0 cparasitic c=80f
xwckev_n ckev_n 0 cparasitic c=80f
xwckod_p ckod_p 0 cparasitic c=80f
xwckod_n ckod_n 0 cparasitic c=80f
"""

# The supply nets carry no parameter's name, because ngspice 45 disconnects such a net at
# an instance of about a hundred ports.
SUPPLIES = f"""vvcc vcc_dfe 0 pwl(0 0 {RAMP:.3g} {{vcc}})
vvdd vdd_dfe 0 {{vdd}}
iiref vcc_dfe iref pwl(0 0 {" ".join(f"{time:.3g} {current:.3g}" for time, current in KICK)})
vsleep sleep 0 0
"""

# rx_dfe and the next stages of its outputs, as rx_slice joins them
# The demultiplexer's two master data pairs on ev_q and the sub-sampler's on od_e are held
# on, because their clocks are not in this deck; an on pair loads its bases the most.
DFE = """xdfe vcc_dfe vdd_dfe 0 vcas nbias ctle_p ctle_n ckev_p ckev_n ckod_p ckod_n ev_q_p ev_q_n od_q_p od_q_n
+ ev_e_p ev_e_n od_e_p od_e_n {codes} rx_dfe
xwctle_p ctle_p 0 cparasitic c=60f
xwctle_n ctle_n 0 cparasitic c=60f
xrelaunchod od_q_p od_q_n ckod_n ckod_p od_s_p od_s_n nbias vcc_dfe 0 relaunch
xrelaunchev ev_e_p ev_e_n ckev_n ckev_p ev_es_p ev_es_n nbias vcc_dfe 0 relaunch
xwev_e_p ev_e_p 0 cparasitic c=15f
xwev_e_n ev_e_n 0 cparasitic c=15f
xwod_e_p od_e_p 0 cparasitic c=15f
xwod_e_n od_e_n 0 cparasitic c=15f
xwev_es_p ev_es_p 0 cparasitic c=10f
xwev_es_n ev_es_n 0 cparasitic c=10f
xwod_s_p od_s_p 0 cparasitic c=15f
xwod_s_n od_s_n 0 cparasitic c=15f
{next_stages}
"""


def next_stage(name, d_p, d_n, tail_units, load_ohms):
    """A latch data pair held on, with its tail and loads."""
    length = (load_ohms - 70) / 260
    return "\n".join([
        f"xq{name}_p {name}_n {d_p} {name}_tail 0 npn13G2 Nx=1",
        f"xq{name}_n {name}_p {d_n} {name}_tail 0 npn13G2 Nx=1",
        f"xm{name} {name}_tail nbias 0 0 sg13_hv_nmos w=10u l=0.5u ng=2 m={tail_units} ad=2.9p as=2.9p pd=20.6u ps=20.6u",
        f"xr{name}_p vcc_dfe {name}_p 0 rppd w=1u l={length:.4g}u",
        f"xr{name}_n vcc_dfe {name}_n 0 rppd w=1u l={length:.4g}u",
    ])


NEXT_STAGES = "\n".join([
    next_stage("demuxfm", "ev_q_p", "ev_q_n", 6, 500),
    next_stage("demuxrm", "ev_q_p", "ev_q_n", 6, 500),
    next_stage("subodm", "od_e_p", "od_e_n", 6, 500),
])


def code_pins():
    return " ".join(f"{phase}_{field}{bit}" for phase in rx.PHASES for field, width in rx.CODE_FIELDS
                    for bit in range(width))


def levels(bits, main=MAIN, post=POST):
    """Differential level of each bit: main times its symbol plus post times the previous one's."""
    bits = np.asarray(bits, dtype=int)
    if bits.ndim != 1 or bits.size < 2 or np.any((bits != 0) & (bits != 1)):
        raise BenchError("pattern bits must be a 1-D run of 0 and 1")
    symbols = 2 * bits - 1
    previous = np.concatenate(([0], symbols[:-1]))
    return main * symbols + post * previous


def data_changes(bits, start, sign=1, main=MAIN, post=POST):
    """Level changes of one side of the pattern as (centre, before, after), bit k from start + k UI."""
    changes = []
    previous = 0.0
    for index, value in enumerate(sign * 0.5 * levels(bits, main, post)):
        if value != previous:
            changes.append((start + index * UI, previous, float(value)))
            previous = value
    return changes


def data_source(bits, start, main=MAIN, post=POST, ramp=DATA_RAMP):
    """Pattern behind SOURCE_OHMS a side about the CTLE output level, bit k from start + k UI.

    Each side is a smoothstep B-source from the transmitter, so the data sets no breakpoint.
    """
    if start - ramp / 2 < 0:
        raise BenchError("the first data edge starts before time 0")
    lines = [f"vcm cm 0 pwl(0 0 {RAMP} {{vcc-{COMMON_BELOW_VCC}}})"]
    for side, sign in (("p", 1), ("n", -1)):
        lines.append(f"bdata_{side} data_{side}src cm v =")
        lines.append(tx.expression(data_changes(bits, start, sign, main, post), ramp))
        lines.append(f"rdata_{side} data_{side}src ctle_{side} {SOURCE_OHMS}")
    return "\n".join(lines)


def phase_codes(alpha, error):
    return {"thp": alpha, "thm": -alpha, "trp": 0, "trm": 0, "eth": error, "etr": 0}


def transient_deck(title, bits, codes, stop):
    probes = " ".join(PROBES.values())
    return f"""{title}
.include header.spice
.include cells.spice
.include dfe_levels.spice
{SUPPLIES}
* bench clock and data
{lane.clock_source("ck5", PERIOD, CLOCK_START, stop)}
{data_source(bits, DATA_START)}

* codes
{rx.code_levels(codes)}
* clock path, DFE and next stages
{CLOCK_PATH}
{DFE.format(codes=code_pins(), next_stages=NEXT_STAGES)}

* Tighten the step control, not reltol. At the default trtol the run stops with a time step
* too small in the held sub-sampler pair (xqsubodm_n) during the start at tt, after a NaN in
* the HBT model. A tenfold tighter reltol also runs through, at a fifth more CPU time.
.options klu warn=1 maxwarns=100000 method=gear trtol=1
.tran {STEP:.3e} {stop:.6e} 0 {MAX_STEP:.3e} uic
.control
run
linearize {probes}
set wr_singlescale
set wr_vecnames
wrdata dfe.txt {probes}
.endc
.end
"""


def read_waves(path):
    """Columns of a run by probe name, with time as 't'."""
    path = pathlib.Path(path)
    if not path.exists():
        raise measure.MeasureError(f"{path}: no waveform file")
    with open(path) as handle:
        header = handle.readline().split()
        try:
            data = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise measure.MeasureError(f"{path}: unreadable line: {error}") from None
    if data.shape[0] < 10 or data.shape[1] != len(header):
        raise measure.MeasureError(f"{path}: too few points or a short line")
    columns = {name.lower(): data[:, index] for index, name in enumerate(header)}
    waves = {"t": columns.get("time")}
    for name, vector in PROBES.items():
        waves[name] = columns.get(vector.lower())
    missing = [name for name, wave in waves.items() if wave is None]
    if missing:
        raise measure.MeasureError(f"{path}: no column for {', '.join(missing)}")
    return waves


def phase_edges(waves, phase, after):
    """Sampling edges of a phase after a time, each with its retimer's capture edge and the next sampling edge."""
    t = waves["t"]
    positive, negative = PHASES[phase]
    clock = waves[positive] - waves[negative]
    sampling = measure.crossings(t, clock, 0.0, +1)
    capture = measure.crossings(t, clock, 0.0, -1)
    sampling = sampling[sampling > after]
    rows = []
    for edge, following in zip(sampling[:-1], sampling[1:]):
        closing = capture[(capture > edge) & (capture < following)]
        if closing.size != 1:
            raise measure.MeasureError(f"{phase}: {closing.size} capture edges between two sampling edges")
        rows.append((edge, float(closing[0]), following))
    if not rows:
        raise measure.MeasureError(f"{phase}: no sampling edge")
    return np.array(rows)


def bit_positions(instants, t_data, ui=UI):
    """Index of the bit that each instant samples, and its place inside that bit as a share of a UI."""
    position = (np.asarray(instants, dtype=float) - t_data) / ui
    index = np.floor(position).astype(int)
    return index, position - index


def decisions(waves, phase, read_times):
    """Retimed decisions of a phase read at given times: bits, and which reads were undecided."""
    level = measure.sample(waves["t"], waves[f"{phase}_q_p"] - waves[f"{phase}_q_n"], read_times)
    return (level > 0).astype(int), np.abs(level) < DECIDED


def margins(values, bits, previous, plus, minus):
    """Least margin on each bit's side of the threshold: right, both at zero, and swapped selects.

    values are the input at the decision instants, plus and minus the thresholds (V) of the
    samplers that a previous 1 and a previous 0 select.
    """
    values = np.asarray(values, dtype=float)
    bits = np.asarray(bits, dtype=int)
    previous = np.asarray(previous, dtype=int)
    if not values.size or values.shape != bits.shape or bits.shape != previous.shape:
        raise BenchError("margins need equal nonempty runs of values and bits")
    sign = 2 * bits - 1
    right = np.where(previous == 1, plus, minus)
    swapped = np.where(previous == 1, minus, plus)
    return {
        "right": sign * (values - right),
        "zero": sign * values,
        "swapped": sign * (values - swapped),
    }


def loop_slack(t, master, edges, chosen):
    """Least time from the last turn of a retimer's master to its closing edge, over chosen bits.

    edges rows are (sampling edge, capture edge, next sampling edge). The master tracks the
    mux output from the sampling edge and closes at the capture edge, so a turn inside that
    bit's window after the capture edge reads as negative slack. A bit whose master does
    not turn sets no bound. Returns the least slack (s) and the count of bits that set it.
    """
    worst = None
    counted = 0
    turns = np.sort(np.concatenate([measure.crossings(t, master, 0.0, +1), measure.crossings(t, master, 0.0, -1)]))
    for (edge, capture, following), keep in zip(edges, chosen):
        if not keep:
            continue
        inside = turns[(turns > edge) & (turns < following)]
        if not inside.size:
            continue
        slack = capture - inside[-1]
        worst = slack if worst is None else min(worst, slack)
        counted += 1
    if worst is None:
        raise measure.MeasureError("no chosen bit turned the retimer's master")
    return worst, counted


def thresholds(runner, table=None):
    """Codes of the speculative pair and the error sampler at this corner, and each phase's pair of thresholds (V).

    The thresholds come from the bit weights that the DAC transfer deck measures through
    rx_dfe, which it runs unless table holds its figures already.
    """
    if table is None:
        progress("sampler thresholds from the DAC transfer deck")
        table = dacs.measure_transfer(runner)
    figures = {"dacs": table}
    speculative = [measure.dac_figure(figures, phase, side, "th_mv_per_code") for phase in rx.PHASES
                   for side in ("plus", "minus")]
    error_step = np.mean([measure.dac_figure(figures, phase, "error", "th_mv_per_code") for phase in rx.PHASES])
    alpha = int(round(1e3 * POST / np.mean(speculative)))
    if not 0 < alpha <= CODE_RAIL - ROOM_CODES:
        raise BenchError(f"alpha needs code {alpha}, beyond {CODE_RAIL - ROOM_CODES}")
    error = int(round(1e3 * (MAIN + POST) / error_step))
    pairs = measure.sampler_thresholds(figures, {phase: phase_codes(alpha, error) for phase in rx.PHASES})
    report("dfe_alpha_code", alpha, f"speculative code at {np.mean(speculative):.3f} mV a code, {CODE_RAIL - ROOM_CODES} at most")
    for phase, (minus, plus) in pairs.items():
        report(f"dfe_{phase}_plus_mv", 1e3 * plus, "threshold after a previous 1, from the DAC transfer")
        report(f"dfe_{phase}_minus_mv", 1e3 * minus, "threshold after a previous 0, from the DAC transfer")
    return alpha, error, pairs


def run_loop(runner, alpha, error):
    """The transient from power-up; returns the waves and the bits sent."""
    last = LEAD_BITS + COMPARED_BITS + 2
    stop = DATA_START + last * UI + 3 * UI
    bits = prbs.generate(last + 4, seed=SEED)
    codes = {phase: phase_codes(alpha, error) for phase in rx.PHASES}

    folder = runner.prepare("dfe")
    (folder / "dfe_levels.spice").write_text(spice.cell_netlist(["rx_phase", "rx_dfe"]))
    progress(f"transient to {1e9 * stop:.1f} ns")
    text = transient_deck(f"DFE loop on a two-tap PRBS-7 pattern at {runner.corner}", bits, codes, stop)
    folder, _, _ = runner.run("dfe", text, prepare=False, soa=False, stop_time=stop, stall=8,
                              timeout=spice.timeout_from_rate(RATE, stop), mark=DATA_START)
    info = spice.run_info()
    progress(f"{info['cpu_s']:.1f} CPU s, {info['wall_s']:.1f} s wall, {info['cpu_s_per_ns']:.1f} CPU s a simulated ns")
    if info["cpu_s_per_ns_after_mark"] is not None:
        progress(f"{info['cpu_s_per_ns_after_mark']:.1f} CPU s a simulated ns from the first bit")
    return read_waves(folder / "dfe.txt"), bits


def unsettled(waves, first, last):
    """Bias lines that move by more than SETTLED_SHARE of their level at last between first and last.

    Each level is the mean over one clock period, which carries the clock's ripple.
    """
    t = waves["t"]
    moved = []
    for name in SETTLED:
        levels = []
        for time in (first, last):
            inside = (t >= time - PERIOD) & (t <= time)
            if np.count_nonzero(inside) < 2:
                raise measure.MeasureError(f"{name}: no samples in the period before {1e9 * time:.2f} ns")
            levels.append(float(np.mean(waves[name][inside])))
        share = (levels[0] - levels[1]) / levels[1]
        progress(f"{name}: {1e3 * levels[0]:.1f} mV at the first compared bit, {1e3 * levels[1]:.1f} mV at the last")
        if not abs(share) <= SETTLED_SHARE:
            moved.append(f"{name} moves by {100 * share:+.1f} % over the compared bits")
    return moved


def judge(waves, bits, pairs, vcc, vdd):
    """Figures of one run; raises, after printing them, where the run cannot prove the loop.

    pairs holds each phase's thresholds (V) after a previous 0 and after a previous 1.

    Wrong decisions are left to the dfe_errors row, so a broken loop reads as a missed row
    and not as a bench that could not run.
    """
    t = waves["t"]
    v = waves["in_p"] - waves["in_n"]
    failures = []
    compared = errors = 0
    worst_slack = None
    collected = {name: [] for name in ("right", "zero", "swapped")}
    window = None
    for phase in PHASES:
        minus, plus = pairs[phase]
        edges = phase_edges(waves, phase, DATA_START)
        index, place = bit_positions(edges[:, 0], DATA_START)
        keep = (index >= LEAD_BITS) & (index < LEAD_BITS + COMPARED_BITS) & (edges[:, 1] + UI < t[-1])
        if not np.any(keep):
            raise measure.MeasureError(f"{phase}: no sampling edge among the compared bits")
        edges, index, place = edges[keep], index[keep], place[keep]
        histories = {(int(before), int(bit)) for before, bit in zip(bits[index - 1], bits[index])}
        if len(histories) < 4:
            raise BenchError(f"{phase}: the compared bits hold {len(histories)} of the four two-bit histories")
        off_centre = np.count_nonzero((place < CENTRE_SHARE[0]) | (place > CENTRE_SHARE[1]))
        progress(f"{phase}: sampling edges at {np.min(place):.2f} to {np.max(place):.2f} of their bits")
        if off_centre:
            failures.append(f"{phase}: {off_centre} sampling edges near a data edge")

        # decisions against the bits sent
        decided, undecided = decisions(waves, phase, edges[:, 1] + UI)
        wrong = (decided != bits[index]) | undecided
        compared += index.size
        errors += int(np.count_nonzero(wrong))
        progress(f"{phase}: {np.count_nonzero(wrong)} wrong of {index.size}, {np.count_nonzero(undecided)} undecided")

        # margins of the three threshold pairs
        values = measure.sample(t, v, edges[:, 0])
        phase_margins = margins(values, bits[index], bits[index - 1], plus, minus)
        for name, margin in phase_margins.items():
            collected[name].append(margin)

        # Loop slack on the bits that the select decides (input between the two thresholds):
        # the other phase's retimer launches the select on this phase's sampling edge, and it
        # must turn this retimer's master through the level shift and the mux before the
        # master closes one UI later. The slack is that closing edge (clock crossing) less the
        # master's last zero crossing in the bit's window, at the worst bit.
        chosen = (values - plus) * (values - minus) < 0
        slack, counted = loop_slack(t, waves[f"{phase}_m_p"] - waves[f"{phase}_m_n"], edges, chosen)
        progress(f"{phase}: loop slack {1e12 * slack:.1f} ps over {counted} bits that the select decides")
        worst_slack = slack if worst_slack is None else min(worst_slack, slack)
        window = (edges[0, 0], edges[-1, 2]) if window is None else (min(window[0], edges[0, 0]), max(window[1], edges[-1, 2]))

    report("dfe_bits", compared, "both phases, retimed decisions against the bits sent")
    report("dfe_errors", errors, "wrong or undecided")
    if compared < COMPARED_BITS - 2:
        failures.append(f"only {compared} bits compared")

    least = {name: 1e3 * float(np.min(np.concatenate(values))) for name, values in collected.items()}
    erring = {name: np.concatenate(values) < 0 for name, values in collected.items()}
    wrong = {name: int(np.count_nonzero(mask)) for name, mask in erring.items()}
    report("dfe_margin_mv", least["right"], "input at the decision instants against the thresholds of the codes")
    report("dfe_margin_zero_mv", least["zero"], f"both thresholds at zero, {wrong['zero']} bits wrong")
    report("dfe_margin_swapped_mv", least["swapped"], f"selects swapped, {wrong['swapped']} bits wrong")
    if least["right"] < 1e3 * MARGIN_SHARE * MAIN:
        failures.append(f"the thresholds keep {least['right']:.1f} mV, under {1e3 * MARGIN_SHARE * MAIN:.0f} mV")
    for name in ("zero", "swapped"):
        if not wrong[name]:
            failures.append(f"the pattern passes with {name} thresholds, so it does not need the DFE")

    # A swapped select must fail on exactly the bits that need the DFE, so the fault shows.
    if not np.array_equal(erring["zero"], erring["swapped"]):
        differing = int(np.count_nonzero(erring["zero"] != erring["swapped"]))
        failures.append(f"zero and swapped thresholds err on different bits ({differing} differ)")

    report("dfe_loop_slack_ps", 1e12 * worst_slack, "retimer master's last turn to its closing edge, worst bit")

    # supplies over the compared bits
    for supply, volts in (("vcc", vcc), ("vdd", vdd)):
        current = 1e3 * measure.average_power(t, -waves[f"i{supply}"], volts, *window) / volts
        report(f"dfe_i{supply}_ma", current)
        if current < SUPPLY_FLOOR_MA[supply]:
            failures.append(f"{supply} draws {current:.3g} mA, under {SUPPLY_FLOOR_MA[supply]} mA")
    if failures:
        raise BenchError("; ".join(failures))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    args = parser.parse_args(argv)

    folder = pathlib.Path(args.dir or spice.ROOT / "build" / "bench" / f"dfe.{args.corner}")
    runner = Runner(folder, args.corner, os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST"))
    progress(f"bench dfe at {args.corner} in {folder}")
    try:
        alpha, error, pairs = thresholds(runner)
        waves, bits = run_loop(runner, alpha, error)
        moved = unsettled(waves, DATA_START + LEAD_BITS * UI, DATA_START + (LEAD_BITS + COMPARED_BITS) * UI)
        judge(waves, bits, pairs, runner.vcc, runner.vdd)
        if moved:
            raise BenchError("the data starts before the bias has settled: " + "; ".join(moved))
    except (BenchError, spice.SpiceError, measure.MeasureError, dacs.DacError, OSError) as failure:
        print(f"bench failed: {failure}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
