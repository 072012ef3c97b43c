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
        axis.set_title(label, fontsize=9)
        axis.set_xlabel("input common mode (V)", fontsize=8)
        axis.set_ylabel("input-stage gm (uS)", fontsize=8)
        axis.set_ylim(bottom=0)
        axis.tick_params(labelsize=7)
        axis.grid(alpha=0.3)
    axes[1].legend(fontsize=7, loc="lower center")
    figure.suptitle("Preamp input-stage gm against common mode", fontsize=10)
    figure.text(0.5, 0.01, runs.caption("gm"), ha="center", fontsize=7)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    output = runs.ROOT / "doc" / "gm_vs_cm.png"
    figure.savefig(output)
    print(f"wrote {output.relative_to(runs.ROOT)}")


if __name__ == "__main__":
    main()
