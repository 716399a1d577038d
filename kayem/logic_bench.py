import ast
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path
from xml.etree import ElementTree

from kayem import spice

ROOT = Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\d+)\s*$")


class BenchError(RuntimeError):
    pass


@dataclass
class Outcome:
    module: str
    cases: int = 0
    failed: list = field(default_factory=list)
    figures: dict = field(default_factory=dict)
    error: str = ""


def sources(root=ROOT):
    """Every rtl/*.sv and tb/logic/*.sv, packages first so that Icarus knows them before use."""
    found = sorted((root / "rtl").glob("*.sv")) + sorted((root / "tb" / "logic").glob("*.sv"))
    return [path for path in found if path.stem.endswith("_pkg")] + \
           [path for path in found if not path.stem.endswith("_pkg")]


def settings(path):
    """TOPLEVEL and PARAMETERS of a test module, read without importing it."""
    try:
        tree = ast.parse(Path(path).read_text(), str(path))
    except SyntaxError as error:
        raise BenchError(f"{path}: {error}") from error
    found = {}
    for node in tree.body:
        if isinstance(node, ast.Assign) and len(node.targets) == 1 and isinstance(node.targets[0], ast.Name):
            name = node.targets[0].id
            if name in ("TOPLEVEL", "PARAMETERS"):
                try:
                    found[name] = ast.literal_eval(node.value)
                except ValueError as error:
                    raise BenchError(f"{path}: {name} must be a literal") from error
    if not isinstance(found.get("TOPLEVEL"), str):
        raise BenchError(f"{path}: no TOPLEVEL string")
    parameters = found.get("PARAMETERS", {})
    if not isinstance(parameters, dict):
        raise BenchError(f"{path}: PARAMETERS must be a dict")
    return found["TOPLEVEL"], parameters


def read_results(path):
    """Case names and the failed ones from a cocotb results file."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"no results file {path}")
    try:
        root = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as error:
        raise BenchError(f"{path}: {error}") from error
    cases = root.findall(".//testcase")
    if not cases:
        raise BenchError(f"{path}: no case ran")
    names, failed = [], []
    for case in cases:
        name = case.get("name")
        if not name:
            raise BenchError(f"{path}: a case has no name")
        names.append(name)
        if case.find("failure") is not None or case.find("error") is not None:
            failed.append(name)
    return names, failed


def read_figures(path):
    """The 'name = integer' lines a case left for the bench."""
    path = Path(path)
    if not path.is_file():
        return {}
    found = {}
    for line in path.read_text().splitlines():
        match = FIGURE.match(line)
        if not match:
            raise BenchError(f"{path}: cannot read '{line}'")
        found[match.group(1)] = int(match.group(2))
    return found


def run_module(path, build, files):
    """Build and run one test module on Icarus. A module that does not build or run, or
    leaves no readable results, comes back with its error set."""
    from cocotb_tools.runner import get_runner

    path = Path(path).resolve()
    outcome = Outcome(path.stem)
    build = Path(build).resolve()
    build.mkdir(parents=True, exist_ok=True)
    results = build / "results.xml"
    figures = build / "figures.txt"
    for stale in (results, figures):
        stale.unlink(missing_ok=True)

    try:
        toplevel, parameters = settings(path)
        runner = get_runner("icarus")
        runner.build(sources=[str(file) for file in files], hdl_toplevel=toplevel, parameters=parameters,
                     build_dir=build, timescale=("1ps", "1ps"), always=True, log_file=build / "build.log")
    except (BenchError, RuntimeError, SystemExit, OSError) as error:
        outcome.error = f"build failed: {error}"
        return outcome

    if str(path.parent) not in sys.path:
        sys.path.insert(0, str(path.parent))
    try:
        runner.test(test_module=path.stem, hdl_toplevel=toplevel, build_dir=build, test_dir=build,
                    results_xml=str(results), seed=1, extra_env={"KAYEM_LOGIC_FIGURES": str(figures)},
                    timescale=("1ps", "1ps"), log_file=build / "test.log")
    except (RuntimeError, SystemExit, OSError) as error:
        outcome.error = f"simulation failed: {error}"
    try:
        names, outcome.failed = read_results(results)
        outcome.cases = len(names)
        outcome.figures = read_figures(figures)
    except BenchError as error:
        outcome.error = outcome.error or str(error)
    return outcome


def summarise(outcomes):
    """Figures of the whole bench; a module that did not run counts as one failed case."""
    cases = sum(outcome.cases for outcome in outcomes)
    failures = sum(len(outcome.failed) + bool(outcome.error) for outcome in outcomes)
    unknown = [outcome.figures["unknown_outputs"] for outcome in outcomes if "unknown_outputs" in outcome.figures]
    if len(unknown) > 1:
        raise BenchError("more than one module reports unknown_outputs")
    return {"cases": cases, "failures": failures, "unknown_outputs": unknown[0] if unknown else None}


def main(argv=None, root=ROOT):
    """Run every tb/logic/test_*.py, or those named, and print the bench's figures."""
    argv = sys.argv[1:] if argv is None else argv
    folder = Path(os.environ.get("SIGNOFF_DIR") or root / "build" / "logic").resolve()
    modules = sorted((root / "tb" / "logic").glob("test_*.py"))
    if argv:
        modules = [path for path in modules if path.stem in argv]
    if not modules:
        print("logic bench: no test module found", file=sys.stderr)
        return 1

    files = sources(root)
    with ThreadPoolExecutor(int(os.environ.get("KAYEM_WORKERS", 2))) as pool:
        outcomes = list(pool.map(lambda path: run_module(path, folder / path.stem, files), modules))
    for outcome in outcomes:
        if outcome.error:
            print(f"{outcome.module}: {outcome.error}", file=sys.stderr)
        for name in outcome.failed:
            print(f"missed case {outcome.module}.{name}")
        print(f"{outcome.module}: {outcome.cases} cases, {len(outcome.failed)} failed")

    # a partial run has no reset figure to give
    summary = summarise(outcomes)
    print(f"cases = {summary['cases']}")
    print(f"failures = {summary['failures']}")
    if summary["unknown_outputs"] is not None:
        print(f"unknown_outputs = {summary['unknown_outputs']}")
    elif not argv:
        print("logic bench: no module reported unknown_outputs", file=sys.stderr)
    print(f"cpu_s = {spice.cpu_seconds():.4g}")
    crashed = any(outcome.error for outcome in outcomes)
    return 1 if crashed or (summary["unknown_outputs"] is None and not argv) else 0


if __name__ == "__main__":
    sys.exit(main())
