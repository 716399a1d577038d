import os
import re
import subprocess
import sys
import time
from pathlib import Path

from kayem import spice

ROOT = Path(__file__).resolve().parent.parent
RUN = ROOT / "flow" / "run.sh"
RESULTS = Path("reports") / "asap7" / "kayem_logic" / "base"
LOGS = Path("logs") / "asap7" / "kayem_logic" / "base"

CHECKS = [("setup", "slow"), ("hold", "slow"), ("setup", "fast"), ("hold", "fast")]
SECTION = re.compile(r"^(setup|hold) (slow|fast)$")
GROUP = re.compile(r"^(max_delay/setup|min_delay/hold) group \S.*$")
ENDPOINT = re.compile(r"^(\S+)(?: \([^)]*\))?\s+(-?\d+\.\d+)\s+(-?\d+\.\d+)\s+(-?\d+\.\d+) \((MET|VIOLATED)\)$")
UNITS = re.compile(r"^\s*(time|capacitance|resistance|voltage|current|power|distance) \S+$")
UNCLOCKED = re.compile(r"^Warning: There (?:is|are) (\d+) (unclocked register/latch pins?|unconstrained endpoints?)\.$")
STAT_TOTAL = re.compile(r"^\s*(\d+)\s+\S+\s+cells$")
STAT_CELL = re.compile(r"^\s*(\d+)\s+\S+\s+([A-Za-z0-9_]+)$")
VIOLATIONS = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?$", re.M)
DRC_ENTRY = re.compile(r"^\s*violation type:")
WARNING = re.compile(r"^\[WARNING [A-Z]+-\d+\] ")
END = "end of report"


class BenchError(RuntimeError):
    pass


def _text(path):
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"no report {path}")
    return path.read_text(errors="replace")


def read_slack(path):
    """Worst slack in ps of each (check, corner) of the bench's own timing report, and the
    counts of unclocked register pins and unconstrained endpoints."""
    lines = _text(path).splitlines()
    if "time 1ps" not in [line.strip() for line in lines]:
        raise BenchError(f"{path}: times are not in ps")
    if not lines or lines[-1].strip() != END:
        raise BenchError(f"{path}: report ends early")

    slack, section, loose = {}, None, {"unclocked": 0, "unconstrained": 0, "warnings": []}
    expected = {"setup": "max_delay/setup", "hold": "min_delay/hold"}
    for number, line in enumerate(lines, 1):
        stripped = line.strip()
        if not stripped or stripped == END or set(stripped) == {"-"} or UNITS.match(line):
            continue
        if re.fullmatch(r"Endpoint\s+Delay\s+Delay\s+Slack|Required\s+Actual", stripped):
            continue
        if WARNING.match(stripped):
            loose["warnings"].append(stripped)
            continue
        match = SECTION.match(stripped)
        if match:
            section = (match.group(1), match.group(2))
            if section in slack:
                raise BenchError(f"{path}:{number}: {stripped} given twice")
            slack[section] = None
            continue
        if stripped == "unclocked and unconstrained":
            section = "unclocked"
            continue
        match = GROUP.match(stripped)
        if match and isinstance(section, tuple):
            if match.group(1) != expected[section[0]]:
                raise BenchError(f"{path}:{number}: {match.group(1)} under {section[0]}")
            continue
        match = ENDPOINT.match(stripped)
        if match and isinstance(section, tuple):
            required, actual, value = (float(match.group(k)) for k in (2, 3, 4))
            if (value >= 0) != (match.group(5) == "MET"):
                raise BenchError(f"{path}:{number}: slack {value} marked {match.group(5)}")
            # setup slack is required less actual, hold slack actual less required
            difference = required - actual if section[0] == "setup" else actual - required
            if abs(difference - value) > 0.015:
                raise BenchError(f"{path}:{number}: slack {value} is not the {section[0]} difference {difference:.2f}")
            slack[section] = value if slack[section] is None else min(slack[section], value)
            continue
        match = UNCLOCKED.match(stripped)
        if match and section == "unclocked":
            loose["unclocked" if match.group(2).startswith("unclocked") else "unconstrained"] = int(match.group(1))
            continue
        if section == "unclocked" and re.fullmatch(r"\S+", stripped):
            continue                                    # the pins that check_setup names
        raise BenchError(f"{path}:{number}: cannot read '{stripped}'")

    for check in CHECKS:
        if slack.get(check) is None:
            raise BenchError(f"{path}: no {check[0]} slack at the {check[1]} corner")
    return {check: slack[check] for check in CHECKS}, loose


def read_cells(path):
    """Cells and flip-flops of the synthesised netlist, from Yosys's statistics."""
    total, counts = None, {}
    for line in _text(path).splitlines():
        match = STAT_TOTAL.match(line)
        if match:
            if total is not None:
                raise BenchError(f"{path}: more than one cell total")
            total = int(match.group(1))
            continue
        match = STAT_CELL.match(line)
        if match and total is not None and match.group(2).endswith("_ASAP7_75t_R"):
            counts[match.group(2)] = counts.get(match.group(2), 0) + int(match.group(1))
    if total is None or not counts:
        raise BenchError(f"{path}: no cell statistics")
    if sum(counts.values()) != total:
        raise BenchError(f"{path}: cell types add to {sum(counts.values())}, not {total}")
    flip_flops = sum(count for name, count in counts.items() if name.startswith("DFF"))
    return total, flip_flops


