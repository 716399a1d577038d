import re

import numpy as np
import pytest

from kayem import count, deserialiser_turn, lane, measure, spice
from kayem.stimulus import UI

CASES = spice.ROOT / "tests" / "cases"


# EDGE CROSSINGS
def test_crossings_of_a_sine_land_at_the_known_times():
    t = np.linspace(0, 4e-9, 4001)
    v = 0.35 + 0.35 * np.sin(2 * np.pi * 1e9 * (t - 0.1e-9))
    rising = lane.crossings(t, v, 0.35, rising=True)
    falling = lane.crossings(t, v, 0.35, rising=False)
    assert np.allclose(rising, [0.1e-9, 1.1e-9, 2.1e-9, 3.1e-9], atol=1e-13)
    assert np.allclose(falling, [0.6e-9, 1.6e-9, 2.6e-9, 3.6e-9], atol=1e-13)


# DESERIALISER WINDOWS
def clocked(t, level_pairs):
    v = np.zeros_like(t)
    for start, stop in level_pairs:
        v[(t >= start) & (t < stop)] = 0.7
    return v


def test_margins_give_the_setup_and_hold_windows_of_each_register(monkeypatch):
    t = np.arange(0, 2e-9, 0.5e-12)
    clock = clocked(t, [(0.5e-9, 0.7e-9), (1.5e-9, 1.7e-9)])
    # data changes 30 ps before the first edge and 80 ps after it
    early = clocked(t, [(0.47e-9, 0.58e-9)])
    # data changes 50 ps before and 20 ps after the first edge
    late = clocked(t, [(0.45e-9, 0.52e-9)])
    waves = {"v(xrp.a)": early, "v(xrp.b)": late, "v(xrp.clk)": clock}
    for first, second in (("early", "late"), ("late", "early")):
        table = {first: ("a" if first == "early" else "b", "clk"), second: ("b" if second == "late" else "a", "clk")}
        monkeypatch.setattr(deserialiser_turn, "RETIMING", table)
        found = deserialiser_turn.margins(t, waves, 0.7, 0.0)
        assert found["early"] == pytest.approx(30e-12, abs=1e-12)
        assert found["late"] == pytest.approx(20e-12, abs=1e-12)
        assert min(found, key=found.get) == "late"


def test_margins_fail_when_the_clock_never_rises(monkeypatch):
    t = np.arange(0, 1e-9, 1e-12)
    monkeypatch.setattr(deserialiser_turn, "RETIMING", {"only": ("a", "clk")})
    waves = {"v(xrp.a)": np.zeros_like(t), "v(xrp.clk)": np.zeros_like(t)}
    with pytest.raises(spice.SimulationError):
        deserialiser_turn.margins(t, waves, 0.7, 0.0)


def test_turn_deck_sends_the_stream_from_its_skipped_bits():
    where = {"vdd": 0.7, "header": "header.spice", "netlist": "cells.spice"}
    first_p0 = 1.7e-9
    text, _, _ = deserialiser_turn.deck(where, 8, first_p0, 340.0)
    pwl = re.search(r"^Vdata data_src 0 PWL\((.*)\)$", text, re.MULTILINE).group(1).split()
    times, levels = np.array(pwl[0::2], dtype=float), np.array(pwl[1::2], dtype=float)
    # bit n of a stream sent from time zero is centred at start + (n + 1/2) UI, and the deck
    # must carry it SKIPPED earlier
    sample = first_p0 + 8 * deserialiser_turn.STEP_PS * 1e-12
    start = (sample - UI / 2) % UI
    stream = measure.prbs7(64)
    for n in range(32, 64):
        level = np.interp(start + (n + 0.5) * UI - deserialiser_turn.SKIPPED, times, levels)
        assert level == pytest.approx(0.7 * stream[n], abs=1e-9)


def test_compared_words_take_the_first_words_after_the_time():
    edges = np.array([0.5e-9, 1.1e-9, 1.7e-9, 2.3e-9, 2.9e-9, 3.5e-9])
    table = np.arange(6)[:, None] * 10 + np.arange(10)[None, :]
    found, bits = deserialiser_turn.compared_words(edges, table, 1.0e-9, words=3)
    assert np.allclose(found, [1.1e-9, 1.7e-9, 2.3e-9])
    assert list(bits) == [10, 11, 12, 13, 14, 15, 16, 17, 20, 21, 22, 23, 24, 25, 26, 27,
                          30, 31, 32, 33, 34, 35, 36, 37]


def test_compared_words_fail_when_the_run_holds_too_few():
    edges = np.array([0.5e-9, 1.1e-9, 1.7e-9])
    table = np.zeros((3, 10), dtype=int)
    with pytest.raises(spice.SimulationError):
        deserialiser_turn.compared_words(edges, table, 1.0e-9, words=3)
    with pytest.raises(spice.SimulationError):
        deserialiser_turn.compared_words(edges[:0], table[:0], 0.0, words=1)


# DEVICE COUNTS
def test_count_expands_parents_through_their_instances():
    found = count.subcircuits([CASES / "count_cells.sp"])
    assert count.devices("leaf", found) == 3
    assert count.devices("top", found) == 7
    with pytest.raises(KeyError):
        count.devices("absent", found)


# WORDS AND EYES FROM THE DECKS
PERIOD = 625e-12


