"""The modulator's loop, one clock at a time, with the errors and noise of its blocks."""

import math
from dataclasses import dataclass

import numpy as np

from model import folding

# normalised to the reference, +-0.3 V about VCM
VREF = 0.3

CS1 = 4e-12
CI1 = 16e-12
CS2 = 0.5e-12
CD2 = 0.25e-12
CI2 = 2e-12
A1 = CS1 / CI1
A2 = CS2 / CI2
B2 = CD2 / CI2

CLOCK = 256e3
PERIOD = 1.0 / CLOCK
PHASE = 1.9e-6

BOLTZMANN = 1.380649e-23
SEED = 1


class Settling:
    """What an op-amp leaves of an output step at the end of a phase.

    The step is linear through the closed loop (time constant tau), unless its fastest
    linear rate exceeds the slew rate. Then the output slews until the rate that is left
    fits, and settles exponentially after that.
    """

    def __init__(self, tau, rise, fall, time=PHASE):
        self.rise, self.fall, self.time = rise, fall, time
        self.tau = tau
        if tau <= 0.0:
            self.share, self.peak = 0.0, 0.0
        else:
            self.share, self.peak = math.exp(-time / tau), 1.0 / tau

    def error(self, step):
        if self.peak == 0.0 or step == 0.0:
            return 0.0
        rate = self.rise if step > 0.0 else self.fall
        size = abs(step)
        if size * self.peak <= rate:
            return step * self.share
        sign = 1.0 if step > 0.0 else -1.0
        slewing = size / rate - self.tau
        if slewing >= self.time:
            return step - sign * rate * self.time
        return sign * rate * self.tau * math.exp(-(self.time - slewing) / self.tau)


@dataclass
class Integrator:
    """Charge transfer of one integrator with a finite op-amp gain.

    With the summing node at offset - x / A, charge conservation gives
    x' = (hold x + charge) / gain, where hold = 1 + (1 / beta - c) / A, gain = 1 + 1 / (beta A),
    and c is the sampling capacitors' share of 1 / beta (Cs / Ci and Cd / Ci).
    """
    hold: float = 1.0
    gain: float = 1.0
    offset: float = 0.0
    settling: Settling = None

    @classmethod
    def from_amplifier(cls, amplifier, sampled):
        inverse = 1.0 / amplifier.gain
        rest = 1.0 / amplifier.beta - sampled
        if rest < 1.0 - 1e-9:
            raise ValueError(f"feedback factor {amplifier.beta:.4f} is above Ci over Ci + the sampling capacitors")
        tau = 1.0 / (2 * math.pi * amplifier.loop_ugf_hz)
        settling = Settling(tau, amplifier.slew_rise_v_per_s / VREF, amplifier.slew_fall_v_per_s / VREF)
        return cls(hold=1.0 + rest * inverse, gain=1.0 + inverse / amplifier.beta,
                   offset=amplifier.offset_v / VREF, settling=settling)


def kt_over_c(capacitance, temperature_c):
    """Normalised rms kT/C noise of one sample on a capacitor."""
    return math.sqrt(BOLTZMANN * (temperature_c + 273.15) / capacitance) / VREF


@dataclass
class Noise:
    """Per-clock noise, normalised: the kT/C of Cs2 and Cd2 in both phases, and int1's sampled noise.

    int1's noise in each phase is the charge that its .noise network leaves on Cs1, input-referred,
    drawn as a sequence with the network's aliased spectrum. It holds Cs1's kT/C and the
    switches' and the op-amp's noise, flicker included (an estimate from .noise). phi2 has one
    sequence for each reference bit, shaped from the same white samples, and each clock takes
    the one of its decision, so the op-amp's flicker stays one source.
    """
    cs2: np.ndarray
    cd2: np.ndarray
    phi1: np.ndarray
    phi2_refp: np.ndarray
    phi2_refn: np.ndarray

    @classmethod
    def silent(cls, count):
        zero = np.zeros((2, count))
        return cls(zero, zero, zero[0], zero[0], zero[0])

    @classmethod
    def drawn(cls, parameters, count, seed):
        generator = np.random.default_rng(seed)
        temperature = parameters.temperature_c
        draws = {name: generator.standard_normal((2, count)) * kt_over_c(capacitance, temperature)
                 for name, capacitance in (("cs2", CS2), ("cd2", CD2))}
        white = {"phi1": generator.standard_normal(count)}
        white["phi2_refp"] = white["phi2_refn"] = generator.standard_normal(count)
        for name, samples in white.items():
            network = parameters.networks[name]
            draws[name] = folding.sequence(network.noise_hz, network.total_v_per_rthz, samples, CLOCK) / VREF
        return cls(**draws)


