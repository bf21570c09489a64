"""Block decks at crossed corners"""

import argparse
import concurrent.futures
import json
import pathlib
import re
import resource
import shutil
import subprocess
import sys
import textwrap
import time
from typing import NamedTuple

from . import bench, spice

FOLDER = spice.ROOT / "build" / "crossed"
SOURCE = FOLDER / "source"
DOC = spice.ROOT / "doc" / "crossed.rst"
COMMAND = "make crossed"
REFERENCE = "tt"
CPU_LIMIT = 600
PARALLEL = 2
VCE_MAX = 1.6

# crossings, in the layout of the locked corner table
CROSSINGS = {
    "ss_cold_high": dict(process="ss", res="wcs", cap="wcs", hbt="wcs", temp=-40, vdd=1.26,
                         params={"vcc": 2.625}),
    "ff_hot_low": dict(process="ff", res="bcs", cap="bcs", hbt="bcs", temp=125, vdd=1.14,
                       params={"vcc": 2.375}),
    "ss_cold_fast_passives": dict(process="ss", res="bcs", cap="bcs", hbt="bcs", temp=-40, vdd=1.14,
                                  params={"vcc": 2.375}),
    "ff_hot_slow_passives": dict(process="ff", res="wcs", cap="wcs", hbt="wcs", temp=125, vdd=1.14,
                                 params={"vcc": 2.375}),
    "ss_hot_fast_passives": dict(process="ss", res="bcs", cap="bcs", hbt="bcs", temp=125, vdd=1.14,
                                 params={"vcc": 2.375}),
    "ff_cold_slow_passives": dict(process="ff", res="wcs", cap="wcs", hbt="wcs", temp=-40, vdd=1.26,
                                  params={"vcc": 2.625}),
}


class CollectError(RuntimeError):
    pass


class Target(NamedTuple):
    figure: str
    low: float | None
    high: float | None
    unit: str
    source: str

    def misses(self, value):
        return (self.low is not None and value < self.low) or (self.high is not None and value > self.high)

    def text(self):
        unit = f" {self.unit}" if self.unit else ""
        if self.low == self.high:
            return f"{self.low:g}{unit}"
        if self.high is None:
            return f"at least {self.low:g}{unit}"
        if self.low is None:
            return f"at most {self.high:g}{unit}"
        return f"{self.low:g} to {self.high:g}{unit}"


class Deck(NamedTuple):
    blocks: tuple
    figures: tuple
    targets: tuple = ()
    flags: tuple = ()


SPEC_BOOST = "Specification, row ctle_boost"
DATASHEET_OPERATION = "Datasheet, Operation"
DATASHEET_PINS = "Datasheet, Pins"
REVIEW_R4 = "Design review, case R4"
NOTES_VTERM = "Design notes, vterm sinking current"
NOTES_CAPTURE = "Design notes, Error-bit capture window"
OPEN_C2C = "Open items of the receiver slice, c2c_cold"
OWN = "the deck's own check"


def at_most_vce(*figures):
    return tuple(Target(figure, None, VCE_MAX, "V", REVIEW_R4) for figure in figures)


def headroom(*figures):
    return tuple(Target(figure, 0, None, "mV", REVIEW_R4) for figure in figures)


def none_of(*figures):
    return tuple(Target(figure, 0, 0, "", OWN) for figure in figures)


