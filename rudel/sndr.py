"""Windowed-FFT SNDR of a bitstream."""

import math
from collections import namedtuple

import numpy as np

from rudel import density

# Periodic Hann window, for tones on whole bins
# A coherent tone then fills exactly its bin and one either side, and DC fills
# bins 0 and 1, which leaves almost every bin of the band for noise. Its
# sidelobes fall 18 dB an octave, faster than the 12 dB an octave at which a
# second-order loop's noise rises, so the shaped noise above the band does not
# leak into it.
WINDOW = "Hann"
SIGNAL_HALF_WIDTH = 2
DC_BINS = 2
MIN_NOISE_BINS = 16

# Dynamic range fit
DR_BELOW_PEAK_DB = 10.0
DR_MIN_SNDR_DB = 10.0

Measurement = namedtuple("Measurement", "sndr_db tone_dbfs signal noise")
DynamicRange = namedtuple("DynamicRange", "dr_db slope points")


# Input checks

def stream(bits, clocks=None):
    """The stream as floats, after checking that it is a whole +1/-1 record."""
    values = np.asarray(bits)
    if values.ndim != 1 or values.size == 0:
        raise ValueError("bitstream is empty or not one-dimensional")
    if clocks is not None and values.size != clocks:
        raise ValueError(f"bitstream is truncated or overlong: {values.size} clocks, "
                         f"{clocks} stated")
    if values.dtype.kind not in "iuf":
        raise ValueError(f"bitstream must hold numbers +1 and -1, got {values.dtype}")
    values = values.astype(float)
    bad = np.flatnonzero((values != 1) & (values != -1))
    if bad.size:
        raise ValueError(f"bitstream is not binary: {values[bad[0]]} at clock {bad[0]} "
                         f"({bad.size} such), only +1 and -1 are allowed")
    return values


def _whole_bin(value, what):
    if isinstance(value, bool) or not float(value).is_integer():
        raise ValueError(f"{what} must be a whole bin, got {value}")
    return int(value)


def _check_bins(clocks, tone_bin, band_bin):
    tone_bin = _whole_bin(tone_bin, "tone bin")
    band_bin = _whole_bin(band_bin, "band bin")
    if 2 * band_bin > clocks:
        raise ValueError(f"record of {clocks} clocks is shorter than the window needs: "
                         f"band bin {band_bin} needs {2 * band_bin} clocks or more")
    if tone_bin - SIGNAL_HALF_WIDTH < DC_BINS:
        raise ValueError(f"tone bin {tone_bin} overlaps DC's main lobe, bins 0 to {DC_BINS - 1}")
    if tone_bin + SIGNAL_HALF_WIDTH > band_bin:
        raise ValueError(f"tone bin {tone_bin} and its main lobe leave the band, which ends "
                         f"at bin {band_bin}")
    if band_bin + 1 - DC_BINS - (2 * SIGNAL_HALF_WIDTH + 1) < MIN_NOISE_BINS:
        raise ValueError(f"band of {band_bin} bins leaves fewer than {MIN_NOISE_BINS} noise bins")
    return tone_bin, band_bin


def _record(values, what):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size == 0:
        raise ValueError(f"{what} is empty or not one-dimensional")
    if not np.isfinite(values).all():
        raise ValueError(f"{what} holds NaN or infinity")
    return values


# Spectrum

def window(clocks):
    """Periodic Hann window of a record."""
    return 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(clocks) / clocks)


def power_spectrum(values):
    """One-sided windowed power, scaled so that a tone's main lobe sums to its amplitude squared."""
    values = _record(values, "record")
    weights = window(values.size)
    scale = values.size * np.sum(weights**2) / 4
    return np.abs(np.fft.rfft(values * weights))**2 / scale


def tone_phasor(values, tone_bin):
    """Complex amplitude A exp(j phi) of the tone A cos(2 pi k n / N + phi) in a record."""
    values = _record(values, "record")
    tone_bin = _whole_bin(tone_bin, "tone bin")
    if not 0 < tone_bin < values.size // 2:
        raise ValueError(f"tone bin {tone_bin} lies outside a record of {values.size} clocks")
    weights = window(values.size)
    phase = np.exp(-2j * np.pi * tone_bin * np.arange(values.size) / values.size)
    return complex(2 * np.sum(values * weights * phase) / np.sum(weights))


def tone_gain(bits, reference, tone_bin, clocks=None):
    """Tone of the stream against the tone of its input in units of full scale, complex.

    A stream that follows its input reads close to 1. An inverted stream reads
    close to -1 with the same magnitude.
    """
    values = stream(bits, clocks)
    reference = _record(reference, "reference")
    if reference.size != values.size:
        raise ValueError(f"reference holds {reference.size} clocks against {values.size}")
    applied = tone_phasor(reference, tone_bin)
    if applied == 0:
        raise ValueError(f"reference holds no tone in bin {tone_bin}")
    return tone_phasor(values, tone_bin) / applied


# SNDR

