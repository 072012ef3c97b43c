import os
import subprocess
import sys

import pytest

from figures import figures

db = pytest.importorskip("klayout.db")

SCRIPT = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "layout", "rule_margins.py")

ACTIV = (1, 0)
PSD = (14, 0)
METAL2 = (10, 0)


def write_layout(path, shapes):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    for spec, box in shapes:
        top.shapes(layout.layer(*spec)).insert(db.DBox(*box))
    layout.write(str(path))
    return str(path)


def run(path, *extra):
    return subprocess.run([sys.executable, SCRIPT, str(path), *extra], capture_output=True, text=True)


def tie(x0, y0):
    return [(ACTIV, (x0, y0, x0 + 1, y0 + 1)), (PSD, (x0 - 0.03, y0 - 0.03, x0 + 1.03, y0 + 1.03))]


# TIE REACH
def test_far_tie_fails(tmp_path):
    path = write_layout(tmp_path / "far.gds", [(ACTIV, (0, 0, 0.2, 1))] + tie(25.2, 0))
    result = run(path)
    assert result.returncode != 0
    assert "LU.b" in result.stderr
    assert figures(result.stdout)["tie_margin_um"] == pytest.approx(-5.2, abs=0.01)


def test_far_tie_leaves_the_verdict_to_the_rows(tmp_path):
    path = write_layout(tmp_path / "far.gds", [(ACTIV, (0, 0, 0.2, 1))] + tie(25.2, 0))
    result = run(path, "--figures")
    assert result.returncode == 0
    assert figures(result.stdout)["tie_margin_um"] < 0


def test_missing_tie_fails(tmp_path):
    path = write_layout(tmp_path / "untied.gds", [(ACTIV, (0, 0, 2, 1))])
    result = run(path)
    assert result.returncode != 0
    assert "no substrate tie" in result.stderr


# WIDE-LINE SPACE
def test_narrow_space_beside_wide_metal2_fails(tmp_path):
    shapes = [(METAL2, (0, 0, 5, 0.5)), (METAL2, (0, 0.7, 5, 0.9))] + tie(0, -3) + [(ACTIV, (2, -3, 3, -2))]
    result = run(write_layout(tmp_path / "metal2.gds", shapes))
    assert result.returncode != 0
    assert "wide line" in result.stderr
    assert figures(result.stdout)["wide_space_margin_um"] == pytest.approx(-0.04, abs=0.001)


def test_short_run_is_not_judged(tmp_path):
    shapes = [(METAL2, (0, 0, 5, 0.5)), (METAL2, (0, 0.7, 0.8, 0.9))]
    result = run(write_layout(tmp_path / "short.gds", shapes))
    assert result.returncode == 0
    assert figures(result.stdout)["wide_space_margin_um"] >= 0


# PASSING CASE
def test_clean_layout_passes(tmp_path):
    shapes = [(METAL2, (0, 0, 5, 0.5)), (METAL2, (0, 0.8, 5, 1.0)), (ACTIV, (0, 5, 2, 6))] + tie(12, 5)
    result = run(write_layout(tmp_path / "clean.gds", shapes))
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["tie_margin_um"] == pytest.approx(8.0, abs=0.01)
    assert values["wide_space_margin_um"] == pytest.approx(0.06, abs=0.001)


# NETLIST CHECK
def labelled(path, names):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("probe")
    metal = layout.layer(50, 0)
    text = layout.layer(50, 25)
    for i, name in enumerate(names):
        top.shapes(metal).insert(db.DBox(i, 0, i + 0.2, 2))
        top.shapes(text).insert(db.DText(name, db.DTrans(db.DVector(i + 0.1, 1))))
    layout.write(str(path))
    return str(path)


def test_netlist_of_the_cell_passes(tmp_path):
    netlist = tmp_path / "probe.spice"
    netlist.write_text(".subckt probe a b\n.ends\n")
    result = run(labelled(tmp_path / "probe.gds", ["a", "b"]), "--netlist", str(netlist))
    assert result.returncode == 0, result.stderr


@pytest.mark.parametrize("subcircuit, message", [
    ("probe a b c", "differ from the ports"),
    ("other a b", "no subcircuit probe"),
])
def test_netlist_that_does_not_fit_fails(tmp_path, subcircuit, message):
    netlist = tmp_path / "netlist.spice"
    netlist.write_text(".subckt %s\n.ends\n" % subcircuit)
    result = run(labelled(tmp_path / "probe.gds", ["a", "b"]), "--netlist", str(netlist))
    assert result.returncode != 0
    assert message in result.stderr


# BAD INPUT
@pytest.mark.parametrize("mode", [[], ["--figures"]])
def test_missing_layout_fails(tmp_path, mode):
    result = run(tmp_path / "absent.gds", *mode)
    assert result.returncode != 0
    assert "no layout" in result.stderr
    assert " = " not in result.stdout


def test_garbled_layout_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x00\x07this is no stream file")
    result = run(path)
    assert result.returncode != 0
    assert "cannot read" in result.stderr
    assert " = " not in result.stdout
