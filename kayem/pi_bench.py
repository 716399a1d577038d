import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from kayem import spice
from kayem.stimulus import UI

DECK = spice.ROOT / "benches" / "pi.sp"
CODES = 128
QUARTERS = 4
QUARTER_CODES = CODES // QUARTERS
TURN_PS = 4 * UI * 1e12             # one 3.2 GHz period
STEP_PS = TURN_PS / CODES


# DECKS
def quarter_deck(where, quarter, monitor=False, step=None):
    """benches/pi.sp over one quarter of the turn, set through the deck's own parameters;
    step is the run's maximum time step."""
    body = spice.deck_body(DECK)
    settings = {
        ".param code_first = 0": f".param code_first = {QUARTER_CODES * quarter}",
        ".param code_count = 128": f".param code_count = {QUARTER_CODES}",
    }
    if monitor:
        settings[".param monitor_table = 0"] = ".param monitor_table = 1"
    if step:
        settings[".param time_step = 1p"] = f".param time_step = {step}"
    for old, new in settings.items():
        if old not in body:
            raise spice.SimulationError(f"{DECK.name} has no line '{old}'")
        body = body.replace(old, new)
    return spice.with_corner(f"pi quarter {quarter}", body, where["header"], where["netlist"])


def quarter_names():
    return [f"pi{quarter}" for quarter in range(QUARTERS)]


def quarter_decks(where, monitor=False, step=None):
    return {name: quarter_deck(where, quarter, monitor, step) for quarter, name in enumerate(quarter_names())}


def run_quarters(where, folder):
    """The four quarters side by side, one ngspice process each, and the figures each printed."""
    jobs = quarter_decks(where)
    with ThreadPoolExecutor(QUARTERS) as pool:
        logs = dict(zip(jobs, pool.map(lambda item: spice.run(item[1], folder, item[0]), jobs.items())))
    return {name: spice.figures(text) for name, text in logs.items()}


# PHASE TABLE
def table(found, prefix="phase_ps"):
    """The 128 codes' figures from the quarter logs, in code order."""
    values = []
    for quarter, name in enumerate(quarter_names()):
        codes = range(QUARTER_CODES * quarter, QUARTER_CODES * (quarter + 1))
        values += spice.require(found[name], [f"{prefix}_{code}" for code in codes], name)
    return values


def unwrap_turn(phase):
    """The delays as one line over the turn. Each quarter finds its edges from its own first
    code, so a quarter can come out a whole period away from the one before it; every code is
    brought within half a period of the code before."""
    phase = np.asarray(phase, dtype=float)
    if phase.ndim != 1 or phase.size == 0 or not np.all(np.isfinite(phase)):
        raise ValueError("a phase table needs finite numbers")
    line = [phase[0]]
    for value in phase[1:]:
        line.append(line[-1] + (value - line[-1] + TURN_PS / 2) % TURN_PS - TURN_PS / 2)
    return line


def turn_figures(phase):
    """Smallest step over the turn, the wrap from code 127 back to code 0 included, and the
    worst distance from a line of slope STEP_PS through the mean, in steps."""
    if len(phase) != CODES:
        raise ValueError(f"a turn has {CODES} codes, not {len(phase)}")
    line = np.asarray(unwrap_turn(phase))
    steps = np.append(np.diff(line), line[0] + TURN_PS - line[-1])
    error = line - STEP_PS * np.arange(CODES)
    error -= error.mean()
    return {"min_step_ps": float(steps.min()), "inl_steps": float(np.abs(error).max() / STEP_PS)}


# FIGURES OF THE TURN
def combine(found):
    """The turn's figures from the four quarters' logs."""
    names = ("p90_error_ps", "pi_power_uw", "failed_edges")
    quarters = [spice.require(found[name], names, name) for name in quarter_names()]
    line = unwrap_turn(table(found))
    figures = turn_figures(line)
    # a missed edge leaves a table that says nothing, so the step reads a whole period back
    failed = sum(quarter[2] for quarter in quarters)
    if failed:
        figures["min_step_ps"] = -TURN_PS
    figures["p90_error_ps"] = max((quarter[0] for quarter in quarters), key=abs)
    figures["pi_power_uw"] = float(np.mean([quarter[1] for quarter in quarters]))
    figures["failed_edges"] = failed
    figures.update({f"phase_ps_{code}": value for code, value in enumerate(line)})
    return figures


def failed_edges(found):
    return sum(spice.require(found[name], ["failed_edges"], name)[0] for name in quarter_names())


def report(found):
    """The lines the bench prints and its exit status. A run with a missed edge prints the count
    alone and fails, since its steps, INL and phase table were read from edges that are not there."""
    missed = failed_edges(found)
    if missed:
        return [f"failed_edges = {missed:g}"], 1
    figures = combine(found)
    figures["cpu_s"] = spice.cpu_seconds()
    return [f"{name} = {value:.6g}" for name, value in figures.items()], 0


def main():
    from kayem.lane import corner
    where = corner()
    where["folder"].mkdir(parents=True, exist_ok=True)
    lines, status = report(run_quarters(where, where["folder"]))
    print("\n".join(lines))
    if status:
        print("pi: interpolator edges were not found, so the turn has no figures", file=sys.stderr)
    return status


if __name__ == "__main__":
    sys.exit(main())
