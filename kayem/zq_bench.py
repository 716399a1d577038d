import json
import math
import os
import re
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from kayem import spice
from kayem.register_map import REGISTERS

DECK = spice.ROOT / "benches" / "zq.sp"
SEARCH_MODULE = spice.ROOT / "tb" / "zq" / "zq_tables.py"
RTL = spice.ROOT / "rtl" / "zq_control.sv"

LEGS = 6
FIRST_CODE = 32
TOP_CODE = 2**LEGS - 1
WINDOW = {name: field["reset"] for name, field in REGISTERS["zq_window"]["fields"].items()}
HELD = (REGISTERS["zq_codes"]["fields"]["pull_up"]["reset"], REGISTERS["zq_codes"]["fields"]["pull_down"]["reset"])

# SLOT TIMING
EDGE_S = 15e-12
FIRST_SETTLE_S = 100e-12
SETTLE_S = 120e-12
FAR_SETTLE_S = 40e-12               # codes more than NEAR codes from the guessed crossing need less
NEAR = 5
SETTLE_PER_UNIT_S = 14e-12          # a leg turns off through its 1-fin hold device, slowest for 32 units
CHOP_SETTLE_S = 400e-12             # the VDDQ/2 divider recovers from the swap with a 250 ps time constant
CLOCK_HIGH_S = 60e-12
FAR_CLOCK_HIGH_S = 40e-12
READ_BEFORE_S = 5e-12
TAIL_S = 150e-12
MAX_STEPS_S = (4e-12, 2e-12, 1e-12)  # first, then after a time step too small
RAIL_FRACTION = 0.2                 # q must lie this close to a rail to count as a decision

# FIRST GUESS OF THE CROSSING
# One pull-up leg unit at each process, from the corner codes nearest 50 ohm. A guess only sets
# which codes the first deck takes; codes the search asks for beyond them are taken in another.
UNIT_OHM = {"tt": 1600.0, "ss": 2050.0, "ff": 1300.0}
MARGIN = 1
# A search that walks past its table is given WIDER_MARGIN codes past the code it asked for:
# a search against a wrong reference walks many codes (25 ohm at ff and 100 C took two such
# decks), and a mismatched comparator's one or two.
WIDER_MARGIN = 3
ROUNDS = 8

REFERENCE_OHM = 50.0
WRONG_OHM = (25.0, 100.0)
RANGE_STEP_OHM = 5.0
REFERENCES = [20.0 + RANGE_STEP_OHM * index for index in range(21)]
RANGE_ATTEMPTS = 4


class SearchError(RuntimeError):
    pass


# SLOTS
def slot_order(codes):
    """Codes rising with chop low, then falling with chop high, so that chop turns once. codes
    is a list for both chop states or {chop: list}."""
    if not isinstance(codes, dict):
        codes = {0: codes, 1: codes}
    order = []
    for chop in (0, 1):
        chosen = sorted(set(int(code) for code in codes.get(chop, ())))
        if chosen and (chosen[0] < 0 or chosen[-1] > TOP_CODE):
            raise ValueError(f"{chosen} is not a list of replica codes")
        order += [(chop, code) for code in (chosen if chop == 0 else reversed(chosen))]
    if not order:
        raise ValueError("no codes to take")
    return order


def largest_leg_off(before, after):
    """Units of the largest leg that a code change turns off, 0 if none."""
    off = before & ~after
    return 1 << (off.bit_length() - 1) if off else 0


def plan(order, guess=None):
    """Each slot's code, chop, start and clock rise, and the time its decision is read. A slot
    starts as the clock falls, so the codes settle while the comparator precharges, and its
    decision is read just before the next rise. Codes far from the guessed crossing, where the
    inputs differ by 20 mV or more, settle and resolve in less time."""
    slots = []
    start = 0.0
    previous = None
    for chop, code in order:
        far = guess is not None and abs(code - guess) > NEAR
        if previous is None:
            settle = FIRST_SETTLE_S
        else:
            settle = (FAR_SETTLE_S if far else SETTLE_S) + SETTLE_PER_UNIT_S * largest_leg_off(previous[1], code)
            if chop != previous[0]:
                settle = max(settle, CHOP_SETTLE_S)
        rise = start + settle
        high = FAR_CLOCK_HIGH_S if far else CLOCK_HIGH_S
        slots.append({"chop": chop, "code": code, "start": start, "rise": rise, "high": high})
        start = rise + EDGE_S + high
        previous = (chop, code)
    for slot, following in zip(slots, slots[1:]):
        slot["read"] = following["rise"] - READ_BEFORE_S
    slots[-1]["read"] = slots[-1]["rise"] + TAIL_S
    return slots