def fifo_waves(t, rclkq_delay, setups=(), holds=()):
    """rclk at 1.6 GHz, r0 to r3 counting up 20 ps after each rising edge of rclk and r4 to r7
    20 ps after each falling edge, and rclkq rising rclkq_delay after rclk falls. A number in
    setups moves that cycle's r4 to r7 change to that long before rclkq, and one in holds the
    next r0 to r3 change to that long after it."""
    cycles = np.arange(int(t[-1] / PERIOD) + 1)
    edges = PERIOD / 2 + rclkq_delay + cycles * PERIOD
    first = 20e-12 + cycles * PERIOD
    second = PERIOD / 2 + 20e-12 + cycles * PERIOD
    for cycle, setup in enumerate(setups):
        if setup is not None:
            second[cycle] = edges[cycle] - setup
    for cycle, hold in enumerate(holds):
        if hold is not None:
            first[cycle + 1] = edges[cycle] + hold
    waves = {"v(rclkq)": np.where(((t - edges[0]) % PERIOD) < PERIOD / 2, 0.7, 0.0)}
    counts = [4 + np.searchsorted(first, t, side="right"), 4 + np.searchsorted(second, t, side="right")]
    for k in range(4):
        waves[f"v(r{k})"] = 0.7 * ((counts[0] >> k) & 1)
        waves[f"v(r{k + 4})"] = 0.7 * ((counts[1] >> k) & 1)
    waves["v(rm0)"] = np.zeros_like(t)
    waves["v(rm1)"] = np.full_like(t, 0.7)
    return waves


def test_words_are_read_at_each_rising_rclkq():
    t = np.arange(0, 1.25e-9, 0.25e-12)
    waves = fifo_waves(t, 156e-12)
    edges, table = lane.words_at(t, waves, 0.7)
    assert np.allclose(edges, [468.5e-12, 1093.5e-12], atol=1e-12)
    assert [int("".join(map(str, row[3::-1])), 2) for row in table[:, :4]] == [5, 6]
    assert [int("".join(map(str, row[3::-1])), 2) for row in table[:, 4:8]] == [5, 6]
    assert table[:, 8].tolist() == [0, 0] and table[:, 9].tolist() == [1, 1]


# READ FIFO MARGINS
def test_fifo_margins_of_a_quadrature_edge():
    t = np.arange(0, 2.5e-9, 0.25e-12)
    waves = fifo_waves(t, 156e-12)
    edges, _ = lane.words_at(t, waves, 0.7)
    setup, hold = lane.fifo_margins(t, waves, edges, 0.7)
    # r4 to r7 change 20 ps after rclk falls, 136 ps before rclkq rises, and r0 to r3
    # change 20 ps after rclk rises, 176.5 ps after it
    assert setup == pytest.approx(136e-12, abs=0.5e-12)
    assert hold == pytest.approx(176.5e-12, abs=0.5e-12)


def test_fifo_margins_of_an_edge_late_against_the_data():
    t = np.arange(0, 2.5e-9, 0.25e-12)
    waves = fifo_waves(t, 280e-12)
    edges, _ = lane.words_at(t, waves, 0.7)
    setup, hold = lane.fifo_margins(t, waves, edges, 0.7)
    assert setup == pytest.approx(260e-12, abs=0.5e-12)
    assert hold == pytest.approx(52.5e-12, abs=0.5e-12)


@pytest.mark.parametrize("setups", [(100e-12, 40e-12), (40e-12, 100e-12)])
def test_fifo_setup_is_the_worst_edge_in_either_order(setups):
    t = np.arange(0, 2.5e-9, 0.25e-12)
    waves = fifo_waves(t, 156e-12, [None, *setups])
    edges, _ = lane.words_at(t, waves, 0.7)
    setup, hold = lane.fifo_margins(t, waves, edges, 0.7)
    assert setup == pytest.approx(40e-12, abs=0.5e-12)
    assert hold == pytest.approx(176.5e-12, abs=0.5e-12)


@pytest.mark.parametrize("holds", [(150e-12, 60e-12), (60e-12, 150e-12)])
def test_fifo_hold_is_the_worst_edge_in_either_order(holds):
    t = np.arange(0, 2.5e-9, 0.25e-12)
    waves = fifo_waves(t, 156e-12, holds=[None, *holds])
    edges, _ = lane.words_at(t, waves, 0.7)
    setup, hold = lane.fifo_margins(t, waves, edges, 0.7)
    assert setup == pytest.approx(136e-12, abs=0.5e-12)
    assert hold == pytest.approx(60e-12, abs=0.5e-12)


def test_fifo_margins_fail_without_changes_or_edges():
    t = np.arange(0, 2.5e-9, 0.25e-12)
    waves = fifo_waves(t, 156e-12)
    still = {name: np.zeros_like(t) for name in lane.FIFO_BITS}
    edges, _ = lane.words_at(t, waves, 0.7)
    with pytest.raises(spice.SimulationError):
        lane.fifo_margins(t, {**waves, **still}, edges, 0.7)
    with pytest.raises(spice.SimulationError):
        lane.fifo_margins(t, waves, [], 0.7)
    with pytest.raises(KeyError):
        lane.fifo_margins(t, {"v(rclkq)": waves["v(rclkq)"]}, edges, 0.7)


UI_S = 78.125e-12


def eye_stream(bits, latency, t, closed=0.15):
    """+-100 for each bit, with the neighbouring bits reaching a share of a UI into it from
    either side, so that the eye is open over 1 - 2*closed of the UI, centred mid-bit."""
    position = (t - latency) / UI_S
    index = np.floor(position).astype(int)
    within = position - index
    index = index + (within >= 1 - closed).astype(int) - (within < closed).astype(int)
    level = np.where(bits[np.clip(index, 0, bits.size - 1)] == 1, 100.0, -100.0)
    return np.where(index >= 0, level, -100.0)


@pytest.mark.parametrize("latency_ui", [7.0, 7.25, 7.5, 7.75])
def test_best_eye_keeps_the_opening_whole_and_centred_wherever_it_falls(latency_ui):
    from kayem.measure import prbs7
    bits = prbs7(200)
    t = np.arange(0, 150 * UI_S, 0.5e-12)
    latency = latency_ui * UI_S
    v = eye_stream(bits, latency, t)
    found = lane.best_eye(t[t > 10 * UI_S], v[t > 10 * UI_S], bits)
    assert found["width"] == pytest.approx(0.70, abs=0.02)
    assert found["height"] == pytest.approx(200.0)
    # the opening's middle sits half a UI after the bit start, which is mid-bit
    middle = (found["t_bits"] + UI_S / 2 - latency) % UI_S
    assert middle == pytest.approx(UI_S / 2, abs=1e-12)


