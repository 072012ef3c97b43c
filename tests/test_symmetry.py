import os
import subprocess
import sys

import pytest

from figures import figures

SCRIPT = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "layout", "symmetry.py")

NETS = ["top_left", "top_right", "top_left_mid_sw", "top_right_mid_sw", "bottom_left", "bottom_right",
        "out", "fast", "fast_b", "inn", "inp"]


def write_netlist(path, capacitors, extra=""):
    lines = ["* uluwa_preamp, extracted by Magic", ".subckt uluwa_preamp vdd vss inp inn out fast fast_b"]
    lines += ["C%d %s %s %s" % (i, a, b, value) for i, (a, b, value) in enumerate(capacitors)]
    lines += [extra, ".ends uluwa_preamp", ""]
    path.write_text("\n".join(lines))
    return str(path)


def grounded(value="1e-15"):
    return [(net, "vss", value) for net in NETS]


def run(path):
    return subprocess.run([sys.executable, SCRIPT, str(path)], capture_output=True, text=True)


# FIGURES
def test_known_answer(tmp_path):
    capacitors = grounded() + [("top_left", "vdd", "2e-15"), ("out", "inn", "0.3f"), ("inn", "out", "1e-16"),
                               ("fast_b", "inp", "5e-17")]
    result = run(write_netlist(tmp_path / "core.spice", capacitors))
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    # 3 fF against 1 fF, over their mean of 2 fF
    assert values["top_mismatch_pct"] == pytest.approx(100.0)
    assert values["bottom_mismatch_pct"] == pytest.approx(0.0)
    assert values["out_to_inn_ff"] == pytest.approx(0.4)
    assert values["fast_b_to_inp_ff"] == pytest.approx(0.05)
    assert values["fast_to_inn_ff"] == pytest.approx(0.0)


# FAILURES
def test_schematic_without_capacitors_fails(tmp_path):
    path = write_netlist(tmp_path / "schematic.spice", [], "xm1 out inp vss vss sg13_lv_nmos w=1u l=1u")
    result = run(path)
    assert result.returncode != 0
    assert "no wiring capacitor" in result.stderr


def test_missing_net_fails(tmp_path):
    capacitors = [c for c in grounded() if c[0] != "inn"]
    result = run(write_netlist(tmp_path / "core.spice", capacitors))
    assert result.returncode != 0
    assert "inn" in result.stderr


def test_unread_value_fails(tmp_path):
    result = run(write_netlist(tmp_path / "core.spice", grounded() + [("out", "inn", "0.2x")]))
    assert result.returncode != 0
    assert "0.2x" in result.stderr


def test_short_capacitor_line_fails(tmp_path):
    result = run(write_netlist(tmp_path / "core.spice", grounded(), "Cshort out inn"))
    assert result.returncode != 0
    assert "Cshort" in result.stderr


def test_missing_cell_fails(tmp_path):
    path = tmp_path / "other.spice"
    path.write_text(".subckt other a b\nC1 a b 1f\n.ends\n")
    result = run(path)
    assert result.returncode != 0
    assert "uluwa_preamp" in result.stderr
