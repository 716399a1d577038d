import math
import time
from pathlib import Path

import numpy as np
import pytest

from kayem import measure, model

CASES = Path(__file__).parent / "cases"
UI_PS = model.UI_PS


# STAND-IN CHANNELS

def ideal_channel(freq_hz, source_ohm, load_ohm, pad_f, direction="read", params=None):
    """Resistive divider and a pure delay, no pads and no crosstalk."""
    f = np.asarray(freq_hz, dtype=float)
    thru = load_ohm / (source_ohm + load_ohm) * np.exp(-2j * np.pi * f * 150e-12)
    return {"thru": thru, "fext_l": 0 * thru, "fext_r": 0 * thru}


def majority_channel(freq_hz, source_ohm, load_ohm, pad_f, direction="read", params=None):
    """Equal cursors at -1, 0 and +1 UI, so a mid-level threshold gives the majority of three bits."""
    f = np.asarray(freq_hz, dtype=float)
    cursors = (1 + 2 * np.cos(2 * np.pi * f * UI_PS * 1e-12)) / 3
    thru = load_ohm / (source_ohm + load_ohm) * cursors * np.exp(-2j * np.pi * f * 150e-12)
    return {"thru": thru, "fext_l": 0 * thru, "fext_r": 0 * thru}


def lossy_channel(freq_hz, source_ohm, load_ohm, pad_f, direction="read", params=None):
    """A 50 ohm line of 200 ps with 5.25 dB of loss at 6.4 GHz, pads at both ends and weak FEXT."""
    f = np.asarray(freq_hz, dtype=float)
    w = 2 * np.pi * f
    x = f / 6.4e9
    gamma_l = 5.25 / 8.686 * (0.7 * np.sqrt(x) + 0.3 * x) + 1j * w * 200e-12
    z0 = 50.0
    a, b, c = np.cosh(gamma_l), z0 * np.sinh(gamma_l), np.sinh(gamma_l) / z0
    near, far = np.broadcast_to(pad_f, 2)

    # source resistor, pad, line, pad, then the load
    a1, b1 = 1 + source_ohm * 1j * w * near, source_ohm
    a2, b2 = a1 * a + b1 * c, a1 * b + b1 * a
    thru = 1 / (a2 + b2 * 1j * w * far + b2 / load_ohm)
    fext = 0.05 * 1j * w * 20e-12 * thru
    return {"thru": thru, "fext_l": fext, "fext_r": -0.6 * fext}


def block_figures(**changes):
    codes = np.arange(64)
    figures = {
        "vdd": 0.7,
        "r_pu_ohm": np.where(codes > 0, 1600 / np.maximum(codes, 1), 1e9),
        "r_pd_ohm": np.where(codes > 0, 1632 / np.maximum(codes, 1), 1e9),
        "tr_ps": 15.0, "tf_ps": 15.0, "pad_f": 200e-15,
        "preamp_gain_vv": 1.0, "preamp_pole1_ghz": 12.0, "preamp_pole2_ghz": 40.0, "preamp_offset_mv": 2.0,
        "vref_mv": 450 + 5.0 * np.arange(32), "thr_mv": 10.0 * (np.arange(32) - 16),
        "sa_offset_mv": 1.5, "sa_aperture_ps": 5.0, "sa_sample_delay_ps": 10.0,
        "phase_ps": 30 + np.arange(128) * 312.5 / 128, "clock_delay_ps": 100.0,
        "noise_mv_rms": 1.0, "jitter_ps_rms": 1.0,
    }
    figures.update(changes)
    return figures


def ideal_figures(**changes):
    ideal = {"preamp_pole1_ghz": 1e6, "preamp_pole2_ghz": 1e6, "preamp_offset_mv": 0.0, "sa_aperture_ps": 0.0}
    ideal.update(changes)
    return block_figures(**ideal)


def read_map(name):
    rows = (CASES / name).read_text().split()
    return np.array([[char == "#" for char in row] for row in rows[::-1]])


# SYNTHETIC PIN

