"""Filter measurements on simulation vectors, which raise ValueError on bad input."""

import numbers

import numpy as np

HALF_POWER_DB = -10.0 * np.log10(2.0)
BASE_CUTOFF_HZ = 280e3
FSEL_MAX = 63
LOW_FREQUENCY_PHASE_LIMIT_DEG = 120.0
# Largest offset of a window sample from its uniform grid, in steps. ngspice's wrdata prints
# times to 11 digits, which is 1e-15 s at 10 us, or 2e-7 of a 5 ns step.
UNIFORM_TOLERANCE = 1e-5


# input checks

def _vector(name, values, allow_complex=False, minimum_length=2):
    if values is None:
        raise ValueError(f"{name} is missing")
    array = np.asarray(values)
    if array.dtype == bool or not np.issubdtype(array.dtype, np.number):
        raise ValueError(f"{name} is not numeric (dtype {array.dtype})")
    if np.iscomplexobj(array) and not allow_complex:
        raise ValueError(f"{name} must be real")
    if array.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional, has shape {array.shape}")
    if array.size < minimum_length:
        raise ValueError(f"{name} has {array.size} points, needs at least {minimum_length}")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} contains NaN or infinite values")
    return array


def _scalar(name, value):
    if value is None:
        raise ValueError(f"{name} is missing")
    if isinstance(value, (bool, np.bool_)) or not isinstance(value, numbers.Real):
        raise ValueError(f"{name} must be a real number, got {value!r}")
    value = float(value)
    if not np.isfinite(value):
        raise ValueError(f"{name} is not finite")
    return value


def _increasing(name, values, positive=True):
    array = _vector(name, values)
    if positive and array[0] <= 0:
        raise ValueError(f"{name} must be positive")
    if np.any(np.diff(array) <= 0):
        raise ValueError(f"{name} is not strictly increasing")
    return array


def _paired(freq_name, freq, name, values, allow_complex=False, positive=True):
    freq = _increasing(freq_name, freq)
    values = _vector(name, values, allow_complex=allow_complex)
    if values.size != freq.size:
        raise ValueError(f"{name} has {values.size} points, {freq_name} has {freq.size}")
    if positive and np.any(np.abs(values) <= 0):
        raise ValueError(f"{name} has points at or below zero, which have no logarithm")
    return freq, values


def _inside(name, value, low, high):
    value = _scalar(name, value)
    if not low <= value <= high:
        raise ValueError(f"{name} = {value:g} is outside the sweep {low:g} to {high:g}")
    return value


def _gain_db(h):
    return 20.0 * np.log10(np.abs(h))


def _interpolate_log(freq, values, at):
    return float(np.interp(np.log(at), np.log(freq), values))


def _first_fall(freq, level, threshold):
    """Frequency where level first falls below threshold, in log frequency."""
    below = np.nonzero(level < threshold)[0]
    if below.size == 0:
        return None
    index = below[0]
    if index == 0:
        raise ValueError("the response starts below the threshold")
    fraction = (level[index - 1] - threshold) / (level[index - 1] - level[index])
    log_freq = np.log(freq[index - 1]) + fraction * np.log(freq[index] / freq[index - 1])
    return float(np.exp(log_freq)), index, fraction


# cutoff and stop band

def cutoff_hz(freq, h):
    """Half-power (-3.01 dB) frequency of a low-pass response.

    The level is taken relative to the gain at the lowest frequency of the sweep,
    and the first downward crossing is interpolated in dB against log frequency.
    """
    freq, h = _paired("freq", freq, "h", h, allow_complex=True)
    gain = _gain_db(h)
    crossing = _first_fall(freq, gain - gain[0], HALF_POWER_DB)
    if crossing is None:
        raise ValueError("the response never falls 3 dB inside the sweep")
    return crossing[0]


def programmed_cutoff_hz(fsel):
    if isinstance(fsel, (bool, np.bool_)) or not isinstance(fsel, numbers.Integral):
        raise ValueError(f"fsel must be an integer code, got {fsel!r}")
    if not 0 <= fsel <= FSEL_MAX:
        raise ValueError(f"fsel = {fsel} is outside 0 to {FSEL_MAX}")
    return BASE_CUTOFF_HZ * (1.0 + 12.0 * int(fsel) / 77.0)


