from pathlib import Path

import numpy as np
import pytest

from kayem import mismatch_bench, spice

CASES = Path(__file__).parent / "cases"


# NETLIST
def test_every_device_gets_its_own_sigma():
    netlist = (".subckt leg a b vss units=1\n"
               "Nup a b vss vss nmos_lvt l=20n nfin={14*units}\n"
               "Rup a b {100*rfactor}\n"
               "ndown b a vss vss pmos_lvt l=20n nfin=4\n"
               ".ends leg\n")
    text, devices = mismatch_bench.mismatched(netlist)
    lines = text.splitlines()
    assert devices == 2
    assert lines[1].endswith("nfin={14*units} delvtrand={agauss(0, 0.015/sqrt(14*units), 1)}")
    assert lines[3].endswith("nfin=4 delvtrand={agauss(0, 0.015/sqrt(4), 1)}")
    assert lines[2] == "Rup a b {100*rfactor}"


def test_a_device_without_fins_or_a_netlist_without_devices_fails():
    with pytest.raises(ValueError):
        mismatch_bench.mismatched("Nup a b vss vss nmos_lvt l=20n\n")
    with pytest.raises(ValueError):
        mismatch_bench.mismatched("Nup a b vss vss nmos_lvt nfin=2 delvtrand=0.01\n")
    with pytest.raises(ValueError):
        mismatch_bench.mismatched("Rup a b 1k\n")


def test_each_run_brings_its_own_seed_ahead_of_the_cells():
    header = "* tt\n.include models.pm\n.option seed=1 \n.options reltol=1e-3 SEED = 5\n.temp 25\n"
    assert mismatch_bench.seedless(header) == "* tt\n.include models.pm\n.options reltol=1e-3 \n.temp 25\n"
    assert mismatch_bench.seeded("cells.sp", 107) == ".options seed=107\n.include cells.sp\n"


# SOURCES
def test_ramp_covers_the_pad_span_at_its_rate():
    points = mismatch_bench.ramp_points()
    times, volts = np.array(points).T
    assert volts[0] == pytest.approx(-0.096) and volts[-1] == pytest.approx(0.096)
    assert np.all(np.diff(times) > 0)
    # 8 mV a cycle at the pad through the middle is 16 mV at the source, 16 mV outside
    middle = (volts[3] - volts[2]) / (times[3] - times[2])
    assert volts[2] == pytest.approx(-0.032) and volts[3] == pytest.approx(0.032)
    assert middle * mismatch_bench.PERIOD == pytest.approx(0.016)
    outer = (volts[2] - volts[1]) / (times[2] - times[1])
    assert outer * mismatch_bench.PERIOD == pytest.approx(0.032)
    assert mismatch_bench.ramp_stop() > times[-1] + mismatch_bench.PERIOD + mismatch_bench.DECISION_DELAY
    text = mismatch_bench.sources(107, 42)
    assert "seed" not in text.replace("seed 107", "")
    assert "Vpu1 pu1 0 {vdd}" in text and "Vpu3 pu3 0 {vdd}" in text and "Vpu5 pu5 0 {vdd}" in text
    assert "Vpu0 pu0 0 0" in text and "Vpu2 pu2 0 0" in text and "Vpu4 pu4 0 0" in text
    with pytest.raises(ValueError):
        mismatch_bench.sources(107, 64)


# THRESHOLDS
def linear_ramp(threshold_v, slope=10.0, step=0.008, start=-0.024, count=7):
    inputs = start + step * np.arange(count)
    decisions = (inputs > threshold_v).astype(int)
    return inputs, decisions, slope * (inputs - threshold_v)


def test_threshold_known_answer_in_any_order():
    inputs, decisions, responses = linear_ramp(0.0031)
    assert mismatch_bench.threshold(inputs, decisions, responses) == pytest.approx(0.0031, abs=1e-9)
    order = [4, 0, 6, 2, 1, 5, 3]
    shuffled = mismatch_bench.threshold(inputs[order], decisions[order], responses[order])
    assert shuffled == pytest.approx(0.0031, abs=1e-9)
    inputs, decisions, responses = linear_ramp(-0.0147)
    assert mismatch_bench.threshold(inputs, decisions, responses) == pytest.approx(-0.0147, abs=1e-9)


