"""Loss budget tests."""

import itertools

import numpy as np
import pytest

from rudel import budget, loss, model

from test_model import ideal_params


def measured_params():
    """A corner's table as the model bench writes it, with every effect present."""
    return ideal_params(
        ota1_gain=133.0, ota1_ugf_hz=58e6, ota1_pole_hz=3.5e5, ota1_offset_v=6e-6,
        ota2_gain=428.0, ota2_ugf_hz=317e6, ota2_pole_hz=7.3e4, ota2_offset_v=1e-6,
        comp_offset_v=8e-6, comp_memory_v=-8e-6, dac1_sink_a=1.5928e-6, dac1_source_a=1.5904e-6,
        comp_delay_rise_s=0.686e-9, comp_delay_fall_s=0.665e-9,
        dac1_delay_sink_s=0.808e-9, dac1_delay_source_s=0.855e-9,
        dac1_array_delay_s=0.577e-9, dac2_delay_s=0.247e-9,
        noise_white_a2hz=8e-26, noise_flicker_a2=8.8e-24)


def test_every_effect_off_is_the_ideal_loop():
    params = measured_params()
    ideal = loss.without(params, loss.EFFECTS)
    ifs = (params["dac1_sink_a"] + params["dac1_source_a"]) / 2
    assert ideal["dac1_sink_a"] == ideal["dac1_source_a"] == pytest.approx(ifs)
    for key in ("dac1_delay_sink_s", "dac1_delay_source_s", "dac1_array_delay_s", "dac2_delay_s",
                "noise_white_a2hz", "noise_flicker_a2", "ota1_offset_v", "comp_memory_v"):
        assert ideal[key] == 0.0
    assert "ota2_pole_hz" not in ideal and ideal["ota2_ugf_hz"] == loss.IDEAL_UGF_HZ
    assert params["ota2_pole_hz"] == 7.3e4


def test_the_order_of_the_effects_does_not_matter():
    params = measured_params()
    for pair in itertools.combinations(loss.EFFECTS, 2):
        assert loss.without(params, pair) == loss.without(params, pair[::-1])


def test_dac_edges_split_between_comparator_and_driver():
    params = measured_params()
    # the driver alone leaves the comparator's own skew
    edges = loss.without(params, ["driver delay"])
    assert edges["dac1_delay_sink_s"] == pytest.approx(0.686e-9)
    assert edges["dac1_delay_source_s"] == pytest.approx(0.665e-9)
    # the comparator alone leaves the driver's, 122 and 190 ps
    edges = loss.without(params, ["comparator delay"])
    assert edges["dac1_delay_sink_s"] == pytest.approx(0.122e-9)
    assert edges["dac1_delay_source_s"] == pytest.approx(0.190e-9)
    # symmetric edges keep their mean
    edges = loss.without(params, ["DAC1 up/down asymmetry"])
    assert edges["dac1_delay_sink_s"] == edges["dac1_delay_source_s"] == pytest.approx(0.8315e-9)


def test_unknown_effect_or_missing_delays_fail():
    with pytest.raises(ValueError, match="unknown"):
        loss.without(measured_params(), ["jitter"])
    params = measured_params()
    del params["comp_delay_fall_s"]
    with pytest.raises(ValueError, match="comp_delay_fall_s"):
        loss.without(params, [])


def budget_runner(params, current, noise, seed):
    """The budget's exact NRZ loop with the model's coefficients, for ideal blocks."""
    assert not noise
    k = model.loop_coefficients(params)
    bits, _, _ = budget.ideal_loop(np.asarray(current) / k["full_scale_a"], k["a2"], k["a1"],
                                   k["c1"], k["resonator"])
    return {"bits": bits.astype(np.int8)}


def test_peak_of_the_ideal_loop():
    params = loss.without(measured_params(), loss.EFFECTS)
    levels = (-20.0, -3.0)
    table = loss.ratios(params, budget_runner, tone_bins=(61, 173), levels=levels, noise=False)
    assert table.shape == (2, 2)
    level, value = loss.peak(table, levels)
    print(f"ideal loop: {value:.2f} dB at {level} dBFS")
    assert level == -3.0
    assert 72 < value < 77


def test_paired_bootstrap_keeps_the_pairing():
    rng = np.random.default_rng(3)
    table = 10 ** (-7 - rng.uniform(0, 0.3, (5, 16)))
    spread, paired = loss.bootstrap([table, table * 0.5], draws=50)
    assert spread[0] > 0.01
    assert paired[0] == 0.0 and paired[1] == pytest.approx(0.0, abs=1e-9)
