"""The monitor's threshold table in the running receiver, benches/dac.sp side by side.

Each deck runs a range of threshold codes with moving or still input. This script writes only
the deck's dac_sources.sp (the codes, the input mode and the data source) and reads what the
decks print. The locked DAC rows judge the table with moving input; the project's rows hold the
still table, which the trim sees and characterisation reads, within 2 mV of it.
"""
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from kayem import lane, measure, spice
from kayem.stimulus import UI

DECK = spice.ROOT / "benches" / "dac.sp"
CODES = 32
PERIOD = 4 * UI                      # one 3.2 GHz cycle
# The monitor's clock at interpolator code 0 first rises about 106 ps into each cycle of the
# bench's i clock (tt); the data bit is placed half a cycle from it.
CLOCK_PS = 106.0
CLOCK_SLACK_PS = 40.0               # the level bits leave 117 ps of flat input either side
CLOCK_FROM_PS = 600.0                # the deck prints its first monitor edge after this
DATA_MV = 150.0
EDGE = 20e-12
COMPARED = range(8, 25)              # codes whose still and moving thresholds must agree

# The still table first, at the codes the rows compare and the two ends; its levels, joined by
# straight lines between, are the priors of the moving decks, whose codes are those the rows
# need: the whole table at ss for the locked rows, the ends and codes 8 to 24 elsewhere. Each
# deck runs a list of codes, with the monitor on its interpolator.
STILL = [[0] + list(range(8, 16)), list(range(16, 25)) + [31]]
MOVING_ALL = [list(range(0, 8)), list(range(8, 16)), list(range(16, 24)), list(range(24, 32))]
MOVING_ENDS = [[0] + list(range(8, 14)), list(range(14, 20)), list(range(20, 25)) + [31]]


def moving_plan(corner_name):
    return MOVING_ALL if corner_name == "ss" else MOVING_ENDS


# SOURCES
def data_pwl(clock_ps=CLOCK_PS, amplitude_mv=DATA_MV):
    """The data bit, and the gate that hands the pad to it, on the one bit of each cycle that
    lies half a cycle from the monitor's sample, as repeating PWLs over 127 cycles of PRBS7.
    The data source changes only while the gate is shut."""
    bits = measure.prbs7(127)
    start = (clock_ps * 1e-12) % PERIOD + 1.5 * UI
    values = [amplitude_mv * 1e-3 * (1 if bit else -1) for bit in bits]
    data, gate = [(0.0, values[-1])], [(0.0, 0.0)]
    for cycle, value in enumerate(values):
        rise = start + cycle * PERIOD
        fall = rise + UI
        data += [(rise - 2 * EDGE, data[-1][1]), (rise - EDGE, value)]
        gate += list(zip((rise - EDGE / 2, rise + EDGE / 2, fall - EDGE / 2, fall + EDGE / 2), (0.0, 1.0, 1.0, 0.0)))
    end = 127 * PERIOD + start - 2 * EDGE
    data.append((end, values[-1]))
    gate.append((end, 0.0))

    def text(points):
        return "pwl(" + " ".join(f"{t:.5e} {v:.4g}" for t, v in points) + ") r=0"
    return text(data), text(gate)


def sources(codes, still, priors=None):
    """dac_sources.sp for one deck of threshold codes; priors maps each code to its pad level
    in mV."""
    codes = list(codes)
    if not codes or any(not 0 <= code < CODES for code in codes) or len(set(codes)) != len(codes):
        raise ValueError(f"{codes} is not a list of distinct threshold codes")
    if still not in (0, 1):
        raise ValueError("still is 0 or 1")
    if priors is not None and any(code not in priors for code in codes):
        raise ValueError(f"a prior is needed for every code of {codes}")
    mode = "still input" if still else "moving input"
    if still:
        data = "Vdata data 0 0\nVgate gate 0 0"
    else:
        values, gate = data_pwl()
        data = f"Vdata data 0 {values}\nVgate gate 0 {gate}"
    lines = [f"* written by kayem/dac_bench.py: codes {' '.join(map(str, codes))}, {mode}",
             f".csparam code_count = {len(codes)}"]
    lines += [f".csparam code_at_{position} = {code}" for position, code in enumerate(codes)]
    lines += [f".csparam still = {still}", f".csparam use_prior = {0 if priors is None else 1}"]
    for code in codes if priors is not None else ():
        lines.append(f".csparam prior_{code} = {priors[code] * 1e-3:.6g}")
    return "\n".join(lines + [data]) + "\n"


