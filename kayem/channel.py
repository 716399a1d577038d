import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import nnls

ROOT = Path(__file__).resolve().parent.parent
PARAMS = ROOT / "channel" / "params.toml"
LADDER = ROOT / "build" / "channel" / "ladder.sp"

LINES = ("l", "v", "r")
LEFT, VICTIM, RIGHT = 0, 1, 2
FIT_POINTS = 200


# PARAMETERS

@dataclass(frozen=True)
class Trace:
    length: float                 # m
    sections: int
    resistance: float             # ohm/m at DC
    skin: float                   # ohm/(m sqrt(Hz))
    inductance: float             # H/m
    capacitance: float            # F/m to ground
    conductance: float            # S/m at DC
    loss_tangent: float
    mutual_inductance: tuple      # H/m to the left and right neighbour
    mutual_capacitance: tuple     # F/m to the left and right neighbour
    fit_low: float = 1e7          # Hz
    fit_high: float = 3e10        # Hz
    reference: float = 6.4e9      # Hz
    skin_branches: int = 5
    dielectric_branches: int = 5


def load(path=PARAMS):
    with open(path, "rb") as handle:
        table = tomllib.load(handle)
    trace, line, fit = table["trace"], table["line"], table["fit"]
    left, right = table["left"], table["right"]
    return Trace(
        length=float(trace["length"]),
        sections=int(trace["sections"]),
        resistance=float(line["resistance"]),
        skin=float(line["skin"]),
        inductance=float(line["inductance"]),
        capacitance=float(line["capacitance"]),
        conductance=float(line["conductance"]),
        loss_tangent=float(line["loss_tangent"]),
        mutual_inductance=(float(left["mutual_inductance"]), float(right["mutual_inductance"])),
        mutual_capacitance=(float(left["mutual_capacitance"]), float(right["mutual_capacitance"])),
        fit_low=float(fit["low"]),
        fit_high=float(fit["high"]),
        reference=float(fit["reference"]),
        skin_branches=int(fit["skin_branches"]),
        dielectric_branches=int(fit["dielectric_branches"]),
    )


# PER-UNIT-LENGTH MATRICES

def inductance_matrix(trace):
    left, right = trace.mutual_inductance
    own = trace.inductance
    return np.array([[own, left, 0.0], [left, own, right], [0.0, right, own]])


def capacitance_matrix(trace, ground):
    # In Maxwell form each diagonal term holds the ground capacitance plus every coupling capacitance
    left, right = trace.mutual_capacitance
    return np.array([
        [ground + left, -left, 0.0],
        [-left, ground + left + right, -right],
        [0.0, -right, ground + right],
    ])


# SKIN AND DIELECTRIC LAWS

def skin_impedance(freq, trace):
    # R rises as sqrt(f), and the internal inductance adds an equal reactance
    return trace.skin * np.sqrt(freq) * (1 + 1j)


def dielectric_conductance(freq, trace):
    return 2 * np.pi * freq * trace.capacitance * trace.loss_tangent


# LADDER BRANCH FIT

@dataclass(frozen=True)
class Branches:
    skin_tau: np.ndarray              # s
    skin_resistance: np.ndarray       # ohm/m, each in parallel with resistance * tau of inductance
    dielectric_tau: np.ndarray        # s
    dielectric_capacitance: np.ndarray  # F/m, each in series with tau / capacitance of resistance
    capacitance: float                # F/m to ground left beside the branches


def corner_taus(trace, count):
    # Corners run an octave past each end of the band so that the fit holds at the edges
    corners = np.geomspace(trace.fit_low / 2, trace.fit_high * 2, count)
    return 1 / (2 * np.pi * corners)


def fit_branches(trace):
    freq = np.geomspace(trace.fit_low, trace.fit_high, FIT_POINTS)
    omega = 2 * np.pi * freq

    # skin: sum of R || L sections against skin * sqrt(f), error relative to the whole R
    skin_tau = corner_taus(trace, trace.skin_branches)
    if trace.skin > 0:
        wt = np.outer(omega, skin_tau)
        basis = wt**2 / (1 + wt**2)
        target = trace.skin * np.sqrt(freq)
        weight = 1 / (trace.resistance + target)
        skin_resistance, _ = nnls(basis * weight[:, None], target * weight)
    else:
        skin_resistance = np.zeros_like(skin_tau)

    # dielectric: sum of series R-C sections against omega * C * tan(delta)
    dielectric_tau = corner_taus(trace, trace.dielectric_branches)
    if trace.loss_tangent > 0:
        wt = np.outer(omega, dielectric_tau)
        basis = omega[:, None] * wt / (1 + wt**2)
        target = omega * trace.capacitance * trace.loss_tangent
        dielectric_capacitance, _ = nnls(basis / target[:, None], np.ones_like(freq))
    else:
        dielectric_capacitance = np.zeros_like(dielectric_tau)

    # ground capacitance trimmed so that the total matches at the reference frequency
    wt = 2 * np.pi * trace.reference * dielectric_tau
    capacitance = trace.capacitance - np.sum(dielectric_capacitance / (1 + wt**2))
    return Branches(skin_tau, skin_resistance, dielectric_tau, dielectric_capacitance, capacitance)


