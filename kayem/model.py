import numpy as np
from scipy.special import erfc

from kayem import measure

UI_PS = 78.125
CYCLE_PS = 4 * UI_PS                 # one 3.2 GHz period, one turn of the interpolator
SAMPLES_PER_UI = 64
PERIOD = measure.PRBS7_PERIOD
CODES_PER_TURN = 128
CODES_PER_UI = 32

DRAM_OHM = 50.0
DRAM_PAD_F = 200e-15                 # the DRAM's pad and ESD; pad_f is our own pad with its driver
DRAM_EDGE_PS = 20.0                  # 0 to 100 %
RAMP_PER_20_80 = 1 / 0.6             # linear edge over its 20 to 80 % time
BAND_LIMIT_HZ = 100e9                # the pads leave well under 1 % above this
DC_STAND_IN_HZ = 1e6                 # keeps the skin and dielectric laws finite at DC
WRITE_THRESHOLD = 0.75               # of VDDQ

MAP_SIZE = 32
MIN_OPENING = 3
BOOT_CYCLES = 2048
MAP_CYCLES = 2 ** 15
ONES_BAND = (1000, 1060)
VREF_PER_STEP = 2
BOOT_PHASES = 8
BOOT_PHASE_STEP = 4
BOOT_VREF_STEP = 6
NEIGHBOUR_SHIFTS = (42, 85)     # neighbour bit n is victim bit n - shift
LEAD_BITS = 8
TAIL_BITS = 128

SCALARS = (
    "vdd", "tr_ps", "tf_ps", "pad_f", "preamp_gain_vv", "preamp_pole1_ghz", "preamp_pole2_ghz",
    "preamp_offset_mv", "sa_offset_mv", "sa_aperture_ps", "sa_sample_delay_ps", "clock_delay_ps",
)
TABLES = {"r_pu_ohm": 64, "r_pd_ohm": 64, "vref_mv": 32, "thr_mv": 32, "phase_ps": 128}
# Noise and jitter feed only the error-rate estimate, and every result states them.
OPTIONAL = {"monitor_offset_mv": 0.0, "strobe_offset_ps": 0.0, "noise_mv_rms": 1.0, "jitter_ps_rms": 1.0}


# PARAMETERS

def check_params(params):
    """A checked copy of the block figures, with the optional keys filled in."""
    missing = [key for key in (*SCALARS, *TABLES) if key not in params]
    if missing:
        raise KeyError(f"model parameters lack {', '.join(missing)}")
    checked = {}
    for key in SCALARS:
        value = float(params[key])
        if np.isnan(value):
            raise ValueError(f"{key} is NaN")
        checked[key] = value
    for key, length in TABLES.items():
        table = np.asarray(params[key], dtype=float)
        if table.shape != (length,) or np.any(np.isnan(table)):
            raise ValueError(f"{key} must hold {length} numbers")
        checked[key] = table
    for key, default in OPTIONAL.items():
        checked[key] = float(params.get(key, default))
        if np.isnan(checked[key]):
            raise ValueError(f"{key} is NaN")
    if "monitor_phase_ps" in params:
        table = np.asarray(params["monitor_phase_ps"], dtype=float)
        if table.shape != (128,) or np.any(np.isnan(table)):
            raise ValueError("monitor_phase_ps must hold 128 numbers")
        checked["monitor_phase_ps"] = table
    else:
        checked["monitor_phase_ps"] = checked["phase_ps"]
    if np.any(checked["r_pu_ohm"] <= 0) or np.any(checked["r_pd_ohm"] <= 0):
        raise ValueError("driver impedances must be positive")
    for key in ("vdd", "pad_f", "preamp_gain_vv", "preamp_pole1_ghz", "preamp_pole2_ghz", "tr_ps", "tf_ps"):
        if not checked[key] > 0:
            raise ValueError(f"{key} must be positive")
    if checked["sa_aperture_ps"] < 0 or checked["noise_mv_rms"] < 0 or checked["jitter_ps_rms"] < 0:
        raise ValueError("aperture, noise and jitter must not be negative")
    return checked