def measure(bits, tone_bin, band_bin, clocks=None):
    """SNDR and tone amplitude of a +1/-1 stream, from one windowed FFT.

    The signal is the tone's main lobe, bins tone_bin - 2 to tone_bin + 2, less
    the noise that falls in them. Noise and distortion are every other bin from
    bin 2, the first clear of DC's main lobe, to band_bin, with the lobe's five
    bins counted at the band's mean. A full-scale sine (amplitude 1) is 0 dBFS.
    """
    values = stream(bits, clocks)
    tone_bin, band_bin = _check_bins(values.size, tone_bin, band_bin)
    spectrum = power_spectrum(values)

    # Split the band into the tone's lobe and the rest
    lobe = np.arange(tone_bin - SIGNAL_HALF_WIDTH, tone_bin + SIGNAL_HALF_WIDTH + 1)
    band = np.arange(DC_BINS, band_bin + 1)
    rest = band[(band < lobe[0]) | (band > lobe[-1])]
    per_bin = spectrum[rest].mean()

    # Take the noise under the lobe out of the signal and add it to the noise
    signal = max(spectrum[lobe].sum() - per_bin * lobe.size, 0.0)
    noise = per_bin * band.size
    if signal == 0:
        return Measurement(-math.inf, -math.inf, 0.0, float(noise))
    if noise == 0:
        raise ValueError("band holds no noise at all, so the SNDR is unbounded")
    return Measurement(10 * math.log10(signal / noise), 10 * math.log10(signal),
                       float(signal), float(noise))


def sndr_db(bits, tone_bin, band_bin, clocks=None):
    """SNDR in dB of a +1/-1 stream with a coherent tone in tone_bin, band up to band_bin."""
    return measure(bits, tone_bin, band_bin, clocks).sndr_db


def tone_dbfs(bits, tone_bin, band_bin, clocks=None):
    """Amplitude of the tone in the stream, in dB of a full-scale sine."""
    return measure(bits, tone_bin, band_bin, clocks).tone_dbfs


def band_bin(clocks, clock_hz, band_hz):
    """Last whole bin inside the band."""
    if clocks <= 0 or clock_hz <= 0 or band_hz <= 0:
        raise ValueError("clocks, clock and band must be positive")
    return int(math.floor(band_hz * clocks / clock_hz + 1e-9))


# Sweeps

def mean_sndr_db(measurements):
    """SNDR of several tones at one level, from their mean noise-to-signal ratio."""
    if not measurements:
        raise ValueError("no measurements to average")
    ratios = [item.noise / item.signal if item.signal > 0 else math.inf for item in measurements]
    mean = sum(ratios) / len(ratios)
    return -10 * math.log10(mean) if math.isfinite(mean) else -math.inf


def sweep(run, levels_dbfs, tone_bins, band, clocks):
    """SNDR against amplitude as (dbfs, sndr_db) pairs.

    run(dbfs, tone_bin) returns the stream of one record. At each level the
    noise-to-signal ratio is averaged over the tones.
    """
    if not tone_bins:
        raise ValueError("a sweep needs at least one tone")
    return [(float(level), mean_sndr_db([measure(run(level, tone_bin), tone_bin, band, clocks)
                                         for tone_bin in tone_bins]))
            for level in levels_dbfs]


def _points(points):
    points = [(float(level), float(value)) for level, value in points]
    if not points:
        raise ValueError("empty sweep")
    for level, value in points:
        if math.isnan(level) or math.isnan(value):
            raise ValueError(f"sweep holds NaN at {level} dBFS")
    return points


def peak(points):
    """Highest SNDR of a sweep as (dbfs, sndr_db)."""
    return max(_points(points), key=lambda item: item[1])


def dynamic_range(points, below_peak_db=DR_BELOW_PEAK_DB, min_sndr_db=DR_MIN_SNDR_DB):
    """Dynamic range in dB of a full-scale sine, by extrapolating SNDR to 0 dB.

    The points used lie at least below_peak_db under the peak's amplitude, where
    noise no longer grows with the signal, and at least min_sndr_db above 0 dB,
    where the tone still stands clear of the noise. A line of slope one through
    them crosses 0 dB at -DR dBFS, so DR is their mean of SNDR - dbfs. The
    least-squares slope of the same points is returned to show that the line
    fits.
    """
    points = _points(points)
    top, _ = peak(points)
    used = sorted((level, value) for level, value in points
                  if level <= top - below_peak_db and value >= min_sndr_db)
    if len(used) < 2:
        raise ValueError(f"{len(used)} points lie {below_peak_db:g} dB or more below the peak "
                         f"at {top:g} dBFS with SNDR of {min_sndr_db:g} dB or more, 2 needed")
    levels = np.array([level for level, _ in used])
    values = np.array([value for _, value in used])
    slope = float(np.polyfit(levels, values, 1)[0]) if np.ptp(levels) > 0 else math.nan
    return DynamicRange(float(np.mean(values - levels)), slope, used)


def lowest(values):
    """Name and value of the lowest entry of a mapping, such as the worst corner's SNDR."""
    name, value = density.worst({name: -float(value) for name, value in values.items()})
    return name, -value
