"""RUDEL error budget."""

import math
import sys
from dataclasses import dataclass, replace

import numpy as np

BOLTZMANN = 1.380649e-23
ZERO_CELSIUS = 273.15
NOMINAL_TEMP_C = 27.0

# Body temperature coefficient of res_xhigh_po in the kit's combined model card
# ngspice drops it on the behavioural body, so every simulation sees the 27 C
# value, and the silicon factor is applied here by hand.
XHIGH_TC1 = -2.47e-3
XHIGH_TC2 = 2.7e-6
XHIGH_TNOM_C = 25.0

# Body temperature coefficient of res_high_po (R2 and DAC2 of rudel_int2) in
# the same card; ngspice applies it, so it holds in simulation and silicon.
HIGH_TC1 = 0.514e-3
HIGH_TC2 = 1.22e-6
HIGH_TNOM_C = 30.0


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp_c: float
    res_factor: float
    cap_factor: float
    # res_high_po sheet at the corner, 370 and 277 against 325 ohm/sq
    high_res_factor: float


CORNERS = (
    Corner("tt", "tt", 1.80, 27.0, 1.00, 1.000, 1.0),
    Corner("ss_cold", "ss", 1.62, 0.0, 1.15, 1.115, 370.0 / 325.0),
    Corner("ff_hot", "ff", 1.98, 85.0, 0.85, 0.885, 277.0 / 325.0),
)


@dataclass(frozen=True)
class Electrode:
    rs: float = 10e3
    cdl: float = 20e-12
    rct: float = 1e6
    c_input: float = 5e-12


ELECTRODE = Electrode()


@dataclass(frozen=True)
class Design:
    # SI units throughout
    fs: float = 10.24e6
    band_low: float = 0.1
    band_high: float = 80e3
    vcm: float = 0.6
    vref: float = 1.2
    rdac1: float = 375e3
    dummy_ratio: int = 4
    cint: float = 5e-12
    r2: float = 100e3
    c2: float = 0.75e-12
    loop_ratio: float = 1.89
    resonator_x2_arm: float = 10e6
    resonator_shunt: float = 4.76e6
    resonator_input_arm: float = 10e6
    # DAC2, a double T from dac: two res_xhigh_po arms, each with a
    # res_high_po shunt to vcm after it, then a res_high_po arm into the
    # summing node; the second shunt sets the value
    dac2_xhigh_arm: float = 50e3
    dac2_first_shunt: float = 17e3
    dac2_output_arm: float = 100e3
    c_gs: float = 1e-12
    gbw_factor: float = 10.0
    ota_en: float = 10e-9
    ota_flicker_corner: float = 5e3
    # OTA2, differential input, as its long sinks and 32/1 pair give it
    ota2_en: float = 26e-9
    ota2_flicker_corner: float = 55e3
    input_max: float = 1e-6
    overload: float = 0.8
    sndr_min: float = 70.0
    ideal_margin: float = 2.0

    @property
    def osr(self):
        return self.fs / (2 * self.band_high)

    @property
    def rdummy(self):
        return self.dummy_ratio * self.rdac1

    def cp(self, electrode=ELECTRODE):
        return electrode.c_input + self.c_gs

    @property
    def resonator_reff(self):
        return t_network_reff(self.resonator_x2_arm, self.resonator_input_arm,
                              self.resonator_shunt)

    @property
    def resonator(self):
        return resonator_coefficient(self.resonator_reff, self.cint, self.r2, self.c2, self.fs)

    @property
    def resonator_noise_resistance(self):
        return t_network_noise_resistance(self.resonator_x2_arm, self.resonator_input_arm,
                                          self.resonator_shunt)


DESIGN = Design()

# Ideal loop sweep
SWEEP_CLOCKS = 2**16
SWEEP_TONE_BINS = (61, 173)
SWEEP_DBFS = tuple(np.arange(-6.0, -1.49, 0.5))
SIGNAL_GUARD_BINS = 3


# Components

def resistor_noise(r_ohm, temp_c):
    """Current noise density of a resistor, A/rtHz."""
    if r_ohm <= 0:
        raise ValueError(f"resistance must be positive, got {r_ohm}")
    return math.sqrt(4 * BOLTZMANN * (temp_c + ZERO_CELSIUS) / r_ohm)


