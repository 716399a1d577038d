import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from kayem import lane, spice, zq_bench

DECK = spice.ROOT / "benches" / "mismatch.sp"
SEEDS = tuple(range(101, 151))       # fixed, one ngspice run each
SIGMA_ONE_FIN_V = 0.015              # threshold sigma of a one-fin device, over the root of the fins
PERIOD = 312.5e-12                   # one 3.2 GHz cycle
FIRST_EDGE = 106e-12                 # the bench clocks' first rising edge at half supply
SAMPLERS = {"s0": 0.0, "s1": 0.25, "s2": 0.5, "s3": 0.75, "sm": 0.0}  # clock phase in cycles
LATCH = {"s0": "xrx.xs0", "s1": "xrx.xs1", "s2": "xrx.xs2", "s3": "xrx.xs3", "sm": "xrx.xsm"}
DECISION_DELAY = 200e-12             # q read this long after the sampler's edge
CODE_BITS = 5

# The sequencer's pull-up code on the model at each process corner terminates the pad.
PULL_UP_CODE = {"tt": 32, "ss": 42, "ff": 26}

# PAD RAMP
# Pad levels (mV about the ramp's middle) and the rate between them (mV a cycle): slower
# through the middle, where the trimmed monitor's thresholds and most samplers' lie, faster out
# to the samplers that lie furthest. The DRAM source moves about twice the pad, across 50 ohm
# into the 50 ohm termination.
RAMP_LEVELS_MV = (-48.0, -16.0, 16.0, 48.0)
RAMP_RATES_MV = (16.0, 8.0, 16.0)
RAMP_START = 0.4e-9                  # the first decisions after the operating point are not taken
PAD_SHARE = 0.5
CENTRE_TRY = 0.35                    # DRAM source's middle level during the trim

TABLE = "mismatch_ramp.txt"
COLUMNS = ["v(pad)", "v(xrx.vref)"] + [f"v(tc{bit})" for bit in range(CODE_BITS)]
for name, latch in LATCH.items():
    COLUMNS += [f"v({latch}.setb)", f"v({latch}.resetb)", f"v({name})"]


# NETLIST
NFIN = re.compile(r"\bnfin=(\{[^}]*\}|\S+)", re.IGNORECASE)


def mismatched(netlist, sigma=SIGMA_ONE_FIN_V):
    """The netlist with a delvtrand on every device line, drawn per instance by agauss."""
    lines, devices = [], 0
    for line in netlist.splitlines():
        if line[:1] in ("N", "n"):
            match = NFIN.search(line)
            if not match or "delvtrand" in line.lower():
                raise ValueError(f"device line without a plain fin count: {line}")
            fins = match.group(1).strip("{}")
            line = f"{line} delvtrand={{agauss(0, {sigma}/sqrt({fins}), 1)}}"
            devices += 1
        lines.append(line)
    if not devices:
        raise ValueError("the netlist has no device")
    return "\n".join(lines) + "\n", devices


SEED_OPTION = re.compile(r"\bseed\s*=\s*\S+", re.IGNORECASE)
OPTION_LINE = re.compile(r"^\s*\.options?\b", re.IGNORECASE)


def seedless(header):
    """The corner's header without its seed. ngspice keeps the first seed it reads, so each
    run's own seed must come ahead of any other."""
    lines = []
    for line in header.splitlines():
        if OPTION_LINE.match(line) and SEED_OPTION.search(line):
            line = SEED_OPTION.sub("", line)
            if not OPTION_LINE.sub("", line).strip():
                continue
        lines.append(line)
    return "\n".join(lines) + "\n"


def seeded(netlist, seed):
    """A seed's netlist: its seed, then the mismatched cells."""
    return f".options seed={seed}\n.include {netlist}\n"


# SOURCES
def ramp_points():
    """(time, source volts) of the DRAM source's ramp about its middle."""
    level = RAMP_LEVELS_MV[0] / PAD_SHARE * 1e-3
    points = [(0.0, level), (RAMP_START, level)]
    time = RAMP_START
    for start, stop, rate in zip(RAMP_LEVELS_MV, RAMP_LEVELS_MV[1:], RAMP_RATES_MV):
        time += (stop - start) / rate * PERIOD
        points.append((time, stop / PAD_SHARE * 1e-3))
    return points


