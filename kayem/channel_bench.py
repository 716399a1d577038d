import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from kayem import channel, spice

PORT_OHM = 50.0
NYQUIST_HZ = 6.4e9
STEP_HZ = 25e6              # 40 ns period, far past the pulse tail
TOP_HZ = 50e9
BIT_S = 78.125e-12
EDGE_S = 20e-12
START_S = 50e-12
TIME_STEP_S = 0.5e-12
STOP_S = 2.5e-9
RESOLUTION_S = 0.1e-12

AC_VECTORS = ("v(thru)", "v(fext_l)", "v(fext_r)", "v(next_l)", "v(next_r)")
PULSE_VECTORS = ("v(ctrl_v)",)
LOG_PROBLEM = re.compile(r"\berror\b|timestep too small|aborted|singular matrix", re.IGNORECASE)


class BenchError(RuntimeError):
    pass


# DECKS

def terminations(tag, driven, far_victim, near_victim):
    near = {line: f"{tag}_d{line}" for line in channel.LINES}
    far = {line: f"{tag}_c{line}" for line in channel.LINES}
    far["v"] = far_victim
    if near_victim:
        near["v"] = near_victim

    text = []
    for line in channel.LINES:
        if line == driven:
            text.append(f"V{tag} {tag}_source 0 dc 0 ac 1")
            text.append(f"R{tag}s{line} {tag}_source {near[line]} {PORT_OHM:g}")
        else:
            text.append(f"R{tag}n{line} {near[line]} 0 {PORT_OHM:g}")
        text.append(f"R{tag}f{line} {far[line]} 0 {PORT_OHM:g}")
    ports = " ".join([near[line] for line in channel.LINES] + [far[line] for line in channel.LINES])
    text.append(f"X{tag} {ports} channel")
    return text


def ac_deck(ladder_path, data_path):
    points = int(round(TOP_HZ / STEP_HZ)) + 1
    text = ["channel ac testbench", f".include {ladder_path}", ""]

    text.append("* VICTIM DRIVEN")
    text += terminations("victim", "v", "thru", None)
    text.append("")
    text.append("* LEFT NEIGHBOUR DRIVEN")
    text += terminations("left", "l", "fext_l", "next_l")
    text.append("")
    text.append("* RIGHT NEIGHBOUR DRIVEN")
    text += terminations("right", "r", "fext_r", "next_r")

    text += [
        "",
        ".control",
        "set num_threads=1",
        "set wr_vecnames",
        "set wr_singlescale",
        f"ac lin {points} 0 {TOP_HZ:g}",
        f"wrdata {data_path} {' '.join(AC_VECTORS)}",
        ".endc",
        ".end",
    ]
    return "\n".join(text) + "\n"


def pulse_deck(ladder_path, data_path):
    flat = BIT_S - EDGE_S
    text = [
        "channel pulse testbench",
        f".include {ladder_path}",
        "",
        "* ONE BIT FROM 50 OHM",
        f"Vpulse source 0 pulse(0 1 {START_S:g} {EDGE_S:g} {EDGE_S:g} {flat:g} 1u)",
        f"Rsource source dram_v {PORT_OHM:g}",
        f"Rdram_l dram_l 0 {PORT_OHM:g}",
        f"Rdram_r dram_r 0 {PORT_OHM:g}",
        "Xchannel dram_l dram_v dram_r ctrl_l ctrl_v ctrl_r channel",
        f"Rctrl_l ctrl_l 0 {PORT_OHM:g}",
        f"Rctrl_v ctrl_v 0 {PORT_OHM:g}",
        f"Rctrl_r ctrl_r 0 {PORT_OHM:g}",
        "",
        ".control",
        "set num_threads=1",
        "set wr_vecnames",
        "set wr_singlescale",
        f"tran {TIME_STEP_S:g} {STOP_S:g} 0 {TIME_STEP_S:g}",
        f"linearize {' '.join(PULSE_VECTORS)}",
        f"wrdata {data_path} {' '.join(PULSE_VECTORS)}",
        ".endc",
        ".end",
    ]
    return "\n".join(text) + "\n"


