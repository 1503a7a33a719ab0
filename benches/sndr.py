"""SNDR and in-band noise of the model, with parameters from block simulations at the corner."""

import os
import sys
import time

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import blocks  # noqa: E402
from meissa import spice  # noqa: E402
from model import folding, loop, parameters, spectrum  # noqa: E402

CYCLES = 2 ** 20
BAND = folding.BAND
LEVELS_DBFS = (-6.0, -20.0)

# The tone sits on the FFT bin nearest 50 Hz (50.05 Hz), so that the window's side lobes
# leave the band clean.
TONE = round(50.0 / (loop.CLOCK / CYCLES)) * loop.CLOCK / CYCLES


def sine(level_dbfs):
    amplitude = 10 ** (level_dbfs / 20) * loop.VREF
    return amplitude * np.sin(2 * np.pi * TONE * np.arange(CYCLES) / loop.CLOCK)


def print_parameters(values):
    print(f"parameters at {values.corner}, {values.temperature_c:g} C, from block simulations "
          f"({'signoff netlist' if os.environ.get('SIGNOFF_NETLIST') else 'schematics'})")
    for name in ("ota", "ota2"):
        amplifier = getattr(values, name)
        print(f"{name}_offset_mv = {amplifier.offset_v * 1e3:.4f}")
        print(f"{name}_gain_db = {20 * np.log10(amplifier.gain):.2f}")
        print(f"{name}_gbw_mhz = {amplifier.gbw_hz / 1e6:.4f}")
        print(f"{name}_loop_ugf_mhz = {amplifier.loop_ugf_hz / 1e6:.4f}")
        print(f"{name}_beta = {amplifier.beta:.4f}")
        print(f"{name}_slew_rise_v_per_us = {amplifier.slew_rise_v_per_s / 1e6:.4f}")
        print(f"{name}_slew_fall_v_per_us = {amplifier.slew_fall_v_per_s / 1e6:.4f}")
    print(f"comparator_offset_mv = {values.comparator_offset_v * 1e3:.4f}")
    print(f"comparator_hysteresis_mv = {values.comparator_hysteresis_v * 1e3:.4f}")
    print(f"comparator_band_mv = {values.comparator_band_v * 1e3:.4f}")
    print_int1_noise(values)


def uvrms(variance):
    return np.sqrt(max(variance, 0.0)) * 1e6


def print_int1_noise(values):
    """int1's sampled noise, input-referred, from the .noise of its phase networks (an estimate)."""
    for name, network in values.networks.items():
        if name != "phi1":
            print(f"noise_{name}_uvrms = {uvrms(network.band_variance()):.3f}")
        print(f"noise_{name}_sample_uvrms = {uvrms(network.parts()['sample']):.2f}")
    name, network = values.phi2()
    whole, opamp = network.parts(), network.parts("opamp")
    parts = {
        "noise_opamp_band_uvrms": opamp["baseband"],
        "noise_opamp_folded_uvrms": opamp["folded"],
        "noise_switches_uvrms": whole["baseband"] + whole["folded"] - opamp["baseband"] - opamp["folded"],
        "noise_phi1_uvrms": values.networks["phi1"].band_variance(),
    }
    print(f"int1 noise from the .noise of its phase networks folded at {loop.CLOCK / 1e3:g} kHz, "
          f"phi2 from {name}, the worse reference bit (an estimate)")
    for key, variance in parts.items():
        print(f"{key} = {uvrms(variance):.3f}")
    print(f"noise_int1_uvrms = {uvrms(sum(parts.values())):.3f}")


def main():
    start = time.monotonic()
    path = blocks.simulate()
    values = parameters.load(path)
    simulated = time.monotonic()
    print_parameters(values)

    figures = {}
    for level in LEVELS_DBFS:
        result = loop.run(sine(level), values, seed=loop.SEED)
        figures[level] = spectrum.analyse(2.0 * result.bits - 1.0, loop.CLOCK, TONE, BAND)
        figures[level]["x1_peak_v"] = result.x1_peak_v
        figures[level]["x2_peak_v"] = result.x2_peak_v
    finished = time.monotonic()

    main_level, low_level = figures[LEVELS_DBFS[0]], figures[LEVELS_DBFS[1]]
    print(f"model: {CYCLES} clocks, tone {TONE:.3f} Hz, seed {loop.SEED}, Blackman-Harris window, "
          f"{BAND[0]} to {BAND[1]} Hz; int1's noise from .noise, an estimate")
    print(f"sndr_db = {main_level['sndr_db']:.3f}")
    print(f"noise_uvrms = {main_level['noise_rms'] * loop.VREF * 1e6:.3f}")
    print(f"sndr_m20dbfs_db = {low_level['sndr_db']:.3f}")
    print(f"largest_tone_dbc = {main_level['largest_tone_dbc']:.2f}")
    print(f"largest_harmonic_dbc = {main_level['largest_harmonic_dbc']:.2f}")
    print(f"signal_dbfs = {main_level['signal_dbfs']:.3f}")
    print(f"noise_m20dbfs_uvrms = {low_level['noise_rms'] * loop.VREF * 1e6:.3f}")
    print(f"x1_peak_v = {main_level['x1_peak_v']:.4f}")
    print(f"x2_peak_v = {main_level['x2_peak_v']:.4f}")
    print(f"block_seconds = {simulated - start:.1f}")
    print(f"model_seconds = {finished - simulated:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, OSError, ValueError) as failure:
        print(f"{os.path.basename(__file__)}: {failure}", file=sys.stderr)
        sys.exit(1)
