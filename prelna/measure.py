"""Measurements on ngspice traces: fits, compression, ringing, S-parameters and noise."""

from typing import NamedTuple

import numpy as np

from prelna.table import MeasurementError, check_trace

BOLTZMANN = 1.380649e-23
FIRST_PEAK = 2e-9
POINTS_PER_PERIOD = 64


class SineFit(NamedTuple):
    amplitude: float
    phase: float
    offset: float


def mean_over(time, y, start, stop):
    """Time-weighted mean of y from start to stop, by the trapezoid rule."""
    if not time[0] <= start < stop <= time[-1]:
        raise MeasurementError(f"the span {start:.6g} to {stop:.6g} s is not inside the record "
                               f"({time[0]:.6g} to {time[-1]:.6g} s)")
    inside = (time > start) & (time < stop)
    if not inside.any():
        raise MeasurementError(f"no samples between {start:.6g} and {stop:.6g} s")
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.concatenate(([np.interp(start, time, y)], y[inside], [np.interp(stop, time, y)]))
    return float(np.sum((v[1:] + v[:-1]) * np.diff(t)) / 2 / (stop - start))


def boxcar(time, y, length):
    """Trailing moving average of y over length seconds; its delay of about length/2 is kept."""
    if length < 0:
        raise MeasurementError(f"the boxcar length {length:g} s is negative")
    if length == 0:
        return y.copy()
    area = np.concatenate(([0.0], np.cumsum((y[1:] + y[:-1]) * np.diff(time) / 2)))
    start = np.maximum(time - length, time[0])
    span = time - start
    smoothed = y.copy()
    some = span > 0
    smoothed[some] = (area[some] - np.interp(start[some], time, area)) / span[some]
    return smoothed


def exit_time(time, excess):
    """Last time excess falls from above zero to zero or below, interpolated."""
    outside = np.flatnonzero(excess > 0)
    if outside.size == 0:
        return float(time[0])
    last = outside[-1]
    if last == time.size - 1:
        return float(time[-1])
    fraction = excess[last] / (excess[last] - excess[last + 1])
    return float(time[last] + fraction * (time[last + 1] - time[last]))


def sine_fit(time, y, f0, t_start, t_stop):
    """Fit offset + amplitude*cos(2*pi*f0*t + phase) over whole periods from t_start."""
    time, y = check_trace(time, y)
    if not f0 > 0:
        raise MeasurementError(f"the fit frequency {f0:g} Hz is not positive")
    if not time[0] <= t_start < t_stop <= time[-1]:
        raise MeasurementError(f"the fit window {t_start:.6g} to {t_stop:.6g} s is outside the record "
                               f"({time[0]:.6g} to {time[-1]:.6g} s)")
    periods = int(np.floor((t_stop - t_start) * f0 + 1e-6))
    if periods < 3:
        raise MeasurementError(f"the fit window holds {(t_stop - t_start) * f0:.2f} periods, fewer than 3")

    # uniform grid over whole periods
    grid = t_start + np.arange(periods * POINTS_PER_PERIOD) / (POINTS_PER_PERIOD * f0)
    values = np.interp(grid, time, y)
    angle = 2 * np.pi * f0 * grid
    basis = np.column_stack((np.ones_like(grid), np.cos(angle), np.sin(angle)))
    (offset, a, b), *_ = np.linalg.lstsq(basis, values, rcond=None)
    return SineFit(float(np.hypot(a, b)), float(np.arctan2(-b, a)), float(offset))


