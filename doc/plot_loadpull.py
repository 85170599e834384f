import json
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt
import numpy as np

from phenix_tiles.loadpull import candidate, rating_failures, read_config

ROOT = Path(__file__).resolve().parents[1]
RESULTS = ROOT / "build" / "loadpull"
FIGURE = ROOT / "doc" / "studies" / "loadpull_contours.png"
STAGES = ("main", "aux")
CORNERS = ("typical", "slow_hot", "fast_cold")
REFERENCE_OHM = tomllib.loads((ROOT / "benches" / "loadpull.toml").read_text())["reference_ohm"]


def reflection(point, reference):
    if "reflection" in point:
        return complex(*point["reflection"])
    load = complex(*point["load_ohm"])
    return (load - reference) / (load + reference)


def table(rows: list[list[str]], header: list[str]) -> str:
    widths = [max(len(cell) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(cell.ljust(width) for cell, width in zip(header, widths)), rule]
    lines += ["  ".join(cell.ljust(width) for cell, width in zip(row, widths)) for row in rows]
    return "\n".join([*lines, rule])


def sizing_rows(results: dict) -> list[list[str]]:
    rows = []
    for (stage, corner), result in results.items():
        chosen, held = result["chosen"], result["chosen"]["held"]
        load = complex(*chosen["load_ohm"])
        source = complex(*result["source_ohm"])
        rows.append([stage, corner, f"{result['vref_v']:.4f}", f"{result['quiescent_ma']:.2f}",
                     f"{source.real:.2f}{source.imag:+.2f}j", f"{load.real:.2f}{load.imag:+.2f}j",
                     f"{chosen['ropt_ohm']:.1f}", f"{chosen['cdev_ff']:.0f}",
                     f"{chosen['steps'][chosen['saturation']]['available_dbm']:g}", f"{chosen['pout_dbm']:.2f}",
                     f"{chosen['pae_pct']:.1f}", f"{chosen['gain_db']:.2f}", f"{chosen['small_signal_gain_db']:.2f}",
                     f"{chosen['conduction_deg']:.0f}", f"{held['pout_dbm']:.2f}", f"{held['pae_pct']:.1f}"])
    return rows


def rating_rows(results: dict) -> list[list[str]]:
    rows = []
    for (stage, corner), result in results.items():
        chosen, held = result["chosen"], result["chosen"]["held"]
        hottest = max(held["units"], key=lambda unit: unit["rise_k"])
        rows.append([stage, corner, f"{chosen['peak_transport_ma']:.2f}", f"{chosen['peak_collector_ma']:.2f}",
                     f"{chosen['vcb_max']:.3f}", f"{chosen['vce_max']:.3f}", f"{chosen['veb_reverse_max']:.3f}",
                     f"{chosen['knee_v']:.3f}", f"{chosen['hand_dbm']:.2f}", f"{chosen['hand_error_db']:+.2f}",
                     f"{hottest['name']} {hottest['rise_k']:.2f}"])
    return rows


def unchosen_rows(results: dict) -> list[list[str]]:
    """The point each grid without a chosen point would have chosen, the highest PAE within every
    rating or else the highest of all, with the ratings it breaks."""
    config = read_config()
    rows = []
    for (stage, corner), result in results.items():
        points = result.get("points", [])
        if not any("failed" not in point for point in points):
            rows.append([stage, corner, "no figure", "", "", "", "", "", "", "no grid"])
            continue
        top = points[candidate(config, points, False)[0]]
        load = complex(*top["load_ohm"])
        broken = ", ".join(failure.rsplit(" ", 2)[0] for failure in rating_failures(config, top)) or "none"
        rows.append([stage, corner, f"{load.real:.2f}{load.imag:+.2f}j", f"{top['pout_dbm']:.2f}",
                     f"{top['pae_pct']:.1f}", f"{top['peak_transport_ma']:.2f}", f"{top['vcb_max']:.3f}",
                     f"{top['vce_max']:.3f}", f"{top['veb_reverse_max']:.3f}", broken])
    return rows


if __name__ == "__main__":
    # Generates doc/studies/loadpull_contours.png from the results of make loadpull, and prints the
    # tables of doc/studies/loadpull.rst
    figure, axes = plt.subplots(len(STAGES), len(CORNERS), figsize=(9, 6), sharex=True, sharey=True)
    for row, stage in enumerate(STAGES):
        for column, corner in enumerate(CORNERS):
            path = RESULTS / stage / corner / "result.json"
            axis = axes[row, column]
            if not path.is_file():
                print(f"plot_loadpull: no {path.relative_to(ROOT)}, its panel stays empty", file=sys.stderr)
                axis.set_title(f"{stage}, {corner}: no result", fontsize=8)
                axis.set_axis_off()
                continue
            result = json.loads(path.read_text())
            if "points" not in result:
                print(f"plot_loadpull: {stage} {corner} has no grid: {result['failed']}", file=sys.stderr)
                axis.set_title(f"{stage}, {corner}: no grid", fontsize=8)
                axis.set_axis_off()
                continue
            size = result["grid_size"]
            reference = REFERENCE_OHM
            points = np.array([reflection(point, reference) for point in result["points"]])
            # A grid point that gave no figure is a hole in the contours.
            pout = np.ma.masked_invalid([point.get("pout_dbm", np.nan) for point in result["points"]]).reshape(size, size)
            pae = np.ma.masked_invalid([point.get("pae_pct", np.nan) for point in result["points"]]).reshape(size, size)
            x, y = points.real.reshape(size, size), points.imag.reshape(size, size)

            circle = np.exp(1j * np.linspace(0, 2 * np.pi, 200))
            axis.plot(circle.real, circle.imag, color="0.6", linewidth=0.8)
            axis.plot([-1, 1], [0, 0], color="0.8", linewidth=0.6)
            lines = axis.contour(x, y, pout, levels=6, colors="tab:blue", linewidths=0.9)
            axis.clabel(lines, fmt="%.1f", fontsize=6)
            lines = axis.contour(x, y, pae, levels=6, colors="tab:red", linewidths=0.9, linestyles="dashed")
            axis.clabel(lines, fmt="%.0f", fontsize=6)
            if "chosen" in result:
                chosen = reflection(result["chosen"], reference)
                axis.plot(chosen.real, chosen.imag, "k+", markersize=8)
            axis.plot(x, y, ".", color="0.7", markersize=2)
            axis.set_aspect("equal")
            axis.set_xlim(-1.05, 1.05)
            axis.set_ylim(-1.05, 1.05)
            verdict = "" if "chosen" in result else ", no chosen point"
            axis.set_title(f"{stage} ({result['cell']}), {corner}{verdict}", fontsize=8)
            axis.tick_params(labelsize=6)

    results = {(stage, corner): json.loads((RESULTS / stage / corner / "result.json").read_text())
               for stage in STAGES for corner in CORNERS if (RESULTS / stage / corner / "result.json").is_file()}
    unchosen = {key: result for key, result in results.items() if "chosen" not in result}
    results = {key: result for key, result in results.items() if "chosen" in result and "held" in result["chosen"]}
    if not results and not unchosen:
        sys.exit("plot_loadpull: no result of make loadpull")
    if results:
        print(table(sizing_rows(results), ["stage", "corner", "Vref V", "Iq mA", "source ohm", "load ohm", "Ropt",
                                           "Cdev fF", "at dBm", "Pout dBm", "PAE %", "gain dB", "small dB", "deg",
                                           "held dBm", "held %"]))
        print()
        print(table(rating_rows(results), ["stage", "corner", "It pk mA", "Ic pk mA", "Vcb V", "Vce V", "Veb rev V",
                                           "knee V", "hand dBm", "apart dB", "hottest unit K"]))
    if unchosen:
        print()
        print(table(unchosen_rows(unchosen), ["stage", "corner", "candidate ohm", "Pout dBm", "PAE %", "It pk mA",
                                              "Vcb V", "Vce V", "Veb rev V", "ratings broken"]))
    figure.suptitle(f"Pout at saturation in dBm (blue) and PAE in % (red, dashed), reflection coefficients "
                    f"on {REFERENCE_OHM:g} ohm, + the chosen load", fontsize=8)
    figure.tight_layout()
    figure.savefig(FIGURE, dpi=90, metadata={"Description": "generated by doc/plot_loadpull.py from make loadpull"})
    print(f"plot_loadpull: wrote {FIGURE.relative_to(ROOT)}")