def test_a_decision_at_the_threshold_that_fell_early_keeps_the_crossing():
    # the imbalance is still negative at -10.6 mV, but the decision there came out 1
    inputs = np.array([-18.6, -10.6, -2.7, 5.3]) * 1e-3
    decisions = np.array([0, 1, 1, 1])
    responses = np.array([-109, -1, 84, 167]) * 1e-3
    found = mismatch_bench.threshold(inputs, decisions, responses)
    assert found == pytest.approx(-10.6e-3 + 7.9e-3 / 85, abs=1e-9)


def test_imbalance_of_the_wrong_sign_gives_the_bracket_middle():
    inputs, decisions, responses = linear_ramp(0.0031)
    found = mismatch_bench.threshold(inputs, decisions, -responses)
    assert found == pytest.approx(0.004)


def test_threshold_rejects_a_ramp_that_misses_it_or_garbled_input():
    inputs, decisions, responses = linear_ramp(0.030)
    with pytest.raises(ValueError):
        mismatch_bench.threshold(inputs, decisions, responses)
    inputs, decisions, responses = linear_ramp(0.0031)
    with pytest.raises(ValueError):
        mismatch_bench.threshold(inputs[:-1], decisions, responses)
    broken = responses.copy()
    broken[2] = np.nan
    with pytest.raises(ValueError):
        mismatch_bench.threshold(inputs, decisions, broken)
    with pytest.raises(ValueError):
        mismatch_bench.threshold(inputs, decisions * 2, responses)
    with pytest.raises(ValueError):
        mismatch_bench.threshold([], [], [])


# SAMPLES FROM A RAMP TABLE
def synthetic_table(thresholds, codes=(15, 16), supply=0.7, step=1e-12):
    """Waveforms of an ideal receiver on the bench's ramp: every latch's common mode falls
    through half supply 8 ps after its edge, with an imbalance of 10 V/V times the input less
    its threshold, and q holds the decision. thresholds maps s0..s3 and each monitor code."""
    start, stop = mismatch_bench.ramp_window()
    time = np.arange(0.0, stop + 0.5e-9, step)
    points = np.array(mismatch_bench.ramp_points())
    pad = 0.55 + mismatch_bench.PAD_SHARE * np.interp(time, points[:, 0], points[:, 1])
    vref = np.full_like(time, 0.55)
    table = {"v(pad)": pad, "v(xrx.vref)": vref}
    cycle = np.floor((time - mismatch_bench.FIRST_EDGE + 60e-12) / mismatch_bench.PERIOD)
    code = np.where(cycle % 2 == 1, codes[1], codes[0])
    for bit in range(mismatch_bench.CODE_BITS):
        table[f"v(tc{bit})"] = supply * ((code >> bit) & 1).astype(float)
    for name, latch in mismatch_bench.LATCH.items():
        setb, resetb = np.full_like(time, supply), np.full_like(time, supply)
        q = np.zeros_like(time)
        phase = mismatch_bench.SAMPLERS[name]
        for edge_cycle in range(-1, int(stop / mismatch_bench.PERIOD) + 2):
            edge = mismatch_bench.FIRST_EDGE + (edge_cycle + phase) * mismatch_bench.PERIOD
            if edge < 0:
                continue
            level = np.interp(edge, time, pad - vref)
            if name == "sm":
                sample_code = codes[1] if edge_cycle % 2 else codes[0]
                limit = thresholds[f"monitor_{sample_code}"]
            else:
                limit = thresholds[name]
            imbalance = 10.0 * (level - limit)
            window = (time >= edge) & (time < edge + 40e-12)
            fall = supply - (time[window] - edge) / 8e-12 * supply / 2
            setb[window] = fall - imbalance / 2
            resetb[window] = fall + imbalance / 2
            q[time >= edge + 30e-12] = supply if level > limit else 0.0
        table[f"v({latch}.setb)"], table[f"v({latch}.resetb)"], table[f"v({name})"] = setb, resetb, q
    return time, table


