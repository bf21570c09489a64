"""Backplane channel generator"""

import pathlib
import sys

import numpy as np
from scipy.optimize import nnls

# Physical parameters, odd mode, one side of the pair
IMPEDANCE = 50.0
PERMITTIVITY = 3.8
REFERENCE = 5e9

# Traces: length in metres, skin and dielectric loss at 5 GHz in dB/m, DC resistance in ohm/m
PACKAGE = dict(name="package", length=0.03, skin_db=14.0, dielectric_db=11.5, dc_ohm=25.0, sections=2)
BACKPLANE = dict(name="backplane", length=0.6, skin_db=8.95, dielectric_db=11.5, dc_ohm=7.0, sections=16)
CONNECTOR = dict(name="connector", inductance=0.5e-9, capacitance=0.2e-12)
ROUTE = [PACKAGE, CONNECTOR, BACKPLANE, CONNECTOR, PACKAGE]

# Ladder
BRANCH_CORNERS = np.array([0.05e9, 0.25e9, 1.2e9, 6e9, 30e9])
SECTION_DELAY = 1e-12
FIT_BAND = (30e6, 20e9)

LIGHT = 299792458.0
VELOCITY = LIGHT / np.sqrt(PERMITTIVITY)
OUTPUT = pathlib.Path(__file__).resolve().parent / "backplane.sp"


def is_trace(part):
    return "length" in part


def alpha(trace, frequency):
    """AC loss of a trace in nepers, skin plus dielectric."""
    ratio = np.asarray(frequency) / REFERENCE
    per_metre = (trace["skin_db"] * np.sqrt(ratio) + trace["dielectric_db"] * ratio) / (20 / np.log(10))
    return per_metre * trace["length"]


def branch_basis(frequency):
    """Impedance of a 1 ohm R in parallel with L at each corner."""
    x = np.asarray(frequency)[:, None] / BRANCH_CORNERS[None, :]
    return 1j * x / (1 + 1j * x)


def fit_branches(trace):
    """Series R||L values of a whole trace whose real part is IMPEDANCE times its loss."""
    frequency = np.geomspace(*FIT_BAND, 200)
    target = IMPEDANCE * alpha(trace, frequency)
    resistance, _ = nnls(branch_basis(frequency).real, target)
    return resistance


# ABCD matrices
def series(impedance):
    matrix = np.zeros((len(impedance), 2, 2), complex)
    matrix[:, 0, 0] = matrix[:, 1, 1] = 1
    matrix[:, 0, 1] = impedance
    return matrix


def shunt(admittance):
    matrix = np.zeros((len(admittance), 2, 2), complex)
    matrix[:, 0, 0] = matrix[:, 1, 1] = 1
    matrix[:, 1, 0] = admittance
    return matrix


def line(impedance, admittance, length):
    gamma = np.sqrt(impedance * admittance) * length
    characteristic = np.sqrt(impedance / admittance)
    matrix = np.empty((len(impedance), 2, 2), complex)
    matrix[:, 0, 0] = matrix[:, 1, 1] = np.cosh(gamma)
    matrix[:, 0, 1] = characteristic * np.sinh(gamma)
    matrix[:, 1, 0] = np.sinh(gamma) / characteristic
    return matrix


def cascade(matrices):
    total = matrices[0]
    for matrix in matrices[1:]:
        total = total @ matrix
    return total


def s21(matrix):
    a, b, c, d = matrix[:, 0, 0], matrix[:, 0, 1], matrix[:, 1, 0], matrix[:, 1, 1]
    return 2 / (a + b / IMPEDANCE + c * IMPEDANCE + d)


def connector(frequency):
    omega = 2 * np.pi * frequency
    half = series(1j * omega * CONNECTOR["inductance"] / 2)
    return cascade([half, shunt(1j * omega * CONNECTOR["capacitance"]), half])


