"""Lane word replay through the slice logic"""

import re
from pathlib import Path

import numpy as np

from . import measure, model, prbs
from . import slice as rx

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
TESTBENCH = RTL / "tb" / "replay_tb.sv"
TOP = "replay_tb"
SOURCES = (RTL / "clock_divider.sv", RTL / "word_capture.sv", RTL / "prbs_checker.sv")
FRAME_WORDS = 4
LINE = re.compile(r"([0-9a-f]{8}) ([01]{2})")
FIGURES = {"bits": "replay_bits", "errors": "replay_errors", "lock": "replay_lock",
           "error_bits": "replay_error_bits", "error_slips": "replay_error_slips"}


class ReplayError(RuntimeError):
    pass


def pin_levels(waves, times, vdd):
    """dout and err pins read at each instant, in pin order: arrays of words x 32 and words x 2."""
    if not vdd > 0:
        raise ReplayError(f"vdd must be positive, got {vdd}")
    times = np.asarray(times, dtype=float)
    if times.ndim != 1 or times.size == 0:
        raise ReplayError("read instants must be a nonempty 1-D sequence")
    names = [f"dout{index}" for index in range(rx.WORD_BITS)] + ["err0", "err1"]
    missing = [name for name in ["t", *names] if name not in waves]
    if missing:
        raise ReplayError(f"waves hold no {', '.join(missing)}")

    levels = np.array([measure.sample(waves["t"], waves[name], times) for name in names]).T
    between = (levels > 0.2 * vdd) & (levels < 0.8 * vdd)
    if np.any(between):
        word, pin = np.argwhere(between)[0]
        raise ReplayError(f"{names[pin]} reads {levels[word, pin]:.3g} V at word {word}, between the rails")
    high = (levels > vdd / 2).astype(int)
    return high[:, :rx.WORD_BITS], high[:, rx.WORD_BITS:]


def pack(pins):
    return sum(int(level) << index for index, level in enumerate(pins))


def write_words(path, dout, err):
    """One line a word: dout31 to dout0 as 8 hex digits, then err1 and err0."""
    dout = np.asarray(dout, dtype=int)
    err = np.asarray(err, dtype=int)
    if dout.ndim != 2 or dout.shape[1] != rx.WORD_BITS or err.shape != (dout.shape[0], 2):
        raise ReplayError("a word file needs 32 dout pins and 2 err pins a word")
    if np.any((dout != 0) & (dout != 1)) or np.any((err != 0) & (err != 1)):
        raise ReplayError("pin levels must be 0 or 1")
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("".join(f"{pack(word):08x} {word_err[1]}{word_err[0]}\n" for word, word_err in zip(dout, err)))
    return path


def read_words(path):
    """dout and err pins of every word of a word file, in pin order."""
    path = Path(path)
    if not path.is_file():
        raise ReplayError(f"word file {path} not found")
    dout, err = [], []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        match = LINE.fullmatch(line)
        if not match:
            raise ReplayError(f"{path}:{number}: garbled word {line!r}")
        value = int(match.group(1), 16)
        dout.append([(value >> pin) & 1 for pin in range(rx.WORD_BITS)])
        err.append([int(match.group(2)[1]), int(match.group(2)[0])])
    if not dout:
        raise ReplayError(f"word file {path} holds no words")
    return np.array(dout, dtype=int), np.array(err, dtype=int)


def lead_in(dout):
    """dout pins of the word before the first one recorded, from the PRBS-7 period of the record."""
    stream = np.concatenate([rx.word_to_bits(list(word)) for word in np.asarray(dout, dtype=int)])
    if stream.size < prbs.PERIOD:
        raise ReplayError(f"a lead-in needs one PRBS-7 period of {prbs.PERIOD} bits, the record holds {stream.size}")
    before = [stream[(position - rx.WORD_BITS) % prbs.PERIOD] for position in range(rx.WORD_BITS)]
    return pack(before[rx.dout_index(pin)] for pin in range(rx.WORD_BITS))


def build(folder, sources=SOURCES):
    """Compile the replay bench with Icarus Verilog into folder and return its image."""
    try:
        return model.build_icarus(folder, TOP, [*sources, TESTBENCH])
    except model.ModelError as error:
        raise ReplayError(str(error)) from None


def run(words_file, folder, executable=None):
    """Replay a word file through the capture and the PRBS-7 checker and return the checker's figures.

    The checker seeds from a whole 128-bit block and the seven bits before it.
    The record has no bit before its first, so the bench sends a lead-in word
    ahead of it whose last seven bits are received bits 120 to 126, which
    are the seven before bit 0 one PRBS-7 period earlier. Words 0 to 3 then
    lock the checker and every later block of four is counted: 8 words give
    128 bits compared. Words past the last whole block are not replayed. A
    record whose first block holds an error cannot lock there, so it gives
    fewer bits compared (none for 8 words).
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    dout, err = read_words(words_file)
    used = FRAME_WORDS * (len(dout) // FRAME_WORDS)
    if used < 2 * FRAME_WORDS:
        raise ReplayError(f"the replay needs two blocks of {FRAME_WORDS} words, {words_file} holds {len(dout)} words")
    if used != len(dout):
        words_file = write_words(folder / "replayed_words.txt", dout[:used], err[:used])
    if executable is None:
        executable = build(folder)

    plusargs = {"words_file": Path(words_file).resolve(), "words": used, "lead_in": f"{lead_in(dout[:used]):08x}"}
    try:
        values = model.run(executable, plusargs, FIGURES.values(), cwd=folder)
    except model.ModelError as error:
        raise ReplayError(str(error)) from None
    figures = {}
    for name, printed in FIGURES.items():
        value = values[printed]
        if not np.isfinite(value) or value != int(value) or value < 0:
            raise ReplayError(f"the replay bench printed {printed} = {value}")
        figures[name] = int(value)
    figures["words"] = used
    return figures


def replay(waves, times, vdd, folder, executable=None):
    """Read the lane's pins at its read instants, write them to a word file and replay it."""
    folder = Path(folder)
    dout, err = pin_levels(waves, times, vdd)
    words_file = write_words(folder / "lane_words.txt", dout, err)
    print(f"replaying {len(dout)} lane words from {words_file}", flush=True)
    figures = run(words_file, folder, executable)
    print(f"replay: lock {figures['lock']}, {figures['errors']} errors in {figures['bits']} bits compared, "
          f"{figures['error_bits']} error bits set and {figures['error_slips']} moved by the capture", flush=True)
    return figures
