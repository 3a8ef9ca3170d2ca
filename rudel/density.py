"""Bitstream density measurement."""

import numpy as np


def _waveform(time, wave):
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if time.ndim != 1 or time.size == 0:
        raise ValueError("empty or malformed time axis")
    if wave.shape != time.shape:
        raise ValueError(f"waveform has {wave.size} points against {time.size} time points")
    if np.isnan(time).any() or np.isnan(wave).any():
        raise ValueError("waveform contains NaN")
    if time.size < 2 or np.any(np.diff(time) < 0):
        raise ValueError("time axis must hold at least two points in rising order")
    return time, wave


def _clock_count(time, period, first_edge, offset, count):
    if period <= 0:
        raise ValueError(f"clock period must be positive, got {period}")
    if first_edge < time[0]:
        raise ValueError("first clock lies before the start of the record")
    available = int(np.floor((time[-1] - first_edge - offset) / period + 1e-9)) + 1
    if count is None:
        count = available
    if count <= 0 or available < count:
        raise ValueError(f"record holds {max(available, 0)} clocks, {count} needed")
    return count


def sample_bits(time, wave, period, first_edge, phase, threshold, guard, count=None):
    """Sample a 1-bit waveform once a clock into a +1/-1 stream.

    The sample of clock k is taken at first_edge + phase + k period. A value
    within guard of threshold is not a valid level and raises ValueError.
    """
    time, wave = _waveform(time, wave)
    if period <= 0:
        raise ValueError(f"clock period must be positive, got {period}")
    if guard < 0:
        raise ValueError(f"guard band must not be negative, got {guard}")
    if not 0 <= phase < period:
        raise ValueError(f"sampling phase {phase} must lie within one period")
    count = _clock_count(time, period, first_edge, phase, count)
    instants = first_edge + phase + period * np.arange(count)
    values = np.interp(instants, time, wave)
    invalid = np.flatnonzero(np.abs(values - threshold) < guard)
    if invalid.size:
        k = invalid[0]
        raise ValueError(f"non-binary sample {values[k]:.4g} at clock {k} "
                         f"(t = {instants[k]:.6g} s), within {guard:g} of {threshold:g}")
    return np.where(values > threshold, 1, -1).astype(np.int8)


def _running_integral(time, wave, points):
    """Trapezoidal integral of the waveform from time[0] to each point."""
    steps = np.diff(time) * (wave[1:] + wave[:-1]) / 2
    cumulative = np.concatenate(([0.0], np.cumsum(steps)))
    index = np.clip(np.searchsorted(time, points, side="right") - 1, 0, time.size - 2)
    left = time[index]
    width = time[index + 1] - left
    fraction = np.divide(points - left, width, out=np.zeros_like(points), where=width > 0)
    value = wave[index] + fraction * (wave[index + 1] - wave[index])
    return cumulative[index] + (points - left) * (wave[index] + value) / 2


def clock_means(time, wave, period, first_edge, count=None):
    """Mean of a waveform over each clock period, from first_edge on."""
    time, wave = _waveform(time, wave)
    count = _clock_count(time, period, first_edge, period, count)
    bounds = first_edge + period * np.arange(count + 1)
    return np.diff(_running_integral(time, wave, bounds)) / period


def _values(values, what):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size == 0:
        raise ValueError(f"{what} is empty")
    if np.isnan(values).any():
        raise ValueError(f"{what} contains NaN")
    return values


def _window(values, settle, count, what):
    values = _values(values, what)
    if settle < 0 or count <= 0:
        raise ValueError(f"invalid window: settle {settle}, count {count}")
    if values.size < settle + count:
        raise ValueError(f"{what} is truncated: {values.size} clocks, "
                         f"{settle + count} needed ({settle} settling, {count} measured)")
    return values[settle:settle + count]


def stream_mean(bits, settle, count):
    """Mean of a +1/-1 stream over count clocks after settle clocks."""
    window = _window(bits, settle, count, "bitstream")
    if not np.all(np.abs(window) == 1):
        raise ValueError("bitstream holds values other than +1 and -1")
    return float(window.mean())


def density_error_pct(bits, input_means, ifs, settle, count):
    """Density error 100 |mean(b) - mean(Iin)/IFS| over one window, percent."""
    if not ifs > 0:
        raise ValueError(f"full scale must be positive, got {ifs}")
    density = stream_mean(bits, settle, count)
    current = _window(input_means, settle, count, "input current").mean()
    return float(100 * abs(density - current / ifs))


def balanced_density(bits, x1_start_v, x1_end_v, cint_f, ifs_a, period_s,
                     x2_mean_v=0.0, rres_ohm=np.inf):
    """Mean of a +1/-1 window corrected by the first integrator's charge.

    Over N clocks Cint (x1_end - x1_start) = N T (mean(Iin) - IFS mean(b) -
    mean(x2)/Rres), because b = +1 takes IFS out of iin, the resonator takes
    x2/Rres, and a current into iin raises x1. The window's mean of b plus
    Cint (x1_end - x1_start)/(N T IFS) plus mean(x2)/(Rres IFS) is therefore
    the input's mean in units of full scale, whatever the window's length.
    x1_start is x1 at the window's first decision and x1_end at the decision
    after its last; x2_mean_v is x2's mean over the window.
    """
    window = _values(bits, "bitstream")
    if not np.all(np.abs(window) == 1):
        raise ValueError("bitstream holds values other than +1 and -1")
    for name, value in (("Cint", cint_f), ("full scale", ifs_a), ("clock period", period_s)):
        if not (np.isfinite(value) and value > 0):
            raise ValueError(f"{name} must be positive, got {value}")
    for name, value in (("x1 at the start", x1_start_v), ("x1 at the end", x1_end_v)):
        if not np.isfinite(value):
            raise ValueError(f"{name} is {value}")
    if not (np.isfinite(x2_mean_v) and rres_ohm > 0):
        raise ValueError(f"resonator term needs a finite x2 mean and a positive Rres, "
                         f"got {x2_mean_v} and {rres_ohm}")
    charge = cint_f * (x1_end_v - x1_start_v)
    return float(window.mean() + charge / (window.size * period_s * ifs_a)
                 + x2_mean_v / (rres_ohm * ifs_a))


def window_density(bits, x1_edges, x2_edges, first, last, cint_f, ifs_a, period_s,
                   rres_ohm=np.inf):
    """balanced_density over clocks first to last - 1 of a record a value a clock.

    bits[k] is the decision at clock edge k, and x1_edges[k] and x2_edges[k]
    the integrators at that edge, so the window's x1 runs from edge first to
    edge last and x2's mean is the trapezoidal mean over those edges.
    """
    x1 = _values(x1_edges, "x1")
    x2 = _values(x2_edges, "x2")
    edges = min(x1.size, x2.size)
    if not 0 <= first < last < edges or last > len(bits):
        raise ValueError(f"window {first} to {last} does not fit {len(bits)} decisions "
                         f"and {edges} edges")
    x2 = x2[first:last + 1]
    return balanced_density(bits[first:last], x1[first], x1[last], cint_f, ifs_a, period_s,
                            float((x2[1:] + x2[:-1]).mean() / 2), rres_ohm)


def worst(errors):
    """Name and value of the largest error in a mapping."""
    if not errors:
        raise ValueError("no errors to compare")
    values = {name: float(value) for name, value in errors.items()}
    for name, value in values.items():
        if np.isnan(value):
            raise ValueError(f"error {name} is NaN")
    name = max(values, key=values.get)
    return name, values[name]