@dataclass
class Loop:
    first: Integrator
    second: Integrator
    sample: Settling
    threshold: float = 0.0
    hysteresis: float = 0.0

    @classmethod
    def ideal(cls):
        return cls(Integrator(settling=Settling(0.0, 1.0, 1.0)), Integrator(settling=Settling(0.0, 1.0, 1.0)),
                   Settling(0.0, 1.0, 1.0))

    @classmethod
    def from_parameters(cls, parameters):
        ota = parameters.ota
        first = Integrator.from_amplifier(ota, A1)
        second = Integrator.from_amplifier(parameters.ota2, A2 + B2)

        # int1 holds during phi1, with Ci1 alone in its feedback
        held = 1.0 / (1.0 / ota.beta - A1)
        sample = Settling(1.0 / (2 * math.pi * ota.gbw_hz * held), ota.slew_rise_v_per_s / VREF,
                          ota.slew_fall_v_per_s / VREF)
        return cls(first, second, sample, parameters.comparator_offset_v / VREF,
                   parameters.comparator_hysteresis_v / VREF)


def phi1(loop, x1, x2, last, u, noise_first, noise_cs2, noise_cd2):
    """Sampling phase: the comparator decides on x2, Cs1 takes the input, Cs2 takes x1 and Cd2 VCM.

    Returns the decision and the charges that phi2 will move, in units of Ci times VREF.
    """
    threshold = loop.threshold - 0.5 * loop.hysteresis * last
    v = 1.0 if x2 > threshold else -1.0
    first = A1 * (u + noise_first)
    second = A2 * (x1 - loop.sample.error(x1) + noise_cs2) + B2 * noise_cd2
    return v, first, second


def phi2(loop, x1, x2, v, first, second, noise_first, noise_cs2, noise_cd2):
    """Integrating phase: both integrators take their charges and the reference that v picks."""
    integrator = loop.first
    charge = first + A1 * (integrator.offset + noise_first - v)
    target = (integrator.hold * x1 + charge) / integrator.gain
    x1_next = target - integrator.settling.error(target - x1)

    integrator = loop.second
    charge = second + (A2 + B2) * integrator.offset - B2 * v + A2 * noise_cs2 + B2 * noise_cd2
    target = (integrator.hold * x2 + charge) / integrator.gain
    x2_next = target - integrator.settling.error(target - x2)
    return x1_next, x2_next


@dataclass
class Result:
    bits: np.ndarray
    x1_peak_v: float
    x2_peak_v: float


def run(u, parameters=None, seed=SEED, noise=True):
    """The loop over an input sequence (volts about VCM, one a clock), from x1 = x2 = 0.

    parameters None gives the ideal loop; noise False leaves a parameterised loop silent.
    Returns the decisions as 0/1 and the states' largest excursions in volts.
    """
    u = np.asarray(u, dtype=float) / VREF
    count = u.size
    if parameters is None:
        loop, sources = Loop.ideal(), Noise.silent(count)
    else:
        loop = Loop.from_parameters(parameters)
        sources = Noise.drawn(parameters, count, seed) if noise else Noise.silent(count)

    bits = np.empty(count, dtype=np.int8)
    x1 = x2 = 0.0
    v = -1.0
    x1_peak = x2_peak = 0.0
    cs2, cd2 = (part.tolist() for part in (sources.cs2, sources.cd2))
    sampling, inputs = sources.phi1.tolist(), u.tolist()
    positive, negative = sources.phi2_refp.tolist(), sources.phi2_refn.tolist()
    for k in range(count):
        v, first, second = phi1(loop, x1, x2, v, inputs[k], sampling[k], cs2[0][k], cd2[0][k])
        integrating = positive[k] if v > 0.0 else negative[k]
        x1, x2 = phi2(loop, x1, x2, v, first, second, integrating, cs2[1][k], cd2[1][k])
        bits[k] = v > 0
        x1_peak = max(x1_peak, abs(x1))
        x2_peak = max(x2_peak, abs(x2))
    return Result(bits, x1_peak * VREF, x2_peak * VREF)


def dc_density(parameters, vin, warmup=64, counted=512, seed=SEED):
    """Share of ones over counted decisions after warmup, for a DC input vin (volts about VCM)."""
    result = run(np.full(warmup + counted, float(vin)), parameters, seed)
    return float(np.mean(result.bits[warmup:]))
