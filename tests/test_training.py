import re

import numpy as np
import pytest

from kayem import model, training
from test_model import ideal_channel, ideal_figures


def codes_value(**fields):
    """The harness's codes vector built field by field, least significant first."""
    value, shift = 0, 0
    for name, width, count in training.CODE_FIELDS:
        given = fields.get(name, [0] * count if count > 1 else 0)
        for item in (given if count > 1 else [given]):
            value |= item << shift
            shift += width
    return value


def test_decode_takes_each_pin_from_its_own_slice():
    phases = [3, 17, 40, 127, 0, 64, 99, 5]
    thresholds = [31, 0, 16, 8, 1, 2, 3, 30]
    value = codes_value(data_phase=phases, threshold_code=thresholds, cal=[1, 0, 0, 0, 0, 0, 0, 1],
                        zq_pull_up=41, zq_select_pull_down=1, pull_up_legs=26)
    codes = training.decode(value)
    assert codes["data_phase"] == phases
    assert codes["threshold_code"] == thresholds
    assert codes["cal"] == [1, 0, 0, 0, 0, 0, 0, 1]
    assert codes["monitor_phase"] == [0] * 8
    assert (codes["zq_pull_up"], codes["zq_select_pull_down"], codes["pull_up_legs"], codes["zq_chop"]) == (41, 1, 26, 0)


def test_decode_covers_the_harness_vector():
    width = sum(width * count for _, width, count in training.CODE_FIELDS)
    assert width == training.PINS * 26 + 20
    assert training.decode(1 << (width - 1))["data_phase"][-1] == 64


def test_harness_marks_every_signal_python_reaches():
    # the harness is built without --public-flat-rw, so an unmarked signal is out of reach
    text = training.HARNESS.read_text()
    marked = set(re.findall(r"(\w+)\s*/\* verilator public_flat_rw \*/", text))
    reached = set(re.findall(r"dut\.(?:lane\[\w+\]\.)?(\w+)", (training.ROOT / "kayem" / "training.py").read_text()))
    assert reached >= {"codes", "cycle", "wclk", "reg_read_data", "data_stream", "monitor_stream"}
    assert reached <= marked


def test_builder_drops_only_the_flat_access_flag(monkeypatch):
    from cocotb_tools.runner import Verilator
    monkeypatch.setattr(Verilator, "_build_command", lambda self: [["verilator", "--public-flat-rw", "-O3"], ["make"]])
    assert training._builder("verilator")._build_command() == [["verilator", "-O3"], ["make"]]
    monkeypatch.setattr(Verilator, "_build_command", lambda self: [["verilator", "-O3"], ["make"]])
    with pytest.raises(RuntimeError):
        training._builder("verilator")._build_command()


def test_pack_puts_element_0_in_bit_0():
    assert training.pack([1, 0, 0, 0, 0, 0, 0, 0, 0, 1]) == 0b1000000001
    bits = np.random.default_rng(1).integers(0, 2, 8128)
    packed = training.pack(bits)
    assert [(packed >> k) & 1 for k in range(0, 8128, 97)] == list(bits[::97])


def test_lane_rebuilds_only_when_its_codes_move():
    params = model.check_params(ideal_figures())
    lane = training.Lane(params, {"skew_ps": 5.0, "vref_offset_mv": 0.0}, (1, 0), transfer=ideal_channel)
    first = lane.data(32, 40, 15, 0)
    assert first.shape == (8 * training.WORDS,)
    assert lane.data(32, 40, 15, 0) is None
    assert lane.data(32, 41, 15, 0) is not None
    assert lane.monitor(32, 41, 41, 15, 16, 0, 1) is not None
    assert lane.monitor(32, 41, 41, 15, 16, 0, 1) is None
    assert not lane.monitor(32, 41, 41, 15, 17, 0, 0).any()


def test_lane_streams_carry_the_pin_skew():
    # the lane's data at a code equals a plain pin's with the same skew, noise aside
    params = model.check_params(ideal_figures(noise_mv_rms=0.0, jitter_ps_rms=0.0))
    lane = training.Lane(params, {"skew_ps": 30.0, "vref_offset_mv": 0.0}, (1, 0), transfer=ideal_channel)
    pin = model.Pin(params, 32, skew_ps=30.0, transfer=ideal_channel)
    data = lane.data(32, 20, 15, 0).reshape(-1, 4)
    assert np.array_equal(data[:, 2], np.tile(pin.data_bits(20, 15, 2), 16))
    unskewed = model.Pin(params, 32, transfer=ideal_channel)
    assert not np.array_equal(data[:, 2], np.tile(unskewed.data_bits(20, 15, 2), 16))


def test_train_refuses_a_wrong_pin_count(tmp_path):
    with pytest.raises(ValueError):
        training.train(ideal_figures(), [{}] * 7, tmp_path, tmp_path)


# RESULTS

def points(step, count, spacing=528):
    return [{"step": training.STEPS[step], "cycle": 1000 + spacing * k, "threshold": k % 32, "column": k // 32,
             "phase": k // 32, "monitor_ones": 1024, "disagreements": 0} for k in range(count)]


def test_map_clocks_of_a_whole_map():
    assert training.map_word_clocks(points("second_map", 1024)) == pytest.approx(528 * 1024)
    assert training.map_word_clocks(points("first_map", 1024, 600)) == pytest.approx(600 * 1024)
    assert training.map_word_clocks(points("second_map", 1000)) is None
    assert training.map_word_clocks(points("bootstrap", 1024)) is None


def test_final_map_places_each_point():
    found = training.final_map(points("second_map", 1024))
    assert found["monitor_ones"].shape == (32, 32)
    assert np.all(found["monitor_ones"] == 1024)
    assert list(found["phases"]) == list(range(32))
