"""Real-number model tests."""

import functools
import math

import numpy as np
import pytest

from rudel import budget, model
from rudel.budget import DESIGN

CLOCKS = 2**16
BAND_BIN = CLOCKS // 128
PERIOD = 1 / DESIGN.fs


def ideal_params(resonator=True, **changes):
    """The design's values with near-ideal blocks: no delay, offset or noise, equal DAC currents.

    A gain of 1e8 at a UGF of 10 THz is as ideal as double precision allows,
    since the sub-step map loses digits as the OTA's pole moves further out.
    """
    rdac2 = budget.rdac2_for_ratio(DESIGN.loop_ratio, DESIGN.rdac1, DESIGN.cint, DESIGN.r2,
                                   DESIGN.fs, DESIGN.vref, DESIGN.vcm)
    ifs = budget.full_scale(DESIGN.rdac1, DESIGN.vref, DESIGN.vcm)
    params = {
        "corner": "tt", "process": "tt", "vdd": 1.8, "temp_c": 27.0,
        "fs_hz": DESIGN.fs, "vref_v": DESIGN.vref, "vcm_v": DESIGN.vcm,
        "cint_f": DESIGN.cint, "cp_f": DESIGN.cp(), "rdac1_ohm": DESIGN.rdac1,
        "rdummy_ohm": DESIGN.rdummy, "r2_ohm": DESIGN.r2, "c2_f": DESIGN.c2, "rdac2_ohm": rdac2,
        "rres_ohm": DESIGN.resonator_reff if resonator else math.inf,
        "ota1_gain": 1e8, "ota1_ugf_hz": 1e13, "ota1_offset_v": 0.0,
        "ota2_gain": 1e8, "ota2_ugf_hz": 1e13, "ota2_offset_v": 0.0,
        "comp_delay_s": 0.0, "comp_offset_v": 0.0, "comp_memory_v": 0.0,
        "dac1_sink_a": ifs, "dac1_source_a": ifs,
        "dac1_delay_sink_s": 0.0, "dac1_delay_source_s": 0.0, "dac2_delay_s": 0.0,
        "noise_white_a2hz": 0.0, "noise_flicker_a2": 0.0,
    }
    params.update(changes)
    return params


def tone(dbfs, tone_bin, clocks=CLOCKS):
    return 10 ** (dbfs / 20) * np.sin(2 * np.pi * tone_bin * np.arange(clocks) / clocks)


def budget_loop(params, level):
    """The budget's ideal loop with the model's coefficients."""
    k = model.loop_coefficients(params)
    resonator = 0.0 if math.isinf(params["rres_ohm"]) else k["resonator"]
    return budget.ideal_loop(level, k["a2"], k["a1"], k["c1"], resonator)


def charge_balanced(result, params, clocks):
    """Mean of b over the record, corrected by Cint's charge, in units of full scale."""
    ifs = model.loop_coefficients(params)["full_scale_a"]
    change = result["end"]["x1_v"] - result["x1_v"][0]
    return result["bits"].mean() + params["cint_f"] * change / (clocks * PERIOD * ifs)


def in_band_psd(bits, ifs, fs=DESIGN.fs):
    """One-sided PSD of the stream in A^2/Hz, Hann window, per bin."""
    window = np.hanning(bits.size)
    spectrum = np.abs(np.fft.rfft(bits * ifs * window)) ** 2
    return 2 * spectrum / (fs * np.sum(window**2))


# Mapping to the budget

def test_coefficients_of_the_design():
    k = model.loop_coefficients(ideal_params())
    assert k["a1"] == pytest.approx(0.0521, rel=1e-3)
    assert k["c1"] == pytest.approx(1.302, rel=1e-3)
    assert k["a2"] / (k["a1"] * k["c1"]) == pytest.approx(DESIGN.loop_ratio, rel=1e-9)
    assert k["resonator"] == pytest.approx(DESIGN.resonator, rel=1e-9)
    assert k["resonator"] == pytest.approx(6.20e-4, rel=1e-2)
    assert k["full_scale_a"] == pytest.approx(1.6e-6)
    assert k["unit_v"] == pytest.approx(0.6)


# Ideal loop