def cutoff_error_pct(measured, fsel):
    measured = _scalar("measured", measured)
    if measured <= 0:
        raise ValueError(f"measured cutoff {measured:g} Hz is not positive")
    return 100.0 * (measured / programmed_cutoff_hz(fsel) - 1.0)


def attenuation_db(freq, h, f_stop):
    """Gain at the lowest frequency over the gain at f_stop, in dB."""
    freq, h = _paired("freq", freq, "h", h, allow_complex=True)
    f_stop = _inside("f_stop", f_stop, freq[0], freq[-1])
    gain = _gain_db(h)
    return float(gain[0] - _interpolate_log(freq, gain, f_stop))


# noise

def integrated_noise_vrms(freq, density, f_low, f_high):
    """RMS voltage of a noise density (V/sqrt(Hz)) between f_low and f_high.

    The band ends are interpolated log-log, and density squared is integrated by
    the trapezoid rule on the sweep points between them.
    """
    freq, density = _paired("freq", freq, "density", density)
    if np.any(density < 0):
        raise ValueError("density has negative points")
    f_low = _inside("f_low", f_low, freq[0], freq[-1])
    f_high = _inside("f_high", f_high, freq[0], freq[-1])
    if f_high <= f_low:
        raise ValueError(f"f_high = {f_high:g} is not above f_low = {f_low:g}")

    log_density = np.log(density)
    inner = (freq > f_low) & (freq < f_high)
    band = np.concatenate(([f_low], freq[inner], [f_high]))
    ends = np.exp([_interpolate_log(freq, log_density, f) for f in (f_low, f_high)])
    level = np.concatenate(([ends[0]], density[inner], [ends[1]]))
    power = level**2
    return float(np.sqrt(np.sum(0.5 * (power[1:] + power[:-1]) * np.diff(band))))


# tones and intermodulation

def tone_amplitudes(time, v, start, length, freqs):
    """Peak amplitudes of tones over a window of uniform samples.

    The window is the run of samples from the first one at or after start that spans length
    in whole steps. Those samples must lie on one uniform grid, as ngspice gives them where
    every step is its TMAX, and are used as they are. Each tone is one DFT bin at its exact
    frequency. Every tone must complete an integer number of cycles in the window, so the
    bins do not leak into each other.
    """
    time = _increasing("time", time, positive=False)
    v = _vector("v", v)
    if v.size != time.size:
        raise ValueError(f"v has {v.size} points, time has {time.size}")
    start = _scalar("start", start)
    length = _scalar("length", length)
    if length <= 0:
        raise ValueError(f"window length {length:g} s is not positive")
    stop = start + length
    tolerance = 1e-9 * length
    if start < time[0] - tolerance or stop > time[-1] + tolerance:
        raise ValueError(
            f"window {start:g} s to {stop:g} s is outside the transient "
            f"{time[0]:g} s to {time[-1]:g} s"
        )

    freqs = _vector("freqs", np.atleast_1d(freqs) if freqs is not None else None,
                    minimum_length=1)
    if np.any(freqs <= 0):
        raise ValueError("tone frequencies must be positive")
    cycles = freqs * length
    whole = np.round(cycles)
    if np.any(np.abs(cycles - whole) > 1e-6 * np.maximum(cycles, 1.0)) or np.any(whole < 1):
        raise ValueError(
            f"window of {length:g} s holds {cycles} cycles, not an integer number of each tone"
        )

    # first sample and step
    first = int(np.searchsorted(time, start - tolerance))
    if first + 1 >= time.size:
        raise ValueError(f"the transient has no step at or after {start:g} s")
    step = time[first + 1] - time[first]
    if step > 0.25 / freqs.max():
        raise ValueError("the transient has fewer than four points a cycle of the highest tone")
    if time[first] - start >= step:
        raise ValueError(
            f"the first sample of the window, at {time[first]:g} s, is a step or more "
            f"after its start {start:g} s"
        )
    count = int(round(length / step))
    if first + count > time.size:
        raise ValueError(
            f"the window's {count} samples from {time[first]:g} s run past the transient's "
            f"end {time[-1]:g} s"
        )

    # Samples off the grid are refused rather than resampled. A linear resampling of the im3
    # bench's transient left a floor near -95 dBc, close to the filter's own products.
    step = length / count
    samples = time[first:first + count]
    offset = np.abs(samples - (samples[0] + step * np.arange(count)))
    worst = int(np.argmax(offset))
    if offset[worst] > UNIFORM_TOLERANCE * step:
        raise ValueError(
            f"the samples in the window are not uniform: the one at {samples[worst]:g} s is "
            f"{offset[worst]:.3g} s off the {step:g} s grid from {samples[0]:g} s"
        )

    phases = np.exp(-2j * np.pi * np.outer(freqs, step * np.arange(count)))
    return np.abs(phases @ v[first:first + count]) * 2.0 / count