def test_best_eye_follows_the_waveform_one_bit_later():
    from kayem.measure import prbs7
    bits = prbs7(200)
    t = np.arange(0, 150 * UI_S, 0.5e-12)
    found = lane.best_eye(t[t > 11 * UI_S], eye_stream(bits, 7.3 * UI_S, t)[t > 11 * UI_S], bits)
    moved = lane.best_eye(t[t > 11 * UI_S], eye_stream(bits, 8.3 * UI_S, t)[t > 11 * UI_S], bits)
    assert moved["t_bits"] - found["t_bits"] == pytest.approx(UI_S, abs=1e-12)


def test_best_eye_reads_a_narrower_eye_as_narrower():
    from kayem.measure import prbs7
    bits = prbs7(200)
    t = np.arange(0, 150 * UI_S, 0.5e-12)
    wide = lane.best_eye(t[t > 10 * UI_S], eye_stream(bits, 7.1 * UI_S, t, 0.1)[t > 10 * UI_S], bits)
    narrow = lane.best_eye(t[t > 10 * UI_S], eye_stream(bits, 7.1 * UI_S, t, 0.3)[t > 10 * UI_S], bits)
    assert wide["width"] == pytest.approx(0.8, abs=0.02)
    assert narrow["width"] == pytest.approx(0.4, abs=0.02)


# READ DECK FIGURES
def test_sampler_positions_follow_the_lag_and_the_bit_order():
    positions = lane.sampler_positions(8, 5)
    assert positions == [{5, 9}, {6, 10}, {7, 11}, {8, 12}]
    wrapped = lane.sampler_positions(4, 125)
    assert wrapped == [{125}, {126}, {0}, {1}]


def test_consecutive_decks_show_each_sampler_every_position():
    seen = [set() for _ in range(4)]
    for offset in (0, 176, 352):
        for sampler, found in enumerate(lane.sampler_positions(176, 40 + offset)):
            seen[sampler] |= found
    assert [len(found) for found in seen] == [127] * 4
    # three decks from the same offset repeat the same bits
    repeated = lane.sampler_positions(176, 40)
    assert max(len(found) for found in repeated) == 44


def test_disagreement_counts_cycles_that_differ():
    monitor = np.array([[0, 0], [0, 0], [1, 0], [0, 1]])
    data = np.array([[1, 0], [1, 1], [1, 0], [0, 0]])
    assert lane.disagreement_pct(monitor, data) == pytest.approx(100 * 4 / 8)
    assert lane.disagreement_pct(data, monitor) == pytest.approx(100 * 4 / 8)
    with pytest.raises(spice.SimulationError):
        lane.disagreement_pct(np.zeros((0, 2)), np.zeros((0, 2)))
    with pytest.raises(spice.SimulationError):
        lane.disagreement_pct(np.zeros((3, 2)), np.zeros((2, 2)))


def read_part(part, **changes):
    found = {"part": part, "errors": 0, "bits": 8 * lane.READ_WORDS[part], "positions": [{0}, {1}, {2}, {3}],
             "fifo_setup_ps": 130.0, "fifo_hold_ps": 170.0, "eye_height_mv": 160.0, "eye_width_ui": 0.78,
             "sampling_margin_ps": 22.0, "sampler_offsets_ps": [1.0, 2.0, 0.0, -1.0], "sampler_instants": [10] * 4,
             "eye": {}, "t": None, "differential": None, "read_pj_per_bit": 0.27}
    if part == "centre":
        found.update(monitor_count_difference=0, monitor_samples_centre=24)
    if part in lane.END_CODES:
        found.update({f"monitor_{part}_disagree_pct": 50.0, f"monitor_{part}_samples": 64})
    found.update(changes)
    return found


def test_combine_reads_adds_counts_and_keeps_the_worst_margins_in_either_order():
    centre = read_part("centre", errors=1, eye_height_mv=150.0, fifo_hold_ps=160.0, positions=[{0, 4}, {1}, {2}, {3}])
    top = read_part("top", eye_width_ui=0.70, fifo_setup_ps=120.0, monitor_top_disagree_pct=43.75)
    bottom = read_part("bottom", sampling_margin_ps=18.0, monitor_bottom_disagree_pct=46.875)
    off = read_part("off", errors=2, positions=[{5}, {6}, {7}, {8}], read_pj_per_bit=0.25)
    for order in ([centre, top, bottom, off], [off, bottom, top, centre]):
        found = lane.combine_reads(order)
        assert found["read_errors"] == 3
        assert found["read_bits"] == 736
        assert found["read_positions"] == 2
        assert found["eye_height_mv"] == 150.0
        assert found["eye_width_ui"] == 0.70
        assert found["fifo_setup_ps"] == 120.0
        assert found["fifo_hold_ps"] == 160.0
        assert found["sampling_margin_ps"] == 18.0
        assert found["read_pj_per_bit"] == 0.25
        # each end code's figure comes from its own deck, not the other's
        assert found["monitor_top_disagree_pct"] == 43.75
        assert found["monitor_bottom_disagree_pct"] == 46.875
        assert found["monitor_top_samples"] == 64


def test_combine_reads_weights_each_deck_by_its_instants_in_either_order():
    centre = read_part("centre", sampler_offsets_ps=[4.0, 2.0, 0.0, -1.0], sampler_instants=[30, 10, 10, 10])
    top = read_part("top", sampler_offsets_ps=[0.0, 6.0, 0.0, -1.0], sampler_instants=[10, 30, 10, 10])
    bottom = read_part("bottom", sampler_offsets_ps=[0.0, 2.0, 0.0, -1.0])
    off = read_part("off", sampler_offsets_ps=[0.0, 2.0, 8.0, -1.0])
    for order in ([centre, top, bottom, off], [off, bottom, top, centre]):
        found = lane.combine_reads(order)
        offsets = [found[f"sampling_offset_{sampler}_ps"] for sampler in range(4)]
        assert offsets == pytest.approx([2.0, 4.0, 2.0, -1.0])
        assert found["sampling_common_ps"] == pytest.approx(1.75)
        assert found["sampling_spread_ps"] == pytest.approx(5.0)


