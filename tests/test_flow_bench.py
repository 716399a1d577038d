import pytest

from kayem import flow_bench

CASES = flow_bench.ROOT / "tests" / "cases" / "flow"


def variant(tmp_path, name, old, new, count=1):
    text = (CASES / name).read_text()
    assert text.count(old) >= count
    path = tmp_path / name
    path.write_text(text.replace(old, new, count))
    return path


# SLACK REPORT
def test_slack_is_the_worst_group_of_each_check_and_corner():
    slack, loose = flow_bench.read_slack(CASES / "slack.rpt")
    assert slack == {("setup", "slow"): 12.25, ("hold", "slow"): 11.40,
                     ("setup", "fast"): 373.50, ("hold", "fast"): -6.80}
    assert loose == {"unclocked": 0, "unconstrained": 0, "warnings": []}


def test_warnings_are_kept_apart(tmp_path):
    warning = "[WARNING STA-1062] generated clock wclk source pin wclk missing paths from master clock tx_clk."
    path = variant(tmp_path, "slack.rpt", "setup slow\n", f"setup slow\n{warning}\n")
    slack, loose = flow_bench.read_slack(path)
    assert slack[("setup", "slow")] == 12.25
    assert loose["warnings"] == [warning]


def test_unclocked_pins_and_unconstrained_endpoints_are_counted(tmp_path):
    path = variant(tmp_path, "slack.rpt", "unclocked and unconstrained\n",
                   "unclocked and unconstrained\nWarning: There are 2 unclocked register/latch pins.\n"
                   "  u_a.q_reg/CLK\n  u_b.q_reg/CLK\nWarning: There is 1 unconstrained endpoint.\n  u_b.q_reg/D\n")
    loose = flow_bench.read_slack(path)[1]
    assert (loose["unclocked"], loose["unconstrained"]) == (2, 1)


@pytest.mark.parametrize("old, new, message", [
    (" time 1ps", " time 1ns", "not in ps"),
    ("-6.80 (VIOLATED)", "-6.80 (MET)", "marked"),
    ("34.30 (MET)", "-34.30 (VIOLATED)", "difference"),
    ("max_delay/setup group tx_clk", "min_delay/hold group tx_clk", "under setup"),
], ids=["report_in_ns", "slack_against_its_verdict", "slack_with_a_wrong_sign", "hold_group_under_setup"])
def test_garbled_slack_report_fails(tmp_path, old, new, message):
    with pytest.raises(flow_bench.BenchError, match=message):
        flow_bench.read_slack(variant(tmp_path, "slack.rpt", old, new))


def test_a_corner_without_paths_fails(tmp_path):
    text = (CASES / "slack.rpt").read_text()
    cut = text[:text.index("hold fast")] + "hold fast\nNo paths found.\n" + text[text.index("unclocked and"):]
    path = tmp_path / "slack.rpt"
    path.write_text(cut)
    with pytest.raises(flow_bench.BenchError):
        flow_bench.read_slack(path)


def test_a_missing_check_fails(tmp_path):
    text = (CASES / "slack.rpt").read_text()
    path = tmp_path / "slack.rpt"
    path.write_text(text[:text.index("hold fast")] + text[text.index("unclocked and"):])
    with pytest.raises(flow_bench.BenchError, match="no hold slack at the fast corner"):
        flow_bench.read_slack(path)


def test_a_check_given_twice_fails(tmp_path):
    with pytest.raises(flow_bench.BenchError, match="given twice"):
        flow_bench.read_slack(variant(tmp_path, "slack.rpt", "hold fast", "hold slow"))


@pytest.mark.parametrize("old, new", [("   11.40 (MET)", "   11.40"), ("end of report\n", ""),
                                      ("setup fast", "setup typical")])
def test_a_garbled_or_cut_slack_report_fails(tmp_path, old, new):
    with pytest.raises(flow_bench.BenchError):
        flow_bench.read_slack(variant(tmp_path, "slack.rpt", old, new))


def test_a_missing_slack_report_fails(tmp_path):
    with pytest.raises(flow_bench.BenchError, match="no report"):
        flow_bench.read_slack(tmp_path / "7_kayem_slack.rpt")


