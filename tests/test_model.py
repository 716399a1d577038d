import math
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


# EXHAUSTIVE CENTRE

# On the ideal channel, sampler 0 at code c sits at 110 + 2.441 c ps (clock delay, sampling delay
# and the phase table), and bit k of the pad lies on 150 + 78.125 (k, k + 1) ps.
CODE_PS = 312.5 / 128
IDEAL_CENTRE_CODE = (150 + UI_PS / 2 - 110) / CODE_PS


def ui_distance(code, expected):
    """Distance in codes to the nearest of expected + 32 k."""
    return abs((code - expected + 16) % 32 - 16)


def ideal_centre(**pin):
    return model.exhaustive_centre(model.Pin(ideal_figures(), 32, transfer=ideal_channel, **pin))


def test_ideal_eye_has_its_known_centre():
    found = ideal_centre()
    assert found["open"]
    assert ui_distance(found["phase_code"], IDEAL_CENTRE_CODE) <= 0.6
    assert found["level_mv"] == pytest.approx(525.0, abs=0.5)
    assert found["height_mv"] == pytest.approx(350.0, abs=2.0)
    assert found["width_codes"] == 32
    assert len(found["openings"]) == 4
    assert sorted(opening["start"] for opening in found["openings"]) == [17, 49, 81, 113]


@pytest.mark.parametrize("skew_ps, offset_mv", [(20.0, 15.0), (-20.0, -15.0), (-60.0, 30.0)])
def test_skew_and_offset_move_the_centre_by_their_own_sign(skew_ps, offset_mv):
    found = ideal_centre(skew_ps=skew_ps, vref_offset_mv=offset_mv)
    assert ui_distance(found["phase_code"], IDEAL_CENTRE_CODE + skew_ps / CODE_PS) <= 0.6
    assert found["level_mv"] == pytest.approx(525.0 + offset_mv, abs=0.5)


def test_preamp_gain_scales_the_level():
    pin = model.Pin(ideal_figures(preamp_gain_vv=2.0), 32, vref_offset_mv=10.0, transfer=ideal_channel)
    found = model.exhaustive_centre(pin)
    assert found["level_mv"] == pytest.approx(2 * 535.0, abs=1.0)
    assert found["height_mv"] == pytest.approx(700.0, abs=4.0)


@pytest.mark.parametrize("delay_steps", [4, -4])
def test_preamp_delay_moves_the_waveform_later(delay_steps):
    step_ps = UI_PS / model.SAMPLES_PER_UI
    base = model.Pin(block_figures(), 32, transfer=ideal_channel)
    moved = model.Pin(block_figures(preamp_delay_ps=delay_steps * step_ps), 32, transfer=ideal_channel)
    assert np.allclose(moved.amplified_mv, np.roll(base.amplified_mv, delay_steps), atol=1e-6)
    assert not np.allclose(moved.amplified_mv, np.roll(base.amplified_mv, -delay_steps), atol=1.0)


def test_preamp_delay_must_be_a_number():
    with pytest.raises(ValueError):
        model.check_params(block_figures(preamp_delay_ps=np.nan))


@pytest.mark.parametrize("dense_start", [80, 16])
def test_widest_opening_is_where_the_codes_are_dense(dense_start):
    steps = np.full(128, (312.5 - 32 * 1.8) / 96)
    steps[dense_start:dense_start + 32] = 1.8
    table = 30 + np.concatenate(([0.0], np.cumsum(steps[:-1])))
    pin = model.Pin(ideal_figures(phase_ps=table), 32, transfer=ideal_channel)
    found = model.exhaustive_centre(pin)
    widths = [opening["width_codes"] for opening in found["openings"]]
    assert found["width_codes"] == max(widths) > sorted(widths)[-2]
    assert dense_start <= found["phase_code"] < dense_start + 32


def test_opening_across_code_zero_is_found_once():
    # a skew of -15.4 codes puts one opening on codes 113 .. 144, across the wrap
    found = ideal_centre(skew_ps=-15.4 * CODE_PS)
    starts = sorted(opening["start"] for opening in found["openings"])
    assert len(starts) == 4
    assert any(opening["start"] + opening["width_codes"] > 128 for opening in found["openings"])


def test_closed_eye_has_no_centre():
    majority = model.exhaustive_centre(model.Pin(ideal_figures(), 32, transfer=majority_channel))
    slow = model.exhaustive_centre(model.Pin(block_figures(), 32, pole_ghz=1.0, transfer=lossy_channel))
    for found in (majority, slow):
        assert not found["open"] and found["phase_code"] is None and found["openings"] == []
    with pytest.raises(ValueError):
        model.centre_error(majority, 10, 525.0, 10.0)


@pytest.mark.parametrize("table", ["phase_ps", "vref_mv"])
def test_missing_table_fails(table):
    figures = ideal_figures()
    del figures[table]
    with pytest.raises(KeyError):
        model.exhaustive_centre(model.Pin(figures, 32, transfer=ideal_channel))


