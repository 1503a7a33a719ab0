"""A few minutes of meissa at the typical corner: the modulator on transistors from power-up, and the model's spectrum."""

import argparse
import os
import pathlib
import sys
import time


ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "doc"))

import blocks  # noqa: E402
import dc  # noqa: E402
import datasheet_plots as plots  # noqa: E402
from meissa import measure, modulator, spice  # noqa: E402
from model import loop, parameters  # noqa: E402

CORNER = "tt_1p20V_25C"
VIN = 0.03

# The supply ramps for 10 us, reset lets go 2 us later and the bias is up about 5 us
# after that, so the loop is judged from the 16th decision (62.5 us) on. The last
# decision needs three more clocks, as in the dc bench.
FIRST = 16
COUNTED = 45
CYCLES = FIRST + COUNTED + 3


def waveform_figure(plt, data, vdd, first, title):
    """x1 and x2 about VCM and the bitstream dout against time, shaded up to the comparator clock of decision first."""
    time_s = measure.column(data, "time")
    edges = measure.crossings(time_s, measure.column(data, "lat"), vdd / 2, +1)
    if edges.size <= first:
        raise ValueError(f"{edges.size} comparator clocks, more than {first} needed")
    start, time_us = edges[first] * 1e6, time_s * 1e6
    vcm = measure.column(data, "v(vcm)")
    figure, (state_axes, bit_axes) = plt.subplots(2, 1, sharex=True, figsize=(plots.WIDTH_IN, plots.HEIGHT_IN * 1.25),
                                                  gridspec_kw={"height_ratios": (3, 1)})
    state_axes.plot(time_us, measure.column(data, "x1") - vcm, lw=0.7, color="tab:blue", label="x1 - VCM")
    state_axes.plot(time_us, measure.column(data, "x2") - vcm, lw=0.7, color="tab:orange", label="x2 - VCM")
    state_axes.set_ylabel("Integrator output (V)")
    state_axes.set_title(title, fontsize=9)
    state_axes.legend(loc="upper right", fontsize=8)
    bit_axes.plot(time_us, measure.column(data, "v(dout)"), lw=0.7, color="tab:green", label="dout")
    bit_axes.set_ylabel("dout (V)")
    bit_axes.set_xlabel("Time (µs)")
    bit_axes.set_xlim(time_us[0], time_us[-1])
    for axes in (state_axes, bit_axes):
        axes.axvspan(time_us[0], start, color="0.92")
        axes.grid(True, lw=0.3)
    return figure


def transient(vin, out):
    """The modulator from power-up with a DC input: its figures, and the waveforms' plot."""
    vdd = float(spice.corners()[CORNER]["vdd"])
    data = modulator.simulate("demo", f"{{vcm+{vin}}}", CYCLES, probes=("i(vsup)", "i(vtest)"), corner_name=CORNER)
    print(f"modulator at {CORNER}, vin {vin} V about VCM, {CYCLES} cycles from power-up, "
          f"decisions {FIRST} to {FIRST + COUNTED - 1} counted")
    print(f"ideal_density = {float(measure.ideal_density(vin)):.6f}")
    density = dc.print_figures(data, vdd, vin, FIRST, COUNTED)

    plt = plots.pyplot()
    title = (f"Modulator on the schematics, {plots.corner_label(CORNER)}, vin {vin} V about VCM\n"
             f"density {density:.3f} over decisions {FIRST} to {FIRST + COUNTED - 1} (unshaded)")
    plots.save(plt, waveform_figure(plt, data, vdd, FIRST, title), out / "modulator.png",
               f"ngspice on the schematics, {CYCLES} cycles from power-up; shaded: start-up, not counted.",
               generator="benches/demo.py")
    return density


def model_spectrum(out):
    """The model at the same corner, with its parameters from block simulations on the schematics."""
    values = parameters.load(blocks.simulate())
    samples, figures = plots.model_figures(values, plots.MAIN_LEVEL_DBFS)
    print(f"model at {values.corner}: {loop.CLOCK / 1e3:g} kHz, {samples.size} clocks, seed {loop.SEED}")
    print(f"sndr_db = {figures['sndr_db']:.3f}")
    print(f"noise_uvrms = {figures['noise_rms'] * loop.VREF * 1e6:.3f}")
    plt = plots.pyplot()
    plots.save(plt, plots.spectrum_figure(plt, samples, figures, plots.corner_label(CORNER)), out / "spectrum.png",
               f"Model, parameters from block simulations on the schematics at {CORNER}, seed {loop.SEED}, "
               f"2^20 clocks, Blackman-Harris window.", generator="benches/demo.py")
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--vin", type=float, default=VIN, help=f"DC input about VCM in volts ({VIN})")
    parser.add_argument("--out", default=str(ROOT / "build" / "demo"), help="folder for the PNGs (build/demo)")
    arguments = parser.parse_args(argv)
    if not abs(arguments.vin) < measure.FULL_SCALE:
        parser.error(f"--vin {arguments.vin} lies outside +-{measure.FULL_SCALE} V")
    out = pathlib.Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)

    # the corner of every ngspice run, since no signoff run sets one
    os.environ["SIGNOFF_CORNER"] = CORNER
    start = time.monotonic()
    transient(arguments.vin, out)
    simulated = time.monotonic()
    model_spectrum(out)
    print(f"transient_seconds = {simulated - start:.0f}")
    print(f"model_seconds = {time.monotonic() - simulated:.0f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, OSError, ValueError, ImportError) as failure:
        print(f"{os.path.basename(__file__)}: {failure}", file=sys.stderr)
        sys.exit(1)