def xhigh_temperature_factor(temp_c):
    """Silicon res_xhigh_po body at temp_c against its value at 27 C."""
    return _temperature_factor(temp_c, XHIGH_TC1, XHIGH_TC2, XHIGH_TNOM_C)


def _temperature_factor(temp_c, tc1, tc2, tnom_c):
    """A resistor body at temp_c against its value at 27 C, from its model card."""
    def body(temp):
        delta = temp - tnom_c
        return 1 + tc1 * delta + tc2 * delta**2
    return body(temp_c) / body(NOMINAL_TEMP_C)


def xhigh_resistance(nominal_ohm, corner, silicon=True):
    """res_xhigh_po value at a corner; silicon adds the temperature coefficient."""
    value = nominal_ohm * corner.res_factor
    if silicon:
        value *= xhigh_temperature_factor(corner.temp_c)
    return value


def high_po_resistance(nominal_ohm, corner):
    """res_high_po value at a corner, its temperature coefficient included."""
    return nominal_ohm * corner.high_res_factor * _temperature_factor(
        corner.temp_c, HIGH_TC1, HIGH_TC2, HIGH_TNOM_C)


def full_scale(rdac1_ohm, vref, vcm):
    return (vref - vcm) / rdac1_ohm


def a1_coefficient(rdac1_ohm, cint, fs):
    return 1 / (rdac1_ohm * cint * fs)


def c1_coefficient(r2_ohm, c2, fs):
    return 1 / (r2_ohm * c2 * fs)


def a2_coefficient(rdac2_ohm, c2, fs, vref, vcm):
    """DAC2 step on x2 in units of the DAC1 swing (vref - vcm)."""
    return vref / ((vref - vcm) * rdac2_ohm * c2 * fs)


def rdac2_for_ratio(ratio, rdac1_ohm, cint, r2_ohm, fs, vref, vcm):
    """Differential DAC2 resistance that sets a2/(a1 c1) to ratio."""
    return vref / (vref - vcm) * rdac1_ohm * cint * r2_ohm * fs / ratio


def double_t(xhigh_arm, first_shunt, second_shunt, output_arm):
    """Transresistance of DAC2's double T into a virtual ground.

    dac drives the first arm to a node shunted to vcm, the second arm to a
    node shunted again, and the output arm into the summing node.
    """
    load = 1 / second_shunt + 1 / output_arm
    return output_arm * ((1 + xhigh_arm * load) * (1 + xhigh_arm / first_shunt)
                         + xhigh_arm * load)


def double_t_output_resistance(xhigh_arm, first_shunt, second_shunt, output_arm):
    """Resistance that the double T shows at the summing node with dac held."""
    first = 1 / (1 / xhigh_arm + 1 / first_shunt)
    second = 1 / (1 / second_shunt + 1 / (xhigh_arm + first))
    return output_arm + second


def double_t_second_shunt(reff, xhigh_arm, first_shunt, output_arm):
    """Second shunt of the double T whose transresistance is reff."""
    gain = 1 + xhigh_arm / first_shunt
    load = (reff / output_arm - gain) / (xhigh_arm * gain + xhigh_arm)
    if load <= 1 / output_arm:
        raise ValueError("transresistance too low for the double T's arms and first shunt")
    return 1 / (load - 1 / output_arm)


def dac2_reff(design):
    """DAC2's transresistance for the design's loop ratio."""
    return rdac2_for_ratio(design.loop_ratio, design.rdac1, design.cint, design.r2, design.fs,
                           design.vref, design.vcm)


def dac2_arms(design, corner, silicon=True):
    """DAC2's first arm, first shunt, second shunt and output arm at a corner."""
    second = double_t_second_shunt(dac2_reff(design), design.dac2_xhigh_arm,
                                   design.dac2_first_shunt, design.dac2_output_arm)
    xhigh = xhigh_resistance(1.0, corner, silicon)
    high = high_po_resistance(1.0, corner)
    return (design.dac2_xhigh_arm * xhigh, design.dac2_first_shunt * high, second * high,
            design.dac2_output_arm * high)


