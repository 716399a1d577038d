import json
import shutil

import pytest

from kayem import spice, zq_bench

CASES = spice.ROOT / "tests" / "cases"
VDD = 0.7


def replica(crossing, offset_codes=0.0, pull_down_crossing=None):
    """Tables of an ideal replica whose straight and chopped decisions turn at crossing minus
    and plus the offset, as the comparator's q: with chop high q is inverted."""
    def pull_up(chop, code):
        turn = crossing + (offset_codes if chop else -offset_codes)
        return int(code > turn) ^ chop

    def pull_down(chop, code):
        turn = pull_down_crossing + (offset_codes if chop else -offset_codes)
        return int(code < turn) ^ chop

    tables = {"pull_up": {(chop, code): pull_up(chop, code) for chop in (0, 1) for code in range(1, 63)},
              "pull_down": {}, "pull_down_at": None}
    if pull_down_crossing is not None:
        tables["pull_down"] = {(chop, code): pull_down(chop, code) for chop in (0, 1) for code in range(1, 63)}
    return tables


# SLOTS
def test_chop_turns_once_with_codes_rising_then_falling():
    order = zq_bench.slot_order([33, 31, 32])
    assert order == [(0, 31), (0, 32), (0, 33), (1, 33), (1, 32), (1, 31)]


def test_a_chop_state_can_have_codes_of_its_own():
    assert zq_bench.slot_order({1: [40, 38]}) == [(1, 40), (1, 38)]
    with pytest.raises(ValueError):
        zq_bench.slot_order({0: [], 1: []})
    with pytest.raises(ValueError):
        zq_bench.slot_order([64])


def test_the_largest_leg_turned_off_sets_the_wait():
    assert zq_bench.largest_leg_off(32, 31) == 32
    assert zq_bench.largest_leg_off(31, 32) == 16
    assert zq_bench.largest_leg_off(33, 34) == 1
    assert zq_bench.largest_leg_off(34, 35) == 0


def test_slots_wait_for_the_legs_and_read_before_the_next_rise():
    slots = zq_bench.plan([(0, 31), (0, 32), (1, 32)])
    step = zq_bench.EDGE_S + zq_bench.CLOCK_HIGH_S
    assert slots[0]["rise"] == pytest.approx(zq_bench.FIRST_SETTLE_S)
    settle = slots[1]["rise"] - slots[1]["start"]
    assert settle == pytest.approx(zq_bench.SETTLE_S + 16 * zq_bench.SETTLE_PER_UNIT_S)
    assert slots[1]["start"] == pytest.approx(slots[0]["rise"] + step)
    assert slots[2]["rise"] - slots[2]["start"] == pytest.approx(zq_bench.CHOP_SETTLE_S)
    assert slots[0]["read"] == pytest.approx(slots[1]["rise"] - zq_bench.READ_BEFORE_S)
    assert slots[2]["read"] == pytest.approx(slots[2]["rise"] + zq_bench.TAIL_S)


def test_codes_far_from_the_crossing_settle_for_less():
    near = zq_bench.plan([(0, 40), (0, 41)], guess=41)
    far = zq_bench.plan([(0, 40), (0, 41)], guess=20)
    assert far[1]["rise"] - far[1]["start"] == pytest.approx(zq_bench.FAR_SETTLE_S)
    assert near[1]["rise"] - near[1]["start"] == pytest.approx(zq_bench.SETTLE_S)


def test_sources_carry_each_code_bit_and_the_held_pull_up():
    text, slots = zq_bench.sources([(0, 1), (0, 2)], 50.0, pull_up_code=5)
    lines = {line.split()[0]: line for line in text.splitlines() if line.startswith("V")}
    start = 1e12 * slots[1]["start"]
    assert lines["Vpd0"].endswith(f"pwl(0.000p {{vdd}} {start:.3f}p {{vdd}} {start + 15:.3f}p 0)")
    assert lines["Vpd1"].endswith(f"pwl(0.000p 0 {start:.3f}p 0 {start + 15:.3f}p {{vdd}})")
    assert lines["Vpu0"].endswith("{vdd}") and lines["Vpu1"].endswith(" 0") and lines["Vpu2"].endswith("{vdd}")
    assert lines["Vselpd"].endswith("{vdd}")
    assert ".param reference_ohm = 50" in text
    with pytest.raises(ValueError):
        zq_bench.sources([(0, 1)], 0.0)