def zq_codes(params):
    """Codes where the chopped ZQ search lands: pull-up nearest 50 ohm, pull-down nearest that pull-up."""
    params = check_params(params)
    pull_up = int(np.argmin(np.abs(params["r_pu_ohm"] - DRAM_OHM)))
    pull_down = int(np.argmin(np.abs(params["r_pd_ohm"] - params["r_pu_ohm"][pull_up])))
    return pull_up, pull_down


# SOURCES

def nrz(bits, high, low, rise_ps, fall_ps, periodic):
    """Samples of an NRZ source, bit n on [n*UI, (n+1)*UI), linear edges centred on the boundaries.

    Each edge is added as a ramp on top of the ideal steps, so edges longer than a UI overlap
    as they would on a linear source. Before a non-periodic sequence the source idles high."""
    bits = np.asarray(bits, dtype=np.int8)
    if not (rise_ps > 0 and fall_ps > 0):
        raise ValueError("edges must take a positive time")
    step = UI_PS / SAMPLES_PER_UI
    level = np.where(bits == 1, high, low).astype(float)
    value = np.repeat(level, SAMPLES_PER_UI)

    # ramps less steps around every boundary
    before = np.roll(level, 1) if periodic else np.concatenate(([high], level[:-1]))
    change = level - before
    edges = np.flatnonzero(change)
    width = np.where(change[edges] > 0, rise_ps, fall_ps)
    reach = int(np.ceil(max(rise_ps, fall_ps) / 2 / step)) + 1
    offsets = np.arange(-reach, reach + 1)
    x = offsets * step
    ramp = np.clip(x[None, :] / width[:, None] + 0.5, 0.0, 1.0)
    correction = change[edges][:, None] * (ramp - (x >= 0)[None, :])
    index = edges[:, None] * SAMPLES_PER_UI + offsets[None, :]
    if periodic:
        np.add.at(value, index % value.size, correction)
    else:
        keep = (index >= 0) & (index < value.size)
        np.add.at(value, index[keep], correction[keep])
    return value


def prbs7_period():
    return measure.prbs7(PERIOD)


# LINEAR RESPONSE

def _frequencies(samples):
    return np.fft.rfftfreq(samples, UI_PS / SAMPLES_PER_UI * 1e-12)


_responses = {}


def _channel(transfer, frequency, source_ohm, load_ohm, pad_f, direction):
    """Channel responses on the FFT grid, cut off above the band limit.

    Responses are kept per transfer function and termination, because evaluating the coupled
    line is the slowest step and a training run asks for the same response repeatedly."""
    if transfer is None:
        from kayem.channel import transfer
    key = (transfer, frequency.size, float(source_ohm), float(load_ohm), tuple(np.atleast_1d(pad_f)), direction)
    if key not in _responses:
        if len(_responses) > 32:
            _responses.clear()
        _responses[key] = _evaluate(transfer, frequency, source_ohm, load_ohm, pad_f, direction)
    return _responses[key]


def _evaluate(transfer, frequency, source_ohm, load_ohm, pad_f, direction):
    band = frequency <= BAND_LIMIT_HZ
    evaluated = np.where(frequency[band] == 0, DC_STAND_IN_HZ, frequency[band])
    found = transfer(evaluated, source_ohm, load_ohm, pad_f, direction=direction)
    responses = {}
    for key in ("thru", "fext_l", "fext_r"):
        values = np.asarray(found[key], dtype=complex)
        if values.shape != evaluated.shape or not np.all(np.isfinite(values)):
            raise ValueError(f"channel transfer gave a bad {key}")
        full = np.zeros(frequency.size, dtype=complex)
        full[band] = values
        responses[key] = full
    return responses


def _far_end(transfer, lines, vdd, source_ohm, load_ohm, pad_f, direction):
    """Far-end voltage of the victim with every line terminated to VDDQ.

    Each source is taken relative to VDDQ, so an idle-high line contributes nothing."""
    samples = lines[0].size
    frequency = _frequencies(samples)
    responses = _channel(transfer, frequency, source_ohm, load_ohm, pad_f, direction)
    spectrum = sum(responses[key] * np.fft.rfft(line - vdd)
                   for key, line in zip(("thru", "fext_l", "fext_r"), lines))
    return vdd + np.fft.irfft(spectrum, samples)


