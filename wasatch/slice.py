"""Ports, codes and bit order of the receiver slice"""

PHASES = ("ev", "od")
WORD_BITS = 32

# code fields of one phase: name, width
CODE_FIELDS = (("thp", 7), ("thm", 7), ("trp", 6), ("trm", 6), ("eth", 9), ("etr", 6))


def code_ports():
    ports = ["boost0", "boost1", "boost2"]
    for phase in PHASES:
        for field, width in CODE_FIELDS:
            ports += [f"{phase}_{field}{bit}" for bit in range(width)]
    return ports


def ports():
    """Port order of rx_slice."""
    return (
        ["pad_p", "pad_n", "ck5_p", "ck5_n", "ck2g5_p", "ck2g5_n", "ck1g25_p", "ck1g25_n", "ck312",
         "iref", "sleep"]
        + code_ports()
        + [f"dout{index}" for index in range(WORD_BITS)]
        + ["err0", "err1", "vcc", "vdd", "vss"]
    )


def dout_index(bit):
    """UI position inside the word (0 earliest) of dout[bit].

    dout[16*phase + 4*lane + slot] carries bit 8*slot + 2*lane + 1 - phase,
    where phase 0 is the even phase (sampled on the rising 5 GHz edge), lane
    is the 1.25 Gb/s lane of that phase in time order and slot the place in
    its deserialiser (0 earliest). The odd bit of each pair comes first,
    because the odd stream is relaunched half a UI after the even one.
    """
    if not 0 <= bit < WORD_BITS:
        raise ValueError(f"dout has no bit {bit}")
    phase, rest = divmod(bit, 16)
    lane, slot = divmod(rest, 4)
    return 8 * slot + 2 * lane + 1 - phase


# UI position inside the word of the sub-sampled error bit of each phase
ERR_INDEX = {0: 9, 1: 10}


def word_to_bits(word):
    """Bits of one 32-bit word of dout levels, in time order."""
    if len(word) != WORD_BITS:
        raise ValueError("a word has 32 bits")
    ordered = [None] * WORD_BITS
    for bit, value in enumerate(word):
        ordered[dout_index(bit)] = value
    return ordered


def offset_binary(value, width):
    """Bits (LSB first) of a signed code in offset binary, saturated at its rails."""
    value = min(max(int(value), -(1 << (width - 1))), (1 << (width - 1)) - 1)
    unsigned = value + (1 << (width - 1))
    return [(unsigned >> index) & 1 for index in range(width)]


def code_levels(codes, vdd_param="{vdd}"):
    """Bench sources for every code pin, from a dict of per-phase field values.

    The boost pins are left out when codes has no "boost" (a deck without the CTLE).
    """
    lines = []
    if "boost" in codes:
        boost = codes["boost"]
        for bit in range(3):
            level = vdd_param if (boost >> bit) & 1 else "0"
            lines.append(f"vboost{bit} boost{bit} 0 {level}")
    for phase in PHASES:
        for field, width in CODE_FIELDS:
            value = codes[phase][field]
            for bit, level in enumerate(offset_binary(value, width)):
                node = f"{phase}_{field}{bit}"
                lines.append(f"v{node} {node} 0 {vdd_param if level else '0'}")
    return "\n".join(lines) + "\n"