# shortest deck of each block, in data-path order
DECKS = {
    "frontend_ac": Deck(
        blocks=("rx_pad", "rx_term", "ctle", "bias", "clkbuf_cml", "rx_phase"),
        figures=(
            ("pad_cap_ff", "Pad capacitance (fF)"),
            ("return_loss_5g_db", "Return loss at 5 GHz (dB)"),
            ("return_loss_min_db", "Least return loss to 5 GHz (dB)"),
            ("frontend_boost_db_code0", "Boost, code 0 (dB)"),
            ("frontend_boost_db_code7", "Boost, code 7 (dB)"),
        ),
    ),
    "ctle_ac": Deck(
        blocks=("ctle",),
        figures=(
            ("boost_db_code0", "Boost, code 0 (dB)"),
            ("boost_db_code7", "Boost, code 7 (dB)"),
            ("gain_dc_db_code7", "DC gain, code 7 (dB)"),
            ("sampler_load_ff", "Sampler load (fF)"),
            ("vds_minus_vdsat_mv", "Tail Vds - Vdsat (mV)"),
            ("vce_p_v", "Vce (V)"),
        ),
        targets=(
            Target("boost_db_code7", 6, None, "dB", SPEC_BOOST),
            Target("boost_db_code0", 4, None, "dB", DATASHEET_OPERATION),
            Target("boost_db_code7", None, 12, "dB", DATASHEET_OPERATION),
            *headroom("vds_minus_vdsat_mv"),
            *at_most_vce("vce_p_v", "vce_n_v", "sleep_vce_p_v", "sleep_vce_n_v"),
        ),
    ),
    "sampler_static": Deck(
        blocks=("spec_pair", "err_sampler", "thdac", "thdac7", "trimdac"),
        figures=(
            ("plus_mv_per_code", "+alpha step (mV)"),
            ("minus_mv_per_code", "-alpha step (mV)"),
            ("err_mv_per_code", "Error step (mV)"),
            ("err_offset_mv", "Error offset (mV)"),
            ("vcas_v", "vcas (V)"),
            ("dac_err_p", "Error DAC node (V)"),
        ),
        targets=(Target("dac_err_p", 0.3, None, "V", OWN), Target("dac_plus_p", 0.3, None, "V", OWN)),
    ),
    "cml_retimer": Deck(
        blocks=("retimer",),
        figures=(
            ("errors", "Errors"),
            ("tcq_ps", "Clock-to-q (ps)"),
            ("setup_ps", "Setup (ps)"),
            ("swing_mv", "Swing (mV)"),
            ("supply_ma", "Current (mA)"),
            ("tail_margin_mv", "Tail margin (mV)"),
            ("vce_awake_v", "Vce awake (V)"),
        ),
        targets=(
            *none_of("errors"),
            *headroom("tail_margin_mv"),
            *at_most_vce("vce_awake_v", "vce_asleep_v"),
        ),
    ),
    "cml_latch": Deck(
        blocks=("relaunch", "subsample"),
        figures=(
            ("relaunch_errors", "Relaunch errors"),
            ("relaunch_tcq_ps", "Relaunch clock-to-q (ps)"),
            ("relaunch_tdq_ps", "Relaunch data-to-q (ps)"),
            ("subsample_errors", "Subsample errors"),
            ("subsample_tdq_ps", "Subsample data-to-q (ps)"),
            ("relaunch_tail_margin_mv", "Relaunch tail margin (mV)"),
            ("subsample_tail_margin_mv", "Subsample tail margin (mV)"),
            ("vce_awake_v", "Vce awake (V)"),
        ),
        targets=(
            *none_of("relaunch_errors", "subsample_errors"),
            *headroom("relaunch_tail_margin_mv", "subsample_tail_margin_mv"),
            *at_most_vce("vce_awake_v", "vce_asleep_v"),
        ),
    ),
    "cml_demux12": Deck(
        blocks=("demux12",),
        figures=(
            ("demux_errors", "Errors"),
            ("next_errors", "Errors at 1.25 GHz"),
            ("q0_delay_ps", "q0 delay (ps)"),
            ("q1_delay_ps", "q1 delay (ps)"),
            ("swing_mv", "Swing (mV)"),
            ("supply_ma", "Current (mA)"),
            ("tail_margin_mv", "Tail margin (mV)"),
            ("vce_awake_v", "Vce awake (V)"),
        ),
        targets=(
            *none_of("demux_errors", "next_errors"),
            *headroom("tail_margin_mv"),
            *at_most_vce("vce_awake_v", "vce_asleep_v"),
        ),
    ),
    "cmos_c2c": Deck(
        blocks=("c2c",),
        figures=(
            ("c2c_delay_ps", "Data delay (ps)"),
            ("duty_pct", "Data duty (%)"),
            ("clock_delay_ps", "Clock delay (ps)"),
            ("clock_duty_pct", "Clock duty (%)"),
            ("c2c_vcc_ma", "vcc current (mA)"),
            ("sleep_vdd_ua", "vdd asleep (uA)"),
            ("sleep_out_v", "Output asleep (V)"),
        ),
        targets=(
            Target("c2c_delay_ps", None, 150, "ps", OPEN_C2C),
            Target("duty_pct", 40, 60, "%", OWN),
            Target("clock_duty_pct", 40, 60, "%", OWN),
            Target("sleep_vdd_ua", None, 1, "uA", OWN),
            Target("sleep_vcc_ua", None, 1, "uA", OWN),
        ),
        flags=(("bad_duty", 0), ("bad_sleep", 0)),
    ),
    "cmos_deser4": Deck(
        blocks=("deser4",),
        figures=(
            ("capture_margin_pct", "Capture margin (%)"),
            ("capture_after_ps", "After the shift (ps)"),
            ("capture_before_ps", "Before the next shift (ps)"),
            ("shift_tcq_max_ps", "Shift clock-to-q, most (ps)"),
            ("deser_ua", "Current (uA)"),
        ),
        targets=(Target("capture_margin_pct", 25, None, "%", NOTES_CAPTURE),),
        flags=(("deser_errors", 0), ("errors_data_late_200ps", 0), ("errors_data_early_200ps", 0),
               ("late_changes", 0), ("stuck_outputs", 0), ("no_margin", 0), ("missing_measures", 0),
               ("dead_supplies", 0)),
    ),
    "cmos_wordclk": Deck(
        blocks=("wordclk",),
        figures=(
            ("capture_margin_pct", "Capture margin (%)"),
            ("ck312_margin_ps", "ck312 margin (ps)"),
            ("dout_delay_min_ps", "dout delay, least (ps)"),
            ("dout_delay_max_ps", "dout delay, most (ps)"),
            ("word_errors", "Word errors"),
            ("wordclk_vdd_ua", "wordclk current (uA)"),
        ),
        targets=(
            Target("capture_margin_pct", 25, None, "%", NOTES_CAPTURE),
            Target("dout_delay_min_ps", 1300, None, "ps", DATASHEET_PINS),
            Target("dout_delay_max_ps", None, 1800, "ps", DATASHEET_PINS),
            *none_of("word_errors", "late_changes"),
            Target("ck312_margin_ps", 0, None, "ps", OWN),
            Target("enable_slack_ps", 0, None, "ps", OWN),
            Target("select_slack_ps", 0, None, "ps", OWN),
        ),
        flags=(("missing_measures", 0), ("dead_supplies", 0)),
    ),
    "cml_clkbuf": Deck(
        blocks=("clkbuf_cml",),
        figures=(
            ("ck_delay_ps", "Delay (ps)"),
            ("ck_swing_mvppd", "Swing (mVppd)"),
            ("ck_cm_v", "Common mode (V)"),
            ("supply_ma", "Current (mA)"),
            ("tail_margin_mv", "Tail margin (mV)"),
            ("latch_tail_margin_mv", "Latch tail margin (mV)"),
            ("vce_awake_v", "Vce awake (V)"),
        ),
        targets=(
            *headroom("tail_margin_mv", "latch_tail_margin_mv"),
            *at_most_vce("vce_awake_v", "vce_asleep_v"),
        ),
    ),
    "bias_dc": Deck(
        blocks=("bias",),
        figures=(
            ("wake_settle_ns", "Wake (ns)"),
            ("tail_error_pct", "Tail error (%)"),
            ("vterm_below_vcc_v", "vcc - vterm (V)"),
            ("bias_ma", "Current (mA)"),
            ("vterm_load_shift_mv", "vterm under its load (mV)"),
        ),
        targets=(Target("vterm_load_shift_mv", -20, 20, "mV", NOTES_VTERM),),
    ),
    "dac_wake": Deck(
        blocks=("bias", "thdac", "thdac7", "trimdac"),
        figures=(
            ("dac_wake_ns", "DAC wake (ns)"),
            ("drift_mv", "Threshold drift (mV)"),
        ),
        targets=(Target("drift_mv", None, 0.2, "mV", OWN),),
        flags=(("dead_lines", 0), ("unsettled_lines", 0), ("missing_measures", 0)),
    ),
}