def test_centre_error_takes_the_opening_that_holds_the_phase():
    found = ideal_centre()
    inside = model.centre_error(found, 70, 530.0, 10.0)
    assert inside["inside"] and inside["phase_code"] == 64.5
    assert inside["phase_steps"] == 5.5
    assert inside["threshold_steps"] == pytest.approx(0.5, abs=0.01)
    wrapped = model.centre_error(found, 1, 515.0, 5.0)
    assert wrapped["phase_code"] == 0.5 and wrapped["phase_steps"] == 0.5
    assert wrapped["threshold_steps"] == pytest.approx(2.0, abs=0.01)


def test_centre_error_outside_every_opening_takes_the_nearest():
    found = {"open": True, "openings": [
        {"start": 10, "width_codes": 5, "phase_code": 12.0, "level_mv": 500.0},
        {"start": 120, "width_codes": 4, "phase_code": 121.5, "level_mv": 520.0}]}
    for phase, centre in ((127, 121.5), (20, 12.0)):
        error = model.centre_error(found, phase, 500.0, 10.0)
        assert not error["inside"] and error["phase_code"] == centre
    assert model.centre_error(found, 127, 500.0, 10.0)["phase_steps"] == 5.5


def test_phase_distance_is_circular():
    assert model.phase_distance(127, 0.5) == 1.5
    assert model.phase_distance(0.5, 127) == 1.5
    assert model.phase_distance(10, 74) == 64
    assert model.phase_distance(3, 1) == 2


def test_threshold_step_is_the_mean_over_the_table():
    assert model.threshold_step_mv(block_figures()) == pytest.approx(10.0)
    uneven = np.concatenate((np.arange(16) * 6.0, 96 + np.arange(1, 17) * 14.0))
    assert model.threshold_step_mv({"thr_mv": uneven}) == pytest.approx((uneven[-1] - uneven[0]) / 31)


# MAP CENTRE RULE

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


# TRAINING STREAMS

def quiet_figures(**changes):
    quiet = {"noise_mv_rms": 0.0, "jitter_ps_rms": 0.0, "sa_offset_mv": 0.0}
    quiet.update(changes)
    return ideal_figures(**quiet)


def test_quiet_streams_repeat_the_noiseless_samplers():
    pin = model.Pin(quiet_figures(), 32, skew_ps=13.0, transfer=ideal_channel)
    streams = model.Streams(pin, seed=1)
    data = streams.data(40, 15)
    assert data.shape == (model.STREAM_CYCLES, 4)
    for sampler in range(4):
        assert np.array_equal(data[:, sampler], np.tile(pin.data_bits(40, 15, sampler), 16))
    assert measure.prbs7_check(data[:, 0]) == 0


def test_monitor_at_the_data_code_and_threshold_repeats_sampler_0():
    # trip of the monitor at code 20 equal to the data samplers' own
    pin = model.Pin(quiet_figures(thr_mv=10.0 * (np.arange(32) - 20)), 32, transfer=ideal_channel)
    streams = model.Streams(pin, seed=1)
    data = streams.data(40, 15)
    assert np.array_equal(streams.monitor(40, 40, 15, 20), data[:, 0])
    # one UI later the monitor takes sampler 1's bit on the same cycle, one UI earlier sampler 3's
    assert np.array_equal(streams.monitor(40, 72, 15, 20), data[:, 1])
    assert np.array_equal(streams.monitor(40, 8, 15, 20), np.roll(data[:, 3], 1))


@pytest.mark.parametrize("noise_mv", [1.0, 2.0])
def test_noise_on_the_trim_crossing(noise_mv):
    # with cal set the monitor sees only noise against a trip 1 mV above zero
    figures = quiet_figures(noise_mv_rms=noise_mv, monitor_offset_mv=1.0)
    streams = model.Streams(model.Pin(figures, 32, transfer=ideal_channel), seed=3)
    ones = streams.monitor(40, 40, 15, 16, cal=True).mean()
    assert ones == pytest.approx(0.5 * math.erfc(1.0 / noise_mv / np.sqrt(2)), abs=0.025)


@pytest.mark.parametrize("jitter_ps", [1.0, 2.0])
def test_jitter_one_ps_after_each_edge(jitter_ps):
    # code 17 puts the samplers 1 ps after the middle of each 20 ps edge
    figures = quiet_figures(jitter_ps_rms=jitter_ps)
    figures["phase_ps"] = figures["phase_ps"].copy()
    figures["phase_ps"][17] = 30 + 41.0
    pin = model.Pin(figures, 32, transfer=ideal_channel)
    sent = model.Streams(model.Pin(quiet_figures(phase_ps=figures["phase_ps"]), 32, transfer=ideal_channel), 1)
    sent = sent.data(17, 15).reshape(-1)
    received = model.Streams(pin, seed=5).data(17, 15).reshape(-1)
    edge = sent != np.roll(sent, 1)
    assert np.all(received[~edge] == sent[~edge])
    assert np.mean(received[edge] != sent[edge]) == pytest.approx(0.5 * math.erfc(1.0 / jitter_ps / np.sqrt(2)), abs=0.025)


