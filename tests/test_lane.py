import numpy as np
import pytest

from kayem import count, deserialiser_turn, lane, spice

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


def test_best_eye_finds_the_whole_ui_latency():
    from kayem.measure import prbs7
    from kayem.stimulus import UI
    bits = prbs7(200)
    t = np.arange(0, 150 * UI, 1e-12)
    latency = 7 * UI + 20e-12
    index = np.floor((t - latency) / UI).astype(int)
    v = np.where(index >= 0, np.where(bits[np.clip(index, 0, None)] == 1, 100.0, -100.0), -100.0)
    found = lane.best_eye(t[t > 10 * UI], v[t > 10 * UI], bits)
    offset = found["t_bits"] + found["phase"] - latency
    assert found["t_bits"] % UI == pytest.approx(0.0, abs=1e-15)
    assert 0 <= offset < UI
    assert found["height"] == pytest.approx(200.0)
    # the same waveform one bit later moves the sampling instant by one UI
    later = np.interp(t - UI, t, v)
    moved = lane.best_eye(t[t > 11 * UI], later[t > 11 * UI], bits)
    assert moved["t_bits"] + moved["phase"] - found["t_bits"] - found["phase"] == pytest.approx(UI, abs=2e-12)