@pytest.mark.parametrize("resonator", [False, True], ids=["plain", "resonator"])
def test_ideal_model_matches_the_budget_bit_for_bit(resonator):
    params = ideal_params(resonator)
    level = tone(-3, 61, 2000)
    result = model.run(params, level * model.loop_coefficients(params)["full_scale_a"])
    bits, x1, x2 = budget_loop(params, level)
    print(f"{np.count_nonzero(result['bits'] != bits)} of 2000 bits differ")
    assert np.array_equal(result["bits"], bits)
    assert result["bits"].dtype == np.int8
    assert np.allclose(result["x1_v"] / 0.6, x1, rtol=0, atol=1e-6)
    assert np.allclose(result["x2_v"] / 0.6, x2, rtol=0, atol=1e-4)


@functools.lru_cache(maxsize=None)
def sweeps(resonator):
    """The budget's ideal sweep and the same sweep on the model, as (dbfs, SQNR) lists.

    One record's SQNR moves by up to 1 dB when the input moves by 1e-7, since
    the loop is chaotic, so the records are compared as the budget compares
    them, with the noise power averaged over both tones.
    """
    params = ideal_params(resonator)
    k = model.loop_coefficients(params)
    ratio = k["a2"] / (k["a1"] * k["c1"])
    reference = budget.sqnr_sweep(ratio, resonator=k["resonator"] if resonator else 0.0)
    measured = []
    for level in budget.SWEEP_DBFS:
        noise = []
        for tone_bin in budget.SWEEP_TONE_BINS:
            result = model.run(params, tone(level, tone_bin) * k["full_scale_a"])
            noise.append(10 ** (-budget.sqnr_db(result["bits"], tone_bin, BAND_BIN) / 10))
        measured.append((float(level), -10 * math.log10(sum(noise) / len(noise))))
    for (level, expected), (_, value) in zip(reference, measured):
        print(f"{level:+.1f} dBFS: model {value:.2f} dB, budget {expected:.2f} dB")
    return reference, measured


@pytest.mark.parametrize("resonator", [False, True], ids=["plain", "resonator"])
def test_ideal_model_sqnr_matches_the_budget(resonator):
    reference, measured = sweeps(resonator)
    assert budget.peak(measured)[1] == pytest.approx(budget.peak(reference)[1], abs=0.5)
    mean = np.mean([value for _, value in measured])
    assert mean == pytest.approx(np.mean([value for _, value in reference]), abs=0.25)


def test_resonator_raises_the_sqnr():
    assert budget.peak(sweeps(True)[1])[1] > budget.peak(sweeps(False)[1])[1] + 1.5


# Density from the charge balance

@pytest.mark.parametrize("level", [-0.5, 0.3, 0.5])
def test_dc_density(level):
    clocks = 1000
    params = ideal_params(resonator=False)
    ifs = model.loop_coefficients(params)["full_scale_a"]
    result = model.run(params, np.full(clocks, level * ifs))
    assert charge_balanced(result, params, clocks) == pytest.approx(level, abs=1e-6)
    assert result["bits"].mean() == pytest.approx(level, abs=5e-3)


@pytest.mark.parametrize("level", [-0.8, 0.5])
def test_held_density_with_the_resonator(level):
    """The resonator's current is in the correction: the held input comes back."""
    from rudel import sweeps
    params = ideal_params(resonator=True)
    ifs = model.loop_coefficients(params)["full_scale_a"]
    held = sweeps.held_density(params, level * ifs, ifs, seed=1, settle=100, clocks=400)
    assert held == pytest.approx(level, abs=1e-6)


def test_dac_currents_move_the_density():
    clocks = 2000
    ifs = budget.full_scale(DESIGN.rdac1, DESIGN.vref, DESIGN.vcm)
    level = 0.5
    for sink, source in ((1.02 * ifs, 0.98 * ifs), (0.98 * ifs, 1.02 * ifs)):
        params = ideal_params(resonator=False, dac1_sink_a=sink, dac1_source_a=source)
        result = model.run(params, np.full(clocks, level * ifs))

        # Balance the input against the two DAC currents
        ones = result["bits"] == 1
        charge = (level * ifs * clocks - sink * ones.sum() + source * (~ones).sum()) * PERIOD
        change = result["end"]["x1_v"] - result["x1_v"][0]
        assert params["cint_f"] * change == pytest.approx(charge, abs=1e-6 * ifs * clocks * PERIOD)

        # The mean moves by (source - sink)/(sink + source), here -+0.02
        expected = (2 * level * ifs + source - sink) / (sink + source)
        print(f"sink {sink * 1e6:.3f} uA, source {source * 1e6:.3f} uA: "
              f"mean {result['bits'].mean():+.4f}, expected {expected:+.4f}")
        assert result["bits"].mean() == pytest.approx(expected, abs=2.5e-3)
        assert expected == pytest.approx(level + (0.02 if source > sink else -0.02))