def pwl(changes, first):
    """A PWL source from a level at time zero and (time, level) changes, with EDGE_S edges;
    a level is 0 or 1, in units of vdd."""
    points = [(0.0, first)]
    level = first
    for time, new in changes:
        if new != level:
            points += [(time, level), (time + EDGE_S, new)]
            level = new
    if len(points) == 1:
        return "{vdd}" if first else "0"
    text = " ".join(f"{1e12 * time:.3f}p {'{vdd}' if value else '0'}" for time, value in points)
    return f"pwl({text})"


def sources(order, reference_ohm, pull_up_code=None, guess=None, max_step=MAX_STEPS_S[0], nodeset="",
            operating_point=False):
    """zq_sources.sp for one deck of decisions. Without pull_up_code the slots' codes go to the
    pull-up legs against RZQ; with it they go to the pull-down legs, the pull-up legs hold
    pull_up_code and sel_pd is high. nodeset starts the operating point; with operating_point
    the deck takes its operating point alone, at the first slot's code."""
    if not reference_ohm > 0:
        raise ValueError(f"reference {reference_ohm} ohm")
    slots = plan(order, guess)
    select = pull_up_code is not None
    if select and not 0 <= pull_up_code <= TOP_CODE:
        raise ValueError(f"pull-up code {pull_up_code}")
    stop = slots[-1]["read"] + 10e-12
    mode = f"pull-down search at pull-up code {pull_up_code}" if select else "pull-up search"
    lines = [f"* written by kayem/zq_bench.py: {mode}, {len(slots)} slots, {reference_ohm:g} ohm",
             ".param impedance = 0", ".csparam impedance = 0",
             f".csparam operating_point = {1 if operating_point else 0}", ".csparam walk = 0",
             f".param reference_ohm = {reference_ohm:.6g}",
             ".param pull_up_code = 0", ".param pull_down_code = 0",
             f".csparam slots = {len(slots)}", f".csparam stop_time = {stop:.6g}",
             f".csparam max_step = {max_step:.3g}"]
    lines += [f".csparam read_at_{index} = {slot['read']:.6g}" for index, slot in enumerate(slots)]

    searched = "pd" if select else "pu"
    for bit in range(LEGS):
        changes = [(slot["start"], (slot["code"] >> bit) & 1) for slot in slots]
        lines.append(f"V{searched}{bit} {searched}{bit}source 0 {pwl(changes[1:], changes[0][1])}")
    for bit in range(LEGS):
        held = (pull_up_code >> bit) & 1 if select else 0
        name = "pu" if select else "pd"
        lines.append(f"V{name}{bit} {name}{bit}source 0 {'{vdd}' if held else '0'}")
    lines.append(f"Vselpd selpdsource 0 {'{vdd}' if select else '0'}")
    chops = [(slot["start"], slot["chop"]) for slot in slots]
    lines.append(f"Vchop chopsource 0 {pwl(chops[1:], chops[0][1])}")
    clock = []
    for slot in slots:
        clock += [(slot["rise"], 1), (slot["rise"] + EDGE_S + slot["high"], 0)]
    lines.append(f"Vclock clocksource 0 {pwl(clock, 0)}")
    return "\n".join(lines) + "\n" + nodeset, slots


# WALK
# A walk deck takes the codes that zq_control will ask for, in its order, one slot each: from
# FIRST_CODE in the direction of the first decision until the decision turns, with chop low,
# then with chop high. A table deck takes every code of its table in both chop states, most of
# them codes that the search never asks for, and a search that walks past its table needs
# another deck and another round on Icarus. Each slot keeps a table slot's waits; its q is read
# READ_AFTER_S past the clock's fall, when the next slot's codes begin to change, so that the
# deck knows where the walk goes next.
READ_AFTER_S = 20e-12
WALK_SLOT_LIMIT = 2 * TOP_CODE

# WALK STARTS
# Where many searches differ only by mismatch (the mismatch bench's seeds), a walk from
# FIRST_CODE takes the same far codes in every one of them: at ss and ff some ten a chop state,
# with the waits of the legs that turn off. There the walks and the logic start START_MARGIN
# codes short of the crossing that one search on the cells without mismatch found, on the side
# that a walk from FIRST_CODE comes from, so that the logic stops where it would from
# FIRST_CODE. The comparator's offset under mismatch moves a seed's straight and chopped
# crossings by up to 3 codes at ss, and a walk that starts past its crossing turns back to it.
# The replica is not fully settled in a slot, so a decision at the crossing can follow the codes
# before it: 2 of 50 seeds at ss and 2 at ff ended a code off their codes from FIRST_CODE, and a
# deck held at the code in question from its own operating point sided with the new walk on
# three of the four. A margin of 4 gave every seed's codes at ss, but took 60% more slots.
START_MARGIN = 2


