import dataclasses
from pathlib import Path

import numpy as np
import pytest

from kayem import channel, channel_bench as bench

CASES = Path(__file__).resolve().parent / "cases"
GRID = np.arange(801) * 25e6


def bare_trace(**values):
    plain = dict(
        length=0.03, sections=40, resistance=0.0, skin=0.0, inductance=3e-7, capacitance=1.2e-10,
        conductance=0.0, loss_tangent=0.0, mutual_inductance=(0.0, 0.0), mutual_capacitance=(0.0, 0.0),
    )
    plain.update(values)
    return channel.Trace(**plain)


def resistive_network(left_ohm, right_ohm, driven):
    # Nodal solution of the resistive cases, every port on 50 ohm
    names = ["dram_l", "dram_v", "dram_r", "ctrl_l", "ctrl_v", "ctrl_r"]
    index = {name: number for number, name in enumerate(names)}
    conductance = np.eye(6) / 50
    for first, second, ohm in (("dram_v", "ctrl_v", 25), ("dram_l", "ctrl_v", left_ohm),
                               ("dram_r", "ctrl_v", right_ohm)):
        a, b = index[first], index[second]
        conductance[[a, b], [a, b]] += 1 / ohm
        conductance[a, b] -= 1 / ohm
        conductance[b, a] -= 1 / ohm
    current = np.zeros(6)
    current[index[driven]] = 1 / 50
    voltage = np.linalg.solve(conductance, current)
    return voltage[index["ctrl_v"]], voltage[index["dram_v"]]


def run_case(tmp_path, name):
    return bench.run_ac(tmp_path, CASES / name)


# LINE AND S21

def test_lossless_matched_line_is_pure_delay():
    trace = bare_trace()
    z0 = np.sqrt(trace.inductance / trace.capacitance)
    response = channel.transfer(GRID, z0, z0, 0.0, trace)
    gain = bench.s21(response["thru"], z0, z0)

    assert np.allclose(np.abs(gain), 1.0, atol=1e-6)
    expected = trace.length * np.sqrt(trace.inductance * trace.capacitance)
    for at in (1e9, 6.4e9, 15e9):
        assert bench.phase_delay(GRID, gain, at) == pytest.approx(expected, rel=0.01)
    assert np.allclose(response["fext_l"], 0) and np.allclose(response["fext_r"], 0)


def test_lumped_ladder_keeps_the_delay():
    trace = bare_trace()
    z0 = np.sqrt(trace.inductance / trace.capacitance)
    response = channel.transfer(GRID, z0, z0, 0.0, trace, lumped=True)
    expected = trace.length * np.sqrt(trace.inductance * trace.capacitance)
    assert bench.phase_delay(GRID, response["thru"], 3.2e9) == pytest.approx(expected, rel=0.01)


def test_series_resistor_gives_textbook_s21(tmp_path):
    textbook = 2 * 50 / (2 * 50 + 25)

    trace = bare_trace(resistance=25 / 0.03, inductance=0.0, capacitance=0.0)
    response = channel.transfer(GRID[1:], 50, 50, 0.0, trace)
    assert np.allclose(bench.s21(response["thru"]), textbook, rtol=1e-9)

    freq, ac = run_case(tmp_path, "channel_series_resistor.sp")
    assert np.allclose(bench.s21(ac["v(thru)"]), textbook, rtol=1e-6)
    figures = bench.measure_ac(freq, ac)
    assert figures["loss_db"] == pytest.approx(-20 * np.log10(textbook), abs=1e-4)


def test_s21_between_unequal_ports():
    # 100 ohm source into 25 ohm load through nothing: V2 = E / 5
    assert bench.s21(0.2, source_ohm=100, load_ohm=25) == pytest.approx(0.8)


# CROSSTALK

@pytest.mark.parametrize("first, second", [(-26.0, -31.5), (-31.5, -26.0)])
def test_weaker_and_stronger_ignore_order(first, second):
    assert bench.weaker(first, second) == -31.5
    assert bench.stronger(first, second) == -26.0