# DECISIONS FROM THE LOG
def test_decisions_are_read_by_slot():
    slots = zq_bench.plan(zq_bench.slot_order([31, 32]))
    found = {"q_mv_0": 0.001, "q_mv_1": 699.9, "q_mv_2": 0.002, "q_mv_3": 700.0}
    table = zq_bench.read_decisions(found, slots, VDD)
    assert table == {(0, 31): 0, (0, 32): 1, (1, 32): 0, (1, 31): 1}


def test_a_level_between_the_rails_or_a_missing_slot_fails():
    slots = zq_bench.plan(zq_bench.slot_order([31]))
    with pytest.raises(spice.SimulationError, match="neither rail"):
        zq_bench.read_decisions({"q_mv_0": 0.0, "q_mv_1": 350.0}, slots, VDD)
    with pytest.raises(spice.SimulationError, match="neither rail"):
        zq_bench.read_decisions({"q_mv_0": 0.0, "q_mv_1": -1000.0}, slots, VDD)
    with pytest.raises(spice.SimulationError, match="q_mv_1"):
        zq_bench.read_decisions({"q_mv_0": 0.0}, slots, VDD)


def test_decisions_from_a_log(tmp_path):
    slots = zq_bench.plan(zq_bench.slot_order([40]))
    found = spice.figures((CASES / "zq_decisions.log").read_text())
    assert zq_bench.read_decisions(found, slots, VDD) == {(0, 40): 1, (1, 40): 0}
    garbled = spice.figures((CASES / "zq_decisions_garbled.log").read_text())
    with pytest.raises(spice.SimulationError):
        zq_bench.read_decisions(garbled, slots, VDD)


# IMPEDANCE FROM THE LOG
def test_impedance_is_read_by_name():
    found = spice.figures((CASES / "zq_impedance.log").read_text())
    assert zq_bench.read_impedance(found) == {"pull_up_ohm": 49.0096, "pull_down_ohm": 49.311,
                                             "termination_ohm": 49.0102}


def test_a_missing_or_negative_impedance_fails():
    found = spice.figures((CASES / "zq_impedance.log").read_text())
    with pytest.raises(spice.SimulationError, match="termination_ohm"):
        zq_bench.read_impedance({name: value for name, value in found.items() if name != "termination_ohm"})
    with pytest.raises(spice.SimulationError, match="pull_down_ohm"):
        zq_bench.read_impedance(dict(found, pull_down_ohm=-49.3))


# SEARCH RESULTS
def test_search_results_must_be_whole(tmp_path):
    good = {"pull_up": 32, "pull_down": 31, "fail": 0, "missing": None, "pull_up_found": 32}
    path = tmp_path / "searches.json"
    path.write_text(json.dumps([good]))
    assert zq_bench.read_searches(path, 1) == [good]
    with pytest.raises(zq_bench.SearchError):
        zq_bench.read_searches(path, 2)
    shutil.copy(CASES / "zq_searches_garbled.json", path)
    with pytest.raises(zq_bench.SearchError):
        zq_bench.read_searches(path, 1)
    path.write_text(json.dumps([dict(good, fail=None)]))
    with pytest.raises(zq_bench.SearchError):
        zq_bench.read_searches(path, 1)
    with pytest.raises(zq_bench.SearchError):
        zq_bench.read_searches(tmp_path / "none.json", 1)