def fitted_skin_impedance(freq, branches):
    jwt = 2j * np.pi * np.outer(freq, branches.skin_tau)
    return np.sum(branches.skin_resistance * jwt / (1 + jwt), axis=1)


def fitted_dielectric_admittance(freq, branches):
    jw = 2j * np.pi * np.asarray(freq)[:, None]
    jwt = jw * branches.dielectric_tau
    return np.sum(jw * branches.dielectric_capacitance / (1 + jwt), axis=1)


# RLGC

def rlgc(freq, trace, fitted=False):
    """Series impedance and shunt admittance per metre, each of shape (len(freq), 3, 3)."""
    freq = np.atleast_1d(np.asarray(freq, dtype=float))
    jw = 2j * np.pi * freq[:, None, None]
    unit = np.eye(3)

    if fitted:
        branches = fit_branches(trace)
        skin = fitted_skin_impedance(freq, branches)
        dielectric = fitted_dielectric_admittance(freq, branches)
        ground = branches.capacitance
    else:
        skin = skin_impedance(freq, trace)
        dielectric = dielectric_conductance(freq, trace)
        ground = trace.capacitance

    series = (trace.resistance + skin)[:, None, None] * unit + jw * inductance_matrix(trace)
    shunt = (trace.conductance + dielectric)[:, None, None] * unit + jw * capacitance_matrix(trace, ground)
    return series, shunt


# CHAIN MATRICES

def line_abcd(series, shunt, length):
    """[V(0), I(0)] = ABCD [V(l), I(l)] of a uniform coupled line, from the modes of ZY.

    A = cosh(sqrt(ZY) l), B = sinh(sqrt(ZY) l) / sqrt(ZY) Z, C = Y sinh(sqrt(ZY) l) / sqrt(ZY)
    and D = A^T, because Z and Y are symmetric.
    """
    squared, modes = np.linalg.eig(series @ shunt)
    inverse = np.linalg.inv(modes)
    gamma_length = np.sqrt(squared) * length
    function = lambda values: modes @ (values[..., :, None] * inverse)

    # sinh(x) / x, which tends to 1 at DC on a line without leakage
    small = np.abs(gamma_length) < 1e-9
    safe = np.where(small, 1.0, gamma_length)
    sinh_over = np.where(small, 1.0, np.sinh(safe) / safe) * length

    a = function(np.cosh(gamma_length))
    spread = function(sinh_over)
    return np.block([[a, spread @ series], [shunt @ spread, np.swapaxes(a, -1, -2)]])


def ladder_abcd(freq, trace):
    """The generated ladder as lumped pi sections, for checking the netlist."""
    series, shunt = rlgc(freq, trace, fitted=True)
    step = trace.length / trace.sections
    unit = np.broadcast_to(np.eye(3), series.shape)
    zero = np.zeros_like(series)
    half_shunt = np.block([[unit, zero], [shunt * step / 2, unit]])
    element = np.block([[unit, series * step], [zero, unit]])
    section = half_shunt @ element @ half_shunt
    return np.linalg.matrix_power(section, trace.sections)


def split(chain):
    count = chain.shape[-1] // 2
    return (chain[..., :count, :count], chain[..., :count, count:],
            chain[..., count:, :count], chain[..., count:, count:])


def reverse(chain):
    # A reciprocal network seen from its other end: [[D^T, B^T], [C^T, A^T]]
    a, b, c, d = split(chain)
    swap = lambda block: np.swapaxes(block, -1, -2)
    return np.block([[swap(d), swap(b)], [swap(c), swap(a)]])


def with_pads(chain, freq, pad_f):
    """Shunt pads at both ends; pad_f is one capacitance or a (driving end, receiving end) pair."""
    driving, receiving = pad_f if np.ndim(pad_f) else (pad_f, pad_f)
    count = chain.shape[-1] // 2
    unit = np.broadcast_to(np.eye(count), chain.shape[:-2] + (count, count))

    def shunt(capacitance):
        pad = 2j * np.pi * np.asarray(freq)[:, None, None] * capacitance * unit
        return np.block([[unit, np.zeros_like(pad)], [pad, unit]])

    return shunt(driving) @ chain @ shunt(receiving)


def terminated(chain, source_ohm, load_ohm):
    """Far- and near-end voltages per volt of source EMF, every line driven at the near end.

    Element [i, j] is the voltage on line i for a unit EMF behind line j.
    """
    a, b, c, d = split(chain)
    near_voltage = a + b / load_ohm
    near_current = c + d / load_ohm
    far = np.linalg.inv(near_voltage + source_ohm * near_current)
    return far, near_voltage @ far


# TERMINATED RESPONSE