def test_combine_reads_fails_without_every_sampler():
    short = read_part("top", sampler_offsets_ps=[1.0, 2.0, 0.0])
    with pytest.raises(spice.SimulationError):
        lane.combine_reads([read_part("centre"), short, read_part("bottom"), read_part("off")])
    silent = read_part("top", sampler_instants=[10, 10, 0, 10])
    with pytest.raises(spice.SimulationError):
        lane.combine_reads([read_part("centre"), silent, read_part("bottom"), read_part("off")])


def test_combine_reads_fails_without_every_deck():
    with pytest.raises(spice.SimulationError):
        lane.combine_reads([read_part("centre"), read_part("top"), read_part("off")])
    with pytest.raises(spice.SimulationError):
        lane.combine_reads([read_part("centre"), read_part("top"), read_part("top"), read_part("bottom")],
                           ("centre", "top", "bottom", "off"))


def test_the_energy_deck_runs_only_where_the_energy_rows_are():
    assert lane.read_parts("tt") == ("centre", "top", "bottom", "off")
    assert lane.read_parts("ss") == ("centre", "top", "bottom")
    parts = [read_part(part) for part in lane.read_parts("ff")]
    found = lane.combine_reads(parts, lane.read_parts("ff"))
    assert "read_pj_per_bit" not in found and found["read_bits"] == 608
    # the three decks still cover consecutive bits, every position for every sampler
    seen = [set() for _ in range(4)]
    for part, offset in lane.read_offsets(lane.read_parts("ff")).items():
        for sampler, positions in enumerate(lane.sampler_positions(8 * lane.READ_WORDS[part], 40 + offset)):
            seen[sampler] |= positions
    assert [len(positions) for positions in seen] == [127] * 4


def test_block_energy_gives_each_supply_its_power_and_the_sum_per_bit():
    t = np.linspace(0.0, 20e-9, 2001)
    start = 2e-9
    # ngspice gives a source's current into its positive node, so a supply that delivers reads negative
    waves = {"i(vtermination)": np.full_like(t, -3e-3), "i(vclocks)": np.full_like(t, -1e-3)}
    blocks = {"termination": "vddq", "clocks": "vdd_clock"}
    found = lane.block_energy(t, waves, blocks, 0.7, start, start + lane.PERIOD * lane.UI, lane.PERIOD, "read")
    assert found["read_power_termination_mw"] == pytest.approx(2.1, rel=1e-6)
    assert found["read_power_clocks_mw"] == pytest.approx(0.7, rel=1e-6)
    assert found["read_pj_per_bit"] == pytest.approx(2.8 / 12.8, rel=1e-6)
    with pytest.raises(ValueError):
        lane.block_energy(t, {name: -wave for name, wave in waves.items()}, blocks, 0.7, start,
                          start + lane.PERIOD * lane.UI, lane.PERIOD, "read")
    with pytest.raises(KeyError):
        lane.block_energy(t, {"i(vclocks)": waves["i(vclocks)"]}, blocks, 0.7, start,
                          start + lane.PERIOD * lane.UI, lane.PERIOD, "read")


def test_block_powers_come_from_the_deck_with_the_monitor_off():
    off = read_part("off", read_power_clocks_mw=0.11, read_power_termination_mw=2.4)
    others = [read_part(part, read_power_clocks_mw=9.0) for part in ("centre", "top", "bottom")]
    for order in (others + [off], [off] + others[::-1]):
        found = lane.combine_reads(order)
        assert found["read_power_clocks_mw"] == 0.11
        assert found["read_power_termination_mw"] == 2.4


def test_every_slice_supply_is_a_source_of_its_deck():
    figures = {"vref_mv": [0.5] * 32, "nbias_mv": 300.0, "first_c16_ps": 400.0}
    codes = {"pu_code": 32, "pd_code": 32, "vref_code": 15, "data_phase_code": 4, "monitor_centre_code": 16}
    where = {"vdd": 0.7, "header": "header.spice", "netlist": "cells.spice"}
    read, _ = lane.read_deck(where, figures, codes, "ladder.sp", 0.0, "off", 0)
    write = lane.write_deck(where, codes, "ladder.sp", 400e-12)[0]
    for deck, blocks in ((read, lane.READ_SUPPLIES), (write, lane.WRITE_SUPPLIES)):
        for block, node in blocks.items():
            assert f"\nV{block} {node} 0 {{vdd}}\n" in deck
        assert "Vslice" not in deck and not re.search(r"(?<![{\w])vdd(?![\w}])", deck)


def test_end_windows_hold_forty_percent_of_either_bit_wherever_they_start():
    """Data sampler 0 takes every fourth bit; an end code's deck gives the monitor as many of
    its cycles as the words hold, two a word."""
    samples = 2 * lane.READ_WORDS["top"]
    assert samples == 2 * lane.READ_WORDS["bottom"]
    bits = np.array(measure.prbs7(127 * 12))[::4]
    ones = np.array([bits[start:start + samples].sum() for start in range(127)])
    assert min(ones.min(), samples - ones.max()) / samples >= 0.40


def test_read_decks_start_where_the_last_ended_and_show_every_position():
    offsets = lane.read_offsets()
    assert offsets == {"centre": 0, "top": 96, "bottom": 352, "off": 608}
    seen = [set() for _ in range(4)]
    for part, offset in offsets.items():
        for sampler, found in enumerate(lane.sampler_positions(8 * lane.READ_WORDS[part], 40 + offset)):
            seen[sampler] |= found
    assert [len(found) for found in seen] == [127] * 4


