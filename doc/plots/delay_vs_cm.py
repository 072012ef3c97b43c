import numpy as np

import runs

RANGES = [("10k", "10 kb/s"), ("100k", "100 kb/s")]


def main():
    plt = runs.pyplot()
    figure, axes = plt.subplots(1, 2, figsize=(7.0, 3.2), dpi=100)
    for axis, (rate, label) in zip(axes, RANGES):
        for corner in runs.CORNERS:
            data = np.loadtxt(runs.run_file("delay", corner, f"delay_{rate}.txt"), skiprows=1, ndmin=2)
            color = runs.COLORS[corner]
            axis.plot(data[:, 0], data[:, 1], "-o", color=color, markersize=3, label=f"{corner} rise")
            axis.plot(data[:, 0], data[:, 2], "--s", color=color, markersize=3, label=f"{corner} fall")
        runs.style(axis, label, "input common mode (V)", "decision delay (us)")
        axis.set_ylim(bottom=0)
        axis.grid(alpha=0.3)
    axes[1].legend(fontsize=6, loc="lower right")
    runs.save(figure, "Preamp and Schmitt decision delay, 20 mV overdrive step",
              runs.caption("delay"), "delay_vs_cm.png")


if __name__ == "__main__":
    main()
