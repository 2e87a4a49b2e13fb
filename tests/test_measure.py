import numpy as np
import pytest

from purcal import measure

Q_BUTTERWORTH = (1 / (2 * np.cos(np.pi / 8)), 1 / (2 * np.cos(3 * np.pi / 8)))


def log_grid(start, stop, per_decade):
    count = int(round(per_decade * np.log10(stop / start))) + 1
    return np.logspace(np.log10(start), np.log10(stop), count)


def biquad(freq, f0, q):
    s = 1j * freq / f0
    return 1.0 / (s**2 + s / q + 1.0)


def butterworth4(freq, fc):
    return biquad(freq, fc, Q_BUTTERWORTH[0]) * biquad(freq, fc, Q_BUTTERWORTH[1])


# cutoff

def test_cutoff_of_butterworth_at_2m2():
    freq = log_grid(1e3, 100e6, 50)
    fc = measure.cutoff_hz(freq, butterworth4(freq, 2.2e6))
    assert fc == pytest.approx(2.2e6, rel=1e-3)


def test_cutoff_accepts_magnitude_and_offset_gain():
    freq = log_grid(1e3, 100e6, 50)
    h = 0.5 * np.abs(butterworth4(freq, 280e3))
    assert measure.cutoff_hz(freq, h) == pytest.approx(280e3, rel=1e-3)


def test_cutoff_is_half_power_of_first_order():
    freq = log_grid(1e3, 100e6, 100)
    fc = 1.0 / (2 * np.pi * 35.53e3 * 16e-12)
    measured = measure.cutoff_hz(freq, 1.0 / (1.0 + 1j * freq / fc))
    # -3.000 dB instead of half power would read 0.24 % low
    assert measured == pytest.approx(fc, rel=3e-4)


def test_cutoff_after_peaking_is_relative_to_lowest_frequency():
    q = Q_BUTTERWORTH[1]
    freq = log_grid(1e3, 100e6, 200)
    b = 2 - 1 / q**2
    expected = 1e6 * np.sqrt((b + np.sqrt(b * b + 4)) / 2)
    assert measure.cutoff_hz(freq, biquad(freq, 1e6, q)) == pytest.approx(expected, rel=1e-3)


def test_cutoff_needs_a_fall():
    freq = log_grid(1e3, 1e6, 20)
    highpass = 1j * freq / 1e5 / (1 + 1j * freq / 1e5)
    with pytest.raises(ValueError, match="never falls"):
        measure.cutoff_hz(freq, highpass)
    with pytest.raises(ValueError, match="never falls"):
        measure.cutoff_hz(freq, butterworth4(freq, 10e6))


def test_programmed_cutoff_codes():
    assert measure.programmed_cutoff_hz(0) == pytest.approx(280e3)
    assert measure.programmed_cutoff_hz(44) == pytest.approx(2.2e6)
    assert measure.programmed_cutoff_hz(np.int64(63)) == pytest.approx(3.029090909e6)
    for bad in (-1, 64, 2.0, True, None, "44"):
        with pytest.raises(ValueError):
            measure.programmed_cutoff_hz(bad)


def test_cutoff_error_sign_and_size():
    assert measure.cutoff_error_pct(2.2e6 * 1.02, 44) == pytest.approx(2.0)
    assert measure.cutoff_error_pct(280e3 * 0.97, 0) == pytest.approx(-3.0)
    for bad in (0.0, -1e6, np.nan, None, "2.2e6"):
        with pytest.raises(ValueError):
            measure.cutoff_error_pct(bad, 44)


# attenuation

def test_attenuation_at_8m():
    freq = log_grid(1e3, 100e6, 50)
    expected = 10 * np.log10(1 + (8e6 / 2.2e6) ** 8)
    measured = measure.attenuation_db(freq, butterworth4(freq, 2.2e6), 8e6)
    assert measured == pytest.approx(expected, abs=0.01)
    assert measured > 44


def test_attenuation_refers_to_lowest_frequency():
    freq = log_grid(1e3, 100e6, 50)
    h = 2.0 * butterworth4(freq, 2.2e6)
    expected = 10 * np.log10(1 + (8e6 / 2.2e6) ** 8)
    assert measure.attenuation_db(freq, h, 8e6) == pytest.approx(expected, abs=0.01)


