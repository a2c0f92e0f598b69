# ----------------------------------------------------------------------------
# spectrum.py
# Harmonic content of a sampled waveform over whole periods
# ----------------------------------------------------------------------------

import numpy as np

PERIODS = 18
ORDERS  = (1, 2, 3, 4, 5)

# Phase spans below this use the series, because the closed forms cancel
SERIES_BELOW = 1e-2

# Coverage may fall short of the window end by this fraction of the end
# time, which absorbs rounding in start + periods / freq.
COVER_SLACK = 1e-12


# ---------------------------------------------------------------- windows

def clip(time, value, start, stop):
    """Samples inside [start, stop], with both ends interpolated."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)

    slack = COVER_SLACK * max(abs(start), abs(stop))
    if start < time[0] - slack or stop > time[-1] + slack:
        raise ValueError(
            f"window {start * 1e9:.4f} to {stop * 1e9:.4f} ns is not covered "
            f"by the data ({time[0] * 1e9:.4f} to {time[-1] * 1e9:.4f} ns)")

    inside = (time > start) & (time < stop)
    ends = np.interp([start, stop], time, value)
    return (np.concatenate(([start], time[inside], [stop])),
            np.concatenate(([ends[0]], value[inside], [ends[1]])))


def average(time, value, start, stop):
    """Time-weighted mean over [start, stop]."""
    t, v = clip(time, value, start, stop)
    return np.trapezoid(v, t) / (stop - start)


def peak(time, value, start, stop):
    """Largest value over [start, stop]."""
    return float(np.max(clip(time, value, start, stop)[1]))


# ---------------------------------------------------------------- projection

def _end_weights(theta):
    """Weights of the start and end sample of a linear segment.

    The segment integral of v(t) exp(-j theta u), u running 0 to 1, is
    v0 * early + v1 * late for a signal linear between v0 and v1.
    """
    c = -1j * np.asarray(theta, dtype=float)
    small = np.abs(c) < SERIES_BELOW
    safe = np.where(small, 1.0, c)

    rise = np.exp(safe)
    whole = (rise - 1) / safe
    late = (rise * (safe - 1) + 1) / safe**2

    whole = np.where(small, 1 + c / 2 + c**2 / 6 + c**3 / 24 + c**4 / 120, whole)
    late = np.where(small, 1 / 2 + c / 3 + c**2 / 8 + c**3 / 30 + c**4 / 144, late)
    return whole - late, late


def harmonics(time, value, freq, start, orders=ORDERS, periods=PERIODS):
    """Peak phasor of each harmonic over a window of whole periods.

    The samples are joined by straight lines and the projection onto
    exp(-j 2 pi k freq t) is integrated exactly, so the result carries no
    error for a piecewise-linear signal. A tone V cos(2 pi k freq t + phi)
    returns V exp(j phi).
    """
    stop = start + periods / freq
    t, v = clip(time, value, start, stop)
    step = np.diff(t)
    span = stop - start

    phasors = {}
    for order in orders:
        omega = 2 * np.pi * order * freq
        early, late = _end_weights(omega * step)
        turn = np.exp(-1j * omega * (t[:-1] - start)) * np.exp(-1j * omega * start)
        integral = np.sum(step * turn * (early * v[:-1] + late * v[1:]))
        phasors[order] = complex(2 * integral / span)
    return phasors


def load_power(phasor, load):
    """Average power of a peak phasor into a resistive load."""
    return abs(phasor) ** 2 / (2 * load)
