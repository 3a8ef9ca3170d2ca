"""Density measurement tests."""

import numpy as np
import pytest

from rudel import budget, density

PERIOD = 97.65625e-9
FIRST_EDGE = 20e-9
VDD = 1.8
IFS = 1.6e-6
SETTLE = 50
COUNT = 200
DELAY = 0.7e-9
EDGE = 0.2e-9


def modulator(level, clocks):
    """Ideal second-order modulator, NTF (1 - 1/z)^2, DC input at level of full scale."""
    x1 = 0.0
    x2 = 0.0
    bits = np.empty(clocks, dtype=int)
    for n in range(clocks):
        v = 1 if x2 >= 0 else -1
        bits[n] = v
        x2 += x1 + 0.5 * (level - v) - 1.5 * v
        x1 += level - v
    return bits


def dout_waveform(bits):
    """dout as a simulator writes it: delayed ramps between 0 and vdd, uneven steps."""
    rng = np.random.default_rng(3)
    points = [0.0, FIRST_EDGE]
    level = [VDD if bits[0] > 0 else 0.0] * 2
    for k, bit in enumerate(bits):
        start = FIRST_EDGE + k * PERIOD + DELAY
        value = VDD if bit > 0 else 0.0
        inner = np.sort(rng.uniform(start + EDGE, start + PERIOD - 1e-9, 5))
        points += [start, start + EDGE, *inner]
        level += [level[-1], value, *([value] * inner.size)]
    points.append(FIRST_EDGE + len(bits) * PERIOD + DELAY)
    level.append(level[-1])
    return np.array(points), np.array(level)


def input_waveform(level, clocks, step=0.37e-9):
    """Input current at level of full scale with a ripple that averages out each clock."""
    time = np.arange(0.0, FIRST_EDGE + clocks * PERIOD + step, step)
    ripple = 0.3e-6 * np.sin(2 * np.pi * (time - FIRST_EDGE) / PERIOD)
    return time, level * IFS + ripple


def measure(level, clocks=SETTLE + COUNT):
    bits = modulator(level, clocks)
    time, dout = dout_waveform(bits)
    stream = density.sample_bits(time, dout, PERIOD, FIRST_EDGE, PERIOD / 2, VDD / 2, 0.2 * VDD)
    itime, current = input_waveform(level, clocks)
    means = density.clock_means(itime, current, PERIOD, FIRST_EDGE, clocks)
    return bits, stream, means


# Known answers

def test_sampling_recovers_the_modulator_stream():
    bits, stream, _ = measure(0.5)
    print(f"{stream.size} clocks sampled")
    assert stream.dtype == np.int8
    assert np.array_equal(stream, bits)


def test_clock_means_remove_the_ripple():
    _, _, means = measure(-0.5)
    assert means.size == SETTLE + COUNT
    assert np.allclose(means, -0.5 * IFS, rtol=0, atol=1e-4 * IFS)


def test_clock_means_of_a_ramp_are_exact_on_an_uneven_grid():
    time = np.sort(np.r_[0.0, np.random.default_rng(5).uniform(0, 1e-6, 400), 1e-6])
    means = density.clock_means(time, 2.0 * time, 1e-7, 0.0)
    assert means.size == 10
    assert np.allclose(means, 2.0 * (np.arange(10) + 0.5) * 1e-7, rtol=1e-12)


@pytest.mark.parametrize("level", [0.5, -0.5])
def test_density_error_of_an_ideal_modulator_is_small(level):
    bits, stream, means = measure(level)
    error = density.density_error_pct(stream, means, IFS, SETTLE, COUNT)
    expected = 100 * abs(bits[SETTLE:SETTLE + COUNT].mean() - level)
    print(f"level {level:+.1f}: density error {error:.3f} %")
    assert error == pytest.approx(expected, abs=1e-6)
    assert error < 2.0


def test_stream_mean_window():
    stream = np.array([1, 1, -1, 1, -1, -1, 1, 1])
    assert density.stream_mean(stream, 1, 4) == 0.0
    assert density.stream_mean(stream, 2, 4) == -0.5
    assert density.stream_mean(stream, 0, 2) == 1.0
    assert density.stream_mean(stream, 6, 2) == 1.0


# Faults that must show as a large error

@pytest.mark.parametrize("level", [0.5, -0.5])
def test_swapped_polarity_is_caught(level):
    _, stream, means = measure(level)
    error = density.density_error_pct(-stream, means, IFS, SETTLE, COUNT)
    assert error > 80


@pytest.mark.parametrize("level", [0.5, -0.5])
def test_input_scaled_by_two_is_caught(level):
    _, stream, means = measure(level)
    assert density.density_error_pct(stream, 2 * means, IFS, SETTLE, COUNT) > 40
    assert density.density_error_pct(stream, means, 2 * IFS, SETTLE, COUNT) > 20