# THE RTL ON TABLES
def test_the_search_cancels_the_offset_and_fails_outside_the_window(tmp_path):
    pull_down = replica(33.4, 1.2, pull_down_crossing=30.6)
    pull_down["pull_down_at"] = 34
    low = replica(17.3, 1.2)
    high = replica(70.0)
    first = replica(33.4, 1.2)
    results = zq_bench.search([pull_down, low, high, first], tmp_path)

    # the straight and chopped searches stop at 33 and 35, the pull-down ones at 30 and 32
    assert results[0] == {"pull_up": 34, "pull_down": 31, "fail": 0, "missing": None, "pull_up_found": 34}
    assert results[1]["fail"] == 1 and (results[1]["pull_up"], results[1]["pull_down"]) == zq_bench.HELD
    assert results[2]["fail"] == 1 and results[2]["missing"] is None
    assert results[3]["missing"] == [1, 0, 32] and results[3]["pull_up_found"] == 34


def test_a_search_past_its_table_asks_for_the_code(tmp_path):
    tables = replica(33.4)
    tables["pull_up"] = {key: bit for key, bit in tables["pull_up"].items() if key[1] < 36}
    tables["pull_up"] = {key: bit for key, bit in tables["pull_up"].items() if key[0] == 0}
    result = zq_bench.search([tables], tmp_path)[0]
    assert result["missing"] == [0, 1, 32]


# WALK DECKS
def walked(tables, side, pull_up_code=None, first_code=zq_bench.FIRST_CODE):
    """The decisions a walk deck takes, by the rule of benches/zq.sp's WALK: from first_code in
    the direction of the first decision until it turns, chop low, then chop high."""
    select = 1 if side == "pull_down" else 0
    taken = {}
    for chop in (0, 1):
        code, up = first_code, None
        while True:
            bit = tables[side][(chop, code)]
            taken[(chop, code)] = bit
            past = (bit ^ chop) ^ select
            if up is None:
                up = not past
            elif past == up:
                break
            if code == (zq_bench.TOP_CODE - 1 if up else 1):
                return taken
            code += 1 if up else -1
    return taken


def test_walk_sources_start_at_the_first_code_and_hold_the_pull_up():
    text = zq_bench.walk_sources(50.0, pull_up_code=5, guess=5.0)
    lines = {line.split()[0]: line for line in text.splitlines() if line.startswith("V")}
    for bit in range(zq_bench.LEGS):
        level = "{vdd}" if zq_bench.FIRST_CODE >> bit & 1 else "0"
        assert lines[f"Vpd{bit}"].endswith(f"pwl(0 {level} 1 {level})")
    assert lines["Vpu0"].endswith("{vdd}") and lines["Vpu1"].endswith(" 0") and lines["Vpu2"].endswith("{vdd}")
    assert lines["Vselpd"].endswith("{vdd}") and lines["Vchop"].endswith("pwl(0 0 1 0)")
    assert ".csparam walk = 1" in text and ".csparam side = 1" in text and ".csparam guess = 5" in text
    assert f".csparam settle_near = {zq_bench.SETTLE_S:.6g}" in text
    pull_up = zq_bench.walk_sources(50.0, nodeset=".nodeset v(q)=0.3\n")
    assert ".csparam side = 0" in pull_up and pull_up.endswith(".nodeset v(q)=0.3\n")
    assert ".csparam walk = 0" in zq_bench.sources([(0, 31)], 50.0)[0]
    with pytest.raises(ValueError):
        zq_bench.walk_sources(0.0)
    with pytest.raises(ValueError):
        zq_bench.walk_sources(50.0, pull_up_code=64)


def test_walk_decisions_are_read_by_slot_with_their_codes():
    found = {"walk_slots": 3, "walk_chop_0": 0, "walk_code_0": 32, "q_mv_0": 0.01,
             "walk_chop_1": 0, "walk_code_1": 33, "q_mv_1": 699.9, "walk_chop_2": 1, "walk_code_2": 32,
             "q_mv_2": 700.0}
    assert zq_bench.read_walk(found, VDD) == {(0, 32): 0, (0, 33): 1, (1, 32): 1}
    with pytest.raises(spice.SimulationError, match="neither rail"):
        zq_bench.read_walk(dict(found, q_mv_1=350.0), VDD)
    with pytest.raises(spice.SimulationError, match="walk_code_2"):
        zq_bench.read_walk({name: value for name, value in found.items() if name != "walk_code_2"}, VDD)
    with pytest.raises(spice.SimulationError, match="walk of 0 slots"):
        zq_bench.read_walk(dict(found, walk_slots=0), VDD)