def test_read_timing_holds_the_words_and_the_energy_window():
    timing = {part: lane.read_timing(words, energy=part == "off") for part, words in lane.READ_WORDS.items()}
    assert timing["off"]["energy_stop"] - timing["off"]["energy_start"] == pytest.approx(lane.PERIOD * UI_S)
    assert timing["off"]["energy_start"] >= timing["off"]["first"]
    assert timing["off"]["stop"] >= timing["off"]["energy_stop"] + lane.TAIL
    assert timing["off"]["stop"] >= timing["off"]["last"] + lane.TAIL
    assert timing["top"]["last"] - timing["top"]["first"] == pytest.approx(32 * lane.WORD)
    assert timing["centre"]["stop"] == pytest.approx(lane.SETTLE + 12 * lane.WORD + lane.TAIL)


def test_only_the_energy_deck_runs_on_to_its_energy_window():
    plain = lane.read_timing(2)
    energy = lane.read_timing(2, energy=True)
    assert plain["stop"] == pytest.approx(lane.SETTLE + 2 * lane.WORD + lane.TAIL)
    assert energy["stop"] == pytest.approx(lane.ENERGY_START + lane.PERIOD * UI_S + lane.TAIL)
    assert energy["last"] == plain["last"]


def test_each_bench_characterises_in_its_own_folder(tmp_path, monkeypatch):
    runs = []

    def run(where, folder, jobs, files):
        runs.append(folder)
        return {"vdd": where["vdd"]}

    monkeypatch.setattr(lane, "run_characterisation", run)
    for bench in ("lane", "model", "lane"):
        folder = tmp_path / bench
        folder.mkdir(exist_ok=True)
        (folder / "header.spice").write_text(".param vdd=0.7\n")
        (folder / "cells.spice").write_text(".subckt a\n.ends\n")
        place = {"name": "tt", "vdd": 0.7, "header": str(folder / "header.spice"),
                 "netlist": str(folder / "cells.spice"), "folder": folder}
        assert lane.characterise(place) == {"vdd": 0.7}
    assert runs == [tmp_path / "lane" / "characterisation", tmp_path / "model" / "characterisation",
                    tmp_path / "lane" / "characterisation"]


# WHOLE READ AND WRITE MEASURES
# Synthetic wrdata tables with the decks' own columns, written where the decks write theirs, and
# read back through measure_read and measure_write.
VDD = 0.7
STEP_S = 1e-12
SAMPLE_DELAY_PS = 4.0
SAMPLER_OFFSETS_PS = (0.0, 5.0, -3.0, 2.0)
LATENCY = 1.0e-9 + 0.3 * UI_S       # first bit's start at the sampler input
WRITE_LATENCY = 1.0e-9 + 0.8 * UI_S  # and at the DRAM pad
FIRST_WORD_EDGE = 0.45e-9
WORD_ALIGNMENT = -24                # rclkq edge w writes bits 8w - 24 to 8w - 17
EARLY_CHANGE = 170e-12              # r0 to r3 and rm0 change this long after an edge
LATE_CHANGE = 480e-12               # r4 to r7 and rm1 this long after it
READ_CURRENTS_MA = {"termination": 3.0, "preamp": 0.5, "samplers": 0.25, "interpolators": 1.0,
                    "clocks": 0.75, "deserialiser": 0.2, "predrivers": 0.1}
WRITE_CURRENTS_MA = {"driver": 2.0, "predrivers": 0.5, "clocks": 1.0, "serialiser": 0.25}


def write_table(path, t, columns):
    data = np.column_stack([t] + list(columns.values()))
    np.savetxt(path, data, fmt="%.9e", header=" ".join(["time", *columns]), comments="")


def steps(t, times, levels, edge=10e-12):
    """levels[0] before times[0], levels[k + 1] after times[k], each change a linear edge
    centred on its time."""
    points_t, points_v = [t[0]], [levels[0]]
    for time, before, after in zip(times, levels[:-1], levels[1:]):
        points_t += [time - edge / 2, time + edge / 2]
        points_v += [before, after]
    points_t.append(t[-1])
    points_v.append(levels[-1])
    return np.interp(t, points_t, points_v)


def where_and_figures(tmp_path):
    where = {"vdd": VDD, "header": "header.spice", "netlist": "cells.spice", "folder": tmp_path}
    figures = {"vref_mv": [500.0] * 32, "nbias_mv": 300.0, "first_c16_ps": 400.0,
               "sa_sample_delay_ps": SAMPLE_DELAY_PS}
    codes = {"pu_code": 32, "pd_code": 32, "vref_code": 15, "data_phase_code": 4, "monitor_centre_code": 16}
    return where, figures, codes