@pytest.mark.parametrize("case, left_ohm, right_ohm", [
    ("channel_resistive_left_strong.sp", 1000, 3000),
    ("channel_resistive_right_strong.sp", 3000, 1000),
])
def test_fext_takes_the_weaker_neighbour(tmp_path, case, left_ohm, right_ohm):
    freq, ac = run_case(tmp_path, case)
    figures = bench.measure_ac(freq, ac)

    far = {side: resistive_network(left_ohm, right_ohm, f"dram_{side}")[0] for side in "lr"}
    weaker = 20 * np.log10(2 * min(abs(far["l"]), abs(far["r"])))
    stronger = 20 * np.log10(2 * max(abs(far["l"]), abs(far["r"])))
    assert figures["fext_db"] == pytest.approx(weaker, abs=1e-3)
    assert figures["fext_db"] < stronger - 5

    thru, _ = resistive_network(left_ohm, right_ohm, "dram_v")
    assert figures["loss_db"] == pytest.approx(-20 * np.log10(2 * thru), abs=1e-4)


# PULSE FROM S21

def first_order_pulse(times, tau, bit, edge, start):
    def ramp(t):
        t = np.maximum(t, 0)
        return t - tau * (1 - np.exp(-t / tau))
    rise = lambda t: (ramp(t) - ramp(t - edge)) / edge
    return rise(times - start) - rise(times - start - bit)


def test_pulse_of_first_order_low_pass():
    tau = 25e-12
    freq = np.arange(8001) * 25e6
    low_pass = 1 / (1 + 2j * np.pi * freq * tau)
    times = np.arange(0, 1e-9, 0.5e-12)
    known = first_order_pulse(times, tau, bench.BIT_S, bench.EDGE_S, bench.START_S)

    pulse = bench.pulse_response(freq, low_pass, times)
    assert np.max(np.abs(pulse - known)) < 0.002 * np.max(known)

    # a swapped sign of the phase or a reversed time axis must not pass
    swapped = bench.pulse_response(freq, np.conj(low_pass), times)
    assert np.max(np.abs(swapped - known)) > 0.1 * np.max(known)
    reversed_known = first_order_pulse(times[::-1], tau, bench.BIT_S, bench.EDGE_S, bench.START_S)
    assert np.max(np.abs(pulse - reversed_known)) > 0.1 * np.max(known)


def test_pulse_rejects_a_grid_without_dc():
    with pytest.raises(ValueError):
        bench.pulse_response(GRID[1:], np.ones(len(GRID) - 1), np.zeros(3))


# NGSPICE OUTPUT

@pytest.mark.parametrize("name, vectors, complex_values", [
    ("channel_absent.dat", bench.AC_VECTORS, True),
    ("channel_garbled_ac.dat", bench.AC_VECTORS, True),
    ("channel_short_header_ac.dat", bench.AC_VECTORS, True),
    ("channel_nan_pulse.dat", bench.PULSE_VECTORS, False),
    ("channel_ragged_pulse.dat", bench.PULSE_VECTORS, False),
])
def test_reader_raises_on_bad_output(name, vectors, complex_values):
    with pytest.raises(bench.BenchError):
        bench.read_table(CASES / name, vectors, complex_values)


def test_ngspice_failure_raises(tmp_path):
    with pytest.raises(bench.BenchError):
        run_case(tmp_path, "channel_broken.sp")


def test_bench_prints_no_figure_on_failure(tmp_path, monkeypatch, capsys):
    broken = (CASES / "channel_broken.sp").read_text()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(channel, "ladder", lambda trace: broken)
    assert bench.main([]) != 0
    assert "=" not in capsys.readouterr().out


def test_frequency_grid_is_checked():
    with pytest.raises(bench.BenchError):
        bench.check_grid(GRID * 1.01, 25e6, len(GRID), "ac")


# LADDER