def dac2_resistance(design, corner=None, silicon=True):
    """DAC2's transresistance for the design's ratio, at a corner if one is given."""
    if corner is None:
        return dac2_reff(design)
    return double_t(*dac2_arms(design, corner, silicon))


def dac2_output_resistance(design, corner, silicon=True):
    """DAC2's resistance seen from the summing node at a corner."""
    return double_t_output_resistance(*dac2_arms(design, corner, silicon))


def corner_loop_ratio(ratio, corner, silicon=True, design=None):
    """a2/(a1 c1) at a corner; it goes as RDAC1 Cint R2/RDAC2.

    DAC2's arms from dac are res_xhigh_po, like RDAC1, and the double T's
    value goes as about their 1.45th power over its res_high_po shunts, so
    RDAC2 takes out RDAC1's spread and part of Cint's.
    """
    design = DESIGN if design is None else design
    resistance = xhigh_resistance(1.0, corner, silicon)
    dac2 = dac2_resistance(design, corner, silicon) / dac2_resistance(design)
    return ratio * resistance * corner.cap_factor * high_po_resistance(1.0, corner) / dac2


def corner_resonator(resonator, corner, silicon=True):
    """Resonator coefficient at a corner; it goes as 1/(Rres Cint R2 C2).

    Rres is res_xhigh_po and R2 res_high_po.
    """
    resistances = xhigh_resistance(1.0, corner, silicon) * high_po_resistance(1.0, corner)
    return resonator / (resistances * corner.cap_factor**2)


def resonator_coefficient(reff_ohm, cint, r2_ohm, c2, fs):
    """Resonator g in the loop's own units, x1 += u - v - g x2 a clock with a1 = c1 = 1.

    Each T-network carries x2/(2 Reff) into one input of the first integrator,
    with opposite signs at iin and idum, so x1 moves by x2/(Reff Cint) a second.
    """
    return 1 / (reff_ohm * cint * r2_ohm * c2 * fs**2)


def resonator_resistance(resonator, cint, r2_ohm, c2, fs):
    """Effective resistance of each resonator T-network for a coefficient g."""
    return 1 / (resonator * cint * r2_ohm * c2 * fs**2)


def t_network_noise_resistance(driven_arm, output_arm, shunt):
    """Resistance whose 4kT/R the T-network injects at its output with its driven end held."""
    return output_arm + driven_arm * shunt / (driven_arm + shunt)


def t_network_shunt(reff, arm_a, arm_b):
    """Shunt of a T-network whose effective resistance is reff."""
    if reff <= arm_a + arm_b:
        raise ValueError("effective resistance must exceed the two arms")
    return arm_a * arm_b / (reff - arm_a - arm_b)


def t_network_reff(arm_a, arm_b, shunt):
    return arm_a + arm_b + arm_a * arm_b / shunt


def required_gbw(a1, fs, cint, cp, factor=10.0):
    """Integrator GBW that keeps the loop filter undisturbed against Cp."""
    return factor * a1 * fs * (cint + cp) / cint


# Input noise

def electrode_admittance(freq, electrode=ELECTRODE):
    """Randles cell with its input capacitance, seen from the input node."""
    omega = 2j * np.pi * np.asarray(freq, dtype=float)
    double_layer = electrode.rct / (1 + omega * electrode.rct * electrode.cdl)
    return omega * electrode.c_input + 1 / (electrode.rs + double_layer)


def input_admittance(freq, rdac1_ohm, cint, design=DESIGN, electrode=ELECTRODE):
    """Admittance that turns OTA1's voltage noise into input current noise."""
    omega = 2j * np.pi * np.asarray(freq, dtype=float)
    return (1 / rdac1_ohm + omega * (cint + design.c_gs)
            + electrode_admittance(freq, electrode))


@dataclass(frozen=True)
class NoiseBudget:
    dac1: float
    dummy: float
    ota_thermal: float
    ota_flicker: float
    int2_resistors: float
    ota2: float
    resonator: float = 0.0

    @property
    def total(self):
        return math.sqrt(sum(value**2 for value in self.terms().values()))

    def terms(self):
        return {"DAC1 array": self.dac1, "dummy array": self.dummy,
                "resonator": self.resonator,
                "OTA1 thermal": self.ota_thermal, "OTA1 flicker": self.ota_flicker,
                "R2 and DAC2": self.int2_resistors, "OTA2": self.ota2}


