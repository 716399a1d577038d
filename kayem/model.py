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

NEIGHBOUR_SHIFTS = (42, 85)     # neighbour bit n is victim bit n - shift
LEAD_BITS = 8
TAIL_BITS = 128

SCALARS = (
    "vdd", "tr_ps", "tf_ps", "pad_f", "preamp_gain_vv", "preamp_pole1_ghz", "preamp_pole2_ghz",
    "preamp_offset_mv", "sa_offset_mv", "sa_aperture_ps", "sa_sample_delay_ps", "clock_delay_ps",
)
TABLES = {"r_pu_ohm": 64, "r_pd_ohm": 64, "vref_mv": 32, "thr_mv": 32, "phase_ps": 128}
# Noise and jitter feed the error-rate estimate and the training streams, and every result states
# them. At a corner they come from the blocks' own figures, BLOCK_NOISE. The 1.0 mV and 1.0 ps
# below stand in only for the behavioural cells and the unit tests, and a given noise_mv_rms or
# jitter_ps_rms overrides the blocks' figures.
OPTIONAL = {"monitor_offset_mv": 0.0, "strobe_offset_ps": 0.0, "noise_mv_rms": 1.0, "jitter_ps_rms": 1.0,
            "preamp_delay_ps": 0.0}

# BLOCK NOISE
# noise_mv_rms is taken at the data sampler input, where the model decides. It adds in quadrature
# the preamp's input-referred noise times its gain (a .noise run integrated to 100 GHz) and the
# sampler's decision noise (the .noise of its input pair, injected as seeded noise into a
# transient and read back as the spread of its decisions). The monitor is given the same noise,
# although its threshold pair adds its own. jitter_ps_rms is the strobe path's, from receiver to
# interpolator: each cell's output noise at its crossing over the slope there, in quadrature.
# Both are rms and Gaussian, and the jitter moves the sampling instant.
BLOCK_NOISE = ("preamp_noise_in_mv_rms", "sa_decision_noise_mv_rms", "strobe_jitter_ps_rms")

GRID_MV = 1.0                   # threshold grid of the exhaustive centre
MIN_OPENING = 3                 # codes and columns of the smallest opening the centre rule accepts
STREAM_CYCLES = 16 * PERIOD     # 3.2 GHz cycles in a training stream, whole PRBS7 periods of every sampler
RZQ_OHM = 50.0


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
    block = [key for key in BLOCK_NOISE if key in params]
    if block:
        if len(block) != len(BLOCK_NOISE):
            raise KeyError(f"model parameters lack {', '.join(key for key in BLOCK_NOISE if key not in block)}")
        for key in BLOCK_NOISE:
            checked[key] = float(params[key])
            if not checked[key] >= 0:
                raise ValueError(f"{key} must be a number, not negative")
        if "noise_mv_rms" not in params:
            checked["noise_mv_rms"] = float(np.hypot(checked["preamp_gain_vv"] * checked["preamp_noise_in_mv_rms"],
                                                     checked["sa_decision_noise_mv_rms"]))
        if "jitter_ps_rms" not in params:
            checked["jitter_ps_rms"] = checked["strobe_jitter_ps_rms"]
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
    """Preamp gain, its two real poles and its delay against them on the pad voltage; Vref and
    offset are subtracted later."""
    frequency = _frequencies(v_pad_mv.size) / 1e9
    poles = (1 + 1j * frequency / params["preamp_pole1_ghz"]) * (1 + 1j * frequency / params["preamp_pole2_ghz"])
    delay = np.exp(-2j * np.pi * frequency * params["preamp_delay_ps"] * 1e-3)
    return params["preamp_gain_vv"] * np.fft.irfft(np.fft.rfft(v_pad_mv) * delay / poles, v_pad_mv.size)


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
        codes["vref_code"] = Pin(params, codes["pu_code"], neighbour_shifts=neighbour_shifts, transfer=transfer).vref_centre_code()
    return codes

def _pole(v, pole_ghz):
    """One real pole on a periodic waveform."""
    frequency = _frequencies(v.size) / 1e9
    return np.fft.irfft(np.fft.rfft(v) / (1 + 1j * frequency / pole_ghz), v.size)


# ONE PIN ON READS

