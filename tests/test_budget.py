"""Error budget tests."""

import math

import numpy as np
import pytest

from rudel import budget
from rudel.budget import CORNERS, DESIGN, Design, Electrode


def corner(name):
    return next(item for item in CORNERS if item.name == name)


# Resistor noise

def test_resistor_noise_one_megohm_at_300_kelvin():
    assert budget.resistor_noise(1e6, 300 - 273.15) == pytest.approx(128.7e-15, rel=1e-3)


def test_resistor_noise_scales_with_resistance_and_temperature():
    base = budget.resistor_noise(375e3, 27)
    assert budget.resistor_noise(4 * 375e3, 27) == pytest.approx(base / 2)
    hot = budget.resistor_noise(375e3, 85)
    assert hot / base == pytest.approx(math.sqrt((85 + 273.15) / (27 + 273.15)))


def test_resistor_noise_rejects_non_positive_resistance():
    with pytest.raises(ValueError):
        budget.resistor_noise(0, 27)


# GBW on the case of Section V of "Comparison Study of Integrated
# Potentiostats: Resistive-TIA, Capacitive-TIA, CT Sigma-Delta Modulator":
# RF = 20 MOhm, a1 = 0.01, Fs = 128 MHz, Cp = 2 pF, Cint = 39 fF, and a
# required GBW of 52 x 12.8 MHz, listed as 660 MHz in its Table I.

def test_a1_on_the_paper_case():
    assert budget.a1_coefficient(20e6, 39e-15, 128e6) == pytest.approx(0.01, rel=0.01)


def test_required_gbw_on_the_paper_case():
    gbw = budget.required_gbw(0.01, 128e6, 39e-15, 2e-12)
    assert gbw == pytest.approx(52 * 12.8e6, rel=0.01)
    assert gbw == pytest.approx(660e6, rel=0.02)


def test_required_gbw_without_parasitic_is_ten_a1_fs():
    assert budget.required_gbw(0.01, 128e6, 39e-15, 0.0) == pytest.approx(12.8e6)


def test_required_gbw_of_the_design():
    a1 = budget.a1_coefficient(DESIGN.rdac1, DESIGN.cint, DESIGN.fs)
    assert a1 == pytest.approx(0.0521, rel=1e-3)
    gbw = budget.required_gbw(a1, DESIGN.fs, DESIGN.cint, DESIGN.cp())
    assert gbw == pytest.approx(11.73e6, rel=1e-3)


# Loop scaling

def test_rdac2_sets_the_loop_ratio():
    args = (DESIGN.rdac1, DESIGN.cint, DESIGN.r2, DESIGN.fs, DESIGN.vref, DESIGN.vcm)
    rdac2 = budget.rdac2_for_ratio(1.5, *args)
    assert rdac2 == pytest.approx(2.56e6, rel=1e-3)
    a1 = budget.a1_coefficient(DESIGN.rdac1, DESIGN.cint, DESIGN.fs)
    c1 = budget.c1_coefficient(DESIGN.r2, DESIGN.c2, DESIGN.fs)
    a2 = budget.a2_coefficient(rdac2, DESIGN.c2, DESIGN.fs, DESIGN.vref, DESIGN.vcm)
    assert a2 / (a1 * c1) == pytest.approx(1.5)


def test_xhigh_temperature_factor_of_the_kit_card():
    # (1 + tc1 (T - 25) + tc2 (T - 25)^2) against the same at 27 C, by hand
    assert budget.xhigh_temperature_factor(27) == pytest.approx(1.0)
    assert budget.xhigh_temperature_factor(0) == pytest.approx(1.0634375 / 0.9950708, rel=1e-6)
    assert budget.xhigh_temperature_factor(85) == pytest.approx(0.86152 / 0.9950708, rel=1e-6)
    assert budget.xhigh_temperature_factor(0) == pytest.approx(1.069, abs=1e-3)
    assert budget.xhigh_temperature_factor(85) == pytest.approx(0.866, abs=1e-3)


def test_double_t_without_its_first_shunt_is_a_t():
    assert budget.double_t(50e3, 1e18, 6e3, 100e3) == pytest.approx(
        budget.t_network_reff(100e3, 100e3, 6e3), rel=1e-9)
    # by hand: 100k ((1 + 50k/18k + 50k/100k)(1 + 50k/17k) + 50k/18k + 50k/100k)
    assert budget.double_t(50e3, 17e3, 18e3, 100e3) == pytest.approx(2.0137e6, rel=1e-4)