def test_attenuation_outside_sweep():
    freq = log_grid(1e3, 5e6, 50)
    with pytest.raises(ValueError, match="outside the sweep"):
        measure.attenuation_db(freq, butterworth4(freq, 2.2e6), 8e6)


# noise

def test_white_noise():
    freq = log_grid(1e3, 10e6, 20)
    density = np.full(freq.size, 10e-9)
    expected = 10e-9 * np.sqrt(2.2e6 - 20e3)
    measured = measure.integrated_noise_vrms(freq, density, 20e3, 2.2e6)
    assert measured == pytest.approx(expected, rel=1e-9)


def test_one_pole_noise():
    freq = log_grid(1e3, 10e6, 200)
    pole = 300e3
    density = 40e-9 / np.sqrt(1 + (freq / pole) ** 2)
    expected = 40e-9 * np.sqrt(pole * (np.arctan(2.2e6 / pole) - np.arctan(20e3 / pole)))
    measured = measure.integrated_noise_vrms(freq, density, 20e3, 2.2e6)
    assert measured == pytest.approx(expected, rel=1e-3)


def test_noise_band_ends_interpolated_log_log():
    freq = np.array([1e3, 1e4, 1e5, 1e6])
    density = 1e-6 / np.sqrt(freq)
    # the band lies between two sweep points, where the density is interpolated
    measured = measure.integrated_noise_vrms(freq, density, 2e4, 5e4)
    expected = np.sqrt(0.5 * (1e-12 / 2e4 + 1e-12 / 5e4) * 3e4)
    assert measured == pytest.approx(expected, rel=1e-9)


def test_noise_band_checks():
    freq = log_grid(1e3, 10e6, 20)
    density = np.full(freq.size, 10e-9)
    with pytest.raises(ValueError, match="outside the sweep"):
        measure.integrated_noise_vrms(freq, density, 500.0, 2.2e6)
    with pytest.raises(ValueError, match="outside the sweep"):
        measure.integrated_noise_vrms(freq, density, 20e3, 20e6)
    with pytest.raises(ValueError, match="not above"):
        measure.integrated_noise_vrms(freq, density, 2.2e6, 20e3)
    with pytest.raises(ValueError, match="negative|zero"):
        measure.integrated_noise_vrms(freq, -density, 20e3, 2.2e6)


# tones

STEP = 5e-9
# where ngspice's 5 ns grid fell in the im3 bench at tt, 2.5 ns off the window's start
GRID_PHASE = 2.5005514e-9


def sample_times(stop=20e-6, step=STEP, phase=GRID_PHASE):
    """Times as ngspice steps with TMAX at the step: a few short steps from zero, then the
    step, and a short last one to stop, printed to 11 digits as wrdata prints them."""
    start_up = [0.0, 0.05e-9, 0.15e-9, 0.35e-9, 0.75e-9, 1.55e-9]
    grid = np.arange(phase, stop - step / 2, step)
    time = np.concatenate((start_up, grid[grid > start_up[-1]], [stop]))
    return np.array([float(f"{value:.10e}") for value in time])


def transient(tones, time=None):
    time = sample_times() if time is None else time
    v = np.full(time.size, 0.4)
    for freq, amplitude, phase in tones:
        v += amplitude * np.sin(2 * np.pi * freq * time + phase)
    return time, v


def test_tone_amplitudes_on_the_sample_grid():
    time, v = transient([(700e3, 0.1, 0.3), (800e3, 0.07, 1.1), (600e3, 3e-4, 2.0)])
    amplitudes = measure.tone_amplitudes(time, v, 5e-6, 10e-6, [700e3, 800e3, 600e3, 900e3])
    assert amplitudes[:3] == pytest.approx([0.1, 0.07, 3e-4], rel=1e-7)
    assert amplitudes[3] < 1e-9


@pytest.mark.parametrize("level_dbc", [-80.0, -100.0, -120.0])
@pytest.mark.parametrize("phase", [0.0, GRID_PHASE])
def test_im3_of_known_products(level_dbc, phase):
    f1, f2, amplitude = 700e3, 800e3, 0.1
    product = amplitude * 10 ** (level_dbc / 20)
    time, v = transient([(f1, amplitude, 0.4), (f2, amplitude, 1.3),
                         (2 * f1 - f2, product, 2.1), (2 * f2 - f1, product, 0.7)],
                        sample_times(phase=phase))
    assert measure.im3_dbc(time, v, 4e-6, 10e-6, f1, f2) == pytest.approx(level_dbc, abs=1e-3)