class Pin:
    """One pin in PRBS7 steady state, noiseless.

    The pin's DQ arrives skew_ps later than its strobe and its middle sits vref_offset_mv above
    Vref at the pad. pole_ghz puts one more pole between pad and preamp, which closes the eye."""

    def __init__(self, params, pu_code, skew_ps=0.0, vref_offset_mv=0.0, pole_ghz=None,
                 neighbour_shifts=NEIGHBOUR_SHIFTS, transfer=None):
        self.params = check_params(params)
        self.pu_code = int(pu_code)
        self.skew_ps = float(skew_ps)
        self.vref_offset_mv = float(vref_offset_mv)
        if not (np.isfinite(self.skew_ps) and np.isfinite(self.vref_offset_mv)):
            raise ValueError("skew and Vref offset must be numbers")
        if pole_ghz is not None and not float(pole_ghz) > 0:
            raise ValueError("an added pole must lie at a positive frequency")

        t_ps, v_pad = read_pad(self.params, self.params["r_pu_ohm"][self.pu_code],
                               neighbour_shifts=neighbour_shifts, transfer=transfer)
        pad_mv = 1e3 * v_pad + self.vref_offset_mv
        if pole_ghz is not None:
            pad_mv = _pole(pad_mv, float(pole_ghz))
        self.t_ps = t_ps
        self.amplified_mv = _preamp(self.params, pad_mv)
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

    # LEVELS AT THE SAMPLER INPUT

    def level_mv(self, t_ps):
        """Preamp output through the sampler's aperture at the given strobe-side instants (mV)."""
        aperture = self.params["sa_aperture_ps"]
        t_ps = np.asarray(t_ps, dtype=float) - self.skew_ps
        if aperture < self.step_ps / 2:
            return np.interp(t_ps, self.t_ps, self.amplified_mv, period=self.period_ps)
        return (self._integral_at(t_ps + aperture / 2) - self._integral_at(t_ps - aperture / 2)) / aperture

    def reference_mv(self, vref_code):
        params = self.params
        return params["preamp_gain_vv"] * (params["vref_mv"][vref_code] + params["preamp_offset_mv"])

    def data_threshold_mv(self, vref_code):
        """Level at which the data samplers decide, in the coordinates of level_mv."""
        return self.reference_mv(vref_code) + self.params["sa_offset_mv"]

    def sampler_input(self, t_ps, vref_code):
        """Differential preamp output at the sampler against the given Vref code (mV)."""
        return self.level_mv(t_ps) - self.reference_mv(vref_code)

    # SAMPLING INSTANTS

    def sample_times(self, phase_code, sampler=0, cycles=None):
        """Instants of one sampler, by default over 127 cycles, which hold every PRBS7 bit once."""
        params = self.params
        cycles = np.arange(PERIOD) if cycles is None else np.asarray(cycles)
        clock = (params["strobe_offset_ps"] + params["clock_delay_ps"]
                 + params["phase_ps"][phase_code] - params["phase_ps"][0])
        return clock + params["sa_sample_delay_ps"] + sampler * UI_PS + CYCLE_PS * cycles

    def monitor_times(self, phase_code, monitor_code, cycles=None):
        """Monitor instants on the same cycles as sampler 0, within half a turn of it."""
        params = self.params
        table = params["monitor_phase_ps"]
        nominal = ((monitor_code - phase_code + 64) % CODES_PER_TURN - 64) * UI_PS / CODES_PER_UI
        shift = (table[monitor_code] - table[0]) - (params["phase_ps"][phase_code] - params["phase_ps"][0])
        shift += np.round((nominal - shift) / CYCLE_PS) * CYCLE_PS
        return self.sample_times(phase_code, 0, cycles) + shift

    # NOISELESS DECISIONS

    def data_bits(self, phase_code, vref_code, sampler=0):
        seen = self.sampler_input(self.sample_times(phase_code, sampler), vref_code)
        return (seen > self.params["sa_offset_mv"]).astype(np.int8)

    def read_bits(self, phase_code, vref_code):
        """The four samplers' decisions interleaved in bit order, four PRBS7 periods."""
        decisions = np.array([self.data_bits(phase_code, vref_code, sampler) for sampler in range(4)])
        return decisions.T.reshape(-1)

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
        # the noise and the jitter through the eye's local slope, in quadrature
        sigma = np.hypot(params["noise_mv_rms"], slope * params["jitter_ps_rms"])
        signed = np.where(sent == 1, margin, -margin)
        if np.all(sigma == 0):
            rate = errors / bits
        else:
            rate = float(np.mean(0.5 * erfc(signed / (np.sqrt(2) * np.maximum(sigma, 1e-12)))))
        return {"errors": errors, "bits": bits, "lag": lag, "ber_estimate": rate,
                "noise_mv_rms": params["noise_mv_rms"], "jitter_ps_rms": params["jitter_ps_rms"]}


