import json
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parents[1]
RESULTS = ROOT / "build" / "loadpull"
FIGURE = ROOT / "doc" / "studies" / "loadpull_contours.png"
STAGES = ("main", "aux")
CORNERS = ("typical", "slow_hot", "fast_cold")
REFERENCE_OHM = tomllib.loads((ROOT / "benches" / "loadpull.toml").read_text())["reference_ohm"]


def reflection(load, reference):
    load = complex(*load)
    return (load - reference) / (load + reference)


if __name__ == "__main__":
    # Generates doc/studies/loadpull_contours.png from the results of make loadpull
    figure, axes = plt.subplots(len(STAGES), len(CORNERS), figsize=(9, 6), sharex=True, sharey=True)
    for row, stage in enumerate(STAGES):
        for column, corner in enumerate(CORNERS):
            path = RESULTS / stage / corner / "result.json"
            if not path.is_file():
                sys.exit(f"plot_loadpull: no {path.relative_to(ROOT)}; run make loadpull first")
            result = json.loads(path.read_text())
            size = result["grid_size"]
            reference = REFERENCE_OHM
            points = np.array([reflection(point["load_ohm"], reference) for point in result["points"]])
            pout = np.array([point["pout_dbm"] for point in result["points"]]).reshape(size, size)
            pae = np.array([point["pae_pct"] for point in result["points"]]).reshape(size, size)
            x, y = points.real.reshape(size, size), points.imag.reshape(size, size)

            axis = axes[row, column]
            circle = np.exp(1j * np.linspace(0, 2 * np.pi, 200))
            axis.plot(circle.real, circle.imag, color="0.6", linewidth=0.8)
            axis.plot([-1, 1], [0, 0], color="0.8", linewidth=0.6)
            lines = axis.contour(x, y, pout, levels=6, colors="tab:blue", linewidths=0.9)
            axis.clabel(lines, fmt="%.1f", fontsize=6)
            lines = axis.contour(x, y, pae, levels=6, colors="tab:red", linewidths=0.9, linestyles="dashed")
            axis.clabel(lines, fmt="%.0f", fontsize=6)
            chosen = reflection(result["chosen"]["load_ohm"], reference)
            axis.plot(chosen.real, chosen.imag, "k+", markersize=8)
            axis.plot(x, y, ".", color="0.7", markersize=2)
            axis.set_aspect("equal")
            axis.set_xlim(-1.05, 1.05)
            axis.set_ylim(-1.05, 1.05)
            axis.set_title(f"{stage} ({result['cell']}), {corner}", fontsize=8)
            axis.tick_params(labelsize=6)

    figure.suptitle(f"Pout at saturation in dBm (blue) and PAE in % (red, dashed), reflection coefficients "
                    f"on {REFERENCE_OHM:g} ohm, + the chosen load", fontsize=8)
    figure.tight_layout()
    figure.savefig(FIGURE, dpi=90)
    print(f"plot_loadpull: wrote {FIGURE.relative_to(ROOT)}")
