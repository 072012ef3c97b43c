import csv
import sys

import runs

TICKS_MV = [20, 30, 50, 100, 200, 500]

HEADER = """Bit-error record
================

This record is written by ``make ber`` (doc/plots/ber_vs_amplitude.py, from
the ber.csv of each ``signoff sim signoff/records/uluwa_records.toml ber``
run). It comes from the envelope model, refitted at each corner from block
runs with the drawn preamp core extracted. Each range sends 2000 random bits
after 30 Manchester zeros that settle the averager. The preamp's input noise
is an estimate from ``.noise``, integrated over the model's bandwidth and
injected as a seeded ``trrandom`` source. Failures are listed as they came.

"""


def read_rows(corner):
    folder = runs.ROOT / "build" / "signoff" / f"uluwa_records.sim.ber.{corner}" / "spec" / "ber" / corner
    path = folder / "ber.csv"
    if not path.is_file():
        sys.exit(f"{path.relative_to(runs.ROOT)} is missing: the ber run at {corner} did not finish")
    with open(path, newline="") as table:
        return list(csv.DictReader(table))


def main():
    corners = sys.argv[1:] or runs.CORNERS
    rows = [row for corner in corners for row in read_rows(corner)]

    lines = [HEADER]
    lines.append(".. list-table::\n   :header-rows: 1\n")
    columns = ["corner", "range", "amplitude_mv", "bits", "bit_errors", "invalid_bits", "ber", "noise_uv", "seed"]
    titles = ["Corner", "Range", "Peak (mV)", "Bits", "Bit errors", "Invalid bits", "BER", "Noise (uV rms)", "Seed"]
    lines.append("   * - " + "\n     - ".join(titles))
    for row in rows:
        lines.append("   * - " + "\n     - ".join(row[column] for column in columns))
    output = runs.ROOT / "doc" / "ber_record.rst"
    output.write_text("\n".join(lines) + "\n")
    print(f"wrote {output.relative_to(runs.ROOT)}")

    plt = runs.pyplot()
    figure, axes = plt.subplots(1, 2, figsize=(7.0, 3.2), dpi=100)
    for axis, rate, label in zip(axes, ["10k", "100k"], ["10 kb/s", "100 kb/s"]):
        for corner in corners:
            points = [(float(r["amplitude_mv"]), max(float(r["ber"]), 0.5 / float(r["bits"])), float(r["ber"]) == 0)
                      for r in rows if r["corner"] == corner and r["range"] == rate]
            amplitude = [p[0] for p in points]
            axis.semilogy(amplitude, [p[1] for p in points], "-", color=runs.COLORS.get(corner, "k"), label=corner)
            axis.semilogy([p[0] for p in points if p[2]], [p[1] for p in points if p[2]], "v",
                          color=runs.COLORS.get(corner, "k"), markersize=4)
        axis.set_xscale("log")
        axis.set_xticks(TICKS_MV, [str(tick) for tick in TICKS_MV], minor=False)
        axis.set_xticks([], minor=True)
        runs.style(axis, label, "carrier peak at rf_in (mV)", "bit-error rate")
        axis.grid(alpha=0.3, which="both")
    axes[0].legend(fontsize=7, loc="upper right")
    runs.save(figure, "Bit-error rate against amplitude, 2000 bits (triangles: no error, drawn at 1/4000)",
              "make ber, envelope model fitted on the extracted preamp core", "ber_vs_amplitude.png")


if __name__ == "__main__":
    main()
