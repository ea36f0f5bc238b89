"""Figures of the HARKO benches: carrier power, efficiency, envelope edges, energy and supply power."""

import math
import sys

import numpy as np

CARRIER_HZ = 922e6
SAMPLES_PER_PERIOD = 64
HARMONICS = 5   # fitted with the fundamental, so that the stage's harmonics do not leak into it


class MeasureError(Exception):
    pass


def _window(t, t0, t1):
    if not t1 > t0:
        raise MeasureError(f"empty window {t0:g} to {t1:g}")
    if t0 < t[0] - 1e-15 or t1 > t[-1] + 1e-15:
        raise MeasureError(f"window {t0:g} to {t1:g} lies outside the run ({t[0]:g} to {t[-1]:g})")


def integrate(t, y, t0, t1):
    """Integral of y over [t0, t1] by trapezoids, with the ends interpolated."""
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    _window(t, t0, t1)
    inside = (t > t0) & (t < t1)
    times = np.concatenate(([t0], t[inside], [t1]))
    values = np.concatenate(([np.interp(t0, t, y)], y[inside], [np.interp(t1, t, y)]))
    return float(np.trapezoid(values, times))


def mean_power(t, v, i, t0, t1):
    """Time average of v times i over [t0, t1], with the sign as given."""
    p = np.asarray(v, dtype=float) * np.asarray(i, dtype=float)
    return integrate(t, p, t0, t1) / (t1 - t0)


def energy(t, p, t0, t1):
    return integrate(t, p, t0, t1)


def _uniform(t, v, t0, periods, freq):
    count = periods * SAMPLES_PER_PERIOD
    grid = t0 + np.arange(count) * (1.0 / freq / SAMPLES_PER_PERIOD)
    return grid, np.interp(grid, t, v)


