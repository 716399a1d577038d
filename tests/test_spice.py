import numpy as np
import pytest

from kayem import spice
from kayem.stimulus import UI, code_bits, nrz_pwl, pwl_of_time, pwl_text, steps_pwl

CASES = spice.ROOT / "tests" / "cases"


# FIGURES FROM A LOG
def test_figures_reads_names_and_numbers():
    text = "gain = 1.25\nnoise\nlsb_mv = -3.5e-1 extra\nnot a = figure\ngain = 2\n"
    found = spice.figures(text)
    assert found == {"gain": 2.0, "lsb_mv": -0.35}


def test_require_fails_on_a_missing_or_nan_figure():
    with pytest.raises(spice.SimulationError):
        spice.require({"a": 1.0}, ["a", "b"], "bench")
    with pytest.raises(spice.SimulationError):
        spice.require({"a": float("nan")}, ["a"], "bench")


# WAVEFORM TABLES
def test_read_table_returns_columns_by_name():
    time, waves = spice.read_table(CASES / "spice_table.txt", ["v(a)", "i(vdd)"])
    assert np.allclose(time, [0, 1e-12, 2e-12])
    assert np.allclose(waves["v(a)"], [0.0, 0.35, 0.7])
    assert np.allclose(waves["i(vdd)"], [-1e-3, -2e-3, -3e-3])


@pytest.mark.parametrize("name", ["spice_table_garbled.txt", "spice_table_missing.txt"])
def test_read_table_refuses_a_garbled_or_missing_file(name):
    with pytest.raises((spice.SimulationError, ValueError)):
        spice.read_table(CASES / name, ["v(a)", "i(vdd)"])


def test_read_table_refuses_other_columns():
    with pytest.raises(spice.SimulationError):
        spice.read_table(CASES / "spice_table.txt", ["v(b)", "i(vdd)"])


# BENCH SOURCES
def test_nrz_edges_are_centred_on_bit_boundaries():
    points = nrz_pwl([0, 1, 1, 0], 0.0, 0.7, edge=20e-12)
    assert points[1] == pytest.approx((UI - 10e-12, 0.0))
    assert points[2] == pytest.approx((UI + 10e-12, 0.7))
    assert points[3] == pytest.approx((3 * UI - 10e-12, 0.7))
    assert points[4] == pytest.approx((3 * UI + 10e-12, 0.0))


def test_nrz_refuses_non_binary_bits():
    with pytest.raises(ValueError):
        nrz_pwl([0, 2, 1], 0.0, 0.7)
    with pytest.raises(ValueError):
        nrz_pwl([], 0.0, 0.7)


def test_steps_and_code_bits():
    assert steps_pwl([0.0, 0.7], [1e-9]) == [(0.0, 0.0), (1e-9, 0.0), (1e-9 + 20e-12, 0.7)]
    assert code_bits(5, 5) == [1, 0, 1, 0, 0]
    with pytest.raises(ValueError):
        code_bits(32, 5)
    with pytest.raises(ValueError):
        pwl_text([(0.0, 0.0), (0.0, 0.7)])


def test_pwl_of_time_keeps_the_corners_of_pwl_text():
    points = [(0.0, 0.0), (1e-9, 0.0), (1.02e-9, 0.7)]
    assert pwl_of_time(points) == "pwl(time, 0.0000e+00, 0, 1.0000e-09, 0, 1.0200e-09, 0.7)"
    with pytest.raises(ValueError):
        pwl_of_time([(1e-9, 0.0), (0.0, 0.7)])
    with pytest.raises(ValueError):
        pwl_of_time([(0.0, 0.7)])


def test_pwl_of_time_follows_a_pwl_source(tmp_path):
    points = nrz_pwl([0, 1, 1, 0], 0.0, 0.7, edge=20e-12)
    deck = (f"pwl of time\nva a 0 {pwl_text(points)}\nra a 0 1k\nbb b 0 v={pwl_of_time(points)}\nrb b 0 1k\n"
            ".tran 1p 400p\n.control\nrun\n"
            "meas tran a_mid find v(a) at=78.125p\nmeas tran b_mid find v(b) at=78.125p\n"
            "meas tran a_high find v(a) at=200p\nmeas tran b_high find v(b) at=200p\n"
            "meas tran b_fall find v(b) at=234.375p\n.endc\n.end\n")
    found = spice.figures(spice.run(deck, tmp_path, "pwl"))
    # halfway up the first edge, on the high level, and halfway down the last edge
    assert found["b_mid"] == pytest.approx(0.35, abs=1e-3)
    assert found["b_mid"] == pytest.approx(found["a_mid"], abs=1e-3)
    assert found["b_high"] == pytest.approx(found["a_high"], abs=1e-6) == pytest.approx(0.7)
    assert found["b_fall"] == pytest.approx(0.35, abs=1e-3)


# RUNNING NGSPICE
def test_run_returns_the_printed_figures(tmp_path):
    deck = ("divider\nv1 top 0 1\nr1 top mid 3k\nr2 mid 0 1k\n.op\n.control\nrun\n"
            "let mid = v(mid)\necho \"mid_v = $&mid\"\n.endc\n.end\n")
    text = spice.run(deck, tmp_path, "divider")
    assert spice.figures(text)["mid_v"] == pytest.approx(0.25)
    # the run's own CPU time is filed beside its log
    assert 0.0 <= float((tmp_path / "divider.cpu_s").read_text()) < 10.0