def test_the_logic_finds_every_decision_it_asks_for_in_the_walks(tmp_path):
    cases = [(33.4, 1.2, 30.6), (31.6, -2.3, 34.2), (32.5, 0.4, 31.5)]
    tables = []
    for crossing, offset, pull_down_crossing in cases:
        full = replica(crossing, offset, pull_down_crossing)
        tables.append({"pull_up": walked(full, "pull_up"), "pull_down": {}, "pull_down_at": None})
    results = zq_bench.search(tables, tmp_path / "up")
    assert all(result["missing"][0] == 1 for result in results)
    for entry, result, (crossing, offset, pull_down_crossing) in zip(tables, results, cases):
        full = replica(crossing, offset, pull_down_crossing)
        entry["pull_down"] = walked(full, "pull_down", result["pull_up_found"])
        entry["pull_down_at"] = result["pull_up_found"]
    results = zq_bench.search(tables, tmp_path / "down")
    assert all(result["missing"] is None and result["fail"] == 0 for result in results)
    assert results[0]["pull_up"] == 34 and results[0]["pull_down"] == 31


# WALK STARTS
def test_walks_start_short_of_the_crossing_on_the_side_they_come_from():
    assert zq_bench.START_MARGIN == 2
    assert zq_bench.walk_start(42) == 40 and zq_bench.walk_start(35) == 33
    assert zq_bench.walk_start(26) == 27 and zq_bench.walk_start(30) == 31
    # a crossing near the first code leaves the start there
    assert [zq_bench.walk_start(found) for found in (31, 32, 33, 34)] == [32, 32, 32, 32]
    for found in (0, 63, 70):
        with pytest.raises(ValueError):
            zq_bench.walk_start(found)


def test_start_parameters_default_to_the_first_code_and_reject_other_codes():
    assert zq_bench.start_parameters() == {"FIRST_PULL_UP": 32, "FIRST_PULL_DOWN": 32}
    assert zq_bench.start_parameters({"pull_down": 27}) == {"FIRST_PULL_UP": 32, "FIRST_PULL_DOWN": 27}
    for wrong in ({"pull_up": 0}, {"pull_down": 63}, {"pull_up": 40.5}, {"chop": 40}):
        with pytest.raises(ValueError):
            zq_bench.start_parameters(wrong)


def test_start_codes_keep_each_side_apart():
    assert zq_bench.start_codes({"pull_up": 30, "pull_down": 27}) == {"pull_up": 30, "pull_down": 27}
    assert zq_bench.start_codes({"pull_up": 27}) == {"pull_up": 27, "pull_down": 32}
    with pytest.raises(ValueError):
        zq_bench.start_codes({"pull_up": 64})


def test_walk_sources_start_at_the_code_given():
    text = zq_bench.walk_sources(50.0, first_code=40)
    lines = {line.split()[0]: line for line in text.splitlines() if line.startswith("V")}
    for bit in range(zq_bench.LEGS):
        level = "{vdd}" if 40 >> bit & 1 else "0"
        assert lines[f"Vpu{bit}"].endswith(f"pwl(0 {level} 1 {level})")
    assert ".csparam first_code = 40" in text
    with pytest.raises(ValueError):
        zq_bench.walk_sources(50.0, first_code=63)


