import pytest

from kayem import model_bench
from test_model import ideal_channel, ideal_figures

FORMAT = """name = "spread"            # words
{pins}"""
PIN = """[[pin]]                     # eight of these
skew_ps = {skew}             # DQ delay against DQS at the pad, within +-1 UI
vref_offset_mv = 15.0       # offset of the pin's signal middle against Vref, at the pad
expect = "trained"          # or "time_out"
"""


def case_text(count=8, skew=-20.0):
    return FORMAT.format(pins="\n".join(PIN.format(skew=skew) for _ in range(count)))


# CASES

def test_case_in_the_plain_format_loads(tmp_path):
    path = tmp_path / "spread.toml"
    path.write_text(case_text())
    case = model_bench.load_case(path)
    assert case["name"] == "spread" and case["seed"] == 1
    assert len(case["pins"]) == 8
    assert case["pins"][3] == {"skew_ps": -20.0, "vref_offset_mv": 15.0, "expect": "trained"}


@pytest.mark.parametrize("garble", ["seven pins", "no expect", "unknown key", "skew past a UI", "bad expect",
                                    "not toml", "text skew"])
def test_garbled_case_fails(tmp_path, garble):
    text = {
        "seven pins": case_text(count=7),
        "no expect": case_text().replace('expect = "trained"          # or "time_out"\n', "", 1),
        "unknown key": case_text().replace("skew_ps", "delay_ps = 3.0\nskew_ps", 1),
        "skew past a UI": case_text(skew=80.0),
        "bad expect": case_text().replace('"trained"', '"maybe"', 1),
        "not toml": case_text().replace("[[pin]]", "[[pin", 1),
        "text skew": case_text().replace("-20.0", '"-20"', 1),
    }[garble]
    path = tmp_path / "case.toml"
    path.write_text(text)
    with pytest.raises(ValueError):
        model_bench.load_case(path)


def test_project_cases_load():
    cases = model_bench.load_cases(model_bench.CASES)
    assert len(cases) >= 4
    expects = [pin["expect"] for case in cases for pin in case["pins"]]
    assert "time_out" in expects and "trained" in expects


def test_empty_case_folder_fails(tmp_path):
    with pytest.raises(ValueError):
        model_bench.load_cases(tmp_path)


# JUDGING

def ideal_case(*pins):
    specs = list(pins) + [{"skew_ps": 0.0, "vref_offset_mv": 0.0, "expect": "trained"}] * (8 - len(pins))
    return {"name": "ideal", "path": "ideal.toml", "seed": 1, "pins": specs}


def ideal_result(*pins):
    found = list(pins) + [{"time_out": False, "data_phase": 32, "vref_code": 15, "monitor_threshold": 16}] * (8 - len(pins))
    return {"pull_up": 32, "pull_down": 32, "pins": found}


def test_errors_of_a_known_eye():
    # openings at codes 32.5 + 32 k, middle at 525 mV; Vref code 17 is 535 mV, plus 1.5 mV of sampler offset
    case = ideal_case({"skew_ps": 0.0, "vref_offset_mv": 0.0, "expect": "trained"})
    result = ideal_result({"time_out": False, "data_phase": 35, "vref_code": 17, "monitor_threshold": 16})
    rows = model_bench.judge(case, result, ideal_figures(), transfer=ideal_channel)
    assert rows[0]["phase_steps"] == 2.5 and rows[0]["exhaustive_phase"] == 32.5
    assert rows[0]["threshold_steps"] == pytest.approx(1.15, abs=0.01)
    assert rows[1]["phase_steps"] == 0.5
    assert rows[1]["threshold_steps"] == pytest.approx(0.15, abs=0.01)
    assert not any(row["miss"] for row in rows)


def test_offset_and_skew_move_the_reference():
    case = ideal_case({"skew_ps": 20.0, "vref_offset_mv": -15.0, "expect": "trained"})
    result = ideal_result({"time_out": False, "data_phase": 73, "vref_code": 12, "monitor_threshold": 16})
    row = model_bench.judge(case, result, ideal_figures(), transfer=ideal_channel)[0]
    assert row["exhaustive_phase"] == 72.5 and row["phase_steps"] == 0.5
    assert row["exhaustive_level_mv"] == pytest.approx(510.0, abs=0.5)
    assert row["threshold_steps"] == pytest.approx(0.15, abs=0.05)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_takes_the_largest_error_in_either_order(order):
    rows = [{"phase_steps": 0.5, "threshold_steps": 1.2}, {"phase_steps": 3.0, "threshold_steps": 0.1},
            {"phase_steps": None, "threshold_steps": None}][::order]
    assert model_bench.worst(rows, "phase_steps") == 3.0
    assert model_bench.worst(rows, "threshold_steps") == 1.2
    assert model_bench.worst([{"phase_steps": None}], "phase_steps") is None


