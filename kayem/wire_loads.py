import argparse
import csv
import math
import subprocess
import sys
import tomllib
from pathlib import Path

from kayem.lane import READ_SUPPLIES, WRITE_SUPPLIES

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "kayem.toml"
HEADER = ["row", "where", "value", "unit", "netlist"]

# FIGURES
# label, row, bench, corners
FIGURES = [
    ("read eye height", "read_eye_height_every_corner", "lane", ("tt", "ss")),
    ("read eye width", "read_eye_width_every_corner", "lane", ("tt", "ss")),
    ("write eye height", "write_eye_height", "lane", ("tt", "ss")),
    ("write eye width", "write_eye_width", "lane", ("tt", "ss")),
    ("sampling margin", "sampling_margin", "lane", ("tt", "ss")),
    ("sampler offset, 3 sigma", "sampler_offset", "mismatch", ("tt",)),
    ("trimmed monitor offset", "monitor_offset_trimmed", "mismatch", ("tt",)),
    ("read energy", "read_energy", "lane", ("tt",)),
    ("write energy", "write_energy", "lane", ("tt",)),
    ("energy, write plus read", "energy", "lane", ("tt",)),
]
FIGURES += [(f"read power, {block}", f"read_power_{block}", "lane", ("tt",)) for block in READ_SUPPLIES]
FIGURES += [(f"write power, {block}", f"write_power_{block}", "lane", ("tt",)) for block in WRITE_SUPPLIES]


class StudyError(RuntimeError):
    pass


# INPUTS
def corner_cwire(config=CONFIG):
    """Each corner's own wire load from the configuration and the files it includes, in farads."""
    settings = tomllib.loads(Path(config).read_text())
    corners = list(settings.get("corner", []))
    included = settings.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        corners += tomllib.loads((ROOT / name).read_text()).get("corner", [])
    found = {corner["name"]: float(corner.get("params", {}).get("cwire", "nan")) for corner in corners}
    if not found or not all(math.isfinite(value) and value > 0 for value in found.values()):
        raise StudyError(f"{config}: every corner needs a positive cwire")
    return found