def test_ota1_offset_moves_the_density():
    clocks = 2000
    offset = 2e-3
    params = ideal_params(resonator=False, ota1_offset_v=offset)
    ifs = model.loop_coefficients(params)["full_scale_a"]
    result = model.run(params, np.full(clocks, 0.5 * ifs))
    expected = 0.5 - offset / (params["rdac1_ohm"] * ifs)
    assert expected == pytest.approx(0.5 - 0.00333, abs=1e-5)
    assert charge_balanced(result, params, clocks) == pytest.approx(expected, abs=2e-4)
    assert np.abs(result["ota1_input_v"][100:] - offset).max() < 1e-6


def test_comparator_offset_leaves_the_density():
    clocks = 2000
    params = ideal_params(resonator=False, comp_offset_v=20e-3, ota2_offset_v=1e-3)
    ifs = model.loop_coefficients(params)["full_scale_a"]
    result = model.run(params, np.full(clocks, 0.25 * ifs))
    assert charge_balanced(result, params, clocks) == pytest.approx(0.25, abs=1e-6)
    assert result["x2_v"][100:].mean() > 10e-3


# One clock, by hand

def one_clock(params, bit, x2_v, current=0.0):
    return model.run(params, [current], start={"bit": bit, "x2_v": x2_v})


def test_dac1_delays_follow_the_direction():
    sink_delay = 3e-9
    source_delay = 7e-9
    params = ideal_params(resonator=False, dac1_delay_sink_s=sink_delay,
                          dac1_delay_source_s=source_delay, dac1_sink_a=1.5e-6,
                          dac1_source_a=1.7e-6)
    cint = params["cint_f"]

    # From -1 to +1, the source current runs until the sink delay
    result = one_clock(params, -1, 1e-3)
    assert result["bits"][0] == 1
    expected = (1.7e-6 * sink_delay - 1.5e-6 * (PERIOD - sink_delay)) / cint
    assert result["end"]["x1_v"] == pytest.approx(expected, rel=1e-6)

    # From +1 to -1, the sink current runs until the source delay
    result = one_clock(params, 1, -1e-3)
    assert result["bits"][0] == -1
    expected = (-1.5e-6 * source_delay + 1.7e-6 * (PERIOD - source_delay)) / cint
    assert result["end"]["x1_v"] == pytest.approx(expected, rel=1e-6)

    # A repeated bit has no edge
    result = one_clock(params, 1, 1e-3)
    assert result["end"]["x1_v"] == pytest.approx(-1.5e-6 * PERIOD / cint, rel=1e-6)


def test_dac2_delay_adds_to_dac1():
    dac1_delay = 2e-9
    dac2_delay = 5e-9
    params = ideal_params(resonator=False, dac1_delay_sink_s=dac1_delay,
                          dac1_delay_source_s=dac1_delay, dac2_delay_s=dac2_delay)
    ifs = params["dac1_sink_a"]
    cint, r2, c2 = params["cint_f"], params["r2_ohm"], params["c2_f"]
    result = one_clock(params, -1, 1e-3)

    # x1 ramps up until the DAC1 edge and down after it
    edge = dac1_delay
    area = ifs * (edge**2 / 2 + edge * (PERIOD - edge) - (PERIOD - edge) ** 2 / 2) / cint
    # DAC2 sources until its own edge, then sinks
    edge2 = dac1_delay + dac2_delay
    dac2 = params["vref_v"] / params["rdac2_ohm"] * (edge2 - (PERIOD - edge2)) / c2
    expected = 1e-3 + area / (r2 * c2) + dac2
    assert result["end"]["x2_v"] - 1e-3 == pytest.approx(expected - 1e-3, rel=2e-3)

    # Without the DAC2 delay, x2 ends lower by twice its step over that time
    shifted = one_clock(dict(params, dac2_delay_s=0.0), -1, 1e-3)
    step = 2 * params["vref_v"] / params["rdac2_ohm"] * dac2_delay / c2
    assert result["end"]["x2_v"] - shifted["end"]["x2_v"] == pytest.approx(step, rel=1e-3)