def walk_start(found):
    """The code to start from, for a search from FIRST_CODE that ended at found, the lowest
    code past its crossing: never past FIRST_CODE, so a crossing near it changes nothing."""
    if not 0 < found < TOP_CODE:
        raise ValueError(f"code {found} is not a code a search ends at")
    if found > FIRST_CODE:
        return max(FIRST_CODE, found - START_MARGIN)
    return min(FIRST_CODE, found - 1 + START_MARGIN)


def walk_sources(reference_ohm, pull_up_code=None, guess=None, max_step=MAX_STEPS_S[0], nodeset="",
                 first_code=FIRST_CODE):
    """zq_sources.sp for one walk deck: the slots' waits and the sources at the first slot's
    codes, which the deck changes slot by slot. Without pull_up_code the pull-up legs are walked
    against RZQ; with it the pull-down legs, with the pull-up legs at pull_up_code. Both chop
    states start from first_code."""
    if not reference_ohm > 0:
        raise ValueError(f"reference {reference_ohm} ohm")
    select = pull_up_code is not None
    if select and not 0 <= pull_up_code <= TOP_CODE:
        raise ValueError(f"pull-up code {pull_up_code}")
    if not 0 < first_code < TOP_CODE:
        raise ValueError(f"first code {first_code}")
    mode = f"pull-down walk at pull-up code {pull_up_code}" if select else "pull-up walk"
    guess = FIRST_CODE if guess is None else guess
    lines = [f"* written by kayem/zq_bench.py: {mode}, {reference_ohm:g} ohm",
             ".param impedance = 0", ".csparam impedance = 0", ".csparam operating_point = 0", ".csparam walk = 1",
             ".csparam supply = {vdd}",
             f".param reference_ohm = {reference_ohm:.6g}",
             ".param pull_up_code = 0", ".param pull_down_code = 0",
             f".csparam side = {1 if select else 0}", f".csparam first_code = {first_code}",
             f".csparam top_code = {TOP_CODE}", f".csparam guess = {guess:.6g}", f".csparam near = {NEAR}",
             f".csparam first_settle = {FIRST_SETTLE_S:.6g}", f".csparam settle_near = {SETTLE_S:.6g}",
             f".csparam settle_far = {FAR_SETTLE_S:.6g}", f".csparam settle_per_unit = {SETTLE_PER_UNIT_S:.6g}",
             f".csparam chop_settle = {CHOP_SETTLE_S:.6g}", f".csparam clock_high_near = {CLOCK_HIGH_S:.6g}",
             f".csparam clock_high_far = {FAR_CLOCK_HIGH_S:.6g}", f".csparam edge = {EDGE_S:.6g}",
             f".csparam read_after = {READ_AFTER_S:.6g}", f".csparam slot_limit = {WALK_SLOT_LIMIT}",
             f".csparam max_step = {max_step:.3g}"]
    searched = "pd" if select else "pu"
    for bit in range(LEGS):
        level = "{vdd}" if (first_code >> bit) & 1 else "0"
        lines.append(f"V{searched}{bit} {searched}{bit}source 0 pwl(0 {level} 1 {level})")
    for bit in range(LEGS):
        held = (pull_up_code >> bit) & 1 if select else 0
        name = "pu" if select else "pd"
        lines.append(f"V{name}{bit} {name}{bit}source 0 {'{vdd}' if held else '0'}")
    lines.append(f"Vselpd selpdsource 0 {'{vdd}' if select else '0'}")
    lines.append("Vchop chopsource 0 pwl(0 0 1 0)")
    lines.append("Vclock clocksource 0 pwl(0 0 1 0)")
    return "\n".join(lines) + "\n" + nodeset


def read_walk(found, vdd, source="zq walk"):
    """{(chop, code): q} from a walk deck's log: walk_chop_, walk_code_ and q_mv_ lines, one of
    each a slot."""
    count, = spice.require(found, ["walk_slots"], source)
    if count != int(count) or not 0 < count <= WALK_SLOT_LIMIT:
        raise spice.SimulationError(f"{source}: walk of {count:g} slots")
    slots = []
    for index in range(int(count)):
        chop, code = spice.require(found, [f"walk_chop_{index}", f"walk_code_{index}"], source)
        slots.append({"chop": int(chop), "code": int(code)})
    return read_decisions(found, slots, vdd, source)