def p1db(pin_dbm, pout_amp):
    """Input power (dBm) where the gain has dropped 1 dB from the lowest step, and whether it did."""
    pin = np.asarray(pin_dbm, dtype=float)
    amplitude = np.asarray(pout_amp, dtype=float)
    if pin.ndim != 1 or pin.shape != amplitude.shape:
        raise MeasurementError(f"{pin.size} input powers against {amplitude.size} output amplitudes")
    if pin.size < 2:
        raise MeasurementError("compression needs at least two power steps")
    if not (np.isfinite(pin).all() and np.isfinite(amplitude).all()):
        raise MeasurementError("a power step or amplitude is NaN or inf")
    if (np.diff(pin) <= 0).any():
        raise MeasurementError("the input powers do not increase strictly")
    if (amplitude <= 0).any():
        raise MeasurementError("an output amplitude is zero or negative")

    gain = 20 * np.log10(amplitude) - pin
    drop = gain[0] - gain
    over = np.flatnonzero(drop >= 1)
    if over.size == 0:
        return float(pin[-1]), False
    step = over[0]
    fraction = (1 - drop[step - 1]) / (drop[step] - drop[step - 1])
    return float(pin[step - 1] + fraction * (pin[step] - pin[step - 1])), True


def sine_dbm(amplitude, resistance=50.0):
    """Power in dBm that a sine of the given peak amplitude delivers into resistance."""
    amplitude = np.asarray(amplitude, dtype=float)
    if not np.isfinite(amplitude).all() or (amplitude <= 0).any():
        raise MeasurementError("a sine amplitude is zero, negative, NaN or inf")
    if not resistance > 0:
        raise MeasurementError(f"the load of {resistance:g} ohm is not positive")
    result = 10 * np.log10(amplitude**2 / (2 * resistance) / 1e-3)
    return float(result) if result.ndim == 0 else result


def decay_time(time, y, t_kick, t_stop, fraction=0.1):
    """Time after t_kick at which the ringing last exceeds fraction of its first peak."""
    time, y = check_trace(time, y)
    if not 0 < fraction < 1:
        raise MeasurementError(f"the decay fraction {fraction:g} is not between 0 and 1")
    if not time[0] <= t_kick < t_stop <= time[-1]:
        raise MeasurementError(f"the ringing window {t_kick:.6g} to {t_stop:.6g} s is outside the record "
                               f"({time[0]:.6g} to {time[-1]:.6g} s)")
    length = t_stop - t_kick
    tail = t_stop - 0.2 * length
    if t_kick + FIRST_PEAK >= tail:
        raise MeasurementError(f"the ringing window of {length * 1e9:.3g} ns is too short to hold "
                               f"the first peak and a baseline")

    baseline = mean_over(time, y, tail, t_stop)
    inside = (time >= t_kick) & (time <= t_stop)
    t = time[inside]
    deviation = np.abs(y[inside] - baseline)
    first = deviation[t <= t_kick + FIRST_PEAK].max()
    if first == 0:
        raise MeasurementError(f"no response within {FIRST_PEAK * 1e9:g} ns of the kick at {t_kick:.6g} s")

    excess = deviation - fraction * first
    if (excess[t >= tail] > 0).any():
        return length, False
    return exit_time(t, excess) - t_kick, True


def settle_to(time, y, target, tolerance, start):
    """Time after start at which y last lies outside target +- tolerance.

    A record still outside in its last tenth never settled: the result is then the
    whole watch window and False."""
    time, y = check_trace(time, y)
    if tolerance <= 0:
        raise MeasurementError(f"the settling band {tolerance:g} is not positive")
    if not time[0] <= start < time[-1]:
        raise MeasurementError(f"the watch start {start:.6g} s is outside the record "
                               f"({time[0]:.6g} to {time[-1]:.6g} s)")
    inside = time >= start
    t = time[inside]
    excess = np.abs(y[inside] - target) - tolerance
    if (excess[t >= time[-1] - 0.1 * (time[-1] - start)] > 0).any():
        return time[-1] - start, False
    return exit_time(t, excess) - start, True


def worst_time(entries):
    """The worst (label, time, done) entry; one that never decayed or settled is worse than any that did."""
    entries = list(entries)
    if not entries:
        raise MeasurementError("no records to compare")
    return max(entries, key=lambda entry: (not entry[2], entry[1]))