def read_values(path):
    """The rows of a spec/values.csv, keyed by row and where."""
    path = Path(path)
    if not path.is_file():
        raise StudyError(f"{path} is missing")
    with open(path, newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or lines[0] != HEADER:
        raise StudyError(f"{path}: the header is not {','.join(HEADER)}")
    values = {}
    for number, line in enumerate(lines[1:], start=2):
        if len(line) != len(HEADER):
            raise StudyError(f"{path}:{number}: {len(line)} fields, {len(HEADER)} wanted")
        row, where, value, unit, netlist = line
        try:
            number_value = float(value)
        except ValueError:
            raise StudyError(f"{path}:{number}: '{value}' is not a number") from None
        if not math.isfinite(number_value):
            raise StudyError(f"{path}:{number}: {row} is {value}")
        if (row, where) in values:
            raise StudyError(f"{path}:{number}: {row} at {where} appears twice")
        values[(row, where)] = {"value": number_value, "unit": unit, "netlist": netlist}
    return values


def doubled_where(where, corner, cwire):
    """True where a run's 'where' names the corner with its wire load doubled."""
    name, _, setting = where.partition(" ")
    key, _, value = setting.partition("=")
    if name != corner or key != "cwire":
        return False
    try:
        return math.isclose(float(value), 2 * cwire, rel_tol=1e-6)
    except ValueError:
        return False


# RUNS
def project_path(path):
    """The clone of the project that holds a path, and the path from that clone's root."""
    path = Path(path).resolve()
    for root in [ROOT, *path.parents]:
        if (root / "signoff" / "kayem.toml").is_file() and path.is_relative_to(root):
            return root, path.relative_to(root)
    raise StudyError(f"{path} is in no clone of the project, so its run has no commit")


def commit_of(root):
    """The clone's commit, marked where its tracked files outside doc/ differ from it."""
    def git(*words):
        done = subprocess.run(["git", "-C", str(root), *words], capture_output=True, text=True)
        if done.returncode:
            raise StudyError(f"git {' '.join(words)} failed in {root}: {done.stderr.strip()}")
        return done.stdout
    commit = git("rev-parse", "--short", "HEAD").strip()
    changed = [line[3:] for line in git("status", "--porcelain", "--untracked-files=no").splitlines()
               if not line[3:].startswith("doc/")]
    return commit + " with local changes" * bool(changed)


def lookup(values, path, row, corner, check):
    matches = [(where, found) for (name, where), found in values.items() if name == row and check(where)]
    if not matches:
        raise StudyError(f"{path}: no value for row {row} at {corner}")
    if len(matches) > 1:
        raise StudyError(f"{path}: row {row} at {corner} appears under {', '.join(where for where, _ in matches)}")
    return matches[0][1]


# TABLE
def number(value):
    return f"{value:.4g}"


def change(normal, doubled):
    text = f"{doubled - normal:+.3g}"
    if normal != 0:
        text += f" ({100 * (doubled - normal) / abs(normal):+.1f}%)"
    return text


def study(normal_path, normal_run, doubled, doubled_cwire, config=CONFIG, normal_commit=None):
    """Each figure at the normal and doubled wire load, with the run and netlist behind each.
    doubled maps (bench, corner) to a run folder of signoff sim at cwire=doubled_cwire. Each
    run's commit is that of the clone holding it, or normal_commit for the normal run."""
    cwire = corner_cwire(config)
    normal = read_values(normal_path)
    clone, normal_in_clone = project_path(normal_path)
    runs = [{"name": "normal", "command": normal_run, "values": str(normal_in_clone),
             "commit": normal_commit or commit_of(clone)}]
    tables = {}
    for (bench, corner), folder in doubled.items():
        if corner not in cwire:
            raise StudyError(f"corner {corner} is not in {config}")
        if not math.isclose(float(doubled_cwire), 2 * cwire[corner], rel_tol=1e-6):
            raise StudyError(f"cwire={doubled_cwire} is not twice the {cwire[corner]:g} F of corner {corner}")
        path = Path(folder) / "spec" / "values.csv"
        tables[(bench, corner)] = (path, read_values(path), Path(folder).name)
        clone, inside = project_path(folder)
        runs.append({"name": Path(folder).name, "values": str(inside / "spec" / "values.csv"),
                     "commit": commit_of(clone),
                     "command": f"signoff sim signoff/kayem.toml {bench} --corner {corner} "
                                f"--at cwire={doubled_cwire} --out {inside}"})

    lines = []
    for label, row, bench, corners in FIGURES:
        for corner in corners:
            if (bench, corner) not in tables:
                raise StudyError(f"no doubled run of {bench} at {corner} was given")
            path, values, run = tables[(bench, corner)]
            before = lookup(normal, normal_path, row, corner, lambda where, corner=corner: where == corner)
            after = lookup(values, path, row, corner,
                           lambda where, corner=corner: doubled_where(where, corner, cwire[corner]))
            if before["unit"] != after["unit"]:
                raise StudyError(f"row {row}: unit {before['unit']} in {normal_path}, {after['unit']} in {path}")
            lines.append({"label": label, "corner": corner, "unit": before["unit"],
                          "normal": before["value"], "normal_from": f"normal, {before['netlist']}",
                          "doubled": after["value"], "doubled_from": f"{run}, {after['netlist']}"})
    return {"cwire": cwire, "runs": runs, "lines": lines, "doubled": list(doubled)}


def document(found, generator="`make wires` (kayem/wire_loads.py)"):
    normal = sorted({value for value in found["cwire"].values()})
    normal_text = ", ".join(f"{value * 1e15:g}" for value in normal)
    doubled_text = ", ".join(f"{2 * value * 1e15:g}" for value in normal)
    corners = {}
    for bench, corner in found["doubled"]:
        corners.setdefault(bench, []).append(corner)
    benches = " and the ".join(f"{bench} bench at {' and '.join(names)}" for bench, names in corners.items())
    text = [
        "# Wire loads",
        "",
        f"Every local net of the slice carries an estimated wire load of cwire times cfactor, with "
        f"cwire at {normal_text} fF. We ran the {benches} again with every wire load doubled "
        f"(cwire at {doubled_text} fF) and set each figure beside its value at the normal load. "
        "The from columns name the run behind each value and the netlist it was measured on. "
        "Paths are within the clone of the project at each run's commit.",
        "",
        f"This page is generated by {generator} from the runs below and is rewritten on each run.",
        "",
        "## Runs",
        "",
        "| run | commit | command | values |",
        "|---|---|---|---|",
    ]
    text += [f"| {run['name']} | {run['commit']} | `{run['command']}` | `{run['values']}` |" for run in found["runs"]]
    text += [
        "",
        "## Figures",
        "",
        "| figure | corner | unit | normal | from | doubled | from | change |",
        "|---|---|---|---|---|---|---|---|",
    ]
    text += [f"| {line['label']} | {line['corner']} | {line['unit']} | {number(line['normal'])} | "
             f"{line['normal_from']} | {number(line['doubled'])} | {line['doubled_from']} | "
             f"{change(line['normal'], line['doubled'])} |" for line in found["lines"]]
    return "\n".join(text) + "\n"


# MAIN
def run_folder(text):
    run, separator, folder = text.partition("=")
    bench, colon, corner = run.partition(":")
    if not (separator and colon and bench and corner and folder):
        raise argparse.ArgumentTypeError(f"'{text}' is not BENCH:CORNER=FOLDER")
    return (bench, corner), folder


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kayem.wire_loads")
    parser.add_argument("--normal", required=True, help="spec/values.csv of the run at the normal load")
    parser.add_argument("--normal-run", required=True, help="the command that made it")
    parser.add_argument("--normal-commit", help="its commit, where the clone that made it is not the one holding it")
    parser.add_argument("--doubled", type=run_folder, action="append", required=True,
                        help="BENCH:CORNER=FOLDER, a signoff sim run with every wire load doubled")
    parser.add_argument("--cwire", required=True, help="the doubled wire load the runs were given")
    parser.add_argument("--out", required=True)
    arguments = parser.parse_args(argv)
    try:
        found = study(Path(arguments.normal), arguments.normal_run, dict(arguments.doubled), arguments.cwire,
                      normal_commit=arguments.normal_commit)
    except (StudyError, ValueError) as error:
        print(f"wire_loads: {error}", file=sys.stderr)
        return 1
    Path(arguments.out).write_text(document(found))
    return 0


if __name__ == "__main__":
    sys.exit(main())