def _preamp(params, v_pad_mv):
    """Preamp gain and its two real poles on the pad voltage; Vref and offset are subtracted later."""
    frequency = _frequencies(v_pad_mv.size) / 1e9
    poles = (1 + 1j * frequency / params["preamp_pole1_ghz"]) * (1 + 1j * frequency / params["preamp_pole2_ghz"])
    return params["preamp_gain_vv"] * np.fft.irfft(np.fft.rfft(v_pad_mv) / poles, v_pad_mv.size)


def _patterns(bits, neighbour_bits, neighbour_shifts):
    """Victim and neighbour streams; periodic PRBS7 when bits is None."""
    periodic = bits is None
    victim = prbs7_period() if periodic else np.asarray(bits, dtype=np.int8)
    if neighbour_bits is None:
        neighbour_bits = [np.roll(victim, shift) for shift in neighbour_shifts]
    neighbour_bits = [np.asarray(stream, dtype=np.int8) for stream in neighbour_bits]
    if len(neighbour_bits) != 2 or any(stream.shape != victim.shape for stream in neighbour_bits):
        raise ValueError("two neighbour streams as long as the victim's are needed")
    return victim, neighbour_bits, periodic


def _with_idle(streams, periodic):
    if periodic:
        return streams
    return [np.concatenate((np.ones(LEAD_BITS, np.int8), stream, np.ones(TAIL_BITS, np.int8)))
            for stream in streams]


def _time_ps(bit_count, periodic):
    start = 0 if periodic else -LEAD_BITS * SAMPLES_PER_UI
    return (np.arange(bit_count * SAMPLES_PER_UI) + start) * (UI_PS / SAMPLES_PER_UI)


def read_pad(params, termination_ohm, bits=None, neighbour_bits=None,
             neighbour_shifts=NEIGHBOUR_SHIFTS, transfer=None):
    """Pad voltage (V) on reads against time (ps), DRAM bit 0 starting at 0 ps."""
    params = check_params(params)
    victim, neighbours, periodic = _patterns(bits, neighbour_bits, neighbour_shifts)
    streams = _with_idle([victim, *neighbours], periodic)
    vdd = params["vdd"]
    lines = [nrz(stream, vdd, 0.0, DRAM_EDGE_PS, DRAM_EDGE_PS, periodic) for stream in streams]
    pads = (DRAM_PAD_F, params["pad_f"])
    v_pad = _far_end(transfer, lines, vdd, DRAM_OHM, termination_ohm, pads, "read")
    return _time_ps(streams[0].size, periodic), v_pad


def write_pad(params, pull_down_ohm, bits=None, neighbour_bits=None,
              neighbour_shifts=NEIGHBOUR_SHIFTS, transfer=None):
    """DRAM pad voltage (V) on writes against time (ps).

    Only a zero draws current, through the pull-down, so the pull-down alone is taken as the
    source impedance. At the ZQ codes the pull-up differs from it by under a code."""
    params = check_params(params)
    victim, neighbours, periodic = _patterns(bits, neighbour_bits, neighbour_shifts)
    streams = _with_idle([victim, *neighbours], periodic)
    vdd = params["vdd"]
    rise = params["tr_ps"] * RAMP_PER_20_80
    fall = params["tf_ps"] * RAMP_PER_20_80
    lines = [nrz(stream, vdd, 0.0, rise, fall, periodic) for stream in streams]
    pads = (params["pad_f"], DRAM_PAD_F)
    v_pad = _far_end(transfer, lines, vdd, pull_down_ohm, DRAM_OHM, pads, "write")
    return _time_ps(streams[0].size, periodic), v_pad


def read_waveform(params, codes, bits=None, neighbour_bits=None,
                  neighbour_shifts=NEIGHBOUR_SHIFTS, transfer=None):
    """Differential preamp output (mV) at the data sampler input against time (ps)."""
    params = check_params(params)
    termination = params["r_pu_ohm"][codes["pu_code"]]
    t_ps, v_pad = read_pad(params, termination, bits, neighbour_bits, neighbour_shifts, transfer)
    reference = params["vref_mv"][codes["vref_code"]] + params["preamp_offset_mv"]
    return t_ps, _preamp(params, 1e3 * v_pad) - params["preamp_gain_vv"] * reference