def test_the_logic_from_the_walk_starts_ends_where_it_does_from_the_first_code(tmp_path):
    # (crossing, offset, pull-down crossing, codes without mismatch): crossings above and below
    # the first code, offsets either way, and a seed whose crossing lies past its start, so that
    # its walk turns back
    cases = [(41.6, 0.9, 40.7, (42, 41)), (26.3, -1.1, 25.6, (26, 26)), (41.6, 2.9, 40.7, (44, 43)),
             (36.2, -0.4, 35.5, (42, 41))]
    full = [replica(crossing, offset, pull_down) for crossing, offset, pull_down, _ in cases]
    from_first = zq_bench.search([dict(tables, pull_down_at=None) for tables in full], tmp_path / "first")
    assert all(result["missing"] == [1, 0, zq_bench.FIRST_CODE] for result in from_first)
    for tables, result in zip(full, from_first):
        tables["pull_down_at"] = result["pull_up_found"]
    from_first = zq_bench.search(full, tmp_path / "first_down")
    assert [result["missing"] for result in from_first] == [None] * len(cases)

    taken = []
    for index, (case, tables, expected) in enumerate(zip(cases, full, from_first)):
        starts = {side: zq_bench.walk_start(code) for side, code in zip(("pull_up", "pull_down"), case[3])}
        walks = {"pull_up": walked(tables, "pull_up", first_code=starts["pull_up"]),
                 "pull_down": walked(tables, "pull_down", expected["pull_up"], starts["pull_down"]),
                 "pull_down_at": expected["pull_up"]}
        result = zq_bench.search([walks], tmp_path / f"start{index}", first_codes=starts)[0]
        assert result == expected
        taken.append(sorted({code for _, code in walks["pull_up"]}))
    assert from_first[0]["pull_up"] == 42 and from_first[1]["pull_up"] in (26, 27)
    assert taken[0] == list(range(40, 44)) and taken[1] == list(range(25, 29))
    assert taken[3][0] < taken[3][-1] == zq_bench.walk_start(42)


# CODES TO TAKE
def test_first_codes_reach_past_the_guess_from_either_side():
    assert zq_bench.first_codes(40.6) == {0: list(range(32, 43)), 1: list(range(32, 43))}
    assert zq_bench.first_codes(20.2) == {0: list(range(19, 33)), 1: list(range(19, 33))}
    assert zq_bench.first_codes(80.0) == {0: list(range(32, 63))}


def test_wider_codes_extend_on_the_side_asked():
    assert zq_bench.wider_codes([30, 31, 32], 33) == [33, 34, 35, 36]
    assert zq_bench.wider_codes([30, 31, 32], 29) == [26, 27, 28, 29]
    assert zq_bench.wider_codes([58, 59, 60], 61) == [61, 62]
    with pytest.raises(zq_bench.SearchError):
        zq_bench.wider_codes([30, 31, 32], 31)


# REFERENCE RANGE
def test_edges_are_guessed_from_the_codes():
    # with 32 and 31 at 50 ohm, 35 ohm ends the pull-up on 46 and 75 ohm the pull-down on 21
    assert zq_bench.edge_guesses((32, 31)) == (40.0, 70.0)
    assert zq_bench.edge_guesses((31, 32)) == (40.0, 70.0)
    assert zq_bench.edge_guesses((40, 39)) == (45.0, 90.0)
    assert zq_bench.predicted_pass(35.0, (31, 30))
    assert not zq_bench.predicted_pass(35.0, (32, 30))
    assert not zq_bench.predicted_pass(35.0, (30, 31))


def test_an_edge_moves_until_inner_passes_and_outer_fails():
    fails = {35.0: 1, 40.0: 0, 45.0: 0, 65.0: 0, 70.0: 0, 75.0: 1}
    assert zq_bench.next_edge(fails, 40.0, -1) is None
    assert zq_bench.next_edge(fails, 45.0, -1) == 40.0
    assert zq_bench.next_edge(fails, 70.0, 1) is None
    assert zq_bench.next_edge(fails, 65.0, 1) == 70.0
    assert zq_bench.next_edge({35.0: 1, 40.0: 1}, 40.0, -1) == 45.0
    assert zq_bench.edge_references({-1: 40.0, 1: 70.0}, {40.0: 0}) == [35.0, 70.0, 75.0]


def test_an_edge_at_the_end_of_the_list_needs_no_outer_reference():
    assert zq_bench.next_edge({20.0: 0}, 20.0, -1) is None
    assert zq_bench.edge_references({-1: 20.0, 1: 120.0}, {}) == [20.0, 120.0]


