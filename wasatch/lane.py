"""Lane deck and its readout"""

import numpy as np

from . import measure
from . import slice as rx

UI = 100e-12
WORD = rx.WORD_BITS * UI
CLOCK_SWING = 0.3
EDGE = 20e-12

# nets of rx_slice probed in every lane run
PROBES = {
    "ctle_p": "v(xslice.ctle_p)",
    "ctle_n": "v(xslice.ctle_n)",
    "tx_p": "v(tx_p)",
    "tx_n": "v(tx_n)",
    "ck5_p": "v(ck5_p)",
    "ck5_n": "v(ck5_n)",
    "ck312": "v(ck312)",
    "ivcc": "i(vvcc)",
    "ivdd": "i(vvdd)",
}


def clock_source(name, period, start, differential=True, low=-CLOCK_SWING, high=CLOCK_SWING):
    """Bench clock behind 50 ohm per side; its first rising edge is centred on start."""
    width = period / 2 - EDGE
    delay = start - EDGE / 2
    lines = []
    sides = (("p", low, high), ("n", high, low)) if differential else (("", low, high),)
    for side, first, second in sides:
        node = f"{name}_{side}" if side else name
        lines.append(f"v{node}src {node}src 0 PULSE({first} {second} {delay:.6e} {EDGE:.1e} {EDGE:.1e} "
                     f"{width:.6e} {period:.6e})")
        lines.append(f"r{node}src {node}src {node} 50")
    return "\n".join(lines)


def clocks(first_edge):
    """The four aligned bench clocks; every slower edge sits on a rising 5 GHz edge."""
    return "\n".join([
        clock_source("ck5", 2 * UI, first_edge),
        clock_source("ck2g5", 4 * UI, first_edge),
        clock_source("ck1g25", 8 * UI, first_edge),
        clock_source("ck312", 32 * UI, first_edge, differential=False, low=0, high="{vdd}"),
    ])


def slice_instance():
    ports = " ".join(rx.ports())
    loads = "\n".join(f"cload{index} dout{index} 0 10f" for index in range(rx.WORD_BITS))
    return f"xslice {ports.replace(' vss', ' 0')} rx_slice\n{loads}\ncloaderr0 err0 0 10f\ncloaderr1 err1 0 10f\n"


def deck(title, transmitter, codes, first_edge, stop, probes=PROBES, step=1e-12, sleep="vsleep sleep 0 0",
         start="", levels=True):
    """A whole lane deck: transmitter, channel, bench clocks and sources, the slice."""
    vectors = " ".join(list(probes.values()) + [f"v(dout{i})" for i in range(rx.WORD_BITS)] + ["v(err0)", "v(err1)"])
    return f"""{title}
.include header.spice
.include cells.spice
{".include levels.spice" if levels else ""}
.include sg13g2_esd.lib
.include backplane.sp

* supplies
vvcc vcc 0 {{vcc}}
vvdd vdd 0 {{vdd}}

* transmitter and channel
{transmitter}
xchannel tx_p tx_n pad_p pad_n backplane

* bench clocks and reference
{clocks(first_edge)}
iiref vcc iref 100u
{sleep}

* codes
{rx.code_levels(codes)}
* slice and its loads
{slice_instance()}
* starting state
{start}
.options warn=1 maxwarns=100
.tran {step:.3e} {stop:.6e} 0 {4 * step:.3e}

.control
* bound the transient operating-point fallback, which otherwise runs 10 us of settling
optran 1 1 1 10p 2n 0
run
linearize {vectors}
set wr_singlescale
set wr_vecnames
wrdata lane.txt {vectors}
.endc
.end
"""


def read_waves(path, probes=PROBES):
    """Columns of a lane run by probe name, with time as 't'."""
    with open(path) as handle:
        header = handle.readline().split()
        data = np.loadtxt(handle)
    if data.ndim != 2 or data.shape[0] < 10:
        raise measure.MeasureError(f"{path}: too few points")
    columns = {name.lower(): data[:, index] for index, name in enumerate(header)}
    waves = {"t": columns["time"]}
    for name, vector in probes.items():
        waves[name] = columns[vector.lower()]
    for index in range(rx.WORD_BITS):
        waves[f"dout{index}"] = columns[f"v(dout{index})"]
    waves["err0"] = columns["v(err0)"]
    waves["err1"] = columns["v(err1)"]
    return waves