def corner(name):
    """The table of tt or of a crossing."""
    if name == REFERENCE:
        return spice.corners()[name]
    return CROSSINGS[name]


def header(name):
    """Model header of tt or of a crossing."""
    if name == REFERENCE:
        return spice.corner_header(name)
    return spice.model_header(name, CROSSINGS[name])


def printed(deck_text):
    """Names of the figures a deck prints or echoes as `name = value`, loops unrolled."""
    names = []
    blocks = []
    for line in deck_text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == "foreach":
            blocks.append((words[1], words[2:]))
        elif keyword in ("while", "if", "repeat", "dowhile"):
            blocks.append(None)
        elif keyword == "end" and blocks:
            blocks.pop()
        elif keyword == "print":
            names += [word.lower() for word in words[1:] if re.fullmatch(r"[A-Za-z_]\w*", word)]
        elif keyword == "echo":
            match = re.match(r"echo\s+([A-Za-z_][\w$]*)\s*=\s", line.strip())
            if match:
                found = [match.group(1).lower()]
                for block in blocks:
                    if block is not None:
                        variable, values = block
                        found = [name.replace(f"${variable}", value) for name in found for value in values]
                names += found
    return list(dict.fromkeys(names))


def collect(deck_name, deck_text, log_text):
    """Every figure of a deck log; a figure that the deck prints and the log lacks fails."""
    values = spice.measures(log_text)
    deck = DECKS[deck_name]
    wanted = printed(deck_text) + [figure for figure, _ in deck.figures]
    wanted += [target.figure for target in deck.targets] + [figure for figure, _ in deck.flags]
    missing = [name for name in dict.fromkeys(wanted) if name not in values]
    if missing:
        raise CollectError(f"{deck_name} printed no {', '.join(missing)}")
    return values