def read_violations(log, drc):
    """Detailed-route violations, the router's last count, checked against its DRC report."""
    found = VIOLATIONS.findall(_text(log))
    if not found:
        raise BenchError(f"{log}: no violation count")
    count = int(found[-1])
    listed = sum(1 for line in _text(drc).splitlines() if DRC_ENTRY.match(line))
    if listed != count:
        raise BenchError(f"{drc}: {listed} violations listed against {count} counted")
    return count


def figures(work):
    """The bench's figures from a finished flow in folder work."""
    work = Path(work)
    reports, logs = work / RESULTS, work / LOGS
    slack, loose = read_slack(reports / "7_kayem_slack.rpt")
    cells, flip_flops = read_cells(reports / "synth_stat.txt")
    found = {f"{check}_slack_{corner}_ps": value for (check, corner), value in slack.items()}
    found["route_violations"] = read_violations(logs / "5_2_route.log", reports / "5_route_drc.rpt")
    found["flip_flops"] = flip_flops
    found["cells"] = cells
    found["unclocked_pins"] = loose["unclocked"]
    found["unconstrained_endpoints"] = loose["unconstrained"]
    return found, loose["warnings"]


# THREADS
# signoff gives every run NUM_CORES=1, which suits a simulator and would leave the routers on one
# thread. On eight threads of an idle machine (signoff sim on commit 03d7a16) synthesis,
# placement and the clock tree kept 1.0 to 2.5 cores busy, but for ten seconds of global
# placement, while global routing kept 4.6 and detailed routing 7.1 (4,442 CPU s in 628 s). So
# the flow runs its first part on two threads, and its routing on all cores but two, which the
# longest ngspice runs keep while the router waits for the rest, and on those two as well if they
# are free once it has the rest. Each part first takes as many of the ngspice runs' cores
# (spice.cores) as it runs threads, so that the machine is never asked for more threads than it
# has cores. KAYEM_FLOW_THREADS sets the routing's threads. The figures did not move with the
# count: eight threads on 03d7a16, and two then six on d7790bc, gave the same.
CTS_THREADS = 2


def threads(part):
    """The cores that one part of the flow waits for and the cores more that it takes if they are
    free then, never more in all than the pool has."""
    pool = spice.core_count()
    if part == "cts":
        return min(CTS_THREADS, pool), 0
    if os.environ.get("KAYEM_FLOW_THREADS"):
        return max(1, min(int(os.environ["KAYEM_FLOW_THREADS"]), pool)), 0
    wanted = max(1, pool - 2)
    return wanted, pool - wanted


def run_part(work, part, log):
    """Run one part of flow/run.sh on as many threads as it holds of the pool's cores; its exit
    status and the seconds it waited for them."""
    count, more = threads(part)
    asked = time.monotonic()
    with spice.cores(count, more=more) as held:
        waited = time.monotonic() - asked
        print(f"flow {part} on {len(held)} threads after {waited:.0f} s for cores,"
              f" load average {os.getloadavg()[0]:.1f}", flush=True)
        status = subprocess.run(["bash", str(RUN), str(work), part], stdout=log, stderr=subprocess.STDOUT,
                                env={**os.environ, "NUM_CORES": str(len(held))}).returncode
    return status, waited


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    work = Path(argv[0] if argv else os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve() / "orfs"
    instance = os.environ.get("KAYEM_FLOW_PARAMS", "")
    print(f"flow in {work}" + (f", instance {instance}" if instance else ""))

    start = time.monotonic()
    work.parent.mkdir(parents=True, exist_ok=True)
    waited = 0.0
    with open(work.parent / "flow.log", "w") as log:
        for part in ("cts", "route"):
            status, wait = run_part(work, part, log)
            waited += wait
            if status != 0:
                print(f"flow bench: flow/run.sh {part} exited {status}, see {work.parent / 'flow.log'}",
                      file=sys.stderr)
                return 1
    wall = time.monotonic() - start

    try:
        found, warnings = figures(work)
    except BenchError as error:
        print(f"flow bench: {error}", file=sys.stderr)
        return 1
    for warning in warnings:
        print(f"timing report: {warning}")
    for name, value in found.items():
        print(f"{name} = {value:.2f}" if isinstance(value, float) else f"{name} = {value}")
    print(f"wall_s = {wall:.1f}")
    print(f"core_wait_s = {waited:.1f}")
    print(f"cpu_s = {spice.cpu_seconds():.4g}")
    print(f"load_average = {os.getloadavg()[0]:.1f}")

    # a smaller instance is for trying settings and never gives the design's figures
    if instance:
        print(f"flow bench: instance {instance} is not the design", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
