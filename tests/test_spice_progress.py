import re

import pytest

from kayem import spice

DIVIDER = ("divider\nv1 top 0 1\nr1 top mid 3k\nr2 mid 0 1k\n.op\n.control\nrun\n"
           "let mid = v(mid)\necho \"mid_v = $&mid\"\n.endc\n.end\n")
BROKEN = "broken\nv1 top 0 1\nx1 top 0 nothing\n.op\n.end\n"


def progress_lines(text):
    return [line for line in text.splitlines() if line.startswith("ngspice ")]


def test_a_run_says_when_it_starts_and_ends_with_its_cpu_time(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    text = spice.run(DIVIDER, tmp_path / "characterisation", "divider")
    printed = capsys.readouterr()
    assert printed.out == ""
    lines = progress_lines(printed.err)
    assert lines[0] == "ngspice characterisation/divider started"
    ended = re.fullmatch(r"ngspice characterisation/divider ended after ([0-9.]+) CPU s, ([0-9]+) s wall", lines[1])
    assert ended
    filed = float((tmp_path / "characterisation" / "divider.cpu_s").read_text())
    assert float(ended.group(1)) == filed
    # nothing that signoff would take for a figure or an error
    assert all("=" not in line and "error" not in line.lower() for line in lines)
    assert spice.figures(text)["mid_v"] == 0.25


def test_a_run_outside_the_bench_folder_goes_by_its_name(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "bench"))
    spice.run(DIVIDER, tmp_path / "elsewhere", "divider")
    assert progress_lines(capsys.readouterr().err)[0] == "ngspice divider started"


def test_a_failed_run_says_so(tmp_path, capsys):
    with pytest.raises(spice.SimulationError):
        spice.run(BROKEN, tmp_path, "broken")
    lines = progress_lines(capsys.readouterr().err)
    assert lines[0].endswith("broken started")
    assert re.fullmatch(r"ngspice broken failed after [0-9.]+ CPU s, [0-9]+ s wall", lines[1])