def judge(deck_name, values):
    """Failed flags and missed targets of one run, as text."""
    deck = DECKS[deck_name]
    failures = [f"{figure} = {values[figure]:g}, not {expected:g}"
                for figure, expected in deck.flags if values[figure] != expected]
    misses = [f"{target.figure} = {values[target.figure]:.4g}, against {target.text()}"
              for target in deck.targets if target.misses(values[target.figure])]
    return failures, misses


def limit_cpu(seconds):
    """Stop this process and its children after a count of CPU seconds, without a core file."""
    _, hard = resource.getrlimit(resource.RLIMIT_CPU)
    ceiling = seconds + 10 if hard == resource.RLIM_INFINITY else min(hard, seconds + 10)
    resource.setrlimit(resource.RLIMIT_CPU, (seconds, ceiling))
    resource.setrlimit(resource.RLIMIT_CORE, (0, 0))


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run_folder(name, deck):
    return FOLDER / name / deck


def work(name, deck):
    """Worker: run one prepared deck under the CPU limit and record how it ended."""
    limit_cpu(CPU_LIMIT)
    folder = run_folder(name, deck)
    error = None
    try:
        spice.run((SOURCE / f"{deck}.sp").read_text(), folder, name=deck, timeout=None)
    except spice.SpiceError as failure:
        error = str(failure).replace(f"{folder}/", "")
    used = children_cpu()
    timed_out = error is not None and used >= CPU_LIMIT - 1
    (folder / "run.json").write_text(json.dumps(dict(error=error, cpu_s=used, timed_out=timed_out)))
    return 0


