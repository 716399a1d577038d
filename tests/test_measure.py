from pathlib import Path

import numpy as np
import pytest

from kayem import measure

CASES = Path(__file__).parent / "cases"
UI = measure.UI


def trapezoid(bits, edge, dt=0.1e-12, low=0.0, high=1.0):
    """NRZ with linear 0 to 100 % edges centred on each boundary, bit n on [n*UI, (n+1)*UI)."""
    times, values = [0.0], [low if bits[0] == 0 else high]
    for n in range(1, len(bits)):
        if bits[n] != bits[n - 1]:
            times += [n * UI - edge / 2, n * UI + edge / 2]
            values += [values[-1], low if bits[n] == 0 else high]
    times.append(len(bits) * UI)
    values.append(values[-1])
    t = np.arange(0.0, len(bits) * UI, dt)
    return t, np.interp(t, times, values)


def first_order(bits, tau, dt=0.1e-12):
    """Exact response of a first-order low-pass to 0/1 NRZ, starting at rest."""
    t = np.arange(0.0, len(bits) * UI, dt)
    v = np.empty_like(t)
    level = 0.0
    for n, bit in enumerate(bits):
        inside = (t >= n * UI) & (t < (n + 1) * UI)
        v[inside] = bit + (level - bit) * np.exp(-(t[inside] - n * UI) / tau)
        level = bit + (level - bit) * np.exp(-UI / tau)
    return t, v


# PRBS7

def test_prbs7_period_and_balance():
    bits = measure.prbs7(3 * 127)
    assert bits[:127].sum() == 64
    assert np.array_equal(bits[:127], bits[127:254])
    assert all(not np.array_equal(bits[:127], np.roll(bits[:127], shift)) for shift in range(1, 127))


def test_prbs7_first_bits_follow_the_recurrence_from_the_seed():
    history = [1] * 7
    for _ in range(20):
        history.append(history[-6] ^ history[-7])
    assert list(measure.prbs7(20)) == history[7:]


def test_prbs7_check_counts_three_breaks_per_flipped_bit():
    bits = measure.prbs7(300)
    assert measure.prbs7_check(bits) == 0
    bits[100] ^= 1
    assert measure.prbs7_check(bits) == 3


def test_every_fourth_bit_obeys_the_recurrence():
    bits = measure.prbs7(4 * 508)
    for phase in range(4):
        assert measure.prbs7_check(bits[phase::4]) == 0


@pytest.mark.parametrize("bad", [[], [0, 1, 2, 1, 0, 1, 0, 1], [0, 1, np.nan, 1, 0, 1, 0, 1], [[0, 1]] * 8])
def test_prbs7_check_refuses_garbled_input(bad):
    with pytest.raises(ValueError):
        measure.prbs7_check(bad)


# COMPARE

def test_compare_finds_one_error_at_the_known_lag():
    period = measure.prbs7(127)
    received = np.roll(np.tile(period, 3), 5)[:300]
    received[77] ^= 1
    errors, bits, lag = measure.compare(received, period)
    assert (errors, bits, lag) == (1, 300, 122)


def test_compare_without_errors_at_lag_zero():
    period = measure.prbs7(127)
    assert measure.compare(np.tile(period, 2), period) == (0, 254, 0)


@pytest.mark.parametrize("received", [[], [0, 1, 2], [0.5, 1, 0], [0, np.nan, 1], "0101"])
def test_compare_refuses_garbled_input(received):
    with pytest.raises(ValueError):
        measure.compare(received, measure.prbs7(127))


def test_compare_refuses_an_empty_pattern():
    with pytest.raises(ValueError):
        measure.compare([0, 1, 1], [])


# EYE

def test_trapezoid_eye_height_and_width():
    bits = measure.prbs7(254)
    t, v = trapezoid(bits, edge=20e-12)
    found = measure.eye(t, v, UI, 0.0, bits, threshold=0.25)
    assert found.height == pytest.approx(1.0, abs=1e-6)
    assert found.width_ui == pytest.approx((UI - 10e-12) / UI, abs=1 / 256)