def test_double_t_output_resistance():
    # 100k + 18k || (50k + 50k || 17k), worked by hand
    assert budget.double_t_output_resistance(50e3, 17e3, 18e3, 100e3) == pytest.approx(
        113984, rel=1e-4)
    # without shunts the summing node sees the three arms in series
    assert budget.double_t_output_resistance(50e3, 1e18, 1e18, 100e3) == pytest.approx(200e3)


def test_double_t_round_trip():
    shunt = budget.double_t_second_shunt(2.03e6, 50e3, 17e3, 100e3)
    assert budget.double_t(50e3, 17e3, shunt, 100e3) == pytest.approx(2.03e6)
    with pytest.raises(ValueError):
        budget.double_t_second_shunt(0.5e6, 50e3, 17e3, 100e3)


def test_loop_ratio_follows_the_corner_rc():
    assert budget.corner_loop_ratio(2.0, corner("tt")) == pytest.approx(2.0)
    cold = budget.corner_loop_ratio(2.0, corner("ss_cold"))
    hot = budget.corner_loop_ratio(2.0, corner("ff_hot"))
    print(f"ratio 2.0 at tt: {cold:.3f} at ss_cold and {hot:.3f} at ff_hot in silicon")
    # RDAC1 Cint alone spans 2.10 : 1, the ratio with the double T 1.44 : 1
    rc = [budget.xhigh_resistance(1.0, corner(name)) * corner(name).cap_factor
          for name in ("ss_cold", "ff_hot")]
    assert rc[0] / rc[1] == pytest.approx(2.10, abs=0.01)
    assert cold / hot == pytest.approx(1.44, abs=0.01)
    assert cold == pytest.approx(2.41, abs=0.01)
    assert hot == pytest.approx(1.675, abs=0.01)
    # ngspice drops the arms' coefficient, so the simulated ratio spreads more
    simulated = [budget.corner_loop_ratio(2.0, corner(name), silicon=False)
                 for name in ("ss_cold", "ff_hot")]
    assert simulated[0] / simulated[1] > cold / hot


def test_high_po_follows_its_sheet_and_the_coefficient_that_ngspice_applies():
    assert budget.high_po_resistance(100e3, corner("tt")) == pytest.approx(100e3)
    # 1 + 0.514e-3 dT + 1.22e-6 dT^2 about 30 C, against its value at 27 C
    hot = (1 + 0.514e-3 * 55 + 1.22e-6 * 55**2) / (1 - 0.514e-3 * 3 + 1.22e-6 * 9)
    assert budget.high_po_resistance(100e3, corner("ff_hot")) == pytest.approx(
        100e3 * 277 / 325 * hot)
    cold = (1 - 0.514e-3 * 30 + 1.22e-6 * 30**2) / (1 - 0.514e-3 * 3 + 1.22e-6 * 9)
    assert budget.high_po_resistance(100e3, corner("ss_cold")) == pytest.approx(
        100e3 * 370 / 325 * cold)
    assert cold == pytest.approx(0.9872, abs=1e-4)


def test_resonator_follows_the_inverse_of_both_resistors_and_the_capacitors():
    hot = budget.corner_resonator(4e-4, corner("ff_hot"))
    high = budget.high_po_resistance(1.0, corner("ff_hot"))
    assert hot == pytest.approx(4e-4 / (0.85 * 0.86579 * high * 0.885**2), rel=1e-4)
    cold = budget.corner_resonator(4e-4, corner("ss_cold"), silicon=False)
    assert cold == pytest.approx(4e-4 / (1.15 * budget.high_po_resistance(1.0, corner("ss_cold"))
                                         * 1.115**2))
    assert budget.corner_resonator(4e-4, corner("tt")) == pytest.approx(4e-4)


def test_resonator_resistance_for_a_coefficient():
    # T^2/(g Cint R2 C2) = (97.66 ns)^2/(4e-4 x 5 pF x 100 kOhm x 0.75 pF)
    reff = budget.resonator_resistance(4e-4, 5e-12, 100e3, 0.75e-12, 10.24e6)
    assert reff == pytest.approx(63.58e6, rel=1e-3)
    g = budget.resonator_coefficient(reff, 5e-12, 100e3, 0.75e-12, 10.24e6)
    assert g == pytest.approx(4e-4)