# NODESETS
def test_nodesets_skip_inner_nodes_branches_and_held_nodes():
    include, _ = zq_bench.sources([(0, 31)], 50.0, operating_point=True)
    assert ".csparam operating_point = 1" in include
    fixed = zq_bench.source_nodes(spice.deck_body(zq_bench.DECK) + include)
    assert {"vdd", "pu0source", "chopsource", "clocksource", "selpdsource"} <= fixed
    # the impedance branch's sources hold pu0 to pd5 there, so those take no nodeset either
    assert "rzq" not in fixed and "q" not in fixed
    printed = ("rzq = 3.4e-01\npu0source = 7.0e-01\npu0 = 6.9999e-01\nn.xzq.xcompare.nin#di = 1e-3\n"
               "vsupply#branch = -1e-3\nxzq.half = nan\nxzq.inp = 3.5e-01\n")
    assert zq_bench.nodeset_lines(printed, fixed).splitlines() == [
        ".nodeset v(rzq)=0.34", ".nodeset v(xzq.inp)=0.35"]
    with pytest.raises(spice.SimulationError):
        zq_bench.nodeset_lines("no nodes here\n")


def test_a_deck_carries_its_nodesets():
    include, _ = zq_bench.sources([(0, 31), (0, 32)], 50.0, nodeset=".nodeset v(rzq)=0.34\n")
    assert include.endswith(".nodeset v(rzq)=0.34\n")
    assert ".csparam operating_point = 0" in include
    assert ".csparam operating_point = 0" in zq_bench.impedance_sources(32, 31)


def test_once_computes_each_key_once_across_threads():
    from concurrent.futures import ThreadPoolExecutor
    calls = []
    once = zq_bench.Once(lambda key: calls.append(key) or key * 2)
    with ThreadPoolExecutor(8) as pool:
        assert list(pool.map(once, [1, 2, 1, 1, 2, 3])) == [2, 4, 2, 2, 4, 6]
    assert sorted(calls) == [1, 2, 3]


# BENCH
def zq_corner(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.sp"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.sp"))
    monkeypatch.setenv("SIGNOFF_VDD", "0.7")
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))


def searches(fail_50):
    def calibrate(where, folder, cases, **options):
        found = {}
        for name, _, reference in cases:
            fail = fail_50 if reference == 50.0 else 1
            codes = zq_bench.HELD if fail else (33, 31)
            found[name] = {"pull_up": codes[0], "pull_down": codes[1], "fail": fail, "reference_ohm": reference}
        return found
    return calibrate


def test_a_failed_50_ohm_search_measures_no_driver_at_the_held_codes(tmp_path, monkeypatch, capsys):
    zq_corner(tmp_path, monkeypatch)
    monkeypatch.setattr(zq_bench, "calibrate", searches(fail_50=1))
    monkeypatch.setattr(zq_bench, "impedance", lambda *args: pytest.fail("the driver was measured at held codes"))
    monkeypatch.setattr(zq_bench, "reference_range", lambda *args: pytest.fail("a range from a failed search"))
    assert zq_bench.main() == 0
    figures = spice.figures(capsys.readouterr().out)
    assert figures["fail_50_ohm"] == 1 and figures["fail_25_ohm"] == 1 and figures["fail_100_ohm"] == 1
    # the impedance rows then have no value, which signoff fails
    for name in zq_bench.IMPEDANCES + ["pull_up_code", "pull_down_code", "reference_low_ohm"]:
        assert name not in figures


def test_a_passing_search_measures_the_driver_at_its_codes(tmp_path, monkeypatch, capsys):
    zq_corner(tmp_path, monkeypatch)
    monkeypatch.setattr(zq_bench, "calibrate", searches(fail_50=0))
    taken = []
    monkeypatch.setattr(zq_bench, "impedance", lambda where, folder, netlist, codes: taken.append(codes) or
                        {"pull_up_ohm": 49.0, "pull_down_ohm": 49.5, "termination_ohm": 49.0})
    monkeypatch.setattr(zq_bench, "reference_range", lambda where, folder, netlist, codes, fails: (40.0, 75.0, fails))
    assert zq_bench.main() == 0
    figures = spice.figures(capsys.readouterr().out)
    assert taken == [(33, 31)]
    assert figures["fail_50_ohm"] == 0 and figures["pull_up_ohm"] == 49.0 and figures["reference_high_ohm"] == 75.0
