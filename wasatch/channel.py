"""Backplane channel runs and measurements"""

import argparse
import pathlib
import resource
import sys

import numpy as np

from . import prbs, spice, tx

BACKPLANE = spice.ROOT / "channel" / "backplane.sp"
DECKS = spice.ROOT / "benches" / "decks"
PLOT = spice.ROOT / "doc" / "plots" / "channel_loss.png"
UI = 100e-12
NYQUIST = 5e9
FFT_STEP = 1e-12


class ChannelError(ValueError):
    pass


# Runs
def prepare(folder, corner="tt"):
    """Run folder with the corner header, the cells and a copy of the backplane."""
    return spice.prepare(folder, corner=corner)


def run_deck(name, folder, corner="tt", text=None):
    folder = prepare(folder, corner)
    text = text if text is not None else (DECKS / f"{name}.sp").read_text()
    log = spice.run(text, folder, name=name)
    return spice.measures(log)


def run_ac(folder, corner="tt"):
    return run_deck("channel_ac", folder, corner)


def run_pulse(folder, corner="tt"):
    return run_deck("channel_pulse", folder, corner)


def prbs_deck(bits=None, idle=2e-9, stop=50e-9, matched=False):
    """PRBS-7 from the bench transmitter through the channel into 50 ohm per side.

    With matched set, the channel is left out and a_p, a_n are tied to b_p, b_n.
    """
    bits = prbs.generate(int(round((stop - idle) / UI)) - 2) if bits is None else bits
    if matched:
        load = ["vshort_p a_p b_p 0", "vshort_n a_n b_n 0"]
    else:
        load = ["xchannel a_p a_n b_p b_n backplane"]
    lines = [
        "Backplane channel with the bench transmitter, PRBS-7",
        ".include header.spice",
        ".include cells.spice",
        ".include backplane.sp",
        "",
        tx.netlist(bits, idle=idle),
        *load,
        "rlp b_p 0 50",
        "rln b_n 0 50",
        "",
        f".tran 1p {stop:g} 0 2p",
        "",
        ".control",
        "run",
        "let launch = v(a_p) - v(a_n)",
        "let far = v(b_p) - v(b_n)",
        "meas tran far_peak max far",
        "meas tran far_trough min far",
        "let far_peak_mv = 1000 * far_peak",
        "let far_trough_mv = 1000 * far_trough",
        "print far_peak_mv far_trough_mv",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata channel_prbs.data launch far",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def run_prbs(folder, corner="tt", bits=None, idle=2e-9, stop=50e-9, matched=False):
    """Run the PRBS deck; return its measures with the launched swing and the CPU time."""
    bits = prbs.generate(int(round((stop - idle) / UI)) - 2) if bits is None else np.asarray(bits)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    values = run_deck("channel_prbs", folder, corner, text=prbs_deck(bits, idle, stop, matched))
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    values["cpu_s"] = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    table = read_table(pathlib.Path(folder) / "channel_prbs.data", ["time", "launch", "far"])
    values["swing_mvppd"] = tx.launched_swing_mvppd(table["time"], table["launch"], idle, UI, bits)
    return values


# Readers
def read_table(path, names, complex_columns=()):
    """Columns of an ngspice wrdata file with vector names; anything unexpected raises."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise ChannelError(f"{path}: missing")
    lines = path.read_text(errors="replace").splitlines()
    if len(lines) < 2:
        raise ChannelError(f"{path}: no data")
    header = lines[0].split()
    expected = [names[0]] + [column for name in names[1:] for column in ([name, name] if name in complex_columns else [name])]
    if [word.lower() for word in header] != expected:
        raise ChannelError(f"{path}: columns {header}, expected {expected}")
    try:
        data = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise ChannelError(f"{path}: garbled number ({error})") from None
    if data.ndim != 2 or data.shape[0] < 2 or data.shape[1] != len(expected):
        raise ChannelError(f"{path}: ragged or too short")
    if not np.all(np.isfinite(data)):
        raise ChannelError(f"{path}: NaN or infinite value")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise ChannelError(f"{path}: {names[0]} does not increase")
    table, column = {names[0]: data[:, 0]}, 1
    for name in names[1:]:
        if name in complex_columns:
            table[name] = data[:, column] + 1j * data[:, column + 1]
            column += 2
        else:
            table[name] = data[:, column]
            column += 1
    return table


def read_s21(folder):
    table = read_table(pathlib.Path(folder) / "channel_ac.data", ["frequency", "s21"], ["s21"])
    return table["frequency"], table["s21"]


def read_pulse(folder):
    table = read_table(pathlib.Path(folder) / "channel_pulse.data", ["time", "source", "launch", "pulse"])
    return table["time"], table["source"], table["launch"], table["pulse"]


# Measures
def _waveform(x, y, what):
    try:
        x = np.asarray(x, dtype=float)
        y = np.asarray(y)
    except (TypeError, ValueError) as error:
        raise ChannelError(f"{what}: not numeric ({error})") from None
    if x.ndim != 1 or x.size < 2 or x.shape != y.shape:
        raise ChannelError(f"{what}: need two 1-D arrays of one length, at least 2 points")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise ChannelError(f"{what}: NaN or infinite value")
    if np.any(np.diff(x) <= 0):
        raise ChannelError(f"{what}: abscissa does not increase")
    return x, y


def loss_db(frequency, s21, at=NYQUIST):
    """Insertion loss in dB at one frequency, interpolated in dB."""
    frequency, s21 = _waveform(frequency, s21, "S21")
    if not frequency[0] <= at <= frequency[-1]:
        raise ChannelError(f"S21 does not reach {at:g} Hz")
    magnitude = np.abs(s21)
    if np.any(magnitude == 0):
        raise ChannelError("S21 holds a zero")
    return float(-np.interp(at, frequency, 20 * np.log10(magnitude)))


def channel_loss_db(folder, at=NYQUIST):
    return loss_db(*read_s21(folder), at=at)


def dc_loss_db(folder):
    frequency, s21 = read_s21(folder)
    if frequency[0] != 0:
        raise ChannelError("S21 grid does not start at DC")
    return loss_db(frequency, s21, at=0.0)


def fft_response(frequency, s21, time, source, step=FFT_STEP):
    """Differential far-end waveform for an open-circuit source, from S21 by FFT.

    S21 must sit on a uniform grid from DC; the FFT period is one over its step.
    The far end gets S21 times half the open-circuit source.
    """
    frequency, s21 = _waveform(frequency, s21, "S21")
    time, source = _waveform(time, source, "source")
    spacing = np.diff(frequency)
    if frequency[0] != 0 or np.ptp(spacing) > 1e-6 * spacing[0]:
        raise ChannelError("S21 must be on a uniform grid starting at DC")
    points = int(round(1 / (spacing[0] * step)))
    if points // 2 + 1 < frequency.size:
        raise ChannelError("FFT step too coarse for the S21 grid")
    step = 1 / (points * spacing[0])
    grid = np.arange(points) * step
    if time[-1] > grid[-1]:
        raise ChannelError("source record is longer than the FFT period")

    # zero the source outside its record and the response above the S21 grid
    sampled = np.interp(grid, time, source, left=0.0, right=0.0)
    spectrum = np.fft.rfft(sampled) * step
    response = np.zeros_like(spectrum)
    response[:frequency.size] = s21
    return grid, np.fft.irfft(spectrum * response / 2, n=points) / step


def worst_difference(time, pulse, expected_time, expected):
    """Worst difference of two pulse responses over the first record, as a share of the expected peak."""
    time, pulse = _waveform(time, pulse, "pulse")
    expected_time, expected = _waveform(expected_time, expected, "expected pulse")
    if time[0] < expected_time[0] or time[-1] > expected_time[-1]:
        raise ChannelError("expected pulse does not cover the pulse record")
    peak = np.max(np.abs(expected))
    if peak == 0:
        raise ChannelError("expected pulse is zero")
    return float(np.max(np.abs(pulse - np.interp(time, expected_time, expected))) / peak)


def pulse_fft_error(folder):
    """Transient pulse response against the FFT of S21 with the same source."""
    frequency, s21 = read_s21(folder)
    time, source, _, pulse = read_pulse(folder)
    grid, expected = fft_response(frequency, s21, time, source)
    return worst_difference(time, pulse, grid, expected)


def cursors(time, pulse, ui=UI, pre=1, post=8):
    """Samples of a pulse response one UI apart, cursor 0 at its largest magnitude."""
    time, pulse = _waveform(time, pulse, "pulse")
    if ui <= 0 or pre < 0 or post < 0:
        raise ChannelError("ui must be positive and cursor counts not negative")
    index = int(np.argmax(np.abs(pulse)))
    if pulse[index] == 0:
        raise ChannelError("pulse is zero")
    peak = time[index]
    if peak - pre * ui < time[0] or peak + post * ui > time[-1]:
        raise ChannelError("pulse record too short for the cursors asked")
    offsets = range(-pre, post + 1)
    return {k: float(np.interp(peak + k * ui, time, pulse)) for k in offsets}


# Plot
def plot(folder, path=PLOT):
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot

    frequency, s21 = read_s21(folder)
    time, _, _, pulse = read_pulse(folder)
    taps = cursors(time, pulse, post=6)
    peak = time[np.argmax(pulse)]

    figure, (left, right) = pyplot.subplots(1, 2, figsize=(6, 4), dpi=100)
    band = frequency <= 10e9
    left.plot(frequency[band] / 1e9, 20 * np.log10(np.abs(s21[band])))
    left.axvline(NYQUIST / 1e9, color="grey", linewidth=0.8)
    left.set_xlabel("frequency (GHz)")
    left.set_ylabel("|S21| (dB)")
    left.set_title(f"loss {loss_db(frequency, s21):.2f} dB at 5 GHz", fontsize=9)
    left.grid(True, linewidth=0.3)

    shown = (time > peak - 1e-9) & (time < peak + 2e-9)
    right.plot((time[shown] - peak) * 1e9, pulse[shown] * 1e3)
    right.plot([k * UI * 1e9 for k in taps], [value * 1e3 for value in taps.values()], "o", markersize=3)
    right.set_xlabel("time from peak (ns)")
    right.set_ylabel("far end (mV)")
    right.set_title("pulse response, 800 mVppd launch", fontsize=9)
    right.grid(True, linewidth=0.3)

    figure.tight_layout()
    path = pathlib.Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)
    pyplot.close(figure)
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the backplane channel benches")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--dir", default=str(spice.ROOT / "build" / "channel"))
    parser.add_argument("--plot", default=None, help="write the loss plot here")
    parser.add_argument("--prbs", action="store_true", help="also run 50 ns of PRBS-7 from the transmitter")
    args = parser.parse_args(argv)
    folder = pathlib.Path(args.dir) / args.corner

    # AC and pulse runs
    print(f"channel AC and pulse runs at {args.corner} in {folder}", flush=True)
    run_ac(folder, args.corner)
    run_pulse(folder, args.corner)
    figures = {"channel_loss_db": channel_loss_db(folder), "channel_dc_loss_db": dc_loss_db(folder)}
    time, _, _, pulse = read_pulse(folder)
    taps = cursors(time, pulse, post=40)
    for k in (-1, 0, 1, 2, 3):
        figures[f"h{k}_mv".replace("-", "m")] = 1000 * taps[k]
    figures["rest_sum_mv"] = 1000 * sum(value for k, value in taps.items() if k > 3 or k < -1)
    figures["cursor_sum_mv"] = 1000 * sum(taps.values())
    figures["pulse_fft_error_pct"] = 100 * pulse_fft_error(folder)

    # transmitter runs, into 50 ohm per side and into the channel
    if args.prbs:
        print(tx.DESCRIPTION, flush=True)
        figures["tx_swing_mvppd"] = run_prbs(folder, args.corner, matched=True)["swing_mvppd"]
        values = run_prbs(folder, args.corner)
        figures["channel_input_swing_mvppd"] = values["swing_mvppd"]
        figures["prbs_cpu_s"] = values["cpu_s"]

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    if args.plot:
        print(f"wrote {plot(folder, args.plot)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
