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


# JUDGING THE 16-CODE RUN
@pytest.mark.parametrize("name, verdict", [
    ("deserialiser_pass.log", 0),
    ("deserialiser_errors.log", 1),
    ("deserialiser_closed.log", 1),
])
def test_judge_passes_only_a_clean_run(name, verdict):
    assert deserialiser_turn.judge(CASES / name) == verdict


def test_judge_fails_on_a_missing_figure():
    with pytest.raises(spice.SimulationError):
        deserialiser_turn.judge(CASES / "deserialiser_garbled.log")


# DEVICE COUNTS
def test_count_expands_parents_through_their_instances():
    found = count.subcircuits([CASES / "count_cells.sp"])
    assert count.devices("leaf", found) == 3
    assert count.devices("top", found) == 7
    with pytest.raises(KeyError):
        count.devices("absent", found)


# WORDS AND EYES FROM THE DECKS
def test_words_are_read_just_before_each_rising_rclk():
    t = np.arange(0, 1.25e-9, 1e-12)
    rclk = np.where((t % 625e-12) < 312.5e-12, 0.0, 0.7)
    waves = {"v(rclk)": rclk}
    # each output holds bit k of the word number, changing 20 ps after the rising edge
    word = np.floor((t - 20e-12) / 625e-12).astype(int) + 5
    for k in range(8):
        waves[f"v(r{k})"] = 0.7 * ((word >> k) & 1)
    waves["v(rm0)"] = np.zeros_like(t)
    waves["v(rm1)"] = np.full_like(t, 0.7)
    edges, table = lane.words_at(t, waves, 0.7)
    assert np.allclose(edges, [312.5e-12, 937.5e-12], atol=1e-12)
    assert [int("".join(map(str, row[7::-1])), 2) for row in table[:, :8]] == [5, 6]
    assert table[:, 8].tolist() == [0, 0] and table[:, 9].tolist() == [1, 1]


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
