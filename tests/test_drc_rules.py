import pathlib
import subprocess
import sys

import klayout.db as db
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import drc_rules  # noqa: E402

NUMBERS = drc_rules.layer_numbers()


def write(path, shapes, top="core"):
    """A GDS with boxes given in um as (layer name, left, bottom, right, top)."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(top)
    for name, left, bottom, right, upper in shapes:
        index = layout.layer(*NUMBERS[name])
        cell.shapes(index).insert(db.DBox(left, bottom, right, upper))
    layout.write(str(path))
    return path


def tie(x, y):
    return [("Activ", x, y, x + 1, y + 1), ("pSD", x - 0.2, y - 0.2, x + 1.2, y + 1.2),
            ("Cont", x + 0.42, y + 0.42, x + 0.58, y + 0.58), ("Metal1", x + 0.3, y + 0.3, x + 0.7, y + 0.7)]


def counts(path, capsys):
    assert drc_rules.main([str(path), "core"]) == 0
    figures = {}
    for line in capsys.readouterr().out.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            figures[name] = int(value)
    return figures


# LU.b

@pytest.mark.parametrize("gap, expected", [(19.0, 0), (21.0, 1)])
def test_n_plus_near_and_far_from_a_tie(tmp_path, capsys, gap, expected):
    # the N+ area's far edge lies gap um from the tie's edge
    shapes = tie(0, 0) + [("Activ", 1 + gap - 2, 0, 1 + gap, 1)]
    figures = counts(write(tmp_path / "lu.gds", shapes), capsys)
    assert figures["lu_b_violations"] == expected
    assert figures["substrate_ties"] == 1


def test_tie_without_contact_does_not_count(tmp_path, capsys):
    shapes = [shape for shape in tie(0, 0) if shape[0] not in ("Cont", "Metal1")]
    shapes.append(("Activ", 3, 0, 5, 1))
    figures = counts(write(tmp_path / "open.gds", shapes), capsys)
    assert figures["substrate_ties"] == 0
    assert figures["lu_b_violations"] == 1


def test_n_plus_inside_nwell_is_exempt(tmp_path, capsys):
    shapes = tie(0, 0) + [("Activ", 40, 0, 42, 1), ("NWell", 39, -1, 43, 2)]
    figures = counts(write(tmp_path / "well.gds", shapes), capsys)
    assert figures["n_plus_areas"] == 0
    assert figures["lu_b_violations"] == 0


# space beside a wide line

def pair(layer, wide, space, run, narrow=0.2, length=5.0):
    """A wide line and a narrow neighbour beside it, overlapping over run um."""
    return [(layer, 0, 0, wide, length),
            (layer, wide + space, 0, wide + space + narrow, run)]


@pytest.mark.parametrize("space, expected", [(0.21, 1), (0.23, 0)])
def test_metal1_beside_a_wide_line(tmp_path, capsys, space, expected):
    figures = counts(write(tmp_path / "m1.gds", pair("Metal1", 0.5, space, 3.0)), capsys)
    assert figures["wide_space_violations"] == expected


def test_metal1_short_run_and_narrow_line_pass(tmp_path, capsys):
    shapes = pair("Metal1", 0.5, 0.21, 0.9) + [("Metal1", 10, 0, 10.3, 5), ("Metal1", 10.5, 0, 10.7, 5)]
    figures = counts(write(tmp_path / "m1short.gds", shapes), capsys)
    assert figures["wide_space_violations"] == 0


@pytest.mark.parametrize("layer", ["Metal2", "Metal3", "Metal4", "Metal5"])
@pytest.mark.parametrize("space, expected", [(0.23, 1), (0.25, 0)])
def test_upper_metals_beside_a_wide_line(tmp_path, capsys, layer, space, expected):
    figures = counts(write(tmp_path / "mx.gds", pair(layer, 0.45, space, 3.0)), capsys)
    assert figures["wide_space_violations"] == expected


@pytest.mark.parametrize("space, run, expected", [(0.5, 12.0, 1), (0.7, 12.0, 0), (0.5, 8.0, 0)])
def test_ten_micron_rule(tmp_path, capsys, space, run, expected):
    shapes = pair("Metal2", 12.0, space, run, narrow=0.3, length=20.0)
    figures = counts(write(tmp_path / "m2wide.gds", shapes), capsys)
    assert figures["wide_space_violations"] == expected


@pytest.mark.parametrize("space, expected", [(4.5, 1), (5.5, 0)])
def test_topmetal2_beside_a_wide_line(tmp_path, capsys, space, expected):
    shapes = pair("TopMetal2", 6.0, space, 60.0, narrow=2.0, length=70.0)
    figures = counts(write(tmp_path / "tm2.gds", shapes), capsys)
    assert figures["wide_space_violations"] == expected


# inputs that must fail

def test_missing_gds_fails(tmp_path):
    assert drc_rules.main([str(tmp_path / "none.gds"), "core"]) != 0


def test_unreadable_gds_fails(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x02\x58 not a stream")
    assert drc_rules.main([str(garbled), "core"]) != 0


def test_missing_top_cell_fails(tmp_path):
    path = write(tmp_path / "other.gds", tie(0, 0), top="other")
    assert drc_rules.main([str(path), "core"]) != 0


def test_netlist_without_the_cell_fails(tmp_path, monkeypatch):
    path = write(tmp_path / "core.gds", tie(0, 0))
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt other A B\n.ends\n")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    assert drc_rules.main([str(path), "core"]) != 0
    netlist.write_text(".subckt core VDD VSS\n.ends\n")
    assert drc_rules.main([str(path), "core"]) == 0


def test_command_exit_status(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "drc_rules.py"), str(tmp_path / "none.gds"),
                             "core"], capture_output=True, text=True)
    assert result.returncode != 0
    assert "lu_b_violations" not in result.stdout