def ramp_stop():
    """Long enough for the last decision of the ramp's last edge."""
    return ramp_window()[1] + DECISION_DELAY + 20e-12


def sources(seed, pull_up_code):
    if not 0 <= pull_up_code < 64:
        raise ValueError(f"pull-up code {pull_up_code} is not a 6-bit code")
    lines = [f"* written by kayem/mismatch_bench.py: seed {seed}, pull-up code {pull_up_code}",
             f".csparam centre_try = {CENTRE_TRY}",
             f".csparam ramp_stop = {ramp_stop():.6e}",
             f".csparam ramp_first = {ramp_points()[0][1]:.6f}"]
    for bit in range(6):
        lines.append(f"Vpu{bit} pu{bit} 0 {'{vdd}' if pull_up_code >> bit & 1 else '0'}")
    points = " ".join(f"{time:.6e} {volts:.6f}" for time, volts in ramp_points())
    lines.append(f"Vramp pad_drive pad_centre pwl({points})")
    return "\n".join(lines) + "\n"


# THRESHOLDS
def threshold(inputs, decisions, responses):
    """The input at which a sampler's decision turns from 0 to 1, from its decisions over a
    ramp. The decisions bracket it: as many zeros as it took, counted from the lowest input.
    The latch's early imbalance (resetb - setb), which crosses zero where the decision turns,
    places it by straight-line interpolation between neighbouring inputs. A decision taken
    within a fraction of a millivolt of the threshold can fall either way, so the crossing may
    lie one input outside the bracket; the one nearest the bracket's middle is taken, and a
    bracket with no crossing near it gives its middle."""
    inputs, decisions, responses = (np.asarray(value, dtype=float) for value in (inputs, decisions, responses))
    if not (inputs.shape == decisions.shape == responses.shape) or inputs.ndim != 1 or inputs.size < 2:
        raise ValueError("inputs, decisions and responses must be equal lists of two or more")
    if not (np.all(np.isfinite(inputs)) and np.all(np.isfinite(responses))):
        raise ValueError("an input or response is not a number")
    if not np.all((decisions == 0) | (decisions == 1)):
        raise ValueError("decisions must be 0 or 1")
    order = np.argsort(inputs, kind="stable")
    inputs, decisions, responses = inputs[order], decisions[order], responses[order]
    if decisions[0] != 0 or decisions[-1] != 1:
        raise ValueError(f"the ramp from {inputs[0] * 1e3:.1f} to {inputs[-1] * 1e3:.1f} mV "
                         "does not take the decision from 0 to 1")
    zeros = int(np.count_nonzero(decisions == 0))
    middle = (inputs[zeros - 1] + inputs[zeros]) / 2
    low, high = inputs[max(zeros - 2, 0)], inputs[min(zeros + 1, inputs.size - 1)]
    crossings = []
    for index in range(inputs.size - 1):
        below, above = responses[index], responses[index + 1]
        if below < 0 <= above and above > below:
            step = inputs[index + 1] - inputs[index]
            crossing = inputs[index] + step * (-below) / (above - below)
            if low <= crossing <= high:
                crossings.append(crossing)
    if not crossings:
        return middle
    return min(crossings, key=lambda crossing: abs(crossing - middle))


def samples(time, table, name, start, stop, supply):
    """Input (pad less Vref) at each of a sampler's edges in [start, stop], the decision it
    took, and the latch imbalance when the latch's common mode first falls through half supply
    after the edge."""
    half = supply / 2
    latch = LATCH[name]
    setb, resetb = table[f"v({latch}.setb)"], table[f"v({latch}.resetb)"]
    common = (setb + resetb) / 2
    inputs, decisions, responses, edges = [], [], [], []
    first = int(np.ceil((start - FIRST_EDGE) / PERIOD - SAMPLERS[name]))
    for cycle in range(first, 10**6):
        edge = FIRST_EDGE + (cycle + SAMPLERS[name]) * PERIOD
        if edge > stop:
            break
        if edge + DECISION_DELAY > time[-1]:
            raise ValueError(f"{name}: the run ends before the decision at {edge * 1e12:.0f} ps")
        after = np.nonzero((time[:-1] >= edge) & (common[:-1] >= half) & (common[1:] < half))[0]
        if not after.size or time[after[0]] > edge + PERIOD / 4:
            raise ValueError(f"{name}: no latch decision within a quarter cycle of {edge * 1e12:.0f} ps")
        index = after[0]
        fraction = (common[index] - half) / (common[index] - common[index + 1])
        crossing = time[index] + fraction * (time[index + 1] - time[index])
        inputs.append(np.interp(edge, time, table["v(pad)"] - table["v(xrx.vref)"]))
        responses.append(np.interp(crossing, time, resetb - setb))
        decisions.append(1 if np.interp(edge + DECISION_DELAY, time, table[f"v({name})"]) > half else 0)
        edges.append(edge)
    return np.array(inputs), np.array(decisions), np.array(responses), np.array(edges)