def test_comparator_memory_follows_the_last_decision():
    params = ideal_params(resonator=False, comp_offset_v=-1e-3, comp_memory_v=5e-3)

    # After a 0 the trip point is -1 mV, after a 1 it is +4 mV
    assert one_clock(params, -1, 0.0)["bits"][0] == 1
    assert one_clock(params, -1, -2e-3)["bits"][0] == -1
    assert one_clock(params, 1, 3e-3)["bits"][0] == -1
    assert one_clock(params, 1, 5e-3)["bits"][0] == 1


def test_start_state_and_end_state_chain():
    params = ideal_params()
    ifs = model.loop_coefficients(params)["full_scale_a"]
    level = tone(-3, 61, 600) * ifs
    whole = model.run(params, level)
    first = model.run(params, level[:250])
    second = model.run(params, level[250:], start=first["end"])
    assert np.array_equal(np.r_[first["bits"], second["bits"]], whole["bits"])
    assert np.allclose(np.r_[first["x2_v"], second["x2_v"]], whole["x2_v"], rtol=0, atol=1e-12)


# Finite OTAs

def test_finite_ota_gain_lowers_the_sqnr():
    level = tone(-3, 61)
    values = {}
    for gain in (1e8, 1000, 100, 30):
        params = ideal_params(ota1_gain=gain, ota2_gain=gain)
        ifs = model.loop_coefficients(params)["full_scale_a"]
        values[gain] = budget.sqnr_db(model.run(params, level * ifs)["bits"], 61, BAND_BIN)
        print(f"OTA gain {gain:g}: SQNR {values[gain]:.2f} dB")
    assert values[1000] == pytest.approx(values[1e8], abs=1.0)
    assert values[1e8] > values[100] + 1.0
    assert values[100] > values[30] + 3.0


def test_finite_ota_gain_leaves_a_dc_error_in_x1():
    params = ideal_params(resonator=False, ota1_gain=50.0)
    ifs = model.loop_coefficients(params)["full_scale_a"]
    result = model.run(params, np.full(1000, 0.5 * ifs))

    # OTA1 holds its input at x1/A, which leaks x1/(A RDAC1) out of iin
    ratio = result["ota1_input_v"][200:] / result["x1_v"][200:]
    assert np.median(ratio) == pytest.approx(1 / 50.0, rel=0.05)


# Noise

def test_noise_is_reproducible_for_a_seed():
    params = ideal_params(noise_white_a2hz=1e-22, noise_flicker_a2=1e-19)
    ifs = model.loop_coefficients(params)["full_scale_a"]
    level = np.full(4000, 0.1 * ifs)
    first = model.run(params, level, noise=True, seed=7)
    again = model.run(params, level, noise=True, seed=7)
    other = model.run(params, level, noise=True, seed=8)
    quiet = model.run(params, level, noise=False, seed=7)
    assert np.array_equal(first["bits"], again["bits"])
    assert np.array_equal(first["x1_v"], again["x1_v"])
    assert not np.array_equal(first["bits"], other["bits"])
    assert not np.array_equal(first["bits"], quiet["bits"])
    assert np.array_equal(quiet["bits"], model.run(params, level, noise=False, seed=8)["bits"])