def impedance_sources(pull_up_code, pull_down_code):
    for code in (pull_up_code, pull_down_code):
        if not 0 <= code <= TOP_CODE:
            raise ValueError(f"code {code}")
    return (f"* written by kayem/zq_bench.py: impedance at codes {pull_up_code} and {pull_down_code}\n"
            ".param impedance = 1\n.csparam impedance = 1\n.csparam operating_point = 0\n.param reference_ohm = 0\n"
            f".param pull_up_code = {pull_up_code}\n.param pull_down_code = {pull_down_code}\n")


def read_decisions(found, slots, vdd, source="zq"):
    """{(chop, code): q} from the log's q_mv lines, one a slot."""
    levels = spice.require(found, [f"q_mv_{index}" for index in range(len(slots))], source)
    table = {}
    for index, (slot, millivolts) in enumerate(zip(slots, levels)):
        if abs(millivolts - 1000 * vdd) < RAIL_FRACTION * 1000 * vdd:
            bit = 1
        elif abs(millivolts) < RAIL_FRACTION * 1000 * vdd:
            bit = 0
        else:
            raise spice.SimulationError(f"{source}: slot {index} left q at {millivolts:.4g} mV, on neither rail")
        table[(slot["chop"], slot["code"])] = bit
    return table


# DECKS
def deck(where, netlist, name):
    body = spice.deck_body(DECK).replace(".include zq_sources.sp", f".include {name}_sources.sp")
    if f"{name}_sources.sp" not in body:
        raise spice.SimulationError(f"{DECK.name} does not include zq_sources.sp")
    return spice.with_corner(f"zq {name}", body, where["header"], netlist)


def run_deck(where, folder, netlist, name, include):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}_sources.sp").write_text(include)
    # the searches wait on these decks one round at a time, so they take a free core ahead of
    # the runs that stand alone
    return spice.figures(spice.run(deck(where, netlist, name), folder, name, "chain"))


def decisions(where, folder, netlist, reference_ohm, codes, pull_up_code=None, name="zq", guess=None,
              nodesets=None, first_code=FIRST_CODE):
    """The transistor comparator's q at every code of codes in both chop states, against
    reference_ohm, as {(chop, code): q}. Without pull_up_code the pull-up legs are searched
    against RZQ; with it the pull-down legs against the pull-up legs at that code. guess, the
    code where the decision is expected to turn, lets codes far from it settle for less time.
    nodesets, a Nodesets, starts the deck's operating point from its own at the same first slot.
    codes "walk" takes a walk deck from first_code."""
    if codes == "walk":
        nodeset = nodesets.at(reference_ohm, pull_up_code, [(0, first_code)]) if nodesets else ""
        found, label, _ = run_stepping_down(
            where, folder, netlist, name,
            lambda max_step: (walk_sources(reference_ohm, pull_up_code, guess, max_step, nodeset, first_code), None))
        return read_walk(found, where["vdd"], label)
    order = slot_order(codes)
    nodeset = nodesets.at(reference_ohm, pull_up_code, order) if nodesets else ""
    found, label, slots = run_stepping_down(
        where, folder, netlist, name,
        lambda max_step: sources(order, reference_ohm, pull_up_code, guess, max_step, nodeset))
    return read_decisions(found, slots, where["vdd"], label)


def run_stepping_down(where, folder, netlist, name, written):
    """The deck at each maximum step of MAX_STEPS_S in turn, until one run ends; written(step)
    gives its sources and what reading them needs. Only a time step too small moves on."""
    for attempt, max_step in enumerate(MAX_STEPS_S):
        include, extra = written(max_step)
        label = name if attempt == 0 else f"{name}_step{1e12 * max_step:.0f}ps"
        try:
            return run_deck(where, folder, netlist, label, include), label, extra
        except spice.SimulationError as error:
            if "timestep too small" not in str(error).lower() or max_step == MAX_STEPS_S[-1]:
                raise
            print(f"zq: {label} stopped on a time step too small, run again with a smaller step", file=sys.stderr)


# NODESETS
# A deck's operating point from nothing takes some 500 Newton iterations, through gmin
# stepping, of some 3,000 for the whole deck. Where many decks start from the same state on
# cells that differ only by mismatch (the mismatch bench's seeds), each starts from the node
# voltages of one operating point of that state on the cells without mismatch, in some ten.
OP_LINE = re.compile(r"^\s*(\S+)\s*=\s*(\S+)\s*$")