def test_trapezoid_eye_scales_with_swing():
    bits = measure.prbs7(254)
    t, v = trapezoid(bits, edge=20e-12, low=-0.2, high=0.2)
    found = measure.eye(t, v, UI, 0.0, bits, threshold=-0.1)
    assert found.height == pytest.approx(0.4, abs=1e-6)
    assert found.width_ui == pytest.approx((UI - 10e-12) / UI, abs=1 / 256)


def test_first_order_eye_matches_the_analytic_answer():
    # The opening runs from tau*ln2 after the bit start to tau*ln(2(1 - exp(-UI/tau))) after its end.
    tau = UI / 2
    bits = measure.prbs7(254)
    t, v = first_order(bits, tau)
    found = measure.eye(t, v, UI, 0.0, bits, threshold=0.5)
    assert found.height == pytest.approx(1 - 2 * np.exp(-2), abs=0.005)
    assert found.width_ui == pytest.approx(1 + 0.5 * np.log(1 - np.exp(-2)), abs=1 / 128)
    assert found.phase == pytest.approx(UI, abs=UI / 64)


def test_inverted_waveform_gives_a_closed_eye():
    bits = measure.prbs7(254)
    t, v = first_order(bits, UI / 2)
    found = measure.eye(t, 1 - v, UI, 0.0, bits, threshold=0.5)
    assert found.height < -0.5 and found.width_ui == 0


def test_eye_straddling_the_bit_boundary_is_measured_whole():
    bits = measure.prbs7(254)
    t, v = trapezoid(bits, edge=20e-12)
    found = measure.eye(t, v, UI, -0.45 * UI, bits, threshold=0.25)
    assert found.width_ui == pytest.approx((UI - 10e-12) / UI, abs=1 / 256)


def test_find_bit_start_centres_the_opening():
    tau = UI / 2
    bits = measure.prbs7(254)
    t, v = first_order(bits, tau)
    opening_start = tau * np.log(2)
    opening_end = UI + tau * np.log(2 * (1 - np.exp(-2)))
    expected = (opening_start + opening_end) / 2 - UI / 2
    for guess in (-0.4 * UI, 0.3 * UI):
        start = measure.find_bit_start(t, v, UI, bits, guess, threshold=0.5)
        assert start == pytest.approx(expected, abs=UI / 128)


def test_sampling_margin_picks_the_worse_sampler_in_either_order():
    bits = measure.prbs7(254)
    t, v = trapezoid(bits, edge=20e-12)
    # open from 5 ps to UI - 5 ps at a threshold of a quarter swing
    early, late = 20e-12 + 40 * UI, UI - 18.125e-12 + 81 * UI
    for times in ([early, late], [late, early]):
        margin = measure.sampling_margin(t, v, UI, 0.0, bits, times, threshold=0.25)
        assert margin == pytest.approx(13.125, abs=0.2)
    assert measure.sampling_margin(t, v, UI, 0.0, bits, [early], 0.25) == pytest.approx(15.0, abs=0.2)


def test_sampling_margin_is_negative_outside_the_eye():
    bits = measure.prbs7(254)
    t, v = trapezoid(bits, edge=20e-12)
    margin = measure.sampling_margin(t, v, UI, 0.0, bits, [2e-12 + 10 * UI], threshold=0.25)
    assert margin == pytest.approx(-3.0, abs=0.2)


def test_sampling_margin_of_a_closed_eye():
    bits = measure.prbs7(254)
    t, v = trapezoid(bits, edge=20e-12)
    assert measure.sampling_margin(t, v, UI, 0.0, bits, [UI / 2], threshold=1.5) == pytest.approx(-UI / 2 * 1e12)