def test_resonator_of_the_design():
    assert DESIGN.resonator_reff == pytest.approx(10e6 + 10e6 + 10e6 * 10e6 / 4.76e6)
    assert DESIGN.resonator == pytest.approx(6.20e-4, rel=1e-3)
    assert DESIGN.resonator_noise_resistance == pytest.approx(10e6 + 10e6 * 4.76e6 / 14.76e6)


def test_t_network_noise_resistance_with_the_driven_end_held():
    assert budget.t_network_noise_resistance(5e6, 10e6, 1e6) == pytest.approx(10e6 + 5e6 / 6)
    assert budget.t_network_noise_resistance(1e6, 10e6, 5e6) == pytest.approx(10e6 + 5e6 / 6)
    assert budget.t_network_noise_resistance(5e6, 1e6, 1e6) == pytest.approx(1e6 + 5e6 / 6)


def test_t_network_round_trip():
    shunt = budget.t_network_shunt(2.56e6, 100e3, 100e3)
    assert shunt == pytest.approx(4.237e3, rel=1e-3)
    assert budget.t_network_reff(100e3, 100e3, shunt) == pytest.approx(2.56e6)
    with pytest.raises(ValueError):
        budget.t_network_shunt(150e3, 100e3, 100e3)


def test_full_scale_leaves_headroom_at_res_high_and_cold():
    rdac1 = budget.xhigh_resistance(DESIGN.rdac1, corner("ss_cold"))
    assert rdac1 == pytest.approx(375e3 * 1.15 * 1.0687, rel=1e-4)
    ifs = budget.full_scale(rdac1, DESIGN.vref, DESIGN.vcm)
    assert DESIGN.input_max / ifs <= DESIGN.overload
    simulated = budget.xhigh_resistance(DESIGN.rdac1, corner("ss_cold"), silicon=False)
    assert simulated == pytest.approx(375e3 * 1.15)


def test_x2_swing_at_half_and_most_of_full_scale():
    _, x2_half = budget.state_swing(0.5)
    _, x2_most = budget.state_swing(0.8)
    assert 0.12 < x2_half < 0.18
    assert 0.18 < x2_most < 0.27


def test_corner_design_scales_the_ratio_and_the_resonator():
    hot = budget.corner_design(corner("ff_hot"))
    assert hot.loop_ratio == pytest.approx(budget.corner_loop_ratio(DESIGN.loop_ratio,
                                                                    corner("ff_hot"), silicon=False))
    assert hot.resonator == pytest.approx(budget.corner_resonator(DESIGN.resonator,
                                                                  corner("ff_hot"), silicon=False))
    assert hot.r2 == pytest.approx(budget.high_po_resistance(DESIGN.r2, corner("ff_hot")))
    cold = budget.corner_design(corner("ss_cold"), silicon=True)
    assert cold.resonator == pytest.approx(budget.corner_resonator(DESIGN.resonator,
                                                                   corner("ss_cold")))
    assert cold.rdac1 == pytest.approx(budget.xhigh_resistance(DESIGN.rdac1, corner("ss_cold")))


def test_x2_swing_over_the_levels_grows_at_fast_and_hot():
    swings = {item.name: budget.level_step_swing(budget.corner_design(item)) for item in CORNERS}
    assert swings["ss_cold"][1] < swings["tt"][1] < swings["ff_hot"][1]
    assert 0.11 < swings["tt"][1] < 0.17
    assert 0.19 < swings["ff_hot"][1] < 0.30


# Input noise

def test_resistor_terms_are_4kt_over_r_in_the_band():
    noise = budget.input_noise(corner("tt"))
    band = DESIGN.band_high - DESIGN.band_low
    assert noise.dac1 == pytest.approx(budget.resistor_noise(375e3, 27) * math.sqrt(band))
    assert noise.dummy == pytest.approx(noise.dac1 / 2)
    assert noise.dac1 == pytest.approx(59.5e-12, rel=2e-3)


