# ----------------------------------------------------------------------------
# test_spectrum.py
# Harmonic projection and window helpers
# ----------------------------------------------------------------------------

import math
import sys
from pathlib import Path

import numpy as np
import pytest

# Put the project root on the path so a bare pytest finds the package
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from tripler import spectrum

FIN      = 9e9
LOAD_OHM = 100.0
AMPLITUDE = {1: 0.05, 2: 0.02, 3: 0.3162, 4: 0.01, 5: 0.004}
PHASE     = {1: 0.3, 2: -1.2, 3: 2.5, 4: -2.9, 5: 1.0}


# ---------------------------------------------------------------- waveforms

def random_grid(stop, largest=0.5e-12, seed=7):
    """Time from 0 past stop in random steps up to largest."""
    rng = np.random.default_rng(seed)
    count = int(2.5 * stop / largest) + 100
    time = np.concatenate(([0.0], np.cumsum(rng.uniform(0.01 * largest, largest, count))))
    return time[: np.searchsorted(time, stop) + 1]


def tones(time, amplitude, phase, offset=0.0):
    omega = 2 * np.pi * FIN
    return offset + sum(amplitude[k] * np.cos(k * omega * time + phase[k]) for k in amplitude)


def db(value):
    return 10 * math.log10(value)


# ---------------------------------------------------------------- projection

@pytest.mark.parametrize("start", [5e-9, 7e-9])
def test_harmonics_read_back_on_random_grid(start):
    time = random_grid(9.2e-9)
    assert np.max(np.diff(time)) <= 0.5e-12
    value = tones(time, AMPLITUDE, PHASE, offset=0.08)

    phasors = spectrum.harmonics(time, value, FIN, start)

    for order, amplitude in AMPLITUDE.items():
        want = amplitude**2 / (2 * LOAD_OHM)
        got = spectrum.load_power(phasors[order], LOAD_OHM)
        assert abs(db(got) - db(want)) < 0.1, order
        error = np.angle(phasors[order] * np.exp(-1j * PHASE[order]))
        assert abs(error) < math.radians(1), order


def test_triangle_is_exact():
    # A triangle is piecewise linear, so with its corners on samples the
    # projection must match the series 8 A / (pi k)^2 to rounding.
    amplitude = 0.4
    corners = np.arange(0, 2 * 9.2e-9 * FIN + 1) / (2 * FIN)
    rng = np.random.default_rng(3)
    extra = rng.uniform(0, corners[-1], 5000)
    time = np.unique(np.concatenate((corners, extra)))
    position = (time * FIN) % 1.0
    value = amplitude * (1 - 4 * np.minimum(position, 1 - position))

    phasors = spectrum.harmonics(time, value, FIN, 5e-9)

    for order in (1, 3, 5):
        want = 8 * amplitude / (math.pi * order) ** 2
        assert phasors[order] == pytest.approx(want, rel=1e-9, abs=1e-12)
    for order in (2, 4):
        assert abs(phasors[order]) < 1e-12


def test_segment_weights_continuous_at_series_switch():
    below = spectrum.SERIES_BELOW * (1 - 1e-9)
    above = spectrum.SERIES_BELOW * (1 + 1e-9)

    for series, closed in zip(spectrum._end_weights(below), spectrum._end_weights(above)):
        assert series == pytest.approx(closed, rel=1e-10)


def test_window_start_between_samples():
    # Window ends between coarse samples must be interpolated, not snapped
    time = np.linspace(0, 10e-9, 20001)
    value = tones(time, {3: 0.2}, {3: 0.0})

    shifted = spectrum.harmonics(time, value, FIN, 5e-9 + 0.17e-12)

    assert abs(shifted[3]) == pytest.approx(0.2, rel=1e-3)


def test_third_harmonic_power():
    assert spectrum.load_power(0.3162, LOAD_OHM) == pytest.approx(0.5e-3, rel=1e-3)
    assert spectrum.load_power(0.3162j, LOAD_OHM) == pytest.approx(0.5e-3, rel=1e-3)


# ---------------------------------------------------------------- windows

def test_average_is_time_weighted():
    # Dense sampling where the signal is high would bias a plain mean
    omega = 2 * np.pi * FIN
    time = [0.0]
    while time[-1] < 4e-9:
        time.append(time[-1] + (0.05e-12 if math.cos(omega * time[-1]) > 0 else 0.5e-12))
    time = np.array(time)
    value = 1 + 0.5 * np.cos(omega * time)

    mean = spectrum.average(time, value, 1e-9, 1e-9 + 18 / FIN)

    assert mean == pytest.approx(1.0, abs=1e-4)
    inside = (time > 1e-9) & (time < 1e-9 + 18 / FIN)
    assert np.mean(value[inside]) > 1.1


def test_peak_ignores_samples_outside():
    time = np.array([0.0, 1e-9, 2e-9, 3e-9, 4e-9, 5e-9])
    value = np.array([9.0, 1.0, 2.0, 1.5, 1.0, 8.0])

    assert spectrum.peak(time, value, 1e-9, 4e-9) == 2.0
    assert spectrum.peak(time, value, 2.5e-9, 4.5e-9) == pytest.approx(4.5)


@pytest.mark.parametrize("start, stop", [(-1e-9, 2e-9), (1e-9, 4.1e-9)])
def test_window_not_covered(start, stop):
    time = np.linspace(0, 4e-9, 11)
    with pytest.raises(ValueError, match="not covered"):
        spectrum.average(time, np.ones_like(time), start, stop)
