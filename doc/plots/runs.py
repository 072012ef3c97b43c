import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
CONFIG = "signoff/uluwa.toml"
CORNERS = ["tt_27c_1v20", "ss_0c_1v08", "ff_70c_1v32"]
COLORS = {"tt_27c_1v20": "tab:blue", "ss_0c_1v08": "tab:orange", "ff_70c_1v32": "tab:green"}


def pyplot():
    try:
        import matplotlib
    except ImportError:
        sys.exit("matplotlib is missing: pip install '.[plot]'")
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    return plt


def run_file(bench, corner, name):
    """Path of a file that BENCH wrote at CORNER, or exit with the command that makes it."""
    folder = ROOT / "build" / "signoff" / f"uluwa.sim.{bench}" / "spec" / bench / corner
    if not folder.is_dir():
        sys.exit(f"no run folder {folder.relative_to(ROOT)}: run "
                 f"signoff sim {CONFIG} {bench} --corner {','.join(CORNERS)} (or make plots)")
    path = folder / name
    if not path.is_file():
        sys.exit(f"{path.relative_to(ROOT)} is missing: the {bench} run at {corner} "
                 f"wrote no {name}; rerun it with the current benches/{bench}.sp")
    return path


def preamp_netlist(bench):
    """Which preamp netlist the runs of BENCH simulated, from their cells file."""
    kinds = set()
    for corner in CORNERS:
        cells = run_file(bench, corner, "cells.spice").read_text()
        kinds.add("extracted preamp core" if "uluwa_preamp, extracted" in cells
                  else "preamp schematic")
    if len(kinds) != 1:
        sys.exit(f"the {bench} runs mix netlists ({', '.join(sorted(kinds))}); rerun all corners")
    return kinds.pop()


def caption(bench):
    return f"signoff sim {bench}, {preamp_netlist(bench)}, {', '.join(CORNERS)}"


def style(axis, title, xlabel, ylabel):
    axis.set_title(title, fontsize=9)
    axis.set_xlabel(xlabel, fontsize=8)
    axis.set_ylabel(ylabel, fontsize=8)
    axis.tick_params(labelsize=7)


def save(figure, title, caption, name):
    figure.suptitle(title, fontsize=10)
    figure.text(0.5, 0.01, caption, ha="center", fontsize=7)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    output = ROOT / "doc" / name
    figure.savefig(output)
    print(f"wrote {output.relative_to(ROOT)}")