def test_ota_noise_through_a_pure_capacitance():
    # Open every resistive path so the admittance is j w (Cint + Cgs + Cin)
    electrode = Electrode(rs=1e30, cdl=0.0, rct=1e30, c_input=5e-12)
    design = Design(rdac1=1e30, ota_flicker_corner=0.0)
    noise = budget.input_noise(corner("tt"), design, electrode)
    capacitance = design.cint + design.c_gs + electrode.c_input
    expected = design.ota_en * 2 * math.pi * capacitance * math.sqrt(
        (design.band_high**3 - design.band_low**3) / 3)
    assert noise.ota_thermal == pytest.approx(expected, rel=1e-3)
    assert noise.ota_flicker == 0


def test_resonator_noise_is_two_t_networks():
    noise = budget.input_noise(corner("tt"))
    band = DESIGN.band_high - DESIGN.band_low
    one = budget.resistor_noise(10e6 + 10e6 / 6, 27) * math.sqrt(band)
    assert noise.resonator == pytest.approx(math.sqrt(2) * one)
    assert noise.resonator == pytest.approx(15.07e-12, rel=5e-3)


def test_second_integrator_resistors_through_cint():
    # 2 x 4kT (1/R2 + 1/RT) R2^2 at x1, RT the double T's 114 kOhm, then
    # (2 pi Cint)^2 f^3/3 to 80 kHz: 32.4 pA at 27 C, worked by hand
    noise = budget.input_noise(corner("tt"))
    assert noise.int2_resistors == pytest.approx(32.4e-12, rel=3e-3)


def test_ota2_noise_follows_its_density_and_noise_gain():
    white = Design(ota2_flicker_corner=0.0)
    noise = budget.input_noise(corner("tt"), white)
    rdac2 = budget.dac2_output_resistance(white, corner("tt"))
    gain = 1 + white.r2 / rdac2
    expected = white.ota2_en * gain * 2 * math.pi * white.cint * math.sqrt(
        (white.band_high**3 - white.band_low**3) / 3)
    assert noise.ota2 == pytest.approx(expected, rel=1e-9)
    assert 1.8 < gain < 1.95
    doubled = budget.input_noise(corner("tt"),
                                 Design(ota2_flicker_corner=0.0, ota2_en=2 * white.ota2_en))
    assert doubled.ota2 == pytest.approx(2 * noise.ota2)
    # a flicker corner at the band edge adds 1.5 times the white power
    flicker = budget.input_noise(corner("tt"), Design(ota2_flicker_corner=white.band_high))
    assert flicker.ota2 == pytest.approx(noise.ota2 * math.sqrt(2.5), rel=1e-4)


def test_noise_total_is_the_root_sum_of_squares():
    noise = budget.input_noise(corner("ff_hot"))
    terms = noise.terms().values()
    assert noise.total == pytest.approx(math.sqrt(sum(value**2 for value in terms)))
    assert noise.total < 110e-12


# Ideal loop

def test_ideal_loop_noise_transfer_is_second_order():
    # v[n] = (u[n-1] + u[n-2])/2 + e[n] - 2 e[n-1] + e[n-2] with e = v - x2
    rng = np.random.default_rng(7)
    u = 0.4 * np.sin(2 * np.pi * np.arange(2000) / 97) + 0.05 * rng.standard_normal(2000)
    bits, _, x2 = budget.ideal_loop(u, 1.5)
    error = bits - x2
    padded_u = np.r_[0.0, 0.0, u]
    padded_e = np.r_[0.0, 0.0, error]
    predicted = (0.5 * (padded_u[1:-1] + padded_u[:-2])
                 + padded_e[2:] - 2 * padded_e[1:-1] + padded_e[:-2])
    assert np.allclose(bits, predicted, atol=1e-9)


def test_ideal_loop_tracks_a_dc_input():
    for level in (0.3, -0.45):
        bits, _, _ = budget.ideal_loop(np.full(4000, level), 1.5)
        assert bits[100:].mean() == pytest.approx(level, abs=2e-3)


def test_loop_propagator_without_resonator_is_two_integrators():
    transition, drive = budget.loop_propagator(0.05, 1.3, 0.0)
    assert np.allclose(transition, [[1, 0], [1.3, 1]])
    assert np.allclose(drive, [[1, 0], [0.65, 1]])


