"""SNDR measurement and sweep tests."""

import json
import math
from pathlib import Path

import numpy as np
import pytest

from rudel import budget, sndr, sweeps

CASES = Path(__file__).resolve().parent / "cases"
CLOCKS = 2**16
BAND = 512
OSR = 64
TONES = (61, 173)


def second_order(u):
    """Discrete-time second-order modulator, V = U/z + (1 - 1/z)^2 E, quantizer +1/-1."""
    x1 = 0.0
    x2 = 0.0
    bits = np.empty(len(u))
    for n, value in enumerate(np.asarray(u, dtype=float).tolist()):
        v = 1.0 if x2 >= 0 else -1.0
        bits[n] = v
        x1 += value - v
        x2 += x1 - v
    return bits


def sine(dbfs, tone_bin, clocks=CLOCKS):
    return 10 ** (dbfs / 20) * np.sin(2 * np.pi * tone_bin * np.arange(clocks) / clocks)


def textbook_sndr(dbfs, osr=OSR):
    """Sine power over sigma^2 pi^4/(5 OSR^5), sigma^2 = 1/3 for levels +-1."""
    noise = (1 / 3) * math.pi**4 / (5 * osr**5)
    return 10 * math.log10(10 ** (dbfs / 10) / 2 / noise)


# Known answers