def im3_dbc(time, v, start, length, f1, f2):
    """Third-order intermodulation in dBc, the worst product over the weaker tone.

    The larger of the products at 2 f1 - f2 and 2 f2 - f1 is referred to the
    smaller of the two fundamentals.
    """
    f1 = _scalar("f1", f1)
    f2 = _scalar("f2", f2)
    if f1 <= 0 or f2 <= 0 or f1 == f2:
        raise ValueError(f"tones {f1:g} Hz and {f2:g} Hz must be positive and distinct")
    low_product = 2 * f1 - f2
    high_product = 2 * f2 - f1
    if min(low_product, high_product) <= 0:
        raise ValueError("a third-order product falls at or below zero frequency")
    amplitudes = tone_amplitudes(
        time, v, start, length, [f1, f2, low_product, high_product]
    )
    fundamental = amplitudes[:2].min()
    product = amplitudes[2:].max()
    if fundamental <= 0 or product <= 0:
        raise ValueError("a fundamental or both products measure exactly zero")
    return float(20.0 * np.log10(product / fundamental))


# loop gain

def phase_margin_deg(freq, loop_gain):
    """Phase margin and crossover frequency of a return ratio T.

    T follows the return-ratio convention, large and near 0 degrees at low
    frequency for negative feedback. The crossover is the first frequency where
    |T| falls through 1 (log interpolation), and the margin is 180 degrees plus
    the unwrapped phase of T there. Returns (margin_deg, crossover_hz).
    """
    freq, loop_gain = _paired("freq", freq, "loop_gain", loop_gain, allow_complex=True)
    gain = _gain_db(loop_gain)
    if gain[0] <= 0:
        raise ValueError("|T| starts at or below 1")

    # A low-frequency phase near +-180 degrees means the return ratio has the wrong
    # sign, and the margin read from it would look plausible, so we refuse it.
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))
    if abs(phase[0]) > LOW_FREQUENCY_PHASE_LIMIT_DEG:
        raise ValueError(
            f"T has {phase[0]:.1f} degrees at the lowest frequency, "
            "not a negative-feedback return ratio"
        )

    crossing = _first_fall(freq, gain, 0.0)
    if crossing is None:
        raise ValueError("|T| never falls through 1 inside the sweep")
    crossover, index, fraction = crossing
    phase_at = phase[index - 1] + fraction * (phase[index] - phase[index - 1])
    return float(180.0 + phase_at), crossover


def middlebrook(tv, ti):
    """Loop gain from Middlebrook's voltage and current injection ratios.

    A series voltage source at the break gives Tv = -v_y / v_x, where v_y is the
    node on the driving side (the loop's return) and v_x the node on the load
    side. A shunt current source at the same point gives Ti = -i_y / i_x, where
    i_y flows from the driving side into the node and i_x from the node into the
    load side. Then T = (Tv Ti - 1) / (Tv + Ti + 2), the return ratio with the
    loading of both sides included.
    """
    tv = _vector("tv", tv, allow_complex=True, minimum_length=1)
    ti = _vector("ti", ti, allow_complex=True, minimum_length=1)
    if tv.shape != ti.shape:
        raise ValueError(f"tv has shape {tv.shape}, ti has shape {ti.shape}")
    denominator = tv + ti + 2.0
    if np.any(denominator == 0):
        raise ValueError("Tv + Ti + 2 is zero, so T is undefined")
    return (tv * ti - 1.0) / denominator
