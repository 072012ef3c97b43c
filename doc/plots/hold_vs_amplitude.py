import json

import numpy as np

import runs

RANGES = [("slow", "10 kb/s"), ("fast", "100 kb/s")]


def main():
    plt = runs.pyplot()
    figure, axes = plt.subplots(1, 2, figsize=(7.0, 3.2), dpi=100)
    for corner in runs.CORNERS:
        parameters = json.loads(runs.run_file("model_fit", corner, "parameters.json").read_text())
        color = runs.COLORS[corner]
        for axis, (name, _) in zip(axes, RANGES):
            block = parameters[name]
            amplitude = np.linspace(0, 0.55, 111)
            fitted = block["hold_quiet"] + block["gain"] * amplitude ** 2 / (amplitude + block["knee"])
            axis.plot(amplitude * 1e3, fitted * 1e3, color=color, label=corner)
            axis.plot(np.array(block["amplitudes"]) * 1e3, np.array(block["holds"]) * 1e3, "o",
                      color=color, markersize=3)
    for axis, (_, label) in zip(axes, RANGES):
        runs.style(axis, label, "carrier peak at rf_in (mV)", "hold (mV)")
        axis.grid(alpha=0.3)
    axes[0].legend(fontsize=7, loc="upper left")
    runs.save(figure, "Detector hold against carrier amplitude (points: transistors, lines: model fit)",
              runs.caption("model_fit"), "hold_vs_amplitude.png")


if __name__ == "__main__":
    main()
