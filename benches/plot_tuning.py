"""Tuning curves of the ring from ring bench logs"""

import re
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import ring  # noqa: E402


def curves_from_log(path):
    """Band frequencies that the ring bench printed, as {band: [GHz at each window point]}"""
    curves = {}
    for match in re.finditer(r"^ring: band (\d+): ([0-9. ]+) GHz$", Path(path).read_text(), re.M):
        curves[int(match.group(1))] = [float(x) for x in match.group(2).split()]
    if sorted(curves) != list(range(ring.BANDS)) or any(len(c) != len(ring.POINTS) for c in curves.values()):
        raise ValueError(f"{path}: the log does not hold every band at every window point")
    return curves


def main():
    if len(sys.argv) < 3:
        sys.exit("usage: plot_tuning.py OUTPUT.png CORNER=LOG ...")
    output = sys.argv[1]
    fig, axes = plt.subplots(1, len(sys.argv) - 2, sharey=True, figsize=(3.2 * (len(sys.argv) - 2), 4))
    axes = axes if hasattr(axes, "__len__") else [axes]
    for axis, item in zip(axes, sys.argv[2:]):
        corner, _, log = item.partition("=")
        print(f"plot_tuning: {corner} from {log}")
        for band, freqs in sorted(curves_from_log(log).items()):
            axis.plot(ring.POINTS, freqs, lw=0.9, color=plt.cm.viridis(band / 15))
        axis.axhspan(2.5, 4.0, color="gray", alpha=0.12)
        axis.set_title(f"{corner}, bands 0 to 15", fontsize=9)
        axis.set_xlabel("vctrl (V)")
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("frequency (GHz)")
    fig.suptitle("Ring tuning curves (ring bench, schematic); shaded: 2.5 to 4.0 GHz", fontsize=9)
    fig.tight_layout()
    fig.savefig(output, dpi=80)


if __name__ == "__main__":
    main()