def test_run_takes_only_a_known_priority(tmp_path):
    with pytest.raises(ValueError):
        spice.run("x\n.end\n", tmp_path, "x", "soon")
    assert not (tmp_path / "x.sp").exists()
    assert spice.POLL_S["lane"] < spice.POLL_S["chain"] < spice.POLL_S["alone"]


def test_run_fails_on_an_error_in_the_deck(tmp_path):
    deck = "broken\nv1 top 0 1\nx1 top 0 nothing\n.op\n.end\n"
    with pytest.raises(spice.SimulationError):
        spice.run(deck, tmp_path, "broken")


def test_pauses_excuse_only_their_own_interruptions():
    lines = ["1: condition met: stop  when time > 2.5e-09", "doAnalyses: pause requested", "",
             "simulation interrupted", "2: condition met: stop  when time > 3e-09",
             "tran simulation interrupted", "x = 1"]
    assert spice.without_pauses(lines) == lines[:3] + [lines[4], "x = 1"]
    # an interruption beyond the stops, or one by an error, stays
    extra = lines + ["simulation interrupted", "Simulation interrupted due to error!"]
    kept = spice.without_pauses(extra)
    assert "simulation interrupted" in kept and "Simulation interrupted due to error!" in kept
    assert spice.without_pauses(["simulation interrupted"]) == ["simulation interrupted"]


def test_a_stop_on_a_node_excuses_its_pause():
    lines = ["3 : condition met: stop  when v(p0) > 0.35", "simulation interrupted", "x = 1"]
    assert spice.without_pauses(lines) == [lines[0], "x = 1"]
    assert spice.without_pauses(["stop when v(p0) > 0.35", "simulation interrupted"])[-1] == "simulation interrupted"


def test_cpu_seconds_counts_the_runs_it_waited_for():
    import subprocess
    import sys
    import time
    before = spice.cpu_seconds()
    start = time.monotonic()
    subprocess.run([sys.executable, "-c", "sum(range(3 * 10**7))"], check=True)
    wall = time.monotonic() - start
    spent = spice.cpu_seconds() - before
    assert 0.2 * wall < spent < 2.0 * wall + 0.05


def test_runs_share_the_cores(monkeypatch, tmp_path):
    """With one core, a second holder waits until the first lets go; with two, both hold."""
    import threading
    monkeypatch.setattr(spice, "CORES", tmp_path / "cores")
    monkeypatch.setenv("KAYEM_CORES", "1")
    order = []

    def second():
        with spice.core(poll=0.01):
            order.append("second")

    with spice.core(poll=0.01) as index:
        assert index == 0
        waiting = threading.Thread(target=second)
        waiting.start()
        waiting.join(0.3)
        assert waiting.is_alive() and order == []
        order.append("first")
    waiting.join(5)
    assert order == ["first", "second"]

    monkeypatch.setenv("KAYEM_CORES", "2")
    with spice.core(poll=0.01) as first, spice.core(poll=0.01) as other:
        assert {first, other} == {0, 1}


def test_a_holder_of_several_cores_gathers_them_as_they_come_free(monkeypatch, tmp_path):
    """With three cores and one held by a run, two more are held at once, and a third waits until
    the run lets go; the cores held are distinct."""
    import threading
    monkeypatch.setattr(spice, "CORES", tmp_path / "cores")
    monkeypatch.setenv("KAYEM_CORES", "3")
    held = []
    with spice.core(poll=0.01) as taken:
        with spice.cores(2, poll=0.01) as two:
            assert len(two) == 2 and taken not in two

        def third():
            with spice.cores(3, poll=0.01) as three:
                held.append(three)

        waiting = threading.Thread(target=third)
        waiting.start()
        waiting.join(0.3)
        assert waiting.is_alive() and held == []
    waiting.join(5)
    assert held == [[0, 1, 2]]


def test_a_holder_of_several_cores_lets_them_all_go(monkeypatch, tmp_path):
    monkeypatch.setattr(spice, "CORES", tmp_path / "cores")
    monkeypatch.setenv("KAYEM_CORES", "2")
    with spice.cores(2, poll=0.01) as both:
        assert both == [0, 1]
    with spice.core(poll=0.01) as first, spice.core(poll=0.01) as other:
        assert {first, other} == {0, 1}


def test_a_holder_takes_more_cores_only_as_far_as_they_are_free(monkeypatch, tmp_path):
    """With four cores and one held by a run, two asked and two more allowed hold three."""
    monkeypatch.setattr(spice, "CORES", tmp_path / "cores")
    monkeypatch.setenv("KAYEM_CORES", "4")
    with spice.core(poll=0.01) as taken:
        with spice.cores(2, poll=0.01, more=2) as held:
            assert len(held) == 3 and taken not in held
        with spice.cores(2, poll=0.01, more=0) as held:
            assert len(held) == 2


@pytest.mark.parametrize("count, more", [(0, 0), (3, 0), (1, -1)])
def test_more_cores_than_the_pool_or_none_fail(monkeypatch, tmp_path, count, more):
    monkeypatch.setattr(spice, "CORES", tmp_path / "cores")
    monkeypatch.setenv("KAYEM_CORES", "2")
    with pytest.raises(ValueError, match="asked of a pool"):
        with spice.cores(count, poll=0.01, more=more):
            pass
