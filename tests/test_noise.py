import math
import re

import numpy as np
import pytest
from scipy.special import ndtr

from kayem import noise

LEVELS = np.arange(-5.0, 6.0)


def counts(offset, sigma, decisions):
    return np.round(decisions * ndtr((LEVELS - offset) / sigma))


# DECISION NOISE

@pytest.mark.parametrize("offset, sigma", [(-0.3, 1.2), (0.4, 0.6), (0.0, 2.5)])
def test_decision_noise_known_answer(offset, sigma):
    found_offset, found_sigma = noise.decision_noise(LEVELS, counts(offset, sigma, 4000), 4000)
    assert found_offset == pytest.approx(offset, abs=0.02)
    assert found_sigma == pytest.approx(sigma, rel=0.03)


def test_decision_noise_from_sixteen_decisions_a_level():
    random = np.random.default_rng(3)
    ones = random.binomial(16, ndtr((LEVELS - 0.25) / 1.2))
    offset, sigma = noise.decision_noise(LEVELS, ones, 16)
    assert 0.8 < sigma < 1.8
    assert abs(offset - 0.25) < 0.6


def test_decision_noise_with_swapped_polarity_fails():
    with pytest.raises(ValueError, match="mostly zeros"):
        noise.decision_noise(LEVELS, counts(0.0, 1.0, 16)[::-1], 16)


@pytest.mark.parametrize("levels, ones, decisions", [
    (LEVELS, counts(0.0, 1.0, 16)[:-1], 16),                      # one count short
    (LEVELS[::-1], counts(0.0, 1.0, 16), 16),                     # falling levels
    (LEVELS, np.where(LEVELS > 0, 17, 0), 16),                    # more ones than decisions
    (LEVELS, np.where(LEVELS > 0, 16.0, np.nan), 16),             # NaN
    (LEVELS, np.where(LEVELS > 0, 16, 0), 16),                    # a clean step shows no noise
    (LEVELS, counts(0.0, 1.0, 16), 0),
    ([], [], 16),
])
def test_decision_noise_garbled_input_fails(levels, ones, decisions):
    with pytest.raises(ValueError):
        noise.decision_noise(levels, ones, decisions)


# STROBE JITTER

def strobe(**change):
    tables = {
        "noise": {"receiver": 12.0, "divider": 2.0, "quadrant_mux": 5.4, "mixer": 2.1},
        "slope": {"receiver": 90.0, "divider": 45.0, "quadrant_mux": 9.0, "mixer": 14.0},
        "bias": {"receiver": 514.0, "divider": 350.0, "quadrant_mux": 350.0, "mixer": 350.0},
    }
    for key, value in change.items():
        table, cell = key.split("__")
        tables[table][cell] = value
    return tables["noise"], tables["slope"], tables["bias"]


def test_strobe_jitter_known_answer():
    found = noise.strobe_jitter(*strobe(), vdd=0.7)
    assert found["quadrant_mux"] == pytest.approx(0.6)
    assert found["receiver"] == pytest.approx(12.0 / 90.0)
    expected = math.sqrt((12 / 90) ** 2 + (2 / 45) ** 2 + 0.6 ** 2 + (2.1 / 14) ** 2)
    assert found["total"] == pytest.approx(expected)


def test_strobe_jitter_adds_in_quadrature_whichever_cell_is_largest():
    first = noise.strobe_jitter(*strobe(noise__receiver=90.0, noise__mixer=1.4), vdd=0.7)
    second = noise.strobe_jitter(*strobe(noise__receiver=9.0, noise__mixer=14.0), vdd=0.7)
    assert first["total"] == pytest.approx(second["total"])
    assert first["total"] > first["receiver"] > 0.99


@pytest.mark.parametrize("change", [
    {"slope__mixer": 0.0},
    {"noise__divider": float("nan")},
    {"bias__receiver": 700.0},
    {"bias__quadrant_mux": 20.0},
])
def test_strobe_jitter_garbled_input_fails(change):
    with pytest.raises(ValueError):
        noise.strobe_jitter(*strobe(**change), vdd=0.7)


def test_strobe_jitter_missing_cell_fails():
    noise_mv, slope, bias = strobe()
    del slope["divider"]
    with pytest.raises(ValueError, match="divider"):
        noise.strobe_jitter(noise_mv, slope, bias, vdd=0.7)


# DECKS

def test_noise_decks_join_the_characterisation_and_keep_sparse(tmp_path):
    from kayem import lane
    (tmp_path / "header.spice").write_text(".param vdd=0.7\n")
    (tmp_path / "cells.spice").write_text(".subckt a\n.ends\n")
    place = {"name": "tt", "vdd": 0.7, "header": str(tmp_path / "header.spice"),
             "netlist": str(tmp_path / "cells.spice"), "folder": tmp_path}
    jobs, _ = lane.characterisation_jobs(place)
    for name in ("frontend", "sampler_noise", "strobe_noise"):
        assert re.search(r"^noise ", jobs[name], re.MULTILINE), name
        assert not re.search(r"^\s*\.?options?\s+klu", jobs[name], re.MULTILINE | re.IGNORECASE), name
    cells = re.search(r"^set cells = \( (.*) \)$", jobs["clock_path"], re.MULTILINE).group(1).split()
    assert tuple(cells) == noise.STROBE_CELLS
    assert 'echo "strobe_{$cell}_slope_mv_per_ps = $&slowest"' in jobs["clock_path"]