def codes_at(time, table, edges, supply):
    half = supply / 2
    bits = [np.interp(edges, time, table[f"v(tc{bit})"]) > half for bit in range(CODE_BITS)]
    return sum(bit.astype(int) << position for position, bit in enumerate(bits))


def ramp_window():
    """The edges whose decisions are read: from the ramp's start to a cycle past its top, so
    that every sampler decides once at the top level."""
    points = ramp_points()
    return points[1][0], points[-1][0] + PERIOD


def offsets(time, table, trim_code, supply):
    """The four data samplers' thresholds and the monitor's at codes k - 1 and k, in volts at
    the preamp input, from one seed's ramp."""
    start, stop = ramp_window()
    found = {}
    for name in ("s0", "s1", "s2", "s3"):
        inputs, decisions, responses, _ = samples(time, table, name, start, stop, supply)
        found[name] = threshold(inputs, decisions, responses)
    inputs, decisions, responses, edges = samples(time, table, "sm", start, stop, supply)
    codes = codes_at(time, table, edges, supply)
    for code in (trim_code - 1, trim_code):
        taken = codes == code
        if np.count_nonzero(taken) < 2:
            raise ValueError(f"the monitor took code {code} at {np.count_nonzero(taken)} edges of the ramp")
        found[f"monitor_{code}"] = threshold(inputs[taken], decisions[taken], responses[taken])
    strays = sorted(set(codes.tolist()) - {trim_code - 1, trim_code})
    if strays:
        raise ValueError(f"the monitor took codes {strays} beside {trim_code - 1} and {trim_code}")
    return found


def trimmed_residual(found, trim_code):
    """The monitor's offset at the trimmed half code k - 1/2: the mean of its thresholds at
    codes k - 1 and k."""
    return (found[f"monitor_{trim_code - 1}"] + found[f"monitor_{trim_code}"]) / 2


def sampler_figure(thresholds):
    """|mean| + 3 sigma over every sample and sampler, in the thresholds' own unit."""
    values = np.asarray(thresholds, dtype=float).ravel()
    if values.size < 2 or not np.all(np.isfinite(values)):
        raise ValueError("two or more finite thresholds are needed")
    return abs(values.mean()) + 3 * values.std(ddof=1)


def worst(values):
    values = np.asarray(values, dtype=float)
    if not values.size or not np.all(np.isfinite(values)):
        raise ValueError("no finite value to take the worst of")
    return float(np.max(np.abs(values)))


def zq_error_pct(impedances, reference_ohm=zq_bench.REFERENCE_OHM):
    """The worst deviation from the reference of pull-up, pull-down and termination, in % of
    the reference, over samples given as {name: ohm} each."""
    names = ("pull_up_ohm", "pull_down_ohm", "termination_ohm")
    deviations = []
    for found in impedances:
        if set(found) != set(names) or not all(np.isfinite(found[name]) and found[name] > 0 for name in names):
            raise ValueError(f"impedances {found} are not pull-up, pull-down and termination in ohm")
        deviations += [found[name] - reference_ohm for name in names]
    return 100 * worst(deviations) / reference_ohm


# RUNS
def trim_result(text, seed):
    """The trim code k and the preamp's output offset (mV) from a seed's log; a trim that ended at
    code 0 or 32 found no zero."""
    figures = spice.figures(text)
    trim_code, preamp_offset = spice.require(figures, ["trim_code", "preamp_output_offset_mv"], f"seed {seed}")
    if trim_code != int(trim_code) or not 0 < trim_code < 32:
        raise spice.SimulationError(f"seed {seed}: the trim found no code (k = {trim_code:g})")
    return int(trim_code), preamp_offset