def carrier_amplitude(t, v, t0, t1, freq=CARRIER_HZ, harmonics=HARMONICS):
    """Amplitude of the fundamental at freq over the whole periods that fit in [t0, t1].

    The offset, the fundamental and its harmonics are fitted by least squares at the simulator's own
    sample times, each weighted by the time it stands for. Interpolating onto a uniform grid instead
    reads a sine sampled every 100 ps about 0.24 dB low.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    _window(t, t0, t1)
    periods = int(math.floor((t1 - t0) * freq + 1e-9))
    if periods < 1:
        raise MeasureError("window shorter than one carrier period")
    stop = t0 + periods / freq
    inside = (t > t0) & (t < stop)
    times = np.concatenate(([t0], t[inside], [stop]))
    values = np.concatenate(([np.interp(t0, t, v)], v[inside], [np.interp(stop, t, v)]))
    unknowns = 1 + 2 * harmonics
    if len(times) < 2 * unknowns:
        raise MeasureError(f"{len(times)} samples in the window, too few to fit {harmonics} harmonics")
    steps = np.diff(times)
    weights = np.sqrt(np.concatenate(([steps[0]], steps[:-1] + steps[1:], [steps[-1]])) / 2.0)
    phase = 2.0 * math.pi * freq * (times - t0)
    columns = [np.ones_like(times)]
    for order in range(1, harmonics + 1):
        columns += [np.cos(order * phase), np.sin(order * phase)]
    basis = np.stack(columns, axis=1)
    solution, *_ = np.linalg.lstsq(basis * weights[:, None], values * weights, rcond=None)
    return float(math.hypot(solution[1], solution[2]))


def mean_carrier_power(t, v, t0, t1, r=50.0, freq=CARRIER_HZ, harmonics=3):
    """Mean power into r over the whole carrier periods in [t0, t1], one fit a period.

    Each period's fundamental is fitted at the simulator's own samples, so an envelope that moves
    within the window (a pulse's rise or overshoot) is weighted as power, not as amplitude.
    """
    _window(np.asarray(t, dtype=float), t0, t1)
    periods = int(math.floor((t1 - t0) * freq + 1e-9))
    if periods < 1:
        raise MeasureError("window shorter than one carrier period")
    powers = []
    for index in range(periods):
        start = t0 + index / freq
        amplitude = carrier_amplitude(t, v, start, start + 1.0 / freq, freq, harmonics)
        powers.append(amplitude * amplitude / (2.0 * r))
    return float(np.mean(powers))


def dbm_of_power(power):
    if not power > 0:
        raise MeasureError(f"no carrier (power {power!r} W)")
    return 10.0 * math.log10(power / 1e-3)


def dbm(amplitude, r=50.0):
    if not amplitude > 0:
        raise MeasureError(f"no carrier (amplitude {amplitude!r})")
    return 10.0 * math.log10(amplitude * amplitude / (2.0 * r) / 1e-3)


def efficiency_pct(p_out, p_supply):
    if not p_supply > 0:
        raise MeasureError(f"supply power {p_supply!r} W is not positive")
    return 100.0 * p_out / p_supply


def envelope(t, v, freq=CARRIER_HZ):
    """Fundamental amplitude in each whole carrier period from the first sample on."""
    t = np.asarray(t, dtype=float)
    periods = int(math.floor((t[-1] - t[0]) * freq + 1e-9))
    if periods < 1:
        raise MeasureError("run shorter than one carrier period")
    grid, samples = _uniform(t, np.asarray(v, dtype=float), t[0], periods, freq)
    rows = samples.reshape(periods, SAMPLES_PER_PERIOD)
    phasor = np.exp(-2j * math.pi * np.arange(SAMPLES_PER_PERIOD) / SAMPLES_PER_PERIOD)
    amplitudes = 2.0 * np.abs(rows @ phasor) / SAMPLES_PER_PERIOD
    centres = t[0] + (np.arange(periods) + 0.5) / freq
    return centres, amplitudes


def _crossing(centres, values, level, start):
    for index in range(max(start, 1), len(values)):
        if values[index - 1] < level <= values[index]:
            share = (level - values[index - 1]) / (values[index] - values[index - 1])
            return centres[index - 1] + share * (centres[index] - centres[index - 1]), index
    raise MeasureError(f"the envelope never rises through {level:g}")


def rise_time(centres, amplitudes, t0, t1):
    """10-90 % rise of the envelope within [t0, t1], taken against its peak there."""
    centres = np.asarray(centres, dtype=float)
    amplitudes = np.asarray(amplitudes, dtype=float)
    inside = (centres >= t0) & (centres <= t1)
    if inside.sum() < 3:
        raise MeasureError("too few envelope points in the window")
    times = centres[inside]
    values = amplitudes[inside]
    peak = values.max()
    low, start = _crossing(times, values, 0.1 * peak, 0)
    high, _ = _crossing(times, values, 0.9 * peak, start)
    return high - low


def settle_time(centres, amplitudes, t_edge, final, tol_db=1.0, until=None):
    """Time from t_edge until the envelope stays within tol_db of final, up to until.

    Each envelope point stands for a whole carrier period, and the time returned is the end of
    the first period of the run that stays inside, so the figure is never early by up to a period.
    """
    if not final > 0:
        raise MeasureError("no settled amplitude to settle to")
    centres = np.asarray(centres, dtype=float)
    amplitudes = np.asarray(amplitudes, dtype=float)
    stop = centres[-1] if until is None else until
    inside = (centres >= t_edge) & (centres <= stop)
    if not inside.any():
        raise MeasureError("no envelope point after the edge")
    times = centres[inside]
    with np.errstate(divide="ignore"):
        error_db = np.abs(20.0 * np.log10(np.maximum(amplitudes[inside], 1e-30) / final))
    outside = np.nonzero(error_db > tol_db)[0]
    if len(outside) and outside[-1] == len(times) - 1:
        raise MeasureError(f"the envelope is not within {tol_db} dB of {final:g} at the end")
    first = 0 if not len(outside) else outside[-1] + 1
    half_period = (times[1] - times[0]) / 2.0 if len(times) > 1 else 0.0
    return times[first] + half_period - t_edge


def worst(values, bound):
    """The worst of several corner or case values against a 'max' or a 'min' bound."""
    values = [float(value) for value in values]
    if not values:
        raise MeasureError("no values to pick the worst from")
    if any(not math.isfinite(value) for value in values):
        raise MeasureError(f"non-finite value among {values}")
    if bound == "max":
        return max(values)
    if bound == "min":
        return min(values)
    raise MeasureError(f"bound must be 'max' or 'min', not {bound!r}")


def emit(name, value, stream=None):
    """Print a figure as 'name = value' for signoff."""
    if value is None or not math.isfinite(float(value)):
        raise MeasureError(f"figure {name} has no value ({value!r})")
    print(f"{name} = {float(value):.6g}", file=stream or sys.stdout)