def physical_trace(trace, frequency):
    """Telegrapher line with sqrt(f) skin loss and a wideband Debye dielectric."""
    omega = 2 * np.pi * frequency
    skin = 2 * IMPEDANCE * trace["skin_db"] / (20 / np.log(10)) * np.sqrt(frequency / REFERENCE)
    impedance = 1j * omega * IMPEDANCE / VELOCITY + trace["dc_ohm"] + (1 + 1j) * skin

    # set the Debye spread so that the loss tangent gives the dielectric loss at 5 GHz
    low, high = 1e3, 1e12
    shape = lambda f: np.log10((high + 1j * f) / (low + 1j * f))
    tangent = trace["dielectric_db"] / (20 / np.log(10)) * LIGHT / (np.pi * REFERENCE * np.sqrt(PERMITTIVITY))
    spread = tangent * PERMITTIVITY / -shape(REFERENCE).imag
    infinite = PERMITTIVITY - spread * shape(REFERENCE).real
    permittivity = infinite + spread * shape(frequency)
    admittance = 1j * omega * permittivity / (PERMITTIVITY * IMPEDANCE * VELOCITY)
    return line(impedance, admittance, trace["length"])


def physical(frequency):
    """Reference S21 of the route with the full line equations."""
    parts = [physical_trace(p, frequency) if is_trace(p) else connector(frequency) for p in ROUTE]
    return s21(cascade(parts))


# Keep the series and shunt branches duals (shunt R = Z0^2/R, C = L/Z0^2), each carrying half of
# the skin plus dielectric loss. The ladder holds almost none of the delay, and with skin loss
# in series and dielectric loss in shunt alone it would sit far from 50 ohm.
def ladder_values(trace):
    """Element values of one ladder section of a trace."""
    sections = trace["sections"]
    resistance = fit_branches(trace) / sections
    inductance = resistance / (2 * np.pi * BRANCH_CORNERS)
    return dict(
        dc=trace["dc_ohm"] * trace["length"] / sections,
        inductance=IMPEDANCE * SECTION_DELAY,
        capacitance=SECTION_DELAY / IMPEDANCE,
        branch_r=resistance,
        branch_l=inductance,
        shunt_r=IMPEDANCE**2 / resistance,
        shunt_c=inductance / IMPEDANCE**2,
    )


def ladder(trace, frequency):
    values = ladder_values(trace)
    omega = 2 * np.pi * frequency
    branches = branch_basis(frequency) @ values["branch_r"]
    impedance = values["dc"] + 1j * omega * values["inductance"] + branches
    admittance = 1j * omega * values["capacitance"] + branches / IMPEDANCE**2
    parts = [shunt(admittance / 2)]
    for index in range(trace["sections"]):
        parts += [series(impedance), shunt(admittance / (2 if index == trace["sections"] - 1 else 1))]
    return cascade(parts)


def group_delay(matrix_of, trace):
    frequency = REFERENCE + np.array([-1e6, 1e6])
    phase = np.unwrap(np.angle(s21(matrix_of(trace, frequency))))
    return -(phase[1] - phase[0]) / (2 * np.pi * 2e6)


def line_delay(trace):
    """T line delay of a trace, so that trace and model agree in group delay at 5 GHz."""
    return group_delay(physical_trace, trace) - group_delay(ladder, trace)


def model(frequency):
    """S21 of the generated netlist, from its element values."""
    parts = []
    for part in ROUTE:
        if not is_trace(part):
            parts.append(connector(frequency))
            continue
        omega = 2 * np.pi * frequency
        delay = line_delay(part)
        parts += [ladder(part, frequency), line(1j * omega * IMPEDANCE * delay, 1j * omega * delay / IMPEDANCE, 1.0)]
    return s21(cascade(parts))


# Netlist
def number(value):
    return f"{value:.6g}"