def run_seed(where, netlist, seed):
    folder = where["folder"] / f"seed{seed}"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "mismatch_sources.sp").write_text(sources(seed, PULL_UP_CODE[where["process"]]))
    (folder / "seed_cells.sp").write_text(seeded(netlist, seed))
    deck = spice.with_corner(f"mismatch seed {seed}", spice.deck_body(DECK), where["seedless_header"],
                             folder / "seed_cells.sp")
    trim_code, preamp_offset = trim_result(spice.run(deck, folder, "mismatch"), seed)
    time, table = spice.read_table(folder / TABLE, COLUMNS)
    try:
        found = offsets(time, table, trim_code, where["vdd"])
    except ValueError as error:
        raise spice.SimulationError(f"seed {seed}: {error}") from error
    found["residual"] = trimmed_residual(found, trim_code)
    found["trim_code"] = trim_code
    found["preamp_output_offset_mv"] = preamp_offset
    return seed, found


def zq_samples(where, netlists):
    """The ZQ searches, chopped, on each seed's replica, and the driver's impedance at the codes
    each found. netlists maps each seed to its seeded netlist."""
    folder = where["folder"] / "zq"
    zq_where = dict(where, header=where["seedless_header"])
    cases = [(f"seed{seed}", netlist, zq_bench.REFERENCE_OHM) for seed, netlist in netlists.items()]
    found = zq_bench.calibrate(zq_where, folder, cases)

    def measure(seed):
        result = found[f"seed{seed}"]
        codes = (result["pull_up"], result["pull_down"])
        return seed, result["fail"], codes, zq_bench.impedance(zq_where, folder, netlists[seed], codes,
                                                               f"seed{seed}_impedance")

    with ThreadPoolExecutor(spice.core_count()) as pool:
        return list(pool.map(measure, netlists))


def main():
    where = lane.corner()
    where["process"] = os.environ.get("SIGNOFF_PROCESS", where["name"])
    if where["process"] not in PULL_UP_CODE:
        raise SystemExit(f"mismatch: no pull-up code for process {where['process']}")
    where["folder"].mkdir(parents=True, exist_ok=True)
    text, devices = mismatched(Path(where["netlist"]).read_text())
    netlist = where["folder"] / "mismatch_cells.sp"
    netlist.write_text(text)
    where["seedless_header"] = where["folder"] / "seedless_header.sp"
    where["seedless_header"].write_text(seedless(Path(where["header"]).read_text()))
    print(f"device_lines = {devices}")

    with ThreadPoolExecutor(spice.core_count()) as pool:
        results = dict(pool.map(lambda seed: run_seed(where, netlist, seed), SEEDS))
    zq = zq_samples(where, {seed: where["folder"] / f"seed{seed}" / "seed_cells.sp" for seed in SEEDS})

    thresholds = []
    for seed in SEEDS:
        found = results[seed]
        values = [found[name] * 1e3 for name in ("s0", "s1", "s2", "s3")]
        thresholds.append(values)
        print(f"seed {seed}: samplers {' '.join(f'{value:.2f}' for value in values)} mV, "
              f"trim code {found['trim_code']}, monitor residual {found['residual'] * 1e3:.2f} mV, "
              f"preamp {found['preamp_output_offset_mv']:.2f} mV")
    thresholds = np.array(thresholds)
    residuals = [results[seed]["residual"] * 1e3 for seed in SEEDS]
    preamp = np.array([results[seed]["preamp_output_offset_mv"] for seed in SEEDS])
    print(f"sampler_offset_mean_mv = {thresholds.mean():.4f}")
    print(f"sampler_offset_sigma_mv = {thresholds.std(ddof=1):.4f}")
    print(f"preamp_output_offset_sigma_mv = {preamp.std(ddof=1):.4f}")
    print(f"sampler_offset_3sigma_mv = {sampler_figure(thresholds):.4f}")
    print(f"monitor_offset_trimmed_mv = {worst(residuals):.4f}")
    for seed, fail, codes, found in zq:
        print(f"seed {seed}: zq codes {codes[0]} and {codes[1]}, fail {fail}, "
              + ", ".join(f"{name} {value:.2f}" for name, value in found.items()))
    print(f"zq_fails = {sum(fail for _, fail, _, _ in zq)}")
    print(f"zq_error_pct = {zq_error_pct([found for *_, found in zq]):.4f}")
    print(f"samples = {len(SEEDS)}")
    print(f"cpu_s = {spice.cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