def test_misses_count_both_ways():
    case = ideal_case({"skew_ps": 0.0, "vref_offset_mv": 0.0, "expect": "time_out"},
                      {"skew_ps": 0.0, "vref_offset_mv": 0.0, "expect": "trained"},
                      {"skew_ps": 0.0, "vref_offset_mv": 0.0, "expect": "time_out"})
    result = ideal_result({"time_out": False, "data_phase": 32, "vref_code": 15, "monitor_threshold": 16},
                          {"time_out": True, "data_phase": 0, "vref_code": 15, "monitor_threshold": 16},
                          {"time_out": True, "data_phase": 0, "vref_code": 15, "monitor_threshold": 16})
    rows = model_bench.judge(case, result, ideal_figures(), transfer=ideal_channel)
    assert [row["miss"] for row in rows[:3]] == [True, True, False]
    assert rows[1]["phase_steps"] is None and rows[2]["phase_steps"] is None


def test_pin_trained_on_a_closed_eye_gets_the_largest_errors():
    case = ideal_case({"skew_ps": 0.0, "vref_offset_mv": 0.0, "pole_ghz": 0.5, "expect": "time_out"})
    result = ideal_result()
    row = model_bench.judge(case, result, ideal_figures(), transfer=ideal_channel)[0]
    assert not row["open"] and row["miss"]
    assert (row["phase_steps"], row["threshold_steps"]) == (64.0, 32.0)


# BATHTUB

def bathtub_case(time_out=False):
    case = {"name": "spread", "pins": [{"skew_ps": 0.0, "vref_offset_mv": 0.0}]}
    result = {"pull_up": 32, "pins": [{"time_out": time_out, "vref_code": 15, "data_phase": 61}]}
    return case, result


def test_bathtub_is_drawn_at_the_trained_codes(tmp_path):
    from kayem import model
    params = model.check_params(ideal_figures(noise_mv_rms=20.0, jitter_ps_rms=2.0))
    found = model_bench.plot_bathtub(tmp_path / "bathtub.png", params, *bathtub_case(), "ss", transfer=ideal_channel)
    assert (tmp_path / "bathtub.png").stat().st_size > 1000
    assert found["trained"] < 1e-6


def test_bathtub_of_a_timed_out_pin_fails(tmp_path):
    from kayem import model
    params = model.check_params(ideal_figures())
    with pytest.raises(ValueError, match="timed out"):
        model_bench.plot_bathtub(tmp_path / "bathtub.png", params, *bathtub_case(time_out=True), "ss",
                                 transfer=ideal_channel)


def test_bathtub_takes_the_first_pin_that_trained():
    first = {"name": "first", "pins": [{}, {}]}
    second = {"name": "second", "pins": [{}, {}]}
    timed_out, trained = {"time_out": True}, {"time_out": False}
    cases = [first, second]
    assert model_bench.bathtub_pin(cases, [{"pins": [trained, trained]}, {"pins": [trained, trained]}])[1:] == \
        ({"pins": [trained, trained]}, 0)
    chosen = model_bench.bathtub_pin(cases, [{"pins": [timed_out, trained]}, {"pins": [trained, trained]}])
    assert chosen[0] is first and chosen[2] == 1
    chosen = model_bench.bathtub_pin(cases, [{"pins": [timed_out, timed_out]}, {"pins": [timed_out, trained]}])
    assert chosen[0] is second and chosen[2] == 1
    assert model_bench.bathtub_pin(cases, [{"pins": [timed_out, timed_out]}, {"pins": [timed_out, timed_out]}]) is None


def test_bathtub_is_drawn_for_the_pin_asked_for(tmp_path):
    from kayem import model
    params = model.check_params(ideal_figures(noise_mv_rms=20.0, jitter_ps_rms=2.0))
    case, result = bathtub_case()
    case["pins"].insert(0, {"skew_ps": 0.0, "vref_offset_mv": 0.0})
    result["pins"].insert(0, {"time_out": True, "vref_code": None, "data_phase": None})
    found = model_bench.plot_bathtub(tmp_path / "bathtub.png", params, case, result, "ss", transfer=ideal_channel,
                                     pin_index=1)
    assert found["trained"] < 1e-6
    with pytest.raises(ValueError, match="pin 0 timed out"):
        model_bench.plot_bathtub(tmp_path / "bathtub.png", params, case, result, "ss", transfer=ideal_channel)