def source_nodes(text):
    """The nodes of every voltage source in a netlist's text, which take no nodeset (ngspice
    fails on a nodeset at a node that a source holds)."""
    nodes = set()
    for line in text.splitlines():
        fields = line.split()
        if line[:1] in ("V", "v") and len(fields) >= 3:
            nodes.update(field.lower() for field in fields[1:3])
    return nodes - {"0", "gnd"}


def nodeset_lines(text, fixed=()):
    """.nodeset lines from the 'name = volts' lines that ngspice's print all gives at an
    operating point: every node but the models' own inner nodes (with #), the branch currents
    and the nodes in fixed."""
    fixed = {name.lower() for name in fixed}
    lines = []
    for line in text.splitlines():
        match = OP_LINE.match(line)
        if not match:
            continue
        name, value = match.groups()
        if "#" in name or name.lower() in fixed:
            continue
        try:
            volts = float(value)
        except ValueError:
            continue
        if math.isfinite(volts):
            lines.append(f".nodeset v({name})={volts:.9g}")
    if not lines:
        raise spice.SimulationError("the operating point printed no node voltage")
    return "\n".join(lines) + "\n"


class Once:
    """compute(key) once for each key, by the first thread to ask; the others wait for it."""

    def __init__(self, compute):
        self.compute = compute
        self.lock = threading.Lock()
        self.entries = {}

    def __call__(self, key):
        with self.lock:
            entry = self.entries.setdefault(key, {"lock": threading.Lock(), "done": False, "value": None})
        with entry["lock"]:
            if not entry["done"]:
                entry["value"] = self.compute(key)
                entry["done"] = True
            return entry["value"]


class Nodesets:
    """Nodesets for decision decks, each from an operating-point run of the same sources on
    netlist, once for each starting state: reference, held pull-up code and first slot."""

    def __init__(self, where, folder, netlist):
        self.where, self.folder, self.netlist = where, Path(folder), netlist
        self.once = Once(self.take)

    def at(self, reference_ohm, pull_up_code, order):
        return self.once((reference_ohm, pull_up_code, order[0]))

    def take(self, key):
        reference_ohm, pull_up_code, first = key
        include, _ = sources([first], reference_ohm, pull_up_code, operating_point=True)
        side = "pull_down" if pull_up_code is not None else "pull_up"
        held = "" if pull_up_code is None else f"_at{pull_up_code}"
        folder = self.folder / f"op_r{reference_ohm:g}_{side}{held}_chop{first[0]}_code{first[1]}"
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "zq_op.txt").unlink(missing_ok=True)
        run_deck(self.where, folder, self.netlist, "zq_op", include)
        printed = folder / "zq_op.txt"
        if not printed.is_file():
            raise spice.SimulationError(f"{folder.name}: the operating point printed no zq_op.txt")
        return nodeset_lines(printed.read_text(errors="replace"), source_nodes(spice.deck_body(DECK) + include))


IMPEDANCES = ["pull_up_ohm", "pull_down_ohm", "termination_ohm"]


def read_impedance(found, source="zq_impedance"):
    values = spice.require(found, IMPEDANCES, source)
    for name, value in zip(IMPEDANCES, values):
        if not 0 < value < 1e6:
            raise spice.SimulationError(f"{source}: {name} = {value:g}")
    return dict(zip(IMPEDANCES, values))


def impedance(where, folder, netlist, codes, name="zq_impedance"):
    """Pull-up, pull-down and termination of the driver at (pull-up, pull-down) codes, in ohm,
    with the pad held at VDDQ/2."""
    return read_impedance(run_deck(where, folder, netlist, name, impedance_sources(*codes)), name)


# SEARCH ON ICARUS
def table_rows(tables):
    """The JSON form of one search's tables."""
    rows = {"pull_up": [[chop, code, bit] for (chop, code), bit in sorted(tables.get("pull_up", {}).items())],
            "pull_down": [[chop, code, bit] for (chop, code), bit in sorted(tables.get("pull_down", {}).items())],
            "pull_down_at": tables.get("pull_down_at")}
    return rows


def read_searches(path, count):
    """The results the search bench wrote, one for each table set, in order."""
    path = Path(path)
    if not path.is_file():
        raise SearchError(f"the search bench wrote no {path.name}")
    try:
        results = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise SearchError(f"{path.name}: {error}") from error
    if not isinstance(results, list) or len(results) != count:
        raise SearchError(f"{path.name} holds {len(results) if isinstance(results, list) else 'no'} results, not {count}")
    keys = {"pull_up", "pull_down", "fail", "missing", "pull_up_found"}
    for result in results:
        if not isinstance(result, dict) or set(result) != keys:
            raise SearchError(f"{path.name}: a result is garbled")
        if result["missing"] is None and result["fail"] not in (0, 1):
            raise SearchError(f"{path.name}: a finished search has no fail bit")
    return results