def test_offsets_from_a_synthetic_ramp():
    thresholds = {"s0": 0.0012, "s1": -0.0063, "s2": 0.0151, "s3": -0.0152,
                  "monitor_15": -0.0071, "monitor_16": 0.0039}
    time, table = synthetic_table(thresholds)
    found = mismatch_bench.offsets(time, table, 16, 0.7)
    for name, value in thresholds.items():
        assert found[name] == pytest.approx(value, abs=0.05e-3), name
    assert mismatch_bench.trimmed_residual(found, 16) == pytest.approx(-0.0016, abs=0.05e-3)


def test_offsets_fail_when_the_monitor_took_other_codes():
    thresholds = {"s0": 0.0012, "s1": -0.0063, "s2": 0.0151, "s3": -0.0152,
                  "monitor_15": -0.0071, "monitor_16": 0.0039}
    time, table = synthetic_table(thresholds)
    with pytest.raises(ValueError):
        mismatch_bench.offsets(time, table, 17, 0.7)
    short = {name: values[time < 1.0e-9] for name, values in table.items()}
    with pytest.raises(ValueError):
        mismatch_bench.offsets(time[time < 1.0e-9], short, 16, 0.7)


# FIGURES
def test_sampler_figure_is_mean_magnitude_plus_three_sigma():
    values = np.array([[1.0, 3.0], [-2.0, 6.0]])
    expected = abs(values.mean()) + 3 * values.std(ddof=1)
    assert mismatch_bench.sampler_figure(values) == pytest.approx(expected)
    assert mismatch_bench.sampler_figure(-values) == pytest.approx(expected)
    assert mismatch_bench.sampler_figure([2.0, 4.0]) == pytest.approx(3.0 + 3 * np.sqrt(2.0))
    with pytest.raises(ValueError):
        mismatch_bench.sampler_figure([1.0])
    with pytest.raises(ValueError):
        mismatch_bench.sampler_figure([1.0, np.nan])


def test_worst_takes_the_largest_magnitude_in_either_order():
    assert mismatch_bench.worst([1.5, -4.25]) == 4.25
    assert mismatch_bench.worst([-4.25, 1.5]) == 4.25
    assert mismatch_bench.worst([3.0, 0.5]) == 3.0
    with pytest.raises(ValueError):
        mismatch_bench.worst([])
    with pytest.raises(ValueError):
        mismatch_bench.worst([1.0, np.inf])


def test_zq_error_is_the_worst_of_three_impedances_in_either_order():
    first = {"pull_up_ohm": 51.0, "pull_down_ohm": 47.5, "termination_ohm": 50.5}
    second = {"pull_up_ohm": 53.0, "pull_down_ohm": 49.0, "termination_ohm": 52.0}
    assert mismatch_bench.zq_error_pct([first, second]) == pytest.approx(6.0)
    assert mismatch_bench.zq_error_pct([second, first]) == pytest.approx(6.0)
    assert mismatch_bench.zq_error_pct([first]) == pytest.approx(5.0)
    with pytest.raises(ValueError):
        mismatch_bench.zq_error_pct([{"pull_up_ohm": 51.0, "pull_down_ohm": 47.5}])
    with pytest.raises(ValueError):
        mismatch_bench.zq_error_pct([dict(first, termination_ohm=np.nan)])
    with pytest.raises(ValueError):
        mismatch_bench.zq_error_pct([])


def test_residual_is_the_half_code_mean():
    found = {"monitor_15": -0.006, "monitor_16": 0.0045}
    assert mismatch_bench.trimmed_residual(found, 16) == pytest.approx(-0.00075)
    with pytest.raises(KeyError):
        mismatch_bench.trimmed_residual(found, 17)


# LOGS
def test_trim_result_reads_the_log():
    text = (CASES / "mismatch_log.txt").read_text()
    assert mismatch_bench.trim_result(text, 101) == (16, pytest.approx(-1.79347))


@pytest.mark.parametrize("case", ["mismatch_log_no_trim.txt", "mismatch_log_trim_failed.txt",
                                  "mismatch_log_garbled.txt"])
def test_trim_result_fails_on_a_failed_or_garbled_log(case):
    with pytest.raises(spice.SimulationError):
        mismatch_bench.trim_result((CASES / case).read_text(), 101)