def test_band_of_the_design_ends_at_bin_512():
    assert sndr.band_bin(CLOCKS, 10.24e6, 80e3) == BAND
    assert sndr.band_bin(CLOCKS // 2, 10.24e6, 80e3) == BAND // 2
    assert sndr.band_bin(1000, 10.24e6, 80e3) == 7


def test_window_scale_makes_a_coherent_lobe_sum_to_the_amplitude_squared():
    record = 0.3 * np.cos(2 * np.pi * 40 * np.arange(4096) / 4096 + 0.7)
    spectrum = sndr.power_spectrum(record)
    assert spectrum[38:43].sum() == pytest.approx(0.09, rel=1e-12)
    assert spectrum[:38].sum() + spectrum[43:].sum() < 1e-20
    assert sndr.tone_phasor(record, 40) == pytest.approx(0.3 * np.exp(0.7j), rel=1e-12)


@pytest.mark.parametrize("dbfs", [-20.0, -6.0])
def test_tone_amplitude_reads_the_applied_level(dbfs):
    for tone_bin in TONES:
        bits = second_order(sine(dbfs, tone_bin))
        measured = sndr.tone_dbfs(bits, tone_bin, BAND, CLOCKS)
        print(f"{dbfs:g} dBFS in bin {tone_bin}: reads {measured:.4f} dBFS")
        assert measured == pytest.approx(dbfs, abs=0.1)


def test_white_noise_of_a_dithered_quantizer():
    # b = sign(u + d) with d uniform in +-1 has mean u and error variance
    # 1 - u^2, white, so the band holds (1 - A^2/2) 2 (BAND - 1)/N of it
    rng = np.random.default_rng(11)
    amplitude = 0.5
    u = sine(20 * math.log10(amplitude), 173)
    bits = np.where(u + rng.uniform(-1, 1, CLOCKS) >= 0, 1.0, -1.0)
    noise = (1 - amplitude**2 / 2) * 2 * (BAND - 1) / CLOCKS
    expected = 10 * math.log10(amplitude**2 / 2 / noise)
    measured = sndr.sndr_db(bits, 173, BAND, CLOCKS)
    print(f"dithered quantizer: {measured:.2f} dB against {expected:.2f} dB")
    assert measured == pytest.approx(expected, abs=0.5)


def test_low_level_sndr_follows_the_textbook_second_order_noise():
    # The textbook takes the quantizer error as white with variance 1/3. In
    # this loop it is about 0.38 and not quite white, so the measured SNDR sits
    # about 1 dB under the textbook. 1.5 dB still catches a factor of 2 in the
    # noise (3 dB).
    points = sndr.sweep(lambda level, tone_bin: second_order(sine(level, tone_bin)),
                        [-20.0], TONES, BAND, CLOCKS)
    expected = textbook_sndr(-20.0)
    print(f"-20 dBFS: {points[0][1]:.2f} dB against the textbook's {expected:.2f} dB")
    assert expected == pytest.approx(59.17, abs=0.01)
    assert points[0][1] == pytest.approx(expected, abs=1.5)


@pytest.mark.parametrize("ratio, table_db", [(1.5, 71.1), (2.0, 72.2)])
def test_ideal_loop_peaks_match_the_error_budget(ratio, table_db):
    # Peak SQNR of the exact NRZ equivalent as the error budget's own sweep
    # gives it (2^16 clocks, symmetric Hann window, three guard bins, tones in
    # bins 61 and 173), to 0.1 dB
    def run(level, tone_bin):
        return budget.ideal_loop(sine(level, tone_bin), ratio)[0]

    level, value = sndr.peak(sndr.sweep(run, budget.SWEEP_DBFS, TONES, BAND, CLOCKS))
    print(f"r = {ratio}: peak {value:.2f} dB at {level:g} dBFS against {table_db} dB")
    assert value == pytest.approx(table_db, abs=0.3)


# Polarity and scale

def test_swapped_polarity_keeps_the_amplitude_and_fails_the_sign():
    u = sine(-6.0, 61)
    bits = second_order(u)
    assert sndr.tone_dbfs(-bits, 61, BAND) == pytest.approx(sndr.tone_dbfs(bits, 61, BAND))
    assert sndr.sndr_db(-bits, 61, BAND) == pytest.approx(sndr.sndr_db(bits, 61, BAND))
    gain = sndr.tone_gain(bits, u, 61)
    swapped = sndr.tone_gain(-bits, u, 61)
    print(f"gain {gain:.4f}, swapped {swapped:.4f}")
    assert gain.real == pytest.approx(1.0, abs=0.01)
    assert swapped.real == pytest.approx(-1.0, abs=0.01)


def test_input_scaled_by_two_reads_six_db_up():
    u = sine(-20.0, 173)
    bits = second_order(2 * u)
    assert sndr.tone_dbfs(bits, 173, BAND) == pytest.approx(-20.0 + 6.02, abs=0.1)
    assert abs(sndr.tone_gain(bits, u, 173)) == pytest.approx(2.0, rel=0.01)


def test_input_scaled_by_two_overloads_near_full_scale():
    u = sine(-3.0, 61)
    good = sndr.sndr_db(second_order(u), 61, BAND)
    bad = sndr.sndr_db(second_order(2 * u), 61, BAND)
    print(f"-3 dBFS: {good:.1f} dB, scaled by 2: {bad:.1f} dB")
    assert good > 65
    assert bad < 20


# Truncated, non-binary or misplaced input

def test_truncated_stream_fails():
    bits = second_order(sine(-6.0, 61))
    with pytest.raises(ValueError, match="truncated"):
        sndr.sndr_db(bits[:-1], 61, BAND, CLOCKS)
    with pytest.raises(ValueError, match="overlong"):
        sndr.sndr_db(np.r_[bits, 1.0], 61, BAND, CLOCKS)


def test_stream_shorter_than_the_window_needs_fails():
    bits = second_order(sine(-6.0, 61))
    with pytest.raises(ValueError, match="shorter than the window needs"):
        sndr.sndr_db(bits[:1000], 61, BAND)
    with pytest.raises(ValueError, match="noise bins"):
        sndr.sndr_db(bits[:64], 5, 12)


@pytest.mark.parametrize("value", [0.0, 0.5, 2.0, np.nan, np.inf])
def test_non_binary_stream_fails(value):
    bits = second_order(sine(-6.0, 61))
    bits[1234] = value
    with pytest.raises(ValueError, match="not binary.* clock 1234"):
        sndr.sndr_db(bits, 61, BAND, CLOCKS)


def test_zero_one_stream_fails():
    bits = second_order(sine(-6.0, 61))
    with pytest.raises(ValueError, match="not binary"):
        sndr.sndr_db((bits + 1) / 2, 61, BAND, CLOCKS)


@pytest.mark.parametrize("bits", [[], np.ones((2, 4096)), np.ones(4096, dtype=bool),
                                  np.array(["1"] * 4096)])
def test_malformed_stream_fails(bits):
    with pytest.raises(ValueError):
        sndr.sndr_db(bits, 61, BAND)


@pytest.mark.parametrize("tone_bin, message", [(2, "DC"), (3, "DC"), (511, "leave the band"),
                                               (61.5, "whole bin"), (True, "whole bin")])
def test_misplaced_tone_fails(tone_bin, message):
    bits = second_order(sine(-6.0, 61))
    with pytest.raises(ValueError, match=message):
        sndr.sndr_db(bits, tone_bin, BAND)


def test_tone_gain_needs_a_matching_reference():
    u = sine(-6.0, 61)
    bits = second_order(u)
    with pytest.raises(ValueError, match="clocks"):
        sndr.tone_gain(bits, u[:-1], 61)
    with pytest.raises(ValueError, match="no tone"):
        sndr.tone_gain(bits, np.zeros(CLOCKS), 61)


# Peak, worst and dynamic range

def test_mean_sndr_of_unequal_tones_in_either_order():
    low = sndr.Measurement(60.0, -6.0, 1.0, 1e-6)
    high = sndr.Measurement(70.0, -6.0, 1.0, 1e-7)
    for pair in ((low, high), (high, low)):
        assert sndr.mean_sndr_db(pair) == pytest.approx(-10 * math.log10(5.5e-7))
    buried = sndr.Measurement(-math.inf, -math.inf, 0.0, 1e-6)
    assert sndr.mean_sndr_db((low, buried)) == -math.inf
    with pytest.raises(ValueError):
        sndr.mean_sndr_db([])


def test_peak_picks_the_highest_in_either_order():
    sweep = [(-10.0, 65.0), (-3.0, 71.5), (-1.0, 40.0)]
    assert sndr.peak(sweep) == (-3.0, 71.5)
    assert sndr.peak(sweep[::-1]) == (-3.0, 71.5)
    assert sndr.peak([(-3.0, 60.0), (-6.0, 70.0)]) == (-6.0, 70.0)
    assert sndr.peak([(-6.0, 70.0), (-3.0, 60.0)]) == (-6.0, 70.0)


def test_lowest_picks_the_worst_corner_in_either_order():
    assert sndr.lowest({"tt": 73.0, "ff_hot": 70.5}) == ("ff_hot", 70.5)
    assert sndr.lowest({"ff_hot": 70.5, "tt": 73.0}) == ("ff_hot", 70.5)
    assert sndr.lowest({"tt": 69.0, "ss_cold": 72.0}) == ("tt", 69.0)


@pytest.mark.parametrize("call", [sndr.peak, sndr.dynamic_range])
def test_sweep_with_nan_or_nothing_fails(call):
    with pytest.raises(ValueError, match="NaN"):
        call([(-3.0, 71.0), (-20.0, float("nan"))])
    with pytest.raises(ValueError, match="empty"):
        call([])


def test_lowest_with_nan_or_nothing_fails():
    with pytest.raises(ValueError, match="NaN"):
        sndr.lowest({"tt": 73.0, "ff_hot": float("nan")})
    with pytest.raises(ValueError):
        sndr.lowest({})


def dr_sweep(dr_db):
    """Noise-limited points on a line of slope one, a peak, an overload and a floor."""
    points = [(level, level + dr_db) for level in (-90.0, -80.0, -70.0, -60.0, -40.0, -20.0)]
    return points + [(-110.0, -15.0), (-6.0, 70.0), (-3.0, 71.0), (-1.0, 30.0)]


def test_dynamic_range_extrapolates_to_zero_db():
    fit = sndr.dynamic_range(dr_sweep(82.0))
    assert fit.dr_db == pytest.approx(82.0)
    assert fit.slope == pytest.approx(1.0)
    assert [level for level, _ in fit.points] == [-70.0, -60.0, -40.0, -20.0]
    reverse = sndr.dynamic_range(dr_sweep(82.0)[::-1])
    assert reverse == fit


def test_dynamic_range_of_unequal_sweeps_in_either_order():
    low, high = dr_sweep(75.0), dr_sweep(85.0)
    for first, second in ((low, high), (high, low)):
        values = [sndr.dynamic_range(first).dr_db, sndr.dynamic_range(second).dr_db]
        assert sorted(values) == pytest.approx([75.0, 85.0])


def test_dynamic_range_needs_two_points():
    with pytest.raises(ValueError, match="2 needed"):
        sndr.dynamic_range([(-20.0, 50.0), (-3.0, 71.0), (-1.0, 40.0)])


# Sweep inputs and parameters

def test_tone_current_is_the_mean_over_each_clock():
    current = sweeps.tone_current(2e-6, 3, 64)
    fine = np.linspace(0, 64, 64 * 2000 + 1)
    wave = 2e-6 * np.sin(2 * np.pi * 3 * fine / 64)
    means = [np.trapezoid(wave[k * 2000:(k + 1) * 2000 + 1], fine[k * 2000:(k + 1) * 2000 + 1])
             for k in range(64)]
    assert current == pytest.approx(means, rel=1e-6)
    settled = sweeps.tone_current(2e-6, 3, 64, first=-16, count=80)
    assert settled[16:] == pytest.approx(current, abs=1e-18)
    assert settled[:16] == pytest.approx(current[48:], abs=1e-18)


def test_silicon_factor_scales_every_xhigh_value():
    params = sweeps.load_params(CASES / "sndr_model_params.json")
    scaled, factor = sweeps.silicon(params)
    assert factor == pytest.approx(1.0687, abs=1e-4)
    for key in ("rdac1_ohm", "rdummy_ohm", "rres_ohm"):
        assert scaled[key] == pytest.approx(params[key] * factor)
    # R2 is res_high_po, whose coefficient ngspice applies itself
    assert scaled["r2_ohm"] == params["r2_ohm"]
    # DAC2 comes from its deck's copy with the xhigh arms at the factor
    assert scaled["rdac2_ohm"] == params["rdac2_silicon_ohm"] == 3.8e6
    assert scaled["dac2_arm_ohm"] == params["dac2_arm_silicon_ohm"]
    for key in ("dac1_sink_a", "dac1_source_a", "noise_white_a2hz"):
        assert scaled[key] == pytest.approx(params[key] / factor)
    assert scaled["cint_f"] == params["cint_f"]
    assert scaled["noise_flicker_a2"] == params["noise_flicker_a2"]
    assert sweeps.full_scale(scaled) == pytest.approx((1.3913e-6 + 1.3901e-6) / 2 / factor)


def test_silicon_factor_leaves_an_open_resonator(tmp_path):
    params = dict(json.loads((CASES / "sndr_model_params.json").read_text()), rres_ohm=math.inf)
    path = tmp_path / "model_params.json"
    path.write_text(json.dumps(params))
    scaled, factor = sweeps.silicon(sweeps.load_params(path))
    assert scaled["rres_ohm"] == math.inf


def test_silicon_factor_needs_dac2_silicon_values():
    params = dict(json.loads((CASES / "sndr_model_params.json").read_text()))
    del params["dac2_arm_silicon_ohm"]
    with pytest.raises(ValueError, match="dac2_arm_silicon_ohm"):
        sweeps.silicon(params)


def test_silicon_factor_at_hot_lowers_the_resistors():
    params = dict(sweeps.load_params(CASES / "sndr_model_params.json"), temp_c=85.0)
    scaled, factor = sweeps.silicon(params)
    assert factor == pytest.approx(0.866, abs=1e-3)
    assert scaled["rdac1_ohm"] < params["rdac1_ohm"]


@pytest.mark.parametrize("change, message", [({"rdac2_ohm": None}, "lacks rdac2_ohm"),
                                             ({"temp_c": "cold"}, "not a number"),
                                             ({"r2_ohm": -1.0}, "not positive"),
                                             ({"rdac1_ohm": math.inf}, "not finite"),
                                             ({"rdac2_ohm": math.nan}, "not a number"),
                                             ({"fs_hz": 20.48e6}, "expect")])
def test_bad_parameters_fail(tmp_path, change, message):
    params = json.loads((CASES / "sndr_model_params.json").read_text())
    for key, value in change.items():
        if value is None:
            del params[key]
        else:
            params[key] = value
    path = tmp_path / "model_params.json"
    path.write_text(json.dumps(params))
    with pytest.raises(ValueError, match=message):
        sweeps.load_params(path)


def test_missing_parameters_fail(tmp_path):
    with pytest.raises(FileNotFoundError):
        sweeps.load_params(tmp_path / "model_params.json")


# Sweeps on a stand-in for the model

SHORT = 2**14
SHORT_TONES = (19, 43)


def ideal_runner(scale=1.0):
    """The budget's ideal loop in the model's place, the input scaled by scale."""
    def run(params, current, noise, seed):
        ifs = sweeps.full_scale(params)
        u = scale * np.asarray(current) / ifs
        if noise:
            u = u + 1e-4 * np.random.default_rng(seed).standard_normal(u.size)
        bits, x1, x2 = budget.ideal_loop(u, 2.0)
        return {"bits": bits.astype(np.int8), "x1_v": 0.6 * x1, "x2_v": 0.6 * x2}
    return run


def short_sweep(tmp_path, runner, monkeypatch, mode="sndr", corners=("ss_cold",)):
    folder = tmp_path / "params"
    for corner in corners:
        (folder / corner).mkdir(parents=True)
        params = json.loads((CASES / "sndr_model_params.json").read_text())
        (folder / corner / "model_params.json").write_text(json.dumps(dict(params, corner=corner)))
    monkeypatch.setattr(sweeps, "SNDR_LEVELS", (-40.0, -20.0, -6.0, -3.0))
    monkeypatch.setattr(sweeps, "DR_LEVELS", (-60.0, -50.0, -40.0, -30.0, -20.0, -6.0, -3.0))
    return sweeps.run_sweeps(mode, folder, runner, corners + ("ff_hot",), SHORT, 256,
                             SHORT_TONES, log=lambda line: None)


def test_sweep_of_a_good_loop_passes_and_a_missing_corner_fails(tmp_path, monkeypatch):
    results = short_sweep(tmp_path, ideal_runner(), monkeypatch)
    good, missing = results
    assert good["failures"] == []
    assert [row["note"] for row in good["rows"]].count("1 uA") == 1
    assert sndr.peak([(row["dbfs"], row["sndr_db"]) for row in good["rows"]])[1] > 50
    assert "no model parameters" in missing["failures"][0]

    # Write both, the failure too
    csv = tmp_path / "sweep.csv"
    png = tmp_path / "sweep.png"
    sweeps.write_csv(csv, "test sweep", "pytest", results, SHORT_TONES, SHORT, 256)
    sweeps.write_png(png, "test sweep", "pytest", results, "sndr")
    text = csv.read_text()
    assert "# source: pytest" in text
    assert "# ff_hot: FAIL" in text
    assert "# ss_cold: PASS" in text
    assert png.stat().st_size > 1000


def test_sweep_catches_an_inverted_stream(tmp_path, monkeypatch):
    good, _ = short_sweep(tmp_path, ideal_runner(-1.0), monkeypatch)
    assert any("inverted" in failure for failure in good["failures"])


def test_sweep_catches_an_input_scaled_by_two(tmp_path, monkeypatch):
    good, _ = short_sweep(tmp_path, ideal_runner(2.0), monkeypatch)
    assert any("+6.0" in failure for failure in good["failures"])


def test_sweep_catches_a_truncated_model_record(tmp_path, monkeypatch):
    def truncated(params, current, noise, seed):
        result = ideal_runner()(params, current, noise, seed)
        return {key: value[:-1] for key, value in result.items()}
    good, _ = short_sweep(tmp_path, truncated, monkeypatch)
    assert "no whole bits record" in good["failures"][0]


def test_dynamic_range_sweep_of_a_good_loop(tmp_path, monkeypatch):
    good, missing = short_sweep(tmp_path, ideal_runner(), monkeypatch, mode="dr")
    print(good["summary"])
    assert good["failures"] == []
    assert good["dr_db"] > 40
    assert missing["failures"]


def test_sndr_verdict_of_unequal_corners_in_either_order():
    rows = [{"dbfs": -20.0, "sndr_db": 55.0, "gain": 1.0 + 0j},
            {"dbfs": -3.0, "sndr_db": 69.5, "gain": 1.0 + 0j}]
    better = [dict(row, sndr_db=row["sndr_db"] + 2) for row in rows]
    for first, second in ((rows, better), (better, rows)):
        verdicts = {name: sweeps.judge_sndr("ff_hot", sweep)[1]
                    for name, sweep in (("first", first), ("second", second))}
        failed = [name for name, failures in verdicts.items() if failures]
        assert len(failed) == 1
        assert "69.50 dB is below 70 dB" in verdicts[failed[0]][0]