def search(tables, folder, window=None, held=HELD, first_codes=None):
    """Run the zq_control RTL on Icarus once for every set of tables, all in one run. Each
    set is {"pull_up": {(chop, code): q}, "pull_down": {...}, "pull_down_at": pull-up code}.
    A result holds the codes, fail, and, when the search asked for a decision that its tables
    lack, missing = [select, chop, code] with the pull-up code it had found. first_codes,
    {"pull_up": code, "pull_down": code}, sets the codes the logic starts from (FIRST_CODE)."""
    from cocotb_tools.runner import get_runner

    window = dict(WINDOW if window is None else window)
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    jobs = folder / "zq_tables.json"
    results = folder / "zq_searches.json"
    results.unlink(missing_ok=True)
    jobs.write_text(json.dumps({"window": window, "held": list(held),
                                "searches": [table_rows(entry) for entry in tables]}))
    runner = get_runner("icarus")
    runner.build(sources=[str(RTL)], hdl_toplevel="zq_control", build_dir=folder, timescale=("1ps", "1ps"),
                 parameters=start_parameters(first_codes), always=True, log_file=folder / "build.log")
    if str(SEARCH_MODULE.parent) not in sys.path:
        sys.path.insert(0, str(SEARCH_MODULE.parent))
    runner.test(test_module=SEARCH_MODULE.stem, hdl_toplevel="zq_control", build_dir=folder, test_dir=folder,
                results_xml=str(folder / "results.xml"), seed=1, timescale=("1ps", "1ps"),
                extra_env={"KAYEM_ZQ_TABLES": str(jobs), "KAYEM_ZQ_SEARCHES": str(results)},
                log_file=folder / "search.log")
    return read_searches(results, len(tables))


def start_codes(first_codes=None):
    """The code each side's search starts from, FIRST_CODE where first_codes gives none."""
    first_codes = dict(first_codes or {})
    if set(first_codes) - {"pull_up", "pull_down"}:
        raise ValueError(f"start codes {first_codes} are not for pull-up and pull-down")
    codes = {side: first_codes.get(side, FIRST_CODE) for side in ("pull_up", "pull_down")}
    for side, code in codes.items():
        if code != int(code) or not 0 < code < TOP_CODE:
            raise ValueError(f"{side} start code {code}")
    return {side: int(code) for side, code in codes.items()}


def start_parameters(first_codes=None):
    """zq_control's parameters for searches that start from first_codes."""
    codes = start_codes(first_codes)
    return {"FIRST_PULL_UP": codes["pull_up"], "FIRST_PULL_DOWN": codes["pull_down"]}


# ROUNDS
def crossing_guess(where, reference_ohm, pull_up_code=None):
    """The code where a search is expected to cross: where may carry unit_ohm and
    pull_down_ratio from an earlier search at the same corner, in place of UNIT_OHM and 1."""
    if pull_up_code is not None:
        return pull_up_code * where.get("pull_down_ratio", 1.0)
    unit = where.get("unit_ohm") or UNIT_OHM.get(where.get("process", where.get("name")), UNIT_OHM["tt"])
    return unit / reference_ohm


def first_codes(guess):
    """Codes for the first deck of a search, {chop: list}: from FIRST_CODE to MARGIN past the
    guessed crossing, within 1 to 62. When the straight search is expected to run out of codes,
    the chopped search will not start, so its codes wait until it asks for them."""
    low = max(1, min(FIRST_CODE, int(guess) - MARGIN))
    high = min(TOP_CODE - 1, max(FIRST_CODE, int(guess) + 1 + MARGIN))
    codes = list(range(low, high + 1))
    if guess >= TOP_CODE or guess < 1:
        return {0: codes}
    return {0: codes, 1: codes}


def first_guess(where, reference_ohm, pull_up_code=None):
    guess = crossing_guess(where, reference_ohm, pull_up_code)
    return first_codes(guess), guess


def wider_codes(known, code):
    """The codes that take a table of known codes to WIDER_MARGIN past code."""
    if code > max(known):
        return list(range(max(known) + 1, min(TOP_CODE - 1, code + WIDER_MARGIN) + 1))
    if code < min(known):
        return list(range(max(1, code - WIDER_MARGIN), min(known)))
    raise SearchError(f"code {code} lies inside a table of codes {min(known)} to {max(known)}")


def walk_guess(where, reference_ohm, pull_up_code=None):
    """A walk deck's codes and guess: it takes the codes the logic asks for."""
    return "walk", crossing_guess(where, reference_ohm, pull_up_code)