def input_noise(corner, design=DESIGN, electrode=ELECTRODE, silicon=True, points=4000):
    """Input-referred rms noise current in the band, term by term."""
    rdac1 = xhigh_resistance(design.rdac1, corner, silicon)
    rdummy = xhigh_resistance(design.rdummy, corner, silicon)
    cint = design.cint * corner.cap_factor
    bandwidth = design.band_high - design.band_low

    # resistor arrays, white
    dac1 = resistor_noise(rdac1, corner.temp_c) * math.sqrt(bandwidth)
    dummy = resistor_noise(rdummy, corner.temp_c) * math.sqrt(bandwidth)

    # resonator, one T-network into each input
    rresonator = xhigh_resistance(design.resonator_noise_resistance, corner, silicon)
    resonator = resistor_noise(rresonator, corner.temp_c) * math.sqrt(2 * bandwidth)

    # OTA1 through the input admittance, integrated on a log grid
    freq = np.geomspace(design.band_low, design.band_high, points)
    gain = np.abs(input_admittance(freq, rdac1, cint, design, electrode))**2
    thermal = design.ota_en**2 * gain
    flicker = thermal * design.ota_flicker_corner / freq
    ota_thermal = math.sqrt(np.trapezoid(thermal, freq))
    ota_flicker = math.sqrt(np.trapezoid(flicker, freq))

    # second integrator at its summing nodes, referred to x1 through R2 and
    # to the input through Cint, whose current is the input's
    r2 = high_po_resistance(design.r2, corner)
    rdac2 = dac2_output_resistance(design, corner, silicon)
    noise_gain = 1 + r2 / rdac2
    low, high = design.band_low, design.band_high
    cubic = (2 * math.pi * cint)**2 * (high**3 - low**3) / 3
    square = (2 * math.pi * cint)**2 * (high**2 - low**2) / 2
    x1_resistors = 2 * (resistor_noise(r2, corner.temp_c)**2
                        + resistor_noise(rdac2, corner.temp_c)**2) * r2**2
    int2_resistors = math.sqrt(x1_resistors * cubic)
    ota2 = design.ota2_en * noise_gain * math.sqrt(cubic + design.ota2_flicker_corner * square)

    return NoiseBudget(dac1, dummy, ota_thermal, ota_flicker, int2_resistors, ota2, resonator)


# Ideal loop

def loop_propagator(a1=1.0, c1=1.0, resonator=0.0):
    """Exact state map of the continuous-time loop over one clock.

    Returns (transition, drive) with state[n+1] = transition @ state[n] +
    drive @ (a1 (u - v), -a2 v), for inputs held over the clock (NRZ).
    Inside a clock x1' = a1 (u - v) - (g/c1) x2 and x2' = c1 x1 - a2 v, so
    the states turn at sqrt(g) radians a clock.
    """
    if resonator < 0:
        raise ValueError(f"a resonator needs g >= 0, got {resonator}")
    angle = math.sqrt(resonator)
    leak = resonator / c1
    # sin(w)/w and (1 - cos(w))/w^2, written to stay exact as w goes to 0
    sine = math.sin(angle) / angle if angle else 1.0
    half = 2 * math.sin(angle / 2)**2 / angle**2 if angle else 0.5
    cosine = math.cos(angle)
    transition = np.array([[cosine, -leak * sine], [c1 * sine, cosine]])
    drive = np.array([[sine, -leak * half], [c1 * half, sine]])
    return transition, drive


