#!/usr/bin/env python3
"""Phase noise by source"""

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
import model  # noqa: E402

CARRIERS = [3.125e9, 3.25e9]
SOURCES = ["ring", "pump", "resistor", "total"]


def plot(p, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    fig, axes = plt.subplots(1, len(CARRIERS), sharey=True, figsize=(9, 4))
    for axis, carrier in zip(axes, CARRIERS):
        result = model.noise.jitter(p, carrier)
        for name in SOURCES:
            axis.semilogx(result["offset_hz"], result["dbc_hz"][name], lw=1.8 if name == "total" else 1.0,
                          label=f"{name}, {result['by_source'].get(name, result['rms_s']) * 1e12:.2f} ps")
        free = next(entry for entry in p["ring"]["phase_noise"] if abs(entry["carrier_hz"] - carrier) < 1e3)
        axis.semilogx(free["offset_hz"], free["dbc_hz"], color="gray", ls=":", lw=1.0, label="ring, free-running")
        axis.set_xlim(1e4, 62.5e6)
        axis.set_ylim(-150, -60)
        axis.set_title(f"{carrier / 1e9:.3f} GHz, integer mode", fontsize=10)
        axis.set_xlabel("offset (Hz)")
        axis.grid(alpha=0.3, which="both")
        axis.legend(fontsize=8)
    axes[0].set_ylabel("L(f) (dBc/Hz)")
    fig.suptitle(f"Phase noise by source, {p['corner']}: model on simulated device noise "
                 f"({p['source']} block runs)", fontsize=10)
    fig.text(0.99, 0.01, f"made by benches/plot_phase_noise.py from the {p['corner']} parameter file",
             ha="right", fontsize=7, color="gray")
    fig.tight_layout()
    fig.savefig(path, dpi=90)
    plt.close(fig)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("parameters", help="parameter file written by the model entry of benches/pll.py")
    parser.add_argument("output", help="PNG to write")
    args = parser.parse_args()
    try:
        p = model.parameters.load(args.parameters)
        print(f"plot: phase noise of {p['corner']} into {args.output}", flush=True)
        plot(p, args.output)
    except (model.parameters.ParameterError, model.noise.NoiseError) as exc:
        print(f"plot: failed: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