def snapshot():
    """Freeze the cells, decks and headers, so every run reads the same netlists."""
    if SOURCE.exists():
        shutil.rmtree(SOURCE)
    SOURCE.mkdir(parents=True)

    # copy the leaf cells, decks and one header a corner
    (SOURCE / "cells.spice").write_text(spice.cell_netlist(spice.LEAVES))
    for deck in DECKS:
        shutil.copyfile(bench.DECKS / f"{deck}.sp", SOURCE / f"{deck}.sp")
    for name in [REFERENCE, *CROSSINGS]:
        (FOLDER / name).mkdir(parents=True, exist_ok=True)
        (FOLDER / name / "header.spice").write_text(header(name))

    # note the commit and any uncommitted netlist or deck
    commit = git("rev-parse", "--short", "HEAD")
    changed = git("status", "--porcelain", "--", "circuits", "benches/decks").splitlines()
    origin = dict(commit=commit, changed=sorted(line.split(None, 1)[1] for line in changed if line.strip()))
    (SOURCE / "origin.json").write_text(json.dumps(origin, indent=1))


def git(*args):
    result = subprocess.run(["git", *args], cwd=spice.ROOT, capture_output=True, text=True)
    return result.stdout.strip() if result.returncode == 0 else "unknown"


def launch(name, deck):
    """Lay out one run folder and run its deck in a worker process."""
    folder = run_folder(name, deck)
    if folder.exists():
        shutil.rmtree(folder)
    spice.prepare(folder, header=FOLDER / name / "header.spice", netlist=SOURCE / "cells.spice")
    started = time.time()
    with open(folder / "worker.log", "w") as out:
        subprocess.run([sys.executable, "-m", "wasatch.crossed", "--work", name, deck],
                       cwd=spice.ROOT, stdout=out, stderr=subprocess.STDOUT)
    return time.time() - started


def record(name, deck):
    """Result of one run from its folder: figures, SOA warnings, failures and misses."""
    folder = run_folder(name, deck)
    result = dict(crossing=name, deck=deck, figures={}, soa=[], failures=[], misses=[], cpu_s=None)
    run_file = folder / "run.json"
    if not run_file.exists():
        result["failures"].append("not run" if not folder.exists() else "the worker ended without a record")
        return result

    # read how ngspice ended
    run = json.loads(run_file.read_text())
    result["cpu_s"] = run["cpu_s"]
    if run["timed_out"]:
        result["failures"].append(f"time-out after {CPU_LIMIT} s of CPU")
    elif run["error"]:
        result["failures"].append(run["error"].removeprefix(f"{deck}.sp: "))

    # collect figures and SOA warnings, then judge them
    log_file = folder / f"{deck}.log"
    log = log_file.read_text(errors="replace") if log_file.exists() else ""
    result["soa"] = sorted(bench.soa_instances(log))
    deck_text = (folder / f"{deck}.sp").read_text()
    result["figures"] = spice.measures(log)
    try:
        values = collect(deck, deck_text, log)
    except CollectError as error:
        if not result["failures"]:
            result["failures"].append(str(error))
        return result
    failures, misses = judge(deck, values)
    result["failures"] += failures

    # Judge targets only on a run that finished, because a failed run's figures are left at their start values.
    if not result["failures"]:
        result["misses"] = misses
    return result


