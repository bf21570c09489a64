"""ngspice runs in their own folders"""

import os
import pathlib
import re
import shutil
import subprocess
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
KIT = "ihp-sg13g2"
MODELS = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT / "libs.tech" / "ngspice" / "models"
LIMITS = ROOT / "signoff" / "slice.limits.toml"

# leaf blocks, then the levels above, in include order
LEAVES = [
    "rx_pad", "rx_term", "ctle", "spec_pair", "err_sampler", "retimer", "relaunch",
    "demux12", "subsample", "c2c", "deser4", "wordclk", "clkbuf_cml", "bias",
]
LEVELS = ["rx_phase", "rx_slice"]


class SpiceError(RuntimeError):
    pass


def corners():
    with open(LIMITS, "rb") as handle:
        table = tomllib.load(handle)
    return {corner["name"]: corner for corner in table["corner"]}


def corner_header(name):
    """Model header of one corner, as the sign-off command writes it."""
    return model_header(name, corners()[name])


def model_header(name, corner):
    """Model header of a corner given as a table (process, res, cap, hbt, temp, vdd, params)."""
    process = corner["process"]
    res = corner.get("res", "typ")
    cap = corner.get("cap", "typ")
    hbt = corner.get("hbt", "typ")
    diode = {"tt": "tt", "ss": "ss", "ff": "ff"}[process]
    lines = [
        f"* {name}",
        f".lib {MODELS}/cornerMOSlv.lib mos_{process}",
        f".lib {MODELS}/cornerMOShv.lib mos_{process}",
        f".lib {MODELS}/cornerRES.lib res_{res}",
        f".lib {MODELS}/cornerCAP.lib cap_{cap}",
        f".lib {MODELS}/cornerHBT.lib hbt_{hbt}",
        f".lib {MODELS}/cornerDIO.lib dio_{diode}",
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']}",
    ]
    for key, value in corner.get("params", {}).items():
        lines.append(f".param {key}={value}")
    return "\n".join(lines) + "\n"


def cell_netlist(names=None):
    """Every block netlist, leaves first, as one text."""
    names = names or LEAVES + LEVELS
    parts = []
    for name in names:
        path = ROOT / "circuits" / f"{name}.sp"
        if path.exists():
            parts.append(path.read_text())
    return "\n".join(parts)


def spiceinit():
    text = (MODELS.parent / ".spiceinit").read_text()
    return text + "\nset num_threads=1\nset ngbehavior=hsa\n"


def prepare(folder, header=None, netlist=None, corner="tt"):
    """Lay out a run folder with its corner header, cells, channel and .spiceinit.

    cells.spice holds the leaf blocks (the sign-off netlist where one is given)
    and levels.spice the levels above them, which a lane deck includes.
    """
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if header:
        shutil.copyfile(header, folder / "header.spice")
    else:
        (folder / "header.spice").write_text(corner_header(corner))
    if netlist:
        shutil.copyfile(netlist, folder / "cells.spice")
    else:
        (folder / "cells.spice").write_text(cell_netlist(LEAVES))
    (folder / "levels.spice").write_text(cell_netlist(LEVELS))
    (folder / ".spiceinit").write_text(spiceinit())
    shutil.copyfile(ROOT / "channel" / "backplane.sp", folder / "backplane.sp")
    return folder


def run(deck_text, folder, name="deck", timeout=3600):
    """Run one deck in batch mode and return its log; any error raises."""
    folder = pathlib.Path(folder)
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    log = folder / f"{name}.log"
    env = dict(os.environ, PDK=KIT, PDK_ROOT=str(MODELS.parents[3]), OMP_NUM_THREADS="1")
    with open(log, "w") as out:
        try:
            result = subprocess.run(
                ["ngspice", "-b", deck.name], cwd=folder, stdout=out, stderr=subprocess.STDOUT,
                env=env, timeout=timeout,
            )
        except subprocess.TimeoutExpired:
            raise SpiceError(f"{deck}: no end after {timeout} s") from None
    text = log.read_text(errors="replace")
    bad = re.findall(r"^.*(?:Error|error:|failed|Fatal|not found|singular|Timestep too small).*$", text, re.M)
    bad = [line for line in bad if "warning" not in line.lower()]
    if result.returncode != 0 or bad:
        raise SpiceError(f"{deck}: ngspice exit {result.returncode}: " + "; ".join(bad[:5]))
    return text


def measures(log_text):
    """Values of `name = number` lines in an ngspice log."""
    values = {}
    for match in re.finditer(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+)", log_text, re.M):
        try:
            values[match.group(1).lower()] = float(match.group(2))
        except ValueError:
            continue
    return values
