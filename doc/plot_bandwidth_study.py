import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parents[1]
FIGURE = ROOT / "doc" / "bandwidth_study.png"
RATIO = np.linspace(0.5, 1.5, 401)
MATCHING_RATIOS = [0.5, 1.0, 1.5]
COLOURS = ["tab:red", "tab:blue", "tab:green"]
REVIEW_PERCENT = [18, 38, 62]


if __name__ == "__main__":
    # Generates doc/bandwidth_study.png and prints the bandwidth table of the note
    sys.path.insert(0, str(ROOT))
    from phenix_tiles.doherty import BACK_OFF, PEAK, band_edges, carrier_impedance

    figure, axes = plt.subplots(figsize=(6.4, 3.8))
    print(f"{'m':>4}  {'lower':>7}  {'upper':>7}  {'ours %':>7}  {'review %':>8}")
    for m, colour, printed in zip(MATCHING_RATIOS, COLOURS, REVIEW_PERCENT):
        lower, upper = band_edges(BACK_OFF, m)
        percent = 100 * (upper - lower)
        print(f"{m:4.1f}  {lower:7.4f}  {upper:7.4f}  {percent:7.1f}  {printed:8d}")
        axes.plot(RATIO, carrier_impedance(RATIO, BACK_OFF, m).real, color=colour,
                  label=f"6 dB back-off, m = {m:g}, {percent:.1f} %")
        axes.plot([lower, upper], [1.6, 1.6], "o", color=colour, markersize=4)

    axes.plot(RATIO, carrier_impedance(RATIO, PEAK, 1.0).real, "k--", label="peak power, m = 1")
    axes.axhline(1.6, color="0.5", linestyle=":", linewidth=1, label="20 % below 2 Ropt")
    axes.set_xlim(RATIO[0], RATIO[-1])
    axes.set_ylim(0, 2.3)
    axes.set_xlabel("f / f0")
    axes.set_ylabel("Re(Zc) / Ropt")
    axes.set_title("Carrier load with ideal quarter-wave TL1 and TL2", fontsize=10)
    axes.grid(True, linewidth=0.4)
    axes.legend(fontsize=8, loc="lower center")
    figure.tight_layout()
    figure.savefig(FIGURE, dpi=100, metadata={"Software": None})
