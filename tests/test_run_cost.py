import pytest

from meissa import modulator
from meissa.spice import SimulationError

# the end of an ngspice 45 log of a 64-cycle modulator run
LOG = """No. of Data Rows : 28026
Total iterations = 186164

Transient iterations = 186164

Transient timepoints = 38144

Note: Simulation executed from .control section
"""


def test_cost_per_clock_from_the_log():
    cost = modulator.run_cost(LOG, 64, 540.0)
    assert cost["newton_per_clock"] == pytest.approx(2908.8125)
    assert cost["points_per_clock"] == pytest.approx(596.0)
    assert cost["cpu_minutes"] == pytest.approx(9.0)


def test_cost_scales_with_the_cycles():
    short, long = modulator.run_cost(LOG, 32, 60.0), modulator.run_cost(LOG, 64, 60.0)
    assert short["newton_per_clock"] == pytest.approx(2 * long["newton_per_clock"])


@pytest.mark.parametrize("log, word", [
    (LOG.replace("Transient iterations", "Total transient"), "iterations"),
    (LOG.replace("Transient timepoints = 38144", "Transient timepoints = many"), "points"),
    ("", "iterations"),
])
def test_a_log_without_the_counts_fails(log, word):
    with pytest.raises(SimulationError, match=word):
        modulator.run_cost(log, 64, 1.0)


def test_no_cycles_fails():
    with pytest.raises(ValueError):
        modulator.run_cost(LOG, 0, 1.0)