def test_sampling_on_the_edge_is_caught():
    bits = modulator(0.5, 60)
    time, dout = dout_waveform(bits)
    with pytest.raises(ValueError, match="non-binary"):
        density.sample_bits(time, dout, PERIOD, FIRST_EDGE, DELAY + EDGE / 2, VDD / 2, 0.2 * VDD)


# Full scale from the DAC current

def test_worst_picks_the_larger_in_either_order():
    assert density.worst({"pos": 1.2, "neg": 0.4}) == ("pos", 1.2)
    assert density.worst({"pos": 0.4, "neg": 1.2}) == ("neg", 1.2)
    assert density.worst({"pos": 0.0, "neg": 0.0})[1] == 0.0


def test_worst_rejects_empty_and_nan():
    with pytest.raises(ValueError):
        density.worst({})
    with pytest.raises(ValueError, match="NaN"):
        density.worst({"pos": float("nan"), "neg": 0.5})


# Truncated, garbled or missing input

def test_truncated_stream_fails():
    _, stream, means = measure(0.5)
    with pytest.raises(ValueError, match="truncated"):
        density.density_error_pct(stream[:-1], means, IFS, SETTLE, COUNT)
    with pytest.raises(ValueError, match="truncated"):
        density.density_error_pct(stream, means[:-1], IFS, SETTLE, COUNT)


def test_truncated_waveform_fails():
    bits = modulator(0.5, 100)
    time, dout = dout_waveform(bits)
    with pytest.raises(ValueError, match="clocks"):
        density.sample_bits(time, dout, PERIOD, FIRST_EDGE, PERIOD / 2, VDD / 2, 0.3, count=101)
    itime, current = input_waveform(0.5, 100)
    with pytest.raises(ValueError, match="clocks"):
        density.clock_means(itime, current, PERIOD, FIRST_EDGE, count=101)


def test_non_binary_stream_fails():
    stream = np.ones(SETTLE + COUNT)
    stream[120] = 0
    with pytest.raises(ValueError, match="other than"):
        density.stream_mean(stream, SETTLE, COUNT)


def test_non_binary_waveform_fails():
    bits = modulator(0.5, 80)
    time, dout = dout_waveform(bits)
    dout[(time > FIRST_EDGE + 40 * PERIOD) & (time < FIRST_EDGE + 41 * PERIOD)] = 0.8
    with pytest.raises(ValueError, match="non-binary sample .* at clock 40"):
        density.sample_bits(time, dout, PERIOD, FIRST_EDGE, PERIOD / 2, VDD / 2, 0.2 * VDD)


def test_nan_fails():
    bits = modulator(0.5, 80)
    time, dout = dout_waveform(bits)
    dout[30] = np.nan
    with pytest.raises(ValueError, match="NaN"):
        density.sample_bits(time, dout, PERIOD, FIRST_EDGE, PERIOD / 2, VDD / 2, 0.3)
    _, stream, means = measure(0.5)
    means[10] = np.nan
    with pytest.raises(ValueError, match="NaN"):
        density.density_error_pct(stream, means, IFS, SETTLE, COUNT)


def test_empty_input_fails():
    with pytest.raises(ValueError):
        density.sample_bits([], [], PERIOD, 0.0, PERIOD / 2, VDD / 2, 0.3)
    with pytest.raises(ValueError):
        density.clock_means([], [], PERIOD, 0.0)
    with pytest.raises(ValueError, match="empty"):
        density.stream_mean([], 0, 1)


@pytest.mark.parametrize("ifs", [0.0, -IFS, float("nan")])
def test_non_positive_full_scale_fails(ifs):
    _, stream, means = measure(0.5)
    with pytest.raises(ValueError, match="full scale"):
        density.density_error_pct(stream, means, ifs, SETTLE, COUNT)


# Charge-balanced density of a short window

def ideal_loop_volts(level, clocks, resonator=0.0):
    """The budget's CT loop at typical with a DC input at level of full scale, x1 in volts."""
    design = budget.DESIGN
    a1 = budget.a1_coefficient(design.rdac1, design.cint, design.fs)
    c1 = budget.c1_coefficient(design.r2, design.c2, design.fs)
    bits, x1, x2 = budget.ideal_loop(np.full(clocks + 1, level), design.loop_ratio * a1 * c1,
                                     a1, c1, resonator)
    unit = design.vref - design.vcm
    if resonator:
        return bits[:clocks], unit * x1, unit / design.rdac1, unit * x2
    return bits[:clocks], unit * x1, unit / design.rdac1