# EYES

def _eye(t_ps, v, bits, periodic, threshold, first_bit, guess_ps):
    if periodic:
        # three periods with the middle one measured, so every bit has its whole history
        t_ps = np.concatenate((t_ps - PERIOD * UI_PS, t_ps, t_ps + PERIOD * UI_PS))
        v = np.tile(v, 3)
        bits = np.tile(bits, 3)
        origin = PERIOD
        first_bit, last_bit = PERIOD, 2 * PERIOD
    else:
        origin = 0
        last_bit = bits.size
    t = t_ps * 1e-12
    ui = UI_PS * 1e-12
    start = measure.find_bit_start(t, v, ui, bits, (guess_ps - origin * UI_PS) * 1e-12, threshold)
    used = bits[first_bit:last_bit]
    found = measure.eye(t, v, ui, start + first_bit * ui, used, threshold)
    return {
        "width_ui": found.width_ui,
        "phase_ps": found.phase * 1e12,
        "bit_start_ps": float((start + origin * ui) * 1e12),
        "bits": int(used.size),
    }, found.height


def _delay_ps(v, victim, periodic):
    """Latency of the waveform against its own bits, from the peak of their cross-correlation."""
    reference = nrz(_with_idle([victim], periodic)[0], 1.0, -1.0, DRAM_EDGE_PS, DRAM_EDGE_PS, periodic)
    reference -= reference.mean()
    spectrum = np.conj(np.fft.rfft(reference)) * np.fft.rfft(v - v.mean())
    lag = int(np.argmax(np.fft.irfft(spectrum, v.size)))
    if lag > v.size // 2:
        lag -= v.size
    return lag * UI_PS / SAMPLES_PER_UI


def eye_read(params, codes=None, bits=None, neighbour_bits=None,
             neighbour_shifts=NEIGHBOUR_SHIFTS, transfer=None, first_bit=16):
    """Eye at the data sampler input against zero, for given codes and bits.

    Without bits the pattern is PRBS7 in steady state; given bits start from an idle-high line
    and the first first_bit of them are left out."""
    params = check_params(params)
    codes = _codes(params, codes, transfer, neighbour_shifts)
    t_ps, v = read_waveform(params, codes, bits, neighbour_bits, neighbour_shifts, transfer)
    victim = prbs7_period() if bits is None else np.asarray(bits, dtype=np.int8)
    guess = _delay_ps(v, victim, bits is None)
    result, height = _eye(t_ps, v, victim, bits is None, 0.0, first_bit, guess)
    result["height_mv"] = float(height)
    return result


def eye_write(params, codes=None, bits=None, neighbour_bits=None,
              neighbour_shifts=NEIGHBOUR_SHIFTS, transfer=None, first_bit=16):
    """Eye at the DRAM pad against 0.75 VDDQ, height in mV."""
    params = check_params(params)
    codes = dict(codes or {})
    if "pd_code" not in codes:
        codes["pu_code"], codes["pd_code"] = zq_codes(params)
    t_ps, v_pad = write_pad(params, params["r_pd_ohm"][codes["pd_code"]], bits, neighbour_bits,
                            neighbour_shifts, transfer)
    victim = prbs7_period() if bits is None else np.asarray(bits, dtype=np.int8)
    threshold = WRITE_THRESHOLD * params["vdd"]
    guess = _delay_ps(v_pad, victim, bits is None)
    result, height = _eye(t_ps, v_pad, victim, bits is None, threshold, first_bit, guess)
    result["height_mv"] = float(height * 1e3)
    return result


def _codes(params, codes, transfer, neighbour_shifts):
    codes = dict(codes or {})
    if "pu_code" not in codes:
        codes["pu_code"], codes["pd_code"] = zq_codes(params)
    if "vref_code" not in codes:
        codes["vref_code"] = Pin(params, codes["pu_code"], neighbour_shifts, transfer).vref_centre_code()
    return codes


# ONE PIN ON READS