def words(waves, first_edge, vdd, settle):
    """Captured words in time order: dout sampled half a 312.5 MHz period after each edge."""
    t = waves["t"]
    times = np.arange(first_edge + WORD / 2, t[-1] - UI, WORD)
    times = times[times > settle]
    if times.size < 2:
        raise measure.MeasureError("fewer than two words captured")
    levels = np.array([measure.sample(t, waves[f"dout{index}"], times) for index in range(rx.WORD_BITS)])
    if np.any((levels > 0.2 * vdd) & (levels < 0.8 * vdd)):
        raise measure.MeasureError("a dout level lies between the rails at its sampling time")
    bits = (levels > vdd / 2).astype(int)
    errs = np.array([measure.sample(t, waves[f"err{phase}"], times) > vdd / 2 for phase in (0, 1)]).astype(int)
    return times, [rx.word_to_bits(list(bits[:, column])) for column in range(times.size)], errs


def received_stream(word_list):
    return np.concatenate([np.asarray(word) for word in word_list])


def decision_times(first_edge, stop, clock_delay):
    """Decision instants: rising 5 GHz edges for the even phase, falling ones for the odd."""
    edges = np.arange(first_edge, stop, UI)
    phase = (np.arange(edges.size) % 2).astype(int)
    return edges + clock_delay, phase


def bit_times(t_data, latency, count):
    """Centre of each sent bit at the CTLE output."""
    return t_data + latency + np.arange(count) * UI


def error_bit_check(waves, capture_times, errs, offset, t_data, decision_offset, dlev, guard=0.005):
    """Sub-sampled error bits against the error decision recomputed from the CTLE output.

    Error bit of phase p in word w belongs to the received bit 32*w + ERR_INDEX[p],
    that is sent bit offset + 32*w + ERR_INDEX[p], read at its decision instant
    t_data + bit*UI + decision_offset. Bits within guard of dLev are counted apart,
    because any real sampler may resolve them either way.
    """
    t = waves["t"]
    v = waves["ctle_p"] - waves["ctle_n"]
    mismatches = ambiguous = checked = 0
    for word in range(errs.shape[1]):
        for phase in (0, 1):
            bit = offset + rx.WORD_BITS * word + rx.ERR_INDEX[phase]
            instant = t_data + bit * UI + decision_offset
            if instant > t[-1]:
                continue
            level = float(measure.sample(t, v, [instant])[0])
            if abs(level - dlev) < guard:
                ambiguous += 1
                continue
            checked += 1
            mismatches += int((level > dlev) != bool(errs[phase, word]))
    if checked == 0:
        raise measure.MeasureError("no error bit could be checked")
    return mismatches, ambiguous, checked


def _subcircuits(text):
    """Body lines of each subcircuit in a netlist, continuation lines joined."""
    joined = []
    for line in text.splitlines():
        line = line.split(";")[0].split("$")[0].rstrip()
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            joined.append(line)
    blocks, current = {}, None
    for line in joined:
        words = line.split()
        if words[0].lower() == ".subckt":
            current = words[1].lower()
            ports = [word.lower() for word in words[2:] if "=" not in word and word.lower() != "params:"]
            blocks[current] = {"ports": ports, "lines": []}
        elif words[0].lower() == ".ends":
            current = None
        elif current:
            blocks[current]["lines"].append([word.lower() for word in words])
    return blocks


def load_nodes(netlist_text, top="rx_slice", prefix="xslice"):
    """Hierarchical names of every CML load node (a resistor from vcc) under the top cell.

    Returns (p, n) pairs, a node ending _p with its partner ending _n.
    """
    blocks = _subcircuits(netlist_text)
    pairs = []

    def walk(name, path, mapping):
        block = blocks[name]
        loads = set()
        for words in block["lines"]:
            if words[0].startswith("x"):
                nodes = [word for word in words[1:] if "=" not in word]
                child = nodes[-1]
                if child in blocks:
                    inner = dict(zip(blocks[child]["ports"], nodes[:-1]))
                    walk(child, f"{path}.{words[0]}", {port: mapping.get(net, f"{path}.{net}") for port, net in inner.items()})
                elif child in ("rppd", "rhigh", "rsil") and len(nodes) >= 3 and nodes[0] == "vcc":
                    loads.add(nodes[1])
        for node in sorted(loads):
            if node.endswith("_p") and node[:-2] + "_n" in loads:
                partner = node[:-2] + "_n"
                pairs.append((mapping.get(node, f"{path}.{node}"), mapping.get(partner, f"{path}.{partner}")))

    walk(top, prefix, {})
    return sorted(set(pairs))


def nodesets(netlist_text, vcc, swing=0.3):
    """Node sets that start every CML load pair at a logic 0, to break the latches' symmetry."""
    lines = []
    for positive, negative in load_nodes(netlist_text):
        # linear stages sit balanced, so they get no node set
        if "ctle_" in positive or "_amp_" in positive:
            continue
        lines.append(f".nodeset v({positive})={vcc - swing:.3f} v({negative})={vcc:.3f}")
    return "\n".join(lines) + "\n"