def transfer(freq_hz, source_ohm, load_ohm, pad_f, params=None, direction="read", fitted=True,
             lumped=False):
    """Victim response at the receiving end per volt of EMF at the driving end.

    Read drives from the DRAM end and write from the controller end. Every line
    sees source_ohm and load_ohm, and pad_f sits at both ends of every line (or, as a
    pair, the driving end's and the receiving end's).
    With fitted=True the RLGC is the ladder's own branch fit, which the
    transistor decks carry, and otherwise the sqrt(f) and tan(delta) laws.
    With lumped=True the line is the ladder's own pi sections.
    """
    if direction not in ("read", "write"):
        raise ValueError(f"direction must be read or write, not {direction!r}")
    trace = load() if params is None else params
    freq = np.atleast_1d(np.asarray(freq_hz, dtype=float))

    if lumped:
        chain = ladder_abcd(freq, trace)
    else:
        series, shunt = rlgc(freq, trace, fitted)
        chain = line_abcd(series, shunt, trace.length)
    if direction == "write":
        chain = reverse(chain)
    far, near = terminated(with_pads(chain, freq, pad_f), source_ohm, load_ohm)

    return {
        "thru": far[:, VICTIM, VICTIM],
        "fext_l": far[:, VICTIM, LEFT],
        "fext_r": far[:, VICTIM, RIGHT],
        "next_l": near[:, VICTIM, LEFT],
        "next_r": near[:, VICTIM, RIGHT],
    }


# NGSPICE LADDER

def node(line, index, sections):
    if index == 0:
        return f"dram_{line}"
    if index == sections:
        return f"ctrl_{line}"
    return f"{line}{index}"


def ladder(trace):
    branches = fit_branches(trace)
    count = trace.sections
    step = trace.length / count
    left, right = trace.mutual_inductance
    couple_left, couple_right = trace.mutual_capacitance
    text = [
        "* Generated by kayem/channel.py from channel/params.toml. Do not edit.",
        "* Rebuild with python3 -m kayem.channel.",
        "* Board trace, so values carry no rfactor or cfactor.",
        ".subckt channel dram_l dram_v dram_r ctrl_l ctrl_v ctrl_r",
    ]

    for index in range(count + 1):
        weight = 0.5 if index in (0, count) else 1.0
        text.append(f"* node {index}")

        # shunt to ground with dielectric branches
        for line in LINES:
            here = node(line, index, count)
            text.append(f"C{line}{index} {here} 0 {branches.capacitance * step * weight:.6g}")
            if trace.conductance > 0:
                text.append(f"Rg{line}{index} {here} 0 {1 / (trace.conductance * step * weight):.6g}")
            for number, (tau, capacitance) in enumerate(
                    zip(branches.dielectric_tau, branches.dielectric_capacitance)):
                if capacitance <= 0:
                    continue
                inner = f"{line}{index}d{number}"
                value = capacitance * step * weight
                text.append(f"Rd{line}{index}_{number} {here} {inner} {tau / value:.6g}")
                text.append(f"Cd{line}{index}_{number} {inner} 0 {value:.6g}")

        # coupling capacitors
        if couple_left > 0:
            text.append(f"Clv{index} {node('l', index, count)} {node('v', index, count)} "
                        f"{couple_left * step * weight:.6g}")
        if couple_right > 0:
            text.append(f"Cvr{index} {node('v', index, count)} {node('r', index, count)} "
                        f"{couple_right * step * weight:.6g}")

        if index == count:
            break

        # series R, skin sections, L
        for line in LINES:
            start = node(line, index, count)
            inner = f"{line}{index}a"
            text.append(f"R{line}{index} {start} {inner} {trace.resistance * step:.6g}")
            for number, (tau, resistance) in enumerate(
                    zip(branches.skin_tau, branches.skin_resistance)):
                if resistance <= 0:
                    continue
                after = f"{line}{index}s{number}"
                value = resistance * step
                text.append(f"Rs{line}{index}_{number} {inner} {after} {value:.6g}")
                text.append(f"Ls{line}{index}_{number} {inner} {after} {value * tau:.6g}")
                inner = after
            text.append(f"L{line}{index} {inner} {node(line, index + 1, count)} "
                        f"{trace.inductance * step:.6g}")

        # Mutual inductance. The outer pair gets an explicit zero so that ngspice does not warn
        # about an incomplete set of couplings.
        text.append(f"Klv{index} Ll{index} Lv{index} {left / trace.inductance:.6g}")
        text.append(f"Kvr{index} Lv{index} Lr{index} {right / trace.inductance:.6g}")
        text.append(f"Klr{index} Ll{index} Lr{index} 0")

    text.append(".ends channel")
    return "\n".join(text) + "\n"


def element_count(netlist):
    return sum(1 for line in netlist.splitlines() if line[:1].upper() in "RLCK" and line.strip())


def write_ladder(path=LADDER, trace=None):
    trace = load() if trace is None else trace
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(ladder(trace))
    return path


if __name__ == "__main__":
    written = write_ladder(sys.argv[1] if len(sys.argv) > 1 else LADDER)
    print(f"wrote {written}")