class Pin:
    """One pin in PRBS7 steady state: its samplers, monitor and trim, all noiseless."""

    def __init__(self, params, pu_code, neighbour_shifts=NEIGHBOUR_SHIFTS, transfer=None):
        self.params = check_params(params)
        self.pu_code = int(pu_code)
        t_ps, v_pad = read_pad(self.params, self.params["r_pu_ohm"][self.pu_code],
                               neighbour_shifts=neighbour_shifts, transfer=transfer)
        self.t_ps = t_ps
        self.amplified_mv = _preamp(self.params, 1e3 * v_pad)
        self.period_ps = PERIOD * UI_PS
        self.step_ps = UI_PS / SAMPLES_PER_UI

        # running integral for the aperture average
        amplified = np.append(self.amplified_mv, self.amplified_mv[0])
        self.integral = np.concatenate(([0.0], np.cumsum((amplified[1:] + amplified[:-1]) / 2) * self.step_ps))

    def _integral_at(self, t_ps):
        turns = np.floor(t_ps / self.period_ps)
        rest = t_ps - turns * self.period_ps
        grid = np.arange(self.integral.size) * self.step_ps
        return turns * self.integral[-1] + np.interp(rest, grid, self.integral)

    def sampler_input(self, t_ps, vref_code):
        """Preamp output through the sampler's aperture, at the given instants (mV)."""
        params = self.params
        aperture = params["sa_aperture_ps"]
        t_ps = np.asarray(t_ps, dtype=float)
        if aperture < self.step_ps / 2:
            seen = np.interp(t_ps, self.t_ps, self.amplified_mv, period=self.period_ps)
        else:
            seen = (self._integral_at(t_ps + aperture / 2) - self._integral_at(t_ps - aperture / 2)) / aperture
        reference = params["vref_mv"][vref_code] + params["preamp_offset_mv"]
        return seen - params["preamp_gain_vv"] * reference

    def sample_times(self, phase_code, sampler=0):
        """Instants of one sampler over 127 cycles, which hold every PRBS7 bit once."""
        params = self.params
        clock = (params["strobe_offset_ps"] + params["clock_delay_ps"]
                 + params["phase_ps"][phase_code] - params["phase_ps"][0])
        return clock + params["sa_sample_delay_ps"] + sampler * UI_PS + CYCLE_PS * np.arange(PERIOD)

    def monitor_times(self, phase_code, monitor_code):
        """Monitor instants on the same cycles as sampler 0, within half a turn of it."""
        params = self.params
        table = params["monitor_phase_ps"]
        nominal = ((monitor_code - phase_code + 64) % CODES_PER_TURN - 64) * UI_PS / CODES_PER_UI
        shift = (table[monitor_code] - table[0]) - (params["phase_ps"][phase_code] - params["phase_ps"][0])
        shift += np.round((nominal - shift) / CYCLE_PS) * CYCLE_PS
        return self.sample_times(phase_code) + shift

    def data_bits(self, phase_code, vref_code, sampler=0):
        seen = self.sampler_input(self.sample_times(phase_code, sampler), vref_code)
        return (seen > self.params["sa_offset_mv"]).astype(np.int8)

    def read_bits(self, phase_code, vref_code):
        """The four samplers' decisions interleaved in bit order, four PRBS7 periods."""
        decisions = np.array([self.data_bits(phase_code, vref_code, sampler) for sampler in range(4)])
        return decisions.T.reshape(-1)

    def monitor_bits(self, phase_code, vref_code, monitor_code, threshold_codes):
        """Monitor decisions, one row per threshold code, aligned cycle by cycle with data_bits."""
        seen = self.sampler_input(self.monitor_times(phase_code, monitor_code), vref_code)
        trip = self.params["thr_mv"][np.asarray(threshold_codes)] + self.params["monitor_offset_mv"]
        return (seen[None, :] > trip[:, None]).astype(np.int8)

    def trim_ones(self, threshold_code, cycles):
        """Monitor ones with both preamp inputs at Vref (cal set)."""
        params = self.params
        seen = -params["preamp_gain_vv"] * params["preamp_offset_mv"]
        trip = params["thr_mv"][threshold_code] + params["monitor_offset_mv"]
        return cycles if seen > trip else 0

    def vref_centre_code(self):
        """Vref code nearest the vertical centre of the eye seen by the data samplers."""
        params = self.params
        victim = prbs7_period()
        centred = self.amplified_mv - self.amplified_mv.mean()
        guess = _delay_ps(centred, victim, True)
        found, _ = _eye(self.t_ps, centred, victim, True, 0.0, 0, guess)
        t_ps = found["bit_start_ps"] + found["phase_ps"] + UI_PS * np.arange(PERIOD)
        values = np.interp(t_ps, self.t_ps, self.amplified_mv, period=self.period_ps)
        ones = victim.astype(bool)
        middle = (values[ones].min() + values[~ones].max()) / 2
        wanted = (middle - params["sa_offset_mv"]) / params["preamp_gain_vv"] - params["preamp_offset_mv"]
        return int(np.argmin(np.abs(params["vref_mv"] - wanted)))

    def read_errors(self, phase_code, vref_code):
        """Errors over four PRBS7 periods, and an error-rate estimate from the stated noise and jitter."""
        params = self.params
        received = self.read_bits(phase_code, vref_code)
        errors, bits, lag = measure.compare(received, prbs7_period())
        sent = prbs7_period()[(np.arange(bits) + lag) % PERIOD]

        times = np.array([self.sample_times(phase_code, sampler) for sampler in range(4)]).T.reshape(-1)
        margin = self.sampler_input(times, vref_code) - params["sa_offset_mv"]
        slope = (self.sampler_input(times + 0.5, vref_code) - self.sampler_input(times - 0.5, vref_code))
        sigma = np.hypot(params["noise_mv_rms"], slope * params["jitter_ps_rms"])
        signed = np.where(sent == 1, margin, -margin)
        if np.all(sigma == 0):
            rate = errors / bits
        else:
            rate = float(np.mean(0.5 * erfc(signed / (np.sqrt(2) * np.maximum(sigma, 1e-12)))))
        return {"errors": errors, "bits": bits, "lag": lag, "ber_estimate": rate,
                "noise_mv_rms": params["noise_mv_rms"], "jitter_ps_rms": params["jitter_ps_rms"]}