def read_run(tmp_path, part, flips=(), inverted=False, monitor_flips=(), rows=None, first_edge=FIRST_WORD_EDGE,
             offsets=SAMPLER_OFFSETS_PS):
    """A read deck's run as the lane builds it, and a table for it: the deck's bits at the
    sampler input from LATENCY on, +-100 mV with the neighbours reaching 0.15 UI into each bit,
    sampler clocks at the bit centres moved by offsets (ps), and FIFO words with their
    bits changing EARLY_CHANGE and LATE_CHANGE after each rclkq edge. flips names FIFO bits
    (word, bit) to invert, monitor_flips the monitor's (word, 0 or 1)."""
    where, figures, codes = where_and_figures(tmp_path)
    _, run = lane.read_deck(where, figures, codes, "ladder.sp", 0.0, part, lane.read_offsets()[part])
    bits = run["bits"]
    t = np.arange(0.0, run["timing"]["stop"] + STEP_S / 2, STEP_S)
    waves = {}
    differential = eye_stream(bits, LATENCY, t) / 1e3
    waves["v(xrp.xrx.outp)"] = 0.5 + differential / 2
    waves["v(xrp.xrx.outn)"] = 0.5 - differential / 2
    waves["v(pad)"] = np.full_like(t, 0.55)

    # FIFO words
    edges = first_edge + lane.WORD * np.arange(int(t[-1] / lane.WORD) + 1)
    words = np.array([[bits[8 * w + WORD_ALIGNMENT + k] if 8 * w + WORD_ALIGNMENT >= 0 else 0 for k in range(8)]
                      for w in range(edges.size)])
    for word, bit in flips:
        words[word, bit] ^= 1
    if inverted:
        words ^= 1
    monitor = words[:, [0, 4]].copy()
    for word, sample in monitor_flips:
        monitor[word, sample] ^= 1
    waves["v(rclkq)"] = steps(t, np.sort(np.concatenate([edges, edges + lane.WORD / 2])),
                              [0.0] + [VDD, 0.0] * edges.size)
    columns = {**{f"v(r{k})": words[:, k] for k in range(8)}, "v(rm0)": monitor[:, 0], "v(rm1)": monitor[:, 1]}
    for name, column in columns.items():
        change = EARLY_CHANGE if name in ("v(r0)", "v(r1)", "v(r2)", "v(r3)", "v(rm0)") else LATE_CHANGE
        # word w is in place from the edge before its own
        waves[name] = steps(t, edges[:-1] + change, VDD * column)

    # sampler clocks, rising at each sampler's bit centres
    for sampler, name in enumerate(("p0", "p90", "p180", "p270")):
        rises = (LATENCY + (sampler + 0.5) * UI_S + (offsets[sampler] - SAMPLE_DELAY_PS) * 1e-12
                 + 4 * UI_S * np.arange(int(t[-1] / (4 * UI_S)) + 1))
        waves[f"v(xrp.{name})"] = steps(t, np.sort(np.concatenate([rises, rises + 2 * UI_S])),
                                        [0.0] + [VDD, 0.0] * rises.size)
    waves["v(xrp.mclk)"] = np.zeros_like(t)
    for block, milliamps in READ_CURRENTS_MA.items():
        waves[f"i(v{block})"] = np.full_like(t, -milliamps * 1e-3)

    end = t.size if rows is None else rows
    write_table(tmp_path / f"read_{part}.txt", t[:end], {name: waves[name][:end] for name in run["probes"]})
    return where, figures, run


def write_run(tmp_path, flip=None, inverted=False, rows=None, latency=WRITE_LATENCY):
    """The write deck's run and a table for it: the deck's bits at the DRAM pad from latency
    on, 0.35 V to 0.70 V about the 0.525 V level, neighbours reaching 0.15 UI into each bit."""
    where, _, codes = where_and_figures(tmp_path)
    _, bits, change, stop, probes = lane.write_deck(where, codes, "ladder.sp", 400e-12)
    sent = bits.copy()
    if flip is not None:
        sent[flip] ^= 1
    t = np.arange(0.0, stop + STEP_S / 2, STEP_S)
    level = eye_stream(sent, latency, t) / 1e3
    if inverted:
        level = -level
    waves = {"v(dram_v)": 0.525 + 1.75 * level, "v(pad)": np.full_like(t, 0.5), "v(c16)": np.zeros_like(t)}
    for block, milliamps in WRITE_CURRENTS_MA.items():
        waves[f"i(v{block})"] = np.full_like(t, -milliamps * 1e-3)
    end = t.size if rows is None else rows
    write_table(tmp_path / "write.txt", t[:end], {name: waves[name][:end] for name in probes})
    return where, {"bits": bits, "change": change, "stop": stop, "probes": probes}


def expected_read_lag(first_edge=FIRST_WORD_EDGE):
    """The first kept word is the first rclkq edge after the deck's settling time."""
    first_word = int(np.floor((lane.SETTLE - first_edge) / lane.WORD)) + 1
    return (8 * first_word + WORD_ALIGNMENT) % lane.PERIOD


def test_a_clean_read_table_gives_its_known_figures(tmp_path):
    where, figures, run = read_run(tmp_path, "centre")
    found = lane.measure_read(where, figures, run)
    assert expected_read_lag() == 16
    assert (found["errors"], found["bits"], found["lag"]) == (0, 96, 16)
    assert found["fifo_setup_ps"] == pytest.approx(lane.WORD * 1e12 - LATE_CHANGE * 1e12, abs=0.5)
    assert found["fifo_hold_ps"] == pytest.approx(EARLY_CHANGE * 1e12, abs=0.5)
    assert found["eye_height_mv"] == pytest.approx(200.0, abs=0.5)
    assert found["eye_width_ui"] == pytest.approx(0.70, abs=0.02)
    assert found["sampler_offsets_ps"] == pytest.approx(list(SAMPLER_OFFSETS_PS), abs=0.5)
    # the opening's half-width, 0.35 UI, less the latest sampler's 5 ps
    assert found["sampling_margin_ps"] == pytest.approx(0.35 * UI_S * 1e12 - 5.0, abs=0.5)
    assert found["monitor_count_difference"] == 0 and found["monitor_samples_centre"] == 24
    assert [len(seen) for seen in found["positions"]] == [24] * 4
    assert found["positions"][0] == set(range(16, 16 + 96, 4))
    assert "read_pj_per_bit" not in found


@pytest.mark.parametrize("offsets", [(-6.0, 1.0, 2.0, 0.0), (0.0, 2.0, 1.0, -6.0), (1.0, 6.5, -2.0, 0.0)])
def test_the_sampling_margin_is_the_worst_sampler_s_in_any_order(tmp_path, offsets):
    where, figures, run = read_run(tmp_path, "centre", offsets=offsets)
    found = lane.measure_read(where, figures, run)
    assert found["sampler_offsets_ps"] == pytest.approx(list(offsets), abs=0.5)
    # the 1 ps table moves the opening's left edge up to 1 ps late
    worst = max(abs(offset) for offset in offsets)
    assert found["sampling_margin_ps"] == pytest.approx(0.35 * UI_S * 1e12 - worst, abs=1.0)


def test_a_read_one_bit_wrong_gives_one_error_at_the_same_lag(tmp_path):
    where, figures, run = read_run(tmp_path, "centre", flips=[(9, 5)])
    found = lane.measure_read(where, figures, run)
    assert (found["errors"], found["bits"], found["lag"]) == (1, 96, 16)