def test_white_noise_density_in_band():
    """The in-band floor of the stream, in amperes, is the white density within 12 %.

    2^17 clocks leave about 1000 bins in the band, so the mean has about 4 %
    of scatter, and the quantization noise adds under 1 %.
    """
    density = 4e-22
    clocks = 2**17
    params = ideal_params(noise_white_a2hz=density)
    ifs = model.loop_coefficients(params)["full_scale_a"]
    result = model.run(params, np.zeros(clocks), noise=True, seed=3)
    psd = in_band_psd(result["bits"], ifs)[8:clocks // 128]
    print(f"white: measured {psd.mean():.3e} A^2/Hz against {density:.3e}")
    assert psd.mean() == pytest.approx(density, rel=0.12)


def test_flicker_noise_density_in_band():
    """S(f) f of the stream is the flicker coefficient within 25 %, 10 % and 10 % by decade.

    The mean of four seeds leaves about 9 %, 3 % and 2 % of scatter in the
    decades from bin 4, and the sum of poles ripples by about 3 %.
    """
    coefficient = 1e-18
    clocks = 2**17
    params = ideal_params(noise_flicker_a2=coefficient)
    ifs = model.loop_coefficients(params)["full_scale_a"]
    frequency = np.arange(clocks // 2 + 1) * DESIGN.fs / clocks
    decades = ((4, 40, 0.25), (40, 400, 0.10), (400, clocks // 128, 0.10))
    measured = np.zeros(len(decades))
    for seed in (1, 2, 3, 4):
        psd = in_band_psd(model.run(params, np.zeros(clocks), noise=True, seed=seed)["bits"], ifs)
        measured += [np.mean(psd[low:high] * frequency[low:high]) / 4 for low, high, _ in decades]
    for (low, high, tolerance), value in zip(decades, measured):
        print(f"flicker, bins {low} to {high}: S f = {value:.3e} A^2 against {coefficient:.3e}")
        assert value == pytest.approx(coefficient, rel=tolerance)


# Driver checks

def test_missing_binary_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(model, "BINARY", tmp_path / "rudel_model")
    with pytest.raises(model.ModelError, match="make model"):
        model.run(ideal_params(), [0.0])


def test_stale_binary_fails(monkeypatch, tmp_path):
    source = tmp_path / "rudel_modulator.sv"
    source.write_text("// newer than the binary\n")
    monkeypatch.setattr(model, "SOURCES", (source,))
    with pytest.raises(model.ModelError, match="older than"):
        model.run(ideal_params(), [0.0])


@pytest.mark.parametrize("current", [[], [0.0, math.nan], [[0.0, 1e-6]]])
def test_bad_input_fails(current):
    with pytest.raises(model.ModelError, match="input current"):
        model.run(ideal_params(), current)


def test_missing_parameter_fails():
    params = ideal_params()
    del params["cint_f"]
    with pytest.raises(model.ModelError, match="cint_f"):
        model.run(params, [0.0])


def test_rejected_parameter_names_the_fault():
    with pytest.raises(model.ModelError, match="resistance must be positive"):
        model.run(ideal_params(rdac1_ohm=-375e3), [0.0])
    with pytest.raises(model.ModelError, match="within the clock"):
        model.run(ideal_params(dac2_delay_s=PERIOD), [0.0])


def test_bad_start_fails():
    with pytest.raises(model.ModelError, match="start bit"):
        model.run(ideal_params(), [0.0], start={"bit": 0})
    with pytest.raises(model.ModelError, match="unknown start"):
        model.run(ideal_params(), [0.0], start={"x3_v": 0.0})


GOOD_LINE = "1 0.001 0.002 0 0\n"
END_LINE = "end 0.001 0.002 0 0\n"


@pytest.mark.parametrize("text, message", [
    (GOOD_LINE + END_LINE, "lines for 2 clocks"),
    (GOOD_LINE + "0 0.001 0.002 0 0\n" + END_LINE, "holds bit 0"),
    (GOOD_LINE + "1 0.001 0.002 0\n" + END_LINE, "garbled"),
    (GOOD_LINE + "1 nan 0.002 0 0\n" + END_LINE, "not finite"),
    (GOOD_LINE + "1 0.001 x 0 0\n" + END_LINE, "garbled"),
    (GOOD_LINE + GOOD_LINE + GOOD_LINE, "end state"),
])
def test_garbled_output_fails(tmp_path, text, message):
    path = tmp_path / "model_output.txt"
    path.write_text(text)
    with pytest.raises(model.ModelError, match=message):
        model._read_output(path, 2)


def test_output_is_read_back(tmp_path):
    path = tmp_path / "model_output.txt"
    path.write_text(GOOD_LINE + "-1 -0.5 0.25 1e-6 -1e-6\n" + "end 0.1 0.2 0.3 0.4\n")
    result = model._read_output(path, 2)
    assert result["bits"].tolist() == [1, -1]
    assert result["x1_v"].tolist() == [0.001, -0.5]
    assert result["x2_v"].tolist() == [0.002, 0.25]
    assert result["end"] == {"x1_v": 0.1, "x2_v": 0.2, "ota1_input_v": 0.3,
                             "ota2_input_v": 0.4, "bit": -1}


def test_files_go_to_a_given_folder(tmp_path):
    model.run(ideal_params(), [0.0, 1e-7], folder=tmp_path)
    assert (tmp_path / "model_params.txt").is_file()
    assert len((tmp_path / "model_output.txt").read_text().splitlines()) == 3