# TRAINING RULE

def count(bits, cycles):
    """Ones of a periodic decision stream over a number of cycles."""
    bits = np.asarray(bits)
    whole, rest = divmod(cycles, bits.shape[-1])
    return whole * bits.sum(axis=-1) + bits[..., :rest].sum(axis=-1)


def longest_run(flags, circular=False):
    """Start and length of the longest run of True, the first of equals."""
    flags = np.asarray(flags, dtype=bool)
    size = flags.size
    if circular and flags.all():
        return 0, size
    scan = np.concatenate((flags, flags)) if circular else flags
    best_start, best_length, start = 0, 0, None
    for k, flag in enumerate(list(scan) + [False]):
        if flag and start is None:
            start = k
        elif not flag and start is not None:
            if k - start > best_length and start < size:
                best_start, best_length = start, min(k - start, size)
            start = None
    return best_start, best_length


def trim(ones_per_code, cycles=BOOT_CYCLES):
    """Step the threshold code up until the ones count falls below half.

    Returns (code k, trimmed zero in half codes 2k - 1), or (None, reason) on time-out."""
    ones_per_code = list(ones_per_code)
    half = cycles / 2
    if ones_per_code[0] < half:
        return None, "trim count starts below half"
    for code, ones in enumerate(ones_per_code):
        if ones < half:
            return code, 2 * code - 1
    return None, "trim count never falls below half"