def joined(table, codes=range(CODES)):
    """A table by code, with codes between its entries on straight lines."""
    known = sorted(table)
    if not known or any(not known[0] <= code <= known[-1] for code in codes):
        raise ValueError(f"codes {min(codes)} to {max(codes)} lie outside the table's {known}")
    return {code: float(np.interp(code, known, [table[k] for k in known])) for code in codes}


def deck(where, title):
    return spice.with_corner(title, spice.deck_body(DECK), where["header"], where["netlist"])


def run_part(where, folder, codes, still, priors=None):
    """One deck in a folder of its own, since each includes its own dac_sources.sp."""
    name = f"{'still' if still else 'moving'}_{codes[0]}_{codes[-1]}"
    folder = folder / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "dac_sources.sp").write_text(sources(codes, still, priors))
    # the still table and then the moving one make a chain, so its runs take free cores early
    text = spice.run(deck(where, f"dac {name}"), folder, "dac", "chain")
    return name, spice.figures(text)


# TABLES
def tables(found, parts):
    """The moving and still thresholds, and the still pad levels, by code, from each part's
    figures; parts are (codes, still). A part whose monitor clock lies away from where its data
    was placed, or that lacks a code, fails."""
    moving, still, levels = {}, {}, {}
    for (codes, is_still), (name, figures) in zip(parts, found):
        after = spice.require(figures, ["monitor_clock_ps"], name)[0]
        phase = (CLOCK_FROM_PS + after) % (PERIOD * 1e12)
        offset = (phase - CLOCK_PS + PERIOD * 5e11) % (PERIOD * 1e12) - PERIOD * 5e11
        if abs(offset) > CLOCK_SLACK_PS:
            raise spice.SimulationError(f"{name}: the monitor clock lies {offset:.1f} ps from "
                                        f"{CLOCK_PS} ps, outside the flat input")
        if is_still:
            still.update(zip(codes, spice.require(figures, [f"still_mv_{code}" for code in codes], name)))
            levels.update(zip(codes, spice.require(figures, [f"still_level_mv_{code}" for code in codes], name)))
        else:
            moving.update(zip(codes, spice.require(figures, [f"thr_mv_{code}" for code in codes], name)))
    return moving, still, levels


def table_figures(moving, still):
    """Step, range and still-against-moving figures, each only where its codes were run."""
    out = {}
    if all(code in moving for code in range(CODES)):
        table = np.array([moving[code] for code in range(CODES)])
        steps = np.diff(table)
        out["lsb_mv"] = (table[-1] - table[0]) / (CODES - 1)
        out["min_step_mv"] = steps.min()
        out["max_step_mv"] = steps.max()
    if 0 in moving:
        # how far below zero code 0 reaches, as a positive figure
        out["bottom_reach_mv"] = -moving[0]
    if CODES - 1 in moving:
        out["top_mv"] = moving[CODES - 1]
    compared = [code for code in COMPARED if code in moving and code in still]
    if compared:
        if len(compared) != len(COMPARED):
            raise ValueError(f"still and moving thresholds at codes {COMPARED.start} to "
                             f"{COMPARED.stop - 1} are needed, not only {compared}")
        out["still_running_mv"] = max(abs(still[code] - moving[code]) for code in compared)
    return out


def run_stage(where, parts, **options):
    # every deck at once: spice.run holds each to a free core
    with ThreadPoolExecutor(len(parts)) as pool:
        return list(pool.map(lambda part: run_part(where, where["folder"], *part, **options), parts))


def main():
    where = lane.corner()
    where["folder"].mkdir(parents=True, exist_ok=True)
    still_parts = [(codes, 1) for codes in STILL]
    _, still, levels = tables(run_stage(where, still_parts), still_parts)
    moving_parts = [(codes, 0) for codes in moving_plan(where["name"])]
    moving, _, _ = tables(run_stage(where, moving_parts, priors=joined(levels)), moving_parts)
    for code in sorted(moving):
        print(f"thr_mv_{code} = {moving[code]:.4f}")
    for code in sorted(still):
        print(f"still_mv_{code} = {still[code]:.4f}")
    figures = table_figures(moving, still)
    figures["cpu_s"] = spice.cpu_seconds()
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