@pytest.mark.parametrize("level", [0.123456, -0.3141, 0.5, 0.77])
def test_balanced_density_recovers_the_input_in_200_clocks(level):
    design = budget.DESIGN
    bits, x1, ifs = ideal_loop_volts(level, SETTLE + COUNT)
    window = bits[SETTLE:]
    balanced = density.balanced_density(window, x1[SETTLE], x1[SETTLE + COUNT], design.cint,
                                        ifs, 1 / design.fs)
    plain = window.mean()
    print(f"level {level:+.6f}: plain {plain - level:+.2e}, balanced {balanced - level:+.2e}")
    assert balanced == pytest.approx(level, abs=1e-9)
    if level in (0.123456, -0.3141):
        assert abs(plain - level) > 1e-3


def test_balanced_density_with_the_resonator_stays_far_below_one_bit():
    # The resonator's current x2/Rres leaves iin. Its term, taken from x2 at the
    # clock edges (trapezoidal mean), brings the estimate within 1e-4, while
    # leaving it out costs about 1e-3 against the 1/200 of one bit.
    design = budget.DESIGN
    rres = design.resonator_reff
    for level in (0.123456, 0.5, -0.77):
        bits, x1, ifs, x2 = ideal_loop_volts(level, SETTLE + COUNT, design.resonator)
        without = density.balanced_density(bits[SETTLE:], x1[SETTLE], x1[SETTLE + COUNT],
                                           design.cint, ifs, 1 / design.fs)
        balanced = density.window_density(bits, x1, x2, SETTLE, SETTLE + COUNT, design.cint,
                                          ifs, 1 / design.fs, rres)
        print(f"level {level:+.6f}: balanced {balanced - level:+.2e}, "
              f"without the resonator term {without - level:+.2e}")
        assert abs(balanced - level) < 1e-4
        assert abs(without - level) < 5e-3


@pytest.mark.parametrize("first, last", [(SETTLE, SETTLE + COUNT + 1), (-1, COUNT), (COUNT, COUNT)])
def test_window_density_rejects_a_window_off_the_record(first, last):
    design = budget.DESIGN
    bits, x1, ifs, x2 = ideal_loop_volts(0.5, SETTLE + COUNT, design.resonator)
    with pytest.raises(ValueError, match="does not fit"):
        density.window_density(bits, x1, x2, first, last, design.cint, ifs, 1 / design.fs,
                               design.resonator_reff)


def test_balanced_density_sign_follows_the_loop():
    # Ten clocks of b = +1 take 10 IFS T out of iin; 1.2 IFS in raises x1 by
    # 2 IFS T/Cint, so the input was 1.2 of full scale.
    cint, ifs, period = 5e-12, 1.6e-6, 1 / 10.24e6
    rise = 10 * 0.2 * ifs * period / cint
    assert density.balanced_density(np.ones(10), 0.01, 0.01 + rise, cint, ifs, period) == \
        pytest.approx(1.2)
    assert density.balanced_density(-np.ones(10), 0.0, -rise, cint, ifs, period) == \
        pytest.approx(-1.2)


def test_balanced_density_with_the_wrong_sign_misses():
    design = budget.DESIGN
    bits, x1, ifs = ideal_loop_volts(0.123456, SETTLE + COUNT)
    window = bits[SETTLE:]
    balanced = density.balanced_density(window, x1[SETTLE], x1[SETTLE + COUNT], design.cint,
                                        ifs, 1 / design.fs)
    swapped = density.balanced_density(window, x1[SETTLE + COUNT], x1[SETTLE], design.cint,
                                       ifs, 1 / design.fs)
    assert abs(swapped - 0.123456) > 1 / COUNT
    assert abs(balanced - 0.123456) < 1e-9


@pytest.mark.parametrize("bits", [[], [1, 0, -1], [1, np.nan, -1], [1, 0.5, -1]])
def test_balanced_density_rejects_a_bad_stream(bits):
    with pytest.raises(ValueError):
        density.balanced_density(bits, 0.0, 0.0, 5e-12, 1.6e-6, 1e-7)


@pytest.mark.parametrize("cint, ifs, period", [(0.0, 1.6e-6, 1e-7), (5e-12, -1.6e-6, 1e-7),
                                               (5e-12, 1.6e-6, float("nan"))])
def test_balanced_density_rejects_bad_scales(cint, ifs, period):
    with pytest.raises(ValueError, match="positive"):
        density.balanced_density([1, -1], 0.0, 0.0, cint, ifs, period)


def test_balanced_density_rejects_a_missing_state():
    with pytest.raises(ValueError, match="x1"):
        density.balanced_density([1, -1], float("nan"), 0.0, 5e-12, 1.6e-6, 1e-7)
