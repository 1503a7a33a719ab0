"""Whole-modulator transients in the chip setting of benches/modulator.inc."""

import numpy as np

from meissa import measure, spice

PERIOD = 3.90625e-6
WARMUP = 64
TMAX = 50e-9

# the settings whose bitstream is the circuit's (Modulator transient settings)
OPTIONS = "method=trap reltol=1e-4 klu rshunt=1e15"

COMPOSITES = ("int1", "int2", "meissa_analog")

# probes every modulator run writes, by the names that loop_health reads
PROBES = {
    "v(q)": "v(q)", "v(vcm)": "v(vcm)", "v(vdd)": "v(vdd)",
    "lat": "v(xdut.lat)", "x1": "v(xdut.x1)", "x2": "v(xdut.x2)",
}

DECK = """
.include benches/modulator.inc
.options {options}
VVIN VINI 0 {source}
.save {saved}
.tran {tmax} {tstop} 0 {tmax} uic
.control
set wr_singlescale
set wr_vecnames
run
rusage totiter traniter tranpoints trancuts
{lets}
wrdata modulator.txt {written}
.endc
"""


# ngspice's time-out: a signoff run shares each core among three simulations, so a run
# may take several times its time on an idle core (a 578-cycle dc run about 25 minutes)
MINUTES = 230


def simulate(name, source, cycles, probes=(), options=OPTIONS, tmax=TMAX, corner_name=None, minutes=MINUTES,
             switches=None, merge=True):
    """Run meissa_analog for cycles clock periods with VINI driven by source.

    The leaves' parallel fingers are merged (spice.merged_fingers) unless merge is False.

    probes adds nodes or currents to the written vectors.  Returns read_wrdata's
    result, with the standard probes under their short names.
    """
    written = {**PROBES, **{probe: probe for probe in probes}}
    lets = "\n".join(f"let {short} = {vector}" for short, vector in written.items() if short != vector)
    deck = DECK.format(options=options, source=source, saved=" ".join(written.values()), tmax=tmax,
                       tstop=cycles * PERIOD, lets=lets, written=" ".join(written))
    spice.run(deck, name, composites=COMPOSITES, corner_name=corner_name, minutes=minutes, gate_current=False,
              switches=switches, merge=merge)
    return measure.read_wrdata(spice.workdir(name) / "modulator.txt")


def decision_strobes(data, vdd, first, count):
    """Instants 50 ns before the LAT rises first + 1 .. first + count, where Q holds decisions first ..."""
    edges = measure.crossings(measure.column(data, "time"), measure.column(data, "lat"), vdd / 2, +1)
    if edges.size < first + count + 1:
        raise ValueError(f"only {edges.size} comparator clocks, {first + count + 1} needed")
    return edges[first + 1:first + 1 + count] - 50e-9


def bits(data, vdd, first, count):
    """The decisions first .. first + count - 1 as 0/1."""
    strobes = decision_strobes(data, vdd, first, count)
    levels = measure.sample_at(measure.column(data, "time"), measure.column(data, "q"), strobes)
    return measure.bits_from_levels(levels, vdd)


def print_health(data, vdd, first, count):
    """Print the loop-health figures of a run and return them."""
    figures = measure.loop_health(data, vdd, first, count)
    for key, value in figures.items():
        print(f"{key} = {value:.4f}" if isinstance(value, float) else f"{key} = {value}")
    return figures


def mean_power(data, vdd, start, stop, current="i(vsup)"):
    """Supply power between two instants from the supply source's current."""
    time = measure.column(data, "time")
    span = (time >= start) & (time <= stop)
    supply = measure.column(data, current)
    return -vdd * np.trapezoid(supply[span], time[span]) / (time[span][-1] - time[span][0])