@pytest.mark.parametrize("weaker_fundamental", ["f1", "f2"])
@pytest.mark.parametrize("larger_product", ["low", "high"])
def test_im3_takes_worst_of_both(weaker_fundamental, larger_product):
    f1, f2 = 700e3, 800e3
    a1, a2 = (0.05, 0.1) if weaker_fundamental == "f1" else (0.1, 0.05)
    low, high = (4e-4, 1e-4) if larger_product == "low" else (1e-4, 4e-4)
    time, v = transient(
        [(f1, a1, 0.2), (f2, a2, 0.9), (2 * f1 - f2, low, 1.7), (2 * f2 - f1, high, 2.5)]
    )
    measured = measure.im3_dbc(time, v, 5e-6, 10e-6, f1, f2)
    assert measured == pytest.approx(20 * np.log10(4e-4 / 0.05), abs=1e-6)


def test_im3_of_a_cubic_nonlinearity():
    f1, f2, amplitude, k3 = 700e3, 800e3, 0.1, 0.02
    time, _ = transient([])
    x = amplitude * (np.sin(2 * np.pi * f1 * time) + np.sin(2 * np.pi * f2 * time))
    v = x - k3 * x**3
    # each product is 3/4 k3 A^3, each fundamental A (1 - 9/4 k3 A^2)
    expected = 20 * np.log10(0.75 * k3 * amplitude**2 / (1 - 2.25 * k3 * amplitude**2))
    measured = measure.im3_dbc(time, v, 5e-6, 10e-6, f1, f2)
    assert measured == pytest.approx(expected, abs=1e-3)


def test_tone_window_may_start_on_a_sample():
    time, v = transient([(700e3, 0.1, 0.0)], sample_times(phase=0.0))
    assert measure.tone_amplitudes(time, v, 4e-6, 10e-6, [700e3]) == pytest.approx([0.1], rel=1e-9)


def test_tone_refuses_random_times():
    rng = np.random.default_rng(11)
    time = np.sort(np.concatenate(([0.0, 20e-6], rng.uniform(0.0, 20e-6, 4000))))
    time, v = transient([(700e3, 0.1, 0.0), (800e3, 0.1, 0.0)], time)
    with pytest.raises(ValueError, match="not uniform|a step or more after"):
        measure.tone_amplitudes(time, v, 5e-6, 10e-6, [700e3, 800e3])


def cut_step(time, at, fraction):
    """A step that the truncation error control shortened at the time at, and the grid
    shifted from there on, or with fraction 0.5 a point added halfway between two samples."""
    index = int(np.searchsorted(time, at))
    if fraction == 0.5:
        return np.insert(time, index, 0.5 * (time[index - 1] + time[index]))
    shifted = time.copy()
    shifted[index:-1] -= (1 - fraction) * STEP
    return shifted


@pytest.mark.parametrize("at", [4.3e-6, 9e-6, 13.9e-6])
@pytest.mark.parametrize("fraction", [0.5, 0.9, 0.9999])
def test_tone_refuses_a_cut_step_in_the_window(at, fraction):
    time, v = transient([(700e3, 0.1, 0.0)], cut_step(sample_times(), at, fraction))
    with pytest.raises(ValueError, match="not uniform"):
        measure.tone_amplitudes(time, v, 4e-6, 10e-6, [700e3])


def test_tone_takes_a_cut_step_before_the_window():
    time, v = transient([(700e3, 0.1, 0.0)], cut_step(sample_times(), 2e-6, 0.9))
    assert measure.tone_amplitudes(time, v, 4e-6, 10e-6, [700e3]) == pytest.approx([0.1], rel=1e-7)


def test_tone_window_must_be_coherent():
    time, v = transient([(700e3, 0.1, 0.0)])
    with pytest.raises(ValueError, match="integer number"):
        measure.tone_amplitudes(time, v, 5e-6, 10.5e-6, [700e3, 800e3])