def run_all(names, decks):
    snapshot()

    # run every deck at every corner asked for
    jobs = [(name, deck) for name in names for deck in decks]
    print(f"running {len(jobs)} decks, {PARALLEL} at a time, into {FOLDER}", flush=True)
    with concurrent.futures.ThreadPoolExecutor(PARALLEL) as pool:
        futures = {pool.submit(launch, name, deck): (name, deck) for name, deck in jobs}
        for count, future in enumerate(concurrent.futures.as_completed(futures), 1):
            name, deck = futures[future]
            wall = future.result()
            result = record(name, deck)
            state = "failed: " + "; ".join(result["failures"]) if result["failures"] else "ok"
            cpu = f"{result['cpu_s']:.0f} s CPU" if result["cpu_s"] is not None else "no CPU record"
            print(f"[{count}/{len(jobs)}] {name} {deck}: {state} ({cpu}, {wall:.0f} s)", flush=True)


def number(value):
    return f"{value:.4g}"


def table(rows, header_row):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header_row, *rows]:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return lines + [""]


def crossing_rows():
    rows = []
    for name in [REFERENCE, *CROSSINGS]:
        entry = corner(name)
        models = {entry.get(kind, "typ") for kind in ("res", "cap", "hbt")}
        rows.append([name, entry["process"], ", ".join(sorted(models)), entry["temp"], entry["vdd"],
                     entry["params"]["vcc"]])
    return rows


def paragraph(text):
    return textwrap.fill(text, width=100, break_on_hyphens=False) + "\n"


def item(text):
    return textwrap.fill(text, width=100, initial_indent="* ", subsequent_indent="  ", break_on_hyphens=False)


def first_error(text):
    """First line of an ngspice error, spaces collapsed."""
    return " ".join(text.split("; ")[0].split())


def write_doc(results, origin):
    """User-guide section of the crossings from the recorded results."""
    names = [REFERENCE, *CROSSINGS]

    # introduce the runs
    lines = [
        f".. Generated by ``{COMMAND}`` (python3 -m wasatch.crossed). Run it again rather than editing this file.",
        "",
        "Crossed corners",
        "===============",
        "",
        paragraph(
            "The locked sign-off corners tie the resistors, capacitors and HBTs to the MOS corner (ss with wcs, "
            "ff with bcs) and pair fast silicon with cold only. The specification allows every MOS corner over "
            "the whole junction range of -40 to 125 C with either supply 5 % from nominal, so the slice can also "
            "meet the crossings below. Each block's shortest deck is run once at every crossing and at tt, "
            "outside CI, and this section compares the figures."),
        paragraph(
            f"You run them with ``{COMMAND}``. Every run has its own folder (build/crossed/<crossing>/<deck>) "
            f"with the crossing's model header and one ngspice thread, and no more than {PARALLEL} runs go at "
            f"once. A deck that takes more than {CPU_LIMIT} s of CPU is stopped and recorded as a time-out. An "
            "ngspice error, a time-out or a figure missing from the log is a failure. Every figure of every run, "
            "including those not tabled here, is kept in build/crossed/results.json."),
    ]
    source = f"The figures below come from the netlists and decks of commit {origin['commit']}"
    if origin["changed"]:
        changed = origin["changed"]
        listed = changed[0] if len(changed) == 1 else ", ".join(changed[:-1]) + " and " + changed[-1]
        source += f", with uncommitted changes to {listed}"
    lines += [paragraph(source + ".")]

    # list the corners
    lines += ["Crossings", "---------", "", "The diodes follow the MOS corner, and tt is run as the reference.", ""]
    lines += table(crossing_rows(), ["Corner", "MOS (lv and hv)", "Resistors, capacitors, HBTs", "Junction (C)",
                                     "vdd (V)", "vcc (V)"])

    # list the targets
    lines += ["Decks and targets", "-----------------", "", paragraph(
        "The CTLE and the samplers each have a small-signal or static deck and a transient one, and the "
        "shorter is run. The channel has no device corners and is not run. A figure misses when it falls "
        "outside its target below, at tt as at every crossing. The word clock deck's missing_measures and "
        "dead_supplies must read 0, or the run fails.")]
    rows = []
    for deck_name, deck in DECKS.items():
        groups = {}
        for target in deck.targets:
            groups.setdefault((target.text(), target.source), []).append(target.figure)
        rows += [[deck_name, ", ".join(figures), text, source] for (text, source), figures in groups.items()]
    lines += table(rows, ["Deck", "Figures", "Target", "From"])

    # tabulate each deck's key figures
    lines += ["Results", "-------", "", paragraph(
        "Each table gives a deck's key figures at tt and at each crossing. An asterisk marks a figure that "
        "misses its target, and every figure of a run that failed reads failed.")]
    for deck_name, deck in DECKS.items():
        title = f"{', '.join(deck.blocks)} ({deck_name})"
        lines += [title, "~" * len(title), ""]
        rows = []
        for name in names:
            result = results[(name, deck_name)]
            missed = {miss.split(" = ")[0] for miss in result["misses"]}
            row = [name]
            for figure, _ in deck.figures:
                value = result["figures"].get(figure)
                if result["failures"]:
                    row.append("failed")
                else:
                    row.append(number(value) + (" *" if figure in missed else ""))
            rows.append(row)
        lines += table(rows, ["Corner", *(label for _, label in deck.figures)])

    # list every failure, SOA warning and miss
    lines += ["Failures, SOA warnings and misses", "---------------------------------", ""]
    failed = sum(bool(result["failures"]) for result in results.values())
    lines += [paragraph(f"Of the {len(results)} runs, {failed} failed. The full ngspice messages are in "
                        "build/crossed/results.json and in each run's log.")]
    findings = []
    for deck_name in DECKS:
        for name in names:
            result = results[(name, deck_name)]
            for failure in result["failures"]:
                findings.append(f"{name}, {deck_name} failed ({first_error(failure)}).")
            if result["soa"]:
                findings.append(f"{name}, {deck_name} has SOA warnings on {', '.join(result['soa'])}.")
            for miss in result["misses"]:
                findings.append(f"{name}, {deck_name} misses its target ({miss}).")
    if findings:
        lines += [item(finding) for finding in findings]
    else:
        lines += ["Every run finished with every figure on target and no SOA warning."]
    DOC.write_text("\n".join(lines).rstrip() + "\n")