def ladder_lines(trace, side, tag, node_in, node_out):
    values = ladder_values(trace)
    lines = []

    def shunt_lines(node, scale, label):
        lines.append(f"c{label} {node} 0 {number(values['capacitance'] * scale)}")
        for index, (resistance, capacitance) in enumerate(zip(values["shunt_r"], values["shunt_c"])):
            inner = f"{node}_g{index}"
            lines.append(f"rg{label}_{index} {node} {inner} {number(resistance / scale)}")
            lines.append(f"cg{label}_{index} {inner} 0 {number(capacitance * scale)}")

    node = node_in
    shunt_lines(node, 0.5, f"{side}{tag}_0")
    for section in range(1, trace["sections"] + 1):
        label = f"{side}{tag}_{section}"
        end = node_out if section == trace["sections"] else f"{side}{tag}_{section}"
        lines.append(f"r{label} {node} {label}_r {number(values['dc'])}")
        lines.append(f"l{label} {label}_r {label}_s0 {number(values['inductance'])}")
        count = len(values["branch_r"])
        for index, (resistance, inductance) in enumerate(zip(values["branch_r"], values["branch_l"])):
            left = f"{label}_s{index}"
            right = end if index == count - 1 else f"{label}_s{index + 1}"
            lines.append(f"rs{label}_{index} {left} {right} {number(resistance)}")
            lines.append(f"ls{label}_{index} {left} {right} {number(inductance)}")
        shunt_lines(end, 0.5 if section == trace["sections"] else 1.0, label)
        node = end
    return lines


def side_lines(side, node_in, node_out):
    lines = []
    node = node_in
    last = len(ROUTE) - 1
    for index, part in enumerate(ROUTE):
        tag = f"{index}"
        end = node_out if index == last else f"{side}{tag}_out"
        if is_trace(part):
            middle = f"{side}{tag}_t"
            lines.append(f"* {part['name']} {part['length'] * 1e3:g} mm")
            lines += ladder_lines(part, side, tag, node, middle)
            lines.append(f"t{side}{tag} {middle} 0 {end} 0 z0={number(IMPEDANCE)} td={number(line_delay(part))} rel=10")
        else:
            half = number(CONNECTOR["inductance"] / 2)
            lines.append("* connector")
            lines.append(f"l{side}{tag}_a {node} {side}{tag}_c {half}")
            lines.append(f"c{side}{tag} {side}{tag}_c 0 {number(CONNECTOR['capacitance'])}")
            lines.append(f"l{side}{tag}_b {side}{tag}_c {end} {half}")
        node = end
    return lines


def netlist():
    frequency = np.array([REFERENCE])
    loss = -20 * np.log10(abs(model(frequency)[0]))
    lines = [
        "* generated by channel/backplane.py, do not edit by hand",
        f"* odd-mode stripline backplane, {loss:.2f} dB at 5 GHz between 50 ohm ports",
        "* Each side is a 50 ohm line to node 0, so the pair has no coupling and its",
        "* even mode equals its odd mode.",
        ".subckt backplane a_p a_n b_p b_n",
    ]
    for side, node_in, node_out in (("p", "a_p", "b_p"), ("n", "a_n", "b_n")):
        lines.append(f"* side {side}")
        lines += side_lines(side, node_in, node_out)
    lines.append(".ends backplane")
    return "\n".join(lines) + "\n"


def fit_report():
    frequency = np.linspace(25e6, 10e9, 400)
    reference, fitted = physical(frequency), model(frequency)
    ratio = fitted / reference
    at = np.argmin(abs(frequency - REFERENCE))
    return dict(
        physical_loss_db=-20 * np.log10(abs(reference[at])),
        model_loss_db=-20 * np.log10(abs(fitted[at])),
        worst_magnitude_db=float(np.max(abs(20 * np.log10(abs(ratio))))),
        worst_phase_deg=float(np.max(abs(np.degrees(np.angle(ratio))))),
    )


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    output = pathlib.Path(argv[0]) if argv else OUTPUT
    for part in ROUTE:
        if is_trace(part):
            print(f"{part['name']}: {part['sections']} sections, T line {line_delay(part) * 1e12:.1f} ps")
    for name, value in fit_report().items():
        print(f"{name} = {value:.4g}")
    output.write_text(netlist())
    print(f"wrote {output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