def bathtub(pin, vref_code, phase_codes=None):
    """The error-rate estimate against the data phase code, at one Vref code."""
    codes = np.arange(CODES_PER_TURN) if phase_codes is None else np.asarray(phase_codes, dtype=int)
    if codes.ndim != 1 or codes.size == 0 or np.any((codes < 0) | (codes >= CODES_PER_TURN)):
        raise ValueError(f"phase codes must lie from 0 to {CODES_PER_TURN - 1}")
    return codes, np.array([pin.read_errors(int(code), vref_code)["ber_estimate"] for code in codes])


# EXHAUSTIVE CENTRE

def _longest_runs(flags, limit):
    """Start and length of the longest run of True in each row, starting before column limit."""
    padded = np.zeros((flags.shape[0], flags.shape[1] + 2), dtype=np.int8)
    padded[:, 1:-1] = flags
    change = np.diff(padded, axis=1)
    starts, lengths = np.zeros(flags.shape[0], dtype=int), np.zeros(flags.shape[0], dtype=int)
    for row in range(flags.shape[0]):
        first = np.flatnonzero(change[row] == 1)
        last = np.flatnonzero(change[row] == -1)
        keep = first < limit
        if np.any(keep):
            length = np.minimum(last[keep] - first[keep], limit)
            best = int(np.argmax(length))
            starts[row], lengths[row] = first[keep][best], length[best]
    return starts, lengths