def ideal_loop(u, a2, a1=1.0, c1=1.0, resonator=0.0):
    """CT second-order CIFB loop with an NRZ DAC, sampled once a clock.

    x1 integrates a1 (u - v) over the clock, x2 integrates c1 x1 and takes a2 v,
    and v = sign(x2) at the clock edge. The resonator feeds g x2 back into x1
    (g in units of a1 = c1 = 1). With a1 = c1 = 1, a2 = 1.5 and g = 0 the noise
    transfer function is exactly (1 - 1/z)^2.
    """
    samples = np.asarray(u, dtype=float)
    if samples.ndim != 1 or samples.size == 0:
        raise ValueError("input must be a non-empty 1-D sequence")
    transition, drive = loop_propagator(a1, c1, resonator)
    (t11, t12), (t21, t22) = transition.tolist()
    (d11, d12), (d21, d22) = drive.tolist()
    bits = np.empty(samples.size)
    x1_trace = np.empty(samples.size)
    x2_trace = np.empty(samples.size)
    x1 = 0.0
    x2 = 0.0
    for n, value in enumerate(samples.tolist()):
        v = 1.0 if x2 >= 0 else -1.0
        bits[n] = v
        x1_trace[n] = x1
        x2_trace[n] = x2
        step = a1 * (value - v)
        feedback = -a2 * v
        x1, x2 = (t11 * x1 + t12 * x2 + d11 * step + d12 * feedback,
                  t21 * x1 + t22 * x2 + d21 * step + d22 * feedback)
    return bits, x1_trace, x2_trace


