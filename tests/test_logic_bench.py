import shutil

import pytest

from kayem import logic_bench

CASES = logic_bench.ROOT / "tests" / "cases"


def outside_pytest(monkeypatch):
    # cocotb's runner judges the results itself when it sees pytest, which the bench never does
    monkeypatch.delenv("PYTEST_CURRENT_TEST", raising=False)


# RESULTS FILES
def test_results_give_every_case_and_the_failed_one():
    names, failed = logic_bench.read_results(CASES / "logic_results_one_failed.xml")
    assert names == ["counts_five", "wraps_after_fifteen", "expects_a_wrong_count", "reports_two_unknown_outputs"]
    assert failed == ["expects_a_wrong_count"]


def test_an_error_counts_as_a_failed_case():
    names, failed = logic_bench.read_results(CASES / "logic_results_error.xml")
    assert len(names) == 3
    assert failed == ["wraps_after_fifteen", "expects_a_wrong_count"]


@pytest.mark.parametrize("name", ["logic_results_garbled.xml", "logic_results_empty.xml", "no_such_results.xml"])
def test_a_garbled_empty_or_missing_results_file_fails(name):
    with pytest.raises(logic_bench.BenchError):
        logic_bench.read_results(CASES / name)


def test_a_garbled_figure_fails():
    with pytest.raises(logic_bench.BenchError):
        logic_bench.read_figures(CASES / "logic_figures_garbled.txt")


# TEST MODULE SETTINGS
def test_settings_read_toplevel_and_parameters(tmp_path):
    path = tmp_path / "test_sample.py"
    path.write_text('TOPLEVEL = "rx_gear"\nPARAMETERS = {"PINS": 4, "SKEW": 2}\n')
    assert logic_bench.settings(path) == ("rx_gear", {"PINS": 4, "SKEW": 2})


@pytest.mark.parametrize("text", ['PARAMETERS = {"PINS": 4}\n', 'TOPLEVEL = name()\n',
                                  'TOPLEVEL = "prbs"\nPARAMETERS = [4]\n', 'TOPLEVEL = "prbs\n'])
def test_settings_without_a_literal_toplevel_fail(tmp_path, text):
    path = tmp_path / "test_sample.py"
    path.write_text(text)
    with pytest.raises(logic_bench.BenchError):
        logic_bench.settings(path)


def test_packages_come_first(tmp_path):
    for name in ("rtl/alpha.sv", "rtl/kayem_registers_pkg.sv", "rtl/zeta.sv", "tb/logic/wrapper.sv"):
        (tmp_path / name).parent.mkdir(parents=True, exist_ok=True)
        (tmp_path / name).write_text("")
    assert [path.name for path in logic_bench.sources(tmp_path)] == \
        ["kayem_registers_pkg.sv", "alpha.sv", "zeta.sv", "wrapper.sv"]


# COUNTING
def test_a_module_that_did_not_run_counts_as_one_failure():
    outcomes = [
        logic_bench.Outcome("test_a", cases=5, failed=["x", "y"]),
        logic_bench.Outcome("test_b", error="build failed"),
        logic_bench.Outcome("test_reset", cases=1, figures={"unknown_outputs": 3}),
    ]
    assert logic_bench.summarise(outcomes) == {"cases": 6, "failures": 3, "unknown_outputs": 3}


def test_two_modules_reporting_unknown_outputs_fail():
    outcomes = [logic_bench.Outcome("test_a", cases=1, figures={"unknown_outputs": 0}),
                logic_bench.Outcome("test_b", cases=1, figures={"unknown_outputs": 0})]
    with pytest.raises(logic_bench.BenchError):
        logic_bench.summarise(outcomes)


# ICARUS RUNS
def test_a_module_runs_with_its_known_failure(tmp_path, monkeypatch):
    outside_pytest(monkeypatch)
    outcome = logic_bench.run_module(CASES / "logic_counter_cases.py", tmp_path, [CASES / "logic_counter.sv"])
    assert outcome.error == ""
    assert outcome.cases == 4
    assert outcome.failed == ["expects_a_wrong_count"]
    assert outcome.figures == {"unknown_outputs": 2}


@pytest.mark.parametrize("module, source", [("logic_broken_cases.py", "logic_broken.sv"),
                                            ("logic_no_toplevel_cases.py", "logic_counter.sv")])
def test_a_module_that_does_not_build_fails(tmp_path, monkeypatch, module, source):
    outside_pytest(monkeypatch)
    outcome = logic_bench.run_module(CASES / module, tmp_path, [CASES / source])
    assert outcome.error.startswith("build failed")
    assert logic_bench.summarise([outcome])["failures"] == 1


def test_a_simulator_that_stops_under_a_case_fails(tmp_path, monkeypatch):
    outside_pytest(monkeypatch)
    outcome = logic_bench.run_module(CASES / "logic_crash_cases.py", tmp_path, [CASES / "logic_counter.sv"])
    assert outcome.error
    assert logic_bench.summarise([outcome])["failures"] == 1


def project(tmp_path, modules):
    (tmp_path / "rtl").mkdir()
    (tmp_path / "tb" / "logic").mkdir(parents=True)
    shutil.copy(CASES / "logic_counter.sv", tmp_path / "rtl")
    for name, source in modules.items():
        shutil.copy(CASES / source, tmp_path / "tb" / "logic" / name)
    return tmp_path


def test_the_bench_prints_its_figures(tmp_path, capsys, monkeypatch):
    outside_pytest(monkeypatch)
    root = project(tmp_path, {"test_counter.py": "logic_counter_cases.py"})
    assert logic_bench.main([], root) == 0
    printed = capsys.readouterr().out
    assert "cases = 4\n" in printed
    assert "failures = 1\n" in printed
    assert "unknown_outputs = 2\n" in printed
    assert "missed case test_counter.expects_a_wrong_count" in printed
    assert "cpu_s = " in printed


def test_the_bench_fails_without_the_reset_figure_or_with_a_crash(tmp_path, capsys, monkeypatch):
    outside_pytest(monkeypatch)
    root = project(tmp_path, {"test_crash.py": "logic_crash_cases.py"})
    assert logic_bench.main([], root) == 1
    printed = capsys.readouterr().out
    assert "failures = 1\n" in printed
    assert "unknown_outputs" not in printed