def test_a_read_one_word_later_moves_the_lag_by_eight(tmp_path):
    where, figures, run = read_run(tmp_path, "centre", first_edge=FIRST_WORD_EDGE + lane.WORD)
    found = lane.measure_read(where, figures, run)
    assert expected_read_lag(FIRST_WORD_EDGE + lane.WORD) == 8
    assert (found["errors"], found["lag"]) == (0, 8)


def test_an_inverted_read_is_not_error_free(tmp_path):
    where, figures, run = read_run(tmp_path, "centre", inverted=True)
    found = lane.measure_read(where, figures, run)
    assert found["errors"] >= 10


def test_an_inverted_read_eye_fails(tmp_path):
    where, figures, run = read_run(tmp_path, "centre")
    path = tmp_path / "read_centre.txt"
    header, *rows = path.read_text().splitlines()
    names = header.split()
    data = np.loadtxt(rows)
    data[:, names.index("v(xrp.xrx.outp)")], data[:, names.index("v(xrp.xrx.outn)")] = (
        data[:, names.index("v(xrp.xrx.outn)")], data[:, names.index("v(xrp.xrx.outp)")].copy())
    np.savetxt(path, data, fmt="%.9e", header=header, comments="")
    with pytest.raises(ValueError):
        lane.measure_read(where, figures, run)


def test_the_monitor_count_takes_the_kept_words_alone(tmp_path):
    _, _, run = read_run(tmp_path, "centre")
    # words 5 to 16 are kept; two of their monitor samples where data sampler 0 read 0 go to
    # 1, and two samples of words 1 and 2, ahead of the settling time, likewise
    zeros = [word for word in range(5, 17) if run["bits"][8 * word + WORD_ALIGNMENT] == 0][:2]
    flips = [(word, 0) for word in zeros] + [(1, 1), (2, 0)]
    where, figures, run = read_run(tmp_path, "centre", monitor_flips=flips)
    found = lane.measure_read(where, figures, run)
    assert found["monitor_count_difference"] == 2
    assert found["errors"] == 0


def test_the_monitor_figures_count_its_own_disagreements(tmp_path):
    # two of the 64 monitor cycles differ from data sampler 0, in words 6 and 30 of the deck
    where, figures, run = read_run(tmp_path, "top", monitor_flips=[(6, 0), (30, 1)])
    found = lane.measure_read(where, figures, run)
    assert found["monitor_top_samples"] == 64
    assert found["monitor_top_disagree_pct"] == pytest.approx(100 * 2 / 64)
    assert found["errors"] == 0 and found["bits"] == 256


def test_the_read_energy_comes_from_each_supply(tmp_path):
    where, figures, run = read_run(tmp_path, "off")
    found = lane.measure_read(where, figures, run)
    for block, milliamps in READ_CURRENTS_MA.items():
        assert found[f"read_power_{block}_mw"] == pytest.approx(milliamps * VDD, rel=1e-6)
    total_mw = sum(READ_CURRENTS_MA.values()) * VDD
    assert found["read_pj_per_bit"] == pytest.approx(total_mw * 1e-3 * UI_S * 1e12, rel=1e-6)


def scale_outside(path, column, start, stop, factor):
    """Multiply one column of a table by factor before start and after stop."""
    header, *rows = path.read_text().splitlines()
    data = np.loadtxt(rows)
    outside = (data[:, 0] < start) | (data[:, 0] > stop)
    data[outside, header.split().index(column)] *= factor
    np.savetxt(path, data, fmt="%.9e", header=header, comments="")


def test_the_read_energy_takes_its_own_window_not_the_words(tmp_path):
    where, figures, run = read_run(tmp_path, "off")
    timing = run["timing"]
    assert timing["energy_start"] == lane.ENERGY_START > timing["first"]
    scale_outside(tmp_path / "read_off.txt", "i(vtermination)", timing["energy_start"], timing["energy_stop"], 3.0)
    found = lane.measure_read(where, figures, run)
    assert found["read_power_termination_mw"] == pytest.approx(READ_CURRENTS_MA["termination"] * VDD, rel=1e-3)


def test_the_write_energy_takes_its_own_window_not_the_decisions(tmp_path):
    where, run = write_run(tmp_path)
    start = run["change"] + lane.ENERGY_START
    scale_outside(tmp_path / "write.txt", "i(vdriver)", start, start + 2 * lane.PERIOD * UI_S, 3.0)
    found = lane.measure_write(where, run)
    assert found["write_power_driver_mw"] == pytest.approx(WRITE_CURRENTS_MA["driver"] * VDD, rel=1e-3)
    assert found["write_bits"] == 513


def test_a_read_table_short_of_its_words_fails(tmp_path):
    where, figures, run = read_run(tmp_path, "centre")
    read_run(tmp_path, "centre", rows=int(0.5 * run["timing"]["stop"] / STEP_S))
    with pytest.raises(spice.SimulationError):
        lane.measure_read(where, figures, run)


def test_a_read_table_short_of_its_stop_fails(tmp_path):
    where, figures, run = read_run(tmp_path, "centre")
    read_run(tmp_path, "centre", rows=int(0.9 * run["timing"]["stop"] / STEP_S))
    with pytest.raises(spice.SimulationError):
        lane.measure_read(where, figures, run)