def test_tone_window_inside_transient():
    time, v = transient([(700e3, 0.1, 0.0)])
    with pytest.raises(ValueError, match="outside the transient"):
        measure.tone_amplitudes(time, v, 15e-6, 10e-6, [700e3])


def test_tone_window_needs_a_sample_near_its_start():
    time = np.concatenate(([0.0], np.arange(5.5e-6, 20e-6, STEP)))
    time, v = transient([(700e3, 0.1, 0.0)], time)
    with pytest.raises(ValueError, match="a step or more after"):
        measure.tone_amplitudes(time, v, 5e-6, 10e-6, [700e3])


def test_tone_needs_enough_points():
    time = np.linspace(0, 20e-6, 40)
    v = np.sin(2 * np.pi * 700e3 * time)
    with pytest.raises(ValueError, match="four points"):
        measure.tone_amplitudes(time, v, 0.0, 10e-6, [700e3])


def test_im3_rejects_bad_tones():
    time, v = transient([(700e3, 0.1, 0.0)])
    with pytest.raises(ValueError):
        measure.im3_dbc(time, v, 5e-6, 10e-6, 700e3, 700e3)
    with pytest.raises(ValueError, match="zero frequency"):
        measure.im3_dbc(time, v, 5e-6, 10e-6, 300e3, 700e3)


# loop gain

def two_pole(freq, gain, pole1, pole2):
    return gain / ((1 + 1j * freq / pole1) * (1 + 1j * freq / pole2))


def two_pole_margin(gain, pole1, pole2):
    a, b, c = 1 / (pole1 * pole2) ** 2, 1 / pole1**2 + 1 / pole2**2, 1 - gain**2
    crossover = np.sqrt((-b + np.sqrt(b * b - 4 * a * c)) / (2 * a))
    margin = 180 - np.degrees(np.arctan(crossover / pole1) + np.arctan(crossover / pole2))
    return margin, crossover


@pytest.mark.parametrize("pole2", [50e6, 150e6])
def test_phase_margin_of_two_pole_loop(pole2):
    freq = log_grid(10.0, 10e9, 100)
    margin, crossover = measure.phase_margin_deg(freq, two_pole(freq, 1000, 100e3, pole2))
    expected_margin, expected_crossover = two_pole_margin(1000, 100e3, pole2)
    assert 30 < expected_margin < 80
    assert margin == pytest.approx(expected_margin, abs=0.2)
    assert crossover == pytest.approx(expected_crossover, rel=5e-3)


def test_phase_margin_can_be_negative():
    freq = log_grid(10.0, 10e9, 100)
    loop = two_pole(freq, 1000, 100e3, 50e6) / (1 + 1j * freq / 60e6) ** 2
    margin, _ = measure.phase_margin_deg(freq, loop)
    assert margin < -5


def test_phase_margin_refuses_flipped_sign():
    freq = log_grid(10.0, 10e9, 100)
    with pytest.raises(ValueError, match="negative-feedback"):
        measure.phase_margin_deg(freq, -two_pole(freq, 1000, 100e3, 150e6))


def test_phase_margin_needs_a_crossing():
    freq = log_grid(10.0, 1e6, 100)
    with pytest.raises(ValueError, match="never falls"):
        measure.phase_margin_deg(freq, two_pole(freq, 1000, 100e3, 150e6))
    freq = log_grid(10.0, 10e9, 100)
    with pytest.raises(ValueError, match="starts at or below"):
        measure.phase_margin_deg(freq, two_pole(freq, 0.5, 100e3, 150e6))


def injection_ratios(gain, source_impedance, load_impedance):
    """Tv and Ti of a loop broken between a driver (gain, source impedance) and a load.

    The driver is a voltage -gain * v_x behind source_impedance, and the circuits
    with each injection are solved node by node.
    """
    tv, ti = [], []
    for a, zs, zl in np.broadcast(gain, source_impedance, load_impedance):
        # series voltage source: v_x - v_y = 1, driver current into the load
        matrix = np.array([[1, -1], [-a / zs - 1 / zl, -1 / zs]], dtype=complex)
        v_x, v_y = np.linalg.solve(matrix, [1, 0])
        tv.append(-v_y / v_x)
        # shunt current source of 1 A into the joined node
        v_node = 1 / (1 / zl + (1 + a) / zs)
        i_y = (-a * v_node - v_node) / zs
        i_x = v_node / zl
        ti.append(-i_y / i_x)
    return np.array(tv), np.array(ti)


