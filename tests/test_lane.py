import re

import numpy as np
import pytest

from kayem import count, deserialiser_turn, lane, measure, spice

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
    timing = {part: lane.read_timing(words) for part, words in lane.READ_WORDS.items()}
    assert timing["off"]["energy_stop"] <= timing["off"]["last"]
    assert timing["top"]["last"] - timing["top"]["first"] == pytest.approx(32 * lane.WORD)
    assert timing["centre"]["stop"] == pytest.approx(lane.SETTLE + 12 * lane.WORD + lane.PIPELINE)


def test_characterisation_key_follows_the_netlist_not_the_folder(tmp_path):
    def where(folder, cells):
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "header.spice").write_text(".param vdd=0.7\n")
        (folder / "cells.spice").write_text(cells)
        return {"name": "tt", "vdd": 0.7, "header": str(folder / "header.spice"),
                "netlist": str(folder / "cells.spice"), "folder": folder}
    first = where(tmp_path / "lane", "* The cells of bench lane\n.subckt a\n.ends\n")
    second = where(tmp_path / "model", "* The cells of bench model\n.subckt a\n.ends\n")
    changed = where(tmp_path / "fault", "* The cells of bench lane\n.subckt a\nR1 1 2 10\n.ends\n")
    keys = []
    for place in (first, second, changed):
        jobs, files = lane.characterisation_jobs(place)
        keys.append(lane.characterisation_key(place, jobs, files))
    assert keys[0] == keys[1]
    assert keys[2] != keys[0]