def exhaustive_centre(pin, grid_mv=GRID_MV):
    """Centre of a pin's noiseless eye at the data sampler input, over all 128 data codes and
    levels on a grid of grid_mv.

    Sampler 0 at code c and cycle n takes bit 4n + L of PRBS7 for some latency L, and the codes
    at which that bit's eye is open at a level form one circular run. The codes are followed
    over a second turn, one cycle later, so that a run can cross code 0. The widest run at the
    best level gives the phase centre, and the middle of the eye at that phase the level. Every
    other latency's opening is kept too, because the same eye recurs once a UI."""
    bits = prbs7_period()
    values = np.array([pin.level_mv(pin.sample_times(code)) for code in range(CODES_PER_TURN)])
    values = np.concatenate((values, np.roll(values, -1, axis=1)))
    latency = np.arange(PERIOD)
    ones = bits[(4 * latency[None, :] + latency[:, None]) % PERIOD].astype(bool)
    lowest_one = np.where(ones[None], values[:, None, :], np.inf).min(axis=2)
    highest_zero = np.where(~ones[None], values[:, None, :], -np.inf).max(axis=2)

    result = {"open": False, "phase_code": None, "level_mv": None, "height_mv": None,
              "width_codes": 0, "best_level_mv": None, "openings": []}
    is_open = lowest_one > highest_zero
    if not is_open.any():
        return result

    # widest run at each level
    latencies = np.flatnonzero(is_open.any(axis=0))
    low = np.floor(highest_zero[is_open].min() / grid_mv)
    high = np.ceil(lowest_one[is_open].max() / grid_mv)
    levels = np.arange(low, high + 1) * grid_mv
    runs = {}
    widths = np.zeros(levels.size, dtype=int)
    for index in latencies:
        flags = (highest_zero[:, index][None, :] < levels[:, None]) & (levels[:, None] < lowest_one[:, index][None, :])
        runs[index] = _longest_runs(flags, CODES_PER_TURN)
        widths = np.maximum(widths, runs[index][1])
    if widths.max() == 0:
        return result
    tied = np.flatnonzero(widths == widths.max())
    best = int(tied[tied.size // 2])

    # every latency's opening at the best level, the widest first
    found = {int(index): (int(runs[index][0][best]), int(runs[index][1][best])) for index in latencies}
    openings = []
    for index, (start, length) in found.items():
        if length == 0:
            continue
        # A run from code 0 may be the second turn of latency L + 4 seen again as latency L.
        later = found.get((index + 4) % PERIOD, (0, 0))
        if start + CODES_PER_TURN < later[0] + later[1] and later[1] >= length:
            continue
        middle = start + (length - 1) / 2
        codes = sorted({int(np.floor(middle)), int(np.ceil(middle))})
        level = np.mean([(lowest_one[code, index] + highest_zero[code, index]) / 2 for code in codes])
        height = np.mean([lowest_one[code, index] - highest_zero[code, index] for code in codes])
        openings.append({"latency": int(index), "start": start % CODES_PER_TURN, "width_codes": length,
                         "phase_code": float(middle % CODES_PER_TURN), "level_mv": float(level),
                         "height_mv": float(height)})
    openings.sort(key=lambda opening: (-opening["width_codes"], opening["start"]))
    widest = openings[0]
    result.update(open=True, phase_code=widest["phase_code"], level_mv=widest["level_mv"],
                   height_mv=widest["height_mv"], width_codes=widest["width_codes"],
                   best_level_mv=float(levels[best]), openings=openings)
    return result


def phase_distance(first, second):
    """Distance between two data codes, circular over the turn."""
    difference = (first - second) % CODES_PER_TURN
    return float(min(difference, CODES_PER_TURN - difference))


def centre_error(centre, phase_code, level_mv, threshold_step_mv):
    """Trained phase and level against the exhaustive centre of the opening they lie in.

    The four openings of a turn are the same eye a UI apart, and the sequencer's window holds
    one of them, so the opening that holds the trained phase is the reference; a phase outside
    every opening is held against the nearest centre. Errors are in interpolator codes and in
    threshold steps."""
    if not centre["open"]:
        raise ValueError("the eye has no opening to compare with")

    def holds(opening):
        return (phase_code - opening["start"]) % CODES_PER_TURN < opening["width_codes"]

    inside = [opening for opening in centre["openings"] if holds(opening)]
    pool = inside or centre["openings"]
    opening = min(pool, key=lambda opening: phase_distance(phase_code, opening["phase_code"]))
    return {
        "phase_steps": phase_distance(phase_code, opening["phase_code"]),
        "threshold_steps": abs(level_mv - opening["level_mv"]) / threshold_step_mv,
        "phase_code": opening["phase_code"], "level_mv": opening["level_mv"],
        "inside": bool(inside),
    }


def threshold_step_mv(params):
    """The monitor DAC's mean step over its table."""
    table = np.asarray(params["thr_mv"], dtype=float)
    return float((table[-1] - table[0]) / (table.size - 1))


# MAP CENTRE RULE
# The sequencer's centre rule on a drawn map. The logic bench judges a tied map with it, to show
# what equal counts alone would have trained.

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


# TRAINING STREAMS

class Streams:
    """A pin's decisions as the logic receives them, over STREAM_CYCLES cycles of the 3.2 GHz clock.

    Every decision carries its own Gaussian noise and every sampling instant its own jitter, drawn
    from a generator seeded once for the pin. With cal set both preamp inputs sit at Vref, so the
    samplers see only the preamp's offset and the noise."""

    def __init__(self, pin, seed):
        self.pin = pin
        self.params = pin.params
        self.seed = seed
        self.random = np.random.default_rng(seed)
        self.cycles = np.arange(STREAM_CYCLES)

    def _seen(self, times, vref_code, cal):
        params = self.params
        if cal:
            seen = np.full(times.shape, -params["preamp_gain_vv"] * params["preamp_offset_mv"])
        else:
            jittered = times + self.random.normal(0.0, params["jitter_ps_rms"], times.shape)
            seen = self.pin.sampler_input(jittered, vref_code)
        return seen + self.random.normal(0.0, params["noise_mv_rms"], times.shape)

    def data(self, phase_code, vref_code, cal=False):
        """The four data samplers, one row a cycle."""
        times = np.array([self.pin.sample_times(phase_code, sampler, self.cycles) for sampler in range(4)]).T
        return (self._seen(times, vref_code, cal) > self.params["sa_offset_mv"]).astype(np.int8)

    def monitor(self, phase_code, monitor_code, vref_code, threshold_code, cal=False):
        """The monitor, on the cycles of data sampler 0."""
        times = self.pin.monitor_times(phase_code, monitor_code, self.cycles)
        trip = self.params["thr_mv"][threshold_code] + self.params["monitor_offset_mv"]
        return (self._seen(times, vref_code, cal) > trip).astype(np.int8)


# ZQ REPLICA

def zq_node_mv(params, pull_down_select, pull_up_code, pull_down_code, rzq_ohm=RZQ_OHM):
    """The replica node under search: RZQ's end below the pull-up legs, or with the pull-down
    selected, the node between the pull-up replica and the pull-down legs."""
    vdd_mv = 1e3 * params["vdd"]
    pull_up = params["r_pu_ohm"][pull_up_code]
    if not pull_down_select:
        return vdd_mv * rzq_ohm / (rzq_ohm + pull_up)
    pull_down = params["r_pd_ohm"][pull_down_code]
    return vdd_mv * pull_down / (pull_up + pull_down)


def zq_decision(params, pull_down_select, pull_up_code, pull_down_code, chop, offset_mv, rzq_ohm=RZQ_OHM):
    """Comparator q, 1 when inp is above inn; the offset is referred to inp, and chop swaps the
    node and VDDQ/2 between the inputs."""
    node = zq_node_mv(params, pull_down_select, pull_up_code, pull_down_code, rzq_ohm)
    half = 500 * params["vdd"]
    positive, negative = (half, node) if chop else (node, half)
    return int(positive + offset_mv > negative)