def test_middlebrook_resistive_divider():
    tv, ti = injection_ratios(np.array([100.0]), 1e3, 3e3)
    assert measure.middlebrook(tv, ti)[0] == pytest.approx(75.0)
    assert tv[0] == pytest.approx(100 + 1 / 3)
    assert ti[0] == pytest.approx(303.0)


def test_middlebrook_frequency_dependent_loop():
    freq = log_grid(1e3, 1e9, 20)
    s = 2j * np.pi * freq
    gain = 1000 / (1 + s / (2 * np.pi * 100e3))
    source = 2e3 * np.ones(freq.size)
    load = 10e3 + 1 / (s * 1e-12)
    tv, ti = injection_ratios(gain, source, load)
    expected = gain * load / (source + load)
    loop = measure.middlebrook(tv, ti)
    assert np.allclose(loop, expected, rtol=1e-9)
    assert not np.allclose(tv, expected, rtol=1e-2)
    assert not np.allclose(measure.middlebrook(tv, -ti), expected, rtol=1e-2)
    assert not np.allclose(measure.middlebrook(1 / tv, ti), expected, rtol=1e-2)


def test_middlebrook_shapes():
    with pytest.raises(ValueError, match="shape"):
        measure.middlebrook(np.ones(3), np.ones(4))
    with pytest.raises(ValueError, match="undefined"):
        measure.middlebrook(np.array([-1.0]), np.array([-1.0]))


# missing and garbled input

FREQ = log_grid(1e3, 100e6, 50)
RESPONSE = butterworth4(FREQ, 2.2e6)
TIME, WAVE = transient([(700e3, 0.1, 0.0), (800e3, 0.1, 0.0)])

CALLS = {
    "cutoff": lambda f, y: measure.cutoff_hz(f, y),
    "attenuation": lambda f, y: measure.attenuation_db(f, y, 8e6),
    "noise": lambda f, y: measure.integrated_noise_vrms(f, y, 20e3, 2.2e6),
    "phase_margin": lambda f, y: measure.phase_margin_deg(f, y),
    "tones": lambda f, y: measure.tone_amplitudes(f, y, 5e-6, 10e-6, [700e3]),
    "im3": lambda f, y: measure.im3_dbc(f, y, 5e-6, 10e-6, 700e3, 800e3),
}
SIGNALS = {
    "cutoff": (FREQ, RESPONSE),
    "attenuation": (FREQ, RESPONSE),
    "noise": (FREQ, np.abs(RESPONSE) * 1e-8),
    "phase_margin": (FREQ, two_pole(FREQ, 1000, 100e3, 150e6)),
    "tones": (TIME, WAVE),
    "im3": (TIME, WAVE),
}


def garble(kind, x, y):
    if kind == "missing_x":
        return None, y
    if kind == "missing_y":
        return x, None
    if kind == "empty":
        return np.array([]), np.array([])
    if kind == "nan":
        y = y.copy()
        y[len(y) // 3] = np.nan
        return x, y
    if kind == "text":
        return [str(value) for value in x], y
    if kind == "short":
        return x, y[:-1]
    if kind == "reversed":
        return x[::-1], y[::-1]
    if kind == "repeated":
        x = x.copy()
        x[5] = x[4]
        return x, y
    raise AssertionError(kind)


@pytest.mark.parametrize("name", sorted(CALLS))
@pytest.mark.parametrize(
    "kind", ["missing_x", "missing_y", "empty", "nan", "text", "short", "reversed", "repeated"]
)
def test_bad_input_raises(name, kind):
    x, y = SIGNALS[name]
    CALLS[name](x, y)
    x, y = garble(kind, x, y)
    with pytest.raises(ValueError):
        CALLS[name](x, y)


def test_middlebrook_bad_input():
    cases = [
        (None, np.ones(2)),
        (np.array([]), np.array([])),
        (np.array([np.nan]), np.ones(1)),
        (["1"], ["2"]),
    ]
    for tv, ti in cases:
        with pytest.raises(ValueError):
            measure.middlebrook(tv, ti)
