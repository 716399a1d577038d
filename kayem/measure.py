from pathlib import Path
from typing import NamedTuple

import numpy as np

UI = 78.125e-12
PRBS7_PERIOD = 127


class Eye(NamedTuple):
    height: float    # waveform units
    width_ui: float
    phase: float     # best phase after the bit start, seconds


# INPUT CHECKS

def _bits(values, name="bits"):
    values = np.asarray(values)
    if values.ndim != 1 or values.size == 0:
        raise ValueError(f"{name} must be a non-empty one-dimensional sequence")
    if values.dtype.kind not in "biuf" or not np.all(np.isfinite(values)):
        raise ValueError(f"{name} must be numbers")
    if np.any((values != 0) & (values != 1)):
        raise ValueError(f"{name} must hold only 0 and 1")
    return values.astype(np.int8)


def _waveform(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise ValueError("time and value must be one-dimensional arrays of the same length")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("waveform holds NaN or infinite values")
    if np.any(np.diff(t) <= 0):
        raise ValueError("time must rise strictly")
    return t, v


def _positive(value, name):
    value = float(value)
    if not np.isfinite(value) or value <= 0:
        raise ValueError(f"{name} must be a positive number")
    return value


# PRBS7

def prbs7(n, seed=0x7F):
    """n bits of x^7 + x^6 + 1, each new bit being b[n-6] xor b[n-7]."""
    if n < 0:
        raise ValueError("n must not be negative")
    if not 0 < seed < 128:
        raise ValueError("the seed must be a non-zero 7-bit value")
    state = seed
    out = np.empty(n, dtype=np.int8)
    for k in range(n):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        out[k] = bit
    return out


def prbs7_check(bits):
    """Count the positions that break b[n] = b[n-6] xor b[n-7]."""
    bits = _bits(bits)
    if bits.size < 8:
        raise ValueError("the recurrence needs at least 8 bits")
    return int(np.count_nonzero(bits[7:] != (bits[1:-6] ^ bits[:-7])))


def compare(received, sent_period):
    """Align received bits to a periodic sent pattern over every lag.

    received[k] is compared with sent_period[(k + lag) % len(sent_period)].
    Returns (errors, bits, lag) at the lag with the fewest errors."""
    received = _bits(received, "received")
    sent_period = _bits(sent_period, "sent_period")
    period = sent_period.size
    index = (np.arange(received.size)[None, :] + np.arange(period)[:, None]) % period
    errors = np.count_nonzero(sent_period[index] != received[None, :], axis=1)
    lag = int(np.argmin(errors))
    return int(errors[lag]), int(received.size), lag


# EYE

def _phase_samples(t, v, ui, t_bits, bits, phases):
    """Waveform at t_bits + n*ui + phase for every bit whose samples all lie inside t."""
    n = np.arange(bits.size)
    first = t_bits + n * ui + phases.min()
    last = t_bits + n * ui + phases.max()
    keep = (first >= t[0]) & (last <= t[-1])
    if not np.any(keep):
        raise ValueError("no bit lies wholly inside the waveform")
    kept = bits[keep]
    if kept.min() == kept.max():
        raise ValueError("the bits inside the waveform need both ones and zeros")
    times = t_bits + n[keep][None, :] * ui + phases[:, None]
    return np.interp(times, t, v), kept.astype(bool)


def eye_profile(t, v, ui, t_bits, bits, phases, threshold=0.0):
    """Inner height and open flag at each phase after the bit start."""
    t, v = _waveform(t, v)
    bits = _bits(bits)
    ui = _positive(ui, "ui")
    phases = np.asarray(phases, dtype=float)
    samples, ones = _phase_samples(t, v, ui, float(t_bits), bits, phases)
    lowest_one = samples[:, ones].min(axis=1)
    highest_zero = samples[:, ~ones].max(axis=1)
    height = lowest_one - highest_zero
    is_open = (lowest_one > threshold) & (highest_zero < threshold)
    return height, is_open


def _longest_run(flags):
    """Start and length of the longest run of True, not wrapping."""
    best_start, best_length, start = 0, 0, None
    for k, flag in enumerate(list(flags) + [False]):
        if flag and start is None:
            start = k
        elif not flag and start is not None:
            if k - start > best_length:
                best_start, best_length = start, k - start
            start = None
    return best_start, best_length


def _scan(t, v, ui, t_bits, bits, threshold, steps):
    """Open phases from half a UI before the bit start to half a UI after its end.

    The labels stay fixed, so an opening that straddles the bit boundary is still whole."""
    ui = _positive(ui, "ui")
    phases = (np.arange(2 * steps) - steps // 2) * (ui / steps)
    height, is_open = eye_profile(t, v, ui, t_bits, bits, phases, threshold)
    start, length = _longest_run(is_open)
    return phases, height, start, length


def eye(t, v, ui, t_bits, bits, threshold=0.0, steps=256):
    """Inner eye of a waveform whose bit n occupies [t_bits + n*ui, t_bits + (n+1)*ui)."""
    phases, height, _, length = _scan(t, v, ui, t_bits, bits, threshold, steps)
    best = int(np.argmax(height))
    return Eye(float(height[best]), length / steps, float(phases[best]))


def find_bit_start(t, v, ui, bits, t_guess, threshold=0.0, steps=256):
    """Bit start that puts the widest opening in the middle of the UI.

    Phases are searched over t_guess - ui .. t_guess + 2*ui with the bit labels fixed."""
    phases = np.arange(3 * steps) * (ui / steps)
    height, is_open = eye_profile(t, v, ui, t_guess - ui, bits, phases, threshold)
    start, length = _longest_run(is_open)
    if length:
        centre = phases[start] + (length - 1) * ui / steps / 2
    else:
        centre = phases[int(np.argmax(height))]
    return t_guess - ui + centre - ui / 2


def sampling_margin(t, v, ui, t_bits, bits, sample_times, threshold=0.0, steps=512):
    """Smallest distance in ps from any sampling instant to the eye edge on either side.

    An instant outside the opening gives a negative margin, and a closed eye gives -ui/2."""
    sample_times = np.atleast_1d(np.asarray(sample_times, dtype=float))
    if sample_times.size == 0 or not np.all(np.isfinite(sample_times)):
        raise ValueError("sample_times must be a non-empty list of numbers")
    phases, _, start, length = _scan(t, v, ui, t_bits, bits, threshold, steps)
    if length == 0:
        return -ui / 2 * 1e12

    # Edges are the midpoints between the last open and first closed grid phases.
    step = ui / steps
    left = phases[start] - step / 2
    right = phases[start + length - 1] + step / 2
    centre = (left + right) / 2
    phase = centre + np.mod(sample_times - t_bits - centre + ui / 2, ui) - ui / 2
    margin = np.minimum(phase - left, right - phase)
    return float(margin.min() * 1e12)


def sampling_offsets(t, v, ui, t_bits, bits, samplers, threshold=0.0, steps=512):
    """Mean signed distance in ps of each sampler's instants from the eye centre, late positive.

    samplers holds one list of instants for each sampler. A closed eye has no centre and fails."""
    groups = [np.atleast_1d(np.asarray(times, dtype=float)) for times in samplers]
    if not groups or any(times.size == 0 or not np.all(np.isfinite(times)) for times in groups):
        raise ValueError("every sampler needs a non-empty list of instants")
    phases, _, start, length = _scan(t, v, ui, t_bits, bits, threshold, steps)
    if length == 0:
        raise ValueError("the eye is closed, so it has no centre")

    centre = (phases[start] + phases[start + length - 1]) / 2
    offsets = []
    for times in groups:
        offset = np.mod(times - t_bits - centre + ui / 2, ui) - ui / 2
        offsets.append(float(offset.mean() * 1e12))
    return offsets


def sampling_split(offsets):
    """Common part (mean) and spread (largest less smallest) of the four samplers' offsets."""
    offsets = np.asarray(offsets, dtype=float)
    if offsets.shape != (4,) or not np.all(np.isfinite(offsets)):
        raise ValueError("the split needs one offset for each of the four samplers")
    return float(offsets.mean()), float(offsets.max() - offsets.min())


# ENERGY

def energy_per_bit(t, i, v, t0, t1, bits, ui=UI):
    """Energy drawn from a supply over [t0, t1] in pJ/bit.

    i is the current delivered by the supply, so a net negative energy is refused.
    v may be a waveform or one supply voltage."""
    t, i = _waveform(t, i)
    if np.ndim(v) == 0:
        v = np.full_like(t, float(v))
    _, v = _waveform(t, v)
    if not (t[0] <= t0 < t1 <= t[-1]):
        raise ValueError("t0 and t1 must lie inside the waveform, t0 first")
    if bits <= 0 or bits % PRBS7_PERIOD:
        raise ValueError("bits must be a whole number of PRBS7 periods")
    if abs((t1 - t0) - bits * ui) > 1e-12:
        raise ValueError("t1 - t0 must span the bits within 1 ps")
    inside = (t > t0) & (t < t1)
    times = np.concatenate(([t0], t[inside], [t1]))
    power = np.interp(times, t, i * v)
    energy = float(np.sum(np.diff(times) * (power[1:] + power[:-1]) / 2))
    if energy < 0:
        raise ValueError("the supply delivers negative energy; check the current sign")
    return energy / bits * 1e12


def supply_energies(t, currents, v, t0, t1, bits, ui=UI):
    """energy_per_bit of each supply in a dict of supply currents, by the same names."""
    if not currents:
        raise ValueError("no supply currents given")
    return {name: energy_per_bit(t, current, v, t0, t1, bits, ui) for name, current in currents.items()}


def power_mw(pj_per_bit, ui=UI):
    """Mean power in mW of a supply that draws pj_per_bit at one bit a UI."""
    pj_per_bit = float(pj_per_bit)
    if not np.isfinite(pj_per_bit) or pj_per_bit < 0:
        raise ValueError("energy per bit must be a number of zero or more")
    return pj_per_bit * 1e-12 / _positive(ui, "ui") * 1e3


# FILES

def load_wrdata(path):
    """Time and value columns of an ngspice wrdata file with one vector."""
    path = Path(path)
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        try:
            values = [float(field) for field in fields]
        except ValueError:
            if number == 1 and rows == []:
                continue
            raise ValueError(f"{path}:{number}: not a number") from None
        if len(values) != 2:
            raise ValueError(f"{path}:{number}: expected time and value")
        rows.append(values)
    if len(rows) < 2:
        raise ValueError(f"{path}: no waveform")
    data = np.array(rows)
    return _waveform(data[:, 0], data[:, 1])