def test_loop_propagator_turns_at_the_square_root_of_g():
    transition, _ = budget.loop_propagator(0.05, 1.3, 4e-4)
    angles = np.angle(np.linalg.eigvals(transition))
    assert sorted(angles) == pytest.approx([-0.02, 0.02], rel=1e-9)
    assert np.linalg.det(transition) == pytest.approx(1.0)
    with pytest.raises(ValueError):
        budget.loop_propagator(0.05, 1.3, -4e-4)


def _fine_loop(u, a2, a1, c1, resonator, substeps=200):
    # Runge-Kutta on x1' = a1 (u - v) - (g/c1) x2, x2' = c1 x1 - a2 v
    x = np.zeros(2)
    bits = []
    states = []
    h = 1.0 / substeps

    def slope(state, value, v):
        return np.array([a1 * (value - v) - resonator / c1 * state[1], c1 * state[0] - a2 * v])

    for value in u:
        v = 1.0 if x[1] >= 0 else -1.0
        bits.append(v)
        states.append(x.copy())
        for _ in range(substeps):
            k1 = slope(x, value, v)
            k2 = slope(x + h / 2 * k1, value, v)
            k3 = slope(x + h / 2 * k2, value, v)
            k4 = slope(x + h * k3, value, v)
            x = x + h / 6 * (k1 + 2 * k2 + 2 * k3 + k4)
    return np.array(bits), np.array(states)


def test_ideal_loop_matches_the_continuous_time_loop():
    rng = np.random.default_rng(3)
    u = 0.5 * np.sin(2 * np.pi * np.arange(300) / 37) + 0.1 * rng.standard_normal(300)
    a1, c1 = 0.05, 1.3
    a2 = 1.8 * a1 * c1
    bits, x1, x2 = budget.ideal_loop(u, a2, a1, c1, resonator=3e-3)
    fine_bits, fine_states = _fine_loop(u, a2, a1, c1, 3e-3)
    assert np.array_equal(bits, fine_bits)
    assert np.allclose(x1, fine_states[:, 0], atol=1e-10)
    assert np.allclose(x2, fine_states[:, 1], atol=1e-10)
    # the resonator moves the states measurably over this record
    _, plain_x1, _ = budget.ideal_loop(u, a2, a1, c1)
    assert np.abs(plain_x1 - x1).max() > 1e-4


def test_resonator_raises_the_ideal_peak_at_a_low_ratio():
    _, plain = budget.peak(budget.sqnr_sweep(1.3))
    _, closed = budget.peak(budget.sqnr_sweep(1.3, resonator=8e-4))
    print(f"peak SQNR at r = 1.3: {plain:.2f} dB plain, {closed:.2f} dB with g = 8e-4")
    assert 68.5 < plain < 71.0
    assert 72.0 < closed < 75.0
    assert closed - plain > 2.5


def test_ideal_loop_peak_sqnr_near_72_db():
    level, sqnr = budget.peak(budget.sqnr_sweep(1.5))
    print(f"peak SQNR {sqnr:.2f} dB at {level:.1f} dBFS")
    assert 70.5 < sqnr < 73.5
    assert -6 <= level <= -1.5


def test_sqnr_rejects_a_tone_outside_the_band():
    bits = np.ones(1024)
    with pytest.raises(ValueError):
        budget.sqnr_db(bits, 2, 8)
    with pytest.raises(ValueError):
        budget.sqnr_db(bits, 7, 8)


def test_peak_picks_the_highest_in_either_order():
    assert budget.peak([(-3.0, 70.0), (-2.5, 71.0)]) == (-2.5, 71.0)
    assert budget.peak([(-2.5, 71.0), (-3.0, 70.0)]) == (-2.5, 71.0)
    with pytest.raises(ValueError):
        budget.peak([])


def test_sndr_combines_quantization_and_input_noise():
    assert budget.sndr_with_noise(72.0, -3.0, 1.6e-6, 0.0) == pytest.approx(72.0)
    signal_rms = 10 ** (-3 / 20) * 1.6e-6 / math.sqrt(2)
    noise = signal_rms * 10 ** (-72 / 20)
    assert budget.sndr_with_noise(72.0, -3.0, 1.6e-6, noise) == pytest.approx(72 - 10 * math.log10(2))


def test_budget_report_runs_clean(capsys):
    assert budget.main() == 0
    text = capsys.readouterr().out
    assert "error:" not in text
    assert "OTA1 GBW required" in text