class DrawnPin:
    """A pin whose monitor agrees with sampler 0 only inside a drawn diamond.

    The diamond is centred on phase code `centre` and, at Vref code `vref_centre`, on threshold
    half code `threshold_half` above the trimmed zero; one Vref code moves it by one half code.
    With a period of 32 codes the diamond repeats every UI, as a map drawn over one UI does."""

    def __init__(self, centre, threshold_half, vref_centre=15, trim_code=17, half_columns=9, half_rows=5,
                 period=128):
        self.centre, self.threshold_half, self.vref_centre = centre, threshold_half, vref_centre
        self.trim_code, self.half_columns, self.half_rows = trim_code, half_columns, half_rows
        self.period = period
        self.bits = measure.prbs7(4 * 127)[::4]

    def _distance(self, code):
        return abs((code - self.centre + self.period // 2) % self.period - self.period // 2)

    def trim_ones(self, code, cycles):
        return cycles if code < self.trim_code else 0

    def data_bits(self, phase_code, vref_code):
        if self._distance(phase_code) <= 12:
            return self.bits.copy()
        return (self.bits & np.roll(self.bits, 1)).astype(np.int8)

    def monitor_bits(self, phase_code, vref_code, monitor_code, threshold_codes):
        data = self.data_bits(phase_code, vref_code)
        zero_half = 2 * self.trim_code - 1
        centre_half = zero_half + self.threshold_half - (vref_code - self.vref_centre)
        rows = []
        for code in threshold_codes:
            inside = (self._distance(monitor_code) / self.half_columns
                      + abs(2 * code - centre_half) / (2 * self.half_rows)) <= 1
            rows.append(data if inside else np.roll(data, 1))
        return np.array(rows)


# WAVEFORM AND EYES

def test_ideal_channel_gives_the_analytic_read_eye():
    # Levels 0.35 and 0.70 V with 20 ps edges against 450 mV, which is 100/350 of the swing up.
    found = model.eye_read(ideal_figures(), {"pu_code": 32, "vref_code": 0}, transfer=ideal_channel)
    crossing_ps = 20 * (0.5 - 100 / 350)
    assert found["height_mv"] == pytest.approx(350.0, abs=1.0)
    assert found["width_ui"] == pytest.approx((UI_PS - 2 * crossing_ps) / UI_PS, abs=0.006)


def test_preamp_gain_scales_the_eye():
    found = model.eye_read(ideal_figures(preamp_gain_vv=2.0), {"pu_code": 32, "vref_code": 0}, transfer=ideal_channel)
    assert found["height_mv"] == pytest.approx(700.0, abs=2.0)


def test_preamp_offset_moves_the_threshold_like_vref():
    offset = model.eye_read(ideal_figures(preamp_offset_mv=20.0), {"pu_code": 32, "vref_code": 0}, transfer=ideal_channel)
    moved = model.eye_read(ideal_figures(), {"pu_code": 32, "vref_code": 4}, transfer=ideal_channel)
    lower = model.eye_read(ideal_figures(preamp_offset_mv=-20.0), {"pu_code": 32, "vref_code": 4}, transfer=ideal_channel)
    plain = model.eye_read(ideal_figures(), {"pu_code": 32, "vref_code": 0}, transfer=ideal_channel)
    assert offset["width_ui"] == pytest.approx(moved["width_ui"], abs=1e-9)
    assert lower["width_ui"] == pytest.approx(plain["width_ui"], abs=1e-9)
    assert offset["width_ui"] > lower["width_ui"] + 0.02


def test_ideal_channel_gives_the_analytic_write_eye():
    # Pull-down of 30 ohm: zero at 0.2625 V; 0.525 V is 60 % up, rising edge 20 ps, falling 40 ps.
    figures = ideal_figures(tr_ps=12.0, tf_ps=24.0)
    figures["r_pd_ohm"] = figures["r_pd_ohm"].copy()
    figures["r_pd_ohm"][40] = 30.0
    found = model.eye_write(figures, {"pu_code": 32, "pd_code": 40}, transfer=ideal_channel)
    assert found["height_mv"] == pytest.approx(437.5, abs=1.0)
    assert found["width_ui"] == pytest.approx((UI_PS - 6.0) / UI_PS, abs=0.006)


def test_nrz_edges_use_their_own_widths():
    values = model.nrz([0, 1, 1, 0, 0], 1.0, 0.0, 20.0, 40.0, periodic=False)
    step = UI_PS / model.SAMPLES_PER_UI
    rising = values[int(round((UI_PS + 5.0) / step))]
    falling = values[int(round((3 * UI_PS + 10.0) / step))]
    assert rising == pytest.approx(0.5 + 5.0 / 20.0, abs=0.04)
    assert falling == pytest.approx(0.5 - 10.0 / 40.0, abs=0.04)


def test_edges_longer_than_a_ui_overlap():
    values = model.nrz([0, 0, 1, 0, 0], 1.0, 0.0, 2 * UI_PS, 2 * UI_PS, periodic=True)
    # a single one with 2 UI edges rises to half its swing over the UI before it
    per_ui = model.SAMPLES_PER_UI
    assert values.max() == pytest.approx(0.5, abs=1e-9)
    assert values[int(1.5 * per_ui)] == pytest.approx(0.25, abs=1e-9)
    assert values[int(2.5 * per_ui)] == pytest.approx(0.5, abs=1e-9)


def test_given_bits_match_the_periodic_eye():
    bits = measure.prbs7(300)
    periodic = model.eye_read(ideal_figures(), {"pu_code": 32, "vref_code": 0}, transfer=ideal_channel)
    given = model.eye_read(ideal_figures(), {"pu_code": 32, "vref_code": 0}, bits=bits, transfer=ideal_channel)
    assert given["height_mv"] == pytest.approx(periodic["height_mv"], abs=0.5)
    assert given["width_ui"] == pytest.approx(periodic["width_ui"], abs=0.005)
    assert given["bits"] == 300 - 16


def test_read_waveform_levels_and_sign():
    t_ps, v = model.read_waveform(ideal_figures(), {"pu_code": 32, "vref_code": 15}, transfer=ideal_channel)
    # the 100 GHz band limit rings by a few mV on a channel without pads
    assert v.max() == pytest.approx(700 - 525, abs=4.0)
    assert v.min() == pytest.approx(350 - 525, abs=4.0)
    bits = model.prbs7_period()
    middle = np.interp((np.arange(127) + 0.5) * UI_PS + 150.0, t_ps, v, period=127 * UI_PS)
    assert np.array_equal(middle > 0, bits == 1)


def test_ideal_samplers_decide_without_errors():
    pin = model.Pin(ideal_figures(), 32, transfer=ideal_channel)
    received = pin.read_bits(phase_code=60, vref_code=15)
    assert measure.compare(received, model.prbs7_period())[0] == 0
    assert measure.prbs7_check(pin.data_bits(60, 15)) == 0


def test_error_rate_estimate_states_noise_and_grows_with_it():
    quiet = model.Pin(ideal_figures(noise_mv_rms=1.0), 32, transfer=ideal_channel).read_errors(60, 15)
    noisy = model.Pin(ideal_figures(noise_mv_rms=100.0), 32, transfer=ideal_channel).read_errors(60, 15)
    assert quiet["errors"] == 0 and quiet["ber_estimate"] < 1e-30
    assert noisy["ber_estimate"] == pytest.approx(0.5 * math.erfc(175 / 100 / np.sqrt(2)), rel=0.1)
    assert noisy["noise_mv_rms"] == 100.0 and noisy["jitter_ps_rms"] == 1.0


# ZQ AND TRIM

def test_zq_codes_land_nearest_50_ohm_in_either_order():
    figures = block_figures()
    assert model.zq_codes(figures) == (32, 33)
    figures["r_pu_ohm"] = figures["r_pu_ohm"][::-1].copy()
    assert model.zq_codes(figures)[0] == 31


@pytest.mark.parametrize("offset_mv", [4.0, -37.0, 5.0, -10.0, 0.0])
def test_trim_lands_within_half_a_step(offset_mv):
    figures = block_figures(monitor_offset_mv=offset_mv, preamp_offset_mv=0.0)
    pin = model.Pin(figures, 32, transfer=ideal_channel)
    code, zero_half = model.trim([pin.trim_ones(code, 2048) for code in range(32)])
    thresholds = figures["thr_mv"]
    trimmed_mv = (thresholds[code - 1] + thresholds[code]) / 2
    assert zero_half == 2 * code - 1
    # the monitor switches where the input equals minus its own offset
    assert abs(trimmed_mv + offset_mv) <= 5.0 + 1e-9


def test_trim_times_out_outside_the_dac_range():
    assert model.trim([0] * 32)[0] is None
    assert model.trim([2048] * 32)[0] is None
    assert model.trim([2048] * 5 + [0] * 27) == (5, 9)


# MAP AND CENTRE

def test_longest_run_wraps_only_when_asked():
    flags = [True, True, False, False, True, True, True]
    assert model.longest_run(flags) == (4, 3)
    assert model.longest_run(flags, circular=True) == (4, 5)
    assert model.longest_run([True] * 5, circular=True) == (0, 5)
    assert model.longest_run([False] * 5, circular=True) == (0, 0)


def test_drawn_map_gives_its_known_centre():
    inside = read_map("model_map_centre.txt")
    found = model.map_centre(inside, trimmed_zero_half=31)
    assert not found["time_out"]
    assert found["centre_column"] == 20
    assert found["centre_threshold_half"] == 2 * 18 - 31
    assert found["heights"][20] == 11


def test_drawn_map_mirrored_gives_the_mirrored_centre():
    inside = read_map("model_map_centre.txt")[:, ::-1]
    found = model.map_centre(inside, trimmed_zero_half=31)
    assert found["centre_column"] == 31 - 20
    assert found["centre_threshold_half"] == 5


def test_drawn_map_across_the_window_edge():
    found = model.map_centre(read_map("model_map_wrap.txt"), trimmed_zero_half=31)
    assert not found["time_out"]
    assert found["opening_start"] + found["opening_columns"] > 32
    assert found["centre_column"] == 29
    assert found["centre_threshold_half"] == 2 * 12 - 31


def test_map_with_every_point_inside_times_out():
    found = model.map_centre(np.ones((32, 32), dtype=bool), trimmed_zero_half=31)
    assert found["time_out"] and found["centre_column"] is None


def test_map_opening_of_two_columns_times_out():
    inside = np.zeros((32, 32), dtype=bool)
    inside[10:20, 7:9] = True
    assert model.map_centre(inside, trimmed_zero_half=31)["time_out"]
    inside[10:20, 9] = True
    assert model.map_centre(inside, trimmed_zero_half=31)["centre_column"] == 8


def test_counts_over_cycles_are_exact():
    bits = np.zeros(127, dtype=np.int8)
    bits[:3] = 1
    assert model.count(bits, 2 ** 15) == 3 * 258 + 2
    assert model.count(bits, 2) == 2


# TRAINING

def test_drawn_pin_trains_to_its_centre():
    pin = DrawnPin(centre=70, threshold_half=3)
    found = model.train(pin, data_phase_code=64, vref_code=15)
    assert not found["time_out"]
    assert found["data_phase_code"] == 70
    assert found["vref_code"] == 18
    assert found["trimmed_zero_half"] == 33


def test_drawn_pin_trains_across_the_code_wrap():
    pin = DrawnPin(centre=2, threshold_half=1)
    found = model.train(pin, data_phase_code=120, vref_code=15)
    assert not found["time_out"]
    assert found["data_phase_code"] == 2
    assert found["vref_code"] == 16


def test_drawn_pin_trains_across_the_window_edge():
    # Every start sees the same run, so the first one is kept and its map splits the eye.
    pin = DrawnPin(centre=12, threshold_half=-3, period=32)
    found = model.train(pin, data_phase_code=0, vref_code=15)
    first = found["maps"][0]
    assert first["phase_code"] == 0
    assert first["opening_start"] + first["opening_columns"] > 32
    assert not found["time_out"]
    assert found["data_phase_code"] == 12
    assert found["vref_code"] == 12


def test_closed_eye_with_majority_decisions_times_out():
    figures = ideal_figures()
    found = model.exhaustive_search(figures, transfer=majority_channel, data_phase_code=5, vref_code=15)
    assert found["time_out"]
    assert found["data_phase_code"] == 5 and found["vref_code"] == 15
    assert found["centre_phase_code"] is None
    assert all(start["recurrence_errors"] > 0 for start in found["bootstrap"])


def test_stuck_pin_times_out():
    pin = DrawnPin(centre=70, threshold_half=3)
    pin.data_bits = lambda phase_code, vref_code: np.ones(127, dtype=np.int8)
    found = model.train(pin, data_phase_code=64, vref_code=15)
    assert found["time_out"] and found["data_phase_code"] == 64


def test_slow_preamp_closes_the_eye_and_times_out():
    found = model.exhaustive_search(block_figures(preamp_pole1_ghz=1.2), transfer=lossy_channel)
    assert found["time_out"] and found["centre_phase_code"] is None


def test_exhaustive_search_on_a_lossy_channel():
    start = time.process_time()
    found = model.exhaustive_search(block_figures(clock_delay_ps=140.0), transfer=lossy_channel)
    assert time.process_time() - start < 60
    assert not found["time_out"]
    assert (found["pu_code"], found["pd_code"]) == (32, 33)
    assert found["read_errors"] == 0 and found["read_bits"] == 508
    assert found["maps"][0]["monitor_ones"].shape == (32, 32)
    assert found["maps"][0]["cycles"] == 2 ** 15
    assert found["eye_height_mv"] > 80 and found["eye_width_ui"] > 0.6

    # the map at the trained codes is centred on them
    final = found["final_map"]
    assert final["centre_column"] in (15, 16, 17)
    assert abs(final["centre_threshold_half"]) <= 1
    assert final["inside"][found["monitor_centre_code"], 16]


def test_exhaustive_search_on_the_project_channel_within_a_minute():
    start = time.process_time()
    found = model.exhaustive_search(block_figures())
    assert time.process_time() - start < 60
    assert not found["time_out"] and found["read_errors"] == 0
    assert found["final_map"]["centre_column"] in (15, 16, 17)


def test_neighbour_streams_follow_numpy_roll():
    bits = measure.prbs7(400)
    neighbours = [np.roll(bits, 42), np.roll(bits, 85)]
    figures = block_figures()
    codes = {"pu_code": 32, "vref_code": 15}
    given = model.eye_read(figures, codes, bits, neighbours, transfer=lossy_channel)
    shifted = model.eye_read(figures, codes, bits, neighbour_shifts=(42, 85), transfer=lossy_channel)
    quiet = model.eye_read(figures, codes, bits, [np.ones(400), np.ones(400)], transfer=lossy_channel)
    assert given == shifted
    assert quiet["height_mv"] > given["height_mv"]


# PARAMETERS

@pytest.mark.parametrize("case", ["missing", "short", "nan", "negative"])
def test_garbled_parameters_raise(case):
    figures = block_figures()
    if case == "missing":
        del figures["sa_aperture_ps"]
    elif case == "short":
        figures["phase_ps"] = figures["phase_ps"][:100]
    elif case == "nan":
        figures["thr_mv"] = figures["thr_mv"].copy()
        figures["thr_mv"][3] = np.nan
    elif case == "negative":
        figures["preamp_gain_vv"] = -1.0
    with pytest.raises((KeyError, ValueError)):
        model.check_params(figures)


def test_bad_channel_response_raises():
    def broken(freq_hz, *args, **kwargs):
        return {"thru": np.full(len(freq_hz), np.nan), "fext_l": 0, "fext_r": 0}
    with pytest.raises(ValueError):
        model.Pin(block_figures(), 32, transfer=broken)