def sqnr_db(bits, tone_bin, band_bin, guard=SIGNAL_GUARD_BINS):
    """Signal to in-band noise of a Hann-windowed record, DC bins left out."""
    bits = np.asarray(bits, dtype=float)
    if not (guard < tone_bin - guard and tone_bin + guard <= band_bin <= bits.size // 2):
        raise ValueError("tone must sit inside the band, clear of DC")
    spectrum = np.abs(np.fft.rfft(bits * np.hanning(bits.size)))**2
    signal = spectrum[tone_bin - guard:tone_bin + guard + 1].sum()
    noise_bins = np.r_[guard:tone_bin - guard, tone_bin + guard + 1:band_bin + 1]
    return 10 * math.log10(signal / spectrum[noise_bins].sum())


def ideal_loop_sqnr(a2, dbfs, tone_bin, clocks=SWEEP_CLOCKS, osr=64, resonator=0.0):
    amplitude = 10 ** (dbfs / 20)
    u = amplitude * np.sin(2 * np.pi * tone_bin * np.arange(clocks) / clocks)
    bits, _, _ = ideal_loop(u, a2, resonator=resonator)
    return sqnr_db(bits, tone_bin, int(clocks / (2 * osr)))


def sqnr_sweep(a2, dbfs=SWEEP_DBFS, tone_bins=SWEEP_TONE_BINS, clocks=SWEEP_CLOCKS, osr=64,
               resonator=0.0):
    """SQNR against amplitude, noise power averaged over the tones."""
    result = []
    for level in dbfs:
        noise = [10 ** (-ideal_loop_sqnr(a2, level, k, clocks, osr, resonator) / 10)
                 for k in tone_bins]
        result.append((float(level), -10 * math.log10(sum(noise) / len(noise))))
    return result


def peak(sweep):
    """Highest SQNR of a sweep as (dbfs, sqnr_db)."""
    if not sweep:
        raise ValueError("empty sweep")
    return max(sweep, key=lambda item: item[1])


def sndr_with_noise(sqnr, dbfs, ifs, noise_rms):
    """SNDR of a tone at dbfs of ifs with quantization and input noise."""
    signal = (10 ** (dbfs / 20) * ifs) ** 2 / 2
    return 10 * math.log10(signal / (signal * 10 ** (-sqnr / 10) + noise_rms**2))


def state_swing(level, design=DESIGN, clocks=4096, settle=256):
    """Peak differential x1 and x2 in volts for a DC input at level of full scale."""
    a1 = a1_coefficient(design.rdac1, design.cint, design.fs)
    c1 = c1_coefficient(design.r2, design.c2, design.fs)
    _, x1, x2 = ideal_loop(np.full(clocks, level), design.loop_ratio * a1 * c1, a1, c1,
                           design.resonator)
    unit = design.vref - design.vcm
    return unit * np.abs(x1[settle:]).max(), unit * np.abs(x2[settle:]).max()


def corner_design(corner, design=None, silicon=False):
    """The design with every resistor and capacitor at a corner."""
    design = DESIGN if design is None else design
    resistance = xhigh_resistance(1.0, corner, silicon)
    capacitance = corner.cap_factor
    return replace(design, rdac1=design.rdac1 * resistance,
                   r2=high_po_resistance(design.r2, corner),
                   cint=design.cint * capacitance, c2=design.c2 * capacitance,
                   loop_ratio=corner_loop_ratio(design.loop_ratio, corner, silicon, design),
                   resonator_x2_arm=design.resonator_x2_arm * resistance,
                   resonator_shunt=design.resonator_shunt * resistance,
                   resonator_input_arm=design.resonator_input_arm * resistance)


def level_step_swing(design=DESIGN, level=0.5, clocks=250, settle=10):
    """Peak differential x1 and x2 in volts over the mod bench's levels, -level then +level."""
    a1 = a1_coefficient(design.rdac1, design.cint, design.fs)
    c1 = c1_coefficient(design.r2, design.c2, design.fs)
    u = np.r_[np.full(clocks, -level), np.full(clocks, level)]
    _, x1, x2 = ideal_loop(u, design.loop_ratio * a1 * c1, a1, c1, design.resonator)
    unit = design.vref - design.vcm
    return unit * np.abs(x1[settle:]).max(), unit * np.abs(x2[settle:]).max()


# Report

def _row(label, values, unit=""):
    cells = "".join(f"{value:>12}" for value in values)
    return f"  {label:<30}{cells}  {unit}".rstrip()


def main():
    design = DESIGN
    failures = []

    # loop coefficients
    a1 = a1_coefficient(design.rdac1, design.cint, design.fs)
    c1 = c1_coefficient(design.r2, design.c2, design.fs)
    rdac2 = rdac2_for_ratio(design.loop_ratio, design.rdac1, design.cint, design.r2,
                            design.fs, design.vref, design.vcm)
    a2 = a2_coefficient(rdac2, design.c2, design.fs, design.vref, design.vcm)
    second_shunt = double_t_second_shunt(rdac2, design.dac2_xhigh_arm, design.dac2_first_shunt,
                                         design.dac2_output_arm)
    ifs = full_scale(design.rdac1, design.vref, design.vcm)
    cp = design.cp()
    gbw = required_gbw(a1, design.fs, design.cint, cp, design.gbw_factor)
    x1_step = ifs / (design.cint * design.fs)

    print("RUDEL error budget")
    print(f"  fs {design.fs / 1e6:.2f} MHz, band {design.band_low:g} Hz to "
          f"{design.band_high / 1e3:g} kHz, OSR {design.osr:.0f}")
    print()
    print("Fixed values")
    print(_row("Cint", [f"{design.cint * 1e12:.2f}"], "pF"))
    print(_row("RDAC1", [f"{design.rdac1 / 1e3:.1f}"], "kOhm"))
    print(_row("full scale IFS", [f"{ifs * 1e6:.3f}"], "uA"))
    print(_row("a1 = 1/(RDAC1 Cint fs)", [f"{a1:.4f}"]))
    print(_row("x1 step at full scale", [f"{x1_step * 1e3:.2f}"], "mV per clock"))
    print(_row("dummy array", [f"{design.rdummy / 1e6:.3f}"], "MOhm"))
    print(_row("R2", [f"{design.r2 / 1e3:.1f}"], "kOhm"))
    print(_row("C2", [f"{design.c2 * 1e12:.2f}"], "pF"))
    print(_row("c1 = 1/(R2 C2 fs)", [f"{c1:.4f}"]))
    print(_row("RDAC2 effective", [f"{rdac2 / 1e6:.3f}"], "MOhm"))
    print(_row("a2", [f"{a2:.4f}"]))
    print(_row("a2/(a1 c1)", [f"{a2 / (a1 * c1):.3f}"]))
    print(_row("DAC2 arms from dac, xhigh", [f"{design.dac2_xhigh_arm / 1e3:.1f}"], "kOhm each"))
    print(_row("DAC2 first shunt to vcm", [f"{design.dac2_first_shunt / 1e3:.3f}"], "kOhm"))
    print(_row("DAC2 second shunt to vcm", [f"{second_shunt / 1e3:.3f}"], "kOhm"))
    print(_row("DAC2 arm into the summing node", [f"{design.dac2_output_arm / 1e3:.1f}"], "kOhm"))
    print(_row("resonator T, arm from x2", [f"{design.resonator_x2_arm / 1e6:.2f}"], "MOhm"))
    print(_row("resonator T, shunt to vcm", [f"{design.resonator_shunt / 1e6:.2f}"], "MOhm"))
    print(_row("resonator T, arm into iin", [f"{design.resonator_input_arm / 1e6:.2f}"], "MOhm"))
    print(_row("resonator T effective", [f"{design.resonator_reff / 1e6:.2f}"], "MOhm"))
    print(_row("resonator T noise resistance", [f"{design.resonator_noise_resistance / 1e6:.2f}"],
               "MOhm"))
    print(_row("g = 1/(Rres Cint R2 C2 fs^2)", [f"{design.resonator:.3e}"]))
    print(_row("Cp (5 pF input, Cgs)", [f"{cp * 1e12:.2f}"], "pF"))
    print(_row("OTA1 GBW required", [f"{gbw / 1e6:.2f}"], "MHz"))
    print(_row("OTA1 en, flicker corner", [f"{design.ota_en * 1e9:.1f}",
                                           f"{design.ota_flicker_corner / 1e3:.1f}"],
               "nV/rtHz, kHz"))
    if design.r2 < 100e3:
        failures.append("R2 below 100 kOhm")

    # state swings
    print()
    print("State swing, differential peak")
    print(_row("input, of full scale", ["x1", "x2"]))
    for level in (0.5, -0.5, 0.8):
        x1_peak, x2_peak = state_swing(level, design)
        print(_row(f"{level:+.1f}", [f"{x1_peak * 1e3:.1f}", f"{x2_peak * 1e3:.1f}"], "mV"))

    # the mod bench's levels at each corner's simulated values
    print()
    print("State swing over the mod bench's -0.5 and +0.5 levels, as simulated")
    print(_row("", [corner.name for corner in CORNERS]))
    swings = [level_step_swing(corner_design(corner, design)) for corner in CORNERS]
    print(_row("x1 peak", [f"{x1_peak * 1e3:.1f}" for x1_peak, _ in swings], "mV"))
    print(_row("x2 peak", [f"{x2_peak * 1e3:.1f}" for _, x2_peak in swings], "mV"))

    # full scale and overload per corner
    print()
    print("Full scale per corner")
    print(_row("", [corner.name for corner in CORNERS]))
    sim = [xhigh_resistance(design.rdac1, corner, silicon=False) for corner in CORNERS]
    chip = [xhigh_resistance(design.rdac1, corner) for corner in CORNERS]
    print(_row("RDAC1 as simulated", [f"{value / 1e3:.1f}" for value in sim], "kOhm"))
    print(_row("RDAC1 in silicon", [f"{value / 1e3:.1f}" for value in chip], "kOhm"))
    ifs_sim = [full_scale(value, design.vref, design.vcm) for value in sim]
    ifs_chip = [full_scale(value, design.vref, design.vcm) for value in chip]
    print(_row("IFS as simulated", [f"{value * 1e6:.3f}" for value in ifs_sim], "uA"))
    print(_row("IFS in silicon", [f"{value * 1e6:.3f}" for value in ifs_chip], "uA"))
    loads = [design.input_max / value for value in ifs_chip]
    print(_row("1 uA of IFS in silicon", [f"{value:.3f}" for value in loads],
               f"limit {design.overload}"))
    for corner, load in zip(CORNERS, loads):
        if load > design.overload:
            failures.append(f"1 uA is {load:.3f} of full scale at {corner.name}")
    gbws = [required_gbw(a1_coefficient(value, design.cint * corner.cap_factor, design.fs),
                         design.fs, design.cint * corner.cap_factor, cp, design.gbw_factor)
            for value, corner in zip(chip, CORNERS)]
    print(_row("OTA1 GBW required", [f"{value / 1e6:.2f}" for value in gbws], "MHz"))

    # noise per corner
    print()
    print("Input noise, 0.1 Hz to 80 kHz, silicon resistor values")
    print(_row("", [corner.name for corner in CORNERS]))
    budgets = [input_noise(corner, design) for corner in CORNERS]
    for label in budgets[0].terms():
        print(_row(label, [f"{budget.terms()[label] * 1e12:.1f}" for budget in budgets], "pA"))
    print(_row("total", [f"{budget.total * 1e12:.1f}" for budget in budgets], "pA"))
    simulated = [input_noise(corner, design, silicon=False) for corner in CORNERS]
    print(_row("total as simulated", [f"{budget.total * 1e12:.1f}" for budget in simulated],
               "pA, ngspice resistor values"))

    # ideal loop
    print()
    print(f"Ideal loop, {SWEEP_CLOCKS} clocks, Hann window, tones at bins "
          f"{SWEEP_TONE_BINS[0]} and {SWEEP_TONE_BINS[1]}")
    sweeps = {}

    def sweep(ratio, resonator):
        key = (round(ratio, 9), round(resonator, 15))
        if key not in sweeps:
            sweeps[key] = sqnr_sweep(ratio, resonator=resonator)
        return sweeps[key]

    for ratio, resonator in ((1.5, 0.0), (design.loop_ratio, 0.0),
                             (design.loop_ratio, design.resonator)):
        level, value = peak(sweep(ratio, resonator))
        print(_row(f"peak SQNR, r = {ratio:g}, g = {resonator:.2e}",
                   [f"{value:.1f}", f"{level:.1f}"], "dB at dBFS"))
        sys.stdout.flush()

    # the loop ratio follows R C and the resonator 1/(R C)^2 at each corner
    print()
    print("Loop ratio r = a2/(a1 c1) and resonator g per corner")
    print(_row("", [corner.name for corner in CORNERS]))
    ratios = {}
    resonators = {}
    for label, silicon in (("silicon", True), ("as simulated", False)):
        ratios[label] = [corner_loop_ratio(design.loop_ratio, corner, silicon) for corner in CORNERS]
        resonators[label] = [corner_resonator(design.resonator, corner, silicon) for corner in CORNERS]
        print(_row(f"r, {label}", [f"{value:.3f}" for value in ratios[label]]))
        print(_row(f"g, {label}", [f"{value * 1e4:.2f}" for value in resonators[label]], "x 1e-4"))
        plain = [peak(sweep(ratio, 0.0))[1] for ratio in ratios[label]]
        print(_row(f"peak SQNR, {label}, g = 0", [f"{value:.1f}" for value in plain], "dB"))
        closed = [peak(sweep(ratio, resonator))[1]
                  for ratio, resonator in zip(ratios[label], resonators[label])]
        print(_row(f"peak SQNR, {label}", [f"{value:.1f}" for value in closed], "dB"))
        for corner, value in zip(CORNERS, closed):
            if value < design.sndr_min + design.ideal_margin:
                failures.append(f"ideal peak SQNR {value:.1f} dB {label} at {corner.name} leaves "
                                f"less than {design.ideal_margin:g} dB over {design.sndr_min:g} dB")
        sys.stdout.flush()

    # centre the nominal ratio on the silicon spread
    print()
    print("Peak SQNR in silicon against the nominal ratio, with the resonator")
    print(_row("nominal r", [corner.name for corner in CORNERS] + ["worst"]))
    for nominal in (1.6, 1.8, 2.0, 2.2):
        values = [peak(sweep(corner_loop_ratio(nominal, corner),
                             corner_resonator(design.resonator, corner)))[1] for corner in CORNERS]
        print(_row(f"{nominal:g}", [f"{value:.1f}" for value in values + [min(values)]], "dB"))
        sys.stdout.flush()

    # SNDR left by the noise budget
    print()
    print("Peak SNDR with the input noise")
    print(_row("", [corner.name for corner in CORNERS]))
    rows = {"silicon": (ifs_chip, budgets), "as simulated": (ifs_sim, simulated)}
    for label, (scales, noises) in rows.items():
        values = []
        for scale, budget, ratio, resonator in zip(scales, noises, ratios[label], resonators[label]):
            values.append(max(sndr_with_noise(sqnr, level, scale, budget.total)
                              for level, sqnr in sweep(ratio, resonator)))
        print(_row(f"SNDR, {label}", [f"{value:.1f}" for value in values], "dB"))

    for failure in failures:
        print(f"error: {failure}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