def test_streams_follow_their_seed():
    pin = model.Pin(ideal_figures(noise_mv_rms=100.0), 32, transfer=ideal_channel)
    first = model.Streams(pin, seed=(1, 2)).data(40, 15)
    again = model.Streams(pin, seed=(1, 2)).data(40, 15)
    other = model.Streams(pin, seed=(1, 3)).data(40, 15)
    assert np.array_equal(first, again)
    assert not np.array_equal(first, other)


# ZQ REPLICA

def test_zq_pull_up_decisions_cross_at_rzq_either_side_of_the_offset():
    # r_pu = 1600 / code is 50 ohm at code 32; +10 mV referred to inp turns the straight
    # decision to 1 at code 31 and the chopped one to 0 at code 34
    figures = model.check_params(block_figures())
    straight = [model.zq_decision(figures, 0, code, 0, 0, 10.0) for code in range(1, 64)]
    chopped = [model.zq_decision(figures, 0, code, 0, 1, 10.0) for code in range(1, 64)]
    assert straight.index(1) + 1 == 31 and all(straight[30:])
    assert chopped.index(0) + 1 == 34 and not any(chopped[33:])
    assert model.zq_node_mv(figures, 0, 32, 0) == pytest.approx(350.0)


def test_zq_pull_down_node_falls_with_its_code():
    figures = model.check_params(block_figures())
    nodes = [model.zq_node_mv(figures, 1, 32, code) for code in range(1, 64)]
    assert np.all(np.diff(nodes) < 0)
    straight = [model.zq_decision(figures, 1, 32, code, 0, 0.0) for code in range(1, 64)]
    # r_pd = 1632 / code meets 50 ohm between codes 32 and 33
    assert straight.index(0) + 1 == 33
    assert model.zq_decision(figures, 1, 32, 40, 0, 0.0, rzq_ohm=100.0) == model.zq_decision(figures, 1, 32, 40, 0, 0.0)
    assert model.zq_node_mv(figures, 0, 32, 0, rzq_ohm=100.0) > model.zq_node_mv(figures, 0, 32, 0)


def test_zq_codes_land_nearest_50_ohm_in_either_order():
    figures = block_figures()
    assert model.zq_codes(figures) == (32, 33)
    figures["r_pu_ohm"] = figures["r_pu_ohm"][::-1].copy()
    assert model.zq_codes(figures)[0] == 31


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


# BLOCK NOISE

def block_noise(**changes):
    noise = {"preamp_gain_vv": 0.8, "preamp_noise_in_mv_rms": 1.5, "sa_decision_noise_mv_rms": 1.6,
             "strobe_jitter_ps_rms": 0.7}
    figures = block_figures(**{**noise, **changes})
    del figures["noise_mv_rms"], figures["jitter_ps_rms"]
    return figures


def test_block_noise_adds_the_preamp_output_and_sampler_in_quadrature():
    params = model.check_params(block_noise())
    assert params["noise_mv_rms"] == pytest.approx(2.0)       # 1.5 x 0.8 and 1.6
    assert params["jitter_ps_rms"] == pytest.approx(0.7)


def test_block_noise_takes_the_larger_whichever_block_it_comes_from():
    preamp = model.check_params(block_noise(preamp_noise_in_mv_rms=5.0, sa_decision_noise_mv_rms=0.3))
    sampler = model.check_params(block_noise(preamp_noise_in_mv_rms=0.375, sa_decision_noise_mv_rms=4.0))
    assert preamp["noise_mv_rms"] == pytest.approx(sampler["noise_mv_rms"])
    assert preamp["noise_mv_rms"] > 4.0


def test_stated_noise_overrides_the_blocks():
    params = model.check_params({**block_noise(), "noise_mv_rms": 3.0, "jitter_ps_rms": 0.2})
    assert params["noise_mv_rms"] == 3.0 and params["jitter_ps_rms"] == 0.2


def test_partial_or_bad_block_noise_fails():
    partial = block_noise()
    del partial["strobe_jitter_ps_rms"]
    with pytest.raises(KeyError, match="strobe_jitter_ps_rms"):
        model.check_params(partial)
    with pytest.raises(ValueError):
        model.check_params(block_noise(sa_decision_noise_mv_rms=-1.0))
    with pytest.raises(ValueError):
        model.check_params(block_noise(preamp_noise_in_mv_rms=float("nan")))


# BATHTUB

def test_bathtub_is_low_at_the_centre_and_high_at_the_edges():
    pin = model.Pin(ideal_figures(noise_mv_rms=20.0, jitter_ps_rms=2.0), 32, transfer=ideal_channel)
    centre = model.exhaustive_centre(pin)
    middle = int(round(centre["phase_code"]))
    edge = (middle + 16) % 128                                  # half a UI away
    codes, rates = model.bathtub(pin, 15, [middle, edge])
    assert list(codes) == [middle, edge]
    assert rates[0] < 1e-6 < 0.05 < rates[1]


@pytest.mark.parametrize("codes", [[128], [-1], []])
def test_bathtub_rejects_codes_off_the_turn(codes):
    pin = model.Pin(ideal_figures(), 32, transfer=ideal_channel)
    with pytest.raises(ValueError):
        model.bathtub(pin, 15, codes)