def s11(v_port, v_emf):
    """Input reflection of a port driven by the EMF v_emf behind 50 ohm."""
    return 2 * _ratio(v_port, v_emf) - 1


def s21(v_out, v_emf):
    """Transmission into a 50 ohm load from the EMF v_emf behind 50 ohm."""
    return 2 * _ratio(v_out, v_emf)


def magnitude_db(s):
    """20*log10|s| of each point."""
    magnitude = np.abs(np.asarray(s))
    if not np.isfinite(magnitude).all() or (magnitude == 0).any():
        raise MeasurementError("a zero, NaN or inf magnitude has no value in dB")
    result = 20 * np.log10(magnitude)
    return float(result) if result.ndim == 0 else result


def band_max_db(freq, s, f_low, f_high):
    """Highest 20*log10|s| from f_low to f_high, with |s| interpolated at the band edges."""
    freq, magnitude = _magnitude(freq, s)
    if not f_low < f_high:
        raise MeasurementError(f"the band {f_low:.6g} to {f_high:.6g} Hz is empty")
    if f_low < freq[0] or f_high > freq[-1]:
        raise MeasurementError(f"the data span {freq[0]:.6g} to {freq[-1]:.6g} Hz, "
                               f"not the band {f_low:.6g} to {f_high:.6g} Hz")
    inside = (freq > f_low) & (freq < f_high)
    edges = np.interp([f_low, f_high], freq, magnitude)
    return _db(max(edges.max(), magnitude[inside].max(initial=0.0)))


def value_at_db(freq, s, f):
    """20*log10|s| at f, with |s| interpolated."""
    freq, magnitude = _magnitude(freq, s)
    if not freq[0] <= f <= freq[-1]:
        raise MeasurementError(f"{f:.6g} Hz is outside the data ({freq[0]:.6g} to {freq[-1]:.6g} Hz)")
    return _db(np.interp(f, freq, magnitude))


def nf_db(onoise_density, gain, rs=50.0, t0=290.0):
    """Noise figure from the output noise density (V/sqrt(Hz)) and |H| from the source EMF.

    The source resistor must be at t0 in the bench, so that its share of the
    output noise is exactly 4*k*t0*rs*|H|^2.
    """
    density = np.asarray(onoise_density, dtype=float)
    gain = np.abs(np.asarray(gain))
    try:
        np.broadcast_shapes(density.shape, gain.shape)
    except ValueError:
        raise MeasurementError(f"noise density of shape {density.shape} against gain of shape {gain.shape}") from None
    if not (np.isfinite(density).all() and np.isfinite(gain).all()):
        raise MeasurementError("the noise density or the gain is NaN or inf")
    if (density <= 0).any() or (gain <= 0).any() or not (rs > 0 and t0 > 0):
        raise MeasurementError("the noise density, gain, rs and t0 must all be positive")

    factor = density**2 / (4 * BOLTZMANN * t0 * rs * gain**2)
    if (factor < 1).any():
        raise MeasurementError(f"a noise factor of {factor.min():.4g} is below 1, so the noise density "
                               f"or the gain is wrong")
    result = 10 * np.log10(factor)
    return float(result) if result.ndim == 0 else result


def _ratio(v, v_emf):
    v = np.asarray(v, dtype=complex)
    v_emf = np.asarray(v_emf, dtype=complex)
    if v.shape != v_emf.shape:
        raise MeasurementError(f"a port voltage of shape {v.shape} against an EMF of shape {v_emf.shape}")
    if not (np.isfinite(v).all() and np.isfinite(v_emf).all()):
        raise MeasurementError("a port voltage or the EMF is NaN or inf")
    if (v_emf == 0).any():
        raise MeasurementError("the source EMF is zero at some frequency")
    return v / v_emf


def _magnitude(freq, s):
    freq, s = check_trace(freq, s)
    return freq, np.abs(s)


def _db(magnitude):
    if not magnitude > 0:
        raise MeasurementError("a zero magnitude has no value in dB")
    return float(20 * np.log10(magnitude))