def calibrate(where, folder, cases, window=None, held=HELD, tag="", nodeset_netlist=None, walk=False,
              first_codes=None):
    """ZQ searches on the transistor replica. Each case is (name, netlist, reference_ohm). Every
    round takes the decks that the searches still need, side by side, then runs every search
    still open in one Icarus run. Returns per case its codes, fail and tables. With
    nodeset_netlist, the cells without mismatch, each deck starts its operating point from one
    on those cells at the same first slot. With walk, each side's first deck is a walk deck,
    which takes the codes the logic asks for, so a search takes one deck a side. first_codes
    (walk_start) starts the walks and the logic on each side nearer the crossing."""
    starts = start_codes(first_codes)
    nodesets = Nodesets(where, folder, nodeset_netlist) if nodeset_netlist else None
    guessed = walk_guess if walk else first_guess
    state = {}
    for name, netlist, reference_ohm in cases:
        state[name] = {"netlist": netlist, "reference_ohm": reference_ohm, "result": None, "decks": 0,
                       "tables": {"pull_up": {}, "pull_down": {}, "pull_down_at": None},
                       "need": ("pull_up", None, *guessed(where, reference_ohm))}
    for round_index in range(ROUNDS):
        open_cases = [name for name, case in state.items() if case["result"] is None]
        if not open_cases:
            break
        jobs = []
        for name in open_cases:
            case = state[name]
            side, pull_up_code, codes, guess = case["need"]
            jobs.append((name, side, pull_up_code, codes, guess, f"{name}_{side}{case['decks']}"))
            case["decks"] += 1

        def take(job):
            name, side, pull_up_code, codes, guess, label = job
            case = state[name]
            return decisions(where, folder, case["netlist"], case["reference_ohm"], codes, pull_up_code, label, guess,
                             nodesets, starts[side])

        with ThreadPoolExecutor(len(jobs)) as pool:
            taken = list(pool.map(take, jobs))
        for (name, side, pull_up_code, *_), table in zip(jobs, taken):
            tables = state[name]["tables"]
            if side == "pull_down" and tables["pull_down_at"] != pull_up_code:
                tables["pull_down"] = {}
                tables["pull_down_at"] = pull_up_code
            tables[side].update(table)

        results = search([state[name]["tables"] for name in open_cases], Path(folder) / f"search{tag}{round_index}",
                         window, held, first_codes)
        for name, result in zip(open_cases, results):
            case = state[name]
            if result["missing"] is None:
                case["result"] = result
                continue
            # a search that walked past its table crosses near the code it asked for
            select, chop, code = result["missing"]
            tables = case["tables"]
            if select == 0:
                known = [c for k, c in tables["pull_up"] if k == chop]
                if known:
                    case["need"] = ("pull_up", None, {chop: wider_codes(known, code)}, code)
                else:
                    straight = sorted(c for k, c in tables["pull_up"] if k != chop)
                    case["need"] = ("pull_up", None, {chop: straight}, crossing_guess(where, case["reference_ohm"]))
            elif tables["pull_down_at"] != result["pull_up_found"]:
                found = result["pull_up_found"]
                case["need"] = ("pull_down", found, *guessed(where, case["reference_ohm"], found))
            else:
                known = [c for k, c in tables["pull_down"] if k == chop]
                case["need"] = ("pull_down", tables["pull_down_at"], {chop: wider_codes(known, code)}, code)
    unfinished = [name for name, case in state.items() if case["result"] is None]
    if unfinished:
        raise SearchError(f"searches {', '.join(unfinished)} still lack decisions after {ROUNDS} rounds")
    return {name: dict(case["result"], reference_ohm=case["reference_ohm"], tables=case["tables"])
            for name, case in state.items()}


# REFERENCE RANGE
# The references are those of REFERENCES. Each edge of the range is found where a reference
# passes and its neighbour outside it fails, starting at the neighbours that the 50 ohm codes
# predict. Conductance is linear in code, and a search ends near the first code past its
# crossing, so a reference R is taken to end on the 50 ohm codes times 50/R, rounded up. The
# references between an edge and 50 ohm are not searched.
def predicted_pass(reference_ohm, codes, window=None):
    window = WINDOW if window is None else window
    pull_up, pull_down = (math.ceil(code * REFERENCE_OHM / reference_ohm - 1e-9) for code in codes)
    return (window["pull_up_min"] <= pull_up <= window["pull_up_max"]
            and window["pull_down_min"] <= pull_down <= window["pull_down_max"])


