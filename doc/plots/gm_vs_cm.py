import numpy as np

import runs


def main():
    plt = runs.pyplot()
    figure, axes = plt.subplots(1, 2, figsize=(7.0, 3.2), dpi=100)
    for corner in runs.CORNERS:
        # wrdata writes each vector beside its scale: sweep, common, sweep, gm_slow, sweep, gm_fast
        data = np.loadtxt(runs.run_file("gm", corner, "gm_vs_cm.txt"), ndmin=2)
        color = runs.COLORS[corner]
        axes[0].plot(data[:, 1], data[:, 3] * 1e6, color=color, label=corner)
        axes[1].plot(data[:, 1], data[:, 5] * 1e6, color=color, label=corner)
    for axis, label in zip(axes, ["10 kb/s", "100 kb/s"]):
        runs.style(axis, label, "input common mode (V)", "input-stage gm (uS)")
        axis.set_ylim(bottom=0)
        axis.grid(alpha=0.3)
    axes[1].legend(fontsize=7, loc="lower center")
    runs.save(figure, "Preamp input-stage gm against common mode",
              runs.caption("gm"), "gm_vs_cm.png")


if __name__ == "__main__":
    main()