@pytest.mark.parametrize("case", ["empty", "nan", "lengths", "one_level", "outside", "backwards"])
def test_eye_refuses_garbled_input(case):
    bits = measure.prbs7(254)
    t, v = trapezoid(bits, edge=20e-12)
    if case == "empty":
        t, v = np.array([]), np.array([])
    elif case == "nan":
        v = v.copy()
        v[500] = np.nan
    elif case == "lengths":
        v = v[:-1]
    elif case == "one_level":
        bits = np.ones(254, dtype=int)
    elif case == "outside":
        t = t + 1e-6
    elif case == "backwards":
        t = t[::-1]
    with pytest.raises(ValueError):
        measure.eye(t, v, UI, 0.0, bits)


def test_sampling_margin_refuses_no_instants():
    bits = measure.prbs7(254)
    t, v = trapezoid(bits, edge=20e-12)
    with pytest.raises(ValueError):
        measure.sampling_margin(t, v, UI, 0.0, bits, [], 0.25)


def test_sampling_offsets_are_signed_from_the_eye_centre():
    bits = measure.prbs7(254)
    t, v = trapezoid(bits, edge=20e-12)
    # open from 5 ps to UI - 5 ps at a quarter swing, so the centre sits mid-bit
    centre = UI / 2
    late = centre + 6e-12 + UI * np.arange(30, 60, 4)
    early = centre - 3e-12 + UI * np.arange(90, 120, 4)
    offsets = measure.sampling_offsets(t, v, UI, 0.0, bits, [late, early], threshold=0.25)
    assert offsets == pytest.approx([6.0, -3.0], abs=0.1)
    assert measure.sampling_offsets(t, v, UI, 0.0, bits, [early, late], 0.25) == pytest.approx([-3.0, 6.0], abs=0.1)


def test_sampling_offsets_take_the_mean_over_the_instants():
    bits = measure.prbs7(254)
    t, v = trapezoid(bits, edge=20e-12)
    instants = UI / 2 + np.array([2e-12 + 40 * UI, 6e-12 + 41 * UI, -2e-12 + 42 * UI])
    assert measure.sampling_offsets(t, v, UI, 0.0, bits, [instants], 0.25) == pytest.approx([2.0], abs=0.1)


def test_sampling_offsets_follow_a_later_eye():
    bits = measure.prbs7(254)
    t, v = trapezoid(bits, edge=20e-12)
    instants = UI / 2 + UI * np.arange(40, 80, 4)
    later = measure.sampling_offsets(t + 5e-12, v, UI, 0.0, bits, [instants], 0.25)
    assert later == pytest.approx([-5.0], abs=0.1)


def test_sampling_split_of_four_samplers_in_either_order():
    offsets = [3.0, -1.0, 2.0, 0.0]
    for order in (offsets, offsets[::-1]):
        common, spread = measure.sampling_split(order)
        assert common == pytest.approx(1.0)
        assert spread == pytest.approx(4.0)
    assert measure.sampling_split([-5.0, -4.0, -6.0, -5.0]) == pytest.approx((-5.0, 2.0))


@pytest.mark.parametrize("case", ["no_sampler", "empty", "nan", "closed"])
def test_sampling_offsets_refuse_garbled_input(case):
    bits = measure.prbs7(254)
    t, v = trapezoid(bits, edge=20e-12)
    samplers, threshold = [[UI / 2 + 40 * UI]], 0.25
    if case == "no_sampler":
        samplers = []
    elif case == "empty":
        samplers = [[UI / 2 + 40 * UI], []]
    elif case == "nan":
        samplers = [[np.nan]]
    elif case == "closed":
        threshold = 1.5
    with pytest.raises(ValueError):
        measure.sampling_offsets(t, v, UI, 0.0, bits, samplers, threshold)


@pytest.mark.parametrize("offsets", [[1.0, 2.0, 3.0], [1.0, 2.0, np.nan, 0.0], [1.0, 2.0, 3.0, 4.0, 5.0]])
def test_sampling_split_refuses_other_than_four_numbers(offsets):
    with pytest.raises(ValueError):
        measure.sampling_split(offsets)


# ENERGY

