import numpy as np
from scipy.optimize import minimize
from scipy.special import log_ndtr

STROBE_CELLS = ("receiver", "divider", "quadrant_mux", "mixer")
# the characterisation's noise figures, printed by the lane and model benches
FIGURES = ("preamp_noise_in_mv_rms", "preamp_noise_out_mv_rms", "sa_decision_noise_mv_rms",
           "sa_noise_injected_mv_rms", *(f"strobe_{cell}_jitter_ps_rms" for cell in STROBE_CELLS),
           "strobe_jitter_ps_rms")
CROSSING_RANGE = (0.2, 0.8)     # of vdd, where a cell's output may sit at its noise run


def decision_noise(levels_mv, ones, decisions):
    """Offset and rms noise of a comparator, from its count of ones out of decisions at each
    input level, by the maximum-likelihood fit of a Gaussian's cumulative distribution."""
    levels = np.asarray(levels_mv, dtype=float)
    counts = np.asarray(ones, dtype=float)
    if levels.ndim != 1 or levels.shape != counts.shape or levels.size < 3:
        raise ValueError("levels and counts must be sequences of the same length, three at least")
    if not (np.all(np.isfinite(levels)) and np.all(np.isfinite(counts))):
        raise ValueError("levels and counts must be numbers")
    if np.any(np.diff(levels) <= 0):
        raise ValueError("levels must rise")
    if isinstance(decisions, bool) or int(decisions) != decisions or decisions < 1:
        raise ValueError("decisions must be a whole number")
    if np.any(counts != np.round(counts)) or np.any(counts < 0) or np.any(counts > decisions):
        raise ValueError(f"counts must be whole numbers from 0 to {decisions}")
    if not (counts[0] < decisions / 2 < counts[-1]):
        raise ValueError("the levels do not take the decisions from mostly zeros to mostly ones")
    if not np.any((counts > 0) & (counts < decisions)):
        raise ValueError("no level gave both decisions, so the noise is under the level step")

    # start from the half-way crossing and the level step
    half = int(np.argmax(counts >= decisions / 2))
    fraction = (decisions / 2 - counts[half - 1]) / (counts[half] - counts[half - 1])
    start = levels[half - 1] + fraction * (levels[half] - levels[half - 1])
    step = float(np.min(np.diff(levels)))

    def cost(point):
        offset, log_sigma = point
        z = (levels - offset) / np.exp(log_sigma)
        return -float(np.sum(counts * log_ndtr(z) + (decisions - counts) * log_ndtr(-z)))

    found = minimize(cost, [start, np.log(step)], method="Nelder-Mead",
                     options={"xatol": 1e-6, "fatol": 1e-9, "maxiter": 2000})
    if not found.success:
        raise ValueError(f"the fit did not converge: {found.message}")
    return float(found.x[0]), float(np.exp(found.x[1]))


def strobe_jitter(noise_mv, slope_mv_per_ps, bias_mv, vdd):
    """Each strobe cell's jitter, its output noise at the crossing over its slope there, and
    their sum in quadrature, in ps rms."""
    jitter = {}
    for cell in STROBE_CELLS:
        for table, name in ((noise_mv, "noise"), (slope_mv_per_ps, "slope"), (bias_mv, "bias")):
            if cell not in table or not np.isfinite(table[cell]):
                raise ValueError(f"no {name} for the strobe {cell}")
        if not (noise_mv[cell] > 0 and slope_mv_per_ps[cell] > 0):
            raise ValueError(f"the strobe {cell}'s noise and slope must be positive")
        low, high = (1e3 * vdd * share for share in CROSSING_RANGE)
        if not low <= bias_mv[cell] <= high:
            raise ValueError(f"the strobe {cell} sat at {bias_mv[cell]:.1f} mV, away from its crossing")
        jitter[cell] = noise_mv[cell] / slope_mv_per_ps[cell]
    jitter["total"] = float(np.sqrt(sum(value ** 2 for value in jitter.values())))
    return jitter