# NGSPICE

def run_ngspice(deck_path, log_path, data_path):
    # Stale output must never be read as a result
    for stale in (log_path, data_path):
        Path(stale).unlink(missing_ok=True)
    try:
        result = subprocess.run(
            ["ngspice", "-b", "-o", str(log_path), str(deck_path)],
            cwd=Path(deck_path).parent, capture_output=True, text=True, timeout=1800)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise BenchError(f"ngspice did not run on {deck_path}: {error}") from error

    log = Path(log_path).read_text(errors="replace") if Path(log_path).is_file() else ""
    if result.returncode != 0:
        raise BenchError(f"ngspice exited {result.returncode} on {deck_path}")
    for line in (log + result.stdout + result.stderr).splitlines():
        if LOG_PROBLEM.search(line):
            raise BenchError(f"ngspice reported on {deck_path}: {line.strip()}")


def read_table(path, vectors, complex_values):
    """Read a wrdata file written with wr_vecnames and wr_singlescale."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    rows = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if len(rows) < 3:
        raise BenchError(f"{path} holds too few rows")

    columns = [name for name in vectors for _ in range(2 if complex_values else 1)]
    if rows[0][1:] != columns:
        raise BenchError(f"{path} has header {' '.join(rows[0])}")
    try:
        data = np.array([[float(value) for value in row] for row in rows[1:]])
    except ValueError as error:
        raise BenchError(f"{path} holds a value that is not a number") from error
    if data.ndim != 2 or data.shape[1] != len(columns) + 1:
        raise BenchError(f"{path} has rows of the wrong length")
    if not np.all(np.isfinite(data)):
        raise BenchError(f"{path} holds a value that is not finite")

    scale = data[:, 0]
    if complex_values:
        values = {name: data[:, 1 + 2 * i] + 1j * data[:, 2 + 2 * i] for i, name in enumerate(vectors)}
    else:
        values = {name: data[:, 1 + i] for i, name in enumerate(vectors)}
    return scale, values


def check_grid(scale, step, count, what):
    expected = np.arange(count) * step
    if len(scale) != count or not np.allclose(scale, expected, rtol=1e-6, atol=step * 1e-6):
        raise BenchError(f"{what} grid is not {count} points of {step:g}")


# MEASUREMENTS

def s21(far_voltage, source_ohm=PORT_OHM, load_ohm=PORT_OHM, emf=1.0):
    # Far-end voltage per volt of EMF, as a power-wave ratio between real ports
    return 2 * np.asarray(far_voltage) / emf * np.sqrt(source_ohm / load_ohm)


def decibels(value):
    with np.errstate(divide="ignore"):
        return 20 * np.log10(np.abs(value))


def value_at(freq, values, target):
    index = int(np.argmin(np.abs(freq - target)))
    if not np.isclose(freq[index], target, rtol=1e-6):
        raise BenchError(f"{target:g} Hz is not on the frequency grid")
    return values[index]


def weaker(first_db, second_db):
    return min(first_db, second_db)


def stronger(first_db, second_db):
    return max(first_db, second_db)


def phase_delay(freq, response, at_hz):
    phase = np.unwrap(np.angle(response))
    return -np.interp(at_hz, freq, phase) / (2 * np.pi * at_hz)


def trapezoid_spectrum(freq, bit=BIT_S, edge=EDGE_S, start=START_S):
    # A bit of width bit at half height, edges of edge, rising from start
    centre = start + (bit + edge) / 2
    return bit * np.sinc(freq * bit) * np.sinc(freq * edge) * np.exp(-2j * np.pi * freq * centre)


def pulse_response(freq, response, times, bit=BIT_S, edge=EDGE_S, start=START_S):
    """Response to one unit trapezoid bit, from a transfer function sampled from 0 Hz on a uniform grid."""
    freq = np.asarray(freq, dtype=float)
    step = freq[1] - freq[0]
    if freq[0] != 0 or not np.allclose(np.diff(freq), step, rtol=1e-6):
        raise ValueError("the frequency grid must start at 0 Hz and be uniform")

    count = 2 ** int(np.ceil(np.log2(max(2 * len(freq), 1 / (step * RESOLUTION_S)))))
    spectrum = np.zeros(count // 2 + 1, dtype=complex)
    spectrum[:len(freq)] = np.asarray(response) * trapezoid_spectrum(freq, bit, edge, start)
    signal = np.fft.irfft(spectrum, n=count) * count * step
    grid = np.arange(count) / (count * step)
    return np.interp(times, grid, signal)


def measure_ac(freq, ac):
    check_grid(freq, STEP_HZ, int(round(TOP_HZ / STEP_HZ)) + 1, "ac")
    thru = s21(ac["v(thru)"])
    fext = [decibels(value_at(freq, s21(ac[name]), NYQUIST_HZ)) for name in ("v(fext_l)", "v(fext_r)")]
    near = [decibels(value_at(freq, s21(ac[name]), NYQUIST_HZ)) for name in ("v(next_l)", "v(next_r)")]
    return {
        "loss_db": -decibels(value_at(freq, thru, NYQUIST_HZ)),
        "fext_db": weaker(*fext),
        "next_db": stronger(*near),
        "delay_ps": phase_delay(freq, thru, NYQUIST_HZ) * 1e12,
    }


def measure_pulse(freq, ac, times, pulse):
    check_grid(times, TIME_STEP_S, int(round(STOP_S / TIME_STEP_S)) + 1, "pulse")
    simulated = pulse["v(ctrl_v)"]
    expected = pulse_response(freq, ac["v(thru)"], times)
    peak = np.max(np.abs(simulated))
    if peak <= 0:
        raise BenchError("the pulse response is empty")
    return {"pulse_error_pct": 100 * np.max(np.abs(simulated - expected)) / peak}


def run_ac(work, ladder_path):
    deck = work / "ac.sp"
    data = work / "ac.dat"
    deck.write_text(ac_deck(ladder_path, data))
    run_ngspice(deck, work / "ac.log", data)
    return read_table(data, AC_VECTORS, complex_values=True)


def run_pulse(work, ladder_path):
    deck = work / "pulse.sp"
    data = work / "pulse.dat"
    deck.write_text(pulse_deck(ladder_path, data))
    run_ngspice(deck, work / "pulse.log", data)
    return read_table(data, PULSE_VECTORS, complex_values=False)


# PLOT

def plot(freq, ac, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    band = freq <= 20e9
    figure, axes = plt.subplots(figsize=(7, 4.5), dpi=100)
    curves = (("v(thru)", "insertion (S21)"), ("v(fext_l)", "FEXT, left"), ("v(fext_r)", "FEXT, right"))
    for name, label in curves:
        axes.plot(freq[band] / 1e9, decibels(s21(ac[name][band])), label=label)
    axes.axvline(NYQUIST_HZ / 1e9, color="grey", linestyle=":", linewidth=1)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("dB")
    axes.set_xlim(0, 20)
    axes.set_ylim(-60, 2)
    axes.grid(True, alpha=0.3)
    axes.legend(loc="lower left")
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


# MAIN

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kayem.channel_bench")
    parser.add_argument("--plot", action="store_true", help="also write doc/channel.png")
    arguments = parser.parse_args(argv)

    work = Path(os.environ.get("SIGNOFF_DIR") or channel.ROOT / "build" / "channel").resolve()
    work.mkdir(parents=True, exist_ok=True)

    try:
        ladder_path = channel.write_ladder(work / "ladder.sp")
        freq, ac = run_ac(work, ladder_path)
        times, pulse = run_pulse(work, ladder_path)
        figures = measure_ac(freq, ac)
        figures.update(measure_pulse(freq, ac, times, pulse))
        for name, value in figures.items():
            if not np.isfinite(value):
                raise BenchError(f"{name} is not finite")
    except BenchError as error:
        print(f"channel bench failed: {error}", file=sys.stderr)
        return 1

    if arguments.plot:
        plot(freq, ac, channel.ROOT / "doc" / "channel.png")

    figures["cpu_s"] = spice.cpu_seconds()
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