def test_energy_of_a_constant_current_over_three_periods():
    t = np.linspace(0.0, 40e-9, 4001)
    current = np.full_like(t, 10e-3)
    supply = np.full_like(t, 0.7)
    t0 = 5e-9
    t1 = t0 + 3 * 127 * UI
    assert measure.energy_per_bit(t, current, supply, t0, t1, 381) == pytest.approx(0.546875, rel=1e-9)
    assert measure.energy_per_bit(t, current, 0.7, t0, t1, 381) == pytest.approx(0.546875, rel=1e-9)


def test_energy_follows_the_current_in_time():
    t = np.linspace(0.0, 40e-9, 40001)
    current = np.where(t < 5e-9, 0.0, 20e-3)
    supply = np.full_like(t, 0.7)
    t1 = 127 * UI
    expected = 0.7 * 20e-3 * (t1 - 5e-9) / 127 * 1e12
    assert measure.energy_per_bit(t, current, supply, 0.0, t1, 127) == pytest.approx(expected, rel=1e-3)


@pytest.mark.parametrize("case", ["not_whole", "span", "sign", "nan", "outside", "lengths", "nan_supply"])
def test_energy_refuses_bad_input(case):
    t = np.linspace(0.0, 40e-9, 4001)
    current = np.full_like(t, 10e-3)
    supply = np.full_like(t, 0.7)
    t0, t1, bits = 5e-9, 5e-9 + 3 * 127 * UI, 381
    if case == "not_whole":
        bits, t1 = 380, t0 + 380 * UI
    elif case == "span":
        t1 += 2e-12
    elif case == "sign":
        current = -current
    elif case == "nan":
        current[10] = np.nan
    elif case == "outside":
        t0, t1 = 20e-9, 20e-9 + 3 * 127 * UI
    elif case == "lengths":
        supply = supply[:-1]
    elif case == "nan_supply":
        supply = np.nan
    with pytest.raises(ValueError):
        measure.energy_per_bit(t, current, supply, t0, t1, bits)


def test_each_supply_keeps_its_own_energy():
    t = np.linspace(0.0, 40e-9, 4001)
    t0, t1 = 5e-9, 5e-9 + 127 * UI
    currents = {"termination": np.full_like(t, 4e-3), "clocks": np.where(t < 10e-9, 0.0, 1e-3)}
    found = measure.supply_energies(t, currents, 0.7, t0, t1, 127)
    assert found["termination"] == pytest.approx(0.7 * 4e-3 * UI * 1e12, rel=1e-9)
    assert found["clocks"] == pytest.approx(0.7 * 1e-3 * (t1 - 10e-9) / 127 * 1e12, rel=2e-3)
    assert list(found) == ["termination", "clocks"]


@pytest.mark.parametrize("case", ["none", "sign", "nan"])
def test_supply_energies_refuse_bad_input(case):
    t = np.linspace(0.0, 40e-9, 4001)
    currents = {"termination": np.full_like(t, 4e-3), "clocks": np.full_like(t, 1e-3)}
    if case == "none":
        currents = {}
    elif case == "sign":
        currents["clocks"] = -currents["clocks"]
    elif case == "nan":
        currents["clocks"][7] = np.nan
    with pytest.raises(ValueError):
        measure.supply_energies(t, currents, 0.7, 5e-9, 5e-9 + 127 * UI, 127)


def test_power_of_one_picojoule_a_bit():
    assert measure.power_mw(1.0) == pytest.approx(12.8, rel=1e-9)
    assert measure.power_mw(0.0) == 0.0


@pytest.mark.parametrize("value", [-0.1, np.nan, "garbled"])
def test_power_refuses_bad_energy(value):
    with pytest.raises(ValueError):
        measure.power_mw(value)


# FILES

def test_wrdata_file_is_read():
    t, v = measure.load_wrdata(CASES / "measure_wrdata.txt")
    assert t.size == 4 and v[-1] == pytest.approx(0.69)


def test_garbled_wrdata_file_raises():
    with pytest.raises(ValueError):
        measure.load_wrdata(CASES / "measure_garbled.txt")


def test_missing_wrdata_file_raises():
    with pytest.raises(OSError):
        measure.load_wrdata(CASES / "measure_absent.txt")