def test_a_read_table_cut_inside_a_line_fails(tmp_path):
    where, figures, run = read_run(tmp_path, "centre")
    path = tmp_path / "read_centre.txt"
    text = path.read_text()
    path.write_text(text[:len(text) // 2])
    with pytest.raises((spice.SimulationError, ValueError)):
        lane.measure_read(where, figures, run)


@pytest.mark.parametrize("garble", ["nan", "word", "column"])
def test_a_garbled_read_table_fails(tmp_path, garble):
    where, figures, run = read_run(tmp_path, "centre")
    path = tmp_path / "read_centre.txt"
    lines = path.read_text().splitlines()
    fields = lines[5000].split()
    if garble == "nan":
        fields[3] = "nan"
    elif garble == "word":
        fields[3] = "0.7V"
    else:
        fields = fields[:-1]
    lines[5000] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises((spice.SimulationError, ValueError)):
        lane.measure_read(where, figures, run)


def test_a_missing_read_table_or_column_fails(tmp_path):
    where, figures, run = read_run(tmp_path, "centre")
    with pytest.raises(spice.SimulationError):
        lane.measure_read(where, figures, {**run, "probes": run["probes"] + ["v(extra)"]})
    (tmp_path / "read_centre.txt").unlink()
    with pytest.raises(spice.SimulationError):
        lane.measure_read(where, figures, run)


def expected_write_lag(run, latency=WRITE_LATENCY):
    """The first decision after the settling time is the bit that starts in the UI before it."""
    return int(np.ceil((run["change"] + lane.WRITE_SETTLE - latency) / UI_S)) % lane.PERIOD


def test_a_clean_write_table_gives_its_known_figures(tmp_path):
    where, run = write_run(tmp_path)
    found = lane.measure_write(where, run)
    assert (found["write_errors"], found["write_lag"]) == (0, expected_write_lag(run))
    assert found["write_lag"] == 9
    # decisions from bit 9 up to the last whose instant, 0.15 UI into the bit where the opening
    # starts, falls a UI before the deck's stop: bit 522
    last = int((run["stop"] - UI_S - WRITE_LATENCY - 0.15 * UI_S) / UI_S)
    assert found["write_bits"] == last - 9 == 513
    assert found["write_eye_height_mv"] == pytest.approx(350.0, abs=0.5)
    assert found["write_eye_width_ui"] == pytest.approx(0.70, abs=0.02)
    for block, milliamps in WRITE_CURRENTS_MA.items():
        assert found[f"write_power_{block}_mw"] == pytest.approx(milliamps * VDD, rel=1e-6)
    total_mw = sum(WRITE_CURRENTS_MA.values()) * VDD
    assert found["write_pj_per_bit"] == pytest.approx(total_mw * 1e-3 * UI_S * 1e12, rel=1e-6)


def test_a_later_write_lowers_the_lag(tmp_path):
    where, run = write_run(tmp_path, latency=WRITE_LATENCY + 3 * UI_S)
    found = lane.measure_write(where, run)
    assert (found["write_errors"], found["write_lag"]) == (0, 6)


def test_a_write_one_bit_wrong_gives_one_error_at_the_same_lag(tmp_path):
    where, run = write_run(tmp_path, flip=200)
    found = lane.measure_write(where, run)
    assert (found["write_errors"], found["write_lag"]) == (1, 9)
    # the wrong bit sits among the right ones, so the eye against the sent bits is shut
    assert found["write_eye_width_ui"] == 0.0


def test_an_inverted_write_is_not_error_free(tmp_path):
    where, run = write_run(tmp_path, inverted=True)
    found = lane.measure_write(where, run)
    assert found["write_errors"] >= 50


def test_a_write_table_short_of_its_energy_window_fails(tmp_path):
    where, run = write_run(tmp_path)
    write_run(tmp_path, rows=int(0.4 * run["stop"] / STEP_S))
    with pytest.raises((spice.SimulationError, ValueError)):
        lane.measure_write(where, run)


# A table cut 0.2 ns short decides its last bits on the last value and read 0 errors.
@pytest.mark.parametrize("energy", [True, False])
def test_a_write_table_short_of_its_stop_fails(tmp_path, energy):
    where, run = write_run(tmp_path)
    write_run(tmp_path, rows=int(0.995 * run["stop"] / STEP_S))
    with pytest.raises(spice.SimulationError):
        lane.measure_write(where, run, energy=energy)


@pytest.mark.parametrize("garble", ["nan", "word", "column", "cut"])
def test_a_garbled_write_table_fails(tmp_path, garble):
    where, run = write_run(tmp_path)
    path = tmp_path / "write.txt"
    text = path.read_text()
    if garble == "cut":
        path.write_text(text[:len(text) // 2])
    else:
        lines = text.splitlines()
        fields = lines[9000].split()
        if garble == "nan":
            fields[1] = "nan"
        elif garble == "word":
            fields[1] = "0.7V"
        else:
            fields = fields[:-1]
        lines[9000] = " ".join(fields)
        path.write_text("\n".join(lines) + "\n")
    with pytest.raises((spice.SimulationError, ValueError)):
        lane.measure_write(where, run)


def test_a_missing_write_table_fails(tmp_path):
    where, run = write_run(tmp_path)
    (tmp_path / "write.txt").unlink()
    with pytest.raises(spice.SimulationError):
        lane.measure_write(where, run)


def test_only_the_characterisation_reads_the_strobe_slopes_on_the_clock_path():
    where = {"vdd": 0.7, "header": "header.spice", "netlist": "cells.spice"}
    plain = lane.clock_path_deck(where, 0.0)
    with_slopes = lane.clock_path_deck(where, 0.0, slopes=True)
    assert "slope_mv_per_ps" not in plain
    assert "slope_mv_per_ps" in with_slopes
    for deck in (plain, with_slopes):
        assert "meas tran first_p0 when v(p0)=0.35 rise=1 from=1.5n" in deck
        assert "tran 2p 2.3n uic" in deck
    assert "when v($node)=0.28 rise=1" in with_slopes and "when v($node)=0.42 rise=1" in with_slopes


def test_characterisation_runs_the_driver_deck_without_the_zq_replica(tmp_path):
    place = {"name": "tt", "vdd": 0.7, "header": str(tmp_path / "header.spice"),
             "netlist": str(tmp_path / "cells.spice"), "folder": tmp_path}
    jobs, _ = lane.characterisation_jobs(place)
    assert ".param with_zq = 0" in jobs["driver"] and ".param with_zq = 1" not in jobs["driver"]
    assert ".param with_zq = 1" in (lane.ROOT / "benches" / "driver.sp").read_text()