def report(names, decks):

    # record every run on disk, asked for or not
    results = {(name, deck): record(name, deck) for name in [REFERENCE, *CROSSINGS] for deck in DECKS}
    origin_file = SOURCE / "origin.json"
    origin = json.loads(origin_file.read_text()) if origin_file.exists() else dict(commit="unknown", changed=[])
    (FOLDER / "results.json").write_text(json.dumps(list(results.values()), indent=1))
    write_doc(results, origin)
    print(f"wrote {DOC.relative_to(spice.ROOT)} and {(FOLDER / 'results.json').relative_to(spice.ROOT)}")

    # summary of the runs asked for
    failed = 0
    for name in names:
        for deck in decks:
            result = results[(name, deck)]
            failed += bool(result["failures"])
            for text in result["failures"]:
                print(f"FAILED {name} {deck}: {text}")
            for text in result["soa"]:
                print(f"SOA    {name} {deck}: {text}")
            for text in result["misses"]:
                print(f"MISSED {name} {deck}: {text}")
    print(f"{failed} of {len(names) * len(decks)} runs failed")
    return 1 if failed else 0


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--crossing", action="append", choices=[REFERENCE, *CROSSINGS],
                        help="run only this corner (repeatable)")
    parser.add_argument("--deck", action="append", choices=list(DECKS), help="run only this deck (repeatable)")
    parser.add_argument("--report", action="store_true", help="rewrite the document from the recorded runs")
    parser.add_argument("--work", nargs=2, metavar=("CORNER", "DECK"), help=argparse.SUPPRESS)
    args = parser.parse_args(argv)

    if args.work:
        return work(*args.work)
    names = args.crossing or [REFERENCE, *CROSSINGS]
    decks = args.deck or list(DECKS)
    if not args.report:
        run_all(names, decks)
    return report(names, decks)


if __name__ == "__main__":
    sys.exit(main())