def map_centre(inside, trimmed_zero_half):
    """Centre of the largest opening of a 32 x 32 map (threshold rows, phase columns)."""
    inside = np.asarray(inside, dtype=bool)
    heights = np.zeros(inside.shape[1], dtype=int)
    middles_half = np.zeros(inside.shape[1], dtype=int)
    for column in range(inside.shape[1]):
        start, length = longest_run(inside[:, column])
        heights[column] = length
        middles_half[column] = 2 * start + length - 1
    result = {"heights": heights, "middles_half": middles_half, "opening_start": None,
              "opening_columns": 0, "centre_column": None, "centre_threshold_half": None,
              "time_out": True, "reason": None}

    if inside.all():
        result["reason"] = "every point of the map is inside"
        return result
    start, length = longest_run(heights >= MIN_OPENING, circular=True)
    result["opening_start"], result["opening_columns"] = start, length
    if length < MIN_OPENING:
        result["reason"] = "opening narrower than 3 columns"
        return result
    if length == inside.shape[1]:
        result["reason"] = "opening spans the whole phase window"
        return result

    column = (start + length // 2) % inside.shape[1]
    result["centre_column"] = int(column)
    result["centre_threshold_half"] = int(middles_half[column] - trimmed_zero_half)
    result["time_out"] = False
    return result


def scan_map(pin, phase_code, vref_code, trimmed_zero_half, cycles=MAP_CYCLES):
    """The three counters at every threshold code and at phases phase_code - 16 .. + 15."""
    thresholds = np.arange(MAP_SIZE)
    columns = (phase_code - MAP_SIZE // 2 + np.arange(MAP_SIZE)) % CODES_PER_TURN
    data = pin.data_bits(phase_code, vref_code)
    monitor_ones = np.zeros((MAP_SIZE, MAP_SIZE), dtype=int)
    disagreements = np.zeros((MAP_SIZE, MAP_SIZE), dtype=int)
    for k, monitor_code in enumerate(columns):
        monitor = pin.monitor_bits(phase_code, vref_code, monitor_code, thresholds)
        monitor_ones[:, k] = count(monitor, cycles)
        disagreements[:, k] = count(monitor != data[None, :], cycles)
    inside = disagreements == 0
    found = {
        "phase_code": int(phase_code), "vref_code": int(vref_code), "cycles": int(cycles),
        "phase_codes": columns, "monitor_ones": monitor_ones,
        "data_ones": np.full((MAP_SIZE, MAP_SIZE), count(data, cycles)),
        "disagreements": disagreements, "inside": inside,
    }
    found.update(map_centre(inside, trimmed_zero_half))
    if not found["time_out"]:
        found["centre_phase_code"] = int(columns[found["centre_column"]])
    return found


def _data_check(pin, phase_code, vref_code, ones_band):
    data = pin.data_bits(phase_code, vref_code)
    ones = int(count(data, BOOT_CYCLES))
    recurrence = measure.prbs7_check(np.resize(data, BOOT_CYCLES))
    passed = ones_band[0] <= ones <= ones_band[1] and recurrence == 0
    return data, ones, recurrence, passed


def bootstrap(pin, phase_code, vref_code, threshold_code, ones_band=ONES_BAND):
    """Every start with its checks and its run of inside phases at the trimmed zero."""
    vref_codes = [vref_code, vref_code - BOOT_VREF_STEP, vref_code + BOOT_VREF_STEP]
    starts = []
    for vref in vref_codes:
        if not 0 <= vref < MAP_SIZE:
            continue
        for k in range(BOOT_PHASES):
            phase = (phase_code + BOOT_PHASE_STEP * k) % CODES_PER_TURN
            data, ones, recurrence, passed = _data_check(pin, phase, vref, ones_band)
            run = 0
            if passed:
                columns = (phase - MAP_SIZE // 2 + np.arange(MAP_SIZE)) % CODES_PER_TURN
                inside = [not np.any(pin.monitor_bits(phase, vref, column, [threshold_code])[0] != data)
                          for column in columns]
                run = longest_run(inside, circular=True)[1]
            starts.append({"phase_code": phase, "vref_code": vref, "data_ones": ones,
                           "recurrence_errors": recurrence, "passed": passed, "run": run})
    return starts


def train(pin, data_phase_code, vref_code, ones_band=ONES_BAND, vref_per_step=VREF_PER_STEP,
          cycles=MAP_CYCLES):
    """The sequencer's trim, bootstrap, map, centre, apply and second map on one pin.

    A time-out returns the starting codes unchanged and no centre."""
    result = {"time_out": True, "reason": None,
              "data_phase_code": int(data_phase_code), "vref_code": int(vref_code),
              "trim_ones": [], "trim_code": None, "trimmed_zero": None, "trimmed_zero_half": None,
              "bootstrap": [], "start_phase_code": None, "start_vref_code": None, "maps": [],
              "centre_phase_code": None, "centre_threshold_half": None}

    # trim
    ones = [pin.trim_ones(code, BOOT_CYCLES) for code in range(MAP_SIZE)]
    result["trim_ones"] = ones
    code, zero = trim(ones, BOOT_CYCLES)
    if code is None:
        result["reason"] = zero
        return result
    result.update(trim_code=code, trimmed_zero_half=zero, trimmed_zero=zero / 2)

    # bootstrap
    starts = bootstrap(pin, data_phase_code, vref_code, code, ones_band)
    result["bootstrap"] = starts
    passing = [start for start in starts if start["passed"]]
    if not passing:
        result["reason"] = "no start passes the ones band and the PRBS7 recurrence"
        return result
    best = max(passing, key=lambda start: start["run"])
    phase, vref = best["phase_code"], best["vref_code"]
    result.update(start_phase_code=phase, start_vref_code=vref)

    # map, centre and apply, twice
    for _ in range(2):
        found = scan_map(pin, phase, vref, zero, cycles)
        result["maps"].append(found)
        if found["time_out"]:
            result["reason"] = found["reason"]
            return result
        phase = found["centre_phase_code"]
        shift = round(found["centre_threshold_half"] * vref_per_step / 2)
        vref = int(np.clip(vref + shift, 0, MAP_SIZE - 1))

    # final check
    _, _, _, passed = _data_check(pin, phase, vref, ones_band)
    if not passed:
        result["reason"] = "data sampler 0 fails its checks at the trained codes"
        return result
    result.update(time_out=False, data_phase_code=phase, vref_code=vref,
                  centre_phase_code=found["centre_phase_code"],
                  centre_threshold_half=found["centre_threshold_half"])
    return result


# EXHAUSTIVE SEARCH

def exhaustive_search(params, transfer=None, data_phase_code=0, vref_code=None,
                      neighbour_shifts=NEIGHBOUR_SHIFTS, ones_band=ONES_BAND,
                      vref_per_step=VREF_PER_STEP, cycles=MAP_CYCLES):
    """ZQ, Vref at the eye's centre, then the training rule on 2^15 cycles a point."""
    params = check_params(params)
    pull_up, pull_down = zq_codes(params)
    pin = Pin(params, pull_up, neighbour_shifts, transfer)
    nominal = pin.vref_centre_code() if vref_code is None else int(vref_code)

    result = train(pin, data_phase_code, nominal, ones_band, vref_per_step, cycles)
    result.update({
        "pu_code": pull_up, "pd_code": pull_down,
        "r_pu_ohm": float(params["r_pu_ohm"][pull_up]), "r_pd_ohm": float(params["r_pd_ohm"][pull_down]),
        "vref_nominal_code": nominal, "monitor_centre_code": None, "final_map": None,
        "noise_mv_rms": params["noise_mv_rms"], "jitter_ps_rms": params["jitter_ps_rms"],
    })

    # map at the trained codes, whose centre column gives the monitor's code for the lane
    if not result["time_out"]:
        final = scan_map(pin, result["data_phase_code"], result["vref_code"], result["trimmed_zero_half"], cycles)
        result["final_map"] = final
        if not final["time_out"]:
            result["monitor_centre_code"] = int((final["middles_half"][final["centre_column"]] + 1) // 2)

    # eyes and errors at the codes held
    codes = {"pu_code": pull_up, "pd_code": pull_down, "vref_code": result["vref_code"]}
    read = eye_read(params, codes, neighbour_shifts=neighbour_shifts, transfer=transfer)
    write = eye_write(params, codes, neighbour_shifts=neighbour_shifts, transfer=transfer)
    errors = pin.read_errors(result["data_phase_code"], result["vref_code"])
    result.update({
        "eye_height_mv": read["height_mv"], "eye_width_ui": read["width_ui"],
        "write_eye_height_mv": write["height_mv"], "write_eye_width_ui": write["width_ui"],
        "read_errors": errors["errors"], "read_bits": errors["bits"],
        "read_ber_estimate": errors["ber_estimate"],
    })
    return result