# SYNTHESIS STATISTICS
def test_cells_and_flip_flops_from_synthesis():
    assert flow_bench.read_cells(CASES / "synth_stat.txt") == (1245, 831)


@pytest.mark.parametrize("name", ["synth_stat_garbled.txt", "no_such_stat.txt"])
def test_a_garbled_or_missing_statistics_file_fails(name):
    with pytest.raises(flow_bench.BenchError):
        flow_bench.read_cells(CASES / name)


# ROUTE VIOLATIONS
def test_route_violations_are_the_last_count_and_match_the_drc_report():
    assert flow_bench.read_violations(CASES / "route.log", CASES / "route_drc.rpt") == 2


def test_a_drc_report_that_disagrees_with_the_log_fails(tmp_path):
    path = tmp_path / "route_drc.rpt"
    path.write_text("")
    with pytest.raises(flow_bench.BenchError, match="listed against"):
        flow_bench.read_violations(CASES / "route.log", path)


def test_a_route_log_without_a_count_fails(tmp_path):
    path = variant(tmp_path, "route.log", "Number of violations", "Number of shorts", count=3)
    with pytest.raises(flow_bench.BenchError, match="no violation count"):
        flow_bench.read_violations(path, CASES / "route_drc.rpt")


def test_missing_route_reports_fail(tmp_path):
    with pytest.raises(flow_bench.BenchError):
        flow_bench.read_violations(tmp_path / "5_2_route.log", CASES / "route_drc.rpt")
    with pytest.raises(flow_bench.BenchError):
        flow_bench.read_violations(CASES / "route.log", tmp_path / "5_route_drc.rpt")


# THREADS
def test_the_routing_waits_for_all_cores_but_two_and_the_first_part_for_two(monkeypatch):
    monkeypatch.delenv("KAYEM_FLOW_THREADS", raising=False)
    monkeypatch.setenv("KAYEM_CORES", "8")
    assert (flow_bench.threads("cts"), flow_bench.threads("route")) == ((2, 0), (6, 2))
    monkeypatch.setenv("KAYEM_CORES", "2")
    assert (flow_bench.threads("cts"), flow_bench.threads("route")) == ((2, 0), (1, 1))
    monkeypatch.setenv("KAYEM_CORES", "1")
    assert (flow_bench.threads("cts"), flow_bench.threads("route")) == ((1, 0), (1, 0))


def test_flow_threads_set_are_taken_as_set_but_never_more_than_the_pool(monkeypatch):
    monkeypatch.setenv("KAYEM_CORES", "8")
    monkeypatch.setenv("KAYEM_FLOW_THREADS", "3")
    assert flow_bench.threads("route") == (3, 0)
    monkeypatch.setenv("KAYEM_FLOW_THREADS", "12")
    assert flow_bench.threads("route") == (8, 0)


def test_each_part_runs_on_the_cores_it_holds(monkeypatch, tmp_path):
    """A stand-in for flow/run.sh prints its part, its NUM_CORES and the pool's cores held while
    it ran. On an idle pool of eight the routing takes all eight; with two held by ngspice runs it
    runs on the other six; the first part takes two."""
    from kayem import spice
    monkeypatch.setattr(spice, "CORES", tmp_path / "cores")
    monkeypatch.setenv("KAYEM_CORES", "8")
    monkeypatch.delenv("KAYEM_FLOW_THREADS", raising=False)
    script = tmp_path / "run.sh"
    script.write_text('held=0\nfor lock in "$(dirname "$0")"/cores/*.lock; do\n'
                      '  flock -n "$lock" true || held=$((held + 1))\ndone\n'
                      'echo "$2 $NUM_CORES $held"\n')
    monkeypatch.setattr(flow_bench, "RUN", script)
    with open(tmp_path / "flow.log", "w") as log:
        assert flow_bench.run_part(tmp_path / "orfs", "route", log)[0] == 0
        with spice.core(poll=0.01), spice.core(poll=0.01):
            assert flow_bench.run_part(tmp_path / "orfs", "route", log)[0] == 0
        assert flow_bench.run_part(tmp_path / "orfs", "cts", log)[0] == 0
    assert (tmp_path / "flow.log").read_text().split("\n")[:3] == ["route 8 8", "route 6 8", "cts 2 2"]
