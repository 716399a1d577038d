import fcntl
import os
import re
import resource
import subprocess
import sys
import time
from contextlib import contextmanager
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*(?:$|\s)")
FAILURE = re.compile(r"(^|\s)(error|fatal|aborted|simulation interrupted|timestep too small)", re.IGNORECASE)


def cpu_seconds():
    """CPU time of this process and of the runs it started and waited for."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


class SimulationError(RuntimeError):
    pass


def figures(text):
    """Every 'name = number' line of a log, the last value of each name."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def require(found, names, source):
    missing = [name for name in names if name not in found or not np.isfinite(found[name])]
    if missing:
        raise SimulationError(f"{source}: no value for {', '.join(missing)}")
    return [found[name] for name in names]


def deck_body(path):
    """A bench deck without its title line, to follow our own includes."""
    lines = Path(path).read_text().splitlines()
    if not lines:
        raise SimulationError(f"{path} is empty")
    return "\n".join(lines[1:]) + "\n"


def with_corner(title, body, header, netlist):
    return f"{title}\n.include {header}\n.include {netlist}\n{body}"


PAUSE = re.compile(r"condition met: stop\s+when\s")
PAUSED = ("simulation interrupted", "tran simulation interrupted")


def without_pauses(lines):
    """A deck that searches with stop and resume makes ngspice report each pause as an
    interrupted simulation. Each met stop condition excuses one such line, exactly worded;
    an interruption by an error has other words and stays."""
    allowed = sum(1 for line in lines if PAUSE.search(line))
    kept = []
    for line in lines:
        if allowed and line.strip().lower() in PAUSED:
            allowed -= 1
            continue
        kept.append(line)
    return kept


# CORES
# Signoff starts every bench at once, and each runs several decks side by side: some thirty
# ngspice runs on eight cores, whose CPU time grew to twice what each took alone. Every run
# therefore takes one of the machine's cores first, a lock file under build/cores that all the
# benches share, and waits while all are held. How often a waiting run looks for a free core
# sets which run mostly takes the next one: first the lane's chain (characterisation, then the
# read and write decks, the longest runs, which end last), then the dac bench's (its still
# table, then its moving one), then the runs that stand alone (the deserialiser turn, the pi
# bench), which fill the cores around them.
# The flow's routers run on several threads, and hold as many of these cores as they run (cores
# below), looking more often than any run so that the cores they have gathered wait least.
# KAYEM_CORES_DIR puts the pool elsewhere, so that the planted faults' copies, which run side by
# side, share one.
CORES = Path(os.environ.get("KAYEM_CORES_DIR") or ROOT / "build" / "cores")
POLL_S = {"lane": 0.02, "chain": 0.2, "alone": 1.0}
POLL_FLOW_S = 0.005


def core_count():
    return int(os.environ.get("KAYEM_CORES") or os.cpu_count() or 1)


def _take(index):
    """The lock file of core index, held, or None while another holds it."""
    handle = open(CORES / f"{index}.lock", "w")
    try:
        fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
    except BlockingIOError:
        handle.close()
        return None
    return handle


def _give_back(handles):
    for handle in handles.values():
        fcntl.flock(handle, fcntl.LOCK_UN)
        handle.close()


@contextmanager
def core(poll=0.2):
    """Hold one of core_count() lock files for the length of the block."""
    with cores(1, poll) as held:
        yield held[0]


@contextmanager
def cores(count, poll=POLL_FLOW_S, more=0):
    """Hold count of the core_count() lock files for the length of the block, and yield their
    indices. Cores are taken one by one as they come free and kept while the rest are awaited;
    then up to more of them that are free at that moment are taken too."""
    if not 1 <= count <= core_count() or more < 0:
        raise ValueError(f"{count} cores and {more} more asked of a pool of {core_count()}")
    CORES.mkdir(parents=True, exist_ok=True)
    handles = {}

    def gather(limit):
        for index in range(core_count()):
            if index not in handles and len(handles) < limit:
                handle = _take(index)
                if handle is not None:
                    handles[index] = handle

    try:
        gather(count)
        while len(handles) < count:
            time.sleep(poll)
            gather(count)
        gather(count + more)
        yield sorted(handles)
    finally:
        _give_back(handles)


def run(deck, folder, name, priority="alone"):
    """Run one deck in batch mode and return what it printed; any error fails the run.
    Warnings go to their own file, because ngspice writes them unbuffered and they would
    split the printed figures."""
    if priority not in POLL_S:
        raise ValueError(f"priority {priority!r} is not one of {sorted(POLL_S)}")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck_path = folder / f"{name}.sp"
    log_path = folder / f"{name}.log"
    warnings_path = folder / f"{name}.warnings"
    deck_path.write_text(deck)
    label = run_label(folder, name)
    with core(poll=POLL_S[priority]), open(log_path, "w") as log, open(warnings_path, "w") as warnings:
        progress(f"ngspice {label} started")
        begun = time.monotonic()
        child = subprocess.Popen(["ngspice", "-b", deck_path.name], cwd=folder, stdout=log,
                                 stderr=warnings, env=os.environ.copy())
        _, status, usage = os.wait4(child.pid, 0)
        child.returncode = os.waitstatus_to_exitcode(status)
    cpu = usage.ru_utime + usage.ru_stime
    # each run's own CPU time beside its log, to show where a bench's time goes
    (folder / f"{name}.cpu_s").write_text(f"{cpu:.1f}\n")
    text = log_path.read_text(errors="replace")
    lines = text.splitlines() + warnings_path.read_text(errors="replace").splitlines()
    lines = without_pauses(lines)
    bad = [line for line in lines if FAILURE.search(line) and "warning" not in line.lower()]
    ending = "failed" if child.returncode != 0 or bad else "ended"
    progress(f"ngspice {label} {ending} after {cpu:.1f} CPU s, {time.monotonic() - begun:.0f} s wall")
    if child.returncode != 0 or bad:
        reason = bad[0].strip() if bad else f"exit code {child.returncode}"
        raise SimulationError(f"{name}: {reason} (see {log_path})")
    return text


# PROGRESS
# Each run says when it starts and ends on stderr, since stdout carries the figures that signoff
# reads. The lines hold no '=' and no error word, so signoff reads neither a figure nor a
# failure in them.
def run_label(folder, name):
    """The run's name, under its folder where that is inside the bench's own."""
    own = os.environ.get("SIGNOFF_DIR")
    if own:
        try:
            inside = Path(folder).resolve().relative_to(Path(own).resolve())
        except ValueError:
            return name
        return str(inside / name)
    return name


def progress(line):
    print(line, file=sys.stderr, flush=True)


def read_table(path, names):
    """A wrdata file written with wr_singlescale and wr_vecnames: time first, then names."""
    path = Path(path)
    if not path.exists():
        raise SimulationError(f"{path} was not written")
    with open(path) as handle:
        header = handle.readline().split()
        data = np.loadtxt(handle, ndmin=2)
    if header[1:] != names and [h.lower() for h in header[1:]] != [n.lower() for n in names]:
        raise SimulationError(f"{path}: columns {header} are not time and {names}")
    if data.shape[0] < 2 or data.shape[1] != len(names) + 1 or not np.all(np.isfinite(data)):
        raise SimulationError(f"{path}: table is empty or garbled")
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise SimulationError(f"{path}: time is not monotonic")
    return time, {name: data[:, k + 1] for k, name in enumerate(names)}
