import numpy as np
import pytest

from kayem import pi_bench, spice

STEP = pi_bench.STEP_PS
CODES = np.arange(pi_bench.CODES)


def straight(offset=40.0):
    return offset + STEP * CODES


# STEPS AND INL
def test_a_straight_line_has_one_step_everywhere_and_no_inl():
    found = pi_bench.turn_figures(straight())
    assert found["min_step_ps"] == pytest.approx(STEP)
    assert found["inl_steps"] == pytest.approx(0.0, abs=1e-9)


def test_one_reversed_step_is_the_smallest():
    phase = straight()
    phase[70] -= 1.5 * STEP
    found = pi_bench.turn_figures(phase)
    assert found["min_step_ps"] == pytest.approx(-0.5 * STEP)


def test_a_short_wrap_is_the_smallest_step():
    phase = straight()
    phase[127] += 0.75 * STEP
    assert pi_bench.turn_figures(phase)["min_step_ps"] == pytest.approx(0.25 * STEP)


def test_a_bowed_line_gives_its_bow_against_the_mean():
    # a half sine of 3 steps, whose distance from its own mean is largest at the ends or the top
    bow = 3 * STEP * np.sin(np.pi * CODES / pi_bench.CODES)
    found = pi_bench.turn_figures(straight() + bow)
    expected = np.abs(bow - bow.mean()).max() / STEP
    assert found["inl_steps"] == pytest.approx(expected, rel=1e-6)
    assert 1.5 < found["inl_steps"] < 3.0


def test_a_steeper_line_shows_its_slope_as_inl():
    phase = 40.0 + 2 * STEP * CODES
    found = pi_bench.turn_figures(phase)
    assert found["inl_steps"] == pytest.approx(63.5, rel=1e-6)


# WRAP
def test_a_turn_with_a_quarter_a_period_away_is_unwrapped():
    phase = straight()
    phase[64:96] -= pi_bench.TURN_PS
    phase[96:] += pi_bench.TURN_PS
    line = pi_bench.unwrap_turn(phase)
    assert line == pytest.approx(list(straight()))
    assert pi_bench.turn_figures(phase) == pytest.approx(pi_bench.turn_figures(straight()))


def test_quadrants_out_of_order_are_not_unwrapped_into_a_monotonic_turn():
    quadrant = pi_bench.TURN_PS / 4
    order = [0, 2, 1, 3]
    phase = np.concatenate([order[k] * quadrant + STEP * np.arange(32) for k in range(4)])
    assert pi_bench.turn_figures(phase)["min_step_ps"] < 0


# MISSING OR GARBLED TABLES
def quarter_logs(phase):
    found = {}
    for quarter in range(pi_bench.QUARTERS):
        codes = range(32 * quarter, 32 * quarter + 32)
        found[f"pi{quarter}"] = {f"phase_ps_{code}": phase[code] for code in codes}
        found[f"pi{quarter}"].update({"p90_error_ps": 0.5 * (quarter - 2), "pi_power_uw": 500.0 + quarter,
                                      "failed_edges": 0})
    return found


def test_the_table_is_read_in_code_order_from_the_four_quarters():
    found = quarter_logs(straight())
    assert pi_bench.table(found) == pytest.approx(list(straight()))
    figures = pi_bench.combine(found)
    assert figures["min_step_ps"] == pytest.approx(STEP)
    assert figures["p90_error_ps"] == pytest.approx(-1.0)
    assert figures["pi_power_uw"] == pytest.approx(501.5)


def test_the_worst_quadrature_error_is_picked_in_either_order():
    for first, second in ((0.8, -1.2), (-1.2, 0.8)):
        found = quarter_logs(straight())
        for quarter in range(4):
            found[f"pi{quarter}"]["p90_error_ps"] = 0.1
        found["pi1"]["p90_error_ps"] = first
        found["pi3"]["p90_error_ps"] = second
        assert pi_bench.combine(found)["p90_error_ps"] == pytest.approx(-1.2)


def test_a_missing_code_fails():
    found = quarter_logs(straight())
    del found["pi2"]["phase_ps_77"]
    with pytest.raises(spice.SimulationError):
        pi_bench.table(found)
    with pytest.raises(ValueError):
        pi_bench.turn_figures(np.delete(straight(), 77))


def test_a_garbled_code_fails():
    phase = straight()
    phase[5] = np.nan
    with pytest.raises(ValueError):
        pi_bench.turn_figures(phase)


def test_a_failed_edge_reads_a_whole_period_back():
    found = quarter_logs(straight())
    found["pi1"]["failed_edges"] = 1
    assert pi_bench.combine(found)["min_step_ps"] == pytest.approx(-pi_bench.TURN_PS)


def test_the_deck_takes_the_quarter_and_the_monitor_switch(tmp_path):
    where = {"header": "header.sp", "netlist": "netlist.sp"}
    deck = pi_bench.quarter_deck(where, 3, monitor=True)
    assert ".param code_first = 96" in deck and ".param code_count = 32" in deck
    assert ".param monitor_table = 1" in deck
    assert ".param monitor_table = 0" in pi_bench.quarter_deck(where, 0)
    assert ".param time_step = 1p" in deck


# WHAT THE BENCH PRINTS
def run_main(monkeypatch, tmp_path, found):
    from kayem import lane
    monkeypatch.setattr(lane, "corner", lambda: {"folder": tmp_path})
    monkeypatch.setattr(pi_bench, "run_quarters", lambda where, folder: found)
    return pi_bench.main()


def test_a_clean_turn_prints_its_figures_and_table(monkeypatch, tmp_path, capsys):
    assert run_main(monkeypatch, tmp_path, quarter_logs(straight())) == 0
    found = spice.figures(capsys.readouterr().out)
    assert found["min_step_ps"] == pytest.approx(STEP, rel=1e-5)
    assert found["inl_steps"] == pytest.approx(0.0, abs=1e-5)
    assert found["failed_edges"] == 0
    assert found["phase_ps_127"] == pytest.approx(straight()[127], rel=1e-5)


@pytest.mark.parametrize("quarter", ["pi0", "pi3"])
def test_a_missed_edge_prints_the_failure_alone_and_fails(monkeypatch, tmp_path, capsys, quarter):
    logs = quarter_logs(straight())
    logs[quarter]["failed_edges"] = 2
    assert run_main(monkeypatch, tmp_path, logs) != 0
    out = capsys.readouterr()
    assert spice.figures(out.out) == {"failed_edges": 2}
    assert "=" not in out.err and "not found" in out.err


def test_a_quarter_without_its_edge_count_fails(monkeypatch, tmp_path):
    logs = quarter_logs(straight())
    del logs["pi2"]["failed_edges"]
    with pytest.raises(spice.SimulationError):
        run_main(monkeypatch, tmp_path, logs)




def test_the_characterisation_sweeps_its_quarters_at_its_own_step():
    where = {"header": "header.sp", "netlist": "netlist.sp"}
    decks = pi_bench.quarter_decks(where, monitor=True, step="2p")
    assert sorted(decks) == pi_bench.quarter_names()
    for deck in decks.values():
        assert ".param time_step = 2p" in deck and ".param time_step = 1p" not in deck
        assert ".param monitor_table = 1" in deck
