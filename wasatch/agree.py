"""Model decisions against the lane's pins"""

import pathlib

import numpy as np

from . import model
from . import slice as rx


class AgreeError(RuntimeError):
    pass


def far_bits_start(offset, latency_ui, earliest):
    """First model bit index of the lane's bits, at or after earliest, that frames the words alike.

    The lane's word w holds sent bits offset + 32 w onwards, and the model's word m holds its
    bits 32 m - latency_ui onwards, so the lane's bit 0 must enter the model at an index N
    with N + offset + latency_ui a whole number of words.
    """
    for name, value in (("offset", offset), ("latency_ui", latency_ui), ("earliest", earliest)):
        if int(value) != value or value < 0:
            raise AgreeError(f"{name} must be a whole number of bits, got {value}")
    return int(earliest) + (-(int(earliest) + int(offset) + int(latency_ui))) % rx.WORD_BITS


def first_model_word(start, offset, latency_ui):
    """Model word that holds the lane's first compared word."""
    total = int(start) + int(offset) + int(latency_ui)
    if total % rx.WORD_BITS:
        raise AgreeError(f"the lane's bits start at model bit {start}, which does not frame the words alike")
    return total // rx.WORD_BITS


def write_far_bits(path, bits, needed, offset, words):
    """Bit file of the lane's bits, padded with zeros to needed bits.

    The model runs past the lane's last word, so it needs bits that the lane never sent.
    The zeros must lie past every bit that a compared decision reaches, its pre-cursors
    included.
    """
    bits = np.asarray(bits)
    if bits.ndim != 1 or bits.size == 0 or np.any((bits != 0) & (bits != 1)):
        raise AgreeError("the lane's bits must be a non-empty sequence of 0 and 1")
    reach = int(offset) + rx.WORD_BITS * int(words) - model.PULSE_FIRST_UI
    if bits.size < reach:
        raise AgreeError(f"the lane sent {bits.size} bits, and its compared decisions reach bit {reach}")
    padded = np.concatenate([bits, np.zeros(max(0, int(needed) - bits.size), dtype=int)]).astype(int)
    path = pathlib.Path(path)
    lines = ["# far-end bits of the lane, zeros past its last"]
    lines += [" ".join(str(bit) for bit in padded[start:start + 64]) for start in range(0, padded.size, 64)]
    path.write_text("\n".join(lines) + "\n")
    return path


def read_decisions(path):
    """The model's decision file by bit index: phase, bit sent, data decision and the three levels past threshold."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise AgreeError(f"decision file {path} not found")
    table = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split()
        if len(fields) != 7:
            raise AgreeError(f"{path}:{number}: 7 fields expected, got {len(fields)}")
        try:
            index, phase, sent, data = (int(field) for field in fields[:4])
            levels = tuple(float(field) for field in fields[4:])
        except ValueError:
            raise AgreeError(f"{path}:{number}: garbled decision line") from None
        if phase not in (0, 1) or sent not in (0, 1) or data not in (0, 1) or not all(np.isfinite(levels)):
            raise AgreeError(f"{path}:{number}: phase, bits or levels out of range")
        table[index] = (phase, sent, data, *levels)
    if not table:
        raise AgreeError(f"decision file {path} holds no decisions")
    return table


def compare(lane_words, lane_errs, model_dout, model_err, first_word, decisions, latency_ui, tolerances):
    """Lane words and error bits against the model's, word by word.

    lane_words holds each compared lane word's 32 bits in time order and lane_errs its
    two error bits (one row a phase). The model's word first_word + w is the lane's word
    w. An error bit whose model level lies within its phase's tolerance of the error
    threshold (volts, tolerances[phase]) is left out. Returns the data and error bits
    that disagree, the error bits left out and those compared.
    """
    lane_words = np.asarray(lane_words)
    lane_errs = np.asarray(lane_errs)
    if lane_words.ndim != 2 or lane_words.shape[1] != rx.WORD_BITS or lane_words.shape[0] < 1:
        raise AgreeError("the lane's words must be rows of 32 bits")
    words = lane_words.shape[0]
    if lane_errs.shape != (2, words):
        raise AgreeError(f"the lane's error bits must be two rows of {words}, got {lane_errs.shape}")
    for name, values in (("lane word", lane_words), ("lane error", lane_errs)):
        if np.any((values != 0) & (values != 1)):
            raise AgreeError(f"a {name} bit is not 0 or 1")
    model_dout = np.asarray(model_dout)
    if model_dout.ndim != 1 or np.asarray(model_err).shape != model_dout.shape:
        raise AgreeError("the model's words and error bits must be two equal rows")
    if first_word < 0 or first_word + words > model_dout.size:
        raise AgreeError(f"the model ran {model_dout.size} words, the comparison needs {first_word + words}")
    for phase in (0, 1):
        if phase not in tolerances or not np.isfinite(tolerances[phase]) or tolerances[phase] < 0:
            raise AgreeError(f"no tolerance for error phase {phase}")

    model_bits, model_errors = model.received_bits(model_dout, model_err)
    model_bits = model_bits.reshape(-1, rx.WORD_BITS)[first_word:first_word + words]
    model_errors = model_errors[first_word:first_word + words]
    counts = {"data": int(np.count_nonzero(model_bits != lane_words)), "error": 0, "excluded": 0, "checked": 0,
              "bits": int(lane_words.size)}
    for word in range(words):
        for phase in (0, 1):
            index = rx.WORD_BITS * (first_word + word) + rx.ERR_INDEX[phase] - int(latency_ui)
            if index not in decisions:
                raise AgreeError(f"the model's decision file holds no bit {index} (error bit {phase} of word {word})")
            decided_phase, _, _, _, _, level = decisions[index]
            if decided_phase != phase:
                raise AgreeError(f"model bit {index} was decided on phase {decided_phase}, its error bit is {phase}")
            if abs(level) < tolerances[phase]:
                counts["excluded"] += 1
                continue
            counts["checked"] += 1
            counts["error"] += int(model_errors[word, phase] != lane_errs[phase, word])
    if counts["checked"] == 0:
        raise AgreeError("every error bit lay within its tolerance, so none was compared")
    return counts