def test_ladder_netlist_matches_its_own_sections(tmp_path):
    trace = dataclasses.replace(channel.load(), sections=6)
    ladder_path = channel.write_ladder(tmp_path / "ladder.sp", trace)
    freq, ac = bench.run_ac(tmp_path, ladder_path)

    expected = channel.transfer(freq, 50, 50, 0.0, trace, lumped=True)
    scale = np.max(np.abs(expected["thru"]))
    for key in ("thru", "fext_l", "fext_r", "next_l", "next_r"):
        assert np.max(np.abs(ac[f"v({key})"] - expected[key])) < 1e-4 * scale


def test_ladder_header_and_budget():
    trace = channel.load()
    text = channel.ladder(trace)
    assert text.startswith("* Generated by kayem/channel.py from channel/params.toml. Do not edit.")
    assert ".subckt channel dram_l dram_v dram_r ctrl_l ctrl_v ctrl_r" in text

    victim = trace.capacitance + sum(trace.mutual_capacitance)
    section_delay = trace.length / trace.sections * np.sqrt(trace.inductance * victim)
    assert trace.sections <= 60
    assert section_delay < 5e-12


def test_branch_fit_follows_the_laws():
    trace = channel.load()
    branches = channel.fit_branches(trace)
    freq = np.geomspace(1e8, 2e10, 300)

    resistance = trace.resistance + channel.fitted_skin_impedance(freq, branches).real
    law = trace.resistance + channel.skin_impedance(freq, trace).real
    assert np.max(np.abs(resistance / law - 1)) < 0.05

    conductance = channel.fitted_dielectric_admittance(freq, branches).real
    assert np.max(np.abs(conductance / channel.dielectric_conductance(freq, trace) - 1)) < 0.07

    capacitance = branches.capacitance + np.sum(
        branches.dielectric_capacitance / (1 + (2 * np.pi * trace.reference * branches.dielectric_tau) ** 2))
    assert capacitance == pytest.approx(trace.capacitance, rel=1e-9)


def test_shipped_trace_meets_its_rows_analytically():
    response = channel.transfer(np.array([6.4e9]), 50, 50, 0.0)
    loss = -bench.decibels(bench.s21(response["thru"]))[0]
    fext = bench.weaker(*(bench.decibels(bench.s21(response[key]))[0] for key in ("fext_l", "fext_r")))
    assert 5.0 < loss < 5.5
    assert -30 < fext < -22


# DIRECTION

def test_write_direction_of_a_uniform_trace_equals_read():
    read = channel.transfer(GRID[1::20], 50, 50, 200e-15)
    write = channel.transfer(GRID[1::20], 50, 50, 200e-15, direction="write")
    for key in read:
        assert np.allclose(read[key], write[key], atol=1e-12)
    with pytest.raises(ValueError):
        channel.transfer(GRID[1:3], 50, 50, 0.0, direction="sideways")


def test_reverse_of_a_cascade():
    freq = GRID[1::40]
    first = channel.line_abcd(*channel.rlgc(freq, channel.load()), 0.01)
    second = channel.line_abcd(*channel.rlgc(freq, bare_trace(resistance=300.0)), 0.02)
    assert np.allclose(channel.reverse(first @ second),
                       channel.reverse(second) @ channel.reverse(first), atol=1e-9)
    assert not np.allclose(channel.reverse(first @ second), first @ second, atol=1e-3)


def test_pads_at_each_end_can_differ():
    from kayem import channel
    trace = channel.load()
    freq = np.array([1e9, 6.4e9])
    same = channel.transfer(freq, 50.0, 50.0, 200e-15, params=trace)["thru"]
    pair = channel.transfer(freq, 50.0, 50.0, (200e-15, 200e-15), params=trace)["thru"]
    heavier = channel.transfer(freq, 50.0, 50.0, (200e-15, 400e-15), params=trace)["thru"]
    assert np.allclose(same, pair)
    # more capacitance at the receiving end loses more at 6.4 GHz, and the order matters
    assert abs(heavier[1]) < abs(same[1])
    swapped = channel.transfer(freq, 50.0, 25.0, (400e-15, 200e-15), params=trace)["thru"]
    assert not np.allclose(swapped, channel.transfer(freq, 50.0, 25.0, (200e-15, 400e-15), params=trace)["thru"])