def edge_guesses(codes, window=None, references=None):
    """The lowest and highest references that are predicted to pass with every reference
    between them and 50 ohm."""
    references = sorted(REFERENCES if references is None else references)
    below = [reference for reference in references if reference < REFERENCE_OHM][::-1]
    above = [reference for reference in references if reference > REFERENCE_OHM]
    edges = []
    for side in (below, above):
        edge = REFERENCE_OHM
        for reference in side:
            if not predicted_pass(reference, codes, window):
                break
            edge = reference
        edges.append(edge)
    return tuple(edges)


def next_edge(fails, inner, outward, step=RANGE_STEP_OHM, references=None):
    """The reference to try next as one edge's inner reference, or None when inner passes and
    the reference a step outward fails or lies past the list. fails maps reference to zq_fail."""
    references = REFERENCES if references is None else references
    outer = inner + outward * step
    if fails[inner]:
        return inner - outward * step
    if outer not in references or fails[outer]:
        return None
    return outer


def edge_references(edges, fails, step=RANGE_STEP_OHM, references=None):
    """The references each edge still needs a search at."""
    references = REFERENCES if references is None else references
    wanted = {reference for outward, inner in edges.items() for reference in (inner, inner + outward * step)}
    return sorted(reference for reference in wanted if reference not in fails and reference in references)


def reference_range(where, folder, netlist, codes, fails, step=RANGE_STEP_OHM):
    """The lowest and highest references of the list at which the search passes, with the
    fail bit of every reference searched. fails holds the searches already run."""
    fails = dict(fails)
    low, high = edge_guesses(codes)
    where = dict(where, unit_ohm=REFERENCE_OHM * (codes[0] - 0.5), pull_down_ratio=codes[1] / codes[0])
    edges = {-1: low, 1: high}
    for attempt in range(RANGE_ATTEMPTS):
        wanted = edge_references(edges, fails, step)
        if wanted:
            found = calibrate(where, folder, [(f"r{reference:g}", netlist, reference) for reference in wanted],
                              tag=f"_range{attempt}_")
            fails.update({reference: found[f"r{reference:g}"]["fail"] for reference in wanted})
        moves = {outward: next_edge(fails, inner, outward, step) for outward, inner in edges.items()}
        if all(move is None for move in moves.values()):
            return edges[-1], edges[1], fails
        edges.update({outward: move for outward, move in moves.items() if move is not None})
        if any(edges[outward] * outward < REFERENCE_OHM * outward for outward in edges):
            raise SearchError(f"a range edge passed {REFERENCE_OHM:g} ohm")
    raise SearchError(f"the reference range did not close in {RANGE_ATTEMPTS} attempts")


# BENCH
def corner():
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise SystemExit("zq: run through signoff (SIGNOFF_HEADER and SIGNOFF_NETLIST unset)")
    name = os.environ.get("SIGNOFF_CORNER", "tt")
    return {
        "name": name,
        "process": os.environ.get("SIGNOFF_PROCESS", name),
        "vdd": float(os.environ["SIGNOFF_VDD"]),
        "header": header,
        "netlist": netlist,
        "folder": Path(os.environ.get("SIGNOFF_DIR") or spice.ROOT / "build" / "zq" / name),
    }


def main():
    where = corner()
    folder = where["folder"]
    references = (REFERENCE_OHM, *WRONG_OHM)
    found = calibrate(where, folder, [(f"r{reference:g}", where["netlist"], reference) for reference in references])
    nominal = found[f"r{REFERENCE_OHM:g}"]
    figures = {f"fail_{reference:g}_ohm": found[f"r{reference:g}"]["fail"] for reference in references}

    # A failed search keeps the codes the logic held (zq_codes' reset), which read near 50 ohm at
    # tt, so the driver is not measured there: the impedance rows then have no value and fail.
    # The reference range needs a passing search to start from.
    if nominal["fail"]:
        print(f"zq: the {REFERENCE_OHM:g} ohm search failed, so neither the driver at the held codes "
              f"{nominal['pull_up']}/{nominal['pull_down']} nor a reference range is measured", file=sys.stderr)
    else:
        codes = (nominal["pull_up"], nominal["pull_down"])
        figures.update(pull_up_code=codes[0], pull_down_code=codes[1])
        figures.update(impedance(where, folder, where["netlist"], codes))
        fails = {reference: found[f"r{reference:g}"]["fail"] for reference in references}
        low, high, fails = reference_range(where, folder, where["netlist"], codes, fails)
        figures["reference_low_ohm"] = low
        figures["reference_high_ohm"] = high
        for reference, fail in sorted(fails.items()):
            print(f"zq: {reference:g} ohm, fail {fail}")

    figures["cpu_s"] = spice.cpu_seconds()
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
